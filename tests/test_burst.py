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


# Event leads

def test_event_leads_known_answer():
    # the preset releases 90 ps and 480 ps before the next divider clock edge
    events = [1000 * PS, 5000 * PS]
    edges = [900 * PS, 1090 * PS, 1700 * PS, 5480 * PS]
    shortest, longest = measure.event_leads(events, edges)
    assert shortest == pytest.approx(90 * PS, abs=0.01 * PS)
    assert longest == pytest.approx(480 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("reverse", [False, True])
def test_event_leads_orders_its_extremes(reverse):
    leads = [450 * PS, 130 * PS]
    if reverse:
        leads.reverse()
    events = [0.0, 2000 * PS]
    edges = [events[0] + leads[0], events[1] + leads[1]]
    assert measure.event_leads(events, edges) == (pytest.approx(130 * PS, abs=0.01 * PS),
                                                  pytest.approx(450 * PS, abs=0.01 * PS))


def test_event_leads_takes_the_next_edge_not_the_one_before():
    # an edge 100 ps before the event and at the event itself are not its lead; the one 700 ps after is
    assert measure.event_leads([1000 * PS], [900 * PS, 1000 * PS, 1700 * PS])[0] == pytest.approx(700 * PS,
                                                                                                   abs=0.01 * PS)


@pytest.mark.parametrize("events, edges", [
    ([], [1.0]),
    ([1.0], []),
    ([1.0], [0.5]),
    (None, [1.0]),
    ([1.0, float("nan")], [2.0]),
    ([2.0, 1.0], [3.0]),
    ([1.0], ["x"]),
])
def test_event_leads_rejects_missing_or_garbled_input(events, edges):
    with pytest.raises(MeasureError):
        measure.event_leads(events, edges)


# Peak inside windows

def triangle(time_axis, centre, height, width):
    return np.clip(height * (1 - np.abs(time_axis - centre) / width), 0, None)


@pytest.mark.parametrize("higher_first", [False, True])
def test_peak_between_picks_the_higher_window_in_either_order(higher_first):
    time_axis = np.arange(0, 10001) * PS
    # peaks of 0.2 V and 0.35 V inside the two windows, and 1.5 V outside them
    peaks = (0.35, 0.2) if higher_first else (0.2, 0.35)
    value = (triangle(time_axis, 2e-9, peaks[0], 0.3e-9) + triangle(time_axis, 5e-9, peaks[1], 0.3e-9)
             + triangle(time_axis, 8e-9, 1.5, 0.3e-9))
    assert measure.peak_between(time_axis, value, [1e-9, 4e-9], [3e-9, 6e-9]) == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("starts, stops", [
    ([], []),
    ([1e-9], []),
    ([1e-9], [1e-9]),
    ([2e-9], [1e-9]),
    ([1e-9, None], [2e-9, 3e-9]),
    ([20e-9], [21e-9]),
])
def test_peak_between_rejects_missing_or_garbled_windows(starts, stops):
    time_axis = np.arange(0, 10001) * PS
    with pytest.raises(MeasureError):
        measure.peak_between(time_axis, np.zeros_like(time_axis), starts, stops)


def test_peak_between_rejects_a_garbled_waveform():
    time_axis = np.arange(0, 101) * PS
    value = np.zeros_like(time_axis)
    value[50] = np.nan
    with pytest.raises(MeasureError):
        measure.peak_between(time_axis, value, [10 * PS], [80 * PS])


# The divider preset in a read

def preset_waveforms(quiet, release, lead, high=1.8):
    """Two strobe trains of eight cycles 20 ns apart from 2 ns on; the preset rises quiet after the first train's
    last falling edge, and falls release after the second train's first rising edge; the divider's clock
    rises lead after that fall. The timing node climbs 0.15 V in each low half period and to 1.2 V in the gap."""
    time_axis = np.arange(0, 40001) * PS
    first = [2e-9 + k * 1250 * PS for k in range(8)]
    second = [22e-9 + k * 1250 * PS for k in range(8)]
    strobe_changes = [moment for rise in first + second for moment in (rise, rise + 625 * PS)]
    last_fall = first[-1] + 625 * PS
    preset_changes = [1.5e-9, last_fall + quiet, second[0] + release, 38e-9]
    data = {"strobe": digital(time_axis, strobe_changes, 0, high),
            "preset": digital(time_axis, preset_changes, 1, high),
            "rx_clk": digital(time_axis, [last_fall + 900 * PS, last_fall + 2e-9], 0, high),
            "divider_clock": digital(time_axis, [second[0] + release + lead, second[0] + 1.1e-9], 0, high)}
    node = np.zeros_like(time_axis)
    for rise in first[1:] + second[1:]:
        node += triangle(time_axis, rise, 0.15, 1e-12)
    node += triangle(time_axis, 16e-9, 1.2, 1e-9)
    data["node"] = node
    return time_axis, data


def test_quiet_preset_known_answer():
    time_axis, waves = preset_waveforms(3.4e-9, 200 * PS, 350 * PS)
    # the receiver's reset comes at 37 ns, before the preset's rise at 38 ns
    figures = burst.quiet_preset(time_axis, waves, 1e-9, 37e-9, 0.9)
    assert (figures["quiet_asserts"], figures["quiet_releases"]) == (1, 2)
    assert figures["quiet_assert_after_fall_min_ps"] == pytest.approx(3400, abs=1)
    assert figures["quiet_assert_after_word_ps"] == pytest.approx(2500, abs=1)
    assert figures["quiet_release_margin_ps"] == pytest.approx(350, abs=1)
    assert figures["quiet_node_peak_in_train_v"] == pytest.approx(0.15, abs=0.01)


@pytest.mark.parametrize("quiet", [2.1e-9, 4.6e-9])
def test_quiet_preset_assert_follows_the_quiet_time(quiet):
    time_axis, waves = preset_waveforms(quiet, 200 * PS, 350 * PS)
    figures = burst.quiet_preset(time_axis, waves, 1e-9, 37e-9, 0.9)
    assert figures["quiet_assert_after_fall_min_ps"] == pytest.approx(quiet * 1e12, abs=1)
    assert figures["quiet_assert_after_fall_max_ps"] == pytest.approx(quiet * 1e12, abs=1)


def test_quiet_preset_without_a_divider_edge_after_the_release_fails():
    time_axis, waves = preset_waveforms(3.4e-9, 200 * PS, 350 * PS)
    waves["divider_clock"] = np.zeros_like(time_axis)
    with pytest.raises(MeasureError):
        burst.quiet_preset(time_axis, waves, 1e-9, 37e-9, 0.9)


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
    plan = burst.plan_of([2])
    assert len(plan["bits"]) == 32
    # the gate opens at the pad half a clock into the quiet clock, before the toggle's rising edge
    toggle_at_pad = plan["preamble"] + 2 * burst.UI + burst.CHANNEL_FLIGHT
    assert plan["gate_open"] == pytest.approx(toggle_at_pad - burst.TCK / 2)
    assert plan["last_fall"] == pytest.approx(plan["first_edge"] + 31 * burst.UI)
    assert plan["end"] == pytest.approx(plan["last_fall"] + burst.UI)
    assert plan["gate_shut"] > plan["end"] + burst.CHANNEL_FLIGHT


def test_strobe_stops_with_its_data():
    plan = burst.plan_of([1])
    values = burst.fills(burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path(".")), CODES, plan, "x.txt")
    strobe = next(line for line in values["DRAM"] if line.startswith("Vsrc_t"))
    numbers = [float(token) for token in strobe.split("PWL(")[1].rstrip(")").split()]
    points = list(zip(numbers[0::2], numbers[1::2]))
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == 0 and w > 0]
    # the toggle and sixteen bits: nine rising edges, the last one bit 14's, then low for good
    assert len(rises) == 9
    assert points[-1][1] == 0
    assert points[-1][0] == pytest.approx(plan["last_fall"] + burst.DRAM_EDGE / 2)


