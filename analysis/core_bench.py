import argparse
import csv
import os
import re
import shutil
import subprocess
import sys

from .hand import corners, write_csv
from .ngspice import AnalysisError, models, spiceinit

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)$")
TIMEOUT = 600

T0_LIMIT = 5.0
V2BG_LIMIT = 0.01
VCE_LIMIT = 1.2
VCE_TARGET = 0.95
PENDING = {"tc": "own:bandgap:core_tc", "vce": "own:bandgap:core_vce"}


def corner_deck(body, corner):
    root = models()
    lines = body.splitlines()
    if not lines:
        raise AnalysisError("empty bench deck")
    return "\n".join([
        f"* {lines[0].lstrip('* ').strip()} at {corner['name']}",
        f".lib {root}/cornerMOShv.lib mos_{corner['process']}",
        f".lib {root}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {root}/cornerRES.lib res_{corner['res']}",
        f".lib {root}/cornerCAP.lib cap_typ",
        f".param vdd={corner['vdd']}",
    ] + lines[1:]) + "\n"


def parse_printed(text, names, source):
    """Values printed as name = number; every name must appear with a finite number."""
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
    for name in names:
        if found[name] != found[name] or found[name] in (float("inf"), float("-inf")):
            raise AnalysisError(f"{source}: {name} is {found[name]}")
    return {name: found[name] for name in names}


