from .npn import NpnUnit
from .npn_array import NpnArray
from .rppd import RppdArray, RppdUnit

# rppd patterns, top row first: A, B, C name the resistors in order, lower case marks the two units of a half
CORE_PATTERN = "BABBBBBBBaaABBB"
DIVIDER_PATTERN = ("CCCACCCCCACCCCCCACCC",
                   "CCACCCACCbbCCACCCACC",
                   "CCCACCCCCCACCCCCACCC")
ODD_PATTERN = "ABABA"


def catalogue():
    return [
        NpnUnit(1),
        NpnUnit(2),
        NpnArray("npn_array_nx1", nx=1),
        NpnArray("npn_array_nx1_gap1", nx=1, gap=1.0),
        NpnArray("npn_array_nx2", nx=2),
        RppdUnit(0.5, 86),
        RppdUnit(1.0, 20),
        RppdArray("rppd_core", [("R1", 5, "P", "E"), ("R3", 22, "E", "G")], CORE_PATTERN, w=0.5, l=86),
        RppdArray("rppd_divider", [("RT", 20, "TOP", "TAPB"), ("RM", 1, "TAPB", "TAPA"), ("RB", 96, "TAPA", "BOT")],
                  DIVIDER_PATTERN, w=0.5, l=86),
        RppdArray("rppd_odd", [("RA", 6), ("RB", 4)], ODD_PATTERN, w=1.0, l=20),
    ]
