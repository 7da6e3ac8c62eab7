# ------------------------------------------------------------------------------
# blockruns.py  integrator coefficients and OTA1 noise from transistor runs
# ------------------------------------------------------------------------------
"""Coefficients of the behavioural model, in its own signs and units:

    B[n] = p2 B[n-1] + b A[n-1]
    A[n] = p1 A[n-1] + a_dac VREF D[n-1] - a_in U[n] - g1 B[n]

A, B and U are differential volts and VREF is 0.5 V, so every coefficient of a
working circuit is positive. Each equation is fitted with an offset term of
its own, which the model leaves out.
"""

import dataclasses
import math
import pathlib
import re

import numpy as np

from masbpres import batch, resonator
from masbpres import measure as waveform

VREF = 0.5
SWING = 0.6

# ------------------------------------------------------------------------------
# Transient
# ------------------------------------------------------------------------------

# Nine clocks take two thirds of the Newton iterations of a resonator ring,
# which keeps the run inside the 25 CPU s that sit beside a 30 s ring. Clock 1
# still carries the power-up (a 0.24 mV misfit of INT2 where later clocks fit
# within 5 uV), so the equations start at clock 2. The integration setting is
# the ring's. Against gear at reltol 1e-4 at tt it moved b by 0.03 % and each
# leak 1 - p by 1e-4.
CLOCKS = 9
FIRST = 2
SEED = 20240

# bench levels, differential volts
U_RANGE  = 0.2
A_TARGET = 0.25
B_TARGET = 0.35
B_LIMIT  = 0.4
A_LIMIT  = 0.3
EDGE     = 2e-9

# read before the end of phase 2, where the ring reads B too
READ_LEAD = 10e-9

# ------------------------------------------------------------------------------
# Fit limits
# ------------------------------------------------------------------------------

# The fits at tt, ss_hot and ff_cold left at most 2e-5 of the rms step.
MIN_EQUATIONS = 8
MIN_SINGULAR  = 1e-6
MAX_RESIDUAL  = 2e-4

# Sanity windows only: a capacitor drawn at twice or half its size must give a
# figure for the model to judge, not a refusal here.
WINDOWS = {
    "a_in":  (0.05, 1.0),
    "a_dac": (0.05, 1.0),
    "g1":    (0.25, 4.0),
    "b":     (0.5, 8.0),
    "p1":    (0.9, 1.01),
    "p2":    (0.9, 1.01),
}

# ------------------------------------------------------------------------------
# Noise run
# ------------------------------------------------------------------------------

# Between the flicker corner and the loop's unity-gain frequency the density
# is flat within 6 % over 2.5 to 10 MHz at tt, ss_hot and ff_cold, and lowest
# near 5 MHz.
NOISE_HZ        = 5e6
WHITE_BAND      = (2.5e6, 10e6)
WHITE_TOLERANCE = 0.1
AC_RANGE        = (1e4, 1e9)
NOISE_RANGE     = (1e4, 1e8)
CM_TOLERANCE    = 5e-3


class BlockRunError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Fit:
    coefficients: dict
    offset: float
    residual: float
    signal: float
    equations: int


@dataclasses.dataclass(frozen=True)
class Blocks:
    a_in: float
    a_dac: float
    b: float
    p1: float
    p2: float
    g1: float
    offset1: float
    offset2: float
    residual1: float
    residual2: float
    noise_density: float
    noise_hz: float
    unity_hz: float
    temp: float
    vdd: float
    cpu_s: float


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def _regress(columns, target, names):
    """Least squares of target on the named columns and a constant."""
    target = np.asarray(target, dtype=float)
    columns = [np.asarray(column, dtype=float) for column in columns]
    if any(column.shape != target.shape for column in columns) or target.ndim != 1:
        raise BlockRunError("record lengths differ")
    if len(target) < MIN_EQUATIONS:
        raise BlockRunError(f"{len(target)} equations, at least {MIN_EQUATIONS} needed")
    if not all(np.all(np.isfinite(column)) for column in columns + [target]):
        raise BlockRunError("record holds non-numbers")

    # rank from the columns scaled to unit length, so that units do not enter
    matrix = np.column_stack(columns + [np.ones(len(target))])
    norms = np.linalg.norm(matrix, axis=0)
    if np.any(norms == 0):
        raise BlockRunError("fit is rank-deficient (a column is zero)")
    singular = np.linalg.svd(matrix / norms, compute_uv=False)
    if singular[-1] < MIN_SINGULAR * singular[0]:
        raise BlockRunError(f"fit is rank-deficient (singular values {singular[-1] / singular[0]:.1e} apart)")

    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))
    return dict(zip(names, map(float, solution[:-1]))), float(solution[-1]), residual


