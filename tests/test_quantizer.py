import csv
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from conftest import xschem_netlist
from nunquant import devices, draw, ladder, quantizer, spice, topology

LOG_LINES = [f"threshold_dc_mv = {0.1 * k}" for k in range(1, 16)]


def static_log(errors_lsb, wrong=()):
    lines = list(LOG_LINES)
    for k, value in enumerate(errors_lsb, 1):
        if k in wrong:
            lines.append(f"comparator {k} decides below threshold {k} with the input 0.25 LSB above it")
        else:
            lines.append(f"threshold_error_lsb = {value}")
    return "\n".join(lines) + "\n"


# reading the logs

def test_repeated_keeps_the_order_and_count():
    assert quantizer.repeated("a = 1\nb = 5\na = 2e-3\n", "a", 2) == [1.0, 0.002]


@pytest.mark.parametrize("text", ["a = nan\n", "a = 1.2.3\n", "a = inf\n", "a = \n"])
def test_repeated_fails_on_a_garbled_value(text):
    with pytest.raises(quantizer.QuantizerError):
        quantizer.repeated("a = 1\n" + text, "a")


def test_repeated_fails_on_a_missing_value():
    with pytest.raises(quantizer.QuantizerError, match="14 values"):
        quantizer.repeated("\n".join(LOG_LINES[:-1]), "threshold_dc_mv", 15)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], (2, -0.3)),
    ([0.1, 0.2, -0.3], (3, -0.3)),
    ([-0.3, 0.2, 0.1], (1, -0.3)),
    ([0.2, -0.2], (1, 0.2)),
])
def test_worst_picks_the_largest_magnitude(values, expected):
    assert quantizer.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(quantizer.QuantizerError):
        quantizer.worst([])


def test_a_wrong_decision_leaves_its_tap_without_a_figure():
    errors = [0.01 * k for k in range(1, 16)]
    dc, clocked = quantizer.thresholds(static_log(errors, wrong=(5,)))
    assert dc[0] == pytest.approx(0.1)
    assert clocked[4] is None
    assert clocked[3] == pytest.approx(0.04) and clocked[5] == pytest.approx(0.06)


def test_a_missing_figure_beside_a_wrong_decision_fails():
    text = static_log([0.01] * 15, wrong=(5,)).replace("threshold_error_lsb = 0.01\n", "", 1)
    with pytest.raises(quantizer.QuantizerError, match="13 values"):
        quantizer.thresholds(text)


def test_a_wrong_decision_on_either_side_is_read():
    text = ("comparator 3 decides above threshold 3 with the input 0.25 LSB below it\n"
            "comparator 12 decides below threshold 12 with the input 0.25 LSB above it\n")
    assert quantizer.wrong_decisions(text) == [(3, "above"), (12, "below")]


# drawn views

def test_committed_quantizer_views_match_the_sizing(tmp_path):
    written = draw.render("quantizer", "design/sizing.json", tmp_path)
    assert sorted(path.name for path in written) == ["quantizer.sch", "quantizer.sym"]
    for path in written:
        assert path.read_text() == Path("design/xschem", path.name).read_text()


@pytest.fixture(scope="module")
def quantizer_netlist(tmp_path_factory):
    work = tmp_path_factory.mktemp("quantizer")
    return xschem_netlist("design/xschem/quantizer.sch", work, "quantizer.spice", library="design/xschem").read_text()


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no subcircuit {name}"
    return match.group(1).split(), [line.split() for line in match.group(2).splitlines()
                                    if line and not line.startswith(("*", "+"))]


def test_quantizer_netlist_wires_each_comparator_to_its_taps(quantizer_netlist):
    ports, lines = subcircuit(quantizer_netlist, "quantizer")
    assert tuple(ports) == topology.QUANTIZER_PORTS
    instances = {fields[0]: fields for fields in lines}
    assert instances["xladder"][1:] == [*topology.LADDER_PORTS, "ladder"]
    assert instances["xclock"][1:] == ["vdd", "vss", "clk", "clkbuf", "clock_buffer"]
    for k in range(1, 16):
        fields = instances[f"x{k}"]
        assert fields[5:7] == [f"tap{k}", f"tap{16 - k}"]
        assert fields[7:9] == ["clkbuf", f"d{k}"]
        assert fields[-1] == "comparator_averaging"
    assert len(instances) == 17


