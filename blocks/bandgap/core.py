"""Types out core_a.sch, core_b.sch and their symbols from analysis/tables/design.csv."""

import csv
import os

HERE = os.path.dirname(os.path.abspath(__file__))
DESIGN = os.path.join(HERE, "..", "..", "analysis", "tables", "design.csv")
SEGMENTS = os.path.join(HERE, "..", "..", "analysis", "tables", "trim_segments.csv")
NOTE = "written by blocks/bandgap/core.py from analysis/tables/design.csv"
TAP_NOTE = "written by blocks/bandgap/core.py from analysis/tables/design.csv and trim_segments.csv"

UNITS = 4
SOURCE_DEGENERATION = 2.0e6
# folded stage as set by the mismatch study (doc/bandgap_core.rst): long sources of 2/40 um units at the W/L of six
# 2/20 um units, and about 0.45 V of rppd under each side of the nmos mirror and under the vcn diodes
SOURCE_UNITS, SOURCE_L = 12, 40
MIRROR_DEGENERATION = 600e3
EMITTER_RATIO = 5
PORTS = ("VDD", "VSS", "VREF", "IPTAT")
LOOP_PORTS = ("X", "XG")
# side of the MIM at X, one core alone and a core of the block, where both loops drive VREF
CX_ALONE = "85e-6"
CX_BLOCK = "120e-6"

# a core of the two-core block: fed from the shared divider's tap, R3's grounded end to the trim segments, and a
# test input that holds X at ground, so that the core's output device is off
TAP_PORTS = ("VDD", "VSS", "VREF", "V2BG", "R3T", "OFF")
# the block's control run drops the start-up legs through xschem's spice_ignore (benches/xschemrc)
STARTUP_SWITCH = "tcleval($startup_removed)"

# matched devices of the mismatch study, each given a gate offset of its own in the offset view
OFFSET_DEVICES = ("PS3_", "PS4_", "NM3_", "NM4_", "NC3", "NC4", "PC3", "PC4", "NK3", "NK4", "PB1", "PB2", "NB1",
                  "NB2", "PV_", "NV_")

# rppd unit of the arrays, and the kit's rppd value at 27 C scaled to it
UNIT_W, UNIT_L = 0.5e-6, 86e-6
HEAD = 70e-6
SHEET = 260.0
WIDTH_GROWTH = 6e-9


def kit_value(length, width=UNIT_W):
    return HEAD / width + SHEET * length / (width + WIDTH_GROWTH)


def read_design(path=DESIGN):
    values = {}
    with open(path) as stream:
        rows = [line for line in stream if not line.startswith("#")]
    for row in csv.DictReader(rows):
        values[row["quantity"]] = float(row["value"])
    return values


