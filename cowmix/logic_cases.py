"""Logic bench cases, run by cocotb inside Icarus on cowmix_top."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from cowmix import logic_plant

HOST_NS = 10.0
LATENCY = 4
HOLD_CYCLES = 2
BIST_LIMIT_MARGIN = 64

# Register map
CTRL, STATUS, TURBO, LOCKCFG, LOCKCNT, DCCMON, BISTHOLD, ID = range(8)
RUNLOCK, RUNTURBO, LOLCFG, DCCWIN = range(8, 12)
WRITABLE = {CTRL: "CTRL", TURBO: "TURBO", LOCKCFG: "LOCKCFG", BISTHOLD: "BISTHOLD",
            RUNLOCK: "RUNLOCK", RUNTURBO: "RUNTURBO", LOLCFG: "LOLCFG", DCCWIN: "DCCWIN"}
READ_ONLY = {STATUS: "STATUS", LOCKCNT: "LOCKCNT", DCCMON: "DCCMON", ID: "ID"}
FIELD_WIDTH = {CTRL: 4, TURBO: 8, LOCKCFG: 8, BISTHOLD: 8, RUNLOCK: 8, RUNTURBO: 8, LOLCFG: 8, DCCWIN: 8}

# Bit positions
CTRL_ENABLE, CTRL_BIST, CTRL_FORCE_TRACK, CTRL_RELOCK = 0x1, 0x2, 0x4, 0x8
ST_LOCK, ST_LOL, ST_DCC_RANGE, ST_CLK_OK, ST_BIST_DONE, ST_BIST_PASS = 0x1, 0x2, 0x4, 0x8, 0x10, 0x20
DCC_DUTY_HI, DCC_DUTY_LO, DCC_RNG1_HI, DCC_RNG1_LO, DCC_RNG2_HI, DCC_RNG2_LO, DCC_RANGE = (1 << n for n in range(7))

OUTPUTS = ("sel_i", "sel_i_b", "sel_q", "sel_q_b", "pol", "pol_b", "turbo", "turbo_b",
           "hold", "hold_b", "lock", "lol", "quadrant")


def level(handle) -> int:
    """The integer value of a signal, -1 when any bit is unknown."""
    try:
        return int(handle.value)
    except ValueError:
        return -1


class Bench:
    """Clocks, reset, detector windows and the register port around cowmix_top."""

    def __init__(self, dut, name: str, frequency: float = 2.4e9):
        self.dut = dut
        self.name = name
        self.errors = 0
        # Keep the period a whole, even number of ps for the simulator
        self.period_ps = 2 * round(32 / frequency * 1e12 / 2)
        self.period_ns = self.period_ps / 1000
        self.trace: list[dict] = []
        self.clock = None
        self.running = False
        self.dither = None
        self.release_ns = 0.0
        self.lock_edge = -1

    # Report and count a failed check
    def check(self, condition: bool, what: str) -> bool:
        if not condition:
            self.errors += 1
            self.dut._log.error("%s: %s", self.name, what)
        return condition

    def info(self, text: str, *args):
        self.dut._log.info(f"{self.name}: {text}", *args)

    def finish(self):
        if self.errors:
            self.dut._log.error("case %s: FAIL (%d errors)", self.name, self.errors)
        else:
            self.dut._log.info("case %s: PASS", self.name)
        assert self.errors == 0, f"{self.errors} failed checks"

    @property
    def edges(self) -> int:
        return len(self.trace)

    def after(self, fraction: float) -> Timer:
        return Timer(round(self.period_ps * fraction), unit="ps")

    # Clocks
    def start_clk(self):
        self.clock = Clock(self.dut.clk, self.period_ps, unit="ps")
        self.clock.start(start_high=False)
        self.running = True

    def stop_clk(self):
        if self.clock is not None:
            self.clock.stop()
        self.running = False

    async def monitor(self):
        # Record the outputs a quarter period after every clk edge
        while True:
            await RisingEdge(self.dut.clk)
            await self.after(0.25)
            sample = {name: level(getattr(self.dut, name)) for name in OUTPUTS}
            sample["count"] = level(self.dut.loop.lock_count)
            sample["run"] = level(self.dut.loop.detector.run)
            sample["time"] = cocotb.utils.get_sim_time("ns")
            self.trace.append(sample)
            self.check_pairs(sample)

    def check_pairs(self, sample: dict):
        if any(value < 0 for value in sample.values()):
            self.check(False, f"unknown output after edge {len(self.trace) - 1}: {sample}")
            return
        self.check(sample["sel_i_b"] == 1 - sample["sel_i"] and sample["sel_q_b"] == 1 - sample["sel_q"]
                   and sample["pol_b"] == 1 - sample["pol"], "sel or pol pair")
        self.check(sample["turbo_b"] == 1 - sample["turbo"] and sample["hold_b"] == 1 - sample["hold"],
                   "turbo or hold pair")
        self.check(sample["pol"] == sample["sel_i"] ^ sample["sel_q"], "pol is not sel_i xor sel_q")

    async def start(self, loop=None):
        """Reset the logic; a closed loop given here runs from before the reset release."""
        dut = self.dut
        for name in ("pd", "hi", "lo", "duty_hi", "duty_lo", "rng1_hi", "rng1_lo", "rng2_hi", "rng2_lo",
                     "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.clk_ok.value = 1
        dut.rst_n.value = 0
        Clock(dut.hclk, HOST_NS, unit="ns").start(start_high=False)
        self.start_clk()
        cocotb.start_soon(self.monitor())
        if loop is not None:
            loop.start()
        await self.reset()

    async def reset(self):
        self.dut.rst_n.value = 0
        await self.edges_wait(4)
        await self.after(0.33)
        self.dut.rst_n.value = 1
        self.release_ns = cocotb.utils.get_sim_time("ns")
        await self.edges_wait(6)

    async def edges_wait(self, count: int):
        for _ in range(count):
            await RisingEdge(self.dut.clk)

    def at(self, edge: int, name: str) -> int:
        return self.trace[edge][name]

    def high_count(self, first: int, last: int, name: str) -> int:
        return sum(self.trace[n][name] == 1 for n in range(first, last + 1))

    # Detector windows
    async def window(self, values: set, final: int):
        """One logic cycle of detector levels, called just after a clk edge.

        The level at the edge belongs to the window that follows it, as in the
        sticky capture, so only the set of levels and the last one matter.
        """
        if len(values) == 2:
            await self.after(0.3)
            self.dut.pd.value = 1 - final
            await self.after(0.3)
            self.dut.pd.value = final
        else:
            await self.after(0.1)
            self.dut.pd.value = final
        await RisingEdge(self.dut.clk)

    def keep_dithering(self):
        """Play both windows in the background, as a settled loop would."""
        async def dither():
            while True:
                await self.play("B")
        self.dither = cocotb.start_soon(dither())

    def stop_dithering(self):
        self.dither.cancel()

    async def play(self, pattern: str) -> int:
        """Play windows O (ones), Z (zeros) and B (both); returns the edge of the first."""
        first = self.edges
        level_of = {"O": 1, "Z": 0}
        for index, kind in enumerate(pattern):
            following = pattern[index + 1] if index + 1 < len(pattern) else kind
            if kind == "B":
                await self.window({0, 1}, level_of.get(following, level(self.dut.pd)))
            else:
                self.check(level(self.dut.pd) == level_of[kind], f"bench: window {kind} at {index} starts at the wrong level")
                await self.window({level_of[kind]}, level_of[kind])
        return first

    # Register port
    async def apb(self, address: int, data: int = 0, write: bool = False, enable: bool = True) -> int:
        dut = self.dut
        await RisingEdge(dut.hclk)
        dut.psel.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.hclk)
        dut.penable.value = int(enable)
        await RisingEdge(dut.hclk)
        await ReadOnly()
        value = level(dut.prdata)
        await RisingEdge(dut.hclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value

    async def read(self, address: int) -> int:
        value = await self.apb(address)
        self.check(value >= 0, f"unknown read data at 0x{address:x}")
        return value

    async def write(self, address: int, data: int):
        await self.apb(address, data, write=True)

    async def settle(self):
        # Let a configuration write cross to clk and status cross back
        await self.edges_wait(6)
        for _ in range(8):
            await RisingEdge(self.dut.hclk)

    def default(self, address: int) -> int:
        return int(getattr(self.dut, WRITABLE[address]).value)

    # Clock loss
    async def stop_bus_clock(self, stopped_ns: float):
        """Stop clk, drop clk_ok after the activity detector's delay, restart."""
        await RisingEdge(self.dut.clk)
        await self.after(0.5)
        self.stop_clk()
        await Timer(logic_plant.CLK_OK_FALL_NS, unit="ns")
        self.dut.clk_ok.value = 0
        await Timer(stopped_ns - logic_plant.CLK_OK_FALL_NS, unit="ns")

    async def restart_bus_clock(self):
        self.start_clk()
        await Timer(logic_plant.CLK_OK_RISE_NS, unit="ns")
        self.dut.clk_ok.value = 1
        await RisingEdge(self.dut.clk)


