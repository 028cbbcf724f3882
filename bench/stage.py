#!/usr/bin/env python3
"""Delay stage bench: one dly_stage loaded as in the line. By default at the starving current that makes
the stage at its top code a quarter UI, as the master holds it: its fixed load k, unit delay, current
sensitivity and the starving devices' saturation margin. With --step, biased by dly_bias at its trim of
least current: the delay each unit adds, every unit stepped in one transient (bench stage)."""
import argparse
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

from delay import BenchError, crossings, edges, read_columns, standalone_inputs  # noqa: E402
from netlist_text import restore_ports  # noqa: E402
from processes import run_timed  # noqa: E402

TEMPLATE = ROOT / "bench" / "stage_tb.sp"
CELLS = ("dly_stage",)
BIAS_CELL = "dly_bias"
UNITS = 20
STAGES = 8
CODES = 160
MIRROR = 8
UI_PS = 625.0
TARGET_PS = UI_PS / 4
EDGE_PS = 60.0
FIRST_PS = 1000.0
CURRENT_STEP = 1.02
START_CURRENT = 500e-6
PMOS = "@m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt"
NMOS = "@m.xdut.xmnb.msky130_fd_pr__nfet_01v8"
NODES = ("stage_in", "stage_out")
PROBES = (f"{PMOS}[vds]", f"{PMOS}[vdsat]", f"{NMOS}[vds]", f"{NMOS}[vdsat]")
# step run: dly_bias's trim of least current; each slot a select change, then two pulses. The edges are a
# clock period apart: at 1 UI the stage at this trim does not finish its swing above about 12 units at ss.
TRIM_BITS = 6
STEP_TRIM = 0
STEP_LEAD_PS = 400.0
STEP_EDGES = 4
STEP_SPACING_PS = 2 * UI_PS
STEP_BOUND_PS = 1500.0
STEP_MAX_STEP_PS = 20.0
SELECT_RAMP_PS = 100.0
STEP_NODES = ("stage_in", "stage_out", "next_out")


def source_edges():
    return [FIRST_PS + n * UI_PS for n in range(4)]


def source(vdd):
    points = [(0.0, 0.0)]
    level = 0.0
    for edge in source_edges():
        target = vdd if level == 0.0 else 0.0
        points += [(edge, level), (edge + EDGE_PS, target)]
        level = target
    return "Vsrc src 0 PWL(" + " ".join(f"{t:.0f}p {v}" for t, v in points) + ")"


def stage_line(name, node_in, node_out, selects):
    return (f"X{name} {node_in} {node_out}\n+ " + " ".join(selects[:10]) + "\n+ " + " ".join(selects[10:])
            + "\n+ bias_p bias_n VDD VSS dly_stage")


def fixed_selects(code):
    return ["VDD" if unit < code else "VSS" for unit in range(UNITS)]


def control(data_file):
    vectors = " ".join(f"v({node})" for node in NODES) + " " + " ".join(PROBES)
    stop = source_edges()[-1] + UI_PS
    return "\n".join([".control", "set num_threads=1", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
                      f"save {vectors}", f"tran 1p {stop:.0f}p 0 5p", f"wrdata {data_file} {vectors}",
                      "quit", ".endc"])


def fill(fills):
    text = TEMPLATE.read_text()
    for marker, value in fills.items():
        if marker not in text:
            raise BenchError(f"testbench template has no '{marker}' line")
        text = text.replace(marker, value)
    return text


def deck(header, netlist, vdd, code, current, data_file):
    selects = fixed_selects(code)
    return fill({
        "* @HEADER": f".include {header}",
        "* @NETLIST": f".include {netlist}",
        "* @PARAMS": f".param vdd_supply={vdd} iref={current:.6e}",
        "* @BIAS": "Xbias bias_p bias_n VDD VSS mirror_bias",
        "* @SOURCE": source(vdd),
        "* @STAGES": "\n".join([stage_line("prev", "drive", "stage_in", selects),
                                stage_line("dut", "stage_in", "stage_out", selects),
                                stage_line("next", "stage_out", "next_out", selects)]),
        "* @TAIL": stage_line("tail", "next_out", "tail_out", selects),
        "* @SELECTS": "",
        "* @CONTROL": control(data_file),
    })


