# ------------------------------------------------------------------------------
# curves.py  Datasheet curves of the whole amplifier
# ------------------------------------------------------------------------------
import csv
import math
import os
import sys

import numpy as np

from . import MeasurementError, measure
from .bench import F_TONE, RATIO, SETTINGS, STARTUP_RAMP, Bench, command, startup_settling

F_LOW, F_HIGH     = 100.0, 10e6          # gain against frequency
NOISE_LOW         = 100.0                # noise density
NOISE_HIGH        = 1e6
NOISE_SPOTS       = (1e3, 10e3, 100e3)
TEMPS             = tuple(range(0, 71, 10))
AMPLITUDES_MVPP   = (50, 100, 150, 200, 300, 400, 500, 600)
THD_SPOT_MVPP     = 300
STARTUP_NETS      = ("vcm", "xdut.ib_ota", "xdut.xota.vf", "xdut.xgm.vwell")


# ---- CSV files ---------------------------------------------------------------
def write_csv(path, columns):
    """Write equal-length numeric columns, given as {name: values}, with a header row."""
    names = list(columns)
    data = [np.asarray(columns[n], dtype=float) for n in names]
    if not names or any(d.ndim != 1 or d.size != data[0].size for d in data) \
            or data[0].size == 0:
        raise MeasurementError(f"{path}: columns must be equal, non-empty 1-D arrays")
    if not all(np.all(np.isfinite(d)) for d in data):
        raise MeasurementError(f"{path}: a value to write is not finite")
    with open(path, "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(names)
        for row in zip(*data):
            out.writerow([f"{v:.9g}" for v in row])


def read_csv(path, names, rows=2):
    """Columns `names` of a CSV as float arrays; fails on a missing file, a missing
    column, a short or non-numeric row, a non-finite value, or fewer than `rows` rows."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path, newline="") as fh:
        lines = list(csv.reader(fh))
    if not lines:
        raise MeasurementError(f"{path}: empty file")
    header = [h.strip() for h in lines[0]]
    missing = [n for n in names if n not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    body = [r for r in lines[1:] if r]
    if len(body) < rows:
        raise MeasurementError(f"{path}: {len(body)} rows, {rows} or more needed")
    values = []
    for k, row in enumerate(body, start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path} line {k}: {len(row)} fields, "
                                   f"{len(header)} in the header")
        try:
            numbers = [float(x) for x in row]
        except ValueError as exc:
            raise MeasurementError(f"{path} line {k}: {exc}") from exc
        if not all(math.isfinite(x) for x in numbers):
            raise MeasurementError(f"{path} line {k}: a value is not finite")
        values.append(numbers)
    table = np.array(values)
    return {n: table[:, header.index(n)] for n in names}


# ---- Measurements ------------------------------------------------------------
def gain_error_pct(gain, setting):
    """Gain error in percent of the setting's ideal ratio (0, 6, 12 or 18 dB)."""
    if setting not in RATIO:
        raise MeasurementError(f"no gain setting {setting!r}")
    gain = float(gain)
    if not (math.isfinite(gain) and gain > 0):
        raise MeasurementError(f"gain {gain!r} is not a finite positive number")
    return (gain / RATIO[setting] - 1.0) * 100.0


def density_at(freq, density, f0):
    """Noise density at f0, interpolated on log-log axes between the sweep's points."""
    f = np.asarray(freq, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or d.shape != f.shape or f.size < 2:
        raise MeasurementError("density: need equal 1-D frequency and density arrays")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))) or np.any(d <= 0) \
            or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise MeasurementError("density: garbled frequency or density")
    if not f[0] <= f0 <= f[-1]:
        raise MeasurementError(f"density: {f0:g} Hz lies outside the sweep "
                               f"{f[0]:g}..{f[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(f0), np.log(f), np.log(d))))


def span(values):
    """(least, greatest) of several finite figures."""
    return measure.extreme(values, "min")[1], measure.extreme(values, "max")[1]


# ---- Benches -----------------------------------------------------------------
def trimmed(name, **options):
    b = Bench(name, **options)
    b.trim()
    b.at_run_point()
    return b


def bench_gain_freq():
    b = trimmed("gain_freq")
    columns = {}
    for setting in SETTINGS:
        b.controls(setting, b.code)
        b.sp.cmd(f"ac dec 40 {F_LOW:g} {F_HIGH:g}")
        f = b.sp.vec("frequency").real
        h = b.sp.vec("v(outp)") - b.sp.vec("v(outn)")
        columns.setdefault("freq_hz", f)
        if f.size != columns["freq_hz"].size:
            raise MeasurementError("the sweeps of the settings differ in length")
        columns[f"gain_{setting}db_db"] = 20 * np.log10(np.abs(h))
        b.out(f"gain_{setting}db_db", 20 * np.log10(abs(h[0])))
        b.out(f"bw_{setting}db_khz", measure.bandwidth(f, h) / 1e3)
    write_csv(os.path.join(b.dir, "gain_freq.csv"), columns)


def bench_gain_temp():
    b = trimmed("gain_temp")
    errors = []
    for temp in TEMPS:
        b.sp.temp(float(temp))
        b.supply(b.vdd)
        b.controls(18, b.code)
        errors.append(gain_error_pct(b.gain_1k(), 18))
        print(f"# {temp} C: gain error {errors[-1]:+.3f}%", flush=True)
    write_csv(os.path.join(b.dir, "gain_temp.csv"),
              {"temp_c": TEMPS, "gain_err_pct": errors})
    least, greatest = span(errors)
    b.out("gain_err_min_pct", least)
    b.out("gain_err_max_pct", greatest)


def bench_thd_amp():
    b = trimmed("thd_amp", emf_wave=f"sin(0 0 {F_TONE:g})")
    out_vpp, thd = [], []
    for vpp in AMPLITUDES_MVPP:
        emf = vpp * 1e-3 / 2 / RATIO[18]
        b.sp.cmd(f"alter @vdiff[sin] = [ 0 {emf!r} {F_TONE:g} ]")
        t = b.tran(0.25e-6, 400e-6)
        y = b.sp.vec("v(outp)") - b.sp.vec("v(outn)")
        out_vpp.append(2 * measure.harmonics(t, y, F_TONE, 200e-6, periods=2)[0])
        thd.append(measure.thd_db(t, y, F_TONE, 200e-6, periods=2))
        print(f"# {vpp} mVpp asked: {out_vpp[-1] * 1e3:.1f} mVpp out, "
              f"THD {thd[-1]:.2f} dB", flush=True)
    write_csv(os.path.join(b.dir, "thd_amp.csv"),
              {"target_vpp": np.array(AMPLITUDES_MVPP) * 1e-3, "out_vpp": out_vpp,
               "thd_db": thd})
    b.out(f"thd_{THD_SPOT_MVPP}mvpp_db", thd[AMPLITUDES_MVPP.index(THD_SPOT_MVPP)])
    b.out("thd_max_db", measure.extreme(thd, "max")[1])


def bench_noise_density():
    b = trimmed("noise_density", solver="sparse")
    b.sp.cmd(f"noise v(outp,outn) vdiff dec 20 {NOISE_LOW:g} {NOISE_HIGH:g}")
    b.sp.setplot_with("inoise_spectrum")
    f = b.sp.vec("frequency").real
    density = np.abs(b.sp.vec("inoise_spectrum"))
    write_csv(os.path.join(b.dir, "noise_density.csv"),
              {"freq_hz": f, "vn_nv_rthz": density * 1e9})
    for spot in NOISE_SPOTS:
        b.out(f"vn_{spot / 1e3:g}khz_nv", density_at(f, density, spot) * 1e9)


def bench_startup():
    ramp = f"pwl(0 0 {STARTUP_RAMP:g} {run_supply()})"
    b = trimmed("startup", vdd_wave=ramp)

    # the setting that settles last, as blongm.bench startup judges it
    runs = startup_settling(b)
    k = measure.extreme([r[2] for r in runs], "max")[0]
    setting, node, ts, t, nets = runs[k]
    vdd = float(run_supply()) * np.clip(t / STARTUP_RAMP, 0.0, 1.0)     # the ramp source
    traces = {"time_s": t, "vdd": vdd, "output_cm": nets["output_cm"]}
    traces.update({net: nets[net] for net in STARTUP_NETS})
    write_csv(os.path.join(b.dir, "startup.csv"), traces)
    b.out("settle_worst_setting_db", setting)
    b.out("settle_us", ts * 1e6)
    b.out("output_cm_mv", traces["output_cm"][-1] * 1e3)


def run_supply():
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise MeasurementError("SIGNOFF_VDD must be set")
    return vdd


BENCHES = {"gain_freq": bench_gain_freq, "gain_temp": bench_gain_temp,
           "thd_amp": bench_thd_amp, "noise_density": bench_noise_density,
           "startup": bench_startup}


def main(argv=None):
    return command(BENCHES, sys.argv[1:] if argv is None else argv, "blongm.curves")


if __name__ == "__main__":
    sys.exit(main())
