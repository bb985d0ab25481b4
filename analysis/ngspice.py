import math
import os
import re
import shutil
import subprocess

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
TIMEOUT = 300
BENCH_TIMEOUT = 600
PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)$")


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


def corner_deck(body, corner, temp=None, extra=()):
    """The bench under one corner's model sections; a corner with mismatch takes the kit's mismatch sections."""
    root = models()
    tail = "_mismatch" if corner.get("mismatch") else ""
    lines = body.splitlines()
    if not lines:
        raise AnalysisError("empty bench deck")
    where = corner["name"] if temp is None else f"{corner['name']}, {temp} C"
    head = [f"* {lines[0].lstrip('* ').strip()} at {where}"]
    if temp is not None:
        head.append(f".temp {temp}")
    return "\n".join(head + [
        f".lib {root}/cornerMOShv.lib mos_{corner['process']}{tail}",
        f".lib {root}/cornerHBT.lib hbt_{corner['hbt']}{tail}",
        f".lib {root}/cornerRES.lib res_{corner['res']}{tail}",
        f".lib {root}/cornerCAP.lib cap_typ{tail}",
        f".param vdd={corner['vdd']}",
    ] + list(extra) + [
        # operating points at ss and 100 C converge only with a shunt on every node; 1e13 ohm draws 0.25 pA
        ".option rshunt=1e13",
    ] + lines[1:]) + "\n"


def parse_printed(text, names, source, optional=()):
    """Values printed as name = number; every name must appear with a finite number, an optional one may not."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise AnalysisError(f"{source}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise AnalysisError(f"{source}: no value printed for {', '.join(missing)}")
    wanted = list(names) + [name for name in optional if name in found]
    for name in wanted:
        if found[name] != found[name] or found[name] in (float("inf"), float("-inf")):
            raise AnalysisError(f"{source}: {name} is {found[name]}")
    return {name: found[name] for name in wanted}


# some operating points of the core end in NaN inside the npn13G2 model from the default start; a run that prints
# nothing usable is repeated with each of these options in turn, each the same circuit to within its solver settings
RETRIES = ("gmin=1e-13", "itl1=400", "gmin=1e-11")


def with_option(deck, option):
    if deck.count("\n.control\n") != 1:
        raise AnalysisError("the deck has no single .control block")
    return deck.replace("\n.control\n", f"\n.option {option}\n.control\n")


def run_bench(deck, folder, names, optional=()):
    """One run of the deck; where it prints nothing usable, the runs of RETRIES, each in a folder of its own."""
    try:
        return run_once(deck, folder, names, optional)
    except AnalysisError as error:
        if "ran over" in str(error) or "missing tool" in str(error) or deck.count("\n.control\n") != 1:
            raise
        first = error
    for index, option in enumerate(RETRIES, 1):
        try:
            values = run_once(with_option(deck, option), os.path.join(folder, f"retry_{index}"), names, optional)
        except AnalysisError:
            continue
        print(f"{folder}: no result from the default start, found with .option {option}")
        return values
    raise first


def run_ngspice(deck, folder):
    """The deck in batch mode in its own folder with one thread; the log is kept beside it."""
    if shutil.which("ngspice") is None:
        raise AnalysisError("missing tool: ngspice")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(spiceinit())
    with open(os.path.join(folder, "bench.sp"), "w") as stream:
        stream.write(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=BENCH_TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise AnalysisError(f"{folder}: ngspice ran over {BENCH_TIMEOUT} s") from None
    with open(os.path.join(folder, "bench.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    return done


def run_once(deck, folder, names, optional=()):
    done = run_ngspice(deck, folder)
    return parse_printed(done.stdout, names, os.path.join(folder, "bench.log"), optional)


def subckt_span(lines, name):
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise AnalysisError(f"the deck holds {len(starts)} definitions of {name}")
    for end in range(starts[0] + 1, len(lines)):
        if lines[end].split()[:1] == [".ends"]:
            return starts[0], end
    raise AnalysisError(f"{name} has no .ends")


def with_control(deck, control):
    lines = deck.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise AnalysisError("the deck does not close with .end")
    if any(line.strip().lower() == ".control" for line in lines):
        raise AnalysisError("the bench deck brings a control block of its own")
    return "\n".join(lines[:-1] + control + [".end"]) + "\n"


def run_tables(deck, folder, files, printed=(), raws=()):
    """One run that writes the given wrdata files, and raw files read as read_raw does; where it writes nothing
    usable, the runs of RETRIES."""
    attempts = [(folder, deck)] + [(os.path.join(folder, f"retry_{index}"), with_option(deck, option))
                                   for index, option in enumerate(RETRIES, 1)]
    first = None
    for place, text in attempts:
        os.makedirs(place, exist_ok=True)
        for name in list(files) + list(raws):
            if os.path.exists(os.path.join(place, name)):
                os.remove(os.path.join(place, name))
        try:
            done = run_ngspice(text, place)
            if done.returncode != 0:
                raise AnalysisError(f"{place}: ngspice exited with {done.returncode}")
            values = parse_printed(done.stdout, printed, os.path.join(place, "bench.log")) if printed else {}
            tables = {}
            for name in list(files) + list(raws):
                path = os.path.join(place, name)
                if not os.path.isfile(path):
                    raise AnalysisError(f"{place}: ngspice wrote no {name}")
                with open(path) as stream:
                    content = stream.read()
                tables[name] = parse_table(content, files[name], path) if name in files else \
                    read_raw(content, path)
        except AnalysisError as error:
            if "ran over" in str(error) or "missing tool" in str(error):
                raise
            first = first or error
            continue
        if place != folder:
            print(f"{folder}: no result from the default start, found in {place}")
        return values, tables
    raise first


def read_raw(text, source="raw file"):
    """An ascii raw file of real vectors: the names in file order, which may repeat, and the values of each point."""
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise AnalysisError(f"{source}: no variable or point count") from None
    if "real" not in header.get("Flags", "").split():
        raise AnalysisError(f"{source}: flags {header.get('Flags')!r}, expected real")
    names = []
    for number in range(count):
        words = lines[index + 1 + number].split() if index + 1 + number < len(lines) else []
        if len(words) < 2 or words[0] != str(number):
            raise AnalysisError(f"{source}: variable {number} is not listed")
        names.append(words[1])
    rest = lines[index + 1 + count:]
    if not rest or rest[0].strip() != "Values:":
        raise AnalysisError(f"{source}: no Values section after {count} variables")
    words = " ".join(rest[1:]).split()
    if len(words) != points * (count + 1):
        raise AnalysisError(f"{source}: {len(words)} words for {points} points of {count} variables")
    values = []
    for point in range(points):
        chunk = words[point * (count + 1):(point + 1) * (count + 1)]
        if chunk[0] != str(point):
            raise AnalysisError(f"{source}: point {point} is numbered {chunk[0]}")
        try:
            row = [float(word) for word in chunk[1:]]
        except ValueError:
            raise AnalysisError(f"{source}: point {point} holds a word that is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise AnalysisError(f"{source}: point {point} holds a value that is not finite")
        values.append(row)
    return names, values
