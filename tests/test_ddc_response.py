# ------------------------------------------------------------------------------
# test_ddc_response.py  mixer filter figures on known filters
# ------------------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from masbpres import ddc_response as response
from masbpres.model import ddc

FS = response.FS


def sinc3_db(frequency):
    x = math.pi * frequency / FS
    return 60 * math.log10(abs(math.sin(32 * x) / (32 * math.sin(x))))


def test_single_tap_leaves_the_cic_droop_as_ripple():
    assert response.ripple_db([1]) == pytest.approx(-sinc3_db(5e3), abs=1e-4)
    assert response.ripple_db([1]) == pytest.approx(0.332, abs=0.001)


def test_two_tap_average_has_a_cosine_stop_band():
    # |H| = cos(pi f / 56.875 kHz); the least attenuation is at the low edge
    low = response.OUTPUT_RATE - 5e3
    expected = -20 * math.log10(math.cos(math.pi * low / response.CIC_RATE))
    assert response.fir_stop_db([1, 1]) == pytest.approx(expected, abs=1e-3)


def test_cic_rejection_is_the_first_alias_band_edge():
    assert response.cic_rejection_db() == pytest.approx(-sinc3_db(response.CIC_RATE - 5e3), abs=1e-3)
    assert response.alias_bands()[0] == pytest.approx((51.875e3, 61.875e3))
    assert len(response.alias_bands()) == 16


def test_output_bound_of_a_plain_cic():
    # each parity of the 94-sample kernel sums to 2^14
    kernel = response.cic_kernel()
    assert len(kernel) == 94 and kernel.sum() == 32 ** 3
    assert response.output_bound([1]) == 16384 + 1


def test_committed_taps_meet_their_figures():
    taps, shift = ddc.committed_taps()
    figures = response.figures(taps)
    assert figures["ripple_db"] <= 0.1
    assert figures["fir_stop_db"] >= 60
    assert figures["cic_rejection_db"] >= 61
    assert figures["output_bound"] <= 32767
    assert sum(taps) == 2 ** shift


@pytest.mark.parametrize("index", range(11))
def test_a_tap_of_swapped_sign_fails_the_stop_band(index):
    taps, _ = ddc.committed_taps()
    broken = list(taps)
    broken[index] = -broken[index]
    try:
        figures = response.figures(broken)
    except response.ResponseError:
        return
    assert figures["fir_stop_db"] < 60 or figures["ripple_db"] > 0.1


def test_missing_or_garbled_taps_file_fails(tmp_path):
    with pytest.raises(response.ResponseError, match="missing"):
        response.load(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"taps\": [1, 2")
    with pytest.raises(response.ResponseError, match="garbled"):
        response.load(garbled)
    for content in ({"taps": [1, 2, 1]}, {"taps": [1.5, 1, 1.5], "shift": 2},
                    {"taps": [1, 2, 2], "shift": 2}, {"taps": [1, 1, 1], "shift": 2},
                    {"taps": [], "shift": 2}, {"taps": [2, 0, 2], "shift": 0}):
        path = tmp_path / "bad.json"
        path.write_text(json.dumps(content))
        with pytest.raises(response.ResponseError):
            response.load(path)


@pytest.mark.parametrize("taps", [[], [0, 0], [1, np.nan], [-1, 0]])
def test_figures_refuse_taps_without_dc_gain_or_numbers(taps):
    with pytest.raises(response.ResponseError):
        response.figures(taps)
