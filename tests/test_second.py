import cmath
import math
import shutil
import types

import pytest

from analysis import handover, ngspice
from analysis import second
from analysis.core_bench import loop_names
from analysis.ngspice import AnalysisError


@pytest.mark.parametrize("kind", ["gain", "leak", "margin", "exit"])
@pytest.mark.parametrize("side", [1, -1])
def test_just_inside_the_tolerance_either_way(kind, side):
    row = second.compare(kind, 100.0, 100.0 * (1 + side * (second.TOLERANCE[kind] - 0.01)))
    assert row["status"] == "met"


@pytest.mark.parametrize("kind", ["gain", "leak", "margin", "exit"])
@pytest.mark.parametrize("side", [1, -1])
def test_just_past_the_tolerance_either_way(kind, side):
    row = second.compare(kind, 100.0, 100.0 * (1 + side * (second.TOLERANCE[kind] + 0.01)))
    assert row["status"] == "miss"


@pytest.mark.parametrize("kind", ["gain", "leak", "margin", "exit"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught(kind, factor):
    assert second.compare(kind, 100.0, 100.0 * factor)["status"] == "miss"


def test_figure_of_no_sign_fails():
    with pytest.raises(AnalysisError, match="positive"):
        second.compare("leak", 28.8, 0.0)


def loop_text(gain_x_a=17000.0):
    return "".join(f"{name} = {gain_x_a if name == 'gain_x_a' else 1.0}\n" for name in loop_names())


def decks(tmp_path):
    first = tmp_path / "core_loop.spice"
    first.write_text("** sch_path: core_loop\n.control\nop\n.endc\n.end\n")
    deck = tmp_path / "core_gain_dc.spice"
    deck.write_text("** sch_path: core_gain_dc\n.control\nop\n.endc\n.end\n")
    return ["gain", "--deck", str(deck), "--first", str(first), "--run", str(tmp_path / "run"), "--out",
            str(tmp_path / "out")]


def fake_ngspice(monkeypatch, sweep):
    def run(deck, folder):
        text = loop_text() if "core_loop" in deck.splitlines()[0] else sweep
        return types.SimpleNamespace(stdout=text, returncode=0)

    monkeypatch.setattr(ngspice, "run_ngspice", run)
    monkeypatch.setattr(ngspice, "models", lambda: "models")


@pytest.mark.parametrize("gain, status", [(17000 * 1.19, 0), (17000 * 1.21, 1), (17000 * 0.81, 0),
                                          (17000 * 0.79, 1)])
def test_gain_run_either_side(tmp_path, monkeypatch, capsys, gain, status):
    fake_ngspice(monkeypatch, f"x_op = 1.87\ngain_dc = {gain}\ngate_gain_dc = 26000\n")
    assert second.main(decks(tmp_path)) == status
    assert ("met" if status == 0 else "miss") in (tmp_path / "out" / "second_gain.csv").read_text()
    assert "ratio" in capsys.readouterr().out


def test_missing_figure_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, "x_op = 1.87\ngate_gain_dc = 26000\n")
    assert second.main(decks(tmp_path)) == 1
    assert "no value printed for gain_dc" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_garbled_figure_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, "x_op = 1.87\ngain_dc = 1.7e+0x4\ngate_gain_dc = 26000\n")
    assert second.main(decks(tmp_path)) == 1
    assert "is not a number" in capsys.readouterr().err


def test_missing_deck_fails(tmp_path, monkeypatch, capsys):
    fake_ngspice(monkeypatch, "")
    arguments = decks(tmp_path)
    arguments[2] = str(tmp_path / "absent.spice")
    assert second.main(arguments) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_terminal_voltages_printed_after_the_op():
    deck = second.with_terminals("* bench\n.control\nop\nprint vref_op\n.endc\n")
    assert "\nop\nlet mpjy_vsg = v(vdd) - v(x1.j)\n" in deck


def test_deck_without_single_op_fails():
    with pytest.raises(AnalysisError, match="single op"):
        second.with_terminals("* bench\n.control\nop\nprint vref_op\nop\n.endc\n")


