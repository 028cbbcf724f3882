#!/usr/bin/env python3
"""Flow bench: the byte's logic through the stock OpenROAD flow (flow/run_flow.sh), then the routed design
timed by OpenSTA at the slow and at the fast corner with the 5% derate, one corner a session."""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time

KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = [("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib"), ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib")]
FLOW_PATH = "{work}/{kind}/sky130hd/dapod/base"

# Steps of the flow by log, grouped into the stages that the trials compare
STAGES = [
    ("synthesis", ["1_1_yosys_canonicalize", "1_2_yosys", "1_synth"]),
    ("floorplan_to_cts", ["2_1_floorplan", "2_2_floorplan_macro", "2_3_floorplan_tapcell", "2_4_floorplan_pdn",
                          "3_1_place_gp_skip_io", "3_2_place_iop", "3_3_place_gp", "3_4_place_resized",
                          "3_5_place_dp", "4_1_cts"]),
    ("global_route", ["5_1_grt"]),
    ("detailed_route", ["5_2_route"]),
    ("finish", ["5_3_fillcell", "6_1_fill", "6_1_merge", "6_report"]),
]

# Masters that carry no logic: well taps, fill and decap
PHYSICAL_ONLY = re.compile(r"__(tapvpwrvgnd|fill|decap)_")

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
GROUP_LINE = re.compile(r"^(\S+(?: \S+)*?)\s+" + NUMBER + r"$")
WORST_LINE = re.compile(r"^worst slack (max|min) " + NUMBER + r"$")
VIOLATIONS_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE_LINE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NET_LINE = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
ANTENNA_PIN_LINE = re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$")
SYNTH_CELLS_LINE = re.compile(r"^\s*(\d+)\s+\S+\s+cells$")
ELAPSED_LINE = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                          r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?) ")
COMPONENTS_LINE = re.compile(r"^COMPONENTS (\d+) ;$")
COMPONENT_LINE = re.compile(r"^- (\S+) ([A-Za-z]\w*)(?: |$)")
TOOL_MESSAGE = re.compile(r"^(Warning|Error)\b")

# Worst slack agreement between the groups' table and report_worst_slack, both printed to 4 digits
SLACK_AGREEMENT_NS = 1e-4


class BenchError(Exception):
    pass


def sections(text, name):
    """Sections of an OpenSTA log that flow/sta.tcl marks with '== TITLE' lines. The log must end with
    '== end', and a warning or error anywhere (reading the netlist, parasitics or constraints, or from
    check_setup) fails it."""
    found, title, lines = {}, None, []
    for line in text.splitlines():
        if TOOL_MESSAGE.match(line.strip()):
            raise BenchError(f"{name}: {line.strip()}")
        if line.startswith("== "):
            if title is not None:
                if title in found:
                    raise BenchError(f"{name}: section '{title}' twice")
                found[title] = lines
            title, lines = line[3:].strip(), []
        elif title is not None:
            lines.append(line.rstrip())
    if title != "end":
        raise BenchError(f"{name}: the timing log has no '== end' line")
    return found


def group_slacks(lines, name):
    """Slack of each path group from report_checks -format slack_only."""
    slacks, header = {}, False
    for line in lines:
        text = line.strip()
        if not text or re.match(r"^-+$", text):
            continue
        if re.match(r"^Group\s+Slack$", text):
            header = True
            continue
        match = GROUP_LINE.match(text)
        if not header or not match:
            raise BenchError(f"{name}: unreadable line {text!r}")
        group = re.sub(r"\s+", " ", match.group(1))
        if group in slacks:
            raise BenchError(f"{name}: group {group} listed twice")
        slacks[group] = float(match.group(2))
    if not slacks:
        raise BenchError(f"{name}: no path group")
    return slacks


def worst_slack(lines, kind, name):
    values = []
    for line in lines:
        text = line.strip()
        if not text:
            continue
        match = WORST_LINE.match(text)
        if not match or match.group(1) != kind:
            raise BenchError(f"{name}: unreadable line {text!r}")
        values.append(float(match.group(2)))
    if len(values) != 1:
        raise BenchError(f"{name}: {len(values)} worst slack lines")
    return values[0]


