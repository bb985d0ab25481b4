import argparse
import math
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor

from .hand import CORE_CURRENT, KELVIN, thermal
from .ngspice import (RETRIES, AnalysisError, corner_deck, kit_root, parse_table, run_bench, run_ngspice,
                      with_option)
from .records import corners, pending_keys, read_design, show, write_csv

STUDY_CORNER = "tt"
STUDY_VDD = 3.0
OFFSET = 2e-3
TEMPS = (-40, 27, 100)
ROOM = 27.0
ROOM_KELVIN = ROOM + KELVIN
SPAN = 140.0
VNOM = 2.5
TC_LIMIT = 25.0
SHARE_LIMIT = 0.01
SIGMA_LIMIT = 0.15
HAND_LIMIT = 0.15
UNIT_SAMPLES = 200
UNIT_SEED = 1

# trim codes of the series: 16 PTAT corrections a step apart, centred on the mean of the larger of two cores,
# sigma/sqrt(pi) above nominal (about +14 mV at k = 4, blocks/bandgap/README.md)
TRIM_CODES = 16
TRIM_STEP = 8e-3
TRIM_CENTRE = 14e-3
GRID = tuple(range(-40, 101, 5))
PENDING = {"units": "own:study:unit_sigma", "offsets": "own:study:offset_hand_check",
           "trim": "own:bandgap:trimmed_tc_share"}

GROUPS = (("PMOS sources", ("mps3", "mps4")), ("NMOS mirror", ("mnm3", "mnm4")), ("cascodes", ("mnc3", "mnc4")),
          ("common-gate devices", ("mpc3", "mpc4")), ("keepers", ("mnk3", "mnk4")),
          ("bias cell", ("mpb1", "mpb2", "mnb1", "mnb2")), ("VCN feeds", ("mpv", "mnv")))
DEVICES = tuple(device for _, members in GROUPS for device in members)
INSTANCE = re.compile(r"^x(m[a-z0-9]+?)(?:_\d+)?\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_([np])mos\s+(.*)$", re.I)
MICRONS = re.compile(r"^([0-9.eE+-]+)(u?)$")


def microns(text, source):
    found = MICRONS.match(text)
    if not found:
        raise AnalysisError(f"{source}: {text!r} is not a length")
    value = float(found.group(1))
    return value if found.group(2) else value * 1e6


def devices(text, source="netlist"):
    """Matched devices of the study from a core netlist: kind, unit W and L in um, and number of units."""
    found = {}
    for line in text.splitlines():
        match = INSTANCE.match(line.strip())
        if not match:
            continue
        name = match.group(1).lower()
        if name not in DEVICES:
            continue
        words = dict(word.split("=", 1) for word in match.group(7).split() if "=" in word)
        try:
            unit = ("pmos" if match.group(6).lower() == "p" else "nmos", microns(words["w"], source),
                    microns(words["l"], source))
        except KeyError as error:
            raise AnalysisError(f"{source}: {line.strip()} has no {error.args[0]}") from None
        if words.get("m", "1") != "1" or words.get("ng", "1") != "1":
            raise AnalysisError(f"{source}: {line.strip()} is not a single unit (m=1, ng=1)")
        if name in found and found[name]["unit"] != unit:
            raise AnalysisError(f"{source}: the units of {name} differ")
        entry = found.setdefault(name, {"unit": unit, "units": 0})
        entry["units"] += 1
    missing = [name for name in DEVICES if name not in found]
    if missing:
        raise AnalysisError(f"{source}: no {', '.join(missing)}")
    return found


def kit_sigmas(path):
    """Threshold mismatch coefficients of the kit's hv devices in V um (one sigma of a 1 um2 gate)."""
    try:
        with open(path) as stream:
            text = stream.read()
    except FileNotFoundError:
        raise AnalysisError(f"{path}: no such file") from None
    found = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_hv_{kind}_delvto_mm\s*=\s*(\S+)", text, re.M)
        if not match:
            raise AnalysisError(f"{path}: no sg13g2_hv_{kind}_delvto_mm")
        try:
            found[kind] = float(match.group(1))
        except ValueError:
            raise AnalysisError(f"{path}: sg13g2_hv_{kind}_delvto_mm = {match.group(1)} is not a number") from None
    return found


