from pathlib import Path

import pytest

from conftest import xschem_netlist
from nunquant import spice


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return xschem_netlist("design/xschem/comparator.sch", tmp_path_factory.mktemp("netlist"), "comparator.spice")


DOUBLE_TAIL = "tests/cases/comparator_double_tail.spice"
CLOCK_HELD_LOW = """\
.subckt comparator vdd vss vip vin refp refn ibias clk q qb
xcore vdd vss vip vin refp refn ibias vss q qb comparator_core
.ends
"""


def clock_held_low(netlist, folder):
    """The comparator with its clk input tied to vss, as two netlists."""
    core = folder / "core.spice"
    core.write_text(Path(netlist).read_text().replace(".subckt comparator ", ".subckt comparator_core "))
    wrapper = folder / "wrapper.spice"
    wrapper.write_text(CLOCK_HELD_LOW)
    return [core, wrapper]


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


def decision_run(netlists, workdir, corner, **params):
    figures, _ = spice.run_deck("benches/comparator_decision.sp", netlists, spice.corners()[corner], workdir, params)
    return figures


@pytest.mark.parametrize("direction", [1, -1])
def test_a_comparator_without_memory_decides_after_a_full_scale_step(tmp_path, direction):
    # the dynamic first stage resets every cycle, so the step before the falling edge is forgotten
    figures = decision_run([DOUBLE_TAIL], tmp_path, "tt", tap=8, dir=direction)
    assert 0.2 < figures["decision_ns"] < 0.8


def test_a_decision_on_the_wrong_side_prints_no_figure(tmp_path):
    # 5 mV below the threshold after -0.4 V: q stays low, so the decision above the threshold never comes
    assert "decision_ns" not in decision_run([DOUBLE_TAIL], tmp_path, "tt", tap=8, overdrive=-0.005)


def test_a_comparator_that_never_decides_prints_no_figure(tmp_path):
    assert "decision_ns" not in decision_run(clock_held_low(DOUBLE_TAIL, tmp_path), tmp_path / "run", "tt", tap=8)


@pytest.mark.xfail(reason="listed miss: the tail of the pair whose gate fell slews on 10 uA, so q never changes "
                          "after a full-scale step at any corner", strict=True)
@pytest.mark.parametrize("direction", [1, -1])
def test_the_comparator_decides_after_a_full_scale_step(netlist, tmp_path, direction):
    figures = decision_run([netlist], tmp_path, "tt", tap=8, dir=direction)
    assert figures["decision_ns"] < 0.8


def test_supply_current_without_clock_is_the_three_bias_branches(netlist, tmp_path):
    # by hand: ibias and the two tails mirrored one to one, 10 uA each; the clocked latch only adds to it
    corner = spice.corners()["tt"]
    still, _ = spice.run_deck("benches/comparator_power.sp", clock_held_low(netlist, tmp_path), corner,
                              tmp_path / "still", {"tap": 8})
    clocked, _ = spice.run_deck("benches/comparator_power.sp", [netlist], corner, tmp_path / "clocked", {"tap": 8})
    assert still["supply_ua"] == pytest.approx(30.0, rel=0.1)
    assert clocked["supply_ua"] > still["supply_ua"] + 20


def setup_run(netlists, workdir, corner, **params):
    figures, _ = spice.run_deck("benches/comparator_setup.sp", netlists, spice.corners()[corner], workdir, params)
    return figures


def test_setup_time_agrees_with_the_decision_bench(netlist, tmp_path):
    # the latest passing step found by the bisection decides in the decision bench, 20 ps later it does not
    setup = setup_run([netlist], tmp_path / "setup", "tt", tap=8, swing=0.01)["setup_ns"]
    assert 0.5 < setup < 1.5
    latest = 2.525 - setup
    assert "decision_ns" in decision_run([netlist], tmp_path / "in_time", "tt", tap=8, swing=0.01, step=f"{latest:.4f}n")
    assert "decision_ns" not in decision_run([netlist], tmp_path / "late", "tt", tap=8, swing=0.01,
                                             step=f"{latest + 0.02:.4f}n")


def test_setup_time_grows_with_the_step(netlist, tmp_path):
    small = setup_run([netlist], tmp_path / "small", "tt", tap=8, swing=0.01)["setup_ns"]
    large = setup_run([netlist], tmp_path / "large", "tt", tap=8, swing=0.05)["setup_ns"]
    assert large > small + 0.2


def test_a_comparator_without_memory_needs_little_setup_after_a_full_scale_step(tmp_path):
    assert setup_run([DOUBLE_TAIL], tmp_path, "tt", tap=8, swing=0.4)["setup_ns"] < 0.3


def test_setup_time_of_a_comparator_that_never_decides_prints_no_figure(tmp_path):
    assert "setup_ns" not in setup_run(clock_held_low(DOUBLE_TAIL, tmp_path), tmp_path / "run", "tt", tap=8)
