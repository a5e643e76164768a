"""Loop coefficients of the CIFF modulator by impulse-response matching."""

import itertools
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.signal import lfilter

TABLE = Path("tests/fixtures/coefficient_table.toml")
BAR_PERCENT = 2.0
NAMES = ("k0", "k1", "k2", "k3", "k4", "a")
# samples of the pulse response that the gains are matched over; the match is exact, so any count above six gives the same gains
MATCHED_SAMPLES = 40
# the least-squares residual of an exact match is about 1e-12
RESIDUAL_LIMIT = 1e-8
# documents print these bounds, not the residuals, whose digits move with the processor's rounding
ROUND_TRIP_BOUND = 1e-9
POLE_BOUND = 1e-8
# decimals of the coefficient file, which the behavioural study also simulates
WRITTEN_DECIMALS = 8
ELDS = (0.0, 0.5, 1.5)
# terms of the cosine series; at pi the next is below 1e-40
COSINE_TERMS = 30


class LoopError(ValueError):
    pass


def cosine(x):
    """cos x for 0 <= x <= pi by its Taylor series in plain floats.

    The behavioural loop turns a last-bit difference into other codes, and the maths library's cos rounds
    differently where the processor has FMA, so the NTF zeros are computed the same way everywhere.
    """
    if not 0.0 <= x <= math.pi:
        raise LoopError(f"cosine takes 0 to pi, not {x!r}")
    square = x * x
    terms = [1.0]
    for k in range(1, COSINE_TERMS):
        terms.append(-terms[-1] * square / ((2 * k - 1) * (2 * k)))
    total = 0.0
    for term in reversed(terms):
        total += term
    return total


@dataclass(frozen=True)
class Ntf:
    b: tuple
    w1: float
    w2: float
    osr: int
    obg: float

    def zeros_polynomial(self):
        """Numerator of the NTF in powers of z^-1: the two resonator zero pairs on the unit circle."""
        first, second = -2.0 * cosine(self.w1), -2.0 * cosine(self.w2)
        return np.array([1.0, first + second, 2.0 + first * second, first + second, 1.0])

    def loop_filter(self, count):
        """Impulse response of L(z) = 1/NTF(z) - 1."""
        zeros = self.zeros_polynomial()
        impulse = np.zeros(count)
        impulse[0] = 1.0
        return lfilter(np.asarray(self.b) - zeros, zeros, impulse)

    def response(self, frequencies):
        """NTF at normalised angular frequencies (rad per sample)."""
        z = np.exp(-1j * np.asarray(frequencies))
        return np.polyval(self.zeros_polynomial()[::-1], z) / np.polyval(np.asarray(self.b)[::-1], z)


@dataclass(frozen=True)
class Coefficients:
    eld: float
    k: tuple
    a: float | None = None
    residual: float = 0.0

    def value(self, name):
        if name == "a":
            return self.a
        return self.k[int(name[1])]

    def as_dict(self):
        values = {f"k{i}": k for i, k in enumerate(self.k)}
        if self.a is not None:
            values["a"] = self.a
        return values

    def written(self):
        """The gains as the coefficient file holds them."""
        a = None if self.a is None else round(self.a, WRITTEN_DECIMALS)
        return Coefficients(self.eld, tuple(round(k, WRITTEN_DECIMALS) for k in self.k), a, self.residual)


# reading the cut table

def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{where} is not a finite number ({value!r})")
    return float(value)


def _load(path):
    path = Path(path)
    try:
        return path, tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise LoopError(f"{path}: no such coefficient table (cut it with tools/cut_coefficient_table.py)")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise LoopError(f"{path}: not a readable TOML table ({error})")


