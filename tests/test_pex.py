import pytest

from layout.pex import PexError, join_series, merge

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


SERIES = """.subckt cell a b vss
X0 a m1 vss rppd l=19u w=1u
X1 m1 m2 vss rppd l=19u w=1u
X2 m2 b vss rppd l=10u w=1u
C0 m1 vss 2f
C1 m2 a 1f
X3 b n vss rppd l=5u w=1u
X4 n vss vss rppd l=5u w=2u
X5 a p vss rppd l=5u w=1u
X6 p vss vss rppd l=5u w=1u
X7 p g vss vss sg13_hv_nmos w=1u l=1u
.ends
"""


def test_series_segments_join_with_their_heads_and_split_capacitors():
    text, joints = join_series(SERIES)
    assert joints == 2
    lines = text.splitlines()
    chain = [line for line in lines if line.startswith("X0 ")]
    head = 35e-6 / 260.0
    assert len(chain) == 1 and chain[0].startswith("X0 a b vss rppd l=") and chain[0].endswith(" w=1u")
    assert float(chain[0].split()[5][2:]) == pytest.approx(48e-6 + 4 * head, rel=1e-5)
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)
    capacitors = [line.split() for line in lines if line.startswith("C")]
    assert not any({"m1", "m2"} & set(words[1:3]) for words in capacitors)
    # c0 (2 fF to vss) lands half on a, and half again split between a and b
    assert sum(float(words[3]) for words in capacitors if "vss" in words[1:3]) == pytest.approx(2e-15)
    assert ["C0a", "vss", "a", "1e-15"] in capacitors
    # c1 (1 fF from m2 to a) keeps only its half towards b
    assert ["C1b", "a", "b", "5e-16"] in capacitors and not any(w[0] == "C1a" for w in capacitors)
    # a joint of two widths, and one that a transistor also touches, stay
    assert "X3 b n vss rppd l=5u w=1u" in lines and "X5 a p vss rppd l=5u w=1u" in lines
