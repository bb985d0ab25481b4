import argparse
import json
import os
import sys
import tempfile
import tomllib

from .cells import catalogue
from .errors import ParameterError
from .tech import KIT


class ConfigError(Exception):
    pass


def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise ConfigError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: not valid TOML ({error})") from None


def listed_cells(config_path, root="."):
    """Cell names of a signoff configuration, after checking its kit."""
    config = read_toml(config_path)
    kits = []
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        kits.append(read_toml(os.path.join(root, name)).get("kit"))
    kits.append(config.get("kit"))
    kits = [kit for kit in kits if kit is not None]
    if not kits:
        raise ConfigError(f"{config_path}: no kit is named")
    for kit in kits:
        if kit != KIT:
            raise ConfigError(f"{config_path}: kit {kit!r} is not {KIT!r}, the only kit ANTRIM draws for")
    library = config.get("library")
    if not isinstance(library, dict) or not isinstance(library.get("cells"), list):
        raise ConfigError(f"{config_path}: no [library] cells list")
    cells = library["cells"]
    if not all(isinstance(cell, str) for cell in cells):
        raise ConfigError(f"{config_path}: a cell name is not a string")
    return cells


def write_cell(primitive, out):
    """Write CELL.gds, CELL.spice and, for an array, units/CELL.json: all or none."""
    layout, netlist = primitive.build()
    description = primitive.description() if hasattr(primitive, "description") else None
    targets = []
    staged = []
    try:
        for folder, suffix in (("gds", ".gds"), ("netlist", ".spice"), ("units", ".json")):
            if suffix == ".json" and description is None:
                continue
            directory = os.path.join(out, folder)
            os.makedirs(directory, exist_ok=True)
            handle, temp = tempfile.mkstemp(dir=directory, suffix=f".part{suffix}")
            staged.append(temp)
            if suffix == ".gds":
                os.close(handle)
                layout.write(temp)
            else:
                with os.fdopen(handle, "w") as stream:
                    if suffix == ".spice":
                        stream.write(f"* {primitive.name}, written by antrim from the cell's parameters\n")
                        stream.write(netlist)
                    else:
                        json.dump(description, stream, indent=1)
                        stream.write("\n")
            targets.append((temp, os.path.join(directory, f"{primitive.name}{suffix}")))
        done = []
        try:
            for temp, target in targets:
                os.replace(temp, target)
                done.append(target)
        except OSError:
            for target in done:
                os.remove(target)
            raise
    finally:
        for path in staged:
            if os.path.exists(path):
                os.remove(path)
    return tuple(target for _, target in targets)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m antrim.build")
    parser.add_argument("config", help="signoff configuration whose cells are built")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    try:
        names = listed_cells(args.config)
        primitives = {primitive.name: primitive for primitive in catalogue()}
    except (ConfigError, ParameterError) as error:
        print(f"antrim: {error}", file=sys.stderr)
        return 2
    unknown = [name for name in names if name not in primitives]
    if unknown:
        print(f"antrim: {args.config}: cell {unknown[0]!r} is not in the catalogue", file=sys.stderr)
        return 2
    unlisted = [name for name in primitives if name not in names]
    if unlisted:
        print(f"antrim: {args.config}: cell {unlisted[0]!r} of the catalogue is not listed", file=sys.stderr)
        return 2
    for name in names:
        written = write_cell(primitives[name], args.out)
        print(f"{name}: {' '.join(written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
