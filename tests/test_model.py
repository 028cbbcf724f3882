"""Fits, parsers and measurements of the model bench (bench/model_flow.py)."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
import model_flow  # noqa: E402
from model_flow import FlowError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMS = CASES / "model_params_example.txt"


# Strobe path fits

def line_rows(a=500.0, b=10.0, receiver=200.0, duty=20.0, split=80.0, codes=(0, 40, 80, 120, 159)):
    rows = {}
    for code in codes:
        out = receiver + a + b * code
        rows[code] = [out + 5, out + duty + 5, out, out + duty, receiver, receiver + 3, out + split,
                      out + split + duty]
    return rows


def test_fit_line_known_answer():
    fit = model_flow.fit_line(line_rows())
    assert fit["line_a_ps"] == pytest.approx(500.0)
    assert fit["line_b_ps"] == pytest.approx(10.0)
    assert fit["rx_ps"] == pytest.approx(200.0 + 80.0)
    assert fit["duty_ps"] == pytest.approx(20.0)
    assert fit["line_residual_ps"] < 1e-6
    assert abs(fit["line_q_ps"]) < 1e-9


def test_fit_line_sign_of_duty():
    assert model_flow.fit_line(line_rows(duty=-15.0))["duty_ps"] == pytest.approx(-15.0)


def test_fit_line_rejects_bad_rows():
    rows = line_rows()
    rows[40] = rows[40][:6]
    with pytest.raises(FlowError):
        model_flow.fit_line(rows)
    rows = line_rows()
    rows[80][2] = float("nan")
    with pytest.raises(FlowError):
        model_flow.fit_line(rows)
    with pytest.raises(FlowError):
        model_flow.fit_line({0: line_rows()[0], 40: line_rows()[40]})
    with pytest.raises(FlowError):
        model_flow.fit_line(line_rows(b=-3.0))


def trim_law(tau, alpha, trims=(63, 32, 0)):
    return {trim: ((1 + 63 / tau) / (1 + trim / tau)) ** alpha for trim in trims}


@pytest.mark.parametrize("tau, alpha", [(20.0, 1.0), (20.0, 2.0), (60.0, 0.8)])
def test_fit_trim_known_answer(tau, alpha):
    fitted_tau, fitted_alpha, residual = model_flow.fit_trim(trim_law(tau, alpha, (63, 48, 32, 16, 0)))
    assert fitted_alpha == pytest.approx(alpha, rel=0.03)
    assert fitted_tau == pytest.approx(tau, rel=0.05)
    assert residual < 0.01


def test_fit_trim_rejects_bad_input():
    with pytest.raises(FlowError):
        model_flow.fit_trim({32: 1.5, 0: 3.0})
    with pytest.raises(FlowError):
        model_flow.fit_trim({63: 1.0, 32: float("nan"), 0: 3.0})
    with pytest.raises(FlowError):
        model_flow.fit_trim({63: 1.0, 32: 0.7, 0: 0.5})


# Legs

def leg_text(g0=1 / 330, g1=1 / 30000, half=1 / 60000, vddq=1.2, codes=model_flow.LEG_CODES, sign=1):
    lines = ["some ngspice output"]
    for code in codes:
        up = (g0 + g1 * code) * vddq / 2
        down = (g0 * 1.05 + g1 * code) * vddq / 2
        low = (up + half * vddq / 2) / (vddq / 2) * (1 + 0.2 * (0.36 - 0.5)) * (1 - 0.36) * vddq
        lines.append(f"legrow {code} {sign * up:.9e} {sign * (up + half * vddq / 2):.9e} "
                     f"{-sign * down:.9e} {-sign * (down + half * vddq / 2):.9e} {sign * low:.9e}")
    return "\n".join(lines)


def test_fit_leg_known_answer():
    fit = model_flow.fit_leg(model_flow.parse_legs(leg_text(), 1.2))
    assert fit["pu_g0"] == pytest.approx(1 / 330)
    assert fit["pu_g1"] == pytest.approx(1 / 30000)
    assert fit["pu_gh"] == pytest.approx(1 / 60000)
    assert fit["pd_g0"] == pytest.approx(1.05 / 330)
    assert fit["pu_residual_pct"] < 1e-6
    assert fit["pu_kv"] == pytest.approx(0.2)


def test_parse_legs_rejects_bad_input():
    with pytest.raises(FlowError):
        model_flow.parse_legs(leg_text(codes=model_flow.LEG_CODES[:-1]), 1.2)
    with pytest.raises(FlowError):
        model_flow.parse_legs(leg_text(sign=-1), 1.2)
    with pytest.raises(FlowError):
        model_flow.parse_legs(leg_text() + "\nlegrow 5 1e-3 x 1e-3 1e-3", 1.2)
    with pytest.raises(FlowError):
        model_flow.parse_legs(leg_text() + "\nlegrow 5 1e-3 1e-3 -1e-3 -1e-3", 1.2)
    with pytest.raises(FlowError):
        model_flow.parse_legs("", 1.2)


# Reference

def test_fit_vref_known_answer():
    rows = [(code, 1.14 * (0.447 + 0.00659 * min(code, 73))) for code in range(128)]
    fit = model_flow.fit_vref(rows, 1.14)
    assert fit["vref_f0"] == pytest.approx(0.447)
    assert fit["vref_f1"] == pytest.approx(0.00659)


def test_fit_vref_rejects_missing_and_falling():
    with pytest.raises(FlowError):
        model_flow.fit_vref([(code, 0.5 + 0.01 * code) for code in range(70)], 1.2)
    with pytest.raises(FlowError):
        model_flow.fit_vref([(code, 1.0 - 0.005 * code) for code in range(74)], 1.2)


# Channel pulse response

def trapezoid_pulse(rise=200.0, delay=300.0):
    def step(t):
        return np.clip((t - delay) / rise + 0.5, 0.0, 1.0)
    return step


def synthetic_channel(low=0.45, swing=0.7, rise=200.0, delay=300.0):
    step = trapezoid_pulse(rise, delay)
    bits = [1] * 8 + measure.prbs7(127) + [1] * 8
    first = 1000.0
    time_ps = np.arange(0.0, first + len(bits) * 625.0 + 2000.0, 2.0)
    level = np.ones_like(time_ps)
    previous = 1
    for index, bit in enumerate(bits):
        if bit != previous:
            edge = first + index * 625.0
            level += (bit - previous) * step(time_ps - edge)
            previous = bit
    return time_ps, low + swing * level, bits, first


def test_fit_pulse_recovers_a_known_channel():
    time_ps, volts, bits, first = synthetic_channel()
    low, swing, shape, residual = model_flow.fit_pulse(time_ps, volts, bits, first)
    assert low == pytest.approx(0.45, abs=1e-3)
    assert swing == pytest.approx(0.7, abs=1e-3)
    assert residual < 1e-3
    # crossing half the swing 300 ps after the source edge, counted from one UI before it
    assert model_flow.step_crossing(shape) == pytest.approx(625.0 + 300.0, abs=3.0)


def test_fit_pulse_crossing_moves_with_the_delay():
    time_ps, volts, bits, first = synthetic_channel(delay=600.0)
    _, _, shape, _ = model_flow.fit_pulse(time_ps, volts, bits, first)
    assert model_flow.step_crossing(shape) == pytest.approx(625.0 + 600.0, abs=3.0)


def test_fit_pulse_rejects_short_input():
    time_ps, volts, bits, first = synthetic_channel()
    with pytest.raises(FlowError):
        model_flow.fit_pulse(time_ps[: len(time_ps) // 2], volts[: len(time_ps) // 2], bits, first)
    with pytest.raises(FlowError):
        model_flow.fit_pulse(time_ps, volts, bits[:20], first)


# Parameter file

def test_params_round_trip(tmp_path):
    params = model_flow.read_params(PARAMS)
    path = tmp_path / "copy.params"
    model_flow.write_params(path, params, ["copy"])
    again = model_flow.read_params(path)
    assert again["pulse"] == pytest.approx(params["pulse"])
    assert again["line_b_ps"] == pytest.approx(params["line_b_ps"])


@pytest.mark.parametrize("damage", ["vref_f1 = 0.0x\n", "dram_ohm = 34\n", "pulse[5000] = 1\n", "= 3\n"])
def test_params_damaged_fail(tmp_path, damage):
    path = tmp_path / "damaged.params"
    path.write_text(PARAMS.read_text() + damage)
    with pytest.raises(FlowError):
        model_flow.read_params(path)


def test_params_missing_name_fails(tmp_path):
    path = tmp_path / "short.params"
    path.write_text("\n".join(line for line in PARAMS.read_text().splitlines() if not line.startswith("rx_ps")))
    with pytest.raises(FlowError):
        model_flow.read_params(path)
    with pytest.raises(FlowError):
        model_flow.read_params(tmp_path / "absent.params")


def test_model_refuses_conditions_outside_the_grid():
    params = model_flow.read_params(PARAMS)
    with pytest.raises(FlowError):
        model_flow.Model(params, 101.0, 1.8, 1.2)
    with pytest.raises(FlowError):
        model_flow.Model(params, 50.0, 1.62, 1.2)
    with pytest.raises(FlowError):
        model_flow.Model(params, 50.0, 1.8, 1.3)


def test_model_line_grows_with_code_and_weaker_trim():
    model = model_flow.Model(model_flow.read_params(PARAMS), 25.0, 1.8, 1.2)
    assert model.line_ps(80, 40) > model.line_ps(0, 40)
    assert model.line_ps(80, 20) > model.line_ps(80, 40)
    lock = model.lock_trim()
    assert model.master_ps(160, lock) >= 1250.0 > model.master_ps(160, lock + 1)


# Margin and agreement

def trapezoid_eye(threshold=0.5):
    """Bits with straight 100 ps edges between 0 and 1 centred on the bit boundaries: at any level the eye is
    one UI less the edge's time at that level, centred in the bit."""
    bits = measure.prbs7(127)
    ui = 625e-12
    time_s = np.arange(0.0, (len(bits) + 2) * ui, 1e-12)
    level = np.zeros_like(time_s)
    stream = [1] + bits + [1]
    for index, bit in enumerate(stream):
        level[(time_s >= index * ui) & (time_s < (index + 1) * ui)] = bit
    edge = 100e-12
    kernel = int(round(edge / 1e-12))
    smooth = np.convolve(level, np.ones(kernel) / kernel, mode="same")
    starts = np.arange(1, len(bits) + 1) * ui
    return time_s, smooth, starts, bits


