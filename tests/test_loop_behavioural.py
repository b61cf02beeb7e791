# Loop bench on behavioural views

import os
import pathlib

import pytest

from cowmix import loop, netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ["bias", "clkamp", "dcccp", "qdiv", "mixer", "xor", "outbuf", "pdrx", "cp", "qbd", "cml2cmos", "tspc16"]
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models".replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))

HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.lib {MODELS}/cornerHBT.lib hbt_typ
.option seed=1
.temp 27
.param vdd=2.5
.param vdd_logic=1.2
"""


@pytest.fixture
def behavioural_corner(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join((ROOT / "beh" / f"{name}.sp").read_text() for name in CELLS))
    environment = {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells), "SIGNOFF_DIR": str(tmp_path / "runs"),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "2.5", "SIGNOFF_VDD_LOGIC": "1.2", "SIGNOFF_TEMP": "27",
    }
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    for model in (loop.LOGIC_MODEL, loop.LOGIC_MODEL_LOCKED):
        if not model.is_file():
            pytest.fail(f"build the logic first (make rtl): {model} is missing")
    return tmp_path


def test_loop_locks_on_behavioural_views(behavioural_corner):
    figures = loop.run()
    print(figures)

    assert figures["locked"] == 1
    assert figures["swaps_before_step"] == 1
    assert figures["swaps_after_step"] == 1
    assert figures["crossings"] == 1
    assert 0 < figures["dither_pp_ps"] < 15
    assert 20 < figures["power_mw"] < 40
    assert figures["step_run_locked"] == 1
    assert figures["step_run_swaps_before_step"] == 0
    assert figures["lock_ns"] < loop.ACQUIRE_END_CYCLE / loop.FREQUENCY * 1e9


def test_receiver_load_keeps_its_supply_apart():
    lines = netlist.receiver_load("ckout_p", "ckout_n")

    instances = [line for line in lines if line.startswith("xrx")]
    assert len(instances) == netlist.RECEIVERS
    assert all("vcc_load" in line and "vcc_ip" not in line for line in instances)
