"""Closed loop on transistors."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from cowmix import curve, measure, model, modelbench, netlist, spice

FREQUENCY = 2.4e9
LOCK_PAST_BOUNDARY_DEG = 15.0
START_BEFORE_LOCK_DEG = 60.0
STEP_DEG = 30.0

# Run lengths in bus cycles. The acquisition runs from 60 degrees off lock through its
# dither window; the step run starts in lock in quadrant 1 and takes the 30-degree step.
RESET_CYCLES = 24
ACQUIRE_END_CYCLE = 1550
STEP_CYCLE = 700
END_CYCLE = 1850
MIDDLE_END_CYCLE = 1000
STEP_RUN_QUADRANT = 1
SETTLED_CYCLES = 512
WINDOW_CYCLES = 128

DITHER_BAND = 15e-12
FIRST_EDGE = 100e-12

LOGIC_MODEL = netlist.ROOT / "build" / "rtl" / "cowmix_cosim.vvp"

# The same logic loaded with quadrant 1, lock and the tracking gear, for the step run
LOGIC_MODEL_LOCKED = netlist.ROOT / "build" / "rtl" / "cowmix_cosim_locked.vvp"

COLUMNS = (
    "time", "v(ckout_p)", "v(ckout_n)", "v(ckref_p)", "v(ckref_n)", "v(vc_p)", "v(vc_n)",
    "v(lock)", "v(sel_i)", "v(sel_q)", "v(turbo)", "v(hold)", "v(clk_ok)", "i(vccip)", "i(vddip)",
)


@dataclass
class Plan:
    period: float
    reference_delay: float
    vc_start: float
    vc_lock: float
    vc_relock: float
    middle_delay: float
    vc_middle: float


@dataclass
class Run:
    """One whole-deck loop run: its reference placement, preset and length."""

    name: str
    period: float
    reference_delay: float
    vc_preset: float
    end_cycle: int
    step_cycle: int | None = None
    in_lock: bool = False

    @property
    def steps(self) -> tuple[tuple[int, float], ...]:
        if self.step_cycle is None:
            return ()
        return ((self.step_cycle, -STEP_DEG / 360.0 * self.period),)


def clock_frequency() -> float:
    """Bus clock of the run: 2.4 GHz, or the fclk_ghz that `signoff sim --at` sets."""
    text = os.environ.get("SIGNOFF_FCLK_GHZ", "").strip()
    if not text:
        return FREQUENCY
    try:
        gigahertz = float(text)
    except ValueError:
        raise spice.SpiceError(f"SIGNOFF_FCLK_GHZ is not a number: {text!r}") from None
    if not 1.6 <= gigahertz <= 2.4:
        raise spice.SpiceError(f"SIGNOFF_FCLK_GHZ {gigahertz} lies outside the clock range of 1.6 to 2.4 GHz")
    return gigahertz * 1e9


def plan(shape: curve.Curve) -> Plan:
    """Place lock past the 0/1 boundary, the start before it, and the mid-curve lock, from the measured curve."""
    period = shape.period
    degree = period / 360.0
    lock = LOCK_PAST_BOUNDARY_DEG * degree
    start = lock - START_BEFORE_LOCK_DEG * degree
    relock = lock - STEP_DEG * degree
    vc_middle, middle_delay = shape.steepest(0)
    return Plan(
        period=period,
        reference_delay=shape.boundary + lock,
        vc_start=shape.vc_for(0, start),
        vc_lock=shape.vc_for(1, lock),
        vc_relock=shape.vc_for(0, relock),
        middle_delay=middle_delay,
        vc_middle=vc_middle,
    )


def runs(setting: Plan) -> tuple[Run, Run, Run]:
    """The acquisition across the boundary, the step back across it, and the run in lock at mid-curve."""
    acquire = Run("acquire", setting.period, setting.reference_delay, setting.vc_start, ACQUIRE_END_CYCLE)
    step = Run("step", setting.period, setting.reference_delay, setting.vc_lock, END_CYCLE, STEP_CYCLE,
               in_lock=True)
    middle = Run("middle", setting.period, setting.middle_delay, setting.vc_middle, MIDDLE_END_CYCLE)
    return acquire, step, middle


DECK = netlist.ROOT / "benches" / "loop.sp"


def deck_settings(job: Run) -> dict[str, float]:
    """The loop deck's parameters for one run."""
    shift = job.steps[0][1] if job.steps else 0.0
    return {
        "period": job.period,
        "delay": job.reference_delay,
        "vc": job.vc_preset,
        "step_cycle": job.step_cycle if job.step_cycle is not None else job.end_cycle,
        "shift": shift,
        "stop_cycles": job.end_cycle,
        "release_cycles": RESET_CYCLES,
    }


