#!/usr/bin/env python3
"""Strobe path delay bench: the trim search by rtl/dly_cal.sv on the transistor master, the trim stepped
into the lock and across the range boundary nearest it in one transient at dly_cal's timing, dly_bias alone
at every trim, then dqs_rx at its byte load, dly_bias at the found trim, dly_line and rx_dq's clock
splitters over every code."""
import argparse
import concurrent.futures
import csv
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import corner_header  # noqa: E402
from netlist_text import restore_ports  # noqa: E402
from processes import run_timed  # noqa: E402
TEMPLATE = ROOT / "bench" / "delay_tb.sp"
MASTER_TEMPLATE = ROOT / "bench" / "delay_master_tb.sp"
BIAS_TEMPLATE = ROOT / "bench" / "delay_bias_tb.sp"
CAL_BENCH = ROOT / "bench" / "delay_cal_tb.sv"
CAL_RTL = ROOT / "rtl" / "dly_cal.sv"
CELLS = ("dqs_rx", "dly_stage", "dly_bias", "clk_split", "slicer")
LEVELS = ("dly_line.sp", "strobe_path.sp", "dly_replica.sp", "dly_master.sp")
CODES = 160
TRIM_BITS = 6
UI_PS = 625.0
PERIOD_PS = 2 * UI_PS
EDGE_PS = 60.0
SETTLE_PS = 300.0
PREAMBLE_PS = UI_PS
SUPPLY_STEP = 0.05
USED_UI = 1.3
INPUT_BAND = 0.1
SUPPLY_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 128, 144, 160)
SPLIT_CODES = (0, 80)
BLOCKS = ("rx", "line", "split")
NODES = ("dqs_t", "dqs_c", "clk", "out", "sclk")
FIELDS = ("rise_first", "fall_first", "rise", "fall", "rx_rise", "rx_fall", "clock_rise", "clock_fall")
# master bench: ck800's first 50% rise, the code slots and their decision edges
CLOCK_FIRST_PS = 200.0
# two periods a slot: a slot's decision edge must reach the slicer clock before the next slot's selects
# move, SLOT_PERIODS periods less SELECT_LEAD_PS after it (1.6 ns). At the lock the master takes up to about
# 1.6 ns at code 160 and less at the codes that the code search reaches, so a run whose edge comes later
# is run again at LONG_SLOT_PERIODS, which leaves the whole MASTER_DELAY_MAX_PS.
SLOT_PERIODS = 2
LONG_SLOT_PERIODS = 3
LEAD_PERIODS = 2
SELECT_LEAD_PS = 900.0
MASTER_DELAY_MAX_PS = 2800.0
# a master run first stops this long after its last decision edge plus 300 ps, and runs again to the whole
# MASTER_DELAY_MAX_PS only when its last decision is not inside: at the lock the master takes about 1.6 ns
SHORT_DELAY_MAX_PS = 2000.0
# the slicers' outputs are read this long after their clock's rise
DECISION_READ_PS = 500.0
CHUNK = 40
CODE_JUMP = 4
# codes run past the predicted end of the code search, for the error of the prediction
SWEEP_MARGIN = 2
# codes over which the slope of that prediction is taken
SLOPE_CODES = 9
CAL_STARTS = ("reset", "zero", "mid")
# read trains: the codes the lanes train to at ff, ss and tt, and the top code
TRAIN_CODES = (30, 103, 126, 160)
TRAIN_EDGES = 40
TRAIN_LEAD_PS = 1000.0
# the settled delay of each sense is the mean of its edges among the train's last TRAIN_SETTLED edges
TRAIN_SETTLED = 8
# an edge further than this from its sense's settled delay is still settling
SETTLE_BAND_PS = 5.0
# trim steps in one transient: dly_cal's clock, the ck800 periods before the first change, the trims above
# the lock that the search run starts from, and the trims below dly_bias's range boundaries
CLK_PS = 10000.0
STEPS_LEAD_PERIODS = 4
STEPS_ABOVE = 2
BOUNDARIES = (15, 31, 47)
TRIM_MAX = 2 ** TRIM_BITS - 1


class BenchError(Exception):
    pass


def standalone_inputs(corner, run_dir, cells=CELLS):
    try:
        inputs = corner_header.standalone(corner, run_dir, list(cells))
    except corner_header.StandaloneError as error:
        raise BenchError(str(error)) from None
    return inputs["header"], inputs["netlist"], inputs["vdd"], inputs["vddq"]


def select_ports():
    return " ".join(f"sel{n}" for n in range(CODES))


def line_instance():
    ports = ["bias_p", "bias_n", "VDD_LINE", "VSS"] + [f"sel{n}" for n in range(CODES)]
    lines = ["Xline clk out"]
    lines += ["+ " + " ".join(ports[i:i + 16]) for i in range(0, len(ports), 16)]
    lines[-1] += " dly_line"
    return "\n".join(lines)


def check_trim(trim):
    if not 0 <= trim <= TRIM_MAX:
        raise BenchError(f"trim {trim} is outside 0..{TRIM_MAX}")


def trim_sources(trim, vdd):
    check_trim(trim)
    return "\n".join(f"Vtrim{bit} trimsrc{bit} 0 {vdd if trim >> bit & 1 else 0}\nRtrim{bit} trimsrc{bit} trim{bit} 1k"
                     for bit in range(TRIM_BITS))


def delay_bound_ps(code):
    # bound of the path delay after the trim, at the low supply too, so a burst's output edges end inside it
    return 1100.0 + 9.0 * code


def schedule(codes):
    """One burst per code: select change, settling, one UI of low preamble, edges r, f, r, f."""
    bursts, start = [], 0.0
    for code in codes:
        first = start + SETTLE_PS + PREAMBLE_PS
        edges = [first + n * UI_PS for n in range(4)]
        end = edges[-1] + EDGE_PS + delay_bound_ps(code)
        bursts.append({"code": code, "start": start, "edges": edges, "end": end})
        start = end
    return bursts


def schedule_train(code, count=TRAIN_EDGES, lead=TRAIN_LEAD_PS):
    """One read train from idle: lead, one UI of low preamble, count edges r, f, r, f ... one UI apart."""
    if count < 2 or count % 2:
        raise BenchError(f"a train needs an even number of edges, not {count}")
    first = lead + PREAMBLE_PS
    edges = [first + n * UI_PS for n in range(count)]
    return {"code": code, "start": 0.0, "low": lead, "edges": edges,
            "end": edges[-1] + EDGE_PS + delay_bound_ps(code)}


def pwl(points):
    text = " ".join(f"{t:.0f}p {v}" for t, v in points)
    return f"PWL({text})"


def sources(bursts, vddq):
    true, comp = [(0, vddq)], [(0, vddq)]
    for burst in bursts:
        low = burst.get("low", burst["start"] + SETTLE_PS)
        times = burst["edges"]
        true += [(low, vddq), (low + EDGE_PS, 0)]
        for rise, fall in zip(times[0::2], times[1::2]):
            true += [(rise, 0), (rise + EDGE_PS, vddq), (fall, vddq), (fall + EDGE_PS, 0)]
            comp += [(rise, vddq), (rise + EDGE_PS, 0), (fall, 0), (fall + EDGE_PS, vddq)]
        idle = times[-1] + UI_PS
        true += [(idle, 0), (idle + EDGE_PS, vddq)]
    return "\n".join([f"Vt srct 0 {pwl(true)}", f"Vc srcc 0 {pwl(comp)}"])


