"""Phase step at the quadrant swaps of the quadrant bench."""

import os
import pathlib
import sys

import numpy

from cowmix import measure, spice

TABLE = "quadrant.txt"

# One swap forward at each boundary in turn, quadrant 0 to 1, 2, 3 and back to 0
EXPECTED = ("i", "q", "i", "q")

# Fitting windows, in bus periods from the swap
BEFORE = 10.0
AFTER = 10.0
GUARD_BEFORE = 0.5
GUARD_AFTER = 3.0
RESTART_EDGES = 4
MIN_EDGES = 4

COLUMNS = ("time", "v(ck_out_p)", "v(ck_out_n)", "v(ckp_s)", "v(ckn_s)", "v(sel_i)", "v(sel_q)", "v(vc)",
           "v(i_p)", "v(i_n)", "v(xmp.j_p)", "v(xmp.j_n)", "ix", "iy")

# vc counts as held at the control limit when it moves less than this over the
# periods before a swap, against 4 mV/ns or more in turbo
LIMIT_PERIODS = 8
LIMIT_SLEW = 0.5e6

# The travel between two swaps turns J by about a quarter of its own period
TRAVEL_LEAST = 0.25
TRAVEL_MOST = 0.75

# Weight window before each swap, in bus periods, and the least slot current it accepts
WEIGHT_PERIODS = 4
MIN_CURRENT = 1e-6


def swap_times(time, sel_i, sel_q, threshold):
    """Every toggle of either select, in time order, as (time, 'i' or 'q')."""
    found = [(float(t), "i") for t in measure.crossings(time, sel_i, threshold, 0)]
    found += [(float(t), "q") for t in measure.crossings(time, sel_q, threshold, 0)]
    return sorted(found)


def runs(edges, period):
    """Split edge times where the clock stopped, dropping the first edges of each run."""
    gaps = numpy.nonzero(numpy.diff(edges) > 1.5 * period)[0]
    pieces = numpy.split(edges, gaps + 1)
    return [piece[RESTART_EDGES:] for piece in pieces if piece.size > RESTART_EDGES]


def step_at(swap, out_edges, phases, period, before_periods=BEFORE, after_periods=AFTER):
    """Phase jump at one swap, from a common slope and an offset fitted on both sides."""
    start, stop = swap - before_periods * period, swap + after_periods * period
    chosen = (out_edges >= start) & (out_edges <= stop)
    chosen &= (out_edges < swap - GUARD_BEFORE * period) | (out_edges > swap + GUARD_AFTER * period)
    before = chosen & (out_edges < swap)
    after = chosen & (out_edges > swap)
    if before.sum() < MIN_EDGES or after.sum() < MIN_EDGES:
        raise measure.MeasureError(
            f"swap at {swap * 1e9:.3f} ns has {before.sum()} edges before and {after.sum()} after, "
            f"fewer than {MIN_EDGES}")

    # Unwrap the phase inside the window and fit a + b t + c [after] + d (-1)^n
    # The last term takes out the alternation between edges that come from the rise
    # and from the fall of J, which the half-rate mixers leave on the output.
    # Take the parity from the edge count, because an edge half a period from the
    # swap rounds either way.
    times = out_edges[chosen] - swap
    unwrapped = numpy.unwrap(phases[chosen], period=period)
    parity = 1.0 - 2.0 * (numpy.nonzero(chosen)[0] % 2)
    basis = numpy.column_stack((numpy.ones_like(times), times, (times > 0).astype(float), parity))
    solution, _, rank, _ = numpy.linalg.lstsq(basis, unwrapped, rcond=None)
    if rank < 4:
        raise measure.MeasureError(f"swap at {swap * 1e9:.3f} ns: the fit is singular")
    return float(solution[2])


