# Clock-path bench measure and case tests

import numpy
import pytest

from cowmix import clockpath, spice
from cowmix.measure import MeasureError

NS = 1e-9


def flags(**pulses):
    # Each flag is low at 0 V with an optional pulse to 1.2 V from start to stop in ns
    time = numpy.linspace(0, 100 * NS, 1001)
    levels = {}
    for name, pulse in pulses.items():
        values = numpy.zeros_like(time)
        if pulse:
            start, stop = pulse
            values[(time >= start * NS) & (time <= stop * NS)] = 1.2
        levels[name] = values
    return time, levels


def test_flag_clear():
    time, levels = flags(duty_hi=None, rng1_lo=None)
    assert clockpath.flag_raised(time, levels, 0.6, 50 * NS, 100 * NS) == 0


@pytest.mark.parametrize("name", ["duty_hi", "duty_lo", "rng1_hi", "rng2_lo"])
def test_flag_raised_by_any_flag(name):
    pulses = dict.fromkeys(["duty_hi", "duty_lo", "rng1_hi", "rng2_lo"])
    pulses[name] = (70, 72)
    time, levels = flags(**pulses)
    assert clockpath.flag_raised(time, levels, 0.6, 50 * NS, 100 * NS) == 1


@pytest.mark.parametrize("order", [("duty_hi", "rng2_hi"), ("rng2_hi", "duty_hi")])
def test_flag_order_does_not_matter(order):
    time, levels = flags(**{order[0]: (60, 61), order[1]: None})
    assert clockpath.flag_raised(time, levels, 0.6, 50 * NS, 100 * NS) == 1


def test_flag_before_window_ignored():
    time, levels = flags(duty_lo=(10, 40))
    assert clockpath.flag_raised(time, levels, 0.6, 50 * NS, 100 * NS) == 0
    assert clockpath.flag_raised(time, levels, 0.6, 30 * NS, 100 * NS) == 1


def test_flag_threshold_is_half_supply():
    time, levels = flags(duty_hi=(60, 70))
    levels["duty_hi"] *= 0.4
    assert clockpath.flag_raised(time, levels, 0.6, 50 * NS, 100 * NS) == 0
    assert clockpath.flag_raised(time, levels, 0.3, 50 * NS, 100 * NS) == 1


@pytest.mark.parametrize(
    "change",
    [
        lambda time, levels: (time, {}),
        lambda time, levels: (time, {"duty_hi": levels["duty_hi"][:-5]}),
        lambda time, levels: (time, {"duty_hi": numpy.full_like(time, numpy.nan)}),
        lambda time, levels: (time[::-1], levels),
    ],
)
def test_flag_garbled_input_fails(change):
    time, levels = change(*flags(duty_hi=None))
    with pytest.raises(MeasureError):
        clockpath.flag_raised(time, levels, 0.6, 50 * NS, 100 * NS)


@pytest.mark.parametrize("window", [(100 * NS, 50 * NS), (50 * NS, 150 * NS), (-1 * NS, 50 * NS)])
def test_flag_window_outside_run_fails(window):
    time, levels = flags(duty_hi=None)
    with pytest.raises(MeasureError):
        clockpath.flag_raised(time, levels, 0.6, *window)


