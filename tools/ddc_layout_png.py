#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ddc_layout_png.py  small picture of the mixer's routed layout
# ------------------------------------------------------------------------------
"""Shrink the stock flow's final_all picture of a ddc_flow run for the datasheet."""

import argparse
import pathlib
import sys

from PIL import Image

PICTURE = "reports/ihp-sg13g2/ddc/base/final_all.webp.png"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the flow's WORK_HOME, such as build/ddc_flow/spec/ddc_flow/tt/orfs")
    parser.add_argument("--out", default="doc/ddc_layout.png")
    parser.add_argument("--size", type=int, default=500)
    args = parser.parse_args()
    source = pathlib.Path(args.run) / PICTURE
    if not source.is_file():
        sys.exit(f"ddc_layout_png: the run holds no {source}")
    picture = Image.open(source).convert("RGB")
    picture.thumbnail((args.size, args.size), Image.LANCZOS)
    picture.quantize(colors=64).save(args.out, optimize=True)


if __name__ == "__main__":
    main()
