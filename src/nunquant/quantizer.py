"""The quantizer's benches outside sign-off, written into the quantizer document."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from nunquant import devices, draw, ladder, mos, netlist, report, spice, topology

COMMAND = "nunquant quantizer"
SIZING = Path("design/sizing.json")
NETLIST = Path("build/netlist/quantizer.spice")
CELLS_NETLIST = {"clock_buffer": Path("build/netlist/clock_buffer.spice"),
                 "comparator_averaging": Path("build/netlist/comparator_averaging.spice")}
STATIC = Path("benches/quantizer_static.sp")
DELAY = Path("benches/quantizer_delay.sp")
POWER = Path("benches/quantizer_power.sp")
BUFFER = Path("benches/clock_buffer.sp")
STAIRCASE = Path("benches/quantizer_staircase.sp")
FAULT = Path("tests/faults/comparator8_half_width.patch")
RESULTS = Path("design/quantizer/runs.csv")
DOC = Path("doc/quantizer.md")
CORNERS = ("tt", "ss_cold", "ff_hot")
BUFFER_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VCMS = (0.57, 0.6, 0.63)
POWER_VCM = 0.57
UNDISTORTED_A = 0.5e-3
TAP_CAPACITOR_F = 1e-12
# reversals of the input after the edge, in ns, around the budget's least S/H delay
REVERSALS_NS = (0.25, 0.26, 0.27, 0.28)
KICKBACK_TAP = 4
# the worst taps of the kickback, above and below the middle
KICKBACK_TAPS = (4, 11)
STRONGER_LADDERS = (2, 4)
# the bench's clk edge, 10 % to 90 % of its 50 ps ramp
CLOCK_RISE_S = 40e-12
# 10 % to 90 % of a single-pole output over its 50 % delay, 2.2 RC over 0.69 RC
RISE_PER_DELAY = 2.2 / 0.69
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")
WRONG = re.compile(r"^comparator (\d+) decides (above|below) threshold \d+")


class QuantizerError(ValueError):
    pass


# reading the benches' logs

def repeated(text, name, count=None):
    """Every value printed as 'name = number', in order; a value that is not a finite number fails, and so does
    a count other than the one expected."""
    values = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != name:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise QuantizerError(f"unparsed line {line.strip()!r}")
        if not math.isfinite(value):
            raise QuantizerError(f"{name} is not a finite number: {line.strip()!r}")
        values.append(value)
    if count is not None and len(values) != count:
        raise QuantizerError(f"{len(values)} values of {name}, expected {count}")
    return values


def worst(values):
    """1-based position and value of the largest magnitude, the first of equal ones."""
    if not values:
        raise QuantizerError("no values to pick the worst of")
    index = max(range(len(values)), key=lambda position: (abs(values[position]), -position))
    return index + 1, values[index]


def wrong_decisions(text):
    """The comparators that the static bench reports deciding on the wrong side, with that side."""
    found = []
    for line in text.splitlines():
        match = WRONG.match(line.strip())
        if match:
            found.append((int(match.group(1)), match.group(2)))
    return found


def thresholds(text):
    """Per tap, the dc threshold in mV and the clocked figure in LSB, None where the bench printed none."""
    dc = repeated(text, "threshold_dc_mv", topology.COMPARATORS)
    wrong = {k for k, _ in wrong_decisions(text)}
    printed = repeated(text, "threshold_error_lsb", topology.COMPARATORS - len(wrong))
    figures = iter(printed)
    return dc, [None if k in wrong else next(figures) for k in range(1, topology.COMPARATORS + 1)]


# the clock buffer by hand

def _point(model, kind, size, corner, vds, vgs):
    return model.point(kind, corner, size["l"], size["w"], vds, vgs_v=vgs, fingers=int(size["ng"]))


def _drive(model, kind, size, corner, vdd):
    # the fit ends a little short of full gate drive in strong inversion
    curve = model.curve(kind, corner, size["l"], vdd, size["w"] / size["ng"])
    vgs = min(vdd, model.vgs_for_density(curve, curve.id_range[1]))
    return _point(model, kind, size, corner, vdd, vgs).id_a


def clock_load(model, comparator, corner, vdd):
    """Gate capacitance of one comparator's clock input at half supply."""
    inputs = [device for device in topology.COMPARATOR_AVERAGING if getattr(device, "gate", None) == "clk"]
    return sum(_point(model, device.kind, comparator[device.name], corner, vdd / 2, vdd / 2).cgg_f
               for device in inputs)


