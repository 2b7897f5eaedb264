#!/usr/bin/env python3
"""System bench: the whole IP from power-up through calibration to a tone pair, then the chain at the code reached."""

import math

import numpy as np

from benchlib import ROOT, Corner, figure, link_into, require, run_deck
from prefilter import measure, wrdata

CLOCK_HZ = 20e6
RESET_RELEASE = 11e-6          # supplies good at 1 us, reset held 10 us after that
TONE_START = 23.5e-6           # after cal_done at 232 cycles
TONES = (7e6, 70e6)
TONE_AMPLITUDE = 0.02          # V peak per side and tone, well inside the linear range
WINDOW = 32 / CLOCK_HZ
SWEEP_SPAN = 3

# one npn-sized rppd of 2 kohm stands for the ADC driver
LOAD = """
Cloadp outp 0 1p
Cloadn outn 0 1p
XRload outp outn 0 rppd w=1u l=7.04u m=1 b=0
"""

SOURCE = """
Vcm cm 0 1.2
Rsp srcp inp 50
Rsn srcn inn 50
"""


def supplies(ramp=1e-6):
    return (f"Vdd vdd 0 PWL(0 0 {ramp} {{vdd}})\n"
            f"Vddd vddd 0 PWL(0 0 {ramp} {{vddd}})\n")


def target_edges():
    text = (ROOT / "rtl" / "cal_ctrl.sv").read_text()
    for line in text.splitlines():
        if "parameter" in line and "TARGET" in line and "=" in line:
            return int(line.split("=")[1].split()[0].rstrip(",;)"))
    raise SystemExit("no TARGET parameter in rtl/cal_ctrl.sv")


# whole IP in one transient
def calibration_run(corner):
    vvp = link_into(corner, "build/rtl/cal_ctrl.vvp")
    stop = TONE_START + 0.35e-6
    sources = []
    for side, sign in (("p", 1), ("n", -1)):
        sources.append(f"V{side}1 mid{side} cm SIN(0 {sign * TONE_AMPLITUDE} {TONES[0]} {TONE_START})")
        sources.append(f"V{side}2 src{side} mid{side} SIN(0 {sign * TONE_AMPLITUDE} {TONES[1]} {TONE_START})")
    deck = f"""* system: power-up, calibration and a tone pair
{corner.includes()}
{supplies()}
{SOURCE}
{chr(10).join(sources)}
{LOAD}
Vclk clk 0 PULSE(0 {{vddd}} 0 200p 200p {0.5 / CLOCK_HZ - 200e-12} {1 / CLOCK_HZ})
Vrst rst_n 0 PWL(0 0 {RESET_RELEASE} 0 {RESET_RELEASE + 200e-12} {{vddd}})
Xdut inp inn outp outn clk rst_n cal_done cal_error vdd vddd 0 prefilter vvp="{vvp}"
.options method=gear reltol=1e-4
.save v(outp) v(outn) v(cal_done) v(cal_error) v(xdut.osc) v(xdut.osc_lo) i(Vdd) i(Vddd)
+ v(xdut.code_lo5) v(xdut.code_lo4) v(xdut.code_lo3) v(xdut.code_lo2) v(xdut.code_lo1) v(xdut.code_lo0)
.control
tran 20p {stop} 0 100p
wrdata tran_out.txt v(outp)-v(outn)
wrdata tran_done.txt v(cal_done) v(cal_error)
wrdata tran_osc.txt v(xdut.osc_lo)
wrdata tran_code.txt v(xdut.code_lo5) v(xdut.code_lo4) v(xdut.code_lo3) v(xdut.code_lo2) v(xdut.code_lo1) v(xdut.code_lo0)
wrdata tran_supply.txt i(Vdd) i(Vddd)
.endc
.end
"""
    run_deck(corner, "calibration", deck, timeout=3 * 3600)

    done = wrdata.read(require(corner.dir / "tran_done.txt"), columns=2)
    time, cal_done, cal_error = done[0], done[1], done[3]
    high = corner.vddd / 2
    rise = measure.first_crossing(time, cal_done, high, rising=True)
    cycles = math.ceil((rise - RESET_RELEASE) * CLOCK_HZ)
    error_flag = int(np.interp(TONE_START, time, cal_error) > high)

    bits = wrdata.read(require(corner.dir / "tran_code.txt"), columns=6)
    code = 0
    for index in range(6):
        code = 2 * code + int(np.interp(TONE_START, bits[0], bits[2 * index + 1]) > high)

    osc = wrdata.read(require(corner.dir / "tran_osc.txt"), columns=1)
    widths = measure.pulse_widths(osc[0], osc[1], high, start=RESET_RELEASE + 0.5e-6, stop=rise)

    out = wrdata.read(require(corner.dir / "tran_out.txt"), columns=1)
    settle = 0.06e-6
    start = TONE_START + settle
    amplitudes = measure.tone_amplitudes(out[0], out[1], TONES, start, start + 2 / TONES[0])
    rolloff = 20 * math.log10(amplitudes[1] / amplitudes[0])

    supply = wrdata.read(require(corner.dir / "tran_supply.txt"), columns=2)
    calibrating = (supply[0] > RESET_RELEASE + 2e-6) & (supply[0] < rise)
    idd = -np.mean(supply[1][calibrating]) - np.mean(supply[3][calibrating])
    return {"cycles": cycles, "code": code, "error": error_flag, "rolloff": rolloff,
            "min_pulse": min(widths), "idd": idd, "gain_7": amplitudes[0] / (2 * TONE_AMPLITUDE)}


