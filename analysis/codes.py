import argparse
import csv
import os
import sys

from .ngspice import AnalysisError
from .records import read_design, write_csv

# 16 codes 8 mV apart, centred 14 mV under the nominal output, as the mismatch study of the core chose
CODES = 16
STEP_MV = 8.0
CENTRE_MV = -14.0
STEP_LIMIT_MV = 8.0
BITS = 4
# balance of core B against core A: 7 bits of its own rppd unit at the grounded end of R23, centred on code 64;
# a fixed unit above the groups fills the array to 8 rows of 16
BALANCE_BITS = 7
BALANCE_CENTRE = 64
BALANCE_FIXED = 1
BALANCE_STEP_LIMIT_MV = 1.5
BALANCE_W, BALANCE_L = 2.0e-6, 6.2e-6
UNIT_W, UNIT_L = 0.5e-6, 86e-6
# the kit's rppd at 27 C: heads of 70e-6 ohm m over the width, 260 ohm a square on the width grown by 12 nm
HEAD, SHEET, GROWTH = 70e-6, 260.0, 12e-9
GENERATED = "written by python -m analysis.codes from analysis/tables/design.csv, do not edit"


def slope(design, core):
    """VREF's move per kOhm of R3 at 27 C: both stacks return through R3, and the divider scales V2BG."""
    try:
        current = design["stack current at 27 C"]
        ratio = design[f"core {core} R4/R5"]
    except KeyError as error:
        raise AnalysisError(f"design table has no {error.args[0]}") from None
    if current <= 0:
        raise AnalysisError(f"stack current is {current} uA")
    return 2 * current * (1 + ratio)


def rppd_value(width, length):
    return HEAD / width + SHEET * length / (width + GROWTH)


def balance_unit(design):
    """The balance unit at 27 C in kOhm, scaled by the kit's expression from the rppd unit that the hand analysis
    measured."""
    try:
        measured = design["rppd unit at 27 C"]
    except KeyError as error:
        raise AnalysisError(f"design table has no {error.args[0]}") from None
    if not measured > 0:
        raise AnalysisError(f"rppd unit is {measured} kOhm")
    return measured * rppd_value(BALANCE_W, BALANCE_L) / rppd_value(UNIT_W, UNIT_L)


def balance_kept(code):
    """Balance units left in R23 at a code: the groups of the low bits and the fixed unit."""
    return (2 ** BALANCE_BITS - 1 - code) + BALANCE_FIXED


def place(design):
    """The segment unit and each core's R3 above the segments; the unit is set on core A's slope and shared.
    Core B's R23 also carries the balance groups, which stand at the centre code in the nominal design."""
    slope_a, slope_b = slope(design, "A"), slope(design, "B")
    unit = STEP_MV / slope_a
    top = CENTRE_MV + STEP_MV * (CODES - 1) / 2
    segments = unit * (CODES - 1)
    balance = balance_unit(design)
    placed = {"segment unit": unit, "shift at code 0": top, "balance unit": balance,
              "balance units at the centre code": balance_kept(BALANCE_CENTRE)}
    for core, name, gradient in (("A", "R3", slope_a), ("B", "R23", slope_b)):
        try:
            nominal = design[f"core {core} R3"]
        except KeyError as error:
            raise AnalysisError(f"design table has no {error.args[0]}") from None
        above = nominal + top / gradient - segments
        if core == "B":
            above -= balance * balance_kept(BALANCE_CENTRE)
        placed[f"core {core} {name} above the segments"] = above
        placed[f"core {core} slope"] = gradient
    placed["balance step"] = balance * slope_b
    return placed


def code_rows(design):
    """Each code shorts the segments of its high bits, so VREF falls by one step a code."""
    placed = place(design)
    unit = placed["segment unit"]
    rows = []
    for code in range(CODES):
        kept = CODES - 1 - code
        row = {"code": code, "bits": format(code, f"0{BITS}b")}
        for core, name in (("A", "R3"), ("B", "R23")):
            resistance = placed[f"core {core} {name} above the segments"] + kept * unit
            if core == "B":
                resistance += placed["balance unit"] * balance_kept(BALANCE_CENTRE)
            shift = (resistance - design[f"core {core} R3"]) * placed[f"core {core} slope"]
            row[f"{name.lower()}_kohm"] = resistance
            row[f"shift_{core.lower()}_mv"] = shift
        rows.append(row)
    for previous, row in zip([None] + rows, rows):
        for core in ("a", "b"):
            row[f"step_{core}_mv"] = 0.0 if previous is None else previous[f"shift_{core}_mv"] - row[f"shift_{core}_mv"]
    return rows


