"""Rerun one corner of a signoff run with its netlist patched."""
import re
import shutil
import subprocess
import sys
from pathlib import Path


def copy_run(run, out):
    """A private copy of one corner's folder (RUN/spec/BENCH/CORNER), with the run's ngspice start-up file.

    ngspice reads .spiceinit from its working folder, and signoff's sets the
    HSPICE-compatible mode in which the kit's mismatch draws as signoff ran it.
    """
    run, out = Path(run).resolve(), Path(out).resolve()
    init = run.parents[2] / "spice" / ".spiceinit"
    if not init.exists():
        sys.exit(f"no {init} beside the run")
    shutil.rmtree(out, ignore_errors=True)
    shutil.copytree(run, out)
    shutil.copy(init, out / ".spiceinit")
    return out


def subcircuits(text):
    blocks, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name, blocks[line.split()[1]] = line.split()[1], []
        elif line.startswith(".ends"):
            name = None
        elif name:
            blocks[name].append(line)
    return blocks


def header(deck):
    """The corner's model includes and options, everything above the cells."""
    lines = []
    for line in Path(deck).read_text().splitlines():
        if line.strip() == ".include cells.spice":
            return lines
        lines.append(line)
    sys.exit(f"{deck}: no '.include cells.spice' line")


def simulate(folder, deck="run.sp"):
    log = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=folder).stdout
    (Path(folder) / (Path(deck).stem + ".log")).write_text(log)
    return log


def figure(log, name, where):
    """The last value that the deck echoed for name; a missing one stops the script."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        sys.exit(f"no {name} in {where}")
    return float(found[-1])
