# ------------------------------------------------------------------------------
# ddc_response.py  frequency response of the mixer's CIC and FIR
# ------------------------------------------------------------------------------
"""Responses of the decimating chain and the figures held on them.

Baseband frequencies are offsets from the carrier at fs/4. The CIC runs at
fs and the FIR at fs/32, so

    |H_cic(f)| = |sin(32 pi f / fs) / (32 sin(pi f / fs))|^3
    H_fir(f)   = sum_k h[k] exp(-j 2 pi f k 32 / fs) / sum_k h[k]
"""

import json
import math

import numpy as np

FS = 1.82e6
CIC_DECIMATION = 32
CIC_ORDER = 3
FIR_DECIMATION = 2
CIC_RATE = FS / CIC_DECIMATION
OUTPUT_RATE = CIC_RATE / FIR_DECIMATION

PASS_EDGE = 5e3
FIR_STOP = (OUTPUT_RATE - PASS_EDGE, CIC_RATE / 2)
ALIAS_HALF_WIDTH = PASS_EDGE

GRID_POINTS = 2001
OUTPUT_LIMIT = 2 ** 15 - 1


class ResponseError(ValueError):
    pass


def _frequencies(start, stop, points=GRID_POINTS):
    return np.linspace(start, stop, points)


def cic_gain(frequency):
    """|H_cic| normalised to 1 at DC."""
    x = math.pi * np.asarray(frequency, dtype=float) / FS
    numerator = np.sin(CIC_DECIMATION * x)
    denominator = CIC_DECIMATION * np.sin(x)
    ratio = np.ones_like(x)
    away = np.abs(denominator) > 1e-12
    ratio[away] = numerator[away] / denominator[away]
    return np.abs(ratio) ** CIC_ORDER


def fir_gain(taps, frequency):
    """|H_fir| normalised to 1 at DC."""
    taps = check_taps(taps)
    phase = 2 * math.pi * np.outer(np.asarray(frequency, dtype=float), np.arange(len(taps))) / CIC_RATE
    return np.abs(np.exp(-1j * phase) @ taps) / taps.sum()


def check_taps(taps):
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 1 or len(taps) == 0:
        raise ResponseError("the FIR needs at least one tap")
    if not np.all(np.isfinite(taps)):
        raise ResponseError("taps hold non-numbers")
    if taps.sum() <= 0:
        raise ResponseError(f"taps sum to {taps.sum():g}, so the FIR has no DC gain")
    return taps


def _db(gain):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(gain)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def ripple_db(taps):
    """Peak-to-peak of CIC and FIR together over -5 to +5 kHz."""
    band = _frequencies(0.0, PASS_EDGE)
    gain = _db(cic_gain(band) * fir_gain(taps, band))
    return float(gain.max() - gain.min())


def fir_stop_db(taps):
    """Least attenuation of the FIR alone over 23.4 to 28.4 kHz (the band that folds on +-5 kHz)."""
    band = _frequencies(*FIR_STOP)
    return float(-_db(fir_gain(taps, band)).max())


def alias_bands():
    """Bands k fs/32 +- 5 kHz, k = 1 to 16, that fold onto the band after the CIC."""
    count = int(FS / 2 // CIC_RATE)
    return [(k * CIC_RATE - ALIAS_HALF_WIDTH, k * CIC_RATE + ALIAS_HALF_WIDTH)
            for k in range(1, count + 1)]


def cic_rejection_db():
    """Least attenuation of the CIC over every alias band; the first (51.9 to 61.9 kHz) binds."""
    return float(min(-_db(cic_gain(_frequencies(*band))).max() for band in alias_bands()))


def cic_kernel():
    """Impulse response of the CIC at fs, 94 samples summing to 32^3."""
    kernel = np.ones(CIC_DECIMATION, dtype=np.int64)
    for _ in range(CIC_ORDER - 1):
        kernel = np.convolve(kernel, np.ones(CIC_DECIMATION, dtype=np.int64))
    return kernel


def chain_kernel(taps):
    """Impulse response at fs of CIC and FIR together, in output units a sample of d."""
    taps = check_taps(taps)
    spread = np.zeros(CIC_DECIMATION * (len(taps) - 1) + 1)
    spread[::CIC_DECIMATION] = taps / taps.sum()
    return np.convolve(cic_kernel(), spread)


def output_bound(taps):
    """Largest |I_OUT| or |Q_OUT| that any bitstream can give.

    After the rotation each rail is zero on every other sample, so a word
    sees only one parity of the kernel, and the worst stream matches the sign
    of every sample of that parity. One LSB of rounding is added.
    """
    kernel = chain_kernel(taps)
    return float(max(np.abs(kernel[0::2]).sum(), np.abs(kernel[1::2]).sum())) + 1.0


def figures(taps):
    """The figures that the rows hold, with their names."""
    return {"ripple_db": ripple_db(taps), "fir_stop_db": fir_stop_db(taps),
            "cic_rejection_db": cic_rejection_db(), "output_bound": output_bound(taps)}


# ------------------------------------------------------------------------------
# Committed taps
# ------------------------------------------------------------------------------

def load(path):
    """Taps and shift of a generated taps file; the taps sum to 2^shift."""
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise ResponseError(f"taps file {path} is missing") from error
    except json.JSONDecodeError as error:
        raise ResponseError(f"taps file {path} is garbled: {error}") from error
    if not isinstance(data, dict) or "taps" not in data or "shift" not in data:
        raise ResponseError(f"taps file {path} holds no taps or shift")
    taps, shift = data["taps"], data["shift"]
    if (not isinstance(taps, list) or not taps
            or not all(isinstance(tap, int) and not isinstance(tap, bool) for tap in taps)):
        raise ResponseError(f"taps in {path} are not a list of integers")
    if not isinstance(shift, int) or not 0 < shift < 31:
        raise ResponseError(f"shift {shift!r} in {path} is not an integer from 1 to 30")
    if sum(taps) != 2 ** shift:
        raise ResponseError(f"taps in {path} sum to {sum(taps)}, not 2^{shift}")
    if taps != taps[::-1]:
        raise ResponseError(f"taps in {path} are not symmetric")
    return taps, shift
