"""Slodrop analog floorplan: python3 layout/slodrop_floorplan.py BUILD_DIR OUT.gds

Places the five drawn blocks as the chain is to be assembled, with no wiring,
and prints the gaps and each inter-block net's half-perimeter length.
"""
import sys

import klayout.db as db

GAP = 5.0                 # routing channel between neighbouring blocks, um
WIRE_CAP = 0.08           # fF per um of a minimum metal2 wire with its vias

# A column of comparator, second stage and output block, the mirror copies
# under their references, with the divider on its left and the bias on its right.
COLUMN = ["comparator", "stage2", "output"]
SIDES = {"divider": "left", "bias": "right"}

# nets that leave a block, and the blocks that they join
NETS = {
    "VDIV": ["divider", "comparator"],
    "VREF": ["divider", "comparator"],
    "PBIAS": ["bias", "comparator", "stage2", "output"],
    "GATE_PA": ["comparator", "stage2"],
    "GATE_NB": ["comparator", "stage2"],
    "DET": ["stage2", "output"],
    "VLOW": ["stage2", "output"],
    "BIAS_OK": ["bias", "divider", "output"],
}
PORT_NAMES = {("divider", "BIAS_OK"): "EN"}


def load(build, name, target):
    source = db.Layout()
    source.read(f"{build}/slodrop_{name}.gds")
    top = source.cell(f"slodrop_{name}")
    if top is None:
        sys.exit(f"{build}/slodrop_{name}.gds has no cell slodrop_{name}")
    cell = target.create_cell(top.name)
    cell.copy_tree(top)
    labels = {}
    for index in source.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.setdefault(shape.text.string, []).append((shape.dtext.x, shape.dtext.y))
    return cell, top.dbbox(), labels


def half_perimeter(points):
    """The customary estimate of a net's length from its pins."""
    xs, ys = [x for x, _ in points], [y for _, y in points]
    return max(xs) - min(xs) + max(ys) - min(ys)


def offset(box, column, side):
    """Below the column's last block, or beside the whole column with the tops level."""
    if side == "below":
        return column[-1].center().x - box.center().x, column[-1].bottom - GAP - box.top
    top = column[0].top
    if side == "left":
        return min(one.left for one in column) - GAP - box.right, top - box.top
    return max(one.right for one in column) + GAP - box.left, top - box.top


def main(build, target_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("slodrop_blocks")
    placed = {}
    for name in COLUMN + list(SIDES):
        cell, box, labels = load(build, name, layout)
        column = [placed[one][0] for one in COLUMN if one in placed]
        dx, dy = offset(box, column, SIDES.get(name, "below")) if column else (0.0, 0.0)
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(dx, dy)))
        moved = {net: [(x + dx, y + dy) for x, y in points] for net, points in labels.items()}
        placed[name] = (box.moved(dx, dy), moved)
        print(f"{name:10s} {box.width():7.2f} x {box.height():6.2f} um at ({dx:8.2f}, {dy:8.2f})")

    print(f"\n{'net':8s} {'length um':>10s} {'wire fF':>8s}")
    for net, blocks in NETS.items():
        points = []
        for name in blocks:
            pins = placed[name][1].get(PORT_NAMES.get((name, net), net))
            if not pins:
                sys.exit(f"slodrop_{name} has no label {net}")
            points.append(pins[0])
        length = half_perimeter(points)
        print(f"{net:8s} {length:10.1f} {length * WIRE_CAP:8.1f}")

    whole = top.dbbox()
    print(f"\nchain {whole.width():.1f} x {whole.height():.1f} um")
    layout.write(target_path)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
