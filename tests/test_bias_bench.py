# Figures of the cml_bias bench

import cmath
import math
import os
import re
import subprocess

import pytest

from conftest import ROOT, kit_environment
from test_benches import expected, instance_nets, same_net, vectors
from test_netlist import netlist, parse

SCRIPT = ROOT / "benches" / "cml_bias.tcl"
STOP = 3e-6
TAILS = 32
RAMPS = ["ramp_1us", "ramp_100ns"]


def bench(*arguments, environment=None):
    result = subprocess.run(
        ["tclsh", str(SCRIPT), *map(str, arguments)],
        capture_output=True,
        text=True,
        timeout=60,
        cwd=ROOT,
        env=environment,
    )
    print(f"cml_bias.tcl {' '.join(map(str, arguments[:1]))} -> exit {result.returncode}")
    print(result.stdout.strip())
    print(result.stderr.strip())
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def printed(result):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def table(names, rows):
    lines = [" " + " ".join(["time", *names])]
    for row in rows:
        lines.append(" " + " ".join(f"{value:.7e}" if isinstance(value, float) else str(value) for value in row))
    return "\n".join(lines) + "\n"


# tail runs


def tail_file(path, currents_ma, supply_ma=1.5, end=STOP):
    names = [f"tail{i + 1}" for i in range(len(currents_ma))] + ["supply"]
    start = [0.0] + [0.0] * len(names)
    last = [end] + [current * 1e-3 for current in currents_ma] + [supply_ma * 1e-3]
    path.write_text(table(names, [start, last]))
    return path


def tails(tmp_path, *runs, stop=STOP):
    arguments = ["tail", "-nominal", 1.0]
    for index, run in enumerate(runs):
        arguments += ["-stop", stop, run if isinstance(run, os.PathLike) else tail_file(tmp_path / f"run{index}.dat", run)]
    return bench(*arguments)


@pytest.mark.parametrize("current, above", [(1.1501, True), (1.1499, False), (0.8499, True), (0.8501, False)])
def test_tail_just_either_side_of_its_limit(current, above, tmp_path):
    value = figures(tails(tmp_path, [1.0, current, 1.0]))["tail_error_pct"]
    assert (value > 15) is above
    assert value == pytest.approx(abs(current - 1.0) * 100, abs=1e-3)


@pytest.mark.parametrize("first, second", [(1.03, 0.93), (0.93, 1.03)])
def test_worst_tail_in_either_order(first, second, tmp_path):
    assert figures(tails(tmp_path, [first, second]))["tail_error_pct"] == pytest.approx(7.0)


@pytest.mark.parametrize("slow, fast", [([1.02, 1.02], [1.09, 1.0]), ([1.09, 1.0], [1.02, 1.02])])
def test_worst_run_in_either_order(slow, fast, tmp_path):
    assert figures(tails(tmp_path, slow, fast))["tail_error_pct"] == pytest.approx(9.0)


def test_mean_tail_and_supply_from_the_first_run(tmp_path):
    values = figures(tails(tmp_path, [1.0, 1.04, 0.98, 1.02], [0.5, 0.5, 0.5, 0.5]))
    assert values["tail_ma"] == pytest.approx(1.01, abs=1e-4)
    assert values["supply_ma"] == pytest.approx(1.5, abs=1e-4)
    assert values["tail_error_pct"] == pytest.approx(50.0)


def test_tail_that_never_started_reads_100_pct(tmp_path):
    assert figures(tails(tmp_path, [1.0] * 15 + [0.0]))["tail_error_pct"] == pytest.approx(100.0)


def test_run_that_stopped_short_reads_100_pct_and_fails(tmp_path):
    short = tail_file(tmp_path / "short.dat", [1.0, 1.0], end=STOP / 2)
    result = tails(tmp_path, [1.0, 1.0], short)
    assert result.returncode != 0
    assert printed(result)["tail_error_pct"] == pytest.approx(100.0)


def test_run_that_left_no_file_reads_100_pct_and_fails(tmp_path):
    result = tails(tmp_path, tmp_path / "absent.dat", [1.0, 1.0])
    assert result.returncode != 0
    assert printed(result)["tail_error_pct"] == pytest.approx(100.0)


