# ------------------------------------------------------------------------------
# test_bench_records.py  tone and start-up records: stop time, cases, figures
# ------------------------------------------------------------------------------
import importlib.util
import pathlib

import numpy as np
import pytest

from masbpres import measure
from masbpres.measure import MeasureError

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tone = bench("tone")
startup = bench("startup")


def write_record(path, names, time, columns):
    """A record as wrdata writes it with wr_singlescale and wr_vecnames."""
    table = np.column_stack([time] + [columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        np.savetxt(handle, table, fmt="%.15e")


# ------------------------------------------------------------------------------
# Stop time
# ------------------------------------------------------------------------------

def test_record_at_its_stop_passes():
    measure.require_reach(1.42e-4, 1.42e-4, "record")
    measure.require_reach(1.42e-4 - 1e-13, 1.42e-4, "record")


def test_record_one_nanosecond_short_fails():
    with pytest.raises(MeasureError, match="before its stop time"):
        measure.require_reach(1.42e-4 - 1e-9, 1.42e-4, "record")


@pytest.mark.parametrize("end, stop", [(float("nan"), 1e-4), (1e-4, float("nan")), (1e-4, 0.0)])
def test_record_end_that_is_not_a_time_fails(end, stop):
    with pytest.raises(MeasureError, match="not a time"):
        measure.require_reach(end, stop, "record")


def tone_record(path, end):
    time = np.linspace(0.0, end, 400)
    columns = {name: np.zeros_like(time) for name in tone.COLUMNS}
    write_record(path, tone.COLUMNS, time, columns)


def test_tone_stop_is_ramp_and_258_clocks():
    assert tone.STOP == pytest.approx(1e-6 + 258 / 1.82e6, rel=1e-12)


def test_tone_record_to_its_stop_is_read(tmp_path):
    tone_record(tmp_path / "tone_wave.txt", tone.STOP)
    time, columns = tone.record(tmp_path / "tone_wave.txt")
    assert time[-1] == pytest.approx(tone.STOP)
    assert set(columns) == set(tone.COLUMNS)


def test_tone_record_cut_early_fails(tmp_path):
    # a record ended at clock 88, as a resume that pauses at once leaves it
    tone_record(tmp_path / "tone_wave.txt", measure.clock_start(88))
    with pytest.raises(MeasureError, match="before its stop time"):
        tone.record(tmp_path / "tone_wave.txt")


def test_tone_record_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        tone.record(tmp_path / "tone_wave.txt")


# ------------------------------------------------------------------------------
# Start-up cases and figures
# ------------------------------------------------------------------------------

DECK = """title
.param force  = 0
.param rail   = 0
r1 a 0 1k
"""


@pytest.mark.parametrize("force, rail", [(0, 0), (1, 1), (1, 0)])
def test_case_deck_sets_both_parameters(force, rail):
    text = startup.case_deck(DECK, force, rail)
    assert f".param force = {force}\n" in text
    assert f".param rail = {rail}\n" in text
    assert "r1 a 0 1k" in text


@pytest.mark.parametrize("text", [DECK.replace(".param rail   = 0\n", ""),
                                  DECK + ".param force = 1\n"])
def test_case_deck_without_a_single_line_fails(text):
    with pytest.raises(MeasureError, match="no single"):
        startup.case_deck(text, 1, 1)


def test_startup_cases_are_power_up_and_either_rail():
    assert startup.CASES == [(0, 0), (1, 1), (1, 0)]
    assert startup.STOP - startup.T24 == pytest.approx(10e-9)
    assert startup.T24 == pytest.approx(1e-6 + 24 / 1.82e6 - 5e-9, rel=1e-12)


def startup_record(path, end=None, ap=0.62, an=0.60, bp=0.59, bn=0.60, vcm=0.60,
                   held=None, vdd=1.2):
    """Outputs constant after clock 1; before it, ap and bn at `held` volts if given."""
    end = startup.STOP if end is None else end
    time = np.linspace(0.0, end, 2000)
    before = time < measure.START
    columns = {"v(ap)": np.full_like(time, ap), "v(an)": np.full_like(time, an),
               "v(bp)": np.full_like(time, bp), "v(bn)": np.full_like(time, bn),
               "v(vcm)": np.full_like(time, vcm)}
    if held is not None:
        columns["v(ap)"][before] = held
        columns["v(bn)"][before] = held
    write_record(path, startup.COLUMNS, time, columns)
    return path


def test_power_up_common_mode_errors(tmp_path):
    # OTA1 at (0.62 + 0.60)/2 = 0.61 V is 10 mV high, OTA2 at 0.595 V is 5 mV low
    path = startup_record(tmp_path / "wave.txt")
    cm1, cm2 = startup.figures(path, 1.2, 0, 0)
    assert cm1 == pytest.approx(10.0, abs=1e-6)
    assert cm2 == pytest.approx(5.0, abs=1e-6)


def test_swapped_otas_swap_the_figures(tmp_path):
    path = startup_record(tmp_path / "wave.txt", ap=0.59, an=0.60, bp=0.62, bn=0.60)
    cm1, cm2 = startup.figures(path, 1.2, 0, 0)
    assert (cm1, cm2) == (pytest.approx(5.0, abs=1e-6), pytest.approx(10.0, abs=1e-6))


def test_error_is_read_against_the_common_mode_input(tmp_path):
    path = startup_record(tmp_path / "wave.txt", ap=0.60, an=0.60, bp=0.60, bn=0.60, vcm=0.58)
    assert startup.figures(path, 1.2, 0, 0) == (pytest.approx(20.0, abs=1e-6),
                                                pytest.approx(20.0, abs=1e-6))


def test_startup_record_cut_early_fails(tmp_path):
    path = startup_record(tmp_path / "wave.txt", end=startup.T24 + 5e-9)
    with pytest.raises(MeasureError, match="before its stop time"):
        startup.figures(path, 1.2, 0, 0)


@pytest.mark.parametrize("rail, level", [(1, 1.2), (0, 0.0)])
def test_held_case_at_its_rail_passes(tmp_path, rail, level):
    path = startup_record(tmp_path / "wave.txt", held=level)
    startup.figures(path, 1.2, 1, rail)


@pytest.mark.parametrize("rail, level", [(1, 0.0), (0, 1.2), (1, 0.6)])
def test_held_case_away_from_its_rail_fails(tmp_path, rail, level):
    path = startup_record(tmp_path / "wave.txt", held=level)
    with pytest.raises(MeasureError, match="not held"):
        startup.figures(path, 1.2, 1, rail)


def test_startup_record_without_a_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    time = np.linspace(0.0, startup.STOP, 50)
    names = startup.COLUMNS[:-1]
    write_record(path, names, time, {name: np.zeros_like(time) for name in names})
    with pytest.raises(MeasureError, match="no column"):
        startup.figures(path, 1.2, 0, 0)


def test_garbled_startup_record_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(ap) v(an) v(bp) v(bn) v(vcm)\n1 2 3\nfoo bar\n")
    with pytest.raises(MeasureError, match="garbled"):
        startup.figures(path, 1.2, 0, 0)
