# ------------------------------------------------------------------------------
# test_ddc_bench.py  mixer RTL against its model in Icarus and Verilator
# ------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from masbpres import ddc_bench
from masbpres.model import ddc

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
PATCHES = ROOT / "tests" / "cases" / "ddc_faults"


def patched_rtl(tmp_path, patch):
    """A copy of rtl/ with a deliberate test bug applied."""
    copy = tmp_path / "copy"
    shutil.copytree(RTL, copy / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    return copy / "rtl"


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ddc")
    return ddc_bench.compile_bench(RTL, ROOT / "benches" / "ddc_tb.sv", folder / "tb.vvp"), folder


def test_rtl_lints_clean_in_verilator():
    done = subprocess.run(["verilator", "--lint-only", "-Wall", "-I" + str(RTL), "--top-module", "ddc"]
                          + [str(RTL / name) for name in ddc_bench.RTL_FILES],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "%Warning" not in done.stdout + done.stderr


def test_every_case_matches_the_model(tmp_path):
    results, reset = ddc_bench.run_all(ROOT, RTL, tmp_path)
    assert len(results) >= 12
    assert all(words > 50 for words, _ in results.values())
    assert {name: failures for name, (_, failures) in results.items()} == {
        name: 0 for name in results}
    assert reset["unknown_bits"] == 0 and reset["checks"] > 4096


def run_altered_model(vvp, folder, monkeypatch, name, seed, change):
    """One stream against a model whose words `change` alters."""
    original = ddc.mix
    monkeypatch.setattr(ddc, "mix", lambda stream: change(*original(stream)))
    bits = np.random.default_rng(seed).integers(0, 2, 2048)
    return ddc_bench.run_case(vvp, name, bits, folder)


def test_one_changed_word_is_one_failure(compiled, tmp_path, monkeypatch):
    def off_by_one(edges, i_words, q_words):
        q_words = q_words.copy()
        q_words[7] += 1
        return edges, i_words, q_words

    words, failures = run_altered_model(compiled[0], tmp_path, monkeypatch, "changed", 11, off_by_one)
    assert words > 20 and failures == 1


def test_a_word_at_the_wrong_edge_is_missed_and_extra(compiled, tmp_path, monkeypatch):
    def late(edges, i_words, q_words):
        return edges + 1, i_words, q_words

    words, failures = run_altered_model(compiled[0], tmp_path, monkeypatch, "late", 12, late)
    assert words > 20 and failures == 2 * words


def test_q_rotated_the_wrong_way_fails(tmp_path):
    rtl = patched_rtl(tmp_path, ROOT / "tests" / "faults" / "ddc_q_sign.patch")
    results, _ = ddc_bench.run_all(ROOT, rtl, tmp_path / "run")
    assert results["tone_m3dbfs"][1] > 0
    assert sum(failures for _, failures in results.values()) > 100


def test_valid_that_never_rises_misses_every_word(tmp_path):
    rtl = patched_rtl(tmp_path, PATCHES / "valid_never.patch")
    results, reset = ddc_bench.run_all(ROOT, rtl, tmp_path / "run")
    assert all(failures == words > 0 for words, failures in results.values())
    assert reset["unknown_bits"] == 0


def test_comb_out_of_reset_leaves_unknown_outputs(tmp_path):
    rtl = patched_rtl(tmp_path, PATCHES / "comb_out_of_reset.patch")
    _, reset = ddc_bench.run_all(ROOT, rtl, tmp_path / "run")
    assert reset["unknown_bits"] > 0


def test_streams_read_back_and_refuse_garbage(tmp_path):
    bits = np.random.default_rng(3).integers(0, 2, 200).astype(np.uint8)
    path = tmp_path / "stream.txt"
    ddc_bench.write_stream(path, bits)
    assert np.array_equal(ddc_bench.read_stream(path), bits)
    for text in ("", "0101x\n", "01\n0101\n", "0" * 65 + "\n", "01\n\n01\n"):
        path.write_text(text)
        with pytest.raises(ddc_bench.BenchError):
            ddc_bench.read_stream(path)
    with pytest.raises(ddc_bench.BenchError):
        ddc_bench.read_stream(tmp_path / "missing.txt")


def test_missing_or_garbled_manifest_fails(tmp_path):
    with pytest.raises(ddc_bench.BenchError, match="missing or garbled"):
        ddc_bench.load_cases(tmp_path)
    (tmp_path / "manifest.json").write_text('{"cases": {"a": {"file": "a.txt", "samples": 70}}}')
    ddc_bench.write_stream(tmp_path / "a.txt", np.zeros(64, dtype=np.uint8))
    with pytest.raises(ddc_bench.BenchError, match="holds 64 samples"):
        ddc_bench.load_cases(tmp_path)


@pytest.mark.parametrize("text", [
    "ddc_tb: expected 3\n",
    "ddc_tb: expected 3\nddc_tb: failures 0\nddc_tb: failures 0\n",
    "ddc_tb: expected 3\nddc_tb: failures x\n",
    "ddc_tb: error: cannot open words\nddc_tb: expected 3\nddc_tb: failures 0\n",
])
def test_closing_counts_need_each_line_once(text):
    with pytest.raises(ddc_bench.BenchError):
        ddc_bench.closing_counts(text, "ddc_tb", ["expected", "failures"])


def test_closing_counts_read_their_numbers():
    text = "noise\nddc_tb: expected 63\nddc_tb: failures 17\n"
    assert ddc_bench.closing_counts(text, "ddc_tb", ["expected", "failures"]) == {
        "expected": 63, "failures": 17}


def test_rtl_taps_are_the_models():
    assert ddc_bench.header_taps(RTL / "ddc_taps.svh") == ddc.committed_taps()


def test_missing_or_garbled_tap_header_fails(tmp_path):
    with pytest.raises(ddc_bench.BenchError):
        ddc_bench.header_taps(tmp_path / "none.svh")
    header = (RTL / "ddc_taps.svh").read_text()
    broken = tmp_path / "broken.svh"
    broken.write_text(header.replace("4'd3 ", "4'd13"))
    with pytest.raises(ddc_bench.BenchError):
        ddc_bench.header_taps(broken)


def test_committed_streams_are_the_generators():
    import sys
    sys.path.insert(0, str(ROOT / "tools"))
    import ddc_cases
    committed = dict(ddc_bench.load_cases(ROOT / "tests" / "cases" / "ddc"))
    generated = {name: bits for name, (bits, _) in ddc_cases.streams().items()}
    assert sorted(committed) == sorted(generated)
    for name, bits in generated.items():
        assert np.array_equal(committed[name], bits), name
