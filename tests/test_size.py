"""Known-answer and bad-input tests of almond.size and almond.gmid.

The tables in tests/cases/gmid are typed in: an exponential device whose
gm/ID is ln(10) over its volts a decade (11.51 /V, 9.21 /V for pfet_01v8).
Each cells_* case is one cell file of cells/ with one change, laid over a copy
of the present cells. budget_op.toml is a typed-in operating point for the
offset, noise and phase-margin budgets, and noise_listing holds typed-in .noise
listings for the noise bench's post.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from almond import gmid, measure, oppoint, size
from almond.cells import CellError, read_cells, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLES = CASES / "gmid"


def run(*args, cells=ROOT / "cells", tables=TABLES, env=None):
    cmd = [sys.executable, "-m", "almond.size", "--cells", str(cells), "--gmid", str(tables),
           "--corners", "tt", *args]
    return subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env={**os.environ, **(env or {})})


def figure(out, label):
    m = re.search(rf"^  {re.escape(label)}\s+([-0-9.]+)", out, re.M)
    assert m, f"no line {label!r} in\n{out}"
    return float(m.group(1))


def share(out, label):
    """The last figure in mV on a line, as the offset shares give it."""
    m = re.search(rf"^  {re.escape(label)} .*?([0-9.]+) mV$", out, re.M)
    assert m, f"no line {label!r} in\n{out}"
    return float(m.group(1))


def cells_with(tmp_path, case):
    d = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", d)
    for f in (CASES / case).iterdir():
        shutil.copy(f, d / f.name)
    return d


def test_present_sizes_pass():
    r = run("--cl", "5p", "--gbw", "12e6")
    assert r.returncode == 0, r.stdout + r.stderr
    assert re.search(r"^size: all \d+ budget lines met$", r.stdout, re.M)
    found = read_cells(ROOT / "cells")
    # the core's devices; almond_gain is the PGA's and reuses names such as XMTO
    dev = {name: d for (cell, name), d in found.items() if cell != "almond_gain"}
    # 2.0 fF/um2 at tt, and each MIM edge grows 0.15 um
    cc = sum(2.0e-15 * (d.w + 0.15) * (d.l + 0.15) for d in dev.values() if d.model == "cap_mim_m3_1")
    assert cc == pytest.approx(3.6e-12, rel=0.03)
    # uA, from W ratios to the 10 uA pbias diode
    tail = 10 * dev["XMTAIL"].w / dev["XMP1"].w
    top = 10 * dev["XMTO"].w / dev["XMP1"].w
    gm1 = math.log(10) / 0.2 * tail / 2 * 1e-6
    assert figure(r.stdout, "gm1") == pytest.approx(1e6 * gm1, abs=0.5)
    assert figure(r.stdout, "GBW = gm1/(2 pi Cc)") == pytest.approx(gm1 / (2 * math.pi * cc) / 1e6, abs=0.05)
    # each uA of tail brings top/tail more in each top source
    assert figure(r.stdout, "first stage's room on the power row") == pytest.approx(1 + 2 * top / tail, abs=0.006)
    assert figure(r.stdout, "internal slew I_tail/Cc") == pytest.approx(tail * 1e-6 / cc / 1e6, abs=0.05)
    # the kit's 10.89 mV um for pfet_01v8_lvt, at the pair's own gm
    assert share(r.stdout, f"offset share, XM1 ({dev['XM1'].area:.0f} um2)") == pytest.approx(
        math.sqrt(2) * 10.89 / math.sqrt(dev["XM1"].area), abs=0.006)
    shares = [float(x) for x in re.findall(r"^  offset share, .*?([0-9.]+) mV$", r.stdout, re.M)]
    assert len(shares) == 4
    assert figure(r.stdout, "offset sigma, root sum of squares") == pytest.approx(math.hypot(*shares), abs=0.01)
    for label in ("noise, XMBO, channel + flicker", "noise, XMBM, channel + flicker", "follower phase margin",
                  "current sum with 20 uA for the PGA ladder"):
        assert re.search(rf"^  {re.escape(label)} .* met$", r.stdout, re.M), label


def test_output_stage_solves_the_translinear_loops():
    found = read_cells(ROOT / "cells")
    cells = {role: found[c, n] for role, (c, n, _) in size.DEVICES.items()}
    corner = next(c for c in size.read_corners(ROOT / "signoff" / "almond.limits.toml") if c.name == "tt")
    k = size.Lookup(corner, cells, TABLES)
    i = size.mirror_currents(cells)
    assert 1e6 * i["tail"] == pytest.approx(10 * cells["tail"].w / found["almond_bias", "XMP1"].w, rel=1e-6)
    r = size.output_stage(k, i, 0.9)
    # exponential devices: ID(PO) ID(FP) = W(PO) W(FP) ID(PD1) ID(PD2) / (W(PD1) W(PD2)), in uA and um
    assert 1e12 * r["po"] * r["fp"] == pytest.approx(210 * 36 * 10 * 10 / (17.5 * 10), rel=1e-3)
    assert 1e12 * r["no"] * r["fn"] == pytest.approx(60 * 14.4 * 10 * 10 / (5.5 * 4), rel=1e-3)
    assert r["po"] - r["no"] == pytest.approx(0.9 / 20e3 + 0.3 / 20e3, rel=1e-6)


def test_doubled_gbw_target_fails():
    r = run("--gbw", "24e6")
    assert r.returncode == 1
    assert "tt: GBW = gm1/(2 pi Cc)" in r.stdout.split("budget lines missed:")[1]


def test_doubled_cc_fails(tmp_path):
    r = run(cells=cells_with(tmp_path, "cells_cc_doubled"))
    assert r.returncode == 1
    missed = r.stdout.split("budget lines missed:")[1]
    assert "GBW" in missed and "slew" in missed


@pytest.mark.parametrize("case, message", [
    ("cells_pair_nfet", "XM1 in almond_fold is nfet_01v8, the architecture has pfet_01v8_lvt"),
    ("cells_tail_mirror_swapped", "XMTAIL in almond_fold is nfet_01v8, the architecture has pfet_01v8"),
])
def test_swapped_device_fails(tmp_path, case, message):
    r = run(cells=cells_with(tmp_path, case))
    assert r.returncode == 1
    assert message in r.stdout


def test_missing_table_fails(tmp_path):
    shutil.copytree(TABLES, tmp_path / "gmid")
    (tmp_path / "gmid" / "nfet_01v8_lvt_tt.csv").unlink()
    r = run(tables=tmp_path / "gmid")
    assert r.returncode == 1
    assert "nfet_01v8_lvt_tt.csv is missing: run make gmid" in r.stderr


def test_malformed_table_fails(tmp_path):
    shutil.copytree(TABLES, tmp_path / "gmid")
    shutil.copy(CASES / "gmid_malformed" / "nfet_01v8_lvt_tt.csv", tmp_path / "gmid")
    r = run(tables=tmp_path / "gmid")
    assert r.returncode == 1
    assert re.search(r"nfet_01v8_lvt_tt\.csv:9: expected 13 numbers", r.stderr)


def test_table_without_the_cells_length_fails(tmp_path):
    shutil.copytree(TABLES, tmp_path / "gmid")
    path = tmp_path / "gmid" / "pfet_01v8_tt.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("3.5,")))
    r = run(tables=tmp_path / "gmid")
    assert r.returncode == 1
    assert "no rows for L = 3.5 um" in r.stderr


def test_missing_cell_fails(tmp_path):
    d = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", d)
    (d / "almond_output.spice").unlink()
    r = run(cells=d)
    assert r.returncode == 1
    assert "almond_output has no device XMPO" in r.stderr


def test_malformed_cell_fails(tmp_path):
    r = run(cells=cells_with(tmp_path, "cells_bad_number"))
    assert r.returncode == 1
    assert re.search(r"almond_output\.spice:9: XMPO: w: not a SPICE number: '3l0'", r.stderr)


def test_bad_arguments_fail():
    assert "not a SPICE number" in run("--cl", "fivep").stderr
    assert "unknown corners nokit" in run("--corners", "nokit").stderr


def test_spice_numbers():
    assert spice_number("5p") == pytest.approx(5e-12)
    assert spice_number("12e6") == pytest.approx(12e6)
    assert spice_number("10meg") == pytest.approx(10e6)
    assert spice_number("2.5u") == pytest.approx(2.5e-6)
    assert spice_number("10uA") == pytest.approx(10e-6)
    with pytest.raises(ValueError):
        spice_number("p5")


def test_cell_without_ends_fails(tmp_path):
    (tmp_path / "x.spice").write_text(".subckt x a b\nXM1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(CellError, match="has no .ends"):
        read_cells(tmp_path)


def test_gmid_deck_fills_every_field():
    corner = size.read_corners(ROOT / "signoff" / "almond.limits.toml")[0]
    text = gmid.deck("pfet_01v8_lvt", corner, [0.5, 2], "out.txt")
    assert not re.findall(r"@[A-Z]+@", "".join(l for l in text.splitlines() if not l.startswith("*")))
    assert "vd d 0 -0.9" in text and "dc vg 0 -1.8 -0.005" in text


def test_gmid_empty_sweep_fails(tmp_path):
    (tmp_path / "sweep.txt").write_text("")
    with pytest.raises(gmid.GmidError, match="empty sweep"):
        gmid.parse(tmp_path / "sweep.txt", 2, "test")


def test_gmid_failed_simulation_fails(tmp_path):
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    r = subprocess.run([sys.executable, "-m", "almond.gmid", "--out", str(tmp_path / "out"), "--jobs", "1"],
                       cwd=ROOT, capture_output=True, text=True, timeout=60, env=env)
    assert r.returncode == 1
    assert "ngspice failed" in r.stderr


KIT_MISMATCH = {"pfet_01v8_lvt": 10.89, "pfet_01v8": 5.856, "nfet_01v8_lvt": 5.456, "nfet_01v8": 3.356,
                "res_body": 2.06, "res_head": 6.3}


def typed_in(**changes):
    """The typed-in operating point of tests/cases/budget_op.toml as make size's inputs."""
    case = tomllib.loads((CASES / "budget_op.toml").read_text())
    for key, value in changes.items():
        section, name = key.split("__")
        case[section][name] = value
    found = read_cells(ROOT / "cells")
    cells = {role: found[c, n] for role, (c, n, _) in size.DEVICES.items()}
    op = {}
    for role in size.PROBED:
        name = cells[role].name
        op[name] = {p: 0.0 for p in oppoint.OP_PARAMS}
        op[name].update({p: 1e-15 for p in ("cgg", "cdd", "css", "capbd", "capbs")})
        op[name].update(case["op"].get(name, {}))
    ohms = {tuple(float(x) for x in k.split(" x ")): v for k, v in case["ohms"].items()}
    sim = oppoint.Simulation(op, case["out"], case["inp"], ohms, {k: tuple(v) for k, v in case["lone"].items()},
                             case["bench"], case["bench_nv"])
    return found, cells, sim


