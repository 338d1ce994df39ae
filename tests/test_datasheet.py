import json
import math

import numpy as np
import pytest

from codgm3 import datasheet
from codgm3.datasheet import DatasheetError
from codgm3.measure import BOLTZMANN, T0

LIMITS = """
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 105
res = "high"
cap = "high"

[[spec]]
name = "gain_max"
figure = "ac.gain_db"
min = 16
unit = "dB"
about = "lowest gain over the band at code 13"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 6
unit = "dB"
about = "highest NF over the band"

[[spec]]
name = "s11"
figure = "ac.s11_db"
max = -9
unit = "dB"
about = "highest S11"

[[spec]]
name = "model_agreement"
figure = "model.iip3_error_db"
max = 2
unit = "dB"
about = "model against transistors"

[[spec]]
name = "ctrl_step"
figure = "ctrlpath.step_db"
min = 1.5
max = 2.5
unit = "dB"
corners = ["tt"]
about = "gain step through the code registers"

[[spec]]
name = "ctrl_settle"
figure = "ctrlpath.settle_ns"
max = 100
unit = "ns"
corners = ["tt"]
about = "strobe to settled amplitude"

[[spec]]
name = "iip3_every_code"
figure = "model.iip3_min_dbm"
min = -10
unit = "dBm"
stretch = true
about = "lowest IIP3 over the gain codes, model"
"""

CONFIGURATION = """include = "signoff/case.limits.toml"

[library]
cells = ["balun", "dmgtr"]
"""

EXTRACTED = "* The cells of bench {bench}\n* dmgtr, extracted by the project\n* dmgtr\n.subckt dmgtr A B\n.ends\n" \
            "* balun\n.subckt balun A B\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* dmgtr\n.subckt dmgtr A B\n.ends\n* balun\n.subckt balun A B\n.ends\n"

GAIN = {"tt": 16.7, "ss_hot": 15.1}
S11 = {"tt": -14.6, "ss_hot": -13.5}
NF = {"tt": 5.0, "ss_hot": 6.2}


def write_case(root, values=None, cells=EXTRACTED, raw_files=True):
    """A configuration and a small sign-off run of two corners whose files agree with its values."""
    (root / "signoff").mkdir(parents=True, exist_ok=True)
    (root / "signoff" / "case.limits.toml").write_text(LIMITS)
    (root / "signoff" / "case.toml").write_text(CONFIGURATION)
    run = root / "build" / "signoff" / "case"
    spec = run / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    if values is None:
        values = ["row,where,value,unit,netlist"]
        for row, figures in (("gain_max", GAIN), ("nf", NF), ("s11", S11)):
            values += [f"{row},{corner},{value},dB,schematic" for corner, value in figures.items()]
        values += ["ctrl_step,tt,2.09988,dB,schematic", "ctrl_settle,tt,59.7177,ns,schematic"]
    (spec / "values.csv").write_text("\n".join(values) + "\n")
    report = {"verdict": "OPEN", "checks": {"spec": {
        "items": [{"name": "gain_max", "status": "fail", "pending": "15.1 dB at ss_hot, extracted core: load"},
                  {"name": "nf", "status": "fail", "pending": "6.2 dB at ss_hot; attempts recorded"},
                  {"name": "s11", "status": "pass"},
                  {"name": "ctrl_step", "status": "pass"},
                  {"name": "ctrl_settle", "status": "pass"},
                  {"name": "model_agreement", "status": "fail",
                   "pending": "the cascade model is not built yet, so there is no model bench"}],
        "notes": ["stretch row iip3_every_code, not measured: there is no [[bench]] named model yet"]}}}
    (run / "report.json").write_text(json.dumps(report))
    frequencies = np.linspace(470e6, 670e6, 21)
    (spec / "ctrlpath" / "tt").mkdir(parents=True, exist_ok=True)
    (spec / "ctrlpath" / "tt" / "cells.spice").write_text(cells.format(bench="ctrlpath"))
    for bench in ("ac", "noise", "steps"):
        for corner in GAIN:
            folder = spec / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "cells.spice").write_text(cells.format(bench=bench))
            if not raw_files:
                continue
            if bench == "ac":
                for code in range(14):
                    gain = GAIN[corner] - 2 * (13 - code) - np.linspace(-1, 0, 21)
                    reflection = 10 ** ((S11[corner] - np.linspace(1, 0, 21)) / 20)
                    rows = zip(frequencies, 10 ** (gain / 20) * 0.5, frequencies, np.full(21, 0.5), frequencies,
                               reflection, frequencies, np.zeros(21), frequencies, np.full(21, 0.4))
                    (folder / f"ac_{code}.txt").write_text("".join(
                        " ".join(f"{x:.10e}" for x in row) + "\n" for row in rows))
            elif bench == "noise":
                figure = NF[corner] - np.linspace(0.5, 0, 21)
                density = np.sqrt(10 ** (figure / 10) * 4 * BOLTZMANN * T0 * 50)
                (folder / "noise.txt").write_text("".join(f"{f:.10e} {d:.10e}\n" for f, d in zip(frequencies, density)))
            else:
                for code in range(14):
                    gain = 10 ** ((2 * code - 10) / 20)
                    (folder / f"steps_{code}.txt").write_text(f"5.7e8 {gain * 0.5:.10e} 5.7e8 0.5\n")
    return run, root / "signoff" / "case.toml"


