"""Loop coefficients of the CIFF modulator by impulse-response matching."""

import argparse
import itertools
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2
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


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Ntf:
    b: tuple
    w1: float
    w2: float
    osr: int
    obg: float

    def zeros_polynomial(self):
        """Numerator of the NTF in powers of z^-1: the two resonator zero pairs on the unit circle."""
        return np.convolve([1.0, -2.0 * math.cos(self.w1), 1.0], [1.0, -2.0 * math.cos(self.w2), 1.0])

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
        g12, g34 = ntf.w1 ** 2, ntf.w2 ** 2
    elif order == "w2 first":
        g12, g34 = ntf.w2 ** 2, ntf.w1 ** 2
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
    if pole_error > 1e-6:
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


# the step

ELDS = (0.0, 0.5, 1.5)
COEFFICIENTS_FILE = Path("design/loop.toml")
DOC_FILE = Path("doc/loop.md")
COMMAND = "nunquant loop"


@dataclass
class Study:
    eld: float
    points: list
    peak: object
    without_overload: float
    bounded: float
    predicted_db: float
    simulated_db: float


def run(table=TABLE, setup=None):
    """Every figure of the step, computed before anything is written."""
    # imported here because the modulator imports this module
    from nunquant import modulator

    setup = setup or modulator.Setup()
    ntf, published = read_table(table)
    paper = read_paper_figures(table)
    recomputed = {eld: solve(ntf, eld) for eld in ELDS}
    missing = sorted(set(published) - set(recomputed))
    if missing:
        raise LoopError(f"{table}: the table has rows for ELD {', '.join(f'{e:g}' for e in missing)}, which the loop does not build")
    entries = compare(recomputed, published)
    returned = {eld: ntf_denominator(c, ntf) for eld, c in recomputed.items()}
    checks = {eld: check_ntf(c, ntf) for eld, c in recomputed.items()}
    ntf_check = checks[1.5]

    attempts = {
        "swapped": solve(ntf, 0.0, order="w2 first").as_dict(),
        "rounding": rounding_range(ntf, 0.0),
        "return_to_zero": solve(ntf, 0.0, width=0.5).as_dict(),
    }
    published_back = {eld: published_denominator_range(ntf, eld, values) for eld, values in published.items()}

    # the sweep and the stability scan share amplitudes, which run once
    runs = {}

    def run_once(coefficients, ntf, amplitude, setup):
        key = (coefficients.eld, amplitude)
        if key not in runs:
            runs[key] = modulator.run_point(coefficients, ntf, amplitude, setup)
        return runs[key]

    studies = {}
    for eld, coefficients in recomputed.items():
        points = modulator.sweep(coefficients, ntf, setup, run_once)
        without_overload, bounded = modulator.stable_amplitudes(coefficients, ntf, setup, run_once)
        check = [point for point in points if point.amplitude == 0.5]
        if not check or check[0].sqnr_db is None:
            raise modulator.ModulatorError(f"ELD {eld:g}: the sweep has no bounded run at amplitude 0.5")
        check = check[0]
        studies[eld] = Study(eld, points, modulator.peak(points), without_overload, bounded,
                             modulator.predicted_sqnr(ntf, 0.5, coefficients.a, setup), check.sqnr_db)
    increase = {
        "hand": modulator.noise_increase_db(ntf, recomputed[1.5].a),
        "simulated": modulator.measured_noise_increase_db(studies[0.0].points, studies[1.5].points, setup),
        "paper": paper["noise_increase"],
    }
    return dict(ntf=ntf, table=Path(table), published=published, recomputed=recomputed, entries=entries,
                worst=worst(entries), returned=returned, ntf_check=ntf_check, checks=checks, attempts=attempts,
                published_back=published_back, studies=studies, increase=increase, setup=setup,
                paper_stable={0.5: paper["stable_amplitude_conventional"], 1.5: paper["stable_amplitude_fast_loop"]})


def _f(value, digits=4):
    return f"{value:.{digits}f}"


