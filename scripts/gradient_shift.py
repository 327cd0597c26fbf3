"""Threshold with devices offset by a gradient: python3 scripts/gradient_shift.py RUN_DIR OUT_DIR CELL:GATE[@NET]=MV ...

CELL:GATE@NET moves only the devices on GATE with NET at a drain or source, which tells apart the
fingers of an extracted cell whose devices share a gate.
"""
import sys

from deck_patch import copy_run, figure, simulate, subcircuits

FIGURES = ["vth_fall_mv", "vth_rise_mv", "hyst_mv"]


def shifted(lines, gate, millivolts, tag, via=None):
    """Every device of the cell on this gate moves to a node offset by a source, which acts as a VT shift."""
    node = f"{gate}_{tag}"
    count = 0
    for number, line in enumerate(lines):
        fields = line.split()
        if line.startswith("X") and len(fields) > 4 and fields[2] == gate and via in (None, fields[1], fields[3]):
            fields[2] = node
            lines[number] = " ".join(fields)
            count += 1
    if count == 0:
        sys.exit(f"no device on {gate}" + (f" with {via}" if via else ""))
    lines.append(f"V{node} {node} {gate} dc {millivolts * 1e-3:.6g}")
    return count


def main(run, out, shifts):
    out = copy_run(run, out)
    base = simulate(out)
    before = {name: figure(base, name, f"{out}/run.log") for name in FIGURES}

    netlist = (out / "cells.spice").read_text()
    blocks = subcircuits(netlist)
    for number, shift in enumerate(shifts):
        where, millivolts = shift.split("=")
        cell, gate = where.split(":")
        gate, _, via = gate.partition("@")
        if cell not in blocks:
            sys.exit(f"{cell} is not in {out}/cells.spice")
        count = shifted(blocks[cell], gate, float(millivolts), f"gradient{number}", via or None)
        print(f"{cell} {where.split(':')[1]}: {count} devices moved by {float(millivolts):+.2f} mV")

    patched, cell = [], None
    for line in netlist.splitlines():
        if line.startswith(".subckt"):
            cell = line.split()[1]
            patched.append(line)
            patched += blocks[cell]
        elif line.startswith(".ends"):
            cell = None
        if cell is None:
            patched.append(line)
    (out / "cells.spice").write_text("\n".join(patched) + "\n")

    after = simulate(out)
    print(f"\n{'figure':12s} {'base':>9s} {'shifted':>9s} {'moved':>7s}")
    for name in FIGURES:
        value = figure(after, name, f"{out}/run.log")
        print(f"{name:12s} {before[name]:9.2f} {value:9.2f} {value - before[name]:+7.2f}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
