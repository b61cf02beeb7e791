# Phase-domain loop model

from dataclasses import dataclass, field, replace

import numpy as np

BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19
LOGIC_DIVIDE = 32
QUADRANT_DEG = 90.0


def thermal_voltage(temperature_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temperature_c + 273.15)


@dataclass(frozen=True)
class MixerCurve:
    """Half-rate phase of J against vc, one set of coefficients per quadrant.

    In quadrant q the phase is 90 q + offset + span * g(w), with the slot Y weight
    w = 1 / (1 + exp(-(vc - centre) / scale)) and the interpolation shape
    g(w) = w - sine * sin(2 pi w) / (2 pi) + cosine * (1 - cos(2 pi w)) / (2 pi).
    g runs from 0 to 1 and is monotonic while sine^2 + cosine^2 <= 1. sine = 0.36 is
    close to the interpolation of two sinusoids, and cosine tilts the middle toward one
    slot. Even quadrants have a positive span and odd ones a negative span, so the
    phase rises through all four quadrants. One bus period is 180 degrees of this phase.

    Where levels_v is given, each quadrant adds its own residual_deg, interpolated in vc,
    so the curve passes through every measured level. The ends of a quadrant need it,
    because there the idle slot's feedthrough turns the phase back, which g cannot follow,
    and the step at a swap is the difference of two such ends.
    """

    offset_deg: tuple[float, float, float, float]
    span_deg: tuple[float, float, float, float]
    centre_v: tuple[float, float, float, float]
    scale_v: tuple[float, float, float, float]
    sine: tuple[float, float, float, float]
    cosine: tuple[float, float, float, float]
    levels_v: tuple = ()
    residual_deg: tuple = ()

    @classmethod
    def ideal(cls, scale_v: float, sine: float = 0.36) -> "MixerCurve":
        return cls(
            offset_deg=(0.0, QUADRANT_DEG, 0.0, QUADRANT_DEG),
            span_deg=(QUADRANT_DEG, -QUADRANT_DEG, QUADRANT_DEG, -QUADRANT_DEG),
            centre_v=(0.0,) * 4,
            scale_v=(scale_v,) * 4,
            sine=(sine,) * 4,
            cosine=(0.0,) * 4,
        )

    def phase_deg(self, quadrant, vc) -> np.ndarray:
        quadrant = np.asarray(quadrant, dtype=int)
        vc = np.asarray(vc, dtype=float)
        offset = np.take(self.offset_deg, quadrant)
        span = np.take(self.span_deg, quadrant)
        centre = np.take(self.centre_v, quadrant)
        scale = np.take(self.scale_v, quadrant)
        sine = np.take(self.sine, quadrant)
        cosine = np.take(self.cosine, quadrant)
        weight = 1.0 / (1.0 + np.exp(-np.clip((vc - centre) / scale, -60, 60)))
        phase = QUADRANT_DEG * quadrant + offset + span * shape(weight, sine, cosine)
        if len(self.levels_v):
            vc, quadrant = np.broadcast_arrays(vc, quadrant)
            correction = [np.interp(vc, self.levels_v, self.residual_deg[index]) for index in range(4)]
            phase = phase + np.choose(quadrant, correction)
        return phase

    def vc_for(self, quadrant: int, phase_deg: float, limit: float) -> float:
        """vc that puts J at phase_deg in the quadrant, clipped to the control range."""
        grid = np.linspace(-limit, limit, 4001)
        phases = self.phase_deg(np.full(grid.shape, quadrant), grid)
        order = np.argsort(phases)
        return float(np.interp(phase_deg, phases[order], grid[order]))


def shape(weight, sine, cosine):
    turn = 2 * np.pi * weight
    return weight - sine * np.sin(turn) / (2 * np.pi) + cosine * (1 - np.cos(turn)) / (2 * np.pi)


