"""Equation model of the kit's MOS devices, fitted to the characterisation table for the sizing step."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import lambertw

from nunquant import mismatch, mos

BOLTZMANN_V_K = 8.617333262e-5
# currents below this density are leakage rather than channel current, and the model is not fitted there
FLOOR_UA_UM = 1e-4
CAPACITANCES = ("cgg", "cgd", "cdd")
# hold-out bounds in percent, but in mV for the length term of the Vgs sigma and for the body shift
BOUNDS = {"id": 10.0, "gm_id": 5.0, "vdsat": 10.0, "cgg": 10.0, "cgd": 10.0, "cdd": 10.0, "ft": 10.0,
          "sigma_l_mv": 1.0, "body_mv": 3.0}
# source-bulk voltages whose shifts the body fit leaves out
BODY_HELD_V = (0.15, 0.45, 0.75)
GRID_STEP = 1e-4
# gm/Id counts this many times its relative error against the logarithm of the current
GM_ID_WEIGHT = 2.0
# starting points of the current fit: vt0, n0, n1, n2, ln i0, theta, theta2
STARTS = ((0.4, 1.3, 0.0, 0.0, 0.0, 0.1, 0.0), (0.3, 1.2, 0.3, 0.0, 1.0, 0.5, 0.0),
          (0.5, 1.5, -0.3, 0.0, -1.0, 0.0, 0.1))
DIGITS = 7
SIZES = {"current": 7, "vdsat": 3, "cgg": 7, "cgd": 7, "cdd": 7, "length": 4, "id_range": 2, "fingers": 3, "body": 7}


class ModelError(ValueError):
    pass


def charge(v):
    """Normalised inversion charge q of 2 q + ln q = v."""
    return np.real(lambertw(2 * np.exp(np.minimum(v, 600.0)))) / 2


def rounded(values):
    return tuple(float(f"{value:.{DIGITS}g}") for value in values)


@dataclass(frozen=True)
class Curve:
    """One device at one corner, length, finger width and drain voltage, as a function of Vgs (magnitudes for the pmos).

    current: vt0, n0, n1, n2, ln i0, theta, theta2 of a charge-based model, i0 in uA/um
    vdsat: c0, c1, c2 of UT (c0 + c1 qs) / (1 + c2 qs)
    capacitances: vt, n, k0..k4 of k0 + k1 cgs' + k2 cgd' + k3 / (1 + qs) + k4 UT qs in fF/um
    length: a0..a3 of dVgs/dL at a fixed current in V/um, over 1, qs / (1 + qs), UT qs, (UT qs)^2
    fingers: what each further finger saves of cgg and cgd, and each pair of fingers of the drain junction, in fF/um
    body: phi, g0..g3, u_low, u_high of the shift of Vgs at a fixed current, gamma (sqrt(phi + Vsb) - sqrt(phi)),
        with gamma = g0 + g1 u + g2 u^2 + g3 u^3, u the decimal logarithm of the current density in uA/um, held
        between u_low and u_high, the densities that the shifts were read at
    """
    device: str
    corner: str
    l_um: float
    w_um: float
    vds_v: float
    temp_c: float
    current: tuple
    vdsat: tuple
    capacitances: dict
    length: tuple
    id_range: tuple = field(default=(0.0, 0.0))
    fingers: tuple = field(default=(0.0, 0.0, 0.0))
    body: tuple = field(default=(1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0))

    def body_shift(self, vsb, density):
        return body_formula(self.body, vsb, density)

    @property
    def ut(self):
        return BOLTZMANN_V_K * (self.temp_c + 273.15)

    def charges(self, vgs):
        vt0, n0, n1, n2 = self.current[:4]
        first = charge((vgs - vt0) / n0 / self.ut)
        inversion = first / (1 + first)
        slope = n0 + inversion * (n1 + n2 * inversion)
        pinch = (vgs - vt0) / slope
        return charge(pinch / self.ut), charge((pinch - self.vds_v) / self.ut)

    def density(self, vgs):
        """Drain current per width in uA/um."""
        log_i0, theta, theta2 = self.current[4:]
        source, drain = self.charges(vgs)
        normalised = source * source + source - drain * drain - drain
        return math.exp(log_i0) * normalised / (1 + theta * source + theta2 * source * source)

    def log_density(self, vgs):
        return np.log(self.density(vgs))

    def gm_id(self, vgs):
        return (self.log_density(vgs + GRID_STEP) - self.log_density(vgs - GRID_STEP)) / (2 * GRID_STEP)

    def vdsat_v(self, vgs):
        c0, c1, c2 = self.vdsat
        source, _ = self.charges(vgs)
        return self.ut * (c0 + c1 * source) / (1 + c2 * source)

    def capacitance(self, name, vgs):
        """Capacitance per width in fF/um."""
        values = capacitance_basis(self.capacitances[name][:2], vgs, self.vds_v, self.ut) @ np.array(
            self.capacitances[name][2:])
        return scalar(values, vgs)

    def dvgs_dl(self, vgs):
        source, _ = self.charges(vgs)
        return scalar(length_basis(source, self.ut) @ np.array(self.length), vgs)

    def parameters(self):
        return {"device": self.device, "corner": self.corner, "l_um": self.l_um, "w_um": self.w_um, "vds_v": self.vds_v,
                "temp_c": self.temp_c, "current": list(self.current), "vdsat": list(self.vdsat),
                **{name: list(self.capacitances[name]) for name in CAPACITANCES},
                "length": list(self.length), "id_range": list(self.id_range), "fingers": list(self.fingers),
                "body": list(self.body)}

    @classmethod
    def from_parameters(cls, entry):
        for name, size in SIZES.items():
            if not isinstance(entry.get(name), list) or len(entry[name]) != size:
                raise ModelError(f"a curve of the model is incomplete ({name} needs {size} numbers)")
        try:
            return cls(str(entry["device"]), str(entry["corner"]), float(entry["l_um"]), float(entry["w_um"]),
                       float(entry["vds_v"]),
                       float(entry["temp_c"]), tuple(map(float, entry["current"])),
                       tuple(map(float, entry["vdsat"])),
                       {name: tuple(map(float, entry[name])) for name in CAPACITANCES},
                       tuple(map(float, entry["length"])), tuple(map(float, entry["id_range"])),
                       tuple(map(float, entry["fingers"])), tuple(map(float, entry["body"])))
        except (KeyError, TypeError, ValueError) as error:
            raise ModelError(f"a curve of the model is incomplete ({error!r})")


@dataclass(frozen=True)
class Blend:
    """Two curves of neighbouring drain voltages or finger widths, interpolated linearly in Vds or in the logarithm
    of the width; the current is interpolated in its logarithm."""
    low: Curve
    high: Curve
    weight: float

    @property
    def id_range(self):
        return (max(self.low.id_range[0], self.high.id_range[0]), min(self.low.id_range[1], self.high.id_range[1]))

    def mix(self, low, high):
        return (1 - self.weight) * low + self.weight * high

    @property
    def fingers(self):
        return tuple(self.mix(low, high) for low, high in zip(self.low.fingers, self.high.fingers))

    def body_shift(self, vsb, density):
        return self.mix(self.low.body_shift(vsb, density), self.high.body_shift(vsb, density))

    def log_density(self, vgs):
        return self.mix(self.low.log_density(vgs), self.high.log_density(vgs))

    def density(self, vgs):
        return float(np.exp(self.log_density(vgs)))

    def gm_id(self, vgs):
        return (self.log_density(vgs + GRID_STEP) - self.log_density(vgs - GRID_STEP)) / (2 * GRID_STEP)

    def vdsat_v(self, vgs):
        return self.mix(self.low.vdsat_v(vgs), self.high.vdsat_v(vgs))

    def capacitance(self, name, vgs):
        return self.mix(self.low.capacitance(name, vgs), self.high.capacitance(name, vgs))

    def dvgs_dl(self, vgs):
        return self.mix(self.low.dvgs_dl(vgs), self.high.dvgs_dl(vgs))


def scalar(values, like):
    return float(values[0]) if np.ndim(like) == 0 else values


def capacitance_basis(mapping, vgs, vds, ut):
    """Columns 1, cgs', cgd', 1 / (1 + qs) and UT qs, with a threshold and slope of their own."""
    vt, slope = mapping
    pinch = (np.asarray(vgs, dtype=float) - vt) / slope
    source = charge(pinch / ut)
    drain = charge((pinch - vds) / ut)
    forward, reverse = source + 0.5, drain + 0.5
    total = (forward + reverse) ** 2
    gate_source = (2 / 3) * (1 - (reverse ** 2 + reverse + forward / 2) / total)
    gate_drain = (2 / 3) * (1 - (forward ** 2 + forward + reverse / 2) / total)
    return np.column_stack([np.ones_like(source), gate_source, gate_drain, 1 / (1 + source), ut * source])


def length_basis(source, ut):
    source = np.asarray(source, dtype=float)
    return np.column_stack([np.ones_like(source), source / (1 + source), ut * source, (ut * source) ** 2])


@dataclass(frozen=True)
class OperatingPoint:
    device: str
    corner: str
    l_um: float
    w_um: float
    vds_v: float
    vgs_v: float
    id_a: float
    gm_id: float
    vdsat_v: float
    cgg_f: float
    cgd_f: float
    cdd_f: float
    sigma_vgs_v: float
    sigma_vt_v: float

    @property
    def gm_s(self):
        return self.gm_id * self.id_a

    @property
    def ft_hz(self):
        return self.gm_s / (2 * math.pi * self.cgg_f)


def held_out(row):
    """Every other point of a sweep is kept back from the fit."""
    return round(row["vgs_v"] / mos.VGS_STEP_V) % 2 == 1


def body_formula(values, vsb, density):
    phi, g0, g1, g2, g3, low, high = values
    decade = np.clip(np.log10(density), low, high)
    return (g0 + decade * (g1 + decade * (g2 + decade * g3))) * (np.sqrt(phi + vsb) - math.sqrt(phi))


def body_held_out(row):
    return any(math.isclose(row["vsb_v"], value, abs_tol=1e-9) for value in BODY_HELD_V)


def fit_body(rows):
    """The body parameters of one device, corner, length and width from the shifts that the fit may use."""
    used = [row for row in rows if not body_held_out(row)]
    if len(used) < 6:
        raise ModelError(f"{len(used)} body shifts are too few to fit")
    vsb = np.array([row["vsb_v"] for row in used])
    density = np.array([row["density_ua_um"] for row in used])
    shift = np.array([row["dvgs_v"] for row in used])
    decades = (float(np.log10(density.min())), float(np.log10(density.max())))
    solution = least_squares(lambda values: body_formula([*values, *decades], vsb, density) - shift,
                             [0.8, 0.3, 0.0, 0.0, 0.0], bounds=([0.05, 0.0, -1.0, -1.0, -1.0], [3.0, 3.0, 1.0, 1.0, 1.0]))
    return rounded([*solution.x, *decades])


def fit_curve(rows, temp_c, fingers, body):
    """The curve of one device, corner, length, width and drain voltage from the points that the fit may use."""
    first = rows[0]
    used = [row for row in rows if row["id_ua_um"] >= FLOOR_UA_UM and not held_out(row)]
    if len(used) < 8:
        raise ModelError(f"{first['device']} {first['corner']} l={first['l_um']:g} w={first['w_um']:g} "
                         f"vds={first['vds_v']:g}: {len(used)} points above the floor, too few to fit")
    vgs = np.array([row["vgs_v"] for row in used])
    density = np.array([row["id_ua_um"] for row in used])
    gm_id = np.array([row["gm_id"] for row in used])
    ut = BOLTZMANN_V_K * (temp_c + 273.15)
    shell = Curve(first["device"], first["corner"], first["l_um"], first["w_um"], first["vds_v"], temp_c,
                  STARTS[0], (4.0, 2.0, 0.1), {}, (0.0,) * 4)

    def with_current(values):
        return Curve(shell.device, shell.corner, shell.l_um, shell.w_um, shell.vds_v, temp_c, tuple(values),
                     shell.vdsat, {}, shell.length)

    def current_residual(values):
        curve = with_current(values)
        with np.errstate(invalid="ignore", divide="ignore"):
            logs = curve.log_density(vgs)
            slopes = curve.gm_id(vgs)
        residual = np.concatenate([logs - np.log(density), GM_ID_WEIGHT * (slopes - gm_id) / gm_id])
        return np.nan_to_num(residual, nan=1e3, posinf=1e3, neginf=-1e3)

    # a few fixed starts, since short devices at low Vds have more than one local fit
    solution = min((least_squares(current_residual, start, bounds=([-0.5, 1.0, -1.0, -1.0, -10.0, -2.0, -2.0],
                                                                   [1.2, 3.0, 2.0, 1.0, 10.0, 5.0, 5.0]))
                    for start in STARTS), key=lambda result: result.cost)
    current = rounded(solution.x)
    curve = with_current(current)
    source, _ = curve.charges(vgs)

    vdsat_measured = np.array([row["vdsat_v"] for row in used])
    solution = least_squares(lambda c: ut * (c[0] + c[1] * source) / (1 + c[2] * source) / vdsat_measured - 1,
                             [4.0, 2.0, 0.1])
    vdsat = rounded(solution.x)

    capacitances = {}
    for name in CAPACITANCES:
        measured = np.array([row[f"{name}_ff_um"] for row in used])

        def solve(mapping):
            basis = capacitance_basis(mapping, vgs, shell.vds_v, ut)
            weights, *_ = np.linalg.lstsq(basis, measured, rcond=None)
            return basis @ weights / measured - 1, weights

        mapping = least_squares(lambda m: solve(m)[0], [current[0], current[1]], bounds=([-0.5, 0.3], [1.5, 3.0])).x
        _, weights = solve(mapping)
        capacitances[name] = rounded([*mapping, *weights])

    sensitivity = np.array([-row["dlnid_dl_um"] / row["gm_id"] for row in used])
    length, *_ = np.linalg.lstsq(length_basis(source, ut), sensitivity, rcond=None)

    floor = [row["id_ua_um"] for row in rows if row["id_ua_um"] >= FLOOR_UA_UM]
    return Curve(shell.device, shell.corner, shell.l_um, shell.w_um, shell.vds_v, temp_c, current, vdsat,
                 capacitances, rounded(length), rounded((min(floor), max(floor))),
                 (fingers["gg_ff_um"], fingers["gd_ff_um"], fingers["junction_ff_um"]), tuple(body))


def group(rows):
    found = {}
    for row in rows:
        found.setdefault((row["device"], row["corner"], row["l_um"], row["w_um"], row["vds_v"]), []).append(row)
    return found


def fit(rows, finger_rows, body_rows, corners):
    """Curves of every device, corner, length, width and drain voltage; corners maps names to temperatures."""
    body = {key: fit_body(members) for key, members in group(body_rows).items()}
    fingers = {}
    for row in finger_rows:
        key = (row["device"], row["corner"], row["l_um"], row["w_um"], row["vds_v"])
        if key in fingers:
            raise ModelError(f"the finger table holds {key} twice")
        fingers[key] = row
    curves = []
    for key, members in sorted(group(rows).items()):
        if key[1] not in corners:
            raise ModelError(f"corner {key[1]} of the table has no temperature")
        if key not in fingers:
            raise ModelError(f"the finger table has no row for {key}")
        if key not in body:
            raise ModelError(f"the body table has no rows for {key}")
        curves.append(fit_curve(sorted(members, key=lambda row: row["vgs_v"]), corners[key[1]], fingers[key],
                                body[key]))
    return Model(curves)


class Model:
    def __init__(self, curves, coefficients=None, body_limit=mos.VSB_V[-1]):
        self.curves = {(curve.device, curve.corner, curve.l_um, curve.w_um, curve.vds_v): curve for curve in curves}
        self.body_limit = body_limit
        if not self.curves:
            raise ModelError("the model has no curves")
        self._coefficients = coefficients

    @property
    def coefficients(self):
        if self._coefficients is None:
            try:
                self._coefficients = mismatch.coefficients()
            except mismatch.BudgetError as error:
                raise ModelError(str(error))
        return self._coefficients

    def grid(self, device, corner):
        """The characterised lengths, finger widths and drain voltages of one device and corner."""
        keys = [key for key in self.curves if key[0] == device and key[1] == corner]
        if not keys:
            known = sorted({(key[0], key[1]) for key in self.curves})
            raise ModelError(f"no curves for {device} at {corner}; the model has {known}")
        return tuple(sorted({key[index] for key in keys}) for index in (2, 3, 4))

    def curve(self, device, corner, l_um, vds_v, finger_um):
        """The curve at a characterised length, blended between the neighbouring widths and drain voltages."""
        lengths, widths, drains = self.grid(device, corner)
        length = next((value for value in lengths if math.isclose(value, l_um, rel_tol=1e-9)), None)
        if length is None:
            raise ModelError(f"l = {l_um:g} um is not a characterised length ({', '.join(f'{v:g}' for v in lengths)})")
        if not drains[0] - 1e-9 <= vds_v <= drains[-1] + 1e-9:
            raise ModelError(f"vds = {vds_v:g} V is outside the characterised {drains[0]:g} V to {drains[-1]:g} V")
        if not widths[0] * (1 - 1e-9) <= finger_um <= widths[-1] * (1 + 1e-9):
            raise ModelError(f"a finger of {finger_um:g} um is outside the characterised {widths[0]:g} um to "
                             f"{widths[-1]:g} um")

        def neighbours(values, value, scale):
            for known in values:
                if math.isclose(known, value, rel_tol=1e-9, abs_tol=1e-12):
                    return known, known, 0.0
            upper = next(index for index, known in enumerate(values) if known > value)
            low, high = values[upper - 1], values[upper]
            return low, high, (scale(value) - scale(low)) / (scale(high) - scale(low))

        def at_width(width):
            low, high, weight = neighbours(drains, vds_v, float)
            first = self.curves[(device, corner, length, width, low)]
            if weight == 0.0:
                return first
            return Blend(first, self.curves[(device, corner, length, width, high)], weight)

        low, high, weight = neighbours(widths, finger_um, math.log)
        if weight == 0.0:
            return at_width(low)
        return Blend(at_width(low), at_width(high), weight)

    def vgs_for_density(self, curve, density):
        low, high = curve.id_range
        if not low <= density <= high:
            raise ModelError(f"{density:.4g} uA/um is outside the fitted {low:.3g} to {high:.4g} uA/um")
        target = math.log(density)
        return brentq(lambda vgs: curve.log_density(vgs) - target, -0.3, mos.VGS_MAX_V + 0.3, xtol=1e-7)

    def vgs_for_gm_id(self, curve, gm_id):
        low = self.vgs_for_density(curve, curve.id_range[0])
        high = self.vgs_for_density(curve, curve.id_range[1])
        strongest, weakest = curve.gm_id(high), curve.gm_id(low)
        if not strongest <= gm_id <= weakest:
            raise ModelError(f"gm/Id = {gm_id:g} /V is outside the fitted {strongest:.3g} to {weakest:.3g} /V")
        return brentq(lambda vgs: curve.gm_id(vgs) - gm_id, low, high, xtol=1e-7)

    def sigma_vt(self, device, w_um, l_um, m=1):
        """Threshold sigma in V from the kit's Pelgrom coefficient alone."""
        return self.coefficients[device]["delvto"] / math.sqrt(w_um * l_um * m)

    def sigma_vgs(self, curve, device, w_um, l_um, vgs, m=1):
        """Vgs sigma at a fixed current: threshold, current factor, and the width and length deviation of one draw."""
        factors = self.coefficients[device]
        area = w_um * l_um * m
        slope = curve.gm_id(vgs)
        threshold = factors["delvto"] / math.sqrt(area)
        current = factors["factuo"] / math.sqrt(area) / slope
        width = factors["dw_um"] / w_um / slope / math.sqrt(m)
        length = factors["dl_um"] * abs(curve.dvgs_dl(vgs)) / math.sqrt(m)
        return math.sqrt(threshold ** 2 + current ** 2 + width ** 2 + length ** 2)

    def point(self, device, corner, l_um, w_um, vds_v, vgs_v=None, id_a=None, fingers=1, m=1, vsb_v=0.0):
        """The operating point at a given Vgs or a given current (one of them); w_um is the width of all fingers.

        vsb_v lifts the source above the bulk, which shifts the threshold; every other figure is taken at the
        same current as without it.
        """
        if (vgs_v is None) == (id_a is None):
            raise ModelError("give either vgs or the current")
        if not w_um > 0 or not m >= 1 or not (isinstance(fingers, int) and fingers >= 1):
            raise ModelError(f"w = {w_um!r} um, ng = {fingers!r} and m = {m!r} are not a device")
        if not 0.0 <= vsb_v <= self.body_limit + 1e-9:
            raise ModelError(f"vsb = {vsb_v:g} V is outside the characterised 0 V to {self.body_limit:g} V")
        curve = self.curve(device, corner, l_um, vds_v, w_um / fingers)
        width = w_um * m
        if id_a is not None:
            if not id_a > 0:
                raise ModelError(f"current {id_a!r} A is not positive")
            vgs_v = self.vgs_for_density(curve, 1e6 * id_a / width)
            shift = float(curve.body_shift(vsb_v, 1e6 * id_a / width))
        else:
            # the shift depends weakly on the current it sets, so a few passes settle it
            given, shift = vgs_v, 0.0
            for _ in range(5):
                vgs_v = given - shift
                shift = float(curve.body_shift(vsb_v, max(float(curve.density(vgs_v)), curve.id_range[0])))
            vgs_v = given - shift
        density = float(curve.density(vgs_v))
        low, high = curve.id_range
        if not low * (1 - 1e-6) <= density <= high * (1 + 1e-6):
            raise ModelError(f"vgs = {vgs_v:g} V gives {density:.4g} uA/um, outside the fitted {low:.3g} to "
                             f"{high:.4g} uA/um")
        finger = w_um / fingers
        shared_gg, shared_gd, junction = (m * finger * value for value in curve.fingers)
        cgg, cgd, cdd = (width * curve.capacitance(name, vgs_v) for name in CAPACITANCES)
        cgg -= (fingers - 1) * shared_gg
        cgd -= (fingers - 1) * shared_gd
        cdd -= (fingers - 1) * shared_gd + (fingers // 2) * junction
        return OperatingPoint(
            device, corner, l_um, w_um, vds_v, float(vgs_v + shift), 1e-6 * density * width, float(curve.gm_id(vgs_v)),
            float(curve.vdsat_v(vgs_v)), 1e-15 * cgg, 1e-15 * cgd, 1e-15 * cdd,
            self.sigma_vgs(curve, device, w_um, l_um, vgs_v, m), self.sigma_vt(device, w_um, l_um, m))

    def on_resistance(self, device, corner, l_um, w_um, vgs_v, fingers=1, m=1, vsb_v=0.0):
        """The resistance of a switch in deep triode, from the lowest characterised Vds."""
        vds = self.grid(device, corner)[2][0]
        point = self.point(device, corner, l_um, w_um, vds, vgs_v=vgs_v, fingers=fingers, m=m, vsb_v=vsb_v)
        return vds / point.id_a

    def size(self, device, corner, l_um, id_a, gm_id, vds_v, finger_um, vsb_v=0.0):
        """The width that carries id_a at the given gm/Id, in fingers of about finger_um."""
        curve = self.curve(device, corner, l_um, vds_v, finger_um)
        width = 1e6 * id_a / float(curve.density(self.vgs_for_gm_id(curve, gm_id)))
        fingers = max(1, round(width / finger_um))
        # the fingers come out a little wider or narrower than asked, which moves the density again
        for _ in range(3):
            curve = self.curve(device, corner, l_um, vds_v, width / fingers)
            width = 1e6 * id_a / float(curve.density(self.vgs_for_gm_id(curve, gm_id)))
        return self.point(device, corner, l_um, width, vds_v, id_a=id_a, fingers=fingers, vsb_v=vsb_v)

    def parameters(self):
        return [self.curves[key].parameters() for key in sorted(self.curves)]

    @classmethod
    def from_parameters(cls, entries, coefficients=None):
        return cls([Curve.from_parameters(entry) for entry in entries], coefficients)


def worst(values, sense):
    """The (corner, value) of a mapping of corner names to values with the greatest ('max') or least ('min') value."""
    if sense not in ("max", "min"):
        raise ModelError(f"sense {sense!r} is neither max nor min")
    if not values:
        raise ModelError("no corners to pick from")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"{corner}: {value!r} is not a finite number")
    pick = max if sense == "max" else min
    corner = pick(sorted(values), key=lambda name: values[name])
    return corner, values[corner]


