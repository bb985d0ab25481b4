from dataclasses import dataclass

KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 0.005


@dataclass(frozen=True)
class Layer:
    name: str
    number: int
    datatype: int


# layer table, SG13G2 Layout Rules section 2
LAYERS = {
    layer.name: layer
    for layer in (
        Layer("Activ", 1, 0),
        Layer("Activ.mask", 1, 20),
        Layer("GatPoly", 5, 0),
        Layer("Cont", 6, 0),
        Layer("nSD", 7, 0),
        Layer("nSD.block", 7, 21),
        Layer("Metal1", 8, 0),
        Layer("Metal1.text", 8, 25),
        Layer("Metal2", 10, 0),
        Layer("Metal2.pin", 10, 2),
        Layer("Metal2.text", 10, 25),
        Layer("pSD", 14, 0),
        Layer("Via1", 19, 0),
        Layer("TRANS", 26, 0),
        Layer("SalBlock", 28, 0),
        Layer("Via2", 29, 0),
        Layer("Metal3", 30, 0),
        Layer("Metal3.text", 30, 25),
        Layer("Via3", 49, 0),
        Layer("Metal4", 50, 0),
        Layer("Metal4.text", 50, 25),
        Layer("Via4", 66, 0),
        Layer("Metal5", 67, 0),
        Layer("Metal5.text", 67, 25),
        Layer("NWell", 31, 0),
        Layer("PWell.block", 46, 21),
        Layer("ThickGateOx", 44, 0),
        Layer("EmWind", 33, 0),
        Layer("HeatTrans", 51, 0),
        Layer("TEXT", 63, 0),
        Layer("EXTBlock", 111, 0),
        Layer("PolyRes", 128, 0),
        Layer("TopMetal2", 134, 0),
    )
}


@dataclass(frozen=True)
class Rule:
    name: str
    value: float
    text: str


def _rules(*rules):
    return {rule.name: rule for rule in rules}


# rule values by rule name, SG13G2 Layout Rules Rev. 0.4, sections 5 and 6
RULES = _rules(
    Rule("Act.b", 0.21, "min. Activ space"),
    Rule("Gat.b", 0.18, "min. GatPoly space"),
    Rule("Gat.a3", 0.45, "min. GatPoly width for channel length of 3.3 V NFET"),
    Rule("Gat.a4", 0.40, "min. GatPoly width for channel length of 3.3 V PFET"),
    Rule("Gat.c", 0.18, "min. GatPoly extension over Activ (end cap)"),
    Rule("Cnt.c", 0.07, "min. Activ enclosure of Cont"),
    Rule("Cnt.f", 0.11, "min. Cont on Activ space to GatPoly"),
    Rule("M1.c1", 0.05, "min. Metal1 endcap enclosure of Cont"),
    Rule("Cnt.a", 0.16, "min. and max. Cont width"),
    Rule("Cnt.b", 0.18, "min. Cont space"),
    Rule("Cnt.d", 0.07, "min. GatPoly enclosure of Cont"),
    Rule("M1.b", 0.18, "min. Metal1 space"),
    Rule("M1.d", 0.09, "min. Metal1 area in um2"),
    Rule("Mn.a", 0.20, "min. Metal(n) width"),
    Rule("Mn.b", 0.21, "min. Metal(n) space"),
    Rule("Mn.d", 0.144, "min. Metal(n) area in um2"),
    Rule("V1.c", 0.01, "min. Metal1 enclosure of Via1"),
    Rule("Vn.c", 0.005, "min. Metal(n) enclosure of Via(n)"),
    Rule("pSD.b", 0.31, "min. pSD space"),
    Rule("pSD.n", 0.18, "min. pSD enclosure of p-type poly resistors"),
    Rule("EXTB.b", 0.31, "min. EXTBlock space"),
    Rule("EXTB.c", 0.31, "min. EXTBlock space to pSD"),
    Rule("Sal.b", 0.42, "min. SalBlock space"),
    Rule("Sal.c", 0.20, "min. SalBlock extension over GatPoly"),
    Rule("Sal.d", 0.20, "min. SalBlock space to unrelated GatPoly"),
    Rule("Rppd.a", 0.50, "min. rppd width"),
    Rule("Rppd.c", 0.20, "min. and max. SalBlock space to Cont"),
    Rule("Rppd.d", 0.18, "min. EXTBlock enclosure of GatPoly"),
    Rule("Rppd.e", 0.50, "min. SalBlock length"),
    Rule("V1.a", 0.19, "min. and max. Via1 width"),
    Rule("V1.b", 0.22, "min. Via1 space"),
    Rule("V1.c1", 0.05, "min. Metal1 endcap enclosure of Via1"),
    Rule("Vn.a", 0.19, "min. and max. Via(n) width"),
    Rule("Vn.b", 0.22, "min. Via(n) space"),
    Rule("Vn.c1", 0.05, "min. Metal(n) endcap enclosure of Via(n)"),
    Rule("npnG2.c", 0.20, "pSD enclosure of Activ inside the npn substrate tie"),
    Rule("npn13G2.a", 0.90, "min. and max. npn13G2 emitter length"),
)

# npn13G2 emitters in a row, SG13G2 Layout Rules section 6.1.1
NPN13G2_NX = (1, 10)
NPN13G2_EMITTER_WIDTH = 0.07


def rule(name):
    return RULES[name].value