def selects(bursts, vdd):
    """Units below each burst's code on; a unit turns on at the start of the first burst whose code passes it."""
    first = bursts[0]["code"]
    lines = []
    for unit in range(CODES):
        if unit < first:
            source = f"{vdd}"
        else:
            turn_on = next((b["start"] for b in bursts if b["code"] > unit), None)
            source = "0" if turn_on is None else pwl([(0, 0), (turn_on, 0), (turn_on + 100, vdd)])
        lines += [f"Vsel{unit} selsrc{unit} 0 {source}", f"Rsel{unit} selsrc{unit} sel{unit} 1k"]
    return "\n".join(lines)


def control(stop_ps, data_file, nodes=NODES):
    vectors = " ".join(f"v({node})" for node in nodes)
    return "\n".join([".control", "set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                      f"save {vectors}", f"tran 10p {stop_ps:.0f}p 0 20p", f"wrdata {data_file} {vectors}",
                      "rusage all", "quit", ".endc"])


def fill(template, fills):
    text = template.read_text()
    for marker, value in fills.items():
        if marker not in text:
            raise BenchError(f"testbench template {template.name} has no '{marker}' line")
        text = text.replace(marker, value)
    return text


def includes(netlist):
    return "\n".join([f".include {netlist}"] + [f".include {ROOT / 'spice' / level}" for level in LEVELS])


def deck(header, netlist, supplies, vddq, trim, bursts, data_file):
    """Strobe path deck; supplies maps each of BLOCKS to its VDD."""
    params = ".param " + " ".join(f"vdd_{block}={supplies[block]}" for block in BLOCKS) + f" vddq_supply={vddq}"
    return fill(TEMPLATE, {
        "* @HEADER": f".include {header}",
        "* @NETLIST": includes(netlist),
        "* @PARAMS": params,
        "* @SOURCES": sources(bursts, vddq),
        "* @TRIM": trim_sources(trim, supplies["line"]),
        "* @LINE": line_instance(),
        "* @SELECTS": selects(bursts, supplies["line"]),
        "* @CONTROL": control(bursts[-1]["end"], data_file),
    })


def read_columns(path, names):
    """Columns of an ngspice wrdata file with one time column and the given vector names, all finite."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BenchError(f"no waveform file: {error}")
    header = lines[0].split() if lines else []
    expected = ["time"] + [name.lower() for name in names]
    if [name.lower() for name in header] != expected:
        raise BenchError(f"waveform header {header} is not {expected}")
    columns = [[] for _ in expected]
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(expected):
            raise BenchError(f"waveform line {number} has {len(fields)} fields, not {len(expected)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"unparsed waveform line {number}: {line.strip()!r}")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"waveform line {number} is not finite")
        if columns[0] and values[0] < columns[0][-1]:
            raise BenchError(f"time runs back at waveform line {number}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise BenchError("waveform file has fewer than two points")
    return dict(zip(expected, columns))


def read_waves(path):
    """The strobe path deck's waveforms: time and the NODES."""
    return read_columns(path, [f"v({node})" for node in NODES])


def crossings(times, values, level, band, start, stop):
    """Crossings of level inside [start, stop) as (time, +1 rise / -1 fall), linearly interpolated.

    A crossing counts only once the signal has gone on to level + band (rise) or level - band (fall),
    so a signal resting at the level (an idle strobe) gives none.
    """
    if len(times) != len(values) or len(times) < 2:
        raise BenchError("crossing search needs two equal columns of at least two points")
    if not band > 0:
        raise BenchError("crossing band must be positive")
    found, state, last = [], 0, None
    for index in range(len(times)):
        t, v = times[index], values[index] - level
        if index and (values[index - 1] - level) * v < 0 or (index and v == 0):
            v0 = values[index - 1] - level
            t0 = times[index - 1]
            last = t0 + (t - t0) * (-v0) / (v - v0) if v != v0 else t
        if v >= band and state != 1:
            if state == -1 and last is not None and start <= last < stop:
                found.append((last, 1))
            state = 1
        elif v <= -band and state != -1:
            if state == 1 and last is not None and start <= last < stop:
                found.append((last, -1))
            state = -1
    return found


def edges(found, wanted):
    """The rising and falling crossings in order; exactly the wanted sequence of directions, else an error."""
    directions = [direction for _, direction in found]
    if directions != wanted:
        names = {1: "r", -1: "f"}
        raise BenchError("edges " + "".join(names[d] for d in directions) + " where "
                         + "".join(names[d] for d in wanted) + " was expected")
    return [t for t, _ in found]


