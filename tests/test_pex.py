import pytest

from layout.pex import PexError, merge

NETLIST = """* test cell
.subckt cell d g s vss
X0 d g s vss sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.5u pre_layout=0
X1 s g d vss sg13_hv_nmos ad=1p pd=5u as=4p ps=20u w=10u
+ l=0.5u pre_layout=0
X2 d g s vss sg13_hv_nmos ad=3p pd=15u as=1p ps=5u w=5u l=0.5u pre_layout=0
X3 vss vss vss vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=0.5u pre_layout=0
X4 d g s vss sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=1u pre_layout=0
C0 d vss 1.5f
X5 d s vss rppd l=19u w=1u
.ends
"""


def transistors(text):
    return {line.split()[0]: line for line in text.splitlines() if "sg13_hv_" in line}


def test_fingers_merge_into_one_device_with_their_summed_junction_either_way_round():
    text, fingers, dropped = merge(NETLIST)
    assert (fingers, dropped) == (5, 1)
    merged = transistors(text)
    assert set(merged) == {"X0", "X2", "X4"}
    assert "w=2e-05 " in merged["X0"] and "ng=2 " in merged["X0"] and merged["X0"].endswith("m=1")
    # x1 has its drain on x0's source, so its as counts as x0's ad
    assert "ad=6e-12" in merged["X0"] and "as=2e-12" in merged["X0"]
    assert "pd=3e-05" in merged["X0"] and "ps=1e-05" in merged["X0"]
    assert "w=5e-06 " in merged["X2"] and "ng=1 " in merged["X2"]
    assert "l=1u" in merged["X4"] and "ng=1 " in merged["X4"]


def test_other_lines_pass_unchanged():
    text, _, _ = merge(NETLIST)
    assert "C0 d vss 1.5f" in text
    assert "X5 d s vss rppd l=19u w=1u" in text
    assert text.count(".ends") == 1


@pytest.mark.parametrize("text", [
    NETLIST.replace(".ends\n", ""),
    ".subckt cell a b\nC0 a b 1f\n.ends\n",
    NETLIST.replace("w=5u", "w=five"),
    NETLIST.replace(" l=0.5u pre_layout=0\nX2", " pre_layout=0\nX2"),
])
def test_broken_netlists_fail(text):
    with pytest.raises(PexError):
        merge(text)
