"""The budget step: delay, SQNR and noise budgets of the quantizer and the sample-and-hold from the loop delay."""

import argparse
import math
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from nunquant import injection, loop, loop_step, modulator, noise, report, spice

COMMAND = "nunquant budget"
LOOP_FILE = Path("design/loop.toml")
LIMITS_FILE = Path("signoff/backend.limits.toml")
CONFIG_FILE = Path("signoff/backend.toml")
BUDGET_FILE = Path("design/budget.toml")
DOC_FILE = Path("doc/budget.md")
COMPARATOR = Path("build/netlist/comparator_averaging.spice")
HOLD_DECK = Path("benches/comparator_averaging_hold.sp")

CLOCK_MHZ = 500.0
LOOP_DELAY_CYCLES = 1.5
# lines are held to the picosecond
RESOLUTION_NS = 0.0005

# register clock-to-Q and switch of the DAC, after its clock edge on the falling edge
DAC_DELAY_NS = 0.10
CLOCK_BUFFER_NS = 0.10
CAPTURE_TO_DAC_REGISTER_NS = 1.00
A_PATH_NS = 0.40
HOLD_TAPS = (1, 8, 15)
OVERDRIVE_V = 0.005


class BudgetError(ValueError):
    pass


@dataclass(frozen=True)
class Line:
    name: str
    ns: float
    # spec:ROW of signoff/backend.toml, or "outside: " and the reason
    held_by: str


@dataclass(frozen=True)
class TimingPath:
    name: str
    lines: tuple
    # the edge at which the path must end, in ns after the sampling edge
    budget_ns: float
    ends_at: str

    @property
    def total_ns(self):
        return sum(line.ns for line in self.lines)

    def starts(self):
        time, out = 0.0, []
        for line in self.lines:
            out.append(time)
            time += line.ns
        return out


@dataclass(frozen=True)
class Rows:
    """The figures of the specification that the budget splits."""

    clock_to_code_ns: float
    settling_ns: float
    decision_ns: float
    offset_sigma_mv: float
    threshold_error_lsb: float
    sqnr_loss_db: float
    names: frozenset


@dataclass(frozen=True)
class Clock:
    mhz: float = CLOCK_MHZ
    loop_delay_cycles: float = LOOP_DELAY_CYCLES
    dac_delay_ns: float = DAC_DELAY_NS

    @property
    def period_ns(self):
        return 1e3 / self.mhz

    @property
    def half_ns(self):
        return self.period_ns / 2

    @property
    def loop_delay_ns(self):
        return self.loop_delay_cycles * self.period_ns

    @property
    def tau_d(self):
        """Loop delay of the built loop in cycles: the DAC register's edge plus the DAC delay."""
        return round(self.loop_delay_cycles + self.dac_delay_ns / self.period_ns, 6)


# reading the inputs

def _toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BudgetError(f"{path}: no {what}")
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{path}: not a readable TOML {what} ({error})")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BudgetError(f"{where} is not a finite number ({value!r})")
    return float(value)


def read_coefficients(path=LOOP_FILE):
    """The ELD 1.5 row of the loop step's coefficient file."""
    data = _toml(path, "coefficient file")
    rows = data.get("coefficients")
    if not isinstance(rows, list):
        raise BudgetError(f"{path}: no [[coefficients]] entries (write it with `nunquant loop`)")
    chosen = [row for row in rows if isinstance(row, dict) and row.get("eld") == LOOP_DELAY_CYCLES]
    if len(chosen) != 1:
        raise BudgetError(f"{path}: {len(chosen)} [[coefficients]] rows for ELD {LOOP_DELAY_CYCLES:g}, expected one")
    row = chosen[0]
    names = [f"k{i}" for i in range(5)] + ["a"]
    missing = [name for name in names if name not in row]
    if missing:
        raise BudgetError(f"{path}: ELD {LOOP_DELAY_CYCLES:g} has no {', '.join(missing)}")
    values = {name: _number(row[name], f"{path}: ELD {LOOP_DELAY_CYCLES:g} {name}") for name in names}
    return loop.Coefficients(LOOP_DELAY_CYCLES, tuple(values[f"k{i}"] for i in range(5)), values["a"], 0.0)


