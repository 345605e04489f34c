"""Draws almond_gain, the PGA's ladder, switches and decoder: build/gds/almond_gain.gds.

Sizes and the ladder's order come from cells/almond_gain.spice. The devices are
drawn by the kit's generators through layout/devices.tcl, then placed in rows and
wired with the core's helpers in layout/almond_drive.py, in integer nanometres.
The script also writes build/gds/almond_gain.digest, which CI compares with the
committed layout/almond_gain.digest.

    python layout/almond_gain.py
"""
import os
import re
import sys

import gdstk

import almond_drive as core
from almond_drive import GAP, M1, M2, M4, box, mid, microns, nm, snap, um, via

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
CELL = "almond_gain"


def fail(msg):
    sys.exit(f"almond_gain.py: {msg}")


def read_cell():
    """The cell's ports and devices, each with its nets, model and sizes."""
    path = os.path.join(ROOT, "cells", CELL + ".spice")
    if not os.path.exists(path):
        fail(f"missing {path}")
    ports, dev, inside = [], {}, False
    for line in open(path):
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower() == ".subckt":
            inside = tok[1] == CELL
            ports = tok[2:] if inside else ports
        elif tok[0].lower() == ".ends":
            inside = False
        elif inside:
            if tok[0].startswith("+"):
                fail(f"continuation lines are not read: {line.strip()}")
            pos = [t for t in tok if "=" not in t]
            par = dict(t.lower().split("=") for t in tok if "=" in t)
            dev[tok[0].upper()] = {"nets": pos[1:-1], "model": pos[-1], "block": CELL,
                                   **{k: float(v) for k, v in par.items()}}
    if not dev:
        fail(f"no subckt {CELL} in {path}")
    return ports, dev


def ladder(dev):
    """The row of elements from vbot up, (top, bottom) nets each and None for a dummy.

    A unit is two strings of two elements, drawn C A B D: the inputs side by side
    on top, then the outputs, so that a tap joins four neighbouring heads. A and B
    meet below on metal 1, C and D on a metal-2 strap over them."""
    units = sorted({int(m.group(1)) for n in dev if (m := re.fullmatch(r"XR(\d+)[ABCD]", n))})
    dummies = sorted(n for n in dev if re.fullmatch(r"XRD\d+", n))
    names = [f"XR{u}{s}" for u in units for s in "CABD"]
    if not units or any(n not in dev for n in names):
        fail("the ladder's units are not four elements each")
    if len(dummies) != 2 or any(set(dev[n]["nets"]) != {"vss"} for n in dummies):
        fail("the ladder needs one dummy at each end, every terminal on vss")
    if len({(dev[n]["w"], dev[n]["l"]) for n in names + dummies}) != 1:
        fail("the ladder's elements differ in size")
    ends = [None]
    for u in units:
        a, b, c, d = (dev[f"XR{u}{s}"]["nets"] for s in "ABCD")
        if a[0] != c[0] or b[1] != d[1] or a[1] != b[0] or c[1] != d[0] or a[1] == c[1]:
            fail(f"unit {u} is not two strings of two elements")
        ends += [(c[0], c[1]), (a[0], a[1]), (b[1], a[1]), (d[1], c[1])]
    return [dummies[0]] + names + [dummies[1]], ends + [None]


