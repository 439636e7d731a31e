# Headroom report from the device table

import re
import subprocess

import pytest

from conftest import ROOT, kit_environment

SIZE = ROOT / "build" / "size" / "cml_buf.tcl"


def headroom(table, size=SIZE):
    print(f"running headroom.tcl on {table}")
    result = subprocess.run(
        ["tclsh", str(ROOT / "char" / "headroom.tcl"), str(table), str(size)],
        capture_output=True, text=True, timeout=120,
    )
    print(result.stdout.strip(), result.stderr.strip())
    return result


@pytest.fixture(scope="module")
def size_file(device_table):
    subprocess.run(["make", "--no-print-directory", str(SIZE.relative_to(ROOT))], cwd=ROOT,
                   env=kit_environment(), check=True, timeout=300)
    return SIZE


def raise_cold_vbe(text, corner, volts):
    """Raise every VBE at -40 degC of the corner's Nx = 1 by a voltage."""
    start = text.index(f"\n    {corner} {{")
    line = re.compile(r"vbe \{-40 \{([^}]*)\}").search(text, start)
    values = line.group(1).split()
    raised = [f"{float(v) + volts:.4f}" if i % 2 else v for i, v in enumerate(values)]
    return text[: line.start(1)] + " ".join(raised) + text[line.end(1):]


def figure(output, pattern):
    return float(re.search(pattern, output).group(1))


def test_rows_follow_the_hand_calculation(device_table, size_file):
    result = headroom(device_table)
    assert result.returncode == 0
    cold = figure(result.stdout, r"largest VBE at -40 degC ([\d.]+) V")
    hot = figure(result.stdout, r"smallest at 125 degC ([\d.]+) V")
    assert figure(result.stdout, r"emitter node, VCC - VBE\s+([\d.]+) V") == pytest.approx(2.375 - cold, abs=0.006)
    assert figure(result.stdout, r"two-level tail, VCC - 2 VBE\s+[\d.]+ V to ([\d.]+) V") == pytest.approx(
        2.625 - 2 * hot, abs=0.006)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_largest_cold_vbe_is_taken_from_either_corner(corner, device_table, size_file, tmp_path):
    table = tmp_path / "table.tcl"
    table.write_text(raise_cold_vbe(device_table.read_text(), corner, 0.1))
    result = headroom(table)
    assert result.returncode == 0
    raised = figure(result.stdout, rf"{corner}  -40 degC: tail [\d.]+ mA, VBE ([\d.]+) V")
    assert figure(result.stdout, r"largest VBE at -40 degC ([\d.]+) V") == pytest.approx(raised, abs=0.0006)


def test_missing_size_file_fails(device_table, tmp_path):
    result = headroom(device_table, tmp_path / "cml_buf.tcl")
    assert result.returncode != 0
    assert "size file" in result.stderr


def test_garbled_table_fails(device_table, size_file, tmp_path):
    table = tmp_path / "table.tcl"
    table.write_text(device_table.read_text().replace("vbe {-40 {0.01562 ", "vbe {-40 {0.01562x ", 1))
    result = headroom(table)
    assert result.returncode != 0
    assert "device table" in result.stderr
