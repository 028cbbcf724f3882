#!/usr/bin/env python3
"""Slicer benches as the slicer is loaded in rx_dq: resolution time, offset and input capacitance."""
import argparse
import math
import os
import re
import resource
import shutil
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "slicer_tb.sp"
OFFSET_DECK = ROOT / "bench" / "slicer_offset_tb.sp"
CAPACITANCE_DECK = ROOT / "bench" / "slicer_cin_tb.sp"
SEARCH_DECK = ROOT / "bench" / "slicer_search_tb.sp"
CELLS = ("slicer", "clk_split", "des_demux2")
OVERDRIVE = 0.02
PERIOD_PS = 1250.0
MEASURES = ("clk_pos", "q_pos", "qb_pos", "clk_neg", "q_neg", "qb_neg",
            "q_before_pos", "q_before_neg", "q_end", "supply",
            "clk_fall", "clkb_rise", "clkb_fall", "vref_max", "vref_min")

# Offset ramp: 2 mV a clock from -36 to +36 mV and back
OFFSET_SPAN = 0.036
OFFSET_CYCLES = 36
RAMP_START = 2.5e-9
# q is read three quarters of a period after its clock edge, well after it resolves
SAMPLE_FRACTION = 0.75

# Offset search: eight decisions from the middle of +-64 mV leave a bracket of 0.5 mV
SEARCH_SPAN = 0.064
SEARCH_DECISIONS = 8
SEARCH_FIRST = 1.5e-9
SEARCH_BRACKET_MAX = 0.002
# sign-off draws its mismatch samples with seeds 1, 2, ...
SAMPLE_SEEDS = tuple(range(1, 21))

sys.path.insert(0, str(ROOT / "tools"))


class BenchError(Exception):
    pass


def parse_measures(log):
    """Measured values by name; a measure that ngspice reports as failed is an error."""
    failed = re.findall(r"^\s*\.meas\w*\s+\w+\s+(\w+)\s.*failed!", log, re.MULTILINE | re.IGNORECASE)
    if failed:
        raise BenchError(f"measures failed: {', '.join(sorted(set(failed)))}")
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)(?:\s|$)", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in MEASURES if name not in values]
    if missing:
        raise BenchError(f"measures missing from the log: {', '.join(missing)}")
    return values


def figures(values, incm, vddq):
    """Resolution times, kickback and clock skew from the measured values."""
    half = values["supply"] / 2
    if not values["q_before_pos"] < half:
        raise BenchError("q was not low before the positive overdrive")
    if not values["q_before_neg"] > half:
        raise BenchError("q did not resolve high on the positive overdrive")
    if not values["q_end"] < half:
        raise BenchError("q did not resolve low on the negative overdrive")
    result = {
        "resolve_pos_ps": (values["q_pos"] - values["clk_pos"]) * 1e12,
        "resolve_neg_ps": (values["q_neg"] - values["clk_neg"]) * 1e12,
    }
    for name, value in result.items():
        if not 0 < value < PERIOD_PS:
            raise BenchError(f"{name} = {value:.1f} is outside one clock period")
    result["resolve_ps"] = worst(result["resolve_pos_ps"], result["resolve_neg_ps"])
    common = incm * vddq
    result["kickback_mv"] = max(abs(values["vref_max"] - common), abs(values["vref_min"] - common)) * 1e3
    result["clk_skew_ps"] = max(abs(values["clk_pos"] - values["clkb_fall"]),
                                abs(values["clk_fall"] - values["clkb_rise"])) * 1e12
    return result


def worst(*times):
    return max(times)


def trip_point(differential, decisions, rising):
    """Input where the decisions change, midway between the two edges that bracket it."""
    expected = [0, 1] if rising else [1, 0]
    if not decisions or decisions[0] != expected[0] or decisions[-1] != expected[1]:
        raise BenchError(f"the slicer did not trip within the ramp ({'up' if rising else 'down'})")
    changes = [index for index in range(1, len(decisions)) if decisions[index] != decisions[index - 1]]
    if len(changes) != 1:
        raise BenchError(f"decisions change {len(changes)} times on the ramp {'up' if rising else 'down'}")
    index = changes[0]
    return (differential[index - 1] + differential[index]) / 2


