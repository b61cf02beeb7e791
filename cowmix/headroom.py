# Whole-deck npn13G2 headroom

import sys
from dataclasses import dataclass

import numpy

from cowmix import loop, netlist, spice

FREQUENCY = 2.4e9
FIRST_EDGE = 100e-12
LOGIC_EDGE = 50e-12
NPN = "npn13g2"
TOP = ""

# The IP's operating conditions state 1 us as the shortest supply ramp: a chip supply
# charging its package and on-chip decoupling through a regulator's current limit cannot
# rise faster. The stopped deck judges the start-up on that ramp. The clocked decks come up
# on the deck's 2 ns ramp to save steps, and their start-up is printed but not judged.
SUPPLY_RAMP = 1e-6

# Run lengths. The bias core and the mirror lines settle within 100 ns of the supply ramp;
# from the preset, turbo reaches the limit and settles from its overshoot within 40 ns at
# ss_hot (1.7 mV a bus cycle).
START_UP = 100e-9
VC_PRESET = 0.25
TURBO_TIME = 40e-9
TRACKING_TIME = 8e-9
HOLD_TIME = 4e-9
SETTLE_SPAN = 2e-9
SETTLE_VOLTS = 2e-3

# pdrx reads the still ckref as late, and the pump enters crossed, so pol = 0 pumps vc down
PLUS_POL = 1

# An input duty this far from 50% runs dcc1 into the end of its range; a 40% clock is
# corrected inside the range at tt.
DUTY_OFFSET = 0.20

# dcc2 sees the mixers' duty, which the deck cannot skew, so a current between its
# integrator nodes stands in for a duty error beyond the output stage's reach once the bias
# has started. The pump's own average at a 20% error (32 uA) left the clamped integrator
# at 298 mV at tt, short of its flag, because the loop around outbuf pulls back, so the push
# is the pump's average at a 35% error.
DCC2_PUSH_AMPS = 2 * 0.35 * 80e-6
DCC2_PUSH_AT = 40e-9

# A stopped deck has no edges, so its step only has to meet the gear and hold steps. It
# starts from the clocked decks' first step, because a 5 ns start stops in the supply ramp.
# With long steps the idle level-shift diode of cml2cmos on I stops the run (timestep too
# small at 1.4 ns with trap, at 115 ns with gear alone, at 92 ns at ss_hot with a 1 Gohm
# shunt, and at 10.5 us at ff_cold with 5 ns steps), so this deck integrates with gear,
# 1 ns steps at most and a 100 Mohm shunt on every node. The shunts draw 25 nA at most,
# and differ between vc_p and vc_n by 1% of the leak. On the 1 us supply ramp the same
# diode stopped the run again (at 1.1 us with 1 ns steps, at 11.5 us with gmin raised to
# 0.1 nS as well, at 0.9 us with 1 nS), so the steps are capped at 0.5 ns and gmin stays
# at 0.1 nS, which adds under 0.3 nA at any junction.
STOPPED_OPTIONS = ".option method=gear rshunt=1e8 xtrtol=7 klu gmin=1e-10"

# Even so, the run stalled in the ramp at 0.86 us at tt on commit 56179a3, in the same
# diode. The stopped decks therefore turn off the thermal nodes of cml2cmos's level-shift
# diodes, which carry under 40 uW each and are diode-connected, so their own headroom
# figures do not change.
IDLE_DIODES = "cml2cmos"
STOPPED_STEP = 0.5e-9
STOP_TURBO_TIME = 400e-9
STOP_TIME = 10e-6

# The leak is the budget's 10% of the 8 uA tracking step. As a current from one vc node
# into the other it moves vc as fast as 0.8 uA drawn from one side.
LEAK_AMPS = 0.4e-6

WATCHED = ("vc_p", "vc_n", "xtop.dcc1_p", "xtop.dcc1_n", "xtop.dcc2_p", "xtop.dcc2_n", "rng1_hi", "rng1_lo", "rng2_hi", "rng2_lo")

# Headroom rules of the architecture, for the margin printout
VCE_LIMIT = 1.3
VBC_LIMIT = 0.3
KIT_DEVICES = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "rppd", "rsil", "rhigh", "cap_cmim", "cparasitic",
}


