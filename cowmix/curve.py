"""Mixer curve of the whole clock path, measured at the corner."""

from dataclasses import dataclass

import numpy as np

from cowmix import measure, netlist, spice

VC_LEVELS_MV = (-100, -50, 0, 50, 100, 150, 200, 300)
CYCLES_PER_LEVEL = 6
SETTLE_CYCLES = 4
FIRST_EDGE = 100e-12

# The clock path starts 46 ns (ff_cold) to 86 ns (ss_hot) after the supply ramp, and its
# delay then creeps by about 15 ps over 40 ns while the duty loops settle. The first level
# is taken only after both, and the delay over the last DRIFT_SPAN of the power-up must
# agree with it to DRIFT_LIMIT.
POWER_UP = 140e-9
DRIFT_SPAN = 10e-9
DRIFT_LIMIT = 3e-12
SWING_MIN = netlist.CML_SWING / 2


@dataclass
class Curve:
    """Output delay against vc in quadrants 0 and 1, relative to ckin."""

    period: float
    vc: np.ndarray
    delay_q0: np.ndarray
    delay_q1: np.ndarray

    @property
    def boundary(self) -> float:
        """Delay at the quadrant 0/1 boundary, where slot X has no weight."""
        return float(self.delay_q0[-1])

    def past_boundary(self, delay_q0_or_q1: np.ndarray) -> np.ndarray:
        return wrap(delay_q0_or_q1 - self.boundary, self.period)

    def vc_for(self, quadrant: int, offset: float) -> float:
        """vc that puts the output `offset` seconds from the boundary."""
        delays = self.delay_q0 if quadrant == 0 else self.delay_q1
        relative = self.past_boundary(delays)
        order = np.argsort(relative)
        if not relative[order[0]] <= offset <= relative[order[-1]]:
            raise measure.MeasureError(f"offset {offset * 1e12:.1f} ps outside the measured curve of quadrant {quadrant}")
        return float(np.interp(offset, relative[order], self.vc[order]))

    def steepest(self, quadrant: int) -> tuple[float, float]:
        """vc and delay where the delay moves most per volt, between two measured levels."""
        delays = self.delay_q0 if quadrant == 0 else self.delay_q1
        slopes = np.abs(np.diff(delays) / np.diff(self.vc))
        index = int(np.argmax(slopes))
        vc = float(self.vc[index] + self.vc[index + 1]) / 2
        return vc, float(delays[index] + delays[index + 1]) / 2


def wrap(value, period):
    return (np.asarray(value) + period / 2) % period - period / 2