def unit_tag(unit):
    kind, width, length = unit
    return f"{kind[0]}{width:g}x{length:g}".replace(".", "p")


def unit_deck(units, samples, seed=UNIT_SEED):
    """Many instances of each unit geometry at one bias; each draws its own threshold from the mismatch section."""
    root = os.path.join(kit_root(), "libs.tech", "ngspice", "models")
    lines = ["* threshold of hv unit devices over mismatch", f".lib {root}/cornerMOShv.lib mos_tt_mismatch",
             f".option seed={seed}", "Vdd vdd 0 2", "Vdrain drain 0 1", "Vn gn 0 0.9", "Vp gp 0 1.1"]
    probes = []
    for unit in units:
        kind, width, length = unit
        tag = unit_tag(unit)
        for index in range(samples):
            name = f"xu{tag}_{index}"
            if kind == "nmos":
                lines.append(f"{name} drain gn 0 0 sg13_hv_nmos w={width:g}u l={length:g}u ng=1 m=1")
                probes.append(f"@n.{name}.nsg13_hv_nmos[vth]")
            else:
                lines.append(f"{name} drain gp vdd vdd sg13_hv_pmos w={width:g}u l={length:g}u ng=1 m=1")
                probes.append(f"@n.{name}.nsg13_hv_pmos[vth]")
    lines += [".control", "set num_threads=1", "op"] + [f"print {probe}" for probe in probes]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


PROBE = re.compile(r"^@n\.xu([a-z0-9]+)_(\d+)\.nsg13_hv_[np]mos\[vth\]\s*=\s*(\S+)$")


def parse_thresholds(text, units, samples, source):
    values = {unit_tag(unit): {} for unit in units}
    for line in text.splitlines():
        match = PROBE.match(line.strip())
        if not match:
            continue
        tag, index = match.group(1), int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise AnalysisError(f"{source}: threshold {match.group(3)!r} of {tag}_{index} is not a number") from None
        if not math.isfinite(value) or tag not in values:
            raise AnalysisError(f"{source}: {line.strip()}")
        values[tag][index] = value
    for tag, found in values.items():
        if len(found) != samples:
            raise AnalysisError(f"{source}: {len(found)} thresholds of {tag}, expected {samples}")
    return {tag: [found[index] for index in range(samples)] for tag, found in values.items()}


def sigma_rows(units, thresholds, coefficients):
    """Sample sigma of each unit's threshold against the model's own A/sqrt(WL)."""
    rows = []
    for unit in units:
        kind, width, length = unit
        sample = thresholds[unit_tag(unit)]
        if len(sample) < 2:
            raise AnalysisError(f"{unit_tag(unit)}: fewer than two thresholds")
        measured = statistics.stdev(sample)
        hand = coefficients[kind] / math.sqrt(width * length)
        ratio = measured / hand
        rows.append({"kind": kind, "w_um": width, "l_um": length, "samples": len(sample),
                     "sigma_mc_mv": 1e3 * measured, "sigma_hand_mv": 1e3 * hand, "ratio": ratio,
                     "status": "met" if abs(ratio - 1) <= SIGMA_LIMIT else "miss"})
    return rows


def run_units(geometry, folder, samples):
    units = sorted({entry["unit"] for entry in geometry.values()})
    text = run_deck(unit_deck(units, samples), folder)
    thresholds = parse_thresholds(text, units, samples, os.path.join(folder, "bench.log"))
    coefficients = kit_sigmas(os.path.join(kit_root(), "libs.tech", "ngspice", "models",
                                           "sg13g2_moshv_mismatch.lib"))
    return sigma_rows(units, thresholds, coefficients)


def run_deck(deck, folder):
    done = run_ngspice(deck, folder)
    if done.returncode != 0:
        raise AnalysisError(f"{folder}: ngspice exited with {done.returncode}")
    return done.stdout


def temp_label(temp):
    return f"m{-temp}" if temp < 0 else str(temp)


