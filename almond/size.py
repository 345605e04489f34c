"""The cells' sizes against the budgets of the plan, at every corner.

    python -m almond.size --cl 5p --gbw 12e6

Device sizes come from cells/*.spice, gm/ID, Vgs and Vdsat from the tables of
make gmid (build/gmid), the corners from signoff/almond.limits.toml and the MIM
capacitance from the kit's parameter files. Branch currents are the 10 uA
reference times the mirror ratios (W/L) of the cells. The output stage's
currents solve the two translinear loops of the class-AB control. Every budget
line says met or MISSED. Any miss, and any bad input, exits with status 1.

The tables hold each source and body together. So the body effect of the
floating NMOS and of the second NMOS diode is left out, and the two roughly
cancel in their loop.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from almond.cells import CellError, read_cells, read_corners, spice_number
from almond.gmid import W as TABLE_W
from almond.gmid import GmidError, read_table

ROOT = Path(__file__).resolve().parents[1]
IREF = 10e-6
VCM = 0.6
RLOAD = 20e3
RF = 20e3
SWING = 0.2
SLEW_MIN = 10.0
OFFSET_TARGET = 1.6
SINK_ROOM = 0.15
# Pelgrom sigma of Vth times the root of W L, mV um
PELGROM = {"pfet_01v8_lvt": 10.9, "pfet_01v8": 5.9, "nfet_01v8_lvt": 5.5, "nfet_01v8": 3.4}

# role, cell, instance, model of the architecture's block table
DEVICES = {
    "ref": ("almond_bias", "XMN1", "nfet_01v8"),
    "ref_copy": ("almond_bias", "XMN2", "nfet_01v8"),
    "pbias": ("almond_bias", "XMP1", "pfet_01v8"),
    "nbias_src": ("almond_bias", "XMP5", "pfet_01v8"),
    "nbias": ("almond_bias", "XMN5", "nfet_01v8"),
    "tail": ("almond_fold", "XMTAIL", "pfet_01v8"),
    "pair": ("almond_fold", "XM1", "pfet_01v8_lvt"),
    "pair_b": ("almond_fold", "XM2", "pfet_01v8_lvt"),
    "top": ("almond_fold", "XMTO", "pfet_01v8"),
    "top_b": ("almond_fold", "XMTM", "pfet_01v8"),
    "pcas": ("almond_fold", "XMCO", "pfet_01v8"),
    "ncas": ("almond_fold", "XMNCO", "nfet_01v8"),
    "mirror": ("almond_fold", "XMBO", "nfet_01v8"),
    "mirror_b": ("almond_fold", "XMBM", "nfet_01v8"),
    "fp": ("almond_classab", "XMFP", "pfet_01v8_lvt"),
    "fn": ("almond_classab", "XMFN", "nfet_01v8_lvt"),
    "pd1": ("almond_classab", "XMPD1", "pfet_01v8_lvt"),
    "pd2": ("almond_classab", "XMPD2", "pfet_01v8_lvt"),
    "psink": ("almond_classab", "XMPS", "nfet_01v8"),
    "nd1": ("almond_classab", "XMND1", "nfet_01v8_lvt"),
    "nd2": ("almond_classab", "XMND2", "nfet_01v8_lvt"),
    "nsrc": ("almond_classab", "XMNS", "pfet_01v8"),
    "po": ("almond_output", "XMPO", "pfet_01v8_lvt"),
    "no": ("almond_output", "XMNO", "nfet_01v8_lvt"),
}
# each Miller capacitor is drawn as an array of MIM units XCP1, XCP2 and so on
CAPS = {"cp": ("almond_miller", "XCP"), "cn": ("almond_miller", "XCN")}
# drain on gate, looked up in the diode rows of the tables
DIODES = ("pd1", "pd2", "nd1", "nd2")
PAIRS = (("pair", "pair_b"), ("top", "top_b"), ("mirror", "mirror_b"))


class SizeError(Exception):
    pass


class Curves:
    """One device type and L at one corner, as functions of ID/W."""

    def __init__(self, table, l, diode, what):
        what = f"{what}{', diode' if diode else ''}"
        keep = np.isclose(table["l_um"], l, rtol=0, atol=1e-4) & (table["diode"] == diode)
        if not keep.any():
            raise SizeError(f"{what}: no rows for L = {l:g} um (make gmid takes the L of the cells)")
        t = {k: v[keep] for k, v in table.items()}
        order = np.argsort(t["vgs_v"])
        t = {k: v[order] for k, v in t.items()}
        # ID/W must rise with Vgs for a lookup in either direction
        rising = np.concatenate(([True], t["id_w"][1:] > np.maximum.accumulate(t["id_w"])[:-1]))
        t = {k: v[rising] for k, v in t.items()}
        if t["id_w"].size < 4 or (np.diff(t["id_w"]) <= 0).any():
            raise SizeError(f"{what}, L = {l:g} um: ID/W does not rise with Vgs")
        self.t, self.x, self.what = t, np.log(t["id_w"]), f"{what}, L = {l:g} um"

    def at(self, id_w, name):
        if not self.t["id_w"][0] <= id_w <= self.t["id_w"][-1]:
            raise SizeError(f"{self.what}: ID/W = {id_w:.4g} A/m is outside the table "
                            f"({self.t['id_w'][0]:.3g} to {self.t['id_w'][-1]:.3g})")
        return float(np.interp(np.log(id_w), self.x, self.t[name]))

    def id_w(self, vgs):
        """ID/W at a given |Vgs|, held at the table's ends outside it."""
        return float(np.exp(np.interp(vgs, self.t["vgs_v"], self.x)))


