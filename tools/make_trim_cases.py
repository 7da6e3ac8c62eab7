#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_trim_cases.py  model captures for the production trim tests
# ------------------------------------------------------------------------------
"""Idle captures of model parts for the production trim tests, and their manifest.

One set of captures serves several cases. The streams of a part whose g
error at code c is e are the same as those of a part whose error at code c'
is e, so each case names its own capture code and the part that the model
confirms with, over the same files.
"""

import dataclasses
import gzip
import json
import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from masbpres import production_trim  # noqa: E402
from masbpres.model import idle, loop, parameters  # noqa: E402

FOLDER = ROOT / "tests" / "cases" / "trim"
SIZE_LIMIT = 1_000_000
STEP_HZ = production_trim.STEP_HZ
HZ_PER_ERROR = production_trim.FS / (2 * math.pi)

# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

KTC = parameters.ktc_noise(27.0)

# Leaky parts. The first three run at a sixteenth of the kT/C noise, so that
# 16 captures reach the target away from fs/4 and 48 near it, and the last
# at the full kT/C noise. Offsets are in steps at code 16.
SETS = {
    "up": dict(steps=+8.2, code=16, seeds=range(101, 117), noise=KTC / 16,
               p1=1 - 3e-4, p2=1 - 5e-4, offset=+0.005, a_in=0.255, a_dac=0.2475, b=2.02),
    "down": dict(steps=-9.8, code=16, seeds=range(201, 217), noise=KTC / 16,
                 p1=1 - 6e-4, p2=1 - 2e-4, offset=-0.008, a_in=0.2475, a_dac=0.255, b=1.96),
    "nominal": dict(steps=+0.3, code=16, seeds=range(301, 349), noise=KTC / 16,
                    p1=1 - 4e-4, p2=1 - 4e-4, offset=+0.002, a_in=0.25, a_dac=0.25, b=2.0),
    "room": dict(steps=+5.3, code=16, seeds=range(401, 409), noise=KTC,
                 p1=1 - 4e-4, p2=1 - 3e-4, offset=-0.004, a_in=0.2525, a_dac=0.25, b=2.0),
}


def set_part(name, code):
    """The part whose captures at `code` are the files of set `name`."""
    spec = SETS[name]
    return parameters.Parameters(
        a_in=spec["a_in"], a_dac=spec["a_dac"], b=spec["b"], p1=spec["p1"], p2=spec["p2"],
        g_error=spec["steps"] * STEP_HZ / HZ_PER_ERROR, ring_code=code, code=code,
        offset=spec["offset"], noise=spec["noise"], source=f"trim case set {name}")


def true_steps(params, code):
    return params.at_code(code).true_g_error * HZ_PER_ERROR / STEP_HZ


def expected_trim(params, code):
    """Code that the procedure must return, from the part's true notch."""
    steps = true_steps(params, code)
    if abs(abs(steps - round(steps)) - 0.5) < 0.15:
        raise SystemExit(f"{params.source} at code {code}: {steps:+.2f} steps is too near a "
                         f"rounding edge to expect one code")
    predicted = code - round(steps)
    residual = true_steps(params, predicted)
    if abs(abs(residual) - 0.5) < 0.15 or abs(residual) > 1.35:
        raise SystemExit(f"{params.source}: {residual:+.2f} steps at code {predicted} leaves the "
                         f"confirm undecided")
    final = predicted - int(np.sign(residual)) if abs(residual) > 0.5 else predicted
    return {"code": final, "predicted": predicted, "confirm_steps": round(residual, 3)}


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_set(name):
    spec = SETS[name]
    bits = idle.capture(set_part(name, spec["code"]), spec["seeds"])
    names = []
    for index, stream in enumerate(bits, start=1):
        path = FOLDER / f"{name}_{index:02d}.txt.gz"
        production_trim.write_capture(path, stream)
        names.append(path.name)
    return names, bits


def write_text(name, text):
    with open(FOLDER / name, "wb") as raw, gzip.GzipFile(fileobj=raw, mode="wb", compresslevel=9,
                                                         mtime=0, filename="") as handle:
        handle.write(text.encode("ascii"))
    return name


def broken_files(stream):
    """Truncated, garbled and short copies of one good capture."""
    lines = ["".join("01"[value] for value in stream[start:start + 64])
             for start in range(0, len(stream), 64)]
    whole = "\n".join(lines) + "\n"

    truncated = whole[:625 * 65 + 40]
    garbled_lines = list(lines)
    garbled_lines[99] = garbled_lines[99][:16] + "2" + garbled_lines[99][17:]
    missing_lines = lines[:499] + lines[500:]
    return {
        "room_truncated.txt.gz": truncated,
        "room_garbled.txt.gz": "\n".join(garbled_lines) + "\n",
        "room_missing_line.txt.gz": "\n".join(missing_lines) + "\n",
    }


