import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from .ngspice import AnalysisError, corner_deck, run_bench, subckt_span
from .records import corners, pending_keys, read_design, show, verdict, write_csv

PENDING = "own:bandgap:tap_forcing_study"
STEP = 0.2
PIN_TOLERANCE = 1e-3
TEMPS = (-40, 27, 100)
VCE_LIMIT = 1.2
OFF_LIMIT = 50.0
VREF_BAND = 0.01
# the estimate leaves out the rise of two VBE with the current, some 20 mV of the 200 mV step
HAND_LIMIT = 0.1
HAND_CORNER = "tt"
HAND_TEMP = 27
CORES = ("a", "b")
LABELS = ("n3", "n2", "n4", "n1", "l3", "b1", "b5")
INSTANCE = {"a": "xa VDD VSS VREF IPTAT V2BG_A R3T_A OFFA core_a_tap",
            "b": "xb VDD VSS VREF V2BG_B R3T_B OFFB core_b_tap"}
FORCED = {"a": "xa VDD VSS VREF IPTAT TAP_FORCED_A R3T_A OFFA core_a_tap",
          "b": "xb VDD VSS VREF TAP_FORCED_B R3T_B OFFB core_b_tap"}
NODE = {"a": "TAP_FORCED_A", "b": "TAP_FORCED_B"}
SHARE = {"a": "FORCE_SHARE_A", "b": "FORCE_SHARE_B"}
TAP = {"a": "V2BG_A", "b": "V2BG_B"}
SHARE_STEPS = 20
# leakage units: collector c3, base and emitter on the core's V2BG pin
LEAKAGE = {core: f"let vce_{core}_l3 = v(x1.x{core}.c3) - v(x1.v2bg_{core})" for core in CORES}
COLUMNS = ("corner", "temp", "forced", "target_v", "pin_v", "output_na", "vce_max_v", "vce_device", "r3_ua", "r3_free_ua",
           "top3_ua", "top4_ua", "other_output_na", "other_vce_max_v", "other_vce_device", "vref_v", "vref_shift_mv",
           "status", "reason")


def names():
    found = ["vref_v", "tap_a_v", "tap_b_v"]
    for core in CORES:
        found += [f"output_{core}_na", f"r3_{core}_ua", f"top3_{core}_ua", f"top4_{core}_ua"]
        found += [f"vce_{core}_{label}" for label in LABELS]
    return found


def forced_deck(text, core, volts):
    """The deck with one core's V2BG pin raised from the divider tap to volts inside the block, in steps.

    A B-source between the tap and the pin carries share * (volts - tap), and a dc sweep of the share from 0 to 1
    takes the operating point from the free circuit to the forced one, because an operating point taken afresh with
    the pin on a source ended in NaN inside the npn13G2 model in trial runs."""
    lines = text.splitlines()
    start, end = subckt_span(lines, "bandgap")
    inside = range(start + 1, end)
    found = [index for index in inside if lines[index].strip() == INSTANCE[core]]
    if len(found) != 1:
        raise AnalysisError(f"'{INSTANCE[core]}' is in '.subckt bandgap' {len(found)} times, expected once")
    for node in (NODE[core], SHARE[core]):
        if any(node.lower() in lines[index].lower().split() for index in inside):
            raise AnalysisError(f"'.subckt bandgap' already has a node {node}")
    probes = [index for index, line in enumerate(lines) if line.strip() == LEAKAGE[core]]
    if len(probes) != 1:
        raise AnalysisError(f"'{LEAKAGE[core]}' is in the deck {len(probes)} times, expected once")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise AnalysisError(f"the deck holds {len(starts)} control blocks, expected one")
    operating = [index for index in range(starts[0], len(lines)) if lines[index].strip() == "op"]
    printing = [index for index in range(starts[0], len(lines)) if lines[index].split()[:1] == ["print"]]
    if len(operating) != 1 or not printing or printing[0] < operating[0]:
        raise AnalysisError("the control block has no single op followed by print")
    tap = TAP[core]
    pin = f"pin_{core}_v"
    last = [f"let {pin} = v(x1.{NODE[core].lower()})"]
    last += [f"let {name} = {name}[length({name})-1]" for name in names() + [pin]]
    edits = {printing[0]: last + [f"print {pin}", lines[printing[0]]],
             probes[0]: [f"let vce_{core}_l3 = v(x1.x{core}.c3) - v(x1.{NODE[core].lower()})"],
             operating[0]: [f"dc v.x1.vforce_{core} 0 1 {1 / SHARE_STEPS:g}"],
             found[0]: [FORCED[core], f"Vforce_{core} {SHARE[core]} VSS 0",
                        f"Bforce_{core} {NODE[core]} {tap} V=v({SHARE[core]})*({volts:.6f}-v({tap}))"]}
    for index in sorted(edits, reverse=True):
        lines[index:index + 1] = edits[index]
    return "\n".join(lines) + "\n"


def greatest(values, core):
    label = max(LABELS, key=lambda name: values[f"vce_{core}_{name}"])
    return values[f"vce_{core}_{label}"], label


def driving(free):
    return max(free[f"output_{core}_na"] for core in CORES) >= OFF_LIMIT


