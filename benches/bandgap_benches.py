"""Types out the block's testbenches, whose control blocks name every npn13G2 and source unit of both cores."""

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "blocks", "bandgap"))

from core import SEGMENTS, read_design  # noqa: E402
from block import BALANCE_BITS, BALANCE_SWITCH_FINGERS, BALANCE_SWITCH_L, BALANCE_SWITCH_W, SWITCH_L, SWITCH_W  # noqa: E402,E501
NOTE = "written by benches/bandgap_benches.py"

CORES = ("xa", "xb")
UNITS = 4
RATIO = 5
SOURCE_UNITS = 12
OUTPUT_UNITS = 6
# nets of the block that a core's ports reach
V2BG = {"xa": "x1.v2bg_a", "xb": "x1.v2bg_b"}
R3T = {"xa": "x1.r3t_a", "xb": "x1.r3t_b"}
# the tc bench's middle code, taken where a bench needs one code only, and the balance code of the nominal design
MIDDLE_CODE = 7
BALANCE_CENTRE = 64
BALANCE_LAST = 2 ** BALANCE_BITS - 1
BALANCE_STEP_MV = read_design(SEGMENTS)["balance step"]
TRIM_STEP_MV = 8.0


def net(core, name):
    return f"x1.{core}.{name}"


def vce_terms(core):
    """Collector and emitter of each npn13G2 group of a core, by node: (label, collector, emitter)."""
    return [("n3", net(core, "c3"), net(core, "e3")), ("n2", net(core, "e3"), net(core, "e")),
            ("n4", net(core, "c4"), net(core, "e4")), ("n1", net(core, "e4"), net(core, "e1")),
            ("l3", net(core, "c3"), V2BG[core]), ("b1", net(core, "nb1"), None),
            ("b5", net(core, "nc5"), net(core, "eb5"))]


def difference(top, bottom):
    return f"v({top})" if bottom is None else f"v({top}) - v({bottom})"


def device(core, kind, name):
    model = {"q": "qnpn13g2", "p": "nsg13_hv_pmos", "n": "nsg13_hv_nmos"}[kind]
    return f"@{'n' if kind in 'pn' else 'q'}.x1.{core}.x{name}.{model}"


def collector(core, prefix, count):
    return " + ".join(f"{device(core, 'q', f'q{prefix}_{index}')}[ic]" for index in range(1, count + 1))


def emitter(core, prefix, count):
    return " + ".join(f"{device(core, 'q', f'q{prefix}_{index}')}[ie]" for index in range(1, count + 1))


def source(core):
    return " + ".join(f"{device(core, 'p', f'mps3_{index}')}[ids]" for index in range(1, SOURCE_UNITS + 1))


def bias(core):
    return f"{device(core, 'p', 'mpb2')}[ids]"


def greatest(name, terms):
    """name becomes the largest of the vectors given, by (a + b + |a - b|) / 2."""
    lines = [f"let {name} = {terms[0]}"]
    lines += [f"let {name} = ({name} + {term} + abs({name} - {term})) / 2" for term in terms[1:]]
    return lines


def least(name, terms):
    lines = [f"let {name} = {terms[0]}"]
    lines += [f"let {name} = ({name} + {term} - abs({name} - {term})) / 2" for term in terms[1:]]
    return lines


TRIM = """* trim code on TRIM[3:0], each bit at the supply node or VSS at a whole code, so that the bits ramp with the supply;
* between codes n and n + 1 the bits move together over the middle half, so that a dc sweep of the code steps through
* small changes only
Vcode code 0 {code}
Bt0 tr0 0 V=v(vdd)*((1-ramp(v(code)))*(floor(v(code))-2*floor(floor(v(code))/2))+ramp(v(code))*(floor(v(code))+1-2*floor((floor(v(code))+1)/2)))
Bt1 tr1 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/2)-2*floor(floor(v(code))/4))+ramp(v(code))*(floor((floor(v(code))+1)/2)-2*floor((floor(v(code))+1)/4)))
Bt2 tr2 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/4)-2*floor(floor(v(code))/8))+ramp(v(code))*(floor((floor(v(code))+1)/4)-2*floor((floor(v(code))+1)/8)))
Bt3 tr3 0 V=v(vdd)*((1-ramp(v(code)))*(floor(floor(v(code))/8)-2*floor(floor(v(code))/16))+ramp(v(code))*(floor((floor(v(code))+1)/8)-2*floor((floor(v(code))+1)/16)))"""
# the ramp between codes, as a function of the B-sources
RAMP = ".func ramp(c) {max(0, min(1, 2*(c-floor(c))-0.5))}"

# balance code on BAL[6:0], each bit at the supply node or VSS; the code only ever steps, so it needs no ramp
BALANCE = "* balance code on BAL[6:0] at the supply node or VSS\nVbal bal 0 {code}\n" + "\n".join(
    f"Bb{bit} bl{bit} 0 V=v(vdd)*(floor((v(bal)+0.25)/{2 ** bit})-2*floor((v(bal)+0.25)/{2 ** (bit + 1)}))"
    for bit in range(BALANCE_BITS))

