# ------------------------------------------------------------------------------
# model.py  Verilog-A model against the transistors
# ------------------------------------------------------------------------------
"""Command bench `python3 -m blongm.model`: block runs give the parameters of
model/blongm.va, which then runs in its own ngspice against the transistors."""
import json
import math
import os
import shutil
import subprocess
import sys

import numpy as np

from . import MeasurementError, measure, trim
from .bench import TRIM_TEMP, TRIM_VDD, Bench, guarded
from .curves import write_csv
from .spice import Ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCE = os.path.join(ROOT, "model", "blongm.va")

BLOCK_TEMPS = (0.0, 27.0, 70.0)
SWEEP_TEMPS = tuple(float(t) for t in range(0, 71, 5))
CODES = trim.CODES
F_CAP = 100e3                      # capacitances are read here, well above every zero

# res_high_po body tempco of the kit, handed to the model with every instance
TC1, TC2, TNOM = 0.514e-3, 1.22e-6, 30.0


def poly_ratio(temp):
    """Poly resistance at temp against its value at 27 C."""
    def r(t):
        return 1 + TC1 * (t - TNOM) + TC2 * (t - TNOM) ** 2
    return r(temp) / r(27.0)

# ---- Block decks -------------------------------------------------------------
# Each block deck holds the reference and the blocks that it feeds, with every port
# held at the reference's vcm (buffered) and the virtual-ground ports at the DC level
# they take in the amplifier at the same point; the output of the reference that a
# deck does not use sits near vdd - 0.3 V, as the PMOS diode that it feeds would hold it.
COMMON = """
vdd    vdd  0 {vdd}
vg0    g0 0 0
vg1    g1 0 0
vg2    g2 0 0
vt0    t0 0 0
vt1    t1 0 0
vt2    t2 0 0
vt3    t3 0 0
ebcm   bcm  0 bvcm 0 1
bhold  bhold 0 v = v(vdd) - 0.3
"""

DECKS = {
    "gmneg": """
xbref  vdd 0 bvcm bhold bibg cgmref
xbg    vdd 0 bgp bgn bvcm bibg g0 g1 g2 t0 t1 t2 t3 gmneg
vbgp   bgp bcm dc 0 ac 0.5
vbgn   bgn bcm dc 0 ac 0.5 180
""",
    "ota": """
xbref  vdd 0 bvcm bibo bhold cgmref
* OTA: outputs held by 1 F for gm and C_i, freed for A0, driven for C_gd and C_o
xbo    vdd 0 bxp bxn bop bon bvcm bibo ota
vbxp   bxp bcm dc 0 ac 0.5
vbxn   bxn bcm dc 0 ac 0.5 180
vbop   bop bhp dc 0 ac 0
vbon   bon bhn dc 0 ac 0
cbhp   bhp bcm 1
cbhn   bhn bcm 1
rbop   bop bcm 800k
rbon   bon bcm 800k
* networks: R_in from inp, R_F from outn
xbr1   vdd 0 brip1 brin1 brxp1 brxn1 brop1 bron1 bvcm g0 g1 g2 rnet
vbrip1 brip1 bcm dc 0 ac 1
vbrin1 brin1 bcm 0
vbrxp1 brxp1 bcm 0
vbrxn1 brxn1 bcm 0
vbrop1 brop1 bcm 0
vbron1 bron1 bcm 0
xbr2   vdd 0 brip2 brin2 brxp2 brxn2 brop2 bron2 bvcm g0 g1 g2 rnet
vbrip2 brip2 bcm 0
vbrin2 brin2 bcm 0
vbrxp2 brxp2 bcm 0
vbrxn2 brxn2 bcm 0
vbrop2 brop2 bcm 0
vbron2 bron2 bcm dc 0 ac 1
* feedback capacitor
xbc    bcx bcxn bco bcon cfb
vbcx   bcx bcm dc 0 ac 1
vbcxn  bcxn bcm 0
vbco   bco bcm 0
vbcon  bcon bcm 0
"""}


