# ------------------------------------------------------------------------------
# production_trim.py  trim code from dithered idle captures
# ------------------------------------------------------------------------------
"""Production trim of the resonator from the notch of idle bitstreams.

Captures of exactly 65,536 samples of 0 and 1 are taken at idle with the
stop-band dither. Their Blackman-Harris spectra are averaged, the notch is
fitted, and the trim code is the capture code less round(offset / 869 Hz).
Raising the code raises g and the notch, so the offset accepted at capture
code c runs from -(31 - c) to +c steps. The code is never clamped.
"""

import argparse
import dataclasses
import gzip
import math
import sys

import numpy as np

from masbpres import sndr

FS = 1.82e6
LENGTH = 65536
LINE = 64
CODES = range(32)
STEP_HZ = 869.0

# target error of the estimate as a fraction of g, and as a notch offset
TARGET = 0.00025
TARGET_HZ = TARGET * FS / (2 * math.pi)

# ------------------------------------------------------------------------------
# Stream limits
# ------------------------------------------------------------------------------

# Dithered idle streams of the model (leaks to 8e-4, quantizer offsets to
# 10 mV, the notch anywhere in the reach) hold no constant or alternating
# run longer than about 250 samples. Without the dither the leaky loop parks
# on constant ones for the whole record, and at half the dither level it
# parks for 500 to 1,500 clocks at a time. While parked it makes no shaped
# noise near fs/4, so the notch of such a stream is not the loop's. Both
# limits sit at twice the longest healthy run.
MAX_CONSTANT_RUN = 512
MAX_ALTERNATING_RUN = 512

# ------------------------------------------------------------------------------
# Notch fit
# ------------------------------------------------------------------------------

BIN_HZ = FS / LENGTH
SEARCH_HZ = (max(CODES) + 2.5) * STEP_HZ
FIT_HALF_HZ = 2000.0
SMOOTH_BINS = 15
MIN_DEPTH_DB = 20.0
WEIGHT_FLOOR = 0.01

# The idle loop leaves tones and a shoulder within a few hundred Hz of fs/4
# wherever the notch sits. Those bins are left out of the search and the
# fit, because they pull the fitted notch up to 200 Hz away from fs/4.
IDLE_TONE_HZ = 400.0

# The error is COVERAGE jackknife standard errors over the captures plus
# BIAS_HZ, the largest fit bias seen on model parts with 128 captures.
COVERAGE = 3.0
BIAS_HZ = 20.0
MIN_CAPTURES = 8

# captures asked for first, at least at a further request, and the count
# limit at one code
BATCH = 64
FOLLOW_UP = 32
LIMIT = 256


class TrimError(ValueError):
    """Every refusal of the procedure; `more` is set when only captures are missing."""

    def __init__(self, message, more=None):
        super().__init__(message)
        self.more = more


@dataclasses.dataclass(frozen=True)
class Estimate:
    code: int
    captures: int
    offset_hz: float
    error_hz: float
    depth_db: float

    @property
    def estimate(self):
        """Error of g at the capture code, a fraction."""
        return self.offset_hz * 2 * math.pi / FS

    @property
    def error(self):
        return self.error_hz * 2 * math.pi / FS

    @property
    def steps(self):
        return self.offset_hz / STEP_HZ

    @property
    def precise(self):
        return self.error_hz <= TARGET_HZ

    @property
    def needed(self):
        """Captures expected to bring the error within the target."""
        if self.precise:
            return self.captures
        spread = max(self.error_hz - BIAS_HZ, 1e-9)
        room = TARGET_HZ - BIAS_HZ
        return max(self.captures + 1, math.ceil(self.captures * (spread / room) ** 2))


@dataclasses.dataclass(frozen=True)
class Result:
    code: int
    captures: int
    first: Estimate
    confirm: Estimate
    moved: bool

    @property
    def estimate(self):
        return self.first.estimate

    @property
    def error(self):
        return self.first.error

    @property
    def confirm_offset_hz(self):
        return self.confirm.offset_hz


