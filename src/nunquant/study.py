"""Second redesign round of the comparator: every candidate through the same benches, one table."""

import argparse
import json
import os
import re
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from nunquant import ladder, spice

SIZING = "design/sizing.json"
DECISION_LIMIT_NS = 0.8
THRESHOLD_LIMIT_MV = 3.0
SAMPLES = 40
CORNERS = ("tt", "ss_cold", "ff_hot")
DECISION_GRID = {"tap": (1, 8, 15), "vcm": (0.57, 0.63), "dir": (1, -1)}
THRESHOLD_GRID = {"tap": (1, 8, 15), "vcm": (0.57, 0.6, 0.63)}
# the kit's rppd at the typical corner: sheet resistance, and head resistance per um of width
SHEET_OHMS = 260.0
HEAD_OHM_UM = 35.0
LADDER_CURRENTS = (0.2e-3, 0.3e-3, 0.5e-3, 1e-3)
LOAD_FIGURES = ("refp_ua", "vip_ua", "refp_kick_fc", "vip_kick_fc")
# layout area over the summed device footprints, from the present cell's 731.7 um2 bounding box
LAYOUT_FACTOR = 1.61
# source and drain beside each finger, and the rppd heads, in um
DIFFUSION_UM = 0.6
HEAD_UM = 1.2


@dataclass(frozen=True)
class Candidate:
    name: str
    netlist: str
    about: str
    bias: str = "10u"
    # netlists of other taps, for a candidate that draws its cell differently along the ladder
    taps: tuple = ()

    def at(self, tap):
        return dict(self.taps).get(tap, self.netlist)


CANDIDATES = (
    Candidate("present", "build/netlist/comparator.spice",
              "present cell: static preamplifier with two NMOS pairs, StrongARM, SR latch"),
    Candidate("averaging_double_tail", "tests/cases/comparator_averaging_double_tail.spice",
              "rppd averaging network ahead of a double-tail latch", bias="0"),
    Candidate("averaging_double_tail_small", "tests/cases/comparator_averaging_double_tail_small.spice",
              "the same at the smallest sizing that kept the decisions", bias="0"),
    Candidate("averaging_strongarm", "tests/cases/comparator_averaging_strongarm.spice",
              "rppd averaging network ahead of the present StrongARM with larger input devices", bias="0"),
    Candidate("complementary", "tests/cases/comparator_complementary.spice",
              "PMOS pair at the low level, NMOS pair at the high level, folded into shared loads",
              taps=((8, "tests/cases/comparator_complementary_mid.spice"),
                    (15, "tests/cases/comparator_complementary_high.spice"))),
)


class StudyError(RuntimeError):
    pass


def network_resistance(size):
    """One resistor of the averaging network in ohms from its sizing entry, by the sheet and head resistance."""
    width = size["w"]
    # the kit's model widens the body by 6 nm
    return size["segments"] * (SHEET_OHMS * size["l"] / (width + 0.006) + 2 * HEAD_OHM_UM / width)


def ladder_report(resistance):
    lines = [f"ladder bow with the averaging networks of 15 comparators, R = {resistance / 1e3:.2f} kohm:",
             "| ladder current | largest tap error, vcm 0.6 V | largest tap error, vcm 0.57 or 0.63 V "
             "| largest threshold error |", "|---|---|---|---|"]
    for current in LADDER_CURRENTS:
        taps, thresholds = ladder_errors(resistance, current, 0.6)
        moved, _ = ladder_errors(resistance, current, 0.57)
        lines.append(f"| {current * 1e3:.1f} mA | {abs(taps).max() * 1e3:.1f} mV | {abs(moved).max() * 1e3:.1f} mV "
                     f"| {abs(thresholds).max() * 1e3:.1f} mV ({abs(thresholds).max() / 0.05:.2f} LSB) |")
    return "\n".join(lines) + "\n"


def ladder_errors(resistance, ladder_current, vcm, taps=16, low=0.4, high=0.8):
    """Tap errors and threshold errors (V) of a ladder that feeds the averaging networks of every comparator.

    Tap j gives comparator j its refp and comparator 16 - j its refn, so the two resistors of the networks
    on it draw (tap_j - vcm) / R between them whatever the differential input.
    """
    if resistance <= 0 or ladder_current <= 0:
        raise StudyError(f"network resistance {resistance!r} and ladder current {ladder_current!r} must be positive")
    segment = (high - low) / taps / ladder_current
    ideal = low + (high - low) / taps * np.arange(1, taps)
    taps_error = ladder.tap_voltages([segment] * taps, resistance, vcm, low, high) - ideal
    return taps_error, ladder.threshold_errors(taps_error + ideal, low, high)


@dataclass(frozen=True)
class Job:
    deck: str
    netlist: str
    corner: str
    params: tuple
    seed: int = None

    def label(self):
        parts = [self.corner] + [f"{key}{value}" for key, value in self.params]
        return "_".join(parts) + (f"_seed{self.seed}" if self.seed else "")


