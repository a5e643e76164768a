"""The quantizer's rppd reference ladder, pre-distorted for the averaging networks that hang on its taps."""

import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from nunquant import devices, draw, passives, spice

COMMAND = "nunquant ladder"
SIZING = Path("design/sizing.json")
COMPARATOR = Path("build/netlist/comparator_averaging.spice")
DECK = Path("benches/ladder_dc.sp")
SEGMENTS = 16
LOW_V = 0.4
HIGH_V = 0.8
VCM_V = 0.6
GRID_UM = 0.005
CORNERS = ("tt", "ss_cold", "ff_hot")
VCMS = (0.57, 0.6, 0.63)
METHOD = "segments pre-distorted for the averaging networks' tap currents at vcm 0.6 V (nunquant.ladder)"


class LadderError(ValueError):
    pass


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise LadderError(f"{name} = {value!r} is not a positive number")
    return float(value)


def tap_names(count=SEGMENTS):
    return [f"tap{index}" for index in range(1, count)]


# hand solution

def segment_currents(network_ohms, ladder_current_a, vcm=VCM_V, low=LOW_V, high=HIGH_V, taps=SEGMENTS):
    """Current in A down each segment, from the one at low up, with every tap at its ideal voltage.

    Tap j passes (tap_j - vcm) / network_ohms into its networks, so the segment below it carries that much
    less than the one above. The ladder current is the mean of the two middle segments', which are equal
    when vcm sits at the middle tap.
    """
    positive(network_ohms, "network resistance (ohm)")
    positive(ladder_current_a, "ladder current (A)")
    if isinstance(taps, bool) or not isinstance(taps, int) or taps < 2 or taps % 2:
        raise LadderError(f"{taps!r} segments: a ladder needs an even count of at least 2")
    if not low < high:
        raise LadderError(f"ladder from {low!r} V to {high!r} V: the low end must lie below the high end")
    step = (high - low) / taps
    drawn = [(low + tap * step - vcm) / network_ohms for tap in range(1, taps)]
    middle = taps // 2
    currents = [0.0] * taps
    currents[middle - 1] = ladder_current_a - drawn[middle - 1] / 2
    currents[middle] = ladder_current_a + drawn[middle - 1] / 2
    for index in range(middle - 2, -1, -1):
        currents[index] = currents[index + 1] - drawn[index]
    for index in range(middle + 1, taps):
        currents[index] = currents[index - 1] + drawn[index - 1]
    for index, current in enumerate(currents, 1):
        if current <= 0:
            raise LadderError(f"segment {index} would carry {current * 1e6:.3g} uA: the networks draw more than "
                              f"a {ladder_current_a * 1e6:g} uA ladder carries at vcm {vcm:g} V")
    return currents


def predistort(network_ohms, ladder_current_a, vcm=VCM_V, low=LOW_V, high=HIGH_V, taps=SEGMENTS):
    """Segment resistances in ohm that hold every tap at its ideal voltage."""
    currents = segment_currents(network_ohms, ladder_current_a, vcm, low, high, taps)
    return [(high - low) / taps / current for current in currents]


def tap_voltages(segment_ohms, network_ohms, vcm, low=LOW_V, high=HIGH_V):
    """Voltages of the taps between the segments, from low up, with each tap's networks as network_ohms to vcm."""
    if len(segment_ohms) < 2:
        raise LadderError(f"{len(segment_ohms)} segments: a ladder needs at least 2")
    segments = [positive(value, f"segment {index}") for index, value in enumerate(segment_ohms, 1)]
    network = positive(network_ohms, "network resistance (ohm)")
    count = len(segments) - 1
    conductance = np.zeros((count, count))
    current = np.full(count, vcm / network)
    for index in range(count):
        below, above = 1 / segments[index], 1 / segments[index + 1]
        conductance[index, index] = below + above + 1 / network
        if index:
            conductance[index, index - 1] = -below
        if index < count - 1:
            conductance[index, index + 1] = -above
    current[0] += low / segments[0]
    current[-1] += high / segments[-1]
    return np.linalg.solve(conductance, current)


def threshold_errors(taps, low=LOW_V, high=HIGH_V):
    """tap_k - tap_(n-k) against its ideal, in V, for k = 1 .. n-1 of a ladder of n segments."""
    taps = list(taps)
    if len(taps) < 1 or len(taps) % 2 == 0:
        raise LadderError(f"{len(taps)} taps: thresholds need the odd count of an even ladder")
    middle = (len(taps) + 1) // 2
    lsb = (high - low) / (len(taps) + 1)
    return np.array([taps[k - 1] - taps[len(taps) - k] - (k - middle) * 2 * lsb for k in range(1, len(taps) + 1)])


