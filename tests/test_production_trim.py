# ------------------------------------------------------------------------------
# test_production_trim.py  production trim on model cases and placed notches
# ------------------------------------------------------------------------------
import json
import math
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from masbpres import production_trim as trim
from masbpres.model import idle, parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
MANIFEST = json.loads((CASES / "manifest.json").read_text())

# Cases that fail, kept in with the reason; (check, case name) -> reason
MISSES = {}

STEP = trim.STEP_HZ


def listed(check):
    params = []
    for case in MANIFEST["cases"]:
        marks = []
        reason = MISSES.get((check, case["name"]))
        if reason:
            marks.append(pytest.mark.xfail(reason=reason, strict=True))
        params.append(pytest.param(case, id=case["name"], marks=marks))
    return params


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "masbpres.production_trim", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


# ------------------------------------------------------------------------------
# Manifest cases
# ------------------------------------------------------------------------------

def test_manifest_is_generated_and_complete():
    assert "tools/make_trim_cases.py" in MANIFEST["generated"]
    names = [case["name"] for case in MANIFEST["cases"]]
    assert len(names) == len(set(names))
    for case in MANIFEST["cases"]:
        assert case["expect_cli"]["status"] in (0, 1, 3)
        assert ("code" in case["expect_trim"]) != ("refused" in case["expect_trim"])
        for name in case["files"]:
            assert (CASES / name).is_file(), name
    unknown = {name for _, name in MISSES} - set(names)
    assert not unknown
    total = sum(path.stat().st_size for path in CASES.iterdir())
    assert total < 1_000_000


@pytest.mark.parametrize("case", listed("cli"))
def test_cli_case(case):
    result = run_cli(*[CASES / name for name in case["files"]], "--code", case["code"])
    expect = case["expect_cli"]
    assert result.returncode == expect["status"], result.stderr
    if expect["status"] == 0:
        values = figures(result.stdout)
        assert values["trim_code"] == expect["trim_code"]
        assert values["error_pct"] <= trim.TARGET * 100
        offset = values["notch_offset_hz"] / STEP
        assert abs(offset - case["true_offset_steps"]) < values["error_pct"] / 0.3 + 1e-9
    else:
        assert result.stdout == ""
        assert expect["message"] in result.stderr


def case_capture(case):
    """The stored captures first, then fresh captures of the case's model part."""
    served = []
    part = parameters.Parameters(**case["part"])

    def capture(code, seeds):
        if not served:
            served.append(code)
            assert code == case["code"] and len(seeds) == len(case["files"])
            return np.stack([trim.read_capture(CASES / name) for name in case["files"]])
        return idle.capture(part.at_code(code), [case["seed_base"] + seed for seed in seeds])

    return capture


@pytest.mark.parametrize("case", listed("trim"))
def test_trim_case(case):
    capture = case_capture(case)
    expect = case["expect_trim"]
    if "refused" in expect:
        with pytest.raises(trim.TrimError, match=re.escape(expect["refused"])):
            trim.trim(capture, code=case["code"], batch=case["trim_batch"],
                      limit=case["trim_limit"])
        return

    result = trim.trim(capture, code=case["code"], batch=case["trim_batch"],
                       limit=case["trim_limit"])
    assert result.code == expect["code"]
    assert result.first.captures == len(case["files"])
    assert result.captures > result.first.captures
    true = case["true_offset_steps"] * STEP * 2 * math.pi / trim.FS
    assert abs(result.estimate - true) <= result.error
    assert result.error <= trim.TARGET
    assert abs(result.confirm_offset_hz / STEP - expect["confirm_steps"]) < 0.15


# ------------------------------------------------------------------------------
# Placed notch
# ------------------------------------------------------------------------------

