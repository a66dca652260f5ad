import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ketfe import trim  # noqa: E402

# One sample is a chip of 16 channels in one deck. The kit draws mismatch per
# instance in netlist order from the header's one seed, so a deck a channel
# would give 16 equal channels.
CHANNELS = 16
CODES = 32
MID_CODE = 16
BITS = 5
CHARGE_FC = 1.0
PLACEHOLDER = 99  # channel number of the one-channel decks, renamed for each channel

# Bias currents come from the fixture of the block benches, one bench_bias a
# channel, so the settings live in one place. The injector's bias current,
# which the idle channel does not take, ends in a bench resistor.
FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
BIAS = ("ibpre", "ibamp", "ibdisc", "ibtrim", "ibinj")
# One bench_range ties the RANGE pins of every channel, with the code of the
# strip capacitance, so its nodes belong to no single channel.
SHARED_NODES = {"vdda", "vddd", "zref", "ven", "range0", "range1", "xrange"}

# PEDESTAL SCAN
# A bench resistor from the decision node Z to a reference makes the trip a
# smooth crossing, and an integrating servo moves VTH until Z sits on the
# reference, so VTH settles on the channel's trip point, within 0.1 mV in
# about 30 ns.
PROBE = "20k"
PROBE_LEVEL = 0.2
# The decision stage's cross-coupled loads leave 0.4 to 1 mV of hysteresis,
# and at ff_cold the servo wandered over it by up to 10 mV. A bench resistor
# across the stage's nodes A and B during the scan removes it. It carries no
# current at balance but lowers the stage's gain, so the trip that the probe
# defines moves by a few millivolts, and the overdrive below grew by about
# 0.03 fC.
AB_LOAD = "200k"
SERVO_CAP = "1p"
# Without a leak the servo has infinite gain at DC, and the one-channel
# operating point of one ss_cold sample failed every stepping method. With it
# Z sits 40 uV off the reference, a few microvolts of VTH.
SERVO_LEAK = "100Meg"
SERVO_GM = 1.5e-4  # settles to 0.04 mV in 35 ns at ss_hot and ff_cold with the A-B load
# The scan is one transient through codes that each set one more trim bit,
# then clear the top one, and come back to the mid code. Each state is held
# until the servo settles. A DC sweep of the same states took some 40
# iterations a point, most of them where a bit's inverter swings.
STATES = [MID_CODE, 17, 19, 23, 31, 15, MID_CODE]
HOLD = 40e-9
BIT_EDGE = 1e-9
SCAN_STEP = 2e-9  # gives a gain 1.4% above that at 0.5 ns steps, in one channel at tt
REPEAT_TOLERANCE = 0.1e-3  # the mid-code trip points must repeat to 0.1 mV, 0.04 of a trim step
MIN_SPREAD = 1e-3  # pre-trim pedestals spread by less than this means equal channels

# The servo then freezes and VTH moves one nominal 1 fC step above each trip
# point for the 1 fC gain pulse, because the input pair loads the shaper more
# when VTH sits near the signal.
GAIN_GUESS = 0.085
FREEZE = len(STATES) * HOLD

# SENSOR PULSE
# A fire run starts from its operating point, so its baseline needs no quiet
# stretch before the pulse. The pulse comes once the steps have grown to
# MAX_STEP, and the baseline is taken from t = 0.
PULSE_START = 2e-9  # fire runs
GAIN_PULSE = FREEZE + 30e-9  # scan run
PULSE_EDGE = 0.2e-9
PULSE_WIDTH = 2e-9
BASE_WINDOW = 8e-9
AFTER_PULSE = 46e-9  # HIT last moved 40 ns after the pulse at ss_hot; a HIT still switching at the end fails the run
STOP = PULSE_START + AFTER_PULSE
MAX_STEP = 500e-12  # moves the 1 fC peaks by about 0.1 mV, all channels alike
CURRENT_PER_FC = 1e-15 / (PULSE_WIDTH - PULSE_EDGE)

# FIRE SEARCH
# A fire transient costs about 40 s, most of it where HIT switches, so the
# search is one short bisection at the picked codes. The comparator needs some
# signal beyond its DC trip to fire on a pulse (0.08 to 0.15 fC at tt), so the
# bracket lies above the static estimate. At ss_hot one channel of the
# extracted core needed more than 0.225 fC, so the bracket is 0.32 fC wide.
BRACKET_FC = (0.0, 0.32)
STEPS = 4  # to 0.02 fC
BASELINE_MATCH = 0.1e-3