# ------------------------------------------------------------------------------
# Streams
# ------------------------------------------------------------------------------

def check_code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
        raise TrimError(f"trim code {code!r} is outside 0 to 31")
    return int(code)


def longest_run(mask):
    """Longest stretch of True in a 1-D boolean array."""
    edges = np.diff(np.concatenate(([0], mask.astype(np.int8), [0])))
    starts = np.flatnonzero(edges == 1)
    if len(starts) == 0:
        return 0
    return int((np.flatnonzero(edges == -1) - starts).max())


def runs(bits):
    """Longest constant and longest alternating run, in samples."""
    change = np.diff(bits.astype(np.int8)) != 0
    return longest_run(~change) + 1, longest_run(change) + 1


def check_stream(bits, name):
    """One capture as uint8, or a refusal saying what is wrong with it."""
    bits = np.asarray(bits)
    if bits.ndim != 1:
        raise TrimError(f"{name} is not one stream of samples (shape {bits.shape})")
    if len(bits) != LENGTH:
        raise TrimError(f"{name} holds {len(bits)} samples, not exactly {LENGTH}")
    if bits.dtype.kind not in "biuf":
        raise TrimError(f"{name} holds {bits.dtype} values, not 0 and 1")
    wrong = np.flatnonzero((bits != 0) & (bits != 1))
    if len(wrong):
        raise TrimError(f"{name} sample {wrong[0]} is {bits[wrong[0]]!r}, not 0 or 1")
    bits = bits.astype(np.uint8)

    constant, alternating = runs(bits)
    if constant > MAX_CONSTANT_RUN:
        raise TrimError(f"{name} holds a constant run of {constant} samples (limit "
                        f"{MAX_CONSTANT_RUN}); the idle loop sat on a limit cycle")
    if alternating > MAX_ALTERNATING_RUN:
        raise TrimError(f"{name} holds an alternating run of {alternating} samples (limit "
                        f"{MAX_ALTERNATING_RUN}); the idle loop sat on a limit cycle")
    return bits


def check_captures(captures, names=None):
    """Captures as a (count, LENGTH) uint8 array, every stream checked."""
    if isinstance(captures, np.ndarray) and captures.ndim == 1:
        raise TrimError("captures must be a set of streams, not one stream")
    streams = list(captures)
    if not streams:
        raise TrimError("no capture was given")
    if names is None:
        names = [f"capture {index + 1}" for index in range(len(streams))]
    return np.stack([check_stream(bits, name) for bits, name in zip(streams, names)])


# ------------------------------------------------------------------------------
# Spectrum and fit
# ------------------------------------------------------------------------------

def spectra(bits):
    """Windowed power of each capture over the bins that the search and fit reach."""
    first = math.floor((FS / 4 - SEARCH_HZ - FIT_HALF_HZ) / BIN_HZ) - SMOOTH_BINS
    last = math.ceil((FS / 4 + SEARCH_HZ + FIT_HALF_HZ) / BIN_HZ) + SMOOTH_BINS
    taper = sndr.window(LENGTH)
    power = np.empty((len(bits), last - first + 1))
    for index, stream in enumerate(bits):
        signal = 2.0 * stream - 1.0
        signal -= signal.mean()
        power[index] = np.abs(np.fft.rfft(signal * taper)[first:last + 1]) ** 2
    return np.arange(first, last + 1) * BIN_HZ, power


def fit_bins(frequency, centre):
    return (np.abs(frequency - centre) <= FIT_HALF_HZ) & (np.abs(frequency - FS / 4) > IDLE_TONE_HZ)


