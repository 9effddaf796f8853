import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.edges import rising_edges  # noqa: E402
from meas.wrdata import read_wrdata  # noqa: E402


def replaced_cycle_errors(time, ref, out, vdd, n):
    refs = rising_edges(time, ref, vdd / 2, 0.05 * vdd)
    outs = rising_edges(time, out, vdd / 2, 0.05 * vdd)
    cycles, errors = [], []
    for index, edge in enumerate(refs):
        replaced = np.searchsorted(outs, edge)
        if 1 <= replaced and replaced + n <= outs.size:
            periods = np.diff(outs[replaced - 1:replaced + n])
            cycles.append(index)
            errors.append((periods[0] - periods[1:].mean()) * 1e12)
    return np.array(cycles), np.array(errors)


def main():
    parser = argparse.ArgumentParser(prog="python3 benches/plot_loop.py",
                                     description="Lock transient of a closed-loop run as a PNG.")
    parser.add_argument("waveform", help="waveform.txt of a loop run")
    parser.add_argument("--output", default="doc/loop_lock_tt.png")
    parser.add_argument("--n", type=int, default=7)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="Closed loop on transistors, tt, N = 7")
    parser.add_argument("--skip", type=int, default=5, help="start-up cycles left out of the plot")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = read_wrdata(args.waveform)
    time = wave.time
    cycles, errors = replaced_cycle_errors(time, wave.column("v(refb)"), wave.column("v(clkout)"),
                                           args.vdd, args.n)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    # The first cycles hold the counter reset and the ring's start, hundreds of ps off.
    shown = cycles >= args.skip
    top.plot(cycles[shown], errors[shown], ".-", markersize=3)
    top.set_ylim(-80, 80)
    top.axhline(30, color="grey", linewidth=0.8, linestyle="--")
    top.axhline(-30, color="grey", linewidth=0.8, linestyle="--")
    top.set_ylabel("replaced-cycle error (ps)")
    top.set_title(args.title)
    top.grid(alpha=0.3)
    bottom.plot(time * 1e8, wave.column("v(vlock)") > args.vdd / 2, drawstyle="steps-post")
    bottom.set_ylabel("lock")
    bottom.set_xlabel("reference cycle")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main())
