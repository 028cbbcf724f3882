"""Tests of the zq bench: result parsing, code and cycle decoding, resistances, and the command line."""

import math
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import zq  # noqa: E402

CAL_NAMES = ["busy_rise", "busy_fall", "done_end", "fail_end", "zq_end"]
CAL_NAMES += [f"{name}{bit}_end" for name in ("pu", "pd") for bit in range(6)]
DRIVER_NAMES = ["zq_held", "pull_up", "pull_down", "rtt"]


def case(name):
    return (CASES / name).read_text()


# Result lines

def test_parse_known_answer():
    values = zq.parse_results(case("zq_calibration_good.txt"), CAL_NAMES)
    assert values["busy_fall"] == pytest.approx(3.89605e-6)
    assert values["pu5_end"] == pytest.approx(1.8)
    assert values["pd0_end"] == pytest.approx(-1.12431e-12)


def test_parse_ignores_other_lines():
    values = zq.parse_results("busy_rise = 7\nzqres rtt 0.01\n", ["rtt"])
    assert values == {"rtt": 0.01}


@pytest.mark.parametrize("name", ["zq_calibration_garbled.txt", "zq_calibration_no_end.txt"])
def test_parse_garbled_or_missing_fails(name):
    with pytest.raises(zq.BenchError):
        zq.parse_results(case(name), CAL_NAMES)


@pytest.mark.parametrize("text", ["", "zqres rtt\n", "zqres rtt nan\n", "zqres rtt inf\n",
                                  "zqres rtt 0.01\nzqres rtt 0.01\n"])
def test_parse_empty_nan_or_repeated_fails(text):
    with pytest.raises(zq.BenchError):
        zq.parse_results(text, ["rtt"])


# Codes and cycles

def test_code_least_significant_bit_first():
    # bits 0, 2 and 3 high: 13; read the other way round it would be 44
    assert zq.code_from_levels([1.8, 0.0, 1.79, 1.8, 0.01, 0.0], 1.8, "pu") == 13


def test_code_all_ones_and_zeros():
    assert zq.code_from_levels([1.71] * 6, 1.71, "pu") == 63
    assert zq.code_from_levels([0.0] * 6, 1.71, "pu") == 0


@pytest.mark.parametrize("levels", [[0.9] + [0.0] * 5, [1.8] * 5, [1.8] * 7])
def test_code_not_logic_fails(levels):
    with pytest.raises(zq.BenchError):
        zq.code_from_levels(levels, 1.8, "pu")


def test_cycles_known_answer():
    assert zq.cycles_between(56.05e-9, 3896.05e-9, 10e-9) == 384


@pytest.mark.parametrize("rise, fall", [(56.05e-9, 3891.05e-9), (3896.05e-9, 56.05e-9), (1e-6, 1e-6)])
def test_cycles_fraction_or_order_fails(rise, fall):
    with pytest.raises(zq.BenchError):
        zq.cycles_between(rise, fall, 10e-9)


def test_calibration_outcome_known_answer():
    values = zq.parse_results(case("zq_calibration_good.txt"), CAL_NAMES)
    outcome = zq.calibration_outcome(values, 1.8)
    assert (outcome["pu"], outcome["pd"], outcome["cycles"]) == (32, 30, 384)
    assert (outcome["done"], outcome["fail"]) == (1, 0)


def test_calibration_outcome_open_resistor():
    values = zq.parse_results(case("zq_calibration_open.txt"), CAL_NAMES)
    outcome = zq.calibration_outcome(values, 1.8)
    assert (outcome["done"], outcome["fail"], outcome["cycles"]) == (1, 1, 192)


def test_calibration_outcome_pinned_search():
    # the pull-up search pinned at ff with the divider fault: fail set, the codes held before (32, 32) kept
    values = zq.parse_results(case("zq_calibration_pinned.txt"), CAL_NAMES)
    outcome = zq.calibration_outcome(values, 1.89)
    assert (outcome["pu"], outcome["pd"], outcome["cycles"]) == (32, 32, 192)
    assert (outcome["done"], outcome["fail"]) == (1, 1)


def test_calibration_outcome_mid_level_fail_flag_fails():
    values = zq.parse_results(case("zq_calibration_pinned_garbled.txt"), CAL_NAMES)
    with pytest.raises(zq.BenchError):
        zq.calibration_outcome(values, 1.89)


