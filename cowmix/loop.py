"""Closed loop on transistors: start off lock, lock, phase step back across the boundary."""

from dataclasses import dataclass

import numpy as np

from cowmix import curve, measure, netlist, spice

FREQUENCY = 2.4e9
LOCK_PAST_BOUNDARY_DEG = 15.0
START_BEFORE_LOCK_DEG = 60.0
STEP_DEG = 30.0

# Run length in bus cycles
RESET_CYCLES = 24
STEP_CYCLE = 1250
END_CYCLE = 2300
WINDOW_CYCLES = 128

DITHER_BAND = 15e-12

# Preset the difference alone: the supplies start at zero, so a common mode at t = 0 would
# forward-bias every control pair; the pump's loads bring it up with the supply
PRESET_COMMON = 0.0

# Cosim vectors, most significant bit first as d_cosim takes them
LOGIC_INPUTS = ["clk_ok", "lo", "hi", "pd", "rst_n", "clk"]
LOGIC_OUTPUTS = [
    "spare", "quad1", "quad0", "lol", "lock", "hold_b", "hold", "turbo_b", "turbo",
    "pol_b", "pol", "sel_q_b", "sel_q", "sel_i_b", "sel_i",
]
LOGIC_MODEL = netlist.ROOT / "build" / "rtl" / "cowmix_cosim.vvp"


@dataclass
class Plan:
    period: float
    reference_delay: float
    vc_start: float
    vc_lock: float
    vc_relock: float


def plan(shape: curve.Curve) -> Plan:
    """Place lock past the 0/1 boundary and the start before it, from the measured curve."""
    period = shape.period
    degree = period / 360.0
    lock = LOCK_PAST_BOUNDARY_DEG * degree
    start = lock - START_BEFORE_LOCK_DEG * degree
    relock = lock - STEP_DEG * degree
    return Plan(
        period=period,
        reference_delay=shape.boundary + lock,
        vc_start=shape.vc_for(0, start),
        vc_lock=shape.vc_for(1, lock),
        vc_relock=shape.vc_for(0, relock),
    )


def logic_lines(vdd_logic: float) -> list[str]:
    """The RTL in d_cosim between bridges with explicit delays."""
    if not LOGIC_MODEL.is_file():
        raise spice.SpiceError(f"missing compiled logic {LOGIC_MODEL}")
    digital_in = " ".join(f"{name}_d" for name in LOGIC_INPUTS)
    digital_out = " ".join(f"{name}_d" for name in LOGIC_OUTPUTS)
    analog_out = " ".join(LOGIC_OUTPUTS)
    threshold = vdd_logic / 2

    # One threshold: a clock passing through the unknown state gives Icarus a second edge
    return [
        f".model logic_in adc_bridge(in_low={threshold:.3f} in_high={threshold:.3f} rise_delay=1p fall_delay=1p)",
        f".model logic_out dac_bridge(out_low=0 out_high={vdd_logic:.3f} out_undef={threshold:.3f} t_rise=30p t_fall=30p)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{LOGIC_MODEL}"] delay=1p',
        f"alogic_in [{' '.join(LOGIC_INPUTS)}] [{digital_in}] logic_in",
        f"alogic [{digital_in}] [{digital_out}] logic",
        f"alogic_out [{digital_out}] [{analog_out}] logic_out",
    ]


