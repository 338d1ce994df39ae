import argparse
import csv
import json
import math
import pathlib
import re
import shutil
import subprocess
import tempfile
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from codgm3 import measure  # noqa: E402

MAX_CODE = 13
BAND_CODES = (0, 5, 10, 13)
BAND_POINTS = 21
MODEL_TEMPS = ("-40", "27", "105")
GENERATED = "datasheet_characteristics.rst"
PLOTS = "plots"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# Benches whose figures come from no transistor netlist
NO_NETLIST = {"logic": "RTL in Icarus", "flow": "gate netlist in the stock flow"}
# Figures of the table that the plots recompute from the raw files, and how close they must agree
CROSS_CHECK_DB = 0.01


class DatasheetError(Exception):
    pass


# CONFIGURATION

def load_configuration(path):
    """Corners and rows of the configuration and its included limits, limits first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no configuration")
    root = path.resolve().parents[1]
    configuration = tomllib.loads(path.read_text())
    parts = []
    for name in ([configuration["include"]] if isinstance(configuration.get("include"), str)
                 else configuration.get("include", [])):
        included = root / name
        if not included.is_file():
            raise DatasheetError(f"{included}: included file is missing")
        parts.append(tomllib.loads(included.read_text()))
    parts.append(configuration)
    corners = [corner for part in parts for corner in part.get("corner", [])]
    specs = [spec for part in parts for spec in part.get("spec", [])]
    cells = [cell for part in parts for cell in part.get("library", {}).get("cells", [])]
    if not corners or not specs:
        raise DatasheetError(f"{path}: no corners or no rows")
    for corner in corners:
        if any(key not in corner for key in ("name", "process", "vdd", "temp")):
            raise DatasheetError(f"{path}: corner {corner.get('name', '?')} lacks a name, process, vdd or temp")
    for spec in specs:
        if "at" in spec:
            raise DatasheetError(f"row {spec['name']}: 'at' rows are not tabulated")
        if "statistic" in spec and "samples" not in spec:
            raise DatasheetError(f"row {spec['name']}: a statistic without samples")
        if "min" not in spec and "max" not in spec:
            raise DatasheetError(f"row {spec['name']}: no limit")
    return {"corners": corners, "specs": specs, "cells": cells}


def typical_corner(corners):
    for corner in corners:
        if corner.get("process") == "tt":
            return corner["name"]
    raise DatasheetError("no typical corner")


def expected_places(spec, corners):
    """Where the run must hold a value of the row: its corners, or its mismatch samples."""
    names = spec.get("corners")
    if "statistic" in spec:
        names = names or [typical_corner(corners)]
        return [f"{name}, {spec['statistic']} of {spec['samples']} samples" for name in names]
    if "samples" in spec:
        names = names or [typical_corner(corners)]
        return [f"{name} sample {k}" for name in names for k in range(1, spec["samples"] + 1)]
    return list(names or [corner["name"] for corner in corners])


# RUN

def read_values(path):
    """Rows of spec/values.csv as {row: {where: (value, unit)}}; any garbled line raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values")
    rows = {}
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not row or not where:
            raise DatasheetError(f"{path}:{number}: empty or non-finite field")
        if where in rows.setdefault(row, {}):
            raise DatasheetError(f"{path}:{number}: {row} at {where} given twice")
        rows[row][where] = (value, unit)
    return rows