def test_gapped_plan_spaces_the_reads_by_one_idle_cycle():
    plan = burst.plan_of([1, 1])
    first, second = plan["trains"]
    # commands 20 ns apart: one burst and one idle clk cycle
    assert second["first_edge"] - first["first_edge"] == pytest.approx(20e-9)
    # the second toggle rises 9.375 ns after the first read's last falling edge
    toggle = second["preamble"] + 2 * burst.UI
    assert toggle - first["last_fall"] == pytest.approx(9.375e-9)
    assert first["bits"] + second["bits"] == measure.prbs7(32) and first["bits"] != second["bits"]
    assert plan["gate_open"] < first["preamble"] + 2 * burst.UI + burst.CHANNEL_FLIGHT
    assert plan["gate_shut"] > second["end"] + burst.CHANNEL_FLIGHT


@pytest.mark.parametrize("trains, gap", [(1, 1), ([], 1), ([1, 0], 1), ([1, 1], 0), ([1.5], 1), (None, 1)])
def test_garbled_read_plan_fails(trains, gap):
    with pytest.raises(burst.BurstError):
        burst.plan_of(trains, gap)


def test_gapped_strobe_is_released_between_the_reads():
    plan = burst.plan_of([1, 1])
    values = burst.fills(burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path(".")), CODES, plan, "x.txt")

    def points(name):
        line = next(line for line in values["DRAM"] if line.startswith(name))
        numbers = [float(token) for token in line.split("PWL(")[1].rstrip(")").split()]
        return list(zip(numbers[0::2], numbers[1::2]))

    strobe = points("Vsrc_t")
    rises = [(t + u) / 2 for (t, v), (u, w) in zip(strobe, strobe[1:]) if v == 0 and w > 0]
    assert len(rises) == 18
    # each train's toggle two UI into its preamble, and its first bit's edge at its first DQ bit
    first, second = plan["trains"]
    assert rises[0] == pytest.approx(first["preamble"] + 2 * burst.UI)
    assert rises[9] == pytest.approx(second["preamble"] + 2 * burst.UI)
    assert rises[10] == pytest.approx(second["first_edge"])
    data = points("Vsrc_dq")
    changes = [(t + u) / 2 for (t, v), (u, w) in zip(data, data[1:]) if v != w]
    second_changes = [moment for moment in changes if moment > first["end"]]
    expected = [second["first_edge"] + index * burst.UI for index, (before, after)
                in enumerate(zip([1] + second["bits"], second["bits"])) if before != after]
    assert second_changes[:len(expected)] == pytest.approx(expected)
    # no strobe edge between the first postamble and the second preamble's toggle
    assert not [t for t in rises if first["last_fall"] < t < second["preamble"] + 2 * burst.UI - burst.UI / 2]
    enable = points("Ven_strobe")
    # each step's middle
    highs = [(t + u) / 2 for (t, v), (u, w) in zip(enable, enable[1:]) if v == 0 and w == 1]
    lows = [(t + u) / 2 for (t, v), (u, w) in zip(enable, enable[1:]) if v == 1 and w == 0]
    assert highs == pytest.approx([first["preamble"], second["preamble"]])
    assert lows == pytest.approx([first["end"], second["end"]])


