"""Loop gain of each feedback amplifier of the channel, by double injection."""

import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from ketfe.loopgain import LoopError, break_net, gate_fingers, margins, return_ratio  # noqa: E402
from ketfe.ngspice import spice_number  # noqa: E402
from ketfe.ranges import CODES, INPUT_RANGE  # noqa: E402

# Each loop is broken at the gate net of the device that closes it: the input
# device of the preamplifier and of the booster, the feedback pair's gate of the
# shaper and the reference amplifier's feedback input. Every finger on that net
# moves behind the probe, and the count must match the schematic's.
LOOPS = [
    ("preamp", "preamp", "IN", "xpre"),
    ("booster", "booster", "F", "xboo"),
    ("shaper", "shaper", "OD", "xsha"),
    ("injref", "injector", "REF", "xinj"),
]
SCHEMATICS = "build/netlist"

DECK = """* Ketfe loop gain, {name} {run}{label}
.include {header}
.include {cells}
.include {root}/benches/fixture.spice
.include {root}/spice/disc.spice
.include {root}/spice/ketfe.spice
.param cdet={cdet} ileak={ileak}
{probes}

* SUPPLIES
vdda vdda 0 {{vdd}}
vddd vddd 0 {{vddd}}

* CHANNEL
xdut in hit vth vinjref inj0 inj1 inj2 inj3 inj4 inj5 inj6 inj7 strobe test_en
+ trim0 trim1 trim2 trim3 trim4 range0 range1 ibpre ibamp ibdisc ibtrim ibinj vdda 0 vddd 0 ketfe
xbias ibpre ibamp ibdisc ibtrim ibinj vinjref vdda 0 bench_bias
xstatic trim0 trim1 trim2 trim3 trim4 vddd 0 bench_static
xrange range0 range1 vddd 0 bench_range{code}
xsensor in 0 bench_sensor

* The injector is on at full scale with its switch closed, so that its
* reference loop runs; the threshold sits well above the pulse range.
vvth vth 0 0.95
rstrobe strobe vddd 1k
rtest test_en vddd 1k
{codes}

.control
set num_threads=1
op
ac dec 40 1k 10g
wrdata {data} v(xdut.{instance}.loop_r) v.xdut.{instance}.vloop#branch
.endc
.end
"""


def run(deck_text, path, log_path):
    with open(path, "w") as handle:
        handle.write(deck_text)
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", path], stdout=log, stderr=subprocess.STDOUT,
                                cwd=os.path.dirname(path), timeout=600)
    if result.returncode != 0:
        raise LoopError(f"ngspice failed on {path}, see {log_path}")


def read_data(path):
    if not os.path.exists(path):
        raise LoopError(f"no data in {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or data.shape[0] < 10:
        raise LoopError(f"unexpected data in {path}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]


def broken_cells(name, cell, net, env):
    """The cell netlist with the loop broken at net, written once for every code of the loop."""
    with open(os.path.join(env["root"], SCHEMATICS, f"{cell}.spice")) as handle:
        fingers = gate_fingers(handle.read(), cell, net)
    cells = os.path.join(env["folder"], f"cells_{name}.spice")
    with open(cells, "w") as handle:
        handle.write(break_net(env["netlist"], cell, net, fingers))
    return cells


def measure(name, cells, instance, setting, env):
    """Phase margin result of one loop, with RANGE from the table or at a given code."""
    root, folder = env["root"], env["folder"]
    tag = name if setting is None else f"{name}_code{setting}"
    readings = {}
    for run_name, vac, iac in (("voltage", 1, 0), ("current", 0, 1)):
        data = os.path.join(folder, f"loop_{tag}_{run_name}.txt")
        deck = DECK.format(name=name, run=run_name, header=env["header"], cells=cells, root=root,
                           cdet=env["cdet"], ileak=env["ileak"], probes=f".param loop_vac={vac} loop_iac={iac}",
                           codes=env["codes"], data=data, instance=instance,
                           code="" if setting is None else f" code={setting}",
                           label="" if setting is None else f", RANGE code {setting}")
        run(deck, os.path.join(folder, f"loop_{tag}_{run_name}.sp"), os.path.join(folder, f"loop_{tag}_{run_name}.log"))
        readings[run_name] = read_data(data)
    frequency, v_return, _ = readings["voltage"]
    _, _, i_probe = readings["current"]
    return margins(frequency, return_ratio(v_return, i_probe))


def main():
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        netlist = handle.read()
    env = {
        "root": os.getcwd(),
        "folder": os.environ["SIGNOFF_DIR"],
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": netlist,
        "cdet": os.environ.get("SIGNOFF_CDET", "5p"),
        "ileak": os.environ.get("SIGNOFF_ILEAK", "0"),
        "codes": "\n".join(f"rcode{bit} inj{bit} vddd 1k" for bit in range(8)),
    }

    # Without a strip capacitance a run measures the loops judged once a
    # corner, the shaper's in every code, since the setting switches its load
    # and compensation. With a strip capacitance inside the input range it
    # measures the three loops of the signal chain at the table's setting.
    # Below the range it is an unbonded input on the prober, which may sit in
    # any setting, so the preamplifier is measured in every code. Where a loop
    # runs in several codes, its worst margin is printed.
    loops = {loop[0]: loop for loop in LOOPS}
    if "SIGNOFF_CDET" not in os.environ:
        plan = [("booster", None)] + [("shaper", code) for code in range(CODES)] + [("injref", None)]
    elif spice_number(env["cdet"]) < INPUT_RANGE[0]:
        plan = [("preamp", code) for code in range(CODES)]
    else:
        plan = [(name, None) for name in ("preamp", "booster", "shaper")]

    cells = {}
    for name, _ in plan:
        if name not in cells:
            cells[name] = broken_cells(*loops[name][:3], env)

    failed = False
    worst = {}
    for name, setting in plan:
        try:
            result = measure(name, cells[name], loops[name][3], setting, env)
        except LoopError as error:
            print(f"# {name}: {error}")
            failed = True
            continue
        label = "" if setting is None else f" in RANGE code {setting}"
        print(f"# {name}{label}: {result['pm_deg']:.2f} deg, unity gain at {result['unity_hz'] / 1e6:.1f} MHz")
        if name not in worst or result["pm_deg"] < worst[name]["pm_deg"]:
            worst[name] = result
    for name, result in worst.items():
        print(f"pm_{name}_deg = {result['pm_deg']:.2f}")
        if name == "booster":
            print(f"loopgain_booster = {result['dc_gain']:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
