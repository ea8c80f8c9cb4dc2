import klayout.db as db

from kumo.topology import TopologyError, cell_named, folding, parse_widths, sizes, where
from kumo.slices.template import Diffusion, Gate, draw_strip


def columns_for(cell, nm):
    (((gate, _),),) = cell.pull_down
    count, n_finger = folding(cell, nm)[f"n{gate}"]
    _, p_finger = folding(cell, nm)[f"p{gate}"]
    columns = [Diffusion(("VSS", True), ("VDD", True))]
    for finger in range(count):
        columns.append(Gate((gate, n_finger), (gate, p_finger)))
        net = cell.output if finger % 2 == 0 else None
        columns.append(Diffusion((net or "VSS", True), (net or "VDD", True)))
    return columns


def draw(cell, widths=None):
    if cell.family != "inverter":
        raise TopologyError(f"topology: {cell.name!r} is not an inverter")
    nm = sizes(cell, widths)
    return draw_strip(where(cell, nm), columns_for(cell, nm), cell.output)


def build(name, widths=None):
    return draw(cell_named(name), widths)


class Inverter(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("topology", self.TypeString, "Topology", default="kumo_inv_1")
        self.param("widths", self.TypeList, "Device widths in um (nA=0.48); empty: the table's", default=[])

    def display_text_impl(self):
        return " ".join([self.topology, *self.widths])

    def produce_impl(self):
        build(self.topology, parse_widths(self.widths)).produce(self.layout, self.cell)
