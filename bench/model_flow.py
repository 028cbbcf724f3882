#!/usr/bin/env python3
"""Model bench: block runs over the temperature and supply grid, the fitted parameter file, training by
the RTL on the model and the drift run."""
import argparse
import concurrent.futures
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import corner_header  # noqa: E402
import delay as delay_bench  # noqa: E402
import measure  # noqa: E402
from netlist_text import restore_ports  # noqa: E402
from processes import run_timed  # noqa: E402

UI_PS = 625.0
DQ = 8
SKEW_PS = 150.0
VREF_TOP = 73
TRIM_MAX = 63
TERM_LEGS = 4
DRAM_OHM = 34.0
# the binary-weighted legs are linear in code to 0.05%, so ten codes fit them
LEG_CODES = tuple(range(0, 64, 7))
# pad voltage, in VDDQ, near the read low level, for the terminating legs' second DC point
LOW_LEVEL = 0.36
OVERDRIVE_V = 0.02
# Slicer offset: the mean and 3 sigma of the slicer bench's offset over the mismatch seeds that sign-off
# draws (1 to 20), the 3 sigma set on the byte in a fixed pattern of signs and sizes
OFFSET_SAMPLES = 20
OFFSET_PATTERN = (1.0, -1.0, 0.5, -0.5, 0.75, -0.75, 0.25, -0.25)
# Input-referred slicer noise, rms: an estimate, not measured (ngspice's devices are silent in transient)
NOISE_V = 0.001
SLICER_LOAD_F = 30e-15
NOMINAL = {"vdd": 1.8, "vddq": 1.2}
LOW = {"vdd": 1.71, "vddq": 1.14}
TEMPS = (0.0, 100.0)
DELAY_CODES = (0, 53, 106, 159)
PULSE_STEP_PS = 5.0
PULSE_BEFORE_UI = 1
PULSE_AFTER_UI = 9
CHANNEL_BITS = 127
LATENCY_CYCLES = 2
STROBE_PHASE_PS = 300.0
MODEL_SOURCES = ("model/model_params.sv", "model/dapod_model.sv", "model/dapod_harness.sv", "model/drift_bench.sv")


class FlowError(RuntimeError):
    pass


@dataclass
class Setup:
    corner: str
    vdd: float
    vddq: float
    temp: float
    header: str
    netlist: Path
    folder: Path
    runs: dict = field(default_factory=dict)
    # fit only the grid points that the corner's own conditions weigh (training at the corner needs no more)
    corner_only: bool = False

    def grid(self):
        """Temperatures and supplies the model is fitted on: 0 and 100 C, the low limit and the nominal
        (or the corner's, where that is higher)."""
        return {"temp": TEMPS, "vdd": (LOW["vdd"], max(NOMINAL["vdd"], self.vdd)),
                "vddq": (LOW["vddq"], max(NOMINAL["vddq"], self.vddq))}

    def axes(self):
        """The grid's temperature and supply indices that the fit takes: both of each, or with corner_only
        the one at the corner's own value where the corner lies on it."""
        grid, temps, supplies = self.grid(), [0, 1], [0, 1]
        if self.corner_only:
            temps = [t for t in temps if grid["temp"][t] == self.temp] or temps
            supplies = [s for s in supplies if (grid["vdd"][s], grid["vddq"][s]) == (self.vdd, self.vddq)] or supplies
        return temps, supplies

    def points(self):
        temps, supplies = self.axes()
        return [(t, s) for t in temps for s in supplies]

    def over_grid(self, value):
        """value(t, s) at the parameter file's four grid entries (index 2*t + s); where the fit takes one
        value of an axis, its low and high entries are that point, and the file's range of it is empty."""
        temps, supplies = self.axes()
        return [value(temps[min(t, len(temps) - 1)], supplies[min(s, len(supplies) - 1)])
                for t in range(2) for s in range(2)]


# Set-up

def from_signoff():
    environment = os.environ
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
              "SIGNOFF_TEMP", "SIGNOFF_VDDQ"]
    missing = [name for name in needed if not environment.get(name)]
    if missing:
        raise FlowError("missing environment: " + ", ".join(missing))
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    header, netlist = Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise FlowError(f"missing input file {path}")
    fixed = folder / "model_cells.spice"
    fixed.write_text(restore_ports(netlist.read_text()))
    return Setup(corner=environment["SIGNOFF_CORNER"], vdd=float(environment["SIGNOFF_VDD"]),
                 vddq=float(environment["SIGNOFF_VDDQ"]), temp=float(environment["SIGNOFF_TEMP"]),
                 header=header.read_text(), netlist=fixed, folder=folder)


def standalone(corner, folder=None):
    try:
        inputs = corner_header.standalone(corner, folder or ROOT / "build" / "model" / corner)
    except corner_header.StandaloneError as error:
        raise FlowError(str(error)) from None
    text = inputs["header"].read_text() + f".param vddq={inputs['vddq']}\n"
    return Setup(corner=corner, vdd=inputs["vdd"], vddq=inputs["vddq"], temp=inputs["temp"], header=text,
                 netlist=inputs["netlist"], folder=inputs["header"].parent.resolve())


def header_at(setup, name, temp, vdd, vddq):
    """The corner's header with its temperature and supplies set to one grid point."""
    lines = [line for line in setup.header.splitlines()
             if not re.match(r"^\s*\.(temp\b|param\s+vddq?\s*=)", line, re.I)]
    if len(lines) == len(setup.header.splitlines()):
        raise FlowError("the corner header sets no .temp or supply parameter")
    lines += [f".temp {temp:g}", f".param vdd={vdd:g}", f".param vddq={vddq:g}"]
    path = setup.folder / f"header_{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def ngspice(folder, deck_name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hs\n")
    (folder / deck_name).write_text(text)
    started = time.monotonic()
    with open(folder / (Path(deck_name).stem + ".log"), "w") as log:
        code, cpu = run_timed(["ngspice", "-b", deck_name], folder, log)
    text = (folder / (Path(deck_name).stem + ".log")).read_text()
    if code != 0 or re.search(r"(?im)^\s*error|timestep too small|singular matrix", text):
        raise FlowError(f"ngspice run {folder / deck_name} failed (exit {code})")
    return text, cpu, time.monotonic() - started


# Strobe path: the delay bench's decks at a few codes, each grid point

def delay_point(setup, name, temp, vdd, vddq, codes, trim):
    """The delay bench's strobe path deck on four-edge bursts after idle: {code: delay row}."""
    folder = setup.folder / name
    header = header_at(setup, name, temp, vdd, vddq)
    supplies = {block: vdd for block in delay_bench.BLOCKS}
    # a first burst at the first code warms the line and its bias up and is not measured
    bursts = delay_bench.schedule([codes[0]] + list(codes))
    try:
        text = delay_bench.deck(header, setup.netlist, supplies, vddq, trim, bursts, "delay.data")
    except delay_bench.BenchError as error:
        raise FlowError(f"delay run {name}: {error}") from None
    _, setup.runs[name], _ = ngspice(folder, "delay.sp", text)
    try:
        waves = delay_bench.read_waves(folder / "delay.data")
    except delay_bench.BenchError as error:
        raise FlowError(f"delay run {name}: {error}") from None
    if waves["time"][-1] < bursts[-1]["end"] * 1e-12 * 0.999:
        raise FlowError(f"delay run {name} stopped at {waves['time'][-1] * 1e9:.2f} ns")
    rows, failures = {}, []
    for burst in bursts[1:]:
        try:
            rows[burst["code"]] = delay_bench.burst_delays(waves, burst, vdd)
        except delay_bench.BenchError:
            failures.append(burst["code"])
    if failures:
        raise FlowError(f"delay run {name}: codes without the expected edges: {sorted(failures)}")
    return rows


def fit_line(rows):
    """rows[code] = [rise first, fall first, rise, fall, rx rise, rx fall, slicer clock rise, slicer clock
    fall] in ps from the pad crossing -> the strobe path's coefficients. The fixed part is dqs_rx and the
    clock splitter at code 0; the line, a + b * code + q * code^2, takes the rest, with the splitter's
    growth as the line's edges slow; the fall slicer's clock is duty_ps after the rise slicer's."""
    codes = sorted(rows)
    if len(codes) < 4:
        raise FlowError(f"the line fit needs four codes, has {len(codes)}")
    for code in codes:
        if len(rows[code]) != 8 or not all(math.isfinite(value) and value > 0 for value in rows[code]):
            raise FlowError(f"bad delay row at code {code}: {rows[code]}")
    first = rows[codes[0]]
    fixed = first[4] + first[6] - first[2]
    line = np.array([rows[code][6] - fixed for code in codes])
    duty = float(np.mean([rows[code][7] - rows[code][6] for code in codes]))
    axis = np.array(codes, dtype=float)
    q, b, a = np.polyfit(axis, line, 2)
    residual = float(np.max(np.abs(line - (a + b * axis + q * axis ** 2))))
    if b + 2 * q * axis.max() <= 0 or b <= 0:
        raise FlowError(f"the line's delay does not grow with code (b {b:.3f} ps, q {q:.5f} ps)")
    return {"rx_ps": float(fixed), "duty_ps": duty, "line_a_ps": float(a), "line_b_ps": float(b),
            "line_q_ps": float(q), "line_residual_ps": residual}


def line_at(fit, code):
    return fit["line_a_ps"] + fit["line_b_ps"] * code + fit["line_q_ps"] * code ** 2


def master_decision(setup, name, temp, vdd, vddq, trim):
    """The transistor master at code 160, from the delay bench's master deck: (hit_2ui, hit_90, delay in
    ps at the slicer clock's mid-rail less the replica's). The run stops as the delay bench's first master
    runs do, and runs again to the whole delay bound where its decision is not read inside that."""
    try:
        return master_run(setup, name, temp, vdd, vddq, trim, delay_bench.SHORT_DELAY_MAX_PS)
    except delay_bench.ShortRun as error:
        print(f"master run {name} again to {delay_bench.MASTER_DELAY_MAX_PS:.0f} ps: {error}", file=sys.stderr)
    return master_run(setup, f"{name}_full", temp, vdd, vddq, trim, delay_bench.MASTER_DELAY_MAX_PS)


def master_run(setup, name, temp, vdd, vddq, trim, bound):
    folder = setup.folder / name
    header = header_at(setup, name, temp, vdd, vddq)
    slots = delay_bench.master_slots([160])
    try:
        text = delay_bench.master_deck(header, setup.netlist, vdd, trim, slots, "master.data", bound)
    except delay_bench.BenchError as error:
        raise FlowError(f"master run {name}: {error}") from None
    _, setup.runs[name], _ = ngspice(folder, "master.sp", text)
    try:
        waves = delay_bench.read_columns(folder / "master.data", [f"v({node})" for node in delay_bench.MASTER_NODES])
        if waves["time"][-1] < delay_bench.master_stop_ps(slots, bound) * 1e-12 * 0.999:
            raise delay_bench.BenchError(f"the run stopped at {waves['time'][-1] * 1e9:.2f} ns")
        return delay_bench.master_decisions(waves, slots, vdd, bound)[160]
    except delay_bench.ShortRun:
        raise
    except delay_bench.BenchError as error:
        raise FlowError(f"master run {name}: {error}") from None


