import functools
import math

import numpy as np
import pytest

from nunquant import loop, modulator

NTF, _ = loop.read_table()
# the exact solution for the codes of the equivalent loop at ELD 0 and 0.5; the written gains, as the study
# runs them, wherever a run depends on the fast loop's chaos, so that it is the same on every processor
EXACT = {eld: loop.solve(NTF, eld) for eld in loop.ELDS}
COEFFICIENTS = {eld: coefficients.written() for eld, coefficients in EXACT.items()}
SETUP = modulator.Setup()


def test_the_quantizer_is_mid_rise_with_sixteen_levels():
    quantizer = modulator.Quantizer()
    assert quantizer.step == pytest.approx(0.05)
    assert quantizer.level(0.0) == pytest.approx(0.025)
    assert quantizer.level(-1e-9) == pytest.approx(-0.025)
    assert quantizer.level(0.349) == pytest.approx(0.325)
    assert quantizer.level(0.351) == pytest.approx(0.375)
    assert quantizer.level(5.0) == pytest.approx(0.375)
    assert quantizer.level(-5.0) == pytest.approx(-0.375)
    levels = {quantizer.level(y) for y in np.linspace(-0.5, 0.5, 2001)}
    assert len(levels) == 16


def test_the_sqnr_of_a_sine_in_white_noise_matches_the_hand_figure():
    # a sine of 0.2 V in white noise of 1 mV rms over 16384 samples: in-band noise is 1/25 of the total
    count, signal_bin, osr = 16384, 109, 25
    rng = np.random.default_rng(11)
    codes = 0.2 * np.sin(2 * math.pi * signal_bin * np.arange(count) / count) + rng.normal(0, 1e-3, count)
    expected = 10 * math.log10(0.2 ** 2 / 2 / (1e-6 / osr))
    measured, _ = modulator.sqnr(codes, signal_bin, osr)
    assert measured == pytest.approx(expected, abs=0.5)


def test_a_signal_outside_the_band_is_refused():
    with pytest.raises(modulator.ModulatorError, match="outside the band"):
        modulator.sqnr(np.zeros(1024), 30, 25)


def test_the_peak_is_the_greatest_in_either_order():
    low = modulator.Point(0.5, 90.0, 1e-9, False)
    high = modulator.Point(0.8, 95.0, 1e-9, False)
    away = modulator.Point(0.95, None, None, True)
    assert modulator.peak([low, high, away]) is high
    assert modulator.peak([away, high, low]) is high
    with pytest.raises(modulator.ModulatorError, match="every run"):
        modulator.peak([away])


def scripted(overload_from, runaway_from):
    def run(coefficients, ntf, amplitude, setup):
        overloaded = amplitude >= overload_from - 1e-9
        if amplitude >= runaway_from - 1e-9:
            return modulator.Point(amplitude, None, None, True)
        return modulator.Point(amplitude, 90.0, 1e-9, overloaded)
    return run


def test_stable_amplitudes_stop_below_the_first_failure():
    fast = COEFFICIENTS[1.5]
    assert modulator.stable_amplitudes(fast, NTF, SETUP, scripted(0.75, 0.86)) == pytest.approx((0.74, 0.85))
    # a run that runs away overloads at the same amplitude
    assert modulator.stable_amplitudes(fast, NTF, SETUP, scripted(0.86, 0.86)) == pytest.approx((0.85, 0.85))
    with pytest.raises(modulator.ModulatorError, match="already at 0.6"):
        modulator.stable_amplitudes(fast, NTF, SETUP, scripted(0.6, 0.9))
    with pytest.raises(modulator.ModulatorError, match="scan is too short"):
        modulator.stable_amplitudes(fast, NTF, SETUP, scripted(2.0, 2.0))


def test_a_loop_that_runs_away_is_reported():
    record = modulator.simulate(COEFFICIENTS[1.5], NTF, SETUP.volts(0.95), SETUP.frequency, 4096)
    assert record.diverged_at is not None and record.diverged_at < 4096
    point = modulator.run_point(COEFFICIENTS[1.5], NTF, 0.95, SETUP)
    assert point.sqnr_db is None and point.overloaded


def test_the_noise_increase_integral_matches_the_dc_gain():
    # in band the factor |1 + a e^-jw|^2 stays close to its dc value (1 + a)^2
    a = COEFFICIENTS[1.5].a
    assert modulator.noise_increase_db(NTF, a) == pytest.approx(20 * math.log10(1 + a), abs=0.1)
    assert modulator.noise_increase_db(NTF, -a) < -3


