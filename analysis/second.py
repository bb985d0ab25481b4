import argparse
import math
import os
import sys

from . import handover
from .core_bench import loop_names
from .ngspice import AnalysisError, corner_deck, run_bench, run_tables, subckt_span, with_control
from .records import corners, write_csv

CORNER = "fast"
TEMP = 100
# each catches a factor of 2 either way. 20 % holds the scatter of a derivative over 1 uV steps, and 10 % the copy
# of MPJY's current through MNQD and MNQ, whose drains sit at other voltages; 5 % of the margin is about 2.5 degrees
TOLERANCE = {"gain": 0.2, "leak": 0.1, "margin": 0.05, "exit": 0.1}
FIRST = {"gain": "build/bench/core_loop.spice", "leak": "build/bench/core_startup.spice",
         "margin": "build/bench/bandgap_loop.spice", "exit": "build/tables/block_exit.csv"}
QUANTITY = {"gain": "gain from V2BG to X", "leak": "MPJY off current, pA",
            "margin": "two-core phase margin into 5 pF, degrees", "exit": "exit from OFFA"}
COLUMNS = ("quantity", "first", "second", "ratio", "tolerance", "status")
# MPJY's gate and drain at the start-up bench's operating point
TERMINALS = ("let mpjy_vsg = v(vdd) - v(x1.j)", "let mpjy_drain = v(x1.nq)", "print mpjy_vsg mpjy_drain")


def compare(kind, first, second):
    """The second figure against the first, met when their ratio lies within the tolerance of 1."""
    if not first > 0 or not second > 0:
        raise AnalysisError(f"{kind}: first {first}, second {second}, both must be positive")
    ratio = second / first
    return {"quantity": QUANTITY[kind], "first": first, "second": second, "ratio": ratio,
            "tolerance": TOLERANCE[kind], "status": "met" if abs(ratio - 1) <= TOLERANCE[kind] else "miss"}


def with_terminals(deck):
    if deck.count("\nop\n") != 1:
        raise AnalysisError("the start-up deck has no single op")
    return deck.replace("\nop\n", "\nop\n" + "\n".join(TERMINALS) + "\n")


def gain(first_body, body, corner, folder):
    loop = run_bench(corner_deck(first_body, corner, TEMP), os.path.join(folder, "core_loop"), loop_names())
    sweep = run_bench(corner_deck(body, corner, TEMP), os.path.join(folder, "core_gain_dc"),
                      ("x_op", "gain_dc", "gate_gain_dc"))
    print(f"core_loop gain_x_a {loop['gain_x_a']:.6g} at 0.1 Hz, loop gain {loop['loop_db_a5']:.4g} dB")
    print(f"core_gain_dc gain_dc {sweep['gain_dc']:.6g} where X crosses {sweep['x_op']:.6g} V, "
          f"gain from the gate {sweep['gate_gain_dc']:.6g}")
    return compare("gain", loop["gain_x_a"], sweep["gain_dc"])


def leak(first_body, body, corner, folder):
    startup = run_bench(corner_deck(with_terminals(first_body), corner, TEMP), os.path.join(folder, "core_startup"),
                        ("leak_pd_pa", "mpjy_vsg", "mpjy_drain"))
    terminals = f".param vsg={startup['mpjy_vsg']:.6e} vdrain={startup['mpjy_drain']:.6e}"
    lone = run_bench(corner_deck(body, corner, TEMP, (terminals,)), os.path.join(folder, "pmos_leak"), ("leak_pa",))
    print(f"core_startup leak_pd_pa {startup['leak_pd_pa']:.6g}, MPJY at VSG {1e3 * startup['mpjy_vsg']:.4g} mV "
          f"with its drain at {startup['mpjy_drain']:.4g} V")
    print(f"pmos_leak leak_pa {lone['leak_pa']:.6g} at the same terminal voltages")
    return compare("leak", startup["leak_pd_pa"], lone["leak_pa"])


PROBE = ("Vprobe VREF VPROBE dc 0 ac 0", "Iprobe VSS VPROBE dc 0 ac 0")
PROBE_FILE = "probe.txt"
PROBE_NAMES = ("frequency", "t_re", "t_im")


def probe_deck(body):
    """The block closed, with a voltage source between VREF and the top of R24 and a current source into R24's top."""
    lines = body.splitlines()
    start, end = subckt_span(lines, "bandgap")
    found = [index for index in range(start, end) if lines[index].split()[:2] == ["XR24", "VREF"]]
    if len(found) != 1:
        raise AnalysisError(f"'.subckt bandgap' holds {len(found)} XR24 lines from VREF, expected one")
    if any("vprobe" in line.lower().split() for line in lines[start:end]):
        raise AnalysisError("'.subckt bandgap' already has a node VPROBE")
    words = lines[found[0]].split()
    words[1] = "VPROBE"
    lines[found[0]:found[0] + 1] = [" ".join(words), *PROBE]
    return "\n".join(lines) + "\n"


