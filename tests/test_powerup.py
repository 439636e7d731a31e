# Power-up run of the cml_buf bench, with a stand-in for ngspice

import os
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "powerup.tcl"
HEADER = """* run at tt, 2.5 V, 27 C
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=2.5
.include cells.spice
"""
BODY = """* stand-in cml_buf bench
Vcc VCC 0 {vdd}
xdut A A_N Y Y_N VBN VCC 0 cml_buf
.end
"""

# Stand-in for ngspice: writes the vectors given in the environment, and a log line
NGSPICE = """#!/bin/sh
printf '%s\\n' "$FAKE_LOG"
printf '%b' "$FAKE_VECTORS" > powerup.dat
exit "${FAKE_STATUS:-0}"
"""
VECTORS = (
    " time vce_q1 vce_q2 vgs_mt vds_mt vgd_mt\\n"
    " 0.0 0.1 0.2 0.3 0.4 -0.5\\n"
    " 1.0e-9 1.0 -1.2 0.8 1.4 -0.6\\n"
)


def run(folder, log="done", status=0, vectors=VECTORS, body=BODY, header=HEADER):
    (folder / "run.sp").write_text(header + BODY)
    deck = folder / "body.sp"
    deck.write_text(body)
    bin_folder = folder / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "ngspice"
    fake.write_text(NGSPICE)
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", FAKE_LOG=log,
                       FAKE_STATUS=str(status), FAKE_VECTORS=vectors)
    print(f"running powerup.tcl in {folder}")
    result = subprocess.run(["tclsh", str(SCRIPT), "-dir", str(folder), "-deck", str(deck)],
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def test_largest_magnitudes_are_printed(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout) == {"vce_max_v": pytest.approx(1.2), "mos_max_v": pytest.approx(1.4)}


def test_deck_takes_the_run_header_and_the_body(tmp_path):
    run(tmp_path)
    deck = (tmp_path / "powerup.sp").read_text().splitlines()
    assert deck[0] == "* stand-in cml_buf bench"
    assert deck[1:6] == HEADER.splitlines()[1:6]
    assert deck[6] == "Vcc VCC 0 {vdd}"
    assert "* run at tt, 2.5 V, 27 C" not in deck


@pytest.mark.parametrize("log, status", [("Error: Transient op failed", 0), ("doAnalyses: Timestep too small", 0), ("done", 1)])
def test_ngspice_failure_fails(tmp_path, log, status):
    result = run(tmp_path, log=log, status=status)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_missing_run_deck_fails(tmp_path):
    result = subprocess.run(["tclsh", str(SCRIPT), "-dir", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "no file" in result.stderr


@pytest.mark.parametrize("line", [".include cells.spice", ".temp 27", ".param vdd=2.5"])
def test_header_without_a_needed_line_fails(tmp_path, line):
    result = run(tmp_path, header=HEADER.replace(line + "\n", ""))
    assert result.returncode != 0


def test_body_without_a_title_fails(tmp_path):
    result = run(tmp_path, body=BODY.split("\n", 1)[1])
    assert result.returncode != 0
    assert "title line" in result.stderr


def test_garbled_vectors_fail(tmp_path):
    result = run(tmp_path, vectors=" time vce_q1\\n 0.0 0.1x\\n")
    assert result.returncode != 0
