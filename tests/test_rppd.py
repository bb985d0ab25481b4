import os
from fractions import Fraction

import klayout.db as db
import pytest

from antrim import build
from antrim.cells import catalogue
from antrim.errors import ParameterError
from antrim.rppd import RppdArray, RppdUnit
from antrim.tech import LAYERS

CORE = [("R1", 5, "P", "E"), ("R3", 22, "E", "G")]


def shapes(layout, cell, name):
    spec = LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(spec.number, spec.datatype)))


def resistance(netlist, first, second):
    """Resistance between two nets of a subcircuit of equal units, in units, by nodal analysis."""
    edges = []
    for line in netlist.splitlines()[1:-1]:
        words = line.split()
        if words[1] != words[2]:
            edges.append((words[1], words[2]))
    nodes = sorted({node for edge in edges for node in edge} - {second})
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    matrix = [[Fraction(0)] * (size + 1) for _ in range(size)]
    for a, b in edges:
        for node, other in ((a, b), (b, a)):
            if node == second:
                continue
            matrix[index[node]][index[node]] += 1
            if other != second:
                matrix[index[node]][index[other]] -= 1
    matrix[index[first]][size] = Fraction(1)
    for column in range(size):
        pivot = next(row for row in range(column, size) if matrix[row][column] != 0)
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column and matrix[row][column] != 0:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [value - factor * top for value, top in zip(matrix[row], matrix[column])]
    return matrix[index[first]][size] / matrix[index[first]][index[first]]


@pytest.mark.parametrize("resistors,pattern,message", [
    ([("R1", 0), ("R3", 22)], "BBBB", "R1: 0 half units; a resistor needs at least one"),
    ([("R1", -2), ("R3", 22)], "BBBB", "R1: -2 half units"),
    ([("R1", 2.5), ("R3", 22)], "BBBB", "is not a whole number"),
    ([("R1", 5), ("R3", 4)], "AABB", "R1 has a half unit, which needs exactly two slots marked 'a'"),
    ([("R1", 5), ("R3", 4)], "AAaBaB", "are not side by side in one row, so there is no room for the parallel pair"),
    ([("R1", 5), ("R3", 4)], ["AaBB", "aBB"], "every row must hold the same number of units"),
    ([("R1", 5), ("R3", 4)], ["AaAB", "aBAA"], "R1 has 4 series units marked 'A', its 5 half units need 2"),
    ([("R1", 5), ("R3", 4)], ["AaBB", "aBxA"], "'x' names no resistor"),
    ([("R1", 4), ("R3", 4)], "AAaBB", "no slot may be marked 'a'"),
    ([("R1", 4), ("R3", 4)], "AACBB", "'C' names no resistor"),
    ([("R1", 4), ("R1", 4)], "AABB", "a resistor name is given twice"),
    ([("R1", 4, "X", "X"), ("R3", 4)], "AABB", "both ends are 'X'"),
    ([("R1", 4, "X", "VSS"), ("R3", 4)], "AABB", "is the substrate net"),
    ([], "AABB", "no resistor is given"),
])
def test_bad_resistors_and_patterns(resistors, pattern, message):
    with pytest.raises(ParameterError, match=message.replace("(", r"\(").replace(")", r"\)")):
        RppdArray("bad", resistors, pattern, 0.5, 10)


def test_half_unit_split_across_rows_has_no_room():
    with pytest.raises(ParameterError, match="no room for the parallel pair"):
        RppdArray("bad", [("R1", 3), ("R3", 4)], ["AaB", "aBB"], 0.5, 10)


@pytest.mark.parametrize("w,l,message", [
    (0.495, 10, "parameter w: 0.495 um is below the minimum of 0.5 um"),
    (0.5, 0.495, "parameter l: 0.495 um is below the minimum of 0.5 um"),
    (0.5025, 10, "off the 0.005 um grid"),
    (0.0, 10, "below the minimum"),
])
def test_unit_size_below_kit_minimum(w, l, message):
    with pytest.raises(ParameterError, match=message):
        RppdArray("bad", CORE, "BABBBBBBBaaABBB", w, l)
    with pytest.raises(ParameterError, match=message):
        RppdUnit(w, l)


def test_unit_at_kit_minimum():
    layout, netlist = RppdUnit(0.5, 0.5).build()
    assert "rppd w=5e-07 l=5e-07" in netlist


@pytest.mark.parametrize("space,ok", [(0.175, False), (0.18, True), (0.36, True), (0.365, False),
                                      (0.815, False), (0.82, True)])
def test_space_between_units(space, ok):
    if ok:
        RppdArray("edge", CORE, "BABBBBBBBaaABBB", 0.5, 10, space=space)
    else:
        with pytest.raises(ParameterError, match="parameter space"):
            RppdArray("edge", CORE, "BABBBBBBBaaABBB", 0.5, 10, space=space)


