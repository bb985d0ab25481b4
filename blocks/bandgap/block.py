import os

from core import DESIGN, SEGMENTS, Schematic, fets, read_design, resistor, rppd_properties, symbol

HERE = os.path.dirname(os.path.abspath(__file__))
NOTE = "written by blocks/bandgap/block.py from analysis/tables/design.csv and trim_segments.csv"

PORTS = ("VDD", "VSS", "VREF", "IPTAT", "TRIM[3:0]", "BAL[6:0]", "OFFA", "OFFB")
TRIM_PORTS = ("TOP", "BOT", "VSS", "B3", "B2", "B1", "B0")
BALANCE_BITS = 7
BALANCE_PORTS = ("TOP", "VSS") + tuple(f"B{bit}" for bit in reversed(range(BALANCE_BITS)))

# segments a bit shorts, and the switch units in parallel for it; bit 0 sits at VSS
SEGMENTS_PER_BIT = (1, 2, 4, 8)
SWITCH_UNITS = (8, 4, 2, 1)
SWITCH_W, SWITCH_L = 10, 0.45

# balance groups of 1 to 64 units of the balance array's own rppd unit, and one fixed unit above them; every
# group's switch is one device of 32 fingers, sized on the 0.2 mV budget of all seven together
BALANCE_UNIT_W, BALANCE_UNIT_L = 2e-6, 6.2e-6
BALANCE_FIXED = 1
BALANCE_SWITCH_W, BALANCE_SWITCH_L, BALANCE_SWITCH_FINGERS = 320, 0.6, 32


def trim(design):
    """15 equal rppd segments from BOT up to TOP, grouped 1, 2, 4 and 8; a high bit shorts its group."""
    schematic = Schematic(NOTE)
    for index, port in enumerate(TRIM_PORTS):
        schematic.port(port, index)
    unit = design["rppd unit at 27 C"] * 1e3
    segment = design["segment unit"] * 1e3
    bottom = "BOT"
    for bit, (count, units) in enumerate(zip(SEGMENTS_PER_BIT, SWITCH_UNITS)):
        top = "TOP" if bit == len(SEGMENTS_PER_BIT) - 1 else f"t{bit}"
        node = bottom
        for index in range(count):
            upper = top if index == count - 1 else f"t{bit}_{index + 1}"
            resistor(schematic, f"S{bit}_{index + 1}", segment, upper, node, unit)
            node = upper
        prefix = f"SW{bit}_" if units > 1 else f"SW{bit}"
        fets(schematic, "nmos", prefix, units, top, f"B{bit}", bottom, "VSS", SWITCH_W, SWITCH_L)
        bottom = top
    return schematic.text()


def balance():
    """Groups of 1, 2, 4 .. 64 balance units from VSS up, and the fixed unit to TOP; a high bit shorts its group."""
    schematic = Schematic(NOTE)
    for index, port in enumerate(BALANCE_PORTS):
        schematic.port(port, index)
    properties = {"w": BALANCE_UNIT_W, "l": BALANCE_UNIT_L, "model": "rppd", "body": "VSS", "spiceprefix": "X",
                  "b": 0, "m": 1}
    bottom = "VSS"
    for bit in range(BALANCE_BITS):
        top = f"n{bit + 1}"
        node = bottom
        for index in range(2 ** bit):
            upper = top if index == 2 ** bit - 1 else f"n{bit + 1}_{index + 1}"
            schematic.place("rppd", f"RB{bit}_{index + 1}", {"P": upper, "M": node}, properties)
            node = upper
        schematic.place("nmos", f"MSB{bit}", {"D": top, "G": f"B{bit}", "S": bottom, "B": "VSS"},
                        {"w": f"{BALANCE_SWITCH_W}u", "l": f"{BALANCE_SWITCH_L}u", "ng": BALANCE_SWITCH_FINGERS,
                         "m": 1, "model": "sg13_hv_nmos", "spiceprefix": "X"})
        bottom = top
    for index in range(BALANCE_FIXED):
        upper = "TOP" if index == BALANCE_FIXED - 1 else f"f{index + 1}"
        schematic.place("rppd", f"RBF{index + 1}", {"P": upper, "M": bottom}, properties)
        bottom = upper
    return schematic.text()


