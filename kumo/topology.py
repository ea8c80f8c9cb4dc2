import math
import pathlib
import re
import tomllib
from dataclasses import dataclass, replace

UNIT_UM = 0.48         # one unit of width: the unit nMOS; the unit inverter's pMOS is 2 units
LENGTH_UM = 0.13
MIN_FINGER_NM = 300
MAX_DEVICE_NM = 24000    # 50 units; the widest device that the plan foresees is the driver's pMOS, 6.06 um
GRID_NM = 5
ROW_NM = {"n": 960, "p": 1240}      # widest finger that each device row of the template holds
# The shortest finger that holds a contact on both strap levels of its row. Where a device of a series chain
# has more than one finger, the chain's inner nodes are strapped, and every finger of that row must then hold
# both levels.
STRAPPED_NM = 690
# Over a clamp's split column the pMOS Activ must clear the poly link, the link the input pad and the pad the
# clamp's Activ (0.96 um), which leaves 1.11 um for a pMOS finger.
LINKED_P_NM = 1110
MACRO_SIZES = pathlib.Path(__file__).resolve().parents[1] / "spec" / "kumo_dec4x16.sizes.toml"
# Two fingers of the widest nMOS that the row holds, 4% under the plan's 2.0 um for standby entry at the
# cold corner; a third finger would cost the driver a gate column beyond its pMOS-only ones.
CLAMP_UM = 1.92
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
POLARITY = {"n": "nMOS", "p": "pMOS"}


class TopologyError(ValueError):
    """A slice that cannot be built, named with the offending parameter."""


@dataclass(frozen=True)
class Cell:
    name: str
    family: str
    inputs: tuple
    function: str                     # Verilog expression of Y
    pull_down: tuple                  # parallel branches from Y to VSS, each a series chain of (input, units)
    pull_up: tuple                    # parallel branches from Y to VDD
    output: str = "Y"
    input_tracks: int = 1             # adjacent Metal2 tracks on which each input offers a Via1 landing
    output_port: bool = True          # False: the output is an inner node
    default_um: tuple = ()            # (device, width in um) in place of the units

    @property
    def pins(self):
        """(name, direction, use) of every port, in port order."""
        output = ((self.output, "output", "signal"),) if self.output_port else ()
        return (*((name, "input", "signal") for name in self.inputs), *output,
                ("VDD", "inout", "power"), ("VSS", "inout", "ground"))

    @property
    def logic_inputs(self):
        """Inputs that the function reads; the clamp's SLEEP and the load's WL have no arc."""
        return tuple(name for name in self.inputs if re.search(rf"\b{name}\b", self.function))

    @property
    def ports(self):
        return tuple(name for name, _, _ in self.pins)

    def networks(self):
        return (("n", self.pull_down, "VSS"), ("p", self.pull_up, "VDD"))

    def units(self):
        """Width of every device in units, keyed by polarity and input ("nA", "pB")."""
        found = {}
        for side, branches, _ in self.networks():
            for chain in branches:
                for gate, units in chain:
                    key = f"{side}{gate}"
                    if key in found:
                        raise TopologyError(f"topology: {self.name} has two {POLARITY[side]} devices on {gate}")
                    found[key] = units
        return found


def is_number(value):
    """An int or float that is neither a bool, NaN nor infinite."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def driver_widths(path=MACRO_SIZES):
    """Width in um of each device of the last stage of a sizes file, the wordline driver."""
    try:
        with open(path, "rb") as handle:
            gates = tomllib.load(handle)["gate"]
        last = max(gates, key=lambda gate: gate["stage"])
        widths = {key: float(device["width_um"]) for key, device in last["devices"].items()}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise TopologyError(f"{path}: no driver widths in the sizes file ({error})") from None
    if sorted(widths) != ["nA", "pA"] or not all(is_number(value) and value > 0 for value in widths.values()):
        raise TopologyError(f"{path}: the last stage must be an inverter with widths nA and pA in um, "
                            f"found {widths}")
    return widths


DRIVER = "kumo_wldrv"


def driver_shape(units_n=1, units_p=2):
    """The wordline driver's devices, an inverter with the clamp on WL, at the given units of A."""
    return Cell(DRIVER, "inverter", ("A", "SLEEP"), "~A",
                pull_down=((("A", units_n),), (("SLEEP", CLAMP_UM / UNIT_UM),)),
                pull_up=((("A", units_p),),), output="WL")


