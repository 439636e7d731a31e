# Test harness helpers

import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "gen" / "weft.tcl"


def kit_environment(pdk="ihp-sg13g2"):
    environment = dict(os.environ)
    environment["PDK"] = pdk
    return environment


def run_generator(arguments, folder, pdk="ihp-sg13g2"):
    print(f"running weft.tcl {' '.join(arguments)} in {folder} with PDK={pdk}")
    return subprocess.run(
        ["tclsh", str(GENERATOR), *arguments],
        cwd=folder,
        env=kit_environment(pdk),
        capture_output=True,
        text=True,
        timeout=120,
    )


def files_under(folder):
    return sorted(str(path.relative_to(folder)) for path in pathlib.Path(folder).rglob("*") if path.is_file())


@pytest.fixture
def root():
    return ROOT


@pytest.fixture(scope="session")
def device_table():
    """Return the device table, made by `make device` if it is not there yet."""
    target = "build/device/table.tcl"
    print(f"making {target}")
    subprocess.run(["make", "--no-print-directory", target], cwd=ROOT, env=kit_environment(), check=True, timeout=1200)
    return ROOT / target
