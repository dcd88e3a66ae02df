=============================================================================
omrosense design review
=============================================================================

-----------------------------------------------------------------------------
1 Findings
-----------------------------------------------------------------------------

The plan of omrosense was checked against the statement of work before any
design work. Concrete cases were worked through it, and only faults that
could be shown with a failing case were kept. F1 to F12 came from that
check, and F13 to F17 from the same check of the change to a split fit (the
architecture, section 6). F18 was found by this project's own runs, and its
fix is in the project. After the first landing the plan was changed to
9-stage benches, a bounded exact search and a sizing choice made on points
of its own. F19 to F24 came from reading the changed plan once more.
F26 to F32 came from a review of the plan after three more landings, which
had re-priced the budget, moved the Monte Carlo runs to one deck a sample,
added a CI row that samples the supply tables and let runs leave the
machine as job lists. Every fix of F1 to F17, of F19 to F24 and of F26 to
F32 is in the architecture. F33 was found by the project's own runs of the
sizing choice. F41 and F44 came from a review of the plan after the sizing
choice, together with a clean-clone CI pass. P1 was found by the project's
own runs of the adder path, and its fix changes the path deck of the
architecture, section 8. P2 and P3 were found by the project's own runs of
the least-supply search, and their fixes change the path deck's timing
and its order check for the supply decks. P4 was found by the same runs and
is open.

Every covering test or run belongs to this project. A status of "Built"
means that it belongs to a part that has landed: the kit readers, the deck
templates, the job pool, the rings bench, the calibration, the sizing
screen, the fit grid, the model and its playback, the inversion, the
adder path, and the Monte Carlo worst delay with the least-supply search. A
status of "Later part" means that its test belongs to a part not built yet,
and the row stands on the project's pending list, signoff/pending, as an
unbuilt part until that part lands. Rows F27 to F32 and the cases of
section 2 say "Not built yet", and they name their entry on signoff/pending
where there is one.

