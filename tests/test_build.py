import os

import pytest

from antrim import build
from antrim.build import ConfigError, listed_cells, write_cell
from antrim.npn_array import NpnArray

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_project_configuration_lists_every_cell():
    cells = listed_cells("signoff/primitives.toml")
    assert "npn_array_nx1" in cells and "npn_unit_nx1" in cells


def test_wrong_kit():
    with pytest.raises(ConfigError, match="kit 'nokit' is not 'ihp-sg13g2'"):
        listed_cells("tests/cases/nokit.toml")


def test_missing_configuration():
    with pytest.raises(ConfigError, match="no such file"):
        listed_cells("tests/cases/absent.toml")


def test_garbled_configuration():
    with pytest.raises(ConfigError, match="not valid TOML"):
        listed_cells("tests/cases/garbled.toml")


def test_configuration_without_cells():
    with pytest.raises(ConfigError, match=r"no \[library\] cells list"):
        listed_cells("tests/cases/no_cells.toml")


@pytest.mark.parametrize("case,message", [
    ("tests/cases/nokit.toml", "kit 'nokit'"),
    ("tests/cases/garbled.toml", "not valid TOML"),
    ("tests/cases/unknown_cell.toml", "'npn_unit_nx7' is not in the catalogue"),
    ("tests/cases/missing_cell.toml", "'npn_array_nx1_gap1' of the catalogue is not listed"),
    ("tests/cases/absent.toml", "no such file"),
])
def test_main_fails_and_writes_nothing(case, message, tmp_path, capsys):
    assert build.main([case, "--out", str(tmp_path)]) == 2
    assert message in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_main_builds_every_cell(tmp_path):
    assert build.main(["signoff/primitives.toml", "--out", str(tmp_path)]) == 0
    names = listed_cells("signoff/primitives.toml")
    assert sorted(os.listdir(tmp_path / "gds")) == sorted(f"{name}.gds" for name in names)
    assert sorted(os.listdir(tmp_path / "netlist")) == sorted(f"{name}.spice" for name in names)


def test_failed_netlist_leaves_no_gds(tmp_path, monkeypatch):
    array = NpnArray("half_written")

    def broken():
        layout, _ = NpnArray.build(array)
        raise RuntimeError("netlist failed")

    monkeypatch.setattr(array, "build", broken)
    with pytest.raises(RuntimeError):
        write_cell(array, str(tmp_path))
    assert not any(files for _, _, files in os.walk(tmp_path))


def test_failed_write_leaves_nothing(tmp_path, monkeypatch):
    array = NpnArray("half_written")
    real_replace = os.replace
    calls = []

    def replace(source, target):
        calls.append(target)
        if target.endswith(".spice"):
            raise OSError("disk full")
        real_replace(source, target)

    monkeypatch.setattr(build.os, "replace", replace)
    with pytest.raises(OSError):
        write_cell(array, str(tmp_path))
    leftovers = [name for _, _, files in os.walk(tmp_path) for name in files]
    assert leftovers == []
