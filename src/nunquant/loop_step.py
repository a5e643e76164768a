"""The loop step: coefficients, their comparison with the paper and the behavioural study, written out."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from nunquant import loop, modulator, report

COEFFICIENTS_FILE = Path("design/loop.toml")
DOC_FILE = Path("doc/loop.md")
COMMAND = "nunquant loop"
# the comparator row decision_after_loop_step: 245 mV on the far side of threshold k until the falling edge, then
# 5 mV past it
DECISION_AFTER_LOOP_STEP = 0.250


@dataclass
class Study:
    eld: float
    points: list
    peak: object
    without_overload: float
    bounded: float
    predicted_db: float
    simulated_db: float


@dataclass
class EdgeStudy:
    eld: float
    runs: list
    largest: modulator.EdgeRun
    # a times the largest sample change plus k0 times the largest DAC step of the largest run
    hand_step: float
    row_step: float
    covered: bool


def row_covers(figures, step=DECISION_AFTER_LOOP_STEP):
    """Whether the row's step is at or above every figure; no figure at all is an error."""
    figures = list(figures)
    if not figures:
        raise modulator.ModulatorError("no figures to hold the row's step against")
    return all(step >= figure for figure in figures)


def edge_study(coefficients, ntf, setup):
    runs = modulator.edge_runs(coefficients, ntf, setup)
    largest = max(runs, key=lambda run: run.distance.volts)
    hand_step = coefficients.a * largest.sample_change + coefficients.k[0] * largest.code_change
    figures = [figure for run in runs for figure in (run.distance.volts, run.sample_change)]
    return EdgeStudy(coefficients.eld, runs, largest, float(hand_step), DECISION_AFTER_LOOP_STEP, row_covers(figures))


def place(distance):
    """Where in its cycle a largest distance lies, in words."""
    if distance.after_edge:
        return "just after the falling edge"
    if distance.offset == modulator.FALLING_EDGE:
        return "just before the falling edge"
    if distance.offset == 0.0:
        return "at the sample that opens the cycle"
    return f"{distance.offset:g} of a cycle after the sample"


def run(table=loop.TABLE, setup=None):
    """Every figure of the step, computed before anything is written."""
    setup = setup or modulator.Setup()
    ntf, published = loop.read_table(table)
    paper = loop.read_paper_figures(table)
    recomputed = {eld: loop.solve(ntf, eld) for eld in loop.ELDS}
    missing = sorted(set(published) - set(recomputed))
    if missing:
        raise loop.LoopError(f"{table}: the table has rows for ELD {', '.join(f'{e:g}' for e in missing)}, "
                             "which the loop does not build")
    entries = loop.compare(recomputed, published)
    returned = {eld: loop.ntf_denominator(c, ntf) for eld, c in recomputed.items()}
    loop.check_round_trip(recomputed, returned)
    checks = {eld: loop.check_ntf(c, ntf) for eld, c in recomputed.items()}

    attempts = {
        "swapped": loop.solve(ntf, 0.0, order="w2 first").as_dict(),
        "rounding": loop.rounding_range(ntf, 0.0),
        "return_to_zero": loop.solve(ntf, 0.0, width=0.5).as_dict(),
    }
    published_back = {eld: loop.published_denominator_range(ntf, eld, values) for eld, values in published.items()}

    # the study runs the coefficients as written, so that their last bits are the same on every machine
    written = {eld: coefficients.written() for eld, coefficients in recomputed.items()}

    # the sweep and the stability scan share amplitudes, which run once
    runs = {}

    def run_once(coefficients, ntf, amplitude, setup):
        key = (coefficients.eld, amplitude)
        if key not in runs:
            runs[key] = modulator.run_point(coefficients, ntf, amplitude, setup)
        return runs[key]

    studies = {}
    for eld, coefficients in written.items():
        points = modulator.sweep(coefficients, ntf, setup, run_once)
        without_overload, bounded = modulator.stable_amplitudes(coefficients, ntf, setup, run_once)
        check = [point for point in points if point.amplitude == 0.5]
        if not check or check[0].sqnr_db is None:
            raise modulator.ModulatorError(f"ELD {eld:g}: the sweep has no bounded run at amplitude 0.5")
        check = check[0]
        studies[eld] = Study(eld, points, modulator.peak(points), without_overload, bounded,
                             modulator.predicted_sqnr(ntf, 0.5, coefficients.a, setup), check.sqnr_db)
    increase = {
        "hand": modulator.noise_increase_db(ntf, written[1.5].a),
        "simulated": modulator.measured_noise_increase_db(studies[0.0].points, studies[1.5].points, setup),
        "paper": paper["noise_increase"],
    }
    edge = edge_study(written[1.5], ntf, setup)
    return dict(ntf=ntf, table=Path(table), published=published, recomputed=recomputed, entries=entries,
                worst=loop.worst(entries), returned=returned, ntf_check=checks[1.5], checks=checks,
                attempts=attempts, published_back=published_back, studies=studies, increase=increase, edge=edge,
                points=modulator.POINTS, setup=setup,
                round_trip_bound=loop.ROUND_TRIP_BOUND, pole_bound=loop.POLE_BOUND,
                paper_stable={0.5: paper["stable_amplitude_conventional"], 1.5: paper["stable_amplitude_fast_loop"]})


