#!/usr/bin/env python3
"""Read eye at the slicer input from a lane run folder: python3 tools/plot_read_eye.py RUN_FOLDER OUT.png"""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tools"))

import corner_header  # noqa: E402
import lane as lane_bench  # noqa: E402
import measure  # noqa: E402
from run_folder import RunFolderError, figure, included, read_figures, stage_source  # noqa: E402

NAMES = ["v(dqs_t)", "v(dqs_c)", "v(xslice.dq_core)", "v(rx_rst)"]


def read_run(folder):
    """The read run that the lane measured: the second one where the DRAM stored other bits."""
    for name in ("read_stored", "read"):
        data = folder / name / f"{name}.txt"
        if data.is_file():
            return folder / name / f"{name}.sp", data
    raise RunFolderError(f"no read run in {folder}")


def bit_starts(data, vdd, vddq, bits):
    """Pad strobe crossings that start the compared bits: the first after the receiver leaves reset,
    less the preamble's toggle, as the lane compares them."""
    released = measure.crossings(data["time"], data["v(rx_rst)"], vdd / 2, "fall")
    if len(released) != 1:
        raise RunFolderError(f"the receiver left reset {len(released)} times")
    try:
        edges = lane_bench.strobe_crossings(data, "v(dqs_t)", "v(dqs_c)", vddq, released[0], data["time"][-1])
    except lane_bench.LaneError as error:
        raise RunFolderError(str(error)) from None
    needed = lane_bench.TOGGLE_EDGES + bits
    if len(edges) < needed:
        raise RunFolderError(f"{len(edges)} strobe crossings at the pad, {needed} needed")
    return edges[lane_bench.TOGGLE_EDGES:needed]


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    folder, out = Path(sys.argv[1]).resolve(), Path(sys.argv[2])
    try:
        corner = corner_header.corner(folder.name)
        figures = read_figures(folder / "command.log")
        deck, data_file = read_run(folder)
        source = stage_source(included(deck))
        data = measure.read_wrdata(data_file, NAMES)
        bits = int(figure(figures, "read_bits"))
        starts = bit_starts(data, float(corner["vdd"]), float(corner["params"]["vddq"]), bits)
        eye = figure(figures, "read_eye_mv")
        phases = (figure(figures, "sample_phase_rise_ui"), figure(figures, "sample_phase_fall_ui"))
    except (RunFolderError, measure.MeasureError, SystemExit) as error:
        print(f"read eye plot failed: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot
    ui = lane_bench.UI
    time_axis, value = data["time"], data["v(xslice.dq_core)"]
    figure_, axes = plot.subplots(figsize=(6.4, 4.0), dpi=100)
    for start in starts[:-1]:
        inside = (time_axis >= start - ui / 2) & (time_axis <= start + 1.5 * ui)
        axes.plot((time_axis[inside] - start) / ui, value[inside], color="tab:blue", linewidth=0.5, alpha=0.5)
    # the fall slicer dashed, so that both show where the two sample at nearly the same phase
    for phase, colour, style, slicer in zip(phases, ("tab:red", "tab:orange"), ("-", "--"), ("rise", "fall")):
        axes.axvline(phase, color=colour, linestyle=style, linewidth=1.0, label=f"{slicer} slicer sampling instant")
        axes.axvline(phase + 1, color=colour, linestyle=style, linewidth=1.0)
    axes.set_xlabel("time from the strobe crossing at the pad (UI)")
    axes.set_ylabel("slicer input (V)")
    stage = "the extracted dly_stage layout" if source == "extracted" else "the dly_stage schematic"
    run = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
    axes.set_title(f"Read eye at the slicer input, corner {folder.name}: {eye:.0f} mV over 0.55 UI\n"
                   f"transistor lane with {stage}, {bits} PRBS7 bits\nrun {run}", fontsize=8)
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure_.tight_layout()
    figure_.savefig(out)
    plot.close(figure_)
    return 0


if __name__ == "__main__":
    sys.exit(main())
