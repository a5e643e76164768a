"""Comparator and sample-and-hold errors injected into the behavioural loop, against their hand figures."""

import dataclasses
import functools
import math
import statistics
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

import numpy as np
from scipy import special

from nunquant import loop, modulator

COMPARATORS = 15
# uniforms summed for one normal draw; twelve less six has unit variance
UNIFORMS = 12
# decisions drawn from the generator at a time
BLOCK = 1024
# a comparison agrees when the simulation lies within this many scatters of the hand figure
AGREEMENT = 3.0
# the S/H noise that changes the codes of the fast loop without adding power, for the scatter
NULL_NOISE = 1e-9


class InjectionError(modulator.ModulatorError):
    pass


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)) \
            or not math.isfinite(value):
        raise InjectionError(f"{what} must be a finite number, not {value!r}")
    return float(value)


def _sigma(value, what):
    value = _finite(value, what)
    if value < 0:
        raise InjectionError(f"{what} is a standard deviation and cannot be negative ({value:g} V)")
    return value


def normal_draws(generator, count):
    """count draws of zero mean and unit variance, each the sum of twelve uniforms less six, as plain floats.

    numpy's normal draws call exp and log on a few draws, whose last bit differs between maths libraries, and the
    fast loop turns a last-bit difference in the held value into other codes. The uniforms are exact and the sums
    are taken element by element, so the draws are the same on every processor. They end at 6 sigma.
    """
    uniforms = generator.random((UNIFORMS, count))
    total = uniforms[0].copy()
    for row in uniforms[1:]:
        total += row
    return (total - UNIFORMS / 2).tolist()


# quantizer

class FlashQuantizer:
    """The 15 comparators of the 4-bit flash quantizer with static threshold errors and noise on every decision.

    Comparator k (k = 1 to 15) decides high when y lies at or above (k - 8) step plus its error, and the DAC sums
    the thermometer code, so a bubble is counted rather than corrected. Every decision of every comparator draws
    its own noise, so the quantizer is stateful and a fresh one must be built for every run. With no errors and no
    noise it gives modulator.Quantizer().level exactly.
    """

    bits = 4

    def __init__(self, errors=(0.0,) * COMPARATORS, noise=0.0, seed=0, full_scale=0.8):
        errors = tuple(errors)
        if len(errors) != COMPARATORS:
            raise InjectionError(f"{COMPARATORS} threshold errors expected, got {len(errors)}")
        self.errors = tuple(_finite(error, f"threshold error {k}") for k, error in enumerate(errors, 1))
        self.noise = _sigma(noise, "comparator noise")
        self.full_scale = _finite(full_scale, "full scale")
        if self.full_scale <= 0:
            raise InjectionError(f"full scale {self.full_scale:g} V must be positive")
        self.step = self.full_scale / 2 ** self.bits
        self.seed = seed
        self._generator = np.random.default_rng(seed)
        self._draws = []
        self._next = 0
        # threshold k in steps, so that y / step is compared exactly as modulator.Quantizer floors it
        self._marks = tuple(k - 8 for k in range(1, COMPARATORS + 1))
        self._static = tuple(zip(self._marks, self.errors))

    @property
    def thresholds(self):
        return tuple(mark * self.step + error for mark, error in zip(self._marks, self.errors))

    def _noise(self):
        if self._next == len(self._draws):
            self._draws = [self.noise * draw for draw in normal_draws(self._generator, COMPARATORS * BLOCK)]
            self._next = 0
        start = self._next
        self._next += COMPARATORS
        return self._draws[start:self._next]

    def decisions(self, y):
        """The thermometer code for input y, d1 first."""
        step = self.step
        if self.noise:
            draws = self._noise()
            return [(y - error - draw) / step >= mark for mark, error, draw in zip(self._marks, self.errors, draws)]
        return [(y - error) / step >= mark for mark, error in self._static]

    def level(self, y):
        return (sum(self.decisions(y)) - 7.5) * self.step


# sample-and-hold

