=============================================================================
omrosense datasheet
=============================================================================

-----------------------------------------------------------------------------
1 Design
-----------------------------------------------------------------------------

omrosense is a process monitor for IHP SG13G2. Three ring oscillators of
low-voltage MOS devices are measured at three core supplies, and their
frequencies are decoded into the process point of the die and the least
supply that keeps a logic path at its nominal speed. The process point is
the threshold and oxide shift that reproduces the rings' delays. It is the
die's own shift only where the die differs from the typical model by those
knobs alone, and a die of the kit's mos_ff corner, whose oxide is thinner
than typical, decodes to a Tox above 1.00. The method follows the
research results report on on-chip detection of threshold voltage and
gate-oxide thickness from ring-oscillator frequencies, sections 4 (1) and
4 (3). Every measured figure in this datasheet comes from ngspice runs of the
PDK's PSP models and names the run that made it.

The monitor reports the quantities below.

=============  ======  ===================================================
quantity       unit    meaning
=============  ======  ===================================================
ΔVtn           mV      nMOS threshold shift, positive is slower
ΔVtp           mV      pMOS threshold shift, positive is slower
Tox            ratio   gate-oxide thickness relative to the typical model
least supply   mV      lowest supply at which the logic path meets its
                       delay at nominal process
=============  ======  ===================================================

The monitor is characterised at 25 °C, the nom_temperature of the typical
Liberty corner, and every deck sets that temperature. Ring frequency depends
on temperature as well as on the process, so a die must be measured at a
known temperature. A die measured at another temperature would be decoded
as a process shift, and one read several degrees above 25 °C misses the
extraction limits, so the reading temperature must be held close to 25 °C.
The silicon ring needs an enable gate to start and stop it, and that gate is
not modelled here, and neither is the ring's wiring (section 8.7).

-----------------------------------------------------------------------------
2 Process variables
-----------------------------------------------------------------------------

A process point is applied through the PDK's own corner parameters. The
parameters below are defined in section mos_tt of cornerMOSlv.lib, and the
typical values are those read from that section by the kit reader.

========================  ========  ======================  ===============
parameter                 mos_tt    carries                 applied as
========================  ========  ======================  ===============
sg13g2_lv_nmos_vfbo       1.0       nMOS flat-band voltage  1 − ΔVtn / Vn
sg13g2_lv_pmos_vfbo       1.0       pMOS flat-band voltage  1 − ΔVtp / Vp
sg13g2_lv_nmos_toxo       1.0000    nMOS channel oxide      Tox
sg13g2_lv_nmos_toxovo     1.0000    nMOS overlap oxide      Tox
sg13g2_lv_pmos_toxo       1.0000    pMOS channel oxide      Tox
sg13g2_lv_pmos_toxovo     1.0000    pMOS overlap oxide      Tox
========================  ========  ======================  ===============

Each vfbo factor multiplies a flat-band voltage in sg13g2_moslv_parm.lib.
Its magnitude is Vn = 0.94312 V for the nMOS and Vp = 0.88703 V for the
pMOS. Both are read from that file at run time, and the reader fails unless
every model bin carries the same value. With the factor above, the
flat-band voltage moves by the requested shift and the threshold follows
it, which the threshold run of section 5 checks. A positive shift means a
larger threshold magnitude, so a slower device, for both types. One Tox
ratio scales the channel and overlap oxide of both types, because they
share one gate oxide.

The overrides are written as ``.param`` lines placed after the corner
library, because ngspice keeps the last definition of a parameter. For
ΔVtn = +100 mV, ΔVtp = −50 mV and Tox 1.00 the process block of a deck reads
as follows.

.. code-block:: spice

   .lib cornerMOSlv.lib mos_tt
   .param sg13g2_lv_nmos_vfbo   = 0.893969
   .param sg13g2_lv_nmos_toxo   = 1.000000
   .param sg13g2_lv_nmos_toxovo = 1.000000
   .param sg13g2_lv_pmos_vfbo   = 1.056368
   .param sg13g2_lv_pmos_toxo   = 1.000000
   .param sg13g2_lv_pmos_toxovo = 1.000000

Tox also moves the threshold slightly through the depletion charge. ΔVtn and
ΔVtp always mean the flat-band shift that was requested, not the threshold
measured at a Tox other than 1.00.

-----------------------------------------------------------------------------
3 Supplies
-----------------------------------------------------------------------------

The three supplies are read from the headers of the sg13g2_stdcell Liberty
corners shipped with the PDK. The kit reader returns the values below.

==================================  ===========  ===============  ========
corner file                         nom_voltage  nom_temperature  role
==================================  ===========  ===============  ========
sg13g2_stdcell_slow_1p08V_125C.lib  1080 mV      125 °C           low
sg13g2_stdcell_typ_1p20V_25C.lib    1200 mV      25 °C            nominal
sg13g2_stdcell_fast_1p32V_m40C.lib  1320 mV      −40 °C           high
==================================  ===========  ===============  ========

Only the voltage of a corner is used. Every run is made at 25 °C, whatever
the temperature of the corner that supplied its voltage.

The nominal supply is the typical corner with the lowest nom_voltage. The
low and high supplies are the slow and fast corners within 10 % of it, and
two corners of one kind within that bound are an error. Voltages are
converted from the decimal text to whole millivolts and compared as
integers, because 1.08 V and 1.32 V lie exactly on the 10 % bound and a
binary fraction places 1.32 V outside it. The nom_voltage of each header
must equal the voltage of its operating_conditions group, or the reader
fails.

The PDK also ships corners at 1.35, 1.50 and 1.65 V. They belong to the
second core supply family and are not used, because 1.65 V is above the
1.5 V maximum drain-source voltage that cornerMOSlv.lib states for the
low-voltage devices.

-----------------------------------------------------------------------------
4 Monitor benches
-----------------------------------------------------------------------------

Each ring has n identical stages. A stage is a driver inverter of
sg13_lv_nmos and sg13_lv_pmos, whose output also drives a load inverter of
k times the base size. The load inverter's output is left open, and the
load is drawn with the device multiplier. The three rings share one stage
subcircuit and differ only in their driver widths.

The deck sizes are Wn = 0.50 µm, Wp = 1.00 µm and L = 0.13 µm, with
m = 30 and k = 20, the best of the sizing screen in section 7. They give the
rings below.

=====  ============  ============  =================  =====
ring   driver nMOS   driver pMOS   load nMOS, pMOS    delay
=====  ============  ============  =================  =====
base   0.50 µm       1.00 µm       20 × 0.50, 1.00    T0
pwide  0.50 µm       30.00 µm      20 × 0.50, 1.00    T1
nwide  15.00 µm      1.00 µm       20 × 0.50, 1.00    T2
=====  ============  ============  =================  =====

The source used the same m = 30 and k = 20 at its own process. The whole
method on the three candidates that the screen kept chose k = 8
(section 7.7), which is not in the decks yet (section 7.8). A device wider than 10 µm, the upper end of the model's valid
width, is drawn as fingers of at most 10 µm each, so the pwide driver pMOS
has 3 fingers of 10 µm and the nwide driver nMOS 2 fingers of 7.5 µm.

The per-stage delay is T = 1 / (2 n F), where F is the ring frequency. One
period holds a rising and a falling transition of every stage, so T is the
mean of the rise and fall stage delays. Every bench simulates a 9-stage
ring, because the run time grows roughly as n² while beyond nine stages the
stage delay hardly depends on n. Five stages are not enough. The slow edge
of a pwide or nwide stage has not settled when the next edge arrives, so a
short ring reads fast against a long one. At the earlier sizes (Wn =
0.30 µm, m = 10, k = 4) a 5-stage ring read fast against 31 stages by
0.50 % for nwide at nominal and by 2.6 % at ΔVtn = −200 mV, ΔVtp = +200 mV.
Seven stages still read 0.14 % fast there, and nine stayed within 0.01 % at
every point of the probe given below. At the present sizes nine stages stay
within 0.095 % of 31 at 1200 mV, at nominal process and the two skewed
corners (section 7.4), and they read faster than 35 stages by more at the
fast corner of the grid.

The silicon ring has n = 35 stages, set by device mismatch (section 7.5).
The model and every measurement file carry the silicon n, and a frequency
is converted with the n of the file it comes from. The full-length check
holds T of each ring at n = 35 and 1200 mV to the 9-stage T at the same
point within the limit given below, at nominal process and at the two
skewed corners (ΔVtn, ΔVtp) = (−200, +200) and (+200, −200) mV. Its
35-stage runs are committed, as described below.

The probe ran the three rings at the earlier sizes at the skewed corners,
Tox 0.95, 1080 and 1320 mV, with 5, 7, 9 and 31 stages through the
project's own pool. The table below gives the worst difference against 31
stages over those points.

===========  ==============================
stages       worst T against 31 stages (%)
===========  ==============================
5            2.56 (nwide, 1320 mV)
7            0.14 (nwide, 1320 mV)
9            0.008 (nwide, 1320 mV)
===========  ==============================

A ring deck starts from alternating node voltages with one defect at n1,
set with ``.ic`` and without ``uic``, so the ring oscillates within its
first period. Node n1 first falls when the start's edge has gone once round
the ring, and that lap settles the edges. The period is measured between
the first and second falling crossings of VDD/2 at n1, so a 9-stage run
ends after about 27 stage delays, where the earlier window between the
second and third rising crossings took 36. In the same window the deck
measures the direct stage delay of stage x1, the mean of its falling delay
(from the second rising crossing of n1 to the second falling crossing of
n2) and its rising delay (from the first falling crossing of n1 to the
first rising crossing of n2), both taken at 50 %. The direct stage delay is
the reference for playback. The bench writes the frequency to a measurement
file, as a tester would, and reads it back through the decoder's reader and
T = 1 / (2 n F). That T must equal the direct stage delay within the limit
given below. A ring locked in a harmonic mode would triple F but not the
direct delay, so it fails this check.

The time step follows the expected stage delay. A 5-stage pilot run at a
fixed 16 ps step measures the period, and the main run uses the pilot's
stage delay divided by 44, rounded down to 0.01 ps. A short ring reads
fast, so the step errs small, and the divisor leaves 10 % for the pilot's
own error. A pilot whose stage delay is shorter than five of its steps
(80 ps) is run again at a tenth of that delay, rounded down to 0.01 ps, so
a light ring gets a fine pilot. A slow edge can stall at VDD/2 while the
next stage switches and cross it twice, which would cut the measured period
to a fraction. The pilot therefore times the gaps between its rising
crossings 2 to 5. When all three lie within 5 % of the first, the first is
the period, and otherwise the longest, which a doubled crossing can only
shorten. The fit grid shares one pilot among the nine points of a 3 × 3
block of shifts, run at the block's fastest corner (section 8.1). A run
given a step that an earlier run stored is made at that step with no
pilot. After the main run the step times 40 must not exceed the measured
direct delay (the T/40 rule), or the bench fails. The main deck sets
``.options reltol=1e-4``, a tenth of ngspice's default of 1e-3, and the
pilot keeps the default tolerances. At that step and tolerance a main run
reads T within 0.02 % of a converged reference (section 4.1). The
transient uses ``.options autostop`` with a stop time of 40 periods of the
stage delay that the step was set for, the step times 44, so a run is
bounded by a count of periods, never by seconds. A measure still missing
at the stop time fails the run. The stop time follows from the step alone,
so a run made again at its stored step is the same deck as the run that
stored it.

Runs that take long are made by studies outside CI and committed with the
command and run that wrote them. They are the fit grid's table
(section 8.3), the runs at the unseen, split and review points (sections
8.4, 8.5 and 9.3) and the nine 35-stage runs of the full-length check.
Each committed run carries the step of its main run. CI runs a fixed few
of them again at their stored steps, so each is the study's own deck. A
sign-off row holds each fresh result to its committed value within
0.01 %, for every sample but that of the review points (section 9.4). The
gap is taken in whole nanopercent and printed rounded up to the next
0.000001 %, so a gap just past 0.01 % never prints as 0.010000, and a gap
far below the last decimal prints as 0.000001.

The 35-stage runs are made by ``bin/omrosense silicon``, each with its own
pilot, and committed as tests/cases/full_ring_runs.csv with the columns
die, supply_mv, ring, stages, frequency_hz, direct_ps and step_ps. The
committed file comes from run 20261221T090304Z-13ce4978
(reports/silicon.md), 18 ngspice runs. Its reader refuses a line with a
die, ring, supply or stage count other than those of the nine runs, with a
frequency, delay or step that is not a positive number (the step in whole
0.01 ps) or with a run given twice, and names the file and line. A
missing run is refused with the file named. The rings bench runs its
fifteen 9-stage runs afresh, each with its pilot, and one 35-stage run
again, the nwide ring at (−200, +200) mV, where a short ring reads
furthest off (design review F18). That run takes the place of its
committed row, and the full-length check reads all nine 35-stage runs
through the decoder's reader. The full_ring_sample row holds the fresh
run's frequency and direct stage delay to the committed run (figure
rings.full_sample_error_pct).

