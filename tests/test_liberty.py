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
        ("missing fall energy of A_N", r"(energy_fj \{A \{[^}]*\} A_N \{rise \S+) fall \S+", r"\g<1>"),
        ("missing rise capacitance", r"\n\s+rise_capacitance_ff [^\n]*", ""),
        ("garbled fall capacitance", r"(fall_capacitance_ff \{A )(\S+)", r"\g<1>7.1q"),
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


def char_tables(text, table):
    slews = [float(word) for word in re.search(r"slews_ps \{([^}]*)\}", text).group(1).split()]
    loads = [float(word) for word in re.search(r"loads_ff \{([^}]*)\}", text).group(1).split()]
    block = re.search(rf"table_{table} \{{(.*?)\n    \}}", text, re.S).group(1)
    tables = {}
    for key in ("rise_delay_ps", "fall_delay_ps"):
        rows = re.findall(r"\{([^{}]*)\}", re.search(rf"{key} \{{(.*)\}}", block).group(1))
        tables[key] = [[float(word) for word in row.split()] for row in rows]
    return slews, loads, tables


def bilinear(slews, loads, rows, slew, load):
    i = next(k for k in range(len(slews) - 1) if slews[k] <= slew <= slews[k + 1])
    j = next(k for k in range(len(loads) - 1) if loads[k] <= load <= loads[k + 1])
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + (1 - u) * v * rows[i][j + 1]
            + u * (1 - v) * rows[i + 1][j] + u * v * rows[i + 1][j + 1])


def edit_table_rows(text, edit):
    """Apply an edit to every table row of a characterisation, and to nothing else."""
    head, rest = text.split("    table_", 1)
    tables, tail = rest.split("    capacitance_ff", 1)
    tables = re.sub(r"\{([\d. ]+)\}", lambda match: "{" + " ".join(edit(match.group(1).split())) + "}", tables)
    return head + "    table_" + tables + "    capacitance_ff" + tail


