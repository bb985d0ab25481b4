import json
import os

import klayout.db as db
import pytest

from antrim import structure
from antrim.build import write_cell
from antrim.cells import catalogue
from antrim.errors import ParameterError
from antrim.guard import Guarded, substrate_net
from antrim.structure import StructureError, check
from antrim.tech import LAYERS

from conftest import CONFIG, ROOT

NAMED = {cell.name: cell for cell in catalogue()}


def written(primitive, folder):
    gds, _, units = write_cell(primitive, str(folder))
    return gds, units


def edit(gds, name, change):
    """Apply change(region) to one layer of the top cell, flattened."""
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    top.flatten(True)
    spec = LAYERS[name]
    layer = layout.layer(spec.number, spec.datatype)
    region = change(db.Region(top.shapes(layer)))
    top.shapes(layer).clear()
    top.shapes(layer).insert(region)
    layout.write(gds)


def cut(gds, name, x1, y1, x2, y2):
    edit(gds, name, lambda region: region - db.Region(db.Box(round(x1 * 1000), round(y1 * 1000),
                                                             round(x2 * 1000), round(y2 * 1000))))


def guard_ring(units):
    with open(units) as stream:
        return next(ring for ring in json.load(stream)["rings"] if ring["name"] == "guard")


@pytest.mark.parametrize("kind", ["substrate", "nwell"])
def test_every_primitive_wraps_whole(tmp_path, kind):
    for primitive in catalogue():
        if isinstance(primitive, Guarded):
            continue
        net = (substrate_net(primitive) or "VSS") if kind == "substrate" else "NGUARD"
        gds, units = written(Guarded(primitive, kind, net), tmp_path)
        faults, rings, _ = check(gds, units)
        assert faults == [], primitive.name
        assert rings >= 2


def test_closed_ring_passes_and_one_grid_step_gap_fails(tmp_path):
    gds, units = written(NAMED["guard_p_rppd_odd"], tmp_path)
    assert check(gds, units)[0] == []
    ring = guard_ring(units)
    left, bottom, right, top = ring["outer"]
    middle = round((bottom + top) / 2 / 0.005) * 0.005
    cut(gds, "Activ", left - 0.1, middle, left + ring["width"] + 0.1, middle + 0.005)
    faults = check(gds, units)[0]
    # the gap's centre, in whole database units
    centre_y = (2 * round(middle * 1000) + 5) // 2 / 1000
    assert faults == [f"guard_p_rppd_odd: ring guard is open on Activ at ({left + 0.25:.3f}, {centre_y:.3f})"]


@pytest.mark.parametrize("layer", ["Metal1", "pSD"])
def test_gap_in_metal_or_implant_fails(tmp_path, layer):
    gds, units = written(NAMED["guard_p_rppd_odd"], tmp_path)
    ring = guard_ring(units)
    left, bottom, right, top = ring["outer"]
    cut(gds, layer, left + 1.0, top - 1.0, left + 1.005, top + 1.0)
    assert any(f"ring guard is open on {layer}" in fault for fault in check(gds, units)[0])


def test_nwell_ring_gap_fails(tmp_path):
    gds, units = written(NAMED["guard_n_rppd_core"], tmp_path)
    ring = guard_ring(units)
    left, bottom, right, top = ring["outer"]
    cut(gds, "NWell", right - 2.0, bottom - 1.0, right + 1.0, bottom + 1.0)
    assert any("ring guard is open on NWell" in fault for fault in check(gds, units)[0])


def test_deleted_ring_is_missing(tmp_path):
    gds, units = written(NAMED["guard_p_mirror_n_w2_l20_1to2"], tmp_path)
    ring = guard_ring(units)
    left, bottom, right, top = ring["outer"]
    for layer in ("Activ", "pSD", "Metal1", "Cont"):
        edit(gds, layer, lambda region: region - (db.Region(db.Box(round((left - 1) * 1000), round((bottom - 1) * 1000),
                                                                       round((right + 1) * 1000), round((top + 1) * 1000)))
                                                      - db.Region(db.Box(round((left + 0.6) * 1000), round((bottom + 0.6) * 1000),
                                                                         round((right - 0.6) * 1000), round((top - 0.6) * 1000)))))
    faults = check(gds, units)[0]
    assert "guard_p_mirror_n_w2_l20_1to2: ring guard is missing (no Activ in its band)" in faults
    assert "guard_p_mirror_n_w2_l20_1to2: ring guard has no contacts" in faults


def test_ring_without_contacts_fails(tmp_path):
    gds, units = written(NAMED["rppd_odd"], tmp_path)
    with open(units) as stream:
        ring = json.load(stream)["rings"][0]
    left, bottom, right, top = ring["outer"]
    edit(gds, "Cont", lambda region: region & db.Region(db.Box(round((left + 0.6) * 1000), round((bottom + 0.6) * 1000),
                                                               round((right - 0.6) * 1000), round((top - 0.6) * 1000))))
    assert check(gds, units)[0] == ["rppd_odd: ring own has no contacts"]


def dummy_boxes(units):
    with open(units) as stream:
        description = json.load(stream)
    return [(index, unit["box"]) for index, unit in enumerate(description["units"]) if unit["device"] == "dummy"]