def parse_subcircuits(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Subcircuit name to its ports and its instance lines, continuation lines joined.

    Instances outside any subcircuit, if there are any, are kept under TOP with no ports.
    """
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    circuits, current = {TOP: ([], [])}, None
    for line in joined:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise spice.SpiceError(f".subckt {tokens[1]} inside {current[0]}")
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise spice.SpiceError(".ends without .subckt")
            circuits[current[0]] = (current[1], current[2])
            current = None
        elif tokens[0].startswith("x"):
            (current[2] if current is not None else circuits[TOP][1]).append(tokens)
    if current is not None:
        raise spice.SpiceError(f"subcircuit {current[0]} has no .ends")
    if not circuits[TOP][1]:
        del circuits[TOP]
    return circuits


def _walk(circuits, name, path, mapping, found):
    for tokens in circuits[name][1]:
        nodes = [token for token in tokens[1:] if "=" not in token]
        child, nets = nodes[-1], nodes[:-1]
        here = f"{path}.{tokens[0]}" if path else tokens[0]
        resolved = [net if net == "0" or not path else mapping.get(net, f"{path}.{net}") for net in nets]
        if child == NPN:
            if len(resolved) < 3:
                raise spice.SpiceError(f"{tokens[0]} in {name or 'the deck'}: npn13G2 with {len(resolved)} nets")
            found.append((here, resolved[0], resolved[1], resolved[2]))
        elif child in KIT_DEVICES:
            continue
        elif child in circuits and child != TOP:
            child_ports = circuits[child][0]
            if len(child_ports) != len(resolved):
                raise spice.SpiceError(
                    f"{tokens[0]} in {name or 'the deck'}: {len(resolved)} nets for {len(child_ports)} ports of {child}"
                )
            _walk(circuits, child, here, dict(zip(child_ports, resolved)), found)
        else:
            raise spice.SpiceError(f"{tokens[0]} in {name or 'the deck'}: no subcircuit {child}")


def npn_terminals(circuits, top: str, instance: str) -> list[tuple[str, str, str, str]]:
    """Every npn13G2 below `instance` as (path, collector, base, emitter) ngspice node names."""
    if top not in circuits:
        raise spice.SpiceError(f"no subcircuit {top}")
    if len(circuits[top][0]) != len(netlist.TOP_PORTS):
        raise spice.SpiceError(f"{top} has {len(circuits[top][0])} ports, the deck connects {len(netlist.TOP_PORTS)}")
    found = []
    _walk(circuits, top, instance, dict(zip(circuits[top][0], netlist.TOP_PORTS)), found)
    return found


def deck_npns(circuits) -> list[tuple[str, str, str, str]]:
    """Every npn13G2 in the deck, the IP and its loads, as (path, collector, base, emitter)."""
    if TOP not in circuits:
        raise spice.SpiceError("the deck has no instance outside a subcircuit")
    found = []
    _walk(circuits, TOP, "", {}, found)
    return found


def ranked(table: dict, devices, start: float, end: float = numpy.inf) -> dict[str, list[tuple[float, str]]]:
    """Each device's largest Vce and forward Vbc from `start` to `end`, worst first."""
    if not devices:
        raise spice.SpiceError("no npn13G2 to judge")
    if "time" not in table:
        raise spice.SpiceError("the table has no time vector")
    if table["time"][-1] < start:
        raise spice.SpiceError(f"the table ends before {start:.3e} s")
    settled = (table["time"] >= start) & (table["time"] <= end)
    if not settled.any():
        raise spice.SpiceError(f"no time point from {start:.3e} to {end:.3e} s")

    def voltage(node):
        if node == "0":
            return numpy.zeros(int(settled.sum()))
        name = f"v({node})"
        if name not in table:
            raise spice.SpiceError(f"no vector {name} in the table")
        values = numpy.asarray(table[name], dtype=float)[settled]
        if not numpy.isfinite(values).all():
            raise spice.SpiceError(f"vector {name} is not finite")
        return values

    # Collect the worst point of each junction
    vce, vbc = [], []
    for path, collector, base, emitter in devices:
        vc, vb, ve = voltage(collector), voltage(base), voltage(emitter)
        vce.append((float(numpy.max(vc - ve)), path))
        vbc.append((float(numpy.max(vb - vc)), path))
    return {"vce": sorted(vce, key=lambda pair: -pair[0]), "vbc": sorted(vbc, key=lambda pair: -pair[0])}


@dataclass
class Segment:
    """One state of a headroom deck: its control inputs for `length` seconds."""

    label: str
    length: float
    hold: int
    turbo: int = 1
    pol: int = 0
    leak: int = 0
    judged: bool = True
    ip_only: bool = False


@dataclass
class Plan:
    name: str
    clocked: bool
    duty: float
    vc_preset: float | None
    segments: list[Segment]
    dcc2_push: int = 0
    ramp: float = netlist.RAMP


def windows(segments: list[Segment], start: float = 0.0) -> list[tuple[str, float, float]]:
    """(label, start, end) of each segment, the first from `start`."""
    found, time = [], 0.0
    for segment in segments:
        if segment.length <= 0:
            raise spice.SpiceError(f"state {segment.label!r} has no length")
        found.append((segment.label, max(time, start), time + segment.length))
        time += segment.length
    if found and found[0][1] >= found[0][2]:
        raise spice.SpiceError(f"state {found[0][0]!r} ends before judging starts")
    return found


def control_lines(segments: list[Segment], vdd: float, leak_amps: float, ramp: float = 0.0) -> list[str]:
    """Gear, hold and polarity as pwl levels, and the leak as a current from vc_n into vc_p.

    With a ramp, every logic level rises from zero with the supply until `ramp`.
    """
    if segments and ramp > segments[0].length:
        raise spice.SpiceError(f"the supply ramp outlasts state {segments[0].label!r}")
    levels = {"hold": [], "turbo": [], "pol": [], "leak": []}
    time = 0.0
    for segment in segments:
        values = {"hold": segment.hold * vdd, "turbo": segment.turbo * vdd, "pol": segment.pol * vdd,
                  "leak": segment.leak * leak_amps}
        for name, value in values.items():
            points = levels[name]
            if not points:
                points.append((0.0, value))
            elif points[-1][1] != value:
                points += [(time, points[-1][1]), (time + LOGIC_EDGE, value)]
        time += segment.length

    def pwl(points, invert=False):
        values = [(t, vdd - v if invert else v) for t, v in points]
        if ramp > 0:
            values = [(0.0, 0.0), (ramp, values[0][1])] + values[1:]
        return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in values) + ")"

    lines = []
    for name in ("hold", "turbo", "pol"):
        lines += [f"v{name} {name} 0 {pwl(levels[name])}", f"v{name}b {name}_b 0 {pwl(levels[name], True)}"]
    lines.append(f"ileak vc_n vc_p pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in levels["leak"]) + ")")
    return lines


