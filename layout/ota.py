# ------------------------------------------------------------------------------
# ota.py  layout of the OTA with its SC CMFB
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

GRID = 0.005
VIA_SIDE = 0.19             # Via1 to Via4
VIA_PAD = 0.29              # metal around a via, 0.05 each side
TRACK = 0.24                # Metal2 to Metal4 wires
PITCH = 0.5                 # channel track pitch
SPINE_PITCH = 0.6           # Metal3 spine pitch
GAP = 0.7                   # between elements of a row
WELL_GAP = 2.5              # between NWells on different nets
HEAD = 0.48                 # gate head above the active
TM1_WIDTH = 1.7             # TopMetal1 tab
TV1_SIDE = 0.42

# ------------------------------------------------------------------------------
# Schematic (cells/ota.sp)
# ------------------------------------------------------------------------------
# name: type, W, L, drain, gate, source, bulk

DEVICES = {
    'xmref':  ('p', 12, 1, 'IBIAS', 'IBIAS', 'VDD', 'VDD'),
    'xmpnb':  ('p', 12, 1, 'nbias', 'IBIAS', 'VDD', 'VDD'),
    'xmnb':   ('n', 13, 2, 'xnb', 'nbias', 'VSS', 'VSS'),
    'xmnbc':  ('n', 13.3, 2, 'nbias', 'vnc', 'xnb', 'VSS'),
    'xmpnc':  ('p', 6, 1, 'vnc', 'IBIAS', 'VDD', 'VDD'),
    'xmnc':   ('n', 0.9, 2, 'vnc', 'vnc', 'VSS', 'VSS'),
    'xmpc':   ('p', 0.7, 1.5, 'vpc', 'vpc', 'VDD', 'VDD'),
    'xmnpc':  ('n', 6.5, 2, 'vpc', 'nbias', 'VSS', 'VSS'),
    'xmlr':   ('p', 6, 1, 'lrep', 'vbl', 'VDD', 'VDD'),
    'xmpcr':  ('p', 6.67, 0.5, 'vbl', 'vpc', 'lrep', 'VDD'),
    'xmnbl':  ('n', 6.5, 2, 'xbl', 'nbias', 'VSS', 'VSS'),
    'xmnblc': ('n', 6.67, 2, 'vbl', 'vnc', 'xbl', 'VSS'),
    'xmpr1':  ('p', 6, 1, 'dr1', 'IBIAS', 'VDD', 'VDD'),
    'xmnr1':  ('n', 0.9, 1, 'dr1', 'vref1', 'VSS', 'VSS'),
    'xmfr1':  ('n', 32, 1, 'VDD', 'dr1', 'vref1', 'VSS'),
    'xmsr1':  ('n', 3.25, 2, 'vref1', 'nbias', 'VSS', 'VSS'),
    'xmtail': ('p', 36, 1, 'tail', 'IBIAS', 'VDD', 'VDD'),
    'xm1p':   ('p', 24, 0.5, 'fp', 'INP', 'tail', 'tail'),
    'xm1n':   ('p', 24, 0.5, 'fn', 'INN', 'tail', 'tail'),
    'xmsp':   ('n', 26, 2, 'fp', 'nbias', 'VSS', 'VSS'),
    'xmsn':   ('n', 26, 2, 'fn', 'nbias', 'VSS', 'VSS'),
    'xmkp':   ('n', 13, 2, 'fp', 'ncm', 'VSS', 'VSS'),
    'xmkn':   ('n', 13, 2, 'fn', 'ncm', 'VSS', 'VSS'),
    'xmcp':   ('n', 20, 2, 'n1p', 'vnc', 'fp', 'VSS'),
    'xmcn':   ('n', 20, 2, 'n1n', 'vnc', 'fn', 'VSS'),
    'xmpcp':  ('p', 20, 0.5, 'n1p', 'vpc', 'lp', 'VDD'),
    'xmpcn':  ('p', 20, 0.5, 'n1n', 'vpc', 'ln', 'VDD'),
    'xmlp':   ('p', 18, 1, 'lp', 'vbl', 'VDD', 'VDD'),
    'xmln':   ('p', 18, 1, 'ln', 'vbl', 'VDD', 'VDD'),
    'xmtcm':  ('p', 24, 1, 'tcm', 'IBIAS', 'VDD', 'VDD'),
    'xmap':   ('p', 8, 0.35, 'dsen', 'n1p', 'tcm', 'tcm'),
    'xman':   ('p', 8, 0.35, 'dsen', 'n1n', 'tcm', 'tcm'),
    'xmar':   ('p', 8, 0.35, 'ncm', 'cmc', 'tcm', 'tcm'),
    'xmar2':  ('p', 8, 0.35, 'ncm', 'cmc', 'tcm', 'tcm'),
    'xmds':   ('n', 13, 2, 'xds', 'dsen', 'VSS', 'VSS'),
    'xmdsc':  ('n', 13.3, 2, 'dsen', 'vnc', 'xds', 'VSS'),
    'xmdc':   ('n', 13, 2, 'xdc', 'ncm', 'VSS', 'VSS'),
    'xmdcc':  ('n', 13.3, 2, 'ncm', 'vnc', 'xdc', 'VSS'),
    'xmn2p':  ('n', 10.8, 1, 'OUTP', 'n1p', 'VSS', 'VSS'),
    'xmn2n':  ('n', 10.8, 1, 'OUTN', 'n1n', 'VSS', 'VSS'),
    'xmp2p':  ('p', 72, 1, 'OUTP', 'IBIAS', 'VDD', 'VDD'),
    'xmp2n':  ('p', 72, 1, 'OUTN', 'IBIAS', 'VDD', 'VDD'),
}

