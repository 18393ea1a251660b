# ------------------------------------------------------------------------------
# mismatch.py  Untrimmed 18 dB gain under each device group's mismatch
# ------------------------------------------------------------------------------
"""`python3 -m blongm.mismatch GROUP` runs under signoff, one sample a run;
`python3 -m blongm.mismatch reach` gives the trim's reach in gain at a corner;
`python3 -m blongm.mismatch summary RUN_DIR` reads a finished signoff sim folder."""
import glob
import math
import os
import re
import sys

from . import MeasurementError, netlist

CELLS = ("ota", "gmneg", "cgmref", "rnet", "cfb")
GAIN_TARGET = 8.0
CODE = 8
FIGURE = "gain_err_untrimmed_pct"

# ---- Device groups -----------------------------------------------------------
# (cell, instance names) of each group; names are the schematic's, so a group run
# needs --schematic. None draws every device's mismatch.
GROUPS = {
    "all":          None,
    "none":         (),
    "ref_core":     (("cgmref", r"XMP0|XMP1|XMPK\d+|XMN3|XMN4|XMNX"),),
    "ref_rs":       (("cgmref", r"XRS\w+"),),
    "ref_mirrors":  (("cgmref", r"XMN5|XMN6"),),
    "ref_other":    (("cgmref", r"XMS\d+|XMV\d+|XCK"),),
    "dac":          (("gmneg", r"XMB|XMD\w*|XMN|XMI\dt[pn]"),),
    "sinks":        (("gmneg", r"XML\d[ab]|XMRL"),),
    "tails":        (("gmneg", r"XMT\d|XMS\w+|XMI\d[pn]"),),
    "replica":      (("gmneg", r"XMR|XMRT|XMRD|XMRM|XMRP|XMRQ|XMW\w+|XMK\w+|XC\w+"),),
    "pairs":        (("gmneg", r"XM\d[ab]"),),
    "rnet":         (("rnet", r"\w+"),),
    "ota":          (("ota", r"\w+"),),
    "cfb":          (("cfb", r"\w+"),),
    # parts of the groups above
    "ref_gm":         (("cgmref", r"XMP1\w*"),),
    "ref_k":          (("cgmref", r"XMPK\d+"),),
    "ref_mn34":       (("cgmref", r"XMN3|XMN4"),),
    "ref_loop":       (("cgmref", r"XMP0|XMNX"),),
    "ref_mn6":        (("cgmref", r"XMN6"),),
    "dac_main":       (("gmneg", r"XMB|XMD"),),
    "dac_bits":       (("gmneg", r"XMD\d\w*|XMI\dt[pn]"),),
    "sink_diode":     (("gmneg", r"XMN"),),
    "cell_sinks":     (("gmneg", r"XML\d[ab]"),),
    "replica_sink":   (("gmneg", r"XMRL"),),
    "replica_pair":   (("gmneg", r"XMR|XMRT"),),
    "replica_mirror": (("gmneg", r"XMRD|XMRM|XMRP|XMRQ"),),
    "well_loop":      (("gmneg", r"XMW\w+"),),
    "kick":           (("gmneg", r"XMK\w+|XC\w+"),),
}
SPLIT = ("ref_core", "ref_rs", "ref_mirrors", "ref_other", "dac", "sinks", "tails",
         "replica", "pairs", "rnet", "ota", "cfb")
PARTS = tuple(name for name in GROUPS if name not in SPLIT + ("all", "none"))