@dataclass(frozen=True)
class Parameters:
    """Block figures of one corner, in units that do not depend on the clock rate.

    Pump slews are in V/s, so a step per bus cycle is the slew over the clock rate.
    The leak restores vc toward zero at leak_linear * vc + leak_cubic * vc**3 (V/s) in
    every gear and in hold. The detector reads late (pd = 1) once the output edge is
    later than ckref less detector_offset, and the flip point moves by half of
    detector_hysteresis toward the side of the last decision. hold reaches the pump
    hold_engage after it rises and hold_release after it falls. A boundary flag asserts
    flag_lag after vc crosses its assert point and releases flag_release_lag after vc
    crosses back (flag_lag when that is not given).
    """

    corner: str
    source: str
    temperature_c: float
    curve: MixerCurve
    track_slew: float
    turbo_slew: float
    leak_linear: float
    leak_cubic: float
    pump_offset_slew: float
    detector_offset: float
    latency_cycles: int
    hi_assert: float
    hi_release: float
    lo_assert: float
    lo_release: float
    flag_lag: float
    vc_limit: float
    hold_engage: float = 0.0
    hold_release: float = 0.0
    detector_hysteresis: float = 0.0
    flag_release_lag: float | None = None

    def leak_slew(self, vc):
        return self.leak_linear * vc + self.leak_cubic * vc**3


@dataclass(frozen=True)
class LogicSettings:
    """Register values of the loop logic, in logic cycles.

    R, G and L keep the defaults of the RTL. Bench model prints what each corner and clock
    rate asks for (run_lock_need, run_turbo_need, run_loss_need) by the architecture's rules.
    hold_cycles and reset_hold_edges are fixed in rtl/ and change only with it.
    """

    lock_count: int = 6
    run_lock: int = 6
    run_turbo: int = 7
    run_loss: int = 30
    turbo_limit: int = 64
    hold_cycles: int = 2
    reset_hold_edges: int = 2


# Saturation of the logic's run and reversal counters
RUN_FULL = 511
COUNT_FULL = 255


# Levels of the curve deck
CURVE_LEVELS_V = (-0.3, -0.22, -0.18, -0.155, -0.13, -0.1, -0.06, -0.02, 0.02, 0.06, 0.1, 0.13, 0.155, 0.18, 0.22, 0.3)