def _at(sp, name):
    return complex(sp.vec(name)[0])


class BlockDeck:
    """One block deck loaded once; points move by alter and option temp."""

    def __init__(self, kind, workdir):
        header = os.environ.get("SIGNOFF_HEADER")
        cells = os.environ.get("SIGNOFF_NETLIST")
        if not header or not cells:
            raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        deck = os.path.join(workdir, f"block_{kind}.sp")
        with open(deck, "w") as fh:
            fh.write(f"* blongm block runs: {kind}, written by blongm.model\n"
                     f".include {header}\n.include {cells}\n"
                     + COMMON.lstrip() + DECKS[kind].lstrip() + ".end\n")
        self.log = open(os.path.join(workdir, f"block_{kind}.ngspice.log"), "w")
        self.sp = Ngspice(log=self.log)
        self.sp.load(deck)
        self.sp.cmd("option klu")
        self.kind = kind

    def controls(self, vdd, code, bits=(1, 1, 1)):
        for name, bit in zip(("g0", "g1", "g2"), bits):
            self.sp.alter(f"v{name}", bit * vdd)
        for i in range(4):
            self.sp.alter(f"vt{i}", ((code >> i) & 1) * vdd)

    def point(self, temp, vdd, vx=0.0):
        sp = self.sp
        sp.temp(temp)
        sp.alter("vdd", vdd)
        # the transconductor's g_n at ss follows its inputs' DC level by several % a
        # mV, so both blocks see the virtual ground where the amplifier holds it
        for src in (("vbgp", "vbgn") if self.kind == "gmneg" else ("vbxp", "vbxn")):
            sp.cmd(f"alter {src} dc={vx!r}")
        if self.kind == "gmneg":
            gn = {}
            for code in CODES:
                self.controls(vdd, code)
                sp.cmd("ac lin 1 1k 1k")
                gn[code] = _at(sp, "i(vbgp)").real / 0.5
            self.controls(vdd, 8)
            sp.cmd(f"ac lin 1 {F_CAP} {F_CAP}")
            w = 2 * math.pi * F_CAP
            return {"gn": gn, "cx": -_at(sp, "i(vbgp)").imag / (w * 0.5)}

        self.controls(vdd, 8)
        sp.cmd("ac lin 1 1k 1k")
        values = {"gm": -(_at(sp, "i(vbon)") - _at(sp, "i(vbop)")).real,
                  "rin": 1 / _at(sp, "i(vbrxp1)").real,
                  "rf": 1 / _at(sp, "i(vbrxp2)").real}
        w = 2 * math.pi * F_CAP
        sp.cmd(f"ac lin 1 {F_CAP} {F_CAP}")
        cin = -_at(sp, "i(vbxp)").imag / (w * 0.5)
        values["cf"] = _at(sp, "i(vbcon)").imag / w

        # inputs held, outputs driven
        for src, mag in (("vbxp", 0), ("vbxn", 0), ("vbop", 0.5), ("vbon", 0.5)):
            sp.cmd(f"alter {src} acmag={mag}")
        sp.cmd("alter vbon acphase=180")
        sp.cmd(f"ac lin 1 {F_CAP} {F_CAP}")
        values["cgd"] = -_at(sp, "i(vbxp)").imag / (w * 0.5)
        values["co"] = -_at(sp, "i(vbop)").imag / (w * 0.5) - values["cgd"]
        values["ci"] = cin - values["cgd"]

        # outputs free: A0
        for src, mag in (("vbxp", 0.5), ("vbxn", 0.5), ("vbop", 0), ("vbon", 0)):
            sp.cmd(f"alter {src} acmag={mag}")
        for name, value in (("cbhp", 1e-18), ("cbhn", 1e-18), ("rbop", 1e15), ("rbon", 1e15)):
            sp.cmd(f"alter {name} {value:g}")
        sp.cmd("ac lin 1 10 10")
        values["a0"] = abs(_at(sp, "v(bop)") - _at(sp, "v(bon)"))
        values["go"] = values["gm"] / values["a0"]
        for name, value in (("cbhp", 1), ("cbhn", 1), ("rbop", 800e3), ("rbon", 800e3)):
            sp.cmd(f"alter {name} {value:g}")
        check_block(f"{temp} C, {vdd} V", values)
        return values


