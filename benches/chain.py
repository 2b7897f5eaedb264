#!/usr/bin/env python3
"""Chain bench: the signal path at a fixed code, with each block on its own supply ammeter."""

import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from prefilter import measure  # noqa: E402
from prefilter.netlist import subcircuits, transistors  # noqa: E402
from prefilter.noise import block_noise, read_totals  # noqa: E402
from prefilter.wrdata import read_wrdata  # noqa: E402
from system import (CODE_BITS, INPUT_COMMON_MODE, BenchError, code_sources,  # noqa: E402
                    deck_head, environment, output_load, run_ngspice)

CODE = 28
# rshunt, which the system bench needs for its fixture at tt, stops the operating point at slow and fast
CHAIN_OPTIONS = "method=gear reltol=1e-4"
SUPPLY_LIMIT_MA = 2.7
BOLTZMANN_OVER_Q = 8.617333e-5

# 140 mVpp differential out; the weak side is checked at 20 and 70 MHz
TONE_PEAK_OUT = 0.070
TONE_FREQS = (20e6, 70e6)
TONE_SETTLE = 100e-9
TONE_PERIODS = 3

# log-domain nodes of each half, in signal order
STATE_NODES = ["l1{side}", "xbiquada.u{side}", "l2{side}", "xbiquadb.u{side}", "l3{side}"]


def chain_instances():
    library = subcircuits([ROOT / "spice" / "chain.spice"])
    ports, instances = library["chain"]
    return ports, instances


def chain_lines():
    """The chain level's instances at the top, each block's vdd through its own ammeter."""
    ports, instances = chain_instances()
    lines, blocks = [], []
    for fields in instances:
        name = fields[0]
        pins = ["0" if pin == "vss" else f"vdd_{name}" if pin == "vdd" else pin for pin in fields[1:]]
        lines.append(f"Vsupply_{name} vdd vdd_{name} 0")
        lines.append(" ".join([name] + pins))
        blocks.append(name)
    return "\n".join(lines), blocks


def devices(env):
    """Every npn13G2 below the chain's blocks and the bias path, in top-level node names."""
    _, instances = chain_instances()
    library = subcircuits([env["netlist"]] + [ROOT / "spice" / f"{level}.spice"
                                               for level in ("first_order", "biquad_a", "biquad_b", "calib")])
    found = []
    for fields in instances:
        nets = ["0" if pin == "vss" else pin for pin in fields[1:-1]]
        found += transistors(library, fields[-1], f"{fields[0]}.", nets)
    found += transistors(library, "calib", "xcalib.", CODE_BITS + ["en", "osc", "vbn", "vbp", "vcas", "vdd_calib", "0"])
    return found


def fixture(env, source):
    lines, blocks = chain_lines()
    deck = f"""
Vdd vdd 0 {env['vdd']}
{code_sources(env, CODE)}
Ven en 0 0
Vsupply_calib vdd vdd_calib 0
Xcalib {" ".join(CODE_BITS)} en osc vbn vbp vcas vdd_calib 0 calib
{source}
Rsrcp srcp inp 50
Rsrcn srcn inn 50
{lines}
{output_load()}
"""
    return deck, blocks


def small_signal(env):
    source = "\n".join([f"Vsrcp srcp 0 dc {INPUT_COMMON_MODE} ac 0.5",
                        f"Vsrcn srcn 0 dc {INPUT_COMMON_MODE} ac -0.5"])
    body, blocks = fixture(env, source)
    currents = " ".join(f"i(vsupply_{name})" for name in blocks + ["calib"])
    deck = deck_head(env, f"chain at code {CODE}: op, .ac and .noise", CHAIN_OPTIONS) + body + f"""
.control
op
wrdata supply.txt {currents}
ac dec 100 1e6 1e9
let response = v(outp) - v(outn)
let input_log = v(l0p) - v(l0n)
let first_log = v(l1p) - v(l1n)
let a_log = v(l2p) - v(l2n)
let b_log = v(l3p) - v(l3n)
wrdata ac.txt response input_log first_log a_log b_log
noise v(outp,outn) Vsrcp dec 20 1e6 140e6 1
setplot noise2
print all > noise_totals.txt
.endc
.end
"""
    cpu = run_ngspice(env, "small_signal", deck)
    return cpu, blocks


def section_fit(freq, columns):
    response, input_log, first_log, a_log, b_log = columns
    first = first_log / input_log
    section_a = a_log / first_log
    section_b = b_log / a_log
    output = response / b_log

    def crossing(values, level):
        index = np.nonzero(values <= level)[0]
        if index.size == 0 or index[0] == 0:
            raise BenchError(f"no crossing of {level}")
        low, high = index[0] - 1, index[0]
        return np.exp(np.interp(level, [values[high], values[low]],
                                [np.log(freq[high]), np.log(freq[low])]))

    phase_first = np.degrees(np.unwrap(np.angle(first)))
    phase_a = np.degrees(np.unwrap(np.angle(section_a)))
    phase_b = np.degrees(np.unwrap(np.angle(section_b)))
    f1 = crossing(phase_first, -45)
    fa = crossing(phase_a, -90)
    fb = crossing(phase_b, -90)
    qa = np.interp(np.log(fa), np.log(freq), np.abs(section_a)) / abs(section_a[0])
    qb = np.interp(np.log(fb), np.log(freq), np.abs(section_b)) / abs(section_b[0])
    output_db = 20 * np.log10(np.abs(output) / abs(output[0]))
    pole = crossing(output_db, -3)
    return {"f1_mhz": f1 / 1e6, "fa_mhz": fa / 1e6, "qa": qa, "fb_mhz": fb / 1e6, "qb": qb,
            "ratio_a": fa / f1, "ratio_b": fb / f1, "pole_mhz": pole / 1e6}


