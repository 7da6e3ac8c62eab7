# ------------------------------------------------------------------------------
# test_trim_search.py  trim code choice
# ------------------------------------------------------------------------------
import pytest

from masbpres import trim_search as ts


def test_positive_error_lowers_the_code():
    assert ts.predict(16, 0.0061) == 14


def test_negative_error_raises_the_code():
    assert ts.predict(16, -0.0061) == 18


def test_small_error_keeps_the_code():
    assert ts.predict(16, 0.0014) == 16
    assert ts.refine(16, 0.0014) == 16
    assert ts.refine(16, -0.0014) == 16


def test_refine_moves_one_code_either_way():
    assert ts.refine(16, 0.0016) == 15
    assert ts.refine(16, -0.0016) == 17


def test_out_of_range_fails_at_both_ends():
    with pytest.raises(ts.TrimError):
        ts.predict(16, -0.049)
    with pytest.raises(ts.TrimError):
        ts.predict(16, 0.052)
    with pytest.raises(ts.TrimError):
        ts.refine(31, -0.002)
    with pytest.raises(ts.TrimError):
        ts.refine(0, 0.002)


def test_candidates_near_half_step():
    assert ts.candidates(16, 0.0013) == [15, 16]
    assert ts.candidates(16, -0.0013) == [16, 17]
    assert ts.candidates(16, 0.0005) == [16]


def test_worst_in_both_orders():
    assert ts.worst([0.001, -0.0018]) == -0.0018
    assert ts.worst([-0.0018, 0.001]) == -0.0018
    assert ts.worst([0.0019, -0.0011]) == 0.0019
    assert ts.worst([-0.0011, 0.0019]) == 0.0019
    with pytest.raises(ts.TrimError):
        ts.worst([])