class Lookup:
    """Lookups of every role's device at one corner."""

    def __init__(self, corner, cells, gmid_dir):
        self.c = corner
        self.cells = cells
        self.curves = {}
        self.tables = {}
        self.gmid_dir = Path(gmid_dir)

    def _curves(self, role):
        d = self.cells[role]
        diode = int(role in DIODES)
        key = (d.model, round(d.l, 4), diode)
        if key not in self.curves:
            if d.model not in self.tables:
                path = self.gmid_dir / f"{d.model}_{self.c.name}.csv"
                if not path.exists():
                    raise SizeError(f"{path} is missing: run make gmid")
                self.tables[d.model] = read_table(path)
                head = path.read_text().splitlines()[1]
                if f"vdd {self.c.vdd:g} V, {self.c.temp:g} C" not in head:
                    raise SizeError(f"{path}: header {head!r} is not corner {self.c.name}")
            self.curves[key] = Curves(self.tables[d.model], d.l, diode, f"{d.model} at {self.c.name}")
        return self.curves[key]

    def get(self, role, current, name):
        d = self.cells[role]
        return self._curves(role).at(current / (d.w * 1e-6), name)

    def gm(self, role, current):
        return self.get(role, current, "gm_id") * current

    def span(self, role):
        """Currents that the table covers for this device."""
        t = self._curves(role).t["id_w"]
        return t[0] * self.cells[role].w * 1e-6, t[-1] * self.cells[role].w * 1e-6

    def current(self, role, vgs):
        d = self.cells[role]
        return self._curves(role).id_w(vgs) * d.w * 1e-6


def mim(pdk_root, setting):
    """Area capacitance in F/um2 and edge growth in um of cap_mim_m3_1."""
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous" / f"parameters_cap_{setting}.spice"
    try:
        text = path.read_text()
    except OSError as e:
        raise SizeError(f"cannot read the kit's MIM parameters {path}: {e.strerror}") from None
    out = []
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        m = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                      text, re.M)
        if not m:
            raise SizeError(f"{path}: no line '.param {name} = {{A+corner_factor*B}}'")
        out.append(float(m.group(1)) + float(m.group(2)))  # corner_factor = 1 in every section
    return out[0], out[1] * 1e6


def mirror_currents(cells):
    """Branch currents from the 10 uA reference and the W/L ratios of the cells."""
    r = {k: d.ratio for k, d in cells.items()}
    ip = IREF * r["ref_copy"] / r["ref"]
    i = {"pbias": ip, "tail": ip * r["tail"] / r["pbias"], "top": ip * r["top"] / r["pbias"],
         "nsrc": ip * r["nsrc"] / r["pbias"]}
    i["psink"] = ip * r["nbias_src"] / r["pbias"] * r["psink"] / r["nbias"]
    i["pair"] = i["tail"] / 2
    i["mirror"] = i["top"] + i["pair"]
    return i