def supply_lines(ramp: float) -> list[str]:
    """The deck's supplies on a ramp of `ramp` seconds."""
    lines = netlist.supplies()
    fast = f"{netlist.RAMP:.3e}"
    if not all(fast in line for line in lines):
        raise spice.SpiceError("the deck's supplies no longer ramp as the bench expects")
    return [line.replace(fast, f"{ramp:.3e}") for line in lines]


def worst_states(table: dict, devices, spans: list[tuple[str, float, float]]) -> dict[str, tuple[float, str, str]]:
    """Largest Vce and forward Vbc over every state as (volts, device, state)."""
    if not spans:
        raise spice.SpiceError("no state to judge")
    worst = {}
    for label, start, end in spans:
        ranking = ranked(table, devices, start, end)
        for kind in ("vce", "vbc"):
            value, path = ranking[kind][0]
            if kind not in worst or value > worst[kind][0]:
                worst[kind] = (value, path, label)
    return worst


def worst_states_of(table: dict, judged: list[tuple[str, float, float, list]]) -> dict[str, tuple[float, str, str]]:
    """worst_states over states that each judge their own devices."""
    worst = {}
    for label, start, end, devices in judged:
        for kind, entry in worst_states(table, devices, [(label, start, end)]).items():
            if kind not in worst or entry[0] > worst[kind][0]:
                worst[kind] = entry
    if not worst:
        raise spice.SpiceError("no state to judge")
    return worst


