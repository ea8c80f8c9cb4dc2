import math
import pathlib
import re

from liberty.parser import parse_liberty

LIBRARY = "kumo"
DELAY_TEMPLATE = "kumo_delay"
ENERGY_TEMPLATE = "kumo_energy"
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12
DIGITS = 6
AGREE = 1e-5                      # read back against written, relative to the largest value of a table
DELAY_TABLES = (("cell_rise", "cell_rise"), ("rise_transition", "rise_transition"), ("cell_fall", "cell_fall"),
                ("fall_transition", "fall_transition"))      # Liberty group, Tables field
ENERGY_TABLES = (("rise_power", "rise_energy"), ("fall_power", "fall_energy"))
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
SIGNIFICANT = 17                  # digits that a double holds


class LibertyError(ValueError):
    """A Liberty library that cannot be written or read back as it should be."""


def library_name(corner):
    return f"{LIBRARY}_{corner}"


def number(value):
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def index(values, scale):
    return ", ".join(number(value / scale) for value in values)


def liberty_function(verilog):
    """A Verilog expression of ~ & | ^ over the inputs as Liberty writes it."""
    return verilog.replace("~", "!").replace(" ", "")


def table_lines(name, template, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  values ( \\"]
    for k, row in enumerate(rows):
        end = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(number(value / scale) for value in row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def cell_lines(model, grid):
    lines = [f"  cell ({model.cell}) {{", f"    area : {number(model.area_um2)};"]
    leakage = model.leakage           # by state in `when` form, as the quality bench names them
    lines.append(f"    cell_leakage_power : {number(sum(leakage.values()) / len(leakage) / PW)};")
    if not model.output:
        # A cell without an output is kept as placed and never chosen by synthesis, as the kit writes its
        # antenna cells; otherwise a flow may take it for dead logic.
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    for state, power in leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(power / PW)};", f'      when : "{state}";',
                  "    }"]
    if model.output:
        lines += output_lines(model, grid)
    for pin, (rise, fall) in input_capacitances(model).items():
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {number((rise + fall) / 2 / PF)};",
                  f"      rise_capacitance : {number(rise / PF)};", f"      fall_capacitance : {number(fall / PF)};",
                  f"      max_transition : {number(grid.slews[-1] / NS)};", "    }"]
    lines.append("  }")
    return lines


