"""DC node voltages and branch currents of every block at the four corners, one operating-point deck each."""

import argparse
import pathlib
import re

from codgm3 import kit

DECKS = pathlib.Path("benches/dc")
CELLS = pathlib.Path("cells")
DECODER = [kit.PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
           pathlib.Path("build/gdec/gdec.spice"), pathlib.Path("top/codgm3.spice")]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def deck(path, corner):
    title, _, fixture = path.read_text().partition("\n")
    for path in DECODER:
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing; run make gdec")
    cells = "".join(f".include {cell.resolve()}\n" for cell in [*sorted(CELLS.glob("*.spice")), *DECODER])
    return f"{title}\n{kit.header(corner)}{cells}{fixture}"


def figures(log, path):
    found = {name: float(value) for name, value in FIGURE.findall(log)}
    if not found:
        raise RuntimeError(f"{path}: the operating point printed nothing")
    return found


def table(results, corners):
    names = sorted({name for by_corner in results.values() for name in by_corner})
    width = max(len(name) for name in names)
    rule = "=" * width + "".join("  " + "=" * 10 for _ in corners)
    lines = [rule, "quantity".ljust(width) + "".join(f"  {corner:>10}" for corner in corners), rule]
    for name in names:
        cells = "".join(f"  {_format(results[corner].get(name)):>10}" for corner in corners)
        lines.append(name.ljust(width) + cells)
    lines.append(rule)
    return "\n".join(lines) + "\n"


def _format(value):
    if value is None:
        return "-"
    return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value * 1e6:.4g}u"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/dc")
    parser.add_argument("--corners", default=",".join(kit.CORNERS))
    args = parser.parse_args()
    corners = args.corners.split(",")
    out = pathlib.Path(args.out)
    decks = sorted(DECKS.glob("*.sp"))
    if not decks:
        raise SystemExit(f"no operating-point decks in {DECKS}")
    report = []
    for path in decks:
        results = {}
        for corner in corners:
            log = kit.run(deck(path, corner), out / path.stem / corner, "op")
            results[corner] = figures(log, path)
        report.append(f"{path.stem}\n{'-' * len(path.stem)}\n\n{table(results, corners)}")
    text = "\n".join(report)
    (out / "dc_table.rst").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
