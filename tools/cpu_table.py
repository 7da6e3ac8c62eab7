#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_table.py  CPU time of each bench in a sign-off run
# ------------------------------------------------------------------------------
"""Sum the cpu_seconds.txt files that every bench run leaves in its folder."""

import argparse
import pathlib
import sys


def collect(spec):
    table = {}
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        runs = sorted(p for p in bench.iterdir() if p.is_dir())
        seconds, missing = [], []
        for run in runs:
            path = run / "cpu_seconds.txt"
            try:
                seconds.append(float(path.read_text().split()[0]))
            except (OSError, ValueError, IndexError):
                missing.append(run.name)
        table[bench.name] = (len(runs), seconds, missing)
    return table


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top", help="folder holding signoff's run folders (build/signoff)")
    args = parser.parse_args()
    top = pathlib.Path(args.top)
    folders = sorted(p for p in top.glob("*/spec") if ".sim." not in p.parent.name)
    if not folders:
        print(f"CPU table: no sign-off run under {top}")
        return 1
    for spec in folders:
        print(f"CPU time of the benches in {spec.parent}")
        print(f"{'bench':<10} {'runs':>5} {'CPU s':>9} {'longest s':>10}  not recorded")
        total = 0.0
        for bench, (runs, seconds, missing) in collect(spec).items():
            total += sum(seconds)
            longest = max(seconds) if seconds else 0.0
            print(f"{bench:<10} {runs:>5} {sum(seconds):>9.1f} {longest:>10.1f}  {' '.join(missing)}")
        print(f"{'all':<10} {'':>5} {total:>9.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
