# ------------------------------------------------------------------------------
# bench.py  Command benches of the whole amplifier
# ------------------------------------------------------------------------------
"""`python3 -m blongm.bench NAME`: one deck a run, loaded once into one ngspice
image; the production trim at 27 C and 0.6 V first, then the run's point. Sources
and temperature move by alter and option temp, never by a re-parse, so one run is
one die (review R9). Any failure exits non-zero. Around the amplifier: a
differential EMF around vcm through 2 kOhm per side, 2 pF on each output, controls
through 1 kOhm."""
import os
import subprocess
import sys
import traceback

import numpy as np

from . import MeasurementError, margin, measure, netlist, trim
from .spice import Ngspice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "netlist", "blongm.spice")
DUT = "xdut vdd 0 inp inn outp outn vcm g0 g1 g2 t0 t1 t2 t3 blongm"

SETTINGS = {0: (0, 0, 0), 6: (1, 0, 0), 12: (1, 1, 0), 18: (1, 1, 1)}   # g0 g1 g2
RATIO = {0: 1.0, 6: 2.0, 12: 4.0, 18: 8.0}
TRIM_TEMP, TRIM_VDD = 27.0, 0.6
F_GAIN = 1e3                      # the trim's and the gain error's frequency
EMF_THD = 0.300 / 2 / 8           # peak differential EMF for 300 mVpp out at 18 dB
F_TONE = 10e3
STARTUP_RAMP = 10e-6              # start-up supply ramp
STARTUP_STEP = 0.25e-6            # start-up transient step

# Inner nets that the start-up bench watches: every bias of every block (the output
# common mode is added to them).
BIASES = ("vcm", "xdut.ib_ota", "xdut.ib_gm",                 # cgmref's outputs
          "xdut.xref.a", "xdut.xref.b", "xdut.xref.c",        # its constant-gm core
          "xdut.xota.vbp", "xdut.xota.vbn",                   # the OTA's bulk biases
          "xdut.xota.vf", "xdut.xota.eb", "xdut.xota.vh",     # CMFB and header loops
          "xdut.xref.kdrain",                                 # its dominant node
          "xdut.xgm.vtail", "xdut.xgm.vbl", "xdut.xgm.csr",   # replica and load bias
          "xdut.xgm.vwell")                                   # the pair's n-well
# Internal loops for the loop bench: (name, subcircuit, net, terminals moved by the
# cut, which side they form, top of the sweep). Terminals are chosen by role
# (blongm.netlist.cut_net), so the same cut serves a schematic and an extracted cell.
LOOPS = (
    # CMFB: the error amplifier's outputs drive the footer's gate vf
    ("cmfb", "ota", "vf", ["@c"], "a", 1e9),
    # the header's replica loop: its sink and replica slice drive the header's gate vh;
    # capacitive feedthrough holds |L| near 0.65 above 100 MHz, so the sweep ends at 10 MHz
    ("ota_header", "ota", "vh", ["@c"], "a", 1e7),
    # gmneg's replica: vtail (replica drain) drives the replica's own tail gate
    ("gmneg_replica", "gmneg", "vtail", ["@g/c=csr"], "b", 1e9),
    # gmneg's well loop: the push and the comparator's sink drive the pair's n-well
    ("gmneg_well", "gmneg", "vwell", ["@c/g=rpush", "@c/g=satsense"], "a", 1e9),
)


# ---- Calibration logic in the loop -------------------------------------------
# blongm_cosim's input vector, first node the MSB, and its output vector
CONTROLS = ("g0", "g1", "g2", "t0", "t1", "t2", "t3")
LOGIC_IN = ("clk", "rst_n", "wr_en", "a1", "a0",
            "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0")
LOGIC_OUT = ("g2", "g1", "g0", "t3", "t2", "t1", "t0")
ADDR_CTRL, ADDR_TRIM = 0, 1
CLOCK = 50e-9
EDGE = 1e-9


