import csv
import json
import math
import shutil
from pathlib import Path

import pytest

from conftest import xschem_netlist
from nunquant import devices, draw, size, sizing

CORNERS = sizing.CORNERS


def comfortable():
    """Figures well inside every bound of the sizing step."""
    figures = sizing.Figures()
    for corner in CORNERS:
        figures.decision_s[corner] = 0.5e-9
        figures.loop_step_s[corner] = 0.5e-9
        figures.noise_v[corner] = 1.5e-3
        figures.signal_v[corner] = 2.4e-3
        figures.precharge_s[corner] = 0.1e-9
        figures.held[corner] = 1.0
        figures.settling_v[corner] = 0.1e-3
    figures.offset_v = {"tt": 5e-3, "ss_cold": 5e-3}
    figures.supply_a = {"tt": 80e-6, "ff_hot": 100e-6}
    figures.first_line_a = {"tt": 1.4e-3, "ff_hot": 1.7e-3}
    figures.threshold_v = 0.5e-3
    figures.input_load_a = 200e-6
    figures.cell_area_um2 = 300.0
    figures.ladder_area_um2 = 500.0
    return figures


LIMITS = {
    "offset": lambda f, v: f.offset_v.update(tt=v * size.MARGIN["offset"] * size.OFFSET_LIMIT_V),
    "decision": lambda f, v: f.decision_s.update(ss_hot=v * size.MARGIN["decision"] * size.DECISION_LIMIT_S),
    "own_current": lambda f, v: f.supply_a.update(ff_hot=v * size.OWN_CURRENT_A),
    "first_line_current": lambda f, v: f.first_line_a.update(ff_hot=v * size.FIRST_LINE_A),
    "first_line_area": lambda f, v: setattr(f, "ladder_area_um2",
                                            v * size.FIRST_LINE_UM2 - sizing.COMPARATORS * f.cell_area_um2),
    "noise": lambda f, v: f.noise_v.update(ss_cold=v * size.MARGIN["noise"] * size.NOISE_LIMIT_V),
    "threshold": lambda f, v: setattr(f, "threshold_v", v * size.MARGIN["threshold"] * size.THRESHOLD_LIMIT_V),
    "settling": lambda f, v: f.signal_v.update(tt=size.SIGNAL_LEFT * sizing.OVERDRIVE_V / 2 / v),
    "input_load": lambda f, v: setattr(f, "input_load_a", v * size.INPUT_LOAD_A),
    "precharge": lambda f, v: f.precharge_s.update(ss_hot=v * size.PRECHARGE_LIMIT_S),
    "held": lambda f, v: f.held.update(ss_cold=size.HELD / v),
}


def test_every_constraint_has_a_case():
    assert set(LIMITS) == set(size.CONSTRAINTS)


def test_comfortable_figures_meet_every_constraint():
    assert size.feasible(size.margins(comfortable()))


@pytest.mark.parametrize("name", sorted(LIMITS))
@pytest.mark.parametrize("ratio, met", [(0.99, True), (1.01, False)])
def test_a_constraint_just_inside_and_just_past_its_bound(name, ratio, met):
    figures = comfortable()
    LIMITS[name](figures, ratio)
    margin = size.margins(figures)
    assert (margin[name] <= 0) == met
    assert size.feasible(margin) == met


def record(number, area, feasible=True):
    return {"number": number, "area_um2": area, "feasible": feasible, "variables": {}, "constraints": {},
            "refused": None, "figures": {}}


@pytest.mark.parametrize("areas", [(5000.0, 6000.0), (6000.0, 5000.0)])
def test_the_best_trial_is_the_feasible_one_of_least_area(areas):
    trials = [record(0, areas[0]), record(1, areas[1]), record(2, 100.0, feasible=False)]
    assert size.best(trials)["area_um2"] == 5000.0


def test_no_feasible_trial_gives_no_best():
    assert size.best([record(0, 10.0, feasible=False)]) is None


@pytest.fixture(scope="module")
def problem():
    return size.Problem(devices.load(), size.read_calibration())


@pytest.fixture(scope="module")
def present():
    return draw.load_sizing("design/sizing.json", "comparator_averaging")