def fit_quadratic(frequency, power, centre):
    """Vertex and floor of power ~ c0 + c1 x + c2 x^2, by reweighted least squares.

    The weights 1/model^2 make it the maximum-likelihood fit for averaged
    periodogram bins, whose spread is proportional to their mean. The model
    is held above WEIGHT_FLOOR of the median in the weights, so that a
    noiseless notch, whose few lowest bins would otherwise take all the
    weight, still fits.
    """
    x = (frequency - centre) / FIT_HALF_HZ
    design = np.stack([np.ones_like(x), x, x * x], axis=1)
    lowest = WEIGHT_FLOOR * np.median(power)
    weight = np.ones_like(x)
    for _ in range(30):
        root = np.sqrt(weight)
        coefficients = np.linalg.lstsq(design * root[:, None], power * root, rcond=None)[0]
        model = design @ coefficients
        updated = 1.0 / np.maximum(model, lowest) ** 2
        if np.allclose(updated, weight, rtol=1e-9):
            break
        weight = updated
    c0, c1, c2 = coefficients
    if not c2 > 0:
        return None
    vertex = -c1 / (2 * c2)
    return centre + vertex * FIT_HALF_HZ, c0 - c1 * c1 / (4 * c2)


def locate(frequency, power):
    """Notch frequency, depth in dB and fit centre of one averaged spectrum."""
    inside = np.abs(frequency - FS / 4) <= SEARCH_HZ
    smooth = np.convolve(np.log(power), np.ones(SMOOTH_BINS) / SMOOTH_BINS, mode="same")
    candidates = np.flatnonzero(inside & (np.abs(frequency - FS / 4) > IDLE_TONE_HZ))
    lowest = candidates[np.argmin(smooth[candidates])]
    if abs(frequency[lowest] - FS / 4) > SEARCH_HZ - 2 * BIN_HZ:
        raise TrimError(f"no notch within the trim reach (the spectrum is lowest at its edge, "
                        f"{frequency[lowest] - FS / 4:+.0f} Hz from fs/4)")

    centre = frequency[lowest]
    for attempt in range(5):
        near = fit_bins(frequency, centre)
        fitted = fit_quadratic(frequency[near], power[near], centre)
        if fitted is None or abs(fitted[0] - centre) > FIT_HALF_HZ / 2:
            raise TrimError(f"the spectrum near {centre - FS / 4:+.0f} Hz from fs/4 is not a notch")
        moved = round((fitted[0] - centre) / BIN_HZ)
        if moved == 0 or attempt == 4:
            break
        centre += moved * BIN_HZ

    notch, floor = fitted
    depth = np.median(power[inside]) / max(floor, 1e-30)
    return notch, 10 * math.log10(depth), centre


def estimate(captures, code, names=None):
    """Notch offset at capture code `code` from the averaged spectrum of the captures."""
    code = check_code(code)
    frequency, power = spectra(check_captures(captures, names))
    return estimate_from(frequency, power, code)


def estimate_from(frequency, power, code):
    """Notch offset from the windowed power of each capture."""
    count = len(power)
    if count < MIN_CAPTURES:
        raise TrimError(f"{count} captures give no error estimate; at least {MIN_CAPTURES} are "
                        f"needed, {MIN_CAPTURES - count} more", more=MIN_CAPTURES - count)

    total = power.sum(axis=0)
    notch, depth, centre = locate(frequency, total / count)
    if depth < MIN_DEPTH_DB:
        raise TrimError(f"the notch near {notch - FS / 4:+.0f} Hz is only {depth:.1f} dB deep "
                        f"(at least {MIN_DEPTH_DB:g} dB); the streams are not shaped noise")

    # jackknife over the captures
    near = fit_bins(frequency, centre)
    leave_one_out = []
    for index in range(count):
        fitted = fit_quadratic(frequency[near], (total - power[index])[near] / (count - 1), centre)
        if fitted is None:
            raise TrimError(f"the notch fit fails without capture {index + 1}")
        leave_one_out.append(fitted[0])
    leave_one_out = np.array(leave_one_out)
    spread = math.sqrt((count - 1) / count * np.sum((leave_one_out - leave_one_out.mean()) ** 2))

    return Estimate(code=code, captures=count, offset_hz=float(notch - FS / 4),
                    error_hz=float(COVERAGE * spread + BIAS_HZ), depth_db=float(depth))