def grid(choices):
    """Every combination of the named choices, as tuples of (name, value) pairs."""
    keys = list(choices)
    return [tuple(zip(keys, values)) for values in product(*(choices[key] for key in keys))]


@dataclass(frozen=True)
class Sampling:
    count: int = SAMPLES
    first: int = 1
    tap: int = 8

    def seeds(self):
        return range(self.first, self.first + self.count)


def jobs(candidate, sampling=Sampling()):
    """Every run that one candidate's row of the table needs."""
    found = {}
    for corner, point in product(CORNERS, grid(DECISION_GRID)):
        netlist = candidate.at(dict(point)["tap"])
        found[("decision", corner, point)] = Job("benches/comparator_decision.sp", netlist, corner, point)
        found[("loop_step", corner, point)] = Job("benches/comparator_loop_step.sp", netlist, corner, point)
    for corner, point in product(CORNERS, grid(THRESHOLD_GRID)):
        found[("threshold", corner, point)] = Job("benches/comparator_offset.sp", candidate.at(dict(point)["tap"]),
                                                   corner, point + (("ladder", 0.6),))
    for corner, seed in product(("tt", "ss_cold"), sampling.seeds()):
        found[("sample", corner, seed)] = Job("benches/comparator_offset.sp", candidate.at(sampling.tap), corner,
                                              (("tap", sampling.tap),), seed)
    for corner in ("tt", "ff_hot"):
        found[("supply", corner)] = Job("benches/comparator_power.sp", candidate.at(8), corner,
                                        (("tap", 8), ("bias", candidate.bias)))
    found[("load", "tt")] = Job("benches/comparator_load.sp", candidate.at(1), "tt", (("tap", 1), ("bias", candidate.bias)))
    return found


def run_job(job, work):
    corner = spice.corners()[job.corner]
    folder = Path(work) / Path(job.netlist).stem / Path(job.deck).stem / job.label()
    try:
        figures, _ = spice.run_deck(job.deck, [job.netlist], corner, folder, dict(job.params), seed=job.seed)
    except spice.SimulationError as error:
        raise StudyError(f"{job.deck} on {job.netlist} at {job.label()}: {error}")
    return figures


def decisions(figures):
    """Cases decided within the limit, and the slowest decision of each corner (None where a case is lost)."""
    decided = 0
    slowest = {}
    for key, found in figures.items():
        corner = key[1]
        value = found.get("decision_ns")
        if value is None:
            slowest[corner] = None
            continue
        decided += value <= DECISION_LIMIT_NS
        if corner not in slowest:
            slowest[corner] = value
        elif slowest[corner] is not None:
            slowest[corner] = max(slowest[corner], value)
    return decided, len(figures), slowest


def threshold(figures):
    """Largest trip-point error and largest shift over the common modes; a missing trip point fails."""
    errors = {}
    for key, found in figures.items():
        if "offset_mv" not in found:
            raise StudyError(f"no trip point at {key[1]} {dict(key[2])}")
        errors[key] = found["offset_mv"]
    if not errors:
        raise StudyError("no trip points")
    largest = max(abs(value) for value in errors.values())
    shifts = {}
    for (_, corner, point), value in errors.items():
        tap = dict(point)["tap"]
        shifts.setdefault((corner, tap), []).append(value)
    shift = max(max(values) - min(values) for values in shifts.values())
    within = sum(abs(value) <= THRESHOLD_LIMIT_MV for value in errors.values())
    return largest, shift, within, len(errors)


def load_figures(found):
    missing = [name for name in LOAD_FIGURES if name not in found]
    if missing:
        raise StudyError(f"no {', '.join(missing)} from the load bench")
    return {name: found[name] for name in LOAD_FIGURES}


def sigma(values):
    if len(values) < 2:
        raise StudyError(f"{len(values)} mismatch samples, at least 2 are needed")
    missing = [index for index, value in enumerate(values) if value is None]
    if missing:
        raise StudyError(f"samples {missing} gave no trip point")
    return statistics.stdev(values)


def footprint(size, kind):
    """Device footprint in um2 before the layout factor, from a sizing entry (w, l in um, ng or segments)."""
    if kind == "rppd":
        return size["segments"] * size["w"] * (size["l"] + HEAD_UM)
    return size["w"] * (size["l"] + DIFFUSION_UM * (size["ng"] + 1) / size["ng"])


def area(netlist_text):
    """Estimated cell area in um2: device footprints times the layout factor."""
    total = 0.0
    count = 0
    for line in netlist_text.splitlines():
        words = line.split()
        if not words or not words[0][0] in "Xx":
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        if "sg13_lv_nmos" in words or "sg13_lv_pmos" in words:
            total += footprint({"w": _micro(values["w"]), "l": _micro(values["l"]), "ng": int(values.get("ng", 1))},
                               "mos")
            count += 1
        elif "rppd" in words:
            total += footprint({"w": _micro(values["w"]), "l": _micro(values["l"]), "segments": 1}, "rppd")
            count += 1
    if not count:
        raise StudyError("the netlist has no devices of the kit")
    return LAYOUT_FACTOR * total


