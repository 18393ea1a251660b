# ------------------------------------------------------------------------------
# test_bench_files.py  A command bench writes only inside its run folder
# ------------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from blongm import MeasurementError
from blongm.bench import at_frequency

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# A stand-in for the amplifier with the top's ports: 18 dB gain set by the trim code
# (least error at code 7), one pole at 127 kHz and a virtual ground 1 mV above vcm.
TOY_TOP = """* stand-in for blongm
.subckt blongm vdd vss inp inn outp outn vcm g0 g1 g2 t0 t1 t2 t3
rsup vdd vss 1meg
bcm vcm 0 v = v(vdd) / 2
bcode code 0 v = (v(t0) + 2 * v(t1) + 4 * v(t2) + 8 * v(t3)) / v(vdd)
bamp d 0 v = 8 * (1 + 0.015 * (v(code) - 7.3)) * (v(inp) - v(inn))
rpole d e 1k
cpole e 0 1.25319n
eop outp vcm e 0 0.5
eon outn vcm e 0 -0.5
bxp xp 0 v = v(vcm) + 1m
bxn xn 0 v = v(vcm) + 1m
.ends
"""

# Runs `python3 -m blongm.bench NAME` and lists every path that Python opened for
# writing, made, moved or removed (audit events), for the writes that the
# snapshot of the watched folders cannot see.
RUNNER = r"""
import json, os, runpy, sys
WRITE = os.O_WRONLY | os.O_RDWR | os.O_CREAT | os.O_APPEND | os.O_TRUNC
CHANGE = ("os.mkdir", "os.remove", "os.rmdir", "os.rename", "os.symlink", "os.link",
          "os.truncate", "os.chmod", "os.utime", "shutil.rmtree")
touched = []
def hook(event, args):
    if event == "open" and not isinstance(args[0], int) and args[2] & WRITE:
        touched.append(os.fsdecode(args[0]))
    elif event in CHANGE:
        touched.extend(os.fsdecode(a) for a in args[:2]
                       if isinstance(a, (str, bytes, os.PathLike)))
sys.addaudithook(hook)
sys.argv = ["blongm.bench", sys.argv[1]]
try:
    runpy.run_module("blongm.bench", run_name="__main__", alter_sys=True)
    status = 0
except SystemExit as exc:
    status = exc.code
print("TOUCHED " + json.dumps([os.path.abspath(p) for p in touched]), flush=True)
sys.exit(status)
"""


def snapshot(top, skip):
    """Every file and folder under top but skip: path -> (size, mtime, bytes)."""
    seen = {}
    for folder, dirs, files in os.walk(top):
        dirs[:] = [d for d in dirs if os.path.join(folder, d) != skip]
        for name in dirs + files:
            path = os.path.join(folder, name)
            st = os.lstat(path)
            data = open(path, "rb").read() if os.path.isfile(path) else b""
            seen[path] = (st.st_size, st.st_mtime_ns, data)
    return seen


def figures(text):
    out = {}
    for line in text.splitlines():
        name, eq, value = line.partition(" = ")
        if eq and not name.startswith("#"):
            out[name.strip()] = float(value)
    return out


def test_ac_bench_writes_only_in_its_run_folder(tmp_path):
    """The ac bench, the trim with it, in a copy of the product code: nothing but the
    run folder may change in the copy, HOME or TMPDIR, and Python may write nowhere else."""
    names = ("repo", "home", "tmp", "run", "given")
    repo, home, tmp, run, given = (tmp_path / n for n in names)
    shutil.copytree(os.path.join(ROOT, "blongm"), repo / "blongm",
                    ignore=shutil.ignore_patterns("__pycache__"))
    (repo / "netlist").mkdir()
    (repo / "netlist" / "blongm.spice").write_text(TOY_TOP)
    for folder in (home, tmp, run, given):
        folder.mkdir()
    (given / "header.spice").write_text("* models of the stand-in: none\n")
    (given / "cells.spice").write_text("* cells of the stand-in: none\n")
    env = dict(os.environ, PYTHONPATH=str(repo), PYTHONDONTWRITEBYTECODE="1",
               HOME=str(home), TMPDIR=str(tmp), SIGNOFF_DIR=str(run),
               SIGNOFF_HEADER=str(given / "header.spice"),
               SIGNOFF_NETLIST=str(given / "cells.spice"),
               SIGNOFF_VDD="0.6", SIGNOFF_TEMP="27")

    before = snapshot(str(tmp_path), str(run))
    proc = subprocess.run([sys.executable, "-c", RUNNER, "ac"], cwd=repo, env=env,
                          capture_output=True, text=True)
    after = snapshot(str(tmp_path), str(run))
    assert proc.returncode == 0, proc.stdout + proc.stderr

    # known answers of the stand-in
    got = figures(proc.stdout)
    pole = 1 / abs(1 + 1j * 1e3 / 127e3)
    assert got["trim_code"] == 7
    assert got["gain_err_untrimmed_pct"] == pytest.approx((1.0105 * pole - 1) * 100, abs=1e-3)
    assert got["gain_err_pct"] == pytest.approx((0.9955 * pole - 1) * 100, abs=1e-3)
    assert got["vx_err_mv"] == pytest.approx(1.0, abs=1e-6)
    assert got["bw_khz"] == pytest.approx(127.0, rel=0.01)

    # nothing outside the run folder
    assert sorted(set(after) ^ set(before)) == []
    assert [p for p in before if before[p] != after[p]] == []
    line = [l for l in proc.stdout.splitlines() if l.startswith("TOUCHED ")]
    assert len(line) == 1
    touched = json.loads(line[0][len("TOUCHED "):])
    assert touched, "the audit saw no write at all"
    outside = [p for p in touched if os.path.commonpath([p, str(run)]) != str(run)]
    assert [p for p in outside if p != os.devnull] == []      # find_library's probe
    assert {"ac.sp", "top.spice", "ac.ngspice.log"} <= set(os.listdir(run))


def test_at_frequency_finds_the_point():
    f = 100 * np.exp(np.arange(241) * np.log(10) / 40)
    assert at_frequency(f, 1e3) == 40
    assert at_frequency(f, 1e5) == 120


@pytest.mark.parametrize("freq", [np.array([100.0, 999.0, 1001.0]),
                                  np.array([1e3, 1e3, 2e3]),
                                  np.array([]),
                                  np.array([[1e3, 2e3]])])
def test_at_frequency_without_the_point_fails(freq):
    with pytest.raises(MeasurementError):
        at_frequency(freq, 1e3)
