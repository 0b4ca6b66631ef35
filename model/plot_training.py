#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

COLUMNS = 8     # word, four levels, three thresholds


def read_trace(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    if not any(line.strip() and not line.startswith("#") for line in path.read_text().splitlines()):
        raise ValueError(f"{path}: no trace lines")
    try:
        table = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if table.shape[1] != COLUMNS or len(table) < 2:
        raise ValueError(f"{path}: expected {COLUMNS} columns and at least two lines, found shape {table.shape}")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: word count does not increase")
    return table


def plot(table, title, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    words = table[:, 0]
    for level in range(4):
        axes.plot(words, table[:, 1 + level], color="tab:blue", linewidth=1.0,
                  label="levels L0 to L3" if level == 0 else None)
    for threshold in range(3):
        axes.plot(words, table[:, 5 + threshold], color="tab:red", linewidth=1.0, linestyle="--",
                  label="even data thresholds" if threshold == 0 else None)
    axes.set_xlabel("32-bit words")
    axes.set_ylabel("slicer input (mV)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tracked levels and thresholds against words, from a harness trace.")
    parser.add_argument("trace", help="harness +trace file")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run that made the trace")
    args = parser.parse_args(argv)
    try:
        plot(read_trace(args.trace), args.title, args.out)
    except (OSError, ValueError) as error:
        print(f"plot_training.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
