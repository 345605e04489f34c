import numpy as np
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


def test_model_card_passes_pd():
    card = model_bench.model_card({"gm1": 3.6e-4})
    assert ".subckt almond_drive vdd vss ibias inp inn out pd\n" in card
    assert "nmodel vdd vss ibias inp inn out pd almond_fit\n" in card


def wake_record(moving=0.0):
    """out at rest until 5 us, then an exponential of 0.1 us to 0.9 V; 20 nA from vdd while pd is high."""
    t = np.linspace(0, 14e-6, 14001)
    out = np.where(t < 5e-6, 0.0935, 0.9 - 0.8065 * np.exp(-(t - 5e-6) / 0.1e-6)) + moving * t / 14e-6
    ivdd = np.where(t < 2e-6, -20e-9, -450e-6)
    return t, out, ivdd


def test_wake_time_known_answer():
    wake_us, pd_ua = model_bench.wake_figures(*wake_record())
    assert wake_us == pytest.approx(3.0 + 0.1 * np.log(0.8065 / 0.5e-3), abs=2e-3)
    assert pd_ua == pytest.approx(0.02, rel=1e-3)


def test_wake_time_refuses_an_output_that_still_moves():
    with pytest.raises(model_bench.BenchError, match="still moves"):
        model_bench.wake_figures(*wake_record(moving=2e-3))


def test_wake_time_refuses_a_short_record():
    t, out, ivdd = wake_record()
    with pytest.raises(model_bench.BenchError, match="record runs"):
        model_bench.wake_figures(t[:10000], out[:10000], ivdd[:10000])


def wake_stub(monkeypatch, tmp_path, wake_of_tau):
    """Each model run is a folder whose wake-up time in us is wake_of_tau(tau_wake)."""
    params = {"tau_wake": 3.48e-6 / model_bench.WAKE_PER_TAU}

    def wake_run(folder, name, text):
        (tmp_path / name).mkdir()
        return tmp_path / name, (wake_of_tau(params["tau_wake"]), 0.0)
    monkeypatch.setattr(model_bench, "wake_run", wake_run)
    return params


def test_wake_constant_fitted(monkeypatch, tmp_path):
    params = wake_stub(monkeypatch, tmp_path, lambda tau: 0.6e6 * tau + 0.4)
    got, ended = model_bench.tune_wake(tmp_path, "header", params, 3.48)
    assert ended == "fitted"
    assert got == pytest.approx(3.48, rel=model_bench.WAKE_TOL)
    assert params["tau_wake"] == pytest.approx((3.48 - 0.4) / 0.6e6, rel=0.02)
    assert (tmp_path / "model_wake").is_dir()


def test_wake_constant_that_does_not_converge_fails(monkeypatch, tmp_path):
    params = wake_stub(monkeypatch, tmp_path, lambda tau: 3.48 * (1.5 if tau > 4.6e-6 else 0.6))
    with pytest.raises(model_bench.BenchError, match="did not reach"):
        model_bench.tune_wake(tmp_path, "header", params, 3.48, rounds=4)


def test_wake_run_without_its_record_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(model_bench, "run", lambda folder, name, text: (tmp_path, {}))
    with pytest.raises(model_bench.BenchError, match="wake.data"):
        model_bench.wake_run(tmp_path, "tr_wake", "deck")