def read_report(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        verdict = report["verdict"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: not a sign-off report ({error})") from None
    items = {item["name"]: item for item in spec.get("items", [])}
    stretch = {}
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), ([^:]+): (.*)$", note)
        if match:
            stretch[match.group(1)] = {"status": match.group(2), "text": match.group(3)}
    return {"verdict": verdict, "items": items, "stretch": stretch}


def first_clause(reason):
    """The reason up to its first colon or semicolon, keeping a leading 'tool:'."""
    prefix = ""
    if reason.startswith("tool:"):
        prefix, reason = "tool: ", reason[5:].lstrip()
    return prefix + re.split(r"[:;]", reason, maxsplit=1)[0].strip()


def netlist_source(run, bench, cells):
    """Which netlist a bench simulated, read from the cells.spice of each of its run folders."""
    folders = sorted((pathlib.Path(run) / "spec" / bench).glob("*/cells.spice"))
    labels = set()
    for path in folders:
        text = path.read_text()
        present = [cell for cell in cells if re.search(rf"^\.subckt {re.escape(cell)}\b", text, re.MULTILINE)]
        extracted = sorted(set(re.findall(r"^\* (\S+), extracted by the project\s*$", text, re.MULTILINE)))
        if not present:
            if bench not in NO_NETLIST:
                raise DatasheetError(f"{path}: no cell of the design in it")
            labels.add(NO_NETLIST[bench])
        elif extracted:
            names = ", ".join("core" if cell == "dmgtr" else cell for cell in extracted)
            others = [cell for cell in present if cell not in extracted]
            labels.add(f"extracted {names}" + (", other blocks schematic" if others else ""))
        else:
            labels.add("schematic")
    if not folders:
        if bench in NO_NETLIST:
            return NO_NETLIST[bench]
        raise DatasheetError(f"{pathlib.Path(run) / 'spec' / bench}: no run folder with cells.spice")
    if len(labels) != 1:
        raise DatasheetError(f"bench {bench}: its corners ran different netlists ({', '.join(sorted(labels))})")
    label = labels.pop()
    if bench == "model":
        return f"model, filled from runs with the {label}"
    return label


# ROWS

def summarise(spec, values, places):
    """Least, typical and greatest value of a row, and the place nearest its limits or beyond them."""
    ordered = [(place, values[place]) for place in places]
    numbers = [value for _, value in ordered]

    def margin(value):
        margins = []
        if "min" in spec:
            margins.append(value - spec["min"])
        if "max" in spec:
            margins.append(spec["max"] - value)
        return min(margins)

    worst = min(ordered, key=lambda item: margin(item[1]))
    return {"min": min(numbers), "max": max(numbers), "typ": values.get("tt"), "worst": worst[0],
            "worst_value": worst[1], "met": all(margin(value) >= 0 for value in numbers)}


def tabulate(configuration, values, report, run, sources=None):
    """One line of the table for each row of the configuration."""
    corners = configuration["corners"]
    sources = {} if sources is None else sources
    lines = []
    for spec in configuration["specs"]:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        places = expected_places(spec, corners)
        item = report["items"].get(name)
        stretch = report["stretch"].get(name) if spec.get("stretch") else None
        if item is None and stretch is None:
            raise DatasheetError(f"row {name}: the run's report does not judge it")
        pending = item.get("pending") if item else None
        found = values.get(name, {})
        missing = [place for place in places if place not in found]
        extra = [place for place in found if place not in places]
        if extra:
            raise DatasheetError(f"row {name}: values at {', '.join(extra)}, which the row does not name")
        line = {"name": name, "about": spec.get("about", name), "bench": bench, "unit": spec.get("unit", ""),
                "limit": limit_text(spec), "stretch": bool(spec.get("stretch")), "places": places}
        measured = stretch is None or not stretch["status"].startswith("not measured")
        if missing and (pending or not measured):
            line["summary"] = None
            line["source"] = "not run" if not found else source_of(bench, run, configuration, sources)
            if found:
                line["status"] = f"pending, not measured at {', '.join(missing)}: {first_clause(pending)}"
            elif pending:
                line["status"] = f"pending, not measured: {first_clause(pending)}"
            else:
                line["status"] = f"not measured (stretch): {first_clause(stretch['text'])}"
            lines.append(line)
            continue
        if missing:
            raise DatasheetError(f"row {name}: no value at {', '.join(missing)}")
        units = {unit for _, unit in found.values()}
        if units != {line["unit"]}:
            raise DatasheetError(f"row {name}: unit {', '.join(sorted(units))} in the run, {line['unit']!r} in the row")
        summary = summarise(spec, {place: value for place, (value, _) in found.items()}, places)
        judged = item["status"] == "pass" if item is not None else stretch["status"].startswith("met")
        if judged != summary["met"]:
            said = item["status"] if item is not None else stretch["status"]
            raise DatasheetError(f"row {name}: the report says {said}, the values say "
                                 f"{'met' if summary['met'] else 'missed'}")
        line["summary"] = summary
        line["source"] = source_of(bench, run, configuration, sources)
        if summary["met"]:
            line["status"] = "met"
        elif pending:
            line["status"] = f"missed, pending: {first_clause(pending)}"
        else:
            line["status"] = "missed"
        if line["stretch"]:
            line["status"] += " (stretch)"
        lines.append(line)
    return lines


def source_of(bench, run, configuration, sources):
    if bench not in sources:
        sources[bench] = netlist_source(run, bench, configuration["cells"])
    return sources[bench]


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    if "min" in spec:
        return f">= {number(spec['min'])}{unit}"
    return f"<= {number(spec['max'])}{unit}"


def number(value):
    if value is None:
        return "n/a"
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return text if "e" not in text else f"{value:.3e}"


# RAW SIMULATOR FILES

def band_files(run, corners):
    """Gain and S11 in dB over the band at every gain code and corner, from the ac bench's files."""
    result = {}
    for corner in corners:
        gains, reflections = {}, {}
        for code in range(MAX_CODE + 1):
            path = pathlib.Path(run) / "spec" / "ac" / corner / f"ac_{code}.txt"
            data = raw(path, 10, BAND_POINTS)
            frequencies = data[:, 0]
            gains[code] = 20 * np.log10(data[:, 1] / data[:, 3])
            reflections[code] = 20 * np.log10(np.hypot(data[:, 5], data[:, 7]))
        result[corner] = {"frequencies": frequencies, "gain": gains, "s11": reflections}
    return result


def step_files(run, corners):
    result = {}
    for corner in corners:
        gains = []
        for code in range(MAX_CODE + 1):
            data = raw(pathlib.Path(run) / "spec" / "steps" / corner / f"steps_{code}.txt", 4, 1)
            gains.append(20 * math.log10(data[0, 1] / data[0, 3]))
        result[corner] = gains
    return result


def noise_files(run, corners):
    result = {}
    for corner in corners:
        data = raw(pathlib.Path(run) / "spec" / "noise" / corner / "noise.txt", 2, BAND_POINTS)
        try:
            figures = measure.noise_figure_db(data[:, 1])
        except measure.MeasurementError as error:
            raise DatasheetError(f"noise at {corner}: {error}") from None
        result[corner] = (data[:, 0], figures)
    return result


def raw(path, columns, rows):
    try:
        data = measure.read_columns(path, columns, rows)
    except measure.MeasurementError as error:
        raise DatasheetError(str(error)) from None
    if len(data) != rows:
        raise DatasheetError(f"{path}: {len(data)} rows, expected {rows}")
    return data


def cross_check(values, band, steps, noise):
    """The plots' files must give the figures of the table, or they belong to another run."""
    checks = []
    for corner, data in band.items():
        checks.append(("gain_max", corner, float(data["gain"][MAX_CODE].min())))
        checks.append(("s11", corner, float(max(curve.max() for curve in data["s11"].values()))))
    for corner, gains in steps.items():
        result = measure.steps(gains)
        checks.append(("gain_range", corner, result["range_db"]))
        checks.append(("step_error", corner, result["step_error_db"]))
    for corner, (_, figures) in noise.items():
        checks.append(("nf", corner, float(figures.max())))
    for row, corner, found in checks:
        if row not in values or corner not in values[row]:
            continue
        table = values[row][corner][0]
        if abs(table - found) > CROSS_CHECK_DB:
            raise DatasheetError(f"{row} at {corner}: {found:.3f} from the run's files, {table:.3f} in values.csv")


# MODEL

def read_model(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no model summary (make model)")
    try:
        model = json.loads(path.read_text())
        curves = {}
        for key in ("gain_codes", "aux_codes"):
            curves[key] = {}
            for temp in MODEL_TEMPS:
                table = model[key][temp]
                codes = sorted(int(code) for code in table)
                if codes != list(range(len(codes))):
                    raise DatasheetError(f"{path}: {key} at {temp} C does not run from code 0 without a gap")
                curves[key][temp] = (codes, [float(table[str(code)]) for code in codes])
        aux_code = int(model["aux_code"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: not a model summary ({error!r})") from None
    if len(curves["gain_codes"]["27"][0]) < MAX_CODE + 1 or len(curves["aux_codes"]["27"][0]) != 32:
        raise DatasheetError(f"{path}: too few gain or auxiliary codes")
    for key, table in curves.items():
        for temp, (_, figures) in table.items():
            if not all(math.isfinite(value) for value in figures):
                raise DatasheetError(f"{path}: non-finite {key} at {temp} C")
    curves["aux_code"] = aux_code
    return curves


# PLOTS

def finish(figure, axis, xlabel, ylabel, out):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.4)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    plt.close(figure)


def extremes(band, typical):
    """The corners of lowest and highest gain at the top code, typical left out."""
    others = [corner for corner in band if corner != typical]
    lowest = min(others, key=lambda corner: band[corner]["gain"][MAX_CODE].min())
    highest = max(others, key=lambda corner: band[corner]["gain"][MAX_CODE].min())
    return lowest, highest


def plot_gain_band(band, corners, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    styles = ("-", "--", ":")
    for code_index, code in enumerate(BAND_CODES):
        for corner, style in zip(corners, styles):
            data = band[corner]
            axis.plot(data["frequencies"] / 1e6, data["gain"][code], style, color=f"C{code_index}")
    code_handles = [plt.Line2D([], [], color=f"C{k}", label=f"code {code}") for k, code in enumerate(BAND_CODES)]
    corner_handles = [plt.Line2D([], [], color="black", linestyle=style, label=corner)
                      for corner, style in zip(corners, styles)]
    # Room under the lowest code for the two legends
    low, high = axis.get_ylim()
    axis.set_ylim(low - 0.3 * (high - low), high)
    first = axis.legend(handles=code_handles, fontsize=6, loc="lower left", ncol=2)
    axis.add_artist(first)
    axis.legend(handles=corner_handles, fontsize=6, loc="lower right", ncol=3)
    finish(figure, axis, "frequency (MHz)", "gain (dB)", out)


def plot_gain_code(steps, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, gains in steps.items():
        axis.plot(range(len(gains)), gains, "o-", markersize=3, label=corner)
    axis.legend(fontsize=6)
    finish(figure, axis, "gain code", "gain at 570 MHz (dB)", out)


def plot_noise(noise, limit, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, (frequencies, figures) in noise.items():
        axis.plot(frequencies / 1e6, figures, label=corner)
    axis.axhline(limit, color="grey", linestyle="--", label="limit")
    axis.legend(fontsize=6, ncol=2)
    finish(figure, axis, "frequency (MHz)", "NF at code 13 (dB)", out)


def plot_s11(band, limit, out):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for corner, data in band.items():
        worst = np.max(np.array(list(data["s11"].values())), axis=0)
        axis.plot(data["frequencies"] / 1e6, worst, label=corner)
    axis.axhline(limit, color="grey", linestyle="--", label="limit")
    axis.legend(fontsize=6, ncol=2)
    finish(figure, axis, "frequency (MHz)", "S11, worst code (dB)", out)


def plot_model(table, xlabel, out, limit=None, marker=None):
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for temp in MODEL_TEMPS:
        codes, figures = table[temp]
        axis.plot(codes, figures, "o-", markersize=3, label=f"{temp} C")
    if limit is not None:
        axis.axhline(limit, color="grey", linestyle="--", label="limit")
    if marker is not None:
        axis.axvline(marker, color="grey", linestyle=":", label="trimmed code")
    axis.legend(fontsize=6)
    finish(figure, axis, xlabel, "IIP3 (dBm)", out)


# TEXT

def rst_table(header, rows, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        text.append(f"   * - {row[0]}")
        text.extend(f"     - {cell}" for cell in row[1:])
    return "\n".join(text) + "\n"


def escape(text):
    return text.replace("|", "\\|").replace("*", "\\*").replace("`", "\\`")


def characteristics(lines):
    header = ["Parameter", "Bench", "Source", "Limit", "Min", "Typ (tt)", "Max", "Worst at", "Status"]
    rows = []
    for line in lines:
        summary = line["summary"]
        unit = f" {line['unit']}" if line["unit"] else ""
        if summary is None:
            figures = ["n/a"] * 4
        else:
            figures = [number(summary[key]) + (unit if summary[key] is not None else "")
                       for key in ("min", "typ", "max")]
            figures.append(f"{summary['worst']} ({number(summary['worst_value'])})")
        rows.append([f"``{line['name']}``: {escape(line['about'])}", line["bench"], line["source"], line["limit"],
                     *figures, escape(line["status"])])
    return rst_table(header, rows, [30, 7, 10, 8, 7, 7, 7, 10, 20])


def corner_table(corners):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
             corner.get("res", "nominal")] for corner in corners]
    return rst_table(["Corner", "Process", "VDD", "Temperature", "Passives"], rows, [15, 10, 10, 12, 10])


def substitutions(values, configuration, run_label):
    """|ctrl_settle|, |ctrl_step| and |ctrl_run| for the timing section, from the run."""
    names = {spec["name"] for spec in configuration["specs"]}
    figures = {}
    for row, unit in (("ctrl_settle", "ns"), ("ctrl_step", "dB")):
        if row not in names:
            raise DatasheetError(f"row {row}: not in the configuration")
        if "tt" not in values.get(row, {}):
            raise DatasheetError(f"row {row}: no value at tt")
        figures[row] = f"{values[row]['tt'][0]:.2f} {unit}"
    figures["ctrl_run"] = f"ctrlpath bench at tt, {run_label}"
    return "".join(f".. |{name}| replace:: {figure}\n" for name, figure in figures.items())


def figure_block(name, caption):
    return f".. figure:: {PLOTS}/{name}\n   :width: 500px\n\n   {caption}\n\n"


# GENERATION

def tree_label(run):
    """Short commit of the tree holding the run, with -dirty when the tree differs from it."""
    def git(*arguments):
        result = subprocess.run(["git", "--no-optional-locks", "-C", str(run), *arguments],
                                capture_output=True, text=True)
        if result.returncode:
            raise DatasheetError(f"git {' '.join(arguments)} in {run}: {result.stderr.strip()}")
        return result.stdout

    root = pathlib.Path(git("rev-parse", "--show-toplevel").strip())
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain").splitlines()
               if not re.search(rf"(^|/)({re.escape(GENERATED)}|{PLOTS}/ds_[\w]+\.png)$", line[3:])]
    return root, commit + ("-dirty" if changed else "")


def generate(run, model_path, configuration_path, out, tree, model_tree=None):
    run = pathlib.Path(run)
    out = pathlib.Path(out)
    configuration = load_configuration(configuration_path)
    values = read_values(run / "spec" / "values.csv")
    report = read_report(run / "report.json")
    corners = [corner["name"] for corner in configuration["corners"]]
    typical = typical_corner(configuration["corners"])
    root, commit = tree
    try:
        shown = run.resolve().relative_to(root.resolve())
    except ValueError:
        shown = run
    run_label = f"sign-off run {shown}, verdict {report['verdict']}, tree {commit}"

    sources = {}
    lines = tabulate(configuration, values, report, run, sources)
    band = band_files(run, corners)
    steps = step_files(run, corners)
    noise = noise_files(run, corners)
    cross_check(values, band, steps, noise)
    model = read_model(model_path)
    limits = {spec["figure"]: spec for spec in configuration["specs"]}
    try:
        nf_limit = limits["noise.nf_db"]["max"]
        s11_limit = limits["ac.s11_db"]["max"]
        every_code_limit = limits["model.iip3_min_dbm"]["min"]
    except KeyError as error:
        raise DatasheetError(f"the configuration has no row for {error}") from None
    low, high = extremes(band, typical)
    for bench in ("ac", "steps", "noise"):
        source_of(bench, run, configuration, sources)

    out.mkdir(parents=True, exist_ok=True)
    scratch = pathlib.Path(tempfile.mkdtemp(prefix=".datasheet_", dir=out))
    try:
        (scratch / PLOTS).mkdir()
        plot_gain_band(band, (typical, low, high), scratch / PLOTS / "ds_gain_band.png")
        plot_gain_code(steps, scratch / PLOTS / "ds_gain_code.png")
        plot_noise(noise, nf_limit, scratch / PLOTS / "ds_nf.png")
        plot_s11(band, s11_limit, scratch / PLOTS / "ds_s11.png")
        plot_model(model["aux_codes"], "auxiliary code", scratch / PLOTS / "ds_iip3_aux.png",
                   marker=model["aux_code"])
        plot_model(model["gain_codes"], "gain code", scratch / PLOTS / "ds_iip3_gain.png", limit=every_code_limit)

        model_commit = (model_tree or tree)[1]
        model_label = f"model {model_path} (make model: tt, 1.8 V, filled at -40, 27 and 105 C), tree {model_commit}"
        text = render(configuration, lines, values, sources, run_label, model_label, (typical, low, high), model,
                      every_code_limit, run, model_path)
        (scratch / GENERATED).write_text(text)

        (out / PLOTS).mkdir(exist_ok=True)
        for path in sorted((scratch / PLOTS).iterdir()):
            shutil.move(str(path), out / PLOTS / path.name)
        shutil.move(str(scratch / GENERATED), out / GENERATED)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return lines


def render(configuration, lines, values, sources, run_label, model_label, band_corners, model, limit, run,
           model_path):
    typical, low, high = band_corners
    unmeasured = [line for line in lines if line["summary"] is None]
    text = [
        ".. Generated by make datasheet (python3 -m codgm3.datasheet) from the sign-off run's spec/values.csv,",
        "   report.json and raw simulator files, and from the model summary. Edit codgm3/datasheet.py instead.",
        "",
        substitutions(values, configuration, run_label),
        "This section is generated by ``make datasheet`` from the sign-off run "
        f"(``{run}``, its ``spec/values.csv``, ``report.json`` and the raw ngspice files) and from the model "
        f"summary ``{model_path}``. Every row below comes from the {run_label}. The tree is the commit checked "
        "out when the datasheet was generated, with -dirty when it had changes.",
        "",
        "Minimum and maximum are taken over the corners that a row names, or over the mismatch samples. "
        "'Worst at' is the place nearest the limit or furthest beyond it. The corners are:",
        "",
        corner_table(configuration["corners"]),
        characteristics(lines),
        "Behind the balun, whose two outputs differ in impedance, the auxiliary pair improves the stage's IIP3 "
        "much less than in this fixture, so the whole amplifier's IIP3 is the figure that holds in use.",
        "",
    ]
    if unmeasured:
        text.append("Rows that this run did not measure: "
                    + ", ".join(f"``{line['name']}``" for line in unmeasured) + ".\n")
    text += [
        "Typical performance curves",
        "--------------------------",
        "",
        "Each curve below is drawn by ``make datasheet`` from the files named in its caption.",
        "",
        figure_block("ds_gain_band.png",
                     f"Gain over the band at gain codes {', '.join(str(c) for c in BAND_CODES)}, at {typical} "
                     f"and at the corners of lowest ({low}) and highest ({high}) gain. ac bench, "
                     f"{sources['ac']}, {run_label}."),
        figure_block("ds_gain_code.png",
                     f"Gain at 570 MHz at every gain code, at each corner. steps bench, {sources['steps']}, "
                     f"{run_label}."),
        figure_block("ds_nf.png",
                     f"Noise figure at gain code 13 over the band, at each corner, 50 ohm source at 290 K. "
                     f"noise bench, {sources['noise']}, {run_label}."),
        figure_block("ds_s11.png",
                     f"S11, the highest over the gain codes at each frequency, at each corner. ac bench, "
                     f"{sources['ac']}, {run_label}."),
        figure_block("ds_iip3_aux.png",
                     f"IIP3 at gain code 13 by auxiliary code at -40, 27 and 105 C, with the code trimmed at "
                     f"27 C (code {model['aux_code']}) marked. {model_label}."),
        figure_block("ds_iip3_gain.png",
                     f"IIP3 at every gain code at -40, 27 and 105 C, at the trimmed auxiliary code, against the "
                     f"{number(limit)} dBm of the stretch row. {model_label}."),
    ]
    return "\n".join(text).rstrip() + "\n"


def main():
    parser = argparse.ArgumentParser(description="Datasheet tables and plots from a sign-off run and the model.")
    parser.add_argument("--run", default="build/signoff/codgm3")
    parser.add_argument("--model", default="build/model/model.json")
    parser.add_argument("--config", default="signoff/codgm3.toml")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()
    try:
        if not pathlib.Path(args.run).is_dir():
            raise DatasheetError(f"{args.run}: no sign-off run")
        model_folder = pathlib.Path(args.model).parent
        model_tree = tree_label(model_folder) if model_folder.is_dir() else None
        lines = generate(args.run, args.model, args.config, args.out, tree_label(args.run), model_tree)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None
    print(f"{len(lines)} rows, plots and {pathlib.Path(args.out) / GENERATED} written")


if __name__ == "__main__":
    main()