def edge_delays(waves, burst, vdd, levels=None):
    """Delays in ps of every edge of one burst or train, from the input crossing to out, clk and the
    slicer clock: {"out": [...], "clk": [...], "sclk": [...]}, edges alternately rising and falling.
    levels maps a node to the supply it swings to, where that is not vdd."""
    levels = levels or {}
    time_s = waves["time"]
    diff = [t - c for t, c in zip(waves["v(dqs_t)"], waves["v(dqs_c)"])]
    start, stop = burst["start"] * 1e-12, burst["end"] * 1e-12
    low = burst.get("low", burst["start"] + SETTLE_PS)
    preamble_end = (low + EDGE_PS / 2 + PREAMBLE_PS / 2) * 1e-12
    pattern = [1, -1] * (len(burst["edges"]) // 2)
    source = edges(crossings(time_s, diff, 0.0, INPUT_BAND, preamble_end, stop), pattern)
    delays = {}
    for node in ("clk", "out", "sclk"):
        swing = levels.get(node, vdd)
        found = edges(crossings(time_s, waves[f"v({node})"], swing / 2, 0.2 * swing, start, stop), pattern)
        delays[node] = [(o - s) * 1e12 for o, s in zip(found, source)]
        if min(delays[node]) <= 0:
            raise BenchError(f"code {burst['code']}: an output edge comes before its input edge")
    return delays


def burst_delays(waves, burst, vdd, levels=None):
    """Delays in ps of one four-edge burst: out, clk and the slicer clock against the input crossings.
    levels maps a node to the supply it swings to, where that is not vdd."""
    delays = edge_delays(waves, burst, vdd, levels)
    delay, rx, sampling = delays["out"], delays["clk"], delays["sclk"]
    return [delay[0], delay[1], delay[2], delay[3], rx[2], rx[3], sampling[2], sampling[3]]


def train_figures(sampling):
    """Figures of one train from its sampling delays in ps (slicer clock against the input, edges
    alternately rising and falling, the first rising). The last two edges are left out of the settled
    delays and of the settling count: the postamble's return to idle reaches the line while the last fall
    is still in it, which moves that edge by several ps; they are given as the last edge's error instead.
    settled rise and fall: means of each sense over the TRAIN_SETTLED edges before the last two; spread:
    the sampling instants after the first edge, last two included, max minus min over both senses; first
    rise and first fall, third and fourth edges (a four-edge burst's measured pair), and last rise and
    fall against their settled delays (signed, the larger of each pair by size); settle_edges: the last
    edge before the final two that is further than SETTLE_BAND_PS from its settled delay (0 for none)."""
    count = len(sampling)
    if count % 2 or count < TRAIN_SETTLED + 6:
        raise BenchError(f"a train needs an even number of at least {TRAIN_SETTLED + 6} edges, has {count}")
    if not all(math.isfinite(value) and value > 0 for value in sampling):
        raise BenchError(f"bad train delays: {sampling}")
    tail = range(count - 2 - TRAIN_SETTLED, count - 2)
    settled = {sense: sum(sampling[n] for n in tail if n % 2 == sense) / (TRAIN_SETTLED / 2) for sense in (0, 1)}
    away = [n for n in range(count - 2) if abs(sampling[n] - settled[n % 2]) > SETTLE_BAND_PS]
    return {
        "settled_rise_ps": settled[0],
        "settled_fall_ps": settled[1],
        "spread_ps": max(sampling[1:]) - min(sampling[1:]),
        "first_rise_error_ps": sampling[0] - settled[0],
        "first_fall_error_ps": sampling[1] - settled[1],
        "drift_ps": max(settled[0] - sampling[2], settled[1] - sampling[3], key=abs),
        "last_edge_error_ps": max(sampling[-2] - settled[0], sampling[-1] - settled[1], key=abs),
        "settle_edges": away[-1] + 1 if away else 0,
    }


def worst_train(trains):
    """Worst figures over the trains {code: train_figures}: largest spread, first-edge, drift and
    last-edge error (by size), most edges to settle."""
    if not trains:
        raise BenchError("no train to take figures from")
    return {
        "train_spread_ps": max(t["spread_ps"] for t in trains.values()),
        "first_edge_error_ps": max(max(abs(t["first_rise_error_ps"]), abs(t["first_fall_error_ps"]))
                                   for t in trains.values()),
        "train_drift_ps": max(abs(t["drift_ps"]) for t in trains.values()),
        "train_last_edge_error_ps": max(abs(t["last_edge_error_ps"]) for t in trains.values()),
        "train_settle_edges": max(t["settle_edges"] for t in trains.values()),
    }


def simulate(run_dir, name, header, netlist, supplies, vddq, trim, codes):
    # a first burst at the first code warms the line and its bias up and is not measured: the first
    # burst of a run came out up to 7 ps faster at ff than the same code later in a run
    bursts = schedule([codes[0]] + list(codes))
    data = run_dir / f"{name}.data"
    data.unlink(missing_ok=True)
    path = run_dir / f"{name}.sp"
    path.write_text(deck(header, netlist, supplies, vddq, trim, bursts, data.name))
    run_ngspice(run_dir, path)
    waves = read_waves(data)
    if waves["time"][-1] < bursts[-1]["end"] * 1e-12 * 0.999:
        raise BenchError(f"{path} stopped at {waves['time'][-1] * 1e9:.2f} ns")
    rows, failures = {}, {}
    levels = {"clk": supplies["rx"], "out": supplies["line"], "sclk": supplies["split"]}
    for burst in bursts[1:]:
        try:
            rows[burst["code"]] = burst_delays(waves, burst, supplies["line"], levels)
        except BenchError as error:
            failures[burst["code"]] = f"{path.name}: {error}"
    return rows, failures


def simulate_train(run_dir, name, header, netlist, supplies, vddq, trim, code, count=TRAIN_EDGES):
    """One read train at one code from idle: {"out", "clk", "sclk"} delays of every edge in ps."""
    train = schedule_train(code, count)
    data = run_dir / f"{name}.data"
    data.unlink(missing_ok=True)
    path = run_dir / f"{name}.sp"
    path.write_text(deck(header, netlist, supplies, vddq, trim, [train], data.name))
    run_ngspice(run_dir, path)
    waves = read_waves(data)
    if waves["time"][-1] < train["end"] * 1e-12 * 0.999:
        raise BenchError(f"{path} stopped at {waves['time'][-1] * 1e9:.2f} ns")
    levels = {"clk": supplies["rx"], "out": supplies["line"], "sclk": supplies["split"]}
    try:
        return edge_delays(waves, train, supplies["line"], levels)
    except BenchError as error:
        raise BenchError(f"{path.name}: {error}") from None


RUN_KINDS = (("master_trim", r"master_t\d+_c160(_p\d+)?(_full)?"),
             ("master_code", r"master_t\d+_c\d+(_p\d+)?(_full)?"),
             ("master_steps", r"master_steps_(search|boundary)"), ("bias", r"bias_dc"),
             ("table", r"delay_\d+"), ("supply", r"supply_\w+"), ("train", r"train_\d+"))
cpu_by_kind = {}
cpu_lock = threading.Lock()


def run_kind(name):
    """The kind of run that a deck's name belongs to, for the CPU split."""
    for kind, pattern in RUN_KINDS:
        if re.fullmatch(pattern, name):
            return kind
    raise BenchError(f"no run kind for deck {name}")


def run_ngspice(run_dir, path):
    kind = run_kind(path.stem)
    log_path = run_dir / f"{path.stem}.log"
    with open(log_path, "w") as log:
        returncode, cpu = run_timed(["ngspice", "-b", path.name], run_dir, log)
    with cpu_lock:
        cpu_by_kind[kind] = cpu_by_kind.get(kind, 0.0) + cpu
    log = log_path.read_text()
    if returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {returncode})")
    if re.search(r"^\s*Error|timestep too small|singular matrix", log, re.I | re.M):
        raise BenchError(f"the simulation failed in {path}, see {path.stem}.log")


# Master line and the calibration loop

def master_slots(codes, periods=SLOT_PERIODS):
    """Code slots of a master run, periods clock periods each: each code's selects move SELECT_LEAD_PS
    before the ck800 rise whose output edge gives its decision; master_decisions checks that the edge
    has left the line before the next slot's selects move."""
    if periods < 2:
        raise BenchError(f"a master slot needs at least two periods, not {periods}")
    slots = []
    for index, code in enumerate(codes):
        edge_number = LEAD_PERIODS + periods * index
        edge = CLOCK_FIRST_PS + edge_number * PERIOD_PS
        slots.append({"code": code, "start": edge - SELECT_LEAD_PS, "edge": edge, "edge_number": edge_number})
    return slots


def master_stop_ps(slots, bound=MASTER_DELAY_MAX_PS):
    return slots[-1]["edge"] + bound + 300.0


MASTER_NODES = ("ck800", "xmaster.slice_clk", "xmaster.ck800_d", "xmaster.ck800b_d", "hit_2ui", "hit_90")


def master_fill(header, netlist, vdd, trim_lines, bursts, stop_ps, data_file):
    """The master deck with the given trim sources and select bursts."""
    instance = ("Xmaster VDD VSS bias_p bias_n ck800 ck800b ck800q ck800qb en hit_2ui hit_90\n+ "
                + select_ports() + "\n+ dly_master")
    return fill(MASTER_TEMPLATE, {
        "* @HEADER": f".include {header}",
        "* @NETLIST": includes(netlist),
        "* @PARAMS": f".param vdd_supply={vdd}",
        "* @TRIM": trim_lines,
        "* @MASTER": instance,
        "* @SELECTS": selects(bursts, vdd),
        "* @CONTROL": control(stop_ps, data_file, MASTER_NODES),
    })


def master_deck(header, netlist, vdd, trim, slots, data_file, bound=MASTER_DELAY_MAX_PS):
    bursts = [{"code": slot["code"], "start": slot["start"]} for slot in slots]
    return master_fill(header, netlist, vdd, trim_sources(trim, vdd), bursts, master_stop_ps(slots, bound),
                       data_file)


def rises_a_period_apart(found, name):
    rises = [t * 1e12 for t, direction in found if direction == 1]
    for before, after in zip(rises, rises[1:]):
        if not 0.5 * PERIOD_PS < after - before < 1.5 * PERIOD_PS:
            raise BenchError(f"{name} rises {before:.0f} and {after:.0f} ps are not a period apart")
    return rises


class SlotOverrun(BenchError):
    """A slot's decision edge was still in the line when the next slot's selects moved."""


class ShortRun(BenchError):
    """A run stopped at SHORT_DELAY_MAX_PS before its last decision was read."""


