# ------------------------------------------------------------------------------
# test_ddc_taps.py  FIR tap generator of the mixer
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import ddc_taps  # noqa: E402

from masbpres import ddc_response  # noqa: E402


def test_committed_files_are_the_generators(tmp_path):
    json_path, header_path = tmp_path / "taps.json", tmp_path / "taps.svh"
    ddc_taps.write(json_path, header_path)
    assert json_path.read_text() == ddc_taps.JSON_OUT.read_text()
    assert header_path.read_text() == ddc_taps.HEADER_OUT.read_text()


def test_design_is_symmetric_with_exact_dc_gain():
    taps = ddc_taps.design()
    assert taps == taps[::-1] and len(taps) == ddc_taps.TAP_COUNT
    assert sum(taps) == 2 ** ddc_taps.SHIFT
    assert ddc_taps.judge(taps)[1] == []


def test_judge_names_what_a_swapped_tap_misses():
    taps = ddc_taps.design()
    taps[2] = -taps[2]
    _, misses = ddc_taps.judge(taps)
    assert any(miss.startswith("fir_stop_db") for miss in misses)


def test_a_short_filter_is_refused():
    # three taps cannot reach 60 dB, so writing them must fail
    with pytest.raises(ddc_taps.DesignError, match="miss their limits"):
        ddc_taps.write(pathlib.Path("/nonexistent/taps.json"), pathlib.Path("/nonexistent/t.svh"),
                       count=3)
    with pytest.raises(ddc_taps.DesignError):
        ddc_taps.design(count=10)


def test_missing_output_folder_fails(tmp_path):
    with pytest.raises(SystemExit, match="ddc_taps"):
        ddc_taps.main(["--json", str(tmp_path / "none" / "taps.json"),
                       "--header", str(tmp_path / "none" / "taps.svh")])


def test_taps_without_dc_gain_are_refused():
    for taps in ([], [0, 0, 0], [1, -3, 1]):
        with pytest.raises(ddc_response.ResponseError):
            ddc_taps.judge(taps)


def test_response_table_starts_at_zero_db():
    rows = ddc_taps.response_table(ddc_taps.design())
    assert rows[0] == [0.0, 0.0, 0.0, 0.0]
    assert rows[-1][0] == pytest.approx(ddc_response.CIC_RATE / 2)


def test_an_accumulator_overflow_is_a_miss():
    taps = ddc_taps.design()
    taps[0] += 2 ** 16
    taps[-1] += 2 ** 16
    _, misses = ddc_taps.judge(taps)
    assert any(miss.startswith("accumulator") for miss in misses)
