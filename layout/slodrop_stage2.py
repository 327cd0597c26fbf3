"""Slodrop second stage on klayout.db: python3 layout/slodrop_stage2.py OUT.gds"""
import sys

from sky130_units import (HVI, MET1, MV_WELL, MV_WELL_SPACE, NWELL, RING_W, ROW_GAP, TRACK_PITCH, Channel, Shapes,
                          Unit, channel_labels, level, place, ring, row, snap, straps, wire, write)

# Device sizes in um, as in spice/slodrop_stage2.spice
PUSH_W, PUSH_L = 0.5, 6          # XPU1 XPU2, copies of the comparator's XPA
PULL_W, PULL_L = 1.75, 6         # XPD1 XPD2, copies of the comparator's XNB
UNIT_W, UNIT_L = 4, 8            # XHY1-10 XKF, PBIAS units
KEEPER_W, KEEPER_L = 0.5, 8      # XKP
LOAD_W, LOAD_L = 0.42, 4         # XDP
DETECT_W, DETECT_L = 0.5, 0.5    # XDN

# Where the comparator's mirror references sit, in its own coordinates (diffusion centres).
# The block is placed under the comparator with the same x origin.
XNB_X, XPA_X = 8.315, 0.345

MIRROR_WELL = 2.0                # n-well beyond the ratioed PMOS
HYST_GAP = 3.0                   # NMOS diffusion to the hysteresis well's diffusion


def nets(d, g, s, b=None):
    return {"D": d, "G": g, "S": s, "B": b or s}


def unit(kind, w, l, **options):
    return Unit(kind, w, l, 1, gate_up=False, **options)


def centre(one):
    return one.x + one.unit.width / 2


def shift(placed, dx):
    for one in placed:
        one.x = snap(one.x + dx)


def pull_row():
    """NMOS on the substrate, the two GATE_NB copies on a shared drain, with the OUT2 detector and the hysteresis switch well beside them."""
    small = unit("mvnfet", 0.5, 0.5)
    pull = Unit("mvnfet", PULL_W, PULL_L, 2, gate_up=False)
    detect = unit("mvnfet", DETECT_W, DETECT_L)
    placed = row([(detect, nets("DET", "OUT2", "VSS")), (pull, nets("OUT2", "GATE_NB", "VSS")),
                  (small, nets("pd_n", "PD", "VSS")), (small, nets("sense", "PD", "VSS")),
                  (small, nets("vlow_n", "VLOW", "VSS"))], ROW_GAP, False)
    shift(placed, XNB_X - centre(placed[1]))

    # XHS and XHD share an n-well on hyst, left of the NMOS
    switch = unit("mvpfet", 0.42, 0.5)
    dump = unit("mvpfet", 1, 0.5)
    hyst = row([(dump, nets("VSS", "VLOW", "hyst")), (switch, nets("OUT2", "vlow_n", "hyst"))], ROW_GAP, False)
    shift(hyst, placed[0].active()[0] - HYST_GAP - hyst[-1].active()[2])
    return placed, hyst


def push_row():
    """Small PMOS on VAON, then the two GATE_PA copies as one unit of two fingers on a shared drain, in line with XPA."""
    small = unit("mvpfet", 1, 0.5)
    preset = unit("mvpfet", 0.42, 0.5)
    push = Unit("mvpfet", PUSH_W, PUSH_L, 2, gate_up=False)
    keeper = unit("mvpfet", KEEPER_W, KEEPER_L)
    load = unit("mvpfet", LOAD_W, LOAD_L)
    dummy = unit("mvpfet", PUSH_W, PUSH_L, tied=True)
    placed = row([(small, nets("pd_n", "PD", "VAON")), (small, nets("vlow_n", "VLOW", "VAON")),
                  (load, nets("DET", "PBIAS", "VAON")), (keeper, nets("OUT2", "sense", "VAON")),
                  (preset, nets("OUT2", "pd_n", "VAON")), (dummy, nets("VAON", "VAON", "VAON")),
                  (push, nets("OUT2", "GATE_PA", "VAON")), (dummy, nets("VAON", "VAON", "VAON"))], ROW_GAP, True)
    shift(placed, XPA_X - centre(placed[6]))
    return placed


UNITS_UPPER = [nets("hyst_1", "PBIAS", "VAON"), nets("hyst", "PBIAS", "hyst_1", "VAON"),
               nets("hyst_2", "PBIAS", "VAON"), nets("hyst", "PBIAS", "hyst_2", "VAON"),
               nets("hyst_3", "PBIAS", "VAON"), nets("sense", "PBIAS", "VAON")]
UNITS_LOWER = [nets("hyst_4", "PBIAS", "hyst_3", "VAON"), nets("hyst_5", "PBIAS", "hyst_4", "VAON"),
               nets("hyst_6", "PBIAS", "hyst_5", "VAON"), nets("hyst_7", "PBIAS", "hyst_6", "VAON"),
               nets("hyst", "PBIAS", "hyst_7", "VAON")]
TIED = {"D": "VAON", "G": "VAON", "S": "VAON", "B": "VAON"}


