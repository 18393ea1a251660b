# ------------------------------------------------------------------------------
# envelope.py  Gain envelope of a tone and its settling
# ------------------------------------------------------------------------------
import numpy as np

from . import MeasurementError, measure


class NotSettled(MeasurementError):
    """The record ends before the gain has settled."""


# ---- Envelope ----------------------------------------------------------------
def window_span(f0):
    """Time that one envelope point spans: two one-period windows a quarter period apart."""
    return 1.25 / f0


def gain_envelope(t, y, x, f0, t_start, t_stop, slide=16):
    """Gain |y/x| at f0, demodulated over windows of one period.

    A window starts every 1/slide period from t_start. A window of whole periods
    rejects a constant offset, but a changing gain leaves a ripple at 2·f0 in it,
    so each point averages two windows a quarter period apart, whose ripples cancel.
    Returns the points' centres and gains; each point spans window_span(f0) and
    ends by t_stop."""
    if not (f0 > 0 and np.isfinite(f0)):
        raise MeasurementError(f"tone frequency {f0!r} is not positive")
    if isinstance(slide, bool) or not isinstance(slide, int) or slide < 4 or slide % 4:
        raise MeasurementError(f"slide {slide!r} is not a whole multiple of 4")
    period = 1.0 / f0
    shift = slide // 4
    count = int(np.floor((t_stop - t_start - period) * slide * f0 * (1 + 1e-9))) + 1
    if count <= shift:
        raise MeasurementError(f"no envelope point fits between {t_start:g} and {t_stop:g} s")
    starts = t_start + np.arange(count) * period / slide
    gains = np.empty(count)
    for k, start in enumerate(starts):
        source = measure.tone(t, x, f0, start, periods=1)
        if abs(source) == 0:
            raise MeasurementError(f"no tone at the source in the window at {start:g} s")
        gains[k] = abs(measure.tone(t, y, f0, start, periods=1) / source)
    centres = starts[:-shift] + window_span(f0) / 2
    return centres, (gains[:-shift] + gains[shift:]) / 2


# ---- Settling ----------------------------------------------------------------
def step_settling(centres, gains, window, t_step, final, tol=0.01, hold=None):
    """Settling of a gain envelope, whose points span `window`, after a step at t_step.

    Only points that start at or after the step count, so that the gain before
    the step cannot pull a point back into the band. The gain has settled at the
    band crossing after the last point outside tol of the final gain, interpolated
    between point centres, or at the first point's centre if none lies outside,
    so the answer is never less than half a window. Every point centred in the
    last `hold` of the record (default two windows) must lie inside the band, or
    the record ends unsettled and the measurement fails. Returns the time from
    t_step."""
    c = np.asarray(centres, dtype=float)
    g = np.asarray(gains, dtype=float)
    if c.ndim != 1 or g.shape != c.shape or c.size < 4:
        raise MeasurementError("envelope: centres and gains must be equal 1-D arrays of 4 or more")
    if not (np.all(np.isfinite(c)) and np.all(np.isfinite(g))):
        raise MeasurementError("envelope: non-finite point")
    if np.any(np.diff(c) <= 0):
        raise MeasurementError("envelope: point centres do not increase")
    if not (window > 0 and np.isfinite(window)):
        raise MeasurementError(f"window {window!r} is not positive")
    if not (final > 0 and np.isfinite(final)):
        raise MeasurementError(f"final gain {final!r} is not positive")
    if not 0 < tol < 1:
        raise MeasurementError("tol must lie in (0, 1)")
    hold = 2 * window if hold is None else hold
    after = c - window / 2 >= t_step * (1 - 1e-12)
    if np.count_nonzero(after) < 2 or not c[0] < t_step:
        raise MeasurementError(f"step at {t_step:g} s does not lie within the record")
    c, g = c[after], g[after]
    if not 0 < hold < c[-1] - c[0]:
        raise MeasurementError("hold must be positive and shorter than the record after the step")

    band = tol * final
    outside = np.nonzero(np.abs(g - final) > band)[0]
    if outside.size == 0:
        return c[0] - t_step
    last = outside[-1]
    if c[last] >= c[-1] - hold:
        raise NotSettled(f"gain {g[last]:.5g} at {c[last]:g} s lies outside "
                         f"{tol * 100:g}% of {final:.5g} within the last {hold:g} s: "
                         f"not settled by the end of the record")
    d1, d2 = g[last] - final, g[last + 1] - final
    edge = band if d1 > 0 else -band
    return c[last] + (d1 - edge) / (d1 - d2) * (c[last + 1] - c[last]) - t_step


def window_mean(centres, gains, window, t_from, t_to):
    """Mean gain of the windows, `window` long, that lie wholly within t_from..t_to."""
    c = np.asarray(centres, dtype=float)
    g = np.asarray(gains, dtype=float)
    if c.ndim != 1 or g.shape != c.shape or not np.all(np.isfinite(g)):
        raise MeasurementError("envelope: centres and gains must be equal finite 1-D arrays")
    inside = (c - window / 2 >= t_from * (1 - 1e-12)) & (c + window / 2 <= t_to * (1 + 1e-12))
    if not inside.any():
        raise MeasurementError(f"no window lies within {t_from:g}..{t_to:g} s")
    return float(np.mean(g[inside]))