@pytest.mark.parametrize("value", ["nan", "1.0.2", "abc"])
def test_garbled_tail_file_fails(value, tmp_path):
    path = tail_file(tmp_path / "garbled.dat", [1.0, 1.0])
    path.write_text(path.read_text() + f" 3.1e-06 1e-3 {value} 1.5e-3\n")
    assert tails(tmp_path, path).returncode != 0


def test_tail_file_without_tails_fails(tmp_path):
    path = tmp_path / "none.dat"
    path.write_text(table(["supply"], [[0.0, 0.0], [STOP, 1.5e-3]]))
    assert tails(tmp_path, path).returncode != 0


def test_runs_with_other_tails_fail(tmp_path):
    assert tails(tmp_path, [1.0, 1.0], [1.0, 1.0, 1.0]).returncode != 0


# loop gain


def loop_file(path, points, gate=1.0):
    """Write a loop file from (hz, loop gain) points, with v(return) = -T v(inject)."""
    rows = []
    for hz, gain in points:
        back = -gain * gate
        rows.append([hz, back.real, back.imag, complex(gate).real, complex(gate).imag])
    lines = [" frequency return_re return_im inject_re inject_im"]
    lines += [" " + " ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def sweep(gain, per_decade=20, low=1e3, high=1e11):
    count = round(math.log10(high / low) * per_decade)
    return [(low * 10 ** (i / per_decade), gain(low * 10 ** (i / per_decade))) for i in range(count + 1)]


def margin(tmp_path, points, gate=1.0):
    return bench("loop", loop_file(tmp_path / "loop.dat", points, gate))


def test_two_pole_margin_against_hand_calculation(tmp_path):
    # Solve (1 + x / f1^2)(1 + x / f2^2) = A0^2 for x = f^2, then PM = 180 - atan(f / f1) - atan(f / f2).
    a0, f1, f2 = 100.0, 1e6, 1e8
    a, b, c = 1 / (f1 * f1 * f2 * f2), 1 / f1**2 + 1 / f2**2, 1 - a0 * a0
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    hand = 180 - math.degrees(math.atan(unity / f1) + math.atan(unity / f2))
    print(f"two-pole loop crosses unity at {unity / 1e6:.2f} MHz with {hand:.2f} degrees by hand")
    points = sweep(lambda hz: a0 / ((1 + 1j * hz / f1) * (1 + 1j * hz / f2)))
    value = figures(margin(tmp_path, points, gate=0.3 + 0.4j))["phase_margin_deg"]
    assert hand == pytest.approx(52.56, abs=0.01)
    assert value == pytest.approx(hand, abs=0.5)


def test_three_pole_margin_past_180_degrees(tmp_path):
    # (1 + (f / p)^2)^1.5 = A0^2 at unity, and the three poles turn the phase past -180 degrees.
    a0, pole = 100.0, 1e6
    unity = pole * math.sqrt(a0 ** (2 / 3) - 1)
    hand = 180 - 3 * math.degrees(math.atan(unity / pole))
    points = sweep(lambda hz: a0 / (1 + 1j * hz / pole) ** 3)
    value = figures(margin(tmp_path, points))["phase_margin_deg"]
    assert hand == pytest.approx(-52.7, abs=0.1)
    assert value == pytest.approx(hand, abs=0.5)


@pytest.mark.parametrize("phase, above", [(-134.9, True), (-135.1, False)])
def test_margin_just_either_side_of_its_limit(phase, above, tmp_path):
    points = [(1e3, polar(10, -5)), (1e6, polar(2, phase)), (2e6, polar(0.5, phase)), (1e9, polar(0.01, -170))]
    value = figures(margin(tmp_path, points))["phase_margin_deg"]
    assert (value > 45) is above
    assert value == pytest.approx(180 + phase, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-120.0, -140.0), (-140.0, -120.0)])
def test_least_margin_of_several_crossings_in_either_order(first, second, tmp_path):
    points = [
        (1e3, polar(10, -5)),
        (1e5, polar(2, first)),
        (2e5, polar(0.5, first)),
        (1e6, polar(0.5, second)),
        (2e6, polar(2, second)),
        (1e7, polar(2, second)),
        (2e7, polar(0.5, second)),
    ]
    assert figures(margin(tmp_path, points))["phase_margin_deg"] == pytest.approx(40.0, abs=1e-3)


def test_no_unity_gain_crossing_fails(tmp_path):
    points = [(1e3, polar(10, -5)), (1e6, polar(3, -90)), (1e11, polar(1.5, -100))]
    assert margin(tmp_path, points).returncode != 0


