import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ketfe import trim  # noqa: E402

CHANNELS = 16
CODES = 32
MID_CODE = 16
BITS = 5
CHARGE_FC = 1.0

# Bench bias currents and injector reference, as in the block benches
BIAS = {"ibpre": "5u", "ibamp": "5u", "ibdisc": "4u", "ibtrim": "2u", "ibinj": "2u"}
VINJREF = 0.2048

# PEDESTAL SCAN
# Each channel gets its own VTH line, offset to its baseline and moved with the
# code by a typical step, so one narrow window serves every channel and code.
STEP_GUESS = 2.3e-3
WINDOW = 0.045
RESOLUTION = 0.3e-3
IDLE_THRESHOLD = 0.9  # above every pedestal and 1 fC peak

# SENSOR PULSE
PULSE_START = 20e-9
PULSE_EDGE = 0.2e-9
PULSE_WIDTH = 2e-9
STOP = 75e-9
CURRENT_PER_FC = 1e-15 / (PULSE_WIDTH - PULSE_EDGE)

CONFIRM_FC = 0.04  # fire test either side of each computed 50% point
REPRODUCE_V = 0.1e-3


def pulse(amplitude):
    times = (PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + PULSE_WIDTH - PULSE_EDGE,
             PULSE_START + PULSE_WIDTH)
    return f"0 0 {times[0]:.4g} 0 {times[1]:.4g} {amplitude} {times[2]:.4g} {amplitude} {times[3]:.4g} 0"


def netlist(header, cells, threshold, trim_source):
    lines = [
        "* Ketfe threshold trim: one chip of channels",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/disc.spice",
        f".include {ROOT}/spice/ketfe.spice",
        ".param cdet=5p",
        "",
        "* SUPPLIES, THRESHOLD AND REFERENCE",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        *threshold,
        f"vref vrefs 0 {VINJREF}",
        "rref vrefs vinjref 1k",
        "",
        "* IDLE INJECTOR",
    ]
    for pin in [f"inj{k}" for k in range(8)] + ["strobe", "test_en"]:
        lines.append(f"r{pin} {pin} 0 1k")
    inj = " ".join(f"inj{k}" for k in range(8))
    for c in range(CHANNELS):
        trims = " ".join(f"tr{c}_{k}" for k in range(BITS))
        bias = " ".join(f"{name}{c}" for name in BIAS)
        lines += [
            "",
            f"* CHANNEL {c}",
            f"xch{c} in{c} hit{c} vth{c} vinjref {inj} strobe test_en {trims} {bias} vdda 0 vddd 0 ketfe",
            f"rvth{c} vths{c} vth{c} 1k",
            f"cdet{c} in{c} 0 {{cdet}}",
            f"isig{c} in{c} 0 pwl({pulse(CHARGE_FC * CURRENT_PER_FC)})",
            f"xload{c} load{c} hit{c} vddd 0 sg13g2_buf_1",
        ]
        lines += [f"i{name}{c} vdda {name}{c} {value}" for name, value in BIAS.items()]
        for k in range(BITS):
            lines += [trim_source(c, k), f"rtr{c}_{k} trs{c}_{k} tr{c}_{k} 1k"]
    return lines


def decoded_bit(c, k):
    # Bench decoder: bit k of the swept code, at CMOS level
    return (f"btr{c}_{k} trs{c}_{k} 0 V = {{vddd}}*(floor(v(code)/{2 ** k} + 0.001)"
            f" - 2*floor(v(code)/{2 ** (k + 1)} + 0.001))")


def static_bits(codes):
    def source(c, k):
        level = "{vddd}" if (int(codes[c]) >> k) & 1 else "0"
        return f"vtr{c}_{k} trs{c}_{k} 0 dc {level}"
    return source


