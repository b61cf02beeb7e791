"""Icarus compile and run of the logic RTL."""

import re
import shutil
import subprocess
from pathlib import Path

from cowmix import measure, spice

RTL_DIR = spice.ROOT / "rtl"
TIMEOUT_S = 300


def sources() -> list[Path]:
    files = sorted(RTL_DIR.glob("*.sv"))
    if not files:
        raise spice.SpiceError(f"no RTL in {RTL_DIR}")
    return files


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise spice.SpiceError(f"{name} is not on PATH")
    return path


def execute(command: list, folder: Path, log_name: str) -> str:
    """Run one tool, keep its log, and fail on a non-zero exit or a time-out."""
    print("running:", " ".join(str(part) for part in command), flush=True)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise spice.SpiceError(f"{Path(command[0]).name} timed out after {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (folder / log_name).write_text(log)
    if result.returncode != 0:
        raise spice.SpiceError(f"{Path(command[0]).name} exited with {result.returncode}, see {folder / log_name}")
    return log


def compile_top(top: str, extra: list[Path], folder: Path) -> Path:
    output = folder / f"{top}.vvp"
    execute([tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", output, *sources(), *extra], folder, "iverilog.log")
    return output


def figure(log: str, name: str) -> int:
    """The one integer printed as 'name = N' in a log."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise measure.MeasureError(f"expected one line '{name} = N', found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise measure.MeasureError(f"{name} is not a count: {values[0]!r}")
    return int(values[0])