def lock_search(decide, start, low=0, high=TRIM_MAX, reach=8):
    """dly_cal's lock from the master's hit_2ui at code 160 near a first guess: the trim that reads high
    with the next stronger one reading low. decide(trim) -> 0 or 1, called for each trim at most once.
    Returns (trim, {trim: decision})."""
    seen = {}

    def hit(trim):
        if trim not in seen:
            seen[trim] = int(decide(trim))
        return seen[trim]

    trim = min(max(start, low), high - 1)
    for _ in range(reach):
        if hit(trim) and not hit(trim + 1):
            return trim, seen
        trim = trim - 1 if not hit(trim) else trim + 1
        if not low <= trim < high:
            break
    raise FlowError(f"no lock within {reach} steps of trim {start}: decisions {dict(sorted(seen.items()))}")


# Strobe path on a read train: the DRAM's strobe through the channels and pads, at the lock trim

TRAIN_CYCLES = 20
TRAIN_IDLE_S = 0.5e-9
# the strobe path's delay at code 160 at the weakest lock, with the channel's flight, bounds the run
TRAIN_TAIL_S = 2.5e-9
TRAIN_VECTORS = ("v(dqs_t)", "v(dqs_c)", "v(sclk)")
TRAIN_DELAY_MAX_PS = 3000.0


def train_plan(cycles=TRAIN_CYCLES):
    """One read train: idle, the two-clock preamble with its toggle, cycles strobe cycles of data and the
    half-clock postamble, as the lane plays it. Times in s."""
    import lane as lane_bench
    preamble = TRAIN_IDLE_S
    first_edge = preamble + len(lane_bench.PREAMBLE) * lane_bench.UI
    end = first_edge + (2 * cycles - 1 + lane_bench.POSTAMBLE_UI) * lane_bench.UI
    return {"cycles": cycles, "preamble": preamble, "first_edge": first_edge, "end": end,
            "gate_open": preamble + lane_bench.CHANNEL_FLIGHT + lane_bench.TCK / 2,
            "stop": end + lane_bench.CHANNEL_FLIGHT + TRAIN_TAIL_S}


def train_deck(header, netlist, vdd, vddq, pu_code, trim, code, plan, data_file):
    import burst as burst_bench
    import lane as lane_bench
    ui, high = lane_bench.UI, vddq
    strobe = lane_bench.PREAMBLE + [1, 0] * plan["cycles"] + [0] * lane_bench.POSTAMBLE_UI
    pwl = lane_bench.pwl
    dram = [f"Vsrc_t src_t 0 {pwl(strobe, plan['preamble'], ui, 0, high, lane_bench.DRAM_EDGE, start=0)}",
            f"Vsrc_c src_c 0 {pwl([1 - level for level in strobe], plan['preamble'], ui, 0, high, lane_bench.DRAM_EDGE, start=high)}",
            f"Ven_strobe en_strobe 0 {lane_bench.steps([(0.0, 0), (plan['preamble'], 1), (plan['end'], 0)])}"]
    control = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
               "save " + " ".join(TRAIN_VECTORS), f"tran 2p {plan['stop']:.6e} 0 {lane_bench.MAX_STEP:.0e}",
               f"wrdata {data_file} " + " ".join(TRAIN_VECTORS), "quit", ".endc"]
    values = {
        "HEADER": [f".include {header}"],
        "NETLIST": [f".include {netlist}"],
        "LEVELS": [f".include {ROOT / 'spice' / level}" for level in ("dly_line.sp", "strobe_path.sp")]
                  + [f".include {ROOT / 'channel' / 'channel.sp'}", f".include {ROOT / 'bench' / 'dram.sp'}"],
        "DRAM": dram,
        "GATE": [f"Vgate gate_source 0 {lane_bench.steps([(0.0, 0), (plan['gate_open'], vdd)])}"],
        "DRIVER_TRIM": [f"Vpu_trim{bit} pu_trim{bit} 0 {vdd if level else 0}"
                        for bit, level in enumerate(lane_bench.code_bits(pu_code, 6))],
        "LINE_TRIM": [f"Vtrim{bit} trim{bit} 0 {vdd if level else 0}"
                      for bit, level in enumerate(lane_bench.code_bits(trim, 6))],
        "SELECTS": [f"Vsel{unit} sel{unit} 0 {vdd if unit < code else 0}" for unit in range(160)],
        "CONTROL": control}
    try:
        return burst_bench.fill((ROOT / "bench" / "strobe_train_tb.sp").read_text(), values)
    except burst_bench.BurstError as error:
        raise FlowError(str(error)) from None


