"""Run a bench deck on the schematic netlists at the specification's corners."""

import argparse
import sys
from itertools import product
from pathlib import Path

from nunquant import spice


def parse_params(items):
    params = {}
    for item in items:
        name, separator, value = item.partition("=")
        if not separator or not name or not value:
            raise ValueError(f"parameter {item!r} is not NAME=VALUE[,VALUE...]")
        params[name] = value.split(",")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nunquant sim", description="run a deck on the schematic netlists")
    parser.add_argument("deck")
    parser.add_argument("--netlist", action="append", default=None,
                        help="cell netlist (default build/netlist/comparator.spice)")
    parser.add_argument("--corner", action="append", default=None, help="corner of the specification (default all)")
    parser.add_argument("--corners-file", default=str(spice.LIMITS),
                        help="TOML file with [[corner]] entries (default the locked limits)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE[,VALUE...], every combination runs")
    parser.add_argument("--work", default="build/sim")
    args = parser.parse_args(argv)
    try:
        corners = spice.corners(args.corners_file)
        names = args.corner or list(corners)
        unknown = [name for name in names if name not in corners]
        if unknown:
            parser.error(f"unknown corner {', '.join(unknown)}; corners: {', '.join(corners)}")
        params = parse_params(args.param)
        netlists = args.netlist or ["build/netlist/comparator.spice"]
        keys = list(params)
        for name in names:
            for values in product(*(params[key] for key in keys)):
                chosen = dict(zip(keys, values))
                label = "_".join([name] + [f"{key}{value}" for key, value in chosen.items()])
                figures, _ = spice.run_deck(args.deck, netlists, corners[name],
                                            Path(args.work) / Path(args.deck).stem / label, chosen)
                shown = " ".join(f"{key}={value:.6g}" for key, value in figures.items())
                print(f"{Path(args.deck).stem} {name} {' '.join(f'{k}={v}' for k, v in chosen.items())}: {shown}")
    except (spice.SimulationError, ValueError) as error:
        print(f"nunquant sim: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
