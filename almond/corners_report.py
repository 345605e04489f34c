"""Write doc/corners.rst from the signoff runs of make corners.

    python3 -m almond.corners_report --run CONFIG FOLDER [--run ...] --out FILE

Each FOLDER is the --out folder of ``signoff run CONFIG``, holding report.json
and spec/values.csv. Missing or garbled input exits with status 1.
"""
import argparse
import sys
import textwrap
from pathlib import Path

from almond.records import RecordError as ReportError
from almond.records import commit, limit_text, load_config, read_report, read_values, row_status


# the files that the figures follow
SOURCES = ["cells", "benches", "signoff", "sweeps", "layout"]


def load_run(folder):
    """report.json and the values of spec/values.csv of one signoff run."""
    return read_report(folder), read_values(Path(folder) / "spec" / "values.csv")


def outside(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is not None and value < low) or (high is not None and value > high)


def corner_text(corner):
    parts = [corner.get("process", ""), f"{corner['vdd']:g} V", f"{corner['temp']:g} C"]
    if "res" in corner:
        parts.append(f"res {corner['res']}, cap {corner['cap']}")
    return ", ".join(p for p in parts if p)


def paragraph(text):
    return textwrap.wrap(text, 80) + [""]


def table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(w) for w in widths))
    lines.append("")
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {c}".rstrip() for c in cells[1:]]
    return lines + [""]


def pending_text(reason):
    return f" Pending: {reason.rstrip('.')}." if reason else ""


def section(config_path, folder, config, report, values):
    names = [c["name"] for c in config["corners"]]
    rows = {r["name"]: r for r in config["rows"]}
    title = f"``signoff run {config_path}``"
    lines = [title, "-" * len(title), ""]
    # signoff calls the netlist of a cell with a layout key the configured one
    netlists = sorted({"extracted" if v["netlist"] == "configured" and config.get("drawn") else v["netlist"]
                       for v in values})
    lines += paragraph(
        f"signoff {report['version']}, configuration {report['name']}, verdict "
        f"{report['verdict']}, run folder {folder}. Every figure is from the "
        f"{' and the '.join(netlists)} netlist, rounded to four digits. A value "
        f"outside its row's limit is marked missed. The status is signoff's own "
        f"verdict on the row.")
    lines += table(["Corner", "Process, supply, temperature, passives"],
                   [[c["name"], corner_text(c)] for c in config["corners"]], [20, 80])

    body, misses = [], []
    for name in dict.fromkeys(v["row"] for v in values):
        if name not in rows:
            raise ReportError(f"values.csv of {report['name']} has row {name!r}, which {config_path} lacks")
        row = rows[name]
        cells = {}
        for v in (v for v in values if v["row"] == name):
            if v["corner"] not in names:
                raise ReportError(f"row {name}: corner {v['corner']!r} is not in {config_path}")
            text = f"{v['value']:.4g}"
            if v["condition"]:
                text += f" ({v['condition']})"
            if outside(row, v["value"]):
                text += " missed"
                misses.append((name, v["corner"], v["value"], v["unit"], row))
                if row.get("stretch"):
                    misses[-1] = misses[-1][:4] + ({**row, "name": f"{name} (stretch)"},)
            cells[v["corner"]] = text
        status = row_status(report, name)
        if status.startswith("missed") and not any(m[0] == name for m in misses):
            raise ReportError(f"signoff misses row {name} in {report['name']}, but no value lies outside its limit")
        unit = row.get("unit", "")
        body.append([name, f"{limit_text(row)} {unit}".strip()] + [cells.get(n, "") for n in names] + [status])
    lines += ["Figures", "~~~~~~~", ""]
    lines += table(["Row", "Limit"] + names + ["Status"], body)

    items = report["checks"]["spec"]["items"]
    failed = [i for i in items if i["status"] != "pass"]
    pending = {i["name"]: i["pending"] for i in items if i.get("pending")}
    lines += ["Failures", "~~~~~~~~", ""]
    if misses or failed:
        for name, corner, value, unit, row in misses:
            lines.append(f"- {row['name']} at {corner}: {value:.4g} {unit} against {limit_text(row)} {unit}."
                         + pending_text(pending.get(name)))
        for item in failed:
            if not any(m[0] == item["name"] for m in misses):
                lines.append(f"- {item['name']}: {item['text']}." + pending_text(item.get("pending")))
    else:
        lines.append("None. Every row holds at every corner of this run.")
    lines.append("")
    others = [f"{k} {v['status']}" for k, v in report["checks"].items() if k != "spec"]
    lines += paragraph(f"Other checks of the run: {', '.join(others)}.")
    return lines


def write(runs, out):
    lines = [
        ".. Generated by almond/corners_report.py (make corners). Do not edit.",
        "",
        "Corners and crossings",
        "=====================",
        "",
    ]
    lines += paragraph(
        "make corners runs every bench of the sign-off configurations at their five "
        "corners, the CI rows once more on the schematic with its estimated wire loads, "
        "then the shortest bench of each block at the crossings outside CI. "
        f"The figures below come from those {len(runs)} runs at {commit(SOURCES)}. A crossing that "
        "misses a row stays here as missed until the circuit is fixed, and is "
        "listed in signoff/pending.")
    for config_path, folder in runs:
        config = load_config(config_path)
        if not config["corners"]:
            raise ReportError(f"{config_path}: no [[corner]]")
        report, values = load_run(folder)
        lines += section(config_path, folder, config, report, values)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines))


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        sys.exit(f"corners_report: {message}")


def main(argv=None):
    p = _Parser(prog="python3 -m almond.corners_report", description=__doc__.splitlines()[0])
    p.add_argument("--run", nargs=2, action="append", required=True, metavar=("CONFIG", "FOLDER"))
    p.add_argument("--out", required=True)
    args = p.parse_args(argv)
    try:
        write(args.run, args.out)
    except ReportError as e:
        sys.exit(f"corners_report: {e}")


if __name__ == "__main__":
    main()