def worst_by_cell(entries) -> dict[str, tuple[float, str, str]]:
    """The largest of (volts, device, state) entries for each cell instance, worst cell first."""
    cells = {}
    for value, path, label in entries:
        cell = path.rsplit(".", 1)[0] if "." in path else path
        if cell not in cells or value > cells[cell][0]:
            cells[cell] = (value, path, label)
    return dict(sorted(cells.items(), key=lambda item: -item[1][0]))


def value_at(table: dict, name: str, time: float) -> float:
    if name not in table:
        raise spice.SpiceError(f"no vector {name} in the table")
    # The last time point can fall short of the stop time by rounding
    slack = 1e-6 * table["time"][-1]
    if not table["time"][0] <= time <= table["time"][-1] + slack:
        raise spice.SpiceError(f"{name} is not in the table at {time:.3e} s")
    return float(numpy.interp(time, table["time"], table[name]))


def check_limit(table: dict, label: str, end: float, sign: int) -> float:
    """vc at the end of a state driven into a limit; fail if it is still moving or on the wrong side."""
    vc = value_at(table, "v(vc_p)", end) - value_at(table, "v(vc_n)", end)
    before = value_at(table, "v(vc_p)", end - SETTLE_SPAN) - value_at(table, "v(vc_n)", end - SETTLE_SPAN)
    if sign * vc <= 0:
        raise spice.SpiceError(f"{label}: vc is {1000 * vc:.1f} mV, on the wrong side")
    if abs(vc - before) > SETTLE_VOLTS:
        raise spice.SpiceError(
            f"{label}: vc moved {1000 * (vc - before):.1f} mV in the last {SETTLE_SPAN * 1e9:.0f} ns, short of the limit"
        )
    return vc


def plans() -> list[Plan]:
    """The stopped decks, then the two clocked decks with the pump at each limit and each integrator at either end."""
    plans = []
    for sign, duty in ((+1, 0.5 - DUTY_OFFSET), (-1, 0.5 + DUTY_OFFSET)):
        mark, pol = ("+", PLUS_POL) if sign > 0 else ("-", 1 - PLUS_POL)
        tag = f"ckin {100 * duty:.0f}%, dcc2 pushed {mark}"
        plans.append(Plan(f"clocked{mark}", True, duty, sign * VC_PRESET, dcc2_push=sign, segments=[
            Segment(f"start-up after the {netlist.RAMP * 1e9:.0f} ns ramp, {tag}, vc preset {mark}{1000 * VC_PRESET:.0f} mV",
                    START_UP, hold=1, pol=pol, judged=False),
            Segment(f"turbo at {mark}limit, {tag}", TURBO_TIME, hold=0, pol=pol),
            Segment(f"tracking at {mark}limit, {tag}", TRACKING_TIME, hold=0, turbo=0, pol=pol),
            Segment(f"hold at {mark}limit, {tag}", HOLD_TIME, hold=1, turbo=0, pol=pol),
        ]))

    # Clock stopped throughout: the pump is driven to one limit, then held with the leak
    # outward, so the leak carries vc away from the limit it starts at. Each limit has its
    # own deck, because a turbo run from one limit across the other side's qbd thresholds
    # stalled the time step at tt 11 ns after it started.
    # The loads' emitters and currents are ideal and do not follow the supply, so the ramp
    # itself is judged on the IP alone
    stopped = []
    for sign in (+1, -1):
        mark, pol = ("+", PLUS_POL) if sign > 0 else ("-", 1 - PLUS_POL)
        stopped.append(Plan(f"stopped{mark}", False, 0.5, None, ramp=SUPPLY_RAMP, segments=[
            Segment(f"{SUPPLY_RAMP * 1e6:.0f} us supply ramp, clock stopped ({mark})", SUPPLY_RAMP, hold=1,
                    ip_only=True),
            Segment(f"start-up, clock stopped ({mark})", START_UP, hold=1),
            Segment(f"turbo to {mark}limit, clock stopped", STOP_TURBO_TIME, hold=0, pol=pol),
            Segment(f"{STOP_TIME * 1e6:.0f} us stop from {mark}limit, leak {mark}", STOP_TIME, hold=1, pol=pol,
                    leak=sign),
        ]))
    return stopped + plans


