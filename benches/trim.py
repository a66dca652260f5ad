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

# Bias currents and injector reference come from the fixture of the block
# benches, one bench_bias a channel, so the settings live in one place.
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
BIAS = ("ibpre", "ibamp", "ibdisc", "ibtrim", "ibinj")

# PEDESTAL SCANS
# A bench resistor from the last analog node (Z, ahead of the Schmitt stage) to
# a reference turns the discriminator's current balance into a smooth crossing.
# The current it can carry is too small to reach the Schmitt trip, so no
# channel ever flips HIT; the Schmitt would trip within a few microvolts of the
# same VTH. Every channel has its own VTH line, offset to its baseline, and one
# continuous sweep visits the codes in Gray order, so each step moves a single
# bit, and that bit is ramped over several points: an abrupt step, or VTH
# jumping back to the top of the window, costs a full operating point of the
# chip. Each trim bit's inverter still swings within one ramp point, so some bit
# changes fall back to gmin stepping; a longer ramp lowers their count. VTH runs
# down through the window on even steps and up on odd ones, which the probed
# stage allows as it has no hysteresis.
IDLE_THRESHOLD = 0.9  # above every pedestal and 1 fC peak
GAIN_GUESS = 0.085
STEP_GUESS = -2.3e-3  # pedestal step per code
WINDOW = 0.05  # disc offset and the spread of the trim step across corners
POINTS_PER_CODE = 16  # a power of two keeps the swept value exact
RAMP_SHARE = 0.5  # 8 ramp points of VDDD/8 on a bit, 8 swept points 12.5 mV apart
PROBE = "20k"
PROBE_LEVEL = 0.2

# SENSOR PULSE
PULSE_START = 20e-9
PULSE_EDGE = 0.2e-9
PULSE_WIDTH = 2e-9
STOP = 75e-9
MAX_STEP = 500e-12  # moves the 1 fC peaks by 0.1 mV, all channels alike, against 200 ps
CURRENT_PER_FC = 1e-15 / (PULSE_WIDTH - PULSE_EDGE)

# FIRE SEARCH
# The comparator needs some overdrive to fire on a pulse peak, most at ss_hot, so
# the 50% point lies above the static estimate and the bracket is set higher.
BRACKET_FC = (-0.15, 0.35)
SEARCH_STEPS = 8
RESOLUTION_FC = 2e-3
BASELINE_MATCH = 0.1e-3

# Every fire run of a state starts from one operating point, found once with the
# probes in place and given to the solver as node sets, so it costs a few
# iterations instead of a full search. The probes let go long before the pulse.
# Trim bits and threshold stay put, because a step on them kicks the shaper,
# which takes tens of nanoseconds to settle to 0.1 mV.
RELEASE_START = 1e-9
RELEASE_EDGE = 1e-9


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
        f".include {FIXTURE}",
        ".param cdet=5p",
        "",
        "* SUPPLIES AND REFERENCE",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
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
            f"xch{c} in{c} hit{c} vth{c} vinjref{c} {inj} strobe test_en {trims} {bias} vdda 0 vddd 0 ketfe",
            f"xbias{c} {bias} vinjref{c} vdda 0 bench_bias",
            f"cdet{c} in{c} 0 {{cdet}}",
            f"isig{c} in{c} 0 pwl({pulse(CHARGE_FC * CURRENT_PER_FC)})",
            f"xload{c} load{c} hit{c} vddd 0 sg13g2_buf_1",
            threshold(c),
            f"rvth{c} vths{c} vth{c} 1k",
        ]
        for k in range(BITS):
            lines += [trim_bit(c, k), f"rtr{c}_{k} trs{c}_{k} tr{c}_{k} 1k"]
    return lines


def bit_of(code, k):
    return f"(floor(({code})/{2 ** k} + 1e-3) - 2*floor(({code})/{2 ** (k + 1)} + 1e-3))"


def gray(n):
    return n ^ (n >> 1)


def gray_bit(code, k):
    low, high = bit_of(code, k), bit_of(code, k + 1)
    return f"({low} + {high} - 2*{low}*{high})"


def control(lines):
    return [".control", "set num_threads=1", *lines, ".endc", ".end"]


