#!/usr/bin/env python3
# ==============================================================================
# plot_pulses.py -- full-scale pulses of the four mode combinations
# ==============================================================================
"""Plot outp - outn of the four range and polarity combinations from the
window testbench, with the SAR window."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import enc  # noqa: E402

COMBINATIONS = (
    ("window_a_neg.txt", "A, -100 fC, 18.5 pF (mode A)"),
    ("window_a_pos.txt", "A, +100 fC, 18.5 pF"),
    ("window_b_pos.txt", "B, +500 fC, 40 pF (mode B)"),
    ("window_b_neg.txt", "B, -500 fC, 40 pF"),
)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the window testbench at one corner")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="full-scale pulses, tt, CSA core extracted")
    arguments = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for name, label in COMBINATIONS:
        try:
            time, value = enc.read_pulse(Path(arguments.run) / name)
        except enc.MeasureError as error:
            print(f"plot_pulses: {error}", file=sys.stderr)
            return 1
        axes.plot(time * 1e6, value, linewidth=1.0, label=label)
    for level in (-0.6, 0.6):
        axes.axhline(level, color="grey", linestyle=":", linewidth=0.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("outp - outn (V)")
    axes.set_title(arguments.title)
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="center right", fontsize=7)
    figure.tight_layout()
    figure.savefig(arguments.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
