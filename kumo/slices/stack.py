import klayout.db as db

from kumo.tech import GRID, RULES
from kumo.topology import UNIT_UM, TopologyError, cell_named, check_scale, finger_widths, where
from kumo.slices.template import (
    CONT_HALF, END_CAP, EDGE_OTHER, HEIGHT, MAX_FINGER, N_BOTTOM, OUTPUT_HALF, P_TOP, TRACK_X, TRACK_Y,
    Diffusion, Gate, Slice, choose_offset, column_positions, contact_stack, label_on_net, width_for)

SUPPLY = {"n": "VSS", "p": "VDD"}
STRAP_HALF = 120            # input straps are 0.24 um tall: a Via1 lands with M1.c1 along them
BUS_HEIGHT = RULES["M1.a"]
BUS_CLEAR = 40              # bus edge to the parallel strip's Activ edge
# An output vertical at a row end must keep M1.b from the end cap of the first strap, whose
# contact sits on the first gate, so that end of the diffusion is stretched beyond Cnt.f.
END_STRETCH = OUTPUT_HALF + RULES["M1.b"] + END_CAP - RULES["Gat.a"] // 2 - RULES["Cnt.f"]


def series_side(cell):
    if len(cell.pull_down) == 1 and len(cell.pull_down[0]) > 1:
        return "n"
    if len(cell.pull_up) == 1 and len(cell.pull_up[0]) > 1:
        return "p"
    raise TopologyError(f"{cell.name}: neither network is a single series chain")


def plan(cell, scale, fingers):
    """Gate columns (input, series finger, parallel finger) and diffusion nets, left to right."""
    title = where(cell, scale, fingers)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or not 1 <= fingers <= 2:
        raise TopologyError(f"{title}: this family draws one or two chain copies (fingers = 1 or 2)")
    check_scale(scale)
    series = series_side(cell)
    parallel = "p" if series == "n" else "n"
    networks = {"n": cell.pull_down, "p": cell.pull_up}
    (chain,) = networks[series]
    branches = {branch[0][0]: branch[0][1] for branch in networks[parallel] if len(branch) == 1}
    if sorted(branches) != sorted(gate for gate, _ in chain) or len(branches) != len(networks[parallel]):
        raise TopologyError(f"{title}: the parallel network must hold one device per series input")

    def finger(side, gate, units):
        polarity = "nMOS" if side == "n" else "pMOS"
        label = f"{title}: {polarity} {gate}"
        width = round(finger_widths(round(units * UNIT_UM * scale, 6), fingers, label)[0] * 1000)
        if width > MAX_FINGER[side]:
            raise TopologyError(f"{label}: finger of {width / 1000} um is wider than "
                                f"the {MAX_FINGER[side] / 1000} um that the row holds")
        return width

    gates = []
    for copy in range(fingers):
        order = chain if copy % 2 == 0 else tuple(reversed(chain))
        gates += [(gate, finger(series, gate, units), finger(parallel, gate, branches[gate])) for gate, units in order]
    length = len(chain)
    nets = []
    for index in range(len(gates) + 1):
        copy, position = divmod(index, length)
        if position == 0:
            series_net = (cell.output if copy % 2 == 0 else SUPPLY[series], True)
        else:
            series_net = (f"{series}{copy}_{position}", False)
        nets.append({series: series_net, parallel: (cell.output if index % 2 == 0 else SUPPLY[parallel], True)})
    return series, parallel, gates, nets