# test inputs OFFA and OFFB at the supply node while their state source stands at 1
TEST_INPUTS = """* test inputs, low in use
Vsa sa 0 {offa}
Vsb sb 0 {offb}
Boffa offa 0 V=v(vdd)*v(sa)
Boffb offb 0 V=v(vdd)*v(sb)"""


def inputs(code, balance=BALANCE_CENTRE, offa="0", offb="0"):
    """Trim code, balance code and test inputs of the block, all driven from the supply node."""
    return [RAMP, TRIM.format(code=code), BALANCE.format(code=balance), TEST_INPUTS.format(offa=offa, offb=offb)]

# points of the code sweep between whole codes
CODE_STEPS = 16

# leg 2 and the clamp's diode off, as in every bench of the core
NODESET = ".nodeset " + " ".join(f"v(x1.{core}.j)={{vdd}} v(x1.{core}.nq)=0 v(x1.{core}.cl)=0" for core in CORES)


def choose_code():
    """The 16 codes as one dc sweep of the code source, which keeps the mismatch draw and starts each code from the
    one before, then Vcode altered to the code nearest 2.500 V."""
    return [
        f"dc vcode 0 15 {1 / CODE_STEPS}",
        "let vref_code = v(vref)",
        "let trim_code = 0",
        "let index = 1",
        "while index < 16",
        f"  if abs(vref_code[{CODE_STEPS} * index] - 2.5) < abs(vref_code[{CODE_STEPS} * trim_code] - 2.5)",
        "    let trim_code = index",
        "  end",
        "  let index = index + 1",
        "end",
        "let vref_first_v = vref_code[0]",
        f"let vref_last_v = vref_code[{15 * CODE_STEPS}]",
        "print vref_first_v vref_last_v trim_code",
        'set trim_code = "$&trim_code"',
        "alter vcode dc = $trim_code"]


# a reading of VREF outside this band is garbled
READING_BAND = (0.5, 3.6)


def reading(code):
    """VREF at a balance code from an operating point of its own; a reading that is missing or off the band marks
    the search broken."""
    return [f"alter vbal dc = {code}", "destroy all", "op", "let reading = v(vref)", "set readable = 0",
            f"if reading gt {READING_BAND[0]} and reading lt {READING_BAND[1]}", "  set readable = 1", "end",
            "if $readable eq 0", "  set broken = 1", "  let reading = 0", "end", 'set reading = "$&reading"']


def pick(code, reading):
    return [f"set bal_code = {code}", f"set vref_b = {reading}"]


def nearer(first, first_reading, second, second_reading):
    """The code whose reading is nearer core A's, the first on a tie."""
    return [*pick(first, first_reading),
            f"if abs({second_reading} - $vref_a) lt abs({first_reading} - $vref_a)", *("  " + line for line in pick(
                second, second_reading)), "end"]


def indent(lines, depth=1):
    return ["  " * depth + line for line in lines]


def choose_codes():
    """Both codes at the run's temperature: with OFFB high, the trim code nearest 2.500 V on core A alone; with
    OFFA high, the balance code that puts core B nearest core A's reading. Core B falls as the balance code rises.
    The reading at the centre code and the designed step give an estimate, which one reading beside it confirms when
    the two bracket core A; otherwise a bisection finds the least code at or below core A, and that code or the one
    before is the nearer. A search with a reading missing or garbled prints no code and ends the run."""
    step = BALANCE_STEP_MV * 1e-3
    return [
        "alter vsb dc = 1",
        *choose_code(),
        "destroy all", "op",
        "let vref_a_v = v(vref)",
        'set vref_a = "$&vref_a_v"',
        "alter vsb dc = 0", "alter vsa dc = 1",
        "set broken = 0", "set found = 0", "set low = 0", f"set high = {BALANCE_LAST}",
        *reading(BALANCE_CENTRE),
        f"let estimate = floor({BALANCE_CENTRE} + ($reading - $vref_a) / {step:.6g} + 0.5)",
        "let estimate = estimate * (estimate gt 0)",
        f"let estimate = estimate + ({BALANCE_LAST} - estimate) * (estimate gt {BALANCE_LAST})",
        'set estimate = "$&estimate"',
        *reading("$estimate"),
        "set at_estimate = $reading",
        "if $at_estimate le $vref_a",
        "  if $estimate eq 0",
        "    set found = 1",
        *indent(pick(0, "$at_estimate"), 2),
        "  else",
        "    let before = $estimate - 1",
        '    set before = "$&before"',
        *indent(reading("$before"), 2),
        "    if $reading gt $vref_a",
        "      set found = 1",
        *indent(nearer("$estimate", "$at_estimate", "$before", "$reading"), 3),
        "    else",
        "      set high = $before",
        "    end",
        "  end",
        "else",
        f"  if $estimate eq {BALANCE_LAST}",
        "    set found = 1",
        *indent(pick(BALANCE_LAST, "$at_estimate"), 2),
        "  else",
        "    let after = $estimate + 1",
        '    set after = "$&after"',
        *indent(reading("$after"), 2),
        f"    if $reading le $vref_a or $after eq {BALANCE_LAST}",
        "      set found = 1",
        *indent(nearer("$after", "$reading", "$estimate", "$at_estimate"), 3),
        "    else",
        "      let next = $after + 1",
        '      set low = "$&next"',
        "    end",
        "  end",
        "end",
        "if $found eq 0",
        "  while $low < $high",
        "    let middle = floor(($low + $high) / 2)",
        '    set middle = "$&middle"',
        *indent(reading("$middle"), 2),
        "    if $reading le $vref_a",
        "      set high = $middle",
        "    else",
        "      let next = $middle + 1",
        '      set low = "$&next"',
        "    end",
        "  end",
        *indent(reading("$low")),
        "  set at_low = $reading",
        *indent(pick("$low", "$at_low")),
        "  if $low gt 0",
        "    let before = $low - 1",
        '    set before = "$&before"',
        *indent(reading("$before"), 2),
        *indent(nearer("$low", "$at_low", "$before", "$reading"), 2),
        "  end",
        "end",
        "if $broken eq 1",
        "  echo void: a reading of the balance search is missing or garbled",
        "  quit",
        "end",
        "echo trim_code = $trim_code",
        "echo bal_code = $bal_code",
        "echo vref_a_v = $vref_a",
        "echo vref_b_v = $vref_b",
        "let residual = 1e3 * ($vref_b - $vref_a)",
        'echo bal_residual_mv = "$&residual"',
        "* a code at an end of its range that leaves more than half a step flags a die that the code cannot reach",
        f"let at_end = (($bal_code eq 0) + ($bal_code eq {BALANCE_LAST})) * (abs(residual) gt {BALANCE_STEP_MV / 2:.6g})",
        'echo bal_at_end = "$&at_end"',
        f"let at_end = (($trim_code eq 0) + ($trim_code eq 15)) * (abs($vref_a - 2.5) gt {TRIM_STEP_MV / 2e3:g})",
        'echo trim_at_end = "$&at_end"',
        "alter vbal dc = $bal_code",
        "alter vsa dc = 0"]


