"""Equation model of comparator_averaging and its ladder, judged on the fitted device model."""

import math
from dataclasses import dataclass, field

from scipy.optimize import brentq

from nunquant import device_model, mos, study, topology

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 500e6
# the decision benches: 5 mV past threshold, the step 0.9 ns before the sampling edge
OVERDRIVE_V = 0.005
STEP_TO_EDGE_S = 0.9e-9
# largest step of a - b: tap 1 from +FS to 5 mV below threshold 1, and the loop's 250 mV step
FULL_SCALE_STEP_V = (0.4 + 0.35 + 0.005) / 2
LOOP_STEP_V = 0.25 / 2
DECISION_CORNERS = ("ss_cold", "ss_hot")
CURRENT_CORNERS = ("tt", "ff_hot")
OFFSET_CORNERS = ("tt", "ss_cold")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
VCMS = (0.57, 0.6, 0.63)
# lowest pair level of the decision rows, (0.57 V + 0.6 V) / 2, and the level at vcm 0.6 V
PAIR_LOW_V = 0.585
PAIR_MID_V = 0.6
# between decisions the tail switch is off and the pair's source floats up until the pair barely conducts
IDLE_VGS_V = 0.15
# the model's Vgs and Vds reach only as far as the characterisation
VGS_MAX_V = 1.2
VDS_MIN_V = 0.02
VDS_MAX_V = 1.2
# wiring on each internal node before the layout, and the bench's load on q and qb
WIRE_F = 1.0e-15
OUTPUT_LOAD_F = 10e-15
# rppd capacitance to the substrate, from the kit's resistor model (area and perimeter terms)
RPPD_AREA_F_UM2 = 0.09e-15
RPPD_PERIMETER_F_UM = 0.025e-15
RPPD_HEAD_UM = 0.86
# rppd mismatch of the kit: relative sheet sigma times root area, and absolute width and length sigma
RPPD_SHEET_MISMATCH = 0.015
RPPD_EDGE_MISMATCH_UM = 0.01
COMPARATORS = 15


class SizingModelError(ValueError):
    pass


@dataclass(frozen=True)
class Calibration:
    """Cell-level factors fitted to ngspice runs of calibration sizings; 1 and 0 leave the equations alone."""
    # first-stage gain: gm/Id of the pair times (swing + release x the fall of fa at which da lets go)
    swing_v: float = 0.0
    release: float = 1.0
    # capacitance at a and b: per um2 of pair gate at each corner and per um of pair width; none leaves the
    # pair's gate capacitance between decisions
    network_area: tuple = ()
    network_width: float = 0.0
    # offset power: factors of the pair's part and of the second stage's part referred through the gain
    offset_first: float = 1.0
    offset_second: float = 1.0
    integration: float = 1.0
    regeneration: float = 1.0
    logic: float = 1.0
    delay_s: float = 0.0
    # supply current: factors of the clocked charge and of the second stage's overlap at each corner
    current: tuple = ()
    overlap: tuple = ()
    # noise power: factors of the pair's, the network's and the precharged nodes' parts
    noise: tuple = ()

    def as_dict(self):
        found = dict(self.__dict__)
        for name in ("network_area", "current", "overlap", "noise"):
            found[name] = dict(getattr(self, name))
        return found


@dataclass
class Figures:
    """Model figures of one sizing; times in s, voltages in V, currents in A, area in um2."""
    decision_s: dict = field(default_factory=dict)
    loop_step_s: dict = field(default_factory=dict)
    integration_s: dict = field(default_factory=dict)
    gain: dict = field(default_factory=dict)
    offset_v: dict = field(default_factory=dict)
    supply_a: dict = field(default_factory=dict)
    first_line_a: dict = field(default_factory=dict)
    ladder_a: dict = field(default_factory=dict)
    noise_v: dict = field(default_factory=dict)
    settling_v: dict = field(default_factory=dict)
    signal_v: dict = field(default_factory=dict)
    precharge_s: dict = field(default_factory=dict)
    held: dict = field(default_factory=dict)
    threshold_v: float = 0.0
    input_load_a: float = 0.0
    network_ohms: float = 0.0
    cell_area_um2: float = 0.0
    ladder_area_um2: float = 0.0
    parts: dict = field(default_factory=dict)

    @property
    def area_um2(self):
        return COMPARATORS * self.cell_area_um2 + self.ladder_area_um2


