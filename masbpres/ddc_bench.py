# ------------------------------------------------------------------------------
# ddc_bench.py  Icarus runs of the mixer against its model
# ------------------------------------------------------------------------------
"""Compile the mixer's RTL with a testbench, run it on streams, read its counts.

A run that cannot be compiled, started or read raises BenchError; a count is
taken only from the testbench's own closing lines.
"""

import json
import pathlib
import re
import subprocess

import numpy as np

from masbpres.model import ddc

STREAM_FORMAT = "one stream a file, lines of 64 characters 0 and 1, the last line may be shorter"
LINE = 64
RTL_FILES = ("ddc_rotate.sv", "ddc_cic.sv", "ddc_fir.sv", "ddc.sv")
TIMEOUT_S = 600


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Streams
# ------------------------------------------------------------------------------

def write_stream(path, bits):
    bits = np.asarray(bits, dtype=np.uint8)
    text = (bits + ord("0")).tobytes().decode("ascii")
    path.write_text("".join(text[start:start + LINE] + "\n" for start in range(0, len(text), LINE)))


def read_stream(path):
    try:
        lines = pathlib.Path(path).read_text(encoding="ascii").split("\n")
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"stream {path} cannot be read: {error}") from None
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise BenchError(f"stream {path} is empty")
    for number, line in enumerate(lines, start=1):
        if not line or set(line) - {"0", "1"}:
            raise BenchError(f"stream {path} line {number} is not a line of 0 and 1")
        if len(line) > LINE or (len(line) < LINE and number != len(lines)):
            raise BenchError(f"stream {path} line {number} holds {len(line)} samples, not {LINE}")
    return np.frombuffer("".join(lines).encode("ascii"), dtype=np.uint8) - ord("0")


def load_cases(folder):
    """(name, bits) of every case of a manifest, in its order."""
    manifest_path = pathlib.Path(folder) / "manifest.json"
    try:
        manifest = json.loads(manifest_path.read_text())
        entries = manifest["cases"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"case manifest {manifest_path} is missing or garbled: {error}") from None
    if not isinstance(entries, dict) or not entries:
        raise BenchError(f"case manifest {manifest_path} lists no cases")
    cases = []
    for name, entry in entries.items():
        try:
            bits = read_stream(pathlib.Path(folder) / entry["file"])
            samples = int(entry["samples"])
        except (KeyError, TypeError, ValueError) as error:
            raise BenchError(f"case {name} of {manifest_path} is garbled: {error}") from None
        if len(bits) != samples:
            raise BenchError(f"case {name} holds {len(bits)} samples, the manifest {samples}")
        cases.append((name, bits))
    return cases


# ------------------------------------------------------------------------------
# Taps in the RTL
# ------------------------------------------------------------------------------

TAP_LINE = re.compile(r"^\s*4'd(\d+)\s*:\s*tap\s*=\s*(-?)16'sd(\d+)\s*;\s*$")
SHIFT_LINE = re.compile(r"^\s*localparam int TAP_SHIFT = (\d+);\s*$")


def header_taps(path):
    """Taps and shift of the RTL's generated header."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"tap header {path} cannot be read: {error}") from None
    taps, shift = {}, None
    for line in lines:
        tap = TAP_LINE.match(line)
        if tap:
            taps[int(tap.group(1))] = -int(tap.group(3)) if tap.group(2) else int(tap.group(3))
        found = SHIFT_LINE.match(line)
        if found:
            shift = int(found.group(1))
    if not taps or shift is None or sorted(taps) != list(range(len(taps))):
        raise BenchError(f"tap header {path} holds no complete tap table and shift")
    return [taps[index] for index in range(len(taps))], shift


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def compile_bench(rtl_folder, testbench, output):
    rtl_folder = pathlib.Path(rtl_folder)
    command = (["iverilog", "-g2012", "-Wall", "-I", str(rtl_folder),
                "-I", str(pathlib.Path(testbench).parent), "-o", str(output)]
               + [str(rtl_folder / name) for name in RTL_FILES] + [str(testbench)])
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"iverilog could not run: {error}") from None
    if done.returncode != 0 or not pathlib.Path(output).exists():
        raise BenchError(f"iverilog failed on {testbench}:\n{done.stdout}{done.stderr}")
    return output


def simulate(compiled, arguments, log):
    try:
        done = subprocess.run(["vvp", "-n", str(compiled)] + arguments, capture_output=True,
                              text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"vvp could not run: {error}") from None
    text = done.stdout + done.stderr
    pathlib.Path(log).write_text(text)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}; see {log}")
    return text


def closing_counts(text, prefix, names):
    """The named counts of a testbench's closing lines, each exactly once."""
    if f"{prefix}: error" in text:
        raise BenchError(next(line for line in text.splitlines() if f"{prefix}: error" in line))
    counts = {}
    for name in names:
        found = re.findall(rf"^{prefix}: {name} (\d+)$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{prefix} printed {len(found)} lines of '{name}', not one")
        counts[name] = int(found[0])
    return counts


def expected_words(bits, path):
    """The model's words of a stream, written for the testbench as 'edge I Q' lines."""
    edges, i_words, q_words = ddc.mix(bits)
    path.write_text("".join(f"{edge} {i} {q}\n" for edge, i, q in zip(edges, i_words, q_words)))
    return len(edges)


def run_case(compiled, name, bits, folder):
    """Words the model expects and failures that the testbench counts on one stream."""
    folder = pathlib.Path(folder)
    bits_path, words_path = folder / f"{name}.bits", folder / f"{name}.words"
    bits_path.write_text("".join(f"{bit}\n" for bit in bits))
    model = expected_words(bits, words_path)
    text = simulate(compiled, [f"+bits={bits_path}", f"+samples={len(bits)}",
                               f"+words={words_path}"], folder / f"{name}.log")
    counts = closing_counts(text, "ddc_tb", ["expected", "failures"])
    if counts["expected"] != model:
        raise BenchError(f"case {name}: the testbench read {counts['expected']} words of {model}")
    return model, counts["failures"]


def run_reset(compiled, bits, folder):
    folder = pathlib.Path(folder)
    bits_path = folder / "reset.bits"
    bits_path.write_text("".join(f"{bit}\n" for bit in bits))
    text = simulate(compiled, [f"+bits={bits_path}", f"+samples={len(bits)}"], folder / "reset.log")
    counts = closing_counts(text, "ddc_reset_tb", ["checks", "unknown_bits"])
    if counts["checks"] < len(bits):
        raise BenchError(f"the reset test checked {counts['checks']} times in {len(bits)} clocks")
    return counts


def run_all(root, rtl_folder, folder, reset_case="random"):
    """Every case through the self-checking bench, and the reset test."""
    root, folder = pathlib.Path(root), pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cases = load_cases(root / "tests" / "cases" / "ddc")
    check = compile_bench(rtl_folder, root / "benches" / "ddc_tb.sv", folder / "ddc_tb.vvp")
    reset = compile_bench(rtl_folder, root / "benches" / "ddc_reset_tb.sv", folder / "ddc_reset_tb.vvp")
    results = {name: run_case(check, name, bits, folder) for name, bits in cases}
    chosen = dict(cases).get(reset_case)
    if chosen is None:
        raise BenchError(f"the reset test's stream {reset_case} is not a case")
    return results, run_reset(reset, chosen, folder)
