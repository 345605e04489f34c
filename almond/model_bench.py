"""The model bench: fit the behavioural model to the transistors at one corner, then compare.

    python3 -m almond.model_bench

signoff runs it as a command bench at each corner, from the project's root,
with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CAP
set. Those files hold almond_drive and almond_gain. It simulates almond_drive
in the standard network of benches/standard.spice:

- an operating point and the loaded open-loop response, for the gain, the poles
  and the phase at unity gain;
- the input admittance at 1 MHz with the loop opened by an inductor, for the
  input capacitances;
- a DC sweep of the closed loop over the whole output range, for the output
  stage's static transfer and the output limits;
- a 0.5 V step up and down, for the slew limits, the knee, the tail node's
  capacitance and the settling time;
- the thd bench;
- the first run of the wake bench, pd falling with the reference on, for the
  wake-up time constant and the leakage with pd high.

It fits the parameters of model/almond_drive.va (compiled into
build/model/almond_drive.osdi by make model), runs the model in the same step,
openloop and thd decks, and prints the figures as "name = number". The fitted
parameters also go to fit.json in SIGNOFF_DIR. The records that the datasheet
plots stay beside it: tr_openloop/ac.data (the transistors' open-loop
response), tr_step/step.data and model_step/step.data. Any failure exits with
status 1 and a message.

Last, it reads the gain-16 bandwidth of almond_pga as benches/pga_loop.spice
does, on the transistors and on the wrapper model/almond_pga_model.spice, and
prints their difference as model_pga_bw_error_pct. The wrapper holds the fitted
core, and the ladder and switches from a DC and an AC simulation of almond_gain
alone at the PGA bench's operating point. Those parts go to fit.json as
pga_parts. The three runs take seconds, so they run at every corner, though
the model_pga_bw row holds at tt alone.
"""
import json
import os
import shutil
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from almond import measure, spice
from almond.model_fit import (FitError, bounded_step, fit_miller, fit_small_signal, fit_stage, joint_step, load,
                              secant, slew_error, unity)
from almond.size import SizeError, mim

ROOT = Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "almond_drive.osdi"
STANDARD = ROOT / "benches" / "standard.spice"
NETWORK = ROOT / "benches" / "network.spice"
THD = ROOT / "benches" / "thd.spice"
PGA_TOP = ROOT / "cells" / "almond_pga.spice"
PGA_MODEL = ROOT / "model" / "almond_pga_model.spice"
RL, CL, RSRC = 20e3, 5e-12, 1e3
# The first stage's knee: n = 2.5 is about tanh, n = 2 the softest knee that
# stays smooth at vd = 0, and beyond 32 the limit is as sharp as a clip.
# At a given edge time a sharper knee lowers the falling edge's steepest slope,
# by about 0.15 in log slew per unit of log n at tt, and each pF on the tail
# node raises the rising edge's by about 0.17. Those start the joint fit, which
# stops within 1 % and steps at most 1 pF and 0.25 in log n at a time.
KNEE_START, KNEE_BOUNDS, KNEE_SLOPE = 2.5, (2.0, 32.0), -0.15
TAIL_BOUNDS_PF, TAIL_SLOPE = (0.0, 10.0), 0.17
SLOPE_TOL, SLOPE_STEPS = 0.01, (1.0, 0.25)
# The model's wake-up time is about 0.74 tau_wake at tt: ln 2 for the state to
# reach its threshold, then the loop's own settling. The fit steps on log time
# against log tau_wake and stops within 1 %.
WAKE_PER_TAU, WAKE_BOUNDS, WAKE_SLOPES, WAKE_TOL = 0.74, (np.log(10e-9), np.log(100e-6)), (0.3, 3.0), 0.01
# as benches/wake.spice
WAKE_EDGE, WAKE_BAND, WAKE_STILL, WAKE_END = 2e-6, 0.5e-3, 0.1e-3, 14e-6
# The step is the step bench's, with each level held 4 us, so that an amplifier
# ten times slower than this one still settles inside its half of the record.
STEP = """
.param vstep = {0.5*21/20}
vdd vdd 0 {vdd}
vsrc src 0 pulse({vin_dc + vstep/2} {vin_dc - vstep/2} 0.2u 5n 5n 3.995u 8u)
.control
save src out
tran 1n 8.2u 0 1n
set wr_singlescale
set wr_vecnames
wrdata step.data v(src) v(out)
.endc
.end
"""
OPENLOOP = """
vdd vdd 0 {vdd}
vsrc src 0 dc {vin_dc} ac 1
.control
save out inp inn a src xdut.gp xdut.gn vdd#branch
op
let vg = (v(xdut.gp) + v(xdut.gn))/2
let isup = -i(vdd)
let vinn = v(inn)
let vout = v(out)
let ifb = (v(a) - v(src))/1e3
print vg isup vinn vout ifb
ac dec 40 1 1e9
let h = v(out)/(v(inp) - v(inn))
let hcl = v(out)/v(src)
set wr_singlescale
set wr_vecnames
wrdata ac.data h
wrdata cl.data hcl
.endc
.end
"""
OPENLOOP_MODEL = OPENLOOP.replace(" xdut.gp xdut.gn", "").replace(
    "let vg = (v(xdut.gp) + v(xdut.gn))/2\n", "").replace("print vg isup", "print isup")