def run_bench(deck, folder, names):
    if shutil.which("ngspice") is None:
        raise AnalysisError("missing tool: ngspice")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(spiceinit())
    with open(os.path.join(folder, "bench.sp"), "w") as stream:
        stream.write(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise AnalysisError(f"{folder}: ngspice ran over {TIMEOUT} s") from None
    with open(os.path.join(folder, "bench.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    return parse_printed(done.stdout, names, os.path.join(folder, "bench.log"))


def read_design(path):
    values = {}
    try:
        with open(path, newline="") as stream:
            lines = [line for line in stream if not line.startswith("#")]
    except FileNotFoundError:
        raise AnalysisError(f"{path}: no such file") from None
    rows = list(csv.reader(lines))
    if not rows or rows[0] != ["quantity", "value", "unit"]:
        raise AnalysisError(f"{path}: no quantity,value,unit header")
    for row in rows[1:]:
        if len(row) != 3:
            raise AnalysisError(f"{path}: {row!r} is not quantity,value,unit")
        try:
            values[row[0]] = float(row[1])
        except ValueError:
            raise AnalysisError(f"{path}: {row[1]!r} is not a number") from None
    return values


def tc_rows(values, design):
    """Zero-TC points and V2BG at 27 C of each core against the analysis."""
    rows = []
    for core, suffix in (("A", "a"), ("B", "b")):
        try:
            t0 = design[f"core {core} zero-TC point"]
            v2bg = design[f"core {core} V2BG at 27 C"]
        except KeyError as error:
            raise AnalysisError(f"design table has no {error.args[0]}") from None
        shift = values[f"t0_{suffix}"] - t0
        rows.append({"quantity": f"core {core} zero-TC point", "bench": values[f"t0_{suffix}"], "analysis": t0,
                     "difference": shift, "limit": T0_LIMIT, "unit": "C",
                     "status": "met" if abs(shift) <= T0_LIMIT else "miss"})
        error = values[f"v2bg_{suffix}_27"] / v2bg - 1
        rows.append({"quantity": f"core {core} V2BG at 27 C", "bench": values[f"v2bg_{suffix}_27"], "analysis": v2bg,
                     "difference": 100 * error, "limit": 100 * V2BG_LIMIT, "unit": "%",
                     "status": "met" if abs(error) <= V2BG_LIMIT else "miss"})
    return rows


VCE_DEVICES = ("n3", "n2", "n4", "n1", "b1", "b5")


def vce_names():
    names = ["vce_max_v"]
    for core in ("a", "b"):
        for device in VCE_DEVICES:
            names += [f"vce_{core}_{device}_max", f"vce_{core}_{device}_min"]
    return names


def vce_rows(corner, values):
    worst = max(values[name] for name in values if name.endswith("_max") and name != "vce_max_v")
    if abs(worst - values["vce_max_v"]) > 1e-9:
        raise AnalysisError(f"{corner}: vce_max_v = {values['vce_max_v']} but the largest device VCE is {worst}")
    least = min(values[name] for name in values if name.endswith("_min"))
    return {"corner": corner, "vce_max_v": worst, "vce_min_v": least, "limit": VCE_LIMIT, "target": VCE_TARGET,
            "status": "met" if worst <= VCE_LIMIT else "miss"}


DIODE_LIMIT = 0.002


def read_vbe(path):
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    except FileNotFoundError:
        raise AnalysisError(f"{path}: no such file") from None
    table = {}
    for row in rows:
        try:
            table[row["corner"], int(row["temp"])] = (float(row["vbe1_v"]), float(row["vbe5_v"]))
        except (KeyError, ValueError):
            raise AnalysisError(f"{path}: {row!r} is not corner,temp,vbe1_v,vbe5_v,...") from None
    return table


def diode_check(values, vbe, corner="tt"):
    """The bottom diodes' VCE is their VBE, which the analysis swept: coldest is largest, hottest least."""
    try:
        expected = {"n2_max": vbe[corner, -40][0], "n2_min": vbe[corner, 100][0],
                    "n1_max": vbe[corner, -40][1], "n1_min": vbe[corner, 100][1]}
    except KeyError as error:
        raise AnalysisError(f"vbe table has no row {error.args[0]}") from None
    rows = []
    for key, value in expected.items():
        bench = values[f"vce_a_{key}"]
        if abs(bench - value) > DIODE_LIMIT:
            raise AnalysisError(f"{corner}: vce_a_{key} = {bench:.5f} V, the swept VBE is {value:.5f} V")
        rows.append({"quantity": f"vce_a_{key}", "bench": bench, "analysis": value})
    return rows


def pending_keys(path):
    try:
        with open(path) as stream:
            return {line.split()[0] for line in stream if line.strip()}
    except FileNotFoundError:
        raise AnalysisError(f"{path}: no such file") from None


def verdict(kind, rows, pending):
    misses = [row for row in rows if row["status"] == "miss"]
    if not misses:
        return 0, "met"
    if PENDING[kind] in pending:
        return 0, f"open, listed as {PENDING[kind]}"
    return 1, "missed and not listed in signoff/pending"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.core_bench")
    parser.add_argument("kind", choices=("tc", "vce"))
    parser.add_argument("--deck", required=True)
    parser.add_argument("--limits", default="signoff/bandgap.limits.toml")
    parser.add_argument("--design", default="analysis/tables/design.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--vbe", default="analysis/tables/vbe.csv")
    parser.add_argument("--run", default="build/core")
    parser.add_argument("--out", default="analysis/tables")
    args = parser.parse_args(argv)
    try:
        with open(args.deck) as stream:
            body = stream.read()
        found = corners(args.limits)
        if args.kind == "tc":
            typical = [corner for corner in found if corner["name"] == "tt"]
            if not typical:
                raise AnalysisError(f"{args.limits}: no corner named tt")
            names = ["t0_a", "t0_b", "v2bg_a_27", "v2bg_b_27", "vref_a_27", "vref_b_27", "vref_a_pp_mv",
                     "vref_b_pp_mv"]
            values = run_bench(corner_deck(body, typical[0]), os.path.join(args.run, "tc"), names)
            rows = tc_rows(values, read_design(args.design))
            columns = ("quantity", "bench", "analysis", "difference", "limit", "unit", "status")
        else:
            rows = []
            for corner in found:
                values = run_bench(corner_deck(body, corner), os.path.join(args.run, "vce", corner["name"]),
                                   vce_names())
                rows.append(vce_rows(corner["name"], values))
                if corner["name"] == "tt":
                    for row in diode_check(values, read_vbe(args.vbe)):
                        print(f"hand check {row['quantity']}: bench {row['bench']:.5f} V, swept VBE "
                              f"{row['analysis']:.5f} V")
            columns = ("corner", "vce_max_v", "vce_min_v", "limit", "target", "status")
        status, word = verdict(args.kind, rows, pending_keys(args.pending))
    except (AnalysisError, OSError) as error:
        print(f"core_bench: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, f"core_{args.kind}.csv"), rows, columns,
              "written by python -m analysis.core_bench, do not edit")
    for row in rows:
        print("  ".join(f"{row[column]:.6g}" if isinstance(row[column], float) else str(row[column])
                        for column in columns))
    print(f"core_{args.kind}: {word}")
    return status


if __name__ == "__main__":
    sys.exit(main())