def check_steps(rows, limit=STEP_LIMIT_MV):
    """Every step of either core at most the limit, and each code below the one before."""
    if len(rows) != CODES:
        raise AnalysisError(f"{len(rows)} codes, expected {CODES}")
    for row in rows[1:]:
        for core in ("a", "b"):
            step = row[f"step_{core}_mv"]
            if not step > 0:
                raise AnalysisError(f"code {row['code']}: core {core.upper()} moves by {-step:+.4f} mV, not down")
            if round(step, 9) > limit:
                raise AnalysisError(f"code {row['code']}: core {core.upper()} step {step:.4f} mV over {limit} mV")
    return max(row[f"step_{core}_mv"] for row in rows for core in ("a", "b"))


def balance_rows(design):
    """Core B's move at each balance code with TRIM fixed; a high bit shorts its group, so core B falls a step
    a code."""
    placed = place(design)
    rows = []
    for code in range(2 ** BALANCE_BITS):
        kept = balance_kept(code)
        rows.append({"code": code, "bits": format(code, f"0{BALANCE_BITS}b"),
                     "balance_kohm": kept * placed["balance unit"],
                     "shift_b_mv": (kept - balance_kept(BALANCE_CENTRE)) * placed["balance step"]})
    for previous, row in zip([None] + rows, rows):
        row["step_mv"] = 0.0 if previous is None else previous["shift_b_mv"] - row["shift_b_mv"]
    return rows


def check_balance(rows, limit=BALANCE_STEP_LIMIT_MV):
    """Every balance step falls, and none is above the limit."""
    if len(rows) != 2 ** BALANCE_BITS:
        raise AnalysisError(f"{len(rows)} balance codes, expected {2 ** BALANCE_BITS}")
    for row in rows[1:]:
        step = row["step_mv"]
        if not step > 0:
            raise AnalysisError(f"balance code {row['code']}: core B moves by {-step:+.4f} mV, not down")
        if round(step, 9) > limit:
            raise AnalysisError(f"balance code {row['code']}: step {step:.4f} mV over {limit} mV")
    return max(row["step_mv"] for row in rows[1:])


def read_codes(path):
    """The committed code table, as code_rows gives it."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    except FileNotFoundError:
        raise AnalysisError(f"{path}: no such file") from None
    table = []
    for row in rows:
        try:
            entry = {key: float(value) for key, value in row.items() if key != "bits"}
            entry["code"] = int(row["code"])
            entry["bits"] = row["bits"]
        except (TypeError, ValueError, KeyError):
            raise AnalysisError(f"{path}: {row!r} is not a code row") from None
        table.append(entry)
    return table


COLUMNS = ("code", "bits", "r3_kohm", "r23_kohm", "shift_a_mv", "shift_b_mv", "step_a_mv", "step_b_mv")
BALANCE_COLUMNS = ("code", "bits", "balance_kohm", "shift_b_mv", "step_mv")
UNITS = {"segment unit": "kohm", "balance unit": "kohm", "shift at code 0": "mV", "balance step": "mV",
         "balance units at the centre code": "units"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.codes")
    parser.add_argument("--design", default="analysis/tables/design.csv")
    parser.add_argument("--out", default="analysis/tables")
    args = parser.parse_args(argv)
    try:
        design = read_design(args.design)
        rows = code_rows(design)
        largest = check_steps(rows)
        balance = balance_rows(design)
        largest_balance = check_balance(balance)
        placed = place(design)
    except (AnalysisError, OSError) as error:
        print(f"codes: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, "trim_codes.csv"), rows, COLUMNS, GENERATED)
    write_csv(os.path.join(args.out, "balance_codes.csv"), balance, BALANCE_COLUMNS, GENERATED)
    write_csv(os.path.join(args.out, "trim_segments.csv"),
              [{"quantity": key, "value": value,
                "unit": UNITS.get(key, "mV/kohm" if "slope" in key else "kohm")} for key, value in placed.items()],
              ("quantity", "value", "unit"), GENERATED)
    for row in rows:
        print("  ".join(f"{row[column]:.6g}" if isinstance(row[column], float) else str(row[column])
                        for column in COLUMNS))
    print(f"codes: largest step {largest:.4f} mV, limit {STEP_LIMIT_MV} mV")
    print(f"codes: balance step {largest_balance:.4f} mV, limit {BALANCE_STEP_LIMIT_MV} mV, from "
          f"{balance[0]['shift_b_mv']:+.2f} to {balance[-1]['shift_b_mv']:+.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
