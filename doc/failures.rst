.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

=========================
masbpres design failures
=========================

Each failure met while the blocks were designed is kept here with its cause
and its fix, in the order in which it was met.

1 Quantizer output kept its previous decision
=============================================

The first quantizer fed the latch nodes straight into a NAND set-reset latch.
At +1 mV and -1 mV after a large opposite input, the output kept the previous
decision. The cause was that the half-resolved latch nodes never crossed the
NAND threshold in the right order. An inverter on each latch node now feeds a
NOR set-reset latch, which is set only by a node that has fully resolved.

2 Stale switch state in the AC bench
====================================

The first ota_ac bench used ngspice ``sw`` elements for the integrator
environment and changed their control levels between the operating-point and
AC runs. The switches kept the state of the earlier run, so the phase states
were wrong. The environment now uses the integrators' own transmission gates
and cap_cmim units, held by the phase levels, which also removes the ideal
switches from around the OTA. A second trap in the same bench was that an
operating point after ``alter`` fell back to the time-zero values of PWL and
pulse sources (VDD = 0). The sources are made constant before the AC part.

3 Time-step collapse on VCM in the transient benches
====================================================

The tone run with the trapezoidal method at reltol 1e-3 stopped at 24.9 us with
"timestep too small" on node VCM, and gear at reltol 1e-3 stopped at 11.4 us on
the same node. Gear at reltol 1e-4 ran, but took about 40 CPU minutes for the
256 clocks. A damped trapezoidal method (xmu 0.49) with a 1 Tohm shunt on every
node still collapsed in 3 of 24 resonator rings (4 corners, 6 mismatch samples,
4 us each), at quiet points of phase 2 where no node was seen to oscillate, and
in 3 of 4 tone runs. Gear at reltol 2e-3 with the shunt ran all 24 rings to
14 us. Its ring reads g within 0.004 % of gear at reltol 1e-4 (-0.047 % against
-0.0435 % at tt, sample 1), and the trim bench uses it, falling back to reltol
1e-3 and then 1e-4 when a ring collapses. The whole modulator over 256 clocks
still collapsed at reltol 2e-3 and at 1e-3, at tt and at ss_hot, each time 10
to 16 ns after a phase began and at the same instant when the same deck was run
again. The cause is not found yet. The tone and start-up benches therefore run
gear at reltol 1e-4, which costs about three times the CPU time and keeps the
tone run above its CPU budget.

4 Behavioural DAC select in the settle bench
============================================

The first settle bench made the DAC select from behavioural sources on PH1,
which put an ideal element between two blocks of the IP. A second quantizer,
fed by the bench, now makes D and the DAC select with its own gates. Its
first decision is taken during the supply ramp, so the idle clock takes
D = +1 with U = +0.5 V, which leaves both integrators at rest.

5 Quantizer output changed during phase 1
=========================================

In the first whole-modulator tone run at tt, 23 of 164 output transitions fell
in phase 1 instead of just after the PH2 rising edge, some left DOUT at 0.68 V,
and the tone bin read -1.6 dB. Three causes were found. The set-reset output
latch followed the regenerative latch nodes at every time, so the latch reset
at the PH2 fall could knock it to mid-level. The latch tail floated during
reset and was pumped above VDD, which flipped the output 70 ns into phase 1.
The latch kept a memory of the previous decision, so +50 uV after a large
swing was decided with the wrong sign. The output latch is now written only
while PH2 is high, the latch is reset by a copy of PH2 that falls 2 to 6 ns
later, and the tail is held at VDD during reset. The tone bin then read
-0.07 dB at tt. The latch bench now swings the input by 0.8 V in phase 1 and
strobes 0 and +-50 uV, and counts transitions away from the strobe (row
quant_glitches). Note that this bench, at its own time steps, gives no glitch
with the old quantizer either; the whole-modulator run is what showed it.


6 Layout notches at close vias
==============================

