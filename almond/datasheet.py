"""Write doc/datasheet.md and its plots from the last sign-off runs.

    python3 -m almond.datasheet [--out doc/datasheet.md] [--plots doc/plots] ...

It reads the report.json and spec/values.csv of signoff run on signoff/almond.toml
(every row on the extracted core) and signoff/almond_schematic.toml (device-level
rows on the schematic), the core's area from signoff run on signoff/almond_core.toml,
the model bench's and the wake bench's run folders of the almond run, the logs of its PGA
benches, the wake bench's records at every corner of make corners (build/corners/almond),
the THD sweep of make thd-sweep, the offset histogram of make mc, the layout picture,
almond_pga's and almond_gain's cells and signoff/pending. A missing or garbled input exits
with status 1 and names the command that makes it. A missing THD sweep and a missing PGA
figure are the exceptions: the datasheet is written, says what is missing, and the exit is 1.
"""
import argparse
import csv
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from almond import measure, records
from almond.records import RecordError, commit, limit_text, load_config, read_report, read_values

PNG = b"\x89PNG\r\n\x1a\n"
AREA = "almond_drive.area_um2"
PLOT_SIZE = (5, 3.5)
PLOT_DPI = 100
STEP_BEFORE, STEP_AFTER = 20e-9, 300e-9
THD_FIELDS = ["corner", "vpp", "freq_hz", "thd_dbc", "status"]
PD_ROWS = ["pd_current", "pd_leak", "wake_up", "noref_current", "noref_wake"]
MODEL_WAKE = ["model_wake_us", "wake_tr_us", "model_wake_error_pct"]
WAKE_STOP = 14e-6  # tran stop of benches/wake.spice
WAKE_VECTORS = ["time", "v(out)", "v(pd)", "v(xdut.gn)", "v(xdut.gp)"]
RAIL = 0.05  # out this close to a rail is held there
GATE_MOVE = 0.1

PINS = [
    ("vdd", "supply", "positive supply"),
    ("vss", "supply", "ground"),
    ("ibias", "input", "10 uA reference current, into the pin"),
    ("inp", "input", "non-inverting input"),
    ("inn", "input", "inverting input"),
    ("out", "output", "class-AB output"),
    ("pd", "input", "power-down, CMOS level on vdd and vss, high turns the amplifier off"),
]

MODEL_COLUMNS = [
    ("UGB, model (MHz)", "ugb_mhz", ".3g"),
    ("UGB, transistors (MHz)", "ugb_tr_mhz", ".3g"),
    ("Gain, model (dB)", "gain_db", ".3g"),
    ("Gain, transistors (dB)", "gain_tr_db", ".3g"),
    ("Slew rise, model (V/us)", "slew_rise_v_us", ".3g"),
    ("Slew rise, transistors (V/us)", "slew_rise_tr_v_us", ".3g"),
    ("Slew fall, model (V/us)", "slew_fall_v_us", ".3g"),
    ("Slew fall, transistors (V/us)", "slew_fall_tr_v_us", ".3g"),
    ("Settling error (%)", "settle_error_pct", ".3g"),
    ("THD, model (dBc)", "thd_model_dbc", ".4g"),
    ("THD, transistors (dBc)", "thd_tr_dbc", ".4g"),
    ("THD error (dB)", "thd_error_db", ".3g"),
]

PGA_PINS = [
    ("vdd", "supply", "positive supply"),
    ("vss", "supply", "ground"),
    ("ibias", "input", "10 uA reference current, into the pin"),
    ("inp", "input", "non-inverting input, the signal in PGA mode"),
    ("inn", "input", "inverting input pin, joined to the core in standalone mode only"),
    ("out", "output", "class-AB output and the top of the ladder"),
    ("pd", "input", "power-down as on almond_drive. High also opens the ladder's current switch"),
    ("m2", "input", "mode code, first bit, CMOS level on vdd and vss"),
    ("m1", "input", "mode code, second bit"),
    ("m0", "input", "mode code, third bit"),
    ("vbot", "input", "bottom of the ladder and the level that the gain is taken about. It carries the ladder's "
              "current"),
]
PGA_GAINS = {"010": 2, "011": 4, "100": 8, "101": 16}
STANDALONE = "set by the network on inn"
LADDER_UNITS = 16
PGA_ROWS = ["pga_gain_error", "pga_gain_sigma", "pga_pm", "pga_bw", "pga_settle", "pga_mode", "pga_power",
            "pga_pd_current", "pga_pd_leak"]
GAIN_BENCH, LOOP_BENCH, RANGE_BENCH = "pga", "pga_loop", "pga_input_range"
# mode, its gain error and its phase margin
PGA_FIGURES = [("follower", None, "pm_follower_deg")] + [
    (f"gain {g}", f"gain{g}_error_pct", f"pm_gain{g}_deg") for g in PGA_GAINS.values()] + [
    ("gain 16, vbot at its least value", "gain16_vbot_least_error_pct", None)]
PGA_BW = "pga_bw_mhz"
INPUT_RANGE = (["inp_lo_v", "inp_hi_v", "range_margin_mv", "inp_sat_low_v", "inp_sat_high_v"]
               + [f"vbot_least_gain{g}_v" for g in PGA_GAINS.values()])

# sky130_fd_pr__res_high_po as the kit models it at tt: a head of 345.8312 Ohm um over
# W_eff + 0.1558 um in series with a body of 325 Ohm/sq over (L + 0.247 um)/W_eff,
# W_eff = W - 0.001 um, the body's temperature coefficients taken about 30 C.
RES_HEAD = 345.8312
RES_HEAD_DW = 0.1558
RES_SHEET = 325.0
RES_DW = -0.001
RES_DL = 0.247
RES_TC = (0.514e-3, 0.122e-5, 30.0)
# sky130_fd_pr__cap_mim_m3_1 at tt: 2 fF/um2 over (W + 0.15 um)(L + 0.15 um)
MIM_CA = 2.0e-15
MIM_DW = 0.15
BENCH_RF = 20e3  # the feedback resistors of the standard network


class DatasheetError(Exception):
    pass


def read_json(path, maker):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: run {maker}") from None
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    except json.JSONDecodeError as e:
        raise DatasheetError(f"{path}: {e}; run {maker} again") from None


def read_config(path):
    try:
        return load_config(path)
    except RecordError as e:
        raise DatasheetError(str(e)) from None


def netlist_kind(config, netlist, path, n):
    """signoff marks a drawn cell's extracted netlist 'configured' under kind models."""
    if netlist == "schematic":
        return "schematic"
    if netlist == "layout" or (netlist == "configured" and config["drawn"]):
        return "extracted"
    raise DatasheetError(f"{path}:{n}: netlist {netlist!r} is neither the schematic nor an extraction")


def read_run(config_path, folder, maker=None):
    """report.json and the values of one signoff run, each value with its netlist."""
    config = read_config(config_path)
    maker = maker or f"signoff run {config_path}"
    folder = Path(folder)
    path = folder / "spec" / "values.csv"
    for need in (folder / "report.json", path):
        if not need.exists():
            raise DatasheetError(f"{need} is missing: run {maker}")
    try:
        report = read_report(folder)
        values = read_values(path)
    except RecordError as e:
        raise DatasheetError(f"{e}; run {maker} again") from None
    names = {c["name"] for c in config["corners"]}
    rows = {r["name"] for r in config["rows"]}
    for entry in values:
        n = entry["line"]
        if entry["corner"] not in names:
            raise DatasheetError(f"{path}:{n}: corner {entry['corner']!r} is not in {config_path}")
        if entry["row"] not in rows:
            raise DatasheetError(f"{path}:{n}: row {entry['row']!r} is not in {config_path}")
        entry["kind"] = netlist_kind(config, entry["netlist"], path, n)
    return {"config": config, "folder": folder, "report": report, "values": values}


