import argparse
import math
import os
import sys

import klayout.db as db

from .build import ConfigError, listed_cells
from .built import read_top, read_units
from .tech import LAYERS

RING_LAYERS = {"substrate": ("Activ", "pSD", "Metal1"), "nwell": ("Activ", "NWell", "Metal1")}


class StructureError(Exception):
    pass


def _box(value, where):
    if (not isinstance(value, list) or len(value) != 4
            or not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
                       for number in value)
            or value[0] >= value[2] or value[1] >= value[3]):
        raise StructureError(f"{where}: {value!r} is not [x1, y1, x2, y2] with x1 < x2 and y1 < y2")
    return value


def read_description(path):
    description = read_units(path, StructureError)
    for key, kind in (("cell", str), ("layer", (str, list)), ("units", list), ("rings", list)):
        if not isinstance(description.get(key), kind):
            raise StructureError(f"{path}: no {key} of the right type")
    layers = description["layer"] if isinstance(description["layer"], list) else [description["layer"]]
    if not layers or not all(isinstance(layer, str) and layer in LAYERS for layer in layers):
        raise StructureError(f"{path}: layer {description['layer']!r} is not in the layer table")
    for index, unit in enumerate(description["units"]):
        if not isinstance(unit, dict) or not isinstance(unit.get("device"), str):
            raise StructureError(f"{path}: unit {index} has no device")
        _box(unit.get("box"), f"{path}: unit {index}")
    for index, ring in enumerate(description["rings"]):
        where = f"{path}: ring {index}"
        if not isinstance(ring, dict) or not isinstance(ring.get("name"), str):
            raise StructureError(f"{where}: no name")
        kind = ring.get("kind")
        if kind not in RING_LAYERS:
            raise StructureError(f"{where}: kind {kind!r} is not substrate or nwell")
        outer = _box(ring.get("outer"), where)
        width = ring.get("width")
        if (not isinstance(width, (int, float)) or isinstance(width, bool) or width <= 0
                or 2 * width >= min(outer[2] - outer[0], outer[3] - outer[1])):
            raise StructureError(f"{where}: width {width!r} does not fit the ring")
        layers = ring.get("layers")
        if not isinstance(layers, dict):
            raise StructureError(f"{where}: no layers")
        for name in RING_LAYERS[kind]:
            if name not in layers:
                raise StructureError(f"{where}: a {kind} ring needs {name}")
        for name, inset in layers.items():
            if name not in LAYERS:
                raise StructureError(f"{where}: layer {name!r} is not in the layer table")
            if not isinstance(inset, (int, float)) or isinstance(inset, bool) or not 0 <= inset < width / 2:
                raise StructureError(f"{where}: inset {inset!r} of {name} is not within the ring")
    return description


def check(gds_path, units_path):
    """Every fault found in one cell, as messages; an empty list when the cell is whole."""
    description = read_description(units_path)
    cell = description["cell"]
    layout, top = read_top(gds_path, cell, StructureError)
    scale = 1 / layout.dbu
    cache = {}

    def shapes(name):
        if name not in cache:
            spec = LAYERS[name]
            index = layout.find_layer(spec.number, spec.datatype)
            cache[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
        return cache[name]

    def box(x1, y1, x2, y2):
        return db.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale))

    def place(region):
        centre = region.bbox().center()
        return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"

    faults = []

    # rings
    for ring in description["rings"]:
        left, bottom, right, top_edge = ring["outer"]
        width = ring["width"]
        for name, inset in ring["layers"].items():
            band = (db.Region(box(left + inset, bottom + inset, right - inset, top_edge - inset))
                    - db.Region(box(left + width - inset, bottom + width - inset,
                                    right - width + inset, top_edge - width + inset)))
            drawn = shapes(name) & band
            if drawn.is_empty():
                faults.append(f"{cell}: ring {ring['name']} is missing (no {name} in its band)")
                continue
            gap = band - drawn
            if not gap.is_empty():
                faults.append(f"{cell}: ring {ring['name']} is open on {name} at {place(gap)}")
        band = (db.Region(box(left, bottom, right, top_edge))
                - db.Region(box(left + width, bottom + width, right - width, top_edge - width)))
        if (shapes("Cont") & band).is_empty():
            faults.append(f"{cell}: ring {ring['name']} has no contacts")

    # units and dummies
    names = description["layer"] if isinstance(description["layer"], list) else [description["layer"]]
    marker = None
    for name in names:
        marker = shapes(name) if marker is None else marker & shapes(name)
    for index, unit in enumerate(description["units"]):
        area = db.Region(box(*unit["box"]))
        if (marker & area).is_empty():
            what = "dummy" if unit["device"] == "dummy" else f"unit of {unit['device']}"
            faults.append(f"{cell}: {what} {index} at {place(area)} is missing")
    return faults, len(description["rings"]), sum(unit["device"] == "dummy" for unit in description["units"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m antrim.structure")
    parser.add_argument("config", help="signoff configuration whose cells are checked")
    parser.add_argument("--build", default="build", help="folder that holds gds/ and units/")
    args = parser.parse_args(argv)
    rows = []
    faults = []
    try:
        names = listed_cells(args.config)
        for name in names:
            found, rings, dummies = check(os.path.join(args.build, "gds", f"{name}.gds"),
                                          os.path.join(args.build, "units", f"{name}.json"))
            faults += found
            rows.append((name, rings, dummies, "fault" if found else "whole"))
    except (StructureError, ConfigError) as error:
        print(f"structure: {error}", file=sys.stderr)
        return 1
    print(f"{'cell':<40} {'rings':>5} {'dummies':>7}  state")
    for name, rings, dummies, state in rows:
        print(f"{name:<40} {rings:>5} {dummies:>7}  {state}")
    for fault in faults:
        print(f"structure: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
