import json
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import xschem_netlist
from nunquant import devices, draw, ladder, spice, study

CASE = Path("tests/cases/ladder_undistorted.spice")
IDEAL = 0.4 + 0.025 * np.arange(1, 16)
# the largest round current whose shortest segments stay inside the rppd model's lengths at 4 um
PREDISTORTED_A = 75e-6
UNDISTORTED_A = 0.5e-3


@pytest.fixture(scope="module")
def rppd():
    return devices.load().rppd


@pytest.fixture(scope="module")
def network(rppd):
    size = draw.load_sizing("design/sizing.json", "comparator_averaging")["refna"]
    return size, ladder.resistor_ohms(size, rppd)


@pytest.fixture(scope="module")
def comparator(tmp_path_factory):
    return xschem_netlist("design/xschem/comparator_averaging.sch", tmp_path_factory.mktemp("netlist"),
                          "comparator_averaging.spice")


def ohms_at_length(rppd, length_um, width_um=4.0):
    return rppd.sheet("typ") * length_um / (width_um + rppd.section("typ")["width_bias_um"]) + rppd.end("typ") / width_um


# hand solution

def test_the_predistorted_taps_sit_at_their_ideal_voltages(network):
    _, ohms = network
    taps = ladder.tap_voltages(ladder.predistort(ohms, 0.1e-3), ohms, 0.6)
    assert np.abs(taps - IDEAL).max() < 1e-6


@pytest.mark.parametrize("vcm", [0.57, 0.63])
def test_the_predistorted_thresholds_stay_ideal_when_the_common_mode_moves(network, vcm):
    _, ohms = network
    taps = ladder.tap_voltages(ladder.predistort(ohms, 0.1e-3), ohms, vcm)
    assert np.abs(taps - IDEAL).max() > 1e-3
    assert np.abs(ladder.threshold_errors(taps)).max() < 1e-6


@pytest.mark.parametrize("vcm", [0.57, 0.6])
def test_the_undistorted_hand_solve_matches_the_study(vcm):
    taps_error, thresholds = study.ladder_errors(7600.0, 0.5e-3, vcm)
    taps = ladder.tap_voltages([50.0] * 16, 7600.0, vcm)
    assert taps - IDEAL == pytest.approx(taps_error, abs=1e-12)
    assert ladder.threshold_errors(taps) == pytest.approx(thresholds, abs=1e-12)


def test_segment_currents_of_a_ladder_with_one_tap():
    # by hand: the tap at 0.6 V passes 0.1 V / 10 kohm = 10 uA to vcm 0.5 V, half of it either side of 100 uA
    assert ladder.segment_currents(10e3, 100e-6, vcm=0.5, taps=2) == pytest.approx([95e-6, 105e-6])
    resistances = ladder.predistort(10e3, 100e-6, vcm=0.5, taps=2)
    assert resistances == pytest.approx([0.2 / 95e-6, 0.2 / 105e-6])
    assert ladder.tap_voltages(resistances, 10e3, 0.5) == pytest.approx([0.6], abs=1e-12)


def test_the_end_segments_carry_the_currents_of_the_seven_taps_below_the_middle():
    # by hand: taps 1 to 7 sit 175 mV to 25 mV below vcm, 700 mV in all
    currents = ladder.segment_currents(7000.0, 0.1e-3)
    assert currents[0] == pytest.approx(0.1e-3 + 0.7 / 7000.0)
    assert currents[7:9] == pytest.approx([0.1e-3, 0.1e-3])
    assert currents == pytest.approx(currents[::-1])


# bad inputs