OFFSET_NAMES = ("gm_mps3_unit", "gm_mnm3_unit", "gmb_mnm3_unit", "ids_mnm3_unit", "v_n3")
MOVE_LIMIT = 50e3


def offset_deck(body, device):
    """The bench with 2 mV on the gate of one device, or on none for the base run."""
    if device == "base":
        return body
    text, count = re.subn(rf"\boff_{device}=0(?=\s)", f"off_{device}={OFFSET:g}", body)
    if count != 1:
        raise AnalysisError(f"the bench sets off_{device}=0 {count} times, expected once")
    return text


def offset_values(results):
    """The printed figures of every run, keyed as DEVICE_TEMP_uv, with the base run's operating point; a run
    whose VREF moves more than MOVE_LIMIT uV found another operating point and fails."""
    values = {name: results["base"][name] for name in OFFSET_NAMES}
    for device, printed in results.items():
        for temp in TEMPS:
            label = temp_label(temp)
            values[f"{device}_{label}_uv"] = printed[f"vref_{label}_uv"]
            move = printed[f"vref_{label}_uv"] - results["base"][f"vref_{label}_uv"]
            if abs(move) > MOVE_LIMIT:
                raise AnalysisError(f"2 mV on {device} moved VREF by {move / 1e3:.1f} mV at {temp} C, so that run "
                                    "found another operating point")
    return values


NODE = re.compile(r"^v\(([\w.]+)\)\s*=\s*(\S+)$")


def base_nodeset(text, source):
    """A .nodeset line of every node voltage that the base run printed after its operating point."""
    found = []
    for line in text.splitlines():
        match = NODE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise AnalysisError(f"{source}: v({match.group(1)}) = {match.group(2)} is not a number") from None
            found.append(f"v({match.group(1)})={value:.9g}")
    if not found:
        raise AnalysisError(f"{source}: no node voltage printed")
    return ".nodeset " + " ".join(found)


def with_nodeset(deck, line):
    """The deck with one more .nodeset line before its control block; a later nodeset of a node wins."""
    if deck.count("\n.control\n") != 1:
        raise AnalysisError("the bench has no single .control block")
    return deck.replace("\n.control\n", f"\n{line}\n.control\n")


# the nominal core's operating point ends in NaN from some starting points, about 3 % of runs in trials whatever the
# nodeset or tolerance, so a run that finds none is repeated from the next start; each start is the same circuit
STARTS = ("base run's node voltages", "bench's nodeset", "reltol 1e-4", "itl1 400")


def start_deck(deck, start, nodeset):
    if start == STARTS[0]:
        return with_nodeset(deck, nodeset)
    if start == STARTS[1]:
        return deck
    option = {"reltol 1e-4": "reltol=1e-4", "itl1 400": "itl1=400"}[start]
    return with_nodeset(deck, f".option {option}")


def run_started(deck, nodeset, folder, names, starts=STARTS):
    """The first start from which the run prints every figure: (start, figures, log)."""
    failures = []
    for index, start in enumerate(starts):
        run = os.path.join(folder, str(index))
        try:
            return start, run_bench(start_deck(deck, start, nodeset), run, names), os.path.join(run, "bench.log")
        except AnalysisError as error:
            failures.append(f"{start}: {error}")
    raise AnalysisError(f"{folder}: no start found an operating point ({'; '.join(failures)})")


def run_offsets(body, corner, folder, jobs):
    """The base run first, then one run a device, from the base run's node voltages where that converges."""
    names = list(OFFSET_NAMES) + [f"vref_{temp_label(temp)}_uv" for temp in TEMPS]
    deck = corner_deck(body, dict(corner, vdd=STUDY_VDD))
    _, base, log = run_started(deck, None, os.path.join(folder, "base"), names, STARTS[1:])
    with open(log) as stream:
        nodeset = base_nodeset(stream.read(), log)

    def one(device):
        start, printed, _ = run_started(offset_deck(deck, device), nodeset, os.path.join(folder, device), names)
        return device, start, printed

    results = {"base": base}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for device, start, printed in pool.map(one, DEVICES):
            results[device] = printed
            if start != STARTS[0]:
                print(f"offset run {device} started from the {start}")
    return offset_values(results)