def budget_report(found, cells, sim, cc=1e-12, cl=5e-12):
    corner = next(c for c in size.read_corners(ROOT / "signoff" / "almond.limits.toml") if c.name == "tt")
    rep = size.Report()
    first = size.FirstStage(cells, found, sim)
    size.first_stage_report(rep, corner, cells, found, sim, first, KIT_MISMATCH, ({"almond_fold": "xfold"}, {}),
                            cc, cl)
    return "\n".join(rep.lines), rep


def test_offset_budget_known_answer():
    found, cells, sim = typed_in()
    out, _ = budget_report(found, cells, sim)
    assert "500.0 Ohm a side, 1.00" in out
    pair = math.sqrt(2) * 10.89 / 17.5
    top = math.sqrt(2) * 5.856 / math.sqrt(3430) * 3
    # gm/gm1 of 4 over 1 + gm R = 2
    mirror = math.sqrt(2) * 3.356 / 20 * 4 / 2
    # one element: body and head of a 5.73 x 34 um res_high_po of 2000 Ohm
    head = 345.83 / (5.73 + 0.156)
    sigma = math.hypot(0.0206 / math.sqrt(5.73 * 34) * (2000 - head), 0.063 / math.sqrt(5.73) * head)
    # four in parallel a side, two sides: sqrt(2) sigma/(2 x 2000), through gm R/(1 + gm R) = 1/2
    resistors = 100e-6 * math.sqrt(2) * sigma / 4000 * 0.5 / 400e-6 * 1e3
    assert share(out, "offset share, XMTO (3430 um2)") == pytest.approx(top, abs=0.006)
    assert share(out, "offset share, XMBO (400 um2)") == pytest.approx(mirror, abs=0.006)
    assert f"dR/R {100 * math.sqrt(2) * sigma / 4000:.3f}% between sides, {resistors:.2f} mV" in out
    assert figure(out, "offset sigma, root sum of squares") == pytest.approx(
        math.sqrt(pair ** 2 + top ** 2 + mirror ** 2 + resistors ** 2), abs=0.006)


