#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup.py  CMFB start-up run on transistors
# ------------------------------------------------------------------------------
"""Run benches/startup.sp once a case at the corner and print its cm_error_mv lines.

Each case is its own ngspice run, so that the deck's one `.tran` line, started
by `run`, takes the change of setting inside the run. The three runs at one
corner and sample read the same header, and so the same mismatch draw.
"""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from masbpres import batch, measure  # noqa: E402
from masbpres.measure import MeasureError  # noqa: E402

# (force, rail): power-up, outputs held at VDD, outputs held at VSS
CASES = [(0, 0), (1, 1), (1, 0)]
T24 = measure.clock_start(25) - 5e-9   # the deck's t24, 5 ns before clock 25
STOP = T24 + 10e-9                     # the deck's tend
THOLD = measure.START - 10e-9          # 10 ns before the release at clock 1
HELD = 0.05                            # V, a held output within this of its rail
COLUMNS = ["v(ap)", "v(an)", "v(bp)", "v(bn)", "v(vcm)"]


def case_deck(text, force, rail):
    """The deck with its case parameters set; each line must stand once."""
    for name, value in (("force", force), ("rail", rail)):
        pattern = re.compile(rf"^\.param {name}\s*=\s*\S+\s*$", re.MULTILINE)
        if len(pattern.findall(text)) != 1:
            raise MeasureError(f"startup deck: no single '.param {name}' line")
        text = pattern.sub(f".param {name} = {value}", text)
    return text


def figures(path, vdd, force, rail):
    """OTA1 and OTA2 output common-mode errors (mV) at clock 24 from one record."""
    time, columns = measure.read_wrdata(path, COLUMNS, stop=STOP)
    at = {name: float(measure.sample_at(time, columns[name], [T24])[0]) for name in COLUMNS}
    if force:
        level = rail * vdd
        held = [float(measure.sample_at(time, columns[name], [THOLD])[0])
                for name in ("v(ap)", "v(bn)")]
        if any(abs(value - level) > HELD for value in held):
            raise MeasureError(f"{path}: outputs not held at the rail ({level:.2f} V) before "
                               f"clock 1: ap {held[0]:.3f} V, bn {held[1]:.3f} V")
    cm1 = abs((at["v(ap)"] + at["v(an)"]) / 2 - at["v(vcm)"]) * 1e3
    cm2 = abs((at["v(bp)"] + at["v(bn)"]) / 2 - at["v(vcm)"]) * 1e3
    if not (np.isfinite(cm1) and np.isfinite(cm2)):
        raise MeasureError(f"{path}: common-mode error is not a number")
    return cm1, cm2


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    text = batch.compose((ROOT / "benches" / "startup.sp").read_text(),
                         os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ROOT)
    values = []
    try:
        for case, (force, rail) in enumerate(CASES):
            batch.run(case_deck(text, force, rail), folder, f"startup{case}")
            wave = folder / f"startup_wave{case}.txt"
            (folder / "startup_wave.txt").replace(wave)
            values += figures(wave, vdd, force, rail)
    except (MeasureError, OSError) as error:
        sys.exit(f"startup: {error}")
    finally:
        (folder / "cpu_seconds.txt").write_text(f"{batch.cpu_seconds():.2f}\n")
    for value in values:
        print(f"cm_error_mv = {value:.4f}")


if __name__ == "__main__":
    main()