def offset_figures(waves, ramp_end):
    """Offset and hysteresis of the rise slicer from a ramp run.

    The offset is inp - inn where q changes, the mean of the ramp up and the ramp down, positive when
    inp must sit above inn for a high decision. Hysteresis is the trip going up less the trip going down.
    """
    edges, differential, decisions = edge_decisions(waves)
    up = edges < ramp_end
    rising = trip_point(list(differential[up]), [d for d, keep in zip(decisions, up) if keep], True)
    falling = trip_point(list(differential[~up]), [d for d, keep in zip(decisions, up) if not keep], False)
    return {"offset_mv": (rising + falling) / 2 * 1e3, "hysteresis_mv": (rising - falling) * 1e3}


def edge_decisions(waves):
    """Rise slicer clock edges, inp - inn at each edge and the decision read SAMPLE_FRACTION of a period later."""
    import measure
    try:
        time = waves["time"]
        supply = float(np.median(waves["v(vdd)"]))
        half = supply / 2
        edges = measure.crossings(time, waves["v(clk)"], half, "rise")
        if len(edges) < 4:
            raise BenchError(f"only {len(edges)} clock edges in the run")
        period = float(np.median(np.diff(edges)))
        edges = edges[edges + SAMPLE_FRACTION * period <= time[-1]]
        q = np.interp(edges + SAMPLE_FRACTION * period, time, waves["v(q)"])
        differential = np.interp(edges, time, waves["v(dq)"] - waves["v(vref)"])
    except measure.MeasureError as error:
        raise BenchError(f"offset waveforms: {error}") from error
    undecided = np.abs(q - half) < supply / 4
    if np.any(undecided):
        raise BenchError(f"q undecided after the clock edge at {edges[np.argmax(undecided)] * 1e9:.3f} ns")
    return edges, differential, [int(value > half) for value in q]


def search_figures(waves, first, decisions):
    """Offset of the rise slicer from a search run: the middle of the bracket between the highest input
    decided low and the lowest decided high, over the decisions from the clock edge near first on.

    Positive when inp must sit above inn for a high decision, as in offset_figures. Near its trip the slicer's
    decision also depends a little on the one before (the ramp's hysteresis), so a low decision up to
    SEARCH_BRACKET_MAX above a high one is taken as the bracket, with a negative width. Decisions all of one
    sign, too few decisions and a bracket or overlap wider than SEARCH_BRACKET_MAX are errors.
    """
    edges, differential, found = edge_decisions(waves)
    period = float(np.median(np.diff(edges)))
    chosen = edges > first - period / 2
    differential = differential[chosen]
    found = [value for value, keep in zip(found, chosen) if keep]
    if len(found) != decisions:
        raise BenchError(f"the search run holds {len(found)} decisions, not {decisions}")
    low = [value for value, decision in zip(differential, found) if not decision]
    high = [value for value, decision in zip(differential, found) if decision]
    if not low or not high:
        raise BenchError(f"every decision of the search was {'high' if high else 'low'}: the trip is outside it")
    below, above = max(low), min(high)
    if below - above > SEARCH_BRACKET_MAX:
        raise BenchError(f"decided low at {below * 1e3:.2f} mV but high at {above * 1e3:.2f} mV")
    if above - below > SEARCH_BRACKET_MAX:
        raise BenchError(f"the search ended with a bracket of {(above - below) * 1e3:.2f} mV")
    return {"offset_mv": (below + above) / 2 * 1e3, "bracket_mv": (above - below) * 1e3}


def offset_statistics(offsets):
    """{seed: offset in mV} -> mean, sample standard deviation and 3 sigma about the mean, in mV."""
    values = list(offsets.values())
    if len(values) < 2:
        raise BenchError(f"{len(values)} offset samples are too few for a standard deviation")
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"an offset sample is not finite: {offsets}")
    sigma = statistics.stdev(values)
    return {"offset_mean_mv": statistics.fmean(values), "offset_sigma_mv": sigma, "offset_3sigma_mv": 3 * sigma,
            "offset_samples": len(values)}


def capacitance_figures(values):
    """Input capacitance in fF while clk is low and after a decision (either sign) with clk high."""
    result = {}
    for name in ("cin_low", "cin_high"):
        if name not in values:
            raise BenchError(f"{name} missing from the log")
        farads = values[name]
        if not 0 < farads < 1e-12:
            raise BenchError(f"{name} = {farads:.3g} F is not a plausible input capacitance")
        result[name + "_ff"] = farads * 1e15
    if not values.get("decision_swing", 0) > values["supply"] / 2:
        raise BenchError("the slicer did not hold a decision with clk high")
    return result


