"""Slodrop divider, trim multiplexer and compensation on klayout.db: python3 layout/slodrop_divider.py OUT.gds"""
import sys
from collections import defaultdict

from sky130_passives import MET4, PAD_W, RES_SPACE, RES_W, SLOT, VIA3, mim, res_extent, res_implants, resistor
from sky130_units import (HVI, MET1, MET2, MET3, MV_WELL, MV_WELL_SPACE, NWELL, RING_W, ROW_GAP, STRAP_W, TRACK_MARGIN,
                          TRACK_PITCH, VIA2, Channel, Shapes, Unit, place, ring, riser, row, snap, strap_spans, straps,
                          track, write)

# String pieces and capacitors, as in spice/slodrop_divider.spice
PIECE_L = 7.5
PIECES = 11                      # pieces to a 45k unit
PITCH = RES_W + RES_SPACE
CAP_UNIT = 7.7                   # one unit of C_top and C_bot, about 124 fF
CAP_GAP = 1.8                    # capm to capm; the plates keep 1.4 um
TIMER_CAP = 23.0                 # XCt

# Main string, bottom row first: U is a unit of the upper section, L of the lower.
# The pattern is point-symmetric about the tapped units at its centre, so both
# sections share one centroid and a linear gradient leaves their ratio alone.
GRID = ["ULUULUULU",
        "ULULQPULU",
        "ULUULUULU"]
TIMER_ROWS = 2


def chain(first, last, name):
    return [first] + [f"{name}_{k}" for k in range(1, PIECES)] + [last]


def string_units():
    """Each unit as its 12 nodes from the top of the string down, by grid cell."""
    upper = [chain("top" if k == 17 else f"u{k}", f"u{k - 1}", f"xu{k}") for k in range(17, 1, -1)]
    lower = [chain(f"b{k}", "VSS" if k == 1 else f"b{k - 1}", f"xb{k}") for k in range(9, 0, -1)]
    tapped_above = ["u1", "q10", "q9", "q8", "q7", "q6", "q5", "tap0", "tap1", "tap2", "tap3", "tap4"]
    tapped_below = ["tap4", "tap5", "tap6", "tap7", "p7", "p6", "p5", "p4", "p3", "p2", "p1", "b9"]
    rows = []
    for pattern in GRID:
        units = []
        for kind in pattern:
            units.append({"U": upper, "L": lower}[kind].pop(0) if kind in "UL"
                         else tapped_above if kind == "Q" else tapped_below)
        rows.append(units)
    assert not upper and not lower
    return rows


def timer_units():
    units = [chain("ttop" if k == 14 else f"t{k}", "timer" if k == 1 else f"t{k - 1}", f"xt{k}")
             for k in range(14, 0, -1)]
    per_row = len(units) // TIMER_ROWS
    return [units[n * per_row:(n + 1) * per_row] for n in range(TIMER_ROWS)]


class StringRow:
    """A row of string units, pieces at one pitch, with a dummy piece at each end.

    Each unit runs as a serpentine from its first piece's upper head; its ends and
    every node named tap* come out as pins, the other joints are metal1 jumpers.
    """

    def __init__(self, units):
        self.units = units
        self.count = len(units) * PIECES + 2
        self.x0, self.y = 0.0, 0.0

    def xs(self):
        return [snap(self.x0 + n * PITCH) for n in range(self.count)]

    @property
    def width(self):
        return (self.count - 1) * PITCH

    def extent(self):
        below, above = res_extent(PIECE_L)
        return self.y - below, self.y + above

    def pad_edge(self, up):
        return self.y + PIECE_L + SLOT + 0.055 if up else self.y - SLOT - 0.055

    def pins(self):
        xs = self.xs()
        for end in (xs[0], xs[-1]):
            yield "VSS", end, self.pad_edge(True), 1
            yield "VSS", end, self.pad_edge(False), -1
        for n, nodes in enumerate(self.units):
            first = 1 + n * PIECES
            yield nodes[0], xs[first], self.pad_edge(True), 1
            yield nodes[-1], xs[first + PIECES - 1], self.pad_edge(False), -1
            for k in range(1, PIECES):
                if nodes[k].startswith("tap"):
                    up = k % 2 == 0
                    yield nodes[k], (xs[first + k - 1] + xs[first + k]) / 2, self.pad_edge(up), 1 if up else -1

    def draw(self, add):
        xs = self.xs()
        for x in xs:
            resistor(add, x, self.y, PIECE_L)
        res_implants(add, xs[0], xs[-1], self.y, PIECE_L)
        for n in range(len(self.units)):
            first = 1 + n * PIECES
            for k in range(1, PIECES):
                up = k % 2 == 0
                edge = self.pad_edge(up)
                inner = edge - 0.5 if up else edge + 0.5
                add(MET1, xs[first + k - 1] - PAD_W / 2, inner, xs[first + k] + PAD_W / 2, edge)


