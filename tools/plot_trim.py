#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_trim.py  error of g against trim code from resonator rings
# ------------------------------------------------------------------------------
"""Plot the ring's error of g against the trim code, one series a corner.

Reads g_table.txt (code and error of g, a fraction) of each corner folder of a
trim_step run: codes 16, 17, 18, 20, 24, 0 and 31 at tt, 0 and 31 elsewhere.
"""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STEP_PCT = 0.3
MID = 16


def read_table(path):
    codes, errors = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            sys.exit(f"{path}:{number}: expected a code and an error of g")
        codes.append(int(fields[0]))
        errors.append(float(fields[1]) * 100)
    if not codes:
        sys.exit(f"{path} is empty")
    order = np.argsort(codes)
    return np.array(codes)[order], np.array(errors)[order]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="trim_step run folder holding one folder a corner")
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--label", default="")
    parser.add_argument("--out", default="doc/g_code.png")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    for corner in args.corners.split(","):
        path = pathlib.Path(args.folder) / corner / "g_table.txt"
        if not path.is_file():
            sys.exit(f"no ring table at {path}")
        codes, errors = read_table(path)
        axis.plot(codes, errors, "o-" if len(codes) > 2 else "s--", ms=4, lw=0.8, label=corner)
    nominal = np.arange(32)
    axis.plot(nominal, (nominal - MID) * STEP_PCT, color="grey", lw=0.6, ls=":",
              label="0.3 % a code from mid-code")
    axis.set_xlabel("trim code")
    axis.set_ylabel("error of g (%)")
    axis.set_title(f"Resonator free ring, transistors{args.label}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
