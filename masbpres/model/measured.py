# ------------------------------------------------------------------------------
# measured.py  model parameters from the block runs of one bench
# ------------------------------------------------------------------------------
"""Parameters at one temperature and supply from the runs that a bench makes.

g comes from the resonator ring at code 16, the integrator gains and leaks and
the OTA noise from the block runs. Benches share no results, so the tone bench
and the model bench each call this with their own folder and netlist.
"""

import pathlib

from masbpres import blockruns
from masbpres.model import parameters


def from_block_runs(folder, resonator, header, netlist, temp, vdd, tag, **options):
    """Ring and block runs at `temp` and `vdd`, then parameters.from_runs.

    `resonator` is an open session; its ring files carry `tag`, and the block
    runs write into `folder`. `options` go to parameters.from_runs (offset,
    noisy, source).
    """
    ring = resonator.ring(parameters.MID, temp, vdd, tag)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    blocks = blockruns.measure(folder, header, netlist, temp, vdd)
    return parameters.from_runs(blocks, ring.g_error, temp, **options)