HAND = json.loads(Path("tests/cases/sizing_second_round.json").read_text())


def test_the_second_round_cell_misses_the_first_line():
    # the measured 152 uA at ff_hot of the second round's sizing, with the least ladder the search allows
    check = size.Verified("second_round", {}, {}, 0.0, {}, {}, {"tt": 121.3, "ff_hot": 152.3}, {}, 0.0)
    meets, first = size.share(check, 150e-6)
    assert not meets and first > size.FIRST_LINE_A


def test_the_model_rejects_the_second_round_cell_against_the_first_line(problem):
    figures = problem.evaluate(size.variables_of(HAND["devices"], 60.0))
    margin = size.margins(figures)
    assert margin["own_current"] > 0 and margin["first_line_current"] > 0


def test_a_size_outside_the_fitted_lengths_is_refused(problem):
    variables = size.variables_of(HAND["devices"], 60.0)
    sizes = size.device_sizes(variables)
    sizes["m1"] = dict(sizes["m1"], l=0.25)
    sizes["m2"] = dict(sizes["m2"], l=0.25)
    with pytest.raises(sizing.SizingModelError, match="not a characterised length"):
        problem.judge.evaluate(sizes)


def test_a_ladder_too_short_for_the_rppd_model_is_refused(problem):
    variables = dict(size.variables_of(HAND["devices"], 60.0), ladder_ua=80.0, network_l=3.0)
    with pytest.raises(sizing.SizingModelError, match="ladder"):
        problem.evaluate(variables)


@pytest.mark.parametrize("change, message", [
    (lambda v: v.pop("pair_w"), "missing"),
    (lambda v: v.update(pair_w=32.5), "outside"),
    (lambda v: v.update(pair_l=0.25), "none of"),
    (lambda v: v.update(tail1_w="1"), "not a number"),
])
def test_bad_variables_are_refused(change, message):
    variables = size.variables_of(HAND["devices"], 60.0)
    change(variables)
    with pytest.raises(size.SizeError, match=message):
        size.check(variables)


class Refusing:
    """A problem that judges one area in two and refuses the rest."""

    def evaluate(self, variables):
        if variables["pair_w"] > 18:
            raise sizing.SizingModelError("outside the fitted range")
        figures = comfortable()
        figures.cell_area_um2 = variables["pair_w"] * 10 + variables["network_l"]
        return figures


def test_a_refused_trial_is_recorded_and_not_scored(tmp_path):
    records = size.search(Refusing(), 12, 3, f"sqlite:///{tmp_path / 'study.db'}", "refusing", progress=100)
    refused = [item for item in records if item["refused"]]
    assert refused and all(not item["feasible"] and item["area_um2"] == math.inf for item in refused)
    assert all(item["figures"] is None for item in refused)


def test_the_same_seed_and_count_give_the_same_best_trial(problem, tmp_path):
    first = size.search(problem, 6, 11, f"sqlite:///{tmp_path / 'one.db'}", "one", progress=100)
    second = size.search(problem, 6, 11, f"sqlite:///{tmp_path / 'two.db'}", "two", progress=100)
    assert [item["variables"] for item in first] == [item["variables"] for item in second]
    assert [item["area_um2"] for item in first] == [item["area_um2"] for item in second]


def test_a_second_run_on_its_own_storage_starts_afresh(tmp_path):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    first = size.search(Refusing(), 5, 3, storage, "again", progress=100)
    second = size.search(Refusing(), 5, 3, storage, "again", progress=100)
    assert len(second) == 5 and [item["variables"] for item in first] == [item["variables"] for item in second]


def test_a_shared_storage_stops_at_the_trial_count(tmp_path):
    storage = f"sqlite:///{tmp_path / 'study.db'}"
    size.search(Refusing(), 4, 3, storage, "shared", progress=100)
    records = size.search(Refusing(), 6, 3, storage, "shared", fresh=False, progress=100)
    assert len(records) == 6