def prepare(job: Run, folder) -> str:
    """The run's deck, with its compiled logic linked into its folder as logic.vvp."""
    model_file = LOGIC_MODEL_LOCKED if job.in_lock else LOGIC_MODEL
    if not model_file.is_file():
        raise spice.SpiceError(f"missing compiled logic {model_file}")
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "logic.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(model_file)

    # Keep the step out of the last low time of ckref, as the deck switches there
    if job.steps:
        rise = netlist.EDGE / job.period
        shift = job.steps[0][1]
        if 0.5 * job.period - rise * job.period - abs(shift) < netlist.EDGE:
            raise spice.SpiceError(f"ckref: a shift of {shift * 1e12:.1f} ps leaves no low time to switch in")
    return netlist.bench_deck(DECK, deck_settings(job))


def run(frequency: float | None = None) -> dict[str, float]:
    frequency = frequency or clock_frequency()
    shape = curve.measure_curve(frequency)
    setting = plan(shape)
    corner = spice.corner()
    vcc, vdd_logic = corner["vcc"], corner["vdd"]
    threshold = vdd_logic / 2
    period = setting.period
    release = RESET_CYCLES * period

    # Run the three decks side by side, and fit the model on its block benches meanwhile
    acquire, step, middle = runs(setting)
    folder = spice.run_folder("loop")
    jobs = [(prepare(job, folder / job.name), folder / job.name, "loop") for job in (acquire, step, middle)]
    with ThreadPoolExecutor(max_workers=1) as pool:
        fitting = pool.submit(modelbench.fitted, frequency)
        spice.run_together(jobs)
        try:
            parameters = fitting.result()
        except (spice.SpiceError, ValueError, ArithmeticError) as error:
            print(f"loop: model not fitted, so model_error_pct is not printed: {type(error).__name__}: {error}",
                  file=sys.stderr)
            parameters = None
    tables = [spice.read_table(folder / job.name / "loop.txt") for job in (acquire, step, middle)]

    t_step = FIRST_EDGE + step.step_cycle * period
    figures, step_response = evaluate_runs(*tables, period, t_step, release, vcc, vdd_logic, threshold)

    # Leave model_error_pct out, and so failed, when the comparison cannot be made
    if parameters is not None:
        try:
            figures["model_error_pct"] = model_error(parameters, frequency, tables[1], t_step, period, threshold)
        except (ValueError, IndexError, ArithmeticError) as error:
            print(f"loop: model_error_pct is not printed: {type(error).__name__}: {error}", file=sys.stderr)

    # Keep the step response (bus cycle, edge time, skew of ckout against ckref) for the model comparison
    np.savetxt(
        folder / "step_response.txt", np.column_stack(step_response),
        header="cycle time_s skew_s (ckout against ckref, from the step on)",
    )

    figures["fclk_ghz"] = frequency / 1e9
    figures["lock_past_boundary_deg"] = LOCK_PAST_BOUNDARY_DEG
    figures["vc_start_mv"] = setting.vc_start * 1e3
    figures["vc_lock_mv"] = setting.vc_lock * 1e3
    figures["vc_middle_mv"] = setting.vc_middle * 1e3
    return figures


def check_columns(table, names=COLUMNS):
    for name in names:
        if name not in table:
            raise measure.MeasureError(f"loop table has no column {name}")
        if not np.all(np.isfinite(table[name])):
            raise measure.MeasureError(f"loop table column {name} is not finite")


def settled_dither(table, period, until, threshold) -> float | None:
    """Peak-to-peak skew over the SETTLED_CYCLES bus cycles before `until`, or None unless all in tracking."""
    check_columns(table)
    time = table["time"]
    since = until - SETTLED_CYCLES * period
    if since < time[0] or until > time[-1] + period / 2:
        raise measure.MeasureError(f"the run holds no {SETTLED_CYCLES} bus cycles before {until * 1e9:.1f} ns")
    span = (time >= since) & (time <= until)
    tracking = np.all(table["v(turbo)"][span] < threshold) and np.all(table["v(hold)"][span] < threshold)
    if not tracking:
        return None
    out = measure.edges(time, table["v(ckout_p)"], table["v(ckout_n)"], +1)
    ref = measure.edges(time, table["v(ckref_p)"], table["v(ckref_n)"], +1)
    window = (out >= since) & (out <= until)
    if np.count_nonzero(window) < SETTLED_CYCLES - 2:
        raise measure.MeasureError(f"only {np.count_nonzero(window)} output edges in {SETTLED_CYCLES} bus cycles")
    return measure.peak_to_peak(measure.skew(out[window], ref, period))


