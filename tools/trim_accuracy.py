#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_accuracy.py  production estimate against the model's true g
# ------------------------------------------------------------------------------
"""Run the production trim on model parts and compare its estimate of g.

Every part is captured at code 16 and 27 C. Its g error there is spread
evenly over the trim reach, and its leaks, coefficient mismatch and
quantizer offset are drawn from fixed seeds. Its noise is kT/C and OTA1 noise
together, at a level above every corner's in the model bench. The figure is
the estimate against the part's true g error at the capture code.
"""

import argparse
import json
import math
import multiprocessing
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from masbpres import production_trim  # noqa: E402
from masbpres.model import idle, parameters  # noqa: E402

# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

PARTS = 48
SEED = 455
CAPTURE_CODE = parameters.MID
TEMP_C = 27.0

G_SPREAD = 0.044
LEAK_MAX = 6e-4
MISMATCH = 0.03
OFFSET_MAX = 0.010
# rms input-referred noise a sample: the model bench's block runs gave 0.93 to
# 1.20 mV (kT/C and OTA1 together, highest at ss_hot, CI run of commit 1c7c81b)
NOISE = 1.25e-3


def part(index, count, noise=NOISE):
    """Model part `index` of `count`, its g error at code 16 placed evenly over the reach."""
    rng = np.random.default_rng((SEED, index))
    spread = np.linspace(-G_SPREAD, G_SPREAD, count)
    mismatch = 1 + rng.uniform(-MISMATCH, MISMATCH, 3)
    leak1, leak2 = rng.uniform(0, LEAK_MAX, 2)
    return parameters.Parameters(
        a_in=parameters.A_COEF * mismatch[0], a_dac=parameters.A_COEF * mismatch[1],
        b=parameters.B_COEF * mismatch[2], p1=1 - leak1, p2=1 - leak2,
        g_error=float(spread[index]), ring_code=CAPTURE_CODE, code=CAPTURE_CODE,
        offset=rng.uniform(-OFFSET_MAX, OFFSET_MAX), noise=noise,
        source=f"accuracy part {index}")


def run_part(job):
    index, count, noise = job
    params = part(index, count, noise)
    seed_base = 1_000_000 * (index + 1)

    def capture(code, seeds):
        return idle.capture(params.at_code(code), [seed_base + seed for seed in seeds])

    start = time.process_time()
    try:
        result = production_trim.trim(capture, code=CAPTURE_CODE)
    except production_trim.TrimError as refusal:
        return {"part": index, "true_pct": params.true_g_error * 100, "refused": str(refusal),
                "cpu_s": time.process_time() - start}
    return {"part": index, "true_pct": params.true_g_error * 100,
            "estimate_pct": result.estimate * 100,
            "error_pct": (result.estimate - params.true_g_error) * 100,
            "own_error_pct": result.error * 100,
            "captures": result.captures, "first_captures": result.first.captures,
            "code": result.code, "moved": result.moved,
            "confirm_offset_hz": result.confirm_offset_hz,
            "trimmed_pct": params.at_code(result.code).true_g_error * 100,
            "cpu_s": time.process_time() - start}


def summarise(rows, noise):
    """Worst and rms of |estimate - true g error| over the parts not refused.

    A row without its figures, or with one that is not a finite number, is an
    error, never a part left out.
    """
    if not rows:
        raise ValueError("no parts to summarise")
    for row in rows:
        keys = ("true_pct", "cpu_s") if "refused" in row else (
            "true_pct", "error_pct", "captures", "trimmed_pct", "cpu_s")
        for key in keys:
            if key not in row or not math.isfinite(float(row[key])):
                raise ValueError(f"part {row.get('part', '?')}: {key} missing or not a number")
    done = [row for row in rows if "refused" not in row]
    refused = len(rows) - len(done)
    errors = np.array([abs(row["error_pct"]) for row in done])
    captures = np.array([row["captures"] for row in done])
    cpu = np.array([row["cpu_s"] for row in rows])
    summary = {
        "parts": len(rows),
        "refused": refused,
        "accuracy_worst_pct": float(errors.max()) if len(done) else math.nan,
        "accuracy_rms_pct": float(math.sqrt(np.mean(errors ** 2))) if len(done) else math.nan,
        "captures_worst": int(captures.max()) if len(done) else 0,
        "captures_mean": float(captures.mean()) if len(done) else math.nan,
        "trimmed_worst_pct": max((abs(row["trimmed_pct"]) for row in done), default=math.nan),
        "cpu_worst_s": float(cpu.max()),
        "cpu_mean_s": float(cpu.mean()),
        "target_pct": production_trim.TARGET * 100,
        "seed": SEED,
        "noise_mv": noise * 1e3,
    }
    return summary


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--parts", type=int, default=PARTS)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--noise-mv", type=float, default=NOISE * 1e3,
                        help="rms input-referred noise a sample in mV (default %(default)g)")
    parser.add_argument("--out", type=pathlib.Path, required=True,
                        help="JSON file of the per-part results and the summary")
    options = parser.parse_args()
    if options.parts < 2:
        parser.error("at least two parts are needed")
    if not options.noise_mv > 0:
        parser.error("the noise must be above zero")
    noise = options.noise_mv * 1e-3

    jobs = [(index, options.parts, noise) for index in range(options.parts)]
    if options.jobs > 1:
        with multiprocessing.Pool(options.jobs) as pool:
            rows = pool.map(run_part, jobs, chunksize=1)
    else:
        rows = [run_part(job) for job in jobs]

    for row in rows:
        if "refused" in row:
            print(f"part {row['part']:2d}: true {row['true_pct']:+.4f} %, "
                  f"refused: {row['refused']}", file=sys.stderr)
        else:
            print(f"part {row['part']:2d}: true {row['true_pct']:+.4f} %, error "
                  f"{row['error_pct']:+.4f} % (own {row['own_error_pct']:.4f} %), code "
                  f"{row['code']:2d}{' moved' if row['moved'] else '      '}, "
                  f"{row['captures']:3d} captures, trimmed {row['trimmed_pct']:+.4f} %, "
                  f"{row['cpu_s']:.1f} s", file=sys.stderr)

    summary = summarise(rows, noise)
    refused = summary["refused"]

    for key in ("accuracy_worst_pct", "accuracy_rms_pct", "trimmed_worst_pct"):
        print(f"{key} = {summary[key]:.4f}")
    print(f"captures_worst = {summary['captures_worst']}")
    print(f"captures_mean = {summary['captures_mean']:.1f}")
    print(f"refused = {refused}")
    print(f"noise_mv = {noise * 1e3:.3f}")
    print(f"cpu_worst_s = {summary['cpu_worst_s']:.1f}")
    print(f"cpu_mean_s = {summary['cpu_mean_s']:.1f}")

    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(json.dumps({"summary": summary, "parts": rows}, indent=1) + "\n")

    failed = refused > 0 or not summary["accuracy_worst_pct"] <= production_trim.TARGET * 100
    if failed:
        print(f"The worst estimate error is {summary['accuracy_worst_pct']:.4f} % of g against the "
              f"{production_trim.TARGET * 100:g} % target, and {refused} parts were refused.",
              file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