def pulse(amplitude, start=PULSE_START):
    times = (start, start + PULSE_EDGE, start + PULSE_WIDTH - PULSE_EDGE, start + PULSE_WIDTH)
    return f"0 0 {times[0]:.6g} 0 {times[1]:.6g} {amplitude} {times[2]:.6g} {amplitude} {times[3]:.6g} 0"


def node_z(c):
    return f"xch{c}.xdisc.xstage.z"


def node_ab(c, side):
    return f"xch{c}.xdisc.xstage.{side}"


def idle_channel(cells):
    """The channel with its injector reduced to the load it puts on IN when idle.

    The idle injector holds its switch closed, so Cinj hangs from IN to ground
    through the switch, and its other 63 transistors carry no signal. They
    were a third of every channel's devices and of every iteration's cost.
    """
    with open(cells) as handle:
        text = handle.read()
    block = re.search(r"^\.subckt injector (.*?)^\.ends", text, re.S | re.M | re.I)
    if block is None:
        raise trim.TrimDataError(f"{cells}: no injector subcircuit")
    kept = [line.split() for line in block.group(1).splitlines() if line.split()[:1] in (["XCINJ"], ["XMSW"])]
    if len(kept) != 2 or kept[0][:3] != ["XMSW", "N", "SW"] or kept[1][:3] != ["XCINJ", "OUT", "N"]:
        raise trim.TrimDataError(f"{cells}: the injector's switch and Cinj are not as expected")
    switch, capacitor = kept
    lines = [".subckt idle_channel IN HIT VTH TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 RANGE0 RANGE1 IBPRE IBAMP IBDISC",
             "+ IBTRIM VDDA VSSA VDDD VSSD"]
    with open(os.path.join(ROOT, "spice", "ketfe.spice")) as handle:
        body = handle.read().split(".subckt ketfe", 1)[1].split(".ends", 1)[0].splitlines()[2:]
    lines += [line for line in body if line.strip() and not line.startswith(("*", "xinj "))]
    lines += [" ".join(["xinjsw", "INJN", "VDDA"] + switch[3:]),
              " ".join(["xcinj", "IN", "INJN"] + capacitor[3:]),
              ".ends idle_channel"]
    return lines


def netlist(header, cells, channels, threshold, trim_bit, sources=(), pulse_start=PULSE_START, amplitude=0):
    """One chip of channels; threshold(c) and trim_bit(c, k) give each channel's own lines."""
    lines = [
        "* Ketfe threshold trim: one chip of channels",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT}/spice/disc.spice",
        f".include {FIXTURE}",
        *idle_channel(cells),
        ".param cdet=5p",
        "",
        "* SUPPLIES AND REFERENCE",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "xrange range0 range1 vddd 0 bench_range",
        f"vzref zref 0 dc {PROBE_LEVEL}",
        *sources,
    ]
    for c in channels:
        trims = " ".join(f"tr{c}_{k}" for k in range(BITS))
        bias = " ".join(f"{name}{c}" for name in BIAS)
        taken = " ".join(f"{name}{c}" for name in BIAS[:4])
        lines += [
            "",
            f"* CHANNEL {c}",
            f"xch{c} in{c} hit{c} vth{c} {trims} range0 range1 {taken} vdda 0 vddd 0 idle_channel",
            f"xbias{c} {bias} vinjref{c} vdda 0 bench_bias",
            f"rinj{c} ibinj{c} 0 100k",
            f"cdet{c} in{c} 0 {{cdet}}",
            f"isig{c} in{c} 0 pwl({pulse(amplitude, pulse_start)})",
            f"xload{c} load{c} hit{c} vddd 0 sg13g2_buf_1",
            threshold(c),
            f"rvth{c} vths{c} vth{c} 1k",
        ]
        for k in range(BITS):
            lines += [trim_bit(c, k), f"rtr{c}_{k} trs{c}_{k} tr{c}_{k} 1k"]
    return lines


def scan_netlist(header, cells, channels, vddd):
    def threshold(c):
        return "\n".join([
            f"csrv{c} srv{c} 0 {SERVO_CAP}",
            f"rsrv{c} srv{c} 0 {SERVO_LEAK}",
            f"bsrv{c} 0 srv{c} I = v(ven)*{SERVO_GM}*(v({node_z(c)}) - v(zref))",
            f"bvth{c} vths{c} 0 V = v(srv{c}) + (1 - v(ven))*{GAIN_GUESS}",
            f"bprobe{c} {node_z(c)} zref I = v(ven)*(v({node_z(c)}) - v(zref))/{PROBE}",
            f"bload{c} {node_ab(c, 'a')} {node_ab(c, 'b')} I = v(ven)*(v({node_ab(c, 'a')}) - v({node_ab(c, 'b')}))/{AB_LOAD}",
        ])

    def trim_bit(c, k):
        return f"vtr{c}_{k} trs{c}_{k} 0 pwl({bit_wave(k, vddd)})"

    servo = f"vven ven 0 pwl(0 1 {FREEZE:.6g} 1 {FREEZE + BIT_EDGE:.6g} 0)"
    return netlist(header, cells, channels, threshold, trim_bit, [servo], GAIN_PULSE,
                   f"{CHARGE_FC * CURRENT_PER_FC:.7g}")


