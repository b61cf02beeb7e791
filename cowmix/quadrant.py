"""Phase step at the quadrant swaps of the quadrant bench."""

import os
import pathlib

import numpy

from cowmix import measure, spice

TABLE = "quadrant.txt"

# One boundary after another in the forward direction: a swap forward at the assert
# point, a swap back there, and a swap forward from inside the hysteresis band.
SWAPS_PER_BOUNDARY = 3
BOUNDARY_SELECTS = ("i", "q", "i", "q")
EXPECTED = tuple(select for select in BOUNDARY_SELECTS for _ in range(SWAPS_PER_BOUNDARY))

# Fitting windows, in bus periods from the swap
BEFORE = 10.0
AFTER = 10.0
GUARD_BEFORE = 0.5
GUARD_AFTER = 3.0
RESTART_EDGES = 4
MIN_EDGES = 4

COLUMNS = ("time", "v(ck_out_p)", "v(ck_out_n)", "v(ckp_s)", "v(ckn_s)", "v(sel_i)", "v(sel_q)", "ix", "iy")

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


def step_at(swap, out_edges, phases, period):
    """Phase jump at one swap, from a common slope and an offset fitted on both sides."""
    start, stop = swap - BEFORE * period, swap + AFTER * period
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
    times = out_edges[chosen] - swap
    unwrapped = numpy.unwrap(phases[chosen], period=period)
    parity = 1.0 - 2.0 * (numpy.round(times / period) % 2)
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
    found = steps(table["time"], table["v(ck_out_p)"], table["v(ck_out_n)"], table["v(ckp_s)"],
                  table["v(ckn_s)"], table["v(sel_i)"], table["v(sel_q)"], threshold)
    figures = {f"swap{index}_ps": value * 1e12 for index, value in enumerate(found)}

    # Weight of the slot that changes sign before each swap
    time = table["time"]
    period = float(numpy.median(numpy.diff(measure.edges(time, table["v(ckp_s)"], table["v(ckn_s)"], +1))))
    swaps = swap_times(time, table["v(sel_i)"], table["v(sel_q)"], threshold)
    found_weights = weights(time, table["ix"], table["iy"], swaps, period)
    for index, weight in enumerate(found_weights):
        figures[f"swap{index}_w_pct"] = weight
    figures["step_ps"] = worst(found) * 1e12
    return figures