def test_noise_budget_known_answer():
    found, cells, sim = typed_in()
    out, rep = budget_report(found, cells, sim)
    # 4 pA over 400 uS; 2.4 pA of which 1.44 pA flicker; 8 pA over 400 uS and 1 + gm R
    assert "noise, XM1, channel + flicker                0.0 + 0.0" not in out
    assert re.search(r"noise, XM1, channel \+ flicker\s+10\.0 \+ 0\.0 = 10\.0\s+10\.0$", out, re.M)
    assert re.search(r"noise, XMTO, channel \+ flicker\s+4\.8 \+ 3\.6 = 6\.0\s+6\.0$", out, re.M)
    assert re.search(r"noise, XMBO, channel \+ flicker\s+10\.0 \+ 0\.0 = 10\.0\s+11\.0, within 20%\s+met$",
                     out, re.M)
    element = math.sqrt(4 * 1.380649e-23 * 300.15 / 2000) * 0.5 / 400e-6 * 1e9
    assert figure(out, "noise, XRBO elements, each") == pytest.approx(element, abs=0.06)
    source = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) * 1e9
    total = math.sqrt(2 * 100 + 2 * 36 + 2 * 100 + 8 * element ** 2 + source ** 2)
    assert figure(out, "noise, root sum of squares") == pytest.approx(total, abs=0.06)
    assert not [m for m in rep.misses if "noise" in m]


