# Model fit tests

import numpy
import pytest

from cowmix import blocks, fit, model
from cowmix.measure import MeasureError

PLANTED = model.MixerCurve((0.2, 90.3, 1.1, 89.5), (90.1, -90.0, 89.2, -90.8), (-0.01, 0.02, 0.005, -0.015),
                           (0.024, 0.023, 0.027, 0.021), (-0.1, -0.25, 0.05, -0.3), (0.45, -0.6, 0.3, -0.5))
LEVELS = numpy.array(blocks.CURVE_LEVELS_MV) * 1e-3


def points(curve=PLANTED):
    quadrant = numpy.array([q for q, _ in blocks.curve_levels()])
    vc = numpy.array([v for _, v in blocks.curve_levels()])
    return blocks.CurvePoints(1 / 2.4e9, vc, quadrant, curve.phase_deg(quadrant, vc), 260e-12)


def test_fit_curve_known_answer():
    print("fitting a planted curve")
    curve, rms = fit.fit_curve(points(), 27.0)
    assert rms < 0.05
    grid = numpy.linspace(-0.3, 0.3, 61)
    for quadrant in range(4):
        assert curve.phase_deg(quadrant, grid) == pytest.approx(PLANTED.phase_deg(quadrant, grid), abs=0.1)
    for quadrant, centre in enumerate(PLANTED.centre_v):
        assert curve.centre_v[quadrant] == pytest.approx(centre, abs=1e-3)
    assert curve.scale_v[2] == pytest.approx(0.027, rel=0.02)
    assert curve.offset_deg[3] == pytest.approx(89.5, abs=0.2)


def test_fit_curve_keeps_quadrants_apart():
    # Quadrants 2 and 3 are fitted on their own levels, not copied from 0 and 1
    curve, _ = fit.fit_curve(points(), 27.0)
    assert abs(curve.phase_deg(2, 0.1) - 180 - curve.phase_deg(0, 0.1)) > 0.5
    assert abs(curve.phase_deg(3, -0.1) - 180 - curve.phase_deg(1, -0.1)) > 0.5


def test_fit_curve_missing_quadrant_fails():
    partial = points()
    keep = partial.quadrant != 2
    partial = blocks.CurvePoints(partial.period, partial.vc[keep], partial.quadrant[keep], partial.phase_deg[keep],
                                 partial.delay)
    with pytest.raises(MeasureError, match="quadrant 2"):
        fit.fit_curve(partial, 27.0)


def test_fit_curve_scale_is_not_halved():
    wide = model.MixerCurve(PLANTED.offset_deg, PLANTED.span_deg, PLANTED.centre_v, (0.048,) * 4,
                            PLANTED.sine, PLANTED.cosine)
    curve, _ = fit.fit_curve(points(wide), 27.0)
    assert curve.scale_v[0] == pytest.approx(0.048, rel=0.05)


def test_fit_quadrant_wrong_direction_fails():
    phase = PLANTED.phase_deg(0, LEVELS)
    with pytest.raises(MeasureError, match="wrong way"):
        fit.fit_quadrant(LEVELS, phase, rising=False, temperature_c=27.0)


def test_fit_quadrant_missing_or_garbled_fails():
    phase = PLANTED.phase_deg(0, LEVELS)
    with pytest.raises(MeasureError):
        fit.fit_quadrant(LEVELS[:5], phase[:5], rising=True, temperature_c=27.0)
    garbled = phase.copy()
    garbled[3] = numpy.nan
    with pytest.raises(MeasureError):
        fit.fit_quadrant(LEVELS, garbled, rising=True, temperature_c=27.0)
    with pytest.raises(MeasureError):
        fit.fit_quadrant(LEVELS, phase[:-1], rising=True, temperature_c=27.0)


def test_fit_curve_poor_fit_fails():
    scrambled = points()
    scrambled.phase_deg = scrambled.phase_deg + numpy.where(numpy.arange(scrambled.vc.size) % 2, 4.0, -4.0)
    with pytest.raises(MeasureError):
        fit.fit_curve(scrambled, 27.0)


