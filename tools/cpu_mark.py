#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cpu_mark.py  CPU seconds of the calling ngspice process
# ------------------------------------------------------------------------------
"""Run from an ngspice control section (shell python3 .../cpu_mark.py).

Walks up the process tree to the nearest ngspice and writes its user plus
system CPU time so far to cpu_seconds.txt in the current folder, so the last
call of a run leaves the run's whole CPU time.
"""

import os
import pathlib

TICKS = os.sysconf("SC_CLK_TCK")


def stat(pid):
    text = pathlib.Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), (int(fields[11]) + int(fields[12])) / TICKS


def main():
    pid = os.getppid()
    for _ in range(8):
        name, parent, seconds = stat(pid)
        if name.startswith("ngspice"):
            pathlib.Path("cpu_seconds.txt").write_text(f"{seconds:.2f}\n")
            return
        pid = parent
    raise SystemExit("cpu_mark: no ngspice process above this one")


if __name__ == "__main__":
    main()
