#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py  resonator free ring and trim search
# ------------------------------------------------------------------------------
"""Trim bench: find the code at 27 C and 1.2 V, hold it, ring at the corner.

The quantizer is left out and D is held at +1, so the DAC select outputs are
phase 1 itself (DP) and off (DN). The resonator then rings freely from
power-up around the offset that the constant DAC charge sets. One ngspice session serves every ring of a sample, so that every
ring sees the same mismatch draw.
"""

import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import batch, measure, trim_search  # noqa: E402
from masbpres.ring import fit_ring  # noqa: E402
from masbpres.spice import Session, SpiceError  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.2
FIRST, LAST = 9, 32
RAIL = 0.6

DECK = """masbpres trim: resonator free ring with D held
.include {header}
.include {netlist}
.include {root}/cells/int1.sp
.include {root}/cells/int2.sp
.options method=gear reltol=2e-3 rshunt=1e12

.param tclk  = {{1/1.82e6}}
.param tramp = 1u
.param vsup  = {vdd}
.param t4 = 1 t3 = 0 t2 = 0 t1 = 0 t0 = 0

* supply, references and bias, ramped together
vvdd  vdd    0 pwl(0 0 {{tramp}} {{vsup}})
vcm   vcm_s  0 pwl(0 0 {{tramp}} 0.60)
vcmi  vcmi_s 0 pwl(0 0 {{tramp}} 0.35)
vrefp vrp_s  0 pwl(0 0 {{tramp}} 0.85)
vrefn vrn_s  0 pwl(0 0 {{tramp}} 0.35)
rcm   vcm_s  vcm   20
rcmi  vcmi_s vcmi  20
rrefp vrp_s  vrefp 20
rrefn vrn_s  vrefn 20
ibias 0 ibias_s pwl(0 0 {{tramp}} 10u)
rbleed ibias_s 0 1meg
rbias ibias_s ibias 1

* input at common mode
rinp  vcm inp 1k
rinn  vcm inn 1k

vclk  clk_s 0 pulse(0 {{vsup}} {{tramp}} 2n 2n {{tclk/2 - 2n}} {{tclk}})
rclk  clk_s clk 100

* trim pins
vt4 t4_s 0 pwl(0 0 {{tramp}} {{t4*vsup}})
vt3 t3_s 0 pwl(0 0 {{tramp}} {{t3*vsup}})
vt2 t2_s 0 pwl(0 0 {{tramp}} {{t2*vsup}})
vt1 t1_s 0 pwl(0 0 {{tramp}} {{t1*vsup}})
vt0 t0_s 0 pwl(0 0 {{tramp}} {{t0*vsup}})
rt4 t4_s trim4 1k
rt3 t3_s trim3 1k
rt2 t2_s trim2 1k
rt1 t1_s trim1 1k
rt0 t0_s trim0 1k

xclk  vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkgen
xbias vdd 0 ibias iota1 iota2 iquant bias
* DAC select with D held at +1: DP = PH1, DN off
xint1 vdd 0 inp inn vrefp vrefn vcm vcmi iota1 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+     ph1 ph1b 0 vdd bp bn trim4 trim3 trim2 trim1 trim0 ap an int1
xint2 vdd 0 ap an vcm vcmi iota2 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb bp bn int2
* quantizer input load (26 fF a side in the latch bench), unused bias output
cprep bp 0 26f
cpren bn 0 26f
rquant vdd iquant 100k
.end
"""


def ring(session, folder, code, temp, vdd, tag):
    bits = {f"t{i}": (code >> i) & 1 for i in range(5)}
    params = " ".join(f"{k}={v}" for k, v in bits.items())
    stop = measure.clock_start(LAST + 2)
    for options in batch.LADDER:
        try:
            session.command(f"alterparam {params}\nalterparam vsup={vdd}\nreset\n"
                            f"option temp={temp}\noption {options}\n"
                            f"save v(bp) v(bn)\ntran 20n {stop:.6e}")
            break
        except SpiceError as error:
            if batch.COLLAPSE not in str(error).lower():
                raise
            print(f"ring {tag}: time step collapsed with {options}", file=sys.stderr)
    else:
        raise SpiceError(f"ring {tag}: every integration setting collapsed")
    wave = folder / f"ring_{tag}.txt"
    session.command(f"set wr_singlescale\nset wr_vecnames\nwrdata {wave.name} v(bp) v(bn)")
    time, columns = measure.read_wrdata(wave, ["v(bp)", "v(bn)"])
    b = columns["v(bp)"] - columns["v(bn)"]
    # B[n] is held in phase 2, so read it just before clock n + 1 starts
    instants = [measure.clock_start(n + 1) - 10e-9 for n in range(FIRST, LAST + 1)]
    samples = np.interp(instants, time, b)
    fit = fit_ring(samples, rail=RAIL)
    print(f"ring {tag}: code {code} {temp} C {vdd} V  g error {fit.g_error * 100:+.4f} %  "
          f"r {fit.r:.5f}  ring {fit.amplitude * 1e3:.1f} mV", file=sys.stderr)
    return fit.g_error


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    deck = folder / "ring.sp"
    deck.write_text(DECK.format(header=os.environ["SIGNOFF_HEADER"],
                                netlist=os.environ["SIGNOFF_NETLIST"], root=ROOT, vdd=vdd))
    session = Session(deck, folder)
    same = abs(temp - TRIM_TEMP) < 1e-9 and abs(vdd - TRIM_VDD) < 1e-9
    at_trim, at_corner = {}, {}

    def trim_ring(code):
        if code not in at_trim:
            at_trim[code] = ring(session, folder, code, TRIM_TEMP, TRIM_VDD, f"trim{code}")
        return at_trim[code]

    def corner_ring(code):
        if same:
            return trim_ring(code)
        if code not in at_corner:
            at_corner[code] = ring(session, folder, code, temp, vdd, f"corner{code}")
        return at_corner[code]

    try:
        # search at 27 C and 1.2 V
        code = trim_search.predict(trim_search.MID, trim_ring(trim_search.MID))
        code = trim_search.refine(code, trim_ring(code))
        trim_ring(code)

        # hold every code a production estimate could return, ring at the corner
        errors = [corner_ring(c) for c in trim_search.candidates(code, at_trim[code])]
        untrimmed = corner_ring(trim_search.MID)
    finally:
        session.close()
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        (folder / "cpu_seconds.txt").write_text(f"{used.ru_utime + used.ru_stime:.2f}\n")

    print(f"trim_code = {code}")
    print(f"g_error_pct = {trim_search.worst(errors) * 100:.4f}")
    print(f"g_error_untrimmed_pct = {untrimmed * 100:.4f}")


if __name__ == "__main__":
    main()
