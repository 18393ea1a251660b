# ------------------------------------------------------------------------------
# test_netlist.py  Tests of netlist flattening and net cutting
# ------------------------------------------------------------------------------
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


EXTRACTED = """* a flat extracted cell: device names are not the schematic's
.subckt amp vdd vss in out vb
X0 out in vss vb sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 w=2 l=0.5
X1 vb vb vss vb sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X2 vb bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X3 out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5
.ends
"""


def test_role_selector_moves_terminals_by_role():
    # the drain of the device driven from bias leaves vb; the clamp X1 and the bulk of X0 stay
    cut, sides = netlist.cut_net(EXTRACTED, "amp", "vb", ["@d/g=bias"], "c")
    lines = cut.splitlines()
    assert sides == ("vb_ca", "vb")
    assert "x2 vb_ca bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines
    assert "x1 vb vb vss vb sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines
    assert "x0 out in vss vb sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 w=2 l=0.5" in lines
    # the bulk of the input device alone as the load side
    cut, sides = netlist.cut_net(EXTRACTED, "amp", "vb", ["@b/g=in"], "c", side="b")
    assert "x0 out in vss vb_cb sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 w=2 l=0.5" in cut.splitlines()
    assert "x1 vb vb vss vb sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in cut.splitlines()


def test_role_selector_without_condition_takes_every_such_terminal():
    cut, _ = netlist.cut_net(EXTRACTED, "amp", "vb", ["@b"], "c", side="b")
    lines = cut.splitlines()
    assert "x0 out in vss vb_cb sky130_fd_pr__nfet_01v8_lvt ad=1 as=1 w=2 l=0.5" in lines
    assert "x1 vb vb vss vb_cb sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines
    assert "x2 vb bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines


def test_role_selector_rejects_garbled_and_unmatched():
    for bad in ("@x", "@d/g", "@d/q=bias", "@d/g=bias,", "@"):
        with pytest.raises(MeasurementError):
            netlist.cut_net(EXTRACTED, "amp", "vb", [bad], "c")
    with pytest.raises(MeasurementError):          # no drain on vb is driven from out
        netlist.cut_net(EXTRACTED, "amp", "vb", ["@d/g=out"], "c")


def test_channel_selector_takes_drain_or_source():
    # extraction may write a device's drain last: X4 drives vb from its source column
    text = EXTRACTED.replace(".ends", "X4 vss bias vb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n.ends")
    cut, _ = netlist.cut_net(text, "amp", "vb", ["@c/g=bias"], "c")
    lines = cut.splitlines()
    assert "x2 vb_ca bias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines
    assert "x4 vss bias vb_ca vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1" in lines
    with pytest.raises(MeasurementError):          # a drain-only selector misses X4's source
        netlist.cut_net(text.replace("X2 vb bias", "X2 vx bias"), "amp", "vb", ["@d/g=bias"], "c")


def test_opener_sits_in_the_cut_at_zero():
    cut, sides = netlist.cut_net(CELLS, "top", "mid", ["x1"], "l0", opener="lc")
    lines = cut.splitlines()
    assert sides == ("mid_l0a", "mid")
    for line in ("ll0 mid_l0a mid_l0l 0", "vl0 mid_l0l mid dc 0 ac 0", "il0 0 mid dc 0 ac 0",
                 "cl0 mid 0 0"):
        assert line in lines
    assert lines.index("cl0 mid 0 0") == len(lines) - 2           # before .ends
    # the inductor alone, here with the load side moved
    cut, sides = netlist.cut_net(CELLS, "inv", "vb", ["xm1:4"], "q", side="b", opener="l")
    assert sides == ("vb", "vb_qb")
    assert "lq vb vb_ql 0" in cut and "vq vb_ql vb_qb dc 0 ac 0" in cut
    assert "cq " not in cut
    with pytest.raises(MeasurementError):
        netlist.cut_net(CELLS, "top", "mid", ["x1"], "l0", opener="rc")


def test_add_lines_goes_into_the_named_subcircuit():
    text = netlist.add_lines(CELLS, "inv", ["kx la lb 1"])
    lines = text.splitlines()
    assert lines.index("kx la lb 1") == lines.index(".ends") - 1
    assert lines.count("kx la lb 1") == 1
    for bad in ("nosuch", "top x"):
        with pytest.raises(MeasurementError):
            netlist.add_lines(CELLS, bad, ["kx la lb 1"])
    with pytest.raises(MeasurementError):
        netlist.add_lines(CELLS.replace(".ends\n.subckt top", ".subckt top"), "top", ["k"])


def test_output_choke_couples_the_two_cuts():
    from blongm.bench import cut_outputs
    text = cut_outputs(choke=True)
    body = text[text.index(".subckt blongm"):]
    body = body[:body.index(".ends")]
    for line in ("lpp outp_ppa outp_ppl 0", "lpn outn_pna outn_pnl 0", "kpo lpp lpn 1"):
        assert line in body.splitlines()
    assert "lpp" not in cut_outputs()