# CMFB transmission gates, NMOS 0.5/0.35 and PMOS 1/0.35
for side, out in (('p', 'OUTP'), ('n', 'OUTN')):
    for name, a, clk, b in (('s1a', 'sa', 'PH1', 'VCM'), ('s1b', 'sb', 'PH1', 'vref1'),
                            ('s2a', 'sa', 'PH2', out), ('s2b', 'sb', 'PH2', 'cmc')):
        DEVICES[f'x{name}{side}'] = ('n', 0.5, 0.35, a + side, clk, b, 'VSS')
        DEVICES[f'x{name}{side}_'] = ('p', 1, 0.35, a + side, clk + 'B', b, 'VDD')

RESISTORS = {'xrzp': ('n1p', 'zp'), 'xrzn': ('n1n', 'zn')}
RES_W, RES_L = 1, 15

# name: top plate, bottom plate, side (um)
CAPACITORS = {
    'xccp':  ('OUTP', 'zp', 31.5),
    'xccn':  ('OUTN', 'zn', 31.5),
    'xcmcp': ('OUTP', 'cmc', 8),
    'xcmcn': ('OUTN', 'cmc', 8),
    'xcmsp': ('sap', 'sbp', 5.6),
    'xcmsn': ('san', 'sbn', 5.6),
    'xcvr1': ('vref1', 'VSS', 12),
}

PORTS = ['VDD', 'VSS', 'INP', 'INN', 'OUTP', 'OUTN', 'VCM', 'IBIAS',
         'PH1', 'PH1B', 'PH2', 'PH2B']
PROBED = ['cmc', 'vref1']           # held by ota_ac, read by ota_alone

HALVES = [('INP', 'INN'), ('fp', 'fn'), ('n1p', 'n1n'), ('lp', 'ln'), ('zp', 'zn'),
          ('OUTP', 'OUTN'), ('sap', 'san'), ('sbp', 'sbn')]
MIRROR = dict(HALVES + [(b, a) for a, b in HALVES])


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def track_order(nets):
    """The two halves either side of the supply tracks (or of a quiet bias net),
    the negative half mirrored, and the other shared nets outside them. The nets
    of a pair then never run side by side."""
    index = {net: k for k, pair in enumerate(HALVES) for net in pair}
    positive = sorted((n for n in nets if n in index and n == HALVES[index[n]][0]), key=index.get)
    negative = sorted((n for n in nets if n in index and n == HALVES[index[n]][1]), key=index.get)
    shared = sorted(n for n in nets if n not in index)
    quiet = [n for n in shared if n in ('VDD', 'VSS')] or [n for n in shared if not n.startswith('PH')][:1]
    shared = [n for n in shared if n not in quiet]
    middle = len(shared) // 2
    return shared[:middle] + positive + quiet + negative[::-1] + shared[middle:]