def test_simulated_sqnr_and_noise_increase_against_the_linear_model():
    points = {eld: [modulator.run_point(COEFFICIENTS[eld], NTF, amplitude) for amplitude in SETUP.linear]
              for eld in (0.0, 1.5)}
    for eld, runs in points.items():
        at_half = next(point for point in runs if point.amplitude == 0.5)
        predicted = modulator.predicted_sqnr(NTF, 0.5, COEFFICIENTS[eld].a)
        assert at_half.sqnr_db == pytest.approx(predicted, abs=1.5)
    measured = modulator.measured_noise_increase_db(points[0.0], points[1.5])
    assert measured == pytest.approx(modulator.noise_increase_db(NTF, COEFFICIENTS[1.5].a), abs=1.5)


@pytest.mark.parametrize("eld", [0.0, 0.5])
def test_the_equivalent_loop_gives_the_same_codes(eld):
    arguments = (EXACT[eld], NTF, SETUP.volts(0.5), 27 / 4096, 4096)
    direct, equivalent = modulator.simulate(*arguments), modulator.simulate_equivalent(*arguments)
    assert np.array_equal(direct.codes, equivalent.codes)
    assert np.max(np.abs(direct.inputs - equivalent.inputs)) < 1e-4


def test_the_equivalent_fast_loop_agrees_in_its_first_cycles_and_in_sqnr():
    arguments = (COEFFICIENTS[1.5], NTF, SETUP.volts(0.5), SETUP.frequency, SETUP.count)
    direct = modulator.simulate(*arguments, warmup=SETUP.warmup)
    equivalent = modulator.simulate_equivalent(*arguments, warmup=SETUP.warmup)
    start = modulator.simulate(*arguments[:4], 64), modulator.simulate_equivalent(*arguments[:4], 64)
    assert np.array_equal(start[0].codes, start[1].codes)
    assert modulator.sqnr(direct.codes, SETUP.signal_bin, NTF.osr)[0] == pytest.approx(
        modulator.sqnr(equivalent.codes, SETUP.signal_bin, NTF.osr)[0], abs=1.0)


def test_a_wrong_fast_loop_sign_shows_in_the_noise():
    # a loop built with the fast loop's sign flipped keeps neither its NTF nor its SQNR
    fast = COEFFICIENTS[1.5]
    flipped = loop.Coefficients(1.5, fast.k, -fast.a)
    right = modulator.run_point(fast, NTF, 0.3)
    wrong = modulator.run_point(flipped, NTF, 0.3)
    assert wrong.sqnr_db is None or wrong.sqnr_db < right.sqnr_db - 10


def test_the_stable_amplitudes_of_the_fast_loop_against_the_equivalent_loop():
    # the two simulations part after the first cycles (loop document), so the figures may differ by a grid step or two
    fast = COEFFICIENTS[1.5]
    direct = modulator.stable_amplitudes(fast, NTF, SETUP)
    equivalent = modulator.stable_amplitudes(fast, NTF, SETUP,
                                             functools.partial(modulator.run_point, simulator=modulator.simulate_equivalent))
    assert equivalent == pytest.approx(direct, abs=0.025)


def test_the_plain_matrix_exponential_against_scipy():
    from scipy.linalg import expm
    transition, earlier, later = modulator._cycle_matrices(NTF, 1.5, 2 * math.pi * SETUP.frequency, 0.2, "w1 first")
    system = np.zeros((7, 7))
    system[:4, :4] = loop.state_matrix(NTF)
    system[0, 5], system[4, 5], system[5, 4], system[0, 6] = 0.2, -2 * math.pi * SETUP.frequency, 2 * math.pi * SETUP.frequency, -1.0
    whole, half = expm(system), expm(system * 0.5)
    assert np.max(np.abs(np.array(transition) - whole[:6, :6])) < 1e-13
    assert np.max(np.abs(np.array(later) - half[:6, 6])) < 1e-13
    assert np.max(np.abs(np.array(earlier) - half[:6, :6] @ half[:6, 6])) < 1e-13
    # a matrix of larger norm needs squarings
    rng = np.random.default_rng(5)
    matrix = rng.normal(size=(5, 5)) * 3
    assert np.max(np.abs(np.array(modulator.matrix_exponential(matrix.tolist())) - expm(matrix))) < 1e-11 * np.max(np.abs(expm(matrix)))


def test_the_input_share_against_an_extended_precision_recursion():
    # the sine's share reaches thousands of volts before the loop cancels it, so its error must stay far below a mV
    fast = COEFFICIENTS[1.5]
    omega = 2 * math.pi * SETUP.frequency
    transition, _, _ = modulator._cycle_matrices(NTF, 1.5, omega, 0.2, "w1 first")
    total = 4096
    share = np.array(modulator._input_share(transition, list(fast.k[1:]), total))
    matrix = np.array(transition, dtype=np.longdouble)
    gains = np.array(fast.k[1:], dtype=np.longdouble)
    state = np.zeros(4, dtype=np.longdouble)
    reference = np.zeros(total, dtype=np.longdouble)
    phase = np.longdouble(omega) * np.arange(total, dtype=np.longdouble)
    for n in range(total):
        reference[n] = gains @ state
        state = matrix[:4, :4] @ state + matrix[:4, 4] * np.cos(phase[n]) + matrix[:4, 5] * np.sin(phase[n])
    assert np.max(np.abs(share)) > 100
    assert float(np.max(np.abs(share - reference))) < 1e-8


