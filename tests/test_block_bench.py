import pytest

from analysis import block_bench, records
from analysis.block_bench import control_row, startup_row
from analysis.ngspice import AnalysisError

TABLE = {("tt", 27): (250.0, 1500.0)}


def startup_values(**changes):
    values = {"vref_op": 2.5, "vref_end": 2.5, "settle_us": 100.0, "weaker_core_ua": 1.5,
              "weaker_collector_ua": 0.75}
    for core in ("a", "b"):
        for moment in ("op", "end"):
            values[f"bias_{moment}_{core}_na"] = 250.0
            values[f"source_{moment}_{core}_na"] = 1500.0
    values.update(changes)
    return values


@pytest.mark.parametrize("key", ["bias_end_a_na", "bias_end_b_na", "source_end_a_na", "source_end_b_na"])
@pytest.mark.parametrize("low, high", [(0.71, 1.29)])
def test_startup_end_either_side_of_the_band(key, low, high):
    nominal = 250.0 if key.startswith("bias") else 1500.0
    for scale in (low, high):
        assert startup_row("tt", 27, startup_values(**{key: scale * nominal}), TABLE)["status"] == "met"
    for scale in (0.69, 1.31):
        assert startup_row("tt", 27, startup_values(**{key: scale * nominal}), TABLE)["status"] == "miss"


@pytest.mark.parametrize("key", ["bias_op_a_na", "source_op_b_na"])
def test_startup_operating_point_off_the_band_is_void(key):
    nominal = 250.0 if key.startswith("bias") else 1500.0
    assert startup_row("tt", 27, startup_values(**{key: 0.69 * nominal}), TABLE)["status"] == "void"
    assert startup_row("tt", 27, startup_values(**{key: 0.71 * nominal}), TABLE)["status"] == "met"


@pytest.mark.parametrize("scale, status", [(1.0099, "met"), (0.9901, "met"), (1.0101, "void"), (0.9899, "void")])
def test_startup_final_value_either_side_of_one_percent(scale, status):
    assert startup_row("tt", 27, startup_values(vref_end=2.5 * scale), TABLE)["status"] == status


def test_startup_without_figures_is_void():
    values = startup_values()
    del values["settle_us"]
    row = startup_row("tt", 27, values, TABLE)
    assert row["status"] == "void" and "printed no figures" in row["reason"]


@pytest.mark.parametrize("first, second", [(0.8, 1.2), (1.2, 0.8)])
def test_startup_ratios_in_either_order(first, second):
    row = startup_row("tt", 27, startup_values(bias_end_a_na=first * 250, bias_end_b_na=second * 250), TABLE)
    assert row["least_ratio"] == pytest.approx(0.8) and row["greatest_ratio"] == pytest.approx(1.2)


def test_startup_needs_its_table_row():
    with pytest.raises(AnalysisError, match="no row for slow at 27 C"):
        startup_row("slow", 27, startup_values(), TABLE)


@pytest.mark.parametrize("a, b, share, core, status", [
    (2.49, 0.1, 2.49 / 250, "A", "met"), (0.1, 2.49, 2.49 / 250, "B", "met"),
    (2.51, 0.1, 2.51 / 250, "A", "miss"), (0.1, 2.51, 2.51 / 250, "B", "miss")])
def test_control_run_takes_the_larger_core(a, b, share, core, status):
    row = control_row("tt", 27, {"bias_end_a_na": a, "bias_end_b_na": b}, TABLE)
    assert (row["share_of_table"], row["core"], row["status"]) == (pytest.approx(share), core, status)


def test_verdict_lists_or_fails():
    rows = [{"status": "miss"}]
    key = block_bench.PENDING["control"]
    assert records.verdict(key, rows, set())[0] == 1
    assert records.verdict(key, rows, {"own:bandgap:block_control_run"})[0] == 0
    assert records.verdict(key, [{"status": "met"}], set()) == (0, "met")


def test_command_fails_on_a_missing_deck(tmp_path, capsys):
    assert block_bench.main(["startup", "--deck", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_command_fails_on_garbled_output(tmp_path, monkeypatch, capsys):
    deck = tmp_path / "bench.spice"
    deck.write_text("* bench\n.control\nop\n.endc\n")

    def garbled(deck_text, folder, names, optional=()):
        raise AnalysisError(f"{folder}: bias_end_a_na = many is not a number")

    monkeypatch.setattr(block_bench, "run_bench", garbled)
    assert block_bench.main(["control", "--deck", str(deck), "--run", str(tmp_path / "run"),
                             "--out", str(tmp_path / "out")]) == 1
    assert "is not a number" in capsys.readouterr().err
