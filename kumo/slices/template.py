import math
from dataclasses import dataclass

import klayout.db as db

from kumo.tech import LAYERS, RULES, GRID
from kumo.topology import TopologyError, parse_widths, sizes, where

# TEMPLATE, nm
SITE = 480
HEIGHT = 3780
RAIL_HALF = 220
TRACK_X = 480
TRACK_Y = 420
NWELL_Y = (1750, 4170)
NWELL_OVER = 240
PSD_DEVICE_Y = (1760, 3600)
PSD_OVER = 70
TIE_HALF = RULES["Cnt.a"] // 2 + RULES["Cnt.c"]
PSD_TIE_HALF = TIE_HALF + RULES["pSD.c1"]
EDGE_ACTIV = 110        # half of Act.b, on grid
EDGE_OTHER = 90         # half of Gat.b and M1.b

# DEVICE ROWS
# A narrow nMOS sits as high in its row as its lowest contact allows, to keep the gate poly over the
# field between the rows short.
N_BOTTOM = PSD_TIE_HALF + RULES["pSD.j"]
N_TOP_LIMIT = NWELL_Y[0] - RULES["NW.d"]
P_TOP = PSD_DEVICE_Y[1] - RULES["pSD.i"]
P_BOTTOM_LIMIT = NWELL_Y[0] + RULES["NW.c"]
MAX_FINGER = {"n": N_TOP_LIMIT - N_BOTTOM, "p": P_TOP - P_BOTTOM_LIMIT}

# TRACKS BETWEEN THE ROWS: input pads on the two Metal1 tracks, the output bus on the next one up
PAD_TRACKS = (4 * TRACK_Y, 5 * TRACK_Y)
BUS_Y = 6 * TRACK_Y
PIN_HALF = 120              # pads and bus are 0.24 um tall, enough for a Via1 across them
BUS = (BUS_Y - PIN_HALF, BUS_Y + PIN_HALF)
N_CONTACT_TOP = PAD_TRACKS[0] - PIN_HALF - RULES["M1.b"] - RULES["M1.c1"]
P_CONTACT_BOTTOM = PAD_TRACKS[1] + PIN_HALF + RULES["M1.b"] + RULES["M1.c1"]
UNDER_BUS_CONTACT_BOTTOM = BUS[1] + RULES["M1.b"] + RULES["M1.c1"]