def draw(cell, scale=1.0, fingers=None):
    if cell.family != "stack":
        raise TopologyError(f"topology: {cell.name!r} is not a series-parallel gate")
    fingers = cell.fingers if fingers is None else fingers
    title = where(cell, scale, fingers)
    output = cell.output
    series, parallel, gates, nets = plan(cell, scale, fingers)
    if len({width for _, width, _ in gates}) > 1 or len({width for _, _, width in gates}) > 1:
        raise TopologyError(f"{title}: fingers of one strip must share one width")
    widths = {series: gates[0][1], parallel: gates[0][2]}
    rows = {"n": (N_BOTTOM, N_BOTTOM + widths["n"]), "p": (P_TOP - widths["p"], P_TOP)}
    verticals = [index for index, net in enumerate(nets) if net["n"][0] == output and net["p"][0] == output]
    if not set(verticals) <= {0, len(nets) - 1}:
        raise TopologyError(f"{title}: the output would cross the input straps inside the row")

    # COLUMN PLACES
    columns = [Diffusion(**nets[0])]
    for (gate, series_width, parallel_width), net in zip(gates, nets[1:]):
        columns.append(Gate(**{series: (gate, series_width), parallel: (gate, parallel_width)}))
        columns.append(Diffusion(**net))
    # diffusion k is column 2k
    places, length = column_positions(columns, {2 * index: END_STRETCH for index in verticals})
    width = width_for(length)
    piece = Slice(title, width)
    offset = choose_offset(piece, columns, places, length, output)
    xs = [offset + place for column, place in zip(columns, places) if isinstance(column, Diffusion)]
    lefts = [offset + place for column, place in zip(columns, places) if isinstance(column, Gate)]
    piece.draw_template()

    # ACTIVE AND GATES
    for side in ("n", "p"):
        piece.box("Activ", offset, rows[side][0], offset + length, rows[side][1])
    for (gate, _, _), left in zip(gates, lefts):
        piece.box("GatPoly", left, rows["n"][0] - RULES["Gat.c"], left + RULES["Gat.a"], rows["p"][1] + RULES["Gat.c"], gate)

    # OUTPUT BUS along the inner edge of the parallel strip
    # It may run over the Activ, but keeps M1.b from the supply contact nearest the rail.
    supply_room = RULES["Cnt.c"] + 2 * CONT_HALF + RULES["M1.b"] + END_CAP
    if parallel == "p":
        top = min(rows["p"][0] - BUS_CLEAR, rows["p"][1] - supply_room)
        bus = (top - BUS_HEIGHT, top)
    else:
        bottom = max(rows["n"][1] + BUS_CLEAR, rows["n"][0] + supply_room)
        bus = (bottom, bottom + BUS_HEIGHT)
    output_columns = [x for x, net in zip(xs, nets) if net[parallel][0] == output]
    piece.box("Metal1", min(output_columns) - CONT_HALF, bus[0], max(output_columns) + CONT_HALF, bus[1], output)

    # CONTACTS, SUPPLIES AND OUTPUT COLUMNS
    spans = {}
    for index, (x, net) in enumerate(zip(xs, nets)):
        for side in ("n", "p"):
            name_, contacted = net[side]
            if not contacted:
                continue
            bottom, top = rows[side][0] + RULES["Cnt.c"], rows[side][1] - RULES["Cnt.c"]
            if side == parallel and name_ != output:
                if side == "p":
                    bottom = max(bottom, bus[1] + RULES["M1.b"] + END_CAP)
                else:
                    top = min(top, bus[0] - RULES["M1.b"] - END_CAP)
            centres = contact_stack(bottom, top, from_top=(side == "p"))
            if not centres:
                raise TopologyError(f"{title}: no room for a contact on {name_} at x = {x} nm")
            for y in centres:
                piece.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF, name_)
            low, high = min(centres) - CONT_HALF - END_CAP, max(centres) + CONT_HALF + END_CAP
            if name_ == "VSS":
                low = 0
            elif name_ == "VDD":
                high = HEIGHT
            elif side == parallel:
                low, high = min(low, bus[0]), max(high, bus[1])
            spans.setdefault(index, []).append((low, high))
            half = OUTPUT_HALF if name_ == output else CONT_HALF
            piece.box("Metal1", x - half, low, x + half, high, name_)
    for index in verticals:
        low = min(span[0] for span in spans[index])
        high = max(span[1] for span in spans[index])
        piece.box("Metal1", xs[index] - OUTPUT_HALF, low, xs[index] + OUTPUT_HALF, high, output)

    # INPUT STRAPS, one Metal1 track each between the rows
    if parallel == "p":
        floor = max(rows["n"][1] + RULES["Cnt.e"] + CONT_HALF, rows["n"][1] + RULES["M1.b"] + STRAP_HALF)
        ceiling = min(rows["p"][0] - RULES["Cnt.e"] - CONT_HALF, bus[0] - RULES["M1.b"] - STRAP_HALF)
    else:
        floor = max(rows["n"][1] + RULES["Cnt.e"] + CONT_HALF, bus[1] + RULES["M1.b"] + STRAP_HALF)
        ceiling = min(rows["p"][0] - RULES["Cnt.e"] - CONT_HALF, rows["p"][0] - RULES["M1.b"] - STRAP_HALF)
    tracks = [y for y in range(TRACK_Y, HEIGHT, TRACK_Y) if floor <= y <= ceiling]
    inputs = list(dict.fromkeys(gate for gate, _, _ in gates))
    if len(tracks) < len(inputs):
        raise TopologyError(f"{title}: {len(inputs)} inputs need {len(inputs)} strap tracks, "
                            f"the gap between the rows holds {len(tracks)}")
    middle = (floor + ceiling) / 2
    tracks = sorted(sorted(tracks, key=lambda y: abs(y - middle))[:len(inputs)])
    keep_left = xs[0] + OUTPUT_HALF + RULES["M1.b"] if 0 in verticals else EDGE_OTHER
    keep_right = xs[-1] - OUTPUT_HALF - RULES["M1.b"] if len(nets) - 1 in verticals else width - EDGE_OTHER
    for net, y in zip(inputs, tracks):
        centres = [left + RULES["Gat.a"] // 2 for (gate, _, _), left in zip(gates, lefts) if gate == net]
        for x in centres:
            piece.box("GatPoly", x - CONT_HALF - RULES["Cnt.d"], y - CONT_HALF - RULES["Cnt.d"],
                      x + CONT_HALF + RULES["Cnt.d"], y + CONT_HALF + RULES["Cnt.d"], net)
            piece.box("Cont", x - CONT_HALF, y - CONT_HALF, x + CONT_HALF, y + CONT_HALF, net)
        left, right = min(centres) - CONT_HALF - END_CAP, max(centres) + CONT_HALF + END_CAP
        pin = pin_track(left, right, keep_left, keep_right)
        if pin is None or left < keep_left or right > keep_right:
            raise TopologyError(f"{title}: input {net} has no track crossing on its strap")
        left, right = lengthen(min(left, pin - 150), max(right, pin + 150), keep_left, keep_right)
        strap = db.Box(left, y - STRAP_HALF, right, y + STRAP_HALF)
        if strap.area() < RULES["M1.d"]:
            raise TopologyError(f"{title}: the strap of input {net} is {strap.area() / 1e6:g} um2, "
                                f"under the {RULES['M1.d'] / 1e6:g} um2 of M1.d, and has no room to grow")
        if not piece.clear_of("Metal1", strap, net):
            raise TopologyError(f"{title}: the strap of input {net} is too close to another net")
        piece.box("Metal1", left, y - STRAP_HALF, right, y + STRAP_HALF, net)
        piece.label(net, pin, y)

    label_on_net(piece, output)
    return piece


def build(name, scale=1.0, fingers=None):
    return draw(cell_named(name), scale, fingers)


def lengthen(left, right, keep_left, keep_right):
    """Grow a strap evenly about its middle to the Metal1 area of M1.d, inside the keep-out."""
    wanted = -(-RULES["M1.d"] // (2 * STRAP_HALF * GRID)) * GRID
    short = wanted - (right - left)
    if short <= 0:
        return left, right
    left -= -(-short // 2 // GRID) * GRID
    right = left + wanted
    if left < keep_left:
        left, right = keep_left, keep_left + wanted
    if right > keep_right:
        left, right = max(keep_left, keep_right - wanted), keep_right
    return left, right


def pin_track(left, right, keep_left, keep_right):
    """The Metal2 track nearest the strap's middle whose 0.3 um pad stays inside the keep-out."""
    middle = (left + right) // 2
    choices = [track for track in range(TRACK_X, keep_right, TRACK_X)
               if track - 150 >= keep_left and track + 150 <= keep_right]
    return min(choices, key=lambda track: abs(track - middle)) if choices else None


class Stack(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("topology", self.TypeString, "Topology", default="kumo_nand2_1")
        self.param("scale", self.TypeDouble, "Size in unit gates", default=1.0)
        self.param("fingers", self.TypeInt, "Chain copies (0: the table's)", default=0)

    def display_text_impl(self):
        return f"{self.topology} x{self.scale}"

    def produce_impl(self):
        build(self.topology, self.scale, self.fingers or None).produce(self.layout, self.cell)