def steps(time, out_p, out_n, clock_p, clock_n, sel_i, sel_q, threshold, expected=EXPECTED):
    """The output phase step at each swap, in seconds, after a check of the swap order."""
    reference = measure.edges(time, clock_p, clock_n, +1)
    if reference.size < 2:
        raise measure.MeasureError("the bus clock has fewer than two rising edges")
    period = float(numpy.median(numpy.diff(reference)))

    # Check the swaps against the schedule
    swaps = swap_times(time, sel_i, sel_q, threshold)
    order = tuple(select for _, select in swaps)
    if order != tuple(expected):
        raise measure.MeasureError(
            f"swaps {''.join(order) or 'none'} do not match the expected {''.join(expected)}")

    # Phase of every output edge against the nearest clock edge, each run of the clock apart
    out_edges = measure.edges(time, out_p, out_n, +1)
    kept = [piece for piece in runs(out_edges, period)]
    if not kept:
        raise measure.MeasureError("no run of output edges")
    out_edges = numpy.concatenate(kept)
    phases = measure.skew(out_edges, reference, period)
    return numpy.array([step_at(swap, out_edges, phases, period) for swap, _ in swaps])


def weights(time, ix, iy, swaps, period):
    """Share of slot X (i swaps) or slot Y (q swaps) in mixer A, in percent, before each swap."""
    found = []
    for swap, select in swaps:
        span = (time >= swap - WEIGHT_PERIODS * period) & (time <= swap)
        if span.sum() < 2:
            raise measure.MeasureError(f"swap at {swap * 1e9:.3f} ns has no time points for its weight")

        # Average each current over whole periods before taking the share
        # The control pair's collector current carries charging current at the
        # clock rate, which averages out over whole periods.
        times = time[span]
        duration = times[-1] - times[0]
        mean_x = float(numpy.trapezoid(ix[span], times) / duration)
        mean_y = float(numpy.trapezoid(iy[span], times) / duration)
        total = mean_x + mean_y
        if not (numpy.isfinite(total) and total >= MIN_CURRENT):
            raise measure.MeasureError(
                f"swap at {swap * 1e9:.3f} ns: mixer A's slot currents average {total:.3g} A, "
                f"below {MIN_CURRENT:g} A, so the weight is undefined")
        share_x = 100.0 * mean_x / total
        found.append(share_x if select == "i" else 100.0 - share_x)
    return found


def worst(values) -> float:
    """The largest step in magnitude."""
    numbers = measure._values(values, "steps")
    return float(numpy.max(numpy.abs(numbers)))


