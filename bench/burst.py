#!/usr/bin/env python3
"""Receive path alone on transistors: read bursts from the bench DRAM through the channel and pads into dqs_rx,
the line and rx_dq at the codes trained by rtl/ on the model, every word received and compared as rx_gearbox
aligns it. Also the receive tree's own bench (--tree) and the transistor row of the margin scan (--scan)."""
import argparse
import math
import os
import re
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import corner_header  # noqa: E402
import measure  # noqa: E402
import model_flow  # noqa: E402
from processes import run_timed  # noqa: E402
# read timing, preamble and stimulus shapes as the lane plays them
from lane import (BURST, CHANNEL_FLIGHT, DRAM_EDGE, MAX_STEP, POSTAMBLE_UI, PREAMBLE, TCK,  # noqa: E402
                  TOGGLE_EDGES, UI, code_bits, pwl, steps)

# DRAM idle before the preamble
IDLE = 1.5e-9
# The gate stays open this long after the released strobe reaches the pad, so a false edge would show
GATE_TAIL = 3.5e-9
STOP_AFTER_GATE = 0.5e-9
LEVELS = ["spice/dly_line.sp", "spice/strobe_path.sp", "spice/des_tree.sp", "spice/rx_dq.sp"]
CODE_NAMES = ("pu_code", "pd_code", "vref_code", "trim", "delay_code", "slip", "offset")
# Reads as trains of bursts: a train of two is gate training's probe; the gapped read is two single
# bursts one idle clk cycle apart, each behind its own preamble, with the gate open through the gap
READS = {"isolated": [1], "probe": [2], "gapped": [1, 1]}
GAP_CYCLES = 1
SCAN_CODES = tuple(range(0, 161, 4))
SCAN_TRAINS = [1]
# Tree bench: strobe to slicer clock at each corner (bench/slicer.py), and the DQ low level of a
# 34 ohm pull-down against 60 ohm to VDDQ
TREE_SPLIT_PS = {"tt": 68, "ss": 86, "ff": 57}
# dly_bias's trim at the corner, as dly_cal locks it in bench delay and training finds it on the model
TREE_TRIM = {"tt": 32, "ss": 58, "ff": 17}
TREE_LOW = 34 / (34 + 60)
# the preamble's byte and eight words of the first read, then the second read's preamble byte and two words
TREE_WORDS = 12
TREE_VECTORS = ["v(strobe)", "v(rst)", "v(xrx.slicer_clk)", "v(xrx.d_rise)", "v(xrx.d_fall)",
                "v(xrx.xtree.half_clk)", "v(xrx.tree_clkb)", "v(xrx.xtree.preset)", "v(xrx.xtree.xquiet.t)",
                "v(rx_clk)"] + [f"v(q{bit})" for bit in range(8)]
VECTORS = ["v(dqs_t)", "v(dqs_c)", "v(strobe_delayed)", "v(xreceiver.slicer_clk)", "v(xreceiver.d_rise)",
           "v(xreceiver.d_fall)", "v(xreceiver.xtree.half_clk)", "v(xreceiver.tree_clkb)",
           "v(xreceiver.xtree.preset)", "v(xreceiver.xtree.xquiet.t)", "v(rx_clk)", "v(rx_rst)",
           "v(gate)"] + [f"v(q{bit})" for bit in range(8)]


class BurstError(RuntimeError):
    pass


@dataclass
class Bench:
    corner: str
    vdd: float
    vddq: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    runs: dict = field(default_factory=dict)


def standalone(corner, folder):
    try:
        inputs = corner_header.standalone(corner, folder)
    except corner_header.StandaloneError as error:
        raise BurstError(str(error)) from None
    return Bench(corner=corner, vdd=inputs["vdd"], vddq=inputs["vddq"], temp=inputs["temp"],
                 header=inputs["header"], netlist=inputs["netlist"], folder=Path(folder).resolve())


# Codes

def codes_from_training(bench):
    """Training by rtl/ on the model at the bench's corner, as the lane trains; DQ0's codes."""
    folder = bench.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "model_bench.log"
    try:
        with open(log, "w") as handle:
            saved, sys.stdout = sys.stdout, handle
            try:
                trained = model_flow.bench_for_lane(bench.corner, bench.vdd, bench.vddq, bench.temp,
                                                    bench.header, bench.netlist, folder)
            finally:
                sys.stdout = saved
    except (model_flow.FlowError, measure.MeasureError) as error:
        raise BurstError(f"training on the model failed: {error}; see {log}") from None
    return dq0_codes(trained["codes"])


