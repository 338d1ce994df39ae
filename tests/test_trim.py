import pathlib
import re

import pytest

from codgm3 import bench, kit, measure, trim

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIXTURE_CELLS = ["dmgtr", "obuf", "bias", "auxdac"]


def sample_header(folder, seed):
    """The tt models with mismatch on, one seed, and a hot, low supply that the trim must override."""
    text = kit.header("tt").replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = text.replace(".temp 27", ".temp 105").replace(".param vdd=1.8", ".param vdd=1.62")
    path = folder / f"header_{seed}.spice"
    path.write_text(text + f".option seed={seed}\n")
    return path


# Work of one trim at tt on the committed fixture: 32 scan transients and three confirming two-tones
# (22,632 accepted points). The trim's budget is this count, because CPU seconds vary with the machine.
TRIM_TIMEPOINTS = 22632


def netlist(folder):
    path = folder / "cells.spice"
    path.write_text("".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in FIXTURE_CELLS))
    return path


def test_rank_orders_codes_by_hd3():
    assert trim.rank({0: -30.0, 1: -55.0, 2: -41.0})[:2] == [1, 2]


def test_flat_scan_fails():
    with pytest.raises(measure.MeasurementError, match="spans"):
        trim.rank({code: -40.0 + 0.01 * code for code in range(32)})


def test_one_code_fails():
    with pytest.raises(measure.MeasurementError):
        trim.rank({3: -40.0})


def test_mismatch_header_is_live(tmp_path):
    deck = "mismatch probe\n.include {header}\nVd d 0 0.9\nVg g 0 0.6\n"
    deck += "XM1 d g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    deck += '.control\nop\necho "drain $&i(vd)"\n.endc\n.end\n'
    currents = []
    for seed in (1, 2):
        log = kit.run(deck.format(header=sample_header(tmp_path, seed)), tmp_path, f"probe_{seed}")
        currents.append(float(re.search(r"^drain (\S+)", log, re.MULTILINE).group(1)))
    assert currents[0] != pytest.approx(currents[1], rel=1e-4)


@pytest.mark.slow
def test_trim_ignores_seed_temperature_and_supply(tmp_path):
    cells = netlist(tmp_path)
    results = []
    for seed in (1, 2):
        folder = tmp_path / f"seed_{seed}"
        folder.mkdir()
        environment = bench.Environment(sample_header(tmp_path, seed), cells, folder, "tt", 105, 1.62)
        results.append(trim.trim(environment, log=lambda line: None))
        log = (folder / "trim_scan.log").read_text()
        assert "TEMP = 27" in log and "TEMP = 105" not in log
    assert results[0]["code"] == results[1]["code"]
    assert results[0]["harmonics"] == pytest.approx(results[1]["harmonics"], abs=1e-6)
    spread = max(results[0]["harmonics"].values()) - min(results[0]["harmonics"].values())
    assert spread > 10.0
    assert results[0]["timepoints"] <= TRIM_TIMEPOINTS

