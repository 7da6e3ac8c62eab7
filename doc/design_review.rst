.. ----------------------------------------------------------------------------
.. design_review.rst  findings on the plan and where each is covered
.. ----------------------------------------------------------------------------

======================
masbpres design review
======================

1 Findings on the plan
======================

The plan was reviewed before circuit design. Each finding below was worked as a
concrete failing case, fixed in the plan, and given a test or a run. A finding
whose test belongs to a part that is not built yet says so, and that part stands
in signoff/pending.

The first review gave the findings R1 to R11 in the table below.

+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| No. | Failing case                              | Severity | Fix taken                                | Covered by                                  |
+=====+===========================================+==========+==========================================+=============================================+
| R1  | A part trimmed at 27 C with 60 dB of gain | high     | The trim code is found at 27 C and       | Trim bench (rows g_trimmed and g_untrimmed) |
|     | and run at 125 C with 55 dB is off by     |          | 1.2 V for each process corner and        | at four corners and six mismatch samples.   |
|     | -0.29 %, while a search at each corner    |          | mismatch sample, then held while g is    |                                             |
|     | reports at most 0.15 %.                   |          | rung at the corner. OTA gain budget      |                                             |
|     |                                           |          | 75 dB at tt and 70 dB at every corner.   |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R2  | With no fixed SNDR estimator, one set of  | high     | Fixed estimator: coherent tone at bin    | Model bench and its estimator tests. Not    |
|     | bitstreams reads 52.5 to 55.9 dB.         |          | 16445, Blackman-Harris, worst of 8       | built yet (pending: model).                 |
|     |                                           |          | phases and seeds.                        |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R3  | CI corners missed ss at 125 C (settling,  | high     | Corners tt, ss_hot, ss_cold and ff_cold  | Every bench runs at the four corners in     |
|     | gain) and ff at -40 C (non-overlap).      |          | in CI. Crossings run outside CI.         | CI. The crossing runs are not made yet      |
|     |                                           |          |                                          | (pending: crossings).                       |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R4  | INT1 holding (feedback factor 0.86,       | high     | Loop broken in every phase state of both | ota_ac (phase_margin_deg,                   |
|     | driving CAB) has about 28 degrees where   |          | OTAs, worst state taken. Settling of     | phase_margin_int2_deg, cm_phase_margin_deg) |
|     | the integrating state has 68.             |          | INT1 integrating and recovering.         | and settle (settle_ns, settle_int2_ns).     |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R5  | Clocked trim gating puts CI near 150      | high     | Static trim switches, rings from         | The CPU table that CI prints. The tone run  |
|     | minutes on 2 cores.                       |          | power-up of the resonator alone, six     | still exceeds its budget (pending:          |
|     |                                           |          | samples, CPU time printed.               | run_time).                                  |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R6  | Switched nodes have no DC operating       | medium   | Transients start from a power-up ramp.   | startup (cmfb_startup) and the operating-   |
|     | point, and start-up was read after the    |          | AC benches hold switched nodes at        | point check in ota_ac.                      |
|     | tone window opened.                       |          | settled values and check the operating   |                                             |
|     |                                           |          | point within 5 mV. Start-up is read at   |                                             |
|     |                                           |          | the end of clock 24.                     |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R7  | Right plates reset to VCM = 0.57 V at     | medium   | VCMI is a pin of its own, set to 0.35 V  | ota_ac and startup at ss_cold.              |
|     | ss_cold leave a PMOS pair's tail in       |          | for the PMOS input pair, and feeds every |                                             |
|     | triode.                                   |          | right-plate reset.                       |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R8  | A stuck output gave code 39, clamped to   | medium   | The ring fit checks rank, amplitude,     | tests/test_ring.py (railed, flat, small,    |
|     | 31. A railed ring gave r as not a number. |          | pole radius and residual. Code choice    | decaying, noisy, garbled rings) and         |
|     |                                           |          | fails outside 0 to 31.                   | tests/test_trim_search.py. The production   |
|     |                                           |          |                                          | procedure is not built yet (pending).       |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R9  | Two 5 kohm switches on the 2 pF CAB take  | medium   | CAB and CG switches at most 2 kohm at    | settle (row int2_settling) and the switch   |
|     | INT2 to 203 to 247 ns.                    |          | ss_cold.                                 | sweep of sizing/tgate.py.                   |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R10 | With a = 0.3, B peaks at 0.600 V at       | low      | a = 0.25 (CIN = CDAC = 0.3 pF,           | The tone bench. The model's swing check is  |
|     | 0 dBFS against a 0.6 V linear swing.      |          | CI1 = 1.2 pF), so B peaks at 0.50 V.     | not built yet (pending: model).             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R11 | The real-time STF is -z^-1, not -z^-2.    | low      | No circuit change. The one-clock         | The tone bench reads D[n] one clock after   |
|     |                                           |          | latency is stated in the datasheet.      | its sample. Datasheet and model pending.    |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+