def text_report(result):
    lines = ["loop coefficients, NRZ DAC entering inverted, w1 on integrators 1 and 2", ""]
    lines.append(f"{'ELD':>4} {'name':>4} {'recomputed':>11} {'published':>10} {'error %':>8}  within {BAR_PERCENT:g} %")
    for entry in result["entries"]:
        lines.append(f"{entry.eld:>4g} {entry.name:>4} {entry.value:>11.5f} {entry.published:>10.3f} "
                     f"{entry.error_percent:>8.2f}  {'yes' if entry.passes() else 'NO'}")
    worst_entry = result["worst"]
    lines.append(f"largest error: ELD {worst_entry.eld:g} {worst_entry.name}, {worst_entry.error_percent:.2f} %")
    misses = [entry for entry in result["entries"] if not entry.passes()]
    lines.append("beyond the bar: " + (", ".join(f"ELD {e.eld:g} {e.name}" for e in misses) or "none"))
    lines.append("")
    for eld, (b, rest) in result["returned"].items():
        lines.append(f"ELD {eld:g} back in the loop: b = {', '.join(_f(v) for v in b)} (terms beyond b4 {rest:.1e})")
    a = result["recomputed"][1.5].a
    check = result["ntf_check"]
    lines.append(f"ELD 1.5 NTF: zero at z = {check.zero.real:.6f}, -a = {-a:.6f}, nearest pole {check.clearance:.3f} away; "
                 f"poles those of NTF_ideal within {check.pole_error:.0e}")
    lines.append("")
    lines.append(f"behavioural study: {result['setup'].count} cycles after {result['setup'].warmup}, "
                 f"sine in bin {result['setup'].signal_bin}, OSR {result['ntf'].osr}, 4-bit mid-rise quantizer")
    lines.append(f"{'ELD':>4} {'peak SQNR dB':>13} {'at':>6} {'no overload':>12} {'paper':>6} {'bounded':>8} "
                 f"{'SQNR at 0.5':>12} {'linear model':>13}")
    for eld, study in result["studies"].items():
        paper = result["paper_stable"].get(eld)
        lines.append(f"{eld:>4g} {study.peak.sqnr_db:>13.1f} {study.peak.amplitude:>6g} {study.without_overload:>12.2f} "
                     f"{paper if paper is not None else '-':>6} {study.bounded:>8.2f} {study.simulated_db:>12.1f} "
                     f"{study.predicted_db:>13.1f}")
    increase = result["increase"]
    lines.append(f"in-band noise of (1 + a z^-1): {increase['simulated']:.2f} dB simulated, "
                 f"{increase['hand']:.2f} dB by the integral, paper {increase['paper']:g}")
    return "\n".join(lines)


def toml_report(result):
    setup = result["setup"]
    out = [f"# generated by `{COMMAND}` from {result['table'].as_posix()}; do not edit", ""]
    out += ["[loop]", 'dac = "nrz, inverted"', 'resonators = "w1 on integrators 1 and 2, w2 on 3 and 4"',
            "time_unit = \"clock cycle\"", ""]
    for eld, coefficients in result["recomputed"].items():
        out += ["[[coefficients]]", f"eld = {eld:g}"]
        out += [f"{name} = {value:.8f}" for name, value in coefficients.as_dict().items()]
        out += [f"residual = {coefficients.residual:.2e}", ""]
    out += ["[study]", f"count = {setup.count}", f"warmup = {setup.warmup}", f"signal_bin = {setup.signal_bin}",
            f"full_scale_v = {setup.quantizer.full_scale:g}", f"bits = {setup.quantizer.bits}",
            f"noise_increase_db = {result['increase']['simulated']:.2f}",
            f"noise_increase_hand_db = {result['increase']['hand']:.2f}", ""]
    for eld, study in result["studies"].items():
        out += ["[[study.loop]]", f"eld = {eld:g}", f"peak_sqnr_db = {study.peak.sqnr_db:.1f}",
                f"peak_amplitude = {study.peak.amplitude:g}", f"largest_without_overload = {study.without_overload:.2f}",
                f"largest_bounded = {study.bounded:.2f}", f"sqnr_at_half_db = {study.simulated_db:.1f}",
                f"linear_model_at_half_db = {study.predicted_db:.1f}", ""]
    return "\n".join(out)


def doc_report(result):
    environment = jinja2.Environment(loader=jinja2.PackageLoader("nunquant", "templates"),
                                     keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True,
                                     undefined=jinja2.StrictUndefined)
    environment.filters["f"] = _f
    return environment.get_template("loop.md.j2").render(command=COMMAND, bar=BAR_PERCENT, **result)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="loop coefficients and the behavioural study")
    parser.add_argument("--table", default=str(TABLE), help="coefficient table cut from the paper")
    parser.add_argument("--coefficients", default=str(COEFFICIENTS_FILE), help="coefficient file to write")
    parser.add_argument("--doc", default=str(DOC_FILE), help="loop document to write")
    args = parser.parse_args(argv)
    from nunquant import modulator
    try:
        result = run(args.table)
        texts = {Path(args.coefficients): toml_report(result), Path(args.doc): doc_report(result)}
    except (LoopError, modulator.ModulatorError) as error:
        print(f"{COMMAND}: {error}; nothing written", file=sys.stderr)
        return 2
    print(text_report(result))
    for path, text in texts.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return 0
