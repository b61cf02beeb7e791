# Phase-domain model tests

import numpy
import pytest

from cowmix import model

FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY

# The typed-in tt corner with an ideal curve and no drift or hold delay, for exact answers
IDEAL = model.replace(model.TYPED["tt"], curve=model.MixerCurve.ideal(scale_v=0.024), leak_linear=0.0,
                      leak_cubic=0.0, pump_offset_slew=0.0, latency_cycles=1, hold_engage=0.0, hold_release=0.0)


def test_curve_turns_through_quadrants():
    curve = model.MixerCurve.ideal(scale_v=0.03)
    print("checking the ideal curve at the ends of each quadrant")
    for quadrant in range(4):
        low, high = curve.phase_deg(quadrant, [-0.4, 0.4])
        start, end = sorted((low, high))
        assert start == pytest.approx(90 * quadrant, abs=0.01)
        assert end == pytest.approx(90 * quadrant + 90, abs=0.01)
    assert curve.phase_deg(0, 0.0) == pytest.approx(45.0)
    assert curve.phase_deg(1, 0.0) == pytest.approx(135.0)


def test_curve_inverse():
    curve = model.MixerCurve.ideal(scale_v=0.03)
    for quadrant, phase in ((0, 20.0), (1, 100.0), (2, 250.0), (3, 300.0)):
        vc = curve.vc_for(quadrant, phase, 0.3)
        assert curve.phase_deg(quadrant, vc) == pytest.approx(phase, abs=0.01)


def test_pump_sense_and_step():
    # pd = 0 (early) with pol = 0 raises vc by one tracking step
    parameters = IDEAL
    reference = parameters.curve.phase_deg(0, 0.1) / 180 * PERIOD
    analog = model.Analog(parameters, FREQUENCY, 0.0, 0, reference)
    assert not analog.pd[0], "output ahead of ckref must read early"
    analog.step(False, False, False, False)
    assert analog.vc[0] == pytest.approx(parameters.track_slew / FREQUENCY, rel=1e-9)
    analog.step(True, False, True, False)
    expected = parameters.track_slew / FREQUENCY - parameters.turbo_slew / FREQUENCY
    assert analog.vc[0] == pytest.approx(expected, rel=1e-9)
    held = analog.vc[0]
    analog.step(True, False, True, True)
    assert analog.vc[0] == pytest.approx(held, rel=1e-9)


def test_detector_duty_and_offset():
    parameters = model.replace(model.TYPED["tt"], detector_offset=2e-12)
    analog = model.Analog(parameters, FREQUENCY, 0.0, 0, 0.0, duty=0.45)
    delay = analog.delay()[0]
    cases = [(-1e-12, True), (-3e-12, False), (0.44 * PERIOD, True), (0.46 * PERIOD, False)]
    for skew, late in cases:
        analog.reference = numpy.array([delay - skew])
        assert bool(analog._decide()[0]) is late, f"skew {skew * 1e12:.1f} ps"


def test_plant_closes_with_a_simple_logic():
    # Drive the plant as a logic bench would, with a bare bang-bang rule and no swaps
    plant = model.Plant.typed("tt", frequency=FREQUENCY, reference_deg=120.0, vc=-0.05)
    print("stepping the plant 4000 bus cycles in tracking")
    skews = []
    for _ in range(4000):
        pd, hi, lo = plant.step(sel_i=0, sel_q=0, turbo=0, hold=0)
        assert pd in (0, 1) and hi in (0, 1) and lo in (0, 1)
        skews.append(plant.skew)
    settled = numpy.array(skews[-500:])
    offset = model.TYPED["tt"].detector_offset
    assert abs(numpy.mean(settled) + offset) < 1.5e-12
    assert numpy.ptp(settled) < 5e-12


def test_plant_flags_and_swap():
    plant = model.Plant.typed("tt", frequency=FREQUENCY, reference_deg=0.0, vc=0.29)
    flags = [plant.step(0, 0, 0, 1) for _ in range(200)]
    assert flags[-1][1] == 1 and flags[-1][2] == 0, "vc at +290 mV must assert hi"
    plant = model.Plant.typed("tt", frequency=FREQUENCY, reference_deg=0.0, vc=-0.29)
    flags = [plant.step(0, 0, 0, 1) for _ in range(200)]
    assert flags[-1][1] == 0 and flags[-1][2] == 1, "vc at -290 mV must assert lo"


@pytest.mark.parametrize("corner", sorted(model.TYPED))
def test_typed_corners_lock(corner):
    parameters = model.TYPED[corner]
    reference = parameters.curve.phase_deg(1, 0.0) / 180 * PERIOD
    starts = numpy.linspace(-0.28, 0.28, 8)
    print(f"locking 8 starts at {corner}")
    trace = model.simulate(parameters, FREQUENCY, 4000, starts, 0, reference, keep_trace=False)
    assert (trace.lock_edge > 0).all()


def test_hold_reaches_the_pump_late():
    parameters = model.replace(IDEAL, hold_engage=2 * PERIOD, hold_release=5 * PERIOD)
    reference = parameters.curve.phase_deg(0, 0.1) / 180 * PERIOD
    analog = model.Analog(parameters, FREQUENCY, 0.0, 0, reference)
    step = parameters.track_slew / FREQUENCY
    pattern = [0] * 3 + [1] * 6 + [0] * 8
    levels = []
    for hold in pattern:
        analog.step(False, False, False, bool(hold))
        levels.append(analog.vc[0] / step)
    moves = numpy.round(numpy.diff([0.0] + levels), 6)
    print("moves in steps:", moves)
    # hold rises at cycle 3 and stops the pump from cycle 5, falls at 9 and restarts it at 14
    assert list(moves) == [1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1]