The stage delays below come from the rings bench at nominal process
(ΔVtn = ΔVtp = 0, Tox 1.00), run 20261221T094345Z-89e5bdbc of
``bin/omrosense rings`` (reports/rings.md).

==================================  ===========  ===========  ===========
figure                              1080 mV      1200 mV      1320 mV
==================================  ===========  ===========  ===========
T0, base (ps)                       491.284      392.923      329.831
T1, pwide (ps)                      379.082      287.929      230.628
T2, nwide (ps)                      259.089      198.434      159.801
==================================  ===========  ===========  ===========

The checks of the same run are given below with their limits.

==================================================  =======  ===========
figure                                              limit    value
==================================================  =======  ===========
T from F against direct stage delay, worst (%)      0.1      0.0240
T at n = 35 against T at n = 9, worst (%)           0.1      0.0945
35-stage run again against committed run (%)        0.01     0.000001
ngspice time of one 9-stage run, mean (s)           none     1.009
==================================================  =======  ===========

The run made 31 ngspice runs, the 15 pilots, the fifteen 9-stage runs and
the 35-stage run, and took 24 s alone on the idle machine.

The full-length check passes with little margin at these sizes. Nine
stages are the least odd count within its limit, and the sizing screen
found 0.0947 % against 31 stages at the same points (section 7.4).

4.1 Time step study
~~~~~~~~~~~~~~~~~~~

``bin/omrosense steps`` compares the main deck with a converged reference.
It is a study and not part of CI. It runs the main deck exactly as the fit
grid runs it, each point with its block's pilot, at the grid's fastest
corner (ΔVtn = ΔVtp = −200 mV, Tox 0.95) and slowest corner (+200, +200 mV,
Tox 1.05), at 1080 and 1320 mV, for all three rings, 12 runs in all. The
reference deck runs the same ring at the main run's step times 44/400,
which is T/400 of the pilot's stage delay, with
``.options reltol=1e-6 vntol=1e-9 abstol=1e-15``, and it measures the period
between the fourth and fifth rising crossings of n1 and the direct delay at
the fourth crossings. The same reference at T/800 agrees with it to the six
decimals printed (0.000000 %). The command fails when T = 1 / (2 n F) of a
main run lies more than 0.02 % from the reference, a fifth of the
stage_formula limit. The gap of the direct delay is printed but not held to
that limit, because it times one stage where T averages over the period.

The table below gives the figures of run 20261221T022711Z-7c519226 of
``bin/omrosense steps`` (reports/steps.md) for the present deck. Beside
them are those of the previous deck's grid runs at the same 12 points
(study run 20261220T083456Z-637655b8), compared with the same references by
a one-off script outside the project's commands.

===================================================  =====  =======  ========
figure                                               limit  present  previous
===================================================  =====  =======  ========
T against the reference, worst (%)                   0.02   0.0041   0.0459
direct stage delay against the reference, worst (%)  none   0.0081   0.0469
ngspice time of one main run, mean (s)               none   1.962
ngspice time of one pilot run, mean (s)              none   0.969
===================================================  =====  =======  ========

The previous deck missed 0.02 % and the present one meets it. The worst T
of both decks is the nwide ring at the fastest corner at 1320 mV. The
present deck's worst direct delay is the base ring at the fastest corner at
1080 mV, and the previous deck's the nwide ring at the same corner and
supply. A pilot's time includes its fine run where it has one, and the
machine was shared with other runs during that run.

Run 20261221T022711Z-7c519226 set each main run's stop time from its
pilot's stage delay, where the present deck sets it from the step
(section 4), and the step study has not been run with the present stop
time. Autostop ends a run before either stop time. The grid of study run
20261221T093246Z-694dc759, made with the present stop time, gave each of
its 2,187 stage delays the same six decimals as the grid made with the
earlier one (section 8.1).

The present deck was reached in two rounds. The first round chose the
window and a first divisor of 30 by a probe outside the project's
commands. It ran decks written by the project's deck writer for the same 12
runs, with their measures edited by a scratch script. Each deck was run
once as its own ``ngspice -b`` process, outside the job pool, six
processes at a time. Its step was the run's own direct delay over the
divisor, not a pilot's, so its figures are not those of the benches. Its
reference was the deck above at T/400 of the run's own direct delay. The
table below gives the first round's
results for each window of n1 or n7 and each divisor, at the default
tolerances, as the worst gap of T and of the direct delay of stage x1 over
the 12 runs and the mean count of time points a run.

==============================  =======  =======  ==========  ===========
window (first round)            divisor  T (%)    direct (%)  time points
==============================  =======  =======  ==========  ===========
n1 rising 2 to 3 (previous)     44       0.0165   0.0165      1618
n1 rising 2 to 3                30       0.0093   0.0114      1106
n1 falling 1 to 2               44       0.0165   0.0180      1222
n1 falling 1 to 2 (first pick)  30       0.0100   0.0152      836
n1 falling 1 to 2               22       0.0153   0.0203      616
n1 falling 1 to 2               15       0.0406   0.0577      423
n7 rising 1 to 2                44       0.0136   0.0180      1090
n7 rising 1 to 2                30       0.0200   0.0152      746
==============================  =======  =======  ==========  ===========

The falling window needs about a quarter fewer time points than the rising
one at the same divisor, and at 30 it stays within 0.02 %. At 22 the direct
delay passes 0.02 %. The window at n7 ends sooner, but its T at 30 reaches
0.0200 %. The default ngspice tolerances, not the step alone, set the floor
near 0.01 to 0.02 %. With them the reference window itself, at T/400, read
0.0214 % off the converged reference, and 0.0063 % at T/800. A reltol of
1e-4 at 30 gave 0.0100 % and 0.0166 % for 1.2 times the run time, and the
first pick kept the default tolerances. Timed lap by lap at T/400 with the
default tolerances, the first lap of n1 from the start read up to 0.87 % off
(fastest corner, pwide, 1080 mV), and every later lap agreed within 0.002 %.

The first round also ran the pilot at fixed steps of 4 to 20 ps. At 16 ps
its stage delay lay at most 0.30 % from that of the 4 ps pilot (fastest
corner, nwide, 1320 mV, 87.6 ps), well within the 10 % that the divisor
leaves, and a pilot took 1.1 s on average in place of 3.2 s on the shared
machine.