def test_lone_device_takes_the_terminal_voltages_of_the_core(tmp_path, monkeypatch):
    seen = []

    def run(deck, folder):
        seen.append(deck)
        if "core_startup" in deck.splitlines()[0]:
            return types.SimpleNamespace(stdout="leak_pd_pa = 28.8\nmpjy_vsg = 5.2e-4\nmpjy_drain = 0.151\n")
        return types.SimpleNamespace(stdout="leak_pa = 28.0\n")

    monkeypatch.setattr(ngspice, "run_ngspice", run)
    monkeypatch.setattr(ngspice, "models", lambda: "models")
    first = tmp_path / "core_startup.spice"
    first.write_text("** sch_path: core_startup\n.control\nop\n.endc\n.end\n")
    deck = tmp_path / "pmos_leak.spice"
    deck.write_text("** sch_path: pmos_leak\n.control\nop\n.endc\n.end\n")
    assert second.main(["leak", "--deck", str(deck), "--first", str(first), "--run", str(tmp_path / "run"),
                        "--out", str(tmp_path / "out")]) == 0
    assert ".param vsg=5.200000e-04 vdrain=1.510000e-01\n" in seen[1]


# probe of the closed block

BLOCK = """** sch_path: bandgap_loop
x1 vdd 0 vref ipt tr3 tr2 tr1 tr0 bandgap
.subckt bandgap VDD VSS VREF IPTAT TRIM3 TRIM2 TRIM1 TRIM0
XR24 VREF V2BG_B VSS rppd w=5e-07 l=0.0008 m=1 b=0
XR5 V2BG_B VSS VSS rppd w=5e-07 l=0.004 m=1 b=0
.ends
.end
"""


def test_probe_sits_between_vref_and_r24():
    lines = second.probe_deck(BLOCK).splitlines()
    start = lines.index("XR24 VPROBE V2BG_B VSS rppd w=5e-07 l=0.0008 m=1 b=0")
    assert lines[start + 1:start + 3] == list(second.PROBE)
    assert lines.index(".ends") > start + 2


@pytest.mark.parametrize("edit, message", [
    (lambda deck: deck.replace("XR24 VREF", "XR24 V2BG_A"), "0 XR24 lines"),
    (lambda deck: deck.replace("XR5 V2BG_B", "XR5 VPROBE"), "already has a node VPROBE"),
    (lambda deck: deck.replace(".subckt bandgap", ".subckt other"), "0 definitions of bandgap"),
])
def test_probe_needs_one_r24_from_vref(edit, message):
    with pytest.raises(AnalysisError, match=message):
        second.probe_deck(edit(BLOCK))


# a loop of known return ratio: a gain of -100 behind 1 kohm, 2 kohm with 1 nF at its input and 10 nF at its output
TOY = """** sch_path: toy loop
x1 vref 0 bandgap
.subckt bandgap VREF VSS
XR24 VREF b wire
Rin b VSS 2k
Cin b VSS 1n
E1 o VSS b VSS -100
Rout o VREF 1k
Ca VREF VSS 10n
.ends
.subckt wire p n
R1 p n 1m
.ends
.end
"""


def toy_margin():
    """Unity crossing and phase margin of the toy's return ratio, by bisection on the closed form."""
    def ratio(frequency):
        omega = 2 * math.pi * frequency
        load = 1 / (1 / 2e3 + 1j * omega * 1e-9 + 1j * omega * 10e-9)
        return 100 * load / (1e3 + load)

    low, high = 1e3, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(ratio(middle)) > 1 else (low, middle)
    return low, 180 + math.degrees(cmath.phase(ratio(low)))