def test_detector_keeps_its_last_decision():
    # With 12 ps of memory a late decision holds until the output is 6 ps early, and back
    parameters = model.replace(IDEAL, detector_offset=-1.6e-12, detector_hysteresis=12e-12)
    analog = model.Analog(parameters, FREQUENCY, 0.0, 0, 0.0)
    delay = analog.delay()[0]
    lock = delay + parameters.detector_offset
    cases = [(True, -5e-12, True), (True, -7e-12, False), (False, 5e-12, False), (False, 7e-12, True),
             (True, 0.5 * PERIOD + 5e-12, True), (False, 0.5 * PERIOD - 5e-12, False)]
    for last, skew, late in cases:
        analog.pd = numpy.array([last])
        analog.reference = numpy.array([lock - skew])
        assert bool(analog._decide()[0]) is late, f"last {last}, skew {skew * 1e12:.1f} ps"


def test_detector_without_memory_is_unchanged():
    parameters = model.replace(IDEAL, detector_offset=2e-12, detector_hysteresis=0.0)
    analog = model.Analog(parameters, FREQUENCY, 0.0, 0, 0.0)
    delay = analog.delay()[0]
    for last in (False, True):
        analog.pd = numpy.array([last])
        analog.reference = numpy.array([delay + 2e-12 + 0.1e-12])
        assert not analog._decide()[0]
        analog.reference = numpy.array([delay + 2e-12 - 0.1e-12])
        assert analog._decide()[0]


def test_flags_assert_and_release_with_their_own_lags():
    lag = 4 * PERIOD
    parameters = model.replace(IDEAL, flag_lag=lag, flag_release_lag=10 * PERIOD, hi_assert=0.1, hi_release=0.09,
                               vc_limit=0.3)
    analog = model.Analog(parameters, FREQUENCY, 0.0, 0, 0.0)
    states = []
    for vc in [0.0] * 3 + [0.2] * 20 + [0.0] * 20:
        analog.vc = numpy.array([vc])
        analog.parameters = model.replace(parameters, track_slew=0.0, turbo_slew=0.0)
        _, hi, _ = analog.step(False, False, False, True)
        states.append(int(hi[0]))
    rise = states.index(1)
    fall = rise + states[rise:].index(0)
    assert rise - 3 == 4 and fall - 23 == 10, states
    parameters = model.replace(parameters, flag_lag=10 * PERIOD, flag_release_lag=2 * PERIOD)
    analog = model.Analog(parameters, FREQUENCY, 0.0, 0, 0.0)
    analog.parameters = model.replace(parameters, track_slew=0.0, turbo_slew=0.0)
    states = []
    for vc in [0.0] * 3 + [0.2] * 20 + [0.0] * 20:
        analog.vc = numpy.array([vc])
        _, hi, _ = analog.step(False, False, False, True)
        states.append(int(hi[0]))
    rise = states.index(1)
    fall = rise + states[rise:].index(0)
    assert rise - 3 == 10 and fall - 23 == 2, states


def test_simulate_keeps_the_distance_from_lock_where_the_flag_rose():
    parameters = model.TYPED["tt"]
    reference = parameters.curve.phase_deg(1, 0.0) / 180 * PERIOD + parameters.detector_offset
    trace = model.simulate(parameters, FREQUENCY, 4000, [0.0, -0.2], [1, 0], reference, keep_trace=False)
    assert (trace.lock_edge > 0).all()
    assert trace.lock_error.shape == (2,)
    assert (trace.lock_error < 15e-12).all()
    short = model.simulate(parameters, FREQUENCY, 64, [0.0], [1], reference, keep_trace=False)
    assert short.lock_edge[0] < 0 and numpy.isnan(short.lock_error[0])


def test_swap_sense_reaches_the_pump_with_hold():
    # pol toggles with hold at cycle 2, and the pump keeps its old sense until hold stops it
    # at cycle 5. The swap puts the output late from cycle 3 on, so the old sense lowers vc.
    parameters = model.replace(IDEAL, hold_engage=3 * PERIOD, hold_release=5 * PERIOD)
    reference = parameters.curve.phase_deg(0, 0.1) / 180 * PERIOD
    analog = model.Analog(parameters, FREQUENCY, 0.0, 0, reference)
    step = parameters.track_slew / FREQUENCY
    levels = []
    for sel_i, hold in [(0, 0)] * 2 + [(1, 1)] * 6 + [(1, 0)] * 8:
        analog.step(bool(sel_i), False, False, bool(hold))
        levels.append(analog.vc[0] / step)
    moves = list(numpy.round(numpy.diff([0.0] + levels), 6))
    print("moves in steps:", moves)
    assert moves == [1, 1, 1, -1, -1, 0, 0, 0, 0, 0, 0, 0, 0, 1, 1, 1]


def test_simulate_sees_a_flag_raised_away_from_lock():
    # A run that starts with the flag up 100 ps from lock reads about 100 ps where it rose
    parameters = model.TYPED["tt"]
    lock = parameters.curve.phase_deg(1, 0.0) / 180 * PERIOD + parameters.detector_offset
    trace = model.simulate(parameters, FREQUENCY, 64, [0.0, 0.0], [1, 1], [lock, lock + 100e-12],
                           turbo_start=False, lock_start=True, keep_trace=False)
    assert (trace.lock_edge == 1).all()
    assert trace.lock_error[0] < 3e-12
    assert trace.lock_error[1] == pytest.approx(100e-12, abs=5e-12)
