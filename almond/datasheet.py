"""Render doc/datasheet.md from doc/datasheet.md.j2 and the last sign-off runs, and draw its plots.

    python3 -m almond.datasheet [--out doc/datasheet.md] [--run CONFIG FOLDER] ...

A missing or garbled input, a run that did not finish, or a placeholder that no run fills exits
with status 1, names the command that makes the input, and writes nothing.
"""
import argparse
import csv
import json
import math
import os
import re
import sys
from pathlib import Path

import jinja2
import numpy as np

from almond import measure, spice
from almond.records import RecordError, commit, limit_text, load_config, read_report, read_values, row_status

TEMPLATE = "doc/datasheet.md.j2"
SOURCES = ["cells", "benches", "layout", "model", "almond", "signoff", TEMPLATE]
FINISHED = ("PASS", "OPEN", "FAIL")
AREA = "almond_drive.area_um2"
PNG = b"\x89PNG\r\n\x1a\n"
PLOT_SIZE, PLOT_DPI = (5, 3.5), 100
PLOT_STYLE = {"xtick.labelsize": 7, "ytick.labelsize": 7, "axes.labelsize": 8, "axes.titlesize": 8,
              "legend.fontsize": 7, "figure.titlesize": 8}
STEP_BEFORE, STEP_AFTER = 20e-9, 300e-9
THD_FIELDS = ["corner", "vpp", "freq_hz", "thd_dbc", "status"]
PD_ROWS = ["pd_current", "pd_leak", "wake_up", "noref_current", "noref_wake"]
PGA_ROWS = ["pga_gain_error", "pga_gain_sigma", "pga_pm", "pga_bw", "pga_settle", "pga_mode", "pga_power",
            "pga_pd_current", "pga_pd_leak"]
WAKE_STOP = 14e-6  # tran stop of benches/wake.spice
WAKE_VECTORS = ["time", "v(out)", "v(pd)", "v(xdut.gn)", "v(xdut.gp)"]
RAIL = 0.05  # out this close to a rail is held there
GATE_MOVE = 0.1
GAINS = {"010": 2, "011": 4, "100": 8, "101": 16}
LADDER_UNITS = 16
BENCH_RF = 20e3  # the feedback resistors of the standard network
# mode, its gain error in the pga bench and its phase margin in the pga_loop bench
PGA_FIGURES = ([("follower", None, "pm_follower_deg")]
               + [(f"gain {g}", f"gain{g}_error_pct", f"pm_gain{g}_deg") for g in GAINS.values()]
               + [("gain 16, vbot at its least value", "gain16_vbot_least_error_pct", None)])


class DatasheetError(Exception):
    pass


class Figures(dict):
    """The figures that one record gives, by name, each with every value it gave.

    Reading a figure that the record gives no time, twice or not as a finite number fails and
    names the record and the command that makes it, so the template can ask for any figure.
    """

    def __init__(self, where, maker, said):
        super().__init__(said)
        self.where, self.maker = where, maker

    def __getitem__(self, name):
        said = self.get(name, [])
        if len(said) != 1:
            raise DatasheetError(f"{self.where} gives {name} {len(said)} times: run {self.maker}" if said
                                 else f"{self.where} does not give {name}: run {self.maker}")
        try:
            value = float(said[0])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{self.where} gives {name} = {said[0]!r}: run {self.maker}")
        return value

    def __getattr__(self, name):
        if name.startswith("_"):
            raise AttributeError(name)
        return self[name]


def read_text(path, maker):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: run {maker}") from None
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None


def read_columns(path, ncols, maker, first="time"):
    try:
        return measure.read_wrdata(path, ncols, first)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: run {maker}") from None
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    except measure.MeasureError as e:
        raise DatasheetError(f"{path}: {e}") from None


def read_png(path, maker):
    try:
        head = Path(path).read_bytes()[:len(PNG)]
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: run {maker}") from None
    if head != PNG:
        raise DatasheetError(f"{path} is not a PNG: run {maker} again")
    return path


