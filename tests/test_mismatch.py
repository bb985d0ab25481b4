import math
import os
import shutil

import pytest

from analysis import mismatch
from analysis.mismatch import (AnalysisError, budget_rows, codes, core_transresistance, devices, hand_rows,
                               kit_sigmas, merge_sweeps, parse_thresholds, residual, sensitivities, sigma_rows,
                               tc_ppm, trim_row, trim_summary, unit_deck, unit_tag)

from conftest import ROOT

CASES = os.path.join(ROOT, "tests", "cases")
KELVIN = 273.15


def netlist_lines(sources=6, source_l="20u"):
    lines = [f"XMPS3_{index} c3 g2 VDD VDD sg13_hv_pmos w=2u l={source_l} ng=1 m=1" for index in range(sources)]
    lines += [f"XMPS4_{index} c4 g2 VDD VDD sg13_hv_pmos w=2u l={source_l} ng=1 m=1" for index in range(sources)]
    for name in mismatch.DEVICES:
        if name not in ("mps3", "mps4"):
            kind = name[1]
            lines.append(f"X{name.upper()} a b c d sg13_hv_{kind}mos w=2u l=2u ng=1 m=1")
    return lines


def test_devices_counts_units_and_reads_geometry():
    found = devices("\n".join(netlist_lines(sources=12, source_l="40u")))
    assert found["mps3"] == {"unit": ("pmos", 2.0, 40.0), "units": 12}
    assert found["mnm3"] == {"unit": ("nmos", 2.0, 2.0), "units": 1}


def test_devices_without_a_studied_device_fails():
    lines = [line for line in netlist_lines() if not line.startswith("XMNK4")]
    with pytest.raises(AnalysisError, match="no mnk4"):
        devices("\n".join(lines))


def test_devices_with_unequal_units_fail():
    lines = netlist_lines()
    lines.append("XMPS3_9 c3 g2 VDD VDD sg13_hv_pmos w=2u l=40u ng=1 m=1")
    with pytest.raises(AnalysisError, match="units of mps3 differ"):
        devices("\n".join(lines))


@pytest.mark.parametrize("change", ["m=2", "ng=2"])
def test_devices_with_a_multiplied_unit_fail(change):
    lines = netlist_lines()
    lines[0] = lines[0].replace(change.split("=")[0] + "=1", change)
    with pytest.raises(AnalysisError, match="not a single unit"):
        devices("\n".join(lines))


def test_devices_with_a_garbled_length_fail():
    lines = netlist_lines()
    lines[0] = lines[0].replace("l=20u", "l=twenty")
    with pytest.raises(AnalysisError, match="is not a length"):
        devices("\n".join(lines))


def test_kit_sigmas_read_both_kinds():
    assert kit_sigmas(os.path.join(CASES, "mismatch_kit.lib")) == {"nmos": 0.007, "pmos": 0.0045}


@pytest.mark.parametrize("text, message", [
    (".param sg13g2_hv_nmos_delvto_mm = 0.007\n", "no sg13g2_hv_pmos_delvto_mm"),
    (".param sg13g2_hv_nmos_delvto_mm = 0.007\n.param sg13g2_hv_pmos_delvto_mm = seven\n", "is not a number"),
])
def test_kit_sigmas_missing_or_garbled_fail(tmp_path, text, message):
    path = tmp_path / "kit.lib"
    path.write_text(text)
    with pytest.raises(AnalysisError, match=message):
        kit_sigmas(str(path))


def test_kit_sigmas_without_file_fail(tmp_path):
    with pytest.raises(AnalysisError, match="no such file"):
        kit_sigmas(str(tmp_path / "none.lib"))


def thresholds_with_sigma(sigma, count=200):
    """Thresholds whose sample sigma is exactly sigma: alternate +a and -a about 0.6 V."""
    spread = sigma * math.sqrt((count - 1) / count)
    return [0.6 + (spread if index % 2 else -spread) for index in range(count)]


UNIT = ("pmos", 2.0, 20.0)
HAND = 0.0045 / math.sqrt(40.0)


@pytest.mark.parametrize("ratio, status", [(1.149, "met"), (1.151, "miss"), (0.851, "met"), (0.849, "miss")])
def test_unit_sigma_either_side_of_fifteen_percent(ratio, status):
    rows = sigma_rows([UNIT], {unit_tag(UNIT): thresholds_with_sigma(ratio * HAND)}, {"pmos": 0.0045})
    assert rows[0]["ratio"] == pytest.approx(ratio, rel=1e-9)
    assert rows[0]["sigma_hand_mv"] == pytest.approx(0.7115, abs=1e-4)
    assert rows[0]["status"] == status