The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 20 12

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
     - status
   * - F1
     - Holding a ring's mismatch spread under 2 mV of ΔVt needs 100 stages
       or more, and with run time growing as n² the 2,187 runs of the fit
       grid would take about 100 hours.
     - serious
     - Every bench simulates a short ring, 9 stages since F18, whose stage
       delay equals that of a long ring. The silicon n is set by mismatch
       and carried in the model and measurement files.
     - full_ring row: each ring at n = 35 against the 9-stage ring, within
       0.1 %, at nominal and at the two skewed corners.
     - Built.
   * - F2
     - An unweighted quadratic over the whole 1.08 V grid misses by an
       estimated 6 to 7 % at ΔVt = −200 mV, beyond the 5 % playback limit,
       and its residual leaks into Tox.
     - serious
     - Least squares weighted by 1/T². Because the whole-range form also
       misses the extraction limits, the decoder fits the same form over a
       3 × 3 split of the threshold plane.
     - playback row at 40 unseen points, eight of them in corner cells.
       Sizing study.
     - Built for the fit and playback (``bin/omrosense study`` and
       ``bin/omrosense validate``, datasheet section 8). The sizing
       choice by the whole method stands on signoff/pending as unbuilt.
   * - F3
     - With the search range equal to the fit grid, a die at +194 mV that
       decodes 6 mV high lands on the edge and exits non-zero, so CI fails
       with the accuracy met.
     - serious
     - The search spans ±250 mV and flags results beyond ±200 mV as
       extrapolated. Only the user's decode command exits on the edge.
       The project's test found that a die built at +251 mV decodes to
       +248 mV, Tox 1.01, inside the span, so every extrapolated result is
       also searched over ±300 mV and Tox 0.85 to 1.15, and a die that fits
       better there is out of range.
     - Tests decode-range-1 to decode-range-3 and decode-range-6 (+199 mV
       not flagged, +201 mV flagged as extrapolated, +251 mV out of range
       with a non-zero exit). The extract rows of the inversion bench.
     - Built.
   * - F4
     - The supply tables were costed at 18 hours but need about 79 at 3 s
       a Monte Carlo sample, and a decoded Tox can fall where no table
       exists.
     - serious
     - 21 tables from Tox 0.90 to 1.10 built outward from 1.00, bisection
       brackets, Monte Carlo skipped one step down only when the
       mismatch-free delay already fails, and a path deck in place of the
       whole adder.
     - mc_median row. A test that a decoded Tox without a table is
       reported and never replaced by a neighbour.
     - Later part (adder, supply tables). Stands on signoff/pending as unbuilt.
   * - F5
     - The CI budget priced runs at 1.0 s where 2 to 3 s had been seen and
       left out the histogram decodes, the exhaustive-search check and the
       path deck, which brought it to about 65 minutes.
     - serious
     - Short-ring benches, every item at its measured cost and a decode
       target of 0.2 s a die (the architecture, section 10).
     - Wall time of a whole CI pass, given in each closing note.
     - Later part (a whole pass needs every stage). Stands on signoff/pending
       as unbuilt.
   * - F6
     - A model header that named its run by time differed at every landing,
       so the word-by-word [[rebuilt]] check failed with equal
       coefficients.
     - serious
     - Models and tables carry the input digest only, at a fixed
       precision. The time goes into reports.
     - [[rebuilt]] on the ring-delay model.
     - Built. CI rebuilds the model from fresh ngspice runs.
   * - F7
     - The frequency × 1000 fault scaled F in the decoder's reader, but
       stage_formula compared a period and a stage delay from one deck
       without that reader, so the fault could not fail it.
     - serious
     - The rings bench writes F to a measurement file and reads it back
       through the decoder's reader and T = 1/(2nF), the code that both
       planted faults patch.
     - [[fault]] entries n_for_2n and frequency_x1000, each of which must
       fail spec:stage_formula.
     - Built.
   * - F8
     - Nothing checked the Tox knob, so 1/Tox, or toxo scaled without
       toxovo, passed every row. supply_cell recomputed its cell with the
       table code, so ΔVtn and ΔVtp exchanged agreed with themselves.
     - serious
     - tox_knob row from the gate capacitance at Tox 1.00 and 1.05.
       supply_cell becomes a hand-written path deck with factors worked
       out separately, at a cell with unequal shifts.
     - tox_knob row. supply_cell row, which is also changed by case S2.
     - tox_knob built. supply_cell is a later part (supply tables) and
       stands on signoff/pending as unbuilt.
   * - F9
     - The cache key covered only the files named in the deck, so a
       rebuilt psp103.osdi, a changed .spiceinit or a nested include
       returned old delays.
     - serious
     - The deck's comment lines carry the ngspice version and the hashes
       of the .spiceinit copy, each OSDI file, every model file reached
       (nested ones too) and any cell netlist.
     - tests/deck.test: one byte changed in a copied model file changes
       the key, and so does a changed .spiceinit.
     - Built.
   * - F10
     - In Tcl (1.32 − 1.20) / 1.20 is 0.10000000000000009, so a 10 % rule
       drops the fast corner, and 0.90 plus twelve steps of 0.05 is
       1.5000000000000004.
     - minor
     - Supplies are read and compared in whole millivolts.
     - tests/kit.test: the shipped headers give 1080, 1200 and 1320 mV.
     - Built.
   * - F11
     - The pool failed every run that autostop did not end, and autostop
       never ends the DC calibration deck.
     - minor
     - The autostop rule applies to transient decks only.
     - The DC runs of the vth_shift row pass the pool's rules.
     - Built.
   * - F12
     - At the source's sizes (m 30, k 20) the pwide driver (18 µm) and the
       load pMOS (12 µm) exceed the model's 10 µm width at one finger.
     - minor
     - A device above 10 µm is drawn as fingers of at most 10 µm each.
     - tests/deck.test: no device in a generated deck has w/ng above
       10 µm.
     - Built.
   * - F13
     - Only the split fit had a playback row. Whole-range tables written
       with their Tox rows exchanged raised that fit's unseen playback
       from 3.7 % to 5.8 %, and CI still passed.
     - serious
     - A second playback row, playback_report_form, for the whole-range
       fit. The docs state that the whole-range form misses the
       extraction limits.
     - playback_report_form row.
     - Built. The extraction with the whole-range fit is reported beside
       that of the split fit in reports/extraction.md.
   * - F14
     - The sizing screen ranked k 20, m 30 first by the whole-range
       curvature along the diagonal, while under the split fit the order
       reverses and those sizes miss the Tox limit.
     - serious
     - Finite differences narrow the candidates to three. The final sizes
       come from the full grid and the 40 unseen points under the split
       fit.
     - Sizing report with full-method figures for the three candidates.
     - Built (``bin/omrosense sizing`` and ``bin/omrosense choose``,
       datasheet section 7). Under the split fit at the selection points
       k 8 and k 4 tie at 0.4461 and k 20 scores 0.5076, so the order of
       the screen's first three reverses in part. The choice, k 8, is not
       in the decks (F33).
   * - F15
     - A 10 mV coarse scan refined over ±10 mV missed the least-error
       point on 40 of 283 dies. At (−150, −50 mV) its coarse best lay
       33 mV away, across a region edge.
     - serious
     - The search must return the exhaustive 1 mV answer. Since F22 it
       bounds its cells coarse to fine in place of a 5 mV coarse scan.
     - Search test on five fixed dies, (−150, −50 mV) among them, and the
       comparison of both methods on all 283 dies.
     - Built. CI holds the search to the exhaustive one on five fixed
       dies, the grid die at (−150, −50 mV) among them. Both methods gave
       the same point on all 283 dies in one run outside CI (datasheet
       section 9.1).
   * - F16
     - The budget priced a ring run at a 25 ps step, while the T/40 rule
       makes every run about as long as the slowest.
     - minor
     - Ring runs are priced at 1.0 s until measured again.
     - Wall time of a whole CI pass, given in each closing note. The
       rings bench reports the mean time of a 5-stage run.
     - Later part (a whole pass needs every stage). Stands on signoff/pending
       as unbuilt.
   * - F17
     - The plan kept the source's sizes as provisional although its own
       figures showed them missing Tox, and quoted scratch figures taken
       at a fixed 5 ps step and a wrong k = 1 range.
     - minor
     - Provisional sizes k 4, m 10. Scratch figures are labelled as such
       until the project's runs replace them.
     - The benches of this part use k 4, m 10, and the datasheet quotes no
       scratch figure. The final sizes come from the sizing study.
     - The sizing screen's best (Wn 0.50 µm, m 30, k 20) replaced k 4,
       m 10 in the deck defaults, as the screen's rule requires. The
       plan's scratch runs found m 30, k 20 at Wn 0.30 µm weaker under the
       split fit. The full-method choice ran k 4, m 10 beside the kept
       candidates. It scored 0.5594, above all three (datasheet
       section 7.7).
   * - F18
     - Found by the full_ring row on this project's first run, not by the
       plan's review. At k 4, m 10 a 5-stage pwide or nwide ring reads fast
       against 31 stages (0.50 % for nwide at nominal, 2.6 % at
       ΔVtn = −200 mV, ΔVtp = +200 mV), because a slow edge has not settled
       when the next one arrives. The plan's claim that T does not depend
       on n was measured on the base ring at k 20 only.
     - serious
     - The benches simulate 9 stages (within 0.01 % of 31 stages at every
       probed point, 7 stages reach 0.14 %). Pilot runs stay at 5 stages.
     - full_ring row, now also at the two skewed corners at 1200 mV.
     - Built. The sizing screen takes the least simulated n within 0.1 %
       of 31 stages for each kept candidate, 9 for the choice (0.0947 %)
       and 11 for the two others. ``bin/omrosense choose`` finds it again
       with the present deck, 9 for k 20 (0.0942 %) and 11 for k 8 and
       k 4.
   * - F19
     - Sizes picked by decoded error at the 40 unseen points would turn the
       extract rows into a measurement on the points the design was picked
       on.
     - serious
     - The sizes are picked at 40 selection points drawn with a seed of
       their own, none of which is an unseen point.
     - The sizing study's test of its selection points. The sizing report.
     - Built (tests/cases/selection_points.csv, choice tests). The choice
       used no unseen point, but the unseen points then kept it out of the
       decks (F33).
   * - F20
     - A 5 mV cell centred on −75 mV spans −77 to −73 mV, two regions of
       the split model. For a die built from the left region at (−77, y),
       the bound from the middle region's polynomial skips the cell, and
       the bounded search returns −78 mV where the exhaustive one returns
       −77 mV.
     - serious
     - Cells are cut at −75 and +75 mV, and each part is bounded with its
       own region's polynomial, by the Euclidean norm of the gradient and
       the largest eigenvalue magnitude of the Hessian.
     - Tests search-edge-1 and search-edge-2 (tests/edges.test) on dies
       built from the model at (−77, +74) and (+76, −73) mV, Tox 1.00,
       against the exhaustive search.
     - Built.
   * - F21
     - The fastest cells of the Tox 0.90 to 0.95 tables reach the old
       900 mV floor of the supply grid, so the floor would be written in
       place of their least supply.
     - serious
     - The supply grid spans 600 to 1500 mV. A cell that meets the target
       at 600 mV is an error and is never written as 600 mV.
     - Supply-table test that the fastest cell of the Tox 0.90 table fails
       at the step below its supply.
     - Built in the search: a cell that meets the target at 600 mV is an
       error (test supply-decide-7). The test on the Tox 0.90 table is a
       later part (supply tables), and the rule stands in the reason of
       ``unbuilt:supply_tables`` on signoff/pending.
   * - F22
     - A flat 10 mV coarse pass takes about 0.5 s on a three-supply die,
       against the 0.2 s target at which the histogram decodes were
       priced.
     - minor
     - The search bounds its cells coarse to fine.
     - Decode time measured against the exhaustive scan on the same die.
     - Built. 0.136 s a three-supply die over the 40 unseen dies, and
       0.0182 of the exhaustive scan's time on one die (whole processes,
       medians of five runs, datasheet section 9.5).
   * - F23
     - Two points of equal error, such as (4, 0) and (0, 15) mV, are met in
       a different order by searches that visit the cells differently. The
       bounded and the exhaustive search can then return different points.
     - minor
     - On equal error the point earlier in the order Tox, ΔVtn, ΔVtp, each
       ascending, is kept. A cell is scanned whenever its bound is at most
       the best error.
     - Tests search-tie-1 and search-tie-2 (tests/search.test).
     - Built.
   * - F24
     - The architecture, section 4, quoted 4.4 s a run at 11 stages. At
       9 stages that prices the fit grid at about 70 minutes, while the
       project measured 0.86 to 0.89 s a run.
     - minor
     - The architecture, section 4, quotes the project's runs at the T/40
       step.
     - Wall time of a whole CI pass, given in each closing note.
     - Built. Datasheet section 4 gives 2.737 s as the mean ngspice time of
       one 9-stage run at the present sizes and no figure at 11 stages.
   * - F25
     - Found by the doubled_length fault on this project's first sign-off
       of the fit, not by the plan's review. With the driver nMOS at
       L = 0.26 µm, the nwide pilot at 1080 mV, (−64, +2 mV, Tox 0.965)
       stalled at VDD/2 on every rising edge and crossed it twice. It read
       a period of 37 ps in place of about 2.1 ns, the main run stopped
       before its measures, and the bench ended with no figure, which the
       sign-off does not count as a catch. Under the same fault one main
       run (unseen10, nwide, 1080 mV) paired crossings of different edges
       and gave a direct delay of 7168.6 ps against 377.4 ps from its
       period.
     - serious
     - The pilot times the gaps between its rising crossings 2 to 5 and
       takes the longest when one is more than 5 % off the first. The
       validation bench prints the worst gap between T = 1/(2nF) and the
       direct delay of its runs, held to the stage_formula limit, and the
       study refuses a grid past that limit.
     - Tests rings-pilot-1 to -9 and study-reference-1 to -6, the
       playback_reference row and the doubled_length fault.
     - Built. No run of the unpatched rings has shown a double crossing
       (grid and unseen points, 2,547 runs).
   * - F26
     - The budget counted the tests twice, because the study's time was
       read from a step time that already held them. A 30-minute idle
       target becomes 66 to 90 minutes on a machine 2.2 to 3 times slower,
       as has been seen here. Neither the remaining parts nor the next
       release were priced, and the sky130 grid alone would add as much as
       the SG13G2 rows.
     - serious
     - The measured rows were corrected to 42 minutes idle, one pass is
       held to 20 minutes idle and every remaining part is priced (the
       architecture, section 10). The grid's stage delays are committed as
       a table of 243 lines (model/sg13g2_rings.grid), written by
       ``bin/omrosense study``. CI rebuilds the model from the table. The
       unseen points' 360 runs are committed the same way
       (tests/cases/unseen_runs.csv, ``bin/omrosense unseen``), with four
       points run afresh on every pass. The ring deck was made cheaper
       (datasheet section 4).
     - grid_sample row, which re-simulates nine fixed grid points (81
       ring runs at the steps stored in the table) and holds them to the
       table within 0.01 %. unseen_sample row, which holds the four points' 36 runs to
       the committed runs within 0.01 %. The [[rebuilt]] check, word for
       word against the committed model. Clean-clone CI time in each
       closing note.
     - Built. A clean-clone CI pass of this change took 795 s on an idle
       machine (tests 122 s, model 7 s, histograms 277 s, sign-off 389 s).
   * - F27
     - supply_sample recomputed three cells of every table, 405 samples a
       table. With all 21 tables and the other Monte Carlo rows that made
       8,805 samples, about 88 minutes for this row alone.
     - serious
     - Three cells in all, spread over the committed tables, each run at
       its stored supply and at the step below only, about 600 samples
       (the architecture, sections 9 and 10).
     - supply_sample row. CI time of the Monte Carlo step, given in the
       closing note of that part.
     - Not built yet. Stands on signoff/pending as
       ``unbuilt:supply_tables``.
   * - F28
     - A job list run on a node whose $PDK_ROOT holds another kit passes
       every log check. The deck header's hashes describe the machine that
       wrote the deck, other ngspice builds print the same ``ngspice -v``
       text, and the exit status stays with GNU Parallel or Slurm. The
       wrong result is then cached under the right key.
     - serious
     - Beside each deck ``jobs`` writes a manifest of every file the run
       reaches and of the ngspice executable, with SHA-256 sums. The node
       checks it before the run and writes the check's output and the exit
       status into the folder. The pool refuses a folder that it did not
       run unless both are clean (the architecture, section 13).
     - Job-list test in which the node is given a copy of the kit with one
       byte changed, which must be refused.
     - Not built yet. No open part builds job lists, and no entry of
       signoff/pending stands for them.
   * - F29
     - Later runs of the supply search depend on earlier ones (the second
       bisection supply on the first, the Monte Carlo supply on all five).
       One job list could then carry only the first run of each cell, and
       31.7 of the 32 hours would still run locally.
     - serious
     - Commands run in rounds, and ``jobs`` is called again until it
       writes an empty list. The search first sweeps all 19 supplies
       without mismatch, then runs Monte Carlo at the least passing supply
       and one step higher where the worst delay still misses (the
       architecture, sections 8 and 13).
     - Job-list test that runs a two-round list through GNU Parallel.
     - Built in part. The search runs in rounds: the pilots, then the
       mismatch-free sweep with the target's Monte Carlo, then Monte
       Carlo one supply a cell (tests supply-rounds-1 and -2, on a
       stand-in simulator). Job lists and ``jobs`` are not built, and no
       entry of signoff/pending stands for them.
   * - F30
     - A die at (+60, +60 mV, Tox 1.03) decoded as (+41, +41 mV, Tox 1.00)
       is within every extraction limit. Rounding up alone reads the
       (+50, +50 mV) cell of the Tox 1.00 table, faster than the die on all
       three axes. Near 900 mV one 50 mV step is worth about 9 % of delay,
       so the die can miss the target.
     - serious
     - The lookup adds the extraction limits (20 mV, 3 %) in the slow
       direction before it rounds up, and that die reads the
       (+100, +100 mV) cell of the Tox 1.03 table. No supply is returned
       for a shift decoded above +180 mV or a Tox decoded above about 1.07
       (the architecture, section 8). This tightens the bound of case S1.
     - Lookup test of a die decoded 19 mV low beside a grid line.
     - Not built yet. Stands on signoff/pending as
       ``unbuilt:supply_lookup``.
   * - F31
     - The table study was priced at 1 s a sample, while the CI rows used
       1.2 s and a loaded machine took 2.5 s.
     - minor
     - Priced at 1.2 s a sample and 149 runs a cell, about 2 hours a table
       and 42 hours for all 21 on two processes, and twice that on a
       loaded machine (the architecture, section 10).
     - The table study's cost, given in the closing note of the Monte
       Carlo part.
     - Measured, and the price is missed. In the search of nine cells
       (run 20261221T112226Z-187b2fce) a Monte Carlo sample took 4.678 s
       of ngspice time and a cell 830.3 s (138 or 238 runs), so a table
       takes about 9.3 hours and 21 tables about 196 hours on two
       processes. The machine ran about 2.2 times slower than idle then;
       scaled to idle, a sample is about 2.1 s, a table 4.2 hours and 21
       tables 89 hours (datasheet section 11.6). See P4.
   * - F32
     - The hand-written supply_cell deck orders its instances otherwise,
       so seed 1000 + i draws differently there. The median plus three
       sigma of 100 samples carries about a quarter sigma of standard error
       (0.2 to 0.5 % of the delay), and a cell within 1 % of the target
       could print 0 while the table is right.
     - minor
     - supply_cell runs at a cell whose worst delay lies at least 1.5 %
       from the target at both supplies, and the docs give the reason (the
       architecture, section 9).
     - supply_cell row.
     - Not built yet. Stands on signoff/pending as ``unbuilt:supply_cell``.
   * - F33
     - Found by the project's own runs. The sizes chosen by decoded error,
       k 8 at 11 stages, put the report's whole-range fit at 5.0440 % on
       the unseen points (unseen16, pwide, 1080 mV), past the
       playback_report_form row, while k 20 passes at 4.74 %. Following
       the choice would ship a model that misses a gate.
     - serious
     - The deck defaults keep k 20 until the whole-range fit meets the row
       at k 8 or is left out of the written model and listed with its
       measured error. No gate is eased.
     - validate run 20261221T061317Z-02c0e99d at k 8 (datasheet
       section 7.8).
     - Open. Stands on signoff/pending as ``unbuilt:sizing_adoption``.
   * - F41
     - With everything still to come, the CI pass comes to about 34
       minutes idle and 71 minutes at the loaded slowdown of 2.08 that
       was measured, because 11-stage ring runs cost about 45 % more than
       9-stage ones. The cuts the plan named saved about 6 minutes.
     - serious
     - Each CI step has an allowance, and the allowances sum to 20
       minutes. Four cuts are made the way the grid left CI. The
       fitted-point decodes move to ``bin/omrosense fitted``, and CI
       holds 27 grid dies to its committed decodes. The 35-stage
       full_ring runs are committed, and one is run again. The split and
       review points' runs are committed, and one point of each is run
       again. The grid sample is nine points at their stored steps, with
       no pilots.
     - full_ring_sample and split_sample rows. grid_sample row at nine
       points. The histograms' hold on the 27 grid dies. Step times of
       the clean-clone CI pass in each closing note.
     - Built. A clean-clone CI pass of this change (commit 025faa5) took
       194 s on an idle machine with 8 cores (tests 82 s, fit 3 s,
       histograms 30 s, sign-off 79 s), against 532 s at main 1f3c14d on
       the same machine.
   * - F44
     - signoff starts its benches at once, and each bench's pool held its
       own limit of two. In the clean-clone CI of 1f3c14d the rings, grid
       and inversion benches ran ngspice together for two minutes, up to
       six processes. Three Tcl processes that shared one runs folder on
       the fake simulator reached six runs at once.
     - serious
     - Two slots, lock files slot1 and slot2 in build/pool/, each taken
       by an atomic exclusive create that records the holder's process
       id and start time, with the ngspice process added once it runs. A
       slot whose holders have all ended is taken over. A pool that finds
       both slots held waits and never runs past the limit.
     - pool tests: two and then three pool processes on the fake
       simulator never show three runs at once, slots left by a pool
       killed with kill -9 are taken over once its runs end, and a slot
       folder that cannot be created fails the pool with its name. The
       count of ngspice processes sampled in each CI pass.
     - Built. The limit tests peaked at two runs at once, and the CI pass
       of this change sampled at most two ngspice processes. signoff
       plants each fault in a copy of the project, whose pool holds the
       slots of that copy, so the faults' runs are limited within each
       copy only (signoff/pending).
   * - P1
     - Found by the project's own runs. A path deck whose side inputs are
       all driven by sources, as the plan has it, lay 1.39 % fast against
       the whole mapped adder at transistor level on the falling launch
       (810.92 ps against 822.32 ps, run 20261221T102304Z-4d45192d),
       past the 1 % that the second computation must meet. Every and-or
       stage of the carry chain was about 1.6 ps fast, because an ideal
       source holds a side input stiff against the kick from the
       switching input, which a real gate does not.
     - serious
     - The path deck also holds the driver of every side input of a
       path cell, 14 cells, whose own inputs come from sources. The deck
       grows from 16 to 30 cells and from 1.61 s to 2.56 s a run (runs
       20261221T102304Z-4d45192d, made beside the whole adder, and
       20261221T102305Z-8b949a94, made alone).
     - adder_whole row (at most 1 %). adder test of a side input driven
       by a gate.
     - Built. 0.0511 % in run 20261221T104102Z-ad33fb6a (datasheet
       section 10.3).
   * - P2
     - Found by the project's own runs. Over the plane and the supply
       grid the path delay spans about 1,000 to 1: 0.494 ns at 1500 mV,
       −200, −200 mV, Tox 0.90, and 471.5 ns at 600 mV, +200, +200 mV,
       Tox 1.10 (run 20261221T111718Z-f99b5c5c). The plan gives the path
       deck one window and one step. The 2200 ps windows of section 10
       end long before the slow path settles, and at a 5 ps step a slow
       run would take about 200,000 steps a window.
     - serious
     - Each supply deck is sized by a pilot of its own point, the rising
       launch alone ended by autostop at its last crossing. Each window
       is twice the pilot's path delay plus the input ramp, rounded up
       to two significant digits, and the maximum step is the window
       over 440. The step study at the four corners chose 440 (datasheet
       section 11.2), so a run costs about the same at every supply.
     - supply tests of the window and step (supply-timing-1 to -6) and
       of the pilot deck (adder-pilot-1 to -5). ``bin/omrosense supply
       steps``, which fails when 440 steps miss the 0.1 % limit.
     - Built. 0.0274 % at worst in run 20261221T111718Z-f99b5c5c.
   * - P3
     - Found by the project's own runs. At ΔVtn = −200, ΔVtp = +200 mV,
       Tox 1.03 and 600 mV, the a21oi output _11_ of the pilot crossed
       50 % at 18.57 ns, before its input _04_, behind a weak pull-up,
       crossed it at 22.78 ns: the gate switches well below half the
       supply. The path deck's check that every net crosses after the
       net before it refused the run, so the search stopped on a correct
       waveform.
     - serious
     - The supply decks hold every path net to cross after the launch
       input only, and a stage delay may be negative. The adder bench at
       nominal keeps the stage order. Every net must still end its
       window within 5 % of its new rail.
     - adder tests adder-delays-7 to -9 and adder-pilot-2.
     - Built. The search of datasheet section 11.5 ran every cell with
       it.
   * - P4
     - Found by the project's own runs. A Monte Carlo sample of the path
       deck costs about 2.1 s idle (4.678 s measured on a machine about
       2.2 times slower), not the 1.2 s of the plan's price: the deck
       holds 30 cells since P1, each of its two windows runs 440 steps,
       and set-up is about a quarter of a sample (datasheet section
       11.6). The CI allowance of the architecture, section 10, gives the
       adder and the Monte Carlo rows 7 minutes for about 600 samples;
       at 2.1 s that is about 10.5 minutes on two processes.
     - serious
     - Not changed here. The target's 100 samples are the only Monte
       Carlo in CI so far, about 1.8 minutes idle. Before supply_cell
       and supply_sample add about 500 more, the sample's cost must come
       down or their runs must be cut.
     - Clean-clone CI step times in each closing note.
     - Open. No entry of signoff/pending stands for a budget; the
       closing note of the Monte Carlo part names it.

