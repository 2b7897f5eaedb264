#!/usr/bin/env python3
"""System bench: the whole IP through calibration, a forced replica sweep, the chain at the code reached."""

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from prefilter import measure  # noqa: E402
from prefilter.wrdata import read_wrdata  # noqa: E402

# Edges per 32-cycle window at the best code, passed to cal_ctrl: the replica's
# count at tt at code 26, where the chain's .ac gives 70 MHz.
TARGET = 276

LEVELS = ["first_order", "biquad_a", "biquad_b", "chain", "calib", "prefilter"]
CODE_BITS = [f"code{bit}" for bit in range(5, -1, -1)]

CLOCK_PERIOD = 50e-9
WINDOW = 32 * CLOCK_PERIOD
SUPPLY_RAMP = 1e-6
PACING_SPAN = 0.3e-6
PACING_STEP = 50e-12
RESET_HOLD = 10e-6
RELEASE = SUPPLY_RAMP + RESET_HOLD
TONE_START = RELEASE + 240 * CLOCK_PERIOD
TONE_SETTLE = 100e-9
TONE_PERIODS = 2
TONE_MARGIN = 5e-9
TONES = (7e6, 70e6)
TONE_AMPLITUDE = 0.025
INPUT_COMMON_MODE = 1.2

THD_FREQ = 20e6
THD_SETTLE = 150e-9
THD_PERIODS = 10

SWEEP_ENABLE = 2e-6
SWEEP_SETTLE = 0.3e-6
SWEEP_SEGMENT = SWEEP_SETTLE + WINDOW

# While the replica runs, gear at reltol 1e-3, or at 5e-4 with steps of 0.5 ns
# or more, walks into a latch flip in one step and stops with a NaN temperature
# in an npn13G2, and so does KLU at fast. reltol 5e-4 with 0.2 ns on the default
# solver held through 10.5 us of oscillation at fast, at about half the points
# of reltol 1e-4.
OSCILLATOR_OPTIONS = "method=gear reltol=5e-4"
MAX_STEP = 0.2e-9

# The chain fixture's operating point at code 26 at tt failed through gmin and
# source stepping in the PTAT core; a 1 Tohm shunt on every node lets it settle.
FIXTURE_OPTIONS = "method=gear reltol=1e-4 rshunt=1e12"


class BenchError(Exception):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "corner": os.environ.get("SIGNOFF_CORNER", "tt"),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddd": float(os.environ["SIGNOFF_VDDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None


def level_includes(netlist):
    # A level that the configured netlist already defines is taken from there.
    defined = {line.split()[1].lower() for line in Path(netlist).read_text().splitlines()
               if line.lower().startswith(".subckt ")}
    lines = []
    for level in LEVELS:
        path = ROOT / "spice" / f"{level}.spice"
        if level in defined:
            continue
        if not path.is_file():
            raise BenchError(f"level {level}: no {path} and no .subckt in the netlist")
        lines.append(f".include {path}")
    return "\n".join(lines)


# The default sparse solver throughout: KLU breaks .noise, gave a NaN operating
# point for the THD fixture at tt, and NaN in the replica's flips at fast.
def deck_head(env, title, options):
    return "\n".join([
        f"* {title}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        level_includes(env["netlist"]),
        f".option {options}",
        "",
    ])


def code_sources(env, code, suffix=""):
    lines = []
    for bit, name in zip(range(5, -1, -1), CODE_BITS):
        level = env["vdd"] if code >> bit & 1 else 0.0
        lines.append(f"V{name}{suffix} {name}{suffix} 0 {level}")
    return "\n".join(lines)


def run_ngspice(env, name, deck):
    path = env["dir"] / f"{name}.sp"
    log = env["dir"] / f"{name}.log"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=env["dir"], stdout=output,
                                stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = log.read_text(errors="replace")
    # ngspice -b returns 0 after many failures, so its log is read as well
    failures = [line for line in text.splitlines()
                if line.lower().startswith(("error", "fatal")) or "timestep too small" in line
                or "simulation(s) aborted" in line]
    if result.returncode != 0 or failures:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): "
                         f"{failures[0] if failures else 'see ' + log.name}")
    return cpu


def output_load():
    return "\n".join([
        "XRload outp outn 0 rppd w=2u l=15.2u m=1 b=0",
        "Cloadp outp 0 1p",
        "Cloadn outn 0 1p",
    ])


# Whole-IP transient

