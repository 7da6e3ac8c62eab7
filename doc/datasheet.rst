.. ----------------------------------------------------------------------------
.. datasheet.rst  masbpres datasheet
.. ----------------------------------------------------------------------------

=================================================================
masbpres: second-order bandpass delta-sigma modulator, IHP SG13G2
=================================================================

1 Design
========

masbpres is a fully differential second-order switched-capacitor bandpass
delta-sigma modulator, delivered as a hard macro on IHP SG13G2 for the
intermediate frequency of an automotive AM receiver. It converts a 455 kHz
carrier with 10 kHz of bandwidth into a 1-bit stream at fs = 1.82 MHz and
places its noise notch at fs/4. The loop filter is an LDI resonator of a
delaying integrator (INT1) and a non-delaying one (INT2), each built around a
two-stage folded-cascode OTA with switched-capacitor CMFB, closed by a clocked
preamp and latch quantizer. The resonator coefficient g = 2 is set by the
feedback capacitor CG, which carries a 5-bit binary cap_cmim trim in steps of
0.3 % of g (869 Hz of notch), so that the notch can be centred on the carrier
in production. Code 16 is nominal.

The block diagram is shown below.

::

               TRIM[4:0]
                  |
    INP/INN --[CIN]--+--> INT1 (OTA1, CI1) --A--[CAB]--> INT2 (OTA2, CI2) --B--+--> QUANT --D--> DOUT
    VREFP/N --[CDAC]-+          ^                                              |
                     +---[CG, trimmed]-----------------------------------------+
                     ^                                                         |
                     +------------------ D (DAC select) -----------------------+
    CLK --> CLKGEN --> PH1, PH1E, PH2, PH2E and complements
    IBIAS --> BIAS --> OTA1, OTA2, preamp

The loop follows the phase table of the design plan, with a = CIN/CI1 =
CDAC/CI1 = 0.25, g1 = CG/CI1 = 1 and b = CAB/CI2 = 2:

::

    B[n] = B[n-1] + b A[n-1]
    A[n] = A[n-1] + a (D[n-1] VREF - U[n]) - g1 B[n]
    D[n] = sign(B[n])

2 Pins
======

The pins of the macro are listed below.

============== ========= ===========================================================
Pin            Direction Function
============== ========= ===========================================================
VDD, VSS       supply    1.14 V to 1.26 V
INP, INN       input     differential input, common mode 0.6 V, full scale (0 dBFS)
                         is a differential amplitude of VREF = 0.5 V
VREFP, VREFN   input     DAC references, 0.85 V and 0.35 V
VCM            input     left-plate reset and output common mode of both OTAs, 0.6 V
VCMI           input     right-plate reset and input common mode of both OTAs, 0.35 V
IBIAS          input     bias current, 10 uA into the pin
CLK            input     1.82 MHz clock, phase 1 starts at its rising edge
TRIM4 to TRIM0 input     static trim code, 16 is nominal, each code raises g by 0.3 %
DOUT           output    bitstream, 1 when the second-integrator output is positive
============== ========= ===========================================================

3 Operating conditions
======================

Every figure of this datasheet was simulated with the macro driven through the
source impedances below, which a system using it must not exceed.

========================== ===================================================
Condition                  Value
========================== ===================================================
Supply                     1.14 V to 1.26 V
Temperature                -40 C to 125 C
Sampling clock             1.82 MHz, through 100 ohm with 2 ns edges
Input source               1 kohm a side
References VREFP, VREFN,   20 ohm each
VCM, VCMI
Bias current               10 uA from a source of at least 1 Mohm
Trim code                  static, set before conversion starts
========================== ===================================================

The corners of the sign-off run are tt (1.20 V, 27 C), ss_hot (ss, 1.14 V,
125 C, worst-case passives), ss_cold (ss, 1.14 V, -40 C, worst-case passives)
and ff_cold (ff, 1.26 V, -40 C, best-case passives). doc/corners.rst gives
the crossings run outside CI and the mismatch runs.

4 Results
=========

