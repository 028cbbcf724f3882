#!/usr/bin/env python3
"""Logic bench: the self-checking Verilator benches of rtl/ around the model, and the Icarus reset test."""
import argparse
import concurrent.futures
import os
import re
import resource
import shutil
import subprocess
import sys
import time

# RTL in dependency order; dly_cal and zq_fsm come with the others
RTL = ["dapod_pkg", "window_track", "width_track", "prbs7", "train_check", "train_queue", "rx_gearbox",
       "rx_framer", "tx_gearbox", "gate_timer", "gate_train", "margin_scan", "read_centre", "vref_search",
       "dapod_ctrl", "dapod_regs", "dly_cal", "zq_fsm", "dapod_top"]
MODEL = ["model/model_params.sv", "model/dapod_model.sv", "model/dapod_harness.sv"]
PARAMS = "tests/cases/model_params_example.txt"

# Runs of the model bench: name, plusargs
RUNS = [
    ("nominal", ["+case=nominal"]),
    ("zq_open", ["+case=zq_open", "+model_zq_open=1"]),
    ("reset_phase_1", ["+case=reset_phase", "+seed=1", "+model_strobe_phase_ps=1700"]),
    ("reset_phase_2", ["+case=reset_phase", "+seed=2", "+model_strobe_phase_ps=5300"]),
    ("reset_phase_3", ["+case=reset_phase", "+seed=3", "+model_strobe_phase_ps=8900"]),
    ("window_empty", ["+case=window_empty", "+model_open_dq=3"]),
    ("window_split", ["+case=window_split", "+model_eye_width_ui=0.37", "+model_phase_ui_0=0.3025"]),
    ("window_clipped_low", ["+case=window_clipped_low", "+model_eye_width_ui=0.5", "+model_phase_ui_0=0.55"]),
    ("window_clipped_high", ["+case=window_clipped_high", "+model_eye_width_ui=0.5", "+model_phase_ui_0=0.15"]),
    ("fail_window_only", ["+case=fail_window_only", "+model_eye_width_ui=0.8", "+model_phase_ui_0=0.4"]),
    ("reference_085", ["+case=reference_085", "+model_phase_ui_0=0.85"]),
    ("wrap_drift", ["+case=wrap_drift", "+model_temp_rate=0.02"]),
    ("master_long", ["+case=master_long", "+model_master_trim_offset=1", "+model_phase_ui_0=0.02",
                     "+model_phase_ui_1=0.85"]),
    ("retrim_traffic", ["+case=retrim_traffic", "+model_temp_rate=0.1"]),
    ("jump_track_up", ["+case=jump_track_up", "+jump_ps=75", "+model_eye_width_ui=0.8", "+model_phase_ui_0=0.4"]),
    ("jump_track_down", ["+case=jump_track_down", "+jump_ps=-75", "+model_eye_width_ui=0.8",
                         "+model_phase_ui_0=0.4"]),
]

# Cases that fail and stay in, each with the note that gives its cause
LISTED_MISSES = {}

# The three builds side by side, each compiling four files at a time, then the runs four at a time;
# LOGIC_JOBS or --jobs sets another count (below four, each build compiles one file at a time)
JOBS = 4

CASE_LINE = re.compile(r"^case (\S+): (pass|MISS) \((.*)\)$")
FIGURE_LINE = re.compile(r"^(bench\.failures|bench\.zq_open_flagged|logic\.reset_unknowns) = (-?\d+)$")


class BenchError(Exception):
    pass


def run(command, cwd, log):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise BenchError(f"{command[0]} is not installed: {error}")
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[:3])} exited with {done.returncode} (log {log})")
    with open(log) as text:
        return text.read()


def parse(text, name):
    """Case lines and figures of one run; a run without both summary figures is an error."""
    cases, figures = [], {}
    for line in text.splitlines():
        match = CASE_LINE.match(line.strip())
        if match:
            cases.append((match.group(1), match.group(2) == "pass", match.group(3)))
        match = FIGURE_LINE.match(line.strip())
        if match:
            if match.group(1) in figures:
                raise BenchError(f"{name}: {match.group(1)} printed twice")
            figures[match.group(1)] = int(match.group(2))
    for figure in ("bench.failures", "bench.zq_open_flagged"):
        if figure not in figures:
            raise BenchError(f"{name}: no {figure} in its output")
    misses = sum(1 for case in cases if not case[1])
    if misses != figures["bench.failures"]:
        raise BenchError(f"{name}: {misses} MISS lines against bench.failures = {figures['bench.failures']}")
    if not cases:
        raise BenchError(f"{name}: no case lines")
    return cases, figures


def sources(root, names):
    paths = [os.path.join(root, path) for path in names]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"missing source {path}")
    return paths


