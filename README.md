# masbpres

masbpres is a fully differential second-order switched-capacitor bandpass
delta-sigma modulator, a hard macro on IHP SG13G2 for an automotive AM
receiver. It converts a 455 kHz intermediate frequency, 10 kHz wide, into a
1-bit stream at fs = 1.82 MHz, with its noise notch at fs/4. The loop filter is
an LDI resonator of two switched-capacitor integrators around fully
differential two-stage folded-cascode OTAs, closed by a clocked preamp and
latch quantizer. A 5-bit binary cap_cmim trim on the resonator feedback
capacitor (steps of 0.3 % of g, 869 Hz of notch) centres the notch on the
carrier. The macro runs from one supply of 1.14 to 1.26 V over -40 to 125 C.

## 1 Block diagram

```
            TRIM[4:0]
               |
 INP/INN --[CIN]--+--> INT1 (OTA1, CI1) --A--[CAB]--> INT2 (OTA2, CI2) --B--+--> QUANT --D--> DOUT
 VREFP/N --[CDAC]-+          ^                                              |
                  +---[CG, trimmed]-----------------------------------------+
                  ^                                                         |
                  +------------------ D (DAC select) -----------------------+
 CLK --> CLKGEN --> PH1, PH1E, PH2, PH2E and complements
 IBIAS --> BIAS --> OTA1, OTA2, preamp
```

## 2 Pins

The pins of the macro are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V |
| INP, INN | input | differential input, common mode 0.6 V, full scale 0.5 V differential amplitude |
| VREFP, VREFN | input | DAC references, 0.85 V and 0.35 V |
| VCM | input | left-plate reset and OTA output common mode, 0.6 V |
| VCMI | input | right-plate reset and OTA input common mode, 0.35 V |
| IBIAS | input | 10 uA bias current into the pin |
| CLK | input | 1.82 MHz clock, phase 1 starts at its rising edge |
| TRIM4 to TRIM0 | input | static trim code, 16 is nominal, each code raises g by 0.3 % |
| DOUT | output | bitstream, 1 when the second integrator output is positive |

DOUT changes just after the PH2 rising edge and holds through the next phase
1. The bit decided in clock n + 1 is the first to carry the input sampled in
clock n, so the signal transfer is -z^-1 from the sampling instant, one clock
of latency.

## 3 Results

