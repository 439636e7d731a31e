# Gate sizing from the device table

import re
import subprocess

import pytest

from conftest import ROOT, files_under, run_generator


def tcl(expression, folder, table):
    script = (
        f"source {ROOT}/gen/template.tcl\n"
        f"source {ROOT}/gen/device.tcl\n"
        f"source {ROOT}/gen/sizing.tcl\n"
        f"device::load {table}\n"
        f"puts [{expression}]\n"
    )
    path = folder / "expression.tcl"
    path.write_text(script)
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=120)
    print(f"{expression} -> {result.stdout.strip()}{result.stderr.strip()}")
    return result


def size(folder, table, *options):
    """Size cml_buf in a folder of its own and return its size dict as text, or the failed run."""
    folder.mkdir(parents=True, exist_ok=True)
    result = run_generator(["size", "cml_buf", "-table", str(table), *options], folder)
    print(result.stdout.strip(), result.stderr.strip())
    path = folder / "build" / "size" / "cml_buf.tcl"
    return result, path.read_text() if path.exists() else None


def value(text, key):
    return float(re.search(rf"^\s+{key} (\S+)", text, re.M).group(1))


def worst_delay(text):
    delays = re.search(r"^\s+estimate_ps \{tt (\S+) ss (\S+)\}", text, re.M)
    return max(float(delays.group(1)), float(delays.group(2)))


# rppd heads


@pytest.mark.parametrize(
    "current_ma, contacts", [(0.9, 6), (0.91, 7), (1.0, 7), (1.05, 7), (1.06, 8), (2.0, 14)]
)
def test_head_contacts_at_the_derated_limit(current_ma, contacts, tmp_path, device_table):
    result = tcl(f"sizing::head_contacts {current_ma}", tmp_path, device_table)
    assert int(result.stdout) == contacts


def test_current_just_above_a_2_um_head_widens_it(tmp_path, device_table):
    # six contacts fill a 2 um head and carry 0.9 mA at 0.15 mA each
    full = tcl("sizing::rppd 300 0.9", tmp_path, device_table).stdout.split()
    over = tcl("sizing::rppd 300 0.91", tmp_path, device_table).stdout.split()
    assert float(full[full.index("w") + 1]) == pytest.approx(2.0)
    assert int(full[full.index("contacts") + 1]) == 6
    assert float(over[over.index("w") + 1]) == pytest.approx(2.34)
    assert int(over[over.index("contacts") + 1]) == 7


def test_small_current_keeps_the_matching_width(tmp_path, device_table):
    result = tcl("sizing::rppd 600 0.4", tmp_path, device_table).stdout.split()
    assert float(result[result.index("w") + 1]) == pytest.approx(2.0)


def test_head_width_of_seven_contacts(tmp_path, device_table):
    # 7 x 0.16 um contacts at 0.18 um spacing with 0.07 um enclosure each side
    result = tcl("sizing::head_width 7", tmp_path, device_table)
    assert float(result.stdout) == pytest.approx(7 * 0.16 + 6 * 0.18 + 2 * 0.07)


def test_length_round_trips_to_resistance(tmp_path, device_table):
    result = tcl("sizing::rppd_ohm 2.34 [sizing::rppd_length 300 2.34]", tmp_path, device_table)
    assert float(result.stdout) == pytest.approx(300, abs=0.5)


def test_resistance_below_head_resistance_fails(tmp_path, device_table):
    result = tcl("sizing::rppd_length 20 2.34", tmp_path, device_table)
    assert result.returncode != 0
    assert "head resistance" in result.stderr


# the pick


def candidate(current, tt, ss):
    return f"{{grid_ma {current} estimate_ps {{tt {tt} ss {ss}}}}}"


@pytest.mark.parametrize("order", ["low first", "high first"])
@pytest.mark.parametrize("low_ss, winner", [(14.9, 0.90), (15.1, 1.20)])
def test_lowest_current_that_meets_wins_in_either_order(order, low_ss, winner, tmp_path, device_table):
    # 0.90 mA meets 15 ps at both corners, unless its ss estimate is just over
    low = candidate(0.90, 14.0, low_ss)
    high = candidate(1.20, 10.0, 12.0)
    pair = f"{low} {high}" if order == "low first" else f"{high} {low}"
    result = tcl(f"dict get [sizing::pick [list {pair}] 15.0] grid_ma", tmp_path, device_table)
    assert float(result.stdout) == pytest.approx(winner)


@pytest.mark.parametrize("tt, ss", [(15.1, 14.0), (14.0, 15.1)])
def test_a_miss_at_either_corner_is_a_miss(tt, ss, tmp_path, device_table):
    result = tcl(f"llength [sizing::pick [list {candidate(0.9, tt, ss)}] 15.0]", tmp_path, device_table)
    assert int(result.stdout) == 0


def test_target_just_met_and_just_missed(tmp_path, device_table):
    result, text = size(tmp_path / "first", device_table)
    assert result.returncode == 0
    picked = value(text, "grid_ma")
    worst = worst_delay(text)
    print(f"picked {picked} mA with {worst} ps at the slower corner")

    # the estimate may use the target times the share in the size file
    share = value(text, "goal_ps") / value(text, "delay_ps")
    print(f"the pick keeps the estimate within {share} of the target")
    met, met_text = size(tmp_path / "met", device_table, "-delay", f"{(worst + 0.0005) / share:.5f}")
    assert met.returncode == 0
    assert value(met_text, "grid_ma") == pytest.approx(picked)

    missed, missed_text = size(tmp_path / "missed", device_table, "-delay", f"{(worst - 0.0015) / share:.5f}")
    assert missed.returncode == 0
    assert value(missed_text, "grid_ma") > picked
    assert worst_delay(missed_text) <= worst - 0.0015