@dataclass(frozen=True)
class FitError:
    device: str
    corner: str
    quantity: str
    error: float
    bound: float
    where: str

    @property
    def passes(self):
        return abs(self.error) <= self.bound


def measured_and_modelled(curve, row):
    vgs = row["vgs_v"]
    density = float(curve.density(vgs))
    gm_id = float(curve.gm_id(vgs))
    cgg = curve.capacitance("cgg", vgs)
    pairs = {
        "id": (row["id_ua_um"], density),
        "gm_id": (row["gm_id"], gm_id),
        "vdsat": (row["vdsat_v"], float(curve.vdsat_v(vgs))),
        "cgg": (row["cgg_ff_um"], cgg),
        "cgd": (row["cgd_ff_um"], curve.capacitance("cgd", vgs)),
        "cdd": (row["cdd_ff_um"], curve.capacitance("cdd", vgs)),
        "ft": (row["ft_ghz"], 1e-9 * gm_id * 1e-6 * density / (2 * math.pi * 1e-15 * cgg)),
    }
    errors = {name: 100 * (model / measured - 1) for name, (measured, model) in pairs.items()}
    # the length term of the Vgs sigma, in mV, as the kit's 2 nm length deviation makes it
    dl_um = 2e-3
    errors["sigma_l_mv"] = 1e3 * dl_um * (curve.dvgs_dl(vgs) + row["dlnid_dl_um"] / row["gm_id"])
    return errors