def test_noise_budget_far_from_the_bench_misses():
    found, cells, sim = typed_in()
    sim.bench["xdut.xfold.xmbm"] = 13.0
    out, rep = budget_report(found, cells, sim)
    assert [m for m in rep.misses if "noise, XMBM" in m]
    assert not [m for m in rep.misses if "noise, XMBO" in m]


def test_noise_budget_without_the_bench_listing_fails():
    found, cells, sim = typed_in()
    del sim.bench["xdut.xfold.xmbo"]
    with pytest.raises(size.SizeError, match="the noise bench lists no xdut.xfold.xmbo"):
        budget_report(found, cells, sim)


def margin(**op):
    """Phase margin budget with the given parameters and every other pole far away."""
    tiny = 1e-30
    roles = ("pair", "mirror", "mirror_b", "ncas", "ncas_b", "pcas", "replica_p", "replica_n", "po", "no")
    ops = {r: {"gm": 1.0, "gmbs": 0.0, "cgg": tiny, "cdd": 0.0, "css": tiny, "capbd": 0.0, "capbs": 0.0}
           for r in roles}
    for key, value in op.items():
        role, name = key.split("__")
        ops[role][name] = value
    gm_out = ops["po"]["gm"] + ops["no"]["gm"]
    first = SimpleNamespace(op=ops, gm1=2 * math.pi * 1e6 * 1e-12,
                            sides={"mirror": ([], 1.0, 0.0), "mirror_b": ([], 1.0, 0.0)},
                            nulling=[2 / gm_out, 2 / gm_out])
    corner = SimpleNamespace(name="tt")
    rep = size.Report()
    # Cc 1 pF and gm1 2 pi uS put fc at 1 MHz
    size.margin_report(rep, corner, first, {}, 1e-12, 4e-3 / (2 * math.pi * 1e6))
    return figure("\n".join(rep.lines), "follower phase margin"), rep