def master_rises(waves, vdd):
    """The slicer clock's rises and the crossings of the sampled phases (ck800_d against ck800b_d, the
    replica's copy of each ck800 rise) in ps, each checked to come a clock period apart."""
    times = waves["time"]
    stop = times[-1]
    rises = rises_a_period_apart(crossings(times, waves["v(xmaster.slice_clk)"], vdd / 2, 0.2 * vdd, 0.0,
                                           stop + 1.0), "master clock")
    sampled = [t - c for t, c in zip(waves["v(xmaster.ck800_d)"], waves["v(xmaster.ck800b_d)"])]
    sampled_rises = rises_a_period_apart(crossings(times, sampled, 0.0, 0.2 * vdd, 0.0, stop + 1.0),
                                         "sampled clock")
    return rises, sampled_rises


def edge_delay(rises, sampled_rises, number, edge, label):
    """(slicer clock rise, master delay) in ps for the number-th ck800 rise, at edge ps: the delay the
    slicers see, the slicer clock's rise less the sampled phases' crossing, so the master's overhead and
    the replica's delay are both in it. Below zero at a strong trim and a low code: the slicers then sample
    before the replica's copy."""
    if number >= len(rises):
        raise BenchError(f"{label}: no slicer clock for the ck800 rise at {edge:.0f} ps")
    if number >= len(sampled_rises):
        raise BenchError(f"{label}: no sampled clock for the ck800 rise at {edge:.0f} ps")
    rise = rises[number]
    replica = sampled_rises[number] - edge
    if not 0 < replica < PERIOD_PS:
        raise BenchError(f"{label}: sampled clock {replica:.0f} ps after ck800, outside 0..{PERIOD_PS:.0f}")
    if not 0 < rise - edge < MASTER_DELAY_MAX_PS:
        raise BenchError(f"{label}: delay {rise - edge:.0f} ps outside 0..{MASTER_DELAY_MAX_PS:.0f}")
    return rise, rise - edge - replica


def latched_decision(waves, vdd, sample_ps, label):
    """(hit_2ui, hit_90) at the first time point from sample_ps on."""
    sample = sample_ps * 1e-12
    index = next((n for n, t in enumerate(waves["time"]) if t >= sample), None)
    if index is None:
        raise BenchError(f"{label}: the run ends before its decision")
    return int(waves["v(hit_2ui)"][index] > vdd / 2), int(waves["v(hit_90)"][index] > vdd / 2)


def master_decisions(waves, slots, vdd, bound=MASTER_DELAY_MAX_PS):
    """Slicer decisions of each slot: {code: (hit_2ui, hit_90, master delay in ps)}; bound is the delay
    bound that the run's stop time left after the last decision edge.

    The line passes edges in order, so the n-th rise of the slicer clock comes from the n-th ck800 rise;
    each decision is the slicers' latched output after that rise."""
    stop = waves["time"][-1]
    rises, sampled_rises = master_rises(waves, vdd)
    result = {}
    for slot, following_slot in zip(slots, slots[1:] + [None]):
        if following_slot is None and bound < MASTER_DELAY_MAX_PS and (
                slot["edge_number"] >= len(rises) or slot["edge_number"] + 1 >= len(rises)
                and rises[slot["edge_number"]] + DECISION_READ_PS > stop * 1e12 - 20.0):
            raise ShortRun(f"master code {slot['code']}: no decision within {bound:.0f} ps of the ck800 rise "
                           f"at {slot['edge']:.0f} ps")
        label = f"master code {slot['code']}"
        rise, delay = edge_delay(rises, sampled_rises, slot["edge_number"], slot["edge"], label)
        # the slicer clock comes after the line's output, so this is later than the edge leaving the line
        if following_slot and rise >= following_slot["start"]:
            raise SlotOverrun(f"master code {slot['code']}: its edge reaches the slicer clock at {rise:.0f} ps, "
                              f"after code {following_slot['code']}'s selects move at {following_slot['start']:.0f} ps")
        following = rises[slot["edge_number"] + 1] if slot["edge_number"] + 1 < len(rises) else stop * 1e12
        result[slot["code"]] = latched_decision(waves, vdd, min(rise + DECISION_READ_PS, following - 20.0),
                                                label) + (delay,)
    return result


def code_runs(codes):
    """Codes split where they jump by more than CODE_JUMP: an edge in flight when the selects jump far
    can be swallowed, and the slicer clock's rises would then be paired with the wrong ck800 rises."""
    runs = []
    for code in codes:
        if runs and abs(code - runs[-1][-1]) <= CODE_JUMP:
            runs[-1].append(code)
        else:
            runs.append([code])
    return runs


def simulate_master(run_dir, header, netlist, vdd, trim, codes):
    decisions = {}
    for run in code_runs(codes):
        decisions.update(simulate_master_run(run_dir, header, netlist, vdd, trim, run))
    return decisions


def simulate_master_run(run_dir, header, netlist, vdd, trim, codes):
    """Decisions of one run of codes: short slots and stop time first, longer where an edge needs them."""
    periods, bound = SLOT_PERIODS, SHORT_DELAY_MAX_PS
    while True:
        try:
            return simulate_master_slots(run_dir, header, netlist, vdd, trim, codes, periods, bound)
        except SlotOverrun as error:
            if periods == LONG_SLOT_PERIODS:
                raise
            periods = LONG_SLOT_PERIODS
            print(f"master run at trim {trim} from code {codes[0]} again with {periods} periods a slot: {error}",
                  file=sys.stderr)
        except ShortRun as error:
            if bound == MASTER_DELAY_MAX_PS:
                raise
            bound = MASTER_DELAY_MAX_PS
            print(f"master run at trim {trim} from code {codes[0]} again to {bound:.0f} ps: {error}", file=sys.stderr)


def simulate_master_slots(run_dir, header, netlist, vdd, trim, codes, periods, bound=MASTER_DELAY_MAX_PS):
    slots = master_slots(codes, periods)
    name = (f"master_t{trim}_c{codes[0]}" + ("" if periods == SLOT_PERIODS else f"_p{periods}")
            + ("" if bound == SHORT_DELAY_MAX_PS else "_full"))
    data = run_dir / f"{name}.data"
    data.unlink(missing_ok=True)
    path = run_dir / f"{name}.sp"
    path.write_text(master_deck(header, netlist, vdd, trim, slots, data.name, bound))
    run_ngspice(run_dir, path)
    waves = read_columns(data, [f"v({node})" for node in MASTER_NODES])
    if waves["time"][-1] < master_stop_ps(slots, bound) * 1e-12 * 0.999:
        raise BenchError(f"{path} stopped at {waves['time'][-1] * 1e9:.2f} ns")
    return {(trim, code): value for code, value in master_decisions(waves, slots, vdd, bound).items()}


def sweep_end(decisions):
    """Predicted last code of dly_cal's code search from the decisions so far at one trim,
    {code: (hit_2ui, hit_90, delay in ps)}, or None before the 1 UI flip is among them.

    The search ends where the 90 degree slicer reads low past 1 UI, at about half a UI more delay than
    the 2 UI slicer's 1 UI flip; the delay is carried on from the last codes' slope."""
    codes = sorted(code for code in decisions if code < CODES)
    flip = next((code for low, code in zip(codes, codes[1:])
                 if code == low + 1 and decisions[low][0] and not decisions[code][0]), None)
    if flip is None or len(codes) < SLOPE_CODES + 1:
        return None
    last = codes[-1]
    if codes[-SLOPE_CODES - 1] != last - SLOPE_CODES:
        return None
    target = (decisions[flip - 1][2] + decisions[flip][2]) / 2 + UI_PS / 2
    slope = (decisions[last][2] - decisions[last - SLOPE_CODES][2]) / SLOPE_CODES
    if not slope > 0:
        return None
    return last + max(0, math.ceil((target - decisions[last][2]) / slope)) + SWEEP_MARGIN


