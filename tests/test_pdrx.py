# pdrx flip-point measure

import pathlib
import re

import pytest

from cowmix import spice

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pdrx.sp"
SUFFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
SWING = 0.24


def bench_parts():
    text = BENCH.read_text()
    lines = text.splitlines()
    params = [line for line in lines if line.startswith((".param ", ".func "))]
    sources = [line for line in lines if re.match(r"^(vck|rck|bd|rd)[pn] ", line)]

    # The headroom block reads the cell's inner nets, which a drawn deck lacks
    measure = text[text.index(".option"):]
    start = measure.index("* take the headroom")
    measure = measure[:start] + measure[measure.index("* supply current"):]
    return params, sources, measure


def bench_values():
    values = {}
    for line in bench_parts()[0]:
        if not line.startswith(".param "):
            continue
        for name, number, suffix in re.findall(r"(\w+)=([-\d.]+)([pnu]?)(?=\s|$)", line):
            values[name] = float(number) * SUFFIX.get(suffix, 1.0)
    return values


P = bench_values()
LEAD = int(P["lead"])
RAMP = int(P["nramp"])
TURN = LEAD + RAMP + 1
CYCLES = LEAD + 2 * RAMP + int(P["tail"])


def edge(cycle):
    # ck's rising crossing that starts cycle `cycle`, counted from 1
    return P["tstart"] + P["tedge"] / 2 + (cycle - 1) * P["tbit"]


def skew(cycle):
    # Skew of d against ck at cycle `cycle` in ps, from the bench's source
    rise = min(max(edge(cycle) - P["tstart"] - LEAD * P["tbit"], 0.0), RAMP * P["tbit"])
    fall = min(max(edge(cycle) - P["tstart"] - (LEAD + RAMP) * P["tbit"], 0.0), RAMP * P["tbit"])
    return (P["skewlo"] + P["rate"] / P["tbit"] * (rise - fall)) * 1e12


def flips(up, down):
    # 1 until cycle `up`, 0 from there to cycle `down`, 1 after
    return lambda cycle: cycle < up or cycle >= down


def decisions(bits, swing):
    # Draw q_p - q_n holding bits(k) through cycle k
    points = [(0.0, swing if bits(1) else -swing)]
    for cycle in range(1, CYCLES + 1):
        level = swing if bits(cycle) else -swing
        start = edge(cycle) + 0.3 * P["tbit"]
        points += [(start, points[-1][1]), (start + 10e-12, level)]
    return points


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def run_measure(tmp_path, bits, swing=SWING, d=True):
    params, sources, measure = bench_parts()
    if not d:
        sources = [line for line in sources if not line.startswith("bd")]
        sources += ["vdp dp_s 0 {vdd}", "vdn dn_s 0 {vdd-swing}"]
    lines = [
        "* pdrx measure on drawn waveforms",
        ".param vdd=2.5",
        *params,
        *sources,
        "cck_p ck_p 0 20f",
        "cck_n ck_n 0 20f",
        "cd_p d_p 0 20f",
        "cd_n d_n 0 20f",
        f"vq q_p q_n pwl({pwl(decisions(bits, swing))})",
        "vqn q_n 0 2.3",
        "vcc vcc 0 {vdd}",
        "rcc vcc 0 2k",
        measure,
    ]

    # Run ngspice on the drawn deck. A crossing that is not found fails its
    # measure, which the runner reports as an error, and the log is read anyway.
    try:
        log = spice.run("\n".join(lines), tmp_path, "pdrx")
    except spice.SpiceError as error:
        if "measure" not in str(error):
            raise
        log = (tmp_path / "pdrx.log").read_text()
    assert "icc_ma" in log, log[-2000:]
    figures = spice.figures(log)
    return figures, log


def test_ramps_cover_the_old_flip_points():
    # Check the ramps span -16 to +14 ps at 0.15 ps a cycle or slower
    assert skew(LEAD + 1) == pytest.approx(-16, abs=0.02)
    assert skew(TURN) == pytest.approx(14, abs=0.02)
    assert skew(LEAD + 2 * RAMP + 1) == pytest.approx(-16, abs=0.02)
    assert 0 < P["rate"] <= 0.15e-12


@pytest.mark.parametrize("up, down", [(186, 466), (177, 457)])
def test_flip_points_known_answer(tmp_path, up, down):
    # Place the two flips, with the memory of either sign
    print(f"pdrx measure: flip going up at cycle {up}, going down at cycle {down}")
    figures, log = run_measure(tmp_path, flips(up, down))
    expect_up = (skew(up - 1) + skew(up)) / 2
    expect_down = (skew(down - 1) + skew(down)) / 2
    assert abs(expect_up - expect_down) == pytest.approx(0.9, abs=0.01)
    assert figures["flip_up_ps"] == pytest.approx(expect_up, abs=0.03), log[-1500:]
    assert figures["flip_down_ps"] == pytest.approx(expect_down, abs=0.03)
    assert figures["hysteresis_ps"] == pytest.approx(abs(expect_up - expect_down), abs=0.03)
    assert figures["offset_ps"] == pytest.approx((expect_up + expect_down) / 2, abs=0.03)
    assert f"up minus down is {'-' if expect_up < expect_down else ''}0.9" in log


def test_dithering_on_the_way_up_gives_no_figures(tmp_path):
    # Let the decision flip back once after its first flip going up
    bits = flips(186, 466)
    figures, log = run_measure(tmp_path, lambda cycle: bits(cycle) or cycle == 190)
    assert "hysteresis_ps" not in figures
    assert "decision changes 3 going up, 1 going down" in log


def test_no_flip_going_down_gives_no_figures(tmp_path):
    # Hold the decision at 0 after the first flip
    figures, log = run_measure(tmp_path, lambda cycle: cycle < 186)
    assert "hysteresis_ps" not in figures
    assert "one flip each way 0" in log


def test_ramp_opening_on_zero_gives_no_figures(tmp_path):
    # Swap the decisions, so the ramp up opens on 0
    bits = flips(186, 466)
    figures, log = run_measure(tmp_path, lambda cycle: not bits(cycle))
    assert "hysteresis_ps" not in figures
    assert "one flip each way 0" in log


def test_small_decisions_give_no_figures(tmp_path):
    # Draw q at a tenth of its swing
    figures, log = run_measure(tmp_path, flips(186, 466), swing=SWING / 10)
    assert "hysteresis_ps" not in figures
    assert "full-size decisions 0" in log


def test_missing_d_gives_no_figures(tmp_path):
    # Stop d, so no crossing of it is found
    figures, log = run_measure(tmp_path, flips(186, 466), d=False)
    assert "hysteresis_ps" not in figures
    assert re.search(r"no flip points, failed crossings [1-9]", log)
