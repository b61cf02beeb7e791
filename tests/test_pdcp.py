# pdcp offset measure

import pathlib
import re
import shutil
import subprocess

import pytest

BENCH = pathlib.Path(__file__).resolve().parent.parent / "benches" / "pdcp.sp"
SUFFIX = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
SWING = 0.2


def bench_parts():
    text = BENCH.read_text()
    params = [line for line in text.splitlines() if line.startswith(".param ")]
    sources = [line for line in text.splitlines() if re.match(r"^(vck|vd|rck|rd)[pn] ", line)]
    measure = text[text.index(".option"):]
    return params, sources, measure


def bench_values():
    values = {}
    for line in bench_parts()[0]:
        for name, number, suffix in re.findall(r"(\w+)=([-\d.]+)([pnu]?)", line):
            values[name] = float(number) * SUFFIX.get(suffix, 1.0)
    return values


P = bench_values()
FIRST = int(P["first"])
CYCLES = int(P["cycles"])


def edge(cycle):
    # ckout's rising crossing that starts cycle `cycle`, counted from 1
    return P["tstart"] + P["tedge"] / 2 + (cycle - 1) * P["tbit"]


def decisions(bits, swing=SWING, settle_cycles=0):
    # Draw a receiver's differential output that holds bits[k] through cycle k
    points = [(0.0, 0.0)]
    for cycle in range(1, CYCLES + 1):
        size = swing / 4 if cycle < settle_cycles else swing
        level = size if bits(cycle) else -size
        start = edge(cycle) + 0.3 * P["tbit"]
        points += [(start, points[-1][1]), (start + 10e-12, level)]
    return points


def pump(turn, slope_mv=1.0):
    # Draw vc_p - vc_n (in V) falling to its lowest at the edge of cycle `turn`
    points = []
    for cycle in range(1, CYCLES + 1):
        points.append((edge(cycle), 1e-3 * slope_mv * abs(cycle - turn)))
    return [(0.0, points[0][1])] + points


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def run_measure(tmp_path, det_bits, rx_bits, turn, rx_swing=SWING, rx_settle=0, ckref=True, vc_points=None):
    params, sources, measure = bench_parts()
    if not ckref:
        sources = [line for line in sources if not line.startswith("vd")]
        sources += ["vdp dp_s 0 {vdd}", "vdn dn_s 0 {vdd-swing}"]
    vc = vc_points if vc_points is not None else pump(turn)
    lines = [
        "* pdcp measure on drawn waveforms",
        ".param vdd=2.5",
        *params,
        *sources,
        "cck_p ck_p 0 30f",
        "cck_n ck_n 0 30f",
        "cd_p d_p 0 30f",
        "cd_n d_n 0 30f",
        f"vpq pq_p pq_n pwl({pwl(decisions(det_bits))})",
        "vpqn pq_n 0 1.2",
        f"vrq rq_p rq_n pwl({pwl(decisions(rx_bits, rx_swing, rx_settle))})",
        "vrqn rq_n 0 1.2",
        f"vvc vc_p vc_n pwl({pwl(vc)})",
        "vvcn vc_n 0 1.5",
        measure,
    ]

    # Run ngspice on the drawn deck, one thread
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "pdcp.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(
        ["ngspice", "-b", "pdcp.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300
    )
    log = result.stdout + result.stderr
    assert "transient done" in log, log[-2000:]
    figures = {}
    for name in ("balance_ps", "receiver_ps", "detector_ps", "offset_ps"):
        match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if match:
            figures[name] = float(match.group(1))
    return figures, log


def skew(cycle):
    # Skew of ckref against ckout at cycle `cycle`, from the bench's sources
    return (P["skew0"] + (cycle - 1) * P["creep"]) * 1e12


def flip_at(cycle):
    return lambda k: k < cycle


def test_sweep_opens_after_start_up():
    # Check the window opens near 60 ns, where the slowest bias start ends
    assert edge(FIRST) > 59.5e-9
    assert skew(FIRST) == pytest.approx(-15.5, abs=0.01)
    assert skew(CYCLES - 2) == pytest.approx(13.5, abs=0.01)


