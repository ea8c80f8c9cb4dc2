import klayout.db as db

from kumo.floorplan import ENDCAP, FILL, HEADER, HEADER_FINGER_UM, HEADER_FINGERS, STRAP, TAP, VDD, VDDV, VSS
from kumo.tech import GRID, RULES
from kumo.topology import TopologyError
from kumo.slices.template import (CONT_HALF, END_CAP, HEIGHT, LANDING_ALONG, NWELL_OVER, NWELL_Y,
                                  P_CONTACT_BOTTOM, P_TOP, PAD_END, PAD_LENGTH, PAD_TRACKS, PIN_HALF, POLY_HALF,
                                  PSD_DEVICE_Y, PSD_OVER, PSD_TIE_HALF, RAIL_HALF, SITE, SUPPLY_HALF, TIE_HALF,
                                  TRACK_X, Slice, contact_stack)

WIDTH_SITES = {HEADER: 5, TAP: 5, FILL: 5, ENDCAP: 5, STRAP: 5}
EDGE_INSET = 240          # rails of the end cap stop short of the macro's edge (M1.b plus a kit rail's overhang)
HEADER_LEFT = 110         # Activ from the header's left edge, so that pSD keeps pSD.c inside the slice
BUS_Y = PAD_TRACKS[1]     # the header's drain bus, under its source contacts
SLEEP_TRACK = 2 * TRACK_X   # the header's SLEEP landing, under the SLEEP line


def rails(piece, top, left=0, right=None, ties=(True, True)):
    """Both Metal1 rails from left to right, with the substrate tie and, where asked, the well tie."""
    right = piece.width if right is None else right
    piece.box("Metal1", left, -RAIL_HALF, right, RAIL_HALF, VSS)
    piece.box("Metal1", left, HEIGHT - RAIL_HALF, right, HEIGHT + RAIL_HALF, top)
    for y, net, tied in ((0, VSS, ties[0]), (HEIGHT, top, ties[1])):
        if not tied:
            continue
        piece.box("Activ", left, y - TIE_HALF, right, y + TIE_HALF, net)
        for x in range(SITE // 2, piece.width, SITE):
            if left <= x - CONT_HALF - RULES["Cnt.c"] and x + CONT_HALF + RULES["Cnt.c"] <= right:
                piece.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF, net)


def boundary(piece):
    piece.box("prBoundary", 0, 0, piece.width, HEIGHT)


def tie_implant(piece, left=-PSD_OVER, right=None):
    right = piece.width + PSD_OVER if right is None else right
    piece.box("pSD", left, -PSD_TIE_HALF, right, PSD_TIE_HALF)


def fill():
    """Rails and ties of the logic without devices, for the buffer column of rows without a buffer."""
    piece = Slice(FILL, WIDTH_SITES[FILL] * SITE)
    rails(piece, VDDV)
    tie_implant(piece)
    piece.box("pSD", -PSD_OVER, PSD_DEVICE_Y[0], piece.width + PSD_OVER, PSD_DEVICE_Y[1])
    piece.box("NWell", -NWELL_OVER, NWELL_Y[0], piece.width + NWELL_OVER, NWELL_Y[1])
    boundary(piece)
    return piece


def tap():
    """The PWell between the header's well on VDD and the logic's on VDDV, with a substrate tie.

    Its top rail is the logic's VDDV only on its right part, where the VDDV strap lands, so the
    header's VDD rail ends at the tap's left edge.
    """
    piece = Slice(TAP, WIDTH_SITES[TAP] * SITE)
    rails(piece, VDDV, ties=(True, False))
    piece.reshape(piece.on("Metal1", VDDV)[0], db.Box(TAP_VDDV_FROM, HEIGHT - RAIL_HALF, piece.width,
                                                       HEIGHT + RAIL_HALF))
    tie_implant(piece)
    boundary(piece)
    return piece


TAP_VDDV_FROM = 2 * SITE    # start of the tap's VDDV rail, well clear of the header's VDD rail


def endcap():
    """The right end of a row: no well, and both rails stop EDGE_INSET short of the edge."""
    piece = Slice(ENDCAP, WIDTH_SITES[ENDCAP] * SITE)
    rails(piece, VDDV, right=piece.width - EDGE_INSET, ties=(True, False))
    tie_implant(piece)
    boundary(piece)
    return piece


