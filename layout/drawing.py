# drawing helpers of the layout scripts
import pya

LAYERS = {
    "GATPOLY": (5, 0),
    "CONT": (6, 0),
    "METAL1": (8, 0),
    "METAL1_PIN": (8, 2),
    "VIA1": (19, 0),
    "METAL2": (10, 0),
    "METAL2_PIN": (10, 2),
    "VIA2": (29, 0),
    "METAL3": (30, 0),
    "METAL3_PIN": (30, 2),
    "NWELL": (31, 0),
    "THICK_OXIDE": (44, 0),
}


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def pick(self, *names):
        return tuple(self.layers[name] for name in names)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

    def via1(self, x, y):
        self.via(self.layers["VIA1"], self.layers["METAL1"], self.layers["METAL2"], x, y)

    def via2(self, x, y):
        self.via(self.layers["VIA2"], self.layers["METAL2"], self.layers["METAL3"], x, y)

    # a 0.19 um cut with 0.2 um of metal around its centre on both layers
    def via(self, cut, lower, upper, x, y):
        self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(lower, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.box(upper, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
