# Lock time, run lengths and step response from the model

import dataclasses
import json
import math
import os
import pathlib
import sys
from dataclasses import dataclass, replace

import numpy as np

from cowmix import blocks, fit, measure, model, spice

LOCK_LIMIT_NS = 2000.0
START_POINTS = 40
DUTIES = (0.45, 0.50, 0.55)
NEAR_BOUNDARY_DEG = (1.0, 10.0, 20.0)
FINE_SPAN_DEG = 3.0
FINE_STEP_DEG = 0.25
SETTLED_EDGES = 300
SETTLE_SKIP_EDGES = 40
STEP_DEG = 30.0
STEP_LOCK_DEG = (10.0, 15.0, 20.0)
STEP_SETTLE_EDGES = 16
STEP_EDGES = 120
UNBOUNDED = 10**6
LOCK_BAND = 15e-12
END_WINDOW_CYCLES = 128
RATES_GHZ = (1.6, 2.4)


def bus_to_halfrate(degrees):
    return np.asarray(degrees, dtype=float) / 2.0


# Each boundary with the quadrants on either side and the end of vc where they meet
BOUNDARIES = {"0/1": (0, 1, 1), "1/2": (1, 2, -1), "2/3": (2, 3, 1), "3/0": (3, 0, -1)}


def boundaries(parameters: model.Parameters):
    """Half-rate phase of the four boundaries over two bus periods, from 0 to 360 degrees.

    0/1 and 2/3 are hi boundaries (sel_i swaps) and 1/2 and 3/0 lo boundaries (sel_q swaps).
    Each lies half way between the two quadrants' ends at the control limit.
    """
    curve, limit = parameters.curve, parameters.vc_limit
    edges = {}
    for name, (before, after, end) in BOUNDARIES.items():
        last = float(curve.phase_deg(before, end * limit))
        first = float(curve.phase_deg(after, end * limit)) + (360.0 if after < before else 0.0)
        edges[name] = ((last + first) / 2) % 360.0
    return edges


def lock_positions(parameters: model.Parameters):
    """Lock positions in half-rate degrees: mid-curve, near each boundary and across it."""
    positions = []
    for name, at in boundaries(parameters).items():
        positions.append((f"mid after {name}", at + 45.0))
        for distance in NEAR_BOUNDARY_DEG:
            for side in (-1, 1):
                positions.append((f"{side * distance:+g} deg from {name}", at + side * bus_to_halfrate(distance)))
        for offset in np.arange(-FINE_SPAN_DEG, FINE_SPAN_DEG + 1e-9, FINE_STEP_DEG):
            positions.append((f"{offset:+.2f} deg across {name}", at + bus_to_halfrate(offset)))
    return [(label, float(phase % 360.0)) for label, phase in positions]


def state_at(parameters: model.Parameters, phase_deg: float):
    """Quadrant and vc that put J at a half-rate phase from 0 to 360 degrees."""
    phase = phase_deg % 360.0
    edges = boundaries(parameters)
    starts = [edges["3/0"], edges["0/1"], edges["1/2"], edges["2/3"]]
    quadrant = 3
    for index in range(4):
        low, high = starts[index], starts[(index + 1) % 4]
        if (low <= phase < high) if low < high else (phase >= low or phase < high):
            quadrant = index
            break
    # Quadrant 3 reaches past 360 degrees and quadrant 0 starts below 0
    if quadrant == 3 and phase < 180.0:
        phase += 360.0
    elif quadrant == 0 and phase > 180.0:
        phase -= 360.0
    return quadrant, parameters.curve.vc_for(quadrant, phase, parameters.vc_limit)


def reference_for(parameters: model.Parameters, frequency: float, lock_phase_deg: float) -> float:
    """ckref that puts lock, where the output is detector_offset ahead of ckref, at a half-rate phase."""
    return lock_phase_deg / 180.0 / frequency + parameters.detector_offset


