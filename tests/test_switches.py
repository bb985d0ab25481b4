import pytest

from analysis import records, switches
from analysis.ngspice import AnalysisError
from analysis.switches import on_resistance, second_check, switch_row

SEGMENT = 4400.0
UNIT = 836.0
CURRENT_UA = 1.5


def switch_values(trim=0.005, balance_ohm=10.0, leak=1.0, **changes):
    """Readings of a block whose every trim switch stands at the given share of its group and every balance switch
    at the given on-resistance, at 1.5 uA in every state."""
    current = CURRENT_UA * 1e-6
    values = {"gain_b": 1.2, "r3_bal_on_ua": CURRENT_UA}
    for core in ("a", "b"):
        for state in ("off", "on"):
            values[f"r3_{core}_{state}_ua"] = CURRENT_UA
        for bit in range(4):
            segment = SEGMENT * 2 ** bit
            share = trim[core, bit] if isinstance(trim, dict) else trim
            ron = share * segment
            values[f"trim_{core}{bit}_off"] = segment * current
            values[f"trim_{core}{bit}_on"] = current / (1 / ron + 1 / segment)
            values[f"leak_{core}{bit}_pa"] = leak
    for bit in range(7):
        segment = UNIT * 2 ** bit
        ron = balance_ohm[bit] if isinstance(balance_ohm, (list, tuple)) else balance_ohm
        values[f"bal{bit}_off"] = segment * current
        values[f"bal{bit}_on"] = current / (1 / ron + 1 / segment)
        values[f"leak_bal{bit}_pa"] = leak
    values["bal_error_mv"] = 1e3 * values["gain_b"] * sum(values[f"bal{bit}_on"] for bit in range(7))
    values["leak_offa_pa"] = values["leak_offb_pa"] = leak
    values.update(changes)
    return values


def error_mv(ron):
    return sum(1e3 * 1.2 * CURRENT_UA * 1e-6 / (1 / ron + 1 / (UNIT * 2 ** bit)) for bit in range(7))


def test_on_resistance_is_recovered():
    row = switch_row("tt", 27, switch_values(0.004, 12.0))
    assert row["ron_a0_ohm"] == pytest.approx(0.004 * SEGMENT)
    assert row["ron_b3_ohm"] == pytest.approx(0.004 * 8 * SEGMENT)
    assert row["ron_bal0_ohm"] == pytest.approx(12.0) and row["ron_bal6_ohm"] == pytest.approx(12.0)
    assert row["status"] == "met"


@pytest.mark.parametrize("core, bit", [("a", 0), ("b", 3)])
def test_trim_either_side_of_one_percent(core, bit):
    shares = {(c, b): 0.002 for c in "ab" for b in range(4)}
    shares[core, bit] = 0.0099
    assert switch_row("tt", 27, switch_values(shares))["status"] == "met"
    shares[core, bit] = 0.0101
    row = switch_row("tt", 27, switch_values(shares))
    assert (row["status"], row["worst_trim"]) == ("miss", f"{core.upper()}{bit}")


@pytest.mark.parametrize("first, second, worst", [(0.003, 0.002, "A0"), (0.002, 0.003, "B0")])
def test_trim_worst_in_either_order(first, second, worst):
    shares = {(c, b): 0.001 for c in "ab" for b in range(4)}
    shares["a", 0], shares["b", 0] = first, second
    assert switch_row("tt", 27, switch_values(shares))["worst_trim"] == worst


@pytest.mark.parametrize("scale, status", [(0.995, "met"), (1.005, "miss")])
def test_balance_either_side_of_its_budget(scale, status):
    # the on-resistance that puts the seven switches at exactly 0.2 mV
    low, high = 1.0, 100.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if error_mv(middle) < 0.2 else (low, middle)
    row = switch_row("slow", 100, switch_values(balance_ohm=low * scale))
    assert row["bal_error_mv"] == pytest.approx(error_mv(low * scale))
    assert row["bal_error_mv"] == pytest.approx(0.2 * scale, rel=0.002)
    assert row["status"] == status


@pytest.mark.parametrize("corner, temp, leak, status", [
    ("fast", 100, 49.0, "met"), ("fast", 100, 51.0, "miss"), ("slow", 100, 51.0, "met"), ("fast", 27, 51.0, "met")])