The first OTA layout failed DRC rule M2.b wherever two vias sat close on one
track, because each via pad was wider than its track and left a notch between
the pads. Tracks and spines are now drawn without pads.

7 Latch-up spacing in long device rows
======================================

Long rows of the first layout had devices more than 20 um from a well or
substrate tie (LU.a, LU.b). Ties are now placed inside the rows, and the sink
stack is split at the centre.

8 Held nodes of the OTA bench moved by gate leakage
===================================================

The first ota_alone bench held the summing nodes and the CMFB control node
through 1 Gohm. Gate leakage then moved the summing nodes by 7 mV and cmc by
17 mV away from the settled values. The holds are now 1 Mohm. The same bench
printed a blank gain when a node was missing, so its results are now preset to
failing values.

9 Miller capacitors of the fault moved into the small-capacitor row
===================================================================

The first layout placed the Miller capacitors by their inner edges. Halved by
the planted fault, their terminals moved into the row of the small capacitors
and the faulty layout was no longer DRC-clean, which is a crash of the check
and no catch. They are now placed by their outer edges.

10 Steering pair mirrored instead of common-centroid
====================================================

The CM steering sinks xmkp and xmkn were first drawn mirrored about the axis.
They now have stacks on both sides of the axis with a common centroid.

11 Extracted OTA twice as slow as the schematic
===============================================

Magic extracts every finger of a kit MOS as a device of its own, 166 devices
against 58 in the schematic, which doubled the CPU time of ota_ac (33 to 66 s at
ff_cold) and of every bench with the OTA. layout/fingers.py merges fingers that
share every net, width and length into one instance with m copies. A first
version merged them into one device with ng fingers, which moved the phase
margin at tt by 0.5 degrees (71.24 against 70.72), because the model treats a
multi-finger device differently from separate fingers. The m form reproduces the
per-finger netlist's ota_ac figures at tt to every printed digit (gain
79.2294 dB, phase margins 70.715, 85.1994 and 81.8662 degrees) at 32.6 CPU s
against 69.8.

12 Quantizer offset depended on the time steps
==============================================

The first offset bench ran gear at reltol 1e-3 with no time-point grid. At tt
one of six mismatch samples read 14.09 mV, and at ss_cold one sample stopped
with a time step of 1.25e-20 s 8.8 ns after the first clock edge. With a grid
of time points every 1 ns over the 25 ns after each clock edge the tt sample
reads 1.91 mV, and all six samples lie within one bisection step (0.0625 mV) of
the same bench at reltol 1e-4. The bench keeps reltol 1e-3 with the grid.

13 Latch bench stopped at a passive crossing
============================================

At ss with bcs passives, 1.14 V and 125 C, the latch bench (gear at reltol
1e-4, 1 ns step limit) stopped with a time step of 1.25e-21 s at 4.69 us, in
phase 1 of clock 7 while the input swung back from 0.2 V. The latch and settle
benches now carry the same time-point grid as the offset bench, and run gear at
reltol 1e-3. Against gear at reltol 1e-4 the latch figures at ff_cold moved by
at most 0.05 ns (non-overlap 4.032 against 4.043 ns, early lead 3.679 against
3.726 ns, decision 0.574 against 0.582 ns), and settling at tt and ss_hot by at
most 0.05 ns (185.31 against 185.28 ns, 138.90 against 138.85 ns). The CPU time
fell from 47 to 60 s to 33 to 36 s for settle and from 50 to 35 s for latch.

14 Phase margin below 60 degrees with ff transistors at 125 C
=============================================================

The crossing runs gave the extracted first-integrator OTA 59.33 degrees at ff,
1.26 V and 125 C and 59.96 degrees at 1.14 V, in the holding state, against
70.7 degrees at tt. The cause was not analysed beyond a sweep of the nulling
resistors (13, 15 and 17 um gave 59.3, 62.4 and 65.4 degrees at 1.26 V). They
are now 15 um long (3.9 kohm), which gives 62.40 and 63.00 degrees there. The price is settling: INT1 at ss_hot went from 180.1 to
185.3 ns and INT2 from 169.1 to 178.7 ns. The case is kept as the row
ota_phase_margin_ff_hot. In the same runs the output-swing sweep of ota_ac
(+-300 uV) was too narrow for the 66 dB of gain at ff and 125 C and voided the
run, so it now sweeps +-1.5 mV.

