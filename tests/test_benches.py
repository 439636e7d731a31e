# Terminal vectors of the stress benches against the schematics

import re

import pytest

from conftest import ROOT
from test_netlist import netlist, parse

# cml_bias writes its decks from benches/cml_bias.tcl, whose own test checks its vectors
BENCHES = [("cml_buf", "benches/cml_buf.sp"), ("cml_buf", "benches/cml_buf_powerup.sp")]

# vectors of each device kind, as terminal pairs
TERMINALS = {
    "npn13G2": {"vce": ("C", "E")},
    "sg13_lv_nmos": {"vgs": ("G", "S"), "vds": ("D", "S"), "vgd": ("G", "D")},
}
ORDER = {"npn13G2": ["C", "B", "E", "S"], "sg13_lv_nmos": ["D", "G", "S", "B"]}
GROUND = {"0", "VEE"}


def instance_nets(deck, cell):
    for line in deck.splitlines():
        words = line.split()
        if words and words[0].lower() == "xdut" and words[-1] == cell:
            return words[1:-1]
    raise ValueError(f"no xdut instance of {cell} in the bench")


def node(probe, ports, nets):
    """Return the cell net that a probe such as v(y_n) or v(xdut.e) reads."""
    name = probe.lower()
    if name.startswith("xdut."):
        return name[len("xdut."):].upper()
    for port, net in zip(ports, nets):
        if net.lower() == name:
            return port
    raise ValueError(f"probe v({probe}) reads no net of the cell")


def vectors(deck, ports, nets):
    found = {}
    for name, expression in re.findall(r"^let\s+((?:vce|vgs|vds|vgd)_\w+)\s*=\s*(.+)$", deck, re.M):
        terms = re.fullmatch(r"(?:v\(([\w.]+)\)|0)(?:\s*-\s*v\(([\w.]+)\))?", expression.strip())
        if terms is None or terms.group(1) is terms.group(2) is None:
            raise ValueError(f"unparsed vector {name} = {expression}")
        plus = node(terms.group(1), ports, nets) if terms.group(1) else "VEE"
        minus = node(terms.group(2), ports, nets) if terms.group(2) else "VEE"
        found[name] = (plus, minus)
    return found


def expected(devices):
    wanted = {}
    for name, model, words in devices:
        if model not in TERMINALS:
            continue
        pins = dict(zip(ORDER[model], words[1:5]))
        for prefix, (plus, minus) in TERMINALS[model].items():
            wanted[f"{prefix}_{name[1:].lower()}"] = (pins[plus], pins[minus])
    return wanted


def same_net(left, right):
    return left == right or (left in GROUND and right in GROUND)


@pytest.mark.parametrize("cell, path", BENCHES)
def test_every_device_has_its_terminal_vectors(cell, path):
    deck = (ROOT / path).read_text()
    ports, devices = parse(netlist(cell))
    found = vectors(deck, ports, instance_nets(deck, cell))
    written = re.search(r"^wrdata\s+(?:stress|powerup)\.dat\s+(.+)$", deck, re.M).group(1).split()
    for name, (plus, minus) in expected(devices).items():
        print(f"{path}: {name} should read {plus} - {minus}, bench reads {found.get(name)}")
        assert name in found
        assert same_net(found[name][0], plus) and same_net(found[name][1], minus)
        assert name in written


def test_swapped_terminals_are_refused():
    deck = "xdut A A_N Y Y_N VBN VCC 0 cml_buf\nlet vce_q1 = v(xdut.e) - v(y_n)\n"
    devices = [("XQ1", "npn13G2", ["XQ1", "Y_N", "A", "E", "VEE", "npn13G2", "Nx=1"])]
    ports = ["A", "A_N", "Y", "Y_N", "VBN", "VCC", "VEE"]
    found = vectors(deck, ports, instance_nets(deck, "cml_buf"))
    plus, minus = expected(devices)["vce_q1"]
    assert not (same_net(found["vce_q1"][0], plus) and same_net(found["vce_q1"][1], minus))


@pytest.mark.parametrize("expression", ["abs(v(y_n))", "0", "v(y_n) + v(y)"])
def test_unparsed_vector_fails(expression):
    with pytest.raises(ValueError):
        vectors(f"let vce_q1 = {expression}\n", ["Y_N"], ["Y_N"])


def test_vector_from_ground_reads_vee_first():
    assert vectors("let vds_m1 = 0 - v(xdut.d)\n", ["Y_N"], ["Y_N"]) == {"vds_m1": ("VEE", "D")}
