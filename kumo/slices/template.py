import math
from dataclasses import dataclass

import klayout.db as db

from kumo.tech import LAYERS, RULES, GRID
from kumo.topology import TopologyError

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
N_BOTTOM = PSD_TIE_HALF + RULES["pSD.j"]
N_TOP_LIMIT = NWELL_Y[0] - RULES["NW.d"]
P_TOP = PSD_DEVICE_Y[1] - RULES["pSD.i"]
P_BOTTOM_LIMIT = NWELL_Y[0] + RULES["NW.c"]
MAX_FINGER = {"n": N_TOP_LIMIT - N_BOTTOM, "p": P_TOP - P_BOTTOM_LIMIT}

# INPUT PADS on the Metal1 track at y = 1.68 um
PAD_Y = 4 * TRACK_Y
PAD_HALF = 150
PAD_BOTTOM = PAD_Y - PAD_HALF
PAD_TOP = PAD_Y + PAD_HALF
N_METAL_TOP = PAD_BOTTOM - RULES["M1.b"]
P_METAL_BOTTOM = PAD_TOP + RULES["M1.b"]
BUS = {"n": (N_METAL_TOP - RULES["M1.a"], N_METAL_TOP),
       "p": (P_METAL_BOTTOM, P_METAL_BOTTOM + RULES["M1.a"])}

# Output metal is wide enough for a Via1 with its enclosure on both sides
OUTPUT_HALF = (RULES["V1.a"] + 2 * RULES["V1.c"]) // 2
CONT = RULES["Cnt.a"]
CONT_HALF = CONT // 2
CONT_PITCH = CONT + RULES["Cnt.b"]
END_CAP = RULES["M1.c1"]
CONTACTED_GAP = 2 * RULES["Cnt.f"] + CONT
END_REGION = RULES["Cnt.c"] + CONT + RULES["Cnt.f"]
SPACING = {"Metal1": RULES["M1.b"], "GatPoly": RULES["Gat.b"]}


def snap_down(value):
    return value - value % GRID


