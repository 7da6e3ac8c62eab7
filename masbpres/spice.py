# ------------------------------------------------------------------------------
# spice.py  interactive ngspice session over a pipe
# ------------------------------------------------------------------------------
"""One ngspice process that keeps its circuit, and so its mismatch draw,
across alterparam, reset and repeated analyses."""

import os
import pathlib
import shutil
import subprocess

MARK = "@@masbpres-done"


class SpiceError(Exception):
    pass


class Session:
    def __init__(self, deck, folder, log_name="session.log"):
        self.folder = pathlib.Path(folder)
        kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
        spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
        if not spiceinit.is_file():
            raise SpiceError(f"kit .spiceinit missing: {spiceinit}")
        shutil.copyfile(spiceinit, self.folder / ".spiceinit")
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        env = dict(os.environ, PDK="ihp-sg13g2")
        self.log = open(self.folder / log_name, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], cwd=self.folder, env=env, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.command("echo started")
        # fails with "no circuit loaded" when the deck did not load
        self.command("option")

    def command(self, text):
        """Run control-language lines and return what ngspice printed."""
        self.process.stdin.write(text.rstrip("\n") + f"\necho {MARK}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SpiceError("ngspice ended unexpectedly:\n" + "".join(lines[-20:]))
            self.log.write(line)
            if line.strip() == MARK:
                break
            lines.append(line)
        output = "".join(lines)
        for fatal in ("simulation interrupted", "timestep too small", "no such vector",
                      "error:", "cannot open", "aborted", "no such file", "no circuit loaded"):
            if fatal in output.lower():
                raise SpiceError(f"ngspice reported '{fatal}':\n" + "".join(lines[-20:]))
        return output

    def close(self):
        try:
            if self.process.poll() is None:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            self.process.wait(timeout=60)
        finally:
            self.log.close()
