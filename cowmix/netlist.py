"""Deck assembly for the whole-deck benches."""

from dataclasses import dataclass
from pathlib import Path

from cowmix import spice

ROOT = Path(__file__).resolve().parents[1]
LEVELS = [ROOT / "spice" / "mixpair.sp", ROOT / "spice" / "cowmix.sp"]

CML_SWING = 0.3
EDGE = 40e-12
SOURCE_OHMS = 50.0

# Analog top ports, in subcircuit order
TOP_PORTS = (
    "ckin_p ckin_n ckref_p ckref_n ckout_p ckout_n "
    "clk pd hi lo clk_ok duty_hi duty_lo rng1_hi rng1_lo rng2_hi rng2_lo "
    "sel_i sel_i_b sel_q sel_q_b pol pol_b turbo turbo_b hold hold_b "
    "vc_p vc_n vbg vcc_ip vdd_ip 0"
).split()

RECEIVERS = 8
RECEIVER_WIRE = "150f"


def levels_text() -> str:
    parts = []
    for path in LEVELS:
        if not path.is_file():
            raise spice.SpiceError(f"missing level netlist {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def deck(title: str, body: list[str], control: list[str]) -> str:
    lines = [title, spice.header_text(), spice.cells_text(), levels_text()]
    lines += body
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


@dataclass
class Clock:
    """A CML clock whose rising edges follow a list of times."""

    period: float
    duty: float = 0.5

    def pwl(self, rising: list[float], high: float, low: float, stop: float) -> tuple[str, str]:
        points_p = [(0.0, low)]
        for start in rising:
            fall = start + self.duty * self.period
            points_p += [(start, low), (start + EDGE, high), (fall, high), (fall + EDGE, low)]
        points_p = _monotonic(points_p, stop)
        points_n = [(t, high + low - v) for t, v in points_p]
        return _pwl_text(points_p), _pwl_text(points_n)


def _monotonic(points, stop):
    kept = []
    for t, v in points:
        if t < 0 or t > stop:
            continue
        if kept and t <= kept[-1][0]:
            continue
        kept.append((t, v))
    return kept


def _pwl_text(points) -> str:
    body = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return f"pwl({body})"


def cml_source(name: str, node_p: str, node_n: str, pwl_p: str, pwl_n: str) -> list[str]:
    return [
        f"v{name}p {name}_sp 0 {pwl_p}",
        f"v{name}n {name}_sn 0 {pwl_n}",
        f"r{name}p {name}_sp {node_p} {SOURCE_OHMS}",
        f"r{name}n {name}_sn {node_n} {SOURCE_OHMS}",
    ]


def receiver_load(node_p: str, node_n: str) -> list[str]:
    """Data-receiver copies and their wire on ckout, fed from the load supply."""
    lines = [
        f"xw_rxp {node_p} 0 cparasitic C={RECEIVER_WIRE}",
        f"xw_rxn {node_n} 0 cparasitic C={RECEIVER_WIRE}",
        "vrxd_p rxd_p 0 {vdd}",
        "vrxd_n rxd_n 0 {vdd-0.3}",
    ]
    for index in range(RECEIVERS):
        lines += [
            f"xrx{index} rxd_p rxd_n {node_p} {node_n} rxq{index}_p rxq{index}_n rxib{index} vcc_load 0 pdrx",
            f"irx{index} vcc_load rxib{index} 20u",
        ]
    return lines


def supplies() -> list[str]:
    """IP supplies apart from the load supply, so power counts the IP alone."""
    return [
        "vccip vcc_ip 0 {vdd}",
        "vddip vdd_ip 0 {vdd_logic}",
        "vccload vcc_load 0 {vdd}",
    ]


def top_instance(overrides: dict[str, str] | None = None) -> str:
    ports = [overrides.get(port, port) if overrides else port for port in TOP_PORTS]
    return "xtop " + " ".join(ports) + " cowmix"
