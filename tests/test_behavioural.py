# Behavioural views of the analog cells

import math
import pathlib
import re
import subprocess

import pytest

CASES = pathlib.Path(__file__).parent / "cases" / "behavioural"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
TRANSIENT_TIME = re.compile(r"Transient analysis time = (\S+)")

SUPPLY_MA = {
    "bias": 0.68,
    "clkamp": 1.3,
    "dcccp": 0.2,
    "qdiv": 1.6,
    "mixer": 1.3,
    "xor": 0.8,
    "outbuf": 2.4,
    "pdrx": 1.2,
    "cp": 0.2,
    "qbd": 0.43,
    "cml2cmos": 0.3,
    "tspc16": 0.8,
}

HALF_RATE_PS = 833.3
THERMAL_VOLTAGE_MV = 8.617333e-2 * 300.15
HIGH = 0.25
LOGIC_HIGH = 0.6


def simulate(name, capsys):
    # Run the deck and refuse any failed measure
    result = subprocess.run(
        ["ngspice", "-b", f"{name}.sp"],
        cwd=CASES,
        capture_output=True,
        text=True,
        check=False,
    )
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "failed" not in output and "Error" not in output, output

    # Collect the figures
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    transient = TRANSIENT_TIME.search(result.stdout)
    assert transient, output
    cost_ms = float(transient.group(1)) / figures["bus_cycles"] * 1e3

    # Report progress
    with capsys.disabled():
        print(
            f"\n{name}: {cost_ms:.2f} ms a bus cycle, "
            f"supply {figures['supply_ma']:.3f} mA",
            flush=True,
        )

    # Check the supply current
    assert figures["supply_ma"] == pytest.approx(SUPPLY_MA[name], rel=0.02)
    return figures


def test_bias(capsys):
    figures = simulate("bias", capsys)
    assert figures["vbg"] == pytest.approx(1.2, abs=0.05)
    assert figures["ib0_ua"] == pytest.approx(20, rel=0.05)
    assert figures["ib13_ua"] == pytest.approx(20, rel=0.05)


def test_clkamp(capsys):
    figures = simulate("clkamp", capsys)

    # Check that out follows in
    assert figures["out_in_high"] > HIGH
    assert figures["out_in_low"] < -HIGH

    # Check that a positive offset lowers the duty
    assert figures["duty_zero"] == pytest.approx(50, abs=1)
    assert figures["duty_plus"] < figures["duty_zero"] - 3
    assert figures["duty_minus"] > figures["duty_zero"] + 3

    # Check the duty flags on each side of 56.5 and 43.5 percent
    flags = {
        "d45": (False, False),
        "d55": (False, False),
        "d58": (True, False),
        "d42": (False, True),
    }
    for name, (high, low) in flags.items():
        assert (figures[f"{name}_hi"] > LOGIC_HIGH) == high, name
        assert (figures[f"{name}_lo"] > LOGIC_HIGH) == low, name


def test_dcccp(capsys):
    figures = simulate("dcccp", capsys)

    # Check the sense and rate of the integrator, 20 mV/ns times (2 duty - 1)
    assert figures["slope_d55"] == pytest.approx(2, rel=0.15)
    assert figures["slope_d45"] == pytest.approx(-2, rel=0.15)

    # Check the range flags
    assert figures["r75_hi"] > LOGIC_HIGH and figures["r75_lo"] < LOGIC_HIGH
    assert figures["r25_lo"] > LOGIC_HIGH and figures["r25_hi"] < LOGIC_HIGH


def test_qdiv(capsys):
    figures = simulate("qdiv", capsys)
    assert figures["period_ps"] == pytest.approx(HALF_RATE_PS, abs=5)
    assert figures["lag_ps"] == pytest.approx(HALF_RATE_PS / 4, abs=20)

    # A divider toggling on the falling edge would move q about 230 ps after the rise
    assert 0 < figures["after_rise_ps"] < 100


