from kumo.topology import TopologyError, cell_named, folding, where
from kumo.slices.template import Diffusion, FamilyPCell, Gate, draw_family

SUPPLY = {"n": "VSS", "p": "VDD"}


def columns_for(cell, nm):
    """An inverter folded device by device, with any nMOS clamps on the output after its own fingers.

    Both rows alternate supply and output from the left, so the output diffusions line up. A row
    with fewer fingers ends early, and a clamp's finger under a pMOS finger of the inverter shares
    the column with it, its poly cut between the rows.
    """
    title = where(cell, nm)
    (((gate, _),),) = cell.pull_up
    first, *clamps = cell.pull_down
    if first != ((gate, first[0][1]),) or any(len(branch) != 1 for branch in clamps):
        raise TopologyError(f"{title}: the inverter family takes one device per network on one input, "
                            f"and single nMOS clamps")
    folded = folding(cell, nm)
    fingers = {"n": [], "p": []}
    for side, device in [("n", gate), *(("n", clamp) for (clamp, _), in clamps), ("p", gate)]:
        count, width = folded[f"{side}{device}"]
        fingers[side] += [(device, width)] * count

    columns = [Diffusion(("VSS", True), ("VDD", True))]
    for finger in range(max(len(fingers["n"]), len(fingers["p"]))):
        held = {side: fingers[side][finger] if finger < len(fingers[side]) else None for side in SUPPLY}
        columns.append(Gate(**held))
        net = {side: cell.output if finger % 2 == 0 else SUPPLY[side] for side in SUPPLY}
        columns.append(Diffusion(**{side: (net[side], True) if held[side] else None for side in SUPPLY}))
    return columns


def draw(cell, widths=None):
    return draw_family(cell, widths, "inverter", columns_for)


def build(name, widths=None):
    return draw(cell_named(name), widths)


class Inverter(FamilyPCell):
    default = "kumo_inv_1"
    example = "nA=0.48"
    build = staticmethod(build)