# ------------------------------------------------------------------------------
# Kit PCells
# ------------------------------------------------------------------------------

def um(value):
    return f'{value:g}u'


PCELLS = {}


def pcell(kind, params, folder):
    """Builds one PCell with the kit's Python and reads it back, labels dropped."""
    key = kind + '_' + '_'.join(f'{k}{v}' for k, v in sorted(params.items()))
    key = key.replace('.', 'p')
    if key in PCELLS:
        return PCELLS[key]
    path = os.path.join(folder, key + '.gds')
    if not os.path.exists(path):
        python = os.environ.get('PYTHON_EXE')
        if not python:
            sys.exit('ota.py: PYTHON_EXE (the kit Python with klayout) is not set')
        subprocess.run([python, os.path.join(ROOT, 'layout', 'pcell.py'), path, kind,
                        json.dumps(params)], check=True)
    source = gdstk.read_gds(path).top_level()[0]
    cell = gdstk.Cell(key)
    for polygon in source.polygons:
        if polygon.datatype == 2:
            continue
        cell.add(polygon.copy())
    PCELLS[key] = cell
    return cell


def rects(cell, layer):
    boxes = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((snap(x0), snap(y0), snap(x1), snap(y1)))
    return sorted(set(boxes))


# ------------------------------------------------------------------------------
# Row elements
# ------------------------------------------------------------------------------

DRAWN = {}                          # gate width drawn so far, by device
CENTROIDS = {}                      # finger positions, by device
PAIRS = [('xm1p', 'xm1n'), ('xmsp', 'xmsn'), ('xmkp', 'xmkn'), ('xmcp', 'xmcn'),
         ('xmpcp', 'xmpcn'), ('xmlp', 'xmln'), ('xmap', 'xman'), ('xmn2p', 'xmn2n'),
         ('xmp2p', 'xmp2n')]


class Element:
    """A placed piece of a row: its cell, its extent and its terminals."""

    def __init__(self, cell, terminals, gates=(), extra=()):
        self.cell = cell
        self.terminals = terminals      # (net, x, y) at the bottom edge
        self.gates = gates              # (net, x0, x1, top, device) poly fingers
        self.extra = extra              # (layer, x0, y0, x1, y1) drawn by hand
        boxes = []
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) in (NWELL,):
                continue
            (x0, y0), (x1, y1) = polygon.bounding_box()
            boxes.append((x0, y0, x1, y1))
        for _, x0, y0, x1, y1 in extra:
            boxes.append((x0, y0, x1, y1))
        self.x0 = min(b[0] for b in boxes)
        self.x1 = max(b[2] for b in boxes)
        self.top = max([g[3] for g in gates] + [0])
        self.dx = 0
        self.dy = 0

    @property
    def width(self):
        return self.x1 - self.x0


def stack(kind, finger_width, length, strips, fingers, folder):
    """A multi-finger PCell whose fingers belong to the named devices."""
    assert len(strips) == len(fingers) + 1
    for index, name in enumerate(fingers):
        pair = {strips[index], strips[index + 1]}
        if name == 'dummy':
            assert len(pair) == 1
            continue
        mos, _, dev_l, drain, gate, source, _ = DEVICES[name]
        assert mos == kind and abs(dev_l - length) < 1e-9, name
        assert pair == {drain, source}, (name, pair)
        DRAWN[name] = DRAWN.get(name, 0) + finger_width
    params = {'w': um(round(finger_width * len(fingers), 4)), 'l': um(length),
              'ng': str(len(fingers))}
    cell = pcell('nmos' if kind == 'n' else 'pmos', params, folder)
    metal = [b for b in rects(cell, METAL[1]) if b[1] <= 0.0 + 1e-6]
    columns = sorted({(b[0] + b[2]) / 2 for b in metal})
    polys = sorted({(b[0], b[2]) for b in rects(cell, GATPOLY)})
    active = rects(cell, ACTIV)
    top = max(b[3] for b in active)
    assert len(columns) == len(strips) and len(polys) == len(fingers), (columns, polys)
    terminals = [(net, snap(x), 0.0) for net, x in zip(strips, columns)]
    gates = []
    for index, ((x0, x1), name) in enumerate(zip(polys, fingers)):
        net = strips[index] if name == 'dummy' else DEVICES[name][4]
        gates.append((net, x0, x1, top, name))
    return Element(cell, terminals, gates)


