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

    def __init__(self, header=None, netlist=None, folder=None, corner=None, temp=None, vdd=None):
        names = {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": folder}
        missing = [name for name, given in names.items() if given is None and not os.environ.get(name)]
        if missing:
            raise SystemExit(f"not run by signoff: {', '.join(missing)} unset")
        self.header = pathlib.Path(header or os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(netlist or os.environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(folder or os.environ["SIGNOFF_DIR"])
        self.corner = corner or os.environ.get("SIGNOFF_CORNER", "")
        self.temp = float(temp if temp is not None else os.environ.get("SIGNOFF_TEMP", "27"))
        self.vdd = float(vdd if vdd is not None else os.environ.get("SIGNOFF_VDD", "1.8"))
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
    """The whole amplifier on its board, with the source resistor at 290 K."""
    temp = 27.0 if typical else environment.temp
    return (models(environment, typical) + f".include {TOP}\n.include {COMMON / 'board.spice'}\n"
            f".param source_dtemp={16.85 - temp:g}\n")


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
