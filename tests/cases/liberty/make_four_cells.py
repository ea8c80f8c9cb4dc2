import pathlib

from kumo.char import liberty
from kumo.char.models import Corner
from kumo.char.nldm import LOADS_PF, SLEW_FACTORS, CellModel, CornerModel, Grid, Tables, arcs_of
from kumo.topology import CELLS

HERE = pathlib.Path(__file__).resolve().parent
CELLS_WRITTEN = ("kumo_inv_1", "kumo_nand2_1", "kumo_nand4f_1", "kumo_nor2_1")
AREAS = {"kumo_inv_1": 5.4432, "kumo_nand2_1": 7.2576, "kumo_nand4f_1": 16.3296, "kumo_nor2_1": 9.072}
CORNER = Corner("typ_1p20V_25C", "tt", 1.2, 25.0)
COMMAND = "python -m kumo.char.nldm --out build/lib"
ROWS, COLUMNS = range(len(SLEW_FACTORS)), range(len(LOADS_PF))


class Stub:
    def __init__(self, cell):
        self.cell, self.inputs, self.output, self.function = cell.name, cell.inputs, cell.output, cell.function
        self.ports = cell.ports


def tables(seed):
    """Tables that differ by arc and by kind, with figures of seven digits that the writer rounds to six."""
    def rows(kind):
        return tuple(tuple((seed + kind + (i + 1) * (j + 2) * 1.0000013) * 1e-12 for j in COLUMNS) for i in ROWS)

    energy = tuple(tuple((1e-16 * (i - j) - 0.1e-15) * (1 + 0.01 * seed) for j in COLUMNS) for i in ROWS)
    return Tables(rows(0), rows(1), rows(2), rows(3), energy, tuple(tuple(-value for value in row) for row in energy),
                  (2.4 + 0.1 * seed) * 1e-15, (2.5 + 0.1 * seed) * 1e-15)


def leakage(cell):
    inputs = CELLS[cell].inputs
    states = {}
    for number in range(2 ** len(inputs)):
        levels = [(number >> (len(inputs) - 1 - k)) & 1 for k in range(len(inputs))]
        name = "&".join(pin if level else f"!{pin}" for pin, level in zip(inputs, levels))
        states[name] = (10.0000017 + 7.3 * number) * 1e-12
    return states


def model():
    cells = []
    for seed, name in enumerate(CELLS_WRITTEN):
        cell = CELLS[name]
        arcs = tuple((arc, tables(seed + k)) for k, arc in enumerate(arcs_of(Stub(cell))))
        cells.append(CellModel(name, AREAS[name], cell.function, cell.inputs, cell.output, arcs, leakage(name)))
    return CornerModel(CORNER, Grid.from_unit(59.98e-12, 9.65e-15), tuple(cells))


def main():
    text = liberty.library_text(model(), COMMAND)
    first = "/* Written by tests/cases/liberty/make_four_cells.py: kumo.char.liberty's text of made-up figures. */"
    (HERE / "four_cells.lib").write_text(f"{first}\n{text}")


if __name__ == "__main__":
    main()