def row_status(report, name):
    try:
        return records.row_status(report, name)
    except RecordError as e:
        raise DatasheetError(str(e)) from None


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


def spec_rows(run):
    """One line of the table for every row of the run, in the configuration's order."""
    config, values = run["config"], run["values"]
    lines = []
    for row in config["rows"]:
        entries = [v for v in values if v["row"] == row["name"]]
        status = row_status(run["report"], row["name"])
        if not entries:
            kind = "extracted" if config["drawn"] else "schematic"
            lines.append({"row": row, "name": row["name"], "tt": "", "min": "", "max": "",
                          "status": status, "source": source_text(row, {kind}, config)})
            continue
        conditions = sorted({v["condition"] for v in entries if v["condition"]})
        name = row["name"] + (f" ({', '.join(conditions)})" if conditions else "")
        at_tt = [v["value"] for v in entries if v["corner"] == "tt"]
        tt = (number(at_tt[0]) if len(at_tt) == 1 else
              f"{number(min(at_tt))} to {number(max(at_tt))}" if at_tt else "")
        if len(entries) > 1:
            low = min(entries, key=lambda e: e["value"])
            high = max(entries, key=lambda e: e["value"])
            lo_text = f"{number(low['value'])} ({low['corner']})"
            hi_text = f"{number(high['value'])} ({high['corner']})"
        else:
            lo_text = hi_text = f"{entries[0]['corner']} only"
        lines.append({"row": row, "name": name, "tt": tt, "min": lo_text, "max": hi_text,
                      "status": status, "source": source_text(row, {v["kind"] for v in entries}, config)})
    return lines


def source_text(row, kinds, config):
    if len(kinds) != 1:
        raise DatasheetError(f"row {row['name']} of {config['path']} mixes the "
                             f"{' and '.join(sorted(kinds))} netlists")
    kind = kinds.pop()
    if row["figure"].split(".")[0] == "model":
        kind = f"model against {kind}"
    return f"{kind}, {config['path']}"


def core_area(run):
    """signoff's area of the drawn core, from the figures of its report."""
    report = run["report"]
    area = report.get("figures", {}).get(AREA)
    if area is None:
        lvs = report["checks"].get("lvs", {}).get("figures", {}).get(AREA)
        area = lvs.get("value") if isinstance(lvs, dict) else lvs
    if not isinstance(area, (int, float)) or not math.isfinite(area) or area <= 0:
        raise DatasheetError(f"{run['folder'] / 'report.json'} gives no figure {AREA}: "
                             f"run signoff run {run['config']['path']}")
    return float(area)


def read_columns(path, ncols, maker):
    try:
        return measure.read_wrdata(path, ncols)
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: run {maker}") from None
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    except measure.MeasureError as e:
        raise DatasheetError(f"{path}: {e}") from None


def model_runs(run):
    """fit.json of every model bench folder of the run, or the bench's own failure, by folder name."""
    base = run["folder"] / "spec" / "model"
    maker = f"signoff run {run['config']['path']}"
    corners = [c["name"] for c in run["config"]["corners"]]
    if not base.is_dir():
        raise DatasheetError(f"{base} is missing: run {maker}")
    fits = {}
    for folder in sorted(base.iterdir()):
        if not folder.is_dir():
            continue
        corner = folder.name.split("_vdd_")[0]
        if corner not in corners:
            raise DatasheetError(f"{folder}: {corner!r} is not a corner of {run['config']['path']}")
        if not (folder / "fit.json").exists():
            vdd = next(c["vdd"] for c in run["config"]["corners"] if c["name"] == corner)
            if "_vdd_" in folder.name:
                try:
                    vdd = float(folder.name.split("_vdd_")[1])
                except ValueError:
                    raise DatasheetError(f"{folder}: no supply in its name") from None
            fits[folder.name] = {"corner": corner, "vdd": vdd, "folder": folder,
                                 "failed": bench_failure(folder, maker)}
            continue
        fit = read_json(folder / "fit.json", maker)
        figures = fit.get("figures")
        if not isinstance(figures, dict) or not isinstance(fit.get("vdd"), (int, float)):
            raise DatasheetError(f"{folder / 'fit.json'}: no figures or vdd")
        for _, key, _ in MODEL_COLUMNS:
            if not isinstance(figures.get(key), (int, float)) or not math.isfinite(figures[key]):
                raise DatasheetError(f"{folder / 'fit.json'}: figure {key} is missing or not a number")
        fits[folder.name] = {"corner": corner, "vdd": float(fit["vdd"]), "figures": figures, "folder": folder}
    missing = [c for c in corners if c not in fits]
    if missing:
        raise DatasheetError(f"{base}: no model bench folder for {', '.join(missing)}: run {maker}")
    order = {c: k for k, c in enumerate(corners)}
    return dict(sorted(fits.items(), key=lambda kv: (order[kv[1]["corner"]], kv[0])))


def bench_failure(folder, maker):
    """The model bench's own message where it wrote no fit.json."""
    try:
        text = (folder / "command.log").read_text(errors="replace")
    except OSError:
        raise DatasheetError(f"{folder} holds neither fit.json nor command.log: run {maker}") from None
    said = [line.split(":", 1)[1].strip() for line in text.splitlines() if line.startswith("model_bench:")]
    if not said:
        raise DatasheetError(f"{folder} holds no fit.json and its command.log no failure: run {maker}")
    return said[-1]


def openloop(folder, maker):
    """Frequency and the complex open-loop gain from the model bench's wrdata record."""
    path = folder / "tr_openloop" / "ac.data"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: run {maker}") from None
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    if not lines or lines[0].split()[:1] != ["frequency"]:
        raise DatasheetError(f"{path}: no frequency header")
    try:
        data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError:
        raise DatasheetError(f"{path}: unreadable rows") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10 or not np.isfinite(data).all():
        raise DatasheetError(f"{path}: expected ten or more rows of frequency, real and imaginary parts")
    f, h = data[:, 0], data[:, 1] + 1j * data[:, 2]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise DatasheetError(f"{path}: frequencies are not positive and rising")
    return f, h


def pd_rows(run):
    """The power-down rows with their worst figures, marked as the specification table marks them."""
    config = run["config"]
    lines = []
    for name in PD_ROWS:
        row = next((r for r in config["rows"] if r["name"] == name), None)
        if row is None:
            raise DatasheetError(f"row {name} is not in {config['path']}, and the power-down section needs it")
        status = row_status(run["report"], name)
        entries = [v for v in run["values"] if v["row"] == name]
        if entries:
            w = worst(row, entries)
            text = f"{number(w['value'])} ({', '.join(filter(None, [w['corner'], w['condition']]))})"
            kinds = {v["kind"] for v in entries}
        else:
            text = ""
            kinds = {"extracted" if config["drawn"] else "schematic"}
        lines.append([name, row.get("about", ""), limit_text(row), text, row.get("unit", ""), status,
                      source_text(row, kinds, config)])
    return lines


def read_wake(path, maker):
    """One record of the wake bench's first run, and the time at which pd falls in it."""
    data = read_columns(path, len(WAKE_VECTORS), maker)
    with open(path) as f:
        names = f.readline().split()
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
    edge = t[i] + (mid - pd[i]) * (t[i + 1] - t[i]) / (pd[i + 1] - pd[i])
    return data, edge


def wake_record(run):
    """The wake bench's record at tt in the sign-off run, for the plot."""
    path = run["folder"] / "spec" / "wake" / "tt" / "wake.data"
    data, edge = read_wake(path, f"signoff run {run['config']['path']}")
    return path, data, edge