The first pick, T/30 (the pilot's stage delay divided by 33) at the default
tolerances, met 0.02 % in the step study, run 20261221T015042Z-a2d5b5c7
with T at 0.0159 % and the direct delay at 0.0234 %. The fit grid at that
step was refused by the study's own reference check, which holds
T = 1 / (2 n F) to the direct delay within 0.1 %. Its worst run was
0.1480 % off at (−50, +100 mV, Tox 1.05), nwide ring, 1200 mV, and 8 runs
lay above 0.05 % and 170 above 0.02 %. The previous deck's grid had 1 run above
0.05 % (0.0642 %, the same run) and 47 above 0.02 %. That study stopped at
the check, so it has no run name. T/40 at the default tolerances with the
new window then missed 0.02 % in step study run 20261221T020728Z-30037b87,
with T at 0.0459 % (fastest corner, nwide, 1320 mV) and the direct delay at
0.0453 %.

In the second round a scratch script on the project's library ran the main
deck with reltol=1e-4 at T/20, T/30 and T/40 (the pilot's stage delay
divided by 22, 33 and 44). It ran the 12 corner runs against the step
study's references, and the 65 runs of the refused grid whose gap between
T and the direct delay had passed 0.03 %. The table below gives, for those
65 runs, the worst gap between T and the direct delay and the count above
0.05 %. The last row is step study run 20261221T020728Z-30037b87 with its
own 12 runs. The machine was shared with other runs throughout.

================  ==========  ==========  ==========  ============  ========
step and reltol   corners,    corners,    65 runs,    65 runs,      main run
                  T (%)       direct (%)  worst (%)   above 0.05 %  mean (s)
================  ==========  ==========  ==========  ============  ========
T/20, 1e-4        0.0165      0.0334      0.1311      20            1.24
T/30, 1e-4        0.0071      0.0281      0.1450      8             1.64
T/40, 1e-4        0.0041      0.0081      0.0495      0             1.96
T/40, 1e-3        0.0459      0.0453      not run     not run       1.93
================  ==========  ==========  ==========  ============  ========

T/40 with reltol=1e-4 was the only variant that kept both the corners
within 0.02 % and every one of the 65 runs within 0.05 %, at about the cost
of the default tolerances at T/40, and it is the present deck. Its step
study is the present column of the first table above. The present main deck
and the previous one were also timed as whole processes on the nominal base
ring at 1200 mV, in one session of seven pairs while a study run shared the
machine. The median ratio of the pairs was 0.710 for the present main deck
against the previous one, and 0.360 for the 16 ps pilot against the 4 ps
pilot, so a run with its own pilot costs about half of what it did.

-----------------------------------------------------------------------------
5 Calibration
-----------------------------------------------------------------------------

Two calibration runs check that the process overrides reach the models with
the intended size and sense. Every later stage uses the same overrides, so
a wrong knob would otherwise go unseen.

The threshold run measures the constant-current threshold of a
1.0 µm / 0.13 µm device of each type, at a drain current of 100 nA × W/L
and a drain-source voltage of 50 mV in magnitude. It is run at ΔV = −200, 0
and +200 mV, and the shift measured from the 0 mV run must equal the
requested shift within the vth_shift limit below. These are DC runs.

The oxide run measures the small-signal gate capacitance of a
10 µm / 10 µm device of each type in strong inversion, at a gate bias of
1.1 V in magnitude, at Tox 1.00 and 1.05. The exponent
−ln(C1.05 / C1.00) / ln 1.05 must lie within the tox_knob limits below.
A pure oxide capacitance would give 1. The inversion layer's capacitance in
series with the oxide brings it below 1. A missing knob gives 0, an inverted
one a negative exponent, and a knob applied twice roughly doubles it.

The limits of the two runs are given below.

=========  ===============================  ==============================
row        figure                           limit
=========  ===============================  ==============================
vth_shift  calibration.vth_shift_error_mv   at most 2 mV, worst of both
                                            types at −200 and +200 mV
tox_knob   calibration.tox_cap_exponent     0.5 to 1.0 for both types
=========  ===============================  ==============================

The measured figures below come from run 20261220T005727Z-fdae10ee of
``bin/omrosense calibrate``. The sign-off judges the worst shift error,
0.908 mV, and both exponents.

==========================================  ===========  ===========
figure                                      nMOS         pMOS
==========================================  ===========  ===========
threshold at ΔV = 0 (mV)                    453.2        450.7
shift error at ΔV = −200 mV (mV)            0.000        0.868
shift error at ΔV = +200 mV (mV)            0.000        0.908
gate capacitance at Tox 1.00 (pF)           1.2601       1.2229
gate capacitance at Tox 1.05 (pF)           1.2079       1.1829
gate capacitance exponent                   0.8683       0.6814
==========================================  ===========  ===========

The capacitance is checked against the oxide capacitance of the same gate,
εox / tox × W × L with the kit's toxo (2.2404 nm nMOS, 1.9704 nm pMOS) and a
relative permittivity of 3.9, which gives 1.541 pF and 1.753 pF. The measured
values lie at 0.82 and 0.70 of it, below Cox as the series inversion
capacitance requires, and a factor of 2 either way fails the test.

-----------------------------------------------------------------------------
6 Job pool
-----------------------------------------------------------------------------

Decks are run by a pool of at most two ngspice processes on the machine,
whatever number of omrosense processes share it, and every deck sets
``.options num_threads=1``. Each run has its own folder, build/runs/HASH/,
which holds the deck, a copy of the PDK's .spiceinit and the log.

The limit is held by two slots, the lock files slot1 and slot2 in
build/pool/, beside the runs folder. A pool takes a slot before it starts a
run and removes it when the run has ended. The slot is created by an atomic
exclusive create (a hard link to a file written beforehand, so a slot is
never seen empty), and it holds the process id and start time of the pool
process. Once ngspice has started, its process is added to the slot, so a
slot stays held while a run of a killed pool goes on. A slot whose holders
have all ended (a zombie counts as ended, and a reused process id is told
apart by its start time) is taken over, under a guard file, so that two
pools never remove the same slot. A pool that finds both slots held prints
one line naming their holders and looks again every 50 ms, with no time
limit, so it never runs past the limit. A slot folder that cannot be
created, a garbled slot or guard file, or a slot that no longer names the
pool that holds it fails the pool with a message that names the file.

The slots belong to one copy of the project. signoff runs each planted
fault in a copy of the project and its build, four copies at once, and
each copy's pool takes the slots of its own build/pool/, so the faults'
runs are limited within each copy only. This stands on signoff/pending. In
the clean-clone CI pass of this change only one copy ran ngspice, because
the other three found every deck in the copied run cache, and the count of
ngspice processes, sampled every 0.2 s over the whole pass, never passed
two. The limit tests of tests/pool.test run two and then three pool
processes of four runs each on a stand-in simulator that logs its start
and end, and the log shows at most two runs at once.

The cache key is the SHA-256 of the full deck text. The deck's comment lines
name the ngspice version and carry the SHA-256 of the .spiceinit copy, of
each OSDI file it loads, of every model file reached through ``.lib`` and
``.include`` (nested ones too) and of any cell netlist. A changed PDK or
simulator therefore changes every key that it touches. Each file is hashed once
with coreutils sha256sum, because tcllib's sha256 is slow in pure Tcl, and
only the deck text is hashed with tcllib. A result is written
to a temporary file and then renamed, so a run that is killed leaves no
entry.

A run fails on any of the conditions below. Convergence messages include
timestep too small, singular matrix and iteration limit.

=========================================================  ===============
condition                                                  applies to
=========================================================  ===============
ngspice exits non-zero                                     every deck
log holds an error or a convergence message                every deck
a ``.meas`` is missing, reads "failed" or is not a number  every deck
autostop did not end the run                               transient decks
=========================================================  ===============

A failed run is an error. It is never cached, never replaced by a default
and never counted as zero. The pool prints one progress line a run to
stderr, with the counts done, cached, failed and remaining.

-----------------------------------------------------------------------------
7 Monitor sizing
-----------------------------------------------------------------------------

The ring sizes are chosen in two steps. A screen by finite differences
narrows 30 candidates to three, and the whole method (grid, fit, search
and decoded error at 40 selection points of their own) chooses among
those three (section 7.7). The screen is run by ``bin/omrosense sizing``
and the choice by ``bin/omrosense choose``. Both are studies and not part
of CI. The choice is Wn = 0.50 µm, Wp = 1.00 µm, m = 30 and k = 8. With
those sizes the report's whole-range fit misses its playback row at the
unseen points, so the deck defaults keep the screen's best, k = 20, until
that is resolved (section 7.8).

7.1 Candidates
~~~~~~~~~~~~~~

Every candidate uses L = 0.13 µm and Wp = 2 Wn. The screen covers the
values below, 30 candidates in all.

=================  ============================
size               values
=================  ============================
Wn (µm)            0.30, 0.50
m                  4, 10, 30
k                  1, 2, 4, 8, 20
=================  ============================

7.2 Method
~~~~~~~~~~

For each candidate the three rings are run at the three supplies around
three base points, nominal (0, 0 mV, Tox 1.00), fast (−200, −200 mV,
Tox 0.95) and slow (+200, +200 mV, Tox 1.05). Around each base, T is
measured a step either side in each variable (±25 mV in ΔVtn and ΔVtp,
±0.025 in Tox), and central differences give a sensitivity matrix of nine
rows (ring and supply) and three columns, in % of T per mV of ΔVtn and
ΔVtp and per 1 % of Tox. The seven runs around a base share one time
step, taken from the pilot of the point one step below the base in all
three variables, so that the step's own error stays out of the
differences and the step rule of section 4 holds at every point. The
screen runs the 9-stage ring for every candidate.

The parameter error is the worst error of ΔVtn, ΔVtp and Tox when every
one of the nine delays may be off by 0.5 % in either sense, taken through
the least-squares inverse of the matrix. It is 0.5 % times the sum of
magnitudes along each row of the inverse. This is a bound for the worst
combination of signs, so it is far larger than the error of a fit whose
residual is smooth across supplies. It ranks the candidates but does not
predict the decoded error. The score of a candidate is its largest
parameter error as a fraction of its limit (20 mV, 20 mV and 3 %), worst
over the three bases. The three candidates with the least score are kept.
On equal scores the earlier candidate in the order Wn, m, k is kept.

The screen also reports, for each candidate, the mean ngspice time of one
main run at the T/40 step, the shortest T of all its runs against the
40 ps below which the 2 ps playback bound is the larger one, and the drawn
gate area (W × L of every device) of the three rings at the silicon n
that stood when it ran, 31 stages. The simulated n of each kept candidate
is the least odd count from 9 up to 21 whose ring stays within the
full_ring limit of 0.1 % of a 31-stage ring at 1200 mV, at nominal and at
the two skewed corners.

7.3 Silicon stage count
~~~~~~~~~~~~~~~~~~~~~~~

The silicon ring length is set by device mismatch. The base ring of the
choice is run 100 times with the PDK's mismatch section mos_tt_mismatch,
sample i with ``.options seed`` 1000 + i, at nominal process and at each
of the three supplies. Each device instance draws its own threshold,
mobility, width and length deviation, and one seed gives the same draws
at every supply, so a sample is one die measured three times. At 1200 mV
every sample also measures the crossing times of every node, and each
stage delay is the mean of its rising and falling 50 % delays inside the
period window.

The ring spread of T at each supply is expressed as the shift of one
parameter alone that moves the base ring's T by as much, the spread over
that parameter's sensitivity at nominal, worst over the three supplies.
The spread falls as 1/√n from the 9 stages simulated, and the silicon n is
the least odd n at which the equivalent spread of both thresholds is at
most 5 mV. The n that would hold the equivalent Tox spread to 1 % is
reported beside it.

The decoder does not see one parameter alone. Each sample's deviation from
the sample mean at the three supplies is therefore also taken through the
least-squares inverse of the sensitivity matrix at nominal to a decoded
ΔVtn, ΔVtp and Tox. The three rings hold their own devices, so their
deviations are independent and their variances add. Only the base ring is
simulated, and the pwide and nwide rings are given its spread. This
decoded spread, and the n that would hold it to 5 mV and 1 %, are
reported as well.

Neighbouring stages are correlated, because a stage's delay depends on the
input of the stage that it drives as well as on its own devices. The ring
spread is therefore larger than the stage spread over √n, and the stage
spread alone would understate it. The decoded spread is taken from the
ring periods, so the correlation is included. It is assumed that the
correlation reaches no further than the nine stages simulated.

7.4 Screen results
~~~~~~~~~~~~~~~~~~

The figures in this section come from run 20261220T051954Z-15dd272d of
``bin/omrosense sizing``, whose short report is reports/sizing.md. The
screen ran with the previous ring deck, whose main step was the stage delay
of a 4 ps pilot divided by 44 and was held to T/40 (section 4). The
table below gives every candidate with its worst parameter error for
0.5 % of delay error, its score, the mean ngspice time of one main run, the
shortest T of its runs (marked * below 40 ps) and its gate area.

==============  ====  ==  ==  =======  =======  ======  =====  =====  ========  ========  ======
candidate       Wn    m   k   ΔVtn mV  ΔVtp mV  Tox %   score  run s  T min ps  area µm²  kept  
==============  ====  ==  ==  =======  =======  ======  =====  =====  ========  ========  ======
wn0.30-m4-k1    0.30  4   1   68.66    26.52    18.461  6.154  2.64   22.4*     32.6
wn0.30-m4-k2    0.30  4   2   63.31    26.00    17.230  5.743  2.56   27.9*     43.5
wn0.30-m4-k4    0.30  4   4   61.30    27.44    16.620  5.540  2.35   39.3*     65.3
wn0.30-m4-k8    0.30  4   8   62.56    28.25    15.933  5.311  1.82   62.7      108.8
wn0.30-m4-k20   0.30  4   20  61.00    28.15    15.153  5.051  2.16   133.2     239.4
wn0.30-m10-k1   0.30  10  1   48.75    30.03    11.474  3.825  2.54   24.9*     54.4
wn0.30-m10-k2   0.30  10  2   47.32    30.45    11.000  3.667  2.49   32.6*     65.3
wn0.30-m10-k4   0.30  10  4   48.79    31.31    11.185  3.728  2.25   40.0*     87.0
wn0.30-m10-k8   0.30  10  8   50.75    31.91    11.607  3.869  2.17   55.4      130.6
wn0.30-m10-k20  0.30  10  20  51.66    32.07    11.399  3.800  2.49   103.2     261.1
wn0.30-m30-k1   0.30  30  1   43.92    45.21    13.544  4.515  2.75   24.9*     126.9
wn0.30-m30-k2   0.30  30  2   43.41    46.16    13.661  4.554  2.79   35.1*     137.8
wn0.30-m30-k4   0.30  30  4   44.10    49.37    12.882  4.294  2.86   56.0      159.6
wn0.30-m30-k8   0.30  30  8   45.75    55.00    12.175  4.058  2.77   68.6      203.1
wn0.30-m30-k20  0.30  30  20  46.34    62.55    10.933  3.644  2.89   97.6      333.7
wn0.50-m4-k1    0.50  4   1   64.49    27.95    17.634  5.878  3.03   22.2*     54.4
wn0.50-m4-k2    0.50  4   2   59.36    27.35    16.513  5.504  3.10   27.6*     72.5
wn0.50-m4-k4    0.50  4   4   58.06    28.71    15.810  5.270  3.16   39.0*     108.8
wn0.50-m4-k8    0.50  4   8   59.54    29.68    14.923  4.974  3.21   62.2      181.4
wn0.50-m4-k20   0.50  4   20  59.26    29.71    14.557  4.852  3.14   132.5     399.0
wn0.50-m10-k1   0.50  10  1   48.16    31.73    11.365  3.788  2.99   25.2*     90.7
wn0.50-m10-k2   0.50  10  2   46.31    32.07    10.913  3.638  3.07   32.4*     108.8
wn0.50-m10-k4   0.50  10  4   48.12    33.21    11.045  3.682  3.01   39.7*     145.1
wn0.50-m10-k8   0.50  10  8   49.79    34.06    11.395  3.798  3.15   54.8      217.6
wn0.50-m10-k20  0.50  10  20  50.86    34.51    11.095  3.698  3.14   101.6     435.2
wn0.50-m30-k1   0.50  30  1   42.67    45.58    9.894   3.298  3.05   25.2*     211.6
wn0.50-m30-k2   0.50  30  2   41.91    45.99    9.913   3.304  3.10   35.6*     229.7
wn0.50-m30-k4   0.50  30  4   42.87    49.02    9.564   3.188  3.09   52.0      266.0     third
wn0.50-m30-k8   0.50  30  8   43.92    53.32    9.410   3.137  3.05   61.8      338.5     second
wn0.50-m30-k20  0.50  30  20  45.09    60.64    9.301   3.100  2.78   91.5      556.1     first
==============  ====  ==  ==  =======  =======  ======  =====  =====  ========  ========  ======

The ratio m decides the score, and k and Wn move it little. At m = 4 the
pwide and nwide rings differ too little from the base ring to tell the two
thresholds and the oxide apart. At m = 30 the ΔVtp error at the fast base
grows, but the Tox error falls further, and Wn = 0.50 µm lowers the score
at every m. The three
kept candidates are Wn = 0.50 µm, m = 30 with k = 20, 8 and 4, and the
best of them, Wn = 0.50 µm, Wp = 1.00 µm, m = 30, k = 20, is the
provisional choice in the deck defaults. The scores of the ten best
candidates lie within 20 % of each other, so the screen narrows the field
but cannot choose within it. Every score is above 1, because the bound
takes the worst combination of signs in all nine delays. The Tox error
sets the score of every candidate in the top ten, so the oxide is the
hardest of the three parameters to extract. The screen's choice has the
sizes of the source (m = 30, k = 20) at a wider base, and the scratch
runs of the plan found those sizes weaker than m = 10, k = 4 under the
decoder's split fit. The whole method on the three kept candidates, at
selection points of their own, makes the final choice.

The provisional choice has the figures below.

=============================================  ===========
figure                                         value
=============================================  ===========
parameter error for 0.5 %, ΔVtn (mV)           45.09
parameter error for 0.5 %, ΔVtp (mV)           60.64
parameter error for 0.5 %, Tox (%)             9.301
score                                          3.100
ngspice time of one 9-stage main run (s)       2.785
ngspice time of one 5-stage pilot run (s)      1.653
shortest T (ps)                                91.51
gate area of the three rings at 31 stages      556.1 µm²
=============================================  ===========

Its sensitivity matrix at nominal is given below. Every T rises with each
of the three parameters, the pwide ring reads mostly the nMOS and the
nwide ring mostly the pMOS.

=====  ==========  ============  ============  ===============
ring   supply mV   %/mV ΔVtn     %/mV ΔVtp     % for 1 % Tox
=====  ==========  ============  ============  ===============
base   1080        0.1602        0.1305        0.6538
base   1200        0.1285        0.1069        0.5150
base   1320        0.1065        0.0895        0.4071
pwide  1080        0.2642        0.1399        0.9612
pwide  1200        0.2144        0.1376        0.8560
pwide  1320        0.1769        0.1318        0.7674
nwide  1080        0.1654        0.2494        0.7268
nwide  1200        0.1535        0.2027        0.5989
nwide  1320        0.1374        0.1643        0.4781
=====  ==========  ============  ============  ===============

The 9-stage ring of each kept candidate was compared with a 31-stage ring
at 1200 mV, at nominal and at the two skewed corners. Nine stages stay
within the full_ring limit of 0.1 % for the choice only, and the two
lighter loads need eleven.

================  ======================  ==============
candidate         9 against 31 stages     simulated n
================  ======================  ==============
wn0.50-m30-k20    0.0947 %                9
wn0.50-m30-k8     0.1413 %                11
wn0.50-m30-k4     0.1560 %                11
================  ======================  ==============

The screen's T slopes were checked against a second simulation. For the
pwide ring at nominal and 1200 mV, the slope times a whole grid step
(50 mV, 5 % of Tox) must lie within 0.8 to 1.25 of separate runs a grid
step away, which a factor of 2, a swapped column or a swapped sense fails
(the sizing-run-1 test).

7.5 Mismatch and silicon length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Monte Carlo of the choice's base ring, in the same run, gave the
figures below at 9 stages and nominal process.

===============================================  ===========
figure                                           value
===============================================  ===========
stage delay without mismatch, 1200 mV (ps)       392.912
stage delay sigma, 1200 mV (%)                   1.997
stage delay, least and greatest (ps)             369.2, 419.6
ring T sigma at 1080, 1200, 1320 mV (%)          1.1216, 0.9729, 0.8759
ring sigma × √9 over stage sigma                 1.462
hand estimate of the stage sigma (%)             2.068
hand estimate over Monte Carlo                   1.036
===============================================  ===========

The hand estimate takes the PDK's threshold sigma of each driver (15.30 mV
for the 0.50 µm nMOS, 6.10 mV for the 1.00 µm pMOS, from delvto_mm over
the root of the gate area) times the ring's own T slope per mV of each
threshold, combined in quadrature. It leaves out the load devices and the
mobility, width and length terms, and books the neighbouring stages' part
of the slope to the driver, so its agreement within 4 % is partly
coincidence. It would still show a mismatch section that was not loaded
or a sigma off by a factor of 2. The ring spread is 1.46 times what
independent stages would give, because neighbouring stages are
correlated.

