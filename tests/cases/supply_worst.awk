# ----------------------------------------------------------------------------
# supply_worst.awk        Median, sample sigma and median + 3 sigma of each
#                         launch of a Monte Carlo sample file, apart from
#                         the Tcl code (awk -F, -f supply_worst.awk FILE)
# ----------------------------------------------------------------------------

/^#/ || /^supply_mv/ { next }
NF == 7 { n++; rise[n] = $6 + 0; fall[n] = $7 + 0; next }
{ print "bad line " NR ": " $0 > "/dev/stderr"; bad = 1 }

function report(name, v, count,    i, j, t, median, sum, mean, ss, sigma) {
    # insertion sort, ascending
    for (i = 2; i <= count; i++) {
        t = v[i]
        for (j = i - 1; j >= 1 && v[j] > t; j--) v[j + 1] = v[j]
        v[j + 1] = t
    }
    if (count % 2) median = v[(count + 1) / 2]
    else median = (v[count / 2] + v[count / 2 + 1]) / 2
    for (i = 1; i <= count; i++) sum += v[i]
    mean = sum / count
    for (i = 1; i <= count; i++) ss += (v[i] - mean) ^ 2
    sigma = sqrt(ss / (count - 1))
    printf "%s median %.6f sigma %.6f worst %.6f\n", name, median, sigma, median + 3 * sigma
}

END {
    if (bad || n < 2) exit 1
    report("rise", rise, n)
    report("fall", fall, n)
}
