import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from .ngspice import AnalysisError, corner_deck, run_bench
from .records import corners, pending_keys, show, verdict, write_csv

TEMPS = (-40, 27, 100)
CORES = ("a", "b")
TRIM_BITS = 4
BALANCE_BITS = 7
RON_LIMIT = 0.01
BALANCE_LIMIT_MV = 0.2
# switches of the test inputs hold X, so they are held to the leakage budget of every core node
OFF_LEAK_LIMIT_PA = 50.0
LEAK_CORNER, LEAK_TEMP = "fast", 100
# lone switches against bit 3 of core A's trim and bit 0 of the balance at tt and 27 C, and the balance error
# against seven lone switches at the R3 current
UNIT_TOLERANCE = 0.1
KEY = "own:bandgap:switch_budget"
NOTE = "written by python -m analysis.switches, do not edit"

NAMES = tuple(f"r3_{core}_{state}_ua" for core in CORES for state in ("off", "on")) + ("r3_bal_on_ua",) + tuple(
    f"trim_{core}{bit}_{state}" for core in CORES for bit in range(TRIM_BITS) for state in ("off", "on")) + tuple(
    f"bal{bit}_{state}" for bit in range(BALANCE_BITS) for state in ("off", "on")) + ("gain_b", "bal_error_mv") + tuple(
    f"leak_{cell}{bit}_pa" for cell in CORES for bit in range(TRIM_BITS)) + tuple(
    f"leak_bal{bit}_pa" for bit in range(BALANCE_BITS)) + tuple(f"leak_off{core}_pa" for core in CORES)


def on_resistance(off, on, current_off, current_on, label):
    """A switch's on-resistance and the resistance of the group it shorts, from the group's voltage with the switch
    off and on and the current through it in each state."""
    if not current_off > 0 or not current_on > 0:
        raise AnalysisError(f"{label}: current reads {current_off} and {current_on} uA")
    if not off > on > 0:
        raise AnalysisError(f"{label} reads {off} V off and {on} V on")
    segment = off / (current_off * 1e-6)
    parallel = on / (current_on * 1e-6)
    if not parallel < segment:
        raise AnalysisError(f"{label}: the switch on leaves the group at {parallel:.4g} ohm against {segment:.4g}")
    return 1 / (1 / parallel - 1 / segment), segment


def switch_row(corner, temp, values):
    """Each trim switch against the group it shorts, the balance error of all seven switches on, and, at the
    leakage corner, the off switches."""
    row = {"corner": corner, "temp": temp}
    shares = {}
    for core in CORES:
        for bit in range(TRIM_BITS):
            ron, segment = on_resistance(values[f"trim_{core}{bit}_off"], values[f"trim_{core}{bit}_on"],
                                         values[f"r3_{core}_off_ua"], values[f"r3_{core}_on_ua"],
                                         f"trim bit {bit} of core {core.upper()}")
            row[f"ron_{core}{bit}_ohm"] = ron
            shares[f"{core.upper()}{bit}"] = ron / segment
    worst = max(shares, key=lambda name: shares[name])
    row["worst_share"], row["worst_trim"] = shares[worst], worst
    for bit in range(BALANCE_BITS):
        ron, _ = on_resistance(values[f"bal{bit}_off"], values[f"bal{bit}_on"], values["r3_b_off_ua"],
                               values["r3_bal_on_ua"], f"balance bit {bit}")
        row[f"ron_bal{bit}_ohm"] = ron
    error = values["bal_error_mv"]
    expected = 1e3 * values["gain_b"] * sum(values[f"bal{bit}_on"] for bit in range(BALANCE_BITS))
    if not error >= 0 or abs(error - expected) > 1e-6 + 1e-4 * expected:
        raise AnalysisError(f"balance error reads {error} mV against {expected:.6g} mV from its groups")
    row["bal_error_mv"] = error
    reasons = []
    if not row["worst_share"] < RON_LIMIT:
        reasons.append(f"trim {worst} at {100 * row['worst_share']:.3f} % of its group")
    if not error < BALANCE_LIMIT_MV:
        reasons.append(f"balance error {error:.4f} mV")
    leaks = [values[f"leak_off{core}_pa"] for core in CORES]
    row["off_leak_pa"] = max(leaks)
    row["switch_leak_pa"] = max(values[f"leak_{name}_pa"] for name in
                                [f"{core}{bit}" for core in CORES for bit in range(TRIM_BITS)]
                                + [f"bal{bit}" for bit in range(BALANCE_BITS)])
    if (corner, temp) == (LEAK_CORNER, LEAK_TEMP) and not row["off_leak_pa"] < OFF_LEAK_LIMIT_PA:
        reasons.append(f"test-input switch leaks {row['off_leak_pa']:.2f} pA into X")
    row["status"] = "miss" if reasons else "met"
    row["reason"] = "; ".join(reasons) or "-"
    return row