def output_stage(k, i, out):
    """Currents of the floating pair and the output devices at a given output level.

    The floating pair carries the top source's current whatever the output does.
    The PMOS loop holds Vsg(PD1) + Vsg(PD2) = Vsg(PO) + Vsg(FP), the NMOS loop
    Vgs(ND1) + Vgs(ND2) = Vgs(NO) + Vgs(FN), and PO less NO feeds the load and the
    feedback resistor.
    """
    vp = k.get("pd1", i["psink"], "vgs_v") + k.get("pd2", i["psink"], "vgs_v")
    vn = k.get("nd1", i["nsrc"], "vgs_v") + k.get("nd2", i["nsrc"], "vgs_v")
    load = out / RLOAD + (out - VCM) / RF
    top = i["top"]

    def split(x):
        ipo = k.current("po", vp - k.get("fp", x, "vgs_v"))
        ino = k.current("no", vn - k.get("fn", top - x, "vgs_v"))
        return ipo, ino

    def f(x):
        ipo, ino = split(x)
        return ipo - ino - load

    # both floating devices inside their tables
    lo = max(top * 1e-3, 1.001 * k.span("fp")[0], top - 0.999 * k.span("fn")[1])
    hi = min(top * (1 - 1e-3), 0.999 * k.span("fp")[1], top - 1.001 * k.span("fn")[0])
    if lo >= hi:
        raise SizeError(f"class-AB loops at {k.c.name}: the floating pair's tables do not cover {1e6 * top:.1f} uA")
    try:
        if f(lo) * f(hi) > 0:
            raise SizeError(f"{k.c.name}: the class-AB loops have no solution at out = {out:.3g} V")
        x = brentq(f, lo, hi, xtol=1e-12)
    except SizeError as e:
        raise SizeError(f"class-AB loops at {k.c.name}, out = {out:.3g} V: {e}") from None
    ipo, ino = split(x)
    vsg = k.get("po", ipo, "vgs_v")
    vgs = k.get("no", ino, "vgs_v")
    return {"fp": x, "fn": top - x, "po": ipo, "no": ino, "vsg_po": vsg, "vgs_no": vgs}


class Report:
    def __init__(self):
        self.lines, self.misses, self.count = [], [], 0

    def head(self, text):
        self.lines.append(text)

    def info(self, label, value):
        self.lines.append(f"  {label:<44} {value}")

    def budget(self, corner, label, value, against, ok):
        self.count += 1
        verdict = "met" if ok else "MISSED"
        self.lines.append(f"  {label:<44} {value:<22} {against:<22} {verdict}")
        if not ok:
            self.misses.append(f"{corner}: {label}: {value} {against}")


def cap_units(cells, role):
    cell, prefix = CAPS[role]
    units = [d for (c, name), d in sorted(cells.items())
             if c == cell and re.fullmatch(rf"{prefix}\d*", name)]
    if not units:
        raise SizeError(f"{cell} has no device {prefix} or {prefix}1, {prefix}2 and on in the cells")
    return units


def check_models(cells):
    bad = []
    for role, (cell, name, model) in DEVICES.items():
        d = cells.get((cell, name))
        if d is None:
            raise SizeError(f"{cell} has no device {name} in the cells")
        if d.model != model:
            bad.append(f"{name} in {cell} is {d.model}, the architecture has {model}")
    for role in CAPS:
        for d in cap_units(cells, role):
            if d.model != "cap_mim_m3_1":
                bad.append(f"{d.name} in {d.cell} is {d.model}, the architecture has cap_mim_m3_1")
    for a, b in PAIRS:
        da, db = (cells[DEVICES[r][:2]] for r in (a, b))
        if (da.model, da.w, da.l, da.nf) != (db.model, db.w, db.l, db.nf):
            bad.append(f"{da.name} and {db.name} in {da.cell} differ, so they do not match")
    return bad


