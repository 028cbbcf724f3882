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


def fake_bench(monkeypatch, tau=25.0, alpha=1.2, a=300.0, b=4.0, receiver=200.0, master=40.0, decision=50.0,
               failing=()):
    """Short bursts and a master that follow a known line, trim law and slicer decision offset."""
    runs = []

    def delay_point(setup, name, temp, vdd, vddq, codes, trim):
        assert trim == 63
        return {code: [receiver + a + b * code] * 4 + [receiver, receiver] + [receiver + a + b * code + 50] * 2
                for code in codes}

    def master_decision(setup, name, temp, vdd, vddq, trim):
        runs.append(trim)
        if trim in failing:
            raise FlowError("master delay outside its window")
        delay = master + (a + b * 160) * ((1 + 63 / tau) / (1 + trim / tau)) ** alpha
        turn = ((delay + decision) / 1250.0) % 1.0
        return int(0 < turn < 0.5), 0, delay

    monkeypatch.setattr(model_flow, "delay_point", delay_point)
    monkeypatch.setattr(model_flow, "master_decision", master_decision)
    return runs


def true_lock(tau=25.0, alpha=1.2, a=300.0, b=4.0, master=40.0, decision=50.0):
    return max(trim for trim in range(64)
               if master + decision + (a + b * 160) * ((1 + 63 / tau) / (1 + trim / tau)) ** alpha >= 1250.0)


def fake_setup(tmp_path):
    return model_flow.Setup(corner="tt", vdd=1.8, vddq=1.2, temp=25.0,
                            header=".temp 25\n.param vdd=1.8\n.param vddq=1.2\n", netlist=tmp_path / "cells.spice",
                            folder=tmp_path)


def test_strobe_point_recovers_the_trim_law_and_the_lock(monkeypatch, tmp_path):
    runs = fake_bench(monkeypatch)
    fit = model_flow.strobe_point(fake_setup(tmp_path), "strobe", 0.0, 1.8, 1.2)
    assert fit["line_b_ps"] == pytest.approx(4.0, rel=0.01)
    assert model_flow.line_at(fit, 0) == pytest.approx(300.0, rel=0.01)
    assert fit["rx_ps"] == pytest.approx(250.0)
    assert fit["master_midrail_ps"] == pytest.approx(40.0, abs=0.5)
    assert fit["line_alpha"] == pytest.approx(1.2, rel=0.05)
    assert fit["lock_trim"] == true_lock()
    # the model's master sits at the decision, so the model locks where the transistor slicer flips
    assert fit["master_ps"] - fit["master_midrail_ps"] == pytest.approx(50.0, abs=15.0)
    top = model_flow.line_at(fit, 160)
    ratio = lambda trim: model_flow.trim_ratio(trim, fit["line_tau"], fit["line_alpha"])
    assert fit["master_ps"] + top * ratio(fit["lock_trim"]) >= 1250.0 > fit["master_ps"] + top * ratio(fit["lock_trim"] + 1)
    assert fit["trims_left_out"] == 0 and fit["master_runs"] == len(set(runs))


def test_strobe_point_runs_few_masters_on_a_law_like_the_line(monkeypatch, tmp_path):
    law = dict(tau=0.5, alpha=0.45, a=300.0, b=4.0, master=-130.0, decision=50.0)
    runs = fake_bench(monkeypatch, **law)
    fit = model_flow.strobe_point(fake_setup(tmp_path), "strobe", 0.0, 1.8, 1.2)
    assert fit["lock_trim"] == true_lock(**law)
    # the strongest trim, the guess, the lock's neighbour and the weak trim
    assert len(set(runs)) <= 5


@pytest.mark.parametrize("decision", [0.0, 120.0])
def test_strobe_point_lock_follows_the_decision_offset(monkeypatch, tmp_path, decision):
    fake_bench(monkeypatch, decision=decision)
    fit = model_flow.strobe_point(fake_setup(tmp_path), "strobe", 0.0, 1.8, 1.2)
    assert fit["lock_trim"] == true_lock(decision=decision)
    assert true_lock(decision=120.0) > true_lock(decision=0.0) + 1


