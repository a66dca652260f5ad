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

# PEDESTAL SCANS
# Every channel has its own VTH line, so each scan window follows its own
# pedestal. A wide scan at both end codes gives each channel's offset and step,
# then one continuous sweep visits every code in a narrow window about the
# line through them. Restarting a sweep costs a full operating point of the chip.
IDLE_THRESHOLD = 0.9  # above every pedestal and 1 fC peak
STEP_GUESS = 2.3e-3
WIDE_WINDOW = 0.03
WIDE_RESOLUTION = 0.6e-3
NARROW_WINDOW = 5e-3
POINTS_PER_CODE = 28
RETURN_SHARE = 0.2  # of each code's sweep, spent moving the bits and going back up
REPRODUCE_V = 0.6e-3  # the two scans' half steps

# SENSOR PULSE
PULSE_START = 20e-9
PULSE_EDGE = 0.2e-9
PULSE_WIDTH = 2e-9
STOP = 75e-9
CURRENT_PER_FC = 1e-15 / (PULSE_WIDTH - PULSE_EDGE)
CONFIRM_FC = 0.04  # fire test either side of each computed 50% point


def pulse(amplitude):
    times = (PULSE_START, PULSE_START + PULSE_EDGE, PULSE_START + PULSE_WIDTH - PULSE_EDGE,
             PULSE_START + PULSE_WIDTH)
    return f"0 0 {times[0]:.4g} 0 {times[1]:.4g} {amplitude} {times[2]:.4g} {amplitude} {times[3]:.4g} 0"


def netlist(header, cells, sources, threshold, trim_bit):
    lines = [
        "* Ketfe threshold trim: one chip of channels",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/disc.spice",
        f".include {ROOT}/spice/ketfe.spice",
        ".param cdet=5p",
        "",
        "* SUPPLIES AND REFERENCE",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        f"vref vrefs 0 {VINJREF}",
        "rref vrefs vinjref 1k",
        *sources,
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
            f"cdet{c} in{c} 0 {{cdet}}",
            f"isig{c} in{c} 0 pwl({pulse(CHARGE_FC * CURRENT_PER_FC)})",
            f"xload{c} load{c} hit{c} vddd 0 sg13g2_buf_1",
            threshold(c),
            f"rvth{c} vths{c} vth{c} 1k",
        ]
        lines += [f"i{name}{c} vdda {name}{c} {value}" for name, value in BIAS.items()]
        for k in range(BITS):
            lines += [trim_bit(c, k), f"rtr{c}_{k} trs{c}_{k} tr{c}_{k} 1k"]
    return lines


def static_bits(codes):
    def source(c, k):
        level = "{vddd}" if (int(codes[c]) >> k) & 1 else "0"
        return f"vtr{c}_{k} trs{c}_{k} 0 dc {level}"
    return source


def bit_of(code, k):
    return f"(floor(({code})/{2 ** k} + 1e-3) - 2*floor(({code})/{2 ** (k + 1)} + 1e-3))"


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


def saved(*names):
    return "save " + " ".join(f"v({name}{c})" for name in names for c in range(CHANNELS))


def wide_scans(header, cells, directory):
    """Gains at 1 fC, then pedestals at the two end codes in a wide window."""
    sources = [f"vscan scan 0 dc {IDLE_THRESHOLD}", f"vcode code 0 dc {MID_CODE}"]
    sources += [f"voff{c} off{c} 0 dc 0" for c in range(CHANNELS)]

    def threshold(c):
        return f"bvth{c} vths{c} 0 V = v(scan) + v(off{c}) + (v(code) - {MID_CODE})*{STEP_GUESS}"

    def trim_bit(c, k):
        return f"btr{c}_{k} trs{c}_{k} 0 V = {{vddd}}*{bit_of('v(code)', k)}"

    steps = [saved("hit", "vth") + " v(code) " + " ".join(f"v(xch{c}.sha)" for c in range(CHANNELS))]
    steps += pulse_run([CHARGE_FC] * CHANNELS, "gains")
    for c in range(CHANNELS):
        steps.append(f"alter voff{c} dc = $&base{c}")
    # VTH falls through each pedestal, so every channel fires in the same direction
    steps += [
        f"dc vscan {WIDE_WINDOW} {-WIDE_WINDOW} {-WIDE_RESOLUTION} vcode 0 {CODES - 1} {CODES - 1}",
        "wrdata wide.txt v(code) " + " ".join(f"v(vth{c})" for c in range(CHANNELS))
        + " " + " ".join(f"v(hit{c})" for c in range(CHANNELS)),
    ]
    run(directory, netlist(header, cells, sources, threshold, trim_bit) + control(steps), "wide")