def _checked(coefficients, offset, residual, steps, equations):
    signal = float(np.sqrt(np.mean(steps ** 2)))
    if residual > MAX_RESIDUAL * signal:
        raise BlockRunError(f"fit residual {residual * 1e6:.1f} uV exceeds {MAX_RESIDUAL * 100:g} % "
                            f"of the rms step of {signal * 1e3:.1f} mV")
    for name, value in coefficients.items():
        low, high = WINDOWS[name]
        if value < 0:
            raise BlockRunError(f"{name} = {value:.4f}, so its sign in the circuit is swapped")
        if not low <= value <= high:
            raise BlockRunError(f"{name} = {value:.5f} outside {low:g} to {high:g}")
    return Fit(coefficients, offset, residual, signal, equations)


def fit_int1(a, u, d, b):
    """p1, a_dac, a_in and g1 from A[0..N], U[1..N], D[0..N-1] and B[1..N]."""
    a = np.asarray(a, dtype=float)
    if a.ndim != 1 or len(a) != len(u) + 1:
        raise BlockRunError("A needs one sample more than U, D and B")
    columns = [a[:-1], VREF * np.asarray(d, dtype=float), -np.asarray(u, dtype=float),
               -np.asarray(b, dtype=float)]
    values, offset, residual = _regress(columns, a[1:], ["p1", "a_dac", "a_in", "g1"])
    return _checked(values, offset, residual, np.diff(a), len(u))


def fit_int2(b, a):
    """p2 and b from B[0..N] and A[0..N-1]."""
    b = np.asarray(b, dtype=float)
    if b.ndim != 1 or len(b) != len(a) + 1:
        raise BlockRunError("B needs one sample more than A")
    values, offset, residual = _regress([b[:-1], a], b[1:], ["p2", "b"])
    return _checked(values, offset, residual, np.diff(b), len(a))


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Stimulus:
    u: np.ndarray        # U[n] of clock n
    d: np.ndarray        # D[n-1], the DAC level of clock n
    b_drive: np.ndarray  # B[n], sampled by CG in clock n
    a_drive: np.ndarray  # A[n-1], taken by CAB in clock n


def stimulus(clocks=CLOCKS, seed=SEED):
    """Bench levels of clocks 1..N.

    B for INT1 and A for INT2 steer the nominal states to random targets, so
    that the states spread over the swing without leaving it. A ends near zero
    to hold OTA1 at mid-swing for the noise run.
    """
    rng = np.random.default_rng(seed)
    u = rng.uniform(-U_RANGE, U_RANGE, size=clocks)
    a_target = rng.uniform(-A_TARGET, A_TARGET, size=clocks)
    b_target = rng.uniform(-B_TARGET, B_TARGET, size=clocks)
    a_target[-1] = 0.0

    # The running sum of D stays within one step, so that a DAC capacitor
    # drawn at twice its size moves A by one DAC step at most and still gives
    # a fit for the model to judge.
    d = np.empty(clocks)
    total = 0.0
    for n, draw in enumerate(rng.choice([-1.0, 1.0], size=clocks)):
        d[n] = -np.sign(total) if abs(total) >= 1.0 else draw
        total += d[n]

    # INT1 at a = 0.25 and g1 = 1
    b_drive = np.empty(clocks)
    a_state = 0.0
    for n in range(clocks):
        charge = 0.25 * VREF * d[n] - 0.25 * u[n]
        b_drive[n] = np.clip(a_state + charge - a_target[n], -B_LIMIT, B_LIMIT)
        a_state += charge - b_drive[n]

    # INT2 at b = 2
    a_drive = np.empty(clocks)
    b_state = 0.0
    for n in range(clocks):
        a_drive[n] = np.clip((b_target[n] - b_state) / 2.0, -A_LIMIT, A_LIMIT)
        b_state += 2.0 * a_drive[n]
    return Stimulus(u, d, b_drive, a_drive)