15 Whole-modulator benches kept collapsing at looser settings
=============================================================

The tone and start-up benches dropped the fallback ladder for one setting
each, and nine settings were tried on the tone deck. Every setting looser than
gear at reltol 1e-4 stopped at some corner with the NaN of a large step into
an internal edge, which ngspice reports on node vcm. The table lists the
attempts.

== ============================================================== ==================================================
No Setting                                                         Result
== ============================================================== ==================================================
1  gear 1e-3, chgtol 1e-13, abstol 1e-10, vntol 1e-5, 1 ns grid    tt stopped at clock 65, at the PH2 rise
2  as 1, grid every 0.5 ns from 8.5 to 19 ns                       tt ran (645.8 CPU s); ff_cold stopped in the ramp
3  gear 1e-3, chgtol 1e-13, 1 ns grid                              ff_cold, ss_cold past 100 clocks, not finished
4  gear 1e-3, chgtol 1e-12, 1 ns grid                              tt stopped at clock 65, at the PH2 rise
5  as 4 with the 0.5 ns window                                     ss_cold stopped in clock 2, ff_cold in clock 177
6  gear 1e-3, chgtol 1e-13, 0.5 ns window                          tt stopped at clock 26, ff_cold in clock 1
7  gear 1e-3, 1 ns grid, extracted OTA                             ss_cold and ff_cold stopped in the supply ramp
8  as 7 with a 1 ns grid through the ramp                          ss_cold stopped at 0.662 us, in the ramp
9  gear 1e-4, no grid                                              every corner ran
== ============================================================== ==================================================

Loosening vntol or abstol doubled the Newton iterations and brought the
collapse forward. Loosening chgtol let large steps land on the strobe. The
grid did not prevent the collapse in the supply ramp once the OTA was the
extracted one. Both benches therefore run gear at reltol 1e-4 with no grid and
no fallback, and a collapse fails the bench. With the extracted OTA that costs
22 to 25 CPU minutes a tone corner against the budget of 8, and 6.4 to 7.9 a
start-up corner against 2, so the run-time budget stays open. Gear at reltol
5e-4 gave the same bits at tt at 20 % less CPU time but was not run at every
corner. Even gear at reltol 1e-4 is not immune: one of three mismatch seeds
of the start-up bench at ss_cold stopped in the supply ramp.
Section 26 takes both decks to two settings in one run.

16 Trim codes never reached the circuit
=======================================

The first trim bench set the five trim bits with one alterparam line. ngspice
takes one parameter a line, so only t0 changed: its code 15 was code 17, and
codes 0 and 31 rang codes 16 and 17. CI never showed it, because every sample
stayed at code 16. The ring now sets one parameter a line and, after each
ring, checks that the supply and all five trim pins sit at the asked levels.
The same bench also ran ngspice threaded, because its deck had no num_threads
line (114 CPU s in 76 s of wall time), and a deck that failed to load left the
session running with no circuit. Both are mended.

17 Resonator ring over its CPU budget
=====================================

A ring took 100 to 420 CPU s through a ladder of settings. It now runs one
setting (gear at reltol 1e-3, chgtol 1e-13, steps of at most 10 ns, a 1 ns
time-point grid over the 24 ns after each clock edge and a 5 ns grid over the
supply ramp) and fits clocks 8 to 15 of a 16-clock ring. Twenty settings were
tried. Fitting from clock 3 was biased by about 0.005 % with mismatch, because
the output common mode settles from the rail over about 10 clocks. Steps of
20 ns in the settling tail moved g at ss_hot by 0.01 %. A 2 ns grid stopped on
the NaN at ff_cold (1.1 ns after the first CLK fall) and a ring without the
ramp grid stopped at ss_cold in the supply ramp. The table lists the error of
g from gear at reltol 1e-4 and the difference of the kept setting from it, both
in % of g.