def wordline_driver(path=MACRO_SIZES):
    widths = {**driver_widths(path), "nSLEEP": CLAMP_UM}
    return replace(driver_shape(widths["nA"] / UNIT_UM, widths["pA"] / UNIT_UM),
                   default_um=tuple(sorted(widths.items())))


CELLS = {
    cell.name: cell for cell in (
        Cell("kumo_inv_1", "inverter", ("A",), "~A",
             pull_down=((("A", 1),),),
             pull_up=((("A", 2),),)),
        Cell("kumo_nand2_1", "stack", ("A", "B"), "~(A & B)",
             pull_down=((("A", 2), ("B", 2)),),
             pull_up=((("A", 2),), (("B", 2),))),
        # A is the favoured input, next to Y; the macro programs each row's word by the Via1 it places
        # on one of two address lines, so every input offers a landing under both
        Cell("kumo_nand4f_1", "stack", ("A", "B", "C", "D"), "~(A & B & C & D)",
             pull_down=((("A", 2), ("B", 6), ("C", 6), ("D", 6)),),
             pull_up=((("A", 2),), (("B", 2),), (("C", 2),), (("D", 2),)),
             input_tracks=2),
        Cell("kumo_nor2_1", "stack", ("A", "B"), "~(A | B)",
             pull_down=((("A", 1),), (("B", 1),)),
             pull_up=((("B", 4), ("A", 4)),)),
        wordline_driver(),
        # the unit inverter's devices with their drains joined and left open, so that the load shows
        # the gate-drain overlap as kumo_inv_1's input does
        Cell("kumo_wlload", "inverter", ("WL",), "",
             pull_down=((("WL", 1),),),
             pull_up=((("WL", 2),),),
             output="X", output_port=False),
    )
}


def cell_named(name):
    if not isinstance(name, str) or name not in CELLS:
        raise TopologyError(f"{name!r}: not in the topology table ({', '.join(CELLS)})")
    return CELLS[name]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width_um: float


# WIDTHS in um, one per device, as the PCells and the netlist generator take them
def parse_widths(items, name):
    """Widths from PCell text such as ["nA=0.96", "pA=0.96"]; a refusal begins with the slice `name`."""
    if not isinstance(items, (list, tuple)):
        raise TopologyError(f"{name}: widths must be a list of KEY=WIDTH texts such as ['nA=0.96'], "
                            f"not {type(items).__name__} {items!r}")
    widths = {}
    for item in items:
        key, equals, value = item.partition("=") if isinstance(item, str) else ("", "", "")
        key = key.strip()
        try:
            number = float(value)
        except ValueError:
            number = None
        if not equals or not key or number is None:
            raise TopologyError(f"{name}: widths: {item!r} is not KEY=WIDTH in um, as nA=0.96")
        if key in widths:
            raise TopologyError(f"{name}: widths: {key} is given twice")
        widths[key] = number
    return widths


