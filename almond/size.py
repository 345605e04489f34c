"""The cells' sizes against the budgets of the plan, at every corner.

    python -m almond.size --cl 5p --gbw 12e6

Device sizes come from cells/*.spice, gm/ID, Vgs and Vdsat from the tables of
make gmid (build/gmid), the corners from signoff/almond.limits.toml and the MIM
capacitance and the mismatch coefficients from the kit's parameter files. Branch
currents are the 10 uA reference times the mirror ratios (W/L) of the cells. The
output stage's currents solve the two translinear loops of the class-AB control.

The offset, noise and phase-margin budgets take the first stage's gm, gds and
capacitances at the operating point of the follower at 0.6 V, and each device's
noise from the kit with the device on its own at that point (almond/oppoint.py).
Their noise is set against the noise bench's own listing of each device, run on
the same schematic. Every budget line says met or MISSED. Any miss, and any bad
input or failed simulation, exits with status 1.

The tables hold each source and body together. So the body effect of the
floating NMOS and of the second NMOS diode is left out, and the two roughly
cancel in their loop.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from almond import oppoint
from almond.cells import KIT, MOS, CellError, read_cells, read_corners, spice_number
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
OFFSET_CORNER = "tt"
SINK_ROOM = 0.15
PM_MIN = 55.0
POWER_MAX = 1.1e-3
POWER_CORNER = "tt"
# kept for the PGA mode's resistor ladder
LADDER = 20e-6
NOISE_AGREE = 0.2
RSRC = 1e3
BOLTZMANN = 1.380649e-23
# head of a res_high_po element, 345.8/(W + 0.156) Ohm with W in um
HEAD_OHM_UM = 345.83
HEAD_DW = 0.156
SCHEMATIC = ROOT / "sweeps" / "schematic.toml"

# role, cell, instance, model of the architecture's block table
DEVICES = {
    "ref": ("almond_bias", "XMN1", "nfet_01v8"),
    "ref_copy": ("almond_bias", "XMN2", "nfet_01v8"),
    "pbias": ("almond_bias", "XMP1", "pfet_01v8"),
    "nbias_src": ("almond_bias", "XMP5", "pfet_01v8"),
    "nbias": ("almond_bias", "XMN5", "nfet_01v8"),
    "pcasc_ref": ("almond_bias", "XMN3", "nfet_01v8"),
    "ncasc_src": ("almond_bias", "XMP4", "pfet_01v8"),
    "tail": ("almond_fold", "XMTAIL", "pfet_01v8"),
    "pair": ("almond_fold", "XM1", "pfet_01v8_lvt"),
    "pair_b": ("almond_fold", "XM2", "pfet_01v8_lvt"),
    "top": ("almond_fold", "XMTO", "pfet_01v8"),
    "top_b": ("almond_fold", "XMTM", "pfet_01v8"),
    "pcas": ("almond_fold", "XMCO", "pfet_01v8"),
    "ncas": ("almond_fold", "XMNCO", "nfet_01v8"),
    "ncas_b": ("almond_fold", "XMNCM", "nfet_01v8"),
    "mirror": ("almond_fold", "XMBO", "nfet_01v8"),
    "mirror_b": ("almond_fold", "XMBM", "nfet_01v8"),
    "fp": ("almond_classab", "XMFP", "pfet_01v8_lvt"),
    "fn": ("almond_classab", "XMFN", "nfet_01v8_lvt"),
    "replica_p": ("almond_classab", "XMRP", "pfet_01v8_lvt"),
    "replica_n": ("almond_classab", "XMRN", "nfet_01v8_lvt"),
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
# res_high_po elements in parallel under each mirror source, and the nulling resistors
RESISTORS = {"deg_o": ("almond_fold", "XRBO"), "deg_m": ("almond_fold", "XRBM"),
             "null_p": ("almond_miller", "XRP"), "null_n": ("almond_miller", "XRN")}
# at the follower's operating point, and on their own for noise
PROBED = ("pair", "pair_b", "top", "top_b", "mirror", "mirror_b", "ncas", "ncas_b", "pcas",
          "replica_p", "replica_n", "po", "no")
ALONE = ("pair", "pair_b", "top", "top_b", "mirror", "mirror_b")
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
    i["pcasc"] = IREF * r["pcasc_ref"] / r["ref"]
    i["ncasc"] = ip * r["ncasc_src"] / r["pbias"]
    i["nbias"] = ip * r["nbias_src"] / r["pbias"]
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


def units(cells, cell, prefix):
    found = [d for (c, name), d in sorted(cells.items())
             if c == cell and re.fullmatch(rf"{prefix}\d*", name)]
    if not found:
        raise SizeError(f"{cell} has no device {prefix} or {prefix}1, {prefix}2 and on in the cells")
    return found


def cap_units(cells, role):
    return units(cells, *CAPS[role])


def res_units(cells, role):
    return units(cells, *RESISTORS[role])


def kit_mismatch(pdk_root):
    """Threshold mismatch of each MOS type in mV um, and res_high_po's body (% um) and head (% um^0.5)."""
    path = Path(pdk_root) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    try:
        text = path.read_text()
    except OSError as e:
        raise SizeError(f"cannot read the kit's mismatch parameters {path}: {e.strerror}") from None
    found = dict(re.findall(r"^\+?\s*(sw_mm_\w+)\s*=\s*([-+0-9.eE]+)", text, re.M))
    names = {m: f"sw_mm_vth0_{KIT}{m}" for m in MOS}
    names.update(res_body=f"sw_mm_{KIT}res_high_po", res_head=f"sw_mm_{KIT}res_generic_po_head")
    missing = [n for n in names.values() if n not in found]
    if missing:
        raise SizeError(f"{path}: no {', '.join(missing)}")
    return {k: (1e3 if k in MOS else 1e2) * float(found[n]) for k, n in names.items()}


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
    for role in RESISTORS:
        for d in res_units(cells, role):
            if d.model != "res_high_po":
                bad.append(f"{d.name} in {d.cell} is {d.model}, the architecture has res_high_po")
    for a, b in (("deg_o", "deg_m"), ("null_p", "null_n")):
        ua, ub = res_units(cells, a), res_units(cells, b)
        if sorted((d.w, d.l) for d in ua) != sorted((d.w, d.l) for d in ub):
            bad.append(f"{RESISTORS[a][1]} and {RESISTORS[b][1]} in {ua[0].cell} differ, so they do not match")
    for a, b in PAIRS:
        da, db = (cells[DEVICES[r][:2]] for r in (a, b))
        if (da.model, da.w, da.l, da.nf) != (db.model, db.w, db.l, db.nf):
            bad.append(f"{da.name} and {db.name} in {da.cell} differ, so they do not match")
    return bad