def test_mixer(capsys):
    figures = simulate("mixer", capsys)
    delays = [figures[f"delay_ps_{index}"] for index in range(1, 6)]

    # Check that the phase lags more as vc rises
    assert all(later > earlier for earlier, later in zip(delays, delays[1:])), delays

    # Check the span over -250 to +250 mV in degrees of the half-rate clock
    span = (delays[-1] - delays[0]) / HALF_RATE_PS * 360
    assert span == pytest.approx(90, abs=9)

    # Check that nx negates slot X
    negated = (figures["delay_ps_negated"] - delays[0]) / HALF_RATE_PS * 360
    assert negated == pytest.approx(180, abs=9)


def test_xor(capsys):
    figures = simulate("xor", capsys)
    assert figures["a1_b0"] > HIGH
    assert figures["a0_b1"] > HIGH
    assert figures["a1_b1"] < -HIGH
    assert figures["a0_b0"] < -HIGH


def test_outbuf(capsys):
    figures = simulate("outbuf", capsys)
    assert figures["out_in_high"] > HIGH
    assert figures["out_in_low"] < -HIGH
    assert figures["duty_zero"] == pytest.approx(50, abs=1)
    assert figures["duty_plus"] < figures["duty_zero"] - 3
    assert figures["duty_minus"] > figures["duty_zero"] + 3


def test_pdrx(capsys):
    figures = simulate("pdrx", capsys)

    # Data changes 100 ps after the rising edges 2 and 6, so a falling-edge
    # or transparent sampler would read the new value
    assert figures["q_edge2"] < -HIGH
    assert figures["q_edge3"] > HIGH
    assert figures["q_edge6"] > HIGH
    assert figures["q_edge7"] < -HIGH


def test_cp(capsys):
    figures = simulate("cp", capsys)

    # Check the step in mV a bus cycle for each phase
    expected = {
        "slope_1": 0.2,
        "slope_2": -0.2,
        "slope_4": 2.0,
        "slope_5": -2.0,
        "slope_6": -0.2,
    }
    for name, step in expected.items():
        assert figures[name] == pytest.approx(step, rel=0.1), name
    assert abs(figures["slope_3"]) < 0.01

    # Check the common mode in both gears and the clamp
    assert figures["cm_track"] == pytest.approx(1.45, abs=0.01)
    assert figures["cm_turbo"] == pytest.approx(1.45, abs=0.01)
    assert 0.25 < figures["vd_end"] < 0.3


# Replica edges per corner: weight of the idle slot in percent at assert and
# release (qbd bench), then the assert and release lags in ns (qbd and model
# benches), all on the schematic
QBD_CORNERS = {
    "": (0.241, 0.488, 7.5, 4.7),
    "_ss": (0.242, 0.466, 7.3, 5.7),
    "_ff": (0.244, 0.499, 6.3, 3.9),
}


def threshold_mv(weight_pct):
    return math.log((100 - weight_pct) / weight_pct) * THERMAL_VOLTAGE_MV


def test_qbd(capsys):
    figures = simulate("qbd", capsys)
    for suffix, (assert_pct, release_pct, assert_ns, release_ns) in QBD_CORNERS.items():
        for flag, sign in (("hi", 1), ("lo", -1)):
            name = flag + suffix
            assert figures[f"{name}_on_mv"] == pytest.approx(sign * threshold_mv(assert_pct), abs=0.3), name
            assert figures[f"{name}_off_mv"] == pytest.approx(sign * threshold_mv(release_pct), abs=0.3), name
            assert figures[f"{name}_assert_lag_ns"] == pytest.approx(assert_ns, abs=0.2), name
            assert figures[f"{name}_release_lag_ns"] == pytest.approx(release_ns, abs=0.2), name


def test_cml2cmos(capsys):
    figures = simulate("cml2cmos", capsys)
    assert figures["out_high"] > 1.1
    assert figures["out_low"] < 0.1
    assert figures["ok_rise_ns"] < 5
    assert 0 < figures["ok_fall_after_stop_ns"] < 100
    assert figures["ok_end"] < 0.1


def test_tspc16(capsys):
    figures = simulate("tspc16", capsys)
    assert figures["ratio"] == pytest.approx(16, abs=0.01)
