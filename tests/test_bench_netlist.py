import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = ["npn_dvbe", "rppd_ratio"]


def bare_env(tmp_path, **extra):
    """PATH, PDK_ROOT and an empty HOME, as from env -i, so PWD is not set."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    env = {"PATH": os.environ["PATH"], "PDK_ROOT": os.environ["PDK_ROOT"], "HOME": str(home)}
    env.update(extra)
    return env


def elsewhere(tmp_path):
    folder = tmp_path / "elsewhere"
    folder.mkdir(exist_ok=True)
    return folder


def body(text):
    return [line for line in text.splitlines() if not line.startswith("** sch_path")]


def xschem(tmp_path, env, bench, out):
    return subprocess.run(["xschem", "--rcfile", os.path.join(ROOT, "benches", "xschemrc"), "-n", "-s", "-q", "-x",
                           "--tcl", "set undo_type memory", "-o", str(out), "-N", f"{bench}.spice",
                           os.path.join(ROOT, "benches", f"{bench}.sch")],
                          cwd=elsewhere(tmp_path), env=env, capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    assert shutil.which("xschem") and shutil.which("make"), "missing tool: xschem or make"
    tmp_path = tmp_path_factory.mktemp("reference")
    env = bare_env(tmp_path, PWD=ROOT, PDK="ihp-sg13g2")
    decks = {}
    for bench in BENCHES:
        subprocess.run(["xschem", "--rcfile", "benches/xschemrc", "-n", "-s", "-q", "-x", "--tcl",
                        "set undo_type memory", "-o", str(tmp_path), "-N", f"{bench}.spice",
                        f"benches/{bench}.sch"], cwd=ROOT, env=env, check=True, capture_output=True, timeout=120)
        decks[bench] = (tmp_path / f"{bench}.spice").read_text()
        assert "IS MISSING" not in decks[bench]
    return decks


def test_make_from_elsewhere_without_pwd(tmp_path, reference):
    build = tmp_path / "build"
    targets = [str(build / "bench" / f"{bench}.spice") for bench in BENCHES]
    done = subprocess.run(["make", "-C", ROOT, f"BUILD={build}"] + targets, cwd=elsewhere(tmp_path),
                          env=bare_env(tmp_path), capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    for bench in BENCHES:
        text = (build / "bench" / f"{bench}.spice").read_text()
        assert "IS MISSING" not in text
        assert body(text) == body(reference[bench])


@pytest.mark.parametrize("extra", [{}, {"PWD": "/"}, {"PDK": "nokit"}],
                         ids=["no_pwd", "wrong_pwd", "wrong_pdk"])
def test_xschem_from_elsewhere(tmp_path, reference, extra):
    out = tmp_path / "out"
    out.mkdir()
    for bench in BENCHES:
        done = xschem(tmp_path, bare_env(tmp_path, **extra), bench, out)
        assert done.returncode == 0, done.stdout + done.stderr
        text = (out / f"{bench}.spice").read_text()
        assert "IS MISSING" not in text
        assert body(text) == body(reference[bench])


def test_make_with_no_kit_fails_clearly(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    build = tmp_path / "build"
    done = subprocess.run(["make", "-C", ROOT, f"BUILD={build}", str(build / "bench" / "npn_dvbe.spice")],
                          cwd=elsewhere(tmp_path), env=bare_env(tmp_path, PDK_ROOT=str(nokit)),
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert f"PDK_ROOT={nokit} holds no ihp-sg13g2 kit" in done.stderr
    assert not build.exists()


def test_make_without_pdk_root_fails_clearly(tmp_path):
    env = bare_env(tmp_path)
    del env["PDK_ROOT"]
    done = subprocess.run(["make", "-C", ROOT, "benches"], cwd=elsewhere(tmp_path), env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "PDK_ROOT must name the folder that holds ihp-sg13g2" in done.stderr


def test_xschem_with_no_kit_writes_no_deck(tmp_path):
    nokit = tmp_path / "nokit"
    nokit.mkdir()
    out = tmp_path / "out"
    out.mkdir()
    done = xschem(tmp_path, bare_env(tmp_path, PDK_ROOT=str(nokit)), "npn_dvbe", out)
    assert done.returncode != 0
    assert not (out / "npn_dvbe.spice").exists()