# The sweep takes out past both rails, as a ramp of 200 us that is slow enough
# to be static (DC sweeps of the extracted netlist fall back on gmin stepping at
# every point). The current into the network is out/20k plus the current
# through the 1 kOhm, which the feedback resistor carries.
SWEEP = """
vdd vdd 0 {vdd}
vsrc src 0 pwl(0 %(lo).6g 10u %(lo).6g 210u %(hi).6g)
.control
save out xdut.gp xdut.gn a src
tran 0.2u 210u 0 0.2u
let vg = (v(xdut.gp) + v(xdut.gn))/2
let iout = v(out)/%(rl)g + (v(a) - v(src))/%(rsrc)g
set wr_singlescale
set wr_vecnames
wrdata dc.data v(out) vg iout
.endc
.end
"""
# The output stage with out held at its quiescent level vq. The current-controlled
# source closes a slow loop from the held output's current to inn, so that the
# ramp of vset sweeps that current from 1 mA out to 1 mA in, smoothly, where a
# sweep of inn alone would cross the whole gate range in a few microvolts.
STAGE = """
vdd vdd 0 {vdd}
iref vdd ibias 10u
vinp inp 0 0.6
vset set 0 pwl(0 0.5 10u 0.5 210u 0.7)
hloop inn set vhold 100
vhold out 0 %(vq).6g
xdut vdd 0 ibias inp inn out 0 almond_drive
.control
save xdut.gp xdut.gn vhold#branch
tran 0.2u 210u 0 0.2u
let vg = (v(xdut.gp) + v(xdut.gn))/2
let iout = i(vhold)
set wr_singlescale
set wr_vecnames
wrdata stage.data vg iout
.endc
.end
"""
# The open-loop gain at 100 kHz with out at 25 levels from rail to rail, for the
# Miller capacitance's rise near the rails.
MILLER = """
vdd vdd 0 {vdd}
vsrc src 0 dc {vin_dc} ac 1
.control
save out inp inn
foreach level %(levels)s
alter vsrc dc = $level
op
let vo = v(out)
print vo
ac lin 1 1e5 1e5
let gain = abs(v(out)/(v(inp) - v(inn)))
print gain
end
.endc
.end
"""
# The first run of benches/wake.spice: the standard network at rest, the reference
# on its own supply so that vdd's current is the core's alone, and pd falling at
# 2 us with a 5 ns edge. The network comes from wake_network().
WAKE = """
vdd vdd 0 {vdd}
vsrc src 0 {vin_dc}
.control
save out vdd#branch
tran 10n 14u 0 10n
set wr_singlescale
set wr_vecnames
wrdata wake.data v(out) vdd#branch
.endc
.end
"""
WAKE_SOURCES = """
vref vref 0 {vdd}
iref vref ibias 10u
vpd pd 0 pwl(0 {vdd} 2u {vdd} 2.005u 0)
xdut vdd 0 ibias inp inn out pd almond_drive
"""
# The inductor holds the DC point of the closed loop and opens the loop above a
# few hertz; the 1 uF capacitor then drives inn from vdrv. A larger one leaves
# too small a voltage across it for the solver to resolve the current.
ADMITTANCE = """
vdd vdd 0 {vdd}
vsrc src 0 dc {vin_dc}
lbreak inn inn_dut 1e3
cdrive inn_dut drv 1u
vdrv drv 0 dc 0 ac 1
.control
save inn_dut inp vdrv#branch vinp#branch
ac lin 1 1e6 1e6
let yn = -i(vdrv)/v(inn_dut)
let ypn = -i(vinp)/v(inn_dut)
print imag(yn) imag(ypn)
alter vdrv acmag = 0
alter vinp acmag = 1
ac lin 1 1e6 1e6
let yp = -i(vinp)/v(inp)
print imag(yp)
.endc
.end
"""

# almond_pga at gain 16 (code 101) as benches/pga_loop.spice reads its bandwidth:
# vbot puts out at mid-supply with inp at 0.5 V, inp is driven through 1 kOhm and
# out loaded as in the standard network.
PGA_UNITS = 16
PGA = """
.param vb = {(0.5*16 - vdd/2)/15}
vdd vdd 0 {vdd}
iref vdd ibias 10u
xdut vdd 0 ibias inp inn out 0 m2 m1 m0 vbot %(cell)s
vinn inn 0 0.6
vsrc src 0 dc 0.5 ac 1
rsrc src inp 1k
vvbot vbot 0 {vb}
vm2 m2 0 {vdd}
vm1 m1 0 0
vm0 m0 0 {vdd}
cload out 0 5p
rload out 0 20k
.control
save out src vbot
op
let vout = v(out)
let vbot = v(vbot)
print vout vbot
ac dec 40 1k 100meg
let hcl = v(out)/v(src)
set wr_singlescale
set wr_vecnames
wrdata cl.data hcl
.endc
.end
"""
# almond_gain alone at gain 16 with out and vbot held at the PGA bench's levels.
# The ladder's current gives the units and the current switch, and 1 uA into
# ninn the tap switch. With out and vbot driven alike, the current at 1 MHz is
# that of the block's capacitance to the grounds, and each kind of ladder
# element, driven alone at both ends, gives the poly's share of it. The drops
# across the switches are a fraction of a millivolt, hence the tight tolerances.
GAIN_BLOCK = """
.options reltol=1e-6 vntol=1e-10 abstol=1e-15
vdd vdd 0 {vdd}
vout out 0 dc %(vout).9g ac 1
vvbot vbot 0 dc %(vbot).9g ac 1
itap 0 ninn dc 0
vinn inn 0 0.6
vm2 m2 0 {vdd}
vm1 m1 0 0
vm0 m0 0 {vdd}
xgain vdd 0 0 m2 m1 m0 out vbot inn ninn almond_gain
%(elements)s
.control
save out vbot ninn xgain.t1 xgain.foot vout#branch vvbot#branch %(saves)s
op
let iladder = i(vvbot)
let vladder = v(out) - v(vbot)
let vsw = v(xgain.foot) - v(vbot)
print iladder vladder vsw
ac lin 1 1e6 1e6
let cladder = imag(-i(vout) - i(vvbot))/(2*pi*1e6)
print cladder
%(prints)s
alter itap dc = 1u
op
let vtap = v(ninn) - v(xgain.t1)
print vtap
.endc
.end
"""


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff runs this bench")
    return value


