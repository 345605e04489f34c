import os
import shutil
import subprocess
import sys

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import almond_drive  # noqa: E402
import pex_report  # noqa: E402


def generator(line):
    tok = line.split()
    return {k: float(v) for k, v in zip(tok[1::2], tok[2::2]) if k in ("w", "l", "nf")}


def test_drawn_widths_follow_cells():
    dev = almond_drive.read_cells()
    keys, cells = almond_drive.gen_list(dev)
    for name, key in cells.items():
        if name in dev and "fet" in dev[name]["model"]:
            g = generator(keys[key])
            assert g["w"] * g["nf"] == pytest.approx(dev[name]["w"], rel=0.01), name
            assert g["l"] == dev[name]["l"], name


def test_pair_rows_hold_both_devices():
    dev = almond_drive.read_cells()
    keys, cells = almond_drive.gen_list(dev)
    g = generator(keys[cells["pair"]])
    active = g["nf"] - 2                    # less the two dummies
    assert 4 * active * g["w"] == pytest.approx(dev["XM1"]["w"] + dev["XM2"]["w"])


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The core drawn from a copy of cells/ and layout/: its GDS and digest."""
    tmp = tmp_path_factory.mktemp("core")
    for sub in ("cells", "layout"):
        shutil.copytree(os.path.join(ROOT, sub), tmp / sub)
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(almond_drive, "ROOT", str(tmp))
        mp.setattr(almond_drive, "OUT", str(tmp / "build/gds"))
        almond_drive.main()
    return tmp / "build/gds/almond_drive.gds", tmp / "build/gds/almond_drive.digest"


def test_every_vertex_on_the_grid(built):
    lib = gdstk.read_gds(str(built[0]), unit=1e-9)
    points = [xy for c in lib.cells for p in c.polygons for xy in p.points]
    points += [r.origin for c in lib.cells for r in c.references]
    points += [lb.origin for c in lib.cells for lb in c.labels]
    assert len(points) > 100000
    off = [(x, y) for x, y in points if x != round(x) or y != round(y) or round(x) % 5 or round(y) % 5]
    assert not off, f"{len(off)} points off the 5 nm grid, e.g. {off[:3]}"


def test_digest_sees_a_5nm_move_and_not_the_order(built, tmp_path):
    lib = gdstk.read_gds(str(built[0]))
    top = lib["almond_drive"]
    moved = tmp_path / "moved.gds"
    shapes = top.polygons
    top.remove(*shapes)
    top.add(*reversed(shapes))
    lib.write_gds(str(tmp_path / "reordered.gds"))
    assert almond_drive.digest(str(tmp_path / "reordered.gds")) == almond_drive.digest(str(built[0]))
    shapes[0].translate(0.005, 0)
    lib.write_gds(str(moved))
    before, after = dict((n, h) for n, _, h in almond_drive.digest(str(built[0]))), \
        dict((n, h) for n, _, h in almond_drive.digest(str(moved)))
    assert [n for n in before if before[n] != after[n]] == ["almond_drive", "all"]


def test_digest_file_is_the_built_geometry(built):
    lines = [line.split() for line in built[1].read_text().splitlines() if not line.startswith("#")]
    assert [(n, int(k), h) for n, k, h in lines] == almond_drive.digest(str(built[0]))


def test_wiring_capacitance_sums_both_ends():
    cap = pex_report.capacitance(os.path.join(ROOT, "tests/cases/extracted_small.spice"))
    assert cap["a"] == pytest.approx(4e-15)
    assert cap["b"] == pytest.approx(2.5e-15)


def test_missing_netlist_fails():
    with pytest.raises(SystemExit, match="missing"):
        pex_report.capacitance(os.path.join(ROOT, "tests/cases/no_such.spice"))


def test_layout_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit, match="PDK_ROOT is not set"):
        almond_drive.generate({})


def test_layout_rejects_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SystemExit, match="does not hold sky130A"):
        almond_drive.generate({})


def test_layout_png_needs_python_exe():
    env = {k: v for k, v in os.environ.items() if k != "PYTHON_EXE"}
    run = subprocess.run(["make", "--no-print-directory", "-o", "layout", "layout-png"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "PYTHON_EXE is not set" in run.stderr


def test_layout_fails_on_unplaced_device(monkeypatch, tmp_path):
    for sub in ("cells", "layout"):
        shutil.copytree(os.path.join(ROOT, sub), tmp_path / sub)
    bias = tmp_path / "cells/almond_bias.spice"
    extra = "XMCX nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1\n.ends almond_bias"
    bias.write_text(bias.read_text().replace(".ends almond_bias", extra))
    gds = tmp_path / "build/gds/almond_drive.gds"
    gds.parent.mkdir(parents=True)
    gds.write_text("stale")
    monkeypatch.setattr(almond_drive, "ROOT", str(tmp_path))
    monkeypatch.setattr(almond_drive, "OUT", str(gds.parent))
    with pytest.raises(SystemExit, match="generated but not placed: XMCX$"):
        almond_drive.main()
    assert not gds.exists()
