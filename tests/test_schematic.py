# Drawn schematics against the topology

import os
import pathlib
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, files_under, kit_environment, run_generator

KIT_XSCHEM = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "xschem"
XSCHEMRC = KIT_XSCHEM / "xschemrc"
DEVICE_SYMBOLS = pathlib.Path(shutil.which("xschem")).resolve().parent.parent / "share" / "xschem" / "xschem_library" / "devices"
PIN_ORDER = {"npn13G2": ["C", "B", "E", "S"], "sg13_lv_nmos": ["D", "G", "S", "B"], "rppd": ["P", "M", "B"]}
LABELS = {"lab_pin.sym", "lab_wire.sym"}
PORTS = {"ipin.sym", "opin.sym", "iopin.sym"}

# pins that a designer draws joined by wires, whatever the drawing hints say
BRANCHES = {
    "cml_buf": [
        ["RL1.M", "Q1.C"],
        ["RL2.M", "Q2.C"],
        ["Q1.E", "Q2.E", "RD.P"],
        ["RD.M", "MT.D"],
    ],
    "cml_bias": [
        ["QS1.E", "RC1.P"],
        ["QS2.E", "RC2.P"],
        ["RC1.M", "Q1_*.C"],
        ["RC2.M", "Q2.C"],
        ["QD.E", "RREF.P", "Q2.B", "Q1_*.B"],
        ["Q1_*.E", "R1.P"],
        ["R1.M", "RREF.M", "Q2.E", "MM.D"],
        ["RL1.M", "QL1.C", "QF.B", "RB.P", "QX.C"],
        ["QL1.E", "QL2.E", "MT.D"],
        ["QF.E", "RF.P", "RB.M", "RV.P"],
        ["QX.E", "RX.P"],
        ["RV.M", "MV.G", "QST.E"],
    ],
}

# two pairs stacked over a clock pair, the shape of a latch, for the writer alone
LATCH_PORTS = "D in D_N in CK in CK_N in Q out Q_N out VBN in VCC inout VEE inout"
LATCH_DEVICES = """
    {Q1 npn13G2 {C Q_N B D E E1 S VEE} {Nx 1}}
    {Q2 npn13G2 {C Q B D_N E E1 S VEE} {Nx 1}}
    {Q3 npn13G2 {C Q_N B Q E E2 S VEE} {Nx 1}}
    {Q4 npn13G2 {C Q B Q_N E E2 S VEE} {Nx 1}}
    {Q5 npn13G2 {C E1 B CK E E3 S VEE} {Nx 1}}
    {Q6 npn13G2 {C E2 B CK_N E E3 S VEE} {Nx 1}}
    {RL1 rppd {P VCC M Q_N B VEE} {w 2 l 2.42}}
    {RL2 rppd {P VCC M Q B VEE} {w 2 l 2.42}}
    {RD rppd {P E3 M T B VEE} {w 2 l 6.84}}
    {MT sg13_lv_nmos {D T G VBN S VEE B VEE} {w 16.32 l 1.0 ng 8}}
"""
LATCH_DRAWING = """
    place {
        RL1 {0 0} RL2 {5 0}
        Q1 {0 1} Q2 {2 1 flip} Q3 {3 1} Q4 {5 1 flip}
        Q5 {1 2} Q6 {4 2 flip}
        RD {2.5 3} MT {2.5 4}
    }
    wires {
        Q_N {{devices {RL1 Q1 Q3} trunk {row 0.375} label left}}
        Q {{devices {RL2 Q2 Q4} trunk {row 0.625} label right}}
        VEE {{devices MT label down}}
    }
"""


def run_tcl(script, folder):
    path = folder / "script.tcl"
    path.write_text(script)
    return subprocess.run(["tclsh", str(path)], cwd=folder, env=kit_environment(),
                          capture_output=True, text=True, timeout=60)


