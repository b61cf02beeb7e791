# ngspice runner tests

import os
import pathlib
import shutil

import numpy
import pytest

from cowmix import spice

CASES = pathlib.Path(__file__).parent / "cases"

TT_HEADER = """* tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.option seed=1
.temp 27
.param vdd=2.5
.param vdd_logic=1.2
"""

# The NMOS gate load makes the run fail unless .spiceinit has loaded the PSP model.
RC_DECK = """* RC step through a kit NMOS gate
{header}
vin in 0 pulse(0 {{vdd_logic}} 1n 40p 40p 5n 10n)
r1 in out 1k
c1 out 0 1p
xm1 drain out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vdrain drain 0 {{vdd_logic}}
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran 5p 8n
wrdata rc.txt v(in) v(out) i(vdrain)
meas tran t_out when v(out)=0.6 rise=1
let delay_ps = (t_out - 1.02n) * 1e12
print delay_ps
echo "steps = 50"
.endc
.end
"""

FAKE_NGSPICE = """#!/bin/sh
echo "$(pwd) $*" > arguments.txt
cat "$FAKE_LOG"
exit "${FAKE_STATUS:-0}"
"""


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in spice.OSDI_FILES:
        (osdi / name).write_bytes(b"")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return osdi


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch, fake_kit):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text(FAKE_NGSPICE)
    program.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")

    # Point the fake at a canned log and exit status
    def use(log_text, status=0):
        log = tmp_path / "canned.log"
        log.write_text(log_text)
        monkeypatch.setenv("FAKE_LOG", str(log))
        monkeypatch.setenv("FAKE_STATUS", str(status))

    return use


# Header and cell files

@pytest.mark.parametrize("variable, reader", [
    ("SIGNOFF_HEADER", spice.header_text),
    ("SIGNOFF_NETLIST", spice.cells_text),
])
def test_file_text(tmp_path, monkeypatch, variable, reader):
    path = tmp_path / "file.spice"
    path.write_text(".param vdd=2.5\n")
    monkeypatch.setenv(variable, str(path))
    assert reader() == ".param vdd=2.5\n"


@pytest.mark.parametrize("variable, reader", [
    ("SIGNOFF_HEADER", spice.header_text),
    ("SIGNOFF_NETLIST", spice.cells_text),
])
def test_file_text_errors(tmp_path, monkeypatch, variable, reader):
    monkeypatch.delenv(variable, raising=False)
    with pytest.raises(spice.SpiceError, match="not set"):
        reader()

    monkeypatch.setenv(variable, str(tmp_path / "missing.spice"))
    with pytest.raises(spice.SpiceError, match="cannot read"):
        reader()

    empty = tmp_path / "empty.spice"
    empty.write_text("\n  \n")
    monkeypatch.setenv(variable, str(empty))
    with pytest.raises(spice.SpiceError, match="empty"):
        reader()


# Corner values

