import copy
import json
import math
import os
import tomllib

import klayout.db as db
import pytest

from antrim import centroid
from antrim.build import write_cell
from antrim.cells import CORE_PATTERN
from antrim.centroid import CentroidError, measure
from antrim.npn_array import NpnArray
from antrim.rppd import RppdArray
from antrim.tech import LAYERS

from conftest import CONFIG, ROOT

CASES = os.path.join(ROOT, "tests", "cases")


def lopsided():
    with open(os.path.join(CASES, "centroid_lopsided.toml"), "rb") as stream:
        return tomllib.load(stream)


def points(pairs):
    return [db.DPoint(x, y) for x, y in pairs]


def write_case(case, folder):
    """Draw a case's shapes and write its GDS and unit description."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["cell"])
    spec = LAYERS[case["layer"]]
    layer = layout.layer(spec.number, spec.datatype)
    for unit in case["unit"]:
        for number, hull in enumerate(unit.get("hulls", [])):
            polygon = db.DPolygon(points(hull))
            if number == 0:
                for hole in unit.get("holes", []):
                    polygon.insert_hole(points(hole))
            cell.shapes(layer).insert(polygon)
    gds = os.path.join(folder, f"{case['cell']}.gds")
    units = os.path.join(folder, f"{case['cell']}.json")
    layout.write(gds)
    description = {"cell": case["cell"], "layer": case["layer"], "matched": case["matched"],
                   "units": [{"device": unit["device"], "weight": unit["weight"], "box": unit["box"]}
                             for unit in case["unit"]]}
    with open(units, "w") as stream:
        json.dump(description, stream)
    return gds, units


def change(units, edit):
    """Apply edit to the unit description in the file units."""
    with open(units) as stream:
        description = json.load(stream)
    edit(description)
    with open(units, "w") as stream:
        json.dump(description, stream)


def third_device(case):
    """The lopsided case with a device C one unit above A1."""
    case = copy.deepcopy(case)
    case["matched"] = ["A", "B", "C"]
    case["unit"].append({"device": "C", "weight": 1.0, "box": [0.0, 2.0, 2.0, 4.0],
                         "hulls": [[[0.5, 2.5], [1.5, 2.5], [1.5, 3.5], [0.5, 3.5]]]})
    return case


def test_lopsided_case_matches_hand_working(tmp_path):
    case = lopsided()
    result = measure(*write_case(case, tmp_path))
    for device in ("A", "B"):
        assert result["devices"][device] == pytest.approx(case["expected"][device], abs=2e-6)
    first, second, dx, dy, offset = result["worst"]
    assert (first, second) == ("A", "B")
    assert dx > 0 and dy > 0
    assert offset == pytest.approx(case["expected"]["offset"], abs=2e-6)


def test_npn_3x3_centroids_coincide_at_centre_unit(tmp_path):
    array = NpnArray("npn_array_nx1", nx=1)
    gds, _, units = write_cell(array, str(tmp_path))
    result = measure(gds, units)

    # centre unit (column 1, row 1) holds Q1, and the five Q5 units average to column 1, row 1
    layout = db.Layout()
    layout.read(gds)
    spec = LAYERS["EmWind"]
    region = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(spec.number, spec.datatype)))
    x0, y0 = array.unit_origin(1, 1)
    outer = array.unit.ring_outer
    centre = db.DBox(x0 + outer[0], y0 + outer[1], x0 + outer[2], y0 + outer[3])
    emitters = [polygon.to_dtype(layout.dbu).bbox() for polygon in region.each()
                if polygon.to_dtype(layout.dbu).bbox().inside(centre)]
    assert len(emitters) == 1
    expected = (emitters[0].center().x, emitters[0].center().y)
    assert result["devices"]["Q1"] == pytest.approx(expected, abs=1e-6)
    assert result["devices"]["Q5"] == pytest.approx(expected, abs=1e-6)
    assert result["worst"][4] < 1e-6


def test_rppd_core_offset_matches_pattern(tmp_path):
    array = RppdArray("rppd_core", [("R1", 5, "P", "E"), ("R3", 22, "E", "G")], CORE_PATTERN, w=0.5, l=86)
    gds, _, units = write_cell(array, str(tmp_path))
    result = measure(gds, units)

    # slot positions in the row, pitch w + space: R1 at 1 and 11 whole, 9 and 10 a quarter each
    r1 = (1 + 11 + 0.25 * (9 + 10)) / 2.5
    r3 = sum(index for index, letter in enumerate(CORE_PATTERN) if letter == "B") / CORE_PATTERN.count("B")
    first, second, dx, dy, offset = result["worst"]
    assert (first, second) == ("R1", "R3")
    assert dx == pytest.approx((r3 - r1) * 0.8, abs=1e-6)
    assert dy == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("order", [["A", "B", "C"], ["C", "B", "A"], ["B", "C", "A"]])
def test_worst_pair_in_any_order(tmp_path, order):
    case = third_device(lopsided())
    case["matched"] = order
    result = measure(*write_case(case, tmp_path))
    offsets = {frozenset((first, second)): offset for first, second, _, _, offset in result["pairs"]}
    assert len(set(round(value, 6) for value in offsets.values())) == 3
    first, second, _, _, offset = result["worst"]
    assert {first, second} == {"B", "C"}
    assert offset == max(offsets.values())
    assert offset == pytest.approx(math.hypot(6.016484 - 1.0, 1.016484 - 3.0), abs=2e-6)


def test_swapped_devices_change_sign(tmp_path):
    case = lopsided()
    case["matched"] = ["B", "A"]
    first, second, dx, dy, offset = measure(*write_case(case, tmp_path))["worst"]
    assert (first, second) == ("B", "A")
    assert dx < 0 and dy < 0
    assert offset == pytest.approx(case["expected"]["offset"], abs=2e-6)


def test_shape_on_box_edge_passes(tmp_path):
    case = lopsided()
    case["unit"][0]["hulls"] = [[[0.0, 0.0], [1.5, 0.0], [1.5, 1.5], [0.0, 1.5]]]
    measure(*write_case(case, tmp_path))


def test_shape_one_dbu_past_box_fails(tmp_path):
    case = lopsided()
    case["unit"][0]["hulls"] = [[[-0.001, 0.5], [1.5, 0.5], [1.5, 1.5], [-0.001, 1.5]]]
    with pytest.raises(CentroidError, match="lies in no unit box"):
        measure(*write_case(case, tmp_path))


def test_shape_in_two_boxes_fails(tmp_path):
    case = lopsided()
    case["unit"][1]["box"] = [0.0, 0.0, 4.0, 2.0]
    with pytest.raises(CentroidError, match="lies in units 0 and 1"):
        measure(*write_case(case, tmp_path))


def test_unit_without_shape_fails(tmp_path):
    case = lopsided()
    case["unit"][3]["hulls"] = []
    with pytest.raises(CentroidError, match=r"unit 3 \(B\) has no EmWind shape"):
        measure(*write_case(case, tmp_path))


def test_unit_of_no_device_fails(tmp_path):
    case = lopsided()
    case["unit"][2]["device"] = "C"
    with pytest.raises(CentroidError, match="device 'C' is neither a matched device nor dummy"):
        measure(*write_case(case, tmp_path))


def test_unit_without_device_fails(tmp_path):
    gds, units = write_case(lopsided(), tmp_path)
    change(units, lambda description: description["units"][0].pop("device"))
    with pytest.raises(CentroidError, match="device None"):
        measure(gds, units)


@pytest.mark.parametrize("device, weight", [("dummy", 1.0), ("A", 0.0), ("A", -1.0), ("A", "1")])
def test_bad_weight_fails(tmp_path, device, weight):
    case = lopsided()
    case["unit"][0]["device"] = device
    case["unit"][0]["weight"] = weight
    with pytest.raises(CentroidError, match="weight"):
        measure(*write_case(case, tmp_path))


def test_one_matched_device_fails(tmp_path):
    case = lopsided()
    case["matched"] = ["A"]
    for unit in case["unit"]:
        if unit["device"] == "B":
            unit["device"] = "A"
    with pytest.raises(CentroidError, match="two or more devices"):
        measure(*write_case(case, tmp_path))


def test_matched_device_without_unit_fails(tmp_path):
    case = lopsided()
    case["matched"] = ["A", "B", "C"]
    with pytest.raises(CentroidError, match="matched device C has no unit"):
        measure(*write_case(case, tmp_path))


def test_missing_gds_fails(tmp_path):
    _, units = write_case(lopsided(), tmp_path)
    with pytest.raises(CentroidError, match="no such file"):
        measure(str(tmp_path / "absent.gds"), units)


def test_garbled_gds_fails(tmp_path):
    gds, units = write_case(lopsided(), tmp_path)
    with open(gds, "r+b") as stream:
        stream.seek(40)
        stream.write(b"\xff" * 64)
    with pytest.raises(CentroidError, match="not a readable layout"):
        measure(gds, units)


def test_text_file_as_gds_fails(tmp_path):
    _, units = write_case(lopsided(), tmp_path)
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    with pytest.raises(CentroidError):
        measure(str(text), units)


def test_wrong_top_cell_fails(tmp_path):
    case = lopsided()
    gds, units = write_case(case, tmp_path)
    change(units, lambda description: description.update(cell="other"))
    with pytest.raises(CentroidError, match="top cell is centroid_lopsided, not other"):
        measure(gds, units)


def test_missing_description_fails(tmp_path):
    gds, _ = write_case(lopsided(), tmp_path)
    with pytest.raises(CentroidError, match="no such file"):
        measure(gds, str(tmp_path / "absent.json"))


def test_garbled_description_fails(tmp_path):
    gds, units = write_case(lopsided(), tmp_path)
    with open(units) as stream:
        text = stream.read()
    with open(units, "w") as stream:
        stream.write(text[: len(text) // 2])
    with pytest.raises(CentroidError, match="not valid JSON"):
        measure(gds, units)


def test_layer_without_shapes_fails(tmp_path):
    gds, units = write_case(lopsided(), tmp_path)
    change(units, lambda description: description.update(layer="PolyRes"))
    with pytest.raises(CentroidError, match="no PolyRes shapes"):
        measure(gds, units)


def test_command_prints_every_array(library, capsys, monkeypatch):
    build, _ = library
    monkeypatch.chdir(ROOT)
    status = centroid.main([CONFIG, "--build", str(build)])
    output = capsys.readouterr().out
    assert status == 0
    for name in centroid.arrays(CONFIG):
        assert f"\n{name} " in output
    assert "rppd_unit" not in output

    os.remove(build / "units" / "rppd_odd.json")
    assert centroid.main([CONFIG, "--build", str(build)]) == 1
    assert "rppd_odd.json: no such file" in capsys.readouterr().err


@pytest.mark.parametrize("layer", [[], ["EmWind", "Nolayer"], ["EmWind", 5]])
def test_bad_layer_list_fails(tmp_path, layer):
    gds, units = write_case(lopsided(), tmp_path)
    change(units, lambda description: description.update(layer=layer))
    with pytest.raises(CentroidError, match="is not in the layer table"):
        measure(gds, units)


def test_layer_list_takes_the_overlap(tmp_path):
    gds, units = write_case(lopsided(), tmp_path)
    layout = db.Layout()
    layout.read(gds)
    spec = LAYERS["PolyRes"]
    cover = layout.layer(spec.number, spec.datatype)
    # PolyRes over the left half of every unit moves each unit's centroid to its left half
    for unit in lopsided()["unit"]:
        x1, y1, x2, y2 = unit["box"]
        layout.top_cell().shapes(cover).insert(db.DBox(x1, y1, (x1 + x2) / 2, y2))
    layout.write(gds)
    change(units, lambda description: description.update(layer=["EmWind", "PolyRes"]))
    result = measure(gds, units)
    # A1 0.5 to 1 by 0.5 to 1.5, A2 2.5 to 3 by 0.5 to 1.5: A = (1.75, 1)
    assert result["devices"]["A"] == pytest.approx((1.75, 1.0), abs=1e-6)
