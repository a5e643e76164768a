"""Device topology of the drawn cells.

Sizes live in design/sizing.json; the nets of each device live here, so the
schematic, the layout and the checks read one description.
"""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    group: str


@dataclass(frozen=True)
class Resistor:
    name: str
    kind: str
    plus: str
    minus: str
    body: str
    group: str


def _n(name, drain, gate, source, group):
    return Device(name, "nmos", drain, gate, source, "vss", group)


def _p(name, drain, gate, source, group):
    return Device(name, "pmos", drain, gate, source, "vdd", group)


def _rppd(name, plus, minus, group):
    return Resistor(name, "rppd", plus, minus, "vss", group)


COMPARATOR_PORTS = ("vdd", "vss", "vip", "vin", "refp", "refn", "ibias", "clk", "q", "qb")

COMPARATOR = (
    # bias and tails
    _n("mb", "ibias", "ibias", "vss", "bias"),
    _n("mta", "ta", "ibias", "vss", "bias"),
    _n("mtb", "tb", "ibias", "vss", "bias"),
    # input pairs: a compares vip with refp, b compares refn with vin
    _n("m1a", "on", "vip", "ta", "pair"),
    _n("m2a", "op", "refp", "ta", "pair"),
    _n("m1b", "op", "vin", "tb", "pair"),
    _n("m2b", "on", "refn", "tb", "pair"),
    # preamplifier loads
    _p("mlp", "on", "on", "vdd", "load"),
    _p("mln", "op", "op", "vdd", "load"),
    # strongarm latch
    _n("mc", "tl", "clk", "vss", "latch"),
    _n("mi1", "x1", "op", "tl", "latch"),
    _n("mi2", "x2", "on", "tl", "latch"),
    _n("mn1", "lo1", "lo2", "x1", "latch"),
    _n("mn2", "lo2", "lo1", "x2", "latch"),
    _p("mp1", "lo1", "lo2", "vdd", "latch"),
    _p("mp2", "lo2", "lo1", "vdd", "latch"),
    _p("mr1", "lo1", "clk", "vdd", "reset"),
    _p("mr2", "lo2", "clk", "vdd", "reset"),
    _p("mr3", "x1", "clk", "vdd", "reset"),
    _p("mr4", "x2", "clk", "vdd", "reset"),
    # inverters between the latch and the sr latch
    _p("msp", "s", "lo1", "vdd", "logic"),
    _n("msn", "s", "lo1", "vss", "logic"),
    _p("mrp", "r", "lo2", "vdd", "logic"),
    _n("mrn", "r", "lo2", "vss", "logic"),
    # sr latch of two nor gates
    _p("mqp1", "qa", "r", "vdd", "logic"),
    _p("mqp2", "sq", "sqb", "qa", "logic"),
    _n("mqn1", "sq", "r", "vss", "logic"),
    _n("mqn2", "sq", "sqb", "vss", "logic"),
    _p("mbp1", "qba", "s", "vdd", "logic"),
    _p("mbp2", "sqb", "sq", "qba", "logic"),
    _n("mbn1", "sqb", "s", "vss", "logic"),
    _n("mbn2", "sqb", "sq", "vss", "logic"),
    # output buffers
    _p("mop", "q", "sqb", "vdd", "output"),
    _n("mon", "q", "sqb", "vss", "output"),
    _p("mobp", "qb", "sq", "vdd", "output"),
    _n("mobn", "qb", "sq", "vss", "output"),
)

COMPARATOR_AVERAGING_PORTS = ("vdd", "vss", "vip", "vin", "refp", "refn", "clk", "q", "qb")

