import klayout.db as db
import pytest

from antrim.errors import ParameterError
from antrim.npn import NpnUnit
from antrim.npn_array import NpnArray, PATTERN
from antrim.tech import LAYERS


def shapes(layout, cell, name):
    spec = LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(spec.number, spec.datatype)))


def labels(layout, cell, name):
    spec = LAYERS[name]
    iterator = cell.begin_shapes_rec(layout.layer(spec.number, spec.datatype))
    found = []
    while not iterator.at_end():
        if iterator.shape().is_text():
            found.append(iterator.shape().text.string)
        iterator.next()
    return found


@pytest.mark.parametrize("nx", [0, 11, -1])
def test_nx_outside_model_range(nx):
    with pytest.raises(ParameterError, match=r"parameter Nx: .* the range of the kit's npn13G2 model"):
        NpnUnit(nx)


@pytest.mark.parametrize("nx", [1.5, "2", True])
def test_nx_not_whole(nx):
    with pytest.raises(ParameterError, match="parameter Nx"):
        NpnUnit(nx)


@pytest.mark.parametrize("nx", [1, 10])
def test_nx_at_range_ends(nx):
    layout, netlist = NpnUnit(nx).build()
    assert f"npn13G2 Nx={nx}" in netlist


@pytest.mark.parametrize("gap,message", [
    (-0.005, "is negative"),
    (1.0025, "off the 0.005 um grid"),
    (0.205, "rule Act.b"),
    (float("nan"), "not a number"),
])
def test_bad_gap(gap, message):
    with pytest.raises(ParameterError, match=f"parameter gap: .*{message}"):
        NpnArray("bad", gap=gap)


def test_gap_at_act_b():
    NpnArray("edge", gap=0.21)


def test_unknown_net_names():
    with pytest.raises(ParameterError, match="parameter nets: unknown terminal 'X5'"):
        NpnArray("bad", nets={"X5": "foo"})
    with pytest.raises(ParameterError, match="parameter dummy_net: unknown net 'GND'"):
        NpnArray("bad", dummy_net="GND")
    with pytest.raises(ParameterError, match="parameter dummy_net: 'C5' is not the substrate net"):
        NpnArray("bad", dummy_net="C5")
    with pytest.raises(ParameterError, match="parameter nets: two terminals share"):
        NpnArray("bad", nets={"C1": "B1"})


def test_unit_netlist_and_labels():
    layout, netlist = NpnUnit(2).build()
    assert netlist.splitlines()[1] == "XQ1 C B E VSS npn13G2 Nx=2"
    cell = layout.top_cell()
    assert sorted(labels(layout, cell, "Metal2.text")) == ["B", "C", "E"]
    assert labels(layout, cell, "Metal1.text") == ["VSS"]
    assert shapes(layout, cell, "EmWind").count() == 2


def test_array_pattern_has_one_five_three():
    cells = "".join(PATTERN)
    assert (cells.count("1"), cells.count("5"), cells.count("D")) == (1, 5, 3)
    assert PATTERN[1][1] == "1"


def test_array_netlist_repeats_units():
    array = NpnArray("arr", nx=1, nets={"VSS": "SUB"}, dummy_net="SUB")
    lines = array.subckt().text().splitlines()
    assert lines[0] == ".subckt arr C1 B1 E1 C5 B5 E5 SUB"
    body = lines[1:-1]
    assert body.count("XQC1 C1 B1 E1 SUB npn13G2 Nx=1") == 1
    assert sum(line.startswith("XQR") and line.endswith("C5 B5 E5 SUB npn13G2 Nx=1") for line in body) == 5
    assert sum(line.startswith("XQD") and " SUB SUB SUB SUB " in line for line in body) == 3
    assert not any(" m=" in line.lower() for line in body)


def test_array_emitter_centroids_coincide():
    array = NpnArray("arr", nx=1)
    layout, _ = array.build()
    emitters = shapes(layout, layout.top_cell(), "EmWind")
    assert emitters.count() == 9
    centres = {}
    pitch_x, pitch_y = array.pitch
    for polygon in emitters.each():
        centre = polygon.bbox().center()
        column = round(centre.x * 0.001 / pitch_x)
        row = round(centre.y * 0.001 / pitch_y)
        role = PATTERN[2 - row][column]
        centres.setdefault(role, []).append((centre.x, centre.y))
    one = centres["1"][0]
    five = [sum(values) / 5 for values in zip(*centres["5"])]
    assert five == pytest.approx(one, abs=1)


@pytest.mark.parametrize("gap", [0.21, 1.0])
def test_gap_is_the_space_between_rings(gap):
    layout, _ = NpnArray("spaced", gap=gap).build()
    activ = shapes(layout, layout.top_cell(), "Activ").merged()
    step = 5
    assert activ.space_check(round(gap * 1000)).count() == 0
    assert activ.space_check(round(gap * 1000) + step).count() > 0


def test_shared_rings_merge():
    layout, _ = NpnArray("shared", gap=0.0).build()
    activ = shapes(layout, layout.top_cell(), "Activ").merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    assert len(rings) == 1 and rings[0].holes() == 9