def test_sampling_margin_known_answer():
    time_s, volts, starts, bits = trapezoid_eye()
    # at mid level the eye is open from 0 to 1 UI less nothing at the crossing: width one UI less the edge
    centred = model_flow.sampling_margin(time_s, volts, starts, bits, 0.5, 0.5)
    assert centred == pytest.approx(0.5, abs=0.01)
    assert model_flow.sampling_margin(time_s, volts, starts, bits, 0.5, 0.3) == pytest.approx(0.3, abs=0.01)
    assert model_flow.sampling_margin(time_s, volts, starts, bits, 0.5, 0.8) == pytest.approx(0.2, abs=0.01)
    # a higher threshold narrows the eye by the edge's time to reach it
    assert model_flow.sampling_margin(time_s, volts, starts, bits, 0.8, 0.5) == pytest.approx(0.5 - 0.3 * 0.16, abs=0.01)


def test_sampling_margin_near_a_boundary_uses_the_nearer_eye():
    time_s, volts, starts, bits = trapezoid_eye()
    early = model_flow.sampling_margin(time_s, volts, starts, bits, 0.5, 0.02)
    late = model_flow.sampling_margin(time_s, volts, starts, bits, 0.5, 0.98)
    assert early == pytest.approx(0.02, abs=0.01)
    assert late == pytest.approx(0.02, abs=0.01)


