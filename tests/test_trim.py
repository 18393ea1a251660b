# ------------------------------------------------------------------------------
# test_trim.py  Tests of the production trim choice
# ------------------------------------------------------------------------------
import math

import pytest

from blongm import trim


def table(best_code, lsb=0.015, order=1):
    """A synthetic gain-versus-code table: gain rises (order=1) or falls (-1) with code,
    crossing 8 exactly at best_code."""
    return [(c, 8.0 * (1 + order * lsb * (c - best_code))) for c in range(16)]


@pytest.mark.parametrize("order", [1, -1])
def test_picks_least_error_either_slope(order):
    code, err = trim.pick(table(6, order=order))
    assert code == 6
    assert err == pytest.approx(0.0, abs=1e-12)


def test_between_codes_picks_nearer():
    # gain 8 lies 0.3 LSB above code 9 -> code 9; 0.7 LSB -> code 10
    t = [(c, 8.0 * (1 + 0.015 * (c - 9.3))) for c in range(16)]
    assert trim.pick(t)[0] == 9
    t = [(c, 8.0 * (1 + 0.015 * (c - 9.7))) for c in range(16)]
    assert trim.pick(t)[0] == 10


def test_order_of_entries_does_not_matter():
    t = table(11)
    assert trim.pick(list(reversed(t)))[0] == 11
    assert trim.pick(dict(t))[0] == 11


def test_error_sign_and_size():
    # gain 7.6 everywhere but code 5 (8.08): error +1%, not -1% and not 2%
    t = [(c, 7.6) for c in range(16)]
    t[5] = (5, 8.08)
    code, err = trim.pick(t)
    assert code == 5 and err == pytest.approx(0.01)


@pytest.mark.parametrize("end", [0, 15])
def test_end_code_is_out_of_range(end):
    with pytest.raises(trim.TrimOutOfRange):
        trim.pick(table(end))


def test_beyond_range_is_out_of_range():
    with pytest.raises(trim.TrimOutOfRange):
        trim.pick(table(20))


@pytest.mark.parametrize("bad", [
    [],                                              # missing sweep
    table(7)[:-1],                                   # a code missing
    table(7) + [(3, 8.0)],                           # a code twice
    [(c, float("nan")) if c == 4 else (c, g) for c, g in table(7)],
    [(c, -g) for c, g in table(7)],                  # negative gains
    [(str(c), g) for c, g in table(7)],              # garbled codes
    [(c, "8.0") for c, g in table(7)],               # garbled gains
    [(c,) for c in range(16)],                       # garbled entries
    [(c + 0.5, g) for c, g in table(7)],
])
def test_garbled_sweeps_are_rejected(bad):
    with pytest.raises(trim.TrimError):
        trim.pick(bad)


def test_repeat_that_moved_is_rejected():
    assert trim.check_repeat(8.0, 8.0) == 0.0
    with pytest.raises(trim.TrimError):
        trim.check_repeat(8.0, 8.0 * 1.001)
    with pytest.raises(trim.TrimError):
        trim.check_repeat(8.0 * 1.001, 8.0)
    with pytest.raises(trim.TrimError):
        trim.check_repeat(8.0, math.inf)


def test_run_measures_each_code_and_the_first_again():
    calls = []
    gains = dict(table(9))

    def measure(code):
        calls.append(code)
        return gains[code]
    code, err, tab = trim.run(measure)
    assert code == 9 and calls == list(range(16)) + [0] and len(tab) == 16


def test_run_rejects_a_die_that_changed():
    state = {"n": 0}
    gains = dict(table(9))

    def measure(code):
        state["n"] += 1
        return gains[code] * (1.01 if state["n"] > 16 else 1.0)
    with pytest.raises(trim.TrimError):
        trim.run(measure)
