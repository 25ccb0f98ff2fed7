#!/usr/bin/env python3
"""Draw the datasheet's curves from a signoff run of signoff/channel.toml."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from characterise import LEVELS_MV, figures_of, sweep_pairs  # noqa: E402
from linearity import profile  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def linearity_plot(run, output):
    log = run / "spec" / "model" / "tt" / "sweep_spread" / "model.log"
    shape = profile(sweep_pairs(log.read_text().splitlines()))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    upper.plot(shape.codes, [v if v is not None else float("nan") for v in shape.inl], lw=0.8)
    upper.set_ylabel("INL (LSB)")
    lower.plot(shape.codes, [v if v is not None else float("nan") for v in shape.dnl], lw=0.6)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    upper.set_title("Static linearity, model at tt, loads spread from 50 to 400 mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def delay_plot(run, output):
    figure, axes = plt.subplots(figsize=(6.4, 3.4))
    for corner in CORNERS:
        figures = figures_of((run / "spec" / "delay" / corner / "run.log").read_text())
        delays = [figures[f"delay_{level}_ns"] for level in LEVELS_MV]
        axes.plot(LEVELS_MV, delays, marker="o", label=corner)
    axes.set_xlabel("held level (mV)")
    axes.set_ylabel("delay (ns)")
    axes.set_title("Comparator delay against held level, extracted layout", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/channel")
    arguments = parser.parse_args()
    run = ROOT / arguments.run
    linearity_plot(run, ROOT / "doc" / "linearity.png")
    delay_plot(run, ROOT / "doc" / "delay.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
