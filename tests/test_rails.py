# Rail-current check of the routed block

import subprocess

import pytest

from conftest import ROOT, kit_environment

SCRIPT = ROOT / "block" / "rails.tcl"
CASES = ROOT / "tests" / "cases" / "block"
RATING_MA = 2.77
WIDTH = {"cml_buf": 19.20, "cml_bias": 111.84}
ROW_Y = {0: (0, "N"), 1: (18900, "FS")}


def run_rails(block, char, size, pdk="ihp-sg13g2"):
    environment = kit_environment(pdk)
    environment.update(WEFT_BLOCK=str(block), WEFT_CHAR=str(char), WEFT_SIZE=str(size))
    print(f"running rails.tcl on {block.name}")
    result = subprocess.run(
        ["openroad", "-exit", "-no_init", str(SCRIPT)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith("rails:")))
    return result


def segments(output):
    """Return (net, y, xl, xr, mA) for every segment line, in the printed order."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words[:2] == ["rails:", "segment"]:
            rows.append((words[2], float(words[4]), float(words[6]), float(words[7]), float(words[9])))
    return rows


def write_char(folder, currents):
    """Write tt and ss characterisation files whose larger supply current is the given one, in mA."""
    for corner, vdd, share in (("tt", 2.5, 1.0), ("ss", 2.375, 0.8)):
        (folder / corner).mkdir(parents=True, exist_ok=True)
        for master, current in currents.items():
            power = current * share * vdd * 1000
            static = f"{{A&!A_N {power:.4f} !A&A_N {power:.4f}}}" if master == "cml_buf" else f"{power:.4f}"
            text = f"set char {{\n    cell {master}\n    corner {corner}\n    vdd {vdd}\n    static_uw {static}\n}}\n"
            (folder / corner / f"{master}.tcl").write_text(text)


def write_block(path, cells, vcc_straps, vee_straps, width=120.0, landed=True):
    """Write a two-row DEF, the second row flipped, with cells given as (name, master, x um, row)."""
    sites = round(width / 0.48)
    right = round(width * 1000)
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN rails_case ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        f"DIEAREA ( 0 0 ) ( {right} 37800 ) ;",
        f"ROW row0 weft_cml 0 0 N DO {sites} BY 1 STEP 480 0 ;",
        f"ROW row1 weft_cml 0 18900 FS DO {sites} BY 1 STEP 480 0 ;",
        f"COMPONENTS {len(cells)} ;",
    ]
    for name, master, x, row in cells:
        y, orientation = ROW_Y[row]
        lines.append(f"- {name} {master} + PLACED ( {round(x * 1000)} {y} ) {orientation} ;")
    lines += ["END COMPONENTS", "SPECIALNETS 2 ;"]
    for net, rails, straps, use in (("VCC", [18900], vcc_straps, "POWER"), ("VEE", [0, 37800], vee_straps, "GROUND")):
        wires = []
        for y in rails:
            for layer in ("Metal1", "Metal3"):
                wires.append(f"{layer} 2400 + SHAPE FOLLOWPIN ( 0 {y} ) ( {right} {y} )")
        for x in straps:
            wires.append(f"Metal5 2000 + SHAPE STRIPE ( {round(x * 1000)} 0 ) ( {round(x * 1000)} 37800 )")
            for y in rails if landed else []:
                wires.append(f"Metal3 0 + SHAPE STRIPE ( {round(x * 1000)} {y} ) Via3_YX")
                wires.append(f"Metal4 0 + SHAPE STRIPE ( {round(x * 1000)} {y} ) Via4_YX")
        lines.append(f"- {net} ( * {net} ) + USE {use}")
        lines.append("  + ROUTED " + "\n  NEW ".join(wires) + " ;")
    lines += ["END SPECIALNETS", "END DESIGN", ""]
    path.write_text("\n".join(lines))
    return path


def centred(name, master, centre, row):
    return (name, master, centre - WIDTH[master] / 2, row)


def test_one_segment_matches_a_hand_calculation(tmp_path):
    result = run_rails(CASES / "rails_chain.def", CASES / "char", tmp_path / "size")
    assert result.returncode == 0, result.stdout

    # cml_buf draws 2000 uW / 2.5 V = 0.8 mA at tt (ss 1425 uW / 2.375 V = 0.6 mA)
    # buf0 is centred at 24.0 + 9.6 = 33.6 um in row0, buf1 at 60.0 + 9.6 = 69.6 um in the flipped row1,
    # and both hang on the shared VCC rail between the straps at 10 and 110 um.
    to_left = 0.8 * (110 - 33.6) / 100 + 0.8 * (110 - 69.6) / 100
    to_right = 2 * 0.8 - to_left
    expected = max(to_left, to_right)
    print(f"hand calculation: {to_left:.4f} mA to the left strap, {to_right:.4f} mA to the right")
    found = [row for row in segments(result.stdout) if row[:4] == ("VCC", 18.9, 10.0, 110.0)]
    assert len(found) == 1
    assert found[0][4] == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(0.9344, abs=1e-4)


def test_abutted_block_segment_matches_a_hand_calculation(tmp_path):
    # The abutted and filled chain block that block/pnr.tcl wrote, with the fixture's 0.8 mA for cml_buf.
    # On the second row's VEE rail at y = 56.70 um, the straps at 30.05 and 70.05 um hold stage11
    # (centred at 29.76 + 9.60 = 39.36 um) and stage10 (58.56 um). Fill cells draw nothing.
    result = run_rails(CASES / "rails_abutted.def", CASES / "char", tmp_path / "size")
    assert result.returncode == 0, result.stdout
    to_left = 0.8 * (70.05 - 39.36) / 40 + 0.8 * (70.05 - 58.56) / 40
    expected = max(to_left, abs(to_left - 0.8), abs(to_left - 1.6))
    print(f"hand calculation: {to_left:.4f} mA to the strap at 30.05 um, worst {expected:.4f} mA")
    found = [row for row in segments(result.stdout) if row[:4] == ("VEE", 56.7, 30.05, 70.05)]
    assert len(found) == 1
    assert found[0][4] == pytest.approx(expected, abs=1e-4)
    assert expected == pytest.approx(0.8436, abs=1e-4)


@pytest.mark.parametrize("current, passes", [(1.3875, False), (1.3825, True)])
def test_segment_near_the_rating(tmp_path, current, passes):
    # Two cml_buf, one in each row, both left of the first VCC strap, load the shared rail with twice their current
    write_char(tmp_path / "char", {"cml_buf": current})
    cells = [centred("buf0", "cml_buf", 9.6, 0), centred("buf1", "cml_buf", 9.6, 1)]
    block = write_block(tmp_path / "near.def", cells, vcc_straps=[30.0, 110.0], vee_straps=[40.0, 100.0])
    result = run_rails(block, tmp_path / "char", tmp_path / "size")
    worst = segments(result.stdout)[0]
    print(f"worst segment {worst}, expected {2 * current:.4f} mA against {RATING_MA} mA")
    assert worst[:4] == ("VCC", 18.9, 0.0, 30.0)
    assert worst[4] == pytest.approx(2 * current, abs=1e-4)
    assert (result.returncode == 0) == passes
    assert ("rails: PASS" in result.stdout) == passes


def test_cells_bunched_at_one_strap_fail(tmp_path):
    # 3.2 mA within 10 um of a strap, straps 100 um apart: half the sum between the straps would pass
    write_char(tmp_path / "char", {"cml_buf": 1.6})
    cells = [centred("buf0", "cml_buf", 19.68, 0), centred("buf1", "cml_buf", 19.68, 1)]
    block = write_block(tmp_path / "bunched.def", cells, vcc_straps=[10.0, 110.0], vee_straps=[14.0, 114.0])
    result = run_rails(block, tmp_path / "char", tmp_path / "size")
    expected = 3.2 * (110 - 19.68) / 100
    print(f"half the sum would be {3.2 / 2:.2f} mA, the resistor line gives {expected:.4f} mA")
    assert 3.2 / 2 < RATING_MA < expected
    assert result.returncode != 0
    assert segments(result.stdout)[0][:4] == ("VCC", 18.9, 10.0, 110.0)
    assert segments(result.stdout)[0][4] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("order", ["bias first", "buf first"])
def test_worst_segment_does_not_depend_on_order(tmp_path, order):
    # Each cell sits at the middle of its own segment, so each strap takes half its current
    write_char(tmp_path / "char", {"cml_buf": 1.0, "cml_bias": 6.0})
    masters = ["cml_bias", "cml_buf"] if order == "bias first" else ["cml_buf", "cml_bias"]
    cells = [centred(f"cell{i}", master, centre, 0) for i, (master, centre) in enumerate(zip(masters, [70.0, 190.0]))]
    block = write_block(
        tmp_path / "order.def", cells, vcc_straps=[10.0, 130.0, 250.0], vee_straps=[14.0, 134.0, 254.0], width=260.0
    )
    result = run_rails(block, tmp_path / "char", tmp_path / "size")
    rail = [row for row in segments(result.stdout) if row[0] == "VCC"]
    bias_segment = (10.0, 130.0) if order == "bias first" else (130.0, 250.0)
    buf_segment = (130.0, 250.0) if order == "bias first" else (10.0, 130.0)
    assert rail[0][2:4] == bias_segment
    assert rail[0][4] == pytest.approx(3.0, abs=1e-4)
    assert [row[4] for row in rail if row[2:4] == buf_segment] == [pytest.approx(0.5, abs=1e-4)]
    assert result.returncode != 0


def test_size_file_stands_in_for_a_missing_characterisation(tmp_path):
    (tmp_path / "size").mkdir()
    for master, tail in (("cml_buf", 0.75), ("cml_bias", 1.25)):
        (tmp_path / "size" / f"{master}.tcl").write_text(f"set size [dict create \\\n    cell {master} \\\n    tail_ma {tail} \\\n]\n")
    result = run_rails(CASES / "rails_chain.def", tmp_path / "char", tmp_path / "size")
    assert result.returncode == 0, result.stdout
    assert "cml_buf draws 0.7500 mA from the size file's tail current" in result.stdout
    assert ("VCC", 18.9, 110.0, 249.6, 1.25) in segments(result.stdout)


def test_odb_input_gives_the_same_segments(tmp_path):
    tech = f"{kit_environment()['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    lefs = [tech, ROOT / "lef" / "weft_cml_site.lef", *sorted((ROOT / "lef").glob("cml_*.lef"))]
    script = tmp_path / "write.tcl"
    script.write_text("".join(f"read_lef {lef}\n" for lef in lefs) + f"read_def {CASES / 'rails_chain.def'}\nwrite_db {tmp_path / 'chain.odb'}\n")
    subprocess.run(["openroad", "-exit", "-no_init", str(script)], env=kit_environment(), check=True, capture_output=True, timeout=120)
    from_def = run_rails(CASES / "rails_chain.def", CASES / "char", tmp_path / "size")
    from_odb = run_rails(tmp_path / "chain.odb", CASES / "char", tmp_path / "size")
    assert from_odb.returncode == 0
    assert segments(from_odb.stdout) == segments(from_def.stdout)


def test_other_kit_fails(tmp_path):
    result = run_rails(CASES / "rails_chain.def", CASES / "char", tmp_path / "size", pdk="nokit")
    assert result.returncode != 0
    assert "rails: FAIL PDK must be ihp-sg13g2" in result.stdout


def test_missing_def_fails(tmp_path):
    result = run_rails(tmp_path / "absent.def", CASES / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "rails: FAIL cannot read block" in result.stdout


@pytest.mark.parametrize("cut", ["truncated", "bad point", "unknown master"])
def test_garbled_def_fails(tmp_path, cut):
    text = original = (CASES / "rails_chain.def").read_text()
    if cut == "truncated":
        text = text[: text.index("- buf0")]
    elif cut == "bad point":
        text = text.replace("( 24000 0 ) N", "( 24000 ) N")
    else:
        text = text.replace("buf0 cml_buf", "buf0 cml_buff")
    assert text != original
    block = tmp_path / "garbled.def"
    block.write_text(text)
    result = run_rails(block, CASES / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "rails: FAIL cannot parse" in result.stdout


def test_missing_cell_current_fails(tmp_path):
    write_char(tmp_path / "char", {"cml_bias": 1.0})
    result = run_rails(CASES / "rails_chain.def", tmp_path / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "rails: FAIL no supply current for cml_buf" in result.stdout


@pytest.mark.parametrize("text", ["set char {\n    vdd 2.5\n}\n", "set char {\n    vdd 2.5\n    static_uw {A 2000 B}\n}\n", "set char {vdd\n"])
def test_garbled_char_file_fails(tmp_path, text):
    write_char(tmp_path / "char", {"cml_bias": 1.0, "cml_buf": 0.8})
    (tmp_path / "char" / "ss" / "cml_buf.tcl").write_text(text)
    result = run_rails(CASES / "rails_chain.def", tmp_path / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "rails: FAIL unreadable" in result.stdout


def test_garbled_size_file_fails(tmp_path):
    (tmp_path / "size").mkdir()
    for master in ("cml_buf", "cml_bias"):
        (tmp_path / "size" / f"{master}.tcl").write_text("set size [dict create tail_ma none]\n")
    result = run_rails(CASES / "rails_chain.def", tmp_path / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "rails: FAIL unreadable" in result.stdout


def test_block_without_straps_fails(tmp_path):
    write_char(tmp_path / "char", {"cml_buf": 0.8})
    block = write_block(tmp_path / "bare.def", [centred("buf0", "cml_buf", 40.0, 0)], vcc_straps=[], vee_straps=[])
    result = run_rails(block, tmp_path / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "rails: FAIL no Metal5 straps" in result.stdout


def test_rail_without_its_own_strap_fails(tmp_path):
    write_char(tmp_path / "char", {"cml_buf": 0.8})
    block = write_block(tmp_path / "half.def", [centred("buf0", "cml_buf", 40.0, 0)], vcc_straps=[], vee_straps=[20.0])
    result = run_rails(block, tmp_path / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "rails: FAIL no Metal5 strap crosses the VCC rail" in result.stdout


def test_strap_without_its_via_stack_fails(tmp_path):
    write_char(tmp_path / "char", {"cml_buf": 0.8})
    cells = [centred("buf0", "cml_buf", 40.0, 0)]
    block = write_block(tmp_path / "floating.def", cells, vcc_straps=[10.0], vee_straps=[20.0], landed=False)
    result = run_rails(block, tmp_path / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "does not land on the rail" in result.stdout


def test_block_without_rows_fails(tmp_path):
    text = "".join(line for line in (CASES / "rails_chain.def").read_text().splitlines(True) if not line.startswith("ROW "))
    block = tmp_path / "rowless.def"
    block.write_text(text)
    result = run_rails(block, CASES / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "rails: FAIL no rows" in result.stdout


def test_cell_on_the_wrong_rail_fails(tmp_path):
    # An unflipped cell in the flipped row puts its VEE pin on the shared VCC rail
    text = (CASES / "rails_chain.def").read_text().replace("( 60000 18900 ) FS", "( 60000 18900 ) N")
    block = tmp_path / "unflipped.def"
    block.write_text(text)
    result = run_rails(block, CASES / "char", tmp_path / "size")
    assert result.returncode != 0
    assert "does not sit on a" in result.stdout