def nets(d, g, s, b=None):
    return {"D": d, "G": g, "S": s, "B": b or s}


def decoder_inputs(code):
    return [f"trimb{bit}" if code >> bit & 1 else f"TRIM{bit}" for bit in (2, 1, 0)] + ["pre"]


def nmos_row():
    """The top plate's clamp and logic NMOS from the left, then tap4's clamp, the precharge switch and the eight tap
    switches at the right edge."""
    small = Unit("mvnfet", 0.42, 0.5, 1, gate_up=False)
    wide = Unit("mvnfet", 1, 0.5, 1, gate_up=False)
    long = Unit("mvnfet", 0.42, 4, 1, gate_up=False)
    clamp = Unit("mvnfet", 2, 0.5, 1, gate_up=False)
    entries = [(clamp, nets("top", "PD", "VSS")), (small, nets("pdb", "PD", "VSS")), (small, nets("run_b", "pdb", "rs", "VSS")),
               (small, nets("rs", "EN", "VSS")), (wide, nets("timer", "run_b", "VSS")),
               (long, nets("done_b", "timer", "VSS")), (small, nets("done", "done_b", "VSS")),
               (small, nets("done", "run_b", "VSS")),
               (small, nets("pre", "pdb", "pre_s1", "VSS")), (small, nets("pre_s1", "done", "VSS"))]
    entries += [(small, nets(f"trimb{bit}", f"TRIM{bit}", "VSS")) for bit in range(3)]
    for code in range(8):
        entries += [(small, nets(f"sel{code}", gate, "VSS")) for gate in decoder_inputs(code)]
    entries.append((clamp, nets("tap4", "PD", "VSS")))
    entries.append((wide, nets("VDIV", "pre", "VREF", "VSS")))
    entries += [(wide, nets("VDIV", f"sel{code}", f"tap{code}", "VSS")) for code in range(8)]
    return row(entries, ROW_GAP, False)


def pmos_row():
    """XMtop in its own VCORE well at the left, the VAON logic after it."""
    switch = Unit("mvpfet", 5, 0.5, 8, gate_up=False)
    small = Unit("mvpfet", 1, 0.5, 1, gate_up=False)
    long = Unit("mvpfet", 0.42, 2, 1, gate_up=False)
    entries = [(switch, nets("top", "PD", "VCORE")),
               (small, nets("pdb", "PD", "VAON")), (small, nets("run_b", "pdb", "VAON")),
               (small, nets("run_b", "EN", "VAON")), (small, nets("ttop", "run_b", "VAON")),
               (long, nets("done_b", "timer", "VAON")), (small, nets("done_s", "done_b", "VAON")),
               (small, nets("done", "run_b", "done_s", "VAON")),
               (small, nets("pre", "pdb", "VAON")), (small, nets("pre", "done", "VAON"))]
    entries += [(small, nets(f"trimb{bit}", f"TRIM{bit}", "VAON")) for bit in range(3)]
    for code in range(8):
        a, b, c, d = decoder_inputs(code)
        stack = f"dec{code}"
        entries += [(small, nets(f"{stack}_s1", a, "VAON")), (small, nets(f"{stack}_s2", b, f"{stack}_s1", "VAON")),
                    (small, nets(f"{stack}_s3", c, f"{stack}_s2", "VAON")),
                    (small, nets(f"sel{code}", d, f"{stack}_s3", "VAON"))]
    placed = row(entries, ROW_GAP, False)
    placed[0].x = snap(placed[0].x - (2 * MV_WELL + MV_WELL_SPACE))
    return placed