def tc():
    return "\n".join([
        "* both codes at 27 C, each core read alone, then -40 to 100 C with them and both test inputs low; VREF into",
        "* 5 pF, IPTAT into 1 V",
        "Vdd vdd 0 {vdd}", "Vipt ipt 0 1", "Cl vref 0 5p", *inputs(0), NODESET,
        ".csparam mc_limit={tc_mc_limit}",
        ".control", "set num_threads=1",
        *choose_codes(),
        "destroy all", "op",
        "let vref_27_v = v(vref)",
        "print vref_27_v",
        "set vref_27 = $&vref_27_v",
        "dc temp -40 100 5",
        "meas dc vref_high max v(vref)",
        "meas dc vref_low min v(vref)",
        "meas dc vref_cold find v(vref) at=-40",
        "meas dc vref_hot find v(vref) at=100",
        "let tc_ppm = 1e6 * (vref_high - vref_low) / ($vref_27 * 140)",
        "let tc_within_mc_limit = tc_ppm le mc_limit",
        "print tc_ppm tc_within_mc_limit",
        ".endc"])


# the run's temperature, read back in the control block
THERMOMETER = "Btemp tnode 0 V=temper"


def code_at_27():
    """Both codes chosen at 27 C as in the tc bench, whatever the temperature of the run, which is then restored."""
    return ["op", "let run_temp = v(tnode)", "set run_temp = $&run_temp", "option temp=27", *choose_codes(),
            "option temp=$run_temp"]


# long-L sources on each core's bias line, by drain net; MPBL, the bleeder of leg 2's diode, is printed, not judged
LONG_SOURCES = (("mpb1", "g1"), ("mps3", "c3"), ("mps4", "c4"), ("mpv", "vcn"), ("mpk", "k"), ("mpsu2", "su2"))
BLEEDER = ("mpbl", "j")
LINE_ENDS = (3.0, 3.6)


def small_signal(supply):
    """Supply, loads, thermometer and the code source of the line, psrr and noise benches."""
    return [f"Vdd vdd 0 {supply}", "Vipt ipt 0 1", "Cl vref 0 5p", THERMOMETER, *inputs(0), NODESET]


def drains(core):
    """(device, drain node) of each long-L PMOS of a core; MPI of core A drives the IPTAT port."""
    found = [(name, net(core, node)) for name, node in LONG_SOURCES]
    if core == "xa":
        found.append(("mpi", "ipt"))
    return found


def line():
    low, high = LINE_ENDS
    lines = ["* code chosen at 27 C, then operating points at 3.0 and 3.6 V at the run's temperature with reltol 1e-5;",
             "* voltage across each long-L source at 3.0 V; VREF into 5 pF, IPTAT into 1 V",
             *small_signal("{vdd}"), ".control", "set num_threads=1", *code_at_27(),
             "* the tight tolerance needs more iterations for the first operating point at some corners",
             "option reltol=1e-5 itl1=400",
             f"dc vdd {low} {high} {high - low:.1f}",
             "let vref_low_v = v(vref)[0]", "let vref_high_v = v(vref)[1]",
             f"let line_signed_mv_per_v = 1e3 * (vref_high_v - vref_low_v) / {high - low:.1f}",
             "let line_mv_per_v = abs(line_signed_mv_per_v)",
             "let line_temp_c = v(tnode)[0]",
             "print line_temp_c vref_low_v vref_high_v line_signed_mv_per_v line_mv_per_v"]
    names = []
    for core in CORES:
        for name, node in drains(core) + [(BLEEDER[0], net(core, BLEEDER[1]))]:
            names.append(f"source_{core[1]}_{name}_v")
            lines.append(f"let {names[-1]} = v(vdd)[0] - v({node})[0]")
    lines += ["print " + " ".join(names), ".endc"]
    return "\n".join(lines)


