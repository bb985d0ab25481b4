import pytest

from analysis import exit_transient, records
from analysis.exit_transient import exit_rows
from analysis.ngspice import AnalysisError


def exit_values(**changes):
    values = {"trim_code": 6.0, "bal_code": 64.0}
    for tag, _ in exit_transient.TEMPS:
        values[f"{tag}_final_v"] = 2.5
        for case, _ in exit_transient.CASES:
            values.update({f"{case}_{tag}_start_v": 2.499, f"{case}_{tag}_late_error_pct": 0.2,
                           f"{case}_{tag}_peak_error_pct": 2.0, f"{case}_{tag}_settle_us": 80.0,
                           f"{case}_{tag}_vce_peak_v": 0.9})
    values.update(changes)
    return values


def test_six_rows_a_corner():
    rows = exit_rows("tt", exit_values())
    assert [(row["temp"], row["input"]) for row in rows] == [
        (-40, "OFFA"), (-40, "OFFB"), (27, "OFFA"), (27, "OFFB"), (100, "OFFA"), (100, "OFFB")]
    assert all(row["status"] == "met" for row in rows)


@pytest.mark.parametrize("name, value, status", [
    ("b_hot_late_error_pct", 0.99, "met"), ("b_hot_late_error_pct", 1.0, "met"), ("b_hot_late_error_pct", 1.01, "miss"),
    ("a_cold_vce_peak_v", 1.19, "met"), ("a_cold_vce_peak_v", 1.2, "met"), ("a_cold_vce_peak_v", 1.21, "miss")])
def test_either_side_of_each_bound(name, value, status):
    changes = {name: value}
    if "late" in name:
        changes[name.replace("late", "peak")] = 3.0
    rows = exit_rows("tt", exit_values(**changes))
    case, tag = name.split("_")[:2]
    row = next(row for row in rows if row["input"] == f"OFF{case.upper()}"
               and row["temp"] == dict(exit_transient.TEMPS)[tag])
    assert row["status"] == status
    assert sum(row["status"] == "miss" for row in rows) == (status == "miss")


@pytest.mark.parametrize("changes, message", [
    ({"room_final_v": 0.0}, "VREF reads 0.0 V"), ({"a_room_late_error_pct": -0.1}, "garbled"),
    ({"b_cold_peak_error_pct": 0.1}, "garbled"), ({"a_hot_vce_peak_v": float("nan")}, "garbled")])
def test_garbled_figures_fail(changes, message):
    with pytest.raises(AnalysisError, match=message):
        exit_rows("tt", exit_values(**changes))


def test_missing_figure_fails():
    values = exit_values()
    del values["b_room_settle_us"]
    with pytest.raises(KeyError):
        exit_rows("tt", values)


def test_verdict_lists_or_fails():
    rows = exit_rows("tt", exit_values(a_hot_late_error_pct=1.5, a_hot_peak_error_pct=4.0))
    assert records.verdict(exit_transient.KEY, rows, set())[0] == 1
    assert records.verdict(exit_transient.KEY, rows, {exit_transient.KEY})[0] == 0


def test_command_fails_on_a_missing_deck(tmp_path, capsys):
    assert exit_transient.main(["--deck", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_command_fails_on_garbled_output(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "bench.spice"
    deck.write_text("* bench\n.control\nop\n.endc\n")

    def garbled(deck_text, folder, names, optional=()):
        raise AnalysisError(f"{folder}: a_cold_settle_us = soon is not a number")

    monkeypatch.setattr(exit_transient, "run_bench", garbled)
    assert exit_transient.main(["--deck", str(deck), "--run", str(tmp_path / "run"),
                                "--out", str(tmp_path / "out")]) == 1
    assert "is not a number" in capsys.readouterr().err