def test_deck_marks_all_filled():
    template = (ROOT / "bench" / "burst_tb.sp").read_text()
    plan = burst.plan_of([1])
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


def read_waveforms(byte_list, rises, stop=20e-9, reset=(1e-9, 18e-9), strobe=None):
    """rx_rst released and raised at the reset times; rx_clk rising at each time in rises with the bytes on q;
    the delayed strobe and the pad's toggling at the strobe's times (18 edges from 2 ns on unless given)."""
    time_axis = np.arange(0, round(stop / PS) + 1) * PS
    data = {"time": time_axis, "v(rx_rst)": digital(time_axis, list(reset), 1)}
    data["v(rx_clk)"] = digital(time_axis, [moment for rise in rises for moment in (rise, rise + 2.5e-9)], 0)
    for bit in range(8):
        changes, level = [], 0
        for rise, byte in zip(rises, byte_list):
            if byte[bit] != level:
                changes.append(rise - 300 * PS)
                level = byte[bit]
        data[f"v(q{bit})"] = digital(time_axis, changes, 0)
    strobe = strobe if strobe is not None else [2e-9 + k * 625 * PS for k in range(18)]
    data["v(strobe_delayed)"] = digital(time_axis, strobe, 0)
    data["v(dqs_t)"] = digital(time_axis, strobe, 0, 1.2) - 0.6
    data["v(dqs_c)"] = np.zeros_like(time_axis)
    return data