def test_sampling_margin_rejects_bad_input():
    time_s, volts, starts, bits = trapezoid_eye()
    with pytest.raises(FlowError):
        model_flow.sampling_margin(time_s, volts, starts, bits, 0.5, float("nan"))
    with pytest.raises(measure.MeasureError):
        model_flow.sampling_margin(time_s, volts, starts[:-3], bits, 0.5, 0.5)


def test_agreement_known_answer_both_orders():
    result = model_flow.agreement(440.0, 400.0, 0.36, 0.40)
    assert result["eye_error_pct"] == pytest.approx(10.0)
    assert result["margin_error_pct"] == pytest.approx(10.0)
    swapped = model_flow.agreement(400.0, 440.0, 0.40, 0.36)
    assert swapped["eye_error_pct"] == pytest.approx(40 / 440 * 100)
    assert swapped["margin_error_pct"] == pytest.approx(0.04 / 0.36 * 100)


def test_agreement_rejects_missing_or_closed():
    with pytest.raises(FlowError):
        model_flow.agreement(float("nan"), 400.0, 0.3, 0.3)
    with pytest.raises(FlowError):
        model_flow.agreement(400.0, None, 0.3, 0.3)
    with pytest.raises(FlowError):
        model_flow.agreement(400.0, 400.0, 0.3, -0.1)


