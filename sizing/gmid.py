#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gmid.py  gm/ID lookups and the output-conductance law
# ------------------------------------------------------------------------------
"""gm/ID tables of the sg13_lv devices, built from the sweeps of sweep.py.

Lookups take a length, VDS, VSB and a gm/ID and return ID/W, gm/gds, fT,
Vth and VGS, interpolated along VGS. The output conductance is fitted per
device type to the empirical law of section 2.2 of 'Design and realization of
a switched-capacitor delta-sigma modulator in 0.13 um CMOS technology'

    gds = a W^b L^c ID^d (1 + k exp(-VDS / V0))

with W and L in um, ID in A and gds in S.
"""

import argparse
import json
import math
import pathlib

import numpy as np
from scipy.optimize import least_squares

LAW_NAMES = ["a", "b", "c", "d", "k", "v0"]


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

class Table:
    def __init__(self, data):
        self.data = data
        self.lengths = np.asarray(data["length_um"])
        self.widths = np.asarray(data["width_um"])

    @classmethod
    def load(cls, kind, corner, folder="build/gmid"):
        path = pathlib.Path(folder) / f"{kind}_{corner}.npz"
        if not path.is_file():
            raise FileNotFoundError(f"no gm/ID table {path}; run make tables")
        with np.load(path) as npz:
            return cls({key: npz[key] for key in npz.files})

    def _curve(self, var, length_index, width_index, vds, vsb):
        vds_axis = self.data["vds"]
        vsb_axis = self.data["vsb"]
        if not (vds_axis[0] <= vds <= vds_axis[-1] and vsb_axis[0] <= vsb <= vsb_axis[-1]):
            raise ValueError(f"VDS {vds} or VSB {vsb} outside the sweep")
        grid = self.data[var][length_index, width_index]
        by_vsb = np.array([[np.interp(vds, vds_axis, grid[s, :, g]) for g in range(grid.shape[2])]
                           for s in range(grid.shape[0])])
        return np.array([np.interp(vsb, vsb_axis, by_vsb[:, g]) for g in range(by_vsb.shape[1])])

    def point(self, length, gm_id, vds=0.4, vsb=0.0, width_index=-1):
        """Operating point at a gm/ID; length must be one of the swept lengths."""
        matches = np.flatnonzero(np.isclose(self.lengths, length))
        if not len(matches):
            raise ValueError(f"length {length} um not swept; choose from {list(self.lengths)}")
        li = matches[0]
        width = self.widths[width_index]
        ids = self._curve("ids", li, width_index, vds, vsb)
        gm = self._curve("gm", li, width_index, vds, vsb)
        gds = self._curve("gds", li, width_index, vds, vsb)
        cgg = self._curve("cgg", li, width_index, vds, vsb)
        vth = self._curve("vth", li, width_index, vds, vsb)
        vgs = self.data["vgs"]
        useful = ids > 1e-12
        ratio = np.where(useful, gm / np.maximum(ids, 1e-30), 0.0)
        # gm/ID falls monotonically once past weak inversion
        peak = int(np.argmax(ratio))
        falling = ratio[peak:]
        if not (falling[-1] <= gm_id <= falling[0]):
            raise ValueError(f"gm/ID {gm_id} outside {falling[-1]:.1f} to {falling[0]:.1f} at L={length}")
        order = np.argsort(falling)
        pick = lambda values: float(np.interp(gm_id, falling[order], values[peak:][order]))
        return {
            "length_um": float(length),
            "gm_id": float(gm_id),
            "vgs": pick(vgs),
            "id_w": pick(ids) / width,
            "gm_gds": pick(gm / gds),
            "ft_hz": pick(gm / (2 * math.pi * cgg)),
            "vth": pick(vth),
        }


# ------------------------------------------------------------------------------
# Output-conductance law
# ------------------------------------------------------------------------------

def gds_law(params, width, length, ids, vds):
    a, b, c, d, k, v0 = params
    return a * width ** b * length ** c * ids ** d * (1 + k * np.exp(-vds / v0))