def check_block(point, values):
    """Every block figure finite and of the sign the circuit gives it."""
    for key, v in values.items():
        if not np.isfinite(v):
            raise MeasurementError(f"{point}: {key} is not finite")
    for key in ("gm", "go", "a0", "rin", "rf", "cf", "ci", "cgd"):
        if key in values and values[key] <= 0:
            raise MeasurementError(f"{point}: {key} = {values[key]:.4g} is not positive")


def block_main(kind, out, points):
    """`python3 -m blongm.model block KIND OUT T:V ...`: one block deck, JSON out."""
    if kind not in DECKS:
        raise MeasurementError(f"no block deck {kind!r}")
    deck = BlockDeck(kind, os.path.dirname(os.path.abspath(out)))
    result = []
    for point in points:
        fields = point.split(":")
        if len(fields) != 3:
            raise MeasurementError(f"block point {point!r} is not T:V:VX")
        temp, vdd, vx = (float(x) for x in fields)
        if not all(np.isfinite((temp, vdd, vx))) or abs(vx) > 0.1:
            raise MeasurementError(f"block point {point!r} is out of range")
        result.append({"temp": temp, "vdd": vdd, **deck.point(temp, vdd, vx)})
    with open(out, "w") as fh:
        json.dump(result, fh)


def block_runs(workdir, points, levels):
    """Both block decks in their own ngspice processes, the virtual ground at
    levels[(temp, vdd)] against vcm; {(temp, vdd): values}."""
    merged = {}
    for kind in DECKS:
        out = os.path.join(workdir, f"block_{kind}.json")
        run = subprocess.run([sys.executable, "-m", "blongm.model", "block", kind, out,
                              *(f"{t!r}:{v!r}:{float(levels[(t, v)])!r}" for t, v in points)],
                             cwd=ROOT, capture_output=True, text=True)
        if run.returncode != 0:
            raise MeasurementError(f"block runs of {kind} failed:\n{run.stdout}{run.stderr}")
        for row in json.load(open(out)):
            key = (row.pop("temp"), row.pop("vdd"))
            if "gn" in row:
                row["gn"] = {int(c): g for c, g in row["gn"].items()}
            merged.setdefault(key, {}).update(row)
    for key in points:
        if key not in merged or len(merged[key].get("gn", {})) != len(CODES):
            raise MeasurementError(f"block runs miss the point {key}")
    return merged


# ---- The model ---------------------------------------------------------------
def compile_model(workdir):
    osdi = os.path.join(workdir, "blongm.osdi")
    if shutil.which("openvaf") is None:
        raise MeasurementError("openvaf is not on PATH")
    run = subprocess.run(["openvaf", SOURCE, "-o", osdi], cwd=workdir,
                         capture_output=True, text=True)
    if run.returncode != 0 or not os.path.isfile(osdi):
        raise MeasurementError(f"openvaf failed:\n{run.stdout}\n{run.stderr}")
    return osdi


def model_params(at_temps, code):
    """Instance parameters from block runs at 0, 27 and 70 C (or one point thrice)."""
    p0, p27, p70 = at_temps
    params = {}
    for key in ("gm", "go"):
        for tag, p in zip(("t0", "t27", "t70"), (p0, p27, p70)):
            params[f"{key}_{tag}"] = p[key]
    for tag, p in zip(("t0", "t27", "t70"), (p0, p27, p70)):
        params[f"gn_{tag}"] = p["gn"][code]
    for key in ("ci", "cgd", "co", "cx", "cf", "rf", "rin"):
        params[key] = p27[key]
    params.update(tc1=TC1, tc2=TC2, tnom=TNOM)
    return params


