import os
from pathlib import Path

import pytest

from almond import gmid, model_bench, oppoint, spice
from almond.cells import Corner

CASES = Path(__file__).parent / "cases" / "spice"


def deck(name):
    return (CASES / name).read_text()


@pytest.fixture
def failing_ngspice(monkeypatch):
    monkeypatch.setenv("PATH", f"{CASES / 'bin'}{os.pathsep}{os.environ['PATH']}")


def test_printed_figures_read_back(tmp_path):
    values = spice.run(tmp_path, deck("good.sp"))
    assert values["v(mid)"] == [pytest.approx(0.5)]
    assert values["gain"] == [pytest.approx(2.0)] * 2
    assert (tmp_path / "run.log").read_text()


def test_the_word_error_in_a_title_is_no_error_line(tmp_path):
    values = spice.run(tmp_path, deck("error_in_title.sp"))
    assert "gain error of a divider" in (tmp_path / "run.log").read_text()
    assert values["gain_error_pct"] == [pytest.approx(0.0, abs=1e-9)]


def test_status_fails(tmp_path, failing_ngspice):
    with pytest.raises(spice.SpiceError, match=r"status 1\).*\n.*cannot read the deck"):
        spice.run(tmp_path, deck("good.sp"))


def test_unreadable_deck_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"status 1\)(.|\n)*nowhere\.spice"):
        spice.run(tmp_path, deck("missing_include.sp"))


def test_error_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match=r"ngspice failed \(Error: no such device or model name r9\)"):
        spice.run(tmp_path, deck("error_line.sp"))


@pytest.mark.parametrize("name, line", [("garbled_dots.sp", "gain = 1.2.3"), ("garbled_word.sp", "gain = abc")])
def test_garbled_value_fails(tmp_path, name, line):
    with pytest.raises(spice.SpiceError, match=f"garbled value line '{line}'"):
        spice.run(tmp_path, deck(name))


def test_callers_keep_their_errors(tmp_path, failing_ngspice, monkeypatch):
    with pytest.raises(model_bench.BenchError, match=r"^tr_step: ngspice failed \(status 1\)"):
        model_bench.run(tmp_path, "tr_step", deck("good.sp"))
    with pytest.raises(oppoint.SimError, match=r"^op at tt: ngspice failed \(status 1\)"):
        oppoint.run(deck("good.sp"), "op at tt", tmp_path / "op")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    corner = Corner("tt", "tt", 1.8, 27.0, "typ")
    with pytest.raises(gmid.GmidError, match=r"^nfet_01v8 at tt: ngspice failed \(status 1\)"):
        gmid.run("nfet_01v8", corner, [0.5], tmp_path)
