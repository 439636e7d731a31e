# Fill cells

import os
import re

import pytest

from conftest import ROOT, run_generator

SITES = {"cml_fill_1": 1, "cml_fill_2": 2, "cml_fill_4": 4, "cml_fill_8": 8}
PITCH = 0.48
HEIGHT = 18.90
PIN_LAYERS = {"VBN": {"Metal2"}, "VCC": {"Metal1", "Metal3"}, "VEE": {"Metal1", "Metal3"}}
PIN_SYMBOLS = {"ipin.sym", "opin.sym", "iopin.sym"}


def pin_spans(text, pin):
    """Return {layer: (leftmost x, rightmost x)} of a pin's rectangles in a LEF view."""
    match = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.S | re.M)
    if match is None:
        raise ValueError(f"no PIN {pin}")
    spans = {}
    layer = None
    for line in match.group(1).splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            x1, x2 = float(words[1]), float(words[3])
            left, right = spans.get(layer, (x1, x2))
            spans[layer] = (min(left, x1), max(right, x2))
    return spans


@pytest.mark.parametrize("cell", sorted(SITES))
def test_lef_has_the_width_of_its_sites(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    width = SITES[cell] * PITCH
    size = re.search(r"^\s+SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    print(f"{cell}: SIZE {size.group(1)} BY {size.group(2)} against {width:.2f} by {HEIGHT:.2f} um")
    assert float(size.group(1)) == pytest.approx(width)
    assert float(size.group(2)) == pytest.approx(HEIGHT)
    symmetry = re.search(r"^\s+SYMMETRY\s+([^;]*);", text, re.M).group(1).split()
    print(f"{cell}: SYMMETRY {' '.join(symmetry)}")
    assert symmetry == ["X"]


@pytest.mark.parametrize("cell", sorted(SITES))
def test_lef_pins_run_edge_to_edge(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    width = SITES[cell] * PITCH
    for pin, layers in PIN_LAYERS.items():
        spans = pin_spans(text, pin)
        print(f"{cell}: {pin} on {', '.join(f'{layer} {left:.3f} to {right:.3f}' for layer, (left, right) in sorted(spans.items()))}")
        assert set(spans) == layers
        for left, right in spans.values():
            assert left == pytest.approx(0.0)
            assert right == pytest.approx(width)


@pytest.mark.parametrize("cell", sorted(SITES))
def test_schematic_has_no_devices_and_three_ports(cell):
    text = (ROOT / "cells" / cell / f"{cell}.sch").read_text()
    symbols = re.findall(r"^C \{([^}]*)\}.*?lab=(\S+)\}", text, re.M)
    print(f"{cell}: {len(symbols)} symbols, {' '.join(f'{label} ({symbol})' for symbol, label in symbols)}")
    assert {symbol for symbol, _ in symbols} <= PIN_SYMBOLS
    assert sorted(label for _, label in symbols) == ["VBN", "VCC", "VEE"]
    assert len(re.findall(r"^C \{", text, re.M)) == 3


@pytest.mark.parametrize("cell", sorted(SITES))
def test_symbol_has_the_three_ports(cell):
    text = (ROOT / "cells" / cell / f"{cell}.sym").read_text()
    ports = re.findall(r"\{name=(\S+) dir=(\w+)\}", text)
    print(f"{cell}: symbol ports {' '.join(f'{name} {direction}' for name, direction in ports)}")
    assert ports == [("VBN", "in"), ("VCC", "inout"), ("VEE", "inout")]


@pytest.mark.parametrize("cell", sorted(SITES))
def test_schematic_needs_no_size_file(tmp_path, cell):
    result = run_generator(["schematic", cell], tmp_path)
    assert result.returncode == 0, result.stderr
    for suffix in ("sch", "sym"):
        print(f"comparing {cell}.{suffix} with the committed copy")
        built = (tmp_path / "build" / "sch" / f"{cell}.{suffix}").read_text()
        assert built == (ROOT / "cells" / cell / f"{cell}.{suffix}").read_text()


def test_missing_pin_fails():
    with pytest.raises(ValueError):
        pin_spans("MACRO cml_fill_1\n  PIN VCC\n  END VCC\n", "VBN")


# VBN capacitance against the technology LEF

def lef_metal2_capacitance():
    """Return Metal2's CPERSQDIST in pF per square um and EDGECAPACITANCE in pF per um from the kit's technology LEF."""
    tech = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    text = open(tech).read()
    layer = re.search(r"^LAYER Metal2\n(.*?)^END Metal2", text, re.S | re.M).group(1)
    area = float(re.search(r"CPERSQDIST\s+(\S+)\s*;", layer).group(1))
    edge = float(re.search(r"EDGECAPACITANCE\s+(\S+)\s*;", layer).group(1))
    return area, edge


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", sorted(SITES))
def test_bias_capacitance_matches_a_hand_calculation(corner, cell):
    # A 0.48 um Metal2 rail: area capacitance over its width and the edge capacitance of both sides
    area, edge = lef_metal2_capacitance()
    width = SITES[cell] * PITCH
    expected = width * (0.48 * area + 2 * edge)
    text = (ROOT / "lib" / f"weft_cml_{corner}.lib").read_text()
    group = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", text, re.S).group(1)
    found = float(re.search(r"pin \(VBN\) \{[^}]*capacitance : (\S+) ;", group).group(1))
    print(f"{cell} {corner}: VBN {found * 1e3:.4f} fF in the Liberty, {expected * 1e3:.4f} fF from the technology LEF")
    assert found == pytest.approx(expected, rel=0.10)
