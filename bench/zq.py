#!/usr/bin/env python3
"""ZQ bench: long calibration by rtl/zq_fsm.sv on transistor decisions, then Ron and RTT of one pod_driver."""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import corner_header  # noqa: E402
from netlist_text import restore_ports  # noqa: E402

TEMPLATE = ROOT / "bench" / "zq_tb.sp"
RTL = ROOT / "rtl" / "zq_fsm.sv"
CELLS = ("pod_leg", "predrive", "pad_esd", "zq_comp")
LEVELS = ("pod_driver.sp", "zq_cal.sp")
RESISTOR_OHM = 240.0
CLOCK_NS = 10.0
COMPARATOR_DIVIDE = 8
START_NS = 50.0
LONG_BUDGET = 448
STOP_NS = START_NS + (LONG_BUDGET + 9) * CLOCK_NS
LEGS = 7
RTT_LEGS = 4
# the replica's pad voltage must agree between the two runs, which shows the same mismatch sample
REPLICA_AGREE_V = 0.5e-3
RESULT = re.compile(r"^zqres\s+(\w+)\s+(\S+)\s*$")


class BenchError(Exception):
    pass


# Deck text

def logic_block(vdd):
    """zq_fsm in Icarus, its clock, the comparator clock (clk / 8), reset and one start pulse."""
    bits_out = ["dsense"] + [f"dpu{b}" for b in range(5, -1, -1)] + [f"dpd{b}" for b in range(5, -1, -1)]
    bits_out += ["dhalf", "dbusy", "ddone", "dfail"]
    nodes_out = ["sense_pd_src"] + [f"pu{b}_src" for b in range(5, -1, -1)]
    nodes_out += [f"pd{b}_src" for b in range(5, -1, -1)] + ["half_src", "busy", "done", "fail"]
    start_end = START_NS + CLOCK_NS
    return "\n".join([
        "* logic: clk at 100 MHz, the comparator's clock at an eighth of it",
        "aclk 0 dclk clock",
        f".model clock d_osc cntl_array=[-1 1] freq_array=[{1e3 / CLOCK_NS:g}Meg {1e3 / CLOCK_NS:g}Meg]",
        "adivide dclk dclk_comp divide",
        f".model divide d_fdiv div_factor={COMPARATOR_DIVIDE} high_cycles={COMPARATOR_DIVIDE // 2}",
        "Vrst rst 0 PWL(0 0 20n 0 20.1n {vdd_supply})",
        f"Vstart start 0 PWL(0 0 {START_NS:g}n 0 {START_NS + 0.1:g}n {{vdd_supply}} "
        f"{start_end:g}n {{vdd_supply}} {start_end + 0.1:g}n 0)",
        "Vshort short 0 0",
        "ain [rst start short comp] [drst dstart dshort dcomp] to_logic",
        f".model to_logic adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=1p fall_delay=1p",
        "afsm [dclk drst dstart dshort dcomp]",
        f"+ [{' '.join(bits_out)}] zq_fsm",
        '.model zq_fsm d_cosim simulation="ivlng" sim_args=["zq_fsm"]',
        f"aout [{' '.join(bits_out)} dclk_comp]",
        f"+ [{' '.join(nodes_out)} clk_comp_src] to_analog",
        f".model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        "* done delayed by about 16 ns ends the run once the found codes have settled",
        "Rdone done done_late 10k",
        "Cdone done_late 0 1p",
    ])


def held_block(codes, vdd):
    """The found codes held by sources, half off, comparator clock still."""
    lines = ["* found codes held, half-step finger off, comparator clock still",
             "Vsense sense_pd_src 0 0", "Vhalf half_src 0 0", "Vclk clk_comp_src 0 0"]
    for name in ("pu", "pd"):
        for bit in range(6):
            level = vdd if (codes[name] >> bit) & 1 else 0
            lines.append(f"V{name}{bit} {name}{bit}_src 0 {level}")
    return "\n".join(lines)


def driver_block():
    pu = " ".join(f"pu{b}" for b in range(6))
    pd = " ".join(f"pd{b}" for b in range(6))
    return "\n".join([
        "* one driver, pad held at VDDQ/2; controls set by the control block",
        f"Xdriver din wr_en term4 term2 term1 {pu} {pd} half dq VDD VDDQ VSS pod_driver",
        "Vdin din 0 0", "Vwr wr_en 0 0", "Vterm4 term4 0 0", "Vterm2 term2 0 0", "Vterm1 term1 0 0",
        "Vdq dq 0 {vddq_supply/2}",
    ])