def test_calibration_outcome_mid_level_bit_fails():
    values = zq.parse_results(case("zq_calibration_midlevel.txt"), CAL_NAMES)
    with pytest.raises(zq.BenchError):
        zq.calibration_outcome(values, 1.8)


# Resistances

def test_resistances_known_answer():
    assert zq.pull_up_ohm(0.0175306, 1.2) == pytest.approx(34.226, abs=1e-3)
    assert zq.pull_down_ohm(-0.0175821, 1.2) == pytest.approx(34.126, abs=1e-3)
    # four legs of 240 ohm: 60 ohm, not 120 or 30
    assert zq.pull_up_ohm(0.6 / 60.0, 1.2) == pytest.approx(60.0)


@pytest.mark.parametrize("function, current", [(zq.pull_up_ohm, -0.0175), (zq.pull_down_ohm, 0.0175),
                                               (zq.pull_up_ohm, 0.0), (zq.pull_up_ohm, math.nan)])
def test_resistance_wrong_sign_or_nan_fails(function, current):
    with pytest.raises(zq.BenchError):
        function(current, 1.2)


# Deck

def test_deck_fills_markers():
    text = zq.deck("* t\n* @A\nx\n* @B\n", {"A": "aa", "B": "bb"})
    assert text == "* t\naa\nx\nbb\n"


def test_deck_missing_marker_fails():
    with pytest.raises(zq.BenchError):
        zq.deck("* t\n* @A\n", {"A": "aa", "B": "bb"})


def test_template_has_every_marker():
    text = zq.TEMPLATE.read_text()
    for marker in ("HEADER", "NETLIST", "LEVELS", "PARAMS", "RESISTOR", "LOGIC", "DRIVER", "CONTROL"):
        assert f"* @{marker}" in text


def test_held_block_codes_and_half_off():
    text = zq.held_block({"pu": 32, "pd": 30}, 1.8)
    assert "Vpu5 pu5_src 0 1.8" in text and "Vpu0 pu0_src 0 0" in text
    assert "Vpd1 pd1_src 0 1.8" in text and "Vpd0 pd0_src 0 0" in text
    assert "Vhalf half_src 0 0" in text


# Command line with a stand-in ngspice

def run_bench(tmp_path, cal, driver, codes="32,30", exit_code=0, extra=(), vdd="1.8", vddq="1.2",
              driver_exit=None):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is needed for the zq bench test")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {CASES / 'zq_fake_ngspice.py'} \"$@\"\n")
    fake.chmod(0o755)
    env = dict(os.environ)
    env.update({
        "PATH": f"{fake.parent}{os.pathsep}{env['PATH']}",
        "SIGNOFF_HEADER": str(CASES / "zq_header_stub.spice"),
        "SIGNOFF_NETLIST": str(CASES / "zq_netlist_stub.spice"),
        "SIGNOFF_DIR": str(tmp_path / "run"),
        "SIGNOFF_VDD": vdd, "SIGNOFF_VDDQ": vddq,
        "ZQ_FAKE_CAL": str(CASES / cal), "ZQ_FAKE_DRIVER": str(CASES / driver),
        "ZQ_FAKE_CODES": codes, "ZQ_FAKE_EXIT": str(exit_code),
    })
    if driver_exit is not None:
        env["ZQ_FAKE_DRIVER_EXIT"] = str(driver_exit)
    return subprocess.run([sys.executable, str(ROOT / "bench" / "zq.py"), *extra], env=env,
                          capture_output=True, text=True, timeout=120)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines() if "=" in line)}


def test_command_line_known_answer(tmp_path):
    result = run_bench(tmp_path, "zq_calibration_good.txt", "zq_driver_good.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pu_code"] == 32 and values["pd_code"] == 30 and values["cal_cycles"] == 384
    assert values["ron_pu_ohm"] == pytest.approx(34.226, abs=1e-3)
    assert values["ron_pd_ohm"] == pytest.approx(34.126, abs=1e-3)
    assert values["rtt60_ohm"] == pytest.approx(59.895, abs=1e-3)
    assert values["cal_failed"] == 0
    assert "calibration failed" not in result.stderr
    assert (tmp_path / "run" / ".spiceinit").read_text() == "set ngbehavior=hs\n"
    # the bench's CPU, the stand-in simulator's included
    assert 0 < values["cpu_s"] < 60