def level_points(levels, base=0.0, scale=1.0):
    """PWL corners of base + scale * level, one level a clock.

    Each level rises with the supply ramp or changes in the middle of the
    phase 2 before its clock, while its plate sits on VCM.
    """
    values = base + scale * np.asarray(levels, dtype=float)
    points = [(0.0, base), (waveform.START, values[0])]
    for n in range(2, len(values) + 1):
        change = waveform.clock_start(n) - waveform.PERIOD / 4
        points += [(change, values[n - 2]), (change + EDGE, values[n - 1])]
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


# ------------------------------------------------------------------------------
# Transient deck
# ------------------------------------------------------------------------------

SAVED = ["v(ap)", "v(an)", "v(bp)", "v(bn)", "v(vdd)",
         "v(xint1.sp)", "v(xint1.sn)", "v(xint1.xota.cmc)"]

TRAN = """masbpres block runs: INT1 and INT2 driven by bench levels
.include {header}
.include {netlist}
.include {root}/cells/int1.sp
.include {root}/cells/int2.sp
.options {setting}
.options num_threads=1
.temp {temp}

.param tclk  = {{1/1.82e6}}
.param tramp = 1u
.param vsup  = {vdd}

* ------------------------------------------------------------------------------
* Supply, references, bias and clock
* ------------------------------------------------------------------------------
{environment}
vclk  clk_s 0 pulse(0 {{vsup}} {{tramp}} 2n 2n {{tclk/2 - 2n}} {{tclk}})
rclk  clk_s clk 100
xclk  vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb clkgen
xbias vdd 0 ibias iota1 iota2 iquant bias
rquant vdd iquant 100k

* time-point grid
* The corners of this source become time points every {step} ns over the first
* {grid} ns after every CLK edge, which keeps large steps off the internal phase
* edges. A large step into an edge gives a NaN in the PSP evaluation that no
* retry recovers from. The supply ramp carries a grid of its own.
vgrid grid 0 pwl({grid_points} {{tclk/2}} 0) r=0 td={{tramp}}
rgrid grid 0 1k
vramp ramp 0 pwl({ramp_points})
rramp ramp 0 1k

* ------------------------------------------------------------------------------
* INT1 from bench levels of U, D and B, loaded by CAB
* ------------------------------------------------------------------------------
vinp  inp_s 0 pwl({inp})
vinn  inn_s 0 pwl({inn})
rinp  inp_s inp 1k
rinn  inn_s inn 1k
vbsp  bsp 0 pwl({bsp})
vbsn  bsn 0 pwl({bsn})

* DAC select as the quantizer makes it, DP = PH1 AND D, DN = PH1 AND NOT D
vdsel dsel 0 pwl({dsel})
bdp   dp  0 v = v(ph1) * v(dsel)
bdn   dn  0 v = v(ph1) * (1 - v(dsel))
bdpb  dpb 0 v = v(vdd) - v(dp)
bdnb  dnb 0 v = v(vdd) - v(dn)

* trim code 16
rt4 vdd trim4 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

xint1 vdd 0 inp inn vrefp vrefn vcm vcmi iota1 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb
+     dp dpb dn dnb bsp bsn trim4 trim3 trim2 trim1 trim0 ap an int1

* CAB of INT2 with its left-plate switches, right plates on VCMI for the summing node
xlap1 lap ap  ph1 ph1b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xlap2 lap vcm ph2 ph2b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xlan1 lan an  ph1 ph1b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xlan2 lan vcm ph2 ph2b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xcabp1 vcmi lap cap_cmim w=18.205u l=18.205u
xcabp2 vcmi lap cap_cmim w=18.205u l=18.205u
xcabp3 vcmi lap cap_cmim w=18.205u l=18.205u
xcabp4 vcmi lap cap_cmim w=18.205u l=18.205u
xcabn1 vcmi lan cap_cmim w=18.205u l=18.205u
xcabn2 vcmi lan cap_cmim w=18.205u l=18.205u
xcabn3 vcmi lan cap_cmim w=18.205u l=18.205u
xcabn4 vcmi lan cap_cmim w=18.205u l=18.205u
clap lap 0 110f  $ estimated bottom plate and wire, as in int2.sp
clan lan 0 110f  $ estimated bottom plate and wire, as in int2.sp

* ------------------------------------------------------------------------------
* INT2 from bench levels of A, loaded by CG and the preamp
* ------------------------------------------------------------------------------
vasp  asp 0 pwl({asp})
vasn  asn 0 pwl({asn})

xint2 vdd 0 asp asn vcm vcmi iota2 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb bp bn int2

* CG of INT1 at code 16 with its left-plate switches, right plates on VCMI
xlgp1 lgp bp  ph1 ph1b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xlgp2 lgp vcm ph2 ph2b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xlgn1 lgn bn  ph1 ph1b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xlgn2 lgn vcm ph2 ph2b vdd 0 tgate wn=6u wp=18u l=0.35u ngp=2
xcgp1 vcmi lgp cap_cmim w=19.945u l=19.945u
xcgp2 vcmi lgp cap_cmim w=18.965u l=18.965u
xcgp3 vcmi lgp cap_cmim w=6.15u l=6.15u
xcgn1 vcmi lgn cap_cmim w=19.945u l=19.945u
xcgn2 vcmi lgn cap_cmim w=18.965u l=18.965u
xcgn3 vcmi lgn cap_cmim w=6.15u l=6.15u
clgp lgp 0 67f   $ estimated bottom plate and wire, as in int1.sp
clgn lgn 0 67f   $ estimated bottom plate and wire, as in int1.sp
cprep bp 0 26f
cpren bn 0 26f

.control
save {saved}
tran {max_step:.3e} {stop:.6e}
set wr_singlescale
set wr_vecnames
wrdata {wave} {saved}
.endc
.end
"""


