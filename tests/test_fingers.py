import pytest

from codgm3 import fingers

NETLIST = """* cell
.subckt cell D G S B
X1 D G S B sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=1.5 ps=10.6 w=5 l=0.18
X2 S G D B sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=1.5 ps=10.6 w=5 l=0.18
X3 D G S B sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=0.75 ps=5.3 w=5 l=0.25
C1 D B 1.5e-15
.ends cell
"""


def test_parallel_fingers_merge_with_swapped_ends():
    merged, devices = fingers.merge(NETLIST.splitlines(keepends=True))
    assert devices == 2
    text = "".join(merged)
    assert "X1 D G S B sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=2 ad=2.25 as=2.25 pd=15.9 ps=15.9" in text
    assert "X3 D G S B sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1" in text
    assert "X2 " not in text
    assert "C1 D B 1.5e-15" in text


def test_unequal_drain_and_source_areas_keep_their_sides():
    lines = ["X1 A G B 0 sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=3 ps=8 w=5 l=0.15\n",
             "X2 B G A 0 sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=5 ps=12 w=5 l=0.15\n"]
    merged, _ = fingers.merge(lines)
    assert "ad=6 as=5 pd=16 ps=14" in merged[0]


def test_scale_suffixes():
    assert fingers.value("2.3738k") == pytest.approx(2373.8)
    assert fingers.value("1.5u") == pytest.approx(1.5e-6)
    assert fingers.value("2meg") == pytest.approx(2e6)


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        fingers.merge(["X1 D G S B sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 as=1.5 ps=10.6 w=5x l=0.18\n"])
    with pytest.raises(ValueError):
        fingers.merge(["X1 D G S B sky130_fd_pr__pfet_01v8 ad=0.75 pd=5.3 w=5 l=0.18\n"])


def test_netlist_without_transistors_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell A B\nR1 A B 1k\n.ends cell\n")
    with pytest.raises(SystemExit):
        fingers.main([str(source), str(tmp_path / "merged.spice")])