# ------------------------------------------------------------------------------
# Code
# ------------------------------------------------------------------------------

def accepted_steps(code):
    """Offsets, in steps, whose result lies in 0 to 31."""
    return -(max(CODES) - code) - 0.5, code + 0.5


def check_precision(result):
    if not result.precise:
        more = result.needed - result.captures
        raise TrimError(f"{result.captures} captures give an error of "
                        f"{result.error * 100:.4f} % of g, above {TARGET * 100:g} %; "
                        f"about {more} more are needed", more=more)


def code_from(result):
    """Trim code from an estimate, or a refusal."""
    low, high = accepted_steps(result.code)
    beyond = max(low - result.steps, result.steps - high) * STEP_HZ
    if beyond > result.error_hz:
        raise TrimError(f"notch offset {result.offset_hz:+.0f} Hz ({result.steps:+.2f} steps) is "
                        f"outside the range accepted at code {result.code}, "
                        f"{-(max(CODES) - result.code)} to +{result.code} steps; code "
                        f"{result.code - round(result.steps)} would be needed")
    check_precision(result)
    code = result.code - round(result.steps)
    if code not in CODES:
        raise TrimError(f"notch offset {result.offset_hz:+.0f} Hz at code {result.code} needs code "
                        f"{code}, outside 0 to 31")
    return code


def measure(capture, code, seeds, batch, limit, ranged=True):
    """Captures at one code until the estimate is precise, `batch` first.

    A further request asks for half as many again as the estimate says are
    missing, because a call of the model costs nearly the same for any
    count up to a few hundred, and a third call costs more than spare
    captures. With `ranged`, a notch
    clearly outside the range accepted at `code` ends it at once.
    """
    taken = []
    count = batch
    while True:
        wanted = [next(seeds) for _ in range(count)]
        rows = np.asarray(capture(code, wanted))
        if rows.ndim != 2 or len(rows) != len(wanted):
            raise TrimError(f"the capture at code {code} returned shape {rows.shape} for "
                            f"{len(wanted)} streams")
        names = [f"capture at code {code} seed {seed}" for seed in wanted]
        frequency, power = spectra(check_captures(rows, names))
        taken.append(power)
        result = estimate_from(frequency, np.concatenate(taken), code)
        try:
            if ranged:
                code_from(result)
            else:
                check_precision(result)
            return result
        except TrimError as refusal:
            if refusal.more is None:
                raise
            room = limit - result.captures
            if room <= 0:
                raise TrimError(f"{result.captures} captures at code {code} leave an error of "
                                f"{result.error * 100:.4f} % of g, above {TARGET * 100:g} %, "
                                f"at the count limit of {limit}") from None
            count = min(room, max(FOLLOW_UP, math.ceil(1.5 * refusal.more)))


def trim(capture, code=16, batch=BATCH, limit=LIMIT, first_seed=1):
    """Trim code of one part; `capture(code, seeds)` returns one stream a seed.

    The code predicted at `code` is confirmed by captures at it. The confirm
    accepts it when the notch lies within half a step of fs/4, moves one code
    toward the notch when it lies between half a step and one and a half,
    and refuses beyond that.
    """
    code = check_code(code)
    if batch < MIN_CAPTURES or limit < batch:
        raise TrimError(f"batch {batch} and limit {limit} cannot give {MIN_CAPTURES} captures")
    seeds = iter(range(first_seed, first_seed + 1_000_000))

    first = measure(capture, code, seeds, batch, limit)
    predicted = code_from(first)

    confirm = measure(capture, predicted, seeds, batch, limit, ranged=False)
    residual = confirm.steps
    if abs(residual) > 1.5:
        raise TrimError(f"the notch at code {predicted} sits {residual:+.2f} steps from fs/4 "
                        f"after an estimate of {first.steps:+.2f} steps at code {code}; "
                        f"the trim did not move the notch as predicted")
    moved = bool(abs(residual) > 0.5)
    final = predicted - int(np.sign(residual)) if moved else predicted
    if final not in CODES:
        raise TrimError(f"the confirm at code {predicted} ({residual:+.2f} steps) needs code "
                        f"{final}, outside 0 to 31")
    return Result(code=final, captures=first.captures + confirm.captures, first=first,
                  confirm=confirm, moved=moved)


