# ------------------------------------------------------------------------------
# test_results_table.py  datasheet results table from a sign-off table
# ------------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results_table", ROOT / "tools" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
ENTRIES = [
    {"name": "sndr", "figure": "model.sndr_db", "about": "in-band SNDR, model"},
    {"name": "latch_decision", "figure": "latch.decision_ns", "about": "decision time"},
    {"name": "model_agreement", "figure": "tone.tone_delta_db", "about": "model against transistors"},
]


def write(tmp_path, body):
    path = tmp_path / "table.md"
    path.write_text(HEAD + body)
    return path


def test_rows_gain_names_and_sources(tmp_path):
    path = write(tmp_path, "| decision time | at most 20 | 1.356 | ns | ss_cold | 0.5 | 1.356 | met |\n"
                           "| in-band SNDR, model | at least 54 | 55.1 | dB | ss_hot | 55.1 | 57 | met |\n"
                           "| model against transistors | at least -0.5, at most 0.5 | | dB | | | | not measured |\n")
    rows = results_table.merged(results_table.read_table(path), ENTRIES)
    assert rows[0][0] == "latch_decision" and rows[0][6] == "schematic"
    assert rows[1][0] == "sndr" and rows[1][3] == "55.1 dB" and rows[1][4] == "ss_hot"
    assert rows[1][6].startswith("model")
    assert rows[2][3] == "dB" and rows[2][6].startswith("model against")


def test_unknown_row_fails(tmp_path):
    path = write(tmp_path, "| something else | at most 1 | 0.5 | V | tt | 0.5 | 0.5 | met |\n")
    with pytest.raises(results_table.TableError):
        results_table.merged(results_table.read_table(path), ENTRIES)


def test_garbled_row_fails(tmp_path):
    path = write(tmp_path, "| decision time | at most 20 | 1.356 |\n")
    with pytest.raises(results_table.TableError):
        results_table.read_table(path)


def test_not_a_table_fails(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("nothing here\n")
    with pytest.raises(results_table.TableError):
        results_table.read_table(path)


def test_rst_table_is_ruled(tmp_path):
    path = write(tmp_path, "| decision time | at most 20 | 1.356 | ns | ss_cold | 0.5 | 1.356 | met |\n")
    text = results_table.rst(results_table.merged(results_table.read_table(path), ENTRIES), "run x")
    lines = text.splitlines()
    assert lines[0] == ".. run x" and lines[2].startswith("====") and lines[-1] == lines[2]


def test_mixer_rows_name_the_logic_and_the_flow(tmp_path):
    entries = [{"name": "ddc_bench", "figure": "ddc.failures", "about": "mixer words"},
               {"name": "ddc_hold_fast", "figure": "ddc_flow.hold_slack_fast_ns", "about": "hold"},
               {"name": "ddc_ripple", "figure": "ddc.ripple_db", "about": "ripple"}]
    path = write(tmp_path, "| hold | at least 0 | 0.12 | ns | tt | 0.12 | 0.12 | met |\n"
                           "| mixer words | at most 0 | 0 | | tt | 0 | 0 | met |\n"
                           "| ripple | at most 0.1 | 0.0065 | dB | tt | 0.0065 | 0.0065 | met |\n")
    rows = results_table.merged(results_table.read_table(path), entries)
    assert rows[0][0] == "ddc_hold_fast" and rows[0][6].startswith("mixer routed")
    assert rows[1][0] == "ddc_bench" and rows[1][6] == "mixer RTL in Icarus"
    assert rows[2][0] == "ddc_ripple" and rows[2][6].startswith("mixer's committed taps")


def test_bars_are_escaped_in_rst(tmp_path):
    entries = [{"name": "ddc_output_range", "figure": "ddc.output_bound", "about": "largest |I_OUT|"}]
    path = write(tmp_path, r"| largest \|I_OUT\| | at most 32767 | 21125 | | tt | 1 | 1 | met |" + "\n")
    rows = results_table.merged(results_table.read_table(path), entries)
    assert rows[0][1] == "largest |I_OUT|"
    assert r"largest \|I_OUT\|" in results_table.rst(rows, "title")
