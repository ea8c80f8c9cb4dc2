from dataclasses import dataclass

UNIT_UM = 0.5          # one unit of width: the unit nMOS; the unit inverter's pMOS is 2 units
LENGTH_UM = 0.13
MIN_FINGER_UM = 0.3
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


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
    fingers: int = 1                  # each device folded into this many fingers (series chains replicated)
    output: str = "Y"

    @property
    def pins(self):
        """(name, direction, use) of every port, in port order."""
        return (*((name, "input", "signal") for name in self.inputs), (self.output, "output", "signal"),
                ("VDD", "inout", "power"), ("VSS", "inout", "ground"))

    @property
    def ports(self):
        return tuple(name for name, _, _ in self.pins)


CELLS = {
    cell.name: cell for cell in (
        Cell("kumo_inv_1", "inverter", ("A",), "~A",
             pull_down=((("A", 1),),),
             pull_up=((("A", 2),),)),
        Cell("kumo_nand2_1", "stack", ("A", "B"), "~(A & B)",
             pull_down=((("A", 2), ("B", 2)),),
             pull_up=((("A", 2),), (("B", 2),)),
             fingers=2),
    )
}


def cell_named(name):
    if name not in CELLS:
        raise TopologyError(f"topology: {name!r} is not in the topology table")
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


def is_number(value):
    """An int or float that is neither a bool nor NaN."""
    return isinstance(value, (int, float)) and not isinstance(value, bool) and value == value


def where(cell, scale, fingers):
    """How a refusal names the slice and the parameters it was asked for."""
    return f"{cell.name} at scale = {scale!r}, fingers = {fingers!r}"


def check_scale(scale):
    if not is_number(scale) or not scale > 0:
        raise TopologyError(f"scale: must be a positive number, not {scale!r}")


def finger_widths(width_um, fingers, label):
    """Split a device into equal fingers on the 5 nm grid, or refuse it naming `label`."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise TopologyError(f"{label}: fingers must be a whole number of at least 1, not {fingers!r}")
    if not is_number(width_um):
        raise TopologyError(f"{label}: width is not a number: {width_um!r}")
    if width_um <= 0:
        raise TopologyError(f"{label}: width must be positive, not {width_um} um")
    total_nm = round(width_um * 1000)
    if abs(total_nm - width_um * 1000) > 1e-6:
        raise TopologyError(f"{label}: width {width_um} um is off the 1 nm grid")
    if total_nm % (5 * fingers):
        raise TopologyError(f"{label}: {width_um} um in {fingers} equal fingers is off the 5 nm grid")
    finger_nm = total_nm // fingers
    if finger_nm < MIN_FINGER_UM * 1000:
        raise TopologyError(f"{label}: finger of {finger_nm / 1000} um is narrower than {MIN_FINGER_UM} um")
    return [finger_nm / 1000] * fingers


def devices(cell, scale=1.0, fingers=None):
    """Flat device list: every finger of every branch, nets named as in the schematic.

    A series chain is folded by replicating the whole chain, each copy with its own inner nodes.
    """
    fingers = cell.fingers if fingers is None else fingers
    check_scale(scale)
    found = []
    for polarity, branches, supply in (("n", cell.pull_down, "VSS"), ("p", cell.pull_up, "VDD")):
        model = NMOS if polarity == "n" else PMOS
        for branch_index, chain in enumerate(branches):
            widths = [finger_widths(round(units * UNIT_UM * scale, 6), fingers,
                                    f"{where(cell, scale, fingers)}: {polarity}MOS {gate}")
                      for gate, units in chain]
            for copy in range(fingers):
                suffix = f"_{copy}" if fingers > 1 else ""
                upper = cell.output
                for position, (gate, _) in enumerate(chain):
                    last = position == len(chain) - 1
                    lower = supply if last else f"{polarity}{branch_index}_{gate}{suffix}"
                    found.append(Device(f"M{polarity.upper()}{gate}{branch_index}{suffix}", model,
                                        upper, gate, lower, supply, widths[position][copy]))
                    upper = lower
    return found
