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


def test_ranked_window_end():
    table, devices = two_devices(0.1, 0.1)
    table["v(xq2.b)"] += bump(0.9, at=190e-9)
    print("bump at 190 ns judged only in a window that holds it")
    assert headroom.ranked(table, devices, START, 180e-9)["vbc"][0][0] == pytest.approx(0.1, abs=1e-9)
    assert headroom.ranked(table, devices, START)["vbc"][0] == pytest.approx((0.6, "xq2"), abs=1e-9)


def test_ranked_empty_window_fails():
    table, devices = two_devices(0.1, 0.1)
    with pytest.raises(spice.SpiceError, match="no time point"):
        headroom.ranked(table, devices, 150.2e-9, 150.4e-9)


# States

SEGMENTS = [
    headroom.Segment("start", 100e-9, hold=1),
    headroom.Segment("turbo", 20e-9, hold=0, pol=1),
    headroom.Segment("stop", 30e-9, hold=1, turbo=0, pol=1, leak=-1),
]


def test_windows_known_answer():
    spans = headroom.windows(SEGMENTS, start=2e-9)
    print(f"windows {spans}")
    assert [label for label, *_ in spans] == ["start", "turbo", "stop"]
    assert spans[0][1:] == pytest.approx((2e-9, 100e-9))
    assert spans[1][1:] == pytest.approx((100e-9, 120e-9))
    assert spans[2][1:] == pytest.approx((120e-9, 150e-9))


def test_windows_zero_length_fails():
    with pytest.raises(spice.SpiceError, match="no length"):
        headroom.windows([headroom.Segment("empty", 0.0, hold=1)])


def test_windows_start_past_first_state_fails():
    with pytest.raises(spice.SpiceError, match="ends before judging"):
        headroom.windows(SEGMENTS, start=120e-9)


def pwl_points(line):
    values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    return list(zip(values[::2], values[1::2]))


def test_control_lines_levels_and_leak_sign():
    lines = {line.split()[0]: line for line in headroom.control_lines(SEGMENTS, 1.2, 0.4e-6)}
    print("\n".join(lines.values()))
    hold = pwl_points(lines["vhold"])
    assert hold[0] == (0.0, 1.2)
    assert hold[1] == pytest.approx((100e-9, 1.2))
    assert hold[2] == pytest.approx((100e-9 + headroom.LOGIC_EDGE, 0.0))
    assert hold[-1] == pytest.approx((120e-9 + headroom.LOGIC_EDGE, 1.2))
    assert pwl_points(lines["vholdb"])[0] == (0.0, 0.0)
    assert pwl_points(lines["vturbo"])[-1][1] == 0.0
    assert pwl_points(lines["vpolb"])[-1][1] == 0.0

    # A negative leak leaves vc_p: the source runs from vc_n into vc_p
    assert lines["ileak"].split()[1:3] == ["vc_n", "vc_p"]
    leak = pwl_points(lines["ileak"])
    assert leak[0] == (0.0, 0.0)
    assert leak[-1] == pytest.approx((120e-9 + headroom.LOGIC_EDGE, -0.4e-6))


@pytest.mark.parametrize("first, second, state", [(0.31, 0.22, "early"), (0.22, 0.31, "late")])
def test_worst_states_both_orders(first, second, state):
    table, devices = two_devices(0.1, 0.1)
    table["v(xq1.b)"] += bump(first + 0.3, at=120e-9) + bump(second + 0.3, at=170e-9)
    worst = headroom.worst_states(table, devices, [("early", 100e-9, 140e-9), ("late", 140e-9, 200e-9)])
    print(f"worst {worst}")
    assert worst["vbc"] == pytest.approx((max(first, second), "xq1", state), abs=1e-9)


def test_worst_states_device_and_state_of_each_kind():
    table, devices = two_devices(0.1, 0.1, first_vce=1.1, second_vce=1.1)
    table["v(xq2.e)"] -= bump(0.15, at=180e-9)
    table["v(xq1.b)"] += bump(0.6, at=120e-9)
    worst = headroom.worst_states(table, devices, [("early", 100e-9, 140e-9), ("late", 140e-9, 200e-9)])
    assert worst["vce"] == pytest.approx((1.25, "xq2", "late"), abs=1e-9)
    assert worst["vbc"] == pytest.approx((0.3, "xq1", "early"), abs=1e-9)


