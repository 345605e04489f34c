import os
import shutil
import subprocess
import sys
import types

import gdstk
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import almond_drive  # noqa: E402
import almond_gain  # noqa: E402
import pex_report  # noqa: E402

CELLS = {"almond_drive": almond_drive, "almond_gain": almond_gain}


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


@pytest.fixture(scope="module", params=sorted(CELLS))
def built(request, tmp_path_factory):
    """A cell drawn from a copy of cells/ and layout/: its name, GDS and digest."""
    name = request.param
    tmp = tmp_path_factory.mktemp(name)
    for sub in ("cells", "layout"):
        shutil.copytree(os.path.join(ROOT, sub), tmp / sub)
    with pytest.MonkeyPatch.context() as mp:
        for module in (almond_drive, CELLS[name]):
            mp.setattr(module, "ROOT", str(tmp))
            mp.setattr(module, "OUT", str(tmp / "build/gds"))
        CELLS[name].main()
    return name, tmp / f"build/gds/{name}.gds", tmp / f"build/gds/{name}.digest"


def test_every_vertex_on_the_grid(built):
    lib = gdstk.read_gds(str(built[1]), unit=1e-9)
    points = [xy for c in lib.cells for p in c.polygons for xy in p.points]
    points += [r.origin for c in lib.cells for r in c.references]
    points += [lb.origin for c in lib.cells for lb in c.labels]
    assert len(points) > 100000
    off = [(x, y) for x, y in points if x != round(x) or y != round(y) or round(x) % 5 or round(y) % 5]
    assert not off, f"{len(off)} points off the 5 nm grid, e.g. {off[:3]}"


def test_digest_sees_a_5nm_move_and_not_the_order(built, tmp_path):
    name, gds, _ = built
    lib = gdstk.read_gds(str(gds))
    top = lib[name]
    moved = tmp_path / "moved.gds"
    shapes = top.polygons
    top.remove(*shapes)
    top.add(*reversed(shapes))
    lib.write_gds(str(tmp_path / "reordered.gds"))
    assert almond_drive.digest(str(tmp_path / "reordered.gds")) == almond_drive.digest(str(gds))
    shapes[0].translate(0.005, 0)
    lib.write_gds(str(moved))
    before, after = dict((n, h) for n, _, h in almond_drive.digest(str(gds))), \
        dict((n, h) for n, _, h in almond_drive.digest(str(moved)))
    assert [n for n in before if before[n] != after[n]] == [name, "all"]


def test_digest_file_is_the_built_geometry(built):
    lines = [line.split() for line in built[2].read_text().splitlines() if not line.startswith("#")]
    assert [(n, int(k), h) for n, k, h in lines] == almond_drive.digest(str(built[1]))


def test_every_port_labelled_in_the_top_cell(built):
    name, gds, _ = built
    ports = almond_gain.read_cell()[0] if name == "almond_gain" else almond_drive.PORTS
    labels = [lb.text for lb in gdstk.read_gds(str(gds))[name].labels]
    assert sorted(labels) == sorted(ports)


def test_gain_draws_the_cell_sizes():
    _, dev = almond_gain.read_cell()
    elements, _ = almond_gain.ladder(dev)
    keys, cells = almond_gain.gen_list(dev, elements)
    for name, key in cells.items():
        if name in dev and "fet" in dev[name]["model"]:
            g = generator(keys[key])
            assert g["w"] * g["nf"] == pytest.approx(dev[name]["w"], rel=0.01), name
            assert g["l"] == dev[name]["l"], name
    tok = keys[cells["ladder"]].split()
    ladder = dict(zip(tok[1::2], map(float, tok[2::2])))
    assert (ladder["w"], ladder["l"]) == (dev["XR1A"]["w"], dev["XR1A"]["l"])
    assert ladder["wmax"] >= ladder["w"]
    assert ladder["nx"] == len(elements) == 4 * 16 + 2


def test_ladder_runs_from_its_foot_to_out_between_dummies():
    _, dev = almond_gain.read_cell()
    elements, ends = almond_gain.ladder(dev)
    assert ends[0] is None and ends[-1] is None
    assert {dev[elements[0]]["model"], dev[elements[-1]]["model"]} == {dev["XR1A"]["model"]}
    tops = [e[0] for e in ends[1:-1]]
    assert tops[:2] == ["foot", "foot"] and tops[-2:] == ["out", "out"]
    assert tops[2:6] == ["t1"] * 4 and tops[6:10] == ["t2"] * 4
    assert tops[30:34] == ["t8", "t8", "t8", "t8"]


def test_ladder_refuses_a_unit_that_is_not_two_strings(monkeypatch, tmp_path):
    (tmp_path / "cells").mkdir()
    cell = open(os.path.join(ROOT, "cells/almond_gain.spice")).read()
    assert "XR5B r5a t5 " in cell
    (tmp_path / "cells/almond_gain.spice").write_text(cell.replace("XR5B r5a t5 ", "XR5B r5c t5 "))
    monkeypatch.setattr(almond_gain, "ROOT", str(tmp_path))
    _, dev = almond_gain.read_cell()
    with pytest.raises(SystemExit, match="unit 5 is not two strings"):
        almond_gain.ladder(dev)


def test_risers_of_two_nets_keep_their_spacing():
    def layout(x, row=0):
        return types.SimpleNamespace(tracks={(0, "a"): 5000, (0, "b"): 6300, (1, "b"): 52000},
                                     risers=[(0, "a", 1000, 0), (0, "a", 300, 0), (row, "b", x, 50000 * row)])
    almond_gain.check_risers(layout(1700))
    almond_gain.check_risers(layout(1000, row=1))
    for x in (1500, 600):
        with pytest.raises(SystemExit, match="risers of a and b touch"):
            almond_gain.check_risers(layout(x))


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
    with pytest.raises(SystemExit, match="not placed: XMCX$"):
        almond_drive.main()
    assert not gds.exists()