def without_self_heating(text: str, subcircuit: str) -> str:
    """The deck with the thermal node of every npn13G2 in one subcircuit turned off."""
    lines = text.splitlines()
    inside, changed, found = False, 0, False
    for index, line in enumerate(lines):
        tokens = line.lower().split()
        if tokens[:2] == [".subckt", subcircuit]:
            inside, found = True, True
        elif inside and tokens[:1] == [".ends"]:
            inside = False
        elif inside and tokens and tokens[0].startswith("x") and NPN in tokens:
            if "selft=0" not in tokens:
                lines[index] = line.rstrip() + " selft=0"
            changed += 1
    if not found:
        raise spice.SpiceError(f"no subcircuit {subcircuit} in the deck")
    if not changed:
        raise spice.SpiceError(f"subcircuit {subcircuit} has no npn13G2")
    return "\n".join(lines) + "\n"


def plan_body(plan: Plan, corner: dict) -> list[str]:
    vcc, vdd = corner["vcc"], corner["vdd"]
    period = 1.0 / FREQUENCY
    stop = sum(segment.length for segment in plan.segments)
    high, low = vcc, vcc - netlist.CML_SWING

    # ckref sits still, so pdrx decides one way and pol alone sets the pump's direction.
    # On a slow ramp every input follows the supply, as its driver would.
    if plan.clocked:
        body = netlist.supplies()
        body += netlist.clock_source("ckin", "ckin_p", "ckin_n", period, FIRST_EDGE, high, low, duty=plan.duty)
        body += netlist.cml_source("ckref", "ckref_p", "ckref_n", f"dc {high}", f"dc {low}")
        logic_high = f"{vdd}"
    else:
        ramp = f"{plan.ramp:.3e}"
        body = supply_lines(plan.ramp)
        for name in ("ckin", "ckref"):
            body += netlist.cml_source(name, f"{name}_p", f"{name}_n", f"pwl(0 0 {ramp} {high})", f"pwl(0 0 {ramp} {low})")
        logic_high = f"pwl(0 0 {ramp} {vdd})"
    body += netlist.receiver_load("ckout_p", "ckout_n")
    body += [
        "vsel_i sel_i 0 0", f"vsel_ib sel_i_b 0 {logic_high}",
        "vsel_q sel_q 0 0", f"vsel_qb sel_q_b 0 {logic_high}",
        *control_lines(plan.segments, vdd, LEAK_AMPS, 0.0 if plan.clocked else plan.ramp),
        netlist.top_instance(),
        f"idcc2 xtop.xdcc2.pn xtop.xdcc2.pp pwl(0 0 {DCC2_PUSH_AT:.4e} 0 {DCC2_PUSH_AT + 1e-9:.4e} "
        f"{plan.dcc2_push * DCC2_PUSH_AMPS:.4g})",
    ]
    if plan.vc_preset is not None:
        body.append(".ic " + " ".join(loop.preset_lines(plan.vc_preset)))

    # Edges need the bus-cycle step; a stopped deck only its control steps
    if plan.clocked:
        body += netlist.transient(period, stop)
    else:
        first = netlist.transient(period, stop)[0].split()[1]
        body += [f".tran {first} {stop:.6e} 0 {STOPPED_STEP:.4e} uic", STOPPED_OPTIONS]
    return body


