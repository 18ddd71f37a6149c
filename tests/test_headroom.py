import pytest

from measure.headroom import HeadroomError, figures, rail_offsets, render, subcircuits, units

CASES = ["case z 1.2 V, photocurrent 0 A", "case z 1.2 V, photocurrent 50u A",
         "case z 1.75 V, photocurrent 0 A", "case z 1.75 V, photocurrent 50u A"]


def log(values, clamped=(0.05,), z_pair=(0.3, 0.3, 0.3, 0.3)):
    lines = []
    for case, pairs, pair_value in zip(CASES, values, z_pair):
        lines.append(case)
        for device, unit, value in pairs:
            lines.append(f"unit {device} {unit} {value}")
        if pair_value is not None:
            lines.append(f"unit xconvey.xmp2 x9 {pair_value}")
    lines += [f"clamped xconvey.xmcpz x{n} {value}" for n, value in enumerate(clamped)]
    return "\n".join(lines)


def test_worst_over_cases_and_units_in_either_order():
    low = [("xgain.xmn1", "x1", 0.3), ("xgain.xmn1", "x2", 0.12), ("xconvey.xmtp", "x3", 0.2)]
    for pairs in (low, low[::-1]):
        worst, clamped, _, report = figures(log([pairs, [("a", "x1", 0.4)], [("a", "x1", 0.5)], [("a", "x1", 0.6)]],
                                                clamped=(0.07, 0.03)))
        assert worst == pytest.approx(0.12)
        assert clamped == pytest.approx(0.03)
        assert "tightest xgain.xmn1 0.1200" in report[0]


def test_negative_headroom_is_kept_negative():
    worst, _, _, _ = figures(log([[("a", "x1", -0.13)]] + [[("a", "x1", 0.2)]] * 3))
    assert worst == pytest.approx(-0.13)


def test_z_pair_is_its_least_over_the_cases_in_either_order():
    for values in ((0.15, -0.007, 0.09, 0.2), (0.2, 0.09, -0.007, 0.15)):
        worst, _, z_pair, _ = figures(log([[("a", "x1", 0.2)]] * 4, z_pair=values))
        assert z_pair == pytest.approx(-0.007)
        assert worst == pytest.approx(-0.007)


@pytest.mark.parametrize("text", [
    log([[("a", "x1", 0.2)]] * 3),
    log([[("a", "x1", 0.2)]] * 4, clamped=()),
    log([[("a", "x1", 0.2)]] * 4, z_pair=(0.3, 0.3, None, 0.3)),
    log([[("a", "x1", 0.2)]] * 4).replace("0.2", "nan", 1),
    log([[("a", "x1", 0.2)]] * 4).replace(" 0.2", "", 1),
    "",
])
def test_incomplete_or_garbled_logs_fail(text):
    with pytest.raises(HeadroomError):
        figures(text)


SCHEMATIC = """.subckt cell d g s vss
Xmn1 d g s vss sg13_hv_nmos w=20u l=0.5u ng=2 m=1
Xmn2 s g d vss sg13_hv_nmos w=20u l=1u ng=2 m=1
.ends
"""
EXTRACTED = """.subckt cell d g s vss
X0 s g d vss sg13_hv_nmos ad=1p pd=1u as=1p ps=1u w=10u l=0.5u pre_layout=0
X1 d g s vss sg13_hv_nmos w=10u
+ l=0.5u
X2 d g s vss sg13_hv_nmos w=10u l=1u
X3 d d d vss sg13_hv_nmos w=10u l=0.5u
.ends
"""


def test_units_match_either_channel_end_and_the_length():
    found = units(subcircuits(SCHEMATIC), subcircuits(EXTRACTED), "cell", "mn1")
    assert [name for name, _ in found] == ["x0", "x1"]
    assert [name for name, _ in units(subcircuits(SCHEMATIC), subcircuits(EXTRACTED), "cell", "mn2")] == ["x2"]


def test_a_device_with_no_units_fails():
    with pytest.raises(HeadroomError):
        units(subcircuits(SCHEMATIC), subcircuits(EXTRACTED.replace("l=1u", "l=2u")), "cell", "mn2")
    with pytest.raises(HeadroomError):
        units(subcircuits(SCHEMATIC), subcircuits(EXTRACTED), "cell", "mn9")


def test_template_marks_must_appear_once():
    assert render("a {{x}} b", x=1) == "a 1 b"
    with pytest.raises(HeadroomError):
        render("a b", x=1)
    with pytest.raises(HeadroomError):
        render("{{x}} {{x}}", x=1)


def rails_log(pairs):
    return "\n".join(f"rails {tn_rn} {tp_rp}" for tn_rn, tp_rp in pairs)


def test_rail_offsets_keep_the_largest_with_its_sign_in_either_order():
    pairs = [(0.002, -0.001), (-0.008, 0.003), (0.004, -0.012), (0.001, 0.0)]
    for order in (pairs, pairs[::-1]):
        tn_rn, tp_rp = rail_offsets(rails_log(order))
        assert tn_rn == pytest.approx(-0.008)
        assert tp_rp == pytest.approx(-0.012)


@pytest.mark.parametrize("text", [
    rails_log([(0.001, 0.002)] * 3),
    rails_log([(0.001, 0.002)] * 3) + "\nrails 0.001",
    rails_log([(0.001, 0.002)] * 3) + "\nrails 0.001 nan",
    rails_log([(0.001, 0.002)] * 3) + "\nrails 0.001 x",
    "",
])
def test_missing_or_garbled_rail_lines_fail(text):
    with pytest.raises(HeadroomError):
        rail_offsets(text)