def test_strobe_point_leaves_out_a_failing_weak_trim(monkeypatch, tmp_path):
    # on a law like the line's the guess lands at the lock, so the law's span needs the weak trim
    law = dict(tau=0.5, alpha=0.45, a=300.0, b=4.0, master=-130.0, decision=50.0)
    weak = true_lock(**law) - model_flow.WEAK_STEPS
    runs = fake_bench(monkeypatch, **law)
    model_flow.strobe_point(fake_setup(tmp_path), "strobe", 0.0, 1.8, 1.2)
    assert weak in runs
    fake_bench(monkeypatch, failing=(weak,), **law)
    fit = model_flow.strobe_point(fake_setup(tmp_path), "strobe", 0.0, 1.8, 1.2)
    assert fit["trims_left_out"] == 1
    assert fit["lock_trim"] == true_lock(**law)
    # a failing run at the lock itself stops the point
    fake_bench(monkeypatch, failing=(true_lock(**law),), **law)
    with pytest.raises(FlowError):
        model_flow.strobe_point(fake_setup(tmp_path), "strobe", 0.0, 1.8, 1.2)


def test_master_decision_stops_short_and_runs_again_to_the_whole_bound(monkeypatch, tmp_path):
    bounds = []

    def master_run(setup, name, temp, vdd, vddq, trim, bound):
        bounds.append((name, bound))
        if trim == 20 and bound < model_flow.delay_bench.MASTER_DELAY_MAX_PS:
            raise model_flow.delay_bench.ShortRun("no decision within the short bound")
        return 1, 0, 1500.0 + trim

    monkeypatch.setattr(model_flow, "master_run", master_run)
    short, whole = model_flow.delay_bench.SHORT_DELAY_MAX_PS, model_flow.delay_bench.MASTER_DELAY_MAX_PS
    setup = fake_setup(tmp_path)
    assert model_flow.master_decision(setup, "m30", 0.0, 1.8, 1.2, 30) == (1, 0, 1530.0)
    assert bounds == [("m30", short)]
    assert model_flow.master_decision(setup, "m20", 0.0, 1.8, 1.2, 20) == (1, 0, 1520.0)
    assert bounds[1:] == [("m20", short), ("m20_full", whole)]


def test_lock_search_known_answer_from_either_side():
    for lock in (5, 28, 52, 62):
        for start in (lock - 4, lock, lock + 1, lock + 5):
            asked = []

            def decide(trim):
                asked.append(trim)
                return int(trim <= lock)

            found, seen = model_flow.lock_search(decide, start)
            assert found == lock, (lock, start)
            assert len(asked) == len(set(asked)) == len(seen)


def test_lock_search_fails_far_or_pinned():
    with pytest.raises(FlowError):
        model_flow.lock_search(lambda trim: int(trim <= 10), 30)
    with pytest.raises(FlowError):
        model_flow.lock_search(lambda trim: 0, 5)
    with pytest.raises(FlowError):
        model_flow.lock_search(lambda trim: 1, 60)


def test_decision_master_places_the_flip_between_lock_and_next():
    for lock in (8, 28, 47):
        master = model_flow.decision_master(1000.0, 0.5, 0.45, lock)
        assert master + 1000.0 * model_flow.trim_ratio(lock, 0.5, 0.45) >= 1250.0
        assert master + 1000.0 * model_flow.trim_ratio(lock + 1, 0.5, 0.45) < 1250.0


def grid_results(lock_trims):
    """Block-run results of a grid whose strobe fits lock at the given trims, one per grid point."""
    results = {"vref": {"vref_f0": 0.45, "vref_f1": 0.0066}, "slicer": {"clk_to_q_ps": 150.0, "offset_v": 0.0}}
    for index, (t, s) in enumerate([(t, s) for t in range(2) for s in range(2)]):
        top = 300.0 + 4.0 * 160
        master = model_flow.decision_master(top, 0.5, 0.45, lock_trims[index])
        results[("strobe", t, s)] = {"rx_ps": 400.0, "duty_ps": 20.0, "line_a_ps": 300.0, "line_b_ps": 4.0,
                                     "line_q_ps": 0.0, "line_tau": 0.5, "line_alpha": 0.45, "master_ps": master,
                                     "master_midrail_ps": master - 50.0, "lock_trim": lock_trims[index]}
        results[("legs", t, s)] = {"pu_g0": 1e-4, "pu_g1": 6e-5, "pu_gh": 3e-5, "pu_kv": 0.1, "pd_g0": 1e-4,
                                   "pd_g1": 6e-5, "pd_gh": 3e-5}
    return results


def test_transistor_lock_searches_from_the_models_lock(monkeypatch, tmp_path):
    results = grid_results((30, 33, 26, 29))
    asked = []

    def master_decision(setup, name, temp, vdd, vddq, trim):
        assert (temp, vdd, vddq) == (25.0, 1.8, 1.2)
        asked.append(trim)
        return int(trim <= 31), 0, 1250.0

    monkeypatch.setattr(model_flow, "master_decision", master_decision)
    found = model_flow.transistor_lock(fake_setup(tmp_path), results)
    model = model_flow.Model(model_flow.assemble(fake_setup(tmp_path), results, None), 25.0, 1.8, 1.2)
    assert found["trim"] == 31 and found["model_trim"] == model.lock_trim()
    assert set(asked) == set(found["decisions"]) and len(asked) <= abs(31 - model.lock_trim()) + 3