def test_unit_sigma_of_one_threshold_fails():
    with pytest.raises(AnalysisError, match="fewer than two thresholds"):
        sigma_rows([UNIT], {unit_tag(UNIT): [0.6]}, {"pmos": 0.0045})


def printed_thresholds(values):
    return "\n".join(f"@n.xup2x20_{index}.nsg13_hv_pmos[vth] = {value}" for index, value in enumerate(values))


def test_thresholds_parse():
    assert parse_thresholds(printed_thresholds([0.61, 0.62]), [UNIT], 2, "log") == {"p2x20": [0.61, 0.62]}


@pytest.mark.parametrize("text, message", [
    (printed_thresholds([0.61]), "1 thresholds of p2x20, expected 2"),
    (printed_thresholds([0.61, "volt"]), "is not a number"),
    (printed_thresholds([0.61, "nan"]), "nsg13_hv_pmos"),
    ("", "0 thresholds of p2x20"),
])
def test_thresholds_missing_or_garbled_fail(text, message):
    with pytest.raises(AnalysisError, match=message):
        parse_thresholds(text, [UNIT], 2, "log")


def test_unit_deck_draws_every_instance_from_the_mismatch_section():
    deck = unit_deck([UNIT, ("nmos", 0.5, 20.0)], 3)
    assert "mos_tt_mismatch" in deck
    assert deck.count("sg13_hv_pmos w=2u l=20u") == 3
    assert deck.count("sg13_hv_nmos w=0.5u l=20u") == 3
    assert deck.count("[vth]") == 6


def test_unit_deck_runs_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "missing tool: ngspice"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    text = mismatch.run_deck(unit_deck([UNIT], 4), str(tmp_path / "run"))
    values = parse_thresholds(text, [UNIT], 4, "log")["p2x20"]
    assert len(set(values)) == 4
    assert all(0.3 < value < 1.2 for value in values)


# what a ptat trim leaves: a constant error e keeps e (1 - T/T0), a ptat error nothing

def errors_of(constant, ptat):
    return [constant + ptat * (temp + KELVIN) / (27 + KELVIN) for temp in mismatch.TEMPS]


def test_constant_error_leaves_its_share_by_hand():
    constant, left, pp = residual(errors_of(10.0, 0.0))
    assert constant == pytest.approx(10.0)
    assert left[0] == pytest.approx(10.0 * (1 - 233.15 / 300.15))
    assert left[2] == pytest.approx(10.0 * (1 - 373.15 / 300.15))
    assert pp == pytest.approx(10.0 * 140 / 300.15)


def test_ptat_error_leaves_nothing():
    constant, _, pp = residual(errors_of(0.0, 7.0))
    assert constant == pytest.approx(0.0, abs=1e-9)
    assert pp == pytest.approx(0.0, abs=1e-9)


def test_tc_of_a_box_by_hand():
    assert tc_ppm(3.5e-3) == pytest.approx(10.0)


def printed_values(moves, v_n3=0.0):
    values = {"gm_mps3_unit": 1.1e-6, "gm_mnm3_unit": 1.3e-6, "gmb_mnm3_unit": 0.3e-6, "ids_mnm3_unit": 0.15e-6,
              "v_n3": v_n3}
    for device in ("base",) + mismatch.DEVICES:
        for temp in mismatch.TEMPS:
            move = moves.get(device, (0.0, 0.0, 0.0))[mismatch.TEMPS.index(temp)]
            values[f"{device}_{mismatch.temp_label(temp)}_uv"] = -1000.0 + move
    return values


BENCH = "* bench\n.param off_mps3=0 off_mps4=0\n.param off_mnm3=0 off_mnm4=0\n"


def test_offset_deck_sets_one_device():
    assert ".param off_mps3=0 off_mps4=0.002\n" in mismatch.offset_deck(BENCH, "mps4")
    assert mismatch.offset_deck(BENCH, "base") == BENCH


@pytest.mark.parametrize("text, count", [(BENCH.replace("off_mnm4=0", "off_mnm5=0"), 0),
                                         (BENCH + ".param off_mnm4=0 \n", 2)])