def stuck_stream():
    """The leaky part at idle with no dither: it parks on constant ones."""
    params = set_part("room", 16)
    bits = loop.run(params, np.zeros((1, idle.DISCARD + idle.LENGTH)), seeds=[501])
    return (bits[0, idle.DISCARD:] > 0).astype(np.uint8)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def case(name, purpose, set_name, code, files, cli, trim, limit=None):
    own = set_part(set_name, code)
    return {
        "name": name,
        "purpose": purpose,
        "code": code,
        "files": files,
        "true_offset_steps": round(true_steps(own, code), 3),
        "part": dataclasses.asdict(own),
        "seed_base": 100_000,
        "trim_batch": len(files),
        "trim_limit": limit or 4 * len(files),
        "expect_cli": cli,
        "expect_trim": trim,
    }


def success(name, purpose, set_name, code, files):
    own = set_part(set_name, code)
    cli = {"status": 0, "trim_code": code - round(true_steps(own, code))}
    return case(name, purpose, set_name, code, files, cli, expected_trim(own, code))


def main():
    FOLDER.mkdir(parents=True, exist_ok=True)
    for old in FOLDER.glob("*"):
        old.unlink()

    files = {}
    streams = {}
    for name in SETS:
        files[name], streams[name] = write_set(name)
    for name, text in broken_files(streams["room"][2]).items():
        files[name] = write_text(name, text)
    stuck = "room_stuck.txt.gz"
    production_trim.write_capture(FOLDER / stuck, stuck_stream())

    room = files["room"]
    cases = [
        success("offset_up", "notch 8.2 steps above fs/4 at code 16", "up", 16, files["up"]),
        success("offset_down", "notch 9.8 steps below fs/4 at code 16", "down", 16, files["down"]),
        success("end_low_code", "offset +8.2 steps at code 8, the top of its accepted range "
                "(+8), gives code 0", "up", 8, files["up"]),
        success("end_high_code", "offset -9.8 steps at code 21, the bottom of its accepted range "
                "(-10), gives code 31", "down", 21, files["down"]),
        case("beyond_low_code", "offset +8.2 steps at code 7, one step past the top of its range",
             "up", 7, files["up"],
             {"status": 1, "message": "outside the range accepted"},
             {"refused": "outside the range accepted"}),
        case("beyond_high_code", "offset -9.8 steps at code 22, one step past the bottom of its "
             "range", "down", 22, files["down"],
             {"status": 1, "message": "outside the range accepted"},
             {"refused": "outside the range accepted"}),
        success("leaky_nominal", "settled leaky part (leaks 4e-4) with its notch 0.3 steps above "
                "fs/4, inside the band left out around fs/4", "nominal", 16, files["nominal"]),
        case("leaky_too_few", "settled leaky part at the full kT/C noise, eight captures, too few "
             "for 0.025 %", "room", 16, room,
             {"status": 3, "message": "more are needed"},
             {"refused": "count limit"}, limit=8),
        case("fewer_than_eight", "four good captures", "room", 16, room[:4],
             {"status": 3, "message": "at least 8"},
             {"refused": "cannot give 8 captures"}, limit=4),
        case("truncated", "third capture cut after 40,040 samples, in line 626", "room", 16,
             room[:2] + ["room_truncated.txt.gz"] + room[3:],
             {"status": 1, "message": "holds 40 samples, not 64"},
             {"refused": "holds 40 samples, not 64"}, limit=8),
        case("stuck", "third capture from the part with no dither, constant ones", "room", 16,
             room[:2] + [stuck] + room[3:],
             {"status": 1, "message": "constant run of 65536 samples"},
             {"refused": "constant run of 65536 samples"}, limit=8),
        case("garbled_character", "third capture with a 2 at line 100, column 17", "room", 16,
             room[:2] + ["room_garbled.txt.gz"] + room[3:],
             {"status": 1, "message": "line 100: character '2' at column 17"},
             {"refused": "line 100: character '2' at column 17"}, limit=8),
        case("missing_line", "third capture without its line 500", "room", 16,
             room[:2] + ["room_missing_line.txt.gz"] + room[3:],
             {"status": 1, "message": "holds 1023 lines"},
             {"refused": "holds 1023 lines"}, limit=8),
    ]

    manifest = {
        "generated": "Every file in this folder is written by tools/make_trim_cases.py from "
                     "the behavioural model with fixed seeds. Run it again rather than edit.",
        "format": "one capture a file, 1024 lines of 64 characters 0 and 1, gzipped",
        "sets": {name: {key: (list(value) if isinstance(value, range) else value)
                        for key, value in spec.items()} for name, spec in SETS.items()},
        "cases": cases,
    }
    (FOLDER / "manifest.json").write_text(json.dumps(manifest, indent=1) + "\n")

    total = sum(path.stat().st_size for path in FOLDER.iterdir())
    print(f"{len(cases)} cases, {len(list(FOLDER.iterdir()))} files, {total} bytes")
    if total >= SIZE_LIMIT:
        raise SystemExit(f"the cases take {total} bytes, more than {SIZE_LIMIT}")


if __name__ == "__main__":
    main()