# ------------------------------------------------------------------------------
# Capture files
# ------------------------------------------------------------------------------

def read_capture(path):
    """One capture file as uint8 samples, checked line by line."""
    path = str(path)
    opener = gzip.open if path.endswith(".gz") else open
    try:
        with opener(path, "rt", encoding="ascii", errors="replace", newline="") as handle:
            text = handle.read()
    except (OSError, EOFError) as problem:
        raise TrimError(f"{path}: cannot be read ({problem})") from None

    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    for number, line in enumerate(lines, start=1):
        line = line.rstrip("\r")
        bad = next((column for column, character in enumerate(line, start=1)
                    if character not in "01"), None)
        if bad is not None:
            raise TrimError(f"{path} line {number}: character {line[bad - 1]!r} at column {bad} "
                            f"is not 0 or 1")
        if len(line) != LINE:
            raise TrimError(f"{path} line {number} holds {len(line)} samples, not {LINE}")
        lines[number - 1] = line
    if len(lines) * LINE != LENGTH:
        raise TrimError(f"{path} holds {len(lines)} lines ({len(lines) * LINE} samples), not "
                        f"exactly {LENGTH // LINE} lines of {LINE}")
    return np.frombuffer("".join(lines).encode("ascii"), dtype=np.uint8) - ord("0")


def write_capture(path, bits):
    """One capture as text, 64 samples a line, gzipped when the name ends in .gz."""
    bits = np.asarray(bits, dtype=np.uint8)
    characters = (bits + ord("0")).tobytes().decode("ascii")
    text = "".join(characters[start:start + LINE] + "\n" for start in range(0, len(bits), LINE))
    path = str(path)
    if path.endswith(".gz"):
        with open(path, "wb") as raw, gzip.GzipFile(fileobj=raw, mode="wb", compresslevel=9,
                                                    mtime=0, filename="") as handle:
            handle.write(text.encode("ascii"))
    else:
        with open(path, "w", encoding="ascii", newline="\n") as handle:
            handle.write(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

# exit status; argparse gives 2 on a usage error
REFUSED = 1
TOO_FEW = 3


def main(argv=None):
    """python -m masbpres.production_trim CAPTURE [CAPTURE ...] --code N

    Each capture file holds 1024 lines of 64 characters 0 and 1, gzipped
    when its name ends in .gz. TOO_FEW means that the captures are valid but
    give an error above the target.
    """
    parser = argparse.ArgumentParser(prog="python -m masbpres.production_trim",
                                     description="Trim code from dithered idle captures.")
    parser.add_argument("captures", nargs="+", metavar="CAPTURE")
    parser.add_argument("--code", type=int, required=True, help="trim code of the captures")
    options = parser.parse_args(argv)

    try:
        check_code(options.code)
        bits = [read_capture(path) for path in options.captures]
        result = estimate(bits, options.code, names=options.captures)
        code = code_from(result)
    except TrimError as refusal:
        print(f"production_trim: {refusal}", file=sys.stderr)
        return TOO_FEW if refusal.more is not None else REFUSED

    print(f"trim_code = {code}")
    print(f"g_error_pct = {result.estimate * 100:.4f}")
    print(f"error_pct = {result.error * 100:.4f}")
    print(f"notch_offset_hz = {result.offset_hz:.1f}")
    print(f"captures = {result.captures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
