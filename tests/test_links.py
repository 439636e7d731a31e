# Link-balance report of the routed block

import subprocess

import pytest

from conftest import ROOT, kit_environment

SCRIPT = ROOT / "block" / "links.tcl"
CASES = ROOT / "tests" / "cases" / "block"
LENGTH_LIMIT_UM = 1.0

# Metal2 and Metal3 from the technology LEF: default width, CPERSQDIST (pF/um2), EDGECAPACITANCE (pF/um)
METAL2 = (0.20, 1.81e-5, 4.47e-5)
METAL3 = (0.20, 1.20e-5, 4.48e-5)


def run_links(block, pdk="ihp-sg13g2"):
    environment = kit_environment(pdk)
    environment["WEFT_BLOCK"] = str(block)
    print(f"running links.tcl on {block.name}")
    result = subprocess.run(
        ["openroad", "-exit", "-no_init", str(SCRIPT)],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        timeout=120,
    )
    print("\n".join(line for line in result.stdout.splitlines() if line.startswith("links:")))
    return result


def links(output):
    """Return {link: (true leg, complement leg, difference)}, each leg as (um, vias, fF)."""
    rows = {}
    for line in output.splitlines():
        words = line.split()
        if words[:2] == ["links:", "link"]:
            true = (float(words[4]), int(words[6]), float(words[8]))
            complement = (float(words[11]), int(words[13]), float(words[15]))
            difference = (float(words[18]), int(words[20]), float(words[22]))
            rows[words[2]] = (true, complement, difference)
    return rows


def route(x_start, x_end, track, start, drop, extra_via=False):
    """Route a leg up Metal2 from the start, across Metal3 at the track and down Metal2 to the drop, in um."""
    def dbu(value):
        return round(value * 1000)
    text = (
        f"Metal2 ( {dbu(x_start)} {dbu(start)} ) ( * {dbu(track)} ) Via2_YX\n"
        f"    NEW Metal3 ( {dbu(x_start)} {dbu(track)} ) ( {dbu(x_end)} * ) Via2_YX\n"
        f"    NEW Metal2 ( {dbu(x_end)} {dbu(track)} ) ( * {dbu(drop)} )"
    )
    return text + (" Via1_XX" if extra_via else "")


def write_block(path, nets):
    """Write one row of cml_bias and two cml_buf with the given {net: (pins, route or None)}.

    The routes need not meet the pins, because the report measures the wires alone.
    """
    lines = [
        "VERSION 5.8 ;",
        'DIVIDERCHAR "/" ;',
        'BUSBITCHARS "[]" ;',
        "DESIGN links_case ;",
        "UNITS DISTANCE MICRONS 1000 ;",
        "DIEAREA ( 0 0 ) ( 120000 18900 ) ;",
        "ROW row0 weft_cml 0 0 N DO 250 BY 1 STEP 480 0 ;",
        "COMPONENTS 3 ;",
        "- bias0 cml_bias + PLACED ( 0 0 ) N ;",
        "- buf0 cml_buf + PLACED ( 12480 0 ) N ;",
        "- buf1 cml_buf + PLACED ( 36480 0 ) N ;",
        "END COMPONENTS",
        f"NETS {len(nets)} ;",
    ]
    for name, (pins, wires) in nets.items():
        lines.append(f"- {name} {pins}" + (f"\n  + ROUTED {wires}" if wires else "") + " ;")
    lines += ["END NETS", "END DESIGN", ""]
    path.write_text("\n".join(lines))
    return path


def true_leg(extra=0.0, extra_via=False):
    return route(24.96, 42.72, 16.0, 13.0, 9.0 - extra, extra_via)


def complement_leg(extra=0.0, extra_via=False):
    return route(19.20, 36.96, 16.48, 13.48, 9.48 - extra, extra_via)


def pair(true_route, complement_route):
    return {
        "l0": ("( buf0 Y ) ( buf1 A )", true_route),
        "l0_N": ("( buf0 Y_N ) ( buf1 A_N )", complement_route),
    }


def test_one_leg_matches_a_hand_calculation():
    result = run_links(CASES / "links_chain.def")
    true, complement, difference = links(result.stdout)["l0"]

    # l0 runs 3.00 um of Metal2 up, 22.08 um of Metal3 across and 7.00 um of Metal2 down, with two Via2
    metal2 = 3.00 + 7.00
    metal3 = 42.72 - 20.64
    capacitance = sum(
        1000 * length * (area * width + 2 * edge) for length, (width, area, edge) in ((metal2, METAL2), (metal3, METAL3))
    )
    print(f"hand calculation: {metal2 + metal3:.3f} um, 2 vias, {capacitance:.3f} fF")
    assert true[0] == pytest.approx(metal2 + metal3, abs=1e-3)
    assert true[1] == 2
    assert true[2] == pytest.approx(capacitance, abs=2e-3)
    assert capacitance == pytest.approx(2.962, abs=1e-3)

    # l0_N climbs 0.48 um higher to the next track and runs 25.92 um across, so the link fails
    assert complement[0] == pytest.approx(3.48 + 25.92 + 7.48, abs=1e-3)
    assert difference[:2] == (pytest.approx(4.80, abs=1e-3), 0)
    assert result.returncode != 0


