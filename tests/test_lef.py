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


# Pin order, symmetry, pin band and obstructions

CELLS = ["cml_bias", "cml_buf"]
PIN_BAND = (3.09, 17.64)


def cell_width(text):
    return float(re.search(r"^\s+SIZE\s+(\S+)\s+BY", text, re.M).group(1))


def pair_order_problems(text, pairs):
    """Return what breaks the pin order: a true pin right of its complement, or a pair off the centre line."""
    problems = []
    centre = cell_width(text) / 2
    for true_pin, false_pin in pairs:
        true_rects = pin_rects(text, true_pin, "Metal2")
        false_rects = pin_rects(text, false_pin, "Metal2")
        if not true_rects or not false_rects:
            problems.append(f"{true_pin} or {false_pin} has no Metal2 pin")
            continue
        if true_rects[0][2] > false_rects[0][0]:
            problems.append(f"{true_pin} is not left of {false_pin}")
        if mirrored(true_rects, centre) != false_rects:
            problems.append(f"{true_pin} and {false_pin} are not mirrored about x = {centre:.3f} um")
    return problems


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_true_pin_lies_left_of_its_complement(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    problems = pair_order_problems(text, PAIRS[cell])
    print(f"{cell}: {problems or 'every pair in order'}")
    assert problems == []


def test_swapped_pair_fails():
    text = (ROOT / "lef" / "cml_buf.lef").read_text()
    swapped = text.replace("PIN Y\n", "PIN SWAP\n").replace("END Y\n", "END SWAP\n")
    swapped = swapped.replace("PIN Y_N\n", "PIN Y\n").replace("END Y_N\n", "END Y\n")
    swapped = swapped.replace("PIN SWAP\n", "PIN Y_N\n").replace("END SWAP\n", "END Y_N\n")
    problems = pair_order_problems(swapped, PAIRS["cml_buf"])
    print(problems)
    assert problems == ["Y is not left of Y_N"]


@pytest.mark.parametrize("cell", CELLS)
def test_cells_declare_symmetry_x_only(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    found = re.findall(r"^\s+SYMMETRY\s+([^;]*);", text, re.M)
    print(f"{cell}: SYMMETRY {found}")
    assert [entry.split() for entry in found] == [["X"]]


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_signal_pins_stay_in_the_pin_band(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    for pair in PAIRS[cell]:
        for pin in pair:
            for _, y1, _, y2 in pin_rects(text, pin, "Metal2"):
                print(f"{cell}: {pin} from {y1} to {y2} um")
                assert PIN_BAND[0] - 1e-6 <= y1 and y2 <= PIN_BAND[1] + 1e-6


def wide_obstructions_without_width(text):
    obs = re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M)
    missing = []
    layer, rule = None, None
    for line in (obs.group(1) if obs else "").splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
            rule = float(words[3]) if len(words) > 3 and words[2] == "DESIGNRULEWIDTH" else None
        elif words[:1] == ["RECT"] and layer == "Metal2":
            x1, y1, x2, y2 = (float(word) for word in words[1:5])
            across = min(x2 - x1, y2 - y1)
            if across > 0.39 + 1e-6 and (rule is None or rule < across - 1e-6):
                missing.append((x1, y1, x2, y2))
    return missing


@pytest.mark.parametrize("cell", CELLS)
def test_wide_metal2_obstructions_carry_their_width(cell):
    text = (ROOT / "lef" / f"{cell}.lef").read_text()
    missing = wide_obstructions_without_width(text)
    print(f"{cell}: {len(missing)} wide Metal2 obstructions without DESIGNRULEWIDTH")
    assert missing == []


def test_wide_obstruction_without_width_is_found():
    text = "  OBS\n      LAYER Metal2 ;\n        RECT 0.000 0.000 0.400 2.000 ;\n        RECT 0.000 3.000 0.390 5.000 ;\n  END\n"
    assert wide_obstructions_without_width(text) == [(0.0, 0.0, 0.4, 2.0)]
