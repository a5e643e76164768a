import math
import re
from pathlib import Path

import pytest

from nunquant import spice
from nunquant.quantizer import repeated

FIXTURE = Path("tests/cases/quantizer_behavioural.spice")
STATIC = "benches/quantizer_static.sp"
DELAY = "benches/quantizer_delay.sp"
LSB_MV = 50.0
TAPS = range(1, 16)


def run(deck, workdir, **params):
    _, log = spice.run_deck(deck, [FIXTURE], spice.select(["tt"])["tt"], workdir, params)
    return log


def failed_run(deck, workdir, **params):
    with pytest.raises(spice.SimulationError, match="out of interval"):
        run(deck, workdir, **params)
    return (Path(workdir) / "run.log").read_text()


def shifted(shifts):
    return {f"tapshift{tap}": volts for tap, volts in shifts.items()}


def hand_dc_mv(shifts):
    # a shift moves its own tap only, so threshold k moves by shift k less shift 16 - k
    return [1000 * (shifts.get(tap, 0.0) - shifts.get(16 - tap, 0.0)) for tap in TAPS]


def hand_rms_mv(shifts):
    return math.sqrt(sum(error ** 2 for error in hand_dc_mv(shifts)) / 15)


@pytest.fixture(scope="module")
def nominal_log(tmp_path_factory):
    return run(STATIC, tmp_path_factory.mktemp("nominal"))


# static thresholds

def test_an_ideal_ladder_prints_fifteen_zero_thresholds(nominal_log):
    assert repeated(nominal_log, "threshold_error_lsb", 15) == pytest.approx([0.0] * 15, abs=1e-9)
    assert repeated(nominal_log, "threshold_dc_mv", 15) == pytest.approx([0.0] * 15, abs=1e-9)
    assert repeated(nominal_log, "threshold_rms_mv", 1) == pytest.approx([0.0], abs=1e-9)
    assert not re.search(r"comparator \d+ decides", nominal_log)


def test_the_outputs_are_read_after_the_input_has_moved_to_the_other_side(nominal_log):
    # each read comes 0.8 ns after the next level is set, so only a held decision passes
    assert max(repeated(nominal_log, "d_below", 15)) < 0.01
    assert min(repeated(nominal_log, "d_above", 15)) > 1.19


def test_a_shifted_tap_moves_its_own_threshold_and_the_mirrored_one(tmp_path):
    shifts = {3: 0.0031}
    log = run(STATIC, tmp_path, **shifted(shifts))
    dc = repeated(log, "threshold_dc_mv", 15)
    assert dc == pytest.approx(hand_dc_mv(shifts), abs=1e-5)
    assert dc[2] == pytest.approx(3.1, abs=1e-5) and dc[12] == pytest.approx(-3.1, abs=1e-5)
    assert repeated(log, "threshold_error_lsb", 15) == pytest.approx([abs(error) / LSB_MV for error in dc], abs=1e-6)
    assert repeated(log, "threshold_rms_mv", 1)[0] == pytest.approx(hand_rms_mv(shifts), abs=1e-5)


@pytest.mark.parametrize("shifts, larger", [({3: 0.004, 11: 0.002}, 3), ({3: 0.002, 11: 0.004}, 11)])
def test_unequal_shifts_on_two_taps_print_the_larger_figure_at_its_own_tap(tmp_path, shifts, larger):
    log = run(STATIC, tmp_path, **shifted(shifts))
    dc = repeated(log, "threshold_dc_mv", 15)
    assert dc == pytest.approx(hand_dc_mv(shifts), abs=1e-5)
    assert dc.index(max(dc)) + 1 == larger
    assert dc.index(min(dc)) + 1 == 16 - larger
    assert repeated(log, "threshold_rms_mv", 1)[0] == pytest.approx(hand_rms_mv(shifts), abs=1e-5)


# comparator decisions

@pytest.mark.parametrize("offset, message", [
    (0.0126, "comparator 5 decides below threshold 5 with the input 0.25 LSB above it"),
    (-0.0126, "comparator 5 decides above threshold 5 with the input 0.25 LSB below it"),
])
def test_an_offset_just_past_the_overdrive_drops_its_tap_and_fails(tmp_path, offset, message):
    # the shift on tap 3 makes the printed figures differ, so a figure out of place shows
    shifts = {3: 0.0031}
    log = failed_run(STATIC, tmp_path, offset5=offset, **shifted(shifts))
    assert message in log
    assert "Error: measure  threshold_error_lsb" in log
    expected = [abs(error) / LSB_MV for tap, error in zip(TAPS, hand_dc_mv(shifts)) if tap != 5]
    assert repeated(log, "threshold_error_lsb", 14) == pytest.approx(expected, abs=1e-6)
    assert repeated(log, "threshold_dc_mv", 15) == pytest.approx(hand_dc_mv(shifts), abs=1e-5)


