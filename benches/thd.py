#!/usr/bin/env python3
"""THD bench: a 20 MHz tone through the chain at 100 and 140 mVpp out, one mismatch sample a run."""

import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from prefilter import measure  # noqa: E402
from prefilter.wrdata import read_wrdata  # noqa: E402
from chain import CHAIN_OPTIONS, CODE, fixture  # noqa: E402
from system import (INPUT_COMMON_MODE, THD_FREQ, THD_PERIODS, THD_SETTLE,  # noqa: E402
                    BenchError, deck_head, environment, run_ngspice)

SWINGS = {"thd_pct": 0.100, "thd140_pct": 0.140}


def thd_deck(env):
    # The source takes its amplitude from the .ac gain of the same sample, and every
    # analysis runs in one session so that the sample keeps its mismatch draw.
    stop = THD_SETTLE + THD_PERIODS / THD_FREQ
    source = "\n".join([
        ".param peak=0",
        f"Vsrcp srcp 0 dc {INPUT_COMMON_MODE} ac 0.5 sin({INPUT_COMMON_MODE} {{peak / 2}} {THD_FREQ})",
        f"Vsrcn srcn 0 dc {INPUT_COMMON_MODE} ac -0.5 sin({INPUT_COMMON_MODE} {{-peak / 2}} {THD_FREQ})",
    ])
    body, _ = fixture(env, source)
    runs = []
    for name, swing in SWINGS.items():
        runs.append(f"""let peak_in = {swing / 2} / ac1.gain
alterparam peak = $&peak_in
reset
tran 0.05n {stop:.6e} 0 0.1n
let vout = v(outp) - v(outn)
wrdata {name}.txt vout
""")
    return deck_head(env, f"chain at code {CODE}: 20 MHz tones", CHAIN_OPTIONS) + body + f"""
.control
save v(outp) v(outn)
ac lin 1 {THD_FREQ} {THD_FREQ}
let gain = abs(v(outp) - v(outn))
{"".join(runs)}.endc
.end
"""


def main():
    started = time.process_time()
    try:
        env = environment()
        cpu = run_ngspice(env, "thd", thd_deck(env))
        figures = {}
        for name in SWINGS:
            wave = read_wrdata(env["dir"] / f"{name}.txt", 2)
            figures[name] = measure.harmonic_distortion(wave[:, 0], wave[:, 1], THD_FREQ, THD_SETTLE)
            amplitude = measure.tone_amplitudes(wave[:, 0], wave[:, 1], THD_FREQ, THD_SETTLE)[0]
            figures[name.replace("_pct", "_vpp")] = 2 * amplitude
        figures["cpu_thd_s"] = cpu
    except (BenchError, ValueError, OSError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime + time.process_time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
