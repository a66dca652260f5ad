import argparse
import os
import re
import sys

import matplotlib
import numpy as np
from concurrent.futures import ThreadPoolExecutor
from scipy import special

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ketfe import model, scurve  # noqa: E402
from ketfe.ngspice import SimulationError, read_numbers, run_deck  # noqa: E402

OSDI = os.path.join(ROOT, "build", "model", "ketfe.osdi")
ELECTRONS_PER_FC = 6241.509
CURRENT_PER_FC = 1e-15 / 1.8e-9
CDET = 5e-12
ILEAK = 100e-9  # the noise condition of the ENC row
CODES = [0, 16, 31]
CHANNEL_OFFSET = 10e-3  # an example channel, about 1.2 sigma of the plan's pre-trim spread
TARGET_FC = 1.0
POINTS = 13
SPAN_SIGMA = 3.5
TRIALS = int(os.environ.get("SCURVE_TRIALS", "100"))
PERIOD = 1e-6
SETTLE = 10  # pulses of the run without noise, to the steady baseline of the train
START = 1e-6

# NOISE SOURCES
# trrandom holds a Gaussian value for each step, which gives a one-sided
# density of 2 sigma^2 step below about a tenth of 1/step. The series voltage
# drives the strip capacitance, as the model's own series noise does in
# .noise. The model's flicker term is not reproduced.
NOISE_STEP = 1e-9
MAX_STEP = 0.5e-9

# HIT COUNTING
# A bench latch per channel is set by HIT, reset before each pulse and added
# to a counter after it, so the deck reports hits without storing waveforms.
# The latch regenerates to 0 or 1 within a few nanoseconds, because a HIT
# that only grazed VDDD/2 left it half set and the count fractional.
RESET = 20e-9
SAMPLE = 200e-9
SAMPLE_WIDTH = 5e-9
EDGE = 0.1e-9


def card_values(card):
    values = dict(re.findall(r"^\+\s*(\w+)=(\S+)", card, re.M))
    return {name: float(value) for name, value in values.items()}


def pulse_train(charge, count, start=START, period=PERIOD):
    amplitude = charge * CURRENT_PER_FC
    points = ["0 0"]
    for k in range(count):
        t = start + k * period
        points.append(f"{t:.9g} 0 {t + 0.2e-9:.9g} {amplitude:.6g} {t + 1.8e-9:.9g} {amplitude:.6g} "
                      f"{t + 2e-9:.9g} 0")
    return " ".join(points)


def quiet_run(card, folder, corner):
    """The model's 1 fC gain without noise, and its output noise from .noise."""
    lines = [f"* Ketfe model s-curves: gain and noise at {corner}", card, "vvth vth 0 1.1",
             f"cdet in 0 {CDET:g}", f"ileak in 0 {ILEAK:g}",
             f"isig in 0 dc 0 ac 1 pwl({pulse_train(1.0, 1, 100e-9)})",
             "nchan in sha vth hit ketfe_channel", ".control", f"pre_osdi {OSDI}", "set num_threads=1",
             "tran 0.01n 300n 0 0.05n", "meas tran base avg v(sha) from=50n to=100n",
             "meas tran top max v(sha) from=100n to=200n", "let gain = top - base",
             "set gain = \"$&gain\"", "noise v(sha) isig dec 40 1k 1g", "setplot noise2",
             "echo $gain $&onoise_total > quiet.txt", ".endc", ".end"]
    run_deck(folder, f"quiet_{corner}", "\n".join(lines) + "\n")
    return read_numbers(os.path.join(folder, "quiet.txt"), 2)


def channel_lines(k, card_name, charge, trials, half, sigma_current, sigma_voltage, noise):
    """One model channel with its strip, leakage, pulse train, noise and hit counter."""
    lines = [f"* CHANNEL {k}: {card_name}, {charge:.4f} fC",
             f"nch{k} in{k} sha{k} vth hit{k} {card_name}",
             f"cdet{k} in{k} x{k} {CDET:g}",
             f"ileak{k} in{k} 0 {ILEAK:g}",
             f"isig{k} in{k} 0 pwl({pulse_train(charge, trials if charge > 0 else 0)})"]
    if noise:
        # A trrandom voltage source stepped the run about five times finer
        # than a trrandom current source, so the series voltage is a current
        # into a 1 ohm resistor, copied by a VCVS.
        lines += [f"iser{k} 0 s{k} dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma_voltage:.6g} 0)",
                  f"rser{k} s{k} 0 1",
                  f"eser{k} x{k} 0 s{k} 0 1",
                  f"ipar{k} in{k} 0 dc 0 trrandom(2 {NOISE_STEP:g} 0 {sigma_current:.6g} 0)"]
    else:
        lines.append(f"vser{k} x{k} 0 0")
    lines += [f"cl{k} l{k} 0 1p",
              f"rl{k} l{k} 0 1G",
              f"bl{k} 0 l{k} i = 1e-2*(0.5*(1 + tanh(50*(v(hit{k}) - {half:g})))*(1 - v(l{k})) - v(rst)*v(l{k}))"
              f" + 4e-3*(v(l{k}) - 0.5)*v(l{k})*(1 - v(l{k}))",
              f"ccnt{k} cnt{k} 0 1",
              f"rcnt{k} cnt{k} 0 1e15",
              f"bcnt{k} 0 cnt{k} i = 0.5*(1 + tanh(50*(v(l{k}) - 0.5)))*v(smp)/{SAMPLE_WIDTH + EDGE:g}"]
    return lines