@pytest.mark.parametrize("offset", [0.0124, -0.0124])
def test_an_offset_just_inside_the_overdrive_prints_every_tap(tmp_path, offset):
    log = run(STATIC, tmp_path, offset5=offset)
    assert not re.search(r"comparator \d+ decides", log)
    assert repeated(log, "threshold_error_lsb", 15) == pytest.approx([0.0] * 15, abs=1e-9)


def test_away_from_the_nominal_common_mode_only_the_dc_figures_are_printed(tmp_path):
    # an offset that fails the clocked check at 0.6 V passes here, since no cycle is clocked
    shifts = {3: 0.0031}
    log = run(STATIC, tmp_path, vcm=0.57, offset5=0.0126, **shifted(shifts))
    assert "vcm 0.57 V: the ladder's dc threshold at every tap only" in log
    assert "d_below" not in log and not re.search(r"comparator \d+ decides", log)
    dc = repeated(log, "threshold_dc_mv", 15)
    assert dc == pytest.approx(hand_dc_mv(shifts), abs=1e-5)
    assert repeated(log, "threshold_error_lsb", 15) == pytest.approx([abs(error) / LSB_MV for error in dc], abs=1e-6)


# clock to code

@pytest.mark.parametrize("tau_ns", [0.1, 0.2])
def test_clock_to_code_is_the_delay_of_the_output_filter(tmp_path, tau_ns):
    # the hold follows in track ahead of the filter and has settled by the crossing, so half supply comes
    # at tau ln(2 tau / (tau - track)) after clk
    track_ns = 0.005
    hand_ns = tau_ns * math.log(2 * tau_ns / (tau_ns - track_ns))
    log = run(DELAY, tmp_path, tau=f"{tau_ns}n", track=f"{track_ns}n")
    for cycle in (1, 2, 4, 5, 7, 8, 10, 11):
        assert f"cycle {cycle}: code right" in log
    assert repeated(log, "clock_to_code_ns", 8) == pytest.approx([hand_ns] * 8, abs=0.002)


def test_a_comparator_that_never_toggles_fails_the_delay(tmp_path):
    log = failed_run(DELAY, tmp_path, offset8=0.5)
    assert "cycle 4: d8 is on the wrong side at the end of the cycle" in log
    assert "cycle 5: no output toggles" in log
    assert len(repeated(log, "clock_to_code_ns", 2)) == 2


@pytest.mark.parametrize("aperture", ["0.32n", "0.5n"])
def test_an_aperture_past_the_reversal_gives_a_wrong_code(tmp_path, aperture):
    # the window closes after the input has reversed, so the comparators track the reversed input
    log = failed_run(DELAY, tmp_path, aperture=aperture)
    assert "cycle 10: d8 is on the wrong side at the end of the cycle" in log
    assert "cycle 11: d8 is on the wrong side at the end of the cycle" in log
    assert "cycle 10: code right" not in log and "cycle 11: code right" not in log
    assert len(repeated(log, "clock_to_code_ns", 6)) == 6


def test_an_aperture_that_closes_before_the_reversal_passes_every_cycle(tmp_path):
    log = run(DELAY, tmp_path, aperture="0.25n")
    assert "wrong side" not in log
    assert len(repeated(log, "clock_to_code_ns", 8)) == 8


# log parsing

@pytest.mark.parametrize("edit, message", [
    (lambda lines, index: lines[:index] + lines[index + 1:], "14 values of threshold_error_lsb, expected 15"),
    (lambda lines, index: lines[:index] + ["threshold_error_lsb = nan"] + lines[index + 1:], "not a finite number"),
    (lambda lines, index: lines[:index] + ["threshold_error_lsb = 1.2.3"] + lines[index + 1:], "unparsed"),
])
def test_a_missing_or_garbled_figure_line_fails(nominal_log, edit, message):
    lines = nominal_log.splitlines()
    index = [number for number, line in enumerate(lines) if line.startswith("threshold_error_lsb")][6]
    with pytest.raises(ValueError, match=message):
        repeated("\n".join(edit(lines, index)), "threshold_error_lsb", 15)
