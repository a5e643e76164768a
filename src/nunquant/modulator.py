"""Behavioural simulation of the CIFF modulator with its multibit quantizer."""

import math
from dataclasses import dataclass

import numpy as np

from nunquant import loop


# a quantizer input this many full scales away means the loop has run away
DIVERGED = 100.0
# terms of the Taylor series after scaling to a norm of 0.5; the 21st is below 1e-25
TAYLOR_TERMS = 20
# the falling clock edge, in cycles after the sampling edge
FALLING_EDGE = 0.5
# points of the continuous input in each cycle; an even count puts one on the falling edge
POINTS = 16


class ModulatorError(ValueError):
    pass


@dataclass(frozen=True)
class Quantizer:
    """Mid-rise quantizer; inputs beyond the outer thresholds give the outer level."""

    bits: int = 4
    full_scale: float = 0.8

    @property
    def step(self):
        return self.full_scale / 2 ** self.bits

    @property
    def top(self):
        return 2 ** (self.bits - 1) - 1

    def level(self, y):
        code = math.floor(y / self.step)
        code = max(-self.top - 1, min(self.top, code))
        return (code + 0.5) * self.step


@dataclass(frozen=True)
class Record:
    codes: np.ndarray
    inputs: np.ndarray
    # the cycle at which the quantizer input passed DIVERGED full scales, or None
    diverged_at: int | None


def _identity(size):
    return [[1.0 if i == j else 0.0 for j in range(size)] for i in range(size)]


def _dot(left, right):
    total = 0.0
    for x, y in zip(left, right, strict=True):
        total += x * y
    return total


def _product(left, right):
    columns = list(zip(*right))
    return [[_dot(row, column) for column in columns] for row in left]


def matrix_exponential(matrix):
    """exp(matrix) by scaling and squaring of a Taylor series, in plain floats.

    The fast loop amplifies a difference in the last bit of any input until it flips a code, so the cycle
    matrices avoid BLAS and LAPACK, whose kernels round differently from one processor to the next.
    """
    size = len(matrix)
    norm = 0.0
    for row in matrix:
        total = 0.0
        for value in row:
            total += abs(value)
        norm = max(norm, total)
    squarings = 0
    while norm > 0.5:
        norm /= 2.0
        squarings += 1
    scale = math.ldexp(1.0, -squarings)
    scaled = [[value * scale for value in row] for row in matrix]
    result, term = _identity(size), _identity(size)
    for order in range(1, TAYLOR_TERMS + 1):
        term = [[value / order for value in row] for row in _product(term, scaled)]
        result = [[r + t for r, t in zip(row, terms)] for row, terms in zip(result, term)]
    for _ in range(squarings):
        result = _product(result, result)
    return result


def _system(ntf, omega, amplitude, order):
    """The four integrators, an oscillator (cos, sin) whose sine drives the first one, and the DAC value.

    The state is (x1, x2, x3, x4, cos, sin, DAC), so the input is integrated exactly. Everything is a list of
    plain floats.
    """
    size = 6
    system = [[0.0] * (size + 1) for _ in range(size + 1)]
    for i, row in enumerate(loop.state_matrix(ntf, order).tolist()):
        system[i][:4] = row
    system[0][5] = amplitude
    system[4][5] = -omega
    system[5][4] = omega
    # the last column carries the DAC value, which enters inverted
    system[0][size] = -1.0
    return system


def _cycle_matrices(ntf, tau_d, omega, amplitude, order):
    """State transition over one clock cycle and the weights of the two DAC values held in it."""
    size = 6
    system = _system(ntf, omega, amplitude, order)

    def step(length):
        return matrix_exponential([[value * length for value in row] for row in system])

    fraction = tau_d - math.floor(tau_d)
    whole = step(1.0)
    transition = [row[:size] for row in whole[:size]]
    if fraction == 0:
        earlier = [0.0] * size
        later = [row[size] for row in whole[:size]]
    else:
        first, second = step(fraction), step(1.0 - fraction)
        earlier = [_dot(second[i][:size], [row[size] for row in first[:size]]) for i in range(size)]
        later = [row[size] for row in second[:size]]
    return transition, earlier, later


