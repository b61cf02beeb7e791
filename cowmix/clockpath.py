"""Clock path from clkamp to outbuf with both duty loops closed."""

import os
import sys

import numpy as np

from cowmix import measure, netlist, spice

# Run length. The bias cell and the path take 50 to 60 ns to start, the loops about 60 ns more.
POWER_UP_NS = 60.0
SETTLE_NS = 60.0
WINDOW_CYCLES = 32

# Vc held at mid-curve, quadrant 0
VC_COMMON = 1.5
VC_DIFFERENCE = 0.0

# Integrator presets (dcc_p - dcc_n in V, first loop and second loop) where each case
# settled at the end of a first run at tt. The loops settle the rest.
PRESETS = {
    (45, 1.6): (-0.155, 0.009),
    (45, 2.4): (-0.140, 0.051),
    (55, 1.6): (0.153, 0.084),
    (55, 2.4): (0.138, 0.092),
}
INTEGRATOR_COMMON = 1.45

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


def preset(duty: float, frequency: float) -> tuple[float, float]:
    key = (round(duty), round(frequency, 1))
    if key not in PRESETS:
        raise spice.SpiceError(f"no integrator preset for {duty}% at {frequency} GHz")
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


def preset_lines(presets: tuple[float, float]) -> list[str]:
    """Initial voltages of both integrators, their ripple filters and ports.

    cap_cmim puts its capacitor behind a series resistor, so an .ic on the outer node
    alone leaves the charge at zero; the inner nodes (CP1, CP2, CO1, CO2 of dcccp) are
    preset as well.
    """
    lines = []
    for instance, port, difference in (("xdcc1", "dcc1", presets[0]), ("xdcc2", "dcc2", presets[1])):
        high = INTEGRATOR_COMMON + difference / 2
        low = INTEGRATOR_COMMON - difference / 2
        for plus, minus in (("pp", "pn"), ("xcp1.1", "xcp2.1"), ("xco1.1", "xco2.1")):
            lines += [f"v({instance}.{plus})={high:.4f}", f"v({instance}.{minus})={low:.4f}"]
        lines += [f"v({port}_p)={high:.4f}", f"v({port}_n)={low:.4f}"]
    return lines


def circuit(duty: float, frequency: float, presets: tuple[float, float] | None, stop: float) -> list[str]:
    period = 1e-9 / frequency
    vcc = spice.corner()["vcc"]
    clock = netlist.Clock(period, duty / 100)
    rising = list(100e-12 + period * np.arange(int(stop / period) + 1))
    ck_p, ck_n = clock.pwl(rising, vcc, vcc - netlist.CML_SWING, stop)
    lines = [
        f".include {netlist.ROOT / 'spice' / 'mixpair.sp'}",
        # Start the supplies at their values: a preset integrator sits at its common mode,
        # which would forward-bias the loads' drain junctions under a ramp from zero.
        "vccip vcc_ip 0 {vdd}",
        "vddip vdd_ip 0 {vdd_logic}",
        "vccload vcc_load 0 {vdd}",
        *netlist.cml_source("ckin", "ckin_p", "ckin_n", ck_p, ck_n),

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
    if presets is not None:
        lines.append(".ic " + " ".join(preset_lines(presets)))
    # Integrate with gear and cap the step at 8.3 ps at either clock rate. With trap, or with
    # gear and a cap of a fiftieth of the period, runs at 1.6 GHz stopped with a time-step
    # collapse between 86 and 97 ns.
    lines += [*netlist.transient(1 / 2.4e9, stop), ".option method=gear"]
    return lines


def deck(body: list[str], control: list[str]) -> str:
    circuit_text = "\n".join([spice.cells_text(), *body])
    lines = ["cowmix clock path", spice.header_text(), circuit_text, ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def run(presets_on: bool = True, cycles: int | None = None) -> dict[str, float]:
    duty, frequency = case()
    period = 1e-9 / frequency
    if cycles:
        stop = POWER_UP_NS * 1e-9 + cycles * period
    else:
        stop = (POWER_UP_NS + SETTLE_NS) * 1e-9 + WINDOW_CYCLES * period
    presets = preset(duty, frequency) if presets_on else None
    print(f"clockpath: {duty:g}% input at {frequency:g} GHz, {stop * 1e9:.1f} ns, "
          f"presets {presets}", file=sys.stderr)

    vectors = ["v(ckout_p)", "v(ckout_n)", "v(ck_p)", "v(ck_n)", "v(dcc1_p)", "v(dcc1_n)", "v(dcc2_p)", "v(dcc2_n)"]
    vectors += [f"v({name})" for name in FLAGS]
    body = circuit(duty, frequency, presets, stop)
    control = [f"save {' '.join(vectors)}", *netlist.table_run("clockpath.txt", " ".join(vectors))]
    folder = spice.run_folder("clockpath")
    log = spice.run(deck(body, control), folder, "clockpath")
    if "ic on non-existent node" in log.lower():
        raise spice.SpiceError("a preset names a node that the cells no longer have; see clockpath.log")
    table = spice.read_table(folder / "clockpath.txt")
    time = table["time"]

    # Judge the last window, after the loops have settled
    stop = time[-1]
    window_start = stop - WINDOW_CYCLES * period
    half = window_start + (stop - window_start) / 2
    duty_out = measure.duty(time, table["v(ckout_p)"], table["v(ckout_n)"], window_start, stop)
    first_half = measure.duty(time, table["v(ckout_p)"], table["v(ckout_n)"], window_start, half)
    second_half = measure.duty(time, table["v(ckout_p)"], table["v(ckout_n)"], half, stop)
    duty_ck = measure.duty(time, table["v(ck_p)"], table["v(ck_n)"], window_start, stop)
    vdd_logic = spice.corner()["vdd"]
    flags = {name: table[f"v({name})"] for name in FLAGS}
    raised = flag_raised(time, flags, vdd_logic / 2, window_start, stop)

    settled = time >= window_start
    dcc1 = table["v(dcc1_p)"][settled] - table["v(dcc1_n)"][settled]
    dcc2 = table["v(dcc2_p)"][settled] - table["v(dcc2_n)"][settled]
    for name, values in flags.items():
        print(f"  {name}: max {values[settled].max():.3f} V", file=sys.stderr)
    return {
        "duty_pct": 100 * duty_out,
        "range_flag": float(raised),
        "duty_drift_pct": 100 * (second_half - first_half),
        "duty_ck_pct": 100 * duty_ck,
        "dcc1_v": float(dcc1.mean()),
        "dcc2_v": float(dcc2.mean()),
    }


if __name__ == "__main__":
    # Run one case by hand; CLOCKPATH_PRESETS=0 with a long CLOCKPATH_CYCLES is the first
    # run that finds where the integrators settle
    figures = run(presets_on=os.environ.get("CLOCKPATH_PRESETS", "1") == "1",
                  cycles=int(os.environ.get("CLOCKPATH_CYCLES", "0")) or None)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