def deck(card, values, vth, items, name, seed, trials, noise):
    """Every item (code, charge) a channel of its own; a charge of 0 is a noise-only channel."""
    half = values["vddd"] / 2
    sigma_current = np.sqrt(values["noise_par"] ** 2 + 2 * model.Q_E * ILEAK) / np.sqrt(2 * NOISE_STEP)
    sigma_voltage = values["noise_en"] / np.sqrt(2 * NOISE_STEP)
    body = card.split("\n")[1:] + [f"+ channel_offset={CHANNEL_OFFSET:g}"]
    lines = [f"* Ketfe model s-curves: {name}", f".option seed={seed}", f"vvth vth 0 {vth:.7g}",
             f"vrst rst 0 pulse(0 1 {START - RESET:.6g} {EDGE:g} {EDGE:g} 2n {PERIOD:g})",
             f"vsmp smp 0 pulse(0 1 {START + SAMPLE:.6g} {EDGE:g} {EDGE:g} {SAMPLE_WIDTH:g} {PERIOD:g})"]
    for code in sorted({code for code, _ in items}):
        lines += [f".model ketfe_code{code} ketfe_model", *body, f"+ trim={code}"]
    for k, (code, charge) in enumerate(items):
        lines += channel_lines(k, f"ketfe_code{code}", charge, trials, half, sigma_current, sigma_voltage, noise)
    stop = START + trials * PERIOD
    last = START + (trials - 1) * PERIOD
    saves = " ".join(f"v(cnt{k}) v(sha{k})" for k in range(len(items)))
    control = [".control", f"pre_osdi {OSDI}", "set num_threads=1", f"set rndseed={seed}", f"save {saves}",
               f"tran {MAX_STEP:g} {stop:.6g} 0 {MAX_STEP:g}"]
    for k in range(len(items)):
        control += [f"let hits{k} = v(cnt{k})[length(time) - 1]",
                    f"meas tran top{k} max v(sha{k}) from={last:.6g} to={last + SAMPLE:.6g}",
                    f"meas tran avg{k} avg v(sha{k}) from={START:.6g} to={stop:.6g}",
                    f"meas tran rms{k} rms v(sha{k}) from={START:.6g} to={stop:.6g}",
                    f"let sigma{k} = sqrt(rms{k}^2 - avg{k}^2)"]
    fields = " ".join(f"$&hits{k} $&top{k} $&sigma{k}" for k in range(len(items)))
    control += [f"echo {fields} > {name}.txt", ".endc", ".end"]
    return lines + control


def run_decks(jobs, folder):
    """Each (name, lines, count) in its own ngspice, two at a time; returns hits, last peak and rms per channel."""
    def one(job):
        name, lines, count = job
        run_deck(folder, name, "\n".join(lines) + "\n")
        return read_numbers(os.path.join(folder, f"{name}.txt"), 3 * count).reshape(count, 3)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, jobs))