def test_the_continuous_input_keeps_the_samples_and_codes_of_simulate():
    arguments = (COEFFICIENTS[1.5], NTF, SETUP.volts(0.5), SETUP.frequency, 2048)
    record = modulator.simulate(*arguments, warmup=256)
    waveform = modulator.continuous_input(*arguments, warmup=256)
    assert np.array_equal(np.array(waveform.samples), record.inputs)
    assert np.array_equal(np.array(waveform.codes), record.codes)
    assert len(waveform.inside) == len(waveform.after_edge) == 2047
    assert waveform.offsets == tuple(j / modulator.POINTS for j in range(1, modulator.POINTS))


def test_the_continuous_input_against_a_piecewise_simulation():
    from scipy.linalg import expm
    fast = COEFFICIENTS[1.5]
    amplitude, omega, count = SETUP.volts(0.5), 2 * math.pi * SETUP.frequency, 48
    waveform = modulator.continuous_input(fast, NTF, amplitude, SETUP.frequency, count, points=4)
    system = np.zeros((7, 7))
    system[:4, :4] = loop.state_matrix(NTF)
    system[0, 5], system[4, 5], system[5, 4], system[0, 6] = amplitude, -omega, omega, -1.0
    gains, k0, a = np.array(fast.k[1:]), fast.k[0], fast.a

    def earlier(values, m):
        return values[m] if m >= 0 else 0.0

    def with_dac(state, dac):
        return np.r_[state[:6], dac]

    # the integrators, the oscillator and the DAC from sample n, with v[n - 2] and y[n - 1] held until the falling edge
    state = np.r_[np.zeros(4), 1.0, 0.0, 0.0]
    for n in range(count - 1):
        first, second = earlier(waveform.codes, n - 2), earlier(waveform.codes, n - 1)
        edge = expm(system * 0.5) @ with_dac(state, first)
        for offset, value in zip(waveform.offsets, waveform.inside[n]):
            if offset <= 0.5:
                x = expm(system * offset) @ with_dac(state, first)
                expected = gains @ x[:4] - k0 * first - a * earlier(waveform.samples, n - 1)
            else:
                x = expm(system * (offset - 0.5)) @ with_dac(edge, second)
                expected = gains @ x[:4] - k0 * second - a * waveform.samples[n]
            assert value == pytest.approx(expected, abs=1e-9)
        expected = gains @ edge[:4] - k0 * second - a * waveform.samples[n]
        assert waveform.after_edge[n] == pytest.approx(expected, abs=1e-9)
        state = expm(system * 0.5) @ with_dac(edge, second)
        expected = gains @ state[:4] - k0 * second - a * waveform.samples[n]
        assert waveform.samples[n + 1] == pytest.approx(expected, abs=1e-9)


def test_the_continuous_input_meets_both_samples():
    arguments = (COEFFICIENTS[1.5], NTF, SETUP.volts(0.7), SETUP.frequency, 1024)
    gaps = []
    for points in (16, 64):
        waveform = modulator.continuous_input(*arguments, warmup=128, points=points)
        starts = [abs(values[0] - sample) for values, sample in zip(waveform.inside, waveform.samples)]
        ends = [abs(values[-1] - sample) for values, sample in zip(waveform.inside, waveform.samples[1:])]
        gaps.append((max(starts), max(ends)))
    # the ramps reach about 0.3 V a cycle, and a quarter of the time step leaves a quarter of the gap
    assert gaps[0][0] < 0.025 and gaps[0][1] < 0.025
    assert gaps[1][0] == pytest.approx(gaps[0][0] / 4, rel=0.2)
    assert gaps[1][1] == pytest.approx(gaps[0][1] / 4, rel=0.2)


def test_the_step_at_the_falling_edge_is_that_of_the_fast_loop_and_the_direct_path():
    fast = COEFFICIENTS[1.5]
    waveform = modulator.continuous_input(fast, NTF, SETUP.volts(0.6), SETUP.frequency, 1024, warmup=128)
    at_edge = waveform.offsets.index(modulator.FALLING_EDGE)
    y, v = waveform.samples, waveform.codes
    for n in range(2, len(waveform.inside)):
        step = waveform.inside[n][at_edge] - waveform.after_edge[n]
        assert step == pytest.approx(fast.a * (y[n] - y[n - 1]) + fast.k[0] * (v[n - 1] - v[n - 2]), abs=1e-12)


