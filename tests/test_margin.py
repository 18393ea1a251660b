# ------------------------------------------------------------------------------
# test_margin.py  Tests of loop gain and phase margin
# ------------------------------------------------------------------------------
import os
import tempfile

import numpy as np
import pytest

from blongm import MeasurementError
from blongm import margin

F = np.logspace(-3, 4, 1400)          # Hz; the synthetic loops use rad/s = Hz for clarity


def dense_margin(loop_fn):
    """Independent known answer: margin found on a very dense grid by brute force."""
    w = np.logspace(-3, 4, 2_000_001)
    lw = loop_fn(w)
    i = np.argmin(np.abs(np.abs(lw) - 1.0))
    return 180.0 - abs(np.degrees(np.angle(lw[i])))


def two_pole(w, k=100.0, p1=0.1, p2=5.0):
    s = 1j * w
    return k / ((1 + s / p1) * (1 + s / p2))


def rhp(w, k=10.0, p=1.0, p2=100.0):
    s = 1j * w
    return k / ((s / p - 1) * (1 + s / p2))


def test_plain_stable_loop_known_margin():
    r = margin.phase_margin(F, two_pole(F))
    assert r["stable"] and r["rhp_poles"] == 0 and r["n_ccw"] == 0
    assert r["pm_deg"] == pytest.approx(dense_margin(two_pole), abs=0.2)
    assert 39 < r["pm_deg"] < 40            # the known answer is 39.6 deg


def test_one_rhp_pole_loop_known_margin():
    r = margin.phase_margin(F, rhp(F))
    assert r["rhp_poles"] == 1 and r["n_ccw"] == 1 and r["stable"]
    # analytic at |L| = 1: atan(w/p) - atan(w/p2) = 84.26 - 5.68 = 78.6 deg, w = 9.95
    assert r["pm_deg"] == pytest.approx(dense_margin(rhp), abs=0.2)
    assert r["pm_deg"] == pytest.approx(78.6, abs=0.3)


def test_swapped_poles_are_unstable():
    # p2 < p: the closed loop has right-half-plane poles; the margin must come out negative
    fn = lambda w: rhp(w, k=10.0, p=10.0, p2=1.0)
    r = margin.phase_margin(F, fn(F))
    assert not r["stable"] and r["pm_deg"] < 0


def test_latching_loop():
    # L(0) = -0.5: DC positive feedback wins, the amplifier latches
    r = margin.phase_margin(F, rhp(F, k=0.5))
    assert not r["stable"] and r["pm_deg"] == -180.0


def test_sign_of_loop_matters():
    # the same magnitude with the sign flipped (positive feedback, no RHP pole) is unstable
    r = margin.phase_margin(F, -two_pole(F), rhp_poles=0)
    assert not r["stable"] and r["pm_deg"] < 0


# ---- Open-loop right-half-plane poles of a cut loop ---------------------------
def zero_pole(w, k=3.0, z=10.0, p=1.0, p2=100.0):
    """k (s/z + 1) / ((s/p - 1)(s/p2 + 1)): one pole in the right half-plane."""
    s = 1j * w
    return k * (s / z + 1) / ((s / p - 1) * (s / p2 + 1))


def closed_rhp(k=3.0, z=10.0, p=1.0, p2=100.0):
    """Closed-loop poles of zero_pole in the right half-plane, from its polynomials."""
    den = np.polymul([1 / p, -1], [1 / p2, 1])
    return int(np.sum(np.roots(np.polyadd(den, k * np.array([1 / z, 1]))).real > 0))


def test_rhp_pole_loop_stable_closed():
    assert closed_rhp() == 0
    r = margin.phase_margin(F, zero_pole(F), rhp_poles=1)
    assert r["stable"] and r["n_ccw"] == 1
    # analytic at |L| = 1 (w = 2.97): atan(w/10) + atan(w) - atan(w/100) = 86.2 deg
    assert r["pm_deg"] == pytest.approx(dense_margin(zero_pole), abs=0.2)
    assert r["pm_deg"] == pytest.approx(86.2, abs=0.3)
    # read with no open-loop pole, as the stab bench did, the stable loop looks unstable
    assert margin.phase_margin(F, zero_pole(F), rhp_poles=0)["pm_deg"] < 0


def test_rhp_pole_loop_unstable_closed():
    # p2 below p: two closed-loop poles in the right half-plane, the curve circles -1
    # once clockwise (Z = P - N = 1 - (-1))
    fn = lambda w: zero_pole(w, p2=0.5)
    assert closed_rhp(p2=0.5) == 2
    r = margin.phase_margin(F, fn(F), rhp_poles=1)
    assert not r["stable"] and r["n_ccw"] == -1 and r["pm_deg"] < 0


# Two loops whose determinant is multilinear in their gains a and b: loop a alone
# is negative feedback, loop b alone positive, so with a opened the circuit has one
# pole in the right half-plane, as with gmneg's tails in the pair's well.
def delta(s, a, b, ka=4.0):
    return (s + 1) * (s + 2) + ka * a * (s + 1) - 3 * b * (s + 1)


