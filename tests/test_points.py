# Points check of the delay and slew tables

import re
import subprocess

import pytest

from conftest import ROOT, kit_environment

SCRIPT = ROOT / "char" / "points.tcl"
SLEWS = (10.0, 40.0)
LOADS = (5.0, 50.0)
SPECIFY = (20.0, 35.42)
CENTRE = (25.0, 27.5)
KINDS = {
    "cell_rise": ("rise", "delay"),
    "cell_fall": ("fall", "delay"),
    "rise_transition": ("rise", "transition"),
    "fall_transition": ("fall", "transition"),
}
SENSE = {("Y", "A"): "positive_unate", ("Y", "A_N"): "negative_unate",
         ("Y_N", "A"): "negative_unate", ("Y_N", "A_N"): "positive_unate"}
DRIVES = {"Y": "A", "Y_N": "A_N"}

# Each leg's figure in ps is a + b * slew + c * load + d * slew * load, which bilinear
# interpolation follows exactly, so the consistent case has no error at the specify point.
FIGURES = {
    ("Y", "rise", "delay"): (1.8, 0.05, 0.2, 0.001),
    ("Y", "fall", "delay"): (2.5, 0.04, 0.22, 0.0008),
    ("Y", "rise", "transition"): (4.0, 0.2, 0.4, 0.002),
    ("Y", "fall", "transition"): (3.0, 0.25, 0.35, 0.001),
    ("Y_N", "rise", "delay"): (1.7, 0.03, 0.21, 0.0009),
    ("Y_N", "fall", "delay"): (2.6, 0.05, 0.23, 0.0007),
    ("Y_N", "rise", "transition"): (4.1, 0.21, 0.41, 0.0015),
    ("Y_N", "fall", "transition"): (3.1, 0.24, 0.36, 0.0012),
}
TITLE = ("// Written by gen/verilog.tcl from build/lib/weft_cml_tt.lib, "
         "specify delays at 20 ps input slew and 35.42 fF load")


def figure(pin, edge, kind, slew, load, shift=None):
    """Return a leg's figure, raised by shift[(pin, edge, kind)] ps where shift names it."""
    a, b, c, d = FIGURES[(pin, edge, kind)]
    return a + b * slew + c * load + d * slew * load + (shift or {}).get((pin, edge, kind), 0.0)


def table_text(kind, values, slews=SLEWS, loads=LOADS):
    rows = ", \\\n".join('            "' + ", ".join(f"{value / 1000:.9g}" for value in row) + '"' for row in values)
    return (f"        {kind} (delay_2x2) {{\n"
            f'          index_1 ("{", ".join(f"{slew / 1000:g}" for slew in slews)}") ;\n'
            f'          index_2 ("{", ".join(f"{load / 1000:g}" for load in loads)}") ;\n'
            f"          values ( \\\n{rows} ) ;\n"
            f"        }}\n")


def liberty(corner="tt", related_order=("A", "A_N"), changes=None, drop=None, garble=None,
            capacitances=(2.0, 2.1), extra="", shift=None, slews=SLEWS, loads=LOADS):
    """Return a Liberty file of cml_buf on a 2 by 2 grid.

    changes maps (pin, related, kind, slew, load) to a table value in ps; drop names a
    (pin, related, kind) table to leave out; garble puts a word in place of the first value of one.
    """
    changes = changes or {}
    text = [f"library (weft_cml_{corner}) {{\n", '  time_unit : "1ns" ;\n', "  capacitive_load_unit (1, pf) ;\n",
            "  lu_table_template (delay_2x2) {\n    variable_1 : input_net_transition ;\n",
            "    variable_2 : total_output_net_capacitance ;\n  }\n", "  cell (cml_buf) {\n"]
    for pin in ("A", "A_N"):
        text.append(f"    pin ({pin}) {{\n      direction : input ;\n      capacitance : 0.00205 ;\n")
        if capacitances[0] is not None:
            text.append(f"      rise_capacitance : {capacitances[0] / 1000:g} ;\n")
        if capacitances[1] is not None:
            text.append(f"      fall_capacitance : {capacitances[1] / 1000:g} ;\n")
        text.append("    }\n")
    for pin in ("Y", "Y_N"):
        text.append(f"    pin ({pin}) {{\n      direction : output ;\n")
        for related in related_order:
            text.append(f'      timing () {{\n        related_pin : "{related}" ;\n'
                        f"        timing_sense : {SENSE[(pin, related)]} ;\n        timing_type : combinational ;\n")
            for kind, (edge, name) in KINDS.items():
                if drop == (pin, related, kind):
                    continue
                values = [[changes.get((pin, related, kind, slew, load), figure(pin, edge, name, slew, load, shift))
                           for load in loads] for slew in slews]
                block = table_text(kind, values, slews, loads)
                if garble == (pin, related, kind):
                    block = re.sub(r'(values \( \\\n\s+")[^,]+', lambda found: found.group(1) + "abc", block)
                text.append(block)
            text.append("      }\n")
        text.append("    }\n")
    text.append("  }\n" + extra + "}\n")
    return "".join(text)