def bit_wave(k, vddd):
    """Trim bit k through the scan: state i from i*HOLD, with an edge at each change."""
    points = [(0.0, (STATES[0] >> k) & 1)]
    for i in range(1, len(STATES)):
        before, after = (STATES[i - 1] >> k) & 1, (STATES[i] >> k) & 1
        if before != after:
            points += [(i * HOLD, before), (i * HOLD + BIT_EDGE, after)]
    return " ".join(f"{t:.6g} {level * vddd:.6g}" for t, level in points)


def fire_netlist(header, cells, channels, level, codes, vddd):
    """VTH at level and each channel at its own code, codes in the order of channels."""
    code_of = dict(zip(channels, codes))

    def threshold(c):
        return f"vvth{c} vths{c} 0 dc {level:.7g}"

    def trim_bit(c, k):
        return f"vtr{c}_{k} trs{c}_{k} 0 dc {vddd if (int(code_of[c]) >> k) & 1 else 0}"

    return netlist(header, cells, channels, threshold, trim_bit)


def control(lines):
    return [".option noinit", ".control", "set num_threads=1", *lines, ".endc", ".end"]


# RUNS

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


def nodesets(directory, one_channel_lines, name, vddd, codes, one_channel_code=MID_CODE):
    """Node voltages of one channel's operating point, as nodesets for every channel.

    The one-channel deck solves in about a second; the 16-channel deck then
    needs a few iterations instead of gmin stepping. Its channels differ by
    their mismatch, so the nodesets are close for each. The nodes that swing
    with a trim bit are set from each channel's own code, codes[c].
    """
    run(directory, one_channel_lines + control(["op", "set filetype=ascii", f"write {name}.raw all"]), name)
    values = trim.read_operating_point(os.path.join(directory, f"{name}.raw"))
    mark = re.compile(rf"^([a-z_]+?){PLACEHOLDER}(?=$|_)")
    bit_node = re.compile(rf"^trs?{PLACEHOLDER}_(\d)$|\.xtrim\.tb(\d)$")
    lines = []
    for name_, value in values.items():
        if not name_.startswith("v(") or "#" in name_:
            continue
        node = name_[2:-1]
        # The resistors' thermal nodes carry no power and solve at 0 V. In each
        # early iteration of the operating point every nodeset costs a search
        # through all the nodes, so these are left out.
        if node.endswith(".dt") and value == 0:
            continue
        first, dot, rest = node.partition(".")
        if first in SHARED_NODES:
            lines.append(f".nodeset v({node})={value:.9g}")
            continue
        if not mark.match(first):
            raise trim.TrimDataError(f"{name}: node {node} belongs to no channel")
        # A trim bit node sits at a rail, or at the other rail where the
        # channel's bit differs from the one-channel deck's. Without these
        # nodesets the fire deck's operating point took 15 iterations and
        # 14 s instead of 8 and 3 s.
        bit = bit_node.search(node)
        if (first.startswith("tr") or ".xtrim.tb" in node) and bit is None:
            raise trim.TrimDataError(f"{name}: trim node {node} belongs to no bit")
        for c in range(CHANNELS):
            level = value
            if bit is not None:
                level = trim.bit_node_level(value, int(bit.group(1) or bit.group(2)), codes[c],
                                            one_channel_code, vddd)
            lines.append(f".nodeset v({mark.sub(lambda m: m.group(1) + str(c), first)}{dot}{rest})={level:.9g}")
    if len(lines) < CHANNELS * 100:
        raise trim.TrimDataError(f"{name}: only {len(lines)} nodes in the operating point")
    path = os.path.join(directory, f"{name}.nodeset")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def inject(charges):
    lines = []
    for c in range(CHANNELS):
        lines += [f"let amplitude = {charges[c]}*{CURRENT_PER_FC:.7g}",
                  f"alter @isig{c}[pwl] = [ {pulse('$&amplitude')} ]"]
    return lines + [f"tran 50p {STOP:.4g} 0 {MAX_STEP:.4g}"]