def test_phase_margin_budget_known_answers():
    # the second pole alone at fc: gm_out/CL with C1 nearly zero
    pm, rep = margin(po__gm=2e-3, no__gm=2e-3)
    assert pm == pytest.approx(45.0, abs=0.05)
    assert rep.misses and "follower phase margin" in rep.misses[0]
    # and a mirror pole at fc, its zero at 2 fc
    pm, _ = margin(po__gm=2e-3, no__gm=2e-3, mirror_b__gm=2 * math.pi * 1e6 * 1e-12, mirror__cgg=0.5e-12,
                   mirror_b__cgg=0.5e-12)
    assert pm == pytest.approx(45.0 - (45.0 - math.degrees(math.atan(0.5))), abs=0.05)


def test_kit_mismatch_coefficients():
    assert size.kit_mismatch(os.environ["PDK_ROOT"]) == pytest.approx(KIT_MISMATCH)


def test_kit_mismatch_missing_coefficient_fails(tmp_path):
    path = tmp_path / "sky130A/libs.tech/combined/continuous/models_global.spice"
    path.parent.mkdir(parents=True)
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n")
    with pytest.raises(size.SizeError, match="no sw_mm_vth0_sky130_fd_pr__pfet_01v8"):
        size.kit_mismatch(tmp_path)


def test_unmatched_degeneration_fails(tmp_path):
    d = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", d)
    fold = d / "almond_fold.spice"
    fold.write_text(fold.read_text().replace("XRBM4 bm vss vss sky130_fd_pr__res_high_po w=5.73 l=34\n", ""))
    r = run(cells=d)
    assert r.returncode == 1
    assert "XRBO and XRBM in almond_fold differ, so they do not match" in r.stdout


def test_kit_section_takes_the_corner_files():
    corner = next(c for c in size.read_corners(ROOT / "signoff" / "almond.limits.toml") if c.name == "ss_hot")
    text = oppoint.kit_section(os.environ["PDK_ROOT"], corner)
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "parameters_cap_high.spice" in text and "res_high__cap_high.spice" in text
    assert "_nom." not in text and "typical" not in text


def test_kit_section_of_an_unknown_process_fails():
    corner = size.read_corners(ROOT / "signoff" / "almond.limits.toml")[0]
    with pytest.raises(oppoint.SimError, match="no .lib section nokit"):
        oppoint.kit_section(os.environ["PDK_ROOT"], corner.__class__("x", "nokit", 1.8, 27, "nom"))


def test_printed_figures_missing_or_garbled_fail(tmp_path):
    values = {"@m.xa[gm]": [1.5e-3], "v(out)": [0.6, 0.7]}
    assert oppoint.printed(values, ["@m.xa[gm]", "v(out)"], "t") == {"@m.xa[gm]": 1.5e-3, "v(out)": 0.6}
    with pytest.raises(oppoint.SimError, match="ngspice printed no v\\(inp\\)"):
        oppoint.printed(values, ["v(inp)"], "t")
    deck = (ROOT / "tests" / "cases" / "spice" / "garbled_word.sp").read_text()
    with pytest.raises(oppoint.SimError, match="^t: garbled value line 'gain = abc'"):
        oppoint.run(deck, "t", tmp_path)


def test_wire_load_with_a_bad_value_fails(tmp_path):
    path = tmp_path / "top.spice"
    path.write_text(".subckt almond_drive vdd vss\nxfold vdd vss almond_fold\nCml ml vss 10ff5\n.ends\n")
    with pytest.raises(oppoint.SimError, match="Cml: not a SPICE number"):
        oppoint.top_cell([path])
    path.write_text(".subckt almond_drive vdd vss\nxfold vdd vss almond_fold\nCml ml vss 10f\n.ends\n")
    assert oppoint.top_cell([path]) == ({"almond_fold": "xfold"}, {"ml": pytest.approx(1e-14)})


def test_schematic_config_without_the_cell_fails(tmp_path):
    (tmp_path / "x.toml").write_text('[[cell]]\nname = "other"\nschematic = []\n')
    with pytest.raises(oppoint.SimError, match="no \\[\\[cell\\]\\] almond_drive"):
        oppoint.schematic_files(tmp_path / "x.toml", ROOT / "cells")