def tran_deck(header, netlist, temp, vdd, levels, setting=resonator.SETTING, wave="blocks_wave.txt"):
    root = pathlib.Path(__file__).resolve().parents[1]
    clocks = len(levels.u)
    return TRAN.format(environment=resonator.ENVIRONMENT,
        header=header, netlist=netlist, root=root, temp=temp, vdd=vdd, setting=setting,
        grid=resonator.GRID_NS, step=resonator.GRID_STEP_NS, grid_points=resonator.grid_points(),
        ramp_points=resonator.ramp_points(),
        inp=level_points(levels.u, 0.6, 0.5), inn=level_points(levels.u, 0.6, -0.5),
        bsp=level_points(levels.b_drive, 0.6, 0.5), bsn=level_points(levels.b_drive, 0.6, -0.5),
        asp=level_points(levels.a_drive, 0.6, 0.5), asn=level_points(levels.a_drive, 0.6, -0.5),
        dsel=level_points((levels.d + 1.0) / 2.0),
        saved=" ".join(SAVED), max_step=resonator.MAX_STEP,
        stop=waveform.clock_start(clocks + 1), wave=wave)


# ------------------------------------------------------------------------------
# Noise and loop-gain deck
# ------------------------------------------------------------------------------

NOISE = """masbpres block runs: OTA1 held in its integrating state
.include {header}
.include {netlist}
.options sparse
.options num_threads=1
.temp {temp}

* ------------------------------------------------------------------------------
* Supply, references and bias
* ------------------------------------------------------------------------------
vvdd  vdd   0 dc {vdd}
vcm   vcm_s 0 dc 0.60
rcm   vcm_s vcm 20
ibias 0 ibias_s dc 10u
rbleed ibias_s 0 1meg
rbias ibias_s ibias 1
xbias vdd 0 ibias iota1 iota2 iquant bias
rota2 vdd iota2 50k
rquant vdd iquant 50k

* ------------------------------------------------------------------------------
* OTA1 in phase 2 with the INT1 capacitors
* ------------------------------------------------------------------------------
* The switches are their worst-case on-resistances from int1.sp and make no
* noise, so that the density is the OTA's own.
xota vdd 0 sp sn ap an vcm iota1 0 vdd vdd 0 ota

* Input-referred noise source between the INP gate and the capacitors. In
* series with the gate alone it let the operating point settle with the input
* device in triode and its cascode off.
vnin sp sump dc 0 ac 0

* differential loop break at the outputs, as in ota_ac.sp
vip op ap dc 0 ac 0
vin on an dc 0 ac 0
iip 0 op dc 0 ac 0
iin 0 on dc 0 ac 0

* CI1, bottom plates on the outputs
xci1p1 sump on cap_cmim w=19.945u l=19.945u
xci1p2 sump on cap_cmim w=19.945u l=19.945u
xci1n1 sn   op cap_cmim w=19.945u l=19.945u
xci1n2 sn   op cap_cmim w=19.945u l=19.945u

* CIN, CDAC and CG at code 16, right plates on the summing nodes
rrp rp sump 600 noisy=0
rrn rn sn   600 noisy=0
xcinp  rp lip cap_cmim w=14.09u l=14.09u
xcinn  rn lin cap_cmim w=14.09u l=14.09u
xcdacp rp ldp cap_cmim w=14.09u l=14.09u
xcdacn rn ldn cap_cmim w=14.09u l=14.09u
xcgp1  rp lgp cap_cmim w=19.945u l=19.945u
xcgp2  rp lgp cap_cmim w=18.965u l=18.965u
xcgp3  rp lgp cap_cmim w=6.15u l=6.15u
xcgn1  rn lgn cap_cmim w=19.945u l=19.945u
xcgn2  rn lgn cap_cmim w=18.965u l=18.965u
xcgn3  rn lgn cap_cmim w=6.15u l=6.15u
ctrp   rp vcm 54f     $ 15 trim units at bit 0
ctrn   rn vcm 54f     $ 15 trim units at bit 0

* left plates on VCM
rlip lip vcm 3.7k noisy=0
rlin lin vcm 3.7k noisy=0
rldp ldp vcm 3.7k noisy=0
rldn ldn vcm 3.7k noisy=0
rlgp lgp vcm 1.2k noisy=0
rlgn lgn vcm 1.2k noisy=0

* parasitics as estimated in int1.sp
cop  op   0 80f
con  on   0 80f
csp  sump 0 5f
csn  sn   0 5f
crp  rp   0 10f
crn  rn   0 10f
clip lip  0 15f
clin lin  0 15f
cldp ldp  0 15f
cldn ldn  0 15f
clgp lgp  0 67f
clgn lgn  0 67f

* ------------------------------------------------------------------------------
* Holds from the settled transient
* ------------------------------------------------------------------------------
* The summing nodes and the CMFB control node have no DC path. They are tied
* through noiseless 1 Mohm resistors to their transient levels, and the
* control node follows the output common mode plus its settled offset, as in
* ota_ac.sp. Summing nodes on fixed levels left the outputs on the rails, so
* their holds also feed the differential output back, as in ota_alone.sp.
* This servo reads the load side of the loop break, so that the injection
* opens it as well. Above 100 kHz the capacitors take over from the holds.
bhp hp 0 v = {hold:.7f} - 0.5*(v(op) - v(on))
bhn hn 0 v = {hold:.7f} + 0.5*(v(op) - v(on))
rhp hp sp 1e6 noisy=0
rhn hn sn 1e6 noisy=0
bcm hc 0 v = 0.5*(v(ap) + v(an)) + {cmc_offset:.7f}
rhc hc xota.cmc 1e6 noisy=0

.control
op
let cm_op = 0.5*(v(ap) + v(an))
let ad_op = v(ap) - v(an)
echo "blocks cm_op $&cm_op"
echo "blocks ad_op $&ad_op"

* differential loop gain, voltage then current injection
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 {ac_start:g} {ac_stop:g}
let tv = -(v(ap) - v(an))/(v(op) - v(on))
set tvplot = $curplot
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = -0.5
ac dec 40 {ac_start:g} {ac_stop:g}
let ia = i(vip) - i(vin)
let ti = ia/(1 - ia)
let tv = {{$tvplot}}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
set wr_singlescale
set wr_vecnames
wrdata {loop_file} loop_mag loop_deg
alter iip ac = 0
alter iin ac = 0

* noise referred to the differential OTA input
alter vnin ac = 1
noise v(ap,an) vnin dec 20 {noise_start:g} {noise_stop:g}
* the spectrum plot comes before the integrated one
setplot previous
wrdata {noise_file} inoise_spectrum onoise_spectrum
.endc
.end
"""