def test_read_figures_eye_and_margin_at_codes():
    model = model_flow.Model(model_flow.read_params(PARAMS), 25.0, 1.8, 1.2)
    lock = model.lock_trim()
    codes = range(0, 161, 4)
    results = [model_flow.read_figures(model, 32, 36, code, lock) for code in codes]
    swing = model.vddq - model.low_v(32)
    assert 0.3 * swing < results[0]["eye_mv"] / 1e3 < swing
    margins = [result["margin_ui"] for result in results]
    # a line over one UI long passes through an eye centre and an eye edge
    assert max(margins) > 0.3
    assert min(margins) < 0.05


# Drift log

DRIFT = """codes 0 trained reference 36 trim 48 pull-up 34 pull-down 28 codes_per_ui 116
bit 0 trained code 71 slip 1 offset 0 from_fail 0 edges 19 124
bit 1 trained code 60 slip 0 offset 0 from_fail 0 edges 10 110
bit 2 trained code 50 slip 1 offset 0 from_fail 0 edges 19 124
bit 3 trained code 40 slip 1 offset 0 from_fail 0 edges 19 124
bit 4 trained code 30 slip 1 offset 0 from_fail 0 edges 19 124
bit 5 trained code 20 slip 1 offset 0 from_fail 0 edges 19 124
bit 6 trained code 10 slip 1 offset 0 from_fail 0 edges 19 124
bit 7 trained code 5 slip 1 offset 0 from_fail 0 edges 19 124
margin 0 trained temp 0.00 vdd 1.800 vddq 1.200 trim 48 worst 0.4000 bit 1 all 0.45 0.40 0.45 0.45 0.45 0.45 0.45 0.45
margin 1 before temp 0.50 vdd 1.800 vddq 1.200 trim 48 worst 0.3000 bit 6 all 0.45 0.40 0.45 0.45 0.45 0.45 0.30 0.45
wrap 1 bit 6 from 10 to 126 temp 0.50 vdd 1.800 vddq 1.200
margin 1 after temp 0.50 vdd 1.800 vddq 1.200 trim 48 worst 0.3500 bit 3 all 0.45 0.40 0.45 0.35 0.45 0.45 0.40 0.45
drift_result trained 1 completed 1 failed 0 steps 1 worst 0.3000 bit 6 step 1 where before temp 0.50 vdd 1.800 vddq 1.200 wraps 1 prbs_errors 0
"""


def test_parse_drift_and_worst_margin():
    drift = model_flow.parse_drift(DRIFT)
    assert drift["codes"]["vref_code"] == 36 and drift["bits"][1]["code"] == 60
    assert len(drift["margins"]) == 3 and len(drift["wraps"]) == 1
    worst = model_flow.worst_margin(drift["margins"])
    assert worst["margin_ui"] == pytest.approx(0.30)
    assert worst["bit"] == 6 and worst["step"] == 1 and worst["where"] == "before"


def test_worst_margin_both_orders():
    first = {"step": 1, "where": "before", "temp": 1.0, "vdd": 1.8, "vddq": 1.2, "all": [0.4, 0.2, 0.5]}
    second = {"step": 2, "where": "after", "temp": 2.0, "vdd": 1.8, "vddq": 1.2, "all": [0.1, 0.6, 0.5]}
    assert model_flow.worst_margin([first, second])["bit"] == 0
    assert model_flow.worst_margin([second, first])["step"] == 2
    third = dict(second, all=[0.3, 0.6, 0.5])
    assert model_flow.worst_margin([third, first])["bit"] == 1
    assert model_flow.worst_margin([first, third])["margin_ui"] == pytest.approx(0.2)


def test_worst_margin_rejects_empty_and_nan():
    with pytest.raises(FlowError):
        model_flow.worst_margin([])
    with pytest.raises(FlowError):
        model_flow.worst_margin([{"step": 1, "where": "x", "temp": 0, "vdd": 1.8, "vddq": 1.2,
                                  "all": [0.3, math.nan]}])


