# Delay, skew and sensitivity of the cml_buf delay chains

import re
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "timing.tcl"
DECK = ROOT / "benches" / "cml_buf_chains.sp"
CHAINS = ["nominal", "vcc_high", "vcc_low", "vbn_high", "vbn_low"]
NAMES = ["y_nominal", "y_n_nominal"] + [f"{kind}_{chain}" for chain in CHAINS for kind in ("in", "out")]
PS = 1e-12
NS = 1e-9
END = 3 * NS
LOW, HIGH = 2.2, 2.5


def ramps(corners):
    """Return a function of time through (time, value) corners, flat outside them."""

    def value(time):
        if time <= corners[0][0]:
            return corners[0][1]
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if time <= t1:
                return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        return corners[-1][1]

    return value


def edges(crossings, low, high, width=20 * PS):
    """Return a signal that crosses the middle of low and high at each (time, rising) in turn."""
    start = low if crossings[0][1] else high
    corners = [(0.0, start)]
    for time, rising in crossings:
        before, after = (low, high) if rising else (high, low)
        corners += [(time - width / 2, before), (time + width / 2, after)]
    return ramps(corners)


def table(signals, names=None, step=PS, end=END, header=None):
    names = names or list(signals)
    lines = [" " + (header or " ".join(["time", *names]))]
    for k in range(round(end / step) + 1):
        time = k * step
        values = [time] + [signals[name](time) if callable(signals[name]) else signals[name] for name in names]
        lines.append(" " + " ".join(f"{value:.7e}" if isinstance(value, float) else str(value) for value in values))
    return "\n".join(lines) + "\n"


def chains(delays=None, skews=(0.5, 0.5), rising_first=True, first=1 * NS, second=2 * NS):
    """Return the signals of five chains, each a dict of its output rising and falling delays in ps."""
    delays = {chain: (12.0, 12.5) for chain in CHAINS} | (delays or {})
    inputs = [(first, rising_first), (second, not rising_first)]
    signals = {}
    for chain in CHAINS:
        rise, fall = delays[chain]
        outputs = [(time + (rise if rising else fall) * PS, rising) for time, rising in inputs]
        signals[f"in_{chain}"] = edges(inputs, -0.3, 0.3)
        signals[f"out_{chain}"] = edges(outputs, -0.3, 0.3)
    rise_skew, fall_skew = skews
    outputs = [(time + (delays["nominal"][0] if rising else delays["nominal"][1]) * PS, rising) for time, rising in inputs]
    legs_y = [(time + (rise_skew if rising else fall_skew) * PS / 2, rising) for time, rising in outputs]
    legs_y_n = [(time - (rise_skew if rising else fall_skew) * PS / 2, not rising) for time, rising in outputs]
    signals["y_nominal"] = edges(legs_y, LOW, HIGH)
    signals["y_n_nominal"] = edges(legs_y_n, LOW, HIGH)
    y, y_n = signals["y_nominal"], signals["y_n_nominal"]
    signals["out_nominal"] = lambda time: y(time) - y_n(time)
    return signals


def timing(tmp_path, text, *arguments):
    path = tmp_path / "timing.dat"
    if text is not None:
        path.write_text(text)
    result = subprocess.run(
        ["tclsh", str(SCRIPT), "-file", str(path), *arguments], capture_output=True, text=True, timeout=60
    )
    print(f"timing.tcl {' '.join(arguments)} -> exit {result.returncode}")
    print(result.stdout.strip())
    print(result.stderr.strip())
    return result


def figures(result):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def passed(result):
    assert result.returncode == 0, result.stderr
    return figures(result)


