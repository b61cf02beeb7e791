# Block bench measure tests

import numpy
import pytest

from cowmix import blocks, model
from cowmix.measure import MeasureError

PS = 1e-12
FREQUENCY = 2.4e9
PERIOD = 1 / FREQUENCY
EDGE = 30 * PS
STEPS_PER_CYCLE = 40


def pair(time, rising, duty=0.5, swing=0.6, common=2.2):
    # Draw a CML pair whose difference crosses zero at each rising edge and duty later
    corners_t, corners_v = [0.0], [-swing / 2]
    for start in rising:
        fall = start + duty * PERIOD
        corners_t += [start - EDGE / 2, start + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [-swing / 2, swing / 2, swing / 2, -swing / 2]
    keep = numpy.concatenate([[True], numpy.diff(corners_t) > 0])
    difference = numpy.interp(time, numpy.array(corners_t)[keep], numpy.array(corners_v)[keep])
    return common + difference / 2, common - difference / 2


def grid(stop):
    return numpy.linspace(0.0, stop, int(stop / PERIOD * STEPS_PER_CYCLE) + 1)


# Mixer curve

PLANTED = model.MixerCurve((0.2, 90.3, 0.9, 89.6), (90.1, -90.0, 89.4, -90.6), (0.001, 0.003, -0.004, 0.006),
                           (0.024, 0.023, 0.026, 0.022), (-0.1, -0.2, 0.1, -0.3), (0.4, -0.5, 0.3, -0.4))
BASE_DELAY = 120 * PS
MIXER_DELAY = 260 * PS


def curve_table(mixer_delay=MIXER_DELAY, flat=False):
    schedule = blocks.curve_schedule(PERIOD)
    time = grid(schedule.stop)
    ck = 100 * PS + PERIOD * numpy.arange(int(schedule.stop / PERIOD) + 2)

    # Output delay at each ck edge, from the planted curve; the delay steps move linearly over a period
    starts = [start for start, _, _ in schedule.windows[:-1]]
    phases = PLANTED.phase_deg([q for q, _ in schedule.levels], [v for _, v in schedule.levels])
    delay = numpy.empty(ck.size)
    for index, edge in enumerate(ck):
        level = numpy.searchsorted(starts, edge, side="right") - 1
        delay[index] = phases[max(level, 0)] / 180 * PERIOD
    low, high = (PLANTED.phase_deg(0, vc) / 180 * PERIOD for vc in (-0.02, 0.02))
    first = schedule.windows[-1][0]
    delay[ck >= first] = low
    out = ck + BASE_DELAY + delay
    for time_step, step in schedule.delay_steps:
        # Move each output edge linearly in its own time, half way at mixer_delay after the step
        target, source = (high, low) if step > 0 else (low, high)
        move, start = target - source, time_step + mixer_delay - PERIOD / 2
        still = ck + BASE_DELAY + source
        moving = (still - move * start / PERIOD) / (1 - move / PERIOD)
        share = numpy.clip((moving - start) / PERIOD, 0, 1)
        after = ck >= time_step - PERIOD
        out[after] = still[after] + share[after] * move
    if flat:
        out = out[: len(out) // 3]
    ck_p, ck_n = pair(time, ck)
    out_p, out_n = pair(time, out)
    return {"time": time, "v(ck_p)": ck_p, "v(ck_n)": ck_n, "v(ckout_p)": out_p, "v(ckout_n)": out_n}


def test_curve_points_known_answer():
    print("reading a planted mixer curve")
    points = blocks.curve_points(curve_table(), FREQUENCY)
    expected = PLANTED.phase_deg(points.quadrant, points.vc)
    expected -= expected[0]
    assert points.phase_deg == pytest.approx(expected, abs=0.05)
    assert sorted(set(points.quadrant)) == [0, 1, 2, 3]
    assert points.phase_deg[points.quadrant == 1].max() > 179.0
    assert points.phase_deg[points.quadrant == 3].max() > 359.0
    assert points.delay == pytest.approx(MIXER_DELAY, abs=40 * PS)


def test_curve_levels_meet_at_each_swap():
    levels = blocks.curve_levels()
    for before, after in zip(levels, levels[1:]):
        if before[0] != after[0]:
            assert after[0] == (before[0] + 1) % 4
            assert after[1] == before[1], "a swap must come with vc at the end where both curves meet"


def test_curve_delay_scales():
    points = blocks.curve_points(curve_table(mixer_delay=2 * MIXER_DELAY), FREQUENCY)
    assert points.delay == pytest.approx(2 * MIXER_DELAY, abs=40 * PS)


def test_curve_missing_edges_fail():
    with pytest.raises(MeasureError):
        blocks.curve_points(curve_table(flat=True), FREQUENCY)


# Pump

def pump_table(track=0.22e-3, turbo=2.3e-3, offset=-6e3, linear=2.6e5, cubic=4e6, limit=0.29, up_sign=1,
               engage=2, release=12, settle_share=0.0, settle_cycles=8, restart_ramp=0):
    """A planted pump run through the deck's schedule.

    settle_share starts each gear's step that much away from its settled value, and the
    error decays over settle_cycles, as the pump's common mode does after a change of gear.
    """
    schedule = blocks.pump_schedule(PERIOD)
    time = grid(schedule.stop)
    vd = numpy.zeros_like(time)
    drift = lambda level: offset - linear * level - cubic * level**3
    value, gear_start, gear = 0.0, 0.0, None

    # Integrate segment by segment, holding vc at the preset level while the switch is closed
    for start, segment in schedule.segments:
        begin = start * PERIOD
        if segment.gear != gear:
            gear, gear_start = segment.gear, begin
        window = (time >= begin) & (time < begin + segment.cycles * PERIOD)
        local = time[window]
        free = begin + segment.preset * PERIOD
        if segment.gear == "hold" and segment.level is not None:
            vd[window] = segment.level + drift(segment.level) * numpy.clip(local - free, 0, None)
            value = vd[window][-1]
            continue
        step = turbo if segment.turbo else track
        step *= (up_sign if segment.up else -1) if segment.gear == "track" else (1 if segment.up else -1)
        if segment.pol:
            step = -step
        if segment.name == "held":
            step = numpy.where(local < begin + engage * PERIOD, step, 0.0)
        elif segment.name == "released":
            share = numpy.clip((local - begin - release * PERIOD) / max(restart_ramp * PERIOD, 1e-15), 0, 1)
            step = numpy.where(local < begin + release * PERIOD, 0.0, step * share)
        elif segment.gear == "hold":
            step = 0.0
        step = step * (1 + settle_share * numpy.exp(-(local - gear_start) / (settle_cycles * PERIOD)))
        if segment.preset:
            value = segment.level
        moved = numpy.concatenate([[0.0], numpy.cumsum(step[1:] / PERIOD * numpy.diff(local))])
        moved = numpy.where(local < free, 0.0, moved - numpy.interp(free, local, moved))
        vd[window] = numpy.clip(value + moved, -limit, limit)
        value = vd[window][-1]
    vd[time >= schedule.stop] = vd[time < schedule.stop][-1]
    return {"time": time, "vd": vd}


def test_pump_known_answer():
    print("reading a planted pump")
    figures = blocks.pump_figures(pump_table(), FREQUENCY)
    assert figures.track_step == pytest.approx(0.22e-3, rel=0.01)
    assert figures.turbo_step == pytest.approx(2.3e-3, rel=0.01)
    assert figures.track_offset == pytest.approx(0.0, abs=1e-6)
    expected = -6e3 - 2.6e5 * figures.hold_vc - 4e6 * figures.hold_vc**3
    assert figures.hold_slew == pytest.approx(expected, rel=0.02, abs=200)
    assert figures.limit == pytest.approx(0.29, abs=1e-3)
    assert figures.hold_engage == pytest.approx(2 * PERIOD)
    assert figures.hold_release == pytest.approx(12 * PERIOD, abs=0.1 * PERIOD)


def test_pump_hold_delays_in_both_orders():
    figures = blocks.pump_figures(pump_table(engage=12, release=2), FREQUENCY)
    assert figures.hold_engage == pytest.approx(12 * PERIOD)
    assert figures.hold_release == pytest.approx(2 * PERIOD, abs=0.1 * PERIOD)


def test_pump_slow_restart_counts_as_its_equivalent_delay():
    # A restart that ramps to a full step over 20 cycles loses 10 cycles of travel
    figures = blocks.pump_figures(pump_table(release=6, restart_ramp=20), FREQUENCY)
    assert figures.hold_release == pytest.approx(16 * PERIOD, abs=0.2 * PERIOD)
    assert figures.hold_engage == pytest.approx(2 * PERIOD)


def test_pump_swap_restarts_the_other_way():
    schedule = blocks.pump_schedule(PERIOD)
    names = {segment.name: segment for _, segment in schedule.segments}
    assert names["held"].turbo and names["held"].held and names["held"].pol
    assert names["held"].cycles == model.LogicSettings().hold_cycles * model.LOGIC_DIVIDE
    assert names["released"].turbo and not names["released"].held and names["released"].pol

    # A pump that restarts the old way never counts as restarted
    table = pump_table()
    _, rise, fall, stop = schedule.hold_timing
    after = table["time"] >= fall * PERIOD
    table["vd"][after] = table["vd"][after][0] + 2.3e-3 * (table["time"][after] - fall * PERIOD) / PERIOD
    with pytest.raises(MeasureError, match="restart"):
        blocks.pump_figures(table, FREQUENCY)


def test_pump_unequal_directions_give_offset():
    figures = blocks.pump_figures(pump_table(track=0.2e-3), FREQUENCY)
    assert figures.track_step == pytest.approx(0.2e-3, rel=0.01)
    figures = blocks.pump_figures(pump_table(track=0.4e-3), FREQUENCY)
    assert figures.track_step == pytest.approx(0.4e-3, rel=0.01)


def test_pump_wrong_sign_fails():
    with pytest.raises(MeasureError, match="wrong sign"):
        blocks.pump_figures(pump_table(up_sign=-1), FREQUENCY)


def test_pump_short_run_fails():
    table = pump_table()
    keep = table["time"] < 0.5 * table["time"][-1]
    with pytest.raises(MeasureError):
        blocks.pump_figures({name: values[keep] for name, values in table.items()}, FREQUENCY)


def test_pump_turbo_step_scales():
    figures = blocks.pump_figures(pump_table(turbo=4.6e-3), FREQUENCY)
    assert figures.turbo_step == pytest.approx(4.6e-3, rel=0.01)
    assert figures.track_step == pytest.approx(0.22e-3, rel=0.01)


def test_pump_leak_sign():
    figures = blocks.pump_figures(pump_table(offset=6e3, linear=-2.6e5), FREQUENCY)
    expected = 6e3 + 2.6e5 * figures.hold_vc - 4e6 * figures.hold_vc**3
    assert figures.hold_slew == pytest.approx(expected, rel=0.02, abs=200)
    assert figures.hold_slew[-1] > 0 > figures.hold_slew[0]


def test_pump_reads_after_settling():
    print("reading a pump whose step starts 30% off after every change of gear")
    figures = blocks.pump_figures(pump_table(settle_share=0.3, settle_cycles=8), FREQUENCY)
    assert figures.track_step == pytest.approx(0.22e-3, rel=0.005)
    assert figures.turbo_step == pytest.approx(2.3e-3, rel=0.005)
    assert figures.track_offset == pytest.approx(0.0, abs=1e-6)


def test_pump_windows_follow_their_settling():
    schedule = blocks.pump_schedule(PERIOD)
    starts = {segment.name: start for start, segment in schedule.segments}
    assert schedule.slopes["track_up"][1] - starts["track_settle"] >= blocks.TRACK_SETTLE
    assert schedule.slopes["turbo_up"][1] - starts["turbo_settle"] >= blocks.TURBO_SETTLE
    for level, first, _ in schedule.holds:
        assert first - starts[f"hold_{round(level * 1e3)}"] >= blocks.HOLD_LEVEL_SETTLE


def test_pump_missing_column_fails():
    table = pump_table()
    del table["vd"]
    with pytest.raises(MeasureError):
        blocks.pump_figures(table, FREQUENCY)


# Detector

def detector_table(offset=1.85 * PS, delay=300 * PS, step=0.22e-3, flip=True, hysteresis=0.0):
    cycles = blocks.detector_cycles()
    stop = cycles * PERIOD
    time = grid(stop)
    ck = PERIOD * numpy.arange(cycles + 1) + 100 * PS
    d = numpy.array(blocks.detector_d_edges(PERIOD)) + 100 * PS

    # Decide at each ck edge, q follows 30 ps later, the pump turns delay after the edge
    q = numpy.full(time.shape, 0.24)
    slew = numpy.zeros(time.shape)
    high = True
    for edge in ck[:-1]:
        nearest = d[numpy.argmin(numpy.abs(d - edge))]
        skew = nearest - edge
        flip_at = offset + (hysteresis / 2 if high else -hysteresis / 2)
        high = (skew <= flip_at) if abs(skew) < 0.3 * PERIOD else (edge - nearest) % PERIOD < 0.4 * PERIOD
        if not flip:
            high = True
        q[time >= edge + 30 * PS] = 0.24 if high else -0.24
        slew[time >= edge + delay] = (-step if high else step) / PERIOD
    vd = numpy.concatenate([[0.0], numpy.cumsum(slew[1:] * numpy.diff(time))])
    ck_p, ck_n = pair(time, ck)
    d_p, d_n = pair(time, d, duty=blocks.DETECTOR_DUTY)
    return {"time": time, "v(ck_p)": ck_p, "v(ck_n)": ck_n, "v(d_p)": d_p, "v(d_n)": d_n,
            "v(q_p)": 2.2 + q / 2, "v(q_n)": 2.2 - q / 2, "vd": vd}


def test_detector_known_answer():
    print("reading a planted detector")
    figures = blocks.detector_figures(detector_table(), FREQUENCY)
    assert figures.offset == pytest.approx(1.85 * PS, abs=blocks.DETECTOR_CREEP)
    assert figures.hysteresis == pytest.approx(0.0, abs=blocks.DETECTOR_CREEP * 1.01)
    assert figures.pump_delay == pytest.approx(300 * PS, abs=10 * PS)


def test_detector_hysteresis_known_answer():
    print("reading a planted detector that keeps 12 ps of its last decision")
    figures = blocks.detector_figures(detector_table(offset=-1.6 * PS, hysteresis=12 * PS), FREQUENCY)
    assert figures.hysteresis == pytest.approx(12 * PS, abs=blocks.DETECTOR_CREEP * 1.01)
    assert figures.offset == pytest.approx(-1.6 * PS, abs=blocks.DETECTOR_CREEP)
    figures = blocks.detector_figures(detector_table(offset=2 * PS, hysteresis=0.6 * PS), FREQUENCY)
    assert figures.hysteresis == pytest.approx(0.6 * PS, abs=blocks.DETECTOR_CREEP * 1.01)


def test_detector_flip_points_in_both_orders():
    skews = numpy.arange(10) * PS
    assert blocks.flip_point(skews, [1, 1, 1, 0, 0, 0, 0, 0, 0, 0], True, "up") == pytest.approx(2.5 * PS)
    assert blocks.flip_point(skews[::-1], [0, 0, 0, 0, 1, 1, 1, 1, 1, 1], False, "down") == pytest.approx(5.5 * PS)
    with pytest.raises(MeasureError):
        blocks.flip_point(skews, [1, 1, 0, 1, 0, 0, 0, 0, 0, 0], True, "up")
    with pytest.raises(MeasureError):
        blocks.flip_point(skews, [0, 0, 0, 1, 1, 1, 1, 1, 1, 1], True, "up")


def test_detector_that_never_flips_back_fails():
    with pytest.raises(MeasureError, match="down"):
        blocks.detector_figures(detector_table(offset=-10 * PS, hysteresis=30 * PS), FREQUENCY)


def test_detector_sign_of_offset():
    figures = blocks.detector_figures(detector_table(offset=-1.0 * PS, delay=600 * PS), FREQUENCY)
    assert figures.offset == pytest.approx(-1.0 * PS, abs=blocks.DETECTOR_CREEP)
    assert figures.pump_delay == pytest.approx(600 * PS, abs=10 * PS)


def test_detector_without_flip_fails():
    with pytest.raises(MeasureError):
        blocks.detector_figures(detector_table(flip=False), FREQUENCY)


def test_detector_missing_column_fails():
    table = detector_table()
    del table["v(q_p)"]
    with pytest.raises(MeasureError):
        blocks.detector_figures(table, FREQUENCY)


# Boundary flags

def delayed(raw, rise, fall):
    """A flag that follows raw rise steps after it rises and fall steps after it falls."""
    late = lambda shift: numpy.concatenate([numpy.full(shift, raw[0]), raw[:raw.size - shift]]) if shift else raw
    return (late(rise) & late(fall)) if rise >= fall else (late(rise) | late(fall))


def flag_table(on=0.16, off=0.137, lag=24e-9, release=None, lo_extra=0.0, drop_lo=False, slew=blocks.FLAG_FAST_SLEW):
    release = lag if release is None else release
    points = blocks.flag_points(slew)
    step = 0.5e-9
    time = numpy.arange(0.0, points[-1][0] + 0.1e-6, step)
    vc = numpy.interp(time, *zip(*points))

    # Switch each flag with hysteresis, then delay its edges
    hi, lo = numpy.zeros(time.size, dtype=bool), numpy.zeros(time.size, dtype=bool)
    state_hi, state_lo = False, True
    for index, value in enumerate(vc):
        state_hi = value > off if state_hi else value > on
        state_lo = value < -off if state_lo else value < -on
        hi[index], lo[index] = state_hi, state_lo
    steps = lambda seconds: int(round(seconds / step))
    hi = delayed(hi, steps(lag), steps(release)) * 1.2
    lo = delayed(lo, steps(lag + lo_extra), steps(release + lo_extra)) * 1.2
    if drop_lo:
        lo[:] = 0.0
    return {"time": time, "vd": vc, "v(hi)": hi, "v(lo)": lo, "v(vdd)": numpy.full(time.size, 1.2)}


def test_flags_known_answer():
    print("reading planted boundary flags")
    figures = blocks.flag_figures(flag_table())
    slow_slew = 2 * blocks.FLAG_SPAN / blocks.FLAG_SWEEP
    assert figures.hi_assert == pytest.approx(0.16 + 24e-9 * slow_slew, abs=1e-4)
    assert figures.hi_release == pytest.approx(0.137 - 24e-9 * slow_slew, abs=1e-4)
    assert figures.lo_assert == pytest.approx(-0.16 - 24e-9 * slow_slew, abs=1e-4)
    assert figures.lo_release == pytest.approx(-0.137 + 24e-9 * slow_slew, abs=1e-4)
    assert figures.lag == pytest.approx(24e-9 - 24e-9 * slow_slew / blocks.FLAG_FAST_SLEW, abs=1e-9)
    assert figures.release_lag == pytest.approx(figures.lag, abs=1e-9)


def test_flags_release_lag_and_slew():
    slew = 1e7
    figures = blocks.flag_figures(flag_table(lag=8e-9, release=30e-9, slew=slew), slew)
    slow_slew = 2 * blocks.FLAG_SPAN / blocks.FLAG_SWEEP
    assert figures.lag == pytest.approx(8e-9 * (1 - slow_slew / slew), abs=1e-9)
    assert figures.release_lag == pytest.approx(30e-9 * (1 - slow_slew / slew), abs=1e-9)


def test_flags_pick_the_later_flag_in_both_orders():
    slow_slew = 2 * blocks.FLAG_SPAN / blocks.FLAG_SWEEP
    scale = 1 - slow_slew / blocks.FLAG_FAST_SLEW
    later_lo = blocks.flag_figures(flag_table(lag=10e-9, lo_extra=6e-9))
    assert later_lo.lag == pytest.approx(16e-9 * scale, abs=1e-9)
    assert later_lo.release_lag == pytest.approx(16e-9 * scale, abs=1e-9)
    later_hi = blocks.flag_figures(flag_table(lag=16e-9, lo_extra=-6e-9))
    assert later_hi.lag == pytest.approx(16e-9 * scale, abs=1e-9)


def test_flags_missing_edge_fails():
    with pytest.raises(MeasureError):
        blocks.flag_figures(flag_table(drop_lo=True))


def test_flags_out_of_order_fail():
    with pytest.raises(MeasureError):
        blocks.flag_figures(flag_table(on=0.12, off=0.137, lag=1e-9))


def test_flags_short_or_garbled_run_fails():
    table = flag_table()
    keep = table["time"] < blocks.flag_points()[-2][0]
    with pytest.raises(MeasureError, match="stopped"):
        blocks.flag_figures({name: values[keep] for name, values in table.items()})
    table = flag_table()
    del table["v(lo)"]
    with pytest.raises(MeasureError):
        blocks.flag_figures(table)
