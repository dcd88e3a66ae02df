# omrosense

omrosense infers how an IHP SG13G2 wafer came out from the frequencies of three
ring oscillators, and will pick the least safe supply for a logic path. The
process point is three numbers: the nMOS threshold shift, the pMOS threshold
shift and the gate-oxide thickness ratio. Every figure comes from ngspice runs of
the kit's PSP low-voltage MOS models, driven from Tcl 8.6 with tcllib.

This release holds the kit readers, the ring and calibration benches, the job
pool, the measurement reader, the ring sizing screen, the fit grid, the
ring-delay model model/sg13g2_rings.model with its playback at 40 unseen
process points, the decoder with its extraction benches and supply-set
histograms, the adder path at transistor level against OpenSTA, and the
Monte Carlo worst delay of that path with the least-supply search. The
supply tables and the supply in each decode are not built yet, and
signoff/pending lists each of them.

## Set-up

The kit must lie in `$PDK_ROOT/ihp-sg13g2`, and ngspice 45, tclsh 8.6 and
tcllib must be on the path. The adder path also needs Yosys, with read_slang
built in, and OpenSTA as `sta`.

    export PDK_ROOT=/opt/pdk

The main job decodes the example die of tests/cases/example_die.csv with the
committed model and prints its process point.

    bin/omrosense decode

## Decoding a die

`bin/omrosense decode FILE` decodes a measurement file of your own, and
`bin/omrosense decode -` reads one from standard input. Options may come
before or after the file.

A measurement file is CSV with a header line and one row a ring and supply.
The five columns below are required, in any order.

| column | contents |
|---|---|
| die | die name, which must not start with # |
| supply_mv | supply in whole millivolts: 1080, 1200 or 1320 |
| ring | base, pwide or nwide |
| stages | stage count of the ring that was measured |
| frequency_hz | ring frequency in Hz |

Each frequency is turned into a stage delay T = 1 / (2 n F) with the stage
count of its own row, so a file carries the n of the ring that was
measured. Silicon rings have 35 stages, and the example die carries 9,
because its frequencies come from the 9-stage rings that the benches
simulate. Both decode alike. Only the three supplies of the kit's Liberty
corners are accepted, and every die must have all three rings at each
supply it lists. Other columns, such as lot, wafer, x and y, are ignored,
and one line on stderr names them. Lines starting with # are comments, but a
commented line that holds a complete measurement row is refused, so that a
die named #7 cannot vanish. The whole file and every option are checked
before the first die is decoded, and every bad line is reported (the first
20 in full) with the file and line. The rings must be read at 25 °C. A die
read several degrees warmer misses the extraction limits.

The command prints one CSV line a die as soon as the die is decoded, with
the columns die, dvtn_mv, dvtp_mv, tox, residual_pct, supplies_mv and flags.
The residual is the least summed relative error of the stage delays,
|T_model − T| / T over every ring and supply used, in percent. The flags
are listed below.

| flag | meaning |
|---|---|
| extrapolated | a shift beyond ±200 mV or a Tox outside 0.95 to 1.05, past the fit grid |
| out_of_range | on the edge of the search (±250 mV, Tox 0.90 or 1.10), or the die fits better past it (searched over ±300 mV and Tox 0.85 to 1.15); the point is never clamped |
| poor_fit | a residual above the fit's limit (datasheet section 9.2) at the decoded point and, for an extrapolated die, past the span too; the file most likely holds a wrong stage count, a wrong unit or a swapped ring |
| one_supply | decoded from one supply, whose point is outside the specification's accuracy (20 mV, 3 %) |

`--supplies 1080,1320` decodes with those supplies only, and a die that
lacks one of them is an error. `--fit whole` decodes with the report's
whole-range fit, `--method exhaustive` with the 1 mV scan of every point
(about 15 s a die), and `--model PATH` with another model file. The exit
statuses are given below.

| status | meaning |
|---|---|
| 0 | every die decoded, none out of range or of poor fit |
| 1 | the file, the model or a supply was refused, and nothing was decoded |
| 2 | a usage error, named on stderr |
| 3 | every die printed, and at least one is out of range |
| 4 | every die printed, and at least one is of poor fit (taking precedence over 3) |

The tests run with

    tclsh tests/all.tcl

and close with a line "N passed, N failed". The decoder's tests compare the
fast search with the exhaustive scan on seven dies and take a few minutes.

## Commands

The commands below print figures as "name = value" lines. Every command but
`decode` and `points` reads the kit from `$PDK_ROOT/ihp-sg13g2`, and
`--kit NAME` reads `$PDK_ROOT/NAME` instead. `bin/omrosense --help` prints
the usage.