def inject(amplitudes):
    lines = []
    for c in range(CHANNELS):
        lines += [f"let amplitude = {amplitudes[c]}*{CURRENT_PER_FC:.7g}",
                  f"alter @isig{c}[pwl] = [ {pulse('$&amplitude')} ]"]
    return lines + [f"tran 50p {STOP:.4g} 0 {MAX_STEP:.4g}"]


def top_meas(c):
    """The highest HIT of channel c after the pulse starts."""
    return f"meas tran top{c} max v(hit{c}) from={PULSE_START:.4g} to={STOP:.4g} > /dev/null"


def pulse_run(charges, name):
    lines = inject([f"{charges[c]:.7g}" for c in range(CHANNELS)])
    values = []
    for c in range(CHANNELS):
        lines += [
            f"meas tran base{c} avg v(xch{c}.sha) from={PULSE_START - 10e-9:.4g} to={PULSE_START:.4g} > /dev/null",
            f"meas tran peak{c} max v(xch{c}.sha) from={PULSE_START:.4g} to={STOP:.4g} > /dev/null",
            f"meas tran quiet{c} max v(hit{c}) from={PULSE_START - 10e-9:.4g} to={PULSE_START:.4g} > /dev/null",
            top_meas(c),
        ]
        values += [f"$&base{c}", f"$&peak{c}", f"$&quiet{c}", f"$&top{c}"]
    return lines + [f"echo {' '.join(values)} > {name}.txt"]


def search_run(low, high, half, name):
    """Bisection on charge, every channel at once: a fired channel lowers its upper bound.

    The bounds are kept as shell variables, because every transient opens a new
    plot that hides the vectors of the one before.
    """
    lines = []
    for c in range(CHANNELS):
        lines += [f"set low{c} = {low[c]:.7g}", f"set high{c} = {high[c]:.7g}"]
    lines.append(f"repeat {SEARCH_STEPS}")
    for c in range(CHANNELS):
        lines += [f"let middle = ($low{c} + $high{c})/2", f"set middle{c} = $&middle"]
    lines += inject([f"$middle{c}" for c in range(CHANNELS)])
    for c in range(CHANNELS):
        lines += [
            top_meas(c),
            f"let fired = top{c} gt {half:.6g}",
            f"let bound = fired*$middle{c} + (1 - fired)*$high{c}",
            f"set high{c} = $&bound",
            f"let bound = (1 - fired)*$middle{c} + fired*$low{c}",
            f"set low{c} = $&bound",
        ]
    lines.append("end")
    bounds = [f"$low{c} $high{c}" for c in range(CHANNELS)]
    return lines + [f"echo {' '.join(bounds)} > {name}.txt"]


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
    # A failed operating point turns into a transient one, which leaves the
    # slow bias nodes unsettled and shifts every baseline.
    if "Transient op started" in text:
        sys.exit(f"the operating point of run {name} did not converge, see {log}")