def test_offset_deck_without_exactly_one_parameter_fails(text, count):
    with pytest.raises(AnalysisError, match=f"off_mnm4=0 {count} times"):
        mismatch.offset_deck(text, "mnm4")


def run_results(moves):
    base = {name: 1.0 for name in mismatch.OFFSET_NAMES}
    base.update({f"vref_{mismatch.temp_label(temp)}_uv": -1000.0 for temp in mismatch.TEMPS})
    results = {"base": base}
    for device in mismatch.DEVICES:
        shift = moves.get(device, 0.0)
        results[device] = dict(base, **{f"vref_{mismatch.temp_label(temp)}_uv": -1000.0 + shift
                                        for temp in mismatch.TEMPS})
    return results


@pytest.mark.parametrize("move", [49.9e3, -49.9e3])
def test_offset_move_just_inside_the_limit(move):
    values = mismatch.offset_values(run_results({"mnk3": move}))
    assert values["mnk3_27_uv"] - values["base_27_uv"] == pytest.approx(move)


@pytest.mark.parametrize("move", [50.1e3, -50.1e3])
def test_offset_move_past_the_limit_fails(move):
    with pytest.raises(AnalysisError, match="2 mV on mnk3 moved VREF"):
        mismatch.offset_values(run_results({"mnk3": move}))


def test_sensitivity_is_the_move_over_the_offset():
    slopes = sensitivities(printed_values({"mps3": (-22000.0, -22500.0, -22100.0)}))
    assert slopes["mps3"] == pytest.approx((-11.0, -11.25, -11.05))
    assert slopes["mnm4"] == (0.0, 0.0, 0.0)


def geometry():
    found = {device: {"unit": ("nmos", 2.0, 20.0), "units": 4} for device in mismatch.DEVICES}
    found["mps3"] = found["mps4"] = {"unit": ("pmos", 2.0, 20.0), "units": 4}
    return found


SIGMAS = [{"kind": "nmos", "w_um": 2.0, "l_um": 20.0, "sigma_mc_mv": 2.0},
          {"kind": "pmos", "w_um": 2.0, "l_um": 20.0, "sigma_mc_mv": 1.0}]


def test_budget_adds_devices_in_quadrature():
    slopes = {device: (0.0, 0.0, 0.0) for device in mismatch.DEVICES}
    slopes["mps3"] = (10.0, 10.0, 10.0)
    slopes["mps4"] = (-10.0, -10.0, -10.0)
    slopes["mnm3"] = (5.0, 5.0, 5.0)
    rows = {(row["group"], row["device"]): row for row in budget_rows(geometry(), SIGMAS, slopes)}
    source = rows["PMOS sources", "mps3"]
    assert source["sigma_vt_mv"] == pytest.approx(0.5)
    assert source["vref_27_mv"] == pytest.approx(5.0)
    assert source["constant_mv"] == pytest.approx(5.0)
    assert source["trimmed_pp_mv"] == pytest.approx(5.0 * 140 / 300.15)
    assert source["tc_3sigma"] == pytest.approx(3 * tc_ppm(5e-3 * 140 / 300.15))
    assert rows["PMOS sources", "all"]["vref_27_mv"] == pytest.approx(5.0 * math.sqrt(2))
    assert rows["NMOS mirror", "all"]["vref_27_mv"] == pytest.approx(5.0)
    assert rows["core", "all"]["vref_27_mv"] == pytest.approx(math.sqrt(75.0))


def test_budget_without_the_sigma_of_a_unit_fails():
    slopes = {device: (1.0, 1.0, 1.0) for device in mismatch.DEVICES}
    with pytest.raises(AnalysisError, match="no threshold sigma"):
        budget_rows(geometry(), SIGMAS[:1], slopes)


DESIGN = {"R1A+R1B": 113.607, "core A R3": 554.62, "core A R4": 424.65, "core A R5": 2075.35}


def test_core_transresistance_by_hand():
    junctions = 2 * 1.380649e-23 * 300.15 / 1.602176634e-19 / 0.75e-6
    r1, r3 = 113.607e3, 554.62e3
    # a collector-current error dI splits the stacks as dI3 = (1 + R1/r) dI4
    gain = (r1 / junctions) / (junctions * (1 + r1 / junctions) + r3 * (2 + r1 / junctions))
    assert gain == pytest.approx(0.746e-6, rel=0.01)
    assert core_transresistance(DESIGN) == pytest.approx((1 + 424.65 / 2075.35) / gain)


