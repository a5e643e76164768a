"""The kit's rppd resistor and cap_cmim capacitor: ngspice sweeps, their tables and fitted equation models."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from itertools import product
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from nunquant import spice, tables

RPPD_TABLE = Path("design/devices/rppd.csv")
CMIM_TABLE = Path("design/devices/cmim.csv")
RPPD_COLUMNS = {"section": "text", "temp_c": "number", "w_um": "number", "l_um": "number", "r_ohm": "number"}
CMIM_COLUMNS = {"section": "text", "temp_c": "number", "w_um": "number", "l_um": "number", "c_ff": "number"}
SECTIONS = ("typ", "wcs", "bcs")
TEMPERATURES = (-40.0, 27.0, 125.0)
RPPD_WIDTHS = (0.5, 1.0, 2.0, 4.0)
RPPD_LENGTHS = (2.0, 5.0, 10.0, 20.0)
CMIM_SIDES = (2.0, 5.0, 10.0, 20.0)
# the kit's temperature coefficients are taken about 27 C
NOMINAL_C = 27.0
# 0.1 V and 10 mV give the same six printed digits on the shortest rppd; the kit's instance has no self-heating
RPPD_VOLTS = 0.1
CMIM_HERTZ = 1e6
# the fits follow the kit's own equations, so what is left on the held-out points is mostly the
# tables' five-digit rounding (up to 0.005 %); 0.05 % leaves ten times that and stays far below the
# 10 % corner spread, so a missing term or a wrong grid shows at once
BOUNDS = {"resistance": 0.05, "capacitance": 0.05}
LIMITS = ("w_min_um", "w_max_um", "l_min_um", "l_max_um", "temp_min_c", "temp_max_c")
# inputs this close to a range's end count as inside it
SLACK = 1e-9


class PassiveError(ValueError):
    pass


def kit_parameter(library, section, name):
    """A parameter of one section of a kit corner library, given there as a number or a product of numbers."""
    path = spice.model_dir() / "models" / library
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PassiveError(f"{path}: no corner library")
    block = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\s+{re.escape(section)}\s*$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise PassiveError(f"{path}: no section {section}")
    match = re.search(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*(\S+)\s*$", block.group(1), re.MULTILINE)
    if not match:
        raise PassiveError(f"{path}: section {section} sets no {name}")
    try:
        return math.prod(float(factor) for factor in match.group(1).split("*"))
    except ValueError:
        raise PassiveError(f"{path}: {name} = {match.group(1)} in {section} is not a plain number or product")


# measurement decks

def rppd_deck(sizes):
    lines = ["* rppd resistance by a dc current"]
    for index, (w, l) in enumerate(sizes):
        lines += [f"vr{index} p{index} 0 {RPPD_VOLTS:g}", f"xr{index} p{index} 0 0 rppd w={w:g}u l={l:g}u b=0"]
    lines += [".control", "op"]
    for index in range(len(sizes)):
        lines += [f"let r{index} = -{RPPD_VOLTS:g}/i(vr{index})", f'echo "r_{index} = $&r{index}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def cmim_deck(sizes):
    lines = ["* cap_cmim capacitance by an ac current"]
    for index, (w, l) in enumerate(sizes):
        lines += [f"vc{index} p{index} 0 dc 0 ac 1", f"xc{index} p{index} 0 cap_cmim w={w:g}u l={l:g}u"]
    lines += [".control", f"ac lin 1 {CMIM_HERTZ:g} {CMIM_HERTZ:g}"]
    for index in range(len(sizes)):
        lines += [f"let c{index} = -imag(i(vc{index}))/(2*pi*{CMIM_HERTZ:g})*1e15", f'echo "c_{index} = $&c{index}"']
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def measure(device, sizes, section, temp_c, workdir):
    if section not in SECTIONS:
        raise PassiveError(f"section {section} is none of {', '.join(SECTIONS)}")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "deck.sp"
    if device == "rppd":
        deck.write_text(rppd_deck(sizes))
        corner = spice.Corner(f"rppd res_{section}", "tt", 1.2, temp_c, res=section)
    elif device == "cmim":
        deck.write_text(cmim_deck(sizes))
        corner = spice.Corner(f"cap_cmim cap_{section}", "tt", 1.2, temp_c, cap=section)
    else:
        raise PassiveError(f"device {device} is neither rppd nor cmim")
    figures, _ = spice.run_deck(deck, [], corner, workdir)
    prefix = device[0]
    missing = [index for index in range(len(sizes)) if f"{prefix}_{index}" not in figures]
    if missing:
        raise PassiveError(f"{workdir}: no figure {prefix}_{missing[0]}")
    return [figures[f"{prefix}_{index}"] for index in range(len(sizes))]


def measure_rppd(sizes, section, temp_c, workdir):
    """Resistance in ohm of each rppd (w, l in um, b=0, body to ground) at one res_ section and temperature."""
    return measure("rppd", sizes, section, temp_c, workdir)


def measure_cmim(sizes, section, temp_c, workdir):
    """Capacitance in fF of each cap_cmim (w, l in um), its series resistor included, at one cap_ section and temperature."""
    return measure("cmim", sizes, section, temp_c, workdir)


def sweep(device, sizes, column, work, workers):
    cases = list(product(SECTIONS, TEMPERATURES))

    def run(case):
        section, temp = case
        return measure(device, sizes, section, temp, Path(work) / device / f"{section}_{temp:g}")

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, cases))
    rows = []
    for (section, temp), values in zip(cases, results):
        rows += [{"section": section, "temp_c": temp, "w_um": w, "l_um": l, column: value}
                 for (w, l), value in zip(sizes, values)]
    return rows


def sweep_rppd(work, workers):
    """Rows of rppd resistance over the grid of widths, lengths, sections and temperatures."""
    return sweep("rppd", list(product(RPPD_WIDTHS, RPPD_LENGTHS)), "r_ohm", work, workers)


def sweep_cmim(work, workers):
    """Rows of cap_cmim capacitance over the grid of sides, sections and temperatures."""
    return sweep("cmim", list(product(CMIM_SIDES, CMIM_SIDES)), "c_ff", work, workers)


# tables

def checked_rows(rows, column, where):
    """Refuse rows that lack the column, sizes or values that are not positive, and a point given twice."""
    seen = set()
    for row in rows:
        if column not in row:
            raise PassiveError(f"{where}: rows have no {column} column")
        point = (row["section"], row["temp_c"], row["w_um"], row["l_um"])
        if min(row["w_um"], row["l_um"], row[column]) <= 0:
            raise PassiveError(f"{where}: {column} at {describe_point(row)} has a size or value that is not positive")
        if point in seen:
            raise PassiveError(f"{where}: {describe_point(row)} is given twice")
        seen.add(point)
    if not rows:
        raise PassiveError(f"{where}: no rows")
    return rows


def read_rppd(path=RPPD_TABLE):
    return checked_rows(tables.read(path, RPPD_COLUMNS, {"section": SECTIONS}), "r_ohm", path)


def read_cmim(path=CMIM_TABLE):
    return checked_rows(tables.read(path, CMIM_COLUMNS, {"section": SECTIONS}), "c_ff", path)


def describe_point(row):
    return f"{row['section']}, w {row['w_um']:g} um, l {row['l_um']:g} um, {row['temp_c']:g} C"


def held_out(rows):
    """Whether each row is kept out of the fit: every other size, on a chequerboard of widths and lengths."""
    widths = sorted({row["w_um"] for row in rows})
    lengths = sorted({row["l_um"] for row in rows})
    return [(widths.index(row["w_um"]) + lengths.index(row["l_um"])) % 2 == 1 for row in rows]


# models

def rppd_formula(values, w, l, delta):
    sheet, width_bias, end, tc1, tc2, end_tc1 = values
    return sheet * l / (w + width_bias) * (1 + tc1 * delta + tc2 * delta**2) + end / w * (1 + end_tc1 * delta)


def cmim_formula(values, w, l, delta):
    area, perimeter, tc1, tc2 = values
    return (area * w * l + perimeter * 2 * (w + l)) * (1 + tc1 * delta + tc2 * delta**2)


class Model:
    quantity = ""
    unit = ""
    column = ""
    coefficients = ()

    def __init__(self, sections, limits):
        self.sections = {name: dict(values) for name, values in sections.items()}
        self.limits = dict(limits)

    def parameters(self):
        """Limits and each section's coefficients as plain floats, ready for a TOML table."""
        found = {key: float(self.limits[key]) for key in LIMITS}
        for name, values in self.sections.items():
            found[name] = {key: float(values[key]) for key in self.coefficients}
        return found

    @classmethod
    def from_parameters(cls, parameters):
        extra = sorted(set(parameters) - set(LIMITS) - set(SECTIONS))
        if extra:
            raise PassiveError(f"{cls.quantity} model: unknown parameter {', '.join(extra)}")
        limits = {}
        for key in LIMITS:
            if key not in parameters:
                raise PassiveError(f"{cls.quantity} model: no {key}")
            limits[key] = finite(parameters[key], f"{cls.quantity} model: {key}")
        for low, high in zip(LIMITS[::2], LIMITS[1::2]):
            if limits[low] > limits[high]:
                raise PassiveError(f"{cls.quantity} model: {low} {limits[low]:g} is above {high} {limits[high]:g}")
        sections = {}
        for name in SECTIONS:
            if name not in parameters:
                continue
            values = parameters[name]
            if not isinstance(values, dict) or set(values) != set(cls.coefficients):
                raise PassiveError(f"{cls.quantity} model: section {name} needs exactly {', '.join(cls.coefficients)}")
            sections[name] = {key: finite(values[key], f"{cls.quantity} model: {name} {key}") for key in cls.coefficients}
        if not sections:
            raise PassiveError(f"{cls.quantity} model: no section")
        return cls(sections, limits)

    def section(self, name):
        if name not in self.sections:
            raise PassiveError(f"{self.quantity} model: section {name!r} is none of {', '.join(self.sections)}")
        return self.sections[name]

    def inside(self, name, value, low, high, unit):
        if not (self.limits[low] - SLACK <= value <= self.limits[high] + SLACK):
            raise PassiveError(f"{self.quantity} model: {name} {value:g} {unit} is outside the characterised "
                               f"{self.limits[low]:g} to {self.limits[high]:g} {unit}")

    def check_temperature(self, temp_c):
        self.inside("temperature", temp_c, "temp_min_c", "temp_max_c", "C")

    def value(self, w_um, l_um, section, temp_c):
        values = self.section(section)
        self.inside("width", w_um, "w_min_um", "w_max_um", "um")
        self.inside("length", l_um, "l_min_um", "l_max_um", "um")
        self.check_temperature(temp_c)
        return float(self.formula([values[key] for key in self.coefficients], w_um, l_um, temp_c - NOMINAL_C))

    def extremes(self, w_um, l_um):
        """The least and the largest value of one size over the model's sections and temperature range."""
        low, high = self.limits["temp_min_c"], self.limits["temp_max_c"]
        middle, half = (low + high) / 2, (high - low) / 2
        candidates = []
        for section in self.sections:
            temps = [low, high]
            # the value is quadratic in temperature, so three samples place its turning point
            first, centre, last = (self.value(w_um, l_um, section, temp) for temp in (low, middle, high))
            curvature = first - 2 * centre + last
            if curvature != 0:
                turn = middle + (first - last) * half / (2 * curvature)
                if low < turn < high:
                    temps.append(turn)
            candidates += [(self.value(w_um, l_um, section, temp), section, temp) for temp in temps]
        least, largest = min(candidates), max(candidates)
        return {"least": {"section": least[1], "temp_c": least[2], "value": least[0]},
                "largest": {"section": largest[1], "temp_c": largest[2], "value": largest[0]}}

    def ratios(self, measure):
        """Ratio of a figure at each other section to its typ value."""
        typical = measure("typ")
        return {name: measure(name) / typical for name in self.sections if name != "typ"}


