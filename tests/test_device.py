# Device table from make device

import math
import os
import shutil
import subprocess

import pytest

from conftest import ROOT, kit_environment

TABLE = ROOT / "build" / "device" / "table.tcl"
HEADER = "# Written by char/device.tcl from ngspice runs of char/device/*.sp"
CORNER_KEYS = ["vcc", "temp", "models", "npn", "npn_curve_columns", "nmos", "nmos_curve_columns", "rppd", "rsil", "tail"]
GOLDEN = (math.sqrt(5) - 1) / 2


def tcl(script):
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


def table_value(*keys):
    return tcl(f"source {{{TABLE}}}\nputs [dict get $device_table {' '.join(keys)}]\n")


def table_keys(*keys):
    return tcl(f"source {{{TABLE}}}\nputs [dict keys [dict get $device_table {' '.join(keys)}]]\n").split()


@pytest.fixture(scope="module")
def table():
    print("running make device")
    result = subprocess.run(
        ["make", "--no-print-directory", "device"],
        cwd=ROOT,
        env=kit_environment(),
        capture_output=True,
        text=True,
        timeout=1200,
    )
    print(result.stdout[-4000:])
    print(result.stderr[-4000:])
    assert result.returncode == 0, "make device failed"
    assert TABLE.is_file()
    return TABLE


def test_table_shape(table):
    lines = table.read_text().splitlines()
    print(f"{table} has {len(lines)} lines")
    assert lines[0] == HEADER
    assert lines[1] == "set device_table {"
    assert lines[2:4] == ["    format 1", "    corners {tt ss}"]
    for corner in ["tt", "ss"]:
        keys = table_keys(corner)
        sizes = table_keys(corner, "npn")
        print(f"{corner}: {' '.join(keys)}, npn13G2 Nx {' '.join(sizes)}")
        assert keys == CORNER_KEYS
        assert sizes == [str(nx) for nx in range(1, 11)]


def run_ngspice(folder, name, deck):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, env=kit_environment(), capture_output=True, text=True, timeout=120
    )
    assert result.returncode == 0, result.stderr[-2000:]
    for line in result.stderr.splitlines():
        assert not line.lower().startswith("error"), line
    return result.stdout


def npn_point(folder, vbe):
    """Return Ic in mA and f|h21| in GHz of npn13G2 Nx=1 at tt, 27 degC, VBC = 0."""
    deck = f"""* npn13G2 Nx=1 h21 at VBE {vbe:.7f}
.lib cornerHBT.lib hbt_typ
.temp 27
.option seed=1 reltol=1e-5
vbase base 0 dc {vbe:.7f} ac 1
vcollector collector 0 dc {vbe:.7f} ac 0
xdevice collector base 0 0 npn13G2 Nx=1
.control
set num_threads=1
op
let collector_ma = -1000 * i(vcollector)
echo "collector_ma $&collector_ma"
ac lin 1 20e9 20e9
let gain_ghz = 20 * mag(i(vcollector) / i(vbase))
echo "gain_ghz $&gain_ghz"
.endc
.end
"""
    values = {}
    for line in run_ngspice(folder, "point", deck).splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("collector_ma", "gain_ghz"):
            values[words[0]] = float(words[1])
    assert set(values) == {"collector_ma", "gain_ghz"}, "unparsed ngspice output"
    assert all(math.isfinite(value) for value in values.values())
    return values["collector_ma"], values["gain_ghz"]


def test_peak_current_by_golden_section(table, tmp_path):
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), tmp_path)

    # search VBE for the largest fT with a fixed step count
    low, high = 0.85, 1.05
    left = high - GOLDEN * (high - low)
    right = low + GOLDEN * (high - low)
    left_ft = npn_point(tmp_path, left)[1]
    right_ft = npn_point(tmp_path, right)[1]
    for step in range(36):
        if left_ft > right_ft:
            high, right, right_ft = right, left, left_ft
            left = high - GOLDEN * (high - low)
            left_ft = npn_point(tmp_path, left)[1]
        else:
            low, left, left_ft = left, right, right_ft
            right = low + GOLDEN * (high - low)
            right_ft = npn_point(tmp_path, right)[1]
        if step % 6 == 0:
            print(f"step {step}: VBE {low:.6f} to {high:.6f} V")
    current, ft = npn_point(tmp_path, (low + high) / 2)

    # compare with the table
    table_current = float(table_value("tt", "npn", "1", "ic_peak_ma"))
    table_ft = float(table_value("tt", "npn", "1", "ft_peak_ghz"))
    print(f"golden section: {ft:.1f} GHz at {current:.4g} mA, table: {table_ft} GHz at {table_current} mA")
    assert low > 0.86 and high < 1.04, "the peak lies at the end of the search"
    assert abs(table_current / current - 1) < 0.10
    assert abs(table_ft / ft - 1) < 0.02


def copy_of_char(folder):
    shutil.copytree(ROOT / "char", folder / "char")
    (folder / "build" / "netlist").mkdir(parents=True)
    netlist = ROOT / "build" / "netlist" / "cml_bias.spice"
    assert netlist.is_file(), "make build/netlist/cml_bias.spice first"
    shutil.copy(netlist, folder / "build" / "netlist")
    return folder / "char" / "device.tcl"


def run_driver(driver, argument, pdk="ihp-sg13g2"):
    print(f"running {driver} {argument} with PDK={pdk}")
    result = subprocess.run(
        ["tclsh", str(driver), argument], env=kit_environment(pdk), capture_output=True, text=True, timeout=600
    )
    print(result.stdout[-2000:])
    print(result.stderr[-2000:])
    return result


def device_files(folder):
    output = folder / "build" / "device"
    return sorted(path.name for path in output.iterdir()) if output.exists() else []


def test_unknown_corner_fails(tmp_path):
    driver = copy_of_char(tmp_path)
    result = run_driver(driver, "nokit")
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr
    assert device_files(tmp_path) == []


def test_unknown_kit_fails(tmp_path):
    driver = copy_of_char(tmp_path)
    result = run_driver(driver, "tt", pdk="nokit")
    assert result.returncode != 0
    assert "PDK is nokit" in result.stderr
    assert device_files(tmp_path) == []


GARBLES = {
    "tail": ('echo "tail $&tail $&vbn"', 'echo "tail $&tail$&vbn"'),
    "npn": (
        '  echo "op $vbe $&ic"\n',
        '  if $vbe = 0.800\n    echo "op $vbe $&ic$&ic"\n  else\n    echo "op $vbe $&ic"\n  end\n',
    ),
}


@pytest.mark.parametrize("deck", sorted(GARBLES))
def test_garbled_line_fails(tmp_path, deck):
    driver = copy_of_char(tmp_path)
    template = tmp_path / "char" / "device" / f"{deck}.sp"
    original, garbled = GARBLES[deck]
    text = template.read_text()
    assert text.count(original) == 1, f"{template.name} no longer has the line to garble"
    template.write_text(text.replace(original, garbled))
    print(f"garbled one output line of {template.name}")

    # the corner must stop and leave no file
    result = run_driver(driver, "tt")
    assert result.returncode != 0
    assert "garbled" in result.stderr
    assert device_files(tmp_path) == []
