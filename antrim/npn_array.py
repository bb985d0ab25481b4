import klayout.db as db

from .errors import ParameterError
from .geometry import Canvas, box, check_size
from .netlist import NAME, Subckt
from .npn import RING_WIDTH, NpnUnit
from .tech import rule

# rows from the top; 1 is the one-unit device, 5 the five-unit device, D a dummy.
# The dummies sit on one corner and the two edges away from it, so the three
# dummy positions sum to zero and both devices have their centroid on the centre unit.
PATTERN = ("55D",
           "D15",
           "5D5")

ROLES = ("C1", "B1", "E1", "C5", "B5", "E5", "VSS")
TRACKS = ("E1", "C1", "B1", "B5", "C5", "E5")
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.2
BUS_WIDTH = 0.3
BUS_PITCH = 0.6


class NpnArray:
    """3 x 3 npn13G2 units: one at the centre, five around it, three shorted dummies."""

    def __init__(self, name, nx=1, gap=0.0, nets=None, dummy_net="VSS"):
        self.name = name
        self.unit = NpnUnit(nx, name=f"{name}_unit")
        check_size(name, "gap", gap)
        if 0 < gap < rule("Act.b"):
            raise ParameterError(name, "gap", f"{gap} um is neither 0 (shared rings) nor at least "
                                 f"{rule('Act.b')} um (rule Act.b)")
        self.gap = gap
        nets = dict(nets or {})
        unknown = sorted(set(nets) - set(ROLES))
        if unknown:
            raise ParameterError(name, "nets", f"unknown terminal {unknown[0]!r}; "
                                 f"the terminals are {', '.join(ROLES)}")
        self.nets = {role: nets.get(role, role) for role in ROLES}
        for role, net in self.nets.items():
            if not isinstance(net, str) or not NAME.match(net):
                raise ParameterError(name, "nets", f"{net!r} for {role} is not a net name")
        if len(set(self.nets.values())) != len(ROLES):
            raise ParameterError(name, "nets", "two terminals share a net name")
        if dummy_net not in self.nets.values():
            raise ParameterError(name, "dummy_net", f"unknown net {dummy_net!r}; the dummies tie "
                                 f"to one of {', '.join(self.nets.values())}")
        if dummy_net != self.nets["VSS"]:
            raise ParameterError(name, "dummy_net", f"{dummy_net!r} is not the substrate net; "
                                 "a dummy tied elsewhere is not dropped by LVS")
        self.dummy_net = dummy_net

    @property
    def pitch(self):
        if self.gap == 0:
            return self.unit.pitch_x, self.unit.pitch_y
        return (self.unit.pitch_x + RING_WIDTH + self.gap,
                self.unit.pitch_y + RING_WIDTH + self.gap)

    def sites(self):
        """(column, row, role) of every unit, row 0 at the bottom."""
        for row_index, row in enumerate(reversed(PATTERN)):
            for column, role in enumerate(row):
                yield column, row_index, role

    def unit_origin(self, column, row):
        pitch_x, pitch_y = self.pitch
        return column * pitch_x, row * pitch_y

    def draw(self, layout):
        unit_cell = self.unit.draw(layout)
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        unit = self.unit
        pitch_x, pitch_y = self.pitch
        pads = unit.pads()
        via = rule("Vn.a")

        for column, row, role in self.sites():
            x0, y0 = self.unit_origin(column, row)
            canvas.place(unit_cell, x0, y0)
            if role == "D":
                unit.short_to_ring(canvas, x0, y0)
                continue
            for terminal in ("C", "B", "E"):
                net_role = f"{terminal}{role}"
                low, high = pads[terminal]
                middle = round(((low + high) / 2 - via / 2) / 0.005) * 0.005
                x = self.track_x(column, net_role)
                canvas.rect("Via2", x - via / 2, y0 + middle, x + via / 2, y0 + middle + via)

        self._fill_gaps(canvas)
        self._tracks_and_buses(canvas)
        canvas.label("Metal1.text", self.nets["VSS"], -2.9, 0.0)
        return cell

    def track_x(self, column, net_role):
        x0, _ = self.unit_origin(column, 0)
        offset = (TRACKS.index(net_role) - (len(TRACKS) - 1) / 2) * TRACK_PITCH
        return x0 + self.unit.centre_x + offset

    def bus_y(self, net_role):
        _, top = self.unit_origin(0, 2)
        base = top + self.unit.ring_outer[3] + rule("npnG2.c") + 0.4
        return base + TRACKS.index(net_role) * BUS_PITCH

    def _tracks_and_buses(self, canvas):
        bottom = self.unit.pads()["B"][0] - 0.3
        via = rule("Vn.a")
        left = self.track_x(0, TRACKS[0]) - 0.5
        right = self.track_x(2, TRACKS[-1]) + 0.5
        for net_role in TRACKS:
            bus = self.bus_y(net_role)
            canvas.rect("Metal2", left, bus - BUS_WIDTH / 2, right, bus + BUS_WIDTH / 2)
            canvas.label("Metal2.text", self.nets[net_role], left + 0.2, bus)
            for column in range(3):
                x = self.track_x(column, net_role)
                canvas.rect("Metal3", x - TRACK_WIDTH / 2, bottom, x + TRACK_WIDTH / 2,
                            bus + via / 2 + rule("Vn.c1"))
                canvas.rect("Via2", x - via / 2, bus - via / 2, x + via / 2, bus + via / 2)

    def _fill_gaps(self, canvas):
        if self.gap == 0:
            return
        unit = self.unit
        outer = unit.ring_outer
        implant = rule("npnG2.c")
        first = self.unit_origin(0, 0)
        last = self.unit_origin(2, 2)
        span = box(first[0] + outer[0] - implant, first[1] + outer[1] - implant,
                   last[0] + outer[2] + implant, last[1] + outer[3] + implant)
        trans = db.Region()
        for column, row, _ in self.sites():
            x0, y0 = self.unit_origin(column, row)
            trans.insert(box(x0 - 2.45, y0 - 2.43, x0 + unit.stretch + 2.45, y0 + 2.88))
        canvas.region("pSD", db.Region(span) - trans)

        # metal bridges between neighbouring rings keep the substrate net in one piece
        width = 0.3
        for column, row, _ in self.sites():
            x0, y0 = self.unit_origin(column, row)
            if column < 2:
                x = x0 + outer[2] - 0.2
                canvas.rect("Metal1", x, y0 - width / 2, x + self.gap + 0.4, y0 + width / 2)
            if row < 2:
                y = y0 + outer[3] - 0.2
                middle = x0 + unit.centre_x
                canvas.rect("Metal1", middle - width / 2, y, middle + width / 2, y + self.gap + 0.4)

    def subckt(self):
        nets = self.nets
        sub = Subckt(self.name, [nets[role] for role in ROLES])
        for _, _, role in sorted(self.sites(), key=lambda site: "15D".index(site[2])):
            if role == "D":
                sub.add("XQD", [nets["VSS"]] * 4, "npn13G2", {"Nx": self.unit.nx})
            else:
                sub.add("XQC" if role == "1" else "XQR", [nets[f"C{role}"], nets[f"B{role}"], nets[f"E{role}"], nets["VSS"]],
                        "npn13G2", {"Nx": self.unit.nx})
        return sub

    def description(self):
        outer = self.unit.ring_outer
        devices = {"1": "Q1", "5": "Q5", "D": "dummy"}
        units = []
        for column, row, role in self.sites():
            x0, y0 = self.unit_origin(column, row)
            units.append({"device": devices[role], "weight": 0.0 if role == "D" else 1.0,
                          "box": [round(x0 + outer[0], 4), round(y0 + outer[1], 4),
                                  round(x0 + outer[2], 4), round(y0 + outer[3], 4)]})
        rings = [self.unit.describe_ring(f"unit {index}", *self.unit_origin(column, row))
                 for index, (column, row, _) in enumerate(self.sites())]
        return {"cell": self.name, "layer": "EmWind", "matched": ["Q1", "Q5"], "units": units, "rings": rings}

    def build(self):
        layout = db.Layout()
        layout.dbu = 0.001
        self.draw(layout)
        return layout, self.subckt().text()