def gap(a, b):
    """Euclidean distance between two boxes, 0 where they touch or overlap."""
    dx = max(0, max(a.left - b.right, b.left - a.right))
    dy = max(0, max(a.bottom - b.top, b.bottom - a.top))
    return math.hypot(dx, dy)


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

    def clear_of(self, layer, shape, net):
        """True where `shape` keeps the layer's spacing from every box of another net."""
        limit = SPACING[layer]
        return all(gap(shape, other) >= limit
                   for kind, other, owner in self.boxes if kind == layer and owner != net)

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

    `stretch` maps an end column's index to extra room between its contact and the first gate.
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
        extra = stretch.get(index, 0)
        if index in (0, last):
            if not contacted:
                raise TopologyError("a strip must end on a contacted diffusion")
            places.append(x + (RULES["Cnt.c"] + CONT_HALF if index == 0 else RULES["Cnt.f"] + extra + CONT_HALF))
            x += END_REGION + extra
        else:
            region = CONTACTED_GAP if contacted else RULES["Gat.b"]
            places.append(x + region // 2)
            x += region
    return places, x


def finger_of(columns, side, label):
    widths = {getattr(column, side)[1] for column in columns if isinstance(column, Gate) and getattr(column, side)}
    if len(widths) != 1:
        raise TopologyError(f"{label}: {side}MOS fingers must share one width, found {sorted(widths)}")
    width = widths.pop()
    if width > MAX_FINGER[side]:
        raise TopologyError(f"{label}: {side}MOS finger of {width / 1000} um is wider than the "
                            f"{MAX_FINGER[side] / 1000} um that the row holds")
    return width


def choose_offset(piece, columns, places, length, output):
    """Left Activ edge: the one nearest the centre that puts an output column on a Metal2 track."""
    low, high = EDGE_ACTIV, piece.width - length - EDGE_ACTIV
    if high < low:
        raise TopologyError(f"{piece.title}: {length} nm of Activ does not fit in {piece.width} nm")
    centred = snap_down((low + high) // 2)
    outputs = [x for column, x in zip(columns, places)
               if isinstance(column, Diffusion) and output in (column.n and column.n[0], column.p and column.p[0])]
    aligned = [track - x for x in outputs for track in range(0, piece.width + 1, TRACK_X)
               if low <= track - x <= high and (track - x) % GRID == 0]
    return min(aligned, key=lambda offset: abs(offset - centred)) if aligned else centred


def contact_stack(low, high, from_top):
    """Centres of as many contacts as fit between low and high (contact edges)."""
    count = (high - low + RULES["Cnt.b"]) // CONT_PITCH
    if count < 1:
        return []
    if from_top:
        return [high - CONT_HALF - k * CONT_PITCH for k in range(count)]
    return [low + CONT_HALF + k * CONT_PITCH for k in range(count)]


def draw_gate(piece, columns, bus_side, output):
    """Draw the devices, supplies, output and input pads of a one-row static gate.

    `columns` alternate Diffusion and Gate, left to right, with every strip spanning the whole row.
    The output columns are joined by a Metal1 bus at the `bus_side` strip's level.
    """
    for column in columns:
        if isinstance(column, Diffusion) and not (column.n and column.p):
            raise TopologyError(f"{piece.title}: split strips are not drawn by this engine")
    places, length = column_positions(columns)
    offset = choose_offset(piece, columns, places, length, output)
    n_width = finger_of(columns, "n", piece.title)
    p_width = finger_of(columns, "p", piece.title)
    n_rows = (N_BOTTOM, N_BOTTOM + n_width)
    p_rows = (P_TOP - p_width, P_TOP)

    # ACTIVE AND GATES
    piece.box("Activ", offset, n_rows[0], offset + length, n_rows[1])
    piece.box("Activ", offset, p_rows[0], offset + length, p_rows[1])
    gates = []
    for column, x in zip(columns, places):
        if isinstance(column, Gate):
            left = offset + x
            net = column.n[0]
            if column.p[0] != net:
                raise TopologyError(f"{piece.title}: gate column joins {column.n[0]} and {column.p[0]}")
            piece.box("GatPoly", left, n_rows[0] - RULES["Gat.c"], left + RULES["Gat.a"],
                      p_rows[1] + RULES["Gat.c"], net)
            gates.append((net, left))

    # OUTPUT BUS EXTENT
    diffusions = [(column, offset + x) for column, x in zip(columns, places) if isinstance(column, Diffusion)]
    output_x = [x for column, x in diffusions if output in (column.n[0], column.p[0])]
    bus = None
    if len(output_x) > 1:
        bus = (min(output_x) - CONT_HALF, max(output_x) + CONT_HALF)

    # CONTACTS AND COLUMN METAL
    window = {"n": (n_rows[0] + RULES["Cnt.c"], min(n_rows[1] - RULES["Cnt.c"], N_METAL_TOP - END_CAP)),
              "p": (max(p_rows[0] + RULES["Cnt.c"], P_METAL_BOTTOM + END_CAP), p_rows[1] - RULES["Cnt.c"])}
    metal = {}
    for column, x in diffusions:
        for side in ("n", "p"):
            net, contacted = getattr(column, side)
            if not contacted:
                continue
            low, high = window[side]
            supply = net in ("VDD", "VSS")
            near_bus = bus and bus[0] - RULES["M1.b"] - CONT_HALF <= x <= bus[1] + RULES["M1.b"] + CONT_HALF
            if supply and side == bus_side and near_bus:
                if side == "n":
                    high = min(high, BUS["n"][0] - RULES["M1.b"] - END_CAP)
                else:
                    low = max(low, BUS["p"][1] + RULES["M1.b"] + END_CAP)
            centres = contact_stack(low, high, from_top=(side == "p"))
            if not centres:
                raise TopologyError(f"{piece.title}: no room for a contact on {net} at x = {x} nm")
            for y in centres:
                piece.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF, net)
            bottom, top = min(centres) - CONT_HALF - END_CAP, max(centres) + CONT_HALF + END_CAP
            if net == "VSS":
                bottom = 0
            elif net == "VDD":
                top = HEIGHT
            metal[(x, side)] = (net, bottom, top)
            piece.box("Metal1", x - CONT_HALF, bottom, x + CONT_HALF, top, net)

    # OUTPUT WIRING
    for x in output_x:
        spans = [(bottom, top) for (cx, _), (net, bottom, top) in metal.items() if cx == x and net == output]
        low = min(span[0] for span in spans)
        high = max(span[1] for span in spans)
        if bus:
            low, high = min(low, BUS[bus_side][0]), max(high, BUS[bus_side][1])
        piece.box("Metal1", x - OUTPUT_HALF, low, x + OUTPUT_HALF, high, output)
    if bus:
        piece.box("Metal1", bus[0], BUS[bus_side][0], bus[1], BUS[bus_side][1], output)

    # INPUT PADS
    for net in dict.fromkeys(name for name, _ in gates):
        lefts = [left for name, left in gates if name == net]
        between = [left for name, left in gates if name != net and min(lefts) < left < max(lefts)]
        if between:
            raise TopologyError(f"{piece.title}: input {net} has gates on both sides of another input")
        place_pad(piece, net, min(lefts), max(lefts) + RULES["Gat.a"])

    # OUTPUT LABEL at a track crossing on the output metal
    label_on_net(piece, output)


def place_pad(piece, net, gate_left, gate_right):
    """Poly contact and a Metal1 pad centred on a track crossing of the pad row, clear of other nets."""
    centre = (gate_left + gate_right) // 2
    tracks = sorted(range(TRACK_X, piece.width, TRACK_X), key=lambda t: abs(t - centre))
    for track in tracks:
        step = GRID if centre >= track else -GRID
        for contact in range(track, centre + step, step):
            poly = db.Box(min(contact - PAD_HALF, gate_left), PAD_BOTTOM, max(contact + PAD_HALF, gate_right), PAD_TOP)
            pad = db.Box(min(track - PAD_HALF, contact - CONT_HALF), PAD_BOTTOM,
                         max(track + PAD_HALF, contact + CONT_HALF), PAD_TOP)
            inside = all(EDGE_OTHER <= shape.left and shape.right <= piece.width - EDGE_OTHER for shape in (poly, pad))
            if inside and piece.clear_of("GatPoly", poly, net) and piece.clear_of("Metal1", pad, net):
                piece.box("GatPoly", poly.left, poly.bottom, poly.right, poly.top, net)
                piece.box("Cont", contact - CONT_HALF, PAD_Y - CONT_HALF, contact + CONT_HALF, PAD_Y + CONT_HALF, net)
                piece.box("Metal1", pad.left, pad.bottom, pad.right, pad.top, net)
                piece.label(net, track, PAD_Y)
                return
    raise TopologyError(f"{piece.title}: input {net} has no free track crossing for its pad")


def label_on_net(piece, net):
    """Label `net` at the track crossing on its Metal1 nearest the pad row."""
    region = db.Region(piece.on("Metal1", net)).merged()
    crossings = [(x, y) for x in range(TRACK_X, piece.width, TRACK_X) for y in range(TRACK_Y, HEIGHT, TRACK_Y)]
    crossings.sort(key=lambda point: (abs(point[1] - PAD_Y), abs(point[0] - piece.width // 2)))
    landing = RULES["V1.a"] // 2
    along = landing + RULES["V1.c1"]
    across = landing + RULES["V1.c"]
    for x, y in crossings:
        for half_x, half_y in ((along, across), (across, along)):
            if (db.Region(db.Box(x - half_x, y - half_y, x + half_x, y + half_y)) - region).is_empty():
                piece.label(net, x, y)
                return
    raise TopologyError(f"{piece.title}: {net} metal crosses no track crossing")


def width_for(length):
    """Slice width in whole sites for `length` nm of Activ."""
    return math.ceil((length + 2 * EDGE_ACTIV) / SITE) * SITE