def code_sources(code, level="{vdd}"):
    lines = []
    for bit in range(6):
        value = level if (code >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} code{bit} 0 {value}")
    return "\n".join(lines)


# replica alone at fixed codes: edges in one window
def forced_sweep(corner, codes):
    edges = {}
    for code in codes:
        deck = f"""* system: replica at code {code}
{corner.includes(["calib"])}
Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
{code_sources(code)}
Xcalib code5 code4 code3 code2 code1 code0 en osc vbn vbp vcas vdd 0 calib
.options method=gear reltol=1e-4
.save v(osc)
.control
tran 20p {0.6e-6 + WINDOW} 0 100p
wrdata sweep_{code}.txt v(osc)
.endc
.end
"""
        run_deck(corner, f"sweep_{code}", deck)
        osc = wrdata.read(require(corner.dir / f"sweep_{code}.txt"), columns=1)
        edges[code] = measure.count_edges(osc[0], osc[1], corner.vdd / 2, start=0.5e-6, stop=0.5e-6 + WINDOW)
    return edges


def best_code(edges, target):
    codes = sorted(edges)
    counts = [edges[code] for code in codes]
    if any(b <= a for a, b in zip(counts, counts[1:])):
        raise SystemExit(f"replica edges not rising with code: {edges}")
    if not counts[0] <= target <= counts[-1]:
        raise SystemExit(f"target {target} outside the sweep {edges}")
    return int(round(np.interp(target, counts, codes)))


# chain at the calibrated code: ac, noise and tones
def chain_deck(corner, code, analysis, title, extra=""):
    return f"""* system: chain at code {code}, {title}
{corner.includes(["first_order", "biquad_a", "biquad_b", "chain", "calib"])}
Vdd vdd 0 {{vdd}}
Ven en 0 0
{code_sources(code)}
Xcalib code5 code4 code3 code2 code1 code0 en osc vbn vbp vcas vdd 0 calib
{SOURCE}
{extra}
{LOAD}
Xchain inp inn outp outn vbn vbp vcas vdd 0 chain
.options method=gear reltol=1e-4
{analysis}
.end
"""


def chain_runs(corner, code):
    ac = """Vp srcp cm dc 0 ac 0.5
Vn srcn cm dc 0 ac -0.5"""
    analysis = """.control
ac dec 100 1e6 400e6
wrdata ac_out.txt v(outp)-v(outn)
noise v(outp,outn) Vp dec 50 1e6 140e6
setplot noise1
wrdata noise_out.txt onoise_spectrum
.endc"""
    run_deck(corner, "chain_ac", chain_deck(corner, code, analysis, "ac and noise", ac))
    response = wrdata.read_complex(require(corner.dir / "ac_out.txt"))
    frequency, gain = response
    fc = measure.cutoff(frequency, gain)
    gd_dev, _ = measure.group_delay_deviation(frequency, gain, fc)
    noise_density = wrdata.read(require(corner.dir / "noise_out.txt"), columns=1)
    noise = measure.integrated_noise(noise_density[0], noise_density[1], 1e6, 140e6)

    thd = {}
    gain_20 = abs(np.interp(20e6, frequency, np.abs(gain)))
    for label, swing in (("thd", 0.1), ("thd140", 0.14)):
        amplitude = swing / 2 / gain_20 / 2
        tone = f"""Vp srcp cm SIN(0 {amplitude} 20e6)
Vn srcn cm SIN(0 {-amplitude} 20e6)"""
        analysis = f""".control
tran 20p {0.2e-6 + 4 / 20e6} 0 20p
wrdata {label}_out.txt v(outp)-v(outn)
.endc"""
        run_deck(corner, f"chain_{label}", chain_deck(corner, code, analysis, label, tone))
        out = wrdata.read(require(corner.dir / f"{label}_out.txt"), columns=1)
        thd[label] = measure.thd(out[0], out[1], 20e6, start=0.2e-6, periods=4)
    return fc, gd_dev, noise, thd, gain_20


def main():
    corner = Corner()
    target = target_edges()
    calibration = calibration_run(corner)
    code = calibration["code"]

    codes = [c for c in range(code - SWEEP_SPAN, code + SWEEP_SPAN + 1) if 0 <= c <= 63]
    edges = forced_sweep(corner, codes)
    best = best_code(edges, target)
    fc, gd_dev, noise, thd, gain_20 = chain_runs(corner, code)

    figure("rolloff_db", calibration["rolloff"])
    figure("cal_cycles", calibration["cycles"])
    figure("code", code)
    figure("best_code", best)
    figure("code_error_lsb", abs(code - best))
    figure("window_edges", edges[code])
    figure("cal_error", calibration["error"])
    figure("osc_min_pulse_ns", calibration["min_pulse"] * 1e9)
    figure("idd_analog_ma", calibration["idd"] * 1e3)
    figure("fc_mhz", fc / 1e6)
    figure("gd_dev_pct", gd_dev)
    figure("noise_uvrms", noise * 1e6)
    figure("thd_pct", thd["thd"])
    figure("thd140_pct", thd["thd140"])
    figure("gain_db", 20 * math.log10(calibration["gain_7"]))


if __name__ == "__main__":
    main()
