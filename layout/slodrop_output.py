"""Slodrop output block on klayout.db: python3 layout/slodrop_output.py OUT.gds"""
import sys

from sky130_units import (GUARD_GAP, HVI, MET1, MET2, MET3, MV_WELL, MV_WELL_SPACE, NWELL, PSDM, RING_W, ROW_GAP,
                          TAP_W, Channel, Shapes, Unit, guard_ring, level, place, ring, row, snap, straps, wire, write)

# Device sizes in um, as in spice/slodrop_output.spice
UNIT_W, UNIT_L = 4, 8              # XRU1 XRU2, PBIAS units
TRIP_P_W, TRIP_N_W, TRIP_L = 0.42, 0.5, 20   # XVP XVN, one finger each
SINK_W, SINK_FINGERS = 4, 2        # XON5

UNIT_WELL = 2.0                    # n-well beyond the PBIAS units, as in the other blocks
CORE_WELL = 0.5                    # n-well beyond XQRP
ISLAND_GAP = 2.5                   # XQRP's active area to the next NMOS
TAP_TO_WELL = 0.6                  # guard ring to the VAON well, over the 0.43 rule
SCHMITT_GAP = 1.5                  # Schmitt NMOS to PMOS, across the edge of their well
SCHMITT_WELL = 0.5


def nets(d, g, s, b=None):
    return {"D": d, "G": g, "S": s, "B": b or s}


def unit(kind, w, l, fingers=1, **options):
    return Unit(kind, snap(w / fingers), l, fingers, gate_up=False, **options)


def shift(placed, dx):
    for one in placed:
        one.x = snap(one.x + dx)


def small(kind, w, l=0.5):
    return unit(kind, w, l)


def schmitt_row():
    """The Schmitt trigger at the top edge, its PMOS in a well of their own beside the NMOS.

    Flipped, so that DET and VLOW take the channel under the edge and DET stays a few microns long.
    """
    nmos = row([(small("mvnfet", 0.42, 1), nets("VAON", "VLOW", "schmitt_n", "VSS")),
                (small("mvnfet", 0.5), nets("VLOW", "DET", "schmitt_n", "VSS")),
                (small("mvnfet", 0.5), nets("schmitt_n", "DET", "VSS"))], ROW_GAP, True)
    pmos = row([(small("mvpfet", 2), nets("schmitt_p", "DET", "VAON")),
                (small("mvpfet", 2), nets("VLOW", "DET", "schmitt_p", "VAON")),
                (small("mvpfet", 0.42, 1), nets("VSS", "VLOW", "schmitt_p", "VAON"))], ROW_GAP, True)
    shift(pmos, nmos[-1].active()[2] + SCHMITT_GAP - pmos[0].active()[0])
    return nmos, pmos


def top_nmos():
    """Bias and power-down inverters, the level-up inverters and the RST_N pull-downs."""
    return row([(small("mvnfet", 0.42, 1), nets("no_bias", "BIAS_OK", "VSS")),
                (small("mvnfet", 0.5), nets("ready_ok", "ready_mask", "VSS")),
                (small("mvnfet", 0.5), nets("ready_hold", "ready_ok", "VSS")),
                (small("mvnfet", 0.5), nets("vcore_ok", "vcore_mask", "VSS")),
                (small("mvnfet", 0.5), nets("vcore_hold", "vcore_ok", "VSS")),
                (small("mvnfet", 2), nets("RST_N", "no_bias", "VSS")),
                (small("mvnfet", 1), nets("RST_N", "PD", "VSS")),
                (small("mvnfet", 0.5), nets("pd_n", "PD", "VSS")),
                (small("mvnfet", 1), nets("RST_N", "vcore_hold", "VSS")),
                (small("mvnfet", 1), nets("RST_N", "ready_hold", "VSS")),
                (unit("mvnfet", SINK_W, 0.5, SINK_FINGERS), nets("RST_N", "VLOW", "VSS"))], ROW_GAP, False)


