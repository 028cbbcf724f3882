"""Lane bench: stimulus, read timing, word alignment and failure on bad inputs."""
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import lane  # noqa: E402
import measure  # noqa: E402

CODES = {"pu_code": 20, "pd_code": 30, "vref_code": 35, "trim": 24, "delay_code": 10, "slip": 1, "offset": 0}


def test_wrong_corner_stops_with_a_clear_error():
    result = subprocess.run([sys.executable, "bench/lane.py", "--corner", "nokit"], cwd=ROOT,
                            capture_output=True, text=True, timeout=60,
                            env={key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")})
    assert result.returncode != 0
    assert "unknown corner 'nokit'" in result.stderr


def test_missing_signoff_input_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "absent.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "absent_cells.spice"), SIGNOFF_DIR=str(tmp_path),
                       SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="25", SIGNOFF_VDDQ="1.2")
    result = subprocess.run([sys.executable, "bench/lane.py"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=environment)
    assert result.returncode != 0
    assert "missing input file" in result.stderr


def test_partial_signoff_environment_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"))
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        environment.pop(name, None)
    result = subprocess.run([sys.executable, "bench/lane.py"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=environment)
    assert result.returncode != 0
    assert "missing environment" in result.stderr


# Stimulus

def test_pwl_levels_and_edges():
    text = lane.pwl([1, 0, 0, 1], 1e-9, 1e-9, 0.0, 1.2, edge=40e-12)
    values = [float(token) for token in text[4:-1].split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 1.2)
    # falls around 2 ns, rises around 4 ns, nothing else
    assert points[1] == (pytest.approx(1.98e-9), 1.2)
    assert points[2] == (pytest.approx(2.02e-9), 0.0)
    assert points[3] == (pytest.approx(3.98e-9), 0.0)
    assert points[4] == (pytest.approx(4.02e-9), 1.2)
    assert len(points) == 5


def test_code_bits_and_thermometer():
    assert lane.code_bits(37, 7) == [1, 0, 1, 0, 0, 1, 0]
    assert lane.code_bits(1, 6) == [1, 0, 0, 0, 0, 0]
    units = lane.thermometer(3)
    assert units[:4] == [1, 1, 1, 0] and sum(units) == 3 and len(units) == 160


def pwl_points(line):
    values = [float(token) for token in line[line.index("PWL(") + 4:line.rindex(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def changes_of(body, prefix):
    """(middle of the edge, new value) of each change of the source whose line starts with prefix."""
    points = pwl_points(next(text for text in body if text.startswith(prefix)))
    return [((before[0] + after[0]) / 2, after[1]) for before, after in zip(points[1:], points[2:])
            if after[1] != before[1]]


def read_body(bits=None):
    bits = measure.prbs7(lane.BURST_BITS) if bits is None else bits
    plan = lane.plan_of(bits, "read")
    return lane.lane_body(SimpleNamespace(vdd=1.8, vddq=1.2), CODES, plan), plan


def test_read_is_one_train_of_eight_bursts_ending_in_the_prbs():
    sent = measure.prbs7(lane.BURST_BITS)
    plan = lane.plan_of(sent, "read")
    assert len(plan["bits"]) == 8 * 16 == lane.READ_BURSTS * lane.BURST
    assert plan["bits"][:127] == sent
    # the 128th bit continues PRBS7, whose period is 127
    assert plan["bits"][127] == measure.prbs7(128)[127] == sent[0]
    assert plan["cycles"] == 64
    assert plan["last_fall"] == pytest.approx(plan["first_edge"] + 127 * lane.UI)
    assert plan["end"] == pytest.approx(plan["last_fall"] + lane.UI)
    assert plan["stop"] > plan["end"] + 2 * lane.TCK


def test_read_of_more_than_eight_bursts_is_refused():
    with pytest.raises(lane.LaneError):
        lane.plan_of([0, 1] * 65, "read")


def test_read_strobe_plays_the_preamble_then_the_train():
    body, plan = read_body()
    changes = changes_of(body, "Vsrc_dqs_t ")
    ui = lane.UI
    # quiet low clock, the toggle's rise 2 UI and fall 1 UI before bit 0's rising edge
    assert changes[0] == (pytest.approx(plan["first_edge"] - 2 * ui), pytest.approx(1.2))
    assert changes[1] == (pytest.approx(plan["first_edge"] - ui), 0.0)
    assert plan["first_edge"] - 2 * ui == pytest.approx(plan["preamble"] + lane.TCK)
    # one edge a bit, rises on even bits
    train = changes[2:]
    assert len(train) == 128
    for index, (moment, value) in enumerate(train):
        assert moment == pytest.approx(plan["first_edge"] + index * ui)
        assert value == (pytest.approx(1.2) if index % 2 == 0 else 0.0)
    complement = changes_of(body, "Vsrc_dqs_c ")
    assert [moment for moment, _ in complement] == pytest.approx([moment for moment, _ in changes])
    assert all(value_c == pytest.approx(1.2 - value) for (_, value), (_, value_c) in zip(changes, complement))


def test_read_ends_with_a_half_clock_postamble_and_no_edge_after_it():
    body, plan = read_body()
    last_fall = plan["first_edge"] + 127 * lane.UI
    strobe = changes_of(body, "Vsrc_dqs_t ")
    assert strobe[-1] == (pytest.approx(last_fall), 0.0)
    data = changes_of(body, "Vsrc_dq ")
    assert data[-1][0] <= last_fall + 1e-15
    # strobe and DQ released together one UI after the last falling edge, and never driven again
    for pin in ("dqs_t", "dqs_c", "dq"):
        enable = changes_of(body, f"Ven_{pin} ")
        assert enable[-1] == (pytest.approx(last_fall + lane.UI), 0.0)
        assert enable[-2][1] == 1
    assert changes_of(body, "Ven_dqs_t ")[-2][0] == pytest.approx(plan["preamble"])
    assert changes_of(body, "Ven_dq ")[-2][0] == pytest.approx(plan["first_edge"] - lane.UI)


def test_gate_opens_in_the_quiet_clock_with_the_receiver_reset_released():
    body, plan = read_body()
    gate = changes_of(body, "Vgate ")
    reset = changes_of(body, "Vrx_rst ")
    assert len(gate) == 1 and len(reset) == 1
    assert gate[0][1] == pytest.approx(1.8) and reset[0][1] == 0.0
    assert gate[0][0] == pytest.approx(reset[0][0])
    # the quiet clock as the pad sees it, a channel flight after the DRAM
    quiet = plan["preamble"] + lane.CHANNEL_FLIGHT
    assert quiet < gate[0][0] < quiet + lane.TCK
    assert plan["turn"] < plan["preamble"]


def test_write_plan_keeps_the_dram_off():
    sent = measure.prbs7(lane.BURST_BITS)
    plan = lane.plan_of(sent, "write")
    body = lane.lane_body(SimpleNamespace(vdd=1.8, vddq=1.2), CODES, plan)
    assert plan["stop"] < plan["turn"]
    for pin in ("dqs_t", "dqs_c", "dq"):
        assert changes_of(body, f"Ven_{pin} ")[0][0] > plan["stop"]
    assert changes_of(body, "Vgate ")[0][0] > plan["stop"]



def test_split_read_is_four_chunks_of_whole_bursts_with_their_lead():
    sent = measure.prbs7(lane.BURST_BITS)
    train = lane.read_train(sent)
    plans = lane.read_plans(sent, whole=False)
    assert [plan["first"] for plan in plans] == [0, 32, 64, 96]
    assert [plan["count"] for plan in plans] == [32, 32, 32, 31]
    assert [plan["lead"] for plan in plans] == [0, 16, 16, 16]
    for plan in plans:
        start = plan["first"] - plan["lead"]
        assert len(plan["bits"]) % lane.BURST == 0
        assert plan["bits"] == train[start:start + len(plan["bits"])]
        compared = slice(plan["first"], plan["first"] + plan["count"])
        assert plan["bits"][plan["lead"]:plan["lead"] + plan["count"]] == sent[compared]
        assert plan["end"] == pytest.approx(plan["first_edge"] + len(plan["bits"]) * lane.UI)
    # the last chunk ends the train; only the first waits behind the idle strobe
    assert plans[-1]["bits"][-1] == train[-1] and len(plans[-1]["bits"]) == 48
    assert plans[0]["preamble"] - plans[0]["turn"] == pytest.approx(lane.READ_IDLE)
    assert all(plan["preamble"] == pytest.approx(plan["turn"]) for plan in plans[1:])
    assert lane.read_plans(sent, whole=True)[0]["bits"] == train


def test_read_that_does_not_fit_is_refused():
    sent = measure.prbs7(lane.BURST_BITS)
    for first, count, lead in ((0, 128, 0), (16, 16, 17), (120, 0, 0)):
        with pytest.raises(lane.LaneError):
            lane.plan_of(sent, "read", first, count, lead)


# Word alignment as rx_gearbox forms it

PREAMBLE_BYTE = [0, 0, 0, 0, 0, 0, 1, 0]
BYTE_1 = [1, 1, 0, 0, 1, 0, 1, 0]
BYTE_2 = [0, 1, 1, 1, 0, 0, 0, 1]


def test_gearbox_words_by_hand():
    received = [PREAMBLE_BYTE, BYTE_1, BYTE_2]
    assert measure.gearbox_words(received, 0, 0) == [[1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 1]]
    # the slip takes the preamble byte's last sample as bit 0
    assert measure.gearbox_words(received, 1, 0) == [[0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0, 0]]
    assert measure.gearbox_words(received, 0, 1) == [[1, 0, 1, 1, 0, 0, 1, 0, 1, 0, 0, 1, 1, 1, 0, 0]]
    # fifteen bits back reaches the ones of the reset history
    assert measure.gearbox_words(received, 1, 7) == [[1, 1, 1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 1, 0, 1]]


def test_gearbox_words_need_a_pair_after_the_preamble_byte():
    assert measure.gearbox_words([PREAMBLE_BYTE], 0, 0) == []
    assert measure.gearbox_words([PREAMBLE_BYTE, BYTE_1], 0, 0) == []
    assert len(measure.gearbox_words([PREAMBLE_BYTE, BYTE_1, BYTE_2, BYTE_1], 0, 0)) == 1


def test_gearbox_words_match_rx_gearbox(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp are needed to run rx_gearbox")
    generator = random.Random(11)
    received = [[generator.randrange(2) for _ in range(8)] for _ in range(9)]
    (tmp_path / "bytes.hex").write_text("".join(f"{sum(bit << k for k, bit in enumerate(byte)):02x}\n"
                                                for byte in received))
    image = tmp_path / "gearbox.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl" / "rx_gearbox.sv"),
                            str(ROOT / "rtl" / "rx_framer.sv"), str(ROOT / "tests" / "cases" / "lane_gearbox_tb.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    result = subprocess.run(["vvp", "-n", str(image), f"+bytes={tmp_path / 'bytes.hex'}", f"+count={len(received)}"],
                            capture_output=True, text=True, timeout=120)
    assert "done" in result.stdout, result.stdout + result.stderr
    words = {shift: [] for shift in range(16)}
    for line in result.stdout.splitlines():
        if line.startswith("setting"):
            _, shift, _, bits = line.split()
            words[int(shift)].append([int(bit) for bit in bits])
    for shift in range(16):
        assert len(words[shift]) == 4
        assert words[shift] == measure.gearbox_words(received, shift % 2, shift // 2), shift


def bytes_of(stream, shift):
    """Seventeen bytes whose aligned words at 2 * offset + slip = shift hold stream from its start: the
    preamble byte holds the eight bits before it, and past eight bits of shift the first word reaches
    into the reset history of ones, which the stream must start with."""
    if shift > 8:
        assert stream[:shift - 8] == [1] * (shift - 8)
    before = ([1] * 8 + stream[:shift])[-8:]
    samples = before + stream[shift:] + [1] * (16 * 8)
    return [samples[index:index + 8] for index in range(0, 17 * 8, 8)]


# PRBS7 from its run of seven ones, for settings that reach into the reset history
ONES_FIRST = measure.prbs7(248)[120:]


@pytest.mark.parametrize("shift,stream", [(0, measure.prbs7(128)), (1, measure.prbs7(128)), (2, measure.prbs7(128)),
                                          (5, measure.prbs7(128)), (14, ONES_FIRST)])
def test_known_stream_reads_back_at_its_own_setting_only(shift, stream):
    received = bytes_of(stream, shift)
    assert len(received) == 17
    words = measure.gearbox_words(received, shift % 2, shift // 2)
    assert len(words) == 8
    assert measure.compare_words(words, stream[:127]) == (0, 0)
    for other in [other for other in (shift - 1, shift + 1) if other >= 0]:
        errors, _ = measure.compare_words(measure.gearbox_words(received, other % 2, other // 2), stream[:127])
        assert errors > 30


@pytest.mark.parametrize("shift,stream", [(3, measure.prbs7(128)), (13, ONES_FIRST)])
def test_best_alignment_picks_the_fewest_errors_low_or_high(shift, stream):
    received = bytes_of(stream, shift)
    # two wrong samples: the best setting still shows them
    received[3][2] ^= 1
    received[9][5] ^= 1
    assert measure.best_word_alignment(received, stream[:127]) == (shift % 2, shift // 2, 2)


def test_best_alignment_tie_takes_the_lowest_setting():
    received = [[1] * 8 for _ in range(5)]
    assert measure.best_word_alignment(received, [1] * 32) == (0, 0, 0)


def test_compare_words_counts_a_word_not_received():
    stream = measure.prbs7(128)
    received = bytes_of(stream, 1)[:-1]
    errors, missing = measure.compare_words(measure.gearbox_words(received, 1, 0), stream[:127])
    assert missing == 127 - 112
    assert errors == missing


def test_compare_words_skips_the_lead():
    stream = measure.prbs7(128)
    words = measure.gearbox_words(bytes_of(stream, 1), 1, 0)
    wrong = [1 - bit for bit in stream[:16]] + stream[16:48]
    assert measure.compare_words(words, wrong) == (16, 0)
    assert measure.compare_words(words, wrong, 16) == (0, 0)
    assert measure.compare_words(words, wrong, 15) == (1, 0)
    errors = measure.alignment_errors(bytes_of(stream, 1), wrong, 16)
    assert len(errors) == 16 and errors[1] == 0 and min(errors[:1] + errors[2:]) > 5
    assert measure.best_word_alignment(bytes_of(stream, 1), wrong, 16) == (1, 0, 0)
    # a read that stops short: what no word holds is missing, the lead is not counted
    short = measure.gearbox_words(bytes_of(stream, 1)[:3], 1, 0)
    assert measure.compare_words(short, wrong, 16) == (32, 32)
    assert measure.compare_words(short, wrong, 0) == (32 + 16, 32)


@pytest.mark.parametrize("received,slip,offset", [
    ([], 0, 0),
    (None, 0, 0),
    ([PREAMBLE_BYTE, BYTE_1[:7], BYTE_2], 0, 0),
    ([PREAMBLE_BYTE, BYTE_1 + [0], BYTE_2], 0, 0),
    ([PREAMBLE_BYTE, [2] + BYTE_1[1:], BYTE_2], 0, 0),
    ([PREAMBLE_BYTE, BYTE_1, BYTE_2], 2, 0),
    ([PREAMBLE_BYTE, BYTE_1, BYTE_2], 0, 8),
    ([PREAMBLE_BYTE, BYTE_1, BYTE_2], True, 0),
    ([PREAMBLE_BYTE, BYTE_1, BYTE_2], 0, -1),
])
def test_gearbox_words_refuse_bad_input(received, slip, offset):
    with pytest.raises(measure.MeasureError):
        measure.gearbox_words(received, slip, offset)


def test_compare_and_search_refuse_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.compare_words([[0] * 15], [0] * 16)
    with pytest.raises(measure.MeasureError):
        measure.compare_words(None, [0] * 16)
    with pytest.raises(measure.MeasureError):
        measure.compare_words([[0] * 16], [])
    with pytest.raises(measure.MeasureError):
        measure.best_word_alignment([], [0] * 16)
    with pytest.raises(measure.MeasureError):
        measure.best_word_alignment([PREAMBLE_BYTE, BYTE_1, BYTE_2], None)
    for first in (16, -1, 1.5, None):
        with pytest.raises(measure.MeasureError):
            measure.compare_words([[0] * 16], [0] * 16, first)


# Read measurement on a waveform built by hand

STEP = 1e-12


def read_waves(sent, shift, insertion_ps=1100.0, first_late_ps=0.0, last_group=True, strobe_edges=None,
               fall_insertion_ps=None, plan=None):
    """A read as the pad and the receive path show it: the DRAM's train a channel flight later at the
    pad, the slicer clock insertion_ps after each rising crossing (the first first_late_ps later still), its
    inverse rising fall_insertion_ps (insertion_ps + 40 unless given) after each falling crossing,
    and a receive tree whose delayed edge e samples train bit e + shift and hands each group of four
    strobe cycles over at the rx_clk rise after its last falling edge, the preamble's toggle first. Every
    supply draws nothing. The whole train unless a plan of one of its chunks is given."""
    ui = lane.UI
    plan = lane.plan_of(sent, "read") if plan is None else plan
    train = plan["bits"]
    flight = lane.CHANNEL_FLIGHT
    time_axis = np.arange(0.0, plan["stop"], STEP)
    first = plan["first_edge"] + flight

    # pad strobe: idle, quiet clock, toggle, train, postamble, released
    edges = [first - 2 * ui, first - ui] + [first + k * ui for k in range(len(train))]
    edges = edges if strobe_edges is None else edges[:strobe_edges]
    difference = np.zeros_like(time_axis)
    difference[time_axis >= plan["preamble"] + flight] = -1.2
    for index, moment in enumerate(edges):
        difference[time_axis >= moment] = 1.2 if index % 2 == 0 else -1.2
    difference[time_axis >= plan["end"] + flight] = -0.05
    dqs_c = np.full_like(time_axis, 1.2)
    data = {"time": time_axis, "v(dqs_t)": dqs_c + difference, "v(dqs_c)": dqs_c,
            "v(rx_rst)": np.where(time_axis < plan["gate"], 1.8, 0.0), "v(xslice.vref)": np.full_like(time_axis, 0.8)}

    # slicer clock
    clock = np.zeros_like(time_axis)
    for index, moment in enumerate(edges[::2]):
        rise = moment + (insertion_ps + (first_late_ps if index == 0 else 0.0)) * 1e-12
        clock[(time_axis >= rise) & (time_axis < rise + ui)] = 1.8
    data["v(xslice.xreceiver.slicer_clk)"] = clock
    fall_ps = insertion_ps + 40.0 if fall_insertion_ps is None else fall_insertion_ps
    inverse = np.full_like(time_axis, 1.8)
    for index, moment in enumerate(edges[1::2]):
        rise = moment + (fall_ps + (first_late_ps if index == 0 else 0.0)) * 1e-12
        inverse[(time_axis >= rise - ui) & (time_axis < rise)] = 0.0
    data["v(xslice.xreceiver.slicer_clkb)"] = inverse

    # DQ at the slicer input
    dq = np.full_like(time_axis, 1.1)
    for index, bit in enumerate(train):
        dq[(time_axis >= first + index * ui) & (time_axis < first + (index + 1) * ui)] = 1.1 if bit else 0.5
    data["v(xslice.dq_core)"] = dq

    # receive tree: groups end on the toggle's fall and every fourth falling edge after it
    def sample(edge):
        index = edge + shift
        return train[index] if 0 <= index < len(train) else 1

    groups = [[None] * 6 + [sample(-2), sample(-1)]]
    groups += [[sample(edge) for edge in range(start, start + 8)] for start in range(0, len(train), 8)]
    ends = [first - ui] + [first + (start + 7) * ui for start in range(0, len(train), 8)]
    if not last_group:
        groups, ends = groups[:-1], ends[:-1]
    rx_clk = np.zeros_like(time_axis)
    q = np.zeros((8, time_axis.size))
    for group, end in zip(groups, ends):
        rise = end + insertion_ps * 1e-12 + 150e-12
        for bit in range(8):
            if group[bit] is not None:
                q[bit, time_axis >= rise - 50e-12] = 1.8 * group[bit]
        rx_clk[(time_axis >= rise) & (time_axis < rise + lane.TCK * 2)] = 1.8
    data["v(rx_clk)"] = rx_clk
    for bit in range(8):
        data[f"v(q{bit})"] = q[bit]
    for name in lane.CORE_SUPPLIES + lane.IO_SUPPLIES:
        data[f"i(v{name})"] = np.zeros_like(time_axis)
    return data, plan


def reader(tmp_path, slip, offset):
    return SimpleNamespace(vdd=1.8, vddq=1.2, corner="tt", folder=tmp_path, codes={"slip": slip, "offset": offset})


def figures_of(tmp_path, slip, offset, *runs):
    """The read's figures from its runs, each (waveform, plan), measured at the given slip and offset."""
    bench = reader(tmp_path, slip, offset)
    return lane.read_figures(bench, [lane.measure_read(bench, data, plan) for data, plan in runs])


@pytest.mark.parametrize("shift", [0, 1, 2])
def test_read_reads_back_at_the_trained_setting(tmp_path, shift):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, shift)
    result = figures_of(tmp_path, shift % 2, shift // 2, (data, plan))
    assert result["read_errors"] == 0 and result["read_bits"] == 127 and result["read_bits_missing"] == 0
    assert result["read_bytes"] == 17
    assert (result["read_slip_found"], result["read_offset_found"], result["read_found_errors"]) == \
        (shift % 2, shift // 2, 0)
    assert result["read_eye_mv"] == pytest.approx(600.0, abs=1.0)
    assert result["sample_phase_ui"] == pytest.approx((1100e-12 % lane.UI) / lane.UI, abs=0.01)
    assert result["read_gate_before_toggle_ui"] == pytest.approx(1.0, abs=0.01)
    assert len(result["compare"][2]) == 127
    assert (tmp_path / "read_eye_tt.png").is_file()


@pytest.mark.parametrize("shift,trained", [(1, (0, 0)), (0, (1, 0)), (2, (1, 0))])
def test_read_at_another_setting_counts_errors_and_shows_the_right_one(tmp_path, shift, trained):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, shift)
    result = figures_of(tmp_path, *trained, (data, plan))
    assert result["read_errors"] > 30
    assert (result["read_slip_found"], result["read_offset_found"], result["read_found_errors"]) == \
        (shift % 2, shift // 2, 0)


def test_read_counts_a_last_word_left_in_the_tree(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, 1, last_group=False)
    result = figures_of(tmp_path, 1, 0, (data, plan))
    assert result["read_bytes"] == 16
    assert result["read_bits_missing"] == 127 - 112
    assert result["read_errors"] >= 15


def test_steady_insertion_ignores_a_late_first_edge_after_idle(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, 1, insertion_ps=1000.0, first_late_ps=200.0)
    result = figures_of(tmp_path, 1, 0, (data, plan))
    assert result["strobe_insertion_first_ps"] == pytest.approx(1200.0, abs=2.0)
    assert result["strobe_insertion_ps"] == pytest.approx(1000.0, abs=2.0)


def test_steady_insertion_is_not_halved_or_doubled(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, 2, insertion_ps=1700.0)
    result = figures_of(tmp_path, 0, 1, (data, plan))
    assert result["strobe_insertion_ps"] == pytest.approx(1700.0, abs=2.0)


def test_read_fails_with_too_few_strobe_edges(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, 1, strobe_edges=100)
    with pytest.raises(lane.LaneError):
        figures_of(tmp_path, 1, 0, (data, plan))


def test_read_fails_when_rx_clk_never_rises(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, 1)
    data["v(rx_clk)"] = np.zeros_like(data["time"])
    with pytest.raises(lane.LaneError):
        figures_of(tmp_path, 1, 0, (data, plan))


def test_read_fails_on_a_garbled_tree_output(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, 1)
    data["v(q3)"][5000] = np.nan
    with pytest.raises(measure.MeasureError):
        figures_of(tmp_path, 1, 0, (data, plan))


# Fall slicer timing and the comparison over both slicers

def test_read_times_both_slicers(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    for rise_ps, fall_ps in ((1100.0, 1185.0), (1185.0, 1100.0)):
        data, plan = read_waves(sent, 1, insertion_ps=rise_ps, fall_insertion_ps=fall_ps, first_late_ps=150.0)
        result = figures_of(tmp_path, 1, 0, (data, plan))
        assert result["strobe_insertion_ps"] == pytest.approx(rise_ps, abs=2.0)
        assert result["strobe_insertion_fall_ps"] == pytest.approx(fall_ps, abs=2.0)
        assert result["sample_phase_rise_ui"] == pytest.approx((rise_ps % 625.0) / 625.0, abs=0.005)
        assert result["sample_phase_fall_ui"] == pytest.approx((fall_ps % 625.0) / 625.0, abs=0.005)
        assert result["compare"][-2:] == (result["sample_phase_rise_ui"], result["sample_phase_fall_ui"])


def test_read_fails_without_the_fall_slicer_clock(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, 1)
    del data["v(xslice.xreceiver.slicer_clkb)"]
    with pytest.raises(lane.LaneError, match="slicer_clkb"):
        figures_of(tmp_path, 1, 0, (data, plan))
    data, plan = read_waves(sent, 1)
    data["v(xslice.xreceiver.slicer_clkb)"] = np.full_like(data["time"], 1.8)
    with pytest.raises(lane.LaneError, match="never rose"):
        figures_of(tmp_path, 1, 0, (data, plan))


def test_read_fails_when_the_fall_clock_pairs_with_the_wrong_edge(tmp_path):
    # a fall clock 400 ps later than the rise clock is an edge lost or gained, not a duty error
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = read_waves(sent, 1, insertion_ps=1100.0, fall_insertion_ps=1500.0)
    with pytest.raises(lane.LaneError, match="fall slicer's clock is 1500 ps"):
        figures_of(tmp_path, 1, 0, (data, plan))


def model_lane():
    import model_flow
    params = model_flow.read_params(ROOT / "tests" / "cases" / "model_params_example.txt")
    model = model_flow.Model(params, 25.0, 1.8, 1.2)
    lock = model.lock_trim()
    codes = {"pu_code": 32, "vref_code": 36, "trim": lock, "dly_code": [40] + [0] * 7}
    bits = measure.prbs7(127)
    time_s, volts, starts = model.waveform(bits, 32)
    rise = (model.strobe_ps(40, lock) % 625.0) / 625.0
    fall = (model.fall_ps(40, lock) % 625.0) / 625.0
    return model_flow, params, codes, (time_s, volts, starts, bits, model.reference_v(36)), rise, fall


def test_compare_on_both_slicers_takes_the_worse_in_either_order():
    model_flow, params, codes, waves, rise, fall = model_lane()
    same = model_flow.compare_with_lane(params, 25.0, 1.8, 1.2, codes, *waves, rise, fall)
    assert same["model_sample_phase_rise_ui"] == pytest.approx(rise)
    assert same["model_sample_phase_fall_ui"] == pytest.approx(fall)
    assert same["margin_error_rise_pct"] < 0.5 and same["margin_error_fall_pct"] < 0.5
    assert same["eye_error_pct"] < 0.5
    # the lane's fall slicer 0.1 UI late: the fall error is the worse and is the one reported
    late_fall = model_flow.compare_with_lane(params, 25.0, 1.8, 1.2, codes, *waves, rise, fall + 0.1)
    assert late_fall["margin_error_rise_pct"] < 0.5
    assert late_fall["margin_error_fall_pct"] > 10
    assert late_fall["margin_error_pct"] == late_fall["margin_error_fall_pct"]
    assert abs(late_fall["lane_margin_fall_ui"] - same["lane_margin_fall_ui"]) == pytest.approx(0.1, abs=0.01)
    assert late_fall["lane_margin_ui"] == min(late_fall["lane_margin_rise_ui"], late_fall["lane_margin_fall_ui"])
    # and the same with the rise slicer late instead
    late_rise = model_flow.compare_with_lane(params, 25.0, 1.8, 1.2, codes, *waves, rise + 0.1, fall)
    assert late_rise["margin_error_fall_pct"] < 0.5
    assert late_rise["margin_error_pct"] == late_rise["margin_error_rise_pct"] > 10


def test_compare_rejects_a_missing_phase():
    model_flow, params, codes, waves, rise, fall = model_lane()
    with pytest.raises(model_flow.FlowError):
        model_flow.compare_with_lane(params, 25.0, 1.8, 1.2, codes, *waves, rise, float("nan"))


# A read split into chunks, and the read energy

def test_split_read_reads_back_as_the_whole_train(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    plans = lane.read_plans(sent, whole=False)
    runs = [read_waves(sent, 1, plan=plan) for plan in plans]
    result = figures_of(tmp_path, 1, 0, *runs)
    assert (result["read_errors"], result["read_bits"], result["read_bits_missing"]) == (0, 127, 0)
    assert result["read_bytes"] == 5 + 7 + 7 + 7 and result["read_runs"] == 4
    assert (result["read_slip_found"], result["read_offset_found"], result["read_found_errors"]) == (1, 0, 0)
    assert len(result["compare"][2]) == len(result["compare"][3]) == 127
    assert result["compare"][3] == sent
    whole = figures_of(tmp_path, 1, 0, read_waves(sent, 1))
    for name in ("read_eye_mv", "strobe_insertion_ps", "strobe_insertion_fall_ps", "sample_phase_rise_ui",
                 "sample_phase_fall_ui", "reference_v"):
        assert result[name] == pytest.approx(whole[name], abs=1e-3), name
    # the chunks in any order, and at a wrong setting every chunk counts its errors
    assert figures_of(tmp_path, 1, 0, *runs[::-1])["compare"][3] == sent
    assert figures_of(tmp_path, 0, 1, *runs)["read_errors"] > 30


def test_split_read_counts_a_chunk_that_lost_its_last_word(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    plans = lane.read_plans(sent, whole=False)
    runs = [read_waves(sent, 1, plan=plan, last_group=index != 2) for index, plan in enumerate(plans)]
    result = figures_of(tmp_path, 1, 0, *runs)
    # the third chunk's last word holds 16 compared bits
    assert result["read_bits_missing"] == 16 and result["read_errors"] >= 16


CHARGE = 1e-12


def energy_waves(sent, insertion_ps=1100.0, pulses=True):
    """A read whose supplies draw known currents: constants, and on the line one pulse of CHARGE a bit, half
    a UI into each compared bit's window down the strobe path, with ten times that just before the first."""
    data, plan = read_waves(sent, 1, insertion_ps=insertion_ps)
    time_axis = data["time"]
    for name, amperes in (("vddq_dq", 10e-3), ("vddq_dqs", 12.8e-3), ("vdd_dqs_rx", 8e-3), ("vdd_bias", 4.8e-3),
                          ("vdd_receiver", 2e-3), ("vddq_reference", 0.5e-3)):
        data[f"i(v{name})"] = np.full_like(time_axis, -amperes)
    first = plan["first_edge"] + lane.CHANNEL_FLIGHT
    line = np.zeros_like(time_axis)
    width = 20
    height = CHARGE / (width * STEP)
    shift = insertion_ps * 1e-12 / 2
    moments = [first + shift - lane.UI / 4] + [first + k * lane.UI + shift + lane.UI / 2 for k in range(127)]
    for index, moment in enumerate(moments if pulses else []):
        at = int(round(moment / STEP))
        line[at:at + width] = -height * (10 if index == 0 else 1)
    data["i(vvdd_line)"] = line
    return data, plan


def test_read_energy_of_each_part_and_in_all(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    result = figures_of(tmp_path, 1, 0, energy_waves(sent))
    ui = lane.UI
    expected = {"termination": 1.2 * 10e-3 * ui, "strobe_termination": 1.2 * 12.8e-3 * ui / 8, "pads": 0.0,
                "dqs_rx": 1.8 * 8e-3 * ui / 8, "dly_bias": 1.8 * 4.8e-3 * ui / 8, "line": 1.8 * CHARGE,
                "receiver": 1.8 * 2e-3 * ui, "reference": 1.2 * 0.5e-3 * ui}
    for name, joules in expected.items():
        assert result[f"read_energy_{name}_pj"] == pytest.approx(joules * 1e12, rel=1e-3, abs=1e-9), name
    assert result["read_energy_pj"] == pytest.approx(sum(expected.values()) * 1e12, rel=1e-3)
    assert result["read_energy_pj"] == pytest.approx(7.5 + 1.2 + 1.125 + 0.675 + 1.8 + 2.25 + 0.375, rel=1e-3)


def test_read_energy_window_follows_the_strobe_path(tmp_path):
    # the line's pulses sit half an 1100 ps insertion down the strobe path; a window placed for twice that
    # insertion loses bit 0's pulse, and one at the pad takes in the early pulse and loses the last bit's
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = energy_waves(sent)
    bench = reader(tmp_path, 1, 0)
    starts = lane.measure_read(bench, data, plan)["starts"]
    for insertion, pulses in ((1100e-12, 127), (2200e-12, 126), (0.0, 126 + 10)):
        line = lane.read_energy(bench, data, starts, insertion)["line"]
        assert line == pytest.approx(1.8 * CHARGE * pulses, rel=1e-3), insertion


def test_read_energy_fails_on_a_missing_or_garbled_supply(tmp_path):
    sent = measure.prbs7(lane.BURST_BITS)
    data, plan = energy_waves(sent)
    del data["i(vvdd_line)"]
    with pytest.raises(lane.LaneError, match="vvdd_line"):
        figures_of(tmp_path, 1, 0, (data, plan))
    data, plan = energy_waves(sent)
    data["i(vvdd_bias)"][len(data["time"]) // 2] = np.nan
    with pytest.raises(measure.MeasureError):
        figures_of(tmp_path, 1, 0, (data, plan))


# Cost of a run from its ngspice log

RUSAGE = """Total analysis time (seconds) = 864.396
Transient analysis time = 862.016
Transient load time = 636.9
Transient iterations = 42748
Transient timepoints = 11362
Transient iterations for the last time point = 0
"""


def test_simulator_cost_from_the_rusage_report():
    cost = lane.simulator_cost("Reference value : 1e-9\n" + RUSAGE + "ngspice-45 done\n")
    assert cost == {"timepoints": 11362, "iterations": 42748, "analysis_s": 862.016, "load_s": 636.9}


@pytest.mark.parametrize("text", [RUSAGE.replace("Transient load time = 636.9\n", ""),
                                  RUSAGE + "Transient timepoints = 11362\n",
                                  RUSAGE.replace("= 42748", "= 42,748"), ""])
def test_simulator_cost_fails_on_a_missing_or_garbled_report(text):
    with pytest.raises(lane.LaneError):
        lane.simulator_cost(text)


def test_slice_view_puts_every_driver_on_the_run_view():
    for phase, view in lane.DRIVER_VIEWS.items():
        text = "\n".join(lane.slice_view(phase))
        assert text.count(f" {view}\n") == lane.DRIVERS
        assert " pod_driver\n" not in text


def test_slice_view_fails_on_a_slice_with_another_driver_count(tmp_path, monkeypatch):
    slice_file = tmp_path / "slice.sp"
    slice_file.write_text(".subckt slice a\nXdq a b pod_driver\n.ends slice\n")
    monkeypatch.setattr(lane, "SLICE", slice_file)
    with pytest.raises(lane.LaneError, match="1 pod_driver"):
        lane.slice_view("read")