def delta_roots(a, b, ka=4.0):
    poly = np.polyadd(np.polyadd(np.polymul([1, 1], [1, 2]), ka * a * np.array([1, 1])),
                      -3 * b * np.array([1, 1]))
    return int(np.sum(np.roots(poly).real > 0))


def loop_gain(w, closed, opened, ka=4.0):
    """1 + L = delta with the loop closed over delta with it opened."""
    s = 1j * w
    return delta(s, *closed, ka=ka) / delta(s, *opened, ka=ka) - 1


def test_nested_count_of_two_loops():
    # loop a: P from loop b read with a opened; loop b: P from loop a read with b opened
    p_a = margin.rhp_poles_opened([(F, loop_gain(F, (0, 1), (0, 0)))])
    p_b = margin.rhp_poles_opened([(F, loop_gain(F, (1, 0), (0, 0)))])
    assert (p_a, p_b) == (delta_roots(0, 1), delta_roots(1, 0)) == (1, 0)

    # a's loop 4/(s - 1): stable with its count, 75.5 deg = atan(sqrt(15))
    r = margin.phase_margin(F, loop_gain(F, (1, 1), (0, 1)), rhp_poles=p_a)
    assert r["stable"] and r["pm_deg"] == pytest.approx(np.degrees(np.arctan(np.sqrt(15))),
                                                        abs=0.3)
    r = margin.phase_margin(F, loop_gain(F, (1, 1), (1, 0)), rhp_poles=p_b)
    assert r["stable"] and r["pm_deg"] == 180.0


def test_nested_count_finds_an_unstable_circuit():
    # a weaker loop a leaves the closed circuit with a pole at s = 0.5
    assert delta_roots(1, 1, ka=0.5) == 1
    p_a = margin.rhp_poles_opened([(F, loop_gain(F, (0, 1), (0, 0), ka=0.5))])
    r = margin.phase_margin(F, loop_gain(F, (1, 1), (0, 1), ka=0.5), rhp_poles=p_a)
    assert p_a == 1 and not r["stable"] and r["pm_deg"] < 0


def test_nested_count_adds_over_the_chain_in_either_order():
    neg = (F, two_pole(F))                       # no encirclement
    pos = (F, loop_gain(F, (0, 1), (0, 0)))      # one clockwise
    assert margin.rhp_poles_opened([neg, pos]) == margin.rhp_poles_opened([pos, neg]) == 1
    assert margin.rhp_poles_opened([pos, pos], base=0) == 2
    assert margin.rhp_poles_opened([], base=0) == 0


@pytest.mark.parametrize("bad", ["nan", "short", "noend", "counter", "base", "entry"])
def test_nested_count_rejects_garbled(bad):
    chain, base = [(F, loop_gain(F, (0, 1), (0, 0)))], 0
    if bad == "nan":
        chain[0][1][3] = np.nan
    if bad == "short":
        chain = [(F[:5], chain[0][1][:5])]
    if bad == "noend":
        chain = [(F[:200], chain[0][1][:200])]
    if bad == "counter":
        # one counter-clockwise turn with no pole to explain it: a count below zero
        chain = [(F, loop_gain(F, (1, 1), (0, 1)))]
    if bad == "base":
        base = -1
    if bad == "entry":
        chain = [F]
    with pytest.raises(MeasurementError):
        margin.rhp_poles_opened(chain, base=base)


@pytest.mark.parametrize("bad", ["nan", "order", "short", "notreal", "noend"])
def test_margin_rejects_garbled(bad):
    f, l = F.copy(), two_pole(F)
    if bad == "nan":
        l[10] = np.nan
    if bad == "order":
        f = f[::-1].copy()
    if bad == "short":
        f, l = f[:5], l[:5]
    if bad == "notreal":
        f, l = f[700:], l[700:]
    if bad == "noend":
        f, l = f[:200], l[:200]
    with pytest.raises(MeasurementError):
        margin.phase_margin(f, l)


def test_double_injection_rejects_garbled():
    with pytest.raises(MeasurementError):
        margin.double_injection([1, 2], [1], [1, 2])
    with pytest.raises(MeasurementError):
        margin.double_injection([np.nan], [1], [1])
    with pytest.raises(MeasurementError):
        margin.double_injection([1.0], [0.0], [1.0])


TIAN_DECK = """* double-injection probe on a known loop: VCCS x -> o, R_f back to x
.param gm=1m ro=100k rf=200k rx={rx} co=2p cx=1p
g1 o 0 x 0 {gm}
ro o 0 {ro}
co o 0 {co}
vpr o ob dc 0 ac 0
ipr 0 ob dc 0 ac 0
rf ob x {rf}
rx x 0 {rx}
cx x 0 {cx}
.end
"""


@pytest.fixture(scope="module")
def spice():
    from blongm.spice import Ngspice
    return Ngspice()


