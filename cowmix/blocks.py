# Block benches for the model

from dataclasses import dataclass

import numpy as np

from cowmix import measure, model, netlist, spice

SWING = 0.3
EDGE = 40e-12
VC_COMMON = 1.5
DCC_COMMON = 1.45
SOURCE_OHMS = 50.0
LOGIC_OHMS = 1e3

# Mixer curve schedule, levels in mV, both ways from the middle so the bends are dense
CURVE_LEVELS_MV = (-300, -220, -180, -155, -130, -100, -60, -20, 20, 60, 100, 130, 155, 180, 220, 300)
CURVE_QUADRANTS = (0, 1, 2, 3)
CURVE_SETTLE = 4
CURVE_FIRST_SETTLE = 4
CURVE_SWAP_SETTLE = 2
CURVE_AVERAGE = 2
CURVE_START = 12
SELECTS = {0: (0, 0), 1: (1, 0), 2: (1, 1), 3: (0, 1)}

# Mixer delay: vc steps of +-40 mV placed at four points of the bus period
DELAY_STEP_MV = 40.0
DELAY_PLACES = (0.1, 0.35, 0.6, 0.85)
DELAY_CYCLES = 6

# Pump schedule in bus cycles. The pump's common mode and its base-current sampler settle over
# tens of cycles after every change of gear, so each gear first runs with vc held by the preset
# switch, and each hold level is held until the returned base current has followed vc.
PUMP_PRESET = 6
PUMP_SLOPE = 24
PUMP_SKIP = 8
TRACK_SETTLE = 100
TURBO_SETTLE = 48
TURBO_START_MV = 38.0
# A swap as the logic makes it: turbo on, the pump held for the logic's swap hold, and pol
# toggled at the edge that raises hold, so the pump restarts the other way
SWAP_LEAD = 12
SWAP_PRESET = 6
SWAP_START_MV = -60.0
SWAP_HOLD = model.LogicSettings().hold_cycles * model.LOGIC_DIVIDE
SWAP_TAIL = 48
PUMP_HOLD_LEVELS_MV = (-240, -160, -80, 0, 80, 160, 240)
HOLD_FIRST_SETTLE = 60
HOLD_LEVEL_SETTLE = 24
PUMP_HOLD = 20
PUMP_HOLD_SKIP = 2
PUMP_LIMIT_START_MV = 260.0
PUMP_LIMIT = 60

# Detector schedule: a slow ramp of d against ck up and back down, then clean toggles for
# clock-to-q. The ramp spans the flip points with the 12 ps of memory that pdrx has had.
DETECTOR_CREEP = 0.3e-12
DETECTOR_FIRST = -18e-12
DETECTOR_LAST = 6e-12
DETECTOR_RAMP_CYCLES = int(round((DETECTOR_LAST - DETECTOR_FIRST) / DETECTOR_CREEP))
DETECTOR_CREEP_CYCLES = 2 * DETECTOR_RAMP_CYCLES
DETECTOR_LEAD = 4
DETECTOR_TOGGLES = 4
DETECTOR_TOGGLE_CYCLES = 8
# d is high for 0.4 of a period and toggles 0.2 of a period to either side of ck, so
# every toggle is clear of the ck edge and no two d pulses meet
DETECTOR_DUTY = 0.4
DETECTOR_SHIFT = 0.2

# Boundary detector ramps: a slow triangle for the thresholds, then a ramp up and back
# down at the pump's turbo slew for the lags
FLAG_SPAN = 0.3
FLAG_SWEEP = 4e-6
FLAG_FAST_SLEW = 5e6
FLAG_START = 0.2e-6
FLAG_PAUSE = 0.2e-6


def _cml(name, node_p, node_n, rising, period, duty, vcc, stop):
    clock = netlist.Clock(period, duty)
    pwl_p, pwl_n = clock.pwl(list(rising), vcc, vcc - SWING, stop)
    return netlist.cml_source(name, node_p, node_n, pwl_p, pwl_n)


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.9e} {v:.6f}" for t, v in points) + ")"


def _steps(levels, times, rise=20e-12):
    """Piecewise-linear points that hold each level from its time to the next."""
    points = [(0.0, levels[0])]
    for time, level in zip(times, levels):
        if time > 0:
            points.append((time, points[-1][1]))
            points.append((time + rise, level))
        else:
            points[0] = (0.0, level)
    return points


def _logic_pair(name, node, points_high, vdd_logic):
    """A CMOS pair from the logic through 1 kohm, high where points_high is 1."""
    high = [(t, v * vdd_logic) for t, v in points_high]
    low = [(t, (1 - v) * vdd_logic) for t, v in points_high]
    return [
        f"v{name} {name}_s 0 {_pwl(high)}",
        f"v{name}b {name}b_s 0 {_pwl(low)}",
        f"r{name} {name}_s {node} {LOGIC_OHMS:g}",
        f"r{name}b {name}b_s {node}_b {LOGIC_OHMS:g}",
    ]


