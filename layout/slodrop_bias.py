"""Slodrop bias generator on klayout.db: python3 layout/slodrop_bias.py OUT.gds"""
import sys

from sky130_passives import MET4, RES_SPACE, RES_W, VIA3, mim, res_extent, res_implants, resistor
from sky130_units import (HVI, MET1, MET2, MET3, NWELL, RING_W, ROW_GAP, STRAP_PITCH, STRAP_W, STRIP, TRACK_MARGIN,
                          TRACK_W, VIA1, VIA2, Channel, Shapes, Unit, level, place, ring, row, snap, strap_spans,
                          straps, wire, write)

# Device sizes in um, as in spice/slodrop_bias.spice
PIECES, PIECE_L = 32, 18.70      # XRs1-32
MIM_SIDE = 4                     # XCsense XCsloop
LOOP_W, LOOP_L = 2, 4            # XMp1 XMp2 XMpna XMpnb
PAIR_W, PAIR_L = 1, 4            # XMn1 XMn2a-d
NUNIT_W, NUNIT_L = 2, 8          # XMnn XMno1-4 XMnb XMnc
PUNIT_W, PUNIT_L = 4, 8          # XMpo1-4 XMs

MIRROR_WELL = 2.0                # n-well beyond the ratioed PMOS
WELL_TO_NDIFF = 1.0
PLATE_SPACE = 1.6                # capm to unrelated metal3, above Magic's 1.34
RES_INDENT = 0.6                 # keeps the first piece's poly clear of the ring's tap (poly.9, 0.48)
TRACK_PITCH = 0.9                # wider than the shared 0.6, for less coupling between tracks
TOP_PLATE_W = 0.6                # metal4 from a capacitor to its strap


def nets(d, g, s, b=None):
    return {"D": d, "G": g, "S": s, "B": b or s}


def unit(kind, w, l, gate_up=False, **options):
    return Unit(kind, w, l, 1, gate_up, **options)


N_DUMMY = nets("VSS", "VSS", "VSS")
P_DUMMY = nets("VAON", "VAON", "VAON")


def pair_row():
    """Mn1 against Mn2a-d, 2 2 1 2 2, with a dummy at each end."""
    pair = unit("mvnfet", PAIR_W, PAIR_L)
    dummy = unit("mvnfet", PAIR_W, PAIR_L, tied=True)
    copy = nets("pbl", "nbl", "src", "VSS")
    return row([(dummy, N_DUMMY), (pair, copy), (pair, copy), (pair, nets("nbl", "nbl", "VSS")), (pair, copy),
                (pair, copy), (dummy, N_DUMMY)], ROW_GAP, True)


def detector_row():
    """Loop detector and the small NMOS of the kick and clamps."""
    long = unit("mvnfet", 0.42, 20)
    mid = unit("mvnfet", 0.42, 4)
    short = unit("mvnfet", 0.42, 0.5)
    return row([(long, nets("nla", "nbl", "nlb", "VSS")), (long, nets("nlb", "nbl", "VSS")),
                (short, nets("sloop", "sloopb", "nla", "VSS")), (mid, nets("sloop", "pbl", "dl", "VSS")),
                (mid, nets("dl", "dl", "nbl", "VSS")), (short, nets("sloop", "PD", "VSS")),
                (mid, nets("sloopb", "sloop", "VSS")), (short, nets("nbl", "PD", "VSS")),
                (short, nets("pdb", "PD", "VSS"))], ROW_GAP, False)


def output_row():
    """Output detector, boost, BIAS_OK buffer and the NBIAS clamp."""
    nunit = unit("mvnfet", NUNIT_W, NUNIT_L)
    mid = unit("mvnfet", 0.42, 4)
    short = unit("mvnfet", 0.42, 0.5)
    wide = unit("mvnfet", 1, 0.5)
    boost = unit("mvnfet", 4, 1)
    return row([(nunit, nets("na", "NBIAS", "nb", "VSS")), (nunit, nets("nb", "NBIAS", "VSS")),
                (short, nets("sense", "boost", "na", "VSS")), (mid, nets("sense", "PBIAS", "dd", "VSS")),
                (mid, nets("dd", "dd", "NBIAS", "VSS")), (short, nets("sense", "PD", "VSS")),
                (wide, nets("PBIAS", "boost", "b1", "VSS")), (boost, nets("b1", "NBIAS", "VSS")),
                (mid, nets("boost", "sense", "VSS")), (wide, nets("BIAS_OK", "boost", "VSS")),
                (wide, nets("NBIAS", "PD", "VSS"))], ROW_GAP, True)


