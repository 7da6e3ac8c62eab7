.. ----------------------------------------------------------------------------
.. corners.rst  corners, crossings and mismatch of the design
.. ----------------------------------------------------------------------------

=====================================
masbpres corners, crossings, mismatch
=====================================

1 Corners
=========

The sign-off run judges every row at the four corners below. Each bench runs
the extracted first-integrator OTA (capacitance only, parallel fingers merged
by layout/fingers.py) and every other block from its schematic with estimated
wiring.

======== ======= ====== ====== ============ ==========================================
Corner   Process VDD    Temp   Passives     Binds
======== ======= ====== ====== ============ ==========================================
tt       tt      1.20 V 27 C   typical      power, tone at typical, trim bit weights
ss_hot   ss      1.14 V 125 C  wcs          OTA gain, settling
ss_cold  ss      1.14 V -40 C  wcs          headroom, switches, quantizer offset
ff_cold  ff      1.26 V -40 C  bcs          non-overlap, early lead
======== ======= ====== ====== ============ ==========================================

One crossing is judged in CI too: the row ota_phase_margin_ff_hot runs ota_ac
with ff transistors and bcs passives at 125 C and at 1.14 V and 1.26 V,
because it gave the lowest phase margin of all runs (section 2).

2 Crossings
===========

The crossings that the four corners leave out were run once, outside CI, with
each block's shortest bench: latch (clkgen and quant), ota_ac (bias and the
OTA), settle (int1, int2 and the switches), trim_step (the trim of CG) and
startup (the CMFB of both OTAs in the whole modulator). `make crossings`
repeats the runs and writes the table of section 2.2.

2.1 Crossing corners
--------------------

The crossings are defined in benches/crossings.toml as listed below.

=========== ======= ====== ====== ========
Crossing    Process VDD    Temp   Passives
=========== ======= ====== ====== ========
ff_hot_low  ff      1.14 V 125 C  bcs
ff_hot_high ff      1.26 V 125 C  bcs
ss_hot_bcs  ss      1.14 V 125 C  bcs
ff_cold_wcs ff      1.26 V -40 C  wcs
=========== ======= ====== ====== ========

2.2 Figures
-----------

The table below is the output of `make crossings`, run on the design as
committed with this document. Every figure is from the extracted OTA and the
schematics of the other blocks, and each cell is the worst value of the row at
that crossing. The bit-weight row of trim_step is judged at tt alone, so it has
no crossing figure.

.. include:: crossings_table.rst

2.3 What failed and was mended
------------------------------

The first crossing runs found two faults, both described in doc/failures.rst
(sections 13 and 14). The latch bench stopped on a collapsed time step at
ss_hot_bcs, which the time-point grid of every transient bench now prevents.
The first-integrator OTA had 59.33 and 59.96 degrees of phase margin with ff
transistors at 125 C. Its nulling resistors were lengthened from 13 to 15 um,
and the case is kept as the row ota_phase_margin_ff_hot.

The OTA gain with ff transistors at 125 C is 66.0 dB, above the 55 dB limit but
below the 70 dB that the plan holds at every corner for the drift of g. The
trim bench was therefore run at those two crossings (section 2.4).

2.4 Trim at the hot ff crossings
--------------------------------

The trim bench was run once on nominal devices at ff_hot_low and ff_hot_high
(`signoff sim benches/crossings.toml trim --samples 0`). The code found at
27 C and 1.2 V was 16 in both, and with it held, g was off by -0.182 % at
1.14 V and -0.175 % at 1.26 V, inside the +-0.2 % of the row with 0.018 % to
spare. Worked by hand, the fall of the OTA gain from about 81 dB (ff_cold) to
66 dB at 125 C moves g by the change of -4/A, about -0.16 %, which accounts for
most of that error. With mismatch samples at ff_hot_low (ff, 1.14 V, 125 C,
bcs), g after trim fails the +-0.2 % limit, since each sample's own offset of
g adds to that error (at ss_hot the six samples of the CI run spread g by
about 0.1 %). No design change for it is built yet, and the case stands in
signoff/pending (g_trimmed_ff_hot).

2.5 Model at the hot ff crossings
---------------------------------

The leaks of both integrators are largest with ff transistors at 125 C, where
the OTA gain is lowest, so the model bench was run once at ff_hot_low and
ff_hot_high (`signoff sim benches/crossings.toml model`, code of commit
209f7bb, extracted OTA, nominal devices). The table below gives what it
printed. Every figure is from the model, with its coefficients from the
bench's block runs at 27 C and 1.2 V and at the crossing.

=========== ======== ======== ========== ==== ======== =============== ===============
Crossing    1 - p1   1 - p2   g error    Code SNDR     -4.2 % part     +4.2 % part
                              at code 16      (dB)     code, SNDR (dB) code, SNDR (dB)