def read_table(path=TABLE):
    """The NTF and the published coefficient rows of the cut table; a missing or garbled file is an error."""
    path, data = _load(path)

    section = data.get("ntf")
    if not isinstance(section, dict):
        raise LoopError(f"{path}: no [ntf] section")
    for key in ("b", "w1", "w2", "osr", "obg"):
        if key not in section:
            raise LoopError(f"{path}: [ntf] has no {key}")
    b = section["b"]
    if not isinstance(b, list) or len(b) != 5:
        raise LoopError(f"{path}: [ntf] b must hold b0 to b4, five numbers")
    b = tuple(_number(value, f"{path}: [ntf] b{i}") for i, value in enumerate(b))
    if b[0] != 1.0:
        raise LoopError(f"{path}: [ntf] b0 must be 1, not {b[0]:g}")
    w1 = _number(section["w1"], f"{path}: [ntf] w1")
    w2 = _number(section["w2"], f"{path}: [ntf] w2")
    if not 0 < w1 < math.pi or not 0 < w2 < math.pi:
        raise LoopError(f"{path}: [ntf] w1 and w2 must lie between 0 and pi rad per sample")
    osr = section["osr"]
    if isinstance(osr, bool) or not isinstance(osr, int) or osr < 2:
        raise LoopError(f"{path}: [ntf] osr must be an integer of at least 2 ({osr!r})")
    ntf = Ntf(b, w1, w2, osr, _number(section["obg"], f"{path}: [ntf] obg"))

    rows = data.get("row")
    if not isinstance(rows, list) or not rows:
        raise LoopError(f"{path}: no [[row]] entries")
    published = {}
    for index, row in enumerate(rows, 1):
        if not isinstance(row, dict) or "eld" not in row:
            raise LoopError(f"{path}: row {index} has no eld")
        eld = _number(row["eld"], f"{path}: row {index} eld")
        if eld in published:
            raise LoopError(f"{path}: ELD {eld:g} is given twice")
        values = {}
        for name in NAMES[:5]:
            if name not in row:
                raise LoopError(f"{path}: ELD {eld:g} has no {name}")
            values[name] = _number(row[name], f"{path}: ELD {eld:g} {name}")
        if "a" in row:
            values["a"] = _number(row["a"], f"{path}: ELD {eld:g} a")
        unknown = set(row) - set(NAMES) - {"eld"}
        if unknown:
            raise LoopError(f"{path}: ELD {eld:g} has unknown entries {', '.join(sorted(unknown))}")
        published[eld] = values
    return ntf, published


def read_paper_figures(path=TABLE):
    """The paper's noise increase and stable amplitudes, which the study prints as comparisons."""
    path, data = _load(path)
    section = data.get("figures")
    if not isinstance(section, dict):
        raise LoopError(f"{path}: no [figures] section")
    names = ("noise_increase", "stable_amplitude_conventional", "stable_amplitude_fast_loop")
    for name in names:
        if name not in section:
            raise LoopError(f"{path}: [figures] has no {name}")
    return {name: _number(section[name], f"{path}: [figures] {name}") for name in names}


# continuous-time loop

def state_matrix(ntf, order="w1 first"):
    """Four unit integrators with the two resonator feedbacks; order names the pair that carries w1."""
    if order == "w1 first":
        g12, g34 = ntf.w1 * ntf.w1, ntf.w2 * ntf.w2
    elif order == "w2 first":
        g12, g34 = ntf.w2 * ntf.w2, ntf.w1 * ntf.w1
    else:
        raise LoopError(f"unknown resonator order {order!r}")
    return np.array([
        [0.0, -g12, 0.0, 0.0],
        [1.0, 0.0, 0.0, 0.0],
        [0.0, 1.0, 0.0, -g34],
        [0.0, 0.0, 1.0, 0.0],
    ])


def pulse_response(matrix, start, stop, count, inversion=-1.0):
    """Integrator states and the direct path sampled at n = 0 .. count-1 for a DAC pulse from start to stop.

    The pulse enters the first integrator multiplied by inversion. Samples are left limits, so an edge at
    the sampling instant counts as not yet taken.
    """
    size = len(matrix)
    augmented = np.zeros((size + 1, size + 1))
    augmented[:size, :size] = matrix
    states = np.zeros((count, size))
    direct = np.zeros(count)
    x = np.zeros(size + 1)
    x[size] = 1.0
    for n in range(count):
        states[n] = x[:size]
        direct[n] = inversion if start < n <= stop else 0.0
        edges = sorted({n, n + 1} | {edge for edge in (start, stop) if n < edge < n + 1})
        for t0, t1 in zip(edges[:-1], edges[1:]):
            augmented[0, size] = inversion if start <= t0 and t1 <= stop else 0.0
            x = expm(augmented * (t1 - t0)) @ x
    return states, direct


def _check_delay(tau_d, fast_loop):
    if not math.isfinite(tau_d) or tau_d < 0:
        raise LoopError(f"loop delay {tau_d!r} must be a finite number of clock cycles, at least 0")
    if fast_loop and not 1.0 < tau_d < 2.0:
        raise LoopError(f"the fast loop serves a delay between 1 and 2 cycles, not {tau_d:g}")
    if not fast_loop and tau_d >= 1.0:
        raise LoopError(f"a delay of {tau_d:g} cycles needs the fast loop; the direct path k0 serves less than one cycle")


