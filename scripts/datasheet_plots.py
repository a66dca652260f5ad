"""Draw the datasheet's plots from the run folders of a signoff run.

Usage: datasheet_plots.py RUNS OUT

RUNS is the spec folder of a run of signoff/ketfe.toml (build/signoff/ketfe/spec
after `make test`), OUT the folder for the PNG files.
"""

import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:green"}
SIZE = (5.0, 3.2)
DPI = 110


class PlotDataError(RuntimeError):
    pass


def run_folder(runs, bench, name):
    path = os.path.join(runs, bench, name)
    if not os.path.isdir(path):
        raise PlotDataError(f"no run folder {path}")
    return path


def save(figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# PULSE RESPONSE

def pulse_window(path, start=1.5e-6, before=5e-9, after=80e-9):
    """The 2 fC pulse of the pulse bench, in ns from its start and mV above the pedestal."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise PlotDataError(f"{path}: not a two-column waveform")
    time, volts = data[:, 0], data[:, 1]
    pedestal = np.interp(start, time, volts)
    inside = (time >= start - before) & (time <= start + after)
    return (time[inside] - start) * 1e9, (volts[inside] - pedestal) * 1e3


def plot_pulses(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        folder = run_folder(runs, "pulse", f"{corner}_cdet_5p_ileak_0")
        time, millivolts = pulse_window(os.path.join(folder, "pulse_wave.txt"))
        axes.plot(time, millivolts, color=COLOURS[corner], label=corner)
    axes.set_xlabel("time from the sensor pulse (ns)")
    axes.set_ylabel("shaper output (mV)")
    axes.set_title("2 fC at 5 pF, extracted core")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, "pulse_corners.png")


# INJECTOR

CODE_LINE = re.compile(r"^code (\d+) charge (\S+) fC$")


def injector_codes(log):
    """Charge of every code from a mismatch sample of the inject bench."""
    charges = {}
    with open(log) as handle:
        for line in handle:
            match = CODE_LINE.match(line.strip())
            if match:
                charges[int(match.group(1))] = float(match.group(2))
    if sorted(charges) != list(range(256)):
        raise PlotDataError(f"{log}: {len(charges)} of 256 codes")
    return np.array([charges[code] for code in range(256)])


def plot_injector(runs, out):
    figure, (axes, steps) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.5), sharex=True)
    found = 0
    for corner in CORNERS:
        folders = sorted(glob.glob(os.path.join(runs, "inject", f"{corner}_*sample*")))
        for index, folder in enumerate(folders):
            charge = injector_codes(os.path.join(folder, "run.log"))
            axes.plot(np.arange(256), charge, color=COLOURS[corner], lw=0.8, label=None if index else corner)
            steps.plot(np.arange(1, 256), np.diff(charge), color=COLOURS[corner], lw=0.5)
            found += 1
    if not found:
        raise PlotDataError("no mismatch sample of the inject bench")
    axes.set_ylabel("injected charge (fC)")
    axes.set_title("Injector, mismatch samples")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    steps.axhline(0.05, color="grey", ls="--", lw=0.8)
    steps.set_xlabel("code")
    steps.set_ylabel("step (fC)")
    steps.grid(alpha=0.3)
    save(figure, out, "injector_codes.png")


# THRESHOLD TRIM

def trim_channels(path):
    """Each channel's 50% point at 1 fC before and after trim, in fC."""
    data = np.loadtxt(path, ndmin=2, comments="#")
    if data.shape[1] < 7 or data.shape[0] < 2:
        raise PlotDataError(f"{path}: not a channel table")
    return data[:, 5], data[:, 6]


def plot_trim(runs, out):
    figure, axes = plt.subplots(figsize=SIZE)
    position = 0
    ticks, names = [], []
    for corner in CORNERS:
        folders = sorted(glob.glob(os.path.join(runs, "trim", f"{corner}_*sample*")))
        if not folders:
            raise PlotDataError(f"no trim sample at {corner}")
        for folder in folders:
            before, after = trim_channels(os.path.join(folder, "channels.txt"))
            axes.plot(np.full(before.size, position - 0.15), before, "o", ms=2.5, color="grey")
            axes.plot(np.full(after.size, position + 0.15), after, "o", ms=2.5, color=COLOURS[corner])
            ticks.append(position)
            names.append(f"{corner} {os.path.basename(folder).rsplit('_', 1)[-1]}")
            position += 1
    axes.set_xticks(ticks, names, rotation=60, fontsize=7)
    axes.set_ylabel("50% point at 1 fC threshold (fC)")
    axes.set_title("Threshold before (grey) and after trim")
    axes.grid(alpha=0.3)
    save(figure, out, "trim_spread.png")


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    runs, out = argv
    os.makedirs(out, exist_ok=True)
    try:
        plot_pulses(runs, out)
        plot_injector(runs, out)
        plot_trim(runs, out)
    except (PlotDataError, OSError, ValueError) as error:
        sys.exit(f"datasheet_plots.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