def _input_share(transition, gains, total):
    """The sine's share of the quantizer input, which is linear and found apart from the loop.

    The oscillator turns by the transition's own rotation rather than by sin and cos of the phase, whose
    library code differs between processors.
    """
    g1, g2, g3, g4 = gains
    (p11, p12, p13, p14, c1, s1), (p21, p22, p23, p24, c2, s2), (p31, p32, p33, p34, c3, s3), \
        (p41, p42, p43, p44, c4, s4) = transition[:4]
    (r11, r12), (r21, r22) = (row[4:6] for row in transition[4:6])
    share = [0.0] * total
    x1 = x2 = x3 = x4 = 0.0
    cosine, sine = 1.0, 0.0
    for n in range(total):
        share[n] = g1 * x1 + g2 * x2 + g3 * x3 + g4 * x4
        x1, x2, x3, x4 = (p11 * x1 + p12 * x2 + p13 * x3 + p14 * x4 + c1 * cosine + s1 * sine,
                          p21 * x1 + p22 * x2 + p23 * x3 + p24 * x4 + c2 * cosine + s2 * sine,
                          p31 * x1 + p32 * x2 + p33 * x3 + p34 * x4 + c3 * cosine + s3 * sine,
                          p41 * x1 + p42 * x2 + p43 * x3 + p44 * x4 + c4 * cosine + s4 * sine)
        cosine, sine = r11 * cosine + r12 * sine, r21 * cosine + r22 * sine
    return share


def simulate(coefficients, ntf, amplitude, frequency, count, quantizer=Quantizer(), order="w1 first", warmup=0,
             hold=None):
    """Codes v and quantizer inputs y of count + warmup cycles for a sine of the given amplitude (V) and frequency.

    Frequency is in cycles per clock. The DAC value of code v[n] is held from n + tau_d to n + 1 + tau_d, the
    direct path k0 samples the DAC just before each sampling edge and the fast loop subtracts a y[n - 1]. A hold
    callable (y, previous held value) -> held value replaces the ideal sample-and-hold, which holds y exactly.
    """
    if count <= 0 or warmup < 0:
        raise ModulatorError(f"sample count {count} and warm-up {warmup} must be positive")
    if not 0 < frequency < 0.5:
        raise ModulatorError(f"input frequency {frequency!r} must lie between 0 and half the clock")
    tau_d = coefficients.eld
    delay = math.floor(tau_d)
    total = count + warmup
    transition, earlier, later = _cycle_matrices(ntf, tau_d, 2 * math.pi * frequency, amplitude, order)
    gains = [float(k) for k in coefficients.k[1:]]

    from_input = _input_share(transition, gains, total)

    # plain floats, for speed and for the same rounding on every processor
    (p11, p12, p13, p14), (p21, p22, p23, p24), (p31, p32, p33, p34), (p41, p42, p43, p44) = (row[:4] for row in transition[:4])
    e1, e2, e3, e4 = earlier[:4]
    l1, l2, l3, l4 = later[:4]
    g1, g2, g3, g4 = gains
    k0 = coefficients.k[0]
    a = coefficients.a or 0.0
    limit = DIVERGED * quantizer.full_scale
    level = quantizer.level

    codes = [0.0] * total
    inputs = [0.0] * total
    x1 = x2 = x3 = x4 = 0.0
    previous_y = 0.0
    for n in range(total):
        # the DAC holds v[n - delay - 1] until the fractional edge and v[n - delay] after it
        before = codes[n - delay - 1] if n - delay - 1 >= 0 else 0.0
        y = from_input[n] + g1 * x1 + g2 * x2 + g3 * x3 + g4 * x4 - k0 * before - a * previous_y
        if abs(y) > limit:
            return Record(np.array(codes[warmup:n]), np.array(inputs[warmup:n]), n)
        codes[n] = level(y)
        inputs[n] = y
        previous_y = y if hold is None else hold(y, previous_y)
        after = codes[n - delay] if n - delay >= 0 else 0.0
        x1, x2, x3, x4 = (p11 * x1 + p12 * x2 + p13 * x3 + p14 * x4 + e1 * before + l1 * after,
                          p21 * x1 + p22 * x2 + p23 * x3 + p24 * x4 + e2 * before + l2 * after,
                          p31 * x1 + p32 * x2 + p33 * x3 + p34 * x4 + e3 * before + l3 * after,
                          p41 * x1 + p42 * x2 + p43 * x3 + p44 * x4 + e4 * before + l4 * after)
    return Record(np.array(codes[warmup:]), np.array(inputs[warmup:]), None)