def spiceinit(folder):
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=12\n")


def run(folder, name, text, every=False):
    """One ngspice run in its own folder; the folder and the last value printed of each name, or every value."""
    d = folder / name
    d.mkdir(parents=True, exist_ok=True)
    spiceinit(d)
    try:
        values = spice.run(d, text)
    except spice.SpiceError as e:
        raise BenchError(f"{name}: {e}") from None
    return d, values if every else {k: v[-1] for k, v in values.items()}


def wrdata(path, ncols):
    try:
        return measure.read_wrdata(path, ncols)
    except measure.MeasureError as e:
        raise BenchError(str(e)) from None
    except OSError as e:
        raise BenchError(f"cannot read {path}: {e.strerror}") from None


def complex_wrdata(path):
    """freq and one complex vector from wrdata with wr_singlescale."""
    with open(path) as f:
        lines = [line.split() for line in f.read().splitlines()[1:] if line.strip()]
    try:
        data = np.array(lines, dtype=float)
    except ValueError:
        raise BenchError(f"{path}: unreadable rows") from None
    if data.ndim != 2 or data.shape[1] != 3 or len(data) < 10:
        raise BenchError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def need(values, names, what):
    missing = [n for n in names if n not in values]
    if missing:
        raise BenchError(f"{what}: ngspice printed no {', '.join(missing)}")
    return [values[n] for n in names]


DUT = "xdut vdd 0 ibias inp inn out 0 almond_drive"


def network(inn="inn"):
    """The standard network, with the cell's inverting input on the node given."""
    text = STANDARD.read_text()
    if text.count(DUT) != 1:
        raise BenchError(f"{STANDARD}: no line '{DUT}'")
    include = f".include {NETWORK.name}\n"
    if text.count(include) != 1:
        raise BenchError(f"{STANDARD}: no line '{include.strip()}'")
    text = text.replace(include, NETWORK.read_text())
    return text.replace(DUT, DUT.replace(" inn ", f" {inn} "))


def wake_network():
    """The standard network of the wake bench, with the reference on its own supply and pd driven."""
    return NETWORK.read_text() + WAKE_SOURCES


def transistor_deck(header, netlist, body, inn="inn", circuit=None):
    circuit = network(inn) if circuit is None else circuit
    return f"* almond-drive model bench, transistors\n.include {header}\n.include {netlist}\n{circuit}\n{body}"


def model_card(p):
    words = " ".join(f"{k}={v:.10g}" for k, v in p.items())
    return (".subckt almond_drive vdd vss ibias inp inn out pd\n"
            "nmodel vdd vss ibias inp inn out pd almond_fit\n.ends\n"
            f".model almond_fit almond_drive {words}\n")


def model_deck(header, params, body, circuit=None):
    control = f".control\npre_osdi {OSDI}\n.endc\n"
    circuit = network() if circuit is None else circuit
    return f"* almond-drive model bench, model\n{control}.include {header}\n{model_card(params)}{circuit}\n{body}"


def stage_deck(header, netlist, vq):
    return f"* almond-drive model bench, output stage\n.include {header}\n.include {netlist}\n{STAGE % {'vq': vq}}"


def thd_body():
    return THD.read_text().replace(".include standard.spice\n", "")


def cell_lines(netlist, top):
    """The lines of subcircuit top in the netlist and of every subcircuit under it."""
    blocks, name = {}, None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1]
            blocks[name] = []
        elif words and words[0].lower() == ".ends":
            name = None
        elif name is not None:
            blocks[name].append(line)
    if top not in blocks:
        raise BenchError(f"{netlist}: no subcircuit {top}")
    seen, todo = [], [top]
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.append(name)
        for line in blocks[name]:
            words = [w for w in line.split() if "=" not in w]
            if len(words) > 1 and words[0][0] in "xX" and words[-1] in blocks:
                todo.append(words[-1])
    return [line for name in seen for line in blocks[name]]


def mim_units(netlist, cap, cell):
    """Plates and capacitance of every MIM unit in cell, from the kit's area capacitance."""
    if not os.environ.get("PDK_ROOT"):
        raise BenchError("PDK_ROOT is not set, so the MIM capacitance cannot be read")
    try:
        ca, dw = mim(os.environ["PDK_ROOT"], {"high": "high", "low": "low"}.get(cap, "nom"))
    except SizeError as e:
        raise BenchError(str(e)) from None
    units = []
    for line in cell_lines(netlist, cell):
        words = line.split()
        if len(words) > 3 and words[0][0] in "xX" and "sky130_fd_pr__cap_mim_m3_1" in words:
            par = dict(w.split("=", 1) for w in words if "=" in w)
            try:
                c = ca * (float(par["w"]) + dw) * (float(par["l"]) + dw) * float(par.get("m", 1))
            except (KeyError, ValueError):
                raise BenchError(f"{netlist}: MIM line without w and l: {line.strip()}") from None
            units.append((words[1], words[2], c))
    return units