def test_read_bytes_compared_at_the_trained_alignment():
    sent = measure.prbs7(16)
    byte_list = [[0] * 6 + [1, 1], sent[:8], sent[8:]]
    data = read_waveforms(byte_list, [3e-9, 8e-9, 13e-9])
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    plan = dict(burst.plan_of([1]), end=13e-9)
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
    plan = dict(burst.plan_of([1]), end=13e-9)
    result = burst.measure_read(bench, data, plan, dict(CODES, slip=0, offset=0), timing=False)
    assert result["bytes"] == 2 and result["missing"] == 16
    assert not burst.passed(dict(result, strobe_edges_expected=result["strobe_edges"]))


def test_read_with_no_word_at_all_counts_every_bit_missing():
    data = read_waveforms([], [])
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    result = burst.measure_read(bench, data, burst.plan_of([1]), CODES, timing=False)
    assert (result["bytes"], result["errors"], result["missing"]) == (0, 16, 16)
    assert (result["slip_found"], result["offset_found"], result["found_errors"]) == (-1, -1, 16)


def test_read_with_the_reset_never_released_fails():
    data = read_waveforms([], [])
    data["v(rx_rst)"] = np.full(data["time"].shape, 1.8)
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    with pytest.raises(burst.BurstError):
        burst.measure_read(bench, data, burst.plan_of([1]), CODES, timing=False)


# A gapped read's bytes, train by train

def gapped_read(second_bytes):
    """Two single-burst trains as plan_of([1, 1]) times them at the pad, the gate open through the gap: bytes
    taken at 6, 11 and 16 ns for the first train and at the given bytes from 27 ns on for the second."""
    plan = burst.plan_of([1, 1])
    first_sent, second_sent = (train["bits"] for train in plan["trains"])
    byte_list = [[0] * 6 + [1, 1], first_sent[:8], first_sent[8:]] + second_bytes
    rises = [6e-9, 11e-9, 16e-9] + [27e-9 + 5e-9 * k for k in range(len(second_bytes))]
    strobe = ([3e-9 + k * 625 * PS for k in range(18)] + [24e-9 + k * 625 * PS for k in range(18)])
    data = read_waveforms(byte_list, rises, stop=45e-9, reset=(2e-9, 42e-9), strobe=strobe)
    plan = dict(plan, end=40e-9)
    return plan, data, second_sent


def test_gapped_read_frames_each_train_by_its_own_toggle():
    sent = burst.plan_of([1, 1])["trains"][1]["bits"]
    plan, data, _ = gapped_read([[1] * 6 + [1, 1], sent[:8], sent[8:]])
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    result = burst.measure_read(bench, data, plan, dict(CODES, slip=0, offset=0), timing=False)
    assert result["bytes_by_train"] == [3, 3] and result["bytes_expected_by_train"] == [3, 3]
    assert (result["errors"], result["missing"], result["bits"]) == (0, 0, 32)
    assert (result["slip_found"], result["offset_found"], result["found_errors"]) == (0, 0, 0)
    assert result["strobe_edges"] == result["strobe_edges_expected"] == 36
    assert burst.passed(result)


def test_gapped_read_framed_a_strobe_cycle_off_fails():
    # no preset in the gap: the second toggle's cycle ends the first group one cycle late, so every byte of
    # the second train holds the cycle before its own
    sent = burst.plan_of([1, 1])["trains"][1]["bits"]
    stream = [1, 1] + sent + [1, 1]
    second = [[1] * 8] + [stream[k:k + 8] for k in (0, 8)]
    plan, data, _ = gapped_read(second)
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    result = burst.measure_read(bench, data, plan, dict(CODES, slip=0, offset=0), timing=False)
    assert result["errors"] > 0 and not burst.passed(result)


def test_gapped_read_with_its_second_train_lost_fails():
    plan, data, _ = gapped_read([])
    bench = burst.Bench("tt", 1.8, 1.2, 25.0, Path("h"), Path("n"), Path("."))
    result = burst.measure_read(bench, data, plan, dict(CODES, slip=0, offset=0), timing=False)
    assert result["bytes_by_train"] == [3, 0]
    assert (result["errors"], result["missing"]) == (16, 16)
    assert result["found_errors"] == 16 and not burst.passed(result)
