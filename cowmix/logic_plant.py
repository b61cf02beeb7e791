"""The phase-domain model's plant between the logic bench and the RTL."""

import importlib

import cocotb
from cocotb.triggers import RisingEdge

# Activity detector delays, from the cml2cmos block bench at tt
CLK_OK_FALL_NS = 46.0
CLK_OK_RISE_NS = 9.0

LOCK_LIMIT_NS = 1500.0
STEP_DEG = 30.0
STEP_CYCLES = 400
SETTLED_PS = 15.0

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


def largest_settings() -> dict[str, int]:
    raise PlantMissing("the model's largest R, G and L are not available")


def step_plant():
    raise PlantMissing("the model's plant is not available")


def good_plant(duty_pct: float = 50.0):
    raise PlantMissing("the model's plant is not available")


class ClosedLoop:
    """Advance the plant one logic cycle at every clk edge and play its decisions."""

    def __init__(self, bench, plant):
        self.bench = bench
        self.plant = plant
        self.cycles = 0

    def start(self):
        cocotb.start_soon(self.run())

    async def run(self):
        dut = self.bench.dut
        await RisingEdge(dut.clk)
        while True:
            controls = {name: int(getattr(dut, name).value) for name in ("sel_i", "sel_q", "pol", "turbo", "hold")}
            decisions, hi, lo = self.plant.advance(controls)
            dut.hi.value = int(hi)
            dut.lo.value = int(lo)
            await self.bench.window(set(decisions), decisions[-1])
            self.cycles += 1