def psrr():
    return "\n".join([
        "* code chosen at 27 C, then .ac from 0.1 Hz to 1 MHz with 1 V on VDD, which the trim bits follow;",
        "* VREF into 5 pF, IPTAT into 1 V",
        *small_signal("dc {vdd} ac 1"), ".control", "set num_threads=1", *code_at_27(),
        "ac dec 20 0.1 1meg",
        "meas ac psrr_10hz_db find vdb(vref) at=10",
        "meas ac psrr_0p1hz_db find vdb(vref) at=0.1",
        "let psrr_db = vdb(vref)",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "wrdata psrr_curve.txt psrr_db",
        ".endc"])


def noise():
    return "\n".join([
        "* code chosen at 27 C, then the output noise density from 0.1 Hz to 1 kHz, the noise integrated from 0.1 to",
        "* 10 Hz, and every generator's share at 1 Hz; VREF into 5 pF, IPTAT into 1 V",
        *small_signal("dc {vdd} ac 1"), ".control", "set num_threads=1", *code_at_27(),
        "noise v(vref) vdd dec 10 0.1 1k",
        "setplot noise1",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        "wrdata noise_spectrum.txt onoise_spectrum",
        "noise v(vref) vdd dec 20 0.1 10",
        "setplot noise4",
        "let noise_uvrms = 1e6 * onoise_total",
        "print noise_uvrms",
        "* one point a decade from 1 Hz, with every generator",
        "noise v(vref) vdd dec 1 1 10 1",
        "setplot noise5",
        "set filetype=ascii",
        "write noise_1hz.raw",
        ".endc"])


# temperatures of the exit runs, by tag; the test input drops at EXIT_DROP and VREF is judged from EXIT_JUDGED on
EXIT_TEMPS = (("cold", -40), ("room", 27), ("hot", 100))
EXIT_DROP, EXIT_FALL, EXIT_JUDGED, EXIT_END = 10e-6, 0.1e-6, 210e-6, 410e-6
HIGH_THEN_LOW = f"[ 0 1 {EXIT_DROP:g} 1 {EXIT_DROP + EXIT_FALL:g} 0 ]"
LOW = "[ 0 0 1 0 ]"


def exit_transient():
    lines = ["* both codes at 27 C, then at -40, 27 and 100 C an operating point with both test inputs low, and a",
             f"* transient from OFFA high that drops it at {EXIT_DROP * 1e6:g} us, then the same for OFFB; VREF into "
             "5 pF, IPTAT into 1 V",
             "Vdd vdd 0 {vdd}", "Vipt ipt 0 1", "Cl vref 0 5p",
             *inputs(0, offa=f"dc 0 pwl(0 0 1 0)", offb=f"dc 0 pwl(0 0 1 0)"), NODESET,
             ".control", "set num_threads=1", "option temp=27", *choose_codes()]
    terms = [(f"vce_{core[1]}{label}", difference(top, bottom)) for core in CORES
             for label, top, bottom in vce_terms(core)]
    for tag, temp in EXIT_TEMPS:
        lines += [f"option temp={temp}", "destroy all", "op", "let final = v(vref)", 'set final = "$&final"',
                  f"let {tag}_final_v = v(vref)", f"print {tag}_final_v"]
        for case, test, other in (("a", "vsa", "vsb"), ("b", "vsb", "vsa")):
            name = f"{case}_{tag}"
            lines += [f"alter @{test}[pwl] = {HIGH_THEN_LOW}", f"alter @{other}[pwl] = {LOW}", "destroy all",
                      f"tran 0.1u {EXIT_END:g}",
                      "let error = abs(v(vref) / $final - 1)",
                      f"let {name}_start_v = v(vref)[0]",
                      f"let {name}_late_error_pct = 100 * vecmax(error * (time ge {EXIT_JUDGED:g}))",
                      f"let {name}_peak_error_pct = 100 * vecmax(error)",
                      f"let {name}_settle_us = 1e6 * vecmax((error gt 0.01) * (time - {EXIT_DROP:g}))"]
            lines += [f"let {label} = vecmax({expression})" for label, expression in terms]
            lines += greatest(f"{name}_vce_peak_v", [label for label, _ in terms])
            lines += [f"print {name}_start_v {name}_late_error_pct {name}_peak_error_pct {name}_settle_us "
                      f"{name}_vce_peak_v"]
        lines += [f"alter @vsa[pwl] = {LOW}", f"alter @vsb[pwl] = {LOW}"]
    return "\n".join(lines + [".endc"])