class Master:
    """Transistor master decisions for dly_cal's settings, each from a run of the master deck.

    A trim setting is run alone at the top code, with the next lower trim started beside it, since the
    trim search steps down one trim at a time. Code settings run in chunks, one chunk at a time: the
    first code setting calls on_code(trim) once, so that the caller can put the found trim's own runs on
    the spare processes instead of chunks that the search may not need. Every result is kept for the
    later starts."""

    def __init__(self, run, pool, on_code=None, code_pool=None):
        self.run, self.pool, self.on_code = run, pool, on_code
        self.code_pool = code_pool or pool
        self.decisions, self.pending = {}, {}
        self.runs = 0
        self.code_trim = None

    def submit(self, trim, codes):
        key = (trim, codes[0])
        if key in self.pending or all((trim, code) in self.decisions for code in codes):
            return
        pool = self.pool if codes == [CODES] else self.code_pool
        self.pending[key] = (codes, pool.submit(self.run, trim, codes))
        self.runs += 1

    def decide(self, trim, code):
        if (trim, code) not in self.decisions:
            if code == CODES:
                for nearby in (trim, trim - 1):
                    if nearby >= 0:
                        self.submit(nearby, [CODES])
            else:
                if self.code_trim is None:
                    self.code_trim = trim
                    if self.on_code:
                        self.on_code(trim)
                # from the first code of its chunk not yet run, to the chunk's end or the search's
                first = code - code % CHUNK
                while (trim, first) in self.decisions:
                    first += 1
                end = min(first - first % CHUNK + CHUNK, CODES + 1)
                predicted = sweep_end({c: d for (t, c), d in self.decisions.items() if t == trim})
                if predicted is not None and code <= predicted < end - 1:
                    end = predicted + 1
                self.submit(trim, list(range(first, end)))
            for key, (codes, job) in list(self.pending.items()):
                if key[0] == trim and code in codes:
                    self.decisions.update(job.result())
                    del self.pending[key]
            if (trim, code) not in self.decisions:
                raise BenchError(f"no master decision for trim {trim}, code {code}")
        return self.decisions[(trim, code)]

    def finish(self):
        """Waits for the runs started ahead; one that failed gave no decision, so it is only reported."""
        for (trim, first), (codes, job) in self.pending.items():
            if not job.cancel():
                try:
                    job.result()
                except BenchError as error:
                    print(f"master run ahead of the search (trim {trim}, codes from {first}) failed and was not "
                          f"used: {error}", file=sys.stderr)
        self.pending.clear()


def parse_fields(line):
    values = {}
    for item in line.split()[1:]:
        name, _, value = item.partition("=")
        try:
            values[name] = int(value)
        except ValueError:
            raise BenchError(f"garbled calibration line: {line.strip()!r}")
    return values


def calibrate(run_dir, master, start_state):
    """Runs dly_cal (Icarus) from one earlier state, answering its settings from the master."""
    image = run_dir / "delay_cal.vvp"
    process = subprocess.Popen(["vvp", "-n", str(image), f"+previous={start_state}"], stdin=subprocess.PIPE,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=run_dir)
    previous, result, log = None, None, []
    try:
        for line in process.stdout:
            log.append(line)
            if line.startswith("ASK"):
                fields = line.split()
                if len(fields) != 3:
                    raise BenchError(f"garbled request from the calibration bench: {line.strip()!r}")
                hit_2ui, hit_90, _ = master.decide(int(fields[1]), int(fields[2]))
                process.stdin.write(f"{hit_2ui} {hit_90}\n")
                process.stdin.flush()
            elif line.startswith("PREVIOUS"):
                previous = parse_fields(line)
            elif line.startswith("RESULT"):
                result = parse_fields(line)
            elif line.startswith("ERROR"):
                raise BenchError(f"calibration bench: {line.strip()}")
    finally:
        if process.poll() is None:
            process.kill()
        process.wait()
        (run_dir / f"delay_cal_{start_state}.log").write_text("".join(log))
    if process.returncode != 0 or result is None or previous is None:
        raise BenchError(f"the calibration bench from '{start_state}' ended without a result")
    return previous, result


def compile_calibration(run_dir):
    image = run_dir / "delay_cal.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CAL_RTL), str(CAL_BENCH)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")


def agreed_lock(results):
    """The lock that every start reached: (trim, code_1ui, code_1p5ui, codes_per_ui); else an error."""
    locks = set()
    for start, result in results.items():
        missing = [key for key in ("trim", "code_1ui", "code_1p5ui", "codes_per_ui", "done", "fail") if key not in result]
        if missing:
            raise BenchError(f"calibration from '{start}' lacks {missing}")
        if result["done"] != 1 or result["fail"] != 0:
            raise BenchError(f"calibration from '{start}' failed: {result}")
        locks.add((result["trim"], result["code_1ui"], result["code_1p5ui"], result["codes_per_ui"]))
    if len(locks) != 1:
        raise BenchError(f"the starts locked differently: {sorted(locks)}")
    return locks.pop()


# Trim steps at the logic's timing, in one transient

