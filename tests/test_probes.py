# Bend probes of the characteriser's grid

import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "char" / "char.tcl"
SLEWS = "10 30 70"
LOADS = "5 20 50 100"

# Each figure is a + b * slew + c * load + d * slew * load in ps, which a probe in the middle of
# an interval or a cell meets exactly, so no probe of the plain grid bends.
HARNESS = """
source {script}
proc figure {{key slew load}} {{
    array set terms {{delay_y {{2.0 0.1 0.25 0.001}} delay_yn {{2.1 0.09 0.26 0.001}}
        slew_y {{4.0 0.3 0.4 0.002}} slew_yn {{4.2 0.28 0.42 0.002}}}}
    lassign $terms($key) a b c d
    return [expr {{$a + $b * $slew + $c * $load + $d * $slew * $load}}]
}}
set probes [grid_probes {{{slews}}} {{{loads}}}]
set points {{}}
foreach slew {{{slews}}} {{
    foreach load {{{loads}}} {{
        lappend points [list $slew $load]
    }}
}}
foreach probe $probes {{
    lappend points [lindex $probe 1]
}}
set found {{}}
foreach point $points {{
    foreach edge {{rise fall}} {{
        foreach key {{delay_y delay_yn slew_y slew_yn}} {{
            dict set found $point $edge $key [figure $key {{*}}$point]
        }}
    }}
}}
{change}
puts "probes [llength $probes]"
puts "grid [refine {{{slews}}} {{{loads}}} $probes $found]"
"""


def refine(folder, change=""):
    script = folder / "refine.tcl"
    script.write_text(HARNESS.format(script=SCRIPT, slews=SLEWS, loads=LOADS, change=change))
    print("running refine on a 3 by 4 grid")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr[-2000:])
    return result


def grid(result):
    assert result.returncode == 0
    line = result.stdout.strip().splitlines()[-1]
    assert line.startswith("grid ")
    slews, loads = line[len("grid "):].split("} {")
    return slews.strip("{}").split(), loads.strip("{}").split()


def scale(point, edge, key, factor):
    return (f"dict set found {{{point}}} {edge} {key} "
            f"[expr {{[dict get $found {{{point}}} {edge} {key}] * {factor}}}]")


def shift(point, edge, key, offset):
    return (f"dict set found {{{point}}} {edge} {key} "
            f"[expr {{[dict get $found {{{point}}} {edge} {key}] + {offset}}}]")


def test_plain_grid_adds_nothing(tmp_path):
    # 3 load probes, 2 slew probes and 6 cell centres
    result = refine(tmp_path)
    assert "probes 11" in result.stdout
    assert grid(result) == (SLEWS.split(), LOADS.split())


@pytest.mark.parametrize("factor, adds", [(1.021, True), (1.019, False), (0.979, True), (0.981, False)])
def test_centre_two_percent(factor, adds, tmp_path):
    # Y_N fall slew at the centre of 30-70 ps by 50-100 fF is 57.2 ps, where 2 % is above the 0.2 ps floor
    result = refine(tmp_path, scale("50 75", "fall", "slew_yn", factor))
    slews, loads = grid(result)
    if adds:
        assert (slews, loads) == (["10", "30", "50", "70"], ["5", "20", "50", "75", "100"])
        assert "the cell around 50 ps and 75 fF bends at its centre" in result.stdout
    else:
        assert (slews, loads) == (SLEWS.split(), LOADS.split())


@pytest.mark.parametrize("offset, adds", [(0.21, True), (0.19, False), (-0.21, True), (-0.19, False)])
def test_centre_floor(offset, adds, tmp_path):
    # Y rise delay at the centre of 10-30 ps by 5-20 fF is 7.375 ps, where 2 % is 0.1475 ps and the floor holds
    result = refine(tmp_path, shift("20 12.5", "rise", "delay_y", offset))
    slews, loads = grid(result)
    if adds:
        assert (slews, loads) == (["10", "20", "30", "70"], ["5", "12.5", "20", "50", "100"])
    else:
        assert (slews, loads) == (SLEWS.split(), LOADS.split())


def test_axis_probe_adds_its_own_value_only(tmp_path):
    # The load probe at 30 ps and 75 fF, 3 % high, adds 75 fF and no slew
    result = refine(tmp_path, scale("30 75", "rise", "slew_y", 1.03))
    assert grid(result) == (SLEWS.split(), ["5", "20", "50", "75", "100"])
    assert "the load axis bends at 75 fF" in result.stdout


def test_missing_probe_fails(tmp_path):
    result = refine(tmp_path, "dict unset found {50 75}")
    assert result.returncode != 0
    assert "50 75" in result.stderr


def test_garbled_figure_fails(tmp_path):
    result = refine(tmp_path, "dict set found {50 12.5} fall delay_y abc")
    assert result.returncode != 0
    assert "non-numeric" in result.stderr