def exit_check():
    """The exit from OFFA at one temperature with the figures taken by measure statements, for the second check of
    the exit bench; the runner names the temperature."""
    terms = [(f"vce_{core[1]}{label}", difference(top, bottom)) for core in CORES
             for label, top, bottom in vce_terms(core)]
    lines = ["* both codes at 27 C, then an operating point with both test inputs low and a transient from OFFA high",
             f"* that drops it at {EXIT_DROP * 1e6:g} us, at the temperature of the run; VREF into 5 pF, IPTAT into 1 V",
             "Vdd vdd 0 {vdd}", "Vipt ipt 0 1", "Cl vref 0 5p", THERMOMETER,
             *inputs(0, offa=f"dc 0 pwl(0 1 {EXIT_DROP:g} 1 {EXIT_DROP + EXIT_FALL:g} 0)"), NODESET,
             ".control", "set num_threads=1", *code_at_27(), "destroy all", "op", "let final_v = v(vref)",
             'set final = "$&final_v"', "print final_v", f"tran 0.1u {EXIT_END:g}",
             "let error = abs(v(vref) / $final - 1)",
             "meas tran settle_at when error=0.01 cross=last",
             f"meas tran late_error max error from={EXIT_JUDGED:g} to={EXIT_END:g}"]
    for label, expression in terms:
        lines += [f"let {label} = {expression}", f"meas tran {label}_max max {label}"]
    lines += ["print settle_at late_error", "print " + " ".join(f"{label}_max" for label, _ in terms), ".endc"]
    return "\n".join(lines)


def vce():
    lines = ["* VCE of every npn13G2 of both cores and bias cells, at the first and the last code",
             "Vdd vdd 0 {vdd}", "Vipt ipt 0 1", "Cl vref 0 5p", *inputs(0), NODESET,
             ".control", "set num_threads=1", "dc vcode 0 15 15"]
    terms = []
    for core in CORES:
        for label, top, bottom in vce_terms(core):
            name = f"vce_{core[1]}{label}"
            lines.append(f"let {name} = vecmax({difference(top, bottom)})")
            terms.append(name)
    lines += greatest("vce_max_v", terms)
    lines += ["print " + " ".join(terms), "print vce_max_v", ".endc"]
    return "\n".join(lines)


# pmos devices from VDD of a core, by branch, with their unit counts
BRANCHES = (("bias", (("mpb1", 1), ("mpb2", 1))), ("sources", (("mps3", SOURCE_UNITS), ("mps4", SOURCE_UNITS))),
            ("diode", (("mpd", 3),)), ("output", (("mpo", 6),)), ("cascode", (("mpv", 3),)),
            ("keepers", (("mpk", 1), ("mpbl", 1))),
            ("startup", (("mpsu1", 1), ("mpsu2", 1), ("mpj", 1), ("mpjx", 2), ("mpjy", 1))), ("iptat", (("mpi", 1),)))


def branch(core, devices):
    names = []
    for name, count in devices:
        names += [f"{device(core, 'p', name if count == 1 else f'{name}_{index}')}[ids]"
                  for index in range(1, count + 1)]
    return names


def supply():
    lines = ["* supply current with IPTAT into 1 V, VREF into 5 pF, middle code",
             "Vdd vdd 0 {vdd}", "Vipt ipt 0 1", "Cl vref 0 5p", *inputs(MIDDLE_CODE), NODESET]
    saved, printed = [], []
    for core in CORES:
        for name, devices in BRANCHES:
            if name == "iptat" and core == "xb":
                continue
            terms = branch(core, devices)
            saved += terms
            printed.append((f"{name}_{core[1]}_ua", " + ".join(terms)))
    lines += [".control", "set num_threads=1", "save all " + " ".join(saved), "op",
              "let idd_ua = -1e6 * i(vdd)"]
    lines += [f"let {name} = 1e6 * abs({terms})" for name, terms in printed]
    lines += ["let branches_ua = " + " + ".join(name for name, _ in printed),
              "print idd_ua branches_ua", "print " + " ".join(name for name, _ in printed), ".endc"]
    return "\n".join(lines)


def currents(prefix):
    """Collector currents of each top device and the R3 current of each core."""
    lines = []
    for core in CORES:
        c = core[1]
        lines += [f"let top1_{c} = {collector(core, 'n3', UNITS)}",
                  f"let top5_{c} = {collector(core, 'n4', RATIO * UNITS)}",
                  f"let r3_{c} = -({emitter(core, 'n2', UNITS)} + {emitter(core, 'n1', RATIO * UNITS)})",
                  f"let bias_abs_{c} = abs({bias(core)})",
                  f"let source_abs_{c} = abs({source(core)})"]
        for name in (f"top1_{c}", f"top5_{c}", f"r3_{c}", f"bias_abs_{c}", f"source_abs_{c}"):
            lines.append(f"meas tran {name}_{prefix} find {name} at=200u")
    return lines


