from kumo.topology import cell_named, folding
from kumo.slices.template import Diffusion, FamilyPCell, Gate, draw_family


def columns_for(cell, nm):
    (((gate, _),),) = cell.pull_down
    folded = folding(cell, nm)
    count, n_finger = folded[f"n{gate}"]
    _, p_finger = folded[f"p{gate}"]
    columns = [Diffusion(("VSS", True), ("VDD", True))]
    for finger in range(count):
        columns.append(Gate((gate, n_finger), (gate, p_finger)))
        net = cell.output if finger % 2 == 0 else None
        columns.append(Diffusion((net or "VSS", True), (net or "VDD", True)))
    return columns


def draw(cell, widths=None):
    return draw_family(cell, widths, "inverter", columns_for)


def build(name, widths=None):
    return draw(cell_named(name), widths)


class Inverter(FamilyPCell):
    default = "kumo_inv_1"
    example = "nA=0.48"
    build = staticmethod(build)