def test_ladder_netlist_runs_from_vrefn_to_vrefp_with_the_sized_segments(quantizer_netlist):
    _, lines = subcircuit(quantizer_netlist, "ladder")
    sizes = json.loads(Path("design/sizing.json").read_text())["ladder"]["devices"]
    nodes = ["vrefn", *topology.TAPS, "vrefp"]
    assert len(lines) == 16
    for index, fields in enumerate(lines, 1):
        assert fields[0] == f"XRr{index}"
        assert fields[1:3] == nodes[index - 1:index + 1]
        values = dict(field.split("=") for field in fields[5:])
        assert float(values["l"]) == pytest.approx(sizes[f"r{index}"]["l"] * 1e-6)
        assert float(values["w"]) == pytest.approx(sizes[f"r{index}"]["w"] * 1e-6)


def variants_file(tmp_path, variants):
    data = json.loads(Path("design/sizing.json").read_text())
    data["quantizer"]["variants"] = variants
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    return path


def test_a_variant_is_drawn_as_its_own_cell(tmp_path):
    path = variants_file(tmp_path, {"8": {"m1": {"w": 8.0, "l": 0.5, "ng": 4}}})
    for cell in draw.CELLS:
        draw.render(cell, path, tmp_path / "views")
    written = draw.render("quantizer", path, tmp_path / "views")
    assert (tmp_path / "views" / "comparator_averaging_8.sch") in written
    text = xschem_netlist(tmp_path / "views" / "quantizer.sch", tmp_path, "quantizer.spice",
                          library=tmp_path / "views").read_text()
    _, lines = subcircuit(text, "quantizer")
    cells = {fields[0]: fields[-1] for fields in lines}
    assert cells["x8"] == "comparator_averaging_8"
    assert [cells[f"x{k}"] for k in range(1, 16) if k != 8] == ["comparator_averaging"] * 14
    _, devices_8 = subcircuit(text, "comparator_averaging_8")
    m1 = next(fields for fields in devices_8 if fields[0] == "XMm1")
    assert "w=8u" in m1 and "ng=4" in m1


@pytest.mark.parametrize("variants, message", [
    ({"16": {"m1": {"w": 8.0, "l": 0.5, "ng": 4}}}, "names no comparator"),
    ({"x8": {"m1": {"w": 8.0, "l": 0.5, "ng": 4}}}, "names no comparator"),
    ({"8": {}}, "changes no device"),
    ({"8": {"m9": {"w": 8.0, "l": 0.5, "ng": 4}}}, "unknown devices"),
    ({"8": {"m1": {"w": 0.1, "l": 0.5, "ng": 1}}}, "needs a number"),
    ({"8": {"m1": {"w": 8.0, "l": 0.5}}}, "needs a number"),
])
def test_a_bad_variant_is_refused_and_nothing_is_written(tmp_path, variants, message):
    path = variants_file(tmp_path, variants)
    with pytest.raises(draw.SizingError, match=message):
        draw.render("quantizer", path, tmp_path / "views")
    assert not (tmp_path / "views").exists()


def test_draw_refuses_a_sizing_file_without_a_quantizer_entry(tmp_path):
    data = json.loads(Path("design/sizing.json").read_text())
    del data["quantizer"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(data))
    assert draw.main(["--sizing", str(path), "--out", str(tmp_path / "views"), "quantizer"]) == 2


# the fault

def test_the_fault_patch_says_it_is_a_test_bug_and_draws_comparator_8_apart(tmp_path):
    patch = Path(quantizer.FAULT)
    assert "deliberate test bug" in patch.read_text().splitlines()[0].lower()
    text = quantizer.patched_netlist(patch, tmp_path)
    _, lines = subcircuit(text.read_text(), "comparator_averaging_8")
    m1 = next(fields for fields in lines if fields[0] == "XMm1")
    m2 = next(fields for fields in lines if fields[0] == "XMm2")
    assert "w=8u" in m1 and "w=16u" in m2


