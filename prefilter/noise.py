"""Output noise by block from ngspice's integrated noise of every source."""

from pathlib import Path

import numpy as np

PREFIX = "onoise_total_"


def read_totals(path):
    """(name, rms volts) of every onoise_total_* line that ngspice's 'print all' wrote in the noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    totals = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals:
            raise ValueError(f"{path}:{number}: not 'name = value': {line!r}")
        if not name.startswith(PREFIX):
            continue
        try:
            rms = float(value)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if not np.isfinite(rms) or rms < 0:
            raise ValueError(f"{path}:{number}: bad noise value {rms}")
        totals.append((name[len(PREFIX):], rms))
    if not totals:
        raise ValueError(f"{path}: no {PREFIX} values")
    return totals


def block_noise(totals, blocks):
    """rms output noise of each block, summed in power over the individual sources.

    A device's own total (a name that another name extends by '_source') is left
    out, because it double counts its sources and reads high for compiled models.
    A source belongs to the first block whose instance name is its second path
    element (n.xsplitter.xq1.qnpn13g2_ic belongs to xsplitter); the rest go to 'other'.
    """
    names = {name for name, _ in totals}
    extended = {name[:index] for name in names for index, char in enumerate(name) if char == "_"}
    power = {block: 0.0 for block in blocks}
    power["other"] = 0.0
    for name, rms in totals:
        if name in extended:
            continue
        path = name.split(".")
        block = path[1] if len(path) > 2 and path[1] in power else "other"
        power[block] += rms ** 2
    return {block: np.sqrt(value) for block, value in power.items()}
