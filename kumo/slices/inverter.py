import klayout.db as db

from kumo.topology import UNIT_UM, TopologyError, cell_named, check_scale, finger_widths, where
from kumo.slices.template import Diffusion, Gate, Slice, column_positions, draw_gate, width_for


def columns_for(cell, scale, fingers):
    (((gate, n_units),),) = cell.pull_down
    (((_, p_units),),) = cell.pull_up
    check_scale(scale)
    title = where(cell, scale, fingers)
    n_finger = finger_widths(round(n_units * UNIT_UM * scale, 6), fingers, f"{title}: nMOS {gate}")[0]
    p_finger = finger_widths(round(p_units * UNIT_UM * scale, 6), fingers, f"{title}: pMOS {gate}")[0]
    columns = [Diffusion(("VSS", True), ("VDD", True))]
    for finger in range(fingers):
        columns.append(Gate((gate, round(n_finger * 1000)), (gate, round(p_finger * 1000))))
        net = cell.output if finger % 2 == 0 else None
        columns.append(Diffusion((net or "VSS", True), (net or "VDD", True)))
    return columns


def draw(cell, scale=1.0, fingers=None):
    if cell.family != "inverter":
        raise TopologyError(f"topology: {cell.name!r} is not an inverter")
    fingers = cell.fingers if fingers is None else fingers
    columns = columns_for(cell, scale, fingers)
    _, length = column_positions(columns)
    piece = Slice(where(cell, scale, fingers), width_for(length))
    piece.draw_template()
    draw_gate(piece, columns, bus_side="n", output=cell.output)
    return piece


def build(name, scale=1.0, fingers=None):
    return draw(cell_named(name), scale, fingers)


class Inverter(db.PCellDeclarationHelper):

    def __init__(self):
        super().__init__()
        self.param("topology", self.TypeString, "Topology", default="kumo_inv_1")
        self.param("scale", self.TypeDouble, "Size in unit inverters", default=1.0)
        self.param("fingers", self.TypeInt, "Fingers (0: the table's)", default=0)

    def display_text_impl(self):
        return f"{self.topology} x{self.scale} f{self.fingers}"

    def produce_impl(self):
        build(self.topology, self.scale, self.fingers or None).produce(self.layout, self.cell)
