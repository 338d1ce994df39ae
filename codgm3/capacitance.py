"""Capacitance of the DMGTR core on the balun outputs and on its own outputs, schematic against extraction."""

import argparse
import collections
import math
import pathlib
import re

from codgm3 import gdec_netlist, kit, measure

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "dmgtr.spice"
MERGED = ROOT / "build" / "extracted" / "dmgtr_merged.spice"
DECODER = ROOT / "build" / "gdec" / "gdec.spice"
FREQUENCIES = (470e6, 570e6, 670e6)
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([afpnu]?)\S*\s*$", re.IGNORECASE)
SHUNT_NODE = re.compile(r"^s\d+([pn])$", re.IGNORECASE)
GATE_NETS = {"INP": ("gmp", "gap"), "INN": ("gmn", "gan")}

# Magic's sky130A field capacitance of metal3, the MIM bottom plate: aF per um2 and per um of edge
PLATE_AREA = 12.37e-18
PLATE_EDGE = 40.99e-18


def capacitance(current, voltage, frequency):
    """Capacitance from a probe's complex current into a node and the node's complex voltage."""
    if frequency <= 0 or voltage == 0:
        raise measure.MeasurementError(f"no capacitance at {frequency:g} Hz and {voltage} V")
    return (current / voltage).imag / (2 * math.pi * frequency)


def output_group(net):
    """P or N for an output and the shunt nodes that hang on it, else None."""
    if net.upper() in ("OUTP", "OUTN"):
        return net[-1].upper()
    match = SHUNT_NODE.match(net)
    return match.group(1).upper() if match else None