def _control_pairs():
    """Three control pairs on vc with 400 uA tails, collectors on diodes from vccl."""
    lines = []
    for name in ("a", "b", "c"):
        lines += [
            f"xq{name}1 c{name}1 vc_p e{name} 0 npn13G2 Nx=1",
            f"xq{name}2 c{name}2 vc_n e{name} 0 npn13G2 Nx=1",
            f"xq{name}3 vccl vccl c{name}1 0 npn13G2 Nx=2",
            f"xq{name}4 vccl vccl c{name}2 0 npn13G2 Nx=2",
            f"it{name} e{name} 0 400u",
        ]
    return lines


def _deck(title, body, control, levels=False):
    parts = [title, spice.header_text(), spice.cells_text()]
    if levels:
        parts.append((netlist.ROOT / "spice" / "mixpair.sp").read_text())
    parts += body
    parts += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", *control, ".endc", ".end", ""]
    return "\n".join(parts)


def _require(table, name, vectors):
    missing = [vector for vector in vectors if vector not in table]
    if missing:
        raise measure.MeasureError(f"{name}: no column {', '.join(missing)}")


def _run(name, deck, vectors):
    # Prefix the folder, because the loop bench fits the model beside its own curve deck
    folder = spice.run_folder(f"block_{name}")
    print(f"blocks: running {name}", flush=True)
    spice.run(deck, folder, name)
    table = spice.read_table(folder / f"{name}.txt")
    for vector in ["time", *vectors]:
        if vector not in table:
            raise measure.MeasureError(f"{name} table has no column {vector}")
    return table


# Mixer curve and delay

@dataclass
class CurveSchedule:
    period: float
    levels: list
    windows: list
    delay_steps: list
    stop: float


def curve_levels():
    """Quadrant and vc of every level in the order of the sweep.

    vc rises through the even quadrants and falls through the odd ones, so the phase
    rises all the way and each swap happens with vc at the end where both curves meet.
    """
    levels = []
    for quadrant in CURVE_QUADRANTS:
        order = CURVE_LEVELS_MV if quadrant % 2 == 0 else CURVE_LEVELS_MV[::-1]
        levels += [(quadrant, mv * 1e-3) for mv in order]
    return levels


def curve_schedule(period: float) -> CurveSchedule:
    """Levels with their start, settled and stop times, then the delay steps."""
    time = CURVE_START * period
    levels, windows = [], []
    for index, (quadrant, vc) in enumerate(curve_levels()):
        if index == 0:
            settle = CURVE_SETTLE + CURVE_FIRST_SETTLE
        elif quadrant != levels[-1][0]:
            settle = CURVE_SETTLE + CURVE_SWAP_SETTLE
        else:
            settle = CURVE_SETTLE
        levels.append((quadrant, vc))
        windows.append((time, time + settle * period, time + (settle + CURVE_AVERAGE) * period))
        time = windows[-1][2]
    delay_start = time
    delay_steps = []
    for index, place in enumerate(DELAY_PLACES):
        sign = 1 if index % 2 == 0 else -1
        delay_steps.append((time + (DELAY_CYCLES - place) * period, sign * DELAY_STEP_MV * 1e-3))
        time += DELAY_CYCLES * period
    return CurveSchedule(period, levels, windows + [(delay_start, None, None)], delay_steps, time + DELAY_CYCLES * period)