====== ==== ========== ================
Corner Code gear 1e-4  kept, difference
====== ==== ========== ================
tt     16   -0.03621   +0.0108
tt     17   +0.26339   +0.0120
tt     0    -4.82671   +0.0086
tt     31   +4.45577   +0.0158
ss_hot 16   -0.09359   +0.0004
ss_hot 31   +4.37096   -0.0014
====== ==== ========== ================

At tt that is outside the 0.005 % asked, and a ring costs 25 to 39 CPU s on a
loaded machine against 30. Both stay open in signoff/pending (run_time).

18 Long tone records collapsed at gear 5e-4
===========================================

The four 2,082-clock records of the tone_long bench (tt, -3 dBFS, tone phases
0, 45, 90 and 135 degrees) were first run with gear at reltol 5e-4, which had
finished 258 clocks at tt and ss_hot. All four stopped with 'timestep too
small' and a NaN on the common-mode reference, at 144.1, 173.8, 233.2 and
283.2 us, that is between clocks 260 and 515. A short run that finishes shows
only that its own trajectory misses the NaN. The deck now keeps the tone
bench's setting (gear at reltol 1e-4). The second attempt, at that setting,
ran the four records for 3.0 CPU hours each on a host shared with a sign-off
run and was stopped unfinished so that the sign-off run could end. A third,
from a fresh clone of commit 1072c59 (`make long_tone`, started at 22:24 on 22
December 2026), had run 4.2 CPU hours a record without a result when the
session that started it ended, after a sign-off run had shared its host for
80 minutes. The fourth, `make long_tone` in a fresh clone of commit acacc1e
on an eight-core host with no sign-off run, finished all four records in
5 hours 12 minutes of wall time and 74,577 CPU s, 5.2 CPU hours a record or
9.0 CPU s a clock, nearly twice the 5 CPU s a clock expected from the tone
bench. The host also ran model-bench runs for part of that time, and load
inflates the CPU time of each process on it: in the fresh-clone CI run of
commit c4bb3f9, at a load of about 9 on its eight cores, the tone bench took
9,653 CPU s for four corners against about 6,100 in the run of acacc1e held to
two cores, 1.6 times as much. The records were not rerun on an idle host, so
how much of the 9.0 CPU s a clock is load was not measured. The run ended
inside the bench's 330-minute limit with only 18 minutes to spare, so the
limit is now 480 minutes; a cheaper integration setting for the tone deck
(run_time in signoff/pending) would shorten these records
too. The comparison is in the datasheet, section 6.

19 Block-run noise deck settled in a wrong operating point
==========================================================

The first noise run of OTA1, held in its integrating state, had its noise
source in series with the input gate, and the operating point settled with
the input device in triode and its cascode off. The source now sits between
the gate and the capacitors. Holding the summing nodes at fixed levels then
railed the outputs, so the holds feed the differential output back as the
ota_alone bench does, and the loop-gain injection opens that path too.

20 Planted DAC fault refused by the block runs
==============================================

With the DAC capacitors drawn at twice their size, the block runs stopped
instead of giving a figure: the random DAC pattern walked A to 0.625 V, past
the 0.6 V swing, and the coefficient windows (0.2 to 0.3 for a) would have
refused a_dac = 0.5 anyway. A refusal is no figure for the model to judge. The
pattern now keeps the running sum of D within one step, and the windows are
sanity bounds (0.05 to 1 for a, 0.5 to 8 for b, 0.25 to 4 for g1, 0.9 to 1.01
for p). The faulty copy then gave a_dac = 0.4998 at tt.

21 Idle captures with long runs and a biased notch fit
======================================================

