import os

import pytest

from analysis import codes
from analysis.codes import check_steps, code_rows, read_codes
from analysis.ngspice import AnalysisError
from analysis.records import read_design

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "analysis", "tables")


def rows_with(step_a=8.0, step_b=7.9, at=5):
    rows = [{"code": code, "step_a_mv": 0.0 if code == 0 else 7.0, "step_b_mv": 0.0 if code == 0 else 7.0}
            for code in range(16)]
    rows[at]["step_a_mv"], rows[at]["step_b_mv"] = step_a, step_b
    return rows


@pytest.mark.parametrize("step_a, step_b", [(8.0, 7.0), (7.0, 8.0)])
def test_step_of_eight_passes_on_either_core(step_a, step_b):
    assert check_steps(rows_with(step_a, step_b)) == 8.0


@pytest.mark.parametrize("step_a, step_b, core", [(8.001, 7.0, "A"), (7.0, 8.001, "B")])
def test_step_past_eight_fails_on_either_core(step_a, step_b, core):
    with pytest.raises(AnalysisError, match=f"core {core} step 8.0010 mV over 8.0 mV"):
        check_steps(rows_with(step_a, step_b))


@pytest.mark.parametrize("step", [0.0, -1.0])
def test_code_that_does_not_fall_fails(step):
    with pytest.raises(AnalysisError, match="not down"):
        check_steps(rows_with(step, 7.0))


def test_wrong_number_of_codes_fails():
    with pytest.raises(AnalysisError, match="15 codes, expected 16"):
        check_steps(rows_with()[:15])


def test_committed_table_is_the_generated_one():
    fresh = code_rows(read_design(os.path.join(TABLES, "design.csv")))
    committed = read_codes(os.path.join(TABLES, "trim_codes.csv"))
    assert check_steps(committed) <= 8.0
    assert [row["bits"] for row in committed] == [row["bits"] for row in fresh]
    for old, new in zip(committed, fresh):
        for key in ("r3_kohm", "r23_kohm", "shift_a_mv", "shift_b_mv", "step_a_mv", "step_b_mv"):
            assert old[key] == pytest.approx(new[key], rel=1e-5, abs=1e-4)


def test_codes_span_the_chosen_range():
    rows = code_rows(read_design(os.path.join(TABLES, "design.csv")))
    assert rows[0]["shift_a_mv"] == pytest.approx(46.0)
    assert rows[-1]["shift_a_mv"] == pytest.approx(-74.0)


def test_missing_table_fails(tmp_path):
    with pytest.raises(AnalysisError, match="no such file"):
        read_codes(str(tmp_path / "none.csv"))


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "codes.csv"
    path.write_text("# generated\ncode,bits,r3_kohm,r23_kohm,shift_a_mv,shift_b_mv,step_a_mv,step_b_mv\n"
                    "0,0000,580,591,46,46,zero,0\n")
    with pytest.raises(AnalysisError, match="is not a code row"):
        read_codes(str(path))


def test_design_without_a_core_fails(tmp_path):
    path = tmp_path / "design.csv"
    path.write_text("quantity,value,unit\nstack current at 27 C,0.75,uA\ncore A R4/R5,0.2,\n")
    assert codes.main(["--design", str(path), "--out", str(tmp_path / "out")]) == 1


def balance_with(step=1.4, at=70):
    rows = [{"code": code, "step_mv": 0.0 if code == 0 else 1.4} for code in range(128)]
    rows[at]["step_mv"] = step
    return rows


@pytest.mark.parametrize("at", [1, 127])
def test_balance_step_either_side_of_its_limit(at):
    assert codes.check_balance(balance_with(1.5, at)) == 1.5
    with pytest.raises(AnalysisError, match=f"balance code {at}: step 1.5010 mV over 1.5 mV"):
        codes.check_balance(balance_with(1.501, at))


@pytest.mark.parametrize("step", [0.0, -0.1])
def test_balance_code_that_does_not_fall_fails(step):
    with pytest.raises(AnalysisError, match="not down"):
        codes.check_balance(balance_with(step))


def test_wrong_number_of_balance_codes_fails():
    with pytest.raises(AnalysisError, match="127 balance codes, expected 128"):
        codes.check_balance(balance_with()[:127])


def test_balance_unit_against_the_kit():
    # 2/6.2 um rppd of the kit at tt and 27 C, 836.19 ohm in an ngspice operating point
    design = read_design(os.path.join(TABLES, "design.csv"))
    assert codes.balance_unit(design) == pytest.approx(0.83619, rel=2e-4)
    assert codes.balance_unit(dict(design, **{"rppd unit at 27 C": 2 * 43.812})) == pytest.approx(2 * 0.83619,
                                                                                                 rel=2e-4)


def test_balance_keeps_core_b_nominal_at_the_centre_code():
    design = read_design(os.path.join(TABLES, "design.csv"))
    placed = codes.place(design)
    rows = codes.balance_rows(design)
    assert rows[codes.BALANCE_CENTRE]["shift_b_mv"] == 0
    assert rows[0]["shift_b_mv"] == pytest.approx(64 * placed["balance step"])
    assert rows[-1]["shift_b_mv"] == pytest.approx(-63 * placed["balance step"])
    trim = codes.code_rows(design)
    kept = codes.CODES - 1
    r23 = placed["core B R23 above the segments"] + kept * placed["segment unit"] + 64 * placed["balance unit"]
    assert trim[0]["r23_kohm"] == pytest.approx(r23)
    assert codes.check_balance(rows) == pytest.approx(placed["balance step"])


def test_committed_balance_table_is_the_generated_one():
    fresh = codes.balance_rows(read_design(os.path.join(TABLES, "design.csv")))
    with open(os.path.join(TABLES, "balance_codes.csv")) as stream:
        lines = [line for line in stream if not line.startswith("#")]
    assert lines[0].strip() == ",".join(codes.BALANCE_COLUMNS)
    assert len(lines) == 129
    for line, row in zip(lines[1:], fresh):
        words = line.strip().split(",")
        assert int(words[0]) == row["code"] and words[1] == row["bits"]
        for word, key in zip(words[2:], codes.BALANCE_COLUMNS[2:]):
            assert float(word) == pytest.approx(row[key], rel=1e-5, abs=1e-4)