| command | prints |
|---|---|
| `bin/omrosense kit` | the three supplies from the Liberty headers, the flat-band magnitudes and the mos_tt knobs |
| `bin/omrosense calibrate` | `vth_shift_error_mv` and `tox_cap_exponent` (one line a device type) |
| `bin/omrosense rings` | T0, T1 and T2 at the three supplies, `formula_error_pct`, `full_length_error_pct` from the committed 35-stage runs of tests/cases/full_ring_runs.csv with the nwide ring at (−200, +200 mV) run afresh at its stored step, and `full_sample_error_pct`, that run's gap against its committed run |
| `bin/omrosense silicon` | runs the nine 35-stage rings of the full_ring row (each ring at nominal and at the two skewed corners, 1200 mV) and writes them to build/silicon/full_ring_runs.csv, committed as tests/cases/full_ring_runs.csv |
| `bin/omrosense sizing` | the sizing screen of 30 candidates, the three kept, the provisional choice, its mismatch spread and the silicon stage count |
| `bin/omrosense choose` | the screen's three kept candidates, and two it did not keep for comparison, each through the whole method (simulated n, 243-point grid, both fits, direct runs at the 40 selection points of tests/cases/selection_points.csv, decode with all three supplies and each single supply); prints each candidate's score and worst errors and the choice, and adds its table to the sizing report |
| `bin/omrosense steps` | the main ring deck at the fastest and slowest grid corners at 1080 and 1320 mV against a reference at T/400 with tightened tolerances: `step_period_worst_pct` and `step_direct_worst_pct` |
| `bin/omrosense study` | runs the 243-point fit grid, writes its stage delays to build/model/sg13g2_rings.grid and the model from that table to build/model/sg13g2_rings.model; prints the worst residual of each fit at the fitted points |
| `bin/omrosense fit` | both fits of the committed table model/sg13g2_rings.grid into build/model/sg13g2_rings.model, with no ngspice run |
| `bin/omrosense grid` | nine fixed grid points, the nominal point and both skewed corners at each Tox level, run again at the steps stored in the committed table and held to it: `sample_error_pct` |
| `bin/omrosense unseen [unseen\|split\|review]` | runs the rings at the points of tests/cases/SET_points.csv (the 40 unseen points by default, the 8 split points or the 2 review points) and writes each run's frequency, direct stage delay and step to build/SET_runs/SET_runs.csv, committed as tests/cases/SET_runs.csv |
| `bin/omrosense validate` | the committed model against the committed runs at the 40 unseen points, four of them run afresh: `playback_worst_pct` (split fit), `playback_whole_range_pct` (whole-range fit) and `unseen_sample_error_pct`, the worst gap of the fresh runs against the committed ones |
| `bin/omrosense decode [FILE]` | the process point of every die (section above) |
| `bin/omrosense extract` | the committed runs at the unseen points and the 8 split points of tests/cases/split_points.csv, with four unseen points and one split point run afresh, decoded by `decode` at three supplies: `vtn_worst_mv`, `vtp_worst_mv`, `tox_worst_pct`, `split_worst_mv`, the same for the whole-range fit, and `split_sample_error_pct`, the worst gap of the fresh split runs against the committed ones |
| `bin/omrosense histograms` | decodes the unseen points and 27 fixed grid dies of model/sg13g2_rings.grid with each of the seven supply sets and with the whole-range fit, and the review and mismatch dies with both fits, holds the 27 grid dies to the committed decodes of tests/cases/grid_decodes.csv and the fresh unseen and review sample runs within 0.01 % of their committed runs, prints the worst errors and the worst three-supply residual of each fit, writes reports/extraction.md and draws PNG histograms with gnuplot into build/histograms/ |
| `bin/omrosense fitted` | decodes all 243 fitted grid dies of model/sg13g2_rings.grid with each supply set and the whole-range fit, prints their worst errors and residuals, writes build/reports/fitted.md and the decodes of the 27 fixed dies to build/fitted/grid_decodes.csv, committed as reports/fitted.md and tests/cases/grid_decodes.csv |
| `bin/omrosense map` | maps rtl/rca8.v onto the typical 1.20 V Liberty into build/map/rca8_mapped.v, committed as model/rca8_mapped.v |
| `bin/omrosense adder` | maps rtl/rca8.v in the same way into build/adder/map/, times its worst path with OpenSTA for both launches, and runs that path and the whole adder at transistor level at nominal: `sta_median_pct`, the median absolute stage error against OpenSTA, each launch's path delay and its error, `whole_gap_pct`, the path deck against the whole adder, and the ngspice time of each run |
| `bin/omrosense adder steps` | the path deck at 2.5, 5, 10 and 20 ps against a 0.5 ps reference, at nominal and at the slow grid corner |
| `bin/omrosense supply` | the target of the supply tables: the adder path at nominal process and 1.20 V without mismatch and with 100 Monte Carlo samples (seeds 1000 to 1099, the kit's mos_tt_mismatch): each launch's median, sigma and worst delay (median plus three sigma), `target_worst_ps`, the greater launch's, and `median_offset_pct`, the Monte Carlo median against the mismatch-free delay; every sample's delays go to build/supply/target_samples.csv |
| `bin/omrosense supply --tox T --cells LIST` | the least-supply search at Tox T (0.90 to 1.10 in 0.01 steps) for each cell of LIST, `DVTN:DVTP` in mV on the 50 mV grid from −200 to +200, comma-separated (`-200:-200,0:0`): each cell's least supply from 600 to 1500 mV, or above 1.50 V, with the median and worst delay there and the figure that failed one step below; every sample's delays go to build/supply/samples_tox_T.csv |
| `bin/omrosense supply steps` | the supply decks at 220, 440 and 880 maximum steps a launch window against 4400 steps with tolerances 1000 times tighter, at the fastest and slowest corners of the plane at 600 and 1500 mV |
| `bin/omrosense points SEED PREFIX [split\|selection]` | 40 seeded off-grid process points as CSV, eight of them in the corner cells of the grid; with `split` 8 points whose shifts differ by ±100 mV; with `selection` 40 points drawn the same way, none equal to an unseen point (tests/cases/selection_points.csv is `points 20261224 selection`) |

`study` makes 2,430 ngspice runs (2,187 ring runs and 243 pilots) and is a
study, not part of CI. CI runs `fit`, which writes the model from the
committed table, and sign-off compares that model word by word with the
committed model/sg13g2_rings.model and runs `grid`, whose nine points must
match the table within 0.01 %. Each of them runs at the step that the table
stores for it, so it is the study's own deck and needs no pilot. After a change to the ring decks, run
`bin/omrosense study` and copy build/model/sg13g2_rings.grid and
build/model/sg13g2_rings.model to model/.

`unseen` makes 720 ngspice runs (360 ring runs and their pilots) and is a
study as well. `validate`, `extract` and `histograms` read its committed
runs, tests/cases/unseen_runs.csv, and run four of the points afresh at their
stored steps, whose runs must match the committed ones within 0.01 %.
`extract` reads tests/cases/split_runs.csv in the same way and runs split02
afresh, and `histograms` reads tests/cases/review_runs.csv and runs review02
afresh. After a change to the ring decks, run `bin/omrosense unseen`,
`bin/omrosense unseen split` and `bin/omrosense unseen review` and copy each
build/SET_runs/SET_runs.csv to tests/cases/.

`sizing` is a study, not part of CI. It makes about 6,900 ngspice runs and
takes about two hours on two processes. Every run is cached as it ends, so
a study that is stopped resumes where it left off when it is started
again. Its short report is reports/sizing.md and every sensitivity matrix
goes to build/sizing/sensitivity.csv.

`choose` is a study as well. It runs the grid and the 40 selection points
for each of five candidates and a Monte Carlo of the choice's base ring,
16,356 distinct decks. It runs the candidates one after another on two
processes, about 45 minutes a candidate. For the committed report the
cache was filled first by one process a candidate, side by side on eight
cores, in about an hour. Its short report is reports/choose.md, and its tables
are added to reports/sizing.md.

`adder` makes two ngspice runs, the path deck and the whole adder, and
takes about 5 s. `adder steps` is a study, 10 runs and about three minutes.
CI runs `map` before the sign-off, which holds its netlist equal to
model/rca8_mapped.v word by word. After a change to rtl/rca8.v,
rtl/synth.tcl or the Liberty, run `map` and copy build/map/rca8_mapped.v to
model/.

`supply` makes 102 ngspice runs, a pilot, the mismatch-free run and 100
samples, and takes about five minutes on two processes; sign-off runs it for
the mc_median row. `supply --tox T --cells LIST` is a study: each cell
takes 19 pilots, 19 mismatch-free runs and 100 Monte Carlo samples at each
supply that the search tries, and the runs of round 1 (pilots), round 2
(the mismatch-free sweep and the target) and each later round (Monte Carlo
one supply a cell) are cached as they end, so a search that is stopped
resumes where it left off. It prints a line at the start of each round and
as each cell is decided, and the pool a line a run. `supply steps` is a
study of 16 runs and about three minutes.

`histograms` needs gnuplot. It runs six decode
processes at once and takes about a minute.

`fitted` and `silicon` are studies, not part of CI. `fitted` runs no ngspice
and takes about two minutes on six decode processes. After a change to the
grid table, run `bin/omrosense fitted` and copy build/reports/fitted.md to
reports/ and build/fitted/grid_decodes.csv to tests/cases/, because
`histograms` refuses decodes made from another table. `silicon` makes 18
ngspice runs. After a change to the ring decks, run it and copy
build/silicon/full_ring_runs.csv to tests/cases/.

Runs are cached under `build/runs/`, keyed by the SHA-256 of each deck. At
most two ngspice processes run at once on the machine, however many
omrosense commands run side by side: each run holds one of two lock files in
`build/pool/`, and a command that finds both held waits, printing one line
that names their holders. A lock file whose processes have all ended, such
as one left by a killed command, is taken over.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine.

    signoff run signoff/omrosense.toml

Only its last line reading `SIGNOFF PASS` is signed off. `signoff/pending` lists
every figure not yet met and every part not yet built, each with its reason.
`.ci/run` installs what it uses, runs the tests, writes the model from the
committed grid table, maps the adder, draws the histograms, runs the
sign-off and prints the pending list.

The datasheet is doc/datasheet.rst and the design review is
doc/design_review.rst.
