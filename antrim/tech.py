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
        Layer("Via2", 29, 0),
        Layer("Metal3", 30, 0),
        Layer("Metal3.text", 30, 25),
        Layer("NWell", 31, 0),
        Layer("EmWind", 33, 0),
        Layer("HeatTrans", 51, 0),
        Layer("TEXT", 63, 0),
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
    Rule("Cnt.a", 0.16, "min. and max. Cont width"),
    Rule("Cnt.b", 0.18, "min. Cont space"),
    Rule("V1.a", 0.19, "min. and max. Via1 width"),
    Rule("V1.b", 0.22, "min. Via1 space"),
    Rule("V1.c1", 0.05, "min. Metal1 endcap enclosure of Via1"),
    Rule("Vn.a", 0.19, "min. and max. Via(n) width"),
    Rule("Vn.c1", 0.05, "min. Metal(n) endcap enclosure of Via(n)"),
    Rule("npnG2.c", 0.20, "pSD enclosure of Activ inside the npn substrate tie"),
    Rule("npn13G2.a", 0.90, "min. and max. npn13G2 emitter length"),
)

# npn13G2 emitters in a row, SG13G2 Layout Rules section 6.1.1
NPN13G2_NX = (1, 10)
NPN13G2_EMITTER_WIDTH = 0.07


def rule(name):
    return RULES[name].value
