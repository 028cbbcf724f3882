#!/usr/bin/env python3
"""Plot the channel's |S21| from the ngspice ac run (writes doc/plots/channel_loss.png)."""

import argparse
import pathlib
import sys
import tempfile

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import channel_check  # noqa: E402

REPOSITORY = pathlib.Path(__file__).resolve().parent.parent
DEFAULT_OUTPUT = REPOSITORY / "doc" / "plots" / "channel_loss.png"


def plot(s21_path, output):
    frequencies, s21 = channel_check.read_s21(s21_path)
    loss = channel_check.loss_db(s21_path)
    shown = (frequencies >= 10e6) & (frequencies <= 5e9)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.semilogx(frequencies[shown] / 1e9, 20 * np.log10(np.abs(s21[shown])), color="tab:blue")
    axes.plot([0.8], [-loss], "o", color="tab:red")
    axes.annotate(f"{-loss:.2f} dB at 800 MHz", (0.8, -loss), textcoords="offset points",
                  xytext=(10, 10), color="tab:red")
    axes.set_xticks([0.01, 0.1, 1, 5], ["0.01", "0.1", "1", "5"])
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB), 40 ohm references")
    axes.set_title("Channel insertion loss, schematic model\n"
                   "ngspice ac run of channel/channel_ac.sp on channel/channel.sp", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)
    return loss


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", help="run folder (default: a new temporary folder)")
    parser.add_argument("--output", default=str(DEFAULT_OUTPUT))
    arguments = parser.parse_args(argv)

    directory = pathlib.Path(arguments.dir or tempfile.mkdtemp(prefix="channel_plot_"))
    directory.mkdir(parents=True, exist_ok=True)
    try:
        channel_check.run_ac(directory)
        loss = plot(directory / "s21_log.txt", pathlib.Path(arguments.output))
    except channel_check.ChannelCheckError as error:
        print(f"channel plot failed: {error}", file=sys.stderr)
        return 1
    print(f"loss_800mhz_db = {loss:.3f}")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