def tap(net, well, height=1.5):
    """Substrate or well tie: a contacted Activ strip."""
    cell = gdstk.Cell(f'tap_{net}_{height}')
    extra = [(ACTIV, 0, 0, 0.6, height), (METAL[1], 0.15, 0.07, 0.45, height - 0.07)]
    if not well:
        extra.append((PSD, -0.1, -0.1, 0.7, height + 0.1))
    y = 0.14
    while y + 0.16 <= height - 0.14 + 1e-9:
        extra.append((CONT, 0.22, snap(y), 0.38, snap(y + 0.16)))
        y += 0.36
    return Element(cell, [(net, 0.3, 0.0)], (), extra)


def resistor(name, folder):
    """rppd laid on its side, both heads taken down to the channel."""
    source = pcell('rppd', {'w': um(RES_W), 'l': um(RES_L), 'b': '0'}, folder)
    key = source.name + '_r'
    if key not in PCELLS:
        cell = gdstk.Cell(key)
        for polygon in source.polygons:
            cell.add(polygon.copy().rotate(-math.pi / 2))
        body = rects(cell, (128, 0))[0]
        for polygon in cell.polygons:
            polygon.translate(-body[0], -body[1])
        PCELLS[key] = cell
    cell = PCELLS[key]
    heads = sorted(rects(cell, METAL[1]))
    low, high = RESISTORS[name]
    terminals = [(low, snap((heads[0][0] + heads[0][2]) / 2), heads[0][1]),
                 (high, snap((heads[-1][0] + heads[-1][2]) / 2), heads[-1][1])]
    return Element(cell, terminals)


# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------

