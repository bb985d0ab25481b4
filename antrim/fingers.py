import argparse
import os
import re
import sys

import klayout.db as db

from .build import ConfigError, listed_cells
from .built import read_top
from .tech import LAYERS

MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
PARAM = re.compile(r"^([A-Za-z]\w*)=(\S+)$")


class FingerError(Exception):
    pass


def netlist_fingers(path, cell):
    """ng of every MOS instance under the cell's subcircuit, through subcircuits of the same file."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError:
        raise FingerError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise FingerError(f"{path}: not a text netlist") from None

    # subcircuits and their instance lines
    subckts = {}
    current = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        if words[0].lower() == ".subckt":
            if current is not None:
                raise FingerError(f"{where}: a subcircuit inside {current}")
            if len(words) < 2:
                raise FingerError(f"{where}: a subcircuit without a name")
            current = words[1]
            subckts[current] = []
            continue
        if words[0].lower() == ".ends":
            current = None
            continue
        if current is None:
            continue
        if not words[0][0] in "Xx":
            raise FingerError(f"{where}: {words[0]} is not a subcircuit instance")
        subckts[current].append((where, words))
    if current is not None:
        raise FingerError(f"{path}: subcircuit {current} has no .ends")
    if cell not in subckts:
        raise FingerError(f"{path}: no subcircuit {cell}")

    def expand(name, path_taken):
        fingers = []
        for where, words in subckts[name]:
            models = [index for index, word in enumerate(words) if word in MODELS]
            if models:
                fingers.append(_ng(where, words, models))
                continue
            child = next((word for word in words[1:] if "=" not in word and word in subckts), None)
            if child is not None:
                if child in path_taken:
                    raise FingerError(f"{where}: {child} contains itself")
                fingers += expand(child, path_taken | {child})
        return fingers

    return expand(cell, {cell})


def _ng(where, words, models):
    if models != [5]:
        raise FingerError(f"{where}: a MOS instance needs four nets before its model")
    params = {}
    for word in words[6:]:
        match = PARAM.match(word)
        if not match:
            raise FingerError(f"{where}: {word!r} is not name=value")
        params[match.group(1).lower()] = match.group(2)
    text = params.get("ng", "1")
    try:
        value = float(text)
    except ValueError:
        raise FingerError(f"{where}: ng={text} is not a number") from None
    if value < 1 or value != int(value):
        raise FingerError(f"{where}: ng={text} is not a whole number of at least 1")
    return int(value)


def layout_fingers(path, cell):
    """Gates on every Activ island that carries a gate, in layout order."""
    layout, top = read_top(path, cell, FingerError)
    regions = {}
    for name in ("Activ", "GatPoly"):
        spec = LAYERS[name]
        index = layout.find_layer(spec.number, spec.datatype)
        regions[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()
    gates = regions["Activ"] & regions["GatPoly"]
    counts = []
    for island in regions["Activ"].each():
        count = gates.interacting(db.Region(island)).count()
        if count:
            counts.append(count)
    return counts


def check(gds_path, netlist_path, cell):
    drawn = layout_fingers(gds_path, cell)
    listed = netlist_fingers(netlist_path, cell)
    if sorted(drawn) != sorted(listed):
        raise FingerError(f"{cell}: fingers of each transistor {sorted(drawn)} in the layout, "
                          f"ng {sorted(listed)} in the netlist")
    return len(listed), sum(listed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m antrim.fingers")
    parser.add_argument("config", help="signoff configuration whose cells are checked")
    parser.add_argument("--build", default="build", help="folder that holds gds/ and netlist/")
    args = parser.parse_args(argv)
    rows = []
    try:
        for name in listed_cells(args.config):
            units, fingers = check(os.path.join(args.build, "gds", f"{name}.gds"),
                                   os.path.join(args.build, "netlist", f"{name}.spice"), name)
            if units:
                rows.append((name, units, fingers))
    except (FingerError, ConfigError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    if not rows:
        print(f"fingers: {args.config}: no cell holds a MOS transistor", file=sys.stderr)
        return 1
    print(f"{'cell':<32} {'transistors':>11} {'fingers':>8}")
    for name, units, fingers in rows:
        print(f"{name:<32} {units:>11} {fingers:>8}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