@pytest.mark.parametrize("call, message", [
    (lambda: ladder.segment_currents(0.0, 1e-4), "network resistance"),
    (lambda: ladder.segment_currents(7000.0, 0.0), "ladder current"),
    (lambda: ladder.segment_currents(7000.0, 1e-4, taps=15), "even count"),
    (lambda: ladder.segment_currents(7000.0, 1e-4, taps=0), "even count"),
    # by hand: at vcm 0.8 V segment 16 carries the ladder current less 0.8 V / 10 kohm
    (lambda: ladder.segment_currents(10e3, 79.9e-6, vcm=0.8), "segment 16"),
    (lambda: ladder.predistort(-1.0, 1e-4), "network resistance"),
    (lambda: ladder.tap_voltages([100.0], 7000.0, 0.6), "1 segments"),
    (lambda: ladder.tap_voltages([100.0] * 15 + [0.0], 7000.0, 0.6), "segment 16"),
    (lambda: ladder.tap_voltages([100.0] * 16, 0.0, 0.6), "network resistance"),
    (lambda: ladder.threshold_errors([0.6] * 14), "14 taps"),
])
def test_bad_hand_inputs_are_refused(call, message):
    with pytest.raises(ladder.LadderError, match=message):
        call()


def test_segment_currents_just_inside_the_limit_are_positive():
    assert min(ladder.segment_currents(10e3, 80.1e-6, vcm=0.8)) > 0


def test_lengths_just_inside_the_characterised_range_are_kept(rppd):
    sizes = ladder.segment_sizes([ohms_at_length(rppd, 2.0), ohms_at_length(rppd, 20.0)], rppd)
    assert [size["l"] for size in sizes] == [2.0, 20.0]
    assert sizes[0] == {"w": 4.0, "l": 2.0, "segments": 1}


@pytest.mark.parametrize("length, width, message", [
    (1.995, None, "r1: .* l = 1.995 um"),
    (20.005, None, "r1: .* l = 20.005 um"),
    (5.0, 4.005, "width 4.005 um"),
    (5.0, 0.495, "width 0.495 um"),
])
def test_sizes_just_outside_the_characterised_range_are_refused(rppd, length, width, message):
    with pytest.raises(ladder.LadderError, match=message):
        ladder.segment_sizes([ohms_at_length(rppd, length)], rppd, width)


def test_the_end_segments_of_a_100_ua_ladder_are_shorter_than_the_model_reaches(rppd, network):
    _, ohms = network
    with pytest.raises(ladder.LadderError, match=r"r1: 129\.. ohm needs l = 1\.7"):
        ladder.sizing_entry(ohms, 0.1e-3, rppd)


def test_a_segment_of_no_resistance_is_refused(rppd):
    with pytest.raises(ladder.LadderError, match="segment 2"):
        ladder.segment_sizes([200.0, 0.0], rppd)


# netlist

def test_the_netlist_holds_sixteen_segments_in_a_chain_as_xschem_writes_them(rppd, comparator):
    text = ladder.netlist(ladder.segment_sizes(ladder.predistort(7600.0, PREDISTORTED_A), rppd))
    lines = text.splitlines()
    assert lines[0] == "* written by nunquant.ladder.netlist"
    taps = [f"tap{k}" for k in range(1, 16)]
    assert lines[1].split() == [".subckt", "ladder", "vrefp", "vrefn", *taps, "vss"]
    assert lines[-1] == ".ends"
    shape = re.compile(r"XR\S+ \S+ \S+ vss rppd w=[0-9.]+e-6 l=[0-9.]+e-6 m=1 b=0")
    drawn = [line for line in Path(comparator).read_text().splitlines() if line.startswith("XR")]
    assert drawn and all(shape.fullmatch(line) for line in drawn)
    resistors = [line.split() for line in lines if line.startswith("XR")]
    assert len(resistors) == 16 and all(shape.fullmatch(" ".join(words)) for words in resistors)
    nodes = ["vrefn", *taps, "vrefp"]
    assert [words[:3] for words in resistors] == [[f"XR{k}", nodes[k - 1], nodes[k]] for k in range(1, 17)]


@pytest.mark.parametrize("change, message", [
    (lambda segments: segments[:15], "15 segments"),
    (lambda segments: segments[:1] + [dict(segments[1], segments=2)] + segments[2:], "r2.segments = 2"),
    (lambda segments: segments[:2] + [dict(segments[2], w=0.495)] + segments[3:], "r3.w = 0.495"),
])
def test_a_bad_segment_list_writes_no_netlist(change, message):
    segments = [{"w": 4.0, "l": 3.0, "segments": 1}] * 16
    with pytest.raises(ladder.LadderError, match=message):
        ladder.netlist(change(segments))