def forcing_row(corner, temp, core, free, forced):
    """One core's tap STEP above its target: its output under OFF_LIMIT and every npn13G2 of both cores within
    VCE_LIMIT, while the other core drives VREF within 1 % of the free run."""
    other = "b" if core == "a" else "a"
    if abs(forced[f"pin_{core}_v"] - free[f"tap_{core}_v"] - STEP) > PIN_TOLERANCE:
        raise AnalysisError(f"{corner}, {temp} C: core {core.upper()}'s pin ended at {forced[f'pin_{core}_v']:.4f} V, "
                            f"not {STEP:g} V above its target {free[f'tap_{core}_v']:.4f} V")
    vce, device = greatest(forced, core)
    other_vce, other_device = greatest(forced, other)
    row = {"corner": corner, "temp": temp, "forced": core.upper(), "target_v": free[f"tap_{core}_v"],
           "pin_v": forced[f"pin_{core}_v"],
           "output_na": forced[f"output_{core}_na"], "vce_max_v": vce, "vce_device": device,
           "r3_ua": forced[f"r3_{core}_ua"], "r3_free_ua": free[f"r3_{core}_ua"],
           "top3_ua": forced[f"top3_{core}_ua"], "top4_ua": forced[f"top4_{core}_ua"],
           "other_output_na": forced[f"output_{other}_na"], "other_vce_max_v": other_vce,
           "other_vce_device": other_device, "vref_v": forced["vref_v"],
           "vref_shift_mv": 1e3 * (forced["vref_v"] - free["vref_v"])}
    reasons = []
    if not driving(free):
        reasons.append("void: neither core drives VREF in the free run")
    else:
        if not row["output_na"] < OFF_LIMIT:
            reasons.append(f"core {core.upper()} output not under {OFF_LIMIT:g} nA")
        if row["vce_max_v"] > VCE_LIMIT:
            reasons.append(f"core {core.upper()} {device} VCE over {VCE_LIMIT:g} V")
        if row["other_vce_max_v"] > VCE_LIMIT:
            reasons.append(f"core {other.upper()} {other_device} VCE over {VCE_LIMIT:g} V")
        if row["other_output_na"] < OFF_LIMIT:
            reasons.append(f"core {other.upper()} output under {OFF_LIMIT:g} nA")
        if abs(forced["vref_v"] / free["vref_v"] - 1) > VREF_BAND:
            reasons.append("VREF moved over 1 % from the free run")
    row["status"] = "met" if not reasons else ("void" if reasons[0].startswith("void") else "miss")
    row["reason"] = "; ".join(reasons) or "-"
    return row


def hand_estimate(design, core):
    """R3 current of a forced core: the design's two legs plus the tap step over R3, in uA."""
    try:
        stack = design["stack current at 27 C"]
        resistance = design[f"core {core.upper()} R3"]
    except KeyError as error:
        raise AnalysisError(f"design table has no {error.args[0]}") from None
    if stack <= 0 or resistance <= 0:
        raise AnalysisError(f"design table gives {stack} uA and {resistance} kohm for core {core.upper()}")
    return 2 * stack + 1e3 * STEP / resistance


def hand_check(rows, design):
    """Both forced cores at tt and 27 C against the estimate: (core, bench uA, estimate uA, error)."""
    result = []
    for core in CORES:
        found = [row for row in rows if (row["corner"], row["temp"], row["forced"]) ==
                 (HAND_CORNER, HAND_TEMP, core.upper())]
        if len(found) != 1:
            raise AnalysisError(f"no run forcing core {core.upper()} at {HAND_CORNER} and {HAND_TEMP} C")
        bench = found[0]["r3_ua"]
        estimate = hand_estimate(design, core)
        error = bench / estimate - 1
        if not abs(error) <= HAND_LIMIT:
            raise AnalysisError(f"core {core.upper()} forced: R3 carries {bench:.3f} uA, the estimate is "
                                f"{estimate:.3f} uA ({100 * error:+.1f} %)")
        result.append((core.upper(), bench, estimate, error))
    return result


def corner_rows(body, corner, temp, folder):
    """The free run gives both targets; each core is then forced in a copy of the deck."""
    free = run_bench(corner_deck(body, corner, temp), os.path.join(folder, "free"), names())
    rows = []
    for core in CORES:
        deck = forced_deck(body, core, free[f"tap_{core}_v"] + STEP)
        forced = run_bench(corner_deck(deck, corner, temp), os.path.join(folder, f"forced_{core}"),
                           names() + [f"pin_{core}_v"])
        rows.append(forcing_row(corner["name"], temp, core, free, forced))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.tap_forcing")
    parser.add_argument("--deck", required=True)
    parser.add_argument("--limits", default="signoff/bandgap.limits.toml")
    parser.add_argument("--design", default="analysis/tables/design.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", default="build/block")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=1, help="corners and temperatures at once, each in its own folder")
    args = parser.parse_args(argv)
    try:
        with open(args.deck) as stream:
            body = stream.read()
        design = read_design(args.design)
        runs = [(corner, temp) for corner in corners(args.limits) for temp in TEMPS]

        def one(run):
            corner, temp = run
            return corner_rows(body, corner, temp, os.path.join(args.run, "tap_forcing", f"{corner['name']}_{temp}"))

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            rows = [row for rows in pool.map(one, runs) for row in rows]
        checks = hand_check(rows, design)
        status, word = verdict(PENDING, rows, pending_keys(args.pending))
    except (AnalysisError, OSError) as error:
        print(f"tap_forcing: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, "tap_forcing.csv"), rows, COLUMNS,
              "written by python -m analysis.tap_forcing, do not edit")
    print("  ".join(COLUMNS))
    show(rows, COLUMNS)
    for core, bench, estimate, error in checks:
        print(f"hand check core {core} forced at {HAND_CORNER}, {HAND_TEMP} C: R3 current {bench:.3f} uA, "
              f"estimate {estimate:.3f} uA ({100 * error:+.1f} %, limit {100 * HAND_LIMIT:g} %)")
    print(f"tap_forcing: {word}")
    return status


if __name__ == "__main__":
    sys.exit(main())
