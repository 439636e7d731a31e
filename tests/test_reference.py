# Bandgap reference of cml_bias against the hand calculation

import math
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, kit_environment
from test_netlist import netlist

VCC = 2.5
CELSIUS = 27.0
BOLTZMANN_EV = 8.617333e-5
DECK = """* cml_buf tail current and V_REF from the bandgap reference, tt, 27 degC
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include {root}/build/netlist/cml_bias.spice
.include {root}/build/netlist/cml_buf.spice
.temp {celsius}
Vbias VCC 0 {vcc}
Vbuf VCCB 0 {vcc}
Va A 0 {vcc}
Vb A_N 0 {low}
xbias VBN VCC 0 cml_bias
xdut A A_N Y Y_N VBN VCCB 0 cml_buf
.control
op
let tail_ma = -1000 * i(vbuf)
let master_ma = 1000 * @n.xbias.xmm.nsg13_lv_nmos[ids]
let vbe = v(xbias.b) - v(xbias.d)
echo "tail_ma = $&tail_ma"
echo "master_ma = $&master_ma"
echo "vbe_v = $&vbe"
.endc
.end
"""
FIGURES = ("tail_ma", "master_ma", "vbe_v")


def design_values(folder):
    """Return k, R_ref, R_1, N and V_REF as the generator sized them, resistors drawn at tt and 27 degC."""
    targets = ["build/size/cml_bias.tcl", "build/size/cml_buf.tcl"]
    print(f"making {' '.join(targets)}")
    subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, env=kit_environment(), check=True, timeout=300)
    script = folder / "design.tcl"
    script.write_text(
        f"source {ROOT}/gen/template.tcl\n"
        f"source {ROOT}/gen/device.tcl\n"
        f"source {ROOT}/gen/sizing.tcl\n"
        f"device::load {ROOT}/build/device/table.tcl\n"
        f"source {ROOT}/build/size/cml_bias.tcl\n"
        "set master [dict get $size master]\n"
        "set ref [sizing::rppd_ohm [dict get $size ref w] [dict get $size ref l]]\n"
        "set delta [sizing::rppd_ohm [dict get $size delta w] [dict get $size delta l]]\n"
        "set ratio [dict get $size ratio]\n"
        "set vref [dict get $size vref_v]\n"
        f"source {ROOT}/build/size/cml_buf.tcl\n"
        "set tail [dict get $size tail]\n"
        "if {[dict get $tail l] != [dict get $master l]} { error {tail and master lengths differ} }\n"
        "puts \"[expr {[dict get $tail w] / [dict get $master w]}] $ref $delta $ratio $vref\"\n"
    )
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    return float(words[0]), float(words[1]), float(words[2]), int(words[3]), float(words[4])


def simulate(folder):
    for cell in ("cml_bias", "cml_buf"):
        netlist(cell)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    (folder / "tail.sp").write_text(DECK.format(root=ROOT, vcc=VCC, low=VCC - 0.3, celsius=CELSIUS))
    result = subprocess.run(
        ["ngspice", "-b", "tail.sp"], cwd=folder, env=kit_environment(), capture_output=True, text=True, timeout=300
    )
    values = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or not set(FIGURES) <= set(values):
        raise RuntimeError(f"ngspice gave no operating point:\n{result.stdout}\n{result.stderr}")
    return {name: float(values[name]) for name in FIGURES}


@pytest.fixture(scope="module")
def reference(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    design = design_values(folder)
    figures = simulate(folder)
    ratio, ref, delta, emitters, vref = design
    print(f"k = {ratio:g}, R_ref = {ref:.1f} ohm, R_1 = {delta:.1f} ohm, N = {emitters}, V_REF = {vref} V")
    print(f"simulated at tt, 27 degC: {figures}")
    return design, figures


def test_tail_current_matches_k_vref_over_rref(reference):
    (ratio, ref, _, _, vref), figures = reference
    hand_ma = ratio * vref / ref * 1000.0
    print(f"hand k V_REF / R_ref = {hand_ma:.4f} mA, simulated {figures['tail_ma']:.4f} mA")
    assert figures["tail_ma"] == pytest.approx(hand_ma, rel=0.05)


def test_vref_matches_vbe_and_the_emitter_ratio(reference):
    (_, ref, delta, emitters, _), figures = reference
    thermal = BOLTZMANN_EV * (CELSIUS + 273.15)
    hand_v = figures["vbe_v"] + 2.0 * ref / delta * thermal * math.log(emitters)
    printed_v = figures["master_ma"] * ref / 1000.0
    print(f"V_REF: master current times R_ref {printed_v:.4f} V, hand VBE + 2 (R_ref / R_1) VT ln N {hand_v:.4f} V")
    assert printed_v == pytest.approx(hand_v, rel=0.05)
