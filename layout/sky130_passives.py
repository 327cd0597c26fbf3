"""SKY130 passives for the slodrop block scripts: the res_high_po piece and the MIM capacitor unit."""
from sky130_units import LI, LICON, MCON, MET1, MET3, NPC, POLY, PSDM

RPM, POLY_RES = (86, 20), (66, 13)
VIA3, MET4, CAPM = (70, 44), (71, 20), (89, 44)

# res_high_po at w = 0.69, as the kit's generator draws it, um
RES_W = 0.69
HEAD = 2.08           # poly past the body at each end
SLOT = 2.0            # the head's licon slot, 0.19 wide, starting at the body
PAD_W = 0.59          # metal1 on a head
RPM_MARGIN = 0.2      # rpm and psdm past the poly's ends
RPM_SIDE = 0.29       # and beside it, for the 1.27 um minimum width of rpm
NPC_MARGIN = 0.095
RES_SPACE = 0.51      # poly between neighbouring pieces, above the 0.21 rule


def resistor(add, x, y, length):
    """One piece centred on x with its body from y to y + length.

    The implant and marker layers are left to res_implants, so that a row of pieces shares them.
    Returns the metal1 pads of the two heads as (x1, y1, x2, y2), lower head first.
    """
    half = RES_W / 2
    top = y + length
    add(POLY, x - half, y - HEAD, x + half, top + HEAD)
    add(POLY_RES, x - half, y, x + half, top)
    pads = []
    for low, high in ((y - SLOT, y), (top, top + SLOT)):
        add(LICON, x - 0.095, low, x + 0.095, high)
        add(LI, x - half, low - 0.08, x + half, high + 0.08)
        for row in range(6):
            cy = low + 0.01 + row * 0.36
            for cx in (x - 0.265, x + 0.095):
                add(MCON, cx, cy, cx + 0.17, cy + 0.17)
        pad = (x - PAD_W / 2, low - 0.055, x + PAD_W / 2, high + 0.055)
        add(MET1, *pad)
        pads.append(pad)
    return pads


def res_implants(add, x1, x2, y, length):
    """rpm, psdm and npc over a row of pieces whose centres run from x1 to x2, bodies from y to y + length."""
    half = RES_W / 2
    low, high = y - HEAD, y + length + HEAD
    for layer in (RPM, PSDM):
        add(layer, x1 - half - RPM_SIDE, low - RPM_MARGIN, x2 + half + RPM_SIDE, high + RPM_MARGIN)
    add(NPC, x1 - half - NPC_MARGIN, low - NPC_MARGIN, x2 + half + NPC_MARGIN, high + NPC_MARGIN)


def res_extent(length):
    """Height of a piece's implants below its body and above it."""
    return HEAD + RPM_MARGIN, length + HEAD + RPM_MARGIN


# cap_mim_m3_1
PLATE_MARGIN = 0.2    # metal3 plate past capm
VIA3_MARGIN = 0.3
TOP_INSET = 0.195     # metal4 inside capm


def mim(add, x, y, w, l):
    """One cap_mim_m3_1 with capm from (x, y) to (x + w, y + l).

    The first terminal (capm, contacted to metal4) and the second, the metal3 plate, are returned
    as boxes: (metal4, metal3). Metal3 that joins the plate must keep 1.2 um from any other plate.
    """
    add(CAPM, x, y, x + w, y + l)
    plate = (x - PLATE_MARGIN, y - PLATE_MARGIN, x + w + PLATE_MARGIN, y + l + PLATE_MARGIN)
    add(MET3, *plate)
    count_x = int((w - 2 * VIA3_MARGIN - 0.2) / 0.4 + 1e-6) + 1
    count_y = int((l - 2 * VIA3_MARGIN - 0.2) / 0.4 + 1e-6) + 1
    x0 = x + (w - (count_x - 1) * 0.4 - 0.2) / 2
    y0 = y + (l - (count_y - 1) * 0.4 - 0.2) / 2
    for i in range(count_x):
        for j in range(count_y):
            vx, vy = round((x0 + 0.4 * i) * 200) / 200, round((y0 + 0.4 * j) * 200) / 200
            add(VIA3, vx, vy, vx + 0.2, vy + 0.2)
    plate_top = (x + TOP_INSET, y + TOP_INSET, x + w - TOP_INSET, y + l - TOP_INSET)
    add(MET4, *plate_top)
    return plate_top, plate
