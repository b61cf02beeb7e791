# Loop, curve and headroom figure tests

import pathlib
import re

import numpy
import pytest

from cowmix import curve, headroom, loop, netlist, spice
from cowmix.measure import MeasureError

PS = 1e-12
CYCLE = 1 / 2.4e9
DEGREE = CYCLE / 360
SAMPLES_PER_CYCLE = 50
EDGE = 40 * PS
LOGIC_EDGE = 30 * PS
SWING = 0.3
COMMON = 2.35
VCC = 2.5
VDD_LOGIC = 1.2
THRESHOLD = VDD_LOGIC / 2
CASES = pathlib.Path(__file__).parent / "cases" / "loop"

# A planted curve of its own, apart from the levels the bench steps through
LEVELS = numpy.array([-50, 0, 25, 50, 75, 100, 150, 200, 300], dtype=float) * 1e-3
RELATIVE_Q0_DEG = numpy.array([-100, -85, -75, -62, -50, -40, -25, -12, 0], dtype=float)
RELATIVE_Q1_DEG = numpy.array([95, 80, 70, 60, 48, 38, 24, 10, 0], dtype=float)


def grid(stop):
    return numpy.linspace(0.0, stop, round(stop / CYCLE * SAMPLES_PER_CYCLE) + 1)


