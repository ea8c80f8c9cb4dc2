import math
import pathlib

from liberty.parser import parse_liberty

LIBRARY = "kumo"
DELAY_TEMPLATE = "kumo_delay_7x7"
ENERGY_TEMPLATE = "kumo_energy_7x7"
NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12
DIGITS = 6
AGREE = 1e-5                      # read back against written, relative to the largest value of a table
DELAY_TABLES = (("cell_rise", "cell_rise"), ("rise_transition", "rise_transition"), ("cell_fall", "cell_fall"),
                ("fall_transition", "fall_transition"))      # Liberty group, Tables field
ENERGY_TABLES = (("rise_power", "rise_energy"), ("fall_power", "fall_energy"))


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
    for state, power in leakage.items():
        lines += ["    leakage_power () {", f"      value : {number(power / PW)};", f'      when : "{state}";',
                  "    }"]
    lines += [f"    pin ({model.output}) {{", '      direction : "output";',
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
    for arc, tables in model.arcs:
        rise, fall = tables.rise_capacitance, tables.fall_capacitance
        lines += [f"    pin ({arc.pin}) {{", '      direction : "input";',
                  f"      capacitance : {number((rise + fall) / 2 / PF)};",
                  f"      rise_capacitance : {number(rise / PF)};", f"      fall_capacitance : {number(fall / PF)};",
                  f"      max_transition : {number(grid.slews[-1] / NS)};", "    }"]
    lines.append("  }")
    return lines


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


def values(table_group, where):
    try:
        rows = table_group.get_array("values")
    except Exception:
        raise LibertyError(f"{where}: no values") from None
    return [[float(value) for value in row] for row in rows]


def agree(read_rows, written_rows, scale, where):
    written = [[value / scale for value in row] for row in written_rows]
    if [len(row) for row in read_rows] != [len(row) for row in written]:
        raise LibertyError(f"{where}: read back as {len(read_rows)} rows, written as {len(written)}")
    largest = max(abs(value) for row in written for value in row) or 1.0
    for found, meant in zip((v for row in read_rows for v in row), (v for row in written for v in row)):
        if not math.isclose(found, meant, rel_tol=0, abs_tol=AGREE * largest):
            raise LibertyError(f"{where}: read back {found:g}, written {meant:g}")


def check_text(text, corner_model):
    """Reads the written library back with liberty-parser and compares every table, area and leakage."""
    name = library_name(corner_model.corner.name)
    library = parse(text, name)
    for model in corner_model.cells:
        where = f"{name} {model.cell}"
        cell = group(library, "cell", model.cell, name)
        if not math.isclose(float(attribute(cell, "area", where)), model.area_um2, rel_tol=AGREE):
            raise LibertyError(f"{where}: the area reads back as {attribute(cell, 'area', where)}")
        output = group(cell, "pin", model.output, where)
        for arc, tables in model.arcs:
            for kind, template, tables_of, scale in (("timing", DELAY_TEMPLATE, DELAY_TABLES, NS),
                                                     ("internal_power", ENERGY_TEMPLATE, ENERGY_TABLES, PJ)):
                parent = related_group(output, kind, arc.pin, where)
                for name, field in tables_of:
                    agree(values(group(parent, name, template, where), where), getattr(tables, field), scale,
                          f"{where} {arc.pin} {name}")
        leakage = {attribute(found, "when", where): float(attribute(found, "value", where))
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
        table = group(timing, kind, DELAY_TEMPLATE, f"{where} {cell}")
        rows = values(table, f"{where} {cell} {kind}")
        try:
            result.append(rows[slew_index][load_index])
        except IndexError:
            raise LibertyError(f"{where} {cell} {kind}: no point ({slew_index + 1}, {load_index + 1})") from None
    return tuple(result)


def template_index(library, where):
    """The slew and load index of the delay template, in ns and pF."""
    template = group(library, "lu_table_template", DELAY_TEMPLATE, where)
    try:
        return tuple([float(value) for value in template.get_array(name)[0]] for name in ("index_1", "index_2"))
    except Exception:
        raise LibertyError(f"{where}: the template {DELAY_TEMPLATE} has no readable index") from None
