# ------------------------------------------------------------------------------
# modes.py  Mode-change benches of the whole amplifier
# ------------------------------------------------------------------------------
"""`python3 -m blongm.modes NAME` runs one bench, as blongm.bench does."""
import os
import re
import sys

import numpy as np

from . import MeasurementError, envelope, measure
from .bench import RATIO, Bench, command

# ---- Source common mode ------------------------------------------------------
CM_OFFSETS    = (0.0, 25e-3, -25e-3)
CM_NAMES      = {0.0: "cm0", 25e-3: "cmp25", -25e-3: "cmm25"}
CM_SEGMENT    = 300e-6         # each offset's hold in the transient check
CM_AGREE      = 2e-3           # operating point against the settled transient

# ---- Trim steps --------------------------------------------------------------
# A 50 kHz tone: an envelope point spans 25 us, so the shortest answer, half of
# that, lies below the 20 us limit.
F_STEP_TONE   = 50e3
EMF_STEP      = 10e-3          # peak differential EMF, about 160 mVpp out at 18 dB
T_LEAD        = 10e-6          # the tone's start, left out of the envelope
T_STEP        = 60e-6
T_AFTER       = 150e-6
STEP_EDGE     = 10e-9
STEP_TOL      = 0.01
STEP_SLIDE    = 16
TRAN_STEP     = 0.2e-6
AC_AGREE      = 0.02           # transient against AC gain before the step


def source_resistance(deck_text):
    """The source resistance of each input in a bench deck (rsp and rsn, equal)."""
    values = {}
    for line in deck_text.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower() in ("rsp", "rsn"):
            match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(k|meg)?", words[3].lower())
            if not match:
                raise MeasurementError(f"unreadable source resistor: {line.strip()}")
            scale = {"k": 1e3, "meg": 1e6, None: 1.0}[match.group(2)]
            values[words[0].lower()] = float(match.group(1)) * scale
    if set(values) != {"rsp", "rsn"}:
        raise MeasurementError("the deck lacks rsp or rsn")
    if values["rsp"] != values["rsn"] or not values["rsp"] > 0:
        raise MeasurementError(f"unequal or non-positive source resistors {values}")
    return values["rsp"]


def cm_figures(points, vdd):
    """Figures of the common-mode bench, in print order.

    points maps each offset of CM_OFFSETS to the operating point and gain there:
    {"gain", "vcm", "outp", "outn", "vf"}."""
    if set(points) != set(CM_OFFSETS):
        raise MeasurementError(f"offsets {sorted(points)} are not {sorted(CM_OFFSETS)}")
    figures, errors, rails = [], [], []
    for offset in CM_OFFSETS:
        p = points[offset]
        try:
            values = [float(p[k]) for k in ("gain", "vcm", "outp", "outn", "vf")]
        except (KeyError, TypeError, ValueError) as exc:
            raise MeasurementError(f"garbled point at {offset * 1e3:+g} mV: {p}") from exc
        if not all(np.isfinite(values)) or not p["gain"] > 0:
            raise MeasurementError(f"garbled point at {offset * 1e3:+g} mV: {p}")
        tag = CM_NAMES[offset]
        error = (p["gain"] / RATIO[18] - 1) * 100
        rail = min(p["vf"], vdd - p["vf"]) * 1e3
        figures += [(f"gain_err_{tag}_pct", error),
                    (f"out_cm_err_{tag}_mv", ((p["outp"] + p["outn"]) / 2 - p["vcm"]) * 1e3),
                    (f"vf_rail_{tag}_mv", rail)]
        errors.append(error)
        rails.append(rail)
    figures += [("gain_err_cm_worst_pct", measure.extreme(errors, "abs")[1]),
                ("vf_rail_min_mv", measure.extreme(rails, "min")[1])]
    return figures