@dataclass
class Batch:
    vc: np.ndarray
    quadrant: np.ndarray
    reference: np.ndarray
    duty: np.ndarray
    labels: list


def acquisition_batch(parameters, frequency, positions, starts=START_POINTS, duties=DUTIES) -> Batch:
    vc, quadrant, reference, duty, labels = [], [], [], [], []
    phases = np.arange(starts) * 360.0 / starts
    start_states = [state_at(parameters, phase) for phase in phases]
    for label, lock in positions:
        for phase, (start_quadrant, start_vc) in zip(phases, start_states):
            for ratio in duties:
                vc.append(start_vc)
                quadrant.append(start_quadrant)
                reference.append(reference_for(parameters, frequency, lock))
                duty.append(ratio)
                labels.append((label, f"quadrant {start_quadrant} at {2 * phase % 360:.1f}", ratio))
    return Batch(np.array(vc), np.array(quadrant), np.array(reference), np.array(duty), labels)


def settled_batch(parameters, frequency, positions, duties=DUTIES) -> Batch:
    vc, quadrant, reference, duty, labels = [], [], [], [], []
    for label, lock in positions:
        lock_quadrant, lock_vc = state_at(parameters, lock)
        for ratio in duties:
            vc.append(lock_vc)
            quadrant.append(lock_quadrant)
            reference.append(reference_for(parameters, frequency, lock))
            duty.append(ratio)
            labels.append((label, ratio))
    return Batch(np.array(vc), np.array(quadrant), np.array(reference), np.array(duty), labels)


# Lock time

@dataclass
class LockResult:
    worst_ns: float
    worst_label: tuple
    all_locked: bool
    false_locks: int
    false_label: tuple | None
    reached_ns: float
    reached_label: tuple
    lost: int
    runs: int


def lock_time(parameters, frequency, settings: model.LogicSettings, positions=None, starts=START_POINTS,
              duties=DUTIES, limit_ns=LOCK_LIMIT_NS) -> LockResult:
    """Worst time from the release of reset to the lock flag over the whole sweep.

    A run counts as locked only when its flag rose and its output ends within
    LOCK_BAND of the lock point. A run whose flag rose elsewhere is a false lock and
    counts as never locked, at the length of the run.
    """
    positions = lock_positions(parameters) if positions is None else positions
    batch = acquisition_batch(parameters, frequency, positions, starts, duties)
    cycles = int(math.ceil(limit_ns * 1e-9 * frequency))
    window = cycles - END_WINDOW_CYCLES
    trace = model.simulate(parameters, frequency, cycles, batch.vc, batch.quadrant, batch.reference,
                           batch.duty, settings, keep_trace=False, window_from=window)
    return lock_summary(trace, parameters.detector_offset, frequency, cycles, batch.labels)


def lock_summary(trace: model.Trace, detector_offset, frequency, cycles, labels) -> LockResult:
    """Worst lock time and the false locks of a sweep.

    A false lock is a run whose flag rose while the output was more than LOCK_BAND from
    lock. A run counts as locked only when its flag rose within the band and its output
    ends within it.
    """
    if trace.lock_error is None or len(trace.lock_error) != len(labels):
        raise measure.MeasureError("lock sweep: no distance from lock where the flag rose")
    edge_ns = model.LOGIC_DIVIDE / frequency * 1e9
    period = 1.0 / frequency
    wrapped = lambda skew: np.abs((np.asarray(skew) + detector_offset + period / 2) % period - period / 2)
    error = np.maximum(wrapped(trace.skew_low), wrapped(trace.skew_high))
    if not np.isfinite(error).all():
        raise measure.MeasureError("lock sweep: no end window was kept")
    flagged = trace.lock_edge > 0
    false = flagged & ~(trace.lock_error <= LOCK_BAND)
    true = flagged & ~false & (error < LOCK_BAND)
    times = np.where(true, trace.lock_edge * edge_ns, np.inf)
    worst = int(np.argmax(times))
    all_locked = bool(np.isfinite(times).all())
    worst_ns = float(times[worst]) if all_locked else float(cycles / frequency * 1e9)
    finite = np.isfinite(times)
    reached = float(times[finite].max()) if finite.any() else math.nan
    reached_label = labels[int(np.argmax(np.where(finite, times, -1)))]
    false_label = labels[int(np.argmax(false))] if false.any() else None
    return LockResult(worst_ns, labels[worst], all_locked, int(false.sum()), false_label, reached, reached_label,
                      int(trace.lost.sum()), len(labels))