def test_cml_buf_heads_and_body_hold_the_tail_current(tmp_path, device_table):
    result, text = size(tmp_path, device_table)
    assert result.returncode == 0
    tail = value(text, "tail_ma")
    for name in ("load", "drop"):
        resistor = dict(zip(*[iter(re.search(rf"^\s+{name} \{{([^}}]*)\}}", text, re.M).group(1).split())] * 2))
        print(f"{name}: {resistor}")
        assert int(resistor["contacts"]) * 0.15 >= tail
        assert float(resistor["w"]) * 1.2 >= tail
        assert float(resistor["w"]) >= 2.0


def test_unreachable_target_fails(tmp_path, device_table):
    result, text = size(tmp_path, device_table, "-delay", "1")
    assert result.returncode != 0
    assert "meets 0.94 ps" in result.stderr
    assert text is None
    assert files_under(tmp_path) == []


# the device table


def test_missing_device_table_fails(tmp_path):
    result, text = size(tmp_path, tmp_path / "nothing" / "table.tcl")
    assert result.returncode != 0
    assert "no device table" in result.stderr
    assert files_under(tmp_path) == []


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("garbled number", r"(ic_peak_ma )(\S+)", r"\g<1>2.6x"),
        ("nan", r"(ft_peak_ghz )(\S+)", r"\g<1>nan"),
        ("negative sheet", r"(sheet )(\S+)", r"\g<1>-260"),
        ("missing Nx", r"\n\s+7 \{\n", "\n            77 {\n"),
        ("unsorted curve", r"(curve \{\{)(\S+)", r"\g<1>99"),
        ("short curve row", r"(curve \{\{\S+ \S+)", r"\g<1>}"),
        ("missing corner", r"corners \{tt ss\}", "corners {tt}"),
        ("cut short", r"(?s)rsil.*", "rsil {"),
    ],
)
def test_garbled_device_table_fails(name, old, new, tmp_path, device_table):
    text = device_table.read_text()
    garbled, count = re.subn(old, new, text, count=1)
    assert count == 1, f"the pattern for {name} found nothing"
    table = tmp_path / "garbled.tcl"
    table.write_text(garbled)
    folder = tmp_path / "run"
    result, size_text = size(folder, table)
    assert result.returncode != 0
    assert "device table" in result.stderr
    assert size_text is None


def test_table_of_another_master_fails(tmp_path, device_table):
    text = device_table.read_text()
    stale, count = re.subn(r"(tail \{ma \S+ vds \S+ vbn \S+ w )(\S+)", r"\g<1>20.0", text)
    assert count == 2
    table = tmp_path / "stale.tcl"
    table.write_text(stale)
    result, size_text = size(tmp_path / "run", table)
    assert result.returncode != 0
    assert "unit tail was measured on a master" in result.stderr
    assert size_text is None


# interpolation between whole-number table points


def test_interpolation_between_whole_numbers(tmp_path, device_table):
    result = tcl("device::interpolate {{1 0.5} {2 0.7} {3 0.9}} 2.5 1", tmp_path, device_table)
    assert float(result.stdout) == pytest.approx(0.8, abs=1e-9)
    result = tcl("device::interpolate {{1 0.5} {2 0.7} {3 0.9}} 2.4494897 1 1", tmp_path, device_table)
    assert float(result.stdout) == pytest.approx(0.8, abs=1e-6)


# the bandgap core of cml_bias


def bandgap(folder, table):
    result = tcl("sizing::bandgap", folder, table)
    assert result.returncode == 0, result.stderr
    return {key: float(number) for key, number in zip(*[iter(result.stdout.split())] * 2)}


def test_bandgap_current_is_the_unit_at_tt(tmp_path, device_table):
    core = bandgap(tmp_path, device_table)
    current_ma = 1000.0 * (core["vbe"] / core["ref_ohm"] + 2.0 * core["delta"] / core["r1_ohm"])
    assert current_ma == pytest.approx(1.0, abs=1e-3)
    assert core["vref"] == pytest.approx(current_ma * core["ref_ohm"] / 1000.0, rel=1e-3)


def test_bandgap_branch_carries_delta_vbe_over_r1(tmp_path, device_table):
    core = bandgap(tmp_path, device_table)
    assert core["branch_ma"] == pytest.approx(1000.0 * core["delta"] / core["r1_ohm"], rel=1e-3)


def test_bandgap_hand_calculation(tmp_path, device_table):
    """VBE of Q2 and ΔVBE of the 8 to 1 ratio give V_REF, within the table's ΔVBE over VT ln 8."""
    core = bandgap(tmp_path, device_table)
    thermal = 8.617333e-5 * 300.15
    assert 1.0 < core["delta"] / (thermal * 2.0794415) < 1.2
    assert 1.05 < core["vref"] < 1.30


def test_drop_puts_the_tail_drain_at_two_vbe(tmp_path, device_table):
    script = (
        "set core [sizing::bandgap]; "
        "set ref_ma [expr {[dict get $core vbe] / [dict get $core ref_ohm] * 1000.0}]; "
        "expr {[sizing::drop_v 0.9] + [device::vbe tt 1 27 0.9] - [device::vbe tt 1 27 $ref_ma] - [dict get $core vbe]}"
    )
    result = tcl(script, tmp_path, device_table)
    assert float(result.stdout) == pytest.approx(0.0, abs=1e-9)
