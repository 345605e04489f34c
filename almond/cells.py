"""Device sizes and corners as the project's own files give them.

SPICE numbers take the usual suffixes. Any file that cannot be read raises
CellError with the file and line.
"""
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
KIT = "sky130_fd_pr__"
MOS = ("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")


class CellError(Exception):
    pass


def spice_number(text):
    """1.8, 5p, 12e6, 10meg, 2.5u as floats."""
    m = NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Device:
    cell: str
    name: str
    model: str
    w: float
    l: float
    nf: int
    where: str
    params: tuple = ()

    @property
    def area(self):
        return self.w * self.l

    @property
    def ratio(self):
        return self.w / self.l


def _lines(path):
    """Logical lines with their first line number, continuations joined."""
    out = []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise CellError(f"{path}:{n}: continuation with nothing before it")
            out[-1][1] += " " + line.lstrip()[1:]
        else:
            out.append([n, line.strip()])
    return out


def read_cells(directory):
    """Every kit MOS and MIM in cells/*.spice, keyed by (cell, instance name)."""
    directory = Path(directory)
    files = sorted(directory.glob("*.spice"))
    if not files:
        raise CellError(f"{directory}: no cell files (*.spice)")
    devices = {}
    for path in files:
        cell = None
        for n, line in _lines(path):
            where = f"{path}:{n}"
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                if cell or len(words) < 2:
                    raise CellError(f"{where}: .subckt without a name, or inside another")
                cell = words[1]
            elif key == ".ends":
                if not cell:
                    raise CellError(f"{where}: .ends with no .subckt")
                cell = None
            elif key.startswith("x") and any(w.startswith(KIT) for w in words):
                if not cell:
                    raise CellError(f"{where}: device outside a .subckt")
                devices[(cell, words[0].upper())] = _device(cell, words, where)
        if cell:
            raise CellError(f"{path}: .subckt {cell} has no .ends")
    return devices


def _device(cell, words, where):
    model = next(w for w in words if w.startswith(KIT))[len(KIT):]
    params = {}
    for w in words[words.index(KIT + model) + 1:]:
        if "=" not in w:
            raise CellError(f"{where}: {words[0]}: parameter {w!r} has no value")
        k, v = w.split("=", 1)
        try:
            params[k.lower()] = spice_number(v)
        except ValueError as e:
            raise CellError(f"{where}: {words[0]}: {k}: {e}") from None
    for k in ("w", "l"):
        if k not in params or not params[k] > 0:
            raise CellError(f"{where}: {words[0]}: {k} missing or not positive")
    nf = params.get("nf", 1)
    if nf < 1 or nf != int(nf):
        raise CellError(f"{where}: {words[0]}: nf={nf:g} is not a whole number of fingers")
    return Device(cell, words[0].upper(), model, params["w"], params["l"], int(nf), where,
                  tuple(params.items()))


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str
    res: str = "nom"


def read_corners(path):
    """Corners of the locked limits file, with the resistor and MIM settings of each."""
    path = Path(path)
    try:
        rows = tomllib.loads(path.read_text())["corner"]
        corners = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]),
                          c.get("cap", "nom"), c.get("res", "nom")) for c in rows]
    except OSError as e:
        raise CellError(f"cannot read {path}: {e.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as e:
        raise CellError(f"{path}: no usable [[corner]] tables ({type(e).__name__}: {e})") from None
    if not corners:
        raise CellError(f"{path}: no corners")
    return corners