def set_corner(monkeypatch, **values):
    defaults = {"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "2.375", "SIGNOFF_VDD_LOGIC": "1.14", "SIGNOFF_TEMP": "100"}
    defaults.update(values)
    for variable, value in defaults.items():
        if value is None:
            monkeypatch.delenv(variable, raising=False)
        else:
            monkeypatch.setenv(variable, value)


def test_corner(monkeypatch):
    set_corner(monkeypatch)
    assert spice.corner() == {"name": "ss_hot", "vcc": 2.375, "vdd": 1.14, "temp": 100.0}


@pytest.mark.parametrize("variable", ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD_LOGIC", "SIGNOFF_TEMP"])
def test_corner_missing(monkeypatch, variable):
    set_corner(monkeypatch, **{variable: None})
    with pytest.raises(spice.SpiceError, match=variable):
        spice.corner()


@pytest.mark.parametrize("variable, value", [
    ("SIGNOFF_VDD", "2.5V"),
    ("SIGNOFF_VDD_LOGIC", "nan"),
    ("SIGNOFF_TEMP", "hot"),
])
def test_corner_unparsable(monkeypatch, variable, value):
    set_corner(monkeypatch, **{variable: value})
    with pytest.raises(spice.SpiceError, match=variable):
        spice.corner()


# Run folders

def test_run_folder_under_signoff_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    folder = spice.run_folder("clkamp")
    assert folder == tmp_path / "clkamp"
    (folder / "old.log").write_text("stale")

    again = spice.run_folder("clkamp")
    assert again == folder
    assert again.is_dir()
    assert list(again.iterdir()) == []


def test_run_folder_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    folder = spice.run_folder("pytest-run-folder")
    try:
        assert folder == spice.ROOT / "build" / "runs" / "pytest-run-folder"
        assert folder.is_dir()
    finally:
        shutil.rmtree(folder)


@pytest.mark.parametrize("name", ["", ".", "..", "../escape", "a/b"])
def test_run_folder_bad_name(tmp_path, monkeypatch, name):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SpiceError):
        spice.run_folder(name)


# Start-up file

def test_write_spiceinit(tmp_path, fake_kit):
    path = spice.write_spiceinit(tmp_path)
    lines = path.read_text().splitlines()
    assert path == tmp_path / ".spiceinit"
    assert lines[:2] == ["set num_threads=1", "set ng_nomodcheck"]
    assert lines[2:] == [f"osdi '{fake_kit / name}'" for name in spice.OSDI_FILES]


def test_write_spiceinit_again_leaves_one_whole_file(tmp_path, fake_kit):
    # Write it twice into one folder, as three loop decks do
    spice.write_spiceinit(tmp_path)
    path = spice.write_spiceinit(tmp_path)
    assert len(path.read_text().splitlines()) == 2 + len(spice.OSDI_FILES)
    assert [item.name for item in tmp_path.glob(".spiceinit*")] == [".spiceinit"]


def test_write_spiceinit_errors(tmp_path, monkeypatch, fake_kit):
    (fake_kit / "r3_cmc.osdi").unlink()
    with pytest.raises(spice.SpiceError, match="r3_cmc.osdi"):
        spice.write_spiceinit(tmp_path)

    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.write_spiceinit(tmp_path)


# Runner against a fake ngspice

def test_run_clean_log(tmp_path, fake_ngspice):
    log_text = (CASES / "figures.log").read_text()
    fake_ngspice(log_text)
    folder = tmp_path / "run"

    log = spice.run("* deck\n.end", folder, name="bench")
    assert log == log_text
    assert (folder / "bench.sp").read_text() == "* deck\n.end\n"
    assert (folder / "bench.log").read_text() == log_text
    assert (folder / ".spiceinit").is_file()
    assert (folder / "arguments.txt").read_text().split() == [str(folder), "-b", "bench.sp"]


@pytest.mark.parametrize("case", [
    "log_no_vector.log",
    "log_measure_failed.log",
])
def test_run_error_in_log(tmp_path, fake_ngspice, case):
    fake_ngspice((CASES / case).read_text())
    with pytest.raises(spice.SpiceError, match="reported an error"):
        spice.run("* deck\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("line", [
    "ERROR: fatal error in ngspice, exit(1)",
    "   Error on line 12 : r1 in out",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"out\"",
    "Warning: simulation interrupted by the user",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
    " .meas tran tbad when v(out)=5 rise=1 failed!",
    "Could not find a valid modelname",
    "warning, can't find model 'nosuchmodel' from line",
    "doAnalyses: iteration limit reached",
])
def test_run_error_line(tmp_path, fake_ngspice, line):
    fake_ngspice(f"Circuit: * deck\n\n{line}\nNo. of Data Rows : 514\n")
    with pytest.raises(spice.SpiceError):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_run_error_prefix_needs_a_word_break(tmp_path, fake_ngspice):
    fake_ngspice("error_ps = 1.5\nerrors_counted = 0\n")
    assert "error_ps" in spice.run("* deck\n.end\n", tmp_path / "run")


