# Quadrant swap step measure

import shutil
import subprocess

import numpy
import pytest

from cowmix import quadrant
from cowmix.measure import MeasureError

PS = 1e-12
CYCLE = 1 / 2.4e9
EDGE = 40 * PS
LOGIC_EDGE = 30 * PS
SWING = 0.3
VDD_LOGIC = 1.2
THRESHOLD = VDD_LOGIC / 2
DELAY = 150 * PS
DRIFT = 0.02 * PS
SAMPLES_PER_CYCLE = 50


def trapezoid(time, rising):
    # Draw a differential clock that is low while stopped and crosses zero on each edge
    corners_t, corners_v = [time[0]], [-SWING]
    for start in rising:
        fall = start + CYCLE / 2
        corners_t += [start - EDGE / 2, start + EDGE / 2, fall - EDGE / 2, fall + EDGE / 2]
        corners_v += [-SWING, SWING, SWING, -SWING]
    corners_t.append(time[-1])
    corners_v.append(-SWING)
    return numpy.interp(time, corners_t, corners_v)


def logic(time, toggles):
    # Toggle a logic level at each time, with a straight edge
    level = numpy.zeros_like(time)
    state = 0.0
    for when in toggles:
        ramp = numpy.clip((time - when) / LOGIC_EDGE + 0.5, 0.0, 1.0)
        level = numpy.where(time >= when - LOGIC_EDGE / 2, state + (1 - 2 * state) * ramp, level)
        state = 1.0 - state
    return level * VDD_LOGIC


def bench(swaps, steps_ps, selects, alternation_ps=0.0):
    """A run with the clock on around each swap and a planted step at each."""
    windows = [(swap - 20 * CYCLE, swap + 16 * CYCLE) for swap in swaps]
    stop = swaps[-1] + 40 * CYCLE
    time = numpy.linspace(0.0, stop, round(stop / CYCLE * SAMPLES_PER_CYCLE) + 1)

    # Keep whole bus cycles inside the windows
    clock = numpy.arange(1, round(stop / CYCLE)) * CYCLE
    running = numpy.zeros(clock.size, dtype=bool)
    for start, end in windows:
        running |= (clock >= start) & (clock <= end)
    clock = clock[running]

    # Place each output edge by the drift and the steps so far
    offset = numpy.zeros(clock.size)
    for swap, step in zip(swaps, steps_ps):
        offset += numpy.where(clock > swap, step * PS, 0.0)
    parity = 1.0 - 2.0 * (numpy.round(clock / CYCLE) % 2)
    output = clock + DELAY + DRIFT * numpy.arange(clock.size) + offset + alternation_ps * PS * parity

    sel_i = logic(time, [swap for swap, select in zip(swaps, selects) if select == "i"])
    sel_q = logic(time, [swap for swap, select in zip(swaps, selects) if select == "q"])
    out = trapezoid(time, output)
    ck = trapezoid(time, clock)
    return time, out / 2, -out / 2, ck / 2 + 2.35, -ck / 2 + 2.35, sel_i, sel_q


def measure(table, expected):
    return quadrant.steps(*table, THRESHOLD, expected=expected)


@pytest.mark.parametrize("alternation_ps", [0.0, 1.0])
def test_known_steps(alternation_ps):
    swaps = [(100 + 80 * k) * CYCLE + 0.3 * CYCLE for k in range(4)]
    planted = [1.0, -0.5, 3.0, 0.8]
    table = bench(swaps, planted, quadrant.EXPECTED, alternation_ps)
    print("measuring four planted steps", flush=True)
    found = measure(table, quadrant.EXPECTED) / PS
    assert found == pytest.approx(planted, abs=0.05)
    assert quadrant.worst(found) == pytest.approx(3.0, abs=0.05)


def test_edges_half_a_period_from_the_swap():
    # The rise and fall edges of J straddle the half-period point after each swap
    swaps = [200 * CYCLE + DELAY - 0.5 * CYCLE, 300 * CYCLE + DELAY - 0.5 * CYCLE]
    table = bench(swaps, [1.0, -2.0], ["i", "q"], alternation_ps=1.0)
    print("steps with edges half a period from the swap", flush=True)
    found = measure(table, ("i", "q")) / PS
    assert found == pytest.approx([1.0, -2.0], abs=0.05)


@pytest.mark.parametrize("planted", [[1.0, 3.0], [3.0, 1.0], [-3.0, 1.0], [1.0, -3.0]])
def test_worst_in_both_orders(planted):
    swaps = [200 * CYCLE + 0.3 * CYCLE, 300 * CYCLE + 0.3 * CYCLE]
    table = bench(swaps, planted, ["i", "q"])
    found = measure(table, ("i", "q")) / PS
    assert found == pytest.approx(planted, abs=0.05)
    assert quadrant.worst(found) == pytest.approx(3.0, abs=0.05)


