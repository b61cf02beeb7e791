"""Logic bench: cocotb on Icarus, the RTL closed around the phase-domain model's plant."""

import importlib
import importlib.util
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cowmix import measure, rtl, spice

TOP = "cowmix_top"
CASES = "cowmix.logic_cases"


def results(path: Path) -> dict[str, bool]:
    """Each case's result from cocotb's JUnit file, True when it passed."""
    if not path.is_file():
        raise measure.MeasureError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise measure.MeasureError(f"unreadable results file {path}: {error}") from error
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name or name in outcome:
            raise measure.MeasureError(f"bad or repeated case name {name!r} in {path}")
        if case.find("skipped") is not None:
            raise measure.MeasureError(f"case {name} was skipped")
        outcome[name] = case.find("failure") is None and case.find("error") is None
    if not outcome:
        raise measure.MeasureError(f"no cases in {path}")
    return outcome


def expected_cases() -> list[str]:
    source = (spice.ROOT / "cowmix" / "logic_cases.py").read_text()
    names = []
    lines = source.splitlines()
    for index, line in enumerate(lines[:-1]):
        if line.strip() == "@cocotb.test()":
            names.append(lines[index + 1].split("def ", 1)[1].split("(", 1)[0])
    return names


def run() -> dict[str, float]:
    # Refuse to run without the tools or the model
    if importlib.util.find_spec("cocotb") is None:
        raise spice.SpiceError("cocotb is not installed")
    try:
        importlib.import_module("cowmix.model")
    except ImportError as error:
        raise spice.SpiceError("the phase-domain model cowmix.model is not available") from error
    rtl.tool("iverilog")
    rtl.tool("vvp")
    from cocotb_tools.runner import get_runner

    # Make cowmix importable inside the simulator, which runs in the build folder
    if str(spice.ROOT) not in sys.path:
        sys.path.insert(0, str(spice.ROOT))

    folder = spice.run_folder("logic")
    runner = get_runner("icarus")
    print("logic bench: building", TOP, flush=True)
    try:
        runner.build(sources=rtl.sources(), hdl_toplevel=TOP, build_dir=folder, build_args=["-g2012"],
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
    except SystemExit as error:
        raise spice.SpiceError(f"iverilog failed, see {folder / 'build.log'}") from error
    print("logic bench: running the cases", flush=True)
    try:
        xml = runner.test(test_module=CASES, hdl_toplevel=TOP, build_dir=folder, test_dir=folder,
                          results_xml=str(folder / "results.xml"), seed=1)
    except SystemExit as error:
        raise spice.SpiceError(f"the simulation stopped with {error.code}") from error

    outcome = results(Path(xml))
    missing = [name for name in expected_cases() if name not in outcome]
    for name, passed in outcome.items():
        print(f"case {name}: {'PASS' if passed else 'FAIL'}", flush=True)
    for name in missing:
        print(f"case {name}: FAIL (did not run)", flush=True)
    failures = sum(not passed for passed in outcome.values()) + len(missing)
    return {"failures": float(failures)}