def evaluate_runs(acquire_table, step_table, middle_table, period, t_step, release, vcc, vdd_logic, threshold):
    """Figures of the three runs, and the step response.

    Lock must be reached in the acquisition and held to its end, and in the step run, which
    starts with it set, held through the step to a settled end. crossings is the smaller
    of the acquisition's swaps and the step run's swaps after the step, and dither the worse
    of the acquisition's last window and the mid-curve run's.
    """
    figures, acquired = evaluate_acquisition(acquire_table, period, release, threshold)
    stepped, response = evaluate(step_table, period, t_step, release, vcc, vdd_logic, threshold)
    figures["step_run_locked"] = stepped.pop("locked")
    figures.update(stepped)
    figures["locked"] = 1.0 if (acquired and figures["step_run_locked"] == 1.0) else 0.0
    figures["crossings"] = float(min(figures["swaps_before_step"], figures["swaps_after_step"]))

    middle = settled_dither(middle_table, period, middle_table["time"][-1], threshold)
    if middle is not None:
        figures["dither_middle_ps"] = middle * 1e12
    worst = worst_dither(figures.get("dither_boundary_ps"), figures.get("dither_middle_ps"))
    if worst is not None:
        figures["dither_pp_ps"] = worst
    return figures, response


def worst_dither(*values) -> float | None:
    """The larger dither, and None when either run gave none."""
    if any(value is None for value in values):
        return None
    for value in values:
        if not np.isfinite(value) or value < 0:
            raise measure.MeasureError(f"dither {value!r} is not a peak-to-peak value")
    return float(max(values))


def swaps(time, table, threshold, t_step, since=-np.inf) -> tuple[int, int]:
    """Quadrant swaps (toggles of sel_i and sel_q) after `since`, before and after the step."""
    before = after = 0
    for name in ("v(sel_i)", "v(sel_q)"):
        toggles = measure.crossings(time, table[name], threshold, 0)
        toggles = toggles[toggles > since]
        before += int(np.count_nonzero(toggles < t_step))
        after += int(np.count_nonzero(toggles >= t_step))
    return before, after


def first_lock(table, release, threshold) -> float:
    """Time of the first rise of the lock flag after the reset release, or infinity."""
    rises = measure.crossings(table["time"], table["v(lock)"], threshold, +1)
    rises = rises[rises > release]
    return float(rises[0]) if len(rises) else np.inf


def held_from(table, since, period, threshold) -> bool:
    """True when the lock flag stays high from one bus cycle after `since` to the end."""
    time = table["time"]
    return bool(np.all(table["v(lock)"][time >= since + period] > threshold))


def evaluate_acquisition(table, period, release, threshold) -> tuple[dict[str, float], bool]:
    """Lock time, swaps and boundary dither of the run from 60 degrees off lock, and whether lock held."""
    check_columns(table)
    time = table["time"]
    locked_at = first_lock(table, release, threshold)
    held = np.isfinite(locked_at) and held_from(table, locked_at, period, threshold)
    before, _ = swaps(time, table, threshold, np.inf)

    figures = {"swaps_before_step": float(before), "acquire_held": 1.0 if held else 0.0}
    if np.isfinite(locked_at):
        figures["lock_ns"] = (locked_at - release) * 1e9
    dither = settled_dither(table, period, time[-1], threshold)
    if dither is not None:
        figures["dither_boundary_ps"] = dither * 1e12
    return figures, held


