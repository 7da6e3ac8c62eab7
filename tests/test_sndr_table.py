# ------------------------------------------------------------------------------
# test_sndr_table.py  datasheet table of SNDR before and after trim
# ------------------------------------------------------------------------------

import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sndr_table", ROOT / "tools" / "sndr_table.py")
sndr_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sndr_table)


def write(folder, low_code=30):
    folder.mkdir()
    part = {"code": 17, "g_error_at_corner": -0.0012, "sndr_db": 55.123}
    results = {"part": part, "untrimmed": {"sndr_db": 51.5},
               "low_part": {"code": low_code, "sndr_db": 54.9}, "high_part": {"code": 2, "sndr_db": 56.0}}
    (folder / "results.json").write_text(json.dumps(results))
    (folder / "parameters.json").write_text(json.dumps({"corner": {"noise": 1.2e-3}}))


def test_row_of_a_corner(tmp_path):
    write(tmp_path / "tt")
    row = sndr_table.read_corner(tmp_path / "tt")
    assert row == ["17", "-0.120", "55.12", "51.50", "30", "54.90", "2", "56.00", "1.20"]


def test_missing_results_fail(tmp_path):
    (tmp_path / "tt").mkdir()
    with pytest.raises(sndr_table.TableError):
        sndr_table.read_corner(tmp_path / "tt")


def test_garbled_results_fail(tmp_path):
    write(tmp_path / "tt")
    (tmp_path / "tt" / "results.json").write_text('{"part": {"code": 17}}')
    with pytest.raises(sndr_table.TableError):
        sndr_table.read_corner(tmp_path / "tt")
