"""Burst bench: capture timing measurements, the codes, the deck and the word compare of a read."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import burst  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

PS = 1e-12
CODES = {"pu_code": 20, "pd_code": 30, "vref_code": 35, "trim": 24, "delay_code": 10, "slip": 1, "offset": 0}


# Capture margins

def test_capture_margins_known_answer():
    # edges every 1250 ps; the data moves 450 ps after each edge, so it has settled 800 ps before the next
    edges = np.arange(1, 6) * 1250 * PS
    transitions = np.concatenate([[edges[0] - 800 * PS], edges + 450 * PS])
    setup, hold = measure.capture_margins(edges, transitions)
    assert setup == pytest.approx(800 * PS, abs=0.01 * PS)
    assert hold == pytest.approx(450 * PS, abs=0.01 * PS)


def test_capture_margins_setup_and_hold_are_not_swapped():
    # one transition 100 ps before the only edge and one 700 ps after it
    setup, hold = measure.capture_margins([1000 * PS], [900 * PS, 1700 * PS])
    assert setup == pytest.approx(100 * PS, abs=0.01 * PS)
    assert hold == pytest.approx(700 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("late_first", [True, False])
def test_capture_margins_picks_the_worst_edge_in_either_order(late_first):
    # edge A has 200 ps of setup and 900 ps of hold, edge B 600 ps and 150 ps
    a = ([2000 * PS], [1800 * PS, 2900 * PS])
    b = ([5000 * PS], [4400 * PS, 5150 * PS])
    first, second = (b, a) if late_first else (a, b)
    edges = sorted(first[0] + second[0])
    transitions = sorted(first[1] + second[1])
    setup, hold = measure.capture_margins(edges, transitions)
    assert setup == pytest.approx(200 * PS, abs=0.01 * PS)
    assert hold == pytest.approx(150 * PS, abs=0.01 * PS)


def test_capture_margins_edge_without_a_later_transition_gives_setup_only():
    setup, hold = measure.capture_margins([1000 * PS, 3000 * PS], [800 * PS, 1300 * PS])
    assert setup == pytest.approx(200 * PS, abs=0.01 * PS)
    assert hold == pytest.approx(300 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("edges, transitions", [
    ([], [1.0]),
    ([1.0], []),
    (None, [1.0]),
    ([1.0], None),
    ([1.0, float("nan")], [0.5]),
    ([2.0, 1.0], [0.5, 3.0]),
    ([1.0], [3.0, 2.0]),
    (["late"], [0.5]),
    ([1.0, 2.0], [3.0]),
    ([1.0, 2.0], [0.5]),
])
def test_capture_margins_rejects_missing_or_garbled_input(edges, transitions):
    with pytest.raises(MeasureError):
        measure.capture_margins(edges, transitions)


# Event delays

def test_event_delays_known_answer():
    edges = [0.0, 1250 * PS, 2500 * PS]
    events = [150 * PS, 1250 * PS + 210 * PS, 2500 * PS + 180 * PS]
    shortest, longest = measure.event_delays(edges, events)
    assert shortest == pytest.approx(150 * PS, abs=0.01 * PS)
    assert longest == pytest.approx(210 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("reverse", [False, True])
def test_event_delays_orders_its_extremes(reverse):
    delays = [300 * PS, 120 * PS]
    if reverse:
        delays.reverse()
    edges = [0.0, 1000 * PS]
    events = [edges[0] + delays[0], edges[1] + delays[1]]
    assert measure.event_delays(edges, events) == (pytest.approx(120 * PS, abs=0.01 * PS),
                                                   pytest.approx(300 * PS, abs=0.01 * PS))


@pytest.mark.parametrize("edges, events", [
    ([], [1.0]),
    ([1.0], []),
    ([1.0], [0.5]),
    ([1.0, float("inf")], [2.0]),
    ([2.0, 1.0], [3.0]),
    ([1.0], ["x"]),
])
def test_event_delays_rejects_missing_or_garbled_input(edges, events):
    with pytest.raises(MeasureError):
        measure.event_delays(edges, events)


# Codes

def test_codes_file_round_trip(tmp_path):
    path = tmp_path / "codes.txt"
    burst.write_codes(path, CODES, "test codes")
    assert burst.read_codes(path) == CODES


@pytest.mark.parametrize("text", ["vref_code = high\n", "vref_code 35\n", "colour = 3\n", "slip = 1.5\n"])
def test_garbled_codes_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(burst.BurstError):
        burst.read_codes(path)


def test_missing_codes_file_fails(tmp_path):
    with pytest.raises(burst.BurstError):
        burst.read_codes(tmp_path / "absent.txt")


def test_missing_or_out_of_range_code_fails():
    partial = dict(CODES)
    del partial["offset"]
    with pytest.raises(burst.BurstError, match="offset"):
        burst.check_codes(partial)
    with pytest.raises(burst.BurstError, match="delay_code"):
        burst.check_codes(dict(CODES, delay_code=161))
    with pytest.raises(burst.BurstError):
        burst.override(dict(CODES), ["delay_code:12"])


def test_code_override():
    codes = burst.override(dict(CODES), ["delay_code=44", "slip=0"])
    assert codes["delay_code"] == 44 and codes["slip"] == 0 and codes["vref_code"] == 35


# Read plan and deck

def test_plan_places_gate_in_the_quiet_clock_and_ends_with_the_postamble():
    plan = burst.plan_of(2)
    assert len(plan["bits"]) == 32
    # the gate opens at the pad half a clock into the quiet clock, before the toggle's rising edge
    toggle_at_pad = plan["preamble"] + 2 * burst.UI + burst.CHANNEL_FLIGHT
    assert plan["gate_open"] == pytest.approx(toggle_at_pad - burst.TCK / 2)
    assert plan["last_fall"] == pytest.approx(plan["first_edge"] + 31 * burst.UI)
    assert plan["end"] == pytest.approx(plan["last_fall"] + burst.UI)
    assert plan["gate_shut"] > plan["end"] + burst.CHANNEL_FLIGHT


def test_strobe_stops_with_its_data():
    plan = burst.plan_of(1)
    values = burst.fills(burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path(".")), CODES, plan, "x.txt")
    strobe = next(line for line in values["DRAM"] if line.startswith("Vsrc_t"))
    numbers = [float(token) for token in strobe.split("PWL(")[1].rstrip(")").split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w > 0]
    # the toggle and sixteen bits: nine rising edges, the last one bit 14's, then low for good
    assert len(rises) == 9
    assert points[-1][1] == 0
    assert points[-1][0] == pytest.approx(plan["last_fall"] + burst.DRAM_EDGE / 2)


def test_deck_marks_all_filled():
    template = (ROOT / "bench" / "burst_tb.sp").read_text()
    plan = burst.plan_of(1)
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("header.spice"), Path("cells.spice"), Path("."))
    text = burst.fill(template, burst.fills(bench, CODES, plan, "x.txt"))
    assert "Vsel9 sel9 0 1.8" in text and "Vsel10 sel10 0 0" in text
    # vref code 35 = 0100011
    assert "Vcode0 code0 0 1.8" in text and "Vcode2 code2 0 0" in text and "Vcode5 code5 0 1.8" in text
    with pytest.raises(burst.BurstError):
        burst.fill(template + "* @UNKNOWN\n", burst.fills(bench, CODES, plan, "x.txt"))
    with pytest.raises(burst.BurstError):
        burst.fill(template, dict(burst.fills(bench, CODES, plan, "x.txt"), EXTRA=["* x"]))


# Words of a read, as the bench compares them

def tree_bytes(samples):
    """Bytes as the tree hands them over: the preamble's byte (stale bits, then its two samples), then groups
    of eight samples, q0 first."""
    return [samples[k:k + 8] for k in range(0, len(samples), 8)]


def test_isolated_burst_compares_at_the_trained_slip():
    sent = measure.prbs7(16)
    # a slipped DQ: the toggle's fall sample is bit 0, and the burst's last fall sample is idle DQ
    samples = [0] * 6 + [1, sent[0]] + sent[1:] + [1]
    received = tree_bytes(samples)
    assert len(received) == 3
    errors, missing = measure.compare_words(measure.gearbox_words(received, 1, 0), sent)
    assert (errors, missing) == (0, 0)
    assert measure.best_word_alignment(received, sent) == (1, 0, 0)
    errors, _ = measure.compare_words(measure.gearbox_words(received, 0, 0), sent)
    assert errors > 0


def test_lost_last_word_is_missing():
    sent = measure.prbs7(32)
    samples = [0] * 6 + [1, 1] + sent
    received = tree_bytes(samples)[:-1]
    errors, missing = measure.compare_words(measure.gearbox_words(received, 0, 0), sent)
    assert missing == 16 and errors == 16


def test_wrong_corner_stops_with_a_clear_error():
    result = subprocess.run([sys.executable, "bench/burst.py", "--corner", "nokit", "--tree"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr


# One read's bytes from waveforms

def digital(time_axis, changes, start, high=1.8):
    """A 0/high waveform on time_axis that starts at start and toggles at each time in changes."""
    level = np.full(time_axis.shape, float(start))
    for moment in changes:
        level[time_axis >= moment] = 1.0 - level[time_axis >= moment]
    return level * high


def read_waveforms(byte_list, rises):
    """rx_rst released at 1 ns and raised at 18 ns; rx_clk rising at each time in rises with the bytes on q."""
    time_axis = np.arange(0, 20001) * PS
    data = {"time": time_axis, "v(rx_rst)": digital(time_axis, [1e-9, 18e-9], 1)}
    data["v(rx_clk)"] = digital(time_axis, [moment for rise in rises for moment in (rise, rise + 2.5e-9)], 0)
    for bit in range(8):
        changes, level = [], 0
        for rise, byte in zip(rises, byte_list):
            if byte[bit] != level:
                changes.append(rise - 300 * PS)
                level = byte[bit]
        data[f"v(q{bit})"] = digital(time_axis, changes, 0)
    strobe = [2e-9 + k * 625 * PS for k in range(18)]
    data["v(strobe_delayed)"] = digital(time_axis, strobe, 0)
    data["v(dqs_t)"] = digital(time_axis, strobe, 0, 1.2) - 0.6
    data["v(dqs_c)"] = np.zeros_like(time_axis)
    return data


def test_read_bytes_compared_at_the_trained_alignment():
    sent = measure.prbs7(16)
    byte_list = [[0] * 6 + [1, 1], sent[:8], sent[8:]]
    data = read_waveforms(byte_list, [3e-9, 8e-9, 13e-9])
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    plan = dict(burst.plan_of(1), end=13e-9)
    result = burst.measure_read(bench, data, plan, dict(CODES, slip=0, offset=0), timing=False)
    assert result["received"] == byte_list
    assert (result["bytes"], result["errors"], result["missing"]) == (3, 0, 0)
    assert result["strobe_edges"] == 18
    assert (result["slip_found"], result["offset_found"], result["found_errors"]) == (0, 0, 0)
    # the same bytes at the wrong slip
    result = burst.measure_read(bench, data, plan, dict(CODES, slip=1, offset=0), timing=False)
    assert result["errors"] > 0


def test_read_with_its_last_word_lost_fails():
    sent = measure.prbs7(16)
    byte_list = [[0] * 6 + [1, 1], sent[:8]]
    data = read_waveforms(byte_list, [3e-9, 8e-9])
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    plan = dict(burst.plan_of(1), end=13e-9)
    result = burst.measure_read(bench, data, plan, dict(CODES, slip=0, offset=0), timing=False)
    assert result["bytes"] == 2 and result["missing"] == 16
    assert not burst.passed(dict(result, strobe_edges_expected=result["strobe_edges"]))


def test_read_with_no_word_at_all_counts_every_bit_missing():
    data = read_waveforms([], [])
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    result = burst.measure_read(bench, data, burst.plan_of(1), CODES, timing=False)
    assert (result["bytes"], result["errors"], result["missing"]) == (0, 16, 16)


def test_read_with_the_reset_never_released_fails():
    data = read_waveforms([], [])
    data["v(rx_rst)"] = np.full(data["time"].shape, 1.8)
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    with pytest.raises(burst.BurstError):
        burst.measure_read(bench, data, burst.plan_of(1), CODES, timing=False)
