import pytest

from almond import model_bench


def test_miller_capacitance_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(model_bench.BenchError, match="PDK_ROOT is not set"):
        model_bench.mim_cc("tests/cases/extracted_small.spice", "typ")