def read_pulses(directory, name):
    path = os.path.join(directory, f"{name}.txt")
    try:
        with open(path) as handle:
            values = np.array(handle.read().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise trim.TrimDataError(f"{path}: {error}") from None
    if values.size != 4 * CHANNELS or not np.all(np.isfinite(values)):
        raise trim.TrimDataError(f"{path}: expected {4 * CHANNELS} numbers")
    base, peak, quiet, top = values.reshape(CHANNELS, 4).T
    return base, peak, quiet, top


def saved(*names):
    return "save " + " ".join(f"v({name}{c})" for name in names for c in range(CHANNELS))


def node_z(c):
    return f"xch{c}.xdisc.xstage.z"


def scans(header, cells, directory):
    """Gains at 1 fC, then the pedestals of every code in one sweep."""
    step = 1.0 / POINTS_PER_CODE
    order = "floor(v(x) + 1e-6)"
    previous = f"max({order} - 1, 0)"
    share = f"(v(x) - {order})"
    ramp = f"min({share}/{RAMP_SHARE}, 1)"
    sweep = f"max(({share} - {RAMP_SHARE})/{1 - RAMP_SHARE}, 0)"
    direction = f"(1 - 2*({order} - 2*floor({order}/2 + 1e-3)))"

    def moving(expression):
        old, new = expression(previous), expression(order)
        return f"({old} + ({new} - {old})*{ramp})"

    def code(n):
        return "(" + " + ".join(f"{2 ** k}*{gray_bit(n, k)}" for k in range(BITS)) + ")"

    sources = ["vx x 0 dc 0", f"vzref zref 0 dc {PROBE_LEVEL}"]
    sources += [f"voff{c} off{c} 0 dc {IDLE_THRESHOLD}" for c in range(CHANNELS)]

    def threshold(c):
        return "\n".join([
            f"bvth{c} vths{c} 0 V = v(off{c}) + ({moving(code)} - {MID_CODE})*{STEP_GUESS}"
            f" + {WINDOW}*(1 - 2*{sweep})*{direction}",
            f"rprobe{c} {node_z(c)} zref {PROBE}",
        ])

    def trim_bit(c, k):
        return f"btr{c}_{k} trs{c}_{k} 0 V = {{vddd}}*{moving(lambda n: gray_bit(n, k))}"

    probes = " ".join(f"v({node_z(c)})" for c in range(CHANNELS))
    lines = " ".join(f"v(vth{c})" for c in range(CHANNELS))
    shapers = " ".join(f"v(xch{c}.sha)" for c in range(CHANNELS))
    steps = [f"save v(x) {lines} {probes} {shapers} " + " ".join(f"v(hit{c})" for c in range(CHANNELS))]
    # The input pair loads the shaper more when VTH sits near the signal, so the
    # gain is taken with each VTH about one nominal 1 fC step above its baseline.
    start = WINDOW - MID_CODE * STEP_GUESS
    steps += ["op"]
    for c in range(CHANNELS):
        steps += [f"let offset = v(xch{c}.sha) + {GAIN_GUESS - start:.6g}", f"alter voff{c} dc = $&offset"]
    steps += pulse_run([CHARGE_FC] * CHANNELS, "gains")
    steps += [f"alter voff{c} dc = $&base{c}" for c in range(CHANNELS)]
    steps += [f"dc vx 0 {CODES - step:.6f} {step:.6f}", f"wrdata scans.txt v(x) {lines} {probes}"]
    run(directory, netlist(header, cells, sources, threshold, trim_bit) + control(steps), "scans")


def write_nodesets(raw, path):
    values = trim.read_operating_point(raw)
    lines = [f".nodeset {name}={value:.9g}" for name, value in values.items()
             if name.startswith("v(") and "#" not in name]
    if len(lines) < CHANNELS * 100:
        raise trim.TrimDataError(f"{path}: only {len(lines)} nodes in the idle point")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def fire_netlist(header, cells, threshold, codes, vddd):
    gate = f"min(max(({RELEASE_START + RELEASE_EDGE:.4g} - time)/{RELEASE_EDGE:.4g}, 0), 1)"

    def line(c):
        return "\n".join([
            f"vvth{c} vths{c} 0 dc {threshold:.7g}",
            f"bprobe{c} {node_z(c)} zref I = (v({node_z(c)}) - v(zref))/{PROBE}*{gate}",
        ])

    def trim_bit(c, k):
        return f"vtr{c}_{k} trs{c}_{k} 0 dc {vddd if (int(codes[c]) >> k) & 1 else 0}"

    return netlist(header, cells, [f"vzref zref 0 dc {PROBE_LEVEL}"], line, trim_bit)


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ["SIGNOFF_VDDD"])
    half = vddd / 2

    # GAINS AND PEDESTAL SCANS
    scans(header, cells, directory)
    base, peak, _, _ = read_pulses(directory, "gains")
    gains = (peak - base) / CHARGE_FC
    vectors = trim.read_vectors(os.path.join(directory, "scans.txt"), 2 * CHANNELS + 1)
    index = np.rint(vectors[0] * POINTS_PER_CODE)
    swept = index % POINTS_PER_CODE >= RAMP_SHARE * POINTS_PER_CODE
    rows = np.flatnonzero(swept)
    groups = trim.split_by_code(index[swept] // POINTS_PER_CODE, CODES)
    columns = {gray(n): (vectors[1:1 + CHANNELS, rows[group]], vectors[1 + CHANNELS:, rows[group]])
               for n, group in enumerate(groups)}
    pedestals = trim.pedestal_table([columns[code] for code in range(CODES)], PROBE_LEVEL)

    # CODE PICKING
    target = float(np.mean(pedestals[:, MID_CODE]))
    codes = trim.pick_codes(pedestals, target)
    lsb, span = trim.trim_step(pedestals)
    picked = pedestals[np.arange(CHANNELS), codes]

    # 50% POINTS AT 1 FC
    # The static estimate, the threshold above the pedestal over the gain, only
    # centres the search. Each channel's 50% point is where its HIT fires.
    thresholds, estimates, charges = {}, {}, {}
    states = {"pre": (np.full(CHANNELS, MID_CODE), pedestals[:, MID_CODE]), "trimmed": (codes, picked)}
    for state, (_, state_pedestals) in states.items():
        thresholds[state] = float(np.mean(state_pedestals) + np.mean(gains) * CHARGE_FC)
        estimates[state] = trim.threshold_charge(thresholds[state], state_pedestals, gains)

    # FIRE SEARCH
    # The fire deck repeats the netlist and seed, and its probes let go before
    # the pulse, so the mismatch must come back exactly; the baselines show it.
    bounds = {}
    for state, (state_codes, _) in states.items():
        fire = fire_netlist(header, cells, thresholds[state], state_codes, vddd)
        run(directory, fire + control(["op", "set filetype=ascii", f"write {state}_idle.raw all"]),
            f"{state}_idle")
        guess = os.path.join(directory, f"{state}.nodeset")
        write_nodesets(os.path.join(directory, f"{state}_idle.raw"), guess)
        low = np.maximum(estimates[state] + BRACKET_FC[0], 0.0)
        high = low + BRACKET_FC[1] - BRACKET_FC[0]
        bounds[state] = (low, high)
        steps = [saved("hit") + " " + " ".join(f"v(xch{c}.sha)" for c in range(CHANNELS))]
        steps += pulse_run(low, f"{state}_low")
        steps += pulse_run(high, f"{state}_high")
        steps += search_run(low, high, half, f"{state}_search")
        run(directory, fire + [f".include {guess}"] + control(steps), f"{state}_fire")

    for state in states:
        for end, fired in (("low", False), ("high", True)):
            again, _, quiet, top = read_pulses(directory, f"{state}_{end}")
            if np.max(np.abs(again - base)) > BASELINE_MATCH:
                sys.exit("the fire runs did not reproduce the baselines, so their mismatch differs")
            if np.any(quiet > half):
                sys.exit(f"{state}: channels {np.flatnonzero(quiet > half).tolist()} fired before the pulse")
            wrong = np.flatnonzero((top > half) != fired)
            if wrong.size:
                charge = bounds[state][0 if end == "low" else 1]
                sys.exit(f"{state}: channels {wrong.tolist()} {'did not fire' if fired else 'fired'} at "
                         f"{np.round(charge[wrong], 3).tolist()} fC, outside their search bracket")
        low, high = trim.read_bounds(os.path.join(directory, f"{state}_search.txt"), CHANNELS)
        charges[state] = trim.fire_points(low, high, *bounds[state], RESOLUTION_FC)

    print(f"disp_trim_fc = {trim.dispersion(charges['trimmed']):.4g}")
    print(f"disp_pre_fc = {trim.dispersion(charges['pre']):.4g}")
    print(f"trim_range_mv = {abs(span) * 1e3:.4g}")
    print(f"untrimmable = {trim.untrimmable(pedestals, codes, target)}")
    with open(os.path.join(directory, "channels.txt"), "w") as handle:
        handle.write(f"# lsb_mv {lsb * 1e3:.4g} target_v {target:.6g} "
                     f"vth_pre {thresholds['pre']:.6g} vth_trimmed {thresholds['trimmed']:.6g}\n")
        handle.write("# channel code pedestal_mid_v pedestal_picked_v gain_mv_fc "
                     "q50_pre_fc q50_trimmed_fc static_pre_fc static_trimmed_fc\n")
        for c in range(CHANNELS):
            handle.write(f"{c} {codes[c]} {pedestals[c, MID_CODE]:.6g} {picked[c]:.6g} "
                         f"{gains[c] * 1e3:.4g} {charges['pre'][c]:.5g} {charges['trimmed'][c]:.5g} "
                         f"{estimates['pre'][c]:.5g} {estimates['trimmed'][c]:.5g}\n")


if __name__ == "__main__":
    main()