# Typed-in corners, so a logic bench can run without ngspice. Every figure but the detector
# hysteresis is the fit that bench model wrote into parameters.json at 2.4 GHz on commit
# 281e3aa (schematic), with each quadrant fitted on its own. detector_hysteresis is the
# figure of bench pdrx on commit 9c273eb (schematic), which ramps the skew by 0.1 ps a bus
# cycle; the model's own deck ramps by 0.3 ps and read 0.30, 0.60 and 0.60 ps in that run.
# The slews and delays do not depend on the clock rate; latency_cycles is that of 2.4 GHz,
# and the 1.6 GHz runs gave the same count.
TYPED = {
    "tt": Parameters(
        corner="tt",
        source="bench model, tt, 2.4 GHz, commit 281e3aa (schematic), pdrx hysteresis",
        temperature_c=27,
        curve=MixerCurve(
            offset_deg=(0.166884, 89.6119, 0.225655, 89.6112),
            span_deg=(89.4797, -89.3839, 89.4047, -89.3893),
            centre_v=(0.000223808, -0.000260382, 0.000193432, -0.000262316),
            scale_v=(0.0238299, 0.0238341, 0.0238094, 0.0238384),
            sine=(-0.260964, -0.266591, -0.266553, -0.266451),
            cosine=(0.45874, -0.461888, 0.462334, -0.461746),
            levels_v=CURVE_LEVELS_V,
            residual_deg=(
                (-0.1673, -0.1168, -0.0459, 0.0147, 0.1350, 0.3261, -0.1744, 0.0386,
                 -0.0332, 0.1100, -0.2750, -0.0527, 0.0295, 0.0676, 0.0803, 0.0634),
                (0.0682, 0.0866, 0.0726, 0.0301, -0.0580, -0.2896, 0.1131, -0.0328,
                 0.0373, -0.1643, 0.3019, 0.1127, -0.0052, -0.0511, -0.1038, -0.1176),
                (-0.1297, -0.1059, -0.0508, -0.0022, 0.1179, 0.3094, -0.1662, 0.0373,
                 -0.0327, 0.1116, -0.2837, -0.0569, 0.0287, 0.0695, 0.0845, 0.0692),
                (0.0683, 0.0866, 0.0726, 0.0301, -0.0581, -0.2896, 0.1133, -0.0329,
                 0.0374, -0.1650, 0.3030, 0.1134, -0.0042, -0.0509, -0.1045, -0.1194),
            ),
        ),
        track_slew=5.289e+05,
        turbo_slew=5.522e+06,
        leak_linear=1.404e+06,
        leak_cubic=-9.722e+06,
        pump_offset_slew=2219,
        detector_offset=-1.029e-12,
        latency_cycles=2,
        hi_assert=0.172,
        hi_release=0.1511,
        lo_assert=-0.172,
        lo_release=-0.1511,
        flag_lag=5.962e-09,
        vc_limit=0.2955,
        hold_engage=2.5e-09,
        hold_release=6.616e-09,
        detector_hysteresis=5.75e-13,
        flag_release_lag=4.153e-09,
    ),
    "ss_hot": Parameters(
        corner="ss_hot",
        source="bench model, ss_hot, 2.4 GHz, commit 281e3aa (schematic), pdrx hysteresis",
        temperature_c=100,
        curve=MixerCurve(
            offset_deg=(0.203962, 89.2578, 0.269394, 89.2566),
            span_deg=(89.1022, -88.9793, 89.0137, -88.988),
            centre_v=(-0.00106565, 0.0009956, -0.00108085, 0.000997263),
            scale_v=(0.0310679, 0.0310586, 0.0310604, 0.0310655),
            sine=(-0.238137, -0.242581, -0.24148, -0.242501),
            cosine=(0.371202, -0.371922, 0.371968, -0.371818),
            levels_v=CURVE_LEVELS_V,
            residual_deg=(
                (-0.2113, -0.1126, 0.0042, 0.0946, 0.1714, 0.2666, -0.3066, 0.1476,
                 -0.1404, 0.2610, -0.2972, -0.1371, -0.0483, 0.0477, 0.1272, 0.1330),
                (0.1352, 0.1339, 0.0511, -0.0462, -0.1439, -0.3091, 0.2645, -0.1382,
                 0.1423, -0.2898, 0.2518, 0.1475, 0.0745, -0.0059, -0.1025, -0.1651),
                (-0.1805, -0.1026, -0.0011, 0.0798, 0.1526, 0.2543, -0.2928, 0.1431,
                 -0.1385, 0.2632, -0.3040, -0.1426, -0.0493, 0.0479, 0.1309, 0.1396),
                (0.1351, 0.1337, 0.0509, -0.0462, -0.1438, -0.3087, 0.2647, -0.1386,
                 0.1429, -0.2913, 0.2529, 0.1494, 0.0758, -0.0055, -0.1035, -0.1678),
            ),
        ),
        track_slew=4.292e+05,
        turbo_slew=4.198e+06,
        leak_linear=2.522e+06,
        leak_cubic=-2.063e+07,
        pump_offset_slew=2856,
        detector_offset=-2.716e-13,
        latency_cycles=2,
        hi_assert=0.2168,
        hi_release=0.1929,
        lo_assert=-0.2168,
        lo_release=-0.1929,
        flag_lag=6.392e-09,
        vc_limit=0.288,
        hold_engage=2.5e-09,
        hold_release=7.766e-09,
        detector_hysteresis=4.85e-13,
        flag_release_lag=5.031e-09,
    ),
    "ff_cold": Parameters(
        corner="ff_cold",
        source="bench model, ff_cold, 2.4 GHz, commit 281e3aa (schematic), pdrx hysteresis",
        temperature_c=0,
        curve=MixerCurve(
            offset_deg=(0.115878, 89.7589, 0.154307, 89.7584),
            span_deg=(89.6732, -89.6009, 89.6207, -89.6054),
            centre_v=(0.00143054, -0.00141222, 0.00135366, -0.00141536),
            scale_v=(0.0222733, 0.0221344, 0.0221783, 0.0221422),
            sine=(-0.00920427, -0.0298887, -0.0218582, -0.0293198),
            cosine=(0.429938, -0.441023, 0.43676, -0.440688),
            levels_v=CURVE_LEVELS_V,
            residual_deg=(
                (-0.1160, -0.0685, -0.0333, 0.0232, 0.0835, 0.1805, -0.0792, 0.0126,
                 -0.0084, 0.0204, -0.0443, -0.0270, 0.0080, 0.0261, 0.0219, 0.0007),
                (0.0075, 0.0283, 0.0298, 0.0064, -0.0301, -0.0598, 0.0238, -0.0084,
                 0.0119, -0.0740, 0.1690, 0.0654, 0.0078, -0.0353, -0.0611, -0.0812),
                (-0.0884, -0.0611, -0.0359, 0.0109, 0.0687, 0.1709, -0.0745, 0.0119,
                 -0.0083, 0.0225, -0.0539, -0.0296, 0.0067, 0.0279, 0.0259, 0.0063),
                (0.0075, 0.0282, 0.0297, 0.0062, -0.0300, -0.0594, 0.0237, -0.0084,
                 0.0120, -0.0744, 0.1700, 0.0663, 0.0084, -0.0352, -0.0617, -0.0827),
            ),
        ),
        track_slew=6.699e+05,
        turbo_slew=7.076e+06,
        leak_linear=1.057e+06,
        leak_cubic=-5.203e+06,
        pump_offset_slew=1952,
        detector_offset=-2.983e-13,
        latency_cycles=2,
        hi_assert=0.1529,
        hi_release=0.1339,
        lo_assert=-0.1529,
        lo_release=-0.1339,
        flag_lag=5.178e-09,
        vc_limit=0.3045,
        hold_engage=2.083e-09,
        hold_release=5.92e-09,
        detector_hysteresis=6e-13,
        flag_release_lag=3.405e-09,
    ),
}