def hand_buffer_delay(model, buffer, comparator, corner, vdd, loads=topology.COMPARATORS):
    """Rising delay of the two inverters in s, each stage C vdd / (2 I) combined with half its input's rise time.

    The first stage's input rises as the bench's clk; each output rises RISE_PER_DELAY times its own step delay.
    """
    def drain(kind, size):
        return _point(model, kind, size, corner, vdd / 2, vdd / 2).cdd_f

    def gate(kind, size):
        return _point(model, kind, size, corner, vdd / 2, vdd / 2).cgg_f

    first_load = gate("pmos", buffer["p2"]) + gate("nmos", buffer["n2"]) + drain("pmos", buffer["p1"]) \
        + drain("nmos", buffer["n1"])
    second_load = loads * clock_load(model, comparator, corner, vdd) + drain("pmos", buffer["p2"]) \
        + drain("nmos", buffer["n2"])
    # clk rising: n1 pulls clkn down, then p2 pulls clkbuf up
    stages = [(first_load, _drive(model, "nmos", buffer["n1"], corner, vdd)),
              (second_load, _drive(model, "pmos", buffer["p2"], corner, vdd))]
    rise = CLOCK_RISE_S
    total = 0.0
    parts = []
    for load, current in stages:
        step = load * vdd / 2 / current
        delay = math.hypot(step, rise / 2)
        parts.append({"load_f": load, "drive_a": current, "step_s": step, "delay_s": delay})
        total += delay
        rise = RISE_PER_DELAY * step
    return total, parts


# runs

@dataclass(frozen=True)
class Job:
    name: str
    deck: Path
    netlists: tuple
    corner: spice.Corner
    params: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Result:
    job: Job
    log: str
    failed: str = ""
    seconds: float = 0.0


def execute(jobs, work, workers):
    """Every job in its own folder; a run that ngspice fails keeps its log and the reason."""
    work = Path(work)

    def one(job):
        folder = work / job.name
        started = time.time()
        try:
            _, log = spice.run_deck(job.deck, job.netlists, job.corner, folder, job.params)
            return Result(job, log, "", time.time() - started)
        except spice.SimulationError as error:
            log_file = folder / "run.log"
            log = log_file.read_text() if log_file.is_file() else ""
            return Result(job, log, str(error), time.time() - started)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return {result.job.name: result for result in pool.map(one, jobs)}


LADDER_BLOCK = re.compile(r"^(\.subckt ladder [^\n]*\n)(.*?)(^\.ends\b[^\n]*\n)", re.MULTILINE | re.DOTALL)


def ladder_block(quantizer_text):
    found = list(LADDER_BLOCK.finditer(quantizer_text))
    if len(found) != 1:
        raise QuantizerError("the quantizer netlist holds no single ladder subcircuit")
    return found[0]


def undistorted_netlist(quantizer_text, rppd_model, current_a=UNDISTORTED_A):
    """The quantizer with its ladder replaced by equal segments for current_a, without pre-distortion."""
    ladder_block(quantizer_text)
    return LADDER_BLOCK.sub(lambda _: ladder.undistorted(current_a, rppd_model), quantizer_text)


def ladder_replaced(quantizer_text, body):
    """The quantizer with the ladder subcircuit's devices replaced by body, its ports kept."""
    ladder_block(quantizer_text)
    return LADDER_BLOCK.sub(lambda match: match.group(1) + body + match.group(3), quantizer_text)


