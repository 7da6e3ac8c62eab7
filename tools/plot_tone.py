#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tone.py  spectrum of the tone run's bitstream
# ------------------------------------------------------------------------------
"""Plot the spectrum of the bits that the tone post script read (clocks 33 to 256)."""

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from masbpres.measure import FS  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder holding tone_bits.txt")
    parser.add_argument("--out", default="doc/tone_spectrum.png")
    parser.add_argument("--label", default="")
    args = parser.parse_args()
    path = pathlib.Path(args.folder) / "tone_bits.txt"
    if not path.is_file():
        sys.exit(f"no bitstream at {path}")
    text = path.read_text().strip()
    if not text or set(text) - {"0", "1"}:
        sys.exit(f"garbled bitstream at {path}")
    bits = np.array([1.0 if c == "1" else -1.0 for c in text])
    count = len(bits)
    window = np.blackman(count)
    spectrum = np.fft.rfft(bits * window) / (np.sum(window) / 2)
    freq = np.fft.rfftfreq(count, 1 / FS)
    level = 20 * np.log10(np.maximum(np.abs(spectrum), 1e-6))

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(freq / 1e3, level, lw=1)
    axis.axvline(455, color="0.6", lw=0.8, ls="--")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBFS)")
    axis.set_xlim(0, FS / 2e3)
    axis.set_ylim(-80, 5)
    axis.set_title(f"Bitstream, clocks 33 to 256, {count} bits, Blackman window{args.label}",
                   fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
