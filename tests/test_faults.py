import glob
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

PATCHES = sorted(glob.glob(os.path.join(ROOT, "tests", "faults", "*.patch")))


@pytest.mark.parametrize("patch", PATCHES, ids=os.path.basename)
def test_fault_patch_applies_to_the_tree(patch, tmp_path):
    assert shutil.which("patch"), "missing tool: patch"
    with open(patch) as stream:
        assert stream.readline().lower().startswith("deliberate test bug")
    done = subprocess.run(["patch", "--dry-run", "-p1", "-i", patch], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_patch_that_does_not_apply_is_seen(tmp_path):
    bad = tmp_path / "bad.patch"
    bad.write_text("Deliberate test bug: nothing.\n\n--- a/README.md\n+++ b/README.md\n@@ -1,1 +1,1 @@\n-no such line\n+a line\n")
    done = subprocess.run(["patch", "--dry-run", "-p1", "-i", str(bad)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