def unit_rows():
    """The hysteresis units and the keeper's feed, PBIAS units in two rows with a dummy at each end."""
    bias = unit("mvpfet", UNIT_W, UNIT_L)
    dummy = unit("mvpfet", UNIT_W, UNIT_L, tied=True)
    upper = row([(dummy, TIED)] + [(bias, one) for one in UNITS_UPPER] + [(dummy, TIED)], ROW_GAP, False)
    lower = row([(dummy, TIED)] + [(bias, one) for one in UNITS_LOWER] + [(dummy, TIED)], ROW_GAP, True)
    return upper, lower


ORDER = ["VSS", "VAON", "PD", "pd_n", "VLOW", "vlow_n", "GATE_NB", "GATE_PA", "DET", "OUT2", "sense", "PBIAS",
         "hyst", "hyst_1", "hyst_2", "hyst_3", "hyst_4", "hyst_5", "hyst_6", "hyst_7"]
# PBIAS feeds about 1.5 pF of gates through a weak diode, so a few fF from a
# net that swings kicks the bias current by several percent. Its tracks sit
# nearest the unit rows with VAON beside them, and only static nets beside it
# in the push channel.
UNIT_ORDER = ["PBIAS", "VAON", "sense", "hyst", "hyst_1", "hyst_2", "hyst_3", "hyst_4", "hyst_5", "hyst_6", "hyst_7"]
# Between the push and pull rows OUT2 takes the track nearest each row, so its
# risers are short, with an empty track beyond it. Every fF on OUT2 costs about
# 1.8 ns of delay at ss_cold.
PULL_ORDER = ["OUT2", "VSS", "sense", "pd_n", "PD", "VLOW", "vlow_n", "GATE_NB", "DET"]
PUSH_ORDER = ["OUT2", "VAON", "PBIAS", "GATE_PA", "sense", "VLOW", "pd_n", "PD", "vlow_n", "DET"]
PORTS = ["VAON", "VSS", "PD", "GATE_PA", "GATE_NB", "PBIAS", "VLOW", "DET"]


def isolate(channel, net):
    """Leave an empty track between net, nearest the row, and the rest of the channel."""
    channel.height += TRACK_PITCH
    for other in channel.tracks:
        if (other == net) == (channel.direction == -1):
            channel.tracks[other] = snap(channel.tracks[other] + TRACK_PITCH)


def draw(path):
    pull, hyst_switch = pull_row()
    push = push_row()
    upper, lower = unit_rows()
    rows = {"pull": pull + hyst_switch, "push": push, "upper": upper, "lower": lower}
    shapes = Shapes()
    add = shapes.add
    channels = []

    def place_row(name, low):
        return level(rows[name], low)

    def channel(name, direction, low, order=ORDER):
        one = Channel(rows[name], direction, order)
        one.place(low)
        if order[0] == "OUT2":
            isolate(one, "OUT2")
        channels.append(one)
        return low + one.height

    # bottom to top: the comparator sits above the pull row
    ring_bottom = 0.0
    y = RING_W + 1.2
    y = channel("lower", -1, y, UNIT_ORDER)
    y = place_row("lower", y + 0.3)
    y = channel("lower", 1, y, UNIT_ORDER)
    y = channel("upper", -1, y + 0.3, UNIT_ORDER)
    y = place_row("upper", y + 0.3)
    y = channel("upper", 1, y, UNIT_ORDER)
    y = channel("push", -1, y + 0.3)
    vaon_top = y
    y = place_row("push", y + 0.3)
    push_top = max(one.active()[3] for one in push)
    y = channel("push", 1, max(y, push_top + MIRROR_WELL + 0.2), PUSH_ORDER)
    y = channel("pull", -1, y + 0.3, PULL_ORDER)
    y = place_row("pull", y + 0.3)
    y = channel("pull", 1, y)
    ring_top = y + 1.0

    # VAON well over the three PMOS rows, the ratioed devices two microns inside it
    vaon_rows = push + upper + lower
    well = (min(one.active()[0] for one in vaon_rows) - MIRROR_WELL,
            min(one.active()[1] for one in lower) - MIRROR_WELL,
            max(one.active()[2] for one in vaon_rows) + MIRROR_WELL,
            push_top + MIRROR_WELL)
    hyst_well = (min(one.active()[0] for one in hyst_switch) - MV_WELL,
                 min(one.active()[1] for one in hyst_switch) - MV_WELL,
                 max(one.active()[2] for one in hyst_switch) + MV_WELL,
                 max(one.active()[3] for one in hyst_switch) + MV_WELL)
    assert hyst_well[1] - well[3] >= MV_WELL_SPACE, "hysteresis well too close to the VAON well"
    add(NWELL, *well)
    add(NWELL, *hyst_well)

    everything = [one for placed in rows.values() for one in placed]
    left = min(min(one.active()[0] for one in everything), well[0]) - 1.5
    right = max(max(one.active()[2] for one in everything), well[2]) + 1.5
    add(HVI, left + 0.6, ring_bottom + RING_W + 0.6, right - 0.6, ring_top - 0.6)
    outer = (left - RING_W, ring_bottom, right + RING_W, ring_top + RING_W)
    ring(add, outer)
    ring_x = (left - RING_W / 2, right + RING_W / 2)
    strap_x = straps(channels, ORDER)

    place(add, everything)
    wire(add, channels, strap_x, ring_x)
    labels = channel_labels(channels, PORTS, {"VSS": (MET1, 0, ring_bottom + RING_W / 2)})
    write(path, "slodrop_stage2", shapes, labels)


if __name__ == "__main__":
    draw(sys.argv[1])