def bench_cm():
    # The source's common mode moves by a current into each input: I beside the
    # 2 kOhm source resistor is the Thevenin EMF raised by I·R, and the deck's
    # sources stay as blongm.bench writes them.
    b = Bench("cm", extra=["icmp 0 inp dc 0", "icmn 0 inn dc 0"])
    r_source = source_resistance(open(b.deck).read())
    b.trim()
    b.at_run_point()
    b.controls(18, b.code)

    points = {}
    for offset in CM_OFFSETS:
        for side in ("p", "n"):
            b.sp.cmd(f"alter icm{side} dc={offset / r_source!r}")
        b.sp.cmd("op")
        nodes = {"vcm": "vcm", "outp": "outp", "outn": "outn", "vf": "xdut.xota.vf",
                 "xp": "xdut.xp", "xn": "xdut.xn"}
        values = b.operating_point(nodes.values())
        p = {k: float(values[n]) for k, n in nodes.items()}
        p["gain"] = b.gain_1k()
        points[offset] = p
        print(f"# source at vcm {offset * 1e3:+.0f} mV: xp/xn common mode "
              f"{((p['xp'] + p['xn']) / 2 - p['vcm']) * 1e3:+.2f} mV, vf {p['vf']:.4f} V",
              flush=True)
    b.out("vcm_mv", points[0.0]["vcm"] * 1e3)
    for name, value in cm_figures(points, b.vdd):
        b.out(name, value)

    # A failed operating point silently becomes a transient one, so each offset's
    # output common mode is checked against a transient that steps the source to it.
    check_cm_transient(b, r_source, points)


def check_cm_transient(b, r_source, points):
    """The source's common mode stepped through the offsets in one transient; each
    segment's settled output common mode must match its operating point."""
    for side in ("p", "n"):
        b.sp.cmd(f"alter icm{side} dc=0")
    wave, ends = [0.0, 0.0], []
    for k, offset in enumerate(CM_OFFSETS[1:]):
        start = 10e-6 + k * CM_SEGMENT
        wave += [start, wave[-1], start + STEP_EDGE, offset / r_source]
        ends.append(start + CM_SEGMENT)
    for side in ("p", "n"):
        b.sp.cmd(f"alter @icm{side}[pwl] = [ " + " ".join(f"{v!r}" for v in wave) + " ]")
    t = b.tran(1e-6, ends[-1])
    out_cm = (b.sp.vec("v(outp)").real + b.sp.vec("v(outn)").real) / 2 - b.sp.vec("v(vcm)").real
    np.savetxt(os.path.join(b.dir, "cm_transient.csv"), np.column_stack([t, out_cm]),
               delimiter=",", header="t_s,out_cm_err_v", comments="")
    for offset, end in zip(CM_OFFSETS[1:], ends):
        p = points[offset]
        op = (p["outp"] + p["outn"]) / 2 - p["vcm"]
        settled = float(np.interp(end, t, out_cm))
        half = float(np.interp(end - CM_SEGMENT / 2, t, out_cm))
        print(f"# source at vcm {offset * 1e3:+.0f} mV: output common mode {op * 1e3:+.2f} mV "
              f"(operating point), {settled * 1e3:+.2f} mV after {CM_SEGMENT * 1e6:.0f} us and "
              f"{half * 1e3:+.2f} mV after {CM_SEGMENT / 2 * 1e6:.0f} us (transient)", flush=True)
        if abs(settled - op) > CM_AGREE:
            raise MeasurementError(f"at vcm {offset * 1e3:+.0f} mV the operating point's output "
                                   f"common mode differs from the transient's by "
                                   f"{(settled - op) * 1e3:+.2f} mV")


