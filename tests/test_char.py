# Characterisation of cml_buf

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, kit_environment

VDD = 2.5


@pytest.fixture(scope="module")
def char_tt():
    targets = ["build/char/tt/cml_buf.tcl", "build/size/cml_buf.tcl"]
    print(f"making {' '.join(targets)}")
    subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, env=kit_environment(), check=True,
                   timeout=1800)
    return (ROOT / "build" / "char" / "tt" / "cml_buf.tcl").read_text()


def run_char(root, cell, corner):
    print(f"running char.tcl {cell} {corner} under {root}")
    result = subprocess.run(["tclsh", str(root / "char" / "char.tcl"), cell, corner], env=kit_environment(),
                            capture_output=True, text=True, timeout=900)
    print(result.stdout[-2000:], result.stderr[-2000:])
    return result


def copy_project(folder, extracted=True):
    for part in ("char", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    if extracted:
        shutil.copytree(ROOT / "build" / "extracted", folder / "build" / "extracted")


def test_static_power_matches_the_tail_current(char_tt):
    # VCC times the mirrored tail current that the sizing wrote, within 5 %
    size = (ROOT / "build" / "size" / "cml_buf.tcl").read_text()
    tail_ma = float(re.search(r"^\s+tail_ma (\S+)", size, re.M).group(1))
    hand_uw = VDD * tail_ma * 1000.0
    states = dict(re.findall(r"(\S+) ([\d.]+)", re.search(r"static_uw \{([^}]*)\}", char_tt).group(1)))
    print(f"hand {hand_uw:.1f} uW from {tail_ma} mA; characterised {states}")
    assert set(states) == {"A&!A_N", "!A&A_N"}
    for value in states.values():
        assert float(value) == pytest.approx(hand_uw, rel=0.05)


EDGE_DECK = """* cml_buf edges with the true input falling, written by the test
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.option seed=1 method=gear reltol=1e-4
.include {root}/build/extracted/cml_buf.spice
.include {root}/build/extracted/cml_bias.spice
Vdut vdut 0 2.5
Vref vref 0 2.5
xref vbn vref 0 cml_bias
Vp p 0 pwl(0 2.5 100p 2.5 1n 2.2)
Vn n 0 pwl(0 2.2 100p 2.2 1n 2.5)
xdut p n y yn vbn vdut 0 cml_buf
Cy y 0 20f
Cyn yn 0 20f
.control
set num_threads=1
set wr_singlescale
option numdgt=8
{runs}
.endc
.end
"""

RUN = """alter @vp[pwl] = [ 0 2.5 100p 2.5 {end}p 2.2 1 2.2 ]
alter @vn[pwl] = [ 0 2.2 100p 2.2 {end}p 2.5 1 2.5 ]
alter cy = {load}f
alter cyn = {load}f
tran 0.1p {stop}p
wrdata {name}.txt v(p) v(y) i(vp) i(vn) i(vdut)
destroy all"""


def falling_edges(folder, points):
    """Run A falling at each (name, slew ps, load fF, stop ps) from its own operating point, and return the rows."""
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    runs = "\n".join(RUN.format(name=name, end=100 + slew / 0.6, load=load, stop=stop)
                      for name, slew, load, stop in points)
    (folder / "edges.sp").write_text(EDGE_DECK.format(models=models, root=ROOT, runs=runs))
    print(f"running ngspice on {folder / 'edges.sp'}")
    result = subprocess.run(["ngspice", "-b", "edges.sp"], cwd=folder, env=kit_environment(),
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stderr
    found = {}
    for name, *_ in points:
        lines = (folder / f"{name}.txt").read_text().splitlines()
        found[name] = [[float(word) for word in line.split()] for line in lines
                       if line.strip() and not line.lstrip().startswith("time")]
    return found


def crossing(rows, column, level, after):
    for first, second in zip(rows, rows[1:]):
        if first[0] >= after and (first[column] - level) * (second[column] - level) <= 0 \
                and first[column] != second[column]:
            share = (level - first[column]) / (second[column] - first[column])
            return first[0] + share * (second[0] - first[0])
    raise AssertionError(f"column {column} never crosses {level}")


def value_at(rows, column, time):
    for first, second in zip(rows, rows[1:]):
        if first[0] <= time <= second[0]:
            return first[column] + (time - first[0]) / (second[0] - first[0]) * (second[column] - first[column])
    raise AssertionError(f"no sample at {time}")


def above_settled(rows, column, start, middle):
    """Integrate a current less its settled value before and after the input's middle crossing."""
    initial = value_at(rows, column, start)
    final = rows[-1][column]
    charge = 0.0
    for first, second in zip(rows, rows[1:]):
        if first[0] >= start:
            base = initial if first[0] < middle else final
            charge += 0.5 * (first[column] + second[column] - 2 * base) * (second[0] - first[0])
    return charge


def char_entry(text, table, key, slew, load):
    slews = [float(word) for word in re.search(r"slews_ps \{([^}]*)\}", text).group(1).split()]
    loads = [float(word) for word in re.search(r"loads_ff \{([^}]*)\}", text).group(1).split()]
    block = re.search(rf"table_{table} \{{(.*?)\n    \}}", text, re.S).group(1)
    rows = re.findall(r"\{([^{}]*)\}", re.search(rf"{key} \{{(.*)\}}", block).group(1))
    return float(rows[slews.index(slew)].split()[loads.index(load)])


def test_falling_edge_entry_matches_a_second_simulation(char_tt, tmp_path):
    # Y falling at 30 ps and 20 fF, from the operating point with A high, in the characteriser's window
    slew, load = 30.0, 20.0
    stop = 100 + slew / 0.6 + 600 + 8 * load
    rows = falling_edges(tmp_path, [("fall", slew, load, stop)])["fall"]
    start = 100e-12
    t_in = crossing(rows, 1, 2.35, start)
    before = value_at(rows, 2, start)
    after = value_at(rows, 2, (stop - 1) * 1e-12)
    t_y = crossing(rows, 2, before + 0.5 * (after - before), start)
    delay = (t_y - t_in) * 1e12
    table = char_entry(char_tt, "Y", "fall_delay_ps", slew, load)
    print(f"second simulation {delay:.3f} ps, table {table:.3f} ps")
    assert delay == pytest.approx(table, abs=0.1)


def test_energy_and_capacitance_of_the_falling_edge_match_a_second_simulation(char_tt, tmp_path):
    # A falling at the nominal point, which is A's fall and A_N's rise
    nominal = re.search(r"nominal \{slew_ps (\S+) load_ff (\S+)\}", char_tt)
    slew, load = float(nominal.group(1)), float(nominal.group(2))
    stop = 100 + slew / 0.6 + 600 + 8 * load
    rows = falling_edges(tmp_path, [("nominal", slew, load, stop)])["nominal"]
    start = 100e-12
    t_in = crossing(rows, 1, 2.35, start)
    energy = -VDD * above_settled(rows, 5, start, t_in) * 1e15
    fall_a = abs(above_settled(rows, 3, start, t_in)) / 0.3 * 1e15
    rise_a_n = abs(above_settled(rows, 4, start, t_in)) / 0.3 * 1e15
    energies = re.search(r"energy_fj \{A \{rise (\S+) fall (\S+)\} A_N \{rise (\S+) fall (\S+)\}\}", char_tt)
    assert energies, "energy_fj has no rise and fall for A and A_N"
    rise, fall, rise_n, fall_n = (float(value) for value in energies.groups())
    fall_capacitance = float(re.search(r"fall_capacitance_ff \{A (\S+)", char_tt).group(1))
    rise_capacitance_n = float(re.search(r"rise_capacitance_ff \{A \S+ A_N (\S+)\}", char_tt).group(1))
    print(f"energy {energy:.3f} fJ against A fall {fall} fJ and A_N rise {rise_n} fJ")
    print(f"A fall capacitance {fall_a:.3f} fF against {fall_capacitance}, A_N rise {rise_a_n:.3f} fF against {rise_capacitance_n}")
    assert rise_n == fall and fall_n == rise
    assert energy == pytest.approx(fall, abs=0.02)
    assert fall_a == pytest.approx(fall_capacitance, rel=0.02)
    assert rise_a_n == pytest.approx(rise_capacitance_n, rel=0.02)


def test_unknown_cell_and_corner_fail(tmp_path):
    for cell, corner, message in [("cml_nocell", "tt", "unknown cell"), ("cml_buf", "nokit", "unknown corner")]:
        result = run_char(ROOT, cell, corner)
        assert result.returncode != 0
        assert message in result.stderr


def test_missing_extracted_netlist_fails(tmp_path):
    copy_project(tmp_path, extracted=False)
    result = run_char(tmp_path, "cml_buf", "tt")
    assert result.returncode != 0
    assert "no extracted netlist" in result.stderr
    assert not (tmp_path / "build" / "char").exists()


def test_garbled_ngspice_line_fails(char_tt, tmp_path):
    copy_project(tmp_path)
    # Deliberate test bug: the copy echoes a word in place of the first crossing time.
    path = tmp_path / "char" / "char.tcl"
    text = path.read_text()
    assert text.count("$edge \\$&t_in") == 1
    path.write_text(text.replace("$edge \\$&t_in", "$edge garbled"))
    result = run_char(tmp_path, "cml_buf", "tt")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not (tmp_path / "build" / "char").exists()
