# ------------------------------------------------------------------------------
# test_baseband.py  SNDR of baseband words and the loss through the mixer
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from masbpres import baseband, sndr
from masbpres.model import loop, parameters


def tone(amplitude=1000.0, phase=0.4):
    n = np.arange(baseband.WORDS)
    return amplitude * np.exp(1j * (2 * math.pi * baseband.TONE_BIN * n / baseband.WORDS + phase))


def test_tone_bin_is_the_model_benchs_tone():
    # 456.69 kHz lands 1.69 kHz above the carrier
    assert baseband.TONE_BIN == 61
    assert baseband.TONE_BIN * baseband.OUTPUT_RATE / baseband.WORDS == pytest.approx(1694, abs=1)


def test_tone_in_known_white_noise():
    # complex noise of variance s^2 spreads over the whole output rate
    sigma = 3.0
    rng = np.random.default_rng(8)
    noise = sigma / math.sqrt(2) * (rng.standard_normal(baseband.WORDS)
                                    + 1j * rng.standard_normal(baseband.WORDS))
    band = np.arange(-baseband.WORDS // 2, baseband.WORDS // 2)
    inside = np.sum(np.abs(band) * baseband.OUTPUT_RATE / baseband.WORDS <= 5e3) - 9
    expected = 10 * math.log10(1000.0 ** 2 / (sigma ** 2 * inside / baseband.WORDS))
    assert baseband.sndr_db(tone() + noise) == pytest.approx(expected, abs=0.6)


def test_halving_the_noise_gains_6_db():
    rng = np.random.default_rng(9)
    noise = rng.standard_normal(baseband.WORDS) + 1j * rng.standard_normal(baseband.WORDS)
    assert (baseband.sndr_db(tone() + noise / 2) - baseband.sndr_db(tone() + noise)
            == pytest.approx(20 * math.log10(2), abs=0.01))


def test_an_image_tone_is_noise_not_signal():
    # the same tone at -1.69 kHz is a Q sign slip, and counts against the signal
    n = np.arange(baseband.WORDS)
    image = 100.0 * np.exp(-2j * math.pi * baseband.TONE_BIN * n / baseband.WORDS)
    assert baseband.sndr_db(tone() + image) == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize("words", [np.zeros(1023), np.full(baseband.WORDS, np.nan), np.zeros((2, 512))])
def test_wrong_records_are_refused(words):
    with pytest.raises(baseband.BasebandError):
        baseband.sndr_db(words)


def test_worst_loss_in_both_orders():
    assert baseband.worst_loss([56.0, 55.0], [56.1, 55.5]) == pytest.approx(0.5)
    assert baseband.worst_loss([55.0, 56.0], [55.5, 56.1]) == pytest.approx(0.5)
    assert baseband.worst_loss([56.2], [56.0]) == pytest.approx(-0.2)
    with pytest.raises(baseband.BasebandError):
        baseband.worst_loss([1.0], [])
    with pytest.raises(baseband.BasebandError):
        baseband.worst_loss([], [])


def test_ideal_lowpass_passes_the_band_and_stops_the_aliases():
    taps = baseband.ideal_lowpass()
    frequency = np.array([0.0, 5e3, 23.4e3, 28.4e3])
    gain = np.abs(np.exp(-2j * math.pi * np.outer(frequency, np.arange(len(taps))) / sndr.FS) @ taps)
    assert gain[0] == pytest.approx(1.0, abs=1e-9)
    assert gain[1] == pytest.approx(1.0, abs=1e-3)
    assert np.all(20 * np.log10(gain[2:]) < -100)


def test_mixer_loses_little_against_the_ideal_chain():
    params = parameters.ideal()
    bits = loop.run(params, sndr.tone_inputs(params.vref)[:1])[0]
    chain, ideal = baseband.figures((bits > 0).astype(np.uint8))
    assert abs(ideal - chain) < 0.05
    assert chain == pytest.approx(sndr.sndr_db(sndr.record_of(bits)), abs=0.5)


def test_a_short_run_is_refused():
    with pytest.raises(baseband.BasebandError, match="whole words"):
        baseband.instants(40000)