def measured(corner="tt", changes=None, drop=None, chain_changes=None, capacitances=(2.0, 2.1), shift=None,
             slews=SLEWS, loads=LOADS):
    """Return a measured file that agrees with the Liberty of the same arguments.

    changes maps (pin, edge, slew, load) to (delay, transition); drop names a record to leave out.
    """
    changes = changes or {}
    chain_changes = chain_changes or {}
    centres = [((slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
               for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
    points = [(slew, load) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])] + [SPECIFY] + centres
    lines = ["# measured figures written by the test", f"corner {corner}"]
    for pin in ("Y", "Y_N"):
        for edge in ("rise", "fall"):
            for slew, load in points:
                key = (pin, edge, slew, load)
                delay, transition = changes.get(key, (figure(pin, edge, "delay", slew, load, shift),
                                                      figure(pin, edge, "transition", slew, load, shift)))
                if drop != key:
                    lines.append(f"point cml_buf {pin} {edge} {slew:g} {load:g} {delay:.6f} {transition:.6f}")
            capacitance = capacitances[0] if edge == "rise" else capacitances[1]
            load = 4 * capacitance + 40
            delay, transition = chain_changes.get((pin, edge), (figure(pin, edge, "delay", SPECIFY[0], load, shift),
                                                                figure(pin, edge, "transition", SPECIFY[0], load,
                                                                       shift)))
            if drop != (pin, edge, "chain"):
                lines.append(f"chain cml_buf {pin} {edge} {SPECIFY[0]:g} 4 40 {delay:.6f} {transition:.6f}")
    return "\n".join(lines) + "\n"


def run_compare(folder, liberty_text, measured_text, title=TITLE):
    paths = {"liberty": folder / "weft_cml.lib", "verilog": folder / "cml_buf.v", "measured": folder / "case.measured"}
    paths["liberty"].write_text(liberty_text)
    paths["verilog"].write_text(title + "\n`timescale 1ps / 1fs\n")
    paths["measured"].write_text(measured_text)
    print(f"running points.tcl -compare in {folder}")
    result = subprocess.run(["tclsh", str(SCRIPT), "-compare", str(paths["liberty"]), str(paths["verilog"]),
                             str(paths["measured"])], cwd=folder, capture_output=True, text=True, timeout=60)
    print(result.stdout[-3000:], result.stderr[-2000:])
    return result


def summary(result):
    return result.stdout.strip().splitlines()[-1]


def entry(result, pin, related, kind, slew, load, prefix=""):
    """Return the table value, ngspice value and verdict of one printed entry."""
    pattern = (rf"^{prefix}cml_buf\s+tt\s+{pin}\s+{related}\s+{kind}\s+{slew:g} ps\s+{load:g} fF\s+"
               rf"table\s+(\S+) ps\s+ngspice\s+(\S+) ps\s+error\s+(\S+) ps\s+(\S+) %\s+(.*)$")
    found = re.findall(pattern, result.stdout, re.M)
    assert len(found) == 1, f"no single line for {pin} {related} {kind} at {slew} ps and {load} fF"
    return found[0]


def assert_fails(result, *words):
    assert result.returncode != 0
    message = result.stderr.strip()
    assert message.startswith("points:"), message
    for word in words:
        assert word in message


def test_consistent_case_passes(tmp_path):
    # 2 outputs, 2 timing groups, 4 tables and 5 points each
    result = run_compare(tmp_path, liberty(), measured())
    assert result.returncode == 0
    assert summary(result) == "points: tt PASS"
    assert len(re.findall(r"^cml_buf .* pass$", result.stdout, re.M)) == 80
    assert len(re.findall(r"^chain cml_buf .* pass$", result.stdout, re.M)) == 16
    assert len(re.findall(r"^centre cml_buf .* pass$", result.stdout, re.M)) == 16
    assert (tmp_path / "case.rpt").read_text() == result.stdout
    print("80 entries, 16 cell centres and 16 chain figures pass, and the report file holds the printed report")


@pytest.mark.parametrize("factor, fails", [(1.051, True), (1.049, False), (0.949, True), (0.951, False)])
def test_five_percent_bar_above_10_ps(factor, fails, tmp_path):
    # Y rises in 12.8 ps at 10 ps and 50 fF, where 5 % is 0.64 ps
    ngspice = figure("Y", "rise", "delay", 10.0, 50.0)
    assert ngspice == pytest.approx(12.8)
    changes = {("Y", related, "cell_rise", 10.0, 50.0): ngspice * factor for related in ("A", "A_N")}
    result = run_compare(tmp_path, liberty(changes=changes), measured())
    table, value, error, share, verdict = entry(result, "Y", "A", "cell_rise", 10.0, 50.0)
    print(f"table {table} ps against {value} ps, {share} %: {verdict}")
    assert float(share) == pytest.approx(100 * (factor - 1), abs=0.01)
    if fails:
        assert verdict == "FAIL"
        assert result.returncode == 1
        assert summary(result) == "points: tt FAIL (2 of 80 entries)"
    else:
        assert verdict == "pass"
        assert result.returncode == 0
        assert summary(result) == "points: tt PASS"


@pytest.mark.parametrize("offset, fails", [(0.51, True), (0.49, False), (-0.51, True), (-0.49, False)])
def test_half_ps_floor_at_5_ps(offset, fails, tmp_path):
    # Y rises in 5 ps at 40 ps and 5 fF, where 5 % is 0.25 ps and the 0.5 ps floor holds
    ngspice = figure("Y", "rise", "delay", 40.0, 5.0)
    assert ngspice == pytest.approx(5.0)
    changes = {("Y", related, "cell_rise", 40.0, 5.0): ngspice + offset for related in ("A", "A_N")}
    result = run_compare(tmp_path, liberty(changes=changes), measured())
    table, value, error, share, verdict = entry(result, "Y", "A_N", "cell_rise", 40.0, 5.0)
    print(f"table {table} ps against {value} ps, error {error} ps: {verdict}")
    assert float(error) == pytest.approx(offset, abs=1e-3)
    assert verdict == ("FAIL" if fails else "pass")
    assert result.returncode == (1 if fails else 0)


@pytest.mark.parametrize("larger", ["A", "A_N"])
def test_worst_does_not_depend_on_table_order(larger, tmp_path):
    # One timing group's cell_rise is 0.4 ps off at 40 ps and 50 fF, the other's 0.3 ps at 10 ps and 50 fF
    smaller = "A_N" if larger == "A" else "A"
    changes = {("Y", larger, "cell_rise", 40.0, 50.0): figure("Y", "rise", "delay", 40.0, 50.0) + 0.4,
               ("Y", smaller, "cell_rise", 10.0, 50.0): figure("Y", "rise", "delay", 10.0, 50.0) + 0.3}
    worst = []
    for order in (("A", "A_N"), ("A_N", "A")):
        result = run_compare(tmp_path, liberty(related_order=order, changes=changes), measured())
        assert result.returncode == 0
        lines = [line for line in result.stdout.splitlines() if line.startswith("worst ")]
        print(f"timing groups in the order {order}:", *lines, sep="\n")
        worst.append(lines)
    assert worst[0] == worst[1]
    rise = next(line for line in worst[0] if line.startswith("worst cell_rise:"))
    overall = next(line for line in worst[0] if line.startswith("worst of every table:"))
    assert f"cml_buf Y {larger} at 40 ps and 50 fF" in rise
    assert "error +0.400 ps" in rise
    assert overall.split(":", 1)[1] == rise.split(":", 1)[1].replace(" at ", " cell_rise at ", 1)


def test_specify_point_interpolation_by_hand(tmp_path):
    # Y rise delay corners 3.35 and 12.8 ps at 10 ps, 5.0 and 15.8 ps at 40 ps, for 5 and 50 fF
    corners = {(slew, load): figure("Y", "rise", "delay", slew, load) for slew in SLEWS for load in LOADS}
    assert [round(corners[point], 6) for point in sorted(corners)] == [3.35, 12.8, 5.0, 15.8]
    t = (20.0 - 10.0) / (40.0 - 10.0)
    u = (35.42 - 5.0) / (50.0 - 5.0)
    hand = ((1 - t) * (1 - u) * 3.35 + (1 - t) * u * 12.8 + t * (1 - u) * 5.0 + t * u * 15.8)
    assert hand == pytest.approx(10.5924, abs=1e-4)
    changes = {("Y", "rise", 20.0, 35.42): (10.0, figure("Y", "rise", "transition", 20.0, 35.42))}
    result = run_compare(tmp_path, liberty(), measured(changes=changes))
    table, value, error, share, verdict = entry(result, "Y", "A", "cell_rise", 20.0, 35.42)
    print(f"hand {hand:.4f} ps, printed table {table} ps, error {error} ps")
    assert float(table) == pytest.approx(hand, abs=0.0005)
    assert float(error) == pytest.approx(hand - 10.0, abs=0.0005)
    assert verdict == "FAIL"


def test_missing_table_fails(tmp_path):
    result = run_compare(tmp_path, liberty(drop=("Y_N", "A", "cell_fall")), measured())
    assert_fails(result, "cell_fall", "Y_N")


def test_garbled_value_fails(tmp_path):
    text = liberty(garble=("Y", "A_N", "rise_transition"))
    assert '"abc,' in text
    result = run_compare(tmp_path, text, measured())
    assert_fails(result, "'abc'", "rise_transition")


@pytest.mark.parametrize("title", [
    "`timescale 1ps / 1fs",
    "// Written by gen/verilog.tcl from build/lib/weft_cml_tt.lib",
    "// Written by gen/verilog.tcl, specify delays at twenty ps input slew and 35.42 fF load",
    "// Written by gen/verilog.tcl, specify delays at 20 ps input slew and 35.4.2 fF load",
    "// Written by gen/verilog.tcl, specify delays at 20 ps input slew and fF load",
    "",
])
def test_missing_or_garbled_verilog_title_fails(title, tmp_path):
    result = run_compare(tmp_path, liberty(), measured(), title=title)
    assert_fails(result, "specify point")


def test_missing_verilog_file_fails(tmp_path):
    result = run_compare(tmp_path, liberty(), measured())
    assert result.returncode == 0
    (tmp_path / "cml_buf.v").unlink()
    result = subprocess.run(["tclsh", str(SCRIPT), "-compare", "weft_cml.lib", "cml_buf.v", "case.measured"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert_fails(result, "cannot read cml_buf.v")


def test_specify_point_outside_the_index_fails(tmp_path):
    title = TITLE.replace("35.42 fF", "60 fF")
    result = run_compare(tmp_path, liberty(), measured(), title=title)
    assert_fails(result, "outside the index")


@pytest.mark.parametrize("drop", [("Y_N", "fall", 20.0, 35.42), ("Y", "rise", 40.0, 5.0), ("Y", "fall", "chain")])
def test_missing_measured_record_fails(drop, tmp_path):
    result = run_compare(tmp_path, liberty(), measured(drop=drop))
    assert_fails(result, "no ")
    assert "record" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("point cml_buf Y rise 10 5 ", "point cml_buf Y rise 10 abc "),
    ("point cml_buf Y_N fall 40 50 ", "point cml_buf Y_N fall 40 "),
    ("chain cml_buf Y rise 20 4 40 13.360000 ", "chain cml_buf Y rise 20 4 40 nan "),
    ("point cml_buf Y rise 10 5 ", "point cml_buf Y up 10 5 "),
    ("corner tt", "corner tt\nlevel 2.5"),
])
def test_garbled_measured_record_fails(old, new, tmp_path):
    text = measured()
    assert old in text
    result = run_compare(tmp_path, liberty(), text.replace(old, new, 1))
    assert_fails(result)


def test_unknown_corner_fails(tmp_path):
    print("running points.tcl nokit")
    result = subprocess.run(["tclsh", str(SCRIPT), "nokit"], cwd=ROOT, env=kit_environment(), capture_output=True,
                            text=True, timeout=60)
    print(result.stderr)
    assert_fails(result, "unknown corner 'nokit'")
    result = run_compare(tmp_path, liberty(corner="nokit"), measured(corner="nokit"))
    assert_fails(result, "unknown corner 'nokit'")


def test_library_of_another_corner_fails(tmp_path):
    result = run_compare(tmp_path, liberty(corner="ss"), measured(corner="tt"))
    assert_fails(result, "weft_cml_ss", "weft_cml_tt")


def test_cell_the_check_does_not_describe_fails(tmp_path):
    extra = ('  cell (cml_dlatch) {\n    pin (Q) {\n      direction : output ;\n'
             '      timing () {\n        related_pin : "CK" ;\n        timing_type : rising_edge ;\n'
             + table_text("cell_rise", [[10.0, 20.0], [30.0, 40.0]]) + "      }\n    }\n  }\n")
    result = run_compare(tmp_path, liberty(extra=extra), measured())
    assert_fails(result, "cml_dlatch", "does not describe")


def test_chain_miss_is_listed_and_does_not_fail(tmp_path):
    # Y rises 10 % later in the chain than the tables say at 4 x 2.0 fF + 40 fF
    load = 4 * 2.0 + 40
    delay = figure("Y", "rise", "delay", SPECIFY[0], load) * 1.1
    changes = {("Y", "rise"): (delay, figure("Y", "rise", "transition", SPECIFY[0], load))}
    result = run_compare(tmp_path, liberty(), measured(chain_changes=changes))
    assert result.returncode == 0
    table, value, error, share, verdict = entry(result, "Y", "A", "cell_rise", SPECIFY[0], load, prefix="chain ")
    print(f"chain figure {value} ps against {table} ps: {verdict}")
    assert verdict == "MISS (chain case, listed, not gating)"
    assert len(re.findall(r"MISS \(chain case, listed, not gating\)$", result.stdout, re.M)) == 2
    assert summary(result) == "points: tt PASS (chain case 2 of 16 missed, not gating)"


def test_chain_load_takes_rise_and_fall_capacitance(tmp_path):
    result = run_compare(tmp_path, liberty(), measured())
    for pin in ("Y", "Y_N"):
        for edge, capacitance in (("rise", 2.0), ("fall", 2.1)):
            load = 4 * capacitance + 40
            assert f"chain cml_buf tt {pin} {edge}: 4 cml_buf inputs of {capacitance:.3f} fF" in result.stdout
            entry(result, pin, "A", f"cell_{edge}", SPECIFY[0], load, prefix="chain ")
            print(f"{pin} {edge}: chain load {load:g} fF")


def test_chain_load_outside_the_index_fails(tmp_path):
    # 4 x 7.7 fF + 40 fF is 70.8 fF, beyond the 50 fF end of the load index
    result = run_compare(tmp_path, liberty(capacitances=(7.7, 7.7)), measured(capacitances=(7.7, 7.7)))
    assert result.returncode == 1
    assert len(re.findall(r"outside the load index \(5 to 50 fF\)\s+FAIL$", result.stdout, re.M)) == 16
    assert summary(result) == "points: tt FAIL (0 of 80 entries, chain load outside the load index for 16 figures)"


@pytest.mark.parametrize("capacitances, missing", [((None, 2.1), "rise_capacitance"),
                                                   ((2.0, None), "fall_capacitance")])
def test_missing_pin_capacitance_fails(capacitances, missing, tmp_path):
    result = run_compare(tmp_path, liberty(capacitances=capacitances), measured())
    assert_fails(result, missing)


# Cell centres, against the specification's 5 % or 2 ps


def centre_record(pin, edge, delay=None, transition=None, shift=None):
    """Return the changes that give the cell centre's record of one leg and edge other figures."""
    slew, load = CENTRE
    return {(pin, edge, slew, load): (figure(pin, edge, "delay", slew, load, shift) if delay is None else delay,
                                      figure(pin, edge, "transition", slew, load, shift) if transition is None
                                      else transition)}


def test_every_centre_of_a_three_by_three_grid(tmp_path):
    # An index of 10, 40, 70 ps by 5, 50, 95 fF has four cells, so each of the 16 tables has four centres
    grid = {"slews": (10.0, 40.0, 70.0), "loads": (5.0, 50.0, 95.0)}
    result = run_compare(tmp_path, liberty(**grid), measured(**grid))
    assert result.returncode == 0
    centres = set(re.findall(r"^centre cml_buf\s+tt\s+\S+\s+\S+\s+\S+\s+(\S+) ps\s+(\S+) fF .* pass$",
                             result.stdout, re.M))
    assert centres == {("25", "27.5"), ("25", "72.5"), ("55", "27.5"), ("55", "72.5")}
    assert len(re.findall(r"^centre cml_buf .* pass$", result.stdout, re.M)) == 64
    print("64 centre entries at 4 centres pass")
    result = run_compare(tmp_path, liberty(**grid), measured(drop=("Y_N", "rise", 55.0, 72.5), **grid))
    assert_fails(result, "no record", "cell centre 55 ps and 72.5 fF")


def test_centre_interpolation_by_hand(tmp_path):
    # Y rise delay corners set to 3.0 and 13.0 ps at 10 ps, 6.0 and 17.0 ps at 40 ps; the centre is their mean
    corners = {(10.0, 5.0): 3.0, (10.0, 50.0): 13.0, (40.0, 5.0): 6.0, (40.0, 50.0): 17.0}
    changes = {("Y", related, "cell_rise", slew, load): value for related in ("A", "A_N")
               for (slew, load), value in corners.items()}
    hand = (3.0 + 13.0 + 6.0 + 17.0) / 4
    measured_centre = figure("Y", "rise", "delay", *CENTRE)
    assert measured_centre == pytest.approx(9.2375)
    result = run_compare(tmp_path, liberty(changes=changes), measured())
    table, value, error, share, verdict = entry(result, "Y", "A", "cell_rise", *CENTRE, prefix="centre ")
    print(f"hand {hand:.4f} ps, printed table {table} ps, ngspice {value} ps, error {error} ps")
    assert float(table) == pytest.approx(hand, abs=0.0005)
    assert float(error) == pytest.approx(hand - measured_centre, abs=0.0005)
    assert verdict == "pass"


@pytest.mark.parametrize("factor, fails", [(1.051, True), (1.049, False), (0.949, True), (0.951, False)])
def test_centre_five_percent_bar_above_40_ps(factor, fails, tmp_path):
    # Y fall slew raised by 30.4375 ps everywhere is 50 ps at the centre, where 5 % is 2.5 ps
    shift = {("Y", "fall", "transition"): 30.4375}
    table = figure("Y", "fall", "transition", *CENTRE, shift)
    assert table == pytest.approx(50.0)
    changes = centre_record("Y", "fall", transition=table / factor, shift=shift)
    result = run_compare(tmp_path, liberty(shift=shift), measured(changes=changes, shift=shift))
    printed, value, error, share, verdict = entry(result, "Y", "A", "fall_transition", *CENTRE, prefix="centre ")
    print(f"centre table {printed} ps against {value} ps, {share} %: {verdict}")
    assert float(share) == pytest.approx(100 * (factor - 1), abs=0.01)
    assert len(re.findall(r"^cml_buf .* FAIL$", result.stdout, re.M)) == 0
    if fails:
        assert verdict == "FAIL"
        assert result.returncode == 1
        assert summary(result) == "points: tt FAIL (2 of 16 cell centres)"
    else:
        assert verdict == "pass"
        assert result.returncode == 0
        assert summary(result) == "points: tt PASS"


@pytest.mark.parametrize("offset, fails", [(2.01, True), (1.99, False), (-2.01, True), (-1.99, False)])
def test_centre_two_ps_floor(offset, fails, tmp_path):
    # Y_N falls in 10.66 ps at the centre, where 5 % is 0.53 ps and the 2 ps floor holds
    ngspice = figure("Y_N", "fall", "delay", *CENTRE)
    assert ngspice == pytest.approx(10.65625)
    changes = centre_record("Y_N", "fall", delay=ngspice - offset)
    result = run_compare(tmp_path, liberty(), measured(changes=changes))
    table, value, error, share, verdict = entry(result, "Y_N", "A_N", "cell_fall", *CENTRE, prefix="centre ")
    print(f"centre error {error} ps: {verdict}")
    assert float(error) == pytest.approx(offset, abs=1e-3)
    assert verdict == ("FAIL" if fails else "pass")
    assert result.returncode == (1 if fails else 0)


@pytest.mark.parametrize("larger", ["A", "A_N"])
def test_centre_worst_does_not_depend_on_table_order(larger, tmp_path):
    # One timing group's Y fall slew is 2.4 ps high at every index point, the other's 2.2 ps
    smaller = "A_N" if larger == "A" else "A"
    changes = {}
    for related, offset in ((larger, 2.4), (smaller, 2.2)):
        for slew in SLEWS:
            for load in LOADS:
                changes[("Y", related, "fall_transition", slew, load)] = (
                    figure("Y", "fall", "transition", slew, load) + offset)
    worst = []
    for order in (("A", "A_N"), ("A_N", "A")):
        result = run_compare(tmp_path, liberty(related_order=order, changes=changes), measured())
        lines = [line for line in result.stdout.splitlines() if line.startswith("worst centre ")]
        print(f"timing groups in the order {order}:", *lines, sep="\n")
        worst.append(lines)
    assert worst[0] == worst[1]
    fall = next(line for line in worst[0] if line.startswith("worst centre fall_transition:"))
    assert f"cml_buf Y {larger} at 25 ps and 27.5 fF" in fall
    assert "error +2.400 ps" in fall and fall.endswith("FAIL")


def test_centre_and_point_failures_both_summarised(tmp_path):
    # The index corner at 10 ps and 5 fF is 0.6 ps off, and the centre of the same leg 2.1 ps
    changes = {("Y", "rise", 10.0, 5.0): (figure("Y", "rise", "delay", 10.0, 5.0) - 0.6,
                                          figure("Y", "rise", "transition", 10.0, 5.0))}
    changes.update(centre_record("Y", "rise", delay=figure("Y", "rise", "delay", *CENTRE) - 2.1))
    result = run_compare(tmp_path, liberty(), measured(changes=changes))
    assert result.returncode == 1
    assert summary(result) == "points: tt FAIL (2 of 80 entries, 2 of 16 cell centres)"


@pytest.mark.parametrize("old, new", [
    ("point cml_buf Y fall 25 27.5 ", "point cml_buf Y fall 25 27.5 inf "),
    ("point cml_buf Y_N rise 25 27.5 ", "point cml_buf Y_N rise 25 27,5 "),
])
def test_garbled_centre_record_fails(old, new, tmp_path):
    text = measured()
    assert old in text
    result = run_compare(tmp_path, liberty(), text.replace(old, new, 1))
    assert_fails(result)


def test_missing_centre_record_fails(tmp_path):
    result = run_compare(tmp_path, liberty(), measured(drop=("Y", "fall", *CENTRE)))
    assert_fails(result, "no record", "cell centre 25 ps and 27.5 fF")