# Run lengths for R, G and L

def settled_positions(parameters, step_deg=1.0):
    """Lock positions over a whole bus period, with a finer grid across both boundaries."""
    grid = [(f"{phase:.2f}", phase) for phase in bus_to_halfrate(np.arange(0.0, 720.0, step_deg))]
    fine = [entry for entry in lock_positions(parameters) if "across" in entry[0]]
    return grid + fine


@dataclass
class SettledResult:
    longest_run: int
    worst_label: tuple
    dither_pp: float
    dither_label: tuple


def settled_runs(parameters, frequency, settings=None, positions=None, duties=DUTIES) -> SettledResult:
    """Longest one-sign run and dither in settled tracking, the gear kept in tracking."""
    settings = settings or model.LogicSettings()
    settings = replace(settings, run_turbo=UNBOUNDED, run_loss=UNBOUNDED)
    positions = settled_positions(parameters) if positions is None else positions
    batch = settled_batch(parameters, frequency, positions, duties)
    cycles = SETTLED_EDGES * model.LOGIC_DIVIDE
    trace = model.simulate(parameters, frequency, cycles, batch.vc, batch.quadrant, batch.reference, batch.duty,
                           settings, turbo_start=False, lock_start=True, keep_trace=False,
                           window_from=SETTLE_SKIP_EDGES * model.LOGIC_DIVIDE)
    longest = trace.runs[SETTLE_SKIP_EDGES:].max(axis=0)
    dither = trace.skew_high - trace.skew_low
    run_worst, dither_worst = int(np.argmax(longest)), int(np.argmax(dither))
    return SettledResult(int(longest[run_worst]), batch.labels[run_worst], float(dither[dither_worst]),
                         batch.labels[dither_worst])


def run_after_turbo_exit(trace: model.Trace) -> np.ndarray:
    """Longest one-sign run between the first turbo exit and the next reversal, per run."""
    edges, size = trace.gear.shape
    result = np.zeros(size, dtype=int)
    for run in range(size):
        exits = np.nonzero(trace.gear[:-1, run] & ~trace.gear[1:, run])[0]
        if exits.size == 0:
            continue
        after = exits[0] + 1
        reversals = np.nonzero(trace.reversal[after + 1:, run])[0]
        stop = after + 1 + (reversals[0] if reversals.size else edges)
        result[run] = int(trace.runs[after:stop, run].max(initial=0))
    return result


def exit_runs(parameters, frequency, settings, starts=16, duties=DUTIES) -> int:
    """Longest one-sign run after a turbo exit in acquisition, turbo never re-entered."""
    settings = replace(settings, run_turbo=UNBOUNDED, run_loss=UNBOUNDED)
    batch = acquisition_batch(parameters, frequency, lock_positions(parameters), starts, duties)
    cycles = int(math.ceil(LOCK_LIMIT_NS * 1e-9 * frequency))
    trace = model.simulate(parameters, frequency, cycles, batch.vc, batch.quadrant, batch.reference, batch.duty,
                           settings, keep_trace=False)
    return int(run_after_turbo_exit(trace).max(initial=0))


