"""Known-answer and bad-input tests of almond.size and almond.gmid.

The tables in tests/cases/gmid are typed in: an exponential device whose
gm/ID is ln(10) over its volts a decade (11.51 /V, 9.21 /V for pfet_01v8).
Each cells_* case is one cell file of cells/ with one change, laid over a copy
of the present cells.
"""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from almond import gmid, size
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
    dev = {name: d for (_, name), d in found.items()}
    # 2.0 fF/um2 at tt, and each MIM edge grows 0.15 um
    cc = sum(2.0e-15 * (d.w + 0.15) * (d.l + 0.15) for d in dev.values() if d.model == "cap_mim_m3_1")
    assert cc == pytest.approx(3.6e-12, rel=0.03)
    # uA, from W ratios to the 10 uA pbias diode
    tail = 10 * dev["XMTAIL"].w / dev["XMP1"].w
    top = 10 * dev["XMTO"].w / dev["XMP1"].w
    gm1 = math.log(10) / 0.2 * tail / 2 * 1e-6
    assert figure(r.stdout, "gm1") == pytest.approx(1e6 * gm1, abs=0.5)
    assert figure(r.stdout, "GBW = gm1/(2 pi Cc)") == pytest.approx(gm1 / (2 * math.pi * cc) / 1e6, abs=0.05)
    assert figure(r.stdout, "internal slew I_tail/Cc") == pytest.approx(tail * 1e-6 / cc / 1e6, abs=0.05)
    pair = math.sqrt(2) * 10.9 / math.sqrt(dev["XM1"].area)
    top_share = math.sqrt(2) * 5.9 / math.sqrt(dev["XMTO"].area) * (9.21 * top) / (11.51 * tail / 2)
    mirror = math.sqrt(2) * 3.4 / math.sqrt(dev["XMBO"].area) * (top + tail / 2) / (tail / 2)
    assert figure(r.stdout, "offset sigma, root sum of squares") == pytest.approx(
        math.hypot(pair, top_share, mirror), abs=0.01)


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
