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

The table below is spec/table.md of the `signoff run` made by `bash .ci/run`
in a fresh clone of commit 398dd8a on 21 December 2026, which ended in
SIGNOFF OPEN. Every figure comes from the schematic (no block is drawn yet).
The rows on the behavioural model are not measured because the model is not
built, and they stand in signoff/pending. After that run only the bench
time-outs of the sign-off configuration, the reasons in signoff/pending and
the documents changed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| 455 kHz bin of the bitstream over clocks 33 to 256 after power-up against its ideal value, -6 dBFS input, transistors, typical | at least -1, at most 1 | 0.0932 | dB | tt | 0.0932 | 0.0932 | met on the schematic |
| 455 kHz bin of the bitstream over clocks 33 to 256 after power-up against its ideal value, -6 dBFS input, transistors, every corner | at least -1, at most 1 | 0.0932 | dB | tt | -0.067 | 0.0932 | met on the schematic |
| supply power of the whole macro while it converts the tone, transistors | at most 1 | 0.6116 | mW | tt | 0.6116 | 0.6116 | met on the schematic |
| OTA differential DC gain, extracted once drawn | at least 55 | 75.693 | dB | ss_hot | 75.693 | 81.455 | met on the schematic |
| differential loop phase margin of the first-integrator OTA in its switched-capacitor load, worse of its integrating and holding states, extracted once drawn | at least 60 | 70.015 | deg | ss_hot | 70.015 | 85.345 | met on the schematic |
| differential loop phase margin of the second-integrator OTA in its own load, worse of its two phase states | at least 60 | 85.299 | deg | ss_hot | 85.299 | 93.342 | met on the schematic |
| common-mode loop phase margin through the CMFB, worst phase state of either integrator | at least 60 | 79.326 | deg | ss_hot | 79.326 | 84.951 | met on the schematic |
| first-integrator differential settling to 0.1 % of its step, worse of integrating and recovering from its load, extracted once drawn | at most 200 | 181.46 | ns | ss_hot | 104.4 | 181.46 | met on the schematic |
| output common-mode error of both OTAs at the end of clock 24, after power-up and after release from either rail | at most 10 | 5.1473 | mV | ss_cold | 0.0755 | 5.1473 | met on the schematic |
| quantizer decision time at 1 mV overdrive of either sign, transistors | at most 20 | 1.543 | ns | ss_cold | 0.629 | 1.543 | met on the schematic |
| error of g with the code found at 27 C and 1.2 V held, from the resonator free ring with the quantizer open, transistors, every corner and mismatch sample | at least -0.2, at most 0.2 | -0.1256 | % | ss_hot sample 3 | -0.1256 | 0.0595 | met on the schematic |
| error of g at mid-code, reported, transistors | no limit | -0.0471 | % | tt sample 1 | -0.1256 | 0.0595 | measured on the schematic (stretch) |
| model against transistors on the 455 kHz tone bin of the same run, model parameters from block runs at the same corner | at least -0.5, at most 0.5 |  | dB |  |  |  | not measured |
| in-band SNDR over 450 to 460 kHz at -3 dBFS after trim, worst of 8 fixed tone phases and noise seeds, model | at least 54 |  | dB |  |  |  | not measured |
| stretch goal for the in-band SNDR after trim, model | at least 56 |  | dB |  |  |  | not measured (stretch) |
| in-band SNDR at mid-code, reported, model | no limit |  | dB |  |  |  | not measured (stretch) |
| second-integrator differential settling to 0.1 % while driving CG and the preamp | at most 200 | 170.46 | ns | ss_hot | 102.87 | 170.46 | met on the schematic |
| output transitions of the quantizer away from the 30 ns after a strobe, with large swings in phase 1 and inputs of 0 and 50 uV at the strobe | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| smallest non-overlap of the two clock phases and of their complements | at least 3 | 4.216 | ns | ff_cold | 4.216 | 10.856 | met on the schematic |
| largest gap between one phase falling and the other rising | at most 15 | 10.873 | ns | ss_hot | 4.223 | 10.873 | met on the schematic |

![Spectrum of the tone run](doc/tone_spectrum.png)

The plot shows the spectrum of the 224 bits of clocks 33 to 256 from the tone
run at tt of the same sign-off run (schematic). The record is short, so the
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

Set-up and the main job (the modulator at typical: tone figure, power and the
spectrum plot doc/tone_spectrum.png) are one command on a fresh machine:

    make tone

It runs `signoff sim` on the tone bench at tt and prints its rows. While the
behavioural model is not built, the model agreement row is not measured, so
`signoff sim` ends with status 1 and the job says so. The job fails when the
tone run leaves no bitstream to plot.

The tests (Python environment, gm/ID tables, the unit tests, the OTA layout
and its extraction, then `signoff run` whole on each configuration in
signoff/, then a table of each bench's CPU time) are one command too:

    make test

`bash .ci/run` installs the system packages it needs, runs `make test`, prints
the CPU time of every process of the run and then signoff/pending.

Other targets are `make layout` (build/gds/ota.gds and the merged extraction)
and `make crossings`, which runs each block's shortest bench at the corner
crossings outside CI and writes doc/crossings_table.rst (doc/corners.rst).

## 6 Files

The table below lists where each part of the design is kept.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: tgate, clkgen, bias, ota, quant (leaf cells), int1, int2 and masbpres (parents) |
| layout/ | The OTA layout script, the PCell builder and the finger merge of the extraction |
| benches/ | ngspice decks and bench scripts: tone, ota_ac, settle, latch, offset, startup, trim, trim_step, ota_alone, and the crossing corners |
| sizing/ | Device sweeps, gm/ID tables, output-conductance fit and switch sweep |
| masbpres/ | Measurement code: bitstream, tone bin and phase, ideal loop, transitions, power, ring and its fit, trim code choice and bit weights |
| signoff/ | Sign-off configurations, the locked limits and the pending list |
| tests/ | Unit tests, and the planted faults (tests/faults/) |
| tools/ | CPU table, spectrum, layout picture and crossing table scripts |
| doc/ | Design review, design failures, corners and mismatch, plots |