def _f(value, digits=4):
    return f"{value:.{digits}f}"


def _mv(volts):
    return f"{volts * 1e3:.1f}"


def text_report(result):
    lines = ["loop coefficients, NRZ DAC entering inverted, w1 on integrators 1 and 2", ""]
    lines.append(f"{'ELD':>4} {'name':>4} {'recomputed':>11} {'published':>10} {'error %':>8}  within {loop.BAR_PERCENT:g} %")
    for entry in result["entries"]:
        lines.append(f"{entry.eld:>4g} {entry.name:>4} {entry.value:>11.5f} {entry.published:>10.3f} "
                     f"{entry.error_percent:>8.2f}  {'yes' if entry.passes() else 'NO'}")
    worst_entry = result["worst"]
    lines.append(f"largest error: ELD {worst_entry.eld:g} {worst_entry.name}, {worst_entry.error_percent:.2f} %")
    misses = [entry for entry in result["entries"] if not entry.passes()]
    lines.append("beyond the bar: " + (", ".join(f"ELD {e.eld:g} {e.name}" for e in misses) or "none"))
    lines.append("")
    for eld, (b, _) in result["returned"].items():
        lines.append(f"ELD {eld:g} back in the loop: b = {', '.join(_f(v) for v in b)} "
                     f"(terms beyond b4 below {loop.power_of_ten(result['round_trip_bound'])})")
    a = result["recomputed"][1.5].a
    check = result["ntf_check"]
    lines.append(f"ELD 1.5 NTF: zero at z = {check.zero.real:.6f}, -a = {-a:.6f}, nearest pole {check.clearance:.3f} away; "
                 f"poles those of NTF_ideal within {loop.power_of_ten(result['pole_bound'])}")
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
    lines.append("")
    edge = result["edge"]
    lines.append(f"continuous quantizer input at ELD {edge.eld:g}, {result['points']} points a cycle: "
                 "largest distance from the next sample over the cycle before it")
    lines.append(f"{'amplitude':>9} {'distance mV':>12} {'cycle':>6}  {'where':<28} {'sample change mV':>16}")
    for run in edge.runs:
        lines.append(f"{run.amplitude:>9g} {_mv(run.distance.volts):>12} {run.distance.cycle:>6}  "
                     f"{place(run.distance):<28} {_mv(run.sample_change):>16}")
    largest = edge.largest
    lines.append(f"decision_after_loop_step: {_mv(edge.row_step)} mV, at or above the largest distance "
                 f"({_mv(largest.distance.volts)} mV at {largest.amplitude:g}): {'yes' if edge.covered else 'NO'}")
    lines.append(f"by hand at {largest.amplitude:g}: a x {_mv(largest.sample_change)} mV + k0 x "
                 f"{_mv(largest.code_change)} mV = {_mv(edge.hand_step)} mV for the step at the falling edge")
    return "\n".join(lines)


