# ------------------------------------------------------------------------------
# resonator.py  resonator free ring on transistors, shared by the trim benches
# ------------------------------------------------------------------------------
"""INT1 and INT2 ring with the quantizer left out and D held at +1.

The DAC select outputs are then phase 1 itself (DP) and off (DN), and the
resonator rings from power-up around the offset that the constant DAC charge
sets. One ngspice session serves every ring of a run, so that every ring sees
the same mismatch draw.
"""

import os
import pathlib
import sys
import time

import numpy as np

from masbpres import measure
from masbpres.ring import fit_ring
from masbpres.spice import Session

# ------------------------------------------------------------------------------
# Ring settings
# ------------------------------------------------------------------------------

# chgtol is loosened tenfold, which cuts a third of the time points; against
# gear at reltol 1e-4 the figure moved no more than at reltol 2e-3.
SETTING = "method=gear reltol=1e-3 chgtol=1e-13 rshunt=1e12"

# The output common mode comes down from the rail over about 10 clocks, and
# with mismatch it leaks into B. Fits from clock 3 were 0.005 % off the settled
# ring, so the fit starts at clock 8.
FIRST, LAST = 8, 15
RAIL = 0.6

# A 2 ns grid let a step into the early phase edge 1 ns after CLK at ff_cold
# reach the NaN, so the grid is 1 ns.
GRID_NS = 24
GRID_STEP_NS = 1
RAMP_STEP_NS = 5

# Steps of 20 ns through the slow settling tail at ss_hot moved g by 0.01 %
# against gear at reltol 1e-4, so the step is held to 10 ns.
MAX_STEP = 10e-9

SAVED = ["v(bp)", "v(bn)", "v(vdd)"] + [f"v(trim{bit})" for bit in range(5)]


class RingSetupError(Exception):
    pass


# Supply, references and bias of the bench environment, ramped together; the
# block runs share them.
ENVIRONMENT = """\
vvdd  vdd    0 pwl(0 0 {tramp} {vsup})
vcm   vcm_s  0 pwl(0 0 {tramp} 0.60)
vcmi  vcmi_s 0 pwl(0 0 {tramp} 0.35)
vrefp vrp_s  0 pwl(0 0 {tramp} 0.85)
vrefn vrn_s  0 pwl(0 0 {tramp} 0.35)
rcm   vcm_s  vcm   20
rcmi  vcmi_s vcmi  20
rrefp vrp_s  vrefp 20
rrefn vrn_s  vrefn 20
ibias 0 ibias_s pwl(0 0 {tramp} 10u)
rbleed ibias_s 0 1meg
rbias ibias_s ibias 1
"""


