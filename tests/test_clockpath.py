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


def test_preset_for_every_row_case():
    for duty in (45, 55):
        for frequency in (1.6, 2.4):
            assert len(clockpath.preset(duty, frequency)) == 2


def test_preset_unknown_case_fails():
    with pytest.raises(spice.SpiceError):
        clockpath.preset(50, 2.4)


@pytest.mark.parametrize("first, second", [(-0.14, 0.05), (0.05, -0.14)])
def test_preset_lines_sign_and_common_mode(first, second):
    values = {}
    for line in clockpath.preset_lines((first, second)):
        node, volts = line.removeprefix("v(").split(")=")
        values[node] = float(volts)
    for instance, port, difference in (("xdcc1", "dcc1", first), ("xdcc2", "dcc2", second)):
        for plus, minus in (("pp", "pn"), ("xcp1.1", "xcp2.1"), ("xco1.1", "xco2.1")):
            high, low = values[f"{instance}.{plus}"], values[f"{instance}.{minus}"]
            assert high - low == pytest.approx(difference, abs=1e-4)
            assert (high + low) / 2 == pytest.approx(clockpath.INTEGRATOR_COMMON, abs=1e-4)
        assert values[f"{port}_p"] - values[f"{port}_n"] == pytest.approx(difference, abs=1e-4)