class RppdModel(Model):
    """R = sheet l / (w + width_bias) (1 + tc1 dT + tc2 dT^2) + end / w (1 + end_tc1 dT), dT from 27 C."""

    quantity = "resistance"
    unit = "ohm"
    column = "r_ohm"
    # the heads have a temperature coefficient of their own, opposite in sign to the body's; one
    # coefficient for both leaves 0.6 % at 125 C on short resistors
    coefficients = ("sheet_ohm", "width_bias_um", "end_ohm_um", "tc1", "tc2", "end_tc1")
    formula = staticmethod(rppd_formula)

    def resistance(self, w_um, l_um, section, temp_c):
        return self.value(w_um, l_um, section, temp_c)

    def sheet(self, section, temp_c=NOMINAL_C):
        """Resistance per square of the body, heads and width bias aside."""
        values = self.section(section)
        self.check_temperature(temp_c)
        delta = temp_c - NOMINAL_C
        return values["sheet_ohm"] * (1 + values["tc1"] * delta + values["tc2"] * delta**2)

    def end(self, section, temp_c=NOMINAL_C):
        """Resistance of both heads together times the width, in ohm um."""
        values = self.section(section)
        self.check_temperature(temp_c)
        return values["end_ohm_um"] * (1 + values["end_tc1"] * (temp_c - NOMINAL_C))

    def spread(self):
        return {"sheet": self.ratios(self.sheet), "end": self.ratios(self.end)}

    @staticmethod
    def start(w, l, value):
        return [float(np.median(value * w / l)), 0.0, 0.0, 0.0, 0.0, 0.0]