def curve_deck(frequency: float, duty: float = 0.5) -> str:
    corner = spice.corner()
    period = 1.0 / frequency
    schedule = curve_schedule(period)
    stop = schedule.stop
    rising = 100e-12 + period * np.arange(0, int(stop / period) + 2)

    # Hold each level from its start, then step around zero in quadrant 0
    vc_levels = [vc for _, vc in schedule.levels] + [-DELAY_STEP_MV * 1e-3 / 2]
    selects = [SELECTS[quadrant] for quadrant, _ in schedule.levels] + [SELECTS[0]]
    times = [start for start, _, _ in schedule.windows]
    for time, step in schedule.delay_steps:
        vc_levels.append(step / 2)
        selects.append(SELECTS[0])
        times.append(time)
    vc_points = _steps(vc_levels, times)
    sel_i_points = _steps([float(i) for i, _ in selects], times, rise=200e-12)
    sel_q_points = _steps([float(q) for _, q in selects], times, rise=200e-12)

    body = [
        "vcc vcc 0 {vdd}",
        "vccb vccb 0 {vdd}",
        *[f"iib{name} vccb ib{name} 20u" for name in ("d", "a", "b", "x", "o")],
        *_cml("ck", "ck_p", "ck_n", rising, period, duty, corner["vcc"], stop),
        "xdiv ck_p ck_n i_p i_n q_p q_n ibd vcc 0 qdiv",
        "xwckp ck_p 0 cparasitic C=20f",
        "xwckn ck_n 0 cparasitic C=20f",
        "xwip i_p 0 cparasitic C=15f",
        "xwin i_n 0 cparasitic C=15f",
        "xwqp q_p 0 cparasitic C=15f",
        "xwqn q_n 0 cparasitic C=15f",
        *_logic_pair("si", "sel_i", sel_i_points, corner["vdd"]),
        *_logic_pair("sq", "sel_q", sel_q_points, corner["vdd"]),
        f"vvc vcd 0 {_pwl(vc_points)}",
        f"bvcp vc_p 0 v={VC_COMMON}+0.5*v(vcd)",
        f"bvcn vc_n 0 v={VC_COMMON}-0.5*v(vcd)",
        "xmix i_p i_n q_p q_n sel_i sel_i_b sel_q sel_q_b vc_p vc_n mx_p mx_n iba ibb ibx vcc 0 mixpair",
        "xwmxp mx_p 0 cparasitic C=10f",
        "xwmxn mx_n 0 cparasitic C=10f",
        f"vdccp dcc_p 0 {DCC_COMMON}",
        f"vdccn dcc_n 0 {DCC_COMMON}",
        "xbuf mx_p mx_n dcc_p dcc_n ckout_p ckout_n ibo vcc 0 outbuf",
        # Nine receiver clock inputs at 15 fF and 150 fF of wire, as in the outbuf bench. The
        # receivers' input stages give the same curve within 0.2 ps at ff_cold and cost nine
        # times the run there, and a whole pdrx instance leaves the deck without an operating point.
        "xrxp ckout_p 0 cparasitic C=285f",
        "xrxn ckout_n 0 cparasitic C=285f",
        f".tran {period / 50:.4e} {stop:.6e} 0 {period / 50:.4e}",
        ".option method=trap",
    ]
    control = ["run", "wrdata curve.txt v(ck_p) v(ck_n) v(ckout_p) v(ckout_n) v(vcd)"]
    return _deck("cowmix model: mixer curve and delay", body, control, levels=True)


@dataclass
class CurvePoints:
    period: float
    vc: np.ndarray
    quadrant: np.ndarray
    phase_deg: np.ndarray
    delay: float


def curve_points(table, frequency: float) -> CurvePoints:
    """Output phase against ck at every level, in half-rate degrees, and the mixer delay."""
    period = 1.0 / frequency
    schedule = curve_schedule(period)
    time = table["time"]
    ck = measure.edges(time, table["v(ck_p)"], table["v(ck_n)"], +1)
    out = measure.edges(time, table["v(ckout_p)"], table["v(ckout_n)"], +1)

    # Average the last edges of each level, an even count to cancel J rise against J fall
    delays = []
    for (quadrant, vc), (_, settled, stop) in zip(schedule.levels, schedule.windows):
        window = out[(out > settled) & (out <= stop)]
        if window.size < CURVE_AVERAGE:
            raise measure.MeasureError(f"curve: {window.size} output edges at quadrant {quadrant}, {vc * 1e3:.0f} mV")
        skews = measure.skew(window[:CURVE_AVERAGE], ck, period)
        delays.append(_circular_mean(skews, period))
    delays = np.array(delays)

    # Unwrap along the sweep, so the phase rises through all four quadrants
    quadrant = np.array([q for q, _ in schedule.levels])
    vc = np.array([v for _, v in schedule.levels])
    unwrapped = np.unwrap(delays / period * 2 * np.pi) / (2 * np.pi) * period
    phase = unwrapped / period * 180.0
    phase -= phase[0]
    return CurvePoints(period, vc, quadrant, phase, mixer_delay(out, schedule, period))


def _circular_mean(skews, period):
    angle = np.asarray(skews) / period * 2 * np.pi
    return float(np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi) * period)


def mixer_delay(out_edges, schedule: CurveSchedule, period: float) -> float:
    """Time from a vc step to the point where the output edge has moved half way.

    The fraction of the move seen at each output edge is interpolated against the edge
    times. Steps at four places in the period average out the edge sampling.
    """
    estimates = []
    for time, _ in schedule.delay_steps:
        before = out_edges[(out_edges > time - 3 * period) & (out_edges <= time)]
        after = out_edges[(out_edges > time) & (out_edges < time + (DELAY_CYCLES - 1) * period)]
        if before.size < 2 or after.size < 4:
            raise measure.MeasureError(f"mixer delay: too few edges around the step at {time * 1e9:.2f} ns")
        reference = before[-1]
        start = float(np.mean(before[-2:] - before[-1] - period * np.round((before[-2:] - before[-1]) / period)))
        moved = after - reference - period * np.round((after - reference) / period) - start
        final = float(np.mean(moved[-2:]))
        if abs(final) < 1e-13:
            raise measure.MeasureError(f"mixer delay: the output did not move at {time * 1e9:.2f} ns")
        fraction = np.concatenate([[0.0], moved / final])
        times = np.concatenate([[reference], after])
        if not (fraction[-1] > 0.5 and fraction.max() >= 0.5):
            raise measure.MeasureError("mixer delay: the response never reaches half way")
        crossing = int(np.argmax(fraction >= 0.5))
        t0, t1 = times[crossing - 1], times[crossing]
        f0, f1 = fraction[crossing - 1], fraction[crossing]
        estimates.append(float(t0 + (0.5 - f0) / (f1 - f0) * (t1 - t0) - time))
    return float(np.mean(estimates))