def test_the_committed_undistorted_case_is_what_its_function_writes(rppd):
    assert CASE.read_text() == ladder.undistorted(UNDISTORTED_A, rppd)


# the sizing file's entry

def test_the_entry_reads_back_as_it_was_written(rppd, network, tmp_path):
    _, ohms = network
    entry = ladder.sizing_entry(ohms, PREDISTORTED_A, rppd)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"ladder": entry}))
    found = ladder.load(path)
    assert found.current_ua == 75.0 and found.network_ohms == pytest.approx(ohms, abs=1e-3)
    assert list(found.segments) == [entry["devices"][f"r{k}"] for k in range(1, 17)]


def entry_text(count=16, length=3.0, current=75.0):
    sizes = {f"r{k}": {"w": 4.0, "l": 3.0, "segments": 1} for k in range(1, count + 1)}
    sizes["r4"]["l"] = length
    return json.dumps({"ladder": {"method": "by hand", "current_ua": current, "network_ohms": 7600.0,
                                  "devices": sizes}})


@pytest.mark.parametrize("text, message", [
    (None, "no sizing file"),
    ("{", "not JSON"),
    ('{"comparator": {}}', "no ladder entry"),
    (entry_text(count=15), "holds 15 segments"),
    (entry_text(length="3"), "r4.l = '3'"),
    (entry_text(current=0), "current_ua = 0"),
])
def test_a_bad_ladder_entry_is_refused(tmp_path, text, message):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(ladder.LadderError, match=message):
        ladder.load(path)


# ngspice

def test_the_predistorted_ladder_holds_its_thresholds_in_ngspice(rppd, network, comparator, tmp_path):
    _, ohms = network
    segments = ladder.segment_sizes(ladder.predistort(ohms, PREDISTORTED_A), rppd)
    run = ladder.dc_runs(segments, comparator, tmp_path, corners=("tt",), vcms=(0.6,), workers=1)[("tt", 0.6)]
    hand = ladder.threshold_errors(ladder.tap_voltages([ladder.resistor_ohms(segment, rppd) for segment in segments],
                                                       ohms, 0.6))
    assert np.abs(run.thresholds).max() <= 3e-3
    assert np.abs(run.thresholds - hand).max() <= 1e-3


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: without pre-distortion the averaging networks bow the ladder, thresholds 1 "
                          "and 15 of the undistorted 0.5 mA ladder miss by more than 5 mV at tt (nunquant:cell:ladder)")
def test_the_undistorted_ladder_holds_thresholds_1_and_15_in_ngspice(comparator, tmp_path):
    figures, _ = spice.run_deck(ladder.DECK, [CASE, comparator], spice.corners()["tt"], tmp_path, {"vcm": 0.6})
    assert abs(figures["threshold1_mv"]) <= 3.0
    assert abs(figures["threshold15_mv"]) <= 3.0


def test_the_undistorted_ladder_misses_thresholds_1_and_15_by_more_than_5_mv(comparator, tmp_path):
    figures, _ = spice.run_deck(ladder.DECK, [CASE, comparator], spice.corners()["tt"], tmp_path, {"vcm": 0.6})
    assert abs(figures["threshold1_mv"]) > 5.0 and abs(figures["threshold15_mv"]) > 5.0


def test_writing_an_entry_keeps_the_cells_and_reads_back(rppd, network, tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(Path("design/sizing.json").read_text())
    before = json.loads(path.read_text())
    ladder.write_entry(path, 60e-6, rppd)
    after = json.loads(path.read_text())
    assert {key: value for key, value in after.items() if key != "ladder"} == \
        {key: value for key, value in before.items() if key != "ladder"}
    found = ladder.load(path)
    assert found.current_ua == 60.0 and found.network_ohms == pytest.approx(network[1], abs=1e-3)


def test_a_ladder_too_short_for_every_width_is_refused(rppd, network):
    with pytest.raises(ladder.LadderError, match="fits no width"):
        ladder.fitted_segments(network[1], 0.5e-3, rppd)


def test_the_widest_width_that_fits_is_taken(rppd, network):
    segments = ladder.fitted_segments(network[1], 40e-6, rppd)
    assert {segment["w"] for segment in segments} == {4.0}
