"""Write doc/mc.rst and the offset histogram from the mismatch runs of make mc.

    python3 -m almond.mc_report --run FOLDER BENCH CORNER SAMPLES [--run ...]
                                --out FILE --hist PNG [--hist-figure BENCH.NAME]

Each FOLDER is the --out folder of ``signoff sim CONFIG BENCH --corner CORNER
--samples SAMPLES``. The figures of sample N are read from the log of
FOLDER/spec/BENCH/CORNER_sample_N. A sample whose folder, log or figure is
missing counts as failed and is listed. Unusable input exits with status 1.
"""
import argparse
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from almond.records import RecordError, commit, load_config, read_values

# figures of each bench, and which sample is the worst
FIGURES = {
    "offset": {"offset_mv": "largest magnitude"},
    "pga_sigma": {"gain16_error_pct": "largest magnitude"},
    "follower": {"pm_deg": "least", "loop_ugb_mhz": "least", "loop_gain_db": "least"},
    "oppoint": {"sat_margin_mv": "least", "iq_n_ua": "farthest from the mean",
                "iq_p_ua": "farthest from the mean", "tl_gp_mv": "largest magnitude"},
}
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\d+)", re.M | re.I)
ERROR = re.compile(r"^\s*error\b", re.M | re.I)


class ReportError(Exception):
    pass


def read_sample(folder, names):
    """Figures and seed of one sample run, or the reason it failed."""
    log, deck = folder / "run.log", folder / "run.sp"
    if not folder.is_dir():
        return None, None, "no run folder"
    try:
        text = log.read_text(errors="replace")
    except OSError:
        return None, None, "no run.log"
    try:
        seeds = SEED.findall(deck.read_text(errors="replace"))
    except OSError:
        seeds = []
    seed = int(seeds[-1]) if seeds else None
    found = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m and m.group(1) in names:
            try:
                found[m.group(1)] = float(m.group(2))
            except ValueError:
                return None, seed, f"{m.group(1)} is {m.group(2)!r}"
    if ERROR.search(text):
        return None, seed, "ngspice error in run.log"
    missing = [n for n in names if n not in found]
    if missing:
        return None, seed, "no " + ", ".join(missing)
    bad = [n for n in names if not np.isfinite(found[n])]
    if bad:
        return None, seed, "not finite: " + ", ".join(bad)
    return found, seed, None


def read_run(folder, bench, corner, samples):
    if bench not in FIGURES:
        raise ReportError(f"no figures known for bench {bench!r}")
    if samples < 2:
        raise ReportError(f"{samples} samples, need at least 2")
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise ReportError(f"{base}: no such folder; run make mc first")
    names = FIGURES[bench]
    values = {n: [] for n in names}
    seeds, failures = [], []
    for k in range(1, samples + 1):
        found, seed, reason = read_sample(base / f"{corner}_sample_{k}", names)
        if reason:
            failures.append((k, seed, reason))
            continue
        seeds.append(seed)
        for n in names:
            values[n].append(found[n])
    extra = sorted(p.name for p in base.glob(f"{corner}_sample_*")
                   if not re.fullmatch(rf"{corner}_sample_([1-9]\d*)", p.name)
                   or int(p.name.rsplit("_", 1)[1]) > samples)
    if extra:
        raise ReportError(f"{base}: unexpected sample folders {', '.join(extra)}")
    return {"folder": folder, "bench": bench, "corner": corner, "samples": samples,
            "values": {n: np.array(v) for n, v in values.items()},
            "seeds": seeds, "failures": failures}


def signoff_sigma(folder, bench, corner, samples, config):
    """signoff's own sigma of a sampled row of this bench, from values.csv, if it gives one."""
    try:
        rows = load_config(config)["rows"]
        entries = read_values(Path(folder) / "spec" / "values.csv", allow_empty=True)
    except RecordError as e:
        raise ReportError(str(e)) from None
    where = f"{corner}, sigma of {samples} samples"
    for row in rows:
        figure_bench, _, figure = row["figure"].partition(".")
        if figure_bench != bench or row.get("statistic") != "sigma":
            continue
        for entry in entries:
            if entry["row"] == row["name"] and entry["where"] == where:
                return figure, entry["value"]
    return None