def test_transistor_lock_at_a_grid_point_is_that_points_lock(monkeypatch, tmp_path):
    results = grid_results((30, 33, 26, 29))
    monkeypatch.setattr(model_flow, "master_decision", lambda *arguments: pytest.fail("no run is needed"))
    setup = model_flow.Setup(corner="ss", vdd=1.71, vddq=1.14, temp=100.0, header="", netlist=tmp_path / "cells.spice",
                             folder=tmp_path)
    assert model_flow.transistor_lock(setup, results)["trim"] == 26
    setup = model_flow.Setup(corner="ff", vdd=1.89, vddq=1.26, temp=0.0, header="", netlist=tmp_path / "cells.spice",
                             folder=tmp_path)
    assert model_flow.transistor_lock(setup, results)["trim"] == 33


# Read trains

def train_law_delays(rise=1500.0, fall=1520.0, lead=30.0, edges=8.0, count=42):
    return [(rise if k % 2 == 0 else fall) - lead * math.exp(-k / edges) for k in range(count)]


def test_fit_train_known_answer():
    fit = model_flow.fit_train(train_law_delays())
    assert fit["settled_rise_ps"] == pytest.approx(1500.0, abs=0.2)
    assert fit["settled_fall_ps"] == pytest.approx(1520.0, abs=0.2)
    assert fit["lead_ps"] == pytest.approx(30.0, rel=0.03)
    assert fit["edges"] == pytest.approx(8.0, rel=0.05)
    assert fit["residual_ps"] < 0.3
    data = train_law_delays()[2:]
    assert fit["spread_ps"] == pytest.approx(max(data) - min(data))
    assert fit["first_rise_ps"] == pytest.approx(data[0]) and fit["first_fall_ps"] == pytest.approx(data[1])
    # the first data edge (a rise, edge 2) lies furthest before its settled delay; none lies after
    assert fit["early_ps"] == pytest.approx(30.0 * math.exp(-2 / 8), abs=0.3)
    assert fit["late_ps"] == pytest.approx(0.0, abs=0.3)


def test_fit_train_early_and_late_in_both_orders():
    late_end = train_law_delays(lead=10.0)
    late_end[-1] += 12.0
    fit = model_flow.fit_train(late_end)
    assert fit["late_ps"] == pytest.approx(12.0, abs=1.5)
    assert fit["early_ps"] == pytest.approx(10.0 * math.exp(-2 / 8), abs=1.5)
    early_end = train_law_delays(lead=0.0)
    early_end[2] -= 25.0
    fit = model_flow.fit_train(early_end)
    assert fit["early_ps"] == pytest.approx(25.0, abs=2.0)
    assert fit["late_ps"] < 3.0


def test_fit_train_sign_of_duty_and_lead():
    fit = model_flow.fit_train(train_law_delays(rise=1520.0, fall=1500.0, lead=-12.0, edges=4.0))
    assert fit["settled_rise_ps"] == pytest.approx(1520.0, abs=0.2)
    assert fit["settled_fall_ps"] == pytest.approx(1500.0, abs=0.2)
    assert fit["lead_ps"] == pytest.approx(-12.0, rel=0.05)


def test_fit_train_rejects_short_or_bad_trains():
    with pytest.raises(FlowError):
        model_flow.fit_train(train_law_delays(count=41))
    bad = train_law_delays()
    bad[10] = math.nan
    with pytest.raises(FlowError):
        model_flow.fit_train(bad)


def square_train(delays, cycles, toggle=2, vdd=1.8, vddq=1.2, step=1e-12, start=1e-9, ui=625e-12, edge=60e-12):
    """A strobe difference at the pad (preamble's toggle, then cycles strobe cycles) and a clock that
    follows each crossing by the given delays, both as ramps."""
    count = toggle + 2 * cycles
    moments = start + np.arange(count) * ui
    stop = moments[-1] + max(delays) * 1e-12 + 1e-9
    time_s = np.arange(0.0, stop, step)

    def wave(times, low, high, first_low_at):
        level = np.full_like(time_s, high / 2 + low / 2)
        level[time_s >= first_low_at] = low
        for index, moment in enumerate(times):
            target = high if index % 2 == 0 else low
            before = low if index % 2 == 0 else high
            ramp = np.clip((time_s - (moment - edge / 2)) / edge, 0.0, 1.0)
            inside = time_s >= moment - edge / 2
            level[inside] = before + (target - before) * ramp[inside]
        return level

    pad = wave(moments, -vddq * 0.8, vddq * 0.8, start - ui)
    clock = wave(moments + np.asarray(delays) * 1e-12, 0.0, vdd, start - ui)
    return time_s, pad, clock