class Drawing:
    """The block's top level: symbols, wires between their pins, ports and labels at pin ends."""

    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", f'K {{note="{NOTE}"}}', "V {}",
                      "S {}", "E {}"]
        self.labels = 0
        self.ports = 0

    def instance(self, symbol_name, x, y, properties):
        text = " ".join(f"{key}={value}" for key, value in properties.items())
        self.lines.append(f"C {{{symbol_name}}} {x} {y} 0 0 {{{text}}}")

    def wire(self, net, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{lab={net}}}")

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def port(self, net, x, y):
        self.ports += 1
        self.lines.append(f"C {{iopin.sym}} {x} {y} 0 0 {{name=p{self.ports} lab={net}}}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def pins(x, y, ports):
    """Pin ends of a symbol typed out by core.symbol, all on its left edge."""
    return {port: (x - 80, y - 20 + 20 * index) for index, port in enumerate(ports)}


def rppd(drawing, name, resistance, x, y, unit):
    """One divider section, drawn upright with its ends at (x, y - 30) and (x, y + 30)."""
    drawing.instance("sg13g2_pr/rppd.sym", x, y, dict(name=name, **rppd_properties(resistance, unit)))
    return (x, y - 30), (x, y + 30)


def bandgap(design):
    drawing = Drawing()
    unit = design["rppd unit at 27 C"] * 1e3
    upper = design["core B R4"]
    middle = design["core A R4"] - design["core B R4"]
    lower = design["core A R5"]

    core_a = pins(1000, 0, ("VDD", "VSS", "VREF", "IPTAT", "V2BG", "R3T", "OFF"))
    core_b = pins(1000, 400, ("VDD", "VSS", "VREF", "V2BG", "R3T", "OFF"))
    trim_a = pins(1000, 200, TRIM_PORTS)
    trim_b = pins(1000, 600, TRIM_PORTS)
    bal = pins(1000, 800, BALANCE_PORTS)
    drawing.instance("core_a_tap.sym", 1000, 0, {"name": "xa"})
    drawing.instance("core_b_tap.sym", 1000, 400, {"name": "xb"})
    drawing.instance("trim.sym", 1000, 200, {"name": "xta"})
    drawing.instance("trim.sym", 1000, 600, {"name": "xtb"})
    drawing.instance("balance.sym", 1000, 800, {"name": "xbal"})

    # shared divider, core B's tap above core A's
    r24_top, r24_bottom = rppd(drawing, "R24", upper * 1e3, 600, 100, unit)
    mid_top, mid_bottom = rppd(drawing, "RM", middle * 1e3, 600, 200, unit)
    r5_top, r5_bottom = rppd(drawing, "R5", lower * 1e3, 600, 300, unit)

    # output, both cores' output devices and the divider's top
    drawing.wire("VREF", core_a["VREF"], (860, 20))
    drawing.wire("VREF", core_b["VREF"], (860, 420), (860, 20))
    drawing.wire("VREF", r24_top, (600, 20), (860, 20))
    drawing.wire("VREF", (540, 20), (600, 20))
    drawing.port("VREF", 540, 20)

    # taps
    drawing.wire("V2BG_B", r24_bottom, (600, 150), mid_top)
    drawing.wire("V2BG_B", (600, 150), (760, 150), (760, 440), core_b["V2BG"])
    drawing.wire("V2BG_A", mid_bottom, (600, 250), r5_top)
    drawing.wire("V2BG_A", (600, 250), (700, 250), (700, 60), core_a["V2BG"])
    drawing.label("V2BG_B", 760, 150)
    drawing.label("V2BG_A", 700, 250)
    drawing.wire("VSS", r5_bottom, (600, 360))
    drawing.label("VSS", 600, 360)

    # grounded ends of R3 and R23 into the trim segments
    drawing.wire("R3T_A", core_a["R3T"], (880, 80), (880, 180), trim_a["TOP"])
    drawing.wire("R3T_B", core_b["R3T"], (880, 460), (880, 580), trim_b["TOP"])
    drawing.label("R3T_A", 880, 180)
    drawing.label("R3T_B", 880, 580)
    drawing.label("VSS", *trim_a["BOT"])
    drawing.label("BALT", *trim_b["BOT"])
    drawing.label("BALT", *bal["TOP"])

    # supplies, iptat and trim bits
    for cell in (core_a, core_b, trim_a, trim_b, bal):
        drawing.label("VSS", *cell["VSS"])
    for cell in (core_a, core_b):
        drawing.label("VDD", *cell["VDD"])
    drawing.label("IPTAT", *core_a["IPTAT"])
    for cell in (trim_a, trim_b):
        for bit in range(4):
            drawing.label(f"TRIM[{bit}]", *cell[f"B{bit}"])
    for bit in range(BALANCE_BITS):
        drawing.label(f"BAL[{bit}]", *bal[f"B{bit}"])
    drawing.label("OFFA", *core_a["OFF"])
    drawing.label("OFFB", *core_b["OFF"])

    for index, port in enumerate(("VDD", "VSS", "IPTAT", "TRIM[3:0]", "BAL[6:0]", "OFFA", "OFFB")):
        drawing.port(port, 200, 100 * index)
    return drawing.text()


def main():
    design = read_design(DESIGN)
    design.update(read_design(SEGMENTS))
    with open(os.path.join(HERE, "trim.sch"), "w") as stream:
        stream.write(trim(design))
    with open(os.path.join(HERE, "trim.sym"), "w") as stream:
        stream.write(symbol("trim", TRIM_PORTS, NOTE))
    with open(os.path.join(HERE, "balance.sch"), "w") as stream:
        stream.write(balance())
    with open(os.path.join(HERE, "balance.sym"), "w") as stream:
        stream.write(symbol("balance", BALANCE_PORTS, NOTE))
    with open(os.path.join(HERE, "bandgap.sch"), "w") as stream:
        stream.write(bandgap(design))
    with open(os.path.join(HERE, "bandgap.sym"), "w") as stream:
        stream.write(symbol("bandgap", PORTS, NOTE))


if __name__ == "__main__":
    main()
