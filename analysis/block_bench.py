import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from .ngspice import AnalysisError, corner_deck, run_bench
from .records import corners, pending_keys, read_bias, show, verdict, write_csv

CORES = ("a", "b")
TEMPS = (-40, 27, 100)
SOURCE_BAND = (0.7, 1.3)
FINAL_BAND = 0.01
CONTROL_LIMIT = 0.01
PENDING = {"startup": "own:bandgap:block_startup", "control": "own:bandgap:block_control_run"}
NOTE = "written by python -m analysis.block_bench, do not edit"

STARTUP_NAMES = ("vref_op", "vref_end") + tuple(
    f"{quantity}_{core}_na" for core in CORES for quantity in ("bias_op", "source_op", "bias_end", "source_end"))
STARTUP_FIGURES = ("settle_us", "weaker_core_ua", "weaker_collector_ua")


def in_band(ratio):
    return SOURCE_BAND[0] <= ratio <= SOURCE_BAND[1]


def startup_row(corner, temp, values, table):
    """Source-current check on both cores at the operating point and at the end of the ramp; a run whose operating
    point fails it, or whose VREF ends off the operating point, is void."""
    try:
        bias, source = table[corner, temp]
    except KeyError:
        raise AnalysisError(f"bias table has no row for {corner} at {temp} C") from None
    row = {"corner": corner, "temp": temp, "vref_op": values["vref_op"], "vref_end": values["vref_end"]}
    for core in CORES:
        for moment in ("op", "end"):
            row[f"bias_{moment}_{core}"] = values[f"bias_{moment}_{core}_na"] / bias
            row[f"source_{moment}_{core}"] = values[f"source_{moment}_{core}_na"] / source
    ratios = {moment: [row[f"{kind}_{moment}_{core}"] for core in CORES for kind in ("bias", "source")]
              for moment in ("op", "end")}
    row["least_ratio"] = min(ratios["op"] + ratios["end"])
    row["greatest_ratio"] = max(ratios["op"] + ratios["end"])
    for name in STARTUP_FIGURES:
        row[name] = values.get(name, float("nan"))
    reasons = []
    if not all(in_band(ratio) for ratio in ratios["op"]):
        reasons.append("void: source-current check failed at the operating point")
    if abs(values["vref_end"] / values["vref_op"] - 1) > FINAL_BAND:
        reasons.append("void: VREF did not end within 1 % of the operating point")
    elif any(name not in values for name in STARTUP_FIGURES):
        reasons.append("void: the bench printed no figures")
    if not reasons and not all(in_band(ratio) for ratio in ratios["end"]):
        reasons.append("source-current check failed at the end")
    row["status"] = "met" if not reasons else ("void" if reasons[0].startswith("void") else "miss")
    row["reason"] = "; ".join(reasons) or "-"
    return row


def control_row(corner, temp, values, table):
    """Without start-up both bias cells must stay under 1 % of the table value for the whole window."""
    try:
        bias, _ = table[corner, temp]
    except KeyError:
        raise AnalysisError(f"bias table has no row for {corner} at {temp} C") from None
    shares = {core: values[f"bias_end_{core}_na"] / bias for core in CORES}
    larger = max(CORES, key=lambda core: shares[core])
    return {"corner": corner, "temp": temp, "bias_end_a_na": values["bias_end_a_na"],
            "bias_end_b_na": values["bias_end_b_na"], "share_of_table": shares[larger], "core": larger.upper(),
            "status": "met" if shares[larger] < CONTROL_LIMIT else "miss"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.block_bench")
    parser.add_argument("kind", choices=tuple(PENDING))
    parser.add_argument("--deck", required=True)
    parser.add_argument("--limits", default="signoff/bandgap.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--bias", default="analysis/tables/bias_currents.csv")
    parser.add_argument("--run", default="build/block")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, each in its own folder")
    args = parser.parse_args(argv)
    try:
        with open(args.deck) as stream:
            body = stream.read()
        found = corners(args.limits)
        runs = [(corner, temp) for corner in found for temp in TEMPS]

        def one(run):
            corner, temp = run
            folder = os.path.join(args.run, args.kind, f"{corner['name']}_{temp}")
            deck = corner_deck(body, corner, temp)
            if args.kind == "startup":
                return run_bench(deck, folder, STARTUP_NAMES, STARTUP_FIGURES)
            return run_bench(deck, folder, ("bias_end_a_na", "bias_end_b_na"))

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(one, runs))
        if args.kind == "startup":
            table = read_bias(args.bias)
            rows = [startup_row(corner["name"], temp, values, table) for (corner, temp), values in zip(runs, results)]
            columns = ("corner", "temp", "vref_op", "vref_end") + STARTUP_FIGURES + (
                "least_ratio", "greatest_ratio", "status", "reason")
        else:
            table = read_bias(args.bias)
            rows = [control_row(corner["name"], temp, values, table) for (corner, temp), values in zip(runs, results)]
            columns = ("corner", "temp", "bias_end_a_na", "bias_end_b_na", "share_of_table", "core", "status")
        status, word = verdict(PENDING[args.kind], rows, pending_keys(args.pending))
    except (AnalysisError, OSError) as error:
        print(f"block_bench: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, f"block_{args.kind}.csv"), rows, columns, NOTE)
    show(rows, columns)
    print(f"block_{args.kind}: {word}")
    return status


if __name__ == "__main__":
    sys.exit(main())