def sensitivities(values):
    """VREF moved by the gate offset, in mV per mV, at each temperature of TEMPS."""
    return {device: tuple((values[f"{device}_{temp_label(temp)}_uv"] - values[f"base_{temp_label(temp)}_uv"])
                          / (1e6 * OFFSET) for temp in TEMPS) for device in DEVICES}


def residual(errors):
    """What a PTAT trim at 27 C leaves of errors at TEMPS (27 C among them): (constant part, residual, p-p)."""
    kelvins = [temp + KELVIN for temp in TEMPS]
    room = errors[TEMPS.index(int(ROOM))]
    left = [error - room * kelvin / ROOM_KELVIN for error, kelvin in zip(errors, kelvins)]
    count = len(TEMPS)
    mean_x = sum(kelvin / ROOM_KELVIN for kelvin in kelvins) / count
    mean_y = sum(errors) / count
    slope = (sum((kelvin / ROOM_KELVIN - mean_x) * (error - mean_y) for kelvin, error in zip(kelvins, errors))
             / sum((kelvin / ROOM_KELVIN - mean_x) ** 2 for kelvin in kelvins))
    constant = mean_y - slope * mean_x
    return constant, left, max(left) - min(left)


def tc_ppm(peak_to_peak_v):
    return 1e6 * peak_to_peak_v / (VNOM * SPAN)


def budget_rows(geometry, sigmas, slopes):
    """One row per device, per group and for the whole core: 1 sigma of VREF at 27 C, its constant part and the
    trimmed TC it leaves at 1 and 3 sigma. Devices are independent, so groups add in quadrature."""
    by_unit = {(row["kind"], row["w_um"], row["l_um"]): row["sigma_mc_mv"] for row in sigmas}
    rows = []
    total = {"room": 0.0, "constant": 0.0, "pp": 0.0}
    for group, members in GROUPS:
        sums = {"room": 0.0, "constant": 0.0, "pp": 0.0}
        for device in members:
            entry = geometry[device]
            try:
                sigma = by_unit[entry["unit"]] / math.sqrt(entry["units"])
            except KeyError:
                raise AnalysisError(f"no threshold sigma for the unit of {device}") from None
            errors = [slope * sigma for slope in slopes[device]]
            constant, _, pp = residual(errors)
            room = errors[TEMPS.index(int(ROOM))]
            kind, width, length = entry["unit"]
            rows.append({"group": group, "device": device, "units": entry["units"],
                         "unit": f"{width:g}/{length:g}", "area_um2": entry["units"] * width * length,
                         "sigma_vt_mv": sigma, "s_m40": slopes[device][0], "s_27": slopes[device][1],
                         "s_100": slopes[device][2], "vref_27_mv": room, "constant_mv": constant,
                         "trimmed_pp_mv": pp, "tc_1sigma": tc_ppm(1e-3 * pp), "tc_3sigma": 3 * tc_ppm(1e-3 * pp)})
            for key, value in (("room", room), ("constant", constant), ("pp", pp)):
                sums[key] += value ** 2
        rows.append(summary_row(group, sums))
        for key in total:
            total[key] += sums[key]
    rows.append(summary_row("core", total))
    return rows


def summary_row(group, sums):
    pp = math.sqrt(sums["pp"])
    return {"group": group, "device": "all", "units": "", "unit": "", "area_um2": float("nan"),
            "sigma_vt_mv": float("nan"), "s_m40": float("nan"), "s_27": float("nan"), "s_100": float("nan"),
            "vref_27_mv": math.sqrt(sums["room"]), "constant_mv": math.sqrt(sums["constant"]), "trimmed_pp_mv": pp,
            "tc_1sigma": tc_ppm(1e-3 * pp), "tc_3sigma": 3 * tc_ppm(1e-3 * pp)}