def _rows_of(data, path):
    rows = data.get("spec", [])
    if not isinstance(rows, list):
        raise BudgetError(f"{path}: [[spec]] is not a list of rows")
    found = {}
    for row in rows:
        if not isinstance(row, dict) or "name" not in row:
            raise BudgetError(f"{path}: a [[spec]] row has no name")
        found[row["name"]] = row
    return found


def _bound(rows, name, key, path):
    if name not in rows:
        raise BudgetError(f"{path}: no [[spec]] row {name}")
    if key not in rows[name]:
        raise BudgetError(f"{path}: row {name} has no {key}")
    return _number(rows[name][key], f"{path}: row {name} {key}")


def read_rows(limits=LIMITS_FILE, config=CONFIG_FILE):
    """The locked rows and the project's own decision row, which together bound the budget."""
    locked = _rows_of(_toml(limits, "limits file"), limits)
    own = _rows_of(_toml(config, "sign-off configuration"), config)
    clash = set(locked) & set(own)
    if clash:
        raise BudgetError(f"{config}: rows {', '.join(sorted(clash))} are also in {limits}")
    return Rows(
        clock_to_code_ns=_bound(locked, "clock_to_code", "max", limits),
        settling_ns=_bound(locked, "sh_settling", "max", limits),
        decision_ns=_bound(own, "decision_time", "max", config),
        offset_sigma_mv=_bound(locked, "offset_sigma", "max", limits),
        threshold_error_lsb=_bound(locked, "threshold_error", "max", limits),
        sqnr_loss_db=_bound(locked, "sqnr_loss", "max", limits),
        names=frozenset(locked) | frozenset(own),
    )


# delay

def delay_paths(rows, clock=Clock()):
    """The DAC path from the sampling edge to the DAC register's edge, and the S/H path over one cycle."""
    code_wait = rows.clock_to_code_ns - CLOCK_BUFFER_NS - rows.decision_ns
    dac = TimingPath("dac", (
        Line("quantizer clock buffer", CLOCK_BUFFER_NS, "spec:clock_to_code"),
        Line("comparator decision and SR latch set at 5 mV", rows.decision_ns, "spec:decision_time"),
        Line("code held until the capture register's rising edge", code_wait, "spec:clock_to_code"),
        Line("capture register, thermometer logic, DEM and DAC register set-up", CAPTURE_TO_DAC_REGISTER_NS,
             "outside: digital logic between the quantizer and the DAC"),
    ), clock.loop_delay_ns, "the DAC register's edge on the falling edge")
    stage_1 = clock.half_ns - clock.dac_delay_ns
    sample_hold = TimingPath("sample_hold", (
        Line("stage 2, hold edge to the settled output", rows.settling_ns, "spec:sh_settling"),
        Line("a path to the summing node", A_PATH_NS, "outside: the loop filter's summing node"),
        Line("DAC register clock-to-Q and switch", clock.dac_delay_ns, "outside: the DAC; added to the loop delay"),
        Line("stage 1 acquisition until the next hold edge", stage_1, "spec:sh_settling"),
    ), clock.period_ns, "the next hold edge")
    return dac, sample_hold


def check_paths(paths, rows, clock=Clock()):
    """Every path must add up to its budget, and each path's edges must fall where the clock puts them."""
    for path in paths:
        for line in path.lines:
            if line.ns < 0:
                raise BudgetError(f"{path.name} path: line '{line.name}' is negative ({line.ns:.3f} ns)")
            if not (line.held_by.startswith("outside: ") or line.held_by.removeprefix("spec:") in rows.names):
                raise BudgetError(f"{path.name} path: line '{line.name}' is held by {line.held_by!r}, "
                                  "which is neither a row nor outside this block")
        if abs(path.total_ns - path.budget_ns) > RESOLUTION_NS:
            raise BudgetError(f"{path.name} path: the lines add up to {path.total_ns:.3f} ns, not the "
                              f"{path.budget_ns:.3f} ns to {path.ends_at}")
    dac, sample_hold = paths
    if dac.lines[1].ns > clock.half_ns + RESOLUTION_NS:
        raise BudgetError(f"a decision of {dac.lines[1].ns:.3f} ns outlasts the high phase of {clock.half_ns:.3f} ns, "
                          "at whose end the latch resets")
    stepped = sample_hold.lines[0].ns + sample_hold.lines[1].ns
    if abs(stepped - clock.half_ns) > RESOLUTION_NS:
        raise BudgetError(f"the a path ends {stepped:.3f} ns after the hold edge, not on the falling edge")


