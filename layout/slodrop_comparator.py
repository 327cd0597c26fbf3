"""Slodrop comparator core on klayout.db: python3 layout/slodrop_comparator.py OUT.gds"""
import sys

import klayout.db as db

from sky130_units import (DEEP_ENCLOSURE, DEEP_RING, DEEP_TO_WELL, DNWELL, GUARD_GAP, HOLE_MARGIN, HOLE_SPACE, HVI,
                          LV_WELL, LV_WELL_SPACE, MET1, MV_WELL, MV_WELL_SPACE, NSDM, NWELL, RING_W, ROW_GAP, STRIP,
                          TAP, TAP_W, Channel, Rail, Shapes, Unit, box, channel_labels, contact_row, guard_ring, level,
                          place, ring, row, snap, straps, wire, write)

# Device sizes in um, as in spice/slodrop_comparator.spice
INPUT_W, INPUT_L = 60, 0.84           # M1 M2 MB1 MB2
INPUT_UNITS, INPUT_FINGERS = 2, 4     # units per device, fingers per unit
STACK_W, STACK_L = 30, 1.6            # M3 M4 MD1 MD2
STACK_UNITS, STACK_FINGERS = 1, 4
# M3 and MD2 shift the trip one way and MD1 and M4 the other, so the two pairs share a centroid
STACK_ORDER = ["MD1", "M3", "MD2", "M4"]
FOLLOWER_CASCODE_W, FOLLOWER_CASCODE_L, FOLLOWER_CASCODE_FINGERS = 4, 1, 2   # XKA XKB
DRAIN_CASCODE_W, DRAIN_CASCODE_L, DRAIN_CASCODE_FINGERS = 4, 0.5, 2          # XCA XCB
FEED_W, FEED_L, FEED_FINGERS = 4, 8, 1                   # XFA1-3 XFB1-3, one unit each
FEED_ORDER = "ABBAAB"
LOAD_W, LOAD_L, LOAD_FINGERS = 20, 1, 4                  # XLA XLB
DIODE_W, DIODE_L = 2.5, 6                                # XNA XFN
PULL_DIODE_W = 1.75                                      # XNB, at DIODE_L
FOLD_W, FOLD_L = 0.5, 6                                  # XPA
MIRROR_WELL = 2.0        # n-well beyond XPA and the battery feeds, which the second stage's copies match
CLAMP_W, CLAMP_L = 1, 0.5                                # XSA XSB XSC XSD



def nets(d, g, s):
    return {"D": d, "G": g, "S": s, "B": s}


INPUT = {"M1": nets("drain_a", "VDIV", "source_a"), "M2": nets("drain_b", "VREF", "source_b"),
         "MB1": nets("sink_a", "VREF", "follow_a"), "MB2": nets("sink_b", "VDIV", "follow_b")}
STACK = {"MD1": nets("battery_a", "battery_a", "follow_a"), "M3": nets("top_a", "battery_a", "source_a"),
         "M4": nets("top_b", "battery_b", "source_b"), "MD2": nets("battery_b", "battery_b", "follow_b")}
DUMMY = {"D": "VSS", "G": "VSS", "S": "VSS", "B": "VSS"}


def unit(kind, w, l, fingers, units=1, **options):
    return Unit(kind, snap(w / units / fingers), l, fingers, **options)


def nmos_row():
    """Clamps outside, the stack A diode between its copy and the stack B diode.

    The mirror devices sit side by side rather than interleaved, because wiring on their nets costs the most delay.
    """
    clamp = unit("mvnfet", CLAMP_W, CLAMP_L, 1, gate_up=False)
    diode = unit("mvnfet", DIODE_W, DIODE_L, 1, gate_up=False)
    pull_diode = unit("mvnfet", PULL_DIODE_W, DIODE_L, 1, gate_up=False)
    return row([(clamp, nets("follow_a", "PD", "VSS")), (clamp, nets("battery_a", "PD", "VSS")),
                (diode, nets("GATE_PA", "diode_a", "VSS")), (diode, nets("diode_a", "diode_a", "VSS")),
                (pull_diode, nets("GATE_NB", "GATE_NB", "VSS")),
                (clamp, nets("battery_b", "PD", "VSS")), (clamp, nets("follow_b", "PD", "VSS"))], ROW_GAP, True)


