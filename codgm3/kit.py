"""SKY130 model set-up and ngspice runs for the design scripts."""

import os
import pathlib
import subprocess

PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# process, resistor and capacitor side, temperature, supply
CORNERS = {
    "tt": ("tt", "nom", "nom", 27, 1.8),
    "ss_hot": ("ss", "high", "high", 105, 1.62),
    "ff_cold": ("ff", "low", "low", -40, 1.98),
    "ss_cold": ("ss", "high", "high", -40, 1.62),
    "ff_hot_lowv": ("ff", "low", "low", 105, 1.62),
}

RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}


def grid():
    """Every point of the grid: process, supply end, temperature end and passives at either extreme."""
    points = {}
    for process in ("tt", "ss", "ff"):
        for supply, vdd in (("lv", 1.62), ("hv", 1.98)):
            for heat, temp in (("cold", -40), ("hot", 105)):
                for side, passives in (("rlow", "low"), ("rhigh", "high")):
                    points[f"{process}_{supply}_{heat}_{side}"] = (process, passives, passives, temp, vdd)
    return points


def header(corner):
    """Model lines for one corner or grid point, mismatch off."""
    process, res, cap, temp, vdd = {**CORNERS, **grid()}[corner]
    continuous = COMBINED / "continuous"
    lines = [f"* {corner}"]
    lines += [f".param {name}" for name in (
        "MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1")]
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{res}.spice",
        continuous / f"parameters_cap_{cap}.spice",
    ]
    files += [continuous / f"models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [
        COMBINED / "corners" / f"{process}.spice",
        COMBINED / "corners" / process / "specialized_cells.spice",
        COMBINED / "rescap" / f"{RESCAP[res]}.spice",
        COMBINED / "rescap" / f"{RESCAP[res]}__lin.spice",
    ]
    for path in files:
        if not path.is_file():
            raise FileNotFoundError(f"kit model file missing: {path}")
        lines.append(f".include {path}")
    lines += [f".temp {temp}", f".param vdd={vdd}", ".option num_threads=1"]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=600):
    """Run one ngspice deck in batch mode and return its log; a failed run raises."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "Error" in log and "simulation(s) aborted" in log:
        raise RuntimeError(f"ngspice failed on {path}:\n{log[-2000:]}")
    return log