def mim_cc(netlist, cap):
    """Miller capacitance: every MIM unit of almond_drive with a plate on out."""
    total = sum(c for a, b, c in mim_units(netlist, cap, "almond_drive") if "out" in (a, b))
    if total <= 0:
        raise BenchError(f"{netlist}: no MIM capacitor of almond_drive has a plate on out")
    return total


def mim_cf(netlist, cap):
    """The PGA's XCF: every MIM unit of almond_gain from out to ninn."""
    total = sum(c for a, b, c in mim_units(netlist, cap, "almond_gain") if {a, b} == {"out", "ninn"})
    if total <= 0:
        raise BenchError(f"{netlist}: no MIM capacitor of almond_gain joins out and ninn")
    return total


def step_figures(folder):
    t, src, out = wrdata(folder / "step.data", 3).T
    try:
        return measure.step(t, src, out)
    except measure.MeasureError as e:
        raise BenchError(f"{folder.name}: {e}") from None


def thd_figure(folder):
    t, out = wrdata(folder / "thd.data", 2).T
    try:
        return measure.thd(t, out, 10e3)["thd_dbc"]
    except measure.MeasureError as e:
        raise BenchError(f"{folder.name}: {e}") from None


def wake_figures(t, out, ivdd):
    """Wake-up time in us and the supply current with pd high in uA, from the wake run's record.

    As benches/wake.spice, the time runs from pd's edge to the last moment out
    lies more than 0.5 mV from its value at the end of the record, and out
    must have moved less than 0.1 mV over the last 2 us. The current is vdd's
    mean over the microsecond before the edge.
    """
    if t.size < 10 or t[0] > WAKE_EDGE / 2 or t[-1] < WAKE_END * (1 - 1e-9):
        raise BenchError(f"wake: the record runs from {t[0]:.3g} s to {t[-1]:.3g} s, "
                         f"not from 0 to {WAKE_END:.3g} s")
    final = out[-1]
    moved = abs(final - np.interp(t[-1] - 2e-6, t, out))
    if moved >= WAKE_STILL:
        raise BenchError(f"wake: out still moves by {1e3 * moved:.3g} mV over the last 2 us")
    outside = np.abs(out - final) - WAKE_BAND
    late = np.flatnonzero((outside > 0) & (t > WAKE_EDGE))
    if not late.size:
        raise BenchError("wake: out never leaves its final band after the edge")
    k = late[-1]
    settled = t[k] + (t[k + 1] - t[k]) * outside[k] / (outside[k] - outside[k + 1])
    off = (t >= WAKE_EDGE / 2) & (t <= WAKE_EDGE)
    if off.sum() < 2:
        raise BenchError("wake: no points in the microsecond before the edge")
    i_off = -trapezoid(ivdd[off], t[off]) / (t[off][-1] - t[off][0])
    return 1e6 * (settled - WAKE_EDGE), 1e6 * i_off


def wake_run(folder, name, text):
    d, _ = run(folder, name, text)
    t, out, ivdd = wrdata(d / "wake.data", 3).T
    return d, wake_figures(t, out, ivdd)


def miller_levels(folder, name, text, n):
    """Output level and open-loop gain at 100 kHz at each of the n levels of a MILLER deck."""
    _, values = run(folder, name, text, every=True)
    vo, gain = values.get("vo", []), values.get("gain", [])
    if len(vo) != n or len(gain) != n or min(gain, default=0.0) <= 0:
        raise BenchError(f"{name}: {len(vo)} levels and {len(gain)} positive gains for {n} points")
    return np.array(vo), np.array(gain)