def test_loop_gain_below_0_db_fails(tmp_path):
    points = [(1e3, polar(0.9, -5)), (1e6, polar(0.5, -90)), (1e11, polar(0.01, -100))]
    assert margin(tmp_path, points).returncode != 0


def test_loop_of_the_wrong_sense_fails(tmp_path):
    points = sweep(lambda hz: -100 / ((1 + 1j * hz / 1e6) * (1 + 1j * hz / 1e8)))
    assert margin(tmp_path, points).returncode != 0


GOOD_ROWS = " 1e3 -10 0 1 0\n 1e6 -2 0 1 0\n 2e6 -0.5 0 1 0\n"


@pytest.mark.parametrize(
    "text",
    [
        " frequency return_re return_im inject_re inject_im\n" + GOOD_ROWS + " 3e6 nan 0 1 0\n",
        " frequency return_re return_im inject_re inject_im\n" + GOOD_ROWS + " 3e6 -0.4 0\n",
        " time return_re return_im inject_re inject_im\n" + GOOD_ROWS,
        " frequency return_re return_im inject_re\n 1e3 -10 0 1\n 1e6 -2 0 1\n 2e6 -0.5 0 1\n",
        " frequency return_re return_im inject_re inject_im\n 1e3 -10 0 1 0\n",
        GOOD_ROWS,
    ],
    ids=["nan", "short_row", "time_scale", "no_inject_im", "one_point", "no_header"],
)
def test_garbled_loop_file_fails(text, tmp_path):
    path = tmp_path / "loop.dat"
    path.write_text(text)
    assert bench("loop", path).returncode != 0


def test_missing_loop_file_fails(tmp_path):
    assert bench("loop", tmp_path / "absent.dat").returncode != 0


# reference

DEVICE_TABLE = """# test device table
set device_table {
    format 1
    corners {tt}
    tt {
        models {mos mos_tt hbt hbt_typ res res_typ}
        rppd {-40 {sheet 250 dw 0.02 head 40} 27 {sheet 260 dw 0.01 head 35} 125 {sheet 280 dw 0.03 head 30} ca_ff_per_um2 0.1}
    }
}
"""
SIZE = "# test sizes\nset size [dict create tail_ma 1.0 ref {w 2.000 l 8.000 ohm 1000.0}]\n"
OPERATING_POINT = "No. of Data Rows : 1\nmaster_ma = 1.100000e+00\nbase_v = 1.650000e+00\nemitter_v = 8.400000e-01\n"


def reference(tmp_path, temp, corner="tt", log=OPERATING_POINT):
    (tmp_path / "table.tcl").write_text(DEVICE_TABLE)
    (tmp_path / "size.tcl").write_text(SIZE)
    (tmp_path / "loop.log").write_text(log)
    return bench(
        "reference",
        "-table",
        tmp_path / "table.tcl",
        "-size",
        tmp_path / "size.tcl",
        "-corner",
        corner,
        "-temp",
        temp,
        tmp_path / "loop.log",
    )


def test_reference_at_a_table_point_against_hand_calculation(tmp_path):
    # 260 ohm/sq over 8 um by 2.01 um, and two heads of 35 ohm um on 2 um
    ohm = 260 * 8 / 2.01 + 2 * 35 / 2
    values = figures(reference(tmp_path, 27))
    assert ohm == pytest.approx(1069.83, abs=0.01)
    assert values["vref_v"] == pytest.approx(1.1e-3 * ohm, abs=1e-4)
    assert values["vbe_v"] == pytest.approx(0.81, abs=1e-4)


def test_reference_between_table_points_interpolates(tmp_path):
    # 76 degC lies halfway from 27 degC to 125 degC: 270 ohm/sq, dw 0.02 um, 32.5 ohm um
    ohm = 270 * 8 / 2.02 + 2 * 32.5 / 2
    assert figures(reference(tmp_path, 76))["vref_v"] == pytest.approx(1.1e-3 * ohm, abs=1e-4)


def test_reference_at_the_cold_end(tmp_path):
    ohm = 250 * 8 / 2.02 + 2 * 40 / 2
    assert figures(reference(tmp_path, -40.0))["vref_v"] == pytest.approx(1.1e-3 * ohm, abs=1e-4)