An idle dither spread out to 450 kHz left constant runs of over 1,000 clocks
in the leaky model, and the dither at half its level left runs of 500 to
1,500. The dither is now 0.2 VREF rms confined to 40 to 100 kHz either side of
fs/4, and healthy streams peak at about 230 clocks against the limit of 512.
The idle loop also makes tones and a shoulder within a few hundred hertz of
fs/4 wherever the notch sits, which pulled a plain notch fit 100 to 270 Hz off
the true notch. The search and the fit leave out 400 Hz either side of fs/4,
and the remaining bias of about 15 Hz is carried as a 20 Hz term of the
procedure's error estimate.

22 Tone bench stopped by its wall-time limit
============================================

With four long transistor records, a trim accuracy run and a sign-off run on
one eight-core host (load 13), the tone bench at every corner, and the main
job's tone run at tt, were stopped by the bench's 50-minute limit, which
signoff counts in wall time. The tone run takes about 25 CPU minutes a corner,
so four corners sharing two cores need about 55 minutes. The limit is now 120
minutes, the time that a whole CI run may take on two cores.

23 Dead zone of the leaky loop at small inputs
==============================================

The model's SNDR against input level, with the coefficients and leaks from
the block runs at tt and the trimmed code, read about -25 dB at every level
from -80 to -50 dBFS. The loop had locked into the alternating (fs/2) limit
cycle that a leaky resonator holds at small inputs, and the band held nothing
but rounding, whose ratio the estimator returned as a figure. The estimator
now refuses a record whose in-band power is below 1e-15 of a full-scale tone.
With the production procedure's stop-band dither added to the input the loop
follows the tone down to -80 dBFS, with SNDR above 0 dB down to about
-57 dBFS, but at -3 dBFS the worst record at tt falls from 56.41 to 51.40 dB,
below the 54 dB of the sndr row (datasheet, section 6). The dither is not a
remedy yet, and the dead zone stays open in signoff/pending (dead_zone). The dead zone is a finding of the model alone; no
transistor run at small input was made.

24 Planted DAC fault stopped the model bench
============================================

In the CI run of commit 1c7c81b the faulty copy (DAC capacitors at 0.6 pF)
gave a_dac near 0.5 from its block runs, and the production procedure then
refused every idle capture of that part for a constant run of 1,361 samples.
The model bench stopped on the refusal, and signoff counts a stopped bench as
no catch. A refused part is a result of the procedure, so the bench now keeps
it at mid-code, prints trim_refused and measures its SNDR there, which the
sndr row judges, and the own row trim_refused (at most 0) judges the refusals.
On a copy of commit 3432abc with the fault's patch applied, `signoff sim` of
the model bench at tt printed trim_refused 3, sndr_db 42.01 dB, and 34.37 and
37.95 dB for the low and high parts, misses of the sndr, sndr_low_part,
sndr_high_part and trim_refused rows.

25 Model bench over its CPU budget
==================================

The model bench at tt took 151.0 CPU s against its 120 (signoff sim of the
model bench at tt on the working tree after commit 1072c59, on an eight-core
host that also ran four long transistor records). Timed apart on the same
host, the resonator ring took 57.2 CPU s, the integrator transient 39.7, the
noise run 1.7 and the model about 38: three production trims at 9.4 s and
four SNDR runs at 2.3 s. The loop stepped every clock as a handful of NumPy
operations over a few dozen records, about 44 us a clock, nearly all of it
call overhead. The loop now runs the same equations one record and one clock
at a time, compiled with Numba, in the same floating-point order: its bits
equal the phase-table loop's (tests/test_model.py), and tools/make_trim_cases.py
rewrote the procedure's 13 cases byte for byte. A 64-record idle capture went
from 2.7 to 0.11 CPU s, a production trim to about 2.5 s, and the bench at tt
to 112.3 CPU s on the same host. Away from tt the bench makes the ring and
block runs twice, at 27 C and 1.2 V for the trim and at the corner, and those
transistor runs alone are near 2 x 95 CPU s on that host, above the budget;
the run_time row of signoff/pending carries the figures of the CI run.