def test_worst_states_none_fails():
    table, devices = two_devices(0.1, 0.1)
    with pytest.raises(spice.SpiceError, match="no state"):
        headroom.worst_states(table, devices, [])


# Limit check

def vc_table(vc):
    return {"time": TIME.copy(), "v(vc_p)": 1.5 + vc / 2, "v(vc_n)": 1.5 - vc / 2}


def test_check_limit_settled():
    vc = 0.3 * (1 - numpy.exp(-TIME / 10e-9))
    assert headroom.check_limit(vc_table(vc), "turbo", 200e-9, +1) == pytest.approx(0.3, abs=1e-4)
    assert headroom.check_limit(vc_table(-vc), "turbo", 200e-9, -1) == pytest.approx(-0.3, abs=1e-4)


def test_check_limit_still_moving_fails():
    with pytest.raises(spice.SpiceError, match="short of the limit"):
        headroom.check_limit(vc_table(TIME * 2e6), "turbo", 200e-9, +1)


def test_check_limit_wrong_side_fails():
    with pytest.raises(spice.SpiceError, match="wrong side"):
        headroom.check_limit(vc_table(numpy.full_like(TIME, 0.3)), "turbo", 200e-9, -1)


def test_value_at_missing_vector_fails():
    with pytest.raises(spice.SpiceError, match="no vector"):
        headroom.value_at({"time": TIME}, "v(vc_p)", 100e-9)


def test_value_at_outside_table_fails():
    with pytest.raises(spice.SpiceError, match="not in the table"):
        headroom.value_at(vc_table(0 * TIME), "v(vc_p)", 300e-9)