def cell_area(sizes):
    kinds = {device.name: device.kind for device in topology.COMPARATOR_AVERAGING}
    missing = sorted(set(kinds) - set(sizes))
    if missing:
        raise SizingModelError(f"no sizes for {', '.join(missing)}")
    return study.LAYOUT_FACTOR * sum(study.footprint(sizes[name], kinds[name]) for name in kinds)


def ladder_area(segments):
    return study.LAYOUT_FACTOR * sum(study.footprint(size, "rppd") for size in segments)


def residual(step_v, tau_network_s, window_s=0.0):
    """What is left of a step of a - b at the sampling edge, or its mean over a window that starts there."""
    edge = step_v * math.exp(-STEP_TO_EDGE_S / tau_network_s)
    if window_s <= 0:
        return edge
    return edge * tau_network_s / window_s * (1 - math.exp(-window_s / tau_network_s))


def signal(pieces, step_v, calibration):
    """The half overdrive less the mean residual of the step over the time the first stage drives the latch."""
    left = OVERDRIVE_V / 2
    for _ in range(4):
        if left <= 0:
            return 0.0
        start = pieces["gain"] * left * pieces["handover"]
        regeneration = pieces["tau_s"] * math.log(max(pieces["vdd"] / 2 / start, 1.0))
        window = (calibration.integration * pieces["integration_s"]
                  + calibration.regeneration * (pieces["lift_s"] + regeneration))
        left = OVERDRIVE_V / 2 - residual(step_v, pieces["tau_network_s"], window)
    return max(left, 0.0)


def decision_time(pieces, step_v, calibration):
    """Clock to q after a step of a - b 0.9 ns before the edge; infinite where the step is not forgotten."""
    left = signal(pieces, step_v, calibration)
    if left <= 0:
        return math.inf
    start = pieces["gain"] * left * pieces["handover"]
    regeneration = pieces["tau_s"] * math.log(max(pieces["vdd"] / 2 / start, 1.0))
    return (calibration.delay_s + calibration.integration * pieces["integration_s"]
            + calibration.regeneration * (pieces["lift_s"] + regeneration) + calibration.logic * pieces["logic_s"])


