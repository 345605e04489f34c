"""Known-answer and bad-input tests of the model's THD sweep."""
import csv
import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from almond import measure, thd_sweep

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "thd_sweep" / "values.csv"
CONFIG = str(CASES / "thd_sweep" / "config.toml")
MODEL = CASES / "thd_sweep_model"
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot"]


def test_worst_corner_in_both_orders(tmp_path):
    assert thd_sweep.worst_corner(VALUES, CORNERS) == ("ff_hot", -93.84)
    header, *rows = VALUES.read_text().splitlines()
    flipped = tmp_path / "values.csv"
    flipped.write_text("\n".join([header] + rows[::-1]) + "\n")
    assert thd_sweep.worst_corner(flipped, CORNERS) == ("ff_hot", -93.84)


def test_worst_corner_tt_sweeps_once():
    assert thd_sweep.sweep_corners("tt") == ["tt"]
    assert thd_sweep.sweep_corners("ff_hot") == ["tt", "ff_hot"]


@pytest.mark.parametrize("old, new, message", [
    ("-93.84", "ninety", "not a number"),
    ("ff_hot vdd=1.62", "ff_hot vdd=1.8", "not a corner at vdd=1.62"),
    ("thd,ss_cold vdd=1.62,-105.04,dBc,configured\n", "", "no value of row thd at ss_cold"),
    ("row,where", "row,place", "header is not"),
])
def test_worst_corner_garbled_values_fail(tmp_path, old, new, message):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text().replace(old, new))
    with pytest.raises(thd_sweep.SweepError, match=message):
        thd_sweep.worst_corner(path, CORNERS)


def test_worst_corner_missing_values_fails(tmp_path):
    with pytest.raises(thd_sweep.SweepError, match="cannot read"):
        thd_sweep.worst_corner(tmp_path / "values.csv", CORNERS)
    with pytest.raises(SystemExit, match="cannot read"):
        thd_sweep.main(["corners", str(tmp_path / "values.csv"), "--config", CONFIG])


def test_corners_prints_tt_and_the_worst(capsys):
    thd_sweep.main(["corners", str(VALUES), "--config", CONFIG])
    assert capsys.readouterr().out == "tt,ff_hot\n"


def test_source_and_step_of_a_point():
    assert thd_sweep.source_peak(1.2) == pytest.approx(0.63)
    body = thd_sweep.sweep_body([(1.2, 1e3), (0.1, 1e6)])
    assert "alter @vsrc[sin] = [ $&vin_dc 0.63 1000 ]" in body
    assert "tran 1e-05 0.01 0 1e-05\nwrdata point_0.data v(out)" in body
    assert "tran 1e-08 1e-05 0 1e-08\nwrdata point_1.data v(out)" in body


def record(path, freq, stop, third=0.01):
    t = np.arange(0, stop + 1e-15, 1 / freq / thd_sweep.STEPS)
    v = 0.8 + 0.6 * np.sin(2 * np.pi * freq * t) + 0.6 * third * np.sin(6 * np.pi * freq * t)
    path.write_text("time v(out)\n" + "".join(f"{a:.12e} {b:.12e}\n" for a, b in zip(t, v)))
    return path


def test_point_reads_a_known_thd(tmp_path):
    path = record(tmp_path / "point_0.data", 10e3, thd_sweep.PERIODS / 10e3)
    assert thd_sweep.measure_point(path, 10e3) == pytest.approx(-40, abs=0.01)


def test_point_stopped_early_or_missing_fails(tmp_path):
    path = record(tmp_path / "point_0.data", 10e3, 0.8 * thd_sweep.PERIODS / 10e3)
    with pytest.raises(measure.MeasureError, match="transient stopped"):
        thd_sweep.measure_point(path, 10e3)
    with pytest.raises(measure.MeasureError, match="no record"):
        thd_sweep.measure_point(tmp_path / "point_1.data", 10e3)


def test_fit_read_and_failed_bench_reason():
    fit = thd_sweep.read_fit(MODEL, "tt")
    assert (fit["thd_model_dbc"], fit["thd_tr_dbc"], fit["thd_error_db"]) == (-69.17, -99.26, 30.09)
    assert fit["params"]["gm1"] == 0.00034
    with pytest.raises(thd_sweep.SweepError, match="no fit.json .*output polynomial did not converge"):
        thd_sweep.read_fit(MODEL, "ff_hot")
    with pytest.raises(thd_sweep.SweepError, match="no model bench run"):
        thd_sweep.read_fit(MODEL, "ss_cold")