def model_deck(osdi, banks, temps):
    """One instance a (bank, code), each with its own source and loads."""
    lines = ["* blongm model runs, written by blongm.model for one run"]
    names = []
    for bank, codes in banks.items():
        for code, params in codes.items():
            k = f"{bank}{code}"
            names.append((bank, code, k))
            plist = " ".join(f"{n}={v:.9g}" for n, v in params.items())
            lines += [f"vd{k} d{k} 0 dc 0 ac 1",
                      f"ep{k} sp{k} 0 d{k} 0 0.5", f"en{k} sn{k} 0 d{k} 0 -0.5",
                      f"rp{k} sp{k} ip{k} 2k", f"rn{k} sn{k} in{k} 2k",
                      f"n{k} ip{k} in{k} op{k} on{k} 0 m{k}",
                      f".model m{k} blongm_model {plist}",
                      f"clp{k} op{k} 0 2p", f"cln{k} on{k} 0 2p"]
    lines += [".control", f"pre_osdi {osdi}"]
    for temp in temps:
        lines += [f"set temp = {temp:g}", "ac lin 1 1k 1k"]
        for bank, code, k in names:
            lines += [f"let g = mag(v(op{k}) - v(on{k}))",
                      f'echo "gain {temp:g} {bank} {code} = $&g"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_model_output(text, banks, temps):
    """{(temp, bank, code): gain} from the model deck's echo lines; all must be there."""
    gains = {}
    for line in text.splitlines():
        if not line.startswith("gain "):
            continue
        left, _, right = line.partition("=")
        parts = left.split()
        if len(parts) != 4:
            raise MeasurementError(f"garbled model line: {line!r}")
        try:
            key = (float(parts[1]), parts[2], int(parts[3]))
            value = float(right)
        except ValueError as exc:
            raise MeasurementError(f"garbled model line: {line!r}") from exc
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"model gain not a positive number: {line!r}")
        gains[key] = value
    want = {(float(t), bank, c) for t in temps for bank in banks for c in banks[bank]}
    missing = want - set(gains)
    if missing:
        raise MeasurementError(f"model output misses {len(missing)} gains, "
                               f"e.g. {sorted(missing)[0]}")
    return gains


