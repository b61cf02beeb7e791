# Headroom bench tests

import pathlib

import numpy
import pytest

from cowmix import headroom, spice

CASES = pathlib.Path(__file__).parent / "cases" / "headroom"
START = 100e-9
TIME = numpy.linspace(0.0, 200e-9, 201)


def deck(name):
    return headroom.parse_subcircuits((CASES / name).read_text())


# Deck walk

def test_deck_npns_reaches_the_loads():
    devices = headroom.deck_npns(deck("deck.sp"))
    expected = [
        ("xa.xq1", "vcc", "in_p", "xa.f_p"),
        ("xa.xq2", "mid_n", "xa.f_p", "xa.tail"),
        ("xa.xq3", "mid_p", "in_n", "xa.tail"),
        ("xb.xq1", "vcc", "mid_p", "xb.f_p"),
        ("xb.xq2", "out_n", "xb.f_p", "xb.tail"),
        ("xb.xq3", "out_p", "mid_n", "xb.tail"),
        ("xl.xq1", "xl.held", "out_p", "xl.e"),
    ]
    print(f"walk found {len(devices)} devices")
    assert sorted(devices) == sorted(expected)


def test_deck_npns_keeps_ground_global():
    text = "* ground inside\n.subckt cell a\nXQ1 a a 0 0 npn13G2 Nx=1\n.ends cell\nx1 n1 cell\n"
    assert headroom.deck_npns(headroom.parse_subcircuits(text)) == [("x1.xq1", "n1", "n1", "0")]


def test_deck_npns_missing_subcircuit_fails():
    with pytest.raises(spice.SpiceError, match="no subcircuit stage"):
        headroom.deck_npns(deck("deck_missing.sp"))


def test_deck_npns_port_count_fails():
    text = "* short instance\n.subckt cell a b\nXQ1 a b 0 0 npn13G2\n.ends cell\nx1 n1 cell\n"
    with pytest.raises(spice.SpiceError, match="1 nets for 2 ports"):
        headroom.deck_npns(headroom.parse_subcircuits(text))


def test_deck_npns_without_top_fails():
    text = "* subcircuit alone\n.subckt cell a b\nXQ1 a b 0 0 npn13G2\n.ends cell\n"
    with pytest.raises(spice.SpiceError, match="no instance outside"):
        headroom.deck_npns(headroom.parse_subcircuits(text))


def test_parse_subcircuits_unended_fails():
    with pytest.raises(spice.SpiceError, match="no .ends"):
        deck("deck_unended.sp")


# Worst pick

def bump(peak, at=150e-9, width=2e-9):
    return peak * numpy.clip(1 - abs(TIME - at) / width, 0, None)


def two_devices(first_vbc, second_vbc, first_vce=1.0, second_vce=1.0):
    # Collectors at 2.2 V, emitters below them by vce, bases raised by the planted vbc bumps
    table = {"time": TIME.copy()}
    devices = []
    for name, vbc, vce in (("xq1", first_vbc, first_vce), ("xq2", second_vbc, second_vce)):
        table[f"v({name}.c)"] = numpy.full_like(TIME, 2.2)
        table[f"v({name}.b)"] = 2.2 - 0.3 + bump(0.3 + vbc)
        table[f"v({name}.e)"] = 2.2 - vce + 0 * TIME
        devices.append((name, f"{name}.c", f"{name}.b", f"{name}.e"))
    return table, devices


def test_ranked_known_answer():
    table, devices = two_devices(0.25, 0.12, first_vce=1.10, second_vce=1.25)
    worst = headroom.ranked(table, devices, START)
    print(f"worst vbc {worst['vbc'][0]}, worst vce {worst['vce'][0]}")
    assert worst["vbc"][0][1] == "xq1"
    assert worst["vbc"][0][0] == pytest.approx(0.25, abs=1e-9)
    assert worst["vbc"][1][0] == pytest.approx(0.12, abs=1e-9)
    assert worst["vce"][0] == pytest.approx((1.25, "xq2"))
    assert worst["vce"][1] == pytest.approx((1.10, "xq1"))


@pytest.mark.parametrize("first, second, device", [(0.28, 0.21, "xq1"), (0.21, 0.28, "xq2")])
def test_ranked_unequal_vbc_both_orders(first, second, device):
    table, devices = two_devices(first, second)
    worst = headroom.ranked(table, devices, START)
    assert worst["vbc"][0][1] == device
    assert worst["vbc"][0][0] == pytest.approx(max(first, second), abs=1e-9)


@pytest.mark.parametrize("first, second, device", [(1.29, 1.05, "xq1"), (1.05, 1.29, "xq2")])
def test_ranked_unequal_vce_both_orders(first, second, device):
    table, devices = two_devices(0.1, 0.1, first_vce=first, second_vce=second)
    assert headroom.ranked(table, devices, START)["vce"][0] == pytest.approx((max(first, second), device))


def test_ranked_reverse_bias_is_not_forward():
    # A base 0.4 V below its collector must read -0.4 V, not +0.4 V
    table, devices = two_devices(-0.4, -0.5)
    table["v(xq1.b)"] = numpy.full_like(TIME, 1.8)
    table["v(xq2.b)"] = numpy.full_like(TIME, 1.7)
    assert headroom.ranked(table, devices, START)["vbc"][0] == pytest.approx((-0.4, "xq1"))


def test_ranked_ignores_power_up():
    table, devices = two_devices(0.1, 0.1)
    table["v(xq2.b)"] += bump(0.5, at=50e-9)
    worst = headroom.ranked(table, devices, START)
    assert worst["vbc"][0][0] == pytest.approx(0.1, abs=1e-9)


def test_ranked_ground_node():
    table, devices = two_devices(0.1, 0.1)
    del table["v(xq2.e)"]
    devices[1] = ("xq2", "xq2.c", "xq2.b", "0")
    assert headroom.ranked(table, devices, START)["vce"][0] == pytest.approx((2.2, "xq2"))


@pytest.mark.parametrize("column", ["v(xq1.c)", "v(xq2.b)", "v(xq2.e)", "time"])
def test_ranked_missing_node_fails(column):
    table, devices = two_devices(0.2, 0.1)
    del table[column]
    with pytest.raises(spice.SpiceError):
        headroom.ranked(table, devices, START)


def test_ranked_nan_fails():
    table, devices = two_devices(0.2, 0.1)
    table["v(xq2.c)"][180] = numpy.nan
    with pytest.raises(spice.SpiceError, match="not finite"):
        headroom.ranked(table, devices, START)


def test_ranked_table_too_short_fails():
    table, devices = two_devices(0.2, 0.1)
    with pytest.raises(spice.SpiceError, match="ends before"):
        headroom.ranked(table, devices, 300e-9)


def test_ranked_no_devices_fails():
    table, _ = two_devices(0.2, 0.1)
    with pytest.raises(spice.SpiceError, match="no npn13G2"):
        headroom.ranked(table, [], START)
