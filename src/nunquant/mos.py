"""Characterisation of sg13_lv_nmos and sg13_lv_pmos: sweeps of one device at each length and corner."""

import math
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

from nunquant import spice, tables

TABLES = {"nmos": Path("design/devices/mos_nmos.csv"), "pmos": Path("design/devices/mos_pmos.csv")}
FINGER_TABLE = Path("design/devices/mos_fingers.csv")
BODY_TABLE = Path("design/devices/mos_body.csv")
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
# the lowest drain voltage stands for a switch in deep triode
VDS_V = (0.02, 0.1, 0.35, 0.6, 1.2)
VGS_STEP_V = 0.025
VGS_MAX_V = 1.2
# finger widths; the threshold falls by about 10 mV for each doubling of the finger width
WIDTHS_UM = (0.4, 2.0, 10.0)
# the second device is this much longer, for the current's length sensitivity that the kit's length mismatch acts on
DELTA_L_UM = 0.01
# ss_hot is added because a latch that starts in strong inversion is slowest there
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot")
CROSSINGS = Path("design/crossings.toml")

COLUMNS = {
    "device": "text", "corner": "text", "l_um": "number", "w_um": "number", "vds_v": "number", "vgs_v": "number",
    "id_ua_um": "number", "gm_id": "number", "gds_id": "number", "vth_v": "number", "vdsat_v": "number",
    "cgg_ff_um": "number", "cgd_ff_um": "number", "cdd_ff_um": "number", "ft_ghz": "number",
    "dlnid_dl_um": "number",
}
FINGER_COLUMNS = {
    "device": "text", "corner": "text", "l_um": "number", "w_um": "number", "vds_v": "number",
    "gg_ff_um": "number", "gd_ff_um": "number", "junction_ff_um": "number",
}
BODY_COLUMNS = {
    "device": "text", "corner": "text", "l_um": "number", "w_um": "number", "vds_v": "number", "vsb_v": "number",
    "density_ua_um": "number", "dvgs_v": "number",
}
# the body shift is read at these current densities, from a finer sweep at each Vds
VSB_V = (0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
BODY_STEP_V = 0.002
DENSITIES_UA_UM = (0.01, 0.1, 1.0, 10.0)
# a second finger shares its overlap edge and every pair of fingers a drain; both are bias independent
FINGER_VGS_V = 0.6
QUANTITIES = ("ids", "gm", "gds", "vth", "vdss", "cgg", "cgsol", "cgdol", "cgd", "cdd", "cjd")


class MosError(RuntimeError):
    pass


def corner_set(names=CORNERS):
    """The named corners, from the locked limits and the crossings file."""
    found = dict(spice.corners(CROSSINGS))
    found.update(spice.corners())
    missing = [name for name in names if name not in found]
    if missing:
        raise MosError(f"unknown corner {', '.join(missing)}")
    return {name: found[name] for name in names}


def vectors(instance, kind):
    return [f"@n.{instance}.n{DEVICES[kind]}[{quantity}]" for quantity in QUANTITIES]


def deck(kind, length_um, width_um):
    """Vgs swept at each Vds for the device and a copy DELTA_L_UM longer; magnitudes for the pmos."""
    sign = 1 if kind == "nmos" else -1
    name = DEVICES[kind]
    saved = vectors("xm", kind) + [f"@n.xl.n{name}[ids]"]
    return "\n".join([
        f"* {name} at w = {width_um:g} um, l = {length_um:g} um, vgs swept at vds " + ", ".join(f"{vds:g}" for vds in VDS_V) + " V",
        "vd d 0 0",
        "vg g 0 0",
        f"xm d g 0 0 {name} w={width_um:g}u l={length_um:g}u ng=1",
        f"xl d g 0 0 {name} w={width_um:g}u l={length_um + DELTA_L_UM:g}u ng=1",
        ".control",
        "save " + " ".join(saved),
        "set appendwrite",
        "foreach drain " + " ".join(f"{sign * vds:g}" for vds in VDS_V),
        "alter vd dc=$drain",
        f"dc vg 0 {sign * VGS_MAX_V:g} {sign * VGS_STEP_V:g}",
        "wrdata sweep.txt " + " ".join(saved),
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def wrdata(text, where, vectors, points):
    """The vectors' values of each point of a wrdata file, which writes the sweep value before every vector."""
    found = []
    for number, line in enumerate((line for line in text.splitlines() if line.strip()), 1):
        try:
            values = [float(value) for value in line.split()]
        except ValueError:
            raise MosError(f"{where}:{number}: unparsed line {line.strip()[:60]!r}")
        if len(values) != 2 * vectors or not all(math.isfinite(value) for value in values):
            raise MosError(f"{where}:{number}: {len(values)} values, not {2 * vectors} finite ones")
        found.append(values[1::2])
    if len(found) != points:
        raise MosError(f"{where}: {len(found)} points, not {points}")
    return found


def parse_sweep(text, where):
    count = round(VGS_MAX_V / VGS_STEP_V) + 1
    return wrdata(text, where, len(QUANTITIES) + 1, count * len(VDS_V))


def rows_of(kind, corner, length_um, width_um, points):
    count = round(VGS_MAX_V / VGS_STEP_V) + 1
    rows = []
    for index, values in enumerate(points):
        vds = VDS_V[index // count]
        vgs = round((index % count) * VGS_STEP_V, 6)
        measured = dict(zip(QUANTITIES, values[:-1]))
        longer = abs(values[-1])
        ids = abs(measured["ids"])
        if ids <= 0 or longer <= 0:
            raise MosError(f"{kind} {corner} w={width_um:g} l={length_um:g}: no current at vgs {vgs:g} V")
        cgg = measured["cgg"] + measured["cgsol"] + measured["cgdol"]
        cgd = measured["cgd"] + measured["cgdol"]
        cdd = measured["cdd"] + measured["cgdol"] + measured["cjd"]
        rows.append({
            "device": kind, "corner": corner, "l_um": length_um, "w_um": width_um, "vds_v": vds, "vgs_v": vgs,
            "id_ua_um": 1e6 * ids / width_um,
            "gm_id": abs(measured["gm"]) / ids,
            "gds_id": abs(measured["gds"]) / ids,
            "vth_v": abs(measured["vth"]),
            "vdsat_v": abs(measured["vdss"]),
            "cgg_ff_um": 1e15 * cgg / width_um,
            "cgd_ff_um": 1e15 * cgd / width_um,
            "cdd_ff_um": 1e15 * cdd / width_um,
            "ft_ghz": 1e-9 * abs(measured["gm"]) / (2 * math.pi * cgg),
            "dlnid_dl_um": (math.log(longer) - math.log(ids)) / DELTA_L_UM,
        })
    return rows


def simulate(text, corner, folder, output):
    """Run one generated deck in its own folder and return the text and path of the file that it writes."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / output.replace(".txt", ".sp")
    source.write_text(text)
    path = folder / output
    # the decks append to their output, so an earlier run's file must go first
    path.unlink(missing_ok=True)
    spice.run_deck(source, [], corner, folder)
    if not path.is_file():
        raise MosError(f"{folder}: ngspice wrote no {output}")
    return path.read_text(), path


def run_one(kind, corner, length_um, width_um, work):
    folder = Path(work) / kind / corner.name / f"l{length_um:g}_w{width_um:g}"
    text, path = simulate(deck(kind, length_um, width_um), corner, folder, "sweep.txt")
    return rows_of(kind, corner.name, length_um, width_um, parse_sweep(text, path))


def finger_deck(kind, length_um, width_um):
    """One finger and two fingers of the same width at a fixed Vgs, swept over Vds; their total capacitances."""
    sign = 1 if kind == "nmos" else -1
    name = DEVICES[kind]
    saved = []
    for instance in ("x1", "x2"):
        device = f"@n.{instance}.n{name}"
        saved += [f"{device}[{quantity}]" for quantity in ("cgg", "cgsol", "cgdol", "cgd", "cdd", "cjd")]
    return "\n".join([
        f"* {name} at w = {width_um:g} um, l = {length_um:g} um, one finger and two",
        "vd d 0 0",
        f"vg g 0 {sign * FINGER_VGS_V:g}",
        f"x1 d g 0 0 {name} w={width_um:g}u l={length_um:g}u ng=1",
        f"x2 d g 0 0 {name} w={2 * width_um:g}u l={length_um:g}u ng=2",
        ".control",
        "save " + " ".join(saved),
        "set appendwrite",
        "foreach drain " + " ".join(f"{sign * vds:g}" for vds in VDS_V),
        "alter vd dc=$drain",
        "op",
        "wrdata fingers.txt " + " ".join(saved),
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def finger_rows(kind, corner, length_um, width_um, text, where):
    rows = []
    for vds, values in zip(VDS_V, wrdata(text, where, 12, len(VDS_V))):
        totals = []
        for first in (0, 6):
            cgg, cgsol, cgdol, cgd, cdd, cjd = values[first:first + 6]
            totals.append((cgg + cgsol + cgdol, cgd + cgdol, cdd + cgdol + cjd))
        (gg1, gd1, dd1), (gg2, gd2, dd2) = totals
        shared_gd = 2 * gd1 - gd2
        rows.append({"device": kind, "corner": corner, "l_um": length_um, "w_um": width_um, "vds_v": vds,
                     "gg_ff_um": 1e15 * (2 * gg1 - gg2) / width_um, "gd_ff_um": 1e15 * shared_gd / width_um,
                     "junction_ff_um": 1e15 * (2 * dd1 - dd2 - shared_gd) / width_um})
    return rows


def run_fingers(kind, corner, length_um, width_um, work):
    folder = Path(work) / kind / corner.name / f"l{length_um:g}_w{width_um:g}_fingers"
    text, path = simulate(finger_deck(kind, length_um, width_um), corner, folder, "fingers.txt")
    return finger_rows(kind, corner.name, length_um, width_um, text, path)


def body_deck(kind, length_um, width_um):
    """Vgs swept at each source-bulk voltage from zero and at each Vds; the current of each point."""
    sign = 1 if kind == "nmos" else -1
    name = DEVICES[kind]
    step = VSB_V[1] - VSB_V[0]
    return "\n".join([
        f"* {name} at w = {width_um:g} um, l = {length_um:g} um, vgs swept at vsb 0 to {VSB_V[-1]:g} V",
        "vd d 0 0",
        "vg g 0 0",
        "vb b 0 0",
        f"xm d g 0 b {name} w={width_um:g}u l={length_um:g}u ng=1",
        ".control",
        f"save @n.xm.n{name}[ids]",
        "set appendwrite",
        "foreach drain " + " ".join(f"{sign * vds:g}" for vds in VDS_V),
        "alter vd dc=$drain",
        f"dc vg 0 {sign * VGS_MAX_V:g} {sign * BODY_STEP_V:g} vb 0 {-sign * VSB_V[-1]:g} {-sign * step:g}",
        f"wrdata body.txt @n.xm.n{name}[ids]",
        "end",
        ".endc",
        ".end",
    ]) + "\n"


def vgs_at(vgs, currents, target):
    """Vgs at which a rising current reaches target, interpolated in its logarithm; None past the sweep."""
    for index in range(1, len(vgs)):
        if currents[index - 1] < target <= currents[index]:
            low, high = math.log(currents[index - 1]), math.log(currents[index])
            return vgs[index - 1] + (vgs[index] - vgs[index - 1]) * (math.log(target) - low) / (high - low)
    return None


def body_rows(kind, corner, length_um, width_um, text, where):
    count = round(VGS_MAX_V / BODY_STEP_V) + 1
    sweeps_per_drain = len(VSB_V) + 1
    values = [abs(current) for current, in wrdata(text, where, 1, count * sweeps_per_drain * len(VDS_V))]
    vgs = [index * BODY_STEP_V for index in range(count)]
    sweeps = [values[index * count:(index + 1) * count] for index in range(sweeps_per_drain * len(VDS_V))]
    rows = []
    for number, vds in enumerate(VDS_V):
        found = []
        for density in DENSITIES_UA_UM:
            target = 1e-6 * density * width_um
            reached = [vgs_at(vgs, currents, target)
                       for currents in sweeps[number * sweeps_per_drain:(number + 1) * sweeps_per_drain]]
            if any(value is None for value in reached):
                continue
            found += [{"device": kind, "corner": corner, "l_um": length_um, "w_um": width_um, "vds_v": vds,
                       "vsb_v": vsb, "density_ua_um": density, "dvgs_v": value - reached[0]}
                      for vsb, value in zip(VSB_V, reached[1:])]
        if not found:
            raise MosError(f"{where}: no density of {DENSITIES_UA_UM} uA/um is reached at every vsb at vds {vds:g} V")
        rows += found
    return rows


def run_body(kind, corner, length_um, width_um, work):
    folder = Path(work) / kind / corner.name / f"l{length_um:g}_w{width_um:g}_body"
    text, path = simulate(body_deck(kind, length_um, width_um), corner, folder, "body.txt")
    return body_rows(kind, corner.name, length_um, width_um, text, path)


def sweep(work, workers=4, corners=CORNERS, lengths=LENGTHS_UM, widths=WIDTHS_UM, kinds=tuple(DEVICES)):
    """The rows of the device, finger and body tables, each in a fixed order whatever the run order."""
    chosen = corner_set(corners)
    jobs = list(product(kinds, chosen.values(), lengths, widths))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        found = [list(pool.map(lambda job: run(*job, work), jobs)) for run in (run_one, run_fingers, run_body)]
    return tuple([row for rows in results for row in rows] for results in found)


def read(paths=None):
    """The rows of both device tables."""
    paths = paths or TABLES
    rows = []
    for kind, path in paths.items():
        found = tables.read(path, COLUMNS, {"device": {kind}, "corner": set(CORNERS)})
        rows += found
    return rows


def read_fingers(path=FINGER_TABLE):
    return tables.read(path, FINGER_COLUMNS, {"device": set(DEVICES), "corner": set(CORNERS)})


def read_body(path=BODY_TABLE):
    return tables.read(path, BODY_COLUMNS, {"device": set(DEVICES), "corner": set(CORNERS)})


def op_deck(kind, w_um, l_um, fingers, id_a, vds_v):
    """One device at vds_v with the Vgs that carries id_a, found on a 1 mV sweep; prints Vgs, gm, Cgg and Id."""
    sign = 1 if kind == "nmos" else -1
    name = DEVICES[kind]
    device = f"@n.xm.n{name}"
    return "\n".join([
        f"* {name} w={w_um:g}u l={l_um:g}u ng={fingers} at {id_a:g} A and vds {vds_v:g} V",
        f"vd d 0 {sign * vds_v:g}",
        "vg g 0 0",
        f"xm d g 0 0 {name} w={w_um:g}u l={l_um:g}u ng={fingers}",
        ".control",
        f"dc vg 0 {sign * VGS_MAX_V:g} {sign * 0.001:g}",
        "let current=abs(i(vd))",
        f"meas dc vgs_found find v(g) when current={id_a:g}",
        "let gate=vgs_found",
        "alter vg dc=$&gate",
        "op",
        "let vgs=abs(v(g))",
        f"let gm=abs({device}[gm])",
        f"let cgg={device}[cgg]+{device}[cgsol]+{device}[cgdol]",
        f"let ids=abs({device}[ids])",
        'echo "vgs_v = $&vgs"',
        'echo "gm_s = $&gm"',
        'echo "cgg_f = $&cgg"',
        'echo "id_a = $&ids"',
        ".endc",
        ".end",
    ]) + "\n"
