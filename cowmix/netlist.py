"""Deck assembly for the whole-deck benches."""

import re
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

RAMP = 2e-9

# A shunt of 1 Tohm on every node lets the level-shift diodes of cml2cmos pass their
# near-zero-current corners without a time-step collapse. KLU factors the whole deck
# faster than the default solver; it breaks .noise, and these decks run transients only.
OPTIONS = ".option method=trap rshunt=1e12 xtrtol=7 klu"
STEPS_PER_CYCLE = 50

# Keep the step below twice the regeneration time constant of the CML latches (about 4.5 ps
# in qdiv and pdrx deciding from balance). At a step of exactly twice that constant the
# trapezoidal Jacobian of the latch is singular, and the Newton step that follows sends the
# npn13G2 thermal nodes below absolute zero.
MAX_STEP = 6e-12

RECEIVERS = 8
RECEIVER_WIRE = "150f"


def levels_text() -> str:
    parts = []
    for path in LEVELS:
        if not path.is_file():
            raise spice.SpiceError(f"missing level netlist {path}")
        parts.append(path.read_text())
    return "\n".join(parts)


def transient(period: float, stop: float) -> list[str]:
    """A run from zero with the step capped at a fiftieth of the bus period, and never above MAX_STEP."""
    step = min(period / STEPS_PER_CYCLE, MAX_STEP)
    return [f".tran {step:.4e} {stop:.6e} 0 {step:.4e} uic", OPTIONS]


def table_run(path: str, vectors: str) -> list[str]:
    """Control lines that keep only the vectors read, run the deck and write them as one table."""
    return [
        f"save {vectors}",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        "run",
        "rusage all",
        f"wrdata {path} {vectors}",
    ]


def bench_deck(path: Path, settings: dict[str, float]) -> str:
    """A deck of benches/ with the corner's header and the cells, and its run settings set.

    Each setting replaces the value of a `.param NAME = VALUE` line of the deck, which must
    hold exactly one such line for it, and `$ROOT` in an include becomes the project root.
    """
    try:
        text = Path(path).read_text()
    except OSError as exc:
        raise spice.SpiceError(f"cannot read bench deck {path}: {exc.strerror}") from exc
    title, _, body = text.partition("\n")
    lines = body.splitlines()

    # Set the run's parameters
    for name, value in settings.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise spice.SpiceError(f"{path}: {len(found)} lines '.param {name} = ...', expected one")
        lines[found[0]] = f".param {name} = {value:.9g}"

    # Resolve the includes against the project
    for index, line in enumerate(lines):
        if line.lower().startswith(".include"):
            lines[index] = line.replace("$ROOT", str(ROOT))
            if "$" in lines[index]:
                raise spice.SpiceError(f"{path}: unresolved include {line.strip()!r}")
    return "\n".join([title, spice.header_text(), spice.cells_text(), *lines, ""])


def deck(title: str, body: list[str], control: list[str]) -> str:
    circuit = "\n".join([spice.cells_text(), levels_text(), *body])
    lines = [title, spice.header_text(), circuit]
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


