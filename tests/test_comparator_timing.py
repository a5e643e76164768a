import pytest

from conftest import xschem_netlist
from nunquant import spice


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return xschem_netlist("design/xschem/comparator.sch", tmp_path_factory.mktemp("netlist"), "comparator.spice")


def hold_run(netlist, workdir, corner, **params):
    figures, _ = spice.run_deck("benches/comparator_hold.sp", [netlist], spice.corners()[corner], workdir, params)
    return figures


def test_decision_at_5_mv_fits_the_high_phase_at_ss_cold(netlist, tmp_path):
    figures = hold_run(netlist, tmp_path, "ss_cold", tap=1)
    assert 0.2 < figures["decision_ns"] < 0.8
    assert figures["hold_ps"] < 100


def test_a_decision_that_never_comes_prints_no_figure(netlist, tmp_path):
    # 5 mV on the wrong side: q never rises after the second edge
    figures = hold_run(netlist, tmp_path, "tt", tap=8, overdrive=-0.005)
    assert "decision_ns" not in figures and "hold_ps" not in figures


@pytest.mark.xfail(reason="listed miss: the preamplifier is still on the wrong side 1.45 ns after a 205 mV step", strict=True)
def test_5_mv_is_decided_after_a_full_scale_step(netlist, tmp_path):
    figures = hold_run(netlist, tmp_path, "tt", tap=8, before=-0.2)
    assert figures["decision_ns"] < 0.8


def test_preamplifier_gain_agrees_with_the_gm_ratio(netlist, tmp_path):
    # ac gain against gm of one input device over gm of one load, from the operating point
    corner = spice.corners()["tt"]
    ac, _ = spice.run_deck("benches/comparator_preamp_ac.sp", [netlist], corner, tmp_path / "ac", {"tap": 8})
    op, _ = spice.run_deck("benches/comparator_op.sp", [netlist], corner, tmp_path / "op", {"tap": 8})
    assert ac["preamp_gain"] == pytest.approx(op["pair_gm_us"] / op["load_gm_us"], rel=0.15)
    assert 200 < ac["preamp_mhz"] < 2000