@pytest.mark.parametrize("extra, passes", [(1.1, False), (0.9, True)])
@pytest.mark.parametrize("longer", ["true", "complement"])
def test_length_difference_near_the_limit(tmp_path, extra, passes, longer):
    if longer == "true":
        nets = pair(true_leg(extra), complement_leg())
    else:
        nets = pair(true_leg(), complement_leg(extra))
    result = run_links(write_block(tmp_path / "near.def", nets))
    true, complement, difference = links(result.stdout)["l0"]
    print(f"legs {true[0]:.3f} um and {complement[0]:.3f} um, {extra} um more on the {longer} leg")
    assert (true[0] > complement[0]) == (longer == "true")
    assert difference == (pytest.approx(extra, abs=1e-3), 0, pytest.approx(abs(true[2] - complement[2]), abs=2e-3))
    assert (result.returncode == 0) == passes
    assert ("links: PASS" in result.stdout) == passes


def test_via_more_fails(tmp_path):
    result = run_links(write_block(tmp_path / "via.def", pair(true_leg(), complement_leg(extra_via=True))))
    true, complement, difference = links(result.stdout)["l0"]
    assert true[0] == pytest.approx(complement[0], abs=1e-3)
    assert (true[1], complement[1]) == (2, 3)
    assert result.returncode != 0


@pytest.mark.parametrize("order", ["l1 worse", "l2 worse"])
def test_worst_link_does_not_depend_on_order(tmp_path, order):
    bad, good = (0.6, 0.2) if order == "l1 worse" else (0.2, 0.6)
    nets = {
        "l1": ("( buf0 Y ) ( buf1 A )", true_leg(bad)),
        "l1_N": ("( buf0 Y_N ) ( buf1 A_N )", complement_leg()),
        "l2": ("( buf1 Y )", route(48.96, 66.72, 17.0, 13.0, 10.0 - good)),
        "l2_N": ("( buf1 Y_N )", route(43.20, 60.96, 17.48, 13.48, 10.48)),
    }
    result = run_links(write_block(tmp_path / "order.def", nets))
    rows = links(result.stdout)
    worse = "l1" if order == "l1 worse" else "l2"
    printed = [line.split()[2] for line in result.stdout.splitlines() if line.startswith("links: link ")]
    assert printed[0] == worse
    assert rows[worse][2][0] == pytest.approx(0.6, abs=1e-3)
    assert result.returncode == 0
    assert f"worst {worse}," in result.stdout


def test_missing_complement_fails(tmp_path):
    nets = pair(true_leg(), None)
    del nets["l0_N"]
    result = run_links(write_block(tmp_path / "half.def", nets))
    assert result.returncode != 0
    assert "links: FAIL link l0 has no net l0_N" in result.stdout


def test_missing_true_leg_fails(tmp_path):
    nets = pair(None, complement_leg())
    del nets["l0"]
    result = run_links(write_block(tmp_path / "half.def", nets))
    assert result.returncode != 0
    assert "links: FAIL link l0 has no net l0" in result.stdout


def test_unrouted_leg_fails(tmp_path):
    result = run_links(write_block(tmp_path / "open.def", pair(true_leg(), None)))
    assert result.returncode != 0
    assert "links: FAIL l0_N is not routed" in result.stdout


def test_block_without_links_fails(tmp_path):
    result = run_links(write_block(tmp_path / "empty.def", {"vbn0": ("( bias0 VBN ) ( buf0 VBN )", None)}))
    assert result.returncode != 0
    assert "links: FAIL no differential links" in result.stdout


def test_other_kit_fails():
    result = run_links(CASES / "links_chain.def", pdk="nokit")
    assert result.returncode != 0
    assert "links: FAIL PDK must be ihp-sg13g2" in result.stdout


def test_missing_def_fails(tmp_path):
    result = run_links(tmp_path / "absent.def")
    assert result.returncode != 0
    assert "links: FAIL cannot read block" in result.stdout


@pytest.mark.parametrize("cut", ["truncated", "bad via", "unknown layer"])
def test_garbled_def_fails(tmp_path, cut):
    text = original = (CASES / "links_chain.def").read_text()
    if cut == "truncated":
        text = text[: text.index("- l0_N")]
    elif cut == "bad via":
        text = text.replace("( * 16000 ) Via2_YX", "( * 16000 ) Via9_YX")
    else:
        text = text.replace("NEW Metal3 ( 20640", "NEW Metal33 ( 20640")
    assert text != original
    block = tmp_path / "garbled.def"
    block.write_text(text)
    result = run_links(block)
    assert result.returncode != 0
    assert "links: FAIL cannot parse" in result.stdout


def test_odb_input_gives_the_same_links(tmp_path):
    tech = f"{kit_environment()['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
    lefs = [tech, ROOT / "lef" / "weft_cml_site.lef", *sorted((ROOT / "lef").glob("cml_*.lef"))]
    script = tmp_path / "write.tcl"
    script.write_text("".join(f"read_lef {lef}\n" for lef in lefs) + f"read_def {CASES / 'links_chain.def'}\nwrite_db {tmp_path / 'chain.odb'}\n")
    subprocess.run(["openroad", "-exit", "-no_init", str(script)], env=kit_environment(), check=True, capture_output=True, timeout=120)
    from_def = run_links(CASES / "links_chain.def")
    from_odb = run_links(tmp_path / "chain.odb")
    assert links(from_odb.stdout) == links(from_def.stdout)
    assert from_odb.returncode == from_def.returncode != 0
