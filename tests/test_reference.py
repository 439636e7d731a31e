# Tail current of the simple reference against the hand calculation

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, kit_environment
from test_netlist import netlist

VCC = 2.5
DECK = """* cml_buf tail current from the simple reference, tt, 27 degC
.lib cornerMOSlv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include {root}/build/netlist/cml_bias.spice
.include {root}/build/netlist/cml_buf.spice
.temp 27
Vbias VCC 0 {vcc}
Vbuf VCCB 0 {vcc}
Va A 0 {vcc}
Vb A_N 0 {low}
xbias VBN VCC 0 cml_bias
xdut A A_N Y Y_N VBN VCCB 0 cml_buf
.control
op
let tail_ma = -1000 * i(vbuf)
let vbn = v(vbn)
echo "tail_ma = $&tail_ma"
echo "vbn = $&vbn"
.endc
.end
"""


def design_values(folder):
    """Return k, R_ref and the master VGS of the device table, as the generator sized them."""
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
        "set ref [dict get $size ref]\n"
        "set master [dict get $size master]\n"
        "set vgs [dict get $size master_vgs]\n"
        "set ohm [expr {[dict get $size segments] * [sizing::rppd_ohm [dict get $ref w] [dict get $ref l]]}]\n"
        f"source {ROOT}/build/size/cml_buf.tcl\n"
        "set tail [dict get $size tail]\n"
        "if {[dict get $tail l] != [dict get $master l]} { error {tail and master lengths differ} }\n"
        "puts \"[expr {[dict get $tail w] / [dict get $master w]}] $ohm $vgs\"\n"
    )
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    ratio, ohm, vgs = (float(word) for word in result.stdout.split())
    return ratio, ohm, vgs


def simulate(folder):
    for cell in ("cml_bias", "cml_buf"):
        netlist(cell)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), folder)
    (folder / "tail.sp").write_text(DECK.format(root=ROOT, vcc=VCC, low=VCC - 0.3))
    result = subprocess.run(
        ["ngspice", "-b", "tail.sp"], cwd=folder, env=kit_environment(), capture_output=True, text=True, timeout=300
    )
    values = dict(re.findall(r"^(tail_ma|vbn) = (\S+)$", result.stdout, re.M))
    if result.returncode != 0 or set(values) != {"tail_ma", "vbn"}:
        raise RuntimeError(f"ngspice gave no tail current:\n{result.stdout}\n{result.stderr}")
    return float(values["tail_ma"]), float(values["vbn"])


def test_tail_current_matches_the_hand_calculation(tmp_path):
    ratio, ohm, vgs = design_values(tmp_path)
    hand_ma = ratio * (VCC - vgs) / ohm * 1000.0
    tail_ma, vbn = simulate(tmp_path)
    print(f"k = {ratio:g}, R_ref = {ohm:.1f} ohm, VGS = {vgs} V: hand {hand_ma:.4f} mA")
    print(f"simulated at tt, 27 degC: {tail_ma:.4f} mA, VBN {vbn:.4f} V")
    assert tail_ma == pytest.approx(hand_ma, rel=0.10)