def test_the_continuous_input_refuses_what_it_cannot_build():
    arguments = (NTF, SETUP.volts(0.5), SETUP.frequency, 256)
    with pytest.raises(modulator.ModulatorError, match="ELD 0: the DAC steps 0 cycles after"):
        modulator.continuous_input(COEFFICIENTS[0.0], *arguments)
    with pytest.raises(modulator.ModulatorError, match="an even count"):
        modulator.continuous_input(COEFFICIENTS[1.5], *arguments, points=15)
    with pytest.raises(modulator.ModulatorError, match="runs away at cycle"):
        modulator.continuous_input(COEFFICIENTS[1.5], NTF, SETUP.volts(0.95), SETUP.frequency, 4096)


def made_up(samples, inside, after_edge, offsets=(0.25, 0.5, 0.75)):
    return modulator.Waveform(tuple(samples), tuple(0.0 for _ in samples), offsets, tuple(inside), tuple(after_edge))


def test_the_largest_distance_is_picked_in_either_order():
    # three samples at zero, and the input 0.2 V and 0.1 V off just before the falling edge of the two cycles
    larger_first = made_up((0.0, 0.0, 0.0), ((0.0, -0.2, 0.0), (0.0, 0.1, 0.0)), (0.0, 0.0))
    larger_second = made_up((0.0, 0.0, 0.0), ((0.0, 0.1, 0.0), (0.0, -0.2, 0.0)), (0.0, 0.0))
    assert modulator.largest_distance(larger_first) == modulator.Distance(0.2, 0, 0.5, False)
    assert modulator.largest_distance(larger_second) == modulator.Distance(0.2, 1, 0.5, False)
    # the sample that opens the cycle counts, and so does the input just after the edge
    opening = made_up((0.0, 0.0, 0.3), ((0.0, 0.1, 0.0), (0.25, 0.3, 0.3)), (0.05, 0.3))
    assert modulator.largest_distance(opening) == modulator.Distance(pytest.approx(0.3), 1, 0.0, False)
    after = made_up((0.0, 0.3, 0.3), ((0.3, 0.3, 0.3), (0.3, 0.3, 0.3)), (-0.25, 0.3))
    assert modulator.largest_distance(after) == modulator.Distance(pytest.approx(0.55), 0, 0.5, True)
    assert modulator.largest_change([0.0, 0.3, 0.1]) == (pytest.approx(0.3), 0)
    assert modulator.largest_change([0.0, 0.1, 0.4]) == (pytest.approx(0.3), 1)


@pytest.mark.parametrize("waveform, message", [
    (made_up((), (), ()), "the samples hold 0 values"),
    (made_up((0.0,), (), ()), "the samples hold 1 values"),
    (made_up((0.0, math.nan), ((0.0, 0.0, 0.0),), (0.0,)), "samples 1 is not a finite number"),
    (made_up((0.0, 0.0), ((0.0, math.nan, 0.0),), (0.0,)), "cycle 0: the input at 0.5 is not a finite number"),
    (made_up((0.0, 0.0), ((0.0, 0.0, 0.0),), (math.inf,)), "cycle 0: the input at 0.5 is not a finite number"),
    (made_up((0.0, 0.0, 0.0), ((0.0, 0.0, 0.0),), (0.0,)), "3 samples need 2 cycles"),
    (made_up((0.0, 0.0), ((0.0, 0.0),), (0.0,)), "cycle 0 holds 2 points, not 3"),
    (made_up((0.0, 0.0), ((0.0, 0.0, 0.0),), (0.0,), offsets=(0.25, 0.4, 0.75)), "no point of the cycle lies on the"),
])
def test_a_missing_or_garbled_record_fails_clearly(waveform, message):
    with pytest.raises(modulator.ModulatorError, match=message):
        modulator.largest_distance(waveform)


def test_a_missing_or_garbled_change_record_fails_clearly():
    with pytest.raises(modulator.ModulatorError, match="the codes hold 0 values"):
        modulator.largest_change([], "codes")
    with pytest.raises(modulator.ModulatorError, match="samples 2 is not a finite number"):
        modulator.largest_change([0.0, 0.1, math.nan])


def test_the_largest_distance_against_a_hand_calculation():
    fast = COEFFICIENTS[1.5]
    runs = modulator.edge_runs(fast, NTF, SETUP)
    largest = max(runs, key=lambda run: run.distance.volts)
    # the step at the falling edge is a (y[n] - y[n - 1]) + k0 (v[n - 1] - v[n - 2]), which the largest change of
    # each bounds. The ramp after the edge adds to the step or takes from it, and the model gives about 72 % of it.
    hand = fast.a * largest.sample_change + fast.k[0] * largest.code_change
    assert 0.5 * hand < largest.distance.volts <= hand
    assert all(run.distance.volts >= run.sample_change for run in runs)