def test_train_delays_known_answer():
    delays = train_law_delays(count=42)
    time_s, pad, clock = square_train(delays, 20)
    found = model_flow.train_delays(time_s, pad, clock, 1.8, 1.2, 20, 2)
    assert found == pytest.approx(delays, abs=0.5)


def test_train_delays_rejects_missing_edges():
    delays = train_law_delays(count=42)
    time_s, pad, clock = square_train(delays, 20)
    with pytest.raises(FlowError):
        model_flow.train_delays(time_s, pad, clock, 1.8, 1.2, 21, 2)
    flat = clock.copy()
    flat[time_s > 20e-9] = 0.0
    with pytest.raises(FlowError):
        model_flow.train_delays(time_s, pad, flat, 1.8, 1.2, 20, 2)
    with pytest.raises(FlowError):
        model_flow.train_delays(time_s, -pad, clock, 1.8, 1.2, 20, 2)


def train_result(code, settled_rise, settled_fall, lead, edges=9.0, trim=28, spread=60.0, residual=2.0, early=0.0,
                 late=0.0):
    return {"code": code, "trim": trim, "settled_rise_ps": settled_rise, "settled_fall_ps": settled_fall,
            "lead_ps": lead, "edges": edges, "spread_ps": spread, "residual_ps": residual, "early_ps": early,
            "late_ps": late}


def test_train_law_offset_against_the_short_burst_law():
    def short(code, trim):
        assert trim == 28
        return 700.0 + 5.0 * code

    low, high = model_flow.TRAIN_CODES
    trains = [train_result(high, short(high, 28) + 31.0, short(high, 28) + 51.0, 25.0, edges=10.0, spread=57.0,
                           early=32.0, late=7.0),
              train_result(low, short(low, 28) + 12.0, short(low, 28) + 28.0, 5.0, edges=8.0, spread=30.0,
                           early=14.0, late=6.0)]
    law = model_flow.train_law(short, trains)
    assert law["train_rise_lo_ps"] == pytest.approx(12.0) and law["train_rise_hi_ps"] == pytest.approx(31.0)
    assert law["train_duty_lo_ps"] == pytest.approx(16.0) and law["train_duty_hi_ps"] == pytest.approx(20.0)
    assert law["train_lead_lo_ps"] == pytest.approx(5.0) and law["train_lead_hi_ps"] == pytest.approx(25.0)
    assert law["train_edges"] == pytest.approx(9.0) and law["spread_ps"] == pytest.approx(57.0)
    assert law["train_early_lo_ps"] == pytest.approx(14.0) and law["train_early_hi_ps"] == pytest.approx(32.0)
    assert law["train_late_lo_ps"] == pytest.approx(6.0) and law["train_late_hi_ps"] == pytest.approx(7.0)
    with pytest.raises(FlowError):
        model_flow.train_law(short, trains[:1])
    with pytest.raises(FlowError):
        model_flow.train_law(short, [trains[0], trains[0]])
    with pytest.raises(FlowError):
        model_flow.train_law(short, [])