def project_copy(tmp_path):
    for path in ("design/sizing.json", "design/devices/model.toml", "design/size/calibration.csv",
                 "design/size/calibration_sizings.json",
                 "signoff/backend.limits.toml", "design/crossings.toml", "tests/cases/sizing_second_round.json"):
        target = tmp_path / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    return tmp_path


def written(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*") if path.is_file())


@pytest.mark.parametrize("path, text, message", [
    ("design/devices/model.toml", "[nmos\n", "model"),
    ("design/devices/model.toml", None, "model"),
    ("design/sizing.json", "{", "not JSON"),
    ("design/sizing.json", None, "no sizing file"),
    ("design/size/calibration.csv", "sizing,figure\n", "columns"),
])
def test_a_garbled_or_missing_input_fails_and_writes_nothing(tmp_path, monkeypatch, capsys, path, text, message):
    root = project_copy(tmp_path)
    if text is None:
        (root / path).unlink()
    else:
        (root / path).write_text(text)
    before = {name: (root / name).read_bytes() for name in written(root)}
    monkeypatch.chdir(root)
    assert size.main(["--trials", "2", "--verify", "0", "--work", str(tmp_path / "work")]) == 2
    assert message in capsys.readouterr().err
    assert {name: (root / name).read_bytes() for name in written(root)} == before


def test_a_garbled_calibration_file_is_refused(tmp_path):
    path = tmp_path / "calibration.toml"
    path.write_text("[factors]\nswing_v = 'x'\n")
    with pytest.raises(size.SizeError, match="factors"):
        size.read_calibration(path)


def test_a_garbled_run_value_is_refused(tmp_path):
    path = tmp_path / "runs.csv"
    path.write_text("sizing,figure,corner,case,value\nhand,decision,tt,tap=1,fast\n")
    with pytest.raises(size.SizeError, match="not a number"):
        size.read_runs(path)


def test_the_committed_calibration_is_what_the_fit_gives(problem):
    calibration, _ = size.fit(size.calibration_sets(), size.read_runs(), problem.devices)
    committed = size.read_calibration()
    for name, value in calibration.as_dict().items():
        expected = committed.as_dict()[name]
        if isinstance(value, dict):
            assert value == pytest.approx(expected, rel=1e-5)
        else:
            assert value == pytest.approx(expected, rel=1e-5, abs=1e-18)


def test_the_gain_reads_the_opposite_senses_of_the_two_shifts():
    rows = [{"figure": "offset", "corner": "tt", "case": f"tap=8 ladder=0.6 shift_m1={m1} shift_da={da}",
             "value": value} for m1, da, value in ((0.0, 0.0, 0.25), (0.01, 0.0, -20.25), (0.0, 0.02, 13.25))]
    assert size.measured_gain(rows, "tt") == pytest.approx(20.5 / 10 / (13.0 / 20))
    rows[2]["value"] = -5.0
    assert size.measured_gain(rows, "tt") is None


def verified_results(**lost):
    """(job, figures) of one sizing's verification, every figure comfortable."""
    found = []
    for job in size.verification_jobs(samples=3):
        figures = {"decision": {"decision_ns": 0.6}, "loop_step": {"decision_ns": 0.55},
                   "threshold": {"offset_mv": 0.25}, "noise": {"noise_mv": 2.0}, "settling": {"residual_mv": 1.0},
                   "power": {"supply_ua": 110.0}}.get(job.figure)
        if job.figure == "sample":
            figures = {"offset_mv": {1: -6.0, 2: 0.0, 3: 6.0}[job.seed]}
        found.append((job, dict(figures)))
    for figure, corner in lost.items():
        for job, figures in found:
            if job.figure == figure and job.corner == corner:
                figures.pop(next(iter(figures)))
                break
    return found


def test_a_comfortable_verification_meets_the_rows():
    check = size.verified("trial", verified_results(), 300.0)
    assert check.misses() == [] and check.sigma_mv[8] == pytest.approx(6.0)


def test_a_lost_decision_is_a_miss_and_not_a_large_number():
    check = size.verified("trial", verified_results(decision="ss_hot"), 300.0)
    assert check.decision_ns["ss_hot"] is None
    assert check.misses() == ["decision_time lost at ss_hot"]


@pytest.mark.parametrize("figure", ["noise", "power", "settling"])
def test_a_missing_figure_fails_the_verification(figure):
    corner = "tt"
    with pytest.raises(size.SizeError, match=figure):
        size.verified("trial", verified_results(**{figure: corner}), 300.0)


@pytest.mark.parametrize("field, value, miss", [
    ("decision_ns", 0.801, "decision_time 0.80 ns at ss_hot"),
    ("threshold_mv", 3.01, "threshold_hold 3.01 mV"),
    ("sigma_mv", 8.01, "offset_sigma 8.01 mV at tap 15"),
    ("noise_mv", 3.01, "noise 3.01 mV at ss_cold"),
])
def test_a_row_just_past_its_limit_is_a_miss(field, value, miss):
    check = size.verified("trial", verified_results(), 300.0)
    if field == "decision_ns":
        check.decision_ns["ss_hot"] = value
    elif field == "threshold_mv":
        check.threshold_mv = value
    elif field == "sigma_mv":
        check.sigma_mv[15] = value
    else:
        check.noise_mv["ss_cold"] = value
    assert check.misses() == [miss]


def test_the_chosen_sizing_meets_the_rows_then_the_share_then_least_area():
    rows = [{"misses": [], "share": False, "area_um2": 100.0}, {"misses": [], "share": True, "area_um2": 300.0},
            {"misses": [], "share": True, "area_um2": 200.0}, {"misses": ["noise"], "share": True, "area_um2": 50.0}]
    assert size.choose(["a", "b", "c", "d"], rows) == "c"
    assert size.choose(["a", "b", "c", "d"], list(reversed(rows))) == "b"
    assert size.choose(["d"], rows[3:]) is None


def test_the_picked_trials_stand_apart():
    base = size.variables_of(HAND["devices"], 60.0)
    near = dict(base, pair_w=base["pair_w"] + 0.5)
    far = dict(base, pair_w=30.0, network_l=14.0, tail2_w=7.0)
    records = [dict(record(0, 100.0), variables=base), dict(record(1, 110.0), variables=near),
               dict(record(2, 120.0), variables=far)]
    assert [item["number"] for item in size.pick(records, count=2)] == [0, 2]


def test_the_netlist_holds_every_device_of_the_drawn_cell(tmp_path):
    drawn = xschem_netlist("design/xschem/comparator_averaging.sch", tmp_path, "comparator_averaging.spice")
    sizes = draw.load_sizing("design/sizing.json", "comparator_averaging")
    ladder_ua = json.loads(Path("design/sizing.json").read_text())["ladder"]["current_ua"]
    written = size.netlist(size.device_sizes(size.variables_of(sizes, ladder_ua)))
    devices_of = lambda text: sorted(line for line in text.splitlines() if line.startswith("X"))
    assert devices_of(written) == devices_of(Path(drawn).read_text())
    assert len(devices_of(written)) == 16 + 28


def read_verified():
    rows = list(csv.DictReader(line for line in Path(size.VERIFIED_FILE).read_text().splitlines()
                               if not line.startswith("#")))
    assert rows, "no verified trials"
    return rows


@pytest.mark.parametrize("figure", ["decision after full scale, slowest", "offset sigma, largest tap",
                                    "supply current"])
def test_the_model_agrees_with_ngspice_at_the_first_verified_trial(figure):
    rows = read_verified()
    first = rows[0]["trial"]
    found = [row for row in rows if row["trial"] == first and row["figure"] == figure]
    assert found, f"no {figure} of {first}"
    for row in found:
        ratio = float(row["predicted"]) / float(row["measured"])
        assert 0.7 < ratio < 1.4, f"{figure} at {row['corner']}: model {row['predicted']}, ngspice {row['measured']}"


@pytest.fixture(scope="module")
def drawn_cell(tmp_path_factory):
    return xschem_netlist("design/xschem/comparator_averaging.sch", tmp_path_factory.mktemp("cell"),
                          "comparator_averaging.spice")


def first_line(drawn_cell, corner, work):
    """A comparator's own current and the first line, in A, from the power bench and the ladder's hand solution."""
    from nunquant import ladder, spice

    figures, _ = spice.run_deck("benches/comparator_averaging_power.sp", [drawn_cell], spice.corners()[corner], work,
                                {"tap": 8})
    own = figures["supply_ua"] * 1e-6
    rppd = devices.load().rppd
    entry = ladder.load("design/sizing.json")
    network = draw.load_sizing("design/sizing.json", "comparator_averaging")["refna"]
    section = spice.corners()[corner]
    vrefp = 0.0
    for vcm in sizing.VCMS:
        ohms = [ladder.resistor_ohms(size, rppd, section.res, section.temp) for size in entry.segments]
        taps = ladder.tap_voltages(ohms, ladder.resistor_ohms(network, rppd, section.res, section.temp), vcm)
        vrefp = max(vrefp, (0.8 - taps[-1]) / ohms[-1])
    return own, sizing.COMPARATORS * own + vrefp


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: comparator_averaging draws 152 uA at ff_hot and fifteen with the ladder about "
                          "2.5 mA; no verified sizing meets offset_sigma within the share (nunquant:comparator:current_share)")
