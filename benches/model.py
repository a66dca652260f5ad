import math
import os
import sys

import numpy as np
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from ketfe import model  # noqa: E402
from ketfe.ngspice import SimulationError, read_numbers, run_deck, spice_number  # noqa: E402

FIXTURE = os.path.join(ROOT, "benches", "fixture.spice")
CHANNEL = [os.path.join(ROOT, "spice", "disc.spice"), os.path.join(ROOT, "spice", "ketfe.spice")]
OSDI = os.path.join(ROOT, "build", "model", "ketfe.osdi")

PULSE_WIDTH = 2e-9
PULSE_EDGE = 0.2e-9
CURRENT_PER_FC = 1e-15 / (PULSE_WIDTH - PULSE_EDGE)
ELECTRONS_PER_FC = 6241.509
NOISE_LEAKAGE = 100e-9  # the ENC condition of the specification
THRESHOLD_STEP = 0.085  # VTH above the shaper pedestal, about 1 fC
LINEARITY_FC = [0.5, 1.0, 2.0, 3.0, 4.0]
CURVE_FC = [0.5, 1, 2, 3, 4, 5, 6, 8, 10]
CURVE_SPACING = 1e-6
PACE = "140Meg"  # holds the step near 0.39 ns, as in the pulse bench

CHANNEL_LINES = """* SUPPLIES
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* CHANNEL
xdut in hit vth vinjref inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 strobe test_en
+ trim0 trim1 trim2 trim3 trim4 range0 range1 ibpre ibamp ibdisc ibtrim ibinj vdda 0 vddd 0 ketfe
xbias ibpre ibamp ibdisc ibtrim ibinj vinjref vdda 0 bench_bias
xstatic trim0 trim1 trim2 trim3 trim4 vddd 0 bench_static
xrange range0 range1 vddd 0 bench_range
xidle inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 strobe test_en 0 bench_idle
xsensor in 0 bench_sensor
xload hit_load hit vddd 0 sg13g2_buf_1
"""


class BenchError(Exception):
    pass


def pulse(start, charge):
    amplitude = charge * CURRENT_PER_FC
    times = (start, start + PULSE_EDGE, start + PULSE_WIDTH - PULSE_EDGE, start + PULSE_WIDTH)
    return f"{times[0]:.6g} 0 {times[1]:.6g} {amplitude:.6g} {times[2]:.6g} {amplitude:.6g} {times[3]:.6g} 0"


