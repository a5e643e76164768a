import json
from pathlib import Path

import pytest

from conftest import xschem_netlist
from nunquant import spice, study

CASE = "tests/cases/comparator_averaging_double_tail.spice"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return xschem_netlist("design/xschem/comparator_averaging.sch", tmp_path_factory.mktemp("netlist"),
                          "comparator_averaging.spice")


def run(deck, netlist, workdir, corner, **params):
    figures, _ = spice.run_deck(deck, [netlist], spice.corners()[corner], workdir, params)
    return figures


def test_the_study_netlist_holds_the_drawn_devices(netlist):
    drawn = sorted(line for line in Path(netlist).read_text().splitlines() if line.startswith("X"))
    studied = sorted(line for line in Path(CASE).read_text().splitlines()
                     if line.startswith("X") and not line.startswith("XMmb "))
    assert drawn == studied


def test_2_mv_after_a_cycle_2_mv_on_the_other_side_is_decided_within_the_high_phase_at_ss_cold(netlist, tmp_path):
    figures = run("benches/comparator_averaging_hold.sp", netlist, tmp_path, "ss_cold",
                  tap=8, overdrive=0.002, before=-0.002)
    assert figures["decision_ns"] <= 0.8


def test_the_loop_step_decision_passes_at_its_slowest_case_and_fails_with_the_overdrive_reversed(netlist, tmp_path):
    case = {"tap": 8, "vcm": 0.57, "dir": -1}
    passed = run("benches/comparator_averaging_loop_step.sp", netlist, tmp_path / "right", "ss_cold", **case)
    assert 0.3 < passed["decision_ns"] <= 0.8
    reversed_ = run("benches/comparator_averaging_loop_step.sp", netlist, tmp_path / "wrong", "ss_cold",
                    overdrive=-0.005, **case)
    assert "decision_ns" not in reversed_


def test_the_held_trip_point_agrees_with_clocked_decisions_on_either_side_of_it(netlist, tmp_path):
    # the offset bench's trip point, then the decision bench 1.5 mV above and below it with the same taps held
    case = {"tap": 1, "vcm": 0.57}
    trip = run("benches/comparator_averaging_offset.sp", netlist, tmp_path / "trip", "ss_cold", ladder=0.6, **case)
    assert abs(trip["offset_mv"]) <= 3.0
    above = run("benches/comparator_averaging_decision.sp", netlist, tmp_path / "above", "ss_cold",
                dir=1, overdrive=(trip["offset_mv"] + 1.5) / 1000, **case)
    below = run("benches/comparator_averaging_decision.sp", netlist, tmp_path / "below", "ss_cold",
                dir=1, overdrive=(trip["offset_mv"] - 1.5) / 1000, **case)
    assert "decision_ns" in above
    assert "decision_ns" not in below


def test_the_tap_and_input_currents_agree_with_the_network_by_hand(netlist, tmp_path):
    size = json.loads(Path("design/sizing.json").read_text())["comparator_averaging"]["devices"]["refpb"]
    ohms = study.network_resistance(size)
    figures = run("benches/comparator_averaging_load.sp", netlist, tmp_path, "tt", tap=1)
    # at threshold 1 refp sits at 0.425 V and vin at 0.775 V, so (refp - vin) / 2R flows from refp into the cell
    expected = -1e6 * 0.35 / (2 * ohms)
    assert figures["refp_ua"] == pytest.approx(expected, rel=0.03)
    assert figures["vip_ua"] == pytest.approx(expected, rel=0.03)
    assert 0 < figures["refp_kick_fc"] < 20