def corner_report(rep, k, cells, cc, gbw, cl, first):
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
    stack("mirror + its IR drop + cascode under gn",
          [k.get("mirror", i["mirror"], "vdsat_v"), first.drop, k.get("ncas", i["top"], "vdsat_v")],
          rest["vgs_no"])
    stack("tail under the pair", [k.get("tail", i["tail"], "vdsat_v")],
          c.vdd - VCM - k.get("pair", i["pair"], "vgs_v"))
    stack("floating pair FP, FN across gp - gn",
          [k.get("fp", rest["fp"], "vdsat_v"), k.get("fn", rest["fn"], "vdsat_v")],
          c.vdd - rest["vsg_po"] - rest["vgs_no"], join="or")
    stack(f"PMOS loop sink, room {1e3 * SINK_ROOM:.0f} mV or more", [k.get("psink", i["psink"], "vdsat_v")],
          c.vdd - k.get("pd1", i["psink"], "vgs_v") - k.get("pd2", i["psink"], "vgs_v"), SINK_ROOM)
    stack("NMOS loop source", [k.get("nsrc", i["nsrc"], "vdsat_v")],
          c.vdd - k.get("nd1", i["nsrc"], "vgs_v") - k.get("nd2", i["nsrc"], "vgs_v"))

    gmo = k.gm("po", rest["po"]) + k.gm("no", rest["no"])
    c1 = sum(k.get(r, rest[r], "cgg_f") * cells[r].w / TABLE_W for r in ("po", "no"))
    p2 = gmo * cc / (c1 * cl + cc * (c1 + cl)) / (2 * np.pi)
    rep.info("second pole, output gates' cgg and CL only",
             f"{p2 / 1e6:.0f} MHz, {p2 / g:.1f} times GBW (gm_out {1e3 * gmo:.2f} mS, C1 {1e12 * c1:.2f} pF)")

    return i, rest


