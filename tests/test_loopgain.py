import numpy as np
import pytest

from ketfe.loopgain import LoopError, break_net, gate_fingers, margins, return_ratio


def probe_readings(forward_gain, z_forward, z_return):
    """Readings of both runs for a transconductance loop with impedances on each side."""
    # voltage run: r sees z_forward, f is driven by -gm*v(r) into z_return
    g = forward_gain
    results = []
    for vac, iac in ((1.0, 0.0), (0.0, 1.0)):
        # unknowns: v_r, v_f, i (r -> f through the probe)
        matrix = np.array([
            [1 / z_forward, 0, 1],
            [g, 1 / z_return, -1],
            [1, -1, 0],
        ], dtype=complex)
        rhs = np.array([iac, 0, vac], dtype=complex)
        results.append(np.linalg.solve(matrix, rhs))
    return results


def test_known_return_ratio():
    gm, z_f, z_r = 10e-3, 2e3 + 500j, 1e3 - 200j
    voltage_run, current_run = probe_readings(gm, z_f, z_r)
    gain = return_ratio([voltage_run[0]], [current_run[2]])
    expected = gm * (z_f * z_r) / (z_f + z_r)
    assert gain[0] == pytest.approx(expected, rel=1e-9)


def test_two_pole_margin():
    frequency = np.logspace(3, 10, 2000)
    s = 2j * np.pi * frequency
    p1, p2 = 2 * np.pi * 1e5, 2 * np.pi * 1e8
    gain = 1000 / ((1 + s / p1) * (1 + s / p2))
    result = margins(frequency, gain)
    unity = result["unity_hz"]
    expected = 180 - np.degrees(np.arctan(unity / 1e5) + np.arctan(unity / 1e8))
    assert result["pm_deg"] == pytest.approx(expected, abs=0.2)
    assert 40 < result["pm_deg"] < 60
    assert result["dc_gain"] == pytest.approx(1000, rel=1e-3)


def test_positive_feedback_fails():
    frequency = np.logspace(3, 9, 500)
    s = 2j * np.pi * frequency
    gain = -100 / (1 + s / (2 * np.pi * 1e5))
    with pytest.raises(LoopError):
        margins(frequency, gain)


def test_flat_or_short_gain_fails():
    frequency = np.logspace(3, 9, 50)
    with pytest.raises(LoopError):
        margins(frequency, np.full(50, 0.5 + 0j))
    with pytest.raises(LoopError):
        margins(frequency, np.full(50, 10 + 0j))
    with pytest.raises(LoopError):
        margins(frequency[::-1], np.linspace(10, 0.1, 50) + 0j)


NETLIST = """* cells
.subckt amp IN OUT VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=2u l=1u ng=2 m=1
XR1 OUT IN VSS rppd w=1u l=10u m=1 b=0
XM2 OUT VSS IN VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends amp
"""

# The same amplifier as an extraction gives it: M1 in two renamed fingers,
# one of them written over two lines.
EXTRACTED = """* extracted
.subckt amp IN OUT VSS
X0 OUT IN VSS VSS sg13_lv_nmos w=1u l=1u
X1 OUT in VSS VSS
+ sg13_lv_nmos w=1u l=1u
X2 OUT IN VSS rppd w=1u l=10u
X3 OUT VSS IN VSS sg13_lv_nmos w=1u l=1u
.ends
"""


def test_gate_fingers_counts_mos_gates_only():
    assert gate_fingers(NETLIST, "amp", "IN") == 2
    assert gate_fingers(EXTRACTED, "amp", "IN") == 2
    assert gate_fingers(NETLIST, "amp", "VSS") == 1


def test_break_net_moves_every_finger_and_nothing_else():
    edited = break_net(NETLIST, "amp", "IN", 2)
    assert "XM1 OUT loop_r VSS VSS" in edited
    assert "vloop loop_r IN dc 0 ac {loop_vac}" in edited
    assert "XR1 OUT IN VSS" in edited
    assert "XM2 OUT VSS IN VSS" in edited
    assert edited.index("vloop") < edited.index(".ends")
    extracted = break_net(EXTRACTED, "amp", "IN", 2)
    assert "X0 OUT loop_r VSS VSS" in extracted
    assert "X1 OUT loop_r VSS VSS sg13_lv_nmos" in extracted
    assert "X2 OUT IN VSS rppd" in extracted
    assert "X3 OUT VSS IN VSS" in extracted


def test_break_net_finger_count_must_match():
    with pytest.raises(LoopError):
        break_net(EXTRACTED, "amp", "IN", 3)
    with pytest.raises(LoopError):
        break_net(EXTRACTED.replace("X1 OUT in", "X1 OUT n7"), "amp", "IN", 2)


def test_break_net_missing_parts_fail():
    with pytest.raises(LoopError):
        break_net(NETLIST, "other", "IN", 2)
    with pytest.raises(LoopError):
        break_net(NETLIST, "amp", "NOWHERE", 2)
    with pytest.raises(LoopError):
        break_net(NETLIST.replace(".ends amp", ""), "amp", "IN", 2)
    with pytest.raises(LoopError):
        break_net(NETLIST.replace("ng=2", "ng=two"), "amp", "IN", 2)