@pytest.mark.parametrize("case", ["log_include.log", "log_unknown_subckt.log"])
def test_run_exit_status(tmp_path, fake_ngspice, case):
    fake_ngspice((CASES / case).read_text(), status=1)
    with pytest.raises(spice.SpiceError, match="status 1"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_run_exit_status_with_clean_log(tmp_path, fake_ngspice):
    fake_ngspice("Circuit: * deck\n", status=2)
    with pytest.raises(spice.SpiceError, match="status 2"):
        spice.run("* deck\n.end\n", tmp_path / "run")


def test_run_writes_usage(tmp_path, fake_ngspice):
    fake_ngspice("Circuit: * deck\n")
    spice.run("* deck\n.end\n", tmp_path / "run", name="bench")
    usage = spice.figures((tmp_path / "run" / "bench.usage").read_text())
    assert set(usage) == {"cpu_s", "peak_mb"}
    assert usage["cpu_s"] >= 0 and usage["peak_mb"] > 0


def test_run_together_returns_each_log(tmp_path, fake_ngspice):
    fake_ngspice("Circuit: * deck\n")
    jobs = [("* first\n.end\n", tmp_path / "a", "first"), ("* second\n.end\n", tmp_path / "b", "second")]
    logs = spice.run_together(jobs)
    assert logs == ["Circuit: * deck\n"] * 2
    assert (tmp_path / "a" / "first.usage").is_file()
    assert (tmp_path / "b" / "second.usage").is_file()


@pytest.mark.parametrize("failing", [0, 1], ids=["first", "second"])
def test_run_together_fails_after_both_end(tmp_path, monkeypatch, fake_ngspice, failing):
    fake_ngspice("Circuit: * deck\ndoAnalyses: TRAN:  Timestep too small\n")
    clean = tmp_path / "clean.log"
    clean.write_text("Circuit: * deck\n")

    # Hand the clean log to the job that must pass
    jobs = [("* one\n.end\n", tmp_path / "one", "one"), ("* two\n.end\n", tmp_path / "two", "two")]
    original = spice._start

    def start(deck, folder, name):
        if name != jobs[failing][2]:
            os.environ["FAKE_LOG"], saved = str(clean), os.environ["FAKE_LOG"]
            try:
                return original(deck, folder, name)
            finally:
                os.environ["FAKE_LOG"] = saved
        return original(deck, folder, name)

    monkeypatch.setattr(spice, "_start", start)
    with pytest.raises(spice.SpiceError, match=jobs[failing][2]):
        spice.run_together(jobs)
    for _, folder, name in jobs:
        assert (folder / f"{name}.usage").is_file()


def test_run_without_ngspice(tmp_path, monkeypatch, fake_kit):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run("* deck\n.end\n", tmp_path / "run")


# Tables

def test_read_table():
    table = spice.read_table(CASES / "table_good.txt")
    assert list(table) == ["time", "v(in)", "v(out)"]
    assert all(len(column) == 8 for column in table.values())
    assert table["time"][0] == pytest.approx(1.0e-9)
    assert table["time"][-1] == pytest.approx(1.295e-9)
    assert table["v(in)"][1] == pytest.approx(0.75)
    assert table["v(out)"][-1] == pytest.approx(0.288460215)


@pytest.mark.parametrize("case, message", [
    ("table_missing.txt", "cannot read"),
    ("table_empty.txt", "empty"),
    ("table_header_only.txt", "no rows"),
    ("table_no_header.txt", "no header"),
    ("table_short_header.txt", "3 columns under 2 names"),
    ("table_short_row.txt", "2 columns under 3 names"),
    ("table_text.txt", "not a number"),
    ("table_nan.txt", "NaN"),
    ("table_repeated_time.txt", "repeats"),
])
def test_read_table_errors(case, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.read_table(CASES / case)


# Figures

def test_figures():
    found = spice.figures((CASES / "figures.log").read_text())
    assert found == {
        "t_half": pytest.approx(1.71321e-09),
        "delay_s": pytest.approx(6.932095e-10),
        "swing": pytest.approx(1.177577),
        "icc_ma": pytest.approx(1.25),
    }


def test_figures_last_value_wins():
    assert spice.figures("skew_ps = -10\nskew_ps = 12.5\n") == {"skew_ps": 12.5}


@pytest.mark.parametrize("log", [
    "",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nStack = 0 bytes.\n",
    "swing = failed\n",
])
def test_figures_none(log):
    with pytest.raises(spice.SpiceError, match="no figure"):
        spice.figures(log)


def test_figures_nan():
    with pytest.raises(spice.SpiceError, match="quad_err_deg"):
        spice.figures("icc_ma = 1.2\nquad_err_deg = nan\n")


# Real ngspice run

def test_real_rc_run(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")

    # Write a tt header as signoff does
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    header = tmp_path / "header.spice"
    header.write_text(TT_HEADER.format(models=models))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))

    # Run the deck
    folder = spice.run_folder("rc")
    log = spice.run(RC_DECK.format(header=spice.header_text()), folder, name="rc")
    assert (folder / "rc.log").is_file()
    assert "psp103.osdi" in (folder / ".spiceinit").read_text()

    # Check the delay against 1 ns ln 2, with a few fF of gate load
    found = spice.figures(log)
    assert found["delay_ps"] == pytest.approx(1000 * numpy.log(2), rel=0.01)
    assert found["steps"] == 50

    # Check the table and the NMOS current
    table = spice.read_table(folder / "rc.txt")
    assert list(table) == ["time", "v(in)", "v(out)", "i(vdrain)"]
    time, out, drain = table["time"], table["v(out)"], table["i(vdrain)"]
    assert time[0] == 0 and time[-1] == pytest.approx(8e-9)
    assert out.max() == pytest.approx(1.2 * (1 - numpy.exp(-4.98)), rel=0.01)
    assert abs(numpy.interp(0.5e-9, time, drain)) < 1e-6
    assert abs(numpy.interp(5.5e-9, time, drain)) > 1e-5


# Behavioural clock source

CLOCK_PERIOD = 1 / 2.4e9
CLOCK_DELAY = 300e-12
CLOCK_SHIFT = -CLOCK_PERIOD / 12
SHIFT_CYCLE = 40


def clock_deck(steps):
    from cowmix import netlist

    lines = netlist.clock_source("ck", "a", "b", CLOCK_PERIOD, CLOCK_DELAY, 2.5, 2.2, steps)
    step = netlist.transient(CLOCK_PERIOD, 60 * CLOCK_PERIOD)
    control = netlist.table_run("ck.txt", "v(a) v(b)")
    return "\n".join(["* clock source", *lines, "c1 a 0 10f", "c2 b 0 10f", *step, ".control", *control, ".endc", ".end"])


def test_real_clock_source_edges_and_shift(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    from cowmix import measure

    folder = tmp_path / "clock"
    spice.run(clock_deck(((SHIFT_CYCLE, CLOCK_SHIFT),)), folder, "ck")
    table = spice.read_table(folder / "ck.txt")
    rising = measure.edges(table["time"], table["v(a)"], table["v(b)"], +1)
    falling = measure.edges(table["time"], table["v(a)"], table["v(b)"], -1)

    # Rising edges cross half way up their 40 ps ramp, one period apart, and step early once
    expected = CLOCK_DELAY + 20e-12 + CLOCK_PERIOD * numpy.arange(len(rising))
    expected[SHIFT_CYCLE:] += CLOCK_SHIFT
    assert len(rising) >= 55
    assert rising == pytest.approx(expected, abs=1e-12)
    intervals = numpy.diff(rising)
    assert numpy.count_nonzero(numpy.abs(intervals - CLOCK_PERIOD) > 1e-12) == 1

    # Falling edges half a period after each rising edge
    later = falling[falling > rising[0]][: len(rising) - 1]
    assert later - rising[: len(later)] == pytest.approx(CLOCK_PERIOD / 2, abs=1e-12)


def test_clock_source_rejects_a_shift_with_no_low_time():
    from cowmix import netlist

    with pytest.raises(spice.SpiceError, match="low time"):
        netlist.clock_source("ck", "a", "b", CLOCK_PERIOD, CLOCK_DELAY, 2.5, 2.2, ((10, -CLOCK_PERIOD / 2),))


@pytest.mark.parametrize("frequency, step", [(2.4e9, 6e-12), (1.6e9, 6e-12), (12e9, 1 / 12e9 / 50)])
def test_transient_step_cap(frequency, step):
    from cowmix import netlist

    line = netlist.transient(1 / frequency, 1e-6)[0]
    fields = line.split()
    assert fields[0] == ".tran" and fields[-1] == "uic"
    assert float(fields[1]) == pytest.approx(step, rel=1e-3)
    assert float(fields[4]) == pytest.approx(step, rel=1e-3)
