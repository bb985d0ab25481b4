import os

import klayout.db as db
import pytest

from antrim import build
from antrim.build import write_cell
from antrim.centroid import measure
from antrim.errors import ParameterError
from antrim.mos import DiffPair, Mirror, MosDevice, MosUnit
from antrim.tech import LAYERS

from conftest import ROOT


def region(layout, cell, name):
    spec = LAYERS[name]
    return db.Region(cell.begin_shapes_rec(layout.layer(spec.number, spec.datatype))).merged()


def drawn(primitive):
    layout, netlist = primitive.build()
    return layout, layout.top_cell(), netlist


@pytest.mark.parametrize("kind, w, l, fingers, parameter", [
    ("nmos", 0.25, 1, 1, "w"),
    ("nmos", 1, 0.44, 1, "l"),
    ("pmos", 1, 0.395, 1, "l"),
    ("nmos", 1, 1.003, 1, "l"),
    ("nmos", 1, 1, 0, "fingers"),
    ("nmos", 1, 1, 1.0, "fingers"),
    ("nmos", 1, 1, True, "fingers"),
    ("nfet", 1, 1, 1, "kind"),
])
def test_bad_unit(kind, w, l, fingers, parameter):
    with pytest.raises(ParameterError, match=f"parameter {parameter}"):
        MosUnit("bad", kind, w, l, fingers)


@pytest.mark.parametrize("kind, l", [("nmos", 0.45), ("pmos", 0.40)])
def test_unit_at_kit_minimum(kind, l):
    assert MosUnit("edge", kind, 0.3, l, 1).l == l


@pytest.mark.parametrize("ratio, pattern, message", [
    ((1, 2), "BA", "holds 1:1 units, the ratio is 1:2"),
    ((1, 2), "BCB", "A marks an input unit"),
    ((2, 2), ("AB", "BAA"), "same number of units"),
    ((0, 2), "BB", "parameter ratio"),
    ((1, 2.0), "BAB", "parameter ratio"),
    ((1, 2), [], "at least one non-empty row"),
])
def test_bad_mirror(ratio, pattern, message):
    with pytest.raises(ParameterError, match=message):
        Mirror("bad", "nmos", 2, 20, ratio, pattern)


def test_nmos_mirror_has_no_well_of_its_own():
    with pytest.raises(ParameterError, match="parameter well"):
        Mirror("bad", "nmos", 2, 20, (1, 2), "BAB", well="WELL")


@pytest.mark.parametrize("keyword", ["source", "well"])
def test_mirror_net_with_a_port_name(keyword):
    with pytest.raises(ParameterError, match=f"parameter {keyword}"):
        Mirror("bad", "pmos", 2, 20, (1, 2), "BAB", **{keyword: "OUT"})


def test_diff_pair_tail_with_a_port_name():
    with pytest.raises(ParameterError, match="parameter tail"):
        DiffPair("bad", "nmos", 2, 1, tail="GA")


def test_bad_parameter_writes_nothing(tmp_path, monkeypatch):
    def broken():
        return [Mirror("bad", "nmos", 2, 20, (1, 2), "BA")]

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(build, "catalogue", broken)
    assert build.main(["signoff/primitives.toml", "--out", str(tmp_path)]) == 2
    assert list(tmp_path.iterdir()) == []


def test_device_netlist_gives_total_width_and_fingers():
    device = MosDevice("nmos", 1, 0.45, fingers=4)
    assert device.name == "hv_nmos_w1_l0p45_ng4"
    assert device.block.subckt().text().splitlines() == [
        ".subckt hv_nmos_w1_l0p45_ng4 D G S B",
        "XMM_1 D G S B sg13_hv_nmos w=4e-06 l=4.5e-07 ng=4",
        ".ends hv_nmos_w1_l0p45_ng4",
    ]


