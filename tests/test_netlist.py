"""Tests of blongm.netlist: flattening for the FBB bench and cutting a net for a probe."""
import pytest

from blongm import MeasurementError
from blongm import netlist

CELLS = """* two cells
.subckt inv vdd vss a y vb
XM1 y a vss vb sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1
+ ad=0.58 as=0.58
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L = 0.5 W=4 nf=1
XR1 y vss vss sky130_fd_pr__res_high_po W=0.35 L=10
.ends
.subckt top vdd vss in out
x1 vdd vss in mid bias inv
x2 vdd vss mid out bias inv
xb bias vss vss sky130_fd_pr__res_high_po W=0.35 L=10
.ends
"""


def test_transistors_flatten_with_ngspice_names():
    devs = netlist.transistors(CELLS, "xdut vdd 0 a b top")
    assert [d[0] for d in devs] == ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2"]
    path, kind, n = devs[0]
    assert kind == "n" and n == {"d": "xdut.mid", "g": "a", "s": "0", "b": "xdut.bias"}
    assert devs[3][1] == "p" and devs[3][2]["d"] == "b"


def test_transistors_reject_garbled():
    with pytest.raises(MeasurementError):
        netlist.transistors(CELLS, "xdut vdd 0 a top")            # port count
    with pytest.raises(MeasurementError):
        netlist.transistors(CELLS.replace(".ends\n.subckt top", ".subckt top"),
                            "xdut vdd 0 a b top")               # nested subckt
    with pytest.raises(MeasurementError):
        netlist.transistors(CELLS, "xdut vdd 0 a b nosuch")


def test_cut_net_moves_only_the_drivers():
    cut, sides = netlist.cut_net(CELLS, "top", "mid", ["x1"], "l0")
    assert sides == ("mid_l0a", "mid")
    lines = cut.splitlines()
    assert "x1 vdd vss in mid_l0a bias inv" in lines
    assert "x2 vdd vss mid out bias inv" in lines
    assert "vl0 mid_l0a mid dc 0 ac 0" in lines and "il0 0 mid dc 0 ac 0" in lines
    # the other subcircuit is untouched
    assert lines.count("xm1 y a vss vb sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 ad=0.58 as=0.58") == 1


def test_cut_one_terminal_as_load_side():
    # the bulk (node 4) of x1.xm1 alone becomes the load side of net vb in inv
    cut, sides = netlist.cut_net(CELLS, "inv", "vb", ["xm1:4"], "q", side="b")
    assert sides == ("vb", "vb_qb")
    assert "xm1 y a vss vb_qb sky130_fd_pr__nfet_01v8_lvt l=0.5 w=2 nf=1 ad=0.58 as=0.58" \
        in cut.splitlines()
    assert "vq vb vb_qb dc 0 ac 0" in cut and "iq 0 vb_qb dc 0 ac 0" in cut
    with pytest.raises(MeasurementError):
        netlist.cut_net(CELLS, "inv", "vb", ["xm1:2"], "q")     # node 2 is the gate, on net a


def test_cut_net_rejects_wrong_names():
    with pytest.raises(MeasurementError):
        netlist.cut_net(CELLS, "top", "mid", ["x9"], "l0")
    with pytest.raises(MeasurementError):
        netlist.cut_net(CELLS, "nosuch", "mid", ["x1"], "l0")
    with pytest.raises(MeasurementError):
        netlist.cut_net(CELLS, "top", "nonet", ["x1"], "l0")
    with pytest.raises(MeasurementError):
        netlist.cut_net(CELLS, "top", "mid", ["x1"], "l0", side="c")