def test_plans_cover_both_limits_and_stops():
    labels = [segment.label for plan in headroom.plans() for segment in plan.segments]
    print("\n".join(labels))
    for gear in ("turbo", "tracking", "hold"):
        for mark in "+-":
            assert any(label.startswith(f"{gear} at {mark}limit") for label in labels)
    stops = [label for label in labels if " us stop " in label]
    assert sorted(stops) == ["10 us stop from +limit, leak +", "10 us stop from -limit, leak -"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_cell_both_orders(order):
    entries = [
        (0.21, "xtop.xqbd.xq1", "hold"),
        (0.45, "xtop.xqbd.xq2", "turbo"),
        (0.33, "xtop.xamp.xq5", "stop"),
        (0.12, "xtop.xamp.xq6", "turbo"),
    ][::order]
    cells = headroom.worst_by_cell(entries)
    print(f"cells {cells}")
    assert list(cells) == ["xtop.xqbd", "xtop.xamp"]
    assert cells["xtop.xqbd"] == (0.45, "xtop.xqbd.xq2", "turbo")
    assert cells["xtop.xamp"] == (0.33, "xtop.xamp.xq5", "stop")


# Supply ramp

def test_control_lines_follow_the_ramp():
    lines = {line.split()[0]: line for line in headroom.control_lines(SEGMENTS, 1.2, 0.4e-6, ramp=50e-9)}
    hold, hold_b = pwl_points(lines["vhold"]), pwl_points(lines["vholdb"])
    print(f"hold {hold[:3]}, hold_b {hold_b[:3]}")
    assert hold[:2] == [(0.0, 0.0), pytest.approx((50e-9, 1.2))]
    assert hold[2] == pytest.approx((100e-9, 1.2))
    assert hold_b[:2] == [(0.0, 0.0), pytest.approx((50e-9, 0.0))]
    assert pwl_points(lines["vpolb"])[:2] == [(0.0, 0.0), pytest.approx((50e-9, 1.2))]
    assert pwl_points(lines["ileak"])[0] == (0.0, 0.0)


def test_control_lines_ramp_past_first_state_fails():
    with pytest.raises(spice.SpiceError, match="outlasts"):
        headroom.control_lines(SEGMENTS, 1.2, 0.4e-6, ramp=150e-9)


def test_supply_lines_take_the_ramp():
    lines = headroom.supply_lines(1e-6)
    print("\n".join(lines))
    assert len(lines) == 3
    assert all("pwl(0 0 1.000e-06 " in line for line in lines)


def test_supply_lines_changed_supplies_fail(monkeypatch):
    monkeypatch.setattr(headroom.netlist, "supplies", lambda: ["vccip vcc_ip 0 dc 2.5"])
    with pytest.raises(spice.SpiceError, match="no longer ramp"):
        headroom.supply_lines(1e-6)


def test_plans_judge_the_slow_ramp_alone():
    plans = headroom.plans()
    stopped = [plan for plan in plans if not plan.clocked]
    clocked = [plan for plan in plans if plan.clocked]
    assert [plan.name for plan in stopped] == ["stopped+", "stopped-"] and len(clocked) == 2
    for plan in stopped:
        print(f"{plan.name} ramp {plan.ramp}, first state {plan.segments[0].label!r}")
        assert plan.ramp == headroom.SUPPLY_RAMP >= 1e-6
        assert plan.segments[0].length == headroom.SUPPLY_RAMP
        assert plan.segments[0].ip_only and plan.segments[0].judged
        assert all(not segment.ip_only for segment in plan.segments[1:])
    for plan in clocked:
        assert plan.ramp == headroom.netlist.RAMP
        assert not plan.segments[0].judged
        assert all(segment.judged for segment in plan.segments[1:])


@pytest.mark.parametrize("first, second, state", [(0.35, 0.25, "ramp"), (0.25, 0.35, "late")])
def test_worst_states_of_own_devices_both_orders(first, second, state):
    # xq2 peaks in the ramp, where only xq1 is judged
    table, devices = two_devices(0.1, 0.1)
    table["v(xq1.b)"] += bump(first + 0.3, at=120e-9) + bump(second + 0.3, at=170e-9)
    table["v(xq2.b)"] += bump(0.9, at=120e-9)
    judged = [("ramp", 100e-9, 140e-9, devices[:1]), ("late", 140e-9, 200e-9, devices)]
    worst = headroom.worst_states_of(table, judged)
    print(f"worst {worst}")
    assert worst["vbc"] == pytest.approx((max(first, second), "xq1", state), abs=1e-9)


def test_worst_states_of_nothing_fails():
    table, _ = two_devices(0.1, 0.1)
    with pytest.raises(spice.SpiceError, match="no state"):
        headroom.worst_states_of(table, [])


def test_value_at_stop_time_rounded_short():
    table = vc_table(0 * TIME + 0.2)
    table["time"] = TIME * (1 - 1e-9)
    assert headroom.value_at(table, "v(vc_p)", 200e-9) == pytest.approx(1.6)


# Thermal nodes of the idle diodes

IDLE = """.subckt cml2cmos in out vcc gnd
XQ1 in in drop gnd npn13G2 Nx=1
XQ2 drop drop out gnd npn13G2 Nx=1 selft=0
XM1 out in gnd gnd sg13_hv_nmos w=1u l=1u
.ends cml2cmos
.subckt other a b gnd
XQ1 a b gnd gnd npn13G2 Nx=1
.ends other
"""


def test_without_self_heating_only_that_cell():
    text = headroom.without_self_heating(IDLE, "cml2cmos")
    print(text)
    lines = text.splitlines()
    assert lines[1].endswith("Nx=1 selft=0")
    assert lines[2].count("selft=0") == 1
    assert "selft" not in lines[3]
    assert lines[6] == "XQ1 a b gnd gnd npn13G2 Nx=1"


def test_without_self_heating_missing_cell_fails():
    with pytest.raises(spice.SpiceError, match="no subcircuit nokit"):
        headroom.without_self_heating(IDLE, "nokit")


def test_without_self_heating_cell_without_npn_fails():
    text = ".subckt plain a gnd\nXM1 a a gnd gnd sg13_hv_nmos w=1u l=1u\n.ends plain\n"
    with pytest.raises(spice.SpiceError, match="has no npn13G2"):
        headroom.without_self_heating(text, "plain")
