#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  PNG of a GDS layout
# ------------------------------------------------------------------------------
import argparse

import gdstk
import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# layer: name, colour, opacity, drawing order
LAYERS = {
    (31, 0):  ('NWell',     '#c8c8c8', 0.35),
    (1, 0):   ('Activ',     '#2e8b57', 0.6),
    (14, 0):  ('pSD',       '#e0c060', 0.25),
    (128, 0): ('PolyRes',   '#8b4513', 0.6),
    (5, 0):   ('GatPoly',   '#d03030', 0.7),
    (8, 0):   ('Metal1',    '#3060d0', 0.45),
    (10, 0):  ('Metal2',    '#d070d0', 0.45),
    (30, 0):  ('Metal3',    '#30b0b0', 0.5),
    (50, 0):  ('Metal4',    '#e08020', 0.5),
    (67, 0):  ('Metal5',    '#909040', 0.25),
    (36, 0):  ('MIM',       '#404040', 0.2),
    (126, 0): ('TopMetal1', '#a0a0ff', 0.2),
}


def main():
    parser = argparse.ArgumentParser(description='Plots a GDS layout to a PNG.')
    parser.add_argument('gds')
    parser.add_argument('--out', required=True)
    parser.add_argument('--title', default='')
    args = parser.parse_args()

    library = gdstk.read_gds(args.gds)
    top = library.top_level()
    if len(top) != 1:
        raise SystemExit(f'plot_layout.py: {args.gds} has {len(top)} top cells, expected one')
    cell = top[0].copy(top[0].name + '_flat').flatten()
    by_layer = {}
    for polygon in cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in LAYERS:
            by_layer.setdefault(key, []).append(polygon.points)
    if not by_layer:
        raise SystemExit(f'plot_layout.py: {args.gds} has no drawn layers')

    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(5.0, 5.0 * (y1 - y0) / (x1 - x0) + 0.4), dpi=110)
    for key, (name, colour, alpha) in LAYERS.items():
        if key in by_layer:
            axes.add_collection(PolyCollection(by_layer[key], facecolors=colour, edgecolors='none',
                                               alpha=alpha, label=name))
    for text in cell.labels:
        if text.texttype == 25:
            axes.annotate(text.text, text.origin, fontsize=5, ha='center', va='center')
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect('equal')
    axes.set_xlabel('x (um)')
    axes.set_ylabel('y (um)')
    axes.set_title(args.title or f'{cell.name[:-5]}: {x1 - x0:.1f} um x {y1 - y0:.1f} um', fontsize=9)
    axes.tick_params(labelsize=7)
    axes.legend(loc='upper left', bbox_to_anchor=(1.01, 1.0), fontsize=6, frameon=False)
    figure.savefig(args.out, bbox_inches='tight')


if __name__ == '__main__':
    main()