@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_the_drawn_cell_and_ladder_keep_the_current_share(drawn_cell, corner, tmp_path):
    own, total = first_line(drawn_cell, corner, tmp_path)
    assert own <= size.OWN_CURRENT_A and total <= size.FIRST_LINE_A


def test_the_first_line_adds_fifteen_cells_and_the_ladder_from_vrefp(drawn_cell, tmp_path):
    own, total = first_line(drawn_cell, "ff_hot", tmp_path)
    # the networks alone pass 0.7 V over R from the upper taps, so vrefp carries more than the ladder current
    ladder_ua = json.loads(Path("design/sizing.json").read_text())["ladder"]["current_ua"]
    assert total - sizing.COMPARATORS * own > ladder_ua * 1e-6
    assert 100e-6 < own < 200e-6


def test_the_current_from_vrefp_against_a_hand_sum():
    from nunquant import ladder

    rppd = devices.load().rppd
    entry = ladder.load("design/sizing.json")
    network = ladder.resistor_ohms(draw.load_sizing("design/sizing.json", "comparator_averaging")["refna"], rppd)
    ohms = [ladder.resistor_ohms(size, rppd) for size in entry.segments]
    taps = ladder.tap_voltages(ohms, network, 0.6)
    # taps 9 to 15 stand (j - 8) x 25 mV above vcm and feed their networks on top of the ladder current
    by_hand = entry.current_ua * 1e-6 + sum((j - 8) * 0.025 for j in range(9, 16)) / network
    assert (0.8 - taps[-1]) / ohms[-1] == pytest.approx(by_hand, rel=0.01)


