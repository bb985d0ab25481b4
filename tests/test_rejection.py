import math
import os
import re

import pytest

from analysis import noise, rejection
from analysis.ngspice import AnalysisError, parse_printed, parse_table, read_raw
from analysis.rejection import agreement, first_rise, headroom_row, interpolate

import standin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "bandgap_standin.spice")
BOLTZMANN = 1.380649e-23


def line_values(**changes):
    values = {"line_temp_c": 100.0, "vref_low_v": 2.5, "vref_high_v": 2.5, "line_signed_mv_per_v": -0.05,
              "line_mv_per_v": 0.05, "trim_code": 6.0}
    for core, names in rejection.JUDGED.items():
        for name in names + (rejection.BLEEDER,):
            values[f"source_{core}_{name}_v"] = 0.0 if name == rejection.BLEEDER else 1.0
    values.update(changes)
    return values


def blockless(deck):
    """The bench without the block's own cells, so that the stand-in's take their place."""
    return re.sub(r"^\.subckt .*?^\.ends\b[^\n]*\n", "", deck, flags=re.S | re.M)


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    work = tmp_path_factory.mktemp("benches")
    return {name: blockless(standin.netlist(work / name, f"bandgap_{name}")) for name in ("line", "psrr", "noise")}


def run(deck, tmp_path, **scales):
    return standin.run(deck, tmp_path, STANDIN, "bandgap bench on a stand-in block", scales)


@pytest.mark.parametrize("key", ["source_a_mps3_v", "source_b_mps4_v", "source_a_mpi_v", "source_b_mpb1_v"])
@pytest.mark.parametrize("value, status", [(0.44, "miss"), (0.45, "met"), (0.46, "met")])
def test_headroom_either_side_of_the_bound(key, value, status):
    row = headroom_row("tt", 100, line_values(**{key: value}))
    assert row["status"] == status
    assert row["least_v"] == value


@pytest.mark.parametrize("first, second, device", [(0.5, 0.6, "A MPS3"), (0.6, 0.5, "B MPS3")])
def test_headroom_least_in_either_order(first, second, device):
    row = headroom_row("tt", 100, line_values(source_a_mps3_v=first, source_b_mps3_v=second))
    assert row["least_v"] == 0.5 and row["least_device"] == device


def test_bleeder_is_printed_not_judged():
    row = headroom_row("tt", 100, line_values())
    assert row["status"] == "met" and row["bleeder_a_v"] == 0.0


def test_headroom_without_a_source_fails():
    values = line_values()
    del values["source_b_mps4_v"]
    with pytest.raises(KeyError):
        headroom_row("tt", 100, values)


def test_line_run_at_another_temperature_fails():
    with pytest.raises(AnalysisError, match="ran at 27.0 C"):
        headroom_row("tt", 100, line_values(line_temp_c=27.0))


CURVE = ([0.1, 1.0, 10.0, 100.0, 1000.0], [-90.0, -90.0, -80.0, -60.0, -50.0])


def test_first_rise_between_points():
    # -55 dB lies half way from -60 to -50 dB, so half way in log frequency from 100 Hz to 1 kHz
    assert first_rise(*CURVE) == pytest.approx(100 * math.sqrt(10))


def test_first_rise_takes_the_first_of_two():
    frequencies, values = CURVE[0] + [1e4, 1e5], CURVE[1] + [-70.0, -40.0]
    assert first_rise(frequencies, values) == pytest.approx(100 * math.sqrt(10))


@pytest.mark.parametrize("start, expected", [(-54.9, 0.1), (-55.1, None)])
def test_first_rise_at_the_ends(start, expected):
    assert first_rise([0.1, 1.0], [start, -90.0 if expected is None else start]) == expected


@pytest.mark.parametrize("frequencies, values", [([0.1], [-90.0]), ([1.0, 0.1], [-90.0, -50.0]),
                                                  ([0.1, 1.0], [-90.0])])
def test_first_rise_garbled_curve_fails(frequencies, values):
    with pytest.raises(AnalysisError):
        first_rise(frequencies, values)


def test_interpolate_outside_the_curve_fails():
    assert interpolate(*CURVE, 10.0) == -80.0
    with pytest.raises(AnalysisError, match="outside"):
        interpolate(*CURVE, 2000.0)


