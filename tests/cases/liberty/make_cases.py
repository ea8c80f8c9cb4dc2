import pathlib
import re

HERE = pathlib.Path(__file__).resolve().parent
SOURCE = "lib/kumo_typ_1p20V_25C.lib"
OPEN = re.compile(r"\s*(\w+) \(([^)]*)\) \{$")
DIGITS_300 = "6" * 300
FRACTION_300 = "0.0" + "691683" + "0" * 291 + "1"
OUTPUTS = ("Y", "WL")             # pins kept; the Verilog reads the wordline driver's WL
ROW, COLUMN = 5, 3                # the point of the Verilog's delays, kumo.netlist.SPECIFY_POINT counted from 1


def trimmed(lines):
    """The library with only cell_rise, cell_fall and the internal power of kumo_inv_1 under its cells' outputs."""
    kept, cell, depth = [], None, 0
    for line in lines:
        if depth:
            depth += line.count("{") - line.count("}")
            continue
        found = OPEN.match(line)
        if found:
            kind, name = found.groups()
            cell = name if kind == "cell" else cell
            if (kind in ("leakage_power", "rise_transition", "fall_transition")
                    or (kind == "internal_power" and cell != "kumo_inv_1") or (kind == "pin" and name not in OUTPUTS)):
                depth = 1
                continue
        kept.append(line)
    return kept


def table(lines, cell, related, name):
    """Line numbers of the rows of one table, found in the order that kumo.char.liberty writes."""
    start = lines.index(f"  cell ({cell}) {{")
    start = lines.index(f'        related_pin : "{related}";', start)
    start = next(k for k in range(start, len(lines)) if lines[k].strip().startswith(f"{name} ("))
    first = start + 2
    last = lines.index("          );", first)
    return first, last


def rows_of(lines, first, last):
    return [lines[k].strip().split('"')[1].split(", ") for k in range(first, last)]


def put_rows(lines, first, last, rows):
    text = [f'            "{", ".join(row)}"{", " if k < len(rows) - 1 else " "}\\' for k, row in enumerate(rows)]
    return lines[:first] + text + lines[last:]


def edit_table(cell, related, name, change):
    def apply(lines):
        first, last = table(lines, cell, related, name)
        rows = rows_of(lines, first, last)
        change(rows)
        return put_rows(lines, first, last, rows)
    return apply


def at(row, column, text, cell="kumo_inv_1", related="A", name="cell_rise"):
    def change(rows):
        rows[row - 1][column - 1] = text
    return edit_table(cell, related, name, change)


def edit_index(kind, index, change):
    def apply(lines):
        start = next(k for k, line in enumerate(lines) if line.startswith(f"  {kind} ("))
        where = next(k for k in range(start, len(lines)) if lines[k].startswith(f"    {index} ("))
        points = lines[where].split('"')[1].split(", ")
        change(points)
        lines = list(lines)
        lines[where] = f'    {index} ("{", ".join(points)}");'
        return lines
    return apply


def swap(points):
    points[2], points[3] = points[3], points[2]


CASES = {
    "row_removed": ("row 5 of cell_rise of kumo_inv_1 from A removed",
                    edit_table("kumo_inv_1", "A", "cell_rise", lambda rows: rows.pop(4))),
    "row_added": ("a fourteenth row, a copy of row 13, in cell_rise of kumo_inv_1 from A",
                  edit_table("kumo_inv_1", "A", "cell_rise", lambda rows: rows.append(list(rows[-1])))),
    "short_row": ("the last value of row 3 of cell_rise of kumo_inv_1 from A removed",
                  edit_table("kumo_inv_1", "A", "cell_rise", lambda rows: rows[2].pop())),
    "long_row": ("an eighth value, 0.6, in row 3 of cell_rise of kumo_inv_1 from A",
                 edit_table("kumo_inv_1", "A", "cell_rise", lambda rows: rows[2].append("0.6"))),
    "nan_at_point": ("nan at point (5, 3) of cell_rise of kumo_inv_1 from A", at(ROW, COLUMN, "nan")),
    "nan_elsewhere": ("nan at point (7, 1) of cell_fall of kumo_nand2_1 from B",
                      at(7, 1, "nan", "kumo_nand2_1", "B", "cell_fall")),
    "garbled": ("0.069l683 at point (5, 3) of cell_rise of kumo_inv_1 from A", at(ROW, COLUMN, "0.069l683")),
    "negative": ("-0.0691683 at point (5, 3) of cell_rise of kumo_inv_1 from A", at(ROW, COLUMN, "-0.0691683")),
    "zero": ("0 at point (5, 3) of cell_rise of kumo_inv_1 from A", at(ROW, COLUMN, "0")),
    "digits_300": ("a whole number of 300 digits at point (5, 3) of cell_rise of kumo_inv_1 from A",
                   at(ROW, COLUMN, DIGITS_300)),
    "fraction_300": ("0.0691683 written with 300 digits at point (5, 3) of cell_rise of kumo_inv_1 from A",
                     at(ROW, COLUMN, FRACTION_300)),
    "below_floor": ("0.00009 at point (5, 3) of cell_rise of kumo_inv_1 from A", at(ROW, COLUMN, "0.00009")),
    "at_floor": ("0.0001 at point (5, 3) of cell_rise of kumo_inv_1 from A", at(ROW, COLUMN, "0.0001")),
    "past_ceiling": ("18.6001 at point (5, 3) of cell_rise of kumo_inv_1 from A", at(ROW, COLUMN, "18.6001")),
    "inside_ceiling": ("18.5999 at point (5, 3) of cell_rise of kumo_inv_1 from A", at(ROW, COLUMN, "18.5999")),
    "template_short": ("the last value of index_1 of kumo_delay removed",
                       edit_index("lu_table_template", "index_1", lambda points: points.pop())),
    "template_falling": ("values 3 and 4 of index_1 of kumo_delay swapped",
                         edit_index("lu_table_template", "index_1", swap)),
    "energy_template_short": ("the last value of index_2 of kumo_energy removed",
                              edit_index("power_lut_template", "index_2", lambda points: points.pop())),
}


def main():
    root = HERE.parent.parent.parent
    lines = (root / SOURCE).read_text().splitlines()
    body = trimmed(lines[lines.index(next(line for line in lines if line.startswith("library ("))):])
    for name, (change, apply) in CASES.items():
        header = [f"/* Written by tests/cases/liberty/make_cases.py with {change}.",
                  f"   The rest is {SOURCE} cut to cell_rise, cell_fall and the internal power of kumo_inv_1. */", ""]
        (HERE / f"{name}.lib").write_text("\n".join(header + apply(body)) + "\n")


if __name__ == "__main__":
    main()