def cal_settle(path=CAL_RTL):
    """dly_cal's SETTLE: its clk cycles from a trim change to the decision."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"no dly_cal source: {error}")
    found = re.findall(r"parameter\s+int\s+SETTLE\s*=\s*(\d+)", text)
    if len(found) != 1 or int(found[0]) < 2:
        raise BenchError(f"{Path(path).name} does not give one SETTLE of at least 2: {found}")
    return int(found[0])


def step_plans(lock):
    """Trims of the two one-transient runs, the first of each its settled start: the trim search's last
    STEPS_ABOVE steps down to the lock, and the range boundary nearest the lock crossed down and back up."""
    if not 0 <= lock < TRIM_MAX:
        raise BenchError(f"lock {lock} is outside 0..{TRIM_MAX - 1}")
    low = min(BOUNDARIES, key=lambda boundary: abs(boundary + 0.5 - lock))
    return {"search": list(range(min(lock + STEPS_ABOVE, TRIM_MAX), lock - 1, -1)),
            "boundary": [low + 1, low, low + 1]}


def step_times(count, settle):
    """Times in ps of a run's trim changes (count trims, the first settled) and of each trim's decision:
    dly_cal moves the trim on a clk edge every SETTLE + 1 cycles and reads the slicers through two flops,
    so a decision is the slicers' output as it stood at the clk edge SETTLE - 1 cycles after the change.
    The settled first trim is read just before the first change."""
    first = CLOCK_FIRST_PS + STEPS_LEAD_PERIODS * PERIOD_PS
    changes = [first + index * (settle + 1) * CLK_PS for index in range(count - 1)]
    reads = [first] + [change + (settle - 1) * CLK_PS for change in changes]
    return changes, reads


def steps_trim_sources(trims, changes, vdd):
    """Trim bits through 1 kohm, each change a 100 ps ramp at its time."""
    if len(changes) != len(trims) - 1:
        raise BenchError(f"{len(trims)} trims need {len(trims) - 1} change times, not {len(changes)}")
    for trim in trims:
        check_trim(trim)
    lines = []
    for bit in range(TRIM_BITS):
        level = [vdd if trim >> bit & 1 else 0 for trim in trims]
        points = [(0, level[0])]
        for change, before, after in zip(changes, level, level[1:]):
            points += [(change, before), (change + 100, after)]
        lines += [f"Vtrim{bit} trimsrc{bit} 0 {pwl(points)}", f"Rtrim{bit} trimsrc{bit} trim{bit} 1k"]
    return "\n".join(lines)


def steps_deck(header, netlist, vdd, trims, changes, stop_ps, data_file):
    """The master deck at code 160 with the trim stepped at the given times."""
    return master_fill(header, netlist, vdd, steps_trim_sources(trims, changes, vdd),
                       [{"code": CODES, "start": 0.0}], stop_ps, data_file)


def step_decisions(waves, reads, vdd):
    """The decision dly_cal reads at each read time: [(hit_2ui, hit_90, master delay in ps)].

    A decision is the slicers' latched output after the last slicer clock rise that comes at least
    DECISION_READ_PS before the read, read at that rise plus DECISION_READ_PS. The n-th rise of the slicer
    clock comes from the n-th ck800 rise, and the delay is taken as master_decisions takes it."""
    stop = waves["time"][-1]
    rises, sampled_rises = master_rises(waves, vdd)
    result = []
    for read in reads:
        if read > stop * 1e12 + 1.0:
            raise BenchError(f"the run ends at {stop * 1e12:.0f} ps, before its read at {read:.0f} ps")
        latched = [number for number, rise in enumerate(rises) if rise + DECISION_READ_PS <= read]
        if not latched:
            raise BenchError(f"no slicer decision before the read at {read:.0f} ps")
        number = latched[-1]
        label = f"ck800 rise {number}"
        rise, delay = edge_delay(rises, sampled_rises, number, CLOCK_FIRST_PS + number * PERIOD_PS, label)
        result.append(latched_decision(waves, vdd, rise + DECISION_READ_PS, label) + (delay,))
    return result


def simulate_steps(run_dir, name, header, netlist, vdd, trims, settle):
    """One run of trim steps: [(trim, hit_2ui, hit_90, delay in ps)] at each decision, the first settled."""
    changes, reads = step_times(len(trims), settle)
    stop = reads[-1] + 100.0
    data = run_dir / f"{name}.data"
    data.unlink(missing_ok=True)
    path = run_dir / f"{name}.sp"
    path.write_text(steps_deck(header, netlist, vdd, trims, changes, stop, data.name))
    run_ngspice(run_dir, path)
    waves = read_columns(data, [f"v({node})" for node in MASTER_NODES])
    if waves["time"][-1] < stop * 1e-12 * 0.999:
        raise BenchError(f"{path} stopped at {waves['time'][-1] * 1e9:.2f} ns")
    return [(trim,) + decision for trim, decision in zip(trims, step_decisions(waves, reads, vdd))]


def step_figures(runs, settled, lock):
    """Figures of the one-transient runs against the settled circuit.

    runs: {name: [(trim, hit_2ui, hit_90, delay ps)]}, each run's first entry its settled start; settled:
    {trim: (hit_2ui, hit_90, delay ps)} from the runs of one trim each at its own operating point. A step's
    error is the delay at its decision less the settled delay of its trim, and in steps, against the
    settled delay's move from the trim before (positive past the new delay, negative short of it). The
    search run's lock is its first trim read high after a low, which must be the calibration's lock."""
    if "search" not in runs or "boundary" not in runs:
        raise BenchError(f"step runs {sorted(runs)} lack the search or the boundary run")
    worst_ps, worst_steps, equal, rows = 0.0, 0.0, 1, []
    for name, decisions in runs.items():
        if len(decisions) < 2:
            raise BenchError(f"step run {name} has no trim change")
        for index, (trim, hit_2ui, hit_90, delay) in enumerate(decisions):
            if trim not in settled:
                raise BenchError(f"no settled decision for trim {trim}")
            if not math.isfinite(delay) or delay <= 0:
                raise BenchError(f"step run {name}: bad delay {delay} at trim {trim}")
            error = delay - settled[trim][2]
            step = None
            if index:
                before = decisions[index - 1][0]
                if before not in settled or abs(before - trim) != 1:
                    raise BenchError(f"step run {name} moves from trim {before} to {trim}, not by one step")
                step = settled[trim][2] - settled[before][2]
                if step == 0:
                    raise BenchError(f"settled delays of trims {before} and {trim} are equal")
                worst_steps = max(worst_steps, abs(error / step))
            worst_ps = max(worst_ps, abs(error))
            same = hit_2ui == settled[trim][0]
            equal &= int(same)
            rows.append({"run": name, "index": index, "trim": trim, "hit_2ui": hit_2ui,
                         "settled_hit_2ui": settled[trim][0], "delay_ps": delay, "settled_delay_ps": settled[trim][2],
                         "error_ps": error, "error_steps": error / step if step else 0.0})
    reads = [hit for _, hit, _, _ in runs["search"]]
    found = next((runs["search"][n][0] for n in range(1, len(reads)) if reads[n] and not reads[n - 1]), None)
    return {"steps_decisions_equal": equal, "steps_lock": found if found is not None else -1,
            "steps_lock_equal": int(found == lock), "steps_delay_error_ps": worst_ps,
            "steps_error_steps": worst_steps, "steps_boundary": runs["boundary"][1][0]}, rows


# Bias alone

def bias_deck(header, netlist, vdd, low_vdd):
    lines = [".control", "set num_threads=1", "set noaskquit"]
    for supply_name, supply in (("nominal", vdd), ("low", low_vdd)):
        lines += [f"alter VDD dc={supply}", f"alter Ven dc={supply}"]
        for trim in range(2 ** TRIM_BITS):
            lines += [f"alter Vtrim{bit} dc={supply if trim >> bit & 1 else 0}" for bit in range(TRIM_BITS)]
            lines += ["op", f"echo bias {supply_name} {trim} $&i(Vdrain_n) $&i(Vdrain_p) $&v(xbias.fb) "
                            "$&v(xbias.vref) $&i(Vcell)"]
    lines += ["rusage all", "quit", ".endc"]
    trims = "\n".join(f"Vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS))
    return fill(BIAS_TEMPLATE, {
        "* @HEADER": f".include {header}",
        "* @NETLIST": includes(netlist),
        "* @PARAMS": f".param vdd_supply={vdd}",
        "* @TRIM": trims,
        "* @CONTROL": "\n".join(lines),
    })


BIAS_LINE = re.compile(r"^bias (nominal|low) (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$")


def read_bias(text):
    """The bias run's lines -> {"nominal"|"low": {trim: (stage n current, stage p current, fb, vref, cell
    current)}} in A and V, currents positive; every trim at both supplies exactly once, else an error."""
    table = {"nominal": {}, "low": {}}
    for line in text.splitlines():
        if not line.startswith("bias "):
            continue
        match = BIAS_LINE.match(line)
        if not match:
            raise BenchError(f"garbled bias line: {line.strip()!r}")
        supply, trim = match.group(1), int(match.group(2))
        try:
            i_n, i_p, fb, vref, i_cell = (float(match.group(n)) for n in range(3, 8))
        except ValueError:
            raise BenchError(f"unparsed bias line: {line.strip()!r}")
        if not all(math.isfinite(v) for v in (i_n, i_p, fb, vref, i_cell)):
            raise BenchError(f"bias line is not finite: {line.strip()!r}")
        if trim > TRIM_MAX or trim in table[supply]:
            raise BenchError(f"bias trim {trim} at the {supply} supply is out of range or there twice")
        # the n device sinks current out of its drain source, the p device sources it in
        current_n, current_p = -i_n, i_p
        if not (current_n > 0 and current_p > 0 and i_cell > 0):
            raise BenchError(f"bias trim {trim} at the {supply} supply: a current has the wrong sign: {line.strip()!r}")
        table[supply][trim] = (current_n, current_p, fb, vref, i_cell)
    for supply, rows in table.items():
        missing = [trim for trim in range(2 ** TRIM_BITS) if trim not in rows]
        if missing:
            raise BenchError(f"bias run lacks trims {missing[:4]}{'...' if len(missing) > 4 else ''} at the {supply} supply")
    return table


def bias_figures(table, lock):
    """dly_bias's figures: span (trim 63 over 0), largest step (%), monotonic, supply sensitivity (%/% of
    VDD, worst of both outputs, at the lock and over all trims), loop error |fb - vref| (mV, both supplies)
    and the cell's supply current (mA, at the lock and at trim 63)."""
    nominal, low = table["nominal"], table["low"]
    if lock not in nominal:
        raise BenchError(f"no bias figures at the lock {lock}")
    top = TRIM_MAX
    steps = [(nominal[trim + 1][side] / nominal[trim][side] - 1) * 100 for trim in range(top) for side in (0, 1)]

    def sensitivity(trim):
        return max(sensitivity_figure(nominal[trim][side], low[trim][side]) for side in (0, 1))

    return {
        "bias_span_n": nominal[top][0] / nominal[0][0],
        "bias_span_p": nominal[top][1] / nominal[0][1],
        "bias_step_pct": max(steps),
        "bias_monotonic": int(min(steps) > 0),
        "bias_supply_sensitivity": max(sensitivity(trim) for trim in nominal),
        "bias_supply_sensitivity_lock": sensitivity(lock),
        "bias_loop_error_mv": max(abs(row[2] - row[3]) for rows in (nominal, low) for row in rows.values()) * 1e3,
        "bias_current_ma": nominal[lock][4] * 1e3,
        "bias_current_top_ma": nominal[top][4] * 1e3,
    }