class Schematic:
    """Instances on a grid, each pin tied to its net by a label at the pin."""

    PINS = {
        "npn": ("sg13g2_pr/npn13G2.sym", {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)}),
        "nmos": ("sg13g2_pr/sg13_hv_nmos.sym", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
        "pmos": ("sg13g2_pr/sg13_hv_pmos.sym", {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)}),
        "rppd": ("sg13g2_pr/rppd.sym", {"P": (0, -30), "M": (0, 30)}),
        "cap": ("sg13g2_pr/cap_cmim.sym", {"c0": (0, -30), "c1": (0, 30)}),
        "vsource": ("vsource.sym", {"p": (0, -30), "m": (0, 30)}),
    }

    def __init__(self, note=NOTE):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", f"K {{note=\"{note}\"}}", "V {}",
                      "S {}", "E {}"]
        self.count = 0
        self.labels = 0
        self.ignore = None

    def place(self, kind, name, nets, properties):
        symbol, pins = self.PINS[kind]
        if self.ignore:
            properties = dict(properties, spice_ignore=f'"{self.ignore}"')
        x, y = 200 * (self.count % 20), 200 * (self.count // 20)
        self.count += 1
        text = " ".join(f"{key}={value}" for key, value in properties.items())
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{name={name} {text}}}")
        for pin, (dx, dy) in pins.items():
            self.label(nets[pin], x + dx, y + dy)

    def label(self, net, x, y):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def port(self, net, index):
        self.lines.append(f"C {{iopin.sym}} {-400} {100 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def text(self):
        return "\n".join(self.lines) + "\n"


def fets(schematic, kind, prefix, count, drain, gate, source, body, w, l):
    for index in range(count):
        name = f"M{prefix}{index + 1}" if count > 1 else f"M{prefix}"
        schematic.place(kind, name, {"D": drain, "G": gate, "S": source, "B": body},
                        {"w": f"{w}u", "l": f"{l}u", "ng": 1, "m": 1, "model": f"sg13_hv_{kind}", "spiceprefix": "X"})


def npns(schematic, prefix, count, collector, base, emitter):
    for index in range(count):
        schematic.place("npn", f"Q{prefix}{index + 1}", {"C": collector, "B": base, "E": emitter, "S": "VSS"},
                        {"model": "npn13G2", "spiceprefix": "X", "Nx": 1})


def rppd_properties(resistance, unit):
    """An rppd of the length that gives the resistance at 27 C, scaled to the swept unit."""
    scale = unit / kit_value(UNIT_L)
    length = (resistance / scale - HEAD / UNIT_W) * (UNIT_W + WIDTH_GROWTH) / SHEET
    return {"w": UNIT_W, "l": f"{length:.6g}", "model": "rppd", "body": "VSS", "spiceprefix": "X", "b": 0, "m": 1}


def resistor(schematic, name, resistance, first, last, unit):
    schematic.place("rppd", f"R{name}", {"P": first, "M": last}, rppd_properties(resistance, unit))


def offset_name(prefix):
    return "m" + prefix.rstrip("_").lower()


def core(name, design, loop=False, startup=True, offsets=False, tap=False, iptat=True):
    """loop=True leaves the common-source gate on a port of its own (XG) beside X, for the loop-gain bench;
    startup=False leaves out both start-up legs, for the control run; offsets=True puts a source of value
    {off_DEVICE} in series with the gate of every device of OFFSET_DEVICES, for the mismatch study.
    tap=True is the core of the two-core block: no divider, V2BG on a port, R3's grounded end on R3T for the
    trim segments, and the start-up legs dropped where the netlist sets startup_removed; iptat=False leaves
    out the IPTAT copy."""
    schematic = Schematic(TAP_NOTE if tap else NOTE)
    shifted = []

    def device(kind, prefix, count, drain, gate, source, body, w, l):
        if offsets and prefix in OFFSET_DEVICES:
            label = offset_name(prefix)
            shifted.append((label, gate))
            gate = f"{gate}_{label}"
        fets(schematic, kind, prefix, count, drain, gate, source, body, w, l)

    if tap:
        ports = TAP_PORTS[:3] + (("IPTAT",) if iptat else ()) + TAP_PORTS[3:]
    else:
        ports = PORTS + (LOOP_PORTS if loop else ())
    for index, port in enumerate(ports):
        schematic.port(port, index)
    v2bg = "V2BG" if tap else "v2bg"
    gate = "XG" if loop else "x"
    node_x = "X" if loop else "x"
    unit = design["rppd unit at 27 C"] * 1e3
    r1 = design["R1A+R1B"] * 1e3
    r3 = design[f"core {name} R3"] * 1e3
    r4 = design[f"core {name} R4"] * 1e3
    r5 = design[f"core {name} R5"] * 1e3
    rb = design["bias-cell resistor"] * 1e3

    # stacked pairs, k units a device
    npns(schematic, "N3_", UNITS, "c3", v2bg, "e3")
    npns(schematic, "N2_", UNITS, "e3", "e3", "e")
    npns(schematic, "N4_", EMITTER_RATIO * UNITS, "c4", v2bg, "e4")
    npns(schematic, "N1_", EMITTER_RATIO * UNITS, "e4", "e4", "e1")

    # off units on the 1-unit side, so that both top collectors leak through the same junction area
    npns(schematic, "L3_", (EMITTER_RATIO - 1) * UNITS, "c3", v2bg, v2bg)
    resistor(schematic, "1A", r1 / 2, "e1", "e1m", unit)
    resistor(schematic, "1B", r1 / 2, "e1m", "e", unit)
    if tap:
        above = design["core A R3 above the segments" if name == "A" else "core B R23 above the segments"]
        resistor(schematic, "3", above * 1e3, "e", "R3T", unit)
    else:
        resistor(schematic, "3", r3, "e", "VSS", unit)

        # output divider
        resistor(schematic, "4", r4, "VREF", v2bg, unit)
        resistor(schematic, "5", r5, v2bg, "VSS", unit)

    # ptat bias cell with its nmos cascode
    npns(schematic, "B1_", 1, "nb1", "nb1", "VSS")
    npns(schematic, "B5_", EMITTER_RATIO, "nc5", "nb1", "eb5")
    resistor(schematic, "B", rb, "eb5", "VSS", unit)
    device("nmos", "NB1", 1, "g1", "g1", "nb1", "VSS", 2, 4)
    device("nmos", "NB2", 1, "g2", "g1", "nc5", "VSS", 2, 4)
    device("pmos", "PB1", 1, "g1", "g2", "VDD", "VDD", 2, 20)
    device("pmos", "PB2", 1, "g2", "g2", "VDD", "VDD", 2, 20)

    # long-l sources at twice the stack current, common-gate devices in wells of their own
    device("pmos", "PS3_", SOURCE_UNITS, "c3", "g2", "VDD", "VDD", 2, SOURCE_L)
    device("pmos", "PS4_", SOURCE_UNITS, "c4", "g2", "VDD", "VDD", 2, SOURCE_L)
    device("pmos", "PC3", 1, node_x, "e4", "c3", "c3", 4, 2)
    device("pmos", "PC4", 1, "d4", "e4", "c4", "c4", 4, 2)
    # clamp: while the collectors starve during the supply ramp the degenerated mirror cannot sink the whole source
    # current, and the mirror input and X would drag both top collectors up through PC4 and PC3. PCL holds the
    # input one VSG over QN4's emitter, and NCX takes what PCL takes from X as well (R8.1). NCB holds the
    # clamp's diode at ground while PCL is off; with that node left on a diode at femtoamperes some operating points
    # found no solution
    device("pmos", "PCL", 1, "cl", "e4", "d4", "d4", 4, 2)
    device("nmos", "NCD", 1, "cl", "cl", "VSS", "VSS", 2, 2)
    device("nmos", "NCX", 1, node_x, "cl", "VSS", "VSS", 2, 2)
    device("nmos", "NCB", 1, "cl", "vcr", "VSS", "VSS", 0.3, 20)

    # cascoded nmos mirror, input on the 5-unit side, with balanced keepers against the latched state
    device("nmos", "NC3", 1, node_x, "vcn", "m3", "VSS", 2, 2)
    device("nmos", "NC4", 1, "d4", "vcn", "m4", "VSS", 2, 2)
    device("nmos", "NM3_", 5, "m3", "d4", "n3", "VSS", 2, 20)
    device("nmos", "NM4_", 5, "m4", "d4", "n4", "VSS", 2, 20)
    resistor(schematic, "M3", MIRROR_DEGENERATION, "n3", "VSS", unit)
    resistor(schematic, "M4", MIRROR_DEGENERATION, "n4", "VSS", unit)
    # three units, so that vcn keeps up with the sources during the ramp (S1.6); the diodes and keepers sit on the
    # mirror's degeneration, so that the cascodes' body effect is matched and the keepers keep their current
    device("pmos", "PV_", 3, "vcn", "g2", "VDD", "VDD", 2, 20)
    device("nmos", "NV_", 3, "vcn", "vcn", "vcr", "VSS", 0.5, 20)
    resistor(schematic, "V", MIRROR_DEGENERATION, "vcr", "VSS", unit)
    device("nmos", "NK3", 1, node_x, "vcn", "vcr", "VSS", 0.3, 200)
    device("nmos", "NK4", 1, "d4", "vcn", "vcr", "VSS", 0.3, 200)

    # common-source device, degenerated to bring the gain from X to VREF near 2, pmos diode and output device;
    # with X the dominant pole this keeps 45 degrees into 5 pF, for one core alone with the smaller CX and for
    # both loops of the block together with the larger (doc/bandgap.rst)
    device("nmos", "NCS", 1, "pd", gate, "scs", "VSS", 2, 4)
    resistor(schematic, "CS", SOURCE_DEGENERATION, "scs", "VSS", unit)
    device("pmos", "PD_", 3, "pd", "pd", "VDD", "VDD", 2, 2)
    device("pmos", "PO_", 6, "VREF", "pd", "VDD", "VDD", 2, 2)
    schematic.place("cap", "CX", {"c0": node_x, "c1": "VSS"},
                    {"model": "cap_cmim", "w": CX_BLOCK if tap else CX_ALONE, "l": CX_BLOCK if tap else CX_ALONE,
                     "m": 1, "spiceprefix": "X"})
    # holds QN4's emitter down while the common-gate gates couple up at the ramp (S1.6)
    schematic.place("cap", "CE4", {"c0": "e4", "c1": "VSS"},
                    {"model": "cap_cmim", "w": "12e-6", "l": "12e-6", "m": 1, "spiceprefix": "X"})

    # test input: X at ground turns off the common-source device, the pmos diode and the output device, the state of
    # a core that loses the max selection; long and narrow, so that it leaks under 1 pA into X at ff and 100 C
    if tap:
        device("nmos", "NOFF", 1, node_x, "OFF", "VSS", "VSS", 0.3, 2)
        # weak pull-down, so that a test input left open reads low
        device("nmos", "NOFFP", 1, "OFF", "VDD", "VSS", "VSS", 0.3, 50)

    # iptat, a copy of the bias cell's branch current
    if iptat:
        device("pmos", "PI", 1, "IPTAT", "g2", "VDD", "VDD", 2, 20)

    for label, gate in shifted:
        schematic.place("vsource", f"VO{label}", {"p": f"{gate}_{label}", "m": gate},
                        {"value": f"\\{{off_{label}\\}}"})

    if not startup:
        return schematic.text()
    if tap:
        schematic.ignore = STARTUP_SWITCH

    # start-up leg 1: pulls the bias cell's pmos diode while the mirror carries no current
    device("pmos", "PSU1", 1, "su1", "VREF", "VDD", "VDD", 0.3, 20)
    device("pmos", "PK", 1, "k", "g2", "VDD", "VDD", 0.5, 20)
    device("nmos", "NKD", 1, "k", "k", "VSS", "VSS", 0.5, 4)
    device("nmos", "NSD1_", 4, "su1", "k", "VSS", "VSS", 2, 4)
    device("nmos", "NST1", 1, "g2", "su1", "VSS", "VSS", 0.3, 50)

    # start-up leg 2: until the core's own tap passes about 1.5 V, pulls the pmos diode and charges X;
    # the bleeder takes the pull-down's leakage, so that nothing reaches X or the diode once it stops
    device("pmos", "PSU2", 1, "su2", "g2", "VDD", "VDD", 0.3, 20)
    device("nmos", "NSD2", 1, "su2", v2bg, "s2", "VSS", 2, 1)
    device("nmos", "NSD2B", 1, "s2", "s2", "VSS", "VSS", 0.5, 10)
    device("nmos", "NST2", 1, "j", "su2", "s3", "VSS", 1, 10)
    device("nmos", "NST2B", 1, "s3", "s3", "VSS", "VSS", 0.5, 20)
    device("pmos", "PJ", 1, "j", "j", "VDD", "VDD", 2, 2)
    device("pmos", "PBL", 1, "j", "g2", "VDD", "VDD", 0.3, 20)
    device("pmos", "PJX_", 2, node_x, "j", "VDD", "VDD", 2, 2)
    device("pmos", "PJY", 1, "nq", "j", "VDD", "VDD", 2, 2)
    device("nmos", "NQD", 1, "nq", "nq", "VSS", "VSS", 1, 10)
    device("nmos", "NQ", 1, "pd", "nq", "VSS", "VSS", 1, 10)
    return schematic.text()


def symbol(name, ports=PORTS, note=NOTE):
    bottom = max(50, 20 * len(ports) - 10)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "K {type=subcircuit", f'note="{note}"',
             'format="@name @pinlist @symname"', 'template="name=x1"}',
             "L 4 -60 -50 60 -50 {}", f"L 4 60 -50 60 {bottom} {{}}", f"L 4 60 {bottom} -60 {bottom} {{}}",
             f"L 4 -60 {bottom} -60 -50 {{}}"]
    for index, port in enumerate(ports):
        y = -20 + 20 * index
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={port} dir=inout}}")
        lines.append(f"T {{{port}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} -55 {bottom + 5} 0 0 0.2 0.2 {{}}")
    lines.append("T {@name} -55 -70 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def main():
    design = read_design()
    for name in ("A", "B"):
        cell = f"core_{name.lower()}"
        with open(os.path.join(HERE, f"{cell}.sch"), "w") as stream:
            stream.write(core(name, design))
        with open(os.path.join(HERE, f"{cell}.sym"), "w") as stream:
            stream.write(symbol(cell))
        with open(os.path.join(HERE, f"{cell}_nostart.sch"), "w") as stream:
            stream.write(core(name, design, startup=False))
        with open(os.path.join(HERE, f"{cell}_nostart.sym"), "w") as stream:
            stream.write(symbol(f"{cell}_nostart"))
        with open(os.path.join(HERE, f"{cell}_loop.sch"), "w") as stream:
            stream.write(core(name, design, loop=True))
        with open(os.path.join(HERE, f"{cell}_loop.sym"), "w") as stream:
            stream.write(symbol(f"{cell}_loop", PORTS + LOOP_PORTS))
    design.update(read_design(SEGMENTS))
    for name, ports in (("A", TAP_PORTS[:3] + ("IPTAT",) + TAP_PORTS[3:]), ("B", TAP_PORTS)):
        cell = f"core_{name.lower()}_tap"
        with open(os.path.join(HERE, f"{cell}.sch"), "w") as stream:
            stream.write(core(name, design, tap=True, iptat=name == "A"))
        with open(os.path.join(HERE, f"{cell}.sym"), "w") as stream:
            stream.write(symbol(cell, ports, TAP_NOTE))
    with open(os.path.join(HERE, "core_a_offset.sch"), "w") as stream:
        stream.write(core("A", design, offsets=True))
    with open(os.path.join(HERE, "core_a_offset.sym"), "w") as stream:
        stream.write(symbol("core_a_offset"))


if __name__ == "__main__":
    main()