def rows(folder):
    """Rows from the bottom, each a list of well groups (bulk net, elements)."""
    DRAWN.clear()
    # sinks, split at the centre for the substrate ties
    left = stack('n', 6.5, 2,
                 ['vpc', 'VSS', 'xds', 'VSS', 'fp', 'VSS', 'fn', 'VSS'],
                 ['xmnpc', 'xmds', 'xmds', 'xmsp', 'xmsp', 'xmsn', 'xmsn'], folder)
    right = stack('n', 6.5, 2,
                  ['VSS', 'fn', 'VSS', 'fp', 'VSS', 'xdc', 'VSS', 'xbl'],
                  ['xmsn', 'xmsn', 'xmsp', 'xmsp', 'xmdc', 'xmdc', 'xmnbl'], folder)
    steer_left = stack('n', 6.5, 2, ['fn', 'VSS', 'fp'], ['xmkn', 'xmkp'], folder)
    steer_right = stack('n', 6.5, 2, ['fp', 'VSS', 'fn'], ['xmkp', 'xmkn'], folder)
    centre = stack('n', 6.5, 2, ['VSS', 'xnb', 'VSS'], ['xmnb', 'xmnb'], folder)
    row1 = [('VSS', [tap('VSS', False), stack('n', 3.25, 2, ['vref1', 'VSS'], ['xmsr1'], folder),
                     left, steer_left, tap('VSS', False), centre, tap('VSS', False), steer_right,
                     right, stack('n', 0.9, 1, ['VSS', 'dr1'], ['xmnr1'], folder), tap('VSS', False)])]

    cascode = lambda name, s, d: stack('n', 5, 2, [s, d, s], [name, name], folder)
    row2 = [('VSS', [tap('VSS', False),
                     stack('n', 0.9, 2, ['vnc', 'VSS'], ['xmnc'], folder),
                     stack('n', 6.65, 2, ['xnb', 'nbias', 'xnb'], ['xmnbc'] * 2, folder),
                     stack('n', 6.65, 2, ['xds', 'dsen', 'xds'], ['xmdsc'] * 2, folder),
                     cascode('xmcp', 'fp', 'n1p'), cascode('xmcn', 'fn', 'n1n'), tap('VSS', False),
                     cascode('xmcn', 'fn', 'n1n'), cascode('xmcp', 'fp', 'n1p'),
                     stack('n', 6.65, 2, ['xdc', 'ncm', 'xdc'], ['xmdcc'] * 2, folder),
                     stack('n', 6.67, 2, ['xbl', 'vbl'], ['xmnblc'], folder),
                     stack('n', 8, 1, ['vref1', 'VDD', 'vref1', 'VDD', 'vref1'], ['xmfr1'] * 4, folder),
                     tap('VSS', False)])]

    second = ['VSS']
    fingers = []
    for device, out in [('xmn2p', 'OUTP'), ('xmn2n', 'OUTN'), ('xmn2n', 'OUTN'), ('xmn2p', 'OUTP')] * 3:
        second += [out, 'VSS']
        fingers += [device, device]
    row3 = [('VSS', [resistor('xrzp', folder), tap('VSS', False),
                     stack('n', 0.5, 0.35, ['OUTP', 'sap', 'VCM', 'san', 'OUTN'],
                           ['xs2ap', 'xs1ap', 'xs1an', 'xs2an'], folder),
                     stack('n', 0.9, 1, second, fingers, folder),
                     stack('n', 0.5, 0.35, ['cmc', 'sbp', 'vref1', 'sbn', 'cmc'],
                           ['xs2bp', 'xs1bp', 'xs1bn', 'xs2bn'], folder),
                     tap('VSS', False), resistor('xrzn', folder)])]

    # input pair on the axis, each in a well of its own with the CM amplifier
    pcascode = lambda name, s, d: stack('p', 5, 0.5, [s, d, s], [name, name], folder)
    row4 = [('tcm', [tap('tcm', True),
                     stack('p', 4, 0.35,
                           ['tcm', 'tcm', 'dsen', 'tcm', 'ncm', 'tcm', 'ncm', 'tcm', 'dsen', 'tcm', 'tcm'],
                           ['dummy', 'xmap', 'xman', 'xmar', 'xmar2', 'xmar2', 'xmar', 'xman', 'xmap',
                            'dummy'], folder), tap('tcm', True)]),
            ('VDD', [tap('VDD', True), pcascode('xmpcp', 'lp', 'n1p'), pcascode('xmpcn', 'ln', 'n1n'),
                     pcascode('xmpcn', 'ln', 'n1n'), pcascode('xmpcp', 'lp', 'n1p'), tap('VDD', True)]),
            ('tail', [tap('tail', True),
                      stack('p', 6, 0.5,
                            ['tail', 'tail', 'fp', 'tail', 'fn', 'tail', 'fn', 'tail', 'fp', 'tail', 'tail'],
                            ['dummy', 'xm1p', 'xm1p', 'xm1n', 'xm1n', 'xm1n', 'xm1n', 'xm1p', 'xm1p',
                             'dummy'], folder), tap('tail', True)]),
            ('VDD', [tap('VDD', True),
                     stack('p', 6, 1, ['lp', 'VDD', 'ln', 'VDD', 'lp', 'VDD', 'ln'],
                           ['xmlp', 'xmln', 'xmln', 'xmlp', 'xmlp', 'xmln'], folder),
                     stack('p', 6, 1, ['VDD', 'lrep'], ['xmlr'], folder),
                     stack('p', 6.67, 0.5, ['lrep', 'vbl'], ['xmpcr'], folder),
                     stack('p', 0.7, 1.5, ['VDD', 'vpc'], ['xmpc'], folder), tap('VDD', True),
                     stack('p', 1, 0.35, ['OUTP', 'sap', 'VCM', 'san', 'OUTN'],
                           ['xs2ap_', 'xs1ap_', 'xs1an_', 'xs2an_'], folder),
                     stack('p', 1, 0.35, ['cmc', 'sbp', 'vref1', 'sbn', 'cmc'],
                           ['xs2bp_', 'xs1bp_', 'xs1bn_', 'xs2bn_'], folder), tap('VDD', True)])]

    # second-stage loads on the axis, the tail and CM tail copies on both sides
    outputs = ['vnc', 'VDD']
    fingers = ['xmpnc']
    for device, out in [('xmp2p', 'OUTP'), ('xmp2n', 'OUTN'), ('xmp2n', 'OUTN'), ('xmp2p', 'OUTP')] * 3:
        outputs += [out, 'VDD']
        fingers += [device, device]
    outputs += ['dr1']
    fingers += ['xmpr1']
    row5 = [('VDD', [tap('VDD', True),
                     stack('p', 4, 1, ['IBIAS', 'VDD', 'nbias', 'VDD', 'IBIAS', 'VDD', 'nbias'],
                           ['xmref', 'xmpnb', 'xmpnb', 'xmref', 'xmref', 'xmpnb'], folder),
                     stack('p', 4, 1, ['VDD', 'tail', 'VDD', 'tcm', 'VDD'],
                           ['xmtail', 'xmtail', 'xmtcm', 'xmtcm'], folder),
                     tap('VDD', True), stack('p', 6, 1, outputs, fingers, folder), tap('VDD', True),
                     stack('p', 4, 1, ['VDD', 'tcm', 'VDD', 'tail', 'VDD', 'tcm', 'VDD', 'tail', 'VDD',
                                       'tail', 'VDD', 'tail'],
                           ['xmtcm', 'xmtcm', 'xmtail', 'xmtail', 'xmtcm', 'xmtcm', 'xmtail', 'xmtail',
                            'xmtail', 'xmtail', 'xmtail'], folder),
                     tap('VDD', True)])]
    for name, (_, width, *_) in DEVICES.items():
        assert abs(DRAWN.get(name, 0) - width) < 1e-6, (name, DRAWN.get(name), width)
    return [row1, row2, row3, row4, row5]


# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------

def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def via(cell, level, x, y, pads=(True, True)):
    """Via between metal level and level + 1. A track that carries the via
    takes no pad, since a pad wider than the track leaves notches."""
    half = VIA_SIDE / 2
    pad = VIA_PAD / 2
    box(cell, VIA[level], x - half, y - half, x + half, y + half)
    for metal, wanted in zip((level, level + 1), pads):
        if wanted:
            box(cell, METAL[metal], x - pad, y - pad, x + pad, y + pad)


def label(cell, level, net, x0, y0, x1, y1):
    layer = METAL[level][0]
    box(cell, (layer, 2), x0, y0, x1, y1)
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=layer, texttype=25))


class Channel:
    """Tracks between rows, one a net, reached by stubs from below or above."""

    def __init__(self, nets, bottom, level=2, pitch=PITCH):
        self.level = level
        self.tracks = {net: snap(bottom + 0.3 + index * pitch)
                       for index, net in enumerate(track_order(nets))}
        self.top = bottom + 0.3 + max(len(nets) - 1, 0) * pitch + 0.3
        self.reach = {net: [] for net in nets}

    def tap(self, net, x):
        self.reach[net].append(x)

    def draw(self, cell):
        for net, y in self.tracks.items():
            xs = self.reach[net]
            x0, x1 = min(xs) - 0.4, max(xs) + 0.4
            box(cell, METAL[self.level], x0, y - TRACK / 2, x1, y + TRACK / 2)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def place_rows(top, folder):
    """Places the rows upwards and wires every terminal into its channel."""
    y = 0.0
    channels = []
    extent = []
    for row in rows(folder):
        elements = [e for _, group in row for e in group]
        width = sum(e.width for e in elements) + GAP * (len(elements) - len(row))
        width += WELL_GAP * (len(row) - 1)
        x = -width / 2
        spans = []
        for bulk, group in row:
            start = x
            for element in group:
                element.dx = snap(x - element.x0)
                x += element.width + GAP
            x += WELL_GAP - GAP
            spans.append((bulk, start, x - WELL_GAP))
        extent.append(width)

        # source and drain channel below the row
        nets = sorted({t[0] for e in elements for t in e.terminals})
        below = Channel(nets, y)
        row_y = snap(below.top + 0.45)
        for element in elements:
            element.dy = row_y
            for net, tx, ty in element.terminals:
                xs, ys = snap(tx + element.dx), snap(ty + row_y)
                track = below.tracks[net]
                box(top, METAL[1], xs - 0.08, track, xs + 0.08, ys + 0.1)
                via(top, 1, xs, track, (True, False))
                below.tap(net, xs)
            if element.cell.polygons:
                top.add(gdstk.Reference(element.cell, (element.dx, element.dy)))
            for layer, x0, y0, x1, y1 in element.extra:
                box(top, layer, x0 + element.dx, y0 + row_y, x1 + element.dx, y1 + row_y)

        # gate heads and their channel above the row
        row_top = max(e.top for e in elements)
        nets = sorted({g[0] for e in elements for g in e.gates})
        above = Channel(nets, row_y + row_top + HEAD + 0.15)
        for element in elements:
            for net, x0, x1, gtop, device in element.gates:
                xc = snap((x0 + x1) / 2 + element.dx)
                CENTROIDS.setdefault(device, []).append(xc)
                half = max(x1 - x0, 0.3) / 2
                base = gtop + row_y
                box(top, GATPOLY, xc - half, base, xc + half, base + HEAD)
                box(top, CONT, xc - 0.08, base + 0.25, xc + 0.08, base + 0.41)
                box(top, METAL[1], xc - 0.13, base + 0.2, xc + 0.13, base + 0.46)
                track = above.tracks[net]
                box(top, METAL[1], xc - 0.08, base + 0.3, xc + 0.08, track)
                via(top, 1, xc, track, (True, False))
                above.tap(net, xc)

        # wells
        device_top = row_y + max(max(b[3] for b in rects(e.cell, ACTIV) or [(0, 0, 0, 0)])
                                 for e in elements)
        for (bulk, group), (_, x0, x1) in zip(row, spans):
            if any(any(p.layer == PSD[0] for p in e.cell.polygons) and
                   any(p.layer == NWELL[0] for p in e.cell.polygons) for e in group):
                box(top, NWELL, x0 - 0.4, row_y - 0.45, x1 + 0.4, device_top + 0.45)
        channels += [below, above]
        y = above.top + 0.3
    return channels, y, max(extent)


