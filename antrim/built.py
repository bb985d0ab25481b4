import json
import os

import klayout.db as db


def read_top(path, cell, error):
    """The layout of a built GDS and its one top cell, which must be named cell; error is the caller's exception."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as failure:
        raise error(f"{path}: not a readable layout ({str(failure).splitlines()[0]})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1 or tops[0].name != cell:
        names = ", ".join(top.name for top in tops) or "none"
        raise error(f"{path}: top cell is {names}, not {cell}")
    return layout, tops[0]


def read_units(path, error):
    """A unit description written beside a built GDS, as a dict; its keys are the caller's to check."""
    try:
        with open(path) as stream:
            description = json.load(stream)
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as failure:
        raise error(f"{path}: not valid JSON ({failure})") from None
    if not isinstance(description, dict):
        raise error(f"{path}: not a unit description")
    return description
