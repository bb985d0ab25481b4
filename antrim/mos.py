import klayout.db as db

from .errors import ParameterError
from .geometry import Canvas, check_size, cuts_along, pattern_rows, size_tag
from .netlist import NAME, Subckt
from .ring import NWellRing, SubstrateRing
from .tech import rule

KINDS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
MIN_L = {"nmos": rule("Gat.a3"), "pmos": rule("Gat.a4")}

# diffusion, from the Activ edge or between gates (rules Cnt.c, Cnt.f, Act.c)
CONT_TO_GATE = 0.14
END_DIFF = round(rule("Cnt.c") + rule("Cnt.a") + CONT_TO_GATE, 4)
INNER_DIFF = round(2 * CONT_TO_GATE + rule("Cnt.a"), 4)
MIN_W = round(rule("Cnt.a") + 2 * rule("Cnt.c"), 4)
STRIP = 0.26
STRIP_INSET = 0.02
UNIT_GAP = 0.40

# rows: source bus below the Activ, drain tracks, gate bar, gate tracks
BUS_TOP = -0.30
BUS_WIDTH = 0.40
FIRST_DRAIN_TRACK = 0.55
TRACK_WIDTH = 0.30
TRACK_PITCH = 0.60
BAR_HEIGHT = 0.30
BAR_OVER_ACTIV = 0.30
FIRST_GATE_TRACK = 0.45
ROW_GAP = 0.60

# risers on the right of the rows
RISER_MARGIN = 0.8
RISER_WIDTH = 0.5
RISER_PITCH = 0.8
PORT_RISE = 1.0
RING_MARGIN = 0.8

# implants and oxide around the rows (rules pSD.i1, NW.c1, NW.e1, TGO.a)
PSD_OVER_GATE = 0.40
WELL_OVER_TIE = 0.62
OXIDE_OVER_TIE = 0.62


def check_kind(cell, kind):
    if kind not in KINDS:
        raise ParameterError(cell, "kind", f"{kind!r} is not nmos or pmos")


def check_net(cell, parameter, net):
    if not isinstance(net, str) or not NAME.match(net):
        raise ParameterError(cell, parameter, f"{net!r} is not a net name")


class MosUnit:
    """One hv transistor of one or more fingers, Activ from (0, 0), gates upright."""

    def __init__(self, cell, kind, w, l, fingers):
        check_kind(cell, kind)
        check_size(cell, "w", w, MIN_W)
        check_size(cell, "l", l, MIN_L[kind])
        if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
            raise ParameterError(cell, "fingers", f"{fingers!r} is not a whole number of at least 1")
        self.kind, self.w, self.l, self.fingers = kind, w, l, fingers

    @property
    def model(self):
        return KINDS[self.kind]

    @property
    def width(self):
        return 2 * END_DIFF + self.fingers * self.l + (self.fingers - 1) * INNER_DIFF

    @property
    def area(self):
        return self.w * self.l * self.fingers

    def gate_x(self, finger):
        return END_DIFF + finger * (self.l + INNER_DIFF)

    def column_x(self, column):
        """Centre of diffusion column 0 to fingers; even columns are sources."""
        half = rule("Cnt.a") / 2
        if column == 0:
            return rule("Cnt.c") + half
        if column == self.fingers:
            return self.width - rule("Cnt.c") - half
        return self.gate_x(column - 1) + self.l + INNER_DIFF / 2

    def params(self):
        return {"w": round(self.w * self.fingers * 1e-6, 12), "l": round(self.l * 1e-6, 12), "ng": self.fingers}


