import os
import re
import tomllib
from fractions import Fraction

import pytest

from antrim.cells import catalogue

import standin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "rppd_ratio_standin.spice")


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return standin.netlist(tmp_path_factory.mktemp("rppd_ratio"), "rppd_ratio")


def run(deck, tmp_path, scales=None, drop=None):
    return standin.run(deck, tmp_path, STANDIN, "rppd_ratio on stand-in cells", scales, drop)


def pct(measured, expected):
    return 100 * (measured / expected - 1)


def test_equal_units_give_zero(deck, tmp_path):
    values = run(deck, tmp_path)
    assert len(values["ratio_error_pct"]) == 3
    assert max(values["ratio_error_pct"]) < 1e-9


def test_unit_resistance_against_hand_values(deck, tmp_path):
    values = run(deck, tmp_path)
    # stand-in units set to the kit's tt figures: 260 l / (w + 0.012) + 70e-6 / w ohm
    assert values["r_unit_w0p5_l86_kohm"][0] == pytest.approx(43.812, abs=1e-4)
    assert values["r_unit_w1_l20_kohm"][0] == pytest.approx(5.2083, abs=1e-4)
    assert values["r_kit_w0p5_l86_kohm"][0] == pytest.approx((260 * 86 / 0.512 + 140) / 1000, abs=1e-4)
    assert values["r_kit_w1_l20_kohm"][0] == pytest.approx((260 * 20 / 1.012 + 70) / 1000, abs=1e-4)


@pytest.mark.parametrize("scale, beyond", [("1.0051", True), ("1.0049", False)])
def test_divider_either_side_of_the_limit(deck, tmp_path, scale, beyond):
    limits = tomllib.load(open(os.path.join(ROOT, "signoff", "primitives.limits.toml"), "rb"))
    limit = next(row for row in limits["spec"] if row["name"] == "rppd_array_ratio")["max"]
    values = run(deck, tmp_path, {"s_rm": scale})
    divider = values["ratio_error_pct"][1]
    assert divider == pytest.approx(100 * (float(scale) - 1), abs=1e-6)
    assert (divider > limit) is beyond
    assert values["ratio_error_pct"][0] < 1e-9 and values["ratio_error_pct"][2] < 1e-9


@pytest.mark.parametrize("rt, rm, worst", [
    ("1.003", "1.001", "rt_rb"),
    ("1.001", "1.003", "rm_rb"),
    ("1.002", "0.999", "rt_rm"),
])
def test_divider_reports_the_worst_of_three(deck, tmp_path, rt, rm, worst):
    values = run(deck, tmp_path, {"s_rt": rt, "s_rm": rm})
    a, b = float(rt), float(rm)
    errors = {"rt_rb": pct(a, 1), "rm_rb": pct(b, 1), "rt_rm": pct(a / b, 1)}
    assert max(errors, key=lambda key: abs(errors[key])) == worst
    for key, error in errors.items():
        assert values[f"error_divider_{key}"][0] == pytest.approx(error, abs=1e-6)
    assert values["ratio_error_pct"][1] == pytest.approx(abs(errors[worst]), abs=1e-6)


@pytest.mark.parametrize("name, scale, sign, index", [
    ("s_r1", "1.004", 1, 0), ("s_r3", "1.004", -1, 0),
    ("s_ra", "1.004", 1, 2), ("s_rbo", "1.004", -1, 2),
])
def test_sense_of_each_pair(deck, tmp_path, name, scale, sign, index):
    values = run(deck, tmp_path, {name: scale})
    key = "error_core_r1_r3" if index == 0 else "error_odd_ra_rb"
    expected = pct(float(scale), 1) if sign > 0 else pct(1, float(scale))
    assert values[key][0] == pytest.approx(expected, abs=1e-6)
    assert values["ratio_error_pct"][index] == pytest.approx(abs(expected), abs=1e-6)


@pytest.mark.parametrize("cell", ["rppd_core", "rppd_divider", "rppd_odd"])
def test_missing_cell_prints_no_ratio(deck, tmp_path, cell):
    values = run(deck, tmp_path, drop=cell)
    assert "ratio_error_pct" not in values


def test_expected_ratios_follow_the_catalogue(deck):
    cells = {cell.name: cell for cell in catalogue() if hasattr(cell, "expected")}
    lets = {}
    for line in deck.splitlines():
        found = re.match(r"let (expect_\w+) = (\S+) / (\S+)$", line.strip())
        if found:
            lets[found.group(1)] = Fraction(found.group(2)) / Fraction(found.group(3))
    pairs = {"expect_core_r1_r3": ("rppd_core", "R1", "R3"),
             "expect_divider_rt_rb": ("rppd_divider", "RT", "RB"),
             "expect_divider_rm_rb": ("rppd_divider", "RM", "RB"),
             "expect_divider_rt_rm": ("rppd_divider", "RT", "RM"),
             "expect_odd_ra_rb": ("rppd_odd", "RA", "RB")}
    assert set(lets) == set(pairs)
    for key, (cell, first, second) in pairs.items():
        units = cells[cell].expected()
        assert lets[key] == Fraction(units[first]) / Fraction(units[second]), key