def core_transresistance(design, core="A"):
    """VREF per unit of collector-current difference, by hand from the design table: both stacks see V2BG, each
    pair of junctions has 2 VT / I, and R3 carries both stack currents."""
    try:
        r1 = 1e3 * design["R1A+R1B"]
        r3 = 1e3 * design[f"core {core} R3"]
        ratio = design[f"core {core} R4"] / design[f"core {core} R5"]
    except KeyError as error:
        raise AnalysisError(f"design table has no {error.args[0]}") from None
    junctions = 2 * thermal(ROOM) / CORE_CURRENT
    gain = (r1 / junctions) / (junctions * (1 + r1 / junctions) + r3 * (2 + r1 / junctions))
    return (1 + ratio) / gain


def hand_rows(values, geometry, design, slopes):
    """The moves of VREF at 27 C for MPS3 and MNM3 against the device's transconductance times the offset times
    the core's transresistance; a raised gate cuts MPS3's current and adds to MNM3's, and both lower VREF.
    MNM3's transconductance is cut by the rppd under it, whose value is its voltage over the device's current, and
    whose voltage also raises the threshold through the body."""
    resistance = core_transresistance(design)
    mirror = values["gm_mnm3_unit"] * geometry["mnm3"]["units"]
    body = values["gmb_mnm3_unit"] * geometry["mnm3"]["units"]
    current = values["ids_mnm3_unit"] * geometry["mnm3"]["units"]
    if current <= 0:
        raise AnalysisError(f"MNM3 carries {current} A")
    degeneration = values["v_n3"] / current
    rows = []
    for device, gm in (("mps3", values["gm_mps3_unit"] * geometry["mps3"]["units"]),
                       ("mnm3", mirror / (1 + (mirror + body) * degeneration))):
        hand = -gm * resistance
        bench = slopes[device][TEMPS.index(int(ROOM))]
        error = bench / hand - 1
        rows.append({"device": device, "bench": bench, "hand": hand, "error": error,
                     "status": "met" if abs(error) <= HAND_LIMIT else "miss"})
    return rows


def merge_sweeps(hot, cold, source):
    """VREF of both cores on GRID and at 27 C from the two wrdata files of core_trim, each swept from 27 C in 1 C
    steps."""
    names = ("temp-sweep", "vrefa", "vrefb")
    tables = {"hot": parse_table(hot, names, f"{source}/hot.txt"),
              "cold": parse_table(cold, names, f"{source}/cold.txt")}
    for name, last in (("hot", GRID[-1]), ("cold", GRID[0])):
        temps = [round(value, 6) for value in tables[name]["temp-sweep"]]
        step = 1 if last > ROOM else -1
        if temps != [float(temp) for temp in range(int(ROOM), last + step, step)]:
            raise AnalysisError(f"{source}/{name}.txt: temperatures are not {ROOM:g} to {last} C in steps of 1")
    points = {}
    for table in tables.values():
        for index, temp in enumerate(table["temp-sweep"]):
            points[round(temp)] = (table["vrefa"][index], table["vrefb"][index])
    return {name: [(temp, points[temp][column]) for temp in GRID] + [(ROOM, points[int(ROOM)][column])]
            for column, name in enumerate(("vrefa", "vrefb"))}


def box_tc(curve):
    values = [value for _, value in curve]
    return tc_ppm(max(values) - min(values))


def trimmed(curves, correction):
    """The larger core with a PTAT correction worth `correction` at 27 C added to both cores."""
    return [(temp, max(a, b) + correction * (temp + KELVIN) / ROOM_KELVIN)
            for (temp, a), (_, b) in zip(curves["vrefa"], curves["vrefb"])]


def room_value(curve):
    return next(value for temp, value in curve if temp == ROOM)


def codes(nominal, step=TRIM_STEP, count=TRIM_CODES, centre=TRIM_CENTRE):
    """Corrections at 27 C of the codes, centred on the larger core's expected mean above the nominal one."""
    base = VNOM - (nominal + centre)
    return [base + (index - (count - 1) / 2) * step for index in range(count)]


