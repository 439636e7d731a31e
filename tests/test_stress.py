# Largest terminal voltage of the stress benches

import re
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "stress.tcl"
HEADER = "time vce_q1 vce_q2 vgs_mt vds_mt vgd_mt"


def table(header, rows):
    lines = [f" {header}"]
    for row in rows:
        lines.append(" " + " ".join(f"{value:.7e}" if isinstance(value, float) else str(value) for value in row))
    return "\n".join(lines) + "\n"


def stress(tmp_path, text, *groups):
    path = tmp_path / "stress.dat"
    if text is not None:
        path.write_text(text)
    result = subprocess.run(
        ["tclsh", str(SCRIPT), "-file", str(path), *groups], capture_output=True, text=True, timeout=60
    )
    print(f"stress.tcl {' '.join(groups)} -> exit {result.returncode}")
    print(result.stdout.strip())
    print(result.stderr.strip())
    return result


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


def quiet_rows(vce, mos):
    return [(0.0, 0.1, 0.1, 0.1, 0.1, -0.1), (1e-9, vce, 0.5, mos, 0.9, -0.4), (2e-9, 0.2, 0.2, 0.2, 0.2, 0.2)]


@pytest.mark.parametrize("peak, above", [(1.60001, True), (1.59999, False)])
def test_vce_just_either_side_of_its_limit(peak, above, tmp_path):
    value = figures(stress(tmp_path, table(HEADER, quiet_rows(peak, 0.5)), "vce"))["vce_max_v"]
    assert (value > 1.6) is above
    assert value == pytest.approx(peak, abs=1e-5)


@pytest.mark.parametrize("peak, above", [(1.65001, True), (1.64999, False)])
def test_mos_just_either_side_of_its_limit(peak, above, tmp_path):
    value = figures(stress(tmp_path, table(HEADER, quiet_rows(0.5, peak)), "mos"))["mos_max_v"]
    assert (value > 1.65) is above
    assert value == pytest.approx(peak, abs=1e-5)


def test_negative_peak_counts_by_magnitude(tmp_path):
    rows = [(0.0, 0.3, 0.3, 0.3, 0.3, 0.3), (1e-9, 0.3, 0.3, 0.3, 0.3, -1.7)]
    assert figures(stress(tmp_path, table(HEADER, rows), "mos"))["mos_max_v"] == pytest.approx(1.7)


@pytest.mark.parametrize("first, second", [(1.2, 0.9), (0.9, 1.2)])
def test_two_devices_with_unequal_peaks(first, second, tmp_path):
    rows = [(0.0, first, 0.1, 0.1, 0.1, 0.1), (1e-9, 0.1, second, 0.1, 0.1, 0.1)]
    result = stress(tmp_path, table(HEADER, rows), "vce")
    assert figures(result)["vce_max_v"] == pytest.approx(max(first, second))
    worst = "vce_q1" if first > second else "vce_q2"
    assert f"largest vce: {worst} " in result.stdout


@pytest.mark.parametrize("early, late", [(1.1, 0.7), (0.7, 1.1)])
def test_peak_early_or_late_in_the_run(early, late, tmp_path):
    rows = [(0.0, early, 0.1, 0.1, 0.1, 0.1), (1e-9, 0.2, 0.2, 0.2, 0.2, 0.2), (2e-9, late, 0.1, 0.1, 0.1, 0.1)]
    assert figures(stress(tmp_path, table(HEADER, rows), "vce"))["vce_max_v"] == pytest.approx(max(early, late))


def test_both_groups_from_one_file(tmp_path):
    values = figures(stress(tmp_path, table(HEADER, quiet_rows(1.05, 1.33)), "vce", "mos"))
    assert values == pytest.approx({"vce_max_v": 1.05, "mos_max_v": 1.33})


def test_missing_file_fails(tmp_path):
    assert stress(tmp_path, None, "vce").returncode != 0


def test_missing_value_in_a_row_fails(tmp_path):
    text = table(HEADER, quiet_rows(1.0, 1.0)) + " 3.0e-09 0.1 0.1 0.1 0.1\n"
    assert stress(tmp_path, text, "vce", "mos").returncode != 0


def test_missing_group_fails(tmp_path):
    rows = [(0.0, 0.1, 0.1), (1e-9, 0.2, 0.2)]
    assert stress(tmp_path, table("time vce_q1 vce_q2", rows), "vce", "mos").returncode != 0


@pytest.mark.parametrize("value", ["nan", "-inf", "1e400", "1.0.2", "abc"])
def test_garbled_value_fails(value, tmp_path):
    rows = quiet_rows(1.0, 1.0) + [(3e-9, value, 0.1, 0.1, 0.1, 0.1)]
    assert stress(tmp_path, table(HEADER, rows), "vce", "mos").returncode != 0


def test_vector_of_no_group_fails(tmp_path):
    rows = [(0.0, 0.1, 0.1), (1e-9, 0.2, 0.2)]
    assert stress(tmp_path, table("time vce_q1 vcd_mt", rows), "vce").returncode != 0


def test_header_only_fails(tmp_path):
    assert stress(tmp_path, f" {HEADER}\n", "vce").returncode != 0


def test_file_without_header_fails(tmp_path):
    text = table(HEADER, quiet_rows(1.0, 1.0)).split("\n", 1)[1]
    assert stress(tmp_path, text, "vce").returncode != 0


def test_unknown_group_fails(tmp_path):
    assert stress(tmp_path, table(HEADER, quiet_rows(1.0, 1.0)), "vbe").returncode != 0