def nunit_row():
    """The NBIAS diode between the four PBIAS sinks."""
    nunit = unit("mvnfet", NUNIT_W, NUNIT_L)
    dummy = unit("mvnfet", NUNIT_W, NUNIT_L, tied=True)
    sink = nets("PBIAS", "NBIAS", "VSS")
    return row([(dummy, N_DUMMY), (nunit, sink), (nunit, sink), (nunit, nets("NBIAS", "NBIAS", "VSS")),
                (nunit, sink), (nunit, sink), (dummy, N_DUMMY)], ROW_GAP, False)


def loop_row():
    """Loop mirror with its NBIAS copies outside, then the loop detector's source."""
    loop = unit("mvpfet", LOOP_W, LOOP_L)
    dummy = unit("mvpfet", LOOP_W, LOOP_L, tied=True)
    source = unit("mvpfet", 2, 4)
    copy = nets("NBIAS", "pbl", "VAON")
    return row([(dummy, P_DUMMY), (loop, copy), (loop, nets("nbl", "pbl", "VAON")),
                (loop, nets("pbl", "pbl", "VAON")), (loop, copy), (dummy, P_DUMMY),
                (source, nets("sloop", "pbl", "VAON"))], ROW_GAP, True)


def punit_row():
    """PBIAS diode units either side of the output detector's unit, as the other blocks' PBIAS copies."""
    punit = unit("mvpfet", PUNIT_W, PUNIT_L)
    dummy = unit("mvpfet", PUNIT_W, PUNIT_L, tied=True)
    diode = nets("PBIAS", "PBIAS", "VAON")
    return row([(dummy, P_DUMMY), (punit, diode), (punit, diode), (punit, nets("sense", "PBIAS", "VAON")),
                (punit, diode), (punit, diode), (dummy, P_DUMMY)], ROW_GAP, False)


def kick_row():
    """Start-up kick, inverters and clamps on VAON."""
    kick = unit("mvpfet", 0.42, 1)
    kick_loop = unit("mvpfet", 0.42, 4)
    kick_nbias = unit("mvpfet", 0.42, 20)
    small = unit("mvpfet", 1, 0.5)
    wide = unit("mvpfet", 2, 0.5)
    return row([(kick_nbias, nets("NBIAS", "sloop", "k1", "VAON")), (kick_loop, nets("nbl", "sloop", "k1", "VAON")),
                (kick, nets("k1", "PD", "VAON")), (small, nets("pdb", "PD", "VAON")),
                (wide, nets("sloopb", "sloop", "VAON")), (wide, nets("boost", "sense", "VAON")),
                (small, nets("BIAS_OK", "boost", "VAON")), (small, nets("PBIAS", "pdb", "VAON")),
                (small, nets("pbl", "pdb", "VAON"))], ROW_GAP, True)


# The static bias nets sit together between the supplies, the switching nets beyond VAON.
ORDER = ["VSS", "NBIAS", "nbl", "src", "pbl", "PBIAS", "VAON", "PD", "pdb", "k1", "sloop", "sloopb", "sense", "boost",
         "BIAS_OK", "b1", "na", "nb", "nla", "nlb", "dl", "dd"]
# The VAON well sits between the loop's NMOS and the output NMOS, so that every net spans adjacent rows.
STACK = [("pair", "n"), ("detector", "n"), ("loop", "p"), ("kick", "p"), ("punit", "p"), ("output", "n"),
         ("nunit", "n")]
LEFT_PORTS = ["PBIAS", "NBIAS", "BIAS_OK"]
TOP_PORTS = ["VAON", "PD"]


class Pins:
    """Riser starts of a passive, in the form that Channel reads from a placed unit."""

    def __init__(self, items):
        self.items = items

    def pins(self):
        yield from self.items


class WideChannel(Channel):
    """A channel at TRACK_PITCH."""

    def __init__(self, placed, direction, order):
        super().__init__(placed, direction, order)
        self.height = 2 * TRACK_MARGIN + (len(self.nets) - 1) * TRACK_PITCH

    def place(self, low):
        names = self.nets if self.direction == 1 else self.nets[::-1]
        self.tracks = {net: snap(low + TRACK_MARGIN + n * TRACK_PITCH) for n, net in enumerate(names)}


