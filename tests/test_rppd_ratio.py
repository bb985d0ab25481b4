import os
import re
import tomllib
from fractions import Fraction

import pytest

from antrim.cells import catalogue

import standin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "rppd_ratio_standin.spice")
BAL_UNIT = 836.19


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return standin.netlist(tmp_path_factory.mktemp("rppd_ratio"), "rppd_ratio")


def run(deck, tmp_path, scales=None, drop=None):
    return standin.run(deck, tmp_path, STANDIN, "rppd_ratio on stand-in cells", scales, drop)


def pct(measured, expected):
    return 100 * (measured / expected - 1)


def spec_limit(path, name):
    rows = tomllib.load(open(os.path.join(ROOT, "signoff", path), "rb"))["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


def balance(scales=None):
    """Group resistances, code steps, mean step and step error of the stand-in BAL array, by hand."""
    scales = scales or {}
    groups = [2 ** n * BAL_UNIT * float(scales.get(f"s_b{n}", 1)) for n in range(7)]
    steps = [group - sum(groups[:n]) for n, group in enumerate(groups)]
    mean = sum(groups) / 127
    errors = [step / mean - 1 for step in steps]
    return groups, steps, mean, max(abs(error) for error in errors)


def worst_step(values):
    mean = values["bal_mean_step_ohm"][0]
    errors = [abs(values[f"bal_step{n}_ohm"][0] / mean - 1) for n in range(7)]
    return errors.index(max(errors))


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


@pytest.mark.parametrize("cell", ["rppd_core", "rppd_divider", "rppd_odd", "rppd_bal"])
def test_missing_cell_prints_no_ratio(deck, tmp_path, cell):
    values = run(deck, tmp_path, drop=cell)
    assert "ratio_error_pct" not in values


def test_balance_groups_and_steps_with_equal_units(deck, tmp_path):
    values = run(deck, tmp_path)
    for n in range(7):
        assert values[f"bal_r{n}_ohm"][0] == pytest.approx(2 ** n * BAL_UNIT, rel=1e-6)
        assert values[f"bal_step{n}_ohm"][0] == pytest.approx(BAL_UNIT, rel=1e-6)
        assert values[f"bal_error_b{n}_pct"][0] == pytest.approx(0, abs=1e-9)
    assert values["bal_mean_step_ohm"][0] == pytest.approx(BAL_UNIT, rel=1e-6)
    assert values["bal_dnl_lsb"] == [pytest.approx(0, abs=1e-9)]
    assert values["bal_ratio_error_pct"] == [pytest.approx(0, abs=1e-9)]


@pytest.mark.parametrize("scale, beyond", [("1.0078", False), ("1.0080", True)])
def test_balance_top_group_either_side_of_half_a_step(deck, tmp_path, scale, beyond):
    limit = spec_limit("primitives.toml", "bal_array_steps")
    values = run(deck, tmp_path, {"s_b6": scale})
    # B6 raised by d adds 64 d units to step 6 and 64 d / 127 units to the mean step
    d = float(scale) - 1
    assert values["bal_dnl_lsb"][0] == pytest.approx(8064 * d / (127 + 64 * d), abs=1e-6)
    assert values["bal_dnl_lsb"][0] == pytest.approx(balance({"s_b6": scale})[3], abs=1e-6)
    assert worst_step(values) == 6
    assert (values["bal_dnl_lsb"][0] > limit) is beyond
    assert abs(values["bal_dnl_lsb"][0] - limit) < 0.01


# a group raised by x units and the next lowered by as much bends two steps, by +x and -2x, and keeps the mean
@pytest.mark.parametrize("scales, worst", [
    ({"s_b0": "1.15", "s_b1": "0.925", "s_b5": "1.003125", "s_b6": "0.9984375"}, 1),
    ({"s_b0": "1.1", "s_b1": "0.95", "s_b5": "1.0046875", "s_b6": "0.99765625"}, 6),
])
def test_balance_reports_the_worst_step(deck, tmp_path, scales, worst):
    values = run(deck, tmp_path, scales)
    groups, steps, mean, dnl = balance(scales)
    for n in range(7):
        assert values[f"bal_r{n}_ohm"][0] == pytest.approx(groups[n], rel=1e-6)
        assert values[f"bal_step{n}_ohm"][0] == pytest.approx(steps[n], rel=1e-6, abs=1e-6)
    assert values["bal_mean_step_ohm"][0] == pytest.approx(BAL_UNIT, rel=1e-6)
    assert worst_step(values) == worst
    assert values["bal_dnl_lsb"][0] == pytest.approx(0.3, abs=1e-6)
    assert values["bal_dnl_lsb"][0] == pytest.approx(dnl, abs=1e-6)


@pytest.mark.parametrize("scales, worst", [
    ({"s_b0": "1.5", "s_b1": "0.75"}, 1),
    ({"s_b6": "0.98"}, 6),
])
def test_balance_step_that_is_not_positive(deck, tmp_path, scales, worst):
    limit = spec_limit("primitives.toml", "bal_array_steps")
    values = run(deck, tmp_path, scales)
    _, steps, _, dnl = balance(scales)
    assert steps[worst] <= 1e-9
    assert values[f"bal_step{worst}_ohm"][0] <= 1e-6
    assert worst_step(values) == worst
    assert values["bal_dnl_lsb"][0] >= 1 - 1e-9
    assert values["bal_dnl_lsb"][0] == pytest.approx(dnl, abs=1e-6)
    assert values["bal_dnl_lsb"][0] > limit


def test_balance_group_ratio_error(deck, tmp_path):
    values = run(deck, tmp_path, {"s_b3": "1.004"})
    groups, _, mean, _ = balance({"s_b3": "1.004"})
    for n in range(7):
        assert values[f"bal_error_b{n}_pct"][0] == pytest.approx(pct(groups[n], 2 ** n * mean), abs=1e-6)
    assert values["bal_ratio_error_pct"][0] == pytest.approx(pct(groups[3], 8 * mean), abs=1e-6)
    # the balance array's ratio stays out of the locked row's figure
    assert len(values["ratio_error_pct"]) == 3
    assert max(values["ratio_error_pct"]) < 1e-9


def test_balance_missing_cell_prints_no_step_figure(deck, tmp_path):
    values = run(deck, tmp_path, drop="rppd_bal")
    assert "bal_dnl_lsb" not in values
    assert "bal_ratio_error_pct" not in values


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


def test_balance_weights_follow_the_catalogue(deck):
    units = {cell.name: cell for cell in catalogue()}["rppd_bal"].expected()
    lsb = Fraction(units["B0"])
    weights = {}
    for line in deck.splitlines():
        found = re.match(r"let bal_error_b(\d)_pct = 100 \* \(bal_r\1_ohm / (?:\((\d+) \* )?bal_mean_step_ohm",
                         line.strip())
        if found:
            weights[int(found.group(1))] = int(found.group(2) or 1)
    assert weights == {n: Fraction(units[f"B{n}"]) / lsb for n in range(7)}
    mean = re.search(r"^let bal_mean_step_ohm = \(.*\) / (\d+)$", deck, re.M)
    assert int(mean.group(1)) == sum(Fraction(units[f"B{n}"]) for n in range(7)) / lsb
