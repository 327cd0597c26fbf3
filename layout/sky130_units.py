"""SKY130 drawing primitives shared by the slodrop block scripts: layers, rules and the unit transistor."""
from collections import defaultdict

import klayout.db as db

# GDS layers
NWELL, DNWELL, DIFF, TAP = (64, 20), (64, 18), (65, 20), (65, 44)
POLY, LICON, NPC, NSDM, PSDM, HVI = (66, 20), (66, 44), (95, 20), (93, 44), (94, 20), (75, 20)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}


# Drawing rules used below, um
CUT = 0.17            # licon and mcon
SD = 0.29             # contacted source or drain strip
TAP_W, TAP_GAP = 0.29, 0.4
STRIP = 0.26          # metal1 on a strip, and every riser
BAR_GAP, BAR_H, ENDCAP = 0.155, 0.33, 0.13
TRACK_W, TRACK_PITCH, TRACK_MARGIN = 0.3, 0.6, 0.45
STRAP_W, STRAP_PITCH = 0.4, 0.8
LV_WELL, MV_WELL = 0.2, 0.35          # n-well around diffusion
LV_WELL_SPACE, MV_WELL_SPACE = 1.27, 2.0
ROW_GAP = 0.7                         # between units that share a well or the substrate
HOLE_MARGIN, HOLE_SPACE, DEEP_ENCLOSURE, DEEP_RING = 0.6, 1.2, 1.1, 0.45
DEEP_TO_WELL = 4.5
GUARD_GAP = 0.63
RING_W = 0.5


def snap(value):
    return round(value * 200) / 200


def cuts(low, high, margin, pitch):
    """Lower edges of a row of cuts centred in [low, high]."""
    count = max(1, int((high - low - 2 * margin - CUT) / pitch + 1e-6) + 1)
    start = snap(low + (high - low - (count - 1) * pitch - CUT) / 2)
    return [snap(start + n * pitch) for n in range(count)]


