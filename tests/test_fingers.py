import klayout.db as db
import pytest

from antrim import fingers
from antrim.build import write_cell
from antrim.fingers import FingerError, check
from antrim.mos import Mirror, MosDevice
from antrim.tech import LAYERS

from conftest import CONFIG, ROOT


def written(primitive, folder):
    paths = write_cell(primitive, str(folder))
    return paths[0], paths[1]


def rewrite(path, old, new):
    with open(path) as stream:
        text = stream.read()
    assert old in text
    with open(path, "w") as stream:
        stream.write(text.replace(old, new))


def test_four_fingers_match(tmp_path):
    gds, netlist = written(MosDevice("nmos", 1, 0.45, fingers=4), tmp_path)
    assert check(gds, netlist, "hv_nmos_w1_l0p45_ng4") == (1, 4)


@pytest.mark.parametrize("ng", ["1", "3", "5"])
def test_wrong_ng_fails(tmp_path, ng):
    gds, netlist = written(MosDevice("nmos", 1, 0.45, fingers=4), tmp_path)
    rewrite(netlist, "ng=4", f"ng={ng}")
    with pytest.raises(FingerError, match=rf"\[4\] in the layout, ng \[{ng}\] in the netlist"):
        check(gds, netlist, "hv_nmos_w1_l0p45_ng4")


def test_finger_removed_from_layout_fails(tmp_path):
    gds, netlist = written(MosDevice("pmos", 1, 0.4, fingers=4), tmp_path)
    layout = db.Layout()
    layout.read(gds)
    spec = LAYERS["GatPoly"]
    layer = layout.layer(spec.number, spec.datatype)
    shapes = list(layout.top_cell().each_shape(layer))
    fingers_drawn = [shape for shape in shapes if shape.bbox().height() > shape.bbox().width()]
    layout.top_cell().shapes(layer).erase(fingers_drawn[-1])
    layout.write(gds)
    with pytest.raises(FingerError, match=r"\[3\] in the layout, ng \[4\] in the netlist"):
        check(gds, netlist, "hv_pmos_w1_l0p4_ng4")


@pytest.mark.parametrize("order", [("ng=2", "ng=1"), ("ng=1", "ng=2")])
def test_mixed_fingers_in_either_order(tmp_path, order):
    mirror = Mirror("mix", "nmos", 2, 2, (1, 1), "AB")
    gds, netlist = written(mirror, tmp_path)
    with open(netlist) as stream:
        lines = stream.read().splitlines()
    devices = [index for index, line in enumerate(lines) if line.startswith(("XMIN", "XMOUT"))]
    for index, value in zip(devices, order):
        lines[index] = lines[index].replace("ng=1", value)
    with open(netlist, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    with pytest.raises(FingerError, match=r"\[1, 1, 1, 1\] in the layout, ng \[1, 1, 1, 2\] in the netlist"):
        check(gds, netlist, "mix")


def test_missing_ng_is_the_kit_default(tmp_path):
    gds, netlist = written(MosDevice("nmos", 2, 20), tmp_path)
    rewrite(netlist, " ng=1", "")
    assert check(gds, netlist, "hv_nmos_w2_l20_ng1") == (1, 1)


@pytest.mark.parametrize("old, new, message", [
    ("D G S B sg13_hv_nmos", "D G S sg13_hv_nmos", "four nets before its model"),
    ("ng=4", "ng=four", "ng=four is not a number"),
    ("ng=4", "ng=2.5", "not a whole number"),
    ("ng=4", "ng", "'ng' is not name=value"),
    ("XMM_1", "MM_1", "not a subcircuit instance"),
    (".ends hv_nmos_w1_l0p45_ng4", "", "has no .ends"),
    (".subckt hv_nmos_w1_l0p45_ng4", ".subckt other", "no subcircuit hv_nmos_w1_l0p45_ng4"),
])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    gds, netlist = written(MosDevice("nmos", 1, 0.45, fingers=4), tmp_path)
    rewrite(netlist, old, new)
    with pytest.raises(FingerError, match=message):
        check(gds, netlist, "hv_nmos_w1_l0p45_ng4")


def test_missing_files_fail(tmp_path):
    gds, netlist = written(MosDevice("nmos", 1, 0.45, fingers=4), tmp_path)
    with pytest.raises(FingerError, match="no such file"):
        check(gds, str(tmp_path / "none.spice"), "hv_nmos_w1_l0p45_ng4")
    with pytest.raises(FingerError, match="no such file"):
        check(str(tmp_path / "none.gds"), netlist, "hv_nmos_w1_l0p45_ng4")


def test_garbled_gds_fails(tmp_path):
    gds, netlist = written(MosDevice("nmos", 1, 0.45, fingers=4), tmp_path)
    with open(gds, "r+b") as stream:
        stream.truncate(300)
    with pytest.raises(FingerError, match="not a readable layout"):
        check(gds, netlist, "hv_nmos_w1_l0p45_ng4")


def test_wrong_top_cell_fails(tmp_path):
    gds, netlist = written(MosDevice("nmos", 1, 0.45, fingers=4), tmp_path)
    with pytest.raises(FingerError, match="not other"):
        check(gds, netlist, "other")


def test_command_checks_every_listed_cell(library, capsys, monkeypatch):
    build, _ = library
    monkeypatch.chdir(ROOT)
    assert fingers.main([CONFIG, "--build", str(build)]) == 0
    output = capsys.readouterr().out
    assert "\nhv_nmos_w1_l0p45_ng4 " in output
    assert "npn_unit" not in output

    rewrite(str(build / "netlist" / "diffpair_p_w2_l2_ng2.spice"), "ng=2", "ng=1")
    assert fingers.main([CONFIG, "--build", str(build)]) == 1
    assert "diffpair_p_w2_l2_ng2: fingers of each transistor" in capsys.readouterr().err


def test_wrapped_cell_counts_through_its_inner_subcircuit(tmp_path):
    from antrim.guard import Guarded
    wrapped = Guarded(MosDevice("pmos", 1, 0.4, fingers=4), "substrate", "VSS")
    gds, netlist = written(wrapped, tmp_path)
    assert check(gds, netlist, wrapped.name) == (1, 4)
    rewrite(netlist, "ng=4", "ng=2")
    with pytest.raises(FingerError, match=r"\[4\] in the layout, ng \[2\] in the netlist"):
        check(gds, netlist, wrapped.name)


def test_subcircuit_that_contains_itself_fails(tmp_path):
    from antrim.guard import Guarded
    wrapped = Guarded(MosDevice("pmos", 1, 0.4, fingers=4), "substrate", "VSS")
    gds, netlist = written(wrapped, tmp_path)
    rewrite(netlist, "XMM_1 D G S B sg13_hv_pmos", "XMM_1 D G S B hv_pmos_w1_l0p4_ng4_core")
    with pytest.raises(FingerError, match="contains itself"):
        check(gds, netlist, wrapped.name)
