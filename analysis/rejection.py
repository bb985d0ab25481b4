import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from .ngspice import AnalysisError, corner_deck, run_bench, run_tables
from .records import corners, pending_keys, show, verdict, write_csv

PENDING = "own:bandgap:source_headroom"
NOTE = "written by python -m analysis.rejection, do not edit"
# R7.3: across every long-L source at 3.0 V and 100 C
HEADROOM_LIMIT = 0.45
HEADROOM_TEMP = 100
# long-L sources on the bias line of each core; MPBL, the bleeder of leg 2's diode, sits in triode at VDD and is
# printed only
JUDGED = {"a": ("mpb1", "mps3", "mps4", "mpv", "mpk", "mpsu2", "mpi"),
          "b": ("mpb1", "mps3", "mps4", "mpv", "mpk", "mpsu2")}
BLEEDER = "mpbl"
LINE_NAMES = ("line_temp_c", "vref_low_v", "vref_high_v", "line_signed_mv_per_v", "line_mv_per_v", "trim_code") + \
    tuple(f"source_{core}_{name}_v" for core, names in JUDGED.items() for name in names + (BLEEDER,))
PSRR_NAMES = ("psrr_10hz_db", "psrr_0p1hz_db", "trim_code")
CURVE_FILE = "psrr_curve.txt"
CURVE_NAMES = ("frequency", "psrr_db")
CURVE_POINTS = (0.1, 1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6)
PSRR_BOUND = -55.0
# PSRR at 0.1 Hz against the end-point slope of the line bench, both at tt and 27 C
AGREEMENT_DB = 1.0
HEADROOM_COLUMNS = ("corner", "temp", "trim_code", "line_mv_per_v", "least_v", "least_device", "bleeder_a_v",
                    "bleeder_b_v", "status")


def headroom_row(corner, temp, values):
    """The least voltage across a judged source of either core, and whether the run went back to its temperature."""
    if abs(values["line_temp_c"] - temp) > 0.01:
        raise AnalysisError(f"{corner} at {temp} C: the line bench ran at {values['line_temp_c']} C")
    judged = {f"{core.upper()} {name.upper()}": values[f"source_{core}_{name}_v"]
              for core, names in JUDGED.items() for name in names}
    least = min(judged, key=judged.get)
    return {"corner": corner, "temp": temp, "trim_code": values["trim_code"],
            "line_mv_per_v": values["line_mv_per_v"], "least_v": judged[least], "least_device": least,
            "bleeder_a_v": values[f"source_a_{BLEEDER}_v"], "bleeder_b_v": values[f"source_b_{BLEEDER}_v"],
            "status": "met" if judged[least] >= HEADROOM_LIMIT else "miss"}


def interpolate(frequencies, values, frequency):
    """Linear in log frequency between the two points either side."""
    if not frequencies[0] * (1 - 1e-9) <= frequency <= frequencies[-1] * (1 + 1e-9):
        raise AnalysisError(f"{frequency} Hz lies outside the curve, {frequencies[0]} to {frequencies[-1]} Hz")
    for index in range(1, len(frequencies)):
        if frequency <= frequencies[index] * (1 + 1e-9):
            low, high = frequencies[index - 1], frequencies[index]
            share = min(1.0, max(0.0, math.log(frequency / low) / math.log(high / low)))
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def first_rise(frequencies, values, bound=PSRR_BOUND):
    """Frequency where the curve first rises above the bound, interpolated in log frequency; the first frequency when
    it starts above, and None when it never rises above it."""
    if len(frequencies) != len(values) or len(frequencies) < 2:
        raise AnalysisError("the curve needs two or more points")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise AnalysisError("the curve's frequencies do not rise")
    if values[0] > bound:
        return frequencies[0]
    for index in range(1, len(values)):
        if values[index] > bound:
            low, high = values[index - 1], values[index]
            share = (bound - low) / (high - low)
            return frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
    return None


