"""Shared plumbing of the command benches: the corner, the decks and ngspice."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["first_order", "biquad_a", "biquad_b", "chain", "calib", "prefilter"]


class Corner:
    """What signoff hands a command bench through its environment."""

    def __init__(self):
        missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP") if not os.environ.get(key)]
        if missing:
            raise SystemExit(f"not run by signoff: {' '.join(missing)} unset")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddd = float(os.environ.get("SIGNOFF_VDDD", "1.2"))
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.dir.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.dir)

    def includes(self, levels=LEVELS):
        lines = [f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / 'spice' / (level + '.spice')}" for level in levels]
        return "\n".join(lines)


def write_spiceinit(folder):
    # the kit's own start-up file reads $PDK, which may name another kit, so the OSDI paths are spelled out
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for model in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = osdi / f"{model}.osdi"
        if not path.exists():
            raise SystemExit(f"missing OSDI model {path}")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(corner, name, text, timeout=3600):
    """Write a deck, run ngspice in batch mode in the bench folder, fail loudly."""
    deck = corner.dir / f"{name}.sp"
    deck.write_text(text)
    log = corner.dir / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.dir, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=timeout)
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line
              or "timestep too small" in line or "could not be simulated" in line]
    if result.returncode != 0 or errors:
        sys.stderr.write(output[-3000:])
        raise SystemExit(f"{name}: ngspice failed ({result.returncode}): {errors[:3]}")
    return output


def figure(name, value, digits=5):
    print(f"{name} = {value:.{digits}g}")


def require(path):
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SystemExit(f"missing output {path}")
    return path


def link_into(corner, source):
    source = ROOT / source
    require(source)
    target = corner.dir / source.name
    if target.exists() or target.is_symlink():
        target.unlink()
    shutil.copy(source, target)
    return target.name
