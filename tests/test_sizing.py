# rppd head contacts and lengths

import subprocess

import pytest

from conftest import ROOT


def tcl(expression, folder):
    script = (
        f"source {ROOT}/gen/template.tcl\n"
        f"source {ROOT}/gen/sizing.tcl\n"
        f"puts [{expression}]\n"
    )
    path = folder / "expression.tcl"
    path.write_text(script)
    result = subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)
    print(f"{expression} -> {result.stdout.strip()}{result.stderr.strip()}")
    return result


@pytest.mark.parametrize(
    "current_ma, contacts", [(0.9, 6), (0.91, 7), (1.0, 7), (1.05, 7), (1.06, 8), (2.0, 14)]
)
def test_head_contacts_at_the_derated_limit(current_ma, contacts, tmp_path):
    result = tcl(f"sizing::head_contacts {current_ma}", tmp_path)
    assert int(result.stdout) == contacts


def test_current_just_above_a_2_um_head_widens_it(tmp_path):
    # six contacts fill a 2 um head and carry 0.9 mA at 0.15 mA each
    full = tcl("sizing::rppd 300 0.9", tmp_path).stdout.split()
    over = tcl("sizing::rppd 300 0.91", tmp_path).stdout.split()
    assert float(full[full.index("w") + 1]) == pytest.approx(2.0)
    assert float(over[over.index("w") + 1]) == pytest.approx(2.34)


def test_head_width_of_seven_contacts(tmp_path):
    # 7 x 0.16 um contacts at 0.18 um spacing with 0.07 um enclosure each side
    result = tcl("sizing::head_width 7", tmp_path)
    assert float(result.stdout) == pytest.approx(7 * 0.16 + 6 * 0.18 + 2 * 0.07)


def test_length_round_trips_to_resistance(tmp_path):
    result = tcl("sizing::rppd_ohm 2.34 [sizing::rppd_length 300 2.34]", tmp_path)
    assert float(result.stdout) == pytest.approx(300, abs=0.5)


def test_resistance_below_head_resistance_fails(tmp_path):
    result = tcl("sizing::rppd_length 20 2.34", tmp_path)
    assert result.returncode != 0
    assert "head resistance" in result.stderr


def test_cml_buf_heads_hold_the_tail_current(tmp_path):
    result = tcl("sizing::cml_buf", tmp_path)
    load = dict(zip(*[iter(result.stdout.split("load {")[1].split("}")[0].split())] * 2))
    assert int(load["contacts"]) * 0.15 >= 1.0