def test_test_input_leakage_judged_at_fast_and_hot(corner, temp, leak, status):
    row = switch_row(corner, temp, switch_values(leak_offb_pa=leak))
    assert row["off_leak_pa"] == leak and row["status"] == status


@pytest.mark.parametrize("first, second", [(60.0, 1.0), (1.0, 60.0)])
def test_test_input_leakage_worst_in_either_order(first, second):
    row = switch_row("fast", 100, switch_values(leak_offa_pa=first, leak_offb_pa=second))
    assert row["off_leak_pa"] == 60.0 and row["status"] == "miss"


@pytest.mark.parametrize("changes, message", [
    ({"r3_a_on_ua": 0.0}, "current reads"), ({"r3_bal_on_ua": 0.0}, "current reads"), ({"trim_a2_on": 1.0}, "trim bit 2 of core A reads"),
    ({"bal4_on": -1e-6}, "balance bit 4 reads"), ({"bal_error_mv": 0.5}, "balance error reads"),
    ({"bal_error_mv": float("nan")}, "balance error reads")])
def test_garbled_readings_fail(changes, message):
    with pytest.raises(AnalysisError, match=message):
        switch_row("tt", 27, switch_values(**changes))


def test_missing_reading_fails():
    values = switch_values()
    del values["bal3_on"]
    with pytest.raises(KeyError):
        switch_row("tt", 27, values)


def rows_at_typical(balance_ohm=10.0):
    values = switch_values(0.005, balance_ohm)
    return [switch_row("tt", 27, values)], [values]


@pytest.mark.parametrize("lone, passes", [(100 / 1.099, True), (100 / 0.901, True), (100 / 1.101, False),
                                          (100 / 0.899, False), (0.0, False)])
def test_trim_unit_either_side_of_ten_percent(lone, passes):
    rows, values = rows_at_typical()
    rows[0]["ron_a3_ohm"] = 100.0
    lone_values = {"ron_unit_ohm": lone, "ron_balance_ohm": 10.0}
    if passes:
        assert second_check(rows, values, lone_values)[0][3] == pytest.approx(100 / lone)
    else:
        with pytest.raises(AnalysisError):
            second_check(rows, values, lone_values)


@pytest.mark.parametrize("lone, passes", [(10 / 1.09, True), (10 / 0.91, True), (10 / 1.2, False), (20.0, False)])
def test_balance_against_lone_switches(lone, passes):
    rows, values = rows_at_typical(10.0)
    lone_values = {"ron_unit_ohm": rows[0]["ron_a3_ohm"], "ron_balance_ohm": lone}
    if passes:
        checks = second_check(rows, values, lone_values)
        assert checks[2][2] == pytest.approx(7 * lone * CURRENT_UA * 1.2 * 1e-3)
    else:
        with pytest.raises(AnalysisError):
            second_check(rows, values, lone_values)


def test_second_check_needs_the_typical_row():
    rows, values = rows_at_typical()
    rows[0]["corner"] = "fast"
    with pytest.raises(AnalysisError, match="no switch row at tt and 27 C"):
        second_check(rows, values, {"ron_unit_ohm": 1.0, "ron_balance_ohm": 1.0})


def test_verdict_lists_or_fails():
    rows = [{"status": "miss"}]
    assert records.verdict(switches.KEY, rows, set())[0] == 1
    assert records.verdict(switches.KEY, rows, {switches.KEY})[0] == 0


def test_command_fails_on_a_missing_deck(tmp_path, capsys):
    assert switches.main(["--deck", str(tmp_path / "none.spice"), "--unit", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_command_fails_on_garbled_output(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "bench.spice"
    deck.write_text("* bench\n.control\nop\n.endc\n")

    def garbled(deck_text, folder, names, optional=()):
        raise AnalysisError(f"{folder}: gain_b = many is not a number")

    monkeypatch.setattr(switches, "run_bench", garbled)
    assert switches.main(["--deck", str(deck), "--unit", str(deck), "--run", str(tmp_path / "run"),
                          "--out", str(tmp_path / "out")]) == 1
    assert "is not a number" in capsys.readouterr().err
