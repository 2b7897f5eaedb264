"""Turn ngspice wrdata files into "name = value" lines for a bench."""

import argparse
import sys

import numpy as np

from . import measure
from .wrdata import read_wrdata


def ac(args):
    # wrdata of one complex vector: frequency, real, imaginary
    table = read_wrdata(args.file, 3)
    freq, response = table[:, 0], table[:, 1] + 1j * table[:, 2]
    fc = measure.cutoff_frequency(freq, response)
    deviation, where = measure.group_delay_deviation(freq, response, fc)
    return {"fc_mhz": fc / 1e6, "gain_db": 20 * np.log10(abs(response[0])),
            "gd_dev_pct": deviation, "gd_dev_freq_mhz": where / 1e6}


def thd(args):
    table = read_wrdata(args.file, 2)
    return {args.name: measure.harmonic_distortion(table[:, 0], table[:, 1], args.freq, args.settle)}


def noise(args):
    table = read_wrdata(args.file, 2)
    return {"noise_uvrms": measure.integrated_noise(table[:, 0], table[:, 1], args.f1, args.f2) * 1e6}


def tones(args):
    # wrdata of output then input: time, output, time, input
    table = read_wrdata(args.file, 4)
    gains, difference = measure.two_tone_gains(table[:, 0], table[:, 1], table[:, 3], args.start,
                                               freqs=(args.low, args.high))
    return {"gain_low_db": gains[0], "gain_high_db": gains[1], "rolloff_db": difference}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m prefilter", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("ac", help="fc and group delay from a complex .ac response")
    command.add_argument("file")
    command.set_defaults(run=ac)

    command = commands.add_parser("thd", help="THD of a tone, harmonics 2 to 9")
    command.add_argument("file")
    command.add_argument("--freq", type=float, required=True)
    command.add_argument("--settle", type=float, required=True)
    command.add_argument("--name", default="thd_pct")
    command.set_defaults(run=thd)

    command = commands.add_parser("noise", help="rms of an output noise density")
    command.add_argument("file")
    command.add_argument("--f1", type=float, default=1e6)
    command.add_argument("--f2", type=float, default=140e6)
    command.set_defaults(run=noise)

    command = commands.add_parser("tones", help="gain of each tone of a two-tone transient")
    command.add_argument("file")
    command.add_argument("--start", type=float, required=True)
    command.add_argument("--low", type=float, default=7e6)
    command.add_argument("--high", type=float, default=70e6)
    command.set_defaults(run=tones)

    args = parser.parse_args(argv)
    try:
        results = args.run(args)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
