"""Known-answer and bad-input tests of almond.measure."""
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from almond import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
TAU_SETTLE = np.log(1000)
TAU_SLEW = 0.1 / np.log(0.9 / 0.8)
LO, HI = 0.65, 1.15
EDGE = 5e-9


def write(path, names, *cols):
    """Write columns as ngspice wrdata with wr_singlescale and wr_vecnames."""
    rows = "".join(" ".join(f"{x: .9e}" for x in r) + "\n" for r in zip(*cols))
    path.write_text(" ".join(names) + "\n" + rows)
    return path


def ngspice_times(stop, tmax, seed, breaks=()):
    """Non-uniform steps between 0.2 and 1 tmax, landing on breakpoints."""
    rng = np.random.default_rng(seed)
    t = np.cumsum(rng.uniform(0.2, 1.0, int(2 * stop / tmax) + 10) * tmax)
    t = np.concatenate(([0.0], t[t < stop], [stop], breaks))
    return np.unique(t[t <= stop])


def sine_file(path, freq=10e3, harmonics=(), periods=7.3, per_period=150, seed=1):
    """0.25 V sine on 0.9 V with harmonics given as (order, dBc)."""
    t = ngspice_times(periods / freq, 1 / (freq * per_period), seed)
    phase = np.random.default_rng(seed).uniform(0, 2 * np.pi, 11)
    v = 0.9 + 0.25 * np.sin(2 * np.pi * freq * t + phase[1])
    for n, dbc in harmonics:
        v += 0.25 * 10 ** (dbc / 20) * np.sin(2 * np.pi * n * freq * t + phase[n])
    return write(path, ["time", "v(out)"], t, v)


def step_file(path, taus, first="fall", seg=2e-6, t0=0.5e-6, seed=2, tmax=1e-9):
    """Ideal 5 ns input pulse train into a first-order inverting output.

    taus are the output time constants edge by edge, first is the
    output's first direction. Each output edge starts at the input's
    midpoint crossing.
    """
    starts = t0 + seg * np.arange(len(taus))
    stop = starts[-1] + seg
    t = ngspice_times(stop, tmax, seed, np.concatenate((starts, starts + EDGE)))
    now = LO if first == "fall" else HI
    vin, vout = np.full_like(t, now), np.full_like(t, LO + HI - now)
    for ts, tau in zip(starts, taus):
        new = LO + HI - now
        after, later = t >= ts, t >= ts + EDGE / 2
        vin[after] = now + (new - now) * np.clip((t[after] - ts) / EDGE, 0, 1)
        final = LO + HI - new
        vout[later] = final + (vout[later][0] - final) * np.exp(-(t[later] - ts - EDGE / 2) / tau)
        now = new
    return write(path, ["time", "v(in)", "v(out)"], t, vin, vout)