def fit(folder, header, netlist, vdd, cap):
    """Parameters of the model from the transistors, and the transistors' own figures."""
    tr = {}
    d, op = run(folder, "tr_openloop", transistor_deck(header, netlist, OPENLOOP))
    vg0, isup, vinn, vout0, ifb = need(op, ["vg", "isup", "vinn", "vout", "ifb"], "operating point")
    f, h = complex_wrdata(d / "ac.data")
    tr["gain_db"] = 20 * np.log10(abs(h[0]))
    tr["ugb_mhz"] = unity(f, h)[0] / 1e6

    vin_dc = 0.6 - (vdd / 2 - 0.6) * 21 / 20
    span = (vdd / 2 + 0.1) * 21 / 20
    d, _ = run(folder, "tr_sweep", transistor_deck(header, netlist, SWEEP % {
        "lo": vin_dc - span, "hi": vin_dc + span, "rl": RL, "rsrc": RSRC}))
    t, out, vg, iout = wrdata(d / "dc.data", 4).T
    ramp = t >= 10e-6
    out, vg, iout = out[ramp], vg[ramp], iout[ramp]
    vout_lo, vout_hi = float(out.min()), float(out.max())
    if vout_hi - vout_lo < 0.5 * vdd:
        raise BenchError(f"static transfer: out spans only {vout_lo:.3f} V to {vout_hi:.3f} V")
    d, _ = run(folder, "tr_stage", stage_deck(header, netlist, vout0))
    t, svg, si = wrdata(d / "stage.data", 3).T
    ramp = t >= 10e-6
    try:
        vscale, coef, qscale, qcoef, fitted = fit_stage((out, vg, iout), (svg[ramp], si[ramp]), vg0, vout0)
    except FitError as e:
        raise BenchError(str(e)) from None
    slope = np.polynomial.polynomial.polyder
    g2 = np.polynomial.polynomial.polyval(0.0, slope(coef)) / vscale
    gq = np.polynomial.polynomial.polyval(0.0, slope(qcoef)) / qscale
    rf = (vout0 - vinn) / ifb
    if not 5e3 < rf < 80e3:
        raise BenchError(f"feedback resistor reads {rf:.4g} Ohm from the sweep, not near 20 kOhm")

    cc = mim_cc(netlist, cap)
    try:
        ss = fit_small_signal(f, h, cc, g2, load(RL, CL, rf), gq)
    except FitError as e:
        raise BenchError(str(e)) from None

    targets = np.linspace(vout_lo + 0.08, vout_hi - 0.08, 25)
    levels = " ".join(f"{vin_dc - (v - vdd / 2) * 21 / 20:.6g}" for v in targets)
    vo, gain = miller_levels(folder, "tr_miller", transistor_deck(header, netlist, MILLER % {"levels": levels}),
                             len(targets))
    _, y = run(folder, "tr_admittance", transistor_deck(header, netlist, ADMITTANCE, inn="inn_dut"))
    w = 2 * np.pi * 1e6
    iyn, iypn, iyp = need(y, ["imag(yn)", "imag(ypn)", "imag(yp)"], "input admittance")
    cin_d = max(-iypn / w, 0.0)
    cin_n = max(iyn / w - cin_d, 0.0)
    cin_p = max(iyp / w - cin_d, 0.0)

    d, _ = run(folder, "tr_step", transistor_deck(header, netlist, STEP))
    tr.update(step_figures(d))
    d, _ = run(folder, "tr_thd", transistor_deck(header, netlist, thd_body()))
    tr["thd_dbc"] = thd_figure(d)
    _, (tr["wake_us"], pd_ua) = wake_run(folder, "tr_wake", transistor_deck(header, netlist, WAKE,
                                                                          circuit=wake_network()))
    # A pA or so either side of zero is the solver's tolerance.
    if pd_ua < -1e-6:
        raise BenchError(f"tr_wake: vdd takes back {-pd_ua:.3g} uA with pd high")

    params = {
        "cin_p": cin_p, "cin_n": cin_n, "cin_d": cin_d,
        "gm1": ss.gm1, "i_rise": tr["slew_rise_v_us"] * 1e6 * cc, "i_fall": tr["slew_fall_v_us"] * 1e6 * cc,
        "n": KNEE_START, "c_tail": 0.0,
        "fp2": ss.fp2, "fd": ss.fd, "fz": ss.fz, "r1": ss.r1, "c1": ss.c1, "vg0": vg0, "cc": cc, "vscale": vscale,
        **{f"p{k}": float(c) for k, c in enumerate(coef)},
        "vq": vout0, "qscale": qscale, **{f"q{k}": float(c) for k, c in enumerate(qcoef)},
        "mh0": -50.0, "ml0": -50.0,
        "vout_lo": vout_lo, "vout_hi": vout_hi,
        "iq": max(isup - 10e-6 - float(coef[0] + qcoef[0]), 0.0),
        "tau_wake": tr["wake_us"] * 1e-6 / WAKE_PER_TAU, "i_off": max(pd_ua * 1e-6, 0.0),
    }
    # The output stage's polynomial already lowers the gain near each rail, so
    # the rise takes only what the model without it leaves out.
    vm, gm = miller_levels(folder, "model_miller", model_deck(header, params, MILLER % {"levels": levels}),
                           len(targets))
    order = np.argsort(vm)
    vm, gm = vm[order], gm[order]
    own = np.interp(vo, vm, gm) / np.interp(vout0, vm, gm)
    try:
        mh, ml, yrange = fit_miller(vo, np.asarray(gain) / own, vout0)
    except FitError as e:
        raise BenchError(str(e)) from None
    params.update({f"mh{k}": c for k, c in enumerate(mh)})
    params.update({f"ml{k}": c for k, c in enumerate(ml)})
    params.update({"ymin": yrange[0], "ymax": yrange[1]})
    return params, tr, {"feedback_ohm": rf, "polynomial_from_v": fitted[0], "polynomial_to_v": fitted[1]}


def minus_3db(f, h, what):
    """First frequency where |h| lies 3 dB below its value at the sweep's start, between points in log f."""
    db = 20 * np.log10(np.abs(h) / abs(h[0]))
    below = np.flatnonzero(db < -3)
    if not below.size or below[0] == 0:
        raise BenchError(f"{what}: the closed loop does not fall 3 dB inside the sweep")
    k = below[0]
    return float(np.exp(np.interp(-3, [db[k], db[k - 1]], [np.log(f[k]), np.log(f[k - 1])])))


def closed_loop_phase(folder, f3=None):
    """Frequency where the closed loop's gain is 3 dB down, and its phase there in degrees."""
    f, hcl = complex_wrdata(folder / "cl.data")
    if f3 is None:
        f3 = minus_3db(f, hcl, folder.name)
    phase = np.degrees(np.unwrap(np.angle(hcl)))
    return f3, float(np.interp(np.log(f3), np.log(f), phase))