def gen_list(dev, elements):
    """One generator call per distinct device: key -> generator line, and each device's key."""
    keys, cells = {}, {}
    for name, d in dev.items():
        if "fet" in d["model"]:
            w, nf = nm(d["w"]), int(d["nf"])
            wf = snap((2 * w + nf) // (2 * nf))
            model = d["model"].replace("sky130_fd_pr__", "")
            key = f"{model}_w{microns(wf)}_l{d['l']:g}_nf{nf}".replace(".", "p")
            keys[key] = f"{d['model']} w {microns(wf)} l {d['l']:g} nf {nf} m 1 {core.GUARD}"
            cells[name] = key
        elif "cap_mim" in d["model"]:
            key = f"mim_w{d['w']:g}_l{d['l']:g}".replace(".", "p")
            keys[key] = f"{d['model']} w {d['w']:g} l {d['l']:g} nx 1 ny 1 m 1"
            cells[name] = key
        elif "res_high_po" not in d["model"]:
            fail(f"{name}: no drawing for {d['model']}")
    w, l = dev[elements[0]]["w"], dev[elements[0]]["l"]
    key = f"res_w{w:g}_l{l:g}_nx{len(elements)}".replace(".", "p")
    # The kit's res_high_po generators stop at 5.73 um. The widest draws any width
    # once given its own wmax, and Magic extracts that as the plain res_high_po.
    keys[key] = (f"sky130_fd_pr__res_high_po_5p73 w {w:g} l {l:g} nx {len(elements)} m 1 "
                 f"wmax {max(w, 5.73):g} {core.GUARD}")
    cells["ladder"] = key
    return keys, cells


def mim_risers(L, m, nets):
    """A capacitor's two plates up to the channel: the top plate from its middle and
    the bottom plate from its metal-4 strip, each on a metal-4 stub and a via to metal 3
    far enough above the plates for their spacing to unrelated metal 3."""
    d = m.dev
    m4 = sorted(core.rects(d.cell, M4), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
    if len(m4) != 2:
        fail(f"{d.cell.name}: expected a top plate and one bottom-plate strip on metal 4")
    y = d.y1 + m.dy + 2000
    for r, net in zip((m4[1], m4[0]), nets):
        x = mid(r[0], r[2]) + m.dx
        box(L.top, M4, x - 250, r[3] + m.dy - 100, x + 250, d.y1 + m.dy + 2400)
        via(L.top, 3, x, y)
        L.risers.append((L.row_no, net, x, y))
    L.height = max(L.height, d.y1 - d.y0 + 2800)


def check_risers(L):
    """Risers of two nets that pass each other in a channel must keep metal 3's spacing."""
    spans = sorted((x, min(y, L.tracks[(r, n)]), max(y, L.tracks[(r, n)]), n) for r, n, x, y in L.risers)
    for i, (x, lo, hi, n) in enumerate(spans):
        for x2, lo2, hi2, n2 in spans[i + 1:]:
            if x2 - x >= 700:
                break
            if n2 != n and lo2 < hi + 800 and lo < hi2 + 800:
                fail(f"risers of {n} and {n2} touch at x = {um(x)} um")


def main():
    gds = os.path.join(OUT, CELL + ".gds")
    for path in (gds, os.path.join(OUT, CELL + ".digest")):
        if os.path.exists(path):    # a failed run leaves none
            os.remove(path)
    ports, dev = read_cell()
    elements, ends = ladder(dev)
    keys, cellkey = gen_list(dev, elements)
    _, gcells = core.generate(keys, "gain_devices")
    D = {k: core.Device(gcells[k]) for k in keys}
    cell = {n: D[k] for n, k in cellkey.items()}

    lib = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    top = lib.new_cell(CELL)
    for k in keys:
        lib.add(gcells[k])
    L = core.Layout(top, dev)
    inside = set(elements)
    outside = {n for name, d in dev.items() if name not in inside for n in d["nets"]} | set(ports)

    def wiring(n):
        """Source on the even stripes, drain on the odd ones, and the gate on every pad:
        short gates alternate their contacts between the two sides."""
        d, c = dev[n], cell[n]
        dn, g, s, b = d["nets"]
        return [s if i % 2 == 0 else dn for i in range(len(c.stripes))], [g] * len(c.top), [g] * len(c.bot), b

    def plain(names, x):
        for n in names:
            L.item(x, [(cell[n], wiring(n))], names=[n])
            x = L.edge + GAP
        return x

    # row 0: the ladder, one array with its dummies, and the capacitor at its top end
    tap_x = {}
    caps = [n for n, d in dev.items() if "cap_mim" in d["model"]]

    def ladder_row():
        r = cell["ladder"]
        ring_x = r.ring[0] + snap(-r.x0, 10) + 1000
        p = L.item(0, [(r, ([], [], [], "vss"))], {"vss": ring_x}, elements)[0]
        for i in (0, len(ends) - 1):
            p.tie_dummy(top, i)
        heads = {side: [(h[0] + p.dx, h[1] + p.dy, h[2] + p.dx, h[3] + p.dy) for h in hs]
                 for side, hs in ((0, r.top), (1, r.bot))}
        for side in (0, 1):
            runs = {}
            for i, e in enumerate(ends):
                if e:
                    runs.setdefault(e[side], []).append(i)
            for net, at in runs.items():
                hs = [heads[side][i] for i in at]
                y = mid(hs[0][1], hs[0][3])
                if at == list(range(at[0], at[-1] + 1)):
                    box(top, M1, hs[0][0], hs[0][1], hs[-1][2], hs[0][3])
                elif side == 0:
                    fail(f"the top heads of {net} are not side by side")
                else:           # C to D over A and B
                    for h in hs:
                        via(top, 1, mid(h[0], h[2]), y)
                    box(top, M2, mid(hs[0][0], hs[0][2]) - 300, y - 500, mid(hs[-1][0], hs[-1][2]) + 300, y + 500)
                if side == 0 and net in outside:
                    tap_x[net] = x = mid(hs[0][0], hs[-1][2])
                    via(top, 1, x, y)
                    via(top, 2, x, y)
                    L.risers.append((L.row_no, net, x, y))
        for n in caps:
            m = L.item(L.edge + GAP, [(cell[n], ([], [], [], None))], {}, [n])[0]
            mim_risers(L, m, dev[n]["nets"])
    L.row(ladder_row)

    # row 1: the current switch above the ladder's foot, each tap's switch beside
    # its tap, and the inn pin's switch after the one on out
    fets = [n for n, d in dev.items() if "fet" in d["model"]]
    ends = {n: (dev[n]["nets"][0], dev[n]["nets"][2]) for n in fets}
    on = {n: [t for t in ends[n] if t in tap_x] for n in fets}
    taps = sorted((n for n in fets if len(on[n]) == 1 and "ninn" in ends[n]), key=lambda n: tap_x[on[n][0]])
    current = [n for n in fets if len(on[n]) == 1 and "vbot" in ends[n]]
    pin = [n for n in fets if not on[n] and "ninn" in ends[n]]
    if not taps or len(current) != 1:
        fail("no tap switch to ninn, or not one switch from the ladder's foot to vbot")

    def switches():
        x = 0
        for n in current + taps:
            net = on[n][0]
            # a tap under the wide current switch reaches its switch on the track
            near = {net: tap_x[net]} if tap_x[net] - 300 >= x else {}
            x = max(x, tap_x[net] + 1000)
            L.item(x, [(cell[n], wiring(n))], near, [n])
            x = L.edge + GAP
        plain(pin, x)
        # nets that the ladder's row already carries drop to their tracks there
        down = {n for r, n in L.tracks if r == L.row_no - 1} - {"vss"}
        L.risers = [(r - 1 if r == L.row_no and n in down else r, n, x, y) for r, n, x, y in L.risers]
    L.row(switches)

    # row 2: the decoder, in the cell's order
    decoder = [n for n in dev if n not in L.drawn]
    L.row(lambda: plain(decoder, 0))

    L.finish(dev, ports, lambda: check_risers(L))
    lib.write_gds(gds)
    core.write_digest(gds, os.path.join(OUT, CELL + ".digest"), CELL)
    (x0, y0), (x1, y1) = top.bounding_box()
    w, h = nm(x1) - nm(x0), nm(y1) - nm(y0)
    print(f"{CELL}.gds: {um(w):.2f} x {um(h):.2f} um, {w * h / 1e6:,.0f} um2, {len(keys)} generated devices")


if __name__ == "__main__":
    main()