def trim_row(seed, curves, corrections):
    larger = max(room_value(curves["vrefa"]), room_value(curves["vrefb"]))
    ideal = VNOM - larger
    code = min(range(len(corrections)), key=lambda index: abs(larger + corrections[index] - VNOM))
    half = (corrections[1] - corrections[0]) / 2 if len(corrections) > 1 else 0.0
    outside = not corrections[0] - half <= ideal <= corrections[-1] + half
    tc_ideal = box_tc(trimmed(curves, ideal))
    tc_code = box_tc(trimmed(curves, corrections[code]))
    return {"seed": seed, "vref_a_27": room_value(curves["vrefa"]), "vref_b_27": room_value(curves["vrefb"]),
            "holder": "A" if room_value(curves["vrefa"]) >= room_value(curves["vrefb"]) else "B",
            "tc_ideal": tc_ideal, "code": code, "vref_27_trimmed": larger + corrections[code], "tc_code": tc_code,
            "outside_range": "yes" if outside else "no",
            "status": "met" if tc_code <= TC_LIMIT else "miss", "reason": "-" if tc_code <= TC_LIMIT else
            f"tc with code {code} over {TC_LIMIT:g} ppm/C"}


def error_row(seed, message):
    return {"seed": seed, "vref_a_27": float("nan"), "vref_b_27": float("nan"), "holder": "-",
            "tc_ideal": float("nan"), "code": "-", "vref_27_trimmed": float("nan"), "tc_code": float("nan"),
            "outside_range": "-", "status": "error", "reason": message}


def percentile(values, share):
    """The least value that `share` of the values do not exceed."""
    ordered = sorted(values)
    return ordered[max(0, math.ceil(share * len(ordered)) - 1)]


def trim_summary(rows, corrections, nominal):
    """Shares above the limit (a sample without a result counts as above), worst TCs, range and spreads."""
    count = len(rows)
    if not count:
        raise AnalysisError("no samples")
    good = [row for row in rows if row["status"] != "error"]
    above_ideal = sum(row["status"] == "error" or row["tc_ideal"] > TC_LIMIT for row in rows)
    above_code = sum(row["status"] != "met" for row in rows)
    summary = {"samples": count, "no_result": count - len(good), "share_ideal": above_ideal / count,
               "share_code": above_code / count,
               "worst_tc_ideal": max((row["tc_ideal"] for row in good), default=float("nan")),
               "worst_tc_code": max((row["tc_code"] for row in good), default=float("nan")),
               "tc_p99_code": percentile([row["tc_code"] if row["status"] != "error" else float("inf")
                                          for row in rows], 0.99),
               "range_low_mv": 1e3 * corrections[0], "range_high_mv": 1e3 * corrections[-1],
               "step_mv": 1e3 * (corrections[1] - corrections[0]),
               "outside_range": sum(row["outside_range"] == "yes" for row in good),
               "worst_vref_error_mv": max((1e3 * abs(row["vref_27_trimmed"] - VNOM) for row in good),
                                          default=float("nan")),
               "nominal_27": nominal}
    for key, name in (("a", "vref_a_27"), ("b", "vref_b_27")):
        values = [row[name] for row in good]
        summary[f"sigma_{key}_mv"] = 1e3 * statistics.stdev(values) if len(values) > 1 else float("nan")
    larger = [max(row["vref_a_27"], row["vref_b_27"]) for row in good]
    summary["larger_mean_mv"] = 1e3 * (statistics.mean(larger) - nominal) if larger else float("nan")
    summary["larger_sigma_mv"] = 1e3 * statistics.stdev(larger) if len(larger) > 1 else float("nan")
    summary["status"] = "met" if summary["share_code"] <= SHARE_LIMIT else "miss"
    return summary


STUDY_STEPS = (4e-3, 5e-3, 6e-3, 7e-3, 8e-3)


def step_rows(curves, nominal, steps=STUDY_STEPS):
    """The same samples trimmed by 16 codes at each step: the share above the limit, the samples beyond the codes
    and the 99th percentile of the TC. A sample without curves counts above the limit at every step."""
    rows = []
    for step in steps:
        corrections = codes(nominal, step)
        trimmed = [error_row(seed, "no result") if found is None else trim_row(seed, found, corrections)
                   for seed, found in curves.items()]
        summary = trim_summary(trimmed, corrections, nominal)
        rows.append({"step_mv": 1e3 * step, "share_code": summary["share_code"],
                     "outside_range": summary["outside_range"], "tc_p99_code": summary["tc_p99_code"],
                     "range_low_mv": summary["range_low_mv"], "range_high_mv": summary["range_high_mv"]})
    return rows