2 Second review of the plan
===========================

A second reading of the plan, with no simulation, gave the three cases below.
Each held for the plan.

+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| No. | Failing case                              | Severity | Fix taken                                | Covered by                                  |
+=====+===========================================+==========+==========================================+=============================================+
| S1  | At idle with -40 dBFS white dither the    | high     | Rule for the production procedure:       | Not built yet (pending: production_trim).   |
|     | loop can hold constant ones (U = 0,       |          | dither shaped with a stop band over the  |                                             |
|     | D = +1, A = 0, B = 0.125 V) for thousands |          | trim reach and its skirts, and a limit   |                                             |
|     | of clocks, so a good part fails the ones  |          | on constant or alternating runs in place |                                             |
|     | density check and its notch is poorly     |          | of the ones-density check, tested on     |                                             |
|     | formed.                                   |          | settled streams of the leaky model.      |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| S2  | Half a step and the drift fill the whole  | high     | The trim bench rings, at the corner,     | trim bench (row g_trimmed) and              |
|     | 0.2 %, so a production estimate 0.1 code  |          | every code that an estimate within       | tests/test_trim_search.py. The production   |
|     | off picks a code that misses the limit,   |          | +/-0.025 % of g could return, and        | procedure's averaging is not built yet      |
|     | while the trim bench, using the nearly    |          | reports the worst. Estimate error and    | (pending: production_trim).                 |
|     | exact ring, passes.                       |          | drift share 0.05 %, so production must   |                                             |
|     |                                           |          | average captures to 0.025 %.             |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| S3  | The accepted notch range was reversed,    | medium   | The accepted offset runs from            | Code range check in masbpres/trim_search.py |
|     | so a capture at code 16 with the notch at |          | -(31 - code) to +code steps of 869 Hz    | with tests at both ends. The production     |
|     | -13.6 kHz returned code 32, which five    |          | for the capture code, and a code outside | procedure is not built yet                  |
|     | pins read as 0.                           |          | 0 to 31 fails.                           | (pending: production_trim).                 |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+

3 Review of the first landed design
===================================

The landed design was read whole, and short runs were made of the tone deck,
the resonator ring, the OTA headroom and CMFB, settling and the latch. The
circuit showed no fault. The findings R12 to R18 below concern what the checks
could see and what they cost.