# Pump

@dataclass
class PumpSegment:
    name: str
    gear: str
    up: bool
    cycles: int
    level: float | None = None
    preset: int = 0
    pol: bool = False

    @property
    def turbo(self) -> bool:
        return self.gear in ("turbo", "swap")

    @property
    def held(self) -> bool:
        return self.gear in ("hold", "swap")


@dataclass
class PumpSchedule:
    segments: list
    slopes: dict
    hold_timing: tuple
    holds: list
    limits: dict
    stop: float


def pump_segments() -> list:
    """Gear, direction, preset level and length of every part of the pump deck, in order."""
    segments = [
        PumpSegment("track_settle", "track", True, TRACK_SETTLE, 0.0, TRACK_SETTLE),
        PumpSegment("track_up", "track", True, PUMP_SLOPE),
        PumpSegment("track_down", "track", False, PUMP_SLOPE),
        PumpSegment("turbo_settle", "turbo", True, TURBO_SETTLE, -TURBO_START_MV * 1e-3, TURBO_SETTLE),
        PumpSegment("turbo_up", "turbo", True, PUMP_SLOPE),
        PumpSegment("turbo_down", "turbo", False, PUMP_SLOPE),
        PumpSegment("engage", "turbo", True, SWAP_LEAD, SWAP_START_MV * 1e-3, SWAP_PRESET),
        PumpSegment("held", "swap", True, SWAP_HOLD, pol=True),
        PumpSegment("released", "turbo", True, SWAP_TAIL, pol=True),
    ]
    for index, mv in enumerate(PUMP_HOLD_LEVELS_MV):
        settle = HOLD_FIRST_SETTLE if index == 0 else HOLD_LEVEL_SETTLE
        segments.append(PumpSegment(f"hold_{mv}", "hold", True, settle + PUMP_HOLD, mv * 1e-3, settle))
    for name, sign in (("limit_pos", 1), ("limit_neg", -1)):
        level = sign * PUMP_LIMIT_START_MV * 1e-3
        segments.append(PumpSegment(name, "turbo", sign > 0, PUMP_PRESET + PUMP_LIMIT, level, PUMP_PRESET))
    return segments


def pump_schedule(period: float) -> PumpSchedule:
    """Segments with their start cycles, and the cycles that each figure is read over."""
    segments, starts, cycle = pump_segments(), {}, 0
    for segment in segments:
        starts[segment.name] = cycle
        cycle += segment.cycles
    by_name = {segment.name: segment for segment in segments}

    slopes = {}
    for name in ("track_up", "track_down", "turbo_up", "turbo_down"):
        first = starts[name]
        slopes[name] = (first, first + PUMP_SKIP, first + by_name[name].cycles - 1)
    hold_timing = (starts["engage"] + SWAP_PRESET, starts["held"], starts["released"], starts["released"] + SWAP_TAIL)
    holds = []
    for mv in PUMP_HOLD_LEVELS_MV:
        segment = by_name[f"hold_{mv}"]
        first = starts[segment.name]
        holds.append((segment.level, first + segment.preset, first + segment.cycles))
    limits = {}
    for name in ("limit_pos", "limit_neg"):
        segment = by_name[name]
        limits[name] = (segment.level, starts[name], starts[name] + segment.cycles)
    return PumpSchedule(list(zip((starts[s.name] for s in segments), segments)), slopes, hold_timing, holds,
                        limits, cycle * period)