def _micro(value):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u?)", value.strip().lower())
    if not match:
        raise StudyError(f"size {value!r} is not a number")
    number = float(match.group(1))
    return number if match.group(2) else number * 1e6


@dataclass
class Row:
    candidate: Candidate
    decided: tuple
    loop_step: tuple
    threshold: tuple
    sigma_mv: dict
    supply_ua: dict
    area_um2: float
    load: dict


def study(candidate, work, workers, sampling=Sampling()):
    planned = jobs(candidate, sampling)
    with ProcessPoolExecutor(workers) as pool:
        results = dict(zip(planned, pool.map(run_job, planned.values(), [work] * len(planned))))
    pick = lambda kind: {key: value for key, value in results.items() if key[0] == kind}
    samples = {corner: [results[("sample", corner, seed)].get("offset_mv") for seed in sampling.seeds()]
               for corner in ("tt", "ss_cold")}
    supply = {}
    for corner in ("tt", "ff_hot"):
        if "supply_ua" not in results[("supply", corner)]:
            raise StudyError(f"no supply current at {corner}")
        supply[corner] = results[("supply", corner)]["supply_ua"]
    cells = {candidate.netlist, *dict(candidate.taps).values()}
    return Row(candidate, decisions(pick("decision")), decisions(pick("loop_step")), threshold(pick("threshold")),
               {corner: sigma(values) for corner, values in samples.items()}, supply,
               max(area(Path(cell).read_text()) for cell in cells), load_figures(results[("load", "tt")]))


def _tenths(value):
    # a figure that rounds to zero prints without its sign
    text = f"{value:.1f}"
    return "0.0" if text == "-0.0" else text


def _slowest(slowest):
    return ", ".join(f"{corner} {'lost' if value is None else f'{value:.2f} ns'}" for corner, value in slowest.items())


def table(rows, sampling=Sampling()):
    lines = ["| candidate | decision after full scale, of 36 (slowest) | decision after the loop step, of 36 (slowest) "
             "| trip point with the taps held, largest error (shift over vcm) "
             f"| offset sigma, {sampling.count} samples from seed {sampling.first}, tap {sampling.tap}, tt and ss_cold "
             "| supply current, tt and ff_hot | estimated area "
             "| load at threshold 1, tt: mean current into the cell from refp and from vip, charge from each within 0.3 ns of the edge |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        largest, shift, within, total = row.threshold
        lines.append(
            f"| {row.candidate.name} | {row.decided[0]} ({_slowest(row.decided[2])}) "
            f"| {row.loop_step[0]} ({_slowest(row.loop_step[2])}) "
            f"| {largest:.2f} mV ({shift:.2f} mV), {within} of {total} within {THRESHOLD_LIMIT_MV:g} mV "
            f"| {row.sigma_mv['tt']:.1f} mV, {row.sigma_mv['ss_cold']:.1f} mV "
            f"| {row.supply_ua['tt']:.0f} uA, {row.supply_ua['ff_hot']:.0f} uA | {row.area_um2:.0f} um2 "
            f"| {_tenths(row.load['refp_ua'])} uA, {_tenths(row.load['vip_ua'])} uA, "
            f"{_tenths(row.load['refp_kick_fc'])} fC, {_tenths(row.load['vip_kick_fc'])} fC |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nunquant study",
                                     description="the comparator candidates of the redesign through one set of benches")
    parser.add_argument("candidates", nargs="*", default=[candidate.name for candidate in CANDIDATES])
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--work", default="build/study")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples at tt and ss_cold")
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--sample-tap", type=int, choices=(1, 8, 15), default=8)
    args = parser.parse_args(argv)
    if args.samples < 2 or args.first_seed < 1:
        parser.error("at least 2 samples from a seed of at least 1")
    sampling = Sampling(args.samples, args.first_seed, args.sample_tap)
    known = {candidate.name: candidate for candidate in CANDIDATES}
    unknown = [name for name in args.candidates if name not in known]
    if unknown:
        parser.error(f"unknown candidate {', '.join(unknown)}; candidates: {', '.join(known)}")
    rows = []
    try:
        for name in args.candidates:
            for cell in {known[name].netlist, *dict(known[name].taps).values()}:
                if not Path(cell).is_file():
                    raise StudyError(f"{cell}: no netlist")
            rows.append(study(known[name], args.work, args.jobs, sampling))
    except StudyError as error:
        print(f"nunquant study: {error}", file=sys.stderr)
        return 2
    print(table(rows, sampling), end="")
    if "averaging_double_tail" in args.candidates:
        size = json.loads(Path(SIZING).read_text())["comparator_averaging"]["devices"]["vipa"]
        print(ladder_report(network_resistance(size)), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