def top_pmos():
    """The RST_N stack, flipped so that its drains face the NMOS above."""
    return row([(small("mvpfet", 2), nets("no_bias", "BIAS_OK", "VAON")),
                (small("mvpfet", 1), nets("ready_ok", "ready_mask", "VAON")),
                (small("mvpfet", 1), nets("ready_hold", "ready_ok", "VAON")),
                (small("mvpfet", 1), nets("pd_n", "PD", "VAON")),
                (small("mvpfet", 2), nets("rst_p1", "no_bias", "VAON")),
                (small("mvpfet", 2), nets("rst_p2", "PD", "rst_p1", "VAON")),
                (small("mvpfet", 2), nets("rst_p3", "vcore_hold", "rst_p2", "VAON")),
                (small("mvpfet", 2), nets("rst_p4", "ready_hold", "rst_p3", "VAON")),
                (small("mvpfet", 2), nets("RST_N", "VLOW", "rst_p4", "VAON"))], ROW_GAP, True)


def middle_pmos():
    """The VCORE trip pair's PMOS, the presets and the sequencer NAND's pull-ups."""
    return row([(unit("mvpfet", TRIP_P_W, TRIP_L), nets("vcore_mask", "VCORE", "VAON")),
                (small("mvpfet", 0.42), nets("vcore_mask", "pd_n", "VAON")),
                (small("mvpfet", 1), nets("vcore_ok", "vcore_mask", "VAON")),
                (small("mvpfet", 1), nets("vcore_hold", "vcore_ok", "VAON")),
                (small("mvpfet", 1), nets("seq_hold", "pd_n", "VAON")),
                (small("mvpfet", 1), nets("seq_hold", "vcore_ok", "VAON")),
                (small("mvpfet", 1), nets("seq_hold", "BIAS_OK", "VAON")),
                (small("mvpfet", 0.42), nets("ready_mask", "pd_n", "VAON"))], ROW_GAP, False)


TIED = {"D": "VAON", "G": "VAON", "S": "VAON", "B": "VAON"}


def unit_row():
    """The ready pull-ups, PBIAS units drawn as in the bias and second stage, a dummy at each end."""
    bias = unit("mvpfet", UNIT_W, UNIT_L)
    dummy = unit("mvpfet", UNIT_W, UNIT_L, tied=True)
    return row([(dummy, TIED), (bias, nets("ready_pu", "PBIAS", "VAON")),
                (bias, nets("ready_mask", "PBIAS", "ready_pu", "VAON")), (dummy, TIED)], ROW_GAP, True)


def bottom_nmos():
    """The VCORE trip pair's NMOS, the sequencer reset and the ready switch; XQRP in its own well on the left."""
    placed = row([(small("mvnfet", 1), nets("SEQ_RST_N", "seq_hold", "VSS")),
                  (small("mvnfet", 1), nets("seq_hold", "pd_n", "seq_mid", "VSS")),
                  (small("mvnfet", 1), nets("seq_mid", "vcore_ok", "seq_low", "VSS")),
                  (small("mvnfet", 1), nets("seq_low", "BIAS_OK", "VSS")),
                  (unit("mvnfet", TRIP_N_W, TRIP_L), nets("vcore_mask", "VCORE", "vcore_sw", "VSS")),
                  (small("mvnfet", 1), nets("vcore_sw", "pd_n", "VSS")),
                  (small("mvnfet", 1), nets("ready_mask", "READY", "ready_sw", "VSS")),
                  (small("mvnfet", 1), nets("ready_sw", "pd_n", "VSS"))], ROW_GAP, False)
    pull_up = row([(small("mvpfet", 1), nets("SEQ_RST_N", "seq_hold", "VCORE"))], ROW_GAP, False)
    shift(pull_up, placed[0].active()[0] - ISLAND_GAP - pull_up[0].active()[2])
    return placed, pull_up


class Moved:
    """A channel as straps() sees it, with one net's risers moved to another column."""

    def __init__(self, channel, net, x):
        self.tracks = channel.tracks
        self.risers = [(name, x if name == net else at, y) for name, at, y in channel.risers]