The table below holds every row of the sign-off configuration
signoff/masbpres.toml, the specification's and the project's own, as the
sign-off run that `bash .ci/run` made in a fresh clone of commit d64e81f on
24 December 2026 judged them at the corners of section 3. It is spec/table.md
of that run with the row's name and the source of its figure added by
tools/results_table.py. "Transistors, extracted OTA" means that the
first-integrator OTA was simulated from its extracted layout (capacitance
only) and every other block from its schematic with estimated wiring.
"Schematic" means that no drawn block takes part. "Model" means the
behavioural model with its coefficients from block runs on transistors at the
same corner. The mixer's rows (section 13) come from its RTL in Icarus, from
its committed taps, or from its routed layout. Where gives the corner (and
mismatch sample) of the worst figure.

.. include:: results_table.rst

Every row above was met at every corner in that run, and both
signoff/masbpres.toml and signoff/ota.toml ended in SIGNOFF PASS (zero DRC
errors, an LVS match, 6,491.6 um2 of layout, and the ota_alone gain row at
75.675 dB, ss_hot, on the extracted layout). The planted faults were caught:
the DAC capacitors and the Miller capacitors, the mixer's Q-rotation slip and
the open track ends of the OTA layout. The rows and parts that are not met
stand in signoff/pending.

5 SNDR before and after trim
============================

The model bench takes the coefficients of the model from block runs on
transistors (the extracted OTA and the schematics of the other blocks) twice:
at 27 C and 1.2 V, where the production procedure runs on the model's
dithered idle captures and returns the code, and at the corner, where the
code is held and the in-band SNDR is measured. The integrator runs give a_in,
a_dac, b and the leaks p1 and p2 from short transients, the resonator free
ring gives g, and the noise is the estimate of section 12. The estimator is
fixed: 65,536 clocks after 4,096, a coherent tone at bin 16445 (456.69 kHz)
and -3 dBFS, a 4-term Blackman-Harris window, 4 bins on either side of the
tone left out, noise and distortion summed over 450 kHz to 460 kHz, and the
worst of 8 records with tone phases k pi/4 and noise seeds 1 to 8.

The table below gives, at every corner, the code that the procedure returned,
the error of g at the corner with that code, the SNDR after trim and at code
16, and the same for two model parts whose g is 4.2 % low and 4.2 % high at
27 C. Every figure is from the model. The figures are from the model bench of the sign-off run that `bash .ci/run` made in a fresh clone of commit d64e81f on 24 December 2026, the same as those of the run of commit 1c7c81b, and tools/sndr_table.py wrote the table from it.

.. include:: sndr_table.rst

The nominal part is only a few hundredths of a percent off at 27 C, so the
procedure keeps code 16 and SNDR after trim equals SNDR at code 16 at every
corner. The two shifted parts show the trim at work: their codes (31 and 3)
bring g back within 0.14 % of nominal at every corner and their SNDR
within 0.4 dB of the nominal part's. Without trim such a part would sit
4.2 % off, where the noiseless model with otherwise ideal coefficients gives
44.6 dB (g 4.2 % low) and 44.8 dB (g 4.2 % high).

The model with ideal coefficients (a = 0.25, b = 2, g = 2, no leak, no
offset, no noise) gives 56.93 dB at -3 dBFS, the worst of the same 8 records
(tests/test_model.py).

6 SNDR against input level and spectrum
=======================================

The plots below are from the model at tt with the coefficients of the model
bench's block runs at tt and the trimmed code 16 (tools/plot_model.py on the
model-bench folder of the sign-off run that `bash .ci/run` made in a fresh clone of commit 1c7c81b on 22 December 2026). SNDR is the worst of the estimator's 8
records at each level, with the input alone and with the production
procedure's stop-band dither added (0.2 VREF rms, 40 kHz to 100 kHz on either
side of fs/4). The spectrum is record 1 at -3 dBFS.