class Judge:
    """Figures of one sizing at the corners from the fitted device and rppd models."""

    def __init__(self, devices, calibration=Calibration()):
        self.mos = devices.mos
        self.rppd = devices.rppd
        self.calibration = calibration
        self._fitted = {}
        try:
            self.corners = mos.corner_set(CORNERS)
        except (mos.MosError, mos.spice.SimulationError) as error:
            raise SizingModelError(str(error))

    def point(self, kind, corner, size, vds, **bias):
        vds = min(max(vds, VDS_MIN_V), VDS_MAX_V)
        try:
            if "vgs_v" in bias:
                # a switch fully on or off may lie past the densities the curve was fitted to, so it is taken
                # at the nearest fitted density; that reads an on current up to a tenth low
                floor, ceiling = self._bounds(kind, corner, size["l"], vds, size["w"] / int(size["ng"]))
                bias["vgs_v"] = max(min(bias["vgs_v"], VGS_MAX_V, ceiling), floor)
            return self.mos.point(kind, corner, size["l"], size["w"], vds, fingers=int(size["ng"]), **bias)
        except device_model.ModelError as error:
            raise SizingModelError(f"{kind} {size['w']:g}/{size['l']:g} at {corner}: {error}")

    def _bounds(self, kind, corner, length, vds, finger):
        key = (kind, corner, length, round(vds, 4), round(finger, 4))
        if key not in self._fitted:
            curve = self.mos.curve(kind, corner, length, vds, finger)
            self._fitted[key] = (self.mos.vgs_for_density(curve, curve.id_range[0] * (1 + 1e-3)),
                                 self.mos.vgs_for_density(curve, curve.id_range[1] * (1 - 1e-3)))
        return self._fitted[key]

    def resistor(self, size, corner):
        section, temperature = self.corners[corner].res, self.corners[corner].temp
        try:
            one = self.rppd.resistance(size["w"], size["l"], section, temperature)
        except ValueError as error:
            raise SizingModelError(f"rppd {size['w']:g}/{size['l']:g} at {corner}: {error}")
        return size["segments"] * one

    def network_capacitance(self, size):
        """Capacitance of one network resistor to the substrate, all segments, in F."""
        width, length = size["w"], size["l"] + RPPD_HEAD_UM
        return size["segments"] * (RPPD_AREA_F_UM2 * width * length + RPPD_PERIMETER_F_UM * 2 * (width + length))

    def network_mismatch(self, size):
        """Relative sigma of one network resistor."""
        width, length = size["w"], size["l"]
        one = math.sqrt((RPPD_SHEET_MISMATCH / math.sqrt(width * length)) ** 2
                        + (RPPD_EDGE_MISMATCH_UM / width) ** 2 + (RPPD_EDGE_MISMATCH_UM / length) ** 2)
        return one / math.sqrt(size["segments"])

    def first_stage(self, sizes, corner, level, clock=None):
        """Source voltage and current of the pair just after the rising edge, fa and fb at the supply."""
        vdd = self.corners[corner].vdd
        clock = vdd if clock is None else clock
        tail, pair = sizes["t1"], sizes["m1"]

        def balance(source):
            switch = self.point("nmos", corner, tail, source, vgs_v=clock).id_a
            device = self.point("nmos", corner, pair, vdd - source, vgs_v=level - source, vsb_v=source)
            return switch - 2 * device.id_a

        low, high = VDS_MIN_V, level - 0.25
        try:
            if balance(low) > 0:
                source = low
            else:
                # a weak tail lifts the source until the pair sits near its threshold
                if balance(high) < 0:
                    high = level - 0.12
                if balance(high) < 0:
                    raise SizingModelError(f"the tail switch carries less than the pair at {corner}")
                source = brentq(balance, low, high, xtol=1e-3)
        except device_model.ModelError as error:
            raise SizingModelError(str(error))
        return source, self.point("nmos", corner, pair, vdd - source, vgs_v=level - source, vsb_v=source)

    def evaluate(self, sizes, ladder_current_a=None, ladder=None):
        """Every figure of one comparator sizing, with the ladder's figures where a ladder is given."""
        figures = Figures()
        network = sizes["vipa"]
        for name in ("refna", "vinb", "refpb"):
            if sizes[name] != network:
                raise SizingModelError(f"network resistor {name} differs from vipa")
        figures.network_ohms = self.resistor(network, "tt")
        figures.cell_area_um2 = cell_area(sizes)
        for corner in CORNERS:
            self._corner(sizes, corner, figures)
        for corner in CURRENT_CORNERS:
            figures.first_line_a[corner] = COMPARATORS * figures.supply_a[corner]
        resistance = {corner: self.resistor(network, corner) for corner in CORNERS}
        if ladder is not None:
            figures.ladder_area_um2 = ladder.area_um2
            figures.threshold_v = ladder.threshold_error(self, network)
            for corner in CURRENT_CORNERS:
                figures.ladder_a[corner] = ladder.supply(self, corner, network)
                figures.first_line_a[corner] += figures.ladder_a[corner]
        # loop-filter load at full scale, vcm 0.63 V, from the lowest network resistance
        lowest = min(resistance.values())
        figures.input_load_a = sum(abs(0.63 + 0.2 - (0.4 + 0.025 * (16 - k))) for k in range(1, 16)) / (2 * lowest)
        return figures

    def _corner(self, sizes, corner, figures):
        calibration = self.calibration
        vdd = self.corners[corner].vdd
        kelvin = self.corners[corner].temp + 273.15
        parts = figures.parts.setdefault(corner, {})

        # first stage
        source, pair = self.first_stage(sizes, corner, PAIR_LOW_V)
        per_side = pair.id_a
        tail2 = self.point("pmos", corner, sizes["t2"], 0.35, vgs_v=vdd)
        # t2 feeds each output through its latch device, which is fully on while both outputs are low
        second = min(tail2.id_a / 2, self.point("pmos", corner, sizes["lp1"], 0.35, vgs_v=vdd).id_a)
        release = self._release(sizes["da"], corner, second, vdd)
        precharge = self.point("pmos", corner, sizes["pa"], vdd - release / 2, vgs_v=0.0)
        driver = self.point("nmos", corner, sizes["da"], 0.1, vgs_v=vdd - release / 2)
        node_f = pair.cdd_f + precharge.cdd_f + driver.cgg_f + WIRE_F
        recharge = self.point("pmos", corner, sizes["pa"], vdd / 2, vgs_v=vdd)
        figures.precharge_s[corner] = node_f * vdd / recharge.id_a
        integration = node_f * release / per_side
        gain = pair.gm_id * (calibration.swing_v + calibration.release * release)

        # network settling at the pair
        idle = self.point("nmos", corner, sizes["m1"], vdd - PAIR_LOW_V + IDLE_VGS_V, vgs_v=IDLE_VGS_V)
        network_r = self.resistor(sizes["vipa"], corner)
        node_a = idle.cgg_f + self.network_capacitance(sizes["vipa"]) + WIRE_F
        if calibration.network_area:
            pair_size = sizes["m1"]
            node_a = (dict(calibration.network_area)[corner] * pair_size["w"] * pair_size["l"]
                      + calibration.network_width * pair_size["w"])
        tau_network = network_r / 2 * node_a
        figures.settling_v[corner] = residual(FULL_SCALE_STEP_V, tau_network)

        # second stage regeneration around half supply
        pull_down = self.point("nmos", corner, sizes["da"], vdd / 2, vgs_v=vdd - release)
        latch_n = self.point("nmos", corner, sizes["ln1"], vdd / 2, vgs_v=vdd / 2)
        latch_p = self.point("pmos", corner, sizes["lp1"], vdd / 2, vgs_v=vdd / 2)
        inverter_p = self.point("pmos", corner, sizes["sp"], vdd / 2, vgs_v=vdd / 2)
        inverter_n = self.point("nmos", corner, sizes["sn"], vdd / 2, vgs_v=vdd / 2)
        kill = self.point("nmos", corner, sizes["kqb"], vdd / 2, vgs_v=vdd / 2)
        node_o = (pull_down.cdd_f + latch_n.cdd_f + latch_p.cdd_f + latch_n.cgg_f + latch_p.cgg_f
                  + inverter_p.cgg_f + inverter_n.cgg_f + kill.cgg_f + WIRE_F)
        transconductance = latch_n.gm_s + latch_p.gm_s
        tau = node_o / transconductance
        lift = node_o * latch_n.vgs_v / second
        handover = pull_down.gm_s / transconductance

        # output logic: the inverter into the nand gate, and the nand or the pull-down into the load
        nand_p = self.point("pmos", corner, sizes["qp1"], vdd / 2, vgs_v=vdd)
        nand_n = self.point("nmos", corner, sizes["qn1"], vdd / 2, vgs_v=vdd)
        inverter_on = self.point("nmos", corner, sizes["sn"], vdd / 2, vgs_v=vdd)
        kill_on = self.point("nmos", corner, sizes["kq"], vdd / 2, vgs_v=vdd)
        node_s = inverter_p.cdd_f + inverter_n.cdd_f + nand_p.cgg_f + nand_n.cgg_f + WIRE_F
        node_q = (OUTPUT_LOAD_F + 2 * nand_p.cdd_f + nand_n.cdd_f + kill_on.cdd_f + nand_p.cgg_f + nand_n.cgg_f
                  + WIRE_F)
        rising = node_s * vdd / 2 / inverter_on.id_a + node_q * vdd / 2 / nand_p.id_a
        falling = node_q * vdd / 2 / kill_on.id_a
        logic = max(rising, falling)

        pieces = {"vdd": vdd, "integration_s": integration, "lift_s": lift, "tau_s": tau, "gain": gain,
                  "handover": handover, "logic_s": logic, "tau_network_s": tau_network}
        figures.signal_v[corner] = signal(pieces, FULL_SCALE_STEP_V, calibration)
        figures.decision_s[corner] = decision_time(pieces, FULL_SCALE_STEP_V, calibration)
        figures.loop_step_s[corner] = decision_time(pieces, LOOP_STEP_V, calibration)
        figures.integration_s[corner] = integration
        figures.gain[corner] = gain
        parts.update(pieces, release_v=release, pair_ua=1e6 * per_side, second_ua=1e6 * second,
                     node_f_ff=1e15 * node_f, node_o_ff=1e15 * node_o)

        # offset at taps 8 (pair and second stage) and 1 (with the network's ratio error)
        if corner in OFFSET_CORNERS:
            _, middle = self.first_stage(sizes, corner, PAIR_MID_V)
            da = self.point("nmos", corner, sizes["da"], vdd / 2, vgs_v=vdd - release)
            latch = math.hypot(latch_n.sigma_vgs_v * latch_n.gm_s, latch_p.sigma_vgs_v * latch_p.gm_s) / da.gm_s
            # both devices of each pair, doubled at the input for the network's halving
            first = 2 * math.sqrt(2) * middle.sigma_vgs_v
            second = 2 * math.sqrt(2) * math.hypot(da.sigma_vgs_v, latch) / gain
            ratio = self.network_mismatch(sizes["vipa"])
            # at tap 1 vip sits 0.35 V from refn, so a ratio error of the network moves a by a quarter of it
            network = 0.35 * ratio
            figures.offset_v[corner] = math.sqrt(calibration.offset_first * first ** 2
                                                 + calibration.offset_second * second ** 2 + network ** 2)
            parts.update(offset_first_v2=first ** 2, offset_second_v2=second ** 2, offset_pair_mv=1e3 * first,
                         offset_second_mv=2e3 * math.sqrt(2) * da.sigma_vgs_v / gain,
                         offset_latch_mv=2e3 * math.sqrt(2) * latch / gain, offset_network_mv=1e3 * network)

        # the noise row reads the first stage with clk at half supply, where pa and pb must hold fa and fb up
        _, held = self.first_stage(sizes, corner, PAIR_MID_V, clock=vdd / 2)
        load = self.point("pmos", corner, sizes["pa"], 0.35, vgs_v=vdd / 2)
        figures.held[corner] = load.id_a / held.id_a

        # input-referred noise over the integration's bandwidth, the pair and its loads at the row's half clock
        band = 1 / (2 * integration)
        thermal = 4 * BOLTZMANN * kelvin
        carried = self.point("pmos", corner, sizes["pa"], 0.35, id_a=held.id_a)
        # pair, loads, network resistors and the precharged nodes, each at the input, where a - b is half of it
        noise = {"pair": 4 * 2 * thermal / held.gm_s * band,
                 "load": 4 * 2 * thermal * carried.gm_s / held.gm_s ** 2 * band,
                 "network": 4 * 2 * thermal * network_r / 2 * band,
                 "sampled": 4 * 2 * BOLTZMANN * kelvin / node_f / gain ** 2}
        factors = dict(calibration.noise) or {name: 1.0 for name in noise}
        figures.noise_v[corner] = math.sqrt(sum(factors[name] * value for name, value in noise.items()))
        parts.update({f"noise_{name}_v2": value for name, value in noise.items()})

        # supply current at 500 MHz, every clocked node once a cycle and the second stage's overlap
        if corner in CURRENT_CORNERS:
            clock_n = self.point("nmos", corner, sizes["ck"], vdd / 2, vgs_v=vdd / 2)
            clock_p = self.point("pmos", corner, sizes["cp"], vdd / 2, vgs_v=vdd / 2)
            node_clkb = tail2.cgg_f + clock_n.cdd_f + clock_p.cdd_f + WIRE_F
            node_cs = self.point("nmos", corner, sizes["t1"], 0.1, vgs_v=vdd).cdd_f + pair.cgg_f
            charge = vdd * (2 * node_f + node_o + node_clkb + node_s + node_q) + source * node_cs
            overlap = 2 * second * (integration + lift)
            factor = dict(calibration.current).get(corner, 1.0)
            crossing = dict(calibration.overlap).get(corner, 1.0)
            figures.supply_a[corner] = CLOCK_HZ * (factor * charge + crossing * overlap)
            parts.update(charge_c=charge, overlap_c=overlap)

    def _release(self, size, corner, current, vdd):
        """How far fa falls before da lets op go: da at the current that each side of t2 delivers."""
        point = self.point("nmos", corner, size, 0.35, id_a=current)
        release = vdd - point.vgs_v
        if release <= 0.05:
            raise SizingModelError(f"da never holds op low against t2 at {corner}")
        return release


class LadderModel:
    """The pre-distorted ladder loaded by fifteen networks, at the corners of the resistor model."""

    def __init__(self, segments, current_a):
        self.segments = list(segments)
        self.current_a = current_a
        self.area_um2 = ladder_area(self.segments)

    def _taps(self, judge, network, corner, vcm):
        from nunquant import ladder

        segment_ohms = [judge.resistor(size, corner) for size in self.segments]
        return segment_ohms, ladder.tap_voltages(segment_ohms, judge.resistor(network, corner), vcm)

    def threshold_error(self, judge, network):
        from nunquant import ladder

        worst = 0.0
        for corner in CORNERS:
            for vcm in VCMS:
                _, taps = self._taps(judge, network, corner, vcm)
                worst = max(worst, float(max(abs(ladder.threshold_errors(taps)))))
        return worst

    def supply(self, judge, corner, network):
        """Current from vrefp at the input common mode that draws the most."""
        worst = 0.0
        for vcm in VCMS:
            segment_ohms, taps = self._taps(judge, network, corner, vcm)
            worst = max(worst, (0.8 - float(taps[-1])) / segment_ohms[-1])
        return worst