def run() -> dict[str, float]:
    corner = spice.corner()

    # Find every npn13G2 in the deck, the receiver loads too
    circuits = parse_subcircuits("\n".join([spice.cells_text(), netlist.levels_text(), *plan_body(plans()[0], corner)]))
    npn_terminals(circuits, "cowmix", "xtop")
    devices = deck_npns(circuits)
    ip_devices = [device for device in devices if device[0].startswith("xtop.")]
    print(f"headroom: {len(devices)} npn13G2 ({len(ip_devices)} in the IP, {len(devices) - len(ip_devices)} in the loads)",
          file=sys.stderr)
    nodes = sorted({node for _, c, b, e in devices for node in (c, b, e) if node != "0"} | set(WATCHED))
    saved = " ".join(f"v({node})" for node in nodes)

    # Run each deck and judge each of its states
    folder = spice.run_folder("headroom")
    worst, failures = {}, []
    found = {"vce": [], "vbc": []}
    for plan in plans():
        print(f"headroom: deck {plan.name}, {len(plan.segments)} states", file=sys.stderr)
        control = netlist.table_run(f"{plan.name}.txt", saved)
        text = netlist.deck(f"cowmix headroom {plan.name}", plan_body(plan, corner), control)
        if not plan.clocked:
            text = without_self_heating(text, IDLE_DIODES)
        spice.run(text, folder, plan.name)
        table = spice.read_table(folder / f"{plan.name}.txt")
        spans = windows(plan.segments, start=0.0 if plan.ramp > netlist.RAMP else netlist.RAMP)
        judged = []
        for segment, (label, start, end) in zip(plan.segments, spans):
            watched = ip_devices if segment.ip_only else devices
            ranking = ranked(table, watched, start, end)
            if segment.judged:
                judged.append((label, start, end, watched))
                for kind in ("vce", "vbc"):
                    found[kind] += [(value, path, label) for value, path in ranking[kind]]
            (vce, vce_at), (vbc, vbc_at) = ranking["vce"][0], ranking["vbc"][0]
            vc = value_at(table, "v(vc_p)", end) - value_at(table, "v(vc_n)", end)
            print(f"headroom: {label}: vc {1000 * vc:.1f} mV, vce {vce:.4f} V at {vce_at}, vbc {vbc:.4f} V at {vbc_at}"
                  + ("" if segment.judged else " (not judged)"), file=sys.stderr)
            if label.startswith("turbo"):
                try:
                    check_limit(table, label, end, +1 if "+limit" in label else -1)
                except spice.SpiceError as error:
                    failures.append(str(error))
        for kind, entry in worst_states_of(table, judged).items():
            if kind not in worst or entry[0] > worst[kind][0]:
                worst[kind] = entry

        # Where the duty integrators ended, in each clocked deck and each clock stop
        ends = [(plan.name, table["time"][-1])] if plan.clocked else [
            (label, end) for label, _, end in spans if " us stop " in label]
        for label, end in ends:
            flags = {flag: value_at(table, f"v({flag})", end) > corner["vdd"] / 2
                     for flag in ("rng1_hi", "rng1_lo", "rng2_hi", "rng2_lo")}
            dcc = [value_at(table, f"v(xtop.{port}_p)", end) - value_at(table, f"v(xtop.{port}_n)", end)
                   for port in ("dcc1", "dcc2")]
            print(f"headroom: {label} ends with dcc1 {1000 * dcc[0]:.0f} mV, dcc2 {1000 * dcc[1]:.0f} mV, "
                  + ", ".join(f"{flag} {int(up)}" for flag, up in flags.items()), file=sys.stderr)
            for index in (1, 2):
                if not (flags[f"rng{index}_hi"] or flags[f"rng{index}_lo"]):
                    failures.append(f"{label}: dcc{index} has no range flag at the end of its range")

    # Worst of each cell, then of every state, and every state that was not reached
    for kind in ("vce", "vbc"):
        for cell, (value, path, label) in worst_by_cell(found[kind]).items():
            print(f"headroom: {kind} of {cell}: {value:.4f} V at {path} in state {label}", file=sys.stderr)
    for kind, limit in (("vce", VCE_LIMIT), ("vbc", VBC_LIMIT)):
        value, path, label = worst[kind]
        print(f"headroom: worst {kind} {value:.4f} V at {path} in state {label}, margin {1000 * (limit - value):.1f} mV",
              file=sys.stderr)
    if failures:
        raise spice.SpiceError("; ".join(failures))
    return {"vce_max_v": worst["vce"][0], "vbc_max_v": worst["vbc"][0], "devices": float(len(devices))}