# ---- Trim steps --------------------------------------------------------------
def trim_steps(code):
    """The steps of the trim bench from the trimmed code: (name, from, to) of those
    inside 0..15, and the names of those left out."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
        raise MeasurementError(f"trim code {code!r} is not 0..15")
    steps, skipped = [], []
    for name, start, end in (("step_up", code, code + 1), ("step_down", code, code - 1),
                             ("step_msb_up", 7, 8), ("step_msb_down", 8, 7)):
        if 0 <= end <= 15:
            steps.append((name, start, end))
        else:
            skipped.append(name)
    return steps, skipped


def trim_waves(start, end, vdd, t_step=T_STEP, edge=STEP_EDGE):
    """PWL points of t0..t3 for a step from code start to code end at t_step."""
    waves = {}
    for bit in range(4):
        before, after = ((start >> bit) & 1) * vdd, ((end >> bit) & 1) * vdd
        waves[f"t{bit}"] = [0.0, before, t_step, before, t_step + edge, after]
    return waves


def step_figures(results):
    """Figures of the trim bench, in print order, from (name, settling time in us)."""
    if not results:
        raise MeasurementError("no trim step was measured")
    for name, value in results:
        if not (np.isfinite(value) and value >= 0):
            raise MeasurementError(f"{name}: settling time {value!r} is not a time")
    worst = measure.extreme([value for _, value in results], "max")[1]
    return [(f"{name}_us", value) for name, value in results] + [("trim_settle_us", worst)]


def bench_trimstep():
    b = Bench("trimstep", emf_wave=f"sin(0 {EMF_STEP} {F_STEP_TONE})")
    code = b.trim()
    b.at_run_point()
    steps, skipped = trim_steps(code)
    for name in skipped:
        print(f"# {name} left out: it would leave codes 0..15 from code {code}", flush=True)

    # an unsettled step voids the run, after the other steps have been measured
    b.sp.cmd("save outp outn dm t0 t1 t2 t3")
    done, results, unsettled = {}, [], []
    for name, start, end in steps:
        if (start, end) in done:
            print(f"# {name} is the step {start} to {end} measured above", flush=True)
        else:
            try:
                done[(start, end)] = step_response(b, name, start, end) * 1e6
            except envelope.NotSettled as exc:
                print(f"# {name}: {exc}", flush=True)
                done[(start, end)] = None
        if done[(start, end)] is None:
            unsettled.append(name)
        else:
            results.append((name, done[(start, end)]))
    if unsettled:
        for name, value in results:
            b.out(f"{name}_us", value)
        raise MeasurementError(f"not settled {T_AFTER * 1e6:.0f} us after the step: "
                               + ", ".join(unsettled))
    for name, value in step_figures(results):
        b.out(name, value)


def step_response(b, name, start, end):
    """Settling time of the 18 dB gain after a step from code start to code end.

    The final gain is the AC gain at the new code, scaled by the transient's gain
    over the AC gain before the step (the tone's compression and the transient's
    error), so the record need not run until the gain stops moving."""
    ac = {}
    for c in (start, end):
        b.controls(18, c)
        b.sp.cmd(f"ac lin 1 {F_STEP_TONE} {F_STEP_TONE}")
        ac[c] = abs(b.sp.vec("v(outp)")[0] - b.sp.vec("v(outn)")[0])
    b.controls(18, start)
    for ctl, points in trim_waves(start, end, b.vdd).items():
        b.sp.cmd(f"alter @v{ctl}[pwl] = [ " + " ".join(f"{v!r}" for v in points) + " ]")
    t = b.tran(TRAN_STEP, T_STEP + T_AFTER)
    check_levels(b, t, start, end)

    y = b.sp.vec("v(outp)").real - b.sp.vec("v(outn)").real
    x = b.sp.vec("v(dm)").real
    window = envelope.window_span(F_STEP_TONE)
    centres, gains = envelope.gain_envelope(t, y, x, F_STEP_TONE, T_LEAD, t[-1],
                                            slide=STEP_SLIDE)
    np.savetxt(os.path.join(b.dir, f"{name}.csv"), np.column_stack([centres, gains]),
               delimiter=",", header="t_s,gain", comments="")
    before = envelope.window_mean(centres, gains, window, T_LEAD, T_STEP)
    scale = before / ac[start]
    if abs(scale - 1) > AC_AGREE:
        raise MeasurementError(f"{name}: transient gain {before:.5g} before the step is "
                               f"{(scale - 1) * 100:+.2f}% off the AC gain {ac[start]:.5g}")
    final = ac[end] * scale
    post = gains[centres > T_STEP]
    farthest = post[np.argmax(np.abs(post - final))]
    print(f"# {name}, code {start} to {end}: gain {before:.4f} before, {final:.4f} final "
          f"(AC {ac[start]:.4f} to {ac[end]:.4f}), farthest {farthest:.4f}, "
          f"{gains[-1]:.4f} at the end", flush=True)
    return envelope.step_settling(centres, gains, window, T_STEP, final, tol=STEP_TOL)


def check_levels(b, t, start, end):
    """t0..t3 must hold code start before the step and code end after it."""
    for when, c in ((T_STEP * 0.9, start), (t[-1], end)):
        i = min(int(np.searchsorted(t, when)), t.size - 1)
        for bit in range(4):
            level = b.sp.vec(f"v(t{bit})").real[i]
            want = ((c >> bit) & 1) * b.vdd
            if abs(level - want) > 0.05 * b.vdd:
                raise MeasurementError(f"t{bit} is {level:.3f} V at {t[i] * 1e6:.1f} us, "
                                       f"not {want:.3f} V for code {c}")


BENCHES = {"cm": bench_cm, "trimstep": bench_trimstep}


def main(argv=None):
    return command(BENCHES, sys.argv[1:] if argv is None else argv, "blongm.modes")


if __name__ == "__main__":
    sys.exit(main())