def ideal_taps_netlist(quantizer_text):
    """A study variant: every tap held by an ideal source at its ideal voltage, which no signed-off cell has."""
    body = "".join(f"vtap{k} tap{k} vss {ladder.LOW_V + k * (ladder.HIGH_V - ladder.LOW_V) / ladder.SEGMENTS:.4f}\n"
                   for k in range(1, ladder.SEGMENTS))
    return ladder_replaced(quantizer_text, body)


def tap_capacitors_netlist(quantizer_text, farads=TAP_CAPACITOR_F):
    """A study variant: the ladder with an ideal capacitor from every tap to vss."""
    capacitors = "".join(f"ctap{k} tap{k} vss {farads:g}\n" for k in range(1, ladder.SEGMENTS))
    return ladder_replaced(quantizer_text, ladder_block(quantizer_text).group(2) + capacitors)


def stronger_ladder_netlist(quantizer_text, network_ohms, parallel, rppd_model, sizing=SIZING):
    """A study variant: the ladder at parallel times the drawn current, pre-distorted for it, each segment drawn
    as parallel rppd of parallel times its resistance at the drawn width."""
    drawn = ladder.load(sizing)
    ohms = ladder.predistort(network_ohms, parallel * drawn.current_ua * 1e-6)
    try:
        sizes = ladder.segment_sizes([parallel * value for value in ohms], rppd_model, drawn.segments[0]["w"])
    except ladder.LadderError as error:
        raise QuantizerError(f"a ladder of {parallel} times the drawn current: {error}")
    block = ladder.netlist([dict(size, m=parallel) for size in sizes],
                           origin=f"nunquant.quantizer.stronger_ladder_netlist: {parallel} x {drawn.current_ua:g} uA")
    ladder_block(quantizer_text)
    return LADDER_BLOCK.sub(lambda _: block, quantizer_text)


def patched_netlist(patch, work, sizing=SIZING):
    """The quantizer drawn from a copy of the sizing file with the fault's patch applied."""
    work = Path(work)
    root = work / "copy"
    (root / "design").mkdir(parents=True, exist_ok=True)
    shutil.copy(sizing, root / "design" / "sizing.json")
    if shutil.which("patch") is None:
        raise QuantizerError("patch is not on PATH")
    result = subprocess.run(["patch", "-p1", "-s", "-d", str(root), "-i", str(Path(patch).resolve())],
                            capture_output=True, text=True)
    if result.returncode:
        raise QuantizerError(f"{patch} does not apply: {(result.stdout + result.stderr).strip()[:300]}")
    views = root / "xschem"
    for cell in draw.CELLS:
        draw.render(cell, root / "design" / "sizing.json", views)
    draw.render("quantizer", root / "design" / "sizing.json", views)
    try:
        return netlist.xschem(views / "quantizer.sch", work / "netlist", "quantizer.spice", library=views)
    except netlist.NetlistError as error:
        raise QuantizerError(str(error))


