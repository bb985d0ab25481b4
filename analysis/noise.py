import argparse
import math
import os
import re
import sys

from .ngspice import AnalysisError, corner_deck, run_tables
from .records import corners, show, write_csv

NOTE = "written by python -m analysis.noise, do not edit"
SPECTRUM_FILE = "noise_spectrum.txt"
SPECTRUM_NAMES = ("frequency", "onoise_spectrum")
RAW_FILE = "noise_1hz.raw"
PRINTED = ("noise_uvrms", "trim_code")
BAND = (0.1, 10.0)
# the white floor is the least density from the top of the band to 1 kHz, under the loop's peaking near 10 kHz
FLOOR_BAND = (10.0, 1e3)
POINT = 1.0
TOP = 5
# the integrated figure against the hand estimate, and the generators' sum against the total density at 1 Hz
ESTIMATE_TOLERANCE = 0.1
SUM_TOLERANCE = 0.01
INDEX = re.compile(r"_\d+$")


def device_totals(names):
    """Indices of the vectors that hold one device's whole noise: onoise_ names that no other name extends by
    _generator."""
    stripped = {index: name[len("onoise_"):] for index, name in enumerate(names)
                if name.startswith("onoise_") and name != "onoise_spectrum"}
    present = set(stripped.values())
    totals = []
    for index, name in stripped.items():
        parts = name.split("_")
        if not any("_".join(parts[:cut]) in present for cut in range(1, len(parts))):
            totals.append(index)
    return totals


def instance(name):
    """The instance below the block that a device vector belongs to (onoise_n.x1.xa.xmps3_7.nsg13_hv_pmos and
    onoise_r.x1.xa.xqn3_1.rsub are xa.xmps3_7 and xa.xqn3_1)."""
    parts = name[len("onoise_"):].split(".")
    if len(parts) < 4 or parts[1] != "x1":
        raise AnalysisError(f"{name} is not a device of the block x1")
    return ".".join(parts[2:-1])


def group(name):
    """The matched group of a device vector, its instance with the unit index dropped (xa.xmps3)."""
    return INDEX.sub("", instance(name))


def contributors(names, row):
    """Power density at the point of each group, largest first: (group, units, V^2/Hz); and the total density."""
    try:
        total = row[names.index("onoise_spectrum")]
    except ValueError:
        raise AnalysisError("no onoise_spectrum among the vectors") from None
    groups = {}
    for index in device_totals(names):
        key = group(names[index])
        units, power = groups.get(key, (set(), 0.0))
        groups[key] = (units | {instance(names[index])}, power + row[index] ** 2)
    if not groups:
        raise AnalysisError("no device vector among the vectors")
    ranked = sorted(((key, len(units), power) for key, (units, power) in groups.items()), key=lambda item: -item[2])
    summed = sum(power for _, _, power in ranked)
    if abs(summed / total ** 2 - 1) > SUM_TOLERANCE:
        raise AnalysisError(f"the devices add up to {math.sqrt(summed):.4g} V/sqrt(Hz) against "
                            f"{total:.4g} V/sqrt(Hz) in onoise_spectrum")
    return ranked, total


def density_at(frequencies, densities, frequency):
    """Linear in log-log between the points either side."""
    for index in range(1, len(frequencies)):
        if frequencies[index - 1] <= frequency <= frequencies[index]:
            low, high = frequencies[index - 1], frequencies[index]
            share = math.log(frequency / low) / math.log(high / low)
            return math.exp(math.log(densities[index - 1]) + share * math.log(densities[index] / densities[index - 1]))
    raise AnalysisError(f"{frequency} Hz lies outside the spectrum")


def estimate(frequencies, densities):
    """Hand estimate of the noise in the band: the density at 1 Hz less the white floor, taken as flicker and
    integrated as 1/f, plus the floor over the band. Returns (estimate, floor, density at 1 Hz), in V."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise AnalysisError("the spectrum needs two or more points")
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise AnalysisError("the spectrum's frequencies do not rise")
    if not all(density > 0 for density in densities):
        raise AnalysisError("the spectrum holds a density that is not positive")
    if frequencies[-1] < FLOOR_BAND[1] * (1 - 1e-9):
        raise AnalysisError(f"the spectrum stops under {FLOOR_BAND[1]:g} Hz")
    floor = min(density for frequency, density in zip(frequencies, densities)
                if FLOOR_BAND[0] * (1 - 1e-9) <= frequency <= FLOOR_BAND[1] * (1 + 1e-9))
    point = density_at(frequencies, densities, POINT)
    flicker = max(0.0, point ** 2 - floor ** 2)
    band = flicker * math.log(BAND[1] / BAND[0]) + floor ** 2 * (BAND[1] - BAND[0])
    return math.sqrt(band), floor, point


def compare(noise_uvrms, hand_v):
    """The integrated figure against the hand estimate: their ratio; fails past 10 %."""
    if not noise_uvrms > 0 or not hand_v > 0:
        raise AnalysisError(f"noise {noise_uvrms} uV rms against a hand estimate of {hand_v} V")
    ratio = noise_uvrms * 1e-6 / hand_v
    if abs(ratio - 1) > ESTIMATE_TOLERANCE:
        raise AnalysisError(f"{noise_uvrms:.2f} uV rms integrated against {hand_v * 1e6:.2f} uV rms by hand")
    return ratio


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.noise")
    parser.add_argument("--deck", required=True, help="deck of the noise bench")
    parser.add_argument("--limits", default="signoff/bandgap.limits.toml")
    parser.add_argument("--run", default="build/block")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    try:
        with open(args.deck) as stream:
            body = stream.read()
        typical = [corner for corner in corners(args.limits) if corner["name"] == "tt"]
        if not typical:
            raise AnalysisError(f"{args.limits}: no corner named tt")
        folder = os.path.join(args.run, "noise", "tt_27")
        values, tables = run_tables(corner_deck(body, typical[0], 27), folder, {SPECTRUM_FILE: SPECTRUM_NAMES},
                                    PRINTED, (RAW_FILE,))
        names, points = tables[RAW_FILE]
        at_point = [row for row in points if abs(row[0] - POINT) < 1e-6 * POINT]
        if len(at_point) != 1:
            raise AnalysisError(f"{RAW_FILE}: {len(at_point)} points at {POINT} Hz")
        ranked, total = contributors(names, at_point[0])
        spectrum = tables[SPECTRUM_FILE]
        hand, floor, point = estimate(spectrum["frequency"], spectrum["onoise_spectrum"])
        ratio = compare(values["noise_uvrms"], hand)
    except (AnalysisError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    rows = [{"rank": str(rank), "group": key, "units": str(units), "density_nv": math.sqrt(power) * 1e9,
             "share": power / total ** 2} for rank, (key, units, power) in enumerate(ranked[:TOP], 1)]
    columns = ("rank", "group", "units", "density_nv", "share")
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, "noise_contributors.csv"), rows, columns, NOTE)
    show(rows, columns)
    print(f"noise at tt and 27 C: {values['noise_uvrms']:.2f} uV rms from 0.1 to 10 Hz, {total * 1e9:.1f} nV/sqrt(Hz) "
          f"at 1 Hz, white floor {floor * 1e9:.1f} nV/sqrt(Hz)")
    print(f"hand estimate: {hand * 1e6:.2f} uV rms from {point * 1e9:.1f} nV/sqrt(Hz) at 1 Hz as 1/f and the floor "
          f"(ratio {ratio:.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