def step_batch(parameters, frequency):
    """Locks 10 to 20 degrees to either side of each boundary and the 30-degree step back across it."""
    vc, quadrant, reference, duty, moves, labels = [], [], [], [], [], []
    for name, at in boundaries(parameters).items():
        for distance in STEP_LOCK_DEG:
            for side in (-1, 1):
                lock = (at + side * bus_to_halfrate(distance)) % 360.0
                lock_quadrant, lock_vc = state_at(parameters, lock)
                for ratio in DUTIES:
                    vc.append(lock_vc)
                    quadrant.append(lock_quadrant)
                    reference.append(reference_for(parameters, frequency, lock))
                    duty.append(ratio)
                    moves.append(-side * STEP_DEG / 360.0 / frequency)
                    labels.append((f"{side * distance:+g} deg from {name}", ratio))
    batch = Batch(np.array(vc), np.array(quadrant), np.array(reference), np.array(duty), labels)
    return batch, np.array(moves)


def step_runs(parameters, frequency, settings) -> tuple[int, int]:
    """Longest one-sign run after a 30-degree step across a boundary, and the swaps it made."""
    settings = replace(settings, run_loss=UNBOUNDED)
    batch, moves = step_batch(parameters, frequency)
    step_cycle = STEP_SETTLE_EDGES * model.LOGIC_DIVIDE
    cycles = (STEP_SETTLE_EDGES + STEP_EDGES) * model.LOGIC_DIVIDE
    wander = np.zeros((cycles, moves.size))
    wander[step_cycle:] = moves
    before = model.simulate(parameters, frequency, step_cycle, batch.vc, batch.quadrant, batch.reference,
                            batch.duty, settings, turbo_start=False, lock_start=True, keep_trace=False)
    trace = model.simulate(parameters, frequency, cycles, batch.vc, batch.quadrant, batch.reference, batch.duty,
                           settings, turbo_start=False, lock_start=True, wander=wander, keep_trace=False)
    longest = trace.runs[STEP_SETTLE_EDGES:].max(axis=0)
    crossed = trace.swaps - before.swaps
    if (crossed < 1).any():
        missed = [batch.labels[index] for index in np.nonzero(crossed < 1)[0]]
        raise measure.MeasureError(f"step: no swap after the step at {missed}")
    return int(longest.max()), int(crossed.min())


@dataclass
class RunLimits:
    run_lock: int
    run_turbo: int
    run_loss: int
    settled_run: int
    exit_run: int
    step_run: int
    dither_pp: float


def run_limits(parameters, frequency, settings=None) -> RunLimits:
    """R, G and L that this corner and rate need, by the rules of the architecture's Quadrants section."""
    settings = settings or model.LogicSettings()
    settled = settled_runs(parameters, frequency, settings)
    run_lock = max(1, math.ceil(1.5 * settled.longest_run))
    exit_run = exit_runs(parameters, frequency, replace(settings, run_lock=run_lock))
    run_turbo = max(run_lock + 1, exit_run + 1)
    step_run, _ = step_runs(parameters, frequency, replace(settings, run_lock=run_lock, run_turbo=run_turbo))
    run_loss = max(math.ceil(1.5 * step_run), run_turbo + 1)
    return RunLimits(run_lock, run_turbo, run_loss, settled.longest_run, exit_run, step_run, settled.dither_pp)


# Step response against the transistors

SETTLE_BAND = 15e-12


