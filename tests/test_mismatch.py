# ------------------------------------------------------------------------------
# test_mismatch.py  Tests of the mismatch group rewrite and split
# ------------------------------------------------------------------------------
import math

import pytest

from blongm import MeasurementError, mismatch

CELLS_TEXT = """* cells
.subckt ota vdd vss xp xn outp outn vcm ib
XMP1 outn xp vsp vbp sky130_fd_pr__pfet_01v8_lvt L=2 W=2300 nf=92
.ends
.subckt gmneg vdd vss xp xn vcm ib g0 g1 g2 t0 t1 t2 t3
XM0a xp xn cs0 vwell sky130_fd_pr__pfet_01v8_lvt L=1 W=140 nf=20
+ ad=1 as=1
XMT0 cs0 vtail ts0 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=16
.ends
.subckt cgmref vdd vss vcm ib_ota ib_gm
XMP0 a a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=150 nf=10
XRS1 r1 vdd vss sky130_fd_pr__res_high_po W=0.69 L=86 mult=1 m=1
.ends
.subckt rnet vdd vss inp inn xp xn outp outn vcm g0 g1 g2
XRfp1 fp1 outn vss sky130_fd_pr__res_high_po W=0.69 L=86.0 mult=1 m=1
.ends
.subckt cfb xp xn outp outn
XC1 xp outn sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 m=1
.ends
"""


# ---- Rewrite -----------------------------------------------------------------
def test_all_is_unchanged():
    assert mismatch.silence(CELLS_TEXT, "all") == CELLS_TEXT


def test_none_silences_every_cell():
    text = mismatch.silence(CELLS_TEXT, "none")
    assert text.count(".param mismatch_factor=0") == 5
    assert ".param mismatch_factor=1" not in text
    assert "XMP0 a a vdd vdd" in text


def test_group_wraps_its_instances_only():
    text = mismatch.silence(CELLS_TEXT, "pairs")
    lines = text.splitlines()
    assert "XM0a_mm xp xn cs0 vwell mm_gmneg_xm0a" in lines
    start = lines.index(".subckt mm_gmneg_xm0a xp xn cs0 vwell")
    assert lines[start + 1] == ".param mismatch_factor=1"
    assert lines[start + 2].startswith("XM0a xp xn cs0 vwell")
    assert lines[start + 3] == "+ ad=1 as=1"
    assert lines[start + 4] == ".ends mm_gmneg_xm0a"
    assert "XMT0 cs0 vtail ts0 vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=120 nf=16" in lines
    assert text.count(".param mismatch_factor=1") == 1


def test_repeated_nodes_become_one_port():
    text = mismatch.silence(CELLS_TEXT, "ref_core")
    assert ".subckt mm_cgmref_xmp0 a vdd" in text
    assert "XMP0_mm a vdd mm_cgmref_xmp0" in text


def test_unknown_group_fails():
    with pytest.raises(MeasurementError):
        mismatch.silence(CELLS_TEXT, "bogus")


def test_missing_cell_fails():
    text = CELLS_TEXT.replace(".subckt cfb", ".subckt cfx")
    with pytest.raises(MeasurementError):
        mismatch.silence(text, "none")


def test_group_that_matches_nothing_fails():
    text = CELLS_TEXT.replace("XRS1", "XRQ1")
    with pytest.raises(MeasurementError):
        mismatch.silence(text, "ref_rs")


# ---- Statistics --------------------------------------------------------------
def test_stats_known_answer():
    mean, sigma = mismatch.stats([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[1.0], [], [1.0, float("nan")], [1.0, "2"]])
def test_stats_bad_input_fails(values):
    with pytest.raises(MeasurementError):
        mismatch.stats(values)


def runs(order):
    a = {1: 1.0, 2: -1.0, 3: 1.0, 4: -1.0}
    b = {1: 3.0, 2: -3.0, 3: -3.0, 4: 3.0}
    nominal = 0.5
    groups = {"a": {k: nominal + v for k, v in a.items()},
              "b": {k: nominal + v for k, v in b.items()}}
    full = {k: nominal + a[k] + b[k] for k in a}
    names = ["a", "b"] if order else ["b", "a"]
    by_group = {"all": full, **{n: groups[n] for n in names}}
    return by_group, nominal


@pytest.mark.parametrize("order", [True, False])
def test_split_sorts_terms_and_checks_the_sum(order):
    by_group, nominal = runs(order)
    rows, rss, full_sigma, residual = mismatch.split(by_group, nominal)
    assert [r[0] for r in rows] == ["b", "a"]
    sigma_a = math.sqrt(4 / 3)
    sigma_b = 3 * sigma_a
    assert rows[0][1] == pytest.approx(sigma_b)
    assert rows[1][1] == pytest.approx(sigma_a)
    assert rss == pytest.approx(math.sqrt(10) * sigma_a)
    assert full_sigma == pytest.approx(math.sqrt(10) * sigma_a)
    assert rows[0][2] == pytest.approx(0.9)
    assert residual == pytest.approx(0.0, abs=1e-12)


def test_split_residual_shows_a_missing_term():
    by_group, nominal = runs(True)
    del by_group["b"]
    _, _, _, residual = mismatch.split(by_group, nominal)
    assert residual == pytest.approx(3.0)


def test_split_without_the_full_run_fails():
    by_group, nominal = runs(True)
    del by_group["all"]
    with pytest.raises(MeasurementError):
        mismatch.split(by_group, nominal)


# ---- Reading runs ------------------------------------------------------------
def test_read_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gain_18db = 8.02\ngain_err_untrimmed_pct = -1.25\n")
    assert mismatch.read_figure(str(log), "gain_err_untrimmed_pct") == -1.25


@pytest.mark.parametrize("text", ["", "gain_err_untrimmed_pct = x1\n",
                                  "gain_err_untrimmed_pct = 1\ngain_err_untrimmed_pct = 2\n",
                                  "gain_err_untrimmed_pct = nan\n"])
def test_read_figure_bad_log_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(MeasurementError):
        mismatch.read_figure(str(log), "gain_err_untrimmed_pct")


def test_read_figure_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        mismatch.read_figure(str(tmp_path / "none.log"), "gain_err_untrimmed_pct")


def test_read_samples(tmp_path):
    for k, v in ((1, 0.5), (2, -0.25)):
        d = tmp_path / "spec" / "mm_all" / f"tt_sample_{k}"
        d.mkdir(parents=True)
        (d / "command.log").write_text(f"gain_err_untrimmed_pct = {v}\n")
    assert mismatch.read_samples(str(tmp_path), "mm_all") == {1: 0.5, 2: -0.25}
    with pytest.raises(MeasurementError):
        mismatch.read_samples(str(tmp_path), "mm_pairs")