def test_model_plays_the_train_law():
    params = model_flow.read_params(PARAMS)
    plain = model_flow.Model(params, 25.0, 1.8, 1.2)
    low, high = params["train_code_lo"], params["train_code_hi"]
    params = dict(params, train_rise_lo_ps=[10.0] * 4, train_rise_hi_ps=[30.0] * 4, train_duty_lo_ps=[20.0] * 4,
                  train_duty_hi_ps=[30.0] * 4, train_lead_lo_ps=[0.0] * 4, train_lead_hi_ps=[40.0] * 4,
                  train_early_lo_ps=[10.0] * 4, train_early_hi_ps=[30.0] * 4, train_late_lo_ps=[2.0] * 4,
                  train_late_hi_ps=[8.0] * 4, train_edges=[5.0] * 4)
    model = model_flow.Model(params, 25.0, 1.8, 1.2)
    assert model.short_ps(80, 48) == pytest.approx(plain.strobe_ps(80, 48))
    assert model.strobe_ps(high, 48) == pytest.approx(model.short_ps(high, 48) + 30.0)
    assert model.strobe_ps(low, 48) == pytest.approx(model.short_ps(low, 48) + 10.0)
    middle = (low + high) / 2
    assert model.strobe_ps(middle, 48) == pytest.approx(model.short_ps(middle, 48) + 20.0)
    assert model.fall_ps(high, 48) == pytest.approx(model.strobe_ps(high, 48) + 30.0)
    assert model.edge_ps(high, 48, 2) == pytest.approx(model.strobe_ps(high, 48) - 40.0 * math.exp(-2 / 5))
    assert model.edge_ps(high, 48, 3) == pytest.approx(model.fall_ps(high, 48) - 40.0 * math.exp(-3 / 5))
    assert model.edge_ps(high, 48, 400) == pytest.approx(model.strobe_ps(high, 48))
    assert model.edge_ps(low, 48, 2) == pytest.approx(model.strobe_ps(low, 48))
    assert model.train_spread_ps(high, 48) == pytest.approx(30.0 + 40.0 * math.exp(-2 / 5), abs=0.02)
    earliest, latest = model.sample_window_ps(high, 48)
    assert earliest == pytest.approx(model.strobe_ps(high, 48) - 30.0)
    assert latest == pytest.approx(model.fall_ps(high, 48) + 8.0)
    earliest, latest = model.sample_window_ps(low, 48)
    assert latest - earliest == pytest.approx(20.0 + 10.0 + 2.0)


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


# Scheduling of the block runs

def test_run_jobs_waits_on_needs_and_keeps_the_limit():
    import threading
    import time
    lock, state, started = threading.Lock(), {"running": 0, "most": 0}, []

    def work(key, needs):
        def body(done):
            assert all(need in done for need in needs)
            with lock:
                started.append(key)
                state["running"] += 1
                state["most"] = max(state["most"], state["running"])
            time.sleep(0.05)
            with lock:
                state["running"] -= 1
            return key * 10
        return body

    tasks = {1: (5, (), work(1, ())), 2: (0, (), work(2, ())), 3: (1, (), work(3, ())),
             4: (0, (1, 2), work(4, (1, 2))), 5: (9, (), work(5, ()))}
    done = model_flow.run_jobs(2, tasks)
    assert done == {key: key * 10 for key in tasks}
    assert state["most"] == 2
    # lowest priority first among the ready ones: 2 and 3, then 1; 4 waits for 1, so 5 takes the free slot
    assert started == [2, 3, 1, 5, 4]
    state["most"] = 0
    model_flow.run_jobs(1, tasks)
    assert state["most"] == 1


def test_run_jobs_stops_on_a_failure_and_rejects_bad_tasks():
    ran = []

    def fail(done):
        raise FlowError("run failed")

    tasks = {"a": (0, (), fail), "b": (1, (), lambda done: ran.append("b")), "c": (2, ("a",), lambda done: ran.append("c"))}
    with pytest.raises(FlowError, match="run failed"):
        model_flow.run_jobs(1, tasks)
    assert ran == []
    with pytest.raises(FlowError, match="unknown"):
        model_flow.run_jobs(2, {"a": (0, ("missing",), lambda done: 1)})
    with pytest.raises(FlowError, match="wait on each other"):
        model_flow.run_jobs(2, {"a": (0, ("b",), lambda done: 1), "b": (0, ("a",), lambda done: 2)})
    with pytest.raises(FlowError):
        model_flow.run_jobs(0, {"a": (0, (), lambda done: 1)})


def test_grid_point_of_the_corners():
    setup = lambda temp, vdd, vddq: model_flow.Setup(corner="x", vdd=vdd, vddq=vddq, temp=temp, header="",
                                                     netlist=Path("cells.spice"), folder=Path("."))
    assert model_flow.grid_point(setup(100.0, 1.71, 1.14)) == (1, 0)
    assert model_flow.grid_point(setup(0.0, 1.89, 1.26)) == (0, 1)
    assert model_flow.grid_point(setup(25.0, 1.8, 1.2)) is None
    # the supplies of one grid point go together
    assert model_flow.grid_point(setup(0.0, 1.71, 1.2)) is None


def test_leg_model_gives_the_full_models_termination(tmp_path):
    results = grid_results((30, 33, 26, 29))
    for index, key in enumerate(sorted(key for key in results if key[0] == "legs")):
        results[key] = dict(results[key], pu_g1=6e-5 * (1 + 0.1 * index), pu_kv=0.05 * index)
    setup = fake_setup(tmp_path)
    full = model_flow.Model(model_flow.assemble(setup, results, None), 25.0, 1.8, 1.2)
    legs = model_flow.leg_model(setup, {key: value for key, value in results.items() if key[0] == "legs"})
    code = model_flow.termination_code(full)
    assert model_flow.termination_code(legs) == code
    assert legs.low_v(code) == pytest.approx(full.low_v(code), rel=1e-12)
    assert legs.low_v(code) < legs.low_v(code + 10)