def test_straight_ramps_by_hand(tmp_path):
    # nominal rising edge: input -0.3 V to 0.3 V over 1000 ps to 1020 ps, so it crosses at 1010 ps
    # Y from 2.2 V at 1016 ps to 2.5 V at 1036 ps, Y_N from 2.5 V at 1014 ps to 2.2 V at 1030 ps
    rise_in = 1010.0
    rise_y = 1016 + 0.15 / (0.3 / 20)
    rise_y_n = 1014 + 0.15 / (0.3 / 16)
    rise_out = (0.3 + 0.3 / 20 * 1016 + 0.3 / 16 * 1014) / (0.3 / 20 + 0.3 / 16)
    # nominal falling edge: input 0.3 V to -0.3 V over 2000 ps to 2030 ps, so it crosses at 2015 ps
    # Y from 2.5 V at 2020 ps to 2.2 V at 2032 ps, Y_N from 2.2 V at 2018 ps to 2.5 V at 2043 ps
    fall_in = 2015.0
    fall_y = 2020 + 0.15 / (0.3 / 12)
    fall_y_n = 2018 + 0.15 / (0.3 / 25)
    fall_out = (0.3 + 0.3 / 12 * 2020 + 0.3 / 25 * 2018) / (0.3 / 12 + 0.3 / 25)
    print(f"crossings by hand: rising {rise_in} {rise_out:.4f} {rise_y} {rise_y_n}, falling {fall_in} {fall_out:.4f} {fall_y} {fall_y_n}")

    y = ramps([(1016 * PS, LOW), (1036 * PS, HIGH), (2020 * PS, HIGH), (2032 * PS, LOW)])
    y_n = ramps([(1014 * PS, HIGH), (1030 * PS, LOW), (2018 * PS, LOW), (2043 * PS, HIGH)])
    stimulus = ramps([(1000 * PS, -0.3), (1020 * PS, 0.3), (2000 * PS, 0.3), (2030 * PS, -0.3)])
    signals = {"y_nominal": y, "y_n_nominal": y_n, "in_nominal": stimulus, "out_nominal": lambda time: y(time) - y_n(time)}
    # the other chains: outputs from -0.3 V to 0.3 V over 20 ps, centred 13 ps to 15 ps after the input crossings
    centres = {"vcc_high": (1023, 2028), "vcc_low": (1025, 2029), "vbn_high": (1024, 2027), "vbn_low": (1025, 2030)}
    for chain, (rise, fall) in centres.items():
        signals[f"in_{chain}"] = stimulus
        signals[f"out_{chain}"] = ramps([((rise - 10) * PS, -0.3), ((rise + 10) * PS, 0.3), ((fall - 10) * PS, 0.3), ((fall + 10) * PS, -0.3)])

    values = passed(timing(tmp_path, table(signals, NAMES)))
    rise_delay, fall_delay = rise_out - rise_in, fall_out - fall_in
    nominal = max(rise_delay, fall_delay)
    assert values["delay_ps"] == pytest.approx([rise_delay, fall_delay], abs=1e-3)
    assert values["skew_ps"] == pytest.approx([abs(rise_y - rise_y_n), abs(fall_y - fall_y_n)], abs=1e-3)
    assert values["rf_mismatch_ps"] == pytest.approx([abs(rise_delay - fall_delay)], abs=1e-3)
    supply = max(abs(max(1023 - 1010, 2028 - 2015) - nominal), abs(max(1025 - 1010, 2029 - 2015) - nominal))
    bias = max(abs(max(1024 - 1010, 2027 - 2015) - nominal), abs(max(1025 - 1010, 2030 - 2015) - nominal))
    assert values["supply_sensitivity_ps"] == pytest.approx([supply], abs=1e-3)
    assert values["bias_sensitivity_ps"] == pytest.approx([bias], abs=1e-3)


@pytest.mark.parametrize("skew, above", [(2.001, True), (1.999, False)])
def test_skew_just_either_side_of_its_limit(skew, above, tmp_path):
    values = passed(timing(tmp_path, table(chains(skews=(0.4, skew)), NAMES)))["skew_ps"]
    assert (max(values) > 2) is above
    assert values == pytest.approx([0.4, skew], abs=2e-4)


@pytest.mark.parametrize("fall, above", [(14.001, True), (13.999, False)])
def test_mismatch_just_either_side_of_its_limit(fall, above, tmp_path):
    value = passed(timing(tmp_path, table(chains({"nominal": (12.0, fall)}), NAMES)))["rf_mismatch_ps"]
    assert (value[0] > 2) is above
    assert value == pytest.approx([fall - 12.0], abs=2e-4)


@pytest.mark.parametrize("rising_first", [True, False])
def test_unequal_edges_in_either_order(rising_first, tmp_path):
    signals = chains({"nominal": (12.3, 13.1)}, skews=(1.5, 0.7), rising_first=rising_first)
    values = passed(timing(tmp_path, table(signals, NAMES)))
    assert values["delay_ps"] == pytest.approx([12.3, 13.1], abs=2e-4)
    assert max(values["delay_ps"]) == pytest.approx(13.1, abs=2e-4)
    assert values["skew_ps"] == pytest.approx([1.5, 0.7], abs=2e-4)
    assert values["rf_mismatch_ps"] == pytest.approx([0.8], abs=2e-4)


@pytest.mark.parametrize("figure, high, low", [("supply_sensitivity_ps", "vcc_high", "vcc_low"), ("bias_sensitivity_ps", "vbn_high", "vbn_low")])
@pytest.mark.parametrize("up, down", [(0.7, -0.4), (-0.4, 0.7), (-0.9, 0.3), (0.3, -0.9)])
def test_larger_step_is_printed(figure, high, low, up, down, tmp_path):
    delays = {high: (12.0 + up, 12.5 + up), low: (12.0 + down, 12.5 + down)}
    values = passed(timing(tmp_path, table(chains(delays), NAMES)))
    assert values[figure] == pytest.approx([max(abs(up), abs(down))], abs=2e-4)