@pytest.mark.parametrize("offset, passes", [(0.99, True), (-0.99, True), (1.01, False), (-1.01, False)])
def test_agreement_either_side_of_one_db(offset, passes):
    # 0.1 mV/V is -80 dB
    if passes:
        assert agreement(-80.0 + offset, 0.1)[1] == pytest.approx(offset)
    else:
        with pytest.raises(AnalysisError, match="apart"):
            agreement(-80.0 + offset, 0.1)


@pytest.mark.parametrize("slope", [0.0, -0.1, float("nan")])
def test_agreement_without_a_slope_fails(slope):
    with pytest.raises(AnalysisError, match="no level in dB"):
        agreement(-80.0, slope)


def test_missing_deck_fails(tmp_path, capsys):
    assert rejection.main(["--line", str(tmp_path / "none.spice"), "--psrr", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


@pytest.mark.parametrize("slope", ["1m", "-1m"])
def test_line_bench_against_the_stand_in(decks, tmp_path, slope):
    values = run(decks["line"], tmp_path, slope=slope)
    assert values["line_mv_per_v"][0] == pytest.approx(1.0, rel=1e-4)
    assert values["line_signed_mv_per_v"][0] == pytest.approx(1e3 * float(slope[:-1]) * 1e-3, rel=1e-4)
    assert values["line_temp_c"][0] == pytest.approx(27.0)


def test_line_bench_reads_each_source_at_3v(decks, tmp_path):
    values = run(decks["line"], tmp_path, drop_b=0.02)
    assert values["source_a_mps3_v"][0] == pytest.approx(0.60, abs=1e-6)
    assert values["source_a_mps4_v"][0] == pytest.approx(0.61, abs=1e-6)
    assert values["source_b_mps3_v"][0] == pytest.approx(0.62, abs=1e-6)
    assert values["source_a_mpi_v"][0] == pytest.approx(2.0, abs=1e-6)
    assert values["source_b_mpbl_v"][0] == pytest.approx(0.021, abs=1e-6)
    row = headroom_row("standin", 27, {name: found[0] for name, found in values.items()})
    assert row["least_device"] == "A MPS3" and row["status"] == "met"


def test_psrr_bench_against_the_stand_in(decks, tmp_path):
    values = run(decks["psrr"], tmp_path)
    assert values["psrr_10hz_db"][0] == pytest.approx(-60.0, abs=1e-3)
    assert values["psrr_0p1hz_db"][0] == pytest.approx(-60.0, abs=1e-3)
    curve = parse_table((tmp_path / "psrr_curve.txt").read_text(), rejection.CURVE_NAMES)
    # 1 Mohm into 5 pF: 3 dB down at 31.8 kHz, so the curve never reaches -55 dB
    assert first_rise(curve["frequency"], curve["psrr_db"]) is None
    assert interpolate(curve["frequency"], curve["psrr_db"], 1 / (2 * math.pi * 1e6 * 5e-12)) == \
        pytest.approx(-63.01, abs=0.01)


def test_noise_bench_against_the_stand_in(decks, tmp_path):
    values = run(decks["noise"], tmp_path)
    # 4kTR of 1 Mohm at 27 C over 9.9 Hz
    hand = math.sqrt(4 * BOLTZMANN * 300.15 * 1e6 * 9.9)
    assert values["noise_uvrms"][0] == pytest.approx(hand * 1e6, rel=0.005)
    spectrum = parse_table((tmp_path / "noise_spectrum.txt").read_text(), noise.SPECTRUM_NAMES)
    estimate, floor, point = noise.estimate(spectrum["frequency"], spectrum["onoise_spectrum"])
    assert estimate == pytest.approx(hand, rel=0.005)
    names, points = read_raw((tmp_path / "noise_1hz.raw").read_text())
    ranked, total = noise.contributors(names, points[0])
    assert ranked[0][:2] == ("xs", 1) and total == pytest.approx(hand / math.sqrt(9.9), rel=0.005)


def test_line_output_without_a_source_fails():
    printed = "\n".join(f"{name} = 1.0" for name in rejection.LINE_NAMES if name != "source_b_mps3_v")
    with pytest.raises(AnalysisError, match="no value printed for source_b_mps3_v"):
        parse_printed(printed, rejection.LINE_NAMES, "log")


@pytest.mark.parametrize("word", ["nan", "1.0.0"])
def test_garbled_psrr_output_fails(word):
    with pytest.raises(AnalysisError):
        parse_printed(f"psrr_10hz_db = -90\npsrr_0p1hz_db = {word}\ntrim_code = 6\n", rejection.PSRR_NAMES, "log")
