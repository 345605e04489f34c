import pytest

from almond import model_bench


def test_miller_capacitance_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(model_bench.BenchError, match="PDK_ROOT is not set"):
        model_bench.mim_cc("tests/cases/extracted_small.spice", "typ")


def phase_stub(monkeypatch, tmp_path, model_phase):
    """The transistors' loop reads 98 deg at 12 MHz, the model's model_phase(cin_n).
    More capacitance at inn lowers the model's phase."""
    params = {"cin_n": 5e-15, "cin_d": 10e-15}
    monkeypatch.setattr(model_bench, "run", lambda folder, name, text: (tmp_path / name, {}))

    def phase(folder, f3=None):
        return (12e6, 98.0) if folder.name == "tr_openloop" else (f3, model_phase(params["cin_n"]))
    monkeypatch.setattr(model_bench, "closed_loop_phase", phase)
    return params


def test_input_capacitance_fitted_to_the_loop_phase(monkeypatch, tmp_path):
    params = phase_stub(monkeypatch, tmp_path, lambda c: 101.0 - 2e14 * c)
    miss = model_bench.tune_input(tmp_path, "header", params)
    assert params["cin_n"] == pytest.approx(15e-15, rel=0.02)
    assert abs(miss) < 0.2


def test_input_capacitance_held_at_zero(monkeypatch, tmp_path):
    params = phase_stub(monkeypatch, tmp_path, lambda c: 97.0 - 2e14 * c)
    miss = model_bench.tune_input(tmp_path, "header", params)
    assert params["cin_n"] == 0
    assert miss == pytest.approx(-1.0)


def test_input_capacitance_that_does_not_move_the_phase_fails(monkeypatch, tmp_path):
    params = phase_stub(monkeypatch, tmp_path, lambda c: 100.0)
    with pytest.raises(model_bench.BenchError, match="did not reach"):
        model_bench.tune_input(tmp_path, "header", params)
