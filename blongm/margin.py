# ------------------------------------------------------------------------------
# margin.py  Loop gain and Nyquist-aware phase margin
# ------------------------------------------------------------------------------
import numpy as np

from . import MeasurementError


# ---- Loop gain ---------------------------------------------------------------
def double_injection(va1, vb1, ip2, iinj=1.0):
    """Loop gain from two injections at one break point (Middlebrook's method).

    The loop is cut at a node between its driving side a and its load side b by
    a probe: a series voltage source from a to b and a current source into b.
    Run 1, voltage injection (series source AC 1, current source 0): va1 = v(a),
    vb1 = v(b). Run 2, current injection (series source 0, current source iinj
    into b): ip2 = current through the series source from a to b.
    T_v = -v(a)/v(b); T_i = i_a/i_b with i_a = -ip2 (into the driving side) and
    i_b = ip2 + iinj (into the load side); T = (T_v·T_i - 1)/(T_v + T_i + 2).
    R. D. Middlebrook, "Measurement of loop gain in feedback systems", Int. J.
    Electronics, 1975. Returns L with 1 + L = 0 at the closed loop's poles.
    """
    va1, vb1, ip2 = (np.asarray(a, dtype=complex) for a in (va1, vb1, ip2))
    if not (va1.shape == vb1.shape == ip2.shape) or va1.ndim != 1:
        raise MeasurementError("double injection: the probe vectors must be equal 1-D arrays")
    if not all(np.all(np.isfinite(a)) for a in (va1, vb1, ip2)):
        raise MeasurementError("double injection: non-finite probe value")
    if np.any(vb1 == 0) or np.any(ip2 + iinj == 0):
        raise MeasurementError("double injection: a probe reading of zero")
    tv = -va1 / vb1
    ti = -ip2 / (ip2 + iinj)
    den = tv + ti + 2.0
    if np.any(den == 0):
        raise MeasurementError("double injection: degenerate readings")
    return (tv * ti - 1.0) / den


# ---- Phase margin ------------------------------------------------------------
def _check(freq, loop):
    f = np.asarray(freq, dtype=float)
    l = np.asarray(loop, dtype=complex)
    if f.ndim != 1 or l.shape != f.shape or f.size < 8:
        raise MeasurementError("margin: need equal 1-D frequency and loop-gain arrays (8+ points)")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(l))) or f[0] <= 0 \
            or np.any(np.diff(f) <= 0):
        raise MeasurementError("margin: garbled frequency or loop gain")
    if np.any(1.0 + l == 0):
        raise MeasurementError("margin: the loop gain passes through -1")
    return f, l


def encirclements(freq, loop):
    """Counter-clockwise encirclements of -1 over w = -inf..inf, from w = f[0]..f[-1].

    The sweep must start low enough that L is nearly real and end where |L| < 1.
    """
    f, l = _check(freq, loop)
    if abs(l[-1]) >= 0.5:
        raise MeasurementError("margin: the sweep ends before |L| falls well below 1")
    if abs(l[0].imag) > 0.05 * abs(l[0]):
        raise MeasurementError("margin: the sweep starts where L is not yet real (start lower)")
    arg = np.unwrap(np.angle(1.0 + l))
    turns = (arg[-1] - arg[0]) / np.pi
    n = int(round(turns))
    if abs(turns - n) > 0.1:
        raise MeasurementError(f"margin: encirclement count {turns:.2f} is not whole")
    return n


def phase_margin(freq, loop, rhp_poles=None):
    """Nyquist-aware phase margin in degrees.

    L follows 1 + L = 0 at the closed loop's poles, so a plain negative-feedback
    loop has L(0) > 0. Near the trimmed code the OTA's input node has a net
    conductance at or below zero, which gives the loop one right-half-plane pole
    and L(0) < -1 while it holds, and a Bode reading then means nothing
    (review R8). With P such poles the closed loop is stable when L(jw) encircles
    -1 P times counter-clockwise (a change of P·pi in arg(1 + L) over
    w = 0..inf). The margin is the least angle along the unit circle from a
    crossing |L| = 1 to -1, negative when the count is wrong.

    rhp_poles: open-loop right-half-plane poles. None infers it for blongm's
    main loop: one when L(0) < 0 (the input node's net conductance is negative),
    else none. Returns a dict: pm_deg, f_c (Hz of the worst crossing), n_ccw,
    rhp_poles, stable.
    """
    f, l = _check(freq, loop)
    p = (1 if l[0].real < 0 else 0) if rhp_poles is None else int(rhp_poles)
    n = encirclements(f, l)
    mag = np.abs(l)
    cross = np.nonzero(np.diff(np.sign(mag - 1.0)) != 0)[0]
    stable = n == p
    if cross.size == 0:
        if stable and p == 0:
            return {"pm_deg": 180.0, "f_c": float("nan"), "n_ccw": n, "rhp_poles": p,
                    "stable": True}
        # |L| < 1 everywhere with the wrong count: the loop latches (L(0) in (-1, 0))
        return {"pm_deg": -180.0, "f_c": float("nan"), "n_ccw": n, "rhp_poles": p,
                "stable": False}
    worst = None
    for i in cross:
        lm1, lm2 = np.log(mag[i]), np.log(mag[i + 1])
        x = (0.0 - lm1) / (lm2 - lm1)
        fc = float(np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))))
        ph = np.angle(l[i]) + x * np.angle(l[i + 1] / l[i])
        ph = (ph + np.pi) % (2 * np.pi) - np.pi            # wrap to [-pi, pi)
        margin = 180.0 - abs(np.degrees(ph))
        if worst is None or margin < worst[0]:
            worst = (margin, fc)
    pm = worst[0] if stable else -worst[0]
    return {"pm_deg": float(pm), "f_c": worst[1], "n_ccw": n, "rhp_poles": p,
            "stable": bool(stable)}


def rhp_poles_opened(chain, base=0):
    """Right-half-plane poles of the circuit with a loop opened, from the loops read
    with it opened (nested return differences).

    chain: (freq, loop) of each other loop of the block in turn, each read with the
    loop and the ones before it in the chain opened, and base: the count of the
    circuit with all of them opened. Each 1 + L_k is the ratio of the determinants
    before and after loop k opens, so the count is base - sum(N_ccw(1 + L_k)).
    """
    if isinstance(base, bool) or not isinstance(base, int) or base < 0:
        raise MeasurementError(f"margin: base count {base!r} is not a count")
    turns = 0
    for entry in chain:
        try:
            freq, loop = entry
        except (TypeError, ValueError) as exc:
            raise MeasurementError(f"margin: garbled chain entry {entry!r:.60}") from exc
        turns += encirclements(freq, loop)
    count = base - turns
    if count < 0:
        raise MeasurementError(f"margin: the nested loops give {count} right-half-plane "
                               "poles, which no circuit has")
    return count