The table below gives the spread at 9 stages as an equivalent shift of
each parameter alone and as the decoded spread through the inverse, with
the silicon n each would need for 5 mV of ΔVt and 1 % of Tox.

==========  ================  ===========  ================  ===========
parameter   equivalent        n needed     decoded           n needed
==========  ================  ===========  ================  ===========
ΔVtn        8.22 mV           25           7.42 mV           21
ΔVtp        9.78 mV           35           10.85 mV          43
Tox         2.152 %           43           3.802 %           131
==========  ================  ===========  ================  ===========

The silicon n is 35 stages, set by the equivalent ΔVtp spread, and it is
in the deck defaults and the full_ring check. At 35 stages the decoded
spread is 7.42 × √(9/35) = 3.8 mV for ΔVtn, 5.5 mV for ΔVtp and 1.9 % for
Tox, so the decoded ΔVtp spread is slightly over 5 mV and the decoded Tox
spread uses 64 % of the 3 % limit. Holding the decoded Tox spread to 1 %
would take 131 stages. These spreads are a property of the silicon ring,
not of the simulation, and the extraction rows, which decode simulated
rings without mismatch, do not see them.

7.6 Cost and coverage
~~~~~~~~~~~~~~~~~~~~~

The run of section 7.4 made 5,446 distinct ngspice decks and took 2,732 s
on two processes. Its first 22 candidates, and part of the 23rd, were read
from the cache, where earlier starts of the same screen had left them.
Those starts were stopped to add the simulated-n search and, before it, to
move the shared pilot to the fastest point of each base (section 7.2).
From the first start of the final pilot rule to the end of the run, the
screen took about two and a quarter hours. A main run of the screen took
1.8 to 3.2 s at the T/40 step on this machine. The previous landing
measured 0.863 s for a 9-stage main run at the earlier sizes, and the rings
bench at those sizes gave 2.489 s a run in a CI run of this change, so the
machine's speed is part of every time given here.

The screen covers no point between its three bases, judges no fit
residual and decodes nothing. Its delay error of 0.5 % is assumed, not
measured. The Monte Carlo covers the base ring of the choice only, at
nominal process, and the pwide and nwide rings are assumed to spread
alike. Each kept candidate's simulated n was compared with 31 stages,
not with the silicon length of 35. The enable gate of the silicon ring is
not modelled.

7.7 Choice by decoded error
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bin/omrosense choose`` runs each kept candidate through the whole
method. It finds the candidate's simulated n as in section 7.2 with the
present ring deck, runs the 243-point grid of section 8 at the three
supplies, fits both forms and runs the rings directly at the 40 selection
points. The selection points are then decoded by ``bin/omrosense decode``
with each fit, with all three supplies and with each supply alone. Every
run goes through the pool and its cache.

The selection points are tests/cases/selection_points.csv, the output of
``bin/omrosense points 20261224 selection``. They are drawn like the
unseen points, uniform over ±200 mV, ±200 mV and Tox 0.95 to 1.05, eight
in the corner cells and none on a grid value, and a draw equal to one of
the 40 unseen points is drawn again. No draw of this seed needed it. The
unseen points were not decoded for the choice.

A candidate's score is the worst over the 40 dies of the largest of
\|ΔVtn error\| / 20 mV, \|ΔVtp error\| / 20 mV and \|Tox error\| / 3 %,
from the split fit, which the decoder uses, at all three supplies, where
the specification states its accuracy. The kept candidate of least score
is chosen, and on equal scores the one that the screen ranked earlier,
so that a tie keeps the screen's order. Two candidates that the screen
did not keep ran beside them and take no part in the choice. They are
Wn = 0.50 µm, m = 10, k = 4, the plan's earlier provisional sizes, and
Wn = 0.30 µm, m = 30, k = 20, the screen's best at the narrower width.

The table below gives run 20261221T054616Z-77d03faf (reports/choose.md,
and the same tables at the end of reports/sizing.md). Playback is the
worst score against the direct stage delays at the selection points, 5
being the limit. Extraction is the worst absolute error of ΔVtn, ΔVtp and
Tox over the 40 dies.

================  ===  ========  ========  =====================  ======================  ======  ======
candidate         n    playback  playback  extraction, split fit  extraction, whole fit   score   chosen
                       split %   whole %   (mV, mV, %)            (mV, mV, %)
================  ===  ========  ========  =====================  ======================  ======  ======
wn0.50-m30-k20    9    0.6728    4.0374    7, 7, 1.523            43, 38, 9.890           0.5076
wn0.50-m30-k8     11   0.5567    4.5842    8, 6, 1.338            32, 31, 9.890           0.4461  yes
wn0.50-m30-k4     11   0.5223    4.8663    5, 5, 1.338            29, 29, 8.921           0.4461
wn0.50-m10-k4     9    0.4733    4.0448    6, 4, 1.678            49, 34, 10.656          0.5594  compared
wn0.30-m30-k20    9    0.6823    4.0420    7, 8, 2.294            43, 34, 10.996          0.7648  compared
================  ===  ========  ========  =====================  ======================  ======  ======

The Tox error sets every score. The lighter loads k = 8 and k = 4 tie at
0.4461, each at a die of Tox 1.046 decoded 1.338 % off (selection13 for
k = 8, selection23 for k = 4), and both score below k = 20, whose worst is
1.523 % at selection29. The tie goes to k = 8, which the screen ranked
second, although k = 4 has the smaller shift errors. The two compared
candidates score above every kept one, so under decoded error the
screen's narrowing to m = 30 and Wn = 0.50 µm holds for these two
candidates. Only one candidate of each other m and width was run, so
this is not a full check of the screen. The whole-range fit misses the
extraction limits at every size run, 29 to 49 mV and 8.9 to 11.0 %, as
the scratch runs quoted in section 6 of the omrosense architecture found.

Decoded with one supply alone, the candidates score between 1.9 and 5.8.
One supply cannot separate three parameters, so these figures take no
part in the choice.

The lighter loads need 11 simulated stages, because 9 stages read fast
against 31 by more than the full_ring limit of 0.1 % at the skewed
corners. The table below gives the worst difference from 31 stages at
1200 mV, at nominal and both skewed corners, for each stage count tried.

================  =============  ==============
candidate         9 stages (%)   11 stages (%)
================  =============  ==============
wn0.50-m30-k20    0.0942         not run
wn0.50-m30-k8     0.1410         0.0147
wn0.50-m30-k4     0.1555         0.0167
wn0.50-m10-k4     0.0051         not run
wn0.30-m30-k20    0.0896         not run
================  =============  ==============

The same run took the choice's sensitivity matrix at the nominal base and
a 100-sample Monte Carlo of its base ring at 11 stages, seeds 1000 to
1099, as in section 7.3. The equivalent spread is 7.24 mV of ΔVtn,
8.71 mV of ΔVtp and 1.883 % of Tox, which need 25, 35 and 39 stages for
5 mV and 1 %. The silicon n of the choice is therefore 35, the same as
for k = 20. The decoded spread at 11 stages is 5.37 mV, 10.23 mV and
3.214 %.

The study made 16,356 distinct ngspice decks. The grids and selection
runs were made first by one scratch process a candidate, each calling the
command's own candidate step with two ngspice processes, all five at once
on the eight cores. They ran from 04:40 to 05:41 UTC, and one candidate
took 2,654 to 3,646 s (622 s for k = 20, whose grid was already in the
cache). ``bin/omrosense choose`` then read every ring run from the cache,
ran the silicon step afresh and took 1,598 s. The decks and so the
figures are those of the command alone.

The study does not cover the 25 screen candidates that were not kept or
compared, a second set of selection points, temperature, or ring
mismatch in the decoded dies. The screen itself ran with the previous
ring deck and was not run again. The tie between k = 8 and k = 4 is
decided by the rule, not by a finer figure.

7.8 Adoption of the choice
~~~~~~~~~~~~~~~~~~~~~~~~~~

Before the choice entered the deck defaults, the validate, extract,
rings, grid and steps benches were run with k = 8 at 11 stages. The
histograms and the sign-off were not run. The grid was written by
``bin/omrosense study`` run 20261221T060304Z-49c8478e from the choice's
cached runs, and the unseen points were run by ``bin/omrosense unseen``
run 20261221T054932Z-0844ce6f. The table below compares them with the
committed figures at k = 20 (sections 8 and 9).

=================================================  =======  ==========  ==========
figure                                             limit    k = 20      k = 8
=================================================  =======  ==========  ==========
playback, split fit, unseen points (%)             5        0.5199      0.4738
playback, whole-range fit, unseen points (%)       5        4.7369      5.0440
extraction ΔVtn, ΔVtp, unseen points (mV)          20       5, 6        5, 5
extraction Tox, unseen points (%)                  3        2.098       1.435
T at n = 35 against n = 11 or 9, worst (%)         0.1      0.0945      0.0145
T against the converged reference, worst (%)       0.02     0.0041      0.0036
=================================================  =======  ==========  ==========

The k = 8 figures come from validate run 20261221T061317Z-02c0e99d,
extract run 20261221T061320Z-fe21f8c5, rings run
20261221T061318Z-5f2abff8 and steps run 20261221T054930Z-6afece94. The
whole-range fit misses the playback_report_form row at k = 8, 5.0440 % at unseen16 (+193, +107 mV,
Tox 1.013) on the pwide ring at 1080 mV. That fit is the report's form,
written to the model for comparison and not used by the decoder. At
k = 20 it passes at 4.74 % only because no unseen point lies beyond
+193 mV with a positive ΔVtp (signoff/pending, miss:whole_range_fit_edge).
No gate is eased, so the deck defaults keep k = 20 and the committed
model, grid and unseen runs stay those of k = 20.

This puts the unseen points into a decision about the sizes, which design
review F19 meant to avoid. They took no part in the choice, which was
fixed before they were run at k = 8. The choice can enter the decks once
the whole-range fit meets the row at k = 8, or once it is left out of
the written model and stands on the pending list with its measured error.
Until then the item stands on signoff/pending as unbuilt:sizing_adoption.

-----------------------------------------------------------------------------
8 Ring-delay model
-----------------------------------------------------------------------------

The decoder compares measured stage delays with a model of T0, T1 and T2
over the process point. The model keeps the form of the research results
report, section 4 (1) ②. For each ring, supply and Tox level the stage
delay is a quadratic surface in the two threshold shifts (equation 2), and
each of its six coefficients is a quadratic in Tox through the three Tox
levels (equation 3).