def quadrant_of(sel_i, sel_q) -> np.ndarray:
    """Quadrant index from the select lines: (0, 0) is 0, (1, 0) is 1, (1, 1) is 2 and (0, 1) is 3."""
    sel_i = np.asarray(sel_i, dtype=bool)
    sel_q = np.asarray(sel_q, dtype=bool)
    return np.where(sel_i, np.where(sel_q, 2, 1), np.where(sel_q, 3, 0))


class Analog:
    """The analog loop for a batch of runs, one bus cycle a step.

    Each step applies the pump for the detector decision made latency_cycles earlier,
    then updates the boundary flags and takes the new decision at the output edge.
    """

    def __init__(self, parameters: Parameters, frequency: float, vc, quadrant, reference, duty=0.5):
        self.parameters = parameters
        self.frequency = frequency
        self.period = 1.0 / frequency
        self.vc = np.array(vc, dtype=float, ndmin=1)
        size = self.vc.size
        self.quadrant = _batch(quadrant, size, int)
        self.reference = _batch(reference, size, float)
        self.duty = _batch(duty, size, float)
        self.track_step = parameters.track_slew / frequency
        self.turbo_step = parameters.turbo_slew / frequency

        # Decision and flag delay lines
        self.pd = np.zeros(size, dtype=bool)
        self.pd = self._decide(memory=False)
        self.decisions = np.repeat(self.pd[None, :], max(parameters.latency_cycles, 1), axis=0)
        self.hi = self.vc > parameters.hi_assert
        self.lo = self.vc < parameters.lo_assert
        release_lag = parameters.flag_lag if parameters.flag_release_lag is None else parameters.flag_release_lag
        self.assert_lag = max(int(round(parameters.flag_lag * frequency)), 0)
        self.release_lag = max(int(round(release_lag * frequency)), 0)
        depth = max(self.assert_lag, self.release_lag) + 1
        self.flags = np.repeat(np.stack([self.hi, self.lo])[None], depth, axis=0)
        self.engage = max(int(round(parameters.hold_engage * frequency)), 0)
        self.release = max(int(round(parameters.hold_release * frequency)), 0)
        self.holds = np.zeros((max(self.engage, self.release) + 1, size), dtype=bool)
        self.pols = np.zeros_like(self.holds)
        self.cycle = 0

    def delay(self):
        """Output edge time within the bus period, relative to ckin."""
        phase = self.parameters.curve.phase_deg(self.quadrant, self.vc)
        return phase / 180.0 * self.period

    def skew(self):
        """Output edge against ckref, wrapped into half a period either way."""
        error = self.delay() - self.reference
        return (error + self.period / 2) % self.period - self.period / 2

    def _decide(self, memory=True):
        # The latch keeps part of its last decision, so the window of late decisions widens
        # on both of ckref's edges after a late one and narrows after an early one
        shift = 0.0
        if memory:
            shift = np.where(self.pd, 0.5, -0.5) * self.parameters.detector_hysteresis
        sampled = (self.delay() - self.reference + self.parameters.detector_offset + shift) % self.period
        return sampled < self.duty * self.period + 2 * shift

    def step(self, sel_i, sel_q, turbo, hold):
        p = self.parameters
        sel_i = _batch(sel_i, self.vc.size, bool)
        sel_q = _batch(sel_q, self.vc.size, bool)
        turbo = _batch(turbo, self.vc.size, bool)
        hold = _batch(hold, self.vc.size, bool)
        self.quadrant = quadrant_of(sel_i, sel_q)
        pol = sel_i ^ sel_q

        # Delay hold by its engage and release times, and pol by the engage time, because the
        # pump takes a swap's new sense no sooner than it stops
        if self.cycle == 0:
            self.holds[:] = hold
            self.pols[:] = pol
        self.holds = np.concatenate([self.holds[1:], hold[None]])
        self.pols = np.concatenate([self.pols[1:], pol[None]])
        newest = self.holds.shape[0] - 1
        if self.release >= self.engage:
            hold = self.holds[newest - self.release:newest - self.engage + 1].any(axis=0)
        else:
            hold = self.holds[newest - self.engage:newest - self.release + 1].all(axis=0)
        pol = self.pols[newest - self.engage]

        # Pump the decision of latency cycles ago
        decision = self.decisions[0]
        direction = np.where(decision == pol, 1.0, -1.0)
        pump = np.where(turbo, self.turbo_step, self.track_step) * direction
        pump = np.where(hold, 0.0, pump)
        drift = (p.pump_offset_slew - p.leak_slew(self.vc)) / self.frequency
        self.vc = np.clip(self.vc + pump + drift, -p.vc_limit, p.vc_limit)

        # Update the boundary flags with hysteresis
        self.hi = np.where(self.hi, self.vc > p.hi_release, self.vc > p.hi_assert)
        self.lo = np.where(self.lo, self.vc < p.lo_release, self.vc < p.lo_assert)
        self.flags = np.concatenate([self.flags[1:], np.stack([self.hi, self.lo])[None]])
        hi, lo = self._delayed_flags()

        # Decide at the new output edge
        self.pd = self._decide()
        self.decisions = np.concatenate([self.decisions[1:], self.pd[None]])
        self.cycle += 1
        return self.pd, hi, lo

    def _delayed_flags(self):
        """Flags that rise assert_lag and fall release_lag cycles after vc crosses."""
        newest = self.flags.shape[0] - 1
        on = self.flags[newest - self.assert_lag]
        off = self.flags[newest - self.release_lag]
        flags = on & off if self.assert_lag >= self.release_lag else on | off
        return flags[0], flags[1]