def test_missing_swap_fails():
    swaps = [(100 + 80 * k) * CYCLE + 0.3 * CYCLE for k in range(3)]
    table = bench(swaps, [1.0] * 3, quadrant.EXPECTED[:3])
    with pytest.raises(MeasureError, match="do not match"):
        measure(table, quadrant.EXPECTED)


def test_swapped_select_fails():
    swaps = [200 * CYCLE + 0.3 * CYCLE, 300 * CYCLE + 0.3 * CYCLE]
    table = bench(swaps, [1.0, 1.0], ["q", "i"])
    with pytest.raises(MeasureError, match="do not match"):
        measure(table, ("i", "q"))


def test_no_swap_fails():
    swaps = [200 * CYCLE + 0.3 * CYCLE]
    time, out_p, out_n, ck_p, ck_n, sel_i, sel_q = bench(swaps, [1.0], ["i"])
    with pytest.raises(MeasureError, match="none"):
        quadrant.steps(time, out_p, out_n, ck_p, ck_n, numpy.zeros_like(time), sel_q, THRESHOLD,
                       expected=("i",))


def test_short_window_fails():
    # A swap with the clock stopped right after it has no edges to fit
    swaps = [200 * CYCLE + 0.3 * CYCLE]
    time, out_p, out_n, ck_p, ck_n, sel_i, sel_q = bench(swaps, [1.0], ["i"])
    late = time > swaps[0] + 2 * CYCLE
    out_p = numpy.where(late, -SWING / 2, out_p)
    out_n = numpy.where(late, SWING / 2, out_n)
    with pytest.raises(MeasureError, match="fewer than"):
        quadrant.steps(time, out_p, out_n, ck_p, ck_n, sel_i, sel_q, THRESHOLD, expected=("i",))


