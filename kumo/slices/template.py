import contextlib
import itertools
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
# Beside a link under the pMOS row the poly contact may sit off its track inside the pad; the least
# shift that places the pad is taken
PAD_SHIFTS = (0, -10, 10, -20, 20, -30, 30, -40, 40)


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

    def reshape(self, shape, box):
        for position, (kind, old, net) in enumerate(self.boxes):
            if old is shape:
                self.boxes[position] = (kind, box, net)
                return
        raise KeyError(shape)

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
    n: tuple = None        # (net, contacted), or None where the row has no Activ
    p: tuple = None


@dataclass
class Gate:
    n: tuple = None        # (input, finger width in nm), or None where the row has no device
    p: tuple = None

    @property
    def split(self):
        """Whether the column holds two inputs, its poly cut between the rows."""
        return bool(self.n and self.p and self.n[0] != self.p[0])


SIDES = ("n", "p")
SUPPLIES = {"n": "VSS", "p": "VDD"}


def contacted(column):
    return any(side and side[1] for side in (column.n, column.p))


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
        if index in (0, last):
            if not contacted(column):
                raise TopologyError("a strip must end on a contacted diffusion")
            places.append(x + (RULES["Cnt.c"] + CONT_HALF if index == 0 else RULES["Cnt.f"] + CONT_HALF))
            x += END_REGION
        else:
            region = (CONTACTED_GAP if contacted(column) else RULES["Gat.b"]) + stretch.get(index, 0)
            places.append(x + region // 2)
            x += region
    return places, x


def finger_widths(label, side, widths):
    """The finger widths of a row, each within what the row holds."""
    for width in widths:
        if width > MAX_FINGER[side]:
            raise TopologyError(f"{label}: {side}MOS finger of {width / 1000:g} um is wider than the "
                                f"{MAX_FINGER[side] / 1000:g} um that the row holds")
    return sorted(widths)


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


# Slices drawn while a cache is held: a build refuses bad widths by drawing first, and KLayout then
# draws the same variant again
DRAWN = None


@contextlib.contextmanager
def remembered():
    """Draw each variant once within the block."""
    global DRAWN
    DRAWN = {}
    try:
        yield
    finally:
        DRAWN = None


def draw_family(cell, widths, family, columns_for):
    """A cell of `family` at the given widths (um), its columns laid out by the family's `columns_for`."""
    if cell.family != family:
        raise TopologyError(f"{cell.name}: a slice of the {cell.family} family, not of the {family} family")
    nm = sizes(cell, widths)
    key = (cell, tuple(sorted(nm.items())))
    if DRAWN is not None and key in DRAWN:
        return DRAWN[key]
    piece = draw_strip(where(cell, nm), columns_for(cell, nm), cell.output, cell.input_tracks, cell.output_port)
    if DRAWN is not None:
        DRAWN[key] = piece
    return piece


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
        self.build(self.topology, parse_widths(self.widths, self.topology)).produce(self.layout, self.cell)


# PLAN of a strip: what depends on the columns and rows alone, worked out once per drawing
@dataclass
class Plan:
    title: str
    columns: list
    output: str
    input_tracks: int
    rows: dict            # side: (bottom, top) of its Activ where it is widest
    extent: dict          # side: (first, last) column index of its Activ
    spans: dict           # side: {column index: (bottom, top) of its Activ}
    levels: dict          # side: {"inner": (bottom, top), "outer": (bottom, top)} of one contact
    contacts: dict        # (side, column index): "stack" or a tuple of levels
    straps: list          # (side, net, first index, last index, level)
    inputs: dict          # input: (first, last) index of the gate columns that reach its pad
    links: list           # (input, first, last): poly under the pMOS row to the upper half of a split column
    bus: tuple = None     # (first, last) column index of the output bus, or None
    labelled: bool = True   # False where the output is an inner node


def draw_strip(title, columns, output, input_tracks=1, labelled=True):
    """Draw a one-strip static gate: devices, supplies, output, inner nodes and input pads.

    `columns` alternate Diffusion and Gate, left to right. The Activ offset and the stretch of
    interior diffusions are searched; the drawing with the least input wiring is kept.
    """
    plan = plan_strip(title, columns, output, input_tracks, labelled)
    narrowest = (len(plan.inputs) * input_tracks + 2) * SITE       # a Metal2 track for each landing and the output
    interior = [index for index, column in enumerate(columns)
                if isinstance(column, Diffusion) and 0 < index < len(columns) - 1]
    # the diffusions where one input's gates end and the next one's begin give its pad room
    boundaries = [index for index in interior if gate_input(columns[index - 1]) != gate_input(columns[index + 1])]
    patterns = []
    for chosen in ([boundaries, interior[:1], interior[-1:], sorted({*interior[:1], *interior[-1:]}), interior]
                   if interior else []):
        if chosen not in patterns:
            patterns.append(chosen)
    # every stretch that keeps the fewest sites is tried before any that costs a site
    trials = [(0, [])] + [(stretch, chosen) for stretch in range(STRETCH_STEP, STRETCH_LIMIT + 1, STRETCH_STEP)
                          for chosen in patterns]
    placed = []
    for stretch, chosen in trials:
        places, length = column_positions(columns, dict.fromkeys(chosen, stretch))
        placed.append((max(width_for(length), narrowest), places, length))
    reason = "nothing was tried"
    for width in sorted({width for width, _, _ in placed}):
        for places, length in [(places, length) for wide, places, length in placed if wide == width]:
            low, high = EDGE_ACTIV, width - length - EDGE_ACTIV
            centre = (low + high) // 2
            best = None
            for offset in range(low, high + 1, OFFSET_STEP):
                try:
                    piece, cost = draw_at(plan, places, length, width, offset)
                except NoRoom as error:
                    reason = str(error)
                    continue
                rank = (cost, abs(offset - centre))
                if best is None or rank < best[0]:
                    best = (rank, piece)
            if best:
                return best[1]
    raise TopologyError(f"{title}: {reason}")


def gate_input(column):
    """The input whose poly reaches the pads from a gate column."""
    return (column.n or column.p)[0]


def plan_strip(title, columns, output, input_tracks, labelled=True):
    for column in columns:
        if isinstance(column, Gate) and not (column.n or column.p):
            raise TopologyError(f"{title}: a gate column has no device")
    inputs = {}
    for index, column in enumerate(columns):
        if isinstance(column, Gate):
            net = (column.n or column.p)[0]
            inputs[net] = (inputs.get(net, (index,))[0], index)
    for net, (first, last) in inputs.items():
        if any(other != net and first < other_first < last for other, (other_first, _) in inputs.items()):
            raise TopologyError(f"{title}: input {net} has gates on both sides of another input")
    links = plan_links(title, columns)
    extent = {side: side_extent(title, columns, side) for side in SIDES}
    rows = device_rows(title, columns)
    spans = {side: row_spans(columns, side, extent[side], rows[side]) for side in SIDES}
    levels, room = contact_levels(rows, spans)

    outputs = [index for index, column in enumerate(columns) if isinstance(column, Diffusion)
               and any(part and part[0] == output and part[1] for part in (column.n, column.p))]
    if not outputs:
        raise TopologyError(f"{title}: no diffusion column carries {output}")
    bus = (min(outputs), max(outputs)) if len(outputs) > 1 else None
    if bus is None:
        column = columns[outputs[0]]
        if not all(part and part[0] == output and part[1] for part in (column.n, column.p)):
            raise TopologyError(f"{title}: a single output column must carry {output} on both rows")
    contacts, straps = plan_straps(title, columns, output, bus, room)
    return Plan(title, columns, output, input_tracks, rows, extent, spans, levels, contacts, straps, inputs, links,
                bus, labelled)


def plan_links(title, columns):
    """Poly that joins the upper half of each split column to the nearest whole column of its input.

    The link runs just under the pMOS row, so every gate column that it passes must carry the same
    input on the pMOS row.
    """
    links = []
    for index, column in enumerate(columns):
        if not (isinstance(column, Gate) and column.split):
            continue
        net = column.p[0]
        whole = [other for other, gate in enumerate(columns)
                 if isinstance(gate, Gate) and not gate.split and (gate.n or gate.p)[0] == net]
        if not whole:
            raise TopologyError(f"{title}: the pMOS gate on {net} at column {index} has no whole column of "
                                f"{net} to join")
        nearest = min(whole, key=lambda other: (abs(other - index), other))
        first, last = sorted((nearest, index))
        passed = [gate for gate in columns[first:last + 1] if isinstance(gate, Gate)]
        if any(not gate.p or gate.p[0] != net for gate in passed):
            raise TopologyError(f"{title}: the pMOS gate on {net} at column {index} cannot be joined to column "
                                f"{nearest} under the pMOS row, which holds another input between them")
        links.append((net, first, last))
    return links


def side_extent(title, columns, side):
    """First and last column of a row's Activ, after checking that the row is one unbroken strip."""
    present = [index for index, column in enumerate(columns) if getattr(column, side)]
    if not present:
        raise TopologyError(f"{title}: the {side}MOS row has no device")
    first, last = present[0], present[-1]
    for index in range(first, last + 1):
        column = columns[index]
        part = getattr(column, side)
        if isinstance(column, Diffusion):
            if part is None:
                raise TopologyError(f"{title}: the {side}MOS Activ breaks at column {index}")
            continue
        if part is None and getattr(columns[index - 1], side)[0] != getattr(columns[index + 1], side)[0]:
            raise TopologyError(f"{title}: {side}MOS diffusion runs on under no gate from "
                                f"{getattr(columns[index - 1], side)[0]} to {getattr(columns[index + 1], side)[0]}")
    for index in (first, last):
        if not isinstance(columns[index], Diffusion) or not getattr(columns[index], side)[1]:
            raise TopologyError(f"{title}: the {side}MOS Activ must end on a contacted diffusion")
    return first, last


def device_rows(title, columns):
    """Bottom and top of the nMOS and pMOS Activ where each row is widest.

    Fingers of different widths share the row's edge next to the rail, so the contact levels of the
    straps hold along the whole row.
    """
    widths = {side: finger_widths(title, side, {getattr(column, side)[1] for column in columns
                                                if isinstance(column, Gate) and getattr(column, side)})
              for side in SIDES}
    n_width, p_width = widths["n"][-1], widths["p"][-1]
    n_bottom = max(N_BOTTOM, min(N_TOP_LIMIT - n_width, N_CONTACT_TOP - CONT - RULES["Cnt.c"]))
    return {"n": (n_bottom, n_bottom + n_width), "p": (P_TOP - p_width, P_TOP)}


def row_spans(columns, side, extent, row):
    """Bottom and top of the Activ at each column of a row.

    A gate column is as tall as its finger, and an empty one as its narrower neighbour device. A
    diffusion takes its narrower gate, so that its contacts stay clear of the step to a wider finger.
    """
    first, last = extent
    heights = {index: getattr(columns[index], side)[1] for index in range(first, last + 1)
               if isinstance(columns[index], Gate) and getattr(columns[index], side)}
    for index in range(first, last + 1):
        if isinstance(columns[index], Gate) and index not in heights:
            near = [heights[other] for other in (max((k for k in heights if k < index), default=None),
                                                 min((k for k in heights if k > index), default=None))
                    if other is not None]
            heights[index] = min(near)
    for index in range(first, last + 1):
        if isinstance(columns[index], Diffusion):
            heights[index] = min(heights[other] for other in (index - 1, index + 1) if other in heights)
    if side == "n":
        return {index: (row[0], row[0] + height) for index, height in heights.items()}
    return {index: (row[1] - height, row[1]) for index, height in heights.items()}


def contact_levels(rows, spans):
    """One contact's span at each strap level, and whether a row holds both levels.

    The outer level lies next to the rail. The inner level lies as close to it as a supply's
    Metal1 ending on an outer contact allows, to keep the straps away from the input pads.
    """
    step = CONT + END_CAP + RULES["M1.b"]
    n_outer = (rows["n"][0] + RULES["Cnt.c"], rows["n"][0] + RULES["Cnt.c"] + CONT)
    n_inner = (n_outer[1] + END_CAP + RULES["M1.b"], n_outer[1] + step)
    p_outer = (rows["p"][1] - RULES["Cnt.c"] - CONT, rows["p"][1] - RULES["Cnt.c"])
    p_inner = (p_outer[0] - step, p_outer[0] - END_CAP - RULES["M1.b"])
    n_top = min(top for _, top in spans["n"].values())
    p_bottom = max(bottom for bottom, _ in spans["p"].values())
    room = {"n": n_inner[1] <= min(n_top - RULES["Cnt.c"], N_CONTACT_TOP),
            "p": p_inner[0] >= max(p_bottom + RULES["Cnt.c"], P_CONTACT_BOTTOM)}
    return {"n": {"inner": n_inner, "outer": n_outer}, "p": {"inner": p_inner, "outer": p_outer}}, room


def plan_straps(title, columns, output, bus, room):
    """Contacts of every contacted diffusion and the Metal1 straps that join an inner node.

    A net other than a supply or the output that is contacted in more than one diffusion of a row is
    joined by straps from each contact to the next, each strap on the inner or the outer contact
    level of the row. A strap may not pass over a contact on its own level, and the supplies must
    reach their rail and the output the other row, so the levels are chosen by trying all of them.
    """
    contacts, segments = {}, []
    for side in SIDES:
        found = {}
        for index, column in enumerate(columns):
            part = getattr(column, side) if isinstance(column, Diffusion) else None
            if part and part[1]:
                found.setdefault(part[0], []).append(index)
        for net, places in found.items():
            if net in (SUPPLIES[side], output) or len(places) == 1:
                for index in places:
                    contacts[(side, index)] = "stack"
                continue
            segments += [(side, net, first, last) for first, last in zip(places, places[1:])]
    if len(segments) > 16:
        raise TopologyError(f"{title}: {len(segments)} straps are more than the planner tries")

    best = None
    for choice in range(2 ** len(segments)):
        straps = [(*segment, ("inner", "outer")[(choice >> k) & 1]) for k, segment in enumerate(segments)]
        levels = dict(contacts)
        for side, net, first, last, level in straps:
            for index in (first, last):
                held = levels.get((side, index), ())
                levels[(side, index)] = tuple(sorted({*held, level}))
        if not straps_fit(columns, output, bus, straps, levels, room):
            continue
        turns = sum(len(value) - 1 for value in levels.values() if value != "stack")
        if best is None or turns < best[0]:
            best = (turns, straps, levels)
    if best is None:
        raise TopologyError(f"{title}: the inner nodes cannot be strapped on two levels of each row")
    _, straps, levels = best
    return levels, straps


def straps_fit(columns, output, bus, straps, levels, room):
    """Whether straps on these levels keep clear of each other, the bus and the other contacts."""
    if any(not room[side] for side, *_ in straps):
        return False
    covers = {}
    for side, net, first, last, level in straps:
        for index in range(first + 1, last):
            column = columns[index]
            part = getattr(column, side) if isinstance(column, Diffusion) else None
            if part and part[1] and part[0] != net:
                covers.setdefault((side, index), set()).add(level)
    if bus:
        for index in range(bus[0], bus[1] + 1):
            part = getattr(columns[index], "p") if isinstance(columns[index], Diffusion) else None
            if part and part[1] and part[0] != output:
                covers.setdefault(("p", index), set()).add("inner")
    for key, covering in covers.items():
        side, index = key
        net = getattr(columns[index], side)[0]
        held = levels[key]
        if held == "stack":
            # a supply still reaches its rail from the outer level, and the output the other row from the inner
            wanted = "outer" if net == SUPPLIES[side] else "inner"
            if wanted in covering:
                return False
            levels[key] = (wanted,)
        elif covering & set(held):
            return False
    for a in range(len(straps)):
        for b in range(a + 1, len(straps)):
            side, net, first, last, level = straps[a]
            other = straps[b]
            if other[0] == side and other[4] == level and other[1] != net and \
                    not (last < other[2] or other[3] < first):
                return False
    if bus:
        for side, net, first, last, level in straps:
            if side == "p" and level == "inner" and not (last < bus[0] or bus[1] < first):
                return False
    return True


def draw_at(plan, places, length, width, offset):
    title, columns, rows, output = plan.title, plan.columns, plan.rows, plan.output
    piece = Slice(title, width)
    piece.draw_template()
    xs = [offset + place for place in places]
    reach = CONT_HALF + RULES["Cnt.c"]

    # ACTIVE, one strip a row, stepping where the finger width changes
    activ = {side: draw_activ(piece, plan, side, xs, reach) for side in SIDES}

    # LINKS under the pMOS row to the upper half of each split column
    linked = {}
    for net, first, last in plan.links:
        left, right = xs[first], xs[last] + RULES["Gat.a"]
        top = min(box.bottom for box in near(activ["p"], left, right)) - RULES["Gat.d"]
        link = piece.box("GatPoly", left, top - RULES["Gat.a"], right, top, net)
        linked.update({index: link.bottom for index in (first, last) if columns[index].split})

    # GATES, each as tall as it may grow until the pads are placed
    gates = []
    for index, column in enumerate(columns):
        if not isinstance(column, Gate):
            continue
        left, right = xs[index], xs[index] + RULES["Gat.a"]
        n_bottom = rows["n"][0] - RULES["Gat.c"]
        p_top = rows["p"][1] + RULES["Gat.c"]
        if column.split:
            piece.box("GatPoly", left, linked[index], right, p_top, column.p[0])
            shape = piece.box("GatPoly", left, n_bottom, right, plan.spans["n"][index][1] + RULES["Gat.c"],
                              column.n[0])
            gates.append(("n", index, column.n[0], shape))
            continue
        bottom = n_bottom if column.n else \
            max([box.top + RULES["Gat.d"] for box in near(activ["n"], left, right)], default=n_bottom)
        top = p_top if column.p else \
            min([box.bottom - RULES["Gat.d"] for box in near(activ["p"], left, right)], default=p_top)
        net = (column.n or column.p)[0]
        shape = piece.box("GatPoly", left, bottom, right, top, net)
        gates.append(("whole" if column.n and column.p else "n" if column.n else "p", index, net, shape))

    # OUTPUT BUS over the pMOS Activ, below the VDD contacts
    bus = None
    if plan.bus:
        bus = (xs[plan.bus[0]] - OUTPUT_HALF, xs[plan.bus[1]] + OUTPUT_HALF)
        piece.box("Metal1", bus[0], BUS[0], bus[1], BUS[1], output)

    # CONTACTS, SUPPLIES AND OUTPUT COLUMNS
    for index, column in enumerate(columns):
        if not isinstance(column, Diffusion):
            continue
        x = xs[index]
        spans = []
        for side in SIDES:
            part = getattr(column, side)
            if not part or not part[1]:
                continue
            net = part[0]
            held = plan.contacts[(side, index)]
            if held == "stack":
                centres = stacked(plan, side, net, index, x, bus)
            else:
                centres = [sum(plan.levels[side][level]) // 2 for level in held]
            if not centres:
                raise TopologyError(f"{title}: no room for a contact on {net} at x = {x} nm")
            for y in centres:
                piece.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF, net)
            bottom, top = min(centres) - CONT_HALF - END_CAP, max(centres) + CONT_HALF + END_CAP
            if net == output:
                spans.append((bottom, top))
            elif net == SUPPLIES[side]:
                bottom, top = (0, top) if side == "n" else (bottom, HEIGHT)
                piece.box("Metal1", x - SUPPLY_HALF, bottom, x + SUPPLY_HALF, top, net)
            elif len(centres) > 1:
                piece.box("Metal1", x - CONT_HALF, bottom, x + CONT_HALF, top, net)
        if spans:
            if bus:
                spans.append(BUS)
            low, high = min(span[0] for span in spans), max(span[1] for span in spans)
            piece.box("Metal1", x - OUTPUT_HALF, low, x + OUTPUT_HALF, high, output)

    # STRAPS of the inner nodes
    for side, net, first, last, level in plan.straps:
        bottom, top = plan.levels[side][level]
        piece.box("Metal1", xs[first] - CONT_HALF - END_CAP, bottom, xs[last] + CONT_HALF + END_CAP, top, net)

    # INPUT PADS
    tracks = []
    cost = 0
    bands = {}
    for net, (first, last) in plan.inputs.items():
        taken, length, band = place_pad(piece, net, xs[first], xs[last] + RULES["Gat.a"], tracks,
                                        plan.input_tracks, PAD_SHIFTS if plan.links else (0,))
        tracks += taken
        cost += length
        bands[net] = band

    # GATES of one row cut back to their row and their input's pad
    for kind, index, net, shape in gates:
        if kind == "whole":
            continue
        band = bands[net]
        if kind == "n":
            bottom, top = shape.bottom, max(plan.spans["n"][index][1] + RULES["Gat.c"], band[1])
        else:
            bottom, top = min(plan.spans["p"][index][0] - RULES["Gat.c"], band[0]), shape.top
        piece.reshape(shape, db.Box(shape.left, bottom, shape.right, top))

    # OUTPUT LABEL on a Metal2 track that no input uses
    if plan.labelled:
        label_output(piece, output, tracks)
    return piece, cost


def near(boxes, left, right):
    """The boxes that come within Gat.d of a poly column from left to right along x."""
    return [box for box in boxes if box.left - RULES["Gat.d"] < right and left < box.right + RULES["Gat.d"]]


def draw_activ(piece, plan, side, xs, reach):
    """Activ of one row, column by column; the boxes of the row."""
    first, last = plan.extent[side]
    columns, spans = plan.columns, plan.spans[side]
    boxes = []
    for index in range(first, last + 1):
        bottom, top = spans[index]
        if isinstance(columns[index], Gate):
            boxes.append(piece.box("Activ", xs[index], bottom, xs[index] + RULES["Gat.a"], top))
            continue
        left = xs[index - 1] + RULES["Gat.a"] if index > first else xs[index] - reach
        right = xs[index + 1] if index < last else xs[index] + reach
        boxes.append(piece.box("Activ", left, bottom, right, top))
        # the step to a wider finger keeps Gat.d from the narrower finger's poly
        for other, toward in ((index - 1, -1), (index + 1, 1)):
            if other not in spans or spans[other] == spans[index]:
                continue
            step_left, step_right = (left, xs[index + 1] - RULES["Gat.d"]) if toward < 0 else \
                (xs[index - 1] + RULES["Gat.a"] + RULES["Gat.d"], right)
            boxes.append(piece.box("Activ", step_left, spans[other][0], step_right, spans[other][1]))
    return boxes


def stacked(plan, side, net, index, x, bus):
    """Centres of a full contact stack on one diffusion of a row."""
    bottom, top = plan.spans[side][index]
    if side == "n":
        low, high = bottom + RULES["Cnt.c"], min(top - RULES["Cnt.c"], N_CONTACT_TOP)
    else:
        low, high = max(bottom + RULES["Cnt.c"], P_CONTACT_BOTTOM), top - RULES["Cnt.c"]
        near_bus = bus and bus[0] - RULES["M1.b"] < x + CONT_HALF and x - CONT_HALF < bus[1] + RULES["M1.b"]
        if net != plan.output and near_bus:
            low = max(low, UNDER_BUS_CONTACT_BOTTOM)
    return contact_stack(low, high, from_top=(side == "p"))


def place_pad(piece, net, gate_left, gate_right, taken, count=1, shifts=(0,)):
    """Poly band, contact and Metal1 pad with Via1 landings on `count` adjacent free tracks.

    The pad is placed where the poly and Metal1 that it adds, and the length over which they run
    along another input's poly or Metal1, are least. Returns the Metal2 tracks, that length and the
    band's bottom and top.
    """
    width = piece.width
    inner = [track for track in range(TRACK_X, width, TRACK_X)]
    starts = [track for track in inner
              if all(track + k * TRACK_X in inner and track + k * TRACK_X not in taken for k in range(count))]
    activ = piece.on("Activ")
    other_poly, other_metal = piece.others("GatPoly", net), piece.others("Metal1", net)
    best = None
    for shift, y in itertools.product(shifts, PAD_TRACKS):
        if best is not None and best[0][0] != abs(shift):
            break
        metal = blocked(piece.others("Metal1", net), y - PIN_HALF, y + PIN_HALF, RULES["M1.b"])
        middle = y + shift
        poly = (blocked(piece.others("GatPoly", net), middle - POLY_HALF, middle + POLY_HALF, RULES["Gat.b"])
                + blocked(activ, middle - POLY_HALF, middle + POLY_HALF, RULES["Gat.d"]))
        contact = blocked(activ, middle - CONT_HALF, middle + CONT_HALF, RULES["Cnt.e"])
        for x in range(gate_left - PAD_REACH, gate_right + PAD_REACH + 1, PAD_STEP):
            band = (min(x - POLY_HALF, gate_left), max(x + POLY_HALF, gate_right))
            if band[0] < EDGE_OTHER or band[1] > width - EDGE_OTHER:
                continue
            if not free(contact, x - CONT_HALF, x + CONT_HALF) or not free(poly, *band):
                continue
            for track in starts:
                last = track + (count - 1) * TRACK_X
                if min(abs(track - x), abs(last - x)) > PAD_REACH:
                    continue
                hull = (min(x - PAD_END, track - LANDING_ALONG), max(x + PAD_END, last + LANDING_ALONG))
                for left, right in pad_choices(hull):
                    if left < EDGE_OTHER or right > width - EDGE_OTHER or not free(metal, left, right):
                        continue
                    added = (right - left) + (band[1] - band[0]) - (gate_right - gate_left)
                    crossed = overlap(other_poly, left, right, y - PIN_HALF, y + PIN_HALF) \
                        + overlap(other_metal, band[0], band[1], middle - POLY_HALF, middle + POLY_HALF)
                    rank = (abs(shift), added + crossed, y, abs(x - gate_left))
                    if best is None or rank < best[0]:
                        best = (rank, y, middle, x, band, (left, right), track)
    if best is None:
        raise NoRoom(f"input {net} has no room for its pad on the tracks at y = "
                     + " and ".join(f"{y / 1000:g}" for y in PAD_TRACKS) + " um")
    (_, length, *_), y, middle, x, band, (left, right), track = best
    piece.box("GatPoly", band[0], middle - POLY_HALF, band[1], middle + POLY_HALF, net)
    piece.box("Cont", x - CONT_HALF, middle - CONT_HALF, x + CONT_HALF, middle + CONT_HALF, net)
    piece.box("Metal1", left, y - PIN_HALF, right, y + PIN_HALF, net)
    piece.label(net, track, y)
    return [track + k * TRACK_X for k in range(count)], length, (middle - POLY_HALF, middle + POLY_HALF)


def overlap(boxes, left, right, bottom, top):
    """Length along x over which a shape from left to right and bottom to top lies over `boxes`."""
    return sum(max(0, min(right, box.right) - max(left, box.left)) for box in boxes
               if box.bottom < top and bottom < box.top)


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