def run_trim_sample(body, corner, seed, folder):
    """Seed 0 is the nominal pair without mismatch; any other seed draws the kit's mismatch sections."""
    extra = (f".option seed={seed}",) if seed else ()
    deck = corner_deck(body, dict(corner, vdd=STUDY_VDD, mismatch=bool(seed)), None, extra)
    try:
        return read_sweeps(deck, folder)
    except AnalysisError as error:
        first = error
    for index, option in enumerate(RETRIES, 1):
        try:
            curves = read_sweeps(with_option(deck, option), os.path.join(folder, f"retry_{index}"))
        except AnalysisError:
            continue
        print(f"{folder}: no result from the default start, found with .option {option}")
        return curves
    raise first


def read_sweeps(deck, folder):
    run_deck(deck, folder)
    texts = []
    for name in ("hot.txt", "cold.txt"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise AnalysisError(f"{folder}: ngspice wrote no {name}")
        with open(path) as stream:
            texts.append(stream.read())
    return merge_sweeps(*texts, folder)


def typical_corner(limits):
    found = [corner for corner in corners(limits) if corner["name"] == STUDY_CORNER]
    if not found:
        raise AnalysisError(f"{limits}: no corner named {STUDY_CORNER}")
    return found[0]


def verdict(kind, failed, pending):
    if not failed:
        return 0, "met"
    if PENDING[kind] in pending:
        return 0, f"open, listed as {PENDING[kind]}"
    return 1, "missed and not listed in signoff/pending"


UNIT_COLUMNS = ("kind", "w_um", "l_um", "samples", "sigma_mc_mv", "sigma_hand_mv", "ratio", "status")
BUDGET_COLUMNS = ("group", "device", "units", "unit", "area_um2", "sigma_vt_mv", "s_m40", "s_27", "s_100",
                  "vref_27_mv", "constant_mv", "trimmed_pp_mv", "tc_1sigma", "tc_3sigma")
HAND_COLUMNS = ("device", "bench", "hand", "error", "status")
TRIM_COLUMNS = ("seed", "vref_a_27", "vref_b_27", "holder", "tc_ideal", "code", "vref_27_trimmed", "tc_code",
                "outside_range", "status", "reason")
SUMMARY_COLUMNS = ("samples", "no_result", "share_ideal", "share_code", "worst_tc_ideal", "worst_tc_code",
                   "tc_p99_code", "range_low_mv", "range_high_mv", "step_mv", "outside_range", "worst_vref_error_mv",
                   "nominal_27", "sigma_a_mv", "sigma_b_mv", "larger_mean_mv", "larger_sigma_mv", "status")
STEP_COLUMNS = ("step_mv", "range_low_mv", "range_high_mv", "share_code", "outside_range", "tc_p99_code")
NOTE = "written by python -m analysis.mismatch, do not edit"


def study(args):
    with open(args.netlist) as stream:
        geometry = devices(stream.read(), args.netlist)
    with open(args.deck) as stream:
        body = stream.read()
    pending = pending_keys(args.pending)
    sigmas = run_units(geometry, os.path.join(args.run, "units"), args.unit_samples)
    values = run_offsets(body, typical_corner(args.limits), os.path.join(args.run, "offsets"), args.jobs)
    slopes = sensitivities(values)
    budget = budget_rows(geometry, sigmas, slopes)
    checks = hand_rows(values, geometry, read_design(args.design), slopes)
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, "mismatch_units.csv"), sigmas, UNIT_COLUMNS, NOTE)
    write_csv(os.path.join(args.out, "mismatch_budget.csv"), budget, BUDGET_COLUMNS, NOTE)
    show(sigmas, UNIT_COLUMNS)
    show(budget, BUDGET_COLUMNS)
    for row in checks:
        print(f"hand check {row['device']} at 27 C: bench {row['bench']:.4f} mV/mV, hand {row['hand']:.4f} mV/mV "
              f"({100 * row['error']:+.1f} %) {row['status']}")
    status = 0
    for kind, rows in (("units", sigmas), ("offsets", checks)):
        code, word = verdict(kind, any(row["status"] != "met" for row in rows), pending)
        print(f"mismatch {kind}: {word}")
        status = max(status, code)
    return status