def tune_input(folder, header, params, rounds=6):
    """Scale the capacitance at inn until the model's closed loop has the transistors' phase at its -3 dB point.

    The admittance deck opens the loop, so any capacitance from inn to out is
    multiplied by the open-loop gain there. The closed loop of the standard
    network sees it as it is, so the capacitance at inn is set from there.
    A loop that lags even with none there, as the schematic's can, holds it at
    zero. Returns the phase left over, the model's less the transistors', in
    degrees.
    """
    f3, want = closed_loop_phase(folder / "tr_openloop")
    tried = []
    for k in range(rounds):
        d, _ = run(folder, f"model_loop_{k}", model_deck(header, params, OPENLOOP_MODEL))
        got = closed_loop_phase(d, f3)[1]
        tried.append((params["cin_n"], got))
        if abs(got - want) < 0.2:
            return got - want
        if len(tried) > 1 and tried[-1][1] != tried[-2][1]:
            (c0, p0), (c1, p1) = tried[-2:]
            step = (want - p1) * (c1 - c0) / (p1 - p0)
        else:
            step = 0.2 * (params["cin_n"] + params["cin_d"]) * np.sign(got - want)
        if params["cin_n"] == 0 and step < 0:
            return got - want
        params["cin_n"] = float(max(params["cin_n"] + step, 0.0))
    raise BenchError(f"the model's closed-loop phase at {f3 / 1e6:.3g} MHz did not reach the transistors' "
                     f"{want:.2f} deg in {rounds} steps; see {folder}")


def transitions(folder):
    """10 % to 90 % time in ns of the output's rising and falling edges in step.data."""
    t, src, out = wrdata(folder / "step.data", 3).T
    mid = (src.min() + src.max()) / 2
    above = src > mid
    edges = np.flatnonzero(above[1:] != above[:-1])
    if edges.size < 2:
        raise BenchError(f"{folder.name}: the step has {edges.size} input edges, not two")
    found = {}
    bounds = list(edges) + [len(t) - 1]
    for k, end in zip(edges, bounds[1:]):
        a, b = k, end
        start, final = out[a], out[b]
        y = (out[a:b + 1] - start) / (final - start)
        reach = np.maximum.accumulate(y)
        t10, t90 = (np.interp(level, reach, t[a:b + 1]) for level in (0.1, 0.9))
        found["rise" if final > start else "fall"] = 1e9 * (t90 - t10)
    if set(found) != {"rise", "fall"}:
        raise BenchError(f"{folder.name}: the output does not both rise and fall")
    return found


def tune_slew(folder, header, params, tr, tag="", rounds=8):
    """Set each side's current limit so that the model's step edges take as long as the transistors'.

    Each edge's 10 % to 90 % time carries the slewing of the whole edge, where
    the fastest slope of the step bench sees only part of it. The time does not
    scale in proportion to the limit, since the step is only partly slewed, so
    each side takes secant steps on log time against log current, from the
    first guess of slew times cc. Returns the last run's folder and its figures.
    """
    want = transitions(folder / "tr_step")
    tried = {"rise": [], "fall": []}
    for k in range(rounds):
        d, _ = run(folder, f"model_step_{tag}{k}", model_deck(header, params, STEP))
        got = transitions(d)
        done = True
        for side in ("rise", "fall"):
            key = f"i_{side}"
            tried[side].append((np.log(params[key]), np.log(got[side])))
            if abs(np.log(want[side]) - tried[side][-1][1]) > 0.005:
                done = False
                params[key] = float(np.exp(secant(tried[side], np.log(want[side]), -1.0, (-2.0, -0.1))))
        if done:
            return d, step_figures(d)
    raise BenchError(f"the model's step edges did not reach the transistors' 10 % to 90 % times of "
                     f"{want['rise']:.4g} and {want['fall']:.4g} ns in {rounds} steps; see {folder}")


def tune_slopes(folder, header, params, tr, rounds=12):
    """Fit the knee and the tail node's capacitance so that the model's steepest slopes are the transistors'.

    Each round sets the current limits for the edge times, then takes one joint
    step on c_tail and log n against the log slews of both edges, while either
    misses by more than SLOPE_TOL. The knee acts mostly on the falling edge and
    c_tail on the rising one, but c_tail moves the falling edge almost as much
    as the knee does, so the two are solved together (joint_step). A parameter
    that its bound stops keeps that bound and its miss, which slew_error_pct
    then shows. At most rounds times tune_slew's runs. Returns the figures of
    the last step run, kept as model_step, and how each fit ended: "fitted" or
    "held at ...".
    """
    keys = ("c_tail", "n")
    to_x = (lambda c: c * 1e12, np.log)
    from_x = (lambda x: x * 1e-12, np.exp)
    jac0 = [[TAIL_SLOPE, 0.0], [0.0, KNEE_SLOPE]]
    bounds = ([TAIL_BOUNDS_PF[0], np.log(KNEE_BOUNDS[0])], [TAIL_BOUNDS_PF[1], np.log(KNEE_BOUNDS[1])])
    want = [np.log(tr["slew_rise_v_us"]), np.log(tr["slew_fall_v_us"])]
    tried = []
    for j in range(rounds):
        d, model = tune_slew(folder, header, params, tr, tag=f"{j}_")
        x = [f(params[k]) for f, k in zip(to_x, keys)]
        tried.append((x, [np.log(model["slew_rise_v_us"]), np.log(model["slew_fall_v_us"])]))
        try:
            nxt = joint_step(jac0, tried, want, bounds, [SLOPE_TOL, SLOPE_TOL], SLOPE_STEPS)
        except FitError as e:
            raise BenchError(f"c_tail and n: {e}") from None
        if nxt is None:
            final = folder / "model_step"
            if final.exists():
                shutil.rmtree(final)
            d.rename(final)
            ended = {}
            for k, miss in zip(keys, np.subtract(want, tried[-1][1])):
                ended[k] = "fitted" if abs(miss) <= SLOPE_TOL else f"held at {k} = {params[k]:.3g}"
            return model, ended
        for f, k, v in zip(from_x, keys, nxt):
            params[k] = float(f(v))
    raise BenchError(f"the model's steepest slopes did not reach the transistors' "
                     f"{tr['slew_rise_v_us']:.4g} and {tr['slew_fall_v_us']:.4g} V/us in {rounds} rounds; "
                     f"see {folder}")