def solve(ntf, tau_d, fast_loop=None, order="w1 first", inversion=-1.0, width=1.0):
    """k0 to k4 (and a with the fast loop) that match the sampled pulse response to L(z).

    A width under one cycle gives a return-to-zero pulse, which serves the study of the table's misses.
    """
    tau_d = float(tau_d)
    if fast_loop is None:
        fast_loop = tau_d > 1.0
    _check_delay(tau_d, fast_loop)
    count = MATCHED_SAMPLES
    states, direct = pulse_response(state_matrix(ntf, order), tau_d, tau_d + width, count, inversion)

    # the loop filter output must equal -L(z) times the code, so that NTF = 1 / (1 + L)
    target = -ntf.loop_filter(count)
    a = None
    if fast_loop:
        # only the fast loop reaches the second sample
        a = -target[1]
        target[1] = 0.0
    columns = [states[:, i] for i in range(4)]
    if tau_d > 0:
        columns.insert(0, direct)
    matrix = np.column_stack(columns)
    gains, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.max(np.abs(matrix @ gains - target)))
    if tau_d == 0:
        gains = np.r_[0.0, gains]
    if residual > RESIDUAL_LIMIT * max(1.0, float(np.max(np.abs(target)))):
        raise LoopError(f"ELD {tau_d:g}: the loop cannot realise the NTF (residual {residual:.3g} of the pulse response)")

    result = Coefficients(tau_d, tuple(float(g) for g in gains), a, residual)
    negative = [name for name, value in result.as_dict().items() if value < 0]
    if negative:
        raise LoopError(f"ELD {tau_d:g}: negative coefficients {', '.join(negative)}; "
                        "the DAC must enter the loop inverted")
    return result


def loop_response(coefficients, ntf, count, order="w1 first", inversion=-1.0):
    """Sampled response from code to quantizer input that the coefficients give, as -L(z)."""
    tau_d = coefficients.eld
    states, direct = pulse_response(state_matrix(ntf, order), tau_d, tau_d + 1.0, count, inversion)
    response = states @ np.asarray(coefficients.k[1:]) + coefficients.k[0] * direct
    if coefficients.a is not None:
        response[1] -= coefficients.a
    return response


def ntf_denominator(coefficients, ntf, order="w1 first"):
    """b0 to b4 that the coefficients give in the loop, and the largest term beyond b4, which must be zero."""
    count = MATCHED_SAMPLES
    gain = -loop_response(coefficients, ntf, count, order)
    zeros = ntf.zeros_polynomial()
    numerator = np.convolve(gain, zeros)[:count]
    b = zeros + numerator[:5]
    return tuple(float(v) for v in b), float(np.max(np.abs(numerator[5:])))


def ntf_zeros(coefficients, ntf, order="w1 first"):
    """Zeros and poles of the built loop's NTF = (1 + a z^-1) C / ((1 + a z^-1) C + P).

    C is the characteristic polynomial of the sampled integrators and P / C the sampled loop gain from the
    code to the quantizer input without the fast loop, so nothing here is taken from the target L(z).
    """
    poles = np.linalg.eigvals(expm(state_matrix(ntf, order)))
    characteristic = np.real(np.poly(poles))
    count = MATCHED_SAMPLES
    gain = -loop_response(Coefficients(coefficients.eld, coefficients.k, None), ntf, count, order)
    numerator_of_gain = np.convolve(gain, characteristic)[:count]
    fast = characteristic if coefficients.a is None else np.convolve([1.0, coefficients.a], characteristic)
    denominator = numerator_of_gain.copy()
    denominator[:len(fast)] += fast
    denominator[np.abs(denominator) < 1e-9] = 0.0
    return np.roots(fast), np.roots(np.trim_zeros(denominator, "b"))


@dataclass(frozen=True)
class NtfCheck:
    # the fast loop's zero, None without a fast loop
    zero: complex | None
    # distance from that zero to the nearest pole; near zero the two cancel
    clearance: float | None
    pole_error: float
    pole_magnitudes: tuple