def trim(args):
    with open(args.deck) as stream:
        body = stream.read()
    pending = pending_keys(args.pending)
    corner = typical_corner(args.limits)
    nominal_curves = run_trim_sample(body, corner, 0, os.path.join(args.run, "trim", "nominal"))
    nominal = max(room_value(nominal_curves["vrefa"]), room_value(nominal_curves["vrefb"]))
    corrections = codes(nominal, args.step)

    def one(seed):
        try:
            return seed, run_trim_sample(body, corner, seed, os.path.join(args.run, "trim", f"seed_{seed}")), None
        except AnalysisError as error:
            return seed, None, f"no result: {error}"

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, range(1, args.samples + 1)))
    rows = [error_row(seed, message) if curves is None else trim_row(seed, curves, corrections)
            for seed, curves, message in results]
    summary = trim_summary(rows, corrections, nominal)
    steps = step_rows({seed: curves for seed, curves, _ in results}, nominal)
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, "core_trim.csv"), rows, TRIM_COLUMNS, NOTE)
    write_csv(os.path.join(args.out, "core_trim_summary.csv"), [summary], SUMMARY_COLUMNS, NOTE)
    write_csv(os.path.join(args.out, "core_trim_steps.csv"), steps, STEP_COLUMNS, NOTE)
    show(rows, TRIM_COLUMNS)
    print(f"samples {summary['samples']}, no result {summary['no_result']}")
    print(f"above {TC_LIMIT:g} ppm/C: ideal trim {summary['share_ideal']:.2%}, {TRIM_CODES} codes "
          f"{summary['share_code']:.2%}")
    print(f"worst tc: ideal trim {summary['worst_tc_ideal']:.2f} ppm/C, codes {summary['worst_tc_code']:.2f} ppm/C; "
          f"99 % of samples with codes within {summary['tc_p99_code']:.2f} ppm/C")
    print(f"trim range {summary['range_low_mv']:+.1f} to {summary['range_high_mv']:+.1f} mV at 27 C in steps of "
          f"{summary['step_mv']:.1f} mV, {summary['outside_range']} samples outside it")
    print(f"vref at 27 C: sigma core A {summary['sigma_a_mv']:.2f} mV, core B {summary['sigma_b_mv']:.2f} mV, "
          f"larger core {summary['larger_mean_mv']:+.2f} mV from nominal, sigma {summary['larger_sigma_mv']:.2f} mV")
    for row in steps:
        print(f"codes {row['step_mv']:.0f} mV apart ({row['range_low_mv']:+.1f} to {row['range_high_mv']:+.1f} mV): "
              f"{row['share_code']:.2%} above {TC_LIMIT:g} ppm/C, {row['outside_range']} samples outside, 99 % within "
              f"{row['tc_p99_code']:.2f} ppm/C")
    code, word = verdict("trim", summary["status"] != "met" or summary["no_result"], pending)
    print(f"mismatch trim: {word}")
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.mismatch")
    parser.add_argument("kind", choices=("study", "trim"))
    parser.add_argument("--deck", required=True)
    parser.add_argument("--netlist", default="build/netlist/core_a.spice", help="core whose devices are studied")
    parser.add_argument("--limits", default="signoff/bandgap.limits.toml")
    parser.add_argument("--design", default="analysis/tables/design.csv")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", default="build/mismatch")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--unit-samples", type=int, default=UNIT_SAMPLES)
    parser.add_argument("--samples", type=int, default=4, help="mismatch samples of the trim series")
    parser.add_argument("--step", type=float, default=TRIM_STEP, help="trim step at 27 C, V")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, each in its own folder")
    args = parser.parse_args(argv)
    try:
        if args.samples < 1 or args.unit_samples < 2:
            raise AnalysisError("too few samples asked for")
        return study(args) if args.kind == "study" else trim(args)
    except (AnalysisError, OSError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