def last_crossing(t, v, level):
    """Time of the last crossing of level, or None if v never crosses it."""
    side = v > level
    k = np.flatnonzero(side[1:] != side[:-1])
    if not len(k):
        return None
    i = k[-1]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def time_below(t, v, level):
    """Time that the piecewise-linear v spends below level."""
    a, b, dt = v[:-1] - level, v[1:] - level, np.diff(t)
    inside = np.where((a < 0) & (b < 0), dt, 0.0)
    down = (a >= 0) & (b < 0)
    up = (a < 0) & (b >= 0)
    inside[down] = dt[down] * b[down] / (b[down] - a[down])
    inside[up] = dt[up] * a[up] / (a[up] - b[up])
    return float(inside.sum())


def wake_excursion(corner, path, data, edge):
    """out's range after pd falls, its time at each rail, and when each output gate comes up."""
    keep = data[:, 0] >= edge
    t, out, pd, gn, gp = data[keep].T
    vdd = data[0, 2]
    figures = {"corner": corner, "path": path, "edge": edge, "vdd": vdd, "low": float(out.min()),
               "high": float(out.max()), "final": float(out[-1]),
               "at_vss": time_below(t, out, RAIL), "at_vdd": time_below(t, -out, RAIL - vdd)}
    for name, gate in (("gn", gn), ("gp", gp)):
        if abs(gate[-1] - gate[0]) < GATE_MOVE:
            raise DatasheetError(f"{path}: {name} moves less than {GATE_MOVE * 1e3:g} mV after pd falls")
        figures[name] = last_crossing(t, gate, (gate[0] + gate[-1]) / 2) - edge
    return figures


def wake_corners(run):
    """The wake excursion at every corner of a make corners run."""
    names = [c["name"] for c in run["config"]["corners"]]
    base = run["folder"] / "spec" / "wake"
    if not base.is_dir():
        raise DatasheetError(f"{base} is missing: run make corners")
    stray = sorted(p.name for p in base.iterdir() if p.is_dir() and p.name not in names)
    if stray:
        raise DatasheetError(f"{base}: {', '.join(stray)} is not a corner of {run['config']['path']}: "
                             f"run make corners again")
    records = []
    for name in names:
        path = base / name / "wake.data"
        records.append(wake_excursion(name, path, *read_wake(path, "make corners")))
    return records


def wake_worst(records):
    """The corner at which out is held longest at a rail."""
    return max(records, key=lambda r: r["at_vss"] + r["at_vdd"])


GATE_DEVICE = {"gn": "output NMOS", "gp": "output PMOS"}


def volts(value):
    return f"{round(value, 2) + 0.0:.2f}"


def micro(seconds):
    return f"{round(seconds * 1e6, 2) + 0.0:.2f}"


def excursion_lines(run, records):
    """The wake-up excursion of out at every corner of a make corners run, and why at the worst."""
    wake = [v for v in run["values"] if v["row"] == "wake_up"]
    kinds = {v["kind"] for v in wake} or {"extracted" if run["config"]["drawn"] else "schematic"}
    if len(kinds) != 1:
        raise DatasheetError(f"row wake_up of {run['config']['path']} mixes the {' and '.join(sorted(kinds))} netlists")
    kind = kinds.pop()
    folder = records[0]["path"].parent.parent
    lines = [
        "### Excursion during wake-up",
        "",
        f"out does not move straight to its final level while the core wakes up. The {kind} transistors' records in the wake bench of "
        f"`signoff run {run['config']['path']}` at every corner of make corners ({folder}) give out from pd "
        f"falling to the end of the run. At vss and at vdd is the time that out spends within "
        f"{RAIL * 1e3:g} mV of that rail. gn and gp are the times after pd falls at which each output gate "
        f"last passes half-way from its power-down level to its final one.",
        "",
    ]
    body = [[r["corner"]] + [volts(r[k]) for k in ("low", "high", "final")] +
            [micro(r[k]) for k in ("at_vss", "at_vdd", "gn", "gp")] for r in records]
    lines += table(["Corner", "Lowest (V)", "Highest (V)", "Final (V)", "At vss (us)", "At vdd (us)",
                    "gn (us)", "gp (us)"], body)
    w = wake_worst(records)
    if w["at_vss"] + w["at_vdd"] == 0:
        lines += [f"out comes within {RAIL * 1e3:g} mV of neither rail at any corner. It stays between "
                  f"{volts(min(r['low'] for r in records))} V and {volts(max(r['high'] for r in records))} V.", ""]
        return lines
    rail = "vss" if w["at_vss"] >= w["at_vdd"] else "vdd"
    first, second = ("gn", "gp") if w["gn"] < w["gp"] else ("gp", "gn")
    text = (f"The worst corner, where out is held at a rail longest, is {w['corner']}. There out is held at {rail} "
            f"for {micro(w['at_' + rail])} us and swings from {volts(w['low'])} V to {volts(w['high'])} V before it settles at "
            f"{volts(w['final'])} V. {first} comes up {micro(abs(w['gp'] - w['gn']))} us before {second}")
    if (first, rail) in (("gn", "vss"), ("gp", "vdd")):
        text += (f", so the {GATE_DEVICE[first]} turns on while the {GATE_DEVICE[second]} is still off and "
                 f"holds out at {rail}")
    lines += [text + ". A load that must not see this should stay off out until the wake_up time has passed.", ""]
    return lines


def model_wake(fits, maker):
    """The model bench's wake-up times of the model and of the transistors at tt."""
    fit = fits.get("tt")
    if fit is None or "failed" in fit:
        said = f" ({fit['failed']})" if fit else ""
        raise DatasheetError(f"the model bench wrote no fit at tt{said}, so the model's wake-up time is "
                             f"missing: run {maker}")
    path = fit["folder"] / "fit.json"
    figures = fit["figures"]
    missing = [k for k in MODEL_WAKE
               if not isinstance(figures.get(k), (int, float)) or not math.isfinite(figures[k])]
    if missing:
        raise DatasheetError(f"{path}: no figure {', '.join(missing)}. The model bench must time the model's "
                             f"wake-up against the transistors' before the datasheet can be written: run {maker}")
    return {k: float(figures[k]) for k in MODEL_WAKE} | {"folder": fit["folder"]}


def style(ax):
    ax.tick_params(labelsize=7)
    ax.grid(True, which="both", lw=0.3, color="0.85")


def save(fig, path):
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=PLOT_DPI, metadata={"Software": "almond/datasheet.py (make datasheet)",
                                             "Description": "generated by make datasheet, do not edit"})