@pytest.mark.parametrize("temp, corner", [(150, "tt"), (-55, "tt"), (27, "ss")])
def test_reference_outside_the_table_fails(temp, corner, tmp_path):
    assert reference(tmp_path, temp, corner).returncode != 0


@pytest.mark.parametrize(
    "log",
    [
        "base_v = 1.65\nemitter_v = 0.84\n",
        "master_ma = nan\nbase_v = 1.65\nemitter_v = 0.84\n",
        OPERATING_POINT + "master_ma = 1.2\n",
        "",
    ],
)
def test_garbled_operating_point_fails(log, tmp_path):
    assert reference(tmp_path, 27, log=log).returncode != 0


# supply step

STEP_AT = 3e-6
STEP_END = 3.4e-6


def step_file(path, rows, tails=2):
    """Write a step file from (time, [tail currents in mA], swing in mV) rows."""
    names = [f"tail{i + 1}" for i in range(tails)] + ["swing"]
    path.write_text(table(names, [[time, *[ma * 1e-3 for ma in currents], mv * 1e-3] for time, currents, mv in rows]))
    return path


def steady(currents=(1.0, 1.0), mv=300.0):
    return [(0.0, list(currents), mv), (2.9e-6, list(currents), mv), (STEP_AT, list(currents), mv)]


def step(path):
    return bench("step", "-at", STEP_AT, "-end", STEP_END, path)


def swings(result):
    assert result.returncode == 0, result.stderr
    return [float(value) for value in re.findall(r"^step_swing_mv = (\S+)$", result.stdout, re.M)]


def test_step_against_hand_calculation(tmp_path):
    # 0.9 mA before the step, 0.9432 mA at its peak: (0.9432 / 0.9 - 1) * 100 = 4.8 %
    rows = steady((0.9, 1.0), 287.1) + [(3.1e-6, [0.9432, 1.01], 281.4), (STEP_END, [0.9, 1.0], 292.6)]
    result = step(step_file(tmp_path / "step.dat", rows))
    assert figures(result)["step_tail_pct"] == pytest.approx(4.8, abs=1e-3)
    assert swings(result) == [pytest.approx(281.4), pytest.approx(292.6)]


@pytest.mark.parametrize("low, high, inside", [(249.99, 300.0, False), (250.01, 300.0, True), (300.0, 400.01, False), (300.0, 399.99, True)])
def test_step_swing_just_either_side_of_its_bounds(low, high, inside, tmp_path):
    rows = steady() + [(3.05e-6, [1.0, 1.0], low), (3.25e-6, [1.0, 1.0], high), (STEP_END, [1.0, 1.0], 300.0)]
    least, greatest = swings(step(step_file(tmp_path / "step.dat", rows)))
    assert least == pytest.approx(min(low, 300.0)) and greatest == pytest.approx(max(high, 300.0))
    assert (250 <= least and greatest <= 400) is inside


@pytest.mark.parametrize("first, second", [((1.06, 1.0), (1.0, 0.92)), ((1.0, 0.92), (1.06, 1.0))])
def test_tail_excursions_up_and_down_in_either_order(first, second, tmp_path):
    rows = steady() + [(3.05e-6, list(first), 300.0), (3.25e-6, list(second), 300.0), (STEP_END, [1.0, 1.0], 300.0)]
    assert figures(step(step_file(tmp_path / "step.dat", rows)))["step_tail_pct"] == pytest.approx(8.0)


def test_swing_before_the_step_is_not_judged(tmp_path):
    rows = [(0.0, [1.0, 1.0], 100.0), (STEP_AT, [1.0, 1.0], 300.0), (3.1e-6, [1.0, 1.0], 290.0), (STEP_END, [1.0, 1.0], 310.0)]
    assert swings(step(step_file(tmp_path / "step.dat", rows))) == [pytest.approx(290.0), pytest.approx(310.0)]


def test_truncated_step_file_fails(tmp_path):
    rows = steady() + [(3.1e-6, [1.0, 1.0], 300.0), (3.3e-6, [1.0, 1.0], 300.0)]
    assert step(step_file(tmp_path / "step.dat", rows)).returncode != 0


def test_step_file_without_a_point_before_the_step_fails(tmp_path):
    rows = [(3.1e-6, [1.0, 1.0], 300.0), (STEP_END, [1.0, 1.0], 300.0)]
    assert step(step_file(tmp_path / "step.dat", rows)).returncode != 0


