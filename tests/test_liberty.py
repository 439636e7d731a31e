# Liberty and Verilog writers

import re
import shutil
import subprocess

import pytest

from conftest import ROOT, files_under, kit_environment

CELLS = ["cml_bias", "cml_buf"]


@pytest.fixture(scope="module")
def built():
    """Make the characterisation and LEF views that the writers read."""
    targets = [f"build/char/{corner}/{cell}.tcl" for corner in ("tt", "ss") for cell in CELLS]
    targets += [f"build/lef/{cell}.lef" for cell in CELLS]
    print(f"making {' '.join(targets)}")
    subprocess.run(["make", "--no-print-directory", *targets], cwd=ROOT, env=kit_environment(), check=True,
                   timeout=1800)
    return ROOT / "build"


def copy_inputs(built, folder):
    for part in ("char", "lef"):
        shutil.copytree(built / part, folder / "build" / part)


def write_liberty(folder):
    print(f"running liberty.tcl in {folder}")
    result = subprocess.run(["tclsh", str(ROOT / "gen" / "liberty.tcl"), *CELLS], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout.strip(), result.stderr.strip())
    return result


def libraries(folder):
    return [name for name in files_under(folder) if name.startswith("build/lib/")]


def test_both_corners_are_written(built, tmp_path):
    copy_inputs(built, tmp_path)
    result = write_liberty(tmp_path)
    assert result.returncode == 0
    assert libraries(tmp_path) == ["build/lib/weft_cml_ss.lib", "build/lib/weft_cml_tt.lib"]
    text = (tmp_path / "build" / "lib" / "weft_cml_tt.lib").read_text()
    assert text.splitlines()[0] == "/* Written by gen/liberty.tcl from build/char/tt */"
    for cell in CELLS:
        assert f"cell ({cell})" in text


def test_senses_follow_the_function(built, tmp_path):
    copy_inputs(built, tmp_path)
    assert write_liberty(tmp_path).returncode == 0
    text = (tmp_path / "build" / "lib" / "weft_cml_tt.lib").read_text()
    senses = re.findall(r"pin \((Y_N|Y)\).*?(?=pin \(|\Z)", text, re.S)
    assert senses == ["Y", "Y_N"]
    y = text[text.index("pin (Y)"):text.index("pin (Y_N)")]
    y_n = text[text.index("pin (Y_N)"):]
    found = {
        "Y": re.findall(r'related_pin : "(\w+)" ;\s+timing_sense : (\w+)', y),
        "Y_N": re.findall(r'related_pin : "(\w+)" ;\s+timing_sense : (\w+)', y_n),
    }
    print(found)
    assert found["Y"] == [("A", "positive_unate"), ("A_N", "negative_unate")]
    assert found["Y_N"] == [("A", "negative_unate"), ("A_N", "positive_unate")]


def test_missing_corner_writes_no_liberty(built, tmp_path):
    copy_inputs(built, tmp_path)
    shutil.rmtree(tmp_path / "build" / "char" / "ss")
    result = write_liberty(tmp_path)
    assert result.returncode != 0
    assert "no characterisation" in result.stderr
    assert libraries(tmp_path) == []


@pytest.mark.parametrize(
    "name, old, new",
    [
        ("short row", r"(rise_delay_ps \{\{)(\S+) ", r"\g<1>"),
        ("nan", r"(fall_delay_ps \{\{)(\S+)", r"\g<1>nan"),
        ("garbled number", r"(rise_slew_ps \{\{)(\S+)", r"\g<1>7.2x"),
        ("negative delay", r"(fall_delay_ps \{\{)(\S+)", r"\g<1>-3.1"),
        ("index not rising", r"slews_ps \{(\S+) ", r"slews_ps {99 "),
        ("two loads", r"loads_ff \{(\S+) (\S+) ", r"loads_ff {"),
        ("missing table", r"\n\s+fall_slew_ps [^\n]*", ""),
        ("missing energy", r"\n\s+energy_fj [^\n]*", ""),
        ("cut short", r"(?s)table_Y_N.*", "table_Y_N {"),
    ],
)
def test_garbled_characterisation_writes_no_liberty(name, old, new, built, tmp_path):
    copy_inputs(built, tmp_path)
    path = tmp_path / "build" / "char" / "ss" / "cml_buf.tcl"
    garbled, count = re.subn(old, new, path.read_text(), count=1)
    assert count == 1, f"the pattern for {name} found nothing"
    path.write_text(garbled)
    result = write_liberty(tmp_path)
    assert result.returncode != 0
    assert libraries(tmp_path) == []


# Verilog


def write_verilog(folder):
    print(f"running verilog.tcl in {folder}")
    result = subprocess.run(["tclsh", str(ROOT / "gen" / "verilog.tcl"), *CELLS], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout.strip(), result.stderr.strip())
    return result


def test_specify_delays_are_the_middle_of_the_tt_tables(built, tmp_path):
    copy_inputs(built, tmp_path)
    assert write_liberty(tmp_path).returncode == 0
    assert write_verilog(tmp_path).returncode == 0
    model = (tmp_path / "build" / "verilog" / "cml_buf.v").read_text()
    char = (built / "char" / "tt" / "cml_buf.tcl").read_text()
    slews = re.search(r"slews_ps \{([^}]*)\}", char).group(1).split()
    loads = re.search(r"loads_ff \{([^}]*)\}", char).group(1).split()
    row, column = len(slews) // 2, len(loads) // 2
    table = re.search(r"table_Y \{(.*?)\n    \}", char, re.S).group(1)
    expected = []
    for key in ("rise_delay_ps", "fall_delay_ps"):
        rows = re.findall(r"\{([^{}]*)\}", re.search(rf"{key} \{{(.*)\}}", table).group(1))
        expected.append(float(rows[row].split()[column]))
    found = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", model)
    print(f"specify {found.group(0)}, tables at slew {slews[row]} ps and load {loads[column]} fF: {expected}")
    assert [float(found.group(1)), float(found.group(2))] == pytest.approx(expected, abs=0.001)
    assert "assign Y_N = ~A;" in model


@pytest.mark.parametrize("old, new", [("cell (cml_buf)", "cell (cml_nocell)"), ("library (", "library ( (")])
def test_garbled_liberty_writes_no_verilog(old, new, built, tmp_path):
    copy_inputs(built, tmp_path)
    assert write_liberty(tmp_path).returncode == 0
    path = tmp_path / "build" / "lib" / "weft_cml_tt.lib"
    path.write_text(path.read_text().replace(old, new, 1))
    result = write_verilog(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "build" / "verilog").exists()
