import os

import pytest

from analysis import core_bench
from analysis.core_bench import (AnalysisError, parse_printed, read_design, tc_rows, vce_names, vce_rows, verdict)

DESIGN = {"core A zero-TC point": -5.0, "core A V2BG at 27 C": 2.0, "core B zero-TC point": 65.0,
          "core B V2BG at 27 C": 2.1}


def tc_values(t0_a=-5.0, t0_b=65.0, v2bg_a=2.0, v2bg_b=2.1):
    return {"t0_a": t0_a, "t0_b": t0_b, "v2bg_a_27": v2bg_a, "v2bg_b_27": v2bg_b}


def statuses(rows):
    return [row["status"] for row in rows]


@pytest.mark.parametrize("shift, status", [(4.9, "met"), (5.1, "miss"), (-4.9, "met"), (-5.1, "miss")])
def test_zero_tc_point_either_side_of_five_degrees(shift, status):
    rows = tc_rows(tc_values(t0_a=-5.0 + shift, t0_b=65.0 + shift), DESIGN)
    assert statuses(rows) == [status, "met", status, "met"]
    assert rows[0]["difference"] == pytest.approx(shift)


@pytest.mark.parametrize("scale, status", [(1.0099, "met"), (1.0101, "miss"), (0.9901, "met"), (0.9899, "miss")])
def test_v2bg_either_side_of_one_percent(scale, status):
    rows = tc_rows(tc_values(v2bg_a=2.0 * scale, v2bg_b=2.1 * scale), DESIGN)
    assert statuses(rows) == ["met", status, "met", status]
    assert rows[1]["difference"] == pytest.approx(100 * (scale - 1))


def test_design_without_a_core_fails():
    with pytest.raises(AnalysisError, match="core B zero-TC point"):
        tc_rows(tc_values(), {key: value for key, value in DESIGN.items() if "B zero" not in key})


def vce_values(maxima, minimum=0.45):
    values = {}
    for index, name in enumerate(name for name in vce_names() if name.endswith("_max") and name != "vce_max_v"):
        values[name] = maxima[index % len(maxima)]
        values[name.replace("_max", "_min")] = minimum
    values["vce_max_v"] = max(maxima)
    return values


@pytest.mark.parametrize("maxima", [(0.80, 1.19), (1.19, 0.80)])
def test_vce_just_inside_in_either_order(maxima):
    row = vce_rows("tt", vce_values(maxima))
    assert row["vce_max_v"] == 1.19
    assert row["status"] == "met"


@pytest.mark.parametrize("maxima", [(0.80, 1.21), (1.21, 0.80)])
def test_vce_just_past_in_either_order(maxima):
    row = vce_rows("tt", vce_values(maxima))
    assert row["vce_max_v"] == 1.21
    assert row["status"] == "miss"


def test_vce_least_of_unequal_minima():
    values = vce_values((0.8,))
    values["vce_b_b5_min"] = 0.31
    values["vce_a_n2_min"] = 0.29
    assert vce_rows("tt", values)["vce_min_v"] == 0.29


def test_bench_maximum_must_agree_with_devices():
    values = vce_values((0.8, 0.9))
    values["vce_max_v"] = 0.8
    with pytest.raises(AnalysisError, match="largest device VCE is 0.9"):
        vce_rows("tt", values)


def test_printed_values_parse():
    text = "t0_a = -5.1\nnoise line\nt0_b =  6.8e+01\nt0_a_meas  =  1 at= 2\n"
    assert parse_printed(text, ["t0_a", "t0_b"], "log") == {"t0_a": -5.1, "t0_b": 68.0}


@pytest.mark.parametrize("text, message", [
    ("t0_a = 1\n", "no value printed for t0_b"),
    ("", "no value printed for t0_a, t0_b"),
    ("t0_a = 1\nt0_b = nan\n", "t0_b is nan"),
    ("t0_a = 1\nt0_b = volts\n", "is not a number"),
])
def test_missing_or_garbled_output_fails(text, message):
    with pytest.raises(AnalysisError, match=message):
        parse_printed(text, ["t0_a", "t0_b"], "log")


def test_verdict_lists_or_fails():
    rows = [{"status": "met"}, {"status": "miss"}]
    assert verdict("tc", rows, {"own:bandgap:core_tc"})[0] == 0
    assert verdict("tc", rows, {"own:bandgap:core_vce"})[0] == 1
    assert verdict("vce", [{"status": "met"}], set()) == (0, "met")


def test_design_table_reads_quoted_names(tmp_path):
    path = tmp_path / "design.csv"
    path.write_text('# generated\nquantity,value,unit\n"core A VREF zero-TC point, base current included",-5,C\n')
    assert read_design(str(path)) == {"core A VREF zero-TC point, base current included": -5.0}
    path.write_text("# generated\nquantity,value,unit\ncore A,minus five,C\n")
    with pytest.raises(AnalysisError, match="is not a number"):
        read_design(str(path))
    path.write_text("name,value\n")
    with pytest.raises(AnalysisError, match="header"):
        read_design(str(path))
    with pytest.raises(AnalysisError, match="no such file"):
        read_design(str(tmp_path / "none.csv"))


def test_command_fails_on_a_missing_deck(tmp_path, capsys):
    assert core_bench.main(["tc", "--deck", str(tmp_path / "none.spice")]) == 1
    assert "core_bench:" in capsys.readouterr().err


def test_corner_deck_puts_the_corner_first():
    deck = core_bench.corner_deck("** sch_path: bench\nx1 a b c core_a\n.end\n",
                                  {"name": "slow", "process": "ss", "hbt": "wcs", "res": "wcs", "vdd": 3.0})
    lines = deck.splitlines()
    assert lines[0] == "* sch_path: bench at slow"
    assert lines[1].endswith("cornerMOShv.lib mos_ss")
    assert lines[2].endswith("cornerHBT.lib hbt_wcs")
    assert lines[3].endswith("cornerRES.lib res_wcs")
    assert ".param vdd=3.0" in lines


VBE = {("tt", -40): (0.7177, 0.6850), ("tt", 100): (0.5111, 0.4575)}


def diode_values(shift=0.0, key=None):
    values = {"vce_a_n2_max": 0.7177, "vce_a_n2_min": 0.5111, "vce_a_n1_max": 0.6850, "vce_a_n1_min": 0.4575}
    if key:
        values[key] += shift
    return values


@pytest.mark.parametrize("shift", [0.0019, -0.0019])
def test_diode_vce_within_two_millivolts(shift):
    assert len(core_bench.diode_check(diode_values(shift, "vce_a_n1_min"), VBE)) == 4


@pytest.mark.parametrize("shift", [0.0021, -0.0021])
@pytest.mark.parametrize("key", ["vce_a_n2_max", "vce_a_n1_min"])
def test_diode_vce_past_two_millivolts_fails(shift, key):
    with pytest.raises(AnalysisError, match=key):
        core_bench.diode_check(diode_values(shift, key), VBE)


def test_diode_check_needs_both_ends():
    with pytest.raises(AnalysisError, match="no row"):
        core_bench.diode_check(diode_values(), {("tt", -40): (0.7177, 0.6850)})
