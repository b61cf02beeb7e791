"""Collector-emitter and base-collector voltages of every npn13G2 in the whole deck."""

import sys

import numpy as np

from cowmix import netlist, spice

FREQUENCY = 2.4e9
POWER_UP = 100e-9

# Pump held at a typical lock point, 15 degrees past a boundary
LOCK_VC = 0.06
CYCLES = 24
TURBO_CYCLE = 12
NPN = "npn13g2"
KIT_DEVICES = {
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "rppd", "rsil", "rhigh", "cap_cmim", "cparasitic",
}


def parse_subcircuits(text: str) -> dict[str, tuple[list[str], list[list[str]]]]:
    """Subcircuit name to its ports and its instance lines, continuation lines joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    circuits, current = {}, None
    for line in joined:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            ports = [token for token in tokens[2:] if "=" not in token]
            current = (tokens[1], ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise spice.SpiceError(".ends without .subckt")
            circuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and tokens[0].startswith("x"):
            current[2].append(tokens)
    return circuits


def npn_terminals(circuits, top: str, instance: str) -> list[tuple[str, str, str, str]]:
    """Every npn13G2 below `instance` as (path, collector, base, emitter) ngspice node names."""
    found = []

    def walk(name, path, mapping):
        ports, lines = circuits[name]
        for tokens in lines:
            nodes = [token for token in tokens[1:] if "=" not in token]
            child, nets = nodes[-1], nodes[:-1]
            resolved = [mapping.get(net, f"{path}.{net}") for net in nets]
            if child == NPN:
                found.append((f"{path}.{tokens[0]}", resolved[0], resolved[1], resolved[2]))
            elif child in KIT_DEVICES:
                continue
            elif child in circuits:
                child_ports = circuits[child][0]
                if len(child_ports) != len(resolved):
                    raise spice.SpiceError(f"{tokens[0]} in {name}: {len(resolved)} nets for {len(child_ports)} ports of {child}")
                walk(child, f"{path}.{tokens[0]}", dict(zip(child_ports, resolved)))
            else:
                raise spice.SpiceError(f"{tokens[0]} in {name}: no subcircuit {child}")

    if top not in circuits:
        raise spice.SpiceError(f"no subcircuit {top}")
    if len(circuits[top][0]) != len(netlist.TOP_PORTS):
        raise spice.SpiceError(f"{top} has {len(circuits[top][0])} ports, the deck connects {len(netlist.TOP_PORTS)}")
    walk(top, instance, dict(zip(circuits[top][0], netlist.TOP_PORTS)))
    return found


def run() -> dict[str, float]:
    corner = spice.corner()
    vcc = corner["vcc"]
    period = 1.0 / FREQUENCY
    stop = POWER_UP + CYCLES * period

    text = spice.cells_text() + "\n" + netlist.levels_text()
    circuits = parse_subcircuits(text)
    devices = npn_terminals(circuits, "cowmix", "xtop")
    if not devices:
        raise spice.SpiceError("no npn13G2 found in the deck")
    nodes = sorted({node for _, c, b, e in devices for node in (c, b, e) if node != "0"})

    clock = netlist.Clock(period)
    edges = list(100e-12 + period * np.arange(int(stop / period) + 1))
    ck_p, ck_n = clock.pwl(edges, vcc, vcc - netlist.CML_SWING, stop)
    turbo_at = POWER_UP + TURBO_CYCLE * period
    body = netlist.supplies()
    body += netlist.cml_source("ckin", "ckin_p", "ckin_n", ck_p, ck_n)
    body += netlist.cml_source("ckref", "ckref_p", "ckref_n", ck_p, ck_n)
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
    saved = " ".join(f"v({node})" for node in nodes)
    control = netlist.table_run("headroom.txt", saved)
    folder = spice.run_folder("headroom")
    spice.run(netlist.deck("cowmix headroom", body, control), folder, "headroom")
    table = spice.read_table(folder / "headroom.txt")

    # Judge the running deck, not its power-up
    settled = table["time"] >= POWER_UP

    def voltage(node):
        values = np.zeros_like(table["time"]) if node == "0" else table[f"v({node})"]
        return values[settled]

    vce = {path: float(np.max(voltage(c) - voltage(e))) for path, c, b, e in devices}
    vbc = {path: float(np.max(voltage(b) - voltage(c))) for path, c, b, e in devices}
    for label, values in (("vce", vce), ("vbc", vbc)):
        worst = sorted(values, key=values.get, reverse=True)[:3]
        print(f"worst {label}: " + ", ".join(f"{path} {values[path]:.3f} V" for path in worst), file=sys.stderr)
    vce, vbc = max(vce.values()), max(vbc.values())
    return {"vce_max_v": vce, "vbc_max_v": vbc, "devices": float(len(devices))}
