#!/usr/bin/env python3
"""Dapod transistor lane: training by rtl/ on the model, then 127 bits of PRBS7 written into the bench DRAM
model and read back on transistors as one train of bursts at the trained codes, and the model compared with them."""
import argparse
import contextlib
import os
import re
import resource
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import corner_header  # noqa: E402
import measure  # noqa: E402
import model_flow  # noqa: E402
from processes import run_timed  # noqa: E402

UI = 625e-12
TCK = 2 * UI
EDGE = 40e-12
DRAM_EDGE = 60e-12
SOURCE_OHM = 50
BURST_BITS = 127
READ_BURSTS = 8
BURST = 16
# The flight delay of the channel, from its S21, places the gate in the quiet clock as the pad sees it
CHANNEL_FLIGHT = 1.09e-9
# Trap at a 10 ps cap keeps the loaded channel within 2% of its S21 pulse response
MAX_STEP = 10e-12
# The model bench's jobs inside the lane: the lane's own runs wait for its codes
MODEL_JOBS = 4
LEVELS = ["spice/ser_tree.sp", "spice/pod_driver.sp", "spice/dly_line.sp", "spice/strobe_path.sp",
          "spice/des_tree.sp", "spice/rx_dq.sp"]
SLICE = ROOT / "spice" / "slice.sp"
# pod_driver's view for each run, whose enables hold one setting throughout (spice/pod_driver.sp)
DRIVER_VIEWS = {"write": "pod_driver_write", "read": "pod_driver_term4"}
DRIVERS = 3


class LaneError(RuntimeError):
    pass


@dataclass
class Lane:
    corner: str
    vdd: float
    vddq: float
    temp: float
    header: Path
    netlist: Path
    folder: Path
    codes: dict = field(default_factory=dict)
    figures: dict = field(default_factory=dict)
    runs: dict = field(default_factory=dict)


# Set-up

def from_signoff():
    environment = os.environ
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
              "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VDDQ"]
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        raise LaneError("missing environment: " + ", ".join(missing))
    lane = Lane(corner=environment["SIGNOFF_CORNER"], vdd=float(environment["SIGNOFF_VDD"]),
                vddq=float(environment["SIGNOFF_VDDQ"]), temp=float(environment["SIGNOFF_TEMP"]),
                header=Path(environment["SIGNOFF_HEADER"]), netlist=Path(environment["SIGNOFF_NETLIST"]),
                folder=Path(environment["SIGNOFF_DIR"]))
    for path in (lane.header, lane.netlist):
        if not path.is_file():
            raise LaneError(f"missing input file {path}")
    return lane


def standalone(corner, folder=None):
    try:
        inputs = corner_header.standalone(corner, Path(folder or ROOT / "build" / "lane" / corner).resolve())
    except corner_header.StandaloneError as error:
        raise LaneError(str(error)) from None
    return Lane(corner=corner, vdd=inputs["vdd"], vddq=inputs["vddq"], temp=inputs["temp"], header=inputs["header"],
                netlist=inputs["netlist"], folder=inputs["header"].parent)


# Codes from training by rtl/ on the model (DR-21): the lane searches none of its own

def train_on_model(lane, jobs=MODEL_JOBS):
    """Bench model in the lane's folder: block runs, the fit and training by rtl/ at the corner's own
    conditions (the drift run is the model bench's). Its figures go to model/model_bench.log; returns what
    it trained."""
    folder = lane.folder / "model"
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "model_bench.log"
    try:
        with open(log, "w") as handle, contextlib.redirect_stdout(handle):
            trained = model_flow.bench_for_lane(lane.corner, lane.vdd, lane.vddq, lane.temp, lane.header,
                                                lane.netlist, folder, jobs=jobs)
    except (model_flow.FlowError, measure.MeasureError) as error:
        raise LaneError(f"training on the model failed: {error}; see {log}") from None
    codes = trained["codes"]
    lane.codes = {"pu_code": codes["pu_code"], "pd_code": codes["pd_code"], "vref_code": codes["vref_code"],
                  "trim": codes["trim"], "delay_code": codes["dly_code"][0], "slip": codes["slip"][0],
                  "offset": codes["offset"][0]}
    lane.figures.update({"model_slip_dq0": codes["slip"][0], "model_codes_per_ui": codes["codes_per_ui"]})
    return trained


def compare_with_model(lane, trained, compared):
    """Model against transistors at the lane's codes: eye height and sampling margin of DQ0's rise and fall
    slicers, each error the worse slicer's."""
    try:
        return model_flow.compare_with_lane(trained["params"], lane.temp, lane.vdd, lane.vddq, trained["codes"],
                                            *compared)
    except (model_flow.FlowError, measure.MeasureError) as error:
        raise LaneError(f"comparison with the model failed: {error}") from None


# Stimulus

def pwl(levels, t0, period, low, high, edge=EDGE, start=None):
    """Piecewise-linear source holding levels[k] from t0 + k*period, with the given edge time."""
    first = high if levels[0] else low
    points = [(0.0, first if start is None else start)]
    previous = points[0][1]
    for index, level in enumerate(levels):
        value = high if level else low
        if value != previous:
            moment = t0 + index * period
            points.append((moment - edge / 2, previous))
            points.append((moment + edge / 2, value))
            previous = value
    return "PWL(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + ")"


def clock(period, delay, high, edge=EDGE):
    return f"PULSE(0 {high} {delay:.6e} {edge:.3e} {edge:.3e} {period / 2 - edge:.6e} {period:.6e})"


