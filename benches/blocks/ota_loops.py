# ------------------------------------------------------------------------------
# ota_loops.py  Loop gains of the OTA's internal loops
# ------------------------------------------------------------------------------
import os
import sys
import traceback

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from blongm import MeasurementError, margin, netlist
from blongm.spice import Ngspice

# ---- Loops: name, net, terminals of the driving side -------------------------
LOOPS = (
    ("cmfb",   "vf", ["xmen2", "xme2a", "xme2b"]),
    ("header", "vh", ["xmns", "xmpr"]),
)

FIXTURE = """
vdd    vdd   0     {vdd}
bib    ib    0     i=100n*(temper+273.15)/300
xrn    vcm   vcm   0     0     sky130_fd_pr__nfet_01v8_lvt  L=1 W=320  nf=16
+ ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'
xrp    vcm   vcm   vdd   vdd   sky130_fd_pr__pfet_01v8_lvt  L=2 W=304  nf=16
+ ad='W*0.29' as='W*0.29' pd='2*(W+0.29)' ps='2*(W+0.29)' nrd='0.29/W' nrs='0.29/W'
evcm   vcmb  0     vcm   0     1
xdut   vdd 0 xp xn outp outn vcm ib  ota
vxp    xp    vcmb  0
vxn    xn    vcmb  0
rlp    outp  vcmb  800k
rln    outn  vcmb  800k
clp    outp  0     2p
cln    outn  0     2p
.nodeset v(outp)={half} v(outn)={half} v(xdut.vsn)=0.03 v(xdut.vsp)={top}
.end
"""


def main():
    run_dir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    header = os.environ.get("SIGNOFF_HEADER")
    cells = os.environ.get("SIGNOFF_NETLIST")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not header or not cells or not np.isfinite(vdd):
        raise MeasurementError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")

    # ---- Cut every loop with a double-injection probe ------------------------
    text = open(cells).read()
    probes = []
    for i, (name, net, move) in enumerate(LOOPS):
        text, (a, b) = netlist.cut_net(text, "ota", net, move, f"l{i}", "a")
        probes.append((name, f"l{i}", a, b))
    cut = os.path.join(run_dir, "ota_cut.spice")
    with open(cut, "w") as fh:
        fh.write(text)
    deck = os.path.join(run_dir, "ota_loops.sp")
    with open(deck, "w") as fh:
        fh.write("* ota_loops: OTA loop gains\n")
        fh.write(f".include {header}\n.include {cut}\n")
        fh.write(FIXTURE.format(vdd=vdd, half=vdd / 2, top=vdd - 0.03))

    # ---- Loop gain, crossover and margin -------------------------------------
    sp = Ngspice(log=open(os.path.join(run_dir, "ota_loops.ngspice.log"), "w"))
    sp.load(deck)
    sp.cmd("op")
    vocm = (sp.vec("v(outp)")[0] + sp.vec("v(outn)")[0]) / 2 - sp.vec("v(vcm)")[0]
    print(f"vocm_err_mv = {vocm * 1e3:.4g}", flush=True)
    for name, tag, a, b in probes:
        runs = []
        for vac, iac in ((1, 0), (0, 1)):
            sp.cmd(f"alter @v.xdut.v{tag}[acmag]={vac}")
            sp.cmd(f"alter @i.xdut.i{tag}[acmag]={iac}")
            sp.cmd("ac dec 40 1 10meg")
            runs.append((sp.vec(f"v(xdut.{a})"), sp.vec(f"v(xdut.{b})"),
                         sp.vec(f"i(v.xdut.v{tag})")))
        sp.cmd(f"alter @i.xdut.i{tag}[acmag]=0")
        freq = sp.vec("frequency").real
        loop = margin.double_injection(runs[0][0], runs[0][1], runs[1][2])
        r = margin.phase_margin(freq, loop, rhp_poles=0)
        print(f"{name}_t0_db = {20 * np.log10(abs(loop[0])):.4g}", flush=True)
        print(f"{name}_fu_khz = {r['f_c'] / 1e3:.4g}", flush=True)
        print(f"{name}_pm_deg = {r['pm_deg']:.4g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except Exception:
        traceback.print_exc()
        sys.exit(1)
