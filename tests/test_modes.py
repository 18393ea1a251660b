# ------------------------------------------------------------------------------
# test_modes.py  Tests of the mode-change benches' measurements
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from blongm import MeasurementError, envelope, modes

F0     = 25e3
PERIOD = 1 / F0
SPAN   = envelope.window_span(F0)
T_STEP = 60e-6


def stepped_tone(before=7.85, final=8.0, jump=0.05, tau=50e-6, stop=660e-6, n=26401):
    """Source and output of a gain that steps at T_STEP to final·(1 + jump) and
    then settles exponentially to final with time constant tau."""
    t = np.linspace(0, stop, n)
    x = 0.01 * np.sin(2 * np.pi * F0 * t)
    gain = np.where(t < T_STEP, before,
                    final * (1 + jump * np.exp(-np.clip(t - T_STEP, 0, None) / tau)))
    return t, gain * x + 0.3, x


def settling(t, y, x, final=8.0, **kw):
    centres, gains = envelope.gain_envelope(t, y, x, F0, 10e-6, t[-1])
    return envelope.step_settling(centres, gains, SPAN, T_STEP, final, **kw)


# ---- Envelope ----------------------------------------------------------------
def test_envelope_constant_gain_known_answer():
    t, y, x = stepped_tone(before=8.0, jump=0.0)
    centres, gains = envelope.gain_envelope(t, y, x, F0, 10e-6, t[-1])
    assert gains == pytest.approx(8.0, rel=1e-4)
    assert centres[0] == pytest.approx(10e-6 + 1.25 * PERIOD / 2)
    assert centres[1] - centres[0] == pytest.approx(PERIOD / 16)
    assert centres[-1] + 1.25 * PERIOD / 2 <= t[-1] * (1 + 1e-9)


def test_envelope_follows_a_factor_of_two():
    t, y, x = stepped_tone(before=4.0, final=8.0, jump=0.0)
    centres, gains = envelope.gain_envelope(t, y, x, F0, 10e-6, t[-1])
    assert envelope.window_mean(centres, gains, SPAN, 10e-6, T_STEP) == pytest.approx(4.0, rel=1e-4)
    assert envelope.window_mean(centres, gains, SPAN, 100e-6, t[-1]) == pytest.approx(8.0, rel=1e-4)


@pytest.mark.parametrize("bad", ["nan", "short", "backwards", "no_source", "no_period",
                                 "frequency", "slide"])
def test_envelope_rejects_garbled(bad):
    t, y, x = stepped_tone()
    f0, stop, slide = F0, t[-1], 16
    if bad == "nan":
        y[500] = np.nan
    if bad == "short":
        t, y, x = t[:3], y[:3], x[:3]
    if bad == "backwards":
        t = t[::-1].copy()
    if bad == "no_source":
        x = np.zeros_like(x)
    if bad == "no_period":
        stop = 10e-6 + 0.5 * PERIOD
    if bad == "frequency":
        f0 = -F0
    if bad == "slide":
        slide = 6
    with pytest.raises(MeasurementError):
        envelope.gain_envelope(t, y, x, f0, 10e-6, stop, slide=slide)


# ---- Settling ----------------------------------------------------------------
@pytest.mark.parametrize("jump", [0.05, -0.05])
def test_settling_known_answer(jump):
    # 5% settling with tau = 50 us enters 1% at 50 us · ln 5 = 80.5 us; an envelope
    # point stands for its centre, so the answer lies within a few us of it
    t, y, x = stepped_tone(jump=jump)
    assert settling(t, y, x) == pytest.approx(50e-6 * math.log(5), abs=3e-6)


def test_settling_catches_a_factor_of_two():
    t, y, x = stepped_tone(tau=25e-6)
    fast = settling(t, y, x)
    t, y, x = stepped_tone(tau=50e-6)
    assert settling(t, y, x) / fast == pytest.approx(2.0, rel=0.1)


def test_settling_of_a_clean_step_is_half_a_window():
    t, y, x = stepped_tone(before=7.85, jump=0.0)
    assert settling(t, y, x) == pytest.approx(SPAN / 2)