-----------------------------------------------------------------------------
2 Cases from the second review of the plan
-----------------------------------------------------------------------------

A second reading of the plan and the specification found the two cases
below. Nothing was simulated for them, and both held for the plan. Both
concern parts that are not built yet, so each rule goes into the
description of its part and each case stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 31 14 12

   * - id
     - failing case
     - severity
     - fix adopted
     - covering test or run
     - status
   * - S1
     - No rule links the decoder's 1 mV shifts to the supply tables'
       50 mV cells. A die decoded at ΔVtn = ΔVtp = +24 mV, Tox 1.00 takes
       the nearest cell (0, 0) and is given 1.20 V, a cell with no margin.
       Estimated from the plan's ring figures, that die is about 6 %
       slow at 1.20 V and needs 1.25 V, so an unsafe supply is shipped.
     - serious
     - Each decoded shift is rounded up to the next slower grid value,
       towards the larger shift, so +24 mV reads the +50 mV cell. No
       supply is returned for a decode above +200 mV.
     - Decode test on this die, holding the supply it returns.
     - Not built yet; on the pending list.
   * - S2
     - The supply_cell row compares one supply, rounded to 50 mV, at
       (+100, −50 mV) and Tox 1.00. Halved shifts and exchanged axes
       still give 1.25 V there and the row prints 1, although halved
       shifts would put the (+200, +200 mV) cell near 1.35 V in place of
       1.50 V. A missing or inverted Tox factor cannot show at Tox 1.00.
       A factor of 2 therefore passes.
     - serious
     - Each table cell stores its median and worst delay. The
       hand-written check compares both within 2 % at a strongly skewed
       cell, such as (+200, −200 mV), in a table whose Tox is not 1.00.
     - supply_cell row in that form.
     - Not built yet; on the pending list.
