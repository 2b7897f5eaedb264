#!/usr/bin/env python3
"""Import a leaf-cell SPICE draft into an xschem schematic and symbol.

    python3 tools/spice_to_xschem.py cells/draft/splitter.spice cells/

The draft holds one .subckt of kit devices. A '*' line gives the reason for
the size of the devices below it, and is written once beside the first. Every device is placed on a grid with
a net label on each pin, and the reason is written beside it. The schematic
and symbol are written once and then kept in cells/ as sources.
"""

import re
import sys
from pathlib import Path

# symbol, pin names in SPICE order with their offsets, and the parameters kept
KIT = {
    "npn13G2": ("sg13g2_pr/npn13G2.sym", [("C", 20, -30), ("B", -20, 0), ("E", 20, 30), ("S", 20, 0)],
                ["Nx"]),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
                     ["w", "l", "ng", "m"]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
                     ["w", "l", "ng", "m"]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
                     ["w", "l", "ng", "m"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
                     ["w", "l", "ng", "m"]),
    "rppd": ("sg13g2_pr/rppd.sym", [("P", 0, -30), ("M", 0, 30), ("body", None, None)], ["w", "l", "m", "b"]),
    "rhigh": ("sg13g2_pr/rhigh.sym", [("P", 0, -30), ("M", 0, 30), ("body", None, None)], ["w", "l", "m", "b"]),
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", [("c0", 0, -30), ("c1", 0, 30)], ["w", "l", "m"]),
    "cparasitic": ("sg13g2_pr/cap_cpara.sym", [("c0", 0, -30), ("c1", 0, 30)], ["c"]),
}

HEADER = "v {xschem version=3.4.7 file_version=1.2}\n"


def parse(path):
    text = Path(path).read_text().splitlines()
    name, ports, devices, reason = None, [], [], ""
    for line in text:
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("*"):
            reason = stripped.lstrip("*").strip()
            continue
        fields = stripped.split()
        if fields[0].lower() == ".subckt":
            name, ports = fields[1], fields[2:]
            continue
        if fields[0].lower() == ".ends":
            break
        if name is None:
            raise ValueError(f"{path}: device before .subckt: {stripped}")
        model = next((f for f in fields[1:] if f in KIT), None)
        if model is None:
            raise ValueError(f"{path}: not a kit device: {stripped}")
        index = fields.index(model)
        nets = fields[1:index]
        params = dict(f.split("=", 1) for f in fields[index + 1:])
        pins = KIT[model][1]
        if len(nets) != len(pins):
            raise ValueError(f"{path}: {fields[0]} has {len(nets)} nets, {model} takes {len(pins)}")
        if not reason:
            raise ValueError(f"{path}: {fields[0]} has no reason line")
        devices.append((fields[0], model, nets, params, reason))
    if name is None:
        raise ValueError(f"{path}: no .subckt")
    return name, ports, devices


def schematic(name, ports, devices):
    out = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    out.append(f"T {{{name}: imported from its SPICE draft by tools/spice_to_xschem.py}} 0 -200 0 0 0.4 0.4 {{}}\n")
    for number, port in enumerate(ports):
        out.append(f"C {{iopin.sym}} 0 {number * 40} 0 0 {{name=p{number + 1} lab={port} sim_pinnumber={number + 1}}}\n")
    columns = 6
    previous = None
    for number, (instance, model, nets, params, reason) in enumerate(devices):
        symbol, pins, keep = KIT[model]
        x = 400 + (number % columns) * 520
        y = (number // columns) * 260
        label = instance[1:] if instance[0].upper() == "X" else instance
        attrs = [f"name={label}", f"model={model}", "spiceprefix=X"]
        for key in keep:
            if key == "Nx":
                attrs.append(f"Nx={params.get('Nx', '1')}")
            elif key == "c":
                attrs.append(f"C={params.get('c', params.get('C'))}")
            elif key in params:
                attrs.append(f"{key}={params[key]}")
        for (pin, dx, dy), net in zip(pins, nets):
            if dx is None:
                attrs.append(f"{pin}={net}")
        out.append(f"C {{{symbol}}} {x} {y} 0 0 {{{' '.join(attrs)}}}\n")
        for (pin, dx, dy), net in zip(pins, nets):
            if dx is None:
                continue
            flip = 1 if dx < 0 else 0
            out.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l_{instance}_{pin} lab={net}}}\n")
        if reason != previous:
            out.append(f"T {{{reason}}} {x + 60} {y - 20} 0 0 0.2 0.2 {{}}\n")
        previous = reason
    return "".join(out)


def symbol(name, ports):
    height = 20 * (len(ports) + 1)
    out = [HEADER, "G {}\n", f'K {{type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}}\n',
           "V {}\nS {}\nE {}\n", f"B 4 -100 -10 100 {height} {{}}\n"]
    for number, port in enumerate(ports):
        y = 20 * (number + 1)
        out.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir=inout sim_pinnumber={number + 1}}}\n")
        out.append(f"L 4 -120 {y} -100 {y} {{}}\n")
        out.append(f"T {{{port}}} -95 {y - 6} 0 0 0.15 0.15 {{}}\n")
    out.append(f"T {{@symname}} -60 -30 0 0 0.25 0.25 {{}}\nT {{@name}} -60 -50 0 0 0.2 0.2 {{}}\n")
    return "".join(out)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: spice_to_xschem.py DRAFT.spice OUTDIR")
    name, ports, devices = parse(sys.argv[1])
    outdir = Path(sys.argv[2])
    (outdir / f"{name}.sch").write_text(schematic(name, ports, devices))
    (outdir / f"{name}.sym").write_text(symbol(name, ports))
    print(f"{name}: {len(devices)} devices, {len(ports)} ports")


if __name__ == "__main__":
    main()