def statistics(values, rule):
    if len(values) < 2:
        return None
    if rule == "least":
        worst = values.min()
    elif rule == "largest magnitude":
        worst = values[np.argmax(np.abs(values))]
    else:
        worst = values[np.argmax(np.abs(values - values.mean()))]
    return {"mean": values.mean(), "sigma": values.std(ddof=1),
            "least": values.min(), "greatest": values.max(), "worst": worst}


def paragraph(text):
    return textwrap.wrap(text, 80) + [""]


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {c}".rstrip() for c in cells[1:]]
    return lines + [""]


def netlist(config):
    """extracted when the configuration's cell has a layout key, else schematic."""
    try:
        return "extracted" if load_config(config)["drawn"] else "schematic"
    except RecordError as e:
        raise ReportError(str(e)) from None


def histogram(run, name, path, kind):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    values = run["values"][name]
    if len(values) < 2:
        raise ReportError(f"{len(values)} values of {name}, nothing to plot")
    fig, ax = plt.subplots(figsize=(5, 3.5), dpi=100)
    ax.hist(values, bins=20, color="0.55", edgecolor="black", linewidth=0.5)
    ax.set_xlabel("input offset (mV)")
    ax.set_ylabel("samples")
    ax.set_title(f"{run['bench']} at {run['corner']}, {len(values)} mismatch samples, {kind}",
                 fontsize=9)
    ax.text(0.02, 0.95, f"mean {values.mean():.3f} mV\nsigma {values.std(ddof=1):.3f} mV",
            transform=ax.transAxes, va="top", fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, metadata={"Software": "almond/mc_report.py (make mc)",
                                "Description": "generated by make mc, do not edit"})
    plt.close(fig)


# the files that the figures follow
SOURCES = ["cells", "benches", "layout", "signoff/*.toml"]


def write(runs, out, hist, hist_figure, config, bench_config=None, predicted=None):
    bench_config = bench_config or {}
    bench, _, name = hist_figure.partition(".")
    chosen = [r for r in runs if r["bench"] == bench]
    if not chosen or name not in chosen[0]["values"]:
        raise ReportError(f"no run gives {hist_figure} for the histogram")
    kinds = {r["bench"]: netlist(bench_config.get(r["bench"], config)) for r in runs}
    histogram(chosen[0], name, hist, kinds[bench])

    lines = [
        ".. Generated by almond/mc_report.py (make mc). Do not edit.",
        "",
        "Mismatch",
        "========",
        "",
    ]
    lines += paragraph(
        "make mc runs benches under the kit's mismatch models, one sample a run, "
        "each with its own fixed seed as signoff gives them (seed N for sample N). "
        f"The runs are at {commit(SOURCES)}. Each row names its netlist, the extracted layout "
        "where the bench's configuration holds the drawn cell and the schematic with "
        "estimated wire loads otherwise. Sigma is the sample "
        "standard deviation. The worst sample is the least one for a margin, gain "
        "or bandwidth, the largest in magnitude for an offset or a gain error, and the one "
        "farthest from the mean for a quiescent current. A sample "
        "that fails to simulate is counted and listed, never dropped.")
    body, failed, checks = [], [], []
    for run in runs:
        given = signoff_sigma(run["folder"], run["bench"], run["corner"], run["samples"],
                              bench_config.get(run["bench"], config))
        if given and not run["failures"]:
            figure, sigma = given
            ours = run["values"][figure].std(ddof=1)
            if abs(ours - sigma) > 1e-3 * abs(sigma):
                raise ReportError(f"sigma of {figure} reads {ours:.5g} here and {sigma:.5g} in signoff's values.csv")
            checks.append(f"signoff's own sigma of {figure} over the {run['samples']} samples at "
                          f"{run['corner']} reads {sigma:.4g}, the same as here.")
        good = run["samples"] - len(run["failures"])
        for figure, values in run["values"].items():
            s = statistics(values, FIGURES[run["bench"]][figure])
            cells = [run["bench"], kinds[run["bench"]], run["corner"], figure, f"{good} of {run['samples']}"]
            if s is None:
                cells += ["", "", "", "", ""]
            else:
                cells += [f"{s[k]:.4g}" for k in ("mean", "sigma", "worst", "least", "greatest")]
            body.append(cells)
        failed += [(run, k, seed, reason) for k, seed, reason in run["failures"]]
    lines += table(["Bench", "Netlist", "Corner", "Figure", "Samples run", "Mean", "Sigma", "Worst",
                    "Least", "Greatest"], body)
    for text in checks:
        lines += paragraph(text)
    if predicted is not None:
        sigma = chosen[0]["values"][name].std(ddof=1)
        lines += paragraph(
            f"make size predicts an offset sigma of {predicted:.2f} mV at tt from the kit's threshold "
            f"mismatch of the pair, the top sources and the mirror, each times its gm over gm1 at the "
            f"operating point and the mirror's over 1 + gm R, and the degeneration resistors' mismatch. "
            f"The {len(chosen[0]['values'][name])} samples on the {kinds[bench]} netlist read "
            f"{sigma:.2f} mV, so the prediction "
            f"lies {100 * (predicted - sigma) / sigma:+.0f}% from the run.")
    lines += ["Runs", "----", ""]
    for run in runs:
        run_config = bench_config.get(run["bench"], config)
        lines.append(f"- ``signoff sim {run_config} {run['bench']} --corner {run['corner']} "
                     f"--samples {run['samples']}``, in {run['folder']}.")
    lines.append("")
    lines += ["Failed samples", "--------------", ""]
    if failed:
        for run, k, seed, reason in failed:
            lines.append(f"- {run['bench']} at {run['corner']}, sample {k}: {reason}.")
    else:
        lines.append("None. Every sample simulated and printed its figures.")
    lines.append("")
    offsets = chosen[0]["values"][name]
    lines += ["Offset histogram", "----------------", ""]
    lines += paragraph(
        f"{Path(hist).name} shows the {len(offsets)} offsets of the {chosen[0]['bench']} "
        f"bench at {chosen[0]['corner']}, made by almond/mc_report.py from the same run.")
    lines += [f".. image:: plots/{Path(hist).name}", ""]
    Path(out).write_text("\n".join(lines))
    return failed


