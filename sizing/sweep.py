#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sweep.py  sg13_lv device sweeps for the gm/ID tables
# ------------------------------------------------------------------------------
"""Sweep sg13_lv NMOS and PMOS in ngspice and store the operating points.

Each device type and corner is one ngspice run. Every length and width is an
instance of its own between common gate, drain, source and bulk sources, and a
two-dimensional DC sweep (VGS, VDS) is repeated for each source-bulk voltage.
Magnitudes are stored for the PMOS, so both types read alike.
"""

import argparse
import os
import pathlib
import subprocess

import numpy as np

from masbpres.measure import read_table

MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"

# ------------------------------------------------------------------------------
# Grids
# ------------------------------------------------------------------------------

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0]
WIDTHS_UM = [1.0, 4.0]
VGS = (0.0, 1.26, 0.02)
VDS = (0.05, 1.25, 0.05)
VSB = [0.0, 0.2, 0.4]
OPVARS = ["ids", "gm", "gds", "cgg", "vth"]

CORNERS = {
    "tt":      ("tt", 27.0),
    "ss_hot":  ("ss", 125.0),
    "ss_cold": ("ss", -40.0),
    "ff_cold": ("ff", -40.0),
}


def instance_name(kind, length, width):
    return f"m{kind[0]}_{int(round(length * 1000))}_{int(round(width * 1000))}"


def deck(kind, corner):
    process, temp = CORNERS[corner]
    sign = 1 if kind == "nmos" else -1
    lines = [f"gm/ID sweep {kind} {corner}",
             f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
             f".temp {temp}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    names = []
    for length in LENGTHS_UM:
        for width in WIDTHS_UM:
            name = instance_name(kind, length, width)
            names.append(name)
            lines.append(f"x{name} d g 0 b sg13_lv_{kind} w={width}u l={length}u ng=1")
    saves = " ".join(f"@n.x{n}.nsg13_lv_{kind}[{v}]" for n in names for v in OPVARS)
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {saves}"]
    for index, vsb in enumerate(VSB):
        start, stop, step = VGS
        dstart, dstop, dstep = VDS
        lines += [f"alter vb dc = {-sign * vsb}",
                  f"dc vg {sign * start} {sign * stop} {sign * step} vd {sign * dstart} {sign * dstop} {sign * dstep}",
                  f"wrdata {kind}_{corner}_vsb{index}.txt {saves}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run(kind, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    text, names = deck(kind, corner)
    path = folder / f"{kind}_{corner}.sp"
    path.write_text(os.path.expandvars(text))
    spiceinit = pathlib.Path(os.path.expandvars(MODELS)).parent / ".spiceinit"
    (folder / ".spiceinit").write_text(spiceinit.read_text())
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True, timeout=1200)
    (folder / f"{kind}_{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path}")
    return names


def load(kind, corner, folder):
    """Read the sweep files into arrays indexed [length, width, vsb, vds, vgs]."""
    data = {}
    vgs = vds = None
    for index in range(len(VSB)):
        path = folder / f"{kind}_{corner}_vsb{index}.txt"
        header, table = read_table(path)
        if vgs is None:
            # ngspice writes the inner (VGS) sweep first, so it restarts once per VDS
            restarts = np.flatnonzero(np.diff(table[:, 0]) * np.sign(table[1, 0] - table[0, 0]) < 0)
            points = int(restarts[0]) + 1 if len(restarts) else 0
            if points < 2 or table.shape[0] % points:
                raise ValueError(f"sweep file garbled: {path}: cannot find the VGS grid")
            vgs = np.abs(table[:points, 0])
            vds = VDS[0] + VDS[2] * np.arange(table.shape[0] // points)
            shape = (len(LENGTHS_UM), len(WIDTHS_UM), len(VSB), len(vds), len(vgs))
            data = {v: np.empty(shape) for v in OPVARS}
        if table.shape[0] != len(vds) * len(vgs) or len(header) != table.shape[1]:
            raise ValueError(f"sweep file garbled: {path}: shape {table.shape}")
        for li, length in enumerate(LENGTHS_UM):
            for wi, width in enumerate(WIDTHS_UM):
                name = instance_name(kind, length, width)
                for var in OPVARS:
                    column = header.index(f"@n.x{name}.nsg13_lv_{kind}[{var}]")
                    values = np.abs(table[:, column]).reshape(len(vds), len(vgs))
                    data[var][li, wi, index] = values
    return {"kind": kind, "corner": corner, "length_um": np.array(LENGTHS_UM),
            "width_um": np.array(WIDTHS_UM), "vsb": np.array(VSB), "vds": vds,
            "vgs": vgs, **data}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    for corner in args.corners:
        for kind in ("nmos", "pmos"):
            run(kind, corner, folder / "runs")
            table = load(kind, corner, folder / "runs")
            np.savez_compressed(folder / f"{kind}_{corner}.npz", **table)
            print(f"{kind} {corner}: {folder / f'{kind}_{corner}.npz'}")


if __name__ == "__main__":
    main()
