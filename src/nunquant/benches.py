"""Decks of a second comparator cell, written from the comparator's own decks."""

import argparse
import re
import sys
from pathlib import Path

COMMAND = "nunquant benches"
INSTANCE = "xdut vdd vss vip vin refp refn ibias clk q qb comparator"
BIAS = re.compile(r"^ibias vdd ibias \S+\n", re.MULTILINE)
BIAS_PARAMETER = re.compile(r"^\.param bias=\S+\n", re.MULTILINE)

# cell, its instance line, and the comparator decks it takes over
CELLS = {
    "comparator_averaging": ("xdut vdd vss vip vin refp refn clk q qb comparator_averaging",
                             ("decision", "loop_step", "offset", "hold", "power", "load")),
}


class BenchError(ValueError):
    pass


def derive(text, source, instance):
    """The deck for another cell: its instance line, and no bias source where the cell takes none."""
    lines = text.split("\n", 1)
    if len(lines) < 2 or not lines[0].startswith("*"):
        raise BenchError(f"{source}: no title line")
    title, body = lines
    if body.count(INSTANCE) != 1:
        raise BenchError(f"{source}: the comparator instance line is not found exactly once")
    body = body.replace(INSTANCE, instance)
    if " ibias " not in f" {instance} ":
        body, count = BIAS.subn("", body)
        if count != 1:
            raise BenchError(f"{source}: the bias source is not found exactly once")
        body = BIAS_PARAMETER.sub("", body)
    return f"{title} (written by {COMMAND} from {source})\n{body}"


def write(cell, folder="benches"):
    instance, decks = CELLS[cell]
    written = []
    for deck in decks:
        source = Path(folder) / f"comparator_{deck}.sp"
        try:
            text = source.read_text()
        except FileNotFoundError:
            raise BenchError(f"{source}: no deck")
        target = Path(folder) / f"{cell}_{deck}.sp"
        written.append((target, derive(text, source.as_posix(), instance)))
    for target, text in written:
        target.write_text(text)
    return [target for target, _ in written]


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="write the decks of the other comparator cells")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--folder", default="benches")
    args = parser.parse_args(argv)
    for cell in args.cells:
        if cell not in CELLS:
            parser.error(f"unknown cell {cell}; cells: {', '.join(sorted(CELLS))}")
        try:
            written = write(cell, args.folder)
        except BenchError as error:
            print(f"{COMMAND}: {error}", file=sys.stderr)
            return 2
        print("wrote " + " ".join(str(path) for path in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