def build_verilator(root, top, files, folder, log, jobs=JOBS):
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    # C++ at -O1, as the model bench builds: a quarter less build CPU
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-j", str(jobs),
         "-MAKEFLAGS", "OPT_FAST=-O1", "-MAKEFLAGS", "OPT_SLOW=-O0", "-MAKEFLAGS", "OPT_GLOBAL=-O1",
         "--top-module", top, "-Mdir", folder] + files, root, log)
    binary = os.path.join(folder, "V" + top)
    if not os.path.isfile(binary):
        raise BenchError(f"verilator made no {binary}")
    return binary


def side_by_side(jobs, work):
    """The results of the calls in work, in order, at most jobs at a time; the first error is raised once all
    have ended."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(call) for call in work]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=".", help="project root holding rtl/, model/ and tests/cases/")
    parser.add_argument("--out", default=None, help="build and run folder (default: $SIGNOFF_DIR/logic, else "
                        "ROOT/build/logic)")
    parser.add_argument("--only", nargs="*", help="model runs to make (default: all)")
    parser.add_argument("--jobs", type=int, default=None, help="builds and runs at once (default $LOGIC_JOBS, else 4)")
    args = parser.parse_args()
    root = os.path.abspath(args.root)
    # under signoff the run folder is the bench's own; alone, build/logic
    default = os.path.join(os.environ["SIGNOFF_DIR"], "logic") if os.environ.get("SIGNOFF_DIR") else \
        os.path.join(root, "build", "logic")
    out = os.path.abspath(args.out or default)
    os.makedirs(out, exist_ok=True)
    started = time.time()

    try:
        rtl = sources(root, [f"rtl/{name}.sv" for name in RTL])
        model = sources(root, MODEL)
        params = sources(root, [PARAMS])[0]
        bench = sources(root, ["rtl/bench/logic_bench.sv"])
        centre = sources(root, ["rtl/bench/centre_bench.sv"])
        reset = sources(root, ["rtl/bench/reset_test.sv"])

        if args.jobs is None:
            text = os.environ.get("LOGIC_JOBS", str(JOBS))
            if not text.isdigit():
                raise BenchError(f"LOGIC_JOBS must be a whole number, not {text!r}")
            args.jobs = int(text)
        if args.jobs < 1:
            raise BenchError(f"--jobs must be at least 1, not {args.jobs}")

        # Builds
        reset_binary = os.path.join(out, "reset_test.vvp")
        if os.path.exists(reset_binary):
            os.remove(reset_binary)
        compile_jobs = args.jobs if args.jobs >= JOBS else 1
        logic_binary, centre_binary, _ = side_by_side(min(3, args.jobs), [
            lambda: build_verilator(root, "logic_bench", model + rtl + bench, os.path.join(out, "logic_bench"),
                                    os.path.join(out, "build_logic_bench.log"), compile_jobs),
            lambda: build_verilator(root, "centre_bench", rtl + centre, os.path.join(out, "centre_bench"),
                                    os.path.join(out, "build_centre_bench.log"), compile_jobs),
            lambda: run(["iverilog", "-g2012", "-o", reset_binary] + rtl + reset, root,
                        os.path.join(out, "build_reset.log"))])
        built = time.time()

        # Runs, each in its own log; read in the order of RUNS
        runs = [(name, plusargs) for name, plusargs in RUNS if not args.only or name in args.only]
        work = [lambda name=name, plusargs=plusargs: run(
            [logic_binary, f"+model_params={params}", "+model_quiet=1"] + plusargs, root, os.path.join(out, f"{name}.log"))
            for name, plusargs in runs]
        if not args.only:
            work.append(lambda: run([centre_binary], root, os.path.join(out, "centre_bench.log")))
        work.append(lambda: run(["vvp", "-n", reset_binary], root, os.path.join(out, "reset_test.log")))
        texts = side_by_side(args.jobs, work)
        results = []
        zq_open_flagged = 0
        for (name, _), text in zip(runs, texts):
            cases, figures = parse(text, name)
            results += cases
            zq_open_flagged += figures["bench.zq_open_flagged"]
        if not args.only:
            cases, figures = parse(texts[len(runs)], "centre")
            results += cases
        text = texts[-1]
        unknowns = [int(match.group(2)) for match in map(FIGURE_LINE.match, text.splitlines())
                    if match and match.group(1) == "logic.reset_unknowns"]
        if len(unknowns) != 1:
            raise BenchError("the reset test printed no logic.reset_unknowns")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1

    failures = listed = 0
    for name, passed, figure in results:
        if passed:
            print(f"{name}: pass ({figure})")
        elif name in LISTED_MISSES:
            listed += 1
            print(f"{name}: MISS, listed in {LISTED_MISSES[name]} ({figure})")
        else:
            failures += 1
            print(f"{name}: MISS ({figure})")
    print(f"build {built - started:.0f} s, runs {time.time() - built:.0f} s, {len(results)} cases")
    # signoff names these logic.failures and so on, after the bench
    print(f"failures = {failures}")
    print(f"zq_open_flagged = {zq_open_flagged}")
    print(f"reset_unknowns = {unknowns[0]}")
    print(f"listed_misses = {listed}")
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
