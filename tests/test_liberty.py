import pytest

from helpers import CASES, ROOT
from kumo.char import liberty
from kumo.topology import CELLS

LIBERTY = CASES / "liberty"
CENTRAL = ("kumo_inv_1", "kumo_nand2_1", "kumo_nand4f_1", "kumo_nor2_1")


def table_group(library, cell, related, name):
    kind, template = ("internal_power", liberty.ENERGY_TEMPLATE) if name.endswith("_power") else (
        "timing", liberty.DELAY_TEMPLATE)
    found = liberty.group(library, "cell", cell, "test")
    parent = liberty.related_group(liberty.group(found, "pin", "Y", "test"), kind, related, "test")
    return liberty.group(parent, name, template, "test")


def rows_of(case, cell="kumo_inv_1", related="A", name="cell_rise"):
    path = LIBERTY / f"{case}.lib"
    library = liberty.read(path)
    return liberty.values(library, table_group(library, cell, related, name),
                          liberty.table_where(path, cell, "Y", related, name))


# TABLES AGAINST THEIR TEMPLATE
@pytest.mark.parametrize("case, table, words", [
    ("row_removed", None, "12 rows, but index_1 of kumo_delay holds 13 values"),
    ("row_added", None, "14 rows, but index_1 of kumo_delay holds 13 values"),
    ("short_row", None, "row 3 holds 6 values, but index_2 of kumo_delay holds 7"),
    ("long_row", None, "row 3 holds 8 values, but index_2 of kumo_delay holds 7"),
    ("template_short", None, "13 rows, but index_1 of kumo_delay holds 12 values"),
    ("template_falling", None, "lu_table_template (kumo_delay) index_1: value 4 (0.042) does not rise above "
                               "value 3 (0.06)"),
    ("energy_template_short", ("kumo_inv_1", "A", "rise_power"),
     "row 1 holds 7 values, but index_2 of kumo_energy holds 6"),
    ("nan_at_point", None, "row 5 column 3: 'nan' is not finite"),
    ("nan_elsewhere", ("kumo_nand2_1", "B", "cell_fall"), "row 7 column 1: 'nan' is not finite"),
    ("garbled", None, "row 5 column 3: '0.069l683' is not a number"),
    ("digits_300", None, "row 5 column 3: a number of 300 significant digits"),
    ("fraction_300", None, "row 5 column 3: a number of 298 significant digits"),
])
def test_a_malformed_table_is_refused(case, table, words):
    cell, related, name = table or ("kumo_inv_1", "A", "cell_rise")
    with pytest.raises(liberty.LibertyError) as refused:
        rows_of(case, cell, related, name)
    message = str(refused.value)
    assert words in message and "\n" not in message
    assert message.startswith(f"{LIBERTY / case}.lib {cell} pin Y from {related} {name}"), message


@pytest.mark.parametrize("case, value", [
    ("negative", -0.0691683), ("zero", 0.0), ("below_floor", 0.00009), ("at_floor", 0.0001),
    ("past_ceiling", 18.6001), ("inside_ceiling", 18.5999),
])
def test_a_finite_value_reads_as_written(case, value):
    rows = rows_of(case)
    assert [len(row) for row in rows] == [7] * 13
    assert rows[4][2] == value and rows[4][1] == 0.0512131


def test_every_table_of_the_committed_libraries_reads_in_shape():
    for path in sorted((ROOT / "lib").glob("*.lib")):
        library = liberty.read(path)
        count = 0
        names = [str(cell.args[0]) for cell in library.get_groups("cell")]
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for parent in pin.get_groups("timing") + pin.get_groups("internal_power"):
                    for table in parent.groups:
                        rows = liberty.values(library, table, f"{path} {cell.args[0]}")
                        assert [len(row) for row in rows] == [7] * 13
                        count += 1
        # the nine arcs of the four central cells and one from A of the driver, once it is characterised
        assert set(CENTRAL) <= set(names), (path, names)
        assert count == sum(len(CELLS[name].logic_inputs) for name in names) * 6, path


# ONE NUMBER
@pytest.mark.parametrize("text, words", [
    ("nan", "not finite"), ("NaN", "not finite"), ("-inf", "not finite"), ("Infinity", "not finite"),
    ("1e999", "out of the range"), ("-1e999", "out of the range"), ("1e-400", "out of the range"),
    ("0x1p3", "not a number"), ("1_0", "not a number"), ("1.2.3", "not a number"), ("", "not a number"),
    ("7" * 18, "18 significant digits"), ("0." + "1" * 18, "18 significant digits"),
    ("1." + "0" * 16 + "1", "18 significant digits"),
])
def test_a_number_a_double_cannot_hold_is_refused(text, words):
    with pytest.raises(liberty.LibertyError, match=words):
        liberty.read_number(text, "a.lib row 1 column 1")


@pytest.mark.parametrize("text, value", [
    ("7" * 17, 77777777777777777.0), ("0." + "1" * 17, 0.11111111111111111),
    ("0.000" + "1" * 17, 1.1111111111111111e-4), ("1." + "0" * 300, 1.0), ("1" + "0" * 300, 1e300),
    ("1e-300", 1e-300), ("-0.5", -0.5), (".5", 0.5), ("5.", 5.0), ("1E3", 1000.0), (" 0.09 ", 0.09),
])
def test_a_number_a_double_holds_is_read(text, value):
    assert liberty.read_number(text, "a.lib row 1 column 1") == value
