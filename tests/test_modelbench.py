# Model bench tests: step error, run lengths, lock summary, logic rules

import numpy
import pytest

from cowmix import model, modelbench
from cowmix.measure import MeasureError

PS = 1e-12
FREQUENCY = 2.4e9
STEP = 30 / 360 / FREQUENCY


# Step error

def response(cycles=1280, tau=120):
    return STEP * numpy.exp(-numpy.arange(cycles) / tau)


def held(cycles_held, cycles=1280, offset=0.0):
    return numpy.where(numpy.arange(cycles) < cycles_held, STEP, 0.0) + offset


def test_step_gaps_times_known_answer():
    gaps = modelbench.step_gaps(held(320), held(640), STEP)
    print(f"step gaps, model twice as slow: {gaps}")
    assert gaps["half"] == pytest.approx(100 * (672 - 352) / 352)
    assert gaps["settle"] == pytest.approx(100 * (672 - 352) / 352)
    assert gaps["trace"] == pytest.approx(100.0)
    assert gaps["mean"] == pytest.approx(0.0, abs=1e-9)
    gaps = modelbench.step_gaps(held(640), held(320), STEP)
    assert gaps["half"] == pytest.approx(100 * (672 - 352) / 672)
    assert modelbench.step_gaps(held(320), held(640), -STEP)["half"] == pytest.approx(100 * (672 - 352) / 352)


def test_step_gaps_settled_mean_known_answer():
    gaps = modelbench.step_gaps(held(320), held(320, offset=5 * PS), STEP)
    assert gaps["mean"] == pytest.approx(100 * 5 * PS / STEP)
    assert gaps["trace"] == pytest.approx(100 * 5 * PS / STEP)
    assert gaps["half"] == 0.0 and gaps["settle"] == 0.0


def test_step_gaps_time_the_model_against_the_transistors_level():
    # The loop waits at the boundary near half the step; a small shift of the model's
    # settled mean must not move its crossing by the whole wait
    cycles = numpy.arange(1280)
    transistor = numpy.where(cycles < 64, STEP, numpy.where(cycles < 576, 0.505 * STEP, 0.0))
    modelled = numpy.where(cycles < 576, transistor, 0.02 * STEP)
    gaps = modelbench.step_gaps(transistor, modelled, STEP)
    assert gaps["half"] == 0.0
    assert gaps["mean"] == pytest.approx(2.0)


def test_step_gaps_average_each_logic_cycle():
    transistor = held(320)
    dithered = transistor + numpy.where(numpy.arange(1280) % 2, 6 * PS, -6 * PS)
    assert modelbench.step_error_pct(dithered, transistor, STEP) == pytest.approx(0.0, abs=1e-9)
    bumped = transistor.copy()
    bumped[384:416] += 0.3 * STEP
    assert modelbench.step_error_pct(transistor, bumped, STEP) == pytest.approx(30.0)


def test_step_error_picks_the_largest_gap_in_both_orders():
    slower = modelbench.step_gaps(response(tau=120), response(tau=150), STEP)
    print(f"step gaps, model 25% slower: {slower}")
    assert slower["settle"] > slower["trace"]
    assert modelbench.step_error_pct(response(tau=120), response(tau=150), STEP) == pytest.approx(slower["settle"])
    transistor = held(320)
    bumped = transistor.copy()
    bumped[384:416] += 0.3 * STEP
    bumped[160:192] = STEP
    gaps = modelbench.step_gaps(transistor, bumped, STEP)
    assert gaps["trace"] > gaps["half"]
    assert modelbench.step_error_pct(transistor, bumped, STEP) == pytest.approx(gaps["trace"])


def test_step_error_swaps_must_match():
    skew = response()
    one_swap = numpy.where(numpy.arange(1280) < 150, 0, 1)
    assert modelbench.step_error_pct(skew, skew, STEP, one_swap, one_swap) == 0.0
    with pytest.raises(MeasureError):
        modelbench.step_error_pct(skew, skew, STEP, one_swap, numpy.zeros(1280))
    backward = numpy.where(numpy.arange(1280) < 150, 0, 3)
    with pytest.raises(MeasureError):
        modelbench.step_error_pct(skew, skew, STEP, one_swap, backward)