def read_run(config_path, folder, maker=None):
    """report.json and the values of one finished signoff run, each value with its netlist."""
    config = load_config(config_path)
    run = {"config": config, "path": config_path, "folder": Path(folder),
           "maker": maker or f"signoff run {config_path}", "kind": "extracted" if config["drawn"] else "schematic",
           "corners": [c["name"] for c in config["corners"]]}
    path = run["folder"] / "spec" / "values.csv"
    for need in (run["folder"] / "report.json", path):
        if not need.exists():
            raise DatasheetError(f"{need} is missing: run {run['maker']}")
    try:
        run["report"], run["values"] = read_report(folder), read_values(path)
    except RecordError as e:
        raise DatasheetError(f"{e}; run {run['maker']} again") from None
    if run["report"]["verdict"] not in FINISHED:
        raise DatasheetError(f"{run['folder'] / 'report.json'}: verdict {run['report']['verdict']}, not a whole run: "
                             f"run {run['maker']} again")
    rows = {r["name"] for r in config["rows"]}
    for v in run["values"]:
        if v["corner"] not in run["corners"] or v["row"] not in rows:
            raise DatasheetError(f"{path}:{v['line']}: {v['row']} at {v['corner']} is not in {config_path}")
        # signoff marks a drawn cell's extracted netlist 'configured' under kind models
        if v["netlist"] not in ("schematic", "layout") and not (v["netlist"] == "configured" and config["drawn"]):
            raise DatasheetError(f"{path}:{v['line']}: netlist {v['netlist']!r} is neither the schematic nor an "
                                 f"extraction")
        v["kind"] = "schematic" if v["netlist"] == "schematic" else "extracted"
    return run


def config_row(run, name, needed_by):
    row = next((r for r in run["config"]["rows"] if r["name"] == name), None)
    if row is None:
        raise DatasheetError(f"row {name} is not in {run['path']}, and the {needed_by} needs it")
    return row


def worst(row, entries):
    """The entry farthest on the failing side of the row's limit."""
    if row.get("min") is not None and row.get("max") is None:
        return min(entries, key=lambda e: e["value"])
    if row.get("max") is not None and row.get("min") is None:
        return max(entries, key=lambda e: e["value"])
    mid = (row["min"] + row["max"]) / 2 if row.get("min") is not None else 0.0
    return max(entries, key=lambda e: abs(e["value"] - mid))


def number(value):
    return f"{value:.4g}"


def row_line(run, row):
    """A row as the tables give it: tt, min, max and worst with their corners, status and netlist."""
    entries = [v for v in run["values"] if v["row"] == row["name"]]
    kinds = {v["kind"] for v in entries} or {run["kind"]}
    if len(kinds) != 1:
        raise DatasheetError(f"row {row['name']} of {run['path']} mixes the {' and '.join(sorted(kinds))} netlists")
    kind = kinds.pop()
    line = {"name": row["name"], "label": row["name"], "kind": kind, "about": row.get("about", ""), "limit": limit_text(row),
            "unit": row.get("unit", ""), "status": row_status(run["report"], row["name"]), "tt": "", "min": "",
            "max": "", "worst": "", "at_tt": "none at tt",
            "source": f"{'model against ' if row['figure'].startswith('model.') else ''}{kind}, {run['path']}"}
    if not entries:
        return line
    conditions = sorted({v["condition"] for v in entries if v["condition"]})
    at_tt = [v["value"] for v in entries if v["corner"] == "tt"]
    low, high = min(entries, key=lambda e: e["value"]), max(entries, key=lambda e: e["value"])
    w = worst(row, entries)
    return line | {
        "label": row["name"] + (f" ({', '.join(conditions)})" if conditions else ""),
        "tt_value": at_tt[0] if len(at_tt) == 1 else None,
        "tt": number(at_tt[0]) if len(at_tt) == 1 else f"{number(min(at_tt))} to {number(max(at_tt))}" if at_tt else "",
        "at_tt": ", ".join(map(number, at_tt)) or "none at tt",
        "min": f"{number(low['value'])} ({low['corner']})" if len(entries) > 1 else f"{low['corner']} only",
        "max": f"{number(high['value'])} ({high['corner']})" if len(entries) > 1 else f"{low['corner']} only",
        "worst": f"{number(w['value'])} ({', '.join(filter(None, [w['corner'], w['condition']]))})"}


def valued_row(run, name, needed_by):
    line = row_line(run, config_row(run, name, needed_by))
    if not line["worst"]:
        raise DatasheetError(f"row {name}: {run['folder'] / 'spec' / 'values.csv'} holds no value of it "
                             f"({line['status']}): run {run['maker']}")
    return line


