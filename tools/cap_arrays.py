#!/usr/bin/env python3
"""Write the section levels spice/first_order.spice, biquad_a.spice and biquad_b.spice.

Each integrator node gets an array of equal cap_cmim units and one trimmed unit.
NODES holds the cap_cmim value of each node in pF, that is the effective
capacitance that the section fit asks for less the device load measured on the
node (see doc/design_notes.rst, section fit).
"""

import sys
from pathlib import Path

UNIT_W = 10.0                   # um, unit is 10 x 10 um, 151.6 fF
AREA_F = 1.5e-15                # cap_cmim, F per um^2
PERIMETER_F = 0.04e-15          # F per um of edge

NODES = {
    "first_order": {"damped": 1.577},
    "biquad_a": {"undamped": 1.842, "damped": 0.818},
    "biquad_b": {"undamped": 0.609, "damped": 0.955},
}

WIRING = {
    "first_order": [
        "Xdamped inp inn outp outn outp outn vbn vbp vcas vdd vss integrator",
    ],
    "biquad_a": [
        "Xundamped inp inn outp outn up un vbn vbp vcas vdd vss integrator",
        "Xdamped up un outp outn outp outn vbn vbp vcas vdd vss integrator",
    ],
    "biquad_b": [
        "Xundamped inp inn outp outn up un vbn vbp vcas vdd vss integrator",
        "Xdamped up un outp outn outp outn vbn vbp vcas vdd vss integrator",
    ],
}

NETS = {"undamped": ("up", "un", "u"), "damped": ("outp", "outn", "d")}


def unit_capacitance(length):
    return AREA_F * UNIT_W * length + PERIMETER_F * 2 * (UNIT_W + length)


def array(prefix, net, value_pf):
    full = unit_capacitance(UNIT_W)
    units = int(value_pf * 1e-12 // full)
    rest = value_pf * 1e-12 - units * full
    length = (rest - PERIMETER_F * 2 * UNIT_W) / (AREA_F * UNIT_W + 2 * PERIMETER_F)
    if length < 2.0:
        units -= 1
        rest += full
        length = (rest - PERIMETER_F * 2 * UNIT_W) / (AREA_F * UNIT_W + 2 * PERIMETER_F)
    lines = [f"XC{prefix}{index} {net} vss cap_cmim w={UNIT_W:g}u l={UNIT_W:g}u m=1" for index in range(units)]
    lines.append(f"XC{prefix}t {net} vss cap_cmim w={UNIT_W:g}u l={length:.2f}u m=1")
    return lines


def section(name):
    out = [f"* {name}: integrators and their cap_cmim arrays, written by tools/cap_arrays.py",
           f".subckt {name} inp inn outp outn vbn vbp vcas vdd vss"]
    out += WIRING[name]
    for node, value in NODES[name].items():
        positive, negative, prefix = NETS[node]
        out.append(f"* {node} node, {value:.3f} pF a side")
        out += array(prefix + "p", positive, value)
        out += array(prefix + "n", negative, value)
    out.append(".ends")
    return "\n".join(out) + "\n"


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "spice")
    for name in NODES:
        (folder / f"{name}.spice").write_text(section(name))


if __name__ == "__main__":
    main()