::

    T  = A5·ΔVtn² + A4·ΔVtp² + A3·ΔVtn·ΔVtp + A2·ΔVtn + A1·ΔVtp + A0
    Ai = Bi2·Tox² + Bi1·Tox + Bi0

Shifts are in V, Tox is the ratio to the typical oxide and T is in ps, so
B5j to B3j are in ps/V², B2j and B1j in ps/V and B0j in ps. A ring and
supply take 18 coefficients. The form is fitted twice. The whole-range fit
is the report's own method over the whole grid and is kept for comparison.
The split fit fits the same form separately over a 3 × 3 division of the
threshold plane, and the decoder uses it (section 8.6).

8.1 Fit grid
~~~~~~~~~~~~

``bin/omrosense study`` runs the three 9-stage rings at the three supplies
at every point of the grid below, 243 points, 2,187 ring runs and 243
pilots. Each grid point is written as one die of a measurement file, and
the study reads its stage delays back through the decoder's reader and
T = 1 / (2 n F), as it would read a tester's file. It refuses the grid when
a run breaks the stage_formula limit (section 8.5), writes the delays and
the step of each main run to the grid table build/model/sg13g2_rings.grid
(section 8.3) and fits both forms from that table alone. The study is not
part of CI, and its table is committed as model/sg13g2_rings.grid.

=========  =====================================
variable   grid values
=========  =====================================
ΔVtn       −200 to +200 mV in 50 mV steps
ΔVtp       −200 to +200 mV in 50 mV steps
Tox        0.95, 1.00, 1.05
=========  =====================================

The nine points of each 3 × 3 block of shifts (−200 to −100, −50 to +50
and +100 to +200 mV on each axis) share one pilot run, taken at the
block's fastest corner, its most negative ΔVtn and ΔVtp. A positive shift
slows every ring, so that pilot's stage delay is the least of the block
and its step keeps every point within T/40. The step is finer than a
pilot of its own would give at the slow points of a block. That costs
less than a pilot a point, because a pilot at a fixed 16 ps step costs
more the slower the ring. The grid takes 243 pilots and 2,187 main runs.

Three commands work on the grid, as the table below gives.

=========================  ===============  =====  ===========================
command                    ngspice runs     in CI  result
=========================  ===============  =====  ===========================
``bin/omrosense study``    2,187 and 243    no     the grid table and the
                           pilots                  model written from it
``bin/omrosense fit``      none             yes    the model written from the
                                                   committed grid table
``bin/omrosense grid``     81, no pilots    yes    grid.sample_error_pct
=========================  ===============  =====  ===========================

``bin/omrosense fit`` writes build/model/sg13g2_rings.model from the
committed table, and sign-off holds that file equal to the committed model
word for word. The grid bench runs nine fixed points again, at each Tox
level the nominal point (0, 0 mV) and the skewed corners (−200, +200) and
(+200, −200) mV. Every ring at every supply runs at the step stored for it
in the table, with no pilot, 81 runs, so every run is the deck that the
study ran. The grid_sample row holds each of the 81 stage delays to the
table as section 4 gives for committed runs (figure
grid.sample_error_pct), so a change of the decks that moves a delay past
that limit fails the row. A table whose header gives other sizes, stage
counts, kit or supplies than the decks that run now is refused by
``fit``, by the grid bench, by ``bin/omrosense fitted`` and by the
histograms (section 9.4). Either way the study must be run again and the
table and the model committed afresh.

The committed table, of digest 973a25c4, was written by study run
20261221T093246Z-694dc759 (reports/study.md) from the 2,187 ring runs and
their 243 pilots. ``bin/omrosense fit`` writes the committed model from
that table (run table-973a25c4, reports/fit.md). The grid bench, run
20261221T094410Z-25c7c8a5 (reports/grid.md), gave 0.000001 % for
grid.sample_error_pct over its 81 runs, at n0_p0_t0.95 on the nwide ring
at 1320 mV, where the table and the fresh run both read 156.179444 ps. Its
worst gap between T = 1/(2nF) and the direct stage delay was 0.0278 %, and
it took 51 s alone on the idle machine.

8.2 Fit
~~~~~~~

Each surface is fitted by least squares with every point weighted by
1/T², so the fit minimises relative error. Without the weight the surface
would leave its worst relative error on the short delays. The columns of
the least-squares matrix are scaled to a peak of one, and tcllib's
math::linearalgebra solves it by singular-value decomposition. A set of
points that cannot fix all six terms is refused. The Tox quadratic of
each coefficient passes exactly through its values at the three Tox
levels.

The split regions meet at ΔVt = −75 and +75 mV on both axes. A shift
below −75 mV lies in the low side, above +75 mV in the high side, and from
−75 to +75 mV, both edges included, in the mid side. Each region is fitted
over its own grid lines and one grid line beyond each inner edge, as the
table below gives for one axis.

======  =======================  ==========================
side    shifts decoded           grid lines fitted
======  =======================  ==========================
low     below −75 mV             −200, −150, −100, −50 mV
mid     −75 to +75 mV            −100, −50, 0, +50, +100 mV
high    above +75 mV             +50, +100, +150, +200 mV
======  =======================  ==========================

A region therefore holds 16, 20 or 25 grid points at each Tox level. The
model is discontinuous at the region edges. The search of the decoder cuts
its cells there, so no cell straddles an edge.

8.3 Grid table and model file
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The grid table is the plain-text file model/sg13g2_rings.grid, written by
``bin/omrosense study`` into build/model/ and committed as generated. Lines
that start with # are comments, and blank lines are skipped. Its header
holds the keys below, one a line, then a column line and one line for each
of the 243 grid points. The file ends with the line "end grid".

==================  ===================================================
key                 meaning
==================  ===================================================
generator           the command that wrote the file, bin/omrosense study
run                 the name of the study run that wrote it
kit                 the PDK the rings were simulated in
silicon_stages      n of the silicon ring
simulated_stages    n of the simulated ring
wn_um, wp_um, l_um  base driver sizes (µm)
m, k                width multiplier of the wide rings and load multiplier
supplies_mv         the three supplies (mV)
==================  ===================================================

The column line names die, dvtn_mv, dvtp_mv and tox, then one delay
column for each supply and ring, named as ring and supply (base_1080,
pwide_1080, nwide_1080, base_1200 and so on), and then one step column for
each, named in the same order from step_base_1080 to step_nwide_1320. A
grid line gives the die name (for example ``n-200_p-200_t0.95``), the two
shifts in mV, the Tox ratio, the stage delay T in ps of each ring at each
supply with six decimals, and the time step in ps of each of those main
runs as the study ran it, with two decimals. The reader refuses an empty
file, an unknown, repeated or missing header key, a column line other than
the one its supplies give, a grid point that is missing or given twice, a
die name that does not match its shifts and Tox, a shift or Tox that is
not a grid value, a delay that is not a positive number, a step that is
not a positive number of whole 0.01 ps, a line with the wrong count of
fields, and a file without "end grid" or with text after it, and names the
line.

The model is the plain-text file model/sg13g2_rings.model, written from the
grid table alone into build/model/ by ``bin/omrosense fit``, and in the same
way by the study, and committed as generated. Its header holds the keys
below, then one table for each fit, ring, supply and region (the whole
range counts as the region "all"), 90 tables in all, each with the 18
coefficients at seven significant digits and their units. The file ends
with the line "end model". The kit, stage counts, sizes and supplies are
copied from the grid table. The committed model's input_digest is
973a25c4, the digest of the committed table.

==================  ===================================================
key                 meaning
==================  ===================================================
generator           the command that wrote the file, bin/omrosense fit
input_digest        first eight hex digits of the SHA-256 of the grid
                    table's text
kit                 the PDK the rings were simulated in
silicon_stages      n of the silicon ring, used to convert frequencies
simulated_stages    n of the simulated ring
wn_um, wp_um, l_um  base driver sizes (µm)
m, k                width multiplier of the wide rings and load multiplier
supplies_mv         the three supplies (mV)
region_edges_mv     edges of the split regions (mV)
fits                the fits held, whole and split
==================  ===================================================

The model holds no time stamp, so the same table always gives the same
file, and sign-off holds the file that ``fit`` writes equal to the
committed one word by word. The reader refuses a file with a garbled or
unknown line, a missing or repeated table, coefficient or header key, a
value that is not a number in the fixed format, a coefficient whose unit
is missing or wrong, or text after "end model", and names the line.

8.4 Unseen points
~~~~~~~~~~~~~~~~~

Playback and extraction are measured at 40 process points that no fit
sees, tests/cases/unseen_points.csv, written by
``bin/omrosense points 20261220 unseen``. The generator seeds Tcl's
rand() with the given seed. The first eight points lie one in each corner
cell of the grid, the last 50 mV interval of ΔVtn and of ΔVtp at either
end and one half of the Tox range, so every axis is tested in its last
interval at both ends. The other 32 are drawn uniformly over ±200 mV ×
±200 mV × Tox 0.95 to 1.05, and two of them also fall in corner cells.
Shifts are rounded to whole mV and Tox to 0.001, and a point on a grid
value of any axis is drawn again, so none lies on one.

``bin/omrosense unseen`` runs the three rings at the three supplies at
each point, 360 ring runs with a pilot each, and writes them to
tests/cases/unseen_runs.csv, committed as generated, with the columns
below. It is a study and not part of CI, and it refuses its runs on the
stage_formula limit as the fit grid does. The committed file comes from
run 20261221T085655Z-e3e69831 (reports/unseen.md), 720 ngspice runs, whose
worst gap between T = 1/(2nF) and the direct stage delay was 0.0416 %.
``bin/omrosense unseen split`` and ``bin/omrosense unseen review`` write
the runs at the split points of section 9.3 and the review points of
section 8.5 in the same form, as tests/cases/split_runs.csv and
tests/cases/review_runs.csv.

============  ===================================================
column        meaning
============  ===================================================
die           point of tests/cases/unseen_points.csv
supply_mv     core supply (mV)
ring          base, pwide or nwide
stages        simulated stage count
frequency_hz  ring frequency (Hz)
direct_ps     direct stage delay (ps)
step_ps       time step of the main run (ps)
============  ===================================================

The reader refuses a die that is not an unseen point, a supply other than
the three, an unknown ring, a stage count other than the simulated one, a
frequency or delay that is not a positive number, a step that is not a
positive number of whole 0.01 ps, a run given twice and a ring missing at
any point and supply.

``bin/omrosense validate`` reads the committed runs and plays the committed
model back against the direct stage delay of every run. On every pass the
four points unseen01, unseen11, unseen21 and unseen31, every tenth of the
file, are run again at their stored steps with no pilot, 36 ring runs, and
their runs stand in place of their committed rows. The unseen_sample row
holds their frequency and direct delay to the committed runs (figure
model.unseen_sample_error_pct). The extraction bench and the histograms
take the unseen points' runs in the same way (section 9).

The error bound at a run is 5 % of the direct delay or 2 ps, whichever is
larger. The score of a run is its error in percent where 5 % applies, and
its error in ps times 5 / 2 ps where 2 ps applies, so the limit is 5 either
way. The bench prints the worst score of the split fit as
``playback_worst_pct`` and that of the whole-range fit as
``playback_whole_range_pct``, and counts the runs at which the 2 ps bound
applied. It also prints ``reference_error_pct``, the worst gap between
T = 1/(2nF) and the direct stage delay of its runs.

The sign-off plants the doubled_length fault, which draws the driver nMOS
of the shared stage at L = 0.26 µm, and spec:playback must fail on its
figure. Under the fault only the four sample points are run afresh, and
the other 36 keep their committed runs. On a patched copy with the
committed model (run 20261221T033942Z-e2b359be) the bench gave 16.4406 %
for the split fit and 16.2952 % for the whole-range fit, against the limit
of 5, and an unseen_sample figure of 19.665127 % against 0.01 %. Its
reference figure was 0.0416 %, within its limit. In that run each sample
point still ran with its own pilot. With the sample points at their stored
steps, the clean-clone CI pass of this change caught the fault on
spec:playback at 16.4382 %.

8.5 Residuals
~~~~~~~~~~~~~

The committed model and the figures below come from study run
20261221T093246Z-694dc759 (reports/study.md), whose table the model is
fitted on, and from run 20261221T094500Z-2774c66d of
``bin/omrosense validate`` (reports/validate.md), which plays the model
back against the unseen runs of section 8.4. The validate run took 21 s
alone on the idle machine, its 36 sample runs included. The table below
gives the worst relative error of each fit for each ring and supply, at
the 243
fitted points against T from the ring frequency, and at the 40 unseen
points against the direct stage delay. The 2 ps bound applied at none of
the 360 unseen runs, because the shortest delay of the grid is well above
40 ps.