def plan(corners, crossing_corners, netlists):
    quantizer, undistorted, faulty = (netlists[key] for key in ("design", "undistorted", "fault"))
    ideal, capacitors = netlists["ideal_taps"], netlists["tap_capacitors"]
    buffer_cells = (CELLS_NETLIST["clock_buffer"], CELLS_NETLIST["comparator_averaging"])
    jobs = []
    for name in CORNERS:
        for vcm in VCMS:
            jobs.append(Job(f"static_{name}_vcm{vcm:g}", STATIC, (quantizer,), corners[name], {"vcm": vcm}))
        jobs.append(Job(f"delay_{name}", DELAY, (quantizer,), corners[name]))
        jobs.append(Job(f"power_{name}", POWER, (quantizer,), corners[name], {"vcm": POWER_VCM}))
    for name in BUFFER_CORNERS:
        jobs.append(Job(f"buffer_{name}", BUFFER, buffer_cells, corners[name]))
    for k in range(1, topology.COMPARATORS + 1):
        jobs.append(Job(f"staircase_tt_tap{k}", STAIRCASE, (quantizer,), corners["tt"], {"tap": k}))
    for k in (1, 15):
        jobs.append(Job(f"undistorted_staircase_tt_tap{k}", STAIRCASE, (undistorted,), corners["tt"], {"tap": k}))
    jobs.append(Job("undistorted_static_tt_vcm0.6", STATIC, (undistorted,), corners["tt"], {"vcm": 0.6}))
    jobs.append(Job("undistorted_delay_ss_cold", DELAY, (undistorted,), corners["ss_cold"]))
    jobs.append(Job("fault_static_tt_vcm0.6", STATIC, (faulty,), corners["tt"], {"vcm": 0.6}))
    for name in crossing_corners:
        jobs.append(Job(f"crossing_delay_{name}", DELAY, (quantizer,), corners[name]))
    for reverse in REVERSALS_NS:
        jobs.append(Job(f"hold_ss_cold_reverse{reverse:g}", DELAY, (quantizer,), corners["ss_cold"],
                        {"reverse": f"{reverse:g}n"}))
    jobs.append(Job(f"staircase_ss_cold_tap{KICKBACK_TAP}", STAIRCASE, (quantizer,), corners["ss_cold"],
                    {"tap": KICKBACK_TAP}))
    jobs.append(Job(f"ideal_taps_staircase_tt_tap{KICKBACK_TAP}", STAIRCASE, (ideal,), corners["tt"],
                    {"tap": KICKBACK_TAP}))
    jobs.append(Job(f"tap_capacitors_staircase_tt_tap{KICKBACK_TAP}", STAIRCASE, (capacitors,), corners["tt"],
                    {"tap": KICKBACK_TAP}))
    for parallel in STRONGER_LADDERS:
        for k in KICKBACK_TAPS:
            jobs.append(Job(f"ladder_x{parallel}_staircase_tt_tap{k}", STAIRCASE, (netlists[f"ladder_x{parallel}"],),
                            corners["tt"], {"tap": k}))
    return jobs


# summaries

RUN_KINDS = (
    ("quantizer_static, clocked at vcm 0.6 V", "static_", lambda name: name.endswith("vcm0.6")),
    ("quantizer_static, dc only", "static_", lambda name: not name.endswith("vcm0.6")),
    ("quantizer_delay", "delay_", lambda name: True),
    ("quantizer_power", "power_", lambda name: True),
    ("clock_buffer", "buffer_", lambda name: True),
    ("quantizer_staircase", "staircase_", lambda name: True),
)

def static_row(result):
    dc, clocked = thresholds(result.log)
    k, value = worst(dc)
    rms = repeated(result.log, "threshold_rms_mv", 1)[0]
    printed = [value for value in clocked if value is not None]
    return {"dc": dc, "clocked": clocked, "worst_tap": k, "worst_mv": value, "rms_mv": rms,
            "worst_lsb": max(printed) if printed else None, "wrong": wrong_decisions(result.log)}


def delay_row(result):
    return {"values": repeated(result.log, "clock_to_code_ns"), "failed": result.failed,
            "cycles": re.findall(r"^cycle (\d+): (.*)$", result.log, re.MULTILINE)}


def rows_for_csv(results):
    rows = []
    for name, result in results.items():
        for line in result.log.splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in FIGURES:
                rows.append({"run": name, "figure": match.group(1), "value": match.group(2)})
        if result.failed:
            rows.append({"run": name, "figure": "failed", "value": result.failed.split(": ", 1)[-1][:120]})
    return rows


FIGURES = ("threshold_dc_mv", "threshold_error_lsb", "threshold_rms_mv", "clock_to_code_ns", "vdd_ma", "vrefp_ma",
           "supply_ma", "delay_ns", "fall_delay_ns", "staircase_mv")