def run(*args):
    """The command line as the benches call it."""
    p = subprocess.run([sys.executable, "-m", "almond.measure", *map(str, args)],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    return p.returncode, p.stdout, p.stderr


def call(capsys, *args):
    """The same entry point in process, for speed."""
    try:
        measure.main([str(a) for a in args])
        code = 0
    except SystemExit as e:
        code = e.code if isinstance(e.code, int) else 1
        if isinstance(e.code, str):
            print(e.code, file=sys.stderr)
    out, err = capsys.readouterr()
    return code, out, err


def figures(code, out, err):
    assert code == 0, err
    assert not err
    got = dict(FIGURE.findall(out))
    assert len(got) == len(out.splitlines())
    return {k: float(v) for k, v in got.items()}


def failed(code, out, err, words=""):
    assert code == 1
    assert err.startswith("measure: "), err
    assert words in err
    assert not re.search(r"\w+\s*=", out), out


@pytest.mark.parametrize("freq, dbc", [(10e3, -60), (1e3, -80)])
def test_thd_third_harmonic(capsys, tmp_path, freq, dbc):
    f = sine_file(tmp_path / "thd.txt", freq, [(3, dbc)])
    got = figures(*call(capsys, "thd", f, "--freq", freq))
    assert got["thd_dbc"] == pytest.approx(dbc, abs=1)


def test_thd_sums_harmonic_powers(capsys, tmp_path):
    f = sine_file(tmp_path / "thd.txt", harmonics=[(2, -60), (3, -60), (10, -60)])
    got = figures(*call(capsys, "thd", f))
    assert got["thd_dbc"] == pytest.approx(-60 + 10 * np.log10(3), abs=0.2)


def test_thd_pure_sine(capsys, tmp_path):
    got = figures(*call(capsys, "thd", sine_file(tmp_path / "thd.txt")))
    assert got["thd_dbc"] < -100


def test_thd_cli_six_periods(tmp_path):
    f = sine_file(tmp_path / "thd.txt", harmonics=[(3, -60)], periods=6)
    code, out, err = run("thd", f)
    assert list(figures(code, out, err)) == ["thd_dbc"]
    assert re.fullmatch(r"thd_dbc = -?[0-9.]+\n", out)


def test_thd_wrong_freq(capsys, tmp_path):
    f = sine_file(tmp_path / "thd.txt", harmonics=[(3, -60)])
    failed(*call(capsys, "thd", f, "--freq", 20e3), "no fundamental")


def test_thd_no_fundamental(capsys, tmp_path):
    t = ngspice_times(1e-3, 1e-6, 3)
    failed(*call(capsys, "thd", write(tmp_path / "dc.txt", ["time", "v(out)"], t, 0.9 + 0 * t)),
           "no fundamental")


def test_thd_buried_fundamental(capsys, tmp_path):
    t = ngspice_times(1e-3, 1e-6, 3)
    v = 0.9 + 1e-3 * np.sin(2 * np.pi * 1e4 * t) + 0.1 * np.sin(2 * np.pi * 3.7e4 * t)
    failed(*call(capsys, "thd", write(tmp_path / "noise.txt", ["time", "v(out)"], t, v)), "buried")


def test_thd_coarse_steps(capsys, tmp_path):
    f = sine_file(tmp_path / "thd.txt", harmonics=[(3, -60)], per_period=20)
    failed(*call(capsys, "thd", f), "period/50")


@pytest.mark.parametrize("tau", [5e-9, 30e-9])
def test_step_first_order(capsys, tmp_path, tau):
    """The short tau also pins settling to the input's midpoint crossing."""
    f = step_file(tmp_path / "step.txt", [tau, tau], seg=100 * tau, tmax=tau / 30)
    got = figures(*call(capsys, "step", f))
    assert list(got) == ["slew_rise_v_us", "slew_fall_v_us", "settle_ns"]
    slew = TAU_SLEW * 0.5 / tau / 1e6
    assert got["slew_rise_v_us"] == pytest.approx(slew, rel=0.02)
    assert got["slew_fall_v_us"] == pytest.approx(slew, rel=0.02)
    assert got["settle_ns"] == pytest.approx(TAU_SETTLE * tau * 1e9, rel=0.02)
    assert TAU_SLEW == pytest.approx(0.849, abs=1e-3)
    assert TAU_SETTLE == pytest.approx(6.9, abs=0.01)


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_step_unequal_slews(capsys, tmp_path, first):
    fast, slow = 20e-9, 60e-9
    f = step_file(tmp_path / "step.txt", [fast, slow], first=first)
    got = figures(*call(capsys, "step", f))
    other = {"rise": "fall", "fall": "rise"}[first]
    assert got[f"slew_{first}_v_us"] == pytest.approx(TAU_SLEW * 0.5 / fast / 1e6, rel=0.02)
    assert got[f"slew_{other}_v_us"] == pytest.approx(TAU_SLEW * 0.5 / slow / 1e6, rel=0.02)
    assert got["settle_ns"] == pytest.approx(TAU_SETTLE * slow * 1e9, rel=0.02)


def test_step_worst_of_several_edges(capsys, tmp_path):
    taus = [20e-9, 30e-9, 40e-9, 25e-9]
    got = figures(*call(capsys, "step", step_file(tmp_path / "step.txt", taus, first="rise")))
    assert got["slew_rise_v_us"] == pytest.approx(TAU_SLEW * 0.5 / 40e-9 / 1e6, rel=0.02)
    assert got["slew_fall_v_us"] == pytest.approx(TAU_SLEW * 0.5 / 30e-9 / 1e6, rel=0.02)
    assert got["settle_ns"] == pytest.approx(TAU_SETTLE * 40, rel=0.02)


def test_step_cli(tmp_path):
    code, out, err = run("step", step_file(tmp_path / "step.txt", [20e-9, 60e-9], first="rise"))
    got = figures(code, out, err)
    assert got["slew_rise_v_us"] > 2.9 * got["slew_fall_v_us"]


def test_step_one_edge(capsys, tmp_path):
    failed(*call(capsys, "step", step_file(tmp_path / "s.txt", [30e-9], first="rise")),
           "no falling output edge")


def test_step_no_edge(capsys, tmp_path):
    t = ngspice_times(2e-6, 1e-9, 4)
    f = write(tmp_path / "s.txt", ["time", "v(in)", "v(out)"], t, 0.9 + 0 * t, 0.9 + 0 * t)
    failed(*call(capsys, "step", f), "only one level")


def test_step_tiny_output(capsys, tmp_path):
    f = step_file(tmp_path / "s.txt", [30e-9, 30e-9])
    t, vin, vout = measure.read_wrdata(f, 3).T
    write(f, ["time", "v(in)", "v(out)"], t, vin, 0.9 + 0.004 * (vout - 0.9))
    failed(*call(capsys, "step", f), "too small")


def test_step_segment_too_short(capsys, tmp_path):
    f = step_file(tmp_path / "s.txt", [30e-9, 300e-9])
    failed(*call(capsys, "step", f), "last 10 %")


def test_step_record_cut_before_settling(capsys, tmp_path):
    f = step_file(tmp_path / "s.txt", [30e-9, 30e-9])
    lines = f.read_text().splitlines(keepends=True)
    end = next(i for i, s in enumerate(lines[1:], 1) if float(s.split()[0]) > 2.6e-6)
    f.write_text("".join(lines[:end]))
    failed(*call(capsys, "step", f), "last 10 %")


def damage(path, how):
    lines = path.read_text().splitlines(keepends=True)
    mid = len(lines) // 2
    if how == "cut_fields":
        lines[-1] = lines[-1][: lines[-1].rindex(" ") - 3]
    elif how == "cut_number":
        lines[-1] = lines[-1].rstrip()[:-3]
    elif how == "garbled":
        lines[mid] = lines[mid][:20] + "#%!" + lines[mid][23:]
    elif how == "extra_field":
        lines[mid] = lines[mid].rstrip() + " 0.9\n"
    elif how == "nan":
        lines[mid] = lines[mid].split()[0] + " nan 0.9\n"
    elif how == "inf":
        lines[mid] = lines[mid].split()[0] + " 1.15 inf\n"
    elif how == "backwards":
        lines[mid], lines[mid + 1] = lines[mid + 1], lines[mid]
    elif how == "no_header":
        lines = lines[1:]
    path.write_text("".join(lines))
    return path


@pytest.mark.parametrize("how, words", [
    ("cut_fields", "2 fields"), ("cut_number", "non-numeric"), ("garbled", "non-numeric"),
    ("extra_field", "4 fields"), ("nan", "NaN"), ("inf", "inf"),
    ("backwards", "not strictly increasing"), ("no_header", "header")])
def test_damaged_step_file(capsys, tmp_path, how, words):
    f = step_file(tmp_path / "s.txt", [30e-9, 30e-9])
    figures(*call(capsys, "step", f))
    failed(*run("step", damage(f, how)), words)


@pytest.mark.parametrize("mode, name, words", [
    ("thd", "measure_empty.txt", "empty"), ("step", "measure_empty.txt", "empty"),
    ("thd", "measure_header_only_thd.txt", "no data rows"),
    ("step", "measure_header_only_step.txt", "no data rows")])
def test_case_files(mode, name, words):
    assert (CASES / name).exists()
    failed(*run(mode, CASES / name), words)


def test_missing_file(tmp_path):
    failed(*run("step", tmp_path / "none.txt"), "cannot read")


def test_thd_too_short(tmp_path):
    f = sine_file(tmp_path / "thd.txt", harmonics=[(3, -60)], periods=5.5)
    failed(*run("thd", f), "5.50 periods")


def test_thd_file_given_to_step(tmp_path):
    failed(*run("step", sine_file(tmp_path / "thd.txt")), "header")


def test_bad_usage():
    failed(*run("thd"))
    failed(*run("thd", CASES / "measure_empty.txt", "--freq", "-1"), "bad --freq")


def test_excursion_known_answer():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    out = np.array([0.0, 0.0, 1.8, 1.8, 0.9])
    gates = {"rising": np.array([0.0, 0.0, 1.0, 1.0, 1.0]), "falling": np.array([1.8, 1.8, 1.8, 0.2, 0.2])}
    f = measure.excursion(t, out, gates, 1.8, 0.05)
    assert (f["low"], f["high"], f["final"]) == (0.0, 1.8, 0.9)
    assert f["at_vss"] == pytest.approx(1 + 0.05 / 1.8)
    assert f["at_vdd"] == pytest.approx(0.05 / 1.8 + 1 + 0.05 / 0.9)
    assert (f["rising"], f["falling"]) == (pytest.approx(1.5), pytest.approx(2.5))
    mirrored = measure.excursion(t, 1.8 - out, gates, 1.8, 0.05)
    assert (mirrored["at_vss"], mirrored["at_vdd"]) == (pytest.approx(f["at_vdd"]), pytest.approx(f["at_vss"]))