=====  ===========  ===========  ===========  ===========  ===========
ring   supply (mV)  fitted,      fitted,      unseen,      unseen,
                    whole (%)    split (%)    whole (%)    split (%)
=====  ===========  ===========  ===========  ===========  ===========
base   1080         4.1916       0.4407       2.5618       0.3965
base   1200         2.3381       0.2443       1.3996       0.2047
base   1320         1.3711       0.1417       0.8057       0.1131
pwide  1080         6.8701       0.6930       4.7369       0.4813
pwide  1200         3.2729       0.4344       2.5230       0.3018
pwide  1320         2.3230       0.2798       1.6780       0.2301
nwide  1080         5.0321       0.6595       3.6320       0.5199
nwide  1200         3.6863       0.4964       2.0845       0.3513
nwide  1320         3.5002       0.2850       2.0477       0.2342
=====  ===========  ===========  ===========  ===========  ===========

The playback figures and their limits are given below. The reference row
compares T = 1/(2nF) of every unseen run with its own direct stage delay
at the stage_formula limit, so a direct delay taken from a miscounted
crossing cannot pass as a playback reference. Its worst run is the nwide
ring at 1320 mV at unseen35 (−57, +15 mV, Tox 0.952). The study refuses its
grid on the same rule, and the grid's worst is 0.0495 %.

=====================  ==============================  =====  ========
row                    figure                          limit  value
=====================  ==============================  =====  ========
playback               model.playback_worst_pct        5      0.5199
playback_report_form   model.playback_whole_range_pct  5      4.7369
playback_reference     model.reference_error_pct       0.1    0.0416
unseen_sample          model.unseen_sample_error_pct   0.01   0.000000
=====================  ==============================  =====  ========

The split fit's worst unseen run is the nwide ring at 1080 mV at unseen18
(−192, +92 mV, Tox 1.001), 233.946 ps against 235.168 ps. The whole-range
fit's worst is the pwide ring at 1080 mV at unseen16 (+193, +107 mV,
Tox 1.013), 781.015 ps against 819.851 ps.

The whole-range fit passes its row with little margin, and only because of
where the unseen points fall. At the fitted points it exceeds 5 % at 13 of
2,187 runs, all at 1080 mV. Twelve of them are the pwide ring along the
ΔVtn = +200 mV edge with ΔVtp from +50 to +200 mV, worst 6.87 % at
(+200, +200 mV, Tox 1.05), 915.001 ps against 982.500 ps in the grid table,
and one is the nwide ring at (0, +200 mV, Tox 1.05), 5.03 %. No unseen
point lies beyond ΔVtn = +193 mV with a positive ΔVtp. A review draw of 40
other points put the whole-range fit past the limit at two of them, both on
the pwide ring at 1080 mV. Run 20261221T025751Z-726fb597 of the validation
code on those two points (tests/cases/review_points.csv) gave 5.81 % at
(+196, +167 mV, Tox 1.043), 868.503 ps against 922.108 ps, and 5.59 % at
(+192, +194 mV, Tox 1.043), 883.433 ps against 935.778 ps, where the split
fit stays within 0.31 % and 0.15 %. The test study-review-4 plays these
points back and expects the miss. The runs at the two points are committed
as tests/cases/review_runs.csv, written by ``bin/omrosense unseen review``
in run 20261221T090712Z-fe7101c4 from 18 ring runs, with the same direct
delays of 922.108 ps and 935.778 ps. The histograms decode them on every
pass (section 9.4). The misses stand on signoff/pending as
listed weaknesses of the report's form. At 1080 mV a +200 mV shift leaves
the slow device with little gate overdrive, and one quadratic over ±200 mV
cannot follow the delay's rise there.

8.6 Choice of fit for the decoder
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The decoder uses the split fit. Its worst residual is 0.69 % at the fitted
points and 0.52 % at the unseen points, about a tenth of the whole-range
fit's, at every ring and supply. The residual of the whole-range fit is
smooth and differs from supply to supply, so a search that matches three
supplies takes it for a process shift, and the extraction error follows
the residual. Decoded with the whole-range fit, the unseen points miss all
three extraction limits (41 mV, 35 mV and 12.37 %, section 9.3), while the
split fit meets them. The split model steps at the region edges, by up to
the difference of two neighbouring regions' residuals.

8.7 Coverage
~~~~~~~~~~~~

The model covers the three rings at the three supplies at 25 °C, at the
sizes of section 4 and the simulated length of 9 stages, over ±200 mV of
both shifts and Tox 0.95 to 1.05. The Tox quadratic is exact at the three
Tox levels, and no run checks it between them except the unseen points,
whose Tox lies anywhere from 0.951 to 1.046. Outside the grid the model is
an extrapolation, and nothing here measures it there. The silicon length
of 35 stages enters only through the frequency conversion, and the
full-length check of section 4 covers it at nominal process and the two
skewed corners at 1200 mV.

The model is fitted on schematic rings, with no wiring on the stage outputs.
Wiring slows every stage and is decoded as a process shift, so a silicon
ring must be decoded with a model refitted on the netlist extracted from its
layout.

-----------------------------------------------------------------------------
9 Decoder
-----------------------------------------------------------------------------

The decoder returns the process point of a die from the measured
frequencies of its three rings at one, two or three supplies. Each
frequency is turned into a stage delay T = 1 / (2 n F) with the stage count
of its row, and the error of a candidate point is the sum over rings and
supplies of ``|T_model − T| / T``, with T_model from the split fit of the
committed model. The search returns the point of least error on the grid
below, exactly, and ties go to the first point in the order Tox, ΔVtn,
ΔVtp, each ascending.

=========  ====================================
variable   search grid
=========  ====================================
ΔVtn       −250 to +250 mV in 1 mV steps
ΔVtp       −250 to +250 mV in 1 mV steps
Tox        0.90 to 1.10 in 0.01 steps
=========  ====================================

The search reaches 50 mV past the fit grid, so that a die near ±200 mV
that decodes a few mV outward is still inside it. A result beyond ±200 mV,
or at a Tox below 0.95 or above 1.05, is flagged as extrapolated. A result
on the edge of the search (±250 mV, Tox 0.90 or 1.10) is out of range.

A die past the span need not decode on its edge. A die built from the
model at ΔVtn = +251 mV, ΔVtp = 0, Tox 1.00 has its least error inside the
span at (+248, −1 mV, Tox 1.01), because one Tox step trades for about
3 mV of ΔVtn. Every extrapolated result is therefore searched again over
±300 mV and Tox 0.85 to 1.15. When a point there has less error the die is
out of range too, and the decoded point printed is still the least one
inside the span.

9.1 Search
~~~~~~~~~~

For each Tox step and split region the model gives each ring and supply a
quadratic in the two shifts, and dividing by the measured T turns it into
the relative error q = T_model / T − 1 of that term. The search visits
cells of the shift plane coarse to fine, starting from one cell for each
region and Tox step, and halves each axis of a cell at every level. A
cell's lower bound is the larger of two bounds on the error inside it,
both rigorous for a quadratic:

- term by term, ``|q(c)|`` less the Euclidean norm of q's gradient at the
  centre c times the half-diagonal h, less half the largest magnitude of
  its Hessian's eigenvalues times h², summed over the terms where that is
  positive;
- the terms signed as at the centre, summed into one quadratic that lies
  below the error everywhere and equals it at c, bounded the same way.
  Its gradient cancels along the error valley, where the first bound is
  weak.

The error at each cell's centre is evaluated too, as a candidate point.
A cell is split again while its bound is at most the best error found so
far, and a cell of at most 3 points a side is scanned point by point.
Because ties are decided by the stated order whatever order the cells are
visited in, the result does not depend on the visiting order. The split
model steps at ±75 mV, and a slope bound cannot cover a step, so the
region edges are cell edges and every cell is bounded with its own
region's polynomial. A bound is lowered by 10⁻¹⁰ before it is compared, so
that rounding never prunes the cell of the least point.

The exhaustive scan of every 1 mV point is kept as a second method
(``bin/omrosense decode --method exhaustive``). Both methods sum the error
of a point from the same row coefficients in the same order, so they give
the same double at the same point and decide ties alike. The tests hold
the two to the same answer on five measured dies (the grid dies
(−150, −50 mV, Tox 1.00) and (+200, −200 mV, Tox 1.05), and unseen01,
unseen16 and unseen29) and on two dies built from the model at
(−77, +74) and (+76, −73) mV, Tox 1.00, within 2 mV of a region edge.
Both methods were also run once on all 283 dies at three supplies, the
243 grid dies of study run 20261220T083456Z-637655b8 and the 40 unseen dies
of validate run 20261220T083550Z-e3de845f, with the model of that study,
and gave the same decoded point and residual (to the four printed
decimals) on every die. That comparison
is not part of CI, because the exhaustive scan takes about 13 s a die.

9.2 Decode command
~~~~~~~~~~~~~~~~~~

``bin/omrosense decode FILE`` reads a measurement file, CSV with the
columns die, supply_mv, ring (base, pwide or nwide), stages and
frequency_hz, one row a ring and supply, and ``-`` reads it from standard
input. Other columns are ignored and named in one line on stderr. The
reader refuses a missing or repeated column, an unknown ring, a supply
other than the three, a stage count or frequency that is not a positive
number, a repeated ring and a die that lacks a ring at a supply it lists.
It checks the whole file and reports every bad line with the file and
line, the first 20 in full. A line whose first non-blank character is # is
a comment, but a commented line that reads as a complete row is refused,
because it is a die whose name starts with # as much as a row left out.
Every option and the whole file are checked before the first die is
decoded, and each die's line is printed as soon as it is decoded, with the
columns below. Without a file the command decodes the example die
tests/cases/example_die.csv, the frequencies of split point split03
(+105, +5 mV, Tox 0.991) from extraction bench run
20261220T120154Z-bda5674c, which decodes to
(+103, +4 mV, Tox 1.00).

=============  =====================================================
column         meaning
=============  =====================================================
die            die name of the measurement file
dvtn_mv        decoded ΔVtn (mV)
dvtp_mv        decoded ΔVtp (mV)
tox            decoded Tox ratio
residual_pct   least summed relative error, in percent
supplies_mv    supplies used, separated by spaces
flags          none, or the flags below that apply, in this order
=============  =====================================================

The flags are given in the table below.

=============  =====================================================
flag           condition
=============  =====================================================
extrapolated   a shift beyond ±200 mV or a Tox outside 0.95 to 1.05
out_of_range   on the edge of the search, or a lesser error past it
poor_fit       residual above the fit's limit at the decoded point
               and, for an extrapolated die, at the least point of
               the wider search
one_supply     decoded from one supply
=============  =====================================================

A poor fit marks input that the model cannot explain at any point, such
as a row with a wrong stage count or frequencies in kHz. A die that lies
past the span is fitted by the wider search, so it is out of range but
not of poor fit. One supply alone misses every extraction limit (section
9.4), so its decodes carry one_supply.

The residual limit of each fit is twice the worst three-supply residual
of three sets of dies, rounded up to a whole percent. The fitted and
unseen points carry no mismatch, while a real die does, so the third set
is the 20 dies of tests/cases/mismatch_dies.csv. Each of their rings is one
Monte Carlo sample of the kit's mismatch (mos_tt_mismatch) at one of 20
seeded process points, with its own seed at all three supplies (generator
run 20261220T195654Z-97ecde20). They are the benches' 9-stage rings, whose spread is
about twice that of the 35-stage silicon ring (section 7.5), so they are
a harsher case than a silicon die. The table below gives the worst
residuals and the limits. The fitted points' figures come from run
20261221T093341Z-74f8b363 of ``bin/omrosense fitted`` (reports/fitted.md),
and the others from histograms run 20261221T095024Z-090e95ff
(reports/extraction.md). Twice the worst is 15.09 % for the split fit and
20.04 % for the whole-range fit, both set by the mismatch dies. The two
review points of section 8.5 take no part in the limits, and both of
their worst residuals are at review02.

=========================  ============  ============
dies                       split (%)     whole (%)
=========================  ============  ============
fitted points, 243         1.0348        9.2360
unseen points, 40          0.8925        4.6815
mismatch dies, 20          7.5444        10.0189
review points, 2           0.5800        7.1004
limit                      16            21
=========================  ============  ============

The mismatch dies reach residuals several times those of the simulated
points. With the previous model (histograms run
20261220T200127Z-e3de845f), a limit of twice the simulated points' worst,
2.08 % for the split fit, would have flagged 13 of the 20. A die built
from that model's split fit at (−120, +35 mV, Tox 1.02) with one nwide row
at 1200 mV written with 11 stages for 9 decoded with a residual of 22.2 %
(24.8 % with the whole-range fit), and the same die in kHz with 897 %, so
both were flagged.