# R2-1: the S/H may not move the quantizer input before the comparators have taken it

@dataclass(frozen=True)
class HoldTime:
    corner: str
    tap: int
    hold_ns: float
    decision_ns: float


def hold_time(corner, tap, netlist, work):
    """Input hold time of the comparator at one corner and tap, from the bisection of its hold deck."""
    figures, _ = spice.run_deck(HOLD_DECK, [netlist], corner, work, {"tap": tap})
    missing = [name for name in ("hold_ps", "decision_ns") if name not in figures]
    if missing:
        raise BudgetError(f"{HOLD_DECK} at {corner.name}, tap {tap}: no {', '.join(missing)} (see {work}/run.log)")
    return HoldTime(corner.name, tap, figures["hold_ps"] / 1e3, figures["decision_ns"])


def _hold_run(job):
    return hold_time(*job)


def longest_hold(times):
    """The longest hold time; the first of equal ones. No figure at all is an error."""
    if not times:
        raise BudgetError("no comparator hold time to hold the S/H's delay against")
    return max(times, key=lambda time: time.hold_ns)


def least_sh_delay(hold, clock_buffer_ns=CLOCK_BUFFER_NS):
    """Least delay of the S/H output after the rising edge: the comparators are clocked through the buffer."""
    return clock_buffer_ns + hold.hold_ns


# the loop that the chip builds, with the DAC delay in its loop delay

@dataclass(frozen=True)
class BuiltLoop:
    coefficients: loop.Coefficients
    denominator: tuple
    beyond_b4: float
    # the NTF's zero at -a and its distance from the nearest pole, from the exact gains
    ntf: loop.NtfCheck
    without_overload: float
    bounded: float
    sqnr_at_half_db: float


def built_loop(ntf, clock=Clock(), setup=None):
    setup = setup or modulator.Setup()
    solved = loop.solve(ntf, clock.tau_d)
    denominator, rest = loop.ntf_denominator(solved, ntf)
    loop.check_round_trip({clock.tau_d: solved}, {clock.tau_d: (denominator, rest)})
    error = max(abs(b - reference) for b, reference in zip(denominator, ntf.b))
    if error > loop.ROUND_TRIP_BOUND:
        raise BudgetError(f"ELD {clock.tau_d:g}: the built loop gives b0 to b4 back only within {error:.2g}")
    # the written gains leave terms of about 1e-8 beyond b4, which check_ntf would count as poles near zero
    check = loop.check_ntf(solved, ntf)
    # the study runs the coefficients as written, as the loop step does
    coefficients = solved.written()
    without_overload, bounded = modulator.stable_amplitudes(coefficients, ntf, setup)
    half = modulator.run_point(coefficients, ntf, 0.5, setup)
    if half.sqnr_db is None:
        raise BudgetError(f"ELD {clock.tau_d:g}: the loop runs away at half scale")
    return BuiltLoop(coefficients, denominator, rest, check, without_overload, bounded, half.sqnr_db)


# recovery of the comparator between two samples

@dataclass(frozen=True)
class Recovery:
    amplitude: float
    largest_step_v: float
    cycle: int
    a_path_to_sample_ns: float
    dac_to_sample_ns: float
    # the steps that the comparator's own rows hold
    decision_row_step_v: float
    loop_step_row_v: float


def recovery(built, ntf, clock=Clock(), setup=None):
    setup = setup or modulator.Setup()
    record = modulator.simulate(built.coefficients, ntf, setup.volts(built.without_overload), setup.frequency,
                                setup.count, setup.quantizer, warmup=setup.warmup)
    if record.diverged_at is not None:
        raise BudgetError(f"the built loop runs away at {built.without_overload:g} of full scale")
    step, cycle = modulator.largest_change(record.inputs.tolist())
    full_scale = setup.quantizer.full_scale
    # the decision row steps from the far end of the full scale to 5 mV past threshold 1 or 15
    decision_step = full_scale / 2 + (full_scale / 2 - setup.quantizer.step) + OVERDRIVE_V
    return Recovery(built.without_overload, step, cycle, clock.half_ns, clock.half_ns - clock.dac_delay_ns,
                    decision_step, loop_step.DECISION_AFTER_LOOP_STEP)