def register_waves(writes, reset_end):
    """PWL waves (0 to 1 V) of the register port for a list of (time, addr, data).

    Each write sets address and data, raises wr_en and gives one clock pulse. The
    clock runs only around a write: a free 20 MHz clock would put a breakpoint every
    25 ns into a millisecond transient, and the registers hold without it."""
    events = {name: [] for name in LOGIC_IN}
    events["rst_n"].append((reset_end, 1))
    last = reset_end
    for when, addr, data in sorted(writes):
        if isinstance(addr, bool) or addr not in (0, 1, 2, 3):
            raise MeasurementError(f"register address {addr!r} is not 0..3")
        if isinstance(data, bool) or not isinstance(data, int) or not 0 <= data <= 255:
            raise MeasurementError(f"register data {data!r} is not a byte")
        if when < last + 2 * CLOCK:
            raise MeasurementError(f"write at {when:g} s is too close to the one before")
        for bit in range(2):
            events[f"a{bit}"].append((when, (addr >> bit) & 1))
        for bit in range(8):
            events[f"w{bit}"].append((when, (data >> bit) & 1))
        events["wr_en"] += [(when, 1), (when + CLOCK, 0)]
        events["clk"] += [(when + CLOCK / 2, 1), (when + CLOCK, 0)]
        last = when
    waves = {}
    for name, evs in events.items():
        points, level = [(0.0, 0)], 0
        for when, new in evs:
            if new != level:
                points += [(when, level), (when + EDGE, new)]
                level = new
        waves[name] = "pwl(" + " ".join(f"{t:.9g} {v}" for t, v in points) + ")"
    return waves


def logic_lines(vvp, writes, reset_end):
    """The logic, its bridges and its register stimulus, as deck lines."""
    waves = register_waves(writes, reset_end)
    lines = [".model to_logic adc_bridge in_low=0.5 in_high=0.5",
             ".model to_level dac_bridge out_low=0 out_high=1 t_rise=10n t_fall=10n",
             f'.model ctrl_logic d_cosim simulation="ivlng" sim_args=["{vvp}"]']
    lines += [f"vl{name} l{name} 0 {waves[name]}" for name in LOGIC_IN]
    lines.append("alogin [" + " ".join(f"l{n}" for n in LOGIC_IN) + "] ["
                 + " ".join(f"dl{n}" for n in LOGIC_IN) + "] to_logic")
    lines.append("alogic [" + " ".join(f"dl{n}" for n in LOGIC_IN) + "] ["
                 + " ".join(f"do{n}" for n in LOGIC_OUT) + "] ctrl_logic")
    lines.append("alogout [" + " ".join(f"do{n}" for n in LOGIC_OUT) + "] ["
                 + " ".join(f"{n}d" for n in LOGIC_OUT) + "] to_level")
    return lines


def at_frequency(freq, target, rel=1e-9):
    """Index of the point of a sweep at the target frequency."""
    f = np.asarray(freq, dtype=float)
    hit = np.nonzero(np.abs(f / target - 1) < rel)[0] if f.ndim == 1 else []
    if len(hit) != 1:
        raise MeasurementError(f"the sweep has no single point at {target:g} Hz")
    return int(hit[0])


def build_logic(workdir):
    """The logic compiled for d_cosim (tb/build_cosim.sh); its absolute path."""
    vvp = os.path.join(os.path.abspath(workdir), "blongm_cosim.vvp")
    run = subprocess.run([os.path.join(ROOT, "tb", "build_cosim.sh"), vvp],
                         capture_output=True, text=True)
    if run.returncode != 0 or not os.path.isfile(vvp):
        raise MeasurementError(f"the logic did not build:\n{run.stdout}{run.stderr}")
    return vvp


