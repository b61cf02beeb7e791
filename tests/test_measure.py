# Waveform measure tests

import numpy
import pytest

from cowmix.measure import (
    MeasureError,
    crossings,
    duty,
    edges,
    peak_to_peak,
    period,
    settled_index,
    sine_amplitude,
    skew,
)

PS = 1e-12
CYCLE = 1 / 2.4e9


def clock(shares, cycle=CYCLE, edge=30 * PS, step=1 * PS, swing=0.6, offset=0.25):
    # Build a CML pair whose difference is a trapezoid with one cycle per share
    corners_t, corners_v = [0.0], [-swing / 2]
    for index, share in enumerate(shares):
        rise = (index + offset) * cycle
        fall = rise + share * cycle
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [-swing / 2, swing / 2, swing / 2, -swing / 2]
    end = (len(shares) + offset) * cycle
    time = numpy.arange(0.0, end, step)
    difference = numpy.interp(time, corners_t, corners_v)
    common = 2.2
    return time, common + difference / 2, common - difference / 2


def test_error_is_value_error():
    assert issubclass(MeasureError, ValueError)


# Crossings

def test_crossings_sine():
    frequency = 2.4e9
    time = numpy.arange(0.0, 5e-9, 1 * PS)
    wave = numpy.sin(2 * numpy.pi * frequency * time)

    rising = crossings(time, wave, 0.0, +1)
    falling = crossings(time, wave, 0.0, -1)
    both = crossings(time, wave, 0.0, 0)
    assert rising == pytest.approx(numpy.arange(1, 12) / frequency, abs=0.01 * PS)
    assert falling == pytest.approx((numpy.arange(12) + 0.5) / frequency, abs=0.01 * PS)
    assert both == pytest.approx(numpy.sort(numpy.concatenate((rising, falling))), abs=0)


def test_crossings_level_interpolated():
    time = numpy.linspace(0.0, 1e-9, 11)
    ramp = time / 1e-9
    assert crossings(time, ramp, 0.35, +1) == pytest.approx([0.35e-9])
    assert crossings(time, ramp, 0.35, -1).size == 0
    assert crossings(time, 1 - ramp, 0.35, -1) == pytest.approx([0.65e-9])
    assert crossings(time, 1 - ramp, 0.35, +1).size == 0


def test_crossings_sample_on_level():
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = numpy.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert crossings(time, wave, 0.0, +1) == pytest.approx([1.0])
    assert crossings(time, wave, 0.0, -1) == pytest.approx([3.0])


def test_crossings_level_shifts_the_answer():
    time = numpy.linspace(0.0, 1.0, 101)
    ramp = 2 * time - 1
    assert crossings(time, ramp, 0.5, +1) == pytest.approx([0.75])
    assert crossings(time, ramp, -0.5, +1) == pytest.approx([0.25])


# Edges

def test_edges_rising_and_falling():
    time, positive, negative = clock([0.4] * 6)
    expected_rise = (numpy.arange(6) + 0.25) * CYCLE
    expected_fall = expected_rise + 0.4 * CYCLE
    assert edges(time, positive, negative, +1) == pytest.approx(expected_rise, abs=0.01 * PS)
    assert edges(time, positive, negative, -1) == pytest.approx(expected_fall, abs=0.01 * PS)


def test_edges_swapped_pair():
    time, positive, negative = clock([0.4] * 6)
    assert edges(time, negative, positive, +1) == pytest.approx(edges(time, positive, negative, -1), abs=0)


# Period

def test_period_of_clock():
    time, positive, negative = clock([0.5] * 20)
    assert period(edges(time, positive, negative)) == pytest.approx(416.667 * PS, abs=0.01 * PS)


def test_period_is_mean_spacing():
    assert period([0.0, 1.0, 2.0, 6.0]) == pytest.approx(2.0)
    assert period([0.0, 4.0, 5.0, 6.0]) == pytest.approx(2.0)


# Duty

def test_duty_forty_percent_and_complement():
    time, positive, negative = clock([0.4] * 10)
    assert duty(time, positive, negative) == pytest.approx(0.40, abs=0.001)
    assert duty(time, negative, positive) == pytest.approx(0.60, abs=0.001)