def placed(offset_hz, rows=16, seed=3):
    """1-bit streams of a bandpass loop whose NTF zero sits at fs/4 + offset_hz.

    B C(z) = z^-2 (D - U) with C = 1 - 2 cos(w0) z^-1 + z^-2 and D = sign(B),
    so NTF = C / (C - z^-2), which is zero exactly at w0.
    """
    count = idle.DISCARD + idle.LENGTH
    frequencies = np.fft.rfftfreq(count, 1 / trim.FS)
    distance = np.abs(frequencies - trim.FS / 4)
    keep = (distance > 40e3) & (distance < 100e3)
    rng = np.random.default_rng(seed)
    white = rng.standard_normal((rows, count))
    dither = np.fft.irfft(np.fft.rfft(white, axis=1) * keep, count, axis=1)
    dither *= 0.2 / dither.std(axis=1, keepdims=True)
    dither += 1e-3 * rng.standard_normal((rows, count))

    coefficient = 2 * math.cos(2 * math.pi * (trim.FS / 4 + offset_hz) / trim.FS)
    b1 = np.zeros(rows)
    b2 = np.zeros(rows)
    d1 = np.ones(rows)
    d2 = np.ones(rows)
    bits = np.empty((rows, count), dtype=np.uint8)
    for n in range(count):
        u2 = dither[:, n - 2] if n >= 2 else 0.0
        b0 = coefficient * b1 - b2 + 0.25 * (d2 - u2)
        d0 = np.where(b0 >= 0, 1.0, -1.0)
        bits[:, n] = d0 > 0
        b2, b1 = b1, b0
        d2, d1 = d1, d0
    return bits[:, idle.DISCARD:]


@pytest.fixture(scope="module")
def above():
    return placed(+6.3 * STEP)


@pytest.fixture(scope="module")
def below():
    return placed(-4.6 * STEP, seed=4)


def test_notch_placed_above_lowers_the_code(above):
    # a sign swap would give 22, a step twice or half as large 3 or 13
    result = trim.estimate(above, 16)
    assert result.offset_hz == pytest.approx(6.3 * STEP, abs=0.2 * STEP)
    assert result.estimate == pytest.approx(6.3 * 0.003, abs=0.0006)
    assert trim.code_from(result) == 10


def test_notch_placed_below_raises_the_code(below):
    result = trim.estimate(below, 16)
    assert result.offset_hz == pytest.approx(-4.6 * STEP, abs=0.2 * STEP)
    assert trim.code_from(result) == 21


def test_placed_notch_through_the_cli(above, tmp_path):
    names = []
    for index, stream in enumerate(above):
        path = tmp_path / f"capture_{index}.txt"
        trim.write_capture(path, stream)
        names.append(path)
    result = run_cli(*names, "--code", 16)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["trim_code"] == 10
    assert values["g_error_pct"] == pytest.approx(6.3 * 0.3, abs=0.06)

    # the same streams at code 5 would need code -1
    result = run_cli(*names, "--code", 5)
    assert result.returncode == 1
    assert "code -1 would be needed" in result.stderr
    assert "trim_code" not in result.stdout


@pytest.mark.parametrize("step, code, moved", [(1.0, 10, False), (0.85, 9, True)])
def test_trim_confirms_or_moves_one_code(step, code, moved):
    # a part whose notch moves `step` x 869 Hz a code, placed afresh at every code
    def capture(at, seeds):
        return placed((6.3 - (16 - at) * step) * STEP, rows=len(seeds), seed=seeds[0])

    result = trim.trim(capture, code=16, batch=16, limit=32)
    assert result.first.estimate == pytest.approx(6.3 * 0.003, abs=0.0006)
    assert result.code == code
    assert result.moved == moved
    assert result.confirm_offset_hz / STEP == pytest.approx(6.3 - 6 * step, abs=0.2)


def test_trim_refuses_a_notch_that_moves_the_wrong_way():
    def capture(code, seeds):
        return placed((6.3 + (16 - code)) * STEP, rows=len(seeds), seed=seeds[0])

    with pytest.raises(trim.TrimError, match="did not move the notch as predicted"):
        trim.trim(capture, code=16, batch=16, limit=32)


# ------------------------------------------------------------------------------
# Codes and ranges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", [-1, 32, 40])
def test_code_outside_range_at_the_input(code, above):
    result = run_cli(CASES / MANIFEST["cases"][0]["files"][0], "--code", code)
    assert result.returncode == 1
    assert "outside 0 to 31" in result.stderr
    with pytest.raises(trim.TrimError, match="outside 0 to 31"):
        trim.estimate(above, code)
    with pytest.raises(trim.TrimError, match="outside 0 to 31"):
        trim.trim(lambda code, seeds: above, code=code)


