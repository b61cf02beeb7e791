# ngspice runner

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# Scan the log for these lines, because most ngspice failures still exit with status 0.
ERROR_START = re.compile(r"^\s*error\b", re.IGNORECASE)
ERROR_TEXTS = (
    "simulation interrupted",
    "doanalyses",
    "timestep too small",
    "no such vector",
    "is not available or has zero length",
    "failed!",
    "could not find",
    "can't find model",
)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
FIGURE = re.compile(
    r"^\s*([A-Za-z_][\w.]*)\s*=\s*(" + NUMBER + r")"
    r"(?:\s+[A-Za-z_]\w*\s*=\s*(?:" + NUMBER + r"))*\s*$",
    re.IGNORECASE,
)


class SpiceError(Exception):
    pass


def _environment(variable):
    value = os.environ.get(variable, "").strip()
    if not value:
        raise SpiceError(f"{variable} is not set")
    return value


def _file_text(variable):
    path = pathlib.Path(_environment(variable))
    try:
        text = path.read_text()
    except OSError as exc:
        raise SpiceError(f"{variable}: cannot read {path}: {exc.strerror}") from exc
    if not text.strip():
        raise SpiceError(f"{variable}: {path} is empty")
    return text


def header_text() -> str:
    return _file_text("SIGNOFF_HEADER")


def cells_text() -> str:
    return _file_text("SIGNOFF_NETLIST")


def _number(variable):
    value = _environment(variable)
    try:
        number = float(value)
    except ValueError:
        raise SpiceError(f"{variable} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise SpiceError(f"{variable} is not a finite number: {value!r}")
    return number


def corner() -> dict:
    # Signoff calls the 2.5 V supply vdd and the 1.2 V supply vdd_logic, while the cells call them vcc and vdd.
    return {
        "name": _environment("SIGNOFF_CORNER"),
        "vcc": _number("SIGNOFF_VDD"),
        "vdd": _number("SIGNOFF_VDD_LOGIC"),
        "temp": _number("SIGNOFF_TEMP"),
    }


def run_folder(name: str) -> pathlib.Path:
    # Check the name before anything is deleted
    if not name or name in (".", "..") or "/" in name or "\\" in name:
        raise SpiceError(f"bad run folder name {name!r}")

    base = os.environ.get("SIGNOFF_DIR", "").strip()
    parent = pathlib.Path(base) if base else ROOT / "build" / "runs"
    folder = parent / name
    if folder.is_symlink() or folder.is_file():
        folder.unlink()
    elif folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def write_spiceinit(folder):
    kit = pathlib.Path(_environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI_FILES:
        path = kit / name
        if not path.is_file():
            raise SpiceError(f"missing OSDI model {path}")
        lines.append(f"osdi '{path}'")

    # Replace the file whole, because the loop starts three decks in one folder
    # and an ngspice that reads a half-written file loads no OSDI models.
    path = pathlib.Path(folder) / ".spiceinit"
    handle, partial = tempfile.mkstemp(prefix=".spiceinit.", dir=path.parent)
    with os.fdopen(handle, "w") as stream:
        stream.write("\n".join(lines) + "\n")
    os.replace(partial, path)
    return path


def _error_line(log):
    for line in log.splitlines():
        lower = line.lower()
        if ERROR_START.match(line) or any(text in lower for text in ERROR_TEXTS):
            return line.strip()
    return None


def _usage_text(seconds, megabytes):
    return f"{seconds:.1f} s of CPU, {megabytes:.0f} MB peak"


def _start(deck: str, folder, name: str):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"

    # Write the deck and start-up file
    deck_path.write_text(deck if deck.endswith("\n") else deck + "\n")
    write_spiceinit(folder)

    # Start ngspice in the folder
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    with open(log_path, "w") as log_file:
        try:
            process = subprocess.Popen(
                [program, "-b", deck_path.name],
                cwd=folder,
                stdin=subprocess.DEVNULL,
                stdout=log_file,
                stderr=subprocess.STDOUT,
            )
        except OSError as exc:
            raise SpiceError(f"cannot start ngspice: {exc.strerror}") from exc
    return process, deck_path, log_path


def _finish(process, deck_path, log_path) -> str:
    # Reap the process with its own CPU time and peak memory
    _, code, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(code)
    status = process.returncode
    seconds = usage.ru_utime + usage.ru_stime
    megabytes = usage.ru_maxrss / 1024
    deck_path.with_suffix(".usage").write_text(f"cpu_s = {seconds:.2f}\npeak_mb = {megabytes:.1f}\n")
    print(f"{deck_path.stem}: {_usage_text(seconds, megabytes)}", file=sys.stderr)

    # Check the exit status and the log
    log = log_path.read_text(errors="replace")
    line = _error_line(log)
    if status != 0:
        detail = f": {line}" if line else ""
        raise SpiceError(f"ngspice exited with status {status} on {deck_path}{detail} (log {log_path})")
    if line:
        raise SpiceError(f"ngspice reported an error on {deck_path}: {line} (log {log_path})")
    return log


def run(deck: str, folder, name: str = "run", steps_limit: int | None = None) -> str:
    # steps_limit is kept for the callers and not applied. A run is bounded by the stop time of its deck.
    return _finish(*_start(deck, folder, name))


def run_together(jobs) -> list[str]:
    """Run (deck, folder, name) jobs as parallel ngspice processes and return their logs.

    Every job is waited for before the first failure is raised, so no process outlives the call.
    """
    started, logs, failures = [], [], []
    try:
        for deck, folder, name in jobs:
            started.append(_start(deck, folder, name))
    finally:
        for job in started:
            try:
                logs.append(_finish(*job))
            except SpiceError as error:
                failures.append(error)
    if failures:
        raise failures[0]
    return logs


def read_table(path) -> dict[str, numpy.ndarray]:
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise SpiceError(f"cannot read table {path}: {exc.strerror}") from exc
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise SpiceError(f"table {path} is empty")

    # Check the header of vector names
    names = lines[0][1]
    try:
        [float(name) for name in names]
    except ValueError:
        pass
    else:
        raise SpiceError(f"table {path} has no header line (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise SpiceError(f"table {path} repeats a vector name in {names} (set wr_singlescale)")
    if len(lines) < 2:
        raise SpiceError(f"table {path} has a header and no rows")

    # Read the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise SpiceError(f"table {path} line {number}: {len(fields)} columns under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise SpiceError(f"table {path} line {number}: not a number in {fields}") from None
    data = numpy.array(rows, dtype=float)
    if not numpy.isfinite(data).all():
        raise SpiceError(f"table {path} holds NaN or infinite values")
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def figures(log: str) -> dict[str, float]:
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise SpiceError(f"figure {name} is not a number: {line.strip()}")
        found[name] = value
    if not found:
        raise SpiceError("no figure (name = number) in the log")
    return found