@pytest.mark.parametrize("first, second", [(0.3, 0.7), (0.7, 0.3)])
def test_duty_window(first, second):
    time, positive, negative = clock([first] * 8 + [second] * 8)
    middle = 8 * CYCLE
    assert duty(time, positive, negative, t_to=middle) == pytest.approx(first, abs=0.001)
    assert duty(time, positive, negative, t_from=middle) == pytest.approx(second, abs=0.001)
    assert duty(time, positive, negative) == pytest.approx(0.5, abs=0.04)


def test_duty_ignores_partial_cycles():
    time, positive, negative = clock([0.4] * 4 + [0.9])
    last_rise = 4.25 * CYCLE
    assert duty(time, positive, negative, t_to=last_rise + 0.5 * CYCLE) == pytest.approx(0.40, abs=0.001)


# Skew

def test_skew_sign():
    reference = numpy.arange(8) * CYCLE
    assert skew(reference + 10 * PS, reference, CYCLE) == pytest.approx(numpy.full(8, 10 * PS), abs=1e-3 * PS)
    assert skew(reference, reference + 10 * PS, CYCLE) == pytest.approx(numpy.full(8, -10 * PS), abs=1e-3 * PS)


def test_skew_wraps_to_nearest_edge():
    reference = numpy.arange(8) * CYCLE
    early = reference + CYCLE - 10 * PS
    assert skew(early, reference, CYCLE) == pytest.approx(numpy.full(8, -10 * PS), abs=1e-3 * PS)

    beyond = numpy.array([5 * CYCLE + 10 * PS])
    assert skew(beyond, reference[:3], CYCLE) == pytest.approx([10 * PS], abs=1e-3 * PS)


def test_skew_half_period_wraps_negative():
    result = skew(numpy.array([0.5]), numpy.array([0.0]), 1.0)
    assert result == pytest.approx([-0.5])


def test_skew_one_result_per_edge_of_a():
    result = skew(numpy.arange(5) * CYCLE + 3 * PS, numpy.arange(3) * CYCLE, CYCLE)
    assert result.shape == (5,)
    assert result == pytest.approx(numpy.full(5, 3 * PS), abs=1e-3 * PS)


# Peak to peak

@pytest.mark.parametrize("values", [[0.2, -0.1, 0.5], [0.5, -0.1, 0.2]])
def test_peak_to_peak(values):
    assert peak_to_peak(numpy.array(values)) == pytest.approx(0.6)


def test_peak_to_peak_negative_values():
    assert peak_to_peak([-3.0, -1.0]) == pytest.approx(2.0)


# Settling

@pytest.mark.parametrize("sign", [+1, -1])
def test_settled_index_decay(sign):
    samples = 1 + sign * 0.5 ** numpy.arange(60)
    assert settled_index(samples, 0.01, 5) == 8


def test_settled_index_count_skips_glitch():
    samples = numpy.array([5.0] * 3 + [1.0] * 2 + [5.0] + [1.0] * 10)
    assert settled_index(samples, 0.2, 3) == 6
    assert settled_index(samples, 0.2, 2) == 3


def test_settled_index_uses_remaining_samples():
    samples = numpy.array([9.0, 8.0] * 4 + [1.0] * 3)
    assert settled_index(samples, 0.2, 3) == 8