def noise_deck(header, netlist, temp, vdd, held, loop_file="blocks_loop.txt",
               noise_file="blocks_noise.txt"):
    return NOISE.format(header=header, netlist=netlist, temp=temp, vdd=vdd,
                        hold=0.5 * (held["sp"] + held["sn"]), cmc_offset=held["cmc_offset"],
                        ac_start=AC_RANGE[0], ac_stop=AC_RANGE[1], noise_start=NOISE_RANGE[0],
                        noise_stop=NOISE_RANGE[1], loop_file=loop_file, noise_file=noise_file)


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def read_instants(clocks=CLOCKS):
    """Instants of A[n] and B[n], n = 1..N, at the end of phase 2 of clock n.

    A[n] has settled there at the end of its integration, and B[n] is held,
    as the ring reads it. A read at the end of the next phase 1, where it
    drives CAB, moved by 5 uV.
    """
    return np.array([waveform.clock_start(n + 1) - READ_LEAD for n in range(1, clocks + 1)])


def states(time, columns, clocks=CLOCKS):
    """A[1..N] and B[1..N] of the transient."""
    instants = read_instants(clocks)
    try:
        a = waveform.sample_at(time, columns["v(ap)"] - columns["v(an)"], instants)
        b = waveform.sample_at(time, columns["v(bp)"] - columns["v(bn)"], instants)
    except waveform.MeasureError as error:
        raise BlockRunError(f"transient too short: {error}") from None
    for name, values in (("A", a), ("B", b)):
        if np.max(np.abs(values)) >= SWING:
            raise BlockRunError(f"{name} reached {np.max(np.abs(values)):.3f} V, "
                                f"outside the linear swing of {SWING:g} V")
    return a, b