def calibration_control(vdd):
    # the run stops once done has settled, or at the end of the cycle budget without it
    lines = [".control", "set num_threads=1", f"stop when v(done_late) > {0.8 * vdd:g}",
             f"tran 1n {STOP_NS:g}n",
             "let t_end = time[length(time) - 1] - 1p",
             "let t_window = t_end - 10n",
             f"meas tran busy_rise when v(busy)={vdd / 2:g} rise=1",
             f"meas tran busy_fall when v(busy)={vdd / 2:g} fall=1",
             "meas tran done_end find v(done) at=t_end",
             "meas tran fail_end find v(fail) at=t_end",
             "meas tran zq_end avg v(zq) from=t_window to=t_end"]
    names = ["busy_rise", "busy_fall", "done_end", "fail_end", "zq_end"]
    for name in ("pu", "pd"):
        for bit in range(6):
            lines.append(f"meas tran {name}{bit}_end find v({name}{bit}) at=t_end")
            names.append(f"{name}{bit}_end")
    lines += [f"echo zqres {name} $&{name}" for name in names]
    lines += ["quit 0", ".endc"]
    return "\n".join(lines)


def driver_control(vdd):
    return "\n".join([
        ".control", "set num_threads=1",
        "op", "echo zqres zq_held $&v(zq)",
        f"alter vdin dc={vdd}", f"alter vwr dc={vdd}",
        "op", "echo zqres pull_up $&i(vdq)",
        "alter vdin dc=0",
        "op", "echo zqres pull_down $&i(vdq)",
        "alter vwr dc=0", f"alter vterm4 dc={vdd}",
        "op", "echo zqres rtt $&i(vdq)",
        "quit 0", ".endc"])


def deck(template, fills):
    text = template
    for marker, fill in fills.items():
        key = f"* @{marker}"
        if key not in text:
            raise BenchError(f"template has no {key} line")
        text = text.replace(key, fill)
    return text


# Measurements

