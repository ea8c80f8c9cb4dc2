import os
import pathlib
import sys

KIT = "ihp-sg13g2"

# FILES of the kit that the build reads
FILES = {
    "magicrc": "libs.tech/magic/ihp-sg13g2.magicrc",
    "magic_tech": "libs.tech/magic/ihp-sg13g2.tech",
    "layer_properties": "libs.tech/klayout/tech/sg13g2.lyp",
    "tech_json": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
}


class KitError(RuntimeError):
    """The kit under PDK_ROOT lacks a file that the build reads."""


def root():
    value = os.environ.get("PDK_ROOT", "")
    if not value.strip():
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return pathlib.Path(value)


def path(key):
    found = root() / KIT / FILES[key]
    if not found.is_file():
        raise KitError(f"PDK_ROOT={root()} has no {KIT}/{FILES[key]}")
    return found


def main():
    try:
        for key in FILES:
            path(key)
    except KitError as error:
        sys.exit(f"kit: {error}")


if __name__ == "__main__":
    main()