def test_step_file_without_swing_or_tails_fails(tmp_path):
    no_swing = tmp_path / "no_swing.dat"
    no_swing.write_text(table(["tail1"], [[0.0, 1e-3], [STEP_AT, 1e-3], [STEP_END, 1e-3]]))
    no_tails = tmp_path / "no_tails.dat"
    no_tails.write_text(table(["swing"], [[0.0, 0.3], [STEP_AT, 0.3], [STEP_END, 0.3]]))
    assert step(no_swing).returncode != 0
    assert step(no_tails).returncode != 0
    assert step(tmp_path / "absent.dat").returncode != 0


def test_garbled_step_file_fails(tmp_path):
    path = step_file(tmp_path / "step.dat", steady() + [(STEP_END, [1.0, 1.0], 300.0)])
    path.write_text(path.read_text().replace("3.0000000e-01", "nan", 1))
    assert "nan" in path.read_text()
    assert step(path).returncode != 0


# device stress

STRESS = ["vce_ql1", "vce_qf", "vgs_mm", "vds_mm", "vgd_mm", "vgs_mv"]


def stress_file(path, peaks):
    """Write a stress file at 0.3 V throughout, but for the given {vector: peak} in the middle row."""
    quiet = [0.3] * len(STRESS)
    loud = [peaks.get(name, 0.3) for name in STRESS]
    path.write_text(table(STRESS, [[0.0, *quiet], [1e-9, *loud], [2e-9, *quiet]]))
    return path


def stress(*paths):
    return bench("stress", *paths)


@pytest.mark.parametrize("slow, fast", [(1.2, 1.45), (1.45, 1.2)])
def test_largest_stress_of_both_runs_in_either_order(slow, fast, tmp_path):
    result = stress(
        stress_file(tmp_path / "slow.dat", {"vce_ql1": slow, "vds_mm": fast}),
        stress_file(tmp_path / "fast.dat", {"vce_qf": fast, "vgs_mv": slow}),
    )
    values = figures(result)
    assert values["vce_max_v"] == pytest.approx(1.45) and values["mos_max_v"] == pytest.approx(max(slow, fast))
    assert result.stdout.count("vce_max_v") == 1 and result.stdout.count("mos_max_v") == 1
    assert f"largest vce: {'vce_qf in fast' if fast > slow else 'vce_ql1 in slow'}" in result.stdout


@pytest.mark.parametrize("name, peak, limit", [("vce_qf", 1.60001, 1.6), ("vce_qf", 1.59999, 1.6), ("vgd_mm", 1.65001, 1.65), ("vgd_mm", 1.64999, 1.65)])
def test_stress_just_either_side_of_its_limit(name, peak, limit, tmp_path):
    values = figures(stress(stress_file(tmp_path / "a.dat", {}), stress_file(tmp_path / "b.dat", {name: peak})))
    value = values["vce_max_v" if name.startswith("vce") else "mos_max_v"]
    assert value == pytest.approx(peak, abs=1e-5)
    assert (value > limit) is (peak > limit)


def test_garbled_or_missing_stress_file_fails(tmp_path):
    garbled = stress_file(tmp_path / "garbled.dat", {})
    garbled.write_text(garbled.read_text() + " 3e-9 0.3 0.3\n")
    no_vce = tmp_path / "no_vce.dat"
    no_vce.write_text(table(["vgs_mm"], [[0.0, 0.3], [1e-9, 0.4]]))
    assert stress(stress_file(tmp_path / "good.dat", {}), garbled).returncode != 0
    assert stress(stress_file(tmp_path / "good.dat", {}), tmp_path / "absent.dat").returncode != 0
    assert stress(no_vce).returncode != 0
    assert stress().returncode != 0


# loop opening of the netlist

SCHEMATIC = """** sch_path: cml_bias.sch
.subckt cml_bias VBN VCC VEE
XQ2 C2 B D VEE npn13G2 Nx=1
XRREF B D VEE rppd w=2u l=8.69u m=1 b=0
XMM D VBN VEE VEE sg13_lv_nmos w=19.2u l=1u ng=8 m=1
XMT T VBN VEE VEE sg13_lv_nmos w=3.84u l=1u ng=2 m=1
XQF B O1 F VEE npn13G2 Nx=1
XRB O1 F VEE rppd w=0.5u l=35.17u m=1 b=0
XQST B D VBN VEE npn13G2 Nx=1
XMV VEE VBN VEE VEE sg13_lv_nmos w=40u l=6u ng=8 m=1
.ends
"""

