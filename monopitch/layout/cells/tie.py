"""Tie cell, HI and LO."""

from monopitch.layout import pcells
from monopitch.layout import template as tp
from monopitch.layout.cell import Canvas

SITES = 3
HALF_LICON = pcells.LICON // 2
HALF_LI = 85
HALF_PAD = 135

# Both devices are at the kit's narrowest finger, because they only hold gates.
WIDTH = 420
END = pcells.LICON_TO_GATE + pcells.LICON + pcells.DIFF_ENCLOSE
CONTACT = pcells.GATE_HALF + pcells.LICON_TO_GATE + HALF_LICON

# The nfet stands at the left side and the pfet at the right, each 0.135 um from its side (diff/tap.3).
# Their gates are 0.43 um apart, so each gate contact sits 0.025 um outward of its gate to keep poly.2
# between the two contacts of the pad row.
SIDE = 135
N_GATE = SIDE + END + pcells.GATE_HALF
P_GATE = SITES * tp.SITE_WIDTH - SIDE - END - pcells.GATE_HALF
PAD_SHIFT = 25
N_PAD = N_GATE - PAD_SHIFT
P_PAD = P_GATE + PAD_SHIFT

# li1 heights
N_LI = (265, 595)
P_LI = (1785, 2115)
PAD_LI = (865, 1195)

# HI's pin runs on the left track from the landing of met1 track 0.85 to the p contacts, and LO's pin
# on the right track from the n contacts to the landing of track 1.53; each keeps li.3 to the supply
# contacts below or above it.
HI_TRACK, LO_TRACK = tp.vertical_track(0), tp.vertical_track(2)
HI_PIN = (765, P_LI[1])
LO_PIN = (N_LI[0], 1615)


def draw():
    canvas = Canvas("tie", sites=SITES)
    canvas.row_template()

    # Draw the nfet (gate HI, drain LO) and the pfet (gate LO, drain HI), each gate stretched to its contact.
    n_left = N_GATE - pcells.GATE_HALF - END
    p_left = P_GATE - pcells.GATE_HALF - END
    n_top = tp.NDIFF_BOTTOM + WIDTH
    p_bottom = tp.PDIFF_TOP - WIDTH
    canvas.place("nfet", n_left, tp.NDIFF_BOTTOM, w=WIDTH / 1000, l=0.15, poly_above=(PAD_LI[1] - n_top) / 1000)
    canvas.place("pfet", p_left, p_bottom, w=WIDTH / 1000, l=0.15, poly_below=(p_bottom - PAD_LI[0]) / 1000)
    n_source, n_drain = N_GATE - CONTACT, N_GATE + CONTACT
    p_drain, p_source = P_GATE - CONTACT, P_GATE + CONTACT

    # gate contacts in the row between the diffusions
    canvas.rect("npc", 0, tp.NPC_BOTTOM, canvas.width, tp.NPC_TOP)
    for x in (N_PAD, P_PAD):
        canvas.rect("poly", x - HALF_PAD, PAD_LI[0], x + HALF_PAD, PAD_LI[1])
        canvas.rect("licon", x - HALF_LICON, tp.POLY_CONTACT_BOTTOM, x + HALF_LICON, tp.POLY_CONTACT_TOP)

    # sources to the rails
    canvas.rect("li1", n_source - HALF_LI, 0, n_source + HALF_LI, N_LI[1])
    canvas.rect("li1", p_source - HALF_LI, P_LI[0], p_source + HALF_LI, tp.ROW_HEIGHT)

    # Join LO from the nfet's drain along the n contacts to the pfet's gate contact and its pin.
    canvas.rect("li1", n_drain - HALF_LI, N_LI[0], LO_TRACK + HALF_LI, N_LI[1])
    canvas.rect("li1", P_PAD - HALF_LI, N_LI[0], LO_TRACK + HALF_LI, PAD_LI[1])
    canvas.pin("LO", "li1", LO_TRACK - HALF_LI, LO_PIN[0], LO_TRACK + HALF_LI, LO_PIN[1])

    # Join HI from the pfet's drain along the p contacts to the nfet's gate contact and its pin.
    canvas.rect("li1", HI_TRACK - HALF_LI, P_LI[0], p_drain + HALF_LI, P_LI[1])
    canvas.rect("li1", HI_TRACK - HALF_LI, HI_PIN[0], N_PAD + HALF_LI, P_LI[1])
    canvas.pin("HI", "li1", HI_TRACK - HALF_LI, HI_PIN[0], HI_TRACK + HALF_LI, HI_PIN[1])
    return canvas