@pytest.mark.parametrize("case, first, second", [
    ("resistor_first.data", "xdut.xr1", "xdut.xa"),
    ("device_first.data", "xdut.xa", "xdut.xr1"),
])
def test_noise_contributors_in_both_orders(case, first, second):
    ranked, total = measure.noise_contributors(measure.read_listing(CASES / "noise_listing" / case))
    # output densities over a gain of 2: 5 and 3 nV/rtHz at the output
    assert ranked == [(first, pytest.approx(2.5)), (second, pytest.approx(1.5))]
    assert total == pytest.approx(math.sqrt(34) / 2)
    r = subprocess.run([sys.executable, "-m", "almond.measure", "noise", str(CASES / "noise_listing" / case)],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode == 0, r.stderr
    assert "noise_first_nv = 2.50000" in r.stdout and f"noise_first is {first}, 2.50 nV/rtHz" in r.stdout
    assert f"noise_second is {second}, 1.50 nV/rtHz" in r.stdout


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("frequency inoise_spectrum\n1e5 1e-9\n1e5 1e-9\n", "2 data rows"),
    ("frequency inoise_spectrum onoise_spectrum\n1e5 1e-9\n", "2 fields under 3 names"),
    ("frequency inoise_spectrum onoise_spectrum\n1e5 1e-9 x\n", "non-numeric"),
    ("frequency inoise_spectrum onoise_spectrum\n1e5 1e-9 nan\n", "NaN"),
    ("frequency onoise_spectrum onoise_rsrc\n1e5 1e-9 1e-9\n", "no positive inoise_spectrum"),
    ("frequency inoise_spectrum onoise_spectrum\n1e5 1e-9 1e-9\n", "no per-device noise"),
    ("frequency inoise_spectrum onoise_spectrum onoise_rsrc onoise_r.x.xr.rbody\n1e5 1e-9 1e-9 0.5e-9 0.5e-9\n",
     "add up to"),
])
def test_garbled_noise_listing_fails(tmp_path, text, message):
    path = tmp_path / "noise.data"
    path.write_text(text)
    r = subprocess.run([sys.executable, "-m", "almond.measure", "noise", str(path)],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert r.returncode == 1
    assert message in r.stderr and r.stderr.startswith("measure:")


def test_noise_bench_keeps_its_figure():
    text = (ROOT / "benches" / "noise.spice").read_text()
    assert "let noise_nv = 1e9*inoise_spectrum\nprint noise_nv\n" in text
    assert "wrdata noise.data all" in text


def test_noise_contributors_join_the_fingers_of_an_extracted_device():
    case = CASES / "noise_extracted"
    listing = measure.read_listing(case / "noise.data")
    ranked, _ = measure.noise_contributors(listing)
    assert ranked[0] == ("xdut.x2.x0", pytest.approx(2.5))
    devices = measure.parallel_devices(case / "cells.spice")
    ranked, total = measure.noise_contributors(listing, devices)
    assert ranked[:2] == [("nfet_01v8 g ml, d/s bo/fo, 2 in parallel", pytest.approx(math.sqrt(8))),
                          ("res_high_po_5p73 bo to vss", pytest.approx(2.5))]
    assert total == pytest.approx(math.sqrt(15.25))
    r = subprocess.run([sys.executable, "-m", "almond.measure", "noise", str(case / "noise.data"),
                        "--netlist", str(case / "cells.spice")], cwd=ROOT, capture_output=True, text=True,
                       timeout=60)
    assert r.returncode == 0, r.stderr
    assert "noise_first is nfet_01v8 g ml, d/s bo/fo, 2 in parallel, 2.83 nV/rtHz" in r.stdout


def test_noise_contributors_refuse_an_instance_missing_from_the_netlist(tmp_path):
    case = CASES / "noise_extracted"
    netlist = tmp_path / "cells.spice"
    netlist.write_text((case / "cells.spice").read_text().replace("X2 bo vss vss", "X9 bo vss vss"))
    with pytest.raises(measure.MeasureError, match="xdut.x2.x0 is not in the extracted netlist"):
        measure.noise_contributors(measure.read_listing(case / "noise.data"), measure.parallel_devices(netlist))
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(measure.MeasureError, match="no device in subcircuit almond_drive"):
        measure.parallel_devices(netlist)
    netlist.write_text(".subckt almond_drive a b\nX0 a b\n.ends\n")
    with pytest.raises(measure.MeasureError, match="no kit device with its nets"):
        measure.parallel_devices(netlist)
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.parallel_devices(tmp_path / "none.spice")