def evaluate(table, period, t_step, release, vcc, vdd_logic, threshold):
    """Figures of the step run, and its step response per bus cycle."""
    check_columns(table)
    time = table["time"]
    out = measure.edges(time, table["v(ckout_p)"], table["v(ckout_n)"], +1)
    ref = measure.edges(time, table["v(ckref_p)"], table["v(ckref_n)"], +1)
    skews = measure.skew(out, ref, period)

    locked_at = first_lock(table, release, threshold)
    held = locked_at < t_step and held_from(table, locked_at, period, threshold)

    # Judge the end of the run for settled tracking
    end = time[-1]
    window = out > end - WINDOW_CYCLES * period
    tracking = bool(np.all(table["v(turbo)"][time > end - WINDOW_CYCLES * period] < threshold))
    dither_end = measure.peak_to_peak(skews[window])
    centred = abs(float(np.median(skews[window]))) < DITHER_BAND
    settled = tracking and dither_end <= DITHER_BAND and centred

    # Count swaps from the quadrant load on, which the logic makes at its reset release
    loaded = time[quadrant_at(table, time, threshold) == STEP_RUN_QUADRANT]
    if not len(loaded) or loaded[0] >= t_step:
        raise measure.MeasureError(f"the step run is not in quadrant {STEP_RUN_QUADRANT} before the step")
    before, after = swaps(time, table, threshold, t_step, since=loaded[0])

    current = -table["i(vccip)"] * vcc - table["i(vddip)"] * vdd_logic
    span = time > end - WINDOW_CYCLES * period
    power = float(np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0]))

    figures = {
        "locked": 1.0 if (held and settled) else 0.0,
        "swaps_after_step": float(after),
        "step_run_swaps_before_step": float(before),
        "power_mw": power * 1e3,
        "tracking_end": 1.0 if tracking else 0.0,
    }
    if np.isfinite(locked_at):
        figures["step_run_lock_ns"] = (locked_at - release) * 1e9

    # Step response: output skew against ckref for each bus cycle from the step to the end
    after_step = out >= t_step
    cycles = np.floor((out[after_step] - t_step) / period).astype(int)
    response = (cycles, out[after_step], skews[after_step])
    return figures, response


# Model against the transistors

def quadrant_at(table, times, threshold) -> np.ndarray:
    """Quadrant index from sel_i and sel_q at the given times, numbered as the model numbers it."""
    sel_i = np.interp(times, table["time"], table["v(sel_i)"]) > threshold
    sel_q = np.interp(times, table["time"], table["v(sel_q)"]) > threshold
    return model.quadrant_of(sel_i, sel_q)


def step_state(table, t_step, period, threshold):
    """vc, quadrant, skew, gear and lock flag over the logic cycle before the step."""
    check_columns(table)
    time = table["time"]
    since = t_step - model.LOGIC_DIVIDE * period
    if since < time[0] or t_step > time[-1]:
        raise measure.MeasureError(f"the run does not cover the logic cycle before {t_step * 1e9:.1f} ns")
    span = (time >= since) & (time < t_step)
    vc = float(np.mean(table["v(vc_p)"][span] - table["v(vc_n)"][span]))

    out = measure.edges(time, table["v(ckout_p)"], table["v(ckout_n)"], +1)
    ref = measure.edges(time, table["v(ckref_p)"], table["v(ckref_n)"], +1)
    window = (out >= since) & (out < t_step)
    if np.count_nonzero(window) < model.LOGIC_DIVIDE - 2:
        raise measure.MeasureError(f"only {np.count_nonzero(window)} output edges in the logic cycle before the step")
    skew = float(np.mean(measure.skew(out[window], ref, period)))

    quadrants = quadrant_at(table, time[span], threshold)
    if np.any(quadrants != quadrants[-1]):
        raise measure.MeasureError("the quadrant changes in the logic cycle before the step")
    turbo = bool(np.interp(t_step, time, table["v(turbo)"]) > threshold)
    locked = bool(np.interp(t_step, time, table["v(lock)"]) > threshold)
    return vc, int(quadrants[-1]), skew, turbo, locked


def step_traces(table, t_step, period, threshold):
    """Skew and quadrant at every output edge after the step, one value a bus cycle."""
    time = table["time"]
    out = measure.edges(time, table["v(ckout_p)"], table["v(ckout_n)"], +1)
    ref = measure.edges(time, table["v(ckref_p)"], table["v(ckref_n)"], +1)
    after = out[out >= t_step]
    if len(after) < 2:
        raise measure.MeasureError("no output edges after the step")
    gaps = np.diff(after)
    if np.any(gaps < 0.5 * period) or np.any(gaps > 1.5 * period):
        raise measure.MeasureError("the output misses or doubles an edge after the step")
    return measure.skew(after, ref, period), quadrant_at(table, after, threshold)


def model_error(parameters, frequency, table, t_step, period, threshold) -> float:
    """The model's error on the step run's step response, by modelbench.step_error_pct."""
    vc, quadrant, skew_before, turbo, locked = step_state(table, t_step, period, threshold)
    skew_after, quadrant_after = step_traces(table, t_step, period, threshold)
    step = -STEP_DEG / 360.0 * period
    print(f"loop: model from vc {vc * 1e3:.1f} mV, quadrant {quadrant}, skew {skew_before * 1e12:.2f} ps,"
          f" turbo {int(turbo)}, lock {int(locked)}, over {skew_after.size} bus cycles", file=sys.stderr, flush=True)
    return modelbench.model_error_pct(parameters, frequency, skew_after, quadrant_after, vc, quadrant, skew_before,
                                      step, turbo=turbo, locked=locked)
