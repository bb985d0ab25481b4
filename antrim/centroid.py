import argparse
import itertools
import math
import os
import sys

import klayout.db as db

from .build import ConfigError, listed_cells
from .built import read_top, read_units
from .cells import catalogue
from .errors import ParameterError
from .tech import LAYERS


class CentroidError(Exception):
    pass


def ring_moments(points):
    """Signed area and first moments of a closed ring, in dbu units."""
    area = moment_x = moment_y = 0
    points = list(points)
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        moment_x += (first.x + second.x) * cross
        moment_y += (first.y + second.y) * cross
    return area / 2, moment_x / 6, moment_y / 6


def polygon_moments(polygon):
    area, moment_x, moment_y = ring_moments(polygon.each_point_hull())
    sign = 1 if area >= 0 else -1
    area, moment_x, moment_y = sign * area, sign * moment_x, sign * moment_y
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = ring_moments(polygon.each_point_hole(hole))
        sign = 1 if hole_area >= 0 else -1
        area -= sign * hole_area
        moment_x -= sign * hole_x
        moment_y -= sign * hole_y
    return area, moment_x, moment_y


def read_description(path):
    description = read_units(path, CentroidError)
    for key, kind in (("cell", str), ("layer", (str, list)), ("matched", list), ("units", list)):
        if not isinstance(description.get(key), kind):
            raise CentroidError(f"{path}: no {key} of the right type")
    layers = description["layer"] if isinstance(description["layer"], list) else [description["layer"]]
    if not layers or not all(isinstance(layer, str) and layer in LAYERS for layer in layers):
        raise CentroidError(f"{path}: layer {description['layer']!r} is not in the layer table")
    matched = description["matched"]
    if len(matched) < 2 or len(set(matched)) != len(matched) or "dummy" in matched:
        raise CentroidError(f"{path}: matched must name two or more devices, each once, none of them dummy")
    for index, unit in enumerate(description["units"]):
        where = f"{path}: unit {index}"
        if not isinstance(unit, dict):
            raise CentroidError(f"{where}: not a table")
        device = unit.get("device")
        if device != "dummy" and device not in matched:
            raise CentroidError(f"{where}: device {device!r} is neither a matched device nor dummy")
        weight = unit.get("weight")
        if isinstance(weight, bool) or not isinstance(weight, (int, float)) or not math.isfinite(weight):
            raise CentroidError(f"{where}: weight {weight!r} is not a number")
        if weight < 0 or (device == "dummy") != (weight == 0):
            raise CentroidError(f"{where}: weight {weight} must be positive on a device and zero on a dummy")
        box = unit.get("box")
        if (not isinstance(box, list) or len(box) != 4
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in box)
                or box[0] >= box[2] or box[1] >= box[3]):
            raise CentroidError(f"{where}: box {box!r} is not [x1, y1, x2, y2] with x1 < x2 and y1 < y2")
    for device in matched:
        if not any(unit["device"] == device for unit in description["units"]):
            raise CentroidError(f"{path}: matched device {device} has no unit")
    return description