def test_core_transresistance_without_a_value_fails():
    with pytest.raises(AnalysisError, match="core A R3"):
        core_transresistance({key: value for key, value in DESIGN.items() if key != "core A R3"})


@pytest.mark.parametrize("scale, status", [(1.149, "met"), (1.151, "miss"), (0.851, "met"), (0.849, "miss")])
def test_hand_check_either_side_of_fifteen_percent(scale, status):
    resistance = core_transresistance(DESIGN)
    slopes = {"mps3": (0.0, -scale * 1.1e-6 * 4 * resistance, 0.0),
              "mnm3": (0.0, -1.3e-6 * 4 * resistance, 0.0)}
    rows = hand_rows(printed_values({}), geometry(), DESIGN, slopes)
    assert rows[0]["error"] == pytest.approx(scale - 1)
    assert [row["status"] for row in rows] == [status, "met"]


def test_hand_check_takes_the_mirror_degeneration_by_hand():
    resistance = core_transresistance(DESIGN)
    # four units of 1.3 uS (0.3 uS of body) and 0.15 uA over 0.6 V: 5.2 uS against 1 MOhm, cut to 5.2 / 7.4 uS
    slopes = {"mps3": (0.0, -1.1e-6 * 4 * resistance, 0.0), "mnm3": (0.0, -5.2e-6 / 7.4 * resistance, 0.0)}
    rows = hand_rows(printed_values({}, v_n3=0.6), geometry(), DESIGN, slopes)
    assert rows[1]["error"] == pytest.approx(0.0, abs=1e-9)
    plain = {"mps3": slopes["mps3"], "mnm3": (0.0, -5.2e-6 * resistance, 0.0)}
    assert hand_rows(printed_values({}, v_n3=0.6), geometry(), DESIGN, plain)[1]["status"] == "miss"


def test_hand_check_fails_on_the_wrong_sense():
    resistance = core_transresistance(DESIGN)
    slopes = {"mps3": (0.0, 1.1e-6 * 4 * resistance, 0.0), "mnm3": (0.0, -1.3e-6 * 4 * resistance, 0.0)}
    assert hand_rows(printed_values({}), geometry(), DESIGN, slopes)[0]["status"] == "miss"


def test_hand_check_without_mirror_current_fails():
    values = dict(printed_values({}), ids_mnm3_unit=0.0)
    with pytest.raises(AnalysisError, match="MNM3 carries"):
        hand_rows(values, geometry(), DESIGN, {})


# the trimmed-tc series

def wrdata(rows):
    return "temp-sweep vrefa vrefb\n" + "".join(f"{temp} {a!r} {b!r}\n" for temp, a, b in rows)


def sweeps(vref_a, vref_b):
    hot = wrdata([(temp, vref_a(temp), vref_b(temp)) for temp in range(27, 101)])
    cold = wrdata([(temp, vref_a(temp), vref_b(temp)) for temp in range(27, -41, -1)])
    return hot, cold


def test_sweeps_merge_onto_the_grid():
    curves = merge_sweeps(*sweeps(lambda temp: 2.5 + temp * 1e-6, lambda temp: 2.4), "run")
    assert [temp for temp, _ in curves["vrefa"]] == list(mismatch.GRID) + [27.0]
    assert curves["vrefa"][0] == (-40, pytest.approx(2.5 - 40e-6))
    assert curves["vrefa"][-1] == (27.0, pytest.approx(2.5 + 27e-6))
    assert curves["vrefb"][-2] == (100, pytest.approx(2.4))


@pytest.mark.parametrize("which, text, message", [
    (1, wrdata([(temp, 2.5, 2.4) for temp in range(27, -36, -1)]), "not 27 to -40 C"),
    (0, wrdata([(temp, 2.5, 2.4) for temp in range(25, 101)]), "not 27 to 100 C"),
    (0, wrdata([(27, 2.5, 2.4), (28, 2.5, "volt")]), "is not a number"),
    (1, "", "empty"),
    (0, "temp-sweep vrefa\n27 2.5\n28 2.5\n", "columns"),
])
def test_sweeps_missing_or_garbled_fail(which, text, message):
    texts = list(sweeps(lambda temp: 2.5, lambda temp: 2.4))
    texts[which] = text
    with pytest.raises(AnalysisError, match=message):
        merge_sweeps(*texts, "run")


