"""Clock path from clkamp to outbuf with both duty loops closed."""

import os
import sys

import numpy as np

from cowmix import measure, netlist, spice

# Run length. The supplies ramp in 2 ns and the bias core starts within about 32 ns at
# every corner, so the presets are held to HOLD_NS; the loops then run free.
HOLD_NS = 35.0
SETTLE_NS = 50.0
WINDOW_CYCLES = 16

# Settling check. The slowest mode of the two loops decays with a time constant of 25 to
# 28 ns (dcc1 at ss_hot); the duty change between the halves of the window, scaled by it,
# is the part of the step still to come, which must stay below SETTLED_PCT.
LOOP_TAU_NS = 30.0
SETTLED_PCT = 0.1

# The same check on each integrator, because the duty can pass through a turning point
# inside the window while the integrators still move. 2.5 mV of dcc2 and 10 mV of dcc1 each
# move the output duty by about 0.1% (ff_cold and ss_hot, 2.4 GHz).
SETTLED_MV = (10.0, 2.5)

# Vc held at mid-curve, quadrant 0
VC_COMMON = 1.5
VC_DIFFERENCE = 0.0

# Integrator presets (dcc_p - dcc_n in V, first loop and second loop) by corner and case,
# near where each case settles with self-heating on. The loops settle the rest.
PRESETS = {
    ("tt", 45, 1.6): (-0.151, -0.026),
    ("tt", 45, 2.4): (-0.136, 0.016),
    ("tt", 55, 1.6): (0.1593, 0.0411),
    ("tt", 55, 2.4): (0.1360, 0.0544),
    ("ss_hot", 45, 1.6): (-0.1600, 0.0124),
    ("ss_hot", 45, 2.4): (-0.1444, 0.0630),
    ("ss_hot", 55, 1.6): (0.1596, 0.0632),
    ("ss_hot", 55, 2.4): (0.1440, 0.0912),
    ("ff_cold", 45, 1.6): (-0.1712, -0.0444),
    ("ff_cold", 45, 2.4): (-0.1421, -0.0085),
    ("ff_cold", 55, 1.6): (0.1730, 0.0343),
    ("ff_cold", 55, 2.4): (0.1436, 0.0385),

    # crossing corners
    ("ss_cold", 45, 1.6): (-0.1395, -0.0065),
    ("ss_cold", 45, 2.4): (-0.1255, 0.0287),
    ("ss_cold", 55, 1.6): (0.1395, 0.0415),
    ("ss_cold", 55, 2.4): (0.1250, 0.0572),
    ("ss_bcs", 45, 1.6): (-0.2040, -0.0333),
    ("ss_bcs", 45, 2.4): (-0.1710, 0.0250),
    ("ss_bcs", 55, 1.6): (0.2050, 0.0546),
    ("ss_bcs", 55, 2.4): (0.1740, 0.0790),
    ("ff_hot_low", 45, 1.6): (-0.1936, -0.0407),
    ("ff_hot_low", 45, 2.4): (-0.1610, 0.0128),
    ("ff_hot_low", 55, 1.6): (0.1942, 0.0441),
    ("ff_hot_low", 55, 2.4): (0.1604, 0.0633),
    ("ff_wcs", 45, 1.6): (-0.1355, -0.0118),
    ("ff_wcs", 45, 2.4): (-0.1203, 0.0160),
    ("ff_wcs", 55, 1.6): (0.1357, 0.0325),
    ("ff_wcs", 55, 2.4): (0.1205, 0.0443),
}
# Common mode of the integrator ports below vcc, first loop and second loop, where they
# settle at each corner
COMMON_BELOW_VCC = {"tt": (0.988, 0.995), "ss_hot": (0.984, 0.990), "ff_cold": (0.960, 0.968),
                    "ss_cold": (1.040, 1.046), "ss_bcs": (1.026, 1.033),
                    "ff_hot_low": (0.907, 0.914), "ff_wcs": (0.928, 0.933)}