On the code of commit acacc1e, `signoff sim` of the model bench at ss_hot took
219.5 CPU s on an eight-core host that also ran four long transistor records:
the rings 53.2 CPU s at 27 C and 58.3 at the corner, the integrator
transients 51.3 and 42.0, and the noise runs and the model the remaining
15. Two more attempts were measured on that bench's own decks at ss, 27 C and
1.2 V, run alone in ngspice on the same host. The counts of time points and
Newton iterations are the firm figures, because the CPU time of one iteration
varied by a quarter between runs on that host.

The first merged the integrator transient into the ring deck. One power-up
drove INT1 and INT2 in their closed loop with random inputs and DAC levels
for seven clocks, while the output common mode settled, and then let the
resonator ring free with D held for ten more. That took 75.2 CPU s (5,940
time points, 19,761 iterations) against 103.6 for the ring (55.4 CPU s, 5,179
points, 17,182 iterations) and the integrator transient (48.2 CPU s, 3,549
points, 11,197 iterations) run apart. Even so the bench away from tt would
need about 2 x 75 CPU s of transistor runs and 15 of model, about 170 against
its 120, and the tone bench's model part about 78 against its 60. The design
plan fits each integrator from a transient of its own, so the merged deck was
not taken in.

The second loosened the ring's integration. A truncation-error tolerance of
20 (trtol, 7 by default) gave 5,077 time points against 5,179, so the
truncation error is not what sets the steps. Without the breakpoint grid the
ring took 2,475 time points, but 13,076 iterations against 17,182 and 44.2
CPU s against 53.4, and g moved by -0.0153 % of g, three times the 0.005 %
asked of a ring setting. The 1 ns grid puts 3,438 of the ring's 5,178 time
points in the 25 ns after the CLK edges, but large steps need more Newton
iterations, so the grid costs about a sixth of the ring's CPU time.

One ring is therefore about 45 to 55 CPU s on these decks, and the model
bench makes two rings and two integrator transients away from tt. Neither
its 2 CPU minutes a corner nor the 1 CPU minute of the tone bench's model part
can be met while a transistor clock of INT1 and INT2 costs about 3 CPU s. Both
stay open in signoff/pending (run_time) with the figures above.

26 Tone and start-up runs at a third above the CPU budget
========================================================

A fresh-clone run of .ci/run on commit acacc1e held to two cores took 184.7
CPU minutes against the 150 of the run-time budget, 102 of them in the four
tone runs and 28 in the four start-up runs, both at gear with reltol 1e-4 for
the whole run (section 15). Both decks now change setting inside one ngspice
run: gear at reltol 1e-4 through the supply ramp and the first four clocks,
then, from 3.4 us (phase 1 of clock 5), reltol 5e-4 with the 1 ns time-point
grid over the 25 ns after each clock edge that the latch, settle and offset
benches use. The change is made by `option reltol=5e-4` while the run is
paused by a stop condition, and takes effect only because the analysis is
the netlist's `.tran` line started by `run`; the stop condition is deleted
before `resume`, since one left standing pauses the run again at once and the
record ends early without an error. Each bench therefore reads its record
only up to its stop time, and fails with "the record ends at ... before its
stop time" when the record is shorter (masbpres/measure.py, require_reach;
tests/test_bench_records.py cuts a tone record at clock 88 and a start-up
record 5 ns short). The start-up deck runs its three cases as three ngspice
runs, one `.tran` line each, and its figures are now read in Python from the
written record, at the same instants as before.

Comparison with gear at reltol 1e-4 at every corner. `signoff sim` of the tone
and start-up benches at tt, ss_hot, ss_cold and ff_cold on the working tree
of this change, beside the same runs on a clone of commit c954a28, whose decks
use gear 1e-4 throughout. Both tone sets ran at once, eight runs on an
eight-core host; each start-up set ran beside four other transistor runs.
ngspice CPU is the bench's CPU time less its model part.