def dq0_codes(codes):
    return {"pu_code": codes["pu_code"], "pd_code": codes["pd_code"], "vref_code": codes["vref_code"],
            "trim": codes["trim"], "delay_code": codes["dly_code"][0], "slip": codes["slip"][0],
            "offset": codes["offset"][0]}


def read_codes(path):
    """A codes file: `name = value` lines, as this script writes them."""
    codes = {}
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BurstError(f"cannot read codes file {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(-?\d+)\s*", line)
        if not match or match[1] not in CODE_NAMES:
            raise BurstError(f"{path}:{number}: not a code line: {line!r}")
        codes[match[1]] = int(match[2])
    return codes


def override(codes, values):
    for item in values or []:
        match = re.fullmatch(r"(\w+)=(-?\d+)", item)
        if not match or match[1] not in CODE_NAMES:
            raise BurstError(f"--code takes name=value with a name of {', '.join(CODE_NAMES)}: {item!r}")
        codes[match[1]] = int(match[2])
    return codes


def check_codes(codes):
    missing = [name for name in CODE_NAMES if name not in codes]
    if missing:
        raise BurstError("codes missing: " + ", ".join(missing))
    ranges = {"pu_code": 63, "pd_code": 63, "vref_code": 127, "trim": 63, "delay_code": 160, "slip": 1,
              "offset": 7}
    for name, top in ranges.items():
        if not 0 <= codes[name] <= top:
            raise BurstError(f"{name} = {codes[name]} outside 0..{top}")
    return codes


def write_codes(path, codes, source):
    lines = [f"# {source}"] + [f"{name} = {codes[name]}" for name in CODE_NAMES]
    Path(path).write_text("\n".join(lines) + "\n")


# Stimulus

def plan_of(trains, gap=GAP_CYCLES):
    """One read: trains of back-to-back bursts, each behind its own preamble and ending in the half-clock
    postamble, the DRAM releasing DQS and DQ between them; a train's first bit comes gap idle clk cycles
    (one burst each) after the last bit of the train before. The bits are one PRBS7 sequence across the
    trains. The gate opens in the first preamble's quiet clock and shuts after the last postamble."""
    if (not isinstance(trains, (list, tuple)) or not trains
            or any(not isinstance(bursts, int) or bursts < 1 for bursts in trains) or (len(trains) > 1 and gap < 1)):
        raise BurstError(f"a read of trains {trains} with {gap} idle clk cycles between them")
    bits = measure.prbs7(sum(trains) * BURST)
    plan_trains, taken, first_edge = [], 0, IDLE + len(PREAMBLE) * UI
    for bursts in trains:
        count = bursts * BURST
        last_fall = first_edge + (count - 1) * UI
        plan_trains.append({"bits": bits[taken:taken + count], "preamble": first_edge - len(PREAMBLE) * UI,
                            "first_edge": first_edge, "last_fall": last_fall,
                            "end": last_fall + POSTAMBLE_UI * UI})
        taken += count
        first_edge += (count + gap * BURST) * UI
    first, last = plan_trains[0], plan_trains[-1]
    gate_open = first["preamble"] + CHANNEL_FLIGHT + TCK / 2
    gate_shut = last["end"] + CHANNEL_FLIGHT + GATE_TAIL
    return {"bits": bits, "trains": plan_trains, "preamble": first["preamble"], "first_edge": first["first_edge"],
            "last_fall": last["last_fall"], "end": last["end"], "gate_open": gate_open, "gate_shut": gate_shut,
            "stop": gate_shut + STOP_AFTER_GATE}


