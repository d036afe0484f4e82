# ==============================================================================
# lock_transient.py : lock transient plot of the loop model
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from arlinq.model import analog, loop

FCW    = loop.FCW_SPUR
CYCLES = 1000


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock transient of the loop model from a blocks bench folder.")
    parser.add_argument("blocks", help="finished blocks bench folder (dco, dtc, tdc, counter)")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    parser.add_argument("--label", default="", help="run that made the tables, for the title")
    arguments = parser.parse_args(argv)

    parameters = analog.parameters_from_blocks(arguments.blocks)
    expected = loop.true_g(parameters, FCW)
    period = 1e6 / parameters.reference_hz
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7.0, 6.0))

    # G started 30 % high and low
    for sign, style in ((+1, "-"), (-1, "--")):
        trace = loop.run(parameters, loop.settings(parameters, FCW, expected * (1 + sign * loop.G_OFF)), CYCLES)
        time = np.arange(trace.lock.size) * period
        label = f"G start {'+' if sign > 0 else '-'}{loop.G_OFF:.0%}"
        axes[0].plot(time, trace.phase_error, style, linewidth=0.8, label=label)
        axes[1].plot(time, 100 * (trace.g_value / expected - 1), style, linewidth=0.8, label=label)
        axes[2].plot(time, trace.fine, style, linewidth=0.8, label=label)
        locked = loop.lock_cycle(trace)
        if locked is not None:
            for axis in axes:
                axis.axvline(time[locked], color="grey", linestyle=style, linewidth=0.6)

    axes[0].set_ylabel("phase error (UI)")
    axes[1].set_ylabel("G error (%)")
    axes[2].set_ylabel("fine code")
    axes[2].set_xlabel("time (us)")
    axes[1].axhspan(-2, 2, color="0.9")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].legend(loc="upper right", fontsize=8)
    title = f"Loop model at FCW {FCW}, lock marked in grey"
    figure.suptitle(f"{title}\n{arguments.label}" if arguments.label else title, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
