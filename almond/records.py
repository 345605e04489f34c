"""Readers of the configurations and of signoff's run records, shared by the report scripts.

Each reader raises RecordError with the file and, where there is one, the line.
"""
import csv
import json
import math
import subprocess
import tomllib
from pathlib import Path

VALUE_FIELDS = ["row", "where", "value", "unit", "netlist"]


class RecordError(Exception):
    pass


def load_config(path):
    """Corners and rows of a configuration with its included files, and whether its cell is drawn."""
    try:
        with open(path, "rb") as f:
            config = tomllib.load(f)
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise RecordError(f"{path}: {e}") from None
    corners, rows = [], []
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = load_config(name)
        corners += more["corners"]
        rows += more["rows"]
    corners += config.get("corner", [])
    rows += config.get("spec", [])
    drawn = any(c.get("layout") for c in config.get("cell", []))
    return {"path": str(path), "corners": corners, "rows": rows, "drawn": drawn}


def read_report(folder):
    """report.json of a signoff run, with its spec check."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e.strerror}") from None
    except json.JSONDecodeError as e:
        raise RecordError(f"{path}: {e}") from None
    for key in ("verdict", "name", "version", "checks"):
        if key not in report:
            raise RecordError(f"{path}: no {key!r}")
    spec = report["checks"].get("spec")
    if not isinstance(spec, dict) or "items" not in spec:
        raise RecordError(f"{path}: no spec check")
    return report


def read_values(path, allow_empty=False):
    """Entries of a signoff spec/values.csv, each with its corner, its condition and its line."""
    try:
        with open(path, newline="") as f:
            lines = list(csv.reader(f))
    except OSError as e:
        raise RecordError(f"cannot read {path}: {e.strerror}") from None
    if not lines or lines[0] != VALUE_FIELDS:
        raise RecordError(f"{path}: header is not {','.join(VALUE_FIELDS)}")
    values = []
    for n, fields in enumerate(lines[1:], 2):
        if len(fields) != len(VALUE_FIELDS):
            raise RecordError(f"{path}:{n}: {len(fields)} fields, expected {len(VALUE_FIELDS)}")
        entry = dict(zip(VALUE_FIELDS, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise RecordError(f"{path}:{n}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(entry["value"]):
            raise RecordError(f"{path}:{n}: value is not finite")
        corner, _, condition = entry["where"].partition(" ")
        entry["corner"] = corner.rstrip(",")
        entry["condition"] = condition.strip(", ")
        entry["line"] = n
        values.append(entry)
    if not values and not allow_empty:
        raise RecordError(f"{path}: no values")
    return values


def row_status(report, name):
    """signoff's word on a row (met, missed, no value), its stretch note's word, and whether it is pending."""
    spec = report["checks"]["spec"]
    for item in spec["items"]:
        if item["name"] == name:
            word = {"pass": "met", "fail": "missed", "error": "no value"}.get(item["status"], item["status"])
            return word + (", pending" if item.get("pending") else "")
    for note in spec.get("notes", []):
        if note.startswith(f"stretch row {name},"):
            return "stretch, " + note.split(",")[1].split(":")[0].split()[0]
    raise RecordError(f"report.json of {report['name']} has no item for row {name}")


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is None and high is None:
        return "none"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def commit(paths):
    """The commit a record is made at, and whether the files it depends on differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", *paths], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return f"commit {head}" + (f" with uncommitted changes to {', '.join(paths)}" if dirty else "")