def n(value, digits=2):
    return "none" if value is None else f"{value:.{digits}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the quantizer's benches outside sign-off: corners, "
                                                               "staircase, crossings, undistorted ladder, fault")
    parser.add_argument("--work", default="build/quantizer")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if args.jobs < 1:
            raise QuantizerError("--jobs must be at least 1")
        for path in (NETLIST, *CELLS_NETLIST.values()):
            if not path.is_file():
                raise QuantizerError(f"{path}: no netlist; run `make netlists` first")
        work = Path(args.work)
        if work.exists():
            shutil.rmtree(work)
        work.mkdir(parents=True)
        model = devices.load()
        undistorted = work / "undistorted.spice"
        undistorted.write_text(undistorted_netlist(NETLIST.read_text(), model.rppd))
        faulty = patched_netlist(FAULT, work / "fault")
        ideal = work / "ideal_taps.spice"
        ideal.write_text(ideal_taps_netlist(NETLIST.read_text()))
        capacitors = work / "tap_capacitors.spice"
        capacitors.write_text(tap_capacitors_netlist(NETLIST.read_text()))
        crossing_corners = list(spice.corners(mos.CROSSINGS))
        corners = mos.corner_set((*spice.corners(), *crossing_corners))
        variants = {"design": NETLIST, "undistorted": undistorted, "fault": faulty, "ideal_taps": ideal,
                    "tap_capacitors": capacitors}
        network = ladder.resistor_ohms(draw.load_sizing(SIZING, "comparator_averaging")["refna"], model.rppd)
        for parallel in STRONGER_LADDERS:
            variants[f"ladder_x{parallel}"] = work / f"ladder_x{parallel}.spice"
            variants[f"ladder_x{parallel}"].write_text(
                stronger_ladder_netlist(NETLIST.read_text(), network, parallel, model.rppd))
        jobs = plan(corners, crossing_corners, variants)
        results = execute(jobs, work / "runs", args.jobs)
        context = summary(results, model, corners, crossing_corners)
    except (QuantizerError, draw.SizingError, devices.DevicesError, spice.SimulationError, mos.MosError,
            ladder.LadderError, OSError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    RESULTS.parent.mkdir(parents=True, exist_ok=True)
    with RESULTS.open("w", newline="") as handle:
        handle.write(f"# generated by `{COMMAND}`; rerun the command instead of editing\n")
        writer = csv.DictWriter(handle, fieldnames=("run", "figure", "value"), lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows_for_csv(results))
    cpu = sum(result.seconds for result in results.values())
    text = report.render("quantizer.md.j2", {"n": n}, command=COMMAND, runs=len(results), workers=args.jobs,
                         cpu_minutes=cpu / 60, wall_minutes=(time.time() - started) / 60, **context)
    report.write({DOC: text})
    print(f"wrote {RESULTS} and {DOC}: {len(results)} runs, {cpu / 60:.0f} one-core minutes")
    return 0


def summary(results, model, corners, crossing_corners):
    def get(name):
        result = results[name]
        return result

    static = []
    for name in CORNERS:
        for vcm in VCMS:
            result = get(f"static_{name}_vcm{vcm:g}")
            if result.failed and not wrong_decisions(result.log):
                raise QuantizerError(f"static_{name}_vcm{vcm:g}: {result.failed}")
            static.append(dict(static_row(result), corner=name, vcm=vcm, failed=result.failed))
    delays = []
    for name in CORNERS:
        row = delay_row(get(f"delay_{name}"))
        delays.append(dict(row, corner=name))
    buffers = []
    sizes = draw.load_sizing(SIZING, "clock_buffer")
    comparator = draw.load_sizing(SIZING, "comparator_averaging")
    for name in BUFFER_CORNERS:
        log = get(f"buffer_{name}").log
        entry = {"corner": name, "rise_ns": repeated(log, "delay_ns", 1)[0],
                 "fall_ns": repeated(log, "fall_delay_ns", 1)[0], "supply_ma": repeated(log, "supply_ma", 1)[0],
                 "hand_ns": None}
        # the model is characterised up to 1.2 V of drain voltage
        if corners[name].vdd <= 1.2:
            entry["hand_ns"] = 1e9 * hand_buffer_delay(model.mos, sizes, comparator, name, corners[name].vdd)[0]
        buffers.append(entry)
    buffer_current = {entry["corner"]: entry["supply_ma"] for entry in buffers}
    power = []
    for name in CORNERS:
        log = get(f"power_{name}").log
        total = repeated(log, "supply_ma", 1)[0]
        power.append({"corner": name, "vdd_ma": repeated(log, "vdd_ma", 1)[0],
                      "vrefp_ma": repeated(log, "vrefp_ma", 1)[0], "supply_ma": total,
                      "buffer_ma": buffer_current[name], "first_line_ma": total - buffer_current[name]})
    staircase = []
    design_dc = next(row for row in static if row["corner"] == "tt" and row["vcm"] == 0.6)["dc"]
    for k in range(1, topology.COMPARATORS + 1):
        result = get(f"staircase_tt_tap{k}")
        values = repeated(result.log, "staircase_mv")
        staircase.append({"tap": k, "staircase_mv": values[0] if values else None, "dc_mv": design_dc[k - 1],
                          "failed": result.failed})
    undistorted_dc = static_row(get("undistorted_static_tt_vcm0.6"))["dc"]
    undistorted = []
    for k in (1, 15):
        values = repeated(get(f"undistorted_staircase_tt_tap{k}").log, "staircase_mv")
        undistorted.append({"tap": k, "staircase_mv": values[0] if values else None,
                            "dc_mv": undistorted_dc[k - 1]})
    undistorted_delay = delay_row(get("undistorted_delay_ss_cold"))
    fault = get("fault_static_tt_vcm0.6")
    crossings = []
    for name in crossing_corners:
        row = delay_row(get(f"crossing_delay_{name}"))
        corner = corners[name]
        crossings.append(dict(row, corner=name, process=corner.process, vdd=corner.vdd, temp=corner.temp,
                              res=corner.res))
    found = [row["staircase_mv"] for row in staircase if row["staircase_mv"] is not None]
    staircase_rms = math.sqrt(sum(value * value for value in found) / len(found)) if found else None
    times = []
    for label, prefix, test in RUN_KINDS:
        seconds = [result.seconds for name, result in results.items() if name.startswith(prefix) and test(name)]
        if seconds:
            times.append({"bench": label, "runs": len(seconds), "mean_s": sum(seconds) / len(seconds),
                          "longest_s": max(seconds)})
    holds = []
    for reverse in REVERSALS_NS:
        row = delay_row(get(f"hold_ss_cold_reverse{reverse:g}"))
        right = {int(cycle) for cycle, text in row["cycles"] if text == "code right"}
        holds.append({"reverse_ns": reverse, "right_reversals": len(right & {10, 11})})

    def stair(name):
        values = repeated(get(name).log, "staircase_mv")
        return values[0] if values else None

    kickback = {"tap": KICKBACK_TAP, "tt": stair(f"staircase_tt_tap{KICKBACK_TAP}"),
                "ss_cold": stair(f"staircase_ss_cold_tap{KICKBACK_TAP}"),
                "ideal_taps": stair(f"ideal_taps_staircase_tt_tap{KICKBACK_TAP}"),
                "tap_capacitors": stair(f"tap_capacitors_staircase_tt_tap{KICKBACK_TAP}"),
                "capacitor_pf": TAP_CAPACITOR_F * 1e12, "current_ua": ladder.load(SIZING).current_ua,
                "stronger": [{"parallel": parallel, "taps": [(k, stair(f"ladder_x{parallel}_staircase_tt_tap{k}"))
                                                             for k in KICKBACK_TAPS]} for parallel in STRONGER_LADDERS]}
    return {"holds": holds, "kickback": kickback, "staircase_rms": staircase_rms, "times": times, "static": static, "delays": delays, "buffers": buffers, "power": power, "staircase": staircase,
            "undistorted": undistorted, "undistorted_delay": undistorted_delay,
            "fault_wrong": wrong_decisions(fault.log), "fault_failed": fault.failed,
            "fault_printed": len(repeated(fault.log, "threshold_error_lsb")), "crossings": crossings,
            "buffer_sizes": sizes}