def write_model(path):
    table = {temp: {str(code): -2.0 - 0.1 * code for code in range(16)} for temp in ("-40", "27", "105")}
    aux = {temp: {str(code): -5.0 + 0.1 * code for code in range(32)} for temp in ("-40", "27", "105")}
    path.write_text(json.dumps({"aux_code": 6, "temps": [-40.0, 27.0, 105.0], "gain_codes": table,
                                "aux_codes": aux, "nf": {}}))
    return path


def rows_of(run, configuration):
    loaded = datasheet.load_configuration(configuration)
    values = datasheet.read_values(run / "spec" / "values.csv")
    report = datasheet.read_report(run / "report.json")
    return {line["name"]: line for line in datasheet.tabulate(loaded, values, report, run)}


# TABLE

def test_known_values_give_min_typ_max_and_worst(tmp_path):
    run, configuration = write_case(tmp_path)
    rows = rows_of(run, configuration)
    gain = rows["gain_max"]["summary"]
    assert (gain["min"], gain["typ"], gain["max"], gain["worst"]) == (15.1, 16.7, 16.7, "ss_hot")
    assert not gain["met"]
    nf = rows["nf"]["summary"]
    assert (nf["min"], nf["typ"], nf["max"], nf["worst"]) == (5.0, 5.0, 6.2, "ss_hot")
    assert rows["s11"]["summary"]["worst"] == "ss_hot" and rows["s11"]["status"] == "met"


def test_worst_follows_the_value_not_the_order(tmp_path):
    lines = ["row,where,value,unit,netlist", "gain_max,ss_hot,16.9,dB,schematic", "gain_max,tt,16.2,dB,schematic",
             "nf,ss_hot,4.0,dB,schematic", "nf,tt,5.5,dB,schematic",
             "s11,tt,-13.5,dB,schematic", "s11,ss_hot,-14.6,dB,schematic",
             "ctrl_step,tt,2.1,dB,schematic", "ctrl_settle,tt,59.7,ns,schematic"]
    run, configuration = write_case(tmp_path, values=lines, raw_files=False)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][:2] = [{"name": "gain_max", "status": "pass"}, {"name": "nf", "status": "pass"}]
    (run / "report.json").write_text(json.dumps(report))
    rows = rows_of(run, configuration)
    assert rows["gain_max"]["summary"]["worst"] == "tt"
    assert rows["gain_max"]["summary"]["min"] == 16.2 and rows["gain_max"]["summary"]["max"] == 16.9
    assert rows["nf"]["summary"]["worst"] == "tt"
    assert rows["s11"]["summary"]["worst"] == "tt"


def test_row_with_both_limits_picks_the_nearest_edge():
    spec = {"min": 1.5, "max": 2.5}
    assert datasheet.summarise(spec, {"tt": 1.6, "ss": 2.3}, ["tt", "ss"])["worst"] == "tt"
    assert datasheet.summarise(spec, {"tt": 1.8, "ss": 2.45}, ["tt", "ss"])["worst"] == "ss"


def test_pending_rows_give_their_first_clause(tmp_path):
    run, configuration = write_case(tmp_path)
    rows = rows_of(run, configuration)
    assert rows["gain_max"]["status"] == "missed, pending: 15.1 dB at ss_hot, extracted core"
    assert rows["nf"]["status"] == "missed, pending: 6.2 dB at ss_hot"
    assert rows["model_agreement"]["summary"] is None
    assert rows["model_agreement"]["status"].startswith("pending, not measured: the cascade model")
    assert rows["iip3_every_code"]["status"].startswith("not measured (stretch)")


def test_missing_corner_fails(tmp_path):
    run, configuration = write_case(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("s11,ss_hot")))
    with pytest.raises(DatasheetError, match="s11: no value at ss_hot"):
        rows_of(run, configuration)


def test_missing_unpending_row_fails(tmp_path):
    run, configuration = write_case(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("s11,")))
    with pytest.raises(DatasheetError, match="s11: no value at tt, ss_hot"):
        rows_of(run, configuration)