def simulate_bias(run_dir, header, netlist, vdd, low_vdd):
    path = run_dir / "bias_dc.sp"
    path.write_text(bias_deck(header, netlist, vdd, low_vdd))
    run_ngspice(run_dir, path)
    return read_bias((run_dir / "bias_dc.log").read_text())


# Figures

def figures(rows, sensitivity):
    """Figures from the table: rows[code] = [rise first, fall first, rise, fall, clk rise, clk fall,
    slicer clock rise, slicer clock fall] in ps."""
    codes = sorted(rows)
    if len(codes) < 2:
        raise BenchError("at least two codes are needed")
    for code in codes:
        if len(rows[code]) != len(FIELDS) or not all(math.isfinite(v) and v > 0 for v in rows[code]):
            raise BenchError(f"bad row for code {code}: {rows[code]}")
    delay = {code: (rows[code][2] + rows[code][3]) / 2 for code in codes}
    steps = [rows[high][index] - rows[low][index]
             for low, high in zip(codes, codes[1:]) if high == low + 1 for index in (2, 3)]
    if not steps:
        raise BenchError("no adjacent codes to take a step from")
    return {
        "step_ps": max(abs(step) for step in steps),
        "range_ui": (delay[codes[-1]] - delay[codes[0]]) / UI_PS,
        "insertion_ps": delay[codes[0]],
        "first_edge_error_ps": max(max(abs(rows[c][0] - rows[c][2]), abs(rows[c][1] - rows[c][3])) for c in codes),
        "duty_error_ps": max(abs(rows[c][3] - rows[c][2]) for c in codes),
        "supply_sensitivity": sensitivity,
        "rx_delay_ps": max(max(rows[c][4], rows[c][5]) for c in codes),
        "rx_duty_error_ps": max(abs(rows[c][5] - rows[c][4]) for c in codes),
        "monotonic": 1 if min(steps) > 0 else 0,
    }


def sensitivity_figure(delay_nominal, delay_low):
    """Percent of delay per percent of VDD, for a step of VDD down by SUPPLY_STEP."""
    if not (delay_nominal > 0 and delay_low > 0):
        raise BenchError(f"supply step needs two positive delays, got {delay_nominal} and {delay_low}")
    return abs((delay_low - delay_nominal) / delay_nominal) * 100 / (SUPPLY_STEP * 100)


def mean_of(row, columns):
    return sum(row[index] for index in columns) / len(columns)


def used_codes(rows, low_rows, columns):
    """Supply codes whose nominal delay is at most the insertion plus USED_UI, in order."""
    insertion = mean_of(rows[min(rows)], columns)
    used = []
    for code in sorted(low_rows):
        if code not in rows:
            raise BenchError(f"supply code {code} has no nominal row")
        if mean_of(rows[code], columns) <= insertion + USED_UI * UI_PS or not used:
            used.append(code)
    if not used:
        raise BenchError("no supply code in the used range")
    return used


def used_sensitivity(rows, low_rows, columns=(2, 3)):
    """Worst sensitivity (%/%) over the supply codes in the used range."""
    return max(sensitivity_figure(mean_of(rows[code], columns), mean_of(low_rows[code], columns))
               for code in used_codes(rows, low_rows, columns))


def supply_step_ps(rows, low_rows, columns=(6, 7)):
    """Worst move in ps of the delay over the used supply codes when the supply steps down."""
    return max(abs(mean_of(low_rows[code], columns) - mean_of(rows[code], columns))
               for code in used_codes(rows, low_rows, columns))


def supply_shift_ps(rows, low_rows, code, columns=(6, 7)):
    """Signed move in ps of one code's delay when one block's supply steps down."""
    if code not in rows or code not in low_rows:
        raise BenchError(f"supply split needs code {code} at both supplies")
    return mean_of(low_rows[code], columns) - mean_of(rows[code], columns)


def split(codes, count):
    size = math.ceil(len(codes) / count)
    return [codes[i:i + size] for i in range(0, len(codes), size)]


