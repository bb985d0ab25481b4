import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BANDGAP = os.path.join(ROOT, "blocks", "bandgap")
SEGMENTS = {0: 1, 1: 2, 2: 4, 3: 8}
SWITCHES = {0: 8, 1: 4, 2: 2, 3: 1}


def netlist(tmp_path, cell, settings="set undo_type memory; set top_is_subckt 1"):
    assert shutil.which("xschem"), "missing tool: xschem"
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    done = subprocess.run(["xschem", "--rcfile", os.path.join(ROOT, "benches", "xschemrc"), "-n", "-s", "-q", "-x",
                           "--tcl", settings, "-o", str(tmp_path), "-N", f"{cell}.spice",
                           os.path.join(BANDGAP, f"{cell}.sch")],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    path = tmp_path / f"{cell}.spice"
    assert path.exists(), done.stderr
    text = path.read_text()
    assert "IS MISSING" not in text
    return text


def subckts(text):
    found, name = {}, None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            name = line.split()[1]
            found[name] = [line]
        elif line.startswith(".ends"):
            name = None
        elif name and line and not line.startswith("*"):
            found[name].append(line)
    return found


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    return subckts(netlist(tmp_path_factory.mktemp("block"), "bandgap"))


def test_block_ports_and_instances(block):
    top = block["bandgap"]
    assert top[0].split()[2:] == ["VDD", "VSS", "VREF", "IPTAT", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]"] + [
        f"BAL[{bit}]" for bit in reversed(range(7))] + ["OFFA", "OFFB"]
    lines = {line.split()[0]: line.split()[1:] for line in top[1:]}
    assert lines["xa"] == ["VDD", "VSS", "VREF", "IPTAT", "V2BG_A", "R3T_A", "OFFA", "core_a_tap"]
    assert lines["xb"] == ["VDD", "VSS", "VREF", "V2BG_B", "R3T_B", "OFFB", "core_b_tap"]
    for name, top_node, bottom in (("xta", "R3T_A", "VSS"), ("xtb", "R3T_B", "BALT")):
        assert lines[name] == [top_node, bottom, "VSS", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]", "trim"]
    assert lines["xbal"] == ["BALT", "VSS"] + [f"BAL[{bit}]" for bit in reversed(range(7))] + ["balance"]
    assert lines["XR24"][:2] == ["VREF", "V2BG_B"]
    assert lines["XRM"][:2] == ["V2BG_B", "V2BG_A"]
    assert lines["XR5"][:2] == ["V2BG_A", "VSS"]
    assert sorted(lines) == ["XR24", "XR5", "XRM", "xa", "xb", "xbal", "xta", "xtb"]


def test_no_ideal_element_in_the_block(block):
    for cell, lines in block.items():
        for line in lines[1:]:
            assert line[0] in "Xx", f"{cell}: {line}"


def test_trim_cell_shorts_binary_groups(block):
    lines = [line.split() for line in block["trim"][1:]]
    for bit in range(4):
        segments = [words for words in lines if re.fullmatch(rf"XRS{bit}_\d+", words[0])]
        switches = [words for words in lines if re.fullmatch(rf"XMSW{bit}(_\d+)?", words[0])]
        assert len(segments) == SEGMENTS[bit] and len(switches) == SWITCHES[bit]
        assert len({tuple(words[1:]) for words in switches}) == 1
        drain, gate, source = switches[0][1:4]
        assert gate == f"B{bit}"
        assert {segments[0][2], segments[-1][1]} == {source, drain}
        lengths = {words[words.index("rppd") + 2] for words in segments}
        assert len(lengths) == 1


def test_balance_cell_shorts_binary_groups(block):
    lines = [line.split() for line in block["balance"][1:]]
    units = [words for words in lines if words[0].startswith("XRB")]
    assert len(units) == 128
    assert {(words[words.index("rppd") + 1], words[words.index("rppd") + 2]) for words in units} == {
        ("w=2e-06", "l=6.2e-06")}
    node = "VSS"
    for bit in range(7):
        group = [words for words in units if re.fullmatch(rf"XRB{bit}_\d+", words[0])]
        assert len(group) == 2 ** bit
        switch = [words for words in lines if words[0] == f"XMSB{bit}"]
        assert len(switch) == 1
        drain, gate, source, body = switch[0][1:5]
        assert (gate, source, body, drain) == (f"B{bit}", node, "VSS", f"n{bit + 1}")
        assert group[0][2] == node and group[-1][1] == drain
        node = drain
    fixed = [words for words in units if words[0].startswith("XRBF")]
    assert [words[1:3] for words in fixed] == [["TOP", node]]


def test_test_inputs_hold_x(block):
    for cell in ("core_a_tap", "core_b_tap"):
        switch = [line.split() for line in block[cell] if line.startswith("XMNOFF ")]
        assert len(switch) == 1 and switch[0][1:5] == ["x", "OFF", "VSS", "VSS"]
        pull = [line.split() for line in block[cell] if line.startswith("XMNOFFP ")]
        assert len(pull) == 1 and pull[0][1:5] == ["OFF", "VDD", "VSS", "VSS"]


def test_only_core_a_carries_iptat(block):
    assert any(line.startswith("XMPI ") for line in block["core_a_tap"])
    assert not any(line.startswith("XMPI ") for line in block["core_b_tap"])


def test_control_netlist_drops_both_start_ups(tmp_path, block):
    plain = [line for lines in block.values() for line in lines if line.startswith("XMPSU")]
    assert len(plain) == 4
    dropped = subckts(netlist(tmp_path, "bandgap", "set undo_type memory; set top_is_subckt 1; "
                                                   "set startup_removed true"))
    assert not any(line.startswith(("XMPSU", "XMNSD", "XMNST")) for lines in dropped.values() for line in lines)
    for cell in ("bandgap", "trim", "balance"):
        assert dropped[cell] == block[cell]
    for cell in ("core_a_tap", "core_b_tap"):
        assert set(dropped[cell]) < set(block[cell])
