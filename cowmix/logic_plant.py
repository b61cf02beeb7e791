"""The phase-domain model's plant between the logic bench and the RTL."""

import importlib

import cocotb
from cocotb.triggers import RisingEdge

# Activity detector delays, from the cml2cmos block bench at tt
CLK_OK_FALL_NS = 46.0
CLK_OK_RISE_NS = 9.0

FREQUENCY = 2.4e9
BUS_PER_LOGIC = 32
LOCK_LIMIT_NS = 1500.0
STEP_LOCK_PAST_DEG = 15.0
STEP_DEG = 30.0
STEP_CYCLES = 400
SETTLED_PS = 15.0

# Largest R, G and L the model has asked for, all at ss_hot: R from modelbench.run_limits
# on the typed plant at 2.4 GHz, G and L from the first pump (bench model by hand on
# commit 28cdc1f)
LARGEST_RUNS = {"RUNLOCK": 51, "RUNTURBO": 119, "LOLCFG": 165}

# Start of the boundary cases, as a fraction of the control limit
BOUNDARY_START = 0.98

# Duty sensor thresholds of clkamp and the DCC's reach in duty at 1.6 GHz
SENSOR_LOW_PCT = 43.5
SENSOR_HIGH_PCT = 56.5
DCC_REACH_PCT = 5.6


class PlantMissing(RuntimeError):
    pass


def model():
    try:
        return importlib.import_module("cowmix.model")
    except ImportError as error:
        raise PlantMissing("the phase-domain model cowmix.model is not available") from error


def dcc_flags(duty_pct: float) -> dict[str, int]:
    """Levels of the duty sensor and the first DCC integrator's range flags."""
    return {
        "duty_hi": int(duty_pct > SENSOR_HIGH_PCT),
        "duty_lo": int(duty_pct < SENSOR_LOW_PCT),
        "rng1_hi": int(duty_pct > 50.0 + DCC_REACH_PCT),
        "rng1_lo": int(duty_pct < 50.0 - DCC_REACH_PCT),
        "rng2_hi": 0,
        "rng2_lo": 0,
    }


def settings():
    """The register values that the model runs the loop with."""
    values = model().LogicSettings()
    return {"LOCKCFG": values.lock_count, "RUNLOCK": values.run_lock, "RUNTURBO": values.run_turbo,
            "LOLCFG": values.run_loss, "TURBO": values.turbo_limit}


def bus_deg(quadrant: int, within_deg: float) -> float:
    """Output delay in degrees of the bus clock, within_deg past the quadrant's start."""
    return 180.0 * quadrant + within_deg


class BusPlant:
    """The model's plant and the duty of the bus clock that drives it.

    The duty sensor and DCC flags follow duty_pct, so a case sets only the clock.
    """

    def __init__(self, plant, duty_pct: float):
        self.plant = plant
        self.duty_pct = duty_pct

    def step(self, sel_i: int, sel_q: int, turbo: int, hold: int) -> tuple[int, int, int]:
        return self.plant.step(sel_i, sel_q, turbo, hold)

    def step_reference(self, degrees: float):
        self.plant.step_reference(degrees)

    @property
    def skew(self) -> float:
        return self.plant.skew

    def flags(self) -> dict[str, int]:
        return dcc_flags(self.duty_pct)


def plant(corner: str, lock_deg: float, start_deg: float, duty_pct: float = 50.0, frequency: float = FREQUENCY,
          start_vc: float | None = None) -> BusPlant:
    """A plant whose ckref puts lock at lock_deg, started at start_deg or at start_vc there.

    The mixer's half-rate phase is half the output delay in bus degrees.
    """
    loop = model()
    parameters = loop.TYPED[corner]
    start_quadrant = int(start_deg // 180) % 4
    vc = parameters.curve.vc_for(start_quadrant, start_deg / 2, parameters.vc_limit) if start_vc is None else start_vc
    return BusPlant(loop.Plant(parameters, frequency=frequency, reference_deg=lock_deg, vc=vc,
                               quadrant=start_quadrant, duty=duty_pct / 100), duty_pct)


def step_plant():
    """ss_hot, lock 15 degrees past the quadrant 0/1 boundary, start 60 degrees before lock."""
    lock = bus_deg(1, STEP_LOCK_PAST_DEG)
    return plant("ss_hot", lock, lock - 60.0)


def good_plant(duty_pct: float = 50.0, frequency: float = FREQUENCY):
    """tt, lock at mid-curve in quadrant 1, start at mid-curve in quadrant 0."""
    return plant("tt", bus_deg(1, 90.0), bus_deg(0, 90.0), duty_pct, frequency)


def boundary_step(corner: str) -> tuple[float, float]:
    """Output delays in bus degrees of quadrants 0 and 1 at the control limit, at their boundary."""
    parameters = model().TYPED[corner]
    curve, limit = parameters.curve, parameters.vc_limit
    return 2 * float(curve.phase_deg(0, limit)), 2 * float(curve.phase_deg(1, limit))


def boundary_plant(corner: str, falling: bool) -> BusPlant:
    """Started at the control limit in quadrant 0, with an edge of ckref inside the quadrant step.

    With falling clear the rising edge of ckref, where the loop locks, lies in the
    step; with falling set it is the falling edge, where the detector pushes away.
    The detector offset moves both edges, so ckref is moved by it as well.
    """
    parameters = model().TYPED[corner]
    inside = sum(boundary_step(corner)) / 2
    offset_deg = parameters.detector_offset * FREQUENCY * 360.0
    reference = inside + offset_deg - (180.0 if falling else 0.0)
    return plant(corner, reference, bus_deg(0, 89.0), start_vc=BOUNDARY_START * parameters.vc_limit)


class ClosedLoop:
    """Step the plant through the bus cycles of each logic cycle and play its decisions."""

    def __init__(self, bench, plant, frequency: float = FREQUENCY):
        self.bench = bench
        self.plant = plant
        self.frequency = frequency
        self.cycles = 0

    def start(self):
        cocotb.start_soon(self.run())

    def error_ps(self) -> float:
        return self.plant.skew * 1e12

    def hold_for(self, seconds: float):
        """Let the held pump leak for a clock stop, with no decision taken."""
        for _ in range(round(seconds * self.frequency)):
            self.plant.step(self.controls["sel_i"], self.controls["sel_q"], 0, 1)

    async def run(self):
        dut = self.bench.dut
        await RisingEdge(dut.clk)
        while True:
            self.controls = {name: int(getattr(dut, name).value) for name in ("sel_i", "sel_q", "turbo", "hold")}
            decisions = []
            for _ in range(BUS_PER_LOGIC):
                pd, hi, lo = self.plant.step(**self.controls)
                decisions.append(pd)
            dut.hi.value = hi
            dut.lo.value = lo
            for name, value in self.plant.flags().items():
                getattr(dut, name).value = value
            await self.bench.window(set(decisions), decisions[-1])
            self.cycles += 1
