"""Tests of the strobe delay bench measurements against signals with known answers."""

import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import delay  # noqa: E402
from delay import BenchError  # noqa: E402

VDD = 1.8
VDDQ = 1.2


def pwl_value(points, t):
    """Value at t of a piecewise-linear list of (time, value), held flat outside it."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def square(edges, delays, ramp_ps, low, high):
    """Rail-to-rail waveform with its edges at edges[k] + delays[k], rising first, 50% points there."""
    points = [(0.0, low)]
    level = low
    for edge, shift in zip(edges, delays):
        centre = edge + delay.EDGE_PS / 2 + shift
        target = high if level == low else low
        points += [(centre - ramp_ps / 2, level), (centre + ramp_ps / 2, target)]
        level = target
    return points


def strobe_pins(edges, low):
    """DQS_t and DQS_c corner points: idle high, low from low, a pin edge at each edge (rising first),
    and back to idle one UI after the last."""
    true = [(0.0, VDDQ), (low, VDDQ), (low + delay.EDGE_PS, 0.0)]
    comp = [(0.0, VDDQ)]
    for index, edge in enumerate(edges):
        rising = index % 2 == 0
        true += [(edge, 0.0 if rising else VDDQ), (edge + delay.EDGE_PS, VDDQ if rising else 0.0)]
        comp += [(edge, VDDQ if rising else 0.0), (edge + delay.EDGE_PS, 0.0 if rising else VDDQ)]
    idle = edges[-1] + delay.UI_PS
    true += [(idle, 0.0), (idle + delay.EDGE_PS, VDDQ)]
    return true, comp


def burst_waves(code, out_delays, rx_delays, drop_out_edge=None, clock_delays=None):
    """Waveforms of one burst, sampled every picosecond, with the given delays in ps; the slicer clock
    follows out by 80 ps unless clock_delays are given."""
    burst = delay.schedule([code])[0]
    edges = burst["edges"]
    true, comp = strobe_pins(edges, burst["start"] + delay.SETTLE_PS)
    clk = square(edges, rx_delays, 40.0, 0.0, VDD)
    out_edges = list(zip(edges, out_delays))
    if drop_out_edge is not None:
        # a swallowed pulse: two edges of the output go missing
        del out_edges[drop_out_edge:drop_out_edge + 2]
    out = square([e for e, _ in out_edges], [d for _, d in out_edges], 60.0, 0.0, VDD)
    clock_delays = clock_delays or [d + 80.0 for d in out_delays]
    sclk = square(edges, clock_delays, 30.0, 0.0, VDD)
    times = [float(t) for t in range(0, int(burst["end"]) + 1)]
    return burst, {
        "time": [t * 1e-12 for t in times],
        "v(dqs_t)": [pwl_value(true, t) for t in times],
        "v(dqs_c)": [pwl_value(comp, t) for t in times],
        "v(clk)": [pwl_value(clk, t) for t in times],
        "v(out)": [pwl_value(out, t) for t in times],
        "v(sclk)": [pwl_value(sclk, t) for t in times],
    }


# Crossings

def test_crossing_times_and_directions():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    found = delay.crossings(times, values, 0.25, 0.1, 0.0, 10.0)
    assert found == [(1.25, 1), (3.75, -1)]


def test_crossing_window_is_applied():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0]
    assert delay.crossings(times, values, 0.5, 0.1, 2.0, 10.0) == [(3.5, -1)]


def test_signal_resting_at_the_level_gives_no_crossing():
    # an idle strobe sits at zero difference with numerical noise around it
    times = [float(t) for t in range(8)]
    values = [0.0, 1e-6, -1e-6, 2e-6, 0.0, -3e-6, 1e-6, 0.0]
    assert delay.crossings(times, values, 0.0, 0.1, 0.0, 10.0) == []


def test_crossing_counts_only_after_the_band():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [-1.0, 0.05, -1.0, 1.0, 1.0]
    assert delay.crossings(times, values, 0.0, 0.1, 0.0, 10.0) == [(2.5, 1)]


def test_crossing_rejects_bad_input():
    with pytest.raises(BenchError):
        delay.crossings([0.0, 1.0], [0.0], 0.5, 0.1, 0.0, 1.0)
    with pytest.raises(BenchError):
        delay.crossings([0.0], [0.0], 0.5, 0.1, 0.0, 1.0)
    with pytest.raises(BenchError):
        delay.crossings([0.0, 1.0], [0.0, 1.0], 0.5, 0.0, 0.0, 1.0)


def test_edge_sequence_must_match():
    assert delay.edges([(1.0, 1), (2.0, -1)], [1, -1]) == [1.0, 2.0]
    with pytest.raises(BenchError):
        delay.edges([(1.0, -1), (2.0, 1)], [1, -1])
    with pytest.raises(BenchError):
        delay.edges([(1.0, 1)], [1, -1])


# One burst

def test_burst_delays_known_answer():
    out = [700.0, 760.0, 712.0, 751.0]
    rx = [200.0, 223.0, 205.0, 231.0]
    clock = [790.0, 835.0, 801.0, 842.0]
    burst, waves = burst_waves(7, out, rx, clock_delays=clock)
    result = delay.burst_delays(waves, burst, VDD)
    expected = out + rx[2:] + clock[2:]
    assert result == pytest.approx(expected, abs=0.5)


def test_burst_delays_keep_rise_and_fall_apart():
    # fall slower than rise, then the reverse: each figure must land in its own column
    burst, waves = burst_waves(3, [600.0, 650.0, 600.0, 650.0], [200.0, 240.0, 200.0, 240.0])
    first = delay.burst_delays(waves, burst, VDD)
    burst, waves = burst_waves(3, [650.0, 600.0, 650.0, 600.0], [240.0, 200.0, 240.0, 200.0])
    second = delay.burst_delays(waves, burst, VDD)
    assert first == pytest.approx([600.0, 650.0, 600.0, 650.0, 200.0, 240.0, 680.0, 730.0], abs=0.5)
    assert second == pytest.approx([650.0, 600.0, 650.0, 600.0, 240.0, 200.0, 730.0, 680.0], abs=0.5)


def test_burst_delays_at_a_lower_supply():
    # a node on a stepped-down supply is crossed at half of its own supply, not the nominal one
    low = 0.9 * VDD
    burst, waves = burst_waves(2, [600.0, 650.0, 600.0, 650.0], [200.0, 240.0, 200.0, 240.0])
    waves["v(sclk)"] = [v * 0.9 for v in waves["v(sclk)"]]
    result = delay.burst_delays(waves, burst, VDD, {"sclk": low})
    assert result[6:] == pytest.approx([680.0, 730.0], abs=0.5)


def test_swallowed_pulse_fails():
    burst, waves = burst_waves(5, [700.0, 760.0, 712.0, 751.0], [200.0] * 4, drop_out_edge=2)
    with pytest.raises(BenchError):
        delay.burst_delays(waves, burst, VDD)


def test_output_outside_the_burst_fails():
    # an output that arrives after the burst window has no edges inside it
    burst, waves = burst_waves(0, [1e5] * 4, [200.0] * 4)
    with pytest.raises(BenchError):
        delay.burst_delays(waves, burst, VDD)


# Figures over the table

def rows_from(rise, fall, rise_first=None, fall_first=None, rx=(200.0, 210.0)):
    rise_first = rise_first or rise
    fall_first = fall_first or fall
    return {code: [rise_first[code], fall_first[code], rise[code], fall[code], rx[0], rx[1],
                   rise[code] + 80.0, fall[code] + 80.0]
            for code in range(len(rise))}


def test_figures_known_answer():
    rise = [700.0, 716.0, 733.0, 749.0]
    fall = [720.0, 735.0, 751.0, 768.0]
    rows = rows_from(rise, fall, rise_first=[703.0, 716.0, 733.0, 749.0],
                     fall_first=[720.0, 735.0, 744.0, 768.0])
    result = delay.figures(rows, 0.31)
    assert result["step_ps"] == pytest.approx(17.0)
    assert result["insertion_ps"] == pytest.approx(710.0)
    assert result["range_ui"] == pytest.approx((758.5 - 710.0) / 625.0)
    assert result["first_edge_error_ps"] == pytest.approx(7.0)
    assert result["duty_error_ps"] == pytest.approx(20.0)
    assert result["supply_sensitivity"] == pytest.approx(0.31)
    assert result["rx_delay_ps"] == pytest.approx(210.0)
    assert result["rx_duty_error_ps"] == pytest.approx(10.0)
    assert result["monotonic"] == 1


def test_figures_pick_the_worst_in_either_order():
    base = [700.0, 715.0, 730.0]
    late = [700.0, 715.0, 752.0]
    first = delay.figures(rows_from(late, base), 0.0)
    second = delay.figures(rows_from(base, late), 0.0)
    assert first["step_ps"] == pytest.approx(37.0)
    assert second["step_ps"] == pytest.approx(37.0)
    assert first["duty_error_ps"] == pytest.approx(22.0)
    assert second["duty_error_ps"] == pytest.approx(22.0)
    early = delay.figures(rows_from(base, base, rise_first=[700.0, 709.0, 730.0]), 0.0)
    lagging = delay.figures(rows_from(base, base, fall_first=[700.0, 715.0, 741.0]), 0.0)
    assert early["first_edge_error_ps"] == pytest.approx(6.0)
    assert lagging["first_edge_error_ps"] == pytest.approx(11.0)


def test_falling_code_is_not_monotonic():
    result = delay.figures(rows_from([700.0, 690.0, 720.0], [700.0, 710.0, 720.0]), 0.0)
    assert result["monotonic"] == 0
    assert result["step_ps"] == pytest.approx(30.0)


def test_figures_reject_bad_tables():
    with pytest.raises(BenchError):
        delay.figures(rows_from([700.0], [700.0]), 0.0)
    with pytest.raises(BenchError):
        delay.figures({0: [700.0] * 8, 2: [730.0] * 8}, 0.0)
    rows = rows_from([700.0, 715.0], [700.0, 715.0])
    rows[1][3] = float("nan")
    with pytest.raises(BenchError):
        delay.figures(rows, 0.0)
    rows = rows_from([700.0, 715.0], [700.0, 715.0])
    rows[1] = rows[1][:7]
    with pytest.raises(BenchError):
        delay.figures(rows, 0.0)


# Supply sensitivity

def test_sensitivity_known_answer():
    # 5% less VDD and 2.5% more delay is 0.5% of delay per % of VDD
    assert delay.sensitivity_figure(1000.0, 1025.0) == pytest.approx(0.5)
    assert delay.sensitivity_figure(1000.0, 985.0) == pytest.approx(0.3)


def test_sensitivity_rejects_missing_delays():
    for nominal, low in ((0.0, 1000.0), (1000.0, float("nan")), (-5.0, 10.0)):
        with pytest.raises(BenchError):
            delay.sensitivity_figure(nominal, low)


def supply_rows(values):
    """Rows whose out and slicer clock delays are both the given value."""
    return {code: [0, 0, value, value, 0, 0, value, value] for code, value in values.items()}


def test_used_sensitivity_picks_the_worst_in_either_order():
    rows = supply_rows({code: 700.0 + 10 * code for code in range(161)})
    worse_early = supply_rows({0: 721.0, 32: 1030.0})
    worse_late = supply_rows({0: 707.0, 32: 1045.5})
    assert delay.used_sensitivity(rows, worse_early) == pytest.approx(0.6)
    assert delay.used_sensitivity(rows, worse_late) == pytest.approx(0.5)


def test_used_sensitivity_leaves_out_codes_past_the_used_range():
    rows = supply_rows({code: 700.0 + 10 * code for code in range(161)})
    # code 100 is at 1700 ps, beyond the insertion plus 1.3 UI (1512.5 ps), so its large change is not used;
    # code 80 (1500 ps) is inside it
    low = supply_rows({0: 707.0, 80: 1515.0, 100: 2000.0})
    assert delay.used_sensitivity(rows, low) == pytest.approx(0.2)
    with pytest.raises(BenchError):
        delay.used_sensitivity(rows, supply_rows({200: 1.0}))


def test_supply_step_known_answer_in_either_order():
    rows = supply_rows({code: 700.0 + 10 * code for code in range(161)})
    assert delay.supply_step_ps(rows, supply_rows({0: 712.0, 32: 1041.0})) == pytest.approx(21.0)
    assert delay.supply_step_ps(rows, supply_rows({0: 721.0, 32: 1027.0})) == pytest.approx(21.0)
    # a faster path counts by its size
    assert delay.supply_step_ps(rows, supply_rows({0: 690.0, 32: 1024.0})) == pytest.approx(10.0)


def test_supply_shift_keeps_its_sign():
    rows = supply_rows({0: 700.0, 80: 1500.0})
    assert delay.supply_shift_ps(rows, supply_rows({0: 712.5, 80: 1500.0}), 0) == pytest.approx(12.5)
    assert delay.supply_shift_ps(rows, supply_rows({0: 700.0, 80: 1490.0}), 80) == pytest.approx(-10.0)
    with pytest.raises(BenchError):
        delay.supply_shift_ps(rows, supply_rows({0: 700.0}), 80)


def test_supply_figures_read_the_slicer_clock():
    # out moves 5 ps, the slicer clock 25 ps: the supply figures must take the slicer clock
    rows = {0: [0, 0, 700.0, 700.0, 0, 0, 800.0, 800.0]}
    low = {0: [0, 0, 705.0, 705.0, 0, 0, 825.0, 825.0]}
    assert delay.supply_step_ps(rows, low) == pytest.approx(25.0)
    assert delay.supply_shift_ps(rows, low, 0) == pytest.approx(25.0)


# Waveform file

def test_read_waves_good_file(tmp_path):
    path = tmp_path / "good.data"
    path.write_text(" time v(dqs_t) v(dqs_c) v(clk) v(out) v(sclk)\n 0 1.2 1.2 0 0 0\n 1e-12 1.1 1.2 0.5 0.25 0.125\n")
    waves = delay.read_waves(path)
    assert waves["time"] == [0.0, 1e-12]
    assert waves["v(clk)"] == [0.0, 0.5]
    assert waves["v(out)"] == [0.0, 0.25]
    assert waves["v(sclk)"] == [0.0, 0.125]


@pytest.mark.parametrize("name", ["garbled", "nan", "short_row", "time_back", "swapped_header",
                                  "one_row", "empty"])
def test_read_waves_rejects_bad_files(name):
    with pytest.raises(BenchError):
        delay.read_waves(CASES / f"delay_waves_{name}.txt")


def test_read_waves_missing_file(tmp_path):
    with pytest.raises(BenchError):
        delay.read_waves(tmp_path / "absent.data")


# Schedule and sources

def test_schedule_and_sources_run_forward():
    bursts = delay.schedule([0, 1, 80, 159])
    for before, after in zip(bursts, bursts[1:]):
        assert after["start"] >= before["end"]
    for burst in bursts:
        assert [b - a for a, b in zip(burst["edges"], burst["edges"][1:])] == [delay.UI_PS] * 3
    for line in delay.sources(bursts, VDDQ).splitlines() + delay.selects(bursts, VDD).splitlines():
        times = [float(t) for t in re.findall(r"([0-9.]+)p ", line)]
        assert all(b > a for a, b in zip(times, times[1:])), line


def test_selects_follow_the_code():
    bursts = delay.schedule([3, 4])
    lines = dict(line.split(" ", 1) for line in delay.selects(bursts, VDD).splitlines()
                 if line.startswith("Vsel"))
    assert lines["Vsel2"].endswith(f" 0 {VDD}")
    assert "PWL" in lines["Vsel3"]
    assert lines["Vsel4"].endswith(" 0 0")


def test_parse_codes():
    assert delay.parse_codes("0-3,7") == [0, 1, 2, 3, 7]
    assert delay.parse_codes("159-160") == [159, 160]
    with pytest.raises(BenchError):
        delay.parse_codes("150-161")
    with pytest.raises(ValueError):
        delay.parse_codes("one")


# Whole bench

def test_bench_fails_without_its_inputs(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "absent_netlist.spice"), SIGNOFF_VDD="1.8",
               SIGNOFF_VDDQ="1.2", SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "delay.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "delay bench failed" in result.stderr
    assert not (tmp_path / "delay_table.csv").exists()
    assert math.isfinite(result.returncode)


# Trim and selects

def test_run_kinds_of_the_deck_names():
    assert delay.run_kind("master_t51_c160") == "master_trim"
    assert delay.run_kind("master_t51_c160_p3") == "master_trim"
    assert delay.run_kind("master_t51_c40") == "master_code"
    assert delay.run_kind("master_t51_c100_p3") == "master_code"
    assert delay.run_kind("delay_8") == "table"
    assert delay.run_kind("supply_all_1") == "supply"
    assert delay.run_kind("supply_line") == "supply"
    assert delay.run_kind("train_126") == "train"
    for name in ("master_c40", "delay_x", "train_", "lane_0", ""):
        with pytest.raises(BenchError):
            delay.run_kind(name)


def test_run_cpu_goes_to_its_kind(tmp_path):
    deck = tmp_path / "train_7.sp"
    deck.write_text("* known answer\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit\n.endc\n.end\n")
    before = dict(delay.cpu_by_kind)
    delay.run_ngspice(tmp_path, deck)
    assert delay.cpu_by_kind["train"] > before.get("train", 0.0)
    assert all(delay.cpu_by_kind[kind] == value for kind, value in before.items() if kind != "train")
    assert (tmp_path / "train_7.log").read_text()
    # a deck ngspice cannot read fails, and a deck of no known kind is not run
    broken = tmp_path / "train_8.sp"
    broken.write_text("* broken\nV1 a 0 1\n.control\nsource nofile.sp\nquit 1\n.endc\n.end\n")
    with pytest.raises(BenchError):
        delay.run_ngspice(tmp_path, broken)
    with pytest.raises(BenchError):
        delay.run_ngspice(tmp_path, tmp_path / "other.sp")


def test_trim_sources_set_the_bits():
    lines = delay.trim_sources(37, VDD).splitlines()
    levels = {line.split()[0]: line.split()[-1] for line in lines if line.startswith("Vtrim")}
    # 37 = 100101: bits 0, 2 and 5 high
    assert levels == {"Vtrim0": str(VDD), "Vtrim1": "0", "Vtrim2": str(VDD), "Vtrim3": "0",
                      "Vtrim4": "0", "Vtrim5": str(VDD)}
    for bad in (-1, 64):
        with pytest.raises(BenchError):
            delay.trim_sources(bad, VDD)


def test_top_code_turns_every_unit_on():
    lines = [line for line in delay.selects([{"code": 160, "start": 0.0}], VDD).splitlines() if line.startswith("Vsel")]
    assert len(lines) == 160
    assert all(line.endswith(f" 0 {VDD}") for line in lines)


# Master decisions

def master_wave_set(line, hit_2ui, hit_90, stop, replica, drop_sampled):
    """Waveforms from the slicer clock's and slicers' corners, with the sampled phases crossing replica ps
    after each ck800 rise and fall (one period dropped where drop_sampled names it)."""
    sampled = [(0.0, 0.0)]
    for number in range(int(stop // delay.PERIOD_PS) + 1):
        if number == drop_sampled:
            continue
        rise = delay.CLOCK_FIRST_PS + number * delay.PERIOD_PS + replica
        sampled += [(rise - 20, 0.0), (rise + 20, VDD), (rise + delay.UI_PS - 20, VDD), (rise + delay.UI_PS + 20, 0.0)]
    times = [float(t) for t in range(0, int(stop) + 1)]
    true = [pwl_value(sampled, t) for t in times]
    return {"time": [t * 1e-12 for t in times],
            "v(xmaster.slice_clk)": [pwl_value(line, t) for t in times],
            "v(xmaster.ck800_d)": true,
            "v(xmaster.ck800b_d)": [VDD - v for v in true],
            "v(hit_2ui)": [pwl_value(hit_2ui, t) for t in times],
            "v(hit_90)": [pwl_value(hit_90, t) for t in times]}


def master_waves(slots, delays, decisions, other=(0, 0), drop_rise=None, replica=150.0, drop_sampled=None,
                 filler=650.0):
    """Master waveforms: line_out rises at every ck800 rise plus its delay; the slicers' outputs change 100 ps
    after each rise, to the slot's decision at its edge and to `other` at every other edge, whose delay is
    `filler`. The sampled
    phases ck800_d and ck800b_d cross `replica` ps after every ck800 rise and fall."""
    count = slots[-1]["edge_number"] + 2
    by_edge = {slot["edge_number"]: index for index, slot in enumerate(slots)}
    rises = []
    for number in range(count):
        edge = delay.CLOCK_FIRST_PS + number * delay.PERIOD_PS
        rises.append(edge + (delays[by_edge[number]] if number in by_edge else filler))
    if drop_rise is not None:
        del rises[drop_rise]
    stop = delay.master_stop_ps(slots)
    line, hit_2ui, hit_90 = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for number, rise in enumerate(rises):
        line += [(rise - 20, 0.0), (rise + 20, VDD), (rise + 580, VDD), (rise + 620, 0.0)]
        level = decisions[by_edge[number]] if number in by_edge and drop_rise is None else other
        hit_2ui += [(rise + 90, hit_2ui[-1][1]), (rise + 110, level[0] * VDD)]
        hit_90 += [(rise + 90, hit_90[-1][1]), (rise + 110, level[1] * VDD)]
    return master_wave_set(line, hit_2ui, hit_90, stop, replica, drop_sampled)


def test_master_decisions_known_answer():
    slots = delay.master_slots([40, 41])
    waves = master_waves(slots, [700.0, 905.0], [(1, 0), (0, 1)], other=(0, 0))
    result = delay.master_decisions(waves, slots, VDD)
    assert result[40][:2] == (1, 0) and result[41][:2] == (0, 1)
    # the delay the slicers see: the slicer clock's rise less the sampled phases' crossing (150 ps)
    assert result[40][2] == pytest.approx(550.0, abs=0.5)
    assert result[41][2] == pytest.approx(755.0, abs=0.5)
    # the other edges' decisions must not leak into a slot's, in either sense
    waves = master_waves(slots, [700.0, 905.0], [(0, 1), (1, 0)], other=(1, 1))
    result = delay.master_decisions(waves, slots, VDD)
    assert result[40][:2] == (0, 1) and result[41][:2] == (1, 0)


def test_master_delay_follows_the_sampled_clock():
    slots = delay.master_slots([40])
    early = delay.master_decisions(master_waves(slots, [1500.0], [(1, 0)], replica=100.0, filler=1500.0), slots, VDD)
    late = delay.master_decisions(master_waves(slots, [1500.0], [(1, 0)], replica=400.0, filler=1500.0), slots, VDD)
    assert early[40][2] == pytest.approx(1400.0, abs=0.5)
    assert late[40][2] == pytest.approx(1100.0, abs=0.5)
    # a slicer clock ahead of the sampled clock gives a delay below zero, not an error
    ahead = delay.master_decisions(master_waves(slots, [300.0], [(1, 0)], replica=400.0, filler=300.0), slots, VDD)
    assert ahead[40][2] == pytest.approx(-100.0, abs=0.5)


def test_master_missing_sampled_edge_fails():
    slots = delay.master_slots([40])
    with pytest.raises(BenchError):
        delay.master_decisions(master_waves(slots, [700.0], [(1, 0)], drop_sampled=1), slots, VDD)


def test_master_missing_sampled_clock_fails(tmp_path):
    slots = delay.master_slots([40])
    waves = master_waves(slots, [700.0], [(1, 0)])
    names = [name for name in waves if name != "time" and name != "v(xmaster.ck800b_d)"]
    path = tmp_path / "master.data"
    path.write_text(" ".join(["time"] + names) + "\n" + "\n".join(
        " ".join(f"{waves[name][n]:.6e}" for name in ["time"] + names) for n in range(0, len(waves["time"]), 50)))
    with pytest.raises(BenchError):
        delay.read_columns(path, [f"v({node})" for node in delay.MASTER_NODES])


def test_code_runs_split_at_jumps():
    assert delay.code_runs([0, 80, 160]) == [[0], [80], [160]]
    assert delay.code_runs([20, 21, 22, 40, 41]) == [[20, 21, 22], [40, 41]]
    assert delay.code_runs([160]) == [[160]]


def test_master_slots_leave_time_for_the_edge():
    slots = delay.master_slots([0, 1, 2])
    for before, after in zip(slots, slots[1:]):
        assert after["start"] - before["edge"] == 2 * delay.PERIOD_PS - delay.SELECT_LEAD_PS
        assert after["edge"] - after["start"] == delay.SELECT_LEAD_PS
    # long slots leave the whole delay bound
    slots = delay.master_slots([0, 1, 2], delay.LONG_SLOT_PERIODS)
    for before, after in zip(slots, slots[1:]):
        assert before["edge"] + delay.MASTER_DELAY_MAX_PS <= after["start"]
        assert after["edge"] - after["start"] == delay.SELECT_LEAD_PS
    with pytest.raises(BenchError):
        delay.master_slots([0, 1], 1)


def test_master_edge_still_in_the_line_fails():
    slots = delay.master_slots([40, 41])
    room = slots[1]["start"] - slots[0]["edge"]
    early, late = room - 20.0, room + 20.0
    # code 40's edge reaches the slicer clock 20 ps before code 41's selects move, then 20 ps after
    result = delay.master_decisions(master_waves(slots, [early, early], [(1, 0), (0, 1)], filler=early), slots, VDD)
    assert result[40][:2] == (1, 0) and result[41][:2] == (0, 1)
    with pytest.raises(delay.SlotOverrun):
        delay.master_decisions(master_waves(slots, [late, early], [(1, 0), (0, 1)], filler=early), slots, VDD)
    # the last slot has no next selects
    result = delay.master_decisions(master_waves(slots, [early, late], [(1, 0), (0, 1)], filler=early), slots, VDD)
    assert result[41][:2] == (0, 1)


def test_master_run_again_with_long_slots_or_to_the_whole_bound(monkeypatch):
    calls = []
    short, full, long = delay.SHORT_DELAY_MAX_PS, delay.MASTER_DELAY_MAX_PS, delay.LONG_SLOT_PERIODS

    def run(run_dir, header, netlist, vdd, trim, codes, periods, bound):
        calls.append((periods, bound))
        if periods < needs[0]:
            raise delay.SlotOverrun("edge still in the line")
        if bound < needs[1]:
            raise delay.ShortRun("no decision inside the run")
        return {(trim, code): (1, 0, 500.0) for code in codes}

    monkeypatch.setattr(delay, "simulate_master_slots", run)
    for needs, expected in (((0, 0), [(2, short)]),
                            ((long, 0), [(2, short), (long, short)]),
                            ((0, full), [(2, short), (2, full)]),
                            ((long, full), [(2, short), (long, short), (long, full)])):
        calls.clear()
        assert delay.simulate_master_run(None, None, None, VDD, 40, [3, 4]) == {(40, 3): (1, 0, 500.0),
                                                                               (40, 4): (1, 0, 500.0)}
        assert calls == expected
    # past long slots or past the whole bound it is an error
    for needs in ((long + 1, 0), (0, full + 1)):
        with pytest.raises(BenchError):
            delay.simulate_master_run(None, None, None, VDD, 40, [3, 4])


def cut_waves(waves, stop_ps):
    keep = sum(1 for t in waves["time"] if t <= stop_ps * 1e-12)
    return {name: values[:keep] for name, values in waves.items()}


def test_short_master_run_reads_its_decision_or_asks_for_the_whole_bound():
    slots = delay.master_slots([40, 41])
    short = delay.SHORT_DELAY_MAX_PS
    stop = delay.master_stop_ps(slots, short)
    assert stop == slots[-1]["edge"] + short + 300.0
    # the last decision read 500 ps after its rise, 280 ps before the stop: the same as the whole run
    waves = master_waves(slots, [1500.0, 1500.0], [(1, 0), (0, 1)], filler=1500.0)
    whole = delay.master_decisions(waves, slots, VDD)
    assert delay.master_decisions(cut_waves(waves, stop), slots, VDD, short) == whole
    assert whole[41][:2] == (0, 1)
    # a rise too late for its read, or past the stop, asks for the whole bound; the whole run reads it
    for late in (short - 200.0, short + 100.0):
        waves = master_waves(slots, [1500.0, late], [(1, 0), (0, 1)], filler=1500.0)
        with pytest.raises(delay.ShortRun):
            delay.master_decisions(cut_waves(waves, stop), slots, VDD, short)
        assert delay.master_decisions(waves, slots, VDD)[41][:2] == (0, 1)
    waves = master_waves(slots, [1500.0, short + 400.0], [(1, 0), (0, 1)], filler=1500.0)
    with pytest.raises(delay.ShortRun):
        delay.master_decisions(cut_waves(waves, stop), slots, VDD, short)


def test_master_swallowed_pulse_fails():
    slots = delay.master_slots([40, 41])
    waves = master_waves(slots, [700.0, 705.0], [(1, 0), (0, 1)], drop_rise=4)
    with pytest.raises(BenchError):
        delay.master_decisions(waves, slots, VDD)


def test_master_delay_out_of_bounds_fails():
    slots = delay.master_slots([40])
    waves = master_waves(slots, [delay.MASTER_DELAY_MAX_PS + 100.0], [(1, 0)])
    with pytest.raises(BenchError):
        delay.master_decisions(waves, slots, VDD)


# Calibration loop: the RTL on a behavioural master

def behavioural_delay(trim, code, unit_63=3.0, step=0.03):
    return (60 + code) * unit_63 * (1 + step) ** (63 - trim)


def behavioural_run(unit_63):
    def run(trim, codes):
        result = {}
        for code in codes:
            d = behavioural_delay(trim, code, unit_63)
            result[(trim, code)] = (int(0 < d % delay.PERIOD_PS < delay.UI_PS),
                                    int(0 < (d - delay.UI_PS / 2) % delay.PERIOD_PS < delay.UI_PS), d)
        return result
    return run


@pytest.fixture(scope="module")
def calibration_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("delay_cal")
    delay.compile_calibration(folder)
    return folder


def test_calibration_loop_locks_alike_from_every_start(calibration_dir):
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        master = delay.Master(behavioural_run(3.0), pool)
        results = {}
        for state in delay.CAL_STARTS:
            previous, results[state] = delay.calibrate(calibration_dir, master, state)
            if state == "zero":
                assert previous["trim"] == 0 and previous["fail"] == 1
            if state == "mid":
                assert previous["trim"] == 32 and previous["done"] == 1
        master.finish()
    trim, code_1ui, code_1p5ui, codes_per_ui = delay.agreed_lock(results)
    expected = max(t for t in range(64) if behavioural_delay(t, 160) >= delay.PERIOD_PS)
    assert trim == expected
    assert code_1ui == min(c for c in range(161) if behavioural_delay(trim, c) >= delay.UI_PS)
    assert code_1p5ui == min(c for c in range(161) if behavioural_delay(trim, c) >= 1.5 * delay.UI_PS)
    assert codes_per_ui == 2 * (code_1p5ui - code_1ui)


def test_calibration_loop_reports_a_pinned_trim(calibration_dir):
    import concurrent.futures
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        # far too fast: never 2 UI at any trim
        master = delay.Master(behavioural_run(0.5), pool)
        _, result = delay.calibrate(calibration_dir, master, "reset")
        master.finish()
    assert result["fail"] == 1 and result["done"] == 0
    with pytest.raises(BenchError):
        delay.agreed_lock({"reset": result})


def test_agreed_lock_rejects_disagreement_and_gaps():
    good = {"trim": 40, "code_1ui": 12, "code_1p5ui": 70, "codes_per_ui": 116, "done": 1, "fail": 0}
    assert delay.agreed_lock({"reset": good, "zero": dict(good)}) == (40, 12, 70, 116)
    for changed in ({"trim": 41}, {"code_1ui": 13}):
        with pytest.raises(BenchError):
            delay.agreed_lock({"reset": good, "zero": dict(good, **changed)})
        with pytest.raises(BenchError):
            delay.agreed_lock({"reset": dict(good, **changed), "zero": good})
    missing = dict(good)
    del missing["codes_per_ui"]
    with pytest.raises(BenchError):
        delay.agreed_lock({"reset": missing})


def test_calibration_fields_garbled():
    assert delay.parse_fields("RESULT trim=5 done=1") == {"trim": 5, "done": 1}
    with pytest.raises(BenchError):
        delay.parse_fields("RESULT trim=x done=1")


def fake_calibration(folder, lines):
    """A stand-in for the calibration bench that prints the given lines and ends."""
    source = folder / "fake.sv"
    body = "\n".join(f'    $display("{line}");' for line in lines)
    source.write_text(f"`timescale 1ps/1ps\nmodule fake;\n  initial begin\n{body}\n    $finish;\n  end\nendmodule\n")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "delay_cal.vvp"), str(source)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("lines", [
    ["ASK 63"],                                   # request without its code
    ["PREVIOUS trim=63 done=0 fail=0"],           # ends without a result
    ["RESULT trim=40 done=1 fail=0"],             # result without the state before it
    ["ERROR no answer from the bench"],
    ["PREVIOUS trim=63 done=0 fail=0", "RESULT trim=4x done=1"],
])
def test_calibration_bench_output_must_be_whole(tmp_path, lines):
    fake_calibration(tmp_path, lines)
    with pytest.raises(BenchError):
        delay.calibrate(tmp_path, delay.Master(behavioural_run(3.0), None), "reset")


def test_master_runs_each_setting_once():
    import concurrent.futures
    calls = []
    inner = behavioural_run(3.0)

    def run(trim, codes):
        calls.append((trim, tuple(codes)))
        return inner(trim, codes)

    found = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        master = delay.Master(run, pool, found.append)
        first = master.decide(63, 160)
        master.decide(62, 160)
        master.decide(63, 160)
        chunk = master.decide(40, 25)
        master.decide(40, 39)
        master.decide(40, 41)
        master.finish()
    assert first == inner(63, [160])[(63, 160)]
    assert chunk == inner(40, [25])[(40, 25)]
    assert sorted(calls) == sorted(set(calls))
    # one trim ahead of the search, and code chunks only as the search reaches them
    assert [trim for trim, codes in calls if codes == (160,)] == [63, 62, 61]
    assert sorted(codes[0] for trim, codes in calls if trim == 40) == sorted({c - c % delay.CHUNK for c in (25, 39, 41)})
    # the found trim is handed on once, at the first code setting
    assert found == [40]


def linear_decisions(codes, start=200.0, slope=5.0, flip_ps=600.0):
    return {code: (int(start + slope * code < flip_ps), 1, start + slope * code) for code in codes}


def test_sweep_end_known_answer():
    # 1 UI flip between codes 79 and 80 (597.5 ps), so the search ends near 910 ps, code 142
    assert delay.sweep_end(linear_decisions(range(0, 100))) == 99 + 43 + delay.SWEEP_MARGIN
    # twice the slope, half the codes to go: flip between 39 and 40, end near 910 ps, code 71
    assert delay.sweep_end(linear_decisions(range(0, 60), slope=10.0)) == 59 + 12 + delay.SWEEP_MARGIN
    # past the predicted end already: no codes to go beyond the margin
    assert delay.sweep_end(linear_decisions(range(0, 150))) == 149 + delay.SWEEP_MARGIN


def test_sweep_end_needs_the_flip_and_a_slope():
    assert delay.sweep_end(linear_decisions(range(0, 60))) is None           # no 1 UI flip yet
    assert delay.sweep_end(linear_decisions(list(range(0, 90)) + [95])) is None   # gap at the end
    assert delay.sweep_end(linear_decisions(range(0, 100), start=1200.0, slope=-5.0, flip_ps=1000.0)) is None
    # a trim decision at code 160 is not part of the search
    decisions = linear_decisions(range(0, 100))
    decisions[160] = (1, 0, 5000.0)
    assert delay.sweep_end(decisions) == 99 + 43 + delay.SWEEP_MARGIN


def test_code_chunks_end_near_the_search_end(calibration_dir):
    import concurrent.futures
    calls = []
    inner = behavioural_run(3.0)

    def run(trim, codes):
        calls.append((trim, tuple(codes)))
        return inner(trim, codes)

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        master = delay.Master(run, pool)
        _, result = delay.calibrate(calibration_dir, master, "reset")
        master.finish()
    assert result["done"] == 1
    chunks = sorted(codes for trim, codes in calls if trim == result["trim"] and codes != (160,))
    # contiguous chunks from code 0, none run twice, the last ending a few codes past the search's end
    assert chunks[0][0] == 0
    assert all(after[0] == before[-1] + 1 for before, after in zip(chunks, chunks[1:]))
    assert result["code_1p5ui"] <= chunks[-1][-1] <= result["code_1p5ui"] + delay.SWEEP_MARGIN + 2


def test_master_failure_fails_only_a_used_decision():
    import concurrent.futures
    inner = behavioural_run(3.0)

    def run(trim, codes):
        if trim == 61:
            raise BenchError("swallowed pulse")
        return inner(trim, codes)

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        master = delay.Master(run, pool)
        master.decide(63, 160)
        master.finish()          # trim 61 ran ahead and failed; no decision used it
        master = delay.Master(run, pool)
        master.decide(62, 160)
        with pytest.raises(BenchError):
            master.decide(61, 160)
        master.finish()


# Read trains

def train_waves(code, count, sclk_delays, out_delays=None, rx_delays=None, drop_sclk_edge=None):
    """Waveforms of one read train every 2 ps, with the given delays in ps per edge (rising first)."""
    import numpy as np
    train = delay.schedule_train(code, count)
    edges = train["edges"]
    true, comp = strobe_pins(edges, train["low"])
    rx_delays = rx_delays or [250.0] * count
    out_delays = out_delays or [d - 100.0 for d in sclk_delays]
    sclk_edges = list(zip(edges, sclk_delays))
    if drop_sclk_edge is not None:
        del sclk_edges[drop_sclk_edge:drop_sclk_edge + 2]
    signals = {"v(dqs_t)": true, "v(dqs_c)": comp, "v(clk)": square(edges, rx_delays, 40.0, 0.0, VDD),
               "v(out)": square(edges, out_delays, 60.0, 0.0, VDD),
               "v(sclk)": square([e for e, _ in sclk_edges], [d for _, d in sclk_edges], 30.0, 0.0, VDD)}
    times = np.arange(0.0, train["end"] + 1.0, 2.0)
    waves = {"time": list(times * 1e-12)}
    for name, points in signals.items():
        waves[name] = list(np.interp(times, [t for t, _ in points], [v for _, v in points]))
    return train, waves


def interleave(rises, falls):
    return [value for pair in zip(rises, falls) for value in pair]


def test_schedule_train_edges_and_sources():
    train = delay.schedule_train(126)
    assert len(train["edges"]) == delay.TRAIN_EDGES >= 40
    assert [b - a for a, b in zip(train["edges"], train["edges"][1:])] == [delay.UI_PS] * (delay.TRAIN_EDGES - 1)
    assert train["edges"][0] == train["low"] + delay.PREAMBLE_PS
    assert train["end"] > train["edges"][-1] + delay.delay_bound_ps(126)
    lines = delay.sources([train], VDDQ).splitlines()
    for line in lines:
        times = [float(t) for t in re.findall(r"([0-9.]+)p ", line)]
        assert all(b > a for a, b in zip(times, times[1:])), line
    # every edge moves both pins: two points each on the true and the complement pin
    assert len(re.findall(r"p ", lines[1])) == 1 + 2 * delay.TRAIN_EDGES
    with pytest.raises(BenchError):
        delay.schedule_train(126, 41)


def test_edge_delays_of_a_train_known_answer():
    count = 16
    sampling = interleave([1480.0, 1490.0, 1496.0] + [1500.0] * 5, [1550.0, 1541.0, 1537.0] + [1535.0] * 5)
    train, waves = train_waves(126, count, sampling)
    found = delay.edge_delays(waves, train, VDD)
    assert found["sclk"] == pytest.approx(sampling, abs=0.5)
    assert found["out"] == pytest.approx([d - 100.0 for d in sampling], abs=0.5)
    assert found["clk"] == pytest.approx([250.0] * count, abs=0.5)


def test_edge_delays_of_a_train_with_a_swallowed_pulse_fail():
    train, waves = train_waves(126, 16, [1500.0, 1535.0] * 8, drop_sclk_edge=6)
    with pytest.raises(BenchError):
        delay.edge_delays(waves, train, VDD)


def test_train_figures_known_answer():
    # the last pair: the rise 3 ps early, the fall 9 ps late
    sampling = interleave([1480.0, 1490.0, 1496.0] + [1500.0] * 4 + [1497.0],
                          [1550.0, 1541.0, 1537.0] + [1535.0] * 4 + [1544.0])
    result = delay.train_figures(sampling)
    assert result["settled_rise_ps"] == pytest.approx(1500.0)
    assert result["settled_fall_ps"] == pytest.approx(1535.0)
    # after the first edge: 1550 (first fall) down to 1490 (second rise)
    assert result["spread_ps"] == pytest.approx(60.0)
    assert result["first_rise_error_ps"] == pytest.approx(-20.0)
    assert result["first_fall_error_ps"] == pytest.approx(15.0)
    assert result["drift_ps"] == pytest.approx(10.0)
    assert result["last_edge_error_ps"] == pytest.approx(9.0)
    # edges 1 to 4 are further than 5 ps from their settled delay, edge 5 (1496) is not; the last fall,
    # 9 ps out, does not count
    assert result["settle_edges"] == 4


def test_train_figures_leave_the_last_pair_out_of_the_settled_delays():
    # a last pair far out moves neither the settled delays nor the settling count, in either sense
    for last in ((1530.0, 1535.0), (1500.0, 1560.0)):
        sampling = interleave([1500.0] * 7 + [last[0]], [1535.0] * 7 + [last[1]])
        result = delay.train_figures(sampling)
        assert result["settled_rise_ps"] == pytest.approx(1500.0)
        assert result["settled_fall_ps"] == pytest.approx(1535.0)
        assert result["settle_edges"] == 0
    assert delay.train_figures(interleave([1500.0] * 7 + [1530.0], [1535.0] * 8))["last_edge_error_ps"] == \
        pytest.approx(30.0)
    assert delay.train_figures(interleave([1500.0] * 8, [1535.0] * 7 + [1510.0]))["last_edge_error_ps"] == \
        pytest.approx(-25.0)


def test_train_figures_settled_means_over_the_tail():
    # the tail's rises alternate 1498 and 1502, its falls 1530 and 1540: means 1500 and 1535
    sampling = interleave([1500.0] * 3 + [1498.0, 1502.0, 1498.0, 1502.0, 1500.0],
                          [1535.0] * 3 + [1530.0, 1540.0] * 2 + [1535.0])
    result = delay.train_figures(sampling)
    assert result["settled_rise_ps"] == pytest.approx(1500.0)
    assert result["settled_fall_ps"] == pytest.approx(1535.0)
    assert result["settle_edges"] == 0


def test_train_figures_keep_the_sign_of_the_larger_drift_in_either_order():
    # the fall drifts 12 ps the other way from the rise's 3 ps, then the reverse
    falls_late = interleave([1500.0, 1497.0] + [1500.0] * 6, [1535.0, 1547.0] + [1535.0] * 6)
    rises_late = interleave([1500.0, 1512.0] + [1500.0] * 6, [1535.0, 1532.0] + [1535.0] * 6)
    assert delay.train_figures(falls_late)["drift_ps"] == pytest.approx(-12.0)
    assert delay.train_figures(rises_late)["drift_ps"] == pytest.approx(-12.0)
    early = interleave([1500.0, 1488.0] + [1500.0] * 6, [1535.0] * 8)
    assert delay.train_figures(early)["drift_ps"] == pytest.approx(12.0)


def test_train_figures_reject_garbled_trains():
    good = interleave([1500.0] * 8, [1535.0] * 8)
    with pytest.raises(BenchError):
        delay.train_figures(good[:-1])
    with pytest.raises(BenchError):
        delay.train_figures(good[:delay.TRAIN_SETTLED + 2])
    with pytest.raises(BenchError):
        delay.train_figures(good[:5] + [float("nan")] + good[6:])
    with pytest.raises(BenchError):
        delay.train_figures(good[:5] + [-1.0] + good[6:])


def test_worst_train_in_either_order():
    a = {"spread_ps": 60.0, "first_rise_error_ps": -20.0, "first_fall_error_ps": 5.0, "drift_ps": -8.0,
         "last_edge_error_ps": 3.0, "settle_edges": 4}
    b = {"spread_ps": 40.0, "first_rise_error_ps": 3.0, "first_fall_error_ps": 25.0, "drift_ps": 2.0,
         "last_edge_error_ps": -9.0, "settle_edges": 12}
    for trains in ({30: a, 126: b}, {30: b, 126: a}):
        worst = delay.worst_train(trains)
        assert worst == {"train_spread_ps": 60.0, "first_edge_error_ps": 25.0, "train_drift_ps": 8.0,
                         "train_last_edge_error_ps": 9.0, "train_settle_edges": 12}
    with pytest.raises(BenchError):
        delay.worst_train({})


# Trim steps in one transient

def test_cal_settle_reads_the_logic(tmp_path):
    source = tmp_path / "dly_cal.sv"
    source.write_text("module dly_cal #(\n  // cycles\n  parameter int SETTLE = 7\n) ();\nendmodule\n")
    assert delay.cal_settle(source) == 7
    assert delay.cal_settle() >= 2
    for text in ("module dly_cal #(parameter int SETTLE = x) ();", "module dly_cal;",
                 "parameter int SETTLE = 5\nparameter int SETTLE = 6", "parameter int SETTLE = 1"):
        source.write_text(text)
        with pytest.raises(BenchError):
            delay.cal_settle(source)
    with pytest.raises(BenchError):
        delay.cal_settle(tmp_path / "absent.sv")


def test_step_plans_start_above_the_lock_and_cross_the_nearest_boundary():
    assert delay.step_plans(40) == {"search": [42, 41, 40], "boundary": [48, 47, 48]}
    assert delay.step_plans(39) == {"search": [41, 40, 39], "boundary": [32, 31, 32]}
    assert delay.step_plans(16) == {"search": [18, 17, 16], "boundary": [16, 15, 16]}
    assert delay.step_plans(62) == {"search": [63, 62], "boundary": [48, 47, 48]}
    assert delay.step_plans(0) == {"search": [2, 1, 0], "boundary": [16, 15, 16]}
    for lock in (-1, 63, 64):
        with pytest.raises(BenchError):
            delay.step_plans(lock)


def test_step_times_follow_the_logic():
    changes, reads = delay.step_times(3, 5)
    first = delay.CLOCK_FIRST_PS + delay.STEPS_LEAD_PERIODS * delay.PERIOD_PS
    assert changes == [first, first + 60000.0]
    assert reads == [first, first + 40000.0, first + 100000.0]
    changes, reads = delay.step_times(2, 16)
    assert changes == [first] and reads == [first, first + 150000.0]


def test_steps_trim_sources_change_each_bit_at_its_time():
    text = delay.steps_trim_sources([32, 31, 32], [1000.0, 61000.0], VDD)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # trim 32 -> 31 -> 32: bit 5 falls and rises, bits 0 to 4 rise and fall
    assert f"PWL(0p {VDD} 1000p {VDD} 1100p 0 61000p 0 61100p {VDD})" in lines["Vtrim5"]
    assert f"PWL(0p 0 1000p 0 1100p {VDD} 61000p {VDD} 61100p 0)" in lines["Vtrim0"]
    assert "Rtrim3 trimsrc3 trim3 1k" in text
    with pytest.raises(BenchError):
        delay.steps_trim_sources([32, 31], [1000.0, 2000.0], VDD)
    with pytest.raises(BenchError):
        delay.steps_trim_sources([64, 63], [1000.0], VDD)


def step_waves(delays, levels, replica=150.0, drop_sampled=None):
    """Master waveforms edge by edge: the slicer clock rises delays[n] after the n-th ck800 rise and the
    slicers' outputs go to levels[n] 100 ps after it; the sampled phases cross replica ps after each
    ck800 rise and fall."""
    rises = [delay.CLOCK_FIRST_PS + number * delay.PERIOD_PS + shift for number, shift in enumerate(delays)]
    stop = rises[-1] + delay.PERIOD_PS
    line, hit_2ui, hit_90 = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, 0.0)]
    for rise, level in zip(rises, levels):
        line += [(rise - 20, 0.0), (rise + 20, VDD), (rise + 580, VDD), (rise + 620, 0.0)]
        hit_2ui += [(rise + 90, hit_2ui[-1][1]), (rise + 110, level[0] * VDD)]
        hit_90 += [(rise + 90, hit_90[-1][1]), (rise + 110, level[1] * VDD)]
    return master_wave_set(line, hit_2ui, hit_90, stop, replica, drop_sampled)


def test_step_decisions_read_the_last_latched_edge():
    # edges 0 to 9 at delays 1000 + 10 n ps; the 2 UI slicer reads high only after edges 4 and 7
    delays = [1000.0 + 10 * n for n in range(10)]
    levels = [(int(n in (4, 7)), int(n == 7)) for n in range(10)]
    waves = step_waves(delays, levels)
    rise = [delay.CLOCK_FIRST_PS + n * delay.PERIOD_PS + delays[n] for n in range(10)]
    # a read DECISION_READ_PS after edge 4's slicer rise takes edge 4; one ps earlier, edge 3
    result = delay.step_decisions(waves, [rise[4] + delay.DECISION_READ_PS, rise[4] + delay.DECISION_READ_PS - 1,
                                          rise[7] + 600.0], VDD)
    assert result[0][:2] == (1, 0) and result[0][2] == pytest.approx(delays[4] - 150.0, abs=0.5)
    assert result[1][:2] == (0, 0) and result[1][2] == pytest.approx(delays[3] - 150.0, abs=0.5)
    assert result[2][:2] == (1, 1) and result[2][2] == pytest.approx(delays[7] - 150.0, abs=0.5)


def test_step_decisions_fail_without_a_decision_or_a_sampled_edge():
    delays = [1000.0] * 6
    levels = [(0, 0)] * 6
    waves = step_waves(delays, levels)
    with pytest.raises(BenchError):
        delay.step_decisions(waves, [delay.CLOCK_FIRST_PS + 1000.0], VDD)
    with pytest.raises(BenchError):
        delay.step_decisions(waves, [waves["time"][-1] * 1e12 + 5000.0], VDD)
    with pytest.raises(BenchError):
        delay.step_decisions(step_waves(delays, levels, drop_sampled=2), [5000.0], VDD)


def settled_master(trims=range(10, 50), top=1200.0, step=30.0, lock=None):
    """Settled decisions {trim: (hit_2ui, hit_90, delay)}: delay falls by step a trim; high at and below lock."""
    return {trim: (int(lock is not None and trim <= lock), 0, top + step * (60 - trim)) for trim in trims}


def step_run(trims, settled, errors, hits=None):
    return [(trim, settled[trim][0] if hits is None else hits[n], 0, settled[trim][2] + errors[n])
            for n, trim in enumerate(trims)]


def test_step_figures_known_answer():
    settled = settled_master(lock=40)
    runs = {"search": step_run([42, 41, 40], settled, [0.0, 6.0, -3.0]),
            "boundary": step_run([48, 47, 48], settled, [0.0, 1.5, -7.5])}
    figures, rows = delay.step_figures(runs, settled, 40)
    assert figures["steps_decisions_equal"] == 1
    assert figures["steps_lock"] == 40 and figures["steps_lock_equal"] == 1
    assert figures["steps_delay_error_ps"] == pytest.approx(7.5)
    # the delay moves 30 ps a trim: 7.5 ps is a quarter step
    assert figures["steps_error_steps"] == pytest.approx(0.25)
    assert figures["steps_boundary"] == 47
    assert [row["trim"] for row in rows] == [42, 41, 40, 48, 47, 48]
    # 6 ps past the settled delay of 41, in the direction of the 30 ps move from 42: a fifth of a step past
    assert rows[1]["error_steps"] == pytest.approx(0.2)
    assert rows[2]["error_steps"] == pytest.approx(-0.1)


def test_step_figures_pick_the_worst_in_either_order():
    settled = settled_master(lock=40)
    for first, second in ((4.0, -9.0), (-9.0, 4.0)):
        runs = {"search": step_run([42, 41, 40], settled, [0.0, first, 0.0]),
                "boundary": step_run([48, 47, 48], settled, [0.0, second, 0.0])}
        figures, _ = delay.step_figures(runs, settled, 40)
        assert figures["steps_delay_error_ps"] == pytest.approx(9.0)
        assert figures["steps_error_steps"] == pytest.approx(0.3)


def test_step_figures_catch_an_unequal_decision_and_a_wrong_lock():
    settled = settled_master(lock=40)
    # the boundary run reads high at 47 where the settled circuit reads low
    runs = {"search": step_run([42, 41, 40], settled, [0.0, 0.0, 0.0]),
            "boundary": step_run([48, 47, 48], settled, [0.0, 0.0, 0.0], hits=[0, 1, 0])}
    figures, _ = delay.step_figures(runs, settled, 40)
    assert figures["steps_decisions_equal"] == 0 and figures["steps_lock_equal"] == 1
    # the search run reads high one trim early: it locks at 41
    runs = {"search": step_run([42, 41, 40], settled, [0.0, 0.0, 0.0], hits=[0, 1, 1]),
            "boundary": step_run([48, 47, 48], settled, [0.0, 0.0, 0.0])}
    figures, _ = delay.step_figures(runs, settled, 40)
    assert figures["steps_decisions_equal"] == 0
    assert figures["steps_lock"] == 41 and figures["steps_lock_equal"] == 0


def test_step_figures_reject_bad_runs():
    settled = settled_master(lock=40)
    good = {"search": step_run([42, 41, 40], settled, [0.0] * 3),
            "boundary": step_run([48, 47, 48], settled, [0.0] * 3)}
    bad_runs = [
        {"search": good["search"]},
        dict(good, boundary=good["boundary"][:1]),
        dict(good, search=step_run([42, 40], settled, [0.0, 0.0])),
        dict(good, search=[(42, 0, 0, float("nan"))] + good["search"][1:]),
        dict(good, boundary=step_run([48, 47, 48], settled, [0.0] * 3) + [(9, 0, 0, 1000.0)]),
    ]
    for runs in bad_runs:
        with pytest.raises(BenchError):
            delay.step_figures(runs, settled, 40)
    flat = {**settled, 41: settled[42]}
    with pytest.raises(BenchError):
        delay.step_figures(good, flat, 40)


def test_run_kinds_of_the_step_and_bias_runs():
    assert delay.run_kind("master_steps_search") == "master_steps"
    assert delay.run_kind("master_steps_boundary") == "master_steps"
    assert delay.run_kind("bias_dc") == "bias"
    for name in ("master_steps_", "master_steps_other", "bias_dc_1"):
        with pytest.raises(BenchError):
            delay.run_kind(name)


def test_steps_deck_holds_code_160_and_the_stepped_trim():
    text = delay.steps_deck("h.spice", "n.spice", VDD, [42, 41, 40], [5200.0, 65200.0], 105300.0, "s.data")
    assert "Xbias bias_p bias_n trim0" in text and "dly_master" in text
    assert sum(1 for line in text.splitlines() if line.startswith("Vsel") and line.endswith(f" 0 {VDD}")) == 160
    assert "tran 10p 105300p 0 20p" in text and "PWL(" in text
    assert "* @" not in text


# Bias alone

def bias_log(current_n, current_p, low_scale=(1.0, 1.0), loop=(0.002, 0.003), cell=0.006, skip=None, extra=""):
    """Bias run output: stage currents by trim at the nominal supply, scaled at the low supply; fb and vref
    apart by loop (nominal, low); ngspice's sign of each probe's current."""
    lines = ["Circuit: bias", "Doing analysis at TEMP = 27.000000"]
    for supply, index in (("nominal", 0), ("low", 1)):
        for trim in range(64):
            if (supply, trim) == skip:
                continue
            scale = 1.0 if index == 0 else low_scale
            n = current_n(trim) * (scale if index == 0 else scale[0])
            p = current_p(trim) * (scale if index == 0 else scale[1])
            lines.append(f"bias {supply} {trim} {-n:.9e} {p:.9e} {0.66 + loop[index]:.6f} 0.66 {cell:.6e}")
    return "\n".join(lines) + extra + "\nngspice-45 done\n"


def geometric(start, ratio):
    return lambda trim: start * ratio ** trim


def test_read_bias_known_answer():
    table = delay.read_bias(bias_log(geometric(1e-3, 1.03), geometric(1.2e-3, 1.025)))
    assert table["nominal"][0][0] == pytest.approx(1e-3) and table["nominal"][63][1] == pytest.approx(1.2e-3 * 1.025 ** 63)
    assert table["low"][5][2] - table["low"][5][3] == pytest.approx(0.003)
    assert table["nominal"][7][4] == pytest.approx(0.006)


@pytest.mark.parametrize("text", [
    bias_log(geometric(1e-3, 1.03), geometric(1e-3, 1.03), skip=("low", 17)),
    bias_log(geometric(1e-3, 1.03), geometric(1e-3, 1.03), extra="\nbias nominal 3 1e-3 1e-3 0.66"),
    bias_log(geometric(1e-3, 1.03), geometric(1e-3, 1.03), extra="\nbias nominal 3 -1e-3 1e-3 0.66 0.66 1e-3"),
    bias_log(geometric(1e-3, 1.03), geometric(1e-3, 1.03), extra="\nbias low 64 -1e-3 1e-3 0.66 0.66 1e-3"),
    bias_log(geometric(1e-3, 1.03), geometric(1e-3, 1.03), extra="\nbias low 2 -nan 1e-3 0.66 0.66 1e-3"),
    bias_log(geometric(1e-3, 1.03), geometric(1e-3, 1.03), extra="\nbias low 2 -1e-3 x 0.66 0.66 1e-3"),
    # the n probe's current with the p probe's sign, and the other way
    bias_log(geometric(-1e-3, 1.03), geometric(1e-3, 1.03)),
    bias_log(geometric(1e-3, 1.03), geometric(-1e-3, 1.03)),
    bias_log(geometric(1e-3, 1.03), geometric(1e-3, 1.03), cell=-0.006),
    "",
])
def test_read_bias_rejects_bad_output(text):
    with pytest.raises(BenchError):
        delay.read_bias(text)


def test_bias_figures_known_answer():
    table = delay.read_bias(bias_log(geometric(1e-3, 1.03), geometric(2e-3, 1.025), low_scale=(0.99, 0.995),
                                     loop=(0.002, -0.004), cell=0.005))
    figures = delay.bias_figures(table, 30)
    assert figures["bias_span_n"] == pytest.approx(1.03 ** 63)
    assert figures["bias_span_p"] == pytest.approx(1.025 ** 63)
    assert figures["bias_step_pct"] == pytest.approx(3.0)
    assert figures["bias_monotonic"] == 1
    # 1% down for 5% of VDD on the n side is 0.2 %/%, the worse of the two
    assert figures["bias_supply_sensitivity"] == pytest.approx(0.2)
    assert figures["bias_supply_sensitivity_lock"] == pytest.approx(0.2)
    assert figures["bias_loop_error_mv"] == pytest.approx(4.0)
    assert figures["bias_current_ma"] == pytest.approx(5.0) and figures["bias_current_top_ma"] == pytest.approx(5.0)


def test_bias_figures_pick_the_worst_in_either_order():
    for scales in ((0.99, 0.97), (0.97, 0.99)):
        table = delay.read_bias(bias_log(geometric(1e-3, 1.03), geometric(1e-3, 1.03), low_scale=scales))
        assert delay.bias_figures(table, 20)["bias_supply_sensitivity"] == pytest.approx(0.6)
    table = delay.read_bias(bias_log(geometric(1e-3, 1.03), geometric(1e-3, 1.03)))
    # one trim moving more with the supply than the rest: the worst over trims, not the lock's
    table["low"][50] = (table["nominal"][50][0] * 0.98,) + table["low"][50][1:]
    figures = delay.bias_figures(table, 20)
    assert figures["bias_supply_sensitivity"] == pytest.approx(0.4)
    assert figures["bias_supply_sensitivity_lock"] == pytest.approx(0.0, abs=1e-9)
    for larger in (2, 40):
        steps = delay.read_bias(bias_log(lambda t: 1e-3 * 1.02 ** t * (1.05 if t > larger else 1.0),
                                         geometric(1e-3, 1.02)))
        assert delay.bias_figures(steps, 20)["bias_step_pct"] == pytest.approx((1.02 * 1.05 - 1) * 100)


def test_bias_figures_catch_a_falling_step_and_a_missing_lock():
    table = delay.read_bias(bias_log(lambda t: 1e-3 * 1.03 ** t * (0.9 if t >= 16 else 1.0), geometric(1e-3, 1.03)))
    assert delay.bias_figures(table, 20)["bias_monotonic"] == 0
    with pytest.raises(BenchError):
        delay.bias_figures(table, 64)


def test_bias_deck_runs_every_trim_at_both_supplies():
    text = delay.bias_deck("h.spice", "n.spice", 1.8, 1.71)
    assert text.count("\nop\n") == 128
    assert "alter VDD dc=1.71" in text and "alter Vtrim5 dc=1.8" in text
    assert "echo bias low 63 " in text and "echo bias nominal 0 " in text
    assert "Xbias bias_p bias_n trim0 trim1 trim2 trim3 trim4 trim5 en VDD_BIAS VSS dly_bias" in text
    assert "* @" not in text
