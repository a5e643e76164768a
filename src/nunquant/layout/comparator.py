import sys
from pathlib import Path

import klayout.db as db

from nunquant import draw
from nunquant.layout import devices
from nunquant.layout.draw import PSD_MARGIN, TAP_HEIGHT, VIA_PAD, Canvas, Placed, Transistor
from nunquant.topology import COMPARATOR, COMPARATOR_PORTS

CELL = "comparator"

# spacing rules of the kit that set the rows
PSD_TO_GATE = 0.30
PSD_TO_NDIFF = 0.18
PSD_TO_NTAP = 0.03
POLY_SPACE = 0.18
POLY_TO_ACTIV = 0.07
METAL1_SPACE = 0.18
METAL_SPACE = 0.21
NWELL_TO_NDIFF = 0.31
NWELL_TO_NTAP = 0.24

DEVICE_GAP = 0.3
CENTRE_GAP = 0.4
TAIL_GAP = 0.75
LOAD_GAP = 0.6
COLUMN_PITCH = 1.05
TRACK_PITCH = 0.46
BRIDGE_VIA = 0.25
CROSSING = 0.5
BALANCE_STRAP = 0.6
STRAP_INSET = 0.45
RISER_PITCH = 0.5
GATE_PAD = 0.21
GATE_BAR = 0.16
STACK_PAD = 0.5
LINE = 0.21

# magic's strips stop short of the active edge along the finger and sit just inside it across
STRIP_END = 0.07
STRIP_SIDE = 0.02

# strap heights, from the edge of the active area they hang from or stand on
SOURCE_RISE = 0.5
DRAIN_DEPTHS = (0.6, 1.1)
TAIL_DEPTH = 1.4
NODE_DEPTH = 0.75
FIRST_TRACK = 0.72

TAILS = ("mta", "mb", "mtb")
LOADS = ("mln", "mlp")

# each input pair is split in halves and drawn abba in its own row
PAIR_ROWS = (("m1a", "m2a"), ("m1b", "m2b"))

# logic columns from the centre outwards, nmos under pmos
LEFT_COLUMNS = (("msn", "msp"), ("mbn1", "mbp1"), ("mbn2", "mbp2"), ("mon", "mop"))
RIGHT_COLUMNS = (("mrn", "mrp"), ("mqn1", "mqp1"), ("mqn2", "mqp2"), ("mobn", "mobp"))
CROSS_COLUMNS = (("mn1", "mp1"), ("mn2", "mp2"))

# metal3 tracks from the pmos row up, each as (left half, right half). A net on two levels crosses at the centre line.
TRACKS = (("lo1", "lo2"), ("lo2", "lo1"), ("s", "r"), ("sqb", "sq"), ("sq", "sqb"))


def read_sizes(root):
    return draw.load_sizing(Path(root) / "design" / "sizing.json", CELL)


def halves(name):
    return (f"{name}/0", f"{name}/1")