def size_prediction(path):
    try:
        text = Path(path).read_text()
    except OSError as e:
        raise ReportError(f"cannot read make size's report {path}: {e.strerror}") from None
    found = re.findall(r"^\s*offset sigma, root sum of squares\s+([0-9.]+) mV", text, re.M)
    if len(found) != 1:
        raise ReportError(f"{path} holds {len(found)} offset sigma lines, not one (run make size --corners tt)")
    return float(found[0])


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"mc_report: {message}")


def main(argv=None):
    p = _Parser(prog="python3 -m almond.mc_report", description=__doc__.splitlines()[0])
    p.add_argument("--run", nargs=4, action="append", required=True,
                   metavar=("FOLDER", "BENCH", "CORNER", "SAMPLES"))
    p.add_argument("--out", required=True)
    p.add_argument("--hist", required=True)
    p.add_argument("--hist-figure", default="offset.offset_mv")
    p.add_argument("--config", default="signoff/almond.toml")
    p.add_argument("--bench-config", nargs=2, action="append", default=[], metavar=("BENCH", "CONFIG"),
                   help="the configuration of a bench that --config does not hold")
    p.add_argument("--size-report", help="make size's output at tt, for its predicted offset sigma")
    args = p.parse_args(argv)
    try:
        predicted = size_prediction(args.size_report) if args.size_report else None
        runs = []
        for folder, bench, corner, samples in args.run:
            try:
                count = int(samples)
            except ValueError:
                raise ReportError(f"samples {samples!r} is not a whole number") from None
            runs.append(read_run(folder, bench, corner, count))
        failed = write(runs, args.out, args.hist, args.hist_figure, args.config, dict(args.bench_config), predicted)
    except ReportError as e:
        sys.exit(f"mc_report: {e}")
    if failed:
        sys.exit(f"mc_report: {len(failed)} samples failed to simulate; see {args.out}")


if __name__ == "__main__":
    main()
