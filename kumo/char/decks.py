import pathlib
from dataclasses import dataclass

from kumo.char import models
from kumo.char.extracted import Netlist

SETTLED = 0.1                     # an output within this share of VDD of its rail


class MeasurementError(ValueError):
    """A deck or a measured figure that gives no trustworthy result, named in one line."""


@dataclass(frozen=True)
class Subject:
    netlist: Netlist
    area_um2: float
    header: pathlib.Path
    corner: models.Corner

    @property
    def label(self):
        return f"{self.netlist.cell} {self.corner.name}"


def instance(netlist, name, nodes):
    return f"x{name} {' '.join(nodes[port] for port in netlist.ports)} {netlist.cell}"


def deck_start(title, header, netlist, vdd):
    return [f"* {title}", f'.include "{pathlib.Path(header).resolve()}"',
            f'.include "{pathlib.Path(netlist.path).resolve()}"', f"vsupply vdd 0 {vdd:g}"]


def settled(value, rail, vdd, what):
    if abs(value - rail) > SETTLED * vdd:
        raise MeasurementError(f"{what} is {value:.4g} V, not within {SETTLED:.0%} of VDD of {rail:g} V")
