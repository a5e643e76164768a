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
    "vrefp": "in", "vrefn": "in", "clkbuf": "out",
    **{name: "out" for name in topology.TAPS},
    **{f"d{k}": "out" for k in range(1, topology.COMPARATORS + 1)},
}
PIN_SYMBOLS = {"in": "ipin", "out": "opin", "inout": "iopin"}
# left to right; a cell takes only the columns of its own groups
GROUP_COLUMNS = ("network", "bias", "pair", "stage1", "load", "latch", "stage2", "reset", "logic", "output",
                 "ladder", "buffer", "driver")
# lower limits, w and l in um; the last one is a whole count
SIZE_LIMITS = {
    "nmos": (("w", 0.15), ("l", 0.13), ("ng", 1)),
    "pmos": (("w", 0.15), ("l", 0.13), ("ng", 1)),
    "rppd": (("w", 0.5), ("l", 0.5), ("segments", 1)),
}

CELLS = {
    "comparator": (topology.COMPARATOR, topology.COMPARATOR_PORTS),
    "comparator_averaging": (topology.COMPARATOR_AVERAGING, topology.COMPARATOR_AVERAGING_PORTS),
    "ladder": (topology.LADDER, topology.LADDER_PORTS),
    "clock_buffer": (topology.CLOCK_BUFFER, topology.CLOCK_BUFFER_PORTS),
}
# cells of instances rather than devices
BLOCKS = {"quantizer": topology.QUANTIZER_PORTS}


class SizingError(ValueError):
    pass


def read_sizing(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise SizingError(f"{path}: no sizing file")
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})")
    if not isinstance(data, dict):
        raise SizingError(f"{path}: not a table of cells")
    return data


def check_sizes(where, devices, sizes):
    """Every device of the topology sized, within the drawable limits."""
    if not isinstance(sizes, dict):
        raise SizingError(f"{where}: devices = {sizes!r} is not a table")
    names = {device.name for device in devices}
    missing = sorted(names - set(sizes))
    extra = sorted(set(sizes) - names)
    if missing or extra:
        raise SizingError(f"{where} lacks sizes for {missing} and has unknown devices {extra}")
    kinds = {device.name: device.kind for device in devices}
    for name, size in sizes.items():
        limits = SIZE_LIMITS[kinds[name]]
        for key, low in limits:
            value = size.get(key) if isinstance(size, dict) else None
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value < low:
                raise SizingError(f"{where}.{name}.{key} = {value!r}, needs a number of at least {low}")
        count = limits[-1][0]
        if int(size[count]) != size[count]:
            raise SizingError(f"{where}.{name}.{count} = {size[count]!r} is not a whole number")
        if kinds[name] != "rppd" and size["w"] / size["ng"] < 0.15:
            raise SizingError(f"{where}.{name} has fingers narrower than 0.15 um")
        parallel = size.get("m", 1)
        if kinds[name] == "rppd" and (isinstance(parallel, bool) or not isinstance(parallel, int) or parallel < 1):
            raise SizingError(f"{where}.{name}.m = {parallel!r} is not a whole count of at least 1")
    return sizes


def load_sizing(path, cell):
    data = read_sizing(path)
    try:
        sizes = data[cell]["devices"]
    except (KeyError, TypeError):
        raise SizingError(f"{path}: no devices for cell {cell}")
    devices, _ = CELLS[cell]
    return check_sizes(f"{path}: cell {cell}", devices, sizes)


def variant_name(cell, k):
    return f"{cell}_{k}"


