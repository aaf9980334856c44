"""Known-answer tests for the figures of the power-down bench."""

import pytest

from benches import pd
from benches.common import culvet_bench as bench
from benches.common.culvet_bench import BenchError

VDD = 1.95
OFF = {"v(xdut.pdh)": VDD, "v(xdut.g)": VDD, "v(vref1)": 1e-6, "v(vref2)": 2e-6, "v(vref_rdy)": 3e-6}
LEAVES = {"xpd": 0.03e-9, "xcore": 0.07e-9, "xstart": 0.015e-9, "xboost": 0.09e-9, "xstartr": 0.005e-9}


def fake_runs(monkeypatch, total, leaves=LEAVES, state=OFF, vccd_current=-0.52e-9, sequencer=0.5e-9):
    """Stand in for ngspice: the analog blocks draw TOTAL from VDD, each leaf its share, and the
    sequencer SEQUENCER of the VCCD current."""
    def operating_point(corner, name, title, macro, columns, extra=""):
        if name == "pd":
            return state | {"i(vdd)": -total, "i(vccd)": vccd_current, "i(vseq)": sequencer}
        return state | {f"i(vleaf_{leaf})": current for leaf, current in leaves.items()}

    monkeypatch.setattr(pd, "operating_point", operating_point)
    monkeypatch.setattr(bench, "split_supply", lambda text, cell, supply: ("", list(leaves)))
    return bench.Corner(None, None, None, VDD, 1.6, 70.0)


def test_figures_and_signs(monkeypatch):
    figures = pd.measure(fake_runs(monkeypatch, 0.21e-9))
    assert figures["ipd_na"] == pytest.approx(0.73, rel=1e-9)
    assert figures["ipd_vdd_na"] == pytest.approx(0.21, rel=1e-9)
    assert figures["ipd_vccd_na"] == pytest.approx(0.52, rel=1e-9)
    assert figures["iseq_na"] == pytest.approx(0.5, rel=1e-9)
    assert figures["ipd_core_na"] == pytest.approx(0.07, rel=1e-9)
    assert figures["ipd_boost_na"] == pytest.approx(0.09, rel=1e-9)
    assert figures["ipd_startup_na"] == pytest.approx(0.015, rel=1e-9)
    assert figures["ipd_startup_replica_na"] == pytest.approx(0.005, rel=1e-9)
    assert figures["ipd_pd_na"] == pytest.approx(0.03, rel=1e-9)


@pytest.mark.parametrize("total", [0.42e-9, 0.105e-9, -0.21e-9])
def test_leaves_must_add_up(monkeypatch, total):
    with pytest.raises(BenchError, match="not the same circuit"):
        pd.measure(fake_runs(monkeypatch, total))


@pytest.mark.parametrize("node, value", [("v(xdut.pdh)", 0.5), ("v(xdut.g)", 0.2), ("v(vref1)", 0.28),
                                         ("v(vref2)", 0.57), ("v(vref_rdy)", 1.2)])
def test_fails_outside_power_down(monkeypatch, node, value):
    with pytest.raises(BenchError, match="not in the power-down state"):
        pd.measure(fake_runs(monkeypatch, 0.21e-9, state=OFF | {node: value}))


def test_missing_sequencer_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pd, "SEQUENCER_CELLS", tmp_path / "culvet_seq_cells.spice")
    with pytest.raises(BenchError, match="make seq-cells"):
        pd.circuit(bench.Corner(None, None, None, VDD, 1.6, 70.0), (15, 15), "")


def test_new_leaf_keeps_its_instance_name(monkeypatch):
    leaves = LEAVES | {"xtap": 0.01e-9}
    figures = pd.measure(fake_runs(monkeypatch, 0.22e-9, leaves=leaves))
    assert figures["ipd_tap_na"] == pytest.approx(0.01, rel=1e-9)