+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| No. | Failing case                              | Severity | Fix taken                                | Covered by                                  |
+=====+===========================================+==========+==========================================+=============================================+
| R12 | Every CI sample lies within +/-0.15 % at  | high     | Trim-step bench of its own with rows on  | trim_step (rows trim_bit_weight at tt and   |
|     | 27 C, so the code stays 16 and no trim    |          | each bit's weight and on the span from   | trim_span at every corner).                 |
|     | bit is ever exercised.                    |          | code 0 to code 31.                       |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R13 | The 224-bit tone bin is blind to g + 10 % | high     | The tone bench also prints the bin's     | tone (row tone_phase at every corner). The  |
|     | (-0.34 dB), a 1 % leak and one more clock |          | phase against the ideal loop of the      | model's agreement rows come with the model  |
|     | of latency (-0.51 dB).                    |          | phase table with the one-clock latency.  | (pending: model).                           |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R14 | The latch bench showed no glitch with a   | medium   | The tone run counts DOUT transitions     | tone (row tone_transitions at every         |
|     | quantizer that put 23 of 164 transitions  |          | outside the 30 ns after each PH2 rise    | corner).                                    |
|     | in phase 1 of the modulator run.          |          | and DP and DN transitions away from the  |                                             |
|     |                                           |          | PH1 edges.                               |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R15 | PH2B carries about 0.61 pF of switch      | medium   | The latch bench loads every phase with   | latch (rows clock_nonoverlap,               |
|     | gates but was loaded with 0.5 pF, and the |          | the real switch gates of int1, int2 and  | clock_deadtime and clock_early_lead at      |
|     | early lead had no limit.                  |          | both CMFBs plus 50 fF of wiring. The     | every corner).                              |
|     |                                           |          | early lead has a row of at least 1 ns.   |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R16 | CI used 473 CPU minutes, about 240        | high     | One integration setting a bench, with no | The CPU table that CI prints. The budgets   |
|     | minutes on two cores.                     |          | fallback. A time-point grid keeps large  | still missed stand in signoff/pending       |
|     |                                           |          | steps off the phase edges in the latch,  | (run_time) with their figures.              |
|     |                                           |          | settle, offset and ring benches. Tone    |                                             |
|     |                                           |          | and start-up run gear at reltol 1e-4     |                                             |
|     |                                           |          | through the supply ramp and the first    |                                             |
|     |                                           |          | four clocks, then reltol 5e-4 with the   |                                             |
|     |                                           |          | grid, in one run, compared with gear     |                                             |
|     |                                           |          | 1e-4 at every corner (doc/failures.rst). |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R17 | `make tone` exits 1 on a fresh machine    | high     | The main job plots whenever the tone run | Both commands of the README run in a fresh  |
|     | because a model row is not measured yet,  |          | leaves its bitstream and fails when it   | clone by .ci/run and by hand.               |
|     | and no plot is made.                      |          | leaves none.                             |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R18 | INT1 settles in 181.5 ns at ss_hot on the | medium   | Wiring capacitance budgeted before       | settle on the extracted OTA at every corner |
|     | schematic, 9 % short of 200 ns, before    |          | drawing; the benches simulate the        | (row ota_settling).                         |
|     | any wiring is added.                      |          | extracted OTA.                           |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+

4 Review of the revised plan
============================

A reading of the revised plan and of the work that follows it gave the two
findings below that concern this design. Its findings on the behavioural model
and the production procedure are taken up with those parts.

+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| No. | Failing case                              | Severity | Fix taken                                | Covered by                                  |
+=====+===========================================+==========+==========================================+=============================================+
| R19 | Codes 0, 15, 16, 17 and 31 set bits 1 to  | high     | Codes 16, 17, 18, 20 and 24 are rung at  | trim_step (row trim_bit_weight), unit tests |
|     | 3 together or not at all, so TRIM2 and    |          | tt, one bit alone on mid-code each, and  | of every swap of two pins, and one run with |
|     | TRIM3 swapped pass unseen.                |          | each weight is held within 10 %.         | TRIM2 and TRIM3 swapped (doc/corners.rst).  |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R20 | With the benches on the extracted OTA, a  | high     | The fault patches cells/ota.sp and       | The fault entry in signoff/masbpres.toml,   |
|     | Miller fault in the schematic alone       |          | layout/ota.py together and redraws; cmc  | caught by ota_phase_margin in the sign-off  |
|     | moves nothing or breaks LVS.              |          | and every probed inner net is labelled.  | run.                                        |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+

5 Review of the model and the production procedure
==================================================

A reading of the plan for the behavioural model and the production procedure
gave the three findings below.

+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| No. | Failing case                              | Severity | Fix taken                                | Covered by                                  |
+=====+===========================================+==========+==========================================+=============================================+
| R21 | The nominal part is about -0.04 % off at  | medium   | Two model parts with g about 4.2 % low   | Rows sndr_low_part and sndr_high_part of    |
|     | 27 C and code 16, so the procedure keeps  |          | and high at 27 C are trimmed by the      | the model bench at every corner of the      |
|     | code 16 at every corner and SNDR after    |          | procedure (codes near 30 and 2) and held | sign-off run.                               |
|     | trim equals SNDR untrimmed. A slip in how |          | at 54 dB or more.                        |                                             |
|     | a code becomes g moves no figure.         |          |                                          |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R22 | The trim bench rings only the codes that  | medium   | The procedure averages captures until    | tools/trim_accuracy.py (make trim_accuracy) |
|     | an estimate within 0.025 % of g could     |          | its own error estimate is within         | over many model parts, and the tests of the |
|     | return, but that accuracy is not checked. |          | 0.025 % of g, and its worst error over   | procedure (tests/test_production_trim.py).  |
|     | A 0.05 % estimator sets a part one code   |          | many model parts is stated against the   |                                             |
|     | off unseen.                               |          | model's true g.                          |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R23 | A 2,048-clock record leaves three noise   | low      | Four records of 2,048 clocks at tt and   | make long_tone (tools/long_compare.py), run |
|     | bins in 450 to 460 kHz beside the tone,   |          | -3 dBFS with tone phases 0, 45, 90 and   | on commit acacc1e: model 60.86 dB against   |
|     | too few to resolve a 3 dB margin.         |          | 135 degrees are pooled and compared with | transistors 59.62 dB in band (12 noise      |
|     |                                           |          | the model on the in-band noise.          | bins), 44.53 against 44.02 dB over 440 to   |
|     |                                           |          |                                          | 470 kHz (datasheet, section 6).             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+

6 Review of the landed model, trim and datasheet
================================================

A reading of the landed cells, benches, model, production procedure and
documents, with short runs of the trim bench and the model, gave the four
findings below. None is mended yet, and each stands in signoff/pending.

+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| No. | Failing case                              | Severity | Fix taken                                | Covered by                                  |
+=====+===========================================+==========+==========================================+=============================================+
| R24 | The code is found at 27 C, so a part may  | high     | A row of the project's own that adds the | Not built yet (pending: trim_worst_part).   |
|     | sit half a step (0.15 %) plus the         |          | worst residual at 27 C, of either sign,  |                                             |
|     | estimate error off there. With code 16    |          | to the drift that the trim bench         |                                             |
|     | held, g drifts -0.044 % to -0.048 % from  |          | measures at each corner, sample and the  |                                             |
|     | 27 C to ss_hot on the extracted OTA, so a |          | ff 125 C crossing, held within 0.2 %;    |                                             |
|     | part at the edge of a step sits near      |          | the OTA gain raised at hot until it      |                                             |
|     | 0.21 % hot, which the six samples near    |          | holds.                                   |                                             |
|     | mid-step never show.                      |          |                                          |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R25 | Below about -50 dBFS the leaky loop locks | high     | SNDR against level with the noise on and | Not built yet (pending: dead_zone).         |
|     | into an alternating cycle and the band    |          | the dynamic range stated; a dither that  |                                             |
|     | holds nothing. The stop-band dither that  |          | keeps 54 dB at -3 dBFS, compared at the  |                                             |
|     | breaks it gives 51.40 dB at -3 dBFS at tt |          | input and at the quantizer in the model; |                                             |
|     | in the worst record (50.75 dB at the      |          | one transistor run at small input.       |                                             |
|     | ff_hot_low crossing), below the 54 dB     |          |                                          |                                             |
|     | row.                                      |          |                                          |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R26 | The procedure asks 128 to 289 captures a  | medium   | A fit of the loop's known noise transfer | Not built yet (pending: one_capture_trim).  |
|     | part (4.6 to 10.4 s of tester time) and   |          | over the dither-free stop band, so that  |                                             |
|     | exits 3 on the one capture that the       |          | one capture gives a code with a stated   |                                             |
|     | specification describes, because its fit  |          | accuracy; the tester time stated.        |                                             |
|     | uses 2 kHz on either side of the notch.   |          |                                          |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R27 | The OTA1 noise is referred through (CIN + | low      | Each source injected at its own node of  | Not built yet (pending: noise_estimate).    |
|     | CDAC + CG + CI1)/CIN = 10 where the       |          | the loop equations, each term tested     |                                             |
|     | charge kept on CI1 gives 6, and the kT/C  |          | against a known answer, and the          |                                             |
|     | of CAB, OTA1's noise in its hold phase    |          | datasheet's noise table from that.       |                                             |
|     | and OTA2's noise are left out; the total  |          |                                          |                                             |
|     | is about 1.2 to 1.45 mV at tt, not 1.08   |          |                                          |                                             |
|     | mV.                                       |          |                                          |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+

7 Review of the plan for the decimating mixer
=============================================

A reading of the plan for the decimating mixer (design plan, section 8), and a
second reading of the two pieces of work that build it, gave the findings
below. The second reading tried the two ngspice traps R34 and R35 in short
runs of its own. The mixer's logic, model, benches and flow are built. Its
co-simulation with the transistor modulator in the tone run is not, and it
stands in signoff/pending (mixer_cosim).

+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| No. | Failing case                              | Severity | Fix taken                                | Covered by                                  |
+=====+===========================================+==========+==========================================+=============================================+
| R28 | A configuration of kind block was         | none     | The mixer's logic bench (ddc) and flow   | Rows ddc_bench, ddc_reset, ddc_violations   |
|     | proposed for the mixer, apart from the    |          | script (ddc_flow) are command benches    | and the four slack rows; the fault entry of |
|     | modulator's rows. That is a choice of     |          | with no_corners in                       | signoff/masbpres.toml.                      |
|     | route, not a failing case.                |          | signoff/masbpres.toml, their rows at tt  |                                             |
|     |                                           |          | alone, and the logic fault               |                                             |
|     |                                           |          | (tests/faults/ddc_q_sign.patch) fails    |                                             |
|     |                                           |          | the row ddc_bench.                       |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R29 | No ngspice run contains the mixer, and    | high     | The mixer's RTL co-simulated in the tone | Not built yet (pending: mixer_cosim).       |
|     | the tone run's 256 clocks give four       |          | deck through d_cosim on the transistor   |                                             |
|     | output words, all inside the FIR's start- |          | DOUT; every CIC word against the model   |                                             |
|     | up.                                       |          | on the run's own bits, and the words     |                                             |
|     |                                           |          | inside clocks 33 to 256 against the      |                                             |
|     |                                           |          | ideal loop within 1 dB.                  |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R30 | A 0.5 dB limit on the chain's SNDR loss   | medium   | Loss within 0.1 dB of an ideal floating- | Rows ddc_sndr_loss (model bench, every      |
|     | passes a filter of 18.7 dB stop band, and |          | point chain on the same bits with the    | corner), ddc_ripple, ddc_fir_stop,          |
|     | ripple moves SNDR not at all.             |          | same estimator, and rows on the          | ddc_cic_rejection and ddc_output_range (ddc |
|     |                                           |          | committed taps with the CIC response:    | bench); tests/test_ddc_response.py,         |
|     |                                           |          | ripple, FIR stop band and CIC rejection; | tests/test_ddc_taps.py and                  |
|     |                                           |          | the tap generator tested.                | tests/test_baseband.py.                     |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R31 | The CI run is already over its CPU        | medium   | Bench runs of 4,096 clocks a stream with | The CPU table that CI prints. The whole run |
|     | budget, and the flow and a long bench     |          | the streams committed in                 | is still over its budget (pending:          |
|     | would add to it.                          |          | tests/cases/ddc, the IHP track pitches   | run_time).                                  |
|     |                                           |          | and layer adjustment for routing, a      |                                             |
|     |                                           |          | small die, and both mixer benches in     |                                             |
|     |                                           |          | CI's CPU table.                          |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R32 | A dither capacitor at the quantizer's     | medium   | The dither at the quantizer is sized in  | Not built yet (pending: dead_zone).         |
|     | input loads INT2, is sampled by CG into   |          | the model only, and one built later      |                                             |
|     | INT1, and is held off the decision by     |          | enters behind the preamp's input pair.   |                                             |
|     | OTA2's feedback.                          |          |                                          |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R33 | CIC words whose 94-clock support reaches  | medium   | Only words whose whole support lies in   | Not built yet (pending: mixer_cosim).       |
|     | before clock 33 read start-up, up to 1.35 |          | clocks 33 to 256, against the same words |                                             |
|     | dB low from an ideal loop.                |          | of the ideal loop on the bench's         |                                             |
|     |                                           |          | stimulus.                                |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R34 | A two-threshold clock bridge posts an     | high     | One threshold at half the corner's       | Not built yet (pending: mixer_cosim).       |
|     | unknown state inside every CLK edge on    |          | supply on the CLK, RST_N and DOUT        |                                             |
|     | the 1 ns grid, and Verilog counts 0 to x  |          | bridges, a timescale in the wrapper, and |                                             |
|     | and x to 1 as two rising edges: a counter |          | a row that counts the RTL's rising edges |                                             |
|     | read 22 after 11 clocks.                  |          | against the CLK cycles of the run.       |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R35 | Any XSPICE device makes ngspice cut trtol | high     | set xtrtol=7 before the run, the bench   | Not built yet (pending: mixer_cosim).       |
|     | to 1, about 60 % more time points in the  |          | refuses a log without "Override trtol to |                                             |
|     | tone run and a different integration      |          | 7", and the co-simulated bits are        |                                             |
|     | path.                                     |          | compared with the landed deck's at every |                                             |
|     |                                           |          | corner.                                  |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R36 | With a divider slip VALID never rises,    | medium   | The bench prints the words the model     | Row ddc_bench; tests/test_ddc_bench.py runs |
|     | the bench compares no words and prints 0  |          | expects; failures counts every missed    | a patched copy whose VALID never rises      |
|     | failures, and the outputs sit at their    |          | word, every extra VALID and every word   | (every word missed), a copy with the comb   |
|     | reset value.                              |          | with another value or an unknown bit     | delays out of reset (unknown bits counted), |
|     |                                           |          | (compared with !==).                     | a changed word and a late word.             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R37 | With CORNERS = slow fast the flow reports | medium   | The flow script times the final netlist  | Rows ddc_setup_slow, ddc_hold_slow,         |
|     | one setup and one hold figure for both    |          | with the flow's SPEF in OpenSTA once per | ddc_setup_fast and ddc_hold_fast (ddc_flow  |
|     | corners together.                         |          | corner, with that corner's Liberty alone | bench); tests/test_flow_reports.py.         |
|     |                                           |          | and the SDC with its 5 % derate.         |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| R38 | The co-simulation's gear comparison at    | medium   | The co-simulated bits of clocks 33 to    | Not built yet (pending: mixer_cosim).       |
|     | four corners, reruns of five benches and  |          | 256 are compared with the landed deck's  |                                             |
|     | the final tone runs came to about 350 CPU |          | bits at each corner, and gear runs only  |                                             |
|     | minutes.                                  |          | where they differ.                       |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+

8 Trim at the hot ff crossing
=============================

+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
| No. | Failing case                              | Severity | Fix taken                                | Covered by                                  |
+=====+===========================================+==========+==========================================+=============================================+
| R39 | With mismatch samples at ff, 125 C and    | high     | None yet.                                | Not built yet (pending: g_trimmed_ff_hot).  |
|     | 1.14 V, g after trim fails +-0.2 %, where |          |                                          |                                             |
|     | nominal devices give -0.182 %; the OTA    |          |                                          |                                             |
|     | gain there is 66 dB.                      |          |                                          |                                             |
+-----+-------------------------------------------+----------+------------------------------------------+---------------------------------------------+
