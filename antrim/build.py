import argparse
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
    """Write CELL.gds and CELL.spice, both or neither."""
    layout, netlist = primitive.build()
    gds_dir = os.path.join(out, "gds")
    netlist_dir = os.path.join(out, "netlist")
    os.makedirs(gds_dir, exist_ok=True)
    os.makedirs(netlist_dir, exist_ok=True)
    gds = os.path.join(gds_dir, f"{primitive.name}.gds")
    spice = os.path.join(netlist_dir, f"{primitive.name}.spice")
    staged = []
    try:
        handle, gds_temp = tempfile.mkstemp(dir=gds_dir, suffix=".part.gds")
        os.close(handle)
        staged.append(gds_temp)
        layout.write(gds_temp)
        handle, spice_temp = tempfile.mkstemp(dir=netlist_dir, suffix=".part.spice")
        staged.append(spice_temp)
        with os.fdopen(handle, "w") as stream:
            stream.write(f"* {primitive.name}, written by antrim from the cell's parameters\n")
            stream.write(netlist)
        os.replace(gds_temp, gds)
        try:
            os.replace(spice_temp, spice)
        except OSError:
            os.remove(gds)
            raise
    finally:
        for path in staged:
            if os.path.exists(path):
                os.remove(path)
    return gds, spice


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
        gds, spice = write_cell(primitives[name], args.out)
        print(f"{name}: {gds} {spice}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