def test_bench_resolves_the_limit():
    # the shortest answer of the trim bench, half an envelope point, lies below 20 us
    assert envelope.window_span(modes.F_STEP_TONE) / 2 < 20e-6


def test_settling_not_credited_by_the_gain_before_the_step():
    # 1.9% below before the step and 5% above after it: a window across the step
    # averages into the band, but the overshoot lasts 16 us and the answer may not be less
    t, y, x = stepped_tone(before=7.85, jump=0.05, tau=10e-6)
    assert settling(t, y, x) >= 10e-6 * math.log(5)


def test_settling_never_settled_fails():
    # 20% with tau = 300 us is still 3.3% off 540 us after the step
    t, y, x = stepped_tone(jump=0.2, tau=300e-6)
    with pytest.raises(envelope.NotSettled):
        settling(t, y, x)


def test_settling_against_a_wrong_final_fails():
    t, y, x = stepped_tone()
    with pytest.raises(envelope.NotSettled):
        settling(t, y, x, final=8.2)


@pytest.mark.parametrize("bad", ["nan", "short", "unequal", "order", "step", "final",
                                 "tol", "hold", "window"])
def test_settling_rejects_garbled(bad):
    centres = np.linspace(30e-6, 640e-6, 200)
    gains = np.full_like(centres, 8.0)
    kw = dict(window=SPAN, t_step=T_STEP, final=8.0, tol=0.01, hold=None)
    if bad == "nan":
        gains[50] = np.nan
    if bad == "short":
        centres, gains = centres[:3], gains[:3]
    if bad == "unequal":
        gains = gains[:-1]
    if bad == "order":
        centres = centres[::-1].copy()
    if bad == "step":
        kw["t_step"] = 700e-6
    if bad == "final":
        kw["final"] = 0.0
    if bad == "tol":
        kw["tol"] = 1.5
    if bad == "hold":
        kw["hold"] = 1.0
    if bad == "window":
        kw["window"] = float("nan")
    with pytest.raises(MeasurementError):
        envelope.step_settling(centres, gains, **kw)


def test_window_mean_needs_a_whole_window():
    centres = np.linspace(30e-6, 640e-6, 200)
    with pytest.raises(MeasurementError):
        envelope.window_mean(centres, np.full_like(centres, 8.0), SPAN, 10e-6, 40e-6)


# ---- Trim steps --------------------------------------------------------------
def test_trim_steps_from_mid_code():
    steps, skipped = modes.trim_steps(9)
    assert steps == [("step_up", 9, 10), ("step_down", 9, 8),
                     ("step_msb_up", 7, 8), ("step_msb_down", 8, 7)]
    assert skipped == []


@pytest.mark.parametrize("code, left_out", [(0, "step_down"), (15, "step_up")])
def test_trim_steps_leave_out_the_ends(code, left_out):
    steps, skipped = modes.trim_steps(code)
    assert skipped == [left_out]
    assert all(0 <= end <= 15 for _, _, end in steps) and len(steps) == 3


@pytest.mark.parametrize("code", [-1, 16, 7.0, True, None, "7"])
def test_trim_steps_reject_garbled_code(code):
    with pytest.raises(MeasurementError):
        modes.trim_steps(code)


def test_trim_waves_step_only_the_changed_bits():
    waves = modes.trim_waves(7, 8, 0.55, t_step=60e-6, edge=10e-9)
    assert waves["t0"] == [0.0, 0.55, 60e-6, 0.55, 60e-6 + 10e-9, 0.0]
    assert waves["t3"] == [0.0, 0.0, 60e-6, 0.0, 60e-6 + 10e-9, 0.55]
    assert [waves[f"t{bit}"][-1] for bit in range(4)] == [0.0, 0.0, 0.0, 0.55]


@pytest.mark.parametrize("order", [1, -1])
def test_step_figures_worst_in_both_orders(order):
    results = [("step_up", 12.0), ("step_down", 250.0), ("step_msb_up", 3.0)][::order]
    figures = dict(modes.step_figures(results))
    assert figures["trim_settle_us"] == 250.0
    assert figures["step_down_us"] == 250.0