class Bench:
    """One run: the deck, the ngspice image and the printed figures."""

    def __init__(self, name, top_text=None, cells_text=None, vdd_wave=None, emf_wave="",
                 extra=(), solver="klu"):
        self.name = name
        self.solver = solver
        self.dir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
        self.header = os.environ.get("SIGNOFF_HEADER")
        self.cells_path = os.environ.get("SIGNOFF_NETLIST")
        if not self.header or not self.cells_path:
            raise MeasurementError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                                   "(run through signoff)")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if not (np.isfinite(self.vdd) and np.isfinite(self.temp)):
            raise MeasurementError("SIGNOFF_VDD and SIGNOFF_TEMP must be set")
        if cells_text is not None:
            # the cells with probes cut into them, in place of signoff's netlist
            self.cells_path = os.path.join(self.dir, f"{name}_cells.spice")
            with open(self.cells_path, "w") as fh:
                fh.write(cells_text)
        self.top = os.path.join(self.dir, "top.spice")
        with open(self.top, "w") as fh:
            fh.write(top_text if top_text is not None else open(TOP).read())
        self._wave = (vdd_wave or "", emf_wave, extra)
        controls = []
        for ctl in CONTROLS:
            controls += [f"v{ctl} {ctl}s 0 dc 0",
                         f"r{ctl} {ctl}s {ctl} 1k"]
        self.deck = self._write(name, controls)
        self.log = open(os.path.join(self.dir, f"{name}.ngspice.log"), "w")
        self.sp = Ngspice(log=self.log)
        self.load(self.deck)
        self.code = None

    def load(self, deck):
        """Load a deck and choose its linear solver.

        KLU solves the same operating points as Sparse in about 60% of the time, but
        it breaks .noise, so the noise benches keep Sparse."""
        if self.solver not in ("klu", "sparse"):
            raise MeasurementError(f"unknown linear solver {self.solver!r}")
        self.sp.load(deck)
        self.sp.cmd(f"option {self.solver}")

    def _lines(self, name, controls, vdd, includes):
        """The deck's lines with the supply's DC value vdd and the files included."""
        vdd_wave, emf_wave, extra = self._wave
        return [f"* blongm bench {name}, written by blongm.bench for one run",
                *(f".include {path}" for path in includes), DUT,
                f"vdd vdd 0 dc {vdd} {vdd_wave}", *controls,
                "ecm cm 0 vcm 0 1",
                f"vdiff dm 0 dc 0 ac 1 {emf_wave}",
                "esp sp cm dm 0 0.5", "esn sn cm dm 0 -0.5",
                "rsp sp inp 2k", "rsn sn inn 2k",
                "clp outp 0 2p", "cln outn 0 2p", *extra, ".end"]

    def _write(self, name, controls):
        lines = self._lines(name, controls, self.vdd,
                            (self.header, self.cells_path, self.top))
        deck = os.path.join(self.dir, f"{name}.sp")
        with open(deck, "w") as fh:
            fh.write("\n".join(lines) + "\n")
        return deck

    def load_with_logic(self, vvp, writes, reset_end):
        """The same circuit again, its controls driven by the calibration logic.

        d_cosim's Icarus image runs once only, so the logic cannot sit through the
        trim's analyses: the circuit with the logic is loaded after the trim, into the
        same ngspice image, as a second circuit with the same netlists and models."""
        controls = []
        for ctl in CONTROLS:
            controls += [f"b{ctl} {ctl}s 0 v = v({ctl}d) * v(vdd)",
                         f"r{ctl} {ctl}s {ctl} 1k"]
        self.load(self._write(f"{self.name}_logic",
                              controls + logic_lines(vvp, writes, reset_end)))
        self._levels = {}

    # ---- controls ---------------------------------------------------------
    def supply(self, vdd):
        self.sp.alter("vdd", vdd)
        self._vnow = vdd
        for ctl, val in self._levels.items():
            self.sp.alter(f"v{ctl}", val * vdd)

    def controls(self, setting, code):
        bits = dict(zip(("g0", "g1", "g2"), SETTINGS[setting]))
        bits.update({f"t{i}": (code >> i) & 1 for i in range(4)})
        self._levels = bits
        for ctl, val in bits.items():
            self.sp.alter(f"v{ctl}", val * self._vnow)

    def at_run_point(self):
        self.sp.temp(self.temp)
        self.supply(self.vdd)

    # ---- measurements -----------------------------------------------------
    def gain_1k(self):
        self.sp.cmd(f"ac lin 1 {F_GAIN} {F_GAIN}")
        h = self.sp.vec("v(outp)")[0] - self.sp.vec("v(outn)")[0]
        return abs(h)

    def trim(self):
        """Production trim at 27 C, 0.6 V, 18 dB; holds the code it picks."""
        self._vnow = TRIM_VDD
        self._levels = {}
        self.sp.temp(TRIM_TEMP)
        self.supply(TRIM_VDD)

        seen = []

        def measure_code(code):
            self.controls(18, code)
            gain = self.gain_1k()
            seen.append((code, gain))
            return gain

        try:
            code, err, table = trim.run(measure_code)
        finally:
            print("# trim sweep (code: gain at 1 kHz, 18 dB): " +
                  ", ".join(f"{c}: {g:.4f}" for c, g in seen), flush=True)
        self.code = code
        self.table = table
        self.controls(18, code)
        self.out("trim_code", code)
        return code

    def out(self, name, value):
        value = float(value)
        if not np.isfinite(value):
            raise MeasurementError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}", flush=True)

    def tran(self, step, stop, start=0.0):
        self.sp.cmd(f"tran {step} {stop} {start}")
        return self.sp.vec("time").real

    def operating_point(self, nets):
        """DC values of nets from the operating point kept by the last analysis."""
        kept = [p for p in self.sp.plots() if p.startswith("op")]
        if not kept:
            raise MeasurementError("the last analysis kept no operating point")
        self.sp.cmd(f"setplot {kept[0]}")
        return {n: self.sp.vec(n).real[0] for n in nets}

    def virtual_ground(self):
        """The virtual ground's DC common mode against vcm, from the kept operating
        point (second review, case 1)."""
        v = self.operating_point(("xdut.xp", "xdut.xn", "vcm"))
        return (v["xdut.xp"] + v["xdut.xn"]) / 2 - v["vcm"]

    def save(self, vectors):
        """Keep only these vectors in the analyses that follow (and their scale)."""
        self.sp.cmd("delete all")
        self.sp.cmd("save " + " ".join(vectors))


