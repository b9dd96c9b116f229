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


def run(raw, deck=CASES / "deck.sp", cells=CASES / "cells.spice", spots=()):
    spot = ["--spot", *spots] if spots else []
    return subprocess.run(
        [sys.executable, "-m", "measure.noise_budget", str(raw), "--deck", str(deck),
         "--cells", str(cells), *spot],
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
        assert found[f"budget_{block}_500mhz"] == pytest.approx(value, abs=1e-4), block
    assert "| CS | 3 | 0.600 | 43.5% |" in result.stdout
    assert result.stdout.startswith("F - 1 by block at 500 MHz\n")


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


# Two spot frequencies in one file

# Split written into the two-spot case: the 500 MHz point of budget_raw.txt, and a 1 GHz point
# rescaled by block with the power gain lowered from 16 to 9
KNOWN_1G = {
    "cs": 0.72, "r_cg": 0.22, "sink": 0.30, "buffers": 0.26,
    "r_cs": 0.10, "cg": 0.09, "other": 0.06, "total": 1.75,
}


def tables(text):
    """Table rows of each heading, keyed by the heading."""
    found = {}
    heading = None
    for line in text.splitlines():
        if line.startswith("F - 1 "):
            heading = line
            found[heading] = []
        elif line.startswith("|"):
            found[heading].append(line)
    return found


@pytest.mark.parametrize("spots", [("500e6", "1e9"), ("1e9", "500e6")])
def test_two_spots_are_split_apart(spots):
    result = run(CASES / "two_spots_raw.txt", spots=spots)

    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for block in KNOWN:
        assert found[f"budget_{block}_500mhz"] == pytest.approx(KNOWN[block], abs=1e-4), block
        assert found[f"budget_{block}_1000mhz"] == pytest.approx(KNOWN_1G[block], abs=1e-4), block
    split = tables(result.stdout)
    assert "| CS | 3 | 0.600 | 43.5% |" in split["F - 1 by block at 500 MHz"]
    assert "| CS | 3 | 0.720 | 41.1% |" in split["F - 1 by block at 1 GHz"]
    assert "| total | 28 | 1.750 | 100% |" in split["F - 1 by block at 1 GHz"]


@pytest.mark.parametrize("spots, first, second", [
    (("500e6", "1e9"), "500mhz", "1000mhz"),
    (("1e9", "500e6"), "1000mhz", "500mhz"),
])
def test_two_spots_print_in_the_order_asked(spots, first, second):
    result = run(CASES / "two_spots_raw.txt", spots=spots)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    headings = [line for line in lines if line.startswith("F - 1 by block at ")]
    assert headings == [f"F - 1 by block at {noise_budget.spot_text(float(spot))}" for spot in spots]
    assert lines[0] == headings[0]

    # Check that each heading is followed by its own figures only
    middle = lines.index(headings[1])
    before = [line.split(" = ")[0] for line in lines[:middle] if " = " in line]
    after = [line.split(" = ")[0] for line in lines[middle:] if " = " in line]
    assert len(before) == len(after) == 10
    assert all(name.endswith(f"_{first}") for name in before)
    assert all(name.endswith(f"_{second}") for name in after)


def test_spot_absent_from_two_spots_fails():
    result = run(CASES / "two_spots_raw.txt", spots=("500e6", "750e6"))

    assert result.returncode == 1
    assert "no point at 7.5e+08 Hz" in result.stderr
    assert "budget_" not in result.stdout
    assert "|" not in result.stdout


@pytest.mark.parametrize("spots, message", [
    (("500e6", "500e6"), "both name their figures 500mhz"),
    (("500e6", "0"), "must be positive"),
])
def test_spots_that_cannot_be_named_fail(spots, message):
    result = run(CASES / "two_spots_raw.txt", spots=spots)

    assert result.returncode == 1
    assert message in result.stderr
    assert "budget_" not in result.stdout


@pytest.mark.parametrize("spot, name, text", [
    (500e6, "500mhz", "500 MHz"),
    (1e9, "1000mhz", "1 GHz"),
    (437.5e6, "437p5mhz", "437.5 MHz"),
    (150e6, "150mhz", "150 MHz"),
])
def test_spot_names(spot, name, text):
    assert noise_budget.spot_name(spot) == name
    assert noise_budget.spot_text(spot) == text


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


# Flat extracted core

# Split written into the extracted case: two fingers a block, pieces of nets, and wires on six nets
EXTRACTED = {
    "cs": 0.50, "r_cg": 0.18, "sink": 0.25, "buffers": 0.11, "r_cs": 0.07, "cg": 0.03,
    "r_gate": 0.0, "wiring": 0.074, "other": 0.045, "total": 1.259,
}
WIRED = {"gcs": 0.030, "ncg": 0.020, "vss": 0.010, "rfin": 0.008, "xcs_nx": 0.004,
         "net_14_15_655": 0.002}


def run_extracted(raw=CASES / "extracted_raw.txt", cells=CASES / "extracted_cells.spice"):
    return run(raw, deck=CASES / "extracted_deck.sp", cells=cells)


def extracted_netlists(cells=CASES / "extracted_cells.spice"):
    top, definitions = noise_budget.read_netlist(CASES / "extracted_deck.sp", title=True)
    _, leaves = noise_budget.read_netlist(cells)
    definitions.update(leaves)
    return top, definitions, set(leaves)


def test_extracted_split():
    result = run_extracted()

    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    for block, value in EXTRACTED.items():
        assert found[f"budget_{block}_500mhz"] == pytest.approx(value, abs=1e-6), block
    for wired, value in WIRED.items():
        assert found[f"budget_wiring_{wired}_500mhz"] == pytest.approx(value, abs=1e-6), wired
    assert not {name for name in found if name.startswith("budget_wiring_")} - {
        f"budget_wiring_{wired}_500mhz" for wired in WIRED} - {"budget_wiring_500mhz"}
    assert "| CS | 2 | 0.500 | 39.7% |" in result.stdout
    assert "| wiring | 7 | 0.074 | 5.9% |" in result.stdout
    assert "| wiring of gcs | 2 | 0.030 | 2.4% |" in result.stdout
    assert "| sink | 3 | 0.250 | 19.9% |" in result.stdout
    assert "| R_G |" not in result.stdout


def test_extracted_unplaced_device_is_named():
    result = run_extracted()

    assert "no rule places xdut.xcore.x16, counted in other" in result.stderr
    assert result.stderr.count("no rule places") == 1


@pytest.mark.parametrize("element, block", [
    ("m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt", "cs"),
    ("m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt", "cs"),
    ("m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8_lvt", "cg"),
    ("m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt", "cg"),
    ("m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8_lvt", "sink"),
    ("m.xdut.xcore.x5.msky130_fd_pr__nfet_01v8_lvt", "sink"),
    ("r.xdut.xcore.x6.x0.rbody", "sink"),
    ("r.xdut.xcore.x7.x0.rhead", "r_cg"),
    ("r.xdut.xcore.x8.x0.rbody", "r_cs"),
    ("m.xdut.xcore.x9.msky130_fd_pr__nfet_01v8_lvt", "other"),
    ("r.xdut.xcore.x10.x0.rbody", "other"),
    ("m.xdut.xcore.x11.msky130_fd_pr__nfet_01v8_lvt", "other"),
    ("m.xdut.xcore.x12.msky130_fd_pr__nfet_01v8_lvt", "buffers"),
    ("m.xdut.xcore.x13.msky130_fd_pr__nfet_01v8_lvt", "buffers"),
    ("m.xdut.xcore.x14.msky130_fd_pr__nfet_01v8_lvt", "buffers"),
    ("r.xdut.xcore.x15.x0.rbody", "other"),
    ("r.xdut.xcore.rw1", "wiring"),
    ("r.xdut.xcore.rw4", "wiring"),
    ("m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8", "other"),
])
def test_extracted_devices_are_placed_by_their_terminals(element, block):
    top, definitions, leaves = extracted_netlists()

    device = noise_budget.locate(element, top, definitions, leaves)
    neighbours = noise_budget.cell_devices(device.cell, definitions)

    assert noise_budget.classify(device, neighbours) == (block, True)


def test_sink_resistor_needs_a_sink_source():
    top, definitions, leaves = extracted_netlists()
    device = noise_budget.locate("r.xdut.xcore.x6.x0.rbody", top, definitions, leaves)
    neighbours = [other for other in noise_budget.cell_devices("aitenna_core", definitions)
                  if other.path not in ("x4", "x5")]

    assert noise_budget.classify(device, neighbours) == ("other", False)


def test_net_drops_the_extracted_piece():
    assert noise_budget.net("gcs__a_314_n48t1") == "gcs"
    assert noise_budget.net("xcs_nx__a_310_n344t0") == "xcs_nx"
    assert noise_budget.net("vss") == "vss"


def test_wire_across_two_nets_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text((CASES / "extracted_cells.spice").read_text().replace(
        "Rw2 vss__label1xt0 vss 0.2", "Rw2 vss__label1xt0 gcs 0.2"))

    result = run_extracted(cells=cells)

    assert result.returncode == 1
    assert "wiring resistor xdut.xcore.rw2 joins nets vss and gcs" in result.stderr
    assert "budget_" not in result.stdout


@pytest.mark.parametrize("old, new, message", [
    ("Rw3 ncg__a_423_n40t0 ncg__a_423_n40n1 4.0", "Rw3 ncg__a_423_n40t0",
     "xdut.xcore.rw3 in aitenna_core has 1 nodes"),
    ("X12 outp__label7xt0 ncg__a_423_n40t3 vdd__label9xt2 outp__label7xt1",
     "X12 outp__label7xt0 ncg__a_423_n40t3 vdd__label9xt2",
     "xdut.xcore.x12 in aitenna_core has 3 nodes"),
    ("Rw6 xcs_nx__a_310_n344t0", "Rw9 xcs_nx__a_310_n344t0", "no 'rw6' in aitenna_core"),
])
def test_garbled_extracted_netlist_fails(tmp_path, old, new, message):
    cells = tmp_path / "cells.spice"
    text = (CASES / "extracted_cells.spice").read_text()
    assert old in text
    cells.write_text(text.replace(old, new))

    result = run_extracted(cells=cells)

    assert result.returncode == 1
    assert message in result.stderr
    assert "budget_" not in result.stdout


def test_missing_extracted_netlist_fails():
    result = run_extracted(cells=CASES / "absent.spice")

    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_wire_left_out_misses_the_total():
    top, definitions, leaves = extracted_netlists()
    row = noise_budget.spot_row(noise_budget.read_raw(CASES / "extracted_raw.txt"), 500e6)

    # Drop the largest wire, so the parts fall short of the input noise
    row = {name: value for name, value in row.items() if not name.startswith("onoise_r.xdut.xcore.rw0")}

    with pytest.raises(MeasureError, match="more than 1% apart"):
        noise_budget.budget(row, top, definitions, leaves)


# Gate resistance in a copy of the leaf netlists

def gate_copy(tmp_path):
    """Leaf netlists with the CS and CG gates behind one ideal resistor each, as make writes them."""
    text = (CASES / "cells.spice").read_text()
    text = text.replace(" nx gcs vss vss ", " nx gcs__fingers vss vss ")
    text = text.replace(" ncg vg_cg rfin vss ", " ncg vg_cg__fingers rfin vss ")
    text = text.replace(".ends aitenna_cs", "Rgate gcs gcs__fingers 1.7\n.ends aitenna_cs")
    text = text.replace(".ends aitenna_cg", "Rgate vg_cg vg_cg__fingers 6.3\n.ends aitenna_cg")
    cells = tmp_path / "cells.spice"
    cells.write_text(text)
    top, definitions = noise_budget.read_netlist(CASES / "deck.sp", title=True)
    _, leaves = noise_budget.read_netlist(cells)
    definitions.update(leaves)
    return top, definitions, set(leaves)


@pytest.mark.parametrize("element, block", [
    ("r.xdut.xcs.rgate", "r_gate"),
    ("r.xdut.xcg.rgate", "r_gate"),
    ("m.xdut.xcs.xm2.msky130_fd_pr__nfet_01v8_lvt", "cs"),
    ("m.xdut.xcg.xm1.msky130_fd_pr__nfet_01v8_lvt", "cg"),
    ("m.xdut.xcs.xm4.msky130_fd_pr__nfet_01v8_lvt", "other"),
])
def test_gate_resistors_are_placed(tmp_path, element, block):
    top, definitions, leaves = gate_copy(tmp_path)

    device = noise_budget.locate(element, top, definitions, leaves)
    neighbours = noise_budget.cell_devices(device.cell, definitions)

    assert noise_budget.classify(device, neighbours) == (block, True)


def test_ideal_resistor_off_the_gate_nets_is_named(tmp_path):
    top, definitions, leaves = gate_copy(tmp_path)
    definitions["aitenna_cs"].elements["rx"] = noise_budget.Element("rx", ["ncs", "vdd"])

    device = noise_budget.locate("r.xdut.xcs.rx", top, definitions, leaves)

    assert noise_budget.classify(device, []) == ("other", False)


# Difference of two runs

def run_compare(base, changed, spots=("500e6", "1e9")):
    return subprocess.run(
        [sys.executable, "-m", "measure.noise_budget", "--compare", str(base), str(changed),
         "--label", "gate resistance", "--spot", *spots],
        cwd=ROOT, capture_output=True, text=True)


def test_difference_of_two_runs(tmp_path):
    base = tmp_path / "base.log"
    changed = tmp_path / "changed.log"
    base.write_text("| total | 149 | 1.078 | 100% |\nbudget_cs_500mhz = 0.4\nbudget_total_500mhz = 1.0\n")
    changed.write_text("budget_total_500mhz = 1.1\n")

    result = run_compare(base, changed, spots=("500e6",))

    assert result.returncode == 0, result.stderr
    assert "| without gate resistance | 1.000 | 3.010 dB |" in result.stdout
    assert "| with gate resistance | 1.100 | 3.222 dB |" in result.stdout
    assert "| gate resistance | +0.100 | +0.212 dB |" in result.stdout


def test_difference_at_each_spot(tmp_path):
    base = tmp_path / "base.log"
    changed = tmp_path / "changed.log"
    base.write_text("budget_total_500mhz = 1.0\nbudget_total_1000mhz = 1.5\n")
    changed.write_text("budget_total_1000mhz = 1.8\nbudget_total_500mhz = 1.1\n")

    result = run_compare(base, changed)

    assert result.returncode == 0, result.stderr
    split = tables(result.stdout)
    assert list(split) == ["F - 1 with and without gate resistance at 500 MHz",
                           "F - 1 with and without gate resistance at 1 GHz"]
    low, high = split.values()
    assert "| without gate resistance | 1.000 | 3.010 dB |" in low
    assert "| gate resistance | +0.100 | +0.212 dB |" in low
    assert "| without gate resistance | 1.500 | 3.979 dB |" in high
    assert "| with gate resistance | 1.800 | 4.472 dB |" in high
    assert "| gate resistance | +0.300 | +0.492 dB |" in high


def test_difference_of_two_split_runs(tmp_path):
    base = tmp_path / "base.log"
    changed = tmp_path / "changed.log"
    base.write_text(run(CASES / "budget_raw.txt", spots=("500e6", "1e9")).stdout)
    changed.write_text(run(CASES / "two_spots_raw.txt", spots=("1e9", "500e6")).stdout)

    result = run_compare(base, changed)

    # Check the 1 GHz point of budget_raw.txt, each density twice its 500 MHz value, so F - 1 = 4 x 1.38
    assert result.returncode == 0, result.stderr
    low, high = tables(result.stdout).values()
    assert "| gate resistance | +0.000 | +0.000 dB |" in low
    assert "| without gate resistance | 5.520 | 8.142 dB |" in high
    assert "| with gate resistance | 1.750 | 4.393 dB |" in high


def test_log_without_a_spot_fails(tmp_path):
    base = tmp_path / "base.log"
    changed = tmp_path / "changed.log"
    base.write_text("budget_total_500mhz = 1.0\nbudget_total_1000mhz = 1.5\n")
    changed.write_text("budget_total_500mhz = 1.1\n")

    result = run_compare(base, changed)

    assert result.returncode == 1
    assert f"{changed}: no split at 1 GHz (no line 'budget_total_1000mhz = ...')" in result.stderr
    assert "|" not in result.stdout
    assert "F - 1" not in result.stdout


@pytest.mark.parametrize("text, message", [
    ("budget_cs_500mhz = 0.4\n", "no split at 500 MHz"),
    ("budget_total = 1.0\n", "no split at 500 MHz"),
    ("budget_total_500mhz = 1.0\nbudget_total_500mhz = 1.0\n", "2 lines 'budget_total_500mhz = ...'"),
    ("budget_total_500mhz = one\n", "holds no number"),
    ("budget_total_500mhz = nan\n", "not a positive number"),
])
def test_garbled_log_fails(tmp_path, text, message):
    base = tmp_path / "base.log"
    changed = tmp_path / "changed.log"
    base.write_text("budget_total_500mhz = 1.0\n")
    changed.write_text(text)

    result = subprocess.run(
        [sys.executable, "-m", "measure.noise_budget", "--compare", str(base), str(changed)],
        cwd=ROOT, capture_output=True, text=True)

    assert result.returncode == 1
    assert message in result.stderr
    assert "|" not in result.stdout


def test_missing_log_fails(tmp_path):
    base = tmp_path / "base.log"
    base.write_text("budget_total_500mhz = 1.0\n")

    assert noise_budget.main(["--compare", str(base), str(tmp_path / "absent.log")]) == 1
