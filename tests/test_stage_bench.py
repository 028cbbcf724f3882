"""Tests of the delay stage bench's measurements against signals with known answers."""

import math
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import stage  # noqa: E402
from delay import BenchError  # noqa: E402

VDD = 1.8


def pwl_value(points, t):
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def ramps(centres, first_low, ramp_ps):
    """Rail-to-rail waveform with 50% points at the centres, starting low (or high) and alternating."""
    level = 0.0 if first_low else VDD
    points = [(0.0, level)]
    for centre in centres:
        target = VDD - level
        points += [(centre - ramp_ps / 2, level), (centre + ramp_ps / 2, target)]
        level = target
    return points


def stage_waves(delays, margins=((0.3, 0.2), (0.25, 0.15)), drop=None):
    """Input edges r, f, r, f at the source edges; the output falls and rises after the given delays.
    margins: per output ramp (|vds|, |vdsat|) of the starving device that carries it."""
    inputs = [edge + 30.0 for edge in stage.source_edges()]
    outputs = [i + d for i, d in zip(inputs, delays)]
    if drop is not None:
        del outputs[drop:drop + 2]
    stop = stage.source_edges()[-1] + stage.UI_PS
    times = [float(t) for t in range(0, int(stop) + 1)]
    stage_in = ramps(inputs, True, 40.0)
    stage_out = ramps(outputs, False, 80.0)
    waves = {"time": [t * 1e-12 for t in times],
             "v(stage_in)": [pwl_value(stage_in, t) for t in times],
             "v(stage_out)": [pwl_value(stage_out, t) for t in times]}
    (p_vds, p_vdsat), (n_vds, n_vdsat) = margins
    # pmos values negative, as ngspice gives them; the margin dips inside the second rise only
    second_rise = (outputs[3] - 60.0, outputs[3]) if drop is None else (0.0, 0.0)
    second_fall = (outputs[2] - 60.0, outputs[2]) if drop is None else (0.0, 0.0)
    waves[f"{stage.PMOS}[vds]"] = [-(p_vds if second_rise[0] <= t <= second_rise[1] else 1.0) for t in times]
    waves[f"{stage.PMOS}[vdsat]"] = [-p_vdsat for _ in times]
    waves[f"{stage.NMOS}[vds]"] = [n_vds if second_fall[0] <= t <= second_fall[1] else 1.0 for t in times]
    waves[f"{stage.NMOS}[vdsat]"] = [n_vdsat for _ in times]
    return waves


def test_stage_delays_known_answer():
    result = stage.stage_delays(stage_waves([150.0, 170.0, 152.0, 171.0]), VDD)
    assert result[0] == pytest.approx(152.0, abs=0.5)
    assert result[1] == pytest.approx(171.0, abs=0.5)
    assert result[2] == pytest.approx(0.1, abs=1e-6)
    assert result[3] == pytest.approx(0.1, abs=1e-6)


def test_stage_delays_keep_rise_and_fall_apart():
    first = stage.stage_delays(stage_waves([150.0, 190.0, 150.0, 190.0]), VDD)
    second = stage.stage_delays(stage_waves([190.0, 150.0, 190.0, 150.0]), VDD)
    assert first[:2] == pytest.approx((150.0, 190.0), abs=0.5)
    assert second[:2] == pytest.approx((190.0, 150.0), abs=0.5)


def test_saturation_margin_sign_and_device():
    # pmos in triode on the rise (|vds| 0.2 under |vdsat| 0.35), nmos saturated on the fall
    result = stage.stage_delays(stage_waves([150.0] * 4, margins=((0.15, 0.35), (0.5, 0.2))), VDD)
    assert result[2] == pytest.approx(-0.2, abs=1e-6)
    assert result[3] == pytest.approx(0.3, abs=1e-6)


def test_swallowed_pulse_fails():
    with pytest.raises(BenchError):
        stage.stage_delays(stage_waves([150.0] * 4, drop=2), VDD)