def scan(card, values, folder, corner, gain, sigma_fc, seed):
    vth = values["shaper_ped"] + gain * TARGET_FC - values["disc_offset"]
    items = {}
    for code in CODES:
        trip = vth + values["disc_offset"] + CHANNEL_OFFSET + (code - 16) * values["trim_lsb"]
        centre = (trip - values["shaper_ped"]) / gain
        items[code] = [(code, q) for q in centre + np.linspace(-SPAN_SIGMA, SPAN_SIGMA, POINTS) * sigma_fc]
    items[CODES[0]].append((CODES[0], 0.0))

    # The pulse train lowers the baseline through the DC block, so each
    # channel's charge is restated as the single pulse of the same height
    # above the pedestal, from a run without noise.
    quiet_jobs = [(f"train_{corner}_{code}", deck(card, values, vth, items[code], f"train_{corner}_{code}",
                                                  seed, SETTLE, False), len(items[code])) for code in CODES]
    noisy_jobs = [(f"scan_{corner}_{code}", deck(card, values, vth, items[code], f"scan_{corner}_{code}",
                                                 seed + k, TRIALS, True), len(items[code]))
                  for k, code in enumerate(CODES)]
    quiet = run_decks(quiet_jobs, folder)
    noisy = run_decks(noisy_jobs, folder)

    rows = []
    for code, steady, result in zip(CODES, quiet, noisy):
        for (item_code, charge), still, measured in zip(items[code], steady, result):
            if charge == 0:
                baseline_sigma = measured[2]
                continue
            hits = measured[0]
            if abs(hits - round(hits)) > 0.05 or not -0.05 < hits < TRIALS + 0.05:
                sys.exit(f"{corner}: a hit count of {hits} is not a whole number of trials")
            rows.append((code, charge, (still[1] - values["shaper_ped"]) / gain, int(round(hits))))
    return rows, baseline_sigma, vth


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--card", nargs=2, action="append", metavar=("CORNER", "CARD"), required=True)
    parser.add_argument("--seed", type=int, default=11)
    parser.add_argument("--out", default="build/scurves")
    parser.add_argument("--png", default="doc/model_scurves.png")
    args = parser.parse_args()
    folder = os.path.abspath(args.out)
    os.makedirs(folder, exist_ok=True)

    curves = {}
    for name, path in args.card:
        with open(path) as handle:
            card = handle.read().strip()
        values = card_values(card)
        gain, onoise = quiet_run(card, folder, name)
        enc_fc = onoise / gain
        rows, quiet_sigma, vth = scan(card, values, folder, name, gain, enc_fc, args.seed)
        codes = np.array([row[0] for row in rows])
        charges = np.array([row[2] for row in rows])
        counts = np.array([row[3] for row in rows])
        fits = {}
        with open(os.path.join(folder, f"scurves_{name}.txt"), "w") as handle:
            handle.write(f"# model s-curves at {name}, card {path}, seed {args.seed}, vth {vth:.6g} V, "
                         f"channel offset {CHANNEL_OFFSET * 1e3:g} mV, {TRIALS} pulses at {PERIOD * 1e6:g} us\n"
                         "# code charge_fc equivalent_single_pulse_fc hits\n")
            for code, charge, equivalent, hits in rows:
                handle.write(f"{code} {charge:.5f} {equivalent:.5f} {hits}\n")
        for code in CODES:
            pick = codes == code
            fits[code] = scurve.fit_scurve(charges[pick], counts[pick], TRIALS)
        thresholds = np.array([[fits[code].midpoint for code in CODES]])
        picked = scurve.pick_trim_codes(CODES, thresholds, TARGET_FC)
        curves[name] = (charges, codes, counts, fits)

        noise_e = [fits[code].noise * ELECTRONS_PER_FC for code in CODES]
        print(f"{name}: ENC from .noise {enc_fc * ELECTRONS_PER_FC:.1f} e, "
              f"transient baseline {quiet_sigma / gain * ELECTRONS_PER_FC:.1f} e")
        for code, width in zip(CODES, noise_e):
            fit = fits[code]
            print(f"  code {code:2d}: 50% point {fit.midpoint:.4f} +- {fit.midpoint_error:.4f} fC, "
                  f"noise {width:.1f} +- {fit.noise_error * ELECTRONS_PER_FC:.1f} e "
                  f"({(width / (enc_fc * ELECTRONS_PER_FC) - 1) * 100:+.1f}% against .noise)")
        print(f"  code picked for {TARGET_FC:g} fC: {picked.codes[0]} "
              f"(threshold {picked.thresholds[0]:.4f} fC by interpolation)")

    # PLOT
    name = args.card[0][0]
    charges, codes, counts, fits = curves[name]
    figure, axes = plt.subplots(figsize=(5.0, 3.4))
    grid = np.linspace(charges.min(), charges.max(), 200)
    for code in CODES:
        pick = codes == code
        fit = fits[code]
        line, = axes.plot(grid, 0.5 * (1 + special.erf((grid - fit.midpoint) / (fit.noise * np.sqrt(2)))),
                          label=f"code {code}")
        axes.plot(charges[pick], counts[pick] / TRIALS, "o", ms=3, color=line.get_color())
    axes.set(xlabel="charge (fC)", ylabel="hit fraction", title=f"Model s-curves at {name}, 5 pF, 100 nA")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)


if __name__ == "__main__":
    try:
        main()
    except SimulationError as error:
        sys.exit(str(error))
