import copy

from .errors import ParameterError
from .geometry import Canvas
from .netlist import NAME, Subckt
from .ring import NWellRing, SubstrateRing

# margins from the wrapped cell's outline (rules NW.f1, TGO.b for the p+ ring; NW.b1 for the n-well)
SUBSTRATE_MARGIN = 1.0
WELL_CLEARANCE = 2.0
WELL_OVER_TAP = 0.62
KINDS = ("substrate", "nwell")


def substrate_net(primitive):
    """Net of the substrate ties that a primitive draws itself, or None for one that draws none."""
    block = getattr(primitive, "block", None)
    if block is not None:
        return None if block.unit.kind == "pmos" else block.body
    return getattr(primitive, "substrate", "VSS")


class Guarded:
    """A primitive closed in a p+ substrate ring or an n-well ring with an n+ tap, on a net of its own choice."""

    def __init__(self, inner, kind, net, name=None):
        self.inner = inner
        prefix = {"substrate": "guard_p", "nwell": "guard_n"}.get(kind, "guard")
        self.name = name or f"{prefix}_{inner.name}"
        if not NAME.match(self.name):
            raise ParameterError(self.name, "name", f"{self.name!r} is not a cell name")
        if kind not in KINDS:
            raise ParameterError(self.name, "kind", f"{kind!r} is not substrate or nwell")
        if not isinstance(net, str) or not NAME.match(net):
            raise ParameterError(self.name, "net", f"{net!r} is not a net name")
        tied = substrate_net(inner)
        if kind == "substrate" and tied is not None and net != tied:
            raise ParameterError(self.name, "net", f"{inner.name} ties the substrate to {tied}, and the substrate "
                                 f"would short {net} to it")
        self.kind = kind
        self.net = net
        self.ports = list(inner.subckt().ports)
        taken = {port.upper() for port in self.ports}
        if kind == "nwell" and net.upper() in taken:
            raise ParameterError(self.name, "net", f"{net} is a port of {inner.name}, which the n-well ring "
                                 "would not be wired to")
        if kind == "substrate" and net.upper() in taken and net not in self.ports:
            raise ParameterError(self.name, "net", f"{net} differs only in case from a port of {inner.name}")
        if net not in self.ports:
            self.ports.append(net)

    def ring(self, extent):
        if self.kind == "substrate":
            return SubstrateRing(extent, SUBSTRATE_MARGIN)
        return NWellRing(extent, WELL_CLEARANCE + WELL_OVER_TAP)

    def build(self):
        layout, netlist = self.inner.build()
        cell = layout.top_cell()
        extent = cell.dbbox()
        cell.name = self.name
        canvas = Canvas(layout, cell)
        ring = self.ring((extent.left, extent.bottom, extent.right, extent.top))
        ring.draw(canvas)
        if self.kind == "nwell":
            outer, inner = ring.outer, ring.inner
            canvas.frame("NWell", (outer[0] - WELL_OVER_TAP, outer[1] - WELL_OVER_TAP,
                                   outer[2] + WELL_OVER_TAP, outer[3] + WELL_OVER_TAP),
                         (inner[0] + WELL_OVER_TAP, inner[1] + WELL_OVER_TAP,
                          inner[2] - WELL_OVER_TAP, inner[3] - WELL_OVER_TAP))
        ring.label(canvas, self.net)
        self._extent = (extent.left, extent.bottom, extent.right, extent.top)
        return layout, netlist.replace(f".subckt {self.inner.name} ", f".subckt {self.inner.name}_core ", 1).replace(
            f".ends {self.inner.name}\n", f".ends {self.inner.name}_core\n", 1) + self.subckt().text()

    def subckt(self):
        sub = Subckt(self.name, self.ports)
        sub.add("XI", list(self.inner.subckt().ports), f"{self.inner.name}_core")
        return sub

    def description(self):
        if not hasattr(self, "_extent"):
            layout, _ = self.inner.build()
            box = layout.top_cell().dbbox()
            self._extent = (box.left, box.bottom, box.right, box.top)
        inner = self.inner.description() if hasattr(self.inner, "description") else {
            "layer": "Activ", "matched": [], "units": [], "rings": []}
        description = copy.deepcopy(inner)
        description["cell"] = self.name
        description.setdefault("rings", [])
        description["rings"].append(self.ring(self._extent).describe("guard", well=self.kind == "nwell"))
        return description