def test_fit_leak_known_answer():
    levels = numpy.array([-0.24, -0.16, -0.08, 0.0, 0.08, 0.16, 0.24])
    slews = -6e3 - 2.6e5 * levels - 4e6 * levels**3
    offset, linear, cubic = fit.fit_leak(levels, slews)
    assert offset == pytest.approx(-6e3, rel=1e-6)
    assert linear == pytest.approx(2.6e5, rel=1e-6)
    assert cubic == pytest.approx(4e6, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.fit_leak(levels[:2], slews[:2])


def test_latency_known_answers():
    period = 1 / 2.4e9
    assert fit.latency_cycles(283e-12, 261e-12, 2.4e9) == 2
    assert fit.latency_cycles(0.1 * period, 0.1 * period, 2.4e9) == 1
    assert fit.latency_cycles(2 * 283e-12, 2 * 261e-12, 2.4e9) == 4
    with pytest.raises(MeasureError):
        fit.latency_cycles(-1e-12, 261e-12, 2.4e9)


def test_parameters_from_figures():
    frequency = 2.4e9
    pump = blocks.PumpFigures(0.22e-3, 2.3e-3, 0.0, 1e-9, 5e-9, numpy.array([-0.2, 0.0, 0.2]),
                              numpy.array([5.2e4, 0.0, -5.2e4]), 0.29)
    detector = blocks.DetectorFigures(1.85e-12, 283e-12, 11.5e-12)
    flags = blocks.FlagFigures(0.16, 0.137, -0.16, -0.137, 24e-9, 9e-9)
    figures = blocks.BlockFigures(frequency, points(), pump, detector, flags)
    parameters = fit.parameters(figures, "tt", 27.0, "planted")
    assert parameters.track_slew / frequency == pytest.approx(0.22e-3)
    assert parameters.turbo_slew / frequency == pytest.approx(2.3e-3)
    assert parameters.leak_slew(0.2) == pytest.approx(5.2e4, rel=1e-6)
    assert parameters.latency_cycles == 2
    assert parameters.hi_assert == 0.16 and parameters.lo_release == -0.137
    assert parameters.hold_engage == 1e-9 and parameters.hold_release == 5e-9
    assert parameters.detector_hysteresis == 11.5e-12 and parameters.detector_offset == 1.85e-12
    assert parameters.flag_lag == 24e-9 and parameters.flag_release_lag == 9e-9


def test_fit_curve_keeps_the_turned_back_ends():
    # Feedthrough pulls the first 100 mV of each quadrant back by up to 0.8 degrees, so every
    # swap at +-300 mV steps back; the curve must give that step, not the smooth fit's
    planted = points()
    turn = 0.8 * numpy.clip((numpy.abs(planted.vc) - 0.2) / 0.1, 0, 1)
    start = numpy.where(planted.quadrant % 2 == 0, -1.0, 1.0) * numpy.sign(planted.vc) > 0
    planted.phase_deg = planted.phase_deg - turn * start
    curve, _ = fit.fit_curve(planted, 27.0)
    expected = lambda quadrant, vc: float(planted.phase_deg[(planted.quadrant == quadrant) & (planted.vc == vc)][0])
    for quadrant in range(4):
        for vc in (-0.3, -0.22, 0.02, 0.22, 0.3):
            assert curve.phase_deg(quadrant, vc) == pytest.approx(expected(quadrant, vc), abs=1e-6)
    step = curve.phase_deg(1, 0.3) - curve.phase_deg(0, 0.3)
    assert step == pytest.approx(expected(1, 0.3) - expected(0, 0.3), abs=1e-6)
    assert step < PLANTED.phase_deg(1, 0.3) - PLANTED.phase_deg(0, 0.3) - 0.5


def test_fit_curve_levels_must_match_across_quadrants():
    shifted = points()
    vc = shifted.vc.copy()
    vc[shifted.quadrant == 3] += 0.005
    shifted = blocks.CurvePoints(shifted.period, vc, shifted.quadrant, shifted.phase_deg, shifted.delay)
    with pytest.raises(MeasureError, match="other levels"):
        fit.fit_curve(shifted, 27.0)