def parse_timing(text, name):
    """Worst setup and hold slack of one corner's log: the least slack of its path groups, which must equal
    OpenSTA's own worst slack, and the group it is in."""
    found = sections(text, name)
    for title in ("check_setup", "setup groups", "hold groups", "worst setup", "worst hold"):
        if title not in found:
            raise BenchError(f"{name}: no '{title}' section")
    if any(line.strip() for line in found["check_setup"]):
        raise BenchError(f"{name}: check_setup reports {found['check_setup'][0].strip()!r}")
    result = {}
    for kind, side in (("setup", "max"), ("hold", "min")):
        slacks = group_slacks(found[f"{kind} groups"], f"{name} {kind} groups")
        group = min(slacks, key=slacks.get)
        tool = worst_slack(found[f"worst {kind}"], side, f"{name} worst {kind}")
        if abs(slacks[group] - tool) > SLACK_AGREEMENT_NS:
            raise BenchError(f"{name}: worst {kind} slack {tool} against {slacks[group]} in the groups")
        result[kind] = (slacks[group], group)
    return result


def route_violations(text, name):
    """Violations after each detailed-routing pass, in order; the last is the count that the routed design
    keeps, so it must be followed by the router's completion line."""
    lines = [line.strip() for line in text.splitlines()]
    passes, done = [], []
    for index, line in enumerate(lines):
        if "Number of violations" in line:
            match = VIOLATIONS_LINE.match(line)
            if not match:
                raise BenchError(f"{name}: unreadable line {line!r}")
            passes.append((index, int(match.group(1))))
        elif line == ROUTE_DONE_LINE:
            done.append(index)
    if not passes:
        raise BenchError(f"{name}: no 'Number of violations' line")
    if not done or done[-1] < passes[-1][0]:
        raise BenchError(f"{name}: detailed routing did not complete after its last pass")
    return [count for _, count in passes]


def antenna_violations(text, name):
    """Net and pin violations of the last antenna check, the one after the final repair."""
    nets, pins = [], []
    for line in (line.strip() for line in text.splitlines()):
        for tag, pattern, counts in (("ANT-0002", ANTENNA_NET_LINE, nets), ("ANT-0001", ANTENNA_PIN_LINE, pins)):
            if tag in line:
                match = pattern.match(line)
                if not match:
                    raise BenchError(f"{name}: unreadable line {line!r}")
                counts.append(int(match.group(1)))
    if not nets or not pins:
        raise BenchError(f"{name}: no antenna check")
    if len(nets) != len(pins):
        raise BenchError(f"{name}: {len(nets)} net counts against {len(pins)} pin counts")
    return nets[-1], pins[-1]


def synthesised_cells(text, name):
    counts = []
    for line in text.splitlines():
        if re.search(r"\bcells$", line.strip()):
            match = SYNTH_CELLS_LINE.match(line)
            if not match:
                raise BenchError(f"{name}: unreadable line {line.strip()!r}")
            counts.append(int(match.group(1)))
    if len(counts) != 1:
        raise BenchError(f"{name}: {len(counts)} cell count lines")
    return counts[0]


def routed_cells(text, name):
    """Standard cells of a routed DEF other than taps, fill and decap, with the section's own count checked."""
    declared, masters, inside = None, [], False
    for line in text.splitlines():
        line = line.strip()
        match = COMPONENTS_LINE.match(line)
        if match:
            if declared is not None:
                raise BenchError(f"{name}: two COMPONENTS sections")
            declared, inside = int(match.group(1)), True
            continue
        if line == "END COMPONENTS":
            inside = False
        elif inside and line.startswith("- "):
            match = COMPONENT_LINE.match(line)
            if not match:
                raise BenchError(f"{name}: unreadable component {line!r}")
            masters.append(match.group(2))
    if declared is None or inside:
        raise BenchError(f"{name}: no whole COMPONENTS section")
    if len(masters) != declared:
        raise BenchError(f"{name}: {len(masters)} components against the {declared} declared")
    cells = [master for master in masters if not PHYSICAL_ONLY.search(master)]
    if not cells:
        raise BenchError(f"{name}: no standard cells")
    return len(cells)


def stage_time(text, name):
    """Wall and CPU seconds of one step from the 'Elapsed time' line of its log."""
    matches = []
    for line in text.splitlines():
        if line.startswith("Elapsed time:"):
            match = ELAPSED_LINE.match(line)
            if not match:
                raise BenchError(f"{name}: unreadable line {line!r}")
            matches.append(match)
    if len(matches) != 1:
        raise BenchError(f"{name}: {len(matches)} 'Elapsed time' lines")
    hours, minutes, seconds, user, system = matches[0].groups()
    return 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds), float(user) + float(system)


def core_area(text, name):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{name}: {error}")
    area = metrics.get("finish__design__core__area") if isinstance(metrics, dict) else None
    if isinstance(area, bool) or not isinstance(area, (int, float)) or area <= 0:
        raise BenchError(f"{name}: no core area")
    return float(area)