def measure(gds_path, units_path):
    """Unit-weighted centroid of each device and the offset of every matched pair."""
    description = read_description(units_path)
    cell = description["cell"]
    layout, top = read_top(gds_path, cell, CentroidError)
    # a list of layers marks a unit by their overlap, as Activ and GatPoly mark a channel
    names = description["layer"] if isinstance(description["layer"], list) else [description["layer"]]
    layer_name = " and ".join(names)
    region = None
    for name in names:
        spec = LAYERS[name]
        index = layout.find_layer(spec.number, spec.datatype)
        if index is None:
            raise CentroidError(f"{gds_path}: no {spec.name} shapes")
        shapes = db.Region(top.begin_shapes_rec(index))
        region = shapes if region is None else region & shapes
    region = region.merged()
    if region.is_empty():
        raise CentroidError(f"{gds_path}: no {layer_name} shapes")
    scale = 1 / layout.dbu
    boxes = [db.Box(round(unit["box"][0] * scale), round(unit["box"][1] * scale),
                    round(unit["box"][2] * scale), round(unit["box"][3] * scale))
             for unit in description["units"]]

    # polygons to units
    moments = [[0, 0, 0] for _ in boxes]
    for polygon in region.each():
        owners = [number for number, box in enumerate(boxes) if box.contains(polygon.bbox().p1)
                  and box.contains(polygon.bbox().p2)]
        where = f"{cell}: {layer_name} shape at {polygon.bbox().to_dtype(layout.dbu)}"
        if not owners:
            raise CentroidError(f"{where} lies in no unit box")
        if len(owners) > 1:
            raise CentroidError(f"{where} lies in units {owners[0]} and {owners[1]}")
        area, moment_x, moment_y = polygon_moments(polygon)
        for position, value in enumerate((area, moment_x, moment_y)):
            moments[owners[0]][position] += value
    for number, (area, _, _) in enumerate(moments):
        if area <= 0:
            raise CentroidError(f"{cell}: unit {number} ({description['units'][number]['device']}) has no "
                                f"{layer_name} shape in its box")

    # device centroids
    devices = {}
    for device in description["matched"]:
        total = sum_x = sum_y = 0.0
        for unit, (area, moment_x, moment_y) in zip(description["units"], moments):
            if unit["device"] == device:
                total += unit["weight"]
                sum_x += unit["weight"] * moment_x / area
                sum_y += unit["weight"] * moment_y / area
        devices[device] = (sum_x / total * layout.dbu, sum_y / total * layout.dbu)

    pairs = []
    for first, second in itertools.combinations(description["matched"], 2):
        dx = devices[second][0] - devices[first][0]
        dy = devices[second][1] - devices[first][1]
        pairs.append((first, second, dx, dy, math.hypot(dx, dy)))
    worst = max(pairs, key=lambda pair: pair[4])
    return {"cell": cell, "devices": devices, "pairs": pairs, "worst": worst}


def arrays(config_path):
    """Cells of a configuration whose primitive describes two or more matched devices."""
    names = listed_cells(config_path)
    primitives = {primitive.name: primitive for primitive in catalogue()}
    found = []
    for name in names:
        primitive = primitives.get(name)
        if primitive is None:
            raise CentroidError(f"{config_path}: cell {name!r} is not in the catalogue")
        if hasattr(primitive, "description") and len(primitive.description()["matched"]) >= 2:
            found.append(name)
    if not found:
        raise CentroidError(f"{config_path}: no array cell is listed")
    return found


def table(results):
    lines = [f"{'cell':<32} {'device':<8} {'x_um':>10} {'y_um':>10}"]
    for result in results:
        for device, (x, y) in result["devices"].items():
            lines.append(f"{result['cell']:<32} {device:<8} {x:10.4f} {y:10.4f}")
    lines.append("")
    lines.append(f"{'cell':<32} {'pair':<12} {'dx_um':>9} {'dy_um':>9} {'offset_um':>10}")
    for result in results:
        for first, second, dx, dy, offset in result["pairs"]:
            lines.append(f"{result['cell']:<32} {first + '-' + second:<12} {dx:9.4f} {dy:9.4f} {offset:10.4f}")
    lines.append("")
    lines.append(f"{'cell':<32} {'worst pair':<12} {'offset_um':>10}")
    for result in results:
        first, second, _, _, offset = result["worst"]
        lines.append(f"{result['cell']:<32} {first + '-' + second:<12} {offset:10.4f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m antrim.centroid")
    parser.add_argument("config", help="signoff configuration whose array cells are measured")
    parser.add_argument("--build", default="build", help="folder that holds gds/ and units/")
    args = parser.parse_args(argv)
    try:
        results = []
        for name in arrays(args.config):
            results.append(measure(os.path.join(args.build, "gds", f"{name}.gds"),
                                   os.path.join(args.build, "units", f"{name}.json")))
    except (CentroidError, ConfigError, ParameterError) as error:
        print(f"centroid: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
