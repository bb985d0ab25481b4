import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

from .build import ConfigError, listed_cells
from .built import read_top
from .tech import DBU, LAYERS

# rule LU.b, SG13G2 Layout Rules section 7.2
TIE_DISTANCE = 20.0

# a 512-gon of inscribed radius r reaches r / cos(pi / 512), 0.4 nm past r at 20 um
DISK_SIDES = 512


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layers: tuple
    width: float
    run: float
    space: float


# space beside a wide line, SG13G2 Layout Rules
SPACE_RULES = (
    SpaceRule("M1.e", ("Metal1",), 0.30, 1.0, 0.22),
    SpaceRule("M1.f", ("Metal1",), 10.0, 10.0, 0.60),
    SpaceRule("Mn.e", ("Metal2", "Metal3", "Metal4", "Metal5"), 0.39, 1.0, 0.24),
    SpaceRule("Mn.f", ("Metal2", "Metal3", "Metal4", "Metal5"), 10.0, 10.0, 0.60),
    SpaceRule("TM2.bR", ("TopMetal2",), 5.0, 50.0, 5.0),
)
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2")
LIMITS = {"LU.b": TIE_DISTANCE, **{rule.name: rule.space for rule in SPACE_RULES}}

# facing pairs further apart than the rule's space plus this are not measured
SEARCH = 1.0


class KitRuleError(Exception):
    pass


@dataclass(frozen=True)
class Finding:
    rule: str
    cell: str
    layer: str
    margin: float
    place: tuple
    text: str


def dbu(value):
    return round(value / DBU)


def microns(point):
    return f"({point[0] * DBU:.3f}, {point[1] * DBU:.3f})"


def read_layout(path, cell):
    layout, top = read_top(path, cell, KitRuleError)
    if abs(layout.dbu - DBU) > 1e-9:
        raise KitRuleError(f"{path}: database unit is {layout.dbu} um, not {DBU} um")
    return layout, top


def region(layout, top, name):
    layer = LAYERS[name]
    index = layout.find_layer(layer.number, layer.datatype)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disk(radius):
    # flat sides face the axes, so a Manhattan distance is grown exactly
    outer = radius / math.cos(math.pi / DISK_SIDES)
    angles = ((side + 0.5) * 2 * math.pi / DISK_SIDES for side in range(DISK_SIDES))
    return db.Polygon([db.Point(round(outer * math.cos(angle)), round(outer * math.sin(angle)))
                       for angle in angles])


def grown(ties, radius):
    # Region.minkowski_sum takes seconds on a tie ring with holes. Sweeping each edge by the disk gives
    # the same grow in milliseconds.
    shape = disk(radius)
    swept = db.Region()
    for edge in ties.edges().each():
        swept.insert(shape.minkowski_sum(edge, False))
    return swept + ties


