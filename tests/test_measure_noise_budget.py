# Noise budget tests

import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure import noise_budget

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "noise_budget"

# Split written into the case, with unit counts unlike the landed design's
KNOWN = {
    "cs": 0.60, "r_cg": 0.20, "sink": 0.24, "buffers": 0.16,
    "r_cs": 0.09, "cg": 0.04, "other": 0.05, "total": 1.38,
}


def run(raw, deck=CASES / "deck.sp", cells=CASES / "cells.spice"):
    return subprocess.run(
        [sys.executable, "-m", "measure.noise_budget", str(raw), "--deck", str(deck),
         "--cells", str(cells)],
        cwd=ROOT, capture_output=True, text=True)


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


def netlists():
    top, definitions = noise_budget.read_netlist(CASES / "deck.sp", title=True)
    _, leaves = noise_budget.read_netlist(CASES / "cells.spice")
    definitions.update(leaves)
    return top, definitions, set(leaves)


def test_known_split():
    result = run(CASES / "budget_raw.txt")

    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for block, value in KNOWN.items():
        assert found[f"budget_{block}"] == pytest.approx(value, abs=1e-4), block
    assert "| CS | 3 | 0.600 | 43.5% |" in result.stdout


def test_unplaced_device_is_named():
    result = run(CASES / "budget_raw.txt")

    assert "no rule places xdut.xcg.xr5, counted in other" in result.stderr
    assert "xdut.xcs.xr1" not in result.stderr


@pytest.mark.parametrize("element, cell, block", [
    ("m.xdut.xcs.xm2.msky130_fd_pr__nfet_01v8_lvt", "aitenna_cs", "cs"),
    ("m.xdut.xcs.xm4.msky130_fd_pr__nfet_01v8_lvt", "aitenna_cs", "other"),
    ("r.xdut.xcs.xr1.x0.rbody", "aitenna_cs", "other"),
    ("r.xdut.xcs.xr3.x0.rhead", "aitenna_cs", "r_cs"),
    ("r.xdut.xcg.xr2.x0.rbody", "aitenna_cg", "r_cg"),
    ("m.xdut.xcg.xm1.msky130_fd_pr__nfet_01v8_lvt", "aitenna_cg", "cg"),
    ("m.xdut.xcg.xm4.msky130_fd_pr__nfet_01v8_lvt", "aitenna_cg", "sink"),
    ("r.xdut.xcg.xr4.x0.rbody", "aitenna_cg", "sink"),
    ("m.xdut.xbufn.xm3.msky130_fd_pr__nfet_01v8_lvt", "aitenna_buffer", "buffers"),
    ("m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8", "aitenna_bias", "other"),
    ("r.xsource.rbond", "aitenna_source", "other"),
    ("m.xloadp.xswitch.msky130_fd_pr__nfet_01v8", "aitenna_mixer_input", "other"),
])
def test_devices_are_placed_by_their_terminals(element, cell, block):
    top, definitions, leaves = netlists()

    device = noise_budget.locate(element, top, definitions, leaves)
    neighbours = noise_budget.cell_devices(device.cell, definitions) if device.leaf else []

    assert device.cell == cell
    assert noise_budget.classify(device, neighbours) == (block, True)


def test_generators_are_not_counted_twice():
    row = {"onoise.m.x1.mn": 3.0, "onoise.m.x1.mn.id": 2.0, "onoise_r.x2.x0.rbody": 1.0,
           "onoise_r.x2.x0.rbody_thermal": 1.0, "onoise_spectrum": 5.0, "inoise_spectrum": 1.0}

    assert noise_budget.device_totals(row) == {"m.x1.mn": 3.0, "r.x2.x0.rbody": 1.0}


def test_missing_file_fails():
    result = run(CASES / "absent_raw.txt")

    assert result.returncode == 1
    assert "no such file" in result.stderr
    assert "budget_" not in result.stdout


def test_missing_netlist_fails():
    result = run(CASES / "budget_raw.txt", cells=CASES / "absent.spice")

    assert result.returncode == 1
    assert "no such file" in result.stderr


@pytest.mark.parametrize("name, message", [
    ("garbled_raw.txt", "'4.0e-9.5' of onoise_r.xsource.rbond is not a number"),
    ("truncated_raw.txt", "numbers where 2 points of 4 variables need 10"),
])
def test_garbled_file_fails(name, message):
    result = run(CASES / name)

    assert result.returncode == 1
    assert message in result.stderr
    assert "budget_" not in result.stdout


def test_parts_that_miss_the_total_fail():
    top, definitions, leaves = netlists()
    row = noise_budget.spot_row(noise_budget.read_raw(CASES / "budget_raw.txt"), 500e6)

    # Drop one CS unit, so the parts fall short of the input noise
    row = {name: value for name, value in row.items() if ".xcs.xm3." not in name}

    with pytest.raises(MeasureError, match="more than 1% apart"):
        noise_budget.budget(row, top, definitions, leaves)


def test_device_absent_from_the_netlist_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "deck.sp").read_text().replace("xloadn outn", "xloadq outn"))

    result = run(CASES / "budget_raw.txt", deck=deck)

    assert result.returncode == 1
    assert "no 'xloadn' in the top level" in result.stderr


def test_spot_must_be_in_the_file():
    columns = noise_budget.read_raw(CASES / "budget_raw.txt")

    with pytest.raises(MeasureError, match="no point at 7.5e"):
        noise_budget.spot_row(columns, 750e6)


def test_device_below_a_leaf_subcircuit_is_named(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "cells.spice").read_text().replace(
        "XM3 out vb vss vss sky130_fd_pr__nfet_01v8_lvt l=0.25 w=80 nf=16 mult=1 m=1",
        "XU1 out vb vss aitenna_sink_unit") + (
        ".subckt aitenna_sink_unit out vb vss\n"
        "XM1 out vb vss vss sky130_fd_pr__nfet_01v8_lvt l=0.25 w=80 nf=16\n"
        ".ends aitenna_sink_unit\n"))
    top, definitions = noise_budget.read_netlist(CASES / "deck.sp", title=True)
    _, leaves = noise_budget.read_netlist(cells)
    definitions.update(leaves)
    leaves = set(leaves) - {"aitenna_sink_unit"}

    device = noise_budget.locate("m.xdut.xbufp.xu1.xm1.msky130_fd_pr__nfet_01v8_lvt",
                                 top, definitions, leaves)

    assert device.path == "xdut.xbufp.xu1.xm1"
    assert noise_budget.classify(device, []) == ("other", False)