@pytest.mark.parametrize("results", [[], [("step_up", float("nan"))], [("step_up", -1.0)]])
def test_step_figures_reject_garbled(results):
    with pytest.raises(MeasurementError):
        modes.step_figures(results)


# ---- Source common mode ------------------------------------------------------
DECK = "vdiff dm 0 dc 0 ac 1\nrsp sp inp 2k\nrsn sn inn 2k\nclp outp 0 2p\n"


def test_source_resistance_known_answer():
    assert modes.source_resistance(DECK) == 2000.0
    assert modes.source_resistance(DECK.replace("2k", "1.5e3")) == 1500.0


@pytest.mark.parametrize("deck", [DECK.replace("rsn sn inn 2k\n", ""),
                                  DECK.replace("rsn sn inn 2k", "rsn sn inn 3k"),
                                  DECK.replace("rsp sp inp 2k", "rsp sp inp {rs}"), ""])
def test_source_resistance_rejects_garbled(deck):
    with pytest.raises(MeasurementError):
        modes.source_resistance(deck)


def cm_point(gain=8.0, vcm=0.286, out_cm_mv=0.0, vf=0.3):
    return {"gain": gain, "vcm": vcm, "outp": vcm + out_cm_mv * 1e-3 + 0.01,
            "outn": vcm + out_cm_mv * 1e-3 - 0.01, "vf": vf}


def test_cm_figures_known_answer():
    points = {0.0: cm_point(),
              25e-3: cm_point(gain=7.6, out_cm_mv=-4.0, vf=0.2),
              -25e-3: cm_point(gain=8.08, out_cm_mv=112.8, vf=0.546)}
    figures = dict(modes.cm_figures(points, 0.55))
    assert figures["gain_err_cmp25_pct"] == pytest.approx(-5.0)
    assert figures["gain_err_cmm25_pct"] == pytest.approx(1.0)
    assert figures["out_cm_err_cmp25_mv"] == pytest.approx(-4.0)
    assert figures["out_cm_err_cmm25_mv"] == pytest.approx(112.8)
    assert figures["vf_rail_cmp25_mv"] == pytest.approx(200.0)
    assert figures["vf_rail_cmm25_mv"] == pytest.approx(4.0)
    assert figures["gain_err_cm_worst_pct"] == pytest.approx(-5.0)
    assert figures["vf_rail_min_mv"] == pytest.approx(4.0)


@pytest.mark.parametrize("worse", [25e-3, -25e-3])
def test_cm_figures_worst_in_both_orders(worse):
    other = -worse
    points = {0.0: cm_point(gain=8.02, vf=0.25),
              worse: cm_point(gain=8.4, vf=0.03),
              other: cm_point(gain=7.8, vf=0.45)}
    figures = dict(modes.cm_figures(points, 0.5))
    assert figures["gain_err_cm_worst_pct"] == pytest.approx(5.0)
    assert figures["vf_rail_min_mv"] == pytest.approx(30.0)


@pytest.mark.parametrize("bad", ["missing", "nan", "gain"])
def test_cm_figures_reject_garbled(bad):
    points = {0.0: cm_point(), 25e-3: cm_point(), -25e-3: cm_point()}
    if bad == "missing":
        del points[-25e-3]
    if bad == "nan":
        points[25e-3]["vf"] = float("nan")
    if bad == "gain":
        points[0.0]["gain"] = 0.0
    with pytest.raises(MeasurementError):
        modes.cm_figures(points, 0.6)


# ---- Command -----------------------------------------------------------------
@pytest.mark.parametrize("argv", [[], ["nokit"], ["cm", "trimstep"]])
def test_command_rejects_unknown_bench(argv):
    assert modes.main(argv) == 2


@pytest.mark.parametrize("name", ["cm", "trimstep"])
def test_command_outside_signoff_fails(name, monkeypatch, tmp_path):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert modes.main([name]) == 1