========= ======================== ======================== ================
Corner    tone ngspice CPU s       accepted time points     bits 33 to 256
          (1e-4 / switched)        (1e-4 / switched)
========= ======================== ======================== ================
tt        1,364.4 / 1,001.7 (73 %) 126,668 / 113,817        identical
ss_hot    1,318.3 / 920.9 (70 %)   120,908 / 107,826        identical
ss_cold   1,451.2 / 946.8 (65 %)   131,507 / 110,282        identical
ff_cold   1,402.4 / 1,015.2 (72 %) 130,259 / 115,969        identical
========= ======================== ======================== ================

The tone figures are the same at every corner: tone error 0.0932 dB (tt,
ss_hot, ss_cold) and -0.0670 dB (ff_cold), bin phase -122.01 and -120.26
degrees, no stray transition, and the same count of bits that differ from the
model (23, 35, 5 and 14). Supply power is the same to 0.1 uW (0.5587 against
0.5588 mW at ss_cold). The start-up bench took 300.1, 285.5, 301.1 and 305.0
CPU s against 358.6, 349.1, 368.6 and 358.4 (82 to 85 %), because a quarter of
its 14.2 us runs before the switch. Its 24 common-mode errors moved by at most
0.076 mV: at ss_hot all six read 0.07 mV higher (1.6954 against 1.6243 mV the
largest), elsewhere within 0.06 mV, and the largest of the row is 6.5319 mV at
ss_cold against 6.4851 (limit 10).

Two other settings were run on the same decks in the same way and not taken.

- reltol 7e-4 after the switch: tt stopped with the NaN at 116.4 us (clock
  211); ss_cold finished with two bits (clocks 239 and 241) differing from
  gear 1e-4; ss_hot and ff_cold finished with identical bits.
- reltol 5e-4 after the switch with the KLU solver in place of Sparse: the
  tone bits were identical at every corner, with the same time points. Its
  ngspice CPU (774.8 to 838.5 s) was 15 to 18 % below the Sparse runs of the
  table, which shared the host with the gear 1e-4 runs, and 7 % below a
  Sparse run at 7e-4 beside it a time point (7.19 against 7.75 ms at ss_hot);
  ngspice's rusage put its factor time at 0.33 ms a computed time point, the
  Sparse run at 7e-4 at 0.58. The nominal start-up figures at the four
  corners were within 0.001 mV of Sparse. But of the three ss_cold mismatch
  samples of section 3.3 of doc/corners.rst, sample 2 stopped with the NaN at
  0.667 us, in the supply ramp, and sample 3 at 13.64 us, after the switch,
  where Sparse stopped only sample 3, in the ramp of its second case (below);
  and the third case of sample 1 read 12.20 and 5.53 mV against 12.53 and
  6.33 with Sparse. The kit's own start-up file keeps KLU off, so both decks
  keep Sparse.

Each corner is one trajectory: these runs show that the chosen setting
finishes these eight runs with the figures above, not that it holds at other
switch times, seeds or record lengths. The start-up bench at ss_cold with the
three mismatch samples of doc/corners.rst, section 3.3, was run once with the
chosen setting: samples 1 and 2 finished, and sample 3 finished its power-up
case and stopped with the NaN at 0.765 us in the supply ramp of its second
case (outputs held at VDD), before the switch, where the setting is the same
gear 1e-4 as before. That sample stopped the same way at 0.77 us in the
earlier run.

27 Whole CI run 3.6 CPU minutes over its budget
===============================================