def tune_wake(folder, header, params, want, rounds=8):
    """Fit tau_wake so that the model's wake-up time is the transistors' want, in us.

    Secant steps on log time against log tau_wake, from the first guess that
    fit() sets, until the time is within WAKE_TOL in log or tau_wake is held at
    a bound, which model_wake_error_pct then shows. Returns the model's wake-up
    time in us, from the last run, kept as model_wake, and how the fit ended.
    """
    tried = []
    for k in range(rounds):
        d, (got, _) = wake_run(folder, f"model_wake_{k}", model_deck(header, params, WAKE, circuit=wake_network()))
        tried.append((np.log(params["tau_wake"]), np.log(got)))
        try:
            x = bounded_step(tried, np.log(want), WAKE_BOUNDS, WAKE_TOL, 1.0, WAKE_SLOPES)
        except FitError as e:
            raise BenchError(f"tau_wake: {e}") from None
        if x is None:
            final = folder / "model_wake"
            if final.exists():
                shutil.rmtree(final)
            d.rename(final)
            fitted = abs(tried[-1][1] - np.log(want)) <= WAKE_TOL
            return got, "fitted" if fitted else f"held at tau_wake = {params['tau_wake']:.3g}"
        params["tau_wake"] = float(np.exp(x))
    raise BenchError(f"the model's wake-up time did not reach the transistors' {want:.4g} us in {rounds} runs; "
                     f"see {folder}")


def pga_deck(header, netlist, params=None, parts=None):
    """The gain-16 deck on almond_pga's transistors, or on the wrapper with the fitted core and parts."""
    if params is None:
        return (f"* almond-drive model bench, PGA on transistors\n.include {header}\n.include {netlist}\n"
                f".include {PGA_TOP}\n{PGA % {'cell': 'almond_pga'}}")
    words = "\n".join(f".param {k} = {v:.10g}" for k, v in parts.items())
    return model_deck(header, params, PGA % {"cell": "almond_pga_model"},
                      circuit=f".include {PGA_MODEL}\n{words}\n")


def ladder_elements(netlist):
    """Each kind of almond_gain's res_high_po elements, as model and sizes, and how many there are.

    Dummies, with both ends on one net, are left out.
    """
    kinds = {}
    for line in cell_lines(netlist, "almond_gain"):
        words = line.split()
        model = [w for w in words if w.lower().startswith("sky130_fd_pr__res_high_po")]
        if words and words[0][0] in "xX" and model and len(words) > 4 and words[1] != words[2]:
            kind = " ".join(words[words.index(model[0]):])
            kinds[kind] = kinds.get(kind, 0) + 1
    if not kinds:
        raise BenchError(f"{netlist}: almond_gain has no res_high_po element between two nets")
    return kinds


def gain_block(header, netlist, vout, vbot, kinds):
    """The gain block's deck, with one element of each kind driven at the ladder's middle level."""
    mid = (vout + vbot) / 2
    elements = "\n".join(f"ve{k} e{k} 0 dc {mid:.6g} ac 1\nxe{k} e{k} e{k} 0 {kind}" for k, kind in enumerate(kinds))
    saves = " ".join(f"ve{k}#branch" for k in range(len(kinds)))
    prints = "\n".join(f"let ce{k} = imag(-i(ve{k}))/(2*pi*1e6)\nprint ce{k}" for k in range(len(kinds)))
    return (f"* almond-drive model bench, almond_gain\n.include {header}\n.include {netlist}\n"
            f"{GAIN_BLOCK % {'vout': vout, 'vbot': vbot, 'elements': elements, 'saves': saves, 'prints': prints}}")


def gain_parts(values, counts, cf):
    """The wrapper's parts from the gain block's printed figures, the count of each kind of element, and XCF."""
    iladder, vladder, vsw, cladder, vtap = need(values, ["iladder", "vladder", "vsw", "cladder", "vtap"],
                                                "gain block")
    ce = need(values, [f"ce{k}" for k in range(len(counts))], "gain block")
    if iladder <= 0 or vladder <= 0 or not 0 < vsw < vladder:
        raise BenchError(f"gain block: the ladder carries {iladder:.4g} A over {vladder:.4g} V with "
                         f"{vsw:.4g} V across the current switch")
    cpoly = sum(n * c for n, c in zip(counts, ce))
    if vtap <= 0 or min(ce) <= 0 or not cpoly <= cladder:
        raise BenchError(f"gain block: {vtap:.4g} V across the tap switch at 1 uA, {cladder:.4g} F on the "
                         f"block of which {cpoly:.4g} F on the ladder's poly")
    return {"r_u": (vladder - vsw) / (PGA_UNITS * iladder), "r_sw": vsw / iladder, "r_tap": vtap / 1e-6,
            "c_u": cpoly / PGA_UNITS, "c_sw": cladder - cpoly, "c_f": cf}