class CmimModel(Model):
    """C = (area w l + perimeter 2 (w + l)) (1 + tc1 dT + tc2 dT^2), dT from 27 C, in fF."""

    quantity = "capacitance"
    unit = "fF"
    column = "c_ff"
    coefficients = ("area_ff_um2", "perimeter_ff_um", "tc1", "tc2")
    formula = staticmethod(cmim_formula)

    def capacitance(self, w_um, l_um, section, temp_c):
        return self.value(w_um, l_um, section, temp_c)

    def scale(self, section, temp_c):
        values = self.section(section)
        self.check_temperature(temp_c)
        delta = temp_c - NOMINAL_C
        return 1 + values["tc1"] * delta + values["tc2"] * delta**2

    def per_area(self, section, temp_c=NOMINAL_C):
        """Capacitance per area in fF/um2."""
        return self.section(section)["area_ff_um2"] * self.scale(section, temp_c)

    def per_perimeter(self, section, temp_c=NOMINAL_C):
        """Capacitance per length of the plate's edge in fF/um."""
        return self.section(section)["perimeter_ff_um"] * self.scale(section, temp_c)

    def spread(self):
        return {"per_area": self.ratios(self.per_area), "per_perimeter": self.ratios(self.per_perimeter)}

    @staticmethod
    def start(w, l, value):
        return [float(np.median(value / (w * l))), 0.0, 0.0, 0.0]