def toml_report(result):
    setup = result["setup"]
    out = [f"# generated by `{COMMAND}` from {result['table'].as_posix()}; do not edit", ""]
    out += ["[loop]", 'dac = "nrz, inverted"', 'resonators = "w1 on integrators 1 and 2, w2 on 3 and 4"',
            "time_unit = \"clock cycle\"", f"match_residual_below = {loop.power_of_ten(result['round_trip_bound'])}", ""]
    for eld, coefficients in result["recomputed"].items():
        out += ["[[coefficients]]", f"eld = {eld:g}"]
        out += [f"{name} = {value:.{loop.WRITTEN_DECIMALS}f}" for name, value in coefficients.as_dict().items()]
        out += [""]
    out += ["[study]", f"count = {setup.count}", f"warmup = {setup.warmup}", f"signal_bin = {setup.signal_bin}",
            f"full_scale_v = {setup.quantizer.full_scale:g}", f"bits = {setup.quantizer.bits}",
            f"noise_increase_db = {result['increase']['simulated']:.2f}",
            f"noise_increase_hand_db = {result['increase']['hand']:.2f}", ""]
    for eld, study in result["studies"].items():
        out += ["[[study.loop]]", f"eld = {eld:g}", f"peak_sqnr_db = {study.peak.sqnr_db:.1f}",
                f"peak_amplitude = {study.peak.amplitude:g}", f"largest_without_overload = {study.without_overload:.2f}",
                f"largest_bounded = {study.bounded:.2f}", f"sqnr_at_half_db = {study.simulated_db:.1f}",
                f"linear_model_at_half_db = {study.predicted_db:.1f}", ""]
    edge = result["edge"]
    out += ["[study.edge]", f"eld = {edge.eld:g}", f"points_per_cycle = {result['points']}",
            f"decision_after_loop_step_mv = {_mv(edge.row_step)}",
            f"at_or_above_largest_distance = {'true' if edge.covered else 'false'}",
            f"hand_step_mv = {_mv(edge.hand_step)}", ""]
    for run in edge.runs:
        out += ["[[study.edge.run]]", f"amplitude = {run.amplitude:g}",
                f"largest_distance_mv = {_mv(run.distance.volts)}", f"cycle = {run.distance.cycle}",
                f"offset = {run.distance.offset:g}", f"after_edge = {'true' if run.distance.after_edge else 'false'}",
                f"largest_sample_change_mv = {_mv(run.sample_change)}",
                f"largest_dac_step_mv = {_mv(run.code_change)}", ""]
    return "\n".join(out)


def doc_report(result):
    filters = {"f": _f, "mv": _mv, "place": place, "power": loop.power_of_ten}
    return report.render("loop.md.j2", filters, command=COMMAND, bar=loop.BAR_PERCENT, decimals=loop.WRITTEN_DECIMALS,
                         **result)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="loop coefficients and the behavioural study")
    parser.add_argument("--table", default=str(loop.TABLE), help="coefficient table cut from the paper")
    parser.add_argument("--coefficients", default=str(COEFFICIENTS_FILE), help="coefficient file to write")
    parser.add_argument("--doc", default=str(DOC_FILE), help="loop document to write")
    args = parser.parse_args(argv)
    try:
        result = run(args.table)
        texts = {Path(args.coefficients): toml_report(result), Path(args.doc): doc_report(result)}
    except (loop.LoopError, modulator.ModulatorError) as error:
        print(f"{COMMAND}: {error}; nothing written", file=sys.stderr)
        return 2
    print(text_report(result))
    report.write(texts)
    return 0
