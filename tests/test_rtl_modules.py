"""Module tests of rtl/dly_cal.sv, rtl/zq_fsm.sv, rtl/vref_search.sv and rtl/train_check.sv with the byte's
train_queue: Icarus with behavioural masters, replica legs, synthetic eyes and the DRAM's PRBS streams."""

import shutil
import subprocess

import pytest

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = {
    "dly_cal": ("delay_cal_tb.sv", ["slow", "fast", "from_zero", "mid_trim", "one_step_long", "retrim",
                                    "pinned", "past_2ui"]),
    "zq_fsm": ("zq_fsm_tb.sv", ["nominal", "strong_pd", "offset", "open", "weak_legs", "short_track",
                                "short_hold", "busy_start", "reset_outputs", "pd_pinned"]),
    "vref_search": ("vref_search_tb.sv", ["clipped_pass", "whole_windows", "all_pass", "none_wide", "fewest_bit_0",
                                          "fewest_bit_1"]),
    "train_check": ("train_check_tb.sv", ["clean_trains", "one_error", "first_word_offset_3", "first_word_offset_0",
                                          "full_and_reseed", "check_55"]),
}
# modules that a module under test instantiates, in compile order
USES = {"vref_search": ["width_track"], "train_check": ["dapod_pkg", "train_queue", "prbs7"]}
CASES = [(module, number, name) for module, (_, names) in BENCHES.items() for number, name in enumerate(names)]


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the RTL module tests")
    built = {}
    for module, (bench, _) in BENCHES.items():
        image = tmp_path_factory.mktemp(module) / f"{module}.vvp"
        sources = [ROOT / "rtl" / f"{name}.sv" for name in USES.get(module, []) + [module]]
        sources.append(ROOT / "tests" / "cases" / bench)
        result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
        built[module] = image
    return built


def run(image, number):
    result = subprocess.run(["vvp", "-n", str(image), f"+scenario={number}"],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


@pytest.mark.parametrize("module,number,name", CASES)
def test_scenario(images, module, number, name):
    code, output = run(images[module], number)
    assert code == 0, output
    assert f"PASS scenario {number}" in output, output
    assert "FAIL" not in output, output


def test_open_resistor_reports_fail(images):
    _, output = run(images["zq_fsm"], BENCHES["zq_fsm"][1].index("open"))
    assert "open: fail 1" in output, output


@pytest.mark.parametrize("module", BENCHES)
def test_unknown_scenario_fails(images, module):
    # a bench must not pass a scenario it does not know
    _, output = run(images[module], len(BENCHES[module][1]))
    assert "PASS" not in output
    assert "FAIL" in output