def saves():
    names = []
    for core in CORES:
        names += [f"{device(core, 'q', f'qn3_{index}')}[ic]" for index in range(1, UNITS + 1)]
        names += [f"{device(core, 'q', f'qn4_{index}')}[ic]" for index in range(1, RATIO * UNITS + 1)]
        names += [f"{device(core, 'q', f'qn2_{index}')}[ie]" for index in range(1, UNITS + 1)]
        names += [f"{device(core, 'q', f'qn1_{index}')}[ie]" for index in range(1, RATIO * UNITS + 1)]
        names += [f"{device(core, 'p', f'mps3_{index}')}[ids]" for index in range(1, SOURCE_UNITS + 1)]
        names.append(f"{device(core, 'p', 'mpb2')}[ids]")
    return "save all " + " ".join(names)


def startup():
    lines = ["* supply ramp of 10 us from 0 V after the operating point, both cores, middle code, 5 pF on VREF",
             "Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})", "Vipt ipt 0 1", "Cl vref 0 5p",
             *inputs(MIDDLE_CODE), NODESET, ".control", "set num_threads=1", saves(), "op",
             "let vref_op = v(vref)", "set vref_at_op = $&vref_op"]
    for core in CORES:
        c = core[1]
        lines += [f"let bias_op_{c}_na = 1e9 * abs({bias(core)})", f"let source_op_{c}_na = 1e9 * abs({source(core)})"]
    lines += ["print vref_op " + " ".join(f"bias_op_{c}_na source_op_{c}_na" for c in "ab"),
              "tran 0.1u 200u uic",
              "let vref_error = abs(v(vref) / $vref_at_op - 1)",
              "meas tran settle when vref_error=0.01 cross=last",
              "meas tran vref_end find v(vref) at=200u"]
    lines += currents("end")
    peaks = []
    for core in CORES:
        for label, top, bottom in vce_terms(core):
            name = f"vce_{core[1]}{label}"
            lines += [f"let {name} = {difference(top, bottom)}", f"meas tran {name}_peak max {name}"]
            peaks.append(f"{name}_peak")
    lines += least("weaker_collector", [f"top{side}_{c}_end" for c in "ab" for side in (1, 5)])
    lines += least("weaker_core", [f"r3_{c}_end" for c in "ab"])
    lines += greatest("vce_peak_v", peaks)
    lines += [f"let bias_end_{c}_na = 1e9 * bias_abs_{c}_end" for c in "ab"]
    lines += [f"let source_end_{c}_na = 1e9 * source_abs_{c}_end" for c in "ab"]
    lines += ["let weaker_collector_ua = 1e6 * weaker_collector", "let weaker_core_ua = 1e6 * weaker_core",
              "print vref_end vce_peak_v " + " ".join(f"bias_end_{c}_na source_end_{c}_na" for c in "ab"),
              "* a run that does not end within 1 % of its operating point is void and prints no figure",
              "if abs(vref_end / $vref_at_op - 1) le 0.01",
              "  let settle_us = 1e6 * settle",
              "  print settle_us weaker_core_ua weaker_collector_ua",
              "else",
              "  echo void: vref did not end within 1 % of the operating point",
              "end",
              ".endc"]
    return "\n".join(lines)


def control():
    lines = ["* both cores without start-up, supply ramp of 10 us from the zero state, no operating point",
             "Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})", "Vipt ipt 0 1", "Cl vref 0 5p",
             *inputs(MIDDLE_CODE), ".control", "set num_threads=1",
             "save all " + " ".join(f"{bias(core)}" for core in CORES), "tran 0.1u 200u uic"]
    for core in CORES:
        c = core[1]
        lines += [f"let bias_abs_{c} = abs({bias(core)})", f"meas tran bias_end_{c} find bias_abs_{c} at=200u",
                  f"let bias_end_{c}_na = 1e9 * bias_end_{c}"]
    lines += ["meas tran vref_end find v(vref) at=200u", "print bias_end_a_na bias_end_b_na vref_end", ".endc"]
    return "\n".join(lines)


# nodes of the trim groups of each core and of the balance groups, from the bottom up
TRIM_NODES = {core: (bottom, f"x1.{cell}.t0", f"x1.{cell}.t1", f"x1.{cell}.t2", R3T[core])
              for core, cell, bottom in (("xa", "xta", None), ("xb", "xtb", "x1.balt"))}
BALANCE_NODES = (None,) + tuple(f"x1.xbal.n{bit + 1}" for bit in range(BALANCE_BITS))
TRIM_UNITS = (8, 4, 2, 1)


def r3_current(core):
    return f"-({emitter(core, 'n2', UNITS)} + {emitter(core, 'n1', RATIO * UNITS)})"


def groups(prefix, nodes, state):
    names = []
    lines = []
    for bit, (bottom, top) in enumerate(zip(nodes, nodes[1:])):
        names.append(f"{prefix}{bit}_{state}")
        lines.append(f"let {names[-1]} = {difference(top, bottom)}")
    return lines + ["print " + " ".join(names)]