def test_case_reads_the_row_conditions(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DUTY_IN_PCT", "45")
    monkeypatch.setenv("SIGNOFF_FCLK_GHZ", "2.4")
    assert clockpath.case() == (45.0, 2.4)


@pytest.mark.parametrize("duty, frequency", [(None, "2.4"), ("45", None), ("abc", "2.4"), ("45", "nan"), ("95", "2.4"), ("45", "24")])
def test_case_missing_or_garbled_fails(monkeypatch, duty, frequency):
    for name, value in (("SIGNOFF_DUTY_IN_PCT", duty), ("SIGNOFF_FCLK_GHZ", frequency)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(spice.SpiceError):
        clockpath.case()


CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs")


def test_preset_for_every_row_case():
    for corner in CORNERS:
        for duty in (45, 55):
            for frequency in (1.6, 2.4):
                first, second = clockpath.preset(corner, duty, frequency)
                # The first loop pulls a 45 % input up with a negative difference
                assert (first < 0) == (duty < 50)


@pytest.mark.parametrize("corner", CORNERS)
def test_hold_levels_for_every_corner(corner):
    first, second = clockpath.COMMON_BELOW_VCC[corner]
    assert 0.8 < first < 1.2 and 0.8 < second < 1.2
    assert set(clockpath.GATE_LINES[corner]) == set(clockpath.GATE_LINES["tt"])


@pytest.mark.parametrize("corner, duty, frequency", [("tt", 50, 2.4), ("tt", 45, 2.0), ("nokit", 45, 2.4)])
def test_preset_unknown_case_fails(corner, duty, frequency):
    with pytest.raises(spice.SpiceError):
        clockpath.preset(corner, duty, frequency)


def ramp(slope, start=0.0):
    # A line through start at time 0 with slope in V per ns, sampled every 10 ps over 100 ns
    time = numpy.linspace(0, 100 * NS, 10001)
    return time, start + slope * time / NS


@pytest.mark.parametrize("slope", [0.002, -0.0005])
def test_window_change_of_a_ramp(slope):
    # Half-window means lie half the window apart, 20 ns here
    time, values = ramp(slope, start=1.3)
    assert clockpath.window_change(time, values, 60 * NS, 100 * NS) == pytest.approx(20 * slope, rel=1e-3)


def test_window_change_of_a_flat_ripple_is_zero():
    time = numpy.linspace(0, 100 * NS, 10001)
    values = 0.05 + 0.01 * numpy.sin(2 * numpy.pi * time / (2.5 * NS))
    assert clockpath.window_change(time, values, 60 * NS, 100 * NS) == pytest.approx(0, abs=1e-6)


def test_window_change_sees_a_late_step():
    time = numpy.linspace(0, 100 * NS, 10001)
    # A step in the middle of the second half lifts its mean by half the step
    values = numpy.where(time > 90 * NS, 0.004, 0.0)
    assert clockpath.window_change(time, values, 60 * NS, 100 * NS) == pytest.approx(0.002, rel=1e-2)


@pytest.mark.parametrize(
    "change",
    [
        lambda time, values: (time, values[:-3]),
        lambda time, values: (time, numpy.full_like(values, numpy.nan)),
        lambda time, values: (time[::-1], values),
        lambda time, values: (time, []),
    ],
)
def test_window_change_garbled_input_fails(change):
    with pytest.raises(MeasureError):
        clockpath.window_change(*change(*ramp(0.001)), 60 * NS, 100 * NS)


@pytest.mark.parametrize("window", [(100 * NS, 60 * NS), (60 * NS, 120 * NS), (-5 * NS, 50 * NS)])
def test_window_change_outside_run_fails(window):
    with pytest.raises(MeasureError):
        clockpath.window_change(*ramp(0.001), *window)


def test_remaining_of_an_exponential():
    # An exponential toward 50 % with tau 20 ns: the change between two points 5 ns apart,
    # scaled by tau over the spacing, is close to what is left after the later point
    tau, spacing = 20 * NS, 5 * NS
    left = lambda t: 1.0 * numpy.exp(-t / tau)
    drift = left(30 * NS) - left(35 * NS)
    estimate = clockpath.still_to_come(drift, spacing, tau)
    assert estimate == pytest.approx(left(32.5 * NS), rel=0.01)
    assert clockpath.still_to_come(-drift, spacing, tau) == pytest.approx(-estimate)


@pytest.mark.parametrize("drift, spacing, tau", [(0.01, 0, 20 * NS), (0.01, 5 * NS, -1), (float("nan"), 5 * NS, 20 * NS), ("x", 5 * NS, 20 * NS)])
def test_remaining_garbled_input_fails(drift, spacing, tau):
    with pytest.raises(MeasureError):
        clockpath.still_to_come(drift, spacing, tau)


def test_hold_lines_fade_to_zero_after_the_hold():
    lines = clockpath.hold_lines((-0.136, 0.016), 2.5, (0.988, 0.995), clockpath.GATE_LINES["tt"])
    assert lines
    release = (clockpath.HOLD_NS + clockpath.RELEASE_NS) * 1e-9
    for line in lines:
        # Every hold ends in the same fade, which is zero from the release on
        assert f"max(0,min(1,({release:.4e}-time)/" in line


def test_hold_lines_signs():
    lines = {line.split()[0]: line for line in clockpath.hold_lines((-0.136, 0.016), 2.5, (0.988, 0.995), clockpath.GATE_LINES["tt"])}
    # The difference current flows from dcc_n into dcc_p when dcc_p - dcc_n is below the preset
    assert lines["bdiff_dcc1_port"].split()[1:3] == ["dcc1_n", "dcc1_p"]
    assert "(-0.136-v(dcc1_p,dcc1_n))" in lines["bdiff_dcc1_port"]
    assert "(0.016-v(xdcc2.pp,xdcc2.pn))" in lines["bdiff_dcc2_int"]
    # The common mode is held below vcc
    assert "(1.512-(v(xdcc1.pp)+v(xdcc1.pn))/2)" in lines["bcm_xdcc1_pp"]
    assert "(1.505-(v(dcc2_p)+v(dcc2_n))/2)" in lines["bcm_dcc2_n"]
    # Gate lines are only charged, never pulled down
    assert lines["bgate_ib2"].split()[1:3] == ["0", "ib2"]
    assert "max(0,0.809-v(ib2))" in lines["bgate_ib2"]


DCCCP = """.subckt dcccp ck_p ck_n dcc_p dcc_n rng_hi rng_lo ib vcc vdd gnd
XMLD1 pp pp vcc vcc sg13_hv_pmos w=2.4u l=2u ng=1 m=10
XMLD2 pn pn vcc vcc sg13_hv_pmos w=2.4u l=2u ng=1 m=10
.ends
"""


def test_integrator_nodes_found():
    clockpath.check_integrator_nodes(".subckt other a b\nR1 a x 1k\n.ends\n" + DCCCP)


@pytest.mark.parametrize(
    "cells",
    [
        DCCCP.replace("pn pn", "pm pm"),
        DCCCP.replace(".subckt dcccp", ".subckt dcccp2"),
        "* pp pn\n",
        "",
    ],
)
def test_integrator_nodes_missing_fails(cells):
    with pytest.raises(spice.SpiceError):
        clockpath.check_integrator_nodes(cells)
