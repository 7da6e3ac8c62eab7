# ------------------------------------------------------------------------------
# test_trim_accuracy.py  worst and rms error of the procedure's estimate
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("trim_accuracy", ROOT / "tools" / "trim_accuracy.py")
trim_accuracy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_accuracy)


def row(part, error, captures=128, cpu=2.0):
    return {"part": part, "true_pct": 1.0, "error_pct": error, "captures": captures,
            "trimmed_pct": 0.05, "cpu_s": cpu}


def test_worst_and_rms_of_known_errors():
    summary = trim_accuracy.summarise([row(0, 0.010), row(1, -0.020)], 1.25e-3)
    assert summary["accuracy_worst_pct"] == pytest.approx(0.020)
    assert summary["accuracy_rms_pct"] == pytest.approx(math.sqrt((0.01 ** 2 + 0.02 ** 2) / 2))
    assert summary["refused"] == 0
    assert summary["noise_mv"] == pytest.approx(1.25)


def test_worst_in_both_orders():
    for rows in ([row(0, -0.003), row(1, 0.017)], [row(1, 0.017), row(0, -0.003)]):
        summary = trim_accuracy.summarise(rows, 1e-3)
        assert summary["accuracy_worst_pct"] == pytest.approx(0.017)
    for rows in ([row(0, 1, captures=64), row(1, 1, captures=256)],
                 [row(1, 1, captures=256), row(0, 1, captures=64)]):
        assert trim_accuracy.summarise(rows, 1e-3)["captures_worst"] == 256


def test_refused_part_counts_and_is_left_out_of_the_errors():
    refused = {"part": 2, "true_pct": 4.0, "refused": "constant run", "cpu_s": 1.0}
    summary = trim_accuracy.summarise([row(0, 0.005), refused], 1e-3)
    assert summary["refused"] == 1
    assert summary["parts"] == 2
    assert summary["accuracy_worst_pct"] == pytest.approx(0.005)


def test_missing_or_garbled_figures_fail():
    broken = row(0, 0.01)
    del broken["error_pct"]
    with pytest.raises(ValueError):
        trim_accuracy.summarise([broken], 1e-3)
    with pytest.raises(ValueError):
        trim_accuracy.summarise([row(0, float("nan"))], 1e-3)
    with pytest.raises(ValueError):
        trim_accuracy.summarise([row(0, "0.01x")], 1e-3)
    with pytest.raises(ValueError):
        trim_accuracy.summarise([], 1e-3)


def test_parts_carry_the_noise_asked_for():
    assert trim_accuracy.part(3, 48, 1.1e-3).noise == pytest.approx(1.1e-3)
    assert trim_accuracy.part(3, 48).noise == pytest.approx(trim_accuracy.NOISE)