def tone(env, freq, peak_in, nodes, name):
    stop = TONE_SETTLE + TONE_PERIODS / freq
    source = "\n".join([
        f"Vsrcp srcp 0 sin({INPUT_COMMON_MODE} {peak_in / 2:.6g} {freq:.6g})",
        f"Vsrcn srcn 0 sin({INPUT_COMMON_MODE} {-peak_in / 2:.6g} {freq:.6g})",
    ])
    body, _ = fixture(env, source)
    saves = " ".join(f"v({node})" for node in nodes)
    deck = deck_head(env, f"chain at code {CODE}: {freq / 1e6:g} MHz tone", CHAIN_OPTIONS) + body + f"""
.control
save {saves}
tran 0.02n {stop:.6e} 0 0.05n
wrdata {name}.txt {saves}
.endc
.end
"""
    cpu = run_ngspice(env, name, deck)
    table = read_wrdata(env["dir"] / f"{name}.txt", 2 * len(nodes))
    return cpu, table[:, 0], {node: table[:, 2 * index + 1] for index, node in enumerate(nodes)}


def main():
    started = time.process_time()
    try:
        env = environment()
        thermal = BOLTZMANN_OVER_Q * (float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15)
        cpu, blocks = small_signal(env)

        values = np.loadtxt(env["dir"] / "supply.txt", ndmin=2)
        if values.shape != (1, 2 * (len(blocks) + 1)):
            raise BenchError(f"supply.txt has shape {values.shape}")
        figures = {}
        for index, block in enumerate(blocks + ["calib"]):
            figures[f"idd_{block[1:] if block.startswith('x') else block}_ma"] = values[0, 2 * index + 1] * 1e3
        figures["idd_total_ma"] = sum(values[0, 1::2]) * 1e3
        figures["idd_margin_ma"] = SUPPLY_LIMIT_MA - figures["idd_total_ma"]

        ac = read_wrdata(env["dir"] / "ac.txt", 15)
        freq = ac[:, 0]
        columns = [ac[:, 3 * index + 1] + 1j * ac[:, 3 * index + 2] for index in range(5)]
        response = columns[0]
        figures["gain_db"] = 20 * np.log10(abs(response[0]))
        figures["fc_mhz"] = measure.cutoff_frequency(freq, response) / 1e6
        figures.update(section_fit(freq, columns))

        shares = block_noise(read_totals(env["dir"] / "noise_totals.txt"), blocks + ["xcalib"])
        total = np.sqrt(sum(value ** 2 for value in shares.values()))
        figures["noise_uvrms"] = total * 1e6
        for block, value in shares.items():
            figures[f"noise_share_{block.removeprefix('x')}_pct"] = 100 * value ** 2 / total ** 2

        found = devices(env)
        states = [pattern.format(side=side) for side in "pn" for pattern in STATE_NODES]
        terminals = {node for _, collector, emitter in found for node in (collector, emitter)} - {"0"}
        nodes = sorted(terminals | set(states) | {"l0p", "l0n", "outp", "outn"})
        vce_max, vce_min = (-np.inf, ""), (np.inf, "")
        for freq_tone in TONE_FREQS:
            gain = np.interp(np.log(freq_tone), np.log(freq), np.abs(response))
            label = f"{freq_tone / 1e6:g}mhz"
            spent, axis, wave = tone(env, freq_tone, TONE_PEAK_OUT / gain, nodes, f"tone_{label}")
            cpu += spent
            zero = np.zeros(axis.size)
            for device, collector, emitter in found:
                vce = wave.get(collector, zero) - wave.get(emitter, zero)
                vce_max = max(vce_max, (vce.max(), device))
                vce_min = min(vce_min, (vce.min(), device))

            last = axis >= axis[-1] - 1 / freq_tone
            output = (wave["outp"] - wave["outn"])[last]
            figures[f"tone_vpp_{label}"] = output.max() - output.min()

            # log levels against their idle values at t = 0 give each side's current over I_q
            strong = np.exp((wave["l0p"] - wave["l0p"][0]) / thermal)
            weak = np.exp((wave["l0n"] - wave["l0n"][0]) / thermal)
            index = np.max(np.abs(strong - weak)[last]) / 2
            figures[f"m_{label}"] = index
            figures[f"weak_min_{label}"] = np.min(np.minimum(strong, weak)[last])
            figures[f"weak_expected_{label}"] = np.sqrt(1 + index ** 2) - index
            for side in "pn":
                lowest = min(np.min(np.exp((wave[pattern.format(side=side)]
                                            - wave[pattern.format(side=side)][0]) / thermal)[last])
                             for pattern in STATE_NODES)
                figures[f"state_min_{side}_{label}"] = lowest
        figures["vce_max_v"], highest = vce_max
        figures["vce_min_v"], lowest = vce_min
        print(f"highest VCE: {highest}, lowest VCE: {lowest}")
        figures["cpu_chain_s"] = cpu
    except (BenchError, ValueError, OSError, KeyError) as error:
        print(f"chain: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + time.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
