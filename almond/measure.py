"""THD, slew, 0.1 % settling and noise contributors of the amplifier from ngspice wrdata files.

    python3 -m almond.measure thd FILE [--freq HZ]
    python3 -m almond.measure step FILE
    python3 -m almond.measure noise FILE

Figures go to stdout as ``name = number``. Any failure prints
``measure: ...`` to stderr and exits with status 1.
"""
import argparse
import sys

import numpy as np
from scipy.interpolate import CubicSpline

THD_POINTS = 8192
MIN_STEP_V = 5e-3


class MeasureError(Exception):
    pass


def read_wrdata(path, ncols, first="time"):
    """Rows of a wr_singlescale, wr_vecnames file as an (n, ncols) array, its scale named first."""
    with open(path) as f:
        lines = f.read().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty file or no header")
    names = lines[0].split()
    if len(names) != ncols or names[0] != first:
        raise MeasureError(f"{path}: header {' '.join(names)!r}, expected {first} and {ncols - 1} vectors")
    rows = [(n, line.split()) for n, line in enumerate(lines[1:], 2) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: no data rows")
    data = np.empty((len(rows), ncols))
    for i, (n, fields) in enumerate(rows):
        if len(fields) != ncols:
            raise MeasureError(f"{path}:{n}: {len(fields)} fields, expected {ncols}")
        try:
            data[i] = [float(x) for x in fields]
        except ValueError:
            raise MeasureError(f"{path}:{n}: non-numeric field in {' '.join(fields)!r}") from None
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise MeasureError(f"{path}:{rows[np.argmax(bad)][0]}: NaN or inf")
    back = np.diff(data[:, 0]) <= 0
    if back.any():
        raise MeasureError(f"{path}:{rows[np.argmax(back) + 1][0]}: {first} not strictly increasing")
    return data


def thd(t, v, freq):
    """THD of harmonics 2 to 10 in dBc over the last four periods."""
    period = 1 / freq
    found = (t[-1] - t[0]) / period
    if found < 6 - 1e-6:
        raise MeasureError(f"record spans {found:.2f} periods of {freq:g} Hz, need at least 6")
    start = t[-1] - 4 * period
    first = max(np.searchsorted(t, start) - 2, 0)
    t, v = t[first:], v[first:]
    coarse = np.diff(t).max()
    # Cubic error on a sine is below -110 dBc at 50 points a period.
    if coarse > period / 50:
        raise MeasureError(f"time step {coarse:.3g} s exceeds period/50, harmonics not resolved")
    grid = start + np.arange(THD_POINTS) * (4 * period / THD_POINTS)
    power = np.abs(np.fft.rfft(CubicSpline(t, v)(grid))) ** 2
    fund, harm, ac = power[4], power[8:41:4].sum(), power[1:].sum()
    if np.sqrt(fund) * 2 / THD_POINTS <= 1e-9 * np.abs(v).max():
        raise MeasureError(f"no fundamental at {freq:g} Hz")
    if fund < ac - fund:
        raise MeasureError(f"fundamental at {freq:g} Hz is buried ({100 * fund / ac:.1f} % of the AC power)")
    return {"thd_dbc": 10 * np.log10(harm / fund)}


def _cross(t, v, k, level):
    """Time v crosses level between samples k and k + 1."""
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def step(t, vin, vout):
    """Slew per output direction and worst 0.1 % settling over all input edges."""
    lo, hi = vin.min(), vin.max()
    if hi - lo < 1e-6:
        raise MeasureError("input has only one level")
    mid = (lo + hi) / 2
    above = vin > mid
    edges = np.flatnonzero(above[1:] != above[:-1])
    if not edges.size:
        raise MeasureError("input has no edge")

    # Output levels are taken where the input leaves its old level.
    starts, prev = [], 0
    for k in edges:
        old = lo if above[k + 1] else hi
        near = np.flatnonzero(np.abs(vin[prev:k + 1] - old) <= 0.01 * (hi - lo))
        starts.append(prev + near[-1] if near.size else prev)
        prev = k + 1
    ends = starts[1:] + [len(t) - 1]

    slew = {"rise": [], "fall": []}
    settle = []
    levels = np.linspace(0.1, 0.9, 321)
    tenth = 40  # 10 % of the step in level steps
    for k, a, b in zip(edges, starts, ends):
        te = _cross(t, vin, k, mid)
        dv = vout[b] - vout[a]
        where = f"at input edge t = {te:.6g} s"
        if abs(dv) < MIN_STEP_V:
            raise MeasureError(f"output step {1e3 * dv:.3g} mV {where}, too small")

        # y ends at 1, so every level is crossed.
        y = (vout[a:b + 1] - vout[a]) / dv
        i = np.searchsorted(np.maximum.accumulate(y), levels)
        first = _cross(t[a:b + 1], y, i - 1, levels)
        fastest = (first[tenth:] - first[:-tenth]).min()
        slew["rise" if dv > 0 else "fall"].append(0.1 * abs(dv) / fastest / 1e6)

        band = 1e-3 * abs(dv)
        out = np.flatnonzero(np.abs(vout[k:b + 1] - vout[b]) > band)
        tin = te
        if out.size:
            j = k + out[-1]
            tin = max(te, _cross(t, vout, j, vout[b] + np.copysign(band, vout[j] - vout[b])))
        if tin > te + 0.9 * (t[b] - te):
            raise MeasureError(f"output not inside 0.1 % for the last 10 % of the segment {where}")
        settle.append(1e9 * (tin - te))

    for d, name in (("rise", "rising"), ("fall", "falling")):
        if not slew[d]:
            raise MeasureError(f"no {name} output edge")
    return {"slew_rise_v_us": min(slew["rise"]), "slew_fall_v_us": min(slew["fall"]),
            "settle_ns": max(settle)}


def time_below(t, v, level):
    """Time that the piecewise-linear v spends below level."""
    a, b, dt = v[:-1] - level, v[1:] - level, np.diff(t)
    inside = np.where((a < 0) & (b < 0), dt, 0.0)
    down, up = (a >= 0) & (b < 0), (a < 0) & (b >= 0)
    inside[down] = dt[down] * b[down] / (b[down] - a[down])
    inside[up] = dt[up] * a[up] / (a[up] - b[up])
    return float(inside.sum())


def excursion(t, out, gates, vdd, rail):
    """out's range, its last level and its time within rail of each supply, and for each gate the
    time at which it last passes half-way from its first level to its last."""
    figures = {"low": float(out.min()), "high": float(out.max()), "final": float(out[-1]),
               "at_vss": time_below(t, out, rail), "at_vdd": time_below(t, -out, rail - vdd)}
    for name, gate in gates.items():
        mid = (gate[0] + gate[-1]) / 2
        side = gate > mid
        figures[name] = _cross(t, gate, np.flatnonzero(side[1:] != side[:-1])[-1], mid)
    return figures


def read_listing(path):
    """Vectors of a one-point wr_singlescale, wr_vecnames file by name, first of each name."""
    with open(path) as f:
        lines = [(n, line.split()) for n, line in enumerate(f.read().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    (_, names), rows = lines[0], lines[1:]
    if len(rows) != 1:
        raise MeasureError(f"{path}: {len(rows)} data rows, expected one frequency")
    n, fields = rows[0]
    if len(fields) != len(names):
        raise MeasureError(f"{path}:{n}: {len(fields)} fields under {len(names)} names")
    try:
        values = [float(x) for x in fields]
    except ValueError:
        raise MeasureError(f"{path}:{n}: non-numeric field") from None
    if not all(np.isfinite(values)):
        raise MeasureError(f"{path}:{n}: NaN or inf")
    listing = {}
    for name, value in zip(names, values):
        listing.setdefault(name, value)
    return listing


def parallel_devices(path, top="almond_drive", prefix="xdut"):
    """The devices of a flat extracted netlist, each instance under the one it is in parallel with.

    Magic extracts a multi-finger device, and a device drawn in parts, as
    several instances. Those with one kit model and the same nets (a MOS by
    gate, body and the pair of drain and source, a resistor by its two ends
    and body) are one device for noise. Returns each instance's path under
    prefix, mapped to its device's label.
    """
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise MeasureError(f"cannot read {path}: {e.strerror}") from None
    lines, inside, groups = {}, False, {}
    for n, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == top:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            models = [i for i, w in enumerate(words) if w.startswith("sky130_fd_pr__")]
            if len(models) != 1 or models[0] < 3:
                raise MeasureError(f"{path}:{n}: no kit device with its nets")
            nets, model = words[1:models[0]], words[models[0]].removeprefix("sky130_fd_pr__")
            if len(nets) == 4:
                key = (model, f"g {nets[1]}, d/s {'/'.join(sorted((nets[0], nets[2])))}")
            elif len(nets) == 3 and model.startswith("res_"):
                key = (model, " to ".join(sorted(nets[:2])))
            else:
                key = (model, " ".join(nets))
            groups.setdefault(key, []).append(f"{prefix}.{words[0].lower()}")
    if not groups:
        raise MeasureError(f"{path}: no device in subcircuit {top}")
    return {name: f"{model} {nets}, {len(names)} in parallel" if len(names) > 1 else f"{model} {nets}"
            for (model, nets), names in groups.items() for name in names}


def noise_contributors(listing, devices=None):
    """Each instance's noise referred to the input, largest first, from a .noise listing.

    ngspice lists every noise source of a device under the device's own total,
    as NAME.id or NAME_thermal, so only names with no listed parent are summed.
    A kit device is a subcircuit, so its instance is the path between the
    element letter and the element inside it (m.xdut.xfold.xm1.msky130_...
    is xdut.xfold.xm1, r.xdut.xfold.xrbo1.rbody is xdut.xfold.xrbo1). With
    devices from parallel_devices, the instances of one device add in power
    under its label, and every instance under prefix must be found there.
    """
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if not listing.get(name, 0) > 0:
            raise MeasureError(f"no positive {name} in the listing")
    gain = listing["onoise_spectrum"] / listing["inoise_spectrum"]
    parts = {k: v for k, v in listing.items()
             if k.startswith(("onoise.", "onoise_")) and k not in ("onoise_spectrum", "onoise_total")}
    if not parts:
        raise MeasureError("no per-device noise in the listing (noise needs its points per summary)")
    if min(parts.values()) < 0:
        raise MeasureError(f"negative noise of {min(parts, key=parts.get)}")

    def listed_under(name):
        return any(c in "._" and name[:i] in parts for i, c in enumerate(name))

    power = {}
    for name, v in parts.items():
        if listed_under(name):
            continue
        path = name[len("onoise") + 1:].split(".")
        instance = ".".join(path[1:-1]) if len(path) >= 3 else ".".join(path)
        if devices is not None:
            top = ".".join(instance.split(".")[:2])
            if top in devices:
                instance = devices[top]
            elif "." in instance:
                raise MeasureError(f"{instance} is not in the extracted netlist")
        power[instance] = power.get(instance, 0.0) + (v / gain) ** 2
    total = listing["inoise_spectrum"]
    found = np.sqrt(sum(power.values()))
    if abs(found - total) > 0.01 * total:
        raise MeasureError(f"the devices add up to {1e9 * found:.4g} nV/rtHz, not the total {1e9 * total:.4g}")
    ranked = sorted(((k, float(1e9 * np.sqrt(p))) for k, p in power.items()), key=lambda kv: (-kv[1], kv[0]))
    return ranked, float(1e9 * total)


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"measure: {message}")


def main(argv=None):
    p = _Parser(prog="python3 -m almond.measure", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="what", metavar="thd|step|noise", required=True)
    q = sub.add_parser("thd", help="THD of a sine in dBc")
    q.add_argument("file")
    q.add_argument("--freq", type=float, default=10e3, help="fundamental in Hz (10e3)")
    s = sub.add_parser("step", help="slew and 0.1 %% settling of a step up and down")
    s.add_argument("file")
    n = sub.add_parser("noise", help="the two largest noise contributors, referred to the input")
    n.add_argument("file")
    n.add_argument("--netlist", help="flat extracted netlist, whose parallel instances count as one device")
    args = p.parse_args(argv)
    try:
        names = {}
        if args.what == "thd":
            if not (np.isfinite(args.freq) and args.freq > 0):
                raise MeasureError(f"bad --freq {args.freq}")
            figures = thd(*read_wrdata(args.file, 2).T, args.freq)
        elif args.what == "step":
            figures = step(*read_wrdata(args.file, 3).T)
        else:
            devices = parallel_devices(args.netlist) if args.netlist else None
            ranked, _ = noise_contributors(read_listing(args.file), devices)
            if len(ranked) < 2:
                raise MeasureError(f"{args.file}: only {len(ranked)} noise contributor")
            figures, names = {}, {}
            for place, (name, nv) in zip(("first", "second"), ranked):
                figures[f"noise_{place}_nv"] = nv
                names[f"noise_{place}"] = name
    except MeasureError as e:
        sys.exit(f"measure: {e}")
    except OSError as e:
        sys.exit(f"measure: cannot read {args.file}: {e.strerror}")
    except Exception as e:
        sys.exit(f"measure: {args.file}: {type(e).__name__}: {e}")
    for name, value in figures.items():
        print(f"{name} = {value:#.6g}")
    for figure, instance in names.items():
        print(f"{figure} is {instance}, {figures[figure + '_nv']:.2f} nV/rtHz at the input")


if __name__ == "__main__":
    main()