EXTRACTED = """* cml_bias, extracted
.subckt cml_bias VBN VCC VEE
X0 vee vbn d vee sg13_lv_nmos ad=0.456p pd=2.78u
+ as=0.456p ps=2.78u w=2.4u l=1u
X1 D__2 VBN VEE VEE sg13_lv_nmos w=2.4u l=1u
X2 VEE VBN D VEE sg13_lv_nmos w=2.4u l=1u
X3 T VBN VEE VEE sg13_lv_nmos w=1.92u l=1u
X4 VEE VBN VEE VEE sg13_lv_nmos w=5u l=6u
XQF b o1 f VEE npn13g2 nx=1
X6 b D VBN VEE npn13G2 Nx=1
.ends cml_bias
"""


def opened(tmp_path, text):
    source = tmp_path / "cells.spice"
    source.write_text(text)
    result = bench("open", source, tmp_path / "open.spice")
    lines = (tmp_path / "open.spice").read_text().splitlines() if result.returncode == 0 else []
    return result, {line.split()[0]: line.split() for line in lines if line.strip()}


def test_schematic_is_opened_at_the_follower_base(tmp_path):
    result, lines = opened(tmp_path, SCHEMATIC)
    assert result.returncode == 0
    assert lines[".subckt"] == [".subckt", "cml_bias_open", "VBN", "VCC", "VEE", "MASTER_SOURCE", "FOLLOWER_BASE", "O1"]
    assert lines["XQF"][1:5] == ["B", "FOLLOWER_BASE", "F", "VEE"]
    assert lines["XMM"][1:5] == ["D", "VBN", "MASTER_SOURCE", "VEE"]
    assert lines["XMT"][1:5] == ["T", "VBN", "VEE", "VEE"]
    assert lines["XRB"][1:3] == ["O1", "F"]
    assert lines["XQST"][1:4] == ["B", "D", "VBN"]
    assert lines[".ends"] == [".ends", "cml_bias_open"]


def test_every_extracted_master_finger_is_probed(tmp_path):
    result, lines = opened(tmp_path, EXTRACTED)
    assert result.returncode == 0
    assert lines[".subckt"][-3:] == ["MASTER_SOURCE", "FOLLOWER_BASE", "o1"]
    assert lines["X0"][1:5] == ["MASTER_SOURCE", "vbn", "d", "vee"]
    assert "as=0.456p" in lines["X0"]
    assert lines["X1"][1:5] == ["D__2", "VBN", "MASTER_SOURCE", "VEE"]
    assert lines["X2"][1:5] == ["MASTER_SOURCE", "VBN", "D", "VEE"]
    assert lines["X3"][1:5] == ["T", "VBN", "VEE", "VEE"]
    assert lines["X4"][1:5] == ["VEE", "VBN", "VEE", "VEE"]
    assert lines["XQF"][1:4] == ["b", "FOLLOWER_BASE", "f"]
    assert lines["X6"][1:4] == ["b", "D", "VBN"]
    assert result.stdout.rstrip().endswith(": X0 X1 X2")


@pytest.mark.parametrize(
    "text",
    [
        SCHEMATIC.replace("XQF B O1 F VEE", "XQF B O1 VBN VEE"),
        SCHEMATIC.replace("XQST B D VBN VEE", "XQST B O1 F VEE"),
        SCHEMATIC.replace("XMM D VBN VEE VEE", "XMM D2 VBN VEE VEE"),
        SCHEMATIC.replace("XMM D VBN VEE VEE", "XMM D VBN T VEE"),
        SCHEMATIC.replace(".subckt cml_bias ", ".subckt cml_buf "),
        SCHEMATIC.replace(".ends\n", ""),
        SCHEMATIC.replace("XMT T VBN", "XMT FOLLOWER_BASE VBN"),
    ],
    ids=["no_follower", "two_followers", "no_master", "source_off_vee", "no_cell", "no_ends", "node_taken"],
)
def test_netlist_that_cannot_be_opened_fails(text, tmp_path):
    result, _ = opened(tmp_path, text)
    assert result.returncode != 0


# decks written against the schematic


