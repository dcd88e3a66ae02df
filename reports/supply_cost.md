# Monte Carlo sample cost

Measured on 2026-12-21 on this machine (8 cores, no other ngspice process),
as whole processes: one warm-up run each, then seven counted runs each,
the two commands taken in turn, and the operating system's own accounting
of every finished run. Medians are quoted, with the ratios taken pair by
pair.

The deck is the target's Monte Carlo sample with seed 1000 (nominal
process, 1.20 V, mos_tt_mismatch, 30 cells, two windows of 2200 ps at a
5 ps step), run 7103f4fd of the search run 20261221T112226Z-187b2fce,
copied with its .spiceinit into a scratch folder.

| command | meaning |
|---|---|
| pool | tclsh loads the omrosense package and runs the deck through ::omrosense::pool::run in a fresh runs folder, so nothing is cached, then deletes the folder |
| plain | `ngspice -b deck.sp` in the deck's folder, PDK and PDK_ROOT set |
| empty | the same deck with `.tran 5p 5p`, one `.meas` of the supply and no autostop (with no measure at all, batch ngspice runs no simulation) |
| mismatch-free | `ngspice -b` of the deck of datasheet section 10.3 (deck hash 93b9a7a8), the same text with mos_tt and no seed |

The figures below are wall-clock seconds.

| figure | min | median | max |
|---|---|---|---|
| pool, s | 5.259 | 5.619 | 6.521 |
| plain, s (paired with pool) | 4.880 | 5.244 | 5.903 |
| pool / plain | 0.9893 | 1.1047 | 1.1705 |
| empty, s | 1.271 | 1.344 | 1.493 |
| plain, s (paired with empty) | 3.689 | 5.107 | 5.707 |
| empty / plain | 0.2278 | 0.2672 | 0.4047 |
| plain, s (paired with mismatch-free) | 3.540 | 4.917 | 5.552 |
| mismatch-free, s | 4.005 | 5.507 | 5.861 |
| plain / mismatch-free | 0.8616 | 0.9048 | 1.0643 |

The peak memory of every command was 26.6 to 28.4 MiB.

A first pool against plain measurement of five runs, taken just before,
gave 1.1156 (0.6654 to 1.1677), its pool runs from 3.319 to 5.979 s; the
wide range shows a noisy machine, and the seven-run figures above are the
ones quoted.

The mismatch-free deck took 2.500 s (median) in the morning's measurement
of reports/adder_cost.md and 5.507 s here, so the machine ran about 2.2
times slower in this hour. The ratios hold across that drift, the absolute
times do not.

In the search run itself the pool recorded a mean of 4.678 s of ngspice
time for each of the 1400 Monte Carlo samples of the nine cells, 4.247 s
for each of the 171 mismatch-free runs and 1.158 s for each of the 171
pilots, two runs at once.