# SQNR split

# shares of the comparator noise and of the S/H, chosen; the systematic threshold error takes what is left
NOISE_SHARE_V = 0.003
SH_NOISE_SHARE_V2 = 2e-6
SH_GAIN_SHARE_V2 = 2e-6
# of the S/H noise share, the part left to kT/C of the two hold capacitors; the followers take the rest
KTC_PART = 0.5
HOT_K = 273.15 + 125
BOLTZMANN = 1.380649e-23
# lowest S/H gain over the one the a path is set for; there the largest amplitude without overload is already
# 0.03 of full scale lower (gain scan of the built loop, budget document)
SH_LOWEST_GAIN = 0.90
OFFSET_DRAWS = 100
COMPARED_SEEDS = (1, 2, 3, 4)


@dataclass(frozen=True)
class Share:
    key: str
    name: str
    # quantizer-input equivalent power (V^2): the white error that adds as much in-band noise
    power: float
    figure: str
    held_by: str


@dataclass(frozen=True)
class OffsetCost:
    sigma: float
    mean: float
    median: float
    ninetieth: float
    white: float


def offset_cost(sigma, ntf, a, runs, draws=OFFSET_DRAWS):
    """Hand cost of 15 comparator offsets of this sigma over fixed draws: white part and harmonics."""
    costs, whites = [], []
    for seed in range(1, draws + 1):
        errors = injection.offsets(sigma, seed)
        white = injection.threshold_power(errors)
        whites.append(white)
        costs.append(white + injection.distortion_equivalent(errors, ntf, a, runs))
    ordered = sorted(costs)
    return OffsetCost(sigma, sum(costs) / draws, ordered[draws // 2], ordered[(9 * draws) // 10],
                      sum(whites) / draws)


def highest_gain(ntf, a, share, quantizer=modulator.Quantizer()):
    """S/H gain over the one the a path is set for at which the in-band noise has grown by the share."""
    target = 1 + share / injection.quantization_power(quantizer)
    low, high = 1.0, 1.5
    if injection.hold_noise_ratio(ntf, a, high) < target:
        raise BudgetError(f"an S/H gain of {high:g} still costs less than the gain share")
    for _ in range(40):
        middle = (low + high) / 2
        if injection.hold_noise_ratio(ntf, a, middle) < target:
            low = middle
        else:
            high = middle
    return low


def least_capacitance(share, ntf, a, part=KTC_PART):
    """Least hold capacitance per side: two samples of 2kT/C each, differential, within the kT/C part."""
    allowed = part * share * injection.fast_loop_gain(ntf, a) / a ** 2
    return 2 * 2 * BOLTZMANN * HOT_K / allowed


def split(rows, offsets, quantizer=modulator.Quantizer()):
    """The shares of the total SQNR loss; the systematic threshold error takes what the others leave."""
    sigma_q2 = injection.quantization_power(quantizer)
    total = sigma_q2 * (10 ** (rows.sqnr_loss_db / 10) - 1)
    fixed = [
        Share("offset", "comparator offset", offsets.mean, f"{rows.offset_sigma_mv:g} mV sigma",
              "spec:averaging_offset_sigma"),
        Share("noise", "comparator noise", NOISE_SHARE_V ** 2, f"{NOISE_SHARE_V * 1e3:g} mV rms",
              "spec:averaging_noise"),
        Share("sh_noise", "S/H noise", SH_NOISE_SHARE_V2, "kT/C and follower noise at the S/H output",
              "outside: S/H step"),
        Share("sh_gain", "S/H gain above the a path's setting", SH_GAIN_SHARE_V2, "gain over the a path's setting",
              "outside: S/H step"),
        Share("sh_settling", "S/H settling", 0.0, "residue of 1/32 of a step", "spec:sh_settling"),
    ]
    left = total - sum(share.power for share in fixed)
    if left <= 0:
        raise BudgetError(f"the offset, noise and S/H shares take {sum(share.power for share in fixed) * 1e6:.1f} mV^2, "
                          f"all of the {total * 1e6:.1f} mV^2 that {rows.sqnr_loss_db:g} dB allows")
    threshold = Share("threshold", "systematic threshold error", left,
                      f"{math.sqrt(left) * 1e3:.1f} mV rms over the 15 thresholds", "spec:threshold_error")
    return [threshold, *fixed], total


def check_split(shares, total, rows):
    """The shares must be positive or zero, name a row or lie outside, and add up to the total."""
    for share in shares:
        if share.power < 0 or not math.isfinite(share.power):
            raise BudgetError(f"share {share.key} of {share.power!r} V^2 is not a power")
        if not (share.held_by.startswith("outside: ") or share.held_by.removeprefix("spec:") in rows.names):
            raise BudgetError(f"share {share.key} is held by {share.held_by!r}, which is neither a row nor outside")
    added = sum(share.power for share in shares)
    if abs(added - total) > 1e-12:
        raise BudgetError(f"the shares add up to {added * 1e6:.3f} mV^2, not the {total * 1e6:.3f} mV^2 of "
                          f"{rows.sqnr_loss_db:g} dB")


def check_noise(results, share=NOISE_SHARE_V):
    """The comparator's noise at every corner must lie within its share."""
    worst = noise.worst(results)
    if worst.noise_mv > share * 1e3:
        raise BudgetError(f"comparator noise of {worst.noise_mv:.3f} mV rms at {worst.corner} exceeds its share of "
                          f"{share * 1e3:g} mV")
    return worst


def sh_noise_rms(share, ntf, a):
    """rms noise of the S/H output (referred to its input) that takes the S/H noise share."""
    return math.sqrt(share * injection.fast_loop_gain(ntf, a) / a ** 2)


def cases(shares, rows, gain_high, ntf, a):
    """Each share alone at its own size, magnified where the share lies below the scatter, and all together."""
    power = {share.key: share.power for share in shares}
    sigma = rows.offset_sigma_mv * 1e-3
    systematic = injection.alternating(math.sqrt(power["threshold"]))
    Case, Comparator, Hold = injection.Case, injection.ComparatorErrors, injection.HoldErrors
    found = [Case(f"systematic threshold error, alternating +-{math.sqrt(power['threshold']) * 1e3:.1f} mV",
                  Comparator(systematic))]
    worst = rows.threshold_error_lsb * modulator.Quantizer().step
    found.append(Case(f"threshold_error row at its worst, alternating +-{worst * 1e3:.1f} mV",
                      Comparator(injection.alternating(worst))))
    found += [Case(f"offsets of {rows.offset_sigma_mv:g} mV sigma, draw {seed}", Comparator(injection.offsets(sigma, seed)))
              for seed in COMPARED_SEEDS]
    found.append(Case(f"comparator noise {NOISE_SHARE_V * 1e3:g} mV", Comparator(noise=NOISE_SHARE_V, seed=1)))
    found.append(Case("S/H noise 10 mV", hold=Hold(noise=0.010, seed=1)))
    found.append(Case("S/H gain 1.15", hold=Hold(gain=1.15)))
    found.append(Case(f"S/H gain {SH_LOWEST_GAIN:g}", hold=Hold(gain=SH_LOWEST_GAIN)))
    found.append(Case("S/H settling residue 1/32", hold=Hold(settling=settling())))
    hold = Hold(settling(), sh_noise_rms(power["sh_noise"], ntf, a), gain_high, seed=2)
    for seed in COMPARED_SEEDS:
        errors = tuple(x + y for x, y in zip(systematic, injection.offsets(sigma, seed)))
        found.append(Case(f"every share, offsets of draw {seed}", Comparator(errors, NOISE_SHARE_V, seed=3), hold))
    return found


def settling(quantizer=modulator.Quantizer()):
    """Residue of a step that sh_settling leaves: half an LSB of a full-scale step."""
    return (quantizer.step / 2) / quantizer.full_scale


# comparator noise

def _noise_run(job):
    corner, netlist, work = job
    return noise.measure(corner, work, netlist=netlist)


# the whole step

def run(loop_file=LOOP_FILE, limits=LIMITS_FILE, config=CONFIG_FILE, netlist=COMPARATOR, work=Path("build/budget"),
        workers=6, clock=Clock()):
    """Every figure of the step, computed before anything is written."""
    rows = read_rows(limits, config)
    designed = read_coefficients(loop_file)
    try:
        corners = spice.corners(limits)
    except spice.SimulationError as error:
        raise BudgetError(str(error))
    paths = delay_paths(rows, clock)
    check_paths(paths, rows, clock)
    ntf, _ = loop.read_table()
    if abs(loop.solve(ntf, LOOP_DELAY_CYCLES).a - designed.a) > 1e-8:
        raise BudgetError(f"{loop_file}: a = {designed.a} is not the loop step's for this NTF")

    built = built_loop(ntf, clock)
    window = recovery(built, ntf, clock)
    classical = injection.classical_delays(ntf)

    runs = injection.Runs()
    a = built.coefficients.a
    offsets = offset_cost(rows.offset_sigma_mv * 1e-3, ntf, a, runs)
    shares, total = split(rows, offsets, runs.quantizer)
    check_split(shares, total, rows)
    gain_high = highest_gain(ntf, a, SH_GAIN_SHARE_V2)
    capacitance = least_capacitance(SH_NOISE_SHARE_V2, ntf, a)
    comparison_rows, scatter, _ = injection.comparisons(built.coefficients, ntf, runs, workers,
                                                        chosen=cases(shares, rows, gain_high, ntf, a))
    blind = [row.name for row in comparison_rows if not row.expect_agreement and row.agrees]
    if blind:
        raise BudgetError(f"the simulation cannot tell a wrong hand figure from the right one: {'; '.join(blind)}")
    gains = injection.gain_stability(built.coefficients, ntf, gains=(SH_LOWEST_GAIN, 1.0))

    work = Path(work).resolve()
    netlist = Path(netlist).resolve()
    try:
        with ProcessPoolExecutor(workers) as pool:
            holds = pool.map(_hold_run, [(corner, tap, netlist, work / "hold" / f"{name}_tap{tap}")
                                         for name, corner in corners.items() for tap in HOLD_TAPS])
            noises = list(pool.map(_noise_run, [(corner, netlist, work / "noise" / name)
                                                for name, corner in corners.items()]))
            holds = list(holds)
        typical = [result for result in noises if result.corner == "tt"]
        if not typical:
            raise BudgetError(f"{limits}: no tt corner for the trnoise check")
        trnoise = noise.check(typical[0], corners["tt"], work / "trnoise", netlist=netlist)
    except spice.SimulationError as error:
        raise BudgetError(f"comparator benches: {error}")
    worst_noise = check_noise(noises)
    if not trnoise.passed:
        raise BudgetError(f"the trnoise transient gives {trnoise.out_mv:.3f} mV against {trnoise.noise.out_mv:.3f} mV "
                          "from .noise, beyond 20 %")
    hold = longest_hold(holds)

    return dict(rows=rows, clock=clock, paths=paths, designed=designed,
                built=built, recovery=window, classical=classical, runs=runs, offsets=offsets, shares=shares,
                total=total, gain_high=gain_high, gain_low=SH_LOWEST_GAIN, gains=gains, capacitance=capacitance,
                sh_noise_rms=sh_noise_rms(SH_NOISE_SHARE_V2, ntf, a), settling=settling(),
                settled_pole=injection.largest_pole(ntf, a, settling=settling()),
                comparisons=comparison_rows, scatter=scatter, holds=holds, hold=hold,
                least_sh_delay=least_sh_delay(hold), noises=noises, worst_noise=worst_noise, trnoise=trnoise,
                closed_loop_source=worst_noise.source(), sigma_q2=injection.quantization_power(runs.quantizer),
                fast_loop_gain=injection.fast_loop_gain(ntf, a), loop_file=Path(loop_file), limits=Path(limits),
                config=Path(config), netlist=Path(netlist))


# reports

def _ns(value):
    return f"{value:.3f}"


def _mv2(power):
    return f"{power * 1e6:.1f}"


def _db(value):
    text = f"{value:.2f}"
    return "0.00" if text == "-0.00" else text


def _quote(text):
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def toml_report(result):
    clock, rows = result["clock"], result["rows"]
    out = [f"# generated by `{COMMAND}` from {result['loop_file'].as_posix()}, {result['limits'].as_posix()}, "
           f"{result['config'].as_posix()} and the comparator's hold and noise decks; do not edit", ""]
    out += ["[clock]", f"mhz = {clock.mhz:g}", f"period_ns = {_ns(clock.period_ns)}",
            f"loop_delay_cycles = {clock.loop_delay_cycles:g}", f"dac_delay_ns = {_ns(clock.dac_delay_ns)}",
            f"tau_d_cycles = {clock.tau_d:g}", ""]
    for path in result["paths"]:
        for start, line in zip(path.starts(), path.lines):
            out += ["[[delay]]", f"path = {_quote(path.name)}", f"line = {_quote(line.name)}", f"start_ns = {_ns(start)}",
                    f"ns = {_ns(line.ns)}", f"held_by = {_quote(line.held_by)}", ""]
    hold = result["hold"]
    out += ["[sh_delay]", f"clock_buffer_ns = {_ns(CLOCK_BUFFER_NS)}", f"comparator_hold_ns = {_ns(hold.hold_ns)}",
            f"comparator_hold_at = {_quote(f'{hold.corner}, tap {hold.tap}')}",
            f"least_sh_delay_ns = {_ns(result['least_sh_delay'])}", 'held_by = "outside: S/H step"', ""]
    built, window = result["built"], result["recovery"]
    out += ["[loop]", f"eld = {built.coefficients.eld:g}"]
    out += [f"{name} = {value:.{loop.WRITTEN_DECIMALS}f}" for name, value in built.coefficients.as_dict().items()]
    out += [f"largest_without_overload = {built.without_overload:.2f}", f"largest_bounded = {built.bounded:.2f}",
            f"sqnr_at_half_db = {built.sqnr_at_half_db:.1f}", ""]
    out += ["[recovery]", f"amplitude = {window.amplitude:.2f}", f"largest_step_mv = {window.largest_step_v * 1e3:.1f}",
            f"a_path_to_sample_ns = {_ns(window.a_path_to_sample_ns)}",
            f"dac_to_sample_ns = {_ns(window.dac_to_sample_ns)}",
            f"decision_time_step_mv = {window.decision_row_step_v * 1e3:.1f}",
            f"decision_after_loop_step_mv = {window.loop_step_row_v * 1e3:.1f}", ""]
    out += ["[sqnr]", f"total_db = {rows.sqnr_loss_db:g}", f"quantization_mv2 = {_mv2(result['sigma_q2'])}",
            f"total_mv2 = {_mv2(result['total'])}", f"amplitude = {result['runs'].amplitude:g}", ""]
    for share in result["shares"]:
        out += ["[[sqnr.share]]", f"key = {_quote(share.key)}", f"mv2 = {_mv2(share.power)}",
                f"alone_db = {_db(injection.hand_loss_db(share.power))}", f"figure = {_quote(share.figure)}",
                f"held_by = {_quote(share.held_by)}", ""]
    offsets = result["offsets"]
    out += ["[sqnr.offset]", f"sigma_mv = {offsets.sigma * 1e3:g}", f"draws = {OFFSET_DRAWS}",
            f"white_mv2 = {_mv2(offsets.white)}", f"mean_mv2 = {_mv2(offsets.mean)}", f"median_mv2 = {_mv2(offsets.median)}",
            f"ninetieth_mv2 = {_mv2(offsets.ninetieth)}", ""]
    noises = result["noises"]
    out += ["[noise]", f"share_mv = {NOISE_SHARE_V * 1e3:g}", f"worst_mv = {result['worst_noise'].noise_mv:.2f}",
            f"worst_at = {_quote(result['worst_noise'].corner)}",
            f"trnoise_within_20_percent = {'true' if result['trnoise'].passed else 'false'}",
            f"closed_loop_source = {_quote(result['closed_loop_source'].card())}", ""]
    for item in noises:
        out += ["[[noise.corner]]", f"corner = {_quote(item.corner)}", f"noise_mv = {item.noise_mv:.2f}",
                f"integration_ps = {item.tint_ps:.0f}", f"density_nv = {item.density_nv:.1f}", ""]
    out += ["[sample_hold]", f"stage_1_ns = {_ns(result['paths'][1].lines[3].ns)}",
            f"stage_2_ns = {_ns(rows.settling_ns)}", f"settling_residue = {_quote('1/32')}",
            f"noise_mv = {result['sh_noise_rms'] * 1e3:.2f}", f"least_capacitance_ff = {result['capacitance'] * 1e15:.1f}",
            f"lowest_gain = {result['gain_low']:g}", f"highest_gain = {result['gain_high']:.4f}",
            "gain_of = \"the gain the a path is set for\"", f"least_delay_ns = {_ns(result['least_sh_delay'])}", ""]
    return "\n".join(out)


def text_report(result):
    lines = [f"{COMMAND}: loop delay {result['clock'].tau_d:g} cycles, with the DAC delay"]
    for path in result["paths"]:
        lines.append(f"{path.name} path, {path.total_ns:.3f} ns to {path.ends_at}:")
        lines += [f"  {start:6.3f} ns  {line.ns:.3f} ns  {line.name} ({line.held_by})"
                  for start, line in zip(path.starts(), path.lines)]
    lines.append(f"least S/H delay {result['least_sh_delay']:.3f} ns (comparator hold {result['hold'].hold_ns:.3f} ns "
                 f"at {result['hold'].corner}, tap {result['hold'].tap})")
    lines.append(f"SQNR split of {result['rows'].sqnr_loss_db:g} dB ({result['total'] * 1e6:.1f} mV^2):")
    lines += [f"  {share.key:12s} {share.power * 1e6:6.1f} mV^2  {share.figure}" for share in result["shares"]]
    lines.append(f"comparisons (scatter {result['scatter'].scatter_db:.2f} dB):")
    for row in result["comparisons"]:
        verdict = "agrees" if row.agrees else "differs"
        expected = "" if row.as_expected else "  UNEXPECTED"
        lines.append(f"  {row.name}: simulated {row.simulated_db:.2f} dB, hand {row.hand_db:.2f} dB, {verdict}{expected}")
    lines += [f"noise {item.describe()}" for item in result["noises"]]
    lines.append(f"trnoise {result['trnoise'].describe()}")
    return "\n".join(lines)


def doc_report(result):
    filters = {"ns": _ns, "mv2": _mv2, "db": _db, "loss": lambda power: _db(injection.hand_loss_db(power))}
    unexpected = [row for row in result["comparisons"] if not row.as_expected]
    return report.render("budget.md.j2", filters, command=COMMAND, draws=OFFSET_DRAWS,
                         noise_share_mv=NOISE_SHARE_V * 1e3, unexpected=unexpected, **result)


def read_budget(path=BUDGET_FILE):
    return _toml(path, "budget file")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="delay, SQNR and noise budgets of the back end")
    parser.add_argument("--loop", default=str(LOOP_FILE), help="coefficient file of the loop step")
    parser.add_argument("--limits", default=str(LIMITS_FILE))
    parser.add_argument("--config", default=str(CONFIG_FILE), help="sign-off configuration with the own rows")
    parser.add_argument("--netlist", default=str(COMPARATOR), help="comparator netlist for the hold and noise decks")
    parser.add_argument("--budget", default=str(BUDGET_FILE), help="budget file to write")
    parser.add_argument("--doc", default=str(DOC_FILE), help="budget document to write")
    parser.add_argument("--work", default="build/budget")
    parser.add_argument("--workers", type=int, default=6)
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be at least 1")
    try:
        result = run(args.loop, args.limits, args.config, args.netlist, args.work, args.workers)
        texts = {Path(args.budget): toml_report(result), Path(args.doc): doc_report(result)}
    except (BudgetError, loop.LoopError, modulator.ModulatorError, spice.SimulationError) as error:
        print(f"{COMMAND}: {error}; nothing written", file=sys.stderr)
        return 2
    print(text_report(result))
    report.write(texts)
    return 0


if __name__ == "__main__":
    sys.exit(main())
