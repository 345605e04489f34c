"""THD of the behavioural model in the thd bench over output amplitude and frequency.

    python3 -m almond.thd_sweep corners VALUES
    python3 -m almond.thd_sweep run --thd FOLDER --model FOLDER --csv FILE --png FILE

make thd-sweep first runs the thd row at every corner with signoff sim into the
--thd folder. ``corners`` reads its spec/values.csv and prints tt and the corner
with the highest THD. signoff sim then runs the model bench at those corners at
1.62 V into the --model folder. ``run`` reads each corner's fit.json and
header.spice there, simulates the model over the whole grid in one ngspice run
a corner, and writes the record and its plot. The record is written whatever
fails, and then any failure exits with status 1.
"""
import argparse
import csv
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from almond import measure
from almond.records import RecordError, commit, load_config, read_values
from almond.mc_report import ReportError as NetlistError, netlist
from almond.model_bench import model_deck, spiceinit

VDD = 1.62
VPP = (0.1, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4)
FREQ = (1e3, 3e3, 10e3, 30e3, 100e3, 300e3, 1e6)
SPEC_VPP, SPEC_FREQ = 1.2, 10e3
# measure.thd reads the last four periods, so six settle
PERIODS = 10
STEPS = 100
CSV_FIELDS = ["corner", "vdd", "vpp", "freq_hz", "thd_dbc", "status", "reason"]
# The sweep's point at 10 kHz, 1.2 Vpp is the model bench's own thd deck, so it
# must read the same.
SAME_DB = 0.5


class SweepError(Exception):
    pass


def worst_corner(path, corners, row="thd"):
    """Corner and value of the highest THD of the row in a signoff values.csv, each corner at 1.62 V."""
    try:
        entries = read_values(path)
    except RecordError as e:
        raise SweepError(str(e)) from None
    found = {}
    for entry in entries:
        if entry["row"] != row:
            continue
        n, value = entry["line"], entry["value"]
        words = entry["where"].split()
        if len(words) != 2 or words[1] != f"vdd={VDD:g}":
            raise SweepError(f"{path}:{n}: {entry['where']!r} is not a corner at vdd={VDD:g}")
        if words[0] in found:
            raise SweepError(f"{path}:{n}: {words[0]} appears twice in row {row}")
        found[words[0]] = value
    missing = [c for c in corners if c not in found]
    if missing:
        raise SweepError(f"{path}: no value of row {row} at {', '.join(missing)}")
    other = [c for c in found if c not in corners]
    if other:
        raise SweepError(f"{path}: row {row} at {', '.join(other)}, which the configuration does not name")
    corner = max(found, key=found.get)
    return corner, found[corner]


def sweep_corners(worst):
    return ["tt"] if worst == "tt" else ["tt", worst]


def read_fit(folder, corner):
    """Header, parameters and 10 kHz figures of one model bench run, or SweepError with its reason."""
    run = Path(folder) / "spec" / "model" / f"{corner}_vdd_{VDD:g}"
    if not run.is_dir():
        raise SweepError(f"no model bench run at {run}")
    path = run / "fit.json"
    if not path.exists():
        try:
            said = [line for line in (run / "command.log").read_text(errors="replace").splitlines()
                    if line.strip()]
        except OSError:
            said = []
        last = said[-1].strip() if said else "no command.log"
        raise SweepError(f"the model bench wrote no fit.json ({last})")
    try:
        fit = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as e:
        raise SweepError(f"{path}: {e}") from None
    if not isinstance(fit, dict) or not isinstance(fit.get("params"), dict) \
            or not isinstance(fit.get("figures"), dict):
        raise SweepError(f"{path}: no params or figures")
    if fit.get("vdd") != VDD:
        raise SweepError(f"{path}: fitted at vdd {fit.get('vdd')!r}, not {VDD:g}")
    params = fit["params"]
    bad = [k for k, v in params.items()
           if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v)]
    if not params or bad:
        raise SweepError(f"{path}: parameters not numbers: {', '.join(bad) or 'none given'}")
    figures = {}
    for name in ("thd_model_dbc", "thd_tr_dbc", "thd_error_db"):
        value = fit["figures"].get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SweepError(f"{path}: {name} is {value!r}")
        figures[name] = float(value)
    header = run / "header.spice"
    if not header.exists():
        raise SweepError(f"{header} is missing")
    return {"header": header.resolve(), "params": params, **figures}


def grid():
    return [(vpp, freq) for vpp in VPP for freq in FREQ]


def source_peak(vpp):
    """Source amplitude for vpp at out, as benches/thd.spice has it."""
    return vpp / 2 * 21 / 20