def core_area(run):
    report = run["report"]
    area = report.get("figures", {}).get(AREA)
    if area is None:
        lvs = report["checks"].get("lvs", {}).get("figures", {}).get(AREA)
        area = lvs.get("value") if isinstance(lvs, dict) else lvs
    if not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise DatasheetError(f"{run['folder'] / 'report.json'} gives no figure {AREA}: run {run['maker']}")
    return float(area)


def bench(run, name, corners=None):
    """The figures that a bench printed in its log at each corner, {corner: Figures}."""
    base = run["folder"] / "spec" / name
    if not base.is_dir():
        raise DatasheetError(f"bench {name}: {base} is missing: run {run['maker']}")
    found = {}
    for corner in corners or run["corners"]:
        log = base / corner / "run.log"
        text = read_text(log, run["maker"])
        try:
            if spice.error_lines(text):
                raise spice.SpiceError(f"ngspice error {spice.error_lines(text)[0]!r}")
            said = spice.figures(text)
        except spice.SpiceError as e:
            raise DatasheetError(f"bench {name}: {log}: {e}: run {run['maker']} again") from None
        found[corner] = Figures(f"bench {name}: {log}", run["maker"], said)
    return found


def across(figures, name):
    return {corner: f[name] for corner, f in figures.items()}


def tt_and_worst(values, least):
    corner = min(values, key=values.get) if least else max(values, key=lambda c: abs(values[c]))
    return [number(values["tt"]), f"{number(values[corner])} ({corner})"]


def model_runs(run):
    """fit.json of every model bench folder of the run, by folder name, in the corners' order."""
    base, maker = run["folder"] / "spec" / "model", run["maker"]
    if not base.is_dir():
        raise DatasheetError(f"{base} is missing: run {maker}")
    fits = {}
    for folder in sorted(p for p in base.iterdir() if p.is_dir()):
        if folder.name.split("_vdd_")[0] not in run["corners"]:
            raise DatasheetError(f"{folder}: {folder.name.split('_vdd_')[0]!r} is not a corner of {run['path']}")
        if not (folder / "fit.json").exists():
            said = [line.split(":", 1)[1].strip() for line in read_text(folder / "command.log", maker).splitlines()
                    if line.startswith("model_bench:")]
            raise DatasheetError(f"{folder}: the model bench wrote no fit.json"
                                 f"{' (' + said[-1] + ')' if said else ''}: run {maker}")
        try:
            fit = json.loads(read_text(folder / "fit.json", maker))
            figures = {k: [v] for k, v in fit["figures"].items()} | {"vdd": [fit["vdd"]]}
        except (json.JSONDecodeError, KeyError, TypeError, AttributeError):
            raise DatasheetError(f"{folder / 'fit.json'}: no figures or vdd: run {maker} again") from None
        fits[folder.name] = Figures(folder / "fit.json", maker, figures)
        fits[folder.name].folder = folder
    missing = [c for c in run["corners"] if c not in fits]
    if missing:
        raise DatasheetError(f"{base}: no model bench folder for {', '.join(missing)}: run {maker}")
    return dict(sorted(fits.items(), key=lambda kv: (run["corners"].index(kv[0].split("_vdd_")[0]), kv[0])))


def read_wake(path, maker):
    """One record of the wake bench's first run, and the time at which pd falls in it."""
    data = read_columns(path, len(WAKE_VECTORS), maker)
    names = Path(path).read_text().split("\n", 1)[0].split()
    if names != WAKE_VECTORS:
        raise DatasheetError(f"{path}: vectors {' '.join(names[1:])}, expected {' '.join(WAKE_VECTORS[1:])}: "
                             f"run {maker} again")
    t, pd = data[:, 0], data[:, 2]
    if t[-1] < WAKE_STOP * (1 - 1e-6):
        raise DatasheetError(f"{path}: ends at {t[-1] * 1e6:.4g} us, before the wake bench's stop at "
                             f"{WAKE_STOP * 1e6:g} us: run {maker} again")
    mid = (pd.max() + pd.min()) / 2
    high = pd > mid
    k = np.flatnonzero(high[1:] != high[:-1])
    if pd.max() - pd.min() < 0.5 or len(k) != 1 or not high[0] or high[-1]:
        raise DatasheetError(f"{path}: pd is not one falling edge")
    i = k[0]
    return data, t[i] + (mid - pd[i]) * (t[i + 1] - t[i]) / (pd[i + 1] - pd[i])