def read_levels(plan):
    """The DRAM's strobe (true side) and DQ levels, one a UI: the strobe from the first preamble on, DQ from
    two UI before the first bit on; the released time between trains holds the idle levels."""
    strobe, data = [], []
    for train in plan["trains"]:
        strobe += [0] * (round((train["preamble"] - plan["preamble"]) / UI) - len(strobe))
        data += [1] * (round((train["first_edge"] - plan["first_edge"]) / UI) - len(data))
        strobe += PREAMBLE + [1, 0] * (len(train["bits"]) // 2) + [0] * POSTAMBLE_UI
        data += [1, 1] + train["bits"]
    return strobe, data


def fills(bench, codes, plan, data_file):
    vdd, vddq = bench.vdd, bench.vddq
    strobe, data = read_levels(plan)
    strobe_enable = [(0.0, 0)] + [change for train in plan["trains"]
                                  for change in ((train["preamble"], 1), (train["end"], 0))]
    data_enable = [(0.0, 0)] + [change for train in plan["trains"]
                                for change in ((train["first_edge"] - UI, 1), (train["end"], 0))]
    dram = [f"Vsrc_t src_t 0 {pwl(strobe, plan['preamble'], UI, 0, vddq, DRAM_EDGE, start=0)}",
            f"Vsrc_c src_c 0 {pwl([1 - level for level in strobe], plan['preamble'], UI, 0, vddq, DRAM_EDGE, start=vddq)}",
            f"Vsrc_dq src_dq 0 {pwl(data, plan['first_edge'] - 2 * UI, UI, 0, vddq, DRAM_EDGE, start=vddq)}",
            f"Ven_strobe en_strobe 0 {steps(strobe_enable)}",
            f"Ven_dq en_dq 0 {steps(data_enable)}"]
    gate = [f"Vgate gate_source 0 {steps([(0.0, 0), (plan['gate_open'], vdd), (plan['gate_shut'], 0)])}",
            f"Vrx_rst rx_rst_source 0 {steps([(0.0, vdd), (plan['gate_open'], 0), (plan['gate_shut'], vdd)])}"]
    driver = [f"Vpu_trim{bit} pu_trim{bit} 0 {vdd if level else 0}"
              for bit, level in enumerate(code_bits(codes["pu_code"], 6))]
    driver += [f"Vpd_trim{bit} pd_trim{bit} 0 {vdd if level else 0}"
               for bit, level in enumerate(code_bits(codes["pd_code"], 6))]
    trim = [f"Vtrim{bit} trim{bit} 0 {vdd if level else 0}" for bit, level in enumerate(code_bits(codes["trim"], 6))]
    selects = [f"Vsel{unit} sel{unit} 0 {vdd if unit < codes['delay_code'] else 0}" for unit in range(160)]
    reference = [f"Vcode{bit} code{bit} 0 {vdd if level else 0}"
                 for bit, level in enumerate(code_bits(codes["vref_code"], 7))]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
               "save " + " ".join(VECTORS), f"tran 2p {plan['stop']:.6e} 0 {MAX_STEP:.0e}",
               f"wrdata {data_file} " + " ".join(VECTORS), "quit", ".endc"]
    return {"HEADER": [f".include {bench.header}", f".param vddq={vddq}"],
            "NETLIST": [f".include {bench.netlist}"],
            "LEVELS": [f".include {ROOT / level}" for level in LEVELS]
                      + [f".include {ROOT / 'channel' / 'channel.sp'}", f".include {ROOT / 'bench' / 'dram.sp'}"],
            "DRAM": dram, "GATE": gate, "DRIVER_TRIM": driver, "LINE_TRIM": trim, "SELECTS": selects,
            "REFERENCE": reference, "CONTROL": control}


def fill(template, values):
    """The deck with each `* @NAME` line followed by its lines; every mark must be filled once."""
    out, used = [], set()
    for line in template.splitlines():
        out.append(line)
        match = re.fullmatch(r"\* @(\w+)", line.strip())
        if match:
            if match[1] not in values:
                raise BurstError(f"nothing to fill at @{match[1]}")
            out += values[match[1]]
            used.add(match[1])
    unused = set(values) - used
    if unused:
        raise BurstError("the deck has no mark for " + ", ".join(sorted(unused)))
    return "\n".join(out) + "\n"


# Running

def simulate(bench, name, deck_name, text):
    """ngspice in its own folder; returns the folder. This run's CPU time goes to bench.runs."""
    folder = bench.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck_name).write_text(text)
    # HSPICE-compatible model handling, as the lane runs: the kit's binned models inside each device
    (folder / ".spiceinit").write_text("set ngbehavior=hs\n")
    log = folder / "ngspice.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        code, cpu = run_timed(["ngspice", "-b", deck_name], folder, handle)
    bench.runs[name] = (cpu, time.monotonic() - started)
    output = log.read_text()
    if code != 0 or re.search(
            r"(?im)^\s*error|simulation interrupted|timestep too small", output):
        raise BurstError(f"ngspice run {name} failed; see {log}")
    return folder


# Measurement of one read

def received_bytes(time_axis, data, captures, half):
    samples = [measure.sample_bits(time_axis, data[f"v(q{bit})"], captures, half) for bit in range(8)]
    return [list(byte) for byte in zip(*samples)]