With the input alone the worst record peaks at 53.95 dB at -5 dBFS in the
sweep's 5 dB steps (56.41 dB at the -3 dBFS of the sndr row) and falls about
1.35 dB for every dB below that, to -0.2 dB at -45 dBFS. Below about -50 dBFS
the leaky loop locks into the alternating (fs/2) limit cycle and the band
holds nothing, neither signal nor noise, which the estimator refuses as a
record with nothing in band (crosses in the plot). The stop-band dither
breaks that cycle, and with it the SNDR stays above 0 dB down to about
-57 dBFS (1.42 dB at -55 dBFS, -3.76 dB at -60 dBFS). It costs 1.4 dB at
-5 dBFS and 5.0 dB at -3 dBFS, where the worst record falls to 51.40 dB, below
the 54 dB of the sndr row (51.69 dB at ss_hot and 50.75 dB at the ff_hot_low
crossing). That dither is therefore no remedy in normal operation, and a
dither that breaks the cycle and keeps 54 dB at -3 dBFS is not designed yet
(signoff/pending, dead_zone). The dead zone is a figure of the model alone,
and no transistor run at small input was made. The figures of this paragraph
were computed with tools/plot_model.py's level sweep on the model-bench
folders of `signoff sim` at tt and ss_hot and at the ff_hot_low crossing, on
the code of commit 209f7bb. That tt run gave the same trim codes and SNDR
figures as the plotted run.

.. image:: sndr_level.png

.. image:: model_spectrum.png

The model was compared with 8,192 transistor clocks at tt and -3 dBFS by
`make long_tone` in a fresh clone of commit acacc1e (23 December 2026): four
records of 2,048 clocks (clocks 33 to 2,080 after power-up) with tone phases 0,
45, 90 and 135 degrees at bin 514 (456.8 kHz), transistors with the extracted
OTA, against the model on the same stimulus with the coefficients of the
model bench's block runs at tt. Both sides are noiseless, because ngspice's
devices are silent in transient. tools/long_compare.py pools the four
records on the noise and distortion bins of the band, with 4 bins on either
side of the tone left out, and on a wider band of 440 kHz to 470 kHz. The
table below gives what it printed.

============================= ============ ============ ======== ===========
Band                          Noise bins   Transistors  Model    Model less
                              (4 records)  (dB)         (dB)     transistors
============================= ============ ============ ======== ===========
450 kHz to 460 kHz            12           59.62        60.86    +1.24 dB
440 kHz to 470 kHz            96           44.02        44.53    +0.52 dB
============================= ============ ============ ======== ===========

The tone bin of each record agrees within 0.005 dB, and 132 to 438 of each
record's 2,048 bits differ between model and transistors, the first at clock
33 to 76. Twelve noise bins scatter by about 1 dB, and single records spread
from 58.7 dB to 60.6 dB on transistors and from 57.3 dB to 70.6 dB on the
model, so the in-band figures agree within their scatter, and over the 96
bins of the wider band the model is 0.5 dB optimistic. Taken at face value,
the 1.24 dB would bring the sndr row's 56.41 dB at tt to about 55.2 dB,
still above its 54 dB limit and below the 56 dB stretch figure. In CI the
model is held against the transistors on the 455 kHz bin, its phase and the
bits of the 224-clock tone record (rows model_agreement, model_phase and
model_bits). The long records took 5.2 CPU hours each (doc/failures.rst,
section 18).

7 Trim
======

