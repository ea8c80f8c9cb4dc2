import itertools
import math

from kumo.topology import TopologyError, cell_named, folding, where
from kumo.slices.template import SIDES, Diffusion, FamilyPCell, Gate, draw_family, finger_widths, plan_strip

SUPPLY = {"n": "VSS", "p": "VDD"}
MAX_PLACEMENTS = 4096      # placements of the parallel devices that are ranked
MAX_PLANNED = 64           # of those, the best ranked that are planned before the search gives up


def series_side(cell):
    if len(cell.pull_down) == 1 and len(cell.pull_down[0]) > 1:
        return "n"
    if len(cell.pull_up) == 1 and len(cell.pull_up[0]) > 1:
        return "p"
    raise TopologyError(f"{cell.name}: neither network is a single series chain")


def chain_columns(title, chain, side, folded, output):
    """Inputs of the gate columns and nets of the diffusions of a folded series chain.

    The fingers of a device sit side by side and alternate between its two nodes, so a device of an
    even count starts and ends on the same node. Each device must start on the node that the one
    before it ends on; of the orders that share every such diffusion, the first that starts on the
    output is kept.
    """
    devices = []
    for position, (gate, _) in enumerate(chain):
        upper = output if position == 0 else f"{side}_{position}"
        lower = SUPPLY[side] if position == len(chain) - 1 else f"{side}_{position + 1}"
        devices.append((gate, *folded[f"{side}{gate}"], upper, lower))
    found = []
    for starts in itertools.product((0, 1), repeat=len(devices)):
        nets, gates = [], []
        for (gate, count, finger, upper, lower), start in zip(devices, starts):
            ends = (upper, lower) if start == 0 else (lower, upper)
            if nets and nets[-1] != ends[0]:
                break
            nets = nets or [ends[0]]
            for copy in range(count):
                gates.append((gate, finger))
                nets.append(ends[(copy + 1) % 2])
        else:
            found.append((nets[0] != output, nets, gates))
    if not found:
        raise TopologyError(f"{title}: no order of the folded {side}MOS chain shares every diffusion between "
                            f"its devices")
    _, nets, gates = min(found, key=lambda entry: entry[0])
    return nets, gates


def columns_for(cell, nm):
    """Series chain folded device by device, the parallel devices placed on columns of their inputs.

    Inner nodes that recur are contacted and strapped. The placements of the parallel devices are
    ranked by their output diffusion on the parallel row, so that its drain capacitance is least, and
    the first that the template can join is kept.
    """
    title = where(cell, nm)
    folded = folding(cell, nm)
    for side in SIDES:
        # refused here, before any placement is tried, so that the message names the rows
        finger_widths(title, side, {finger for key, (_, finger) in folded.items() if key[0] == side})
    series = series_side(cell)
    parallel = "p" if series == "n" else "n"
    networks = {"n": cell.pull_down, "p": cell.pull_up}
    (chain,) = networks[series]
    branches = [branch for branch in networks[parallel] if len(branch) == 1]
    if sorted(gate for (gate, _), in branches) != sorted(gate for gate, _ in chain) \
            or len(branches) != len(networks[parallel]):
        raise TopologyError(f"{title}: the parallel network must hold one device per series input")

    nets, gates = chain_columns(title, chain, series, folded, cell.output)
    repeated = {net for net in nets if nets.count(net) > 1}
    series_diffusions = [(net, net in (cell.output, SUPPLY[series]) or net in repeated) for net in nets]

    choices = []
    for (gate, _), in branches:
        count, finger = folded[f"{parallel}{gate}"]
        places = [index for index, (name, _) in enumerate(gates) if name == gate]
        if count > len(places):
            raise TopologyError(f"{title}: {parallel}{gate} needs {count} fingers, more than the "
                                f"{len(places)} gate column(s) of its input")
        choices.append([(gate, finger, tuple(places[start:start + count]))
                        for start in range(len(places) - count + 1)])

    placements = math.prod(len(choice) for choice in choices)
    if placements > MAX_PLACEMENTS:
        raise TopologyError(f"{title}: the {parallel}MOS devices have {placements} placements, more than the "
                            f"{MAX_PLACEMENTS} that the search ranks")
    ranked = []
    for order, placement in enumerate(itertools.product(*choices)):
        held = {place: (gate, finger) for gate, finger, places in placement for place in places}
        for phase_index, phase in enumerate((SUPPLY[parallel], cell.output)):
            columns = parallel_columns(cell.output, SUPPLY[parallel], series, parallel, series_diffusions, gates,
                                       held, phase)
            ranked.append(((output_reach(columns, parallel, cell.output), order, phase_index), columns))
    ranked.sort(key=lambda entry: entry[0])

    first_error = None
    for _, columns in ranked[:MAX_PLANNED]:
        try:
            plan_strip(title, columns, cell.output, cell.input_tracks)
        except TopologyError as error:
            first_error = first_error or error
            continue
        return columns
    reason = str(first_error).removeprefix(f"{title}: ")
    raise TopologyError(f"{title}: no placement of the {parallel}MOS devices can be drawn "
                        f"({min(len(ranked), MAX_PLANNED)} tried, least output diffusion first); the first gave: "
                        f"{reason}")


def parallel_columns(output, supply, series, parallel, series_diffusions, gates, held, phase):
    """Columns with the parallel row alternating output and supply under the held gate columns.

    Between held columns the diffusion runs on under the empty gates. Each output run is contacted
    once, where the series row carries the output if it can be; a supply run wherever the series row
    is contacted anyway, and at the row's ends.
    """
    first, last = min(held), max(held) + 1
    nets, net = {}, phase
    for index in range(first, last + 1):
        nets[index] = net
        if index in held:
            net = supply if net == output else output
    runs, start = [], first
    for index in range(first, last + 1):
        if index == last or index in held:
            runs.append(list(range(start, index + 1)))
            start = index + 1
    marked = set()
    for run in runs:
        if nets[run[0]] == output:
            aligned = [index for index in run if series_diffusions[index][0] == output]
            contacted = [index for index in run if series_diffusions[index][1]]
            marked.add((aligned or contacted or run)[0])
        else:
            marked.update(index for index in run if series_diffusions[index][1] or index in (first, last))
            if not any(index in marked for index in run):
                marked.add(run[0])

    columns = []
    for index, (net, contact) in enumerate(series_diffusions):
        here = (nets[index], index in marked) if first <= index <= last else None
        columns.append(Diffusion(**{series: (net, contact), parallel: here}))
        if index < len(gates):
            columns.append(Gate(**{series: gates[index], parallel: held.get(index)}))
    return columns


def output_reach(columns, side, output):
    """Columns that the output's diffusion spans on one row, counting the empty gates it runs under."""
    count, inside = 0, False
    for column in columns:
        part = getattr(column, side)
        if isinstance(column, Diffusion):
            inside = bool(part) and part[0] == output
            count += inside
        elif part is None and inside:
            count += 1
    return count


def draw(cell, widths=None):
    return draw_family(cell, widths, "stack", columns_for)


def build(name, widths=None):
    return draw(cell_named(name), widths)


class Stack(FamilyPCell):
    default = "kumo_nand2_1"
    example = "nA=0.96"
    build = staticmethod(build)