# devices

def default_width(rppd_model):
    # the heads keep their own temperature coefficient and no corner spread while the body follows the corners
    # as the networks do, so the widest characterised body leaves them the least part of each segment
    return rppd_model.limits["w_max_um"]


def resistor_ohms(size, rppd_model, section="typ", temp_c=passives.NOMINAL_C):
    """Resistance of one rppd sizing entry, its segments in series and its m units in parallel."""
    try:
        return size["segments"] * rppd_model.resistance(size["w"], size["l"], section, temp_c) / size.get("m", 1)
    except passives.PassiveError as error:
        raise LadderError(str(error))


def segment_sizes(resistances_ohm, rppd_model, width_um=None):
    """One rppd of the width per segment, its length from the model at typ and 27 C on the 0.005 um grid."""
    width = default_width(rppd_model) if width_um is None else positive(width_um, "width (um)")
    limits = rppd_model.limits
    if not limits["w_min_um"] <= width <= limits["w_max_um"]:
        raise LadderError(f"width {width:g} um is outside the characterised {limits['w_min_um']:g} to "
                          f"{limits['w_max_um']:g} um")
    if not resistances_ohm:
        raise LadderError("no segment resistances")
    try:
        sheet = rppd_model.sheet("typ")
        heads = rppd_model.end("typ") / width
        bias = rppd_model.section("typ")["width_bias_um"]
    except passives.PassiveError as error:
        raise LadderError(str(error))
    sizes = []
    for index, ohms in enumerate(resistances_ohm, 1):
        ohms = positive(ohms, f"segment {index} (ohm)")
        length = round(round((ohms - heads) * (width + bias) / sheet / GRID_UM) * GRID_UM, 3)
        if not limits["l_min_um"] <= length <= limits["l_max_um"]:
            raise LadderError(f"segment r{index}: {ohms:.1f} ohm needs l = {length:g} um at w = {width:g} um, "
                              f"outside the characterised {limits['l_min_um']:g} to {limits['l_max_um']:g} um")
        sizes.append({"w": width, "l": length, "segments": 1})
    return sizes


# segment widths, widest first: the heads keep the least part of each segment
WIDTHS = (4.0, 3.0, 2.0, 1.5, 1.0)


def fitted_segments(network_ohms, ladder_current_a, rppd_model, widths=WIDTHS):
    """The pre-distorted segments at the widest width whose lengths the rppd model covers."""
    resistances = predistort(network_ohms, ladder_current_a)
    last = None
    for width in widths:
        try:
            return segment_sizes(resistances, rppd_model, width)
        except LadderError as error:
            last = error
    raise LadderError(f"a ladder of {ladder_current_a * 1e6:g} uA fits no width of {', '.join(map(str, widths))} "
                      f"um: {last}")


def checked_segments(segments, where="ladder"):
    if len(segments) != SEGMENTS:
        raise LadderError(f"{where}: {len(segments)} segments, the ladder has {SEGMENTS}")
    limits = dict(draw.SIZE_LIMITS["rppd"])
    for index, size in enumerate(segments, 1):
        if not isinstance(size, dict):
            raise LadderError(f"{where}: r{index} = {size!r} is not a size")
        for key in ("w", "l"):
            value = size.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= limits[key]:
                raise LadderError(f"{where}: r{index}.{key} = {value!r}, needs a number of at least {limits[key]}")
        if size.get("segments") != 1 or isinstance(size.get("segments"), bool):
            raise LadderError(f"{where}: r{index}.segments = {size.get('segments')!r}, a ladder segment is one rppd")
        parallel = size.get("m", 1)
        if isinstance(parallel, bool) or not isinstance(parallel, int) or parallel < 1:
            raise LadderError(f"{where}: r{index}.m = {parallel!r} is not a whole count of at least 1")
    return list(segments)


