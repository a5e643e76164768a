import pytest

from nunquant import study


def decision(value):
    return {} if value is None else {"decision_ns": value}


def test_decisions_count_the_cases_within_the_limit_and_keep_the_slowest_of_each_corner():
    figures = {("decision", "tt", 1): decision(0.5), ("decision", "tt", 2): decision(0.7),
               ("decision", "ss_cold", 1): decision(0.81), ("decision", "ss_cold", 2): decision(0.79)}
    decided, total, slowest = study.decisions(figures)
    assert (decided, total) == (3, 4)
    assert slowest == {"tt": 0.7, "ss_cold": 0.81}


@pytest.mark.parametrize("order", [(0.5, None), (None, 0.5)])
def test_a_lost_case_marks_its_corner_lost_in_either_order(order):
    figures = {("decision", "tt", index): decision(value) for index, value in enumerate(order)}
    decided, total, slowest = study.decisions(figures)
    assert (decided, total, slowest) == (1, 2, {"tt": None})


def trip(corner, tap, vcm, value):
    return ("threshold", corner, (("tap", tap), ("vcm", vcm))), {"offset_mv": value}


@pytest.mark.parametrize("values", [(-1.0, 2.5, 0.0), (2.5, -1.0, 0.0)])
def test_the_shift_over_the_common_modes_is_the_largest_of_unequal_shifts_in_either_order(values):
    first, second, third = values
    figures = dict([trip("tt", 1, 0.57, first), trip("tt", 1, 0.63, second),
                    trip("tt", 15, 0.57, third), trip("tt", 15, 0.63, third + 0.5)])
    largest, shift, within, total = study.threshold(figures)
    assert largest == 2.5
    assert shift == pytest.approx(3.5)
    assert (within, total) == (4, 4)


def test_a_trip_point_just_past_the_limit_is_not_within_it():
    figures = dict([trip("tt", 1, 0.57, 3.0), trip("tt", 1, 0.63, -3.25)])
    assert study.threshold(figures)[2:] == (1, 2)


def test_a_missing_trip_point_fails():
    figures = dict([trip("tt", 1, 0.57, 0.25)])
    figures[("threshold", "tt", (("tap", 8), ("vcm", 0.6)))] = {}
    with pytest.raises(study.StudyError, match="no trip point"):
        study.threshold(figures)


def test_sigma_refuses_a_missing_sample_and_a_single_one():
    assert study.sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(1.1547, abs=1e-4)
    with pytest.raises(study.StudyError, match="gave no trip point"):
        study.sigma([1.0, None, 2.0])
    with pytest.raises(study.StudyError, match="at least 2"):
        study.sigma([1.0])


def test_area_of_a_device_and_a_resistor_by_hand():
    text = ("XM1 d g s b sg13_lv_nmos w=4u l=0.5u ng=2 m=1\n"
            "XR1 p n b rppd w=1e-6 l=7.1e-6 b=0 m=1\n")
    # 4 x (0.5 + 0.6 x 3 / 2) + 1 x (7.1 + 1.2)
    assert study.area(text) == pytest.approx(study.LAYOUT_FACTOR * (5.6 + 8.3))


def test_area_refuses_a_netlist_without_devices_and_a_garbled_size():
    with pytest.raises(study.StudyError, match="no devices"):
        study.area("* nothing\n.end\n")
    with pytest.raises(study.StudyError, match="not a number"):
        study.area("XM1 d g s b sg13_lv_nmos w=4x l=0.5u ng=1 m=1\n")


def test_the_layout_factor_gives_the_present_cell_its_drawn_box():
    # the present cell's bounding box is 731.7 um2 (comparator document, Measured figures)
    text = open("build/netlist/comparator.spice").read()
    assert study.area(text) == pytest.approx(731.7, rel=0.01)


def test_every_candidate_runs_the_same_benches():
    planned = [study.jobs(candidate) for candidate in study.CANDIDATES]
    keys = [sorted(map(str, found)) for found in planned]
    assert all(entry == keys[0] for entry in keys)
    assert len(planned[0]) == 2 * 36 + 27 + 2 * study.SAMPLES + 2 + 1
    more = study.jobs(study.CANDIDATES[0], study.Sampling(count=5, first=41, tap=15))
    assert sorted(key[2] for key in more if key[0] == "sample" and key[1] == "tt") == [41, 42, 43, 44, 45]


def test_an_unknown_candidate_is_refused(capsys):
    with pytest.raises(SystemExit):
        study.main(["nokit_comparator"])
    assert "unknown candidate" in capsys.readouterr().err


def test_the_ladder_bow_agrees_with_the_first_order_sum_over_the_string():
    # first order: tap j moves by -sum_m Rs min(j, m) (16 - max(j, m)) / 16 times the current drawn at tap m
    resistance, ladder_current = 7.6e3, 1e-3
    segment = 0.4 / 16 / ladder_current
    drawn = [(0.4 + 0.025 * m - 0.6) / resistance for m in range(1, 16)]
    by_hand = [-sum(segment * min(j, m) * (16 - max(j, m)) / 16 * drawn[m - 1] for m in range(1, 16))
               for j in range(1, 16)]
    errors, thresholds = study.ladder_errors(resistance, ladder_current, 0.6)
    assert errors == pytest.approx(by_hand, rel=0.05, abs=1e-5)
    assert thresholds[0] == pytest.approx(2 * by_hand[0], rel=0.05)


def test_the_ladder_bow_moves_the_taps_but_not_the_thresholds_with_the_common_mode():
    centred_taps, centred = study.ladder_errors(7.6e3, 0.5e-3, 0.6)
    low_taps, low = study.ladder_errors(7.6e3, 0.5e-3, 0.57)
    high_taps, high = study.ladder_errors(7.6e3, 0.5e-3, 0.63)
    assert low == pytest.approx(centred, abs=1e-9) and high == pytest.approx(centred, abs=1e-9)
    assert abs(low_taps).max() > abs(centred_taps).max() and abs(high_taps).max() > abs(centred_taps).max()
    with pytest.raises(study.StudyError, match="positive"):
        study.ladder_errors(0.0, 0.5e-3, 0.6)


def test_a_candidate_with_a_cell_for_each_part_of_the_ladder_runs_each_at_its_taps():
    candidate = next(candidate for candidate in study.CANDIDATES if candidate.taps)
    planned = study.jobs(candidate)
    for key, job in planned.items():
        params = dict(job.params)
        assert job.netlist == candidate.at(params["tap"])
    assert {job.netlist for job in planned.values()} == {candidate.netlist, *dict(candidate.taps).values()}


def test_a_load_bench_without_one_of_its_figures_fails():
    found = {"refp_ua": -23.1, "vip_ua": -23.1, "refp_kick_fc": 3.5, "vip_kick_fc": 3.5}
    assert study.load_figures(found) == found
    del found["vip_kick_fc"]
    with pytest.raises(study.StudyError, match="vip_kick_fc"):
        study.load_figures(found)


def test_a_figure_that_rounds_to_zero_prints_without_a_sign():
    assert study._tenths(-0.002) == "0.0"
    assert study._tenths(-0.06) == "-0.1"
    assert study._tenths(23.09) == "23.1"