def test_next_current_known_answer():
    # delay as current^-0.5: from 100 ps at 1 mA and 50 ps at 4 mA, 70.7 ps needs 2 mA
    assert stage.next_current([(1e-3, 100.0), (4e-3, 50.0)], 70.71067811865476) == pytest.approx(2e-3, rel=1e-9)
    assert stage.next_current([(4e-3, 50.0), (1e-3, 100.0)], 70.71067811865476) == pytest.approx(2e-3, rel=1e-9)
    with pytest.raises(BenchError):
        stage.next_current([(1e-3, 100.0), (2e-3, 120.0)], 110.0)
    with pytest.raises(BenchError):
        stage.next_current([(1e-3, 100.0), (1e-3, 90.0)], 95.0)


def test_current_sensitivity_known_answer():
    step = stage.CURRENT_STEP
    # a starved stage: delay inversely proportional to current
    assert stage.sensitivity(100.0 * step, 100.0 / step) == pytest.approx(1.0)
    # a delay that moves half as much
    assert stage.sensitivity(100.0 * math.sqrt(step), 100.0 / math.sqrt(step)) == pytest.approx(0.5)
    # more delay at more current is a negative sensitivity, not its size
    assert stage.sensitivity(100.0 / step, 100.0 * step) == pytest.approx(-1.0)
    with pytest.raises(BenchError):
        stage.sensitivity(0.0, 100.0)


def test_figures_known_answer():
    zero, top = (60.0, 64.0, 0.05, 0.02), (150.0, 162.0, -0.1, 0.03)
    result = stage.figures(500e-6, zero, top, (61.0, 65.0, 0, 0), (59.0, 63.0, 0, 0),
                           (158.0, 170.0, 0, 0), (142.0, 154.0, 0, 0))
    assert result["delay_zero_ps"] == pytest.approx(62.0)
    assert result["delay_top_ps"] == pytest.approx(156.0)
    assert result["unit_ps"] == pytest.approx(4.7)
    assert result["k_units"] == pytest.approx(8 * 62.0 / 4.7)
    assert result["rise_fall_top_ps"] == pytest.approx(12.0)
    assert result["current_ma"] == pytest.approx(4.0)
    assert result["sat_margin_p_mv"] == pytest.approx(-100.0)
    assert result["sat_margin_n_mv"] == pytest.approx(20.0)
    assert result["sens_top"] == pytest.approx(math.log(164.0 / 148.0) / math.log(stage.CURRENT_STEP ** 2))
    assert result["line_range_ui"] == pytest.approx(2 * 160 / (160 + 8 * 62.0 / 4.7))


def test_figures_reject_units_without_delay():
    same = (100.0, 100.0, 0.1, 0.1)
    with pytest.raises(BenchError):
        stage.figures(1e-3, same, same, same, same, same, same)


def test_read_columns_rejects_bad_files(tmp_path):
    names = ["v(stage_in)", "v(stage_out)"]
    good = tmp_path / "good.data"
    good.write_text(" time v(stage_in) v(stage_out)\n 0 0 1.8\n 1e-12 0.1 1.7\n")
    assert stage.read_columns(good, names)["v(stage_out)"] == [1.8, 1.7]
    for text in (" time v(stage_out) v(stage_in)\n 0 0 1.8\n 1e-12 0.1 1.7\n",
                 " time v(stage_in) v(stage_out)\n 0 0 1.8\n 1e-12 0.1\n",
                 " time v(stage_in) v(stage_out)\n 0 0 1.8\n 1e-12 0.1 x\n",
                 " time v(stage_in) v(stage_out)\n 0 0 1.8\n",
                 ""):
        bad = tmp_path / "bad.data"
        bad.write_text(text)
        with pytest.raises(BenchError):
            stage.read_columns(bad, names)
    with pytest.raises(BenchError):
        stage.read_columns(tmp_path / "absent.data", names)


def test_bench_fails_without_its_inputs(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "absent_netlist.spice"), SIGNOFF_VDD="1.8",
               SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "stage.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "stage bench failed" in result.stderr


def test_crossed_header_swaps_passives_temperature_and_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/pdk")
    path, vdd = stage.crossed_header(tmp_path, "ss", 0, None, "low", 1.71)
    text = path.read_text()
    assert vdd == 1.71
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text and "parameters_cap_low.spice" in text
    assert "res_low__cap_low.spice" in text and "res_high" not in text
    assert ".temp 0" in text
    path, vdd = stage.crossed_header(tmp_path, "ff", 100, 1.71, "high", 1.89)
    text = path.read_text()
    assert vdd == 1.71 and ".param vdd=1.71" in text and ".temp 100" in text
    assert "res_high__cap_high.spice" in text and "res_low" not in text
    # typical passives at tt are named nom in the parameter files
    path, _ = stage.crossed_header(tmp_path, "tt", None, None, "high", 1.8)
    assert "parameters_res_high.spice" in path.read_text() and "parameters_res_nom" not in path.read_text()