def test_a_patch_that_does_not_apply_fails(tmp_path):
    broken = tmp_path / "broken.patch"
    broken.write_text(Path(quantizer.FAULT).read_text().replace('"variants": {}', '"variants": {"1": {}}'))
    with pytest.raises(quantizer.QuantizerError, match="does not apply"):
        quantizer.patched_netlist(broken, tmp_path / "work")


# the undistorted ladder

def test_undistorted_netlist_replaces_only_the_ladder(quantizer_netlist):
    rppd = devices.load().rppd
    text = quantizer.undistorted_netlist(quantizer_netlist, rppd)
    _, lines = subcircuit(text, "ladder")
    lengths = {dict(field.split("=") for field in fields[4:] if "=" in field)["l"] for fields in lines}
    assert len(lines) == 16 and len(lengths) == 1
    assert subcircuit(text, "quantizer") == subcircuit(quantizer_netlist, "quantizer")
    with pytest.raises(quantizer.QuantizerError):
        quantizer.undistorted_netlist(text.replace(".subckt ladder", ".subckt other"), rppd)


# against hand calculations

def test_quantizer_taps_against_the_hand_sum_of_segment_and_network_currents(tmp_path, quantizer_netlist):
    netlist = tmp_path / "quantizer.spice"
    netlist.write_text(quantizer_netlist)
    deck = tmp_path / "taps.sp"
    deck.write_text("* taps of the quantizer at its operating point\n"
                    "vdd vdd 0 {vdd}\nvrefp vrefp 0 0.8\nvrefn vrefn 0 0.4\nvip vip 0 0.57\nvin vin 0 0.57\n"
                    "xdut vdd 0 vip vin vrefp vrefn 0 " + " ".join(f"d{k}" for k in range(1, 16)) + " quantizer\n"
                    ".control\nop\n" + "".join(f"let t{k}=v(xdut.tap{k})\necho \"tap{k}_v = $&t{k}\"\n"
                                               for k in range(1, 16)) + ".endc\n.end\n")
    figures, _ = spice.run_deck(deck, [netlist], spice.select(["tt"])["tt"], tmp_path / "run")
    measured = np.array([figures[f"tap{k}_v"] for k in range(1, 16)])
    rppd = devices.load().rppd
    segments = ladder.load().segments
    network = draw.load_sizing("design/sizing.json", "comparator_averaging")["refna"]
    hand = ladder.hand_runs(segments, network, rppd, corners=("tt",), vcms=(0.57,))[("tt", 0.57)].taps
    assert np.abs(measured - hand).max() < 0.5e-3
    # below the middle tap's level the networks pull every tap down, by far more than the tolerance above
    ideal = 0.4 + 0.025 * np.arange(1, 16)
    assert (ideal - measured).min() > 2e-3


def test_clock_buffer_delay_by_hand_beside_the_bench(tmp_path):
    netlists = [xschem_netlist(f"design/xschem/{cell}.sch", tmp_path, f"{cell}.spice")
                for cell in ("clock_buffer", "comparator_averaging")]
    figures, _ = spice.run_deck("benches/clock_buffer.sp", netlists, spice.select(["tt"])["tt"], tmp_path / "run")
    model = devices.load().mos
    hand, parts = quantizer.hand_buffer_delay(model, draw.load_sizing("design/sizing.json", "clock_buffer"),
                                              draw.load_sizing("design/sizing.json", "comparator_averaging"), "tt", 1.2)
    assert 0.75 < hand / (figures["delay_ns"] * 1e-9) < 1.33
    # fifteen clock inputs dominate the second stage's load
    assert parts[1]["load_f"] > 10 * quantizer.clock_load(model, draw.load_sizing(
        "design/sizing.json", "comparator_averaging"), "tt", 1.2)


def committed_runs():
    with quantizer.RESULTS.open() as handle:
        return [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]


