import pytest

from scripts import reduce_extracted

NETLIST = """* cell, extracted by Magic
.subckt cell a b vdd vss
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=5 l=0.3
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=7 as=0.25 ps=2 w=5 l=0.3
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=5 l=0.6
X3 a net_1_0_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
X4 net_1_0_0 net_2_0_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
X5 b net_2_0_0 vss sky130_fd_pr__res_xhigh_po_0p35 l=10
X6 b net_3_0_0 vss sky130_fd_pr__res_high_po_0p35 l=5
X7 net_3_0_0 vdd vss sky130_fd_pr__res_high_po_0p35 l=5
X8 net_3_0_0 g vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1
Cw0 net_1_0_0 vss 4e-15
Cw1 net_1_0_0 net_2_0_0 1e-15
Cw2 a g 2.5e-16
.ends
"""


def devices(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    return {words[0]: words for words in lines}


def test_fingers_merge_with_drain_and_source_swapped():
    merged = devices(reduce_extracted.reduce(NETLIST))
    assert "X1" not in merged
    finger = merged["X0"]
    assert finger[1:5] == ["a", "g", "vss", "vss"]
    assert "w=10" in finger and "nf=2" in finger and "l=0.3" in finger
    assert "ad=0.75" in finger and "as=3" in finger and "pd=5" in finger and "ps=13" in finger


def test_other_length_stays_apart():
    assert "nf=1" in devices(reduce_extracted.reduce(NETLIST))["X2"]


def test_series_chain_through_inner_nodes_becomes_one():
    merged = devices(reduce_extracted.reduce(NETLIST))
    chain = [words for words in merged.values() if "res_xhigh" in words[4]]
    assert len(chain) == 1
    assert sorted(chain[0][1:3]) == ["a", "b"] and "l=50" in chain[0]


def test_node_touching_a_transistor_is_kept():
    merged = devices(reduce_extracted.reduce(NETLIST))
    assert len([words for words in merged.values() if "res_high_po" in words[4]]) == 2


def test_inner_capacitance_split_to_the_ends():
    text = reduce_extracted.reduce(NETLIST)
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3])
            for line in text.splitlines() if line.startswith("Cw")}
    assert caps[("a", "vss")] == pytest.approx(2e-15)
    assert caps[("b", "vss")] == pytest.approx(2e-15)
    assert caps[("a", "g")] == pytest.approx(2.5e-16)
    assert sum(caps.values()) == pytest.approx(4.25e-15)


def test_suffixed_values_are_read():
    text = NETLIST.replace("as=1 ps=6 w=5 l=0.6", "as=1 ps=6k w=5 l=0.6")
    assert "ps=6000" in devices(reduce_extracted.reduce(text))["X2"]


@pytest.mark.parametrize("broken", [
    NETLIST.replace("ad=0.5 pd=3 as=1 ps=6 w=5 l=0.3", "ad=0.5 pd=3 as=1 ps=6 w=five l=0.3", 1),
    NETLIST.replace(".ends", ""),
    NETLIST.replace("Cw2 a g 2.5e-16", "+ more"),
    NETLIST.replace(" w=5 l=0.6", " l=0.6"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(broken)