@pytest.mark.parametrize("line", ["gain_max,tt,16.7x,dB,schematic", "gain_max,tt,16.7,dB", "gain_max,tt,nan,dB,x"])
def test_garbled_line_fails(tmp_path, line):
    run, configuration = write_case(tmp_path)
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("gain_max,tt,16.7,dB,schematic", line))
    with pytest.raises(DatasheetError, match="values.csv:2"):
        datasheet.read_values(path)


def test_report_that_disagrees_with_the_values_fails(tmp_path):
    run, configuration = write_case(tmp_path)
    report = json.loads((run / "report.json").read_text())
    report["checks"]["spec"]["items"][2]["status"] = "fail"
    (run / "report.json").write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="s11: the report says fail"):
        rows_of(run, configuration)


# SOURCES

def test_source_says_extracted_core_from_the_cells(tmp_path):
    run, configuration = write_case(tmp_path)
    assert datasheet.netlist_source(run, "ac", ["balun", "dmgtr"]) == "extracted core, other blocks schematic"


def test_source_says_schematic_without_the_extracted_line(tmp_path):
    run, configuration = write_case(tmp_path, cells=SCHEMATIC)
    assert datasheet.netlist_source(run, "ac", ["balun", "dmgtr"]) == "schematic"


def test_corners_on_different_netlists_fail(tmp_path):
    run, configuration = write_case(tmp_path)
    (run / "spec" / "ac" / "tt" / "cells.spice").write_text(SCHEMATIC.format(bench="ac"))
    with pytest.raises(DatasheetError, match="different netlists"):
        datasheet.netlist_source(run, "ac", ["balun", "dmgtr"])


# WHOLE DATASHEET

def test_generation_writes_the_table_and_every_plot(tmp_path):
    run, configuration = write_case(tmp_path / "project")
    out = tmp_path / "doc"
    datasheet.generate(run, write_model(tmp_path / "model.json"), configuration, out, (tmp_path / "project", "abc1234"))
    text = (out / datasheet.GENERATED).read_text()
    assert "verdict OPEN, tree abc1234" in text and "build/signoff/case" in text
    assert "extracted core, other blocks schematic" in text
    assert ".. |ctrl_settle| replace:: 59.72 ns" in text
    assert sorted(path.name for path in (out / "plots").iterdir()) == [
        "ds_gain_band.png", "ds_gain_code.png", "ds_iip3_aux.png", "ds_iip3_gain.png", "ds_nf.png", "ds_s11.png"]


@pytest.mark.parametrize("remove", ["spec/ac/ss_hot/ac_13.txt", "spec/noise/tt/noise.txt", "model"])
def test_missing_input_file_writes_nothing(tmp_path, remove):
    run, configuration = write_case(tmp_path / "project")
    model = write_model(tmp_path / "model.json")
    (model if remove == "model" else run / remove).unlink()
    out = tmp_path / "doc"
    with pytest.raises(DatasheetError, match="ac_13.txt|noise.txt|model.json"):
        datasheet.generate(run, model, configuration, out, (tmp_path / "project", "abc1234"))
    assert not out.exists() or not any(out.rglob("*"))


def test_plot_files_of_another_run_fail(tmp_path):
    run, configuration = write_case(tmp_path / "project")
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("nf,tt,5.0", "nf,tt,5.3"))
    with pytest.raises(DatasheetError, match="nf at tt: 5.000 from the run's files, 5.300 in values.csv"):
        datasheet.generate(run, write_model(tmp_path / "model.json"), configuration, tmp_path / "doc",
                           (tmp_path / "project", "abc1234"))


def test_noise_figure_of_the_case_is_what_was_written(tmp_path):
    run, _ = write_case(tmp_path)
    frequencies, figures = datasheet.noise_files(run, ["tt"])["tt"]
    assert math.isclose(figures.max(), NF["tt"], abs_tol=1e-6) and len(frequencies) == 21


def test_control_figures_come_from_the_run_when_it_has_the_rows():
    configuration = {"specs": [{"name": "ctrl_step"}, {"name": "ctrl_settle"}]}
    values = {"ctrl_step": {"tt": (2.09988, "dB")}, "ctrl_settle": {"tt": (59.7177, "ns")}}
    text = datasheet.substitutions(values, configuration, "sign-off run X")
    assert ".. |ctrl_settle| replace:: 59.72 ns\n" in text and ".. |ctrl_step| replace:: 2.10 dB\n" in text
    assert "sign-off run X" in text
    with pytest.raises(DatasheetError, match="ctrl_settle: no value at tt"):
        datasheet.substitutions({"ctrl_step": values["ctrl_step"]}, configuration, "sign-off run X")


def test_statistic_row_is_judged_at_its_corner():
    spec = {"name": "ib_bal_match", "statistic": "sigma/mean", "samples": 30, "corners": ["ss_cold"], "max": 0.005}
    corners = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}]
    assert datasheet.expected_places(spec, corners) == ["ss_cold, sigma/mean of 30 samples"]