`bash .ci/run` in a fresh clone of commit 07183bf, which brought the two
settings of section 26, with CI=true, an empty HOME and a read-only copy of
the shared documents beside it, held to two cores of an eight-core host with
`taskset -c 0,1` and no other simulation on the host, exited 0 after
4,779 s (79.7 minutes) of wall time. Both configurations ended in SIGNOFF PASS (27 of 27
spec items of masbpres at every corner, both of its faults caught, and the
OTA's layout fault caught), and 312 unit tests passed. Its CPU time over
every process was 152.7 user and 0.9 system minutes, 153.6 CPU minutes
against the 150 of the run-time budget. Because the run was held to two cores, its wall time is
what a 2-core machine would take: about 80 minutes, inside the 120 that CI
has there. The run of commit acacc1e held in the same way took 95 minutes and
184.7 CPU minutes.

The CPU table of the benches of masbpres (CPU s, all runs of a bench):

========== ===== ========= ==================================================
Bench      Runs  CPU s     Against its budget (design plan, section 7)
========== ===== ========= ==================================================
tone       4     4,202.6   998.2 to 1,112.7 a corner against 480; model part
                           42.6 to 56.0 against 60
startup    4     1,404.6   320.6 to 367.8 a corner against 120
trim       24    1,291.3   longest run 85.1, several rings a run
offset     12    395.6     longest 35.7 against 60
trim_step  4     367.8     7 rings at tt (201.2), 2 elsewhere (51.7 to 62.1)
model      4     361.3     60.8 to 104.2 a corner against 120
ota_ac     6     212.4     longest 37.6 against 60
settle     4     147.2     longest 41.5 against 60
latch      4     113.0     longest 29.0 against 60
all              8,495.7   141.6 CPU minutes
========== ===== ========= ==================================================

The rings of the model bench took 26.0 to 30.8 CPU s against 30 each. The
remaining 12 CPU minutes of the run were spent outside the bench runs of the
table: in the copies of the planted faults (404 s of wall time), the gm/ID
tables, the layout and its extraction, the OTA configuration and the unit
tests, which were not timed apart. Against the run of acacc1e the tone runs
fell from about 102 to 70.0 CPU minutes and the start-up runs from about 28
to 23.4. The model bench, its rings and the tone
bench's model part, which the run_time row of signoff/pending gave as over
their budgets from runs on a loaded eight-core host, are within them here,
except one ring at 30.8 CPU s.

The whole run is still 3.6 CPU minutes over its budget. The two looser
settings of section 26 were the attempts at the tone and start-up decks that
followed the one taken (reltol 7e-4 stopped at tt; KLU stopped two mismatch
samples of the start-up bench); the first attempts at one looser setting for
a whole run are in section 15. The run_time row of signoff/pending carries
these figures.

28 Mixer FIR twice its needed size
==================================

The first cut of the mixer's FIR had a multiplier and an 11-way operand
multiplexer for each rail, and it widened both operands of each product to
the 37-bit accumulator before multiplying. The stock flow gave 8,293 cells
after synthesis (107,248 um2, of which 35,223 um2 sequential) and took 21.9
CPU minutes with the detailed router dominating, against a run-time budget
that the whole CI run already exceeds. The FIR now has one 16 x 17-bit
multiplier that sums I and then Q in 22 of the 32 clocks between CIC words,
each history turns once while its rail is summed so that word 0 always holds
the operand, and the accumulator is the 33-bit product width. That gave 5,752
cells after synthesis, and with the core at 30 % utilisation the flow and
its timing took 9.4 CPU minutes held to two cores. VALID moved from edge
64 k + 75 to 64 k + 86, which the model states and the logic bench checks.
The flow is still the largest new share of the run-time budget (section 27,
signoff/pending, run_time).

In the fresh-clone CI run of commit d64e81f on an eight-core host the flow
ran with eight threads and took 1,137.5 CPU s, twice its figure held to two
cores, with the same routed design and slack. That run took 28.3 minutes and
177.3 CPU minutes for every process. It was not held to two cores, so the
budget's two-core figure for this commit is not measured; the run of commit
07183bf (153.6 CPU minutes) and the flow's 564 s put it near 163 CPU
minutes. Holding the flow to two threads on larger hosts was not tried.