# ---- the benches -------------------------------------------------------------

def bench_ac():
    b = Bench("ac")
    b.trim()
    b.at_run_point()
    b.controls(18, 8)
    b.out("gain_err_untrimmed_pct", (b.gain_1k() / 8 - 1) * 100)

    # One sweep at the trimmed code gives the gain at 1 kHz (one of its points), the
    # band edge and its operating point (keepopinfo), since each analysis solves the
    # operating point anew.
    b.controls(18, b.code)
    b.save(("outp", "outn", "xdut.xp", "xdut.xn", "vcm"))
    b.sp.cmd("option keepopinfo")
    b.sp.cmd("ac dec 40 100 100meg")
    f = b.sp.vec("frequency").real
    h = b.sp.vec("v(outp)") - b.sp.vec("v(outn)")
    b.out("gain_err_pct", (abs(h[at_frequency(f, F_GAIN)]) / 8 - 1) * 100)
    b.out("vx_err_mv", b.virtual_ground() * 1e3)
    b.out("bw_khz", measure.bandwidth(f, h) / 1e3)


def bench_thd():
    b = Bench("thd", emf_wave=f"sin(0 {EMF_THD} {F_TONE})")
    b.trim()
    b.at_run_point()
    t = b.tran(0.25e-6, 400e-6)
    y = b.sp.vec("v(outp)") - b.sp.vec("v(outn)")
    amp = measure.harmonics(t, y, F_TONE, 200e-6, periods=2)[0]
    b.out("out_vpp_diff", 2 * amp)
    b.out("thd_db", measure.thd_db(t, y, F_TONE, 200e-6, periods=2))


def bench_noise():
    b = Bench("noise", solver="sparse")
    b.trim()
    b.at_run_point()
    b.sp.cmd("noise v(outp,outn) vdiff dec 20 1k 100k 1")
    b.sp.setplot_with("inoise_total")
    total = b.sp.vec("inoise_total")[0]
    b.out("vn_uvrms", abs(total) * 1e6)
    _print_noise_contributors(b)


def _print_noise_contributors(b):
    """Each device's integrated input-referred noise, largest first (comment lines)."""
    rows = []
    for line in b.sp.cmd("print all", check=False):
        if "=" not in line:
            continue
        k, v = (x.strip() for x in line.split("=", 1))
        if not k.startswith("inoise_total_") or k.endswith(("_thermal", "_1overf")) \
                or "_total_" in k[len("inoise_total_"):]:
            continue
        try:
            rows.append((float(v.split(",")[0]), k[len("inoise_total_"):]))
        except ValueError:
            continue
    rows.sort(reverse=True)
    with open(os.path.join(b.dir, "noise_contributors.txt"), "w") as fh:
        for v, k in rows:
            fh.write(f"{k} {v * 1e6:.4g} uVrms\n")
    for v, k in rows[:8]:
        print(f"# noise of {k}: {v * 1e6:.3g} uVrms input-referred", flush=True)