=========== ======== ======== ========== ==== ======== =============== ===============
ff_hot_low  7.9e-4   9.7e-4   -0.182 %   16   56.40    31, 56.66       3, 56.69
ff_hot_high 7.4e-4   9.1e-4   -0.175 %   16   57.06    31, 56.47       3, 56.72
=========== ======== ======== ========== ==== ======== =============== ===============

The leaks are three to four and a half times those at ss_hot (1.8e-4 and
3.2e-4), yet the SNDR stays near the 56.41 dB to 56.73 dB of the four corners
and above the 54 dB of the sndr row. No part was refused by the production procedure. The
bench took 218.8 and 223.2 CPU s.

3 Mismatch
==========

3.1 Quantizer offset
--------------------

The quantizer's input-referred offset is found by bisection to 0.0625 mV with
six fixed seeds (row quant_offset, reported without a limit). The figures of
the sign-off run are in the README. A run of the offset bench made while
designing gave the values below (mV).

======== ===== ===== ===== ===== ===== =====
Corner   1     2     3     4     5     6
======== ===== ===== ===== ===== ===== =====
tt       1.91  -3.09 2.41  -7.34 -1.66 3.47
ss_cold  2.09  -3.03 2.72  -6.53 -1.84 3.53
======== ===== ===== ===== ===== ===== =====

The offset does not bind. A DC offset at the quantizer input is shaped by the
noise transfer function, which is 2 at DC and 0 at fs/4, so it moves the loop's
mean and not the band around 455 kHz. It also shifts the swing of B by the same
few millivolts, against 100 mV of linear swing left at 0 dBFS at ss_cold.

3.2 OTA offsets
---------------

The OTA input offsets enter each integrator as a constant charge each clock.
Inside the loop they appear as a DC offset of A and B, which the resonator
passes to DC and the notch at fs/4 leaves out of band. The ring fit of the trim
bench takes a constant term, so g after trim is measured with the offsets of
each sample in place. The trim bench's six samples at each corner include them.

3.3 CMFB level
--------------

Mismatch moves the level at which the CMFB holds each output common mode,
through the input pair of the first-stage CM amplifier and the vref1 replica.
The start-up bench was run once outside CI at ss_cold with three mismatch seeds
(extracted OTA, gear at reltol 1e-4). The output common-mode errors at the end
of clock 24, for OTA1 and OTA2 in the three cases (power-up, release from VDD,
release from VSS), are listed below (mV).

========== ==================== ==================
Run        OTA1                 OTA2
========== ==================== ==================
nominal    5.82, 4.76, 5.94     5.05, 6.49, 4.50
seed 1     11.92, 11.89, 12.52  6.97, 6.07, 6.31
seed 2     7.56, 8.26, 8.02     2.82, 2.41, 2.50
seed 3     0.43 (power-up)      11.43 (power-up)
========== ==================== ==================

The error of each OTA is nearly the same in all three cases of a seed, so it is
a static offset of the common mode and not a slow start-up. It takes at most
13 mV of the 100 mV of swing margin at ss_cold, so the conversion is not
affected. The row cmfb_startup (at most 10 mV at clock 24) is judged on nominal
devices, as locked, and two of the three seeds exceed it by their static offset
alone. Seed 3 stopped after its first case with a collapsed time step at
0.77 us, in the supply ramp, at gear reltol 1e-4 (doc/failures.rst, section 15).

The same three seeds were run once more at ss_cold with the start-up bench's
present setting, gear at reltol 1e-4 up to 3.4 us and reltol 5e-4 with a
time-point grid after it, each case its own ngspice run (`signoff sim` with
three samples, on the working tree of the change that brought that setting;
doc/failures.rst, section 26). Seed 1 read 11.93, 11.89, 12.53 mV for OTA1
and 6.98, 6.08, 6.33 for OTA2, seed 2 read 7.62, 8.34, 8.09 and 2.90, 2.52,
2.61, within 0.11 mV of the table. Seed 3 finished its power-up case (0.41 and
11.40 mV) and stopped with the same collapse at 0.765 us in the supply ramp
of its second case, outputs held at VDD, where the setting is still gear at
reltol 1e-4. The bench at this sample finishes under neither setting, nor
with the KLU solver (doc/failures.rst, section 26); no other setting was
tried on it.

4 Trim pins swapped
===================

The trim-step bench was run once outside CI at tt with TRIM2 and TRIM3 swapped
in the port list of a copy of int1 (the product is unchanged). It read
bit_error_pct = 99.72 (bit 2 at +99.7 % and bit 3 at -50.0 % of their nominal
weights), so the row trim_bit_weight fails, while the span stayed at 9.29 %.
The unit tests of masbpres/trim_weights.py show the same for every one of the
ten swaps of two pins.
