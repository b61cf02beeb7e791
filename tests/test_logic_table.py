"""Model logic against the RTL, edge by edge."""

import random
import subprocess
from pathlib import Path

import numpy
import pytest

from cowmix import model
from test_rtl import tool

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "table" / "logic_table.sv"
COLUMNS = ("sel_i", "sel_q", "hold", "turbo", "lock", "count", "run", "reversal", "round_trip")
SLOTS = model.LOGIC_DIVIDE
SMALL = model.LogicSettings(lock_count=3, run_lock=2, run_turbo=3, run_loss=6, turbo_limit=20)


class Play:
    """A detector stream played through the model's logic, one logic cycle a line."""

    def __init__(self, settings=model.LogicSettings()):
        self.settings = settings
        self.logic = model.Logic(1, settings)
        self.lines = []
        self.rows = []

    @property
    def quadrant(self):
        return int(model.quadrant_of(self.logic.sel_i, self.logic.sel_q)[0])

    def cycle(self, levels, hi=0, lo=0):
        levels = [bool(level) for level in levels]
        if len(levels) != SLOTS:
            raise ValueError(f"a cycle needs {SLOTS} levels, got {len(levels)}")
        for level in levels:
            self.logic.sample(numpy.array([level]))
        self.logic.edge(numpy.array([levels[-1]]), numpy.array([bool(hi)]), numpy.array([bool(lo)]))
        self.lines.append(("".join("1" if level else "0" for level in levels), int(hi), int(lo)))
        self.rows.append(self.row())

    def row(self):
        logic = self.logic
        return tuple(int(numpy.asarray(value)[0]) for value in (
            logic.sel_i, logic.sel_q, logic.hold, logic.turbo, logic.lock, logic.reversals, logic.run,
            logic.reversal, logic.round_trip))

    def letters(self, pattern, hi=0, lo=0):
        for letter in pattern:
            self.cycle(levels(letter), hi, lo)

    def column(self, name):
        return [row[COLUMNS.index(name)] for row in self.rows]