# ---- Netlist rewrite ---------------------------------------------------------
def _logical_lines(text):
    """Netlist lines with their '+' continuations joined to them, as lists of
    physical lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1].append(raw)
        else:
            lines.append([raw])
    return lines


def silence(cells_text, group):
    """The cells' netlist with every device's mismatch off except the group's.

    The kit's devices read the parameter mismatch_factor through the scope they are
    expanded in, so a .param in a cell turns off every device under it, and a
    wrapper subcircuit around one instance turns that one back on. The random draws
    are taken in the same order either way, so sample k of a group run sees the
    same draws for the group's devices as sample k of the full run."""
    if group not in GROUPS:
        raise MeasurementError(f"unknown group {group!r}")
    rules = GROUPS[group]
    if rules is None:
        return cells_text
    patterns = {}
    for cell, names in rules:
        patterns.setdefault(cell, []).append(re.compile(names, re.IGNORECASE))

    out, wrappers = [], []
    found = set()
    matched = {cell: 0 for cell in patterns}
    cell = None
    for phys in _logical_lines(cells_text):
        words = " ".join(line.lstrip("+") for line in phys).split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1]
            out += phys
            if cell in CELLS:
                found.add(cell)
                out.append(".param mismatch_factor=0")
            continue
        if head.startswith(".ends"):
            cell = None
        name = words[0] if words else ""
        if (cell in patterns and name[:1].lower() == "x"
                and any(p.fullmatch(name) for p in patterns[cell])):
            nodes = list(dict.fromkeys(netlist.instance(" ".join(words))[1]))
            wrapper = f"mm_{cell}_{name.lower()}"
            wrappers += [f".subckt {wrapper} {' '.join(nodes)}",
                         ".param mismatch_factor=1", *phys, f".ends {wrapper}"]
            out.append(f"{name}_mm {' '.join(nodes)} {wrapper}")
            matched[cell] += 1
            continue
        out += phys

    missing = [c for c in CELLS if c not in found]
    if missing:
        raise MeasurementError(f"no .subckt for {', '.join(missing)} in the cells")
    empty = [c for c, n in matched.items() if n == 0]
    if empty:
        raise MeasurementError(f"group {group} matches no instance in {', '.join(empty)}")
    return "\n".join(wrappers + out) + "\n"


# ---- Statistics --------------------------------------------------------------
def stats(values):
    """(mean, sample standard deviation) of two or more finite numbers."""
    values = list(values)
    if len(values) < 2:
        raise MeasurementError("a spread needs at least two samples")
    for v in values:
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise MeasurementError(f"sample value {v!r} is not a finite number")
    mean = sum(values) / len(values)
    var = sum((v - mean) ** 2 for v in values) / (len(values) - 1)
    return mean, math.sqrt(var)


def split(by_group, nominal, groups=None):
    """Terms of the spread from per-sample runs of each group alone.

    by_group: {group: {sample: figure}}, with the samples of the full run under
    "all"; nominal: the figure with no mismatch; groups: the disjoint groups that
    add up to the whole (default every one but all and none). Returns rows of
    (group, sigma of the group's shift, share of the full variance) sorted largest
    first, the root sum of squares of the terms, the full run's sigma, and the
    largest per-sample residual of the full run against the nominal plus every
    group's shift (a test of linearity)."""
    if "all" not in by_group:
        raise MeasurementError("the full run (group all) is missing")
    full = by_group["all"]
    if groups is None:
        groups = [g for g in by_group if g not in ("all", "none")]
    missing = [g for g in groups if g not in by_group]
    if missing:
        raise MeasurementError(f"no runs of {', '.join(missing)}")
    if not groups:
        raise MeasurementError("no group runs to split the spread into")
    _, full_sigma = stats(full.values())
    rows = []
    for g in groups:
        _, sigma = stats(v - nominal for v in by_group[g].values())
        rows.append((g, sigma, (sigma / full_sigma) ** 2 if full_sigma else float("nan")))
    rows.sort(key=lambda r: -r[1])
    rss = math.sqrt(sum(r[1] ** 2 for r in rows))

    common = [k for k in full if all(k in by_group[g] for g in groups)]
    residual = max((abs(full[k] - nominal - sum(by_group[g][k] - nominal for g in groups))
                    for k in common), default=float("nan"))
    return rows, rss, full_sigma, residual


# ---- Reading a signoff sim folder --------------------------------------------
def read_samples(run_dir, bench, figure=FIGURE, corner="tt"):
    """{sample number: figure} from RUN_DIR/spec/BENCH/CORNER_sample_K/command.log."""
    pattern = os.path.join(run_dir, "spec", bench, f"{corner}_sample_*", "command.log")
    found = {}
    for path in glob.glob(pattern):
        k = int(path.split("_sample_")[-1].split(os.sep)[0])
        found[k] = read_figure(path, figure)
    if not found:
        raise MeasurementError(f"no samples of {bench} under {run_dir}")
    return found


def read_nominal(run_dir, bench, figure=FIGURE, corner="tt"):
    return read_figure(os.path.join(run_dir, "spec", bench, corner, "command.log"), figure)


