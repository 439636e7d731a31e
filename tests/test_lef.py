# Pins of the committed LEF views

import re

import pytest

from conftest import ROOT

PAIRS = {"cml_buf": [("A", "A_N"), ("Y", "Y_N")]}
PITCH = 0.48
PIN_WIDTH = 0.24


def pin_rects(text, pin, layer):
    match = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", text, re.S | re.M)
    if match is None:
        raise ValueError(f"no PIN {pin}")
    rects = []
    current = None
    for line in match.group(1).splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            current = words[1]
        elif words[:1] == ["RECT"] and current == layer:
            rects.append(tuple(round(float(word), 3) for word in words[1:5]))
    return sorted(rects)


def mirrored(rects, centre):
    return sorted((round(2 * centre - x2, 3), y1, round(2 * centre - x1, 3), y2) for x1, y1, x2, y2 in rects)


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_pair_pins_are_mirrored(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    for true_pin, false_pin in PAIRS[cell]:
        true_rects = pin_rects(text, true_pin, "Metal2")
        false_rects = pin_rects(text, false_pin, "Metal2")
        assert true_rects and false_rects
        centre = (true_rects[0][0] + false_rects[-1][2]) / 2
        print(f"{cell}: {true_pin} and {false_pin} mirrored about x = {centre:.3f} um")
        assert mirrored(true_rects, centre) == false_rects


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_signal_pins_sit_on_the_site_grid(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    for pair in PAIRS[cell]:
        for pin in pair:
            for x1, _, x2, _ in pin_rects(text, pin, "Metal2"):
                centre = (x1 + x2) / 2
                print(f"{cell}: {pin} at x = {centre:.3f} um")
                assert x2 - x1 == pytest.approx(PIN_WIDTH)
                assert centre / PITCH == pytest.approx(round(centre / PITCH))


def test_missing_pin_fails():
    with pytest.raises(ValueError):
        pin_rects("MACRO cml_buf\n  PIN A\n  END A\n", "A_N", "Metal2")
