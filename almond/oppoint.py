"""The amplifier's operating point and its first stage's noise, for make size.

Three ngspice runs at each corner, on the schematic with the wire loads that
sweeps/schematic.toml simulates: the follower of the offset and noise benches at
rest (benches/budget_op.spice), the first stage's devices each on its own at the
voltages found there (benches/budget_noise.spice), and the noise bench itself
(benches/noise.spice) with its listing of each device's noise. The kit's models
come from the .lib section of the corner's process, with the corner's resistor
and MIM files in place of the nominal ones. Any failed run raises SimError.
"""
import re
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

from almond import spice
from almond.cells import KIT, spice_number
from almond.measure import MeasureError, noise_contributors, read_listing

ROOT = Path(__file__).resolve().parents[1]
OP_DECK = ROOT / "benches" / "budget_op.spice"
NOISE_DECK = ROOT / "benches" / "budget_noise.spice"
BENCH = ROOT / "benches" / "noise.spice"
LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
FREQ = 100e3
OP_PARAMS = ("id", "gm", "gds", "gmbs", "vgs", "vds", "vbs", "cgg", "cdd", "css", "capbd", "capbs")
# the kit's rescap files call the nominal setting typical
RESCAP = {"nom": "typical", "high": "high", "low": "low"}
# multi-finger devices wider than a model bin need ngspice's HSPICE mode, as signoff's runs use
SPICEINIT = "set ngbehavior=hsa\n"


class SimError(Exception):
    pass


@dataclass
class Simulation:
    op: dict        # device name: {parameter: value}, magnitudes as ngspice gives them
    out: float      # follower output, V
    inp: float
    ohms: dict      # (w, l) of a res_high_po: its resistance, Ohm
    lone: dict      # device name: (total, flicker) drain current noise, A/rtHz
    bench: dict     # instance path: noise at the input, nV/rtHz
    bench_nv: float


def kit_section(pdk_root, corner):
    """The kit's .lib section for the corner's process, with its resistor and MIM files."""
    path = Path(pdk_root) / LIB
    try:
        text = path.read_text()
    except OSError as e:
        raise SimError(f"cannot read the kit's model library {path}: {e.strerror}") from None
    m = re.search(rf"^\.lib {corner.process}\n(.*?)^\.endl {corner.process}$", text, re.M | re.S)
    if not m:
        raise SimError(f"{path}: no .lib section {corner.process}")
    if corner.res not in RESCAP or corner.cap not in RESCAP:
        raise SimError(f"corner {corner.name}: res {corner.res!r} or cap {corner.cap!r} is not nom, high or low")
    body = m.group(1)
    swaps = (("parameters_res_nom.", f"parameters_res_{corner.res}."),
             ("parameters_cap_nom.", f"parameters_cap_{corner.cap}."),
             ("res_typical__cap_typical", f"res_{RESCAP[corner.res]}__cap_{RESCAP[corner.cap]}"))
    for old, new in swaps:
        if old not in body:
            raise SimError(f"{path}: section {corner.process} has no {old}")
        body = body.replace(old, new)
    return re.sub(r"^\.include\s+(\S+)", lambda i: f".include {path.parent / i.group(1)}", body, flags=re.M)


def schematic_files(config, cells_dir):
    """The cell files that the schematic configuration simulates, taken from cells_dir."""
    try:
        cells = tomllib.loads(Path(config).read_text())["cell"]
        files = next(c["schematic"] for c in cells if c["name"] == "almond_drive")
    except OSError as e:
        raise SimError(f"cannot read {config}: {e.strerror}") from None
    except (tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError) as e:
        raise SimError(f"{config}: no [[cell]] almond_drive with its schematic ({type(e).__name__})") from None
    paths = [Path(cells_dir) / Path(f).name for f in files]
    missing = [str(p) for p in paths if not p.exists()]
    if missing:
        raise SimError(f"missing cell files {', '.join(missing)}")
    return paths


def top_cell(files):
    """Instance of each block and the wire load on each net, from the file that defines almond_drive."""
    for path in files:
        text = path.read_text()
        m = re.search(r"^\.subckt almond_drive\b.*?^\.ends", text, re.M | re.S | re.I)
        if m:
            break
    else:
        raise SimError("no cell file defines almond_drive")
    instances, loads = {}, {}
    for line in m.group(0).splitlines():
        words = line.split()
        if len(words) > 2 and words[0][0] in "xX":
            instances[words[-1]] = words[0].lower()
        elif len(words) == 4 and words[0][0] in "cC" and words[2] in ("vss", "0"):
            try:
                loads[words[1]] = loads.get(words[1], 0.0) + spice_number(words[3])
            except ValueError as e:
                raise SimError(f"{path}: {words[0]}: {e}") from None
    return instances, loads


def probe(instance, device, name):
    return f"@m.{instance}.{device.name.lower()}.m{KIT}{device.model}[{name}]"


def printed(values, names, tag):
    """The first value that ngspice printed of every name asked for."""
    found = {}
    for k, v in values.items():
        found.setdefault(k.lower(), v[0])
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise SimError(f"{tag}: ngspice printed no {', '.join(missing[:4])}"
                       f"{' and more' if len(missing) > 4 else ''}")
    return {n: found[n.lower()] for n in names}


def run(text, tag, workdir, timeout=300):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    try:
        return spice.run(workdir, text, timeout)
    except spice.SpiceError as e:
        raise SimError(f"{tag}: {e}") from None


def fill(template, fields):
    text = template.read_text()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", v)
    left = re.findall(r"@[A-Z]+@", "\n".join(l for l in text.splitlines() if not l.startswith("*")))
    if left:
        raise SimError(f"{template}: fields {', '.join(sorted(set(left)))} not filled")
    return text


