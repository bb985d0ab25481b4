import os
import re
import shutil
import subprocess

from conftest import ROOT

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def netlist(work, bench):
    """The bench's deck as make writes it, netlisted by xschem into work with a HOME of its own."""
    for tool in ("xschem", "ngspice"):
        assert shutil.which(tool), f"missing tool: {tool}"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    home = work / "home"
    (home / ".xschem").mkdir(parents=True)
    subprocess.run(["xschem", "--rcfile", "benches/xschemrc", "-n", "-s", "-q", "-x",
                    "--tcl", "set undo_type memory", "-o", str(work), "-N", f"{bench}.spice",
                    f"benches/{bench}.sch"], cwd=ROOT, env=dict(os.environ, HOME=str(home)), check=True,
                   capture_output=True, timeout=120)
    text = (work / f"{bench}.spice").read_text()
    assert "IS MISSING" not in text
    return text


def run(deck, tmp_path, standin, title, scales=None, drop=None):
    """The deck on the stand-in cells, with scales set on their .param line and one cell dropped;
    every value printed as name = number, in order."""
    text = open(standin).read()
    for name, value in (scales or {}).items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    if drop:
        text, count = re.subn(rf"\.subckt {drop} .*?\.ends {drop}\n", "", text, flags=re.S)
        assert count == 1, drop
    (tmp_path / "standin.spice").write_text(text)
    body = deck.split("\n", 1)[1]
    (tmp_path / "bench.spice").write_text(f"* {title}\n.include standin.spice\n{body}")
    done = subprocess.run(["ngspice", "-b", "bench.spice"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=60, env=dict(os.environ, OMP_NUM_THREADS="1"))
    values = {}
    for line in done.stdout.splitlines():
        found = VALUE.match(line.strip())
        if found:
            values.setdefault(found.group(1), []).append(float(found.group(2)))
    return values
