from .npn import NpnUnit
from .npn_array import NpnArray
from .guard import Guarded
from .mos import DiffPair, Mirror, MosDevice
from .rppd import RppdArray, RppdUnit

# rppd patterns, top row first: A, B, C name the resistors in order, lower case marks the two units of a half
CORE_PATTERN = "BABBBBBBBaaABBB"
DIVIDER_PATTERN = ("CCCACCCCCACCCCCCACCC",
                   "CCACCCACCbbCCACCCACC",
                   "CCCACCCCCCACCCCCACCC")
ODD_PATTERN = "ABABA"
# balance trim, B2 to B6 point-symmetric about the centre and B0, B1, BF in the middle four slots
BAL_PATTERN = ("DGGGGGGGGGEEEFFF",
               "DGGGGGGGEEEFFFFF",
               "DGGGGGGGGGEFFFFF",
               "GGGGGGGHBDECCFFF",
               "FFFCCEDBAGGGGGGG",
               "FFFFFEGGGGGGGGGD",
               "FFFFFEEEGGGGGGGD",
               "FFFEEEGGGGGGGGGD")
BAL_GROUPS = [("B0", 2, "N0", "N1"), ("B1", 4, "N1", "N2"), ("B2", 8, "N2", "N3"), ("B3", 16, "N3", "N4"),
              ("B4", 32, "N4", "N5"), ("B5", 64, "N5", "N6"), ("B6", 128, "N6", "N7"), ("BF", 2, "N7", "TOP")]

# mirror patterns, top row first: A an input unit, B an output unit
MIRROR_ONE_ROW = "BAB"
MIRROR_CROSSED = ("AB", "BA")


def catalogue():
    cells = [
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
        RppdArray("rppd_bal", BAL_GROUPS, BAL_PATTERN, w=2.0, l=6.2),
        MosDevice("nmos", 2, 20),
        MosDevice("nmos", 1, 0.45, fingers=4),
        MosDevice("pmos", 2, 20),
        MosDevice("pmos", 1, 0.4, fingers=4),
        Mirror("mirror_n_w2_l20_1to2", "nmos", 2, 20, (1, 2), MIRROR_ONE_ROW),
        Mirror("mirror_p_w2_l20_2to2", "pmos", 2, 20, (2, 2), MIRROR_CROSSED),
        Mirror("mirror_n_w5_l20_2to2", "nmos", 5, 20, (2, 2), MIRROR_CROSSED),
        Mirror("mirror_p_w2p5_l20_ng2_2to2_well", "pmos", 2.5, 20, (2, 2), MIRROR_CROSSED, fingers=2, well="WELL"),
        DiffPair("diffpair_n_w2_l1", "nmos", 2, 1),
        DiffPair("diffpair_p_w2_l2_ng2", "pmos", 2, 2, fingers=2),
    ]
    named = {cell.name: cell for cell in cells}
    guarded = [
        Guarded(named["npn_array_nx1"], "substrate", "VSS"),
        Guarded(named["rppd_odd"], "substrate", "VSS"),
        Guarded(named["mirror_n_w2_l20_1to2"], "substrate", "VSS"),
        Guarded(named["hv_pmos_w1_l0p4_ng4"], "substrate", "VSS"),
        Guarded(named["npn_unit_nx1"], "nwell", "VDD"),
        Guarded(named["rppd_core"], "nwell", "VDD"),
        Guarded(named["mirror_n_w5_l20_2to2"], "nwell", "VDD"),
        Guarded(named["hv_pmos_w2_l20_ng1"], "nwell", "VDD"),
    ]
    return cells + guarded
