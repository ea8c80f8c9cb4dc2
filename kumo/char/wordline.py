from kumo.char.decks import instance

LOAD_CELL = "kumo_wlload"
BITS = 32                         # words of the register file are 32 bits wide, one load a bit


def wordline(load, node, vdd_node="vdd", count=BITS, wire_fF=0.0, prefix="bit"):
    """SPICE lines that hang `count` copies of the extracted load cell and the wire on `node`."""
    if load.cell != LOAD_CELL:
        raise ValueError(f"{load.path}: a wordline is loaded by {LOAD_CELL}, not {load.cell}")
    if count < 1 or wire_fF < 0:
        raise ValueError(f"a wordline needs at least one load and no negative wire, not {count} and {wire_fF:g} fF")
    nodes = {"WL": node, "VDD": vdd_node, "VSS": "0"}
    lines = [instance(load, f"{prefix}{index}", nodes) for index in range(count)]
    if wire_fF:
        lines.append(f"c{prefix}_wire {node} 0 {wire_fF:g}f")
    return lines
