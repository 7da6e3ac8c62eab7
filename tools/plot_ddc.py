#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_ddc.py  response of the mixer's CIC and FIR
# ------------------------------------------------------------------------------
"""Plot the response that tools/ddc_taps.py wrote with the committed taps."""

import argparse
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from masbpres import ddc_response  # noqa: E402

COLUMNS = ["offset_hz", "cic_db", "fir_db", "chain_db"]


def read_response(path):
    try:
        data = json.loads(pathlib.Path(path).read_text())
        table = np.array(data["response"], dtype=float)
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"plot_ddc: {path} holds no response table: {error}")
    if data.get("response_columns") != COLUMNS or table.ndim != 2 or table.shape[1] != 4:
        sys.exit(f"plot_ddc: {path} does not hold the columns {COLUMNS}")
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--taps", default=str(ROOT / "masbpres" / "model" / "ddc_taps.json"))
    parser.add_argument("--out", default="doc/ddc_response.png")
    args = parser.parse_args()
    table = read_response(args.taps)

    figure, (axis, wide) = plt.subplots(2, 1, figsize=(6, 6), dpi=100)
    offset = table[:, 0] / 1e3
    axis.plot(offset, table[:, 1], lw=0.9, label="CIC")
    axis.plot(offset, table[:, 2], lw=0.9, label="FIR")
    axis.plot(offset, table[:, 3], lw=1.2, color="black", label="CIC and FIR")
    low, high = ddc_response.FIR_STOP
    axis.axvspan(0, ddc_response.PASS_EDGE / 1e3, color="green", alpha=0.1, label="band")
    axis.axvspan(low / 1e3, high / 1e3, color="red", alpha=0.1, label="folds onto the band")
    axis.axhline(-60, color="grey", lw=0.6, ls=":")
    axis.set_xlim(0, high / 1e3)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("offset from 455 kHz (kHz), at the 56.875 kHz rate of the FIR")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Mixer response, committed taps (tools/ddc_taps.py)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")

    # CIC at fs, with the bands that fold onto the band at fs/32
    frequency = np.linspace(0, 8.5 * ddc_response.CIC_RATE, 4000)
    wide.plot(frequency / 1e3, 20 * np.log10(np.maximum(ddc_response.cic_gain(frequency), 1e-12)),
              lw=0.9, label="CIC")
    for number, (low, high) in enumerate(ddc_response.alias_bands()[:8]):
        wide.axvspan(low / 1e3, high / 1e3, color="red", alpha=0.1,
                     label="folds onto the band" if number == 0 else None)
    wide.axhline(-61, color="grey", lw=0.6, ls=":")
    wide.set_xlim(0, frequency[-1] / 1e3)
    wide.set_ylim(-140, 5)
    wide.set_xlabel("offset from 455 kHz (kHz), at fs")
    wide.set_ylabel("gain (dB)")
    wide.grid(alpha=0.3)
    wide.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
