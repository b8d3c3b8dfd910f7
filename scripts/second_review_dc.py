#!/usr/bin/env python3
"""DC points of gs_buf_1 and gs_bias at the supply and temperature ends."""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SECTIONS = {"tt": ("hbt_typ", "res_typ", "mos_tt"), "ss": ("hbt_wcs", "res_wcs", "mos_ss")}


def netlist():
    # Call the MOS as a subcircuit (X), because the kit's ngspice model defines it as one.
    buf = (ROOT / "cells" / "gs_buf_1.cdl").read_text()
    buf = re.sub(r"^M(\S+) ", r"XM\1 ", buf, flags=re.M)
    return buf + (ROOT / "cells" / "gs_bias.cdl").read_text()


def run(proc, vcc, temp, en, work):
    hbt, res, mos = SECTIONS[proc]
    deck = f"""* second review DC point: {proc} {vcc} V {temp} C EN={'1.2' if en else '0'}
.lib {MODELS}/cornerHBT.lib {hbt}
.lib {MODELS}/cornerRES.lib {res}
.lib {MODELS}/cornerMOSlv.lib {mos}
{netlist()}
.temp {temp}
VCC VCC 0 {vcc}
VAP AP 0 {vcc}
VAN AN 0 {vcc - 0.3}
VEN EN 0 {1.2 if en else 0}
XB VB VCC 0 gs_bias
XD AP AN YP YN EN VB VCC 0 gs_buf_1
.control
set num_threads=1
op
print v(YP) v(YN) v(VB) v(XD.TC) v(XD.RE) v(XD.CE)
.endc
.end
"""
    (work / "d.sp").write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    out = subprocess.run(["ngspice", "-b", "d.sp"], cwd=work, capture_output=True, text=True,
                         env=env, timeout=120).stdout
    v = {k: float(x) for k, x in re.findall(r"^(\S+) = ([-\d.e+]+)", out, re.M)}
    need = ["v(yp)", "v(yn)", "v(vb)", "v(xd.tc)", "v(xd.re)", "v(xd.ce)"]
    missing = [k for k in need if k not in v]
    if missing:
        sys.exit(f"second_review_dc: {proc} {vcc} {temp}: ngspice printed no {missing}")
    return v


def main():
    argparse.ArgumentParser(
        description="Print the swing (EN high) and the tail's Vce (EN low, 2.625 V) of the "
                    "committed schematics cells/gs_buf_1.cdl and cells/gs_bias.cdl with the "
                    "kit's models, one ngspice run a point.").parse_args()

    with tempfile.TemporaryDirectory() as tmp:
        work = Path(tmp)
        (work / ".spiceinit").write_text((KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text())

        # swing at the supply and temperature ends
        print("case 1: swing, EN high", flush=True)
        print("process  VCC(V)  T(C)  swing(V)  error(%)  VB(V)", flush=True)
        for proc, vcc, temp in [("tt", 2.5, 25), ("ss", 2.375, 125), ("tt", 2.625, 125),
                                ("ss", 2.625, 125), ("tt", 2.375, 25), ("ss", 2.375, 25)]:
            v = run(proc, vcc, temp, True, work)
            sw = v["v(yp)"] - v["v(yn)"]
            error = 100 * (sw - 0.3) / 0.3
            print(f"{proc:7}  {vcc:6}  {temp:4}  {sw:8.4f}  {error:+7.1f}  {v['v(vb)']:.3f}", flush=True)

        # tail Vce with EN low
        print("case 3: EN low, 2.625 V", flush=True)
        print("process  T(C)  QT Vce(V)  QD Vce(V)  QT Vce/1.6", flush=True)
        for proc, temp in [("tt", 125), ("ss", 125), ("tt", 25), ("tt", -40), ("ss", -40)]:
            v = run(proc, 2.625, temp, False, work)
            qt = v["v(xd.tc)"] - v["v(xd.re)"]
            qd = v["v(xd.ce)"] - v["v(xd.tc)"]
            print(f"{proc:7}  {temp:4}  {qt:9.3f}  {qd:9.3f}  {qt / 1.6:10.3f}", flush=True)


if __name__ == "__main__":
    main()