def wake_excursion(corner, path, data, edge):
    """out's range after pd falls, its time at each rail, and when each output gate comes up."""
    t, out, pd, gn, gp = data[data[:, 0] >= edge].T
    for name, gate in (("gn", gn), ("gp", gp)):
        if abs(gate[-1] - gate[0]) < GATE_MOVE:
            raise DatasheetError(f"{path}: {name} moves less than {GATE_MOVE * 1e3:g} mV after pd falls")
    figures = measure.excursion(t, out, {"gn": gn, "gp": gp}, data[0, 2], RAIL)
    return figures | {"corner": corner, "path": path, "edge": edge, "gn": figures["gn"] - edge,
                      "gp": figures["gp"] - edge}


def wake_corners(run):
    """The wake excursion at every corner of a make corners run."""
    base = run["folder"] / "spec" / "wake"
    if not base.is_dir():
        raise DatasheetError(f"{base} is missing: run make corners")
    stray = sorted(p.name for p in base.iterdir() if p.is_dir() and p.name not in run["corners"])
    if stray:
        raise DatasheetError(f"{base}: {', '.join(stray)} is not a corner of {run['path']}: run make corners again")
    return [wake_excursion(c, base / c / "wake.data", *read_wake(base / c / "wake.data", "make corners"))
            for c in run["corners"]]


def ports(path, cell):
    for line in read_text(path, f"git checkout {path}").splitlines():
        if line.split()[:2] == [".subckt", cell]:
            return line.split()[2:]
    raise DatasheetError(f"{path}: no subcircuit {cell}")


def ladder(path):
    """The ladder's element size and the tap that each gain's switch joins to ninn."""
    cards = {c[0]: c for c in map(str.split, read_text(path, f"git checkout {path}").splitlines()) if c}
    sizes = {tuple(f for f in c[4:] if f.startswith(("w=", "l="))) for n, c in cards.items()
             if re.fullmatch(r"XR\d+[A-D]", n)}
    if len(sizes) != 1:
        raise DatasheetError(f"{path}: the ladder's elements are not all one size")
    gains = []
    for code, gain in GAINS.items():
        tap = next((n for n in cards.get(f"XMT{gain}", [])[1:4:2] if n != "ninn"), "")
        if tap != f"t{LADDER_UNITS // gain}":
            raise DatasheetError(f"{path}: gain {gain}'s switch XMT{gain} does not join ninn to the tap "
                                 f"t{LADDER_UNITS // gain}")
        gains.append({"code": code, "gain": gain, "tap": tap})
    return " x ".join(f.split("=")[1] for f in sizes.pop()), gains


def pga(args, main, gain):
    errors, loop = bench(main, "pga"), bench(main, "pga_loop")
    kinds = {row_line(main, r)["kind"] for r in main["config"]["rows"]
             if r["figure"].split(".")[0] in ("pga", "pga_loop")} or {main["kind"]}
    if len(kinds) != 1:
        raise DatasheetError(f"the benches pga and pga_loop of {main['path']} run on different netlists")
    element, gains = ladder(args.gain_cell)
    measured = bench(gain, "gain_ratio", ["tt"])["tt"]
    bw = across(loop, "pga_bw_mhz")
    return {
        "units": LADDER_UNITS, "element": element, "gains": gains, "kind": kinds.pop(),
        "r_ladder": measured.r_ladder_ohm, "r_unit": measured.r_unit_ohm, "xcf_pf": measured.xcf_pf, "bench_rf": BENCH_RF,
        "xcf_pole_mhz": 1e6 / (2 * math.pi * BENCH_RF * measured.xcf_pf),
        "modes": [[mode] + (tt_and_worst(across(errors, e), False) if e else ["", ""])
                  + (tt_and_worst(across(loop, m), True) if m else ["", ""]) for mode, e, m in PGA_FIGURES],
        "bw_tt": bw["tt"], "bw_corner": min(bw, key=bw.get), "bw_least": min(bw.values()),
        "rows": [valued_row(main, name, "PGA section") for name in PGA_ROWS]}