def write_decks(folder, text, vdd=2.5):
    targets = ["build/size/cml_bias.tcl", "build/size/cml_buf.tcl"]
    print(f"making {' '.join(targets)}")
    subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, env=kit_environment(), check=True, timeout=300)
    cells = folder / "cells.spice"
    cells.write_text(text)
    (folder / "header.spice").write_text("* header\n")
    environment = kit_environment() | {
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(cells),
        "SIGNOFF_CORNER": "tt",
        "SIGNOFF_VDD": str(vdd),
        "SIGNOFF_TEMP": "27",
    }
    return bench("decks", environment=environment)


def both_cells():
    return netlist("cml_bias") + netlist("cml_buf")


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    folder = tmp_path_factory.mktemp("decks")
    result = write_decks(folder, both_cells())
    assert result.returncode == 0, result.stderr
    return folder


def test_decks_follow_the_port_order_of_the_netlist(tmp_path):
    text = both_cells().replace(".subckt cml_bias VBN VCC VEE", ".subckt cml_bias VEE VBN VCC")
    assert write_decks(tmp_path, text).returncode == 0
    assert re.search(r"^xdut 0 VBN VCC cml_bias$", (tmp_path / "ramp_1us.sp").read_text(), re.M)
    assert re.search(r"^xdut 0 VBN VCC MASTER_SOURCE FOLLOWER_BASE LOOP_RETURN cml_bias_open$", (tmp_path / "loop.sp").read_text(), re.M)
    assert re.search(r"^xbuf A A_N Y Y_N VBN VCC 0 cml_buf$", (tmp_path / "step.sp").read_text(), re.M)


@pytest.mark.parametrize(
    "old, new",
    [(".subckt cml_bias VBN VCC VEE", ".subckt cml_bias VBN VCC VSS"), (".subckt cml_buf ", ".subckt cml_other ")],
    ids=["other_ports", "no_cml_buf"],
)
def test_netlist_without_the_cells_it_needs_fails(old, new, tmp_path):
    assert write_decks(tmp_path, both_cells().replace(old, new)).returncode != 0


def uncovered(deck, text, cell="cml_bias"):
    """Return the terminal pairs of the cell's npn13G2 and sg13_lv_nmos that the deck writes no vector for."""
    ports, devices = parse(text)
    devices = [device for device in devices if device[1] in ("npn13G2", "sg13_lv_nmos")]
    found = vectors(deck, ports, instance_nets(deck, cell))
    written = set()
    for line in re.findall(r"^wrdata\s+\S+_stress\.dat\s+(.+)$", deck, re.M):
        written.update(line.split())
    missing = []
    for name, (plus, minus) in expected(devices).items():
        if same_net(plus, minus):
            continue
        reads = found.get(name)
        if name not in written or reads is None or not (same_net(reads[0], plus) and same_net(reads[1], minus)):
            missing.append(f"{name} ({plus} - {minus})")
    return missing


@pytest.mark.parametrize("run", RAMPS + ["step"])
def test_stress_vectors_cover_every_device_of_the_netlist(run, decks):
    deck = (decks / f"{run}.sp").read_text()
    missing = uncovered(deck, netlist("cml_bias"))
    count = len(re.findall(r"^let (?:vce|vgs|vds|vgd)_\w+ =", deck, re.M))
    print(f"{run}: {count} stress vectors, uncovered: {missing}")
    assert missing == []


def test_netlist_with_one_device_more_is_not_covered(decks):
    deck = (decks / "ramp_1us.sp").read_text()
    text = netlist("cml_bias").replace(".ends", "XQNEW VCC O1 F VEE npn13G2 Nx=1\n.ends")
    assert uncovered(deck, text) == ["vce_qnew (VCC - F)"]


def break_point(deck, opened_text):
    """Return the device and pin where the loop deck injects, or raise if it breaks anywhere but the follower's base."""
    inject = re.search(r"^Cinject INJECT (\S+) ", deck, re.M).group(1)
    joined = re.search(rf"^Lbreak (\S+) {inject} ", deck, re.M).group(1)
    instance = re.search(r"^xdut (.+) cml_bias_open$", deck, re.M).group(1).split()
    block = re.search(r"^\.subckt cml_bias_open .*?^\.ends cml_bias_open$", opened_text, re.M | re.S).group(0)
    ports, devices = parse(block.replace(".ends cml_bias_open", ".ends"))
    inside = ports[instance.index(inject)]
    returned = ports[instance.index(joined)]
    touching = [(name, model, words) for name, model, words in devices if inside in words[1:5]]
    if len(touching) != 1:
        raise ValueError(f"{inside} reaches {len(touching)} devices")
    name, model, words = touching[0]
    pins = dict(zip(["C", "B", "E", "S"], words[1:5]))
    if model != "npn13G2" or pins["B"] != inside or pins["E"] != "F" or returned != "O1":
        raise ValueError(f"the loop breaks at {name} {model} {words[1:5]}, returned from {returned}")
    return name, "B"


