#!/usr/bin/env python3
"""VCE bench: largest collector-emitter voltage of every npn13G2 in the whole IP."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from prefilter.netlist import subcircuits, transistors  # noqa: E402

LEVELS = ["first_order", "biquad_a", "biquad_b", "chain", "calib", "prefilter"]
CODE = 28
SUPPLY_RAMP = 1e-6
ENABLE = 1.5e-6
TONE_START = 2.0e-6
TONE_STOP = 2.3e-6
TONE_FREQ = 70e6
# 140 mVpp differential out at 70 MHz, with about -1 dB of passband gain and -3 dB at fc
TONE_AMPLITUDE = 0.055
COMMON_MODE = 1.2


class BenchError(Exception):
    pass


def deck(env, devices):
    vdd, vddd = env["vdd"], env["vddd"]
    includes = [f".include {env['header']}", f".include {env['netlist']}"]
    includes += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in LEVELS]
    codes = []
    for bit in range(5, -1, -1):
        level = f"pwl(0 0 {SUPPLY_RAMP} {vddd})" if CODE >> bit & 1 else "0"
        codes.append(f"Vcode{bit} code{bit}_lv 0 {level}")
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
    saves = " ".join(f"v({node})" for node in nodes)
    return "\n".join([
        "* largest VCE of every npn13G2, power-up and a 70 MHz tone with the oscillator running",
        *includes,
        ".option method=gear reltol=1e-4 klu",
        f"Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})",
        f"Vddd vddd 0 pwl(0 0 {SUPPLY_RAMP} {vddd})",
        *codes,
        f"Ven osc_en_lv 0 pwl(0 0 {ENABLE} 0 {ENABLE + 0.2e-9} {vddd})",
        f"Vsrcp srcp 0 {COMMON_MODE} sin({COMMON_MODE} {TONE_AMPLITUDE / 2} {TONE_FREQ} {TONE_START})",
        f"Vsrcn srcn 0 {COMMON_MODE} sin({COMMON_MODE} {-TONE_AMPLITUDE / 2} {TONE_FREQ} {TONE_START})",
        "Rsrcp srcp inp 50",
        "Rsrcn srcn inn 50",
        "Xtop inp inn outp outn code5_lv code4_lv code3_lv code2_lv code1_lv code0_lv osc_en_lv osc_lv"
        " vdd vddd 0 prefilter",
        "XRload outp outn 0 rppd w=2u l=15.2u m=1 b=0",
        "Cloadp outp 0 1p",
        "Cloadn outn 0 1p",
        "Cosc osc_lv 0 5f",
        ".control",
        "* A 0.1 ns step through the supply ramp: at 0.5 ns the ramp stops with timestep too small.",
        f"save {saves}",
        f"tran 0.1n {TONE_STOP} 0 0.1n uic",
        f"wrdata vce.txt {saves}",
        ".endc",
        ".end",
        "",
    ]), nodes


def main():
    try:
        env = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddd": float(os.environ["SIGNOFF_VDDD"]),
        }
    except KeyError as missing:
        sys.exit(f"vce: {missing.args[0]} is not set; run the bench through signoff")

    paths = [env["netlist"]] + [ROOT / "spice" / f"{level}.spice" for level in LEVELS]
    library = subcircuits(paths)
    top_ports = library["prefilter"][0]
    devices = transistors(library, "prefilter", "xtop.", [
        {"vss": "0"}.get(port, port) for port in top_ports])
    if not devices:
        sys.exit("vce: no npn13G2 found below the top level")

    text, nodes = deck(env, devices)
    (env["dir"] / "vce.sp").write_text(text)
    with open(env["dir"] / "vce.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "vce.sp"], cwd=env["dir"], stdout=log, stderr=subprocess.STDOUT)
    log_text = (env["dir"] / "vce.log").read_text(errors="replace")
    if result.returncode != 0 or "aborted" in log_text or "too small" in log_text:
        sys.exit("vce: ngspice failed, see vce.log")

    data = np.loadtxt(env["dir"] / "vce.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(nodes):
        sys.exit(f"vce: vce.txt has {data.shape} values, expected {2 * len(nodes)} columns")
    column = {node: data[:, 2 * index + 1] for index, node in enumerate(nodes)}
    zero = np.zeros(data.shape[0])
    worst = max(devices, key=lambda device: np.max(column.get(device[1], zero) - column.get(device[2], zero)))
    vce_max = np.max(column.get(worst[1], zero) - column.get(worst[2], zero))
    if not np.isfinite(vce_max):
        sys.exit("vce: no finite VCE")
    print(f"worst device: {worst[0]}")
    print(f"devices = {len(devices)}")
    print(f"vce_max_v = {vce_max:.4f}")


if __name__ == "__main__":
    main()