def steps(changes, edge=EDGE):
    """Piecewise-linear control from a list of (time, value), starting at the first value."""
    points = [(0.0, changes[0][1])]
    for moment, value in changes[1:]:
        points.append((moment - edge / 2, points[-1][1]))
        points.append((moment + edge / 2, value))
    return "PWL(" + " ".join(f"{moment:.6e} {value:.6g}" for moment, value in points) + ")"


def driven(name, node, waveform, ohm=SOURCE_OHM):
    """A bench source behind a real source impedance."""
    return [f"V{name} {name}_source 0 {waveform}", f"R{name} {name}_source {node} {ohm}"]


# Deck

def slice_view(phase):
    """slice.sp with its three drivers on pod_driver's view for the run."""
    text, count = re.subn(r"(?m) pod_driver$", " " + DRIVER_VIEWS[phase], SLICE.read_text())
    if count != DRIVERS:
        raise LaneError(f"slice.sp has {count} pod_driver instances, not {DRIVERS}")
    return text.splitlines()


def deck(lane, title, body, stop, vectors, data_file, phase):
    includes = [f".include {lane.header}", f".include {lane.netlist}"]
    includes += [f".include {ROOT / level}" for level in LEVELS]
    includes += slice_view(phase)
    includes += [f".include {ROOT / 'channel' / 'channel.sp'}", f".include {ROOT / 'bench' / 'dram.sp'}"]
    # KLU: the sparse solver is most of the time per step with three channels and the whole slice
    includes.append(".option klu")
    # time-step tolerance at twice the default: a sixth less CPU, read timing within 0.3 ps (lane-sim-tolerance.md)
    includes.append(".option trtol=14")
    # A charge tolerance of 0.1 pC in place of 0.01 pC: the smallest nodes no longer reject time points, the
    # step stays at its cap, and read timing moved by 0.2 ps at most (lane-cost-measured.md)
    includes.append(".option chgtol=1e-13")
    control = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        "save " + " ".join(vectors),
        f"tran 2p {stop:.6e} 0 {MAX_STEP:.0e}",
        f"wrdata {data_file} " + " ".join(vectors),
        "rusage all",
        "quit",
        ".endc",
    ]
    return "\n".join([title] + includes + body + control + [".end", ""])


def simulate(lane, name, text):
    folder = lane.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    # HSPICE-compatible model handling: the kit's binned models inside every device subcircuit
    # otherwise cost minutes of set-up and gigabytes for the whole slice
    (folder / ".spiceinit").write_text("set ngbehavior=hs\n")
    log = folder / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as handle:
        code, cpu = run_timed(["ngspice", "-b", path.name], folder, handle)
    text = log.read_text()
    if code != 0 or re.search(r"(?im)^\s*error|simulation interrupted|timestep too small", text):
        raise LaneError(f"ngspice run {name} failed; see {log}")
    lane.runs[name] = dict(simulator_cost(text), cpu=cpu, wall=time.monotonic() - started)
    return folder


SIMULATOR_COST = {"timepoints": "Transient timepoints", "iterations": "Transient iterations",
                  "analysis_s": "Transient analysis time", "load_s": "Transient load time"}