def specify_against_tables(folder):
    """Return the stated point, the specify delays of A to Y and the tables' values there and at the middle index."""
    model = (folder / "build" / "verilog" / "cml_buf.v").read_text()
    point = re.search(r"specify delays at (\S+) ps input slew and (\S+) fF load$", model.splitlines()[0])
    assert point, f"the title line states no specify point: {model.splitlines()[0]}"
    slew, load = float(point.group(1)), float(point.group(2))
    slews, loads, tables = char_tables((folder / "build" / "char" / "tt" / "cml_buf.tcl").read_text(), "Y")
    found = re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", model)
    specify = [float(found.group(1)), float(found.group(2))]
    expected = [bilinear(slews, loads, tables[key], slew, load) for key in ("rise_delay_ps", "fall_delay_ps")]
    middle = [tables[key][len(slews) // 2][len(loads) // 2] for key in ("rise_delay_ps", "fall_delay_ps")]
    print(f"point {slew} ps, {load} fF on {slews} by {loads}: specify {specify}, tables {expected}, middle {middle}")
    return (slew, load), specify, expected, middle


def test_specify_delays_are_the_tables_at_the_stated_point(built, tmp_path):
    copy_inputs(built, tmp_path)
    assert write_liberty(tmp_path).returncode == 0
    assert write_verilog(tmp_path).returncode == 0
    (slew, load), specify, expected, middle = specify_against_tables(tmp_path)
    capacitance = float(re.search(r"pin \(A\) \{\s+direction : input ;\s+capacitance : (\S+) ;",
                                  (tmp_path / "build" / "lib" / "weft_cml_tt.lib").read_text()).group(1))
    assert load == pytest.approx(20 + 2 * capacitance * 1000, abs=0.01)
    assert slew == float(re.search(r"nominal \{slew_ps (\S+)", (built / "char" / "tt" / "cml_buf.tcl").read_text()).group(1))
    assert specify == pytest.approx(expected, abs=0.0015)
    assert "assign Y_N = ~A;" in (tmp_path / "build" / "verilog" / "cml_buf.v").read_text()


def test_specify_point_holds_on_a_grid_of_another_length(built, tmp_path):
    # Add a load column, so the middle index moves, and the middle entry is no longer the stated point's value
    copy_inputs(built, tmp_path)
    path = tmp_path / "build" / "char" / "tt" / "cml_buf.tcl"
    text = path.read_text()
    loads = re.search(r"loads_ff \{([^}]*)\}", text).group(1).split()
    text = text.replace(f"loads_ff {{{' '.join(loads)}}}", f"loads_ff {{{' '.join(loads)} 400}}", 1)
    text = edit_table_rows(text, lambda row: row + ["99.000"])
    path.write_text(text)
    assert write_liberty(tmp_path).returncode == 0
    assert write_verilog(tmp_path).returncode == 0
    _, specify, expected, middle = specify_against_tables(tmp_path)
    assert specify == pytest.approx(expected, abs=0.0015)
    assert abs(middle[0] - expected[0]) > 0.01 or abs(middle[1] - expected[1]) > 0.01


def test_specify_point_outside_the_index_writes_no_verilog(built, tmp_path):
    # Drop the loads from 35.4 fF up, so the delay row's load (20 fF and two inputs of about 7.7 fF) lies past the index
    copy_inputs(built, tmp_path)
    path = tmp_path / "build" / "char" / "tt" / "cml_buf.tcl"
    text = path.read_text()
    loads = re.search(r"loads_ff \{([^}]*)\}", text).group(1).split()
    keep = [k for k, load in enumerate(loads) if float(load) < 35.4]
    assert len(keep) >= 3, f"too few loads below 35.4 fF in {loads}"
    text = text.replace(f"loads_ff {{{' '.join(loads)}}}", f"loads_ff {{{' '.join(loads[k] for k in keep)}}}", 1)
    text = edit_table_rows(text, lambda row: [row[k] for k in keep])
    path.write_text(text)
    assert write_liberty(tmp_path).returncode == 0
    result = write_verilog(tmp_path)
    assert result.returncode != 0
    assert "does not hold" in result.stderr
    assert not (tmp_path / "build" / "verilog").exists()


def test_complementary_pin_carries_the_swapped_energy(built, tmp_path):
    copy_inputs(built, tmp_path)
    assert write_liberty(tmp_path).returncode == 0
    text = (tmp_path / "build" / "lib" / "weft_cml_tt.lib").read_text()
    energy = {}
    for pin in ("A", "A_N"):
        block = re.search(rf"pin \({pin}\) \{{(.*?)\n    \}}", text, re.S).group(1)
        energy[pin] = [float(value) for value in re.findall(r'_power \(scalar\) \{\s+values \("(\S+)"\)', block)]
        assert re.search(r"rise_capacitance : \S+ ;", block) and re.search(r"fall_capacitance : \S+ ;", block)
    char = (built / "char" / "tt" / "cml_buf.tcl").read_text()
    rise, fall = (float(value) for value in re.search(r"energy_fj \{A \{rise (\S+) fall (\S+)\}", char).groups())
    print(f"Liberty energy {energy}, characterised A rise {rise} fJ and fall {fall} fJ")
    assert energy["A"] == pytest.approx([rise * 1e-3, fall * 1e-3])
    assert energy["A_N"] == pytest.approx([fall * 1e-3, rise * 1e-3])
    assert rise != fall


@pytest.mark.parametrize("old, new", [("cell (cml_buf)", "cell (cml_nocell)"), ("library (", "library ( (")])
def test_garbled_liberty_writes_no_verilog(old, new, built, tmp_path):
    copy_inputs(built, tmp_path)
    assert write_liberty(tmp_path).returncode == 0
    path = tmp_path / "build" / "lib" / "weft_cml_tt.lib"
    path.write_text(path.read_text().replace(old, new, 1))
    result = write_verilog(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "build" / "verilog").exists()
