"""Draws the almond_drive core: build/gds/almond_drive.gds, top cell almond_drive.

Sizes come from cells/*.spice. The kit's Magic generators draw each distinct
device once (layout/devices.tcl); this script places them by reference and wires
them by coordinate. Each row of devices has a channel above it with one metal-4
track per net, every terminal rises to its track on metal 3, and nets that reach
more than one channel join on a metal-5 trunk. Nets wholly within one row that
do not overlap share a track.

Every coordinate is an integer number of nanometres, snapped to the 5 nm grid
by integer arithmetic, so that every Python draws the same core. The script
also writes build/gds/almond_drive.digest, a digest of the drawn geometry that
CI compares with the committed layout/almond_drive.digest.

    python layout/almond_drive.py
"""
import hashlib
import math
import os
import subprocess
import sys
from collections import defaultdict

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds")
BLOCKS = ["almond_bias", "almond_fold", "almond_classab", "almond_output", "almond_miller", "almond_pd"]
PORTS = ["vdd", "vss", "ibias", "inp", "inn", "out", "pd"]

NWELL, M1, M2, M3, M4, M5 = (64, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)
VIA = {1: (68, 44), 2: (69, 44), 3: (70, 44), 4: (71, 44)}
METAL = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5}
GAP, PITCH, TRUNK = 2000, 1300, 3400     # nm: between items, between tracks, between trunks


def fail(msg):
    sys.exit(f"almond_drive.py: {msg}")


# integer nanometres

def nm(um):
    """A length in um, as gdstk reads it, in integer nm."""
    return round(um * 1000)