def pump_deck(frequency: float) -> str:
    corner = spice.corner()
    period = 1.0 / frequency
    schedule = pump_schedule(period)
    t = lambda cycle: cycle * period

    # Turn each segment into levels of up, turbo, hold, the preset switch and its target
    up, turbo, hold, pol, preset, target = [], [], [], [], [], []
    for start, segment in schedule.segments:
        up.append((t(start), 1.0 if segment.up else 0.0))
        turbo.append((t(start), 1.0 if segment.turbo else 0.0))
        hold.append((t(start), 1.0 if segment.held else 0.0))
        pol.append((t(start), 1.0 if segment.pol else 0.0))
        if segment.preset:
            preset += [(t(start), 1.0), (t(start + segment.preset), 0.0)]
            target.append((max(t(start) - 4 * EDGE, 0.0), segment.level))
    # Start from the operating point in hold, with vc preset to zero
    hold[0] = (0.0, 1.0)
    hold.insert(1, (t(1), 1.0 if schedule.segments[0][1].held else 0.0))
    if preset[0][0] > 0:
        preset.insert(0, (0.0, 1.0))
    target.insert(0, (0.0, 0.0))

    vcc = corner["vcc"]
    up_points = _steps([v for _, v in up], [time for time, _ in up], rise=EDGE)
    up_p = [(time, vcc - SWING + SWING * v) for time, v in up_points]
    up_n = [(time, vcc - SWING * v) for time, v in up_points]
    body = [
        "vcc vcc 0 {vdd}",
        "vccl vccl 0 {vdd}",
        # ib as the bias cell makes it, the bandgap voltage over its rppd pair
        "vbg bg 0 1.2",
        "xrbg_a bg bg_m 0 rppd w=0.5e-6 l=15.25e-6 m=1 b=0",
        "xrbg_b bg_m bg_s 0 rppd w=0.5e-6 l=100e-6 m=1 b=0",
        "vbg_sense bg_s 0 0",
        "fib vccl ib vbg_sense 1",
        f"vupp upp_s 0 {_pwl(up_p)}",
        f"vupn upn_s 0 {_pwl(up_n)}",
        f"rupp upp_s up_p {SOURCE_OHMS:g}",
        f"rupn upn_s up_n {SOURCE_OHMS:g}",
        *_logic_pair("pol", "pol", _steps([v for _, v in pol], [x for x, _ in pol], 200e-12), corner["vdd"]),
        *_logic_pair("turbo", "turbo", _steps([v for _, v in turbo], [x for x, _ in turbo], 200e-12), corner["vdd"]),
        *_logic_pair("hold", "hold", _steps([v for _, v in hold], [x for x, _ in hold], 200e-12), corner["vdd"]),
        "xdut up_p up_n pol pol_b turbo turbo_b hold hold_b vc_p vc_n ib vcc 0 cp",
        "xwvcp vc_p 0 cparasitic C=20f",
        "xwvcn vc_n 0 cparasitic C=20f",
        # The control pairs of both mixers at 400 uA and of the qbd replica, with their tails.
        # Their collectors sit one Vbe under the supply as on the mixers' upper quads, because
        # the base current that the pump returns depends on their Vce.
        *_control_pairs(),
        # Preset the difference through a switch that is open in every measured window
        ".model preset_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12",
        "spreset vc_p target preset 0 preset_switch",
        f"vtarget target vc_n {_pwl(_steps([v for _, v in target], [x for x, _ in target], EDGE))}",
        f"vpreset preset 0 {_pwl(_steps([v for _, v in preset], [x for x, _ in preset], EDGE))}",
        f".tran {period / 50:.4e} {schedule.stop:.6e} 0 {period / 50:.4e}",
        ".option method=trap reltol=1e-4",
    ]
    control = ["run", "let vd = v(vc_p) - v(vc_n)", "let cm = (v(vc_p) + v(vc_n)) / 2", "wrdata pump.txt vd cm"]
    return _deck("cowmix model: pump steps and leak", body, control)


@dataclass
class PumpFigures:
    track_step: float
    turbo_step: float
    track_offset: float
    hold_engage: float
    hold_release: float
    hold_vc: np.ndarray
    hold_slew: np.ndarray
    limit: float


def pump_figures(table, frequency: float) -> PumpFigures:
    """Steps in V a bus cycle, the offset in tracking, and the drift in hold (V/s)."""
    period = 1.0 / frequency
    schedule = pump_schedule(period)
    _require(table, "pump", ["time", "vd"])
    time, vd = table["time"], table["vd"]
    at = lambda cycle: float(np.interp(cycle * period, time, vd))
    if time[-1] < schedule.stop * 0.999:
        raise measure.MeasureError("pump: the run stopped early")

    slope = {}
    for name, (_, first, last) in schedule.slopes.items():
        slope[name] = (at(last) - at(first)) / (last - first)
    if not (slope["track_up"] > 0 > slope["track_down"] and slope["turbo_up"] > 0 > slope["turbo_down"]):
        raise measure.MeasureError(f"pump: slopes of the wrong sign {slope}")
    track = (slope["track_up"] - slope["track_down"]) / 2
    turbo = (slope["turbo_up"] - slope["turbo_down"]) / 2
    offset = (slope["track_up"] + slope["track_down"]) / 2

    # Find the first cycle that moves less than half a turbo step after hold rises. The pump
    # comes back over tens of cycles after the hold, so its restart is the delay after which
    # a full turbo step the new way would have moved vc as far by the end of the run.
    start, rise, fall, stop = schedule.hold_timing
    cycles = np.arange(start + 2, stop - 1)
    moves = np.array([at(cycle + 1) - at(cycle) for cycle in cycles])
    stopped = cycles[(cycles >= rise) & (np.abs(moves) < turbo / 2)]
    moving = cycles[(cycles >= fall) & (-moves > turbo / 2)]
    if stopped.size == 0 or moving.size == 0 or stopped[0] >= fall:
        raise measure.MeasureError("pump: the swap hold did not stop the pump and restart it the other way")
    engage = (stopped[0] - rise) * period
    last = cycles[-1] + 1
    release = (last - fall - (at(fall) - at(last)) / turbo) * period

    levels, slews = [], []
    for level, first, last in schedule.holds:
        start = first + PUMP_HOLD_SKIP
        stop = last - 1
        mask = (time >= start * period) & (time <= stop * period)
        if mask.sum() < 10:
            raise measure.MeasureError(f"pump: too few samples in hold at {level * 1e3:.0f} mV")
        fit = np.polyfit(time[mask], vd[mask], 1)
        levels.append(float(np.mean(vd[mask])))
        slews.append(float(fit[0]))
        if abs(levels[-1] - level) > 0.03:
            raise measure.MeasureError(f"pump: preset to {level * 1e3:.0f} mV reached {levels[-1] * 1e3:.0f} mV")

    ends = []
    for name, (level, first, last) in schedule.limits.items():
        mask = (time >= (last - 6) * period) & (time <= (last - 1) * period)
        ends.append(abs(float(np.mean(vd[mask]))))
    return PumpFigures(track, turbo, offset, engage, release, np.array(levels), np.array(slews), min(ends))


