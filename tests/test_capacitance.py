import math

import pytest

from codgm3 import capacitance, measure

NETLIST = """* cell
.subckt dmgtr INP INN OUTP OUTN VSS
X1 INP gap sky130_fd_pr__cap_mim_m3_1 l=50 w=50
X2 INN gan sky130_fd_pr__cap_mim_m3_1 l=50 w=50
C1 OUTP OUTN 10f
C2 VSS OUTP 2e-14
C3 s1p OUTP 3f
C4 OUTN s1p 4f
C5 gap VSS 7f
C6 INP gap 100f
C7 gap gmp 9f
C8 tail gmn 0.5p
C9 gmn OUTP 1.5f
.ends dmgtr
"""


def test_capacitor_from_probe_current():
    frequency = 670e6
    voltage = 0.3 - 0.2j
    current = 2j * math.pi * frequency * 1.2e-12 * voltage
    assert capacitance.capacitance(current, voltage, frequency) == pytest.approx(1.2e-12, rel=1e-9)
    assert capacitance.capacitance(-current, voltage, frequency) == pytest.approx(-1.2e-12, rel=1e-9)
    assert capacitance.capacitance(current + 1e-3 * voltage, voltage, frequency) == pytest.approx(1.2e-12)


def test_zero_voltage_or_frequency_fails():
    with pytest.raises(measure.MeasurementError):
        capacitance.capacitance(1j, 0, 670e6)
    with pytest.raises(measure.MeasurementError):
        capacitance.capacitance(1j, 1, 0)


def test_values_and_units():
    found = capacitance.capacitors(NETLIST)
    assert len(found) == 9
    assert found[0] == ("OUTP", "OUTN", pytest.approx(10e-15))
    assert found[1][2] == pytest.approx(20e-15)
    assert found[7][2] == pytest.approx(0.5e-12)


def test_garbled_capacitor_fails():
    with pytest.raises(measure.MeasurementError):
        capacitance.capacitors("C1 OUTP OUTN ten femto\n")


def test_groups_both_orders():
    sums = capacitance.wiring(NETLIST)
    femto = {key: value * 1e15 for key, value in sums.items()}
    assert femto[("output P", "other output")] == pytest.approx(5 + 2)
    assert femto[("output N", "other output")] == pytest.approx(5 + 2)
    assert femto[("output P", "VSS")] == pytest.approx(20)
    assert femto[("output P", "other nets")] == pytest.approx(1.5)
    assert femto[("gates of INP", "VSS")] == pytest.approx(7)
    assert femto[("gates of INN", "other nets")] == pytest.approx(500 + 1.5)
    assert ("gates of INP", "other nets") not in femto


def test_plate_estimate():
    plates = capacitance.plates(NETLIST)
    expected = 2500 * 12.37e-18 + 200 * 40.99e-18
    assert plates["INP"] == pytest.approx(expected)
    assert plates["INN"] == pytest.approx(expected)


def test_missing_or_wrong_probe_output_fails(tmp_path):
    with pytest.raises(measure.MeasurementError):
        capacitance.read_probe(tmp_path / "probe.txt")
    path = tmp_path / "probe.txt"
    row = " ".join(["1"] * 16)
    path.write_text("".join(f"{frequency:g} {row}\n" for frequency in (470e6, 570e6, 680e6)))
    with pytest.raises(measure.MeasurementError):
        capacitance.read_probe(path)
    path.write_text("".join(f"{frequency:g} {row}\n" for frequency in (470e6, 570e6, 670e6)))
    assert len(capacitance.read_probe(path)) == 3
