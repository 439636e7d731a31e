# Netlists of the committed schematics

import re
import subprocess

import pytest

from conftest import ROOT, kit_environment

EXPECTED = {
    "cml_buf": {"npn13G2": 2, "rppd": 3, "sg13_lv_nmos": 1},
    "cml_bias": {"npn13G2": 19, "rppd": 9, "sg13_lv_nmos": 3},
}
PORTS = {
    "cml_buf": ["A", "A_N", "Y", "Y_N", "VBN", "VCC", "VEE"],
    "cml_bias": ["VBN", "VCC", "VEE"],
}
SUPPLIES = {"VBN", "VCC", "VEE"}


def netlist(cell):
    target = f"build/netlist/{cell}.spice"
    print(f"making {target}")
    subprocess.run(["make", "--no-print-directory", target], cwd=ROOT, env=kit_environment(), check=True, timeout=300)
    return (ROOT / target).read_text()


def parse(text):
    ports = None
    devices = []
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            ports = words[2:]
        elif words[0].startswith("X"):
            model = next(word for word in words[1:] if "=" not in word and not re.fullmatch(r"[A-Z_0-9]+", word))
            devices.append((words[0], model, words))
        elif words[0] not in (".ends", ".end"):
            raise ValueError(f"unparsed netlist line: {line}")
    if ports is None:
        raise ValueError("netlist has no .subckt line")
    return ports, devices


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_device_kinds_and_counts(cell):
    ports, devices = parse(netlist(cell))
    counts = {}
    for _, model, _ in devices:
        counts[model] = counts.get(model, 0) + 1
    print(f"{cell}: {counts}")
    assert counts == EXPECTED[cell]
    assert ports == PORTS[cell]


@pytest.mark.parametrize("cell", sorted(EXPECTED))
def test_signal_pins_come_in_pairs(cell):
    ports, _ = parse(netlist(cell))
    signals = [port for port in ports if port not in SUPPLIES]
    true_pins = [port for port in signals if not port.endswith("_N")]
    print(f"{cell}: signal pins {signals}")
    assert sorted(signals) == sorted(true_pins + [f"{port}_N" for port in true_pins])


def test_npn13G2_is_single_emitter():
    _, devices = parse(netlist("cml_buf"))
    for name, model, words in devices:
        if model == "npn13G2":
            assert "Nx=1" in words, name


def test_parse_refuses_garbled_line():
    with pytest.raises(ValueError):
        parse(".subckt cml_buf A A_N\nQ1 a b c\n.ends\n")


def test_parse_refuses_missing_subckt():
    with pytest.raises(ValueError):
        parse("XQ1 Y_N A E VEE npn13G2 Nx=1\n")
