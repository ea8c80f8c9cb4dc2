import klayout.db as db

from kumo.slices import edge, inverter, stack

LIBRARY = "kumo"
FAMILIES = {"inverter": (inverter, "Inverter"), "stack": (stack, "Stack")}


class Slices(db.Library):

    def __init__(self):
        super().__init__()
        self.description = "kumo-decoder slices"
        for module, pcell in FAMILIES.values():
            self.layout().register_pcell(pcell, getattr(module, pcell)())
        self.layout().register_pcell("Edge", edge.Edge())
        self.register(LIBRARY)


def family_of(cell):
    return FAMILIES[cell.family]
