# Path deck cost

Measured on 2026-12-21 on this machine (8 cores, idle, no other ngspice
process), as whole processes: one warm-up run each, then five counted runs
each, the two commands taken in turn, and the operating system's own
accounting of every finished run. Medians are quoted, with the ratios taken
pair by pair.

The deck is the path deck of `bin/omrosense adder` at nominal and 1.20 V
(deck hash b1b1e9dd, 30 cells, 5 ps step, two windows of 2200 ps), copied
with its .spiceinit into a scratch folder. Its sources were named as first
built (vNODE); the present deck names them vin_NODE and is otherwise the
same text, and its bench run 20261221T104102Z-ad33fb6a printed the same
delays as run 20261221T102330Z-f73559c8 of the first deck.

| command | meaning |
|---|---|
| pool | tclsh loads the omrosense package and runs the deck through ::omrosense::pool::run in a fresh runs folder, so nothing is cached, then deletes the folder |
| plain | `ngspice -b deck.sp` in the deck's folder, PDK and PDK_ROOT set |
| empty | `ngspice -b deck.sp` of the same deck with `.tran 5p 5p`, no .meas lines and no autostop |

The figures below are wall-clock seconds.

| figure | min | median | max |
|---|---|---|---|
| pool, s | 2.559 | 2.615 | 2.626 |
| plain, s (paired with pool) | 2.493 | 2.500 | 2.522 |
| pool / plain | 1.0222 | 1.0413 | 1.0481 |
| empty, s | 0.387 | 0.401 | 0.403 |
| plain, s (paired with empty) | 2.466 | 2.476 | 2.493 |
| empty / plain | 0.1569 | 0.1617 | 0.1627 |

The pool adds about 4 % to a run (reading the package, hashing the deck
text, copying the .spiceinit, checking the log and writing the result).
Set-up, the part of a run that is spent before the first time step, is
about 16 %, so a Monte Carlo that ran many samples in one ngspice process
could save at most that share a sample. The rest is the transient, and
most of its time steps lie in the settled parts of the two windows, where
the 5 ps maximum step sets their count.

The peak memory of every command was 26.5 to 28.2 MiB.

The present deck (hash 93b9a7a8) was measured the same way later on the
same day, while the machine was loaded from outside: pool / plain 1.0357
(0.7710 to 1.2485) and empty / plain 0.1420 (0.1028 to 0.1600), plain
runs of 3.3 to 4.9 s. The wide ranges show the load, so the figures above
are the ones quoted.