class Edge:
    """Port straps run to the block's edge: a track at the edge with no risers, which only straps() sees."""

    def __init__(self, names, y):
        self.tracks, self.risers = {net: y for net in names}, []


# DET, VLOW and RST_N switch in turn and in opposite directions, so static nets lie between their tracks.
# RST_N also sits between nets that stay low while VAON ramps (pd_n and the masks ramp with it).
ORDER = ["VSS", "DET", "PD", "VAON", "VLOW", "BIAS_OK", "RST_N", "vcore_ok", "ready_ok", "VCORE", "pd_n",
         "no_bias", "schmitt_p", "schmitt_n", "rst_p1", "rst_p2", "rst_p3", "rst_p4", "vcore_mask", "vcore_sw",
         "vcore_hold", "PBIAS", "ready_pu", "ready_mask", "READY", "ready_sw", "ready_hold", "seq_hold", "seq_mid",
         "seq_low", "SEQ_RST_N"]
# DET nearest the Schmitt row, clear of the VSS track that runs to the ring
SCHMITT_ORDER = ["DET", "VAON", "VLOW", "schmitt_n", "schmitt_p", "VSS"]
TOP_PORTS = ["DET", "VLOW", "PBIAS", "PD", "BIAS_OK"]
BOTTOM_PORTS = ["RST_N", "SEQ_RST_N", "READY", "VCORE"]