# Detector

def detector_skews():
    """d against ck over the ramp, one value a cycle, up and then back down."""
    up = DETECTOR_FIRST + DETECTOR_CREEP * np.arange(DETECTOR_RAMP_CYCLES)
    down = DETECTOR_LAST - DETECTOR_CREEP * np.arange(DETECTOR_RAMP_CYCLES)
    return np.concatenate([up, down])


def detector_d_edges(period):
    """Rising edges of d against ck edge k at k periods: the ramp across ck, then toggles."""
    edges = []
    for cycle in range(DETECTOR_LEAD):
        edges.append(cycle * period - DETECTOR_SHIFT * period)
    for cycle, skew in enumerate(detector_skews(), start=DETECTOR_LEAD):
        edges.append(cycle * period + skew)
    cycle = DETECTOR_LEAD + DETECTOR_CREEP_CYCLES
    for toggle in range(DETECTOR_TOGGLES):
        shift = (-DETECTOR_SHIFT if toggle % 2 else DETECTOR_SHIFT) * period
        for _ in range(DETECTOR_TOGGLE_CYCLES):
            edges.append(cycle * period + shift)
            cycle += 1
    return edges


def detector_cycles():
    return DETECTOR_LEAD + DETECTOR_CREEP_CYCLES + DETECTOR_TOGGLES * DETECTOR_TOGGLE_CYCLES + 2


def detector_deck(frequency: float) -> str:
    corner = spice.corner()
    period = 1.0 / frequency
    stop = detector_cycles() * period
    ck_rising = period * np.arange(0, detector_cycles() + 1) + 100e-12
    d_rising = np.array(detector_d_edges(period)) + 100e-12
    body = [
        "vcc vcc 0 {vdd}",
        "vccl vccl 0 {vdd}",
        "vddl vddl 0 {vdd_logic}",
        "iib vccl ib 20u",
        "iibcp vccl ibcp 20u",
        "iibconv vccl ibconv 20u",
        *_cml("ck", "ck_p", "ck_n", ck_rising, period, 0.5, corner["vcc"], stop),
        *_cml("d", "d_p", "d_n", d_rising, period, DETECTOR_DUTY, corner["vcc"], stop),
        "xdut d_p d_n ck_p ck_n q_p q_n ib vcc 0 pdrx",
        # Wire loads on both inputs. Without them the followers' bases see only 50 ohm and
        # their junctions, and the step collapses at a ck edge.
        "xwckp ck_p 0 cparasitic C=20f",
        "xwckn ck_n 0 cparasitic C=20f",
        "xwdp d_p 0 cparasitic C=20f",
        "xwdn d_n 0 cparasitic C=20f",
        "xwqp q_p 0 cparasitic C=15f",
        "xwqn q_n 0 cparasitic C=15f",
        # The pump in tracking as in the top (pd late lowers vc with pol = 0) and the converter
        "xcp q_n q_p 0 vddl 0 vddl 0 vddl vc_p vc_n ibcp vccl 0 cp",
        "xconv q_p q_n pd_out pd_ok ibconv vccl vddl 0 cml2cmos",
        # vc loaded by three control pairs with their tails, and preset to zero for the first cycles
        *_control_pairs(),
        ".model preset_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12",
        "spreset vc_p vc_n preset 0 preset_switch",
        f"vpreset preset 0 {_pwl([(0.0, 1.0), (2 * period, 1.0), (2 * period + EDGE, 0.0)])}",
        f".tran {period / 50:.4e} {stop:.6e} 0 {period / 50:.4e}",
        ".option method=trap reltol=1e-4",
    ]
    control = ["run", "let vd = v(vc_p) - v(vc_n)", "wrdata detector.txt v(ck_p) v(ck_n) v(d_p) v(d_n) v(q_p) v(q_n) vd"]
    return _deck("cowmix model: detector offset, width and delay", body, control)