def input_range(run):
    base = run["folder"] / "spec" / "pga_input_range"
    corners = [c for c in run["corners"] if (base / c).is_dir()]
    if not corners:
        raise DatasheetError(f"bench pga_input_range: {base} holds no run at a corner of {run['path']}: "
                             f"run {run['maker']}")
    f = bench(run, "pga_input_range", corners)
    worst_corner = min(corners, key=across(f, "range_margin_mv").get)
    low_corner = max(corners, key=across(f, "inp_sat_low_v").get)
    high_corner = min(corners, key=across(f, "inp_sat_high_v").get)
    return {"corners": corners, "worst": worst_corner, "figures": f[worst_corner],
            "sat_low": f[low_corner].inp_sat_low_v, "sat_low_corner": low_corner,
            "sat_high": f[high_corner].inp_sat_high_v, "sat_high_corner": high_corner,
            "vbot": [(g, max(across(f, f"vbot_least_gain{g}_v").values())) for g in GAINS.values()]}


def thd_sweep(csv_path, png_path):
    read_png(png_path, "make thd-sweep")
    rows = list(csv.DictReader(line for line in read_text(csv_path, "make thd-sweep").splitlines()
                               if line.strip() and not line.startswith("#")))
    if not rows or any(k not in rows[0] for k in THD_FIELDS):
        raise DatasheetError(f"{csv_path}: no {', '.join(THD_FIELDS)} columns or no points; run make thd-sweep again")
    good = []
    for n, row in enumerate(rows, 1):
        if row["status"] not in ("ok", "failed"):
            raise DatasheetError(f"{csv_path}: point {n}: status {row['status']!r}")
        if row["status"] == "ok":
            try:
                good.append(row | {"thd": float(row["thd_dbc"])})
            except ValueError:
                raise DatasheetError(f"{csv_path}: point {n}: thd_dbc {row['thd_dbc']!r} is not a number") from None
    return {"csv": csv_path, "corners": list(dict.fromkeys(r["corner"] for r in rows)), "good": len(good),
            "points": len(rows), "top": max(good, key=lambda p: p["thd"]) if good else None}


def read_pending(path):
    items = []
    for n, line in enumerate(read_text(path, "git checkout signoff/pending").splitlines(), 1):
        if line.strip() and not line.startswith("#"):
            m = re.match(r"^(\S+)\s+(\S.*)$", line)
            if not m:
                raise DatasheetError(f"{path}:{n}: an item without a reason")
            items.append((m.group(1), m.group(2).strip()))
    return items


def about(readme):
    """The first paragraph under the README's title."""
    blocks = [b.strip() for b in read_text(readme, "git checkout README.md").split("\n\n")]
    if len(blocks) < 2 or not blocks[0].startswith("# ") or blocks[1].startswith(("#", "`", "|")):
        raise DatasheetError(f"{readme}: no paragraph under its title")
    return " ".join(blocks[1].split())


def plotted_corners(run):
    """The worst corners of the ugb and pm rows other than tt, each with the rows it is worst in."""
    worst_of = {}
    for name in ("ugb", "pm"):
        entries = [v for v in run["values"] if v["row"] == name]
        if not entries:
            raise DatasheetError(f"no values of row {name} in {run['folder']}: run {run['maker']}")
        worst_of.setdefault(worst(config_row(run, name, "open-loop plot"), entries)["corner"], []).append(name)
    return [(c, names) for c, names in worst_of.items() if c != "tt"]