def clock_pair(time, rising, duty):
    # Draw the difference as a trapezoid crossing zero on each edge
    corners_t, corners_v = [], []
    for start in rising:
        fall = start + duty * CYCLE
        corners_t += [start - EDGE / 2, start + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [-SWING, SWING, SWING, -SWING]
    assert (numpy.diff(corners_t) > 0).all(), "planted edges overlap"
    difference = numpy.interp(time, corners_t, corners_v)
    return COMMON + difference / 2, COMMON - difference / 2


def logic(time, changes, start=0.0):
    # Step between levels with short ramps, each change given as (time, volts)
    corners_t, corners_v, level = [0.0], [start], start
    for at, new in changes:
        corners_t += [at, at + LOGIC_EDGE]
        corners_v += [level, new]
        level = new
    return numpy.interp(time, corners_t, corners_v)


# Closed-loop run

RUN_CYCLES = 1000
STEP_CYCLE = 720
RELEASE_CYCLE = 24
ACQUIRED_CYCLE = 150
RECOVERY_CYCLES = 60
LATE_CYCLE = 850
REFERENCE_DELAY = 150 * PS
TRIANGLE_CYCLES = 8

DITHER = 8 * PS
OFFSET = 3 * PS
LOCK_AT = 180.3 * CYCLE
TURBO_OFF = 170 * CYCLE
# The step run's logic loads quadrant 1 at its reset release and swaps back after the step
LOAD_CYCLE = 40
SWAPS = ((LOAD_CYCLE, "v(sel_i)"), (760, "v(sel_i)"))
VCC_MA = 10.4
VDD_MA = 1.5
TURBO_EXTRA_MA = 3.0
RIPPLE_MA = 2.0
POWER_MW = VCC_MA * VCC + VDD_MA * VDD_LOGIC

# Acquisition run, without the step
ACQUIRE_CYCLES = 700
ACQUIRE_SWAPS = ((90, "v(sel_i)"),)

# Mid-curve run, started in lock
MIDDLE_CYCLES = 600
MIDDLE_TURBO_OFF = 60 * CYCLE
MIDDLE_DITHER = 3 * PS


def triangle(cycle, dither):
    return dither * (numpy.abs(cycle % TRIANGLE_CYCLES - TRIANGLE_CYCLES / 2) / (TRIANGLE_CYCLES / 2) - 0.5)


def output_error(dither=DITHER, late_offset=OFFSET, cycles=RUN_CYCLES):
    cycle = numpy.arange(cycles + 1)

    # Slew in from 60 degrees early after release
    share = numpy.clip((cycle - RELEASE_CYCLE) / (ACQUIRED_CYCLE - RELEASE_CYCLE), 0.0, 1.0)
    error = -60 * DEGREE * (1 - share)

    # Recover from the 30-degree step of the reference
    since = cycle - STEP_CYCLE
    recovery = numpy.where(since >= 0, numpy.clip(1 - since / RECOVERY_CYCLES, 0.0, 1.0), 0.0)
    error += 30 * DEGREE * recovery

    # Add the bang-bang triangle and the static offset
    return error + triangle(cycle, dither) + numpy.where(cycle < LATE_CYCLE, OFFSET, late_offset)


def select_lines(time, swaps):
    lines = {"v(sel_i)": [], "v(sel_q)": []}
    for cycle, name in sorted(swaps):
        level = VDD_LOGIC if len(lines[name]) % 2 == 0 else 0.0
        lines[name].append((cycle * CYCLE, level))
    return {name: logic(time, changes) for name, changes in lines.items()}


def supply_currents(table, turbo_wave):
    # Draw the supply currents, negative as ngspice reports a delivering source.
    # The turbo gear draws 3 mA more, which the tracking-gear power must leave out.
    time = table["time"]
    ripple = RIPPLE_MA * numpy.sin(2 * numpy.pi * time / CYCLE)
    vcc_ma = VCC_MA + ripple + TURBO_EXTRA_MA * turbo_wave / VDD_LOGIC
    table["i(vccip)"] = -vcc_ma * 1e-3
    table["i(vddip)"] = numpy.full_like(time, -VDD_MA * 1e-3)


def loop_table(
    lock=((LOCK_AT, VDD_LOGIC),),
    turbo=((RELEASE_CYCLE * CYCLE, VDD_LOGIC), (TURBO_OFF, 0.0)),
    dither=DITHER,
    late_offset=OFFSET,
    swaps=SWAPS,
    cycles=RUN_CYCLES,
):
    stop = cycles * CYCLE
    time = grid(stop)
    t_step = STEP_CYCLE * CYCLE

    # Place the reference, stepped 30 degrees early, and the output on it
    ckin = 100 * PS + CYCLE * numpy.arange(cycles + 1)
    reference = ckin + REFERENCE_DELAY - numpy.where(ckin >= t_step, 30 * DEGREE, 0.0)
    output = reference + output_error(dither, late_offset, cycles)
    ckref_p, ckref_n = clock_pair(time, reference, 0.5)

    # Give the output a 42% duty, so that a falling edge taken for a rising one moves the skew by 33 ps
    ckout_p, ckout_n = clock_pair(time, output, 0.42)

    # Draw the logic outputs
    turbo_wave = logic(time, turbo)
    table = {
        "time": time,
        "v(ckout_p)": ckout_p,
        "v(ckout_n)": ckout_n,
        "v(ckref_p)": ckref_p,
        "v(ckref_n)": ckref_n,
        "v(vc_p)": 1.45 + 0.05 * numpy.sin(time / stop),
        "v(vc_n)": 1.45 - 0.05 * numpy.sin(time / stop),
        "v(lock)": logic(time, lock),
        **select_lines(time, swaps),
        "v(turbo)": turbo_wave,
        "v(hold)": numpy.zeros_like(time),
        "v(clk_ok)": logic(time, [(10 * CYCLE, VDD_LOGIC)]),
    }
    supply_currents(table, turbo_wave)
    return table


def acquire_table(lock=((LOCK_AT, VDD_LOGIC),), turbo=((RELEASE_CYCLE * CYCLE, VDD_LOGIC), (TURBO_OFF, 0.0)),
                  dither=DITHER, swaps=ACQUIRE_SWAPS, cycles=ACQUIRE_CYCLES):
    # The same run cut before the step, so the reference never moves
    return loop_table(lock=lock, turbo=turbo, dither=dither, swaps=swaps, cycles=cycles)


def middle_table(dither=MIDDLE_DITHER, turbo_off=MIDDLE_TURBO_OFF, cycles=MIDDLE_CYCLES):
    time = grid(cycles * CYCLE)
    cycle = numpy.arange(cycles + 1)
    reference = 100 * PS + CYCLE * cycle + REFERENCE_DELAY
    output = reference + OFFSET + triangle(cycle, dither)
    ckref_p, ckref_n = clock_pair(time, reference, 0.5)
    ckout_p, ckout_n = clock_pair(time, output, 0.42)
    turbo_wave = logic(time, [(RELEASE_CYCLE * CYCLE, VDD_LOGIC), (turbo_off, 0.0)])
    table = {
        "time": time,
        "v(ckout_p)": ckout_p,
        "v(ckout_n)": ckout_n,
        "v(ckref_p)": ckref_p,
        "v(ckref_n)": ckref_n,
        "v(vc_p)": numpy.full_like(time, 1.45),
        "v(vc_n)": numpy.full_like(time, 1.45),
        "v(lock)": logic(time, [(200 * CYCLE, VDD_LOGIC)]),
        **select_lines(time, ()),
        "v(turbo)": turbo_wave,
        "v(hold)": numpy.zeros_like(time),
        "v(clk_ok)": logic(time, [(10 * CYCLE, VDD_LOGIC)]),
    }
    supply_currents(table, turbo_wave)
    return table


def evaluate_with_response(table):
    return loop.evaluate(
        table, CYCLE, STEP_CYCLE * CYCLE, RELEASE_CYCLE * CYCLE, VCC, VDD_LOGIC, THRESHOLD
    )


def evaluate(table):
    return evaluate_with_response(table)[0]


def evaluate_runs(acquire=None, table=None, middle=None):
    figures, _ = loop.evaluate_runs(
        acquire_table() if acquire is None else acquire,
        loop_table() if table is None else table,
        middle_table() if middle is None else middle,
        CYCLE, STEP_CYCLE * CYCLE, RELEASE_CYCLE * CYCLE, VCC, VDD_LOGIC, THRESHOLD,
    )
    return figures


def test_loop_locked_figures():
    figures = evaluate_runs()
    assert figures["locked"] == 1.0
    assert figures["acquire_held"] == 1.0
    assert figures["step_run_locked"] == 1.0
    assert figures["tracking_end"] == 1.0
    assert figures["crossings"] == 1.0
    assert figures["dither_boundary_ps"] == pytest.approx(DITHER / PS, abs=0.2)
    assert figures["power_mw"] == pytest.approx(POWER_MW, rel=0.01)
    expected_lock = (LOCK_AT + LOGIC_EDGE / 2 - RELEASE_CYCLE * CYCLE) * 1e9
    assert figures["lock_ns"] == pytest.approx(expected_lock, abs=1e-3)


def test_loop_lock_time_comes_from_the_acquisition():
    late = 300 * CYCLE
    figures = evaluate_runs(acquire=acquire_table(lock=[(late, VDD_LOGIC)]))
    expected_lock = (late + LOGIC_EDGE / 2 - RELEASE_CYCLE * CYCLE) * 1e9
    assert figures["lock_ns"] == pytest.approx(expected_lock, abs=1e-3)
    assert figures["step_run_lock_ns"] == pytest.approx((LOCK_AT + LOGIC_EDGE / 2 - RELEASE_CYCLE * CYCLE) * 1e9,
                                                        abs=1e-3)


LOAD = (LOAD_CYCLE, "v(sel_i)")


@pytest.mark.parametrize("acquire_swaps, step_swaps, before, after", [
    (((90, "v(sel_i)"),), (LOAD, (760, "v(sel_i)")), 1, 1),
    (((90, "v(sel_i)"),), (LOAD,), 1, 0),
    ((), (LOAD, (760, "v(sel_i)")), 0, 1),
    (((90, "v(sel_i)"), (130, "v(sel_q)")), (LOAD, (760, "v(sel_i)")), 2, 1),
    (((90, "v(sel_i)"),), (LOAD, (760, "v(sel_i)"), (790, "v(sel_q)"), (830, "v(sel_i)")), 1, 3),
    ((), (LOAD,), 0, 0),
], ids=["one_each", "acquisition_only", "step_only", "two_before", "three_after", "none"])
def test_loop_crossings_are_the_fewer_side_of_the_step(acquire_swaps, step_swaps, before, after):
    figures = evaluate_runs(acquire=acquire_table(swaps=acquire_swaps), table=loop_table(swaps=step_swaps))
    assert figures["swaps_before_step"] == before
    assert figures["swaps_after_step"] == after
    assert figures["crossings"] == min(before, after)
    assert figures["step_run_swaps_before_step"] == 0


def test_loop_step_run_swaps_before_its_step_do_not_count_as_crossings():
    step_swaps = (LOAD, (300, "v(sel_q)"), (760, "v(sel_q)"))
    figures = evaluate_runs(acquire=acquire_table(swaps=()), table=loop_table(swaps=step_swaps))
    assert figures["step_run_swaps_before_step"] == 1
    assert figures["swaps_after_step"] == 1
    assert figures["swaps_before_step"] == 0
    assert figures["crossings"] == 0


@pytest.mark.parametrize("step_swaps", [(), ((760, "v(sel_i)"),)], ids=["never", "after_the_step"])
def test_loop_step_run_outside_quadrant_1_fails(step_swaps):
    with pytest.raises(MeasureError, match="quadrant 1"):
        evaluate_runs(table=loop_table(swaps=step_swaps))


@pytest.mark.parametrize("boundary_ps, middle_ps", [(8, 3), (3, 8)], ids=["boundary_worse", "middle_worse"])
def test_loop_dither_is_the_worse_run(boundary_ps, middle_ps):
    figures = evaluate_runs(acquire=acquire_table(dither=boundary_ps * PS), middle=middle_table(dither=middle_ps * PS))
    assert figures["dither_boundary_ps"] == pytest.approx(boundary_ps, abs=0.2)
    assert figures["dither_middle_ps"] == pytest.approx(middle_ps, abs=0.2)
    assert figures["dither_pp_ps"] == pytest.approx(max(boundary_ps, middle_ps), abs=0.2)


def test_loop_boundary_dither_is_taken_from_the_acquisition():
    # A wide dither in the step run must not reach the figure
    figures = evaluate_runs(table=loop_table(dither=40 * PS))
    assert figures["dither_boundary_ps"] == pytest.approx(DITHER / PS, abs=0.2)


def test_loop_boundary_dither_is_the_last_window_of_the_acquisition():
    # A wide dither before the window must not reach the figure
    table = acquire_table()
    early = table["time"] < (ACQUIRE_CYCLES - loop.SETTLED_CYCLES - 20) * CYCLE
    spoiled = acquire_table(dither=40 * PS)
    for name in ("v(ckout_p)", "v(ckout_n)"):
        table[name] = numpy.where(early, spoiled[name], table[name])
    figures = evaluate_runs(acquire=table)
    assert figures["dither_boundary_ps"] == pytest.approx(DITHER / PS, abs=0.2)


def test_loop_no_dither_when_middle_run_not_tracking():
    middle = middle_table(turbo_off=200 * CYCLE)
    figures = evaluate_runs(middle=middle)
    assert "dither_middle_ps" not in figures
    assert "dither_pp_ps" not in figures
    assert figures["dither_boundary_ps"] == pytest.approx(DITHER / PS, abs=0.2)


def test_loop_no_dither_when_acquisition_not_tracking_in_its_window():
    # Turbo ends 400 cycles before the end, fewer than the 512 that settled tracking needs
    turbo = [(RELEASE_CYCLE * CYCLE, VDD_LOGIC), ((ACQUIRE_CYCLES - 400) * CYCLE, 0.0)]
    figures = evaluate_runs(acquire=acquire_table(turbo=turbo))
    assert "dither_boundary_ps" not in figures
    assert "dither_pp_ps" not in figures
    assert figures["dither_middle_ps"] == pytest.approx(MIDDLE_DITHER / PS, abs=0.2)


def test_loop_short_middle_run_fails():
    with pytest.raises(MeasureError, match="512"):
        evaluate_runs(middle=middle_table(cycles=500))


def test_loop_short_acquisition_fails():
    with pytest.raises(MeasureError, match="512"):
        evaluate_runs(acquire=acquire_table(cycles=500))


def test_loop_step_response_follows_the_step():
    _, (cycles, times, skews) = evaluate_with_response(loop_table())
    assert cycles[0] == 0
    assert (numpy.diff(cycles) == 1).all()
    assert len(cycles) == RUN_CYCLES - STEP_CYCLE

    # The reference steps early, so the output starts 30 degrees late and recovers
    assert skews[0] == pytest.approx(30 * DEGREE + OFFSET + triangle(STEP_CYCLE, DITHER), abs=0.2 * PS)
    assert skews[RECOVERY_CYCLES + 2] == pytest.approx(OFFSET + triangle(STEP_CYCLE + RECOVERY_CYCLES + 2, DITHER), abs=0.2 * PS)


@pytest.mark.parametrize("value", [numpy.nan, -1.0, numpy.inf])
def test_loop_worst_dither_rejects_garbled_value(value):
    with pytest.raises(MeasureError):
        loop.worst_dither(2.0, value)


def test_loop_lock_time_ignores_unknown_flag_before_reset():
    # Start the flag at the threshold, where the bridge puts an unknown output
    table = acquire_table()
    time = table["time"]
    table["v(lock)"] = logic(time, [(5 * CYCLE, 0.0), (LOCK_AT, VDD_LOGIC)], start=THRESHOLD)
    figures = evaluate_runs(acquire=table)
    assert figures["locked"] == 1.0
    expected_lock = (LOCK_AT + LOGIC_EDGE / 2 - RELEASE_CYCLE * CYCLE) * 1e9
    assert figures["lock_ns"] == pytest.approx(expected_lock, abs=1e-3)


def test_loop_power_counts_delivered_current():
    table = loop_table()
    table["i(vccip)"] = numpy.full_like(table["time"], -12e-3)
    table["i(vddip)"] = numpy.full_like(table["time"], -2e-3)
    assert evaluate_runs(table=table)["power_mw"] == pytest.approx(12 * VCC + 2 * VDD_LOGIC, rel=1e-6)


def test_loop_power_comes_from_the_step_run():
    acquire = acquire_table()
    acquire["i(vccip)"] = numpy.full_like(acquire["time"], -30e-3)
    assert evaluate_runs(acquire=acquire)["power_mw"] == pytest.approx(POWER_MW, rel=0.01)


def test_loop_unlocked_when_flag_drops_after_step():
    lock = [(LOCK_AT, VDD_LOGIC), (740 * CYCLE, 0.0), (780 * CYCLE, VDD_LOGIC)]
    figures = evaluate_runs(table=loop_table(lock=lock))
    assert figures["locked"] == 0.0
    assert figures["acquire_held"] == 1.0
    assert figures["dither_boundary_ps"] == pytest.approx(DITHER / PS, abs=0.2)


def test_loop_unlocked_when_flag_drops_in_the_acquisition():
    lock = [(LOCK_AT, VDD_LOGIC), (500 * CYCLE, 0.0), (540 * CYCLE, VDD_LOGIC)]
    figures = evaluate_runs(acquire=acquire_table(lock=lock))
    assert figures["locked"] == 0.0
    assert figures["acquire_held"] == 0.0
    assert figures["step_run_locked"] == 1.0


def test_loop_unlocked_when_flag_never_rises():
    figures = evaluate_runs(acquire=acquire_table(lock=()))
    assert figures["locked"] == 0.0
    assert "lock_ns" not in figures


def test_loop_unlocked_when_step_run_flag_never_rises():
    figures = evaluate_runs(table=loop_table(lock=()))
    assert figures["locked"] == 0.0
    assert "step_run_lock_ns" not in figures


def test_loop_unlocked_when_flag_rises_after_step():
    late = 750 * CYCLE
    figures = evaluate_runs(table=loop_table(lock=[(late, VDD_LOGIC)]))
    assert figures["locked"] == 0.0
    expected_lock = (late + LOGIC_EDGE / 2 - RELEASE_CYCLE * CYCLE) * 1e9
    assert figures["step_run_lock_ns"] == pytest.approx(expected_lock, abs=1e-3)


@pytest.mark.parametrize("late_offset", [40 * PS, -40 * PS], ids=["late", "early"])
def test_loop_unlocked_when_output_ends_off_reference(late_offset):
    figures = evaluate_runs(table=loop_table(late_offset=late_offset))
    assert figures["locked"] == 0.0
    assert figures["dither_boundary_ps"] == pytest.approx(DITHER / PS, abs=0.2)


def test_loop_unlocked_when_dither_exceeds_band():
    figures = evaluate_runs(table=loop_table(dither=20 * PS))
    assert figures["locked"] == 0.0


def test_loop_unlocked_when_turbo_high_at_end():
    turbo = [(RELEASE_CYCLE * CYCLE, VDD_LOGIC), (TURBO_OFF, 0.0), (950 * CYCLE, VDD_LOGIC)]
    figures = evaluate_runs(table=loop_table(turbo=turbo))
    assert figures["locked"] == 0.0
    assert figures["tracking_end"] == 0.0


# Garbled loop tables

LOOP_COLUMNS = list(loop.COLUMNS)


def test_loop_empty_table_fails():
    table = {name: numpy.array([]) for name in loop_table()}
    with pytest.raises(MeasureError):
        evaluate(table)


def test_loop_empty_acquisition_fails():
    table = {name: numpy.array([]) for name in acquire_table()}
    with pytest.raises(MeasureError):
        evaluate_runs(acquire=table)


@pytest.mark.parametrize("column", LOOP_COLUMNS)
def test_loop_missing_column_fails(column):
    table = loop_table()
    del table[column]
    with pytest.raises((KeyError, MeasureError), match=re.escape(column)):
        evaluate(table)


@pytest.mark.parametrize("run, draw", [("acquire", acquire_table), ("middle", middle_table)])
@pytest.mark.parametrize("column", LOOP_COLUMNS)
def test_loop_side_run_missing_column_fails(column, run, draw):
    table = draw()
    del table[column]
    with pytest.raises((KeyError, MeasureError), match=re.escape(column)):
        evaluate_runs(**{run: table})


@pytest.mark.parametrize("column", LOOP_COLUMNS)
def test_loop_nan_fails(column):
    table = loop_table()

    # Spoil one sample inside the final window
    table[column] = table[column].copy()
    table[column][-SAMPLES_PER_CYCLE * 10] = numpy.nan
    with pytest.raises(MeasureError):
        evaluate(table)


@pytest.mark.parametrize("run, draw, column", [
    *[("acquire", acquire_table, column) for column in ("v(ckout_p)", "v(ckref_n)", "v(lock)", "v(sel_q)", "time")],
    *[("middle", middle_table, column) for column in ("v(ckout_p)", "v(ckref_n)", "v(turbo)", "time")],
])
def test_loop_side_run_nan_fails(run, draw, column):
    table = draw()
    table[column] = table[column].copy()
    table[column][-SAMPLES_PER_CYCLE * 10] = numpy.nan
    with pytest.raises(MeasureError):
        evaluate_runs(**{run: table})


# Curve lookup and plan

BOUNDARY = 380 * PS


def known_curve(wrapped=False):
    q0 = BOUNDARY + RELATIVE_Q0_DEG * DEGREE
    q1 = BOUNDARY + RELATIVE_Q1_DEG * DEGREE
    if wrapped:
        q1 = numpy.where(q1 >= CYCLE, q1 - CYCLE, q1)
    return curve.Curve(CYCLE, LEVELS.copy(), q0, q1)


def test_curve_boundary_is_last_quadrant0_delay():
    assert known_curve().boundary == pytest.approx(BOUNDARY, abs=1e-6 * PS)


@pytest.mark.parametrize("wrapped", [False, True], ids=["unwrapped", "wrapped"])
@pytest.mark.parametrize("quadrant, offset_deg, vc_mv", [
    (0, -62.0, 50.0),
    (0, -45.0, 87.5),
    (0, -100.0, -50.0),
    (1, 15.0, 200 - 5 / 14 * 50),
    (1, 60.0, 50.0),
    (1, 0.0, 300.0),
])
def test_curve_vc_for_planted_delay(wrapped, quadrant, offset_deg, vc_mv):
    shape = known_curve(wrapped)
    assert shape.vc_for(quadrant, offset_deg * DEGREE) == pytest.approx(vc_mv * 1e-3, abs=1e-6)


@pytest.mark.parametrize("quadrant, offset_deg", [(0, 5.0), (0, -101.0), (1, -5.0), (1, 96.0)])
def test_curve_vc_for_outside_raises(quadrant, offset_deg):
    with pytest.raises(MeasureError, match=f"quadrant {quadrant}"):
        known_curve().vc_for(quadrant, offset_deg * DEGREE)


def test_plan_places_lock_and_start():
    setting = loop.plan(known_curve())
    assert setting.period == CYCLE
    assert setting.reference_delay == pytest.approx(BOUNDARY + 15 * DEGREE, abs=1e-3 * PS)

    # Start 60 degrees before lock in quadrant 0, relock 30 degrees before it
    assert setting.vc_start == pytest.approx(87.5e-3, abs=1e-6)
    assert setting.vc_lock == pytest.approx((200 - 5 / 14 * 50) * 1e-3, abs=1e-6)
    assert setting.vc_relock == pytest.approx((150 + 10 / 13 * 50) * 1e-3, abs=1e-6)


@pytest.mark.parametrize("wrapped", [False, True], ids=["unwrapped", "wrapped"])
def test_curve_steepest_between_levels(wrapped):
    vc, delay = known_curve(wrapped).steepest(0)
    assert vc == pytest.approx(37.5e-3, abs=1e-9)
    assert float(curve.wrap(delay - BOUNDARY, CYCLE)) == pytest.approx(-68.5 * DEGREE, abs=1e-3 * PS)


def test_plan_places_middle_at_steepest_point():
    setting = loop.plan(known_curve())
    assert setting.vc_middle == pytest.approx(37.5e-3, abs=1e-9)
    assert setting.middle_delay == pytest.approx(BOUNDARY - 68.5 * DEGREE, abs=1e-3 * PS)
    acquire, step, middle = loop.runs(setting)
    assert acquire.steps == ()
    assert step.steps == ((loop.STEP_CYCLE, pytest.approx(-30 * DEGREE)),)
    assert middle.steps == ()
    assert middle.vc_preset == setting.vc_middle
    assert acquire.vc_preset == setting.vc_start
    assert not acquire.in_lock and not middle.in_lock

    # The step run starts in lock past the boundary, in quadrant 1
    assert step.vc_preset == setting.vc_lock
    assert step.in_lock
    assert step.reference_delay == acquire.reference_delay
    assert acquire.end_cycle - loop.SETTLED_CYCLES > 0
    assert step.end_cycle > step.step_cycle


@pytest.mark.parametrize("value, expected", [
    (CYCLE / 2 + 10 * PS, -CYCLE / 2 + 10 * PS),
    (-CYCLE / 2 - 10 * PS, CYCLE / 2 - 10 * PS),
    (CYCLE + 5 * PS, 5 * PS),
    (-CYCLE - 5 * PS, -5 * PS),
    (3 * CYCLE - 20 * PS, -20 * PS),
    (100 * PS, 100 * PS),
])
def test_wrap_across_period(value, expected):
    assert float(curve.wrap(value, CYCLE)) == pytest.approx(expected, abs=1e-6 * PS)


def test_wrap_array():
    values = numpy.array([-CYCLE + 1 * PS, 0.0, CYCLE - 1 * PS])
    assert curve.wrap(values, CYCLE) == pytest.approx([1 * PS, 0.0, -1 * PS], abs=1e-6 * PS)


# Curve reduction

SETTLING_GARBAGE = 25 * PS


def curve_table(boundary, flat_from_level=None, faint_until_level=None, power_up_shift=0.0, alternate=0.0):
    schedule = [(0, vc) for vc in LEVELS] + [(1, vc) for vc in LEVELS]
    dwell = curve.CYCLES_PER_LEVEL * CYCLE
    stop = curve.POWER_UP + len(schedule) * dwell
    time = grid(stop)
    planted = boundary + numpy.concatenate((RELATIVE_Q0_DEG, RELATIVE_Q1_DEG)) * DEGREE

    # Give each ckin edge the delay of its level, off the curve while the level settles
    ckin = 100 * PS + CYCLE * numpy.arange(int(stop / CYCLE) + 1)
    level = numpy.clip(numpy.floor((ckin - curve.POWER_UP) / dwell).astype(int), 0, len(schedule) - 1)
    cycle_in_level = numpy.floor((ckin - curve.POWER_UP - level * dwell) / CYCLE).astype(int)
    delay = planted[level]
    settling = (ckin > curve.POWER_UP) & (level > 0) & (cycle_in_level < 3)
    midway = (planted[level - 1] + planted[level]) / 2 + SETTLING_GARBAGE
    delay = numpy.where(settling, midway, delay)

    # Move the output during the power-up, off its first level
    delay = numpy.where(ckin < curve.POWER_UP - 5 * CYCLE, delay + power_up_shift, delay)

    # Move every other output edge early and the rest late
    delay = delay + numpy.where(numpy.arange(len(ckin)) % 2 == 0, alternate, -alternate)

    ckin_p, ckin_n = clock_pair(time, ckin, 0.5)
    ckout_p, ckout_n = clock_pair(time, ckin + delay, 0.5)

    # Shrink the output to a few millivolts until a chosen level, as before the clock path starts
    if faint_until_level is not None:
        faint = time < curve.POWER_UP + faint_until_level * dwell
        ckout_p[faint] = COMMON + (ckout_p[faint] - COMMON) / 100
        ckout_n[faint] = COMMON + (ckout_n[faint] - COMMON) / 100

    # Hold the output still from a chosen level on
    if flat_from_level is not None:
        still = time >= curve.POWER_UP + flat_from_level * dwell
        ckout_p[still], ckout_n[still] = COMMON - SWING / 2, COMMON + SWING / 2

    table = {"time": time, "v(ckin_p)": ckin_p, "v(ckin_n)": ckin_n, "v(ckout_p)": ckout_p, "v(ckout_n)": ckout_n}
    return table, schedule, dwell, planted


@pytest.mark.parametrize("boundary", [265 * PS, 400 * PS, 100 * PS], ids=["half_period", "past_period", "before_ckin"])
def test_reduce_known_curve(boundary):
    table, schedule, dwell, planted = curve_table(boundary)
    shape = curve._reduce(table, schedule, dwell, CYCLE)
    half = len(LEVELS)

    assert shape.period == CYCLE
    assert shape.vc == pytest.approx(LEVELS, abs=1e-12)
    assert float(curve.wrap(shape.boundary - boundary, CYCLE)) == pytest.approx(0.0, abs=0.05 * PS)

    # Compare each quadrant against the boundary, where the period drops out
    assert shape.past_boundary(shape.delay_q0) == pytest.approx(RELATIVE_Q0_DEG * DEGREE, abs=0.05 * PS)
    assert shape.past_boundary(shape.delay_q1) == pytest.approx(RELATIVE_Q1_DEG * DEGREE, abs=0.05 * PS)

    # Check that both quadrants come out continuous, without a period jump
    assert numpy.diff(shape.delay_q0) == pytest.approx(numpy.diff(planted[:half]), abs=0.05 * PS)
    assert shape.delay_q1 - shape.boundary == pytest.approx(planted[half:] - planted[half - 1], abs=0.05 * PS)


def test_reduce_level_across_half_period():
    # Level 4 lies 1.2 ps before half a period, so its edges wrap to both ends of the skew range
    table, schedule, dwell, planted = curve_table(265 * PS, alternate=2 * PS)
    shape = curve._reduce(table, schedule, dwell, CYCLE)
    assert float(curve.wrap(planted[4], CYCLE)) == pytest.approx(CYCLE / 2 - 1.2 * PS, abs=0.05 * PS)
    assert shape.delay_q0[4] - shape.delay_q0[3] == pytest.approx(planted[4] - planted[3], abs=0.05 * PS)
    assert shape.past_boundary(shape.delay_q0) == pytest.approx(RELATIVE_Q0_DEG * DEGREE, abs=0.05 * PS)


def test_reduce_fails_without_output_edges():
    table, schedule, dwell, _ = curve_table(265 * PS, flat_from_level=5)
    with pytest.raises(MeasureError, match="curve level 5"):
        curve._reduce(table, schedule, dwell, CYCLE)


def test_reduce_fails_on_faint_output():
    table, schedule, dwell, _ = curve_table(265 * PS, faint_until_level=2)
    with pytest.raises(MeasureError, match="no full output swing at curve level 0"):
        curve._reduce(table, schedule, dwell, CYCLE)


@pytest.mark.parametrize("shift_ps", [5.0, -5.0])
def test_reduce_fails_when_power_up_still_drifting(shift_ps):
    table, schedule, dwell, _ = curve_table(265 * PS, power_up_shift=shift_ps * PS)
    with pytest.raises(MeasureError, match=f"moved {-shift_ps:.1f} ps in the last 10 ns of the power-up"):
        curve._reduce(table, schedule, dwell, CYCLE)


@pytest.mark.parametrize("shift_ps", [1.0, -1.0])
def test_reduce_takes_small_power_up_drift(shift_ps):
    table, schedule, dwell, planted = curve_table(265 * PS, power_up_shift=shift_ps * PS)
    shape = curve._reduce(table, schedule, dwell, CYCLE)
    assert float(curve.wrap(shape.delay_q0[0] - planted[0], CYCLE)) == pytest.approx(0.0, abs=0.05 * PS)


def test_reduce_empty_table_fails():
    table, schedule, dwell, _ = curve_table(265 * PS)
    empty = {name: numpy.array([]) for name in table}
    with pytest.raises(MeasureError):
        curve._reduce(empty, schedule, dwell, CYCLE)


@pytest.mark.parametrize("column", ["time", "v(ckin_p)", "v(ckin_n)", "v(ckout_p)", "v(ckout_n)"])
def test_reduce_missing_column_fails(column):
    table, schedule, dwell, _ = curve_table(265 * PS)
    del table[column]
    with pytest.raises((KeyError, MeasureError)):
        curve._reduce(table, schedule, dwell, CYCLE)


@pytest.mark.parametrize("column", ["time", "v(ckin_p)", "v(ckin_n)", "v(ckout_p)", "v(ckout_n)"])
def test_reduce_nan_fails(column):
    table, schedule, dwell, _ = curve_table(265 * PS)
    table[column][len(table["time"]) // 2] = numpy.nan
    with pytest.raises(MeasureError):
        curve._reduce(table, schedule, dwell, CYCLE)


# Netlist walk for headroom

def circuits(name):
    return headroom.parse_subcircuits((CASES / name).read_text())


def test_parse_subcircuits_ports_and_instances():
    found = circuits("levels.sp")
    assert set(found) == {"pair", "stage", "cowmix"}
    assert found["pair"][0] == ["in_p", "in_n", "out_p", "out_n", "ib", "vcc", "gnd"]
    assert found["stage"][0] == ["ck_p", "ck_n", "q_p", "q_n", "ib", "vcc", "gnd"]
    assert len(found["cowmix"][0]) == len(netlist.TOP_PORTS)
    assert found["cowmix"][0][-3:] == ["vcc", "vdd", "gnd"]

    # Join continuation lines into one instance
    pair_lines = {tokens[0]: tokens for tokens in found["pair"][1]}
    assert set(pair_lines) == {"xq1", "xq2", "xr1", "xr2", "xm1"}
    assert pair_lines["xq2"] == ["xq2", "out_p", "in_n", "tail", "gnd", "npn13g2", "nx=1"]
    assert [tokens[0] for tokens in found["cowmix"][1]] == ["xq1", "xa", "xc", "xw_midp"]
    assert found["cowmix"][1][2][-1] == "stage"


def test_npn_terminals_node_names():
    devices = headroom.npn_terminals(circuits("levels.sp"), "cowmix", "xtop")
    expected = [
        ("xtop.xq1", "vcc_ip", "vbg", "xtop.ib0"),
        ("xtop.xa.xq1", "vcc_ip", "ckin_p", "xtop.xa.f_p"),
        ("xtop.xa.xq2", "vcc_ip", "ckin_n", "xtop.xa.f_n"),
        ("xtop.xa.xq3", "xtop.xa.ref", "xtop.xa.ref", "0"),
        ("xtop.xa.xb.xq1", "xtop.mid_n", "xtop.xa.f_p", "xtop.xa.xb.tail"),
        ("xtop.xa.xb.xq2", "xtop.mid_p", "xtop.xa.f_n", "xtop.xa.xb.tail"),
        ("xtop.xc.xq1", "vcc_ip", "xtop.mid_p", "xtop.xc.f_p"),
        ("xtop.xc.xq2", "vcc_ip", "xtop.mid_n", "xtop.xc.f_n"),
        ("xtop.xc.xq3", "xtop.xc.ref", "xtop.xc.ref", "0"),
        ("xtop.xc.xb.xq1", "ckout_n", "xtop.xc.f_p", "xtop.xc.xb.tail"),
        ("xtop.xc.xb.xq2", "ckout_p", "xtop.xc.f_n", "xtop.xc.xb.tail"),
    ]
    assert sorted(devices) == sorted(expected)


def test_npn_terminals_inner_port_mismatch_raises():
    with pytest.raises(spice.SpiceError, match="xb in stage"):
        headroom.npn_terminals(circuits("inner_port_mismatch.sp"), "cowmix", "xtop")


def test_npn_terminals_top_port_mismatch_raises():
    with pytest.raises(spice.SpiceError):
        headroom.npn_terminals(circuits("top_port_mismatch.sp"), "cowmix", "xtop")


def test_parse_subcircuits_stray_ends_raises():
    with pytest.raises(spice.SpiceError, match=".ends"):
        headroom.parse_subcircuits("* stray end\nXQ1 c b e gnd npn13G2\n.ends pair\n")


# State at the step and the response after it, for the model comparison

def test_step_state_reads_the_logic_cycle_before_the_step():
    table = loop_table()
    t_step = STEP_CYCLE * CYCLE
    vc, quadrant, skew, turbo, locked = loop.step_state(table, t_step, CYCLE, THRESHOLD)

    # vc is 0.1 sin(t / stop) differential, averaged over the 32 bus cycles before the step
    span = numpy.linspace(t_step - 32 * CYCLE, t_step, 2001)
    expected = numpy.mean(0.1 * numpy.sin(span / (RUN_CYCLES * CYCLE)))
    print(f"step state: vc {vc * 1e3:.3f} mV against {expected * 1e3:.3f} mV, skew {skew / PS:.2f} ps")
    assert vc == pytest.approx(expected, abs=0.2e-3)

    # The triangle averages to zero over whole periods, which leaves the static offset
    assert skew == pytest.approx(OFFSET, abs=0.2 * PS)
    assert quadrant == 1
    assert turbo is False
    assert locked is True


def test_step_state_reads_gear_and_flag_at_the_step():
    table = loop_table(lock=(), turbo=((RELEASE_CYCLE * CYCLE, VDD_LOGIC),))
    _, _, _, turbo, locked = loop.step_state(table, STEP_CYCLE * CYCLE, CYCLE, THRESHOLD)
    assert turbo is True
    assert locked is False


def test_step_state_fails_when_the_quadrant_moves_before_the_step():
    table = loop_table(swaps=((90, "v(sel_i)"), (STEP_CYCLE - 5, "v(sel_q)")))
    with pytest.raises(MeasureError):
        loop.step_state(table, STEP_CYCLE * CYCLE, CYCLE, THRESHOLD)


@pytest.mark.parametrize("column", ["v(vc_p)", "v(ckout_p)", "v(sel_q)"])
def test_step_state_fails_on_nan(column):
    table = loop_table()
    table[column] = table[column].copy()
    table[column][len(table["time"]) // 2] = numpy.nan
    with pytest.raises(MeasureError):
        loop.step_state(table, STEP_CYCLE * CYCLE, CYCLE, THRESHOLD)


def test_step_traces_follow_the_step_and_the_swap():
    table = loop_table()
    t_step = STEP_CYCLE * CYCLE
    skews, quadrants = loop.step_traces(table, t_step, CYCLE, THRESHOLD)
    assert len(skews) == RUN_CYCLES - STEP_CYCLE
    assert skews[0] == pytest.approx(30 * DEGREE + OFFSET + triangle(STEP_CYCLE, DITHER), abs=0.2 * PS)

    # sel_i falls at bus cycle 760, so quadrant 1 turns back into quadrant 0
    swap = 760 - STEP_CYCLE
    assert (quadrants[: swap - 1] == 1).all()
    assert (quadrants[swap + 1 :] == 0).all()

    # sel_q rising there instead turns it into quadrant 2
    table = loop_table(swaps=(LOAD, (760, "v(sel_q)")))
    _, quadrants = loop.step_traces(table, t_step, CYCLE, THRESHOLD)
    assert (quadrants[: swap - 1] == 1).all()
    assert (quadrants[swap + 1 :] == 2).all()


@pytest.mark.parametrize("sel_i, sel_q, quadrant", [(0, 0, 0), (1, 0, 1), (1, 1, 2), (0, 1, 3)])
def test_quadrant_numbering_matches_the_model(sel_i, sel_q, quadrant):
    time = numpy.array([0.0, 1e-9])
    table = {
        "time": time,
        "v(sel_i)": numpy.full(2, sel_i * VDD_LOGIC),
        "v(sel_q)": numpy.full(2, sel_q * VDD_LOGIC),
    }
    assert (loop.quadrant_at(table, time, THRESHOLD) == quadrant).all()


def test_step_traces_fail_on_a_missing_output_edge():
    table = loop_table()
    time = table["time"]

    # Hold the output high over one bus cycle after the step, so one rising edge is lost
    gap = (time > (STEP_CYCLE + 40.2) * CYCLE) & (time < (STEP_CYCLE + 41.6) * CYCLE)
    for name, level in (("v(ckout_p)", COMMON + SWING / 2), ("v(ckout_n)", COMMON - SWING / 2)):
        table[name] = table[name].copy()
        table[name][gap] = level
    with pytest.raises(MeasureError):
        loop.step_traces(table, STEP_CYCLE * CYCLE, CYCLE, THRESHOLD)


def test_loop_deck_takes_the_run_settings(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=2.5\n.param vdd_logic=1.2\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    job = loop.Run("step", CYCLE, 123e-12, -0.05, 1850, 700, in_lock=True)
    deck = netlist.bench_deck(loop.DECK, loop.deck_settings(job))
    print(deck[:400])
    lines = deck.splitlines()
    assert lines[0].startswith("* loop")
    assert ".param vdd_logic=1.2" in lines and "* cells" in lines
    assert ".param delay = 1.23e-10" in lines
    assert ".param vc = -0.05" in lines
    assert f".param shift = {-loop.STEP_DEG / 360 * CYCLE:.9g}" in lines
    assert ".param step_cycle = 700" in lines and ".param stop_cycles = 1850" in lines
    assert not any("$ROOT" in line for line in lines)
    assert {".ic v(vc_p)={vc / 2}", ".ic v(xtop.xcp.xc1.1)={vc / 2}", ".ic v(vc_n)={-vc / 2}"} <= set(lines)


def test_bench_deck_refuses_an_unknown_or_doubled_setting(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    (tmp_path / "header.spice").write_text("* tt\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    deck = tmp_path / "bench.sp"
    deck.write_text("* bench\n.param a = 1\n.param a = 2\n.param b = 3\n.include $HOME/x.sp\n")
    with pytest.raises(spice.SpiceError):
        netlist.bench_deck(deck, {"a": 1.0})
    with pytest.raises(spice.SpiceError):
        netlist.bench_deck(deck, {"c": 1.0})
    with pytest.raises(spice.SpiceError):
        netlist.bench_deck(deck, {"b": 1.0})
    with pytest.raises(spice.SpiceError):
        netlist.bench_deck(tmp_path / "missing.sp", {})