The table below is spec/table.md of the `signoff run signoff/masbpres.toml`
made by `bash .ci/run` in a fresh clone of commit 6484690 on 22 December 2026,
which ended in SIGNOFF OPEN, with a column added for the source of each figure.
"Extracted OTA" means that the first-integrator OTA was simulated from its
extracted layout (capacitance only) and every other block from its schematic
with estimated wiring. "Schematic" means that no drawn block takes part. The
rows on the behavioural model are not measured because the model is not built,
and they stand in signoff/pending. The commit after 6484690 changed only this
README and the reason text of the run_time row in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| 455 kHz bin of the bitstream over clocks 33 to 256 after power-up against its ideal value, -6 dBFS input, transistors, typical | at least -1, at most 1 | 0.0932 | dB | tt | 0.0932 | 0.0932 | met | extracted OTA, other blocks schematic |
| 455 kHz bin of the bitstream over clocks 33 to 256 after power-up against its ideal value, -6 dBFS input, transistors, every corner | at least -1, at most 1 | 0.0932 | dB | tt | -0.067 | 0.0932 | met | extracted OTA, other blocks schematic |
| supply power of the whole macro while it converts the tone, transistors | at most 1 | 0.6117 | mW | tt | 0.6117 | 0.6117 | met | extracted OTA, other blocks schematic |
| OTA differential DC gain, extracted once drawn | at least 55 | 75.694 | dB | ss_hot | 75.694 | 81.457 | met | extracted OTA, other blocks schematic |
| differential loop phase margin of the first-integrator OTA in its switched-capacitor load, worse of its integrating and holding states, extracted once drawn | at least 60 | 72.043 | deg | ss_hot | 72.043 | 88.283 | met | extracted OTA, other blocks schematic |
| differential loop phase margin of the second-integrator OTA in its own load, worse of its two phase states | at least 60 | 86.372 | deg | ss_hot | 86.372 | 94.994 | met | extracted OTA, other blocks schematic |
| common-mode loop phase margin through the CMFB, worst phase state of either integrator | at least 60 | 80.522 | deg | ss_hot | 80.522 | 86.367 | met | extracted OTA, other blocks schematic |
| first-integrator differential settling to 0.1 % of its step, worse of integrating and recovering from its load, extracted once drawn | at most 200 | 185.31 | ns | ss_hot | 106.83 | 185.31 | met | extracted OTA, other blocks schematic |
| output common-mode error of both OTAs at the end of clock 24, after power-up and after release from either rail | at most 10 | 6.4851 | mV | ss_cold | 0.0266 | 6.4851 | met | extracted OTA, other blocks schematic |
| quantizer decision time at 1 mV overdrive of either sign, transistors | at most 20 | 1.356 | ns | ss_cold | 0.574 | 1.356 | met | schematic |
| error of g with the code found at 27 C and 1.2 V held, from the resonator free ring with the quantizer open, transistors, every corner and mismatch sample | at least -0.2, at most 0.2 | -0.1713 | % | ss_hot sample 1 | -0.1713 | 0.165 | met | extracted OTA, other blocks schematic |
| error of g at mid-code, reported, transistors | no limit | -0.1051 | % | tt sample 1 | -0.1713 | 0.1501 | measured (stretch) | extracted OTA, other blocks schematic |
| model against transistors on the 455 kHz tone bin of the same run, model parameters from block runs at the same corner | at least -0.5, at most 0.5 |  | dB |  |  |  | not measured | model (not built) |
| in-band SNDR over 450 to 460 kHz at -3 dBFS after trim, worst of 8 fixed tone phases and noise seeds, model | at least 54 |  | dB |  |  |  | not measured | model (not built) |
| stretch goal for the in-band SNDR after trim, model | at least 56 |  | dB |  |  |  | not measured (stretch) | model (not built) |
| in-band SNDR at mid-code, reported, model | no limit |  | dB |  |  |  | not measured (stretch) | model (not built) |
| second-integrator differential settling to 0.1 % while driving CG and the preamp | at most 200 | 178.81 | ns | ss_hot | 107.45 | 178.81 | met | extracted OTA, other blocks schematic |
| output transitions of the quantizer away from the 30 ns after a strobe, with large swings in phase 1 and inputs of 0 and 50 uV at the strobe | at most 0 | 0 |  | tt | 0 | 0 | met | schematic |
| smallest non-overlap of the two clock phases and of their complements | at least 3 | 4.032 | ns | ff_cold | 4.032 | 10.491 | met | schematic |
| largest gap between one phase falling and the other rising | at most 15 | 10.517 | ns | ss_hot | 4.05 | 10.517 | met | schematic |
| differential loop phase margin of the first-integrator OTA, worse of its two phase states, ff and bcs at 125 C, extracted | at least 60 | 62.398 | deg | ff_cold temp=125 vdd=1.26 | 62.398 | 63.001 | met | extracted OTA, other blocks schematic |
| time from an early phase fully off (10 % of VDD, complement at 90 %) to its late phase starting to fall (90 %, complement at 10 %), phases loaded by every switch gate and wiring | at least 1 | 3.679 | ns | ff_cold | 3.679 | 9.659 | met | schematic |
| quantizer input-referred offset by bisection to 0.06 mV, six fixed mismatch seeds, transistors | no limit | 1.9062 | mV | tt sample 1 | -7.3438 | 3.5312 | measured (stretch) | schematic |
| phase of the 455 kHz bin over clocks 33 to 256 against the ideal loop of the phase table on the same stimulus, with its one-clock latency | at least -10, at most 10 | -1.75 | deg | tt | -1.75 | 0 | met | extracted OTA, other blocks schematic |
| DOUT transitions outside the 30 ns after a PH2 rise, and DP and DN transitions farther than 10 ns from a PH1 edge, over the tone window | at most 0 | 0 |  | tt | 0 | 0 | met | extracted OTA, other blocks schematic |
| worst weight of trim bits 0 to 4 against 2^i steps of 0.3 % of g, each bit set alone on top of mid-code (bit 4 from code 0 to 16), resonator free ring, transistors | at least -10, at most 10 | 0.271 | % | tt | 0.271 | 0.271 | met | extracted OTA, other blocks schematic |
| change of g from trim code 0 to code 31 in % of g, resonator free ring, transistors, every corner | at least 9, at most 9.6 | 9.2249 | % | ss_hot | 9.2249 | 9.342 | met | extracted OTA, other blocks schematic |

In the same run `signoff run signoff/ota.toml` ended in SIGNOFF PASS: zero DRC
errors, an LVS match, 6491.6 um2 of layout and the row below, on the extracted
OTA. The planted faults were caught: the Miller capacitors at half their side
in schematic and layout (row ota_phase_margin, in signoff/masbpres.toml) and
the open track ends of the layout (LVS, in signoff/ota.toml).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential DC gain of the OTA with its CMFB alone, held in one phase state, loaded by its integrator capacitors, extracted | at least 55 | 75.675 | dB | ss_hot | 75.675 | 81.254 | met |