def context(args):
    """Everything that the template asks for, and the plots to draw."""
    main, schematic, core, gain = (read_run(*args.run), read_run(*args.schematic), read_run(*args.core),
                                   read_run(*args.gain))
    corners = read_run(*args.corners, maker="make corners")
    fits, pending, plots = model_runs(main), read_pending(args.pending), Path(args.plots)

    def link(path):
        return os.path.relpath(path, Path(args.out).parent)

    rows = [row_line(run, row) for run in (main, schematic) for row in run["config"]["rows"]]
    model_thd = next((r["status"] for r in rows if r["name"] == "model_thd"), "met")
    wake_path = main["folder"] / "spec" / "wake" / "tt" / "wake.data"
    wake_data, edge = read_wake(wake_path, main["maker"])
    settled = valued_row(main, "wake_up", "wake-up plot")
    if settled["tt_value"] is None:
        raise DatasheetError(f"{main['folder']}: no one wake_up value at tt: run {main['maker']}")
    records = wake_corners(corners)
    worst_corners = plotted_corners(main)
    step_path = fits["tt"].folder / "tr_step" / "step.data"
    tr_step = read_columns(step_path, 3, main["maker"])
    model_step = read_columns(fits["tt"].folder / "model_step" / "step.data", 3, main["maker"])
    curves = {corner + (f", worst {' and '.join(names)}" if names else ""):
              read_columns(fits[corner].folder / "tr_openloop" / "ac.data", 3, main["maker"], "frequency")
              for corner, names in [("tt", [])] + worst_corners}
    drawings = [
        (plots / "wake.png", draw_wake, {}, wake_data, edge, settled["tt_value"] * 1e-6, settled["kind"],
         main["path"]),
        (plots / "datasheet_openloop.png", draw_openloop, {"nrows": 2, "sharex": True}, curves, main["path"]),
        (plots / "datasheet_step.png", draw_step, {"ncols": 2, "sharey": True}, tr_step, model_step,
         edges(step_path, tr_step), "tt", main["path"])]
    values = {
        "commit": commit(SOURCES), "about": about(args.readme),
        "core_ports": ports(args.core_cell, "almond_drive"), "pga_ports": ports(args.pga_cell, "almond_pga"),
        "supply": [c["vdd"] for c in main["config"]["corners"]],
        "temperature": [c["temp"] for c in main["config"]["corners"]],
        "main": {"config": main["path"], "version": main["report"]["version"], "verdict": main["report"]["verdict"],
                 "kind": main["kind"]},
        "schematic": {"config": schematic["path"], "verdict": schematic["report"]["verdict"]},
        "core": {"config": core["path"], "verdict": core["report"]["verdict"], "area": core_area(core), "figure": AREA},
        "gain": {"config": gain["path"]},
        "spec_rows": rows,
        "pd_rows": [row_line(main, config_row(main, name, "power-down section")) for name in PD_ROWS],
        "model_tt": fits["tt"],
        "wake": {"kind": settled["kind"], "folder": wake_path.parent, "edge": edge,
                 "settled_us": settled["tt_value"], "png": link(plots / "wake.png")},
        "excursion": {"kind": row_line(corners, config_row(corners, "wake_up", "excursion"))["kind"],
                      "folder": records[0]["path"].parent.parent, "rail_mv": RAIL * 1e3, "records": records,
                      "worst": max(records, key=lambda r: r["at_vss"] + r["at_vdd"]),
                      "low": min(r["low"] for r in records), "high": max(r["high"] for r in records)},
        "pga": pga(args, main, gain), "inp_range": input_range(schematic), "fits": list(fits.items()),
        "openloop": {"worst": worst_corners, "png": link(plots / "datasheet_openloop.png")},
        "step_png": link(plots / "datasheet_step.png"),
        "thd": thd_sweep(args.thd_csv, args.thd_png) | {"png": link(args.thd_png)},
        "thd_trusted": model_thd == "met" and not any("model_thd" in key for key, _ in pending),
        "offset_png": link(read_png(args.offset_png, "make mc")),
        "layout_png": link(read_png(args.layout_png, "make layout-png")),
        "pending": pending, "pending_file": args.pending}
    return values, drawings


def edges(path, data):
    """Times at which the source crosses its midpoint, one for each edge of the step."""
    src = data[:, 1]
    side = src > (src.max() + src.min()) / 2
    k = np.flatnonzero(side[1:] != side[:-1])
    if len(k) != 2 or src.max() - src.min() < 0.1:
        raise DatasheetError(f"{path}: the source is not one step up and one down")
    return data[k + 1, 0]