def measures(c, start=PULSE_START, stop=STOP):
    before = max(start - BASE_WINDOW, 0.0)
    return [
        f"meas tran base{c} avg v(xch{c}.sha) from={before:.6g} to={start:.6g} > /dev/null",
        f"meas tran peak{c} max v(xch{c}.sha) from={start:.6g} to={stop:.6g} > /dev/null",
        f"meas tran quiet{c} max v(hit{c}) from={before:.6g} to={start:.6g} > /dev/null",
        f"meas tran top{c} max v(hit{c}) from={start:.6g} to={stop:.6g} > /dev/null",
        f"meas tran end{c} find v(hit{c}) at={stop:.6g} > /dev/null",
    ]


def record(name):
    """One line a channel: baseline, peak, HIT before the pulse, its highest after and at the end."""
    values = [f"$&base{c} $&peak{c} $&quiet{c} $&top{c} $&end{c}" for c in range(CHANNELS)]
    return [f"echo {' '.join(values)} > {name}.txt"]


def search_steps(steps, half):
    """Bisection in charge, every channel at once: a fired channel lowers its upper bound.

    The bounds live in shell variables, because every transient opens a new
    plot that hides the vectors of the one before. Each step's baselines and
    HIT levels are written, to check the runs afterwards.
    """
    lines = []
    for step in range(steps):
        for c in range(CHANNELS):
            lines += [f"let middle = ($low{c} + $high{c})/2", f"set middle{c} = $&middle"]
        lines += inject([f"$middle{c}" for c in range(CHANNELS)])
        for c in range(CHANNELS):
            lines += measures(c) + [
                f"let fired = top{c} gt {half:.6g}",
                f"let bound = fired*$middle{c} + (1 - fired)*$high{c}",
                f"set high{c} = $&bound",
                f"let bound = (1 - fired)*$middle{c} + fired*$low{c}",
                f"set low{c} = $&bound",
            ]
        lines += record(f"step{step}")
    bounds = [f"$low{c} $high{c}" for c in range(CHANNELS)]
    return lines + [f"echo {' '.join(bounds)} > search.txt"]


def read_record(directory, name):
    path = os.path.join(directory, f"{name}.txt")
    try:
        with open(path) as handle:
            values = np.array(handle.read().split(), dtype=float)
    except (OSError, ValueError) as error:
        raise trim.TrimDataError(f"{path}: {error}") from None
    if values.size != 5 * CHANNELS or not np.all(np.isfinite(values)):
        raise trim.TrimDataError(f"{path}: expected {5 * CHANNELS} numbers")
    return values.reshape(CHANNELS, 5).T


# SCAN

def scan(header, cells, directory, vddd):
    """Trip points through the scan, then the gains at 1 fC, in one transient."""
    guess = nodesets(directory, scan_netlist(header, cells, [PLACEHOLDER], vddd), "scan_one", vddd,
                     [STATES[0]] * CHANNELS, STATES[0])
    stop = GAIN_PULSE + AFTER_PULSE
    probes = " ".join(f"v(vth{c}) v(xch{c}.sha)" for c in range(CHANNELS))
    lines = [f"save {probes} " + " ".join(f"v(hit{c})" for c in range(CHANNELS)),
             f"tran 1n {stop:.6g} 0 {SCAN_STEP:.6g}",
             f"wrdata scan.txt {probes}"]
    for c in range(CHANNELS):
        lines += measures(c, GAIN_PULSE, stop)
    lines += record("gains")
    run(directory, scan_netlist(header, cells, range(CHANNELS), vddd) + [f".include {guess}"] + control(lines),
        "scan")


def fire(header, cells, directory, vddd, threshold, codes, low, high):
    """Bisection at the picked codes, from each channel's start bracket."""
    half = vddd / 2
    guess = nodesets(directory, fire_netlist(header, cells, [PLACEHOLDER], threshold, [MID_CODE], vddd),
                     "fire_one", vddd, codes)
    lines = ["save " + " ".join(f"v(hit{c}) v(xch{c}.sha)" for c in range(CHANNELS))]
    for c in range(CHANNELS):
        lines += [f"set low{c} = {low[c]:.7g}", f"set high{c} = {high[c]:.7g}"]
    lines += search_steps(STEPS, half)
    deck = fire_netlist(header, cells, list(range(CHANNELS)), threshold, codes, vddd)
    run(directory, deck + [f".include {guess}"] + control(lines), "fire")


