import math
import os
import shutil
import subprocess

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
TIMEOUT = 300


class AnalysisError(Exception):
    pass


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise AnalysisError("PDK_ROOT is not set")
    kit = os.path.join(root, "ihp-sg13g2")
    if not os.path.isdir(os.path.join(kit, "libs.tech", "ngspice", "models")):
        raise AnalysisError(f"PDK_ROOT={root} holds no ihp-sg13g2 kit")
    return kit


def models():
    return os.path.join(kit_root(), "libs.tech", "ngspice", "models")


def spiceinit():
    folder = os.path.join(kit_root(), "libs.tech", "ngspice", "osdi")
    return "".join(f"osdi {os.path.join(folder, name)}\n" for name in OSDI)


def parse_table(text, names, source="table", least=2):
    """Columns of a wrdata file whose header names exactly the given vectors, scale first."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise AnalysisError(f"{source}: empty")
    header = lines[0].split()
    if header != list(names):
        raise AnalysisError(f"{source}: columns {header}, expected {list(names)}")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise AnalysisError(f"{source}:{number}: {len(words)} values, expected {len(names)}")
        for name, word in zip(names, words):
            try:
                value = float(word)
            except ValueError:
                raise AnalysisError(f"{source}:{number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise AnalysisError(f"{source}:{number}: {name} is {word}")
            columns[name].append(value)
    if len(lines) < least + 1:
        raise AnalysisError(f"{source}: fewer than {least} rows")
    return columns


def run(deck, folder, name, output, names):
    """Run one deck in batch mode in its own folder and read the table that it writes."""
    if shutil.which("ngspice") is None:
        raise AnalysisError("missing tool: ngspice")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(spiceinit())
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(deck)
    target = os.path.join(folder, output)
    if os.path.exists(target):
        os.remove(target)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise AnalysisError(f"{path}: ngspice ran over {TIMEOUT} s") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise AnalysisError(f"{path}: ngspice exited with {done.returncode}")
    if not os.path.isfile(target):
        raise AnalysisError(f"{path}: ngspice wrote no {output}")
    with open(target) as stream:
        return parse_table(stream.read(), names, target)
