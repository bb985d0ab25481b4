import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from .ngspice import AnalysisError, corner_deck, run_bench
from .records import corners, pending_keys, show, verdict, write_csv

TEMPS = (("cold", -40), ("room", 27), ("hot", 100))
CASES = (("a", "OFFA"), ("b", "OFFB"))
ERROR_LIMIT_PCT = 1.0
VCE_LIMIT_V = 1.2
KEY = "own:bandgap:test_mode_exit"
NOTE = "written by python -m analysis.exit_transient, do not edit"
FIGURES = ("start_v", "late_error_pct", "peak_error_pct", "settle_us", "vce_peak_v")
NAMES = ("trim_code", "bal_code") + tuple(f"{tag}_final_v" for tag, _ in TEMPS) + tuple(
    f"{case}_{tag}_{figure}" for tag, _ in TEMPS for case, _ in CASES for figure in FIGURES)


def exit_rows(corner, values):
    """One row a temperature and test input: VREF must stay within 1 % of the operating point with both inputs low
    from 200 us after the input drops to the end of the run, and every VCE within 1.2 V throughout."""
    rows = []
    for tag, temp in TEMPS:
        final = values[f"{tag}_final_v"]
        if not final > 0:
            raise AnalysisError(f"{corner} at {temp} C: VREF reads {final} V with both test inputs low")
        for case, port in CASES:
            row = {"corner": corner, "temp": temp, "input": port, "final_v": final,
                   "trim_code": values["trim_code"], "bal_code": values["bal_code"]}
            for figure in FIGURES:
                row[figure] = values[f"{case}_{tag}_{figure}"]
            if not (row["late_error_pct"] >= 0 and row["peak_error_pct"] >= row["late_error_pct"]
                    and row["vce_peak_v"] > 0):
                raise AnalysisError(f"{corner} at {temp} C, {port}: garbled figures {row}")
            reasons = []
            if row["late_error_pct"] > ERROR_LIMIT_PCT:
                reasons.append(f"VREF {row['late_error_pct']:.3f} % off after 200 us")
            if row["vce_peak_v"] > VCE_LIMIT_V:
                reasons.append(f"VCE {row['vce_peak_v']:.3f} V")
            row["status"] = "miss" if reasons else "met"
            row["reason"] = "; ".join(reasons) or "-"
            rows.append(row)
    return rows


COLUMNS = ("corner", "temp", "input", "trim_code", "bal_code", "final_v", "start_v", "peak_error_pct",
           "settle_us", "late_error_pct", "vce_peak_v", "status", "reason")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.exit_transient")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--limits", default="signoff/bandgap.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", default="build/block")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, each in its own folder")
    args = parser.parse_args(argv)
    try:
        with open(args.deck) as stream:
            body = stream.read()
        found = corners(args.limits)

        def one(corner):
            folder = os.path.join(args.run, "exit", corner["name"])
            return run_bench(corner_deck(body, corner, 27), folder, NAMES)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(one, found))
        rows = [row for corner, values in zip(found, results) for row in exit_rows(corner["name"], values)]
        status, word = verdict(KEY, rows, pending_keys(args.pending))
    except (AnalysisError, OSError) as error:
        print(f"exit_transient: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, "block_exit.csv"), rows, COLUMNS, NOTE)
    show(rows, COLUMNS)
    print(f"block_exit: {word}")
    return status


if __name__ == "__main__":
    sys.exit(main())
