import klayout.db as db

from .errors import ParameterError
from .geometry import Canvas, check_size, cuts_along, pattern_rows, size_tag
from .netlist import NAME, Subckt
from .ring import SubstrateRing
from .tech import GRID, rule

# head, from the body end outwards (rules Rppd.c, Cnt.d, pSD.n, Rppd.d)
CONT_FROM_BODY = 0.20
HEAD_LENGTH = 0.43
IMPLANT_OVER_HEAD = 0.18
SAL_OVER_BODY = 0.20
PAD_LOW = 0.13
PAD_HIGH = 0.43
PAD_INSET = 0.02

# terminal stubs: Metal1 up from the top head, Metal3 down from the bottom head
TOP_STUB = (0.02, 0.23)
BOTTOM_STUB_FROM_RIGHT = (0.235, 0.035)
VIA_PATCH_WIDTH = 0.40
VIA_PATCH_Y = (-0.465, -0.095)

TRACK_WIDTH = 0.24
TRACK_PITCH = 0.5
TRACK_END = 0.145
TRACK_GAP = 0.3
FIRST_TRACK = 0.83
LAST_TRACK_TO_ROW = 0.9
RISER_WIDTH = 0.8
RISER_PITCH = 1.2
RISER_MARGIN = 1.0
RING_MARGIN = 0.8

SPACE_MERGED = (0.18, 0.36)
SPACE_APART = 0.82

LETTERS = "ABCDEFGHIJKLMNOPQRSTUVWXYZ"


class RppdUnit:
    """One straight rppd with its contact heads, a Metal1 pad on each head and a via stack on the bottom one."""

    def __init__(self, w, l, name=None):
        self.name = name or f"rppd_unit_w{size_tag(w)}_l{size_tag(l)}"
        check_size(self.name, "w", w, rule("Rppd.a"))
        check_size(self.name, "l", l, rule("Rppd.e"))
        self.w = w
        self.l = l

    @property
    def implant_reach(self):
        return HEAD_LENGTH + IMPLANT_OVER_HEAD

    def top_stub_x(self):
        return TOP_STUB

    def bottom_stub_x(self):
        right, left = BOTTOM_STUB_FROM_RIGHT
        return self.w - right, self.w - left

    def pad(self, end):
        if end == "top":
            return self.l + PAD_LOW, self.l + PAD_HIGH
        return -PAD_HIGH, -PAD_LOW

    def body(self):
        return 0.0, 0.0, self.w, self.l

    def draw(self, layout, cell_name=None):
        cell = layout.create_cell(cell_name or self.name)
        canvas = Canvas(layout, cell)
        w, l = self.w, self.l
        reach = self.implant_reach

        canvas.rect("PolyRes", 0, 0, w, l)
        canvas.rect("SalBlock", -SAL_OVER_BODY, 0, w + SAL_OVER_BODY, l)
        canvas.rect("EXTBlock", -SAL_OVER_BODY, 0, w + SAL_OVER_BODY, l)
        canvas.rect("EXTBlock", -IMPLANT_OVER_HEAD, l, w + IMPLANT_OVER_HEAD, l + reach)
        canvas.rect("EXTBlock", -IMPLANT_OVER_HEAD, -reach, w + IMPLANT_OVER_HEAD, 0)
        canvas.rect("pSD", -IMPLANT_OVER_HEAD, -reach, w + IMPLANT_OVER_HEAD, l + reach)

        size, space = rule("Cnt.a"), rule("Cnt.b")
        enclosure = rule("Cnt.d")
        for y0, sign in ((l, 1), (0.0, -1)):
            canvas.rect("GatPoly", 0, y0, w, y0 + sign * HEAD_LENGTH)
            low = y0 + sign * CONT_FROM_BODY
            high = low + sign * size
            for x in cuts_along(0.0, w, size, space, enclosure):
                canvas.rect("Cont", x - size / 2, low, x + size / 2, high)
            canvas.rect("Metal1", PAD_INSET, y0 + sign * PAD_LOW, w - PAD_INSET, y0 + sign * PAD_HIGH)

        # via stack on the bottom pad, so that the bottom terminal leaves on Metal3
        via = rule("V1.a")
        stub_left, stub_right = self.bottom_stub_x()
        via_left = stub_left + rule("Vn.c")
        via_low = -(PAD_LOW + PAD_HIGH) / 2 - via / 2
        via_low = round(via_low / GRID) * GRID
        canvas.rect("Via1", via_left, via_low, via_left + via, via_low + via)
        canvas.rect("Via2", via_left, via_low, via_left + via, via_low + via)
        for layer in ("Metal2", "Metal3"):
            canvas.rect(layer, stub_right - VIA_PATCH_WIDTH, VIA_PATCH_Y[0], stub_right, VIA_PATCH_Y[1])
        return cell

    def subckt(self):
        sub = Subckt(self.name, ["PLUS", "MINUS", "VSS"])
        sub.add("XR", ["PLUS", "MINUS", "VSS"], "rppd", self.params())
        return sub

    def params(self):
        return {"w": round(self.w * 1e-6, 12), "l": round(self.l * 1e-6, 12)}

    def build(self):
        layout = db.Layout()
        layout.dbu = 0.001
        unit_cell = self.draw(layout, f"{self.name}_core")
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        canvas.place(unit_cell, 0, 0)
        ring = self.ring()
        ring.draw(canvas)
        w, l = self.w, self.l
        canvas.label("Metal1.text", "PLUS", w / 2, l + (PAD_LOW + PAD_HIGH) / 2)
        canvas.label("Metal1.text", "MINUS", PAD_INSET + 0.1, -(PAD_LOW + PAD_HIGH) / 2)
        ring.label(canvas, "VSS")
        return layout, self.subckt().text()

    def ring(self):
        reach = self.implant_reach
        return SubstrateRing((-SAL_OVER_BODY, -reach, self.w + SAL_OVER_BODY, self.l + reach), RING_MARGIN)

    def description(self):
        return {
            "cell": self.name,
            "layer": "PolyRes",
            "matched": [],
            "units": [{"device": "R", "weight": 1.0, "box": list(self.body())}],
            "rings": [self.ring().describe("own")],
        }