def test_sensitivity_takes_each_chains_slower_edge(tmp_path):
    # the rising edge of vcc_high is its slower one, where the falling edge is the nominal chain's
    delays = {"vcc_high": (13.3, 12.6), "vcc_low": (11.9, 12.2)}
    values = passed(timing(tmp_path, table(chains(delays), NAMES)))
    assert values["supply_sensitivity_ps"] == pytest.approx([0.8], abs=2e-4)


def test_start_time_skips_power_up(tmp_path):
    signals = chains()
    for chain in CHAINS:
        late = signals[f"in_{chain}"]
        signals[f"in_{chain}"] = lambda time, late=late: (0.01 if 0.2 * NS < time < 0.3 * NS else late(time))
    text = table(signals, NAMES)
    assert timing(tmp_path, text).returncode != 0
    assert passed(timing(tmp_path, text, "-from", "0.5e-9"))["delay_ps"] == pytest.approx([12.0, 12.5], abs=2e-4)


def test_leg_that_never_crosses_fails(tmp_path):
    signals = chains()
    signals["y_nominal"] = LOW
    result = timing(tmp_path, table(signals, NAMES))
    assert result.returncode != 0
    assert "skew_ps" not in figures(result)
    assert "y_nominal never crosses" in result.stderr
    assert figures(result)["delay_ps"] == pytest.approx([12.0, 12.5], abs=2e-4)


def test_output_that_never_crosses_fails(tmp_path):
    signals = chains()
    signals["out_vbn_low"] = -0.3
    result = timing(tmp_path, table(signals, NAMES))
    assert result.returncode != 0
    assert "bias_sensitivity_ps" not in figures(result)
    assert "supply_sensitivity_ps" in figures(result)


def test_output_that_crosses_twice_in_an_edge_fails(tmp_path):
    signals = chains()
    clean = signals["out_vcc_low"]
    signals["out_vcc_low"] = lambda time: -0.2 if 1.3 * NS < time < 1.4 * NS else clean(time)
    result = timing(tmp_path, table(signals, NAMES))
    assert result.returncode != 0
    assert "supply_sensitivity_ps" not in figures(result)


def test_input_with_one_edge_fails(tmp_path):
    signals = chains()
    signals["in_nominal"] = edges([(1 * NS, True)], -0.3, 0.3)
    result = timing(tmp_path, table(signals, NAMES))
    assert result.returncode != 0
    assert not figures(result)


@pytest.mark.parametrize("arguments", [["-from", "3n"], ["-from"], ["-step", "1e-12"]])
def test_bad_argument_fails(arguments, tmp_path):
    assert timing(tmp_path, table(chains(), NAMES), *arguments).returncode != 0


def test_missing_file_fails(tmp_path):
    assert timing(tmp_path, None).returncode != 0


@pytest.mark.parametrize("value", ["nan", "-inf", "inf", "1e400", "1.0.2", "abc"])
@pytest.mark.parametrize("column", ["time", "y_n_nominal", "out_vbn_high"])
def test_garbled_value_fails(value, column, tmp_path):
    lines = table(chains(), NAMES).split("\n")
    words = lines[1500].split()
    words[(["time"] + NAMES).index(column)] = value
    lines[1500] = " " + " ".join(words)
    result = timing(tmp_path, "\n".join(lines))
    assert result.returncode != 0
    assert not figures(result)


def test_missing_value_in_a_row_fails(tmp_path):
    text = table(chains(), NAMES) + " 3.0010000e-09 0.1\n"
    assert timing(tmp_path, text).returncode != 0


@pytest.mark.parametrize(
    "names",
    [
        [name for name in NAMES if name != "out_vcc_high"],
        NAMES + ["out_spare"],
        NAMES + ["y_nominal"],
    ],
    ids=["vector missing", "vector unknown", "vector twice"],
)
def test_unexpected_header_fails(names, tmp_path):
    signals = chains() | {"out_spare": 0.0}
    result = timing(tmp_path, table(signals, names))
    assert result.returncode != 0
    assert not figures(result)


def test_file_without_header_fails(tmp_path):
    text = table(chains(), NAMES).split("\n", 1)[1]
    assert timing(tmp_path, text).returncode != 0


def test_too_few_time_points_fails(tmp_path):
    text = table(chains(), NAMES, step=1 * NS, end=1 * NS)
    result = timing(tmp_path, text)
    assert result.returncode != 0
    assert "too few time points" in result.stderr


def test_time_going_back_fails(tmp_path):
    lines = table(chains(), NAMES).split("\n")
    lines[100], lines[101] = lines[101], lines[100]
    assert timing(tmp_path, "\n".join(lines)).returncode != 0


def test_bench_writes_the_vectors_the_script_reads():
    written = re.search(r"^wrdata\s+timing\.dat\s+(.+)$", DECK.read_text(), re.M).group(1).split()
    print(f"cml_buf_chains.sp writes {' '.join(written)}")
    assert sorted(written) == sorted(NAMES)