def write_made_up(folder, ports, devices, drawing):
    """Run the writer alone on a made-up topology and return the tclsh result."""
    script = f"source {{{ROOT / 'gen' / 'schematic.tcl'}}}\n"
    script += f"puts -nonewline [schematic::sch demo {{{ports}}} {{{devices}}} {{{drawing}}}]\n"
    print(f"writing a made-up schematic of {len(devices.strip().splitlines())} devices")
    return run_tcl(script, folder)


def topology(cell, folder, device_table):
    """Return the devices {name: (kind, pins)} in order and the wire groups of a cell from its generator files."""
    result = run_generator(["size", cell, "-table", str(device_table)], folder)
    assert result.returncode == 0, result.stderr
    script = f"source {{{ROOT / 'gen' / 'schematic.tcl'}}}\n"
    script += f"foreach path [glob {{{ROOT / 'gen' / 'cells'}/*.tcl}}] {{ source $path }}\n"
    script += f"source {{{folder / 'build' / 'size' / (cell + '.tcl')}}}\n"
    script += f"set devices [cells::{cell}::devices $size]\n"
    script += "foreach device $devices { lassign $device name kind pins; puts \"device $name $kind $pins\" }\n"
    script += f"dict for {{net groups}} [schematic::groups $devices [cells::{cell}::drawing $size]] {{\n"
    script += "    foreach group $groups { puts \"group $net [dict get $group pins]\" }\n}\n"
    result = run_tcl(script, folder)
    assert result.returncode == 0, result.stderr
    devices = {}
    groups = []
    for line in result.stdout.splitlines():
        words = line.split()
        if words[0] == "device":
            pins = dict(zip(words[3::2], words[4::2]))
            devices[words[1]] = (words[2], [pins[pin] for pin in PIN_ORDER[words[2]]])
        else:
            groups.append((words[1], words[2:]))
    return devices, groups


def xschem_netlist(schematic, folder):
    """Netlist a schematic as the Makefile rule does, in a folder of its own."""
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = kit_environment()
    environment["HOME"] = str(home)
    name = schematic.stem
    print(f"netlisting {schematic.name} with xschem")
    subprocess.run(
        ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC),
         "--tcl", "set top_is_subckt 1; set undo_type memory",
         "-o", str(folder), "-N", f"{name}.spice", str(schematic)],
        cwd=folder, env=environment, capture_output=True, text=True, timeout=120,
    )
    path = folder / f"{name}.spice"
    assert path.is_file(), f"xschem wrote no netlist of {schematic}"
    return path.read_text()


def netlist_devices(text):
    """Return {name: (kind, nets in pin order)} in netlist order from the device lines."""
    devices = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        kind = next(word for word in words if word in PIN_ORDER)
        count = len(PIN_ORDER[kind])
        assert words.index(kind) == 1 + count, line
        devices[words[0][1:]] = (kind, words[1:1 + count])
    return devices


def symbol_file(symbol):
    return KIT_XSCHEM / symbol if "/" in symbol else DEVICE_SYMBOLS / symbol


_symbols = {}


def read_symbol(symbol):
    """Return the pin centres and the box of the drawn shapes of a symbol, text left out."""
    if symbol not in _symbols:
        pins = {}
        xs, ys = [], []
        for line in symbol_file(symbol).read_text().splitlines():
            words = line.split()
            if not words or words[0] not in "LBPA" or len(words[0]) != 1:
                continue
            numbers = [float(word) for word in re.findall(r"-?\d+(?:\.\d+)?", line.split("{")[0])[1:]]
            if words[0] == "B" and words[1] == "5":
                name = re.search(r"name=(\S+)", line).group(1)
                pins[name] = ((numbers[0] + numbers[2]) / 2, (numbers[1] + numbers[3]) / 2)
            if words[0] == "P":
                points = numbers[1:]
            elif words[0] == "A":
                cx, cy, radius = numbers[:3]
                points = [cx - radius, cy - radius, cx + radius, cy + radius]
            else:
                points = numbers[:4]
            xs += points[0::2]
            ys += points[1::2]
        _symbols[symbol] = (pins, (min(xs), min(ys), max(xs), max(ys)))
    return _symbols[symbol]