def flat_curves(level_a, level_b, bow_a=0.0):
    """Core A flat at level_a with a bow that is `bow_a` V lower at 100 C than at -40 C; core B flat."""
    return merge_sweeps(*sweeps(lambda temp: level_a - bow_a * (temp + 40) / 140, lambda temp: level_b), "run")


def test_code_nearest_to_target_is_taken():
    corrections = codes(2.4, step=8e-3)
    assert corrections[8] - corrections[7] == pytest.approx(8e-3)
    assert (corrections[7] + corrections[8]) / 2 == pytest.approx(2.5 - 2.414)
    row = trim_row(1, flat_curves(2.414 + 0.005, 2.3), corrections)
    assert row["code"] == 7
    assert row["vref_27_trimmed"] == pytest.approx(2.5 + 0.001)
    assert row["outside_range"] == "no"


def test_sample_beyond_the_codes_is_flagged():
    corrections = codes(2.4, step=8e-3)
    row = trim_row(1, flat_curves(2.414 + 0.070, 2.3), corrections)
    assert row["code"] == 0
    assert row["outside_range"] == "yes"


def bow_for(tc):
    """The bow over -40 to 100 C whose box is exactly tc ppm/C once a zero correction is applied."""
    return tc * 1e-6 * 2.5 * 140


@pytest.mark.parametrize("tc, status", [(24.99, "met"), (25.01, "miss")])
def test_tc_either_side_of_the_limit(tc, status):
    row = trim_row(1, flat_curves(2.5, 2.3, bow_for(tc)), [0.0, 1.0])
    assert row["code"] == 0
    assert row["tc_code"] == pytest.approx(tc, rel=1e-6)
    assert row["status"] == status


def test_ideal_trim_removes_a_ptat_error_by_hand():
    curves = merge_sweeps(*sweeps(lambda temp: 2.5 + 0.02 * (temp + KELVIN) / 300.15, lambda temp: 2.3), "run")
    row = trim_row(1, curves, [0.0, 1.0])
    assert row["tc_ideal"] == pytest.approx(0.0, abs=1e-6)
    assert row["tc_code"] == pytest.approx(tc_ppm(0.02 * 140 / 300.15))


def rows_with(tcs):
    return [trim_row(index + 1, flat_curves(2.5, 2.3, bow_for(tc)), [0.0, 1.0]) for index, tc in enumerate(tcs)]


@pytest.mark.parametrize("tcs", [(30.0, 20.0), (20.0, 30.0)])
def test_worst_tc_in_either_order(tcs):
    summary = trim_summary(rows_with(tcs), [0.0, 1.0], 2.5)
    assert summary["worst_tc_code"] == pytest.approx(30.0)
    assert summary["share_code"] == pytest.approx(0.5)


@pytest.mark.parametrize("tcs, expected", [([float(value) for value in range(1, 101)], 99.0),
                                           ([float(value) for value in range(100, 0, -1)], 99.0),
                                           ([5.0] * 200 + [30.0] * 2, 5.0), ([5.0] * 98 + [30.0] * 2, 30.0)])
def test_percentile_in_either_order(tcs, expected):
    assert mismatch.percentile(tcs, 0.99) == expected


def test_percentile_counts_a_sample_without_result_as_worst():
    rows = rows_with([10.0] * 99) + [mismatch.error_row(100, "no result")]
    assert trim_summary(rows, [0.0, 1.0], 2.5)["tc_p99_code"] == pytest.approx(10.0)
    rows = rows_with([10.0] * 98) + [mismatch.error_row(99, "no result"), mismatch.error_row(100, "no result")]
    assert trim_summary(rows, [0.0, 1.0], 2.5)["tc_p99_code"] == float("inf")


@pytest.mark.parametrize("above, status", [(1, "met"), (2, "miss")])
def test_share_either_side_of_one_percent(above, status):
    rows = rows_with([30.0] * above + [10.0] * (100 - above))
    assert trim_summary(rows, [0.0, 1.0], 2.5)["status"] == status


def test_sample_without_result_counts_above():
    rows = rows_with([10.0] * 99) + [mismatch.error_row(100, "no result: ngspice exited with 1")]
    summary = trim_summary(rows, [0.0, 1.0], 2.5)
    assert summary["no_result"] == 1
    assert summary["share_code"] == pytest.approx(0.01)
    assert summary["share_ideal"] == pytest.approx(0.01)


def test_series_without_samples_fails():
    with pytest.raises(AnalysisError, match="no samples"):
        trim_summary([], [0.0, 1.0], 2.5)