def test_crossed_header_needs_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(BenchError):
        stage.crossed_header(tmp_path, "ss", 0, None, None, 1.71)


# Step run (bench stage)

def step_waves(slots, alone, pair, first_input=150.0, swap=None, drop=None):
    """Waves of a step run: in each slot stage_in follows the source edges by first_input ps, stage_out
    the input by alone(slot) ps (inverted) and next_out by pair(slot) ps. swap names a node drawn with
    the other sense; drop a node that loses the first slot's second pulse."""
    stop = slots[-1]["end"]
    times = [float(t) for t in range(0, int(stop) + 1, 2)]
    nodes = {"stage_in": [], "stage_out": [], "next_out": []}
    for slot in slots:
        inputs = [edge + first_input for edge in slot["edges"]]
        centres = {"stage_in": inputs,
                   "stage_out": [i + d for i, d in zip(inputs, alone(slot))],
                   "next_out": [i + d for i, d in zip(inputs, pair(slot))]}
        for node, edges in centres.items():
            if node == drop and slot is slots[0]:
                edges = edges[:2]
            nodes[node].append(edges)
    waves = {"time": [t * 1e-12 for t in times]}
    for node, per_slot in nodes.items():
        centres = [edge for edges in per_slot for edge in edges]
        rising_first = (node != "stage_out") != (node == swap)
        waves[f"v({node})"] = [pwl_value(ramps(centres, rising_first, 40.0), t) for t in times]
    return waves


def test_step_slots_follow_the_line_order():
    slots = stage.step_slots()
    assert len(slots) == 2 * stage.UNITS
    for index, slot in enumerate(slots):
        unit = index // 2
        assert slot["unit"] == unit
        assert slot["codes"] == {"prev": unit + 1, "dut": unit + index % 2, "next": unit}
        assert len(slot["edges"]) == stage.STEP_EDGES
        assert slot["edges"][1] - slot["edges"][0] == pytest.approx(2 * stage.UI_PS)
        assert slot["edges"][0] > slot["start"] and slot["edges"][-1] < slot["end"]
    assert all(a["end"] == b["start"] for a, b in zip(slots, slots[1:]))


def test_step_delays_known_answer():
    slots = stage.step_slots(units=2)
    waves = step_waves(slots, lambda s: [100.0, 130.0, 100.0 + s["codes"]["dut"], 130.0 + 2 * s["codes"]["dut"]],
                       lambda s: [200.0, 210.0, 200.0 + 5 * s["codes"]["dut"], 210.0 + 3 * s["codes"]["dut"]])
    results = stage.step_delays(waves, slots, VDD)
    assert len(results) == 4
    for slot, result in zip(slots, results):
        code = slot["codes"]["dut"]
        assert result["alone"] == pytest.approx((100.0 + code, 130.0 + 2 * code), abs=0.5)
        assert result["pair"] == pytest.approx((200.0 + 5 * code, 210.0 + 3 * code), abs=0.5)


def test_step_delays_reject_swapped_and_swallowed_edges():
    slots = stage.step_slots(units=1)

    def delays(_):
        return [100.0, 120.0, 100.0, 120.0]
    for node in ("stage_in", "stage_out", "next_out"):
        with pytest.raises(BenchError):
            stage.step_delays(step_waves(slots, delays, delays, swap=node), slots, VDD)
        with pytest.raises(BenchError):
            stage.step_delays(step_waves(slots, delays, delays, drop=node), slots, VDD)


def step_results(pair_steps, base=(200.0, 220.0)):
    """Slots and results whose pair delay rises by pair_steps[unit] = (rise, fall) as unit turns on."""
    slots = stage.step_slots()
    results, total = [], [0.0, 0.0]
    for unit in range(stage.UNITS):
        for code in (unit, unit + 1):
            if code == unit + 1:
                total = [total[0] + pair_steps[unit][0], total[1] + pair_steps[unit][1]]
            pair = (base[0] + total[0], base[1] + total[1])
            alone = (60.0 + 10.0 * code, 80.0 + 12.0 * code)
            results.append({"alone": alone, "pair": pair})
    return slots, results