@pytest.mark.parametrize("rx", [50e3, -40e3])
def test_double_injection_on_known_circuit(spice, rx):
    """Loop gain of a VCCS loop against its analytic return ratio, with a negative
    resistor at x (rx < 0) giving the one-RHP-pole case of blongm's input node."""
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "tian.sp")
        with open(path, "w") as fh:
            fh.write(TIAN_DECK.replace("{rx}", repr(rx)))
        spice.load(path)
        runs = []
        for vac, iac in ((1, 0), (0, 1)):
            spice.cmd(f"alter vpr acmag={vac}")
            spice.cmd(f"alter ipr acmag={iac}")
            spice.cmd("ac dec 20 1k 10g")
            runs.append((spice.vec("v(o)"), spice.vec("v(ob)"), spice.vec("i(vpr)")))
        f = spice.vec("frequency").real
    loop = margin.double_injection(runs[0][0], runs[0][1], runs[1][2])
    s = 2j * np.pi * f
    zo = 1 / (1 / 100e3 + s * 2e-12)
    zx = 1 / (1 / rx + s * 1e-12)
    zot = 1 / (1 / zo + 1 / (200e3 + zx))
    expect = 1e-3 * zot * zx / (zx + 200e3)
    assert np.allclose(loop, expect, rtol=1e-3)
    r = margin.phase_margin(f, loop)
    assert r["rhp_poles"] == (1 if rx < 0 else 0)


def test_an_analysis_frees_the_plots_before_it(spice):
    """Each analysis destroys the earlier plots, and vectors read before stay whole."""
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "tian.sp")
        with open(path, "w") as fh:
            fh.write(TIAN_DECK.replace("{rx}", "50e3"))
        spice.load(path)
        spice.cmd("ac dec 20 1k 10g")
        first = spice.vec("v(o)")
        spice.cmd("op")
        spice.cmd("ac dec 20 1k 10g")
        plots = [p for p in spice.plots() if p != "const"]
        assert len(plots) == 1 and plots[0].startswith("ac")
        assert len(first) == len(spice.vec("v(o)")) > 100


# The two loops of delta() as a circuit: node n (1 uF, 2 S) with loop a through the
# buffer na taking 4 S from it and loop b through nb giving 3 S back, each cut by a
# probe with its opener. Loop a opened leaves a pole at +1e6 rad/s.
TWO_LOOPS = """.subckt blk n
c0 n 0 1u
r0 n 0 0.5
i0 0 n dc 1m
ea na0 0 n 0 1
ra na0 na 1
rla na 0 1meg
ga n 0 na 0 4
eb nb0 0 n 0 1
rb nb0 nb 1
rlb nb 0 1meg
gb 0 n nb 0 3
.ends
"""


def test_stab_openers_count_the_rhp_pole_on_a_circuit(spice):
    from blongm import bench, netlist
    text, sides_a = netlist.cut_net(TWO_LOOPS, "blk", "na", ["ra"], "a", opener="lc")
    text, sides_b = netlist.cut_net(text, "blk", "nb", ["rb"], "b", opener="lc")
    cuts = {}
    for tag, (na, nb) in (("a", sides_a), ("b", sides_b)):
        cuts[tag] = bench.Cut(tag, "blk",
                              lambda b, tag=tag, na=na, nb=nb:
                              bench.probe_gain(b, "x1", tag, na, nb, 1e9),
                              [(f"@l.x1.l{tag}[inductance]", bench.OPEN_L),
                               (f"@c.x1.c{tag}[capacitance]", bench.OPEN_C)], "held")
    runner = type("Run", (), {"sp": spice})()
    with tempfile.TemporaryDirectory() as d:
        path = os.path.join(d, "two.sp")
        with open(path, "w") as fh:
            fh.write("* two loops, one positive\n" + text +
                     "x1 n blk\nvdiff dm 0 dc 0 ac 0\nrdm dm 0 1\n.end\n")
        spice.load(path)
        spice.cmd("op")
        closed_op = spice.vec("v(n)")[0]
        cuts["a"].open(spice)
        spice.cmd("op")
        opened_op = spice.vec("v(n)")[0]
        f, loop_b = cuts["b"].gain(runner)
        cuts["a"].open(spice, False)
        f, loop_a = cuts["a"].gain(runner)
    assert opened_op == pytest.approx(closed_op, rel=1e-9)
    s = 2j * np.pi * f
    assert np.allclose(loop_b, -3 / (s * 1e-6 + 2), rtol=1e-4)
    assert np.allclose(loop_a, 4 / (s * 1e-6 - 1), rtol=1e-4)
    rhp = margin.rhp_poles_opened([(f, loop_b)])
    r = margin.phase_margin(f, loop_a, rhp_poles=rhp)
    assert rhp == 1 and r["stable"]
    assert r["pm_deg"] == pytest.approx(np.degrees(np.arctan(np.sqrt(15))), abs=0.3)