def measure_curve(frequency: float) -> Curve:
    """Step vc through its levels in quadrant 0, then in quadrant 1, with the pump held."""
    period = 1.0 / frequency
    dwell = CYCLES_PER_LEVEL * period
    levels = [mv * 1e-3 for mv in VC_LEVELS_MV]
    schedule = [(0, vc) for vc in levels] + [(1, vc) for vc in levels]
    stop = POWER_UP + len(schedule) * dwell

    vc_points, sel_points = [], []
    for index, (quadrant, vc) in enumerate(schedule):
        start = POWER_UP + index * dwell
        vc_points += [(start, vc), (start + dwell - 20e-12, vc)]
        sel_points += [(start, 1.0 * quadrant), (start + dwell - 20e-12, 1.0 * quadrant)]
    vc_points = [(0.0, levels[0])] + vc_points
    sel_points = [(0.0, 0.0)] + sel_points

    vcc = spice.corner()["vcc"]
    high, low = vcc, vcc - netlist.CML_SWING
    body = netlist.supplies()
    body += netlist.clock_source("ckin", "ckin_p", "ckin_n", period, FIRST_EDGE, high, low)
    body += netlist.clock_source("ckref", "ckref_p", "ckref_n", period, FIRST_EDGE, high, low)
    body += netlist.receiver_load("ckout_p", "ckout_n")
    body += [
        "bvcp vc_p 0 v=1.45+0.5*v(vcdrive)",
        "bvcn vc_n 0 v=1.45-0.5*v(vcdrive)",
        f"vvcdrive vcdrive 0 {_pwl(vc_points)}",
        f"vseldrive seldrive 0 {_pwl(sel_points)}",
    ]
    body += [
        "bsel_i sel_i 0 v={vdd_logic}*v(seldrive)",
        "bsel_ib sel_i_b 0 v={vdd_logic}*(1-v(seldrive))",
        "bpol pol 0 v={vdd_logic}*v(seldrive)",
        "bpolb pol_b 0 v={vdd_logic}*(1-v(seldrive))",
        "vsel_q sel_q 0 0",
        "vsel_qb sel_q_b 0 {vdd_logic}",
        "vturbo turbo 0 0",
        "vturbob turbo_b 0 {vdd_logic}",
        "vhold hold 0 {vdd_logic}",
        "vholdb hold_b 0 0",
        netlist.top_instance(),
        *netlist.transient(period, stop),
    ]
    control = netlist.table_run("curve.txt", "v(ckin_p) v(ckin_n) v(ckout_p) v(ckout_n)")
    folder = spice.run_folder("curve")
    spice.run(netlist.deck("cowmix mixer curve", body, control), folder, "curve")
    table = spice.read_table(folder / "curve.txt")
    return _reduce(table, schedule, dwell, period)


def _pwl(points) -> str:
    return "pwl(" + " ".join(f"{t:.9e} {v:.5f}" for t, v in points) + ")"


def _window_delay(time, difference, ckin, ckout, start, stop, period, name) -> float:
    """Mean delay of ckout after ckin between start and stop, from a full output swing only."""
    span = (time > start) & (time < stop)
    if not np.any(span) or min(difference[span].max(), -difference[span].min()) < SWING_MIN:
        raise measure.MeasureError(f"no full output swing at {name}")
    window = ckout[(ckout > start) & (ckout < stop)]
    if len(window) < 2:
        raise measure.MeasureError(f"no output edges at {name}")

    # Average around the first edge, because a delay near half a period wraps from edge to edge
    skews = measure.skew(window, ckin, period)
    return float(wrap(skews[0] + np.mean(wrap(skews - skews[0], period)), period))


def _reduce(table, schedule, dwell, period) -> Curve:
    time = table["time"]
    difference = np.asarray(table["v(ckout_p)"]) - np.asarray(table["v(ckout_n)"])
    ckin = measure.edges(time, table["v(ckin_p)"], table["v(ckin_n)"], +1)
    ckout = measure.edges(time, table["v(ckout_p)"], table["v(ckout_n)"], +1)

    # Take each level once it has settled
    delays = []
    for index, _ in enumerate(schedule):
        start = POWER_UP + index * dwell + SETTLE_CYCLES * period
        stop = POWER_UP + (index + 1) * dwell
        delays.append(_window_delay(time, difference, ckin, ckout, start, stop, period, f"curve level {index}"))

    # Check that the clock path had settled before the first level
    start = POWER_UP - DRIFT_SPAN
    early = _window_delay(time, difference, ckin, ckout, start, start + dwell, period, "the end of the power-up")
    drift = float(wrap(delays[0] - early, period))
    if abs(drift) > DRIFT_LIMIT:
        raise measure.MeasureError(
            f"output delay still moved {drift * 1e12:.1f} ps in the last {DRIFT_SPAN * 1e9:.0f} ns of the power-up"
        )

    # Unwrap quadrant 0 and place quadrant 1 against its boundary
    half = len(schedule) // 2
    vc = np.array([vc for _, vc in schedule[:half]])
    q0 = np.unwrap(np.array(delays[:half]) * 2 * np.pi / period) * period / (2 * np.pi)
    q1 = np.array(delays[half:])
    q1 = q0[-1] + wrap(q1 - q0[-1], period)
    return Curve(period, vc, q0, q1)