def plot_openloop(curves, path, config_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (gain, phase) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    for label, (f, h) in curves.items():
        gain.semilogx(f, 20 * np.log10(np.abs(h)), lw=1, label=label)
        phase.semilogx(f, np.degrees(np.unwrap(np.angle(h))), lw=1)
    gain.axhline(0, color="0.4", lw=0.5)
    gain.set_ylabel("gain (dB)", fontsize=8)
    phase.set_ylabel("phase (deg)", fontsize=8)
    phase.set_xlabel("frequency (Hz)", fontsize=8)
    gain.set_title(f"open loop, extracted, model bench of {config_path}", fontsize=8)
    gain.legend(fontsize=7)
    for ax in (gain, phase):
        style(ax)
    save(fig, path)
    plt.close(fig)


def plot_wake(data, edge, settled, path, kind, config_path):
    """out, gn and gp after pd falls, with the edge and, where the row has it, the wake_up time marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=PLOT_SIZE)
    ax.plot(data[:, 0] * 1e6, data[:, 1], lw=1, color="black", label=f"out, {kind}")
    ax.plot(data[:, 0] * 1e6, data[:, 3], lw=0.6, color="tab:green", label="gn")
    ax.plot(data[:, 0] * 1e6, data[:, 4], lw=0.6, color="tab:orange", label="gp")
    ax.axvline(edge * 1e6, color="tab:blue", ls="--", lw=0.8, label="pd falls")
    if settled is not None:
        ax.axvline((edge + settled) * 1e6, color="tab:red", ls=":", lw=1,
                   label="within 0.5 mV for good (wake_up)")
    ax.set_xlabel("time (us)", fontsize=8)
    ax.set_ylabel("voltage (V)", fontsize=8)
    ax.set_title(f"wake-up at tt, {kind}, wake bench of {config_path}", fontsize=8)
    ax.legend(fontsize=7)
    style(ax)
    save(fig, path)
    plt.close(fig)


def edges(path, data):
    """Times at which the source crosses its midpoint, one for each edge of the step."""
    src = data[:, 1]
    side = src > (src.max() + src.min()) / 2
    k = np.flatnonzero(side[1:] != side[:-1])
    if len(k) != 2 or src.max() - src.min() < 0.1:
        raise DatasheetError(f"{path}: the source is not one step up and one down")
    return data[k + 1, 0]


def plot_step(tr, model, times, path, corner, config_path):
    """Each edge of the step in its own panel, in ns from the source's edge."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, 2, figsize=PLOT_SIZE, sharey=True)
    for ax, t0, name in zip(axes, times, ("out rising", "out falling")):
        for data, label, style_args in ((tr, "transistors, extracted", {"color": "black"}),
                                        (model, "model", {"color": "tab:red", "ls": "--"})):
            keep = (data[:, 0] >= t0 - STEP_BEFORE) & (data[:, 0] <= t0 + STEP_AFTER)
            ax.plot((data[keep, 0] - t0) * 1e9, data[keep, 2], lw=1, label=label, **style_args)
        ax.set_title(name, fontsize=8)
        ax.set_xlabel("time from the input edge (ns)", fontsize=8)
        style(ax)
    axes[0].set_ylabel("out (V)", fontsize=8)
    axes[0].legend(fontsize=7)
    fig.suptitle(f"0.5 V step at {corner}, model bench of {config_path}", fontsize=8)
    save(fig, path)
    plt.close(fig)


def read_png(path, maker):
    try:
        with open(path, "rb") as f:
            head = f.read(len(PNG))
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing: run {maker}") from None
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    if head != PNG:
        raise DatasheetError(f"{path} is not a PNG: run {maker} again")


def read_thd_sweep(csv_path, png_path):
    """Points of the THD map, or None while make thd-sweep has not written it."""
    if not Path(csv_path).exists() and not Path(png_path).exists():
        return None
    read_png(png_path, "make thd-sweep")
    try:
        text = Path(csv_path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{csv_path} is missing: run make thd-sweep") from None
    except OSError as e:
        raise DatasheetError(f"cannot read {csv_path}: {e.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not lines or any(k not in (rows[0] if rows else {}) for k in THD_FIELDS):
        raise DatasheetError(f"{csv_path}: no {', '.join(THD_FIELDS)} columns or no points; "
                             f"run make thd-sweep again")
    points = []
    for n, row in enumerate(rows, 1):
        thd = None
        if row["status"] == "ok":
            try:
                thd = float(row["thd_dbc"])
            except ValueError:
                raise DatasheetError(f"{csv_path}: point {n}: thd_dbc {row['thd_dbc']!r} "
                                     f"is not a number") from None
        elif row["status"] != "failed":
            raise DatasheetError(f"{csv_path}: point {n}: status {row['status']!r}")
        points.append({"corner": row["corner"], "vpp": row["vpp"], "freq": row["freq_hz"], "thd": thd})
    return points


def read_pending(path):
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    items = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        m = re.match(r"^(\S+)\s+(\S.*)$", line)
        if not m:
            raise DatasheetError(f"{path}:{n}: an item without a reason")
        items.append((m.group(1), m.group(2).strip()))
    return items


def sentence(text):
    return text if text.endswith(".") else text + "."


def about(readme):
    """The first paragraph under the README's title."""
    try:
        text = Path(readme).read_text()
    except OSError as e:
        raise DatasheetError(f"cannot read {readme}: {e.strerror}") from None
    blocks = [b.strip() for b in text.split("\n\n")]
    if len(blocks) < 2 or not blocks[0].startswith("# ") or blocks[1].startswith(("#", "`", "|")):
        raise DatasheetError(f"{readme}: no paragraph under its title")
    return " ".join(blocks[1].split())


def operating_conditions(corners):
    vdd = [c["vdd"] for c in corners]
    temp = [c["temp"] for c in corners]
    return [
        ("supply, vdd to vss", f"{min(vdd):g} to {max(vdd):g} V"),
        ("temperature", f"{min(temp):g} to {max(temp):g} C"),
        ("load", "5 pF in parallel with 20 kOhm"),
        ("input common mode", "0.6 V"),
        ("reference into ibias", "10 uA"),
    ]


def table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(c) for c in cells) + " |" for cells in body]
    return lines + [""]


# the files that the figures follow
SOURCES = ["cells", "benches", "layout", "model", "almond", "signoff"]


def link(out, path):
    return os.path.relpath(path, Path(out).parent)


def plotted_corners(run):
    """tt and the worst corners of the ugb and pm rows, each with the rows it is worst in."""
    worst_of = {}
    for name in ("ugb", "pm"):
        row = next((r for r in run["config"]["rows"] if r["name"] == name), None)
        entries = [v for v in run["values"] if v["row"] == name]
        if row is None or not entries:
            raise DatasheetError(f"no values of row {name} in {run['folder']}: "
                                 f"run signoff run {run['config']['path']}")
        worst_of.setdefault(worst(row, entries)["corner"], []).append(name)
    return {"tt": []} | {c: names for c, names in worst_of.items() if c != "tt"}


FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NGSPICE_ERROR = re.compile(r"^\s*error\b", re.M | re.I)


def printed_figures(folder, names):
    """The named figures in one run's log, and why each of the others is not there."""
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return {}, {n: f"{log} is missing" for n in names}
    if NGSPICE_ERROR.search(text):
        return {}, {n: f"{log} holds an ngspice error" for n in names}
    printed = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m and m.group(1) in names:
            printed.setdefault(m.group(1), []).append(m.group(2))
    found, why = {}, {}
    for n in names:
        said = printed.get(n, [])
        if len(said) != 1:
            why[n] = f"{log} prints it {len(said)} times" if said else f"{log} does not print it"
            continue
        try:
            value = float(said[0])
        except ValueError:
            value = math.nan
        if math.isfinite(value):
            found[n] = value
        else:
            why[n] = f"{log} gives {said[0]!r}"
    return found, why


def bench_figures(run, bench, names, corners, misses, maker):
    """What a bench printed at each corner, {name: {corner: value}}; each figure it did not give is a miss."""
    base = run["folder"] / "spec" / bench
    figures = {n: {} for n in names}
    if not base.is_dir():
        misses.append((f"bench {bench}", f"{base} is missing: run {maker}"))
        return figures
    for corner in corners:
        found, why = printed_figures(base / corner, names)
        for n, value in found.items():
            figures[n][corner] = value
        if len(why) == len(names) and len(set(why.values())) == 1:
            misses.append((f"bench {bench} at {corner}", why[names[0]]))
            continue
        misses += [(f"{bench}.{n} at {corner}", text) for n, text in why.items()]
    return figures


def bench_kind(run, bench):
    """The netlist of a bench's figures, as signoff marks the values of its rows."""
    rows = {r["name"] for r in run["config"]["rows"] if r["figure"].split(".")[0] == bench}
    kinds = {v["kind"] for v in run["values"] if v["row"] in rows} or {model_kind(run)}
    if len(kinds) != 1:
        raise DatasheetError(f"the rows of bench {bench} in {run['config']['path']} mix the "
                             f"{' and '.join(sorted(kinds))} netlists")
    return kinds.pop()


def spice_cards(path):
    """The cards of a SPICE file, each split into fields, continuations joined and comments dropped."""
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise DatasheetError(f"cannot read {path}: {e.strerror}") from None
    cards = []
    for line in text.splitlines():
        if line.startswith("+") and cards:
            cards[-1] += line[1:].split()
        elif line.strip() and not line.lstrip().startswith("*"):
            cards.append(line.split())
    return cards


def card_value(card, key, path):
    for field in card[1:]:
        name, _, value = field.partition("=")
        if name.lower() == key:
            try:
                return float(value)
            except ValueError:
                break
    raise DatasheetError(f"{path}: {card[0]} has no number {key}")


def read_gain_cell(path):
    """The ladder's element size, XCF's size and the tap of each gain, from almond_gain's subcircuit.

    A unit is two strings of two elements in parallel, so with all elements alike R_u is one element.
    """
    cards = {c[0]: c for c in spice_cards(path)}
    numbers = range(1, LADDER_UNITS + 1)
    names = [f"XR{k}{s}" for k in numbers for s in "ABCD"]
    if any(n not in cards for n in names):
        raise DatasheetError(f"{path}: the ladder is not {LADDER_UNITS} units of four elements, XR1A to "
                             f"XR{LADDER_UNITS}D")
    for k in numbers:
        a, b, c, d = (cards[f"XR{k}{s}"] for s in "ABCD")
        if a[1] != c[1] or b[2] != d[2] or a[2] != b[1] or c[2] != d[1] or a[2] == c[2]:
            raise DatasheetError(f"{path}: unit {k} is not two strings of two elements in parallel")
    sizes = {(cards[n][4], card_value(cards[n], "w", path), card_value(cards[n], "l", path)) for n in names}
    if len(sizes) != 1 or next(iter(sizes))[0] != "sky130_fd_pr__res_high_po":
        raise DatasheetError(f"{path}: the ladder's elements are not all one size of res_high_po")
    _, w, l = sizes.pop()
    xcf = cards.get("XCF")
    if xcf is None or len(xcf) < 4 or xcf[3] != "sky130_fd_pr__cap_mim_m3_1" or set(xcf[1:3]) != {"ninn", "out"}:
        raise DatasheetError(f"{path}: no MIM capacitor XCF from ninn to out")
    gaps = [k for k in numbers[1:] if cards[f"XR{k}A"][1] != cards[f"XR{k - 1}B"][2]]
    switch = cards.get("XMS")
    foot = cards["XR1A"][1]
    if (foot in ("vbot", "out") or cards[f"XR{LADDER_UNITS}B"][2] != "out" or gaps or switch is None
            or {switch[1], switch[3]} != {foot, "vbot"}):
        raise DatasheetError(f"{path}: the ladder does not run from out down to a foot that one current switch "
                             f"XMS joins to vbot")
    taps = {}
    for code, gain in PGA_GAINS.items():
        switch = cards.get(f"XMT{gain}")
        tap = next((node for node in (switch or [])[1:4:2] if node != "ninn"), "")
        if not re.fullmatch(r"t\d+", tap) or int(tap[1:]) * gain != LADDER_UNITS:
            raise DatasheetError(f"{path}: gain {gain}'s tap switch XMT{gain} does not join ninn to the tap "
                                 f"{units(LADDER_UNITS // gain)} above the ladder's foot")
        taps[code] = tap
    return {"w": w, "l": l, "cf": (card_value(xcf, "w", path), card_value(xcf, "l", path)), "taps": taps}


def check_pga_pins(path):
    """almond_pga's ports must be the pins of the table, in its order."""
    ports = next((c[2:] for c in spice_cards(path) if c[0].lower() == ".subckt" and c[1:2] == ["almond_pga"]),
                 None)
    if ports is None:
        raise DatasheetError(f"{path}: no subcircuit almond_pga")
    listed = [p[0] for p in PGA_PINS]
    if ports != listed:
        raise DatasheetError(f"{path}: almond_pga's ports are {' '.join(ports)}, but the datasheet's pin table "
                             f"lists {' '.join(listed)}")


def poly_resistance(w, l, temp):
    """One res_high_po element at tt by the kit's equation, in Ohm."""
    w_eff = w + RES_DW
    a, b, tnom = RES_TC
    dt = temp - tnom
    return RES_HEAD / (w_eff + RES_HEAD_DW) + RES_SHEET * (l + RES_DL) / w_eff * (1 + a * dt + b * dt * dt)


def mim_capacitance(w, l):
    return MIM_CA * (w + MIM_DW) * (l + MIM_DW)


def units(n):
    return f"{n} unit{'s' if n != 1 else ''}"


def words(items):
    return " and ".join([", ".join(items[:-1])] + items[-1:]) if len(items) > 1 else "".join(items)


def pending_note(pending, name):
    """The reasons of the open items that name ends, as a clause."""
    said = [reason for key, reason in pending if key.split(":")[-1] == name]
    return "".join(f" (pending: {reason})" for reason in said)


def tt_and_worst(values, corners, least):
    """The figure at tt and the worst over the corners, the least or the largest magnitude, as table cells."""
    tt = number(values["tt"]) if "tt" in values else "missing"
    if any(c not in values for c in corners):
        return [tt, "missing"]
    corner = min(corners, key=values.get) if least else max(corners, key=lambda c: abs(values[c]))
    return [tt, f"{number(values[corner])} ({corner})"]


class Sheet:
    """The runs that every section reads, the plots that the sections ask for and what they find missing.

    The plots are drawn after the last section, so a missing input stops the datasheet before
    any file is written.
    """

    def __init__(self, args):
        self.args = args
        self.out = Path(args.out)
        self.plots = Path(args.plots)
        self.main = read_run(*args.run)
        self.schematic = read_run(*args.schematic)
        self.core = read_run(*args.core)
        self.fits = model_runs(self.main)
        self.config = self.main["config"]["path"]
        self.maker = f"signoff run {self.config}"
        self.drawings = []
        self.missing = []

    def draw(self, plot, *args):
        self.drawings.append((plot, args))


def write(args):
    """The datasheet and its plots, and what is missing from them, each with the command that makes it."""
    sheet = Sheet(args)
    lines = (front(sheet) + pins(sheet) + conditions(sheet) + specification(sheet) + power_down(sheet)
             + pga(sheet) + behavioural_model(sheet) + curves(sheet) + open_items(sheet))
    for plot, plot_args in sheet.drawings:
        plot(*plot_args)
    sheet.out.parent.mkdir(parents=True, exist_ok=True)
    sheet.out.write_text("\n".join(lines).rstrip("\n") + "\n")
    return sheet.missing


def front(sheet):
    return [
        f"<!-- Generated by almond/datasheet.py (make datasheet) at {commit(SOURCES)}. Do not edit. -->",
        "",
        "# almond-drive datasheet",
        "",
        about(sheet.args.readme),
        "",
        "This datasheet and its plots are generated by make datasheet from the last sign-off runs, "
        "the model bench's records and the THD sweep. Every figure names its run and says whether it "
        "comes from the model, the schematic or the extracted layout.",
        "",
    ]


def pins(sheet):
    return ["## Pins", ""] + table(["Pin", "Direction", "Function"], PINS)


def conditions(sheet):
    return (["## Operating conditions", ""] +
            table(["Condition", "Range"], operating_conditions(sheet.main["config"]["corners"])))


def specification(sheet):
    main, schematic, core = sheet.main, sheet.schematic, sheet.core
    area = core_area(core)
    rows = spec_rows(main) + spec_rows(schematic)
    lines = [
        "## Specification",
        "",
        f"The figures come from `signoff run {sheet.config}` (signoff {main['report']['version']}, "
        f"verdict {main['report']['verdict']}), which judges every row on the extracted core, and from "
        f"`signoff run {schematic['config']['path']}` (verdict {schematic['report']['verdict']}), which "
        f"judges the device-level rows on the schematic with estimated wire loads. The tt column is the "
        f"typical corner. Min and max are over the corners, with the corner in brackets. A row of the "
        f"model bench compares the model with the extracted transistors at the same corner. The status "
        f"is signoff's own.",
        "",
    ]
    body = [[r["name"], limit_text(r["row"]), r["tt"], r["min"], r["max"], r["row"].get("unit", ""),
             r["status"], r["source"]] for r in rows]
    lines += table(["Row", "Limit", "tt", "Min", "Max", "Unit", "Status", "Figure from"], body)
    return lines + [
        f"The core is {area:,.0f} um2, signoff's figure {AREA} of the extracted layout in "
        f"`signoff run {core['config']['path']}` (verdict {core['report']['verdict']}).",
        "",
    ]


def power_down(sheet):
    return pd_pin(sheet) + wake_up(sheet) + excursion(sheet)


def pd_pin(sheet):
    pd_table = pd_rows(sheet.main)
    model = model_wake(sheet.fits, sheet.maker)
    lines = [
        "## Power-down",
        "",
        "The pd pin is a CMOS input on vdd and vss. While it is high, every branch of the core is off, "
        "both output devices are off so that out is high-impedance and can be driven from elsewhere, and "
        "the supply current is leakage only. When pd falls, the bias generator restarts from the "
        "reference. While no reference flows into ibias, the core holds itself in power-down even with pd "
        "low, so that it draws no more than its quiescent current, and it wakes by itself when the "
        "reference arrives. The hold senses the reference without clamping ibias, so the arriving current "
        "is not swallowed.",
        "",
        "The reference keeps flowing into ibias in power-down. The ibias clamp, which only pd drives, sinks "
        "it to vss, so it still costs its 10 uA from the reference's own supply. The pd_current row reads "
        "vdd alone and does not count it. Turning the reference off in power-down saves those 10 uA. If pd "
        "falls before the reference is back, the hold keeps the core off and brings it back by itself when "
        "the reference returns (row noref_wake).",
        "",
        f"The power-down rows of `signoff run {sheet.config}`. Worst is the figure farthest on "
        f"the failing side of its limit over the corners, with its corner in brackets. The status is "
        f"signoff's own.",
        "",
    ]
    lines += table(["Row", "Condition", "Limit", "Worst", "Unit", "Status", "Figure from"], pd_table)
    return lines + [
        f"In the model bench of `signoff run {sheet.config}` at tt ({model['folder']}), the model "
        f"wakes up in {model['model_wake_us']:.3g} us against {model['wake_tr_us']:.3g} us for the "
        f"{model_kind(sheet.main)} transistors, an error of {model['model_wake_error_pct']:.3g}%.",
        "",
    ]


def model_kind(run):
    return "extracted" if run["config"]["drawn"] else "schematic"


def wake_up(sheet):
    wake_path, wake_data, pd_edge = wake_record(sheet.main)
    wake_tt = [v for v in sheet.main["values"] if v["row"] == "wake_up" and v["corner"] == "tt"]
    settled = wake_tt[0]["value"] * 1e-6 if len(wake_tt) == 1 else None
    wake_kind = wake_tt[0]["kind"] if len(wake_tt) == 1 else model_kind(sheet.main)
    png = sheet.plots / "wake.png"
    sheet.draw(plot_wake, wake_data, pd_edge, settled, png, wake_kind, sheet.config)
    return [
        "### Wake-up",
        "",
        f"The {wake_kind} transistors' out in the wake bench at tt, from {wake_path.parent} of "
        f"`signoff run {sheet.config}`. pd falls at {pd_edge * 1e6:.3g} us with the reference on"
        + (f", and out is within 0.5 mV of its final value for good {settled * 1e6:.3g} us later "
           f"(row wake_up)." if settled is not None else "."),
        "",
        f"![wake-up after pd falls]({link(sheet.out, png)})",
        "",
    ]


def excursion(sheet):
    corners = read_run(*sheet.args.corners, maker="make corners")
    return excursion_lines(corners, wake_corners(corners))


def pga(sheet):
    cell = read_gain_cell(sheet.args.gain_cell)
    check_pga_pins(sheet.args.pga_cell)
    tt = next((c for c in sheet.main["config"]["corners"] if c["name"] == "tt"), None)
    if tt is None:
        raise DatasheetError(f"{sheet.config} has no corner tt, at which the PGA section gives R_u")
    cell["r_u"] = poly_resistance(cell["w"], cell["l"], tt["temp"])
    pending = read_pending(sheet.args.pending)
    misses = []
    lines = (pga_modes(cell) + pga_pins() + pga_ladder(cell) + pga_gains(sheet, misses) + pga_inverting(cell)
             + pga_input_range(sheet, pending, misses) + pga_rows(sheet, pending, misses))
    return lines + pga_missing(sheet, misses)


def pga_modes(cell):
    body = [["000", "standalone", STANDALONE, "the inn pin"], ["001", "follower", "1", "out"]]
    body += [[code, "PGA", str(gain), f"tap {cell['taps'][code]}, {units(LADDER_UNITS // gain)} above the foot"]
             for code, gain in PGA_GAINS.items()]
    body += [["110, 111", "standalone, as 000", STANDALONE, "the inn pin"]]
    return [
        "## PGA mode",
        "",
        f"almond_pga holds the core, almond_drive, and almond_gain, a ladder of {LADDER_UNITS} matched res_high_po "
        f"units from out down to a current switch at vbot, with the switches that join one tap to the core's "
        f"inverting input and the decoder that drives them. The mode code on m2, m1 and m0 chooses what the core's inverting input sees. "
        f"In gain G, out = vbot + G (inp - vbot), non-inverting about vbot.",
        "",
    ] + table(["Code m2 m1 m0", "Mode", "Gain", "Core's inverting input joined to"], body)




def pga_pins():
    return ["### Pins of almond_pga", ""] + table(["Pin", "Direction", "Function"], PGA_PINS)


def pga_ladder(cell):
    r_u, n = cell["r_u"], LADDER_UNITS
    cf = mim_capacitance(*cell["cf"])
    return [
        "### Ladder",
        "",
        f"A unit of the ladder is two strings of two {cell['w']:g} x {cell['l']:g} um res_high_po elements in "
        f"parallel, so R_u is one element's resistance, {r_u / 1e3:.3g} kOhm at tt by the kit's res_high_po "
        f"equation, and the whole ladder is {n} R_u = {n * r_u / 1e3:.3g} kOhm. In gains 2 to 16 the ladder "
        f"draws (out - vbot)/({n} R_u) from out into vbot, {1e6 / (n * r_u):.3g} uA for each volt between them, "
        f"and whatever drives vbot must take that current. A current switch from the ladder's foot to vbot "
        f"carries it. Its on-resistance adds to unit 1, which lowers gain G by (G - 1) R_on/({n} R_u), about "
        f"R_on/R_u at gain 16. It is one nfet, sized for vbot up to about 0.5 V. In standalone and follower modes "
        f"and in power-down the switch is open and the ladder draws no current.",
        "",
        f"XCF, a {cf * 1e12:.3g} pF MIM capacitor from out to the core's inverting input, cancels the ladder's "
        f"delay in the loop. In follower mode both its ends sit at out. In standalone mode the tap switch of the "
        f"inn pin puts it between out and inn, in parallel with the feedback network outside. With a feedback "
        f"resistor R_f it makes a closed-loop pole at 1/(2 pi R_f C), {1e-6 / (2 * math.pi * BENCH_RF * cf):.3g} MHz "
        f"with the benches' {BENCH_RF / 1e3:g} kOhm.",
        "",
    ]


def pga_gains(sheet, misses):
    run = sheet.main
    corners = [c["name"] for c in run["config"]["corners"]]
    gain = bench_figures(run, GAIN_BENCH, [e for _, e, _ in PGA_FIGURES if e], corners, misses, sheet.maker)
    loop = bench_figures(run, LOOP_BENCH, [m for _, _, m in PGA_FIGURES if m] + [PGA_BW], corners, misses,
                         sheet.maker)
    body = [[mode] + (tt_and_worst(gain[e], corners, False) if e else ["", ""])
            + (tt_and_worst(loop[m], corners, True) if m else ["", ""]) for mode, e, m in PGA_FIGURES]
    kinds = {bench_kind(run, GAIN_BENCH), bench_kind(run, LOOP_BENCH)}
    if len(kinds) != 1:
        raise DatasheetError(f"the benches {GAIN_BENCH} and {LOOP_BENCH} of {sheet.config} run on the "
                             f"{' and '.join(sorted(kinds))} netlists")
    kind = kinds.pop()
    said = f"signoff marks these figures {kind}."
    if kind == "schematic" and run["config"]["drawn"]:
        said += " almond_gain is not drawn yet, so it runs as its schematic, and the core under it is extracted."
    lines = [
        "### Gain and phase margin by mode",
        "",
        f"The {GAIN_BENCH} bench of `signoff run {sheet.config}` reads each gain from two DC points, inp at 0.5 V "
        f"plus and minus 0.2 V/G with vbot putting out at mid-supply, and gain 16 again with vbot at its least "
        f"value in the bench. The {LOOP_BENCH} bench breaks the loop at the core's inverting input and reads the "
        f"phase margin in follower mode and at each gain. The gain error is signed, positive for a gain above G, "
        f"and its worst is the largest magnitude over the corners. The worst margin is the least. {said}",
        "",
    ]
    lines += table(["Mode", "Gain error, tt (%)", "Gain error, worst (%)", "Phase margin, tt (deg)",
                    "Phase margin, worst (deg)"], body)
    bw = loop[PGA_BW]
    if all(c in bw for c in corners):
        low = min(corners, key=bw.get)
        lines += [f"The closed-loop -3 dB bandwidth at gain 16 in the {LOOP_BENCH} bench is {number(bw['tt'])} MHz "
                  f"at tt and {number(bw[low])} MHz at {low}, the least over the corners.", ""]
    else:
        lines += [f"The closed-loop -3 dB bandwidth at gain 16 is missing from the {LOOP_BENCH} bench's runs.", ""]
    return lines


def pga_inverting(cell):
    r_u, n = cell["r_u"], LADDER_UNITS
    body = [[code, str(1 - gain), f"{n // gain} R_u" if n > gain else "R_u", f"{n // gain * r_u / 1e3:.3g}"]
            for code, gain in PGA_GAINS.items()]
    return [
        "### Inverting gains",
        "",
        f"With inp held at a bias V_b inside its input range and the signal at vbot, the same ladder gives "
        f"out = G V_b - (G - 1) vbot, gains of 1 - G. The loop holds the tap at V_b, so the source at vbot drives "
        f"only the {n}/G units below the tap, and its input resistance is {n} R_u/G. A source resistance R_s "
        f"scales the gain by ({n} R_u/G)/({n} R_u/G + R_s). No bench reads these gains yet. They and the "
        f"resistances at tt below follow from the ladder and R_u.",
        "",
    ] + table(["Code m2 m1 m0", "Gain", "Input resistance at vbot", "At tt (kOhm)"], body)


def pga_input_range(sheet, pending, misses):
    run = sheet.schematic
    config = run["config"]["path"]
    base = run["folder"] / "spec" / RANGE_BENCH
    corners = [c["name"] for c in run["config"]["corners"] if (base / c["name"]).is_dir()]
    lines = [
        "### Input range",
        "",
        "In PGA mode inp carries the signal, inp = vbot + (out - vbot)/G, so it must stay inside the input "
        "pair's common-mode range over out's whole swing. That sets a least value of vbot at each gain.",
        "",
    ]
    if not corners:
        misses.append((f"bench {RANGE_BENCH}", f"{base} holds no run at a corner of {config}"
                                               f"{pending_note(pending, RANGE_BENCH)}"))
        return lines + [f"The range and vbot's least values are pending. The bench that reads them, "
                        f"{RANGE_BENCH}, has not run in `signoff run {config}`, so make datasheet fails "
                        f"until it does.", ""]
    figures = bench_figures(run, RANGE_BENCH, INPUT_RANGE, corners, misses, sheet.maker)
    if not all(c in figures[n] for n in INPUT_RANGE for c in corners):
        return lines + [f"The input range is missing from the {RANGE_BENCH} bench's runs.", ""]
    lo, hi, margin = figures["inp_lo_v"], figures["inp_hi_v"], figures["range_margin_mv"]
    worst = min(corners, key=margin.get)
    low, high = figures["inp_sat_low_v"], figures["inp_sat_high_v"]
    at_low, at_high = max(corners, key=low.get), min(corners, key=high.get)
    lines += [
        f"We state inp from {number(lo[worst])} V to {number(hi[worst])} V. The {RANGE_BENCH} bench of "
        f"`signoff run {config}` (schematic) sweeps inp in follower mode at {words(corners)} and reads "
        f"Vds - Vdsat of the input pair and of its tail. Over the stated range the least of them is "
        f"{number(margin[worst])} mV, at {worst}. On the whole sweep from 0 V to 0.8 V both stay saturated "
        f"from {number(low[at_low])} V ({at_low}) to {number(high[at_high])} V ({at_high}).",
        "",
    ]
    body = [[str(g), number(max(figures[f"vbot_least_gain{g}_v"][c] for c in corners))]
            for g in PGA_GAINS.values()]
    return lines + [
        "The least value of vbot at each gain keeps inp at the range's bottom or above while out swings "
        "down to 0.2 V.",
        "",
    ] + table(["Gain", "Least vbot (V)"], body)


def pga_rows(sheet, pending, misses):
    run, config = sheet.main, sheet.main["config"]
    body = []
    for name in PGA_ROWS:
        row = next((r for r in config["rows"] if r["name"] == name), None)
        if row is None:
            misses.append((f"row {name}", f"it is not in {config['path']} yet{pending_note(pending, name)}"))
            body.append([name, "", "", "missing", "missing", "", f"not in {config['path']}", ""])
            continue
        status = row_status(run["report"], name)
        entries = [v for v in run["values"] if v["row"] == name]
        source = source_text(row, {v["kind"] for v in entries} or {model_kind(run)}, config)
        cells = [name, row.get("about", ""), limit_text(row)]
        if not entries:
            misses.append((f"row {name}", f"{run['folder'] / 'spec' / 'values.csv'} holds no value of it "
                                          f"({status}){pending_note(pending, name)}"))
            body.append(cells + ["missing", "missing", row.get("unit", ""), status, source])
            continue
        tt = ", ".join(number(v["value"]) for v in entries if v["corner"] == "tt") or "none at tt"
        w = worst(row, entries)
        body.append(cells + [tt, f"{number(w['value'])} ({', '.join(filter(None, [w['corner'], w['condition']]))})",
                             row.get("unit", ""), status, source])
    return [
        "### PGA rows",
        "",
        f"The PGA rows of `signoff run {config['path']}`. Worst is the figure farthest on the failing side of "
        f"its limit over the corners, with its corner in brackets. The status is signoff's own.",
        "",
    ] + table(["Row", "Condition", "Limit", "tt", "Worst", "Unit", "Status", "Figure from"], body)


def pga_missing(sheet, misses):
    if not misses:
        return []
    sheet.missing.append(f"the PGA section misses {len(misses)} figure{'s' if len(misses) > 1 else ''}: "
                         + "; ".join(f"{what}, {why}" for what, why in misses))
    return [
        "### Missing figures",
        "",
        "These figures of the PGA section are missing from the runs, so make datasheet fails until they are "
        "there.",
        "",
    ] + table(["Figure", "Why it is missing"], misses)


def behavioural_model(sheet):
    lines = [
        "## Behavioural model",
        "",
        f"The model bench of `signoff run {sheet.config}` fits the model to the extracted "
        f"transistors at each corner, then runs both in the same benches. The fit matches each edge of "
        f"the model's step to the transistors' in both its 10% to 90% time and its steepest slope, the "
        f"specification's slew. The settling error is the model's 0.1% settling time against the "
        f"transistors'.",
        "",
    ]
    body, failures = [], []
    for name, fit in sheet.fits.items():
        if "failed" in fit:
            body.append([name, f"{fit['vdd']:g}", "failed"] + [""] * (len(MODEL_COLUMNS) - 1))
            failures.append(f"At {name} the model bench failed and wrote no fit ({fit['failed']}).")
        else:
            body.append([name, f"{fit['vdd']:g}"] +
                        [format(fit["figures"][key], spec) for _, key, spec in MODEL_COLUMNS])
    lines += table(["Run", "vdd (V)"] + [c[0] for c in MODEL_COLUMNS], body)
    for text in failures:
        lines += [text, ""]
    return lines


def curves(sheet):
    return (["## Curves", ""] + open_loop(sheet) + step_response(sheet) + thd_map(sheet)
            + offset_histogram(sheet) + layout_picture(sheet))


def open_loop(sheet):
    plotted = plotted_corners(sheet.main)
    curves = {}
    for corner, names in plotted.items():
        if corner not in sheet.fits:
            raise DatasheetError(f"no model bench folder for {corner}: run {sheet.maker}")
        label = corner + (f", worst {' and '.join(names)}" if names else "")
        curves[label] = openloop(sheet.fits[corner]["folder"], sheet.maker)
    png = sheet.plots / "datasheet_openloop.png"
    sheet.draw(plot_openloop, curves, png, sheet.config)
    worst_note = [f"at {c} (the worst corner of the {' and '.join(names)} row{'s' if len(names) > 1 else ''})"
                  for c, names in plotted.items() if names]
    worst_note = " and ".join([", ".join(["at tt"] + worst_note[:-1])] + worst_note[-1:])
    return [
        "### Open-loop response",
        "",
        f"The extracted transistors' loaded open-loop gain and phase from the model bench of "
        f"`signoff run {sheet.config}`, {worst_note}.",
        "",
        f"![open-loop gain and phase]({link(sheet.out, png)})",
        "",
    ]


def step_response(sheet):
    folder = sheet.fits["tt"]["folder"]
    tr_path = folder / "tr_step" / "step.data"
    tr_step = read_columns(tr_path, 3, sheet.maker)
    model_step = read_columns(folder / "model_step" / "step.data", 3, sheet.maker)
    times = edges(tr_path, tr_step)
    png = sheet.plots / "datasheet_step.png"
    sheet.draw(plot_step, tr_step, model_step, times, png, "tt", sheet.config)
    return [
        "### Step response",
        "",
        f"The 0.5 V step of the extracted transistors against the model at tt, from the model bench of "
        f"`signoff run {sheet.config}`.",
        "",
        f"![0.5 V step]({link(sheet.out, png)})",
        "",
    ]


def thd_map(sheet):
    args = sheet.args
    thd = read_thd_sweep(args.thd_csv, args.thd_png)
    lines = ["### THD map", ""]
    if thd is None:
        sheet.missing.append("the THD map is missing: run make thd-sweep")
        lines += [
            f"The THD map is missing. make thd-sweep has not written {args.thd_csv} and "
            f"{args.thd_png} yet, so make datasheet fails until it does.",
            "",
        ]
    else:
        good = [p for p in thd if p["thd"] is not None]
        corners = list(dict.fromkeys(p["corner"] for p in thd))
        text = (f"The model's THD in the thd bench over output amplitude and frequency, from make thd-sweep "
                f"({args.thd_csv}), at {' and '.join(corners)}. It is the model fitted to the extracted "
                f"transistors, {len(good)} of {len(thd)} points simulated.")
        if good:
            top = max(good, key=lambda p: p["thd"])
            text += (f" The highest THD of the map is {top['thd']:.1f} dBc, at {top['corner']}, "
                     f"{top['vpp']} Vpp and {top['freq']} Hz.")
        lines += [text, "", f"![THD map]({link(sheet.out, args.thd_png)})", ""]
    model_thd = next((r for r in spec_rows(sheet.main) if r["row"]["name"] == "model_thd"), None)
    pending = read_pending(args.pending)
    if (model_thd and model_thd["status"] != "met") or any("model_thd" in key for key, _ in pending):
        lines += ["The model's THD misses the transistors' (row model_thd), so the THD map is not yet "
                  "trusted.", ""]
    return lines


def offset_histogram(sheet):
    read_png(sheet.args.offset_png, "make mc")
    return [
        "### Offset",
        "",
        "The offset histogram of make mc, mismatch samples of the offset bench at tt on the extracted core. "
        "Its title names the run.",
        "",
        f"![offset histogram]({link(sheet.out, sheet.args.offset_png)})",
        "",
    ]


def layout_picture(sheet):
    read_png(sheet.args.layout_png, "make layout-png")
    return [
        "### Layout",
        "",
        f"The drawn core, rendered by make layout-png. It is the layout that "
        f"`signoff run {sheet.core['config']['path']}` extracts.",
        "",
        f"![layout]({link(sheet.out, sheet.args.layout_png)})",
        "",
    ]


def open_items(sheet):
    path = sheet.args.pending
    pending = read_pending(path)
    lines = ["## Open items", ""]
    if not pending:
        return lines + [f"{path} lists no open item.", ""]
    lines += [f"Each open item of {path}, with its reason.", ""]
    for key, reason in pending:
        lines += [f"### {key}", "", sentence(reason), ""]
    return lines


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"datasheet: {message}")