@pytest.mark.parametrize("cell", ["mirror_n_w2_l20_1to2", "rppd_odd"])
@pytest.mark.parametrize("end", [0, -1])
def test_missing_dummy_at_either_end(tmp_path, cell, end):
    gds, units = written(NAMED[cell], tmp_path)
    index, box = dummy_boxes(units)[end]
    layer = "PolyRes" if cell.startswith("rppd") else "GatPoly"
    cut(gds, layer, box[0], box[1] - 1, box[2], box[3] + 1)
    faults = check(gds, units)[0]
    centre = ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
    assert faults == [f"{cell}: dummy {index} at ({centre[0]:.3f}, {centre[1]:.3f}) is missing"]


@pytest.mark.parametrize("order", [(0, -1), (-1, 0)])
def test_both_dummies_missing_in_either_order(tmp_path, order):
    gds, units = written(NAMED["rppd_odd"], tmp_path)
    dummies = dummy_boxes(units)
    for end in order:
        _, box = dummies[end]
        cut(gds, "PolyRes", box[0], box[1] - 1, box[2], box[3] + 1)
    faults = check(gds, units)[0]
    assert [fault.split(" at ")[0] for fault in faults] == [f"rppd_odd: dummy {dummies[0][0]}",
                                                              f"rppd_odd: dummy {dummies[-1][0]}"]


def test_missing_device_unit_is_named(tmp_path):
    gds, units = written(NAMED["rppd_odd"], tmp_path)
    with open(units) as stream:
        description = json.load(stream)
    index, unit = next((index, unit) for index, unit in enumerate(description["units"]) if unit["device"] == "RB")
    cut(gds, "PolyRes", unit["box"][0], unit["box"][1] - 1, unit["box"][2], unit["box"][3] + 1)
    assert check(gds, units)[0][0].startswith(f"rppd_odd: unit of RB {index} at")


def test_missing_and_garbled_gds_fail(tmp_path):
    gds, units = written(NAMED["rppd_odd"], tmp_path)
    os.rename(gds, gds + ".moved")
    with pytest.raises(StructureError, match="no such file"):
        check(gds, units)
    with open(gds, "wb") as stream:
        stream.write(open(gds + ".moved", "rb").read()[:200])
    with pytest.raises(StructureError, match="not a readable layout"):
        check(gds, units)


def test_wrong_top_cell_fails(tmp_path):
    gds, units = written(NAMED["rppd_odd"], tmp_path)
    other = str(tmp_path / "other.gds")
    layout = db.Layout()
    layout.read(gds)
    layout.top_cell().name = "other"
    layout.write(other)
    with pytest.raises(StructureError, match="top cell is other, not rppd_odd"):
        check(other, units)


@pytest.mark.parametrize("change, message", [
    (lambda d: d.pop("rings"), "no rings"),
    (lambda d: d["rings"][0].update(kind="pwell"), "kind 'pwell'"),
    (lambda d: d["rings"][0]["layers"].pop("pSD"), "a substrate ring needs pSD"),
    (lambda d: d["rings"][0]["layers"].update(Metal1=0.3), "inset 0.3 of Metal1"),
    (lambda d: d["rings"][0].update(width=0), "width 0"),
    (lambda d: d["units"][0].update(box=[1, 1, 0, 2]), "is not \\[x1, y1, x2, y2\\]"),
    (lambda d: d.update(layer="Nolayer"), "not in the layer table"),
])
def test_garbled_description_fails(tmp_path, change, message):
    gds, units = written(NAMED["rppd_odd"], tmp_path)
    with open(units) as stream:
        description = json.load(stream)
    change(description)
    with open(units, "w") as stream:
        json.dump(description, stream)
    with pytest.raises(StructureError, match=message):
        check(gds, units)


def test_missing_and_unreadable_description_fail(tmp_path):
    gds, units = written(NAMED["rppd_odd"], tmp_path)
    with open(units, "w") as stream:
        stream.write("{ not json")
    with pytest.raises(StructureError, match="not valid JSON"):
        check(gds, units)
    os.remove(units)
    with pytest.raises(StructureError, match="no such file"):
        check(gds, units)


def test_guard_parameters():
    with pytest.raises(ParameterError, match="ties the substrate to VSS"):
        Guarded(NAMED["rppd_odd"], "substrate", "GND")
    with pytest.raises(ParameterError, match="is a port of"):
        Guarded(NAMED["diffpair_p_w2_l2_ng2"], "nwell", "VDD")
    with pytest.raises(ParameterError, match="parameter kind"):
        Guarded(NAMED["rppd_odd"], "deepnwell", "VDD")
    with pytest.raises(ParameterError, match="parameter net"):
        Guarded(NAMED["rppd_odd"], "nwell", "1V")
    assert Guarded(NAMED["hv_pmos_w2_l20_ng1"], "substrate", "GND").ports == ["D", "G", "S", "B", "GND"]


def test_wrapped_netlist_keeps_the_inner_cell():
    _, netlist = NAMED["guard_n_rppd_core"].build()
    lines = netlist.splitlines()
    assert ".subckt rppd_core_core P E G VSS" in lines
    assert lines[-3:] == [".subckt guard_n_rppd_core P E G VSS VDD", "XI1 P E G VSS rppd_core_core",
                          ".ends guard_n_rppd_core"]


def test_command_checks_every_listed_cell(library, capsys, monkeypatch):
    build, names = library
    monkeypatch.chdir(ROOT)
    assert structure.main([CONFIG, "--build", str(build)]) == 0
    output = capsys.readouterr().out
    for name in names:
        assert f"\n{name} " in output

    os.remove(build / "units" / "npn_unit_nx2.json")
    assert structure.main([CONFIG, "--build", str(build)]) == 1
    assert "npn_unit_nx2.json: no such file" in capsys.readouterr().err
