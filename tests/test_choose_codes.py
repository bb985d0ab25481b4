import os
import re

import pytest

import standin

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STANDIN = os.path.join(ROOT, "tests", "cases", "bandgap_codes_standin.spice")
STEP = 1.5e-3
# core A alone at the nearest trim code, 6: 2.546 V less six steps of 8 mV
CORE_A = 2.498


def blockless(deck):
    return re.sub(r"^\.subckt .*?^\.ends\b[^\n]*\n", "", deck, flags=re.S | re.M)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    return blockless(standin.netlist(tmp_path_factory.mktemp("tc"), "bandgap_tc"))


def run(deck, tmp_path, **case):
    return standin.run(deck, tmp_path, STANDIN, "tc bench on a stand-in block", {key: f"{value:.6g}" for key, value
                                                                                    in case.items()})


def offset(code, above):
    """b0 that puts core B above core A by the given amount at a balance code."""
    return above + STEP * (code - 64)


def chosen(values):
    return int(values["bal_code"][0]), 1e3 * (values["vref_b_v"][0] - values["vref_a_v"][0])


def flags(values):
    return values["bal_at_end"][0], values["trim_at_end"][0]


def test_nominal_die_takes_the_centre_codes(deck, tmp_path):
    values = run(deck, tmp_path)
    assert values["trim_code"][-1] == 6
    assert values["vref_a_v"][0] == pytest.approx(CORE_A, abs=1e-6)
    assert chosen(values) == (64, pytest.approx(0, abs=1e-3))
    assert values["vref_27_v"][0] == pytest.approx(CORE_A, abs=1e-6)
    assert values["bal_residual_mv"][0] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("above, code, flag", [(-0.2e-3, 127, 0), (0.2e-3, 127, 0), (0.7e-3, 127, 0), (0.8e-3, 127, 1),
                                               (5e-3, 127, 1)])
def test_last_code_just_inside_and_past(deck, tmp_path, above, code, flag):
    values = run(deck, tmp_path, b0=offset(127, above))
    assert chosen(values) == (code, pytest.approx(1e3 * above, abs=1e-3))
    assert flags(values) == (flag, 0)


@pytest.mark.parametrize("above, code, flag", [(0.2e-3, 0, 0), (-0.2e-3, 0, 0), (-0.7e-3, 0, 0), (-0.8e-3, 0, 1),
                                               (-5e-3, 0, 1)])
def test_first_code_just_inside_and_past(deck, tmp_path, above, code, flag):
    values = run(deck, tmp_path, b0=offset(0, above))
    assert chosen(values) == (code, pytest.approx(1e3 * above, abs=1e-3))
    assert flags(values) == (flag, 0)


@pytest.mark.parametrize("a0, code, flag", [(0.003, 0, 0), (-0.0035, 0, 0), (-0.0045, 0, 1), (0.117, 15, 0),
                                            (0.1235, 15, 0), (0.1245, 15, 1)])
def test_trim_ends_flagged(deck, tmp_path, a0, code, flag):
    # core A reads 2.5 V + a0 - 8 mV a code, so code 0 is nearest below a0 = 4 mV and code 15 above 116 mV; past
    # either end by more than half a step the flag is set
    values = run(deck, tmp_path, a0=a0, b0=0.0)
    assert values["trim_code"][-1] == code
    assert flags(values)[1] == flag


def test_one_code_past_the_first_is_taken(deck, tmp_path):
    values = run(deck, tmp_path, b0=offset(1, -0.2e-3))
    assert chosen(values) == (1, pytest.approx(-0.2, abs=1e-3))


@pytest.mark.parametrize("extra, above, code", [
    (1e-3, 1.2e-3, 70), (1e-3, 1.3e-3, 71),
    (-1e-3, 0.2e-3, 70), (-1e-3, 0.3e-3, 71)])
def test_nearer_of_two_unequal_steps(deck, tmp_path, extra, above, code):
    values = run(deck, tmp_path, b_at=70, b_extra=extra, b0=offset(70, above))
    residual = above if code == 70 else above - STEP - extra
    assert chosen(values) == (code, pytest.approx(1e3 * residual, abs=1e-3))


def test_step_off_its_design_falls_back_to_bisection(deck, tmp_path):
    # a step of 1.0 mV against the designed 1.5 mV puts the estimate ten codes short
    values = run(deck, tmp_path, b_step=1.0e-3, b0=30.2e-3)
    assert chosen(values) == (94, pytest.approx(0.2, abs=1e-3))


@pytest.mark.parametrize("case", [{"bad_code": 63}, {"nan_code": 63}, {"bad_code": 96, "b_step": 1.0e-3, "b0": 30.2e-3}])
def test_garbled_or_missing_reading_ends_the_run(deck, tmp_path, case):
    values = run(deck, tmp_path, **case)
    assert "bal_code" not in values
    assert "tc_ppm" not in values and "vref_27_v" not in values