def sqnr(codes, signal_bin, osr):
    """Signal to in-band noise ratio in dB of a Hann-windowed record with the sine centred on signal_bin.

    The signal is the main lobe (three bins); the noise is every other bin up to count / (2 osr), without the
    two bins at dc.
    """
    count = len(codes)
    edge = count // (2 * osr)
    if not 3 < signal_bin < edge - 1:
        raise ModulatorError(f"signal bin {signal_bin} lies outside the band of {edge} bins")
    # the periodic Hann window; the symmetric one leaks a coherent sine 88 dB down into the band
    window = 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(window * codes)) ** 2
    signal = spectrum[signal_bin - 1:signal_bin + 2].sum()
    noise = spectrum[2:signal_bin - 1].sum() + spectrum[signal_bin + 2:edge + 1].sum()
    if noise <= 0:
        raise ModulatorError("no in-band noise in the record")
    return 10 * math.log10(signal / noise), noise


def simulate_equivalent(coefficients, ntf, amplitude, frequency, count, quantizer=Quantizer(), order="w1 first", warmup=0):
    """The same loop with the code fed back through L(z) of the NTF (and a z^-1 through the fast loop) instead of
    the integrators and k0 to k4; only the input's share is taken from the coefficients."""
    tau_d = coefficients.eld
    total = count + warmup
    transition, _, _ = _cycle_matrices(ntf, tau_d, 2 * math.pi * frequency, amplitude, order)
    from_input = _input_share(transition, [float(k) for k in coefficients.k[1:]], total)
    zeros = ntf.zeros_polynomial()
    a = coefficients.a or 0.0
    # L(z) - a z^-1 over the zeros polynomial
    numerator = np.r_[np.asarray(ntf.b) - zeros, 0.0] - a * np.r_[0.0, zeros]
    denominator = zeros.tolist()
    numerator = numerator.tolist()
    if numerator[0] != 0:
        raise ModulatorError("L(z) must start one cycle late")

    codes = [0.0] * total
    inputs = [0.0] * total
    fed_back = [0.0] * total
    limit = DIVERGED * quantizer.full_scale
    previous_y = 0.0
    for n in range(total):
        value = sum(numerator[j] * codes[n - j] for j in range(1, min(len(numerator), n + 1)))
        value -= sum(denominator[j] * fed_back[n - j] for j in range(1, min(len(denominator), n + 1)))
        fed_back[n] = value
        y = from_input[n] - value - a * previous_y
        if abs(y) > limit:
            return Record(np.array(codes[warmup:n]), np.array(inputs[warmup:n]), n)
        codes[n] = quantizer.level(y)
        inputs[n] = y
        previous_y = y
    return Record(np.array(codes[warmup:]), np.array(inputs[warmup:]), None)


# continuous time

@dataclass(frozen=True)
class Waveform:
    """The quantizer input of a record between its samples.

    Cycle n runs from sample n to sample n + 1. inside[n][j] is the input at n + offsets[j], taken as a left limit
    like the samples, so the point on the falling edge holds the input just before it and after_edge[n] the input
    just after it.
    """

    samples: tuple
    codes: tuple
    offsets: tuple
    inside: tuple
    after_edge: tuple
    edge: float = FALLING_EDGE


@dataclass(frozen=True)
class Distance:
    volts: float
    # the distance is taken from sample cycle + 1
    cycle: int
    offset: float
    after_edge: bool


def _weights(system, gains, offset):
    """Weights in the loop filter's output, offset cycles into a cycle, of the state and the oscillator at its start
    and of the DAC values held before and after the falling edge."""
    size = 6
    whole = matrix_exponential([[value * offset for value in row] for row in system])
    state = [_dot(gains, [row[i] for row in whole[:4]]) for i in range(size)]
    if offset <= FALLING_EDGE:
        return (*state, _dot(gains, [row[size] for row in whole[:4]]), 0.0)
    first = matrix_exponential([[value * FALLING_EDGE for value in row] for row in system])
    rest = matrix_exponential([[value * (offset - FALLING_EDGE) for value in row] for row in system])
    held = [row[size] for row in first[:4]]
    carried = [_dot(row[:4], held) for row in rest[:4]]
    return (*state, _dot(gains, carried), _dot(gains, [row[size] for row in rest[:4]]))