def half_rate_phase(j_edges, i_edges, start, stop, period):
    """Mean delay of J's rising edges after I's last rising edge, over [start, stop], in [0, 2T)."""
    chosen = j_edges[(j_edges >= start) & (j_edges <= stop)]
    before = numpy.searchsorted(i_edges, chosen) - 1
    chosen, before = chosen[before >= 0], before[before >= 0]
    if chosen.size == 0:
        raise measure.MeasureError(
            f"no J edge after an I edge between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    cycle = 2 * period
    angles = 2 * numpy.pi * (chosen - i_edges[before]) / cycle
    mean = numpy.angle(numpy.mean(numpy.exp(1j * angles)))
    return float(numpy.mod(mean, 2 * numpy.pi) / (2 * numpy.pi) * cycle)


def direction(swaps, j_edges, i_edges, period):
    """+1 when forward travel delays the output, -1 when it advances it.

    J is read against I at half rate, where the travel from one swap to the next is
    a quarter of J's period and so has an unambiguous sign.
    """
    if len(swaps) < 2:
        raise measure.MeasureError("the direction of travel needs two swaps")
    cycle = 2 * period
    signs = []
    for (first, _), (second, _) in zip(swaps[:-1], swaps[1:]):
        after = half_rate_phase(j_edges, i_edges, first + GUARD_AFTER * period, first + AFTER * period, period)
        before = half_rate_phase(j_edges, i_edges, second - BEFORE * period, second - GUARD_BEFORE * period,
                                 period)
        travel = numpy.mod(before - after + period, cycle) - period
        if not TRAVEL_LEAST * period < abs(travel) < TRAVEL_MOST * period:
            raise measure.MeasureError(
                f"J moved {travel * 1e12:.1f} ps between the swaps at {first * 1e9:.3f} and "
                f"{second * 1e9:.3f} ns, not about a quarter of its period")
        signs.append(numpy.sign(travel))
    if len(set(signs)) != 1:
        raise measure.MeasureError(f"the travel between swaps changes direction ({signs})")
    return int(signs[0])


def held_at_limit(time, vc, swaps, period):
    """vc and its slew over the periods before each swap; fails where vc still travels."""
    found = []
    for swap, _ in swaps:
        span = (time >= swap - LIMIT_PERIODS * period) & (time <= swap - GUARD_BEFORE * period)
        if span.sum() < 2:
            raise measure.MeasureError(f"swap at {swap * 1e9:.3f} ns has no time points for vc")
        slope, level = numpy.polyfit(time[span] - swap, vc[span], 1)
        if not abs(slope) <= LIMIT_SLEW:
            raise measure.MeasureError(
                f"vc moves at {slope * 1e-6:.2f} mV/ns before the swap at {swap * 1e9:.3f} ns, "
                f"so it is not held at the control limit")
        found.append((float(level), float(slope)))
    return found


def signed(found, sense):
    """Steps with forward (the direction of travel) positive, and the worst if none is backward."""
    numbers = measure._values(found, "steps") * sense
    backward = [index for index, value in enumerate(numbers) if value < 0]
    return numbers, (None if backward else worst(numbers)), backward


def run() -> dict[str, float]:
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "").strip() or ".")
    table = spice.read_table(folder / TABLE)
    for name in COLUMNS:
        if name not in table:
            raise measure.MeasureError(f"quadrant table has no column {name}")
    threshold = spice.corner()["vdd"] / 2

    # Drop time points that print equal to the one before
    # Break points a fraction of a femtosecond apart print as one time.
    time = table["time"]
    kept = numpy.concatenate(([True], numpy.diff(time) > 0))
    table = {name: values[kept] for name, values in table.items()}
    time = table["time"]
    found = steps(time, table["v(ck_out_p)"], table["v(ck_out_n)"], table["v(ckp_s)"],
                  table["v(ckn_s)"], table["v(sel_i)"], table["v(sel_q)"], threshold)

    # Orient the steps by the direction of travel
    period = float(numpy.median(numpy.diff(measure.edges(time, table["v(ckp_s)"], table["v(ckn_s)"], +1))))
    swaps = swap_times(time, table["v(sel_i)"], table["v(sel_q)"], threshold)
    j_edges = measure.edges(time, table["v(xmp.j_p)"], table["v(xmp.j_n)"], +1)
    i_edges = measure.edges(time, table["v(i_p)"], table["v(i_n)"], +1)
    sense = direction(swaps, j_edges, i_edges, period)
    oriented, largest, backward = signed(found, sense)
    figures = {f"swap{index}_ps": value * 1e12 for index, value in enumerate(oriented)}

    # Check that vc sat at the control limit, and take the idle weight
    limits = held_at_limit(time, table["v(vc)"], swaps, period)
    found_weights = weights(time, table["ix"], table["iy"], swaps, period)
    for index, ((level, slope), weight) in enumerate(zip(limits, found_weights)):
        figures[f"swap{index}_vc_mv"] = level * 1e3
        figures[f"swap{index}_w_pct"] = weight
    figures["backward_swaps"] = len(backward)

    # Print no step_ps when a swap steps backward
    if largest is None:
        listed = ", ".join(f"swap {index} by {oriented[index] * 1e12:.3f} ps" for index in backward)
        print(f"quadrant: backward steps at {listed}, so step_ps is not printed", file=sys.stderr)
    else:
        figures["step_ps"] = largest * 1e12
    return figures

# Window bench: eight vc levels beside each boundary, the idle slot's select toggled
# halfway through each, and the qbd assert points found while vc creeps with the
# clock still
WINDOW_TABLE = "window.txt"
WINDOW_COLUMNS = ("time", "v(ck_out_p)", "v(ck_out_n)", "v(ckp_s)", "v(ckn_s)", "v(sel_i)", "v(sel_q)",
                  "v(vc)", "ix", "iy")
CREEP_TABLE = "window_creep.txt"
CREEP_COLUMNS = ("time", "v(vc)", "v(hi)", "v(lo)", "ix", "iy")
LEVELS = 8
WINDOW_SELECTS = ("i",) * LEVELS + ("q",) * LEVELS
LEVEL_PERIODS = 20
LEVEL_SETTLE = 3.0
BOLTZMANN_OVER_CHARGE = 8.617333e-5


