# ------------------------------------------------------------------------------
# trim.py  Production trim of the negative transconductor
# ------------------------------------------------------------------------------
import math

from . import MeasurementError

CODES       = tuple(range(16))
TARGET_18DB = 8.0
REPEAT_TOL  = 1e-4         # relative change of the repeated first code's gain


class TrimError(MeasurementError):
    """The sweep is missing, garbled, or moved while it ran."""


class TrimOutOfRange(TrimError):
    """The least error lies at an end code: the trim cannot reach the target."""


def gain_error(gain, target=TARGET_18DB):
    """Gain error as a fraction: gain/target - 1."""
    return gain / target - 1.0


def _check_gain(code, gain):
    if isinstance(gain, bool) or not isinstance(gain, (int, float)):
        raise TrimError(f"code {code}: gain {gain!r} is not a number")
    if not math.isfinite(gain) or gain <= 0:
        raise TrimError(f"code {code}: gain {gain!r} is not a finite positive number")


# ---- Code choice -------------------------------------------------------------
def pick(sweep, target=TARGET_18DB):
    """Choose the trim code of least |gain/target - 1| from a sweep.

    sweep: (code, gain) pairs or a {code: gain} mapping, holding each code 0..15
    exactly once, in any order, each gain taken from the source EMF to
    outp - outn at 1 kHz, 18 dB, 27 C and 0.6 V. Returns (code, error), error
    as a fraction.
    One code serves every setting, since the trim scales every cell. A least
    error at code 0 or 15 means the spread lies outside the trim's range and
    raises TrimOutOfRange (review R3).
    """
    pairs = list(sweep.items()) if isinstance(sweep, dict) else list(sweep)
    table = {}
    for item in pairs:
        try:
            code, gain = item
        except (TypeError, ValueError) as exc:
            raise TrimError(f"garbled sweep entry {item!r}") from exc
        if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
            raise TrimError(f"garbled code {code!r}")
        if code in table:
            raise TrimError(f"code {code} measured twice")
        _check_gain(code, gain)
        table[code] = float(gain)
    missing = [c for c in CODES if c not in table]
    if missing:
        raise TrimError(f"sweep misses codes {missing}")
    errors = {c: abs(gain_error(g, target)) for c, g in table.items()}
    best = min(CODES, key=lambda c: (errors[c], c))
    if best in (CODES[0], CODES[-1]):
        raise TrimOutOfRange(f"least error at end code {best}: trim out of range")
    return best, gain_error(table[best], target)


def check_repeat(first_gain, repeat_gain, tol=REPEAT_TOL):
    """Reject a sweep whose first code, measured again at the end, moved.

    A moved gain means the sweep did not see one die (review R9).
    """
    _check_gain("first", first_gain)
    _check_gain("repeat", repeat_gain)
    moved = abs(repeat_gain / first_gain - 1.0)
    if moved > tol:
        raise TrimError(f"first code's gain moved by {moved:.2e} during the sweep")
    return moved


# ---- Sweep -------------------------------------------------------------------
def run(measure, codes=CODES, target=TARGET_18DB):
    """Sweep with measure(code) -> gain, repeat the first code, and pick.

    Returns (code, error, table). measure is called len(codes) + 1 times.
    """
    table = [(c, measure(c)) for c in codes]
    check_repeat(table[0][1], measure(codes[0]))
    code, err = pick(table, target)
    return code, err, dict(table)
