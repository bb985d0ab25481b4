import math

import pytest

from analysis import noise
from analysis import ngspice
from analysis.ngspice import AnalysisError, read_raw
from analysis.noise import compare, contributors, device_totals, estimate, group

NAMES = ["frequency", "inoise_spectrum",
         "onoise_n.x1.xa.xmps3_1.nsg13_hv_pmos", "onoise_n.x1.xa.xmps3_1.nsg13_hv_pmos_flicker",
         "onoise_n.x1.xa.xmps3_1.nsg13_hv_pmos_flicker", "onoise_n.x1.xa.xmps3_2.nsg13_hv_pmos",
         "onoise_n.x1.xa.xmps3_2.nsg13_hv_pmos_idid", "onoise_n.x1.xb.xmps4_1.nsg13_hv_pmos",
         "onoise_q.x1.xb.xqn3_1.qnpn13g2", "onoise_r.x1.xb.xqn3_1.rsub", "onoise_r.x1.xb.xqn3_1.rsub_1overf",
         "onoise_n.x1.xr24.nr1", "onoise_n.x1.xr24.nr1_body", "onoise_spectrum"]


def row(a1=3.0, a2=4.0, b=5.0, q=1.0, rsub=1.0, r24=2.0):
    """Densities at one point, each generator's share under its device; the total from the devices."""
    total = math.sqrt(a1 ** 2 + a2 ** 2 + b ** 2 + q ** 2 + rsub ** 2 + r24 ** 2)
    return [1.0, 0.5, a1, a1 * 0.8, a1 * 0.6, a2, a2, b, q, rsub, rsub, r24, r24, total]


def test_device_totals_leave_out_generators():
    assert [NAMES[index] for index in device_totals(NAMES)] == [
        "onoise_n.x1.xa.xmps3_1.nsg13_hv_pmos", "onoise_n.x1.xa.xmps3_2.nsg13_hv_pmos",
        "onoise_n.x1.xb.xmps4_1.nsg13_hv_pmos", "onoise_q.x1.xb.xqn3_1.qnpn13g2", "onoise_r.x1.xb.xqn3_1.rsub",
        "onoise_n.x1.xr24.nr1"]


def test_groups_drop_the_unit_index():
    assert group("onoise_n.x1.xa.xmps3_12.nsg13_hv_pmos") == "xa.xmps3"
    assert group("onoise_r.x1.xb.xqn3_1.rsub") == "xb.xqn3"
    assert group("onoise_n.x1.xr24.nr1") == "xr24"


@pytest.mark.parametrize("name", ["onoise_n.x2.xa.xmps3_1.nsg13_hv_pmos", "onoise_rn"])
def test_device_outside_the_block_fails(name):
    with pytest.raises(AnalysisError, match="not a device of the block"):
        group(name)


def test_contributors_add_up_by_group():
    ranked, total = contributors(NAMES, row())
    assert ranked[0] == ("xa.xmps3", 2, pytest.approx(25.0))
    assert ranked[1] == ("xb.xmps4", 1, pytest.approx(25.0))
    assert ranked[2] == ("xr24", 1, pytest.approx(4.0))
    assert ranked[3] == ("xb.xqn3", 1, pytest.approx(2.0))
    assert total == pytest.approx(math.sqrt(56.0))


@pytest.mark.parametrize("a1, b, first", [(3.0, 6.0, "xb.xmps4"), (6.0, 3.0, "xa.xmps3")])
def test_largest_contributor_in_either_order(a1, b, first):
    ranked, _ = contributors(NAMES, row(a1=a1, a2=0.0, b=b))
    assert ranked[0][0] == first and ranked[0][2] == pytest.approx(36.0)