def test_settled_index_band_is_full_width():
    samples = numpy.array([1.3, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settled_index(samples, 0.8, 3) == 0
    assert settled_index(samples, 0.4, 3) == 1


def test_settled_index_never():
    with pytest.raises(MeasureError, match="never"):
        settled_index(numpy.array([0.0, 1.0] * 20), 0.5, 3)


# Sine fit

def test_sine_amplitude():
    frequency = 1e6
    time = numpy.linspace(0.0, 3e-6, 1000)
    wave = 2 * PS * numpy.sin(2 * numpy.pi * frequency * time + 0.7) + 5 * PS
    assert sine_amplitude(time, wave, frequency) == pytest.approx(2 * PS, rel=1e-6)


def test_sine_amplitude_ignores_other_tones_and_noise():
    frequency = 1e6
    time = numpy.linspace(0.0, 4e-6, 4001)[:-1]
    noise = numpy.random.default_rng(1).normal(0.0, 0.2 * PS, time.size)
    wave = 2 * PS * numpy.cos(2 * numpy.pi * frequency * time) + 4 * PS * numpy.sin(6 * numpy.pi * frequency * time) + noise
    assert sine_amplitude(time, wave, frequency) == pytest.approx(2 * PS, rel=0.02)
    assert sine_amplitude(time, wave, 3 * frequency) == pytest.approx(4 * PS, rel=0.02)


def test_sine_amplitude_needs_phase_spread():
    time = numpy.arange(10) * 1e-6
    with pytest.raises(MeasureError):
        sine_amplitude(time, numpy.ones(10), 1e6)


# Missing or garbled input

GOOD_TIME = numpy.linspace(0.0, 1.0, 11)
GOOD_WAVE = numpy.sin(2 * numpy.pi * 3 * GOOD_TIME + 0.1)
NAN_WAVE = GOOD_WAVE.copy()
NAN_WAVE[4] = numpy.nan
REPEATED_TIME = GOOD_TIME.copy()
REPEATED_TIME[5] = REPEATED_TIME[4]
EMPTY = numpy.array([])


@pytest.mark.parametrize("call", [
    lambda: crossings(EMPTY, EMPTY),
    lambda: crossings(GOOD_TIME, GOOD_WAVE[:-1]),
    lambda: crossings(GOOD_TIME, NAN_WAVE),
    lambda: crossings(NAN_WAVE, GOOD_WAVE),
    lambda: crossings(REPEATED_TIME, GOOD_WAVE),
    lambda: crossings(GOOD_TIME[::-1], GOOD_WAVE),
    lambda: crossings(GOOD_TIME, GOOD_WAVE, numpy.nan),
    lambda: crossings(GOOD_TIME, GOOD_WAVE, 0.0, 2),
    lambda: crossings(GOOD_TIME, GOOD_WAVE, "high"),
    lambda: crossings(GOOD_TIME, ["a"] * 11),
    lambda: edges(GOOD_TIME, GOOD_WAVE, GOOD_WAVE[:-1]),
    lambda: edges(GOOD_TIME, GOOD_WAVE, NAN_WAVE),
    lambda: period(EMPTY),
    lambda: period([1e-9]),
    lambda: period([1e-9, numpy.nan, 3e-9]),
    lambda: period([3e-9, 2e-9, 1e-9]),
    lambda: duty(EMPTY, EMPTY, EMPTY),
    lambda: duty(GOOD_TIME, GOOD_WAVE, NAN_WAVE),
    lambda: duty(GOOD_TIME, GOOD_WAVE, numpy.zeros(11), t_from=0.5, t_to=0.6),
    lambda: duty(GOOD_TIME, GOOD_WAVE, numpy.zeros(11), t_from=0.6, t_to=0.5),
    lambda: duty(GOOD_TIME, numpy.ones(11), numpy.zeros(11)),
    lambda: duty(GOOD_TIME, GOOD_WAVE, numpy.zeros(11), t_from=numpy.nan),
    lambda: skew(EMPTY, [0.0, 1.0], 1.0),
    lambda: skew([0.0, 1.0], EMPTY, 1.0),
    lambda: skew([0.0, 1.0], [0.0, 1.0], 0.0),
    lambda: skew([0.0, 1.0], [0.0, 1.0], -1.0),
    lambda: skew([0.0, numpy.nan], [0.0, 1.0], 1.0),
    lambda: skew([1.0, 0.0], [0.0, 1.0], 1.0),
    lambda: peak_to_peak(EMPTY),
    lambda: peak_to_peak(NAN_WAVE),
    lambda: peak_to_peak(numpy.ones((2, 2))),
    lambda: settled_index(EMPTY, 0.1, 3),
    lambda: settled_index(NAN_WAVE, 10.0, 3),
    lambda: settled_index(GOOD_WAVE, 0.0, 3),
    lambda: settled_index(GOOD_WAVE, 10.0, 0),
    lambda: settled_index(GOOD_WAVE, 10.0, 2.5),
    lambda: settled_index(GOOD_WAVE, 10.0, 12),
    lambda: sine_amplitude(EMPTY, EMPTY, 1.0),
    lambda: sine_amplitude(GOOD_TIME, GOOD_WAVE[:-1], 3.0),
    lambda: sine_amplitude(GOOD_TIME, NAN_WAVE, 3.0),
    lambda: sine_amplitude(GOOD_TIME[:2], GOOD_WAVE[:2], 3.0),
    lambda: sine_amplitude(GOOD_TIME, GOOD_WAVE, 0.0),
])
def test_garbled_input_raises(call):
    with pytest.raises(MeasureError):
        call()