def supply_report(rep, c, i, rest):
    """Supply current from the branch ratios, with the room the first stage may grow into."""
    u = 1e6
    bias = i["pbias"] + i["pcasc"] + i["ncasc"] + i["nbias"]
    first = i["tail"] + 2 * i["top"]
    total = IREF + bias + first + i["psink"] + i["nsrc"] + rest["po"]
    rep.info("supply current, uA", f"reference {u * IREF:.0f}, bias {u * bias:.1f}, tail and top sources "
             f"{u * first:.1f}, loops {u * (i['psink'] + i['nsrc']):.1f}, PO at rest {u * rest['po']:.0f}")
    need = total + LADDER
    rep.budget(c.name, f"current sum with {u * LADDER:.0f} uA for the PGA ladder",
               f"{u * need:.0f} uA, {1e3 * need * c.vdd:.3f} mW", f"at most {1e3 * POWER_MAX:g} mW",
               need * c.vdd <= POWER_MAX)
    # each uA of tail brings the top sources' ratio to it in each of them
    rise = 1 + 2 * i["top"] / i["tail"]
    more = (POWER_MAX / c.vdd - need) / rise
    rep.info("first stage's room on the power row",
             f"{rise:.2f} uA of supply a uA of tail, {u * more:.0f} uA more tail, "
             f"{1 + more / i['tail']:.2f} times the first stage")


class FirstStage:
    """The first stage's figures at the follower's operating point at one corner."""

    def __init__(self, cells, found, sim):
        self.op = {role: sim.op[cells[role].name] for role in PROBED}
        self.gm1 = self.op["pair"]["gm"]
        # degeneration of each side: elements in parallel, the side's R, and the
        # mirror's gm R, where gm counts gmb and gds since the source moves
        self.sides = {}
        for role, side in (("mirror", "deg_o"), ("mirror_b", "deg_m")):
            elements = [(d, sim.ohms[d.w, d.l]) for d in res_units(found, side)]
            r = 1 / sum(1 / ohm for _, ohm in elements)
            o = self.op[role]
            self.sides[role] = (elements, r, (o["gm"] + o["gmbs"] + o["gds"]) * r)
        self.drop = self.op["mirror"]["id"] * self.sides["mirror"][1]
        self.nulling = [1 / sum(1 / sim.ohms[d.w, d.l] for d in res_units(found, side))
                        for side in ("null_p", "null_n")]


def node(o, terminal):
    """Capacitance that a device puts on its drain or source node: intrinsic and junction."""
    return o[f"c{terminal}{terminal}"] + o[f"capb{terminal}"]


def first_stage_report(rep, c, cells, found, sim, first, mism, top, cc, cl):
    """Offset, noise and phase-margin budgets; top holds almond_drive's instances and wire loads."""
    u = 1e6
    op, gm1 = first.op, first.gm1
    _, r_side, gr = first.sides["mirror"]
    rep.head(f"  at the follower's operating point, out {sim.out:.4f} V (ngspice, schematic with wire loads)")
    rep.info("gm1", f"{u * gm1:.0f} uS at {u * op['pair']['id']:.1f} uA")
    o = op["mirror"]
    rep.info("mirror degeneration R, gm R", f"{r_side:.1f} Ohm a side, {gr:.2f} "
             f"(gm + gmb + gds {1e3 * (o['gm'] + o['gmbs'] + o['gds']):.2f} mS)")

    shares = []
    for role in ("pair", "top", "mirror"):
        d = cells[role]
        ratio = op[role]["gm"] / gm1
        share = np.sqrt(2) * mism[d.model] / np.sqrt(d.area) * ratio
        text = f"gm/gm1 {ratio:.2f}, "
        if role == "mirror":
            share /= 1 + gr
            text += "over 1 + gm R, "
        shares.append(share)
        rep.info(f"offset share, {d.name} ({d.area:.0f} um2)", f"{text}{share:.2f} mV")
    mismatch = []
    for role in ("mirror", "mirror_b"):
        elements, r, _ = first.sides[role]
        spread = 0.0
        for d, ohm in elements:
            head = HEAD_OHM_UM / (d.w + HEAD_DW)
            body = ohm - head
            sigma = np.hypot(mism["res_body"] / 100 / np.sqrt(d.w * d.l) * body,
                             mism["res_head"] / 100 / np.sqrt(d.w) * head)
            spread += (sigma / ohm ** 2) ** 2
        mismatch.append(np.sqrt(spread) * r)
    dr = float(np.hypot(*mismatch))
    share = op["mirror"]["id"] * dr * gr / (1 + gr) / gm1 * 1e3
    shares.append(share)
    names = "/".join(RESISTORS[s][1] for s in ("deg_o", "deg_m"))
    rep.info(f"offset share, {names} resistors", f"dR/R {100 * dr:.3f}% between sides, {share:.2f} mV")
    sigma = float(np.sqrt(np.sum(np.square(shares))))
    if c.name == OFFSET_CORNER:
        rep.budget(c.name, "offset sigma, root sum of squares", f"{sigma:.2f} mV",
                   f"at most {OFFSET_TARGET:g} mV", sigma <= OFFSET_TARGET)
    else:
        rep.info("offset sigma, root sum of squares", f"{sigma:.2f} mV (judged at {OFFSET_CORNER} only)")

    instances, loads = top
    noise_report(rep, c, cells, sim, first, instances)
    margin_report(rep, c, first, loads, cc, cl)