def test_loop_deck_breaks_at_the_follower_base(decks):
    deck = (decks / "loop.sp").read_text()
    opened_text = (decks / "cml_bias_open.spice").read_text()
    assert break_point(deck, opened_text) == ("XQF", "B")
    assert re.search(r"^let return_re = real\(v\(loop_return\)\)$", deck, re.M)
    assert re.search(r"^let inject_re = real\(v\(follower_base\)\)$", deck, re.M)


def test_loop_deck_that_breaks_at_the_master_gate_is_refused(decks):
    deck = (decks / "loop.sp").read_text()
    opened_text = (decks / "cml_bias_open.spice").read_text()
    elsewhere = re.sub(r"^(XQF \S+) FOLLOWER_BASE ", r"\1 O1 ", opened_text, flags=re.M)
    elsewhere = re.sub(r"^(XMM \S+) VBN ", r"\1 FOLLOWER_BASE ", elsewhere, flags=re.M)
    assert elsewhere.count("FOLLOWER_BASE") == 2
    with pytest.raises(ValueError):
        break_point(deck, elsewhere)


@pytest.mark.parametrize("run", RAMPS + ["step", "loop"])
def test_load_is_the_stated_fan_out_of_unit_tails(run, decks):
    deck = (decks / f"{run}.sp").read_text()
    tails = re.findall(r"^XMTAIL\d+ DRAIN(\d+) VBN 0 0 sg13_lv_nmos w=(\S+) l=(\S+) ng=(\d+)", deck, re.M)
    master = next(words for name, model, words in parse(netlist("cml_bias"))[1] if name == "XMM")
    print(f"{run}: {len(tails)} unit tails, master {' '.join(master[6:9])}")
    assert len(tails) == TAILS
    for _, w, l, ng in tails:
        assert float(w.rstrip("u")) == float(master[6].split("=")[1].rstrip("u"))
        assert float(l.rstrip("u")) == float(master[7].split("=")[1].rstrip("u"))
        assert ng == master[8].split("=")[1]
    assert len(re.findall(r"^XQLOWER\d+ E(\d+) E\1 REPLICA\1 0 npn13G2", deck, re.M)) == TAILS // 2
    assert len(re.findall(r"^XRDROP\d+ E(\d+) REPLICA\1 0 rppd", deck, re.M)) == TAILS // 2
    assert len(re.findall(r"^Vtail(\d+) REPLICA\1 DRAIN\1 0$", deck, re.M)) == TAILS


@pytest.mark.parametrize("vdd, moved", [(2.375, "{vdd*1.05}"), (2.625, "{vdd*0.95}")])
def test_step_goes_toward_the_middle_of_the_range_and_back(vdd, moved, tmp_path):
    assert write_decks(tmp_path, both_cells(), vdd=vdd).returncode == 0
    deck = (tmp_path / "step.sp").read_text()
    points = re.search(r"^Vcc VCC 0 PWL\((.+)\)$", deck, re.M).group(1).split()
    print(f"VCC at {vdd} V: {' '.join(points)}")
    times = [float(time) for time in points[0::2]]
    assert times == pytest.approx([0, 1e-6, 3e-6, 3.0001e-6, 3.2e-6, 3.2001e-6], rel=1e-9)
    assert points[1::2] == ["0", "{vdd}", "{vdd}", moved, moved, "{vdd}"]


@pytest.mark.parametrize("run, rise", [("ramp_1us", 1e-6), ("ramp_100ns", 1e-7)])
def test_ramps_rise_from_0_v(run, rise, decks):
    deck = (decks / f"{run}.sp").read_text()
    value = re.search(r"^Vcc VCC 0 PWL\(0 0 (\S+) \{vdd\}\)$", deck, re.M).group(1)
    assert float(value) == pytest.approx(rise)


def test_bench_outside_signoff_fails(tmp_path):
    environment = {name: value for name, value in kit_environment().items() if not name.startswith("SIGNOFF_")}
    assert bench(environment=environment).returncode != 0