def run_model(workdir, banks, temps):
    osdi = compile_model(workdir)
    deck = os.path.join(workdir, "model_runs.sp")
    with open(deck, "w") as fh:
        fh.write(model_deck(osdi, banks, temps))
    run = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True,
                         text=True)
    with open(os.path.join(workdir, "model_runs.log"), "w") as fh:
        fh.write(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        raise MeasurementError("the model run failed (model_runs.log)")
    return parse_model_output(run.stdout, banks, temps)


def gain_diff_db(model_gain, transistor_gain):
    """|model/transistors| in dB."""
    for g in (model_gain, transistor_gain):
        if not (isinstance(g, (int, float)) and math.isfinite(g) and g > 0):
            raise MeasurementError(f"gain {g!r} is not a finite positive number")
    return abs(20 * math.log10(model_gain / transistor_gain))


# ---- Bench -------------------------------------------------------------------
def bench_model():
    b = Bench("model")
    if b.temp not in BLOCK_TEMPS:
        raise MeasurementError(f"the run's temperature {b.temp} C is not a block-run "
                               f"temperature {BLOCK_TEMPS}")

    # transistors: the production trim, then the gain at the run's point
    code_tr = b.trim()
    b.at_run_point()
    b.controls(18, code_tr)
    gain_tr = b.gain_1k()

    # blocks: the trim point, then the run's supply at three temperatures, each with
    # the virtual ground's DC level that the amplifier gives at the trimmed code
    points = [(TRIM_TEMP, TRIM_VDD)] + [(t, b.vdd) for t in BLOCK_TEMPS]
    points = list(dict.fromkeys(points))
    levels = {}
    for t, v in points:
        b.sp.temp(t)
        b.supply(v)
        b.controls(18, code_tr)
        b.sp.cmd("op")
        levels[(t, v)] = float(b.virtual_ground())
        print(f"# virtual ground at {t:g} C, {v:g} V: {levels[(t, v)] * 1e3:+.2f} mV "
              "against vcm", flush=True)
    blocks = block_runs(b.dir, points, levels)
    for (t, v), p in blocks.items():
        print(f"# block run {t:g} C, {v:g} V: gm {p['gm'] * 1e6:.2f} uS, A0 {p['a0']:.1f}, "
              f"go {p['go'] * 1e6:.3f} uS, g_n(8) {p['gn'][8] * 1e6:.3f} uS, "
              f"R_in {p['rin'] / 1e3:.2f} k, R_F {p['rf'] / 1e3:.2f} k, "
              f"C_i {p['ci'] * 1e15:.0f} fF, C_gd {p['cgd'] * 1e15:.0f} fF, "
              f"C_o {p['co'] * 1e15:.0f} fF, C_x {p['cx'] * 1e15:.0f} fF, "
              f"C_F {p['cf'] * 1e15:.1f} fF", flush=True)
    at_run = tuple(blocks[(t, b.vdd)] for t in BLOCK_TEMPS)
    for key in ("rin", "rf"):
        drift = [p[key] / at_run[1][key] for p in (at_run[0], at_run[2])]
        print(f"# {key} against 27 C: {drift[0]:.5f} at 0 C, {drift[1]:.5f} at 70 C; "
              f"the model's poly tempco gives {poly_ratio(0):.5f} and {poly_ratio(70):.5f}",
              flush=True)

    # model: its own trim on the trim point's blocks, then the sweep at the run's supply
    flat = (blocks[(TRIM_TEMP, TRIM_VDD)],) * 3
    banks = {"trim": {c: model_params(flat, c) for c in CODES},
             "run": {c: model_params(at_run, c) for c in CODES}}
    gains = run_model(b.dir, banks, sorted(set(SWEEP_TEMPS) | {TRIM_TEMP}))
    code_model, _ = trim.pick({c: gains[(TRIM_TEMP, "trim", c)] for c in CODES})
    b.out("model_trim_code", code_model)
    b.out("gain_diff_db", gain_diff_db(gains[(b.temp, "run", code_tr)], gain_tr))

    errors = [(gains[(t, "run", code_model)] / trim.TARGET_18DB - 1) * 100
              for t in SWEEP_TEMPS]
    grid = [(t, c) for t in SWEEP_TEMPS for c in CODES]
    write_csv(os.path.join(b.dir, "model_sweep.csv"),
              {"temp_c": [t for t, _ in grid], "code": [c for _, c in grid],
               "gain_err_pct": [(gains[(t, "run", c)] / trim.TARGET_18DB - 1) * 100
                                for t, c in grid]})
    write_csv(os.path.join(b.dir, "model_gain_temp.csv"),
              {"temp_c": SWEEP_TEMPS, "gain_err_pct": errors})
    print(f"# model sweep at code {code_model}: " +
          ", ".join(f"{t:g} C {e:+.2f}%" for t, e in zip(SWEEP_TEMPS, errors)), flush=True)
    b.out("sweep_gain_err_pct", measure.extreme(errors, "abs")[1])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and not (argv[0] == "block" and len(argv) >= 4):
        print("usage: python3 -m blongm.model [block KIND OUT T:V:VX ...]", file=sys.stderr)
        return 2
    if argv:
        return guarded(block_main, argv[1], argv[2], argv[3:])
    return guarded(bench_model)


if __name__ == "__main__":
    sys.exit(main())
