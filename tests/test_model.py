# ------------------------------------------------------------------------------
# test_model.py  Model bench: tempco, deck, parsing, comparison
# ------------------------------------------------------------------------------
import math
import os
import shutil
import subprocess

import pytest

from blongm import MeasurementError, model

HAVE_TOOLS = shutil.which("openvaf") and shutil.which("ngspice")


def block(gm=100e-6, a0=50.0, gn=11.25e-6):
    return {"gm": gm, "go": gm / a0, "a0": a0, "gn": {c: gn for c in model.CODES},
            "ci": 20e-12, "cgd": 1.2e-12, "co": 3.3e-12, "cx": 2.2e-12,
            "cf": 0.25e-12, "rf": 800e3, "rin": 98e3}


# ---- Tempco ---------------------------------------------------------------------
def test_poly_ratio_known_answer():
    assert model.poly_ratio(27.0) == pytest.approx(1.0)
    # 1 + 0.514e-3 * 40 + 1.22e-6 * 1600 over 1 - 0.514e-3 * 3 + 1.22e-6 * 9
    assert model.poly_ratio(70.0) == pytest.approx(1.024080, abs=2e-6)
    assert model.poly_ratio(0.0) < 1.0 < model.poly_ratio(70.0)


# ---- Comparison -------------------------------------------------------------------
def test_gain_diff_db_both_orders():
    assert model.gain_diff_db(8.0, 8.0) == 0.0
    assert model.gain_diff_db(8.0 * 10 ** (0.1 / 20), 8.0) == pytest.approx(0.1)
    assert model.gain_diff_db(8.0, 8.0 * 10 ** (0.1 / 20)) == pytest.approx(0.1)
    assert model.gain_diff_db(16.0, 8.0) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("bad", [0.0, -8.0, float("nan"), float("inf"), None, "8"])
def test_gain_diff_db_rejects_garbage(bad):
    with pytest.raises(MeasurementError):
        model.gain_diff_db(bad, 8.0)
    with pytest.raises(MeasurementError):
        model.gain_diff_db(8.0, bad)


# ---- Parameters -------------------------------------------------------------------
def test_model_params_take_each_temperature():
    cold, room, hot = block(gm=90e-6, gn=11e-6), block(), block(gm=120e-6, gn=12e-6)
    hot["gn"][5] = 13e-6
    p = model.model_params((cold, room, hot), 5)
    assert (p["gm_t0"], p["gm_t27"], p["gm_t70"]) == (90e-6, 100e-6, 120e-6)
    assert (p["gn_t0"], p["gn_t27"], p["gn_t70"]) == (11e-6, 11.25e-6, 13e-6)
    assert p["rf"] == 800e3 and p["cf"] == 0.25e-12


def test_check_block_rejects_garbage():
    good = block()
    model.check_block("here", {k: v for k, v in good.items() if k != "gn"})
    for key, bad in (("gm", -1e-6), ("rf", 0.0), ("cgd", float("nan"))):
        values = {k: v for k, v in good.items() if k != "gn"}
        values[key] = bad
        with pytest.raises(MeasurementError):
            model.check_block("here", values)


# ---- Output of the model runs -----------------------------------------------------
BANKS = {"trim": {7: {}, 8: {}}, "run": {7: {}}}


def test_parse_model_output_reads_every_gain():
    text = "\n".join(["junk line", "gain 27 trim 7 = 7.9", "gain 27 trim 8 = 8.05",
                      "gain 27 run 7 = 7.95", "gain 0 trim 7 = 7.8", "gain 0 trim 8 = 8.0",
                      "gain 0 run 7 = 7.85"])
    gains = model.parse_model_output(text, BANKS, (0.0, 27.0))
    assert gains[(27.0, "trim", 8)] == 8.05
    assert gains[(0.0, "run", 7)] == 7.85


