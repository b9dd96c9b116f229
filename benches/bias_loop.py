#!/usr/bin/env python3
"""Loop gain of the aitenna_bias constant-gm core."""

import argparse
import os
import re
import subprocess
import sys

GATE_NET = "ng"
SOURCE_NET = "ns"
START = "1k"
STOP = "10G"


def fail(message):
    print(f"bias_loop: {message}", file=sys.stderr)
    sys.exit(1)


def read_lines(path, depth=0):
    if depth > 8:
        fail(f"includes nested too deep at {path}")
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            match = re.match(r"\.include\s+\"?([^\"\s]+)\"?", line, re.IGNORECASE)
            if match:
                target = os.path.join(os.path.dirname(path), match.group(1))
                lines += read_lines(target, depth + 1)
            else:
                lines.append(line)
    return lines


def read_cell(path, cell):
    lines = read_lines(path)

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)

    starts = [i for i, line in enumerate(joined)
              if re.match(rf"\.subckt\s+{cell}\s", line, re.IGNORECASE)]
    if len(starts) != 1:
        fail(f"found {len(starts)} definitions of .subckt {cell} in {path}")
    begin = starts[0]
    for end in range(begin + 1, len(joined)):
        if re.match(r"\.ends\b", joined[end], re.IGNORECASE):
            return joined[begin:end + 1]
    fail(f".subckt {cell} has no .ends in {path}")


def on_net(node, net):
    """Whether a node belongs to a schematic net, also as an extracted piece (xbias_ng__a_12t3)."""
    return re.search(rf"(^|_){net}(__|$)", node) is not None


def break_loop(body, cell):
    """Move the gates of the degenerated side (gate on ng, source on ns) onto loop_in.

    The cut is found by connection, so it holds for the leaf and for an extracted netlist,
    whose devices are renumbered and split into fingers.
    """
    devices = [(i, line.split()) for i, line in enumerate(body[1:-1], 1)
               if line.split() and line.split()[0][0].upper() in "XM" and len(line.split()) > 5]
    cut = [(i, fields) for i, fields in devices
           if on_net(fields[2], GATE_NET) and on_net(fields[3], SOURCE_NET)]
    if not cut:
        fail(f"no device in {cell} has its gate on {GATE_NET} and its source on {SOURCE_NET}")
    others = [fields for i, fields in devices
              if on_net(fields[2], GATE_NET) and not on_net(fields[3], SOURCE_NET)]
    if not others:
        fail(f"net {GATE_NET} at the cut reaches no other gate in {cell}")
    drain, gate, source = cut[0][1][1], cut[0][1][2], cut[0][1][3]
    if on_net(drain, GATE_NET):
        fail(f"the cut device is diode-connected on {gate}, the loop can't be broken at its gate")

    header = body[0].split()
    if any("loop_in" in line.split() for line in body):
        fail("net name loop_in is already taken")
    if gate in header:
        fail(f"net {gate} is a port of {cell}")
    broken = list(body)
    for i, fields in cut:
        fields = list(fields)
        fields[2] = "loop_in"
        broken[i] = " ".join(fields)
    broken[0] = " ".join([header[0], f"{cell}_loop"] + header[2:] + [gate, "loop_in"])
    print(f"bias_loop: {len(cut)} devices with their gates on loop_in", flush=True)
    return broken, drain, source


def write_deck(path, header, netlist, broken, drain, source, cell):
    vdd = os.environ["SIGNOFF_VDD"]
    deck = f"""aitenna_bias core loop gain
.include {header}
.include {netlist}
{chr(10).join(broken)}

* voltage injection copy
vddv vddv 0 {vdd}
xv vddv v_cg v_sink v_cs v_casc v_buf vddv 0 v_ret v_in {cell}_loop
vprobe_v v_in v_ret dc 0 ac 1

* current injection copy
vddi vddi 0 {vdd}
xi vddi i_cg i_sink i_cs i_casc i_buf vddi 0 i_ret i_in {cell}_loop
vprobe_i i_in i_ret dc 0 ac 0
iprobe_i 0 i_in dc 0 ac 1

* start from the running state
.nodeset v(v_ret)=0.7 v(i_ret)=0.7 v(xv.{drain})=0.7 v(xi.{drain})=0.7

.control
set num_threads=1
op
let core_v = v(xv.{source})
let core_i = v(xi.{source})
echo "core source voltage: $&core_v $&core_i"
ac dec 40 {START} {STOP}

* Middlebrook double injection
let tv = -v(v_ret) / v(v_in)
let iy = i(vprobe_i)
let ti = iy / (1 - iy)
let tneg = (tv * ti - 1) / (tv + ti + 2)
let tpos_db = db(-tneg)
let peak = vecmax(tpos_db)
let low = tpos_db[0]
echo "loop gain at {START}: $&low"
echo "loop gain peak: $&peak"
.endc
.end
"""
    with open(path, "w") as handle:
        handle.write(deck)


def main():
    parser = argparse.ArgumentParser(description="positive loop gain of the constant-gm core")
    parser.add_argument("--cell", default="aitenna_bias", help="the bias cell in $SIGNOFF_NETLIST")
    cell = parser.parse_args().cell
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    netlist = os.environ["SIGNOFF_NETLIST"]
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    workdir = os.environ["SIGNOFF_DIR"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # build the probed netlist
    print(f"bias_loop: corner {corner}, cutting {cell} at the gates on {GATE_NET} over {SOURCE_NET} in {netlist}", flush=True)
    body = read_cell(netlist, cell)
    broken, drain, source = break_loop(body, cell)
    deck = os.path.join(workdir, "bias_loop.sp")
    write_deck(deck, header, os.path.abspath(netlist), broken, drain, source, cell)
    print(f"bias_loop: probe at {GATE_NET}, deck {deck}", flush=True)

    # run ngspice
    log = os.path.join(workdir, "bias_loop.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=workdir,
                                stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}, see {log}")
    if re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        fail(f"ngspice reported an error, see {log}")

    # check that the core runs
    match = re.search(r"core source voltage: (\S+) (\S+)", text)
    if not match:
        fail(f"no operating point in {log}")
    core = [float(value) for value in match.groups()]
    print(f"bias_loop: core source at {core[0] * 1e3:.1f} mV and {core[1] * 1e3:.1f} mV", flush=True)
    if min(core) < 0.02:
        fail("the core sits in its zero-current state")

    # read the peak
    low = re.search(r"loop gain at \S+: (\S+)", text)
    peak = re.search(r"loop gain peak: (\S+)", text)
    if not (low and peak):
        fail(f"no loop gain in {log}")
    try:
        low_db, peak_db = float(low.group(1)), float(peak.group(1))
    except ValueError:
        fail(f"loop gain unreadable in {log}")
    print(f"bias_loop: {low_db:.2f} dB at {START}Hz", flush=True)
    print(f"loop_gain_db = {peak_db:.3f}")


if __name__ == "__main__":
    main()