``--supplies`` restricts the decode to a subset of the supplies, a listed
supply that a die lacks is an error, and a supply listed twice is a usage
error. ``--fit whole`` decodes with the whole-range fit. A result is never
clamped. The exit statuses are given below.

======  =========================================================
status  meaning
======  =========================================================
0       every die decoded, none out of range or of poor fit
1       the file, the model or a supply refused, nothing decoded
2       usage error, with the bad word named
3       every die printed, at least one out of range
4       every die printed, at least one of poor fit
======  =========================================================

9.3 Extraction at the unseen and split points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bin/omrosense extract`` takes the committed runs at the 40 unseen
points of section 8.4 and at eight split points, each set with a fixed
sample run again, writes each set as a measurement file and decodes it
with ``bin/omrosense decode`` at all three supplies, with the split fit
and with the whole-range fit. The split points,
tests/cases/split_points.csv from ``bin/omrosense points 20261222 split
split``, are drawn off the grid with ΔVtn − ΔVtp = +100 mV for four of them
and −100 mV for the other four, so that a pwide and nwide ring exchanged
shows. Their runs are committed as tests/cases/split_runs.csv, written by
``bin/omrosense unseen split`` in run 20261221T090928Z-333ed1fb from 72
ring runs.

On every pass the bench runs split02 (−57, −157 mV, Tox 0.977) again at
its stored steps with no pilot, 9 ring runs, and its runs stand in place
of its committed rows. The split_sample row holds them to the committed
runs (figure inversion.split_sample_error_pct). The histograms run the
review point review02 (+192, +194 mV, Tox 1.043) again at its stored steps
in the same way and hold it to the same limit themselves (section 9.4).
Both points are
chosen because their smaller shift is the largest of their set (57 and
192 mV) and their Tox is off 1.00, so a change of either threshold knob or
of the oxide knob moves their runs.

The table below gives the worst errors of run 20261221T094522Z-852cc0dd
(reports/extract.md), which flagged no die as a poor fit. The same run gave
0.000000 % for split_sample over its 9 runs, and it took 15 s alone on the
idle machine with the unseen sample already in the run cache.

===========================  =======  ==========================  ========
figure                       limit    split fit                   whole
                                                                  range
===========================  =======  ==========================  ========
ΔVtn, unseen (mV)            20       5 (unseen18, 29 and 39)     41
ΔVtp, unseen (mV)            20       6 (unseen29)                35
Tox, unseen (%)              3        2.10 (unseen18)             12.37
either shift, split (mV)     20       4 (split05 and 06)          21
===========================  =======  ==========================  ========

The split fit meets every limit and the whole-range fit, the source
report's own form recomputed here, misses all four. The Tox figure holds
the 0.01 step of the search, which alone can give up to 0.53 % at the
unseen points' Tox of 0.951 to 1.046. Three of the 48 split-fit decodes
were flagged as extrapolated and none was out of range.

The sign-off plants the swapped_wide_rings fault, which makes the reader
take the pwide frequency as the nwide one and the other way round, and
spec:extract_split must fail on its value. On a patched copy with the
previous model and deck the bench gave 371 mV at split04 (+121, +21 mV,
Tox 0.978), and every die decoded out of range.

9.4 Supply sets
~~~~~~~~~~~~~~~

``bin/omrosense histograms`` runs in CI. It decodes the 40 unseen points
with each of the seven supply sets on the split fit, each supply alone,
each pair and all three, and with the whole-range fit at all three
supplies, eight decodes a die. It writes the error histograms as tables in
reports/extraction.md and as gnuplot pictures into build/histograms/. The
table below gives the worst errors at the unseen points, split fit, from
run 20261221T095024Z-090e95ff (reports/extraction.md).

================  =========  =========  =======
supplies (mV)     ΔVtn (mV)  ΔVtp (mV)  Tox (%)
================  =========  =========  =======
1080              50         45         6.22
1200              16         22         3.63
1320              175        136        10.89
1080 + 1200       7          6          2.29
1080 + 1320       7          6          2.29
1200 + 1320       9          5          2.56
all three         5          6          2.10
================  =========  =========  =======

One supply gives three equations for three unknowns, so the model's
residual moves the point freely and one supply alone misses the limits.
Any two supplies meet them at the unseen points, and the third adds little.

The 243 grid points are labelled fitted points, because the model was
fitted on them, and their figures are for comparison only.
``bin/omrosense fitted`` is a study that makes no ngspice run. It turns
each stage delay of the committed grid table back into a frequency,
decodes every grid die in the same eight ways, 1,944 decodes, and writes
reports/fitted.md. Its run 20261221T093341Z-74f8b363 gave 8 mV, 15 mV and
2.105 % at the fitted points with all three supplies. The same run wrote
the decodes of 27 fixed grid dies, the shifts −150, 0 and +150 mV of both
transistors at each Tox level, to tests/cases/grid_decodes.csv, 216
decodes, whose head lines name the run and the grid table's digest.

The histograms decode those 27 dies again in the same eight ways on every
pass. Each decoded point and its flags must equal the committed decode
exactly and each residual must lie within the sample limit of section 4,
or the command fails, and committed decodes made from a grid table of
another digest are refused. Run 20261221T095024Z-090e95ff compared all 216
decodes with a worst residual gap of 0.000000 % (figure
fitted_sample_gap_pct). The histograms also decode the review points and
the mismatch dies with both fits at all three supplies for the residual
table of section 9.2. The review runs are the committed ones with review02
run again. The histograms stop with an error, naming the run, when
review02 or one of the four unseen sample points lies more than 0.01 % off
its committed run, and they print the review gap as
review_sample_error_pct, 0.000000 % in run 20261221T095024Z-090e95ff.

9.5 Decode time
~~~~~~~~~~~~~~~

Decode time was measured on this machine as whole processes, five runs
after a warm-up, and the medians are quoted. The figures of this section,
except those of its last paragraph, were measured with the previous model
and ring deck. The 40 unseen dies in one file decode in 5.46 s, 0.136 s a
three-supply die, within the 0.2 s target. The die unseen01 alone took
0.210 s with the bounded search and 11.1 s with the exhaustive scan, a
ratio of 0.0182 taken run by run. Both single-die figures include starting
tclsh and reading the model. A one-supply decode of the same die took
0.246 s.

The decode command prints each die as it is decoded, and its time grows
with the count of dies. A file of 1,000 dies, the 40 unseen dies written
25 times under other names, decoded in 277 s in one run, against a median
of 9.49 s for the 40 dies over five runs, 0.277 s against 0.237 s a die.
The machine ran slower on that day than for the figures above. The
command before the decoder's input checks took 1.03 times as long on the
same 40 dies in three interleaved pairs of runs, so the checks and the
line-by-line output cost no measurable time.

The 1,944 decodes of ``bin/omrosense fitted`` run on six processes and
took 100.6 s in run 20261221T093341Z-74f8b363, on a machine loaded by
other runs. In a clean-clone CI pass with an empty HOME on the idle
machine with 8 cores, at commit 025faa5, the histograms step took 30 s,
the sample runs of the unseen and review points included.


-----------------------------------------------------------------------------
10 Adder path
-----------------------------------------------------------------------------

The least supply is chosen for a logic path, the critical path of an 8-bit
ripple-carry adder of full adders (rtl/rca8.v, carry into bit 0 tied low,
s[8] the carry out). Yosys maps it onto sg13g2_stdcell with the kit's
typical 1.20 V Liberty (rtl/synth.tcl), and OpenSTA times the mapped
netlist on the same Liberty (rtl/sta.tcl). The path is then simulated at
transistor level with the kit's cell netlist, sg13g2_stdcell.spice, and
each stage delay is compared with OpenSTA's. ``bin/omrosense adder`` runs
all of this and prints the figures of section 10.3.

The mapping gives the 37 cells below. A copy of the mapped netlist is
committed as model/rca8_mapped.v, and sign-off holds the netlist that each
CI pass maps equal to it, word by word.

==================  =====
cell                count
==================  =====
sg13g2_xnor2_1      7
sg13g2_nand2_1      5
sg13g2_xor2_1       5
sg13g2_nor2_1       4
sg13g2_o21ai_1      4
sg13g2_a21oi_1      3
sg13g2_and2_1       3
sg13g2_nand2b_1     3
sg13g2_or2_1        3
==================  =====

10.1 Timed path
~~~~~~~~~~~~~~~

OpenSTA times the netlist with the conditions below and reports the worst
path, then that path from the same start point to the same end point for
the rising and for the falling launch, with every stage's delay and slew.

========================  ==========================================
condition                 value
========================  ==========================================
Liberty                   sg13g2_stdcell_typ_1p20V_25C
input transition          50 ps on every input (20 % to 80 %)
output load               5 fF on every output
delay thresholds          50 % of the supply
path                      unconstrained, maximum delay
parasitics                none
========================  ==========================================

The worst path runs from b[0] to s[8] through eight cells: the nand2 of
bit 0 and the seven and-or cells of the carry chain, o21ai and a21oi in
turn. It arrives at 1055.47 ps for the rising launch and at 885.51 ps for
the falling launch.

10.2 Path deck
~~~~~~~~~~~~~~

The path deck, decks/path.sp, holds the kit's transistor netlist of every
cell that the deck needs, so that loads and drivers are real gates. It
takes the same process block as the ring decks, so a process point reaches
it unchanged, and it runs on one thread with autostop. The cells are
listed below.

=======================================  =====  ==========================
cells                                    count  inputs from
=======================================  =====  ==========================
path cells of both launches              8      path nets and side nets
cells that a path net drives             8      path nets and sources
drivers of the path cells' side inputs   14     sources
=======================================  =====  ==========================

Every input that no cell of the deck drives is held by a source at its
value under the launching vector, a = 0xFF and b = 0x00 with b[0]
switching. The launch input b[0] is a ramp of 83.3 ps, the 50 ps slew
taken over 20 % to 80 %, from an ideal source. It rises at 50 ps and falls
one window later, and each launch has its own window, twice the slower
OpenSTA arrival plus the ramp, rounded up to 100 ps (2200 ps). Every
output that the deck drives carries 5 fF, as in the timing run.

Before any run, the launching vector is checked on the logic functions of
the Liberty. Every path net must switch in the direction that OpenSTA
reports, and every source must hold a value that does not change with the
launch, or the deck is refused. The deck measures, in each window, the 50 %
crossing of every path net and its level at the window's end. A run is
refused when a crossing is missing, when a net crosses before the net that
drives it, or when a net ends its window more than 5 % of the supply away
from its new rail. The stage delay is the time between the crossings of
its input and output nets.

The maximum time step is 5 ps. ``bin/omrosense adder steps`` runs the path
deck at each step below against a reference at 0.5 ps with tolerances 1000
times tighter than ngspice's own, at nominal and at the slow corner of the
fit grid (+200, +200 mV, Tox 1.05, 1080 mV, three windows a launch). The
table gives the worst stage gap of both launches and the worse launch's
path gap, from run 20261221T104108Z-f045542b. The 5 ps step is the
coarsest that keeps every stage within 0.1 ps of the reference at both
points.

====  ================  ================  ================  ================
step  nominal stage ps  nominal path %    slow stage ps     slow path %
====  ================  ================  ================  ================
2.5   0.010             0.0030            0.020             0.0005
5     0.050             0.0118            0.090             0.0014
10    0.240             0.0492            0.380             0.0037
20    0.910             0.2166            1.210             0.0064
====  ================  ================  ================  ================

10.3 Stage delays at nominal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives each stage's delay from OpenSTA and from the path
deck at nominal process and 1.20 V, in ps, from run
20261221T104102Z-ad33fb6a. A stage is named by its cell instance, its pins
and the edge at its input.

=====================  ======  =======  =======  =======
stage                  launch  OpenSTA  ngspice  error %
=====================  ======  =======  =======  =======
_29_/B->Y rise         rise    84.94    74.74    −12.01
_32_/A1->Y fall        rise    150.63   143.12   −4.99
_40_/A1->Y rise        rise    125.69   122.06   −2.89
_43_/A1->Y fall        rise    159.19   150.44   −5.50
_46_/A1->Y rise        rise    126.07   122.19   −3.07
_49_/A1->Y fall        rise    159.27   150.45   −5.54
_58_/A1->Y rise        rise    126.07   122.19   −3.08
_61_/A1->Y fall        rise    123.60   130.90   +5.91
_29_/B->Y fall         fall    67.23    59.46    −11.56
_32_/A1->Y rise        fall    100.80   92.75    −7.99
_40_/A1->Y fall        fall    126.06   114.13   −9.47
_43_/A1->Y rise        fall    119.68   112.35   −6.13
_46_/A1->Y fall        fall    127.94   115.38   −9.82
_49_/A1->Y rise        fall    119.68   112.40   −6.09
_58_/A1->Y fall        fall    127.94   115.36   −9.83
_61_/A1->Y rise        fall    96.17    100.07   +4.06
=====================  ======  =======  =======  =======

