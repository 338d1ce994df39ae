"""Merge the per-finger transistors of an extracted netlist into one multi-finger device each.

Magic extracts every finger of a generated transistor as a device of its own, which multiplies the
transistor count of the DMGTR core by eight and its transient time by about seventeen. Fingers that share
their gate, bulk, model and length and join the same two diffusion nets are one device: their widths,
junction areas and perimeters add, and nf counts them. Every other line, the parasitic capacitors
included, is kept as it is.
"""

import argparse
import pathlib
import re
import sys

FET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
SUMMED = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def value(text):
    """A SPICE number with its scale suffix; anything else raises."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def parse(line):
    match = FET.match(line)
    if not match:
        return None
    name, drain, gate, source, bulk, model, rest = match.groups()
    parameters = {key: value(text) for key, text in PARAMETER.findall(rest)}
    missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in parameters]
    if missing:
        raise ValueError(f"{name}: no {', '.join(missing)} in: {line.strip()}")
    leftover = PARAMETER.sub("", rest).strip()
    if leftover:
        raise ValueError(f"{name}: cannot read '{leftover}' in: {line.strip()}")
    return name, drain, gate, source, bulk, model, parameters


def merge(lines):
    """Lines of the netlist with parallel fingers merged; the first finger's place and name are kept."""
    groups, order, output = {}, [], []
    for line in lines:
        device = parse(line)
        if device is None:
            output.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        first, second = sorted((drain, source))
        key = (model, gate, bulk, first, second, parameters["l"])
        if (drain, source) != (first, second):
            parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
            parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
        fingers = int(parameters.get("nf", 1))
        if key not in groups:
            groups[key] = {"name": name, "nf": 0, **{term: 0.0 for term in SUMMED}}
            order.append(key)
            output.append(key)
        group = groups[key]
        group["nf"] += fingers
        for term in SUMMED:
            group[term] += parameters[term]
    merged = []
    for item in output:
        if isinstance(item, tuple):
            model, gate, bulk, drain, source, length = item
            group = groups[item]
            merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={group['w']:.6g} "
                          f"l={length:g} nf={group['nf']} ad={group['ad']:.6g} as={group['as']:.6g} "
                          f"pd={group['pd']:.6g} ps={group['ps']:.6g}\n")
        else:
            merged.append(item)
    return merged, len(order)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted", type=pathlib.Path)
    parser.add_argument("merged", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    lines = arguments.extracted.read_text().splitlines(keepends=True)
    fingers = sum(1 for line in lines if FET.match(line))
    if not fingers:
        raise SystemExit(f"{arguments.extracted}: no transistors")
    merged, devices = merge(lines)
    arguments.merged.write_text("".join(merged))
    print(f"{arguments.extracted}: {fingers} fingers merged into {devices} devices in {arguments.merged}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