@pytest.mark.parametrize("dummies", [0, -1, 1.0, True])
def test_dummies_needed(dummies):
    with pytest.raises(ParameterError, match="parameter dummies"):
        RppdArray("bad", CORE, "BABBBBBBBaaABBB", 0.5, 10, dummies=dummies)


def test_inner_node_with_a_port_name():
    with pytest.raises(ParameterError, match="inner node R2_N1 of R2 has the name of a port"):
        RppdArray("bad", [("R1", 4, "A", "R2_N1"), ("R2", 4, "C", "B")], "AABB", 0.5, 10)


def test_bad_parameter_writes_nothing(tmp_path, monkeypatch):
    def broken():
        return [RppdArray("bad", [("R1", 0)], "A", 0.5, 10)]

    monkeypatch.chdir(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    monkeypatch.setattr(build, "catalogue", broken)
    assert build.main(["signoff/primitives.toml", "--out", str(tmp_path)]) == 2
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("halves", [1, 2, 3, 5, 22])
def test_value_in_half_units(halves):
    whole, half = divmod(halves, 2)
    pattern = "A" * whole + "a" * (2 * half) + "BB"
    array = RppdArray("value", [("R1", halves, "X", "Y"), ("R2", 4, "Y", "Z")], pattern, 0.5, 10)
    netlist = array.subckt().text()
    assert resistance(netlist, "X", "Y") == Fraction(halves, 2)
    assert resistance(netlist, "Y", "Z") == 2
    assert " m=" not in netlist.lower()


def test_netlist_repeats_units_and_dummies():
    array = RppdArray("core", CORE, "BABBBBBBBaaABBB", 0.5, 86, dummies=2)
    lines = array.subckt().text().splitlines()
    assert lines[0] == ".subckt core P E G VSS"
    body = lines[1:-1]
    assert sum(line.startswith("XR1_") for line in body) == 4
    assert sum(line.startswith("XR3_") for line in body) == 11
    assert sum(line.startswith("XD") and " VSS VSS VSS rppd" in line for line in body) == 4
    assert all(line.endswith("rppd w=5e-07 l=8.6e-05") for line in body)


def test_every_unit_is_its_own_instance_with_drawn_w_and_l():
    array = RppdArray("core", CORE, "BABBBBBBBaaABBB", 0.5, 86)
    layout, _ = array.build()
    top = layout.top_cell()
    assert top.name == "core"
    units = [instance for instance in top.each_inst() if instance.cell.name == "core_unit"]
    assert len(units) == 17
    bodies = shapes(layout, top, "PolyRes")
    assert bodies.count() == 17
    for polygon in bodies.each():
        box = polygon.bbox()
        assert (box.width(), box.height()) == (500, 86000)


def test_contacts_sit_exactly_at_rppd_c_from_salblock():
    layout, _ = RppdUnit(1.0, 20).build()
    top = layout.top_cell()
    salblock = shapes(layout, top, "SalBlock")
    cuts = shapes(layout, top, "Cont") & shapes(layout, top, "GatPoly")
    assert cuts.count() == 6
    assert cuts.separation_check(salblock, 200).count() == 0
    assert cuts.separation_check(salblock, 205).count() == 6


def test_pair_and_series_weights_in_description():
    array = RppdArray("core", CORE, "BABBBBBBBaaABBB", 0.5, 86)
    description = array.description()
    assert description["matched"] == ["R1", "R3"]
    weights = sorted(unit["weight"] for unit in description["units"] if unit["device"] == "R1")
    assert weights == [0.25, 0.25, 1.0, 1.0]
    assert sum(unit["device"] == "dummy" for unit in description["units"]) == 2


def test_catalogue_cells_of_the_issue():
    cells = {cell.name: cell for cell in catalogue()}
    core = cells["rppd_core"].expected()
    assert core["R3"] / core["R1"] == pytest.approx(4.4)
    divider = cells["rppd_divider"]
    assert len(divider.ports) == 4
    odd = cells["rppd_odd"]
    assert sum(resistor["halves"] for resistor in odd.resistors) // 2 % 2 == 1


def test_balance_trim_cell():
    array = {cell.name: cell for cell in catalogue()}["rppd_bal"]
    ports = [f"N{n}" for n in range(8)] + ["TOP"]
    assert array.ports == ports
    assert (len(array.rows), len(array.rows[0])) == (8, 16)
    assert sum(array.expected().values()) == 128
    assert [net for net in array.riser_x if net not in ports] == ["B2_N2"]
    netlist = array.subckt().text()
    for n, (first, second) in enumerate(zip(ports, ports[1:])):
        assert resistance(netlist, first, second) == (2 ** n if n < 7 else 1), (first, second)
