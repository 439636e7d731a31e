# Generator refusals and outputs

import re
import shutil
import subprocess

import pytest

from conftest import ROOT, files_under, kit_environment, run_generator


@pytest.mark.parametrize("cell, message", [("cml_nocell", "unknown cell"), ("cml_fill_1", "nothing to size")])
def test_sizing_is_refused(tmp_path, cell, message):
    result = run_generator(["size", cell], tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr
    assert files_under(tmp_path) == []


def test_wrong_kit_fails(tmp_path):
    result = run_generator(["size", "cml_buf"], tmp_path, pdk="nokit")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert files_under(tmp_path) == []


def test_missing_kit_folder_fails(tmp_path):
    environment = kit_environment()
    environment["PDK_ROOT"] = str(tmp_path / "nokit")
    result = subprocess.run(
        ["tclsh", str(ROOT / "gen" / "weft.tcl"), "size", "cml_buf"],
        cwd=tmp_path, env=environment, capture_output=True, text=True, timeout=120,
    )
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "not installed" in result.stderr
    assert files_under(tmp_path) == []


def test_missing_size_file_fails(tmp_path):
    result = run_generator(["schematic", "cml_buf"], tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "no size file" in result.stderr
    assert files_under(tmp_path) == []


def test_garbled_size_file_leaves_no_schematic(tmp_path):
    size = tmp_path / "build" / "size" / "cml_buf.tcl"
    size.parent.mkdir(parents=True)
    size.write_text("set size [dict create load {w 2.34\n")
    result = run_generator(["schematic", "cml_buf"], tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert files_under(tmp_path) == ["build/size/cml_buf.tcl"]


def test_size_missing_key_leaves_no_schematic(tmp_path):
    size = tmp_path / "build" / "size" / "cml_buf.tcl"
    size.parent.mkdir(parents=True)
    size.write_text("set size [dict create cell cml_buf nx 1]\n")
    result = run_generator(["schematic", "cml_buf"], tmp_path)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert files_under(tmp_path) == ["build/size/cml_buf.tcl"]


@pytest.mark.parametrize("cell", ["cml_bias", "cml_buf"])
def test_schematic_rebuilds_committed_one(tmp_path, cell, device_table):
    for arguments in (["size", cell, "-table", str(device_table)], ["schematic", cell]):
        result = run_generator(arguments, tmp_path)
        assert result.returncode == 0, result.stderr
    for suffix in ("sch", "sym"):
        built = (tmp_path / "build" / "sch" / f"{cell}.{suffix}").read_text()
        committed = (ROOT / "cells" / cell / f"{cell}.{suffix}").read_text()
        print(f"comparing {cell}.{suffix} with the committed copy")
        assert built.splitlines()[0] == f"* Written by gen/weft.tcl schematic {cell}"
        assert built == committed