def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PassiveError(f"{where} = {value!r} is not a finite number")
    return float(value)


def fit(cls, rows):
    checked_rows(rows, cls.column, f"{cls.quantity} fit")
    limits = {}
    for key, column in (("w", "w_um"), ("l", "l_um"), ("temp", "temp_c")):
        unit = "c" if key == "temp" else "um"
        limits[f"{key}_min_{unit}"] = min(row[column] for row in rows)
        limits[f"{key}_max_{unit}"] = max(row[column] for row in rows)
    points = [row for row, out in zip(rows, held_out(rows)) if not out]
    sections = {}
    for section in SECTIONS:
        if not any(row["section"] == section for row in rows):
            continue
        chosen = [row for row in points if row["section"] == section]
        if len({row["temp_c"] for row in chosen}) < 3 or len(chosen) < 2 * len(cls.coefficients):
            raise PassiveError(f"{cls.quantity} fit: {len(chosen)} points at {section} over "
                               f"{len({row['temp_c'] for row in chosen})} temperatures are too few")
        w, l, delta, value = (np.array([row[column] for row in chosen]) for column in ("w_um", "l_um", "temp_c", cls.column))
        delta = delta - NOMINAL_C
        result = least_squares(lambda values: cls.formula(values, w, l, delta) / value - 1, cls.start(w, l, value),
                               x_scale="jac", ftol=1e-14, xtol=1e-14, gtol=1e-14)
        if not result.success:
            raise PassiveError(f"{cls.quantity} fit at {section} did not converge: {result.message}")
        sections[section] = {key: float(number) for key, number in zip(cls.coefficients, result.x)}
    return cls(sections, limits)


def fit_rppd(rows):
    """The rppd model fitted on every other size of the rows, each section on its own."""
    return fit(RppdModel, rows)


def fit_cmim(rows):
    """The cap_cmim model fitted on every other size of the rows, each section on its own."""
    return fit(CmimModel, rows)


# hold-out errors

def fit_errors(model, rows):
    """Each section's worst relative error in % on the rows that the fit left out, with its bound.

    rows is the whole table that the model was fitted on.
    """
    checked_rows(rows, model.column, f"{model.quantity} errors")
    bound = BOUNDS[model.quantity]
    left_out = [row for row, out in zip(rows, held_out(rows)) if out]
    found = []
    for section in model.sections:
        chosen = [row for row in left_out if row["section"] == section]
        if not chosen:
            raise PassiveError(f"{model.quantity} errors: no held-out rows at {section}")
        errors = [(100 * (model.value(row["w_um"], row["l_um"], section, row["temp_c"]) / row[model.column] - 1), row)
                  for row in chosen]
        error, row = max(errors, key=lambda pair: abs(pair[0]))
        found.append({"quantity": model.quantity, "section": section, "error_pct": error, "bound_pct": bound,
                      "where": describe_point(row)})
    return found


def past_bounds(errors):
    return [row for row in errors if abs(row["error_pct"]) > row["bound_pct"]]


def check_errors(errors):
    """Refuse errors of which any is past its bound."""
    past = past_bounds(errors)
    if past:
        raise PassiveError("; ".join(f"{row['quantity']} off by {row['error_pct']:+.4f} % at {row['where']}, "
                                     f"past its {row['bound_pct']:g} % bound" for row in past))


def error_lines(errors):
    lines = [f"{'quantity':12} {'section':7} {'error':>9} {'bound':>7}  where"]
    for row in errors:
        state = "" if abs(row["error_pct"]) <= row["bound_pct"] else "  past bound"
        lines.append(f"{row['quantity']:12} {row['section']:7} {row['error_pct']:+8.4f}% {row['bound_pct']:6g}%  "
                     f"{row['where']}{state}")
    return lines