def netlist(segments, name="ladder", origin="nunquant.ladder.netlist"):
    """The ladder as a subcircuit, r1 at vrefn, each segment written as xschem writes the kit's rppd."""
    segments = checked_segments(segments)
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise LadderError(f"subcircuit name {name!r} is not a plain word")
    nodes = ["vrefn", *tap_names(), "vrefp"]
    lines = [f"* written by {origin}", f".subckt {name} vrefp vrefn {' '.join(tap_names())} vss"]
    for index, size in enumerate(segments, 1):
        # the kit's symbol takes metres
        lines.append(f"XR{index} {nodes[index - 1]} {nodes[index]} vss rppd w={size['w']:g}e-6 l={size['l']:g}e-6 "
                     f"m={size.get('m', 1)} b=0")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def undistorted(ladder_current_a, rppd_model, width_um=None):
    """Netlist of equal segments for the ladder current, without pre-distortion.

    A segment too short for the characterised lengths is drawn as the fewest rppd in parallel that fit.
    """
    ohms = (HIGH_V - LOW_V) / SEGMENTS / positive(ladder_current_a, "ladder current (A)")
    for parallel in range(1, 17):
        try:
            sizes = segment_sizes([ohms * parallel] * SEGMENTS, rppd_model, width_um)
        except LadderError:
            continue
        sizes = [dict(size, m=parallel) for size in sizes]
        return netlist(sizes, origin=f"nunquant.ladder.undistorted({ladder_current_a:g}): {SEGMENTS} equal segments "
                                     f"of {ohms:.2f} ohm, each {parallel} rppd in parallel, no pre-distortion")
    raise LadderError(f"segments of {ohms:.2f} ohm fit no characterised rppd length, even 16 in parallel")


# the sizing file's entry

def sizing_entry(network_ohms, ladder_current_a, rppd_model, width_um=None):
    """The ladder entry of the sizing file, pre-distorted at vcm 0.6 V for the networks' resistance."""
    sizes = segment_sizes(predistort(network_ohms, ladder_current_a), rppd_model, width_um)
    return {"method": METHOD, "current_ua": round(ladder_current_a * 1e6, 6), "network_ohms": round(network_ohms, 3),
            "devices": {f"r{index}": size for index, size in enumerate(sizes, 1)}}


@dataclass(frozen=True)
class Ladder:
    method: str
    current_ua: float
    network_ohms: float
    segments: tuple


def load(path=SIZING):
    """The ladder entry of a sizing file, its segments in order from vrefn."""
    path = Path(path)
    try:
        data = draw.read_sizing(path)
    except draw.SizingError as error:
        raise LadderError(str(error))
    entry = data.get("ladder")
    if not isinstance(entry, dict):
        raise LadderError(f"{path}: no ladder entry")
    if not isinstance(entry.get("method"), str):
        raise LadderError(f"{path}: ladder.method = {entry.get('method')!r} is not a text")
    current = positive(entry.get("current_ua"), f"{path}: ladder.current_ua")
    network = positive(entry.get("network_ohms"), f"{path}: ladder.network_ohms")
    sizes = entry.get("devices")
    if not isinstance(sizes, dict):
        raise LadderError(f"{path}: ladder.devices = {sizes!r} is not a table of segments")
    names = [f"r{index}" for index in range(1, SEGMENTS + 1)]
    if set(sizes) != set(names):
        raise LadderError(f"{path}: ladder.devices holds {len(sizes)} segments, needs r1 to r{SEGMENTS}: lacks "
                          f"{sorted(set(names) - set(sizes))}, unknown {sorted(set(sizes) - set(names))}")
    segments = checked_segments([sizes[name] for name in names], f"{path}: ladder")
    return Ladder(entry["method"], current, network, tuple(segments))


def write_entry(path, ladder_current_a, rppd_model):
    """Put a pre-distorted ladder for the file's comparator_averaging networks into the sizing file."""
    path = Path(path)
    network = draw.load_sizing(path, "comparator_averaging")["refna"]
    ohms = resistor_ohms(network, rppd_model)
    segments = fitted_segments(ohms, ladder_current_a, rppd_model)
    data = json.loads(path.read_text())
    data["ladder"] = sizing_entry(ohms, ladder_current_a, rppd_model, segments[0]["w"])
    path.write_text(draw.sizing_text(data))


# dc runs

@dataclass(frozen=True)
class Run:
    taps: np.ndarray
    thresholds: np.ndarray