def _batch(value, size, kind):
    array = np.asarray(value, dtype=kind)
    if array.ndim == 0:
        return np.full(size, array, dtype=kind)
    if array.shape != (size,):
        raise ValueError(f"expected {size} values, got shape {array.shape}")
    return array.copy()


class Plant:
    """One analog loop for a logic bench, stepped one bus cycle at a time.

    step(sel_i, sel_q, turbo, hold) returns (pd, hi, lo) as ints. pd is the decision
    of pdrx: 1 when ckref is already high at the rising output edge, so the output is
    late. pol is sel_i XOR sel_q, and the pump raises vc while pd equals pol.
    """

    def __init__(self, parameters: Parameters, frequency: float = 2.4e9, reference_deg: float = 0.0,
                 vc: float = 0.0, quadrant: int = 0, duty: float = 0.5):
        period = 1.0 / frequency
        self._loop = Analog(parameters, frequency, vc, quadrant, reference_deg / 360.0 * period, duty)

    @classmethod
    def typed(cls, corner: str, **options) -> "Plant":
        return cls(TYPED[corner], **options)

    def step(self, sel_i: int, sel_q: int, turbo: int, hold: int) -> tuple[int, int, int]:
        pd, hi, lo = self._loop.step(bool(sel_i), bool(sel_q), bool(turbo), bool(hold))
        return int(pd[0]), int(hi[0]), int(lo[0])

    def step_reference(self, degrees: float):
        """Move ckref later by degrees of the bus clock."""
        self._loop.reference = self._loop.reference + degrees / 360.0 * self._loop.period

    @property
    def vc(self) -> float:
        return float(self._loop.vc[0])

    @property
    def skew(self) -> float:
        """Output edge against ckref in seconds, positive when late."""
        return float(self._loop.skew()[0])

    @property
    def quadrant(self) -> int:
        return int(self._loop.quadrant[0])