def parse_codes(text):
    codes = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        codes += range(int(low), int(high or low) + 1)
    codes = sorted(set(codes))
    if not codes or codes[0] < 0 or codes[-1] > CODES:
        raise BenchError(f"codes out of 0..{CODES}: {text}")
    return codes


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="standalone corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--codes", default=f"0-{CODES}", help="codes to run, e.g. 0-160 or 0,8,16")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("DELAY_JOBS", "3")),
                        help="ngspice processes at once beside the code search's one (default 3, or DELAY_JOBS)")
    parser.add_argument("--per-run", type=int, default=20, help="codes in one transient")
    parser.add_argument("--trim", type=int, default=None, help="use this trim and skip the calibration")
    parser.add_argument("--no-supply", action="store_true", help="skip the supply steps")
    parser.add_argument("--no-train", action="store_true", help="skip the read trains")
    parser.add_argument("--dir", default=None, help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--partial", action="store_true",
                        help="leave codes without the expected edges out of the table and exit 0 (lane code search)")
    args = parser.parse_args()
    start = time.time()

    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or f"/tmp/dapod_delay_{args.corner}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    # ngspice reads this from its working folder; it shortens model set-up with the same results
    (run_dir / ".spiceinit").write_text("set ngbehavior=hs\n")
    result = {}
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = run_dir / "cells.spice"
            netlist.write_text(restore_ports(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
            vdd = float(os.environ["SIGNOFF_VDD"])
            vddq = float(os.environ.get("SIGNOFF_VDDQ") or
                         {"tt": 1.2, "ss": 1.14, "ff": 1.26}[os.environ["SIGNOFF_CORNER"]])
        else:
            header, netlist, vdd, vddq = standalone_inputs(args.corner, run_dir)
        codes = parse_codes(args.codes)
        # the code search's master runs have a process of their own, so that they never wait behind the
        # table, which starts on the other processes once the trim is found
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool, \
                concurrent.futures.ThreadPoolExecutor(max_workers=1) as code_pool:
            nominal = {block: vdd for block in BLOCKS}
            low_vdd = round(vdd * (1 - SUPPLY_STEP), 4)
            runs = [(f"delay_{index}", "nominal", nominal, group)
                    for index, group in enumerate(split(codes, max(1, math.ceil(len(codes) / args.per_run))))]
            if not args.no_supply:
                supply_codes = [code for code in SUPPLY_CODES if code in codes]
                runs += [(f"supply_all_{index}", "all", {block: low_vdd for block in BLOCKS}, group)
                         for index, group in enumerate(split(supply_codes, 2))]
                split_codes = [code for code in SPLIT_CODES if code in codes]
                runs += [(f"supply_{block}", block, dict(nominal, **{block: low_vdd}), split_codes)
                         for block in BLOCKS]
            train_codes = [] if args.no_train else [code for code in TRAIN_CODES if code in codes]
            jobs, train_jobs, started = [], [], []
            settle = cal_settle()
            step_jobs, settled_jobs, bias_job, master = {}, {}, [], None

            def start_runs(found):
                """The step, bias, table, supply and train runs at the found trim, on the spare processes; the
                step runs first, as the longest, with the settled runs of their trims that the search left."""
                started.append(found)
                plans = step_plans(found)
                for name, trims in plans.items():
                    step_jobs[name] = pool.submit(simulate_steps, run_dir, f"master_steps_{name}", header, netlist,
                                                  vdd, trims, settle)
                for step_trim in sorted({trim for trims in plans.values() for trim in trims}):
                    if master is None or (step_trim, CODES) not in master.decisions:
                        settled_jobs[step_trim] = pool.submit(simulate_master, run_dir, header, netlist, vdd,
                                                              step_trim, [CODES])
                bias_job.append(pool.submit(simulate_bias, run_dir, header, netlist, vdd, low_vdd))
                jobs.extend((kind, pool.submit(simulate, run_dir, name, header, netlist, supplies, vddq, found, group))
                            for name, kind, supplies, group in runs)
                train_jobs.extend((code, pool.submit(simulate_train, run_dir, f"train_{code}", header, netlist,
                                                     nominal, vddq, found, code)) for code in train_codes)

            # trim search and code search by dly_cal on the master's decisions, from three earlier states
            if args.trim is None:
                compile_calibration(run_dir)
                master = Master(lambda trim, chunk: simulate_master(run_dir, header, netlist, vdd, trim, chunk),
                                pool, start_runs, code_pool)
                results = {}
                try:
                    for state in CAL_STARTS:
                        previous, results[state] = calibrate(run_dir, master, state)
                        print(f"calibration from {state} (trim {previous['trim']} before): trim {results[state]['trim']}, "
                              f"code_1ui {results[state]['code_1ui']}, code_1p5ui {results[state]['code_1p5ui']}, "
                              f"{results[state]['answers']} master decisions asked", file=sys.stderr)
                finally:
                    master.finish()
                trim, code_1ui, code_1p5ui, codes_per_ui = agreed_lock(results)
                top = master.decisions.get((trim, CODES))
                result.update({"trim": trim, "code_1ui": code_1ui, "code_1p5ui": code_1p5ui,
                               "codes_per_ui": codes_per_ui, "master_runs": master.runs,
                               "master_delay_ps": top[2] if top else float("nan")})
            else:
                trim = args.trim
                result["trim"] = trim
            if not started:
                start_runs(trim)
            if started != [trim]:
                raise BenchError(f"the table ran at trim {started[0]}, the calibration locked at {trim}")
            tables = {}
            failures = {}
            for kind, job in jobs:
                done, failed = job.result()
                tables.setdefault(kind, {}).update(done)
                failures.update({(code, kind): text for code, text in failed.items()})
            trains, train_delays = {}, {}
            for code, job in train_jobs:
                try:
                    train_delays[code] = job.result()
                    trains[code] = train_figures(train_delays[code]["sclk"])
                except BenchError as error:
                    failures[(code, "train")] = str(error)
            # the one-transient runs against the settled circuit, and the bias alone
            settled = {trim: job.result()[(trim, CODES)] for trim, job in settled_jobs.items()}
            if master is not None:
                settled.update({trim: value for (trim, code), value in master.decisions.items() if code == CODES})
            step_runs = {name: job.result() for name, job in step_jobs.items()}
            steps, step_rows = step_figures(step_runs, settled, trim)
            bias = bias_figures(bias_job[0].result(), trim)
        # a code whose edges failed stays out of the figures, and the bench fails below
        for (code, kind), text in sorted(failures.items()):
            print(f"code {code} ({kind}): {text}", file=sys.stderr)
        rows = tables.get("nominal", {})
        sensitivity, step_ps, shifts = float("nan"), float("nan"), {}
        low_all = {code: value for code, value in tables.get("all", {}).items() if code in rows}
        if low_all:
            sensitivity = used_sensitivity(rows, low_all, (6, 7))
            step_ps = supply_step_ps(rows, low_all, (6, 7))
        for block in BLOCKS:
            for code in SPLIT_CODES:
                if code in tables.get(block, {}) and code in rows:
                    shifts[f"split_{block}{code}_ps"] = supply_shift_ps(rows, tables[block], code)
        result.update(steps)
        result["steps_settle_cycles"] = settle
        result.update(bias)
        result.update(figures(rows, sensitivity))
        result["supply_step_ps"] = step_ps
        result.update(shifts)
        # the first edge after idle now against the settled delay of a read train; the four-edge bursts'
        # first edge against their second keeps its figure under its own name
        result["burst_first_edge_error_ps"] = result.pop("first_edge_error_ps")
        for code, train in sorted(trains.items()):
            result.update({f"train{code}_{name}": value for name, value in train.items()})
        if train_codes:
            result.update(worst_train(trains))
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"delay bench failed: {error}", file=sys.stderr)
        return 1

    with open(run_dir / "delay_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps", "rise_first_ps", "fall_first_ps", "rise_ps", "fall_ps",
                         "rx_rise_ps", "rx_fall_ps", "clock_rise_ps", "clock_fall_ps", "delay_low_vdd_ps"])
        low_all = tables.get("all", {})
        for code in sorted(rows):
            values = rows[code]
            low = f"{(low_all[code][2] + low_all[code][3]) / 2:.2f}" if code in low_all else ""
            writer.writerow([code, f"{(values[2] + values[3]) / 2:.2f}"] + [f"{v:.2f}" for v in values] + [low])
    with open(run_dir / "master_steps.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "decision", "trim", "hit_2ui", "settled_hit_2ui", "delay_ps", "settled_delay_ps",
                         "error_ps", "error_steps"])
        for row in step_rows:
            writer.writerow([row["run"], row["index"], row["trim"], row["hit_2ui"], row["settled_hit_2ui"],
                             f"{row['delay_ps']:.2f}", f"{row['settled_delay_ps']:.2f}", f"{row['error_ps']:.2f}",
                             f"{row['error_steps']:.3f}"])
    with open(run_dir / "train_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "edge", "sense", "out_ps", "clk_ps", "sampling_ps"])
        for code, delays in sorted(train_delays.items()):
            for edge, values in enumerate(zip(delays["out"], delays["clk"], delays["sclk"])):
                writer.writerow([code, edge + 1, "fall" if edge % 2 else "rise"] + [f"{v:.2f}" for v in values])
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"failed_codes = {len(failures)}")
    print(f"runtime_s = {time.time() - start:.0f}")
    print(f"cpu_s = {children_cpu_s():.0f}")
    for kind, _ in RUN_KINDS:
        print(f"cpu_{kind}_s = {cpu_by_kind.get(kind, 0.0):.0f}")
    if failures and not args.partial:
        print(f"delay bench failed: {len(failures)} code runs without the expected edges", file=sys.stderr)
        return 1
    if not args.no_supply and not math.isfinite(result["supply_sensitivity"]):
        print("delay bench failed: no supply sensitivity", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
