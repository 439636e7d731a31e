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
    return sorted(rect[1:] for rect in lef_rects(match.group(1)) if rect[0] == layer)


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

CELLS = sorted(path.stem for path in (ROOT / "lef").glob("cml_*.lef"))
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


# VBN rail from edge to edge

VBN_RAIL = (2.40, 2.88)


def lef_rects(block):
    """Return (layer, x1, y1, x2, y2) for every RECT of a PIN or OBS body, refusing a line that does not parse."""
    rects = []
    layer = None
    for line in block.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            if layer is None or len(words) != 5:
                raise ValueError(f"unreadable line: {line.strip()}")
            rects.append((layer, *(round(float(word), 3) for word in words[1:])))
    return rects


def rail_problems(text):
    """Return what keeps the VBN pin from running on Metal2 from x = 0 to the cell's width at the template's height."""
    match = re.search(r"^\s+SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if match is None:
        raise ValueError("no SIZE")
    width = round(float(match.group(1)), 3)
    pin = re.search(r"^  PIN VBN\n(.*?)^  END VBN\n", text, re.S | re.M)
    if pin is None:
        raise ValueError("no PIN VBN")
    rails = [rect for rect in lef_rects(pin.group(1)) if rect[0] == "Metal2"]
    for _, x1, y1, x2, y2 in rails:
        if x1 <= 0 and x2 >= width and y1 <= VBN_RAIL[0] and y2 >= VBN_RAIL[1]:
            return []
    return [f"no Metal2 VBN rect spans x = 0 to {width} um and y = {VBN_RAIL[0]} to {VBN_RAIL[1]} um (found {rails})"]


@pytest.mark.parametrize("cell", CELLS)
def test_bias_rail_runs_edge_to_edge(cell):
    problems = rail_problems((ROOT / "lef" / f"{cell}.lef").read_text())
    print(f"{cell}: {problems or 'VBN rail from edge to edge'}")
    assert problems == []


@pytest.mark.parametrize("short", [0.01, 0.30])
@pytest.mark.parametrize("side", ["left", "right"])
def test_short_bias_rail_fails(short, side):
    text = (ROOT / "lef" / "cml_buf.lef").read_text()
    rail = "RECT 0.000 2.400 19.200 2.880 ;"
    assert rail in text
    cut = f"RECT {short:.3f} 2.400 19.200 2.880 ;" if side == "left" else f"RECT 0.000 2.400 {19.2 - short:.3f} 2.880 ;"
    problems = rail_problems(text.replace(rail, cut))
    print(f"rail {short} um short on the {side}: {problems}")
    assert len(problems) == 1


def test_bias_rail_off_its_height_fails():
    text = (ROOT / "lef" / "cml_buf.lef").read_text()
    problems = rail_problems(text.replace("RECT 0.000 2.400 19.200 2.880 ;", "RECT 0.000 2.410 19.200 2.880 ;"))
    print(problems)
    assert len(problems) == 1


@pytest.mark.parametrize("damage", ["no size", "no pin", "short rect"])
def test_garbled_lef_fails_the_rail_check(damage):
    text = (ROOT / "lef" / "cml_buf.lef").read_text()
    if damage == "no size":
        text = text.replace("SIZE 19.200 BY 18.900 ;", "")
    elif damage == "no pin":
        text = text.replace("PIN VBN\n", "PIN VBX\n").replace("END VBN\n", "END VBX\n")
    else:
        text = text.replace("RECT 0.000 2.400 19.200 2.880 ;", "RECT 0.000 2.400 19.200 ;")
    with pytest.raises(ValueError):
        rail_problems(text)


# Equal pin access for the two pins of a pair

ACCESS_PAIRS = {"cml_buf": [("A", "A_N", "input"), ("Y", "Y_N", "output")]}
ACCESS_LAYERS = ("Metal2", "Metal3")


def merged(intervals):
    result = []
    for low, high in sorted(intervals):
        if result and low <= result[-1][1] + 1e-6:
            result[-1] = (result[-1][0], max(result[-1][1], high))
        else:
            result.append((low, high))
    return [(round(low, 3), round(high, 3)) for low, high in result]


def access_problems(text, pairs):
    """Return what breaks equal access for each pin pair.

    A pin column is the x-range of a pin's Metal2 rect over the pin band. An input's column must be
    free of Metal2 and Metal3 below the pin and an output's above it, to the band's edge. Every shape
    that overlaps one column of a pair, other than the pin and the Metal2 that touches it, must
    overlap the other column over the same heights.
    """
    shapes = []
    pins = {}
    for name, body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1\n", text, re.S | re.M):
        rects = [rect for rect in lef_rects(body) if rect[0] in ACCESS_LAYERS]
        pins[name] = rects
        shapes += [(name, rect) for rect in rects]
    obs = re.search(r"^  OBS\n(.*?)^  END\n", text, re.S | re.M)
    if obs is not None:
        shapes += [("OBS", rect) for rect in lef_rects(obs.group(1)) if rect[0] in ACCESS_LAYERS]
    low, high = PIN_BAND
    problems = []
    for pair in pairs:
        columns = []
        for pin in pair[:2]:
            own = [rect for rect in pins.get(pin, []) if rect[0] == "Metal2"]
            if len(own) != 1:
                raise ValueError(f"{pin} has {len(own)} Metal2 rects, and the rule needs one")
            _, x1, y1, x2, y2 = own[0]

            # Take the Metal2 that touches the pin as its own wiring
            others = []
            for owner, rect in shapes:
                layer, sx1, sy1, sx2, sy2 = rect
                if rect == own[0]:
                    continue
                if layer == "Metal2" and owner in (pin, "OBS") and sx1 <= x2 and sx2 >= x1 and sy1 <= y2 and sy2 >= y1:
                    continue
                if sx1 < x2 - 1e-6 and sx2 > x1 + 1e-6 and sy1 < high and sy2 > low:
                    others.append((layer, max(sy1, low), min(sy2, high)))

            # Keep the column free to the band's edge on the side the links leave by
            free_low, free_high = (low, y1) if pair[2] == "input" else (y2, high)
            for layer, sy1, sy2 in others:
                if sy1 < free_high - 1e-6 and sy2 > free_low + 1e-6:
                    problems.append(f"{pin}: {layer} from {sy1} to {sy2} um blocks its column between {free_low} and {free_high} um")
            crossings = {layer: merged([(sy1, sy2) for each, sy1, sy2 in others if each == layer]) for layer in ACCESS_LAYERS}
            columns.append(crossings)
        if columns[0] != columns[1]:
            problems.append(f"{pair[0]} and {pair[1]} columns are crossed at different heights: {columns[0]} against {columns[1]}")
    return problems


@pytest.mark.parametrize("cell", sorted(ACCESS_PAIRS))
def test_pin_pairs_offer_equal_access(cell):
    problems = access_problems((ROOT / "lef" / f"{cell}.lef").read_text(), ACCESS_PAIRS[cell])
    print(f"{cell}: {problems or 'each pair has equal access'}")
    assert problems == []


def access_case(extra):
    """Return a small LEF with one input pair and one output pair, and extra OBS lines."""
    lines = ["  PIN A", "    PORT", "      LAYER Metal2 ;", "        RECT 2.000 8.000 2.240 10.000 ;", "    END", "  END A",
             "  PIN A_N", "    PORT", "      LAYER Metal2 ;", "        RECT 6.000 8.000 6.240 10.000 ;", "    END", "  END A_N",
             "  PIN Y", "    PORT", "      LAYER Metal2 ;", "        RECT 2.000 12.000 2.240 15.000 ;", "    END", "  END Y",
             "  PIN Y_N", "    PORT", "      LAYER Metal2 ;", "        RECT 6.000 12.000 6.240 15.000 ;", "    END", "  END Y_N",
             "  OBS", "      LAYER Metal2 ;", "        RECT 1.000 10.500 7.000 11.500 ;", *extra, "  END"]
    return "\n".join(lines) + "\n"


PAIR_CASE = [("A", "A_N", "input"), ("Y", "Y_N", "output")]


def test_bar_across_both_columns_passes():
    problems = access_problems(access_case([]), PAIR_CASE)
    print(problems)
    assert problems == []


@pytest.mark.parametrize("edge, fails", [(1.995, False), (2.005, True)])
def test_obstruction_near_one_input_column(edge, fails):
    extra = ["      LAYER Metal3 ;", f"        RECT 0.500 5.000 {edge:.3f} 5.400 ;"]
    problems = access_problems(access_case(extra), PAIR_CASE)
    print(f"Metal3 ending at x = {edge} um: {problems}")
    assert bool(problems) == fails


@pytest.mark.parametrize("pin", ["Y", "Y_N"])
def test_wire_across_one_output_column_fails(pin):
    x = 2.12 if pin == "Y" else 6.12
    extra = ["      LAYER Metal3 ;", f"        RECT {x - 0.5:.3f} 13.000 {x + 0.5:.3f} 13.300 ;"]
    problems = access_problems(access_case(extra), PAIR_CASE)
    print(problems)
    assert any("different heights" in problem for problem in problems)


@pytest.mark.parametrize("shift", [0.0, 0.01])
def test_crossings_at_two_heights(shift):
    extra = ["      LAYER Metal3 ;", "        RECT 1.500 13.000 2.500 13.300 ;",
             f"        RECT 5.500 {13.000 + shift:.3f} 6.500 {13.300 + shift:.3f} ;"]
    problems = access_problems(access_case(extra), PAIR_CASE)
    print(f"heights {shift} um apart: {problems}")
    assert bool(problems) == (shift > 0)


def test_output_column_blocked_above_the_pin_fails():
    extra = ["      LAYER Metal2 ;", "        RECT 5.900 16.000 6.340 16.400 ;", "        RECT 1.900 16.000 2.340 16.400 ;"]
    problems = access_problems(access_case(extra), PAIR_CASE)
    print(problems)
    assert len([problem for problem in problems if "blocks its column" in problem]) == 2


@pytest.mark.parametrize("damage", ["short rect", "missing pin"])
def test_garbled_lef_fails_the_access_check(damage):
    text = access_case([])
    if damage == "short rect":
        text = text.replace("RECT 6.000 8.000 6.240 10.000 ;", "RECT 6.000 8.000 6.240 ;")
    else:
        text = text.replace("PIN A_N", "PIN B_N").replace("END A_N", "END B_N")
    with pytest.raises(ValueError):
        access_problems(text, PAIR_CASE)