def stage_delays(waves, vdd):
    """Delays in ps of the stage under test on the second input pulse: (falling output, rising output),
    and the starving devices' least saturation margin in V over each ramp: (PMOS on the rise, NMOS on the fall)."""
    times = waves["time"]
    stop = (source_edges()[-1] + UI_PS) * 1e-12
    band = 0.2 * vdd
    inputs = edges(crossings(times, waves["v(stage_in)"], vdd / 2, band, 0.0, stop), [1, -1, 1, -1])
    outputs = edges(crossings(times, waves["v(stage_out)"], vdd / 2, band, 0.0, stop), [-1, 1, -1, 1])
    delays = [(o - i) * 1e12 for o, i in zip(outputs, inputs)]
    if min(delays) <= 0:
        raise BenchError("an output edge comes before its input edge")
    # the ramp: from the output's first tenth of swing to its mid-rail crossing
    out = waves["v(stage_out)"]
    margins = []
    for index, device, moved in ((3, PMOS, lambda v: v >= 0.1 * vdd), (2, NMOS, lambda v: v <= 0.9 * vdd)):
        begin = next((t for t, v in zip(times, out) if t >= inputs[index] and moved(v)), None)
        vds, vdsat = waves[f"{device}[vds]"], waves[f"{device}[vdsat]"]
        window = [abs(vds[n]) - abs(vdsat[n]) for n, t in enumerate(times)
                  if begin is not None and begin <= t <= outputs[index]]
        if not window:
            raise BenchError("no time point inside a ramp")
        margins.append(min(window))
    return delays[2], delays[3], margins[0], margins[1]


def simulate(run_dir, header, netlist, vdd, code, current, tag):
    data = run_dir / f"stage_{tag}.data"
    data.unlink(missing_ok=True)
    path = run_dir / f"stage_{tag}.sp"
    path.write_text(deck(header, netlist, vdd, code, current, data.name))
    result = subprocess.run(["ngspice", "-b", path.name], capture_output=True, text=True, cwd=run_dir)
    log = result.stdout + result.stderr
    (run_dir / f"stage_{tag}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode})")
    if re.search(r"^\s*Error|timestep too small|singular matrix", log, re.I | re.M):
        raise BenchError(f"the simulation failed in {path}, see {path.stem}.log")
    waves = read_columns(data, [f"v({node})" for node in NODES] + list(PROBES))
    return stage_delays(waves, vdd)


def mean_delay(result):
    return (result[0] + result[1]) / 2


def next_current(points, target):
    """Current for the target delay from the last two (current, delay) points, delay taken as a power of current."""
    (i0, d0), (i1, d1) = points[-2], points[-1]
    if not (i0 > 0 and i1 > 0 and d0 > 0 and d1 > 0) or i0 == i1 or d0 == d1:
        raise BenchError(f"cannot fit the delay against current from {points[-2:]}")
    slope = math.log(d1 / d0) / math.log(i1 / i0)
    if slope >= 0:
        raise BenchError(f"the delay does not fall with current ({points[-2:]})")
    return i1 * (target / d1) ** (1 / slope)


def sensitivity(delay_low_current, delay_high_current, step=CURRENT_STEP):
    """Percent of delay per percent of current, from delays at current/step and current*step."""
    if not (delay_low_current > 0 and delay_high_current > 0):
        raise BenchError(f"current sensitivity needs two positive delays, got {delay_low_current}, {delay_high_current}")
    return math.log(delay_low_current / delay_high_current) / math.log(step * step)


def figures(current, zero, top, zero_low, zero_high, top_low, top_high):
    """Stage figures; each delay argument is a stage_delays result."""
    top_delay, zero_delay = mean_delay(top), mean_delay(zero)
    unit = (top_delay - zero_delay) / UNITS
    if not unit > 0:
        raise BenchError(f"units add no delay: {zero_delay:.1f} ps at code 0, {top_delay:.1f} ps at the top")
    k = STAGES * zero_delay / unit
    return {
        "iref_ua": current * 1e6,
        "current_ma": MIRROR * current * 1e3,
        "delay_top_ps": top_delay,
        "delay_zero_ps": zero_delay,
        "rise_fall_top_ps": abs(top[1] - top[0]),
        "unit_ps": unit,
        "k_units": k,
        "sens_zero": sensitivity(mean_delay(zero_low), mean_delay(zero_high)),
        "sens_top": sensitivity(mean_delay(top_low), mean_delay(top_high)),
        "sat_margin_p_mv": 1e3 * min(zero[2], top[2]),
        "sat_margin_n_mv": 1e3 * min(zero[3], top[3]),
        "line_step_ps": 2 * UI_PS / (CODES + k),
        "line_range_ui": 2 * CODES / (CODES + k),
        "line_zero_ps": STAGES * zero_delay,
    }


