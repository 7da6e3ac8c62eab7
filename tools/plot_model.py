#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_model.py  SNDR against level and spectrum of the model
# ------------------------------------------------------------------------------
"""Plot the model's in-band SNDR against input level and one -3 dBFS spectrum.

The model is the one a model-bench run left in its folder (parameters.json and
results.json): coefficients from block runs at that corner, at the code that
the production procedure returned.
"""

import argparse
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from masbpres import sndr  # noqa: E402
from masbpres.model import idle, loop, parameters  # noqa: E402

LEVELS = np.arange(-80.0, 1.0, 5.0)
SPECTRUM_SEED = 1
DITHER_SEED = 500


def load(folder):
    folder = pathlib.Path(folder)
    for name in ("parameters.json", "results.json"):
        if not (folder / name).is_file():
            sys.exit(f"no {name} in {folder}; run the model bench first")
    stored = json.loads((folder / "parameters.json").read_text())["corner"]
    code = json.loads((folder / "results.json").read_text())["part"]["code"]
    return parameters.Parameters(**stored).at_code(code)


def level_sweep(params, dithered=False):
    """Worst of the estimator's eight records at each level, NaN where a record is empty.

    With `dithered` the production procedure's stop-band dither is added to
    the input.
    """
    seeds = range(1, sndr.RECORDS + 1)
    extra = 0.0
    if dithered:
        extra = idle.dither([DITHER_SEED + seed for seed in seeds], sndr.DISCARD + sndr.LENGTH, params.vref)
    figures = []
    for level in LEVELS:
        bits = loop.run(params, sndr.tone_inputs(params.vref, level) + extra, seeds=seeds)
        try:
            figures.append(sndr.worst(sndr.sndr_db(sndr.record_of(row)) for row in bits))
        except sndr.SndrError as error:
            print(f"{level:6.1f} dBFS  {error}", file=sys.stderr)
            figures.append(float("nan"))
            continue
        print(f"{level:6.1f} dBFS  {figures[-1]:6.2f} dB{' dithered' if dithered else ''}", file=sys.stderr)
    return np.array(figures)


def spectrum(params):
    inputs = sndr.tone_inputs(params.vref, sndr.LEVEL_DBFS, records=1)
    record = sndr.record_of(loop.run(params, inputs, seeds=[SPECTRUM_SEED])[0])
    window = sndr.window()
    power = np.abs(np.fft.rfft(record * window) / (np.sum(window) / 2)) ** 2
    freq = np.fft.rfftfreq(sndr.LENGTH, 1 / sndr.FS)
    return freq, 10 * np.log10(np.maximum(power, 1e-20))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="model-bench run folder of one corner")
    parser.add_argument("--label", default="", help="run named in the titles")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args()
    params = load(args.folder)
    out = pathlib.Path(args.out)

    # SNDR against level
    figures = level_sweep(params)
    dithered = level_sweep(params, dithered=True)
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.plot(LEVELS, figures, "o-", ms=3, lw=1, label="input alone")
    axis.plot(LEVELS, dithered, "s-", ms=3, lw=1, label="with the stop-band dither")
    empty = np.isnan(figures)
    if empty.any():
        axis.plot(LEVELS[empty], np.full(empty.sum(), -20.0), "x", color="tab:blue",
                  label="nothing in band (limit cycle)")
    axis.axhline(54, color="tab:red", lw=0.8, ls="--", label="54 dB at -3 dBFS")
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR 450-460 kHz (dB)")
    axis.set_title(f"Model, code {params.code}{args.label}", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "sndr_level.png")

    # spectrum at -3 dBFS
    freq, level = spectrum(params)
    figure, (wide, near) = plt.subplots(1, 2, figsize=(7, 3.2), dpi=100)
    wide.plot(freq / 1e3, level, lw=0.4)
    wide.set_xlim(0, sndr.FS / 2e3)
    wide.set_xlabel("frequency (kHz)")
    wide.set_ylabel("power (dBFS)")
    near.plot(freq / 1e3, level, lw=0.6)
    near.axvspan(sndr.BAND[0] / 1e3, sndr.BAND[1] / 1e3, color="tab:green", alpha=0.15)
    near.set_xlim(425, 485)
    near.set_xlabel("frequency (kHz)")
    for axis in (wide, near):
        axis.set_ylim(-160, 5)
        axis.grid(alpha=0.3)
    figure.suptitle(f"Model, -3 dBFS, seed {SPECTRUM_SEED}, code {params.code}{args.label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png")


if __name__ == "__main__":
    main()