def control(lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


def pulse_run(charges, name):
    lines = []
    for c in range(CHANNELS):
        lines += [f"let amplitude = {charges[c]:.7g}*{CURRENT_PER_FC:.7g}",
                  f"alter @isig{c}[pwl] = [ {pulse('$&amplitude')} ]"]
    lines.append(f"tran 50p {STOP:.4g}")
    values = []
    for c in range(CHANNELS):
        lines += [
            f"meas tran base{c} avg v(xch{c}.sha) from={PULSE_START - 10e-9:.4g} to={PULSE_START:.4g} > /dev/null",
            f"meas tran peak{c} max v(xch{c}.sha) from={PULSE_START:.4g} to={STOP:.4g} > /dev/null",
            f"meas tran top{c} max v(hit{c}) > /dev/null",
        ]
        values += [f"$&base{c}", f"$&peak{c}", f"$&top{c}"]
    return lines + [f"echo {' '.join(values)} > {name}.txt"]


def run(directory, deck_lines, name):
    deck = os.path.join(directory, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(deck_lines) + "\n")
    log = os.path.join(directory, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "rror" in text or "failed!" in text:
        sys.exit(f"ngspice run {name} failed, see {log}")


def read_pulses(directory, name):
    path = os.path.join(directory, f"{name}.txt")
    try:
        with open(path) as handle:
            values = np.array(handle.read().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise trim.TrimDataError(f"{path}: {error}") from None
    if values.size != 3 * CHANNELS or not np.all(np.isfinite(values)):
        raise trim.TrimDataError(f"{path}: expected {3 * CHANNELS} numbers")
    base, peak, top = values.reshape(CHANNELS, 3).T
    return base, peak, top


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    half = float(os.environ["SIGNOFF_VDDD"]) / 2

    # GAINS AND PEDESTAL SCANS
    hits = " ".join(f"v(hit{c})" for c in range(CHANNELS))
    shapers = " ".join(f"v(xch{c}.sha)" for c in range(CHANNELS))
    lines = [f"vscan scan 0 dc {IDLE_THRESHOLD}", f"vcode code 0 dc {MID_CODE}"]
    for c in range(CHANNELS):
        lines += [f"voff{c} off{c} 0 dc 0",
                  f"bvth{c} vths{c} 0 V = v(scan) + v(off{c}) + (v(code) - {MID_CODE})*{STEP_GUESS}"]
    thresholds = " ".join(f"v(vth{c})" for c in range(CHANNELS))
    steps = [f"save v(code) {thresholds} {hits} {shapers}"] + pulse_run([CHARGE_FC] * CHANNELS, "gains")
    steps.append("let mean = (" + " + ".join(f"base{c}" for c in range(CHANNELS)) + f")/{CHANNELS}")
    for c in range(CHANNELS):
        steps += [f"let offset = base{c} - mean", f"alter voff{c} dc = $&offset"]
    steps += [
        f"let high = mean + {WINDOW}",
        f"let low = mean - {WINDOW}",
        "set high = \"$&high\"",
        "set low = \"$&low\"",
        # VTH falls through each pedestal, so every channel fires in the same direction
        f"dc vscan $high $low -{RESOLUTION} vcode 0 {CODES - 1} 1",
        f"wrdata scans.txt v(code) {thresholds} {hits}",
    ]
    run(directory, netlist(header, cells, lines, decoded_bit) + control(steps), "scans")

    base, peak, top = read_pulses(directory, "gains")
    if np.any(top > half):
        raise trim.TrimDataError("a channel fired with the threshold out of the way")
    gains = (peak - base) / CHARGE_FC
    vectors = trim.read_vectors(os.path.join(directory, "scans.txt"), 2 * CHANNELS + 1)
    groups = trim.split_by_code(vectors[0], CODES)
    scans = [(vectors[1:1 + CHANNELS, rows], vectors[1 + CHANNELS:, rows]) for rows in groups]
    pedestals = trim.pedestal_table(scans, half)

    # CODE PICKING
    target = float(np.mean(pedestals[:, MID_CODE]))
    codes = trim.pick_codes(pedestals, target)
    step, span = trim.trim_step(pedestals)
    picked = pedestals[np.arange(CHANNELS), codes]

    # 50% POINTS AT 1 FC
    # Each channel fires where its 1 fC peak, scaled by the charge, reaches its
    # trip point: threshold above pedestal over gain. Both are measured above.
    thresholds, charges = {}, {}
    for state, state_pedestals in (("pre", pedestals[:, MID_CODE]), ("trimmed", picked)):
        thresholds[state] = float(np.mean(state_pedestals) + np.mean(gains) * CHARGE_FC)
        charges[state] = trim.threshold_charge(thresholds[state], state_pedestals, gains)

    # FIRE TEST OF THE TRIMMED CHIP
    # The second run repeats the netlist and seed, so its mismatch must come
    # back exactly; the baselines show that it does.
    threshold = [f"vvth{c} vths{c} 0 dc {thresholds['trimmed']:.7g}" for c in range(CHANNELS)]
    steps = [f"save {hits} {shapers}"]
    steps += pulse_run(charges["trimmed"] - CONFIRM_FC, "below")
    steps += pulse_run(charges["trimmed"] + CONFIRM_FC, "above")
    run(directory, netlist(header, cells, threshold, static_bits(codes)) + control(steps), "confirm")
    for name, fired in (("below", False), ("above", True)):
        again, _, top = read_pulses(directory, name)
        if np.max(np.abs(again - base)) > REPRODUCE_V:
            sys.exit("the second run did not reproduce the baselines, so its mismatch differs")
        wrong = np.flatnonzero((top > half) != fired)
        if wrong.size:
            sys.exit(f"channels {wrong.tolist()} {'fired' if not fired else 'did not fire'} "
                     f"{CONFIRM_FC} fC {name} their 50% point")

    print(f"disp_trim_fc = {trim.dispersion(charges['trimmed']):.4g}")
    print(f"disp_pre_fc = {trim.dispersion(charges['pre']):.4g}")
    print(f"trim_range_mv = {abs(span) * 1e3:.4g}")
    print(f"untrimmable = {trim.untrimmable(pedestals, codes, target)}")
    with open(os.path.join(directory, "channels.txt"), "w") as handle:
        handle.write(f"# step_mv {step * 1e3:.4g} target_v {target:.6g} "
                     f"vth_pre {thresholds['pre']:.6g} vth_trimmed {thresholds['trimmed']:.6g}\n")
        handle.write("# channel code pedestal_mid_v pedestal_picked_v gain_mv_fc q50_pre_fc q50_trimmed_fc\n")
        for c in range(CHANNELS):
            handle.write(f"{c} {codes[c]} {pedestals[c, MID_CODE]:.6g} {picked[c]:.6g} "
                         f"{gains[c] * 1e3:.4g} {charges['pre'][c]:.5g} {charges['trimmed'][c]:.5g}\n")


if __name__ == "__main__":
    main()