def header_text(corner):
    import corner_header
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    return corner_header.header(corner, pdk_root)


def mismatch_header(text, seed):
    """Header with the kit's mismatch switched on and the given seed, as sign-off writes its samples.

    Sign-off's own header ends its seed line with a space (and any further options), which is kept."""
    lines = text.splitlines()
    switch = [index for index, line in enumerate(lines) if line.strip() == ".param MC_MM_SWITCH=0"]
    option = [index for index, line in enumerate(lines) if re.fullmatch(r"\.option seed=1(\s.*)?", line.rstrip())
              or line.rstrip() == ".option seed=1"]
    for found, line in ((switch, ".param MC_MM_SWITCH=0"), (option, ".option seed=1")):
        if len(found) != 1:
            raise BenchError(f"the header has {len(found)} lines '{line}', not one, to set a mismatch sample")
    lines[switch[0]] = ".param MC_MM_SWITCH=1"
    lines[option[0]] = f".option seed={seed}" + lines[option[0]].rstrip()[len(".option seed=1"):]
    return "\n".join(lines) + "\n"


def corner_vddq(corner):
    import corner_header
    return float(corner_header.corner(corner)["params"]["vddq"])


def netlist_text(path):
    if path:
        text = Path(path).read_text()
    else:
        files = sorted((ROOT / "build" / "cells").glob("*.spice"))
        if not files:
            raise BenchError("no netlists in build/cells: run make netlists")
        text = "\n".join(file.read_text() for file in files)
    for cell in CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
            raise BenchError(f"the netlist has no subcircuit {cell}")
    return text


# The kit's mismatch draws depend on ngspice's compatibility mode, so every run sets the mode that sign-off
# sets for its own runs: a seed then draws the same sample standalone, under sign-off and in the model bench.
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def simulate(folder, deck, header, netlist, params):
    """Run one deck in folder with the header, netlist and parameters beside it; returns the log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    (folder / "params.spice").write_text(params)
    shutil.copy(deck, folder / deck.name)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / (deck.stem.replace("_tb", "") + ".log")).write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}")
    if re.search(r"\berror\b", log, re.IGNORECASE):
        raise BenchError("ngspice reported an error")
    return log


def run(folder, header, netlist, vddq, incm):
    log = simulate(folder, DECK, header, netlist, f".param vddq={vddq} incm={incm} od={OVERDRIVE}\n")
    return parse_measures(log)


def offset_from_file(path):
    """Offset figures from the ramp run's wrdata file."""
    import measure
    try:
        waves = measure.read_wrdata(path, ["v(clk)", "v(q)", "v(dq)", "v(vref)", "v(vdd)"])
    except measure.MeasureError as error:
        raise BenchError(f"offset waveforms: {error}") from error
    return offset_figures(waves, RAMP_START + OFFSET_CYCLES * PERIOD_PS * 1e-12)


def run_offset(folder, header, netlist, vddq, incm):
    params = f".param vddq={vddq} incm={incm} span={OFFSET_SPAN} cycles={OFFSET_CYCLES}\n"
    # ngspice can exit 0 after a failed control block, so no old waveform may stay behind
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "offset.txt").unlink(missing_ok=True)
    simulate(folder, OFFSET_DECK, header, netlist, params)
    return offset_from_file(folder / "offset.txt")


def search_from_file(path):
    """Offset figures from the search run's wrdata file."""
    import measure
    try:
        waves = measure.read_wrdata(path, ["v(clk)", "v(q)", "v(dq)", "v(vref)", "v(vdd)"])
    except measure.MeasureError as error:
        raise BenchError(f"search waveforms: {error}") from error
    return search_figures(waves, SEARCH_FIRST, SEARCH_DECISIONS)


def run_offset_search(folder, header, netlist, vddq, incm):
    params = f".param vddq={vddq} incm={incm} span={SEARCH_SPAN} decisions={SEARCH_DECISIONS}\n"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "search.txt").unlink(missing_ok=True)
    simulate(folder, SEARCH_DECK, header, netlist, params)
    return search_from_file(folder / "search.txt")


def run_offset_samples(folder, header, netlist, vddq, incm, seeds=SAMPLE_SEEDS):
    """The rise slicer's offset by search at each seed's mismatch sample, one run a seed, and their
    statistics."""
    offsets = {}
    for seed in seeds:
        found = run_offset_search(folder / f"seed{seed}", mismatch_header(header, seed), netlist, vddq, incm)
        offsets[seed] = found["offset_mv"]
    result = offset_statistics(offsets)
    result["offsets"] = offsets
    return result


