from .npn import NpnUnit
from .npn_array import NpnArray


def catalogue():
    return [
        NpnUnit(1),
        NpnUnit(2),
        NpnArray("npn_array_nx1", nx=1),
        NpnArray("npn_array_nx1_gap1", nx=1, gap=1.0),
        NpnArray("npn_array_nx2", nx=2),
    ]