def second_check(rows, values, lone):
    """At tt and 27 C: bit 3 of core A's trim and bit 0 of the balance against lone switches, and the balance error
    against seven lone switches carrying core B's R3 current through the divider's gain."""
    found = [(row, value) for row, value in zip(rows, values) if row["corner"] == "tt" and row["temp"] == 27]
    if not found:
        raise AnalysisError("no switch row at tt and 27 C")
    row, value = found[0]
    checks = []
    for label, bench, alone in (("trim bit 3", row["ron_a3_ohm"], lone["ron_unit_ohm"]),
                                ("balance bit 0", row["ron_bal0_ohm"], lone["ron_balance_ohm"])):
        if not alone > 0:
            raise AnalysisError(f"lone switch for {label} reads {alone} ohm")
        checks.append((label, bench, alone, bench / alone))
    hand = BALANCE_BITS * lone["ron_balance_ohm"] * value["r3_bal_on_ua"] * 1e-6 * value["gain_b"] * 1e3
    checks.append(("balance error (mV)", row["bal_error_mv"], hand, row["bal_error_mv"] / hand))
    for label, bench, alone, ratio in checks:
        if abs(ratio - 1) > UNIT_TOLERANCE:
            raise AnalysisError(f"{label}: {bench:.4g} in the block against {alone:.4g} from lone switches")
    return checks


COLUMNS = ("corner", "temp", "worst_trim", "worst_share", "ron_a3_ohm", "ron_bal0_ohm", "ron_bal6_ohm",
           "bal_error_mv", "off_leak_pa", "switch_leak_pa", "status", "reason")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.switches")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--unit", required=True, help="deck of the lone switches")
    parser.add_argument("--limits", default="signoff/bandgap.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", default="build/block")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, each in its own folder")
    args = parser.parse_args(argv)
    try:
        with open(args.deck) as stream:
            body = stream.read()
        with open(args.unit) as stream:
            unit_body = stream.read()
        found = corners(args.limits)
        runs = [(corner, temp) for corner in found for temp in TEMPS]

        def one(run):
            corner, temp = run
            folder = os.path.join(args.run, "switch", f"{corner['name']}_{temp}")
            return run_bench(corner_deck(body, corner, temp), folder, NAMES)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(one, runs))
        rows = [switch_row(corner["name"], temp, values) for (corner, temp), values in zip(runs, results)]
        if not any((row["corner"], row["temp"]) == (LEAK_CORNER, LEAK_TEMP) for row in rows):
            raise AnalysisError(f"no switch row at {LEAK_CORNER} and {LEAK_TEMP} C for the leakage")
        typical = [corner for corner in found if corner["name"] == "tt"]
        if not typical:
            raise AnalysisError(f"{args.limits}: no corner named tt")
        lone = run_bench(corner_deck(unit_body, typical[0], 27), os.path.join(args.run, "switch", "unit"),
                         ("ron_unit_ohm", "ron_balance_ohm"))
        for label, bench, alone, ratio in second_check(rows, results, lone):
            print(f"second simulation, {label} at tt and 27 C: {bench:.4g} in the block, {alone:.4g} from lone "
                  f"switches (ratio {ratio:.4f})")
        status, word = verdict(KEY, rows, pending_keys(args.pending))
    except (AnalysisError, OSError) as error:
        print(f"switches: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, "block_switches.csv"), rows, COLUMNS, NOTE)
    show(rows, COLUMNS)
    print(f"block_switches: {word}")
    return status


if __name__ == "__main__":
    sys.exit(main())