def test_step_figures_known_answer():
    pair_steps = [(10.0, 12.0)] * stage.UNITS
    slots, results = step_results(pair_steps)
    result = stage.step_figures(slots, results)
    assert result["step_ps"] == pytest.approx(12.0)
    assert result["step_min_ps"] == pytest.approx(10.0)
    assert result["unit_ps"] == pytest.approx(11.0)
    assert result["delay_zero_ps"] == pytest.approx(70.0)
    assert result["delay_top_ps"] == pytest.approx((60.0 + 200.0 + 80.0 + 240.0) / 2)
    assert result["rise_fall_top_ps"] == pytest.approx(60.0)
    assert result["k_units"] == pytest.approx(stage.STAGES * 70.0 / 11.0)


def test_step_figures_find_the_largest_step_in_either_order():
    for unit in (1, stage.UNITS - 2):
        for sense in (0, 1):
            pair_steps = [(10.0, 11.0)] * stage.UNITS
            pair_steps[unit] = (24.0, 11.0) if sense == 0 else (10.0, 24.0)
            slots, results = step_results(pair_steps)
            assert stage.step_figures(slots, results)["step_ps"] == pytest.approx(24.0)
    # a step that lowers the delay counts by its size, and sets the smallest step
    pair_steps = [(10.0, 11.0)] * stage.UNITS
    pair_steps[3] = (-30.0, 11.0)
    slots, results = step_results(pair_steps)
    result = stage.step_figures(slots, results)
    assert result["step_ps"] == pytest.approx(30.0)
    assert result["step_min_ps"] == pytest.approx(-30.0)


def test_step_figures_reject_missing_slots_and_no_delay():
    slots, results = step_results([(10.0, 11.0)] * stage.UNITS)
    with pytest.raises(BenchError):
        stage.step_figures(slots, results[:-1])
    with pytest.raises(BenchError):
        stage.step_figures(slots[:-2], results[:-2])
    slots, results = step_results([(0.0, 0.0)] * stage.UNITS)
    with pytest.raises(BenchError):
        stage.step_figures(slots, results)


def pwl_points(text):
    body = text[text.index("PWL(") + 4:text.rindex(")")].split()
    return [(float(t.rstrip("p")), float(v)) for t, v in zip(body[0::2], body[1::2])]


def test_step_selects_turn_units_on_as_the_slots_say():
    slots = stage.step_slots()
    lines = stage.step_selects(slots, VDD).split("\n")
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert len(sources) == 3 * stage.UNITS
    for role in ("prev", "dut", "next"):
        for unit in (0, 7, stage.UNITS - 1):
            text = sources[f"Vsel_{role}{unit}"]
            for slot in slots:
                middle = (slot["start"] + slot["edges"][0]) / 2 + stage.SELECT_RAMP_PS
                wanted = VDD if slot["codes"][role] > unit else 0.0
                value = pwl_value(pwl_points(text), middle) if "PWL" in text else float(text.split()[-1])
                assert value == pytest.approx(wanted)
    assert any(line.startswith("Rsel_dut19 selsrc_dut19 sel_dut19 1k") for line in lines)


def test_trim_sources_at_least_current():
    text = stage.trim_sources(0, VDD)
    assert all(f"Vtrim{bit} trimsrc{bit} 0 0" in text for bit in range(stage.TRIM_BITS))
    assert "trim0 trim1 trim2 trim3 trim4 trim5 en VDD VSS dly_bias" in text
    assert f"Vtrim5 trimsrc5 0 {VDD}" in stage.trim_sources(32, VDD)
    for trim in (-1, 64):
        with pytest.raises(BenchError):
            stage.trim_sources(trim, VDD)


def test_step_bench_fails_without_its_inputs(tmp_path):
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
               SIGNOFF_NETLIST=str(tmp_path / "absent_netlist.spice"), SIGNOFF_VDD="1.71",
               SIGNOFF_CORNER="ss", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "stage.py"), "--step"], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "stage bench failed" in result.stderr