def draw(path):
    bottom, island = bottom_nmos()
    schmitt_n, schmitt_p = schmitt_row()
    rows = {"bottom": bottom + island, "units": unit_row(), "middle": middle_pmos(), "top_p": top_pmos(),
            "top_n": top_nmos(), "schmitt": schmitt_n + schmitt_p}

    # the RST_N stack under its pull-downs, the Schmitt trigger over XON5 and XOP5
    shift(rows["top_p"], rows["top_n"][-1].active()[2] - rows["top_p"][-1].active()[2])
    shift(rows["schmitt"], rows["top_n"][-1].active()[0] - rows["schmitt"][0].active()[0])
    shapes = Shapes()
    add = shapes.add
    channels = []

    def place_row(name, low):
        return level(rows[name], low)

    def channel(name, direction, low, order=ORDER):
        one = Channel(rows[name], direction, order)
        one.place(low)
        channels.append(one)
        return low + one.height

    def extent(placed, side):
        pick = min if side < 2 else max
        return pick(one.active()[side] for one in placed)

    # bottom to top, the second stage sits above
    ring_bottom = 0.0
    y = RING_W + 1.2
    y = channel("bottom", -1, y)
    y = place_row("bottom", y + 0.3)
    y = channel("bottom", 1, y)

    # XQRP's VCORE well and its guard ring
    core_well = (extent(island, 0) - CORE_WELL, extent(island, 1) - CORE_WELL,
                 extent(island, 2) + CORE_WELL, extent(island, 3) + CORE_WELL)
    guard = (core_well[0] - GUARD_GAP - TAP_W, core_well[1] - GUARD_GAP - TAP_W,
             core_well[2] + GUARD_GAP + TAP_W, core_well[3] + GUARD_GAP + TAP_W)

    y = channel("units", -1, y + 0.3)
    y = place_row("units", y + 0.3)
    y = channel("units", 1, y)
    y = channel("middle", -1, y + 0.3)
    y = place_row("middle", y + 0.3)
    y = channel("middle", 1, y)
    y = channel("top_p", -1, y + 0.3)
    y = place_row("top_p", y + 0.3)
    top_p_high = extent(rows["top_p"], 3)
    y = channel("top_p", 1, max(y, top_p_high + MV_WELL + 0.5))
    y = channel("top_n", -1, y + 0.3)
    y = place_row("top_n", y + 0.3)
    y = channel("top_n", 1, y)
    y = channel("schmitt", -1, y + 0.3)
    y = place_row("schmitt", y + 0.3)
    y = channel("schmitt", 1, y, SCHMITT_ORDER)
    ring_top = y + 1.0

    # one VAON well over the three PMOS rows, the PBIAS units two microns inside it
    vaon_rows = rows["units"] + rows["middle"] + rows["top_p"]
    well = (extent(vaon_rows, 0) - UNIT_WELL, extent(rows["units"], 1) - UNIT_WELL,
            extent(vaon_rows, 2) + UNIT_WELL, top_p_high + MV_WELL + 0.3)
    assert well[1] - core_well[3] >= MV_WELL_SPACE, "VCORE well too close to the VAON well"
    assert well[1] - guard[3] >= TAP_TO_WELL, "guard ring too close to the VAON well"
    assert extent(rows["top_n"], 1) - well[3] >= 0.43, "NMOS too close to the VAON well"
    assert well[1] - extent(bottom, 3) >= 0.43, "NMOS too close to the VAON well"
    schmitt_well = (extent(schmitt_p, 0) - SCHMITT_WELL, extent(schmitt_p, 1) - SCHMITT_WELL,
                    extent(schmitt_p, 2) + SCHMITT_WELL, extent(schmitt_p, 3) + SCHMITT_WELL)
    assert schmitt_well[1] - well[3] >= MV_WELL_SPACE, "Schmitt well too close to the VAON well"
    assert schmitt_well[0] - extent(schmitt_n, 2) >= 0.43, "Schmitt NMOS too close to its PMOS well"
    add(NWELL, *well)
    add(NWELL, *core_well)
    add(NWELL, *schmitt_well)

    everything = [one for placed in rows.values() for one in placed]
    left = min(extent(everything, 0), well[0], guard[0]) - 1.5
    right = max(extent(everything, 2), well[2], guard[2]) + 1.5
    add(HVI, left + 0.6, ring_bottom + RING_W + 0.6, right - 0.6, ring_top - 0.6)
    outer = (left - RING_W, ring_bottom, right + RING_W, ring_top + RING_W)
    ring(add, outer)
    ring_x = (left - RING_W / 2, right + RING_W / 2)

    # guard ring on VSS around the VCORE well, li where XQRP's risers cross it
    x1, y1, x2, y2 = guard
    guard_ring(add, x1, y1, x2, y2, PSDM)
    middle = snap((y1 + y2) / 2)
    add(MET1, ring_x[0], middle - 0.2, x1 + TAP_W, middle + 0.2)

    # straps, with the port nets run out to the top and bottom edges
    top_edge = Edge([net for net in TOP_PORTS if any(net in one.tracks for one in channels)], ring_top + RING_W - 0.2)
    bottom_edge = Edge([net for net in BOTTOM_PORTS if any(net in one.tracks for one in channels)], ring_bottom + 0.2)
    # RST_N runs down the right side. Beside the pd_n strap, which ramps with VAON, it took 4 fF of coupling
    # and rose 20 to 25 mV more during the VAON ramp of the absent bench.
    rst_x = snap(max(extent(rows[name], 2) for name in ("bottom", "units", "middle", "top_p", "top_n")) + 1.0)
    strap_x = straps([Moved(one, "RST_N", rst_x) for one in channels] + [top_edge, bottom_edge], ORDER)

    place(add, everything)
    wire(add, channels, strap_x, ring_x, [top_edge, bottom_edge])

    # port labels: VSS on the ring, VAON on a track, the rest at the edges
    labels = {"VSS": (MET1, 0, ring_bottom + RING_W / 2)}
    for net in top_edge.tracks:
        labels[net] = (MET3, strap_x[net], ring_top + RING_W - 0.3)
    for net in bottom_edge.tracks:
        labels[net] = (MET3, strap_x[net], ring_bottom + 0.3)
    vaon = next(one for one in channels if "VAON" in one.tracks)
    labels["VAON"] = (MET2, next(x for n, x, _ in vaon.risers if n == "VAON"), vaon.tracks["VAON"])
    write(path, "slodrop_output", shapes, labels)


if __name__ == "__main__":
    draw(sys.argv[1])