def holds(time, columns, clocks=CLOCKS):
    """Summing nodes, output CM and CMFB offset of INT1 at the last read instant."""
    instant = read_instants(clocks)[-1:]
    value = {name: float(waveform.sample_at(time, columns[name], instant)[0]) for name in SAVED}
    common = 0.5 * (value["v(ap)"] + value["v(an)"])
    return {"sp": value["v(xint1.sp)"], "sn": value["v(xint1.sn)"], "cm": common,
            "cmc_offset": value["v(xint1.xota.cmc)"] - common}


def check_temperature(log, temp):
    """Every analysis must run at `temp`, not at the corner's own .temp."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)]
    if not found or any(abs(value - temp) > 1e-6 for value in found):
        raise BlockRunError(f"analyses ran at {found} C, where {temp:g} C was asked for")


def result_values(log, names):
    """Values that a deck echoes as 'blocks NAME VALUE'."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "blocks" and fields[1] in names:
            try:
                found[fields[1]] = float(fields[2])
            except ValueError:
                raise BlockRunError(f"garbled result line '{line.strip()}'") from None
    missing = [name for name in names if not math.isfinite(found.get(name, math.nan))]
    if missing:
        raise BlockRunError(f"deck printed no value of {', '.join(missing)}")
    return found


def read_spectrum(path, names):
    """Frequency and named columns of a wrdata file, checked finite."""
    try:
        header, table = waveform.read_table(path)
    except (FileNotFoundError, waveform.MeasureError) as error:
        raise BlockRunError(str(error)) from None
    lower = [name.lower() for name in header]
    missing = [name for name in names if name not in lower]
    if missing:
        raise BlockRunError(f"{path} has no column {', '.join(missing)}")
    return table[:, 0], {name: table[:, lower.index(name)] for name in names}


def unity_frequency(frequency, magnitude):
    """Last fall of the loop gain through unity, interpolated on log scales."""
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(~np.isfinite(magnitude)) or np.any(magnitude <= 0):
        raise BlockRunError("loop gain is not finite and positive")
    above = magnitude >= 1.0
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(falls) == 0:
        raise BlockRunError("loop gain never falls through unity")
    i = falls[-1]
    f0, f1 = math.log(frequency[i]), math.log(frequency[i + 1])
    m0, m1 = math.log(magnitude[i]), math.log(magnitude[i + 1])
    return math.exp(f0 - m0 * (f1 - f0) / (m1 - m0))