@pytest.mark.parametrize("text", [
    "gain 27 trim 7 = 7.9\ngain 27 trim 8 = 8.05",              # a gain missing
    "gain 27 trim 7 = 7.9\ngain 27 trim 8 = 8.05\ngain 27 run 7 = nan",
    "gain 27 trim 7 = 7.9\ngain 27 trim 8 = 8.05\ngain 27 run 7 = -8",
    "gain 27 trim 7 = 7.9\ngain 27 trim 8 = 8.05\ngain 27 run seven = 8",
    "gain 27 trim 7 = 7.9\ngain 27 trim 8 = 8.05\ngain 27 run 7 = 8 dB",
    ""])
def test_parse_model_output_rejects_garbage(text):
    with pytest.raises(MeasurementError):
        model.parse_model_output(text, BANKS, (27.0,))


# ---- The model itself ---------------------------------------------------------------
@pytest.mark.skipif(not HAVE_TOOLS, reason="needs openvaf and ngspice")
def test_model_known_gain(tmp_path):
    """Over-cancelled by 1.25 uS: the half-circuit equations give 8.3870 at 1 kHz."""
    p = block(gm=50e-6, a0=50.0, gn=12.5e-6)
    p["rin"] = 98e3
    flat = (p, p, p)
    banks = {"run": {8: model.model_params(flat, 8)}}
    gains = model.run_model(str(tmp_path), banks, (27.0, 70.0))
    assert gains[(27.0, "run", 8)] == pytest.approx(8.3870, rel=2e-4)
    # cancelled exactly: gain R_F / (R_in + 2k) whatever the OTA
    p = block(gm=50e-6, a0=50.0, gn=1 / 800e3 + 1 / 100e3)
    banks = {"run": {8: model.model_params((p, p, p), 8)}}
    gains = model.run_model(str(tmp_path), banks, (27.0,))
    assert gains[(27.0, "run", 8)] == pytest.approx(8.0, rel=2e-4)


@pytest.mark.skipif(not HAVE_TOOLS, reason="needs openvaf and ngspice")
def test_model_gn_follows_rs_between_points(tmp_path):
    """g_n R_S flat over temperature: g_n falls as R_S rises, and with every
    conductance at x scaling alike the cancelled gain stays R_F/R_in."""
    room = block(gn=1 / 800e3 + 1 / 100e3)
    cold, hot = dict(room), dict(room)
    cold["gn"] = {c: room["gn"][c] / model.poly_ratio(0.0) for c in model.CODES}
    hot["gn"] = {c: room["gn"][c] / model.poly_ratio(70.0) for c in model.CODES}
    banks = {"run": {8: model.model_params((cold, room, hot), 8)}}
    gains = model.run_model(str(tmp_path), banks, (0.0, 45.0, 70.0))
    # the 2 kOhm source does not drift, so the ratio moves by its share only
    for t in (0.0, 45.0, 70.0):
        r = model.poly_ratio(t)
        want = 800e3 * r / (98e3 * r + 2e3)
        assert gains[(t, "run", 8)] == pytest.approx(want, rel=3e-3)


# ---- Block points ----------------------------------------------------------------
@pytest.mark.parametrize("point", ["27:0.6", "27:0.6:x", "27:0.6:0.2", "nan:0.6:0", ""])
def test_block_main_rejects_garbled_points(tmp_path, point, monkeypatch):
    monkeypatch.setattr(model, "BlockDeck", lambda kind, workdir: None)
    with pytest.raises((MeasurementError, ValueError)):
        model.block_main("gmneg", str(tmp_path / "out.json"), [point])


def test_block_main_passes_the_virtual_ground(tmp_path, monkeypatch):
    seen = []

    class Deck:
        def __init__(self, kind, workdir):
            pass

        def point(self, temp, vdd, vx):
            seen.append((temp, vdd, vx))
            return {"gn": {}}

    monkeypatch.setattr(model, "BlockDeck", Deck)
    model.block_main("gmneg", str(tmp_path / "out.json"), ["0:0.55:0.005", "70:0.65:-0.002"])
    assert seen == [(0.0, 0.55, 0.005), (70.0, 0.65, -0.002)]