class RppdArray:
    """Interdigitated rppd units in rows, end dummies, series units and parallel pairs for half units."""

    def __init__(self, name, resistors, pattern, w, l, dummies=1, space=0.3, substrate="VSS"):
        self.name = name
        if not isinstance(name, str) or not NAME.match(name):
            raise ParameterError(name, "name", f"{name!r} is not a cell name")
        self.unit = RppdUnit(w, l, name=f"{name}_unit")
        self.w, self.l = w, l
        check_size(name, "space", space, SPACE_MERGED[0])
        if SPACE_MERGED[1] < space < SPACE_APART:
            raise ParameterError(name, "space", f"{space} um leaves the implants of neighbouring units "
                                 f"neither merged (at most {SPACE_MERGED[1]} um) nor apart by rule "
                                 f"Sal.b (at least {SPACE_APART} um)")
        self.space = space
        if not isinstance(dummies, int) or isinstance(dummies, bool) or dummies < 1:
            raise ParameterError(name, "dummies", f"{dummies!r}; every row end needs at least one dummy")
        self.dummies = dummies
        if not isinstance(substrate, str) or not NAME.match(substrate):
            raise ParameterError(name, "substrate", f"{substrate!r} is not a net name")
        self.substrate = substrate
        self.resistors = self._resistors(resistors)
        self.rows = self._pattern(pattern)
        self._plan()

    # parameters
    def _resistors(self, resistors):
        if not resistors:
            raise ParameterError(self.name, "resistors", "no resistor is given")
        if len(resistors) > len(LETTERS):
            raise ParameterError(self.name, "resistors", f"at most {len(LETTERS)} resistors")
        found = []
        for index, spec in enumerate(resistors):
            if not isinstance(spec, (tuple, list)) or len(spec) not in (2, 4):
                raise ParameterError(self.name, "resistors",
                                     f"{spec!r} is not (name, half units) or (name, half units, end, end)")
            label, halves = spec[0], spec[1]
            if not isinstance(label, str) or not NAME.match(label):
                raise ParameterError(self.name, "resistors", f"{label!r} is not a resistor name")
            if not isinstance(halves, int) or isinstance(halves, bool):
                raise ParameterError(self.name, "resistors", f"{label}: {halves!r} half units is not a whole number")
            if halves < 1:
                raise ParameterError(self.name, "resistors",
                                     f"{label}: {halves} half units; a resistor needs at least one")
            ends = tuple(spec[2:]) if len(spec) == 4 else (f"{label}_A", f"{label}_B")
            for end in ends:
                if not isinstance(end, str) or not NAME.match(end):
                    raise ParameterError(self.name, "resistors", f"{label}: {end!r} is not a net name")
                if end.upper() == self.substrate.upper():
                    raise ParameterError(self.name, "resistors",
                                         f"{label}: end {end!r} is the substrate net, which only dummies use")
            if ends[0].upper() == ends[1].upper():
                raise ParameterError(self.name, "resistors", f"{label}: both ends are {ends[0]!r}")
            found.append({"name": label, "halves": halves, "ends": ends, "letter": LETTERS[index]})
        names = [resistor["name"].upper() for resistor in found]
        if len(set(names)) != len(names):
            raise ParameterError(self.name, "resistors", "a resistor name is given twice")
        return found

    def _pattern(self, pattern):
        pattern = pattern_rows(self.name, pattern)
        letters = {resistor["letter"]: resistor for resistor in self.resistors}
        for row in pattern:
            for symbol in row:
                if symbol.upper() not in letters:
                    raise ParameterError(self.name, "pattern",
                                         f"{symbol!r} names no resistor; the letters are "
                                         f"{''.join(letters)} for series units and their lower case for "
                                         "the two units of a half")
        rows = list(reversed(pattern))
        for resistor in self.resistors:
            letter = resistor["letter"]
            whole, half = divmod(resistor["halves"], 2)
            series = sum(row.count(letter) for row in rows)
            pair = [(index, column) for index, row in enumerate(rows)
                    for column, symbol in enumerate(row) if symbol == letter.lower()]
            label = resistor["name"]
            if series != whole:
                raise ParameterError(self.name, "pattern",
                                     f"{label} has {series} series units marked {letter!r}, its "
                                     f"{resistor['halves']} half units need {whole}")
            if half and len(pair) != 2:
                raise ParameterError(self.name, "pattern",
                                     f"{label} has a half unit, which needs exactly two slots marked "
                                     f"{letter.lower()!r} for a parallel pair; the pattern has {len(pair)}")
            if half and not (pair[0][0] == pair[1][0] and pair[1][1] == pair[0][1] + 1):
                raise ParameterError(self.name, "pattern",
                                     f"the two slots marked {letter.lower()!r} for the half unit of {label} "
                                     "are not side by side in one row, so there is no room for the parallel pair")
            if not half and pair:
                raise ParameterError(self.name, "pattern",
                                     f"{label} has a whole number of units, so no slot may be marked "
                                     f"{letter.lower()!r}")
        return rows

    # placement, nets and channels
    @property
    def pitch(self):
        return self.w + self.space

    @property
    def columns(self):
        return len(self.rows[0]) + 2 * self.dummies

    def _plan(self):
        slots = {}
        for row_index, row in enumerate(self.rows):
            for position, symbol in enumerate(row):
                slots[(row_index, position + self.dummies)] = symbol

        # elements of each resistor in the order of the rows and columns
        self.elements = []
        for resistor in self.resistors:
            letter = resistor["letter"]
            items = []
            pair = sorted(site for site, symbol in slots.items() if symbol == letter.lower())
            for site, symbol in sorted(slots.items()):
                if symbol == letter:
                    items.append(("series", [site]))
            if pair:
                items.append(("pair", pair))
            items.sort(key=lambda item: item[1][0])
            ends = resistor["ends"]
            nodes = [ends[0]] + [f"{resistor['name']}_N{index}" for index in range(1, len(items))] + [ends[1]]
            previous_channel = None
            chain = []
            for index, (kind, sites) in enumerate(items):
                row = sites[0][0]
                bottom, top = row, row + 1
                entry = "top" if previous_channel == top else "bottom"
                previous_channel = bottom if entry == "top" else top
                first, second = nodes[index], nodes[index + 1]
                nets = {"bottom": first, "top": second} if entry == "bottom" else {"bottom": second, "top": first}
                chain.append({"kind": kind, "sites": sites, "nets": nets, "resistor": resistor["name"],
                              "nodes": (first, second)})
            self.elements.append(chain)

        # pins by channel: channel r lies below row r
        self.pins = {}
        for chain in self.elements:
            for element in chain:
                for row, column in element["sites"]:
                    x0 = column * self.pitch
                    low, high = self.unit.bottom_stub_x()
                    self.pins.setdefault(row, []).append(
                        ("bottom", x0 + (low + high) / 2, element["nets"]["bottom"], (row, column)))
                    left, right = self.unit.top_stub_x()
                    self.pins.setdefault(row + 1, []).append(
                        ("top", x0 + (left + right) / 2, element["nets"]["top"], (row, column)))

        ports = []
        for resistor in self.resistors:
            for end in resistor["ends"]:
                if end not in ports:
                    ports.append(end)
        self.ports = ports
        taken = {port.upper() for port in ports} | {self.substrate.upper()}
        for chain in self.elements:
            for element in chain[1:]:
                node = element["nodes"][0]
                if node.upper() in taken:
                    raise ParameterError(self.name, "resistors",
                                         f"inner node {node} of {element['resistor']} has the name of a port")
        channels_of = {}
        for channel, pins in self.pins.items():
            for _, _, net, _ in pins:
                channels_of.setdefault(net, set()).add(channel)
        risers = [net for net in ports]
        risers += sorted((net for net, found in channels_of.items() if len(found) > 1 and net not in ports),
                         key=lambda net: (min(channels_of[net]), net))
        right = self.columns * self.pitch - self.space + RISER_MARGIN
        self.riser_x = {net: right + index * RISER_PITCH + RISER_WIDTH / 2 for index, net in enumerate(risers)}

        # left-edge track assignment in every channel
        self.tracks = {}
        for channel in range(len(self.rows) + 1):
            spans = {}
            for _, x, net, _ in self.pins.get(channel, []):
                spans.setdefault(net, []).append(x)
            intervals = []
            for net, xs in spans.items():
                high = max(xs) + TRACK_END
                if net in self.riser_x:
                    high = max(high, self.riser_x[net] + RISER_WIDTH / 2)
                intervals.append((min(xs) - TRACK_END, high, net))
            intervals.sort()
            ends = []
            assigned = {}
            for low, high, net in intervals:
                for index, last in enumerate(ends):
                    if last + TRACK_GAP <= low:
                        ends[index] = high
                        assigned[net] = (index, low, high)
                        break
                else:
                    ends.append(high)
                    assigned[net] = (len(ends) - 1, low, high)
            self.tracks[channel] = assigned

        # rows and channels from the bottom up
        # equal heights for the inner channels and for the two outer ones keep the rows on an even pitch
        used = {channel: 1 + max((track for track, _, _ in assigned.values()), default=0)
                for channel, assigned in self.tracks.items()}
        last = len(self.rows)
        outer = max(used[0], used[last])
        inner = max([used[channel] for channel in range(1, last)], default=1)
        count = lambda channel: outer if channel in (0, last) else inner
        self.row_y = []
        self.track_y = {}
        y = (count(0) - 1) * TRACK_PITCH + LAST_TRACK_TO_ROW
        self.track_y[0] = lambda track, base=y: base - LAST_TRACK_TO_ROW - track * TRACK_PITCH
        for row in range(len(self.rows)):
            self.row_y.append(y)
            top = y + self.l
            self.track_y[row + 1] = lambda track, base=top: base + FIRST_TRACK + track * TRACK_PITCH
            y = top + FIRST_TRACK + (count(row + 1) - 1) * TRACK_PITCH + LAST_TRACK_TO_ROW

    def sites(self):
        """(row, column, resistor or None, kind) of every unit, row 0 at the bottom."""
        found = {}
        for chain in self.elements:
            for element in chain:
                for site in element["sites"]:
                    found[site] = (element["resistor"], element["kind"])
        for row in range(len(self.rows)):
            for column in range(self.columns):
                resistor, kind = found.get((row, column), (None, "dummy"))
                yield row, column, resistor, kind

    def unit_origin(self, row, column):
        return column * self.pitch, self.row_y[row]

    # layout
    def draw(self, layout):
        unit_cell = self.unit.draw(layout)
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        for row, column, _, _ in self.sites():
            canvas.place(unit_cell, *self.unit_origin(row, column))
        self._stubs(canvas)
        self._tracks(canvas)
        self._risers(canvas)
        ring = self.ring()
        ring.draw(canvas)
        self._dummy_straps(canvas, ring)
        ring.label(canvas, self.substrate)
        return cell

    def _stubs(self, canvas):
        via = rule("V1.a")
        end = rule("V1.c1")
        for channel, pins in self.pins.items():
            for side, x, net, (row, column) in pins:
                track = self.tracks[channel][net][0]
                y = self.track_y[channel](track)
                x0, y0 = self.unit_origin(row, column)
                if side == "top":
                    left, right = self.unit.top_stub_x()
                    low = y0 + self.unit.pad("top")[0]
                    canvas.rect("Metal1", x0 + left, low, x0 + right, y + via / 2 + end)
                    canvas.rect("Via1", x - via / 2, y - via / 2, x + via / 2, y + via / 2)
                else:
                    left, right = self.unit.bottom_stub_x()
                    high = y0 + VIA_PATCH_Y[1]
                    canvas.rect("Metal3", x0 + left, y - via / 2 - end, x0 + right, high)
                    canvas.rect("Via2", x - via / 2, y - via / 2, x + via / 2, y + via / 2)

    def _tracks(self, canvas):
        for channel, assigned in self.tracks.items():
            for net, (track, low, high) in assigned.items():
                y = self.track_y[channel](track)
                canvas.rect("Metal2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)

    def _risers(self, canvas):
        via = rule("Vn.a")
        end = rule("Vn.c1")
        for net, x in self.riser_x.items():
            ys = [self.track_y[channel](assigned[net][0])
                  for channel, assigned in self.tracks.items() if net in assigned]
            low, high = min(ys), max(ys)
            if net in self.ports:
                high += 1.0
            canvas.rect("Metal3", x - RISER_WIDTH / 2, low - via / 2 - end, x + RISER_WIDTH / 2, high + via / 2 + end)
            # two cuts at every crossing, because the risers carry the string current
            for y in ys:
                for centre in (x - (via + rule("Vn.b")) / 2, x + (via + rule("Vn.b")) / 2):
                    canvas.rect("Via2", centre - via / 2, y - via / 2, centre + via / 2, y + via / 2)
            if net in self.ports:
                canvas.label("Metal3.text", net, x, high)

    def ring(self):
        return SubstrateRing(self._extent(), RING_MARGIN)

    def _extent(self):
        reach = self.unit.implant_reach
        left = -SAL_OVER_BODY
        right = max([self.columns * self.pitch - self.space + SAL_OVER_BODY]
                    + [x + RISER_WIDTH / 2 for x in self.riser_x.values()]
                    + [high for assigned in self.tracks.values() for _, _, high in assigned.values()])
        bottom = min(self.row_y[0] - reach, self.track_y[0](0) - TRACK_WIDTH / 2)
        top_channel = len(self.rows)
        top = max(self.row_y[-1] + self.l + reach, self.track_y[top_channel](0) + TRACK_WIDTH / 2)
        for channel, assigned in self.tracks.items():
            for track, _, _ in assigned.values():
                y = self.track_y[channel](track)
                bottom = min(bottom, y - TRACK_WIDTH / 2)
                top = max(top, y + TRACK_WIDTH / 2)
        for net in self.ports:
            ys = [self.track_y[channel](assigned[net][0]) for channel, assigned in self.tracks.items() if net in assigned]
            top = max(top, max(ys) + 1.0 + rule("Vn.a") / 2 + rule("Vn.c1"))
        return left, bottom, right, top

    def _dummy_straps(self, canvas, ring):
        inner_left, _, inner_right, _ = ring.metal_inner
        for row in range(len(self.rows)):
            _, y0 = self.unit_origin(row, 0)
            for end in ("top", "bottom"):
                low, high = self.unit.pad(end)
                left_end = (self.dummies - 1) * self.pitch + self.w - PAD_INSET
                canvas.rect("Metal1", inner_left, y0 + low, left_end, y0 + high)
                right_start = (self.columns - self.dummies) * self.pitch + PAD_INSET
                canvas.rect("Metal1", right_start, y0 + low, inner_right, y0 + high)

    # netlist and description
    def subckt(self):
        sub = Subckt(self.name, self.ports + [self.substrate])
        params = self.unit.params()
        for chain in self.elements:
            for element in chain:
                first, second = element["nodes"]
                for _ in element["sites"]:
                    sub.add(f"X{element['resistor']}_", [first, second, self.substrate], "rppd", params)
        dummies = sum(1 for _, _, resistor, _ in self.sites() if resistor is None)
        for _ in range(dummies):
            sub.add("XD", [self.substrate] * 3, "rppd", params)
        return sub

    def expected(self):
        return {resistor["name"]: resistor["halves"] / 2 for resistor in self.resistors}

    def description(self):
        weights = {"series": 1.0, "pair": 0.25, "dummy": 0.0}
        units = []
        for row, column, resistor, kind in self.sites():
            x0, y0 = self.unit_origin(row, column)
            units.append({"device": resistor or "dummy", "weight": weights[kind],
                          "box": [round(x0, 4), round(y0, 4), round(x0 + self.w, 4), round(y0 + self.l, 4)]})
        return {"cell": self.name, "layer": "PolyRes",
                "matched": [resistor["name"] for resistor in self.resistors], "units": units,
                "rings": [self.ring().describe("own")]}

    def build(self):
        layout = db.Layout()
        layout.dbu = 0.001
        self.draw(layout)
        return layout, self.subckt().text()