class SampleHold:
    """The fast loop's sample-and-hold with a gain error, white noise and incomplete settling.

    The held value settles towards gain times y plus a noise draw and keeps the fraction rho (settling) of the
    distance from the previous held value. A noise draw makes it stateful, so a fresh one must be built for every
    run. It is the hold argument of modulator.simulate.
    """

    def __init__(self, settling=0.0, noise=0.0, gain=1.0, seed=0):
        self.settling = _finite(settling, "S/H settling residue")
        if not 0.0 <= self.settling < 1.0:
            raise InjectionError(f"S/H settling residue {self.settling:g} must lie in [0, 1)")
        self.noise = _sigma(noise, "S/H noise")
        self.gain = _finite(gain, "S/H gain")
        if self.gain <= 0:
            raise InjectionError(f"S/H gain {self.gain:g} must be positive")
        self.seed = seed
        self._generator = np.random.default_rng(seed)
        self._draws = []
        self._next = 0

    def _draw(self):
        if self._next == len(self._draws):
            self._draws = [self.noise * draw for draw in normal_draws(self._generator, BLOCK)]
            self._next = 0
        self._next += 1
        return self._draws[self._next - 1]

    def __call__(self, y, previous):
        target = self.gain * y
        if self.noise:
            target += self._draw()
        return target + self.settling * (previous - target)


# errors of a run

@dataclass(frozen=True)
class ComparatorErrors:
    """Threshold errors (V, comparator 1 first) and noise per decision (V rms) of the quantizer."""

    thresholds: tuple = (0.0,) * COMPARATORS
    noise: float = 0.0
    seed: int = 0

    def __post_init__(self):
        FlashQuantizer(self.thresholds, self.noise, self.seed)

    def quantizer(self, run=0):
        return FlashQuantizer(self.thresholds, self.noise, [self.seed, run])


@dataclass(frozen=True)
class HoldErrors:
    """Settling residue rho, white noise (V rms) and gain of the sample-and-hold."""

    settling: float = 0.0
    noise: float = 0.0
    gain: float = 1.0
    seed: int = 0

    def __post_init__(self):
        SampleHold(self.settling, self.noise, self.gain, self.seed)

    def hold(self, run=0):
        return SampleHold(self.settling, self.noise, self.gain, [self.seed, run])


def offsets(sigma, seed):
    """Threshold errors of 15 comparators drawn with offset sigma (V)."""
    sigma = _sigma(sigma, "offset sigma")
    return tuple(sigma * draw for draw in normal_draws(np.random.default_rng(seed), COMPARATORS))


def alternating(error):
    """+error on the odd comparators and -error on the even ones."""
    return tuple(error if k % 2 else -error for k in range(1, COMPARATORS + 1))


def split(error):
    """+error below comparator 8, -error above it and none on comparator 8."""
    return tuple(error if k < 8 else -error if k > 8 else 0.0 for k in range(1, COMPARATORS + 1))


# runs and their in-band noise

