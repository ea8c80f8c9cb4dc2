from kumo.topology import TopologyError, cell_named, folding, where
from kumo.slices.template import Diffusion, FamilyPCell, Gate, draw_family

SUPPLY = {"n": "VSS", "p": "VDD"}


def series_side(cell):
    if len(cell.pull_down) == 1 and len(cell.pull_down[0]) > 1:
        return "n"
    if len(cell.pull_up) == 1 and len(cell.pull_up[0]) > 1:
        return "p"
    raise TopologyError(f"{cell.name}: neither network is a single series chain")


def columns_for(cell, nm):
    """One finger a device: the chain from the output to its supply, the parallel devices alongside.

    The parallel side alternates output and supply, so the chain's output end and every other
    parallel diffusion carry the output.
    """
    title = where(cell, nm)
    folded = folding(cell, nm)
    series = series_side(cell)
    parallel = "p" if series == "n" else "n"
    networks = {"n": cell.pull_down, "p": cell.pull_up}
    (chain,) = networks[series]
    branches = [branch for branch in networks[parallel] if len(branch) == 1]
    if sorted(gate for (gate, _), in branches) != sorted(gate for gate, _ in chain) \
            or len(branches) != len(networks[parallel]):
        raise TopologyError(f"{title}: the parallel network must hold one device per series input")

    columns = [Diffusion(**{series: (cell.output, True), parallel: (cell.output, True)})]
    for position, (gate, _) in enumerate(chain, 1):
        columns.append(Gate(**{series: (gate, folded[f"{series}{gate}"][1]),
                               parallel: (gate, folded[f"{parallel}{gate}"][1])}))
        last = position == len(chain)
        series_net = (SUPPLY[series], True) if last else (f"{series}_{position}", False)
        parallel_net = (cell.output if position % 2 == 0 else SUPPLY[parallel], True)
        columns.append(Diffusion(**{series: series_net, parallel: parallel_net}))
    return columns


def draw(cell, widths=None):
    return draw_family(cell, widths, "stack", columns_for)


def build(name, widths=None):
    return draw(cell_named(name), widths)


class Stack(FamilyPCell):
    default = "kumo_nand2_1"
    example = "nA=0.96"
    build = staticmethod(build)