def probe_control():
    """Voltage, then current injection (Middlebrook), and T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    return [".control", "set num_threads=1", "op",
            "alter @v.x1.vprobe[acmag] = 1", handover.AC,
            "let tv = -v(vref) / v(x1.vprobe)",
            "alter @v.x1.vprobe[acmag] = 0", "alter @i.x1.iprobe[acmag] = 1", handover.AC,
            "let ti = -i(v.x1.vprobe) / (i(v.x1.vprobe) + 1)",
            "let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)",
            "let t_re = real(t)", "let t_im = imag(t)",
            "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
            f"wrdata {PROBE_FILE} t_re t_im", ".endc"]


def margin(first_body, body, corner, folder):
    """The handover bench's T_A + T_B at 5 pF against a probe at VREF of the closed block, same corner and temperature."""
    devices = handover.output_devices(first_body)
    broken = handover.break_loops(first_body)
    files = {handover.ac_file(load, core): handover.AC_NAMES for load in handover.LOADS for core in handover.CORES}
    values, tables = run_tables(corner_deck(with_control(broken, handover.ac_control(devices)), corner, TEMP),
                                os.path.join(folder, "bandgap_loop"), files, handover.OP_NAMES)
    first = handover.loop_row(corner, math.nan, TEMP, 5, values, tables[handover.ac_file(5, "a")],
                              tables[handover.ac_file(5, "b")])
    _, probed = run_tables(corner_deck(with_control(probe_deck(body), probe_control()), corner, TEMP),
                           os.path.join(folder, "probe"), {PROBE_FILE: PROBE_NAMES})
    table = probed[PROBE_FILE]
    found = handover.margin(table["frequency"], [complex(real, imag) for real, imag in zip(table["t_re"],
                                                                                          table["t_im"])])
    if found is None:
        raise AnalysisError("the probed loop gain starts under unity")
    print(f"bandgap_loop T_A + T_B: {first['phase_margin']:.4g} deg at {first['ugf_khz']:.4g} kHz")
    print(f"probe at VREF: {found[1]:.4g} deg at {found[0] / 1e3:.4g} kHz")
    return compare("margin", first["phase_margin"], found[1])


EXIT_FIGURES = ("settle_us", "late_error_pct", "vce_peak_v")
EXIT_DROP_US = 10.0
EXIT_VCE = ("an3", "an2", "an4", "an1", "al3", "ab1", "ab5", "bn3", "bn2", "bn4", "bn1", "bl3", "bb1", "bb5")


def exit_first(text, corner, temp):
    """The exit bench's row for OFFA at the corner and temperature, from its table."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise AnalysisError("exit table: empty")
    header = lines[0].split(",")
    for line in lines[1:]:
        row = dict(zip(header, line.split(",")))
        if (row.get("corner"), row.get("temp"), row.get("input")) == (corner, str(temp), "OFFA"):
            try:
                return {name: float(row[name]) for name in EXIT_FIGURES}
            except (KeyError, ValueError):
                raise AnalysisError(f"exit table: {line!r} is not a row of figures") from None
    raise AnalysisError(f"exit table: no row for OFFA at {corner} and {temp} C")


def exit_second(first_text, body, corner, folder):
    """Settling, late error and VCE peak of the exit from OFFA, the bench's vector figures against measure
    statements in a run of its own; each must agree within 10 %."""
    first = exit_first(first_text, corner["name"], TEMP)
    second = run_bench(corner_deck(body, corner, TEMP), os.path.join(folder, "exit_check"),
                       ("final_v", "settle_at", "late_error") + tuple(f"vce_{name}_max" for name in EXIT_VCE))
    measured = {"settle_us": 1e6 * second["settle_at"] - EXIT_DROP_US, "late_error_pct": 100 * second["late_error"],
                "vce_peak_v": max(second[f"vce_{name}_max"] for name in EXIT_VCE)}
    rows = []
    for name in EXIT_FIGURES:
        row = compare("exit", first[name], measured[name])
        row["quantity"] = f"exit from OFFA, {name}"
        print(f"{name}: {first[name]:.6g} from the exit bench, {measured[name]:.6g} by measure")
        rows.append(row)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.second")
    parser.add_argument("kind", choices=("gain", "leak", "margin", "exit"))
    parser.add_argument("--deck", required=True)
    parser.add_argument("--first", help="deck of the bench that gave the first figure")
    parser.add_argument("--limits", default="signoff/bandgap.limits.toml")
    parser.add_argument("--run", default="build/second")
    parser.add_argument("--out", default="build/tables")
    args = parser.parse_args(argv)
    try:
        with open(args.first or FIRST[args.kind]) as stream:
            first_body = stream.read()
        with open(args.deck) as stream:
            body = stream.read()
        chosen = [corner for corner in corners(args.limits) if corner["name"] == CORNER]
        if not chosen:
            raise AnalysisError(f"{args.limits}: no corner named {CORNER}")
        check = {"gain": gain, "leak": leak, "margin": margin, "exit": exit_second}[args.kind]
        found = check(first_body, body, chosen[0], os.path.join(args.run, args.kind))
        rows = found if isinstance(found, list) else [found]
    except (AnalysisError, OSError) as error:
        print(f"second: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    write_csv(os.path.join(args.out, f"second_{args.kind}.csv"), rows, COLUMNS,
              "written by python -m analysis.second, do not edit")
    for row in rows:
        print(f"second {row['quantity']} at {CORNER}, {TEMP} C: ratio {row['ratio']:.4f}, "
              f"tolerance {100 * row['tolerance']:.0f} %, {row['status']}")
    return 0 if all(row["status"] == "met" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
