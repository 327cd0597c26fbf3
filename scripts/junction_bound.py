"""Delay with the drawn wells' junctions at zero bias: python3 scripts/junction_bound.py RUN_DIR CELLS_DIR OUT_DIR"""
import re
import shlex
import sys
from pathlib import Path

from deck_patch import copy_run, figure, header, simulate, subcircuits

# Magic's resistance classes in sky130A, in the order of its tech file
PWELL, DNWELL, NWELL = 0, 1, 2
DIODES = {
    NWELL: "sky130_fd_pr__model__parasitic__diode_pd2nw",    # substrate to n-well
    DNWELL: "sky130_fd_pr__model__parasitic__diode_ps2dn",   # substrate to deep n-well
    PWELL: "sky130_fd_pr__model__parasitic__diode_pw2dn",    # isolated p-well to deep n-well
}
FREQUENCY = 1e6
MAGIC_AREA_CAP = 120e-18     # F/um2 that Magic keeps of every well (defaultareacap in its sky130A tech file)


def unit_capacitance(deck, work):
    """Zero-bias capacitance of each kit diode per um2 of area and per um of sidewall, from an AC run."""
    lines = header(deck)
    probes = []
    for cls, model in DIODES.items():
        # ngspice drops the sidewall of a diode with zero area, so the sidewall is taken as a difference
        for kind, area, perim in (("area", 1000, 0), ("both", 1000, 1000)):
            name = f"{cls}_{kind}"
            lines += [f"V{name} s{name} 0 dc 0 ac 1", f"X{name} s{name} 0 {model} area={area} perim={perim}"]
            probes.append((cls, kind, name))
    lines += [".control", f"ac lin 1 {FREQUENCY} {FREQUENCY}"]
    lines += [f"print imag(i(v{name}))" for _, _, name in probes]
    lines += [".endc", ".end"]
    path = work / "unit.sp"
    path.write_text("\n".join(lines) + "\n")
    log = simulate(work, path.name)
    values = {}
    for cls, kind, name in probes:
        found = re.search(rf"imag\(i\(v{name}\)\)\s*=\s*(\S+)", log)
        if not found:
            sys.exit(f"no AC current for {name} in {work}/unit.sp")
        farad = abs(float(found.group(1))) / (2 * 3.141592653589793 * FREQUENCY) / 1000
        values[cls, kind] = farad
    for cls in DIODES:
        values[cls, "perim"] = values.pop((cls, "both")) - values[cls, "area"]
    return values


def renames(flat, extracted):
    """Magic's node names to the names in the run's netlist, aligned device by device."""
    def devices(lines):
        return [line.split()[1:5] for line in lines if line.startswith("X")]
    names = {}
    for magic, final in zip(devices(flat), devices(extracted)):
        names.update(zip(magic, final))
    return names


def wells(ext):
    """Area (um2) and perimeter (um) of each node's p-well, deep n-well and n-well."""
    unit = None
    found, seen = [], set()
    for line in ext.read_text().splitlines():
        if line.startswith("scale"):
            unit = int(line.split()[3]) / 1e8
        if not line.startswith("node"):
            continue
        if unit is None:
            sys.exit(f"{ext}: a node before the scale line")
        fields = shlex.split(line)
        if fields[1] in seen:
            continue
        seen.add(fields[1])
        counts = [int(v) for v in fields[7:]]
        if len(counts) < 2 * len(DIODES):
            sys.exit(f"{ext}: node {fields[1]} has too few area and perimeter counts")
        for cls in DIODES:
            area, perim = counts[2 * cls] * unit ** 2, counts[2 * cls + 1] * unit
            if area > 0:
                found.append((fields[1], cls, area, perim))
    if unit is None:
        sys.exit(f"{ext}: no scale line")
    return found


def main(run, cells, out):
    cells = Path(cells).resolve()
    out = copy_run(run, out)
    netlist = (out / "cells.spice").read_text()
    blocks = subcircuits(netlist)
    per_unit = unit_capacitance(out / "run.sp", out)

    added = {}
    print(f"{'cell':20s} {'net':24s} {'junction':10s} {'area um2':>9s} {'perim um':>9s} {'fF':>7s}")
    for folder in sorted(p for p in cells.iterdir() if (p / "flat.ext").exists()):
        cell = folder.name
        if cell not in blocks:
            sys.exit(f"{cell} is not in {out}/cells.spice")
        names = renames((folder / "flat.spice").read_text().splitlines(), blocks[cell])
        found = wells(folder / "flat.ext")
        deep = {names.get(node, node) for node, cls, _, _ in found if cls == DNWELL}
        lines = []
        for node, cls, area, perim in found:
            net = names.get(node, node)
            if cls == PWELL:
                if len(deep) != 1:
                    sys.exit(f"{cell}: isolated p-well {net} with {len(deep)} deep n-well nets")
                other = next(iter(deep))
            else:
                other = "VSS"
            # what Magic left out, at zero bias, where a reverse-biased junction has less
            value = per_unit[cls, "area"] * area + per_unit[cls, "perim"] * perim - MAGIC_AREA_CAP * area
            if value <= 0:
                continue
            lines.append(f"Cjunction{len(lines)} {net} {other} {value:.4e}")
            print(f"{cell:20s} {net:24s} {DIODES[cls].split('_')[-1]:10s} {area:9.1f} {perim:9.1f} {value * 1e15:7.1f}")
        added[cell] = lines

    patched, cell = [], None
    for line in netlist.splitlines():
        if line.startswith(".subckt"):
            cell = line.split()[1]
        if line.startswith(".ends") and cell in added:
            patched += added.pop(cell)
        patched.append(line)
    (out / "cells.spice").write_text("\n".join(patched) + "\n")

    delay = figure(simulate(out), "delay_ns", f"{out}/run.log")
    print(f"\ndelay with every well junction at zero bias: {delay:.2f} ns ({out})")


if __name__ == "__main__":
    main(*sys.argv[1:4])