def capacitors(text):
    """Every two-terminal capacitor of a netlist as (net, net, farads); an unreadable value raises."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].upper() == "C":
            continue
        match = CAPACITOR.match(line.strip())
        if not match:
            raise measure.MeasurementError(f"line {number}: not a capacitor: {line[:60]!r}")
        first, second, value, unit = match.groups()
        found.append((first, second, float(value) * UNITS[unit.lower()]))
    return found


def wiring(text):
    """Extracted capacitance of the output groups and of the gate nets behind each input, by kind."""
    sums = collections.Counter()
    gates = {net.lower(): side for side, nets in GATE_NETS.items() for net in nets}
    for first, second, farads in capacitors(text):
        for here, there in ((first, second), (second, first)):
            group = output_group(here)
            if group:
                other = output_group(there)
                if other == group:
                    continue
                kind = "other output" if other else ("VSS" if there.upper() == "VSS" else "other nets")
                sums[(f"output {group}", kind)] += farads / (2 if other else 1)
            if here.lower() in gates:
                # the parasitic beside a coupling capacitor, and one gate net to its twin, do not load the input
                if there.upper() in GATE_NETS or gates.get(there.lower()) == gates[here.lower()]:
                    continue
                kind = "VSS" if there.upper() == "VSS" else "other nets"
                sums[(f"gates of {gates[here.lower()]}", kind)] += farads
            if here.upper() in GATE_NETS and there.lower() not in gates:
                kind = "VSS" if there.upper() == "VSS" else "other nets"
                sums[(f"input {here.upper()}", kind)] += farads
    return sums


def plate(width, length):
    """Field capacitance of a MIM bottom plate of that size, metal3 to substrate."""
    return width * length * PLATE_AREA + 2 * (width + length) * PLATE_EDGE


def plates(text):
    """Bottom-plate capacitance of the coupling capacitors on the gate side of each input."""
    sums = collections.Counter()
    pattern = re.compile(r"^X\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$", re.IGNORECASE)
    for line in text.splitlines():
        match = pattern.match(line.strip())
        if not match:
            continue
        top, bottom, parameters = match.groups()
        sizes = dict(re.findall(r"(\w+)=([0-9.]+)", parameters))
        if top.upper() in GATE_NETS and bottom.lower() in GATE_NETS[top.upper()]:
            sums[top.upper()] += plate(float(sizes["w"]), float(sizes["l"]))
    return sums


def deck(corner, core, code):
    """The whole chain at code 13 with zero-volt probes between the balun and the DMGTR core."""
    temp = {**kit.CORNERS, **kit.grid()}[corner][3]
    for path in (core, DECODER):
        if not pathlib.Path(path).is_file():
            raise FileNotFoundError(f"{path} is missing; run make gdec core extracted")
    top = (ROOT / "top" / "codgm3.spice").read_text()
    old = "Xdmgtr VDD VSS bal_p bal_n"
    if old not in top:
        raise RuntimeError(f"top/codgm3.spice has no '{old}'")
    top = top.replace(old, "Xdmgtr VDD VSS core_p core_n")
    probes = "Vprobe_p bal_p core_p 0\nVprobe_n bal_n core_n 0\n"
    top = top.replace(".ends codgm3", probes + ".ends codgm3")
    cells = [ROOT / "cells" / f"{name}.spice" for name in ("balun", "obuf", "bias", "auxdac")]
    includes = "".join(f".include {path}\n" for path in [*cells, pathlib.Path(core).resolve(),
                                                       gdec_netlist.KIT_CELLS, DECODER])
    return (f"DMGTR core capacitance at {corner}\n{kit.header(corner)}{includes}{top}\n"
            f".include {ROOT / 'benches' / 'common' / 'board.spice'}\n"
            f".param source_dtemp={16.85 - temp:g} gcode=13 acode={code}\n"
            "Vdd VDD 0 {vdd}\nVsource emf 0 dc 0 ac 1\n"
            f".control\nset wr_singlescale\nac lin {len(FREQUENCIES)} {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g}\n"
            "wrdata probe.txt v(xdut.bal_p) v(xdut.bal_n) i(v.xdut.vprobe_p) i(v.xdut.vprobe_n) "
            "v(outp)-v(outn) v(rfin) v(xdut.dmg_p)-v(xdut.dmg_n) v(xdut.bal_p)-v(xdut.bal_n)\n.endc\n.end\n")


def read_probe(path):
    """Columns of the probe run as complex numbers by frequency."""
    data = measure.read_columns(path, 17, least_rows=len(FREQUENCIES))
    if not all(abs(row[0] - frequency) < 1 for row, frequency in zip(data, FREQUENCIES)):
        raise measure.MeasurementError(f"{path}: frequencies {list(data[:, 0])} are not {FREQUENCIES}")
    result = []
    for row in data:
        values = [complex(row[index], row[index + 1]) for index in range(1, 17, 2)]
        result.append((row[0], values))
    return result


def effective(rows):
    """Input capacitance per side and chain, balun and stage gain at each frequency."""
    figures = []
    for frequency, (bal_p, bal_n, current_p, current_n, output, rfin, stage, balun) in rows:
        figures.append({
            "frequency": frequency,
            "input_p": capacitance(current_p, bal_p, frequency),
            "input_n": capacitance(current_n, bal_n, frequency),
            "chain_db": 20 * math.log10(abs(output / rfin)),
            "balun_db": 20 * math.log10(abs(balun / rfin)),
            "stage_db": 20 * math.log10(abs(stage / balun)),
        })
    return figures


def run(corner, core, code, folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The merged extraction's wide devices bin by finger width only in the HSPICE-compatible mode
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    kit.run(deck(corner, core, code), folder, "capacitance")
    return effective(read_probe(folder / "probe.txt"))


def report(corner, code, folder):
    schematic = run(corner, SCHEMATIC, code, pathlib.Path(folder) / "schematic")
    extracted = run(corner, MERGED, code, pathlib.Path(folder) / "extracted")
    # The merged netlist keeps every extracted capacitor
    text = MERGED.read_text()
    lines = [f"DMGTR core at {corner}, gain code 13, auxiliary code {code}",
             "", "Capacitance on each balun output from the DMGTR input, pF (.ac probes)",
             f"{'MHz':>5} {'schematic P':>12} {'N':>6} {'extracted P':>12} {'N':>6}"]
    for before, after in zip(schematic, extracted):
        lines.append(f"{before['frequency'] / 1e6:5.0f} {before['input_p'] * 1e12:12.3f} "
                     f"{before['input_n'] * 1e12:6.3f} {after['input_p'] * 1e12:12.3f} {after['input_n'] * 1e12:6.3f}")
    lines += ["", "Gain, dB (schematic / extracted core)", f"{'MHz':>5} {'chain':>15} {'balun':>15} {'stage':>15}"]
    for before, after in zip(schematic, extracted):
        lines.append(f"{before['frequency'] / 1e6:5.0f} " + " ".join(
            f"{before[key]:7.2f}/{after[key]:<7.2f}" for key in ("chain_db", "balun_db", "stage_db")))
    lines += ["", "Extracted capacitors of the drawn core (Magic, C only), fF; P-to-N halved per side",
              f"{'part':<18} {'to VSS':>8} {'other output':>13} {'other nets':>11}"]
    sums = wiring(text)
    for part in sorted({part for part, _ in sums}):
        lines.append(f"{part:<18} {sums[(part, 'VSS')] * 1e15:8.1f} {sums[(part, 'other output')] * 1e15:13.1f} "
                     f"{sums[(part, 'other nets')] * 1e15:11.1f}")
    for side, farads in sorted(plates(text).items()):
        lines.append(f"coupling plates of {side} (estimate from Magic's metal3 field capacitance): "
                     f"{farads * 1e15:.1f} fF, part of the gate nets' VSS figure")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--code", type=int, default=8, help="auxiliary code, the corner's trimmed one")
    parser.add_argument("--out", default=str(ROOT / "build" / "capacitance"))
    arguments = parser.parse_args(argv)
    print(report(arguments.corner, arguments.code, pathlib.Path(arguments.out) / arguments.corner), end="")


if __name__ == "__main__":
    main()