def compile_logic(env):
    image = env["dir"] / "cal_ctrl.vvp"
    command = ["iverilog", "-g2012", f"-Pcal_ctrl_cosim.TARGET={TARGET}", "-s", "cal_ctrl_cosim",
               "-o", str(image), str(ROOT / "rtl" / "cal_ctrl.sv"), str(ROOT / "rtl" / "cal_ctrl_cosim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    return image


def pacing_source():
    # Breakpoints every 50 ps while the bias starts after the supply ramp: with
    # trtol 7 gear otherwise steps over the start-up and stops in a replica
    # comparator npn with a time step too small.
    times = np.arange(SUPPLY_RAMP, SUPPLY_RAMP + PACING_SPAN, PACING_STEP)
    points = ["0 0"] + [f"{t:.6e} {0.001 * (index % 2):g}" for index, t in enumerate(times)]
    rows = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return "Vpace pace 0 pwl(\n+ " + "\n+ ".join(rows) + ")\nRpace pace 0 1meg"


def tone_source(side):
    sign = 1.0 if side == "p" else -1.0
    amplitude = sign * 0.5 * TONE_AMPLITUDE
    stop = TONE_START + TONE_SETTLE + TONE_PERIODS / TONES[0] + TONE_MARGIN
    low, high = TONES
    return "\n".join([
        f"Vsrc{side} src{side} mid{side} sin(0 {amplitude:.6g} {low:.6g} {TONE_START:.9e})",
        f"Vsrc{side}2 mid{side} 0 sin({INPUT_COMMON_MODE} {amplitude:.6g} {high:.6g} {TONE_START:.9e})",
    ]), stop


def system_deck(env, image):
    vdd, vddd = env["vdd"], env["vddd"]
    source_p, stop = tone_source("p")
    source_n, _ = tone_source("n")
    edge = 0.2e-9
    code_lv = " ".join(f"{name}_lv" for name in CODE_BITS)
    deck = deck_head(env, "whole IP from power-up through calibration to a tone pair",
                     options=OSCILLATOR_OPTIONS) + f"""
Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})
Vddd vddd 0 pwl(0 0 {SUPPLY_RAMP} {vddd})

* reference clock and reset, buffered in the vddd domain
Vclk clk_src 0 pulse(0 {vddd} {CLOCK_PERIOD / 2} {edge} {edge} {CLOCK_PERIOD / 2 - edge} {CLOCK_PERIOD})
Rclk clk_src clk_in 50
XMclk1p clk_b clk_in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMclk1n clk_b clk_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMclk2p clk clk_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMclk2n clk clk_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Vrst rst_src 0 pwl(0 0 {RELEASE} 0 {RELEASE + edge} {vddd})
Rrst rst_src rst_in 50
XMrst1p rst_b rst_in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMrst1n rst_b rst_in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMrst2p rst_n rst_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMrst2n rst_n rst_b 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* cal_ctrl in Icarus
.model to_logic adc_bridge(in_low={vddd / 2} in_high={vddd / 2} rise_delay=50p fall_delay=50p)
.model from_logic dac_bridge(out_low=0 out_high={vddd} out_undef={vddd / 2} input_load=1f
+ t_rise={edge} t_fall={edge})
.model cal d_cosim simulation="ivlng" sim_args=["{image}"]
Ain [osc_lv rst_n clk] [osc_d rst_d clk_d] to_logic
Acal [osc_d rst_d clk_d] [error_d done_d en_d c5_d c4_d c3_d c2_d c1_d c0_d] cal
Aout [error_d done_d en_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [cal_error cal_done osc_en_lv {code_lv}] from_logic

* input tones, 50 ohm per side
{source_p}
{source_n}
{pacing_source()}
Rsrcp srcp inp 50
Rsrcn srcn inn 50

Xip inp inn outp outn {code_lv} osc_en_lv osc_lv vdd vddd 0 prefilter
{output_load()}

.control
save i(Vdd) v(outp) v(outn) v(srcp) v(srcn) v(clk) v(rst_n) v(cal_done) v(cal_error) {" ".join(f"v({n}_lv)" for n in CODE_BITS)}
* ngspice drops trtol to 1 once code models are present, which doubles the
* replica's points; the analog default of 7 is restored
set xtrtol=7
tran 1n {stop:.9e} 0 {MAX_STEP} uic
let vout = v(outp) - v(outn)
let vin = v(srcp) - v(srcn)
wrdata tones.txt vout vin
wrdata supply.txt i(Vdd)
wrdata logic.txt v(clk) v(rst_n) v(cal_done) v(cal_error) {" ".join(f"v({n}_lv)" for n in CODE_BITS)}
.endc
.end
"""
    return deck


def whole_ip(env):
    image = compile_logic(env)
    cpu = run_ngspice(env, "system", system_deck(env, image))
    vddd = env["vddd"]

    logic = read_wrdata(env["dir"] / "logic.txt", 20)
    time_axis = logic[:, 0]
    clock, reset, done, error = logic[:, 1], logic[:, 3], logic[:, 5], logic[:, 7]
    bits = logic[:, 9::2]
    release = measure.edge_times(time_axis, reset, vddd / 2, 1)
    finished = measure.edge_times(time_axis, done, vddd / 2, 1)
    if release.size != 1:
        raise BenchError(f"rst_n rose {release.size} times")
    if finished.size != 1:
        raise BenchError("cal_done never rose" if finished.size == 0 else "cal_done rose twice")
    if finished[0] > TONE_START:
        raise BenchError(f"cal_done at {finished[0] * 1e6:.3f} us, after the tones start")
    cycles = measure.clock_cycles(time_axis, clock, vddd / 2, release[0], finished[0])
    code = int(sum(1 << (5 - index) for index in range(6) if bits[-1, index] > vddd / 2))

    # vdd current while the search runs, from the first window to cal_done
    supply = read_wrdata(env["dir"] / "supply.txt", 2)
    searching = (supply[:, 0] >= release[0] + 18 * CLOCK_PERIOD) & (supply[:, 0] <= finished[0])
    idd_vdd = -np.trapezoid(supply[searching, 1], supply[searching, 0]) / np.ptp(supply[searching, 0])

    tones = read_wrdata(env["dir"] / "tones.txt", 4)
    start = TONE_START + TONE_SETTLE
    stop = start + TONE_PERIODS / TONES[0]
    gains, rolloff = measure.two_tone_gains(tones[:, 0], tones[:, 1], tones[:, 3], start, stop, TONES)
    return {
        "rolloff_db": rolloff, "gain_7mhz_db": gains[0], "gain_70mhz_db": gains[1],
        "cal_cycles": cycles, "code": code, "cal_error": int(error[-1] > vddd / 2),
        "cal_done_us": finished[0] * 1e6, "idd_vdd_calibrating_ma": idd_vdd * 1e3, "cpu_system_s": cpu,
        "cpu_system_per_us_s": cpu / (time_axis[-1] * 1e6),
    }


# Forced sweep of the replica

def code_steps(env, codes, suffix=""):
    # One PWL per bit: each code holds for a settle and a window, the replica running throughout
    edge = 0.2e-9
    lines = []
    for bit, name in zip(range(5, -1, -1), CODE_BITS):
        points = []
        for index, code in enumerate(codes):
            level = env["vdd"] if code >> bit & 1 else 0.0
            begin = SWEEP_ENABLE + index * SWEEP_SEGMENT
            points.append(f"{begin + (edge if index else 0):.6e} {level:g}")
            points.append(f"{begin + SWEEP_SEGMENT:.6e} {level:g}")
        lines.append(f"V{name}{suffix} {name}{suffix} 0 pwl(0 {points[0].split()[1]} {' '.join(points)})")
    return "\n".join(lines)


def sweep_deck(env, codes):
    vdd = env["vdd"]
    stop = SWEEP_ENABLE + len(codes) * SWEEP_SEGMENT
    code_hv = " ".join(CODE_BITS)
    return deck_head(env, f"replica at codes {' '.join(map(str, codes))}", options=OSCILLATOR_OPTIONS) + f"""
Vdd vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})
Vddd vddd 0 pwl(0 0 {SUPPLY_RAMP} {env['vddd']})
{code_steps(env, codes)}
Ven en 0 pwl(0 0 {SWEEP_ENABLE} 0 {SWEEP_ENABLE + 0.2e-9} {vdd})
Xcalib {code_hv} en osc vbn vbp vcas vdd 0 calib

* osc into its own level shifter, the rest of the interface idle
Xinterface {" ".join("0" for _ in CODE_BITS)} 0 osc_lv {" ".join(f"{name}_x" for name in CODE_BITS)} en_x osc vdd vddd 0 interface

.control
save v(osc)
tran 1n {stop:.6e} 0 {MAX_STEP} uic
wrdata osc_sweep.txt v(osc)
.endc
.end
"""


def replica_counts(env, codes, counts, rates):
    cpu = run_ngspice(env, "sweep", sweep_deck(env, codes))
    table = read_wrdata(env["dir"] / "osc_sweep.txt", 2)
    for index, code in enumerate(codes):
        start = SWEEP_ENABLE + index * SWEEP_SEGMENT + SWEEP_SETTLE
        counts[code] = measure.count_edges(table[:, 0], table[:, 1], env["vdd"] / 2, start, start + WINDOW)
        rates[code] = measure.edge_rate(table[:, 0], table[:, 1], env["vdd"] / 2, start, start + WINDOW, WINDOW)
    oscillating = len(codes) * SWEEP_SEGMENT * 1e6
    return cpu, oscillating


def forced_sweep(env, reached):
    counts, rates = {}, {}
    cpu, oscillating = replica_counts(env, list(range(max(reached - 1, 0), min(reached + 1, 63) + 1)),
                                      counts, rates)
    # widen the sweep until it brackets the best code, three codes a deck
    for attempt in range(5):
        codes = sorted(rates)
        low, high = codes[0], codes[-1]
        if low > 0 and not measure.keep_trial(rates[low], low, TARGET):
            more = list(range(low - 1, max(low - 4, -1), -1))
        elif high < 63 and measure.keep_trial(rates[high], high, TARGET):
            more = list(range(high + 1, min(high + 4, 64)))
        else:
            break
        if attempt == 4:
            raise BenchError("forced sweep: no best code within 15 codes")
        spent, simulated = replica_counts(env, more, counts, rates)
        cpu += spent
        oscillating += simulated

    codes = sorted(rates)
    best = measure.best_code(codes, [rates[code] for code in codes], TARGET)
    figures = {"window_edges": counts[reached], "best_code": best, "code_error_lsb": abs(reached - best),
               "cpu_sweep_s": cpu, "cpu_sweep_per_us_s": cpu / oscillating}
    for code in codes:
        figures[f"edges_code{code}"] = rates[code]
    return figures


# Chain at the code reached

def chain_fixture(env, code, source):
    return f"""
Vdd vdd 0 {env['vdd']}
{code_sources(env, code)}
Ven en 0 0
Xcalib {" ".join(CODE_BITS)} en osc vbn vbp vcas vdd 0 calib
{source}
Rsrcp srcp inp 50
Rsrcn srcn inn 50
Xchain inp inn outp outn vbn vbp vcas vdd 0 chain
{output_load()}
"""


def small_signal_deck(env, code):
    source = "\n".join([f"Vsrcp srcp 0 dc {INPUT_COMMON_MODE} ac 0.5",
                        f"Vsrcn srcn 0 dc {INPUT_COMMON_MODE} ac -0.5"])
    return deck_head(env, f"chain at code {code}: .ac and .noise", FIXTURE_OPTIONS) + chain_fixture(env, code, source) + """
.control
op
ac dec 100 1e6 1e9
let response = v(outp) - v(outn)
wrdata ac.txt response
noise v(outp,outn) Vsrcp dec 50 1e6 200e6
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
"""


def thd_deck(env, code, peak, name):
    stop = THD_SETTLE + THD_PERIODS / THD_FREQ
    source = "\n".join([
        f"Vsrcp srcp 0 sin({INPUT_COMMON_MODE} {peak / 2:.6g} {THD_FREQ})",
        f"Vsrcn srcn 0 sin({INPUT_COMMON_MODE} {-peak / 2:.6g} {THD_FREQ})",
    ])
    return deck_head(env, f"chain at code {code}: 20 MHz tone", FIXTURE_OPTIONS) + chain_fixture(env, code, source) + f"""
.control
save v(outp) v(outn)
tran 0.05n {stop:.6e} 0 0.1n
let vout = v(outp) - v(outn)
wrdata {name}.txt vout
.endc
.end
"""


def chain_figures(env, code):
    cpu = run_ngspice(env, "small_signal", small_signal_deck(env, code))
    table = read_wrdata(env["dir"] / "ac.txt", 3)
    freq, response = table[:, 0], table[:, 1] + 1j * table[:, 2]
    fc = measure.cutoff_frequency(freq, response)
    deviation, where = measure.group_delay_deviation(freq, response, fc)
    noise = read_wrdata(env["dir"] / "noise.txt", 2)
    figures = {
        "fc_mhz": fc / 1e6, "gain_db": 20 * np.log10(abs(response[0])), "gd_dev_pct": deviation,
        "gd_dev_freq_mhz": where / 1e6,
        "noise_uvrms": measure.integrated_noise(noise[:, 0], noise[:, 1], 1e6, 140e6) * 1e6,
    }

    gain = np.interp(np.log10(THD_FREQ), np.log10(freq), np.abs(response))
    for name, swing in (("thd_pct", 0.100), ("thd140_pct", 0.140)):
        cpu += run_ngspice(env, name, thd_deck(env, code, swing / 2 / gain, name))
        wave = read_wrdata(env["dir"] / f"{name}.txt", 2)
        figures[name] = measure.harmonic_distortion(wave[:, 0], wave[:, 1], THD_FREQ, THD_SETTLE)
        amplitude = measure.tone_amplitudes(wave[:, 0], wave[:, 1], THD_FREQ, THD_SETTLE)[0]
        figures[name.replace("_pct", "_vpp")] = 2 * amplitude
    figures["cpu_chain_s"] = cpu
    return figures


def main():
    started = time.process_time()
    try:
        env = environment()
        figures = whole_ip(env)
        figures.update(forced_sweep(env, figures["code"]))
        figures.update(chain_figures(env, figures["code"]))
    except (BenchError, ValueError, OSError) as error:
        print(f"system: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + time.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