def check_ntf(coefficients, ntf):
    """The built loop's NTF must be NTF_ideal, times (1 + a z^-1) with the fast loop, with that zero uncancelled.

    The zero at -a is in the numerator by construction, so the test lies in the poles.
    """
    zeros, poles = ntf_zeros(coefficients, ntf)
    off = [complex(z) for z in zeros if abs(abs(z) - 1.0) > 1e-6]
    expected = 0 if coefficients.a is None else 1
    if len(off) != expected:
        raise LoopError(f"ELD {coefficients.eld:g}: {len(off)} NTF zeros off the unit circle, expected {expected}")
    ideal = np.roots(ntf.b)
    if len(poles) != len(ideal):
        raise LoopError(f"ELD {coefficients.eld:g}: the loop's NTF has {len(poles)} poles, NTF_ideal {len(ideal)}")
    pole_error = max(float(np.min(np.abs(ideal - pole))) for pole in poles)
    if pole_error > POLE_BOUND:
        raise LoopError(f"ELD {coefficients.eld:g}: the loop's NTF poles are not those of NTF_ideal (off by {pole_error:.2g})")
    zero, clearance = (off[0], float(np.min(np.abs(poles - off[0])))) if off else (None, None)
    if clearance is not None and clearance < 1e-6:
        raise LoopError(f"ELD {coefficients.eld:g}: a pole cancels the NTF zero at {zero.real:.4f}")
    return NtfCheck(zero, clearance, pole_error, tuple(sorted({round(float(abs(p)), 4) for p in poles})))


# comparison with the published table

@dataclass(frozen=True)
class Entry:
    eld: float
    name: str
    value: float
    published: float

    @property
    def error_percent(self):
        if self.published == 0:
            return 0.0 if self.value == 0 else math.inf
        return 100.0 * abs(self.value - self.published) / abs(self.published)

    def passes(self, bar=BAR_PERCENT):
        return self.error_percent <= bar


def compare(recomputed, published):
    """One entry for each published value; a value of the table that the tool does not compute is an error."""
    entries = []
    for eld, values in sorted(published.items()):
        if eld not in recomputed:
            raise LoopError(f"no recomputed row for ELD {eld:g}")
        row = recomputed[eld].as_dict()
        for name, value in values.items():
            if name not in row:
                raise LoopError(f"ELD {eld:g}: the table gives {name} but the loop has none")
            entries.append(Entry(eld, name, row[name], value))
    return entries


def worst(entries):
    """The entry of largest error; the first of equal ones."""
    if not entries:
        raise LoopError("no entries to compare")
    return max(entries, key=lambda entry: entry.error_percent)


# attempts at the ELD 0 misses

def rounding_range(ntf, tau_d, names=("k2", "k4")):
    """Least and greatest of the named coefficients with b1 to b4, w1 and w2 at the ends of their printed digits."""
    steps = [0.0005] * 4 + [0.00005, 0.0005]
    found = {name: [math.inf, -math.inf] for name in names}
    for signs in itertools.product((-1, 1), repeat=6):
        shifted = [base + sign * step for base, sign, step in
                   zip(list(ntf.b[1:]) + [ntf.w1, ntf.w2], signs, steps)]
        trial = Ntf((1.0, *shifted[:4]), shifted[4], shifted[5], ntf.osr, ntf.obg)
        values = solve(trial, tau_d).as_dict()
        for name in names:
            found[name][0] = min(found[name][0], values[name])
            found[name][1] = max(found[name][1], values[name])
    return {name: tuple(bounds) for name, bounds in found.items()}


def published_denominator_range(ntf, eld, values):
    """b0 to b4 of a published row put back into the loop, and their range over its printed digits (0.0005)."""
    names = [name for name in NAMES if name in values and not (name == "k0" and eld == 0)]
    central = _published(eld, values)
    b, _ = ntf_denominator(central, ntf)
    low, high = np.array(b), np.array(b)
    for signs in itertools.product((-1, 1), repeat=len(names)):
        shifted = dict(values)
        for name, sign in zip(names, signs):
            shifted[name] = values[name] + sign * 0.0005
        trial, _ = ntf_denominator(_published(eld, shifted), ntf)
        low, high = np.minimum(low, trial), np.maximum(high, trial)
    return b, tuple(low), tuple(high)


def _published(eld, values):
    return Coefficients(eld, tuple(values[f"k{i}"] for i in range(5)), values.get("a"))


def power_of_ten(value):
    """A bound such as 1e-9 as it is printed."""
    exponent = round(math.log10(value))
    if value != 10.0 ** exponent:
        raise LoopError(f"bound {value!r} is not a power of ten")
    return f"1e{exponent}"


def check_round_trip(recomputed, returned):
    """Every match residual and every term beyond b4 must lie below ROUND_TRIP_BOUND, which the documents print."""
    for eld, coefficients in recomputed.items():
        if not coefficients.residual < ROUND_TRIP_BOUND:
            raise LoopError(f"ELD {eld:g}: match residual {coefficients.residual:.2g} is not below {ROUND_TRIP_BOUND:g}")
    for eld, (_, rest) in returned.items():
        if not rest < ROUND_TRIP_BOUND:
            raise LoopError(f"ELD {eld:g}: a term beyond b4 of {rest:.2g} is not below {ROUND_TRIP_BOUND:g}")