def cascode_row():
    follower = unit("mvpfet", FOLLOWER_CASCODE_W, FOLLOWER_CASCODE_L, FOLLOWER_CASCODE_FINGERS, gate_up=False,
                    own_well=True)
    drain = unit("mvpfet", DRAIN_CASCODE_W, DRAIN_CASCODE_L, DRAIN_CASCODE_FINGERS, gate_up=False, own_well=True)
    fold = unit("mvpfet", FOLD_W, FOLD_L, 1, gate_up=False, own_well=True, well_margin=MIRROR_WELL)
    placed = row([(follower, nets("VSS", "VSS", "sink_a")), (drain, nets("diode_a", "VSS", "drain_a")),
                  (fold, nets("GATE_PA", "GATE_PA", "VAON")),
                  (drain, nets("GATE_NB", "VSS", "drain_b")), (follower, nets("VSS", "VSS", "sink_b"))],
                 2 * MV_WELL + MV_WELL_SPACE, False)

    # room for XPA's wider well, with XPA itself left in place
    for one in placed[:2]:
        one.x = snap(one.x - (MIRROR_WELL - MV_WELL))
    for one in placed[3:]:
        one.x = snap(one.x + (MIRROR_WELL - MV_WELL))
    return placed


def quad_rows():
    """ABCD over DCBA, repeated mirror-wise, so that every device's centroid is the array's."""
    order = ["M1", "M2", "MB1", "MB2"]
    top, bottom = [], []
    for n in range(INPUT_UNITS // 2):
        first, second = (order, order[::-1]) if n % 2 == 0 else (order[::-1], order)
        top += first
        bottom += second
    active = unit("pfet", INPUT_W, INPUT_L, INPUT_FINGERS, INPUT_UNITS, gate_up=True, own_well=True)
    dummy = unit("pfet", INPUT_W, INPUT_L, INPUT_FINGERS, INPUT_UNITS, gate_up=True, tied=True, own_well=True)
    gap = 2 * LV_WELL + LV_WELL_SPACE
    return [row([(dummy, DUMMY)] + [(active, INPUT[name]) for name in names] + [(dummy, DUMMY)], gap, False)
            for names in (top, bottom)]


def stack_row():
    stack = unit("mvnfet", STACK_W, STACK_L, STACK_FINGERS, STACK_UNITS, gate_up=False)
    return row([(stack, STACK[name]) for name in STACK_ORDER] * STACK_UNITS,
               2 * HOLE_MARGIN + HOLE_SPACE, True)


def load_row():
    load = unit("mvpfet", LOAD_W, LOAD_L, LOAD_FINGERS, gate_up=False, tap=False)
    return row([(load, nets("top_a", "top_a", "VAON")), (load, nets("top_b", "top_b", "VAON"))], ROW_GAP, False)


def feed_row():
    feed = unit("mvpfet", FEED_W, FEED_L, FEED_FINGERS, gate_up=False, tap=False)
    drains = {"A": "battery_a", "B": "battery_b"}
    return row([(feed, nets(drains[side], "PBIAS", "VAON")) for side in FEED_ORDER], ROW_GAP, True)


def build():
    quad_top, quad_bottom = quad_rows()
    return {"nmos": nmos_row(), "cascodes": cascode_row(), "quad_bottom": quad_bottom, "quad_top": quad_top,
            "stacks": stack_row(), "loads": load_row(), "feeds": feed_row()}


ORDER = ["VSS", "VAON", "PD", "source_a", "source_b", "follow_a", "follow_b", "drain_a", "drain_b", "sink_a",
         "sink_b", "top_a", "top_b", "battery_a", "battery_b", "diode_a", "GATE_NB", "GATE_PA", "VDIV", "VREF", "PBIAS"]
PORTS = ["VAON", "VSS", "PD", "VDIV", "VREF", "PBIAS", "GATE_PA", "GATE_NB"]


def draw(path):
    rows = build()
    shapes = Shapes()
    add = shapes.add

    # vertical stacking, bottom to top
    channels, rails = [], {}
    y = 0.0
    ring_bottom = y
    y += RING_W + 1.0

    def place_row(name, low):
        return level(rows[name], low)

    def channel(name, direction, low):
        one = Channel(rows[name], direction, ORDER)
        one.place(low)
        channels.append(one)
        return low + one.height

    y = place_row("nmos", y)
    y = channel("nmos", 1, y)
    y = channel("cascodes", -1, y + 0.3)
    y = place_row("cascodes", y)
    y = channel("cascodes", 1, y)
    y = channel("quad_bottom", -1, y + 0.3)
    y = place_row("quad_bottom", y)
    y = channel("quad_bottom", 1, y)
    y = channel("quad_top", -1, y + 0.3)
    y = place_row("quad_top", y)
    quad_well_top = max(one.active()[3] for one in rows["quad_top"]) + LV_WELL
    y = channel("quad_top", 1, y)

    stack_channel = Channel(rows["stacks"], -1, ORDER)
    holes_low = quad_well_top + DEEP_TO_WELL + DEEP_ENCLOSURE + 0.1
    stack_active_low = min(one.active()[1] for one in rows["stacks"])
    # the hole starts HOLE_MARGIN below the active area; channel tracks sit below the deep n-well ring
    shift = max(holes_low + HOLE_MARGIN, y + 0.6 + stack_channel.height + DEEP_RING + DEEP_ENCLOSURE + HOLE_MARGIN)
    base = shift - stack_active_low
    for one in rows["stacks"]:
        one.y = snap(base)
    holes = [(a - HOLE_MARGIN, b - HOLE_MARGIN, c + HOLE_MARGIN, d + HOLE_MARGIN)
             for a, b, c, d in (one.active() for one in rows["stacks"])]
    deep = (min(h[0] for h in holes) - DEEP_ENCLOSURE, min(h[1] for h in holes) - DEEP_ENCLOSURE,
            max(h[2] for h in holes) + DEEP_ENCLOSURE, max(h[3] for h in holes) + DEEP_ENCLOSURE)
    stack_channel.place(deep[1] - DEEP_RING - 0.3 - stack_channel.height)
    channels.append(stack_channel)
    y = max(max(one.high for one in rows["stacks"]), deep[3] + DEEP_RING)
    y = channel("stacks", 1, y)
    y = channel("loads", -1, y + 0.3)
    y = place_row("loads", y)
    rail_low = y + 0.3
    rails["VAON"] = (rail_low, rail_low + RING_W)
    channels.append(Rail("VAON", rail_low + RING_W / 2))
    y = place_row("feeds", rail_low + RING_W + 0.3)
    y = channel("feeds", 1, y)
    ring_top = y + 1.0

    half_width = max(max(abs(one.active()[0]), abs(one.active()[2])) for placed in rows.values() for one in placed)
    ring_inner = max(half_width, abs(deep[0]) + DEEP_RING, abs(deep[2]) + DEEP_RING) + 1.2
    ring_x = ring_inner + RING_W / 2
    strap_x = straps(channels, ORDER)

    place(add, [one for placed in rows.values() for one in placed])

    # wells and the thick-oxide marker
    vaon_rows = rows["loads"] + rows["feeds"]
    well = (min(min(one.active()[0] for one in vaon_rows) - MV_WELL, deep[0] - DEEP_RING),
            deep[1] - DEEP_RING,
            max(max(one.active()[2] for one in vaon_rows) + MV_WELL, deep[2] + DEEP_RING),
            max(one.active()[3] for one in rows["feeds"]) + MIRROR_WELL)
    big_well = db.Region(box(*well))
    for hole in holes:
        big_well -= db.Region(box(*hole))
    add(DNWELL, *deep)
    add(HVI, well[0] - 0.1, well[1] - 0.1, well[2] + 0.1, well[3] + 0.1)
    low_rows = rows["nmos"] + rows["cascodes"]
    add(HVI, min(one.active()[0] for one in low_rows) - 1.0, min(one.active()[1] for one in rows["nmos"]) - 0.6,
        max(one.active()[2] for one in low_rows) + 1.0,
        max(one.active()[3] for one in rows["cascodes"]) + MV_WELL + 0.4)

    # VAON rail: an n-tap under metal1 in the shared well
    rail_x1, rail_x2 = well[0] + MV_WELL, well[2] - MV_WELL
    low, high = rails["VAON"]
    add(TAP, rail_x1, low + 0.05, rail_x2, high - 0.05)
    add(NSDM, rail_x1 - 0.125, low - 0.075, rail_x2 + 0.125, high + 0.075)
    contact_row(add, rail_x1, low + 0.05, rail_x2, high - 0.05)

    # VAON guard ring between the p-wells and the deep n-well's edge, on li where the stack risers cross it
    x1, y1 = min(h[0] for h in holes) - GUARD_GAP - TAP_W, min(h[1] for h in holes) - GUARD_GAP - TAP_W
    x2, y2 = max(h[2] for h in holes) + GUARD_GAP + TAP_W, max(h[3] for h in holes) + GUARD_GAP + TAP_W
    for a, b, c, d in guard_ring(add, x1, y1, x2, y2, NSDM)[2:]:
        add(MET1, a - 0.05, b, c + 0.05, low + 0.1)

    # guard ring on VSS
    outer = (-ring_inner - RING_W, ring_bottom, ring_inner + RING_W, ring_top + RING_W)
    ring(add, outer)
    rails["VSS"] = (outer[1], outer[1] + RING_W)

    wire(add, channels, strap_x, (-ring_x, ring_x))

    # risers into the rails
    for name, rail in (("nmos", "VSS"), ("loads", "VAON"), ("feeds", "VAON")):
        low, high = rails[rail]
        for one in rows[name]:
            for net, x, y0, d in one.pins():
                if net == rail and (d == -1 if y0 > high else d == 1):
                    add(MET1, x - STRIP / 2, y0, x + STRIP / 2, high - 0.1 if y0 > high else low + 0.1)

    labels = {"VAON": (MET1, 0, sum(rails["VAON"]) / 2), "VSS": (MET1, 0, sum(rails["VSS"]) / 2)}
    write(path, "slodrop_comparator", shapes, channel_labels(channels, PORTS, labels), {NWELL: big_well})


if __name__ == "__main__":
    draw(sys.argv[1])