The median absolute stage error over both launches is 6.00 %, against the
25 % of the adder_sta row. The whole path is 1016.09 ps for the rising
launch (−3.73 % against OpenSTA) and 821.90 ps for the falling launch
(−7.18 %).

The path delay is computed a second time from the whole mapped adder at
transistor level, all 37 cells with sources on its inputs only, in the
same run. It gave 1016.50 ps and 822.32 ps, and the path deck lies within
0.0511 % of it, against the 1 % of the adder_whole row. A path deck with
sources on every side input, as first built, lay 1.39 % fast on the
falling launch (810.92 ps, run 20261221T102304Z-4d45192d), about 1.6 ps on
every and-or stage, because a stiff side input takes none of the kick
from the switching input. The drivers of the side inputs are therefore in
the deck.

10.4 Cost of a run
~~~~~~~~~~~~~~~~~~

A path deck run took 3.12 s of ngspice time in the run of section 10.3
and the whole adder 4.09 s, the two running side by side. Measured as
whole processes on the idle machine, five runs each after a warm-up, taken
in turn, one run of the path deck through the omrosense pool took 1.041
times a plain ``ngspice -b`` of the same deck (medians of the pairwise
ratios of wall time, 2.615 s against 2.500 s). An empty transient of the
same deck, one 5 ps step with no measures, took 0.162 of a full run
(0.401 s), so set-up is about a sixth of a run, and the two launch
windows, each stepped at 5 ps, take the rest. That deck named its sources
as first built, which changes no value, and the short report
reports/adder_cost.md gives every figure and a second, noisier measurement
of the present deck.

-----------------------------------------------------------------------------
11 Worst delay and least supply
-----------------------------------------------------------------------------

The least supply of a die is read from tables over the process plane, one
for each Tox step. This section gives the worst delay of the adder path
and the search that fills one table cell. The tables themselves are not
built yet, and signoff/pending lists them. ``bin/omrosense supply`` runs
the target of section 11.3, and ``bin/omrosense supply --tox T --cells
LIST`` runs the search of section 11.4 on the cells named.

11.1 Monte Carlo
~~~~~~~~~~~~~~~~

The path is the deck of section 10.2, with the kit's mismatch section
(``.lib cornerMOSlv.lib mos_tt_mismatch``) in place of mos_tt and the same
process overrides, so every transistor draws its own threshold and
current factor offsets. Sample i, from 0 to 99, sets ``.options
seed=1000+i``, so every process point sees the same 100 draws, and one
deck is run a sample through the pool, each cached as it ends.

Each sample gives the path delay of both launches, from the launch
input's 50 % crossing to the endpoint's. For each launch the worst delay
is the median of the 100 path delays plus three times their sample
standard deviation (divided by n − 1). The evaluation takes the launch
with the greater worst delay, and its median and worst delay are the
cell's. A set of other than 100 samples, a sample without both launches
or a failed run fails the evaluation; no sample is ever replaced.

11.2 Supply decks
~~~~~~~~~~~~~~~~~

Over the plane and the supply grid the path delay spans about 1,000 to 1.
Without mismatch, the rising launch took 0.494 ns at 1500 mV, ΔVtn =
ΔVtp = −200 mV, Tox 0.90, and 471.5 ns at 600 mV, +200, +200 mV, Tox
1.10 (the references of the step study below). Fixed windows and a fixed
step cannot serve both ends. Each deck of the search is therefore sized by a pilot of its
own point: the path deck with the rising launch only, its crossings
measured and autostop ending the run at the last of them, at a maximum
step of 5 ns within a 20 µs bound. From the pilot's path delay P, each
launch window is 2 P plus the 83.3 ps input ramp, rounded up to two
significant digits, and the maximum step is the window divided by 440. At
nominal and 1.20 V the pilot gives 1050.9 ps, so the window is 2200 ps
and the step 5 ps, the deck of section 10.2.

``bin/omrosense supply steps`` runs the supply deck at 220, 440 and 880
steps a window against a reference at 4400 steps with tolerances 1000
times tighter than ngspice's own, at the fastest and slowest corners of
the plane (−200, −200 mV, Tox 0.90 and +200, +200 mV, Tox 1.10) at 600
and 1500 mV. The table gives the worse launch's path gap against the
reference, in percent, from run 20261221T111718Z-f99b5c5c. 440 steps is
the coarsest count that keeps every path delay within the 0.1 % limit
(0.0274 % at worst); the command fails when the deck's count misses it.

=================  ======  ======  ======  ===========================
point              220     440     880     reference rise / fall, ps
=================  ======  ======  ======  ===========================
fastest, 600 mV    0.0164  0.0037  0.0010  2040.9 / 1641.8
slowest, 600 mV    0.1272  0.0274  0.0102  471541.3 / 306630.0
fastest, 1500 mV   0.0876  0.0225  0.0050  493.9 / 399.7
slowest, 1500 mV   0.0661  0.0144  0.0029  1044.4 / 846.0
=================  ======  ======  ======  ===========================

The worst stage gap at 440 steps was 0.50 % (slowest, 600 mV), which the
path gap bounds; the tables store path delays only.

At a strongly skewed point a stage delay can be negative. A gate whose
pull-down far outweighs its pull-up switches well below half the supply:
in the pilot at ΔVtn = −200, ΔVtp = +200 mV, Tox 1.03 and 600 mV, net _11_
(an a21oi output) crossed 50 % at 18.57 ns, 4.21 ns before its input
_04_, whose pull-up is weak, crossed it at 22.78 ns. The supply decks
therefore hold every path net to cross after the launch input, not after
the net before it, while the adder bench of section 10 keeps the stage
order. Every net must still end its window within 5 % of its new rail.

11.3 Target
~~~~~~~~~~~

The target is the worst delay at nominal process (ΔVtn = ΔVtp = 0,
Tox 1.00) and the kit's nominal 1.20 V. Its mismatch-free deck is the
path deck of section 10.3, the same text. The figures below, in ps, come
from run 20261221T113404Z-f3a60e43 of ``bin/omrosense supply``, whose 100
samples are committed as tests/cases/supply_target_samples.csv.

======  =============  ========  =====  ========  =======
launch  mismatch-free  median    sigma  worst     sigma %
======  =============  ========  =====  ========  =======
rise    1016.095       1017.810  9.107  1045.132  0.895
fall    821.900        822.490   7.292  844.365   0.887
======  =============  ========  =====  ========  =======

The sigma in percent is of the median.

The rising launch has the greater worst delay, so the target is
1045.132 ps. The Monte Carlo median lies 0.1688 % from the mismatch-free
delay (the greater of both launches), against the 0.5 % of the mc_median
row, which sign-off runs on every pass. The test supply-second-1 computes
the median, the sample sigma and the worst delay of both launches from the
committed samples with a separate awk script, tests/cases/supply_worst.awk,
and holds them to the Monte Carlo code within 0.001 ps.

11.4 Search
~~~~~~~~~~~

A cell of a table is a point ΔVtn, ΔVtp on the 50 mV grid from −200 to
+200 mV at the table's Tox. Its least supply is the lowest supply on the
50 mV grid from 600 to 1500 mV whose worst delay meets the target, that is,
is at most the target. The search runs in rounds, each one call of the
pool, so that a stopped search resumes from the run cache:

1. the pilots of every supply of every cell, and of the target;
2. every cell's path without mismatch at all 19 supplies, which must fall
   strictly as the supply rises or the cell is refused, and the target's
   mismatch-free run and 100 samples;
3. Monte Carlo at the least supply whose mismatch-free delay meets the
   target, in one round for all cells;
4. and on: Monte Carlo one step higher for each cell whose worst delay
   still misses.

The supply below the first Monte Carlo supply fails without Monte Carlo:
its mismatch-free delay exceeds the target, and the median stays within
0.5 % of the mismatch-free delay (the mc_median row) while the worst
delay adds three sigma to it. A cell whose mismatch-free delay misses at
1500 mV, or whose worst delay still misses there, is written as above
1.50 V. A cell that meets the target at 600 mV is an error, never written
as 600 mV. Each cell keeps its least supply, the median and worst delay
there, and the figure that failed one step below: the Monte Carlo worst
delay where Monte Carlo ran there, or else the mismatch-free delay.

11.5 Nine cells at Tox 1.03
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bin/omrosense supply --tox 1.03 --cells`` ran the nine cells with ΔVtn
and ΔVtp in {−200, 0, +200} mV, run 20261221T112226Z-187b2fce, against
the target of section 11.3. The table gives each cell's least supply, the
median and worst delay there, the figure that failed one step below, the
count of its ngspice runs (pilots, mismatch-free sweep and Monte Carlo)
and their ngspice seconds. Delays are in ps, and the rising launch gave
the greater worst delay at every cell.

====  ====  ======  ========  ========  ======================  ====  =======
ΔVtn  ΔVtp  supply  median    worst     one step below          runs  ngspice
mV    mV    mV                                                        s
====  ====  ======  ========  ========  ======================  ====  =======
−200  −200  950     949.505   977.811   1073.403 worst          238   943.0
−200  0     1100    1012.395  1039.068  1111.695 mismatch-free  138   538.8
−200  +200  1350    939.495   961.735   1048.502 worst          238   1051.3
0     −200  1100    959.335   989.661   1049.545 mismatch-free  138   541.2
0     0     1250    955.185   979.835   1064.538 worst          238   999.9
0     +200  1400    998.230   1021.465  1083.705 mismatch-free  138   622.0
+200  −200  1300    926.775   956.915   1049.330 worst          238   1093.2
+200  0     1400    945.535   971.355   1053.572 worst          238   1046.5
+200  +200  1500    1006.005  1030.111  1086.595 mismatch-free  138   637.1
====  ====  ======  ========  ========  ======================  ====  =======

Five cells needed a second Monte Carlo round, because their worst delay
missed the target at the first supply whose mismatch-free delay met it.
The nominal cell at Tox 1.03 met the target mismatch-free at 1200 mV
(1034.835 ps), but its worst delay there, 1064.538 ps, did not, so it
needs 1250 mV. The (+200, +200 mV) cell meets it at 1500 mV, the top of
the grid. No cell came near 600 mV: the fastest cell's mismatch-free delay
there was 2396.5 ps. At each cell's least supply the Monte Carlo median
lay 0.06 to 0.18 % above the mismatch-free delay. The short report
reports/supply_search.md gives every cell's mismatch-free delay at all 19
supplies.

11.6 Cost
~~~~~~~~~

In the search of section 11.5, two runs at once, the pool recorded a mean
of 1.158 s of ngspice time for a pilot (171 runs), 4.247 s for a
mismatch-free run (171) and 4.678 s for a Monte Carlo sample (1400). A
cell decided in one Monte Carlo round took 138 runs and 538.8 to 637.1 s,
one decided in two took 238 runs and 943.0 to 1093.2 s, and the nine
cells took 830.3 s each on average, 7473.0 s in all. The search ran 66
minutes on two processes, the target's 102 runs included.

One Monte Carlo sample, the target's deck with seed 1000, was also
measured as whole processes, seven runs each after a warm-up, taken in
turn, medians of the pairwise ratios of wall time. Through the omrosense
pool it took 1.105 times a plain ``ngspice -b`` of the same deck (5.619 s
against 5.244 s). The same deck with a 5 ps transient and one measure
took 0.267 of a full run (1.344 s), so set-up is about a quarter of a
sample. Against the mismatch-free deck of section 10.3 the sample took
0.905 (0.862 to 1.064), the same cost within the spread. The machine ran
slow in that hour: the mismatch-free deck, 2.500 s idle in section 10.4,
took 5.507 s in the same measurement. reports/supply_cost.md gives every
figure.

At the search's 830.3 s a cell, one table of 81 cells takes about
81 × 830.3 / 2 = 33,600 s, 9.3 hours, on two processes, and the 21 tables
about 196 hours. Scaled by the slowdown above to the idle machine of
section 10.4 (a factor of 2.500 / 5.507), that is about 4.2 hours a table
and 89 hours for 21. The plan priced a sample at 1.2 s, 2 hours a table
and 42 hours for 21; the measured sample costs about 2.1 s idle by the
same scaling, because the deck holds 30 cells (design review P1) and each
of its two windows runs 440 steps.

sign-off runs ``bin/omrosense supply`` on every pass: the adder mapping
and timing, a pilot, the mismatch-free run (the adder bench's own deck)
and 100 samples. In the clean-clone CI pass of commit 1005f3f the bench
took 349 s of wall time beside the other benches on the same two slots,
its 102 runs 496.7 s of ngspice time, 4.9 s a run, so the machine again
ran about twice slower than idle. It printed the figures of section 11.3
from decks of the same digest (run 20261221T124026Z-f3a60e43).
