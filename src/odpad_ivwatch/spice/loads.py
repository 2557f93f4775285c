"""Load writers"""


def line_elements(name, node, end, load):
    """A lossless line as an LTRA of zero loss and unit length.

    ngspice's T element stopped a transistor transient at 13.5 ns at tt with "timestep too small",
    while this line gave the same crossings within 0.2 ps and ran to the end.
    """
    inductance = load["z0_ohm"] * load["delay_ns"] * 1e-9
    capacitance = load["delay_ns"] * 1e-9 / load["z0_ohm"]
    return [f"O{name} {node} 0 {end} 0 {name}_line",
            f".model {name}_line ltra r=0 g=0 l={inductance:.6g} c={capacitance:.6g} len=1"]


def load_elements(load, index, node, vcc):
    """Elements of one load from a node: an optional line, then R to its source and C to ground."""
    end = node
    lines = []
    if "z0_ohm" in load:
        end = f"load{index}_end"
        lines += line_elements(f"load{index}", node, end, load)
    if "r_ohm" in load:
        lines.append(f"Rload{index} {end} load{index}_source {load['r_ohm']:g}")
        lines.append(f"Vload{index} load{index}_source 0 dc {load.get('vc_share', 0.0) * vcc:.6f}")
    if "c_pf" in load:
        lines.append(f"Cload{index} {end} 0 {load['c_pf']:g}p")
    return lines


def model_load(load, vcc):
    """The model side's load at node pad.

    The model side writes its loads apart from the transistor side, so that a mistake in one of them
    cannot pass through both and leave the crossings equal.
    """
    end = "pad"
    lines = []
    if "z0_ohm" in load:
        end = "far"
        lines += line_elements("load", "pad", end, load)
    if "r_ohm" in load:
        lines.append(f"Rload {end} source {load['r_ohm']:g}")
        lines.append(f"Vload source 0 dc {load.get('vc_share', 0.0) * vcc:.6f}")
    if "c_pf" in load:
        lines.append(f"Cload {end} 0 {load['c_pf']:g}p")
    return lines