def output_lines(model, grid):
    lines = [f"    pin ({model.output}) {{", '      direction : "output";',
             f'      function : "{liberty_function(model.function)}";',
             f"      max_capacitance : {number(grid.loads[-1] / PF)};"]
    for arc, tables in model.arcs:
        lines += ["      timing () {", f'        related_pin : "{arc.pin}";', f"        timing_sense : {arc.sense};",
                  "        timing_type : combinational;"]
        for name, field in DELAY_TABLES:
            lines += table_lines(name, DELAY_TEMPLATE, getattr(tables, field), NS, 8)
        lines.append("      }")
    for arc, tables in model.arcs:
        lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
        for name, field in ENERGY_TABLES:
            lines += table_lines(name, ENERGY_TEMPLATE, getattr(tables, field), PJ, 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def input_capacitances(model):
    """Rise and fall capacitance of every input in F, in the order of the cell's inputs: from the tables of
    its arc, or as measured alone for an input without one."""
    found = {arc.pin: (tables.rise_capacitance, tables.fall_capacitance) for arc, tables in model.arcs}
    found.update({pin: (rise, fall) for pin, rise, fall in model.held})
    missing = [pin for pin in model.inputs if pin not in found]
    if missing:
        raise LibertyError(f"{model.cell}: no capacitance for {' '.join(missing)}")
    return {pin: found[pin] for pin in model.inputs}


def library_text(corner_model, command):
    corner, grid = corner_model.corner, corner_model.grid
    name = library_name(corner.name)
    slews, loads = index(grid.slews, NS), index(grid.loads, PF)
    lines = [
        f"/* Written by kumo.char.nldm ({command}) from ngspice runs on the netlists of signoff extract,",
        f"   with the kit's mos_{corner.process} models at {corner.vdd:g} V and {corner.temp:g} C. The slew index",
        f"   scales with the FO4 delay of kumo_inv_1 here, {grid.unit / NS:.4g} ns. */",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0;",
        "  default_input_pin_cap : 0;",
        f"  default_max_transition : {number(grid.slews[-1] / NS)};",
        "  default_output_pin_cap : 0;",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  lu_table_template ({DELAY_TEMPLATE}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
        f"  power_lut_template ({ENERGY_TEMPLATE}) {{",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{slews}");',
        f'    index_2 ("{loads}");',
        "  }",
    ]
    for model in corner_model.cells:
        lines += cell_lines(model, grid)
    lines += ["}", ""]
    return "\n".join(lines)


# READING BACK

def parse(text, where):
    try:
        return parse_liberty(text)
    except Exception as error:      # the parser raises its own and lark's errors
        said = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise LibertyError(f"{where}: liberty-parser cannot read it ({said})") from None


def read(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: cannot read it ({error.strerror})") from None
    return parse(text, path)


def group(parent, kind, name, where):
    try:
        return parent.get_group(kind, name)
    except Exception:
        raise LibertyError(f"{where}: no {kind} ({name})") from None


def attribute(found, name, where):
    value = found[name] if name in found else None
    if value is None:
        raise LibertyError(f"{where}: no {name}")
    return str(value).strip('"')


def related_group(pin, kind, related, where):
    """The `timing` or `internal_power` group of an output pin from one input."""
    for found in pin.get_groups(kind):
        if attribute(found, "related_pin", where) == related:
            return found
    raise LibertyError(f"{where}: no {kind} from {related}")


def table_where(where, cell, output, related, table):
    return f"{where} {cell} pin {output} from {related} {table}"


def read_number(text, where):
    """One entry of a table or an index, which must be a finite number that a double holds as written."""
    text = text.strip()
    if not NUMBER.fullmatch(text):
        said = "not finite" if text.lower().lstrip("+-") in ("nan", "inf", "infinity") else "not a number"
        raise LibertyError(f"{where}: '{text}' is {said}")
    digits = len(re.sub(r"\D", "", re.split("[eE]", text)[0]).strip("0"))
    if digits > SIGNIFICANT:
        raise LibertyError(f"{where}: a number of {digits} significant digits, more than the {SIGNIFICANT} "
                           f"that a double holds")
    value = float(text)
    if math.isinf(value) or (value == 0 and digits):
        raise LibertyError(f"{where}: {text} is out of the range of a double")
    return value


def strings(found, name, where):
    """The quoted strings of a complex attribute such as `values` or `index_1`."""
    try:
        items = found.get_attribute(name)
    except AssertionError:
        raise LibertyError(f"{where}: more than one {name}") from None
    if items is None:
        raise LibertyError(f"{where}: no {name}")
    return [str(getattr(item, "value", item)) for item in (items if isinstance(items, list) else [items])]


def index_of(library, kind, name, where):
    """index_1 and index_2 of a template, each rising."""
    template = group(library, kind, name, where)
    found = []
    for index in ("index_1", "index_2"):
        place = f"{where} {kind} ({name}) {index}"
        texts = strings(template, index, place)
        if len(texts) != 1:
            raise LibertyError(f"{place}: {len(texts)} strings where one is expected")
        points = [read_number(text, f"{place} value {k}") for k, text in enumerate(texts[0].split(","), 1)]
        for k in range(1, len(points)):
            if points[k] <= points[k - 1]:
                raise LibertyError(f"{place}: value {k + 1} ({points[k]:g}) does not rise above "
                                   f"value {k} ({points[k - 1]:g})")
        found.append(points)
    return tuple(found)


def values(library, table, where):
    """The rows of one table, every entry finite and the rows and columns as many as its template's index."""
    energy = table.group_name in {name for name, _ in ENERGY_TABLES}
    kind = "power_lut_template" if energy else "lu_table_template"
    if not table.args:
        raise LibertyError(f"{where}: no template")
    template = str(table.args[0])
    slews, loads = index_of(library, kind, template, where)
    rows = []
    for k, text in enumerate(strings(table, "values", where), 1):
        rows.append([read_number(entry, f"{where} row {k} column {j}")
                     for j, entry in enumerate(text.split(","), 1)])
        if len(rows[-1]) != len(loads):
            raise LibertyError(f"{where}: row {k} holds {len(rows[-1])} values, but index_2 of "
                               f"{template} holds {len(loads)}")
    if len(rows) != len(slews):
        raise LibertyError(f"{where}: {len(rows)} rows, but index_1 of {template} holds {len(slews)} values")
    return rows


def agree(read_rows, written_rows, scale, where):
    written = [[value / scale for value in row] for row in written_rows]
    if [len(row) for row in read_rows] != [len(row) for row in written]:
        raise LibertyError(f"{where}: read back as {len(read_rows)} rows, written as {len(written)}")
    largest = max(abs(value) for row in written for value in row) or 1.0
    for found, meant in zip((v for row in read_rows for v in row), (v for row in written for v in row)):
        if not math.isclose(found, meant, rel_tol=0, abs_tol=AGREE * largest):
            raise LibertyError(f"{where}: read back {found:g}, written {meant:g}")


def check_text(text, corner_model):
    """Reads the written library back with liberty-parser and compares every table, area, pin capacitance and
    leakage, and the pins and arcs that the cell has."""
    name = library_name(corner_model.corner.name)
    library = parse(text, name)
    for model in corner_model.cells:
        where = f"{name} {model.cell}"
        cell = group(library, "cell", model.cell, name)
        area = attribute(cell, "area", where)
        if not math.isclose(read_number(area, f"{where} area"), model.area_um2, rel_tol=AGREE):
            raise LibertyError(f"{where}: the area reads back as {area}")
        if model.output:
            output = group(cell, "pin", model.output, where)
            for arc, tables in model.arcs:
                for kind, template, tables_of, scale in (("timing", DELAY_TEMPLATE, DELAY_TABLES, NS),
                                                         ("internal_power", ENERGY_TEMPLATE, ENERGY_TABLES, PJ)):
                    parent = related_group(output, kind, arc.pin, where)
                    for table, field in tables_of:
                        place = table_where(name, model.cell, model.output, arc.pin, table)
                        agree(values(library, group(parent, table, template, place), place),
                              getattr(tables, field), scale, place)
            related = sorted(attribute(found, "related_pin", where) for found in output.get_groups("timing"))
            if related != sorted(arc.pin for arc, _ in model.arcs):
                raise LibertyError(f"{where}: timing reads back from {' '.join(related)}, not from the arcs' "
                                   f"{' '.join(arc.pin for arc, _ in model.arcs)}")
        pins = {str(found.args[0]) for found in cell.get_groups("pin")}
        for pin, (rise, fall) in input_capacitances(model).items():
            found = group(cell, "pin", pin, where)
            for key, meant in (("rise_capacitance", rise), ("fall_capacitance", fall)):
                written = attribute(found, key, f"{where} pin {pin}")
                if not math.isclose(read_number(written, f"{where} pin {pin} {key}"), meant / PF, rel_tol=AGREE):
                    raise LibertyError(f"{where} pin {pin}: {key} reads back as {written}")
        extra = sorted(pins - set(model.inputs) - ({model.output} if model.output else set()))
        if extra:
            raise LibertyError(f"{where}: pin {' '.join(extra)} reads back, but the cell has no such pin")
        leakage = {attribute(found, "when", where): read_number(attribute(found, "value", where),
                                                                f"{where} leakage_power")
                   for found in cell.get_groups("leakage_power")}
        meant = {state: power / PW for state, power in model.leakage.items()}
        if set(leakage) != set(meant) or any(not math.isclose(leakage[s], meant[s], rel_tol=AGREE) for s in meant):
            raise LibertyError(f"{where}: leakage reads back as {leakage}")


def delay_at(library, cell, output, related, slew_index, load_index, where):
    """cell_rise and cell_fall of one arc at one point of its tables, in ns, with the point's slew and load."""
    found = group(library, "cell", cell, where)
    timing = related_group(group(found, "pin", output, f"{where} {cell}"), "timing", related, f"{where} {cell}")
    result = []
    for kind in ("cell_rise", "cell_fall"):
        place = table_where(where, cell, output, related, kind)
        rows = values(library, group(timing, kind, DELAY_TEMPLATE, place), place)
        try:
            result.append(rows[slew_index][load_index])
        except IndexError:
            raise LibertyError(f"{place}: no point ({slew_index + 1}, {load_index + 1})") from None
    return tuple(result)


def template_index(library, where):
    """The slew and load index of the delay template, in ns and pF."""
    return index_of(library, "lu_table_template", DELAY_TEMPLATE, where)