def test_parse_drift_counts_failed_maintenances():
    status = ("status 1 maintenance done 0 zq_fail 0 train_fail 1 timeout 0 cal_fail 0 phase 10 bit 3\n")
    text = DRIFT.replace("margin 1 after", status + "margin 1 after").replace("failed 0", "failed 1")
    drift = model_flow.parse_drift(text)
    assert drift["statuses"] == [{"step": 1, "phase": 10, "bit": 3}]
    with pytest.raises(FlowError):
        model_flow.parse_drift(DRIFT.replace("margin 1 after", status + "margin 1 after"))


def test_parse_drift_rejects_damage():
    with pytest.raises(FlowError):
        model_flow.parse_drift(DRIFT.replace("drift_result", "drift_end"))
    with pytest.raises(FlowError):
        model_flow.parse_drift(DRIFT.replace("worst 0.3000 bit 6 all", "worst x bit 6 all"))
    with pytest.raises(FlowError):
        model_flow.parse_drift("\n".join(line for line in DRIFT.splitlines() if not line.startswith("bit 4")))
    with pytest.raises(FlowError):
        model_flow.parse_drift(DRIFT.replace("all 0.45 0.40 0.45 0.45 0.45 0.45 0.30 0.45", "all 0.45"))


def test_parse_drift_untrained():
    text = "codes 0 trained reference 0 trim 0 pull-up 0 pull-down 0 codes_per_ui 0\ndrift_result trained 0 steps 0\n"
    assert model_flow.parse_drift(text)["trained"] == 0


def test_parse_scan_known_and_damaged():
    lines = []
    for reference in range(74):
        for bit in range(8):
            row = "0" * 10 + "1" * 21 + "0" * 10
            lines.append(f"scan {reference} bit {bit} row {row} finished 1")
    scan = model_flow.parse_scan("\n".join(lines))
    assert scan[10][3][0] == 0 and scan[10][3][20] == 1 and len(scan[10][3]) == 41
    with pytest.raises(FlowError):
        model_flow.parse_scan("\n".join(lines[:-1]))
    with pytest.raises(FlowError):
        model_flow.parse_scan("\n".join(lines).replace("finished 1", "finished 0", 1))


def fake_bench(monkeypatch, tau=25.0, alpha=1.2, a=300.0, b=4.0, receiver=200.0, master=40.0, failing=()):
    def simulate(run_dir, name, header, netlist, supplies, vddq, trim, codes):
        assert set(supplies) == set(model_flow.delay_bench.BLOCKS) and trim == 63
        return {code: [receiver + a + b * code] * 4 + [receiver, receiver] + [receiver + a + b * code + 50] * 2
                for code in codes}, {}

    def simulate_master(run_dir, header, netlist, vdd, trim, codes):
        if trim in failing:
            raise model_flow.delay_bench.BenchError("master delay outside its window")
        scale = ((1 + 63 / tau) / (1 + trim / tau)) ** alpha
        return {(trim, code): (0, 0, master + (a + b * code) * scale) for code in codes}

    monkeypatch.setattr(model_flow.delay_bench, "simulate", simulate)
    monkeypatch.setattr(model_flow.delay_bench, "simulate_master", simulate_master)


def fake_setup(tmp_path):
    return model_flow.Setup(corner="tt", vdd=1.8, vddq=1.2, temp=25.0,
                            header=".temp 25\n.param vdd=1.8\n.param vddq=1.2\n", netlist=tmp_path / "cells.spice",
                            folder=tmp_path)


def test_strobe_point_recovers_the_trim_law(monkeypatch, tmp_path):
    fake_bench(monkeypatch)
    fit = model_flow.strobe_point(fake_setup(tmp_path), "strobe", 0.0, 1.8, 1.2)
    assert fit["master_ps"] == pytest.approx(40.0, abs=0.5)
    assert fit["line_b_ps"] == pytest.approx(4.0, rel=0.01)
    assert model_flow.line_at(fit, 0) == pytest.approx(300.0, rel=0.01)
    assert fit["line_alpha"] == pytest.approx(1.2, rel=0.05)
    assert fit["rx_ps"] == pytest.approx(250.0)
    assert fit["trims_left_out"] == 0


