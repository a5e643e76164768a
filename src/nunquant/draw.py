"""Schematic and symbol writer: design/sizing.json to xschem views."""

import argparse
import json
import sys
from pathlib import Path

import jinja2

from nunquant import topology

PORT_DIRECTIONS = {
    "vdd": "inout", "vss": "inout", "vip": "in", "vin": "in", "refp": "in",
    "refn": "in", "ibias": "in", "clk": "in", "q": "out", "qb": "out",
}
PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}
# left to right; a cell takes only the columns of its own groups
GROUP_COLUMNS = ("network", "bias", "pair", "stage1", "load", "latch", "stage2", "reset", "logic", "output")
# lower limits, w and l in um; the last one is a whole count
SIZE_LIMITS = {
    "nmos": (("w", 0.15), ("l", 0.13), ("ng", 1)),
    "pmos": (("w", 0.15), ("l", 0.13), ("ng", 1)),
    "rppd": (("w", 0.5), ("l", 0.5), ("segments", 1)),
}

CELLS = {
    "comparator": (topology.COMPARATOR, topology.COMPARATOR_PORTS),
    "comparator_averaging": (topology.COMPARATOR_AVERAGING, topology.COMPARATOR_AVERAGING_PORTS),
}


class SizingError(ValueError):
    pass


def load_sizing(path, cell):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no sizing file")
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})")
    try:
        sizes = data[cell]["devices"]
    except (KeyError, TypeError):
        raise SizingError(f"{path}: no devices for cell {cell}")
    devices, _ = CELLS[cell]
    names = {device.name for device in devices}
    missing = sorted(names - set(sizes))
    extra = sorted(set(sizes) - names)
    if missing or extra:
        raise SizingError(f"{path}: cell {cell} lacks sizes for {missing} and has unknown devices {extra}")
    kinds = {device.name: device.kind for device in devices}
    for name, size in sizes.items():
        limits = SIZE_LIMITS[kinds[name]]
        for key, low in limits:
            value = size.get(key) if isinstance(size, dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < low:
                raise SizingError(f"{path}: {cell}.{name}.{key} = {value!r}, needs a number of at least {low}")
        count = limits[-1][0]
        if int(size[count]) != size[count]:
            raise SizingError(f"{path}: {cell}.{name}.{count} = {size[count]!r} is not a whole number")
        if kinds[name] != "rppd" and size["w"] / size["ng"] < 0.15:
            raise SizingError(f"{path}: {cell}.{name} has fingers narrower than 0.15 um")
    return sizes


def sizing_text(data):
    """The sizing file in its committed layout: one device to a line."""
    lines = ["{"]
    cells = list(data.items())
    for index, (cell, entry) in enumerate(cells):
        lines.append(f'  "{cell}": {{')
        keys = list(entry.items())
        for position, (key, value) in enumerate(keys):
            end = "," if position < len(keys) - 1 else ""
            if key == "devices":
                lines.append('    "devices": {')
                width = max(len(name) for name in value) + 3
                items = list(value.items())
                for number, (name, size) in enumerate(items):
                    text = ", ".join(f'"{k}": {json.dumps(v)}' for k, v in size.items())
                    lines.append(f'      {(chr(34) + name + chr(34) + ":").ljust(width)} {{{text}}}'
                                 + ("," if number < len(items) - 1 else ""))
                lines.append("    }" + end)
            else:
                lines.append(f'    "{key}": {json.dumps(value)}{end}')
        lines.append("  }" + ("," if index < len(cells) - 1 else ""))
    lines.append("}")
    return "\n".join(lines) + "\n"


def _number(value):
    return f"{value:g}"


def resistor_segments(resistor, size):
    """Name, plus and minus of each series segment of one resistor."""
    count = int(size["segments"])
    names = [f"{resistor.name}{index}" for index in range(1, count + 1)]
    nodes = [resistor.plus] + [f"r{name}" for name in names[:-1]] + [resistor.minus]
    return [(name, nodes[index], nodes[index + 1]) for index, name in enumerate(names)]


def schematic_devices(cell, sizes):
    devices, _ = CELLS[cell]
    groups = [group for group in GROUP_COLUMNS if any(device.group == group for device in devices)]
    rows = {}
    placed = []
    for device in devices:
        size = sizes[device.name]
        if device.kind == "rppd":
            entries = [{
                "name": name, "kind": device.kind, "plus": plus, "minus": minus, "body": device.body,
                # the kit's symbol takes metres
                "w": f"{size['w']:g}e-6", "l": f"{size['l']:g}e-6",
            } for name, plus, minus in resistor_segments(device, size)]
        else:
            entries = [{
                "name": device.name, "kind": device.kind, "drain": device.drain,
                "gate": device.gate, "source": device.source, "bulk": device.bulk,
                "w": _number(size["w"]), "l": _number(size["l"]), "ng": int(size["ng"]),
                # the kit's pmos symbol has its drain at the bottom
                "drain_dy": 30 if device.kind == "pmos" else -30,
            }]
        column = groups.index(device.group)
        for entry in entries:
            row = rows.get(column, 0)
            rows[column] = row + 1
            placed.append(dict(entry, x=260 * column, y=120 * row))
    return placed


def schematic_pins(ports):
    return [{"name": name, "symbol": PIN_SYMBOLS[PORT_DIRECTIONS[name]], "x": -200, "y": 40 * index}
            for index, name in enumerate(ports)]


def symbol_pins(ports):
    left = [name for name in ports if PORT_DIRECTIONS[name] != "out"]
    right = [name for name in ports if PORT_DIRECTIONS[name] == "out"]
    pins = []
    for index, name in enumerate(left):
        pins.append({"name": name, "dir": PORT_DIRECTIONS[name], "x": -80, "y": 20 * index - 10 * (len(left) - 1),
                     "stub": 20, "text_dx": 5, "flip": 0})
    for index, name in enumerate(right):
        pins.append({"name": name, "dir": PORT_DIRECTIONS[name], "x": 80, "y": 20 * index - 10 * (len(right) - 1),
                     "stub": -20, "text_dx": -5, "flip": 1})
    order = {name: index for index, name in enumerate(ports)}
    pins.sort(key=lambda pin: order[pin["name"]])
    return pins, 10 * len(left) + 10


def render(cell, sizing_path, out_dir):
    sizes = load_sizing(sizing_path, cell)
    _, ports = CELLS[cell]
    environment = jinja2.Environment(
        loader=jinja2.PackageLoader("nunquant", "templates"),
        undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    schematic = environment.get_template("cell.sch.j2").render(
        pins=schematic_pins(ports), devices=schematic_devices(cell, sizes))
    pins, height = symbol_pins(ports)
    symbol = environment.get_template("cell.sym.j2").render(pins=pins, height=height)
    (out_dir / f"{cell}.sch").write_text(schematic)
    (out_dir / f"{cell}.sym").write_text(symbol)
    return out_dir / f"{cell}.sch", out_dir / f"{cell}.sym"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nunquant draw", description="write xschem views from the sizing file")
    parser.add_argument("--sizing", default="design/sizing.json")
    parser.add_argument("--out", default="design/xschem")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    args = parser.parse_args(argv)
    for cell in args.cells:
        if cell not in CELLS:
            parser.error(f"unknown cell {cell}; cells drawn: {', '.join(sorted(CELLS))}")
        try:
            written = render(cell, args.sizing, args.out)
        except SizingError as error:
            print(f"nunquant draw: {error}", file=sys.stderr)
            return 2
        print("wrote " + " ".join(str(path) for path in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