# Output metal is wide enough for a Via1 with its enclosure on both sides
OUTPUT_HALF = (RULES["V1.a"] + 2 * RULES["V1.c"]) // 2
LANDING_ALONG = RULES["V1.a"] // 2 + RULES["V1.c1"]
LANDING_ACROSS = RULES["V1.a"] // 2 + RULES["V1.c"]
CONT = RULES["Cnt.a"]
CONT_HALF = CONT // 2
CONT_PITCH = CONT + RULES["Cnt.b"]
SUPPLY_HALF = max(CONT_HALF, RULES["M1.a"] // 2)
END_CAP = RULES["M1.c1"]
POLY_HALF = CONT_HALF + RULES["Cnt.d"]
PAD_END = CONT_HALF + END_CAP
PAD_LENGTH = -(-RULES["M1.d"] // (2 * PIN_HALF * GRID)) * GRID
CONTACTED_GAP = 2 * RULES["Cnt.f"] + CONT
END_REGION = RULES["Cnt.c"] + CONT + RULES["Cnt.f"]

# SEARCH of the Activ offset, the interior stretch and each pad's place, nm
OFFSET_STEP = 10
STRETCH_STEP = 10
STRETCH_LIMIT = 480
PAD_STEP = 10
PAD_REACH = 600


class NoRoom(Exception):
    """One offset or stretch that does not draw; the search goes on with the next."""


class Slice:
    """Boxes on kit layers, each tagged with its net, drawn into a cell in one go.

    `title` names the slice and its parameters at the head of every refusal.
    """

    def __init__(self, title, width):
        if width <= 0 or width % SITE:
            raise TopologyError(f"{title}: width {width} nm is not a whole number of {SITE} nm sites")
        self.title = title
        self.width = width
        self.boxes = []
        self.labels = []

    def box(self, layer, left, bottom, right, top, net=None):
        shape = db.Box(left, bottom, right, top)
        self.boxes.append((layer, shape, net))
        return shape

    def label(self, net, x, y):
        self.labels.append((net, x, y))

    def on(self, layer, net=None):
        return [shape for kind, shape, owner in self.boxes if kind == layer and (net is None or owner == net)]

    def others(self, layer, net):
        return [shape for kind, shape, owner in self.boxes if kind == layer and owner != net]

    def draw_template(self):
        width = self.width
        self.box("Metal1", 0, -RAIL_HALF, width, RAIL_HALF, "VSS")
        self.box("Metal1", 0, HEIGHT - RAIL_HALF, width, HEIGHT + RAIL_HALF, "VDD")
        self.box("Activ", 0, -TIE_HALF, width, TIE_HALF, "VSS")
        self.box("Activ", 0, HEIGHT - TIE_HALF, width, HEIGHT + TIE_HALF, "VDD")
        self.box("pSD", -PSD_OVER, -PSD_TIE_HALF, width + PSD_OVER, PSD_TIE_HALF)
        self.box("pSD", -PSD_OVER, PSD_DEVICE_Y[0], width + PSD_OVER, PSD_DEVICE_Y[1])
        self.box("NWell", -NWELL_OVER, NWELL_Y[0], width + NWELL_OVER, NWELL_Y[1])
        self.box("prBoundary", 0, 0, width, HEIGHT)
        for x in range(SITE // 2, width, SITE):
            for y, net in ((0, "VSS"), (HEIGHT, "VDD")):
                self.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF, net)
        self.label("VSS", SITE, 0)
        self.label("VDD", SITE, HEIGHT)

    def produce(self, layout, cell):
        index = {name: layout.layer(*number) for name, number in LAYERS.items()}
        for name in {kind for kind, _, _ in self.boxes}:
            region = db.Region([shape for shape in self.on(name)])
            cell.shapes(index[name]).insert(region.merged())
        for net, x, y in self.labels:
            pins = db.Region(self.on("Metal1", net)).merged()
            cell.shapes(index["Metal1.pin"]).insert(pins)
            cell.shapes(index["Metal1.text"]).insert(db.Text(net, db.Trans(x, y)))


@dataclass
class Diffusion:
    n: tuple = None        # (net, contacted)
    p: tuple = None


@dataclass
class Gate:
    n: tuple = None        # (input, finger width in nm)
    p: tuple = None


def column_positions(columns, stretch=None):
    """x of each column from the left Activ edge (contact centres, gate left edges) and the length.

    `stretch` maps an interior diffusion column's index to extra room between its gates.
    """
    stretch = stretch or {}
    places, x = [], 0
    last = len(columns) - 1
    for index, column in enumerate(columns):
        if isinstance(column, Gate):
            places.append(x)
            x += RULES["Gat.a"]
            continue
        contacted = any(side and side[1] for side in (column.n, column.p))
        if index in (0, last):
            if not contacted:
                raise TopologyError("a strip must end on a contacted diffusion")
            places.append(x + (RULES["Cnt.c"] + CONT_HALF if index == 0 else RULES["Cnt.f"] + CONT_HALF))
            x += END_REGION
        else:
            region = (CONTACTED_GAP if contacted else RULES["Gat.b"]) + stretch.get(index, 0)
            places.append(x + region // 2)
            x += region
    return places, x


def finger_of(columns, side, label):
    widths = {getattr(column, side)[1] for column in columns if isinstance(column, Gate) and getattr(column, side)}
    if len(widths) != 1:
        raise TopologyError(f"{label}: {side}MOS fingers must share one width, found {sorted(widths)}")
    width = widths.pop()
    if width > MAX_FINGER[side]:
        raise TopologyError(f"{label}: {side}MOS finger of {width / 1000:g} um is wider than the "
                            f"{MAX_FINGER[side] / 1000:g} um that the row holds")
    return width


def contact_stack(low, high, from_top):
    """Centres of as many contacts as fit between low and high (contact edges)."""
    count = (high - low + RULES["Cnt.b"]) // CONT_PITCH
    if count < 1:
        return []
    if from_top:
        return [high - CONT_HALF - k * CONT_PITCH for k in range(count)]
    return [low + CONT_HALF + k * CONT_PITCH for k in range(count)]


def width_for(length):
    """Slice width in whole sites for `length` nm of Activ."""
    return math.ceil((length + 2 * EDGE_ACTIV) / SITE) * SITE


def blocked(boxes, bottom, top, spacing):
    """x intervals that a shape spanning bottom..top must not enter to keep `spacing` from `boxes`."""
    found = []
    for box in boxes:
        dy = max(0, box.bottom - top, bottom - box.top)
        if dy >= spacing:
            continue
        reach = math.isqrt(spacing * spacing - dy * dy)
        if reach * reach < spacing * spacing - dy * dy:
            reach += 1
        found.append((box.left - reach, box.right + reach))
    return found


def free(intervals, left, right):
    return all(right <= low or left >= high for low, high in intervals)


def draw_family(cell, widths, family, columns_for):
    """A cell of `family` at the given widths (um), its columns laid out by the family's `columns_for`."""
    if cell.family != family:
        raise TopologyError(f"topology: {cell.name!r} is not of the {family} family")
    nm = sizes(cell, widths)
    return draw_strip(where(cell, nm), columns_for(cell, nm), cell.output)


class FamilyPCell(db.PCellDeclarationHelper):
    """The PCell of a family: a topology of the table and the width of each device."""

    default = ""
    example = ""

    def __init__(self):
        super().__init__()
        self.param("topology", self.TypeString, "Topology", default=self.default)
        self.param("widths", self.TypeList, f"Device widths in um ({self.example}); empty: the table's", default=[])

    def display_text_impl(self):
        return " ".join([self.topology, *self.widths])

    def produce_impl(self):
        self.build(self.topology, parse_widths(self.widths)).produce(self.layout, self.cell)


def draw_strip(title, columns, output):
    """Draw a one-strip static gate: devices, supplies, output and input pads.

    `columns` alternate Diffusion and Gate, left to right. The Activ offset and the stretch of the
    interior diffusions are searched; the drawing with the least input wiring is kept.
    """
    rows = device_rows(title, columns)
    interior = [index for index, column in enumerate(columns)
                if isinstance(column, Diffusion) and 0 < index < len(columns) - 1]
    reason = "nothing was tried"
    for stretch in range(0, STRETCH_LIMIT + 1, STRETCH_STEP):
        places, length = column_positions(columns, dict.fromkeys(interior, stretch))
        width = width_for(length)
        low, high = EDGE_ACTIV, width - length - EDGE_ACTIV
        centre = (low + high) // 2
        best = None
        for offset in range(low, high + 1, OFFSET_STEP):
            try:
                piece, cost = draw_at(title, columns, rows, places, length, width, offset, output)
            except NoRoom as error:
                reason = str(error)
                continue
            rank = (cost, abs(offset - centre))
            if best is None or rank < best[0]:
                best = (rank, piece)
        if best:
            return best[1]
        if not interior:
            break
    raise TopologyError(f"{title}: {reason}")


def device_rows(title, columns):
    """Bottom and top of the nMOS and pMOS Activ, after checking that every gate column has one input."""
    for column in columns:
        if isinstance(column, Gate) and column.n[0] != column.p[0]:
            raise TopologyError(f"{title}: gate column joins {column.n[0]} and {column.p[0]}")
    n_width = finger_of(columns, "n", title)
    p_width = finger_of(columns, "p", title)
    n_bottom = max(N_BOTTOM, min(N_TOP_LIMIT - n_width, N_CONTACT_TOP - CONT - RULES["Cnt.c"]))
    return {"n": (n_bottom, n_bottom + n_width), "p": (P_TOP - p_width, P_TOP)}


def draw_at(title, columns, rows, places, length, width, offset, output):
    piece = Slice(title, width)
    piece.draw_template()
    xs = [offset + place for place in places]
    diffusions = [(column, x) for column, x in zip(columns, xs) if isinstance(column, Diffusion)]
    gates = [(column, x) for column, x in zip(columns, xs) if isinstance(column, Gate)]

    # ACTIVE AND GATES
    for side in ("n", "p"):
        piece.box("Activ", offset, rows[side][0], offset + length, rows[side][1])
    for column, left in gates:
        piece.box("GatPoly", left, rows["n"][0] - RULES["Gat.c"], left + RULES["Gat.a"],
                  rows["p"][1] + RULES["Gat.c"], column.n[0])

    # OUTPUT BUS over the pMOS Activ, below the VDD contacts
    outputs = [x for column, x in diffusions if output in (column.n[0], column.p[0])]
    bus = None
    if len(outputs) > 1:
        bus = (min(outputs) - OUTPUT_HALF, max(outputs) + OUTPUT_HALF)
        piece.box("Metal1", bus[0], BUS[0], bus[1], BUS[1], output)
    elif not outputs:
        raise TopologyError(f"{title}: no diffusion column carries {output}")

    # CONTACTS, SUPPLIES AND OUTPUT COLUMNS
    for column, x in diffusions:
        spans = []
        for side in ("n", "p"):
            net, contacted = getattr(column, side)
            if not contacted:
                continue
            if side == "n":
                low, high = rows["n"][0] + RULES["Cnt.c"], min(rows["n"][1] - RULES["Cnt.c"], N_CONTACT_TOP)
            else:
                low, high = max(rows["p"][0] + RULES["Cnt.c"], P_CONTACT_BOTTOM), rows["p"][1] - RULES["Cnt.c"]
                near_bus = bus and bus[0] - RULES["M1.b"] < x + CONT_HALF and x - CONT_HALF < bus[1] + RULES["M1.b"]
                if net != output and near_bus:
                    low = max(low, UNDER_BUS_CONTACT_BOTTOM)
            centres = contact_stack(low, high, from_top=(side == "p"))
            if not centres:
                raise TopologyError(f"{title}: no room for a contact on {net} at x = {x} nm")
            for y in centres:
                piece.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF, net)
            bottom, top = min(centres) - CONT_HALF - END_CAP, max(centres) + CONT_HALF + END_CAP
            if net == output:
                spans.append((bottom, top))
            else:
                bottom, top = (0, top) if side == "n" else (bottom, HEIGHT)
                piece.box("Metal1", x - SUPPLY_HALF, bottom, x + SUPPLY_HALF, top, net)
        if output in (column.n[0], column.p[0]):
            if bus:
                spans.append(BUS)
            elif len(spans) < 2:
                raise TopologyError(f"{title}: a single output column must carry {output} on both rows")
            low, high = min(span[0] for span in spans), max(span[1] for span in spans)
            piece.box("Metal1", x - OUTPUT_HALF, low, x + OUTPUT_HALF, high, output)

    # INPUT PADS
    names = list(dict.fromkeys(column.n[0] for column, _ in gates))
    tracks = []
    cost = 0
    for net in names:
        lefts = [left for column, left in gates if column.n[0] == net]
        between = [left for column, left in gates if column.n[0] != net and min(lefts) < left < max(lefts)]
        if between:
            raise TopologyError(f"{title}: input {net} has gates on both sides of another input")
        track, length = place_pad(piece, net, min(lefts), max(lefts) + RULES["Gat.a"], tracks)
        tracks.append(track)
        cost += length

    # OUTPUT LABEL on a Metal2 track that no input uses
    label_output(piece, output, tracks)
    return piece, cost


def place_pad(piece, net, gate_left, gate_right, taken):
    """Poly band, contact and Metal1 pad with a Via1 landing on a free track crossing.

    Returns the Metal2 track and the length of poly and Metal1 added, the least such length found.
    """
    width = piece.width
    inner = [track for track in range(TRACK_X, width, TRACK_X) if track not in taken]
    activ = piece.on("Activ")
    best = None
    for y in PAD_TRACKS:
        metal = blocked(piece.others("Metal1", net), y - PIN_HALF, y + PIN_HALF, RULES["M1.b"])
        poly = (blocked(piece.others("GatPoly", net), y - POLY_HALF, y + POLY_HALF, RULES["Gat.b"])
                + blocked(activ, y - POLY_HALF, y + POLY_HALF, RULES["Gat.d"]))
        contact = blocked(activ, y - CONT_HALF, y + CONT_HALF, RULES["Cnt.e"])
        for x in range(gate_left - PAD_REACH, gate_right + PAD_REACH + 1, PAD_STEP):
            band = (min(x - POLY_HALF, gate_left), max(x + POLY_HALF, gate_right))
            if band[0] < EDGE_OTHER or band[1] > width - EDGE_OTHER:
                continue
            if not free(contact, x - CONT_HALF, x + CONT_HALF) or not free(poly, *band):
                continue
            for track in inner:
                if abs(track - x) > PAD_REACH:
                    continue
                hull = (min(x - PAD_END, track - LANDING_ALONG), max(x + PAD_END, track + LANDING_ALONG))
                for left, right in pad_choices(hull):
                    if left < EDGE_OTHER or right > width - EDGE_OTHER or not free(metal, left, right):
                        continue
                    rank = ((right - left) + (band[1] - band[0]) - (gate_right - gate_left), y, abs(x - gate_left))
                    if best is None or rank < best[0]:
                        best = (rank, y, x, band, (left, right), track)
    if best is None:
        raise NoRoom(f"input {net} has no room for its pad on the tracks at y = "
                     + " and ".join(f"{y / 1000:g}" for y in PAD_TRACKS) + " um")
    (length, _, _), y, x, band, (left, right), track = best
    piece.box("GatPoly", band[0], y - POLY_HALF, band[1], y + POLY_HALF, net)
    piece.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF, net)
    piece.box("Metal1", left, y - PIN_HALF, right, y + PIN_HALF, net)
    piece.label(net, track, y)
    return track, length


def pad_choices(hull):
    """The pad as drawn around `hull`, and grown to the Metal1 area rule evenly, leftward or rightward."""
    left, right = hull
    short = PAD_LENGTH - (right - left)
    if short <= 0:
        return [hull]
    half = -(-short // 2 // GRID) * GRID
    return [(left - half, left - half + PAD_LENGTH), (right - PAD_LENGTH, right), (left, left + PAD_LENGTH)]


def label_output(piece, net, taken):
    """Label `net` at a track crossing on its Metal1 where a Via1 lands, on a Metal2 track of its own."""
    region = db.Region(piece.on("Metal1", net)).merged()
    crossings = [(x, y) for x in range(TRACK_X, piece.width, TRACK_X) if x not in taken
                 for y in range(TRACK_Y, HEIGHT, TRACK_Y)]
    crossings.sort(key=lambda point: (point[1] != BUS_Y, abs(point[1] - BUS_Y), abs(point[0] - piece.width // 2)))
    for x, y in crossings:
        for half_x, half_y in ((LANDING_ALONG, LANDING_ACROSS), (LANDING_ACROSS, LANDING_ALONG)):
            if (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - region).is_empty():
                piece.label(net, x, y)
                return
    raise NoRoom(f"{net} has no Via1 landing on a Metal2 track that the inputs leave free")