def dc_runs(segments, comparator_netlist, work, corners=CORNERS, vcms=VCMS, workers=None):
    """Tap voltages and threshold errors in V of the ladder with fifteen comparators on it, by corner and vcm."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    ladder = work / "ladder.spice"
    ladder.write_text(netlist(segments))
    try:
        known = spice.select(corners)
    except spice.SimulationError as error:
        raise LadderError(str(error))
    cases = list(product(corners, vcms))

    def one(case):
        corner, vcm = case
        folder = work / f"{corner}_vcm{vcm:g}"
        try:
            figures, _ = spice.run_deck(DECK, [ladder, comparator_netlist], known[corner], folder, {"vcm": vcm})
        except spice.SimulationError as error:
            raise LadderError(f"{corner}, vcm {vcm:g} V: {error}")
        names = [f"tap{k}_v" for k in range(1, SEGMENTS)] + [f"threshold{k}_mv" for k in range(1, SEGMENTS)]
        missing = [name for name in names if name not in figures]
        if missing:
            raise LadderError(f"{folder}: no figure {', '.join(missing)}")
        return Run(np.array([figures[f"tap{k}_v"] for k in range(1, SEGMENTS)]),
                   np.array([figures[f"threshold{k}_mv"] / 1e3 for k in range(1, SEGMENTS)]))

    workers = workers or max(1, (os.cpu_count() or 2) - 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return dict(zip(cases, pool.map(one, cases)))


def hand_runs(segments, network_size, rppd_model, corners=CORNERS, vcms=VCMS):
    """The hand solution at each corner and vcm, every resistance from the model at the corner's section and temperature."""
    known = spice.select(corners)
    found = {}
    for corner, vcm in product(corners, vcms):
        section, temp = known[corner].res, known[corner].temp
        taps = tap_voltages([resistor_ohms(size, rppd_model, section, temp) for size in segments],
                            resistor_ohms(network_size, rppd_model, section, temp), vcm)
        found[(corner, vcm)] = Run(taps, threshold_errors(taps))
    return found


def table(hand, measured):
    lines = ["| corner | vcm (V) | k | tap k by hand (V) | tap k, dc (V) | threshold k error by hand (mV) "
             "| threshold k error, dc (mV) |", "|---|---|---|---|---|---|---|"]
    for (corner, vcm), run in measured.items():
        by_hand = hand[(corner, vcm)]
        for k in range(1, SEGMENTS):
            lines.append(f"| {corner} | {vcm:.2f} | {k} | {by_hand.taps[k - 1]:.5f} | {run.taps[k - 1]:.5f} "
                         f"| {1e3 * by_hand.thresholds[k - 1]:+.3f} | {1e3 * run.thresholds[k - 1]:+.3f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="tap voltages and thresholds of the ladder of the "
                                                               "sizing file, by hand and in ngspice")
    parser.add_argument("--sizing", default=str(SIZING))
    parser.add_argument("--netlist", default=str(COMPARATOR), help="netlist of comparator_averaging")
    parser.add_argument("--work", default="build/ladder")
    parser.add_argument("--jobs", type=int, default=max(1, (os.cpu_count() or 2) - 1))
    parser.add_argument("--write", type=float, metavar="UA",
                        help="first write the sizing file's ladder entry for this current (uA) in the middle "
                             "segments, pre-distorted for the file's network resistors")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if args.jobs < 1:
            raise LadderError("--jobs must be at least 1")
        if args.write is not None:
            write_entry(args.sizing, positive(args.write, "--write (uA)") * 1e-6, devices.load().rppd)
        ladder = load(args.sizing)
        if not Path(args.netlist).is_file():
            raise LadderError(f"{args.netlist}: no netlist of comparator_averaging; run `make netlists` first")
        rppd = devices.load().rppd
        network = draw.load_sizing(args.sizing, "comparator_averaging")["refna"]
        hand = hand_runs(ladder.segments, network, rppd)
        measured = dc_runs(ladder.segments, args.netlist, args.work, workers=args.jobs)
    except (LadderError, draw.SizingError, devices.DevicesError, spice.SimulationError, OSError) as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2
    print(f"ladder of {ladder.current_ua:g} uA, pre-distorted for networks of {ladder.network_ohms:.1f} ohm; "
          f"comparator_averaging's network resistor is {resistor_ohms(network, rppd):.1f} ohm at typ, 27 C\n")
    print(table(hand, measured))
    worst = max(((abs(run.thresholds).max(), case) for case, run in measured.items()), key=lambda item: item[0])
    print(f"largest threshold error in dc {1e3 * worst[0]:.3f} mV at {worst[1][0]}, vcm {worst[1][1]:g} V; "
          f"{len(measured)} runs in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
