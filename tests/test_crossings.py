import pytest

from codgm3 import config, crossings


def write(tmp_path, text):
    path = tmp_path / "command.log"
    path.write_text(text)
    return path


def test_figures_known_log(tmp_path):
    log = write(tmp_path, "trim: code 10\naux_code = 10\ngain at code 13: 17.10 to 18.36 dB\ngain_db = 17.0997\n"
                          "s11_db = -16.0888\n")
    assert crossings.figures(log) == {"aux_code": 10.0, "gain_db": 17.0997, "s11_db": -16.0888}


def test_figures_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        crossings.figures(tmp_path / "command.log")


def test_figures_garbled_log_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings.figures(write(tmp_path, "Traceback (most recent call last):\ngain_db = \n"))


def test_figures_garbled_number_fails(tmp_path):
    with pytest.raises(ValueError):
        crossings.figures(write(tmp_path, "gain_db = 17.1dB\n"))


def test_judge_both_sides():
    assert crossings.judge("noise.nf_db", 5.4) == ""
    assert crossings.judge("noise.nf_db", 5.6) == "MISS"
    assert crossings.judge("ac.gain_db", 16.7) == "MISS"
    assert crossings.judge("ac.gain_db", 16.9) == ""
    assert crossings.judge("ac.flat_db", 2.1) == "MISS"
    assert crossings.judge("ac.flat_db", 1.9) == ""
    assert crossings.judge("ac.cmrr_db", -40.0) == ""


def test_collect_records_missing_runs(tmp_path):
    rows = crossings.collect(tmp_path, ["noise"])
    assert len(rows) == len(crossings.grid()) == 24
    assert all(value == "failed" for _, _, value, _ in rows)


def test_table_flags_misses_and_failures(tmp_path):
    rows = [("tt_lv_cold_rlow", "noise.nf_db", 5.2, ""), ("tt_lv_cold_rhigh", "noise.nf_db", 6.1, ""),
            ("tt_lv_hot_rlow", "noise.run", "failed", "no log")]
    misses = crossings.write_table(rows, tmp_path)
    assert [row[0] for row in misses] == ["tt_lv_cold_rhigh", "tt_lv_hot_rlow"]
    table = (tmp_path / "crossings_table.csv").read_text()
    assert "tt_lv_cold_rhigh,6.10 (miss)" in table


def test_grid_config_round_trip():
    text = config.dumps(config.load(crossings.CONFIG))
    assert config.load(crossings.CONFIG) == __import__("tomllib").loads(text)
