"""Result reading of the logic and reset benches."""

from pathlib import Path

import pytest

from cowmix import logic, logic_cases, logic_plant, reset, rtl
from cowmix.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases"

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
    below, above = logic_plant.boundary_step("ss_hot")
    assert 180.0 < below < above < 181.0
    rising = logic_plant.boundary_plant("ss_hot", falling=False)
    falling = logic_plant.boundary_plant("ss_hot", falling=True)
    assert rising.plant.skew - falling.plant.skew == pytest.approx(0.5 / logic_plant.FREQUENCY, rel=1e-6) or \
        falling.plant.skew - rising.plant.skew == pytest.approx(0.5 / logic_plant.FREQUENCY, rel=1e-6)
    assert rising.flags() == logic_plant.dcc_flags(50.0)
    assert logic_plant.plant("tt", 0.0, 0.0, duty_pct=42.0).flags()["duty_lo"] == 1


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