def switch_leakage():
    """Drain current of every switch, each trim bit's units summed; every switch is off in the run that prints it."""
    lines, names = [], []
    for cell in ("xta", "xtb"):
        for bit, units in enumerate(TRIM_UNITS):
            parts = [f"{device(cell, 'n', f'msw{bit}_{index}' if units > 1 else f'msw{bit}')}[ids]"
                     for index in range(1, units + 1)]
            names.append(f"leak_{cell[2]}{bit}_pa")
            lines.append(f"let {names[-1]} = 1e12 * abs({' + '.join(parts)})")
    for bit in range(BALANCE_BITS):
        names.append(f"leak_bal{bit}_pa")
        lines.append(f"let {names[-1]} = 1e12 * abs({device('xbal', 'n', f'msb{bit}')}[ids])")
    for core in CORES:
        names.append(f"leak_off{core[1]}_pa")
        lines.append(f"let {names[-1]} = 1e12 * abs({device(core, 'n', 'mnoff')}[ids])")
    return lines + ["print " + " ".join(names)]


def switch():
    lines = ["* every trim and balance switch off and then on, with each core alone; then, in use with every switch off,",
             "* the leakage of each switch; VREF into 5 pF, IPTAT into 1 V",
             "Vdd vdd 0 {vdd}", "Vipt ipt 0 1", "Cl vref 0 5p", *inputs(0, 0), NODESET]
    saved = []
    for core in CORES:
        saved += [f"{device(core, 'q', f'qn2_{index}')}[ie]" for index in range(1, UNITS + 1)]
        saved += [f"{device(core, 'q', f'qn1_{index}')}[ie]" for index in range(1, RATIO * UNITS + 1)]
        saved.append(f"{device(core, 'n', 'mnoff')}[ids]")
    for cell in ("xta", "xtb"):
        for bit, units in enumerate(TRIM_UNITS):
            saved += [f"{device(cell, 'n', f'msw{bit}_{index}' if units > 1 else f'msw{bit}')}[ids]"
                      for index in range(1, units + 1)]
    saved += [f"{device('xbal', 'n', f'msb{bit}')}[ids]" for bit in range(BALANCE_BITS)]
    lines += [".control", "set num_threads=1", "save all " + " ".join(saved)]
    # test inputs, codes, core read alone, state and groups read; core B's trim switches are read on at balance code 0,
    # where the balance cell lifts their sources highest
    for offa, offb, trim, bal, core, state, read in (
            (0, 1, 0, 0, "xa", "off", ("trim",)), (0, 1, 15, BALANCE_LAST, "xa", "on", ("trim",)),
            (1, 0, 15, BALANCE_LAST, "xb", "on", ("bal",)), (1, 0, 15, 0, "xb", "on", ("trim",)),
            (1, 0, 0, 0, "xb", "off", ("trim", "bal"))):
        c = "bal" if read == ("bal",) else core[1]
        lines += [f"alter vsa dc = {offa}", f"alter vsb dc = {offb}", f"alter vcode dc = {trim}",
                  f"alter vbal dc = {bal}", "destroy all", "op",
                  f"let r3_{c}_{state}_ua = 1e6 * ({r3_current(core)})", f"print r3_{c}_{state}_ua"]
        if "trim" in read:
            lines += groups(f"trim_{core[1]}", TRIM_NODES[core], state)
        if "bal" in read:
            lines += groups("bal", BALANCE_NODES, state)
        if read == ("bal",):
            lines += [f"let gain_b = v(vref) / v({V2BG['xb']})",
                      "let bal_error_mv = 1e3 * gain_b * (" + " + ".join(
                          f"bal{bit}_on" for bit in range(BALANCE_BITS)) + ")",
                      "print gain_b bal_error_mv"]
    lines += ["alter vsa dc = 0", "alter vsb dc = 0", "alter vcode dc = 0", "alter vbal dc = 0", "destroy all", "op",
              *switch_leakage(), ".endc"]
    return "\n".join(lines)


def unit():
    return "\n".join([
        "* one trim switch unit and one balance switch on, each drain swept a few mV above its source at VSS",
        "Vd d 0 0", "Vdb db 0 0",
        ".control", "set num_threads=1",
        "dc vd 0 0.004 0.001",
        "let current = -i(vd)",
        "let ron_unit_ohm = (v(d)[4] - v(d)[0]) / (current[4] - current[0])",
        "print ron_unit_ohm",
        "dc vdb 0 0.004 0.001",
        "let current = -i(vdb)",
        "let ron_balance_ohm = (v(db)[4] - v(db)[0]) / (current[4] - current[0])",
        "print ron_balance_ohm", ".endc"])


def output(core):
    return " + ".join(f"{device(core, 'p', f'mpo_{index}')}[ids]" for index in range(1, OUTPUT_UNITS + 1))


def loop():
    return "\n".join([
        "* both cores on one VREF, loops broken by the runner at each core's common-source gate; VREF into 5 pF, which",
        "* the runner switches to 0, IPTAT into 1 V, code 7",
        "Vdd vdd 0 {vdd}", "Vipt ipt 0 1", "Cl vref 0 5p", *inputs(MIDDLE_CODE), NODESET])


