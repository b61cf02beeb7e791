# Waveform measures

import numpy


class MeasureError(ValueError):
    pass


def _values(x, name="x"):
    try:
        values = numpy.asarray(x, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if values.ndim != 1:
        raise MeasureError(f"{name} is not a 1-D array")
    if values.size == 0:
        raise MeasureError(f"{name} is empty")
    if not numpy.isfinite(values).all():
        raise MeasureError(f"{name} holds NaN or infinite values")
    return values


def _increasing(x, name):
    values = _values(x, name)
    if values.size > 1 and not (numpy.diff(values) > 0).all():
        raise MeasureError(f"{name} is not strictly increasing")
    return values


def _waveform(t, *signals):
    time = _increasing(t, "t")
    arrays = []
    for index, signal in enumerate(signals):
        values = _values(signal, f"signal {index + 1}")
        if values.size != time.size:
            raise MeasureError(f"signal {index + 1} has {values.size} samples against {time.size} times")
        arrays.append(values)
    return time, arrays


def _finite(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not numpy.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _positive(value, name):
    number = _finite(value, name)
    if number <= 0:
        raise MeasureError(f"{name} must be positive, got {value!r}")
    return number


def crossings(t, v, level=0.0, direction=+1) -> numpy.ndarray:
    if direction not in (1, -1, 0):
        raise MeasureError(f"direction must be +1, -1 or 0, got {direction!r}")
    time, (values,) = _waveform(t, v)
    level = _finite(level, "level")

    # Find sign changes, a sample exactly at level counting as above
    above = values >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    if direction == 1:
        chosen = rising
    elif direction == -1:
        chosen = falling
    else:
        chosen = rising | falling

    # Interpolate inside each interval
    index = numpy.nonzero(chosen)[0]
    start, stop = values[index], values[index + 1]
    share = (level - start) / (stop - start)
    return time[index] + share * (time[index + 1] - time[index])


def edges(t, vp, vn, direction=+1) -> numpy.ndarray:
    time, (positive, negative) = _waveform(t, vp, vn)
    return crossings(time, positive - negative, 0.0, direction)


def period(edge_times) -> float:
    times = _increasing(edge_times, "edge times")
    if times.size < 2:
        raise MeasureError("a period needs at least two edges")
    return float((times[-1] - times[0]) / (times.size - 1))


def duty(t, vp, vn, t_from=None, t_to=None) -> float:
    time, (positive, negative) = _waveform(t, vp, vn)
    start = time[0] if t_from is None else _finite(t_from, "t_from")
    stop = time[-1] if t_to is None else _finite(t_to, "t_to")
    if stop <= start:
        raise MeasureError(f"empty window {t_from!r} to {t_to!r}")

    # Take whole cycles from the rising edges in the window
    difference = positive - negative
    rises = crossings(time, difference, 0.0, +1)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError("a duty needs two rising edges in the window")
    first, last = rises[0], rises[-1]

    # Sum the high time between them
    falls = crossings(time, difference, 0.0, -1)
    falls = falls[(falls > first) & (falls < last)]
    return float(numpy.sum(falls - rises[:-1]) / (last - first))


def skew(edges_a, edges_b, period) -> numpy.ndarray:
    times_a = _increasing(edges_a, "edges a")
    times_b = _increasing(edges_b, "edges b")
    cycle = _positive(period, "period")

    # Pick the nearest edge of b for each edge of a
    after = numpy.searchsorted(times_b, times_a).clip(0, times_b.size - 1)
    before = (after - 1).clip(0, times_b.size - 1)
    late = times_a - times_b[before]
    early = times_a - times_b[after]
    nearest = numpy.where(numpy.abs(late) <= numpy.abs(early), late, early)

    # Wrap into [-period/2, period/2)
    half = cycle / 2
    return numpy.mod(nearest + half, cycle) - half


def peak_to_peak(x) -> float:
    values = _values(x)
    return float(values.max() - values.min())


def settled_index(x, band, count) -> int:
    values = _values(x)
    half = _positive(band, "band") / 2
    try:
        whole = int(count)
    except (TypeError, ValueError):
        whole = None
    if whole is None or whole != count or whole < 1:
        raise MeasureError(f"count must be a positive integer, got {count!r}")
    count = whole
    if values.size < count:
        raise MeasureError(f"{values.size} samples are fewer than count {count}")

    # Skip windows wider than the band before taking any median
    windows = numpy.lib.stride_tricks.sliding_window_view(values, count)
    spread = windows.max(axis=1) - windows.min(axis=1)
    for index in numpy.nonzero(spread <= 2 * half)[0]:
        centre = numpy.median(values[index:])
        if (numpy.abs(windows[index] - centre) <= half).all():
            return int(index)
    raise MeasureError("the samples never settle within the band")


def sine_amplitude(t, x, frequency) -> float:
    time, (values,) = _waveform(t, x)
    omega = 2 * numpy.pi * _positive(frequency, "frequency")
    if time.size < 3:
        raise MeasureError("a sine fit needs at least three samples")

    # Fit sine, cosine and offset by least squares
    phase = omega * (time - time[0])
    basis = numpy.column_stack((numpy.sin(phase), numpy.cos(phase), numpy.ones_like(phase)))
    solution, _, rank, _ = numpy.linalg.lstsq(basis, values, rcond=1e-9)
    if rank < 3:
        raise MeasureError("the samples cannot separate a sine from the offset at this frequency")
    return float(numpy.hypot(solution[0], solution[1]))