def train_delays(time_s, pad, clock, vdd, vddq, cycles, toggle):
    """Sampling delays of one train in ps: the rise slicer's clock (clock rising) after each rising strobe
    crossing at the pad, the fall slicer's (clock falling) after each falling one, in the train's order
    from its first edge (the preamble's toggle first). pad is v(dqs_t) - v(dqs_c)."""
    time_s = np.asarray(time_s, dtype=float)
    stop = float(time_s[-1]) + 1.0
    try:
        found = delay_bench.crossings(time_s, np.asarray(pad, dtype=float), 0.0, 0.1 * vddq, 0.0, stop)
        edges = delay_bench.edges(found, [1, -1] * (toggle // 2 + cycles))
        clocked = delay_bench.crossings(time_s, np.asarray(clock, dtype=float), vdd / 2, 0.2 * vdd, edges[0], stop)
        clocks = delay_bench.edges(clocked, [1, -1] * (toggle // 2 + cycles))
    except delay_bench.BenchError as error:
        raise FlowError(f"train: {error}") from None
    delays = [(after - before) * 1e12 for before, after in zip(edges, clocks)]
    if not all(0 < delay < TRAIN_DELAY_MAX_PS for delay in delays):
        raise FlowError(f"train: a sampling delay lies outside 0..{TRAIN_DELAY_MAX_PS:.0f} ps: "
                        f"{min(delays):.0f} to {max(delays):.0f} ps")
    return delays


def fit_train(delays, toggle=2):
    """delays: one train's sampling delays in ps from its first edge (rising edges even) -> the settled
    rise and fall and the settling law delay(k) = settled - lead * exp(-k / edges) over the edges k from the
    train's first, fitted on the data edges (k >= toggle) but the last, which the postamble delays. spread
    is the measured span of the data edges' sampling instants, rise and fall together, and early and late
    the furthest that a data edge's delay lies before and after its own slicer's settled delay."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) < toggle + 40 or not np.all(np.isfinite(delays)):
        raise FlowError(f"the train fit needs at least 40 finite data edges, has {len(delays) - toggle}")
    k = np.arange(len(delays), dtype=float)[toggle:]
    data = delays[toggle:]
    rising = (k % 2 == 0).astype(float)
    best = None
    for edges in np.geomspace(0.5, 60.0, 300):
        design = np.column_stack([rising, 1 - rising, -np.exp(-k / edges)])
        solution, *_ = np.linalg.lstsq(design[:-1], data[:-1], rcond=None)
        error = float(np.max(np.abs(design[:-1] @ solution - data[:-1])))
        if best is None or error < best[0]:
            best = (error, float(edges), solution)
    error, edges, (rise, fall, lead) = best
    apart = data - np.where(rising > 0, rise, fall)
    return {"settled_rise_ps": float(rise), "settled_fall_ps": float(fall), "lead_ps": float(lead),
            "edges": edges, "residual_ps": error, "spread_ps": float(data.max() - data.min()),
            "early_ps": float(max(0.0, -apart.min())), "late_ps": float(max(0.0, apart.max())),
            "first_rise_ps": float(data[0]), "first_fall_ps": float(data[1])}


def train_point(setup, name, temp, vdd, vddq, pu_code, trim, code):
    """One read train at a grid point, trim and code: the measured delays and their fit."""
    import lane as lane_bench
    plan = train_plan()
    header = header_at(setup, name, temp, vdd, vddq)
    text = train_deck(header, setup.netlist, vdd, vddq, pu_code, trim, code, plan, "train.txt")
    _, setup.runs[name], _ = ngspice(setup.folder / name, "train.sp", text)
    data = measure.read_wrdata(setup.folder / name / "train.txt", list(TRAIN_VECTORS))
    if data["time"][-1] < plan["stop"] * 0.999:
        raise FlowError(f"train run {name} stopped at {data['time'][-1] * 1e9:.2f} ns")
    delays = train_delays(data["time"], data["v(dqs_t)"] - data["v(dqs_c)"], data["v(sclk)"], vdd, vddq,
                          plan["cycles"], lane_bench.TOGGLE_EDGES)
    fit = fit_train(delays, lane_bench.TOGGLE_EDGES)
    fit.update(code=code, trim=trim, delays=delays)
    return fit


# Legs: DC runs of pod_leg at every code, half finger off and on

def leg_deck(header, netlist, vdd, vddq):
    trims = " ".join(f"t{bit}" for bit in range(6))
    lines = [f"* model bench: pod_leg conductance against code", f".include {header}", f".include {netlist}",
             f"vvdd VDD 0 {vdd}", f"vvddq VDDQ 0 {vddq}", "vvss VSS 0 0", f"vhi hi 0 {vdd}", "vlo lo 0 0"]
    lines += [f"vt{bit} t{bit} 0 0" for bit in range(6)]
    # pull-up legs (dp_n low, pull-down off) and pull-down legs (dn high, pull-up off), half finger off and on
    for half, name in ((0, "lo"), (1, "hi")):
        lines += [f"xpu{half} pu{half} lo lo {trims} {trims} {name} hi lo VDD VDDQ VSS pod_leg",
                  f"xpd{half} pd{half} hi hi {trims} {trims} {name} lo hi VDD VDDQ VSS pod_leg"]
        lines += [f"vpu{half} pu{half} 0 {vddq / 2}", f"vpd{half} pd{half} 0 {vddq / 2}"]
    # a terminating pull-up leg at the read low level, for its drop in conductance away from VDDQ/2
    lines += [f"xpl pl lo lo {trims} {trims} hi hi lo VDD VDDQ VSS pod_leg", f"vpl pl 0 {LOW_LEVEL * vddq}"]
    lines += [".control", "set num_threads=1"]
    for code in LEG_CODES:
        lines += [f"alter vt{bit} dc = {vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
        lines += ["op", f"echo legrow {code} $&i(vpu0) $&i(vpu1) $&i(vpd0) $&i(vpd1) $&i(vpl)"]
    lines += ["quit 0", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_legs(text, vddq):
    """Conductances in siemens: {code: (pu, pu with half, pd, pd with half at VDDQ/2, pu with half at the
    read low level)}."""
    table = {}
    for line in text.splitlines():
        if not line.startswith("legrow"):
            continue
        fields = line.split()
        if len(fields) != 7:
            raise FlowError(f"garbled leg row: {line!r}")
        try:
            code, currents = int(fields[1]), [float(value) for value in fields[2:]]
        except ValueError:
            raise FlowError(f"garbled leg row: {line!r}") from None
        if not all(math.isfinite(value) for value in currents):
            raise FlowError(f"leg row is not finite: {line!r}")
        # the pad source sinks the pull-up current and sources the pull-down current
        if currents[0] <= 0 or currents[1] <= 0 or currents[2] >= 0 or currents[3] >= 0 or currents[4] <= 0:
            raise FlowError(f"wrong current sign in leg row: {line!r}")
        if code in table:
            raise FlowError(f"leg row for code {code} given twice")
        table[code] = tuple(abs(value) / (vddq / 2) for value in currents[:4]) + (
            currents[4] / ((1 - LOW_LEVEL) * vddq),)
    if sorted(table) != list(LEG_CODES):
        raise FlowError(f"the leg run gave codes {sorted(table)}, not {list(LEG_CODES)}")
    return table


def fit_leg(table):
    """Conductance = g0 + g1 * code (+ gh with the half finger), for pull-up and pull-down."""
    order = sorted(table)
    if len(order) < 4:
        raise FlowError(f"the leg fit needs four codes, has {len(order)}")
    codes = np.array(order, dtype=float)
    result = {}
    for index, name in ((0, "pu"), (2, "pd")):
        plain = np.array([table[code][index] for code in order])
        half = np.array([table[code][index + 1] for code in order])
        g1, g0 = np.polyfit(codes, plain, 1)
        if g1 <= 0:
            raise FlowError(f"{name} leg conductance falls with code")
        result[f"{name}_g0"] = float(g0)
        result[f"{name}_g1"] = float(g1)
        result[f"{name}_gh"] = float(np.mean(half - plain))
        fitted = g0 + g1 * codes
        result[f"{name}_residual_pct"] = float(np.max(np.abs(plain / fitted - 1)) * 100)
    # conductance = its value at VDDQ/2 times (1 + kv * (pad - VDDQ/2) / VDDQ)
    ratio = np.array([table[code][4] / table[code][1] for code in order])
    result["pu_kv"] = float(np.mean((ratio - 1) / (LOW_LEVEL - 0.5)))
    return result


def leg_point(setup, name, temp, vdd, vddq):
    header = header_at(setup, name, temp, vdd, vddq)
    text, cpu, _ = ngspice(setup.folder / name, "legs.sp", leg_deck(header, setup.netlist, vdd, vddq))
    setup.runs[name] = cpu
    return fit_leg(parse_legs(text, vddq))


# Reference ladder: the vref bench at the corner's VDDQ

def fit_vref(rows, vddq):
    """rows: (code, volts) -> fraction of VDDQ = f0 + f1 * code over codes 0..73."""
    table = {int(code): volts for code, volts in rows}
    missing = [code for code in range(VREF_TOP + 1) if code not in table]
    if missing:
        raise FlowError(f"the reference table lacks codes {missing[:6]}")
    codes = np.arange(VREF_TOP + 1, dtype=float)
    fraction = np.array([table[code] / vddq for code in range(VREF_TOP + 1)])
    f1, f0 = np.polyfit(codes, fraction, 1)
    if f1 <= 0:
        raise FlowError("the reference falls with code")
    return {"vref_f0": float(f0), "vref_f1": float(f1),
            "vref_residual_mv": float(np.max(np.abs(fraction - (f0 + f1 * codes))) * vddq * 1e3)}


def run_script(setup, name, command, extra=None):
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(setup.header)
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(setup.netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=setup.corner, SIGNOFF_VDD=str(setup.vdd),
                       SIGNOFF_VDDQ=str(setup.vddq), SIGNOFF_TEMP=str(setup.temp), **(extra or {}))
    with open(folder / "output.log", "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, env=environment, stdout=subprocess.PIPE, stderr=log, text=True)
        output = process.stdout.read()
        # wait4 gives this bench's own CPU time while other runs go on beside it
        _, status, usage = os.wait4(process.pid, 0)
        log.write(output)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise FlowError(f"block bench {name} failed (exit {code}); see {folder}/output.log")
    setup.runs[name] = usage.ru_utime + usage.ru_stime
    return folder, figures_of(output)


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    return found


def vref_point(setup):
    """The reference bench's DC deck alone (every code at the corner's VDDQ)."""
    import vref as vref_bench
    folder = setup.folder / "vref"
    folder.mkdir(parents=True, exist_ok=True)
    header = header_at(setup, "vref", setup.temp, setup.vdd, setup.vddq)
    (folder / "vref_header.spice").write_text(f".include {header}\n")
    (folder / "vref_cells.spice").write_text(f".include {setup.netlist}\n")
    (folder / "vref_params.spice").write_text(f".param vddq={setup.vddq}\n")
    shutil.copyfile(ROOT / "bench" / "vref_tb.sp", folder / "vref_tb.sp")
    try:
        output, _ = vref_bench.run_deck("vref_tb.sp", folder, "vref_dc.log")
        rows = vref_bench.parse_rows(output)
    except vref_bench.BenchError as error:
        raise FlowError(f"reference run: {error}") from None
    return fit_vref([(code, rows[code][0]) for code in rows], setup.vddq)


def slicer_point(setup):
    """Clock-to-Q at 20 mV, from the slicer bench at 70% of VDDQ."""
    _, found = run_script(setup, "slicer", [sys.executable, "bench/slicer.py"], {"SIGNOFF_INCM": "0.7"})
    if "resolve_ps" not in found or not 0 < found["resolve_ps"] < UI_PS:
        raise FlowError("the slicer bench printed no usable resolve_ps")
    return {"clk_to_q_ps": found["resolve_ps"]}


def offset_point(setup, incm):
    """The slicer bench's offset search at mismatch seeds 1 to OFFSET_SAMPLES, at the common mode incm (a
    fraction of VDDQ) -> mean and 3 sigma in volts, with each seed's offset."""
    _, found = run_script(setup, "slicer_offset", [sys.executable, "bench/slicer.py", "--offset", "--samples",
                                                  str(OFFSET_SAMPLES)], {"SIGNOFF_INCM": f"{incm:.4f}"})
    return offset_figures(found, incm)


def offset_figures(found, incm):
    """The offset samples' printed figures -> the model's offset inputs; a missing or unusable one is an error."""
    names = ["offset_mean_mv", "offset_3sigma_mv", "offset_samples"]
    names += [f"offset_seed{seed}_mv" for seed in range(1, OFFSET_SAMPLES + 1)]
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise FlowError(f"the slicer offset run printed no usable {', '.join(missing)}")
    if found["offset_samples"] != OFFSET_SAMPLES:
        raise FlowError(f"the slicer offset run took {found['offset_samples']:g} samples, not {OFFSET_SAMPLES}")
    seeds = {seed: found[f"offset_seed{seed}_mv"] * 1e-3 for seed in range(1, OFFSET_SAMPLES + 1)}
    if not 0 < found["offset_3sigma_mv"] < 100 or not all(abs(value) < 0.1 for value in seeds.values()):
        raise FlowError(f"the slicer offset run gave an implausible 3 sigma of {found['offset_3sigma_mv']:g} mV")
    return {"mean_v": found["offset_mean_mv"] * 1e-3, "three_sigma_v": found["offset_3sigma_mv"] * 1e-3,
            "incm": incm, "seeds": seeds}


def read_middle(model, pu_code):
    """The middle of the read swing as a fraction of VDDQ, where the trained reference settles."""
    return (model.vddq + model.low_v(pu_code)) / 2 / model.vddq


# Channel: the DRAM's read driver through the channel into the pad, the terminating legs and the slicers

def channel_deck(header, netlist, setup, pu_code, bits, lead, data_file):
    vdd, vddq = setup.vdd, setup.vddq
    levels = [1] * lead + bits + [1] * lead
    edge = 60.0
    points = [(0.0, vddq)]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            moment = 1000.0 + index * UI_PS
            points += [(moment - edge / 2, vddq * levels[index - 1]), (moment + edge / 2, vddq * levels[index])]
    source = "PWL(" + " ".join(f"{moment:.1f}p {value:.4g}" for moment, value in points) + ")"
    stop = 1000.0 + len(levels) * UI_PS
    trim = " ".join(f"p{bit}" for bit in range(6))
    lines = ["* model bench: read channel with the terminating legs", f".include {header}", f".include {netlist}",
             f".include {ROOT / 'spice' / 'pod_driver.sp'}", f".include {ROOT / 'channel' / 'channel.sp'}",
             f".include {ROOT / 'bench' / 'dram.sp'}", ".option klu",
             # time-step tolerance at twice the default, as the lane runs: a third less CPU, the pulse's
             # timing within 0.3 ps (note Model bench cost)
             ".option trtol=14",
             f"vvdd VDD 0 {vdd}", f"vvddq VDDQ 0 {vddq}", f"vhi hi 0 {vdd}", "vlo lo 0 0"]
    lines += [f"vp{bit} p{bit} 0 {vdd if (pu_code >> bit) & 1 else 0}" for bit in range(6)]
    # read termination: four pull-up legs, the half finger on, no write, on pod_driver's view for a read
    # with term4 (doc/notes/lane-driver-views.md)
    lines += [f"xterm lo lo hi lo lo {trim} {trim} hi dq_core VDD VDDQ 0 pod_driver_term4",
              "xpad dq dq_core VDDQ 0 pad_esd",
              f"cslicers dq_core 0 {SLICER_LOAD_F:.3g}",
              "xchannel dq dq_pin 0 channel",
              f"vsrc src 0 {source}", "vodt odt 0 0", "ven en 0 1",
              "xdram dq_pin src odt en VDDQ 0 dram_pin",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              "save v(dq) v(dq_core)", f"tran 2p {stop:.0f}p 0 10p",
              f"wrdata {data_file} v(dq) v(dq_core)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", 1000.0 + lead * UI_PS


def fit_pulse(time_ps, volts, bits, first_ps, taps=PULSE_AFTER_UI + PULSE_BEFORE_UI + 1):
    """Least-squares pulse response: at each phase of the UI, v = c + sum_m b[n - m] h_m for the bits
    whose source edges lie UI apart from first_ps. Returns (low, swing, h on a PULSE_STEP_PS grid from
    -PULSE_BEFORE_UI UI after the source edge, rms residual in V)."""
    time_ps, volts = np.asarray(time_ps, dtype=float), np.asarray(volts, dtype=float)
    bits = np.asarray(bits, dtype=float)
    count = len(bits)
    if count < 4 * taps:
        raise FlowError(f"{count} bits are too few for a {taps}-tap pulse fit")
    steps = int(round(UI_PS / PULSE_STEP_PS))
    rows = np.arange(taps + 1, count)
    design = np.column_stack([np.ones(len(rows))] + [bits[rows - m] for m in range(taps)])
    pulse = np.zeros((taps, steps))
    lows, residuals = [], []
    for phase in range(steps):
        moments = first_ps + (rows - PULSE_BEFORE_UI) * UI_PS + phase * PULSE_STEP_PS
        if moments[-1] > time_ps[-1] or moments[0] < time_ps[0]:
            raise FlowError("the channel run is shorter than its bits")
        sampled = np.interp(moments, time_ps, volts)
        solution, *_ = np.linalg.lstsq(design, sampled, rcond=None)
        lows.append(solution[0])
        pulse[:, phase] = solution[1:]
        residuals.append(sampled - design @ solution)
    swing = float(np.mean(pulse.sum(axis=0)))
    if not swing > 0:
        raise FlowError("the fitted pulse response has no swing")
    shape = (pulse / swing).reshape(-1)
    return float(np.mean(lows)), swing, shape, float(np.sqrt(np.mean(np.concatenate(residuals) ** 2)))


def step_crossing(shape):
    """Time in ps, from the start of the shape, at which the step response (running sum of the pulse
    over whole UIs) first reaches half the swing."""
    steps = int(round(UI_PS / PULSE_STEP_PS))
    step = np.array([shape[index::-steps].sum() for index in range(len(shape))])
    above = np.flatnonzero(step >= 0.5)
    if not len(above) or above[0] == 0:
        raise FlowError("the step response never crosses half the swing")
    k = above[0]
    return (k - 1 + (0.5 - step[k - 1]) / (step[k] - step[k - 1])) * PULSE_STEP_PS


def channel_point(setup, pu_code, swing):
    header = header_at(setup, "channel", setup.temp, setup.vdd, setup.vddq)
    bits = measure.prbs7(CHANNEL_BITS)
    lead = 8
    text, first = channel_deck(header, setup.netlist, setup, pu_code, bits, lead, "channel.txt")
    _, cpu, _ = ngspice(setup.folder / "channel", "channel.sp", text)
    setup.runs["channel"] = cpu
    data = measure.read_wrdata(setup.folder / "channel" / "channel.txt", ["v(dq)", "v(dq_core)"])
    time_ps = data["time"] * 1e12
    stream = [1] * lead + bits + [1] * lead
    start = first - lead * UI_PS
    _, _, pad_shape, _ = fit_pulse(time_ps, data["v(dq)"], stream, start)
    low, fitted_swing, shape, residual = fit_pulse(time_ps, data["v(dq_core)"], stream, start)
    # time zero of the model's pulse: the pad's own mid-swing crossing, as the strobe's at the pad
    pad_zero = step_crossing(pad_shape) - PULSE_BEFORE_UI * UI_PS
    # in units of the settled swing that the legs give, so the slow tail past the pulse's ten UI stays out
    shape = shape * fitted_swing / swing
    bit_starts = (first + np.arange(len(bits)) * UI_PS + pad_zero) * 1e-12
    eye, centre = measure.eye_height(data["time"], data["v(dq_core)"], bit_starts, bits, UI_PS * 1e-12, 0.55)
    return {"pulse": shape, "pulse_start_ps": -PULSE_BEFORE_UI * UI_PS - pad_zero, "channel_low_v": low,
            "channel_swing_v": fitted_swing, "settled_swing_v": swing, "channel_fit_rms_mv": residual * 1e3, "channel_eye_mv": eye * 1e3,
            "channel_eye_centre_ui": centre}


# Parameter file

GRID_NAMES = ("rx_ps", "duty_ps", "line_a_ps", "line_b_ps", "line_q_ps", "line_tau", "line_alpha", "master_ps",
              "train_rise_lo_ps", "train_rise_hi_ps", "train_duty_lo_ps", "train_duty_hi_ps", "train_lead_lo_ps",
              "train_lead_hi_ps", "train_early_lo_ps", "train_early_hi_ps", "train_late_lo_ps", "train_late_hi_ps",
              "train_edges", "pu_g0", "pu_g1", "pu_gh", "pu_kv", "pd_g0", "pd_g1", "pd_gh")
SCALAR_NAMES = ("temp_c_lo", "temp_c_hi", "vdd_lo", "vdd_hi", "vddq_lo", "vddq_hi", "vref_f0", "vref_f1",
                "dram_ohm", "overdrive_v", "noise_v", "clk_to_q_ps", "latency_cycles", "strobe_phase_ps",
                "pulse_start_ps", "pulse_step_ps", "pulse_count", "train_code_lo", "train_code_hi")


def write_params(path, params, comments=()):
    """Text parameter file: `name = value`, grid values and arrays as `name[index] = value`."""
    lines = [f"# {text}" for text in comments]
    for name, value in params.items():
        if isinstance(value, (list, tuple, np.ndarray)):
            lines += [f"{name}[{index}] = {float(item):.9g}" for index, item in enumerate(value)]
        else:
            lines.append(f"{name} = {float(value):.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """The parameter file back as a dict of numbers and lists; anything unparsed is an error."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read the parameter file: {error}") from None
    scalars, arrays = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([A-Za-z_][\w.]*)(?:\[(\d+)\])?\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", line)
        if not match:
            raise FlowError(f"{path} line {number} is not 'name = value': {line!r}")
        name, index, value = match[1], match[2], float(match[3])
        if index is None:
            if name in scalars:
                raise FlowError(f"{path} line {number} sets {name} a second time")
            scalars[name] = value
        else:
            arrays.setdefault(name, {})
            if int(index) in arrays[name]:
                raise FlowError(f"{path} line {number} sets {name}[{index}] a second time")
            arrays[name][int(index)] = value
    result = dict(scalars)
    for name, items in arrays.items():
        if sorted(items) != list(range(len(items))):
            raise FlowError(f"{path}: {name} has gaps in its indices")
        result[name] = [items[index] for index in range(len(items))]
    missing = [name for name in SCALAR_NAMES if name not in result]
    missing += [name for name in GRID_NAMES if len(result.get(name, [])) != 4]
    missing += [name for name in ("offset_v",) if len(result.get(name, [])) != DQ]
    if "pulse" not in result or len(result["pulse"]) != int(result.get("pulse_count", -1)):
        missing.append("pulse")
    if missing:
        raise FlowError(f"{path} lacks or has wrong sizes of: {', '.join(missing)}")
    return result


# Model equations, as model/dapod_model.sv writes them, for the comparison with the transistor lane

def weight(value, low, high):
    """Position of value between a grid axis's low and high values; an axis of one value weighs its one point."""
    return (value - low) / (high - low) if high > low else 0.0


class Model:
    def __init__(self, params, temp, vdd, vddq):
        self.p = params
        for value, low, high, name in ((temp, params["temp_c_lo"], params["temp_c_hi"], "temperature"),
                                       (vdd, params["vdd_lo"], params["vdd_hi"], "VDD"),
                                       (vddq, params["vddq_lo"], params["vddq_hi"], "VDDQ")):
            if not low - 1e-6 <= value <= high + 1e-6:
                raise FlowError(f"{name} {value} is outside the fitted grid {low} to {high}")
        self.temp, self.vdd, self.vddq = temp, vdd, vddq

    def _grid(self, name, supply, low, high):
        values = self.p[name]
        t = weight(self.temp, self.p["temp_c_lo"], self.p["temp_c_hi"])
        s = weight(supply, low, high)
        return ((1 - t) * (1 - s) * values[0] + (1 - t) * s * values[1] + t * (1 - s) * values[2]
                + t * s * values[3])

    def core(self, name):
        return self._grid(name, self.vdd, self.p["vdd_lo"], self.p["vdd_hi"])

    def io(self, name):
        return self._grid(name, self.vddq, self.p["vddq_lo"], self.p["vddq_hi"])

    def line_ps(self, code, trim):
        trim = min(max(trim, 0), TRIM_MAX)
        tau = self.core("line_tau")
        scale = ((1 + TRIM_MAX / tau) / (1 + trim / tau)) ** self.core("line_alpha")
        return (self.core("line_a_ps") + self.core("line_b_ps") * code + self.core("line_q_ps") * code ** 2) * scale

    def short_ps(self, code, trim):
        """Pad strobe crossing to the rise slicer's clock on a short burst after idle."""
        return self.core("rx_ps") + self.line_ps(code, trim)

    def train_term(self, name, code):
        """A train term, linear in code through its values at the two train codes."""
        low, high = self.p["train_code_lo"], self.p["train_code_hi"]
        at_low, at_high = self.core(f"train_{name}_lo_ps"), self.core(f"train_{name}_hi_ps")
        return at_low + (at_high - at_low) * (code - low) / (high - low)

    def strobe_ps(self, code, trim):
        """Pad strobe crossing to the rise slicer's clock, settled in a read train."""
        return self.short_ps(code, trim) + self.train_term("rise", code)

    def fall_ps(self, code, trim):
        return self.strobe_ps(code, trim) + self.train_term("duty", code)

    def edge_ps(self, code, trim, edge):
        """Sampling delay of a train's edge, counted from its first (the preamble's toggle rise): the
        settled rise or fall less the settling law's lead."""
        settled = self.strobe_ps(code, trim) if edge % 2 == 0 else self.fall_ps(code, trim)
        return settled - self.train_term("lead", code) * math.exp(-edge / self.core("train_edges"))

    def sample_window_ps(self, code, trim):
        """Earliest and latest sampling delay of a read train's data edges, both slicers: each settled
        instant widened by the train's early and late terms."""
        rise, fall = self.strobe_ps(code, trim), self.fall_ps(code, trim)
        return (min(rise, fall) - self.train_term("early", code), max(rise, fall) + self.train_term("late", code))

    def train_spread_ps(self, code, trim, first=2, count=2 * TRAIN_CYCLES):
        """Span of the sampling delays of a train's data edges, rise and fall together."""
        delays = [self.edge_ps(code, trim, edge) for edge in range(first, first + count)]
        return max(delays) - min(delays)

    def master_ps(self, code, trim):
        return self.core("master_ps") + self.line_ps(code, trim)

    def lock_trim(self):
        """The trim dly_cal settles at: the highest at which the master at code 160 reaches 2 UI."""
        for trim in range(TRIM_MAX, -1, -1):
            if self.master_ps(160, trim) >= 2 * UI_PS:
                return trim
        return 0

    def pull_up_ohm(self, code, half=1):
        return 1 / (self.io("pu_g0") + self.io("pu_g1") * code + self.io("pu_gh") * half)

    def pull_down_ohm(self, code, half=1):
        return 1 / (self.io("pd_g0") + self.io("pd_g1") * code + self.io("pd_gh") * half)

    def low_v(self, pu_code, half=1):
        """The DRAM's pull-down against four terminating legs, whose conductance falls with the pad
        voltage: a few fixed-point steps of v = VDDQ * 34 / (34 + R(v) / 4)."""
        level = self.vddq / 2
        for _ in range(6):
            conductance = (1 + self.io("pu_kv") * (level - self.vddq / 2) / self.vddq) / self.pull_up_ohm(pu_code, half)
            level = self.vddq * self.p["dram_ohm"] / (self.p["dram_ohm"] + 1 / (TERM_LEGS * conductance))
        return level

    def reference_v(self, code):
        return self.vddq * (self.p["vref_f0"] + self.p["vref_f1"] * min(code, VREF_TOP))

    def waveform(self, bits, pu_code, lead=8, half=1):
        """The DQ at the slicer input for the bits, with lead idle ones either side -> (time in s,
        volts, bit start times in s at the pad crossing): the high level less the pulse of each zero. The
        pulse is in units of the settled swing, so the part of a step that comes later than its ten UI is
        left out, as PRBS7's longest run of zeros is six bits."""
        stream = [1] * lead + list(bits) + [1] * lead
        pulse = np.asarray(self.p["pulse"], dtype=float)
        axis = self.p["pulse_start_ps"] + self.p["pulse_step_ps"] * np.arange(len(pulse))
        time_ps = np.arange(0.0, len(stream) * UI_PS, 1.0)
        level = np.ones_like(time_ps)
        for index, bit in enumerate(stream):
            if not bit:
                level -= np.interp(time_ps - index * UI_PS, axis, pulse, left=0.0, right=0.0)
        low = self.low_v(pu_code, half)
        starts = (lead + np.arange(len(bits))) * UI_PS
        return time_ps * 1e-12, low + (self.vddq - low) * level, starts * 1e-12


def read_figures(model, pu_code, vref_code, delay_code, trim, bits=None):
    """Eye height over 0.55 UI at the slicer input and the sampling margin of the rise and the fall slicer
    at the given codes, from the model's equations, measured as the lane measures its transistor waveform.
    margin_ui is the worse of the two slicers; sample_phase_ui is the rise slicer's."""
    bits = measure.prbs7(CHANNEL_BITS) if bits is None else bits
    time_s, volts, starts = model.waveform(bits, pu_code)
    eye, centre = measure.eye_height(time_s, volts, starts, bits, UI_PS * 1e-12, 0.55)
    threshold = model.reference_v(vref_code)
    result = {"eye_mv": eye * 1e3, "eye_centre_ui": centre}
    for slicer, delay in (("rise", model.strobe_ps(delay_code, trim)), ("fall", model.fall_ps(delay_code, trim))):
        phase = (delay % UI_PS) / UI_PS
        result[f"sample_phase_{slicer}_ui"] = phase
        result[f"margin_{slicer}_ui"] = sampling_margin(time_s, volts, starts, bits, threshold, phase)
    result["sample_phase_ui"] = result["sample_phase_rise_ui"]
    result["margin_ui"] = min(result["margin_rise_ui"], result["margin_fall_ui"])
    return result


def sampling_margin(time_s, volts, starts, bits, threshold, phase):
    """Distance in UI from the sampling phase (UI after the bit start at the pad) to the nearer edge of
    the eye at the threshold; negative outside the eye. The eye is found over a UI centred on it, so a
    sample near a bit boundary is judged against the nearer eye."""
    if not math.isfinite(phase):
        raise FlowError(f"sampling phase is not finite: {phase}")
    ui = UI_PS * 1e-12
    # first pass finds the eye centre, the second measures it with the bit window centred there
    _, centre = measure.eye_width(time_s, volts, starts, bits, ui, threshold)
    if centre is None:
        return -0.5
    shifted = np.asarray(starts) + (centre - 0.5) * ui
    width, middle = measure.eye_width(time_s, volts, shifted, bits, ui, threshold)
    if middle is None:
        return -0.5
    left = (centre - 0.5) + middle - width / ui / 2
    right = left + width / ui
    best = -1.0
    for wrap in (-1, 0, 1):
        at = phase + wrap
        best = max(best, min(at - left, right - at))
    return best


def agreement(model_eye_mv, lane_eye_mv, model_margin_ui, lane_margin_ui):
    """Model against transistors, in percent of the transistor figure."""
    for name, value in (("model eye", model_eye_mv), ("lane eye", lane_eye_mv),
                        ("model margin", model_margin_ui), ("lane margin", lane_margin_ui)):
        if value is None or not math.isfinite(value):
            raise FlowError(f"{name} is not a number: {value}")
    if lane_eye_mv <= 0 or lane_margin_ui <= 0:
        raise FlowError("the transistor eye or margin is closed, so no error in percent can be taken")
    return {"eye_error_pct": abs(model_eye_mv - lane_eye_mv) / lane_eye_mv * 100,
            "margin_error_pct": abs(model_margin_ui - lane_margin_ui) / lane_margin_ui * 100}


# Strobe path over the grid

# The first guess of the lock comes from the master at the strongest trim, this law (a power law near
# the fits of the second-cut line) and a slicer decision this long after the master's mid-rail; the
# search then steps from it on transistor decisions. Where no trim run so far lies SPAN_STEPS or more
# from the lock, one more runs WEAK_STEPS below it for the law's span.
GUESS_TAU = 0.5
GUESS_ALPHA = 0.45
GUESS_DECISION_PS = 50.0
WEAK_STEPS = 6
SPAN_STEPS = 3


def fit_trim(ratios):
    """ratios: {trim: line delay / line delay at trim 63} -> (tau, alpha, worst log error) of
    ((1 + 63/tau) / (1 + trim/tau)) ** alpha, the starving current's trim law."""
    if TRIM_MAX not in ratios or len(ratios) < 3:
        raise FlowError(f"the trim fit needs trim {TRIM_MAX} and two others, has {sorted(ratios)}")
    if any(not (value > 0 and math.isfinite(value)) for value in ratios.values()):
        raise FlowError(f"bad delay ratios {ratios}")
    best = None
    for tau in np.geomspace(0.5, 1e4, 600):
        x = np.array([math.log((1 + TRIM_MAX / tau) / (1 + trim / tau)) for trim in ratios])
        y = np.array([math.log(value) for value in ratios.values()])
        if not np.any(x):
            continue
        alpha = float(x @ y / (x @ x))
        error = float(np.max(np.abs(alpha * x - y)))
        if best is None or error < best[0]:
            best = (error, float(tau), alpha)
    if best is None or best[2] <= 0:
        raise FlowError(f"the delay does not grow as the trim falls: {ratios}")
    return best[1], best[2], best[0]


def trim_ratio(trim, tau, alpha):
    return ((1 + TRIM_MAX / tau) / (1 + min(max(trim, 0), TRIM_MAX) / tau)) ** alpha


def guess_lock(master, top, alpha=GUESS_ALPHA):
    """The strongest trim at which the master at code 160 reaches 2 UI by the guessed trim law."""
    for trim in range(TRIM_MAX, -1, -1):
        if master + GUESS_DECISION_PS + top * trim_ratio(trim, GUESS_TAU, alpha) >= 2 * UI_PS:
            return trim
    return 0


def guess_alpha(ratios):
    """The guessed law's exponent fitted to the measured ratios {trim: ratio} of the weaker trims, or the
    guess itself where there are none."""
    points = [(math.log(trim_ratio(trim, GUESS_TAU, 1.0)), math.log(ratio)) for trim, ratio in ratios.items()
              if trim < TRIM_MAX and ratio > 1]
    if not points:
        return GUESS_ALPHA
    return sum(x * y for x, y in points) / sum(x * x for x, _ in points)


def decision_master(top, tau, alpha, lock):
    """The master's fixed part at the slicers' decision: the model's master at code 160 reaches 2 UI
    halfway between the lock and the next stronger trim, where the transistor slicer flips."""
    return 2 * UI_PS - top * (trim_ratio(lock, tau, alpha) + trim_ratio(lock + 1, tau, alpha)) / 2


def strobe_point(setup, name, temp, vdd, vddq):
    """One grid point: the strobe path on short bursts at DELAY_CODES and the master at code 160, both at
    the strongest trim; then dly_cal's lock on the transistor master's decisions near a guess, and a
    weaker trim where the search's own runs lie too close to the lock, for the trim law. The model's master is placed at the slicers' decision, so that its lock
    is the transistor's. A weak trim whose master delay passes the master deck's window is left out."""
    fit = fit_line(delay_point(setup, name, temp, vdd, vddq, DELAY_CODES, TRIM_MAX))
    top = line_at(fit, 160)
    runs = {}

    def master(trim):
        if trim not in runs:
            runs[trim] = master_decision(setup, f"{name}_master_trim{trim}", temp, vdd, vddq, trim)
        return runs[trim]

    overhead = master(TRIM_MAX)[2] - top
    # each guess's run refines the law's exponent until a guess repeats; the search starts there
    guess = guess_lock(overhead, top)
    for _ in range(3):
        if guess in runs:
            break
        master(guess)
        guess = guess_lock(overhead, top, guess_alpha({trim: (delay - overhead) / top
                                                       for trim, (_, _, delay) in runs.items()}))
    lock, _ = lock_search(lambda trim: master(trim)[0], guess)
    skipped = 0
    if all(abs(trim - lock) < SPAN_STEPS for trim in runs if trim != TRIM_MAX):
        try:
            master(max(lock - WEAK_STEPS, 0))
        except FlowError as error:
            skipped = 1
            print(f"{error}: trim {max(lock - WEAK_STEPS, 0)} left out of the trim law", file=sys.stderr)
    ratios = {trim: (delay - overhead) / top for trim, (_, _, delay) in runs.items()}
    tau, alpha, residual = fit_trim(ratios)
    master_ps = decision_master(top, tau, alpha, lock)
    fit.update(master_ps=master_ps, master_midrail_ps=overhead, line_tau=tau, line_alpha=alpha,
               trim_residual=residual, trims_left_out=skipped, lock_trim=lock, master_runs=len(runs) + skipped)
    return fit


# Two codes span the ones that training uses at the three corners (DQ0 at codes 30 to 126); the train
# terms are linear in code between them
TRAIN_CODES = (40, 130)
TRAIN_NAMES = ("train_rise_lo_ps", "train_rise_hi_ps", "train_duty_lo_ps", "train_duty_hi_ps", "train_lead_lo_ps",
               "train_lead_hi_ps", "train_early_lo_ps", "train_early_hi_ps", "train_late_lo_ps", "train_late_hi_ps",
               "train_edges")


def train_law(short, trains):
    """The short-burst law short(code, trim) -> ps and read trains at the two TRAIN_CODES -> the train
    terms of the model at each code: the settled rise less the short-burst rise, the settled fall less
    the settled rise, the settling law's lead and how far the train's delays lie before and after the
    settled ones; and the settling law's edge count (their mean)."""
    by_code = {train["code"]: train for train in trains}
    if sorted(by_code) != sorted(TRAIN_CODES) or len(trains) != len(TRAIN_CODES):
        raise FlowError(f"the train terms need one train at each of codes {TRAIN_CODES}, have {sorted(by_code)}")
    law = {"train_edges": float(np.mean([train["edges"] for train in trains])),
           "spread_ps": max(train["spread_ps"] for train in trains),
           "residual_ps": max(train["residual_ps"] for train in trains)}
    for end, code in zip(("lo", "hi"), TRAIN_CODES):
        train = by_code[code]
        law[f"train_rise_{end}_ps"] = train["settled_rise_ps"] - short(code, train["trim"])
        law[f"train_duty_{end}_ps"] = train["settled_fall_ps"] - train["settled_rise_ps"]
        law[f"train_lead_{end}_ps"] = train["lead_ps"]
        law[f"train_early_{end}_ps"] = train["early_ps"]
        law[f"train_late_{end}_ps"] = train["late_ps"]
    return law


def transistor_lock(setup, results):
    """dly_cal's lock on the transistor master at the corner's own conditions: at a grid point that point's
    lock, else searched from the model's lock, which the grid points that the corner weighs give alone:
    (transistor lock, model lock or None at a grid point, decisions)."""
    point = grid_point(setup)
    if point is not None:
        t, s = point
        return {"trim": results[("strobe", t, s)]["lock_trim"], "model_trim": None, "decisions": {},
                "grid_point": 2 * t + s}
    model = Model(assemble(replace(setup, corner_only=True), results, None), setup.temp, setup.vdd, setup.vddq)
    start = model.lock_trim()
    lock, seen = lock_search(lambda trim: master_decision(setup, f"corner_master_trim{trim}", setup.temp, setup.vdd,
                                                          setup.vddq, trim)[0], start)
    return {"trim": lock, "model_trim": start, "decisions": seen}


# Fit over the grid, into the parameter file

# Runs at once, ngspice and the Verilator build alike (the lane asks for four)
JOBS = 3


def run_jobs(jobs, tasks):
    """tasks: {key: (priority, needs, work)}; work(done) -> result, where done holds the results of the
    tasks finished so far, those in needs among them. Starts each task once its needs are done, at most
    jobs at a time, the lowest priority first among those ready (in the given order on a tie). Returns
    {key: result}. After a failure nothing more starts; the first error is raised once the running tasks
    have ended."""
    if jobs < 1:
        raise FlowError(f"jobs must be at least 1, not {jobs}")
    unknown = sorted(str(need) for _, needs, _ in tasks.values() for need in needs if need not in tasks)
    if unknown:
        raise FlowError(f"tasks need unknown tasks: {', '.join(unknown)}")
    order = {key: index for index, key in enumerate(tasks)}
    waiting, running, done, failure = dict(tasks), {}, {}, None
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        while running or (waiting and failure is None):
            if failure is None:
                ready = sorted((entry[0], order[key], key) for key, entry in waiting.items()
                               if all(need in done for need in entry[1]))
                for _, _, key in ready[:jobs - len(running)]:
                    running[pool.submit(waiting.pop(key)[2], dict(done))] = key
            if not running:
                raise FlowError(f"tasks wait on each other: {', '.join(sorted(map(str, waiting)))}")
            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                key = running.pop(future)
                try:
                    done[key] = future.result()
                except Exception as error:  # noqa: BLE001 - raised again below, after the running tasks
                    failure = failure or error
    if failure is not None:
        raise failure
    return done


def grid_point(setup):
    """The grid point (t, s) at the corner's own temperature and supplies, or None."""
    grid = setup.grid()
    for t, s in setup.points():
        if (grid["temp"][t], grid["vdd"][s], grid["vddq"][s]) == (setup.temp, setup.vdd, setup.vddq):
            return t, s
    return None


def leg_model(setup, results):
    """The model's legs alone, from the leg runs: the termination code and read levels need no more."""
    return Model(dict(grid_params(setup), dram_ohm=DRAM_OHM, **leg_params(setup, results)), setup.temp, setup.vdd,
                 setup.vddq)


def characterise(setup, jobs=JOBS, extra=None):
    """Block runs and fits at the corner, with the tasks in extra run beside them: (parameters, results).
    The channel and slicer offset runs wait on the leg runs alone, and the read trains on the lock at the
    corner's own conditions, which at a grid point is that point's and off the grid needs the points that
    the corner weighs: the longest chain, those strobe points and the trains, starts first."""
    grid = setup.grid()
    points = setup.points()
    legs = tuple(("legs", t, s) for t, s in points)
    corner_point = grid_point(setup)
    # the grid points that the corner's own conditions weigh: the lock there, and so the trains, need no others
    weighed = replace(setup, corner_only=True).points()
    tasks = {}
    for t, s in points:
        temp = grid["temp"][t]
        tasks[("legs", t, s)] = (0, (), lambda done, t=t, s=s, temp=temp: leg_point(
            setup, f"legs_t{t}_s{s}", temp, grid["vdd"][1], grid["vddq"][s]))
    for t, s in points:
        temp = grid["temp"][t]
        first = 1 if (t, s) in weighed else 2
        tasks[("strobe", t, s)] = (first, (), lambda done, t=t, s=s, temp=temp: strobe_point(
            setup, f"strobe_t{t}_s{s}", temp, grid["vdd"][s], grid["vddq"][s]))
    # the channel run terminates with the code that ZQ would find at the corner's own conditions; the read
    # trains, at the corner's own conditions too, run at the trim that the transistor dly_cal locks to there
    lock_needs = tuple(("strobe", t, s) for t, s in weighed)
    if not corner_point:
        lock_needs += tuple(("legs", t, s) for t, s in weighed) + ("vref", "slicer")
    tasks["transistor_lock"] = (1, lock_needs, lambda done: transistor_lock(setup, done))
    for code in TRAIN_CODES:
        tasks[("train", code)] = (1, legs + ("transistor_lock",), lambda done, code=code: train_point(
            setup, f"train_c{code}", setup.temp, setup.vdd, setup.vddq, termination_code(leg_model(setup, done)),
            done["transistor_lock"]["trim"], code))
    tasks.update(extra or {})

    def channel(done):
        model = leg_model(setup, done)
        pu_code = termination_code(model)
        return dict(channel_point(setup, pu_code, setup.vddq - model.low_v(pu_code)), pu_code=pu_code)

    def offset(done):
        model = leg_model(setup, done)
        return offset_point(setup, read_middle(model, termination_code(model)))

    tasks["channel"] = (3, legs, channel)
    tasks["slicer_offset"] = (3, legs, offset)
    # short, and off the grid the lock search waits on them
    tasks["vref"] = (2 if corner_point else 1, (), lambda done: vref_point(setup))
    tasks["slicer"] = (2 if corner_point else 1, (), lambda done: slicer_point(setup))
    results = run_jobs(jobs, tasks)
    results["trains"] = [results.pop(("train", code)) for code in TRAIN_CODES]
    model = Model(assemble(setup, results, None), setup.temp, setup.vdd, setup.vddq)
    results["train"] = train_law(lambda code, trim: model.short_ps(code, trim), results["trains"])
    return assemble(setup, results, results["channel"]), results


LEG_NAMES = ("pu_g0", "pu_g1", "pu_gh", "pu_kv", "pd_g0", "pd_g1", "pd_gh")


def termination_code(model):
    return min(range(64), key=lambda code: abs(model.pull_up_ohm(code) - 240.0))


def grid_params(setup):
    """The fitted grid's temperatures and supplies, as the parameter file names them."""
    grid, (temps, supplies) = setup.grid(), setup.axes()
    return {"temp_c_lo": grid["temp"][temps[0]], "temp_c_hi": grid["temp"][temps[-1]],
            "vdd_lo": grid["vdd"][supplies[0]], "vdd_hi": grid["vdd"][supplies[-1]],
            "vddq_lo": grid["vddq"][supplies[0]], "vddq_hi": grid["vddq"][supplies[-1]]}


def leg_params(setup, results):
    """The legs' fitted terms over the grid, from the leg runs."""
    return {name: setup.over_grid(lambda t, s: results[("legs", t, s)][name]) for name in LEG_NAMES}


def assemble(setup, results, channel):
    params = grid_params(setup)
    for name in ("line_a_ps", "line_b_ps", "line_q_ps", "line_tau", "line_alpha", "master_ps", "master_midrail_ps",
                 "rx_ps", "duty_ps"):
        params[name] = setup.over_grid(lambda t, s: results[("strobe", t, s)][name])
    # the train terms are measured at the corner's own conditions and held over the grid
    if "train" in results:
        params.update(train_code_lo=TRAIN_CODES[0], train_code_hi=TRAIN_CODES[1])
        for name in TRAIN_NAMES:
            params[name] = [results["train"][name]] * 4
    params.update(leg_params(setup, results))
    params.update({key: results["vref"][key] for key in ("vref_f0", "vref_f1")})
    params.update(dram_ohm=DRAM_OHM, overdrive_v=OVERDRIVE_V, noise_v=NOISE_V, clk_to_q_ps=results["slicer"]["clk_to_q_ps"],
                  latency_cycles=LATENCY_CYCLES, strobe_phase_ps=STROBE_PHASE_PS,
                  temp_start_c=params["temp_c_lo"])
    if "slicer_offset" in results:
        offset = results["slicer_offset"]
        params["offset_v"] = [offset["mean_v"] + offset["three_sigma_v"] * sign for sign in OFFSET_PATTERN]
    elif channel is not None:
        raise FlowError("the parameters lack the slicer offset run")
    if channel is None:
        params.update(pulse_start_ps=0.0, pulse_step_ps=PULSE_STEP_PS, pulse_count=1, pulse=[1.0])
    else:
        params.update(pulse_start_ps=channel["pulse_start_ps"], pulse_step_ps=PULSE_STEP_PS,
                      pulse_count=len(channel["pulse"]), pulse=list(channel["pulse"]))
    return params


# Training and drift on the RTL

def rtl_sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise FlowError("rtl/ holds no SystemVerilog")
    package = [path for path in rtl if path.name == "dapod_pkg.sv"]
    return package + [path for path in rtl if path.name != "dapod_pkg.sv"] + [ROOT / name for name in MODEL_SOURCES]


# C++ at -O1: a quarter less build CPU than the default, the same drift log and run time
VERILATOR_CXX = ["-MAKEFLAGS", "OPT_FAST=-O1", "-MAKEFLAGS", "OPT_SLOW=-O0", "-MAKEFLAGS", "OPT_GLOBAL=-O1"]


def run_process(command, cwd, log):
    """One program to its end -> (exit status, its standard output, CPU seconds of it and its children);
    log gets the output and then the error stream."""
    errors = Path(str(log) + ".stderr")
    with open(log, "w") as output, open(errors, "w") as error_stream:
        code, cpu = run_timed(command, cwd, output, error_stream)
    text = Path(log).read_text()
    Path(log).write_text(text + errors.read_text())
    errors.unlink()
    return code, text, cpu


def build_bench(folder):
    """Verilator build of dapod_top around the model, under build/ (no -march=native)."""
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-O2",
               "--top-module", "drift_bench", "-Mdir", str(folder), "-o", "drift_bench"] + VERILATOR_CXX + \
        [str(path) for path in rtl_sources()]
    code, _, cpu = run_process(command, ROOT, folder / "build.log")
    if code != 0 or not (folder / "drift_bench").is_file():
        raise FlowError(f"the Verilator build failed; see {folder / 'build.log'}")
    return folder / "drift_bench", cpu


def run_drift(binary, params_path, folder, extra=()):
    command = [str(binary), f"+model_params={params_path}", "+model_quiet=1"] + list(extra)
    log = folder / "drift.log"
    code, output, cpu = run_process(command, folder, log)
    if code != 0:
        raise FlowError(f"the drift run failed (exit {code}); see {log}")
    return output, cpu


def parse_drift(text):
    """The drift bench's log -> trained codes per bit, the margin trace, wraps and the summary."""
    codes, bits, margins, wraps, statuses, summary = {}, {}, [], [], [], None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "codes" and fields[2] == "trained":
                codes = {"vref_code": int(fields[4]), "trim": int(fields[6]), "pu_code": int(fields[8]),
                         "pd_code": int(fields[10]), "codes_per_ui": int(fields[12])}
            elif fields[0] == "bit" and fields[2] == "trained":
                bits[int(fields[1])] = {"code": int(fields[4]), "slip": int(fields[6]), "offset": int(fields[8]),
                                        "from_fail": int(fields[10])}
            elif fields[0] == "margin":
                margins.append({"step": int(fields[1]), "where": fields[2], "temp": float(fields[4]),
                                "vdd": float(fields[6]), "vddq": float(fields[8]), "trim": int(fields[10]),
                                "worst": float(fields[12]), "bit": int(fields[14]),
                                "all": [float(value) for value in fields[16:]]})
            elif fields[0] == "wrap":
                wraps.append({"step": int(fields[1]), "bit": int(fields[3]), "from": int(fields[5]),
                              "to": int(fields[7]), "temp": float(fields[9]), "vdd": float(fields[11]),
                              "vddq": float(fields[13])})
            elif fields[0] == "status" and fields[2] == "maintenance":
                statuses.append({"step": int(fields[1]), "phase": int(fields[14]), "bit": int(fields[16])})
            elif fields[0] == "drift_result":
                values = dict(zip(fields[1::2], fields[2::2]))
                summary = {key: (value if key == "where" else float(value)) for key, value in values.items()}
        except (IndexError, ValueError):
            raise FlowError(f"garbled drift line: {line!r}") from None
    if summary is None:
        raise FlowError("the drift run printed no result")
    if summary.get("trained") != 1:
        return {"trained": 0, "codes": codes, "bits": bits, "margins": margins, "wraps": wraps, "summary": summary}
    if len(bits) != DQ or not codes:
        raise FlowError(f"the drift run gave trained codes for {len(bits)} of {DQ} bits")
    if not margins or any(len(entry["all"]) != DQ for entry in margins):
        raise FlowError("the drift run's margin lines are missing or short")
    if "failed" not in summary or summary["failed"] != len(statuses):
        raise FlowError("the drift run's count of failed maintenances does not match its status lines")
    return {"trained": 1, "codes": codes, "bits": bits, "margins": margins, "wraps": wraps, "statuses": statuses,
            "summary": summary}


def worst_margin(margins):
    """The lowest margin of any bit anywhere in the run, with where it happened (the first on a tie)."""
    if not margins:
        raise FlowError("no margins to take the worst of")
    worst = None
    for entry in margins:
        for bit, value in enumerate(entry["all"]):
            if not math.isfinite(value):
                raise FlowError(f"margin of bit {bit} at step {entry['step']} is not finite")
            if worst is None or value < worst[0]:
                worst = (value, bit, entry)
    value, bit, entry = worst
    return {"margin_ui": value, "bit": bit, "step": entry["step"], "where": entry["where"],
            "temp": entry["temp"], "vdd": entry["vdd"], "vddq": entry["vddq"]}


def parse_scan(text):
    """Scan lines -> {reference: {bit: [pass at delay codes 0, 4 .. 160]}}."""
    rows = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "scan":
            continue
        if len(fields) != 8 or not re.fullmatch(r"[01]{41}", fields[5]) or fields[7] != "1":
            raise FlowError(f"garbled or unfinished scan line: {line!r}")
        reference, bit = int(fields[1]), int(fields[3])
        rows.setdefault(reference, {})[bit] = [int(value) for value in reversed(fields[5])]
    if sorted(rows) != list(range(VREF_TOP + 1)) or any(sorted(row) != list(range(DQ)) for row in rows.values()):
        raise FlowError("the scan does not cover every reference code and bit")
    return rows


# The model bench

def build_folder(setup):
    if os.environ.get("SIGNOFF_DIR"):
        key = hashlib.sha1(str(setup.folder).encode()).hexdigest()[:10]
        return ROOT / "build" / "model" / f"verilator_{setup.corner}_{key}"
    return ROOT / "build" / "model" / setup.corner / "verilator"


def run(setup, jobs=JOBS, scan=False, given=None, drift_run=True):
    """The model bench at one corner: block runs and fits (or a given parameter file), training by the RTL
    on the model at the corner's own conditions (the lane's codes) and, unless drift_run is false, the drift
    run. The Verilator build runs beside the block runs. Returns the trained codes, the drift (None without
    it) and the figures."""
    if setup.corner_only and drift_run:
        raise FlowError("the drift run leaves the corner's own conditions, so it needs the whole grid")
    started = time.monotonic()
    build = {"verilator_build": (3, (), lambda done: build_bench(build_folder(setup)))}
    if given:
        params, results, params_path = read_params(given), None, Path(given).resolve()
        built = run_jobs(jobs, build)
    else:
        params, results = characterise(setup, jobs, build)
        built = results
        params_path = setup.folder / "model.params"
    binary, setup.runs["verilator_build"] = built.pop("verilator_build")
    if not given:
        write_params(params_path, params, [
        f"Dapod model parameters, corner {setup.corner}, fitted by bench/model_flow.py from block runs at this",
        f"corner ({corner_header.netlist_source(setup.netlist)}); grid index 2*t + s, t = 0 cold, 1 hot, s = 0 low supply, 1 high supply.",
        f"Slicer offsets are the mean of the slicer bench's offset over mismatch seeds 1 to {OFFSET_SAMPLES} plus "
        f"its 3 sigma in a fixed pattern, and the noise ({NOISE_V * 1e3:.0f} mV rms) an estimate."]
        + ([f"Fitted at the grid points that the corner's own conditions weigh, (t, s) in {setup.points()}; an axis "
            "of one value has the same low and high entries."] if setup.corner_only else []))
        read_params(params_path)

    # codes at the corner's own conditions, for the lane; beside it the drift run from 0 degC at nominal supply
    corner_args = [f"+drift_start_c={setup.temp}", f"+drift_vdd={setup.vdd}", f"+drift_vddq={setup.vddq}",
                   "+drift_train_only"] + (["+drift_scan"] if scan else [])
    drift_args = [f"+drift_vdd={NOMINAL['vdd']}", f"+drift_vddq={NOMINAL['vddq']}"]

    def training(name, arguments):
        folder = setup.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        text, setup.runs[name] = run_drift(binary, params_path, folder, arguments)
        return text

    tasks = {"corner_training": (0, (), lambda done: training("corner_training", corner_args))}
    if drift_run:
        tasks["drift"] = (0, (), lambda done: training("drift", drift_args))
    logs = run_jobs(jobs, tasks)
    corner = parse_drift(logs["corner_training"])
    corner["scan"] = parse_scan(logs["corner_training"]) if scan else None
    drift = parse_drift(logs["drift"]) if drift_run else None
    return {"params": params, "params_path": params_path, "results": results, "corner": corner,
            "drift": drift, "wall_seconds": time.monotonic() - started}


def figures(setup, outcome):
    """The printed figures of the model bench."""
    params, results, corner, drift = outcome["params"], outcome["results"], outcome["corner"], outcome["drift"]
    model = Model(params, setup.temp, setup.vdd, setup.vddq)
    lock = model.lock_trim()
    per_ui = UI_PS / (model.line_ps(1, lock) - model.line_ps(0, lock))
    found = {} if results is None else {
        "fit_rx_ps": model.core("rx_ps"),
        "fit_master_ps": model.core("master_ps"),
        "fit_duty_ps": model.core("duty_ps"),
        "fit_lock_trim": lock,
        "fit_step_ps": model.line_ps(1, lock) - model.line_ps(0, lock),
        "fit_codes_per_ui": per_ui,
        "fit_range_ui": (model.line_ps(160, lock) - model.line_ps(0, lock)) / UI_PS,
        "fit_insertion_ps": model.strobe_ps(0, lock),
        "fit_line_residual_ps": max(results[("strobe", t, s)]["line_residual_ps"] for t, s in setup.points()),
        "fit_trim_residual": max(results[("strobe", t, s)]["trim_residual"] for t, s in setup.points()),
        "fit_trims_left_out": sum(results[("strobe", t, s)]["trims_left_out"] for t, s in setup.points()),
        "fit_master_runs": sum(results[("strobe", t, s)]["master_runs"] for t, s in setup.points()),
        "fit_master_decision_ps": model.core("master_ps") - model.core("master_midrail_ps"),
        "transistor_lock_trim": results["transistor_lock"]["trim"],
        "lock_step_error": lock - results["transistor_lock"]["trim"],
        "train_trim": results["trains"][0]["trim"],
        "cpu_strobe_path_s": sum(cpu for name, cpu in setup.runs.items()
                                 if name.startswith(("strobe_", "train_", "corner_master_"))),
        "fit_train_edges": model.core("train_edges"),
        "train_spread_ps": results["train"]["spread_ps"],
        "fit_train_residual_ps": results["train"]["residual_ps"],
        "fit_leg_pu_ohm_code32": model.pull_up_ohm(32, 0),
        "fit_leg_pd_ohm_code32": model.pull_down_ohm(32, 0),
        "fit_leg_residual_pct": max(max(results[("legs", t, s)]["pu_residual_pct"],
                                        results[("legs", t, s)]["pd_residual_pct"]) for t, s in setup.points()),
        "fit_vref_bottom_pct": params["vref_f0"] * 100,
        "fit_vref_step_pct": params["vref_f1"] * 100,
        "fit_vref_residual_mv": results["vref"]["vref_residual_mv"],
        "fit_clk_to_q_ps": params["clk_to_q_ps"],
        "fit_slicer_offset_mean_mv": results["slicer_offset"]["mean_v"] * 1e3,
        "fit_slicer_offset_3sigma_mv": results["slicer_offset"]["three_sigma_v"] * 1e3,
        "fit_slicer_offset_incm_pct": results["slicer_offset"]["incm"] * 100,
        "fit_slicer_offset_samples": len(results["slicer_offset"]["seeds"]),
        "fit_slicer_offset_seed_first": min(results["slicer_offset"]["seeds"]),
        "fit_slicer_offset_seed_last": max(results["slicer_offset"]["seeds"]),
        "fit_pulse_rms_mv": results["channel"]["channel_fit_rms_mv"],
        "fit_pulse_sum": float(np.sum(results["channel"]["pulse"]) / (UI_PS / PULSE_STEP_PS)),
        "channel_eye_mv": results["channel"]["channel_eye_mv"],
    }
    if results is not None:
        for seed, offset in results["slicer_offset"]["seeds"].items():
            found[f"fit_slicer_offset_seed{seed}_mv"] = offset * 1e3
        for t, s in setup.points():
            strobe = results[("strobe", t, s)]
            found.update({f"grid_t{t}_s{s}_lock_trim": strobe["lock_trim"],
                          f"grid_t{t}_s{s}_master_decision_ps": strobe["master_ps"] - strobe["master_midrail_ps"]})
        for train in results["trains"]:
            code, trim = train["code"], train["trim"]
            early, late = model.sample_window_ps(code, trim)
            found.update({f"train_c{code}_settled_rise_ps": train["settled_rise_ps"],
                          f"train_c{code}_settled_fall_ps": train["settled_fall_ps"],
                          f"train_c{code}_first_rise_ps": train["first_rise_ps"],
                          f"train_c{code}_spread_ps": train["spread_ps"],
                          f"train_c{code}_lead_ps": train["lead_ps"],
                          f"train_c{code}_edges": train["edges"],
                          f"train_c{code}_offset_ps": train["settled_rise_ps"] - model.short_ps(code, trim),
                          f"fit_train_c{code}_settled_rise_ps": model.strobe_ps(code, trim),
                          f"fit_train_c{code}_settled_fall_ps": model.fall_ps(code, trim),
                          f"train_c{code}_early_ps": train["early_ps"],
                          f"train_c{code}_late_ps": train["late_ps"],
                          f"fit_train_c{code}_spread_ps": model.train_spread_ps(code, trim),
                          f"fit_train_c{code}_window_ps": late - early})
    if corner["trained"]:
        codes, bit0 = corner["codes"], corner["bits"][0]
        read = read_figures(model, codes["pu_code"], codes["vref_code"], bit0["code"], codes["trim"])
        found.update({"eye_mv": read["eye_mv"], "margin_dq0_ui": read["margin_ui"],
                      "sample_phase_dq0_ui": read["sample_phase_ui"],
                      "margin_rise_dq0_ui": read["margin_rise_ui"], "margin_fall_dq0_ui": read["margin_fall_ui"],
                      "sample_phase_rise_dq0_ui": read["sample_phase_rise_ui"],
                      "sample_phase_fall_dq0_ui": read["sample_phase_fall_ui"],
                      "reference_pct": model.reference_v(codes["vref_code"]) / setup.vddq * 100, "trained_at_corner": 1,
                      "vref_code": codes["vref_code"], "trim": codes["trim"], "pu_code": codes["pu_code"],
                      "pd_code": codes["pd_code"], "codes_per_ui": codes["codes_per_ui"]})
        for bit, entry in sorted(corner["bits"].items()):
            found[f"dly_code_{bit}"] = entry["code"]
    else:
        found["trained_at_corner"] = 0
    if drift is not None and drift["trained"]:
        worst = worst_margin(drift["margins"])
        found.update({"strobe_margin_ui": worst["margin_ui"], "strobe_margin_bit": worst["bit"],
                      "strobe_margin_step": worst["step"], "strobe_margin_temp_c": worst["temp"],
                      "strobe_margin_vdd": worst["vdd"], "strobe_margin_vddq": worst["vddq"],
                      "drift_trained_margin_ui": min(drift["margins"][0]["all"]),
                      "drift_steps": drift["summary"]["steps"],
                      "drift_steps_with_fail_flag": drift["summary"]["failed"],
                      "wraps": len(drift["wraps"]), "drift_prbs_errors": drift["summary"]["prbs_errors"]})
    return found


def report(setup, found, outcome):
    drift = outcome["drift"] or {"wraps": [], "margins": []}
    for wrap in drift["wraps"]:
        after = [entry for entry in drift["margins"] if entry["step"] == wrap["step"] and entry["where"] == "after"]
        margin = after[0]["all"][wrap["bit"]] if after else float("nan")
        print(f"wrap at step {wrap['step']}: bit {wrap['bit']} code {wrap['from']} to {wrap['to']} at "
              f"{wrap['temp']:.1f} C, VDD {wrap['vdd']:.3f} V, VDDQ {wrap['vddq']:.3f} V; margin after {margin:.3f} UI")
    statuses = drift.get("statuses", [])
    if statuses:
        first = statuses[0]
        print(f"maintenance {first['step']} ended with train_fail (phase {first['phase']}, bit {first['bit']}); "
              f"{len(statuses)} maintenances ended with it set; the run went on with the codes the logic kept")
    if "strobe_margin_ui" in found:
        print(f"worst strobe-to-edge margin {found['strobe_margin_ui']:.3f} UI on bit {found['strobe_margin_bit']} "
              f"at drift step {found['strobe_margin_step']} ({found['strobe_margin_temp_c']:.1f} C, "
              f"VDD {found['strobe_margin_vdd']:.3f} V, VDDQ {found['strobe_margin_vddq']:.3f} V), model")
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, cpu in setup.runs.items():
        print(f"cpu_{name}_s = {cpu:.1f}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cpu_s = {children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"wall_seconds = {outcome['wall_seconds']:.1f}")




# For the transistor lane (bench/lane.py): one script serves bench model and bench lane

def bench_for_lane(corner, vdd, vddq, temp, header, netlist, folder, jobs=JOBS):
    """Runs the model bench inside the lane's run folder and prints its figures. Returns the trained
    codes at the corner (training at the corner's own temperature and supplies), per bit, with the
    model's figures and everything compare_with_lane needs."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    fixed = folder / "model_cells.spice"
    fixed.write_text(restore_ports(Path(netlist).read_text()))
    setup = Setup(corner=corner, vdd=vdd, vddq=vddq, temp=temp, header=Path(header).read_text(),
                  netlist=fixed, folder=folder, corner_only=True)
    # the lane needs the corner's codes only, so the grid points that weigh nothing there and the drift run
    # are the model bench's
    outcome = run(setup, jobs, drift_run=False)
    found = figures(setup, outcome)
    report(setup, found, outcome)
    corner_run = outcome["corner"]
    if not corner_run["trained"]:
        raise FlowError("training on the model at the corner did not finish")
    bits = corner_run["bits"]
    codes = dict(corner_run["codes"])
    codes.update(dly_code=[bits[bit]["code"] for bit in range(DQ)], slip=[bits[bit]["slip"] for bit in range(DQ)],
                 offset=[bits[bit]["offset"] for bit in range(DQ)])
    return {"codes": codes, "figures": found, "params_path": outcome["params_path"], "params": outcome["params"],
            "outcome": outcome}


def compare_with_lane(params, temp, vdd, vddq, codes, time_s, volts, starts, bits, threshold, sample_phase,
                      fall_phase=None):
    """Model against the transistor lane at the lane's codes and corner. time_s, volts: the slicer input of
    the lane's read; starts: its bits' strobe crossings at the pad; threshold: its reference in volts;
    sample_phase, fall_phase: its rise and fall slicer clocks after their pad crossings, in UI (modulo one).
    Returns the model's and the lane's eye height over 0.55 UI and each slicer's sampling margin for DQ0,
    the margin error in percent for each slicer and margin_error_pct as the worse slicer's. Both slicers
    take the same input, so the eye and its error are one figure for both. Without fall_phase the rise
    slicer alone is compared."""
    model = Model(params, temp, vdd, vddq)
    mine = read_figures(model, codes["pu_code"], codes["vref_code"], codes["dly_code"][0], codes["trim"],
                        list(bits))
    lane_eye, _ = measure.eye_height(time_s, volts, starts, bits, UI_PS * 1e-12, 0.55)
    phases = {"rise": sample_phase} if fall_phase is None else {"rise": sample_phase, "fall": fall_phase}
    result = {"model_eye_mv": mine["eye_mv"], "lane_eye_mv": lane_eye * 1e3}
    for slicer, phase in phases.items():
        lane_margin = sampling_margin(time_s, volts, starts, bits, threshold, phase)
        errors = agreement(mine["eye_mv"], lane_eye * 1e3, mine[f"margin_{slicer}_ui"], lane_margin)
        result.update({f"model_sample_phase_{slicer}_ui": mine[f"sample_phase_{slicer}_ui"],
                       f"lane_sample_phase_{slicer}_ui": phase,
                       f"model_margin_{slicer}_ui": mine[f"margin_{slicer}_ui"], f"lane_margin_{slicer}_ui": lane_margin,
                       f"margin_error_{slicer}_pct": errors["margin_error_pct"], "eye_error_pct": errors["eye_error_pct"]})
    result["model_sample_phase_ui"] = mine["sample_phase_rise_ui"]
    result["model_margin_ui"] = min(result[f"model_margin_{slicer}_ui"] for slicer in phases)
    result["lane_margin_ui"] = min(result[f"lane_margin_{slicer}_ui"] for slicer in phases)
    result["margin_error_pct"] = max(result[f"margin_error_{slicer}_pct"] for slicer in phases)
    return result


# Plots and the printed map

FITTED = "behavioural model fitted to schematic block runs"


def training_trace(drift, corner, path, source=FITTED):
    """Worst and per-bit margin through the drift run, with temperature, supply steps and wraps."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    entries = drift["margins"]
    x = np.arange(len(entries)) / 2
    figure, (top, bottom) = plot.subplots(2, 1, figsize=(7.0, 5.2), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for bit in range(DQ):
        top.plot(x, [entry["all"][bit] for entry in entries], linewidth=0.6, alpha=0.6, label=f"DQ{bit}")
    top.plot(x, [entry["worst"] for entry in entries], color="black", linewidth=1.2, label="worst bit")
    top.axhline(0.17, color="tab:red", linestyle="--", linewidth=1.0, label="0.17 UI row")
    for wrap in drift["wraps"]:
        top.axvline(wrap["step"], color="tab:gray", linestyle=":", linewidth=0.8)
    for failed in drift.get("statuses", []):
        top.axvline(failed["step"], color="tab:red", linestyle=":", linewidth=0.8)
    top.set_ylabel("strobe-to-edge margin (UI)")
    worst = worst_margin(entries)
    top.set_title(f"Drift run on the model, corner {corner}: worst {worst['margin_ui']:.3f} UI (bit "
                  f"{worst['bit']}, step {worst['step']}), {len(drift['wraps'])} wraps, "
                  f"{len(drift.get('statuses', []))} maintenances ending with train_fail set (red)\n"
                  f"{source}, trained by rtl/; bench/model_flow.py", fontsize=8)
    top.legend(fontsize=6, ncol=5, loc="lower left")
    top.grid(alpha=0.3)
    bottom.plot(x, [entry["temp"] for entry in entries], color="tab:orange")
    bottom.set_ylabel("temperature (C)")
    twin = bottom.twinx()
    twin.plot(x, [entry["vdd"] for entry in entries], color="tab:blue", label="VDD")
    twin.plot(x, [entry["vddq"] for entry in entries], color="tab:green", label="VDDQ")
    twin.set_ylabel("supply (V)")
    twin.legend(fontsize=7, loc="center right")
    bottom.set_xlabel("maintenance (short ZQ, re-trim step, re-centring)")
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def print_map(scan):
    """Reference code against delay code: the number of bits that pass, '.' for none."""
    print("margin map (model, rtl/ margin scan): rows reference code, columns delay code 0, 4 .. 160; "
          "digit = bits passing of 8")
    for reference in sorted(scan, reverse=True):
        counts = [sum(scan[reference][bit][column] for bit in range(DQ)) for column in range(41)]
        print(f"{reference:3d} " + "".join("." if count == 0 else str(count) for count in counts))


def margin_map(scan, corner_run, corner, path, source=FITTED):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    counts = np.array([[sum(scan[reference][bit][column] for bit in range(DQ)) for column in range(41)]
                       for reference in range(VREF_TOP + 1)])
    figure, axes = plot.subplots(figsize=(7.0, 4.6), dpi=100)
    image = axes.imshow(counts, origin="lower", aspect="auto", cmap="viridis", vmin=0, vmax=DQ,
                        extent=(-2, 162, -0.5, VREF_TOP + 0.5))
    figure.colorbar(image, ax=axes, label="bits passing")
    codes = corner_run["codes"]
    for bit, entry in corner_run["bits"].items():
        axes.plot(entry["code"], codes["vref_code"], "r+", markersize=6)
    axes.set_xlabel("delay code")
    axes.set_ylabel("reference code")
    axes.set_title(f"Margin map of the byte on the model, corner {corner}: rtl/ margin scan after training\n"
                   f"(+ trained codes; {source}; bench/model_flow.py)", fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)


def parameter_source(path):
    """How a given parameter file was made, from its first comment line, for the plots' titles."""
    first = Path(path).read_text().splitlines()[0] if Path(path).stat().st_size else ""
    match = re.match(r"# Dapod model parameters, corner (\w+), fitted by bench/model_flow.py", first)
    if match:
        return f"{FITTED} at {match[1]} (an earlier run's parameter file)"
    return f"behavioural model with {Path(path).name}, not a fit"


def model_bench(corner="tt", jobs=JOBS, trace=None, scan=None, params=None):
    """Bench `model`: under signoff from its environment, else standalone at the corner. Returns the exit
    status."""
    try:
        setup = from_signoff() if os.environ.get("SIGNOFF_HEADER") else standalone(corner)
        print(f"model bench at corner {setup.corner}: block runs on {corner_header.netlist_source(setup.netlist)} "
              f"over {setup.grid()}; model, training by rtl/ and drift run")
        if params:
            print(f"parameters from {params}, not from block runs at this corner")
        outcome = run(setup, jobs, scan=bool(scan), given=params)
        found = figures(setup, outcome)
        report(setup, found, outcome)
        source = FITTED if not params else parameter_source(params)
        if trace and outcome["drift"]["trained"]:
            training_trace(outcome["drift"], setup.corner, trace, source)
        if scan and outcome["corner"]["trained"]:
            print_map(outcome["corner"]["scan"])
            margin_map(outcome["corner"]["scan"], outcome["corner"], setup.corner, scan, source)
    except (FlowError, measure.MeasureError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    if not outcome["corner"]["trained"] or not outcome["drift"]["trained"]:
        print("model bench failed: training on the model did not finish, so there is no margin", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="standalone corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--jobs", type=int, default=JOBS, help="runs at once")
    parser.add_argument("--trace", default=None, help="draw the drift run's margin trace into this PNG")
    parser.add_argument("--scan", default=None, help="print the margin map and draw it into this PNG")
    parser.add_argument("--params", default=None, help="use this parameter file instead of the block runs")
    args = parser.parse_args()
    return model_bench(args.corner, args.jobs, args.trace, args.scan, args.params)


if __name__ == "__main__":
    sys.exit(main())