def white_density(frequency, density):
    """Input-referred density at NOISE_HZ, which must be flat over WHITE_BAND."""
    density = np.asarray(density, dtype=float)
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise BlockRunError("noise density is not finite and positive")
    log_f, log_density = np.log(frequency), np.log(density)

    def at(hz):
        if not frequency[0] <= hz <= frequency[-1]:
            raise BlockRunError(f"noise run does not reach {hz:.3g} Hz")
        return float(np.exp(np.interp(math.log(hz), log_f, log_density)))

    value = at(NOISE_HZ)
    for edge in WHITE_BAND:
        if abs(at(edge) / value - 1.0) > WHITE_TOLERANCE:
            raise BlockRunError(f"noise density is {at(edge) * 1e9:.2f} nV/rtHz at {edge:.3g} Hz "
                                f"against {value * 1e9:.2f} at {NOISE_HZ:.3g} Hz, so it is not white")
    return value


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

def _run(text, folder, name, temp):
    try:
        log = batch.run(text, folder, name)
    except batch.BatchError as error:
        raise BlockRunError(str(error)) from None
    check_temperature(log, temp)
    return log


def measure(folder, header, netlist, temp, vdd):
    """Blocks at one temperature and supply; every file goes into `folder`."""
    folder = pathlib.Path(folder).resolve()
    start = batch.cpu_seconds()
    levels = stimulus()

    # integrators driven by bench levels
    _run(tran_deck(header, netlist, temp, vdd, levels), folder, "blocks_tran", temp)
    try:
        time, columns = waveform.read_wrdata(folder / "blocks_wave.txt", SAVED)
    except waveform.MeasureError as error:
        raise BlockRunError(str(error)) from None
    supply = columns["v(vdd)"][-1]
    if abs(supply - vdd) > 0.005 * vdd:
        raise BlockRunError(f"supply at {supply:.4f} V, where {vdd:g} V was asked for")
    a, b = states(time, columns)

    # equations of clocks FIRST..N
    k = FIRST - 1
    int1 = fit_int1(a[k - 1:], levels.u[k:], levels.d[k:], levels.b_drive[k:])
    int2 = fit_int2(b[k - 1:], levels.a_drive[k:])

    # OTA1 held in phase 2
    held = holds(time, columns)
    log = _run(noise_deck(header, netlist, temp, vdd, held), folder, "blocks_noise", temp)
    op = result_values(log, ["cm_op", "ad_op"])
    if abs(op["cm_op"] - held["cm"]) > CM_TOLERANCE:
        raise BlockRunError(f"held output CM {op['cm_op']:.4f} V is more than {CM_TOLERANCE * 1e3:g} mV "
                            f"from the transient's {held['cm']:.4f} V")
    if abs(op["ad_op"]) >= SWING:
        raise BlockRunError(f"held differential output {op['ad_op']:.3f} V is outside the swing")
    frequency, loop = read_spectrum(folder / "blocks_loop.txt", ["loop_mag"])
    unity = unity_frequency(frequency, loop["loop_mag"])
    frequency, noise = read_spectrum(folder / "blocks_noise.txt", ["inoise_spectrum"])
    density = white_density(frequency, noise["inoise_spectrum"])

    one, two = int1.coefficients, int2.coefficients
    blocks = Blocks(a_in=one["a_in"], a_dac=one["a_dac"], b=two["b"], p1=one["p1"], p2=two["p2"],
                    g1=one["g1"], offset1=int1.offset, offset2=int2.offset,
                    residual1=int1.residual, residual2=int2.residual, noise_density=density,
                    noise_hz=NOISE_HZ, unity_hz=unity, temp=temp, vdd=vdd,
                    cpu_s=batch.cpu_seconds() - start)
    (folder / "blocks.txt").write_text(
        "".join(f"{field.name} = {getattr(blocks, field.name):.6g}\n"
                for field in dataclasses.fields(blocks))
        + f"step1 = {int1.signal:.6g}\nstep2 = {int2.signal:.6g}\n"
        + f"held_cm = {held['cm']:.5f}\nop_cm = {op['cm_op']:.5f}\nop_ad = {op['ad_op']:.3g}\n")
    return blocks