def sizes(cell, widths=None):
    """Width in nm of every device: the table's units unless `widths` (um) says otherwise."""
    units = cell.units()
    widths = {**dict(cell.default_um), **dict(widths or {})}
    unknown = sorted(set(widths) - set(units))
    if unknown:
        raise TopologyError(f"{cell.name}: {', '.join(unknown)} is no device of this cell "
                            f"(devices: {', '.join(units)})")
    found = {}
    for key, count in units.items():
        value = widths.get(key, round(count * UNIT_UM, 6))
        if not is_number(value):
            raise TopologyError(f"{cell.name}: {key} = {value!r} is not a width in um")
        if value * 1000 > MAX_DEVICE_NM:
            raise TopologyError(f"{cell.name}: {key} = {value:g} um is wider than the "
                                f"{MAX_DEVICE_NM / 1000:g} um that a slice device may be")
        nm = value * 1000
        if abs(nm - round(nm / GRID_NM) * GRID_NM) > 1e-6:
            raise TopologyError(f"{cell.name}: {key} = {value:g} um is off the {GRID_NM} nm grid")
        nm = round(nm)
        if nm < MIN_FINGER_NM:
            raise TopologyError(f"{cell.name}: {key} = {value:g} um is narrower than {MIN_FINGER_NM / 1000:g} um")
        found[key] = nm
    return found


def where(cell, nm):
    """How a refusal names the slice and the widths it was asked for."""
    return f"{cell.name} at " + ", ".join(f"{key} = {value / 1000:g}" for key, value in nm.items()) + " um"


# FOLDING, the same for the PCell and the schematic
def inner_devices(cell):
    """Devices inside a series chain, neither next to the output nor to the supply."""
    found = set()
    for side, branches, _ in cell.networks():
        for chain in branches:
            found.update(f"{side}{gate}" for gate, _ in chain[1:-1])
    return found


def finger_count(cell, key, width_nm):
    """The fewest fingers of a device that fit its row, odd inside a series chain.

    A device of an even count starts and ends on the same node, so inside a chain it could share a
    diffusion with only one of its neighbours. The pMOS of an inverter with clamps is folded to
    LINKED_P_NM, since its fingers stand over the clamp's split columns.
    """
    row = ROW_NM[key[0]]
    if key[0] == "p" and cell.family == "inverter" and len(cell.pull_down) > 1:
        row = LINKED_P_NM
    count = max(1, math.ceil(width_nm / row - 1e-9))
    if cell.family == "stack" and key in inner_devices(cell) and count % 2 == 0:
        count += 1
    return count


def strapped_rows(cell, counts):
    """Rows of a stack whose series chains hold a device of more than one finger, given each device's count."""
    if cell.family != "stack":
        return set()
    return {side for side, branches, _ in cell.networks()
            if any(len(chain) > 1 and any(counts[f"{side}{gate}"] > 1 for gate, _ in chain) for chain in branches)}


def folding(cell, nm):
    """Fingers of each device as (count, finger width in nm), as finger_count gives them."""
    title = where(cell, nm)
    if cell.family not in ("inverter", "stack"):
        raise TopologyError(f"topology: {cell.name} is of no family that folds devices ({cell.family!r})")
    folded = {}
    for key, width in nm.items():
        count = finger_count(cell, key, width)
        finger = width / count
        if finger % GRID_NM:
            raise TopologyError(f"{title}: {key} in {count} equal fingers is off the {GRID_NM} nm grid")
        if finger < MIN_FINGER_NM:
            raise TopologyError(f"{title}: {key} in {count} fingers gives {finger / 1000:g} um fingers, "
                                f"narrower than {MIN_FINGER_NM / 1000:g} um")
        folded[key] = (count, int(finger))
    return folded


def devices(cell, widths=None):
    """Flat device list, every finger a device, nets named as in the schematic.

    The fingers of a device share its two nets: the layout joins the inner nodes of a folded chain
    in Metal1.
    """
    nm = sizes(cell, widths)
    folded = folding(cell, nm)
    found = []
    for side, branches, supply in cell.networks():
        model = NMOS if side == "n" else PMOS
        for branch, chain in enumerate(branches):
            upper = cell.output
            for position, (gate, _) in enumerate(chain):
                lower = supply if position == len(chain) - 1 else f"{side}{branch}_{gate}"
                count, finger = folded[f"{side}{gate}"]
                for copy in range(count):
                    suffix = f"_{copy}" if count > 1 else ""
                    found.append(Device(f"M{side.upper()}{gate}{branch}{suffix}", model, upper, gate, lower, supply,
                                        finger / 1000))
                upper = lower
    return found