@dataclass(frozen=True)
class Runs:
    """The fixed runs over which a loss is measured: one amplitude (of full scale / 2) and one tone a run."""

    amplitude: float = 0.5
    count: int = 65536
    warmup: int = 512
    signal_bins: tuple = (263, 349, 437, 523, 613, 701, 787, 877)
    quantizer: modulator.Quantizer = modulator.Quantizer()

    def volts(self):
        return self.amplitude * self.quantizer.full_scale / 2

    def harmonics(self, signal_bin, osr):
        """Bins of the harmonics of a tone that lie in the band, with room for their side bins."""
        edge = self.count // (2 * osr)
        return tuple(order * signal_bin for order in range(2, edge // signal_bin + 1) if order * signal_bin < edge)


@dataclass(frozen=True)
class Measure:
    # modulator.sqnr's in-band noise of each run, and the part of it in the bins of the harmonics
    noises: tuple
    harmonics: tuple
    # mean of (y[n] - y[n - 1])^2 over the runs, and the largest |y| of any run
    square_change: float
    largest_input: float

    @property
    def noise(self):
        return sum(self.noises) / len(self.noises)

    @property
    def without_harmonics(self):
        return sum(noise - harmonic for noise, harmonic in zip(self.noises, self.harmonics)) / len(self.noises)


def _spectrum(codes):
    count = len(codes)
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)
    return np.abs(np.fft.rfft(window * codes)) ** 2


def measure(coefficients, ntf, runs=Runs(), comparator=None, hold=None):
    """In-band noise of every run with the given comparator and S/H errors; a run that runs away is an error."""
    noises, harmonics, changes, largest = [], [], [], 0.0
    for index, signal_bin in enumerate(runs.signal_bins):
        quantizer = runs.quantizer if comparator is None else comparator.quantizer(index)
        sample_hold = None if hold is None else hold.hold(index)
        record = modulator.simulate(coefficients, ntf, runs.volts(), signal_bin / runs.count, runs.count, quantizer,
                                    warmup=runs.warmup, hold=sample_hold)
        if record.diverged_at is not None:
            raise InjectionError(f"ELD {coefficients.eld:g}, amplitude {runs.amplitude:g}, bin {signal_bin}: "
                                 f"the loop runs away at cycle {record.diverged_at}")
        noises.append(float(modulator.sqnr(record.codes, signal_bin, ntf.osr)[1]))
        spectrum = _spectrum(record.codes)
        harmonics.append(float(sum(spectrum[h - 1:h + 2].sum() for h in runs.harmonics(signal_bin, ntf.osr))))
        changes.append(float(np.mean(np.diff(record.inputs) ** 2)))
        largest = max(largest, float(np.max(np.abs(record.inputs))))
    return Measure(tuple(noises), tuple(harmonics), sum(changes) / len(changes), largest)


@dataclass(frozen=True)
class Loss:
    errored: Measure
    ideal: Measure

    @property
    def ratio(self):
        return self.errored.noise / self.ideal.noise

    @property
    def loss_db(self):
        return 10 * math.log10(self.ratio)

    @property
    def without_harmonics_db(self):
        return 10 * math.log10(self.errored.without_harmonics / self.ideal.without_harmonics)

    def power(self, quantizer=modulator.Quantizer()):
        """The error power at the quantizer input (V^2) that adds this much noise."""
        return (self.ratio - 1) * quantization_power(quantizer)


def loss(coefficients, ntf, comparator=None, hold=None, runs=Runs(), ideal=None):
    """In-band noise of the errored loop against the ideal loop over the same runs.

    ideal is a measure of the ideal loop, such as the one of reference; without it one record is taken.
    """
    ideal = ideal or measure(coefficients, ntf, runs)
    return Loss(measure(coefficients, ntf, runs, comparator, hold), ideal)


# the ideal loop and the scatter of a loss

SCATTER_SEEDS = tuple(range(1, 9))


@dataclass(frozen=True)
class Scatter:
    # in-band noise of each record of the ideal loop over that of them all (dB)
    levels: tuple

    @property
    def scatter_db(self):
        """One standard deviation of a loss: that of one record, and of the mean of them all as its reference."""
        return statistics.stdev(self.levels) * math.sqrt(1 + 1 / len(self.levels))


def pooled(measures):
    """One measure of several records of the same runs."""
    count = len(measures)
    return Measure(tuple(sum(values) / count for values in zip(*(measure.noises for measure in measures))),
                   tuple(sum(values) / count for values in zip(*(measure.harmonics for measure in measures))),
                   sum(measure.square_change for measure in measures) / count,
                   max(measure.largest_input for measure in measures))


def _scatter(records):
    reference = pooled(records)
    return reference, Scatter(tuple(Loss(record, reference).loss_db for record in records))


def _null_jobs(coefficients, ntf, runs, seeds):
    if len(seeds) < 1:
        raise InjectionError("no seeds for the records of the ideal loop; the scatter needs at least one")
    jobs = [(coefficients, ntf, runs)]
    return jobs + [(coefficients, ntf, runs, None, HoldErrors(noise=NULL_NOISE, seed=seed)) for seed in seeds]


def reference(coefficients, ntf, runs=Runs(), seeds=SCATTER_SEEDS, workers=1):
    """The ideal loop's measure over several records of the runs, and the scatter of a loss against it.

    The first record is the ideal loop itself. The others hold an S/H noise of 1 nV, which adds no power, but
    the fast loop grows it until it flips a code within some tens of cycles, so each seed gives another record.
    """
    return _scatter(_map(_null_jobs(coefficients, ntf, runs, seeds), workers))


def _measure_job(job):
    return measure(*job)


def _map(jobs, workers):
    if workers <= 1:
        return [_measure_job(job) for job in jobs]
    with ProcessPoolExecutor(workers) as pool:
        return list(pool.map(_measure_job, jobs))


# hand figures

def quantization_power(quantizer=modulator.Quantizer()):
    return quantizer.step ** 2 / 12


def hand_loss_db(power, quantizer=modulator.Quantizer()):
    """SQNR loss of an error of this power (V^2) at the quantizer input, shaped like quantization noise."""
    ratio = 1 + power / quantization_power(quantizer)
    if ratio <= 0:
        raise InjectionError(f"an error power of {power:.3g} V^2 takes away more than the quantization noise")
    return 10 * math.log10(ratio)


def threshold_power(errors):
    """Error power of static threshold errors: their variance about their own mean, whose share is a dc shift."""
    errors = FlashQuantizer(errors).errors
    mean = sum(errors) / len(errors)
    return sum((error - mean) ** 2 for error in errors) / len(errors)


def fast_loop_gain(ntf, a):
    """G, the in-band noise of (1 + a z^-1) NTF_ideal over that of NTF_ideal."""
    return modulator.inband_noise(ntf, a) / modulator.inband_noise(ntf)


def hold_power(power, ntf, a):
    """Quantizer-input equivalent of a white S/H error of this power: a NTF_ideal shapes it, not NTF."""
    return a ** 2 * power / fast_loop_gain(ntf, a)


def settling_power(square_change, settling):
    """Power of the settling error rho (y[n - 1] - y[n]) with the mean square change of the ideal record."""
    return settling ** 2 * square_change


def held_ntf(ntf, a, frequencies, gain=1.0, settling=0.0, numerator=True):
    """NTF of the fast loop with the S/H transfer H = gain (1 - rho) / (1 - rho z^-1) at the given frequencies.

    With F = a z^-1 H, NTF = (1 + F) NTF_ideal / (1 + (F - a z^-1) NTF_ideal). Without the numerator the
    factor 1 + F is left out, which only the comparison of a wrong hand figure uses.
    """
    z = np.exp(-1j * np.asarray(frequencies))
    zeros = np.polyval(ntf.zeros_polynomial()[::-1], z)
    poles = np.polyval(np.asarray(ntf.b)[::-1], z)
    fast = a * z * gain * (1 - settling) / (1 - settling * z)
    shaped = zeros / (poles + (fast - a * z) * zeros)
    return (1 + fast) * shaped if numerator else shaped


def _inband(values, frequencies):
    return float(np.trapezoid(np.abs(values) ** 2, frequencies))


def hold_noise_ratio(ntf, a, gain=1.0, settling=0.0, numerator=True):
    """In-band noise of the loop with an S/H gain and settling residue over that with an ideal S/H."""
    frequencies = np.linspace(0.0, math.pi / ntf.osr, 4001)
    return (_inband(held_ntf(ntf, a, frequencies, gain, settling, numerator), frequencies)
            / _inband(held_ntf(ntf, a, frequencies, numerator=numerator), frequencies))


def largest_pole(ntf, a, gain=1.0, settling=0.0):
    """Largest pole magnitude of the NTF with that S/H; one or more means the linear loop is unstable."""
    zeros, poles = ntf.zeros_polynomial(), np.asarray(ntf.b)
    denominator = np.convolve(poles, [1.0, -settling])
    correction = a * np.convolve([0.0, gain * (1 - settling) - 1.0, settling], zeros)
    denominator = np.r_[denominator, 0.0] + correction
    return float(np.max(np.abs(np.roots(np.trim_zeros(denominator, "b")))))


def residue_sigma(ntf, a, quantizer=modulator.Quantizer()):
    """rms of the quantizer input less its sine, (NTF - 1) times white quantization noise."""
    frequencies = np.linspace(0.0, math.pi, 20001)
    values = held_ntf(ntf, a, frequencies) - 1
    return math.sqrt(quantization_power(quantizer) * _inband(values, frequencies) / math.pi)


def distortion_power(errors, ntf, a, runs=Runs(), points=4096):
    """In-band power (V^2) of the harmonics that static threshold errors give the sine, averaged over the runs.

    The residue of the quantizer input (residue_sigma, taken as Gaussian) smooths the errors into a static
    curve of the sine alone. Its harmonics are shaped by the NTF at their own frequencies.
    """
    errors = FlashQuantizer(errors).errors
    step = runs.quantizer.step
    sigma = residue_sigma(ntf, a, runs.quantizer)
    sine = runs.volts() * np.cos(2 * math.pi * np.arange(points) / points)
    curve = np.zeros(points)
    for k, error in enumerate(errors, 1):
        threshold = (k - 8) * step
        curve -= step * (special.ndtr((threshold + error - sine) / sigma) - special.ndtr((threshold - sine) / sigma))
    amplitudes = 2 * np.abs(np.fft.rfft(curve)) / points
    powers = []
    for signal_bin in runs.signal_bins:
        orders = [h // signal_bin for h in runs.harmonics(signal_bin, ntf.osr)]
        frequencies = [2 * math.pi * order * signal_bin / runs.count for order in orders]
        shaped = np.abs(held_ntf(ntf, a, frequencies)) if orders else np.zeros(0)
        powers.append(float(sum((amplitudes[order] * value) ** 2 / 2 for order, value in zip(orders, shaped))))
    return sum(powers) / len(powers)


def distortion_equivalent(errors, ntf, a, runs=Runs()):
    """The white power at the quantizer input that adds as much in-band noise as the harmonics."""
    shaping = modulator.inband_noise(ntf, a, runs.quantizer) / quantization_power(runs.quantizer)
    return distortion_power(errors, ntf, a, runs) / shaping


# comparisons

@dataclass(frozen=True)
class Case:
    name: str
    comparator: ComparatorErrors | None = None
    hold: HoldErrors | None = None


@dataclass(frozen=True)
class Comparison:
    name: str
    simulated_db: float
    without_harmonics_db: float
    hand_db: float
    # the hand figure of a white error, without the harmonics or the S/H's own shaping
    white_db: float
    scatter_db: float
    # error power at the quantizer input (V^2)
    simulated_power: float
    hand_power: float
    # the quantizer input of the errored loop left the full scale in some run
    overloaded: bool
    # rows that show a wrong factor expect to disagree
    expect_agreement: bool = True

    @property
    def difference_db(self):
        return self.simulated_db - self.hand_db

    @property
    def agrees(self):
        return abs(self.difference_db) <= AGREEMENT * self.scatter_db

    @property
    def as_expected(self):
        return self.agrees == self.expect_agreement


OFFSET_SIGMA = 0.008
OFFSET_SEEDS = (1, 2, 3, 4)
COMPARATOR_NOISE = 0.003
SETTLING = 1 / 32
HOLD_NOISES = (0.005, 0.010)
GAINS = (0.7, 0.85, 1.15, 1.3)


def cases():
    """The errors that the budget compares with their hand figures, each alone."""
    found = [
        Case("thresholds alternating +-12.5 mV", ComparatorErrors(alternating(0.0125))),
        Case("thresholds split +-11.4 mV", ComparatorErrors(split(0.0114))),
    ]
    found += [Case(f"offsets sigma {OFFSET_SIGMA * 1e3:g} mV, seed {seed}",
                   ComparatorErrors(offsets(OFFSET_SIGMA, seed))) for seed in OFFSET_SEEDS]
    found.append(Case(f"comparator noise {COMPARATOR_NOISE * 1e3:g} mV",
                      ComparatorErrors(noise=COMPARATOR_NOISE, seed=1)))
    found.append(Case("S/H settling rho 1/32", hold=HoldErrors(settling=SETTLING)))
    found += [Case(f"S/H noise {noise * 1e3:g} mV", hold=HoldErrors(noise=noise, seed=1)) for noise in HOLD_NOISES]
    found += [Case(f"S/H gain {gain:g}", hold=HoldErrors(gain=gain)) for gain in GAINS]
    return found


def hand_ratio(case, ntf, a, ideal, runs=Runs()):
    """Hand in-band noise ratio of a case and that of a white error alone; comparator and S/H errors add."""
    sigma_q2 = quantization_power(runs.quantizer)
    ratio = white = 1.0
    if case.comparator is not None:
        errors = case.comparator.thresholds
        plain = (threshold_power(errors) + case.comparator.noise ** 2) / sigma_q2
        ratio += plain + distortion_equivalent(errors, ntf, a, runs) / sigma_q2
        white += plain
    if case.hold is not None or case.comparator is None:
        hold = case.hold or HoldErrors()
        noise = hold_power(hold.noise ** 2, ntf, a) / sigma_q2
        ratio += hold_noise_ratio(ntf, a, hold.gain, hold.settling) - 1 + noise
        white += noise + hold_power(settling_power(ideal.square_change, hold.settling), ntf, a) / sigma_q2
    return ratio, white


def _row(name, measured, hand, white, spread, quantizer, expect_agreement=True):
    sigma_q2 = quantization_power(quantizer)
    return Comparison(name, measured.loss_db, measured.without_harmonics_db, 10 * math.log10(hand),
                      10 * math.log10(white), spread, measured.power(quantizer), (hand - 1) * sigma_q2,
                      measured.errored.largest_input > quantizer.full_scale / 2, expect_agreement)


def comparisons(coefficients, ntf, runs=Runs(), workers=1, seeds=SCATTER_SEEDS, chosen=None):
    """Every case simulated against its hand figure, with the scatter of a loss and the rows of wrong factors.

    chosen defaults to cases(). Each case of S/H noise alone is held once more against the hand figure without
    1/G, and each case of S/H gain alone against the NTF without the factor 1 + g a z^-1; those rows must
    disagree. Returns the rows, the scatter and the ideal loop's measure over the records of reference.
    """
    a = coefficients.a
    if a is None:
        raise InjectionError(f"ELD {coefficients.eld:g}: the comparisons need the fast loop's a")
    chosen = cases() if chosen is None else list(chosen)
    if not chosen:
        raise InjectionError("no cases to compare")
    nulls = _null_jobs(coefficients, ntf, runs, seeds)
    measures = _map(nulls + [(coefficients, ntf, runs, case.comparator, case.hold) for case in chosen], workers)
    ideal, spread = _scatter(measures[:len(nulls)])
    errored = measures[len(nulls):]

    rows = []
    sigma_q2 = quantization_power(runs.quantizer)
    for case, measured in zip(chosen, errored):
        measured = Loss(measured, ideal)
        hand, white = hand_ratio(case, ntf, a, ideal, runs)
        rows.append(_row(case.name, measured, hand, white, spread.scatter_db, runs.quantizer))
        hold = case.hold
        if case.comparator is not None or hold is None or hold.settling:
            continue

        # wrong factors, which must show
        if hold.noise and hold.gain == 1.0:
            wrong = 1 + a ** 2 * hold.noise ** 2 / sigma_q2
            rows.append(_row(f"{case.name}, hand without 1/G", measured, wrong, wrong, spread.scatter_db,
                             runs.quantizer, False))
        if hold.gain != 1.0 and not hold.noise:
            wrong = hold_noise_ratio(ntf, a, hold.gain, numerator=False)
            rows.append(_row(f"{case.name}, hand without 1 + g a z^-1", measured, wrong, wrong, spread.scatter_db,
                             runs.quantizer, False))
    return rows, spread, ideal


# S/H gain and the loop's stability

# the quantizer overloads from 0.39 with a gain of 0.7
GAIN_SCAN = modulator.Setup(scan_start=0.3, scan_count=70)


@dataclass(frozen=True)
class GainRun:
    gain: float
    without_overload: float
    bounded: float
    largest_pole: float


def _simulate_with(*arguments, errors, **keywords):
    return modulator.simulate(*arguments, hold=errors.hold(), **keywords)


def run_point(coefficients, ntf, amplitude, setup=modulator.Setup(), hold=None):
    """modulator.run_point with an S/H error, built afresh for the run."""
    if hold is None:
        return modulator.run_point(coefficients, ntf, amplitude, setup)
    return modulator.run_point(coefficients, ntf, amplitude, setup,
                               simulator=functools.partial(_simulate_with, errors=hold))


def gain_stability(coefficients, ntf, gains=(*GAINS[:2], 1.0, *GAINS[2:]), setup=GAIN_SCAN):
    """Largest amplitudes without overload and bounded with each S/H gain, and the linear loop's largest pole."""
    found = []
    for gain in gains:
        run = functools.partial(run_point, hold=HoldErrors(gain=gain))
        without_overload, bounded = modulator.stable_amplitudes(coefficients, ntf, setup, run)
        found.append(GainRun(gain, without_overload, bounded, largest_pole(ntf, coefficients.a, gain)))
    return found


# the classical loop at later delays

DELAYS = tuple(round(0.5 + 0.1 * i, 6) for i in range(11))


@dataclass(frozen=True)
class DelayedRun:
    tau_d: float
    sqnr_db: float | None
    overloaded: bool
    # the cycle, counted from the start of the warm-up, at which the loop ran away, or None
    diverged_at: int | None

    @property
    def outcome(self):
        if self.diverged_at is not None:
            return "runs away"
        return "overloads" if self.overloaded else "bounded"


def classical_delays(ntf, delays=DELAYS, amplitude=0.5, setup=modulator.Setup()):
    """The loop solved for a delay of 0.5 cycles (direct path k0, no fast loop) with its DAC edge at each delay."""
    solved = loop.solve(ntf, 0.5).written()
    found = []
    for tau_d in delays:
        coefficients = dataclasses.replace(solved, eld=tau_d)
        record = modulator.simulate(coefficients, ntf, setup.volts(amplitude), setup.frequency, setup.count,
                                    setup.quantizer, warmup=setup.warmup)
        if record.diverged_at is not None:
            found.append(DelayedRun(tau_d, None, True, record.diverged_at))
            continue
        overloaded = bool(np.max(np.abs(record.inputs)) > setup.quantizer.full_scale / 2)
        found.append(DelayedRun(tau_d, modulator.sqnr(record.codes, setup.signal_bin, ntf.osr)[0], overloaded, None))
    return found
