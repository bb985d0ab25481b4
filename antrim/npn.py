import klayout.db as db

from .errors import ParameterError
from .geometry import Canvas, cuts_along
from .netlist import Subckt
from .tech import NPN13G2_NX, rule

FINGER_PITCH = 1.85

# device outline, from the emitter centre of the first finger
TRANS_X = 2.45
TRANS_BOTTOM = -2.43
TRANS_TOP = 2.88
RING_WIDTH = 0.5
RING_INNER_X = 2.65
RING_INNER_BOTTOM = -2.63
RING_INNER_TOP = 3.08

# terminal bars
EMITTER_BAR = (-0.785, 0.77)
BASE_BAR = (-1.26, -1.02)
COLLECTOR_BAR_SINGLE = (1.01, 1.25)
COLLECTOR_BAR_MULTI = (1.02, 1.46)

# lifted terminals on Metal2, wide enough for the Metal3 tracks of an array
PAD_REACH = 2.2
BASE_PAD = (-1.26, -1.025)


class NpnUnit:
    """One npn13G2 with its own substrate ring and its terminals on Metal2."""

    def __init__(self, nx=1, name=None):
        self.name = name or f"npn_unit_nx{nx}"
        low, high = NPN13G2_NX
        if not isinstance(nx, int) or isinstance(nx, bool):
            raise ParameterError(self.name, "Nx", f"{nx!r} is not a whole number")
        if not low <= nx <= high:
            raise ParameterError(
                self.name, "Nx", f"{nx} is outside {low} to {high}, the range of the kit's npn13G2 model")
        self.nx = nx
        self.stretch = FINGER_PITCH * (nx - 1)

    # outline of the substrate ring's Activ, from the first emitter centre
    @property
    def ring_outer(self):
        return (-RING_INNER_X - RING_WIDTH, RING_INNER_BOTTOM - RING_WIDTH,
                self.stretch + RING_INNER_X + RING_WIDTH, RING_INNER_TOP + RING_WIDTH)

    @property
    def pitch_x(self):
        return 2 * RING_INNER_X + RING_WIDTH + self.stretch

    @property
    def pitch_y(self):
        return RING_INNER_TOP - RING_INNER_BOTTOM + RING_WIDTH

    @property
    def centre_x(self):
        return self.stretch / 2

    @property
    def collector_bar(self):
        return COLLECTOR_BAR_SINGLE if self.nx == 1 else COLLECTOR_BAR_MULTI

    @property
    def pad_x(self):
        return (-PAD_REACH, self.stretch + PAD_REACH)

    def pads(self):
        return {"C": self.collector_bar, "B": BASE_PAD, "E": EMITTER_BAR}

    def draw(self, layout):
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        for index in range(self.nx):
            self._finger(canvas, FINGER_PITCH * index)
        self._bars(canvas)
        self._ring(canvas)
        # device recognition of the kit's deck: TRANS with its name, and a marked emitter pin
        canvas.label("TEXT", "npn13G2", 0.015, 2.31)
        canvas.rect("Metal2.pin", -0.745, -0.78, self.stretch + 0.745, 0.765)
        canvas.label("TEXT", "E", self.centre_x, -0.005)
        canvas.label("TEXT", "B", self.centre_x + 0.005, -1.14)
        canvas.label("TEXT", "C", self.centre_x + 0.005, 1.13)
        return cell

    def _finger(self, canvas, x):
        canvas.rect("EmWind", x - 0.035, -0.45, x + 0.035, 0.45)
        canvas.rect("HeatTrans", x - 0.085, -0.5, x + 0.085, 0.5)
        canvas.rect("Metal1", x - 0.35, EMITTER_BAR[0], x + 0.35, EMITTER_BAR[1])
        for y in (0.51, 0.10, -0.31, -0.72):
            canvas.rect("Via1", x - 0.30, y, x - 0.11, y + 0.19)
            canvas.rect("Via1", x + 0.11, y, x + 0.30, y + 0.19)
        canvas.rect("Cont", x - 0.825, 1.05, x + 0.825, 1.21)
        canvas.rect("Cont", x - 0.76, -1.22, x + 0.76, -1.06)
        canvas.rect("Activ", x - 0.925, 0.98, x + 0.925, 1.28)
        canvas.poly("Activ.mask", [
            (x + 0.925, 0.98), (x - 0.925, 0.98), (x - 0.925, -0.62), (x - 0.445, -0.62),
            (x - 0.235, -0.83), (x + 0.235, -0.83), (x + 0.445, -0.62), (x + 0.925, -0.62)])
        canvas.poly("nSD.block", [
            (x + 0.975, -2.43), (x + 0.975, -0.9), (x + 0.555, -0.48), (x + 0.555, 0.69),
            (x + 0.305, 0.94), (x - 0.305, 0.94), (x - 0.555, 0.69), (x - 0.555, -0.48),
            (x - 0.975, -0.9), (x - 0.975, -2.43)])

    def _bars(self, canvas):
        right = self.stretch
        collector = self.collector_bar
        canvas.rect("Metal1", -0.925, collector[0], right + 0.925, collector[1])
        canvas.rect("Metal1", -0.975, BASE_BAR[0], right + 0.975, BASE_BAR[1])
        canvas.rect("Metal2", -PAD_REACH, EMITTER_BAR[0], right + PAD_REACH, EMITTER_BAR[1])
        canvas.rect("Metal2", -PAD_REACH, collector[0], right + PAD_REACH, collector[1])
        canvas.rect("Metal2", -PAD_REACH, BASE_PAD[0], right + PAD_REACH, BASE_PAD[1])

        size, space, end = rule("V1.a"), rule("V1.b"), rule("V1.c1")
        middle = (collector[0] + collector[1]) / 2
        for x in cuts_along(-0.925, right + 0.925, size, space, end):
            low = round((middle - size / 2) / 0.005) * 0.005
            canvas.rect("Via1", x - size / 2, low, x + size / 2, low + size)
        for x in cuts_along(-0.975, right + 0.975, size, space, end):
            canvas.rect("Via1", x - size / 2, -1.24, x + size / 2, -1.05)

    def _ring(self, canvas):
        right = self.stretch
        inner = (-RING_INNER_X, RING_INNER_BOTTOM, right + RING_INNER_X, RING_INNER_TOP)
        outer = self.ring_outer
        trans = (-TRANS_X, TRANS_BOTTOM, right + TRANS_X, TRANS_TOP)
        implant = rule("npnG2.c")
        canvas.rect("TRANS", *trans)
        canvas.frame("Activ", outer, inner)
        canvas.frame("pSD", (outer[0] - implant, outer[1] - implant, outer[2] + implant, outer[3] + implant),
                     trans)

        # substrate contacts along the four sides, corners left free so that shared rings coincide
        size, space = rule("Cnt.a"), rule("Cnt.b")
        metal_inset = 0.1
        canvas.frame("Metal1",
                     (outer[0] + metal_inset, outer[1] + metal_inset, outer[2] - metal_inset, outer[3] - metal_inset),
                     (inner[0] - metal_inset, inner[1] - metal_inset, inner[2] + metal_inset, inner[3] + metal_inset))
        margin = 0.2
        for x_low, x_high in ((outer[0], inner[0]), (inner[2], outer[2])):
            x = (x_low + x_high) / 2
            for y in cuts_along(inner[1] + margin, inner[3] - margin, size, space, 0.0):
                canvas.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for y_low, y_high in ((outer[1], inner[1]), (inner[3], outer[3])):
            y = (y_low + y_high) / 2
            for x in cuts_along(inner[0] + margin, inner[2] - margin, size, space, 0.0):
                canvas.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def short_to_ring(self, canvas, x0=0.0, y0=0.0):
        """Tie emitter, base and collector to the substrate ring, for a dummy."""
        collector = self.collector_bar
        for index in range(self.nx):
            x = x0 + FINGER_PITCH * index
            canvas.rect("Metal1", x - 0.35, y0 + EMITTER_BAR[1], x + 0.35, y0 + collector[0])
            canvas.rect("Metal1", x - 0.35, y0 + BASE_BAR[1], x + 0.35, y0 + EMITTER_BAR[0])
        canvas.rect("Metal1", x0 + self.stretch + 0.925, y0 + collector[0],
                    x0 + self.stretch + RING_INNER_X + 0.15, y0 + collector[1])

    def label_terminals(self, canvas, nets):
        x = self.centre_x
        for terminal, (low, high) in self.pads().items():
            canvas.label("Metal2.text", nets[terminal], x + 1.6, (low + high) / 2)
        canvas.label("Metal1.text", nets["VSS"], -RING_INNER_X - RING_WIDTH / 2, 0.0)

    def describe_ring(self, name, x0=0.0, y0=0.0):
        left, bottom, right, top = self.ring_outer
        return {"name": name, "kind": "substrate",
                "outer": [round(x0 + left, 4), round(y0 + bottom, 4), round(x0 + right, 4), round(y0 + top, 4)],
                "width": RING_WIDTH, "layers": {"Activ": 0.0, "Metal1": 0.1, "pSD": 0.0}}

    def description(self):
        return {"cell": self.name, "layer": "EmWind", "matched": [],
                "units": [{"device": "Q", "weight": 1.0, "box": [round(value, 4) for value in self.ring_outer]}],
                "rings": [self.describe_ring("own")]}

    def subckt(self):
        sub = Subckt(self.name, ["C", "B", "E", "VSS"])
        sub.add("XQ", ["C", "B", "E", "VSS"], "npn13G2", {"Nx": self.nx})
        return sub

    def build(self):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = self.draw(layout)
        canvas = Canvas(layout, cell)
        self.label_terminals(canvas, {"C": "C", "B": "B", "E": "E", "VSS": "VSS"})
        return layout, self.subckt().text()