def sweep_body(points):
    """The thd bench's source and control, one transient a point, each written to point_K.data."""
    lines = [".csparam vin_dc = {vin_dc}", "vdd vdd 0 {vdd}", "vsrc src 0 sin({vin_dc} 0 1k)",
             ".control", "save out", "set wr_singlescale", "set wr_vecnames"]
    for k, (vpp, freq) in enumerate(points):
        step = 1 / freq / STEPS
        lines += [f"alter @vsrc[sin] = [ $&vin_dc {source_peak(vpp):.10g} {freq:.10g} ]",
                  f"tran {step:.10g} {PERIODS / freq:.10g} 0 {step:.10g}",
                  f"wrdata point_{k}.data v(out)",
                  # a failed transient then leaves no v(out) to write
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def measure_point(path, freq):
    """THD of one point's record, or MeasureError with the reason."""
    if not path.exists():
        raise measure.MeasureError("ngspice wrote no record")
    t, v = measure.read_wrdata(path, 2).T
    stop = PERIODS / freq
    if t[-1] < stop - 0.5 / freq / STEPS:
        raise measure.MeasureError(f"transient stopped at {t[-1]:.4g} s of {stop:.4g} s")
    return measure.thd(t, v, freq)["thd_dbc"]


def first_error(log):
    for line in log.splitlines():
        low = line.strip().lower()
        if low.startswith(("error", "fatal")) or "aborted" in low or "timestep too small" in low:
            return line.strip()
    return None


def run_corner(work, corner, fit):
    """One ngspice run over the grid; a list of (vpp, freq, thd_dbc or None, reason or None)."""
    folder = Path(work) / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit(folder)
    points = grid()
    (folder / "run.sp").write_text(model_deck(fit["header"], fit["params"], sweep_body(points)))
    stopped, log = None, ""
    try:
        p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=1800)
        log = p.stdout + p.stderr
        if p.returncode:
            stopped = f"ngspice exited with status {p.returncode}"
    except FileNotFoundError:
        stopped = "ngspice is not on PATH"
    except subprocess.TimeoutExpired as e:
        for part in (e.stdout, e.stderr):
            log += part.decode(errors="replace") if isinstance(part, bytes) else part or ""
        stopped = "ngspice ran past 30 minutes"
    (folder / "run.log").write_text(log)
    said = first_error(log)
    said = f"the run's first error reads {said!r}" if said else None
    results = []
    for k, (vpp, freq) in enumerate(points):
        try:
            results.append((vpp, freq, measure_point(folder / f"point_{k}.data", freq), None))
        except measure.MeasureError as e:
            why = ", ".join(x for x in (str(e), stopped, said) if x)
            results.append((vpp, freq, None, f"{why}, see {folder / 'run.log'}"))
    return results


def check_spec_point(results, fit):
    """Fails the 10 kHz, 1.2 Vpp point if it does not repeat the model bench's figure."""
    out = []
    for vpp, freq, thd, reason in results:
        if thd is not None and (vpp, freq) == (SPEC_VPP, SPEC_FREQ) \
                and abs(thd - fit["thd_model_dbc"]) > SAME_DB:
            thd, reason = None, (f"reads {thd:.2f} dBc where the model bench read "
                                 f"{fit['thd_model_dbc']:.2f} dBc at the same point")
        out.append((vpp, freq, thd, reason))
    return out


def row_status(fit, limit):
    if "error" in fit:
        return "failed"
    return "met" if fit["thd_error_db"] <= limit else "missed"


def status_line(fits, limit):
    """The model_thd sentence of the record, from each corner's fit."""
    states = [row_status(fit, limit) for fit in fits.values()]
    overall = "failed" if "failed" in states else "missed" if "missed" in states else "met"
    parts = [f"model_thd status {overall}. At {SPEC_FREQ / 1e3:g} kHz, {SPEC_VPP:g} Vpp the model's THD "
             f"may lie at most {limit:g} dB from the transistors'."]
    for corner, fit in fits.items():
        if "error" in fit:
            parts.append(f"At {corner} there is no fitted model, {fit['error']}.")
        else:
            parts.append(f"At {corner} the model reads {fit['thd_model_dbc']:.2f} dBc and the "
                         f"transistors {fit['thd_tr_dbc']:.2f} dBc, {fit['thd_error_db']:.2f} dB apart, "
                         f"{row_status(fit, limit)}.")
    return " ".join(parts)


# the files that the record follows
SOURCES = ["cells", "benches", "layout", "model", "almond", "signoff"]