def run(frequency: float = FREQUENCY) -> dict[str, float]:
    shape = curve.measure_curve(frequency)
    setting = plan(shape)
    corner = spice.corner()
    vcc, vdd_logic = corner["vcc"], corner["vdd"]
    period = setting.period
    stop = END_CYCLE * period
    t_step = STEP_CYCLE * period

    clock = netlist.Clock(period)
    ckin_edges = 100e-12 + period * np.arange(0, END_CYCLE + 1)
    reference = ckin_edges + setting.reference_delay
    reference[ckin_edges >= t_step] -= STEP_DEG / 360.0 * period
    high, low = vcc, vcc - netlist.CML_SWING
    ckin_p, ckin_n = clock.pwl(list(ckin_edges), high, low, stop)
    ckref_p, ckref_n = clock.pwl(list(reference), high, low, stop)

    body = netlist.supplies()
    body += netlist.cml_source("ckin", "ckin_p", "ckin_n", ckin_p, ckin_n)
    body += netlist.cml_source("ckref", "ckref_p", "ckref_n", ckref_p, ckref_n)
    body += netlist.receiver_load("ckout_p", "ckout_n")
    body += logic_lines(vdd_logic)
    release = RESET_CYCLES * period
    body += [
        f"vrst rst_n 0 pwl(0 0 {release:.4e} 0 {release + 50e-12:.4e} {vdd_logic:.3f})",
        netlist.top_instance(),
        f".ic v(vc_p)={PRESET_COMMON + setting.vc_start / 2:.5f} v(vc_n)={PRESET_COMMON - setting.vc_start / 2:.5f}",
        *netlist.transient(period, stop),
    ]
    control = netlist.table_run("loop.txt", " ".join(COLUMNS[1:]))
    folder = spice.run_folder("loop")
    spice.run(netlist.deck("cowmix closed loop", body, control), folder, "loop")
    table = spice.read_table(folder / "loop.txt")
    figures = evaluate(table, period, t_step, release, vcc, vdd_logic, vdd_logic / 2)
    figures["lock_past_boundary_deg"] = LOCK_PAST_BOUNDARY_DEG
    figures["vc_start_mv"] = setting.vc_start * 1e3
    return figures


COLUMNS = (
    "time", "v(ckout_p)", "v(ckout_n)", "v(ckref_p)", "v(ckref_n)", "v(vc_p)", "v(vc_n)",
    "v(lock)", "v(sel_i)", "v(sel_q)", "v(turbo)", "v(hold)", "i(vccip)", "i(vddip)",
)


def evaluate(table, period, t_step, release, vcc, vdd_logic, threshold) -> dict[str, float]:
    for name in COLUMNS:
        if name not in table:
            raise measure.MeasureError(f"loop table has no column {name}")
        if not np.all(np.isfinite(table[name])):
            raise measure.MeasureError(f"loop table column {name} is not finite")
    time = table["time"]
    out = measure.edges(time, table["v(ckout_p)"], table["v(ckout_n)"], +1)
    ref = measure.edges(time, table["v(ckref_p)"], table["v(ckref_n)"], +1)
    skews = measure.skew(out, ref, period)

    lock = table["v(lock)"] > threshold
    rises = measure.crossings(time, table["v(lock)"], threshold, +1)
    first_lock = float(rises[0]) if len(rises) else np.inf
    held = first_lock < t_step and bool(np.all(lock[time >= first_lock + period]))

    end = time[-1]
    window = (out > end - WINDOW_CYCLES * period)
    tracking = bool(np.all(table["v(turbo)"][time > end - WINDOW_CYCLES * period] < threshold))
    dither = measure.peak_to_peak(skews[window])
    centred = abs(float(np.median(skews[window]))) < DITHER_BAND
    settled = tracking and dither <= DITHER_BAND and centred

    toggles = 0
    for name in ("v(sel_i)", "v(sel_q)"):
        toggles += len(measure.crossings(time, table[name], threshold, 0))

    current = -table["i(vccip)"] * vcc - table["i(vddip)"] * vdd_logic
    span = time > end - WINDOW_CYCLES * period
    power = float(np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0]))

    figures = {
        "locked": 1.0 if (held and settled) else 0.0,
        "crossings": float(toggles),
        "power_mw": power * 1e3,
        "tracking_end": 1.0 if tracking else 0.0,
    }
    if np.isfinite(first_lock):
        figures["lock_ns"] = (first_lock - release) * 1e9
    if tracking:
        figures["dither_pp_ps"] = dither * 1e12
    return figures
