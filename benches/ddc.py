#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ddc.py  mixer logic bench, reset test and filter figures
# ------------------------------------------------------------------------------
"""Run the mixer's RTL in Icarus on the committed streams against the model."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import batch, ddc_bench, ddc_response  # noqa: E402
from masbpres.model import ddc  # noqa: E402



def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "ddc"))
    rtl = ROOT / "rtl"

    # the RTL's taps are the model's
    taps, shift = ddc.committed_taps()
    if ddc_bench.header_taps(rtl / "ddc_taps.svh") != (taps, shift):
        raise ddc_bench.BenchError("rtl/ddc_taps.svh and the model's taps differ; "
                                   "run tools/ddc_taps.py")

    results, reset = ddc_bench.run_all(ROOT, rtl, folder)
    for name, (words, failures) in results.items():
        print(f"{name}: {words} words, {failures} failures", file=sys.stderr)

    figures = ddc_response.figures(taps)
    print(f"cases = {len(results)}")
    print(f"expected_words = {sum(words for words, _ in results.values())}")
    print(f"failures = {sum(failures for _, failures in results.values())}")
    print(f"reset_checks = {reset['checks']}")
    print(f"unknown_bits = {reset['unknown_bits']}")
    print(f"ripple_db = {figures['ripple_db']:.4f}")
    print(f"fir_stop_db = {figures['fir_stop_db']:.2f}")
    print(f"cic_rejection_db = {figures['cic_rejection_db']:.3f}")
    print(f"output_bound = {figures['output_bound']:.0f}")
    print(f"cpu_s = {batch.record_cpu(folder):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ddc_bench.BenchError, ddc_response.ResponseError, ddc.StreamError) as error:
        sys.exit(f"ddc: {error}")
