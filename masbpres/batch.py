# ------------------------------------------------------------------------------
# batch.py  ngspice batch runs with an integration-setting ladder
# ------------------------------------------------------------------------------
"""Run a deck in ngspice batch mode, and again with tighter settings when the
transient collapses its time step.

Long transients of the switched-capacitor loop stop now and then with
"timestep too small", and the same deck does not always stop at the same
place from one run to the next. Each attempt is logged, and the run fails
when every setting of the ladder fails.
"""

import os
import pathlib
import resource
import shutil
import subprocess

LADDER = [
    "method=gear reltol=2e-3 rshunt=1e12",
    "method=gear reltol=1e-3 rshunt=1e12",
    "method=gear reltol=1e-4 rshunt=1e12",
]

# The whole modulator over 256 clocks collapsed at both looser settings at tt
# and ss_hot, always 10 to 16 ns after a phase began, so its runs start tight.
TIGHT = [
    "method=gear reltol=1e-4 rshunt=1e12",
    "method=gear reltol=5e-5 rshunt=1e12",
]
OPTIONS_MARK = "* integration settings"
COLLAPSE = "timestep too small"


class BatchError(Exception):
    pass


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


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
    if OPTIONS_MARK not in text:
        raise BatchError(f"bench deck has no '{OPTIONS_MARK}' line")
    return text


def run(text, folder, name="run", ladder=LADDER):
    """Run the deck through a ladder of settings; returns the log of the attempt that passed."""
    folder = pathlib.Path(folder)
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    shutil.copyfile(kit / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    if shutil.which("ngspice") is None:
        raise BatchError("ngspice is not on PATH")
    env = dict(os.environ, PDK="ihp-sg13g2")
    for attempt, options in enumerate(ladder, 1):
        deck = folder / f"{name}_{attempt}.sp"
        deck.write_text(text.replace(OPTIONS_MARK, f".options {options} num_threads=1\n{OPTIONS_MARK}", 1))
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                                capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / f"{name}_{attempt}.log").write_text(log)
        lower = log.lower()
        if COLLAPSE in lower:
            print(f"{deck.name}: time step collapsed with {options}", flush=True)
            continue
        if result.returncode != 0 or "error" in lower.replace("error_", ""):
            raise BatchError(f"ngspice failed on {deck.name}; see {name}_{attempt}.log")
        return log
    raise BatchError(f"every integration setting collapsed on {name}")