def pga_bandwidth(folder, header, netlist, params, cap):
    """The gain-16 bandwidths of the transistors and of the wrapper in Hz, and the wrapper's parts."""
    d, op = run(folder, "tr_pga", pga_deck(header, netlist))
    vout, vbot = need(op, ["vout", "vbot"], "PGA operating point")
    bw_tr = minus_3db(*complex_wrdata(d / "cl.data"), d.name)
    kinds = ladder_elements(netlist)
    _, values = run(folder, "tr_gain", gain_block(header, netlist, vout, vbot, kinds))
    parts = gain_parts(values, list(kinds.values()), mim_cf(netlist, cap))
    d, _ = run(folder, "model_pga", pga_deck(header, netlist, params, parts))
    bw_model = minus_3db(*complex_wrdata(d / "cl.data"), d.name)
    return bw_tr, bw_model, parts


def main():
    try:
        folder = Path(env("SIGNOFF_DIR"))
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        vdd = float(env("SIGNOFF_VDD"))
        cap = os.environ.get("SIGNOFF_CAP", "typ")
        if not OSDI.exists():
            raise BenchError(f"{OSDI} is missing: run make model")
        params, tr, info = fit(folder, header, netlist, vdd, cap)
        loop_phase = tune_input(folder, header, params)
        model, fitted = tune_slopes(folder, header, params, tr)
        slew_error_pct = slew_error(model, tr)
        d, _ = run(folder, "model_openloop", model_deck(header, params, OPENLOOP_MODEL))
        f, h = complex_wrdata(d / "ac.data")
        ugb, phase = unity(f, h)
        d, _ = run(folder, "model_thd", model_deck(header, params, thd_body()))
        thd_model = thd_figure(d)
        wake_model, wake_fit = tune_wake(folder, header, params, tr["wake_us"])
        bw_tr, bw_model, pga_parts = pga_bandwidth(folder, header, netlist, params, cap)
    except (BenchError, FitError) as e:
        sys.exit(f"model_bench: {e}")

    figures = {
        "settle_error_pct": 100 * abs(model["settle_ns"] - tr["settle_ns"]) / tr["settle_ns"],
        "settle_model_ns": model["settle_ns"],
        "settle_tr_ns": tr["settle_ns"],
        "ugb_mhz": ugb / 1e6,
        "gain_db": 20 * np.log10(abs(h[0])),
        "slew_error_pct": slew_error_pct,
        "slew_rise_v_us": model["slew_rise_v_us"],
        "slew_rise_tr_v_us": tr["slew_rise_v_us"],
        "slew_fall_v_us": model["slew_fall_v_us"],
        "slew_fall_tr_v_us": tr["slew_fall_v_us"],
        "thd_model_dbc": thd_model,
        "thd_tr_dbc": tr["thd_dbc"],
        "thd_error_db": abs(thd_model - tr["thd_dbc"]),
        "ugb_tr_mhz": tr["ugb_mhz"],
        "gain_tr_db": tr["gain_db"],
        "gm1_ma_v": params["gm1"] * 1e3,
        "r1_mohm": params["r1"] / 1e6,
        "c1_pf": params["c1"] * 1e12,
        "cc_pf": params["cc"] * 1e12,
        "fp2_mhz": params["fp2"] / 1e6,
        "fd_mhz": params["fd"] / 1e6,
        "fz_mhz": params["fz"] / 1e6,
        "cin_p_ff": params["cin_p"] * 1e15,
        "cin_n_ff": params["cin_n"] * 1e15,
        "cin_d_ff": params["cin_d"] * 1e15,
        "loop_phase_error_deg": loop_phase,
        "i_rise_ua": params["i_rise"] * 1e6,
        "i_fall_ua": params["i_fall"] * 1e6,
        "n": params["n"],
        "c_tail_pf": params["c_tail"] * 1e12,
        "model_wake_error_pct": 100 * abs(wake_model - tr["wake_us"]) / tr["wake_us"],
        "model_wake_us": wake_model,
        "wake_tr_us": tr["wake_us"],
        "tau_wake_us": params["tau_wake"] * 1e6,
        "i_off_na": params["i_off"] * 1e9,
        "model_pga_bw_error_pct": 100 * abs(bw_model - bw_tr) / bw_tr,
        "pga_bw_model_mhz": bw_model / 1e6,
        "pga_bw_tr_mhz": bw_tr / 1e6,
        "pga_r_u_ohm": pga_parts["r_u"],
        "pga_r_sw_ohm": pga_parts["r_sw"],
        "pga_r_tap_ohm": pga_parts["r_tap"],
        "pga_c_u_ff": pga_parts["c_u"] * 1e15,
        "pga_c_sw_pf": pga_parts["c_sw"] * 1e12,
        "pga_c_f_pf": pga_parts["c_f"] * 1e12,
    }
    (folder / "fit.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "params": params,
         "pga_parts": pga_parts, "figures": figures, "slope_fit": fitted, "wake_fit": wake_fit, **info},
        indent=1) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:#.6g}")


if __name__ == "__main__":
    main()