@dataclass
class Logic:
    """The loop logic for a batch of runs, one logic cycle a step, flop for flop as rtl/.

    Each call of edge() is one clk edge, counted from the release of rst_n. Sticky
    early and late bits are sampled into a three-flop class pipe, hi and lo pass two
    flops, and the pump is released on edge reset_hold_edges. A swap needs a whole
    one-sign class toward the boundary and holds the pump hold_cycles edges. A
    reversal is a both class, or a one-sign class of the other sign than the last that
    starts no swap. Lock comes after lock_count reversals, or on the swap back across
    the boundary last crossed, with no run longer than run_lock in either case.
    """

    size: int
    settings: LogicSettings
    quadrant: np.ndarray | None = None
    turbo_start: bool = True
    lock_start: bool = False
    edges: int = 0
    state: dict = field(default_factory=dict)

    def __post_init__(self):
        n = self.size
        zeros = lambda kind=bool: np.zeros(n, dtype=kind)
        quadrant = np.zeros(n, dtype=int) if self.quadrant is None else _batch(self.quadrant, n, int)
        self.sel_i = (quadrant == 1) | (quadrant == 2)
        self.sel_q = (quadrant == 2) | (quadrant == 3)
        self.turbo = np.full(n, self.turbo_start)
        self.hold = np.ones(n, dtype=bool) if self.settings.reset_hold_edges > 0 else zeros()
        self.lock = np.full(n, self.lock_start)
        self.lol = zeros()
        self.seen_one, self.seen_zero = zeros(), zeros()
        self.ones = np.zeros((3, n), dtype=bool)
        self.zeros = np.zeros((3, n), dtype=bool)
        self.valid = np.zeros((3, n), dtype=bool)
        self.hi_pipe = np.zeros((2, n), dtype=bool)
        self.lo_pipe = np.zeros((2, n), dtype=bool)
        self.hold_left = zeros(int)
        self.turbo_count = np.ones(n, dtype=int)
        self.gear_run = zeros(int)
        self.reversals = zeros(int)
        self.run = zeros(int)
        self.last_sign = zeros()
        self.has_last = zeros()
        self.crossed = zeros()
        self.crossed_i = zeros()
        self.swaps = zeros(int)
        self.class_one_sign = zeros()
        self.class_both = zeros()
        self.reversal = zeros()
        self.round_trip = zeros()

    def sample(self, pd):
        """Set the sticky bits for one bus cycle."""
        self.seen_one |= pd
        self.seen_zero |= ~pd

    def edge(self, pd, hi, lo):
        s = self.settings
        running = self.edges >= s.reset_hold_edges
        starting = self.edges >= s.reset_hold_edges - 1

        # Decode the class against the pump sense
        valid, ones, zeros = self.valid[2] & running, self.ones[2], self.zeros[2]
        one_sign = valid & (ones ^ zeros)
        both = valid & ones & zeros
        pol = self.sel_i ^ self.sel_q
        push_up = one_sign & (ones == pol)
        push_down = one_sign & (ones != pol)

        # Start a swap at a boundary
        swap_i = self.hi_pipe[1] & push_up
        swap_q = self.lo_pipe[1] & push_down
        swap = swap_i | swap_q

        # Find reversals; a class that starts a swap is never one
        run_start = one_sign & ~(self.has_last & (ones == self.last_sign))
        reversal = both | (run_start & self.has_last & ~swap)
        run = np.where(both, 0, np.where(run_start, 1, np.where(one_sign, np.minimum(self.run + 1, RUN_FULL), self.run)))
        long_run = run > s.run_lock

        # Count reversals and find a round trip
        count = np.where(long_run, 0, np.where(reversal, np.minimum(self.reversals + 1, COUNT_FULL), self.reversals))
        round_trip = swap & self.crossed & (swap_i == self.crossed_i) & ~long_run

        # Qualify and lose lock
        qualified = ~self.lock & ~long_run & ((reversal & (count >= s.lock_count)) | round_trip)
        lost = self.lock & (run > s.run_loss)
        lock = np.where(qualified, True, np.where(lost, False, self.lock))

        # Choose the gear
        gear_run = np.where(both, 0, np.where(run_start, 1,
                                              np.where(one_sign, np.minimum(self.gear_run + 1, RUN_FULL), self.gear_run)))
        leave = reversal | round_trip | (self.turbo_count >= s.turbo_limit)
        enter = one_sign & (gear_run > s.run_turbo)
        turbo = np.where(self.turbo, ~leave, enter)
        turbo_count = np.where(~turbo, 0, np.where(self.turbo, np.minimum(self.turbo_count + 1, COUNT_FULL), 1))
        gear_run = np.where(turbo, 0, np.where(self.turbo, one_sign.astype(int), gear_run))

        # Register the run-domain flops, held in reset until the run synchroniser releases
        if running:
            self.run, self.reversals, self.lock = run, count, lock
            self.last_sign = np.where(one_sign, ones, self.last_sign)
            self.has_last |= one_sign
            self.crossed = swap | (self.crossed & ~(one_sign & long_run))
            self.crossed_i = np.where(swap, swap_i, self.crossed_i)
            self.turbo, self.turbo_count, self.gear_run = turbo, turbo_count, gear_run
            self.lol |= lost

        # Register quadrant and hold
        blank = self.hold
        hold = swap | (self.hold_left != 0) | (not starting)
        self.hold_left = np.where(swap, s.hold_cycles - 1, np.maximum(self.hold_left - 1, 0))
        self.sel_i = self.sel_i ^ swap_i
        self.sel_q = self.sel_q ^ swap_q
        self.swaps += swap
        self.hold = hold
        self.class_one_sign, self.class_both, self.reversal, self.round_trip = one_sign, both, reversal, round_trip

        # Shift the class and flag pipelines
        if running:
            self.ones = np.stack([self.seen_one, self.ones[0], self.ones[1]])
            self.zeros = np.stack([self.seen_zero, self.zeros[0], self.zeros[1]])
            valid_in = np.stack([~blank, self.valid[0], self.valid[1]])
            self.valid = np.where(swap[None, :], False, valid_in)
            self.hi_pipe = np.stack([hi, self.hi_pipe[0]])
            self.lo_pipe = np.stack([lo, self.lo_pipe[0]])
        self.seen_one, self.seen_zero = pd.copy(), ~pd
        self.edges += 1


