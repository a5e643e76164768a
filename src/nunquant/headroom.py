"""Headroom of the comparator's static current sources: Vds above Vdsat at every corner, tap and common mode."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from nunquant import spice

OP_BENCH = Path("benches/comparator_op.sp")
MARGIN_MV = 100.0
TAPS = (1, 8, 15)
VCMS = (0.57, 0.6, 0.63)
# figures of each source as the bench prints them: vds, vdsat
SOURCES = {
    "mta": ("tail_a_vds", "tail_a_vdsat"),
    "mtb": ("tail_b_vds", "tail_b_vdsat"),
}


class HeadroomError(RuntimeError):
    pass


def checked(figures, where):
    """The figures that the sources need, in volts; a missing or non-finite one is an error."""
    found = {}
    for device, names in sorted(SOURCES.items()):
        for name in names:
            if name not in figures:
                raise HeadroomError(f"{where}: no figure {name} for {device}")
            value = figures[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise HeadroomError(f"{where}: figure {name} for {device} is not a finite number ({value!r})")
            found[name] = float(value)
    return found


def read_figures(log, where):
    """The needed figures of one run's simulator output."""
    try:
        figures = spice.parse_figures(log)
    except spice.SimulationError as error:
        raise HeadroomError(f"{where}: {error}")
    return checked(figures, where)


def margins(runs):
    """Rows of Vds, Vdsat and their difference in mV for each run and source, and the row of least margin.

    runs maps (corner, tap, vcm) to the figures of that run.
    """
    rows = []
    for (corner, tap, vcm), figures in sorted(runs.items()):
        found = checked(figures, f"{corner}, tap {tap}, vcm {vcm:g} V")
        for device, (vds_name, vdsat_name) in sorted(SOURCES.items()):
            vds, vdsat = 1e3 * found[vds_name], 1e3 * found[vdsat_name]
            # the figures carry six digits; rounding drops binary noise so that exactly the limit passes
            rows.append({"corner": corner, "tap": tap, "vcm": vcm, "device": device, "vds_mv": vds,
                         "vdsat_mv": vdsat, "margin_mv": round(vds - vdsat, 6)})
    if not rows:
        raise HeadroomError("no runs to check")
    least = min(rows, key=lambda row: (row["margin_mv"], row["corner"], row["tap"], row["vcm"], row["device"]))
    return rows, least


def passes(row):
    return row["margin_mv"] >= MARGIN_MV


def run(netlist_path, corner, workdir, tap, vcm):
    _, log = spice.run_deck(OP_BENCH, [netlist_path], corner, workdir, {"tap": tap, "vcm": vcm})
    return read_figures(log, workdir)


def simulate(netlist_path, corners, work, workers=4):
    jobs = list(product(corners, TAPS, VCMS))

    def one(job):
        corner, tap, vcm = job
        return run(netlist_path, corner, Path(work) / corner.name / f"tap{tap}_vcm{vcm:g}", tap, vcm)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    return {(corner.name, tap, vcm): figures for (corner, tap, vcm), figures in zip(jobs, results)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nunquant headroom",
                                     description="Vds above Vdsat of the comparator's static current sources")
    parser.add_argument("--netlist", default="build/netlist/comparator.spice")
    parser.add_argument("--corner", action="append", default=None, help="corner of the specification (default all)")
    parser.add_argument("--work", default="build/headroom")
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    try:
        corners = spice.select(args.corner)
        if args.workers < 1:
            raise HeadroomError("--workers must be at least 1")
        runs = simulate(args.netlist, list(corners.values()), args.work, args.workers)
        rows, least = margins(runs)
    except (HeadroomError, spice.SimulationError) as error:
        print(f"nunquant headroom: {error}", file=sys.stderr)
        return 2
    print(f"{'corner':8} {'tap':>3} {'vcm':>5} {'device':6} {'vds':>9} {'vdsat':>9} {'margin':>9}")
    for row in rows:
        mark = "" if passes(row) else "  below limit"
        print(f"{row['corner']:8} {row['tap']:3} {row['vcm']:5.2f} {row['device']:6} {row['vds_mv']:7.1f}mV "
              f"{row['vdsat_mv']:7.1f}mV {row['margin_mv']:7.1f}mV{mark}")
    print(f"least margin {least['margin_mv']:.1f} mV: {least['device']} at {least['corner']}, "
          f"tap {least['tap']}, vcm {least['vcm']:g} V")
    failed = [row for row in rows if not passes(row)]
    if failed:
        print(f"FAIL: {len(failed)} of {len(rows)} margins below {MARGIN_MV:g} mV")
        return 1
    print(f"PASS: all {len(rows)} margins at least {MARGIN_MV:g} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
