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


CELLS = "tests/cases/pga_cells.spice"


@pytest.fixture
def unit_mim(monkeypatch):
    """1 fF/um2 and no edge growth, so that a w x l unit reads w l fF."""
    monkeypatch.setenv("PDK_ROOT", "/nowhere")
    monkeypatch.setattr(model_bench, "mim", lambda root, setting: (1e-15, 0.0))


def test_cell_lines_follow_the_hierarchy():
    lines = model_bench.cell_lines(CELLS, "almond_drive")
    assert any(line.startswith("XCP ") for line in lines)
    assert not any(line.startswith("XCF ") for line in lines)


def test_cell_lines_refuse_a_missing_cell():
    with pytest.raises(model_bench.BenchError, match="no subcircuit almond_pga"):
        model_bench.cell_lines(CELLS, "almond_pga")


def test_miller_capacitance_leaves_out_the_gain_block(unit_mim):
    assert model_bench.mim_cc(CELLS, "typ") == pytest.approx(3 * 225e-15)


def test_feedback_capacitor_joins_out_and_ninn(unit_mim):
    assert model_bench.mim_cf(CELLS, "typ") == pytest.approx(676e-15)


def test_ladder_elements_by_kind_without_dummies():
    kinds = model_bench.ladder_elements(CELLS)
    assert kinds == {"sky130_fd_pr__res_high_po w=10 l=30": 2, "sky130_fd_pr__res_high_po_5p73 l=34": 1}


def test_gain_block_drives_one_element_of_each_kind():
    deck = model_bench.gain_block("h.spice", CELLS, 0.9, 0.5, model_bench.ladder_elements(CELLS))
    assert "ve1 e1 0 dc 0.7 ac 1\nxe1 e1 e1 0 sky130_fd_pr__res_high_po_5p73 l=34\n" in deck
    assert "print ce0\n" in deck and "print ce1\n" in deck


def block_values(**change):
    """The gain block at 0.9 V and 0.5 V: 16 units of 1 kOhm and a 5 Ohm switch, 300 Ohm of tap switch,
    4.5 pF on the block, of which 64 elements of 34 fF."""
    i = 0.4 / 16005
    values = {"iladder": i, "vladder": 0.4, "vsw": 5 * i, "cladder": 4.5e-12, "vtap": 300e-6, "ce0": 34e-15}
    values.update(change)
    return values


def test_gain_parts_known_answer():
    parts = model_bench.gain_parts(block_values(), [64], 1.37e-12)
    assert parts["r_u"] == pytest.approx(1000)
    assert parts["r_sw"] == pytest.approx(5)
    assert parts["r_tap"] == pytest.approx(300)
    assert parts["c_u"] == pytest.approx(4 * 34e-15)
    assert parts["c_sw"] == pytest.approx(4.5e-12 - 64 * 34e-15)
    assert parts["c_f"] == 1.37e-12


@pytest.mark.parametrize("change, match", [
    ({"vsw": -1e-4}, "current switch"),
    ({"iladder": 0.0}, "current switch"),
    ({"vtap": 0.0}, "tap switch"),
    ({"cladder": 2e-12}, "poly"),
])
def test_gain_parts_refuse_a_block_that_makes_no_sense(change, match):
    with pytest.raises(model_bench.BenchError, match=match):
        model_bench.gain_parts(block_values(**change), [64], 1.37e-12)


def test_gain_parts_need_every_figure():
    values = block_values()
    del values["ce0"]
    with pytest.raises(model_bench.BenchError, match="printed no ce0"):
        model_bench.gain_parts(values, [64], 1.37e-12)


def test_minus_3db_of_a_first_order_response():
    f = np.logspace(3, 8, 201)
    h = 16 / (1 + 1j * f / 0.9e6)
    assert model_bench.minus_3db(f, h, "pga") == pytest.approx(0.9e6 * np.sqrt(10 ** 0.3 - 1), rel=1e-3)


def test_minus_3db_refuses_a_sweep_that_stays_up():
    f = np.logspace(3, 5, 81)
    with pytest.raises(model_bench.BenchError, match="does not fall 3 dB"):
        model_bench.minus_3db(f, 16 / (1 + 1j * f / 0.9e6), "pga")


def test_pga_bandwidth_runs_transistors_block_and_wrapper(monkeypatch, tmp_path, unit_mim):
    """The transistors' closed loop falls at 0.9 MHz, the wrapper's at 0.88 MHz."""
    decks = {}
    poles = {"tr_pga": 0.9e6, "model_pga": 0.88e6}
    f = np.logspace(3, 8, 201)

    def run(folder, name, text):
        decks[name] = text
        d = tmp_path / name
        d.mkdir()
        if name in poles:
            h = 16 / (1 + 1j * f / poles[name])
            rows = "\n".join(f"{a:.10e} {b.real:.10e} {b.imag:.10e}" for a, b in zip(f, h))
            (d / "cl.data").write_text(f"frequency hcl\n{rows}\n")
            return d, {"vout": 0.9, "vbot": 0.4733} if name == "tr_pga" else {}
        return d, block_values(ce1=40e-15)
    monkeypatch.setattr(model_bench, "run", run)
    bw_tr, bw_model, parts = model_bench.pga_bandwidth(tmp_path, "h.spice", CELLS, {"gm1": 3.6e-4}, "typ")
    assert list(decks) == ["tr_pga", "tr_gain", "model_pga"]
    assert f".include {model_bench.PGA_TOP}\n" in decks["tr_pga"] and " almond_pga\n" in decks["tr_pga"]
    assert "vout out 0 dc 0.9 ac 1\n" in decks["tr_gain"]
    assert f".include {model_bench.PGA_MODEL}\n.param r_u = 1000\n" in decks["model_pga"]
    assert " almond_pga_model\n" in decks["model_pga"] and "almond_fit almond_drive gm1=0.00036" in decks["model_pga"]
    assert bw_model / bw_tr == pytest.approx(0.88 / 0.9, rel=1e-3)
    assert parts["c_f"] == pytest.approx(676e-15)