def fit_errors(model, rows, body_rows=(), bounds=BOUNDS):
    """The largest error of each quantity for each device and corner, on the points that the fit did not use."""
    worst_seen = {}
    for row in body_rows:
        if not body_held_out(row):
            continue
        curve = model.curve(row["device"], row["corner"], row["l_um"], row["vds_v"], row["w_um"])
        error = 1e3 * (float(curve.body_shift(row["vsb_v"], row["density_ua_um"])) - row["dvgs_v"])
        key = (row["device"], row["corner"], "body_mv")
        if key not in worst_seen or abs(error) > abs(worst_seen[key][0]):
            worst_seen[key] = (error, f"l {row['l_um']:g} um, w {row['w_um']:g} um, vds {row['vds_v']:g} V, "
                                      f"vsb {row['vsb_v']:g} V, {row['density_ua_um']:g} uA/um")
    for row in rows:
        if not held_out(row) or row["id_ua_um"] < FLOOR_UA_UM:
            continue
        curve = model.curve(row["device"], row["corner"], row["l_um"], row["vds_v"], row["w_um"])
        low, high = curve.id_range
        if not low <= row["id_ua_um"] <= high:
            continue
        for quantity, error in measured_and_modelled(curve, row).items():
            key = (row["device"], row["corner"], quantity)
            if key not in worst_seen or abs(error) > abs(worst_seen[key][0]):
                worst_seen[key] = (error, f"l {row['l_um']:g} um, w {row['w_um']:g} um, vds {row['vds_v']:g} V, "
                                          f"vgs {row['vgs_v']:g} V")
    if not worst_seen:
        raise ModelError("no held-back points to measure the fit on")
    return [FitError(device, corner, quantity, error, bounds[quantity], where)
            for (device, corner, quantity), (error, where) in sorted(worst_seen.items())]
