#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from eye import align, check_waveform
from lane_files import increasing, read_table
from prbs import read_symbols

UI_PS = 500.0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eye of the transistor lane's slicer input.")
    parser.add_argument("run", help="a lane run folder, or a folder above one")
    parser.add_argument("png")
    parser.add_argument("--start-ps", type=float, default=1000.0)
    parser.add_argument("--lead", type=int, default=16)
    args = parser.parse_args(argv)

    found = sorted(Path(args.run).rglob("window*_analog.txt"))
    if not found or len({path.parent for path in found}) != 1:
        print(f"plot_eye: expected the window records of one lane run under {args.run}, found {len(found)}",
              file=sys.stderr)
        return 1
    folder = found[0].parent

    # Two UIs per trace, centred on the symbol, from every window
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for path in found:
        table = increasing(read_table(path, 4))
        time_ps, v_mv = check_waveform(table[:, 0], table[:, 1] * 1e3)
        sent = read_symbols(folder / f"driver_{path.name.removesuffix('_analog.txt')}_symbols.txt")
        latency = align(time_ps, v_mv, sent, args.start_ps, UI_PS)
        first = args.start_ps + latency + args.lead * UI_PS
        last = min(args.start_ps + latency + len(sent) * UI_PS, time_ps[-1]) - 2 * UI_PS
        for begin in np.arange(first - UI_PS / 2, last, UI_PS):
            inside = (time_ps >= begin) & (time_ps <= begin + 2 * UI_PS)
            axes.plot(time_ps[inside] - begin, v_mv[inside], color="tab:blue", linewidth=0.3, alpha=0.5)
    axes.set_xlim(0, 2 * UI_PS)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("slicer input (mV, differential)")
    axes.set_title(f"Transistor lane eye, {folder.name} corner, even bank extracted", fontsize=10)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
