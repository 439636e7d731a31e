# Follow-up runs of the cml_buf bench, with a stand-in for ngspice

import os
import subprocess

import pytest

from conftest import ROOT
from test_timing import NAMES, NS, chains, table

SCRIPT = ROOT / "benches" / "cml_buf.tcl"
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
CONFIG = """include = "signoff/limits.toml"
[[spec]]
name = "swing_extremes"
figure = "cml_buf.swing_mv"
at = {vdd = [2.375, 2.625], temp = [-40, 125]}
"""
LIMITS = """[[corner]]
name = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "ss"
vdd = 2.375
temp = 125

[[spec]]
name = "mos"
figure = "cml_buf.mos_max_v"
max = 1.65
at = {vdd = [2.375, 2.625], temp = [-40, 125]}

[[spec]]
name = "delay"
figure = "cml_buf.delay_ps"
max = 15

[[spec]]
name = "skew"
figure = "cml_buf.skew_ps"
max = 2

[[spec]]
name = "bias_delay"
figure = "cml_bias.delay_ps"
max = 1
"""

# Stand-in for ngspice: writes the vectors of the deck that it is given, and a log line
NGSPICE = """#!/bin/sh
deck=$(basename "$2" .sp)
echo "$deck" >> calls.txt
printf '%s\\n' "$FAKE_LOG"
if [ "$deck" = powerup ]; then printf '%b' "$FAKE_VECTORS" > powerup.dat; fi
if [ "$deck" = chains ]; then cp "$FAKE_TIMING" timing.dat; fi
exit "${FAKE_STATUS:-0}"
"""
VECTORS = (
    " time vce_q1 vce_q2 vgs_mt vds_mt vgd_mt\\n"
    " 0.0 0.1 0.2 0.3 0.4 -0.5\\n"
    " 1.0e-9 1.0 -1.2 0.8 1.4 -0.6\\n"
)
RUN_VECTORS = (
    " time vce_q1 vce_q2 vgs_mt vds_mt vgd_mt\n"
    " 0.0 0.9 0.8 0.7 0.6 -0.5\n"
)