def estimate_at(code, steps, error_hz=40.0):
    return trim.Estimate(code=code, captures=64, offset_hz=steps * STEP, error_hz=error_hz,
                         depth_db=30.0)


@pytest.mark.parametrize("code, steps, result", [
    (16, +16.4, 0), (16, -15.4, 31), (0, -31.4, 31), (31, +31.4, 0), (0, +0.4, 0), (31, -0.4, 31),
    (16, +6.3, 10), (16, -4.6, 21)])
def test_code_at_the_ends_of_the_range(code, steps, result):
    assert trim.code_from(estimate_at(code, steps)) == result


@pytest.mark.parametrize("code, steps, needed", [
    (16, +17.0, -1), (16, -16.0, 32), (0, +1.0, -1), (31, -1.0, 32), (16, +16.6, -1)])
def test_a_result_that_needs_a_clamp_is_refused(code, steps, needed):
    with pytest.raises(trim.TrimError, match=f"code {needed} would be needed"):
        trim.code_from(estimate_at(code, steps))


def test_imprecise_estimate_asks_for_more():
    with pytest.raises(trim.TrimError, match="more are needed") as refusal:
        trim.code_from(estimate_at(16, +3.0, error_hz=trim.TARGET_HZ * 1.5))
    assert refusal.value.more > 0


# ------------------------------------------------------------------------------
# Streams and files
# ------------------------------------------------------------------------------

def random_stream(seed=9, density=0.5):
    return (np.random.default_rng(seed).random(trim.LENGTH) < density).astype(np.uint8)


@pytest.mark.parametrize("kind", ["constant", "alternating"])
def test_run_limits(kind):
    limit = trim.MAX_CONSTANT_RUN if kind == "constant" else trim.MAX_ALTERNATING_RUN
    for length, accepted in [(limit, True), (limit + 1, False)]:
        stream = random_stream()
        run = np.ones(length, dtype=np.uint8) if kind == "constant" else np.arange(length) % 2
        stream[1000:1000 + length] = run
        # break the run cleanly at both ends
        stream[999] = 1 - stream[1000] if kind == "constant" else stream[1000]
        stream[1000 + length] = stream[999 + length] if kind == "alternating" else 1 - run[-1]
        assert trim.runs(stream)[0 if kind == "constant" else 1] == length
        if accepted:
            trim.check_stream(stream, "stream")
        else:
            with pytest.raises(trim.TrimError, match=f"{kind} run of {length}"):
                trim.check_stream(stream, "stream")


def test_ones_density_alone_is_no_refusal():
    trim.check_stream(random_stream(density=0.8), "stream")


@pytest.mark.parametrize("length", [trim.LENGTH - 1, trim.LENGTH + 1, 2048])
def test_wrong_length_is_refused(length):
    with pytest.raises(trim.TrimError, match="not exactly 65536"):
        trim.check_stream(np.zeros(length, dtype=np.uint8), "stream")


def test_values_other_than_zero_and_one_are_refused():
    stream = random_stream()
    stream[77] = 2
    with pytest.raises(trim.TrimError, match="sample 77"):
        trim.check_stream(stream, "stream")


def test_plain_and_gzipped_files_read_alike(tmp_path):
    stream = random_stream()
    trim.write_capture(tmp_path / "a.txt", stream)
    trim.write_capture(tmp_path / "a.txt.gz", stream)
    assert np.array_equal(trim.read_capture(tmp_path / "a.txt"), stream)
    assert np.array_equal(trim.read_capture(tmp_path / "a.txt.gz"), stream)


def test_missing_and_empty_files_are_refused(tmp_path):
    with pytest.raises(trim.TrimError, match="cannot be read"):
        trim.read_capture(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(trim.TrimError, match="holds 0 lines"):
        trim.read_capture(tmp_path / "empty.txt")


def test_missing_file_through_the_cli(tmp_path):
    result = run_cli(tmp_path / "absent.txt", "--code", 16)
    assert result.returncode == 1
    assert "cannot be read" in result.stderr