def step_gaps(transistor_skew, model_skew, step, transistor_quadrant=None, model_quadrant=None,
              cycle=model.LOGIC_DIVIDE) -> dict:
    """The four gaps of the model's step response against the transistors', in percent.

    Both skews are the output edge against ckref in seconds, one value a bus cycle from
    the first output edge after ckref steps. Each is averaged over logic cycles of
    `cycle` bus cycles, so the dither that row dither judges does not count twice.
    trace is the largest gap of the averaged traces and mean the gap of the settled
    means, both against the step; half and settle are the differences of the times to
    cross half the step and to settle within 15 ps, against the transistors' times.
    A settled mean is that of the last quarter of an averaged trace, and both traces'
    times are taken against the transistors' own, because the loop waits at the quadrant
    boundary near half the step and a level of the model's own would move its crossing
    by the whole wait. Where quadrant traces are given, the swaps must match in number
    and order.
    """
    measured = _trace(transistor_skew, "transistor skew")
    modelled = _trace(model_skew, "model skew")
    if measured.size != modelled.size:
        raise measure.MeasureError(f"step error: {measured.size} transistor cycles against {modelled.size} model cycles")
    try:
        size = abs(float(step))
    except (TypeError, ValueError):
        raise measure.MeasureError("step error: step is not a number") from None
    if not math.isfinite(size) or size == 0:
        raise measure.MeasureError("step error: step must be finite and not zero")

    if (transistor_quadrant is None) != (model_quadrant is None):
        raise measure.MeasureError("step error: give both quadrant traces or neither")
    if transistor_quadrant is not None:
        swaps = [_swaps(trace) for trace in (transistor_quadrant, model_quadrant)]
        if swaps[0] != swaps[1]:
            raise measure.MeasureError(f"step error: transistor quadrants {swaps[0]} against model {swaps[1]}")

    measured = _averaged(measured, cycle, "transistor skew")
    modelled = _averaged(modelled, cycle, "model skew")
    settled = _settled(measured)
    measured_times = _response(measured, settled, size, cycle, "transistor skew")
    modelled_times = _response(modelled, settled, size, cycle, "model skew")
    return {
        "trace": 100.0 * float(np.max(np.abs(measured - modelled))) / size,
        "half": 100.0 * abs(modelled_times[0] - measured_times[0]) / measured_times[0],
        "settle": 100.0 * abs(modelled_times[1] - measured_times[1]) / measured_times[1],
        "mean": 100.0 * abs(_settled(modelled) - settled) / size,
    }


def step_error_pct(transistor_skew, model_skew, step, transistor_quadrant=None, model_quadrant=None,
                   cycle=model.LOGIC_DIVIDE) -> float:
    """model_error_pct: the largest of the four gaps of step_gaps."""
    return max(step_gaps(transistor_skew, model_skew, step, transistor_quadrant, model_quadrant, cycle).values())


def _averaged(trace, cycle, name):
    count = trace.size // cycle
    if count < 4:
        raise measure.MeasureError(f"step error: {name} spans {count} logic cycles, fewer than 4")
    return trace[:count * cycle].reshape(count, cycle).mean(axis=1)