DECK = """masbpres resonator free ring with D held
.include {header}
.include {netlist}
.include {root}/cells/int1.sp
.include {root}/cells/int2.sp
.options {setting}
.options num_threads=1

.param tclk  = {{1/1.82e6}}
.param tramp = 1u
.param vsup  = {vdd}
.param t4 = 1 t3 = 0 t2 = 0 t1 = 0 t0 = 0

* supply, references and bias, ramped together
{environment}
* input at common mode
rinp  vcm inp 1k
rinn  vcm inn 1k

vclk  clk_s 0 pulse(0 {{vsup}} {{tramp}} 2n 2n {{tclk/2 - 2n}} {{tclk}})
rclk  clk_s clk 100

* time-point grid
* The corners of this source become time points every {step} ns over the first
* {grid} ns after every CLK edge, which keeps large steps off the internal phase
* edges. A large step into an edge gives a NaN in the PSP evaluation that no
* retry recovers from.
vgrid grid 0 pwl({grid_points} {{tclk/2}} 0) r=0 td={{tramp}}
rgrid grid 0 1k
* Steps of 10 ns through the supply ramp gave the same NaN at ss_cold, where
* the devices turn on, so the ramp carries a grid of its own.
vramp ramp 0 pwl({ramp_points})
rramp ramp 0 1k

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


def grid_points(span_ns=GRID_NS, step_ns=GRID_STEP_NS):
    """PWL corners alternating 0 and 1 every `step_ns`."""
    return " ".join(f"{ns}n {index % 2}" for index, ns in enumerate(range(0, span_ns + 1, step_ns)))


def ramp_points(step_ns=RAMP_STEP_NS):
    """PWL corners alternating 0 and 1 every `step_ns` over the supply ramp."""
    return grid_points(round(measure.START * 1e9), step_ns)


def write_deck(folder, header, netlist, vdd, setting=SETTING, int1=None, grid_ns=GRID_NS,
               grid_step_ns=GRID_STEP_NS, ramp_step_ns=RAMP_STEP_NS):
    """The ring deck in `folder`; `int1` replaces cells/int1.sp for a copy in a run folder."""
    root = pathlib.Path(__file__).resolve().parents[1]
    text = DECK.format(environment=ENVIRONMENT, header=header, netlist=netlist, root=root, vdd=vdd, setting=setting,
                       grid=grid_ns, step=grid_step_ns, grid_points=grid_points(grid_ns, grid_step_ns),
                       ramp_points=ramp_points(ramp_step_ns))
    if int1 is not None:
        text = text.replace(f".include {root}/cells/int1.sp", f".include {int1}")
    deck = pathlib.Path(folder).resolve() / "ring.sp"
    deck.write_text(text)
    return deck


def cpu_seconds(pid):
    """User plus system CPU seconds of a running process."""
    text = pathlib.Path(f"/proc/{pid}/stat").read_text()
    fields = text[text.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


# ------------------------------------------------------------------------------
# Session of rings
# ------------------------------------------------------------------------------

class Resonator:
    """One ngspice session of the ring deck; every ring is logged in rings.txt."""

    def __init__(self, folder, header, netlist, vdd, setting=SETTING, int1=None,
                 first=FIRST, last=LAST, grid_ns=GRID_NS, grid_step_ns=GRID_STEP_NS,
                 max_step=MAX_STEP, ramp_step_ns=RAMP_STEP_NS):
        self.folder = pathlib.Path(folder).resolve()
        self.setting = setting
        self.first, self.last = first, last
        self.max_step = max_step
        deck = write_deck(self.folder, header, netlist, vdd, setting, int1, grid_ns, grid_step_ns,
                          ramp_step_ns)
        self.session = Session(deck, self.folder)
        self.record = open(self.folder / "rings.txt", "a")
        self.record.write(f"# {setting}, clocks {first} to {last}, grid {grid_step_ns} ns to {grid_ns} ns, "
                          f"step at most {max_step * 1e9:g} ns\n"
                          f"# tag code temp_C vdd_V cpu_s wall_s g_error_pct r ring_mV residual_uV\n")

    @classmethod
    def from_environment(cls, **options):
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                   os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), **options)

    def ring(self, code, temp, vdd, tag):
        """Ring at one trim code, temperature and supply; returns the fitted Ring."""
        # alterparam takes one parameter a line and ignores the rest of a line
        bits = [(code >> i) & 1 for i in range(5)]
        alter = "".join(f"alterparam t{i}={bit}\n" for i, bit in enumerate(bits))
        stop = measure.clock_start(self.last + 1)
        pid = self.session.process.pid
        cpu, wall = cpu_seconds(pid), time.monotonic()
        self.session.command(f"{alter}alterparam vsup={vdd}\nreset\n"
                             f"option temp={temp}\noption {self.setting}\n"
                             f"save {' '.join(SAVED)}\ntran {self.max_step:.3e} {stop:.6e}")
        cpu, wall = cpu_seconds(pid) - cpu, time.monotonic() - wall
        wave = self.folder / f"ring_{tag}.txt"
        self.session.command(f"set wr_singlescale\nset wr_vecnames\nwrdata {wave.name} {' '.join(SAVED)}")
        times, columns = measure.read_wrdata(wave, SAVED)
        check_setup(code, vdd, columns["v(vdd)"][-1], [columns[f"v(trim{i})"][-1] for i in range(5)])
        fit = fit_ring(samples(times, columns["v(bp)"] - columns["v(bn)"], self.first, self.last),
                       rail=RAIL)
        self.record.write(f"{tag} {code} {temp:g} {vdd:g} {cpu:.2f} {wall:.1f} "
                          f"{fit.g_error * 100:+.5f} {fit.r:.5f} {fit.amplitude * 1e3:.1f} "
                          f"{fit.residual * 1e6:.2f}\n")
        self.record.flush()
        print(f"ring {tag}: code {code} {temp:g} C {vdd:g} V  g error {fit.g_error * 100:+.4f} %  "
              f"r {fit.r:.5f}  ring {fit.amplitude * 1e3:.1f} mV  {cpu:.1f} CPU s", file=sys.stderr)
        return fit

    def close(self):
        self.record.close()
        self.session.close()


def check_setup(code, vdd, supply, levels):
    """The supply and trim pins at the end of a ring must be those asked for."""
    if abs(supply - vdd) > 0.005 * vdd:
        raise RingSetupError(f"supply at {supply:.4f} V, where {vdd:g} V was asked for")
    for bit, level in enumerate(levels):
        wanted = (code >> bit) & 1
        if abs(level / vdd - wanted) > 0.1:
            raise RingSetupError(f"TRIM{bit} at {level:.3f} V for code {code}, where bit {bit} is {wanted}")


def samples(times, b, first, last):
    """B[first..last]; B[n] is held in phase 2, so read it just before clock n + 1 starts."""
    instants = [measure.clock_start(n + 1) - 10e-9 for n in range(first, last + 1)]
    if instants[-1] > times[-1]:
        raise measure.MeasureError(f"ring ends at {times[-1]:.3e} s, before clock {last + 1}")
    return np.interp(instants, times, b)
