# ------------------------------------------------------------------------------
# pcell.py  one IHP PCell written to GDS (kit Python)
# ------------------------------------------------------------------------------
import json
import os
import sys

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
os.environ['KLAYOUT_PATH'] = kit
sys.path += [os.path.join(kit, 'python'),
             os.path.join(kit, 'python', 'pycell4klayout-api', 'source', 'python')]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

out, kind, params = sys.argv[1], sys.argv[2], json.loads(sys.argv[3])

layout = db.Layout()
layout.technology_name = 'sg13g2'
cell = layout.create_cell(kind, 'SG13_dev', params)
if cell is None:
    sys.exit(f'pcell.py: SG13_dev has no {kind}')
top = layout.create_cell('top')
top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
top.flatten(True)
layout.write(out)