COMPARATOR_AVERAGING = (
    # averaging network: a = (vip + refn) / 2, b = (vin + refp) / 2
    _rppd("vipa", "vip", "a", "network"),
    _rppd("refna", "refn", "a", "network"),
    _rppd("vinb", "vin", "b", "network"),
    _rppd("refpb", "refp", "b", "network"),
    # first stage, integrates the pair current onto fa and fb
    _n("t1", "cs", "clk", "vss", "stage1"),
    _n("m1", "fa", "a", "cs", "stage1"),
    _n("m2", "fb", "b", "cs", "stage1"),
    _p("pa", "fa", "clk", "vdd", "stage1"),
    _p("pb", "fb", "clk", "vdd", "stage1"),
    # second stage, latches once fa or fb falls
    _n("ck", "clkb", "clk", "vss", "stage2"),
    _p("cp", "clkb", "clk", "vdd", "stage2"),
    _p("t2", "t2", "clkb", "vdd", "stage2"),
    _n("da", "op", "fa", "vss", "stage2"),
    _n("db", "on", "fb", "vss", "stage2"),
    _n("ln1", "op", "on", "vss", "stage2"),
    _n("ln2", "on", "op", "vss", "stage2"),
    _p("lp1", "op", "on", "t2", "stage2"),
    _p("lp2", "on", "op", "t2", "stage2"),
    # inverters
    _p("sp", "sn", "op", "vdd", "logic"),
    _n("sn", "sn", "op", "vss", "logic"),
    _p("rp", "rn", "on", "vdd", "logic"),
    _n("rn", "rn", "on", "vss", "logic"),
    # sr latch of two nand gates, which drives the outputs
    _p("qp1", "q", "sn", "vdd", "logic"),
    _p("qp2", "q", "qb", "vdd", "logic"),
    _n("qn1", "q", "sn", "na", "logic"),
    _n("qn2", "na", "qb", "vss", "logic"),
    _p("bp1", "qb", "rn", "vdd", "logic"),
    _p("bp2", "qb", "q", "vdd", "logic"),
    _n("bn1", "qb", "rn", "nb", "logic"),
    _n("bn2", "nb", "q", "vss", "logic"),
    # the losing side pulls its output low at once, so both outputs fall within one gate of op and on
    _n("kq", "q", "on", "vss", "logic"),
    _n("kqb", "qb", "op", "vss", "logic"),
)

TAPS = tuple(f"tap{index}" for index in range(1, 16))

LADDER_PORTS = ("vrefp", "vrefn", *TAPS, "vss")

# r1 sits at vrefn, so tap k lies k segments above it
LADDER = tuple(_rppd(f"r{index}", node, above, "ladder")
               for index, (node, above) in enumerate(zip(("vrefn", *TAPS), (*TAPS, "vrefp")), 1))

CLOCK_BUFFER_PORTS = ("vdd", "vss", "clk", "clkbuf")

CLOCK_BUFFER = (
    _p("p1", "clkn", "clk", "vdd", "buffer"),
    _n("n1", "clkn", "clk", "vss", "buffer"),
    _p("p2", "clkbuf", "clkn", "vdd", "driver"),
    _n("n2", "clkbuf", "clkn", "vss", "driver"),
)


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: tuple


COMPARATORS = 15

QUANTIZER_PORTS = ("vdd", "vss", "vip", "vin", "vrefp", "vrefn", "clk", *(f"d{k}" for k in range(1, COMPARATORS + 1)))


def quantizer(comparator_cells=None):
    """The quantizer's instances; comparator_cells maps k to a cell other than comparator_averaging."""
    cells = comparator_cells or {}
    instances = [Instance("xladder", "ladder", LADDER_PORTS),
                 Instance("xclock", "clock_buffer", ("vdd", "vss", "clk", "clkbuf"))]
    for k in range(1, COMPARATORS + 1):
        # comparator k compares with tap k above tap 16 - k; qb stays inside
        nets = ("vdd", "vss", "vip", "vin", f"tap{k}", f"tap{16 - k}", "clkbuf", f"d{k}", f"qb{k}")
        instances.append(Instance(f"x{k}", cells.get(k, "comparator_averaging"), nets))
    return tuple(instances)