def fake_blocks(monkeypatch, lock_trims, corner_master=None):
    """Block runs replaced by their results; records the order of the runs and the trains' inputs."""
    results, log = grid_results(lock_trims), []
    grid = [(t, s) for t in range(2) for s in range(2)]

    def strobe_point(setup, name, temp, vdd, vddq):
        log.append(name)
        t, s = grid[[f"strobe_t{t}_s{s}" for t, s in grid].index(name)]
        return dict(results[("strobe", t, s)], line_residual_ps=0.1, trim_residual=0.01, trims_left_out=0,
                    master_runs=4)

    def leg_point(setup, name, temp, vdd, vddq):
        log.append(name)
        t, s = grid[[f"legs_t{t}_s{s}" for t, s in grid].index(name)]
        return dict(results[("legs", t, s)], pu_residual_pct=0.1, pd_residual_pct=0.1)

    def train_point(setup, name, temp, vdd, vddq, pu_code, trim, code):
        log.append((name, pu_code, trim))
        return {"code": code, "trim": trim, "settled_rise_ps": 900.0 + code, "settled_fall_ps": 910.0 + code,
                "lead_ps": 20.0, "edges": 8.0, "spread_ps": 25.0, "residual_ps": 0.2, "early_ps": 3.0,
                "late_ps": 2.0}

    monkeypatch.setattr(model_flow, "strobe_point", strobe_point)
    monkeypatch.setattr(model_flow, "leg_point", leg_point)
    monkeypatch.setattr(model_flow, "train_point", train_point)
    monkeypatch.setattr(model_flow, "vref_point", lambda setup: log.append("vref") or dict(results["vref"],
                                                                                           vref_residual_mv=0.1))
    monkeypatch.setattr(model_flow, "slicer_point", lambda setup: log.append("slicer") or results["slicer"])
    monkeypatch.setattr(model_flow, "channel_point", lambda setup, pu_code, swing: log.append(("channel", pu_code))
                        or {"pulse": [1.0, 0.0], "pulse_start_ps": -625.0, "channel_fit_rms_mv": 1.0,
                            "channel_eye_mv": 300.0})
    monkeypatch.setattr(model_flow, "offset_point", lambda setup, incm: log.append(("offset", incm))
                        or {"mean_v": 0.0, "three_sigma_v": 0.01, "incm": incm, "seeds": {1: 0.0}})
    monkeypatch.setattr(model_flow, "master_decision", corner_master or (lambda *arguments: pytest.fail("no run")))
    return results, log


@pytest.mark.parametrize("jobs", [1, 3])
def test_characterise_at_a_grid_corner_trains_at_that_points_lock(monkeypatch, tmp_path, jobs):
    results, log = fake_blocks(monkeypatch, (30, 33, 26, 29))
    setup = model_flow.Setup(corner="ss", vdd=1.71, vddq=1.14, temp=100.0, header="", netlist=tmp_path / "cells.spice",
                             folder=tmp_path)
    params, found = model_flow.characterise(setup, jobs)
    legs = model_flow.leg_model(setup, results)
    code = model_flow.termination_code(legs)
    trains = [entry for entry in log if isinstance(entry, tuple) and entry[0].startswith("train_")]
    assert trains == [(f"train_c{train}", code, 26) for train in model_flow.TRAIN_CODES]
    assert ("channel", code) in log and ("offset", model_flow.read_middle(legs, code)) in log
    # the trains wait on the corner's own grid point only, which runs first of the strobe points
    strobe = [entry for entry in log if isinstance(entry, str) and entry.startswith("strobe_")]
    assert strobe[0] == "strobe_t1_s0" and len(strobe) == 4
    if jobs == 1:
        assert log.index(trains[0]) < log.index(strobe[1])
    assert found["transistor_lock"]["trim"] == 26 and found["channel"]["pu_code"] == code
    assert [train["code"] for train in found["trains"]] == list(model_flow.TRAIN_CODES)
    assert params["train_code_lo"] == model_flow.TRAIN_CODES[0] and len(params["offset_v"]) == model_flow.DQ


