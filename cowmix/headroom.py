# Whole-deck npn13G2 headroom

import sys

import numpy

from cowmix import netlist, spice

FREQUENCY = 2.4e9
POWER_UP = 100e-9

# Pump held at a typical lock point, 15 degrees past a boundary
LOCK_VC = 0.06
CYCLES = 24
TURBO_CYCLE = 12
NPN = "npn13g2"
TOP = ""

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


def ranked(table: dict, devices, start: float) -> dict[str, list[tuple[float, str]]]:
    """Each device's largest Vce and forward Vbc from `start` on, worst first."""
    if not devices:
        raise spice.SpiceError("no npn13G2 to judge")
    if "time" not in table:
        raise spice.SpiceError("the table has no time vector")
    settled = table["time"] >= start
    if not settled.any():
        raise spice.SpiceError(f"the table ends before {start:.3e} s")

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


FIRST_EDGE = 100e-12


def run() -> dict[str, float]:
    corner = spice.corner()
    vcc = corner["vcc"]
    period = 1.0 / FREQUENCY
    stop = POWER_UP + CYCLES * period

    # Build the deck around the analog top
    high, low = vcc, vcc - netlist.CML_SWING
    turbo_at = POWER_UP + TURBO_CYCLE * period
    body = netlist.supplies()

    # Draw the clocks without breakpoints, as the loop bench does, because pwl corners cut
    # the step during the supply ramp and a cml2cmos level-shift diode then stops the run
    body += netlist.clock_source("ckin", "ckin_p", "ckin_n", period, FIRST_EDGE, high, low)
    body += netlist.clock_source("ckref", "ckref_p", "ckref_n", period, FIRST_EDGE, high, low)
    body += netlist.receiver_load("ckout_p", "ckout_n")
    body += [
        "vsel_i sel_i 0 0", "vsel_ib sel_i_b 0 {vdd_logic}",
        "vsel_q sel_q 0 0", "vsel_qb sel_q_b 0 {vdd_logic}",
        "vpol pol 0 0", "vpolb pol_b 0 {vdd_logic}",
        f"vturbo turbo 0 pwl(0 0 {turbo_at:.4e} 0 {turbo_at + 50e-12:.4e} {{vdd_logic}})",
        f"vturbob turbo_b 0 pwl(0 {{vdd_logic}} {turbo_at:.4e} {{vdd_logic}} {turbo_at + 50e-12:.4e} 0)",
        "vhold hold 0 {vdd_logic}", "vholdb hold_b 0 0",
        netlist.top_instance(),
        f".ic v(vc_p)={LOCK_VC / 2} v(vc_n)={-LOCK_VC / 2}",
        *netlist.transient(period, stop),
    ]

    # Find every npn13G2 in the deck, the receiver loads too
    circuits = parse_subcircuits("\n".join([spice.cells_text(), netlist.levels_text(), *body]))
    npn_terminals(circuits, "cowmix", "xtop")
    devices = deck_npns(circuits)
    inside = sum(path.startswith("xtop.") for path, *_ in devices)
    print(f"headroom: {len(devices)} npn13G2 ({inside} in the IP, {len(devices) - inside} in the loads)", file=sys.stderr)
    nodes = sorted({node for _, c, b, e in devices for node in (c, b, e) if node != "0"})

    saved = " ".join(f"v({node})" for node in nodes)
    control = netlist.table_run("headroom.txt", saved)
    folder = spice.run_folder("headroom")
    spice.run(netlist.deck("cowmix headroom", body, control), folder, "headroom")
    table = spice.read_table(folder / "headroom.txt")

    # Judge the running deck, not its power-up
    worst = ranked(table, devices, POWER_UP)
    for label, limit in (("vce", VCE_LIMIT), ("vbc", VBC_LIMIT)):
        for value, path in worst[label][:3]:
            print(f"headroom: {label} {value:.4f} V at {path}, margin {1000 * (limit - value):.1f} mV to {limit} V", file=sys.stderr)
    return {"vce_max_v": worst["vce"][0][0], "vbc_max_v": worst["vbc"][0][0], "devices": float(len(devices))}