def noise_report(rep, c, cells, sim, first, instances):
    """Noise at the input at 100 kHz, each device from its own noise on its own."""
    four_kt = 4 * BOLTZMANN * (273.15 + c.temp)
    gm1 = first.gm1

    def bench(d):
        name = f"xdut.{instances.get(d.cell, '?')}.{d.name.lower()}"
        if name not in sim.bench:
            raise SizeError(f"{c.name}: the noise bench lists no {name}")
        return sim.bench[name]

    rep.head(f"  {f'noise at {oppoint.FREQ / 1e3:g} kHz at the input, nV/rtHz':<44} {'budget':<22} noise bench")
    power = 0.0
    for role in ALONE:
        d = cells[role]
        total, flicker = sim.lone[d.name]
        scale = 1e9 / gm1
        if role in first.sides:
            scale /= 1 + first.sides[role][2]
        share = total * scale
        power += share ** 2
        channel = np.sqrt(max(total ** 2 - flicker ** 2, 0.0)) * scale
        value = f"{channel:.1f} + {flicker * scale:.1f} = {share:.1f}"
        seen = bench(d)
        label = f"noise, {d.name}, channel + flicker"
        if role in first.sides:
            ok = abs(share / seen - 1) <= NOISE_AGREE
            rep.budget(c.name, label, value, f"{seen:.1f}, within {100 * NOISE_AGREE:.0f}%", ok)
        else:
            rep.info(label, f"{value:<22} {seen:.1f}")
    for role, side in (("mirror", "deg_o"), ("mirror_b", "deg_m")):
        elements, _, gr = first.sides[role]
        for d, ohm in elements:
            share = np.sqrt(four_kt / ohm) * gr / (1 + gr) / gm1 * 1e9
            power += share ** 2
        seen = ", ".join(f"{bench(d):.1f}" for d, _ in elements)
        rep.info(f"noise, {RESISTORS[side][1]} elements, each", f"{share:<22.1f} {seen}")
    source = np.sqrt(four_kt * RSRC) * 1e9
    power += source ** 2
    if "rsrc" not in sim.bench:
        raise SizeError(f"{c.name}: the noise bench lists no rsrc")
    rep.info(f"noise, {RSRC / 1e3:g} kOhm source", f"{source:<22.1f} {sim.bench['rsrc']:.1f}")
    rep.info("noise, root sum of squares", f"{np.sqrt(power):<22.1f} {sim.bench_nv:.1f} (all devices)")
    top = list(sim.bench.items())[:2]
    rep.info("noise bench's two largest", ", ".join(f"{k} {v:.1f}" for k, v in top))


