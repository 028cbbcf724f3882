"""Tests of the byte logic: read_centre's window choice, rx_gearbox's slip, dly_decode, margin_scan's row order,
the reset test and the logic bench script."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402
from logic import BenchError  # noqa: E402


def icarus(tmp_path, sources, name, arguments=()):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed for the logic tests")
    image = tmp_path / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    ran = subprocess.run(["vvp", "-n", str(image)] + list(arguments), capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    return ran.stdout


def rtl_files(root, names):
    return [root / "rtl" / f"{name}.sv" for name in names]


def test_read_centre_window_choice(tmp_path):
    # Directed pass maps: the lowest whole window wins over a later one a code wider, the fail-window
    # path lands half a UI from the fail window's middle, a wrap moves the slip both ways, an edge moved
    # past the probe span is flagged lost, a line too short for the wrap keeps the centre, and a sweep of
    # one bit through the shared engine leaves the others as they were
    output = icarus(tmp_path, rtl_files(ROOT, ["dapod_pkg", "window_track", "read_centre"])
                    + [RTL / "bench" / "centre_bench.sv"], "centre")
    cases = re.findall(r"^case (\S+): (pass|MISS)", output, re.M)
    assert len(cases) == 21, output
    assert all(result == "pass" for _, result in cases), output
    assert "case later_window_wider: pass (code 39 want 39" in output
    assert "case track_past_span: pass (code 74, lost 1" in output
    assert "case short_line_no_wrap: pass (code 14 want 14, missed 0" in output
    assert "case other_bit_kept: pass (bit 0 code 6 edges -22..34" in output
    assert "bench.failures = 0" in output


# The receive chain's long-train scenario of tests/cases/rx_gearbox_tb.sv: a known stream at five settings
LONG_TRAIN = "+scenario=8"


def receive_chain(gearbox):
    return [RTL / "gate_timer.sv", RTL / "rx_framer.sv", gearbox, ROOT / "tests" / "cases" / "rx_gearbox_tb.sv"]


def test_rx_gearbox_slip_and_offset(tmp_path):
    output = icarus(tmp_path, receive_chain(RTL / "rx_gearbox.sv"), "rx", [LONG_TRAIN])
    assert output.count("PASS slip") == 5, output
    assert "PASS scenario 8" in output


def test_rx_gearbox_swap_is_caught(tmp_path):
    # A swap inside the strobe cycle in place of the slip must fail the known stream
    copy = tmp_path / "rx_gearbox.sv"
    text = (RTL / "rx_gearbox.sv").read_text()
    word = "pair[5'(16 - {offset, 1'b0}) +: 16]"
    swapped = text.replace("aligned_word <= pair[shift +: 16];",
                           f"aligned_word <= slip ? ((({word} & 16'h5555) << 1) | (({word} >> 1) & 16'h5555))"
                           f" : {word};")
    assert swapped != text
    copy.write_text(swapped)
    output = icarus(tmp_path, receive_chain(copy), "rx_swap", [LONG_TRAIN])
    assert "FAIL slip 1 offset 0" in output, output


def test_dly_decode_thermometer(tmp_path):
    bench = tmp_path / "decode_tb.sv"
    bench.write_text("""
module decode_tb;
  logic [7:0] code;
  logic [159:0] select;
  int values [5] = '{0, 1, 80, 160, 200};
  dly_decode dut (.code, .select);
  initial begin
    foreach (values[k]) begin
      code = values[k];
      #1 $display("code %0d ones %0d lowest_off %0d", code, $countones(select), lowest_off(select));
    end
  end
  function automatic int lowest_off(logic [159:0] s);
    for (int n = 0; n < 160; n++) if (!s[n]) return n;
    return 160;
  endfunction
endmodule
""")
    output = icarus(tmp_path, [RTL / "dly_decode.sv", bench], "decode")
    for code, ones in [(0, 0), (1, 1), (80, 80), (160, 160), (200, 160)]:
        assert f"code {code} ones {ones} lowest_off {ones}" in output, output


def test_margin_scan_row_order(tmp_path):
    # Points shifted in at rising codes: a row that passes only at columns 3 and 38 ends with exactly those
    # bits set, so a reversed or shifted row fails
    bench = tmp_path / "scan_tb.sv"
    bench.write_text("""
module scan_tb;
  logic clk = 0, rst_n = 0, sample = 0, pass = 0;
  logic [40:0] row;
  margin_scan #(.COLUMNS(41)) dut (.clk, .rst_n, .sample, .pass, .row);
  always #5 clk = ~clk;
  initial begin
    #12 rst_n = 1;
    $display("after reset %h", row);
    for (int c = 0; c < 41; c++) begin
      @(negedge clk);
      sample = 1;
      pass = (c == 3 || c == 38);
    end
    @(negedge clk) sample = 0;
    @(negedge clk) $display("row %h", row);
    $finish;
  end