def resistor_band(add, left, bottom):
    """XRs1-32 in one row, folded by metal1 joints, with a dummy piece at each end tied to VSS.

    The chain runs from src on the first piece's upper head to VSS on the last one's. Returns the
    risers, the band's right edge and its top.
    """
    below, above = res_extent(PIECE_L)
    y = snap(bottom + below)
    pitch = RES_W + RES_SPACE
    xs = [snap(left + RES_INDENT + RES_W / 2 + 0.29 + k * pitch) for k in range(PIECES + 2)]
    pads = [resistor(add, x, y, PIECE_L) for x in xs]
    res_implants(add, xs[0], xs[-1], y, PIECE_L)
    for k in range(1, PIECES):
        head = 0 if k % 2 else 1
        a, b = pads[k][head], pads[k + 1][head]
        add(MET1, a[0], a[1], b[2], b[3])
    pins = [("src", xs[1], pads[1][1][3], 1), ("VSS", xs[PIECES], pads[PIECES][1][3], 1)]
    for k in (0, PIECES + 1):
        pins.append(("VSS", xs[k], pads[k][1][3], 1))
        lower = pads[k][0]
        add(MET1, xs[k] - STRIP / 2, RING_W / 2, xs[k] + STRIP / 2, lower[3])
    return Pins(pins), xs[-1] + RES_W / 2 + 0.29, y + above