def main(argv=None):
    p = _Parser(prog="python3 -m almond.datasheet", description=__doc__.splitlines()[0])
    p.add_argument("--run", nargs=2, metavar=("CONFIG", "FOLDER"),
                   default=["signoff/almond.toml", "build/signoff/almond"])
    p.add_argument("--schematic", nargs=2, metavar=("CONFIG", "FOLDER"),
                   default=["signoff/almond_schematic.toml", "build/signoff/almond_schematic"])
    p.add_argument("--core", nargs=2, metavar=("CONFIG", "FOLDER"),
                   default=["signoff/almond_core.toml", "build/signoff/almond_core"])
    p.add_argument("--corners", nargs=2, metavar=("CONFIG", "FOLDER"),
                   default=["signoff/almond.toml", "build/corners/almond"])
    p.add_argument("--thd-csv", default="doc/thd_sweep.csv")
    p.add_argument("--thd-png", default="doc/plots/thd_sweep.png")
    p.add_argument("--offset-png", default="doc/plots/offset_hist.png")
    p.add_argument("--layout-png", default="doc/plots/layout.png")
    p.add_argument("--pga-cell", default="cells/almond_pga.spice")
    p.add_argument("--gain-cell", default="cells/almond_gain.spice")
    p.add_argument("--pending", default="signoff/pending")
    p.add_argument("--readme", default="README.md")
    p.add_argument("--plots", default="doc/plots")
    p.add_argument("--out", default="doc/datasheet.md")
    args = p.parse_args(argv)
    try:
        missing = write(args)
    except DatasheetError as e:
        sys.exit(f"datasheet: {e}")
    if missing:
        sys.exit(f"datasheet: wrote {args.out}, but {'; '.join(missing)}")
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