def test_step_error_bad_inputs_fail():
    skew = response()
    with pytest.raises(MeasureError):
        modelbench.step_error_pct(skew, skew[:-1], STEP)
    garbled = skew.copy()
    garbled[5] = numpy.nan
    with pytest.raises(MeasureError):
        modelbench.step_error_pct(garbled, skew, STEP)
    with pytest.raises(MeasureError):
        modelbench.step_error_pct(skew, skew, 0.0)
    with pytest.raises(MeasureError):
        modelbench.step_error_pct([], [], STEP)
    with pytest.raises(MeasureError):
        modelbench.step_error_pct(skew, skew, STEP, numpy.zeros(1280), None)
    with pytest.raises(MeasureError):
        modelbench.step_error_pct(skew[:100], skew[:100], STEP)
    restless = numpy.where(numpy.arange(1280) // 32 % 2, 20 * PS, -20 * PS)
    with pytest.raises(MeasureError):
        modelbench.step_error_pct(restless, restless, STEP)


def test_model_step_response_settles_on_the_step():
    parameters = model.TYPED["tt"]
    quadrant, vc = modelbench.state_at(parameters, 60.0)
    trace = modelbench.model_step_response(parameters, FREQUENCY, vc, quadrant, -parameters.detector_offset,
                                           -STEP, 1200)
    print(f"model step: first skew {trace.skew[0] * 1e12:.1f} ps, last {trace.skew[-1] * 1e12:.1f} ps")
    assert trace.skew.shape == (1200,)
    assert trace.skew[0] == pytest.approx(STEP - parameters.detector_offset, abs=2 * PS)
    assert abs(trace.skew[-1] + parameters.detector_offset) < 3 * PS


def test_model_error_against_its_own_response():
    parameters = model.TYPED["tt"]
    quadrant, vc = modelbench.state_at(parameters, 60.0)
    skew_before = -parameters.detector_offset
    trace = modelbench.model_step_response(parameters, FREQUENCY, vc, quadrant, skew_before, -STEP, 900)
    error = modelbench.model_error_pct(parameters, FREQUENCY, trace.skew, trace.quadrant, vc, quadrant,
                                       skew_before, -STEP)
    assert error == pytest.approx(0.0, abs=1e-9)
    late = numpy.concatenate([trace.skew[:1].repeat(40), trace.skew[:-40]])
    error = modelbench.model_error_pct(parameters, FREQUENCY, late, trace.quadrant, vc, quadrant, skew_before, -STEP)
    print(f"a response 40 cycles late gives {error:.1f}%")
    assert error > 20.0


# Run lengths and lock summary

def planted_trace(gear, runs, reversal, lock_edge=None, low=None, high=None, error=None):
    gear = numpy.array(gear, dtype=bool)
    gear = gear.reshape(-1, 1) if gear.ndim == 1 else gear
    size = gear.shape[1]
    lock_edge = numpy.array(lock_edge if lock_edge is not None else [-1] * size)
    if error is None:
        error = numpy.where(lock_edge > 0, 1 * PS, numpy.nan)
    return model.Trace(None, None, None, None, lock_edge,
                       numpy.zeros(size, dtype=bool), numpy.array(runs).reshape(-1, size), gear,
                       numpy.array(reversal, dtype=bool).reshape(-1, size), numpy.zeros(size),
                       numpy.array(low if low is not None else [0.0] * size),
                       numpy.array(high if high is not None else [0.0] * size), 1 / FREQUENCY,
                       numpy.array(error, dtype=float))


def test_run_after_turbo_exit():
    #         turbo then tracking at edge 3, a run of 4 before the next reversal, then a run of 6 later
    gear = [1, 1, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]
    runs = [0, 0, 0, 1, 2, 3, 4, 0, 1, 2, 3, 4, 5, 6]
    reversal = [0, 0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 0]
    assert modelbench.run_after_turbo_exit(planted_trace(gear, runs, reversal))[0] == 4


def test_lock_summary_picks_the_worst_and_checks_the_lock_point():
    offset = 2 * PS
    labels = ["a", "b", "c"]
    trace = planted_trace([[1, 1, 1]], [[0, 0, 0]], [[0, 0, 0]], lock_edge=[10, 30, 20],
                          low=[-3 * PS, -3 * PS, -3 * PS], high=[-1 * PS, -1 * PS, -1 * PS])
    result = modelbench.lock_summary(trace, offset, FREQUENCY, 4800, labels)
    edge_ns = 32 / FREQUENCY * 1e9
    assert result.worst_ns == pytest.approx(30 * edge_ns)
    assert result.worst_label == "b"
    trace.lock_edge = numpy.array([30, 10, 20])
    result = modelbench.lock_summary(trace, offset, FREQUENCY, 4800, labels)
    assert result.worst_label == "a" and result.all_locked

    # A flag raised while the output was 20 ps from lock is a false lock, wherever the run ends
    trace.lock_error = numpy.array([1 * PS, 20 * PS, 2 * PS])
    result = modelbench.lock_summary(trace, offset, FREQUENCY, 4800, labels)
    assert result.false_locks == 1 and result.false_label == "b" and not result.all_locked
    assert result.worst_ns == pytest.approx(4800 / FREQUENCY * 1e9)
    trace.lock_error = numpy.array([20 * PS, 1 * PS, 2 * PS])
    result = modelbench.lock_summary(trace, offset, FREQUENCY, 4800, labels)
    assert result.false_locks == 1 and result.false_label == "a"
    trace.lock_error = numpy.array([14 * PS, 1 * PS, 2 * PS])
    result = modelbench.lock_summary(trace, offset, FREQUENCY, 4800, labels)
    assert result.false_locks == 0 and result.all_locked

    # A flag raised at lock on a run that ends half a period away is no lock, but not a false one
    trace.lock_error = numpy.array([1 * PS] * 3)
    trace.skew_high = numpy.array([-1 * PS, 200 * PS, -1 * PS])
    result = modelbench.lock_summary(trace, offset, FREQUENCY, 4800, labels)
    assert result.false_locks == 0 and not result.all_locked

    # A run without a flag never locked
    trace.lock_edge = numpy.array([30, 10, -1])
    trace.lock_error = numpy.array([1 * PS, 1 * PS, numpy.nan])
    trace.skew_high = numpy.array([-1 * PS] * 3)
    result = modelbench.lock_summary(trace, offset, FREQUENCY, 4800, labels)
    assert not result.all_locked and result.false_locks == 0


def test_lock_summary_without_lock_distances_fails():
    trace = planted_trace([[1, 1]], [[0, 0]], [[0, 0]], lock_edge=[10, 20])
    trace.lock_error = None
    with pytest.raises(MeasureError):
        modelbench.lock_summary(trace, 0.0, FREQUENCY, 4800, ["a", "b"])
    trace = planted_trace([[1, 1]], [[0, 0]], [[0, 0]], lock_edge=[10, 20])
    with pytest.raises(MeasureError):
        modelbench.lock_summary(trace, 0.0, FREQUENCY, 4800, ["a", "b", "c"])


def test_lock_positions_cover_all_four_boundaries():
    parameters = model.replace(model.TYPED["tt"], curve=model.MixerCurve.ideal(scale_v=0.024))
    edges = modelbench.boundaries(parameters)
    assert set(edges) == {"0/1", "1/2", "2/3", "3/0"}
    assert edges["0/1"] == pytest.approx(90.0, abs=0.01)
    assert edges["1/2"] == pytest.approx(180.0, abs=0.01)
    assert edges["2/3"] == pytest.approx(270.0, abs=0.01)
    assert min(edges["3/0"], 360.0 - edges["3/0"]) == pytest.approx(0.0, abs=0.01)
    positions = dict(modelbench.lock_positions(parameters))
    assert positions["+10 deg from 0/1"] == pytest.approx(95.0, abs=0.01)
    assert positions["-1 deg from 2/3"] == pytest.approx(269.5, abs=0.01)
    assert positions["mid after 1/2"] == pytest.approx(225.0, abs=0.01)
    across = [label for label in positions if "across" in label]
    assert len(across) == 4 * 25


def test_boundaries_follow_each_quadrant_fit():
    # Shift quadrant 2 alone; only the boundaries on either side of it move
    ideal = model.MixerCurve.ideal(scale_v=0.024)
    shifted = model.MixerCurve((0.0, 90.0, 2.0, 90.0), ideal.span_deg, ideal.centre_v, ideal.scale_v, ideal.sine,
                               ideal.cosine)
    parameters = model.replace(model.TYPED["tt"], curve=shifted)
    edges = modelbench.boundaries(parameters)
    assert edges["0/1"] == pytest.approx(90.0, abs=0.01)
    assert edges["1/2"] == pytest.approx(181.0, abs=0.01)
    assert edges["2/3"] == pytest.approx(271.0, abs=0.01)


def test_starts_fall_in_every_quadrant():
    parameters = model.replace(model.TYPED["tt"], curve=model.MixerCurve.ideal(scale_v=0.024))
    batch = modelbench.acquisition_batch(parameters, FREQUENCY, [("mid", 45.0)], starts=16, duties=(0.5,))
    assert sorted(set(batch.quadrant)) == [0, 1, 2, 3]
    for quadrant, phase in ((0, 30.0), (1, 120.0), (2, 200.0), (3, 300.0), (3, 359.99), (0, 0.01)):
        found, vc = modelbench.state_at(parameters, phase)
        assert found == quadrant, phase
        assert parameters.curve.phase_deg(found, vc) % 360.0 == pytest.approx(phase, abs=0.05)


# Logic rules, class by class

def run_logic(classes, settings=model.LogicSettings(run_lock=3, run_turbo=4, run_loss=8), hi=False):
    """Feed whole logic cycles of one class each: O (ones), Z (zeros) or B (both)."""
    logic = model.Logic(1, settings)
    logic.edges = settings.reset_hold_edges
    logic.hold[:] = False
    record = []
    for letter in classes:
        pattern = {"O": [True], "Z": [False], "B": [True, False]}[letter]
        for value in pattern * (32 // len(pattern)):
            logic.sample(numpy.array([value]))
        logic.seen_one, logic.seen_zero = numpy.array([letter != "Z"]), numpy.array([letter != "O"])
        logic.edge(numpy.array([letter != "Z"]), numpy.array([hi]), numpy.array([False]))
        record.append((bool(logic.lock[0]), bool(logic.turbo[0]), int(logic.reversals[0]), bool(logic.sel_i[0])))
    return record


def test_logic_locks_after_lock_count_reversals():
    settings = model.LogicSettings(lock_count=6, run_lock=3, run_turbo=4, run_loss=8)
    # Classes reach the rules three edges late; five reversals are not enough, the sixth locks
    record = run_logic("OOOBZBOB" + "ZZ" + "OOO", settings)
    locks = [lock for lock, *_ in record]
    first = locks.index(True)
    assert sum(1 for _, _, count, _ in record[:first] if count) >= 1
    assert record[first][2] == 6


def test_logic_long_run_clears_the_count():
    settings = model.LogicSettings(lock_count=6, run_lock=2, run_turbo=10, run_loss=20)
    record = run_logic("OBOBO" + "OOO" + "BB", settings)
    counts = [count for _, _, count, _ in record]
    assert 0 in counts[6:], "a run of 3 against R = 2 must clear the reversal count"


def test_logic_gear_returns_to_turbo_after_g():
    settings = model.LogicSettings(lock_count=6, run_lock=3, run_turbo=3, run_loss=20)
    record = run_logic("OOO" + "B" + "OOO" + "O" + "O" + "B" + "BBB", settings)
    turbo = [gear for _, gear, _, _ in record]
    assert turbo[0] and not turbo[6], "the first reversal must leave turbo"
    assert turbo[10] or turbo[11], "a run of 4 against G = 3 must return to turbo"
    assert not turbo[-1], "the next reversal must leave turbo again"


def test_logic_loses_lock_after_l():
    settings = model.LogicSettings(lock_count=2, run_lock=3, run_turbo=30, run_loss=5)
    record = run_logic("BBBB" + "BB" + "OOOOO" + "O" + "OOO", settings)
    locks = [lock for lock, *_ in record]
    assert locks[6]
    assert not locks[-1], "a run of 6 against L = 5 must clear lock"
    record = run_logic("BBBB" + "BB" + "OOOOO" + "BBBB", settings)
    assert all(lock for lock, *_ in record[6:]), "a run of 5 must keep lock"


def test_logic_swaps_only_on_a_push_toward_hi():
    # In quadrant 0 (pol = 0) ZEROS raise vc, so only a ZEROS class swaps at hi
    record = run_logic("OOOOO", hi=True)
    assert not any(sel for *_, sel in record)
    record = run_logic("ZZZZZ", hi=True)
    assert any(sel for *_, sel in record)


# Jitter transfer

def test_bandwidth_known_answer():
    frequencies = [1e6, 10e6, 100e6, 1000e6]
    gains = [1.0, 1.0, 0.5, 0.05]
    expected = 10 ** (7 + numpy.log10(1 / 0.5 ** 0.5) / numpy.log10(1 / 0.5))
    assert modelbench.bandwidth(frequencies, gains) == pytest.approx(expected, rel=1e-9)
    assert modelbench.bandwidth(frequencies, [1.0, 0.5, 0.1, 0.01]) < 10e6


def test_bandwidth_outside_the_sweep_fails():
    with pytest.raises(MeasureError):
        modelbench.bandwidth([1e6, 10e6], [1.0, 0.9])
    with pytest.raises(MeasureError):
        modelbench.bandwidth([1e6, 10e6], [0.5, 0.1])


def test_jitter_transfer_passes_slow_wander_and_filters_fast():
    gains = modelbench.jitter_transfer(model.TYPED["tt"], FREQUENCY, frequencies=(1e6, 600e6))
    print(f"jitter gains {gains}")
    assert gains[0] == pytest.approx(1.0, abs=0.05)
    assert gains[1] < 0.5
