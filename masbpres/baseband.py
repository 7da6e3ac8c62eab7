# ------------------------------------------------------------------------------
# baseband.py  in-band SNDR after the mixer and after an ideal chain
# ------------------------------------------------------------------------------
"""SNDR of baseband words, from the mixer's integer model and an ideal chain.

The ideal chain rotates the same bits by exp(-j pi n / 2) in floating point,
filters them with a long linear-phase lowpass and keeps every 64th sample.
Its words are taken at the centres of the mixer's words, and only words
whose whole support lies in the run are used, the same 1024 instants for
both. Both sets go through one estimator: a 4-term Blackman-Harris window
over 1024 words, the bins within 4 of the tone as signal, every other bin
from -5 to +5 kHz as noise and distortion.
"""

import math

import numpy as np

from masbpres import ddc_response, sndr
from masbpres.model import ddc

WORDS = sndr.LENGTH // ddc.DECIMATION
OUTPUT_RATE = sndr.FS / ddc.DECIMATION
TONE_BIN = sndr.TONE_BIN - sndr.LENGTH // 4
BAND_HZ = ddc_response.PASS_EDGE

IDEAL_TAPS = 1025
IDEAL_CUTOFF_HZ = 14.2e3
IDEAL_BETA = 12.0


class BasebandError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Estimator
# ------------------------------------------------------------------------------

def sndr_db(words, tone_bin=TONE_BIN):
    """In-band SNDR of WORDS complex baseband words."""
    words = np.asarray(words)
    if words.ndim != 1 or len(words) != WORDS:
        raise BasebandError(f"a record holds exactly {WORDS} words, not {words.shape}")
    if not np.all(np.isfinite(words)):
        raise BasebandError("words hold non-numbers")
    power = np.abs(np.fft.fft(words * sndr.window(WORDS))) ** 2
    bins = np.arange(-WORDS // 2, WORDS // 2)
    band = bins[np.abs(bins) * OUTPUT_RATE / WORDS <= BAND_HZ]
    if not band[0] + sndr.SIGNAL_HALF_WIDTH < tone_bin < band[-1] - sndr.SIGNAL_HALF_WIDTH:
        raise BasebandError(f"tone bin {tone_bin} is not inside the band")
    near = np.abs(band - tone_bin) <= sndr.SIGNAL_HALF_WIDTH
    signal = power[band[near] % WORDS].sum()
    noise = power[band[~near] % WORDS].sum()
    if signal <= 0.0:
        raise BasebandError("no tone in the words")
    if noise <= 0.0:
        raise BasebandError("no noise in band; the words are not a modulator's")
    return 10 * math.log10(signal / noise)


def worst_loss(chain_figures, ideal_figures):
    """Largest loss of a record through the mixer against the ideal chain."""
    chain_figures, ideal_figures = list(chain_figures), list(ideal_figures)
    if not chain_figures or len(chain_figures) != len(ideal_figures):
        raise BasebandError("the loss needs one ideal figure for each record")
    losses = [ideal - chain for chain, ideal in zip(chain_figures, ideal_figures)]
    worst = losses[0]
    for value in losses[1:]:
        if value > worst:
            worst = value
    return worst


# ------------------------------------------------------------------------------
# Chains
# ------------------------------------------------------------------------------

def ideal_lowpass():
    """Kaiser-windowed sinc at fs, unit DC gain."""
    offset = np.arange(IDEAL_TAPS) - (IDEAL_TAPS - 1) / 2
    taps = np.sinc(2 * IDEAL_CUTOFF_HZ / sndr.FS * offset) * np.kaiser(IDEAL_TAPS, IDEAL_BETA)
    return taps / taps.sum()


def chain_span():
    """Samples before and after a mixer word's centre that reach it."""
    return (len(ddc_response.chain_kernel(ddc.committed_taps()[0])) - 1) / 2


def instants(length):
    """Word numbers and centres of the last WORDS words that both chains build inside the run."""
    half_chain = chain_span()
    half_ideal = (IDEAL_TAPS - 1) // 2
    count = length // ddc.DECIMATION
    numbers = np.arange(count)

    # the mixer's centre lies half a sample off the grid, so the ideal word is taken half a sample later
    centres = ddc.newest_sample(numbers) - half_chain
    ideal = np.floor(centres + 0.5).astype(int)
    inside = ((centres - half_chain >= 0) & (centres + half_chain <= length - 1)
              & (ideal - half_ideal >= 0) & (ideal + half_ideal <= length - 1))
    if inside.sum() < WORDS:
        raise BasebandError(f"a run of {length} bits holds {inside.sum()} whole words, not {WORDS}")
    return numbers[inside][-WORDS:], ideal[inside][-WORDS:]


def chain_words(bits, numbers):
    """Complex words of the integer model, I + jQ."""
    edges, i_words, q_words = ddc.mix(bits)
    if numbers[-1] >= len(edges):
        raise BasebandError("the run ends before the last word is delivered")
    return i_words[numbers] + 1j * q_words[numbers]


def ideal_words(bits, centres):
    d = ddc.signs(bits).astype(float)
    rotated = d * np.exp(-0.5j * math.pi * np.arange(len(d)))
    taps = ideal_lowpass()
    half = (IDEAL_TAPS - 1) // 2
    return np.array([np.dot(taps, rotated[centre - half:centre + half + 1]) for centre in centres])


def figures(bits):
    """SNDR of one run of bits after the mixer and after the ideal chain."""
    bits = np.asarray(bits)
    numbers, centres = instants(len(bits))
    return sndr_db(chain_words(bits, numbers)), sndr_db(ideal_words(bits, centres))