def header(fingers=HEADER_FINGERS, finger_um=HEADER_FINGER_UM):
    """The row's share of the PMOS header: source and well on VDD, drain on VDDV, gate SLEEP.

    The fingers sit in one strip from HEADER_LEFT, whose right end runs up to 0.05 um past the slice
    into the tap. The well encloses it by NW.c, which leaves 1.80 um of PWell in a five-site tap.
    """
    finger = round(finger_um * 1000)
    if not 1 <= fingers <= 4 or finger % 5 or not 300 <= finger <= P_TOP - (NWELL_Y[0] + RULES["NW.c"]):
        raise TopologyError(f"{HEADER}: {fingers} fingers of {finger_um:g} um do not fit the header slice")
    piece = Slice(HEADER, WIDTH_SITES[HEADER] * SITE)
    rails(piece, VDD)
    tie_implant(piece)
    boundary(piece)

    # DEVICES, the diffusions alternating VDD and VDDV from the left
    bottom, top = P_TOP - finger, P_TOP
    diffusions, x = [], HEADER_LEFT + RULES["Cnt.c"] + CONT_HALF
    gates = []
    for index in range(fingers + 1):
        diffusions.append(x)
        if index < fingers:
            gate = x + CONT_HALF + RULES["Cnt.f"]
            gates.append(gate)
            x = gate + RULES["Gat.a"] + RULES["Cnt.f"] + CONT_HALF
    right = diffusions[-1] + CONT_HALF + RULES["Cnt.c"]
    piece.box("Activ", HEADER_LEFT, bottom, right, top)
    piece.box("pSD", -PSD_OVER, PSD_DEVICE_Y[0], max(piece.width + PSD_OVER, right + RULES["pSD.c"]),
              PSD_DEVICE_Y[1])
    piece.box("NWell", -NWELL_OVER, NWELL_Y[0], max(piece.width + NWELL_OVER, right + RULES["NW.c"]), NWELL_Y[1])

    # GATES joined by a poly band on the lower pad track, with the SLEEP pad under its Metal2 line
    band = (PAD_TRACKS[0] - POLY_HALF, PAD_TRACKS[0] + POLY_HALF)
    for gate in gates:
        piece.box("GatPoly", gate, band[0], gate + RULES["Gat.a"], top + RULES["Gat.c"], "SLEEP")
    piece.box("GatPoly", gates[0], band[0], gates[-1] + RULES["Gat.a"], band[1], "SLEEP")
    contact = SLEEP_TRACK
    if not gates[0] <= contact - POLY_HALF or contact + POLY_HALF > gates[-1] + RULES["Gat.a"]:
        contact = (gates[0] + gates[-1] + RULES["Gat.a"]) // 2
    piece.box("GatPoly", contact - POLY_HALF, band[0], contact + POLY_HALF, band[1], "SLEEP")
    piece.box("Cont", contact - CONT_HALF, PAD_TRACKS[0] - CONT_HALF, contact + CONT_HALF,
              PAD_TRACKS[0] + CONT_HALF, "SLEEP")
    pad = (min(contact - PAD_END, SLEEP_TRACK - LANDING_ALONG), max(contact + PAD_END, SLEEP_TRACK + LANDING_ALONG))
    if pad[1] - pad[0] < PAD_LENGTH:
        half = -(-(PAD_LENGTH - (pad[1] - pad[0])) // 2 // GRID) * GRID
        pad = (pad[0] - half, pad[1] + half)
    piece.box("Metal1", pad[0], PAD_TRACKS[0] - PIN_HALF, pad[1], PAD_TRACKS[0] + PIN_HALF, "SLEEP")
    piece.label("SLEEP", SLEEP_TRACK, PAD_TRACKS[0])

    # CONTACTS: sources up to the VDD rail, drains down to the VDDV bus that runs on into the tap
    centres = contact_stack(max(bottom + RULES["Cnt.c"], P_CONTACT_BOTTOM), top - RULES["Cnt.c"], from_top=True)
    for index, x in enumerate(diffusions):
        source = index % 2 == 0
        for y in centres:
            piece.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF, VDD if source else VDDV)
        lowest = min(centres) - CONT_HALF - END_CAP
        if source:
            piece.box("Metal1", x - SUPPLY_HALF, lowest, x + SUPPLY_HALF, HEIGHT, VDD)
        else:
            piece.box("Metal1", x - SUPPLY_HALF, BUS_Y - PIN_HALF, x + SUPPLY_HALF, max(centres) + CONT_HALF + END_CAP,
                      VDDV)
    drains = diffusions[1::2]
    piece.box("Metal1", drains[0] - SUPPLY_HALF, BUS_Y - PIN_HALF, piece.width, BUS_Y + PIN_HALF, VDDV)
    piece.label(VDDV, drains[0], BUS_Y)
    return piece


def strap():
    """In place of the header in the ungated copy: rails and well on VDD, and VDD onto the bus that the
    header's drain would drive."""
    piece = Slice(STRAP, WIDTH_SITES[STRAP] * SITE)
    rails(piece, VDD)
    tie_implant(piece)
    piece.box("pSD", -PSD_OVER, PSD_DEVICE_Y[0], piece.width + PSD_OVER, PSD_DEVICE_Y[1])
    piece.box("NWell", -NWELL_OVER, NWELL_Y[0], piece.width + NWELL_OVER, NWELL_Y[1])
    boundary(piece)
    x = piece.width - SITE
    piece.box("Metal1", x - SUPPLY_HALF, BUS_Y - PIN_HALF, x + SUPPLY_HALF, HEIGHT, VDD)
    piece.box("Metal1", x - SUPPLY_HALF, BUS_Y - PIN_HALF, piece.width, BUS_Y + PIN_HALF, VDD)
    return piece


BUILDERS = {HEADER: header, TAP: tap, FILL: fill, ENDCAP: endcap, STRAP: strap}


def build(name):
    if name not in BUILDERS:
        raise TopologyError(f"{name!r}: no macro slice ({', '.join(BUILDERS)})")
    return BUILDERS[name]()


class Edge(db.PCellDeclarationHelper):
    """A slice of the macro's rows that is no library cell: header, tap, fill, end cap or strap."""

    def __init__(self):
        super().__init__()
        self.param("slice", self.TypeString, "Slice", default=TAP, choices=[(name, name) for name in BUILDERS])

    def display_text_impl(self):
        return self.slice

    def produce_impl(self):
        build(self.slice).produce(self.layout, self.cell)