The CPU table printed by that run gives 9,342 CPU s for the benches of
signoff/masbpres.toml (tone 5,302, start-up 1,487, trim 1,376, offset 389,
trim_step 365, ota_ac 196, settle 118, latch 108) and 4.3 s for ota_alone.
Every process of the run took 159.8 CPU minutes, against the 150 of the run-
time budget, which stands in signoff/pending, and the run took 24.5 minutes on
8 cores.

![Spectrum of the tone run](doc/tone_spectrum.png)

The plot shows the spectrum of the 224 bits of clocks 33 to 256 of the tone run
at tt made by `make tone` in a fresh clone of commit df12b3f (extracted OTA),
whose bits equal those of the sign-off run above (the same circuit, and
tone_error_db 0.0932 dB, phase -122.01 degrees). The record is short, so the
noise notch at 455 kHz is only roughly resolved. In-band SNDR is a figure of
the behavioural model, which is not built yet.

## 4 Layout

The first-integrator OTA with its CMFB is drawn by layout/ota.py (gdstk, with
the kit's PCells built at run time) in 78.2 um x 83.0 um, inside the
80 um x 90 um budget. The input pair is common-centroid with dummies, and the
two halves are symmetric about the vertical axis. The Miller capacitors lie
over the transistors. `signoff run signoff/ota.toml` checks DRC, LVS and the
extraction, and every bench of signoff/masbpres.toml simulates the extracted
OTA (capacitance only) with its parallel fingers merged into copies by
layout/fingers.py. The other blocks are simulated from their schematics with
estimated wiring.

![Layout of the OTA](doc/ota_layout.png)

## 5 Use

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45, KLayout, Magic and Netgen, and the IHP SG13G2 kit under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

Set-up and the main job (the modulator at typical: tone figure, power, the
model on the same stimulus and the spectrum plot doc/tone_spectrum.png) are one
command on a fresh machine:

    make tone

It runs `signoff sim` on the tone bench at tt, prints its rows and fails when a
row fails or the run leaves no bitstream to plot.

The tests (Python environment, gm/ID tables, the unit tests, the OTA layout
and its extraction, then `signoff run` whole on each configuration in
signoff/, then a table of each bench's CPU time) are one command too:

    make test

`bash .ci/run` installs the system packages it needs, runs `make test`, prints
the CPU time of every process of the run and then signoff/pending.

The production trim procedure reads captured idle bitstreams (65,536 samples
of 0 and 1, 64 a line, plain or gzipped) taken at code N and prints the trim
code, or exits with status 1 on a refused stream or result and 3 when more
captures are needed (doc/datasheet.rst, section 8):

    build/venv/bin/python -m masbpres.production_trim CAPTURE [CAPTURE ...] --code N

Targets outside CI are listed below.

| Target | What it does |
|---|---|
| `make layout` | build/gds/ota.gds and the merged extraction |
| `make crossings` | each block's shortest bench at the corner crossings, written to doc/crossings_table.rst (doc/corners.rst) |
| `make long_tone` | four 2,048-clock transistor records at tt and -3 dBFS against the model on the in-band noise, about three hours on four cores |
| `make trim_accuracy` | worst and rms error of the procedure's estimate of g over 48 model parts |
| `make schematic_ota` | the OTA rows with the schematic OTA, for the datasheet's side-by-side table |
| `make datasheet RUN=...` | the datasheet's results and SNDR tables and its plots (SNDR against level, the model spectrum, g against code) from the runs of `make test` |

## 6 Files

The table below lists where each part of the design is kept.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: tgate, clkgen, bias, ota, quant (leaf cells), int1, int2 and masbpres (parents) |
| layout/ | The OTA layout script, the PCell builder and the finger merge of the extraction |
| benches/ | ngspice decks and bench scripts: tone, ota_ac, settle, latch, offset, startup, trim, trim_step, model, ota_alone, the long tone records and the configurations run outside CI |
| sizing/ | Device sweeps, gm/ID tables, output-conductance fit and switch sweep |
| masbpres/ | Measurement code: bitstream, tone bin and phase, ideal loop, transitions, power, ring and its fit, trim code choice and bit weights, block runs, the SNDR estimator and the production trim procedure |
| masbpres/model/ | Behavioural model: the loop, its parameters and the idle capture |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | Unit tests, the planted faults (tests/faults/) and the procedure's test streams (tests/cases/trim/, written by tools/make_trim_cases.py) |
| tools/ | CPU table, plots, results and crossing tables, the long-record comparison, the trim cases and the procedure's accuracy |
| doc/ | Datasheet, design review, design failures, corners and mismatch, plots |