async def locked_by_pattern(bench: Bench):
    """Lock with reversals alone and keep dithering."""
    await bench.play("Z" + "B" * 8)
    await bench.edges_wait(LATENCY)
    bench.check(level(bench.dut.lock) == 1, "no lock after eight both windows")
    bench.keep_dithering()


# Class patterns
def lock_window(windows: str, lock_count: int, run_lock: int) -> int:
    """Index of the window whose class sets lock by reversals, or -1.

    A reversal is a B window or a one-sign window of the other sign than the last;
    a run longer than run_lock clears the count. No window here starts a swap.
    """
    last, run, count = None, 0, 0
    for index, kind in enumerate(windows):
        reversal = kind == "B" or (last is not None and kind != last)
        run = 0 if kind == "B" else (run + 1 if kind == last else 1)
        last = last if kind == "B" else kind
        count = 0 if run > run_lock else count + reversal
        if reversal and run <= run_lock and count >= lock_count:
            return index
    return -1


async def class_pattern(dut, pattern: str):
    bench = Bench(dut, f"pattern_{pattern}")
    await bench.start()
    run_lock, reversals = bench.default(RUNLOCK), bench.default(LOCKCFG)

    # Clear the count with a long run, then repeat the pattern
    lead = "Z" * (run_lock + 2) + ("B" if pattern[0] == "O" else "")
    sequence = lead + pattern * (48 // len(pattern) + 1)
    bench.info("playing %s", sequence)
    first = await bench.play(sequence)
    await bench.edges_wait(LATENCY)
    last = bench.edges - 1
    expected = first + lock_window(sequence, reversals, run_lock) + LATENCY
    lock_edges = [n for n in range(first, last + 1) if bench.at(n, "lock") == 1]
    if bench.check(lock_edges, "lock never set"):
        lock_edge = lock_edges[0]
        bench.info("lock after window %d, the LOCKCFG-th reversal is window %d", lock_edge - first - LATENCY,
                   expected - first - LATENCY)
        bench.check(lock_edge >= expected, f"lock {expected - lock_edge} edges before LOCKCFG reversals")
        bench.check(lock_edge <= expected, f"lock {lock_edge - expected} edges after LOCKCFG reversals")
        bench.check(bench.high_count(lock_edge, last, "lock") == last - lock_edge + 1, "lock dropped")
        bench.check(bench.high_count(lock_edge, last, "turbo") == 0, "turbo while locked")
    bench.finish()


@cocotb.test()
async def pattern_OBZB(dut):
    await class_pattern(dut, "OBZB")


@cocotb.test()
async def pattern_OOOBZB(dut):
    await class_pattern(dut, "OOOBZB")


@cocotb.test()
async def pattern_OOBZZB(dut):
    await class_pattern(dut, "OOBZZB")


# Quadrant walk
@cocotb.test()
async def quadrant_walk(dut):
    """Make each of the eight swaps, two from every quadrant."""
    bench = Bench(dut, "quadrant_walk")
    await bench.start()
    selects = {0: (0, 0), 1: (1, 0), 2: (1, 1), 3: (0, 1)}
    walk = [(0, "hi"), (1, "lo"), (2, "hi"), (3, "lo"), (0, "lo"), (3, "hi"), (2, "lo"), (1, "hi")]
    for quadrant, flag in walk:
        sel_i, sel_q = selects[quadrant]
        bench.check(level(dut.quadrant) == quadrant and level(dut.sel_i) == sel_i and level(dut.sel_q) == sel_q,
                    f"not in quadrant {quadrant} before the swap at {flag}")
        pol = sel_i ^ sel_q
        # Push vc toward the flag's boundary: the pump raises vc while pd equals pol
        push = pol if flag == "hi" else 1 - pol
        # Fill the class pipe with both windows before the flag rises
        await bench.play("BBBB")
        getattr(dut, flag).value = 1
        first = await bench.play("BBB" + "ZO"[push] * 12) + 3
        getattr(dut, flag).value = 0
        await bench.play("B" * 4)
        await bench.edges_wait(LATENCY)
        swaps = [n for n in range(first + 1, bench.edges) if bench.at(n, "quadrant") != bench.at(n - 1, "quadrant")]
        expected_i, expected_q = (1 - sel_i, sel_q) if flag == "hi" else (sel_i, 1 - sel_q)
        target = [q for q, pair in selects.items() if pair == (expected_i, expected_q)][0]
        if bench.check(len(swaps) == 1, f"{len(swaps)} swaps at {flag} from quadrant {quadrant}"):
            edge = swaps[0]
            bench.check(bench.at(edge, "quadrant") == target, f"swap at {flag} from {quadrant} went to "
                        f"{bench.at(edge, 'quadrant')}, not {target}")
            bench.check(bench.high_count(edge, edge + HOLD_CYCLES + 1, "hold") == HOLD_CYCLES and
                        bench.at(edge, "hold") == 1, f"hold is not {HOLD_CYCLES} cycles from the swap")
        await bench.settle()
        status = await bench.read(STATUS)
        bench.check(status >> 6 == target, f"STATUS quadrant {status >> 6}, not {target}")
        bench.info("quadrant %d at %s to %d", quadrant, flag, target)
    bench.finish()


# Registers
@cocotb.test()
async def model_settings(dut):
    """R, G and L defaults keep the plan's order, and every field holds the model's values."""
    bench = Bench(dut, "model_settings")
    await bench.start()
    run_lock, run_turbo, run_lol = (bench.default(address) for address in (RUNLOCK, RUNTURBO, LOLCFG))
    bench.check(run_turbo >= run_lock + 1, f"G = {run_turbo} is less than R + 1 = {run_lock + 1}")
    bench.check(run_lol > run_turbo, f"L = {run_lol} is not above G = {run_turbo}")
    settings = logic_plant.settings()
    for address, name in WRITABLE.items():
        if name not in settings:
            continue
        value = settings[name]
        bench.check(bench.default(address) == value, f"{name} default {bench.default(address)}, model {value}")
        bench.check(0 <= value < 1 << FIELD_WIDTH[address], f"{name} cannot hold the model's value {value}")
        await bench.write(address, value & 0xFF)
        read = await bench.read(address)
        bench.check(read == value, f"{name} reads 0x{read:x} after the model's value 0x{value:x}")
        bench.info("%s holds the model's value %d", name, value)
    for name, value in logic_plant.LARGEST_RUNS.items():
        address = next(key for key, label in WRITABLE.items() if label == name)
        await bench.write(address, value)
        read = await bench.read(address)
        bench.check(read == value, f"{name} reads {read} after the model's largest value {value}")
        bench.info("%s holds the model's largest value %d", name, value)
        await bench.write(address, bench.default(address))
    bench.finish()


@cocotb.test()
async def register_fields(dut):
    """Every field at its default, at its largest value and back, on both sides."""
    bench = Bench(dut, "register_fields")
    await bench.start()
    active = dut.registers.active
    field_offset = {CTRL: 56, TURBO: 48, LOCKCFG: 40, BISTHOLD: 32, RUNLOCK: 24, RUNTURBO: 16, LOLCFG: 8, DCCWIN: 0}
    bench.check(await bench.read(ID) == int(dut.ID.value), "ID")
    for address, name in WRITABLE.items():
        default = bench.default(address)
        mask = (1 << FIELD_WIDTH[address]) - 1
        largest = mask if address != CTRL else CTRL_ENABLE | CTRL_FORCE_TRACK | CTRL_RELOCK
        for value, label in ((default, "default"), (largest, "largest"), (default, "default again")):
            if label != "default":
                await bench.write(address, value)
            read = await bench.read(address)
            await bench.settle()
            clk_side = (level(active) >> field_offset[address]) & mask
            bench.check(read == value, f"{name} {label}: read 0x{read:x}, wrote 0x{value:x}")
            bench.check(clk_side == value, f"{name} {label}: clk side holds 0x{clk_side:x}")
        bench.info("%s default 0x%x, largest 0x%x", name, default, largest)
    bench.finish()


@cocotb.test()
async def register_bad_writes(dut):
    """Writes to read-only and unused addresses, and a write with no access phase."""
    bench = Bench(dut, "register_bad_writes")
    await bench.start()
    before = {address: await bench.read(address) for address in range(16)}
    for address in range(12, 16):
        bench.check(before[address] == 0, f"unused address 0x{address:x} reads 0x{before[address]:x}")
    for address in (LOCKCNT, DCCMON, ID, *range(12, 16)):
        await bench.write(address, 0xFF)
        await bench.write(address, 0x5A)
    await bench.write(STATUS, 0xFF & ~ST_LOL)
    await bench.apb(TURBO, 0x13, write=True, enable=False)
    await bench.write(CTRL, before[CTRL] | 0xF0)
    await bench.settle()
    after = {address: await bench.read(address) for address in range(16)}
    for address in range(16):
        if address in (LOCKCNT, DCCMON, STATUS):
            continue
        bench.check(after[address] == before[address],
                    f"address 0x{address:x} changed from 0x{before[address]:x} to 0x{after[address]:x}")
    bench.check(after[STATUS] & ~(ST_CLK_OK | 0xC0) == before[STATUS] & ~(ST_CLK_OK | 0xC0), "STATUS changed")
    bench.finish()


@cocotb.test()
async def control_bits(dut):
    """enable holds the loop, force_track keeps tracking, relock_on_lol clear keeps lock low after a loss."""
    bench = Bench(dut, "control_bits")
    await bench.start()
    default = bench.default(CTRL)
    await locked_by_pattern(bench)

    # Disable and enable the loop
    await bench.write(CTRL, default & ~CTRL_ENABLE)
    await bench.settle()
    bench.check(level(dut.hold) == 1 and level(dut.lock) == 0 and level(dut.turbo) == 1,
                "enable clear does not hold the loop")
    await bench.write(CTRL, default)
    await bench.settle()
    await bench.edges_wait(16)
    bench.check(level(dut.hold) == 0 and level(dut.lock) == 1, "no relock after enable")

    # Keep tracking through a long run
    await bench.write(CTRL, default | CTRL_FORCE_TRACK)
    await bench.settle()
    bench.stop_dithering()
    first = await bench.play("B" + "O" * (bench.default(RUNTURBO) + 4))
    await bench.edges_wait(LATENCY)
    bench.check(bench.high_count(first, bench.edges - 1, "turbo") == 0, "turbo with force_track set")
    await bench.write(CTRL, default)

    # Lose lock with relock_on_lol clear
    await bench.write(CTRL, default & ~CTRL_RELOCK)
    await bench.settle()
    await bench.play("B" * 8 + "O" * (bench.default(LOLCFG) + 2))
    await bench.edges_wait(LATENCY)
    bench.check(level(dut.lock) == 0, "lock kept through a run longer than L")
    first = await bench.play("B" * 12)
    await bench.edges_wait(LATENCY)
    bench.check(bench.high_count(first, bench.edges - 1, "lock") == 0, "relock with relock_on_lol clear")
    bench.keep_dithering()
    await bench.write(CTRL, default)
    await bench.settle()
    await bench.edges_wait(12)
    bench.check(level(dut.lock) == 1, "no relock once relock_on_lol is set again")
    status = await bench.read(STATUS)
    bench.check(status & ST_LOL, "loss of lock by a long run did not set lol")
    bench.finish()


@cocotb.test()
async def dcc_window_flags(dut):
    """A flag held through a whole window is kept, one that drops for a cycle is not."""
    bench = Bench(dut, "dcc_window_flags")
    await bench.start()
    await locked_by_pattern(bench)
    window = bench.default(DCCWIN)
    dut.duty_hi.value = 1
    dut.rng2_lo.value = 1

    async def blink():
        # Drop rng2_lo for one logic cycle in every window
        while True:
            await bench.edges_wait(window - 1)
            dut.rng2_lo.value = 0
            await bench.edges_wait(1)
            dut.rng2_lo.value = 1

    task = cocotb.start_soon(blink())
    await bench.edges_wait(3 * window)
    await bench.settle()
    monitor = await bench.read(DCCMON)
    status = await bench.read(STATUS)
    bench.check(monitor == DCC_DUTY_HI | DCC_RANGE | 0x80, f"DCCMON 0x{monitor:02x} with duty_hi held")
    bench.check(status & ST_DCC_RANGE, "STATUS dcc_range clear")
    task.cancel()
    dut.duty_hi.value = 0
    dut.rng2_lo.value = 0

    # Shorten the window and check that a held integrator flag is seen
    await bench.write(DCCWIN, 4)
    dut.rng1_hi.value = 1
    await bench.edges_wait(12)
    await bench.settle()
    monitor = await bench.read(DCCMON)
    bench.check(monitor == DCC_RNG1_HI | DCC_RANGE | 0x80, f"DCCMON 0x{monitor:02x} with rng1_hi held")
    dut.rng1_hi.value = 0
    await bench.edges_wait(12)
    await bench.settle()
    monitor = await bench.read(DCCMON)
    bench.check(monitor == 0x80, f"DCCMON 0x{monitor:02x} with no flag")
    await bench.write(DCCWIN, window)
    bench.finish()


@cocotb.test()
async def lockcnt_while_counting(dut):
    """Read LOCKCNT on hclk while reversals count it up and long runs clear it."""
    bench = Bench(dut, "lockcnt_while_counting")
    await bench.start()
    reads: list[tuple[float, int]] = []
    history: list[tuple[float, int]] = []
    done = False

    async def reader():
        while not done:
            reads.append((cocotb.utils.get_sim_time("ns"), await bench.read(LOCKCNT)))

    async def recorder():
        while not done:
            await RisingEdge(dut.clk)
            await ReadOnly()
            history.append((cocotb.utils.get_sim_time("ns"), level(dut.loop.lock_count)))

    tasks = [cocotb.start_soon(reader()), cocotb.start_soon(recorder())]
    long_run = bench.default(RUNLOCK) + 2
    await bench.play("B" * 40 + "Z" * long_run + "B" * 30 + "O" * long_run + "B" * 20)
    done = True
    await Timer(100, unit="ns")
    for task in tasks:
        task.cancel()
    values_seen = {value for _, value in history}
    bench.check(max(values_seen) >= 30, f"count only reached {max(values_seen)}")
    clears = sum(later < earlier for (_, earlier), (_, later) in zip(history, history[1:]))
    bench.check(clears == 2, f"the count was cleared {clears} times, not twice")
    torn = [(time, value) for time, value in reads if value not in values_seen]
    bench.check(not torn, f"reads that the counter never held: {torn[:5]}")
    late = 0
    for time, value in reads:
        recent = [count for stamp, count in history if time - 120 <= stamp <= time]
        if recent and value not in recent:
            late += 1
    bench.check(late == 0, f"{late} reads older than 120 ns")
    bench.info("%d reads, count up to %d, cleared %d times", len(reads), max(values_seen), clears)
    bench.finish()


# Clock loss
@cocotb.test()
async def restart_needs_new_reversals(dut):
    """After a clock stop, lock waits for LOCKCFG new reversals and turbo restarts."""
    bench = Bench(dut, "restart_needs_new_reversals")
    await bench.start()
    await locked_by_pattern(bench)
    await bench.stop_bus_clock(500)
    bench.stop_dithering()
    bench.check(level(dut.lock) == 0 and level(dut.hold) == 1, "lock kept or hold clear with clk_ok low")
    await bench.restart_bus_clock()
    reversals = int(dut.LOCKCFG.value)
    first = await bench.play("B" * (reversals + 12))
    await bench.edges_wait(LATENCY)

    # Count from the first window that opens with hold low
    usable = next(n for n in range(first, bench.edges) if bench.at(n, "hold") == 0)
    lock_at = usable + reversals - 1 + LATENCY
    bench.info("hold falls %d edges after the restart, lock expected %d edges later", usable - first, lock_at - usable)
    bench.check(bench.high_count(first, lock_at - 1, "lock") == 0, "lock before LOCKCFG new reversals")
    bench.check(bench.at(lock_at, "lock") == 1, "no lock at the LOCKCFG-th new reversal")
    bench.check(bench.high_count(first, usable + LATENCY - 1, "turbo") == usable + LATENCY - first,
                "turbo not restarted after the clock stop")
    bench.finish()


@cocotb.test()
async def two_stops_with_clear(dut):
    """lol records a second stop after a write-1-to-clear."""
    bench = Bench(dut, "two_stops_with_clear")
    await bench.start()
    await locked_by_pattern(bench)
    bench.check(await bench.read(STATUS) & ST_LOL == 0, "lol set before any stop")
    for stop in (1, 2):
        await bench.stop_bus_clock(300)
        status = await bench.read(STATUS)
        bench.check(status & ST_LOL and not status & ST_LOCK and not status & ST_CLK_OK,
                    f"stop {stop}: STATUS 0x{status:02x} on hclk")
        await bench.restart_bus_clock()
        await bench.edges_wait(16)
        await bench.settle()
        status = await bench.read(STATUS)
        bench.check(status & ST_LOL and status & ST_LOCK and status & ST_CLK_OK,
                    f"stop {stop}: STATUS 0x{status:02x} after relock")
        await bench.write(STATUS, ST_LOL)
        await bench.settle()
        status = await bench.read(STATUS)
        bench.check(not status & ST_LOL, f"stop {stop}: lol not cleared by writing 1")
    bench.finish()


# Self-test time-out
@cocotb.test()
async def bist_timeout(dut):
    """The bus clock is stopped, so the self-test ends on its hclk limit."""
    bench = Bench(dut, "bist_timeout")
    await bench.start()
    await bench.stop_bus_clock(200)
    await bench.write(CTRL, bench.default(CTRL) | CTRL_BIST)
    limit = int(dut.BIST_LIMIT.value)
    start = cocotb.utils.get_sim_time("ns")
    for _ in range(limit - BIST_LIMIT_MARGIN):
        await RisingEdge(dut.hclk)
    bench.check(not await bench.read(STATUS) & ST_BIST_DONE, "done before the time limit")
    for _ in range(2 * BIST_LIMIT_MARGIN):
        await RisingEdge(dut.hclk)
    status = await bench.read(STATUS)
    bench.check(status & ST_BIST_DONE and not status & ST_BIST_PASS, f"STATUS 0x{status:02x} after the time limit")
    bench.info("done after %.1f us", (cocotb.utils.get_sim_time("ns") - start) / 1e3)
    await bench.write(CTRL, bench.default(CTRL))
    await bench.restart_bus_clock()
    bench.finish()


# Cases closed around the model
def lock_rule(bench: Bench, edge: int) -> str:
    """The rule that set lock on an edge: LOCKCFG reversals, a round trip, or none."""
    quadrants = [bench.at(n, "quadrant") for n in range(edge + 1)]
    swaps = [n for n in range(1, edge + 1) if quadrants[n] != quadrants[n - 1]]
    if bench.at(edge, "count") >= int(bench.dut.loop.lock_reversals.value):
        return "reversals"
    if len(swaps) >= 2 and swaps[-1] == edge and quadrants[edge] == quadrants[swaps[-2] - 1]:
        return "round trip"
    return "none"


async def closed_loop_lock(bench: Bench, limit_ns: float) -> float:
    """Wait until lock reads 1, check the rule that set it, and return the time it took."""
    start = cocotb.utils.get_sim_time("ns")
    while level(bench.dut.lock) != 1:
        if cocotb.utils.get_sim_time("ns") - start > limit_ns:
            bench.check(False, f"no lock within {limit_ns:.0f} ns")
            return float("inf")
        await RisingEdge(bench.dut.clk)
    await bench.after(0.3)
    edge = next(n for n in range(bench.edges) if bench.at(n, "lock") == 1 and
                (n == 0 or bench.at(n - 1, "lock") == 0) and
                all(bench.at(m, "lock") == 1 for m in range(n, bench.edges)))
    bench.lock_edge = edge
    rule = lock_rule(bench, edge)
    bench.check(rule != "none", f"lock on edge {edge} with neither LOCKCFG reversals nor a round trip")
    bench.info("lock set by %s", rule)
    return cocotb.utils.get_sim_time("ns") - start


@cocotb.test()
async def step_across_boundary(dut):
    """A 30-degree step across a boundary with ss_hot parameters and R, G and L at their largest keeps lock."""
    bench = Bench(dut, "step_across_boundary")
    await bench.start()
    for name, value in logic_plant.LARGEST_RUNS.items():
        await bench.write(next(key for key, label in WRITABLE.items() if label == name), value)
    await bench.settle()
    runs = {name: int(getattr(dut.loop, field).value)
            for name, field in (("RUNLOCK", "run_lock"), ("RUNTURBO", "run_turbo"), ("LOLCFG", "run_lol"))}
    bench.check(runs == logic_plant.LARGEST_RUNS, f"the logic runs with {runs}")
    loop = logic_plant.ClosedLoop(bench, logic_plant.step_plant())
    loop.start()
    await closed_loop_lock(bench, logic_plant.LOCK_LIMIT_NS)
    bench.info("lock %.0f ns after the release of reset", cocotb.utils.get_sim_time("ns") - bench.release_ns)
    await bench.edges_wait(64)
    first = bench.edges
    loop.plant.step_reference(-logic_plant.STEP_DEG)
    await bench.edges_wait(logic_plant.STEP_CYCLES)
    last = bench.edges - 1
    swaps = sum(bench.at(n, "quadrant") != bench.at(n - 1, "quadrant") for n in range(first + 1, last + 1))
    bench.check(swaps >= 1, "the step made no swap")
    bench.check(bench.high_count(first, last, "lock") == last - first + 1, "lock dropped after the step")
    status = await bench.read(STATUS)
    bench.check(not status & ST_LOL and status & ST_LOCK, f"STATUS 0x{status:02x} after the step")
    error = loop.error_ps()
    bench.check(abs(error) < logic_plant.SETTLED_PS, f"phase error {error:.1f} ps at the end")
    longest = max(bench.at(n, "run") for n in range(first, last + 1))
    run_lol = runs["LOLCFG"]
    bench.check(run_lol >= 1.5 * longest, f"L = {run_lol} is less than 1.5 times the step's longest one-sign run "
                f"of {longest}")
    bench.info("R %d, G %d, L %d: %d swaps, longest one-sign run %d, final error %.2f ps", runs["RUNLOCK"],
               runs["RUNTURBO"], run_lol, swaps, longest, error)
    bench.finish()


@cocotb.test()
async def lock_at_1g6(dut):
    """At 1.6 GHz the loop locks across a boundary and stays in tracking."""
    bench = Bench(dut, "lock_at_1g6", frequency=1.6e9)
    loop = logic_plant.ClosedLoop(bench, logic_plant.good_plant(frequency=1.6e9), 1.6e9)
    await bench.start(loop)
    await closed_loop_lock(bench, logic_plant.LOCK_LIMIT_NS)
    lock_ns = cocotb.utils.get_sim_time("ns") - bench.release_ns
    swaps = sum(bench.at(n, "quadrant") != bench.at(n - 1, "quadrant") for n in range(1, bench.lock_edge + 1))
    bench.check(swaps >= 1 and bench.at(bench.lock_edge, "quadrant") == 1,
                f"lock in quadrant {bench.at(bench.lock_edge, 'quadrant')} after {swaps} swaps, not across 0/1")
    first = bench.edges
    await bench.edges_wait(200)
    last = bench.edges - 1
    bench.check(bench.high_count(first, last, "lock") == last - first + 1, "lock dropped")
    bench.check(bench.high_count(first, last, "turbo") == 0, "turbo while locked")
    bench.check(abs(loop.error_ps()) < logic_plant.SETTLED_PS, f"skew {loop.error_ps():.1f} ps at the end")
    bench.info("lock %.0f ns after the release of reset with %d swaps, skew %.2f ps at the end", lock_ns, swaps,
               loop.error_ps())
    bench.finish()


@cocotb.test()
async def clock_stop_relock(dut):
    """A 2 us clock stop clears lock and sets lol, read on hclk, then the loop relocks."""
    bench = Bench(dut, "clock_stop_relock")
    loop = logic_plant.ClosedLoop(bench, logic_plant.good_plant())
    await bench.start(loop)
    await closed_loop_lock(bench, logic_plant.LOCK_LIMIT_NS)
    await bench.edges_wait(32)
    await bench.stop_bus_clock(2000)
    loop.hold_for(2e-6)
    status = await bench.read(STATUS)
    bench.check(status & ST_LOL and not status & ST_LOCK and not status & ST_CLK_OK,
                f"STATUS 0x{status:02x} while stopped")
    bench.check(level(dut.hold) == 1, "pump not held while stopped")
    await bench.restart_bus_clock()
    relock = await closed_loop_lock(bench, logic_plant.LOCK_LIMIT_NS)
    await bench.settle()
    status = await bench.read(STATUS)
    bench.check(status & ST_LOL and status & ST_LOCK, f"STATUS 0x{status:02x} after relock")
    bench.info("relock %.0f ns after restart", relock)
    bench.finish()


async def self_test(bench: Bench) -> int:
    await bench.write(CTRL, bench.default(CTRL) | CTRL_BIST)
    limit_ns = int(bench.dut.BIST_LIMIT.value) * HOST_NS + 1000
    start = cocotb.utils.get_sim_time("ns")
    status = 0
    while cocotb.utils.get_sim_time("ns") - start < limit_ns:
        status = await bench.read(STATUS)
        if status & ST_BIST_DONE:
            break
    bench.info("self-test STATUS 0x%02x after %.2f us", status, (cocotb.utils.get_sim_time("ns") - start) / 1e3)
    return status


@cocotb.test()
async def bist_good_clock(dut):
    bench = Bench(dut, "bist_good_clock")
    await bench.start(logic_plant.ClosedLoop(bench, logic_plant.good_plant()))
    status = await self_test(bench)
    bench.check(status & ST_BIST_DONE and status & ST_BIST_PASS, f"STATUS 0x{status:02x}")
    bench.check(not status & ST_DCC_RANGE, "dcc_range on a good clock")
    bench.finish()


@cocotb.test()
async def bist_duty_42(dut):
    """A 42 % input the DCC cannot correct raises dcc_range and fails the self-test."""
    bench = Bench(dut, "bist_duty_42")
    await bench.start(logic_plant.ClosedLoop(bench, logic_plant.good_plant(duty_pct=42.0)))
    status = await self_test(bench)
    monitor = await bench.read(DCCMON)
    bench.check(status & ST_DCC_RANGE and monitor & DCC_RANGE, f"dcc_range not raised (DCCMON 0x{monitor:02x})")
    bench.check(monitor & DCC_DUTY_LO, "duty_lo not in DCCMON")
    bench.check(level(dut.duty_lo) == 1 and level(dut.duty_hi) == 0, "the plant's 42% duty does not drive duty_lo")
    bench.check(status & ST_BIST_DONE and not status & ST_BIST_PASS, f"STATUS 0x{status:02x}")
    bench.finish()


# Ping-pong across a boundary
async def boundary_case(dut, name: str, falling: bool):
    """Start at the control limit in quadrant 0 with an edge of ckref inside the 0/1 step at ss_hot.

    Every swap must step forward, so that the step is a gap of phase that the output
    never takes, and the case first checks that the typed plant does.
    """
    bench = Bench(dut, name)
    below, above = logic_plant.boundary_step("ss_hot")
    bench.check(above > below, f"the plant steps backward at the 0/1 boundary ({below:.3f} to {above:.3f} degrees)")
    loop = logic_plant.ClosedLoop(bench, logic_plant.boundary_plant("ss_hot", falling))
    await bench.start(loop)
    await closed_loop_lock(bench, logic_plant.LOCK_LIMIT_NS)
    taken = cocotb.utils.get_sim_time("ns") - bench.release_ns
    lock_edge = bench.lock_edge
    bench.check(abs(loop.error_ps()) < logic_plant.SETTLED_PS, f"lock {loop.error_ps():.1f} ps from ckref")
    await bench.edges_wait(100)
    last = bench.edges - 1
    swaps = [n for n in range(1, last + 1) if bench.at(n, "quadrant") != bench.at(n - 1, "quadrant")]
    bench.check(bench.high_count(lock_edge, last, "lock") == last - lock_edge + 1, "lock dropped")
    bench.check(abs(loop.error_ps()) < logic_plant.SETTLED_PS, f"skew {loop.error_ps():.1f} ps at the end")
    bench.info("lock %.0f ns after the release of reset, %d swaps, skew %.2f ps at the end", taken, len(swaps),
               loop.error_ps())
    return bench, swaps, lock_edge


@cocotb.test()
async def ping_pong_true(dut):
    """Lock inside the gap of a forward swap qualifies on one round trip and holds while the swaps go on."""
    bench, swaps, lock_edge = await boundary_case(dut, "ping_pong_true", falling=False)
    before = [edge for edge in swaps if edge <= lock_edge]
    bench.check(len(before) >= 2 and lock_rule(bench, lock_edge) == "round trip",
                f"lock after {len(before)} swaps by {lock_rule(bench, lock_edge)}")
    bench.check(len(swaps) - len(before) >= 10, f"only {len(swaps) - len(before)} swaps after lock")
    bench.finish()


@cocotb.test()
async def ping_pong_false(dut):
    """With ckref's falling edge inside the gap the loop leaves the boundary and locks half a period away."""
    bench, swaps, lock_edge = await boundary_case(dut, "ping_pong_false", falling=True)
    toggles = sum(bench.at(n, "sel_i") != bench.at(n - 1, "sel_i") for n in range(1, lock_edge + 1))
    bench.check(toggles == 0, f"{toggles} swaps at the 0/1 boundary, where the falling edge lies, before lock")
    bench.finish()