def fit_gds_law(width, length, ids, vds, gds):
    """Least-squares fit of the law in log space; returns a dict of parameters."""
    arrays = [np.asarray(x, dtype=float) for x in (width, length, ids, vds, gds)]
    if len({x.shape for x in arrays}) != 1 or arrays[0].size < 12:
        raise ValueError("fit needs equal-length arrays of at least 12 points")
    if not all(np.all(np.isfinite(x)) and np.all(x > 0) for x in arrays):
        raise ValueError("fit data must be finite and positive")
    width, length, ids, vds, gds = arrays

    def residual(p):
        log_a, b, c, d, log_k, log_v0 = p
        model = (log_a + b * np.log(width) + c * np.log(length) + d * np.log(ids)
                 + np.log1p(np.exp(log_k) * np.exp(-vds / np.exp(log_v0))))
        return model - np.log(gds)

    best = None
    for log_k in (-1.0, 1.0, 3.0):
        for log_v0 in (-2.5, -1.5, -0.5):
            start = [0.0, 0.0, -1.0, 1.0, log_k, log_v0]
            result = least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12)
            if best is None or result.cost < best.cost:
                best = result
    log_a, b, c, d, log_k, log_v0 = best.x
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    return {"a": math.exp(log_a), "b": b, "c": c, "d": d, "k": math.exp(log_k),
            "v0": math.exp(log_v0), "rms_log_error": rms}


def saturation_points(table, gm_id_range=(4.0, 20.0), vds_min=0.1):
    """Points in saturation at VSB = 0, for the fit."""
    data = table.data
    rows = []
    for li, length in enumerate(data["length_um"]):
        for wi, width in enumerate(data["width_um"]):
            ids = data["ids"][li, wi, 0]
            gm = data["gm"][li, wi, 0]
            gds = data["gds"][li, wi, 0]
            for di, vds in enumerate(data["vds"]):
                if vds < vds_min:
                    continue
                for gi in range(ids.shape[1]):
                    if ids[di, gi] < 1e-9:
                        continue
                    ratio = gm[di, gi] / ids[di, gi]
                    vov = 2 / max(ratio, 1e-3)
                    if gm_id_range[0] <= ratio <= gm_id_range[1] and vds > vov:
                        rows.append((width, length, ids[di, gi], vds, gds[di, gi]))
    if not rows:
        raise ValueError("no saturation points in the sweep")
    return np.array(rows).T


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(folder, corners, gm_ids=(8, 12, 16, 20), vds=0.4):
    folder = pathlib.Path(folder)
    fits = {}
    for corner in corners:
        lines = [f"gm/ID table, {corner}, VDS = {vds} V, VSB = 0 V, W = 4 um",
                 f"{'type':5} {'L/um':>5} {'gm/ID':>6} {'VGS/V':>7} {'ID/W uA/um':>11} "
                 f"{'gm/gds':>7} {'fT/GHz':>7} {'Vth/V':>6}"]
        for kind in ("nmos", "pmos"):
            table = Table.load(kind, corner, folder)
            for length in table.lengths:
                for gm_id in gm_ids:
                    try:
                        p = table.point(length, gm_id, vds=vds)
                    except ValueError:
                        continue
                    lines.append(f"{kind:5} {length:5.2f} {gm_id:6.1f} {p['vgs']:7.3f} "
                                 f"{p['id_w'] * 1e6:11.3f} {p['gm_gds']:7.1f} "
                                 f"{p['ft_hz'] / 1e9:7.2f} {p['vth']:6.3f}")
            fits[f"{kind}_{corner}"] = fit_gds_law(*saturation_points(table))
        (folder / f"table_{corner}.txt").write_text("\n".join(lines) + "\n")
    (folder / "gds_law.json").write_text(json.dumps(fits, indent=2) + "\n")
    return fits


def main():
    parser = argparse.ArgumentParser(description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = parser.add_subparsers(dest="command", required=True)
    rep = sub.add_parser("report", help="write the tables and the gds fit")
    rep.add_argument("--folder", default="build/gmid")
    rep.add_argument("--corners", nargs="*", default=["tt", "ss_hot", "ss_cold", "ff_cold"])
    look = sub.add_parser("point", help="one operating point")
    look.add_argument("kind", choices=["nmos", "pmos"])
    look.add_argument("corner")
    look.add_argument("length", type=float)
    look.add_argument("gm_id", type=float)
    look.add_argument("--vds", type=float, default=0.4)
    look.add_argument("--vsb", type=float, default=0.0)
    look.add_argument("--folder", default="build/gmid")
    args = parser.parse_args()
    if args.command == "report":
        for name, fit in report(args.folder, args.corners).items():
            print(name, " ".join(f"{k}={v:.4g}" for k, v in fit.items()))
    else:
        table = Table.load(args.kind, args.corner, args.folder)
        point = table.point(args.length, args.gm_id, args.vds, args.vsb)
        print(" ".join(f"{k}={v:.4g}" for k, v in point.items()))


if __name__ == "__main__":
    main()
