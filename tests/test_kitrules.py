import math
import os
import tomllib

import klayout.db as db
import pytest

from antrim import kitrules
from antrim.kitrules import KitRuleError, check_cell, disk
from antrim.tech import LAYERS

from conftest import CONFIG, ROOT

with open(os.path.join(ROOT, "tests", "cases", "kitrules.toml"), "rb") as stream:
    CASES = {case["name"]: case for case in tomllib.load(stream)["case"]}


def write_case(name, folder, cell=None):
    """Draw a case as the only cell of folder/gds/NAME.gds."""
    case = CASES[name]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell or name)
    for layer, boxes in case.get("shapes", {}).items():
        index = layout.layer(LAYERS[layer].number, LAYERS[layer].datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    for layer, hulls in case.get("polygons", {}).items():
        index = layout.layer(LAYERS[layer].number, LAYERS[layer].datatype)
        for hull in hulls:
            top.shapes(index).insert(db.DPolygon([db.DPoint(x, y) for x, y in hull]))
    os.makedirs(os.path.join(folder, "gds"), exist_ok=True)
    path = os.path.join(folder, "gds", f"{name}.gds")
    layout.write(path)
    return path


def write_config(folder, cells):
    path = os.path.join(folder, "kitrules.toml")
    with open(path, "w") as stream:
        stream.write('include = "signoff/primitives.limits.toml"\n\n[library]\n')
        stream.write("cells = [" + ", ".join(f'"{cell}"' for cell in cells) + "]\n")
        stream.write('layout = "build/gds/{cell}.gds"\nschematic = "build/netlist/{cell}.spice"\n')
    return path


def rule_findings(findings, rule):
    return [finding for finding in findings if finding.rule == rule]


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if "margin" in case])
def test_margin_matches_hand_working(tmp_path, name):
    case = CASES[name]
    found = rule_findings(check_cell(write_case(name, tmp_path), name), case["rule"])
    assert len(found) == 1
    assert found[0].margin == pytest.approx(case["margin"], abs=case.get("tolerance", 1e-9))
    assert found[0].layer == case.get("layer", "-")
    assert found[0].cell == name


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if case.get("applies") is False])
def test_rule_does_not_apply(tmp_path, name):
    assert rule_findings(check_cell(write_case(name, tmp_path), name), CASES[name]["rule"]) == []


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if "violation" in case])
def test_violation_without_margin(tmp_path, name):
    found = rule_findings(check_cell(write_case(name, tmp_path), name), CASES[name]["rule"])
    assert len(found) == 1
    assert found[0].margin == -math.inf
    assert CASES[name]["violation"] in kitrules.violations(found)[0]


@pytest.mark.parametrize("name", [name for name, case in CASES.items() if "error" in case])
def test_undecided_geometry_fails(tmp_path, name):
    with pytest.raises(KitRuleError, match=CASES[name]["error"]):
        check_cell(write_case(name, tmp_path), name)


def test_every_case_states_its_outcome():
    for case in CASES.values():
        outcomes = [key for key in ("margin", "applies", "violation", "error") if key in case]
        assert len(outcomes) == 1, case["name"]
        assert case["rule"] in kitrules.LIMITS


def test_disk_is_within_a_nanometre_of_round():
    shape = disk(20000)
    radii = [math.hypot(point.x, point.y) for point in shape.each_point_hull()]
    assert min(radii) >= 20000 - 1
    assert max(radii) <= 20000 / math.cos(math.pi / kitrules.DISK_SIDES) + 1
    assert shape.bbox() == db.Box(-20000, -20000, 20000, 20000)


def test_violation_names_the_far_place(tmp_path):
    name = "lub_edge_20p01"
    message = kitrules.violations(check_cell(write_case(name, tmp_path), name))[0]
    assert message.startswith("rule LU.b: lub_edge_20p01: N+ at (")
    x = float(message.split("(")[1].split(",")[0])
    assert x == pytest.approx(20.01, abs=0.002)
    assert "20.010 um from the nearest substrate tie" in message


def test_missing_gds_fails(tmp_path):
    with pytest.raises(KitRuleError, match="no such file"):
        check_cell(str(tmp_path / "absent.gds"), "absent")