def _settled(trace):
    return float(np.mean(trace[-max(2, trace.size // 4):]))


def _response(trace, settled, size, cycle, name):
    """Times to half the step and to settle within the band around settled, in bus cycles."""
    error = np.abs(trace - settled)
    inside = np.flatnonzero(error <= size / 2)
    if inside.size == 0:
        raise measure.MeasureError(f"step error: {name} never comes within half the step of the settled mean")
    outside = np.flatnonzero(error > SETTLE_BAND)
    first = int(outside[-1]) + 1 if outside.size else 0
    if first >= trace.size:
        raise measure.MeasureError(f"step error: {name} does not settle within 15 ps by its last logic cycle")
    return (int(inside[0]) + 1) * cycle, (first + 1) * cycle


def _swaps(quadrants):
    trace = _trace(quadrants, "quadrant").astype(int)
    return [int(value) for value in trace[np.r_[True, np.diff(trace) != 0]]]


def _trace(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"step error: {name} is not numeric") from None
    if array.ndim != 1 or array.size < 2:
        raise measure.MeasureError(f"step error: {name} needs at least two cycles")
    if not np.isfinite(array).all():
        raise measure.MeasureError(f"step error: {name} holds NaN or infinite values")
    return array


def model_step_response(parameters, frequency, vc, quadrant, skew, step, cycles, turbo=False, locked=True,
                        duty=0.5, settings=None) -> model.Trace:
    """The model's response to a move of ckref by step seconds, from the loop's own state.

    vc, quadrant and skew are the transistor run's values at the step, so the model's
    ckref is placed from its own curve to give the same skew. The returned trace's skew
    starts at the first bus cycle after the step.
    """
    settings = settings or model.LogicSettings()
    period = 1.0 / frequency
    delay = parameters.curve.phase_deg(quadrant, vc) / 180.0 * period
    reference = float(delay - skew)
    wander = np.full((-(-cycles // model.LOGIC_DIVIDE) * model.LOGIC_DIVIDE, 1), float(step))
    trace = model.simulate(parameters, frequency, cycles, vc, quadrant, reference, duty, settings,
                           turbo_start=turbo, lock_start=locked, wander=wander)
    trace.skew = trace.skew[:cycles, 0]
    trace.quadrant = trace.quadrant[:cycles, 0]
    trace.turbo = trace.turbo[:cycles, 0]
    trace.vc = trace.vc[:cycles, 0]
    return trace


def model_error_pct(parameters, frequency, skew_after, quadrant_after, vc, quadrant, skew_before, step,
                    turbo=False, locked=True) -> float:
    """Error of the model on the transistor loop's step response, by step_error_pct.

    skew_after and quadrant_after are the transistor run's traces, one value a bus
    cycle from the first output edge after ckref moves by step seconds (negative when
    ckref moves earlier) to the end of the run. vc, quadrant and skew_before are its
    state just before the step, and turbo and locked its gear and lock flag there.
    """
    skew_after = _trace(skew_after, "transistor skew")
    trace = model_step_response(parameters, frequency, vc, quadrant, skew_before, step, skew_after.size,
                                turbo=turbo, locked=locked)
    gaps = step_gaps(skew_after, trace.skew, step, quadrant_after, trace.quadrant)
    print("model step gaps: " + ", ".join(f"{name} {value:.1f}%" for name, value in gaps.items()),
          file=sys.stderr, flush=True)
    return max(gaps.values())


# Bench

def rate_ghz() -> float:
    value = (os.environ.get("SIGNOFF_FCLK_GHZ") or os.environ.get("SIGNOFF_fclk_ghz") or "").strip()
    if not value:
        raise spice.SpiceError("SIGNOFF_FCLK_GHZ is not set (the model bench runs at fclk_ghz 1.6 and 2.4)")
    try:
        rate = float(value)
    except ValueError:
        raise spice.SpiceError(f"SIGNOFF_FCLK_GHZ is not a number: {value!r}") from None
    if not 1.0 <= rate <= 3.0:
        raise spice.SpiceError(f"SIGNOFF_FCLK_GHZ {rate} is outside the clock range")
    return rate


def fitted(frequency: float) -> model.Parameters:
    corner = spice.corner()
    figures = blocks.measure_blocks(frequency)
    source = f"block benches at {corner['name']} and {frequency / 1e9:g} GHz (schematic)"
    parameters = fit.parameters(figures, corner["name"], corner["temp"], source)
    _, rms = fit.fit_curve(figures.curve, corner["temp"])
    describe(parameters, rms)
    return parameters


def describe(parameters: model.Parameters, rms=None):
    curve = parameters.curve
    print(f"model: parameters from {parameters.source}", file=sys.stderr)
    for quadrant in range(4):
        print(f"model: quadrant {quadrant} curve offset {curve.offset_deg[quadrant]:.2f} span {curve.span_deg[quadrant]:.2f} deg,"
              f" centre {curve.centre_v[quadrant] * 1e3:.1f} mV, scale {curve.scale_v[quadrant] * 1e3:.2f} mV,"
              f" sine {curve.sine[quadrant]:.3f}, cosine {curve.cosine[quadrant]:.3f}", file=sys.stderr)
    if rms is not None:
        print(f"model: curve fit residual {rms:.3f} half-rate degrees rms", file=sys.stderr)


def parameter_figures(parameters: model.Parameters, frequency: float) -> dict[str, float]:
    curve = parameters.curve
    figures = {
        "track_step_mv": parameters.track_slew / frequency * 1e3,
        "turbo_step_mv": parameters.turbo_slew / frequency * 1e3,
        "leak_200mv_pct": 100 * parameters.leak_slew(0.2) / parameters.track_slew,
        "pump_offset_pct": 100 * parameters.pump_offset_slew / parameters.track_slew,
        "detector_offset_ps": parameters.detector_offset * 1e12,
        "latency_cycles": float(parameters.latency_cycles),
        "hi_assert_mv": parameters.hi_assert * 1e3,
        "hi_release_mv": parameters.hi_release * 1e3,
        "lo_assert_mv": parameters.lo_assert * 1e3,
        "lo_release_mv": parameters.lo_release * 1e3,
        "flag_lag_ns": parameters.flag_lag * 1e9,
        "vc_limit_mv": parameters.vc_limit * 1e3,
        "detector_hysteresis_ps": parameters.detector_hysteresis * 1e12,
        "hold_engage_cycles": parameters.hold_engage * frequency,
        "hold_release_cycles": parameters.hold_release * frequency,
    }
    if parameters.flag_release_lag is not None:
        figures["flag_release_lag_ns"] = parameters.flag_release_lag * 1e9
    for quadrant in range(4):
        figures[f"curve_q{quadrant}_centre_mv"] = curve.centre_v[quadrant] * 1e3
        figures[f"curve_q{quadrant}_scale_mv"] = curve.scale_v[quadrant] * 1e3
    return figures


def evaluate(parameters: model.Parameters, frequency: float, settings=None) -> dict[str, float]:
    """Figures of the model bench for one set of parameters and one clock rate."""
    settings = settings or model.LogicSettings()
    figures = parameter_figures(parameters, frequency)

    print("model: settled runs, turbo exits and the 30-degree step", file=sys.stderr, flush=True)
    limits = run_limits(parameters, frequency, settings)
    figures.update({
        "settled_run": float(limits.settled_run),
        "exit_run": float(limits.exit_run),
        "step_run": float(limits.step_run),
        "run_lock_need": float(limits.run_lock),
        "run_turbo_need": float(limits.run_turbo),
        "run_loss_need": float(limits.run_loss),
        "dither_pp_ps": limits.dither_pp * 1e12,
    })
    covered = (settings.run_lock >= limits.run_lock and settings.run_turbo >= limits.run_turbo
               and settings.run_loss >= limits.run_loss)
    figures["defaults_cover"] = 1.0 if covered else 0.0
    figures["run_lock"] = float(settings.run_lock)
    figures["run_turbo"] = float(settings.run_turbo)
    figures["run_loss"] = float(settings.run_loss)

    print(f"model: jitter transfer at {JITTER_AMPLITUDE * 1e12:g} ps", file=sys.stderr, flush=True)
    gains = jitter_transfer(parameters, frequency)
    print("model: jitter gains " + ", ".join(f"{f / 1e6:g} MHz {g:.3f}" for f, g in zip(JITTER_FREQUENCIES, gains)),
          file=sys.stderr)
    figures["jitter_peak_db"] = 20 * math.log10(max(gains.max(), 1.0))
    try:
        figures["jitter_bw_mhz"] = bandwidth(JITTER_FREQUENCIES, gains) / 1e6
    except measure.MeasureError as error:
        print(f"model: no jitter bandwidth printed: {error}", file=sys.stderr)

    print(f"model: lock sweep with R {settings.run_lock}, G {settings.run_turbo}, L {settings.run_loss}",
          file=sys.stderr, flush=True)
    result = lock_time(parameters, frequency, settings)
    print(f"model: worst lock {result.worst_ns:.1f} ns at {result.worst_label} (lock position, start phase in"
          f" bus degrees, input duty), {result.runs} runs, {result.lost} lost lock", file=sys.stderr)
    if not result.all_locked:
        print(f"model: some runs never reached lock within {LOCK_LIMIT_NS:g} ns, so lock_ns is the length of the run;"
              f" the slowest run that did lock took {result.reached_ns:.1f} ns at {result.reached_label}", file=sys.stderr)
    if result.false_locks:
        print(f"model: {result.false_locks} runs raised the lock flag away from the lock point, first at"
              f" {result.false_label}", file=sys.stderr)
    figures["lock_ns"] = result.worst_ns
    figures["false_locks"] = float(result.false_locks)
    figures["lock_lost_runs"] = float(result.lost)
    return figures


def save(parameters: model.Parameters, frequency: float):
    """Keep the fitted parameters beside the run's decks, for studies outside the bench."""
    folder = spice.run_folder(f"parameters_{frequency / 1e9:g}ghz")
    record = dataclasses.asdict(parameters)
    record["frequency"] = frequency
    (folder / "parameters.json").write_text(json.dumps(record, indent=1) + "\n")


def load(path) -> tuple[model.Parameters, float]:
    record = json.loads(pathlib.Path(path).read_text())
    frequency = record.pop("frequency")
    curve = {key: tuple(value) for key, value in record["curve"].items()}
    curve["residual_deg"] = tuple(tuple(values) for values in curve.get("residual_deg", ()))
    record["curve"] = model.MixerCurve(**curve)
    return model.Parameters(**record), frequency


def run() -> dict[str, float]:
    frequency = rate_ghz() * 1e9
    parameters = fitted(frequency)
    save(parameters, frequency)
    return evaluate(parameters, frequency)


# Jitter transfer

JITTER_AMPLITUDE = 2e-12
JITTER_FREQUENCIES = (1e6, 3e6, 10e6, 30e6, 100e6, 200e6, 400e6)
JITTER_PERIODS = 4


def jitter_transfer(parameters, frequency, lock_phase_deg=None, amplitude=JITTER_AMPLITUDE,
                    frequencies=JITTER_FREQUENCIES) -> np.ndarray:
    """Output phase over ckref phase for a sine of ckref phase, one gain for each frequency.

    The loop starts settled in tracking at mid-curve. Because the detector is bang-bang,
    the gain depends on the amplitude as well as the frequency.
    """
    if lock_phase_deg is None:
        lock_phase_deg = boundaries(parameters)["0/1"] + 45.0
    quadrant, vc = state_at(parameters, lock_phase_deg)
    reference = reference_for(parameters, frequency, lock_phase_deg)
    frequencies = np.asarray(frequencies, dtype=float)
    cycles = int(math.ceil(JITTER_PERIODS * frequency / frequencies.min() / model.LOGIC_DIVIDE)) * model.LOGIC_DIVIDE
    time = np.arange(cycles) / frequency
    wander = amplitude * np.sin(2 * np.pi * time[:, None] * frequencies[None, :])
    trace = model.simulate(parameters, frequency, cycles, np.full(frequencies.size, vc), quadrant, reference,
                           0.5, model.LogicSettings(run_turbo=UNBOUNDED, run_loss=UNBOUNDED),
                           turbo_start=False, lock_start=True, wander=wander)
    gains = []
    for index, modulation in enumerate(frequencies):
        keep = time >= time[-1] - (JITTER_PERIODS - 1) / modulation
        output = trace.skew[:cycles, index] + wander[:, index]
        gains.append(measure.sine_amplitude(time[keep], output[keep], modulation) / amplitude)
    return np.array(gains)


def bandwidth(frequencies, gains) -> float:
    """Lowest frequency where the gain falls below -3 dB, interpolated on log scales."""
    frequencies, gains = np.asarray(frequencies, dtype=float), np.asarray(gains, dtype=float)
    below = np.nonzero(gains < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise measure.MeasureError("jitter transfer: the -3 dB point lies outside the swept frequencies")
    high, low = below[0], below[0] - 1
    share = (math.log(gains[low]) - math.log(1 / math.sqrt(2))) / (math.log(gains[low]) - math.log(gains[high]))
    return float(math.exp(math.log(frequencies[low]) + share * (math.log(frequencies[high]) - math.log(frequencies[low]))))