def test_mirror_netlist_repeats_units_and_dummies():
    mirror = Mirror("m", "pmos", 2.5, 20, (2, 2), ("AB", "BA"), fingers=2, well="WELL")
    lines = mirror.block.subckt().text().splitlines()
    assert lines[0] == ".subckt m IN OUT VDD WELL"
    body = lines[1:-1]
    assert sum(line.startswith("XMIN_") for line in body) == 2
    assert sum(line.startswith("XMOUT_") for line in body) == 2
    assert sum(line.startswith("XMD") for line in body) == 4
    for line in body:
        words = line.split()
        assert words[4] == "WELL"
        assert words[5:] == ["sg13_hv_pmos", "w=5e-06", "l=2e-05", "ng=2"]
        if words[0].startswith("XMD"):
            assert words[1:4] == ["VDD"] * 3
    assert " m=" not in mirror.block.subckt().text().lower()


def test_gates_have_the_drawn_w_and_l():
    device = MosDevice("pmos", 1.5, 0.6, fingers=3)
    layout, cell, _ = drawn(device)
    gates = region(layout, cell, "Activ") & region(layout, cell, "GatPoly")
    boxes = sorted(gates.each(), key=lambda polygon: polygon.bbox().left)
    assert len(boxes) == 3
    for polygon in boxes:
        box = polygon.bbox().to_dtype(layout.dbu)
        assert polygon.is_box()
        assert (round(box.width(), 4), round(box.height(), 4)) == (0.6, 1.5)


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_oxide_well_and_implant(kind):
    layout, cell, _ = drawn(MosDevice(kind, 2, 0.5, fingers=2))
    activ = region(layout, cell, "Activ")
    gates = activ & region(layout, cell, "GatPoly")
    oxide = region(layout, cell, "ThickGateOx")
    assert (activ - oxide).is_empty()
    assert (activ.sized(270) - oxide).is_empty()
    psd = region(layout, cell, "pSD")
    if kind == "pmos":
        assert (activ.sized(620) - region(layout, cell, "NWell")).is_empty()
        assert (gates.sized(400) - psd).is_empty()
    else:
        assert region(layout, cell, "NWell").is_empty()
        assert (gates.sized(400) & psd).is_empty()


def test_diff_pair_centroid_by_hand(tmp_path):
    # unit 2 x 1 um: Activ 0.37 + 1 + 0.37 wide, pitch 2.14; the gate centre is 0.87 into a unit
    # columns D A B B A D over D B A A B D, so A and B both sit at column 2.5: x = 2.5 * 2.14 + 0.87
    # rows at y 0.7 and 0.7 + 4.975 + 0.6 + 0.7 (two drain and two gate tracks), gate centres 1 um up
    paths = write_cell(DiffPair("diffpair_hand", "nmos", 2, 1), str(tmp_path))
    result = measure(paths[0], paths[2])
    expected = (2.5 * 2.14 + 0.87, ((0.7 + 1) + (6.975 + 1)) / 2)
    assert result["devices"]["A"] == pytest.approx(expected, abs=1e-6)
    assert result["devices"]["B"] == pytest.approx(expected, abs=1e-6)
    assert result["worst"][4] == pytest.approx(0, abs=1e-6)


def test_one_row_mirror_offset_is_one_pitch(tmp_path):
    # D A B D: the output sits one pitch (2 * 0.37 + 20 + 0.4 um) right of the input
    paths = write_cell(Mirror("mirror_ab", "nmos", 2, 20, (1, 1), "AB"), str(tmp_path))
    first, second, dx, dy, offset = measure(paths[0], paths[2])["worst"]
    assert (first, second) == ("IN", "OUT")
    assert dx == pytest.approx(21.14, abs=1e-6)
    assert dy == pytest.approx(0, abs=1e-6)


def test_three_row_mirror_centroids_coincide(tmp_path):
    paths = write_cell(Mirror("mirror_bab", "nmos", 2, 20, (1, 2), "BAB"), str(tmp_path))
    assert measure(paths[0], paths[2])["worst"][4] == pytest.approx(0, abs=1e-6)


def test_well_of_its_own_is_a_port():
    mirror = Mirror("m", "pmos", 2, 20, (2, 2), ("AB", "BA"), well="NW1")
    layout, cell, netlist = drawn(mirror)
    labels = {shape.text.string for shape in cell.each_shape(layout.layer(8, 25)) if shape.is_text()}
    assert "NW1" in labels
    assert netlist.splitlines()[0] == ".subckt m IN OUT VDD NW1"