def test_missing_deck_fails(tmp_path, capsys):
    assert mismatch.main(["trim", "--deck", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_too_few_samples_fail(capsys):
    assert mismatch.main(["trim", "--deck", "x", "--samples", "0"]) == 1
    assert "too few samples" in capsys.readouterr().err


def test_base_nodeset_takes_every_printed_node():
    text = "v(vref) = 2.499e+00\nv(x1.c3) = 2.28\nvref_27_uv = -877.6\n"
    assert mismatch.base_nodeset(text, "log") == ".nodeset v(vref)=2.499 v(x1.c3)=2.28"


@pytest.mark.parametrize("text, message", [("vref_27_uv = -877.6\n", "no node voltage"),
                                           ("v(x1.c3) = high\n", "is not a number")])
def test_base_nodeset_missing_or_garbled_fails(text, message):
    with pytest.raises(AnalysisError, match=message):
        mismatch.base_nodeset(text, "log")


def test_nodeset_goes_before_the_control_block():
    deck = "* bench\n.nodeset v(j)=3\n.control\nop\n.endc\n"
    expected = "* bench\n.nodeset v(j)=3\n.nodeset v(x)=2\n.control\nop\n.endc\n"
    assert mismatch.with_nodeset(deck, ".nodeset v(x)=2") == expected
    with pytest.raises(AnalysisError, match="no single .control"):
        mismatch.with_nodeset(deck + ".control\n", ".nodeset v(x)=2")


def test_every_start_is_the_same_circuit():
    deck = "* bench\n.param off_mps3=0\n.nodeset v(j)=3\n.control\nop\n.endc\n"
    for start in mismatch.STARTS:
        text = mismatch.start_deck(deck, start, ".nodeset v(x)=2")
        assert text.replace(".nodeset v(x)=2\n", "").replace(".option reltol=1e-4\n", "") \
            .replace(".option itl1=400\n", "") == deck


def test_run_without_any_start_fails(tmp_path, monkeypatch):
    def refuse(deck, folder, names):
        raise AnalysisError("ngspice exited with 1")
    monkeypatch.setattr(mismatch, "run_bench", refuse)
    with pytest.raises(AnalysisError, match="no start found an operating point"):
        mismatch.run_started("* bench\n.control\n.endc\n", ".nodeset v(x)=2", str(tmp_path), ["a"])


def test_trim_sample_is_repeated_from_another_start(monkeypatch, tmp_path):
    seen = []

    def sweeps_once(deck, folder):
        seen.append((deck, folder))
        if len(seen) == 1:
            raise AnalysisError("temperatures are not 27 to 100 C in steps of 1")
        return "curves"

    monkeypatch.setattr(mismatch, "read_sweeps", sweeps_once)
    monkeypatch.setattr(mismatch, "corner_deck", lambda body, corner, temp, extra: body)
    assert mismatch.run_trim_sample("* bench\n.control\n.endc\n", {}, 3, str(tmp_path)) == "curves"
    assert ".option gmin=1e-13\n.control" in seen[1][0]
    assert seen[1][1].endswith("retry_1")


def test_trim_sample_without_result_from_any_start_fails(monkeypatch, tmp_path):
    def refuse(deck, folder):
        raise AnalysisError("ngspice wrote no hot.txt")

    monkeypatch.setattr(mismatch, "read_sweeps", refuse)
    monkeypatch.setattr(mismatch, "corner_deck", lambda body, corner, temp, extra: body)
    with pytest.raises(AnalysisError, match="wrote no hot.txt"):
        mismatch.run_trim_sample("* bench\n.control\n.endc\n", {}, 3, str(tmp_path))


def test_steps_trim_the_same_samples_at_each_step():
    # core A 25 mV above nominal by a ptat error, which the nearest code at either step leaves within 2 mV
    ptat = merge_sweeps(*sweeps(lambda temp: 2.5 + 0.025 * (temp + KELVIN) / 300.15, lambda temp: 2.3), "run")
    found = {1: ptat, 2: None}
    rows = mismatch.step_rows(found, 2.5, (5e-3, 8e-3))
    assert [row["step_mv"] for row in rows] == [5.0, 8.0]
    assert [row["share_code"] for row in rows] == [0.5, 0.5]
    assert rows[0]["range_low_mv"] == pytest.approx(-14 - 37.5)
    assert rows[1]["range_high_mv"] == pytest.approx(-14 + 60)