def test_probe_gives_the_return_ratio_of_a_known_loop(tmp_path):
    assert shutil.which("ngspice"), "missing tool: ngspice"
    deck = ngspice.with_control(second.probe_deck(TOY), second.probe_control())
    _, tables = ngspice.run_tables(deck, str(tmp_path), {second.PROBE_FILE: second.PROBE_NAMES})
    table = tables[second.PROBE_FILE]
    found = handover.margin(table["frequency"], [complex(real, imag) for real, imag in zip(table["t_re"],
                                                                                          table["t_im"])])
    unity, expected = toy_margin()
    assert found[0] == pytest.approx(unity, rel=0.01)
    assert found[1] == pytest.approx(expected, abs=0.2)


EXIT_TABLE = ("# written by python -m analysis.exit_transient, do not edit\n"
              "corner,temp,input,trim_code,bal_code,final_v,start_v,peak_error_pct,settle_us,late_error_pct,"
              "vce_peak_v,status,reason\n"
              "fast,100,OFFB,5,64,2.4977,2.4919,4.70,119.7,0.405,0.752,met,-\n"
              "fast,100,OFFA,5,64,2.4977,2.4977,4.78,132.5,0.555,0.752,met,-\n")


def exit_measures(settle_at=142.5e-6, late_error=5.55e-3, vce=0.752):
    lines = [f"final_v = 2.4977", f"settle_at = {settle_at}", f"late_error = {late_error}"]
    lines += [f"vce_{name}_max = {vce if name == 'bn3' else 0.5}" for name in second.EXIT_VCE]
    return "\n".join(lines) + "\n"


def exit_arguments(tmp_path, table=EXIT_TABLE):
    first = tmp_path / "block_exit.csv"
    first.write_text(table)
    deck = tmp_path / "bandgap_exit_check.spice"
    deck.write_text("** sch_path: bandgap_exit_check\n.control\nop\n.endc\n.end\n")
    return ["exit", "--deck", str(deck), "--first", str(first), "--run", str(tmp_path / "run"), "--out",
            str(tmp_path / "out")]


def fake_exit(monkeypatch, text):
    monkeypatch.setattr(ngspice, "run_ngspice", lambda deck, folder: types.SimpleNamespace(stdout=text,
                                                                                            returncode=0))
    monkeypatch.setattr(ngspice, "models", lambda: "models")


def test_exit_takes_the_offa_row_and_the_drop():
    first = second.exit_first(EXIT_TABLE, "fast", 100)
    assert first == {"settle_us": 132.5, "late_error_pct": 0.555, "vce_peak_v": 0.752}


@pytest.mark.parametrize("changes, status", [
    ({}, 0), ({"settle_at": (10 + 132.5 * 1.09) * 1e-6}, 0), ({"settle_at": (10 + 132.5 * 1.11) * 1e-6}, 1),
    ({"settle_at": (10 + 132.5 * 2) * 1e-6}, 1), ({"settle_at": 132.5e-6}, 0), ({"settle_at": 132.5e-6 * 2}, 1),
    ({"late_error": 5.55e-3 * 0.89}, 1), ({"late_error": 5.55e-4}, 1), ({"vce": 0.752 * 1.11}, 1)])
def test_exit_measures_either_side(tmp_path, monkeypatch, capsys, changes, status):
    # a settling time read from the start of the run rather than from the drop stays inside, 10 us of 132 us
    fake_exit(monkeypatch, exit_measures(**changes))
    assert second.main(exit_arguments(tmp_path)) == status


@pytest.mark.parametrize("table, message", [
    (EXIT_TABLE.replace("fast,100,OFFA", "fast,27,OFFA"), "no row for OFFA at fast and 100 C"),
    (EXIT_TABLE.replace("132.5", "soon"), "is not a row of figures"), ("", "empty")])
def test_exit_table_missing_or_garbled_fails(tmp_path, monkeypatch, capsys, table, message):
    fake_exit(monkeypatch, exit_measures())
    assert second.main(exit_arguments(tmp_path, table)) == 1
    assert message in capsys.readouterr().err


def test_exit_missing_measure_fails(tmp_path, monkeypatch, capsys):
    fake_exit(monkeypatch, exit_measures().replace("late_error = 0.00555\n", ""))
    assert second.main(exit_arguments(tmp_path)) == 1
    assert "no value printed for late_error" in capsys.readouterr().err