def continuous_input(coefficients, ntf, amplitude, frequency, count, quantizer=Quantizer(), order="w1 first", warmup=0,
                     points=POINTS):
    """The record of simulate with its quantizer input at points - 1 evenly spaced instants inside each cycle and
    just after the falling edge.

    Between samples the sine's share and the integrators ramp, while k0 times the DAC and a times the
    sample-and-hold step at the falling edge. The samples and codes are those of simulate, bit for bit.
    """
    tau_d = coefficients.eld
    delay = math.floor(tau_d)
    if tau_d - delay != FALLING_EDGE:
        raise ModulatorError(f"ELD {tau_d:g}: the DAC steps {tau_d - delay:g} cycles after the sampling edge, "
                             f"not on the falling edge at {FALLING_EDGE:g}")
    if points < 2 or points % 2:
        raise ModulatorError(f"{points} points in a cycle; an even count puts one on the falling edge")
    total = count + warmup
    record = simulate(coefficients, ntf, amplitude, frequency, total, quantizer, order)
    if record.diverged_at is not None:
        raise ModulatorError(f"ELD {tau_d:g}, {amplitude:g} V: the loop runs away at cycle {record.diverged_at}")
    codes, inputs = record.codes.tolist(), record.inputs.tolist()

    omega = 2 * math.pi * frequency
    transition, earlier, later = _cycle_matrices(ntf, tau_d, omega, amplitude, order)
    system = _system(ntf, omega, amplitude, order)
    gains = [float(k) for k in coefficients.k[1:]]
    k0 = float(coefficients.k[0])
    a = float(coefficients.a or 0.0)
    offsets = tuple(j / points for j in range(1, points))
    weights = [_weights(system, gains, offset) for offset in offsets]
    first = [weight for offset, weight in zip(offsets, weights) if offset <= FALLING_EDGE]
    second = [weight for offset, weight in zip(offsets, weights) if offset > FALLING_EDGE]
    edge_state, edge_before = first[-1][:6], first[-1][6]

    (p11, p12, p13, p14, c1, s1), (p21, p22, p23, p24, c2, s2), (p31, p32, p33, p34, c3, s3), \
        (p41, p42, p43, p44, c4, s4) = (row[:6] for row in transition[:4])
    (r11, r12), (r21, r22) = (row[4:6] for row in transition[4:6])
    e1, e2, e3, e4 = earlier[:4]
    l1, l2, l3, l4 = later[:4]

    inside, after_edge = [], []
    # the sine's path and the loop's path apart, as _input_share and simulate run them
    u1 = u2 = u3 = u4 = 0.0
    f1 = f2 = f3 = f4 = 0.0
    cosine, sine = 1.0, 0.0
    for n in range(total - 1):
        before = codes[n - delay - 1] if n - delay - 1 >= 0 else 0.0
        after = codes[n - delay] if n - delay >= 0 else 0.0
        held, sample = (inputs[n - 1] if n >= 1 else 0.0), inputs[n]
        if n >= warmup:
            x1, x2, x3, x4 = u1 + f1, u2 + f2, u3 + f3, u4 + f4
            values = [q1 * x1 + q2 * x2 + q3 * x3 + q4 * x4 + qc * cosine + qs * sine + before_weight * before
                      - k0 * before - a * held
                      for q1, q2, q3, q4, qc, qs, before_weight, _ in first]
            values += [q1 * x1 + q2 * x2 + q3 * x3 + q4 * x4 + qc * cosine + qs * sine + before_weight * before
                       + after_weight * after - k0 * after - a * sample
                       for q1, q2, q3, q4, qc, qs, before_weight, after_weight in second]
            inside.append(tuple(values))
            after_edge.append(_dot(edge_state, (x1, x2, x3, x4, cosine, sine)) + edge_before * before
                              - k0 * after - a * sample)
        u1, u2, u3, u4 = (p11 * u1 + p12 * u2 + p13 * u3 + p14 * u4 + c1 * cosine + s1 * sine,
                          p21 * u1 + p22 * u2 + p23 * u3 + p24 * u4 + c2 * cosine + s2 * sine,
                          p31 * u1 + p32 * u2 + p33 * u3 + p34 * u4 + c3 * cosine + s3 * sine,
                          p41 * u1 + p42 * u2 + p43 * u3 + p44 * u4 + c4 * cosine + s4 * sine)
        f1, f2, f3, f4 = (p11 * f1 + p12 * f2 + p13 * f3 + p14 * f4 + e1 * before + l1 * after,
                          p21 * f1 + p22 * f2 + p23 * f3 + p24 * f4 + e2 * before + l2 * after,
                          p31 * f1 + p32 * f2 + p33 * f3 + p34 * f4 + e3 * before + l3 * after,
                          p41 * f1 + p42 * f2 + p43 * f3 + p44 * f4 + e4 * before + l4 * after)
        cosine, sine = r11 * cosine + r12 * sine, r21 * cosine + r22 * sine
    return Waveform(tuple(inputs[warmup:]), tuple(codes[warmup:]), offsets, tuple(inside), tuple(after_edge))