def transitions(time_axis, data, names, half):
    found = [measure.crossings(time_axis, data[name], half, "both") for name in names]
    return sorted(float(moment) for moments in found for moment in moments)


def quiet_preset(time_axis, waves, released, shut, half):
    """The divider preset between the receiver's release and its reset: how long after the strobe's last
    falling edge and after the last word it asserts, how early before the divider's next clock edge it
    releases, and the detector's timing node at its highest in each train, from the release to the train's
    last falling edge. waves holds the strobe, preset, node, rx_clk and divider_clock waveforms."""
    rises = measure.crossings(time_axis, waves["preset"], half, "rise")
    rises = rises[(rises > released) & (rises < shut)]
    falls = measure.crossings(time_axis, waves["preset"], half, "fall")
    falls = falls[(falls > released) & (falls < shut)]
    strobe_falls = measure.crossings(time_axis, waves["strobe"], half, "fall")
    figures = {"quiet_asserts": len(rises), "quiet_releases": len(falls)}
    if len(falls):
        clock_rises = measure.crossings(time_axis, waves["divider_clock"], half, "rise")
        figures["quiet_release_margin_ps"] = measure.event_leads(falls, clock_rises)[0] * 1e12
    if len(rises):
        shortest, longest = measure.event_delays(strobe_falls, rises)
        captures = measure.crossings(time_axis, waves["rx_clk"], half, "rise")
        figures.update({"quiet_assert_after_fall_min_ps": shortest * 1e12,
                        "quiet_assert_after_fall_max_ps": longest * 1e12,
                        "quiet_assert_after_word_ps": measure.event_delays(captures, rises)[0] * 1e12})
    starts, stops = [], []
    for fall in falls:
        end = next((moment for moment in rises if moment > fall), shut)
        inside = strobe_falls[(strobe_falls > fall) & (strobe_falls < end)]
        if len(inside):
            starts.append(fall)
            stops.append(inside[-1])
    if starts:
        figures["quiet_node_peak_in_train_v"] = measure.peak_between(time_axis, waves["node"], starts, stops)
    return figures


def by_train(captures, plan):
    """The read's capture times shared out to its trains: a train's are those after its toggle's rising edge
    at the pad and before the next train's -> one list of indices into captures a train."""
    toggles = [train["preamble"] + PREAMBLE.index(1) * UI + CHANNEL_FLIGHT for train in plan["trains"]]
    bounds = toggles[1:] + [math.inf]
    return [[index for index, moment in enumerate(captures) if (number == 0 or moment > toggles[number])
             and moment < bounds[number]] for number in range(len(toggles))]