def signoff_cells():
    """The text of the cells that signoff gives this run."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not os.path.isfile(path):
        raise MeasurementError("SIGNOFF_NETLIST must name the cells' netlist")
    return open(path).read()


def bulk_probes(cells_text):
    """The cells with a 0 V probe in series with every bulk net off the rails.

    Returns the text and (label, source) pairs. The bulks of the forward-biased
    devices draw their junction current through these nets, so the probes read it."""
    where = {v: k for k, v in INSTANCES.items()}
    nets = set()
    for path, kind, n in netlist.transistors(cells_text + open(TOP).read(), DUT):
        prefix, _, net = n["b"].rpartition(".")
        if n["b"] not in ("vdd", "0") and prefix in where:
            nets.add((where[prefix], net))
    if not nets:
        raise MeasurementError("no bulk net off the rails: no forward-biased device found")
    probes = []
    for i, (sub, net) in enumerate(sorted(nets)):
        cells_text, _ = netlist.cut_net(cells_text, sub, net, ["@b"], f"j{i}", "a")
        probes.append((f"{sub}.{net}", f"i(v.{INSTANCES[sub]}.vj{i})"))
    return cells_text, probes


def bench_power():
    cells, probes = bulk_probes(signoff_cells())
    b = Bench("power", cells_text=cells)
    b.trim()
    b.at_run_point()
    powers, junctions = [], []
    for setting in SETTINGS:
        b.controls(setting, b.code)
        t = b.tran(0.2e-6, 60e-6)
        i = -b.sp.vec("i(vdd)").real
        keep = t >= 40e-6
        p = b.vdd * np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0]) * 1e6
        b.out(f"power_{setting}db_uw", p)
        powers.append(p)

        # junction current of the forward-biased devices, every bulk net summed
        total = 0.0
        for label, vec in probes:
            ij = b.sp.vec(vec).real
            ij = float(np.mean(ij[keep]))
            print(f"# {setting} dB: bulk net {label} carries {ij * 1e9:+.3f} nA", flush=True)
            total += abs(ij)
        junctions.append(total * 1e9)
        b.out(f"junction_{setting}db_na", total * 1e9)
    b.out("power_uw", measure.extreme(powers, "max")[1])
    b.out("junction_na", measure.extreme(junctions, "max")[1])


def cut_outputs(choke=False):
    """The top with the OTA's outputs cut for a differential loop probe; with
    choke=True, coupled inductors in the two cuts can open the common mode alone."""
    text = open(TOP).read()
    for out, tag in (("outp", "pp"), ("outn", "pn")):
        text, _ = netlist.cut_net(text, "blongm", out, ["xota"], tag,
                                  opener="l" if choke else None)
    if choke:
        text = netlist.add_lines(text, "blongm", ["kpo lpp lpn 1"])
    return text


def loop_gain_dm(b, f_lo=1.0, f_hi=1e9, common=False):
    """Loop gain at the OTA's outputs (double injection): differential, or with
    common=True the common-mode loop (CMFB and the inverters through R_F)."""
    sp = b.sp
    sign = 1 if common else -1
    sp.cmd("alter vdiff acmag=0")          # the probe alone excites the loop
    runs = []
    for vac, iac in ((1, 0), (0, 1)):
        for tag, phase in (("pp", 0), ("pn", 0 if common else 180)):
            sp.cmd(f"alter @v.xdut.v{tag}[acmag]={vac}")
            sp.cmd(f"alter @v.xdut.v{tag}[acphase]={phase}")
            sp.cmd(f"alter @i.xdut.i{tag}[acmag]={iac}")
            sp.cmd(f"alter @i.xdut.i{tag}[acphase]={phase}")
        sp.cmd(f"ac dec 20 {f_lo} {f_hi}")
        runs.append({
            "va": (sp.vec("v(xdut.outp_ppa)") + sign * sp.vec("v(xdut.outn_pna)")) / 2,
            "vb": (sp.vec("v(outp)") + sign * sp.vec("v(outn)")) / 2,
            "ip": (sp.vec("i(v.xdut.vpp)") + sign * sp.vec("i(v.xdut.vpn)")) / 2})
    for tag in ("pp", "pn"):
        sp.cmd(f"alter @i.xdut.i{tag}[acmag]=0")
    sp.cmd("alter vdiff acmag=1")
    f = sp.vec("frequency").real
    return f, margin.double_injection(runs[0]["va"], runs[0]["vb"], runs[1]["ip"])


def kicked_latch(b):
    """True if the amplifier, kicked by the EMF pulse, stays away from balance."""
    # a 0.5 us step halves the run; the kick's edges are breakpoints and its peak
    # reads within 1% of a 0.1 us step's
    t = b.tran(0.5e-6, 40e-6)
    d = b.sp.vec("v(outp)") - b.sp.vec("v(outn)")
    tail = d[t >= 36e-6]
    return bool(np.max(np.abs(tail)) > 0.1)


def bench_pm():
    b = Bench("pm", top_text=cut_outputs(),
              emf_wave="pulse(0 0.02 1u 50n 50n 4u 1)")
    code = b.trim()
    b.at_run_point()
    b.save(("outp", "outn", "xdut.outp_ppa", "xdut.outn_pna",
            "i(v.xdut.vpp)", "i(v.xdut.vpn)"))
    margins, latched = [], 0
    for setting in SETTINGS:
        for c in range(16):
            b.controls(setting, c)
            if abs(c - code) <= 1:
                # Near the trimmed code the input node's net conductance is close to
                # zero, so the loop's lowest pole can lie below 1 Hz: sweep from 1 mHz.
                f, loop = loop_gain_dm(b, f_lo=1e-3)
                np.savetxt(os.path.join(b.dir, f"loop_{setting}db_code{c}.csv"),
                           np.column_stack([f, loop.real, loop.imag]), delimiter=",",
                           header="f_hz,re,im", comments="")
                r = margin.phase_margin(f, loop)
                print(f"# pm {setting} dB code {c}: {r['pm_deg']:.1f} deg at "
                      f"{r['f_c'] / 1e3:.1f} kHz, rhp poles {r['rhp_poles']}, "
                      f"ccw {r['n_ccw']}", flush=True)
                margins.append(r["pm_deg"])
                if kicked_latch(b):
                    print(f"# kicked transient latched at {setting} dB code {c}", flush=True)
                    margins.append(-180.0)
            elif kicked_latch(b):
                latched += 1
                print(f"# latched: {setting} dB code {c}", flush=True)
    b.out("pm_deg", measure.extreme(margins, "min")[1])
    b.out("latched_codes", latched)


def startup_run(b, setting):
    """One start-up transient at a gain setting, the held trim code and the run's
    point: time and the traces judged (every bias and the output common mode)."""
    b.controls(setting, b.code)
    # Steps of 0.25 us read within 0.05 us of 0.05 us steps at ss_cold_rlow, in a
    # fifth of the time; four settings a run make that matter.
    t = b.tran(STARTUP_STEP, 150e-6)
    traces = {n: b.sp.vec(f"v({n})").real for n in BIASES}
    traces["output_cm"] = (b.sp.vec("v(outp)").real + b.sp.vec("v(outn)").real) / 2
    return t, traces


def startup_settling(b):
    """Start-up at each gain setting in turn: a list of (setting, last node, its
    settling time, time, traces), each node judged against its own final value."""
    runs = []
    for setting in SETTINGS:
        t, traces = startup_run(b, setting)
        times = []
        for n, y in traces.items():
            ts = measure.settle_time(t, y, tol=0.02, t0=0.0, hold=20e-6)
            print(f"# {setting} dB: {n} settles at {ts * 1e6:.2f} us to {y[-1]:.4f} V",
                  flush=True)
            times.append(ts)
        last, ts = measure.extreme(times, "max")
        node = list(traces)[last]
        print(f"# {setting} dB: {node} last, {ts * 1e6:.2f} us", flush=True)
        runs.append((setting, node, ts, t, traces))
    return runs


def bench_startup():
    b = Bench("startup", vdd_wave=f"pwl(0 0 {STARTUP_RAMP:g} {os.environ.get('SIGNOFF_VDD')})")
    b.trim()
    b.at_run_point()
    runs = startup_settling(b)
    for setting, node, ts, t, traces in runs:
        b.out(f"settle_{setting}db_us", ts * 1e6)
    k, ts = measure.extreme([r[2] for r in runs], "max")
    setting, node = runs[k][:2]
    print(f"# worst: {setting} dB, {node} last at {ts * 1e6:.2f} us", flush=True)
    b.out("settle_worst_setting_db", setting)
    b.out("settle_us", ts * 1e6)


def bench_fbb():
    b = Bench("fbb")
    b.trim()
    b.at_run_point()
    text = open(b.cells_path).read() + open(TOP).read()
    devs = netlist.transistors(text, DUT)
    biases, where = [], []
    for setting in SETTINGS:
        for c in range(16):
            b.controls(setting, c)
            # The inputs are at DC, so the operating point is the state a transient
            # settles to (outp 0.28728951 V against 0.28728950 V after 20 us at tt,
            # 18 dB); it costs about half as much as that transient.
            b.sp.cmd("op")
            volt = {}

            def v(net):
                if net == "0":
                    return 0.0
                if net not in volt:
                    volt[net] = b.sp.vec(net).real[-1]
                return volt[net]
            for path, kind, n in devs:
                vb = v(n["b"])
                # forward bias of the source and the drain junction, the larger
                if kind == "n":
                    fb = [vb - v(n["s"]), vb - v(n["d"])]
                else:
                    fb = [v(n["s"]) - vb, v(n["d"]) - vb]
                biases.append(measure.extreme(fb, "max")[1])
                where.append(f"{path} at {setting} dB code {c}")
    i, worst = measure.extreme(biases, "max")
    print(f"# largest forward bias: {where[i]}", flush=True)
    b.out("fbb_max_mv", worst * 1e3)


INSTANCES = {"ota": "xdut.xota", "gmneg": "xdut.xgm", "cgmref": "xdut.xref", "rnet": "xdut.xr"}


# ---- Loop bench --------------------------------------------------------------
# Values that open a loop for AC and leave its operating point: the series inductor
# is 6e14 Ohm at 0.1 Hz, the capacitor from the load side 1.6e-6 Ohm.
OPEN_L = 1e15
OPEN_C = 1e6
F_LOOP = 0.1                     # start of every loop sweep


class Cut:
    """One loop of the stab bench: its block, how its gain is read, how it opens and
    what opening it holds."""

    def __init__(self, name, block, gain, opener, held):
        self.name = name
        self.block = block
        self.gain = gain
        self.opener = opener
        self.held = held

    def open(self, sp, opened=True):
        for element, value in self.opener:
            sp.cmd(f"alter {element}={value if opened else 0}")


def probe_gain(b, inst, tag, na, nb, f_top):
    """Loop gain at an internal probe (double injection), the probe alone exciting."""
    b.sp.cmd("alter vdiff acmag=0")
    runs = []
    for vac, iac in ((1, 0), (0, 1)):
        b.sp.cmd(f"alter @v.{inst}.v{tag}[acmag]={vac}")
        b.sp.cmd(f"alter @i.{inst}.i{tag}[acmag]={iac}")
        b.sp.cmd(f"ac dec 20 {F_LOOP} {f_top:g}")
        runs.append((b.sp.vec(f"v({inst}.{na})"), b.sp.vec(f"v({inst}.{nb})"),
                     b.sp.vec(f"i(v.{inst}.v{tag})")))
    b.sp.cmd(f"alter @i.{inst}.i{tag}[acmag]=0")
    f = b.sp.vec("frequency").real
    return f, margin.double_injection(runs[0][0], runs[0][1], runs[1][2])


def stab_cuts():
    """The cells and top with every loop cut, the loops and the vectors they read."""
    cells = signoff_cells()
    cuts, vectors = [], []
    for i, (name, sub, net, move, side, f_top) in enumerate(LOOPS):
        tag, inst = f"l{i}", INSTANCES[sub]
        cells, (na, nb) = netlist.cut_net(cells, sub, net, move, tag, side, opener="lc")
        gain = (lambda b, inst=inst, tag=tag, na=na, nb=nb, f_top=f_top:
                probe_gain(b, inst, tag, na, nb, f_top))
        cuts.append(Cut(name, sub, gain, [(f"@l.{inst}.l{tag}[inductance]", OPEN_L),
                                          (f"@c.{inst}.c{tag}[capacitance]", OPEN_C)],
                        f"{net} held"))
        vectors += [f"{inst}.{na}", f"{inst}.{nb}", f"i(v.{inst}.v{tag})"]

    # The OTA's outputs are cut in common mode by a choke, so the differential
    # main loop stays closed while the common mode is open.
    cuts.append(Cut("output_cm", "ota",
                    lambda b: loop_gain_dm(b, F_LOOP, 1e9, common=True),
                    [("@l.xdut.lpp[inductance]", OPEN_L), ("@l.xdut.lpn[inductance]", OPEN_L)],
                    "the outputs' common mode open"))
    vectors += ["xdut.outp_ppa", "xdut.outn_pna", "outp", "outn",
                "i(v.xdut.vpp)", "i(v.xdut.vpn)"]
    return cells, cut_outputs(choke=True), cuts, vectors


def bench_stab():
    """Loop gain of every internal loop and of the output common mode, each cut by a
    double-injection probe, read Nyquist-wise with its open-loop right-half-plane poles."""
    if not LOOPS:
        raise MeasurementError("no internal loops are listed in blongm.bench.LOOPS")
    cells, top, cuts, vectors = stab_cuts()
    blocks = {}
    for cut in cuts:
        blocks.setdefault(cut.block, []).append(cut)
    b = Bench("stab", top_text=top, cells_text=cells)
    b.trim()
    b.at_run_point()
    b.save(vectors)

    # A loop's open-loop RHP poles P are those of the circuit with it opened, whose
    # determinant is that with every loop of the block opened times 1 + L_k of each
    # other loop, read in turn with the loop and the ones before it opened.
    for block, members in blocks.items():
        others = " and ".join(sorted(set(blocks) - {block})) or "no other block"
        print(f"# P0 = 0 is taken for the circuit with every loop of {block} opened "
              f"({', '.join(c.held for c in members)}): what still loops there is the "
              "differential main loop, which the pm bench finds stable, and the loops of "
              f"{others}, read here", flush=True)

    margins = []
    for setting in (0, 18):
        b.controls(setting, b.code)
        for cut in cuts:
            chain = []
            cut.open(b.sp)
            for other in blocks[cut.block]:
                if other is not cut:
                    f, loop = other.gain(b)
                    chain.append((f, loop))
                    print(f"#   {setting} dB, {cut.name} open: {other.name} L(0) = "
                          f"{loop[0].real:.3g}, ccw {margin.encirclements(f, loop)}",
                          flush=True)
                    other.open(b.sp)
            for opened in blocks[cut.block]:
                opened.open(b.sp, False)
            rhp = margin.rhp_poles_opened(chain)

            f, loop = cut.gain(b)
            r = margin.phase_margin(f, loop, rhp_poles=rhp)
            print(f"# loop {cut.name} at {setting} dB: L(0) = {loop[0].real:.3g}, "
                  f"P = {rhp}, ccw {r['n_ccw']}, {r['pm_deg']:.1f} deg at "
                  f"{r['f_c']:.4g} Hz", flush=True)
            margins.append(r["pm_deg"])
    b.out("loop_pm_min_deg", measure.extreme(margins, "min")[1])


def bench_func():
    """Whole circuit from a supply ramp, 10 kHz tone, stepped 0, 6, 12, 18 dB by
    writes into the calibration logic, which drives g<2:0> and t<3:0>."""
    win = 250e-6
    v = float(os.environ.get("SIGNOFF_VDD", "nan"))

    # KLU stops this transient at 5 ns (timestep too small, at tt) once the logic's
    # bridges are loaded, so the function bench keeps Sparse.
    b = Bench("func", solver="sparse", vdd_wave=f"pwl(0 0 10u {v})",
              emf_wave=f"sin(0 {EMF_THD} {F_TONE})")
    vvp = build_logic(b.dir)

    # the production trim with the tester's sources, then the logic holds the code
    code = b.trim()
    writes = [(2e-6, ADDR_TRIM, code), (3e-6, ADDR_CTRL, 0)]
    writes += [((k + 1) * win, ADDR_CTRL, k + 1) for k in range(3)]
    b.load_with_logic(vvp, writes, 1e-6)
    b.at_run_point()
    t = b.tran(0.5e-6, 4 * win)
    y = b.sp.vec("v(outp)") - b.sp.vec("v(outn)")
    x = b.sp.vec("v(dm)")

    # the logic must have set each window's controls
    levels = {n: b.sp.vec(f"v({n})").real for n in LOGIC_OUT}
    errors = []
    for k, setting in enumerate(SETTINGS):
        start = k * win + 50e-6
        i = int(np.searchsorted(t, start))
        bits = {n: int(levels[n][i] > v / 2) for n in LOGIC_OUT}
        want = dict(zip(("g0", "g1", "g2"), SETTINGS[setting]))
        want.update({f"t{j}": (code >> j) & 1 for j in range(4)})
        if bits != want:
            raise MeasurementError(f"at {start * 1e6:.0f} us the logic drives {bits}, "
                                   f"not {want}")
        print(f"# {setting} dB window: the logic drives g = "
              f"{bits['g2']}{bits['g1']}{bits['g0']}, t = "
              f"{bits['t3']}{bits['t2']}{bits['t1']}{bits['t0']}", flush=True)
        g = measure.tone(t, y, F_TONE, start) / measure.tone(t, x, F_TONE, start)
        err = (abs(g) / RATIO[setting] - 1) * 100
        b.out(f"gain_err_{setting}db_pct", err)
        errors.append(err)
    b.out("gain_err_worst_pct", measure.extreme(errors, "abs")[1])


BENCHES = {"ac": bench_ac, "thd": bench_thd, "noise": bench_noise, "power": bench_power,
           "pm": bench_pm, "startup": bench_startup, "fbb": bench_fbb, "stab": bench_stab,
           "func": bench_func}


def guarded(step, *args):
    """Run a bench; any failure voids the run (a check that can't run fails): 0 or 1."""
    try:
        step(*args)
    except Exception:
        traceback.print_exc()
        return 1
    return 0


def command(benches, argv, program):
    """`python3 -m PROGRAM NAME` for a table of benches."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: python3 -m {program} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    return guarded(benches[argv[0]])


def main(argv=None):
    return command(BENCHES, sys.argv[1:] if argv is None else argv, "blongm.bench")


if __name__ == "__main__":
    sys.exit(main())
