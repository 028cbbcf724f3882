"""Module tests of rtl/dly_cal.sv, rtl/zq_fsm.sv, rtl/vref_search.sv, rtl/train_check.sv with the byte's
train_queue, and the receive chain (gate_timer, rx_framer, rx_gearbox): Icarus with behavioural masters,
replica legs, synthetic eyes, the DRAM's PRBS streams and bytes timed as the receive tree gives them."""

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
    "rx_framer": ("rx_framer_tb.sv", ["end_spacing", "short_trains", "odd_byte_dropped", "continuation",
                                      "stray_byte"]),
    "rx_gearbox": ("rx_gearbox_tb.sv", ["gap_0", "gap_1", "gap_2", "gap_3", "gap_4", "gap_5", "short_then_whole",
                                        "pointers_kept", "long_train"]),
}
# modules that a module under test instantiates, or that its bench wires to it, in compile order
USES = {"vref_search": ["width_track"], "train_check": ["dapod_pkg", "train_queue", "prbs7"],
        "rx_gearbox": ["gate_timer", "rx_framer"]}
CASES = [(module, number, name) for module, (_, names) in BENCHES.items() for number, name in enumerate(names)]


@pytest.fixture(scope="module")
def images(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the RTL module tests")
    return {module: build(tmp_path_factory.mktemp(module), module) for module in BENCHES}


def build(tmp_path, module, replace=None):
    """An image of one bench; replace = (file, old, new) builds it on a copy of that RTL file with one edit."""
    bench, _ = BENCHES[module]
    sources = [ROOT / "rtl" / f"{name}.sv" for name in USES.get(module, []) + [module]]
    if replace:
        name, old, new = replace
        text = (ROOT / "rtl" / f"{name}.sv").read_text()
        assert text.count(old) >= 1, old
        copy = tmp_path / f"{name}.sv"
        copy.write_text(text.replace(old, new, 1))
        sources = [copy if path.name == copy.name else path for path in sources]
    image = tmp_path / f"{module}.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources]
                            + [str(ROOT / "tests" / "cases" / bench)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return image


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


def test_framing_by_the_gate_alone_misses_gapped_reads(tmp_path):
    # A framer that returns to the history byte only when a train ends short, as framing by the gate's closing
    # did, takes the second train's preamble byte into a word whenever the gate stays open between the reads
    image = build(tmp_path, "rx_gearbox", ("rx_framer", "            expect_history <= 1'b1;\n", ""))
    names = BENCHES["rx_gearbox"][1]
    for gap in (1, 2, 3):
        code, output = run(image, names.index(f"gap_{gap}"))
        assert f"FAIL scenario {names.index(f'gap_{gap}')}" in output, output
    _, output = run(image, names.index("gap_0"))
    assert "PASS scenario 0" in output, output