@dataclass
class DetectorFigures:
    offset: float
    pump_delay: float
    hysteresis: float = 0.0


def flip_point(skews, bits, falling: bool, name: str) -> float:
    """Skew half way between the two cycles where the decision flips, exactly once."""
    skews, bits = np.asarray(skews, dtype=float), np.asarray(bits, dtype=bool)
    start = True if falling else False
    flips = np.nonzero(bits[:-1] != bits[1:])[0]
    if flips.size != 1 or bits[0] != start or bits[-1] == start:
        pattern = "".join(str(int(bit)) for bit in bits)
        raise measure.MeasureError(f"detector: the ramp {name} did not flip once from {int(start)} to {int(not start)}"
                                   f" ({pattern})")
    return float((skews[flips[0]] + skews[flips[0] + 1]) / 2)


def detector_figures(table, frequency: float) -> DetectorFigures:
    """Offset and hysteresis of the detector and the delay from a decision to the pump's turn.

    q is read late in each cycle. The flip going up is the d-minus-ck skew half way between
    the last 1 and the first 0 as d moves later, the flip going down that between the last 0
    and the first 1 as it moves back. The offset is their mean and the hysteresis is the up
    flip less the down flip. The delay runs from the ck edge that takes a new decision to
    the corner of vc, where lines fitted before and after a toggle meet.
    """
    period = 1.0 / frequency
    _require(table, "detector", ["time", "v(ck_p)", "v(ck_n)", "v(d_p)", "v(d_n)", "v(q_p)", "v(q_n)", "vd"])
    time = table["time"]
    ck = measure.edges(time, table["v(ck_p)"], table["v(ck_n)"], +1)
    d = measure.edges(time, table["v(d_p)"], table["v(d_n)"], +1)
    q = table["v(q_p)"] - table["v(q_n)"]
    vd = table["vd"]
    if ck.size < detector_cycles() - 2 or d.size < DETECTOR_CREEP_CYCLES:
        raise measure.MeasureError("detector: too few clock edges")
    vd_at = lambda when: np.interp(when, time, vd)

    # Find the flips over the ramp up and back down
    creep = ck[DETECTOR_LEAD:DETECTOR_LEAD + DETECTOR_CREEP_CYCLES]
    skews, bits = [], []
    for edge in creep:
        nearest = d[np.argmin(np.abs(d - edge))]
        skews.append(nearest - edge)
        bits.append(np.interp(edge + 0.9 * period, time, q) > 0)
    skews, bits = np.array(skews), np.array(bits)
    half = DETECTOR_RAMP_CYCLES
    rising = flip_point(skews[:half], bits[:half], True, "up")
    falling = flip_point(skews[half:], bits[half:], False, "down")
    offset = (rising + falling) / 2

    # Time the corner of vc after each toggle
    delays = []
    first = DETECTOR_LEAD + DETECTOR_CREEP_CYCLES
    for toggle in range(1, DETECTOR_TOGGLES):
        index = first + toggle * DETECTOR_TOGGLE_CYCLES
        if index + DETECTOR_TOGGLE_CYCLES > ck.size:
            raise measure.MeasureError("detector: the toggles ran past the end of the run")
        edge = ck[index]
        before = np.linspace(edge - 4 * period, edge - 0.5 * period, 20)
        after = np.linspace(edge + 2.5 * period, edge + (DETECTOR_TOGGLE_CYCLES - 1) * period, 20)
        slope_before, level_before = np.polyfit(before - edge, vd_at(before), 1)
        slope_after, level_after = np.polyfit(after - edge, vd_at(after), 1)
        if slope_before * slope_after >= 0:
            raise measure.MeasureError(f"detector: vc did not turn at toggle {toggle}")
        delays.append((level_before - level_after) / (slope_after - slope_before))
    delay = float(np.median(delays))
    if not 0 < delay < 4 * period:
        raise measure.MeasureError(f"detector: pump delay {delay * 1e12:.0f} ps out of range")
    return DetectorFigures(offset, delay, rising - falling)


# Boundary detector

def flag_points(slew: float = FLAG_FAST_SLEW):
    """Corners of the vc difference: the slow triangle, then the fast ramp up and down."""
    fast = 2 * FLAG_SPAN / slew
    start, sweep, pause = FLAG_START, FLAG_SWEEP, FLAG_PAUSE
    slow_end = start + 2 * sweep
    return [(0, -FLAG_SPAN), (start, -FLAG_SPAN), (start + sweep, FLAG_SPAN), (slow_end, -FLAG_SPAN),
            (slow_end + pause, -FLAG_SPAN), (slow_end + pause + fast, FLAG_SPAN),
            (slow_end + 2 * pause + fast, FLAG_SPAN), (slow_end + 2 * pause + 2 * fast, -FLAG_SPAN)]


