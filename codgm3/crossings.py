"""The whole chain's shortest benches over the grid of process, supply, temperature and passives.

The grid configuration is written from signoff/codgm3.toml (cells, [spice] and the chosen benches) with
one corner a grid point, run with signoff sim outside CI, and tabulated under runs/crossings.
"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys

from codgm3 import config, kit

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "codgm3.toml"
GRID_CONFIG = ROOT / "build" / "crossings" / "grid.toml"
BENCHES = ["ac", "noise", "dmgtr", "twotone"]


# Figures each bench prints, and the budget each one is held to in the table
FIGURES = {
    "ac": ["gain_db", "flat_db", "balun_gain_db", "s11_db", "cmrr_db", "cmrr_off_db"],
    "noise": ["nf_db"],
    "dmgtr": ["improvement_db"],
    "twotone": ["iip3_dbm", "gain_db"],
}
BUDGETS = {
    "ac.gain_db": ("min", 16.8),
    "ac.flat_db": ("max", 2.0),
    "ac.s11_db": ("max", -9.0),
    "noise.nf_db": ("max", 5.5),
    "dmgtr.improvement_db": ("min", 5.0),
    "twotone.iip3_dbm": ("min", -10.0),
    "twotone.gain_db": ("min", 16.8),
}
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def grid():
    """Name and (process, vdd, temp, passives) of every grid point."""
    return {name: (process, vdd, temp, res) for name, (process, res, _, temp, vdd) in kit.grid().items()}


def write_config(benches=BENCHES, path=GRID_CONFIG):
    """The project's cells, [spice] and chosen benches, with the grid points as its corners."""
    source = config.load(CONFIG)
    known = {bench["name"]: bench for bench in source["bench"]}
    missing = [name for name in benches if name not in known]
    if missing:
        raise SystemExit(f"{CONFIG}: no bench {', '.join(missing)}")
    corners = [{"name": name, "process": process, "vdd": vdd, "temp": temp, "res": passives, "cap": passives}
               for name, (process, vdd, temp, passives) in grid().items()]
    grid_config = {"kind": "models", "kit": "sky130",
                   "models": {"no_liberty": "grid runs of the RF benches, outside sign-off"},
                   "library": source["library"], "spice": source["spice"], "corner": corners,
                   "cell": source.get("cell", []), "bench": [known[name] for name in benches]}
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(config.dumps(grid_config))
    return path


def figures(log):
    """Printed figures of one bench run; a run that printed none raises."""
    found = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise ValueError(f"{log}: no figures printed")
    return found


def collect(out, benches=BENCHES):
    """Rows of (point, figure, value) from the run folders; a missing run is recorded as failed."""
    rows = []
    for point in grid():
        for bench in benches:
            log = out / "spec" / bench / point / "command.log"
            try:
                printed = figures(log)
            except (OSError, ValueError) as error:
                rows.append((point, f"{bench}.run", "failed", str(error).replace(str(ROOT) + "/", "")))
                continue
            for name in FIGURES[bench]:
                if name in printed:
                    rows.append((point, f"{bench}.{name}", printed[name], ""))
                else:
                    rows.append((point, f"{bench}.{name}", "missing", f"{bench} printed no {name}"))
    return rows


def judge(figure, value):
    if figure not in BUDGETS or not isinstance(value, float):
        return ""
    side, bound = BUDGETS[figure]
    good = value >= bound if side == "min" else value <= bound
    return "" if good else "MISS"


def write_table(rows, folder):
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "figure", "value", "budget", "note"])
        for point, figure, value, note in rows:
            writer.writerow([point, figure, value if not isinstance(value, float) else f"{value:.3f}",
                             judge(figure, value), note])
    names = sorted({figure for _, figure, _, _ in rows if not figure.endswith(".run")},
                   key=lambda name: [f"{b}.{n}" for b in BENCHES for n in FIGURES[b]].index(name))
    table = {}
    for point, figure, value, _ in rows:
        table.setdefault(point, {})[figure] = value
    lines = ["point," + ",".join(names)]
    for point in grid():
        cells = []
        for name in names:
            value = table.get(point, {}).get(name, "failed")
            text = f"{value:.2f}" if isinstance(value, float) else str(value)
            cells.append(text + (" (miss)" if judge(name, value) else ""))
        lines.append(point + "," + ",".join(cells))
    (folder / "crossings_table.csv").write_text("\n".join(lines) + "\n")
    misses = [row for row in rows if judge(row[1], row[2]) or not isinstance(row[2], float)]
    return misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--config-only", action="store_true", help="write the grid configuration and stop")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings" / "run"))
    parser.add_argument("--record", default=str(ROOT / "runs" / "crossings"))
    arguments = parser.parse_args(argv)
    benches = arguments.benches.split(",")
    grid_path = write_config(benches)
    if arguments.config_only:
        print(grid_path)
        return 0
    out = pathlib.Path(arguments.out)
    command = ["signoff", "sim", str(grid_path.relative_to(ROOT)), *benches, "--corner", ",".join(grid()),
               "-j", str(arguments.jobs), "--out", str(out)]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT)
    record = pathlib.Path(arguments.record)
    record.mkdir(parents=True, exist_ok=True)
    misses = write_table(collect(out, benches), record)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    netlists = ", ".join(f"{cell['name']} drawn" for cell in config.load(CONFIG).get("cell", []) if cell.get("layout"))
    (record / "command.txt").write_text(" ".join(command) + f"\nexit {result.returncode}\n"
                                        f"commit {commit.stdout.strip() or 'unknown'}; "
                                        f"{netlists or 'every block schematic'}\n")
    for point, figure, value, note in misses:
        print(f"miss: {point} {figure} {value} {note}".rstrip())
    print(f"{len(misses)} grid figures missed their budget or did not run; table in {record}")
    return 1 if result.returncode else 0


if __name__ == "__main__":
    sys.exit(main())