def largest_distance(nplus, ties, cell):
    """Largest distance from the N+ area to the nearest tie, to 1 dbu, and the place where it occurs."""
    box = nplus.bbox() + ties.bbox()
    high = math.ceil(math.hypot(box.width(), box.height())) + 2
    if not (nplus - grown(ties, high)).is_empty():
        raise KitRuleError(f"{cell}: N+ area is not covered by the ties grown by {high * DBU:.3f} um")

    # bisection from zero, which never covers N+ because N+ and ties are disjoint
    low, place = 0, nplus.bbox().center()
    while high - low > 1:
        middle = (low + high) // 2
        left = nplus - grown(ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, place = middle, left.bbox().center()
    return high, (place.x, place.y)


def latchup(layout, top, cell):
    """Rule LU.b: every N+ area outside a well lies within 20 um of a contacted substrate tie."""
    activ, cont, psd, nsd_block, nwell, pwell_block = (
        region(layout, top, name) for name in ("Activ", "Cont", "pSD", "nSD.block", "NWell", "PWell.block"))
    nplus = activ - psd - nsd_block - nwell - pwell_block
    if nplus.is_empty():
        return None
    ties = ((activ & psd) - nwell - pwell_block).interacting(cont)
    if ties.is_empty():
        centre = nplus.bbox().center()
        place = (centre.x, centre.y)
        return Finding("LU.b", cell, "-", -math.inf, place,
                       f"N+ area at {microns(place)} but no substrate tie in the cell")
    distance, place = largest_distance(nplus, ties, cell)
    limit = dbu(TIE_DISTANCE)
    return Finding("LU.b", cell, "-", round((limit - distance) * DBU, 3), place,
                   f"N+ at {microns(place)} lies {distance * DBU:.3f} um from the nearest substrate tie, "
                   f"over {TIE_DISTANCE:.3f} um")


def check_manhattan(metal, cell, layer):
    for polygon in metal.each():
        for edge in polygon.each_edge():
            if edge.dx() and edge.dy():
                raise KitRuleError(f"{cell}: {layer} edge from {microns((edge.x1, edge.y1))} to "
                                   f"{microns((edge.x2, edge.y2))} is neither horizontal nor vertical, "
                                   f"and the wide-line space rules are decided on Manhattan metal only")


def facing_run(pair, wide_edges):
    """Longest stretch over which a wide part of either edge faces the other edge, in dbu."""
    horizontal = pair.first.dy() == 0

    def span(edge):
        ends = (edge.x1, edge.x2) if horizontal else (edge.y1, edge.y2)
        return min(ends), max(ends)

    low = max(span(pair.first)[0], span(pair.second)[0])
    high = min(span(pair.first)[1], span(pair.second)[1])
    longest = 0
    for edge in (pair.first, pair.second):
        parts = sorted((max(low, start), min(high, end))
                       for start, end in map(span, (db.Edges([edge]) & wide_edges).each())
                       if start < high and end > low)
        start = end = None
        for part_start, part_end in parts:
            if end is None or part_start > end:
                start, end = part_start, part_end
            else:
                end = max(end, part_end)
            longest = max(longest, end - start)
    return longest


def wide_space(metal, rule, cell, layer):
    width, run, space = dbu(rule.width), dbu(rule.run), dbu(rule.space)

    # a line of exactly the bound shrinks to nothing and leaves the opening
    wide = metal.sized(-(width // 2)).sized(width // 2)
    if wide.is_empty():
        return None
    wide_edges = wide.edges()

    worst = None
    for pair in metal.space_check(space + dbu(SEARCH), False, db.Region.Projection).each():
        if facing_run(pair, wide_edges) <= run:
            continue
        if pair.first.dy() == 0:
            gap = abs(pair.first.y1 - pair.second.y1)
        else:
            gap = abs(pair.first.x1 - pair.second.x1)
        if worst is None or gap < worst[0]:
            worst = (gap, pair)
    if worst is None:
        return None
    gap, pair = worst
    centre = pair.bbox().center()
    place = (centre.x, centre.y)
    return Finding(rule.name, cell, layer, round((gap - space) * DBU, 3), place,
                   f"space {gap * DBU:.3f} um at {microns(place)} beside a line wider than "
                   f"{rule.width:.3f} um, under {rule.space:.3f} um")


def spacing(layout, top, cell):
    findings = []
    for layer in METALS:
        metal = region(layout, top, layer)
        if metal.is_empty():
            continue
        check_manhattan(metal, cell, layer)
        for rule in SPACE_RULES:
            if layer in rule.layers:
                finding = wide_space(metal, rule, cell, layer)
                if finding is not None:
                    findings.append(finding)
    return findings


def check_cell(gds_path, cell):
    """Margin of every rule that applies to the cell, the worst place on each layer."""
    layout, top = read_layout(gds_path, cell)
    findings = []
    tie = latchup(layout, top, cell)
    if tie is not None:
        findings.append(tie)
    return findings + spacing(layout, top, cell)


def worst_by_rule(findings):
    worst = {}
    for finding in findings:
        if finding.rule not in worst or finding.margin < worst[finding.rule].margin:
            worst[finding.rule] = finding
    return worst


def violations(findings):
    return [f"rule {finding.rule}: {finding.cell}"
            + ("" if finding.layer == "-" else f", {finding.layer}") + f": {finding.text}"
            for finding in findings if finding.margin < 0]


def table(findings):
    worst = worst_by_rule(findings)
    lines = [f"{'rule':<8} {'limit_um':>9} {'margin_um':>10}  {'cell':<32} layer"]
    for rule, limit in LIMITS.items():
        finding = worst.get(rule)
        if finding is None:
            lines.append(f"{rule:<8} {limit:9.3f} {'not applicable':>10}")
        else:
            margin = "no tie" if finding.margin == -math.inf else f"{finding.margin:+.3f}"
            lines.append(f"{rule:<8} {limit:9.3f} {margin:>10}  {finding.cell:<32} {finding.layer:<10}".rstrip())
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m antrim.kitrules")
    parser.add_argument("config", help="signoff configuration whose cells are checked")
    parser.add_argument("--build", default="build", help="folder that holds gds/")
    args = parser.parse_args(argv)
    try:
        names = listed_cells(args.config)
        if not names:
            raise KitRuleError(f"{args.config}: no cell is listed")
        findings = []
        for name in names:
            findings += check_cell(os.path.join(args.build, "gds", f"{name}.gds"), name)
    except (KitRuleError, ConfigError) as error:
        print(f"kitrules: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        # a crash must never read as a pass
        print(f"kitrules: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(table(findings))
    failed = violations(findings)
    for message in failed:
        print(f"kitrules: {message}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
