"""Shared parts of the command benches: their decks, ngspice runs and printed figures."""

import os
import pathlib
import sys

from codgm3 import kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
COMMON = ROOT / "benches" / "common"
TOP = ROOT / "top" / "codgm3.spice"
MAX_CODE = 13
AUX_CODES = 32


class Environment:
    """What signoff hands a command bench: header, netlist and run folder."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.corner = os.environ.get("SIGNOFF_CORNER", "")
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"{path} is missing")


def models(environment, typical=False):
    """Header and cells; with typical, 27 C, 1.8 V and mismatch off at the corner's process."""
    lines = [f".include {environment.header}", f".include {environment.netlist}"]
    if typical:
        lines += [".param MC_MM_SWITCH=0", ".temp 27", ".param vdd=1.8"]
    return "\n".join(lines) + "\n"


def board(environment, typical=False):
    return models(environment, typical) + f".include {TOP}\n.include {COMMON / 'board.spice'}\n"


def dmgtr_fixture(environment, typical=False):
    return models(environment, typical) + f".include {COMMON / 'dmgtr_fixture.spice'}\n"


def supply():
    return "Vdd VDD 0 {vdd}\n"


def run(environment, title, body, name):
    deck = f"{title}\n{body}.end\n"
    return kit.run(deck, environment.folder, name, timeout=1800)


def figure(name, value):
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()