def crossed_header(run_dir, corner, temp, vdd, passives, corner_vdd):
    """A corner's header with another temperature, VDD or resistor and capacitor corner (crossed corners)."""
    import corner_header
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    text = corner_header.header(corner, pdk_root, vdd=vdd, temp=temp)
    if passives:
        entry = corner_header.corner(corner)
        res = {"high": "high", "low": "low"}.get(entry.get("res"), "typical")
        cap = {"high": "high", "low": "low"}.get(entry.get("cap"), "typical")
        swaps = [(f"parameters_res_{ {'typical': 'nom'}.get(res, res)}.spice", f"parameters_res_{passives}.spice"),
                 (f"parameters_cap_{ {'typical': 'nom'}.get(cap, cap)}.spice", f"parameters_cap_{passives}.spice"),
                 (f"res_{res}__cap_{cap}", f"res_{passives}__cap_{passives}")]
        for old, new in swaps:
            if old not in text:
                raise BenchError(f"corner header has no '{old}' to replace")
            text = text.replace(old, new)
    path = run_dir / "header_crossed.spice"
    path.write_text(text)
    return path, corner_vdd if vdd is None else vdd


# Step run: every unit of the stage under test turned on in turn within one transient

def step_slots(units=UNITS):
    """Slots of the step run. For each unit c the stage under test runs at codes c and c + 1, with the
    stage before it at c + 1 and the stages after it at c, as when the line's code steps from 8c + j to
    8c + j + 1 and unit c of stage j turns on. A slot changes the selects, then carries two pulses."""
    slots, start = [], 0.0
    for unit in range(units):
        for code in (unit, unit + 1):
            first = start + STEP_LEAD_PS
            times = [first + n * STEP_SPACING_PS for n in range(STEP_EDGES)]
            end = times[-1] + EDGE_PS + STEP_BOUND_PS
            slots.append({"unit": unit, "codes": {"prev": unit + 1, "dut": code, "next": unit},
                          "start": start, "edges": times, "end": end})
            start = end
    return slots


def pwl(points):
    return "PWL(" + " ".join(f"{t:.0f}p {v}" for t, v in points) + ")"


def step_source(slots, vdd):
    points, level = [(0.0, 0.0)], 0.0
    for slot in slots:
        for edge in slot["edges"]:
            target = vdd if level == 0.0 else 0.0
            points += [(edge, level), (edge + EDGE_PS, target)]
            level = target
    if level != 0.0:
        raise BenchError("a slot must end with the source low")
    return "Vsrc src 0 " + pwl(points)


def step_selects(slots, vdd):
    """Select sources of the three stage roles (the tail stage shares the next stage's), each through
    1 kohm, stepped at the start of the slot that changes them."""
    lines = []
    for role in ("prev", "dut", "next"):
        for unit in range(UNITS):
            levels = [vdd if slot["codes"][role] > unit else 0.0 for slot in slots]
            points = [(0.0, levels[0])]
            for slot, before, after in zip(slots[1:], levels, levels[1:]):
                if before != after:
                    points += [(slot["start"], before), (slot["start"] + SELECT_RAMP_PS, after)]
            value = pwl(points) if len(points) > 1 else f"{levels[0]}"
            lines += [f"Vsel_{role}{unit} selsrc_{role}{unit} 0 {value}",
                      f"Rsel_{role}{unit} selsrc_{role}{unit} sel_{role}{unit} 1k"]
    return "\n".join(lines)


def trim_sources(trim, vdd):
    if not 0 <= trim < 2 ** TRIM_BITS:
        raise BenchError(f"trim {trim} is outside 0..{2 ** TRIM_BITS - 1}")
    lines = [f"Vtrim{bit} trimsrc{bit} 0 {vdd if trim >> bit & 1 else 0}\nRtrim{bit} trimsrc{bit} trim{bit} 1k"
             for bit in range(TRIM_BITS)]
    return "\n".join(lines + ["Ven en 0 {vdd_supply}",
                              "Xbias bias_p bias_n " + " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
                              + " en VDD VSS dly_bias"])


def step_control(slots, data_file):
    vectors = " ".join(f"v({node})" for node in STEP_NODES)
    stop = slots[-1]["end"]
    return "\n".join([".option klu", ".control", "set num_threads=1", "set noaskquit", "set wr_singlescale",
                      "set wr_vecnames", f"save {vectors}", f"tran 1p {stop:.0f}p 0 {STEP_MAX_STEP_PS:.0f}p",
                      f"wrdata {data_file} {vectors}", "quit", ".endc"])