def test_the_sizing_file_text_reads_back_as_its_data():
    data = json.loads(Path("design/sizing.json").read_text())
    assert json.loads(draw.sizing_text(data)) == data


def test_the_settling_bench_reads_a_single_pole_as_its_hand_figure(tmp_path):
    from nunquant import spice

    # a test fixture only: the averaging network as ideal parts with one capacitor at a and at b
    cell = tmp_path / "network.spice"
    cell.write_text(".subckt comparator_averaging vdd vss vip vin refp refn clk q qb\n"
                    "r1 vip a 4k\nr2 refn a 4k\nr3 vin b 4k\nr4 refp b 4k\nca a 0 100f\ncb b 0 100f\n"
                    "rq q 0 1meg\nrqb qb 0 1meg\n.ends\n")
    figures, _ = spice.run_deck("benches/comparator_averaging_settling.sp", [cell], spice.corners()["tt"], tmp_path,
                                {"tap": 1, "vcm": 0.57, "dir": -1})
    tau = 2e3 * 100e-15
    # the 50 ps step counts from its middle, and the residual is read 10 ps before the edge
    by_hand = 1e3 * sizing.FULL_SCALE_STEP_V * math.exp(-(sizing.STEP_TO_EDGE_S - 25e-12 - 10e-12) / tau)
    assert figures["residual_mv"] == pytest.approx(by_hand, rel=0.05)
