"""Writes cells/srx_core.sp: the pair, the gate capacitors, the bank and the DAC, one instance a unit."""

import sys
from pathlib import Path

SIZES = {
    "pair": (48, 0.3, 6),
    "gate_cap": (240, 0.5, 24),
    "fixed_mim": 17.4,
    "bank_mim": 5.7,
    "bank_switch": (8, 0.13),
    "pull_down": (0.5, 0.13),
    "dac_switch": (2, 0.13),
    "dac_source": (6, 1),
    "pedestal_units": 6,
    "tank_wire_ff": 25,
    "tail_wire_ff": 20,
}


def junctions(width, fingers, outer=0.34, inner=0.38):
    """Source and drain areas and perimeters as the kit computes them for this finger count."""
    finger = width / fingers
    if fingers % 2:
        area = finger * (outer + (fingers - 1) / 2 * inner)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + outer + (fingers - 1) / 2 * inner)
        return area, area, perimeter, perimeter
    inside = max(fingers - 2, 0) / 2
    source_area = finger * (2 * outer + inside * inner)
    drain_area = finger * inner / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inside) + 2 * outer + inside * inner)
    drain_perimeter = (finger + inner) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


def number(value):
    return f"{value:.4g}"


def mos(name, drain, gate, source, width, length, fingers=1, note=None):
    source_area, drain_area, source_perimeter, drain_perimeter = junctions(width, fingers)
    line = (f"{name} {drain} {gate} {source} VSS sg13_lv_nmos w={number(width)}u l={number(length)}u ng={fingers} "
            f"as={number(source_area)}p ad={number(drain_area)}p ps={number(source_perimeter)}u pd={number(drain_perimeter)}u")
    return line + (f" $ {note}" if note else "")


def netlist(sizes):
    width, length, fingers = sizes["pair"]
    cap_width, cap_length, cap_fingers = sizes["gate_cap"]
    lines = [
        "* srx_core: cross-coupled NMOS pair, switched MIM bank, tail DAC (written by tools/core_netlist.py)",
        ".subckt srx_core OUTP OUTN TAIL B3 B2 B1 B0 DP DG4 DG3 DG2 DG1 DG0 VBD VSS",
        "",
        "* pair",
        mos("xmp", "OUTP", "OUTN", "TAIL", width, length, fingers, "wide, so gm/Id moves little with temperature"),
        mos("xmn", "OUTN", "OUTP", "TAIL", width, length, fingers),
        "",
        "* gate capacitance of the tank",
        "* Source and drain go to TAIL, not VSS, to keep the oxide under 1.32 V at full swing.",
        "* Against the MIM this holds the band over the cap and oxide corners.",
        mos("xcgp", "TAIL", "OUTP", "TAIL", cap_width, cap_length, cap_fingers, "oxide corner offsets the MIM"),
        mos("xcgn", "TAIL", "OUTN", "TAIL", cap_width, cap_length, cap_fingers),
        "",
        "* fixed MIM",
        f"xcfix OUTP OUTN cap_cmim w={number(sizes['fixed_mim'])}u l={number(sizes['fixed_mim'])}u",
        "",
        "* wiring",
        f"xwp OUTP VSS cparasitic c={sizes['tank_wire_ff']}f",
        f"xwn OUTN VSS cparasitic c={sizes['tank_wire_ff']}f",
        f"xwt TAIL VSS cparasitic c={sizes['tail_wire_ff']}f",
    ]
    mim = number(sizes["bank_mim"])
    for bit in (3, 2, 1, 0):
        lines += ["", f"* bank bit {bit}"]
        if bit == 3:
            lines.append("* Off units float at DC. Only the off pull-downs hold their nodes.")
        for unit in range(1 << bit):
            plus, minus = f"bank{bit}_{unit}p", f"bank{bit}_{unit}n"
            note = "76 ohm on, unit Q near 35" if (bit, unit) == (3, 0) else None
            lines += [
                f"xcb{bit}_{unit}p OUTP {plus} cap_cmim w={mim}u l={mim}u",
                f"xcb{bit}_{unit}n OUTN {minus} cap_cmim w={mim}u l={mim}u",
                mos(f"xsb{bit}_{unit}", plus, f"B{bit}", minus, *sizes["bank_switch"], note=note),
                mos(f"xpb{bit}_{unit}p", plus, f"B{bit}", "VSS", *sizes["pull_down"]),
                mos(f"xpb{bit}_{unit}n", minus, f"B{bit}", "VSS", *sizes["pull_down"]),
            ]
    units = sizes["pedestal_units"]
    switch_width, switch_length = sizes["dac_switch"]
    source_width, source_length = sizes["dac_source"]
    lines += [
        "",
        "* pedestal",
        mos("xsp", "TAIL", "DP", "dacp", switch_width * units, switch_length, units, f"{units} unit switches"),
        mos("xdp", "dacp", "VBD", "VSS", source_width * units, source_length, units, f"{units} unit sources"),
    ]
    for bit in (4, 3, 2, 1, 0):
        lines += ["", f"* DAC bit {bit}"]
        for unit in range(1 << bit):
            node, first = f"dac{bit}_{unit}", (bit, unit) == (4, 0)
            lines += [
                mos(f"xsg{bit}_{unit}", "TAIL", f"DG{bit}", node, switch_width, switch_length,
                    note="under 50 mV at ss_cold" if first else None),
                mos(f"xdg{bit}_{unit}", node, "VBD", "VSS", source_width, source_length,
                    note="six VBD diodes, 6 um2 for DNL" if first else None),
            ]
    lines += ["", ".ends srx_core"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent.parent / "cells" / "srx_core.sp"
    target.write_text(netlist(SIZES))