def compare_trains(received, plan, codes):
    """Each train's bytes formed into words as rx_gearbox forms them, at the trained slip and offset and at
    the best alignment of the whole read -> (errors, missing, (slip, offset, errors)). A train whose bytes
    are all lost counts every bit missing at every alignment; a read with no byte at all has no alignment
    (slip and offset -1)."""
    if not any(received):
        bits = sum(len(train["bits"]) for train in plan["trains"])
        return bits, bits, (-1, -1, bits)
    errors = missing = 0
    settings = measure.SLIP_SETTINGS * measure.OFFSET_SETTINGS
    by_setting = [0] * settings
    for train, train_bytes in zip(plan["trains"], received):
        sent = train["bits"]
        if not train_bytes:
            errors, missing = errors + len(sent), missing + len(sent)
            by_setting = [count + len(sent) for count in by_setting]
            continue
        train_errors, train_missing = measure.compare_words(
            measure.gearbox_words(train_bytes, codes["slip"], codes["offset"]), sent)
        errors, missing = errors + train_errors, missing + train_missing
        by_setting = [count + found for count, found in
                      zip(by_setting, measure.alignment_errors(train_bytes, sent))]
    best = min(range(settings), key=lambda shift: (by_setting[shift], shift))
    return errors, missing, (best % 2, best // 2, by_setting[best])


def measure_read(bench, data, plan, codes, timing=True):
    """Bytes of one read and their compare, train by train; with timing, the tree's margins and the divider
    preset in the read too."""
    time_axis = data["time"]
    half = bench.vdd / 2
    released = measure.crossings(time_axis, data["v(rx_rst)"], half, "fall")
    shut = measure.crossings(time_axis, data["v(rx_rst)"], half, "rise")
    if len(released) != 1 or len(shut) != 1:
        raise BurstError("the receiver reset was not released and raised once each")
    released, shut = released[0], shut[0]

    # strobe edges at the pad while the DRAM drives it, and delayed edges while the gate is open
    pad = measure.crossings(time_axis, data["v(dqs_t)"] - data["v(dqs_c)"], 0.0, "both")
    driven = np.zeros(pad.shape, dtype=bool)
    for train in plan["trains"]:
        driven |= (pad > train["preamble"] + CHANNEL_FLIGHT) & (pad < train["end"] + CHANNEL_FLIGHT)
    pad = pad[driven & (pad > released)]
    delayed = measure.crossings(time_axis, data["v(strobe_delayed)"], half, "both")
    delayed = delayed[(delayed > released) & (delayed < shut)]

    # bytes at each rx_clk rise while the gate is open, shared out to the trains; none is a lost read,
    # not a broken bench
    captures = measure.crossings(time_axis, data["v(rx_clk)"], half, "rise")
    captures = captures[(captures > released) & (captures < shut)]
    received = received_bytes(time_axis, data, captures, half) if len(captures) else []
    shares = by_train(captures, plan)
    received_by_train = [[received[index] for index in share] for share in shares]
    errors, missing, found = compare_trains(received_by_train, plan, codes)
    sent = plan["bits"]
    result = {"bytes": len(received), "bytes_expected": sum(1 + len(train["bits"]) // 8 for train in plan["trains"]),
              "bytes_by_train": [len(share) for share in shares],
              "bytes_expected_by_train": [1 + len(train["bits"]) // 8 for train in plan["trains"]],
              "bits": len(sent), "errors": errors,
              "missing": missing, "slip_found": found[0], "offset_found": found[1], "found_errors": found[2],
              "pad_edges": len(pad), "strobe_edges": len(delayed),
              "strobe_edges_expected": TOGGLE_EDGES * len(plan["trains"]) + len(sent),
              "gate_before_toggle_ui": (pad[0] - released) / UI if len(pad) else float("nan"),
              "rx_clk_low_after_gate": int(data["v(rx_clk)"][-1] < half), "received": received}
    if not timing or not received:
        return result

    # each train's last byte after its last delayed falling edge, the last before the gate shuts; q against
    # rx_clk
    falls = measure.crossings(time_axis, data["v(strobe_delayed)"], half, "fall")
    falls = falls[(falls > released) & (falls < shut)]
    last_words = [captures[share[-1]] for share in shares if share]
    last_word_after_fall = measure.event_delays(falls, last_words)[1] if len(falls) else float("nan")
    words = [moment for moment in transitions(time_axis, data, [f"v(q{bit})" for bit in range(8)], half)
             if released < moment < shut]
    word_setup, word_hold = measure.capture_margins(captures, words)

    # samples against the 2:4 stage's edges from strobe falling edges, not the preset's clearing of it: the
    # fall sample settled before, the next rise sample after
    preset = data["v(xreceiver.xtree.preset)"]
    edges = measure.crossings(time_axis, data["v(xreceiver.xtree.half_clk)"], half, "both")
    edges = edges[(edges > released) & (edges < shut)]
    edges = edges[np.asarray(measure.sample_bits(time_axis, preset, edges, half)) == 0]
    fall_setup, fall_hold = measure.capture_margins(
        edges, transitions(time_axis, data, ["v(xreceiver.d_fall)"], half))
    rise_setup, rise_hold = measure.capture_margins(
        edges, transitions(time_axis, data, ["v(xreceiver.d_rise)"], half))
    result.update({"last_word_after_fall_ps": last_word_after_fall * 1e12,
                   "gate_shut_after_last_word_ps": (shut - captures[-1]) * 1e12,
                   "word_setup_ps": word_setup * 1e12, "word_hold_ps": word_hold * 1e12,
                   "fall_sample_setup_ps": fall_setup * 1e12, "rise_sample_hold_ps": rise_hold * 1e12,
                   "rise_sample_setup_ps": rise_setup * 1e12, "fall_sample_hold_ps": fall_hold * 1e12})
    waves = {"strobe": data["v(strobe_delayed)"], "preset": preset, "node": data["v(xreceiver.xtree.xquiet.t)"],
             "rx_clk": data["v(rx_clk)"], "divider_clock": data["v(xreceiver.tree_clkb)"]}
    result.update(quiet_preset(time_axis, waves, released, shut, half))
    return result


def run_read(bench, codes, name, trains, timing=True):
    plan = plan_of(trains)
    template = (ROOT / "bench" / "burst_tb.sp").read_text()
    text = fill(template, fills(bench, codes, plan, f"{name}.txt"))
    folder = simulate(bench, name, f"{name}.sp", text)
    data = measure.read_wrdata(folder / f"{name}.txt", VECTORS)
    return measure_read(bench, data, plan, codes, timing)


def passed(result):
    return (result["bytes_by_train"] == result["bytes_expected_by_train"] and result["errors"] == 0
            and result["strobe_edges"] == result["strobe_edges_expected"])


# The burst bench

def burst(bench, codes, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        futures = {name: pool.submit(run_read, bench, codes, name, trains) for name, trains in READS.items()}
        results = {name: future.result() for name, future in futures.items()}
    figures = {}
    for name, result in results.items():
        print(f"{name}: bytes " + " ".join("".join(str(bit) for bit in byte) for byte in result["received"])
              + " (q0 first)")
        print(f"{name}: bytes by train " + " + ".join(str(count) for count in result["bytes_by_train"])
              + f"; trained slip {codes['slip']}, offset {codes['offset']}: {result['errors']} errors in "
              f"{result['bits']} bits ({result['missing']} not received); best in the data slip "
              f"{result['slip_found']}, offset {result['offset_found']}: {result['found_errors']} errors")
        if "quiet_assert_after_fall_min_ps" in result:
            print(f"{name}: divider preset {result['quiet_assert_after_fall_min_ps'] / 1e3:.3f} ns after the "
                  f"last falling edge, {result['quiet_assert_after_word_ps'] / 1e3:.3f} ns after the last word")
        if "quiet_release_margin_ps" in result:
            print(f"{name}: preset released {result['quiet_release_margin_ps']:.0f} ps before the divider's "
                  "clock edge at the toggle's fall")
        for key, value in result.items():
            if key == "bytes_by_train":
                figures.update({f"{name}_train{number}_bytes": count for number, count in enumerate(value, 1)})
            elif key not in ("received", "bytes_expected_by_train"):
                figures[f"{name}_{key}"] = value
        figures[f"{name}_pass"] = int(passed(result))
        figures[f"{name}_cpu_seconds"] = bench.runs[name][0]
    figures["bits_checked"] = sum(result["bits"] for result in results.values())
    figures["bit_errors"] = sum(result["errors"] for result in results.values())
    return figures, results


# The receive tree's own bench

def tree(bench, overdrive=None):
    """bench/rx_tb.sp at the corner: its own word check, and the tree's timing from its waveforms, the
    divider preset between the two reads included. DQ swings between the read levels, or by the overdrive
    (V) either side of VREF."""
    if bench.corner not in TREE_SPLIT_PS or bench.corner not in TREE_TRIM:
        raise BurstError(f"no strobe-to-slicer-clock figure or trim for corner {bench.corner}")
    folder = bench.folder / "tree"
    folder.mkdir(parents=True, exist_ok=True)
    low, high = TREE_LOW * bench.vddq, bench.vddq
    reference = (low + high) / 2
    if overdrive is not None:
        if not 0 < overdrive < (high - low) / 2:
            raise BurstError(f"overdrive {overdrive} V outside the read swing")
        low, high = reference - overdrive, reference + overdrive
    (folder / "header.spice").write_text(bench.header.read_text())
    (folder / "cells.spice").write_text(bench.netlist.read_text())
    (folder / "levels.spice").write_text("".join((ROOT / level).read_text()
                                                 for level in ("spice/des_tree.sp", "spice/rx_dq.sp")))
    (folder / "params.spice").write_text(
        f".param vddq={bench.vddq}\n.param lo={low:.4f}\n.param hi={high:.4f}\n"
        f".param vref={reference:.4f}\n.param tsplit={TREE_SPLIT_PS[bench.corner]}p\n"
        + "".join(f".param trim{bit}={level}\n" for bit, level in enumerate(code_bits(TREE_TRIM[bench.corner], 6))))
    simulate(bench, "tree", "rx_tb.sp", (ROOT / "bench" / "rx_tb.sp").read_text())
    log = (folder / "ngspice.log").read_text()
    checked = re.findall(r"(?m)^bits_checked = (\d+)", log)
    errors = re.findall(r"(?m)^bit_errors = (\d+)", log)
    words = re.findall(r"(?m)^word (\d+) at (\S+) s = (\d+)", log)
    if len(checked) != 1 or len(errors) != 1 or len(words) != TREE_WORDS:
        raise BurstError(f"the tree bench printed no complete word check; see {folder / 'ngspice.log'}")
    data = measure.read_wrdata(folder / "rx_tb.txt", TREE_VECTORS)
    time_axis, half = data["time"], bench.vdd / 2
    released = measure.crossings(time_axis, data["v(rst)"], half, "fall")[0]
    shut = measure.crossings(time_axis, data["v(rst)"], half, "rise")[-1]

    # the half-rate clock's edges from strobe falling edges, not the preset's clearing of it
    edges = measure.crossings(time_axis, data["v(xrx.xtree.half_clk)"], half, "both")
    edges = edges[(edges > released) & (edges < shut)]
    edges = edges[np.asarray(measure.sample_bits(time_axis, data["v(xrx.xtree.preset)"], edges, half)) == 0]
    captures = measure.crossings(time_axis, data["v(rx_clk)"], half, "rise")
    falls = measure.crossings(time_axis, data["v(strobe)"], half, "fall")
    slicer_clock = measure.crossings(time_axis, data["v(xrx.slicer_clk)"], half, "rise")
    rise_samples = transitions(time_axis, data, ["v(xrx.d_rise)"], half)
    fall_samples = transitions(time_axis, data, ["v(xrx.d_fall)"], half)
    fall_setup, fall_hold = measure.capture_margins(edges, fall_samples)
    rise_setup, rise_hold = measure.capture_margins(edges, rise_samples)
    words_moved = [moment for moment in transitions(time_axis, data, [f"v(q{bit})" for bit in range(8)], half)
                   if moment > released]
    word_setup, word_hold = measure.capture_margins(captures, words_moved)
    # a slicer latch that the operating point left undecided may settle before the first clock edge
    shortest, longest = measure.event_delays(slicer_clock, [moment for moment in rise_samples
                                                            if moment > slicer_clock[0]])
    divider_short, divider_long = measure.event_delays(falls, edges)
    figures = {"bits_checked": int(checked[0]), "bit_errors": int(errors[0]), "words": len(captures[captures > released]),
               "fall_sample_setup_ps": fall_setup * 1e12, "rise_sample_hold_ps": rise_hold * 1e12,
               "rise_sample_setup_ps": rise_setup * 1e12, "fall_sample_hold_ps": fall_hold * 1e12,
               "word_setup_ps": word_setup * 1e12, "word_hold_ps": word_hold * 1e12,
               "last_word_after_fall_ps": (captures[captures < shut][-1] - falls[-1]) * 1e12,
               "slicer_clock_to_q_min_ps": shortest * 1e12, "slicer_clock_to_q_max_ps": longest * 1e12,
               "half_clock_after_strobe_fall_min_ps": divider_short * 1e12,
               "half_clock_after_strobe_fall_max_ps": divider_long * 1e12,
               "rx_clk_low_after_reset": int(data["v(rx_clk)"][-1] < half)}
    waves = {"strobe": data["v(strobe)"], "preset": data["v(xrx.xtree.preset)"], "node": data["v(xrx.xtree.xquiet.t)"],
             "rx_clk": data["v(rx_clk)"], "divider_clock": data["v(xrx.tree_clkb)"]}
    figures.update(quiet_preset(time_axis, waves, released, shut, half))
    figures["cpu_seconds"] = bench.runs["tree"][0]
    return figures


# The transistor row of the margin scan

def scan_point(bench, codes, code):
    point = dict(codes, delay_code=code)
    result = run_read(bench, point, f"scan_{code:03d}", SCAN_TRAINS, timing=False)
    # pass as the logic's scan judges a point: every word received and the PRBS whole at some offset
    whole = result["bytes"] == result["bytes_expected"] and result["found_errors"] == 0
    return code, int(whole), result


def scan_row(bench, codes, model_row, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        points = list(pool.map(lambda code: scan_point(bench, codes, code), SCAN_CODES))
    row = [whole for _, whole, _ in points]
    for code, whole, result in points:
        print(f"scan point delay code {code}: {'pass' if whole else 'fail'}, {result['bytes']} of "
              f"{result['bytes_expected']} bytes, best slip {result['slip_found']} offset {result['offset_found']} "
              f"with {result['found_errors']} errors, {bench.runs[f'scan_{code:03d}'][0]:.0f} CPU s")
    agree = sum(1 for mine, theirs in zip(row, model_row) if mine == theirs)
    print(f"reference code {codes['vref_code']}, delay codes 0, 4 .. 160 (1 = pass):")
    print("transistor row  " + "".join(str(value) for value in row))
    print("model row, DQ0  " + "".join(str(value) for value in model_row))
    return {"scan_points": len(row), "scan_pass_points": sum(row), "model_pass_points": sum(model_row),
            "scan_agreeing_points": agree,
            "scan_cpu_seconds": sum(bench.runs[f"scan_{code:03d}"][0] for code in SCAN_CODES)}


def model_scan(corner, folder, params=None, plot=None):
    """The model bench with the logic's margin scan: the byte's map, and DQ0's trained codes."""
    setup = model_flow.standalone(corner, folder)
    outcome = model_flow.run(setup, 2, scan=True, given=params)
    found = model_flow.figures(setup, outcome)
    log = Path(folder) / "model_bench.log"
    with open(log, "w") as handle:
        saved, sys.stdout = sys.stdout, handle
        try:
            model_flow.report(setup, found, outcome)
        finally:
            sys.stdout = saved
    print(f"model bench figures in {log}")
    corner_run = outcome["corner"]
    if not corner_run["trained"]:
        raise BurstError("training on the model at the corner did not finish")
    model_flow.print_map(corner_run["scan"])
    if plot:
        source = model_flow.FITTED if not params else model_flow.parameter_source(params)
        model_flow.margin_map(corner_run["scan"], corner_run, corner, plot, source)
    codes = dict(corner_run["codes"])
    codes.update(dly_code=[corner_run["bits"][bit]["code"] for bit in range(model_flow.DQ)],
                 slip=[corner_run["bits"][bit]["slip"] for bit in range(model_flow.DQ)],
                 offset=[corner_run["bits"][bit]["offset"] for bit in range(model_flow.DQ)])
    return dq0_codes(codes), corner_run["scan"]


# Main

def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--codes", default=None, help="take the codes from this file instead of training")
    parser.add_argument("--code", action="append", metavar="NAME=VALUE", help="set one code (after --codes)")
    parser.add_argument("--tree", action="store_true", help="the receive tree's own bench (bench/rx_tb.sp)")
    parser.add_argument("--overdrive", type=float, default=None,
                        help="with --tree: DQ this many volts either side of VREF instead of the read swing")
    parser.add_argument("--scan", action="store_true",
                        help="the model's margin map, then the transistor row at the trained reference")
    parser.add_argument("--params", default=None, help="with --scan: the model's parameters from this file")
    parser.add_argument("--plot", default=None, help="with --scan: draw the model's map into this PNG")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1, help="runs side by side")
    args = parser.parse_args()
    started = time.monotonic()
    try:
        if args.jobs < 1:
            raise BurstError("--jobs must be at least 1")
        folder = ROOT / "build" / "burst" / (args.corner + ("_overdrive" if args.overdrive is not None else ""))
        bench = standalone(args.corner, folder)
        print(f"receive path at corner {bench.corner}: VDD {bench.vdd} V, VDDQ {bench.vddq} V, {bench.temp} C, "
              + corner_header.netlist_source(bench.netlist))
        if args.tree:
            figures = tree(bench, args.overdrive)
            report(figures)
            if (figures["bit_errors"] or figures["words"] != TREE_WORDS or not figures["rx_clk_low_after_reset"]
                    or figures["quiet_asserts"] != 2 or figures["quiet_releases"] != 2):
                print("burst failed: the tree bench lost or corrupted a word", file=sys.stderr)
                return 1
            return 0
        if args.scan:
            codes, scan = model_scan(args.corner, folder / "model", args.params, args.plot)
            codes = check_codes(override(codes, args.code))
            report({name: codes[name] for name in CODE_NAMES})
            figures = scan_row(bench, codes, scan[codes["vref_code"]][0], args.jobs)
        else:
            if args.codes:
                codes, source = read_codes(args.codes), f"codes from {args.codes}"
            else:
                codes, source = codes_from_training(bench), f"codes from training by rtl/ on the model at {bench.corner}"
            codes = check_codes(override(codes, args.code))
            write_codes(folder / "codes.txt", codes, source)
            print(source + ": " + ", ".join(f"{name} = {codes[name]}" for name in CODE_NAMES))
            figures, _ = burst(bench, codes, min(args.jobs, len(READS)))
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        figures["cpu_seconds"] = usage.ru_utime + usage.ru_stime
        figures["wall_seconds"] = time.monotonic() - started
        report(figures)
    except (BurstError, measure.MeasureError, model_flow.FlowError, OSError) as error:
        print(f"burst failed: {error}", file=sys.stderr)
        return 1
    if not args.scan and not all(figures[f"{name}_pass"] for name in READS):
        print("burst failed: a read lost or corrupted a word", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