def turn(x, y, rot, flip):
    if flip:
        x = -x
    return [(x, y), (-y, x), (-x, -y), (y, -x)][rot]


def read_schematic(text):
    """Return the instances and wires of a schematic."""
    instances = []
    wires = []
    for line in text.splitlines():
        match = re.match(r"^C \{([^}]*)\} (\S+) (\S+) (\d) (\d) \{(.*)\}$", line)
        if match:
            symbol, x, y, rot, flip, attributes = match.groups()
            fields = dict(re.findall(r"(\w+)=(\S+)", attributes))
            pins, (x1, y1, x2, y2) = read_symbol(symbol)
            x, y, rot, flip = float(x), float(y), int(rot), int(flip)
            points = {}
            for pin, (px, py) in pins.items():
                dx, dy = turn(px, py, rot, flip)
                points[pin] = (round(x + dx, 3), round(y + dy, 3))
            corners = [turn(cx, cy, rot, flip) for cx, cy in ((x1, y1), (x2, y2))]
            box = (x + min(c[0] for c in corners), y + min(c[1] for c in corners),
                   x + max(c[0] for c in corners), y + max(c[1] for c in corners))
            instances.append({"symbol": symbol, "name": fields["name"], "lab": fields.get("lab"),
                              "pins": points, "box": box})
            continue
        match = re.match(r"^N (\S+) (\S+) (\S+) (\S+) \{.*\}$", line)
        if match:
            wires.append(tuple(float(value) for value in match.groups()))
    return instances, wires


def on_wire(point, wire):
    x, y = point
    x1, y1, x2, y2 = wire
    if x1 == x2:
        return x == x1 and min(y1, y2) <= y <= max(y1, y2)
    if y1 == y2:
        return y == y1 and min(x1, x2) <= x <= max(x1, x2)
    raise AssertionError(f"slanted wire {wire}")


