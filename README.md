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

RESULTS_PLACEHOLDER

## 4 Use

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

Set-up and the main job (the modulator at typical: tone figure, power and the
spectrum plot doc/tone_spectrum.png) are one command on a fresh machine:

    python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && PATH=$PWD/build/venv/bin:$PATH make tables tone

The tests (the unit tests, then `signoff run` whole on each configuration in
signoff/, then the CPU table) are:

    bash .ci/run

which installs what it uses and runs `make test`.

## 5 Files

The table below lists where each part of the design is kept.

| Path | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block: tgate, clkgen, bias, ota, quant (leaf cells), int1, int2 and masbpres (parents) |
| benches/ | ngspice decks and bench scripts: tone, ota_ac, settle, latch, startup, trim |
| sizing/ | Device sweeps, gm/ID tables, output-conductance fit and switch sweep |
| masbpres/ | Measurement code: bitstream and tone bin, power, ring fit, trim code choice |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests of the measurement and sizing code |
| doc/ | Design review, design failures and plots |