def snap(v, g=5):
    return (v + g // 2) // g * g


def mid(a, b):
    return snap((a + b) // 2)


def um(v):
    return v / 1000


# netlist

def read_cells():
    """Every device of the blocks, with its nets in the top cell."""
    subckts = {}
    for block in BLOCKS + ["almond_drive"]:
        path = os.path.join(ROOT, "cells", block + ".spice")
        if not os.path.exists(path):
            fail(f"missing {path}")
        body = None
        for line in open(path):
            tok = line.split()
            if not tok or tok[0].startswith("*"):
                continue
            if tok[0].lower() == ".subckt":
                body = subckts.setdefault(tok[1], {"ports": tok[2:], "lines": []})
            elif tok[0].lower() == ".ends":
                body = None
            elif body is not None:
                body["lines"].append(tok)
    top = subckts.get("almond_drive") or fail("no subckt almond_drive")
    devices = {}
    for inst in top["lines"]:
        sub = subckts.get(inst[-1]) or fail(f"no subckt {inst[-1]}")
        nets = dict(zip(sub["ports"], inst[1:-1]))
        for tok in sub["lines"]:
            pos = [t for t in tok if "=" not in t]
            par = dict(t.lower().split("=") for t in tok if "=" in t)
            devices[tok[0].upper()] = {"nets": [nets.get(n, n) for n in pos[1:-1]],
                                       "model": pos[-1], "block": inst[-1],
                                       **{k: float(v) for k, v in par.items()}}
    return devices


# devices from the kit's generators

GUARD = "viagt 100"     # metal 1 on the ring's top side


def microns(v):
    """Integer nm as the generators' um."""
    return f"{v // 1000}.{v % 1000:03d}".rstrip("0").rstrip(".")


def gen_list(dev):
    """One generator call per distinct device: key -> generator line."""
    keys = {}

    def mos(name, nf, split=1):
        """The device's fingers, each cut into split, on the 5 nm grid."""
        d = dev[name]
        w, parts = nm(d["w"]), int(d["nf"]) * split
        wf = snap((2 * w + parts) // (2 * parts))
        model = d["model"].replace("sky130_fd_pr__", "")
        key = f"{model}_w{microns(wf)}_l{d['l']:g}_nf{nf}".replace(".", "p")
        keys[key] = f"{d['model']} w {microns(wf)} l {d['l']:g} nf {nf} m 1 {GUARD}"
        return key

    def res(names, nx):
        """nx res_high_po side by side: the named ones, equal, and dummies."""
        sizes = {(dev[n]["w"], dev[n]["l"]) for n in names}
        if len(sizes) != 1:
            fail(f"{' '.join(names)} differ, so they cannot share one array")
        w, l = sizes.pop()
        key = f"res_w{w:g}_l{l:g}_nx{nx}".replace(".", "p")
        keys[key] = f"sky130_fd_pr__res_high_po_{w:.2f}".replace(".", "p") + f" l {l:g} nx {nx} m 1 {GUARD}"
        return key

    cells = {}
    arrays = {"XM1", "XM2", "XMTO", "XMTM", "XMBO", "XMBM"}
    for name, d in dev.items():
        if "fet" in d["model"] and name not in arrays:
            cells[name] = mos(name, int(d["nf"]))
    # matched arrays: pair as four rows of half-width fingers, top sources in two rows,
    # mirror in four quarters (its sources part at the degeneration), each row with a
    # dummy finger at either end
    cells["pair"] = mos("XM1", int(dev["XM1"]["nf"]) + 2, 2)
    cells["top"] = mos("XMTO", int(dev["XMTO"]["nf"]) + 2)
    if int(dev["XMBO"]["nf"]) % 4:
        fail("the mirror's fingers do not split into two units a quarter")
    cells["mirror"] = mos("XMBO", int(dev["XMBO"]["nf"]) // 2 + 2)
    for a, b in [("XM1", "XM2"), ("XMTO", "XMTM"), ("XMBO", "XMBM")]:
        if any(dev[a][k] != dev[b][k] for k in ("w", "l", "nf")):
            fail(f"{a} and {b} differ, so they cannot share one array")
    units = [n for n in dev if n.startswith("XCP")]
    caps = [dev[n] for n in dev if n.startswith("XC")]
    if len({(c["w"], c["l"]) for c in caps}) != 1 or len(caps) != 2 * len(units):
        fail("the Miller capacitors must be equal unit arrays")
    nx = math.isqrt(len(units) - 1) + 1 if units else 0
    if not units or len(units) % nx:
        fail(f"{len(units)} capacitor units do not fill a rectangle")
    keys["mim"] = (f"sky130_fd_pr__cap_mim_m3_1 w {caps[0]['w']:g} l {caps[0]['l']:g} "
                   f"nx {nx} ny {len(units) // nx} m 1")
    degen = sorted(n for n in dev if n.startswith(("XRBO", "XRBM")))
    if len(degen) % 4 or sorted(n[:4] for n in degen) != ["XRBM"] * (len(degen) // 2) + ["XRBO"] * (len(degen) // 2):
        fail("the mirror's degeneration must be equal halves of two pairs")
    cells["nulling"] = res(["XRP", "XRN"], 4)
    cells["degen"] = res(degen, len(degen) + 2)
    cells["rna"] = res(["XRNA"], 3)
    cells["mim"] = "mim"
    return keys, cells


def generate(keys, name="devices"):
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set, so the kit's Magic set-up cannot be found")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    if not os.path.exists(rc):
        fail(f"no {rc}: PDK_ROOT does not hold sky130A")
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, name + ".txt"), "w") as f:
        for key, line in keys.items():
            f.write(f"{key} {line}\n")
    gds = os.path.join(OUT, name + ".gds")
    if os.path.exists(gds):
        os.remove(gds)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "layout/devices.tcl"],
                         cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                         env={**os.environ, "DEVICES": name})
    if run.returncode or not os.path.exists(gds):
        fail(f"magic did not write build/gds/{name}.gds:\n" + run.stdout[-2000:] + run.stderr[-2000:])
    lib = gdstk.read_gds(gds)
    cells = {c.name: c for c in lib.cells}
    missing = [k for k in keys if k not in cells]
    if missing:
        fail(f"magic drew no cell for {missing}")
    return lib, cells


def rects(cell, layer):
    out = []
    for p in cell.get_polygons(layer=layer[0], datatype=layer[1]):
        (x0, y0), (x1, y1) = p.bounding_box()
        out.append((nm(x0), nm(y0), nm(x1), nm(y1)))
    return sorted(out)


class Device:
    """Terminals of one generated cell, in nm: S/D stripes, gate pads or resistor heads
    and guard ring, on metal 1."""

    def __init__(self, cell):
        self.cell = cell
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.x0, self.y0, self.x1, self.y1 = nm(x0), nm(y0), nm(x1), nm(y1)
        m1 = rects(cell, M1)
        li = rects(cell, (67, 20)) or [(self.x0, self.y0, self.x1, self.y1)]
        rx0, ry0 = min(r[0] for r in li), min(r[1] for r in li)
        rx1, ry1 = max(r[2] for r in li), max(r[3] for r in li)
        self.ring = (rx0, ry0, rx1, ry1)
        diff = rects(cell, (65, 20)) or rects(cell, (66, 13)) or [(0, 0, 0, 0)]
        dy0, dy1 = min(r[1] for r in diff), max(r[3] for r in diff)
        self.diff = (dy0, dy1)
        inner = [r for r in m1 if r[0] > rx0 + 200 and r[2] < rx1 - 200 and r[1] > ry0 + 200 and r[3] < ry1 - 200]
        self.stripes = [r for r in inner if r[1] > dy0 - 50 and r[3] < dy1 + 50]
        self.top = [r for r in inner if r[1] + r[3] > 0 and r not in self.stripes]
        self.bot = [r for r in inner if r[1] + r[3] < 0 and r not in self.stripes]


# drawing helpers

def box(c, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    c.add(gdstk.rectangle((um(min(x0, x1)), um(min(y0, y1))), (um(max(x0, x1)), um(max(y0, y1))),
                          layer=layer[0], datatype=layer[1]))


def patch(c, layer, x, y, w, h):
    x, y = snap(x), snap(y)
    box(c, layer, x - w // 2, y - h // 2, x + w // 2, y + h // 2)


def via(c, n, x, y):
    """Via n between metal n and n + 1, with the enclosures of the kit's rules."""
    size, lo, hi = {1: (150, (320, 320), (320, 320)), 2: (200, (370, 370), (400, 500)),
                    3: (200, (400, 500), (500, 500)), 4: (800, (1200, 1200), (1600, 1600))}[n]
    patch(c, VIA[n], x, y, size, size)
    patch(c, METAL[n], x, y, *lo)
    patch(c, METAL[n + 1], x, y, *hi)


def stack(c, x, y, lo, hi):
    for n in range(lo, hi):
        via(c, n, x, y)


def via1_on_stripe(c, x, y):
    patch(c, VIA[1], x, y, 150, 150)
    patch(c, M1, x, y, 260, 340)
    patch(c, M2, x, y, 320, 320)


# one placed device: its straps on metal 2

class Placed:
    def __init__(self, top, dev, x, y, stripes, top_g, bot_g, ring):
        self.dev, self.dx, self.dy = dev, snap(x - dev.x0, 10), snap(y - dev.y0, 10)
        top.add(gdstk.Reference(dev.cell, (um(self.dx), um(self.dy))))
        self.straps = []        # (net, y, x0, x1, thickness)
        self.hint = {}          # riser x of a net that must rise where it is
        self.wire(top, stripes, top_g, bot_g, ring)

    def wire(self, c, stripes, top_g, bot_g, ring):
        d, ox, oy = self.dev, self.dx, self.dy
        rx0, ry0, rx1, ry1 = (d.ring[0] + ox, d.ring[1] + oy, d.ring[2] + ox, d.ring[3] + oy)
        nets = sorted({n for n in stripes if n not in (None, "ring")})
        w = d.diff[1] - d.diff[0]
        span = w // (len(nets) + 1)
        t = min(1000, max(320, snap(3 * span // 5, 10)))
        at = [(i + 1) * span for i in range(len(nets))]
        if nets and span < 600:     # straps at the middles of equal parts
            at = [(2 * i + 1) * w // (2 * len(nets)) for i in range(len(nets))]
        narrow = nets and w < 500 * len(nets)      # no room for two straps: each stripe rises in place
        if narrow and len(stripes) != 2:
            fail(f"{d.cell.name} is too narrow for straps across its fingers")
        for i, net in enumerate(nets):
            y = snap(d.diff[0] + oy + (w // 2 if narrow else at[i]))
            xs = [mid(s[0], s[2]) + ox for s, n in zip(d.stripes, stripes) if n == net]
            if narrow:
                self.hint[net] = xs[0]
            for x in xs:
                via1_on_stripe(c, x, y)
            self.straps.append((net, y, min(xs) - 200, max(xs) + 200, t))
        for i, (s, n) in enumerate(zip(d.stripes, stripes)):
            if n == "ring":     # dummy's outer stripe over its gate pad to the ring
                p = d.top[0] if i == 0 else d.top[-1]
                box(c, M1, s[0] + ox, s[3] + oy - 100, s[2] + ox, p[3] + oy)
                box(c, M1, min(s[0], p[0]) + ox, p[1] + oy, max(s[2], p[2]) + ox, ry1 - 100)
        for pads, gnets, up in ((d.top, top_g, True), (d.bot, bot_g, False)):
            # nets that share a side of pads (resistor heads) take straps at their own heights
            level = {n: k for k, n in enumerate(sorted({n for n in gnets if n not in (None, "ring", "outer")}))}
            xs = defaultdict(list)
            for i, (p, n) in enumerate(zip(pads, gnets)):
                p = (p[0] + ox, p[1] + oy, p[2] + ox, p[3] + oy)
                if n == "ring":
                    box(c, M1, p[0], p[3] if up else ry0 + 100, p[2], ry1 - 100 if up else p[1])
                elif n == "outer":      # a dummy's gate on its outer stripe
                    s = d.stripes[0] if i == 0 else d.stripes[-1]
                    box(c, M1, s[0] + ox, s[3] + oy - 100, s[2] + ox, p[3])
                    box(c, M1, min(s[0] + ox, p[0]), p[1], max(s[2] + ox, p[2]), p[3])
                elif n:
                    nxt = gnets[i + 1] if i + 1 < len(gnets) else None
                    if nxt == n:
                        box(c, M1, p[0], p[1], pads[i + 1][2] + ox, p[3])
                    y = p[1] + 130 + 700 * level[n] if up else p[3] - 130 - 700 * level[n]
                    patch(c, VIA[1], mid(p[0], p[2]), y, 150, 150)
                    patch(c, M1, mid(p[0], p[2]), y, 320, 260)
                    xs[n].append((mid(p[0], p[2]), y))
            for n, at in xs.items():
                self.straps.append((n, at[0][1], min(x for x, _ in at) - 200, max(x for x, _ in at) + 200, 320))
            for i, p in enumerate(pads):    # a short gate's unused pad is under metal 1's minimum area
                if (i >= len(gnets) or gnets[i] is None) and p[2] - p[0] < 400:
                    cx = mid(p[0], p[2]) + ox
                    box(c, M1, cx - 200, p[1] + oy, cx + 200, p[3] + oy)
        if ring:                # guard ring on metal 2 along its top side
            y = ry1 - 85
            box(c, M1, rx0, y - 160, rx1, y + 160)
            xs = [rx0 + 500 + i * 3000 for i in range((rx1 - rx0 - 1000) // 3000 + 1)]
            for x in xs:
                patch(c, VIA[1], x, y, 150, 150)
                patch(c, M1, x, y, 320, 260)
            self.straps.append((ring, y, rx0 + 300, rx1 - 300, 320))

    def tie_dummy(self, c, i):
        """Both heads of resistor i to the ring: the top one on metal 1, the lower one
        up to it on metal 2."""
        d, ox, oy = self.dev, self.dx, self.dy
        t, b = d.top[i], d.bot[i]
        cx = mid(t[0], t[2]) + ox
        box(c, M1, t[0] + ox, t[3] + oy - 100, t[2] + ox, d.ring[3] + oy - 100)
        via(c, 1, cx, mid(t[1], t[3]) + oy)
        via(c, 1, cx, mid(b[1], b[3]) + oy)
        box(c, M2, cx - 300, mid(b[1], b[3]) + oy, cx + 300, mid(t[1], t[3]) + oy)


def mos_wiring(d, n_stripes):
    """Plain device: source on the even stripes, drain on the odd ones."""
    dn, g, s, b = d["nets"]
    return [s if i % 2 == 0 else dn for i in range(n_stripes)], [g] * (n_stripes - 1), [], b


def array_wiring(n_stripes, src, drains, gate, bot_gate=None):
    """Dummy, then units of two fingers round a drain, then dummy. drains[u] is the
    drain net of unit u; with bot_gate, gate and bot_gate map a drain to its gate net."""
    stripes = ["ring", src] + [n for dn in drains for n in (dn, src)] + ["ring"]
    if len(stripes) != n_stripes:
        fail("array does not match its cell")
    fingers = [dn for dn in drains for _ in range(2)]
    top = ["ring"] + [gate.get(dn) if bot_gate else gate for dn in fingers] + ["ring"]
    bot = [None] + [bot_gate.get(dn) for dn in fingers] + [None] if bot_gate else []
    return stripes, top, bot, src


def quarter_wiring(n_stripes, src, drain, gate, body):
    """Units of two fingers round a drain in their own diffusion, a dummy finger at
    either end with its gate and outer stripe on the source, so that it is shorted."""
    units = (n_stripes - 3) // 2
    stripes = [src, src] + [n for _ in range(units) for n in (drain, src)] + [src]
    if len(stripes) != n_stripes:
        fail("mirror quarter does not match its cell")
    return stripes, ["outer"] + [gate] * (n_stripes - 3) + ["outer"], [], body


def res_wiring(ends, ring):
    """Resistor array: ends[i] is (top, bottom) net of element i, None for a dummy."""
    return [], [e and e[0] for e in ends], [e and e[1] for e in ends], ring


# rows, channels and trunks

class Layout:
    """Rows upward from y = 0, each with its channel of metal-4 tracks above it."""

    def __init__(self, top, dev):
        self.top = top
        self.risers = []        # (row, net, x, y of its strap)
        self.tracks = {}        # (row, net) -> y
        self.y, self.row_no = 0, 0
        self.drawn = []         # names of the devices placed
        self.spans = []         # x extents of the items in this row
        self.users = defaultdict(set)
        for name, d in dev.items():
            for n in d["nets"]:
                self.users[n].add(name)

    def item(self, x, cells, riser_x=None, names=()):
        """Cells stacked upward from (x, self.y), each (Device, wiring); one riser a net.
        names are the devices that the cells draw. self.edge is where their straps end."""
        self.drawn += names
        placed, y = [], self.y
        width = max(d.x1 - d.x0 for d, _ in cells)
        for dev, wiring in cells:
            placed.append(Placed(self.top, dev, x + (width - (dev.x1 - dev.x0)) // 2, y, *wiring))
            y += dev.y1 - dev.y0 + 300
        if len(placed) > 1 and all("pfet" in p.dev.cell.name for p in placed):
            box(self.top, NWELL, min(p.dx + p.dev.x0 for p in placed), self.y,
                max(p.dx + p.dev.x1 for p in placed), y - 300)
        straps = [s for p in placed for s in p.straps]
        hint = {n: v for p in placed for n, v in p.hint.items()}
        riser_x = {**hint, **(riser_x or {})}
        free = sorted({s[0] for s in straps} - set(riser_x))
        pitch = width // max(len(free), 1)
        if pitch < 750:         # risers beyond a small device's right edge
            pitch = 800
        for i, n in enumerate(free):
            riser_x[n] = snap(x + (2 * i + 1) * pitch // 2, 10)
            if hint:            # beside a narrow device's stripes, clear of them
                riser_x[n] = snap(max(hint.values()) + 800 * (i + 1), 10)
        xs = sorted(riser_x.values())
        if any(b - a < 750 for a, b in zip(xs, xs[1:])):
            fail(f"risers closer than 0.75 um over {placed[0].dev.cell.name}")
        for net, ys, x0, x1, t in straps:
            rx = riser_x[net]
            box(self.top, M2, min(x0, rx - 300), ys - t // 2, max(x1, rx + 300), ys + t // 2)
            via(self.top, 2, rx, ys)
            self.risers.append((self.row_no, net, rx, ys))
        self.height = max(self.height, y - 300 - self.y)
        self.edge = max([x + width] + [rx + 300 for rx in riser_x.values()])
        lo = min([x] + [rx - 300 for rx in riser_x.values()])
        if any(a < self.edge + GAP // 2 and lo < b + GAP // 2 for a, b in self.spans):
            fail(f"{placed[0].dev.cell.name} at x = {um(x)} um overlaps another item in row {self.row_no}")
        self.spans.append((lo, self.edge))
        return placed

    def row(self, build):
        """A net whose devices are all in this row is local to it, and local nets that
        do not overlap share a track."""
        self.height, first, self.spans = 0, len(self.drawn), []
        build()
        here = set(self.drawn[first:])
        xs = defaultdict(list)
        for r, n, x, _ in self.risers:
            if r == self.row_no:
                xs[n].append(x)
        local = sorted((n for n in xs if self.users[n] <= here), key=lambda n: (min(xs[n]), n))
        slots = [[n] for n in sorted(xs) if n not in local]
        ends = {}               # right end of each shared slot
        for n in local:
            i = next((i for i, e in ends.items() if e + 2000 < min(xs[n])), len(slots))
            if i == len(slots):
                slots.append([])
            slots[i].append(n)
            ends[i] = max(xs[n])
        for i, nets in enumerate(slots):
            for n in nets:
                self.tracks[(self.row_no, n)] = self.y + self.height + 1500 + i * PITCH
        self.y += self.height + 1500 + len(slots) * PITCH + 1000
        self.row_no += 1

    def finish(self, dev, ports, before=None):
        """Every device placed once, the channels drawn, and each port labelled on its lowest track.
        before runs after the placement checks and before the channels."""
        unplaced = sorted(set(dev) - set(self.drawn))
        if unplaced:
            fail(f"not placed: {' '.join(unplaced)}")
        twice = sorted({n for n in self.drawn if self.drawn.count(n) > 1})
        if twice:
            fail(f"placed twice: {' '.join(twice)}")
        if before:
            before()
        self.channels()
        for net in ports:
            rows = [r for r, n in self.tracks if n == net]
            if not rows:
                fail(f"port {net} reaches no track")
            r = min(rows)
            x = min(x for rr, n, x, _ in self.risers if rr == r and n == net)
            self.top.add(gdstk.Label(net, (um(x), um(self.tracks[(r, net)])), layer=71, texttype=5))

    def channels(self):
        """Metal-3 risers to the tracks, the tracks, and metal-5 trunks between channels."""
        span = defaultdict(list)
        for r, net, x, ys in self.risers:
            ty = self.tracks[(r, net)]
            box(self.top, M3, x - 200, ys - 200, x + 200, ty + 200)
            via(self.top, 3, x, ty)
            span[(r, net)].append(x)
        rows_of = defaultdict(list)
        for (r, n), xs in span.items():
            rows_of[n] += xs
        multi = [n for n in rows_of if sum(1 for k in span if k[1] == n) > 1]
        centre = {n: snap(sum(rows_of[n]) // len(rows_of[n]), 10) for n in multi}
        trunk, last = {}, None
        for n in sorted(multi, key=lambda n: (centre[n], n)):
            trunk[n] = last = centre[n] if last is None else max(centre[n], last + TRUNK)
        for (r, n), xs in span.items():
            xs = xs + ([trunk[n]] if n in trunk else [])
            ty = self.tracks[(r, n)]
            box(self.top, M4, min(xs) - 600, ty - 250, max(xs) + 600, ty + 250)
            if n in trunk:
                via(self.top, 4, trunk[n], ty)
        for n, x in trunk.items():
            ys = [ty for (r, nn), ty in self.tracks.items() if nn == n]
            box(self.top, M5, x - 800, min(ys) - 800, x + 800, max(ys) + 800)


# the digest of the drawn geometry

def digest(gds):
    """Lines of the written GDS in integer nm, a sha256 for each cell and one for all:
    [(cell, shapes, sha256)], the last for the whole library under the name 'all'."""
    lib = gdstk.read_gds(gds, unit=1e-9)

    def pts(points):
        return " ".join(f"{round(x)} {round(y)}" for x, y in points)

    out, whole = [], hashlib.sha256()
    total = 0
    for c in sorted(lib.cells, key=lambda c: c.name):
        lines = [f"{c.name} polygon {p.layer} {p.datatype} {pts(p.points)}" for p in c.polygons]
        lines += [f"{c.name} reference {r.cell.name if hasattr(r.cell, 'name') else r.cell} {pts([r.origin])} "
                  f"{r.rotation:g} {r.magnification:g} {int(r.x_reflection)} {r.repetition.size}"
                  for r in c.references]
        lines += [f"{c.name} label {lb.text} {lb.layer} {lb.texttype} {pts([lb.origin])}" for lb in c.labels]
        lines += [f"{c.name} polygon {q.layer} {q.datatype} {pts(q.points)}"
                  for p in c.paths for q in p.to_polygons()]
        text = "".join(line + "\n" for line in sorted(lines)).encode()
        out.append((c.name, len(lines), hashlib.sha256(text).hexdigest()))
        whole.update(text)
        total += len(lines)
    out.append(("all", total, whole.hexdigest()))
    return out


def write_digest(gds, path, cell="almond_drive"):
    with open(path, "w") as f:
        f.write(f"# Generated by layout/{cell}.py (make layout); make layout-digest commits it as\n"
                f"# layout/{cell}.digest. Each line is a cell of {cell}.gds, its shapes and the\n"
                "# sha256 of their sorted lines (cell, layer, datatype and points in integer nm); 'all'\n"
                "# covers every cell.\n")
        for name, n, h in digest(gds):
            f.write(f"{name} {n} {h}\n")


def main():
    gds = os.path.join(OUT, "almond_drive.gds")
    for path in (gds, os.path.join(OUT, "almond_drive.digest")):
        if os.path.exists(path):    # a failed run leaves none
            os.remove(path)
    dev = read_cells()
    keys, cellkey = gen_list(dev)
    _, gcells = generate(keys)
    D = {k: Device(gcells[k]) for k in keys}
    cell = {n: D[k] for n, k in cellkey.items()}

    lib = gdstk.Library("almond_drive", unit=1e-6, precision=1e-9)
    top = lib.new_cell("almond_drive")
    for k in keys:
        lib.add(gcells[k])
    L = Layout(top, dev)

    def plain(*names, x=0):
        for n in names:
            d = cell[n]
            L.item(x, [(d, mos_wiring(dev[n], len(d.stripes)))], names=[n])
            x = L.edge + GAP
        return x

    def column(x, names, riser_x=None):
        L.item(x, [(cell[n], mos_wiring(dev[n], len(cell[n].stripes))) for n in names], riser_x, names)
        return L.edge + GAP

    def width(*names):
        return sum(cell[n].x1 - cell[n].x0 + GAP for n in names)

    def resistors(x, name, ends, rx, names):
        """A resistor array with rx the risers' element for each net; dummies to the ring."""
        r = cell[name]
        at = {n: x - r.x0 + mid(r.top[i][0], r.top[i][2]) for n, i in rx.items()}
        p = L.item(x, [(r, res_wiring(ends, "vss"))], at, names)[0]
        for i, e in enumerate(ends):
            if e is None:
                p.tie_dummy(top, i)
        return L.edge + GAP

    # row 0: the mirror's degeneration under the mirror, XRNA beside the NMOS of its
    # bias branch, the other small NMOS and the power-down block on the left; on the
    # right the Miller network, nulling resistors (dummy, XRP, XRN, dummy) and the two
    # capacitor arrays side by side
    res, mim = cell["nulling"], cell["mim"]
    small_n = ("XMNA", "XMNB", "XMCN", "XMPS", "XMND1", "XMND2")
    boost_p = ("XMBP", "XMBPC")         # in the bias PMOS row, a copy of its first branch
    boost_n = tuple(n for n, d in dev.items() if d["block"] == "almond_pd"
                    and n.startswith("XMB") and n not in boost_p)
    power_down = tuple(n for n, d in dev.items() if d["block"] == "almond_pd"
                       and n not in boost_p + boost_n)
    sinks = ("XMN1", "XMN2", "XMN3", "XMN5")        # in row 1, between the mirror and right_n
    right_n, right_p = ("XMNCM", "XMNCO", "XMRN", "XMFN", "XMNO"), ("XMRP", "XMFP", "XMPO")
    degen = sorted(n for n in dev if n.startswith(("XRBO", "XRBM")))
    half = len(degen) // 4      # O M M O O M M O, a dummy at either end
    order = [("bo", "vss"), ("bm", "vss"), ("bm", "vss"), ("bo", "vss")] * half
    miller_w = width("nulling") + 2 * (mim.x1 - mim.x0 + GAP)

    def miller():
        x = resistors(0, "degen", [None] + order + [None], {"bo": 1, "bm": 2, "vss": 3}, degen)
        x = resistors(x, "rna", [None, ("ra", "vss"), None], {"ra": 1, "vss": 0}, ["XRNA"])
        x = plain(*small_n, *power_down, x=x)
        L.right = max(L.right, x + miller_w)
        x = L.right - miller_w
        mids = [mid(p[0], p[2]) for p in res.top]
        rx = {"gp": x - res.x0 + mids[1], "gn": x - res.x0 + mids[2], "vss": x + 1000}
        r = L.item(x, [(res, ([], [None, "gp", "gn", None], [], "vss"))], rx, ["XRP", "XRN"])[0]
        for i in (0, 3):        # dummies: both ends to the ring
            r.tie_dummy(top, i)
        # cp and cn below the row, from each resistor's lower pad to its array's top plate
        ends = [(mid(p[0], p[2]) + r.dx, mid(p[1], p[3]) + r.dy) for p in res.bot[1:3]]
        x += width("nulling")
        plates = []
        for side in ("XCP", "XCN"):
            m = L.item(x, [(mim, ([], [], [], None))], {}, [n for n in dev if n.startswith(side)])[0]
            m4 = rects(mim.cell, M4)
            for s in m4:        # bottom plates: full-height strips, up to the channel
                if s[1] <= mim.y0 + 10 and s[3] >= mim.y1 - 10:
                    sx = mid(s[0], s[2]) + m.dx
                    box(top, M4, s[0] + m.dx, mim.y1 + m.dy - 100, s[2] + m.dx, mim.y1 + m.dy + 1600)
                    via(top, 3, sx, mim.y1 + m.dy + 1200)
                    L.risers.append((L.row_no, "out", sx, mim.y1 + m.dy + 1200))
            # top plates: the column taps on the lower edge
            plates.append([(mid(s[0], s[2]) + m.dx, s[1] + m.dy) for s in m4
                           if s[1] <= mim.y0 + 10 and s[3] < 0])
            x += mim.x1 - mim.x0 + GAP
        L.height = max(L.height, mim.y1 - mim.y0 + 2000)       # room for the plate taps above the arrays
        for (px, py), taps, level in zip(ends, plates, (2000, 4000)):
            yb = L.y - level
            for cx, cy in taps:
                box(top, M4, cx - 260, cy + 100, cx + 260, yb - 250)
            box(top, M4, px - 250, yb - 250, max(cx for cx, _ in taps) + 260, yb + 250)
            stack(top, px, py, 1, 3)
            box(top, M3, px - 200, yb - 250, px + 200, py + 250)
        via(top, 3, ends[0][0], L.y - 2000)     # XRP to its capacitor array
        via(top, 3, ends[1][0], L.y - 4000)     # XRN to its capacitor array

    # the widest row under the bias PMOS sets the right edge, where the class-AB pair, the
    # output devices and the Miller network line up
    pair, topc, mirror = cell["pair"], cell["top"], cell["mirror"]
    L.right = max(width("XMCO", "XMPD1", "XMPD2", *right_p),
                  width("XMTAIL") + pair.x1 - pair.x0,
                  topc.x1 - topc.x0,
                  4 * (mirror.x1 - mirror.x0 + GAP) + width(*right_n))
    L.row(miller)

    def nmos():         # mirror quarters O M M O, each with its own degeneration node
        x = 0
        for name, src, dn in (("XMBO", "bo", "fo"), ("XMBM", "bm", "fm"), ("XMBM", "bm", "fm"), ("XMBO", "bo", "fo")):
            L.item(x, [(mirror, quarter_wiring(len(mirror.stripes), src, dn, "ml", "vss"))],
                   names=[] if name in L.drawn else [name])
            x = L.edge + GAP
        x = plain(*sinks, *boost_n, x=x)
        if x > L.right - width(*right_n):
            fail("the NMOS row's left group runs into its right group")
        plain(*right_n, x=L.right - width(*right_n))
    L.row(nmos)

    def cascodes():
        plain("XMPD1", "XMPD2")
        x = L.right - width(*right_p)
        plain(*right_p, x=x)
        x -= width("XMCO")
        end = x + cell["XMCO"].x1 - cell["XMCO"].x0        # gp and tl rise at the right end
        column(x, ("XMCM", "XMCO"), {"gp": end - 1000, "tl": end - 2000})
    L.row(cascodes)

    def sources():
        n = int(dev["XMTO"]["nf"]) // 2
        rows = []
        for r in range(2):
            drains = ["to" if (u + r) % 2 == 0 else "tm" for u in range(n)]
            rows.append((topc, array_wiring(len(topc.stripes), "vdd", drains, "pbias")))
        L.item(0, rows, names=["XMTO", "XMTM"])
    L.row(sources)

    def input_pair():
        x = plain("XMTAIL")
        n = int(dev["XM1"]["nf"]) // 2        # units of two fingers a row
        rows = []
        for r in range(4):
            a, b = ("fo", "fm") if r in (0, 3) else ("fm", "fo")
            drains = [a if u % 2 == 0 else b for u in range(n)]
            rows.append((pair, array_wiring(len(pair.stripes), "tail", drains,
                                            {"fo": "inp"}, {"fm": "inn"})))
        L.item(x, rows, names=["XM1", "XM2"])
    L.row(input_pair)

    def bias_pmos():    # each source under its cascode
        x = 0
        for names in (("XMP1", "XMP1C"), ("XMPA", "XMPB"), ("XMP4", "XMP4C"), ("XMP5", "XMP5C"), ("XMNS",), boost_p):
            x = column(x, names)
    L.row(bias_pmos)

    L.finish(dev, PORTS)
    lib.write_gds(gds)
    write_digest(gds, os.path.join(OUT, "almond_drive.digest"))
    (x0, y0), (x1, y1) = top.bounding_box()
    w, h = nm(x1) - nm(x0), nm(y1) - nm(y0)
    print(f"almond_drive.gds: {um(w):.2f} x {um(h):.2f} um, {w * h / 1e6:,.0f} um2, "
          f"{len(keys)} generated devices")


if __name__ == "__main__":
    main()