def read(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    with open(path, errors="replace") as text:
        return text.read()


def run(command, log, env):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
        except FileNotFoundError as error:
            raise BenchError(f"{command[0]} is not installed: {error}")
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {done.returncode} (log {log})")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project root holding flow/ and rtl/")
    parser.add_argument("--dir", default=None, help="run folder (default: $SIGNOFF_DIR/flow, else ROOT/build/flow)")
    parser.add_argument("--lanes", type=int, default=8, help="dapod_top's N (fewer only for a trial build)")
    parser.add_argument("--cores", type=int, default=None, help="NUM_CORES of the flow (default: the machine's cores, nproc --all)")
    parser.add_argument("--timing-only", action="store_true",
                        help="read and time a flow that has already run in the folder, without running it")
    args = parser.parse_args()
    root = os.path.abspath(args.root)
    default = os.path.join(os.environ["SIGNOFF_DIR"], "flow") if os.environ.get("SIGNOFF_DIR") else \
        os.path.join(root, "build", "flow")
    work = os.path.abspath(args.dir or default)

    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise BenchError("PDK_ROOT is not set")
        if args.lanes < 1:
            raise BenchError(f"--lanes must be at least 1, not {args.lanes}")
        if args.cores is not None and args.cores < 1:
            raise BenchError(f"--cores must be at least 1, not {args.cores}")

        # Flow, from an empty folder
        started, cpu_before = time.time(), children_cpu()
        if not args.timing_only:
            if os.path.isdir(work):
                shutil.rmtree(work)
            os.makedirs(work)
            env = dict(os.environ, LANES=str(args.lanes))
            if args.cores:
                env["NUM_CORES"] = str(args.cores)
            run(["bash", os.path.join(root, "flow", "run_flow.sh"), work], os.path.join(work, "flow.log"), env)
        wall, cpu = time.time() - started, children_cpu() - cpu_before
        logs, reports, results = (FLOW_PATH.format(work=work, kind=kind) for kind in ("logs", "reports", "results"))

        # Reports of the flow
        synthesised = synthesised_cells(read(os.path.join(reports, "synth_stat.txt")), "synth_stat.txt")
        cells = routed_cells(read(os.path.join(results, "6_final.def")), "6_final.def")
        area = core_area(read(os.path.join(logs, "6_report.json")), "6_report.json")
        route_log = read(os.path.join(logs, "5_2_route.log"))
        passes = route_violations(route_log, "5_2_route.log")
        antenna_nets, antenna_pins = antenna_violations(route_log, "5_2_route.log")
        stages = {}
        for stage, steps in STAGES:
            times = [stage_time(read(os.path.join(logs, f"{step}.log")), f"{step}.log") for step in steps]
            stages[stage] = (sum(wall_s for wall_s, _ in times), sum(cpu_s for _, cpu_s in times))

        # Timing, one corner a session
        timing = {}
        for corner, liberty in CORNERS:
            env = dict(os.environ, FLOW_LIBERTY=os.path.join(pdk, KIT_LIB, liberty),
                       FLOW_NETLIST=os.path.join(results, "6_final_timing.v"),
                       FLOW_SPEF=os.path.join(results, "6_final.spef"),
                       FLOW_SDC=os.path.join(root, "flow", "dapod.sdc"))
            for name in ("FLOW_LIBERTY", "FLOW_NETLIST", "FLOW_SPEF", "FLOW_SDC"):
                read(env[name])
            log = os.path.join(work, f"sta_{corner}.log")
            run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(root, "flow", "sta.tcl")], log, env)
            timing[corner] = parse_timing(read(log), f"sta_{corner}.log")
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1

    for stage, (seconds, stage_cpu) in stages.items():
        print(f"{stage}: {seconds / 60:.1f} min, {stage_cpu:.0f} CPU s")
    print("violations after each detailed-routing pass: " + ", ".join(str(count) for count in passes))
    for corner in ("slow", "fast"):
        print(f"{corner}: worst setup in group {timing[corner]['setup'][1]}, "
              f"worst hold in group {timing[corner]['hold'][1]}")
    # signoff names these flow.setup_slack_slow_ns and so on, after the bench
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup'][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold'][0]:.4f}")
    print(f"route_violations = {passes[-1]}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"antenna_pins = {antenna_pins}")
    print(f"cells = {cells}")
    print(f"synthesised_cells = {synthesised}")
    print(f"core_area_um2 = {area:.0f}")
    print(f"lanes = {args.lanes}")
    for stage, (seconds, _) in stages.items():
        print(f"{stage}_s = {seconds:.0f}")
    if not args.timing_only:
        print(f"cpu_s = {cpu:.0f}")
        print(f"wall_s = {wall:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