def tap():
    lines = ["* one operating point of both cores: taps, output and R3 currents, VCE of every npn13G2; VREF into 5 pF,",
             "* IPTAT into 1 V, code 7. python -m analysis.tap_forcing forces one core's tap in a copy of this deck",
             "Vdd vdd 0 {vdd}", "Vipt ipt 0 1", "Cl vref 0 5p", *inputs(MIDDLE_CODE), NODESET,
             ".control", "set num_threads=1"]
    names = []
    for core in CORES:
        names += [f"{device(core, 'p', f'mpo_{index}')}[ids]" for index in range(1, OUTPUT_UNITS + 1)]
        names += [f"{device(core, 'q', f'qn3_{index}')}[ic]" for index in range(1, UNITS + 1)]
        names += [f"{device(core, 'q', f'qn4_{index}')}[ic]" for index in range(1, RATIO * UNITS + 1)]
        names += [f"{device(core, 'q', f'qn2_{index}')}[ie]" for index in range(1, UNITS + 1)]
        names += [f"{device(core, 'q', f'qn1_{index}')}[ie]" for index in range(1, RATIO * UNITS + 1)]
    lines += ["save all " + " ".join(names), "op", "let vref_v = v(vref)"]
    lines += [f"let tap_{core[1]}_v = v({V2BG[core]})" for core in CORES]
    for core in CORES:
        c = core[1]
        lines += [f"let output_{c}_na = 1e9 * abs({output(core)})",
                  f"let r3_{c}_ua = -1e6 * ({emitter(core, 'n2', UNITS)} + {emitter(core, 'n1', RATIO * UNITS)})",
                  f"let top3_{c}_ua = 1e6 * ({collector(core, 'n3', UNITS)})",
                  f"let top4_{c}_ua = 1e6 * ({collector(core, 'n4', RATIO * UNITS)})"]
        lines += [f"let vce_{c}_{label} = {difference(top, bottom)}" for label, top, bottom in vce_terms(core)]
    lines.append("print vref_v tap_a_v tap_b_v")
    for core in CORES:
        c = core[1]
        lines += [f"print output_{c}_na r3_{c}_ua top3_{c}_ua top4_{c}_ua",
                  "print " + " ".join(f"vce_{c}_{label}" for label, _, _ in vce_terms(core))]
    return "\n".join(lines + [".endc"])


BENCHES = {"bandgap_tc": tc, "bandgap_vce": vce, "bandgap_supply": supply, "bandgap_startup": startup,
           "bandgap_control": control, "bandgap_loop": loop, "bandgap_tap": tap, "bandgap_line": line,
           "bandgap_psrr": psrr, "bandgap_noise": noise, "bandgap_exit": exit_transient,
           "bandgap_exit_check": exit_check}


BLOCK = ("bandgap.sym", ("vdd", "0", "vref", "ipt", "tr3,tr2,tr1,tr0",
                        ",".join(f"bl{bit}" for bit in reversed(range(BALANCE_BITS))), "offa", "offb"))
SWITCH_UNIT = ("sg13g2_pr/sg13_hv_nmos.sym", None)


def schematic(text, cell=BLOCK):
    """The cell with its pins on labels and the deck in one code block."""
    escaped = text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')
    symbol_name, labels = cell
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", f'K {{note="{NOTE}"}}', "V {}", "S {}", "E {}"]
    if labels is None:
        # one unit of the trim switch and one balance switch, as the trim and balance cells draw them
        lines.append(f"C {{{symbol_name}}} 0 0 0 0 {{name=M1 w={SWITCH_W}u l={SWITCH_L}u ng=1 m=1 "
                     "model=sg13_hv_nmos spiceprefix=X}")
        lines.append(f"C {{{symbol_name}}} 200 0 0 0 {{name=M2 w={BALANCE_SWITCH_W}u l={BALANCE_SWITCH_L}u "
                     f"ng={BALANCE_SWITCH_FINGERS} m=1 model=sg13_hv_nmos spiceprefix=X}}")
        # the gate source is drawn, because xschem exits 10 on a gate net that only the code block drives
        lines.append("C {vsource.sym} -200 30 0 0 {name=Vg value=\\{vdd\\}}")
        pins = (("d", 20, -30), ("g", -20, 0), ("0", 20, 30), ("0", 20, 0), ("db", 220, -30), ("g", 180, 0),
                ("0", 220, 30), ("0", 220, 0), ("g", -200, 0), ("0", -200, 60))
        lines += [f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{index} sig_type=std_logic lab={label}}}"
                  for index, (label, x, y) in enumerate(pins, 1)]
    else:
        lines.append(f"C {{{symbol_name}}} 0 0 0 0 {{name=x1}}")
        lines += [f"C {{lab_pin.sym}} -80 {-20 + 20 * index} 0 0 {{name=l{index + 1} sig_type=std_logic lab={label}}}"
                  for index, label in enumerate(labels)]
    lines.append(f'C {{code_shown.sym}} -600 200 0 0 {{name=control only_toplevel=false value="{escaped}"}}')
    return "\n".join(lines) + "\n"


def main():
    for name, bench in BENCHES.items():
        with open(os.path.join(HERE, f"{name}.sch"), "w") as stream:
            stream.write(schematic(bench()))
    with open(os.path.join(HERE, "bandgap_switch.sch"), "w") as stream:
        stream.write(schematic(switch()))
    with open(os.path.join(HERE, "switch_unit.sch"), "w") as stream:
        stream.write(schematic(unit(), SWITCH_UNIT))


if __name__ == "__main__":
    main()
