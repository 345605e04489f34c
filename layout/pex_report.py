"""Prints the extracted figures of the core after make pex.

The core's area and the follower's phase margin at each corner come from
signoff's report of signoff/almond_core.toml. The wiring capacitance of each
net between blocks is the sum of the extracted capacitors on it, to every other
net, set against its estimate in cells/almond_drive_wires.spice.

    python layout/pex_report.py
"""
import json
import os
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build/extracted/almond_drive.spice")
REPORT = os.path.join(ROOT, "build/signoff/almond_core/report.json")
VALUES = os.path.join(ROOT, "build/signoff/almond_core/spec/values.csv")
WIRES = os.path.join(ROOT, "cells/almond_drive_wires.spice")
NETS = ["gp", "gn", "tl", "ml", "pbias", "pcasc", "ncasc", "nbias", "out"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def fail(msg):
    sys.exit(f"pex_report.py: {msg}")


def farads(text):
    text = text.lower().rstrip("f") if text.lower().endswith("ff") else text.lower()
    try:
        return float(text[:-1]) * SCALE[text[-1]] if text[-1] in SCALE else float(text)
    except (ValueError, IndexError):
        fail(f"cannot read the value {text!r}")


def capacitance(path):
    """Capacitance on each net: {net: farads}, each capacitor counted on both its nets."""
    if not os.path.exists(path):
        fail(f"missing {path}; run make pex")
    total = defaultdict(float)
    for line in open(path):
        tok = line.split()
        if tok and tok[0][0] in "Cc" and len(tok) >= 4:
            value = farads(tok[3])
            total[tok[1]] += value
            total[tok[2]] += value
    return total


def main():
    extracted = capacitance(EXTRACTED)
    estimate = capacitance(WIRES)
    missing = [n for n in NETS if n not in extracted or n not in estimate]
    if missing:
        fail(f"net {', '.join(missing)} not found in the extracted netlist or the estimates")
    if not os.path.exists(REPORT):
        fail(f"missing {REPORT}; signoff run signoff/almond_core.toml did not finish")
    report = json.load(open(REPORT))
    figures = report.get("figures", {})
    area = figures.get("almond_drive.area_um2")
    if area is None:
        fail("the report has no almond_drive.area_um2")

    print(f"core area          {area:.0f} um2 (extracted layout)")
    print("wiring capacitance, extracted layout against the estimate in cells/almond_drive_wires.spice")
    print(f"  {'net':8s} {'extracted':>10s} {'estimate':>10s}")
    for n in NETS:
        print(f"  {n:8s} {extracted[n] * 1e15:8.1f} fF {estimate[n] * 1e15:7.1f} fF")
    if not os.path.exists(VALUES):
        fail(f"missing {VALUES}")
    pm = [row.strip().split(",") for row in open(VALUES) if row.startswith("pm,")]
    if not pm or any(len(r) != 5 or r[4] != "layout" for r in pm):
        fail("no phase margin on the extracted layout in " + VALUES)
    print("phase margin of the follower on the extracted core, at least 55 deg")
    for _, corner, value, unit, _ in pm:
        print(f"  {corner:8s} {float(value):6.1f} {unit}")
    print(f"verdict            {report.get('verdict', 'none')}")


if __name__ == "__main__":
    main()