def spines(channels, cap_channel):
    """Metal3 verticals for nets on more than one channel, mirrored in pairs."""
    where = {}
    for channel in channels + [cap_channel]:
        for net, y in channel.tracks.items():
            where.setdefault(net, []).append((channel, y))
    wanted = {}
    for net, places in where.items():
        if len(places) < 2:
            continue
        xs = [x for channel, _ in places for x in channel.reach[net]]
        ys = [y for _, y in places]
        wanted[net] = (sum(xs) / len(xs), min(ys), max(ys))

    taken = []

    def free(x, y0, y1):
        return all(abs(x - tx) >= SPINE_PITCH - 1e-9 or y1 < ty0 - 0.6 or y0 > ty1 + 0.6
                   for tx, ty0, ty1 in taken)

    def nearest(x, fits, side=-1):
        for step in range(200):
            for candidate in (x + side * step * SPINE_PITCH, x - side * step * SPINE_PITCH):
                if fits(candidate):
                    return snap(candidate)
        raise RuntimeError(f'ota.py: no room for a spine near x = {x:.2f} um')

    placed = {}
    for net in sorted(wanted, key=lambda n: (n not in MIRROR, n)):
        if net in placed:
            continue
        x, y0, y1 = wanted[net]
        partner = MIRROR.get(net)
        if partner in wanted:
            px, py0, py1 = wanted[partner]
            x = nearest(round((x - px) / 2 / SPINE_PITCH) * SPINE_PITCH,
                        lambda c: abs(c) > 0.5 and free(c, y0, y1) and free(-c, py0, py1))
            placed[net], placed[partner] = x, -x
            taken += [(x, y0, y1), (-x, py0, py1)]
        else:
            placed[net] = nearest(round(x / SPINE_PITCH) * SPINE_PITCH, lambda c: free(c, y0, y1), 1)
            taken.append((placed[net], y0, y1))
    return placed, where


