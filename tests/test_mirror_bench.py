import os
import re
import tomllib

import pytest

from antrim.cells import catalogue

import standin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "mirror_standin.spice")
CELLS = ["n_w2_l20_1to2", "p_w2_l20_2to2", "n_w5_l20_2to2", "p_w2p5_l20_ng2_2to2_well"]


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return standin.netlist(tmp_path_factory.mktemp("mirror"), "mirror")


def run(deck, tmp_path, scales=None, drop=None):
    return standin.run(deck, tmp_path, STANDIN, "mirror on stand-in cells", scales, drop)


def limit():
    with open(os.path.join(ROOT, "signoff", "primitives.limits.toml"), "rb") as stream:
        rows = tomllib.load(stream)["spec"]
    return next(row for row in rows if row["name"] == "mirror_ratio")["max"]


def test_exact_copies_give_zero(deck, tmp_path):
    values = run(deck, tmp_path)
    assert len(values["ratio_error_pct"]) == 4
    assert max(values["ratio_error_pct"]) < 1e-6


def test_input_voltage_against_hand_values(deck, tmp_path):
    # stand-in diodes: 1 uA into 1 Mohm, 1 uA and 2.5 uA from 3.3 V through 1 Mohm and 400 kohm, 5 uA into 200 kohm
    values = run(deck, tmp_path)
    assert values["vin_n_w2_l20_1to2"][0] == pytest.approx(1.0, abs=1e-6)
    assert values["vin_p_w2_l20_2to2"][0] == pytest.approx(2.3, abs=1e-6)
    assert values["vin_n_w5_l20_2to2"][0] == pytest.approx(1.0, abs=1e-6)
    assert values["vin_p_w2p5_l20_ng2_2to2_well"][0] == pytest.approx(2.3, abs=1e-6)


@pytest.mark.parametrize("index", range(4))
@pytest.mark.parametrize("scale, beyond", [("1.011", True), ("1.009", False), ("0.989", True), ("0.991", False)])
def test_either_side_of_the_limit(deck, tmp_path, index, scale, beyond):
    values = run(deck, tmp_path, {f"s{index + 1}": scale})
    error = 100 * (float(scale) - 1)
    assert values[f"error_{CELLS[index]}"][0] == pytest.approx(error, abs=1e-6)
    assert values["ratio_error_pct"][index] == pytest.approx(abs(error), abs=1e-6)
    assert (values["ratio_error_pct"][index] > limit()) is beyond
    others = [value for number, value in enumerate(values["ratio_error_pct"]) if number != index]
    assert max(others) < 1e-6


@pytest.mark.parametrize("cell", ["mirror_" + cell for cell in CELLS])
def test_missing_cell_prints_no_ratio(deck, tmp_path, cell):
    assert "ratio_error_pct" not in run(deck, tmp_path, drop=cell)


def test_expected_ratios_follow_the_catalogue(deck):
    mirrors = {cell.name: cell for cell in catalogue() if cell.name.startswith("mirror_")}
    assert sorted(mirrors) == sorted("mirror_" + cell for cell in CELLS)
    sources = dict(re.findall(r"^I(\d) \w+ \w+ (\S+)u$", deck, flags=re.M))
    checked = 0
    for line in deck.splitlines():
        found = re.match(r"let error_(\w+) = 100 \* \(i\(V(\d)m\) / (\S+) / (\S+) - 1\)$", line.strip())
        if found:
            assert float(found.group(4)) == mirrors["mirror_" + found.group(1)].expected()
            assert float(found.group(3)) == pytest.approx(float(sources[found.group(2)]) * 1e-6)
            checked += 1
    assert checked == 4