# Mirror gate lines where they settle at each corner. The qdiv and mixer lines carry about
# 2 pF each, which one 20 uA bias output charges in 60 ns, so the bench charges them up to
# these levels during the hold and never pulls them down.
GATE_LINES = {
    "tt": {"ib0": 1.042, "ib1": 1.038, "ib2": 0.809, "ib3": 0.813, "ib4": 0.813,
           "ib5": 0.811, "ib6": 1.044, "ib7": 1.040, "ib8": 0.930},
    "ss_hot": {"ib0": 1.087, "ib1": 1.086, "ib2": 0.811, "ib3": 0.812, "ib4": 0.812,
               "ib5": 0.811, "ib6": 1.089, "ib7": 1.085, "ib8": 0.949},
    "ff_cold": {"ib0": 1.000, "ib1": 1.000, "ib2": 0.786, "ib3": 0.785, "ib4": 0.785,
                "ib5": 0.783, "ib6": 0.996, "ib7": 1.000, "ib8": 0.896},
    "ss_cold": {"ib0": 1.074, "ib1": 1.075, "ib2": 0.865, "ib3": 0.865, "ib4": 0.865,
                "ib5": 0.865, "ib6": 1.072, "ib7": 1.073, "ib8": 0.970},
    "ss_bcs": {"ib0": 1.142, "ib1": 1.141, "ib2": 0.838, "ib3": 0.839, "ib4": 0.839,
               "ib5": 0.838, "ib6": 1.143, "ib7": 1.140, "ib8": 0.988},
    "ff_hot_low": {"ib0": 1.018, "ib1": 1.016, "ib2": 0.733, "ib3": 0.736, "ib4": 0.736,
                   "ib5": 0.733, "ib6": 1.021, "ib7": 1.019, "ib8": 0.876},
    "ff_wcs": {"ib0": 0.960, "ib1": 0.959, "ib2": 0.763, "ib3": 0.764, "ib4": 0.764,
               "ib5": 0.763, "ib6": 0.961, "ib7": 0.955, "ib8": 0.865},
}
HOLD_SIEMENS = 5e-3
RELEASE_NS = 0.5
INNER_NODES = ("pp", "pn")

CLOCK_DELAY = 100e-12

FLAGS = ["duty_hi", "duty_lo", "rng1_hi", "rng1_lo", "rng2_hi", "rng2_lo"]


def case() -> tuple[float, float]:
    """Input duty in % and clock in GHz, as the row's conditions set them."""
    duty = spice._number("SIGNOFF_DUTY_IN_PCT")
    frequency = spice._number("SIGNOFF_FCLK_GHZ")
    if not 30 <= duty <= 70:
        raise spice.SpiceError(f"input duty {duty}% is outside 30 to 70%")
    if not 1.0 <= frequency <= 3.0:
        raise spice.SpiceError(f"clock {frequency} GHz is outside 1 to 3 GHz")
    return duty, frequency


def preset(corner: str, duty: float, frequency: float) -> tuple[float, float]:
    key = (corner, round(duty), round(frequency, 1))
    if key not in PRESETS:
        raise spice.SpiceError(f"no integrator preset for {duty}% at {frequency} GHz at {corner}")
    return PRESETS[key]


def flag_raised(t, levels: dict, threshold: float, t_from: float, t_to: float) -> int:
    """1 when any flag rises above the threshold anywhere in the window, else 0."""
    if not levels:
        raise measure.MeasureError("no flag waveform")
    time = measure._increasing(t, "time")
    if t_to <= t_from or t_from < time[0] or t_to > time[-1]:
        raise measure.MeasureError(f"window {t_from!r} to {t_to!r} lies outside the run")
    inside = (time >= t_from) & (time <= t_to)
    if inside.sum() < 2:
        raise measure.MeasureError("the window holds fewer than two samples")
    raised = 0
    for name, values in levels.items():
        values = measure._values(values, name)
        if values.shape != time.shape:
            raise measure.MeasureError(f"{name} has {values.size} samples against {time.size} times")
        raised |= int(values[inside].max() > threshold)
    return raised