def clock_source(
    name: str, node_p: str, node_n: str, period: float, delay: float, high: float, low: float,
    steps: tuple[tuple[int, float], ...] = (), duty: float = 0.5,
) -> list[str]:
    """A CML clock through the source resistance, with rising edges at delay + n * period.

    Each (n, shift) in steps moves rising edge n and every one after it by `shift`.
    The trapezoid is drawn by a behavioural source because it sets no breakpoints, whereas a
    pwl source stops the step at each of its four corners a cycle and restarts it at a tenth.
    """
    rise = EDGE / period
    phase = f"(time-{delay:.6e}"
    for cycle, shift in steps:
        # Switch while the old and the new wave are both low, so the step makes no glitch
        at = delay + cycle * period
        late = at + min(0.0, shift)
        early = at - period + (duty + rise) * period + max(0.0, shift)
        if late - early < EDGE:
            raise spice.SpiceError(f"clock {name}: a shift of {shift * 1e12:.1f} ps leaves no low time to switch in")
        phase += f"-({shift:.6e})*u(time-{(early + late) / 2:.6e})"
    phase += f")/{period:.6e}"
    fraction = f"({phase}-floor({phase}))"
    level = f"max(0,min(1,min({fraction}/{rise:.6f},({duty + rise:.6f}-{fraction})/{rise:.6f})))"
    swing = high - low
    return [
        f"b{name}p {name}_sp 0 v={low:.5f}+{swing:.5f}*{level}",
        f"b{name}n {name}_sn 0 v={high:.5f}-{swing:.5f}*{level}",
        f"r{name}p {name}_sp {node_p} {SOURCE_OHMS}",
        f"r{name}n {name}_sn {node_n} {SOURCE_OHMS}",
    ]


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
    body = " ".join(f"{t:.9e} {v:.5f}" for t, v in points)
    return f"pwl({body})"


def cml_source(name: str, node_p: str, node_n: str, pwl_p: str, pwl_n: str) -> list[str]:
    return [
        f"v{name}p {name}_sp 0 {pwl_p}",
        f"v{name}n {name}_sn 0 {pwl_n}",
        f"r{name}p {name}_sp {node_p} {SOURCE_OHMS}",
        f"r{name}n {name}_sn {node_n} {SOURCE_OHMS}",
    ]


def receiver_load(node_p: str, node_n: str) -> list[str]:
    """The data receivers' clock inputs and their wire on ckout, fed from the load supply.

    Each receiver is its clock input stage alone: the pdrx followers and the four clock
    pairs they drive, at pdrx's own currents, with the pairs' collectors held where the
    latches' emitters sit. The latches above them barely load ckout, and leaving them
    out saves a fifth of the whole deck's run time.
    """
    lines = [
        ".subckt rxclock ck_p ck_n vcc gnd",
        "xq1 vcc ck_p ckf_p gnd npn13G2 Nx=1",
        "xq2 vcc ck_n ckf_n gnd npn13G2 Nx=1",
        "xq3 emitters ckf_n tm gnd npn13G2 Nx=1",
        "xq4 emitters ckf_p tm gnd npn13G2 Nx=1",
        "xq9 emitters ckf_p ts gnd npn13G2 Nx=1",
        "xq10 emitters ckf_n ts gnd npn13G2 Nx=1",
        "vemitters emitters gnd 1.6",
        "ifp ckf_p gnd 160u",
        "ifn ckf_n gnd 160u",
        "itm tm gnd 400u",
        "its ts gnd 400u",
        "xcfp ckf_p gnd cparasitic C=10f",
        "xcfn ckf_n gnd cparasitic C=10f",
        ".ends rxclock",
        f"xw_rxp {node_p} 0 cparasitic C={RECEIVER_WIRE}",
        f"xw_rxn {node_n} 0 cparasitic C={RECEIVER_WIRE}",
    ]
    for index in range(RECEIVERS):
        lines.append(f"xrx{index} {node_p} {node_n} vcc_load 0 rxclock")
    return lines


def supplies() -> list[str]:
    """IP supplies apart from the load supply, so power counts the IP alone.

    The supplies ramp up at the start of every run, because the whole deck has no DC
    operating point that ngspice finds; runs start from zero with uic instead.
    """
    ramp = f"{RAMP:.3e}"
    return [
        f"vccip vcc_ip 0 pwl(0 0 {ramp} {{vdd}})",
        f"vddip vdd_ip 0 pwl(0 0 {ramp} {{vdd_logic}})",
        f"vccload vcc_load 0 pwl(0 0 {ramp} {{vdd}})",
    ]


def top_instance(overrides: dict[str, str] | None = None) -> str:
    ports = [overrides.get(port, port) if overrides else port for port in TOP_PORTS]
    return "xtop " + " ".join(ports) + " cowmix"
