# ----------------------------------------------------------------------------
# ci.test        Accuracy rows on the pending list
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] support.tcl]

set ::check [file join $::project .ci accuracy_pending]

proc pending_status {text} {
    set path [file join [scratch_dir ci] pending]
    write_file $path $text
    set code [catch {exec bash $::check $path 2>@1} output]
    return $code
}

test ci-pending-1 {unbuilt rows and a met-figure row pass} -body {
    pending_status "unbuilt:playback      not built\nomrosense:spec:full_ring   0.2 %\n"
} -result 0

test ci-pending-2 {a pending playback row fails} -body {
    pending_status "omrosense:spec:playback   5.8 %\n"
} -result 1

test ci-pending-3 {a pending row for the report-form playback fails} -body {
    pending_status "unbuilt:fit   x\nomrosense:spec:playback_report_form   6 %\n"
} -result 1

test ci-pending-4 {an extraction row with an item fails} -body {
    pending_status "omrosense:spec:extract_tox/tt   3.4 %\n"
} -result 1

test ci-pending-6 {a pending sample of the fit grid fails} -body {
    pending_status "omrosense:spec:grid_sample   0.02 %\n"
} -result 1

test ci-pending-7 {a pending sample of the unseen runs fails} -body {
    pending_status "omrosense:spec:unseen_sample   0.02 %\n"
} -result 1

test ci-pending-8 {a pending sample of the committed 35-stage runs fails} -body {
    pending_status "omrosense:spec:full_ring_sample   0.02 %\n"
} -result 1

test ci-pending-9 {a pending sample of the split points' runs fails} -body {
    pending_status "omrosense:spec:split_sample/tt   0.02 %\n"
} -result 1

test ci-pending-10 {a pending Monte Carlo median row fails} -body {
    pending_status "omrosense:spec:mc_median   0.6 %\n"
} -result 1

test ci-pending-5 {a missing pending file fails} -body {
    catch {exec bash $::check [file join [scratch_dir ci] nothing] 2>@1}
} -result 1

cleanupTests