def margin_report(rep, c, first, loads, cc, cl):
    """Follower phase margin at fc = gm1/(2 pi Cc), pole by pole."""
    op = first.op
    fc = first.gm1 / (2 * np.pi * cc)
    _, _, gr = first.sides["mirror_b"]
    c_ml = (op["mirror"]["cgg"] + op["mirror_b"]["cgg"] + node(op["ncas_b"], "d") + node(op["replica_p"], "d")
            + node(op["replica_n"], "s") + loads.get("ml", 0.0))
    pm = op["mirror_b"]["gm"] / ((1 + gr) * c_ml) / (2 * np.pi)
    c_fo = node(op["ncas"], "s") + node(op["pair"], "d") + node(op["mirror"], "d")
    pf = (op["ncas"]["gm"] + op["ncas"]["gmbs"]) / c_fo / (2 * np.pi)
    gmo = op["po"]["gm"] + op["no"]["gm"]
    c1 = (op["po"]["cgg"] + op["no"]["cgg"] + node(op["pcas"], "d") + node(op["ncas"], "d")
          + loads.get("gp", 0.0) + loads.get("gn", 0.0))
    c2 = cl + node(op["po"], "d") + node(op["no"], "d") + loads.get("out", 0.0)
    p2 = gmo * cc / (c1 * c2 + cc * (c1 + c2)) / (2 * np.pi)
    # the two nulling resistors act in parallel, since gp and gn move together
    rz = 1 / sum(1 / r for r in first.nulling)
    p3 = 1 / (2 * np.pi * rz * c1)
    deg = np.degrees
    zero = rz - 1 / gmo
    terms = [
        ("second pole", p2, -deg(np.arctan(fc / p2)), f"gm_out {1e3 * gmo:.2f} mS, C1 {1e12 * c1:.2f} pF"),
        ("nulling resistor's pole", p3, -deg(np.arctan(fc / p3)), f"Rz {rz:.0f} Ohm both sides, with C1"),
        ("nulling zero", 1 / (2 * np.pi * cc * abs(zero)) if zero else np.inf,
         deg(np.arctan(2 * np.pi * fc * cc * zero)), f"Rz - 1/gm_out {zero:.0f} Ohm"),
        ("mirror doublet", pm, -deg(np.arctan(fc / pm) - np.arctan(fc / (2 * pm))), "zero at twice the pole"),
        ("folding node fo", pf, -deg(np.arctan(fc / pf)), f"{1e12 * c_fo:.2f} pF"),
    ]
    rep.info("mirror pole gm/((1 + gm R) C_ml)", f"{pm / 1e6:.1f} MHz, {pm / fc:.2f} times fc "
             f"(C_ml {1e12 * c_ml:.2f} pF)")
    rep.info("phase-margin budget, fc = gm1/(2 pi Cc)", f"{fc / 1e6:.1f} MHz")
    for label, f, phase, why in terms:
        rep.info(f"  {label} at {f / 1e6:.0f} MHz", f"{phase:+.1f} deg ({why})")
    margin = 90 + sum(t[2] for t in terms)
    rep.budget(c.name, "follower phase margin", f"{margin:.1f} deg", f"at least {PM_MIN:g} deg", margin >= PM_MIN)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m almond.size", description=__doc__.splitlines()[0])
    p.add_argument("--cl", default="5p", help="load capacitance, SPICE suffixes allowed (5p)")
    p.add_argument("--gbw", default="12e6", help="GBW to meet at every corner, Hz (12e6)")
    p.add_argument("--cells", default=str(ROOT / "cells"))
    p.add_argument("--gmid", default=str(ROOT / "build" / "gmid"))
    p.add_argument("--limits", default=str(ROOT / "signoff" / "almond.limits.toml"))
    p.add_argument("--corners", help="comma-separated corner names (all of the limits file)")
    p.add_argument("--jobs", type=int, default=2, help="corners simulated at once (2)")
    p.add_argument("--keep", help="folder to keep the budget's ngspice runs in, one a corner")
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
        pdk = os.environ["PDK_ROOT"]
        mism = kit_mismatch(pdk)
        files = oppoint.schematic_files(SCHEMATIC, args.cells)
        top = oppoint.top_cell(files)
        probed = {}
        for role in PROBED:
            probed.setdefault(cells[role].cell, []).append(cells[role])
        alone = {cells[role].name for role in ALONE}
        sizes = sorted({(d.w, d.l) for role in RESISTORS for d in res_units(found, role)})
        with ThreadPoolExecutor(max(1, args.jobs)) as pool:
            runs = [pool.submit(oppoint.run_corner, c, pdk, files, probed, alone, sizes, args.keep)
                    for c in corners]
            sims = [r.result() for r in runs]
        rep = Report()
        for c, sim in zip(corners, sims):
            ca, dw = mim(pdk, {"high": "high", "low": "low"}.get(c.cap, "nom"))
            cc = sum(ca * (d.w + dw) * (d.l + dw) for r in CAPS for d in cap_units(found, r))
            first = FirstStage(cells, found, sim)
            i = mirror_currents(cells)
            # an operating point that converged elsewhere must not feed the budgets
            if abs(sim.out - sim.inp) > 5e-3 or abs(first.op["pair"]["id"] / i["pair"] - 1) > 0.15:
                raise SizeError(f"{c.name}: the follower's operating point is not at rest: out - inp "
                                f"{1e3 * (sim.out - sim.inp):.1f} mV, pair {1e6 * first.op['pair']['id']:.1f} uA "
                                f"against {1e6 * i['pair']:.1f} uA from the ratios")
            rep.head("")
            i, rest = corner_report(rep, Lookup(c, cells, args.gmid), cells, cc, gbw, cl, first)
            rep.info("MIM, from the kit's parameter files", f"{ca * 1e15:.3f} fF/um2, edges grow {dw:.3f} um")
            first_stage_report(rep, c, cells, found, sim, first, mism, top, cc, cl)
            if c.name == POWER_CORNER:
                supply_report(rep, c, i, rest)
    except (SizeError, CellError, GmidError, oppoint.SimError) as e:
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