def _finite_record(values, what):
    if len(values) < 2:
        raise ModulatorError(f"the {what} hold {len(values)} values; a change needs two")
    for n, value in enumerate(values):
        if not math.isfinite(value):
            raise ModulatorError(f"{what} {n} is not a finite number ({value!r})")


def largest_change(values, what="samples"):
    """Largest |values[n + 1] - values[n]| of a record and the n at which it starts; the first of equal ones."""
    _finite_record(values, what)
    best, where = -1.0, None
    for n in range(len(values) - 1):
        change = abs(values[n + 1] - values[n])
        if change > best:
            best, where = change, n
    return best, where


def largest_distance(waveform):
    """Largest |y(t) - y[n + 1]| over cycle n, from sample n up to sample n + 1; the first of equal ones."""
    samples = waveform.samples
    _finite_record(samples, "samples")
    if waveform.edge not in waveform.offsets:
        raise ModulatorError(f"no point of the cycle lies on the falling edge at {waveform.edge:g}")
    if len(waveform.inside) != len(samples) - 1 or len(waveform.after_edge) != len(samples) - 1:
        raise ModulatorError(f"{len(samples)} samples need {len(samples) - 1} cycles, not {len(waveform.inside)} "
                             f"inside and {len(waveform.after_edge)} after the edge")
    best = Distance(-1.0, None, None, False)
    for n, (values, after) in enumerate(zip(waveform.inside, waveform.after_edge)):
        if len(values) != len(waveform.offsets):
            raise ModulatorError(f"cycle {n} holds {len(values)} points, not {len(waveform.offsets)}")
        points = [(0.0, False, samples[n])]
        for offset, value in zip(waveform.offsets, values):
            points.append((offset, False, value))
            if offset == waveform.edge:
                points.append((offset, True, after))
        for offset, past, value in points:
            if not math.isfinite(value):
                raise ModulatorError(f"cycle {n}: the input at {offset:g} is not a finite number ({value!r})")
            distance = abs(value - samples[n + 1])
            if distance > best.volts:
                best = Distance(distance, n, offset, past)
    return best


# study

@dataclass(frozen=True)
class Setup:
    """Record length, test tone and amplitude grids of the behavioural study; amplitudes are fractions of full scale / 2."""

    count: int = 16384
    warmup: int = 512
    signal_bin: int = 109
    amplitudes: tuple = (0.001, 0.003, 0.01, 0.03, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95)
    # amplitudes that keep the quantizer out of overload, over which the in-band noise is averaged
    linear: tuple = (0.1, 0.2, 0.3, 0.4, 0.5)
    scan_start: float = 0.6
    scan_step: float = 0.01
    scan_count: int = 40
    # amplitudes of the ELD 1.5 records whose continuous input is held against the next sample
    edge_amplitudes: tuple = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8)
    quantizer: Quantizer = Quantizer()

    @property
    def frequency(self):
        return self.signal_bin / self.count

    def volts(self, amplitude):
        return amplitude * self.quantizer.full_scale / 2


@dataclass(frozen=True)
class Point:
    amplitude: float
    # None where the loop ran away
    sqnr_db: float | None
    noise: float | None
    overloaded: bool


def run_point(coefficients, ntf, amplitude, setup=Setup(), simulator=simulate):
    record = simulator(coefficients, ntf, setup.volts(amplitude), setup.frequency, setup.count,
                      setup.quantizer, warmup=setup.warmup)
    if record.diverged_at is not None:
        return Point(amplitude, None, None, True)
    sqnr_db, noise = sqnr(record.codes, setup.signal_bin, ntf.osr)
    overloaded = bool(np.max(np.abs(record.inputs)) > setup.quantizer.full_scale / 2)
    return Point(amplitude, sqnr_db, noise, overloaded)