def latch_nodeset(netlist):
    """Nodeset that steers the slicer's latch (outp, outn) to a decision, if the slicer has those nets."""
    match = re.search(r"^\.subckt\s+slicer\s.*?^\.ends", netlist, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise BenchError("the netlist has no subcircuit slicer")
    nets = set(re.findall(r"\S+", match.group(0).lower()))
    if {"outp", "outn"} <= nets:
        return ".nodeset v(xdut.outp)={vdd} v(xdut.outn)=0\n"
    return ""


def run_capacitance(folder, header, netlist, vddq, incm):
    # With clk high the latch is symmetric in DC, and without a nodeset on its own nodes the operating
    # point can land on the balanced, undecided state.
    params = f".param vddq={vddq} incm={incm} od={OVERDRIVE}\n" + latch_nodeset(netlist)
    log = simulate(folder, CAPACITANCE_DECK, header, netlist, params)
    values = {}
    for match in re.finditer(r"^(\w+)\s+=\s+([-+0-9.eE]+)\s*$", log, re.MULTILINE):
        values[match.group(1).lower()] = float(match.group(2))
    if "supply" not in values:
        raise BenchError("supply missing from the log")
    return capacitance_figures(values)


def cpu_s():
    """CPU seconds of this bench: its own and its finished simulations'."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="corner for a standalone run (default tt)")
    parser.add_argument("--incm", type=float, default=None, help="common mode as a fraction of VDDQ")
    parser.add_argument("--dir", default=None, help="run folder for a standalone run")
    parser.add_argument("--seed", type=int, default=None, help="mismatch sample of a standalone run")
    parser.add_argument("--samples", type=int, default=None,
                        help="with --offset: the offset by search at seeds 1 to N and its 3 sigma")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--offset", action="store_true", help="offset and hysteresis by an input ramp")
    mode.add_argument("--capacitance", action="store_true", help="input capacitance at 100 MHz")
    args = parser.parse_args()
    try:
        if args.samples is not None and (not args.offset or args.seed is not None
                                         or not 2 <= args.samples <= len(SAMPLE_SEEDS)):
            raise BenchError(f"--samples takes --offset, no --seed and 2 to {len(SAMPLE_SEEDS)} samples")
        header_file = os.environ.get("SIGNOFF_HEADER")
        header = Path(header_file).read_text() if header_file else header_text(args.corner)
        if args.seed is not None:
            header = mismatch_header(header, args.seed)
        netlist = netlist_text(os.environ.get("SIGNOFF_NETLIST"))
        vddq = float(os.environ["SIGNOFF_VDDQ"]) if "SIGNOFF_VDDQ" in os.environ else corner_vddq(args.corner)
        incm = args.incm if args.incm is not None else float(os.environ.get("SIGNOFF_INCM", "0.6"))
        if not 0.3 < incm < 1.0:
            raise BenchError(f"common mode {incm} of VDDQ is out of range")
        folder = Path(os.environ.get("SIGNOFF_DIR") or args.dir or tempfile.mkdtemp(prefix="slicer_"))
        if args.samples is not None:
            result = run_offset_samples(folder, header, netlist, vddq, incm, SAMPLE_SEEDS[:args.samples])
            for seed, offset in result["offsets"].items():
                print(f"offset_seed{seed}_mv = {offset:.2f}")
            names = ("offset_mean_mv", "offset_sigma_mv", "offset_3sigma_mv", "offset_samples")
        elif args.offset:
            result = run_offset(folder, header, netlist, vddq, incm)
            names = ("offset_mv", "hysteresis_mv")
        elif args.capacitance:
            result = run_capacitance(folder, header, netlist, vddq, incm)
            names = ("cin_low_ff", "cin_high_ff")
        else:
            values = run(folder, header, netlist, vddq, incm)
            result = figures(values, incm, vddq)
            names = ("resolve_pos_ps", "resolve_neg_ps", "resolve_ps", "kickback_mv", "clk_skew_ps")
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"slicer bench failed: {error}", file=sys.stderr)
        return 1
    for name in names:
        print(f"{name} = {result[name]}" if isinstance(result[name], int) else f"{name} = {result[name]:.1f}")
    print(f"cpu_s = {cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
