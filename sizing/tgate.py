#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tgate.py  transmission-gate on-resistance over the node voltage
# ------------------------------------------------------------------------------
"""Sweep the on-resistance of 1 um NMOS and PMOS switches from 0 to VDD.

Each switch is held on with its gate at the rail and carries 1 mV between its
terminals, so the resistance is 1 mV over the current. A gate of widths Wn and
Wp then has R = 1 / (Wn / Rn + Wp / Rp), with Rn and Rp in ohm um.
"""

import argparse
import os
import pathlib
import subprocess

import numpy as np

from sizing.sweep import CORNERS, MODELS

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5]
VOLTS = {"tt": 1.20, "ss_hot": 1.14, "ss_cold": 1.14, "ff_cold": 1.26}
STEP = 0.01


def deck(corner):
    process, temp = CORNERS[corner]
    vdd = VOLTS[corner]
    lines = [f"tgate on-resistance {corner}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".temp {temp}",
             f"vdd vdd 0 {vdd}", "va a 0 0", "vb b a 1m"]
    probes = []
    for length in LENGTHS_UM:
        tag = int(round(length * 1000))
        lines.append(f"vn{tag} b bn{tag} 0")
        lines.append(f"vp{tag} b bp{tag} 0")
        lines.append(f"xn{tag} bn{tag} vdd a 0 sg13_lv_nmos w=1u l={length}u ng=1")
        lines.append(f"xp{tag} bp{tag} 0 a vdd sg13_lv_pmos w=1u l={length}u ng=1")
        probes += [f"i(vn{tag})", f"i(vp{tag})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"dc va 0 {vdd - 0.001:.3f} {STEP}",
              f"wrdata tgate_{corner}.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"tgate_{corner}.sp").write_text(os.path.expandvars(deck(corner)))
    spiceinit = pathlib.Path(os.path.expandvars(MODELS)).parent / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    result = subprocess.run(["ngspice", "-b", f"tgate_{corner}.sp"], cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2"),
                            capture_output=True, text=True, timeout=600)
    (folder / f"tgate_{corner}.log").write_text(result.stdout + result.stderr)
    path = folder / f"tgate_{corner}.txt"
    if result.returncode != 0 or not path.is_file():
        raise RuntimeError(f"ngspice failed on tgate_{corner}.sp")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    volts = table[:, 0]
    currents = np.abs(table[:, 1:])
    ohm_um = 1e-3 / np.maximum(currents, 1e-18)
    return volts, {length: (ohm_um[:, 2 * i], ohm_um[:, 2 * i + 1])
                   for i, length in enumerate(LENGTHS_UM)}


def gate_resistance(rn, rp, wn, wp):
    return 1.0 / (wn / rn + wp / rp)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--wn", type=float, default=1.0)
    parser.add_argument("--wp", type=float, default=2.0)
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    volts, curves = sweep(args.corner, folder / "runs")
    lines = [f"tgate on-resistance, {args.corner}, Wn = {args.wn} um, Wp = {args.wp} um",
             "V/V    " + " ".join(f"L={length:<5}kohm" for length in LENGTHS_UM)]
    for i in range(0, len(volts), 5):
        row = [gate_resistance(rn[i], rp[i], args.wn, args.wp) / 1e3 for rn, rp in curves.values()]
        lines.append(f"{volts[i]:5.2f}  " + " ".join(f"{r:14.2f}" for r in row))
    worst = {length: float(np.max(gate_resistance(rn, rp, args.wn, args.wp)))
             for length, (rn, rp) in curves.items()}
    lines.append("worst  " + " ".join(f"{worst[length] / 1e3:14.2f}" for length in LENGTHS_UM))
    text = "\n".join(lines) + "\n"
    (folder / f"tgate_{args.corner}.txt").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
