"""The sizing step: comparator_averaging and its ladder for least area, by optuna over the equation model."""

import argparse
import csv
import json
import math
import os
import resource
import statistics
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np
from scipy.optimize import nnls

from nunquant import devices, draw, ladder, mos, sizing, spice, study, topology

COMMAND = "nunquant size"
SIZING = Path("design/sizing.json")
SECOND_ROUND = Path("tests/cases/sizing_second_round.json")
CALIBRATION_EXTRA = Path("design/size/calibration_sizings.json")
# the largest round ladder current whose end segments fit the rppd model at the second round's networks
HAND_LADDER_UA = 75.0
CALIBRATION_FILE = Path("design/size/calibration.toml")
CALIBRATION_RUNS = Path("design/size/calibration.csv")
TRIALS_FILE = Path("design/size/trials.csv")
VERIFIED_FILE = Path("design/size/verified.csv")
DOCUMENT = Path("doc/sizing.md")
PLOT = Path("doc/sizing_trials.svg")
WORK = Path("build/size")
SEED = 7
TRIALS = 600
CALIBRATION_SIZINGS = 16
CALIBRATION_SEED = 3
VERIFIED = 5
# least distance between two verified trials, over the variables with each range counted as one
SPREAD = 0.15

# bounds of the first line of the shares and of one comparator
FIRST_LINE_A = 2.0e-3
FIRST_LINE_UM2 = 7500.0
OWN_CURRENT_A = 120e-6
# the rows with margin: the model's figures against these
OFFSET_LIMIT_V = 8.0e-3
DECISION_LIMIT_S = 0.8e-9
NOISE_LIMIT_V = 3.0e-3
THRESHOLD_LIMIT_V = 3.0e-3
MARGIN = {"offset": 0.85, "decision": 0.85, "noise": 0.9, "threshold": 0.5}
# the mean residual of the full-scale step while the first stage drives the latch leaves this much of the
# pair's half overdrive
SIGNAL_LEFT = 0.4
# the plan's full-scale load on the loop filter, per side
INPUT_LOAD_A = 247e-6
# fa and fb back at the supply well inside the low phase
PRECHARGE_LIMIT_S = 0.3e-9
# with clk at half supply, as the noise row reads it, pa and pb carry at 0.35 V at least this part of the pair's
# current; below it fa and fb sag, the first stage loses its gain there and the row reads several millivolts
HELD = 0.75


class SizeError(RuntimeError):
    pass


# search space: ranges (low, high, step) and choices
RANGES = {
    "pair_w": (4.0, 32.0, 0.5),
    "tail1_w": (0.5, 4.0, 0.1),
    "precharge_w": (0.4, 2.0, 0.1),
    "tail2_w": (1.0, 8.0, 0.25),
    "driver_w": (1.0, 8.0, 0.25),
    "latch_p_w": (1.0, 8.0, 0.25),
    "latch_n_w": (0.5, 4.0, 0.25),
    "inverter_w": (0.4, 1.5, 0.1),
    "nand_w": (0.5, 2.0, 0.1),
    "kill_w": (0.5, 2.0, 0.1),
    "network_l": (3.0, 15.0, 0.1),
    "ladder_ua": (20.0, 80.0, 5.0),
}
CHOICES = {
    "pair_l": (0.2, 0.3, 0.5, 1.0),
    "driver_l": (0.13, 0.2, 0.3),
    "latch_l": (0.13, 0.2, 0.3),
}
NETWORK_W = 1.0
NETWORK_SEGMENTS = 4
PAIR_FINGER_UM = 4.0


def _snap(value, low, step):
    return round(low + round((value - low) / step) * step, 6)


def check(variables):
    """The variables of one sizing, each inside its range or among its choices."""
    names = set(RANGES) | set(CHOICES)
    missing = sorted(names - set(variables))
    extra = sorted(set(variables) - names)
    if missing or extra:
        raise SizeError(f"sizing variables missing {missing} or unknown {extra}")
    for name, value in variables.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SizeError(f"{name} = {value!r} is not a number")
        if name in RANGES:
            low, high, _ = RANGES[name]
            if not low - 1e-9 <= value <= high + 1e-9:
                raise SizeError(f"{name} = {value:g} is outside {low:g} to {high:g}")
        elif not any(math.isclose(value, choice) for choice in CHOICES[name]):
            raise SizeError(f"{name} = {value:g} is none of {', '.join(f'{c:g}' for c in CHOICES[name])}")
    return variables


def device_sizes(variables):
    """Device sizes in the sizing file's form from the search variables."""
    check(variables)
    v = variables
    pair_fingers = max(1, round(v["pair_w"] / PAIR_FINGER_UM))
    tail2 = v["tail2_w"]
    clock_p = max(2.0, _snap(tail2 / 2, 0.0, 0.1))
    one = lambda w, l=0.13, ng=1: {"w": round(w, 6), "l": l, "ng": ng}
    sizes = {
        "t1": one(v["tail1_w"]),
        "m1": one(v["pair_w"], v["pair_l"], pair_fingers), "m2": one(v["pair_w"], v["pair_l"], pair_fingers),
        "pa": one(v["precharge_w"]), "pb": one(v["precharge_w"]),
        "ck": one(clock_p / 2), "cp": one(clock_p), "t2": one(tail2),
        "da": one(v["driver_w"], v["driver_l"]), "db": one(v["driver_w"], v["driver_l"]),
        "ln1": one(v["latch_n_w"], v["latch_l"]), "ln2": one(v["latch_n_w"], v["latch_l"]),
        "lp1": one(v["latch_p_w"], v["latch_l"]), "lp2": one(v["latch_p_w"], v["latch_l"]),
        "sp": one(_snap(1.6 * v["inverter_w"], 0.0, 0.1)), "sn": one(v["inverter_w"]),
        "rp": one(_snap(1.6 * v["inverter_w"], 0.0, 0.1)), "rn": one(v["inverter_w"]),
        "kq": one(v["kill_w"]), "kqb": one(v["kill_w"]),
    }
    for name in ("qp1", "qp2", "qn1", "qn2", "bp1", "bp2", "bn1", "bn2"):
        sizes[name] = one(v["nand_w"])
    network = {"w": NETWORK_W, "l": round(v["network_l"], 6), "segments": NETWORK_SEGMENTS}
    for name in ("vipa", "refna", "vinb", "refpb"):
        sizes[name] = dict(network)
    return {device.name: sizes[device.name] for device in topology.COMPARATOR_AVERAGING}


def variables_of(sizes, ladder_ua):
    """The search variables of a sizing drawn by hand, where it has the shape of the search space."""
    return {
        "pair_w": sizes["m1"]["w"], "pair_l": sizes["m1"]["l"], "tail1_w": sizes["t1"]["w"],
        "precharge_w": sizes["pa"]["w"], "tail2_w": sizes["t2"]["w"], "driver_w": sizes["da"]["w"],
        "driver_l": sizes["da"]["l"], "latch_p_w": sizes["lp1"]["w"], "latch_n_w": sizes["ln1"]["w"],
        "latch_l": sizes["lp1"]["l"], "inverter_w": sizes["sn"]["w"], "nand_w": sizes["qn1"]["w"],
        "kill_w": sizes["kq"]["w"], "network_l": sizes["vipa"]["l"], "ladder_ua": ladder_ua,
    }


