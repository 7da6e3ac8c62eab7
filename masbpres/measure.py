# ------------------------------------------------------------------------------
# measure.py  bitstream, tone and power measurements
# ------------------------------------------------------------------------------
"""Measurements on the transient waveforms that the benches write."""

import math
import pathlib

import numpy as np

FS = 1.82e6
PERIOD = 1.0 / FS
START = 1e-6


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_table(path):
    """Header and rows of an ngspice wrdata file written with wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"data file missing: {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"data file garbled: {path}: {error}") from None
    if len(header) < 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise MeasureError(f"data file garbled: {path}: header {header}, shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"data file {path} holds non-numbers")
    return header, table


def require_reach(end, stop, what):
    """Fail unless a record that ends at `end` reaches its stop time `stop`.

    The slack, 1 ps and one part in 1e9, covers the digits that ngspice prints.
    """
    if not (np.isfinite(end) and np.isfinite(stop)) or stop <= 0:
        raise MeasureError(f"{what}: record end {end} or stop time {stop} is not a time")
    if end < stop - 1e-12 - 1e-9 * stop:
        raise MeasureError(f"{what}: the record ends at {end:.6e} s, before its stop time "
                           f"{stop:.6e} s")


def read_wrdata(path, names, stop=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    With `stop`, the record must reach that time: ngspice ends a paused and
    resumed run early without an error when a stop condition is left standing.
    """
    try:
        header, table = read_table(path)
    except FileNotFoundError as error:
        raise MeasureError(str(error)) from None
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"waveform file {path}: time runs backwards")
    if stop is not None:
        require_reach(time[-1], stop, path)
    columns = {}
    lower = [h.lower() for h in header]
    for name in names:
        if name.lower() not in lower:
            raise MeasureError(f"waveform file {path} has no column {name}")
        columns[name] = table[:, lower.index(name.lower())]
    return time, columns


# ------------------------------------------------------------------------------
# Bitstream
# ------------------------------------------------------------------------------

def clock_start(clock, start=START, period=PERIOD):
    """Time at which clock number `clock` (1 is the first) begins with phase 1."""
    return start + (clock - 1) * period


def sample_bits(time, volts, first, last, vdd, start=START, period=PERIOD):
    """Bits D[first..last] as +1/-1.

    D[n] is decided in phase 2 of clock n and held through phase 1 of clock n + 1,
    so it is read in the middle of that phase 1.
    """
    if last < first:
        raise MeasureError("empty clock range")
    instants = np.array([clock_start(n + 1, start, period) + period / 4
                         for n in range(first, last + 1)])
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise MeasureError(f"waveform ends at {time[-1]:.3e} s, before clock {last + 1}")
    levels = np.interp(instants, time, volts) / vdd
    if np.any((levels > 0.2) & (levels < 0.8)):
        bad = int(np.argmax((levels > 0.2) & (levels < 0.8))) + first
        raise MeasureError(f"output is not a logic level at clock {bad}")
    return np.where(levels >= 0.5, 1.0, -1.0)


def bin_amplitude(samples, cycles_per_sample=0.25):
    """Amplitude of one DFT bin (a full-scale sine gives 1)."""
    samples = np.asarray(samples, dtype=float)
    count = len(samples)
    if count < 8:
        raise MeasureError("too few samples for a single-bin estimate")
    if abs(count * cycles_per_sample - round(count * cycles_per_sample)) > 1e-9:
        raise MeasureError("the record holds no whole number of tone cycles")
    phases = np.exp(-2j * math.pi * cycles_per_sample * np.arange(count))
    return 2.0 * abs(np.sum(samples * phases)) / count


def tone_error_db(bits, ideal):
    """The fs/4 bin against its ideal amplitude, in dB."""
    amplitude = bin_amplitude(bits)
    if amplitude <= 0:
        raise MeasureError("no tone in the bitstream")
    return 20.0 * math.log10(amplitude / ideal)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def average_power(time, current, vdd, begin, end):
    """Mean of vdd times the supply current between two instants (current drawn > 0)."""
    if not (time[0] <= begin < end <= time[-1]):
        raise MeasureError(f"power window {begin:.3e} to {end:.3e} s is outside the waveform")
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(grid, time, current)
    return vdd * np.trapezoid(values, grid) / (end - begin)


# ------------------------------------------------------------------------------
# Tone phase
# ------------------------------------------------------------------------------

