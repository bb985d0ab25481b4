import pytest

from antrim.errors import ParameterError
from antrim.netlist import Subckt


def test_writes_ports_instances_and_ends():
    sub = Subckt("pair", ["C", "B", "E", "VSS"])
    sub.add("XQ", ["C", "B", "E", "VSS"], "npn13G2", {"Nx": 1})
    sub.add("XQ", ["C", "B", "E", "VSS"], "npn13G2", {"Nx": 2})
    sub.add("XQD", ["VSS"] * 4, "npn13G2", {"Nx": 1})
    assert sub.text().splitlines() == [
        ".subckt pair C B E VSS",
        "XQ1 C B E VSS npn13G2 Nx=1",
        "XQ2 C B E VSS npn13G2 Nx=2",
        "XQD1 VSS VSS VSS VSS npn13G2 Nx=1",
        ".ends pair",
    ]


def test_float_values_are_short():
    sub = Subckt("r", ["A", "B"])
    sub.add("XR", ["A", "B"], "rppd", {"w": 0.5e-6, "l": 20e-6})
    assert "XR1 A B rppd w=5e-07 l=2e-05" in sub.text()


@pytest.mark.parametrize("key", ["m", "M"])
def test_multiplier_is_refused(key):
    sub = Subckt("pair", ["C", "B", "E", "VSS"])
    with pytest.raises(ParameterError, match="parameter m: repeat the instance"):
        sub.add("XQ", ["C", "B", "E", "VSS"], "npn13G2", {key: 5})


@pytest.mark.parametrize("ports", [["C", "B", "C"], ["C", "b", "B"], ["C", "1B"], ["C", "B-E"]])
def test_bad_ports(ports):
    with pytest.raises(ParameterError, match="parameter ports"):
        Subckt("cell", ports)


def test_bad_net_and_name():
    with pytest.raises(ParameterError, match="parameter name"):
        Subckt("2cell", ["A"])
    sub = Subckt("cell", ["A"])
    with pytest.raises(ParameterError, match="parameter nets"):
        sub.add("XQ", ["A", "no net"], "npn13G2")