def write_csv(path, fits, worst, results, limit, kind, made_at):
    """The record: comment lines, then one row a point. worst is (corner, dBc) or a failure's reason."""
    corners = " and ".join(fits)
    if isinstance(worst, tuple):
        chosen = f"{worst[0]} is the worst corner of the thd row, {worst[1]:.2f} dBc on the transistors."
    else:
        chosen = f"The worst corner of the thd row is unknown, {worst}, so only tt is swept."
    lines = [
        f"# Generated by almond/thd_sweep.py (make thd-sweep) at {made_at}. Do not edit.",
        f"# THD of the behavioural model in the thd bench at {VDD:g} V, fitted to the {kind} "
        f"transistors at {corners}. {chosen}",
        f"# Each point runs {PERIODS} periods at {STEPS} steps a period, and its THD is read "
        f"from the last four.",
        f"# {status_line(fits, limit)}",
    ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        f.write("\n".join(lines) + "\n")
        w = csv.writer(f, lineterminator="\n")
        w.writerow(CSV_FIELDS)
        for corner, vpp, freq, thd, reason in results:
            w.writerow([corner, f"{VDD:g}", f"{vpp:g}", f"{freq:.0f}",
                        "" if thd is None else f"{thd:.2f}",
                        "failed" if reason else "ok", reason or ""])


def plot(path, fits, results, kind):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = list(fits)
    fig, axes = plt.subplots(1, len(corners), figsize=(6, 4), dpi=100, sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(VPP)))
    for ax, corner in zip(axes[0], corners):
        for colour, vpp in zip(colours, VPP):
            thd = [next((r[3] for r in results if r[:3] == (corner, vpp, f)), None) for f in FREQ]
            ax.semilogx(FREQ, [np.nan if x is None else x for x in thd], marker=".", ms=3, lw=1,
                        color=colour, label=f"{vpp:g} Vpp")
        fit = fits[corner]
        if "error" in fit:
            ax.text(0.5, 0.5, "model bench failed", transform=ax.transAxes, ha="center", fontsize=8)
        else:
            ax.plot([SPEC_FREQ], [fit["thd_tr_dbc"]], "k*", ms=8, ls="none",
                    label=f"transistors, {SPEC_FREQ / 1e3:g} kHz, {SPEC_VPP:g} Vpp")
        failed = sum(1 for r in results if r[0] == corner and r[3] is None)
        ax.set_title(corner + (f", {failed} points failed" if failed else ""), fontsize=8)
        ax.set_xlabel("frequency (Hz)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, which="both", lw=0.3, color="0.85")
    axes[0][0].set_ylabel("THD (dBc)", fontsize=8)
    axes[0][-1].legend(fontsize=6, loc="best")
    fig.suptitle(f"THD of the behavioural model fitted to the {kind} transistors, {VDD:g} V\n"
                 "generated by make thd-sweep", fontsize=9)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Software": "almond/thd_sweep.py (make thd-sweep)",
                                "Description": "generated by make thd-sweep, do not edit"})
    plt.close(fig)


def read_config(config):
    """Corner names and model_thd's limit."""
    try:
        loaded = load_config(config)
    except RecordError as e:
        raise SweepError(str(e)) from None
    found = [r.get("max") for r in loaded["rows"] if r.get("name") == "model_thd"]
    if len(found) != 1 or isinstance(found[0], bool) or not isinstance(found[0], (int, float)):
        raise SweepError(f"{config}: no single model_thd row with a max")
    return [c["name"] for c in loaded["corners"]], float(found[0])


def run(args):
    """The whole record; the failures, each a line."""
    names, limit = read_config(args.config)
    try:
        kind = netlist(args.config)
    except NetlistError as e:
        raise SweepError(str(e)) from None
    failures = []
    try:
        worst = worst_corner(Path(args.thd) / "spec" / "values.csv", names)
        corners = sweep_corners(worst[0])
    except SweepError as e:
        worst, corners = str(e), ["tt"]
        failures.append(f"worst corner: {e}")
    fits, results = {}, []
    for corner in corners:
        try:
            fits[corner] = read_fit(args.model, corner)
        except SweepError as e:
            fits[corner] = {"error": str(e)}
            failures.append(f"model bench at {corner}: {e}")
            results += [(corner, vpp, freq, None, f"no fitted model, {e}") for vpp, freq in grid()]
            continue
        done = check_spec_point(run_corner(args.work, corner, fits[corner]), fits[corner])
        results += [(corner, *r) for r in done]
        failures += [f"{corner}, {r[0]:g} Vpp, {r[1]:.0f} Hz: {r[3]}" for r in done if r[3]]
    write_csv(args.csv, fits, worst, results, limit, kind, commit(SOURCES))
    plot(args.png, fits, results, kind)
    return failures


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"thd_sweep: {message}")


def main(argv=None):
    p = _Parser(prog="python3 -m almond.thd_sweep", description=__doc__.splitlines()[0])
    sub = p.add_subparsers(dest="what", metavar="corners|run", required=True)
    c = sub.add_parser("corners", help="tt and the worst corner of the thd row, with a comma between")
    c.add_argument("values")
    c.add_argument("--config", default="signoff/almond.toml")
    r = sub.add_parser("run", help="sweep the fitted model and write the record")
    r.add_argument("--thd", required=True, help="signoff sim folder of the thd row")
    r.add_argument("--model", required=True, help="signoff sim folder of the model bench")
    r.add_argument("--csv", required=True)
    r.add_argument("--png", required=True)
    r.add_argument("--config", default="signoff/almond.toml")
    r.add_argument("--work", default="build/thd_sweep/sweep", help="folder of the sweep's ngspice runs")
    args = p.parse_args(argv)
    try:
        if args.what == "corners":
            names, _ = read_config(args.config)
            print(",".join(sweep_corners(worst_corner(args.values, names)[0])))
            return
        failures = run(args)
    except SweepError as e:
        sys.exit(f"thd_sweep: {e}")
    print(f"wrote {args.csv} and {args.png}")
    if failures:
        for line in failures:
            print(f"thd_sweep: {line}", file=sys.stderr)
        sys.exit(f"thd_sweep: {len(failures)} failures, recorded in {args.csv}")


if __name__ == "__main__":
    main()
