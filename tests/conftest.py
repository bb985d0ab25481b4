import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import shutil

import pytest

CONFIG = os.path.join(ROOT, "signoff", "primitives.toml")


@pytest.fixture(scope="session")
def built_library(tmp_path_factory):
    from antrim.build import listed_cells, write_cell
    from antrim.cells import catalogue
    folder = tmp_path_factory.mktemp("library")
    names = listed_cells(CONFIG, ROOT)
    for primitive in catalogue():
        if primitive.name in names:
            write_cell(primitive, str(folder))
    return folder, names


@pytest.fixture
def library(built_library, tmp_path):
    """Every cell of signoff/primitives.toml, built once a session and copied for a test to change."""
    folder, names = built_library
    copy = tmp_path / "build"
    shutil.copytree(folder, copy)
    return copy, names
