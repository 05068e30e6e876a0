#!/usr/bin/env python3
"""Phases and residue of the last whole conversion that stage_op ran, for the stage's document."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
DEFAULT_DATA = ROOT / "build/signoff/stage/spec/stage_op/typical/conversion.txt"
DEFAULT_FIGURE = ROOT / "doc/figures/stage_conversion.png"

# columns of the bench's wrdata line, in order
SIGNALS = ["CLK", "P1", "P1E", "LA", "SW", "LBCD", "P2", "PR", "OUTP", "OUTN", "SUMP", "SUMN",
           "D2", "D1", "D0"]
PHASES = ["CLK", "P1", "P1E", "PR", "LA", "SW", "LBCD", "P2"]


class DataError(ValueError):
    pass


def read(path):
    """time and {signal: values} from a wrdata file of the SIGNALS."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as problem:
        raise DataError(f"{path} cannot be read: {problem}") from None
    if table.shape[1] != 2 * len(SIGNALS) or table.shape[0] < 10:
        raise DataError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows; "
                        f"expected {2 * len(SIGNALS)} columns of time and value pairs")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise DataError(f"{path}: time does not rise")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}


def last_conversion(time, clock):
    """(start, end) of the last conversion between two rising edges of CLK."""
    high = clock > clock.max() / 2
    rising = time[1:][high[1:] & ~high[:-1]]
    if len(rising) < 2:
        raise DataError("fewer than two rising edges of CLK, so no whole conversion")
    return rising[-2], rising[-1]


def draw(time, signals, figure_path):
    start, end = last_conversion(time, signals["CLK"])
    window = (time >= start - 20e-9) & (time <= end + 20e-9)
    t = (time[window] - start) * 1e9
    rail = signals["CLK"].max()

    figure, (phases, outputs) = plt.subplots(2, 1, sharex=True, figsize=(8, 6.5),
                                             gridspec_kw={"height_ratios": [3, 2]})
    for row, name in enumerate(PHASES):
        offset = (len(PHASES) - 1 - row) * 1.3
        phases.plot(t, signals[name][window] / rail + offset, linewidth=1)
        phases.text(-25, offset + 0.3, name, ha="right", va="center", fontsize=8)
    phases.set_yticks([])
    phases.set_xlim(t[0], t[-1])
    phases.set_title("Phases (each 0 to VDD)", fontsize=9)

    residue = signals["OUTP"][window] - signals["OUTN"][window]
    outputs.plot(t, signals["OUTP"][window], label="OUTP", linewidth=1)
    outputs.plot(t, signals["OUTN"][window], label="OUTN", linewidth=1)
    outputs.plot(t, residue, label="OUTP - OUTN", linewidth=1.5)
    outputs.plot(t, signals["SUMP"][window], label="SUMP", linewidth=0.8, linestyle=":")
    outputs.set_xlabel("time after the rising edge of CLK (ns)")
    outputs.set_ylabel("V")
    outputs.legend(fontsize=7, ncol=4, loc="lower right")
    outputs.grid(alpha=0.3)

    figure.tight_layout()
    figure.savefig(figure_path, dpi=110)
    plt.close(figure)
    return start, end


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", nargs="?", type=Path, default=DEFAULT_DATA)
    parser.add_argument("--out", type=Path, default=DEFAULT_FIGURE)
    arguments = parser.parse_args(argv)
    try:
        time, signals = read(arguments.data)
        start, end = draw(time, signals, arguments.out)
    except DataError as problem:
        print(f"stage_conversion: {problem}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: conversion from {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
