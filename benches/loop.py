#!/usr/bin/env python3
"""Loop gain of the core and replica amplifiers with a Tian probe at M1's gate."""

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, loop_gain, loop_margin, read_wrdata  # noqa: E402

# amplifier cells and their input nodes
PROBED = {"tia_core": "in", "tia_replica": "iin"}


# split a netlist into logical lines, joining continuations
def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


# move the gate of the grounded input device onto a probe node
def insert_probe(text, cell, node):
    output, inside, moved = [], False, 0
    for line in logical_lines(text):
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", cell]:
            inside = True
        elif inside and lower[:1] == [".ends"]:
            if moved == 0:
                raise MeasureError(f"{cell} has no nfet with its gate on {node} and its source on vss")
            output.append(f"vloop {node}_loop {node} dc 0 ac 0")
            output.append(f"iloop vss {node}_loop dc 0 ac 0")
            inside = False
        elif inside and len(words) > 5 and lower[0][0] in "xm":
            model = next((word for word in lower[5:] if "fet" in word), "")
            if "nfet" in model and lower[2] == node and "vss" in (lower[1], lower[3]):
                words[2] = f"{node}_loop"
                line = " ".join(words)
                moved += 1
        output.append(line)
    if moved == 0:
        raise MeasureError(f"no subcircuit {cell} in the netlist")
    return "\n".join(output) + "\n"


BENCH = """* loop gain probes
.include {header}
.include {netlist}
.include {root}/benches/lib/fixture.spice
.include {root}/netlist/tundra_rx.spice

* supply and reference
vsupply source 0 {{vdd}}
rsupply source vdd 1
xreference vdd iref reference

* receiver in normal mode with photodiode and package
ipd vdd junction dc 0
xpd vdd anode junction photodiode
xpackage anode in 0 package
vnormal normal 0 0
xrx in out iref normal normal normal normal normal normal above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p

* second receiver in test mode at code 0, for the replicas
xreference_test vdd iref_test reference
ipd_test vdd junction_test dc 0
xpd_test vdd anode_test junction_test photodiode
xpackage_test anode_test in_test 0 package
vtest test_en 0 {{vdd}}
xrx_test in_test out_test iref_test normal normal normal normal test_en normal above_hi_test above_lo_test vdd 0 tundra_rx
cload_test out_test 0 0.2p

.control
set num_threads=1
{runs}
.endc
.end
"""

RUN = """
* probe {name}
alter @v.{path}.vloop[acmag]=1
ac dec 40 1meg 20g
wrdata {name}_voltage.dat v({path}.{node}_loop) v({ret})
alter @v.{path}.vloop[acmag]=0
alter @i.{path}.iloop[acmag]=1
ac dec 40 1meg 20g
wrdata {name}_current.dat i(v.{path}.vloop)
alter @i.{path}.iloop[acmag]=0
"""

# name, instance path, input node inside the cell, the same node seen from outside
PROBES = [("core", "xrx.xcore", "in", "in"),
          ("replica_hi", "xrx_test.xreplica_hi", "iin", "xrx_test.ihi"),
          ("replica_lo", "xrx_test.xreplica_lo", "iin", "xrx_test.ilo")]


# loop gain of one probe from its two data files, with its frequencies
def probe_gain(folder, name):
    voltage = read_wrdata(os.path.join(folder, f"{name}_voltage.dat"), 6)
    current = read_wrdata(os.path.join(folder, f"{name}_current.dat"), 3)
    if len(voltage) != len(current) or numpy_any_differs(voltage[:, 0], current[:, 0]):
        raise MeasureError(f"the two runs of {name} have different frequencies")
    gain = loop_gain(voltage[:, 1] + 1j * voltage[:, 2], voltage[:, 4] + 1j * voltage[:, 5],
                     current[:, 1] + 1j * current[:, 2])
    return voltage[:, 0], gain


# margin of one probe from its two data files
def probe_margin(folder, name):
    return loop_margin(*probe_gain(folder, name))


def numpy_any_differs(first, second):
    return any(abs(a - b) > 1e-6 * abs(a) for a, b in zip(first, second))


# write the netlist that signoff simulates with a probe at each node
def write_probed(folder, probes):
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    for cell, node in probes:
        text = insert_probe(text, cell, node)
    probed = os.path.join(folder, "cells_probed.spice")
    with open(probed, "w") as handle:
        handle.write(text)
    return probed


# run a deck in the run folder and keep its log
def run_deck(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"{name}: running ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise MeasureError(f"ngspice failed, see {name}.log")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

    # write the probed netlist
    print("loop: inserting probes", flush=True)
    probed = write_probed(folder, PROBED.items())

    # run the six ac sweeps
    runs = "".join(RUN.format(name=name, path=path, node=node, ret=ret) for name, path, node, ret in PROBES)
    run_deck(folder, "loop", BENCH.format(header=os.environ["SIGNOFF_HEADER"], netlist=probed, root=root, runs=runs))

    # judge each loop
    margins = {name: probe_margin(folder, name) for name, _, _, _ in PROBES}
    core = margins["core"]
    print(f"a0 = {core['a0']:.3f}")
    print(f"crossover_mhz = {core['crossover_hz'] / 1e6:.2f}")
    print(f"pm_deg = {core['pm_deg']:.2f}")
    for name in ("replica_hi", "replica_lo"):
        print(f"{name}_pm_deg = {margins[name]['pm_deg']:.2f}")
    print(f"replica_pm_deg = {min(margins['replica_hi']['pm_deg'], margins['replica_lo']['pm_deg']):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