def window_change(t, values, t_from: float, t_to: float) -> float:
    """Mean of the second half of the window less the mean of the first half."""
    time, (samples,) = measure._waveform(t, values)
    if t_to <= t_from or t_from < time[0] or t_to > time[-1]:
        raise measure.MeasureError(f"window {t_from!r} to {t_to!r} lies outside the run")
    half = (t_from + t_to) / 2
    means = []
    for start, stop in ((t_from, half), (half, t_to)):
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 2:
            raise measure.MeasureError("a half window holds fewer than two samples")
        means.append(np.trapezoid(samples[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return float(means[1] - means[0])


def still_to_come(change: float, half_spacing: float, tau: float) -> float:
    """Change still to come in a decay of time constant tau, from the change between two
    points half_spacing apart."""
    spacing = measure._positive(half_spacing, "half_spacing")
    return measure._finite(change, "change") * measure._positive(tau, "tau") / spacing


def check_integrator_nodes(cells: str) -> None:
    """Fail unless the dcccp subcircuit still has the inner nodes that the hold drives.

    A hold on a node that the cell no longer has would only make a new, floating node.
    """
    inside, nodes = False, set()
    for line in cells.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "dcccp"
            continue
        if inside and words[0].lower() == ".ends":
            break
        if inside and not words[0].startswith("*"):
            nodes.update(word for word in words[1:] if "=" not in word)
    missing = sorted(set(INNER_NODES) - nodes)
    if missing:
        raise spice.SpiceError(f"the dcccp cell has no node {', '.join(missing)} for the integrator hold")


def hold_lines(presets: tuple[float, float], vcc: float, below_vcc: tuple[float, float],
               gate_lines: dict[str, float]) -> list[str]:
    """Hold both integrators at their presets and charge the gate lines, until HOLD_NS.

    Each hold is a current that pulls its node pair toward the preset and fades to exactly
    zero over RELEASE_NS, so after the release the cells run on their own.
    """
    fade = f"max(0,min(1,({(HOLD_NS + RELEASE_NS) * 1e-9:.4e}-time)/{RELEASE_NS * 1e-9:.4e}))"
    lines = []

    # difference and common mode of each integrator and its port
    for index, (instance, port) in enumerate((("xdcc1", "dcc1"), ("xdcc2", "dcc2"))):
        difference, common = presets[index], round(vcc - below_vcc[index], 4)
        inner = [f"{instance}.{node}" for node in INNER_NODES]
        for name, plus, minus in (("int", *inner), ("port", f"{port}_p", f"{port}_n")):
            lines.append(f"bdiff_{port}_{name} {minus} {plus} i={HOLD_SIEMENS}*({difference}-v({plus},{minus}))*{fade}")
            for node in (plus, minus):
                label = node.replace(".", "_")
                lines.append(f"bcm_{label} 0 {node} i={HOLD_SIEMENS}*({common}-(v({plus})+v({minus}))/2)*{fade}")

    # gate lines, charged up only
    for node, volts in gate_lines.items():
        lines.append(f"bgate_{node} 0 {node} i={HOLD_SIEMENS}*max(0,{volts}-v({node}))*{fade}")
    return lines


def circuit(duty: float, frequency: float, presets: tuple[float, float], stop: float) -> list[str]:
    period = 1e-9 / frequency
    corner = spice.corner()
    vcc = corner["vcc"]
    if corner["name"] not in COMMON_BELOW_VCC or corner["name"] not in GATE_LINES:
        raise spice.SpiceError(f"no hold levels for corner {corner['name']}")
    lines = [
        f".include {netlist.ROOT / 'spice' / 'mixpair.sp'}",
        *netlist.supplies(),
        *netlist.clock_source("ckin", "ckin_p", "ckin_n", period, CLOCK_DELAY, vcc, vcc - netlist.CML_SWING,
                              duty=duty / 100),

        # bias; unused outputs parked on vcc, where their mirrors carry no current
        "xbias vbg ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcc_ip vcc_ip vcc_ip vcc_ip vcc_ip vcc_ip 0 bias",

        # clock amplifier and first duty loop
        "xamp ckin_p ckin_n dcc1_p dcc1_n ck_p ck_n duty_hi duty_lo ib0 vcc_ip vdd_ip 0 clkamp",
        "xdcc1 ck_p ck_n dcc1_p dcc1_n rng1_hi rng1_lo ib1 vcc_ip vdd_ip 0 dcccp",

        # divider and mixers, vc and selects held
        "xdiv ck_p ck_n i_p i_n q_p q_n ib2 vcc_ip 0 qdiv",
        "xmix i_p i_n q_p q_n sel_i sel_i_b sel_q sel_q_b vc_p vc_n mx_p mx_n ib3 ib4 ib5 vcc_ip 0 mixpair",
        f"vvcp vc_p 0 {VC_COMMON + VC_DIFFERENCE / 2}",
        f"vvcn vc_n 0 {VC_COMMON - VC_DIFFERENCE / 2}",
        "vseli sel_i 0 0",
        "vselib sel_i_b 0 {vdd_logic}",
        "vselq sel_q 0 0",
        "vselqb sel_q_b 0 {vdd_logic}",

        # output buffer and second duty loop
        "xbuf mx_p mx_n dcc2_p dcc2_n ckout_p ckout_n ib6 vcc_ip 0 outbuf",
        "xdcc2 ckout_p ckout_n dcc2_p dcc2_n rng2_hi rng2_lo ib7 vcc_ip vdd_ip 0 dcccp",

        # ckout load: the loop's detector, the data receivers and their wire
        "xpd ckref_p ckref_n ckout_p ckout_n pq_p pq_n ib8 vcc_ip 0 pdrx",
        "vrefp ckref_p 0 {vdd}",
        "vrefn ckref_n 0 {vdd-0.3}",
        "xw_pqp pq_p 0 cparasitic C=15f",
        "xw_pqn pq_n 0 cparasitic C=15f",
        *netlist.receiver_load("ckout_p", "ckout_n"),

        # estimated wire loads, as in the analog top
        "xw_ckp ck_p 0 cparasitic C=20f",
        "xw_ckn ck_n 0 cparasitic C=20f",
        "xw_ip i_p 0 cparasitic C=15f",
        "xw_in i_n 0 cparasitic C=15f",
        "xw_qp q_p 0 cparasitic C=15f",
        "xw_qn q_n 0 cparasitic C=15f",
        "xw_mxp mx_p 0 cparasitic C=10f",
        "xw_mxn mx_n 0 cparasitic C=10f",
    ]
    lines += hold_lines(presets, vcc, COMMON_BELOW_VCC[corner["name"]], GATE_LINES[corner["name"]])
    lines += netlist.transient(1 / 2.4e9, stop)
    return lines


def deck(body: list[str], control: list[str]) -> str:
    cells = spice.cells_text()
    check_integrator_nodes(cells)
    circuit_text = "\n".join([cells, *body])
    lines = ["cowmix clock path", spice.header_text(), circuit_text, ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def run() -> dict[str, float]:
    duty, frequency = case()
    corner = spice.corner()
    period = 1e-9 / frequency
    # Runs that look for a case's presets settle longer
    settle_ns = float(os.environ.get("CLOCKPATH_SETTLE_NS", SETTLE_NS))
    stop = (HOLD_NS + RELEASE_NS + settle_ns) * 1e-9 + WINDOW_CYCLES * period
    presets = preset(corner["name"], duty, frequency)
    print(f"clockpath: {duty:g}% input at {frequency:g} GHz, {stop * 1e9:.1f} ns, "
          f"presets {presets} held to {HOLD_NS:g} ns", file=sys.stderr)

    # Run the deck, keeping the vectors read
    vectors = ["v(ckout_p)", "v(ckout_n)", "v(ck_p)", "v(ck_n)", "v(dcc1_p)", "v(dcc1_n)", "v(dcc2_p)", "v(dcc2_n)"]
    vectors += [f"v({name})" for name in FLAGS]
    vectors += [f"v({node})" for node in GATE_LINES["tt"]]
    body = circuit(duty, frequency, presets, stop)
    control = netlist.table_run("clockpath.txt", " ".join(vectors))
    folder = spice.run_folder("clockpath")
    spice.run(deck(body, control), folder, "clockpath")
    table = spice.read_table(folder / "clockpath.txt")
    time = table["time"]

    # Judge the last window
    end = time[-1]
    window_start = end - WINDOW_CYCLES * period
    half = window_start + (end - window_start) / 2
    ckout = (table["v(ckout_p)"], table["v(ckout_n)"])
    duty_out = measure.duty(time, *ckout, window_start, end)
    drift = measure.duty(time, *ckout, half, end) - measure.duty(time, *ckout, window_start, half)
    duty_ck = measure.duty(time, table["v(ck_p)"], table["v(ck_n)"], window_start, end)
    flags = {name: table[f"v({name})"] for name in FLAGS}
    raised = flag_raised(time, flags, corner["vdd"] / 2, window_start, end)

    # Check that both loops have settled
    changes, levels = [], []
    inside = time >= window_start
    for port in ("dcc1", "dcc2"):
        difference = table[f"v({port}_p)"] - table[f"v({port}_n)"]
        changes.append(1e3 * window_change(time, difference, window_start, end))
        levels.append(1e3 * float(difference[inside].mean()))
    spacing = (end - window_start) / 2
    remaining = still_to_come(100 * drift, spacing, LOOP_TAU_NS * 1e-9)
    coming = [still_to_come(change, spacing, LOOP_TAU_NS * 1e-9) for change in changes]
    print(f"clockpath: duty {100 * duty_out:.3f}%, drift {100 * drift:+.4f}% over half the window, "
          f"{remaining:+.3f}% still to come; dcc1 {levels[0]:.1f} mV moved {changes[0]:+.2f} mV, "
          f"dcc2 {levels[1]:.1f} mV moved {changes[1]:+.2f} mV over the window", file=sys.stderr)
    if abs(remaining) > SETTLED_PCT:
        raise measure.MeasureError(
            f"the loops have not settled: {remaining:+.3f}% of duty still to come, against {SETTLED_PCT}%")
    for port, volts, limit in zip(("dcc1", "dcc2"), coming, SETTLED_MV):
        if abs(volts) > limit:
            raise measure.MeasureError(
                f"the loops have not settled: {volts:+.2f} mV of {port} still to come, against {limit} mV")

    return {
        "duty_pct": 100 * duty_out,
        "range_flag": float(raised),
        "duty_ck_pct": 100 * duty_ck,
        "settle_pct": remaining,
        "dcc1_mv": levels[0],
        "dcc2_mv": levels[1],
        "dcc1_change_mv": changes[0],
        "dcc2_change_mv": changes[1],
    }


if __name__ == "__main__":
    for name, value in run().items():
        print(f"{name} = {value:.6g}")