@dataclass
class Trace:
    """Records of a batch run: per bus cycle (when kept) and per logic edge."""

    skew: np.ndarray
    vc: np.ndarray
    quadrant: np.ndarray
    turbo: np.ndarray
    lock_edge: np.ndarray
    lost: np.ndarray
    runs: np.ndarray
    gear: np.ndarray
    reversal: np.ndarray
    swaps: np.ndarray
    skew_low: np.ndarray
    skew_high: np.ndarray
    period: float
    lock_error: np.ndarray | None = None


def simulate(parameters: Parameters, frequency: float, cycles: int, vc, quadrant, reference,
             duty=0.5, settings: LogicSettings = LogicSettings(), turbo_start=True, lock_start=False,
             wander=None, keep_trace=True, window_from=None) -> Trace:
    """Run the analog loop and the logic together for a whole number of logic cycles.

    The logic starts from reset with the pump held, unless it starts locked or in
    tracking, when it starts running. wander is a move of ckref in seconds for every
    bus cycle, one row a cycle (a column a run, or one column for all). From the bus
    cycle window_from on, the lowest and highest skew of each run are kept. lock_error is
    the largest distance of the output from lock (a skew of minus the detector offset)
    over the logic cycle that raised the lock flag, NaN where the flag never rose.
    """
    analog = Analog(parameters, frequency, vc, quadrant, reference, duty)
    size = analog.vc.size
    logic = Logic(size, settings, quadrant=analog.quadrant, turbo_start=turbo_start, lock_start=lock_start)
    if lock_start or not turbo_start:
        logic.edges = settings.reset_hold_edges
        logic.hold[:] = False
    edges = -(-cycles // LOGIC_DIVIDE)
    base = analog.reference.copy()
    if wander is not None:
        wander = np.asarray(wander, dtype=float)
        if wander.shape[0] < edges * LOGIC_DIVIDE:
            raise ValueError(f"wander has {wander.shape[0]} cycles, {edges * LOGIC_DIVIDE} needed")

    lock_edge = np.full(size, -1)
    lost = np.zeros(size, dtype=bool)
    runs = np.zeros((edges, size), dtype=int)
    gear = np.zeros((edges, size), dtype=bool)
    reversal = np.zeros((edges, size), dtype=bool)
    skew_low, skew_high = np.full(size, np.inf), np.full(size, -np.inf)
    lock_error = np.full(size, np.nan)
    record = (edges * LOGIC_DIVIDE, size) if keep_trace else (0, size)
    skew, vcs = np.zeros(record), np.zeros(record)
    quadrants, turbos = np.zeros(record, dtype=np.int8), np.zeros(record, dtype=bool)

    for edge in range(edges):
        cycle_error = np.zeros(size)
        for offset in range(LOGIC_DIVIDE):
            cycle = edge * LOGIC_DIVIDE + offset
            if wander is not None:
                analog.reference = base + wander[cycle]
            pd, hi, lo = analog.step(logic.sel_i, logic.sel_q, logic.turbo, logic.hold)
            logic.sample(pd)
            now = analog.skew()
            error = np.abs((now + parameters.detector_offset + analog.period / 2) % analog.period - analog.period / 2)
            cycle_error = np.maximum(cycle_error, error)
            if window_from is not None and cycle >= window_from:
                skew_low, skew_high = np.minimum(skew_low, now), np.maximum(skew_high, now)
            if keep_trace:
                skew[cycle], vcs[cycle] = now, analog.vc
                quadrants[cycle], turbos[cycle] = analog.quadrant, logic.turbo
        was_locked = logic.lock.copy()
        logic.edge(analog.pd, hi, lo)
        rose = (lock_edge < 0) & logic.lock
        lock_error = np.where(rose, cycle_error, lock_error)
        lock_edge = np.where(rose, edge + 1, lock_edge)
        lost |= was_locked & ~logic.lock
        runs[edge] = np.where(logic.class_one_sign, logic.run, 0)
        gear[edge] = logic.turbo
        reversal[edge] = logic.reversal

    return Trace(skew, vcs, quadrants, turbos, lock_edge, lost, runs, gear, reversal, logic.swaps.copy(),
                 skew_low, skew_high, analog.period, lock_error)

