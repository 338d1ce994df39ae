import numpy as np
import pytest

from codgm3 import currents, measure

NETLIST = """* two cells
.subckt balun VDD VSS RFIN OUTP OUTN IB
XMB IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5
XMN2 PBIAS IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5
XMP2 GBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320
+ l=1
.ends balun
.subckt dmgtr VDD VSS IB TAIL
X0 VDD IB tail VDD sky130_fd_pr__pfet_01v8 w=1600 l=0.25
X7 tail IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25
X9 IB IB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25
.ends dmgtr
"""


def test_transistors_by_nets_with_drain_and_source_either_way():
    found = currents.transistors(NETLIST, "dmgtr", "pfet", "IB", "TAIL")
    assert [name for name, _ in found] == ["x0", "x7"]


def test_transistor_model_kept_for_the_probe():
    (name, model), = currents.transistors(NETLIST, "balun", "pfet", "PBIAS", "GBIAS")
    assert currents.probe(f"xdut.xbalun.{name}", model) == "@m.xdut.xbalun.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]"


def test_kind_is_not_confused():
    with pytest.raises(measure.MeasurementError, match="no pfet"):
        currents.transistors(NETLIST, "balun", "pfet", "IB", "PBIAS")


def test_missing_cell_fails():
    with pytest.raises(measure.MeasurementError, match="no .subckt obuf"):
        currents.transistors(NETLIST, "obuf", "pfet", "IB", "OUTP")


def test_settled_trace_gives_its_end():
    trace = 1e-3 * (1 - np.exp(-np.arange(300) / 10.0))
    assert currents.settled(trace) == pytest.approx(1e-3, rel=1e-6)


def test_moving_trace_fails():
    with pytest.raises(measure.MeasurementError, match="not settled"):
        currents.settled(1e-3 * (1 - np.exp(-np.arange(300) / 100.0)))


@pytest.mark.parametrize("trace", [[], [1e-3] * 4, [1e-3] * 20 + [np.nan]])
def test_missing_or_garbled_trace_fails(trace):
    with pytest.raises(measure.MeasurementError):
        currents.settled(trace)


def test_lsb_known_answer():
    assert currents.in_lsb(99e-6, 90e-6, 9) == pytest.approx(9.9)
    assert currents.in_lsb(-81e-6, 90e-6, 9) == pytest.approx(8.1)


@pytest.mark.parametrize("code, nominal", [(0, 90e-6), (9, 0.0)])
def test_lsb_without_a_nominal_fails(code, nominal):
    with pytest.raises(measure.MeasurementError):
        currents.in_lsb(90e-6, nominal, code)