The plot below gives the error of g from the resonator free ring on
transistors against the trim code, from the trim_step bench of the sign-off run that `bash .ci/run` made in a fresh clone of commit 1c7c81b on 22 December 2026:
codes 16, 17, 18, 20 and 24 at tt, which set each bit alone on top of
mid-code, and codes 0 and 31 at every corner. The rows trim_bit_weight and
trim_span of the results table hold each bit's weight within 10 % of its 2^i
steps of 0.3 % of g and the span from code 0 to 31 within 9.0 % to 9.6 %.
After trim the error of g stays within 0.2 % at the four corners of section 3
and every mismatch sample (row g_trimmed). With mismatch samples at ff, 125 C
and 1.14 V with best-case passives (the crossing ff_hot_low of "masbpres
corners, crossings, mismatch", section 2.4), g after trim fails the +-0.2 %
limit; nominal devices there give -0.182 %. The case stands in
signoff/pending (g_trimmed_ff_hot).

.. image:: g_code.png

8 Production trim procedure
===========================

The trim code is found in production at 27 C and 1.2 V from the idle
bitstream and then held over temperature and supply. The tester applies a
dither at the input, captures DOUT at a known code (16 on a first pass), and
runs masbpres/production_trim.py on the captures:

::

    python -m masbpres.production_trim CAPTURE [CAPTURE ...] --code N

A capture is exactly 65,536 samples of 0 and 1, written 64 a line, plain or
gzipped. The dither must leave a stop band over the trim's reach and its
skirts, so that it never fills the notch. The one used on the model is
Gaussian, 0.2 VREF rms, confined to 40 kHz to 100 kHz on either side of fs/4,
so nothing of it falls within 40 kHz of fs/4, against a reach of 26.9 kHz
(31 steps of 869 Hz) and a fit that reads 2 kHz on either side of the notch.

The procedure averages the spectra of the captures (Welch, 4-term
Blackman-Harris), fits a quadratic to the notch by reweighted least squares
within 2 kHz of its deepest point, and leaves out 400 Hz on either side of
fs/4, where the idle loop makes tones of its own. It accepts a notch offset
from -(31 - N) to +N steps of 869 Hz at capture code N, since a higher code
raises the notch, and returns N less round(offset / 869 Hz). Its error
estimate is three jackknife standard errors over the captures plus 20 Hz for
the fit bias seen on model parts. It needs this estimate within 0.025 % of g
(72.4 Hz of notch), so that estimate and drift together stay within the
0.05 % that the trim bench holds, and takes 64 captures and then more, up to
256 at a code. In trim() a second set of captures at the new code confirms it:
a notch within half a step of fs/4 is accepted, one between half a step and
1.5 steps moves the code by one toward it, and one farther away is refused.

The procedure refuses, with exit status 1 and a message, the cases below. It
exits with status 3 when the captures are valid but too few to reach 0.025 %,
and says how many more are needed. It never clamps a code.

========================================== =====================================================
Case                                       Refusal
========================================== =====================================================
Capture code outside 0 to 31               code named in the message
Stream not exactly 65,536 samples          truncated, over-long or a missing line
Character other than 0 and 1               garbled stream
Constant run or alternating run over 512   stuck or parked loop (healthy streams stay below 250)
Notch offset outside -(31 - N) to +N steps result would need a code outside 0 to 31
No notch 20 dB below its surroundings      no shaped noise near fs/4
Confirm farther than 1.5 steps from fs/4   the trim did not move the notch as predicted
========================================== =====================================================

The procedure's tests (tests/test_production_trim.py) run the command and
trim() on 13 cases written to tests/cases/trim/ by tools/make_trim_cases.py
from the model with fixed seeds: notch offsets of +8.2 and -9.8 steps, both
ends of the accepted range (code 8 giving 0 and code 21 giving 31), one step
beyond each end (refused), a leaky part 0.3 steps above fs/4, too few
captures of a noisy part (status 3), and truncated, stuck and garbled streams
and one with a missing line. Every case passes, and none is listed as a miss.

The accuracy below was printed by `make trim_accuracy` (tools/trim_accuracy.py)
on the code of commit 1d53ed6. It trims 48 model parts captured at code 16
and 27 C, with g errors spread evenly over -4.4 % to +4.4 %, leaks up to
6e-4, a, b and g mismatch up to 3 %, quantizer offsets up to 10 mV and
1.25 mV rms of input-referred noise a sample, kT/C and OTA1 noise together.
That is above the 0.93 to 1.20 mV that the model bench's block runs gave at
the four corners (CI run of commit 1c7c81b), and above the 0.58 mV of kT/C noise alone with which an
earlier run (code of commit 07044fe) gave 0.0103 % worst and 0.0039 % rms
with 128 captures a part. It compares the estimate of g at the capture code
with the model's true g.

================================================ ===========
Figure                                           Value
================================================ ===========
Worst error of the estimate of g                 0.0143 % of g
Rms error of the estimate of g                   0.0059 % of g
Captures a part (first estimate and confirm)     195.1 mean, 289 worst
Worst error of g after trim, at 27 C             0.147 % of g
Parts refused                                    0 of 48
CPU time a part                                  3.2 s mean, 4.5 s worst
================================================ ===========

The worst error is within the 0.025 % that the trim bench assumes when it
rings every code that such an estimate could return.

9 Signal transfer and latency
=============================

DOUT changes just after the rising edge of PH2 and holds through the next
phase 1. The bit decided in clock n + 1 is the first to carry the input that
CIN sampled at the end of phase 1 of clock n, so the signal transfer is -z^-1
from the sampling instant, one clock (549.5 ns) of latency. The specification
writes STF = -z^-2, which counts from the instant at which the DAC level that
the input is compared with was decided. The tone bench holds the phase of the
455 kHz bin against the ideal loop with this latency (row tone_phase).

10 Power and area
=================

The macro draws 0.6117 mW from the 1.2 V supply while it converts the tone at tt
(row power, limit 1 mW), measured over clocks 33 to 256 of the tone run on
transistors with the extracted OTA. Only the first-integrator OTA with its
CMFB is drawn so far: 78.2 um x 83.0 um (6,491.6 um2 of layout) inside its
80 um x 90 um budget, DRC-clean and LVS-matched (signoff run of
signoff/ota.toml in the sign-off run that `bash .ci/run` made in a fresh clone of commit 1c7c81b on 22 December 2026). The area of the whole macro is not known until
the other blocks are drawn. The picture below is the OTA layout
(tools/plot_layout.py).

.. image:: ota_layout.png

11 First-integrator OTA, schematic and extracted layout
=======================================================

The first-integrator OTA is the one block drawn so far, and every bench of the
sign-off run simulates its extraction (capacitance only, parallel fingers
merged into copies). The table below sets the OTA's rows on the schematic,
with estimated wiring, beside the same rows on the extracted layout, at the
corner where each is worst and at tt. The schematic figures were printed by
`make schematic_ota` (benches/schematic.toml) with the circuits of commit
52a9abd, which the later commits leave unchanged, and the extracted figures
by the sign-off run that `bash .ci/run` made in a fresh clone of commit 1c7c81b on 22 December 2026.

============================== ============ ============ ============ ============ =====
Row (worst corner)             Schematic tt Extracted tt Schematic,   Extracted,   Limit
                                                         worst        worst
============================== ============ ============ ============ ============ =====
ota_gain (dB, ss_hot)          79.23        79.23        75.69        75.69        55
ota_phase_margin (deg, ss_hot) 77.14        74.78        74.18        72.04        60
int2_phase_margin (deg)        88.23        87.15        87.42        86.37        60
cm_phase_margin (deg)          83.10        83.05        80.62        80.52        60
ota_settling (ns, ss_hot)      141.07       139.98       186.85       185.31       200
int2_settling (ns, ss_hot)     142.11       138.90       183.61       178.81       200
============================== ============ ============ ============ ============ =====

The drawn OTA alone, with its CMFB, held in one phase state and loaded by its
integrator capacitors, gives 75.675 dB of DC gain at ss_hot on the extracted
layout (row of signoff/ota.toml).

12 Noise
========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise of the model is an estimate. It is the kT/C noise of
CIN, CDAC and CG, referred to the input (4 kT/C a capacitor and cycle,
differential), added in power to the white input-referred density of OTA1
from a .noise run of OTA1 held in its integrating state, taken over a noise
bandwidth of pi/2 times the unity-gain frequency of that loop and referred to
the input through the capacitor ratio. The model adds it to the input as one
Gaussian sample a clock. The table below gives its parts at each corner, from
the model bench's block runs at the corner in the sign-off run that `bash .ci/run` made in a fresh clone of commit 1c7c81b on 22 December 2026, and the in-band SNR
that this noise alone would allow at -3 dBFS (10 kHz of the 910 kHz of the
first Nyquist zone).

======= ========= ====================== ================ ========= ========== ================
Corner  kT/C (mV) OTA1 density (nV/rtHz) Unity gain (MHz) OTA1 (mV) Total (mV) SNR in band (dB)
======= ========= ====================== ================ ========= ========== ================
tt      0.576     24.2                   9.07             0.913     1.079      66.9
ss_hot  0.663     31.5                   6.45             1.002     1.202      66.0
ss_cold 0.507     19.9                   9.86             0.783     0.933      68.1
ff_cold 0.507     19.4                   12.33            0.855     0.994      67.6
======= ========= ====================== ================ ========= ========== ================

Thermal noise is therefore 9 to 12 dB below the shaped quantization noise at
-3 dBFS, and the SNDR is set by the loop. The noiseless ideal model gives
56.93 dB and the noisy model with block-run coefficients 56.4 dB to 56.7 dB.

The estimate is incomplete. It refers OTA1's noise to the input through
(CIN + CDAC + CG + CI1)/CIN = 10, where the charge kept on CI1 gives
(CIN + CDAC + CG)/CIN = 6, and it leaves out the kT/C noise of CAB, OTA1's
noise in its holding phase, which CAB samples, and OTA2's noise, each of
which reaches the input through its own transfer. A corrected estimate with a
term for every source is not built yet and stands in signoff/pending
(noise_estimate).

13 Decimating mixer to baseband
===============================

The mixer ddc is a separate digital block that brings DOUT to complex
baseband. It runs on CLK, the modulator's own clock, rotates the bitstream by
fs/4 so that the 455 kHz carrier lands at 0 Hz, and decimates each rail by 64
through a third-order CIC and a droop-compensating FIR. It is synthesisable
SystemVerilog (rtl/, one module a file), placed and routed by the kit's stock
OpenROAD flow (flow/ddc/, run by benches/ddc_flow.py).

The block diagram is shown below.

::

    DIN --> ROTATE (fs/4) --I--> CIC3 /32 --+--> FIR /2, one shared multiplier --> I_OUT[15:0]
                          --Q--> CIC3 /32 --+                                   --> Q_OUT[15:0], VALID
    CLK, RST_N (asynchronous assert, synchronous release) to every register

13.1 Ports
----------

The ports of the mixer are listed below.

======= ===== ========= ========================================================
Port    Width Direction Function
======= ===== ========= ========================================================
CLK     1     input     the modulator's clock, 1.82 MHz; every register takes the
                        rising edge
RST_N   1     input     reset, active low, asserted asynchronously and released
                        through a two-register synchroniser
DIN     1     input     DOUT of the modulator, taken at each rising edge of CLK
I_OUT   16    output    in-phase word, two's complement, at fs/64 = 28.4375 kHz
Q_OUT   16    output    quadrature word, two's complement, at fs/64
VALID   1     output    high for one clock with each new pair of words
======= ===== ========= ========================================================

13.2 Operation
--------------

Sample n is DIN at the n-th rising edge of CLK after the synchroniser lets the
mixer run, which is the third rising edge after RST_N rises. With d[n] = +1
for a 1 and -1 for a 0, the rotation gives I[n] = d[n] (1, 0, -1, 0) and
Q[n] = d[n] (0, -1, 0, 1) for n mod 4 = 0 to 3, a multiplication by
exp(-j pi n / 2), so a tone above the carrier gives a positive frequency at
baseband. One 5-bit counter, started by the same release as the CIC, gives
the rotation phase and the decimation instants, so I and Q are decimated at
the same instants.

Each rail passes a third-order CIC with R = 32 and M = 1. Its registers are
17 bits wide (2 + 3 log2 32) and wrap around, which is exact because every
CIC word lies within 17 bits. The FIR is symmetric with 11 integer taps that
sum to 2^14, so its DC gain is one. It decimates by 2 and is computed
serially: after every second CIC word one multiplier sums the 11 taps of I
and then the 11 taps of Q, a tap a clock, in 22 of the 32 clocks before the
next CIC word. Words are rounded to 16 bits. A full-scale tone (0 dBFS at the
modulator's input) gives a magnitude of I + jQ of 16,384, and no bitstream can give a word
beyond 21,125, so the words never wrap (row ddc_output_range).

The taps are written by tools/ddc_taps.py, a weighted least-squares fit of
the inverse of the CIC response over the band and of zero over the band that folds onto it, into
rtl/ddc_taps.svh and masbpres/model/ddc_taps.json, which also holds the
response below. The taps are listed below.

===== ===== ===== ====== ===== ===== ===== ====== ===== ===== =====
h0    h1    h2    h3     h4    h5    h6    h7     h8    h9    h10
===== ===== ===== ====== ===== ===== ===== ====== ===== ===== =====
178   33    -1152 -384   5071  8892  5071  -384   -1152 33    178
===== ===== ===== ====== ===== ===== ===== ====== ===== ===== =====

13.3 Timing and latency
-----------------------

The mixer takes DIN at the rising edge of CLK. DOUT changes shortly after the
rising edge of PH2, which follows the falling edge of CLK, and holds through
the next phase 1, so the rising edge lies in the middle of its stable window.
The table below gives the least time from a DOUT change to the next CLK
rising edge (setup) and from a CLK rising edge to the next DOUT change (hold)
over clocks 33 to 256 of the tone run on transistors with the extracted OTA,
CLK taken at half its 2 ns edge (masbpres.measure.dout_timing). The figures
are dout_setup_ns and dout_hold_ns of the tone bench in the sign-off run that `bash .ci/run` made in a fresh clone of commit d64e81f on 24 December 2026. Earlier runs of
the tone bench alone at ss_hot and ff_cold, on the same circuits, gave the
same figures.

======== ========== =========
Corner   Setup (ns) Hold (ns)
======== ========== =========
tt       260.92     288.28
ss_hot   252.26     296.79
ss_cold  257.64     291.02
ff_cold  265.84     283.42
======== ========== =========

DOUT therefore changes 283.4 ns (ff_cold) to 296.8 ns (ss_hot) after a CLK
rising edge. The flow's SDC gives DIN an input delay of 330 ns (max) and 275 ns (min)
against the rising edge, which covers every corner with margin.

Word k of each rail is on I_OUT and Q_OUT, with VALID high, from rising edge
64 k + 86 to the next, counting sample edges as above (the 89th rising edge
after RST_N rises carries word 0). The newest sample that reaches word k is
sample 64 k + 60, 26 clocks before VALID, and the combined impulse response
spans 414 samples, so a word is centred 232.5 clocks (128 us) before its
VALID. Words 0 to 5 hold the start-up of the filters.

13.4 Response
-------------

The table below gives the response of the committed taps with the CIC, from
the generator (ddc bench, rows of the project's own).

====================================================== ========== ===============
Figure                                                 Value      Limit
====================================================== ========== ===============
ripple of CIC and FIR over -5 to +5 kHz (p-p)          0.0065 dB  at most 0.1 dB
FIR attenuation over 23.4 to 28.4 kHz                  68.95 dB   at least 60 dB
CIC attenuation over every band k 56.875 kHz +- 5 kHz  61.26 dB   at least 61 dB
largest word of any bitstream                          21,125     at most 32,767
====================================================== ========== ===============

The CIC's own droop is 0.33 dB at 5 kHz, and the FIR folds it in. The 61 dB
of the CIC is fixed by R = 32 and the third order, and the first alias band
(51.9 to 61.9 kHz) binds. The plot below shows the CIC, the FIR and both together at the FIR's
rate, and the CIC alone at fs with the bands that fold onto the band.

.. image:: ddc_response.png

13.5 SNDR before and after the mixer
------------------------------------

The model bench runs the mixer's integer model (masbpres/model/ddc.py) on
the bits of its 8 records at -3 dBFS after trim, and an ideal chain in
floating point on the same bits (the same rotation, a 1,025-tap Kaiser
lowpass and decimation by 64). Both sets of 1,024 words, taken at the same
instants, go through one estimator (4-term Blackman-Harris window, signal
bins within 4 of the tone at +1.69 kHz, noise over -5 to +5 kHz). The loss is
the ideal chain's figure less the mixer's, record by record, and the row
ddc_sndr_loss holds the worst within 0.1 dB at every corner. The table below
gives the worst record of each, from the model bench (coefficients from block
runs on transistors) in the sign-off run that `bash .ci/run` made in a fresh clone of commit d64e81f on 24 December 2026.

======== ============ ============ ============ =============
Corner   Bits (dB)    Ideal chain  Mixer (dB)   Worst loss
                      (dB)                      (dB)
======== ============ ============ ============ =============
tt       56.41        56.40        56.40        0.022
ss_hot   56.66        56.66        56.67        0.010
ss_cold  56.73        56.70        56.70        0.022
ff_cold  56.73        56.72        56.75        0.005
======== ============ ============ ============ =============

13.6 Verification
-----------------

The mixer's integer model gives the same words as the RTL. The logic bench
(benches/ddc.py with benches/ddc_tb.sv) drives the RTL in Icarus with 12
committed streams of 4,096 clocks (tests/cases/ddc/, written by
tools/ddc_cases.py), among them tones of the behavioural loop at -60 to
0 dBFS, DOUT stuck at either level, an alternating DOUT and two streams that
drive a word to the largest magnitude that the taps allow. It compares every
word at VALID with the model's and counts every missed word, every extra
VALID and every word with another value or an unknown bit (row ddc_bench, 756
words of the model). The reset test (benches/ddc_reset_tb.sv) starts with
every register and RST_N unknown, holds DIN unknown until the first sample,
and counts the unknown or high-impedance output bits from the assertion of
RST_N on (row ddc_reset). The RTL passes `verilator --lint-only -Wall` with
no warning. The planted fault tests/faults/ddc_q_sign.patch rotates Q the
wrong way and must fail ddc_bench. The unit tests also run patched copies
whose VALID never rises (every word is counted as missed) and whose comb
delays are left out of reset (unknown bits are counted).

The mixer is not yet co-simulated with the transistor modulator in ngspice.
That run stands in signoff/pending (mixer_cosim).

13.7 Area, power and timing
---------------------------

The kit's stock OpenROAD flow places and routes the mixer on ihp-sg13g2 with
CORNERS = slow fast (sg13g2_stdcell_slow_1p08V_125C and
sg13g2_stdcell_fast_1p32V_m40C), a 5 % derate at both corners in the SDC and
the 1.82 MHz clock. benches/ddc_flow.py reads the routed design's violations
from the flow's own reports, then times the final netlist with the flow's SPEF
in OpenSTA once per corner, with that corner's Liberty alone and the same
SDC, recovery and removal of the reset included. The table below gives the
figures of the ddc_flow bench in the sign-off run that `bash .ci/run` made in a fresh clone of commit d64e81f on 24 December 2026, on eight cores. A run of
the same files held to two cores outside CI printed the same figures.

========================================= ================================ ==========
Figure                                    Value                            Limit
========================================= ================================ ==========
DRC, antenna and unrouted-net violations  0                                0
worst setup slack, slow / fast            215.15 / 217.70 ns               at least 0
worst hold slack, slow / fast             0.293 / 0.124 ns                 at least 0
standard-cell area                        93,913 um2
cells (fill cells excluded)               6,380
die                                       554.5 um x 554.5 um
power at 1.82 MHz, slow / fast            306 / 464 uW
CPU time of the flow and timing           1,137.5 s on 8 cores, 564 s on 2
========================================= ================================ ==========

The core is placed at 30 % utilisation, which routes in about half the CPU
time of 60 % for about twice the area. The power is the flow's estimate at its
default switching activity, not from a simulation with the modulator's
bitstream, so it is an estimate only. The macro's power
row of 1 mW covers the modulator alone. No KLayout DRC or LVS of the mixer's
GDS was run; the flow's own detailed-route DRC and antenna checks are the
ones above. The picture below is the routed layout (the flow's final_all
picture, shrunk by tools/ddc_layout_png.py).

.. image:: ddc_layout.png
