# ------------------------------------------------------------------------------
# test_crossings_table.py  worst value and collection of crossing runs
# ------------------------------------------------------------------------------
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import crossings_table  # noqa: E402


@pytest.mark.parametrize("values", [[3.0, 7.0, 5.0], [7.0, 5.0, 3.0]])
def test_upper_limit_takes_the_largest(values):
    assert crossings_table.worst(values, None, 10) == "7"


@pytest.mark.parametrize("values", [[62.4, 84.8], [84.8, 62.4]])
def test_lower_limit_takes_the_smallest(values):
    assert crossings_table.worst(values, 60, None) == "62.4"


@pytest.mark.parametrize("values", [[9.1, 9.5, 9.3], [9.5, 9.3, 9.1]])
def test_window_takes_the_value_farthest_from_its_middle(values):
    assert crossings_table.worst(values, 9.0, 9.6) == "9.1"


def test_no_limit_gives_the_range():
    assert crossings_table.worst([2.0, -1.0], None, None) == "-1 to 2"


def write(folder, bench, text):
    path = folder / bench / "spec"
    path.mkdir(parents=True)
    (path / "values.csv").write_text(text)


def test_collect_keeps_every_value_and_skips_shifted_conditions(tmp_path):
    write(tmp_path, "latch", "row,where,value,unit,netlist\n"
                             "latch_decision,ff_hot_low,0.8,ns,schematic\n"
                             "latch_decision,ff_hot_low,1.2,ns,schematic\n"
                             "latch_decision,ff_hot_low temp=125 vdd=1.26,9.0,ns,schematic\n")
    table, missing = crossings_table.collect(tmp_path, ["latch", "settle"])
    assert table == {"latch_decision": {"ff_hot_low": [0.8, 1.2]}}
    assert missing == ["settle"]


def test_garbled_value_fails(tmp_path):
    write(tmp_path, "latch", "row,where,value,unit,netlist\nlatch_decision,ff_hot_low,fast,ns,schematic\n")
    with pytest.raises(ValueError):
        crossings_table.collect(tmp_path, ["latch"])
