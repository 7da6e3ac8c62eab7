# ------------------------------------------------------------------------------
# test_sndr.py  SNDR estimator against known records
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from masbpres import sndr


def clocks():
    return np.arange(sndr.LENGTH)


def tone(amplitude, phase=0.3):
    return amplitude * np.sin(2 * math.pi * sndr.TONE_BIN * clocks() / sndr.LENGTH + phase)


def test_pure_tone_is_clean():
    assert sndr.sndr_db(tone(0.7) + 1e-9) > 120


def test_tone_in_known_white_noise():
    # white noise sigma^2 puts sigma^2 x 10 kHz / 910 kHz in band, less the 9 signal bins
    sigma = 1e-3
    noise = sigma * np.random.default_rng(5).standard_normal(sndr.LENGTH)
    bins = sndr.band_bins()
    share = (len(bins) - 9) / (sndr.LENGTH / 2)
    expected = 10 * math.log10(0.5 * 0.7 ** 2 / (sigma ** 2 * share))
    assert sndr.sndr_db(tone(0.7) + noise) == pytest.approx(expected, abs=0.4)


def test_linear_model_of_the_loop():
    # uniform quantization noise of the +-1 quantizer (variance 1/3) shaped by 1 + z^-2
    error = np.random.default_rng(3).uniform(-1, 1, sndr.LENGTH + 2)
    shaped = error[2:] + error[:-2]
    level = 10 ** (-3 / 20)
    assert sndr.sndr_db(tone(level) + shaped) == pytest.approx(52.4, abs=0.5)


def test_factor_two_in_amplitude_moves_six_db():
    noise = 1e-3 * np.random.default_rng(7).standard_normal(sndr.LENGTH)
    assert sndr.sndr_db(tone(0.7) + noise) - sndr.sndr_db(tone(0.35) + noise) == pytest.approx(
        6.02, abs=0.05)


def test_worst_in_both_orders():
    assert sndr.worst([58.1, 54.3, 57.0]) == 54.3
    assert sndr.worst([54.3, 58.1, 57.0]) == 54.3
    assert sndr.worst([57.0, 58.1, 54.3]) == 54.3


def test_no_record_fails():
    with pytest.raises(sndr.SndrError):
        sndr.worst([])


@pytest.mark.parametrize("length", [sndr.LENGTH - 1, sndr.LENGTH + 1, 2048])
def test_wrong_length_fails(length):
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(np.ones(length))


def test_garbled_record_fails():
    record = tone(0.7)
    record[100] = float("nan")
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(record)


def test_tone_bin_outside_band_fails():
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(tone(0.7), tone_bin=16000)


def test_run_length_checked():
    with pytest.raises(sndr.SndrError):
        sndr.record_of(np.ones(sndr.LENGTH))
    assert len(sndr.record_of(np.ones(sndr.LENGTH + sndr.DISCARD))) == sndr.LENGTH


def test_limit_cycle_with_nothing_in_band_fails():
    pattern = np.tile([1.0, -1.0], sndr.LENGTH // 2)
    with pytest.raises(sndr.SndrError, match="nothing in band"):
        sndr.sndr_db(pattern)


def test_small_tone_is_not_empty():
    clocks = np.arange(sndr.LENGTH)
    record = 1e-5 * np.sin(2 * np.pi * sndr.TONE_BIN * clocks / sndr.LENGTH)
    record += 1e-6 * np.random.default_rng(8).standard_normal(sndr.LENGTH)
    assert 10 < sndr.sndr_db(record) < 60