def test_truncated_gds_fails(tmp_path):
    path = write_case("m1e_space_0p22", tmp_path)
    with open(path, "r+b") as stream:
        stream.truncate(os.path.getsize(path) // 2)
    with pytest.raises(KitRuleError, match="not a readable layout"):
        check_cell(path, "m1e_space_0p22")


def test_wrong_top_cell_fails(tmp_path):
    path = write_case("m1e_space_0p22", tmp_path, cell="other")
    with pytest.raises(KitRuleError, match="top cell is other, not m1e_space_0p22"):
        check_cell(path, "m1e_space_0p22")


def test_command_prints_every_rule(tmp_path, capsys, monkeypatch):
    cells = ["lub_edge_19p99", "m1e_space_0p22", "mne_space_0p24", "m1f_width_10p0"]
    for name in cells:
        write_case(name, tmp_path)
    monkeypatch.chdir(ROOT)
    assert kitrules.main([write_config(tmp_path, cells), "--build", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    rows = {line.split()[0]: line.split()[1:] for line in lines[1:]}
    assert list(rows) == ["LU.b", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR"]
    assert rows["LU.b"] == ["20.000", "+0.010", "lub_edge_19p99", "-"]
    assert rows["M1.e"] == ["0.220", "+0.000", "m1e_space_0p22", "Metal1"]
    assert rows["Mn.e"] == ["0.240", "+0.000", "mne_space_0p24", "Metal2"]
    for rule in ("M1.f", "Mn.f", "TM2.bR"):
        assert rows[rule][1:] == ["not", "applicable"]


@pytest.mark.parametrize("cells", [["m1e_space_0p22", "m1e_near_pairs_small_first"],
                                   ["m1e_near_pairs_small_first", "m1e_space_0p22"]])
def test_command_reports_least_margin_over_cells(tmp_path, capsys, monkeypatch, cells):
    for name in cells:
        write_case(name, tmp_path)
    monkeypatch.chdir(ROOT)
    assert kitrules.main([write_config(tmp_path, cells), "--build", str(tmp_path)]) == 0
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("M1.e")][0]
    assert row.split()[1:] == ["0.220", "+0.000", "m1e_space_0p22", "Metal1"]


@pytest.mark.parametrize("violator, message", [
    ("m1e_width_0p305", "rule M1.e: m1e_width_0p305, Metal1: space 0.215 um at (2.500, 0.412)"),
    ("tm2_run_50p005", "rule TM2.bR: tm2_run_50p005, TopMetal2: space 4.995 um"),
    ("lub_diagonal_20p004", "rule LU.b: lub_diagonal_20p004: N+ at (14.14"),
    ("lub_no_tie", "rule LU.b: lub_no_tie: N+ area at (2.500, 1.000) but no substrate tie"),
])
def test_command_fails_on_a_violation(tmp_path, capsys, monkeypatch, violator, message):
    cells = ["lub_edge_19p99", violator, "mne_space_0p24"]
    for name in cells:
        write_case(name, tmp_path)
    monkeypatch.chdir(ROOT)
    assert kitrules.main([write_config(tmp_path, cells), "--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert f"kitrules: {message}" in captured.err
    assert captured.out.startswith("rule ")


def test_command_fails_on_missing_garbled_or_misnamed_gds(tmp_path, capsys, monkeypatch):
    cells = ["lub_edge_19p99", "m1e_space_0p22"]
    write_case("lub_edge_19p99", tmp_path)
    config = write_config(tmp_path, cells)
    monkeypatch.chdir(ROOT)
    assert kitrules.main([config, "--build", str(tmp_path)]) == 1
    assert "m1e_space_0p22.gds: no such file" in capsys.readouterr().err

    path = write_case("m1e_space_0p22", tmp_path)
    with open(path, "r+b") as stream:
        stream.truncate(os.path.getsize(path) - 10)
    assert kitrules.main([config, "--build", str(tmp_path)]) == 1
    assert "m1e_space_0p22.gds: not a readable layout" in capsys.readouterr().err

    os.remove(path)
    write_case("m1e_space_0p22", tmp_path, cell="m1e_other")
    assert kitrules.main([config, "--build", str(tmp_path)]) == 1
    assert "top cell is m1e_other, not m1e_space_0p22" in capsys.readouterr().err


@pytest.mark.parametrize("config, message", [
    ("tests/cases/nokit.toml", "kit 'nokit' is not"),
    ("tests/cases/garbled.toml", "not valid TOML"),
    ("tests/cases/no_cells.toml", "no [library] cells list"),
    ("tests/cases/absent.toml", "no such file"),
])
def test_command_fails_on_a_config_error(tmp_path, capsys, monkeypatch, config, message):
    monkeypatch.chdir(ROOT)
    assert kitrules.main([config, "--build", str(tmp_path)]) == 1
    assert message in capsys.readouterr().err


def test_command_fails_on_an_empty_cell_list(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert kitrules.main([write_config(tmp_path, []), "--build", str(tmp_path)]) == 1
    assert "no cell is listed" in capsys.readouterr().err


def test_command_fails_on_a_crash(tmp_path, capsys, monkeypatch):
    def broken(path, cell):
        raise ValueError("broken geometry")

    write_case("m1e_space_0p22", tmp_path)
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(kitrules, "check_cell", broken)
    assert kitrules.main([write_config(tmp_path, ["m1e_space_0p22"]), "--build", str(tmp_path)]) == 1
    assert "kitrules: ValueError: broken geometry" in capsys.readouterr().err


def test_built_cells_are_clean(library, capsys, monkeypatch):
    build, _ = library
    monkeypatch.chdir(ROOT)
    status = kitrules.main([CONFIG, "--build", str(build)])
    assert status == 0, capsys.readouterr().err