class MosBlock:
    """Rows of identical hv units with one source bus a row, drain and gate tracks, risers and a ring.

    rows holds, top row first, the device of every unit or None for a dummy; devices maps a device
    to its (drain, gate) nets. Dummies have drain, gate and source on the source net.
    """

    def __init__(self, name, unit, rows, devices, source, body, ports):
        self.name = name
        self.unit = unit
        self.rows = list(reversed(rows))
        self.devices = devices
        self.source = source
        self.body = body
        self.ports = ports
        self._plan()

    # placement
    def _plan(self):
        unit = self.unit
        self.pitch = unit.width + UNIT_GAP
        self.columns = len(self.rows[0])
        self.drain_tracks = []
        self.gate_tracks = []
        for row in self.rows:
            drains, gates = [], []
            for device in row:
                if device is None:
                    continue
                drain, gate = self.devices[device]
                if drain not in drains:
                    drains.append(drain)
                if gate not in gates:
                    gates.append(gate)
            self.drain_tracks.append(drains)
            self.gate_tracks.append(gates)

        via_half = rule("V1.a") / 2
        self.row_y = []
        self.layout_rows = []
        y = BUS_WIDTH - BUS_TOP
        for drains, gates in zip(self.drain_tracks, self.gate_tracks):
            w = unit.w
            drain_y = [w + FIRST_DRAIN_TRACK + index * TRACK_PITCH for index in range(len(drains))]
            strip_top = max(drain_y, default=w) + via_half + rule("V1.c1")
            bar_low = max(w + BAR_OVER_ACTIV, strip_top + rule("M1.b"))
            bar_high = bar_low + BAR_HEIGHT
            gate_y = [bar_high + FIRST_GATE_TRACK + index * TRACK_PITCH for index in range(len(gates))]
            top = max(gate_y) + TRACK_WIDTH / 2
            self.row_y.append(y)
            self.layout_rows.append({"drain_y": drain_y, "bar": (bar_low, bar_high), "gate_y": gate_y,
                                     "top": top, "drains": drains, "gates": gates})
            y += top + ROW_GAP + BUS_WIDTH - BUS_TOP

        nets = [self.source]
        for drains, gates in zip(self.drain_tracks, self.gate_tracks):
            for net in drains + gates:
                if net not in nets:
                    nets.append(net)
        right = self.columns * self.pitch - UNIT_GAP + RISER_MARGIN
        self.riser_x = {net: right + RISER_WIDTH / 2 + index * RISER_PITCH for index, net in enumerate(nets)}

    def unit_origin(self, row, column):
        return column * self.pitch, self.row_y[row]

    def sites(self):
        for row, devices in enumerate(self.rows):
            for column, device in enumerate(devices):
                yield row, column, device

    # drawing
    def draw(self, layout):
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        for row, column, device in self.sites():
            self._draw_unit(canvas, row, column, device)
        self._draw_rows(canvas)
        self._draw_risers(canvas)
        ring = self.ring()
        ring.draw(canvas)
        if self.body == self.source:
            self._bus_to_ring(canvas, ring)
        ring.label(canvas, self.body)
        left, bottom, right, top = ring.outer
        canvas.rect("ThickGateOx", left - OXIDE_OVER_TIE, bottom - OXIDE_OVER_TIE,
                    right + OXIDE_OVER_TIE, top + OXIDE_OVER_TIE)
        if self.unit.kind == "pmos":
            canvas.rect("NWell", left - WELL_OVER_TIE, bottom - WELL_OVER_TIE,
                        right + WELL_OVER_TIE, top + WELL_OVER_TIE)
            active = self._activ_box()
            canvas.rect("pSD", active[0] - PSD_OVER_GATE, active[1] - PSD_OVER_GATE,
                        active[2] + PSD_OVER_GATE, active[3] + PSD_OVER_GATE)
        return cell

    def _draw_unit(self, canvas, row, column, device):
        unit = self.unit
        x0, y0 = self.unit_origin(row, column)
        plan = self.layout_rows[row]
        w = unit.w
        size = rule("Cnt.a")
        via = rule("V1.a")
        endcap = rule("V1.c1")
        bar_low, bar_high = plan["bar"]

        canvas.rect("Activ", x0, y0, x0 + unit.width, y0 + w)
        for finger in range(unit.fingers):
            gx = x0 + unit.gate_x(finger)
            canvas.rect("GatPoly", gx, y0 - rule("Gat.c"), gx + unit.l, y0 + bar_high)
        canvas.rect("GatPoly", x0 + unit.gate_x(0), y0 + bar_low, x0 + unit.gate_x(unit.fingers - 1) + unit.l,
                    y0 + bar_high)

        cuts = cuts_along(0.0, w, size, rule("Cnt.b"), rule("Cnt.c"))
        low_cut = y0 + cuts[0] - size / 2
        high_cut = y0 + cuts[-1] + size / 2
        bus_top = y0 + BUS_TOP
        for column in range(unit.fingers + 1):
            cx = x0 + unit.column_x(column)
            for y in cuts:
                canvas.rect("Cont", cx - size / 2, y0 + y - size / 2, cx + size / 2, y0 + y + size / 2)
            left, right = cx - STRIP / 2, cx + STRIP / 2
            if device is None:
                canvas.rect("Metal1", left, bus_top, right, y0 + bar_high)
            elif column % 2 == 0:
                canvas.rect("Metal1", left, bus_top, right, high_cut + rule("M1.c1"))
            else:
                drain, _ = self.devices[device]
                track = plan["drain_y"][plan["drains"].index(drain)]
                canvas.rect("Metal1", left, low_cut - rule("M1.c1"), right, y0 + track + via / 2 + endcap)
                canvas.rect("Via1", cx - via / 2, y0 + track - via / 2, cx + via / 2, y0 + track + via / 2)

        # gate bar contacts; a dummy's bar reaches over its end strips to tie the gate to the source
        bar_left = x0 + unit.gate_x(0)
        bar_right = x0 + unit.gate_x(unit.fingers - 1) + unit.l
        centre_y = y0 + (bar_low + bar_high) / 2
        for x in cuts_along(bar_left, bar_right, size, rule("Cnt.b"), rule("Cnt.d")):
            canvas.rect("Cont", x - size / 2, centre_y - size / 2, x + size / 2, centre_y + size / 2)
        if device is None:
            canvas.rect("Metal1", x0 + STRIP_INSET, y0 + bar_low, x0 + unit.width - STRIP_INSET, y0 + bar_high)
            return
        canvas.rect("Metal1", bar_left, y0 + bar_low, bar_right, y0 + bar_high)
        _, gate = self.devices[device]
        track = plan["gate_y"][plan["gates"].index(gate)]
        cx = x0 + unit.width / 2
        canvas.rect("Metal1", cx - STRIP / 2, y0 + bar_low, cx + STRIP / 2, y0 + track + via / 2 + endcap)
        canvas.rect("Via1", cx - via / 2, y0 + track - via / 2, cx + via / 2, y0 + track + via / 2)

    def _draw_rows(self, canvas):
        via = rule("V1.a")
        end = rule("Vn.c1")
        for row, plan in enumerate(self.layout_rows):
            y0 = self.row_y[row]
            left = -STRIP_INSET
            for net, y in list(zip(plan["drains"], plan["drain_y"])) + list(zip(plan["gates"], plan["gate_y"])):
                canvas.rect("Metal2", left, y0 + y - TRACK_WIDTH / 2, self.riser_x[net] + via / 2 + end,
                            y0 + y + TRACK_WIDTH / 2)
            # source bus, lifted to Metal2 under its riser
            x = self.riser_x[self.source]
            low, high = y0 + BUS_TOP - BUS_WIDTH, y0 + BUS_TOP
            canvas.rect("Metal1", left, low, x + via / 2 + end, high)
            middle = (low + high) / 2
            canvas.rect("Via1", x - via / 2, middle - via / 2, x + via / 2, middle + via / 2)
            canvas.rect("Metal2", x - RISER_WIDTH / 2, low, x + RISER_WIDTH / 2, high)

    def _net_levels(self):
        levels = {}
        for row, plan in enumerate(self.layout_rows):
            y0 = self.row_y[row]
            levels.setdefault(self.source, []).append(y0 + BUS_TOP - BUS_WIDTH / 2)
            for net, y in list(zip(plan["drains"], plan["drain_y"])) + list(zip(plan["gates"], plan["gate_y"])):
                levels.setdefault(net, []).append(y0 + y)
        return levels

    def _draw_risers(self, canvas):
        via = rule("Vn.a")
        end = rule("Vn.c1")
        top = self._top()
        for net, ys in self._net_levels().items():
            x = self.riser_x[net]
            high = top + PORT_RISE if net in self.ports else max(ys)
            canvas.rect("Metal3", x - RISER_WIDTH / 2, min(ys) - via / 2 - end, x + RISER_WIDTH / 2,
                        high + via / 2 + end)
            for y in ys:
                canvas.rect("Via2", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
            if net in self.ports:
                canvas.label("Metal3.text", net, x, high)

    def ring(self):
        extent = self._extent()
        return NWellRing(extent, RING_MARGIN) if self.unit.kind == "pmos" else SubstrateRing(extent, RING_MARGIN)

    def _top(self):
        return self.row_y[-1] + self.layout_rows[-1]["top"]

    def _activ_box(self):
        return (0.0, self.row_y[0], self.columns * self.pitch - UNIT_GAP, self.row_y[-1] + self.unit.w)

    def _extent(self):
        right = max(self.riser_x.values()) + RISER_WIDTH / 2
        bottom = self.row_y[0] + BUS_TOP - BUS_WIDTH
        top = self._top() + PORT_RISE + rule("Vn.a") / 2 + rule("Vn.c1")
        return -STRIP_INSET, bottom, right, top

    def _bus_to_ring(self, canvas, ring):
        inner_left = ring.metal_inner[0]
        for row in range(len(self.rows)):
            y0 = self.row_y[row]
            canvas.rect("Metal1", inner_left, y0 + BUS_TOP - BUS_WIDTH, 0.0, y0 + BUS_TOP)

    # netlist and description
    def subckt(self):
        sub = Subckt(self.name, self.ports)
        params = self.unit.params()
        model = self.unit.model
        for _, _, device in self.sites():
            if device is None:
                continue
            drain, gate = self.devices[device]
            sub.add(f"XM{device}_", [drain, gate, self.source, self.body], model, params)
        for _, _, device in self.sites():
            if device is None:
                sub.add("XMD", [self.source] * 3 + [self.body], model, params)
        return sub

    def description(self, matched):
        units = []
        for row, column, device in self.sites():
            x0, y0 = self.unit_origin(row, column)
            units.append({"device": device or "dummy", "weight": 0.0 if device is None else 1.0,
                          "box": [round(x0, 4), round(y0 - 0.2, 4), round(x0 + self.unit.width, 4),
                                  round(y0 + self.unit.w + 0.2, 4)]})
        return {"cell": self.name, "layer": ["Activ", "GatPoly"], "matched": matched, "units": units,
                "rings": [self.ring().describe("own", well=self.unit.kind == "pmos")]}


class _Cell:
    def subckt(self):
        return self.block.subckt()

    def build(self):
        layout = db.Layout()
        layout.dbu = 0.001
        self.block.draw(layout)
        return layout, self.block.subckt().text()


class MosDevice(_Cell):
    """One sg13_hv_nmos or sg13_hv_pmos with its fingers, in its own substrate or n-well ring."""

    def __init__(self, kind, w, l, fingers=1, name=None):
        check_kind(name or "mos", kind)
        self.name = name or f"hv_{kind}_w{size_tag(w)}_l{size_tag(l)}_ng{fingers}"
        self.unit = MosUnit(self.name, kind, w, l, fingers)
        self.block = MosBlock(self.name, self.unit, [["M"]], {"M": ("D", "G")}, "S", "B", ["D", "G", "S", "B"])

    def description(self):
        return self.block.description([])


class Mirror(_Cell):
    """Long-L current mirror: input and output units in rows, one dummy at each row end."""

    def __init__(self, name, kind, w, l, ratio, pattern, fingers=1, source=None, well=None):
        self.name = name
        if not isinstance(name, str) or not NAME.match(name):
            raise ParameterError(name, "name", f"{name!r} is not a cell name")
        check_kind(name, kind)
        self.unit = MosUnit(name, kind, w, l, fingers)
        self.kind = kind
        source = source or ("VDD" if kind == "pmos" else "VSS")
        check_net(name, "source", source)
        if kind == "nmos" and well is not None:
            raise ParameterError(name, "well", "an NMOS mirror sits in the substrate, which is its source net here")
        body = well or source
        check_net(name, "well", body)
        if not isinstance(ratio, (tuple, list)) or len(ratio) != 2 or not all(
                isinstance(count, int) and not isinstance(count, bool) and count >= 1 for count in ratio):
            raise ParameterError(name, "ratio", f"{ratio!r} is not (input units, output units), each at least 1")
        self.ratio = tuple(ratio)
        rows = self._pattern(pattern)
        taken = {"IN", "OUT"}
        for net in {source, body}:
            if net.upper() in taken:
                raise ParameterError(name, "source" if net == source else "well", f"{net} is the name of a port")
        ports = ["IN", "OUT", source] + ([body] if body != source else [])
        self.source, self.body = source, body
        self.block = MosBlock(name, self.unit, rows, {"IN": ("IN", "IN"), "OUT": ("OUT", "IN")}, source, body, ports)

    def _pattern(self, pattern):
        pattern = pattern_rows(self.name, pattern)
        for row in pattern:
            for symbol in row:
                if symbol not in "AB":
                    raise ParameterError(self.name, "pattern",
                                         f"{symbol!r}: A marks an input unit and B an output unit")
        counts = (sum(row.count("A") for row in pattern), sum(row.count("B") for row in pattern))
        if counts != self.ratio:
            raise ParameterError(self.name, "pattern", f"the pattern holds {counts[0]}:{counts[1]} units, "
                                 f"the ratio is {self.ratio[0]}:{self.ratio[1]}")
        devices = {"A": "IN", "B": "OUT"}
        return [[None] + [devices[symbol] for symbol in row] + [None] for row in pattern]

    def expected(self):
        return self.ratio[1] / self.ratio[0]

    def description(self):
        return self.block.description(["IN", "OUT"])


class DiffPair(_Cell):
    """Common-centroid differential pair: two rows crossed, ABBA over BAAB, with end dummies."""

    PATTERN = ("ABBA", "BAAB")

    def __init__(self, name, kind, w, l, fingers=1, tail="S", body=None):
        self.name = name
        if not isinstance(name, str) or not NAME.match(name):
            raise ParameterError(name, "name", f"{name!r} is not a cell name")
        check_kind(name, kind)
        self.unit = MosUnit(name, kind, w, l, fingers)
        check_net(name, "tail", tail)
        body = body or ("VDD" if kind == "pmos" else "VSS")
        check_net(name, "body", body)
        ports = ["DA", "DB", "GA", "GB", tail] + ([body] if body != tail else [])
        if len({port.upper() for port in ports}) != len(ports):
            raise ParameterError(name, "tail", f"{tail} or {body} is the name of another port")
        rows = [[None] + list(row) + [None] for row in self.PATTERN]
        self.block = MosBlock(name, self.unit, rows, {"A": ("DA", "GA"), "B": ("DB", "GB")}, tail, body, ports)

    def description(self):
        return self.block.description(["A", "B"])