def transistor_deck(title, env, body, control, ileak):
    lines = [f"* {title}", f".include {env['header']}", f".include {env['cells']}", f".include {FIXTURE}"]
    lines += [f".include {path}" for path in CHANNEL]
    lines += [f".param cdet={env['cdet']} ileak={ileak:g}", "", CHANNEL_LINES, body, "",
              ".control", "set num_threads=1", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_table(path, columns):
    """wrdata output: pairs of scale and value, or real and imaginary parts."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {columns} finite columns")
    return data


# BLOCK TRANSFERS
# One small-signal run of the channel with VTH one nominal 1 fC step above the
# pedestal. Each block's transfer is the ratio of its output to its input, so
# every block sees its next stage as its load and its own operating point.

def transfers(env):
    body = "isig in 0 dc 0 ac 1\nvvth vth 0 0.95"
    control = [
        "save v(in) v(xdut.pre) v(xdut.boo) v(xdut.sha)",
        "op",
        f"let level = v(xdut.sha) + {THRESHOLD_STEP}",
        "set level = \"$&level\"",
        "alter vvth dc = $level",
        "op",
        "let rest = vector(5)",
        "let rest[0] = v(in)",
        "let rest[1] = v(xdut.pre)",
        "let rest[2] = v(xdut.boo)",
        "let rest[3] = v(xdut.sha)",
        "let rest[4] = $level",
        "echo $&rest > rest.txt",
        "ac dec 40 10k 1g",
        "wrdata transfers.txt v(xdut.pre) v(xdut.boo) v(xdut.sha)",
    ]
    run_deck(env["dir"], "transfers", transistor_deck("Ketfe model bench: block transfers", env, body, control,
                                                      env["ileak"]))
    rest = read_numbers(os.path.join(env["dir"], "rest.txt"), 5)
    data = read_table(os.path.join(env["dir"], "transfers.txt"), 9)
    freq = data[:, 0]
    pre, boo, sha = (data[:, k] + 1j * data[:, k + 1] for k in (1, 4, 7))

    preamp = model.fit_second_order(freq, pre)
    booster = model.fit_one_pole(freq, boo / pre)
    shaper = model.fit_shaper(freq, sha / boo)
    return {"rest": dict(zip(("in", "pre", "boo", "sha", "vth"), rest)),
            "preamp": preamp, "booster": booster, "shaper": shaper}


# INPUT-REFERRED NOISE
# As the noise bench: 100 nA with its shot noise through a resistor of
# 2kT/(qI) whose current is copied into IN, VTH out of the way, and the 1 fC
# peak for the volts per electron.

def noise(env):
    body = "\n".join([
        ".param rshot={2*1.380649e-23*300.15/(1.602177e-19*max(ileak, 1e-15))}",
        f"isig in 0 dc 0 ac 1 pwl({pulse(100e-9, 1.0)})",
        "rshot shot 0 {rshot} tc1={1/300.15}",
        "vshot shot 0 0",
        "fshot in 0 vshot 1",
        "vvth vth 0 0.95",
    ])
    control = [
        "save v(xdut.sha)",
        "tran 0.05n 300n 0 0.5n",
        "meas tran base avg v(xdut.sha) from=80n to=100n",
        "meas tran top max v(xdut.sha) from=100n to=200n",
        "let volt_per_e = (top - base)/6241.5",
        "save all",
        "noise v(xdut.sha) isig dec 40 1k 1g",
        "setplot noise1",
        "wrdata noise_spectra.txt inoise_spectrum onoise_spectrum",
        "setplot noise2",
        "let enc = onoise_total/tran1.volt_per_e",
        "echo $&enc $&tran1.volt_per_e > noise.txt",
    ]
    run_deck(env["dir"], "noise", transistor_deck("Ketfe model bench: input-referred noise", env, body, control,
                                                  NOISE_LEAKAGE))
    enc, volt_per_e = read_numbers(os.path.join(env["dir"], "noise.txt"), 2)
    data = read_table(os.path.join(env["dir"], "noise_spectra.txt"), 4)
    fit = model.fit_noise(data[:, 0], data[:, 1], data[:, 3], spice_number(env["cdet"]), NOISE_LEAKAGE)
    return {"enc": enc, "volt_per_e": volt_per_e, "fit": fit}


# SHAPER AMPLITUDE CURVE
# The booster, driven at the preamplifier's rest level through the follower's
# output resistance with the preamplifier's pulse from the fit above, feeds the
# shaper, loaded by the discriminator. The gain stage's swing is read at its
# input A and output OD, whose peaks come within a nanosecond of each other.

FOLLOWER_RESISTANCE = "2.2k"


def preamp_pulse(preamp, charge, start, step=0.1e-9, length=80e-9):
    w0 = 2 * np.pi * preamp["f0"]
    system = signal.lti([preamp["gain"]], [1 / w0 ** 2, 1 / (preamp["q"] * w0), 1])
    time = np.arange(0, length, step)
    current = np.interp(time, [0, PULSE_EDGE, PULSE_WIDTH - PULSE_EDGE, PULSE_WIDTH],
                        [0, 1, 1, 0]) * charge * CURRENT_PER_FC
    _, out, _ = signal.lsim(system, current, time)
    return time + start, out


def amplitude_curve(env, blocks):
    rest = blocks["rest"]
    points = ["0 0"]
    starts = []
    for k, charge in enumerate(CURVE_FC):
        start = (k + 1) * CURVE_SPACING
        starts.append(start)
        time, wave = preamp_pulse(blocks["preamp"], charge, start)
        points += [f"{t:.6g} {v:.6g}" for t, v in zip(time[::5], wave[::5])]
        points.append(f"{time[-1] + 1e-9:.6g} 0")
    stop = starts[-1] + CURVE_SPACING / 2
    pacers = "\n".join(f"xpace{k} bench_pacer freq={PACE} start={start:.6g} cycles=8"
                       for k, start in enumerate(starts))
    text = "\n".join([
        "* Ketfe model bench: shaper amplitude curve",
        f".include {env['header']}", f".include {env['cells']}", f".include {FIXTURE}",
        f".include {CHANNEL[0]}",
        f".param cdet={env['cdet']}",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "xbias ibpre ibamp ibdisc ibtrim ibinj vinjref vdda 0 bench_bias",
        "xstatic trim0 trim1 trim2 trim3 trim4 vddd 0 bench_static",
        "xrange range0 range1 vddd 0 bench_range",
        "rpre ibpre 0 1k",
        "rinj ibinj 0 100k",
        "",
        "* SOURCE",
        f"vrest rest 0 dc {rest['pre']:.7g}",
        "bsrc src rest v = v(wave)",
        f"vwave wave 0 pwl({' '.join(points)})",
        f"rsrc src pre {FOLLOWER_RESISTANCE}",
        "",
        "* BLOCKS",
        "xboo pre boo ibamp nbias vdda 0 booster",
        "xsha boo sha nbias vdda 0 range0 range1 vddd 0 shaper",
        "xdisc sha vth hit trim0 trim1 trim2 trim3 trim4 ibdisc ibtrim vdda 0 vddd 0 disc",
        f"vvth vth 0 {rest['vth']:.7g}",
        "xload hit_load hit vddd 0 sg13g2_buf_1",
        pacers,
        "",
        ".control",
        "set num_threads=1",
        "save v(xsha.a) v(xsha.od) v(boo)",
        f"tran 0.3n {stop:.6g} 0 50n",
        "wrdata curve.txt v(xsha.a) v(xsha.od) v(boo)",
        ".endc",
        ".end",
    ])
    run_deck(env["dir"], "curve", text + "\n")
    data = read_table(os.path.join(env["dir"], "curve.txt"), 6)
    time, a, od = data[:, 0], data[:, 1], data[:, 3]
    swing_a, swing_od = [], []
    for start in starts:
        base_a = model.baseline(time, a, start - 40e-9, start)
        base_od = model.baseline(time, od, start - 40e-9, start)
        _, low = model.peak(time, a, start, start + 55e-9, sign=-1)
        _, high = model.peak(time, od, start, start + 55e-9, sign=1)
        swing_a.append(low - base_a)
        swing_od.append(high - base_od)
    swing_a, swing_od = np.array(swing_a), np.array(swing_od)
    small = swing_od[0] / swing_a[0]
    linear = blocks["shaper"]["gain"] * swing_a
    measured = linear * (swing_od / swing_a) / small
    clip = model.fit_clip(linear, measured)
    clip["linear"], clip["measured"] = linear, measured
    return clip


# DISCRIMINATOR
# As the disc bench: trip points by DC sweeps at mid code and both ends of the
# trim range, and the delay at 19 and 800 mV of overdrive on a CR-RC pulse.

def trip_sweep(name, vth):
    """DC sweep of the input around VTH, keeping the trip point as $name."""
    return [f"dc vbase {vth - 0.12:.6g} {vth + 0.12:.6g} 0.1m",
            f"meas dc {name} find v(in) when v(hit)=$half rise=1",
            f"set {name} = \"$&{name}\""]


def delay_run(name, base, overdrive):
    """Pulse peaking overdrive above the mid-code trip, keeping its delay in ns as vector name."""
    return [f"let amplitude = $trip16 - {base:.6g} + {overdrive}",
            "set amplitude = \"$&amplitude\"",
            "alterparam amp=$amplitude",
            "reset",
            "tran 20p 50n",
            "meas tran tin when v(in)=$trip16 rise=1",
            "meas tran thit when v(hit)=$half rise=1",
            f"let {name} = (thit - tin)*1e9"]


def discriminator(env, rest):
    vth = rest["vth"]
    text = "\n".join([
        "* Ketfe model bench: discriminator",
        f".include {env['header']}", f".include {env['cells']}", f".include {CHANNEL[0]}",
        ".param base=0.6 amp=0.1 peaking=23.5n b0=0 b1=0 b2=0 b3=0 b4=1",
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vddd}",
        "ibdisc vdda ibdisc 4u",
        "ibtrim vdda ibtrim 2u",
        f"vth vths 0 {vth:.7g}",
        "rth vths vth 10k",
        "cth vth 0 2p",
        "vt0 trim0 0 {b0*vddd}",
        "vt1 trim1 0 {b1*vddd}",
        "vt2 trim2 0 {b2*vddd}",
        "vt3 trim3 0 {b3*vddd}",
        "vt4 trim4 0 {b4*vddd}",
        "vbase src0 0 {base}",
        "bpulse src src0 v = min({amp}*((time > 10n) ? ((time-10n)/{peaking})*exp(1-(time-10n)/{peaking}) : 0), "
        "{vdd-0.1-base})",
        "rsrc src in 5k",
        "cin in 0 5f",
        "xdisc in vth hit trim0 trim1 trim2 trim3 trim4 ibdisc ibtrim vdda 0 vddd 0 disc",
        "xload hit_load hit vddd 0 sg13g2_buf_1",
        "chit hit 0 5f",
        ".control",
        "set num_threads=1",
        "save v(in) v(hit)",
        f"let half = {env['vddd']}/2",
        "set half = \"$&half\"",
        *trip_sweep("trip16", vth),
        "alterparam b4=0",
        "reset",
        *trip_sweep("trip0", vth),
        "alterparam b0=1", "alterparam b1=1", "alterparam b2=1", "alterparam b3=1", "alterparam b4=1",
        "reset",
        *trip_sweep("trip31", vth),
        "alterparam b0=0", "alterparam b1=0", "alterparam b2=0", "alterparam b3=0",
        f"alterparam base={vth - THRESHOLD_STEP:.6g}",
        *delay_run("slow", vth - THRESHOLD_STEP, 0.019),
        "set slow = \"$&slow\"",
        *delay_run("fast", vth - THRESHOLD_STEP, 0.8),
        "echo $trip16 $trip0 $trip31 $slow $&fast > disc.txt",
        ".endc",
        ".end",
    ])
    run_deck(env["dir"], "disc", text + "\n")
    trip16, trip0, trip31, slow, fast = read_numbers(os.path.join(env["dir"], "disc.txt"), 5)
    if not (0 < fast < 20 and 0 < slow < 40):
        raise BenchError(f"discriminator delays of {slow:.3g} and {fast:.3g} ns are out of range")
    return {"offset": trip16 - vth, "lsb": (trip31 - trip0) / 31, "delay_19mv": slow * 1e-9,
            "delay_800mv": fast * 1e-9}


# MODEL PARAMETERS

def parameters(env, blocks, noise_fit, clip, disc):
    rest = blocks["rest"]
    preamp, booster, shaper = blocks["preamp"], blocks["booster"], blocks["shaper"]
    ileak = env["ileak"]
    return {
        "vin0": rest["in"],
        "rf": preamp["gain"],
        "preamp_f0": preamp["f0"],
        "preamp_q": preamp["q"],
        "preamp_ped": rest["pre"] - preamp["gain"] * ileak,
        "booster_gain": booster["gain"],
        "booster_tau": booster["tau"],
        "booster_ped": rest["boo"] - booster["gain"] * preamp["gain"] * ileak,
        "shaper_dc_tau": shaper["tau_block"],
        "baseline_share": shaper["share"],
        "baseline_tau": shaper["tau_follow"],
        "shaper_gain": shaper["gain"],
        "shaper_loop_f0": shaper["loop_f0"],
        "shaper_loop_q": shaper["loop_q"],
        "shaper_tau": shaper["tau"],
        "shaper_clip": clip["limit"],
        "shaper_knee": clip["knee"],
        "shaper_ped": rest["sha"],
        "disc_offset": disc["offset"],
        "trim_lsb": disc["lsb"],
        "disc_tau": disc["delay_800mv"] / math.log(2),
        "vddd": env["vddd"],
        "noise_par": noise_fit["par"],
        "noise_en": noise_fit["en"],
        "noise_kf": noise_fit["kf"],
    }


def model_card(values):
    lines = [".model ketfe_channel ketfe_model"]
    lines += [f"+ {name}={value:.9g}" for name, value in values.items()]
    return "\n".join(lines)


# MODEL RUNS
# One instance a charge from rest, and a .noise run at the ENC condition.

MODEL_START = 100e-9
MODEL_STOP = 400e-9


def model_runs(env, values):
    instances = []
    for k, charge in enumerate(LINEARITY_FC):
        instances += [f"cdet{k} in{k} 0 {env['cdet']}",
                      f"ileak{k} in{k} 0 {env['ileak']:g}",
                      f"isig{k} in{k} 0 pwl({pulse(MODEL_START, charge)})",
                      f"nchan{k} in{k} sha{k} vth hit{k} ketfe_channel"]
    probes = " ".join(f"v(sha{k})" for k in range(len(LINEARITY_FC)))
    text = "\n".join([
        "* Ketfe model bench: the model's pulses",
        model_card(values),
        f"vvth vth 0 {values['shaper_ped'] + THRESHOLD_STEP:.7g}",
        *instances,
        ".control",
        "set num_threads=1",
        f"tran 0.01n {MODEL_STOP:.6g} 0 0.05n",
        f"wrdata model_pulses.txt {probes}",
        ".endc",
        ".end",
    ])
    run_deck(env["dir"], "model_pulses", text + "\n")
    data = read_table(os.path.join(env["dir"], "model_pulses.txt"), 2 * len(LINEARITY_FC))
    time = data[:, 0]
    amplitudes, times = [], []
    for k in range(len(LINEARITY_FC)):
        sha = data[:, 2 * k + 1]
        base = model.baseline(time, sha, MODEL_START - 50e-9, MODEL_START)
        t_peak, top = model.peak(time, sha, MODEL_START, MODEL_START + 100e-9)
        amplitudes.append(top - base)
        times.append(t_peak - MODEL_START)

    noise_text = "\n".join([
        "* Ketfe model bench: the model's noise",
        model_card(values),
        "vvth vth 0 1.1",
        f"cdet in 0 {env['cdet']}",
        f"ileak in 0 {NOISE_LEAKAGE:g}",
        "isig in 0 dc 0 ac 1",
        "nchan in sha vth hit ketfe_channel",
        ".control",
        "set num_threads=1",
        "noise v(sha) isig dec 40 1k 1g",
        "setplot noise2",
        "echo $&onoise_total > model_noise.txt",
        ".endc",
        ".end",
    ])
    run_deck(env["dir"], "model_noise", noise_text + "\n")
    total = read_numbers(os.path.join(env["dir"], "model_noise.txt"), 1)[0]
    return np.array(amplitudes), np.array(times), total


# TRANSISTOR CHANNEL
# As the pulse bench: 1 fC sets VTH one pulse height above the pedestal, and
# the 2 fC pulse 1.2 us later is compared.

def channel_pulse(env):
    body = "\n".join([
        f"isig in 0 pwl(0 0 {pulse(300e-9, 1.0)} {pulse(1.5e-6, 2.0)})",
        "xvth xdut.sha vth 0 bench_threshold",
        f"xpace1 bench_pacer freq={PACE} start=300n cycles=8",
        f"xpace2 bench_pacer freq={PACE} start=1.5u cycles=8",
    ])
    control = ["save v(xdut.sha)", "tran 0.3n 1.56u 0 50n", "wrdata channel.txt v(xdut.sha)"]
    run_deck(env["dir"], "channel", transistor_deck("Ketfe model bench: the transistor channel", env, body,
                                                    control, env["ileak"]))
    data = read_table(os.path.join(env["dir"], "channel.txt"), 2)
    time, sha = data[:, 0], data[:, 1]
    out = {}
    for name, start in (("1fc", 300e-9), ("2fc", 1.5e-6)):
        base = model.baseline(time, sha, start - 50e-9, start)
        t_peak, top = model.peak(time, sha, start, start + 57e-9)
        out[name] = (top - base, t_peak - start)
    return out


def main():
    env = {
        "dir": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "cells": os.environ["SIGNOFF_NETLIST"],
        "cdet": os.environ.get("SIGNOFF_CDET", "5p"),
        "ileak": spice_number(os.environ.get("SIGNOFF_ILEAK", "0")),
        "vddd": float(os.environ["SIGNOFF_VDDD"]),
    }
    if not os.path.exists(OSDI):
        raise BenchError(f"{OSDI} is missing: make build/model/ketfe.osdi")

    # BLOCKS
    blocks = transfers(env)
    noise_result = noise(env)
    clip = amplitude_curve(env, blocks)
    disc = discriminator(env, blocks["rest"])
    values = parameters(env, blocks, noise_result["fit"], clip, disc)
    with open(os.path.join(env["dir"], "model_card.spice"), "w") as handle:
        handle.write(model_card(values) + "\n")

    # MODEL AND TRANSISTORS
    amplitudes, times, model_noise = model_runs(env, values)
    channel = channel_pulse(env)
    at = {charge: k for k, charge in enumerate(LINEARITY_FC)}
    model_2fc = amplitudes[at[2.0]]
    model_volt_per_e = amplitudes[at[1.0]] / ELECTRONS_PER_FC

    print(f"peak_err_pct = {model.peak_error(model_2fc, channel['2fc'][0]):.4g}")
    print(f"lin_err_pct = {model.largest_deviation(LINEARITY_FC, amplitudes):.4g}")
    print(f"peak_2fc_mv = {channel['2fc'][0] * 1e3:.5g}")
    print(f"peak_2fc_model_mv = {model_2fc * 1e3:.5g}")
    print(f"peaking_ns = {channel['2fc'][1] * 1e9:.4g}")
    print(f"peaking_model_ns = {times[at[2.0]] * 1e9:.4g}")
    print(f"gain_mv_fc = {channel['1fc'][0] * 1e3:.4g}")
    print(f"gain_model_mv_fc = {amplitudes[at[1.0]] * 1e3:.4g}")

    preamp, booster, shaper = blocks["preamp"], blocks["booster"], blocks["shaper"]
    print(f"preamp_rf_kohm = {preamp['gain'] / 1e3:.5g}")
    print(f"preamp_f0_mhz = {preamp['f0'] / 1e6:.4g}")
    print(f"preamp_q = {preamp['q']:.4g}")
    print(f"preamp_ped_mv = {values['preamp_ped'] * 1e3:.4g}")
    print(f"booster_gain = {booster['gain']:.4g}")
    print(f"booster_tau_ns = {booster['tau'] * 1e9:.4g}")
    print(f"shaper_gain = {shaper['gain']:.4g}")
    print(f"shaper_tau_ns = {shaper['tau'] * 1e9:.4g}")
    print(f"shaper_dc_tau_us = {shaper['tau_block'] * 1e6:.4g}")
    print(f"shaper_loop_f0_mhz = {shaper['loop_f0'] / 1e6:.4g}")
    print(f"shaper_loop_q = {shaper['loop_q']:.4g}")
    print(f"baseline_share = {shaper['share']:.4g}")
    print(f"baseline_tau_ns = {shaper['tau_follow'] * 1e9:.4g}")
    print(f"shaper_clip_mv = {clip['limit'] * 1e3:.4g}")
    print(f"shaper_knee = {clip['knee']:.3g}")
    print(f"shaper_ped_mv = {values['shaper_ped'] * 1e3:.4g}")
    print(f"disc_offset_mv = {disc['offset'] * 1e3:.4g}")
    print(f"disc_trim_lsb_mv = {disc['lsb'] * 1e3:.4g}")
    print(f"disc_delay_ns = {disc['delay_800mv'] * 1e9:.4g}")
    print(f"disc_delay_19mv_ns = {disc['delay_19mv'] * 1e9:.4g}")
    fit = noise_result["fit"]
    print(f"noise_par_fa = {fit['par'] * 1e15:.4g}")
    print(f"noise_en_nv = {fit['en'] * 1e9:.4g}")
    print(f"noise_kf_v2 = {fit['kf']:.4g}")
    print(f"enc_e = {noise_result['enc']:.4g}")
    print(f"enc_model_e = {model_noise / model_volt_per_e:.4g}")
    print("# fit residuals (rms of log error or relative): preamp {:.3g}, booster {:.3g}, shaper {:.3g}, "
          "clip {:.3g}, noise {:.3g}".format(preamp["worst"], booster["worst"], shaper["worst"], clip["worst"],
                                             fit["worst"]))
    print("# amplitude curve, linear and measured swing (mV): " + ", ".join(
        f"{x * 1e3:.0f}/{y * 1e3:.0f}" for x, y in zip(clip["linear"], clip["measured"])))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, SimulationError, model.ModelError, KeyError, ValueError) as error:
        sys.exit(f"model bench failed: {error}")
