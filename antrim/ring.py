from .geometry import cuts_along
from .tech import rule

WIDTH = 0.5
IMPLANT = 0.2
METAL_INSET = 0.1
CORNER_MARGIN = 0.2


class SubstrateRing:
    """Closed p+ substrate tie with contacts and Metal1, at a margin around an extent."""

    implant = True

    def __init__(self, extent, margin):
        left, bottom, right, top = extent
        self.inner = (left - margin, bottom - margin, right + margin, top + margin)
        self.outer = (self.inner[0] - WIDTH, self.inner[1] - WIDTH, self.inner[2] + WIDTH, self.inner[3] + WIDTH)

    @property
    def metal_inner(self):
        left, bottom, right, top = self.inner
        return left - METAL_INSET, bottom - METAL_INSET, right + METAL_INSET, top + METAL_INSET

    def draw(self, canvas):
        inner, outer = self.inner, self.outer
        canvas.frame("Activ", outer, inner)
        if self.implant:
            canvas.frame("pSD", (outer[0] - IMPLANT, outer[1] - IMPLANT, outer[2] + IMPLANT, outer[3] + IMPLANT),
                         (inner[0] + IMPLANT, inner[1] + IMPLANT, inner[2] - IMPLANT, inner[3] - IMPLANT))
        canvas.frame("Metal1",
                     (outer[0] + METAL_INSET, outer[1] + METAL_INSET, outer[2] - METAL_INSET, outer[3] - METAL_INSET),
                     self.metal_inner)
        size, space = rule("Cnt.a"), rule("Cnt.b")
        for x_low, x_high in ((outer[0], inner[0]), (inner[2], outer[2])):
            x = (x_low + x_high) / 2
            for y in cuts_along(inner[1] + CORNER_MARGIN, inner[3] - CORNER_MARGIN, size, space, 0.0):
                canvas.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for y_low, y_high in ((outer[1], inner[1]), (inner[3], outer[3])):
            y = (y_low + y_high) / 2
            for x in cuts_along(inner[0] + CORNER_MARGIN, inner[2] - CORNER_MARGIN, size, space, 0.0):
                canvas.rect("Cont", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def describe(self, name, well=False):
        layers = {"Activ": 0.0, "Metal1": METAL_INSET}
        if self.implant:
            layers["pSD"] = 0.0
        if well:
            layers["NWell"] = 0.0
        kind = "substrate" if self.implant else "nwell"
        return {"name": name, "kind": kind, "outer": [round(value, 4) for value in self.outer], "width": WIDTH,
                "layers": layers}

    def label(self, canvas, net):
        canvas.label("Metal1.text", net, self.outer[0] + WIDTH / 2, (self.inner[1] + self.inner[3]) / 2)


class NWellRing(SubstrateRing):
    """Closed n+ tie in an n-well, drawn like the substrate ring without its p+ implant; the caller draws the well."""

    implant = False