def netlist(sizes, name="comparator_averaging", shifts=False):
    """The cell as a SPICE subcircuit, in the form xschem writes; with shifts, sources in the gates of m1 and da."""
    lines = [f"* {name}: written by {COMMAND} from its sizes",
             f".subckt {name} {' '.join(topology.COMPARATOR_AVERAGING_PORTS)}"]
    if shifts:
        lines.insert(1, ".param shift_m1=0 shift_da=0")
    for device in topology.COMPARATOR_AVERAGING:
        size = sizes[device.name]
        if device.kind == "rppd":
            for segment, plus, minus in draw.resistor_segments(device, size):
                lines.append(f"XR{segment} {plus} {minus} {device.body} rppd w={size['w']:g}e-6 l={size['l']:g}e-6 m=1 b=0")
            continue
        gate = device.gate
        if shifts and device.name in ("m1", "da"):
            gate = f"{device.gate}_shift"
            lines.append(f"Vshift_{device.name} {gate} {device.gate} {{shift_{device.name}}}")
        model = "sg13_lv_nmos" if device.kind == "nmos" else "sg13_lv_pmos"
        lines.append(f"XM{device.name} {device.drain} {gate} {device.source} {device.bulk} {model} "
                     f"w={size['w']:g}u l={size['l']:g}u ng={int(size['ng'])} m=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def sample(count, seed):
    """Sizings drawn evenly over the search space with a fixed seed."""
    generator = np.random.default_rng(seed)
    drawn = []
    for _ in range(count):
        variables = {}
        for name, (low, high, step) in RANGES.items():
            variables[name] = _snap(generator.uniform(low, high), low, step)
        for name, choices in CHOICES.items():
            variables[name] = choices[int(generator.integers(len(choices)))]
        drawn.append(check(variables))
    return drawn


@dataclass(frozen=True)
class Job:
    figure: str
    deck: str
    corner: str
    params: tuple
    seed: int = None

    def label(self):
        return "_".join([self.figure, self.corner] + [f"{key}{value}" for key, value in self.params]
                        + ([f"seed{self.seed}"] if self.seed else []))


DECK = {
    "decision": "benches/comparator_averaging_decision.sp",
    "loop_step": "benches/comparator_averaging_loop_step.sp",
    "offset": "benches/comparator_averaging_offset.sp",
    "power": "benches/comparator_averaging_power.sp",
    "noise": "benches/comparator_averaging_noise.sp",
    "settling": "benches/comparator_averaging_settling.sp",
}
# the calibration's cases: the slowest decision (tap 1 from the far end, low common mode) and tap 8
CALIBRATION_DECISIONS = ((("tap", 1), ("vcm", 0.57), ("dir", -1)), (("tap", 8), ("vcm", 0.57), ("dir", 1)))
SHIFTS = {"base": (0.0, 0.0), "m1": (0.01, 0.0), "da": (0.0, 0.02)}


def calibration_jobs(sampled=False):
    jobs = [Job("decision", DECK["decision"], corner, case)
            for corner, case in product(sizing.CORNERS, CALIBRATION_DECISIONS)]
    jobs += [Job("power", DECK["power"], corner, (("tap", 8),)) for corner in sizing.CURRENT_CORNERS]
    jobs += [Job("offset", DECK["offset"], corner, (("tap", 8), ("ladder", 0.6), ("shift_m1", m1), ("shift_da", da)))
             for corner, (m1, da) in product(sizing.OFFSET_CORNERS, SHIFTS.values())]
    jobs += [Job("noise", DECK["noise"], corner, (("tap", 8),)) for corner in sizing.OFFSET_CORNERS]
    jobs += [Job("settling", DECK["settling"], corner, CALIBRATION_DECISIONS[0]) for corner in sizing.CORNERS]
    if sampled:
        jobs += [Job("sample", DECK["offset"], "tt", (("tap", 8),), seed) for seed in range(1, SAMPLES + 1)]
    return jobs


def run_job(job, cell, folder):
    try:
        corner = mos.corner_set((job.corner,))[job.corner]
        figures, _ = spice.run_deck(job.deck, [cell], corner, Path(folder) / job.label(), dict(job.params), seed=job.seed)
    except (spice.SimulationError, mos.MosError) as error:
        raise SizeError(f"{job.deck} at {job.label()}: {error}")
    return figures


def _run_all(planned, workers):
    """planned: list of (key, job, cell netlist, folder); every run in its own folder and thread."""
    with ProcessPoolExecutor(workers) as pool:
        futures = [pool.submit(run_job, job, cell, folder) for _, job, cell, folder in planned]
        results = {}
        for index, ((key, job, _, _), future) in enumerate(zip(planned, futures), 1):
            results[key] = future.result()
            if index % 20 == 0 or index == len(planned):
                print(f"{COMMAND}: {index} of {len(planned)} runs", flush=True)
    return results


def write_cell(sizes, folder, shifts=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "comparator_averaging.spice"
    path.write_text(netlist(sizes, shifts=shifts))
    return path


def calibration_sets():
    """(name, variables, sampled) of every calibration sizing; the sampled ones also run mismatch samples."""
    sets = [(name, variables, True) for name, variables in hand_sizings()]
    sets += [(f"drawn{index + 1}", variables, False)
             for index, variables in enumerate(sample(CALIBRATION_SIZINGS, CALIBRATION_SEED))]
    try:
        extra = json.loads(CALIBRATION_EXTRA.read_text())["sizings"]
        sets += [(entry["name"], check(dict(entry["variables"])), True) for entry in extra]
    except FileNotFoundError:
        raise SizeError(f"{CALIBRATION_EXTRA}: no calibration sizings")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise SizeError(f"{CALIBRATION_EXTRA}: not a list of named sizings ({error!r})")
    return sets


def calibrate(work, workers, sets):
    """Calibration runs in ngspice of every calibration sizing."""
    planned = []
    for name, variables, sampled in sets:
        cell = write_cell(device_sizes(variables), Path(work) / "calibration" / name, shifts=True)
        for job in calibration_jobs(sampled):
            planned.append(((name, job), job, str(cell), Path(work) / "calibration" / name))
    results = _run_all(planned, workers)
    rows = []
    for name, variables, sampled in sets:
        for job in calibration_jobs(sampled):
            found = results[(name, job)]
            case = " ".join(f"{key}={value}" for key, value in job.params)
            row = {"sizing": name, "figure": job.figure, "corner": job.corner,
                   "case": case + (f" seed={job.seed}" if job.seed else "")}
            row["value"] = measured_value(job.figure, found)
            rows.append(row)
    return rows


MEASURED = {"decision": "decision_ns", "power": "supply_ua", "offset": "offset_mv", "noise": "noise_mv",
            "settling": "residual_mv", "sample": "offset_mv"}


def measured_value(figure, found):
    name = MEASURED[figure]
    return found.get(name)


def hand_sizings():
    """The second round's two sizings of comparator_averaging, as search variables."""
    try:
        present = json.loads(SECOND_ROUND.read_text())["devices"]
    except (FileNotFoundError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise SizeError(f"{SECOND_ROUND}: no sizing of the second round ({error!r})")
    small = dict(present)
    small.update({"m1": {"w": 10.0, "l": 0.5, "ng": 4}, "m2": {"w": 10.0, "l": 0.5, "ng": 4},
                  "t1": {"w": 2.0, "l": 0.13, "ng": 1}, "t2": {"w": 3.0, "l": 0.13, "ng": 1}})
    return [("hand", variables_of(present, HAND_LADDER_UA)), ("hand_small", variables_of(small, HAND_LADDER_UA))]


RUN_COLUMNS = ("sizing", "figure", "corner", "case", "value")


def write_runs(rows, path=CALIBRATION_RUNS, generator="`nunquant size --calibrate`"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by {generator} (ngspice runs of the calibration sizings); do not edit\n")
        writer = csv.DictWriter(handle, RUN_COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            value = row["value"]
            writer.writerow(dict(row, value="" if value is None else f"{value:.6g}"))


def read_runs(path=CALIBRATION_RUNS):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizeError(f"{path}: no calibration runs; run `{COMMAND} --calibrate`")
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if tuple(reader.fieldnames or ()) != RUN_COLUMNS:
        raise SizeError(f"{path}: columns {reader.fieldnames} are not {list(RUN_COLUMNS)}")
    rows = []
    for number, row in enumerate(reader, 2):
        if row["figure"] not in MEASURED:
            raise SizeError(f"{path}: line {number}: unknown figure {row['figure']!r}")
        try:
            row["value"] = float(row["value"]) if row["value"] != "" else None
        except ValueError:
            raise SizeError(f"{path}: line {number}: value {row['value']!r} is not a number")
        rows.append(row)
    if not rows:
        raise SizeError(f"{path}: no runs")
    return rows


def _by_sizing(rows):
    found = {}
    for row in rows:
        found.setdefault(row["sizing"], []).append(row)
    return found


def _case(row):
    return dict(item.split("=", 1) for item in row["case"].split())


def measured_gain(rows, corner):
    """First-stage gain from the trip-point shifts of 10 mV on m1 and 20 mV on da; None where unreadable."""
    shifts = {}
    for row in rows:
        if row["figure"] != "offset" or row["corner"] != corner:
            continue
        case = _case(row)
        key = next((name for name, (m1, da) in SHIFTS.items()
                    if math.isclose(float(case["shift_m1"]), m1) and math.isclose(float(case["shift_da"]), da)), None)
        shifts[key] = row["value"]
    if any(shifts.get(key) is None for key in SHIFTS):
        return None
    per_m1 = (shifts["m1"] - shifts["base"]) / (1e3 * SHIFTS["m1"][0])
    per_da = (shifts["da"] - shifts["base"]) / (1e3 * SHIFTS["da"][1])
    # a higher gate on m1 acts as a higher vip, one on da as a slower fall of fa, so the two move the trip
    # point in opposite senses
    if per_da == 0 or -per_m1 / per_da <= 0:
        return None
    return -per_m1 / per_da


def step_of(case):
    """The step of a - b in a calibration decision case, from the deck's parameters."""
    tap, direction = int(case["tap"]), int(case["dir"])
    threshold = (tap - 8) * 0.05
    return abs(threshold + direction * sizing.OVERDRIVE_V + direction * 0.4) / 2


SETTLED_V = 30e-6
NEAR_WEIGHT = 3.0
NOISE_PARTS = ("pair", "load", "network", "sampled")
UNSETTLED_V = 20e-3


def functional(rows):
    """A calibration sizing that decided every one of its decision cases."""
    decisions = [row["value"] for row in rows if row["figure"] == "decision"]
    return bool(decisions) and all(value is not None for value in decisions)


def fit(sets, rows, judged_devices, held_out=("hand",)):
    """Calibration factors from the runs; the held-out sizings are judged but not fitted."""
    runs = _by_sizing(rows)
    all_sets = sets
    sets = [(name, variables) for name, variables, *_ in sets]
    plain = sizing.Judge(judged_devices)
    figures, refused = {}, {}
    for name, variables in sets:
        try:
            figures[name] = plain.evaluate(device_sizes(variables))
        except sizing.SizingModelError as error:
            refused[name] = str(error)
    fitted = [name for name in figures if name not in held_out and name in runs]

    # gain, from gm/Id and the fall of fa at release
    columns, gains = [], []
    for name in fitted:
        for corner in sizing.OFFSET_CORNERS:
            gain = measured_gain(runs[name], corner)
            if gain is not None:
                parts = figures[name].parts[corner]
                slope = parts["gain"] / parts["release_v"]
                columns.append([slope, slope * parts["release_v"]])
                gains.append(gain)
    if len(gains) < 3:
        raise SizeError(f"only {len(gains)} gains could be read from the calibration runs")
    (swing, release), _ = nnls(np.array(columns), np.array(gains))

    # capacitance at a and b, from the residual of the full-scale step at the edge
    columns, loads = [], []
    for name in fitted:
        sizes = device_sizes(dict(sets)[name])
        pair = sizes["m1"]
        for row in runs[name]:
            if row["figure"] != "settling" or row["value"] is None:
                continue
            left = row["value"] * 1e-3
            # below a few tens of microvolts the residual is the solver's; far above the half overdrive the
            # sizing has lost its decisions anyway and would weigh on the fit where it does not matter
            if not SETTLED_V < left < UNSETTLED_V:
                continue
            tau = sizing.STEP_TO_EDGE_S / math.log(sizing.FULL_SCALE_STEP_V / left)
            half = plain.resistor(sizes["vipa"], row["corner"]) / 2
            columns.append([pair["w"] * pair["l"] * (corner == row["corner"]) for corner in sizing.CORNERS]
                           + [pair["w"]])
            loads.append(1e15 * tau / half)
    if len(loads) < 8:
        raise SizeError(f"only {len(loads)} network residuals to fit")
    # relative errors, as the residual depends on the capacitance exponentially
    solution, _ = nnls(np.array(columns) / np.array(loads)[:, None], np.ones(len(loads)))
    network_area = tuple((corner, float(value) * 1e-15) for corner, value in zip(sizing.CORNERS, solution))
    network_width = float(solution[-1]) * 1e-15
    if any(value <= 0 for _, value in network_area):
        raise SizeError("the network fit leaves a corner without gate capacitance")
    base = dict(swing_v=float(swing), release=float(release), network_area=network_area, network_width=network_width)
    figures = {name: sizing.Judge(judged_devices, sizing.Calibration(**base)).evaluate(device_sizes(dict(sets)[name]))
               for name in figures}

    # decision time; the window of the residual depends on the factors, so the fit is repeated. The sizings with
    # mismatch samples lie where the search ends and weigh more than those drawn over the whole space
    near = {name for name, *rest in all_sets if rest[1:] and rest[1]}
    calibration = sizing.Calibration(**base)
    for _ in range(4):
        columns, times = [], []
        for name in fitted:
            for row in runs[name]:
                if row["figure"] != "decision" or row["value"] is None:
                    continue
                pieces = figures[name].parts[row["corner"]]
                left = sizing.signal(pieces, step_of(_case(row)), calibration)
                if left <= 0:
                    continue
                start = pieces["gain"] * left * pieces["handover"]
                regeneration = pieces["lift_s"] + pieces["tau_s"] * math.log(max(pieces["vdd"] / 2 / start, 1.0))
                weight = NEAR_WEIGHT if name in near else 1.0
                columns.append([weight * value for value in (1.0, 1e9 * pieces["integration_s"], 1e9 * regeneration,
                                                             1e9 * pieces["logic_s"])])
                times.append(weight * row["value"])
        if len(times) < 8:
            raise SizeError(f"only {len(times)} decisions to fit")
        (delay, integration, regeneration, logic), _ = nnls(np.array(columns), np.array(times))
        calibration = sizing.Calibration(**base, integration=float(integration), regeneration=float(regeneration),
                                         logic=float(logic), delay_s=float(delay) * 1e-9)

    # supply current, each corner on its own since the share of short-circuit current differs
    current, overlap = [], []
    for corner in sizing.CURRENT_CORNERS:
        columns, currents = [], []
        for name in fitted:
            for row in runs[name]:
                if row["figure"] == "power" and row["corner"] == corner and row["value"] is not None:
                    parts = figures[name].parts[corner]
                    columns.append([sizing.CLOCK_HZ * parts["charge_c"] * 1e6,
                                    sizing.CLOCK_HZ * parts["overlap_c"] * 1e6])
                    currents.append(row["value"])
        if len(currents) < 4:
            raise SizeError(f"only {len(currents)} supply currents to fit at {corner}")
        (charge, crossing), _ = nnls(np.array(columns) / np.array(currents)[:, None], np.ones(len(currents)))
        current.append((corner, float(charge)))
        overlap.append((corner, float(crossing)))

    # noise power, on the sizings that decide every calibration case
    columns, powers = [], []
    for name in fitted:
        if not functional(runs[name]) or min(figures[name].held.values()) < HELD:
            continue
        for row in runs[name]:
            if row["figure"] == "noise" and row["value"] is not None:
                parts = figures[name].parts[row["corner"]]
                columns.append([parts[f"noise_{part}_v2"] for part in NOISE_PARTS])
                powers.append((row["value"] * 1e-3) ** 2)
    if len(powers) < 2 * len(NOISE_PARTS):
        raise SizeError(f"only {len(powers)} noise figures to fit")
    solution, _ = nnls(np.array(columns) / np.array(powers)[:, None], np.ones(len(powers)))
    noise = tuple(zip(NOISE_PARTS, map(float, solution)))

    # offset power at tap 8 and tt, on the sizings with mismatch samples; the second stage keeps its Pelgrom
    # referral through the measured gain, since the few samples cannot tell the two parts apart and a free fit
    # would let the search shrink the second stage without cost
    columns, rests, powers = [], [], []
    for name in fitted:
        sigma = measured_sigma(runs[name])
        if sigma is not None:
            parts = figures[name].parts["tt"]
            columns.append([parts["offset_first_v2"]])
            rests.append(parts["offset_second_v2"])
            powers.append((sigma * 1e-3) ** 2)
    if len(powers) < 3:
        raise SizeError(f"only {len(powers)} sampled sizings to fit the offset")
    powers = np.array(powers)
    (first,), _ = nnls(np.array(columns) / powers[:, None], (powers - np.array(rests)) / powers)
    second = 1.0
    calibration = sizing.Calibration(**base, integration=calibration.integration,
                                     regeneration=calibration.regeneration, logic=calibration.logic,
                                     delay_s=calibration.delay_s, current=tuple(current), overlap=tuple(overlap),
                                     noise=noise, offset_first=float(first), offset_second=float(second))
    return calibration, refused


@dataclass(frozen=True)
class Comparison:
    sizing: str
    figure: str
    corner: str
    case: str
    predicted: float
    measured: float
    fitted: bool

    @property
    def error(self):
        if self.measured in (None, 0) or self.predicted is None or not math.isfinite(self.predicted):
            return None
        return self.predicted / self.measured - 1


def compare(sets, rows, judged_devices, calibration, held_out=("hand",)):
    """Each calibration run beside the calibrated model's figure, in the run's units."""
    judge = sizing.Judge(judged_devices, calibration)
    runs = _by_sizing(rows)
    found = []
    for name, variables, *_ in sets:
        try:
            figures = judge.evaluate(device_sizes(variables))
        except sizing.SizingModelError:
            continue
        for row in runs.get(name, []):
            corner = row["corner"]
            if row["figure"] == "decision":
                pieces = figures.parts[corner]
                predicted = 1e9 * sizing.decision_time(pieces, step_of(_case(row)), calibration)
            elif row["figure"] == "power":
                predicted = 1e6 * figures.supply_a[corner]
            elif row["figure"] == "noise":
                # the bench times its band from one clocked decision, which a sizing that loses decisions lacks
                if not functional(runs[name]):
                    continue
                predicted = 1e3 * figures.noise_v[corner]
            elif row["figure"] == "settling":
                if row["value"] is None or not SETTLED_V < row["value"] * 1e-3 < UNSETTLED_V:
                    continue
                predicted = 1e3 * figures.settling_v[corner]
            else:
                continue
            found.append(Comparison(name, row["figure"], corner, row["case"], predicted, row["value"],
                                    name not in held_out))
        for corner in sizing.OFFSET_CORNERS:
            gain = measured_gain(runs.get(name, []), corner)
            if gain is not None:
                found.append(Comparison(name, "gain", corner, "tap=8", figures.gain[corner], gain, name not in held_out))
        sigma = measured_sigma(runs.get(name, []))
        if sigma is not None:
            parts = figures.parts["tt"]
            predicted = 1e3 * math.sqrt(calibration.offset_first * parts["offset_first_v2"]
                                        + calibration.offset_second * parts["offset_second_v2"])
            found.append(Comparison(name, "offset", "tt", "tap=8", predicted, sigma, name not in held_out))
    return found


def measured_sigma(rows):
    """Offset sigma in mV of a sizing's mismatch samples; None without samples or with a sample lost."""
    values = [row["value"] for row in rows if row["figure"] == "sample"]
    if len(values) < 2 or any(value is None for value in values):
        return None
    return statistics.stdev(values)


def fit_summary(comparisons):
    """Per figure and set: count, rms and largest relative error, and the cases lost by the model only, by ngspice
    only and by both."""
    summary = {}
    for figure in ("decision", "gain", "offset", "power", "noise", "settling"):
        for fitted in (True, False):
            items = [item for item in comparisons if item.figure == figure and item.fitted == fitted]
            errors = [item.error for item in items if item.error is not None]
            model_lost = sum(1 for item in items if item.measured is not None and not math.isfinite(item.predicted))
            spice_lost = sum(1 for item in items if item.measured is None and math.isfinite(item.predicted))
            both = sum(1 for item in items if item.measured is None and not math.isfinite(item.predicted))
            if errors:
                summary[(figure, fitted)] = (len(errors), math.sqrt(statistics.fmean(e * e for e in errors)),
                                             max(errors, key=abs), (model_lost, spice_lost, both))
    return summary


CONSTRAINTS = ("offset", "decision", "own_current", "first_line_current", "first_line_area", "noise", "threshold",
               "settling", "input_load", "precharge", "held")


def margins(figures, own_a=OWN_CURRENT_A, first_a=FIRST_LINE_A):
    """Each constraint as a fraction past its bound; zero or less is met. The current bounds default to the shares."""
    decision = max(max(figures.decision_s[corner], figures.loop_step_s[corner]) for corner in sizing.DECISION_CORNERS)
    return {
        "offset": max(figures.offset_v.values()) / (MARGIN["offset"] * OFFSET_LIMIT_V) - 1,
        "decision": decision / (MARGIN["decision"] * DECISION_LIMIT_S) - 1,
        "own_current": figures.supply_a["ff_hot"] / own_a - 1,
        "first_line_current": figures.first_line_a["ff_hot"] / first_a - 1,
        "first_line_area": figures.area_um2 / FIRST_LINE_UM2 - 1,
        "noise": max(figures.noise_v.values()) / (MARGIN["noise"] * NOISE_LIMIT_V) - 1,
        "threshold": figures.threshold_v / (MARGIN["threshold"] * THRESHOLD_LIMIT_V) - 1,
        "settling": SIGNAL_LEFT * sizing.OVERDRIVE_V / 2 / max(min(figures.signal_v.values()), 1e-9) - 1,
        "input_load": figures.input_load_a / INPUT_LOAD_A - 1,
        "precharge": max(figures.precharge_s.values()) / PRECHARGE_LIMIT_S - 1,
        "held": HELD / min(figures.held.values()) - 1,
    }


def feasible(margin):
    return all(value <= 0 for value in margin.values())


def best(trials):
    """The feasible trial of least area; ties go to the earlier trial."""
    found = [trial for trial in trials if trial["feasible"]]
    if not found:
        return None
    return min(found, key=lambda trial: (trial["area_um2"], trial["number"]))


class Problem:
    """The model judge of the comparator and its ladder for one set of variables."""

    def __init__(self, judged_devices, calibration, own_a=OWN_CURRENT_A, first_a=FIRST_LINE_A):
        self.devices = judged_devices
        self.judge = sizing.Judge(judged_devices, calibration)
        self.bounds = {"own_a": own_a, "first_a": first_a}

    def ladder(self, variables):
        network = device_sizes(variables)["vipa"]
        resistance = self.judge.resistor(network, "tt")
        current = variables["ladder_ua"] * 1e-6
        try:
            segments = ladder.fitted_segments(resistance, current, self.devices.rppd)
        except ladder.LadderError as error:
            raise sizing.SizingModelError(str(error))
        return sizing.LadderModel(segments, current)

    def evaluate(self, variables):
        return self.judge.evaluate(device_sizes(variables), ladder=self.ladder(variables))


def summary_of(figures):
    """The figures of one trial in the units of the report."""
    return {
        "area_um2": figures.area_um2, "cell_area_um2": figures.cell_area_um2,
        "ladder_area_um2": figures.ladder_area_um2, "network_kohm": figures.network_ohms / 1e3,
        "own_tt_ua": 1e6 * figures.supply_a["tt"], "own_ff_hot_ua": 1e6 * figures.supply_a["ff_hot"],
        "first_line_tt_ma": 1e3 * figures.first_line_a["tt"], "first_line_ff_hot_ma": 1e3 * figures.first_line_a["ff_hot"],
        "offset_mv": 1e3 * max(figures.offset_v.values()),
        "decision_ss_cold_ns": 1e9 * figures.decision_s["ss_cold"], "decision_ss_hot_ns": 1e9 * figures.decision_s["ss_hot"],
        "loop_step_ss_cold_ns": 1e9 * figures.loop_step_s["ss_cold"],
        "loop_step_ss_hot_ns": 1e9 * figures.loop_step_s["ss_hot"],
        "ladder_ff_hot_ua": 1e6 * figures.ladder_a.get("ff_hot", 0.0),
        "noise_mv": 1e3 * max(figures.noise_v.values()), "settling_mv": 1e3 * max(figures.settling_v.values()),
        "threshold_mv": 1e3 * figures.threshold_v, "input_load_ua": 1e6 * figures.input_load_a,
    }


def search(problem, trials, seed, storage, study_name, fresh=True, progress=25):
    """optuna's TPE sampler over the model, least area under the constraints; returns every trial's record."""
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    if fresh:
        try:
            optuna.delete_study(study_name=study_name, storage=storage)
        except KeyError:
            pass
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    study = optuna.create_study(study_name=study_name, storage=storage, sampler=sampler, direction="minimize",
                                load_if_exists=not fresh)
    started = time.monotonic()

    def objective(trial):
        variables = {name: trial.suggest_float(name, low, high, step=step) for name, (low, high, step) in RANGES.items()}
        variables.update({name: trial.suggest_categorical(name, choices) for name, choices in CHOICES.items()})
        try:
            figures = problem.evaluate(variables)
        except sizing.SizingModelError as error:
            trial.set_user_attr("refused", str(error))
            for name in CONSTRAINTS:
                trial.set_constraint(name, 1.0)
            raise optuna.TrialPruned(str(error))
        margin = margins(figures, **getattr(problem, "bounds", {}))
        trial.set_user_attr("constraints", [margin[name] for name in CONSTRAINTS])
        for name in CONSTRAINTS:
            trial.set_constraint(name, margin[name])
        trial.set_user_attr("figures", summary_of(figures))
        return figures.area_um2

    def report(study, trial):
        done = len(study.trials)
        if done % progress and done < trials:
            return
        records = [record(item) for item in study.trials]
        chosen = best(records)
        refused = sum(1 for item in records if item["refused"])
        text = f"best {chosen['area_um2']:.0f} um2 (trial {chosen['number']})" if chosen else "none feasible yet"
        print(f"{COMMAND}: trial {done} of {trials}, {sum(r['feasible'] for r in records)} feasible, "
              f"{refused} refused by the model, {text}, {time.monotonic() - started:.0f} s", flush=True)

    from optuna.study import MaxTrialsCallback
    study.optimize(objective, n_trials=trials, callbacks=[MaxTrialsCallback(trials, states=None), report])
    return [record(item) for item in study.trials]


def record(trial):
    constraints = trial.user_attrs.get("constraints")
    return {
        "number": trial.number,
        "variables": dict(trial.params),
        "refused": trial.user_attrs.get("refused"),
        "constraints": dict(zip(CONSTRAINTS, constraints)) if constraints else None,
        "feasible": bool(constraints) and all(value <= 0 for value in constraints),
        "figures": trial.user_attrs.get("figures"),
        "area_um2": trial.values[0] if trial.values else math.inf,
    }


VERIFY_DECISIONS = {"tap": (1, 8, 15), "vcm": (0.57, 0.63), "dir": (1, -1)}
VERIFY_THRESHOLDS = {"tap": (1, 8, 15), "vcm": (0.57, 0.6, 0.63)}
SAMPLE_TAPS = (1, 8, 15)
SAMPLES = 40


def verification_jobs(samples=SAMPLES):
    """Every run that judges one sizing against the rows, at tt, ss_cold, ss_hot and ff_hot."""
    jobs = []
    for corner in sizing.CORNERS:
        for case in study.grid(VERIFY_DECISIONS):
            jobs.append(Job("decision", DECK["decision"], corner, case))
            jobs.append(Job("loop_step", DECK["loop_step"], corner, case))
        for case in study.grid(VERIFY_THRESHOLDS):
            jobs.append(Job("threshold", DECK["offset"], corner, case + (("ladder", 0.6),)))
        jobs.append(Job("noise", DECK["noise"], corner, (("tap", 8),)))
        jobs.append(Job("settling", DECK["settling"], corner, CALIBRATION_DECISIONS[0]))
    for corner in sizing.CURRENT_CORNERS:
        jobs.append(Job("power", DECK["power"], corner, (("tap", 8),)))
    for tap, seed in product(SAMPLE_TAPS, range(1, samples + 1)):
        jobs.append(Job("sample", DECK["offset"], "tt", (("tap", tap),), seed))
    return jobs


@dataclass
class Verified:
    """One sizing's figures from ngspice; a lost decision is None."""
    name: str
    decision_ns: dict
    loop_step_ns: dict
    threshold_mv: float
    sigma_mv: dict
    noise_mv: dict
    supply_ua: dict
    residual_mv: dict
    area_um2: float

    def misses(self):
        """Rows this sizing misses, in words; empty when it meets them all."""
        found = []
        for row, slowest in (("decision_time", self.decision_ns), ("decision_after_loop_step", self.loop_step_ns)):
            for corner, value in slowest.items():
                if value is None:
                    found.append(f"{row} lost at {corner}")
                elif value > DECISION_LIMIT_S * 1e9:
                    found.append(f"{row} {value:.2f} ns at {corner}")
        if self.threshold_mv > THRESHOLD_LIMIT_V * 1e3:
            found.append(f"threshold_hold {self.threshold_mv:.2f} mV")
        for tap, value in self.sigma_mv.items():
            if value > OFFSET_LIMIT_V * 1e3:
                found.append(f"offset_sigma {value:.2f} mV at tap {tap}")
        for corner, value in self.noise_mv.items():
            if value > NOISE_LIMIT_V * 1e3:
                found.append(f"noise {value:.2f} mV at {corner}")
        return found


def slowest(results, figure, corner):
    values = [found.get("decision_ns") for job, found in results if job.figure == figure and job.corner == corner]
    if not values:
        raise SizeError(f"no {figure} runs at {corner}")
    return None if any(value is None for value in values) else max(values)


def verified(name, results, area_um2):
    """The figures of one sizing from its runs (job, figures); a missing figure fails."""
    def only(figure, corner, key):
        found = [values for job, values in results if job.figure == figure and job.corner == corner]
        if len(found) != 1 or key not in found[0]:
            raise SizeError(f"{name}: no {key} from the {figure} run at {corner}")
        return found[0][key]

    thresholds = [values.get("offset_mv") for job, values in results if job.figure == "threshold"]
    if not thresholds or any(value is None for value in thresholds):
        raise SizeError(f"{name}: a trip point with the taps held is missing")
    sigma = {}
    for tap in SAMPLE_TAPS:
        values = [found.get("offset_mv") for job, found in results if job.figure == "sample" and dict(job.params)["tap"] == tap]
        if len(values) < 2 or any(value is None for value in values):
            raise SizeError(f"{name}: a mismatch sample at tap {tap} gave no trip point")
        sigma[tap] = statistics.stdev(values)
    return Verified(
        name,
        {corner: slowest(results, "decision", corner) for corner in sizing.CORNERS},
        {corner: slowest(results, "loop_step", corner) for corner in sizing.CORNERS},
        max(abs(value) for value in thresholds), sigma,
        {corner: only("noise", corner, "noise_mv") for corner in sizing.CORNERS},
        {corner: only("power", corner, "supply_ua") for corner in sizing.CURRENT_CORNERS},
        {corner: only("settling", corner, "residual_mv") for corner in sizing.CORNERS},
        area_um2)


def verify(candidates, work, workers, samples=SAMPLES):
    """candidates: (name, variables); each through the rows' benches in ngspice."""
    planned = []
    for name, variables in candidates:
        folder = Path(work) / "verify" / name
        cell = write_cell(device_sizes(variables), folder)
        for job in verification_jobs(samples):
            planned.append(((name, job), job, str(cell), folder))
    results = _run_all(planned, workers)
    found = []
    for name, variables in candidates:
        runs = [(job, results[(name, job)]) for job in verification_jobs(samples)]
        found.append(verified(name, runs, sizing.cell_area(device_sizes(variables))))
    return found


def distance(first, second):
    """Distance of two sizings over the search variables, each range counted as one."""
    total = 0.0
    for name, (low, high, _) in RANGES.items():
        total += ((first[name] - second[name]) / (high - low)) ** 2
    for name, choices in CHOICES.items():
        total += (choices.index(first[name]) - choices.index(second[name])) ** 2 / (len(choices) - 1) ** 2
    return math.sqrt(total / (len(RANGES) + len(CHOICES)))


def pick(records, count=VERIFIED, spread=SPREAD):
    """The feasible trials of least area, each at least `spread` from those picked before it; where too few are
    feasible, the trials nearest to feasible follow."""
    feasible = sorted((item for item in records if item["feasible"]), key=lambda item: (item["area_um2"], item["number"]))
    judged = [item for item in records if item["constraints"] and not item["feasible"]]
    nearest = sorted(judged, key=lambda item: (max(item["constraints"].values()), item["number"]))
    chosen = []
    for item in feasible + nearest:
        if all(distance(item["variables"], other["variables"]) >= spread for other in chosen):
            chosen.append(item)
        if len(chosen) == count:
            break
    return chosen


def calibration_text(calibration, summary):
    lines = [f"# generated by `{COMMAND}` from {CALIBRATION_RUNS.as_posix()}; rerun the command instead of editing",
             "[factors]"]
    for name, value in calibration.as_dict().items():
        if isinstance(value, dict):
            continue
        lines.append(f"{name} = {value:.6g}")
    for name in ("network_area", "current", "overlap", "noise"):
        lines.append(f"\n[factors.{name}]")
        lines += [f"{corner} = {value:.6g}" for corner, value in getattr(calibration, name)]
    for (figure, fitted), (count, rms, worst, lost) in summary.items():
        lines += ["", "[[fit]]", f'figure = "{figure}"', f"fitted = {str(fitted).lower()}", f"count = {count}",
                  f"rms = {rms:.4f}", f"worst = {worst:.4f}", f"lost_by_model_only = {lost[0]}",
                  f"lost_in_ngspice_only = {lost[1]}", f"lost_by_both = {lost[2]}"]
    return "\n".join(lines) + "\n"


def read_calibration(path=CALIBRATION_FILE):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SizeError(f"{path}: no calibration; run `{COMMAND} --calibrate`")
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: not TOML ({error})")
    factors = data.get("factors")
    if not isinstance(factors, dict):
        raise SizeError(f"{path}: no [factors] table")
    known = sizing.Calibration().as_dict()
    unknown = sorted(set(factors) - set(known))
    missing = sorted(set(known) - set(factors))
    if unknown or missing:
        raise SizeError(f"{path}: factors missing {missing} or unknown {unknown}")
    values = {}
    for name, value in factors.items():
        if isinstance(known[name], dict):
            if not isinstance(value, dict) or not all(isinstance(v, (int, float)) for v in value.values()):
                raise SizeError(f"{path}: factors.{name} is not a table of numbers")
            values[name] = tuple((corner, float(number)) for corner, number in value.items())
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SizeError(f"{path}: factors.{name} = {value!r} is not a number")
        else:
            values[name] = float(value)
    return sizing.Calibration(**values)


def child_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


TRIAL_COLUMNS = ("number", "state", "area_um2", "own_tt_ua", "own_ff_hot_ua", "first_line_ff_hot_ma", "offset_mv",
                 "decision_ss_cold_ns", "decision_ss_hot_ns", "noise_mv", "network_kohm", "ladder_ua", "worst")


def trials_text(records):
    lines = [f"# generated by `{COMMAND}`: every trial of the search, judged on the equation model; do not edit",
             ",".join(TRIAL_COLUMNS)]
    for item in records:
        figures = item["figures"] or {}
        state = "refused" if item["refused"] else "feasible" if item["feasible"] else "infeasible"
        worst = max(item["constraints"], key=item["constraints"].get) if item["constraints"] else ""
        values = [str(item["number"]), state]
        for name in TRIAL_COLUMNS[2:-2]:
            values.append(f"{figures[name]:.4g}" if name in figures else "")
        values += [f"{item['variables'].get('ladder_ua', float('nan')):g}", worst]
        lines.append(",".join(values))
    return "\n".join(lines) + "\n"


def choose(candidates, checks):
    """The verified sizing to write: one that meets every row, the current share first, then least area."""
    meeting = [(name, check) for name, check in zip(candidates, checks) if not check["misses"]]
    if not meeting:
        return None
    return min(meeting, key=lambda item: (not item[1]["share"], item[1]["area_um2"]))[0]


def share(verified_figures, ladder_current_a):
    """The comparator's own current and the first line at ff_hot against their bounds; the ladder's current from
    vrefp comes from the model, checked by the ladder's dc run."""
    own = verified_figures.supply_ua["ff_hot"] * 1e-6
    first = sizing.COMPARATORS * own + ladder_current_a
    return own <= OWN_CURRENT_A and first <= FIRST_LINE_A, first


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="comparator_averaging and its ladder for least area "
                                     "by optuna over the equation model, verified in ngspice")
    parser.add_argument("--trials", type=int, default=TRIALS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--storage", help="optuna RDB storage URL; default: SQLite under --work")
    parser.add_argument("--study-name", default="nunquant-size")
    parser.add_argument("--verify", type=int, default=VERIFIED, help="trials to run in ngspice, at least 5 to "
                        "write a sizing; 0 searches the model only and writes nothing")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--calibrate", action="store_true", help="run the calibration sizings in ngspice again")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--work", default=str(WORK))
    parser.add_argument("--own-current-ua", type=float, default=1e6 * OWN_CURRENT_A,
                        help="the search's bound on a comparator's own current at ff_hot; the share is 120 uA")
    parser.add_argument("--first-line-ma", type=float, default=1e3 * FIRST_LINE_A,
                        help="the search's bound on the first line at ff_hot; the share is 2.0 mA")
    args = parser.parse_args(argv)
    if args.trials < 1 or args.jobs < 1 or args.samples < 2 or args.verify < 0:
        parser.error("trials and jobs at least 1, samples at least 2, verify at least 0")
    if not (0 < args.own_current_ua < 1e3 and 0 < args.first_line_ma < 10):
        parser.error("the current bounds must be positive (uA and mA)")
    if 0 < args.verify < VERIFIED:
        parser.error(f"a sizing is written only after at least {VERIFIED} verified trials")
    work = Path(args.work)
    storage = args.storage or f"sqlite:///{(work / 'study.db').as_posix()}"
    started = time.time()
    children = child_seconds()
    try:
        judged_devices = devices.load()
        present = draw.load_sizing(SIZING, "comparator_averaging")
        json.loads(SIZING.read_text())
        outputs = {}
        sets = calibration_sets()
        calibration_started = child_seconds()
        if args.calibrate:
            work.mkdir(parents=True, exist_ok=True)
            print(f"{COMMAND}: {len(sets)} calibration sizings in ngspice", flush=True)
            rows = calibrate(work, args.jobs, sets)
            write_runs(rows, work / "calibration.csv")
            outputs[CALIBRATION_RUNS] = (work / "calibration.csv").read_text()
            rows = read_runs(work / "calibration.csv")
        else:
            rows = read_runs()
        calibration_seconds = child_seconds() - calibration_started
        calibration, refused = fit(sets, rows, judged_devices)
        comparisons = compare(sets, rows, judged_devices, calibration)
        summary = fit_summary(comparisons)
        outputs[CALIBRATION_FILE] = calibration_text(calibration, summary)

        problem = Problem(judged_devices, calibration, args.own_current_ua * 1e-6, args.first_line_ma * 1e-3)
        search_started = own_seconds()
        work.mkdir(parents=True, exist_ok=True)
        records = search(problem, args.trials, args.seed, storage, args.study_name, fresh=args.storage is None)
        search_seconds = own_seconds() - search_started
        outputs[TRIALS_FILE] = trials_text(records)
        chosen_records = pick(records, max(args.verify, VERIFIED))
        hand_figures = problem.evaluate(dict(hand_sizings()[0][1], ladder_ua=HAND_LADDER_UA))

        verified_rows, written = [], None
        verify_started = child_seconds()
        if args.verify:
            names = [f"trial{item['number']}" for item in chosen_records]
            print(f"{COMMAND}: verifying {', '.join(names)} in ngspice", flush=True)
            found = verify([(name, item["variables"]) for name, item in zip(names, chosen_records)], work, args.jobs,
                           args.samples)
            for name, item, check in zip(names, chosen_records, found):
                meets, first = share(check, item["figures"]["ladder_ff_hot_ua"] * 1e-6)
                verified_rows.append({"name": name, "record": item, "verified": check, "misses": check.misses(),
                                      "share": meets, "first_line_ma": 1e3 * first, "area_um2": item["area_um2"]})
            written = choose([row["name"] for row in verified_rows], verified_rows)
        verify_seconds = child_seconds() - verify_started
    except (SizeError, sizing.SizingModelError, ladder.LadderError, devices.DevicesError, draw.SizingError,
            spice.SimulationError, json.JSONDecodeError, OSError) as error:
        print(f"{COMMAND}: {error}; nothing written", file=sys.stderr)
        return 2
    return finish(args, outputs, records, verified_rows, written, problem, calibration, summary, comparisons,
                  refused, hand_figures, {"calibration": calibration_seconds, "search": search_seconds,
                                          "verification": verify_seconds, "wall": time.time() - started,
                                          "children": child_seconds() - children})


def svg_plot(records, verified_rows, written):
    """Area against the first line's current at ff_hot for every judged trial, verified trials ringed."""
    width, height, left, bottom, top, right = 640, 420, 70, 50, 20, 20
    judged = [item for item in records if item["figures"]]
    if not judged:
        raise SizeError("no judged trials to plot")
    xs = [item["figures"]["first_line_ff_hot_ma"] for item in judged] + [1e3 * FIRST_LINE_A]
    ys = [item["figures"]["area_um2"] for item in judged] + [FIRST_LINE_UM2]
    x_low, x_high = 0.0, math.ceil(max(xs) * 2) / 2
    y_low, y_high = 0.0, math.ceil(max(ys) / 2500) * 2500

    def at(x, y):
        return (left + (x - x_low) / (x_high - x_low) * (width - left - right),
                height - bottom - (y - y_low) / (y_high - y_low) * (height - top - bottom))

    lines = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{height}" font-family="sans-serif" '
             f'font-size="11">',
             f"<!-- generated by `{COMMAND}`: trials of the search on the equation model; rerun the command instead "
             f"of editing -->",
             f'<rect x="0" y="0" width="{width}" height="{height}" fill="white"/>']
    x0, y0 = at(x_low, y_low)
    x1, y1 = at(x_high, y_high)
    lines.append(f'<rect x="{x0:.1f}" y="{y1:.1f}" width="{x1 - x0:.1f}" height="{y0 - y1:.1f}" fill="none" '
                 f'stroke="black"/>')
    steps = int(round((x_high - x_low) / 0.5))
    for index in range(steps + 1):
        value = x_low + 0.5 * index
        x, _ = at(value, y_low)
        lines.append(f'<text x="{x:.1f}" y="{y0 + 16:.1f}" text-anchor="middle">{value:.1f}</text>')
    for index in range(int(y_high / 2500) + 1):
        value = 2500 * index
        _, y = at(x_low, value)
        lines.append(f'<text x="{x0 - 6:.1f}" y="{y + 4:.1f}" text-anchor="end">{value}</text>')
    lines.append(f'<text x="{(x0 + x1) / 2:.1f}" y="{height - 12}" text-anchor="middle">fifteen comparators, '
                 f'ladder and networks at ff_hot (mA)</text>')
    lines.append(f'<text x="16" y="{(y0 + y1) / 2:.1f}" text-anchor="middle" transform="rotate(-90 16 '
                 f'{(y0 + y1) / 2:.1f})">area (um2)</text>')
    bound_x, _ = at(1e3 * FIRST_LINE_A, y_low)
    _, bound_y = at(x_low, FIRST_LINE_UM2)
    lines.append(f'<line x1="{bound_x:.1f}" y1="{y0:.1f}" x2="{bound_x:.1f}" y2="{y1:.1f}" stroke="grey" '
                 f'stroke-dasharray="4 3"/>')
    lines.append(f'<line x1="{x0:.1f}" y1="{bound_y:.1f}" x2="{x1:.1f}" y2="{bound_y:.1f}" stroke="grey" '
                 f'stroke-dasharray="4 3"/>')
    for item in judged:
        x, y = at(item["figures"]["first_line_ff_hot_ma"], item["figures"]["area_um2"])
        colour = "#1f6fb4" if item["feasible"] else "#b0b0b0"
        lines.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="2.5" fill="{colour}"/>')
    for row in verified_rows:
        figures = row["record"]["figures"]
        x, y = at(figures["first_line_ff_hot_ma"], figures["area_um2"])
        stroke = "#c0392b" if row["name"] == written else "black"
        lines.append(f'<circle cx="{x:.1f}" cy="{y:.1f}" r="6" fill="none" stroke="{stroke}" stroke-width="1.5"/>')
        lines.append(f'<text x="{x + 8:.1f}" y="{y - 6:.1f}">{row["name"]}</text>')
    legend = [("#1f6fb4", "meets every constraint of the model"), ("#b0b0b0", "misses one or more"),
              (None, "ringed: run in ngspice (red: written to the sizing file)"),
              (None, "dashed: 2.0 mA and 7500 um2 of the first line")]
    for index, (colour, text) in enumerate(legend):
        y = top + 14 + 14 * index
        if colour:
            lines.append(f'<circle cx="{x0 + 12:.1f}" cy="{y - 4}" r="3" fill="{colour}"/>')
        lines.append(f'<text x="{x0 + 20:.1f}" y="{y}">{text}</text>')
    lines.append("</svg>")
    return "\n".join(lines) + "\n"


VERIFIED_COLUMNS = ("trial", "figure", "corner", "predicted", "measured", "unit")


def predicted_measured(row):
    """(figure, corner, predicted, measured, unit) lines of one verified trial."""
    figures, check = row["record"]["figures"], row["verified"]
    lines = []
    for corner in sizing.DECISION_CORNERS:
        lines.append(("decision after full scale, slowest", corner, figures[f"decision_{corner}_ns"],
                      check.decision_ns[corner], "ns"))
        lines.append(("decision after the loop step, slowest", corner, figures[f"loop_step_{corner}_ns"],
                      check.loop_step_ns[corner], "ns"))
    lines.append(("offset sigma, largest tap", "tt", figures["offset_mv"], max(check.sigma_mv.values()), "mV"))
    lines.append(("supply current", "tt", figures["own_tt_ua"], check.supply_ua["tt"], "uA"))
    lines.append(("supply current", "ff_hot", figures["own_ff_hot_ua"], check.supply_ua["ff_hot"], "uA"))
    lines.append(("noise, largest corner", "all", figures["noise_mv"], max(check.noise_mv.values()), "mV"))
    lines.append(("network residual at the edge, largest corner", "all", figures["settling_mv"],
                  max(check.residual_mv.values()), "mV"))
    lines.append(("cell area from footprints", "", figures["cell_area_um2"], check.area_um2, "um2"))
    return lines


def miss(predicted, measured, bound=0.2):
    if measured is None or predicted is None or not math.isfinite(predicted):
        return True
    return abs(predicted / measured - 1) > bound


def verified_text(verified_rows):
    lines = [f"# generated by `{COMMAND}`: the verified trials, model against ngspice; do not edit",
             ",".join(VERIFIED_COLUMNS)]
    for row in verified_rows:
        for figure, corner, predicted, measured, unit in predicted_measured(row):
            lines.append(",".join([row["name"], f'"{figure}"', corner, f"{predicted:.4g}",
                                   "lost" if measured is None else f"{measured:.4g}", unit]))
    return "\n".join(lines) + "\n"


def sizing_text(variables, ladder_entry, name):
    data = json.loads(SIZING.read_text())
    entry = {"method": f"`{COMMAND}`, {name} of the search, verified in ngspice (sizing document)",
             "devices": device_sizes(variables)}
    data["comparator_averaging"] = entry
    data["ladder"] = ladder_entry
    return draw.sizing_text(data)


def finish(args, outputs, records, verified_rows, written, problem, calibration, summary, comparisons, refused,
           hand_figures, seconds):
    """Write every output once all are rendered; the sizing file only for a verified sizing that meets the rows."""
    from nunquant import report

    ladder_rows, ladder_entry, chosen = [], None, None
    try:
        if args.verify:
            # the ladder goes with the written sizing, or with the kept one at the largest current its networks
            # allow, which gives the least ladder area
            if written:
                chosen = next(row for row in verified_rows if row["name"] == written)
                variables = chosen["record"]["variables"]
            else:
                variables = dict(variables_of(draw.load_sizing(SIZING, "comparator_averaging"), HAND_LADDER_UA))
            network = device_sizes(variables)["vipa"]
            resistance = problem.judge.resistor(network, "tt")
            current = variables["ladder_ua"] * 1e-6
            segments = ladder.fitted_segments(resistance, current, problem.devices.rppd)
            ladder_entry = ladder.sizing_entry(resistance, current, problem.devices.rppd, segments[0]["w"])
            cell = write_cell(device_sizes(variables), Path(args.work) / "chosen")
            hand = ladder.hand_runs(segments, network, problem.devices.rppd)
            measured = ladder.dc_runs(segments, cell, Path(args.work) / "chosen" / "ladder", workers=args.jobs)
            for key, run in measured.items():
                ladder_rows.append({"corner": key[0], "vcm": key[1],
                                    "hand_mv": 1e3 * float(max(abs(hand[key].thresholds))),
                                    "dc_mv": 1e3 * float(max(abs(run.thresholds))),
                                    "difference_mv": 1e3 * float(max(abs(run.thresholds - hand[key].thresholds)))})
            if written:
                outputs[SIZING] = sizing_text(variables, ladder_entry, written)
            else:
                data = json.loads(SIZING.read_text())
                data["ladder"] = ladder_entry
                outputs[SIZING] = draw.sizing_text(data)
        if verified_rows:
            outputs[VERIFIED_FILE] = verified_text(verified_rows)
            outputs[PLOT] = svg_plot(records, verified_rows, written)
            context = document_context(args, records, verified_rows, written, chosen, calibration, summary,
                                       comparisons, refused, hand_figures, ladder_rows, ladder_entry, seconds)
            outputs[DOCUMENT] = report.render("sizing.md.j2", FILTERS, **context)
    except (SizeError, ladder.LadderError, sizing.SizingModelError, spice.SimulationError, OSError) as error:
        print(f"{COMMAND}: {error}; nothing written", file=sys.stderr)
        return 2
    if args.verify:
        report.write(outputs)
    else:
        chosen_best = best(records)
        print(f"{COMMAND}: model only, nothing written; " + (f"best trial {chosen_best['number']} of "
              f"{chosen_best['area_um2']:.0f} um2" if chosen_best else "no trial meets every constraint"))
    for row in verified_rows:
        state = "meets the rows" if not row["misses"] else "misses " + "; ".join(row["misses"])
        print(f"{row['name']}: {state}; {row['verified'].supply_ua['ff_hot']:.0f} uA at ff_hot, first line "
              f"{row['first_line_ma']:.2f} mA")
    print(f"{COMMAND}: " + (f"{written} written to {SIZING}" if written else "no verified sizing meets the rows; "
                            f"{SIZING} keeps comparator_averaging and takes the ladder for its networks"))
    print(f"{COMMAND}: {seconds['search'] / 60:.1f} one-core minutes of search, "
          f"{seconds['verification'] / 60:.1f} of verification, {seconds['wall']:.0f} s in all")
    return 0


CONSTRAINT_TEXT = {
    "offset": lambda: f"offset sigma at taps 1 and 8, tt and ss_cold, at most {MARGIN['offset']:g} x "
                      f"{1e3 * OFFSET_LIMIT_V:g} mV",
    "decision": lambda: f"decision after the full-scale and the loop's step at ss_cold and ss_hot, at most "
                        f"{MARGIN['decision']:g} x {1e9 * DECISION_LIMIT_S:g} ns",
    "own_current": lambda own_a=OWN_CURRENT_A: f"a comparator's own current at ff_hot, at most {1e6 * own_a:g} uA",
    "first_line_current": lambda first_a=FIRST_LINE_A: f"fifteen comparators and the ladder's current from vrefp at "
                                                       f"ff_hot, at most {1e3 * first_a:g} mA",
    "first_line_area": lambda: f"fifteen cells and the ladder, at most {FIRST_LINE_UM2:g} um2",
    "noise": lambda: f"input-referred noise at every corner, at most {MARGIN['noise']:g} x {1e3 * NOISE_LIMIT_V:g} mV",
    "threshold": lambda: f"threshold error of the pre-distorted ladder at every corner and vcm, at most "
                         f"{MARGIN['threshold']:g} x {1e3 * THRESHOLD_LIMIT_V:g} mV",
    "settling": lambda: f"at least {SIGNAL_LEFT:g} of the half overdrive left after the full-scale step's mean "
                        f"residual while the first stage drives the latch",
    "input_load": lambda: f"loop-filter load at full scale, vcm 0.63 V, least network resistance, at most "
                          f"{1e6 * INPUT_LOAD_A:g} uA per side",
    "precharge": lambda: f"fa and fb recharged by pa and pb within {1e9 * PRECHARGE_LIMIT_S:g} ns",
    "held": lambda: f"pa and pb at half clock carry at least {HELD:g} of the pair's current, as the noise row "
                    f"reads the first stage",
}

VARIABLE_TEXT = {
    "pair_w": "m1, m2 width, fingers of about 4 um", "pair_l": "m1, m2 length", "tail1_w": "t1 width",
    "precharge_w": "pa, pb width", "tail2_w": "t2 width; cp = max(2 um, t2 / 2), ck = cp / 2",
    "driver_w": "da, db width", "driver_l": "da, db length", "latch_p_w": "lp1, lp2 width",
    "latch_n_w": "ln1, ln2 width", "latch_l": "lp and ln length", "inverter_w": "sn, rn width; sp, rp 1.6 times",
    "nand_w": "every device of the SR latch", "kill_w": "kq, kqb width",
    "network_l": "length of each of the four 1 um segments of a network resistor",
    "ladder_ua": "ladder current in its middle segments (uA)",
}


def constraint_text(name, args):
    if name == "own_current":
        return name, CONSTRAINT_TEXT[name](args.own_current_ua * 1e-6)
    if name == "first_line_current":
        return name, CONSTRAINT_TEXT[name](args.first_line_ma * 1e-3)
    return name, CONSTRAINT_TEXT[name]()


def problem_bounds(args):
    return {"own_a": args.own_current_ua * 1e-6, "first_a": args.first_line_ma * 1e-3}


def least_without(records, constraint, figure):
    """The judged trial that meets every constraint but one and has the least of that constraint's figure."""
    found = [item for item in records if item["constraints"]
             and all(value <= 0 for name, value in item["constraints"].items() if name not in constraint)]
    if not found:
        return None
    return min(found, key=lambda item: (item["figures"][figure], item["number"]))


def document_context(args, records, verified_rows, written, chosen, calibration, summary, comparisons, refused,
                     hand_figures, ladder_rows, ladder_entry, seconds):
    judged = [item for item in records if item["figures"]]
    feasible = [item for item in records if item["feasible"]]
    nearest = sorted(judged, key=lambda item: max(item["constraints"].values()))[:1]
    verified = []
    for row in verified_rows:
        lines = [{"figure": figure, "corner": corner, "predicted": predicted, "measured": measured, "unit": unit,
                  "miss": miss(predicted, measured)}
                 for figure, corner, predicted, measured, unit in predicted_measured(row)]
        variables = row["record"]["variables"]
        verified.append({"name": row["name"], "variables": variables, "lines": lines, "row": row,
                         "sizes": device_sizes(variables),
                         "network_kohm": row["record"]["figures"]["network_kohm"]})
    fits = [{"figure": figure, "fitted": fitted, "count": count, "rms": rms, "worst": worst, "lost": lost}
            for (figure, fitted), (count, rms, worst, lost) in summary.items()]
    held_out = [item for item in comparisons if not item.fitted]
    return {
        "command": COMMAND, "args": args, "records": records, "judged": len(judged), "feasible": len(feasible),
        "refused": sum(1 for item in records if item["refused"]), "best": best(records),
        "nearest": nearest[0] if nearest else None,
        "least_offset": least_without(records, ("offset",), "offset_mv"),
        "least_current": least_without(records, ("own_current", "first_line_current"), "own_ff_hot_ua"),
        "offset_bound_mv": 1e3 * MARGIN["offset"] * OFFSET_LIMIT_V,
        "search_own_a": args.own_current_ua * 1e-6, "search_first_a": args.first_line_ma * 1e-3,
        "bounds_raised": not (math.isclose(args.own_current_ua * 1e-6, OWN_CURRENT_A)
                              and math.isclose(args.first_line_ma * 1e-3, FIRST_LINE_A)), "verified": verified, "written": written, "chosen": chosen,
        "calibration": calibration, "fits": fits, "held_out": held_out, "calibration_refused": refused,
        "hand": summary_of(hand_figures), "hand_margins": margins(hand_figures, **problem_bounds(args)), "hand_ladder_ua": HAND_LADDER_UA, "ladder_rows": ladder_rows,
        "ladder_entry": ladder_entry, "seconds": seconds, "constraints": [constraint_text(name, args) for name in CONSTRAINTS],
        "variables": [(name, RANGES.get(name) or CHOICES[name], VARIABLE_TEXT[name])
                      for name in list(RANGES) + list(CHOICES)],
        "sizings": CALIBRATION_SIZINGS, "calibration_seed": CALIBRATION_SEED, "near_weight": NEAR_WEIGHT,
        "calibration_count": len(calibration_sets()), "extra_count": len(calibration_sets()) - 2 - CALIBRATION_SIZINGS, "verify_count": len(verified_rows),
        "samples": args.samples, "spread": SPREAD, "first_line_a": FIRST_LINE_A, "own_a": OWN_CURRENT_A,
    }


def _number(value, digits=2):
    if value is None:
        return "lost"
    if isinstance(value, float) and not math.isfinite(value):
        return "none"
    return f"{value:.{digits}f}"


FILTERS = {
    "n0": lambda value: _number(value, 0),
    "n1": lambda value: _number(value, 1),
    "n2": lambda value: _number(value, 2),
    "n3": lambda value: _number(value, 3),
    "pct": lambda value: f"{100 * value:+.0f} %",
    "minutes": lambda value: f"{value / 60:.1f}",
    "g": lambda value: f"{value:g}",
}


if __name__ == "__main__":
    sys.exit(main())