def load_variants(path):
    """Comparators of the quantizer drawn apart from comparator_averaging, as k: that cell's sizes."""
    data = read_sizing(path)
    entry = data.get("quantizer")
    if not isinstance(entry, dict) or not isinstance(entry.get("variants"), dict):
        raise SizingError(f"{path}: no quantizer entry with a table of variants")
    base = load_sizing(path, "comparator_averaging")
    devices, _ = CELLS["comparator_averaging"]
    found = {}
    for key, changes in entry["variants"].items():
        if not key.isdigit() or not 1 <= int(key) <= topology.COMPARATORS:
            raise SizingError(f"{path}: quantizer variant {key!r} names no comparator 1 to {topology.COMPARATORS}")
        if not isinstance(changes, dict) or not changes:
            raise SizingError(f"{path}: quantizer variant {key} changes no device")
        unknown = sorted(set(changes) - set(base))
        if unknown:
            raise SizingError(f"{path}: quantizer variant {key} has unknown devices {unknown}")
        found[int(key)] = check_sizes(f"{path}: quantizer variant {key}", devices, dict(base, **changes))
    return dict(sorted(found.items()))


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
    # a resistor of one segment keeps its own name
    names = [f"{resistor.name}{index}" for index in range(1, count + 1)] if count > 1 else [resistor.name]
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
                "w": f"{size['w']:g}e-6", "l": f"{size['l']:g}e-6", "m": size.get("m", 1),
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


def instance_labels(instances, cells):
    """One symbol per instance in a column, with a label on each of its pins."""
    placed = []
    for index, instance in enumerate(instances):
        pins, height = symbol_pins(cells[instance.cell])
        x, y = 400 * (index // 6), 400 * (index % 6)
        placed.append({"name": instance.name, "cell": instance.cell, "x": x, "y": y,
                       "labels": [{"x": x + pin["x"], "y": y + pin["y"], "net": net}
                                  for pin, net in zip(pins, instance.nets)]})
    return placed


def _environment():
    return jinja2.Environment(loader=jinja2.PackageLoader("nunquant", "templates"),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def write_views(name, ports, out_dir, devices=(), instances=()):
    environment = _environment()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    schematic = environment.get_template("cell.sch.j2").render(
        pins=schematic_pins(ports), devices=devices, instances=instances)
    pins, height = symbol_pins(ports)
    symbol = environment.get_template("cell.sym.j2").render(pins=pins, height=height)
    (out_dir / f"{name}.sch").write_text(schematic)
    (out_dir / f"{name}.sym").write_text(symbol)
    return [out_dir / f"{name}.sch", out_dir / f"{name}.sym"]


def render_quantizer(sizing_path, out_dir):
    """The quantizer and a cell for each comparator that the sizing draws apart."""
    variants = load_variants(sizing_path)
    written = []
    _, ports = CELLS["comparator_averaging"]
    for k, sizes in variants.items():
        placed = schematic_devices("comparator_averaging", sizes)
        written += write_views(variant_name("comparator_averaging", k), ports, out_dir, devices=placed)
    names = {k: variant_name("comparator_averaging", k) for k in variants}
    cells = {cell: ports for cell, (_, ports) in CELLS.items()}
    cells.update({name: ports for name in names.values()})
    instances = instance_labels(topology.quantizer(names), cells)
    written += write_views("quantizer", topology.QUANTIZER_PORTS, out_dir, instances=instances)
    return written


def render(cell, sizing_path, out_dir):
    if cell in BLOCKS:
        return render_quantizer(sizing_path, out_dir)
    sizes = load_sizing(sizing_path, cell)
    _, ports = CELLS[cell]
    return write_views(cell, ports, out_dir, devices=schematic_devices(cell, sizes))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="nunquant draw", description="write xschem views from the sizing file")
    parser.add_argument("--sizing", default="design/sizing.json")
    parser.add_argument("--out", default="design/xschem")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS) + sorted(BLOCKS))
    args = parser.parse_args(argv)
    for cell in args.cells:
        if cell not in CELLS and cell not in BLOCKS:
            parser.error(f"unknown cell {cell}; cells drawn: {', '.join(sorted(CELLS) + sorted(BLOCKS))}")
        try:
            written = render(cell, args.sizing, args.out)
        except SizingError as error:
            print(f"nunquant draw: {error}", file=sys.stderr)
            return 2
        print("wrote " + " ".join(str(path) for path in written))
    return 0


if __name__ == "__main__":
    sys.exit(main())