@pytest.mark.parametrize("change, message", [
    (lambda fit: fit["figures"].pop("thd_tr_dbc"), "thd_tr_dbc is None"),
    (lambda fit: fit["params"].update(gm1="fast"), "parameters not numbers: gm1"),
    (lambda fit: fit.update(vdd=1.8), "not 1.62"),
])
def test_garbled_fit_fails(tmp_path, change, message):
    folder = tmp_path / "model"
    shutil.copytree(MODEL, folder)
    path = folder / "spec" / "model" / "tt_vdd_1.62" / "fit.json"
    fit = json.loads(path.read_text())
    change(fit)
    path.write_text(json.dumps(fit))
    with pytest.raises(thd_sweep.SweepError, match=message):
        thd_sweep.read_fit(folder, "tt")
    path.write_text('{"params": ')
    with pytest.raises(thd_sweep.SweepError, match="fit.json"):
        thd_sweep.read_fit(folder, "tt")


def test_status_met_at_the_limit_and_missed_above():
    fits = {"tt": {"thd_model_dbc": -93.0, "thd_tr_dbc": -99.0, "thd_error_db": 6.0},
            "ff_hot": {"thd_model_dbc": -80.0, "thd_tr_dbc": -94.0, "thd_error_db": 14.0}}
    line = thd_sweep.status_line(fits, 6)
    assert line.startswith("model_thd status missed.")
    assert "At tt the model reads -93.00 dBc and the transistors -99.00 dBc, 6.00 dB apart, met." in line
    assert "14.00 dB apart, missed." in line
    assert thd_sweep.status_line({"tt": fits["tt"]}, 6).startswith("model_thd status met.")
    assert thd_sweep.status_line({"tt": {"error": "x"}}, 6).startswith("model_thd status failed.")


def test_csv_header_and_a_failed_point_kept(tmp_path):
    path = tmp_path / "thd_sweep.csv"
    fits = {"tt": {"thd_model_dbc": -69.17, "thd_tr_dbc": -99.26, "thd_error_db": 30.09},
            "ff_hot": {"error": "the model bench wrote no fit.json (model_bench: stop)"}}
    results = [("tt", 1.2, 10e3, -69.17, None), ("tt", 1.4, 1e6, None, "ngspice wrote no record"),
               ("ff_hot", 0.1, 1e3, None, "no fitted model, stop")]
    thd_sweep.write_csv(path, fits, ("ff_hot", -93.84), results, 6, "extracted", "commit abc1234")
    lines = path.read_text().splitlines()
    assert lines[0] == "# Generated by almond/thd_sweep.py (make thd-sweep) at commit abc1234. Do not edit."
    assert "fitted to the extracted transistors at tt and ff_hot. ff_hot is the worst corner" in lines[1]
    assert lines[3].startswith("# model_thd status failed.")
    assert lines[4] == ",".join(thd_sweep.CSV_FIELDS)
    rows = list(csv.reader(lines[5:]))
    assert rows == [["tt", "1.62", "1.2", "10000", "-69.17", "ok", ""],
                    ["tt", "1.62", "1.4", "1000000", "", "failed", "ngspice wrote no record"],
                    ["ff_hot", "1.62", "0.1", "1000", "", "failed", "no fitted model, stop"]]


def test_failed_bench_still_writes_the_record(tmp_path):
    thd = tmp_path / "thd" / "spec"
    thd.mkdir(parents=True)
    shutil.copy(VALUES, thd / "values.csv")
    model = tmp_path / "model"
    shutil.copytree(MODEL, model)
    (model / "spec" / "model" / "tt_vdd_1.62" / "fit.json").unlink()
    (model / "spec" / "model" / "tt_vdd_1.62" / "command.log").write_text("model_bench: fit stopped\n")
    out, png = tmp_path / "thd_sweep.csv", tmp_path / "thd_sweep.png"
    with pytest.raises(SystemExit, match=f"failures, recorded in {out}"):
        thd_sweep.main(["run", "--thd", str(tmp_path / "thd"), "--model", str(model), "--csv", str(out),
                        "--png", str(png), "--config", CONFIG, "--work", str(tmp_path / "work")])
    text = out.read_text()
    assert "model_thd status failed." in text
    rows = list(csv.reader(line for line in text.splitlines() if line.startswith(("tt,", "ff_hot,"))))
    grid = len(thd_sweep.VPP) * len(thd_sweep.FREQ)
    assert len(rows) == 2 * grid
    assert all(row[4:6] == ["", "failed"] and row[6].startswith("no fitted model") for row in rows)
    assert png.stat().st_size > 0
