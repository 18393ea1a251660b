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