def curve_rows(columns):
    frequencies, values = columns["frequency"], columns["psrr_db"]
    return [{"frequency_hz": point, "psrr_db": interpolate(frequencies, values, point)} for point in CURVE_POINTS]


def agreement(psrr_db, line_mv_per_v):
    """PSRR at 0.1 Hz against 20 log10 of the line slope in V/V: (slope in dB, difference); fails past 1 dB."""
    if not line_mv_per_v > 0:
        raise AnalysisError(f"line slope is {line_mv_per_v} mV/V, which has no level in dB")
    slope_db = 20 * math.log10(line_mv_per_v * 1e-3)
    difference = psrr_db - slope_db
    if abs(difference) > AGREEMENT_DB:
        raise AnalysisError(f"PSRR at 0.1 Hz is {psrr_db:.2f} dB against {slope_db:.2f} dB from the line slope, "
                            f"{difference:+.2f} dB apart")
    return slope_db, difference


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.rejection")
    parser.add_argument("--line", required=True, help="deck of the line bench")
    parser.add_argument("--psrr", required=True, help="deck of the psrr bench")
    parser.add_argument("--limits", default="signoff/bandgap.limits.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", default="build/block")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, each in its own folder")
    args = parser.parse_args(argv)
    try:
        with open(args.line) as stream:
            line_body = stream.read()
        with open(args.psrr) as stream:
            psrr_body = stream.read()
        found = corners(args.limits)
        typical = [corner for corner in found if corner["name"] == "tt"]
        if not typical:
            raise AnalysisError(f"{args.limits}: no corner named tt")
        runs = [("line", corner, HEADROOM_TEMP) for corner in found] + [("line", typical[0], 27),
                                                                         ("psrr", typical[0], 27)]

        def one(run):
            kind, corner, temp = run
            folder = os.path.join(args.run, kind, f"{corner['name']}_{temp}")
            if kind == "line":
                return run_bench(corner_deck(line_body, corner, temp), folder, LINE_NAMES)
            return run_tables(corner_deck(psrr_body, corner, temp), folder, {CURVE_FILE: CURVE_NAMES}, PSRR_NAMES)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
            results = list(pool.map(one, runs))
        rows = [headroom_row(corner["name"], temp, values)
                for (_, corner, temp), values in zip(runs[:len(found)], results[:len(found)])]
        line_typical = results[len(found)]
        psrr_values, tables = results[-1]
        curve = curve_rows(tables[CURVE_FILE])
        rise = first_rise(tables[CURVE_FILE]["frequency"], tables[CURVE_FILE]["psrr_db"])
        slope_db, difference = agreement(psrr_values["psrr_0p1hz_db"], line_typical["line_mv_per_v"])
        status, word = verdict(PENDING, rows, pending_keys(args.pending))
    except (AnalysisError, OSError) as error:
        print(f"rejection: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, "source_headroom.csv"), rows, HEADROOM_COLUMNS, NOTE)
    write_csv(os.path.join(args.out, "psrr_curve.csv"), curve, ("frequency_hz", "psrr_db"), NOTE)
    show(rows, HEADROOM_COLUMNS)
    show(curve, ("frequency_hz", "psrr_db"))
    print(f"psrr at tt and 27 C: {psrr_values['psrr_10hz_db']:.2f} dB at 10 Hz, first above {PSRR_BOUND:g} dB at "
          + ("no frequency up to 1 MHz" if rise is None else f"{rise:.4g} Hz"))
    print(f"second simulation at tt and 27 C: psrr {psrr_values['psrr_0p1hz_db']:.3f} dB at 0.1 Hz, line slope "
          f"{line_typical['line_mv_per_v']:.5g} mV/V or {slope_db:.3f} dB ({difference:+.3f} dB)")
    print(f"source_headroom: {word}")
    return status


if __name__ == "__main__":
    sys.exit(main())