@pytest.mark.parametrize("scale, passes", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_contributors_against_the_total(scale, passes):
    # the devices' power over the total's, within 1 %
    values = row()
    values[-1] /= math.sqrt(scale)
    if passes:
        contributors(NAMES, values)
    else:
        with pytest.raises(AnalysisError, match="add up"):
            contributors(NAMES, values)


def test_contributors_without_a_total_fail():
    with pytest.raises(AnalysisError, match="no onoise_spectrum"):
        contributors(NAMES[:-1], row()[:-1])


def spectrum(flicker=1e-10, white=1e-12):
    frequencies = [0.1 * 10 ** (step / 10) for step in range(41)]
    return frequencies, [math.sqrt(flicker / frequency + white) for frequency in frequencies]


def test_estimate_of_one_over_f_and_white():
    # flicker 1e-10 V^2/Hz at 1 Hz over two decades, and 1e-12 V^2/Hz over 9.9 Hz
    value, floor, point = estimate(*spectrum())
    assert floor == pytest.approx(math.sqrt(1e-10 / 1e3 + 1e-12))
    assert value == pytest.approx(math.sqrt(1e-10 * math.log(100) + 1e-12 * 9.9), rel=0.002)


@pytest.mark.parametrize("low_end", [True, False])
def test_floor_is_the_least_in_either_order(low_end):
    frequencies = [0.1, 1.0, 10.0, 100.0, 1e3]
    densities = [1e-5, 2e-6, 1e-6, 1.5e-6, 2e-6] if low_end else [1e-5, 2e-6, 2e-6, 1.5e-6, 1e-6]
    assert estimate(frequencies, densities)[1] == 1e-6


def test_estimate_of_white_alone():
    value, floor, _ = estimate(*spectrum(flicker=0.0))
    assert value == pytest.approx(math.sqrt(1e-12 * 9.9)) and floor == pytest.approx(1e-6)


@pytest.mark.parametrize("frequencies, densities, message", [
    ([0.1, 1.0, 10.0], [1e-6, 1e-6, 1e-6], "stops under"),
    ([0.1, 10.0, 1.0, 1e3], [1e-6] * 4, "do not rise"),
    ([0.1, 1.0, 10.0, 1e3], [1e-6, 0.0, 1e-6, 1e-6], "not positive"),
    ([0.1], [1e-6], "two or more")])
def test_estimate_of_a_garbled_spectrum_fails(frequencies, densities, message):
    with pytest.raises(AnalysisError, match=message):
        estimate(frequencies, densities)


@pytest.mark.parametrize("ratio, passes", [(1.099, True), (0.901, True), (1.101, False), (0.899, False)])
def test_compare_either_side_of_ten_percent(ratio, passes):
    if passes:
        assert compare(40.0 * ratio, 40e-6) == pytest.approx(ratio)
    else:
        with pytest.raises(AnalysisError, match="by hand"):
            compare(40.0 * ratio, 40e-6)


def test_compare_of_a_factor_of_two_fails():
    with pytest.raises(AnalysisError):
        compare(80.0, 40e-6)
    with pytest.raises(AnalysisError):
        compare(0.0, 40e-6)


RAW = """Title: * test
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tonoise_n.x1.xr24.nr1\tvoltage-density
\t2\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0
\t2e-09
\t2e-09

 1\t10.0
\t1e-09
\t1e-09
"""


def test_raw_file_reads():
    names, points = read_raw(RAW)
    assert names == ["frequency", "onoise_n.x1.xr24.nr1", "onoise_spectrum"]
    assert points == [[1.0, 2e-09, 2e-09], [10.0, 1e-09, 1e-09]]


@pytest.mark.parametrize("old, new, message", [
    ("Flags: real", "Flags: complex", "expected real"),
    ("No. Points: 2", "No. Points: 3", "words for 3 points"),
    ("Values:", "Data:", "no Values section"),
    ("\t1e-09\n\t1e-09\n", "\t1e-09\n\tnan\n", "not finite"),
    ("\t2e-09\n\t2e-09", "\t2e-09\n\tword", "not a number"),
    ("No. Variables: 3", "No. Variables: x", "no variable or point count"),
    ("\t2\tonoise_spectrum", "\t3\tonoise_spectrum", "variable 2 is not listed")])
def test_garbled_raw_file_fails(old, new, message):
    with pytest.raises(AnalysisError, match=message):
        read_raw(RAW.replace(old, new, 1))


def test_missing_deck_fails(tmp_path, capsys):
    assert noise.main(["--deck", str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


NOISY = """* one resistor into 5 pF, two levels down as in the block
V1 in 0 dc 0 ac 1
x1 in out block
C1 out 0 5p
.subckt block a b
xs a b noisy
.ends block
.subckt noisy a b
R1 a b 1meg
.ends noisy
.control
set num_threads=1
noise v(out) v1 dec 1 1 10 1
setplot noise1
set filetype=ascii
{write}
echo noise_done = 1
.endc
.end
"""


def test_raw_file_of_a_run(tmp_path):
    _, tables = ngspice.run_tables(NOISY.format(write="write noise_1hz.raw"), str(tmp_path), {}, ("noise_done",),
                                   (noise.RAW_FILE,))
    names, points = tables[noise.RAW_FILE]
    ranked, total = contributors(names, points[0])
    assert ranked == [("xs", 1, pytest.approx(total ** 2))]
    # 4kTR of 1 Mohm at 27 C
    assert total == pytest.approx(math.sqrt(4 * 1.380649e-23 * 300.15 * 1e6), rel=0.005)


def test_run_without_its_raw_file_fails(tmp_path):
    with pytest.raises(AnalysisError, match="wrote no noise_1hz.raw"):
        ngspice.run_tables(NOISY.format(write=""), str(tmp_path), {}, ("noise_done",), (noise.RAW_FILE,))
