"""Offset budget: the trip-point shift that each device's threshold mismatch causes."""

import argparse
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from nunquant import draw, netlist, spice, topology

MISMATCH_LIB = "sg13g2_moslv_mismatch.lib"
OFFSET_BENCH = Path("benches/comparator_offset.sp")
# each device is shifted by this many sigma, so the 0.5 mV bench step is this many times finer
SHIFT_SIGMAS = 4


class BudgetError(RuntimeError):
    pass


def coefficients(path=None, names=("delvto", "factuo", "dw", "dl")):
    """Mismatch coefficients of the kit for each kind, read from its ngspice mismatch library.

    delvto in V um and factuo (relative current factor) in um scale with one over the root of the gate area;
    dw_um and dl_um are drawn once for every instance whatever its size.
    """
    path = Path(path) if path else spice.model_dir() / "models" / MISMATCH_LIB
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BudgetError(f"{path}: no mismatch library")
    scale = {"delvto": 1.0, "factuo": 1.0, "dw": 1e6, "dl": 1e6}
    found = {}
    for kind in ("nmos", "pmos"):
        found[kind] = {}
        for name in names:
            factor = scale[name]
            match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}_mm\s*=\s*([0-9.eE+-]+)\s*$", text, re.MULTILINE)
            if not match:
                raise BudgetError(f"{path}: no {name} mismatch coefficient for sg13g2_lv_{kind}")
            found[kind][name if factor == 1.0 else f"{name}_um"] = factor * float(match.group(1))
    return found


def pelgrom(path=None):
    """Threshold mismatch coefficients of the kit in V um, read from its ngspice mismatch library."""
    return {kind: values["delvto"] for kind, values in coefficients(path, ("delvto",)).items()}


def sigma_vt(device, size, coefficients):
    """Threshold mismatch sigma of one device in volts, as the kit's model draws it."""
    return coefficients[device.kind] / math.sqrt(size["w"] * size["l"])


def shift_threshold(text, device, volts):
    """The netlist with every instance of one device (all its fingers) driven through a gate source."""
    pattern = re.compile(rf"^(XM{re.escape(device.name)}\s+\S+\s+){re.escape(device.gate)}(\s)", re.MULTILINE)
    shifted, count = pattern.subn(rf"\1shift_{device.name}\2", text)
    if count != 1:
        raise BudgetError(f"device {device.name} found {count} times in the netlist")
    ends = shifted.rfind(".ends")
    if ends < 0:
        raise BudgetError("the netlist has no .ends")
    # a higher nmos threshold is a lower gate voltage, a pmos one a higher gate voltage
    sign = 1 if device.kind == "nmos" else -1
    source = f"vshift_{device.name} {device.gate} shift_{device.name} {sign * volts:.6g}\n"
    return shifted[:ends] + source + shifted[ends:]


def offset(netlist_path, corner, workdir, tap):
    figures, _ = spice.run_deck(OFFSET_BENCH, [netlist_path], corner, workdir, {"tap": tap})
    if "offset_mv" not in figures:
        raise BudgetError(f"no trip point in {workdir}")
    return figures["offset_mv"]


def budget(sizing, corner_name="tt", tap=8, workers=4, work=None):
    sizes = draw.load_sizing(sizing, "comparator")
    coefficients = pelgrom()
    corner = spice.corners()[corner_name]
    work = Path(work or tempfile.mkdtemp(prefix="offset_budget_"))
    views = draw.render("comparator", sizing, work / "views")
    base = netlist.xschem(views[0], work / "netlist", "comparator.spice").read_text()

    def run(device):
        sigma = sigma_vt(device, sizes[device.name], coefficients)
        shifted = work / "netlist" / f"{device.name}.spice"
        shifted.write_text(shift_threshold(base, device, SHIFT_SIGMAS * sigma))
        moved = offset(shifted, corner, work / "runs" / device.name, tap)
        return device, sigma, moved

    reference = offset(work / "netlist" / "comparator.spice", corner, work / "runs" / "reference", tap)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, topology.COMPARATOR))
    rows = []
    for device, sigma, moved in results:
        per_sigma = (moved - reference) / SHIFT_SIGMAS
        rows.append({"device": device.name, "sigma_mv": 1e3 * sigma, "gain": per_sigma / (1e3 * sigma),
                     "share_mv": per_sigma})
    total = math.sqrt(sum(row["share_mv"] ** 2 for row in rows))
    return rows, total, reference


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nunquant offset-budget",
                                     description="input-referred offset of each comparator device's threshold mismatch")
    parser.add_argument("--sizing", default="design/sizing.json")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--tap", type=int, default=8)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--work", default="build/offset_budget")
    args = parser.parse_args(argv)
    try:
        rows, total, reference = budget(args.sizing, args.corner, args.tap, args.workers, args.work)
    except (BudgetError, draw.SizingError, netlist.NetlistError, spice.SimulationError) as error:
        print(f"nunquant offset-budget: {error}", file=sys.stderr)
        return 2
    print(f"{'device':8} {'sigma_vt':>9} {'to input':>9} {'share':>8}")
    for row in sorted(rows, key=lambda row: -abs(row["share_mv"])):
        print(f"{row['device']:8} {row['sigma_mv']:7.2f}mV {row['gain']:9.2f} {row['share_mv']:6.2f}mV")
    print(f"offset without mismatch {reference:.2f} mV at {args.corner}, tap {args.tap}")
    print(f"offset_sigma_estimate_mv = {total:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
