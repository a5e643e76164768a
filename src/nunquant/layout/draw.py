import klayout.db as db

LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
}

PIN = 2
TEXT = 25

METALS = ("metal1", "metal2", "metal3", "metal4")
CUTS = {("metal1", "metal2"): "via1", ("metal2", "metal3"): "via2", ("metal3", "metal4"): "via3"}

WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2}

VIA = 0.19
VIA_PAD = 0.29
STACK_WIDTH = 0.5
CONTACT = 0.16
CONTACT_PITCH = 0.36
TAP_HEIGHT = 0.3
PSD_MARGIN = 0.03


def snap(value):
    return round(value * 200) / 200


def spread(first, last):
    count = max(1, int((last - first) / CONTACT_PITCH + 1e-6) + 1)
    step = (last - first) / (count - 1) if count > 1 else 0
    centre = (first + last) / 2
    if count == 1:
        return [centre]
    return [first + index * step for index in range(count)]


class Transistor:
    def __init__(self, layout, cell):
        self.cell = cell
        unit = layout.dbu
        self.activ = cell.dbbox_per_layer(layout.layer(*LAYERS["activ"]))
        self.poly = cell.dbbox_per_layer(layout.layer(*LAYERS["gatpoly"]))
        self.strips = []
        self.gate = []
        for shape in cell.shapes(layout.layer(*LAYERS["metal1"])).each():
            box = shape.bbox().to_dtype(unit)
            if box.top <= self.activ.top and box.bottom >= self.activ.bottom - 0.1:
                self.strips.append(box)
            else:
                self.gate.append(box)


class Placed:
    def __init__(self, transistor, trans):
        self.transistor = transistor
        self.trans = trans
        self.turned = trans.angle % 2 == 1
        self.flipped = (trans * db.DPoint(1, 0)).x < (trans * db.DPoint(0, 0)).x

    @property
    def activ(self):
        return self.trans * self.transistor.activ

    @property
    def poly(self):
        return self.trans * self.transistor.poly

    @property
    def strips(self):
        """Source and drain strips in the order of the fingers, drain first (from the right when flipped)."""
        boxes = [self.trans * box for box in self.transistor.strips]
        if self.turned:
            return sorted(boxes, key=lambda box: box.bottom)
        return sorted(boxes, key=lambda box: -box.right if self.flipped else box.left)

    @property
    def drains(self):
        return self.strips[0::2]

    @property
    def sources(self):
        return self.strips[1::2]

    @property
    def gate(self):
        total = db.DBox()
        for box in self.transistor.gate:
            total += self.trans * box
        return total


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def rect(self, name, left, bottom, right, top):
        left, right = sorted((snap(left), snap(right)))
        bottom, top = sorted((snap(bottom), snap(top)))
        box = db.DBox(left, bottom, right, top)
        self.top.shapes(self.layer(name)).insert(box)
        return box

    # wires

    def hwire(self, name, y, left, right, width=None):
        half = (width or WIDTH[name]) / 2
        return self.rect(name, left, y - half, right, y + half)

    def vwire(self, name, x, bottom, top, width=None):
        half = (width or WIDTH[name]) / 2
        return self.rect(name, x - half, bottom, x + half, top)

    # vias

    def via(self, x, y, lower, upper, pads=None):
        pads = pads or {}
        low = METALS.index(lower)
        high = METALS.index(upper)
        for index in range(low, high + 1):
            metal = METALS[index]
            # a pad between two cuts is all the metal of its layer there, so it must meet the area rule
            inner = (STACK_WIDTH, VIA_PAD) if low < index < high else (VIA_PAD, VIA_PAD)
            width, height = pads.get(metal, inner)
            self.rect(metal, x - width / 2, y - height / 2, x + width / 2, y + height / 2)
            if index < high:
                cut = CUTS[(metal, METALS[index + 1])]
                self.rect(cut, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    # substrate and well ties

    def tap(self, left, bottom, right, top, kind, inset=(0.0, 0.0)):
        left, right = min(left, right), max(left, right)
        self.rect("activ", left, bottom, right, top)
        if kind == "ptap":
            self.rect("psd", left - PSD_MARGIN, bottom - PSD_MARGIN, right + PSD_MARGIN, top + PSD_MARGIN)
        self.rect("metal1", left, bottom, right, top)
        edge = 0.07 + CONTACT / 2
        for x in spread(left + edge + inset[0], right - edge - inset[0]):
            for y in spread(bottom + edge + inset[1], top - edge - inset[1]):
                self.rect("cont", x - CONTACT / 2, y - CONTACT / 2, x + CONTACT / 2, y + CONTACT / 2)

    # labels

    def label(self, name, text, box):
        self.top.shapes(self.layer(name, PIN)).insert(box)
        self.top.shapes(self.layer(name, TEXT)).insert(db.DText(text, box.center().x, box.center().y))

    def write(self, path):
        self.layout.write(str(path))