def simulator_cost(text):
    """Time points, Newton iterations and the analysis and device-load seconds of a run's transient, from the
    rusage report at the end of its log."""
    cost = {}
    for key, label in SIMULATOR_COST.items():
        found = re.findall(rf"(?m)^{label}(?: \(seconds\))?\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise LaneError(f"the run's log gives {len(found)} values of '{label}', not one")
        try:
            cost[key] = float(found[0])
        except ValueError:
            raise LaneError(f"the run's log gives '{label}' as {found[0]!r}") from None
    return cost


# Bench clock plan: ck200 rises at T0 + 5k ns; the 8:4 words change at ck200 falling edges
T0 = 1.25e-9
WORD = 4 * TCK
CK400_OFFSET = 1.25e-9
CK800_OFFSET = 1.875e-9
STROBE_OFFSET = CK800_OFFSET + UI / 2
IDLE_WORDS = 1
WRITE_ENABLE = 1e-9
# From the write strobe's last change at the mux to the end of the run: about 1.7 ns to the DRAM pin
# through the mux, driver and channel (tt), and the last bit's window after it
WRITE_TAIL = 2.5e-9


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def thermometer(code, size=160):
    return [1 if unit < code else 0 for unit in range(size)]


# The slice's supply ports, each on its own source so that every block's energy can be measured
CORE_SUPPLIES = ["vdd_dq", "vdd_dqs", "vdd_dqs_rx", "vdd_dqs_load", "vdd_bias", "vdd_line", "vdd_receiver",
                 "vdd_reference"]
IO_SUPPLIES = ["vddq_dq", "vddq_dqs", "vddq_reference", "vddq"]


def supplies(lane):
    lines = [f"V{name} {name} 0 {lane.vdd}" for name in CORE_SUPPLIES]
    lines += [f"V{name} {name} 0 {lane.vddq}" for name in IO_SUPPLIES]
    return lines + [f"Vterm_dq term_dq 0 {lane.vddq}", f"Vterm_t term_t 0 {lane.vddq}",
                    f"Vterm_c term_c 0 {lane.vddq}"]


def supply_volts(lane):
    """Each bench supply's current vector and its voltage."""
    volts = {f"i(v{name})": lane.vdd for name in CORE_SUPPLIES}
    volts.update({f"i(v{name})": lane.vddq for name in IO_SUPPLIES + ["term_dq", "term_t", "term_c"]})
    return volts


def clocks(lane, running):
    """Bench clock phases; a run that sends nothing holds them still, which saves the transmitters' iterations."""
    vdd = lane.vdd
    lines = []
    for name, period, offset in (("ck200", WORD, 0.0), ("ck400", 2 * TCK, CK400_OFFSET),
                                 ("ck800", TCK, CK800_OFFSET), ("ck800q", TCK, STROBE_OFFSET)):
        if not running:
            lines += driven(name, name, "DC 0") + driven(name + "b", name + "b", f"DC {vdd}")
            continue
        first = (T0 + offset - EDGE / 2) % period
        lines += driven(name, name, clock(period, first, vdd))
        lines += driven(name + "b", name + "b", f"PULSE({vdd} 0 {first:.6e} {EDGE:.3e} {EDGE:.3e} "
                                                f"{period / 2 - EDGE:.6e} {period:.6e})")
    return lines


def static(lane, name, level):
    return driven(name, name, f"DC {lane.vdd if level else 0}")


def controls(lane, codes, phase):
    lines = []
    writing = phase == "write"
    # The driver is enabled a little after the start, as before a write burst: the operating point with the
    # legs off needs no gmin stepping, which with them on took about 1,400 iterations
    enable = steps([(0.0, 0), (WRITE_ENABLE, lane.vdd)]) if writing else "DC 0"
    lines += driven("wr_en", "wr_en", enable) + static(lane, "term4", not writing)
    lines += static(lane, "term2", 0) + static(lane, "term1", 0)
    lines += static(lane, "half", 1)
    for bit, level in enumerate(code_bits(codes["pu_code"], 6)):
        lines += static(lane, f"pu_trim{bit}", level)
    for bit, level in enumerate(code_bits(codes["pd_code"], 6)):
        lines += static(lane, f"pd_trim{bit}", level)
    for bit, level in enumerate(code_bits(codes["vref_code"], 7)):
        lines += static(lane, f"code{bit}", level)
    for unit, level in enumerate(thermometer(codes["delay_code"])):
        lines.append(f"Vsel{unit} sel{unit} 0 DC {lane.vdd if level else 0}")
    for bit, level in enumerate(code_bits(codes["trim"], 6)):
        lines += static(lane, f"trim{bit}", level)
    lines += static(lane, "bias_en", 1)
    return lines


def slice_instance():
    sel = " ".join(f"sel{unit}" for unit in range(160))
    return ["Xslice vdd_dq vddq_dq vdd_dqs vddq_dqs vdd_dqs_rx vdd_dqs_load vdd_bias vdd_line vdd_receiver",
            "+ vdd_reference vddq_reference vddq 0",
            "+ d0 d1 d2 d3 d4 d5 d6 d7 strobe_t0 strobe_t1 strobe_c0 strobe_c1",
            "+ ck200 ck200b ck400 ck400b ck800 ck800b ck800q ck800qb",
            "+ wr_en term4 term2 term1 half",
            "+ pu_trim0 pu_trim1 pu_trim2 pu_trim3 pu_trim4 pu_trim5",
            "+ pd_trim0 pd_trim1 pd_trim2 pd_trim3 pd_trim4 pd_trim5",
            "+ gate rx_rst bias_en trim0 trim1 trim2 trim3 trim4 trim5 code0 code1 code2 code3 code4 code5 code6",
            f"+ {sel}",
            "+ q0 q1 q2 q3 q4 q5 q6 q7 rx_clk",
            "+ dq dqs_t dqs_c zq slice",
            "Rzq zq 0 240",
            "Cq0 q0 0 5f", "Cq1 q1 0 5f", "Cq2 q2 0 5f", "Cq3 q3 0 5f",
            "Cq4 q4 0 5f", "Cq5 q5 0 5f", "Cq6 q6 0 5f", "Cq7 q7 0 5f", "Crx_clk rx_clk 0 5f"]


def channels():
    return ["Xchannel_dq dq dq_pin 0 channel",
            "Xchannel_t dqs_t dqs_t_pin 0 channel",
            "Xchannel_c dqs_c dqs_c_pin 0 channel"]


def dram(odt, enable_dq, enable_strobe, sources):
    """Bench DRAM pins; sources maps pin to its 0..VDDQ waveform."""
    lines = []
    for pin, term, enable in (("dq", "term_dq", enable_dq), ("dqs_t", "term_t", enable_strobe),
                              ("dqs_c", "term_c", enable_strobe)):
        lines += [f"Vsrc_{pin} src_{pin} 0 {sources[pin]}",
                  f"Vodt_{pin} odt_{pin} 0 {odt}",
                  f"Ven_{pin} en_{pin} 0 {enable}",
                  f"Xdram_{pin} {pin}_pin src_{pin} odt_{pin} en_{pin} {term} 0 dram_pin"]
    return lines


# One run: PRBS7 written into the DRAM pin, then the DRAM drives its bits back after an idle strobe

READ_IDLE = 3e-9
TURN = 1e-9
# Two-clock read preamble with one toggle, the DRAM mode that the sequencer sets before training: a quiet
# low clock, then one strobe cycle whose falling edge samples the first bit of a slipped DQ
PREAMBLE = [0, 0, 1, 0]
TOGGLE_EDGES = sum(1 for before, after in zip(PREAMBLE, PREAMBLE[1:]) if before != after)
POSTAMBLE_UI = 1
# A split read: chunks of 32 compared bits, each started 16 UI early behind its own preamble
CHUNK_BITS = 32
CHUNK_LEAD = 16


def read_train(bits):
    """Back-to-back bursts of one read: the bits, then the PRBS7 sequence continued to a whole burst."""
    length = READ_BURSTS * BURST
    if len(bits) > length:
        raise LaneError(f"{len(bits)} bits do not fit a read of {READ_BURSTS} bursts")
    return list(bits) + measure.prbs7(length)[len(bits):]


def plan_of(burst, phase, first=0, count=None, lead=0, idle=READ_IDLE):
    """Timing of one run: the write, which ends at the turn, or a read, which starts there. A read is a
    train of back-to-back bursts behind one preamble; its strobe stops with a half-clock postamble, and
    the DRAM then releases DQS and DQ together. It drives the train's bits from first - lead on, in whole
    bursts, and compares count bits from first on (all of burst by default)."""
    writing = phase == "write"
    stream = [1] * (8 * IDLE_WORDS) + (burst + [1] * (8 - len(burst) % 8) if writing else []) + [1] * 8
    words = len(stream) // 8
    count = len(burst) - first if count is None else count
    if not (0 <= lead <= first and count > 0 and first + count <= len(burst)):
        raise LaneError(f"a read comparing bits {first} to {first + count - 1} after {lead} lead bits does not "
                        f"fit {len(burst)} bits")
    driven = -(-(lead + count) // BURST) * BURST
    bits = read_train(burst)[first - lead:first - lead + driven]
    turn = T0 + WORD * words + TURN if writing else TURN
    # The write strobe toggles for every burst bit from the first word after the idle ones, changing at
    # ck800q; the write stops once its last edge has passed the DRAM pin
    first_cycle = 4 * IDLE_WORDS
    cycles = (len(burst) + 1) // 2 if writing else 0
    strobe_change = T0 + STROBE_OFFSET - TCK / 2
    strobe_end = strobe_change + (first_cycle + cycles) * TCK
    preamble = turn + idle
    first_edge = preamble + len(PREAMBLE) * UI
    last_fall = first_edge + (len(bits) - 1) * UI
    end = last_fall + POSTAMBLE_UI * UI
    return {"phase": phase, "stream": stream, "words": words, "turn": turn, "preamble": preamble,
            "first_edge": first_edge, "bits": bits, "cycles": len(bits) // 2, "last_fall": last_fall,
            "end": end, "gate": preamble + CHANNEL_FLIGHT + TCK / 2,
            "stop": strobe_end + WRITE_TAIL if writing else end + 4e-9, "burst_bits": len(burst) if writing else 0,
            "first": first, "lead": lead, "count": count, "strobe_change": strobe_change,
            "strobe_toggling": [1 if first_cycle <= cycle < first_cycle + cycles else 0
                                for cycle in range(first_cycle + cycles + 2)]}


def read_plans(burst, whole):
    """The read as one train, or as chunks of CHUNK_BITS compared bits run side by side, each behind its own
    preamble and started CHUNK_LEAD bits early, the first after the idle strobe and the last ending the train."""
    if whole:
        return [plan_of(burst, "read")]
    return [plan_of(burst, "read", first, min(CHUNK_BITS, len(burst) - first), lead=min(first, CHUNK_LEAD),
                    idle=READ_IDLE if first == 0 else 0.0)
            for first in range(0, len(burst), CHUNK_BITS)]


def lane_body(lane, codes, plan):
    phase = plan["phase"]
    lines = supplies(lane) + clocks(lane, phase == "write") + controls(lane, codes, phase)

    # write data, eight inputs at 200 Mb/s
    stream, words = plan["stream"], plan["words"]
    for lane_bit in range(8):
        levels = [stream[8 * word + lane_bit] for word in range(words)]
        lines += driven(f"d{lane_bit}", f"d{lane_bit}", pwl(levels, T0 - WORD / 2, WORD, 0, lane.vdd))

    # write strobe toggles for every burst bit, captured at ck800q rising edges
    toggling, change = plan["strobe_toggling"], plan["strobe_change"]
    lines += driven("strobe_t0", "strobe_t0", pwl(toggling, change, TCK, 0, lane.vdd))
    lines += driven("strobe_t1", "strobe_t1", "DC 0")
    lines += driven("strobe_c0", "strobe_c0", pwl([1 - level for level in toggling], change, TCK, 0, lane.vdd))
    lines += driven("strobe_c1", "strobe_c1", f"DC {lane.vdd}")

    # read gate opens in the preamble's quiet clock; the receiver leaves reset with it
    lines += driven("gate", "gate", steps([(0.0, 0), (plan["gate"], lane.vdd)]))
    lines += driven("rx_rst", "rx_rst", steps([(0.0, lane.vdd), (plan["gate"], 0)]))
    lines += slice_instance() + channels()

    # DRAM: terminates the write, then drives the read edge-aligned after an idle strobe, and releases
    # both pins after the postamble
    high = lane.vddq
    strobe = PREAMBLE + [1, 0] * plan["cycles"] + [0] * POSTAMBLE_UI
    dqs_t = pwl(strobe, plan["preamble"], UI, 0, high, DRAM_EDGE, start=0)
    dqs_c = pwl([1 - level for level in strobe], plan["preamble"], UI, 0, high, DRAM_EDGE, start=high)
    data = pwl([1, 1] + plan["bits"], plan["first_edge"] - 2 * UI, UI, 0, high, DRAM_EDGE, start=high)
    odt = "DC 1" if phase == "write" else "DC 0"
    strobe_enable = steps([(0.0, 0), (plan["preamble"], 1), (plan["end"], 0)])
    data_enable = steps([(0.0, 0), (plan["first_edge"] - UI, 1), (plan["end"], 0)])
    lines += dram(odt, data_enable, strobe_enable, {"dq": data, "dqs_t": dqs_t, "dqs_c": dqs_c})
    return lines


# Measurements

DRAM_REFERENCE = 0.68
VECTORS = (["v(dq_pin)", "v(dqs_t_pin)", "v(dqs_c_pin)"]
           + [f"i(v{name})" for name in CORE_SUPPLIES + IO_SUPPLIES] + ["i(vterm_dq)", "i(vterm_t)", "i(vterm_c)"]
           + ["v(dq)", "v(dqs_t)", "v(dqs_c)", "v(xslice.dq_core)", "v(xslice.xreceiver.slicer_clk)",
              "v(xslice.xreceiver.slicer_clkb)", "v(rx_clk)", "v(rx_rst)", "v(xslice.vref)"]
           + [f"v(q{bit})" for bit in range(8)])


def strobe_crossings(data, true, complement, swing, start, stop):
    """Differential crossings in [start, stop) once the strobe has been driven low, so an idle strobe adds none."""
    time_axis = data["time"]
    difference = data[true] - data[complement]
    inside = (time_axis >= start) & (time_axis < stop)
    driven_low = time_axis[inside & (difference < -0.3 * swing)]
    if not len(driven_low):
        raise LaneError(f"the strobe {true} was never driven low between {start:.3g} and {stop:.3g} s")
    found = measure.crossings(time_axis, difference, 0.0, "both")
    return found[(found > driven_low[0]) & (found < stop)]


def measure_write(lane, data, plan, burst):
    time_axis = data["time"]
    edges = strobe_crossings(data, "v(dqs_t_pin)", "v(dqs_c_pin)", lane.vddq, 0.0, plan["turn"])
    if len(edges) < len(burst):
        raise LaneError(f"write: {len(edges)} strobe crossings at the DRAM pin, fewer than {len(burst)} bits")
    reference = DRAM_REFERENCE * lane.vddq
    stored = measure.sample_bits(time_axis, data["v(dq_pin)"], edges, reference)
    # the DRAM's first strobe edge after the preamble captures the first bit
    errors = sum(1 for index, bit in enumerate(burst) if stored[index] != bit)
    starts = edges[:len(burst)] - UI / 2
    eye, centre = measure.eye_height(time_axis, data["v(dq_pin)"], starts, burst, UI, 0.55)
    mean_skew, worst_skew = measure.skew(time_axis, data["v(dq_pin)"], data["v(dqs_t_pin)"],
                                         data["v(dqs_c_pin)"], reference, UI,
                                         t_start=starts[0] - UI / 4, t_end=starts[-1] + UI)
    # controller supplies draw a flight time before the DRAM pin sees the bits
    pad_edges = strobe_crossings(data, "v(dqs_t)", "v(dqs_c)", lane.vddq, 0.0, plan["turn"])
    flight = edges[0] - pad_edges[0]
    window = (starts[0], starts[0] + len(burst) * UI)
    volts = supply_volts(lane)

    def energy(names, shift):
        return measure.energy_per_bit(time_axis, [-data[name] for name in names], [volts[name] for name in names],
                                      window[0] - shift, window[1] - shift, len(burst))

    dq_energy = energy(["i(vvdd_dq)", "i(vvddq_dq)"], flight) + energy(["i(vterm_dq)"], 0.0)
    strobe_energy = (energy(["i(vvdd_dqs)", "i(vvddq_dqs)"], flight)
                     + energy(["i(vterm_t)", "i(vterm_c)"], 0.0))
    return {"stored": stored[:len(burst)], "write_errors": errors, "write_bits": len(burst),
            "write_flight_ps": flight * 1e12,
            "write_eye_mv": eye * 1e3, "write_eye_centre_ui": centre,
            "dq_dqs_skew_ps": mean_skew, "dq_dqs_skew_worst_ps": worst_skew,
            "write_energy_pj": (dq_energy + strobe_energy / 8) * 1e12,
            "write_energy_dq_pj": dq_energy * 1e12, "write_energy_strobe_pj": strobe_energy * 1e12}


def read_timing(lane, data, plan):
    """Receiver reset release, the train's strobe crossings at the pad (the preamble's toggle first) and
    slicer clock rises after the release."""
    time_axis = data["time"]
    half = lane.vdd / 2
    released = measure.crossings(time_axis, data["v(rx_rst)"], half, "fall")
    if len(released) != 1:
        raise LaneError("read: the receiver reset was not released exactly once")
    pad_edges = strobe_crossings(data, "v(dqs_t)", "v(dqs_c)", lane.vddq, plan["turn"], plan["stop"])
    # the released strobe settles near zero difference, so crossings past the train are not counted
    expected = TOGGLE_EDGES + len(plan["bits"])
    if len(pad_edges) < expected:
        raise LaneError(f"read: {len(pad_edges)} strobe crossings at the pad for the preamble's toggle and "
                        f"{len(plan['bits'])} bits")
    pad_edges = pad_edges[:expected]
    if not released[0] < pad_edges[0]:
        raise LaneError("read: the gate opened after the preamble's toggle reached the pad")
    slicer_clock = measure.crossings(time_axis, data["v(xslice.xreceiver.slicer_clk)"], half, "rise")
    slicer_clock = slicer_clock[slicer_clock > released[0]]
    if not len(slicer_clock):
        raise LaneError("read: the slicer clock never rose")
    return released, pad_edges, slicer_clock


def edge_delays(pad_edges, slicer_clock):
    """Delays from each rising strobe crossing at the pad to its slicer clock rise, past the first edge after
    idle. With pad_edges from the first falling crossing on and the inverted slicer clock's rises, the same
    for the fall slicer."""
    rises = pad_edges[::2]
    pairs = min(len(slicer_clock), len(rises))
    if pairs < 4:
        raise LaneError(f"{pairs} strobe edges reached the slicer clock, fewer than 4")
    return [float(slicer_clock[k] - rises[k]) for k in range(1, pairs)]


def fall_delays(lane, data, released, pad_edges, rise_insertion):
    """Delays from each falling strobe crossing at the pad to the fall slicer's clock rise (the inverted slicer
    clock), past the first edge after idle. The strobe reads low while the gate is shut, so the first rise
    after the release comes from the preamble's falling crossing."""
    name = "v(xslice.xreceiver.slicer_clkb)"
    if name not in data:
        raise LaneError(f"read: the waveform has no {name}")
    clock = measure.crossings(data["time"], data[name], lane.vdd / 2, "rise")
    clock = clock[clock > released]
    if not len(clock):
        raise LaneError("read: the fall slicer's clock never rose")
    delays = edge_delays(pad_edges[1:], clock)
    delay = statistics.median(delays)
    # rise and fall differ by the strobe path's duty error, tens of ps; a UI apart means a lost or extra edge
    if abs(delay - rise_insertion) > UI / 2:
        raise LaneError(f"read: the fall slicer's clock is {delay * 1e12:.0f} ps after its strobe crossing against "
                        f"{rise_insertion * 1e12:.0f} ps for the rise slicer")
    return delays


def received_bytes(lane, data, released):
    """The bytes that the receive tree hands over at each rx_clk rise after the reset's release, q0 first."""
    time_axis = data["time"]
    half = lane.vdd / 2
    captures = measure.crossings(time_axis, data["v(rx_clk)"], half, "rise")
    captures = captures[captures > released]
    if not len(captures):
        raise LaneError("read: rx_clk never rose after the receiver reset was released")
    samples = [measure.sample_bits(time_axis, data[f"v(q{bit})"], captures, half) for bit in range(8)]
    return [list(byte) for byte in zip(*samples)]


# Read energy per bit (DR-34): each block's share of the bit, and whether its window is the bits' own at the
# pad or follows them down the strobe path. dqs_rx, dly_bias and the strobe's termination serve the byte's
# eight bits. The master is not in the slice: dly_cal holds its clock gated (master_en low) outside
# calibration and re-trim, so a read spends only its share of dly_bias's current on it, which is counted
# in dly_bias. dqs_load's seven dummy first stages belong to the byte's other lines and are not counted.
BYTE_BITS = 8
READ_ENERGY_PARTS = (
    ("termination", ("i(vvddq_dq)", "i(vvdd_dq)"), 1.0, "pad"),
    ("strobe_termination", ("i(vvddq_dqs)", "i(vvdd_dqs)"), 1.0 / BYTE_BITS, "pad"),
    ("pads", ("i(vvddq)",), 1.0, "pad"),
    ("dqs_rx", ("i(vvdd_dqs_rx)",), 1.0 / BYTE_BITS, "strobe"),
    ("dly_bias", ("i(vvdd_bias)",), 1.0 / BYTE_BITS, "strobe"),
    ("line", ("i(vvdd_line)",), 1.0, "strobe"),
    ("receiver", ("i(vvdd_receiver)",), 1.0, "strobe"),
    ("reference", ("i(vvdd_reference)", "i(vvddq_reference)"), 1.0, "strobe"),
)


def read_energy(lane, data, starts, insertion):
    """Energy of each read part over the compared bits, in joules (shares applied). The pad parts are taken
    over the bits at the pad. The strobe path's events for a bit spread from its pad crossing to the slicer
    clock, so its window is shifted by half the insertion: every block of it then sees the compared bits'
    strobe edges within about one."""
    time_axis = data["time"]
    volts = supply_volts(lane)
    window = (starts[0], starts[-1] + UI)
    windows = {"pad": window, "strobe": (window[0] + insertion / 2, window[1] + insertion / 2)}
    missing = sorted({name for _, names, _, _ in READ_ENERGY_PARTS for name in names} - set(data))
    if missing:
        raise LaneError("read: the waveform has no " + ", ".join(missing))
    currents = {name: -data[name] for _, names, _, _ in READ_ENERGY_PARTS for name in names}
    return measure.part_energies(time_axis, currents, volts, READ_ENERGY_PARTS, windows)


def measure_read(lane, data, plan):
    """One read run at the trained slip and offset: its own figures and what the figures of the whole read
    gather from every run of it."""
    time_axis = data["time"]
    released, pad_edges, slicer_clock = read_timing(lane, data, plan)
    rise = edge_delays(pad_edges, slicer_clock)
    steady = statistics.median(rise)
    fall = fall_delays(lane, data, released[0], pad_edges, steady)

    # words as rx_gearbox forms them, against the bits driven up to the last one compared
    lead, count = plan["lead"], plan["count"]
    driven = plan["bits"][:lead + count]
    received = received_bytes(lane, data, released[0])
    slip, offset = lane.codes["slip"], lane.codes["offset"]
    errors, missing = measure.compare_words(measure.gearbox_words(received, slip, offset), driven, lead)

    # the compared bits start at their strobe crossings at the pad
    starts = pad_edges[TOGGLE_EDGES + lead:TOGGLE_EDGES + lead + count]
    compared = driven[lead:]
    inside = (time_axis >= starts[0]) & (time_axis < starts[-1] + UI)
    view = (time_axis >= starts[0] - 2 * UI) & (time_axis <= starts[-1] + 3 * UI)
    return {"first": plan["first"], "errors": errors, "missing": missing, "count": count, "bytes": len(received),
            "alignment_errors": measure.alignment_errors(received, driven, lead),
            "gate_before_toggle_ui": (pad_edges[0] - released[0]) / UI,
            "first_insertion": float(slicer_clock[0] - pad_edges[0]), "rise": rise, "fall": fall,
            "time": time_axis[view], "slicer_input": data["v(xslice.dq_core)"][view], "starts": starts,
            "bits": compared, "reference_sum": float(data["v(xslice.vref)"][inside].sum()),
            "reference_points": int(inside.sum()), "energy": read_energy(lane, data, starts, steady)}


def joined(runs):
    """The compared bits of every read run, one after another on one time axis, so that the eye and the
    margins of the whole read are measured as over one waveform: (time, slicer input, bit starts, bits)."""
    times, values, starts, bits = [], [], [], []
    offset = 0.0
    for result in runs:
        shift = offset - result["time"][0]
        times.append(result["time"] + shift)
        values.append(result["slicer_input"])
        starts.append(np.asarray(result["starts"]) + shift)
        bits += list(result["bits"])
        offset = times[-1][-1] + UI
    return np.concatenate(times), np.concatenate(values), np.concatenate(starts), bits


def read_figures(lane, runs):
    """Figures of the whole read from its runs, in the order of the bits they compare."""
    runs = sorted(runs, key=lambda result: result["first"])
    slip, offset = lane.codes["slip"], lane.codes["offset"]
    errors = sum(result["errors"] for result in runs)
    missing = sum(result["missing"] for result in runs)
    bits = sum(result["count"] for result in runs)
    settings = [sum(column) for column in zip(*(result["alignment_errors"] for result in runs))]
    best = min(range(len(settings)), key=lambda shift: (settings[shift], shift))
    print(f"read alignment: trained slip {slip}, offset {offset}: {errors} errors in {bits} bits "
          f"({missing} not received); best in the data slip {best % 2}, offset {best // 2}: {settings[best]} errors")

    time_axis, value, starts, compared = joined(runs)
    eye, centre = measure.eye_height(time_axis, value, starts, compared, UI, 0.55)
    steady = statistics.median(delay for result in runs for delay in result["rise"])
    steady_fall = statistics.median(delay for result in runs for delay in result["fall"])
    sample_phase = (steady % UI) / UI
    fall_phase = (steady_fall % UI) / UI
    reference = sum(result["reference_sum"] for result in runs) / sum(result["reference_points"] for result in runs)
    plot_eye(lane, time_axis, value, starts, (sample_phase, fall_phase), eye)
    figures = {"read_errors": errors, "read_bits": bits, "read_bits_missing": missing,
               "read_bytes": sum(result["bytes"] for result in runs), "read_runs": len(runs),
               "read_slip_trained": slip, "read_offset_trained": offset,
               "read_slip_found": best % 2, "read_offset_found": best // 2, "read_found_errors": settings[best],
               "read_gate_before_toggle_ui": min(result["gate_before_toggle_ui"] for result in runs),
               "read_eye_mv": eye * 1e3, "read_eye_centre_ui": centre,
               "strobe_insertion_first_ps": runs[0]["first_insertion"] * 1e12, "strobe_insertion_ps": steady * 1e12,
               "strobe_insertion_fall_ps": steady_fall * 1e12,
               "sample_phase_ui": sample_phase, "sample_after_centre_ui": sample_phase - centre,
               "sample_phase_rise_ui": sample_phase, "sample_phase_fall_ui": fall_phase,
               "reference_v": reference,
               "compare": (time_axis, value, starts, compared, reference, sample_phase, fall_phase)}
    total = 0.0
    for name, *_ in READ_ENERGY_PARTS:
        part = sum(result["energy"][name] for result in runs) / bits
        figures[f"read_energy_{name}_pj"] = part * 1e12
        total += part
    figures["read_energy_pj"] = total * 1e12
    return figures


def plot_eye(lane, time_axis, value, starts, phases, height):
    """Read eye at the slicer input, folded over two UI from the pad strobe crossings, with the rise and fall
    slicers' sampling instants."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    figure, axes = plot.subplots(figsize=(6.4, 4.0), dpi=100)
    for start in starts[:-1]:
        inside = (time_axis >= start - UI / 2) & (time_axis <= start + 1.5 * UI)
        axes.plot((time_axis[inside] - start) / UI, value[inside], color="tab:blue", linewidth=0.5, alpha=0.5)
    for phase, colour, slicer in zip(phases, ("tab:red", "tab:orange"), ("rise", "fall")):
        axes.axvline(phase, color=colour, linewidth=1.0, label=f"{slicer} slicer sampling instant")
        axes.axvline(phase + 1, color=colour, linewidth=1.0)
    axes.set_xlabel("time from the strobe crossing at the pad (UI)")
    axes.set_ylabel("slicer input (V)")
    axes.set_title(f"Read eye at the slicer input, corner {lane.corner}: {height * 1e3:.0f} mV over 0.55 UI\n"
                   f"transistor lane (dly_stage extracted, other blocks schematic), {len(starts)} PRBS7 bits, "
                 "bench/lane.py", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(lane.folder / f"read_eye_{lane.corner}.png")
    plot.close(figure)


# Lane

def run_phase(lane, plan, name):
    body = lane_body(lane, lane.codes, plan)
    text = deck(lane, f"* Dapod lane: {plan['phase']}", body, plan["stop"], VECTORS, f"{name}.txt",
                plan["phase"])
    folder = simulate(lane, name, text)
    lane.runs[name]["stop"] = plan["stop"]
    data = measure.read_wrdata(folder / f"{name}.txt", VECTORS)
    if plan["phase"] == "write":
        return measure_write(lane, data, plan, plan["bits"][:plan["burst_bits"]])
    return measure_read(lane, data, plan)


def run_reads(lane, pool, bits, whole, prefix):
    plans = read_plans(bits, whole)
    names = [prefix] if whole else [f"{prefix}_{index + 1}" for index in range(len(plans))]
    # longest first, so that the runs side by side end together
    order = sorted(range(len(plans)), key=lambda index: -plans[index]["stop"])
    return [pool.submit(run_phase, lane, plans[index], names[index]) for index in order]


def cpu_now():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def run(lane, whole, jobs=None, codes=None):
    burst = measure.prbs7(BURST_BITS)
    started, cpu = time.monotonic(), cpu_now()
    if codes is None:
        trained = train_on_model(lane, jobs or MODEL_JOBS)
        lane.figures.update({"model_cpu_s": cpu_now() - cpu, "model_wall_s": time.monotonic() - started})
        source = "training by rtl/ on the model at this corner"
    else:
        trained, lane.codes, source = None, codes, "the codes given"
    print(f"codes from {source} (DQ0): " + ", ".join(f"{name} = {value}" for name, value in lane.codes.items()))

    # The reads start alongside the write with the bits sent, and are kept only if the DRAM stored
    # exactly those; otherwise the read is run again with the stored bits.
    started = time.monotonic()
    # every transistor run at once unless fewer jobs are given
    with ThreadPoolExecutor(jobs or 1 + len(read_plans(burst, whole))) as pool:
        write_job = pool.submit(run_phase, lane, plan_of(burst, "write"), "write")
        read_jobs = run_reads(lane, pool, burst, whole, "read")
        written = write_job.result()
        reads = [job.result() for job in read_jobs]
        if written["stored"] != burst:
            print("the DRAM stored other bits than were sent: reading the stored bits again")
            reads = [job.result() for job in run_reads(lane, pool, written["stored"], whole, "read_stored")]
    lane.figures["runs_wall_s"] = time.monotonic() - started
    read = read_figures(lane, reads)
    compared = read.pop("compare")
    if trained is not None:
        lane.figures.update(compare_with_model(lane, trained, compared))
    else:
        time_axis, value, starts, bits, reference, rise, fall = compared
        for slicer, phase in (("rise", rise), ("fall", fall)):
            lane.figures[f"lane_margin_{slicer}_ui"] = model_flow.sampling_margin(time_axis, value, starts, bits,
                                                                                 reference, phase)
    return written, read


def report(lane, written, read):
    figures = dict(lane.figures)
    figures.update({key: value for key, value in written.items() if key != "stored"})
    figures.update(read)
    figures["bit_errors"] = written["write_errors"] + read["read_errors"]
    figures["bits_checked"] = written["write_bits"] + read["read_bits"]
    simulated = sum(cost["stop"] for cost in lane.runs.values()) / UI
    figures["ui_simulated"] = round(simulated)
    for name, cost in lane.runs.items():
        figures[f"{name}_cpu_s"] = cost["cpu"]
        figures[f"{name}_wall_s"] = cost["wall"]
        figures[f"{name}_points_per_ns"] = cost["timepoints"] / (cost["stop"] * 1e9)
        figures[f"{name}_iterations_per_point"] = cost["iterations"] / cost["timepoints"]
        figures[f"{name}_load_pct"] = 100 * cost["load_s"] / cost["analysis_s"]
    figures["read_cpu_s"] = sum(cost["cpu"] for name, cost in lane.runs.items() if name.startswith("read"))
    figures["cpu_s_per_ui"] = sum(cost["cpu"] for cost in lane.runs.values()) / simulated
    figures["cpu_s"] = cpu_now()
    for name, value in lane.codes.items():
        figures[name] = value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--model", action="store_true",
                        help="bench model: block runs, the model's fit, training by rtl/ and the drift run only")
    parser.add_argument("--split", action="store_true",
                        help="read in chunks of 32 compared bits side by side instead of one train")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LANE_JOBS", 0)) or None,
                        help="at most this many simulations at once, in the model bench and in the lane's own runs "
                             "(LANE_JOBS sets it for a run through signoff)")
    parser.add_argument("--codes", default=None,
                        help="take the codes from this file (as make burst writes it) instead of training; "
                             "no comparison with the model")
    parser.add_argument("--folder", default=None, help="run folder outside signoff (build/lane/CORNER)")
    args = parser.parse_args()
    if args.model:
        if args.jobs is not None and args.jobs < 1:
            print("lane failed: --jobs must be at least 1", file=sys.stderr)
            return 1
        return model_flow.model_bench(args.corner, args.jobs or model_flow.JOBS)
    try:
        if args.jobs is not None and args.jobs < 1:
            raise LaneError("--jobs must be at least 1")
        codes = None
        if args.codes:
            import burst
            try:
                codes = burst.check_codes(burst.read_codes(args.codes))
            except burst.BurstError as error:
                raise LaneError(str(error)) from None
        lane = from_signoff() if os.environ.get("SIGNOFF_HEADER") else standalone(args.corner, args.folder)
        print(f"lane at corner {lane.corner}: VDD {lane.vdd} V, VDDQ {lane.vddq} V, {lane.temp} C, "
              + corner_header.netlist_source(lane.netlist))
        written, read = run(lane, not args.split, args.jobs, codes)
        report(lane, written, read)
    except (LaneError, measure.MeasureError, OSError) as error:
        print(f"lane failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
