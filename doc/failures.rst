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

