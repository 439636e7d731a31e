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


ENERGY_DECK = """* cml_buf switching energy, written by the test
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.temp 27
.include {root}/build/extracted/cml_buf.spice
.include {root}/build/extracted/cml_bias.spice
Vdut vdut 0 2.5
Vref vref 0 2.5
xref vbn vref 0 cml_bias
Vp p 0 pwl(0 2.2 100p 2.2 {end}p 2.5)
Vn n 0 pwl(0 2.5 100p 2.5 {end}p 2.2)
xdut p n y yn vbn vdut 0 cml_buf
Cy y 0 20f
Cyn yn 0 20f
.control
set num_threads=1
tran 0.2p 1.5n
set wr_singlescale
option numdgt=8
wrdata energy.txt i(vdut)
.endc
.end
"""


def test_switching_energy_matches_a_second_simulation(char_tt, tmp_path):
    # the rising edge at 20 ps and 20 fF, integrated here from the supply current itself
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    (tmp_path / "energy.sp").write_text(ENERGY_DECK.format(models=models, root=ROOT, end=100 + 20 / 0.6))
    result = subprocess.run(["ngspice", "-b", "energy.sp"], cwd=tmp_path, env=kit_environment(),
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    rows = [[float(word) for word in line.split()] for line in (tmp_path / "energy.txt").read_text().splitlines()
            if line.strip() and not line.lstrip().startswith("time")]
    settled = -rows[-1][1]
    charge = 0.0
    for (t0, i0), (t1, i1) in zip(rows, rows[1:]):
        if t0 >= 100e-12:
            charge += 0.5 * ((-i0 - settled) + (-i1 - settled)) * (t1 - t0)
    energy_fj = VDD * charge * 1e15
    characterised = float(re.search(r"energy_fj \{rise (\S+) fall", char_tt).group(1))
    print(f"second simulation {energy_fj:.3f} fJ, characterised {characterised} fJ")
    assert energy_fj == pytest.approx(characterised, abs=0.3)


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
    assert text.count("\\$&t_in \\$&t_y") == 1
    path.write_text(text.replace("\\$&t_in \\$&t_y", "garbled \\$&t_y"))
    result = run_char(tmp_path, "cml_buf", "tt")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert not (tmp_path / "build" / "char").exists()
