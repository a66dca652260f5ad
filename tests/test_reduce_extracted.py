import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import reduce_extracted as reduce  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "extracted_pair.spice")


def reduced(path=CASE):
    head, elements = reduce.read(path)
    net = reduce.Netlist(head, elements, "VSSA")
    net.remove_floating()
    net.merge_fingers()
    net.drop_small()
    return net


def test_fingers_join_with_areas_in_first_orientation():
    net = reduced()
    devices = {(d, s): p for d, g, s, b, model, p in net.mos}
    assert set(devices) == {("A", "VSSA"), ("B", "VSSA")}
    joined = devices[("A", "VSSA")]
    assert joined["m"] == "3"
    assert joined["w"] == "4u"
    # X1 is turned round, so its source area counts as drain area
    assert reduce.value(joined["ad"]) == pytest.approx(1e-12)
    assert reduce.value(joined["as"]) == pytest.approx((2 + 2 + 3) / 3 * 1e-12, rel=1e-5)
    assert reduce.value(joined["ps"]) == pytest.approx((9 + 9 + 13) / 3 * 1e-6, rel=1e-5)
    assert devices[("B", "VSSA")]["m"] == "1"


def test_floating_body_is_folded_exactly():
    net = reduced()
    # star-mesh of 1, 1 and 8 fF: A-B gains 0.1 fF, A and B each 0.8 fF to ground
    assert net.caps[("A", "B")] == pytest.approx(3.1e-15)
    assert net.caps[("A", "VSSA")] == pytest.approx(0.8e-15)
    assert net.caps[("B", "VSSA")] == pytest.approx(0.8e-15)
    assert all("body" not in pair for pair in net.caps)


def test_resistor_segments_stay():
    net = reduced()
    assert len(net.res) == 2
    assert net.caps[("VSSA", "net_1")] == pytest.approx(3e-16)


def test_output_reads_back(tmp_path):
    target = tmp_path / "pair.spice"
    assert reduce.main([CASE, str(target)]) == 0
    head, elements = reduce.read(str(target))
    assert head[1:] == ["pair", "A", "B", "G", "VSSA"]
    again = reduce.Netlist(head, elements, "VSSA")
    assert len(again.mos) == 2
    assert not again.floating


@pytest.mark.parametrize("garble, message", [
    ("X9 A G VSSA sg13_lv_nmos w=1u l=1u", "MOS with 3 nodes"),
    ("Q1 A G VSSA npn", "element not understood"),
    ("Cw9 A B", "capacitor line not understood"),
    ("Cw9 A B 1x", "unknown scale"),
    ("Cw9 A B one", "not a number"),
])
def test_garbled_lines_fail(tmp_path, garble, message):
    text = open(CASE).read().replace(".ends pair", garble + "\n.ends pair")
    path = tmp_path / "bad.spice"
    path.write_text(text)
    with pytest.raises(reduce.ReduceError, match=message):
        reduced(str(path))


def test_missing_end_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(open(CASE).read().replace(".ends pair\n", ""))
    with pytest.raises(reduce.ReduceError, match="no complete"):
        reduced(str(path))
    assert reduce.main([str(path), str(tmp_path / "out.spice")]) == 1


def test_joined_chain_keeps_resistance_and_moves_joint_charge():
    head, elements = reduce.read(CASE)
    net = reduce.Netlist(head, elements, "VSSA")
    net.join_chain("A")
    assert len(net.res) == 1
    a, b, bulk, model, params = net.res[0]
    assert {a, b} == {"A", "B"}
    assert reduce.value(params["l"]) == pytest.approx(20.1e-6)
    # the joint sits half way, so its 0.3 fF to ground splits evenly
    assert net.caps[("A", "VSSA")] == pytest.approx(0.15e-15)
    assert net.caps[("B", "VSSA")] == pytest.approx(0.15e-15)
    assert all("net_1" not in pair for pair in net.caps)


def test_join_on_a_net_without_resistor_fails():
    head, elements = reduce.read(CASE)
    net = reduce.Netlist(head, elements, "VSSA")
    with pytest.raises(reduce.ReduceError, match="no resistor ends on G"):
        net.join_chain("G")
