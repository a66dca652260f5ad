"""Loop gain by double injection, and the margins read from it."""

import re

import numpy as np


class LoopError(ValueError):
    pass


def return_ratio(v_return, i_probe, vac=1.0, iac=1.0):
    """Loop gain from a series voltage probe and a shunt current probe at one break.

    The probe source sits between the break's forward node r (the amplifier side,
    whose voltage is v_return) and the return node f, with V(r) - V(f) = vac in the
    voltage run. In the current run iac is injected into r and i_probe is the
    current from r through the probe to f. The result follows Middlebrook's
    double-injection formula.
    """
    v_r = np.asarray(v_return, dtype=complex)
    i_p = np.asarray(i_probe, dtype=complex)
    if v_r.shape != i_p.shape or v_r.size == 0:
        raise LoopError("voltage and current runs differ in length or are empty")
    if np.any(v_r == 0) or np.any(i_p == iac):
        raise LoopError("a probe reading is degenerate")
    voltage_ratio = -(v_r - vac) / v_r
    current_ratio = i_p / (iac - i_p)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margins(frequency, gain):
    """Phase margin, unity-gain frequency and low-frequency loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 3 or frequency.shape != gain.shape:
        raise LoopError("too few points")
    if np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies are not rising")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise LoopError(f"loop gain {magnitude[0]:.3g} is below one at the lowest frequency")
    if abs(phase[0]) > 90:
        raise LoopError(f"phase {phase[0]:.0f} deg at the lowest frequency: the feedback is positive")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise LoopError("loop gain never falls below one")
    upper = below[0]
    lower = upper - 1
    span = np.log(magnitude[lower]) - np.log(magnitude[upper])
    share = np.log(magnitude[lower]) / span
    log_f = np.log(frequency[lower]) + share * (np.log(frequency[upper]) - np.log(frequency[lower]))
    phase_at = phase[lower] + share * (phase[upper] - phase[lower])
    return {
        "pm_deg": 180.0 + phase_at,
        "unity_hz": float(np.exp(log_f)),
        "dc_gain": float(magnitude[0]),
    }


MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(n|p)mos$", re.IGNORECASE)


def _cell_lines(netlist, cell):
    """Lines of a netlist with continuations joined, and the span of one subcircuit."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = lines[-1] + " " + line[1:].strip()
        else:
            lines.append(line)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index
            break
    if start is None:
        raise LoopError(f"no subcircuit {cell}")
    for index in range(start + 1, len(lines)):
        if re.match(r"\s*\.ends\b", lines[index], re.IGNORECASE):
            return lines, start, index
    raise LoopError(f"subcircuit {cell} has no .ends")


def _fingers(words):
    count = 1.0
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() in ("ng", "m") and value:
            try:
                count *= float(value)
            except ValueError:
                raise LoopError(f"unreadable {key} in {' '.join(words)}") from None
    return count


def _gates_on(lines, start, end, net, terminal):
    """Indices and finger counts of the MOS devices whose terminal sits on net."""
    found = []
    for index in range(start + 1, end):
        words = lines[index].split()
        if not words or not words[0].lower().startswith(("x", "m")):
            continue
        if not any(MOS_MODEL.match(word) for word in words[1:]):
            continue
        if terminal >= len(words) - 1:
            raise LoopError(f"device {words[0]} has no terminal {terminal}")
        if words[terminal].lower() == net.lower():
            found.append((index, _fingers(words)))
    return found


def gate_fingers(netlist, cell, net, terminal=2):
    """Fingers of every MOS device of a cell whose terminal (counted from 1) is on net."""
    lines, start, end = _cell_lines(netlist, cell)
    return sum(count for _, count in _gates_on(lines, start, end, net, terminal))


def break_net(netlist, cell, net, fingers, terminal=2, probe_name="loop"):
    """Move every MOS terminal of a cell that sits on net onto a new node behind a probe.

    The other elements on net stay where they are. An extracted layout splits a
    device into fingers and renames it, so the loop is found by net, and the
    moved fingers must add up to the schematic's count.
    """
    lines, start, end = _cell_lines(netlist, cell)
    found = _gates_on(lines, start, end, net, terminal)
    moved = sum(count for _, count in found)
    if not found or abs(moved - fingers) > 1e-9:
        raise LoopError(f"{moved:g} fingers on {net} in {cell}, the schematic has {fingers:g}")
    node = f"{probe_name}_r"
    for index, _ in found:
        words = lines[index].split()
        words[terminal] = node
        lines[index] = " ".join(words)
    probe = [
        f"v{probe_name} {node} {net} dc 0 ac {{{probe_name}_vac}}",
        f"i{probe_name} 0 {node} dc 0 ac {{{probe_name}_iac}}",
    ]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n"