def check_runs(directory, steps, idle, vddd):
    """Every step reproduced the scan's idle baselines, was quiet before its pulse and had settled at its end."""
    for step in range(steps):
        again, _, quiet, _, end = read_record(directory, f"step{step}")
        if np.max(np.abs(again - idle)) > BASELINE_MATCH:
            sys.exit(f"step {step}: the baselines moved by {np.max(np.abs(again - idle)) * 1e3:.3g} mV "
                     "from the scan's, so the mismatch or the operating point differs")
        if np.any(quiet > vddd / 2):
            sys.exit(f"step {step}: channels {np.flatnonzero(quiet > vddd / 2).tolist()} fired before the pulse")
        moving = np.flatnonzero((end > 0.1 * vddd) & (end < 0.9 * vddd))
        if moving.size:
            sys.exit(f"step {step}: HIT of channels {moving.tolist()} was still switching at the end of the run")


def main():
    directory = os.environ["SIGNOFF_DIR"]
    header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vddd = float(os.environ["SIGNOFF_VDDD"])

    # PEDESTALS AND GAINS
    scan(header, cells, directory, vddd)
    vectors = trim.read_vectors(os.path.join(directory, "scan.txt"), 2 * CHANNELS, with_scale=True)
    # The trip is on VTH less the shaper output. Bit edges and the servo kick
    # the shaper's baseline by up to a millivolt, so each trip point is taken
    # against the baseline of the operating point.
    ends = (np.arange(len(STATES)) + 1) * HOLD - BIT_EDGE
    levels = trim.sample_at(vectors[0], vectors[1::2] - vectors[2::2], ends) + vectors[2::2, :1]
    mid, steps = trim.bit_steps(levels, STATES, MID_CODE, BITS, REPEAT_TOLERANCE)
    idle = vectors[2::2, 0]
    trim.check_spread(mid, MIN_SPREAD)
    pedestals = trim.pedestals_from_steps(mid, steps, MID_CODE, CODES)
    base, peak, _, _, _ = read_record(directory, "gains")
    gains = (peak - base) / CHARGE_FC

    # CODE PICKING
    target = float(np.mean(mid))
    codes = trim.pick_codes(pedestals, target)
    lsb, span = trim.trim_step(pedestals)
    picked = pedestals[np.arange(CHANNELS), codes]

    # 50% POINTS AT 1 FC
    # The static estimate, the threshold above the pedestal over the gain, only
    # places the bracket. Each channel's 50% point at its picked code is where
    # its HIT fires. Before trim, each channel's 50% point is its static
    # estimate at mid code plus the overdrive that its search found.
    states = {"pre": mid, "trimmed": picked}
    threshold = float(np.mean(picked) + np.mean(gains) * CHARGE_FC)
    estimates = {state: trim.threshold_charge(threshold, p, gains) for state, p in states.items()}
    start_low = np.maximum(estimates["trimmed"] + BRACKET_FC[0], 0.0)
    start_high = estimates["trimmed"] + BRACKET_FC[1]
    fire(header, cells, directory, vddd, threshold, codes, start_low, start_high)
    check_runs(directory, STEPS, idle, vddd)
    low, high = trim.read_bounds(os.path.join(directory, "search.txt"), CHANNELS)
    charges = {"trimmed": trim.fire_points(low, high, start_low, start_high, STEPS)}
    overdrive = charges["trimmed"] - estimates["trimmed"]
    charges["pre"] = estimates["pre"] + overdrive

    print(f"disp_trim_fc = {trim.dispersion(charges['trimmed']):.4g}")
    print(f"disp_pre_fc = {trim.dispersion(charges['pre']):.4g}")
    print(f"trim_range_mv = {abs(span) * 1e3:.4g}")
    print(f"untrimmable = {trim.untrimmable(pedestals, codes, target)}")
    print(f"overdrive_mean_fc = {np.mean(overdrive):.4g}")
    with open(os.path.join(directory, "channels.txt"), "w") as handle:
        handle.write(f"# lsb_mv {lsb * 1e3:.4g} target_v {target:.6g} vth {threshold:.6g}\n")
        handle.write("# channel code pedestal_mid_v pedestal_picked_v gain_mv_fc "
                     "q50_pre_fc q50_trimmed_fc static_pre_fc static_trimmed_fc "
                     + " ".join(f"bit{k}_step_mv" for k in range(BITS)) + "\n")
        for c in range(CHANNELS):
            handle.write(f"{c} {codes[c]} {mid[c]:.6g} {picked[c]:.6g} "
                         f"{gains[c] * 1e3:.4g} {charges['pre'][c]:.5g} {charges['trimmed'][c]:.5g} "
                         f"{estimates['pre'][c]:.5g} {estimates['trimmed'][c]:.5g} "
                         + " ".join(f"{s * 1e3:.4g}" for s in steps[c]) + "\n")


if __name__ == "__main__":
    main()