def capacitors(top, folder, bottom, width):
    """The cap channel (Metal4) and the cap_cmim rows above it."""
    nets = []
    for name, (plate, base, side) in CAPACITORS.items():
        nets += [n for n in (plate, base) if n not in nets]
    channel = Channel(nets, bottom, level=4, pitch=0.6)

    small = ['xcmsp', 'xcmcp', 'xcvr1', 'xcmcn', 'xcmsn']
    sides = [CAPACITORS[n][2] for n in small]
    row_width = sum(s + 1.2 for s in sides) + 1.0 * (len(small) - 1)
    small_y = channel.top + 3.2
    x = -row_width / 2
    places = {}
    for name, side in zip(small, sides):
        places[name] = (x + 0.6, small_y)
        x += side + 1.2 + 1.0
    miller_y = small_y + max(sides) + 1.2 + 1.0 + 2.6
    # Miller capacitors held by their outer edges, where their tabs come down
    miller = CAPACITORS['xccp'][2]
    outer = snap(width / 2 - 4.0)
    places['xccp'] = (-outer, miller_y)
    places['xccn'] = (outer - miller, miller_y)

    for name, (x0, y0) in places.items():
        plate, base, side = CAPACITORS[name]
        cell = pcell('cmim', {'w': um(side), 'l': um(side)}, folder)
        top.add(gdstk.Reference(cell, (snap(x0), snap(y0))))
        if name == 'xccp':
            xt, xb = x0 + 1.1, x0 + 3.6
        elif name == 'xccn':
            xt, xb = x0 + side - 1.1, x0 + side - 3.6
        else:
            xt, xb = x0 + 1.1, x0 + side - 0.6
        xt, xb = snap(xt), snap(xb)

        # top plate: TopMetal1 tab, TopVia1, Metal5 island
        box(top, METAL[6], xt - TM1_WIDTH / 2, y0 - 2.75, xt + TM1_WIDTH / 2, y0 + 1.0)
        box(top, VIA[5], xt - TV1_SIDE / 2, y0 - 2.33, xt + TV1_SIDE / 2, y0 - 2.33 + TV1_SIDE)
        box(top, METAL[5], xt - 0.35, y0 - 2.47, xt + 0.35, y0 - 1.77)
        for x, net, y_end in ((xt, plate, y0 - 1.77), (xb, base, y0 - 0.3)):
            track = channel.tracks[net]
            box(top, METAL[5], x - 0.2, track - 0.2, x + 0.2, y_end)
            via(top, 4, x, track, (False, True))
            channel.tap(net, x)
    top_edge = miller_y + miller + 0.6
    return channel, top_edge


def build(out, folder):
    os.makedirs(folder, exist_ok=True)
    library = gdstk.Library('ota', unit=1e-6, precision=1e-9)
    top = gdstk.Cell('ota')
    channels, y, width = place_rows(top, folder)

    # The capacitors lie over the transistors, top edges aligned. Their
    # bottom plates shield the top plates, and Metal4 is kept for their wires.
    trial = gdstk.Cell('trial')
    _, height = capacitors(trial, folder, 0.0, width)
    cap_channel, top_edge = capacitors(top, folder, snap(y - height), width)

    placed, where = spines(channels, cap_channel)
    for net, x in placed.items():
        ys = [yy for _, yy in where[net]]
        box(top, METAL[3], x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3)
        for channel, yy in where[net]:
            if channel.level == 2:
                via(top, 2, x, yy, (False, False))
            else:
                via(top, 3, x, yy, (False, False))
            channel.tap(net, x)
    for channel in channels + [cap_channel]:
        channel.draw(top)

    # ports and probed nets
    for net in PORTS + PROBED:
        if net in placed:
            x = placed[net]
            ys = [yy for _, yy in where[net]]
            label(top, 3, net, x - TRACK / 2, min(ys), x + TRACK / 2, min(ys) + 0.6)
        else:
            channel, yy = where[net][0]
            x = min(channel.reach[net])
            label(top, channel.level, net, x - 0.3, yy - TRACK / 2, x + 0.3, yy + TRACK / 2)

    cells = {top.name: top}
    for reference in top.references:
        cells[reference.cell.name] = reference.cell
    for cell in cells.values():
        library.add(cell)
    os.makedirs(os.path.dirname(out) or '.', exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f'ota.gds: {x1 - x0:.1f} um x {y1 - y0:.1f} um')
    centre = lambda name: sum(CENTROIDS[name]) / len(CENTROIDS[name])
    print('pair centroids from the axis (um): ' + ', '.join(
        f'{a}/{b} {centre(a):+.2f}/{centre(b):+.2f}' for a, b in PAIRS))


def main():
    parser = argparse.ArgumentParser(description='Draws the OTA with its CMFB.')
    parser.add_argument('--out', default=os.path.join(ROOT, 'build', 'gds', 'ota.gds'))
    parser.add_argument('--pcells', default=os.path.join(ROOT, 'build', 'pcells'))
    args = parser.parse_args()
    build(args.out, args.pcells)


if __name__ == '__main__':
    main()