def draw(path):
    rows = {"pair": pair_row(), "detector": detector_row(), "output": output_row(), "nunit": nunit_row(),
            "loop": loop_row(), "punit": punit_row(), "kick": kick_row()}
    shapes = Shapes()
    add = shapes.add
    channels = []

    everything = [one for placed in rows.values() for one in placed]
    half_width = max(max(abs(one.active()[0]), abs(one.active()[2])) for one in everything) + MIRROR_WELL
    left = -half_width

    def active(name, side):
        values = [one.active()[side] for one in rows[name]]
        return min(values) if side < 2 else max(values)

    def place_row(name, low):
        return level(rows[name], low)

    def channel(placed, direction, low):
        one = WideChannel(placed, direction, ORDER)
        one.place(low)
        channels.append(one)
        return low + one.height

    # resistor and capacitors at the bottom
    ring_bottom = 0.0
    resistors, band_right, band_top = resistor_band(add, left, RING_W + 1.0)
    y = channel([resistors], 1, band_top + 0.3)

    # transistor rows, bottom to top, with the NMOS kept clear of the VAON well
    well_low = well_high = None
    last = None
    for name, kind in STACK:
        y = channel(rows[name], -1, y + 0.3)
        low = y + 0.3
        offset = min(one.active()[1] - one.y for one in rows[name]) - min(one.low - one.y for one in rows[name])
        if kind == "p" and last == "n":
            low = max(low, nmos_top + WELL_TO_NDIFF + MIRROR_WELL - offset)
        if kind == "n" and last == "p":
            low = max(low, well_high + WELL_TO_NDIFF - offset)
        y = place_row(name, low)
        if kind == "n":
            nmos_top = active(name, 3)
        else:
            well_low = active(name, 1) - MIRROR_WELL if well_low is None else well_low
            well_high = active(name, 3) + MIRROR_WELL
        last = kind
        y = channel(rows[name], 1, y)
    top_tracks = {net: snap(y + 0.3 + TRACK_MARGIN + n * TRACK_PITCH) for n, net in enumerate(TOP_PORTS)}
    ring_top = max(top_tracks.values()) + TRACK_MARGIN + 1.0

    # VAON well over the PMOS rows, the ratioed devices two microns inside it
    pmos = [one for name, kind in STACK if kind == "p" for one in rows[name]]
    well = (min(one.active()[0] for one in pmos) - MIRROR_WELL, well_low,
            max(one.active()[2] for one in pmos) + MIRROR_WELL, well_high)
    add(NWELL, *well)

    right = max(half_width, band_right + 2.0 + 2 * MIM_SIDE + 2.4 + 0.2 + 1.0)
    add(HVI, left + 0.6, band_top + 0.6, right - 0.6, ring_top - 0.6)
    outer = (left - RING_W, ring_bottom, right + RING_W, ring_top + RING_W)
    ring(add, outer)
    ring_x = (left - RING_W / 2, right + RING_W / 2)
    strap_x = straps(channels, ORDER)

    # the capacitor whose net has the left strap goes left, so that their metal4 routes can't cross
    caps = {}
    cap_x = snap(band_right + 2.0)
    cap_y = snap(band_top - MIM_SIDE - PLATE_SPACE)
    for net in sorted(("sense", "sloop"), key=lambda net: strap_x[net]):
        caps[net] = mim(add, cap_x, cap_y, MIM_SIDE, MIM_SIDE)
        cap_x = snap(cap_x + MIM_SIDE + 2.4)
    plates = [plate for _, plate in caps.values()]
    plate = (min(p[0] for p in plates), plates[0][1], max(p[2] for p in plates), plates[0][3])
    add(MET3, *plate)

    place(add, everything)

    # Top plates reach their nets' straps on metal4, which adds little capacitance. Each runs up from its
    # capacitor to the net's lowest track and across to a via on the strap.
    routes = {}
    half = TOP_PLATE_W / 2
    for net, (top, _) in caps.items():
        assert net in strap_x, f"{net} has no strap to reach"
        x = snap((top[0] + top[2]) / 2)
        turn = min(one.tracks[net] for one in channels if net in one.tracks)
        routes[net] = [(x - half, top[1], x + half, turn + half),
                       (min(x, strap_x[net]) - half, turn - half, max(x, strap_x[net]) + half, turn + half)]
        for piece in routes[net]:
            add(MET4, *piece)
        add(VIA3, strap_x[net] - 0.1, turn - 0.1, strap_x[net] + 0.1, turn + 0.1)
    for a in routes["sloop"]:
        for b in routes["sense"]:
            apart = a[2] + 0.3 <= b[0] or b[2] + 0.3 <= a[0] or a[3] + 0.3 <= b[1] or b[3] + 0.3 <= a[1]
            assert apart, "the capacitors' metal4 routes meet"

    # plate to the VSS ring, through a via stack on the ring's bottom side
    tie = (plate[2] - 1.0, ring_bottom + 0.05, plate[2], plate[1])
    add(MET3, *tie)
    add(MET2, tie[0], tie[1], tie[2], tie[1] + 0.4)
    for x in (tie[0] + 0.2, tie[0] + 0.6):
        add(VIA2, x, tie[1] + 0.1, x + 0.2, tie[1] + 0.3)
        add(VIA1, x + 0.025, tie[1] + 0.125, x + 0.175, tie[1] + 0.275)

    wire(add, channels, strap_x, ring_x)
    for net, x, low, high in strap_spans(channels, strap_x):
        if x + STRAP_W / 2 > plate[0] - PLATE_SPACE:
            assert low > plate[3] + PLATE_SPACE, f"the {net} strap is too close to the capacitors"

    # PBIAS, NBIAS and BIAS_OK leave on the left edge, on their lowest track
    labels = {"VSS": (MET1, 0, ring_bottom + RING_W / 2)}
    for net in LEFT_PORTS:
        one = next(one for one in channels if net in one.tracks)
        track = one.tracks[net]
        xs = [x for n, x, _ in one.risers if n == net]
        add(MET2, outer[0], track - TRACK_W / 2, min(xs), track + TRACK_W / 2)
        labels[net] = (MET2, outer[0] + 0.3, track)

    # VAON and PD on tracks along the top edge, reached by their straps
    spans = {net: (low, high) for net, _, low, high in strap_spans(channels, strap_x)}
    for net, track in top_tracks.items():
        x = strap_x[net]
        reach = spans[net][1]
        for other, other_x in strap_x.items():
            low, high = spans[other]
            clear = other == net or abs(other_x - x) >= STRAP_PITCH or high < reach or low > track + 0.2
            assert clear, f"the {net} strap can't reach the top edge past {other}"
        add(MET3, x - STRAP_W / 2, reach - 0.2, x + STRAP_W / 2, track + 0.2)
        add(VIA2, x - 0.1, track - 0.1, x + 0.1, track + 0.1)
        add(MET2, outer[0] + 0.3, track - TRACK_W / 2, outer[2] - 0.3, track + TRACK_W / 2)
        labels[net] = (MET2, x, track)

    write(path, "slodrop_bias", shapes, labels)


if __name__ == "__main__":
    draw(sys.argv[1])
