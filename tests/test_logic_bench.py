"""Result reading of the logic and reset benches."""

from pathlib import Path

import pytest

from cowmix import logic, logic_cases, logic_plant, model, reset, rtl
from cowmix.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

# Flip up minus flip down of bench pdrx, commit 9c273eb (schematic)
PDRX_HYSTERESIS_PS = {"tt": 0.575, "ss_hot": 0.485, "ff_cold": 0.60}

RESET_LOG = """reset bench: rst_n low, no clk or hclk edge, clk_ok low
reset bench: reset again, clocks start with the inputs moving
reset bench: 3308 samples
reset_value_errors = 1
unknown_outputs = {count}
reset.sv:122: $finish called at 7608100 (1ps)
"""


def test_results_pass_and_fail():
    outcome = logic.results(CASES / "logic_results.xml")
    assert outcome == {"pattern_OBZB": True, "bist_duty_42": False, "register_fields": True}


@pytest.mark.parametrize("name", ["logic_results_skipped.xml", "logic_results_garbled.xml",
                                  "logic_results_empty.xml", "no_such_file.xml"])
def test_results_refuse_bad_files(name):
    with pytest.raises(MeasureError):
        logic.results(CASES / name)


def test_expected_cases_cover_the_plan():
    names = set(logic.expected_cases())
    for name in ("pattern_OBZB", "pattern_OOOBZB", "pattern_OOBZZB", "step_across_boundary", "clock_stop_relock",
                 "bist_good_clock", "bist_timeout", "bist_duty_42", "two_stops_with_clear",
                 "restart_needs_new_reversals", "quadrant_walk", "register_fields", "lockcnt_while_counting",
                 "register_bad_writes", "model_settings", "ping_pong_true", "ping_pong_false"):
        assert name in names


@pytest.mark.parametrize("count", [0, 2, 17])
def test_reset_count(count):
    assert reset.count_unknown(RESET_LOG.format(count=count)) == count


@pytest.mark.parametrize("log", [
    RESET_LOG.format(count=0).replace("$finish", "finish"),
    RESET_LOG.format(count=0).replace("reset again", "reset"),
    RESET_LOG.format(count="x"),
    RESET_LOG.format(count=0) + "unknown_outputs = 0\n",
    RESET_LOG.format(count=0).replace("unknown_outputs = 0\n", ""),
    "",
])
def test_reset_count_refuses_bad_logs(log):
    with pytest.raises(MeasureError):
        reset.count_unknown(log)


def test_figure_reads_the_named_line():
    assert rtl.figure("a = 3\nb = 12\n", "b") == 12
    assert rtl.figure("a = 3\nb = 12\n", "a") == 3


def test_lock_window_counts_reversals():
    # Z run of 8 clears the count; then B, O, B, Z, B, O are reversals 1 to 6
    assert logic_cases.lock_window("ZZZZZZZZBOBZBO", 6, 6) == 13
    assert logic_cases.lock_window("ZZZZZZZZBOBZBO", 6, 7) == 13
    assert logic_cases.lock_window("BOBZBZZZZZZZZO", 6, 6) == -1
    assert logic_cases.lock_window("OOBZ", 2, 6) == 3
    assert logic_cases.lock_window("OOBZ", 3, 6) == -1
    # A run of R + 1 between reversals starts the count again
    assert logic_cases.lock_window("OBZZZBO", 4, 2) == -1
    assert logic_cases.lock_window("OBZZBO", 4, 2) == 5


def test_boundary_plants_put_an_edge_inside_the_step():
    # Either end may come first, because a plant can step backward at the control limit
    below, above = logic_plant.boundary_step("ss_hot")
    assert abs(below - 180.0) < 1.5 and abs(above - 180.0) < 1.5 and below != above
    offset_deg = model.TYPED["ss_hot"].detector_offset * logic_plant.FREQUENCY * 360.0
    rising = logic_plant.boundary_plant("ss_hot", falling=False)
    falling = logic_plant.boundary_plant("ss_hot", falling=True)
    edge_deg = rising.plant._loop.reference[0] * logic_plant.FREQUENCY * 360.0 - offset_deg
    assert edge_deg == pytest.approx((below + above) / 2, abs=1e-9)
    assert rising.plant.skew - falling.plant.skew == pytest.approx(0.5 / logic_plant.FREQUENCY, rel=1e-6) or \
        falling.plant.skew - rising.plant.skew == pytest.approx(0.5 / logic_plant.FREQUENCY, rel=1e-6)
    assert rising.flags() == logic_plant.dcc_flags(50.0)
    assert logic_plant.plant("tt", 0.0, 0.0, duty_pct=42.0).flags()["duty_lo"] == 1


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_typed_plant_fits_every_quadrant(corner):
    print(f"checking the typed {corner} plant", flush=True)
    parameters = model.TYPED[corner]
    curve = parameters.curve
    names = ("offset_deg", "span_deg", "centre_v", "scale_v", "sine", "cosine")
    quadrants = [tuple(getattr(curve, name)[quadrant] for name in names) for quadrant in range(4)]
    assert quadrants[2] != quadrants[0] and quadrants[3] != quadrants[1], "quadrants 2 and 3 copy 0 and 1"
    assert len(curve.residual_deg) == 4 and all(len(row) == len(curve.levels_v) for row in curve.residual_deg)
    assert curve.residual_deg[2] != curve.residual_deg[0] and curve.residual_deg[3] != curve.residual_deg[1]
    assert parameters.detector_hysteresis == pytest.approx(PDRX_HYSTERESIS_PS[corner] * 1e-12)
    assert parameters.flag_release_lag < parameters.flag_lag


@pytest.mark.parametrize("duty, raised", [
    (42.0, {"duty_lo", "rng1_lo"}),
    (45.0, set()),
    (50.0, set()),
    (55.0, set()),
    (58.0, {"duty_hi", "rng1_hi"}),
])
def test_dcc_flags(duty, raised):
    flags = logic_plant.dcc_flags(duty)
    assert {name for name, value in flags.items() if value} == raised