class Comparator:
    def __init__(self, root, work):
        table = read_sizes(root)
        self.topology = {device.name: device for device in COMPARATOR}
        self.sizes = {}
        for name, device in self.topology.items():
            size = table[name]
            self.sizes[name] = devices.Size(device.kind, size["w"], size["l"], int(size["ng"]))
        self.pairs = [name for row in PAIR_ROWS for name in row]
        self.check_sizes()

        # the drawn parts: every device once, the pair devices twice at half size
        self.parts = {}
        for name, size in self.sizes.items():
            if name in self.pairs:
                half = devices.Size(size.kind, size.width / 2, size.length, size.fingers // 2)
                for part in halves(name):
                    self.parts[part] = half
            else:
                self.parts[name] = size
        self.latch_row = [
            name for name, device in self.topology.items()
            if device.kind == "nmos" and name not in TAILS and name not in self.pairs
        ]
        self.pmos_row = [name for name, device in self.topology.items() if device.kind == "pmos"]

        self.canvas = Canvas(CELL)
        gds, names = devices.generate(list(self.parts.values()), CELL, work)
        self.load(gds, names)
        self.placed = {}

    def load(self, gds, names):
        layout = self.canvas.layout
        layout.read(str(gds))
        self.transistors = {}
        for size, name in names.items():
            cell = layout.cell(name)
            cell.flatten(True)
            self.transistors[size] = Transistor(layout, cell)
        layout.delete_cell(layout.cell(f"{CELL}_devices").cell_index())

    def check_sizes(self):
        # the straps below need these finger widths at least
        least = {
            tuple(self.pairs): SOURCE_RISE + max(DRAIN_DEPTHS) + 2 * VIA_PAD,
            ("mc", "mi1", "mi2"): TAIL_DEPTH + VIA_PAD,
            ("mn1", "mn2"): NODE_DEPTH + VIA_PAD,
            LOADS + TAILS: 2 * STRAP_INSET + RISER_PITCH,
        }
        for names, width in least.items():
            for name in names:
                if self.sizes[name].finger_width < width:
                    raise ValueError(f"{name}: fingers under {width} um are not drawn by this generator")
        for name in self.pairs:
            if self.sizes[name].fingers % 2:
                raise ValueError(f"{name}: an input device needs an even number of fingers")
        for nmos, pmos in LEFT_COLUMNS + RIGHT_COLUMNS + CROSS_COLUMNS:
            if self.sizes[nmos].fingers != 1 or self.sizes[pmos].fingers != 1:
                raise ValueError(f"{nmos}, {pmos}: gate columns take single-finger devices only")

    def build(self):
        self.plan_rows()
        self.place_devices()
        self.draw_taps()
        self.route_pairs()
        self.route_bias()
        self.route_latch()
        self.route_logic()
        self.draw_labels()
        box = self.canvas.top.dbbox()
        self.canvas.top.transform(db.DTrans(db.DVector(-box.left, -box.bottom)))
        return self.canvas

    # device geometry

    def transistor(self, part):
        return self.transistors[self.parts[part]]

    def width(self, part):
        return self.transistor(part).activ.width()

    def height(self, part):
        return self.transistor(part).activ.height()

    def gate_rise(self, part):
        transistor = self.transistor(part)
        return max(box.top for box in transistor.gate) - transistor.activ.top

    def poly_rise(self, part):
        transistor = self.transistor(part)
        return transistor.poly.top - transistor.activ.top

    def poly_drop(self, part):
        transistor = self.transistor(part)
        return transistor.activ.bottom - transistor.poly.bottom

    # floorplan

    def plan_rows(self):
        rows = {}
        rows["vss"] = TAP_HEIGHT / 2 + PSD_MARGIN
        rows["tail"] = rows["vss"] + TAP_HEIGHT / 2 + PSD_MARGIN + PSD_TO_GATE

        # tails lie on their side, the ibias line runs above them
        tail_top = rows["tail"] + max(self.width(name) for name in TAILS)
        rows["ibias"] = tail_top - STRIP_SIDE + METAL1_SPACE + LINE / 2
        first = halves(PAIR_ROWS[0][0])[0]
        rows["pair"] = max(
            rows["ibias"] + LINE / 2 + METAL1_SPACE - STRIP_END,
            tail_top + POLY_TO_ACTIV + self.poly_drop(first),
        )
        parts = [part for name in self.pairs for part in halves(name)]
        pair_height = max(self.height(part) for part in parts)
        rows["pair2"] = rows["pair"] + pair_height + self.poly_rise(first) + POLY_SPACE + self.poly_drop(first)
        pair_top = rows["pair2"] + pair_height
        gate_top = pair_top + max(self.gate_rise(part) for part in parts)
        pad_top = gate_top - GATE_BAR + GATE_PAD
        tap_bottom = max(pad_top + METAL1_SPACE + 0.02, pair_top + PSD_TO_GATE + PSD_MARGIN)
        rows["tie"] = tap_bottom + TAP_HEIGHT / 2

        # latch nmos hang from one line, pmos stand on the next, gates face each other
        latch_bottom = rows["tie"] + TAP_HEIGHT / 2 + PSD_MARGIN + PSD_TO_GATE
        rows["latch"] = latch_bottom + max(self.height(name) for name in self.latch_row)
        rise = max(self.poly_rise(name) for name in self.latch_row + self.pmos_row)
        rows["pmos"] = rows["latch"] + 2 * rise + POLY_SPACE
        rows["bridge"] = (rows["latch"] + rows["pmos"]) / 2
        heights = [self.width(name) if name in LOADS else self.height(name) for name in self.pmos_row]
        rows["pmos_top"] = rows["pmos"] + max(heights)
        rows["vdd"] = rows["pmos_top"] + PSD_TO_GATE + PSD_TO_NTAP + TAP_HEIGHT / 2
        rows["nwell"] = (rows["latch"] + rows["pmos"]) / 2
        if rows["pmos"] - rows["latch"] < 2 * NWELL_TO_NDIFF:
            raise ValueError("no room for the nwell edge between the latch and pmos rows")
        self.rows = rows
        self.source_levels = [rows["pair"] + SOURCE_RISE, rows["pair2"] + SOURCE_RISE]

        # metal3 tracks over the pmos row
        self.tracks = {}
        self.track_nets = {net for nets in TRACKS for net in nets}
        for index, nets in enumerate(TRACKS):
            level = rows["pmos"] + FIRST_TRACK + index * TRACK_PITCH
            for side, net in zip((-1, 1), nets):
                self.tracks[(net, side)] = level
        self.track_points = {}

    def place(self, part, centre, level, edge, rotation=None, mirror=False):
        transistor = self.transistor(part)
        if rotation is None:
            # pmos are mirrored so that their gate contacts face the nmos below
            rotation = db.DTrans.M0 if self.parts[part].kind == "pmos" else db.DTrans.R0
        rotation = db.DTrans(rotation)
        if mirror:
            rotation = db.DTrans(db.DTrans.M90) * rotation
        turned = rotation * transistor.activ
        dy = level - (turned.bottom if edge == "bottom" else turned.top)
        trans = db.DTrans(rotation, db.DVector(centre - turned.center().x, dy))
        self.canvas.top.insert(db.DCellInstArray(transistor.cell.cell_index(), trans))
        self.placed[part] = Placed(transistor, trans)

    def place_pair(self, left, right, offset, level, edge, rotation=None, mirror=False):
        self.place(left, -offset, level, edge, rotation)
        self.place(right, offset, level, edge, rotation, mirror)

    def place_devices(self):
        rows = self.rows

        # bias mirror and tails, all with the gate contact on the right
        offset = self.height("mb") / 2 + TAIL_GAP + self.height("mta") / 2
        self.place("mb", 0, rows["tail"], "bottom", db.DTrans.R270)
        self.place_pair("mta", "mtb", offset, rows["tail"], "bottom", db.DTrans.R270)

        # input pairs as abba rows
        for (outer, inner), level in zip(PAIR_ROWS, (rows["pair"], rows["pair2"])):
            inner_offset = CENTRE_GAP / 2 + self.width(halves(inner)[0]) / 2
            outer_offset = inner_offset + self.width(halves(inner)[0]) / 2 + DEVICE_GAP
            outer_offset += self.width(halves(outer)[0]) / 2
            self.place_pair(*halves(inner), inner_offset, level, "bottom")
            self.place_pair(*halves(outer), outer_offset, level, "bottom")

        # strongarm, the right half a mirror image of the left
        self.place("mc", 0, rows["latch"], "top")
        inputs = self.width("mc") / 2 + DEVICE_GAP + self.width("mi1") / 2
        self.place_pair("mi1", "mi2", inputs, rows["latch"], "top", mirror=True)
        cross = inputs + self.width("mi1") / 2 + DEVICE_GAP + self.width("mn1") / 2
        self.place_pair("mn1", "mn2", cross, rows["latch"], "top", mirror=True)
        self.place_pair("mp1", "mp2", cross, rows["pmos"], "bottom", mirror=True)
        inner = CENTRE_GAP / 2 + self.width("mr3") / 2
        outer = inner + self.width("mr3") / 2 + DEVICE_GAP + self.width("mr1") / 2
        self.place_pair("mr3", "mr4", inner, rows["pmos"], "bottom", mirror=True)
        self.place_pair("mr1", "mr2", outer, rows["pmos"], "bottom", mirror=True)

        # loads on their side beside the latch, gate contacts towards it
        load = cross + self.width("mp1") / 2 + LOAD_GAP + self.height("mln") / 2
        self.place_pair("mln", "mlp", load, rows["pmos"], "bottom", db.DTrans.R270, mirror=True)

        # gate columns
        first = load + self.height("mln") / 2 + DEVICE_GAP + self.width("msp") / 2
        self.columns = {}
        for index, (left, right) in enumerate(zip(LEFT_COLUMNS, RIGHT_COLUMNS)):
            offset = first + index * COLUMN_PITCH
            for side, (nmos, pmos) in ((-1, left), (1, right)):
                self.place(nmos, side * offset, rows["latch"], "top", mirror=side > 0)
                self.place(pmos, side * offset, rows["pmos"], "bottom", mirror=side > 0)
                self.columns[(nmos, pmos)] = side * offset

    # wiring helpers

    def strip_via(self, strip, x=None, y=None, upper="metal2"):
        # the metal1 pad keeps the width of the strip so that neighbouring strips keep their spacing
        x = strip.center().x if x is None else x
        y = strip.center().y if y is None else y
        if strip.width() < strip.height():
            pad = (strip.width(), VIA_PAD)
        else:
            pad = (VIA_PAD, strip.height())
        self.canvas.via(x, y, "metal1", upper, {"metal1": pad})

    def bar(self, y, strips):
        for strip in strips:
            self.strip_via(strip, y=y)
        xs = [strip.center().x for strip in strips]
        if len(xs) > 1:
            self.canvas.hwire("metal2", y, min(xs), max(xs))

    def gate_via(self, x, gate, upper="metal2", facing="up"):
        # the pad is taller than the contact bar, so it grows away from the active area
        y = gate.bottom + GATE_PAD / 2 if facing == "up" else gate.top - GATE_PAD / 2
        pads = {"metal1": (VIA_PAD, GATE_PAD), "metal2": (VIA_PAD, STACK_PAD)}
        self.canvas.via(x, y, "metal1", upper, pads)
        return y

    def to_rail(self, strip, level):
        if level < strip.bottom:
            self.canvas.rect("metal1", strip.left, level, strip.right, strip.bottom)
        else:
            self.canvas.rect("metal1", strip.left, strip.top, strip.right, level)

    def track(self, net, x):
        return self.tracks[(net, 1 if x > 0 else -1)]

    def to_track(self, net, x, start):
        level = self.track(net, x)
        self.canvas.vwire("metal2", x, min(start, level), max(start, level))
        self.track_points.setdefault(net, []).append(x)

    def draw_tracks(self):
        canvas = self.canvas
        for net, xs in self.track_points.items():
            for x in xs:
                canvas.via(x, self.track(net, x), "metal2", "metal3")
            left = self.tracks.get((net, -1))
            right = self.tracks.get((net, 1))
            if left is None or right is None:
                canvas.hwire("metal3", left or right, min(xs), max(xs))
            elif left < right:
                self.bridge(left, right, min(xs), max(xs))
            else:
                self.jog(left, right, min(xs), max(xs))

    def bridge(self, low, high, first, last):
        # the net that rises to the right passes over its partner on metal4
        canvas = self.canvas
        canvas.hwire("metal3", low, first, -CROSSING)
        canvas.hwire("metal3", high, CROSSING, last)
        canvas.via(-CROSSING, low, "metal3", "metal4")
        canvas.via(CROSSING, high, "metal3", "metal4")
        canvas.hwire("metal4", low, -CROSSING, CROSSING + 0.1)
        canvas.vwire("metal4", CROSSING, low, high)

    def jog(self, high, low, first, last):
        # the net that falls to the right steps down on metal3 under the bridge. It also carries a short
        # metal4 strap on its own track, sized so that both nets of the crossing extract the same capacitance.
        canvas = self.canvas
        canvas.hwire("metal3", high, first, 0.1)
        canvas.vwire("metal3", 0, low - 0.1, high + 0.1)
        canvas.hwire("metal3", low, -0.1, last)
        start = CROSSING + VIA_PAD + METAL_SPACE
        canvas.via(start, low, "metal3", "metal4")
        canvas.hwire("metal4", low, start, start + BALANCE_STRAP)

    def straps(self, part):
        """Metal2 strap columns of a device on its side: drains near the gate contact, sources away from it."""
        device = self.placed[part]
        activ = device.activ
        gate_right = device.gate.center().x > activ.center().x
        near = activ.right - STRAP_INSET if gate_right else activ.left + STRAP_INSET
        far = activ.left + STRAP_INSET if gate_right else activ.right - STRAP_INSET
        for x, strips in ((near, device.drains), (far, device.sources)):
            for strip in strips:
                self.strip_via(strip, x=x)
            self.canvas.vwire("metal2", x, strips[0].center().y, strips[-1].center().y)
        return near, far

    def riser(self, preferred, spans):
        """A metal4 column inside every span, nearest to the preferred x and clear of the other columns."""
        low = max(span[0] for span in spans)
        high = min(span[1] for span in spans)
        candidates = [preferred] + [x + side * RISER_PITCH for x in self.risers for side in (-1, 1)]
        candidates = sorted((min(max(x, low), high) for x in candidates), key=lambda x: abs(x - preferred))
        for x in candidates:
            if all(abs(x - other) >= RISER_PITCH for other in self.risers):
                self.risers.append(x)
                return x
        raise ValueError("no room for a metal4 riser over the input pairs")

    # taps, wells and implants

    def draw_taps(self):
        canvas = self.canvas
        rows = self.rows
        edge = max(max(-device.activ.left, device.activ.right) for device in self.placed.values())
        inner = edge + PSD_TO_NDIFF + PSD_MARGIN
        outer = inner + TAP_HEIGHT
        self.half_width = outer

        # substrate ties around the nmos rows
        for level in (rows["vss"], rows["tie"]):
            canvas.tap(-outer, level - TAP_HEIGHT / 2, outer, level + TAP_HEIGHT / 2, "ptap")
        bottom = rows["vss"] + TAP_HEIGHT / 2
        top = rows["tie"] - TAP_HEIGHT / 2
        for side in (-1, 1):
            canvas.tap(side * inner, bottom, side * outer, top, "ptap", inset=(0, 0.12))

        # nwell tie under the vdd rail
        tie = outer - NWELL_TO_NTAP
        canvas.tap(-tie, rows["vdd"] - TAP_HEIGHT / 2, tie, rows["vdd"] + TAP_HEIGHT / 2, "ntap")
        canvas.rect("nwell", -outer, rows["nwell"], outer, rows["vdd"] + TAP_HEIGHT / 2 + NWELL_TO_NTAP)
        canvas.rect("psd", -tie, rows["pmos"] - PSD_TO_GATE, tie, rows["pmos_top"] + PSD_TO_GATE)

    # bias mirror and tails

    def route_bias(self):
        canvas = self.canvas
        rows = self.rows
        placed = self.placed
        drains = {}
        for name in TAILS:
            near, far = self.straps(name)
            drains[name] = near
            canvas.vwire("metal2", far, rows["vss"], placed[name].sources[0].center().y)
            canvas.via(far, rows["vss"], "metal1", "metal2")

        # ibias line over the tails, diode strap on the reference
        line = rows["ibias"]
        for name in TAILS:
            gate = placed[name].gate
            canvas.rect("metal1", gate.left, gate.bottom, gate.right, line)
        self.ibias = canvas.hwire("metal1", line, placed["mta"].gate.left, placed["mtb"].gate.right, width=LINE)
        canvas.vwire("metal2", drains["mb"], placed["mb"].drains[-1].center().y, line, width=VIA_PAD)
        canvas.via(drains["mb"], line, "metal1", "metal2", {"metal1": (VIA_PAD, LINE)})

        # tail a up to the lower pair row on metal2, tail b to the upper one on metal4
        self.risers = []
        rises = zip(("mta", "mtb"), ("metal2", "metal4"), self.source_levels, self.source_spans)
        for name, layer, level, span in rises:
            strip = placed[name].drains[-1]
            reach = (strip.left + VIA_PAD, strip.right - VIA_PAD)
            if layer == "metal4":
                x = self.riser(drains[name], [reach, span])
            else:
                x = min(max(drains[name], reach[0], span[0]), reach[1], span[1])
            y = strip.center().y
            self.strip_via(strip, x=x, y=y, upper=layer)
            canvas.hwire("metal2", y, min(x, drains[name]), max(x, drains[name]), width=VIA_PAD)
            canvas.vwire(layer, x, y, level)
            canvas.via(x, level, "metal2", layer)

    # input pairs

    def route_pairs(self):
        canvas = self.canvas
        placed = self.placed
        self.drain_levels = {}
        self.gate_boxes = {}
        self.source_spans = []
        for (outer, inner), source_level in zip(PAIR_ROWS, self.source_levels):
            parts = [halves(outer)[0], *halves(inner), halves(outer)[1]]
            top = min(placed[part].activ.top for part in parts)
            high, low = (top - depth for depth in DRAIN_DEPTHS)

            # inner halves share one drain bar, outer halves meet on metal3
            drains = [strip for part in halves(inner) for strip in placed[part].drains]
            self.bar(low, drains)
            span = (drains[0].center().x, drains[-1].center().x)
            self.drain_levels.setdefault(self.topology[inner].drain, []).append(("metal2", low, span))
            xs = []
            for part in halves(outer):
                drains = placed[part].drains
                self.bar(high, drains)
                xs.append(drains[len(drains) // 2].center().x)
                canvas.via(xs[-1], high, "metal2", "metal3")
            canvas.hwire("metal3", high, min(xs), max(xs))
            span = (min(xs), max(xs))
            self.drain_levels.setdefault(self.topology[outer].drain, []).append(("metal3", high, span))

            # common source
            sources = [strip for part in parts for strip in placed[part].sources]
            self.bar(source_level, sources)
            self.source_spans.append((sources[0].center().x, sources[-1].center().x))

            # inner gates joined on metal1, outer gates over them on metal2
            left, right = (placed[part].gate for part in halves(inner))
            self.gate_boxes[self.topology[inner].gate] = (
                "metal1", canvas.rect("metal1", left.left, left.bottom, right.right, left.top)
            )
            xs = [placed[part].activ.center().x for part in halves(outer)]
            for part, x in zip(halves(outer), xs):
                y = self.gate_via(x, placed[part].gate)
            self.gate_boxes[self.topology[outer].gate] = ("metal2", canvas.hwire("metal2", y, min(xs), max(xs)))

    # strongarm latch and loads

    def route_latch(self):
        canvas = self.canvas
        rows = self.rows
        placed = self.placed
        latch = rows["latch"]
        tie_top = rows["tie"] + TAP_HEIGHT / 2
        vdd_bottom = rows["vdd"] - TAP_HEIGHT / 2

        # tail node
        mc = placed["mc"]
        self.bar(latch - TAIL_DEPTH, placed["mi1"].sources + mc.drains + placed["mi2"].sources)
        for strip in mc.sources:
            self.to_rail(strip, tie_top)

        # integration nodes and their resets
        level = latch - NODE_DEPTH
        for cross, inner, reset in (("mn1", "mi1", "mr3"), ("mn2", "mi2", "mr4")):
            strips = placed[cross].sources + placed[inner].drains
            self.bar(level, strips)
            drain = placed[reset].drains[0]
            x = drain.center().x
            y = drain.bottom + VIA_PAD / 2
            self.strip_via(drain, y=y)
            canvas.vwire("metal2", x, level, y)
            nearest = min(strips, key=lambda strip: abs(strip.center().x - x)).center().x
            canvas.hwire("metal2", level, min(x, nearest) - 0.1, max(x, nearest) + 0.1, width=VIA_PAD)

        # clock to the tail and the four resets
        first, last = placed["mr1"], placed["mr2"]
        self.clock = canvas.rect("metal1", first.gate.left, first.gate.bottom, last.gate.right, first.gate.top)
        canvas.vwire("metal1", mc.activ.center().x, mc.gate.bottom, first.gate.top, width=0.2)

        # pair drains up on metal4 to the latch inputs and the diode loads
        for load, inner in (("mln", "mi1"), ("mlp", "mi2")):
            net = self.topology[load].drain
            near, far = self.straps(load)
            gate = placed[inner]
            x_input = gate.activ.center().x
            y = self.gate_via(x_input, gate.gate, upper="metal3")
            taps = self.drain_levels[net]
            x = self.riser(near, [span for _, _, span in taps])
            for layer, level, _ in taps:
                canvas.via(x, level, layer, "metal4")
            canvas.vwire("metal4", x, min(level for _, level, _ in taps), y)
            canvas.via(x, y, "metal3", "metal4")
            canvas.via(near, y, "metal2", "metal3")
            canvas.hwire("metal3", y, min(near, x_input, x), max(near, x_input, x))
            device = placed[load]
            canvas.vwire("metal2", near, y, device.drains[-1].center().y)

            # diode strap to the gate contact on the side
            bar = device.gate
            x = bar.left + GATE_PAD / 2 if bar.center().x > near else bar.right - GATE_PAD / 2
            top = device.drains[-1].center().y
            canvas.via(x, top, "metal1", "metal2", {"metal1": (GATE_PAD, VIA_PAD)})
            canvas.hwire("metal2", top, min(x, near), max(x, near))
            canvas.vwire("metal2", far, device.sources[0].center().y, rows["vdd"])
            canvas.via(far, rows["vdd"], "metal1", "metal2")

        # resets of the outputs
        for name in ("mr1", "mr2"):
            drain = placed[name].drains[0]
            y = drain.bottom + VIA_PAD / 2
            self.strip_via(drain, y=y)
            self.to_track(self.topology[name].drain, drain.center().x, y)
        for name in ("mr1", "mr2", "mr3", "mr4"):
            for strip in placed[name].sources:
                self.to_rail(strip, vdd_bottom)

    # columns of gates

    def route_logic(self):
        canvas = self.canvas
        rows = self.rows
        placed = self.placed
        tie_top = rows["tie"] + TAP_HEIGHT / 2
        vdd_bottom = rows["vdd"] - TAP_HEIGHT / 2
        self.outputs = {}

        for nmos, pmos in list(CROSS_COLUMNS) + list(self.columns):
            nfet = placed[nmos]
            pfet = placed[pmos]
            centre = nfet.activ.center().x

            # gate bridge and its way up to the track, on the side towards the centre
            inward = -1 if centre > 0 else 1
            edge = centre + inward * (nfet.activ.width() / 2 - 0.01)
            left = min(nfet.gate.left, pfet.gate.left, edge)
            right = max(nfet.gate.right, pfet.gate.right, edge)
            canvas.rect("metal1", left, nfet.gate.bottom, right, pfet.gate.top)
            x = centre + inward * BRIDGE_VIA
            canvas.via(x, rows["bridge"], "metal1", "metal2")
            self.to_track(self.topology[nmos].gate, x, rows["bridge"])

            # drains
            lower = nfet.drains[0]
            upper = pfet.drains[0]
            y_low = lower.top - VIA_PAD / 2
            y_high = upper.bottom + VIA_PAD / 2
            self.strip_via(lower, y=y_low)
            canvas.rect("metal1", lower.left, min(lower.bottom, lower.top - 0.45), lower.right, lower.top)
            net = self.topology[nmos].drain
            if net == self.topology[pmos].drain:
                self.strip_via(upper, y=y_high)
                x = lower.center().x
                canvas.vwire("metal2", x, y_low, y_high)
                if net in self.track_nets:
                    self.to_track(net, x, y_low)
                else:
                    self.outputs[net] = canvas.rect("metal2", x - 0.1, y_low, x + 0.1, y_high)

            # sources
            if self.topology[nmos].source == "vss":
                self.to_rail(nfet.sources[0], tie_top)
            if self.topology[pmos].source == "vdd":
                self.to_rail(pfet.sources[0], vdd_bottom)

        # nor gates: parallel nmos drains, and the node between the series pmos
        for nmos, pmos in self.columns:
            if self.topology[nmos].drain == self.topology[pmos].drain:
                continue
            partner = next(
                column for column in self.columns
                if column != (nmos, pmos) and self.topology[column[0]].drain == self.topology[nmos].drain
            )
            lower = placed[nmos].drains[0]
            target = placed[partner[0]].drains[0]
            canvas.hwire("metal2", lower.top - VIA_PAD / 2, lower.center().x, target.center().x)

            drain = placed[pmos].drains[0]
            series = placed[partner[1]].sources[0]
            top = max(series.top, drain.top)
            left = min(series.left, drain.left)
            right = max(series.right, drain.right)
            canvas.rect("metal1", left, top - GATE_BAR, right, top + 0.1)
            for strip in (series, drain):
                canvas.rect("metal1", strip.left, strip.top, strip.right, top + 0.1)

        self.draw_tracks()

    # ports

    def draw_labels(self):
        canvas = self.canvas
        rows = self.rows
        half = self.half_width
        tie = half - NWELL_TO_NTAP
        labels = {
            "vss": ("metal1", db.DBox(-half, rows["vss"] - TAP_HEIGHT / 2, half, rows["vss"] + TAP_HEIGHT / 2)),
            "vdd": ("metal1", db.DBox(-tie, rows["vdd"] - TAP_HEIGHT / 2, tie, rows["vdd"] + TAP_HEIGHT / 2)),
            "ibias": ("metal1", self.ibias),
            "clk": ("metal1", self.clock),
            "q": ("metal2", self.outputs["q"]),
            "qb": ("metal2", self.outputs["qb"]),
        }
        labels.update(self.gate_boxes)
        if set(labels) != set(COMPARATOR_PORTS):
            raise ValueError(f"labels {sorted(labels)} differ from the ports {sorted(COMPARATOR_PORTS)}")
        for port in COMPARATOR_PORTS:
            layer, box = labels[port]
            canvas.label(layer, port, box)


def build(root=".", output=None, work=None):
    root = Path(root)
    output = Path(output) if output else root / "build" / "gds" / f"{CELL}.gds"
    work = Path(work) if work else root / "build" / "layout" / CELL
    canvas = Comparator(root, work).build()
    output.parent.mkdir(parents=True, exist_ok=True)
    canvas.write(output)
    return output


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        print(build(*argv[:1]))
    except (draw.SizingError, ValueError, RuntimeError) as error:
        print(f"comparator layout: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
