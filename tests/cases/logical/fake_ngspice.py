import os
import pathlib
import re
import sys

deck = pathlib.Path(sys.argv[-1]).read_text()
title = deck.splitlines()[0]
vdd = float(re.search(r"^vsupply vdd 0 (\S+)$", deck, re.M).group(1))
# FAULTS: FAKE_DECK picks decks by a part of their title, and FAKE_FAULT spoils one figure of them
# ("failed NAME", "missing NAME", "garbled NAME") or bends their delays away from a line ("bent").
chosen = os.environ.get("FAKE_DECK", "") in title
fault, _, spoiled = os.environ.get("FAKE_FAULT", "").partition(" ") if chosen else ("", "", "")

# Delays grow by 10 ps a fanout with the rising output 2 ps slower, levels sit on their rails, and
# the ring's rising edges come 1 ns apart.
for found in re.finditer(r"^meas tran (\w+) (.*)$", deck, re.M):
    name, words = found.groups()
    if name in ("fo4_rise", "fo4_fall"):
        value = 50e-12
    elif name in ("out_high", "out_low"):
        value = vdd if name == "out_high" else 0.0
    elif name in ("start", "next", "end"):
        value = int(re.search(r"rise=(\d+)", words).group(1)) * 1e-9
    elif name.startswith(("rise_", "fall_")):
        fanout = int(name.split("_")[1])
        value = (10 * fanout + 15 + (1 if name.startswith("rise") else -1)) * 1e-12
        if fault == "bent":
            value += 3e-12 * (fanout - 3.5) ** 2
    else:
        index = int(re.search(r"v\(h\d+_n(\d+)\)", words).group(1))
        high = (index % 2 == 0) == ("first" in name)
        value = vdd if high else 0.0

    if name == spoiled and fault == "failed":
        print(f" meas tran {name} {words} failed!")
    elif name == spoiled and fault == "garbled":
        print(f"{name} = garbage")
    elif not (name == spoiled and fault == "missing"):
        print(f"{name:<20}=  {value:e}")