@pytest.mark.parametrize("jobs", [1, 3])
def test_characterise_off_the_grid_searches_the_lock_after_the_points_it_weighs(monkeypatch, tmp_path, jobs):
    asked = []

    def master_decision(setup, name, temp, vdd, vddq, trim):
        asked.append(trim)
        return int(trim <= 31), 0, 1250.0

    results, log = fake_blocks(monkeypatch, (30, 33, 26, 29), master_decision)
    distinct_points(results)
    setup = fake_setup(tmp_path)
    params, found = model_flow.characterise(setup, jobs)
    assert found["transistor_lock"]["trim"] == 31 and asked
    # searched from the lock of the whole model at tt, which weighs the grid points at nominal supply alone
    assert found["transistor_lock"]["model_trim"] == model_flow.Model(params, 25.0, 1.8, 1.2).lock_trim()
    trains = [index for index, entry in enumerate(log) if isinstance(entry, tuple) and entry[0].startswith("train_")]
    weighed = max(log.index(name) for name in ("strobe_t0_s1", "strobe_t1_s1", "vref", "slicer"))
    assert all(index > weighed for index in trains)
    assert all(log[index][2] == 31 for index in trains)
    if jobs == 1:
        # the low-supply points, which weigh nothing at tt, run after the trains have started
        assert min(trains) < min(log.index("strobe_t0_s0"), log.index("strobe_t1_s0"))


def test_corner_only_takes_the_grid_points_that_the_corner_weighs():
    setup = lambda temp, vdd, vddq, corner_only: model_flow.Setup(
        corner="x", vdd=vdd, vddq=vddq, temp=temp, header="", netlist=Path("cells.spice"), folder=Path("."),
        corner_only=corner_only)
    everything = [(t, s) for t in range(2) for s in range(2)]
    for temp, vdd, vddq, points in ((100.0, 1.71, 1.14, [(1, 0)]), (0.0, 1.89, 1.26, [(0, 1)]),
                                    (25.0, 1.8, 1.2, [(0, 1), (1, 1)]), (50.0, 1.75, 1.17, everything)):
        assert setup(temp, vdd, vddq, False).points() == everything
        assert setup(temp, vdd, vddq, True).points() == points
    # one temperature: each supply's low and high entries are the point itself
    assert setup(100.0, 1.71, 1.14, True).over_grid(lambda t, s: (t, s)) == [(1, 0)] * 4
    assert setup(25.0, 1.8, 1.2, True).over_grid(lambda t, s: (t, s)) == [(0, 1), (0, 1), (1, 1), (1, 1)]
    assert setup(25.0, 1.8, 1.2, False).over_grid(lambda t, s: (t, s)) == everything


def distinct_points(results):
    """Every grid point's strobe and leg terms made different, so that a point taken for another shows."""
    for index, (t, s) in enumerate([(t, s) for t in range(2) for s in range(2)]):
        results[("strobe", t, s)].update(rx_ps=400.0 + 7 * index, duty_ps=20.0 + index, line_a_ps=300.0 + 11 * index,
                                         line_b_ps=4.0 + 0.1 * index)
        results[("legs", t, s)].update(pu_g0=1e-4 * (1 + 0.05 * index), pd_g1=6e-5 * (1 + 0.03 * index),
                                       pu_kv=0.1 + 0.01 * index)


@pytest.mark.parametrize("temp, vdd, vddq, runs", [(100.0, 1.71, 1.14, ["t1_s0"]), (0.0, 1.89, 1.26, ["t0_s1"]),
                                                    (25.0, 1.8, 1.2, ["t0_s1", "t1_s1"])])