def test_short_form_against_the_full_staircase_at_one_tap():
    rows = committed_runs()

    def value(run, figure, index=0):
        return float([row["value"] for row in rows if row["run"] == run and row["figure"] == figure][index])

    dc_tap1 = value("undistorted_static_tt_vcm0.6", "threshold_dc_mv", 0)
    dc_tap15 = value("undistorted_static_tt_vcm0.6", "threshold_dc_mv", 14)
    staircase_tap1 = value("undistorted_staircase_tt_tap1", "staircase_mv")
    staircase_tap15 = value("undistorted_staircase_tt_tap15", "staircase_mv")
    # the undistorted ladder moves thresholds 1 and 15 by several mV in opposite senses
    assert abs(dc_tap1) > 3 and dc_tap1 * dc_tap15 < 0
    # the staircase resolves 0.5 mV and adds the comparator's own systematic offset
    assert staircase_tap1 == pytest.approx(dc_tap1, abs=1.0)
    assert staircase_tap15 == pytest.approx(dc_tap15, abs=1.0)


def test_study_variants_change_only_the_ladder(quantizer_netlist):
    ideal = quantizer.ideal_taps_netlist(quantizer_netlist)
    _, lines = subcircuit(ideal, "ladder")
    assert [fields[:3] for fields in lines] == [[f"vtap{k}", f"tap{k}", "vss"] for k in range(1, 16)]
    assert float(lines[0][3]) == pytest.approx(0.425) and float(lines[14][3]) == pytest.approx(0.775)
    capacitors = quantizer.tap_capacitors_netlist(quantizer_netlist, 2e-12)
    _, lines = subcircuit(capacitors, "ladder")
    assert sum(fields[0].startswith("XR") for fields in lines) == 16
    assert [fields[1:] for fields in lines if fields[0].startswith("ctap")] == [[f"tap{k}", "vss", "2e-12"]
                                                                              for k in range(1, 16)]
    for text in (ideal, capacitors):
        assert subcircuit(text, "quantizer") == subcircuit(quantizer_netlist, "quantizer")


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the comparators' kickback through their networks moves the ladder's taps with "
                          "the code, so the full staircase finds thresholds up to 5.5 mV off at tt against the 3 mV "
                          "rule (quantizer document, Kickback into the ladder; nunquant:quantizer:kickback_threshold)")
def test_every_threshold_of_the_full_staircase_within_3_mv():
    rows = committed_runs()
    values = [float(row["value"]) for row in rows
              if row["run"].startswith("staircase_tt_tap") and row["figure"] == "staircase_mv"]
    assert len(values) == 15
    assert max(abs(value) for value in values) <= 3.0


def test_the_undistorted_ladder_loses_thresholds_1_and_15_in_clock_to_code():
    rows = [row for row in committed_runs() if row["run"] == "undistorted_delay_ss_cold"]
    assert any(row["figure"] == "failed" for row in rows)
    assert len([row for row in rows if row["figure"] == "clock_to_code_ns"]) < 8


def test_the_committed_runs_hold_every_bench_of_the_command():
    names = {row["run"] for row in committed_runs()}
    assert {f"static_{corner}_vcm{vcm:g}" for corner in quantizer.CORNERS for vcm in quantizer.VCMS} <= names
    assert {f"staircase_tt_tap{k}" for k in range(1, 16)} <= names
    assert "fault_static_tt_vcm0.6" in names


def test_a_stronger_ladder_is_pre_distorted_for_its_own_current(quantizer_netlist):
    rppd = devices.load().rppd
    network = ladder.resistor_ohms(draw.load_sizing("design/sizing.json", "comparator_averaging")["refna"], rppd)
    text = quantizer.stronger_ladder_netlist(quantizer_netlist, network, 2, rppd)
    _, lines = subcircuit(text, "ladder")
    sizes = []
    for fields in lines:
        values = dict(field.split("=") for field in fields[5:])
        assert values["m"] == "2"
        sizes.append({"w": float(values["w"]) * 1e6, "l": float(values["l"]) * 1e6, "segments": 1, "m": 2})
    drawn = [ladder.resistor_ohms(size, rppd) for size in sizes]
    wanted = ladder.predistort(network, 2 * ladder.load().current_ua * 1e-6)
    assert np.allclose(drawn, wanted, rtol=0.01)
    # the networks' share of the current falls with a stronger ladder, so its pre-distortion is milder than halved
    design = sum(ladder.resistor_ohms(size, rppd) for size in ladder.load().segments)
    assert 0.5 * design < sum(drawn) < 0.6 * design
