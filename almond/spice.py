"""One ngspice run in batch, checked, with the figures that its deck prints.

spice.run(folder, text) writes the deck as folder/run.sp, runs ngspice on one
thread there and keeps its output in run.log. A non-zero status, an error line
in the log or a printed "name = value" line whose value is not a number raises
SpiceError. It returns each printed name with its values in the order printed.
error_lines and figures apply the same rules to a log that signoff's runs wrote.
"""
import re
import subprocess
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE_LINE = re.compile(r"^\s*(\S+) = (.*?)\s*$")
ERROR_LINE = re.compile(r"\berror\b|^\s*fatal\b|simulation\(s\) aborted|could not find a valid modelname", re.I)


class SpiceError(Exception):
    pass


def run(folder, text, timeout=1800):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    try:
        p = subprocess.run(["ngspice", "-D", "num_threads=1", "-b", "run.sp"], cwd=folder,
                           capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout:g} s in {folder}") from None
    except OSError as e:
        raise SpiceError(f"cannot run ngspice: {e.strerror}") from None
    log = p.stdout + p.stderr
    (folder / "run.log").write_text(log)
    bad = error_lines(log)
    if p.returncode or bad:
        tail = "\n".join(log.strip().splitlines()[-8:])
        why = f"status {p.returncode}" if p.returncode else bad[0]
        raise SpiceError(f"ngspice failed ({why}); see {folder / 'run.log'}\n{tail}")
    try:
        return figures(p.stdout)
    except SpiceError as e:
        raise SpiceError(f"{e}; see {folder / 'run.log'}") from None


def error_lines(log):
    """The log's error lines. ngspice echoes the deck's title as "Circuit: ...", and a title
    may hold the word error, so that line is left out."""
    return [line.strip() for line in log.splitlines()
            if ERROR_LINE.search(line) and not line.lstrip().startswith("Circuit:")]


def figures(log):
    """Each name that the log prints as "name = value", with its values in the order printed."""
    values = {}
    for line in log.splitlines():
        m = VALUE_LINE.match(line)
        if m:
            if not NUMBER.fullmatch(m.group(2)):
                raise SpiceError(f"garbled value line {line.strip()!r}")
            values.setdefault(m.group(1), []).append(float(m.group(2)))
    return values