endmodule
""")
    output = icarus(tmp_path, [RTL / "margin_scan.sv", bench], "scan")
    assert "after reset 00000000000" in output, output
    assert f"row {(1 << 3) | (1 << 38):011x}" in output, output


def test_reset_test_counts_unknowns(tmp_path):
    # The clean logic has none; a register left out of reset shows up
    sources = rtl_files(ROOT, logic.RTL) + [RTL / "bench" / "reset_test.sv"]
    clean = icarus(tmp_path, sources, "reset_clean")
    assert "logic.reset_unknowns = 0" in clean, clean

    broken = tmp_path / "rtl"
    broken.mkdir()
    for path in rtl_files(ROOT, logic.RTL):
        shutil.copy(path, broken / path.name)
    top = (broken / "dapod_top.sv").read_text()
    assert "      rd_data       <= '0;\n" in top
    (broken / "dapod_top.sv").write_text(top.replace("      rd_data       <= '0;\n", ""))
    output = icarus(tmp_path, [broken / path.name for path in rtl_files(ROOT, logic.RTL)]
                    + [RTL / "bench" / "reset_test.sv"], "reset_broken")
    found = re.search(r"logic.reset_unknowns = (\d+)", output)
    assert found and int(found.group(1)) == 128, output


def test_parse_reads_cases_and_figures():
    text = "case a: pass (x 1)\ncase b: MISS (y 2)\nbench.failures = 1\nbench.zq_open_flagged = 0\n"
    cases, figures = logic.parse(text, "run")
    assert cases == [("a", True, "x 1"), ("b", False, "y 2")]
    assert figures == {"bench.failures": 1, "bench.zq_open_flagged": 0}


@pytest.mark.parametrize("text", [
    "case a: pass (x)\nbench.zq_open_flagged = 0\n",                          # no failures figure
    "case a: pass (x)\nbench.failures = 0\n",                                 # no zq figure
    "case a: MISS (x)\nbench.failures = 0\nbench.zq_open_flagged = 0\n",      # count disagrees
    "bench.failures = 0\nbench.zq_open_flagged = 0\n",                        # no cases
    "case a: pass (x)\nbench.failures = 0\nbench.failures = 0\nbench.zq_open_flagged = 0\n",
    "",
])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(BenchError):
        logic.parse(text, "run")


def test_script_fails_on_missing_source(tmp_path):
    # A copy of the project without one RTL file: the script must stop with an error, not a figure
    for folder in ("rtl", "model", "bench"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / logic.PARAMS, tmp_path / logic.PARAMS)
    (tmp_path / "rtl" / "read_centre.sv").unlink()
    result = subprocess.run([sys.executable, str(tmp_path / "bench" / "logic.py"), "--root", str(tmp_path)],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "missing source" in result.stderr
    assert "failures =" not in result.stdout


def test_script_fails_on_broken_build(tmp_path):
    # RTL that does not compile: a build error, never a figure
    for folder in ("rtl", "model", "bench"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    shutil.copy(ROOT / logic.PARAMS, tmp_path / logic.PARAMS)
    with open(tmp_path / "rtl" / "dly_decode.sv", "a") as broken:
        broken.write("\nmodule broken (\n")
    (tmp_path / "rtl" / "gate_train.sv").write_text("module gate_train (;\n")
    result = subprocess.run([sys.executable, str(tmp_path / "bench" / "logic.py"), "--root", str(tmp_path)],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode != 0
    assert "exited with" in result.stderr
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("jobs", ["two", "0"])
def test_script_refuses_a_bad_job_count(tmp_path, jobs):
    # LOGIC_JOBS sets how many builds and runs go at once; a garbled or zero count stops before any build
    environment = dict(os.environ, LOGIC_JOBS=jobs)
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "logic.py"), "--out", str(tmp_path)],
                            capture_output=True, text=True, timeout=120, env=environment)
    assert result.returncode != 0
    assert "LOGIC_JOBS" in result.stderr or "--jobs" in result.stderr, result.stderr
    assert "failures =" not in result.stdout
    assert not (tmp_path / "logic_bench").exists()


def test_side_by_side_keeps_the_order_and_the_limit():
    import threading
    import time
    running, most, lock = [0], [0], threading.Lock()

    def work(value, pause):
        def call():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(pause)
            with lock:
                running[0] -= 1
            return value
        return call

    # the later calls finish first, and the results still come in the given order
    assert logic.side_by_side(2, [work(value, 0.05 * (4 - value)) for value in range(4)]) == [0, 1, 2, 3]
    assert most[0] == 2


def test_side_by_side_raises_after_every_call_ended():
    finished = []

    def fail():
        raise BenchError("a run failed")

    def slow():
        import time
        time.sleep(0.1)
        finished.append(1)
        return 1

    with pytest.raises(BenchError, match="a run failed"):
        logic.side_by_side(2, [fail, slow])
    assert finished == [1]