def deck(template_text, header):
    """A deck with the title line first, then the kit, the supply and the cells, as signoff builds them."""
    title, _, rest = template_text.partition("\n")
    return f"{title}\n{header}\n{rest}"


def instance_line(name, nodes, device):
    params = " ".join(f"{k}={v:g}" for k, v in device.params)
    return f"{name} {' '.join(nodes)} {KIT}{device.model} {params}"


def simulate(corner, pdk_root, files, devices, alone, resistors, workdir):
    """Operating point, lone-device noise and the noise bench at one corner.

    devices maps a cell's name to the kit MOS devices to probe in it, alone names
    those of them to simulate on their own, and resistors lists the (w, l) of the
    res_high_po sizes to read.
    """
    tag = f"budget runs at {corner.name}"
    instances, _ = top_cell(files)
    kit = kit_section(pdk_root, corner)
    cells = "\n".join(f".include {p.resolve()}" for p in files)
    header = f"{kit}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n"

    # amplifier at rest
    probes, found = [], {}
    for cell, devs in devices.items():
        if cell not in instances:
            raise SimError(f"almond_drive has no instance of {cell}")
        for d in devs:
            found[d.name] = [f"{probe('xdut.' + instances[cell], d, p)}" for p in OP_PARAMS]
            probes.append("print " + " ".join(found[d.name]))
    lines, currents = [], []
    for k, (w, l) in enumerate(resistors):
        lines += [f"vr{k} r{k} 0 1", f"xr{k} r{k} 0 0 {KIT}res_high_po w={w:g} l={l:g}"]
        currents.append(f"i(vr{k})")
    probes.append("print " + " ".join(currents))
    text = deck(fill(OP_DECK, {"RESISTORS": "\n".join(lines), "PRINTS": "\n".join(probes)}),
                header + cells)
    figures = run(text, f"{tag}, operating point", workdir / "op")
    names = [n for v in found.values() for n in v] + currents + ["v(out)", "v(inp)"]
    values = printed(figures, names, f"{tag}, operating point")
    op = {d: {p: values[n] for p, n in zip(OP_PARAMS, probes_d)} for d, probes_d in found.items()}
    ohms = {}
    for size, c in zip(resistors, currents):
        if not values[c] < 0:
            raise SimError(f"{tag}: res_high_po {size[0]:g} x {size[1]:g} um carries {values[c]:g} A at 1 V")
        ohms[size] = -1 / values[c]

    # each device alone at those voltages; ngspice gives a PMOS's voltages as magnitudes
    lone_devices = [d for devs in devices.values() for d in devs if d.name in alone]
    lines, prints, noise = [], [], []
    for d in lone_devices:
        n, v = d.name.lower(), op[d.name]
        sign = -1 if d.model.startswith("p") else 1
        lines += [f"vd_{n} d_{n} 0 {sign * v['vds']:.7g}",
                  f"vg_{n} g_{n} 0 {sign * v['vgs']:.7g} ac 1",
                  f"vb_{n} b_{n} 0 {sign * v['vbs']:.7g}",
                  instance_line(n, (f"d_{n}", f"g_{n}", "0", f"b_{n}"), d),
                  f"h_{n} o_{n} 0 vd_{n} 1", ""]
        prints.append(f"print @m.{n}.m{KIT}{d.model}[id]")
        noise += [f"noise v(o_{n}) vg_{n} lin 1 {FREQ:g} {FREQ:g} 1",
                  f"let {n}_total = onoise_spectrum",
                  f"let {n}_flicker = onoise.m.{n}.m{KIT}{d.model}.1overf",
                  f"print {n}_total {n}_flicker"]
    text = deck(fill(NOISE_DECK, {"DEVICES": "\n".join(lines), "PRINTS": "\n".join(prints),
                                  "NOISE": "\n".join(noise)}), header)
    figures = run(text, f"{tag}, devices alone", workdir / "lone")
    lone = {}
    for d in lone_devices:
        n = d.name.lower()
        idn = f"@m.{n}.m{KIT}{d.model}[id]"
        got = printed(figures, [idn, f"{n}_total", f"{n}_flicker"], f"{tag}, devices alone")
        # a lone device away from its current is not at the amplifier's operating point
        if abs(abs(got[idn]) / op[d.name]["id"] - 1) > 0.01:
            raise SimError(f"{tag}: {d.name} alone carries {1e6 * abs(got[idn]):.2f} uA, "
                           f"{1e6 * op[d.name]['id']:.2f} uA in the amplifier")
        lone[d.name] = (got[f"{n}_total"], got[f"{n}_flicker"])

    # the noise bench as it stands, on the same header and cells
    text = deck(BENCH.read_text(), header + cells)
    figures = run(text, f"{tag}, noise bench", workdir / "bench")
    bench_nv = printed(figures, ["noise_nv"], f"{tag}, noise bench")["noise_nv"]
    try:
        ranked, _ = noise_contributors(read_listing(workdir / "bench" / "noise.data"))
    except (MeasureError, OSError) as e:
        raise SimError(f"{tag}, noise bench's listing: {e}") from None
    return Simulation(op, values["v(out)"], values["v(inp)"], ohms, lone, dict(ranked), bench_nv)


def run_corner(corner, pdk_root, files, devices, alone, resistors, keep=None):
    """simulate() in a temporary folder, or in keep/CORNER when given."""
    if keep:
        return simulate(corner, pdk_root, files, devices, alone, resistors, Path(keep) / corner.name)
    with tempfile.TemporaryDirectory(prefix="budget_") as tmp:
        return simulate(corner, pdk_root, files, devices, alone, resistors, Path(tmp))