def narrow_scan(header, cells, directory, centre, step):
    """One continuous sweep: each code gets its bits, then VTH falls through a narrow window."""
    sources = ["vx x 0 dc 0"]
    code = "floor(v(x) + 1e-6)"
    previous = f"max({code} - 1, 0)"
    share = f"min((v(x) - {code})/{RETURN_SHARE}, 1)"
    fall = f"max((v(x) - {code} - {RETURN_SHARE})/{1 - RETURN_SHARE}, 0)"

    def threshold(c):
        def line(n):
            return f"({centre[c]:.7g} + {step[c]:.7g}*({n} - {MID_CODE}))"
        top = f"({line(code)} + {NARROW_WINDOW})"
        bottom = f"({line(previous)} - {NARROW_WINDOW})"
        # back up from the last window's bottom, then down through this one
        return (f"bvth{c} vths{c} 0 V = {bottom} + ({top} - {bottom})*{share}"
                f" - {2 * NARROW_WINDOW}*{fall}")

    def trim_bit(c, k):
        old, new = bit_of(previous, k), bit_of(code, k)
        return f"btr{c}_{k} trs{c}_{k} 0 V = {{vddd}}*({old} + ({new} - {old})*{share})"

    steps = [saved("hit", "vth") + " v(x)",
             f"dc vx 0 {CODES - 1.0 / POINTS_PER_CODE:.6f} {1.0 / POINTS_PER_CODE:.6f}",
             "wrdata narrow.txt v(x) " + " ".join(f"v(vth{c})" for c in range(CHANNELS))
             + " " + " ".join(f"v(hit{c})" for c in range(CHANNELS))]
    run(directory, netlist(header, cells, sources, threshold, trim_bit) + control(steps), "narrow")


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    half = float(os.environ["SIGNOFF_VDDD"]) / 2

    # GAINS AND WIDE SCANS
    wide_scans(header, cells, directory)
    base, peak, top = read_pulses(directory, "gains")
    if np.any(top > half):
        raise trim.TrimDataError("a channel fired with the threshold out of the way")
    gains = (peak - base) / CHARGE_FC
    vectors = trim.read_vectors(os.path.join(directory, "wide.txt"), 2 * CHANNELS + 1)
    groups = trim.split_by_code(vectors[0] / (CODES - 1), 2)
    ends = trim.pedestal_table([(vectors[1:1 + CHANNELS, rows], vectors[1 + CHANNELS:, rows])
                                for rows in groups], half)
    step = (ends[:, 1] - ends[:, 0]) / (CODES - 1)
    centre = ends[:, 0] + step * MID_CODE

    # PEDESTAL SCANS OVER EVERY CODE
    narrow_scan(header, cells, directory, centre, step)
    vectors = trim.read_vectors(os.path.join(directory, "narrow.txt"), 2 * CHANNELS + 1)
    sweep = vectors[0]
    code = np.floor(sweep + 1e-6)
    falling = sweep - code >= RETURN_SHARE - 1e-6
    groups = trim.split_by_code(code[falling], CODES)
    rows = np.flatnonzero(falling)
    pedestals = trim.pedestal_table([(vectors[1:1 + CHANNELS, rows[group]], vectors[1 + CHANNELS:, rows[group]])
                                     for group in groups], half)
    if np.max(np.abs(pedestals[:, [0, CODES - 1]] - ends)) > REPRODUCE_V:
        sys.exit("the pedestal sweep did not reproduce the end codes, so its mismatch differs")

    # CODE PICKING
    target = float(np.mean(pedestals[:, MID_CODE]))
    codes = trim.pick_codes(pedestals, target)
    lsb, span = trim.trim_step(pedestals)
    picked = pedestals[np.arange(CHANNELS), codes]

    # 50% POINTS AT 1 FC
    # Each channel fires where its 1 fC peak, scaled by the charge, reaches its
    # trip point: the threshold above its pedestal over its gain.
    thresholds, charges = {}, {}
    for state, state_pedestals in (("pre", pedestals[:, MID_CODE]), ("trimmed", picked)):
        thresholds[state] = float(np.mean(state_pedestals) + np.mean(gains) * CHARGE_FC)
        charges[state] = trim.threshold_charge(thresholds[state], state_pedestals, gains)

    # FIRE TEST OF THE TRIMMED CHIP
    def threshold(c):
        return f"vvth{c} vths{c} 0 dc {thresholds['trimmed']:.7g}"

    steps = [saved("hit") + " " + " ".join(f"v(xch{c}.sha)" for c in range(CHANNELS))]
    steps += pulse_run(charges["trimmed"] - CONFIRM_FC, "below")
    steps += pulse_run(charges["trimmed"] + CONFIRM_FC, "above")
    run(directory, netlist(header, cells, [], threshold, static_bits(codes)) + control(steps), "confirm")
    for name, fired in (("below", False), ("above", True)):
        again, _, top = read_pulses(directory, name)
        if np.max(np.abs(again - base)) > 0.1e-3:
            sys.exit("the fire test did not reproduce the baselines, so its mismatch differs")
        wrong = np.flatnonzero((top > half) != fired)
        if wrong.size:
            sys.exit(f"channels {wrong.tolist()} {'did not fire' if fired else 'fired'} "
                     f"{CONFIRM_FC} fC {name} their 50% point")

    print(f"disp_trim_fc = {trim.dispersion(charges['trimmed']):.4g}")
    print(f"disp_pre_fc = {trim.dispersion(charges['pre']):.4g}")
    print(f"trim_range_mv = {abs(span) * 1e3:.4g}")
    print(f"untrimmable = {trim.untrimmable(pedestals, codes, target)}")
    with open(os.path.join(directory, "channels.txt"), "w") as handle:
        handle.write(f"# lsb_mv {lsb * 1e3:.4g} target_v {target:.6g} "
                     f"vth_pre {thresholds['pre']:.6g} vth_trimmed {thresholds['trimmed']:.6g}\n")
        handle.write("# channel code pedestal_mid_v pedestal_picked_v gain_mv_fc q50_pre_fc q50_trimmed_fc\n")
        for c in range(CHANNELS):
            handle.write(f"{c} {codes[c]} {pedestals[c, MID_CODE]:.6g} {picked[c]:.6g} "
                         f"{gains[c] * 1e3:.4g} {charges['pre'][c]:.5g} {charges['trimmed'][c]:.5g}\n")


if __name__ == "__main__":
    main()