def bin_phase_deg(samples, cycles_per_sample=0.25):
    """Phase of one DFT bin in degrees, sample 0 at phase 0 (a cosine reads 0)."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 8 or not np.all(np.isfinite(samples)):
        raise MeasureError("too few or non-finite samples for a single-bin phase")
    if abs(len(samples) * cycles_per_sample - round(len(samples) * cycles_per_sample)) > 1e-9:
        raise MeasureError("the record holds no whole number of tone cycles")
    phases = np.exp(-2j * math.pi * cycles_per_sample * np.arange(len(samples)))
    value = np.sum(samples * phases)
    if abs(value) <= 1e-12 * len(samples):
        raise MeasureError("no tone in the record, so its phase is undefined")
    return math.degrees(math.atan2(value.imag, value.real))


def wrap_degrees(angle):
    """An angle folded into -180 to 180 degrees."""
    return (angle + 180.0) % 360.0 - 180.0


def sample_at(time, volts, instants):
    """A waveform read at given instants, which must lie inside it."""
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise MeasureError(f"waveform ends at {time[-1]:.3e} s, before the last instant")
    return np.interp(instants, time, volts)


# ------------------------------------------------------------------------------
# Transitions
# ------------------------------------------------------------------------------

LOW_BAND  = 0.25
HIGH_BAND = 0.75


def _crossing(time, volts, index, level):
    t0, t1 = time[index - 1], time[index]
    v0, v1 = volts[index - 1], volts[index]
    if v1 == v0:
        return t1
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges(time, volts, vdd, rising):
    """Instants at which a clock crosses half the supply upwards or downwards."""
    above = volts >= 0.5 * vdd
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0] + 1
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    return np.array([_crossing(time, volts, i, 0.5 * vdd) for i in index])


def departures(time, volts, vdd):
    """Instants at which a logic signal leaves the band of its held level.

    A full transition gives one departure, and so does a runt that turns back
    before the far band.
    """
    low, high = LOW_BAND * vdd, HIGH_BAND * vdd
    if np.any(volts < -0.3 * vdd) or np.any(volts > 1.3 * vdd):
        raise MeasureError("logic signal runs far outside the supply")
    if volts[0] <= low:
        level = 0
    elif volts[0] >= high:
        level = 1
    else:
        raise MeasureError(f"logic signal at {volts[0]:.3f} V is no level at {time[0]:.3e} s")

    found = []
    away = False
    for index in range(1, len(volts)):
        value = volts[index]
        if level == 0:
            if not away and value > low:
                found.append(_crossing(time, volts, index, low))
                away = True
            if value >= high:
                level, away = 1, False
            elif value <= low:
                away = False
        else:
            if not away and value < high:
                found.append(_crossing(time, volts, index, high))
                away = True
            if value <= low:
                level, away = 0, False
            elif value >= high:
                away = False
    return np.array(found)


def outside_windows(instants, starts, before, after):
    """How many instants lie farther than the window [start - before, start + after] from every start."""
    starts = np.sort(np.asarray(starts, dtype=float))
    count = 0
    for instant in instants:
        index = np.searchsorted(starts, instant + before, side="right") - 1
        if index < 0 or instant > starts[index] + after:
            count += 1
    return count


def window_slice(time, columns, begin, end):
    """Samples from just before `begin` to just after `end`."""
    if not (time[0] <= begin < end <= time[-1]):
        raise MeasureError(f"window {begin:.3e} to {end:.3e} s is outside the waveform "
                           f"({time[0]:.3e} to {time[-1]:.3e} s)")
    first = max(int(np.searchsorted(time, begin, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, side="left")) + 1, len(time))
    return time[first:last], {name: values[first:last] for name, values in columns.items()}


CLK_RISE = 2e-9


def dout_timing(time, dout, vdd, begin, end, start=START, period=PERIOD, rise=CLK_RISE):
    """Least time from a DOUT edge to the next CLK rise, and from a CLK rise to the next DOUT edge.

    These are the setup and hold that DOUT leaves a register on the rising
    edge of CLK, the edge at which the mixer takes it. The benches' CLK source
    rises in `rise` from the start of each clock, so it crosses half the
    supply rise / 2 later. DOUT edges of both directions are taken at half
    the supply, within [begin, end].
    """
    time = np.asarray(time, dtype=float)
    dout = np.asarray(dout, dtype=float)
    if len(dout) != len(time) or len(time) < 2 or not np.all(np.isfinite(dout)):
        raise MeasureError("waveform of DOUT is garbled")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    moves = np.sort(np.concatenate((edges(time, dout, vdd, True), edges(time, dout, vdd, False))))
    moves = moves[(moves >= begin) & (moves <= end)]
    if len(moves) == 0:
        raise MeasureError("DOUT does not move in the window, so its timing is undefined")
    clock = np.floor((moves - start - rise / 2) / period)
    after = moves - (start + clock * period + rise / 2)
    return float(np.min(period - after)), float(np.min(after))


DOUT_LEAD     = 1e-9
DOUT_WINDOW   = 30e-9
SELECT_WINDOW = 10e-9


def stray_transitions(time, dout, ph1, ph2, dp, dn, vdd, begin, end, period=PERIOD):
    """Transitions of DOUT, DP and DN away from the instants where they may change.

    DOUT may change within 30 ns after a PH2 rise, and DP and DN within 10 ns
    either side of a PH1 edge. Edges are taken at half the supply, so DOUT may
    also move in the 1 ns before, while PH2 is still rising. Returns the counts
    by signal.
    """
    time = np.asarray(time, dtype=float)
    signals = {"dout": dout, "ph1": ph1, "ph2": ph2, "dp": dp, "dn": dn}
    for name, values in signals.items():
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise MeasureError(f"waveform of {name} is garbled")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    time, signals = window_slice(time, signals, begin, end)

    # phases, one PH2 rise and two PH1 edges a clock
    clocks = int(round((end - begin) / period))
    ph2_rises = edges(time, signals["ph2"], vdd, rising=True)
    ph1_edges = np.sort(np.concatenate((edges(time, signals["ph1"], vdd, True),
                                        edges(time, signals["ph1"], vdd, False))))
    ph2_rises = ph2_rises[(ph2_rises >= begin) & (ph2_rises <= end)]
    ph1_edges = ph1_edges[(ph1_edges >= begin) & (ph1_edges <= end)]
    if len(ph2_rises) != clocks or len(ph1_edges) != 2 * clocks:
        raise MeasureError(f"{len(ph2_rises)} PH2 rises and {len(ph1_edges)} PH1 edges "
                           f"in {clocks} clocks")

    counts = {}
    for name, starts, before, after in (("dout", ph2_rises, DOUT_LEAD, DOUT_WINDOW),
                                        ("dp", ph1_edges, SELECT_WINDOW, SELECT_WINDOW),
                                        ("dn", ph1_edges, SELECT_WINDOW, SELECT_WINDOW)):
        moves = departures(time, signals[name], vdd)
        moves = moves[(moves >= begin) & (moves <= end)]
        counts[name] = outside_windows(moves, starts, before, after)
    return counts
