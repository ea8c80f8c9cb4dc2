import os
import pathlib
import re
import sys

deck = pathlib.Path(sys.argv[-1]).read_text()
title = deck.splitlines()[0]
vdd = float(re.search(r"^vsupply vdd 0 (\S+)$", deck, re.M).group(1))
low = float(re.search(r"^if wl_last < (\S+)$", deck, re.M).group(1))

# FAULTS apply to decks whose title holds FAKE_DECK: WL levels as shares of VDD, a figure left out
# (FAKE_MISSING) or printed as a word (FAKE_GARBLED)
chosen = os.environ.get("FAKE_DECK", "") in title
before = float(os.environ.get("FAKE_WL_BEFORE", "1")) if chosen else 1.0
last = float(os.environ.get("FAKE_WL_LAST", "0")) if chosen else 0.0
missing = os.environ.get("FAKE_MISSING", "") if chosen else ""
garbled = os.environ.get("FAKE_GARBLED", "") if chosen else ""

# Entry takes 2.4 ns V over VDD, so each corner has a figure of its own.
values = {"wl_before": before * vdd, "wl_last": last * vdd,
          "entry": 2.4e-9 / vdd if last * vdd < low else -1.0}
for name, value in values.items():
    if name == garbled:
        print(f"{name} = garbage")
    elif name != missing:
        print(f"{name:<20}=  {value:e}")