def run(folder, corner="tt", vdd="2.5", temp="27", log="done", status=0, vectors=VECTORS, body=BODY,
        header=HEADER, config=CONFIG, limits=LIMITS):
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff" / "config.toml").write_text(config)
    (folder / "signoff" / "limits.toml").write_text(limits)
    run_folder = folder / "run"
    run_folder.mkdir(exist_ok=True)
    (run_folder / "run.sp").write_text(header + BODY)
    (run_folder / "stress.dat").write_text(RUN_VECTORS)
    timing = folder / "timing.dat"
    timing.write_text(table(chains(first=4 * NS, second=6 * NS), NAMES, end=8 * NS))
    for name in ("powerup", "chains"):
        (folder / f"{name}.sp").write_text(body)
    bin_folder = folder / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "ngspice"
    fake.write_text(NGSPICE)
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{bin_folder}:{os.environ['PATH']}", FAKE_LOG=log, FAKE_STATUS=str(status),
                       FAKE_VECTORS=vectors, FAKE_TIMING=str(timing), SIGNOFF_CORNER=corner, SIGNOFF_VDD=vdd,
                       SIGNOFF_TEMP=temp)
    print(f"running cml_buf.tcl at {corner}, {vdd} V, {temp} degC in {folder}")
    result = subprocess.run(["tclsh", str(SCRIPT), "-dir", str(run_folder), "-config", str(folder / "signoff" / "config.toml"),
                             "-powerup", str(folder / "powerup.sp"), "-chains", str(folder / "chains.sp")],
                            env=environment, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    calls = run_folder / "calls.txt"
    return result, calls.read_text().split() if calls.exists() else []


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found.setdefault(name, []).append(float(value))
    return found


def test_own_point_runs_the_chains_alone(tmp_path):
    result, calls = run(tmp_path)
    assert result.returncode == 0
    assert calls == ["chains"]
    values = figures(result.stdout)
    assert values["delay_ps"] and values["skew_ps"]
    assert values["mos_max_v"] == pytest.approx([0.7]) and values["vce_max_v"] == pytest.approx([0.9])
    assert "no row here reads the powerup deck" in result.stdout


def test_swept_point_runs_the_power_up_alone(tmp_path):
    result, calls = run(tmp_path, vdd="2.625", temp="-40")
    assert result.returncode == 0
    assert calls == ["powerup"]
    values = figures(result.stdout)
    assert values["vce_max_v"] == pytest.approx([0.9, 1.2]) and values["mos_max_v"] == pytest.approx([0.7, 1.4])
    assert "delay_ps" not in values


def test_corner_point_that_a_sweep_holds_runs_both(tmp_path):
    result, calls = run(tmp_path, corner="ss", vdd="2.375", temp="125")
    assert result.returncode == 0
    assert calls == ["powerup", "chains"]


def test_point_that_no_row_reads_runs_neither(tmp_path):
    result, calls = run(tmp_path, vdd="2.5", temp="125")
    assert result.returncode == 0
    assert calls == []


def test_row_of_another_corner_is_not_read(tmp_path):
    limits = LIMITS.replace('name = "delay"\n', 'name = "delay"\ncorners = ["ss"]\n').replace(
        'name = "skew"\nfigure = "cml_buf.skew_ps"', 'name = "skew"\nfigure = "cml_bias.skew_ps"')
    result, calls = run(tmp_path, limits=limits)
    assert result.returncode == 0
    assert calls == []


@pytest.mark.parametrize("limits, message", [
    (LIMITS.replace("cml_buf.skew_ps", "cml_buf.jitter_ps"), "no deck of the bench gives"),
    (LIMITS.replace("at = {vdd = [2.375, 2.625], temp", "at = {vdd = [2.375, 2.6x25], temp"), "not a number"),
    (LIMITS.replace("temp = [-40, 125]}", "temp = [-40, 125]"), "does not close"),
    (LIMITS.replace("at = {vdd =", "at = {cload ="), "does not take"),
    (LIMITS.replace('name = "ss"\nvdd = 2.375\n', 'name = "ss"\n'), "has no vdd"),
])
def test_garbled_rows_fail(tmp_path, limits, message):
    result, calls = run(tmp_path, corner="ss", vdd="2.375", temp="125", limits=limits)
    assert result.returncode != 0
    assert message in result.stderr
    assert calls == []


@pytest.mark.parametrize("corner, vdd", [("nokit", "2.5"), ("tt", ""), ("tt", "2.5V")])
def test_unknown_corner_or_garbled_setting_fails(tmp_path, corner, vdd):
    result, calls = run(tmp_path, corner=corner, vdd=vdd)
    assert result.returncode != 0
    assert calls == []


def test_power_up_deck_takes_the_run_header_and_the_body(tmp_path):
    run(tmp_path, vdd="2.625", temp="-40")
    deck = (tmp_path / "run" / "powerup.sp").read_text().splitlines()
    assert deck[0] == "* stand-in cml_buf bench"
    assert deck[1:6] == HEADER.splitlines()[1:6]
    assert deck[6] == "Vcc VCC 0 {vdd}"
    assert "* run at tt, 2.5 V, 27 C" not in deck


@pytest.mark.parametrize("log, status", [("Error: Transient op failed", 0), ("doAnalyses: Timestep too small", 0), ("done", 1)])
def test_ngspice_failure_fails(tmp_path, log, status):
    result, _ = run(tmp_path, vdd="2.625", temp="-40", log=log, status=status)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_missing_run_deck_fails(tmp_path):
    (tmp_path / "stress.dat").write_text(RUN_VECTORS)
    result = subprocess.run(["tclsh", str(SCRIPT), "-dir", str(tmp_path)], capture_output=True, text=True, timeout=60,
                            env=dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_VDD="2.625", SIGNOFF_TEMP="-40"))
    assert result.returncode != 0
    assert "no file" in result.stderr and "run.sp" in result.stderr


@pytest.mark.parametrize("line", [".include cells.spice", ".temp 27", ".param vdd=2.5"])
def test_header_without_a_needed_line_fails(tmp_path, line):
    result, _ = run(tmp_path, vdd="2.625", temp="-40", header=HEADER.replace(line + "\n", ""))
    assert result.returncode != 0


def test_body_without_a_title_fails(tmp_path):
    result, _ = run(tmp_path, vdd="2.625", temp="-40", body=BODY.split("\n", 1)[1])
    assert result.returncode != 0
    assert "title line" in result.stderr


def test_garbled_vectors_fail(tmp_path):
    result, _ = run(tmp_path, vdd="2.625", temp="-40", vectors=" time vce_q1\\n 0.0 0.1x\\n")
    assert result.returncode != 0