def test_garbled_input_fails():
    swaps = [200 * CYCLE + 0.3 * CYCLE]
    time, out_p, out_n, ck_p, ck_n, sel_i, sel_q = bench(swaps, [1.0], ["i"])
    out_p[len(out_p) // 2] = numpy.nan
    with pytest.raises(MeasureError):
        quadrant.steps(time, out_p, out_n, ck_p, ck_n, sel_i, sel_q, THRESHOLD, expected=("i",))
    with pytest.raises(MeasureError):
        quadrant.worst([])


def test_wrapper_compiles(tmp_path):
    # Build the bench logic against the FSM as it stands in rtl/
    root = quadrant.pathlib.Path(__file__).resolve().parent.parent
    compiler = shutil.which("iverilog")
    if compiler is None:
        pytest.fail("iverilog is not on PATH")
    sources = [root / "benches" / "quadrant.sv", root / "rtl" / "phase_fsm.sv"]
    print("compiling", *sources, flush=True)
    result = subprocess.run([compiler, "-g2012", "-s", "quadrant_cosim", "-o", tmp_path / "quadrant.vvp", *sources],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def weight_bench(shares_pct):
    """Slot currents with a given share of X before each swap and a ripple at the clock rate."""
    swaps = [(40 + 20 * k) * CYCLE for k in range(len(shares_pct))]
    time = numpy.linspace(0.0, swaps[-1] + 20 * CYCLE, 200 * (len(shares_pct) + 3) * 20 + 1)
    share = numpy.full_like(time, 50.0)
    for swap, value in zip(swaps, shares_pct):
        share = numpy.where(time > swap - 10 * CYCLE, value, share)
    tail = 400e-6
    ripple = 150e-6 * numpy.sin(2 * numpy.pi * time / CYCLE)
    ix = tail * share / 100 + ripple
    iy = tail * (1 - share / 100) - ripple
    return time, ix, iy, swaps


@pytest.mark.parametrize("shares", [[0.1, 30.0], [30.0, 0.1]])
def test_weight_in_both_orders(shares):
    time, ix, iy, swaps = weight_bench(shares)
    print("measuring weights", shares, flush=True)
    found = quadrant.weights(time, ix, iy, [(swaps[0], "i"), (swaps[1], "i")], CYCLE)
    assert found == pytest.approx(shares, abs=0.01)


def test_weight_of_q_slot():
    time, ix, iy, swaps = weight_bench([97.0, 2.0])
    found = quadrant.weights(time, ix, iy, [(swaps[0], "q"), (swaps[1], "i")], CYCLE)
    assert found == pytest.approx([3.0, 2.0], abs=0.01)


def test_weight_without_current_fails():
    time, ix, iy, swaps = weight_bench([0.1, 30.0])
    dead = time > swaps[1] - 10 * CYCLE
    ix = numpy.where(dead, 0.0, ix)
    iy = numpy.where(dead, 0.0, iy)
    with pytest.raises(MeasureError, match="undefined"):
        quadrant.weights(time, ix, iy, [(swaps[0], "i"), (swaps[1], "i")], CYCLE)


def test_weight_garbled_fails():
    time, ix, iy, swaps = weight_bench([0.1])
    iy[numpy.searchsorted(time, swaps[0] - CYCLE)] = numpy.nan
    with pytest.raises(MeasureError):
        quadrant.weights(time, ix, iy, [(swaps[0], "i")], CYCLE)
    with pytest.raises(MeasureError, match="no time points"):
        quadrant.weights(time[:1], ix[:1], iy[:1], [(swaps[0], "i")], CYCLE)


@pytest.mark.parametrize("sense", [1, -1])
def test_signed_steps_forward(sense):
    print("orienting forward steps, sense", sense, flush=True)
    oriented, largest, backward = quadrant.signed([sense * 0.4 * PS, sense * 1.2 * PS], sense)
    assert oriented / PS == pytest.approx([0.4, 1.2])
    assert largest / PS == pytest.approx(1.2)
    assert backward == []


@pytest.mark.parametrize("found, sense, expected", [([0.4, -1.2], 1, [1]), ([-1.2, 0.4], 1, [0]),
                                                    ([0.4, -1.2], -1, [0]), ([-0.05, -1.2], -1, [])])
def test_backward_step_withholds_figure(found, sense, expected):
    print("a backward step in", found, flush=True)
    oriented, largest, backward = quadrant.signed(numpy.array(found) * PS, sense)
    assert backward == expected
    assert (largest is None) == bool(expected)


@pytest.mark.parametrize("found", [[1.0, 3.0], [3.0, 1.0]])
def test_signed_worst_in_both_orders(found):
    _, largest, _ = quadrant.signed(numpy.array(found) * PS, 1)
    assert largest / PS == pytest.approx(3.0)


def half_rate(swaps, travel, stop):
    """I edges every two periods and J edges that turn by the given travel between swaps."""
    i_edges = numpy.arange(1, round(stop / (2 * CYCLE))) * 2 * CYCLE + 7 * PS
    delay = numpy.full(i_edges.size, 100 * PS)
    for swap in swaps[:-1]:
        delay += numpy.where(i_edges > swap + 12 * CYCLE, travel, 0.0)
    return i_edges + delay, i_edges


@pytest.mark.parametrize("travel, sense", [(CYCLE / 2, 1), (-CYCLE / 2, -1), (0.45 * CYCLE, 1)])
def test_direction_known(travel, sense):
    swaps = [((100 + 80 * k) * CYCLE, "i") for k in range(4)]
    j_edges, i_edges = half_rate([swap for swap, _ in swaps], travel, 500 * CYCLE)
    print("direction for a travel of", travel / PS, "ps", flush=True)
    assert quadrant.direction(swaps, j_edges, i_edges, CYCLE) == sense


def test_direction_without_travel_fails():
    swaps = [((100 + 80 * k) * CYCLE, "i") for k in range(4)]
    j_edges, i_edges = half_rate([swap for swap, _ in swaps], 0.05 * CYCLE, 500 * CYCLE)
    with pytest.raises(MeasureError, match="quarter"):
        quadrant.direction(swaps, j_edges, i_edges, CYCLE)


def test_direction_that_turns_fails():
    swaps = [((100 + 80 * k) * CYCLE, "i") for k in range(3)]
    j_edges, i_edges = half_rate([swap for swap, _ in swaps[:2]], CYCLE / 2, 500 * CYCLE)
    late = j_edges > swaps[1][0] + 12 * CYCLE
    j_edges = numpy.where(late, j_edges - CYCLE / 2, j_edges)
    with pytest.raises(MeasureError, match="changes direction"):
        quadrant.direction(swaps, j_edges, i_edges, CYCLE)


def test_direction_missing_edges_fails():
    swaps = [((100 + 80 * k) * CYCLE, "i") for k in range(2)]
    j_edges, i_edges = half_rate([swap for swap, _ in swaps], CYCLE / 2, 300 * CYCLE)
    j_edges = j_edges[j_edges < swaps[1][0] - 20 * CYCLE]
    with pytest.raises(MeasureError, match="no J edge"):
        quadrant.direction(swaps, j_edges, i_edges, CYCLE)
    with pytest.raises(MeasureError, match="two swaps"):
        quadrant.direction(swaps[:1], j_edges, i_edges, CYCLE)


def test_held_at_limit():
    time = numpy.linspace(0.0, 200e-9, 20001)
    swaps = [(50e-9, "i"), (150e-9, "q")]
    flat = numpy.where(time < 100e-9, 0.300, -0.305)
    print("vc held at the limit", flush=True)
    found = quadrant.held_at_limit(time, flat, swaps, CYCLE)
    assert [level for level, _ in found] == pytest.approx([0.300, -0.305], abs=1e-6)
    moving = flat + numpy.where(time > 100e-9, -5e6 * (time - 100e-9), 0.0)
    with pytest.raises(MeasureError, match="not held"):
        quadrant.held_at_limit(time, moving, swaps, CYCLE)


def test_meeting_known():
    levels = [0.16, 0.17, 0.18, 0.19]
    found = [value * PS for value in (1.0, 0.5, -0.5, -1.0)]
    print("meeting point", flush=True)
    level, weight, changes, met = quadrant.meeting(levels, found, [0.4, 0.2, 0.1, 0.05])
    assert level == pytest.approx(0.175)
    assert weight == pytest.approx((0.2 * 0.1) ** 0.5)
    assert changes == 1
    assert met


def test_meeting_uneven_steps():
    # Three quarters of the way from the second level to the third
    level, weight, _, met = quadrant.meeting([0.16, 0.17, 0.18], [2.0 * PS, 0.75 * PS, -0.25 * PS], [0.4, 0.2, 0.1])
    assert met
    assert level == pytest.approx(0.1775)
    assert weight == pytest.approx(0.2 * 0.5 ** 0.75)


def test_meeting_beyond_levels_gives_bound():
    # Every level forward: the deepest level bounds the meeting point
    print("curves that do not meet", flush=True)
    level, weight, changes, met = quadrant.meeting([0.16, 0.17, 0.18], [2.0 * PS, 1.0 * PS, 0.5 * PS],
                                                   [0.4, 0.2, 0.1])
    assert (level, weight, changes, met) == (pytest.approx(0.18), pytest.approx(0.1), 0, False)
    level, _, changes, met = quadrant.meeting([-0.16, -0.17, -0.18], [2.0 * PS, 0.5 * PS, 1.0 * PS],
                                              [0.4, 0.2, 0.1])
    assert (level, changes, met) == (pytest.approx(-0.18), 0, False)


def test_meeting_first_level_backward_fails():
    with pytest.raises(MeasureError, match="meet above"):
        quadrant.meeting([0.16, 0.17, 0.18], [-0.1 * PS, -1.0 * PS, -1.5 * PS], [0.4, 0.2, 0.1])


def test_meeting_garbled_fails():
    with pytest.raises(MeasureError, match="deeper one after another"):
        quadrant.meeting([0.17, 0.16, 0.18], [1.0 * PS, -1.0 * PS, -2.0 * PS], [0.4, 0.2, 0.1])
    with pytest.raises(MeasureError, match="must match"):
        quadrant.meeting([0.16, 0.17], [1.0 * PS], [0.4, 0.2])
    with pytest.raises(MeasureError):
        quadrant.meeting([0.16, numpy.nan], [1.0 * PS, -1.0 * PS], [0.4, 0.2])


@pytest.mark.parametrize("hi_first, lo_first, sense", [(0.5, -0.9, 1), (-0.5, 0.9, -1), (-0.07, -1.37, 1),
                                                       (1.37, 0.07, 1), (0.07, 1.37, -1)])
def test_forward_sense(hi_first, lo_first, sense):
    print("forward sense from", hi_first, lo_first, flush=True)
    assert quadrant.forward_sense(hi_first * PS, lo_first * PS) == sense


def test_forward_sense_undefined_fails():
    with pytest.raises(MeasureError, match="no forward sign"):
        quadrant.forward_sense(0.4 * PS, 0.4 * PS)
    with pytest.raises(MeasureError, match="not finite"):
        quadrant.forward_sense(numpy.nan, 0.4 * PS)


def test_assert_point_after_release():
    time = numpy.linspace(0.0, 400e-9, 40001)
    vc = numpy.interp(time, [0.0, 50e-9, 350e-9], [0.12, 0.12, 0.21])
    # Flag high from the supply ramp, released at 30 ns, asserted again where vc passes 0.171 V
    flag = numpy.where((time < 30e-9) | (vc > 0.171), 1.2, 0.0)
    print("assert point after the start-up flag", flush=True)
    moment, level = quadrant.assert_point(time, vc, flag, 0.6, 0.0, 400e-9, +1)
    assert level == pytest.approx(0.171, abs=1e-4)
    stuck = numpy.full_like(time, 1.2)
    with pytest.raises(MeasureError, match="never seen released"):
        quadrant.assert_point(time, vc, stuck, 0.6, 0.0, 400e-9, +1)
    with pytest.raises(MeasureError, match="wrong side"):
        quadrant.assert_point(time, -vc, flag, 0.6, 0.0, 400e-9, +1)