def levels(letter):
    """Detector levels of one logic cycle: O ones, Z zeros, B a pulse of each."""
    if letter == "O":
        return [1] * SLOTS
    if letter == "Z":
        return [0] * SLOTS
    if letter == "B":
        return [1] * (SLOTS // 2) + [0] * (SLOTS // 2)
    raise ValueError(f"unknown class letter {letter!r}")


def run_rtl(play, folder):
    """Play the same lines through cowmix_logic in Icarus and read its rows back."""
    vectors, results = folder / "vectors.txt", folder / "results.txt"
    s = play.settings
    lines = [f"{s.turbo_limit} {s.lock_count} {s.run_lock} {s.run_turbo} {s.run_loss}"]
    lines += [f"{levels} {hi} {lo}" for levels, hi, lo in play.lines]
    vectors.write_text("\n".join(lines) + "\n")

    compiled = folder / "logic_table.vvp"
    print(f"compiling the table bench into {compiled}", flush=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-s", "logic_table", "-o", compiled, *RTL, BENCH],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    print(f"playing {len(play.lines)} cycles in vvp", flush=True)
    result = subprocess.run([tool("vvp"), "-n", compiled, f"+vectors={vectors}", f"+results={results}"],
                            cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0 and f"PASS logic_table {len(play.lines)} cycles" in result.stdout, \
        result.stdout + result.stderr
    rows = [tuple(int(field) for field in line.split()) for line in results.read_text().splitlines()]
    assert all(len(row) == len(COLUMNS) for row in rows), "garbled result line"
    return rows


def compare(play, folder):
    """Fail at the first edge where the RTL and the model differ."""
    rows = run_rtl(play, folder)
    assert len(rows) >= len(play.rows), f"the RTL gave {len(rows)} edges for {len(play.rows)} cycles"
    for edge, (expected, found) in enumerate(zip(play.rows, rows), start=1):
        if expected != found:
            names = [name for name, a, b in zip(COLUMNS, expected, found) if a != b]
            pytest.fail(f"edge {edge}: {', '.join(names)} differ\n  columns {COLUMNS}\n  model {expected}\n"
                        f"  RTL   {found}\n  lines {play.lines[max(edge - 6, 0):edge]}")
    print(f"{len(play.rows)} edges alike", flush=True)
    return rows


def swap_edges(play):
    selects = list(zip(play.column("sel_i"), play.column("sel_q")))
    return [edge for edge in range(1, len(selects)) if selects[edge] != selects[edge - 1]]


# Reset

def test_pump_released_in_turbo_on_the_second_edge(tmp_path):
    play = Play()
    play.letters("B" * 12)
    hold, turbo = play.column("hold"), play.column("turbo")
    assert (hold[0], hold[1]) == (1, 0), "hold must fall on the second edge after reset"
    assert turbo[1] == 1
    compare(play, tmp_path)


# Boundary ping-pong

def ping_pong(play, cycles, run_before_flag=0):
    """Push vc toward lo in quadrants 0 and 3: ones in quadrant 0 and zeros in quadrant 3.

    run_before_flag keeps lo released after each swap until that many one-sign
    classes have reached the logic, so the push back is a run at least that long.
    """
    pushes = run_before_flag
    for _ in range(cycles):
        before = play.quadrant
        level = 1 if play.quadrant == 0 else 0
        play.cycle([level] * SLOTS, lo=int(pushes >= run_before_flag))
        pushes += int(play.logic.class_one_sign[0])
        if play.quadrant != before:
            pushes = 0


def test_gap_ping_pong_locks_on_one_round_trip(tmp_path):
    play = Play()
    ping_pong(play, 40)
    swaps = swap_edges(play)
    lock = play.column("lock")
    print(f"swaps after edges {[edge + 1 for edge in swaps]}, lock after edge {lock.index(1) + 1}", flush=True)
    assert len(swaps) >= 5 and all(b - a == 6 for a, b in zip(swaps, swaps[1:])), swaps
    assert lock.index(1) == swaps[1], "lock must rise on the swap back"
    assert play.column("round_trip")[swaps[1]] == 1
    assert max(play.column("count")) == 0, "a swap must never count as a reversal"
    assert play.column("turbo")[swaps[1] - 1] == 1 and not any(play.column("turbo")[swaps[1]:])
    compare(play, tmp_path)


def test_gap_ping_pong_after_turbo_travel_locks_on_the_swap_back(tmp_path):
    # The run of the travel stays above R while the swap's classes are dropped
    play = Play()
    play.letters("O" * (play.settings.run_lock + 6))
    assert max(play.column("run")) > play.settings.run_lock
    ping_pong(play, 30)
    swaps = swap_edges(play)
    lock = play.column("lock")
    print(f"swaps after edges {[edge + 1 for edge in swaps]}, lock after edge {lock.index(1) + 1}", flush=True)
    assert lock.index(1) == swaps[1], "lock must rise on the first swap back"
    compare(play, tmp_path)


def test_fast_trap_has_the_classes_of_a_gap_lock(tmp_path):
    # The trap of a swap that steps backward (finding 29) gives exactly these classes,
    # so the logic locks on it; only the forward step of every swap rules it out.
    play = Play()
    ping_pong(play, 40)
    assert max(play.column("count")) == 0, "the trap must not count reversals"
    assert play.column("lock")[swap_edges(play)[1]] == 1
    compare(play, tmp_path)


def test_slow_ping_pong_never_locks(tmp_path):
    play = Play()
    ping_pong(play, 120, run_before_flag=play.settings.run_lock + 1)
    swaps = swap_edges(play)
    print(f"{len(swaps)} swaps, runs up to {max(play.column('run'))}", flush=True)
    assert len(swaps) >= 6
    assert not any(play.column("lock")), "a ping-pong with runs longer than R must not lock"
    assert max(play.column("count")) == 1, "each long run must clear the one reversal after a swap"
    compare(play, tmp_path)


def test_swap_back_after_a_long_run_is_no_round_trip(tmp_path):
    # The same stream with a larger R in the register: the runs now fit and one round trip locks
    runs = model.LogicSettings().run_lock + 1
    play = Play(model.LogicSettings(run_lock=runs + 4, run_turbo=runs + 5))
    ping_pong(play, 120, run_before_flag=runs)
    longest = max(play.column("run"))
    print(f"runs up to {longest}, lock after edge {play.column('lock').index(1) + 1}", flush=True)
    assert runs < longest <= runs + 4
    assert play.column("lock").index(1) in swap_edges(play)
    compare(play, tmp_path)


# Finding 30

def test_zeros_after_a_swap_count_once(tmp_path):
    play = Play()
    while play.quadrant == 0:
        play.cycle(levels("O"), lo=1)
    assert play.quadrant == 3
    swap = len(play.rows) - 1
    one_sign = []
    while len(one_sign) < 2:
        play.cycle(levels("Z"))
        if play.logic.class_one_sign[0]:
            one_sign.append(len(play.rows) - 1)
    counts = play.column("count")
    print(f"swap after edge {swap + 1}, zeros classes at edges {[edge + 1 for edge in one_sign]}, "
          f"counts {counts[swap:]}", flush=True)
    assert counts[one_sign[0]] == 1 and counts[one_sign[1]] == 1, "two zeros after the swap must count once"
    assert play.column("reversal")[one_sign[0]] == 1 and play.column("reversal")[one_sign[1]] == 0
    play.letters("ZZZ")
    compare(play, tmp_path)


# Plain reversals

def test_reversals_lock_and_runs(tmp_path):
    s = model.LogicSettings()
    play = Play()
    play.letters("ZZZZZ" + "B" * 8 + "O" * s.run_turbo + "B" + "O" * (s.run_turbo + 1) + "BBB")
    play.letters("O" * (s.run_loss + 2) + "B" * 10 + "Z" * (s.run_lock + 1) + "B" * 8)
    lock, turbo, count = play.column("lock"), play.column("turbo"), play.column("count")
    first_lock = lock.index(1)
    print(f"lock after edge {first_lock + 1} with count {count[first_lock]}", flush=True)
    assert count[first_lock] == s.lock_count, "lock must come at the sixth reversal"
    assert turbo.index(0) < first_lock
    assert 0 in lock[first_lock:], "a run longer than L must clear lock"
    assert 1 in turbo[turbo.index(0):], "a run longer than G must return turbo"
    compare(play, tmp_path)


# Random streams

@pytest.mark.parametrize("settings", [model.LogicSettings(), SMALL], ids=["defaults", "small"])
def test_random_streams_agree(settings, tmp_path):
    chooser = random.Random(20261221)
    play = Play(settings)
    hi = lo = 0
    while len(play.rows) < 800:
        kind, length = chooser.choice("OZPBR"), chooser.randint(1, 3 * settings.run_lock)
        quiet = chooser.random() < 0.1
        if quiet:
            kind, length, hi, lo = chooser.choice("OZ"), chooser.randint(settings.run_loss, settings.run_loss + 8), 0, 0
        for _ in range(length):
            if chooser.random() < 0.08 and not quiet:
                hi = 1 - hi
            if chooser.random() < 0.08 and not quiet:
                lo = 1 - lo
            if kind == "P":
                cycle = levels("O" if play.quadrant in (0, 2) else "Z")
            elif kind == "R":
                cycle = [chooser.random() < 0.5 for _ in range(SLOTS)]
            else:
                cycle = levels(kind)
            play.cycle(cycle, hi, lo)
    lock = play.column("lock")
    losses = sum(1 for a, b in zip(lock, lock[1:]) if a and not b)
    swaps = len(swap_edges(play))
    print(f"{swaps} swaps, {sum(lock)} locked edges, {losses} losses, {sum(play.column('round_trip'))} round trips",
          flush=True)
    assert swaps > 20 and losses > 3, "the stream must swap, lock and lose lock"
    compare(play, tmp_path)


# The comparison itself

def test_a_changed_rule_is_found(tmp_path):
    play = Play()
    ping_pong(play, 30)
    edge = swap_edges(play)[1]
    rows = list(play.rows)
    rows[edge] = rows[edge][:4] + (0,) + rows[edge][5:]
    play.rows = rows
    with pytest.raises(pytest.fail.Exception, match=f"edge {edge + 1}: lock differ"):
        compare(play, tmp_path)


def test_a_garbled_result_fails(tmp_path, monkeypatch):
    play = Play()
    play.letters("BBBB")
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "", ""))
    with pytest.raises(AssertionError):
        run_rtl(play, tmp_path)