class Shapes:
    def __init__(self):
        self.boxes = []

    def add(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def strip(shapes, x, low, high, margin, up):
    """Contacts on a vertical strip of diffusion, with metal1 at the end it leaves by; returns that end.

    li alone runs along the strip. Metal1 along it would couple each drain to its gate and source.
    """
    licons = cuts(low, high, margin, 0.34)
    for y in licons:
        shapes.add(LICON, x - CUT / 2, y, x + CUT / 2, y + CUT)
    shapes.add(LI, x - CUT / 2, licons[0] - 0.1, x + CUT / 2, licons[-1] + CUT + 0.1)
    mcons = cuts(licons[0], licons[-1] + CUT, 0, 0.36)
    mcons = mcons[-2:] if up else mcons[:2]
    for y in mcons:
        shapes.add(MCON, x - CUT / 2, y, x + CUT / 2, y + CUT)
    shapes.add(MET1, x - STRIP / 2, mcons[0] - 0.06, x + STRIP / 2, mcons[-1] + CUT + 0.06)
    return mcons[-1] + CUT + 0.06 if up else mcons[0] - 0.06


class Unit:
    """One transistor of several fingers, with an optional body tap on its left.

    Sources and the tap leave upwards, drains downwards, the gate on the side given.
    A tied unit (a dummy) takes every pin upwards.
    """

    def __init__(self, kind, w, l, fingers, gate_up, tied=False, own_well=False, tap=True, well_margin=None):
        self.kind, self.w, self.l, self.fingers = kind, w, l, fingers
        self.shapes, self.pins = Shapes(), []
        s = self.shapes
        width = fingers * l + (fingers + 1) * SD
        self.width = width
        tap_x = -TAP_GAP - TAP_W / 2
        left = tap_x - TAP_W / 2 if tap else 0
        diff_implant, tap_implant = (PSDM, NSDM) if kind.endswith("pfet") else (NSDM, PSDM)
        s.add(DIFF, 0, 0, width, w)
        s.add(diff_implant, -0.2 if tap else -0.125, -0.125, width + 0.125, w + 0.125)
        if tap:
            s.add(TAP, tap_x - TAP_W / 2, 0, tap_x + TAP_W / 2, w)
            s.add(tap_implant, tap_x - TAP_W / 2 - 0.125, -0.125, -0.2, w + 0.125)
        if own_well:
            margin = well_margin or (LV_WELL if kind == "pfet" else MV_WELL)
            s.add(NWELL, left - margin, -margin, width + margin, w + margin)
        self.active = (left, 0, width, w)

        # source and drain strips, then the tap
        centres = [SD / 2 + k * (l + SD) for k in range(fingers + 1)]
        for k, x in enumerate(centres):
            role = "D" if k % 2 else "S"
            up = role == "S" or tied
            self.pins.append((role, x, strip(s, x, 0, w, 0.065, up), 1 if up else -1))
        if tap:
            self.pins.append(("B", tap_x, strip(s, tap_x, 0, w, 0.125, True), 1))

        # gate fingers joined by a contacted bar; its riser sits over a strip that leaves the other way
        bar = w + BAR_GAP if gate_up else -BAR_GAP - BAR_H
        for k in range(fingers):
            x = SD + k * (l + SD)
            s.add(POLY, x, -ENDCAP if gate_up else bar, x + l, bar + BAR_H if gate_up else w + ENDCAP)
        s.add(POLY, SD, bar, width - SD, bar + BAR_H)
        ly = bar + 0.08
        xs = cuts(SD, width - SD, 0.05, 0.34)
        for x in xs:
            s.add(LICON, x, ly, x + CUT, ly + CUT)
        s.add(NPC, xs[0] - 0.1, ly - 0.1, xs[-1] + CUT + 0.1, ly + CUT + 0.1)
        odd = [x for k, x in enumerate(centres) if (k % 2 == 1) == gate_up]
        gx = min(odd, key=lambda x: abs(x - width / 2))
        s.add(LI, min(xs[0] - 0.08, gx - CUT / 2), ly, max(xs[-1] + CUT + 0.08, gx + CUT / 2), ly + CUT)
        s.add(MCON, gx - CUT / 2, ly, gx + CUT / 2, ly + CUT)
        s.add(MET1, gx - STRIP / 2, ly - 0.06, gx + STRIP / 2, ly + CUT + 0.06)
        if tied and gate_up:
            s.add(MET1, gx - STRIP / 2, 0, gx + STRIP / 2, ly)
        self.pins.append(("G", gx, ly + CUT + 0.06 if gate_up else ly - 0.06, 1 if gate_up else -1))

        boxes = self.shapes.boxes
        self.low = min(b[2] for b in boxes)
        self.high = max(b[4] for b in boxes)


class Placed:
    def __init__(self, unit, nets, x, flip):
        self.unit, self.nets, self.x, self.flip = unit, nets, x, flip
        self.y = 0

    def map(self, x, y):
        return self.x + x, self.y + (-y if self.flip else y)

    @property
    def low(self):
        return self.y + (-self.unit.high if self.flip else self.unit.low)

    @property
    def high(self):
        return self.y + (-self.unit.low if self.flip else self.unit.high)

    def active(self):
        x1, y1, x2, y2 = self.unit.active
        (a, b), (c, d) = self.map(x1, y1), self.map(x2, y2)
        return min(a, c), min(b, d), max(a, c), max(b, d)

    def pins(self):
        for role, x, y, direction in self.unit.pins:
            gx, gy = self.map(x, y)
            yield self.nets[role], gx, gy, -direction if self.flip else direction


def row(entries, gap, flip):
    """Units side by side, centred on x = 0. entries: (unit, {role: net})."""
    placed, x = [], 0
    for unit, nets in entries:
        left = unit.active[0]
        placed.append(Placed(unit, nets, x - left, flip))
        x += unit.width - left + gap
    shift = snap((x - gap) / 2)
    for one in placed:
        one.x = snap(one.x - shift)
    return placed


class Channel:
    """Horizontal metal2 tracks, one a net, fed by metal1 risers from one row."""

    def __init__(self, placed, direction, order):
        self.placed, self.direction = placed, direction
        found = {net for net, _, _ in self.risers}
        self.nets = [net for net in order if net in found]
        self.height = 2 * TRACK_MARGIN + (len(self.nets) - 1) * TRACK_PITCH
        self.tracks = {}

    @property
    def risers(self):
        return [(net, x, y) for one in self.placed for net, x, y, d in one.pins() if d == self.direction]

    def place(self, low):
        """Tracks from low upwards, the first nearest to its row."""
        names = self.nets if self.direction == 1 else self.nets[::-1]
        self.tracks = {net: snap(low + TRACK_MARGIN + n * TRACK_PITCH) for n, net in enumerate(names)}


class Rail:
    """A tap row under metal1, which a strap reaches through a via stack."""

    def __init__(self, net, y):
        self.tracks, self.risers = {net: y}, []


def straps(channels, order):
    """A metal3 strap for each net with tracks in several channels, placed at its middle riser.

    Straps whose spans overlap keep a pitch apart, so a strap may move off its riser.
    """
    tracks, risers = defaultdict(list), defaultdict(list)
    for one in channels:
        for net, track in one.tracks.items():
            tracks[net].append(track)
        for net, x, _ in one.risers:
            risers[net].append(x)
    taken, result = [], {}
    for net in order:
        if net == "VSS" or len(tracks[net]) < 2:
            continue
        low, high = min(tracks[net]) - 0.5, max(tracks[net]) + 0.5
        xs = sorted(risers[net])
        middle = xs[len(xs) // 2]
        for step in range(100):
            x = snap(middle + (step + 1) // 2 * STRAP_PITCH * (1 if step % 2 else -1))
            if all(abs(x - other) >= STRAP_PITCH or high < below or low > above for other, below, above in taken):
                break
        else:
            raise ValueError(f"no room for the {net} strap")
        taken.append((x, low, high))
        result[net] = x
    return result


def nm(value):
    return int(round(value * 200)) * 5


def box(x1, y1, x2, y2):
    return db.Box(nm(x1), nm(y1), nm(x2), nm(y2))


def contact_row(add, x1, y1, x2, y2, metal=True):
    """licon, li, mcon and metal1 along a horizontal tap."""
    for x in cuts(x1, x2, 0.125, 0.34):
        add(LICON, x, (y1 + y2 - CUT) / 2, x + CUT, (y1 + y2 + CUT) / 2)
    add(LI, x1, (y1 + y2 - CUT) / 2, x2, (y1 + y2 + CUT) / 2)
    if not metal:
        return
    for x in cuts(x1, x2, 0.1, 0.36):
        add(MCON, x, (y1 + y2 - CUT) / 2, x + CUT, (y1 + y2 + CUT) / 2)
    add(MET1, x1, y1 - 0.05, x2, y2 + 0.05)


def contact_column(add, x1, y1, x2, y2):
    for y in cuts(y1, y2, 0.125, 0.34):
        add(LICON, (x1 + x2 - CUT) / 2, y, (x1 + x2 + CUT) / 2, y + CUT)
    add(LI, (x1 + x2 - CUT) / 2, y1, (x1 + x2 + CUT) / 2, y2)
    for y in cuts(y1, y2, 0.1, 0.36):
        add(MCON, (x1 + x2 - CUT) / 2, y, (x1 + x2 + CUT) / 2, y + CUT)
    add(MET1, x1 - 0.05, y1, x2 + 0.05, y2)


def ring(add, outer):
    """Substrate taps on VSS around the block, metal1 on top."""
    x1, y1, x2, y2 = outer
    t = RING_W - 0.1
    sides = [(x1 + 0.05, y1 + 0.05, x2 - 0.05, y1 + 0.05 + t), (x1 + 0.05, y2 - 0.05 - t, x2 - 0.05, y2 - 0.05),
             (x1 + 0.05, y1 + 0.05, x1 + 0.05 + t, y2 - 0.05), (x2 - 0.05 - t, y1 + 0.05, x2 - 0.05, y2 - 0.05)]
    for a, b, c, d in sides:
        add(TAP, a, b, c, d)
        add(PSDM, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    for a, b, c, d in sides[:2]:
        contact_row(add, a + t + 0.3, b, c - t - 0.3, d)
    for a, b, c, d in sides[2:]:
        contact_column(add, a, b + t + 0.3, c, d - t - 0.3)
    for a, b, c, d in sides:
        add(MET1, a, b, c, d)


def place(add, placed):
    """Every unit's shapes where it is placed."""
    for one in placed:
        for layer, x1, y1, x2, y2 in one.unit.shapes.boxes:
            (a, b), (c, d) = one.map(x1, y1), one.map(x2, y2)
            add(layer, a, b, c, d)


def riser(add, x, y, track):
    """Metal1 from a pin at (x, y) to its track, and the via onto it."""
    end = track + 0.16 if track > y else track - 0.16
    add(MET1, x - STRIP / 2, y, x + STRIP / 2, end)
    add(VIA1, x - 0.075, track - 0.075, x + 0.075, track + 0.075)


def track(add, net, y, xs, strap_x, ring_x):
    """A metal2 track over xs, on to the net's strap, and for VSS to both sides of the ring."""
    if net in strap_x:
        xs = xs + [strap_x[net]]
        add(VIA2, strap_x[net] - 0.1, y - 0.1, strap_x[net] + 0.1, y + 0.1)
    if net == "VSS":
        xs = xs + list(ring_x)
        for x in ring_x:
            add(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    add(MET2, min(xs) - 0.3, y - TRACK_W / 2, max(xs) + 0.3, y + TRACK_W / 2)


def strap_spans(channels, strap_x):
    """Each strap's x and the lowest and highest track that it joins."""
    for net, x in strap_x.items():
        tracks = [one.tracks[net] for one in channels if net in one.tracks]
        yield net, x, min(tracks) - 0.2, max(tracks) + 0.2


def wire(add, channels, strap_x, ring_x, edges=()):
    """Risers, tracks and metal3 straps. A Rail's track takes a via down at its strap; edges are reached by straps only."""
    for one in channels:
        reach = defaultdict(list)
        for net, x, y in one.risers:
            riser(add, x, y, one.tracks[net])
            reach[net].append(x)
        for net, y in one.tracks.items():
            track(add, net, y, reach[net], strap_x, ring_x)
            if isinstance(one, Rail):
                add(VIA1, strap_x[net] - 0.075, y - 0.075, strap_x[net] + 0.075, y + 0.075)
    for net, x, low, high in strap_spans(list(channels) + list(edges), strap_x):
        add(MET3, x - STRAP_W / 2, low, x + STRAP_W / 2, high)


def channel_labels(channels, ports, labels):
    """A label for each port not labelled yet, on its first track at its first riser."""
    for one in channels:
        for net, y in one.tracks.items():
            if net in ports and net not in labels:
                labels[net] = (MET2, next(x for n, x, _ in one.risers if n == net), y)
    return labels


def write(path, name, shapes, labels, regions=None):
    """The shapes merged layer by layer, extra regions added, and port labels, as one cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    merged = defaultdict(db.Region)
    for layer, x1, y1, x2, y2 in shapes.boxes:
        merged[layer].insert(box(x1, y1, x2, y2))
    for layer, region in (regions or {}).items():
        merged[layer] += region
    for layer, region in merged.items():
        top.shapes(layout.layer(*layer)).insert(region.merged())
    for net, (layer, x, y) in labels.items():
        top.shapes(layout.layer(*TEXT[layer])).insert(db.Text(net, db.Trans(nm(x), nm(y))))
    layout.write(path)
    bbox = top.dbbox()
    print(f"{name}: {bbox.width():.2f} x {bbox.height():.2f} um, {bbox.area():.0f} um2")


def level(placed, low):
    """A row's units at one height, its lowest shape at low; returns the row's highest point."""
    base = snap(low - min(one.low - one.y for one in placed))
    for one in placed:
        one.y = base
    return max(one.high for one in placed)


def guard_ring(add, x1, y1, x2, y2, implant):
    """A tap ring of TAP_W, li only along its top and bottom so that risers can cross them; returns its sides."""
    sides = [(x1, y1, x2, y1 + TAP_W), (x1, y2 - TAP_W, x2, y2), (x1, y1, x1 + TAP_W, y2), (x2 - TAP_W, y1, x2, y2)]
    for a, b, c, d in sides:
        add(TAP, a, b, c, d)
        add(implant, a - 0.125, b - 0.125, c + 0.125, d + 0.125)
    for a, b, c, d in sides[:2]:
        contact_row(add, a + TAP_W + 0.2, b, c - TAP_W - 0.2, d, metal=False)
    for a, b, c, d in sides[2:]:
        contact_column(add, a, b, c, d)
    return sides