def test_characterise_corner_only_gives_the_full_models_corner(monkeypatch, tmp_path, temp, vdd, vddq, runs):
    def master_decision(setup, name, temp, vdd, vddq, trim):
        return int(trim <= 31), 0, 1250.0

    fitted = {}
    for corner_only in (False, True):
        results, log = fake_blocks(monkeypatch, (30, 33, 26, 29), master_decision)
        distinct_points(results)
        folder = tmp_path / str(corner_only)
        setup = model_flow.Setup(corner="x", vdd=vdd, vddq=vddq, temp=temp, header="", netlist=tmp_path / "cells.spice",
                                 folder=folder, corner_only=corner_only)
        params, found = model_flow.characterise(setup, 2)
        fitted[corner_only] = model_flow.Model(params, temp, vdd, vddq), found, log, params
    full, corner = fitted[False][0], fitted[True][0]
    ran = lambda log, kind: sorted(entry[len(kind) + 1:] for entry in log if isinstance(entry, str) and entry.startswith(kind))
    assert ran(fitted[False][2], "strobe") == ["t0_s0", "t0_s1", "t1_s0", "t1_s1"]
    assert ran(fitted[True][2], "strobe") == runs and ran(fitted[True][2], "legs") == runs
    for name in model_flow.GRID_NAMES:
        grid = corner.io if name.startswith(("pu_", "pd_")) else corner.core
        assert grid(name) == (full.io(name) if name.startswith(("pu_", "pd_")) else full.core(name)), name
    assert corner.lock_trim() == full.lock_trim()
    assert corner.low_v(30) == full.low_v(30) and corner.strobe_ps(100, 28) == full.strobe_ps(100, 28)
    assert fitted[True][1]["transistor_lock"]["trim"] == fitted[False][1]["transistor_lock"]["trim"]
    # the parameter file's grid holds the points that were run
    params = fitted[True][3]
    if len(runs) == 1:
        assert params["temp_c_lo"] == params["temp_c_hi"] == temp and params["vdd_lo"] == params["vdd_hi"] == vdd
    else:
        assert (params["temp_c_lo"], params["temp_c_hi"]) == (0.0, 100.0) and params["vddq_lo"] == params["vddq_hi"] == vddq
    model_flow.write_params(tmp_path / "corner.params", params)
    assert model_flow.read_params(tmp_path / "corner.params")["rx_ps"] == params["rx_ps"]


def test_corner_only_runs_no_drift(tmp_path):
    setup = model_flow.Setup(corner="ss", vdd=1.71, vddq=1.14, temp=100.0, header="", netlist=tmp_path / "cells.spice",
                             folder=tmp_path, corner_only=True)
    with pytest.raises(FlowError, match="whole grid"):
        model_flow.run(setup, 1)


def test_model_weighs_the_one_point_of_a_one_value_axis():
    params = model_flow.read_params(PARAMS)
    one = dict(params, temp_c_lo=40.0, temp_c_hi=40.0, rx_ps=[300.0, 301.0, 350.0, 351.0])
    assert model_flow.Model(one, 40.0, params["vdd_lo"], params["vddq_lo"]).core("rx_ps") == 300.0
    assert model_flow.Model(one, 40.0, params["vdd_hi"], params["vddq_hi"]).core("rx_ps") == 301.0
    with pytest.raises(FlowError):
        model_flow.Model(one, 41.0, params["vdd_hi"], params["vddq_hi"])


def test_report_prints_the_cpu_of_each_run_and_of_the_bench(tmp_path, capsys):
    setup = fake_setup(tmp_path)
    setup.runs.update({"legs_t0_s0": 2.5, "train_c40": 80.25})
    model_flow.report(setup, {"eye_mv": 400.0}, {"drift": None, "wall_seconds": 12.0})
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["eye_mv"] == "400" and printed["cpu_legs_t0_s0_s"] == "2.5" and printed["cpu_train_c40_s"] == "80.2"
    assert float(printed["cpu_s"]) > 0 and printed["wall_seconds"] == "12.0"


def test_run_process_counts_its_own_cpu(tmp_path):
    import threading
    burn = [sys.executable, "-c", "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end: pass\nprint('done')"]
    # a second program running beside it is not counted
    beside = threading.Thread(target=model_flow.run_process, args=(burn, tmp_path, tmp_path / "beside.log"))
    beside.start()
    code, output, cpu = model_flow.run_process(burn, tmp_path, tmp_path / "burn.log")
    beside.join()
    assert code == 0 and output.strip() == "done"
    assert 0.35 < cpu < 0.7
    # the output is returned alone; the log holds the error stream after it
    speak = [sys.executable, "-c", "import sys\nprint('out')\nprint('err', file=sys.stderr)\nraise SystemExit(3)"]
    code, output, _ = model_flow.run_process(speak, tmp_path, tmp_path / "fail.log")
    assert code == 3 and output == "out\n"
    assert (tmp_path / "fail.log").read_text() == "out\nerr\n" and not (tmp_path / "fail.log.stderr").exists()



def test_channel_and_train_decks_run_at_the_lanes_tolerance(tmp_path):
    setup = fake_setup(tmp_path)
    channel, _ = model_flow.channel_deck(tmp_path / "header.spice", setup.netlist, setup, 30, [1, 0, 1], 8, "c.txt")
    train = model_flow.train_deck(tmp_path / "header.spice", setup.netlist, 1.8, 1.2, 30, 40, 100,
                                  model_flow.train_plan(), "t.txt")
    for deck in (channel, train):
        options = [line for line in deck.splitlines() if "trtol" in line and not line.startswith("*")]
        assert options == [".option trtol=14"]
        assert deck.index(".option trtol=14") < deck.index(".control")