def plot(path, draw, layout, *args):
    """One PNG of the datasheet, drawn by draw(fig, axes, *args) on plt.subplots(**layout)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with plt.rc_context(PLOT_STYLE):
        fig, axes = plt.subplots(figsize=PLOT_SIZE, **layout)
        draw(fig, axes, *args)
        for ax in np.atleast_1d(axes):
            ax.grid(True, which="both", lw=0.3, color="0.85")
        fig.tight_layout()
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        fig.savefig(path, dpi=PLOT_DPI, metadata={"Software": "almond/datasheet.py (make datasheet)",
                                                 "Description": "generated by make datasheet, do not edit"})
    plt.close(fig)


def draw_openloop(fig, axes, curves, config_path):
    gain, phase = axes
    for label, data in curves.items():
        h = data[:, 1] + 1j * data[:, 2]
        gain.semilogx(data[:, 0], 20 * np.log10(np.abs(h)), lw=1, label=label)
        phase.semilogx(data[:, 0], np.degrees(np.unwrap(np.angle(h))), lw=1)
    gain.axhline(0, color="0.4", lw=0.5)
    gain.set(ylabel="gain (dB)", title=f"open loop, extracted, model bench of {config_path}")
    phase.set(ylabel="phase (deg)", xlabel="frequency (Hz)")
    gain.legend()


def draw_wake(fig, ax, data, edge, settled, kind, config_path):
    """out, gn and gp after pd falls, with the edge and the wake_up time marked."""
    t = data[:, 0] * 1e6
    ax.plot(t, data[:, 1], lw=1, color="black", label=f"out, {kind}")
    ax.plot(t, data[:, 3], lw=0.6, color="tab:green", label="gn")
    ax.plot(t, data[:, 4], lw=0.6, color="tab:orange", label="gp")
    ax.axvline(edge * 1e6, color="tab:blue", ls="--", lw=0.8, label="pd falls")
    ax.axvline((edge + settled) * 1e6, color="tab:red", ls=":", lw=1, label="within 0.5 mV for good (wake_up)")
    ax.set(xlabel="time (us)", ylabel="voltage (V)", title=f"wake-up at tt, {kind}, wake bench of {config_path}")
    ax.legend()


def draw_step(fig, axes, tr, model, times, corner, config_path):
    """Each edge of the step in its own panel, in ns from the source's edge."""
    for ax, t0, name in zip(axes, times, ("out rising", "out falling")):
        for data, label, line in ((tr, "transistors, extracted", {"color": "black"}),
                                  (model, "model", {"color": "tab:red", "ls": "--"})):
            keep = (data[:, 0] >= t0 - STEP_BEFORE) & (data[:, 0] <= t0 + STEP_AFTER)
            ax.plot((data[keep, 0] - t0) * 1e9, data[keep, 2], lw=1, label=label, **line)
        ax.set(title=name, xlabel="time from the input edge (ns)")
    axes[0].set_ylabel("out (V)")
    axes[0].legend()
    fig.suptitle(f"0.5 V step at {corner}, model bench of {config_path}")


def words(items):
    return " and ".join([", ".join(items[:-1])] + items[-1:]) if len(items) > 1 else "".join(items)


def render(template, values):
    """The template filled from values. An unknown placeholder is an error, never an empty string."""
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(Path(template).parent)),
                             undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                             keep_trailing_newline=True, extensions=["jinja2.ext.do"])
    env.filters |= {"fmt": format, "number": number, "words": words,
                    "volts": lambda v: f"{round(v, 2) + 0.0:.2f}", "micro": lambda s: f"{round(s * 1e6, 2) + 0.0:.2f}"}
    try:
        return env.get_template(Path(template).name).render(values)
    except jinja2.TemplateNotFound:
        raise DatasheetError(f"{template} is missing: run git checkout {template}") from None
    except jinja2.UndefinedError as e:
        raise DatasheetError(f"{template}: {e.message}, which no run gives") from None
    except jinja2.TemplateError as e:
        raise DatasheetError(f"{template}: {e}") from None


def write(args):
    values, drawings = context(args)
    text = render(args.template, values)
    for drawing in drawings:
        plot(*drawing)
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)


def main(argv=None):
    p = argparse.ArgumentParser(prog="python3 -m almond.datasheet", description=__doc__.splitlines()[0])
    for option, name in {"run": "almond", "schematic": "almond_schematic", "core": "almond_core",
                         "gain": "almond_gain"}.items():
        p.add_argument(f"--{option}", nargs=2, metavar=("CONFIG", "FOLDER"),
                       default=[f"signoff/{name}.toml", f"build/signoff/{name}"])
    p.add_argument("--corners", nargs=2, metavar=("CONFIG", "FOLDER"),
                   default=["signoff/almond.toml", "build/corners/almond"])
    for option, default in (("thd-csv", "doc/thd_sweep.csv"), ("thd-png", "doc/plots/thd_sweep.png"),
                            ("offset-png", "doc/plots/offset_hist.png"), ("layout-png", "doc/plots/layout.png"),
                            ("core-cell", "cells/almond_drive.spice"), ("pga-cell", "cells/almond_pga.spice"),
                            ("gain-cell", "cells/almond_gain.spice"), ("pending", "signoff/pending"),
                            ("readme", "README.md"), ("template", TEMPLATE), ("plots", "doc/plots"),
                            ("out", "doc/datasheet.md")):
        p.add_argument(f"--{option}", default=default)
    args = p.parse_args(argv)
    try:
        write(args)
    except (DatasheetError, RecordError) as e:
        sys.exit(f"datasheet: {e}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
