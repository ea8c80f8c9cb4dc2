import math
import os
import pathlib
import tomllib
from dataclasses import dataclass

from kumo import kit
from kumo.char.runner import SEED

LIMITS = pathlib.Path("signoff/kumo.limits.toml")
MODELS = "libs.tech/ngspice/models"
OSDI = "libs.tech/ngspice/osdi"
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class ModelError(ValueError):
    """A corner or a model file that the simulations cannot use."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str                  # tt ss ff sf fs
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def corners(path=LIMITS):
    """Every [[corner]] of a limits file, by name."""
    try:
        table = tomllib.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read it ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not TOML ({error})") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], quantity(path, entry, "vdd", positive=True),
                            quantity(path, entry, "temp"), entry.get("res", "typ"), entry.get("cap", "typ"),
                            entry.get("hbt", "typ"))
        except (KeyError, TypeError) as error:
            raise ModelError(f"{path}: a [[corner]] without a usable {error}") from None
        found[corner.name] = corner
    if not found:
        raise ModelError(f"{path}: no [[corner]]")
    return found


def selected(path, names=None):
    """Every corner of a limits file and the names chosen among them once each, all of them unless `names`
    are given."""
    known = corners(path)
    missing = [name for name in names or () if name not in known]
    if missing:
        raise ModelError(f"{path} has no corner {' '.join(missing)}")
    return known, list(dict.fromkeys(names or known))


def quantity(path, entry, key, positive=False):
    """A finite number of a [[corner]]. TOML's nan and inf are refused, and so is a number written as text."""
    value = entry[key]
    number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
    if not number or (positive and value <= 0):
        kind = "a finite positive number" if positive else "a finite number"
        raise ModelError(f"{path}: corner {entry['name']} has {key} = {value!r}, not {kind}")
    return float(value)


def sections(path):
    """Names of the .LIB sections of a kit corner file."""
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            names.add(words[1].lower())
    return names


def library_lines(corner):
    """The model lines that signoff puts in the header of its own benches at this corner."""
    models = kit.root() / kit.KIT / MODELS
    chosen = [("cornerMOSlv.lib", f"mos_{corner.process}"), ("cornerMOShv.lib", f"mos_{corner.process}"),
              ("cornerRES.lib", f"res_{corner.res}"), ("cornerCAP.lib", f"cap_{corner.cap}"),
              ("cornerHBT.lib", f"hbt_{corner.hbt}"), ("cornerDIO.lib", f"dio_{corner.process}")]
    lines = []
    for name, section in chosen:
        path = models / name
        if not path.is_file():
            raise ModelError(f"PDK_ROOT={kit.root()} has no {kit.KIT}/{MODELS}/{name}")
        if section not in sections(path):
            raise ModelError(f"{path} has no section {section} for corner {corner.name}")
        lines.append(f".lib {path} {section}")
    pad = models / "sg13g2_bondpad.lib"
    if not pad.is_file():
        raise ModelError(f"PDK_ROOT={kit.root()} has no {kit.KIT}/{MODELS}/{pad.name}")
    return lines + [f".include {pad}"]


def header(corner):
    return "\n".join([f"* {corner.name}", *library_lines(corner), f".option seed={SEED}",
                      f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""])


def osdi_lines():
    """The compiled device models, loaded by each worker's .spiceinit."""
    lines = []
    for name in OSDI_FILES:
        path = kit.root() / kit.KIT / OSDI / name
        if not path.is_file():
            raise ModelError(f"PDK_ROOT={kit.root()} has no {kit.KIT}/{OSDI}/{name}")
        lines.append(f"osdi {path}")
    return lines


def signoff_corner():
    """The corner that signoff runs a command bench at, from the environment it sets."""
    for name in ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        if name not in os.environ:
            raise ModelError(f"--bench runs under signoff, which sets {name}")
    values = {}
    for name, positive in (("SIGNOFF_VDD", True), ("SIGNOFF_TEMP", False)):
        text = os.environ[name]
        try:
            values[name] = float(text)
        except ValueError:
            values[name] = math.nan
        if not math.isfinite(values[name]) or (positive and values[name] <= 0):
            raise ModelError(f"{name} = {text!r} is not a finite{' positive' if positive else ''} number")
    return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"], values["SIGNOFF_VDD"],
                  values["SIGNOFF_TEMP"], os.environ.get("SIGNOFF_RES") or "typ",
                  os.environ.get("SIGNOFF_CAP") or "typ", os.environ.get("SIGNOFF_HBT") or "typ")