def read_figure(path, figure):
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    values = []
    for line in open(path):
        m = re.match(rf"\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", line)
        if m:
            try:
                values.append(float(m.group(1)))
            except ValueError as exc:
                raise MeasurementError(f"{path}: garbled {figure}: {line.strip()}") from exc
    if len(values) != 1:
        raise MeasurementError(f"{path}: {len(values)} values of {figure}, not one")
    if not math.isfinite(values[0]):
        raise MeasurementError(f"{path}: {figure} is not finite")
    return values[0]


# ---- The bench ---------------------------------------------------------------
def bench(group):
    from .bench import Bench, TRIM_TEMP, TRIM_VDD, signoff_cells

    b = Bench(f"mm_{group}", cells_text=silence(signoff_cells(), group))
    b._levels = {}
    b.sp.temp(TRIM_TEMP)
    b.supply(TRIM_VDD)
    b.controls(18, CODE)
    gain = b.gain_1k()
    b.out("gain_18db", gain)
    b.out(FIGURE, (gain / GAIN_TARGET - 1) * 100)


def bench_reach():
    """Gain at the end codes and around code 8, 18 dB, 27 C, 0.6 V: the trim's reach
    in gain from code 8 and its step there."""
    from .bench import Bench, TRIM_TEMP, TRIM_VDD

    b = Bench("mm_reach")
    b._levels = {}
    b.sp.temp(TRIM_TEMP)
    b.supply(TRIM_VDD)
    gain = {}
    for code in (0, CODE - 1, CODE, CODE + 1, 15):
        b.controls(18, code)
        gain[code] = b.gain_1k()
    print("# gain at 18 dB by code: " + ", ".join(f"{c}: {g:.5f}" for c, g in gain.items()),
          flush=True)
    b.out(FIGURE, (gain[CODE] / GAIN_TARGET - 1) * 100)
    b.out("reach_up_pct", (gain[15] / gain[CODE] - 1) * 100)
    b.out("reach_down_pct", (gain[0] / gain[CODE] - 1) * 100)
    b.out("lsb_at_8_pct", (gain[CODE + 1] / gain[CODE - 1] - 1) * 50)


def summary(run_dir, out=sys.stdout):
    """Each sample, mean and sigma of every group bench found in RUN_DIR, and the
    split when the full run and the nominal are there."""
    benches = sorted(os.path.basename(p) for p in glob.glob(os.path.join(run_dir, "spec", "mm_*")))
    if not benches:
        raise MeasurementError(f"no mm_* benches under {run_dir}")
    by_group, nominal = {}, None
    for name in benches:
        group = name[len("mm_"):]
        samples = read_samples(run_dir, name)
        by_group[group] = samples
        mean, sigma = stats(samples.values())
        print(f"# {name}: " + ", ".join(f"{k}: {samples[k]:.3f}" for k in sorted(samples)),
              file=out)
        print(f"{name} samples = {len(samples)}", file=out)
        print(f"{name} mean_pct = {mean:.4g}", file=out)
        print(f"{name} sigma_pct = {sigma:.4g}", file=out)
        try:
            nominal = read_nominal(run_dir, name)
        except MeasurementError:
            pass
    terms = [g for g in SPLIT if g in by_group]
    if "all" in by_group and terms and nominal is not None:
        rows, rss, full_sigma, residual = split(by_group, nominal, terms)
        print(f"nominal_pct = {nominal:.4g}", file=out)
        for g, sigma, share in rows:
            mean, _ = stats(by_group[g].values())
            print(f"term {g:14s} sigma_pct = {sigma:.4g}  share = {share:.3f}  "
                  f"mean_shift_pct = {mean - nominal:+.3f}", file=out)
        print(f"root_sum_squares_pct = {rss:.4g}", file=out)
        print(f"full_sigma_pct = {full_sigma:.4g}", file=out)
        print(f"largest_residual_pct = {residual:.4g}", file=out)
        for g in (g for g in PARTS if g in by_group):
            mean, sigma = stats(v - nominal for v in by_group[g].values())
            print(f"part {g:14s} sigma_pct = {sigma:.4g}  mean_shift_pct = {mean:+.3f}",
                  file=out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    from .bench import guarded
    if len(argv) == 2 and argv[0] == "summary":
        return guarded(summary, argv[1])
    if argv == ["reach"]:
        return guarded(bench_reach)
    if len(argv) == 1 and argv[0] in GROUPS:
        return guarded(bench, argv[0])
    print(f"usage: python3 -m blongm.mismatch {{{','.join(GROUPS)}}} | reach | summary RUN_DIR",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
