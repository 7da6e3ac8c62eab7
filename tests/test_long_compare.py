# ------------------------------------------------------------------------------
# test_long_compare.py  long-record comparison of model and transistors
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("long_compare", ROOT / "tools" / "long_compare.py")
long_compare = importlib.util.module_from_spec(spec)
spec.loader.exec_module(long_compare)

LENGTH = long_compare.LENGTH


def tone(amplitude, phase=0.0):
    n = np.arange(LENGTH)
    return amplitude * np.sin(2 * math.pi * long_compare.TONE_BIN * n / LENGTH + phase)


def test_known_tone_in_known_noise():
    rng = np.random.default_rng(3)
    records = [tone(1.0, k) + 1e-2 * rng.standard_normal(LENGTH) for k in range(64)]
    # signal A^2/2 against white noise of variance s^2 spread over LENGTH/2 bins
    bins = long_compare.powers(records[0], long_compare.sndr.BAND)[2]
    expected = 10 * math.log10(0.5 / (1e-4 * bins / (LENGTH / 2)))
    assert long_compare.pooled(records, long_compare.sndr.BAND) == pytest.approx(expected, abs=1.0)


def test_factor_of_two_in_noise_moves_six_db():
    noise = 1e-3 * np.random.default_rng(4).standard_normal(LENGTH)
    low = long_compare.pooled([tone(1.0) + noise], long_compare.sndr.BAND)
    high = long_compare.pooled([tone(1.0) + 2 * noise], long_compare.sndr.BAND)
    assert low - high == pytest.approx(6.02, abs=0.01)


def test_noise_bins_of_one_record():
    # 888.7 Hz bins: 11 in 450 to 460 kHz, 9 of them signal bins around bin 514
    assert long_compare.powers(tone(1.0), long_compare.sndr.BAND)[2] == 3


def test_wrong_length_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("01" * (LENGTH // 2 - 1) + "\n")
    with pytest.raises(long_compare.CompareError):
        long_compare.read_bits(path)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("01" * (LENGTH // 2 - 1) + "0x\n")
    with pytest.raises(long_compare.CompareError):
        long_compare.read_bits(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(long_compare.CompareError):
        long_compare.read_bits(tmp_path / "none.txt")


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"corner": {"a_in": 0.25, "colour": 1}}')
    with pytest.raises(long_compare.CompareError):
        long_compare.read_parameters(path)
