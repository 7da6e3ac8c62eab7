# ------------------------------------------------------------------------------
# batch.py  ngspice batch runs with one integration setting
# ------------------------------------------------------------------------------
"""Run a deck in ngspice batch mode with the integration setting the deck names."""

import os
import pathlib
import resource
import shutil
import subprocess

COLLAPSE = "timestep too small"


class BatchError(Exception):
    pass


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def process_cpu_seconds():
    """CPU time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime + cpu_seconds()


def record_cpu(folder):
    """Write cpu_seconds.txt, which CI's CPU table sums, and return the figure."""
    used = process_cpu_seconds()
    (pathlib.Path(folder) / "cpu_seconds.txt").write_text(f"{used:.2f}\n")
    return used


def compose(body, header, netlist, root):
    """A deck from a bench body: header and cells first, project paths made absolute."""
    lines = body.splitlines()
    if not lines:
        raise BatchError("empty bench deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.lower().startswith(".include cells/"):
            line = f".include {root}/{line.split(None, 1)[1]}"
        out.append(line.replace("$ROOT", str(root)))
    text = "\n".join(out) + "\n"
    if not any(line.lower().startswith(".options") and "method=" in line.lower()
               for line in out):
        raise BatchError("bench deck names no integration method in its .options line")
    return text


def run(text, folder, name="run"):
    """Run the deck once; a collapsed time step or any ngspice error fails the run."""
    folder = pathlib.Path(folder)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copyfile(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    if shutil.which("ngspice") is None:
        raise BatchError("ngspice is not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    lower = log.lower()
    if COLLAPSE in lower:
        where = [line.strip() for line in log.splitlines() if COLLAPSE in line.lower()]
        raise BatchError(f"time step collapsed on {deck.name} ({where[0]}); see {name}.log")
    if result.returncode != 0 or "error" in lower.replace("error_", ""):
        raise BatchError(f"ngspice failed on {deck.name}; see {name}.log")
    return log
