"""Logic RTL tests on Icarus and Yosys."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
CASES = ROOT / "tests" / "cases"
BENCHES = sorted(CASES.glob("*.sv"))
LATCH_CELLS = "t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$_SR_*"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def liberty():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root or not (Path(pdk_root) / LIBERTY).is_file():
        pytest.fail("the kit's standard-cell Liberty file is not found under $PDK_ROOT")
    return Path(pdk_root) / LIBERTY


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd):
    print("running:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    print(result.stdout, result.stderr, sep="\n", flush=True)
    return result


def test_rtl_present():
    names = {path.stem for path in RTL}
    expected = {"pd_capture", "phase_fsm", "gear", "lock_detect", "cowmix_logic", "dcc_monitor", "bist", "regs",
                "cowmix_top", "cowmix_cosim", "cowmix_cosim_host"}
    assert expected <= names, f"missing RTL: {sorted(expected - names)}"
    assert len(BENCHES) >= 9, "logic benches are missing"


@pytest.mark.parametrize("top", ["cowmix_cosim", "cowmix_cosim_host"])
def test_rtl_compiles(top, tmp_path):
    result = run([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", tmp_path / f"{top}.vvp", *RTL], ROOT)
    assert result.returncode == 0, f"iverilog failed on {top}"
    assert "warning" not in (result.stdout + result.stderr).lower(), "iverilog warned"


@pytest.mark.parametrize("bench", BENCHES, ids=[path.stem for path in BENCHES])
def test_bench(bench, tmp_path):
    compiled = tmp_path / f"{bench.stem}.vvp"
    result = run([tool("iverilog"), "-g2012", "-I", CASES, "-s", "tb", "-o", compiled, *RTL, bench], ROOT)
    assert result.returncode == 0, f"iverilog failed on {bench.name}"

    result = run([tool("vvp"), "-n", compiled], tmp_path)
    assert result.returncode == 0, f"vvp returned {result.returncode}"
    lines = result.stdout.splitlines()
    failures = [line for line in lines if line.startswith(("ERROR", "FAIL"))]
    assert not failures, "\n".join(failures)
    assert f"PASS {bench.stem}" in lines, "no pass line"


@pytest.mark.parametrize("reader", ["read_slang", "read_verilog -sv"])
def test_synthesis_without_latches(reader, tmp_path):
    files = " ".join(str(path) for path in RTL)
    top = "--top cowmix_top " if reader == "read_slang" else ""
    script = (f"{reader} {top}{files}; synth -top cowmix_top; stat; "
              f"check -assert; select -assert-none {LATCH_CELLS}; select -assert-min 40 t:*DFF*")
    result = run([tool("yosys"), "-l", tmp_path / "yosys.log", "-p", script], ROOT)
    assert result.returncode == 0, "yosys failed or found a latch"
    log = (tmp_path / "yosys.log").read_text()
    assert "Latch inferred" not in log
    assert "logic loop" not in log
    assert "cowmix_top" in log


def test_flops_map_to_kit_cells(tmp_path):
    files = " ".join(str(path) for path in RTL)
    cells = liberty()
    script = (f"read_slang --top cowmix_top {files}; synth -top cowmix_top; "
              f"dfflibmap -liberty {cells}; abc -liberty {cells}; opt_clean; "
              f"stat -liberty {cells}; select -assert-none t:$_*")
    result = run([tool("yosys"), "-p", script], ROOT)
    assert result.returncode == 0, "a flop or gate is left without a kit cell"


def test_step_run_logic_starts_in_lock_in_quadrant_1(tmp_path):
    compiled = tmp_path / "start_locked.vvp"
    wrapper = ROOT / "benches" / "cosim_locked.sv"
    bench = CASES / "cosim" / "start_locked.sv"
    result = run([tool("iverilog"), "-g2012", "-s", "tb", "-o", compiled, *RTL, wrapper, bench], ROOT)
    assert result.returncode == 0, "iverilog failed on the locked-start wrapper"

    result = run([tool("vvp"), "-n", compiled], tmp_path)
    assert result.returncode == 0, f"vvp returned {result.returncode}"
    lines = result.stdout.splitlines()
    failures = [line for line in lines if line.startswith(("ERROR", "FAIL"))]
    assert not failures, "\n".join(failures)
    assert "PASS start_locked" in lines, "no pass line"