def step_deck(header, netlists, vdd, trim, slots, data_file):
    def selects(role):
        return [f"sel_{role}{unit}" for unit in range(UNITS)]
    return fill({
        "* @HEADER": f".include {header}",
        "* @NETLIST": "\n".join(f".include {path}" for path in netlists),
        "* @PARAMS": f".param vdd_supply={vdd}",
        "* @BIAS": trim_sources(trim, vdd),
        "* @SOURCE": step_source(slots, vdd),
        "* @STAGES": "\n".join([stage_line("prev", "drive", "stage_in", selects("prev")),
                                stage_line("dut", "stage_in", "stage_out", selects("dut")),
                                stage_line("next", "stage_out", "next_out", selects("next"))]),
        "* @TAIL": stage_line("tail", "next_out", "tail_out", selects("next")),
        "* @SELECTS": step_selects(slots, vdd),
        "* @CONTROL": step_control(slots, data_file),
    })


def step_delays(waves, slots, vdd):
    """Delays in ps of each slot's second pulse (its third and fourth edges, the input rising then
    falling): the stage under test alone (stage_in to stage_out) and with the stage it drives (stage_in to
    next_out) -> one {"alone": (rise, fall), "pair": (rise, fall)} a slot, rise and fall of the input."""
    times = waves["time"]
    band = 0.2 * vdd
    pattern = [1, -1] * (STEP_EDGES // 2)
    found = {node: crossings(times, waves[f"v({node})"], vdd / 2, band, 0.0, times[-1] + 1.0)
             for node in STEP_NODES}
    results = []
    for slot in slots:
        start, stop = slot["start"] * 1e-12, slot["end"] * 1e-12

        def inside(node, wanted):
            try:
                return edges([c for c in found[node] if start <= c[0] < stop], wanted)
            except BenchError as error:
                raise BenchError(f"slot at {slot['start']:.0f} ps, {node}: {error}") from None
        inputs = inside("stage_in", pattern)
        result = {}
        for name, node, wanted in (("alone", "stage_out", [-d for d in pattern]), ("pair", "next_out", pattern)):
            delays = [(o - i) * 1e12 for o, i in zip(inside(node, wanted), inputs)]
            if min(delays) <= 0:
                raise BenchError(f"slot at {slot['start']:.0f} ps: an edge of {node} comes before its input edge")
            result[name] = (delays[2], delays[3])
        results.append(result)
    return results


def step_figures(slots, results):
    """The delay each unit adds to the line, from the stage under test and the stage it drives, for
    either sense of the input; the stage alone at codes 0 and 20; the line's fixed load k from them."""
    if len(slots) != len(results):
        raise BenchError(f"{len(results)} results for {len(slots)} slots")
    delays = {}
    for slot, result in zip(slots, results):
        delays[(slot["unit"], slot["codes"]["dut"])] = result
    steps = []
    for unit in range(UNITS):
        if (unit, unit) not in delays or (unit, unit + 1) not in delays:
            raise BenchError(f"unit {unit} has no pair of slots")
        low, high = delays[(unit, unit)]["pair"], delays[(unit, unit + 1)]["pair"]
        steps += [high[0] - low[0], high[1] - low[1]]
    zero = sum(delays[(0, 0)]["alone"]) / 2
    top_rise_fall = delays[(UNITS - 1, UNITS)]["alone"]
    top = sum(top_rise_fall) / 2
    unit_ps = sum(steps) / len(steps)
    if not unit_ps > 0:
        raise BenchError(f"units add no delay on average ({unit_ps:.2f} ps)")
    return {
        "step_ps": max(abs(step) for step in steps),
        "step_min_ps": min(steps),
        "unit_ps": unit_ps,
        "delay_zero_ps": zero,
        "delay_top_ps": top,
        "rise_fall_top_ps": abs(top_rise_fall[1] - top_rise_fall[0]),
        "k_units": STAGES * zero / unit_ps,
    }


def bias_netlist(run_dir):
    """dly_bias's own netlist, built from its schematic, with its port lines restored."""
    target = f"build/cells/{BIAS_CELL}.spice"
    result = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{target} was not built: {result.stderr.strip()}")
    path = run_dir / f"{BIAS_CELL}.spice"
    path.write_text(restore_ports((ROOT / target).read_text()))
    return path


def run_step(run_dir, header, netlist, vdd, trim):
    slots = step_slots()
    data = run_dir / "stage_step.data"
    data.unlink(missing_ok=True)
    path = run_dir / "stage_step.sp"
    path.write_text(step_deck(header, [netlist, bias_netlist(run_dir)], vdd, trim, slots, data.name))
    with open(run_dir / "stage_step.log", "w") as log:
        status, cpu = run_timed(["ngspice", "-b", path.name], run_dir, log)
    text = (run_dir / "stage_step.log").read_text()
    if status != 0:
        raise BenchError(f"ngspice failed on {path} (exit {status})")
    if re.search(r"^\s*Error|timestep too small|singular matrix", text, re.I | re.M):
        raise BenchError(f"the simulation failed in {path}, see stage_step.log")
    waves = read_columns(data, [f"v({node})" for node in STEP_NODES])
    return step_figures(slots, step_delays(waves, slots, vdd)), cpu


def run_search(args, run_dir, header, netlist, vdd):
    def run(code, current, tag):
        return simulate(run_dir, header, netlist, vdd, code, current, tag)

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        if args.iref is None:
            # search: the stage at its top code a quarter UI (or the given delay), as in the master at 2 UI
            guesses = [START_CURRENT, START_CURRENT * 1.5]
            results = list(pool.map(lambda c: run(UNITS, c[1], f"search{c[0]}"), enumerate(guesses)))
            points = [(c, mean_delay(r)) for c, r in zip(guesses, results)]
            for attempt in range(4):
                current = next_current(points, args.target_ps)
                top = run(UNITS, current, f"search{attempt + 2}")
                points.append((current, mean_delay(top)))
                if abs(points[-1][1] / args.target_ps - 1) < 0.005:
                    break
            else:
                raise BenchError(f"no current gives a quarter UI at the top code: {points}")
        else:
            current = args.iref
            top = run(UNITS, current, "top")
        cases = {"zero": (0, current), "zero_low": (0, current / CURRENT_STEP),
                 "zero_high": (0, current * CURRENT_STEP), "top_low": (UNITS, current / CURRENT_STEP),
                 "top_high": (UNITS, current * CURRENT_STEP)}
        jobs = {name: pool.submit(run, code, value, name) for name, (code, value) in cases.items()}
        done = {name: job.result() for name, job in jobs.items()}
    return figures(current, done["zero"], top, done["zero_low"], done["zero_high"],
                   done["top_low"], done["top_high"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="standalone corner when SIGNOFF_HEADER is not set")
    parser.add_argument("--step", action="store_true",
                        help="the delay each unit adds, biased by dly_bias at --trim (bench stage)")
    parser.add_argument("--trim", type=int, default=STEP_TRIM, help="dly_bias trim of the step run (0: least current)")
    parser.add_argument("--iref", type=float, default=None, help="reference current in A; skips the search")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once")
    parser.add_argument("--target-ps", type=float, default=TARGET_PS,
                        help="delay of the stage at its top code that sets the current (a quarter UI)")
    parser.add_argument("--dir", default=None, help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--temp", type=float, default=None, help="standalone: temperature instead of the corner's")
    parser.add_argument("--vdd", type=float, default=None, help="standalone: VDD instead of the corner's")
    parser.add_argument("--passives", choices=("low", "high"), default=None,
                        help="standalone: resistors and capacitors at this corner instead of the corner's")
    args = parser.parse_args()
    start = time.time()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or args.dir or f"/tmp/dapod_stage_{args.corner}").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text("set ngbehavior=hs\n")
    try:
        if os.environ.get("SIGNOFF_HEADER"):
            header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = run_dir / "cells.spice"
            netlist.write_text(restore_ports(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))
            vdd = float(os.environ["SIGNOFF_VDD"])
        else:
            header, netlist, vdd, _ = standalone_inputs(args.corner, run_dir, CELLS)
            if args.temp is not None or args.vdd is not None or args.passives:
                header, vdd = crossed_header(run_dir, args.corner, args.temp, args.vdd, args.passives, vdd)
        if args.step:
            result, ngspice_cpu = run_step(run_dir, header, netlist, vdd, args.trim)
            result["ngspice_cpu_s"] = ngspice_cpu
        else:
            result = run_search(args, run_dir, header, netlist, vdd)
    except (BenchError, OSError, KeyError, ValueError) as error:
        print(f"stage bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    print(f"runtime_s = {time.time() - start:.0f}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