def corner_report(rep, k, cells, cc, gbw, cl):
    c = k.c
    i = mirror_currents(cells)
    rest = output_stage(k, i, c.vdd / 2)
    top_end = output_stage(k, i, c.vdd - SWING)
    bottom_end = output_stage(k, i, SWING)
    u = 1e6

    rep.head(f"corner {c.name}: {c.process}, {c.vdd:g} V, {c.temp:g} C, MIM {c.cap}")
    rep.info("currents, uA", f"tail {u * i['tail']:.1f}, pair {u * i['pair']:.1f}, top {u * i['top']:.1f}, "
             f"mirror {u * i['mirror']:.1f}, loops {u * i['psink']:.1f} and {u * i['nsrc']:.1f}")
    rep.info("output stage at rest, uA", f"PO {u * rest['po']:.0f}, NO {u * rest['no']:.0f}, "
             f"FP {u * rest['fp']:.1f}, FN {u * rest['fn']:.1f}")

    gm1 = k.gm("pair", i["pair"])
    rep.info("gm1", f"{u * gm1:.0f} uS at gm/ID {gm1 / i['pair']:.1f} /V")
    rep.info("Cc, both Miller capacitors", f"{cc * 1e12:.3f} pF")
    g = gm1 / (2 * np.pi * cc)
    rep.budget(c.name, "GBW = gm1/(2 pi Cc)", f"{g / 1e6:.1f} MHz", f"at least {gbw / 1e6:g} MHz", g >= gbw)
    sr = i["tail"] / cc / 1e6
    rep.budget(c.name, "internal slew I_tail/Cc", f"{sr:.1f} V/us", f"at least {SLEW_MIN:g} V/us", sr >= SLEW_MIN)

    vp = k.get("po", top_end["po"], "vdsat_v")
    rep.budget(c.name, f"swing top, PO Vdsat at {u * top_end['po']:.0f} uA", f"{1e3 * vp:.0f} mV",
               f"at most {1e3 * SWING:.0f} mV", vp <= SWING)
    vn = k.get("no", bottom_end["no"], "vdsat_v")
    rep.budget(c.name, f"swing bottom, NO Vdsat at {u * bottom_end['no']:.0f} uA", f"{1e3 * vn:.0f} mV",
               f"at most {1e3 * SWING:.0f} mV", vn <= SWING)

    def stack(label, parts, room, least=0.0, join="+"):
        need = sum(parts) if join == "+" else max(parts)
        text = f" {join} ".join(f"{1e3 * v:.0f}" for v in parts)
        rep.budget(c.name, label, f"Vdsat {text} mV", f"room {1e3 * room:.0f} mV", room >= max(need, least))

    stack("top source + cascode under gp",
          [k.get("top", i["top"], "vdsat_v"), k.get("pcas", i["top"], "vdsat_v")], rest["vsg_po"])
    stack("mirror + cascode under gn",
          [k.get("mirror", i["mirror"], "vdsat_v"), k.get("ncas", i["top"], "vdsat_v")], rest["vgs_no"])
    stack("tail under the pair", [k.get("tail", i["tail"], "vdsat_v")],
          c.vdd - VCM - k.get("pair", i["pair"], "vgs_v"))
    stack("floating pair FP, FN across gp - gn",
          [k.get("fp", rest["fp"], "vdsat_v"), k.get("fn", rest["fn"], "vdsat_v")],
          c.vdd - rest["vsg_po"] - rest["vgs_no"], join="or")
    stack(f"PMOS loop sink, room {1e3 * SINK_ROOM:.0f} mV or more", [k.get("psink", i["psink"], "vdsat_v")],
          c.vdd - k.get("pd1", i["psink"], "vgs_v") - k.get("pd2", i["psink"], "vgs_v"), SINK_ROOM)
    stack("NMOS loop source", [k.get("nsrc", i["nsrc"], "vdsat_v")],
          c.vdd - k.get("nd1", i["nsrc"], "vgs_v") - k.get("nd2", i["nsrc"], "vgs_v"))

    shares = []
    for role, current in (("pair", i["pair"]), ("top", i["top"]), ("mirror", i["mirror"])):
        d = cells[role]
        ratio = k.gm(role, current) / gm1
        share = np.sqrt(2) * PELGROM[d.model] / np.sqrt(d.area) * ratio
        shares.append(share)
        rep.info(f"offset share, {d.name} ({d.area:.0f} um2)", f"gm/gm1 {ratio:.2f}, {share:.2f} mV")
    sigma = float(np.sqrt(np.sum(np.square(shares))))
    if c.name == "tt":
        rep.budget(c.name, "offset sigma, root sum of squares", f"{sigma:.2f} mV",
                   f"at most {OFFSET_TARGET:g} mV", sigma <= OFFSET_TARGET)
    else:
        rep.info("offset sigma, root sum of squares", f"{sigma:.2f} mV (judged at tt only)")

    gmo = k.gm("po", rest["po"]) + k.gm("no", rest["no"])
    c1 = sum(k.get(r, rest[r], "cgg_f") * cells[r].w / TABLE_W for r in ("po", "no"))
    p2 = gmo * cc / (c1 * cl + cc * (c1 + cl)) / (2 * np.pi)
    rep.info("second pole, output gates' cgg and CL only",
             f"{p2 / 1e6:.0f} MHz, {p2 / g:.1f} times GBW (gm_out {1e3 * gmo:.2f} mS, C1 {1e12 * c1:.2f} pF)")


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m almond.size", description=__doc__.splitlines()[0])
    p.add_argument("--cl", default="5p", help="load capacitance, SPICE suffixes allowed (5p)")
    p.add_argument("--gbw", default="12e6", help="GBW to meet at every corner, Hz (12e6)")
    p.add_argument("--cells", default=str(ROOT / "cells"))
    p.add_argument("--gmid", default=str(ROOT / "build" / "gmid"))
    p.add_argument("--limits", default=str(ROOT / "signoff" / "almond.limits.toml"))
    p.add_argument("--corners", help="comma-separated corner names (all of the limits file)")
    args = p.parse_args(argv)
    try:
        try:
            cl, gbw = spice_number(args.cl), spice_number(args.gbw)
        except ValueError as e:
            raise SizeError(str(e)) from None
        if not (cl > 0 and gbw > 0):
            raise SizeError("--cl and --gbw must be positive")
        if "PDK_ROOT" not in os.environ:
            raise SizeError("PDK_ROOT is not set, so the MIM capacitance cannot be read")
        corners = read_corners(args.limits)
        if args.corners:
            names = args.corners.split(",")
            unknown = set(names) - {c.name for c in corners}
            if unknown:
                raise SizeError(f"unknown corners {', '.join(sorted(unknown))}")
            corners = [c for c in corners if c.name in names]
        found = read_cells(args.cells)
        bad = check_models(found)
        if bad:
            print("size: device types or matching against the architecture:")
            for b in bad:
                print(f"  {b}")
            sys.exit(1)
        cells = {role: found[cell, name] for role, (cell, name, _) in DEVICES.items()}
        rep = Report()
        for c in corners:
            ca, dw = mim(os.environ["PDK_ROOT"], {"high": "high", "low": "low"}.get(c.cap, "nom"))
            cc = sum(ca * (d.w + dw) * (d.l + dw) for r in CAPS for d in cap_units(found, r))
            rep.head("")
            corner_report(rep, Lookup(c, cells, args.gmid), cells, cc, gbw, cl)
            rep.info("MIM, from the kit's parameter files", f"{ca * 1e15:.3f} fF/um2, edges grow {dw:.3f} um")
    except (SizeError, CellError, GmidError) as e:
        sys.exit(f"size: {e}")
    print(f"size: CL {cl * 1e12:g} pF, GBW {gbw / 1e6:g} MHz, tables in {args.gmid}")
    print("\n".join(rep.lines))
    print()
    if rep.misses:
        print(f"size: {len(rep.misses)} of {rep.count} budget lines missed:")
        for m in rep.misses:
            print(f"  {m}")
        sys.exit(1)
    print(f"size: all {rep.count} budget lines met")


if __name__ == "__main__":
    main()