def components(instances, wires):
    """Return the sets of device pins and labels that the wires join, as xschem joins them."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            node = parent[node]
        return node

    def join(a, b):
        parent[root(a)] = root(b)

    points = []
    for instance in instances:
        if instance["symbol"] in PORTS:
            continue
        for pin, point in instance["pins"].items():
            node = ("label", instance["name"], instance["lab"]) if instance["symbol"] in LABELS else ("pin", f"{instance['name']}.{pin}")
            root(node)
            points.append((node, point))
    for i, wire in enumerate(wires):
        root(("wire", i))
        for node, point in points:
            if on_wire(point, wire):
                join(node, ("wire", i))
        for j, other in enumerate(wires[:i]):
            if any(on_wire(end, other) for end in (wire[:2], wire[2:])) or \
                    any(on_wire(end, wire) for end in (other[:2], other[2:])):
                join(("wire", i), ("wire", j))
    for i, (node, point) in enumerate(points):
        for other, other_point in points[:i]:
            if point == other_point:
                join(node, other)
    sets = {}
    for node, _ in points:
        sets.setdefault(root(node), set()).add(node)
    return list(sets.values())


def expand(pins, devices):
    names = []
    for pin in pins:
        device, name = pin.split(".")
        matches = [match for match in devices if re.fullmatch(device.replace("*", r"\d+"), match)]
        assert matches, f"no device {device}"
        names += [f"{match}.{name}" for match in matches]
    return names


# the writer on made-up topologies

def test_shared_net_is_one_wire_and_one_label(tmp_path):
    devices = "{R1 rppd {P A M N B VEE} {w 1 l 2}} {R2 rppd {P N M VEE B VEE} {w 1 l 2}}"
    result = write_made_up(tmp_path, "A in VEE inout", devices, "place {R1 {0 0} R2 {0 1}}")
    assert result.returncode == 0, result.stderr
    instances, wires = read_schematic(result.stdout)
    print(f"{len(wires)} wires, labels {[i['lab'] for i in instances if i['symbol'] in LABELS]}")
    joined = [nodes for nodes in components(instances, wires) if ("pin", "R1.M") in nodes]
    assert ("pin", "R2.P") in joined[0]
    labels = [i for i in instances if i["symbol"] in LABELS and i["lab"] == "N"]
    assert len(labels) == 1
    assert len([node for node in joined[0] if node[0] == "label"]) == 1
    (tmp_path / "demo.sch").write_text(result.stdout)
    netlist = netlist_devices(xschem_netlist(tmp_path / "demo.sch", tmp_path))
    print(f"netlist {netlist}")
    assert netlist == {"R1": ("rppd", ["A", "N", "VEE"]), "R2": ("rppd", ["N", "VEE", "VEE"])}


def test_overlapping_symbols_are_refused(tmp_path):
    devices = "{R1 rppd {P A M N B VEE} {w 1 l 2}} {R2 rppd {P N M VEE B VEE} {w 1 l 2}}"
    result = write_made_up(tmp_path, "A in VEE inout", devices, "place {R1 {0 0} R2 {0 0}}")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "symbols of R1 and R2 overlap" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("first, second, overlap", [
    ("0 0 10 10", "5 5 15 15", True),
    ("0 0 10 10", "10 0 20 10", False),
    ("0 0 10 10", "0 11 10 20", False),
])
def test_overlap_check(tmp_path, first, second, overlap):
    script = f"source {{{ROOT / 'gen' / 'schematic.tcl'}}}\n"
    script += f"schematic::check_overlap {{a {{{first}}} b {{{second}}}}}\nputs clear\n"
    result = run_tcl(script, tmp_path)
    print(f"boxes {first} and {second}: {result.stdout.strip() or result.stderr.strip()}")
    assert (result.returncode != 0) == overlap
    if overlap:
        assert "overlap" in result.stderr


def test_unknown_device_kind_is_refused(tmp_path):
    devices = "{R1 rppd {P A M N B VEE} {w 1 l 2}} {R2 nokind {P N M VEE} {w 1 l 2}}"
    result = write_made_up(tmp_path, "A in VEE inout", devices, "place {R1 {0 0} R2 {0 1}}")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "R2 is a 'nokind', which the schematic writer does not know" in result.stderr
    assert result.stdout == ""


def test_latch_shape_draws_and_netlists(tmp_path):
    result = write_made_up(tmp_path, LATCH_PORTS, LATCH_DEVICES, LATCH_DRAWING)
    assert result.returncode == 0, result.stderr
    (tmp_path / "latch.sch").write_text(result.stdout)
    netlist = netlist_devices(xschem_netlist(tmp_path / "latch.sch", tmp_path))
    expected = {}
    for line in LATCH_DEVICES.strip().splitlines():
        name, kind, pins = re.match(r"\{(\S+) (\S+) \{([^}]*)\}", line.strip()).groups()
        words = pins.split()
        pins = dict(zip(words[0::2], words[1::2]))
        expected[name] = (kind, [pins[pin] for pin in PIN_ORDER[kind]])
    print(f"{len(netlist)} devices in the netlist")
    assert list(netlist.items()) == list(expected.items())


# generator refusals, which leave no schematic behind

def copy_generator(folder, cell, old, new):
    shutil.copytree(ROOT / "gen", folder / "gen")
    path = folder / "gen" / "cells" / f"{cell}.tcl"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    print(f"patched {cell}.tcl: '{old}' -> '{new}'")


@pytest.mark.parametrize("old, new, message", [
    ("RL2 {2 0}", "RL2 {0 0}", "symbols of RL1 and RL2 overlap"),
    ("list MT sg13_lv_nmos", "list MT nokind", "'nokind', which the schematic writer does not know"),
    ("Q2  {2 1 flip}", "", "no place for device Q2"),
])
def test_generator_refuses_bad_drawing(tmp_path, device_table, old, new, message):
    copy_generator(tmp_path / "copy", "cml_buf", old, new)
    weft = str(tmp_path / "copy" / "gen" / "weft.tcl")
    run = tmp_path / "run"
    run.mkdir()
    results = [subprocess.run(["tclsh", weft, *arguments], cwd=run, env=kit_environment(),
                              capture_output=True, text=True, timeout=120)
               for arguments in (["size", "cml_buf", "-table", str(device_table)], ["schematic", "cml_buf"])]
    assert results[0].returncode == 0, results[0].stderr
    result = results[1]
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert files_under(run) == ["build/size/cml_buf.tcl"]


# committed schematics

@pytest.fixture(scope="module")
def committed(tmp_path_factory, device_table):
    """Return, for each cell, its topology, wire groups, drawing and netlist."""
    cells = {}
    for cell in ("cml_buf", "cml_bias"):
        folder = tmp_path_factory.mktemp(cell)
        devices, groups = topology(cell, folder, device_table)
        schematic = ROOT / "cells" / cell / f"{cell}.sch"
        instances, wires = read_schematic(schematic.read_text())
        netlist = netlist_devices(xschem_netlist(schematic, folder))
        cells[cell] = {"devices": devices, "groups": groups, "instances": instances, "wires": wires,
                       "netlist": netlist, "text": schematic.read_text()}
    return cells


@pytest.mark.parametrize("cell", ["cml_buf", "cml_bias"])
def test_committed_branches_are_wired(committed, cell):
    data = committed[cell]
    joined = components(data["instances"], data["wires"])
    owner = {node[1]: index for index, nodes in enumerate(joined) for node in nodes if node[0] == "pin"}
    branches = [expand(pins, data["devices"]) for pins in BRANCHES[cell]]
    branches += [pins for _, pins in data["groups"] if len(pins) > 1]
    for pins in branches:
        print(f"{cell}: wired {' '.join(pins)}")
        assert len({owner[pin] for pin in pins}) == 1, f"{cell}: {pins} are not joined by wires"


@pytest.mark.parametrize("cell", ["cml_buf", "cml_bias"])
def test_committed_wired_nets_carry_one_label(committed, cell):
    data = committed[cell]
    joined = components(data["instances"], data["wires"])
    print(f"{cell}: {len(joined)} joined sets, {len(data['wires'])} wires")
    for nodes in joined:
        labels = [node for node in nodes if node[0] == "label"]
        pins = sorted(node[1] for node in nodes if node[0] == "pin")
        assert len(labels) == 1, f"{cell}: pins {pins} carry labels {labels}"


@pytest.mark.parametrize("cell", ["cml_buf", "cml_bias"])
def test_committed_symbols_do_not_overlap(committed, cell):
    symbols = [i for i in committed[cell]["instances"] if i["symbol"] not in LABELS]
    print(f"{cell}: {len(symbols)} symbols")
    for index, a in enumerate(symbols):
        for b in symbols[:index]:
            ax1, ay1, ax2, ay2 = a["box"]
            bx1, by1, bx2, by2 = b["box"]
            assert not (ax1 < bx2 and bx1 < ax2 and ay1 < by2 and by1 < ay2), \
                f"{cell}: {a['name']} {a['box']} overlaps {b['name']} {b['box']}"


@pytest.mark.parametrize("cell", ["cml_buf", "cml_bias"])
def test_committed_netlist_matches_topology(committed, cell):
    data = committed[cell]
    print(f"{cell}: {len(data['netlist'])} devices in the netlist, {len(data['devices'])} in the topology")
    assert data["text"].splitlines()[0] == f"* Written by gen/weft.tcl schematic {cell}"
    assert list(data["netlist"].items()) == list(data["devices"].items())