class Fingers:
    """Tracks under the capacitor row, reached by metal3 fingers from the plates above."""

    def __init__(self, fingers, order):
        self.fingers = fingers
        self.nets = [net for net in order if any(net == one for one, _ in fingers)]
        self.height = 2 * TRACK_MARGIN + (len(self.nets) - 1) * TRACK_PITCH
        self.tracks = {}

    @property
    def risers(self):
        return [(net, x, None) for net, x in self.fingers]

    def place(self, low):
        self.tracks = {net: snap(low + TRACK_MARGIN + n * TRACK_PITCH) for n, net in enumerate(self.nets)}


FIRST = ["VSS", "VAON", "VCORE", "PD", "EN", "TRIM0", "TRIM1", "TRIM2", "trimb0", "trimb1", "trimb2", "pre",
         "VREF", "VDIV"]
LEFT_PORTS = ["VCORE", "VAON", "PD", "EN", "TRIM0", "TRIM1", "TRIM2"]
RIGHT_PORTS = ["VDIV", "VREF"]
FINGER_W = 0.6


def draw(path):
    shapes = Shapes()
    add = shapes.add
    timer_rows = [StringRow(units) for units in timer_units()]
    string_rows = [StringRow(units) for units in string_units()]
    nmos, pmos = nmos_row(), pmos_row()

    # every net, the ports first
    seen = list(FIRST)
    for one in timer_rows + string_rows:
        seen += [net for net, _, _, _ in one.pins()]
    for placed in (nmos, pmos):
        seen += [net for one in placed for net, _, _, _ in one.pins()]
    order = list(dict.fromkeys(seen + ["tap4", "top", "timer"]))

    # string rows centred on x = 0, transistor rows flush with their right edge
    right = max(one.width for one in string_rows) / 2
    for one in timer_rows + string_rows:
        one.x0 = snap(-one.width / 2)
    for placed in (nmos, pmos):
        dx = snap(right - max(one.active()[2] for one in placed))
        for one in placed:
            one.x = snap(one.x + dx)

    channels = []

    def channel(objects, direction, low):
        one = Channel(objects, direction, order)
        one.place(low)
        channels.append(one)
        return low + one.height

    def string_band(one, low):
        y = channel([one], -1, low)
        below, above = res_extent(PIECE_L)
        one.y = snap(y + 0.3 + below)
        return channel([one], 1, one.extent()[1] + 0.3)

    def place_row(placed, low):
        base = snap(low - min(one.low - one.y for one in placed))
        for one in placed:
            one.y = base
        return max(one.high for one in placed)

    # bottom to top: timer, main string, NMOS, PMOS, capacitors
    ring_bottom = 0.0
    y = RING_W + 1.2
    for one in timer_rows:
        y = string_band(one, y) + 0.3
    y += 1.0
    for one in string_rows:
        y = string_band(one, y) + 0.3
    y += 1.0
    hvi_low = y
    y = channel(nmos, -1, y)
    y = place_row(nmos, y + 0.3)
    y = channel(nmos, 1, y + 0.3)
    y += 1.5
    y = channel(pmos, -1, y)
    pmos_low = y + 0.3 + MV_WELL
    y = place_row(pmos, pmos_low)
    pmos_top = max(one.active()[3] for one in pmos)
    y = channel(pmos, 1, max(y, pmos_top + MV_WELL) + 0.3)
    hvi_high = y

    # capacitor row: C_top and C_bot units alternating, so both share the row's centre, the timer's capacitor at the right
    pattern = "BTBTBTBTBTBTBTB"
    cap_pitch = CAP_UNIT + CAP_GAP
    cap_x0 = snap(-(len(pattern) * cap_pitch + CAP_GAP + TIMER_CAP) / 2 + 3.0)
    cap_xs = [snap(cap_x0 + n * cap_pitch) for n in range(len(pattern))]
    timer_x = snap(cap_xs[-1] + cap_pitch)
    tap4_x = snap(cap_x0 - 0.2 - 1.2 - 0.2 - FINGER_W / 2)
    timer_finger_x = snap(timer_x + TIMER_CAP + 0.2 + 1.2 + 0.2 + FINGER_W / 2)
    fingers = [("tap4", tap4_x), ("timer", timer_finger_x), ("VSS", snap(timer_x + TIMER_CAP / 2))]
    fingers += [("top" if kind == "T" else "VSS", snap(x + CAP_UNIT / 2)) for kind, x in zip(pattern, cap_xs)]
    cap_channel = Fingers(fingers, ["tap4", "top", "timer", "VSS"])
    cap_channel.place(y + 0.3)
    channels.append(cap_channel)
    y += 0.3 + cap_channel.height
    cap_y = snap(y + 1.6)
    ring_top = cap_y + TIMER_CAP + 1.2

    strap_x = straps(channels, order)

    # fingers clear of the straps that come up into their channel
    moved = []
    for net, x in cap_channel.fingers:
        for step in range(40):
            trial = snap(x + (step + 1) // 2 * 0.4 * (1 if step % 2 else -1))
            clear = all(abs(trial - sx) >= (FINGER_W + STRAP_W) / 2 + 0.3 for other, sx in strap_x.items()
                        if other != net and other in cap_channel.tracks)
            if clear:
                break
        else:
            raise ValueError(f"no room for the {net} finger")
        moved.append((net, trial))
    cap_channel.fingers = moved

    # capacitors
    finger_x = dict((net, x) for net, x in cap_channel.fingers if net in ("tap4", "timer"))
    tops = [mim(add, x, cap_y, CAP_UNIT, CAP_UNIT)[0] for x in cap_xs]
    add(MET4, finger_x["tap4"] - FINGER_W / 2 - 0.1, tops[0][1], tops[-1][2], tops[0][3])
    timer_top, _ = mim(add, timer_x, cap_y, TIMER_CAP, TIMER_CAP)
    add(MET4, timer_top[0], timer_top[1], finger_x["timer"] + FINGER_W / 2 + 0.1, timer_top[1] + CAP_UNIT - 0.4)
    via_y = cap_y + CAP_UNIT / 2
    for x in finger_x.values():
        add(VIA3, x - 0.1, via_y - 0.1, x + 0.1, via_y + 0.1)
    for net, x in cap_channel.fingers:
        level = cap_channel.tracks[net]
        add(MET3, x - FINGER_W / 2, level - 0.2, x + FINGER_W / 2, via_y + 0.3 if net in finger_x else cap_y)

    # devices
    for one in timer_rows + string_rows:
        one.draw(add)
    place(add, nmos + pmos)

    # wells: VCORE under XMtop, VAON under the rest
    switch, logic = pmos[0], pmos[1:]
    for group in ([switch], logic):
        add(NWELL, min(one.active()[0] for one in group) - MV_WELL, min(one.active()[1] for one in group) - MV_WELL,
            max(one.active()[2] for one in group) + MV_WELL, max(one.active()[3] for one in group) + MV_WELL)

    everything = [one.xs()[0] - 1.0 for one in string_rows + timer_rows] + [cap_x0 - 3.0]
    left = min(everything + [min(one.active()[0] for one in nmos + pmos) - 1.5])
    right_edge = max([one.xs()[-1] + 1.0 for one in string_rows + timer_rows] + [timer_finger_x + 1.5]
                     + [max(one.active()[2] for one in nmos + pmos) + 1.5])
    add(HVI, left + 0.6, hvi_low, right_edge - 0.6, hvi_high)
    outer = (left - RING_W, ring_bottom, right_edge + RING_W, ring_top + RING_W)
    ring(add, outer)
    ring_x = (left - RING_W / 2, right_edge + RING_W / 2)

    # risers, tracks and straps
    ends = {}
    for one in channels:
        reach = defaultdict(list)
        if isinstance(one, Fingers):
            for net, x in one.fingers:
                y = one.tracks[net]
                add(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
                reach[net].append(x)
        else:
            for net, x, y in one.risers:
                riser(add, x, y, one.tracks[net])
                reach[net].append(x)
        for net, y in one.tracks.items():
            xs = reach[net]
            for ports, x in ((LEFT_PORTS, outer[0] + 0.2), (RIGHT_PORTS, outer[2] - 0.2)):
                if net in ports and net not in ends:
                    xs = xs + [x]
                    ends[net] = (x, y)
            track(add, net, y, xs, strap_x, ring_x)
    for net, x, low, high in strap_spans(channels, strap_x):
        add(MET3, x - STRAP_W / 2, low, x + STRAP_W / 2, high)

    # port labels, on metal2 at the block's edges and VSS on the ring
    labels = {net: (MET2, x, y) for net, (x, y) in ends.items()}
    labels["VSS"] = (MET1, 0, ring_bottom + RING_W / 2)
    write(path, "slodrop_divider", shapes, labels)


if __name__ == "__main__":
    draw(sys.argv[1])
