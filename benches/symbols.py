"""Writes the xschem symbols of the generated cells: a box with one pin per port, in subcircuit order."""

CELLS = {
    "rppd_unit.sym": ("rppd_unit_w0p5_l86", ["PLUS", "MINUS", "VSS"]),
    "rppd_core.sym": ("rppd_core", ["P", "E", "G", "VSS"]),
    "rppd_divider.sym": ("rppd_divider", ["TOP", "TAPB", "TAPA", "BOT", "VSS"]),
    "rppd_two.sym": ("rppd_odd", ["RA_A", "RA_B", "RB_A", "RB_B", "VSS"]),
    "rppd_bal.sym": ("rppd_bal", ["N0", "N1", "N2", "N3", "N4", "N5", "N6", "N7", "TOP", "VSS"]),
    "mirror_cell.sym": ("mirror_n_w2_l20_1to2", ["IN", "OUT", "S"]),
    "mirror_cell_well.sym": ("mirror_p_w2p5_l20_ng2_2to2_well", ["IN", "OUT", "S", "WELL"]),
}


def symbol(cell, pins):
    first = -10 * (len(pins) - 1)
    top, bottom = first - 20, first + 20 * len(pins)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "K {type=primitive", 'note="written by benches/symbols.py"', 'format="@name @pinlist @cell"',
             f'template="name=X1 cell={cell}"}}',
             f"L 4 -40 {top} 40 {top} {{}}", f"L 4 40 {top} 40 {bottom} {{}}",
             f"L 4 40 {bottom} -40 {bottom} {{}}", f"L 4 -40 {bottom} -40 {top} {{}}"]
    ys = [first + 20 * index for index in range(len(pins))]
    lines += [f"L 4 -60 {y} -40 {y} {{}}" for y in ys]
    lines += [f"B 5 -62.5 {y - 2.5} -57.5 {y + 2.5} {{name={pin} dir=inout}}" for pin, y in zip(pins, ys)]
    lines += [f"T {{@name}} -35 {top - 20} 0 0 0.2 0.2 {{}}", f"T {{@cell}} -35 {bottom + 5} 0 0 0.2 0.2 {{}}"]
    lines += [f"T {{{pin}}} -35 {y - 6} 0 0 0.12 0.12 {{}}" for pin, y in zip(pins, ys)]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    for name, (cell, pins) in CELLS.items():
        with open(name, "w") as stream:
            stream.write(symbol(cell, pins))