def assert_point(time, vc, flag, threshold, start, stop, sign):
    """vc where the flag last rises between start and stop, after it was seen released."""
    released = time[(time > start) & (time < stop) & (flag < threshold)]
    if released.size == 0:
        raise measure.MeasureError(
            f"the flag is never seen released between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    rises = measure.crossings(time, flag, threshold, +1)
    rises = rises[(rises > released[0]) & (rises < stop)]
    if rises.size == 0:
        raise measure.MeasureError(
            f"no flag assert between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    moment = float(rises[-1])
    level = float(numpy.interp(moment, time, vc))
    if level * sign <= 0:
        raise measure.MeasureError(f"the flag asserts at {level * 1e3:.1f} mV, on the wrong side")
    return moment, level


def share(time, ix, iy, moment, select):
    """Share of the idle slot (X for i, Y for q) in percent at one moment."""
    current_x = float(numpy.interp(moment, time, ix))
    current_y = float(numpy.interp(moment, time, iy))
    total = current_x + current_y
    if not (numpy.isfinite(total) and total >= MIN_CURRENT):
        raise measure.MeasureError(f"slot currents sum to {total:.3g} A at {moment * 1e9:.1f} ns")
    return 100.0 * (current_x if select == "i" else current_y) / total


def meeting(levels, oriented_steps, weights_found):
    """vc and weight where the forward-signed step first turns negative, by linear interpolation.

    Returns (vc, weight, number of sign changes, met). Where every level steps
    forward, met is False and the deepest level's vc and weight are returned, so
    that a window taken from them is a lower bound.
    """
    levels = measure._values(levels, "levels")
    oriented = measure._values(oriented_steps, "steps")
    weights_in = measure._values(weights_found, "weights")
    if not (levels.size == oriented.size == weights_in.size) or levels.size < 2:
        raise measure.MeasureError("levels, steps and weights must match, with two or more levels")
    if not (numpy.diff(numpy.abs(levels)) > 0).all():
        raise measure.MeasureError("the levels do not go deeper one after another")
    if oriented[0] <= 0:
        raise measure.MeasureError(
            f"the first level steps backward already, so the curves meet above {weights_in[0]:.4f}%")
    changes = int(numpy.count_nonzero(numpy.diff(numpy.sign(oriented)) != 0))
    backward = numpy.nonzero(oriented <= 0)[0]
    if backward.size == 0:
        return float(levels[-1]), float(weights_in[-1]), changes, False
    index = int(backward[0])
    fraction = oriented[index - 1] / (oriented[index - 1] - oriented[index])
    level = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    if min(weights_in[index - 1], weights_in[index]) <= 0:
        raise measure.MeasureError("an idle weight is not positive")
    log_weight = numpy.log(weights_in[index - 1]) + fraction * (
        numpy.log(weights_in[index]) - numpy.log(weights_in[index - 1]))
    return float(level), float(numpy.exp(log_weight)), changes, True


def forward_sense(hi_first, lo_first):
    """+1 when sel_i rising at hi steps forward, from the steps at the largest weight.

    A swap from quadrant 0 to 1 (sel_i rising at hi) and one from 3 to 0 (sel_q
    falling at lo) are both forward, so at a large idle weight the sel_i step and the
    sel_q step taken in the same sense have opposite signs. Both boundaries vote,
    which keeps the sign where one of them meets near its first level.
    """
    vote = _finite_step(hi_first) - _finite_step(lo_first)
    if vote == 0:
        raise measure.MeasureError("the first levels give no forward sign")
    return 1 if vote > 0 else -1


def _finite_step(value):
    number = float(value)
    if not numpy.isfinite(number):
        raise measure.MeasureError("a step is not finite")
    return number


def _table(folder, name, columns):
    table = spice.read_table(folder / name)
    for column in columns:
        if column not in table:
            raise measure.MeasureError(f"{name} has no column {column}")
    kept = numpy.concatenate(([True], numpy.diff(table["time"]) > 0))
    return {column: values[kept] for column, values in table.items()}


def window_run() -> dict[str, float]:
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "").strip() or ".")
    corner = spice.corner()
    threshold = corner["vdd"] / 2
    thermal = BOLTZMANN_OVER_CHARGE * (corner["temp"] + 273.15)

    # Read the replica's assert points from the creep
    creep = _table(folder, CREEP_TABLE, CREEP_COLUMNS)
    time, vc = creep["time"], creep["v(vc)"]
    turns = measure.crossings(time, vc, 0.0, -1)
    if turns.size == 0:
        raise measure.MeasureError("vc never turns negative in the creep")
    hi_end = float(turns[-1])
    figures = {}
    points = {}
    for name, flag, start, stop, sign, select in (
            ("hi", "v(hi)", 0.0, hi_end, +1, "i"), ("lo", "v(lo)", hi_end, float(time[-1]), -1, "q")):
        moment, level = assert_point(time, vc, creep[flag], threshold, start, stop, sign)
        points[name] = abs(level)
        figures[f"{name}_assert_mv"] = abs(level) * 1e3
        figures[f"{name}_assert_w_pct"] = share(time, creep["ix"], creep["iy"], moment, select)

    # Find the clock start of the level run
    table = _table(folder, WINDOW_TABLE, WINDOW_COLUMNS)
    time, vc = table["time"], table["v(vc)"]
    reference = measure.edges(time, table["v(ckp_s)"], table["v(ckn_s)"], +1)
    if reference.size < 2:
        raise measure.MeasureError("the bus clock has fewer than two rising edges")
    period = float(numpy.median(numpy.diff(reference)))
    clock_start = float(reference[0])

    # Step at every toggle, with the levels' vc and idle weights
    swaps = [swap for swap in swap_times(time, table["v(sel_i)"], table["v(sel_q)"], threshold)
             if swap[0] > clock_start]
    order = tuple(select for _, select in swaps)
    if order != WINDOW_SELECTS:
        raise measure.MeasureError(
            f"toggles {''.join(order) or 'none'} do not match the expected {''.join(WINDOW_SELECTS)}")
    out_edges = measure.edges(time, table["v(ck_out_p)"], table["v(ck_out_n)"], +1)
    out_edges = out_edges[out_edges > clock_start + RESTART_EDGES * period]
    if out_edges.size == 0:
        raise measure.MeasureError("no output edges once the clock runs")
    phases = measure.skew(out_edges, reference, period)
    half = LEVEL_PERIODS / 2
    found_weights = weights(time, table["ix"], table["iy"], swaps, period)
    raw = {}
    for boundary, name in enumerate(("hi", "lo")):
        chosen = swaps[boundary * LEVELS:(boundary + 1) * LEVELS]
        levels, differences = [], []
        select_column = table["v(sel_i)" if name == "hi" else "v(sel_q)"]
        for swap, _ in chosen:
            step = step_at(swap, out_edges, phases, period, half - LEVEL_SETTLE, half - 0.5)
            rising = float(numpy.interp(swap + period, time, select_column)) > threshold
            differences.append(step if rising else -step)
            span = (time >= swap - WEIGHT_PERIODS * period) & (time <= swap)
            levels.append(abs(float(numpy.mean(vc[span]))))
        raw[name] = (levels, numpy.array(differences), found_weights[boundary * LEVELS:(boundary + 1) * LEVELS])

    # Sign every step forward and find where it turns
    # Forward is sel_i rising at hi (quadrant 0 to 1) and sel_q falling at lo (3 to 0).
    sense = forward_sense(raw["hi"][1][0], raw["lo"][1][0])
    for name, flip in (("hi", sense), ("lo", -sense)):
        levels, differences, weights_here = raw[name]
        oriented = flip * differences
        for index, (value, share_value) in enumerate(zip(oriented, weights_here)):
            figures[f"{name}_level{index}_ps"] = value * 1e12
            figures[f"{name}_level{index}_w_pct"] = share_value
        level, weight, changes, met = meeting(levels, oriented, weights_here)
        if met:
            figures[f"{name}_meet_mv"] = level * 1e3
            figures[f"{name}_meet_w_pct"] = weight
        else:
            figures[f"{name}_forward_to_mv"] = level * 1e3
            figures[f"{name}_forward_to_w_pct"] = weight
        figures[f"{name}_met"] = int(met)
        figures[f"{name}_sign_changes"] = changes
        figures[f"{name}_window_mv"] = (level - points[name]) * 1e3
        figures[f"{name}_window_vt"] = (level - points[name]) / thermal
    figures["window_mv"] = min(figures["hi_window_mv"], figures["lo_window_mv"])
    figures["window_vt"] = min(figures["hi_window_vt"], figures["lo_window_vt"])
    return figures