@dataclass(frozen=True)
class EdgeRun:
    amplitude: float
    distance: Distance
    # largest change between two samples and between two codes, which is the largest DAC step
    sample_change: float
    code_change: float


def edge_runs(coefficients, ntf, setup=Setup()):
    """At each edge amplitude, the largest distance of the continuous input from the next sample and the largest
    changes between samples and between codes."""
    runs = []
    for amplitude in setup.edge_amplitudes:
        waveform = continuous_input(coefficients, ntf, setup.volts(amplitude), setup.frequency, setup.count,
                                    setup.quantizer, warmup=setup.warmup)
        runs.append(EdgeRun(amplitude, largest_distance(waveform), largest_change(waveform.samples)[0],
                            largest_change(waveform.codes, "codes")[0]))
    return runs


def sweep(coefficients, ntf, setup=Setup(), run=run_point):
    return [run(coefficients, ntf, amplitude, setup) for amplitude in setup.amplitudes]


def peak(points):
    """The point of greatest SQNR; the first of equal ones. A sweep in which every run ran away is an error."""
    finite = [point for point in points if point.sqnr_db is not None]
    if not finite:
        raise ModulatorError("every run of the sweep ran away")
    return max(finite, key=lambda point: point.sqnr_db)


def stable_amplitudes(coefficients, ntf, setup=Setup(), run=run_point):
    """Largest grid amplitude below the first that overloads the quantizer, and below the first that runs away.

    The scan climbs from scan_start by scan_step; a loop that fails at the start or survives every step is an
    error, because the figure is then not known.
    """
    without_overload = None
    grid = [round(setup.scan_start + i * setup.scan_step, 6) for i in range(setup.scan_count + 1)]
    for index, amplitude in enumerate(grid):
        point = run(coefficients, ntf, amplitude, setup)
        if point.overloaded and without_overload is None:
            if index == 0:
                raise ModulatorError(f"ELD {coefficients.eld:g}: the quantizer overloads already at {amplitude:g}")
            without_overload = grid[index - 1]
        if point.sqnr_db is None:
            if index == 0:
                raise ModulatorError(f"ELD {coefficients.eld:g}: the loop runs away already at {amplitude:g}")
            return without_overload, grid[index - 1]
    raise ModulatorError(f"ELD {coefficients.eld:g}: the loop is still bounded at {grid[-1]:g}; the scan is too short")


def inband_noise(ntf, a=None, quantizer=Quantizer()):
    """In-band power of white quantization noise (step^2 / 12) shaped by the NTF, times |1 + a e^-jw|^2 with the fast loop."""
    edge = math.pi / ntf.osr
    frequencies = np.linspace(0.0, edge, 4001)
    shaped = np.abs(ntf.response(frequencies)) ** 2
    if a is not None:
        shaped = shaped * np.abs(1 + a * np.exp(-1j * frequencies)) ** 2
    return quantizer.step ** 2 / 12 * np.trapezoid(shaped, frequencies) / math.pi


def predicted_sqnr(ntf, amplitude, a=None, setup=Setup()):
    """SQNR in dB of the linear model: sine power over the shaped in-band quantization noise."""
    return 10 * math.log10(setup.volts(amplitude) ** 2 / 2 / inband_noise(ntf, a, setup.quantizer))


def noise_increase_db(ntf, a):
    """In-band noise of the fast-loop NTF over that of the ideal NTF, by the integral of |1 + a e^-jw|^2 |NTF|^2."""
    return 10 * math.log10(inband_noise(ntf, a) / inband_noise(ntf))


def measured_noise_increase_db(reference, fast, setup=Setup()):
    """The same ratio from two sweeps, averaging the in-band noise over the linear amplitudes."""
    def mean_noise(points):
        chosen = [point.noise for point in points if point.amplitude in setup.linear and point.noise is not None]
        if len(chosen) != len(setup.linear):
            raise ModulatorError("a sweep lacks a run at one of the linear amplitudes")
        return sum(chosen) / len(chosen)
    return 10 * math.log10(mean_noise(fast) / mean_noise(reference))