def parse_results(text, names):
    """Every name once, as a finite number; anything else in a zqres line is an error."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("zqres"):
            continue
        match = RESULT.match(line)
        if not match:
            raise BenchError(f"unreadable result line: {line!r}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise BenchError(f"{name} is not finite: {value!r}")
        if name in found:
            raise BenchError(f"{name} given twice")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    return found


def logic_level(volts, vdd, name):
    """A logic output must sit within 10% of a rail."""
    if volts < 0.1 * vdd:
        return 0
    if volts > 0.9 * vdd:
        return 1
    raise BenchError(f"{name} at {volts:.3f} V is not a logic level")


def code_from_levels(levels, vdd, name):
    """Six bit voltages, bit 0 first, to a code."""
    if len(levels) != 6:
        raise BenchError(f"{name} needs six bits, has {len(levels)}")
    return sum(logic_level(v, vdd, f"{name} bit {bit}") << bit for bit, v in enumerate(levels))


def cycles_between(rise_s, fall_s, period_s):
    """Whole clock periods from busy rising to busy falling."""
    if fall_s <= rise_s:
        raise BenchError(f"busy falls at {fall_s:.4g} s, not after it rises at {rise_s:.4g} s")
    periods = (fall_s - rise_s) / period_s
    whole = round(periods)
    if abs(periods - whole) > 0.1:
        raise BenchError(f"busy lasted {periods:.3f} clock periods, not a whole number")
    return whole


def pull_up_ohm(current_a, vddq):
    """The pad source at VDDQ/2 sinks the pull-up current."""
    if not (math.isfinite(current_a) and current_a > 0):
        raise BenchError(f"pull-up current {current_a} A does not flow into the pad source")
    return (vddq / 2) / current_a


def pull_down_ohm(current_a, vddq):
    """The pad source at VDDQ/2 sources the pull-down current."""
    if not (math.isfinite(current_a) and current_a < 0):
        raise BenchError(f"pull-down current {current_a} A does not flow out of the pad source")
    return (vddq / 2) / -current_a


def calibration_outcome(values, vdd):
    """Codes, cycles and state at the end of the calibration run."""
    codes = {name: code_from_levels([values[f"{name}{bit}_end"] for bit in range(6)], vdd, f"{name}_code")
             for name in ("pu", "pd")}
    return {"pu": codes["pu"], "pd": codes["pd"],
            "cycles": cycles_between(values["busy_rise"], values["busy_fall"], CLOCK_NS * 1e-9),
            "done": logic_level(values["done_end"], vdd, "done"),
            "fail": logic_level(values["fail_end"], vdd, "fail"),
            "zq_volts": values["zq_end"]}


# Runs

def run_ngspice(folder, name, text):
    path = folder / name
    path.write_text(text)
    log = path.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}), see {log}")
    return result.stdout


def standalone_inputs(corner, folder):
    try:
        inputs = corner_header.standalone(corner, folder, CELLS)
    except corner_header.StandaloneError as error:
        raise BenchError(str(error)) from None
    return inputs["header"], inputs["netlist"], inputs["vdd"], inputs["vddq"]


def signoff_inputs():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDQ")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (or give --corner)")
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
            float(os.environ["SIGNOFF_VDDQ"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="standalone run at a corner of signoff/dapod.limits.toml")
    parser.add_argument("--dir", help="run folder (standalone)")
    parser.add_argument("--open", action="store_true", help="leave the ZQ resistor open")
    args = parser.parse_args()

    try:
        if args.corner:
            folder = Path(args.dir or ROOT / "build" / "zq" / args.corner).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header, netlist, vdd, vddq = standalone_inputs(args.corner, folder)
        else:
            header, netlist, folder, vdd, vddq = signoff_inputs()
            folder.mkdir(parents=True, exist_ok=True)
        for tool in ("ngspice", "iverilog"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} is not installed")

        # pod_driver groups legs with m; ngspice multiplies the kit devices' own m only in hs mode
        (folder / ".spiceinit").write_text("set ngbehavior=hs\n")
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "zq_fsm"), str(RTL)],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise BenchError(f"iverilog failed on {RTL.name}: {compiled.stderr.strip()}")

        cells = folder / "zq_cells.spice"
        cells.write_text(restore_ports(netlist.read_text()))
        template = TEMPLATE.read_text()
        common = {
            "HEADER": f".include {header.resolve()}",
            "NETLIST": f".include {cells}",
            "LEVELS": "\n".join(f".include {ROOT / 'spice' / level}" for level in LEVELS),
            "PARAMS": f".param vdd_supply={vdd} vddq_supply={vddq}",
            "RESISTOR": "* resistor left open" if args.open else f"Rzq zq_pad 0 {RESISTOR_OHM:g}",
        }

        # calibration: zq_fsm decides on zq_comp
        text = deck(template, {**common, "LOGIC": logic_block(vdd), "DRIVER": "* no driver in this run",
                               "CONTROL": calibration_control(vdd)})
        names = ["busy_rise", "busy_fall", "done_end", "fail_end", "zq_end"]
        names += [f"{name}{bit}_end" for name in ("pu", "pd") for bit in range(6)]
        values = parse_results(run_ngspice(folder, "zq_calibration.sp", text), names)
        outcome = calibration_outcome(values, vdd)
        print(f"pu_code = {outcome['pu']}")
        print(f"pd_code = {outcome['pd']}")
        print(f"cal_cycles = {outcome['cycles']}")
        if not outcome["done"]:
            raise BenchError("calibration did not end with done")
        if outcome["cycles"] > LONG_BUDGET:
            raise BenchError(f"calibration took {outcome['cycles']} cycles, over {LONG_BUDGET}")
        # A pinned search is a result, not a bench failure: the driver is still measured at the codes
        # zq_fsm kept, so the rows judge the impedance that the slice ends with.
        if outcome["fail"]:
            print(f"zq: calibration failed: zq_fsm set fail after {outcome['cycles']} cycles, a code pinned "
                  f"at an end of its range, as an open ZQ resistor makes it; the driver is measured at the "
                  f"codes it kept ({outcome['pu']}, {outcome['pd']})", file=sys.stderr)

        # driver at the codes zq_fsm ended with, same mismatch sample
        text = deck(template, {**common, "LOGIC": held_block(outcome, vdd), "DRIVER": driver_block(),
                               "CONTROL": driver_control(vdd)})
        values = parse_results(run_ngspice(folder, "zq_driver.sp", text),
                               ["zq_held", "pull_up", "pull_down", "rtt"])
        if abs(values["zq_held"] - outcome["zq_volts"]) > REPLICA_AGREE_V:
            raise BenchError(f"replica pad at {values['zq_held']:.5f} V in the driver run against "
                             f"{outcome['zq_volts']:.5f} V after calibration: not the same circuit sample")
        ron_pu = pull_up_ohm(values["pull_up"], vddq)
        ron_pd = pull_down_ohm(values["pull_down"], vddq)
        rtt = pull_up_ohm(values["rtt"], vddq)
    except BenchError as error:
        print(f"zq: {error}", file=sys.stderr)
        return 1

    print(f"cal_failed = {outcome['fail']}")
    print(f"ron_pu_ohm = {ron_pu:.3f}")
    print(f"ron_pd_ohm = {ron_pd:.3f}")
    print(f"rtt60_ohm = {rtt:.3f}")
    print(f"leg_pu_ohm = {ron_pu * LEGS:.2f}")
    print(f"leg_pd_ohm = {ron_pd * LEGS:.2f}")
    print(f"rtt_leg_ohm = {rtt * RTT_LEGS:.2f}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
