import json
import os
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

KIT = "ihp-sg13g2"

# FILES of the kit that the build reads
FILES = {
    "magicrc": "libs.tech/magic/ihp-sg13g2.magicrc",
    "magic_tech": "libs.tech/magic/ihp-sg13g2.tech",
    "layer_properties": "libs.tech/klayout/tech/sg13g2.lyp",
    "tech_json": "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
}


class KitError(RuntimeError):
    """The kit under PDK_ROOT lacks a file that the build reads, or holds one that it cannot use."""


def root():
    value = os.environ.get("PDK_ROOT", "")
    if not value.strip():
        raise KitError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    return pathlib.Path(value)


# CONTENTS: what each file must hold for the tools that read it
def loads_technology(text):
    return any(line.split()[:2] == ["tech", "load"] for line in text.splitlines())


def names_the_kit(text):
    words = [line.split("#", 1)[0].strip() for line in text.splitlines()]
    words = [word for word in words if word]
    return words[:1] == ["tech"] and KIT in words[1:4]


def layer_properties(text):
    try:
        return ElementTree.fromstring(text).tag == "layer-properties"
    except ElementTree.ParseError:
        return False


def technology_parameters(text):
    try:
        return isinstance(json.loads(text).get("techParams"), dict)
    except (ValueError, AttributeError):
        return False


CONTENTS = {
    "magicrc": (loads_technology, "has no 'tech load' line, so Magic would run without the kit's technology"),
    "magic_tech": (names_the_kit, f"does not open with a tech section naming {KIT}"),
    "layer_properties": (layer_properties, "is not a KLayout layer-properties XML file"),
    "tech_json": (technology_parameters, "is not JSON with a techParams table"),
}


def path(key):
    """A kit file, after reading it and finding what its tool needs."""
    found = root() / KIT / FILES[key]
    if not found.is_file():
        raise KitError(f"PDK_ROOT={root()} has no {KIT}/{FILES[key]}")
    try:
        text = found.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{found}: cannot read it ({getattr(error, 'strerror', None) or error})") from None
    if not text.strip():
        raise KitError(f"{found} is empty")
    usable, problem = CONTENTS[key]
    if not usable(text):
        raise KitError(f"{found} {problem}")
    return found


def main():
    try:
        for key in FILES:
            path(key)
    except KitError as error:
        sys.exit(f"kit: {error}")


if __name__ == "__main__":
    main()