def flag_deck(slew: float = FLAG_FAST_SLEW) -> str:
    points = flag_points(slew)
    stop = points[-1][0] + 0.1e-6
    body = [
        "vcc vcc 0 {vdd}",
        "vdd vdd 0 {vdd_logic}",
        "vbias bias_supply 0 {vdd}",
        "iib bias_supply ib 20u",
        f"vdiff diff 0 {_pwl(points)}",
        f"bvcp drive_p 0 v={VC_COMMON}+v(diff)/2",
        f"bvcn drive_n 0 v={VC_COMMON}-v(diff)/2",
        "rvcp drive_p vc_p 1k",
        "rvcn drive_n vc_n 1k",
        "xdut vc_p vc_n hi lo ib vcc vdd 0 qbd",
        "xload_hi hi 0 cparasitic c=10f",
        "xload_lo lo 0 cparasitic c=10f",
        f".tran 0.5n {stop:.6e} 0 0.5n",
        ".option method=trap",
    ]
    control = ["run", "let vd = v(vc_p) - v(vc_n)", "wrdata flags.txt vd v(hi) v(lo) v(vdd)"]
    return _deck("cowmix model: boundary flags", body, control)


@dataclass
class FlagFigures:
    hi_assert: float
    hi_release: float
    lo_assert: float
    lo_release: float
    lag: float
    release_lag: float | None = None


def flag_figures(table, slew: float = FLAG_FAST_SLEW) -> FlagFigures:
    """vc at each flag edge on the slow triangle, and the lags on the fast ramps.

    lag is the later of hi and lo from vc crossing the assert point to the flag, and
    release_lag the later of the two from vc crossing back over the release point.
    """
    _require(table, "flags", ["time", "vd", "v(hi)", "v(lo)", "v(vdd)"])
    time, vc = table["time"], table["vd"]
    points = flag_points(slew)
    slow_end, fast_start = points[3][0], points[4][0]
    if time[-1] < points[-1][0]:
        raise measure.MeasureError("flags: the run stopped before the fast ramps ended")
    half = float(np.median(table["v(vdd)"])) / 2
    hi_rise = measure.crossings(time, table["v(hi)"], half, +1)
    hi_fall = measure.crossings(time, table["v(hi)"], half, -1)
    lo_rise = measure.crossings(time, table["v(lo)"], half, +1)
    lo_fall = measure.crossings(time, table["v(lo)"], half, -1)
    slow = lambda edges: edges[(edges > FLAG_START) & (edges < slow_end)]
    found = [slow(hi_rise), slow(hi_fall), slow(lo_rise), slow(lo_fall)]
    if any(edges.size != 1 for edges in found):
        raise measure.MeasureError(f"flags: expected one edge of each kind on the triangle, got {[e.size for e in found]}")
    hi_on, hi_off, lo_on, lo_off = (float(np.interp(edges[0], time, vc)) for edges in found)
    if not (hi_on > hi_off > 0 > lo_off > lo_on):
        raise measure.MeasureError(f"flags: thresholds out of order ({hi_on:.4f}, {hi_off:.4f}, {lo_off:.4f}, {lo_on:.4f})")

    # Time each flag edge on the fast ramps from vc crossing its point
    def lag(flag_edges, level, sense, name):
        edges = flag_edges[flag_edges > fast_start]
        crossing = measure.crossings(time, vc, level, sense)
        crossing = crossing[crossing > fast_start]
        if edges.size != 1 or crossing.size != 1:
            raise measure.MeasureError(f"flags: {name} missed the fast ramp")
        if edges[0] < crossing[0]:
            raise measure.MeasureError(f"flags: {name} switched before vc crossed its point")
        return float(edges[0] - crossing[0])

    assert_lag = max(lag(hi_rise, hi_on, +1, "hi asserting"), lag(lo_rise, lo_on, -1, "lo asserting"))
    release_lag = max(lag(hi_fall, hi_off, -1, "hi releasing"), lag(lo_fall, lo_off, +1, "lo releasing"))
    return FlagFigures(hi_on, hi_off, lo_on, lo_off, assert_lag, release_lag)


# All blocks at one corner and clock rate

@dataclass
class BlockFigures:
    frequency: float
    curve: CurvePoints
    pump: PumpFigures
    detector: DetectorFigures
    flags: FlagFigures


def measure_blocks(frequency: float) -> BlockFigures:
    curve = curve_points(_run("curve", curve_deck(frequency), ["v(ckout_p)", "v(ck_p)"]), frequency)
    pump = pump_figures(_run("pump", pump_deck(frequency), ["vd"]), frequency)
    detector = detector_figures(_run("detector", detector_deck(frequency), ["v(q_p)"]), frequency)
    slew = pump.turbo_step * frequency
    flags = flag_figures(_run("flags", flag_deck(slew), ["vd", "v(hi)", "v(lo)"]), slew)
    return BlockFigures(frequency, curve, pump, detector, flags)