def test_strobe_point_leaves_out_a_weak_trim(monkeypatch, tmp_path):
    fake_bench(monkeypatch, failing=(15,))
    fit = model_flow.strobe_point(fake_setup(tmp_path), "strobe", 0.0, 1.8, 1.2)
    assert fit["trims_left_out"] == 1
    assert fit["line_alpha"] == pytest.approx(1.2, rel=0.08)
    fake_bench(monkeypatch, failing=(47, 39, 31, 15, 5))
    with pytest.raises(FlowError):
        model_flow.strobe_point(fake_setup(tmp_path), "strobe", 0.0, 1.8, 1.2)


def test_strobe_point_fails_on_swallowed_codes(monkeypatch, tmp_path):
    def simulate(run_dir, name, header, netlist, supplies, vddq, trim, codes):
        return {code: [700.0 + 5 * code] * 4 + [200.0] * 2 + [760.0 + 5 * code] * 2 for code in codes[:-1]}, \
            {codes[-1]: "edges rf where rfrf was expected"}

    monkeypatch.setattr(model_flow.delay_bench, "simulate", simulate)
    setup = model_flow.Setup(corner="tt", vdd=1.8, vddq=1.2, temp=25.0,
                             header=".temp 25\n.param vdd=1.8\n", netlist=tmp_path / "cells.spice", folder=tmp_path)
    with pytest.raises(FlowError):
        model_flow.strobe_point(setup, "strobe", 0.0, 1.8, 1.2)


def test_header_at_sets_the_grid_point(tmp_path):
    setup = model_flow.Setup(corner="tt", vdd=1.8, vddq=1.2, temp=25.0,
                             header="* tt\n.include models\n.temp 25\n.param vdd=1.8\n.param vddq=1.2\n",
                             netlist=tmp_path / "cells.spice", folder=tmp_path)
    text = model_flow.header_at(setup, "point", 100.0, 1.71, 1.14).read_text()
    assert ".temp 100" in text and ".param vdd=1.71" in text and ".param vddq=1.14" in text
    assert ".temp 25" not in text and "vdd=1.8" not in text
    setup.header = "* no temperature here\n"
    with pytest.raises(FlowError):
        model_flow.header_at(setup, "bad", 0.0, 1.8, 1.2)


def test_compare_with_lane_on_the_models_own_waveform():
    params = model_flow.read_params(PARAMS)
    model = model_flow.Model(params, 25.0, 1.8, 1.2)
    lock = model.lock_trim()
    codes = {"pu_code": 32, "vref_code": 36, "trim": lock, "dly_code": [40] + [0] * 7}
    bits = measure.prbs7(127)
    time_s, volts, starts = model.waveform(bits, 32)
    phase = (model.strobe_ps(40, lock) % 625.0) / 625.0
    result = model_flow.compare_with_lane(params, 25.0, 1.8, 1.2, codes, time_s, volts, starts, bits,
                                          model.reference_v(36), phase)
    assert result["eye_error_pct"] < 0.5
    assert result["margin_error_pct"] < 0.5
    # a lane that samples 0.1 UI later than the model shows up in the margin error
    later = model_flow.compare_with_lane(params, 25.0, 1.8, 1.2, codes, time_s, volts, starts, bits,
                                         model.reference_v(36), phase + 0.1)
    assert abs(later["lane_margin_ui"] - result["lane_margin_ui"]) == pytest.approx(0.1, abs=0.01)
    assert later["margin_error_pct"] > 10


def test_training_trace_draws(tmp_path):
    drift = model_flow.parse_drift(DRIFT)
    path = tmp_path / "trace.png"
    model_flow.training_trace(drift, "tt", path)
    assert path.stat().st_size > 10000


def test_fit_line_curvature_known_answer():
    rows = line_rows(codes=(0, 20, 40, 80, 120, 159))
    for code in rows:
        rows[code] = [value + 0.004 * code ** 2 if index in (0, 1, 2, 3, 6, 7) else value
                      for index, value in enumerate(rows[code])]
    fit = model_flow.fit_line(rows)
    assert fit["line_q_ps"] == pytest.approx(0.004, rel=1e-3)
    assert fit["line_b_ps"] == pytest.approx(10.0, rel=1e-3)
    assert model_flow.line_at(fit, 100) == pytest.approx(500 + 1000 + 40, rel=1e-4)