def test_command_line_pinned_search_gives_figures(tmp_path):
    # ff with the divider fault: the driver at the kept codes 32, 32, with VDDQ/2 = 0.63 V on its pad
    result = run_bench(tmp_path, "zq_calibration_pinned.txt", "zq_driver_pinned.txt", codes="32,32",
                       vdd="1.89", vddq="1.26")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cal_failed"] == 1
    assert values["pu_code"] == 32 and values["pd_code"] == 32 and values["cal_cycles"] == 192
    assert values["ron_pu_ohm"] == pytest.approx(25.860, abs=1e-3)
    assert values["ron_pd_ohm"] == pytest.approx(28.488, abs=1e-3)
    assert values["rtt60_ohm"] == pytest.approx(45.255, abs=1e-3)
    assert "calibration failed" in result.stderr


def test_command_line_open_resistor_flagged(tmp_path):
    # every pull-up trial reads strong, zq_fsm sets fail and keeps 32, 32; the driver is measured there
    result = run_bench(tmp_path, "zq_calibration_open.txt", "zq_driver_open.txt", codes="32,32")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cal_failed"] == 1
    assert values["ron_pu_ohm"] == pytest.approx(31.255, abs=1e-3)
    assert values["ron_pd_ohm"] == pytest.approx(33.602, abs=1e-3)
    assert "calibration failed" in result.stderr


def test_command_line_pinned_search_measured_at_kept_codes(tmp_path):
    # a driver run at any other codes than the kept 32, 32 finds the stand-in silent
    result = run_bench(tmp_path, "zq_calibration_pinned.txt", "zq_driver_pinned.txt", codes="0,32",
                       vdd="1.89", vddq="1.26")
    assert result.returncode != 0
    assert "no result" in result.stderr
    assert "ron_pu_ohm" not in result.stdout


@pytest.mark.parametrize("cal, driver, driver_exit", [
    ("zq_calibration_pinned_garbled.txt", "zq_driver_pinned.txt", None),
    ("zq_calibration_pinned.txt", "zq_driver_pinned_garbled.txt", None),
    ("zq_calibration_pinned.txt", "zq_driver_open.txt", None),
    ("zq_calibration_pinned.txt", "zq_driver_pinned.txt", 1),
])
def test_command_line_pinned_search_bad_input_fails(tmp_path, cal, driver, driver_exit):
    # a garbled flag or driver result, another circuit sample, or a crashed driver run gives no figure
    result = run_bench(tmp_path, cal, driver, codes="32,32", vdd="1.89", vddq="1.26", driver_exit=driver_exit)
    assert result.returncode != 0
    assert "ron_pu_ohm" not in result.stdout
    assert "cal_failed" not in result.stdout


def test_command_line_codes_reach_the_driver_run(tmp_path):
    # the stand-in answers the driver run only when it holds 32 and 30; other codes leave it silent
    result = run_bench(tmp_path, "zq_calibration_good.txt", "zq_driver_good.txt", codes="31,30")
    assert result.returncode != 0
    assert "no result" in result.stderr


@pytest.mark.parametrize("driver", ["zq_driver_swapped.txt", "zq_driver_nan.txt", "zq_driver_other_sample.txt"])
def test_command_line_bad_driver_run_fails(tmp_path, driver):
    result = run_bench(tmp_path, "zq_calibration_good.txt", driver)
    assert result.returncode != 0
    assert "ron_pu_ohm" not in result.stdout


def test_command_line_garbled_calibration_fails(tmp_path):
    result = run_bench(tmp_path, "zq_calibration_garbled.txt", "zq_driver_good.txt")
    assert result.returncode != 0


def test_command_line_ngspice_failure(tmp_path):
    result = run_bench(tmp_path, "zq_calibration_good.txt", "zq_driver_good.txt", exit_code=1)
    assert result.returncode != 0
    assert "ngspice failed" in result.stderr


def test_command_line_without_inputs_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "zq.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_command_line_unknown_corner_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "zq.py"), "--corner", "nokit",
                             "--dir", str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
