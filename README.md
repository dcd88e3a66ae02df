# omrosense

omrosense infers how an IHP SG13G2 wafer came out from the frequencies of three
ring oscillators, and will pick the least safe supply for a logic path. The
process point is three numbers: the nMOS threshold shift, the pMOS threshold
shift and the gate-oxide thickness ratio. Every figure comes from ngspice runs of
the kit's PSP low-voltage MOS models, driven from Tcl 8.6 with tcllib.

This release holds the kit readers, the ring and calibration benches, the job
pool, the measurement reader, the ring sizing screen, the fit grid, the
ring-delay model model/sg13g2_rings.model with its playback at 40 unseen
process points, and the decoder with its extraction benches and supply-set
histograms. The adder path and the supply tables are not built yet, and
signoff/pending lists each of them.

## Set-up

The kit must lie in `$PDK_ROOT/ihp-sg13g2`, and ngspice 45, tclsh 8.6 and
tcllib must be on the path.

    export PDK_ROOT=/opt/pdk

The main job decodes the example die of tests/cases/example_die.csv with the
committed model and prints its process point.

    bin/omrosense decode

A measurement file of your own is decoded with `bin/omrosense decode FILE`.
It is CSV with the columns die, supply_mv, ring (base, pwide or nwide),
stages and frequency_hz, one row a ring and supply, and every ring must be
present at each supply a die lists. Lines starting with # are comments.
The command prints one CSV line a die with dvtn_mv, dvtp_mv, tox, the
residual (summed relative error of the nine stage delays, in percent), the
supplies used and the flags. A result beyond ±200 mV or at a Tox outside
0.95 to 1.05 is flagged `extrapolated`. A result on the edge of the search
(±250 mV, Tox 0.90 or 1.10) is flagged `out_of_range`, and so is one whose
die fits better past the edge (searched over ±300 mV and Tox 0.85 to 1.15).
The command then exits with status 3 after printing every die. The rings must be read
at 25 °C.

The tests run with

    tclsh tests/all.tcl

and close with a line "N passed, N failed". The decoder's tests compare the
fast search with the exhaustive scan on seven dies and take a few minutes.

## Commands

The commands below print figures as "name = value" lines.

| command | prints |
|---|---|
| `bin/omrosense kit` | the three supplies from the Liberty headers, the flat-band magnitudes and the mos_tt knobs |
| `bin/omrosense calibrate` | `vth_shift_error_mv` and `tox_cap_exponent` (one line a device type) |
| `bin/omrosense rings` | T0, T1 and T2 at the three supplies, `formula_error_pct` and `full_length_error_pct` |
| `bin/omrosense sizing` | the sizing screen of 30 candidates, the three kept, the provisional choice, its mismatch spread and the silicon stage count |
| `bin/omrosense study` | runs the 243-point fit grid, fits both forms and writes build/model/sg13g2_rings.model; prints the worst residual of each fit at the fitted points |
| `bin/omrosense validate` | direct runs at the 40 unseen points of tests/cases/unseen_points.csv against the committed model: `playback_worst_pct` (split fit) and `playback_whole_range_pct` (whole-range fit) |
| `bin/omrosense decode [FILE]` | the least-error process point of every die; `--supplies 1080,1320` decodes with those supplies only, `--fit whole` with the report's whole-range fit, `--method exhaustive` with the 1 mV scan of every point (about 15 s a die) |
| `bin/omrosense extract` | the unseen points and the 8 split points of tests/cases/split_points.csv decoded by `decode` at three supplies: `vtn_worst_mv`, `vtp_worst_mv`, `tox_worst_pct`, `split_worst_mv`, and the same for the whole-range fit |
| `bin/omrosense histograms` | decodes the unseen points and the fitted grid points of build/study/ with each of the seven supply sets, writes reports/extraction.md and draws PNG histograms with gnuplot into build/histograms/ |
| `bin/omrosense points SEED PREFIX [split]` | 40 seeded off-grid process points as CSV, eight of them in the corner cells of the grid, or with `split` 8 points whose shifts differ by ±100 mV |

`study` makes 2,430 ngspice runs (2,187 ring runs and 243 pilots) and takes
about 20 minutes on two processes. Its model must equal the committed
model/sg13g2_rings.model word by word, which sign-off checks. After a change
to the benches, run `bin/omrosense study` and copy
build/model/sg13g2_rings.model to model/.

`sizing` is a study, not part of CI. It makes about 6,900 ngspice runs and
takes about two hours on two processes. Every run is cached as it ends, so
a study that is stopped resumes where it left off when it is started
again. Its short report is reports/sizing.md and every sensitivity matrix
goes to build/sizing/sensitivity.csv.

`histograms` needs the study's build/study/ and gnuplot. It runs six decode
processes at once and takes about a minute.

Runs are cached under `build/runs/`, keyed by the SHA-256 of each deck.

## Sign-off

The project needs the sign-off command `signoff`, installed on the machine.

    signoff run signoff/omrosense.toml

Only its last line reading `SIGNOFF PASS` is signed off. `signoff/pending` lists
every figure not yet met and every part not yet built, each with its reason.
`.ci/run` installs what it uses, runs the tests, rebuilds the study and its
model, draws the histograms, runs the sign-off and prints the pending list.

The datasheet is doc/datasheet.rst and the design review is
doc/design_review.rst.