@pytest.mark.parametrize("rx, turn", [(170, 180), (176, 165)])
def test_offset_known_answer(tmp_path, rx, turn):
    # Place the receiver's flip and the pump's turn, in both orders
    print(f"pdcp measure: receiver flip at cycle {rx}, pump turn at cycle {turn}")
    figures, log = run_measure(tmp_path, flip_at(rx - 2), flip_at(rx), turn)
    step = P["creep"] * 1e12
    assert figures["offset_ps"] == pytest.approx((turn - rx) * step, abs=0.05), log[-1500:]
    assert figures["receiver_ps"] == pytest.approx(skew(rx) - step / 2, abs=0.1)
    assert figures["detector_ps"] == pytest.approx(skew(rx - 2) - step / 2, abs=0.1)
    assert figures["balance_ps"] == pytest.approx(skew(turn) - step / 2, abs=0.1)


def test_flip_sign_is_one_to_zero(tmp_path):
    # Swap the decisions, so the sweep opens on 0
    figures, log = run_measure(tmp_path, flip_at(168), lambda k: k >= 170, 175)
    assert "offset_ps" not in figures
    assert "one flip each 0" in log


def test_dithering_receiver_gives_no_offset(tmp_path):
    # Let the receiver flip back once after its first flip
    figures, log = run_measure(tmp_path, flip_at(168), lambda k: k < 170 or k == 173, 175)
    assert "offset_ps" not in figures
    assert "decision changes 1 (detector), 3 (receiver)" in log


def test_flip_within_two_cycles_is_one_flip_at_its_middle(tmp_path):
    # Let the detector change at 167, back at 168 and again at 169, as a receiver without memory does at its threshold
    figures, log = run_measure(tmp_path, lambda k: k < 167 or k == 168, flip_at(172), 180)
    step = P["creep"] * 1e12
    assert "decision changes 3 (detector), 1 (receiver)" in log
    assert figures["detector_ps"] == pytest.approx((skew(166) + skew(169)) / 2, abs=0.1), log[-1500:]
    assert figures["receiver_ps"] == pytest.approx(skew(172) - step / 2, abs=0.1)
    assert figures["offset_ps"] == pytest.approx((180 - 172) * step, abs=0.05)


def test_receiver_ending_on_one_gives_no_offset(tmp_path):
    # Let the receiver flip and come back for good, two changes within the band
    figures, log = run_measure(tmp_path, flip_at(168), lambda k: k < 170 or k >= 172, 175)
    assert "offset_ps" not in figures
    assert "one flip each 0" in log


def test_no_flip_gives_no_offset(tmp_path):
    # Hold the receiver at 1 through the sweep
    figures, log = run_measure(tmp_path, flip_at(168), lambda k: True, 175)
    assert "offset_ps" not in figures


def test_small_decisions_at_window_give_no_offset(tmp_path):
    # Keep the receiver's swing at a quarter until well after the window opens
    figures, log = run_measure(tmp_path, flip_at(168), flip_at(170), 175, rx_settle=FIRST + 5)
    assert "offset_ps" not in figures
    assert "receivers ready 0" in log


@pytest.mark.parametrize("turn", [FIRST, CYCLES])
def test_pump_turn_outside_sweep_gives_no_offset(tmp_path, turn):
    # Put the pump's lowest reading at either end of the window
    figures, log = run_measure(tmp_path, flip_at(168), flip_at(170), turn)
    assert "offset_ps" not in figures
    assert "pump turn inside 0" in log


def test_missing_ckref_gives_no_offset(tmp_path):
    # Stop ckref, so no crossing of it is found
    figures, log = run_measure(tmp_path, flip_at(168), flip_at(170), 175, ckref=False)
    assert "offset_ps" not in figures
    assert re.search(r"no offset, failed crossings [1-9]", log)
