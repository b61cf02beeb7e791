# Model parameters from the block benches

import math

import numpy as np
from scipy.optimize import least_squares

from cowmix import blocks, measure, model

# Residual of the curve fit that is still trusted, in half-rate degrees rms
CURVE_RMS_LIMIT_DEG = 2.0


def fit_quadrant(vc, phase_deg, rising: bool, temperature_c: float):
    """Offset, span, centre, scale, sine and cosine of one quadrant's curve, and the rms residual."""
    vc = np.asarray(vc, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if vc.size < 7 or vc.size != phase.size:
        raise measure.MeasureError(f"curve fit: {vc.size} levels against {phase.size} phases, at least 7 needed")
    if not np.all(np.isfinite(phase)) or not np.all(np.isfinite(vc)):
        raise measure.MeasureError("curve fit: NaN in the levels or phases")
    order = np.argsort(vc)
    vc, phase = vc[order], phase[order]
    trend = np.diff(phase)
    if (rising and trend.min() < -1.0) or (not rising and trend.max() > 1.0):
        raise measure.MeasureError("curve fit: the phase runs the wrong way in this quadrant")

    # Start from the ideal curve through the measured ends
    vt = model.thermal_voltage(temperature_c)
    start = [phase[0], phase[-1] - phase[0], 0.0, 1.0 * vt, 0.36, 0.0]
    bounds = ([-400, -200, -0.2, 0.3 * vt, -1.0, -1.0], [400, 200, 0.2, 5 * vt, 1.0, 1.0])

    def residual(x):
        curve = model.MixerCurve(*((value,) * 4 for value in x))
        return curve.phase_deg(np.zeros(vc.size, dtype=int), vc) - phase

    result = least_squares(residual, start, bounds=bounds)
    if np.hypot(result.x[4], result.x[5]) > 1.0:
        raise measure.MeasureError("curve fit: the fitted shape is not monotonic")
    rms = float(np.sqrt(np.mean(result.fun**2)))
    return tuple(float(v) for v in result.x), rms


def residuals(vc, phase_deg, coefficients):
    """Measured less fitted phase at each level of one quadrant, in order of vc."""
    vc = np.asarray(vc, dtype=float)
    order = np.argsort(vc)
    curve = model.MixerCurve(*((value,) * 4 for value in coefficients))
    fitted = curve.phase_deg(np.zeros(vc.size, dtype=int), vc[order])
    return vc[order], np.asarray(phase_deg, dtype=float)[order] - fitted


def fit_curve(points: blocks.CurvePoints, temperature_c: float):
    """Fit each of the four quadrants on its own levels, and give the worst rms residual.

    The residual at every level is kept in the curve, so the model passes through the
    measured points. Every quadrant must be measured at the same levels.
    """
    coefficients, rms, levels, corrections = {}, {}, None, []
    for quadrant in range(4):
        mask = points.quadrant == quadrant
        if not mask.any():
            raise measure.MeasureError(f"curve fit: no levels in quadrant {quadrant}")
        phase = points.phase_deg[mask] - model.QUADRANT_DEG * quadrant
        rising = quadrant % 2 == 0
        coefficients[quadrant], rms[quadrant] = fit_quadrant(points.vc[mask], phase, rising, temperature_c)
        vc, residual = residuals(points.vc[mask], phase, coefficients[quadrant])
        if levels is None:
            levels = vc
        elif vc.shape != levels.shape or not np.allclose(vc, levels):
            raise measure.MeasureError(f"curve fit: quadrant {quadrant} was measured at other levels")
        if np.any(np.diff(vc) <= 0):
            raise measure.MeasureError(f"curve fit: a level of quadrant {quadrant} was measured twice")
        corrections.append(tuple(float(value) for value in residual))
    worst = max(rms.values())
    if worst > CURVE_RMS_LIMIT_DEG:
        raise measure.MeasureError(f"curve fit: residual {worst:.2f} degrees rms over {CURVE_RMS_LIMIT_DEG}")
    pick = lambda index: tuple(coefficients[quadrant][index] for quadrant in range(4))
    curve = model.MixerCurve(*(pick(index) for index in range(6)), levels_v=tuple(float(v) for v in levels),
                             residual_deg=tuple(corrections))
    return curve, worst


def fit_leak(levels, slews):
    """Offset, linear and cubic terms of the drift in hold: slew = offset - g1 vc - g3 vc^3."""
    levels = np.asarray(levels, dtype=float)
    slews = np.asarray(slews, dtype=float)
    if levels.size < 3 or levels.size != slews.size:
        raise measure.MeasureError("leak fit: at least three hold levels are needed")
    basis = np.column_stack([np.ones_like(levels), -levels, -levels**3])
    (offset, linear, cubic), *_ = np.linalg.lstsq(basis, slews, rcond=None)
    return float(offset), float(linear), float(cubic)


def latency_cycles(pump_delay: float, mixer_delay: float, frequency: float) -> int:
    """Bus cycles from a decision to the first output edge that shows half of its step.

    pump_delay runs from the deciding edge to the turn of vc, and the pump needs half a
    period more to move vc by half a step. mixer_delay runs from a step of vc to the
    output edge that has moved half way.
    """
    period = 1.0 / frequency
    if pump_delay < 0 or mixer_delay < 0:
        raise measure.MeasureError("latency: negative delay")
    return max(1, math.ceil((pump_delay + period / 2 + mixer_delay) / period))


def parameters(figures: blocks.BlockFigures, corner: str, temperature_c: float, source: str) -> model.Parameters:
    frequency = figures.frequency
    curve, _ = fit_curve(figures.curve, temperature_c)
    offset, linear, cubic = fit_leak(figures.pump.hold_vc, figures.pump.hold_slew)
    flags = figures.flags
    return model.Parameters(
        corner=corner,
        source=source,
        temperature_c=temperature_c,
        curve=curve,
        track_slew=figures.pump.track_step * frequency,
        turbo_slew=figures.pump.turbo_step * frequency,
        leak_linear=linear,
        leak_cubic=cubic,
        pump_offset_slew=offset,
        detector_offset=figures.detector.offset,
        latency_cycles=latency_cycles(figures.detector.pump_delay, figures.curve.delay, frequency),
        hi_assert=flags.hi_assert,
        hi_release=flags.hi_release,
        lo_assert=flags.lo_assert,
        lo_release=flags.lo_release,
        flag_lag=flags.lag,
        vc_limit=figures.pump.limit,
        hold_engage=figures.pump.hold_engage,
        hold_release=figures.pump.hold_release,
        detector_hysteresis=figures.detector.hysteresis,
        flag_release_lag=flags.release_lag,
    )
