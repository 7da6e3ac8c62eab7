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


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        header, table = read_table(path)
    except FileNotFoundError as error:
        raise MeasureError(str(error)) from None
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"waveform file {path}: time runs backwards")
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
