import argparse
import os
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ketfe import model  # noqa: E402
from ketfe.ngspice import SimulationError, run_deck  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "ketfe.osdi")
CHARGES = np.round(np.arange(0.25, 10.001, 0.25), 4)
START = 100e-9
STOP = 400e-9
CURRENT_PER_FC = 1e-15 / 1.8e-9


def pulse(charge):
    amplitude = charge * CURRENT_PER_FC
    return f"0 0 {START:.6g} 0 {START + 0.2e-9:.6g} {amplitude:.6g} {START + 1.8e-9:.6g} {amplitude:.6g} " \
           f"{START + 2e-9:.6g} 0"


def run_corner(card, folder, name):
    with open(card) as handle:
        model_card = handle.read()
    lines = [f"* Ketfe model response at {name}", model_card, "vvth vth 0 1.1"]
    for k, charge in enumerate(CHARGES):
        lines += [f"cdet{k} in{k} 0 5p", f"isig{k} in{k} 0 pwl({pulse(charge)})",
                  f"nchan{k} in{k} sha{k} vth hit{k} ketfe_channel"]
    probes = " ".join(f"v(sha{k})" for k in range(CHARGES.size))
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", f"tran 0.01n {STOP:.6g} 0 0.05n",
              f"wrdata {name}_waves.txt {probes}", ".endc", ".end"]
    run_deck(folder, name, "\n".join(lines) + "\n")
    data = np.loadtxt(os.path.join(folder, f"{name}_waves.txt"), ndmin=2)
    if data.shape[1] != 2 * CHARGES.size:
        sys.exit(f"{name}: expected {2 * CHARGES.size} columns")
    time = data[:, 0]
    amplitude, peaking = [], []
    for k in range(CHARGES.size):
        sha = data[:, 2 * k + 1]
        base = model.baseline(time, sha, START - 50e-9, START)
        t_peak, top = model.peak(time, sha, START, START + 150e-9)
        amplitude.append(top - base)
        peaking.append(t_peak - START)
    return np.array(amplitude), np.array(peaking)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--card", nargs=2, action="append", metavar=("CORNER", "CARD"), required=True)
    parser.add_argument("--out", default="build/response")
    parser.add_argument("--png", default="doc/model_response.png")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)

    results = {}
    for name, card in args.card:
        amplitude, peaking = run_corner(card, os.path.abspath(args.out), name)
        results[name] = (amplitude, peaking)
        gain_1fc = amplitude[np.flatnonzero(CHARGES == 1.0)[0]]
        with open(os.path.join(args.out, f"response_{name}.txt"), "w") as handle:
            handle.write(f"# model response at {name}, model card {card}\n")
            handle.write("# charge_fc amplitude_mv peaking_ns deviation_from_1fc_gain_pct\n")
            handle.write("0 0 nan 0\n")
            for q, a, p in zip(CHARGES, amplitude, peaking):
                handle.write(f"{q:g} {a * 1e3:.4f} {p * 1e9:.3f} {(a / q / gain_1fc - 1) * 100:.3f}\n")
        within = CHARGES[np.abs(amplitude / CHARGES / gain_1fc - 1) <= 0.05]
        print(f"{name}: {gain_1fc * 1e3:.2f} mV/fC at 1 fC, {amplitude[-1] * 1e3:.1f} mV at 10 fC, "
              f"peaking {peaking[0] * 1e9:.2f} to {peaking.max() * 1e9:.2f} ns, "
              f"linear within 5% up to {within.max():g} fC")

    # PLOT
    figure, (amplitude_axes, peaking_axes) = plt.subplots(1, 2, figsize=(8.0, 3.3))
    for name, (amplitude, peaking) in results.items():
        amplitude_axes.plot(np.r_[0, CHARGES], np.r_[0, amplitude * 1e3], label=name)
        peaking_axes.plot(CHARGES, peaking * 1e9, label=name)
    amplitude_axes.set(xlabel="charge (fC)", ylabel="amplitude (mV)", xlim=(0, 10))
    peaking_axes.set(xlabel="charge (fC)", ylabel="peaking time (ns)", xlim=(0, 10))
    for axes in (amplitude_axes, peaking_axes):
        axes.grid(alpha=0.3)
    peaking_axes.legend(fontsize=8)
    figure.suptitle("Channel model at 5 pF", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(str(error))
