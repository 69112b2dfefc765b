#!/usr/bin/env python3
"""Operating point and headroom of the receiver."""

import collections
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

Device = collections.namedtuple("Device", "name cell kind drain gate source role")
Finger = collections.namedtuple("Finger", "name kind drain gate source model size")

# devices read at the dark point
# A stacked device's margin is printed and judged against the stack budget, a
# reported one's is printed only, and of a current device only the sum of its
# fingers' drain currents is read.
DEVICES = [Device(*row) for row in [
    # device, cell, kind, drain, gate, source, role
    ("load", "tia_core", "pfet", "vc", "vbp", "vdd", "stacked"),
    ("sink", "tia_core", "nfet", "fs", "vbn", "vss", "stacked"),
    ("cascode", "tia_core", "nfet", "vc", "vbc", "nc", "stacked"),
    ("input", "tia_core", "nfet", "nc", "in", "vss", "stacked"),
    ("level_shift", "tia_core", "pfet", "out", "vbls", "vdd", "current"),
    ("input_sink", "tia_core", "nfet", "in", "vgl", "vss", "reported"),
    ("mlsb", "bias_tree", "pfet", "vbls", "vbls", "vdd", "stacked"),
    ("mn1c", "bias_tree", "nfet", "pm", "iref", "n1c", "stacked"),
    ("mn2c", "bias_tree", "nfet", "vbls", "iref", "n2c", "stacked"),
    ("mn3c", "bias_tree", "nfet", "vbp", "iref", "n3c", "stacked"),
    ("master", "bias_tree", "nfet", "nr", "iref", "vss", "current"),
    ("copy1", "bias_tree", "nfet", "n1c", "iref", "vss", "current"),
    ("copy2", "bias_tree", "nfet", "n2c", "iref", "vss", "current"),
    ("copy3", "bias_tree", "nfet", "n3c", "iref", "vss", "current"),
]]
ROLES = ("stacked", "reported", "current")

# DAC input switch, read in test mode at code 15
SWITCH = Device("switch", "test_dac", "nfet", "dac_out", "test_en", "iout", "reported")

# instances of the cells in the bench
PATHS = {"tia_core": "xrx.xcore", "bias_tree": "xrx.xbias", "test_dac": "xrx.xdac"}

FET_MODEL = re.compile(r"^sky130_fd_pr__([np]fet)_\w+$")
PARAMETER = re.compile(r"""\s([a-z_]\w*)\s*=\s*('[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{}=]+)""")
FIGURE = re.compile(r"^\s*(\w+) = (\S+)\s*$")

# ngspice messages that void an operating point
FAILURES = [re.compile(pattern, re.MULTILINE) for pattern in (
    r"^\s*Error", r"Transient op started", r"simulation\(s\) aborted", r"iteration limit reached",
    r"is not available", r"no such (device|vector|variable)")]


# split a netlist into logical lines with their first line numbers
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+"):
            if not lines:
                raise MeasureError(f"line {number}: a continuation with no line to continue")
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number, raw])
    return lines


# read one element line of a cell, giving a Finger for a MOSFET and None otherwise
def read_element(number, line):
    lower = line.strip().lower()
    words = lower.split()
    first = words[0]
    if first == ".param":
        return None
    if first[0] in "crld":
        if len(words) < 4:
            raise MeasureError(f"line {number}: cannot read '{line.strip()}'")
        return None
    if first[0] != "x":
        raise MeasureError(f"line {number}: cannot read '{line.strip()}'")

    # Parameters go first, since an xschem expression holds spaces in quotes.
    bare = PARAMETER.sub(" ", " " + lower)
    if re.search(r"""['"{}=]""", bare):
        raise MeasureError(f"line {number}: cannot read the parameters of '{line.strip()}'")
    words = bare.split()
    match = FET_MODEL.match(words[-1]) if len(words) > 1 else None
    if not match:
        if len(words) < 2:
            raise MeasureError(f"line {number}: cannot read '{line.strip()}'")
        return None
    if len(words) != 6:
        raise MeasureError(f"line {number}: a MOSFET needs drain, gate, source and body in '{line.strip()}'")
    parameters = dict(PARAMETER.findall(" " + lower))
    size = tuple(parameters.get(key, "").strip("'\"") for key in ("w", "l", "nf"))
    return Finger(words[0], match.group(1), words[1], words[2], words[3], words[5], size)


# read the MOSFETs of the named cells
def read_cells(text, names):
    cells, current = {}, None
    for number, line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            if current is not None:
                raise MeasureError(f"line {number}: a subcircuit inside {current}")
            if len(words) < 2:
                raise MeasureError(f"line {number}: a subcircuit with no name")
            name = words[1].lower()
            if name in names:
                if name in cells:
                    raise MeasureError(f"line {number}: a second subcircuit {name}")
                cells[name], current = [], name
        elif first == ".ends":
            current = None
        elif current is not None:
            finger = read_element(number, line)
            if finger:
                cells[current].append(finger)
    if current is not None:
        raise MeasureError(f"subcircuit {current} has no .ends")
    missing = sorted(set(names) - set(cells))
    if missing:
        raise MeasureError(f"no subcircuit {', '.join(missing)} in the netlist")
    return cells


# find every finger of a device by its terminals, the drawn orientation first
# A finger drawn with drain and source swapped gets the sign -1, which its V_ds
# carries in the margin.
def find_fingers(cells, device):
    forward, reverse = [], []
    for finger in cells[device.cell]:
        if finger.kind != device.kind or finger.gate != device.gate:
            continue
        if (finger.drain, finger.source) == (device.drain, device.source):
            forward.append((finger, 1))
        elif (finger.drain, finger.source) == (device.source, device.drain):
            reverse.append((finger, -1))
    fingers = forward + reverse
    if not fingers:
        raise MeasureError(f"no {device.kind} in {device.cell} with drain {device.drain}, gate {device.gate} "
                           f"and source {device.source} ({device.name})")
    sizes = sorted({finger.size for finger, _ in fingers})
    if len(sizes) > 1:
        raise MeasureError(f"the fingers of {device.name} differ in size: {sizes}")
    return fingers


# name the vector of one finger's quantity
def vector(device, finger, quantity):
    return f"@m.{PATHS[device.cell]}.{finger.name}.m{finger.model}[{quantity}]"


# list the names and vectors that read one device at one point
def quantities(point, device, fingers):
    if device.role not in ROLES:
        raise MeasureError(f"{device.name} has the unknown role {device.role}")
    if device.role == "current":
        return [(f"{point}_{device.name}_id{index}", vector(device, finger, "id"))
                for index, (finger, _) in enumerate(fingers)]
    finger, _ = fingers[0]
    return [(f"{point}_{device.name}_vds", vector(device, finger, "vds")),
            (f"{point}_{device.name}_vdsat", vector(device, finger, "vdsat"))]


# write the control lines for one device at one point
def read_lines(point, device, fingers):
    names = quantities(point, device, fingers)
    lets = [f"let {name} = {source}" for name, source in names]
    return lets + [f"print {name}" for name, _ in names]


BENCH = """* operating point and headroom
.include {header}
.include {netlist}
.include {root}/benches/lib/fixture.spice
.include {root}/netlist/tundra_rx.spice

* supply and reference
vsupply source 0 {{vdd}}
rsupply source vdd 1
xreference vdd iref reference

* dc photocurrent and package
ipd vdd junction 0
xpd vdd anode junction photodiode
xpackage anode in 0 package

* receiver with mode and code sources
vtest test_en 0 0
vstrobe cmp_strobe 0 0
vcode code 0 0
xrx in out iref code code code code test_en cmp_strobe above_hi above_lo vdd 0 tundra_rx
cload out 0 0.2p
.csparam supply = {{vdd}}

.control
set num_threads=1
set numdgt=12

* solve the dark point in normal mode
* Old plots are destroyed before each op, so that a vector is read only from
* an operating point that converged.
destroy all
op
let dark_vin = v(in)
let dark_vout = v(out)
let dark_vc = v(xrx.vc)
let dark_vbls = v(xrx.vbls)
let dark_supply = -i(vsupply)
print dark_vin
print dark_vout
print dark_vc
print dark_vbls
print dark_supply
{dark}

* add 1 uA of photocurrent for the forward gain
destroy all
alter ipd dc = 1u
op
let lit_vin = v(in)
let lit_vout = v(out)
print lit_vin
print lit_vout
alter ipd dc = 0

* switch the DAC on at code 15
destroy all
alter vtest dc = $&supply
alter vcode dc = $&supply
op
{test}
.endc
.end
"""


# write the deck for the fingers found
def write_deck(path, header, netlist, found):
    dark = [line for device in DEVICES for line in read_lines("dark", device, found[device.name])]
    test = read_lines("test", SWITCH, found[SWITCH.name])
    with open(path, "w") as handle:
        handle.write(BENCH.format(header=header, netlist=netlist, root=ROOT, dark="\n".join(dark), test="\n".join(test)))


# read the values that the deck printed, refusing a failed run
def read_values(log, expected):
    for pattern in FAILURES:
        match = pattern.search(log)
        if match:
            end = log.find("\n", match.end())
            line = log[log.rfind("\n", 0, match.start()) + 1:end if end >= 0 else len(log)]
            raise MeasureError(f"ngspice: {line.strip()}")
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, text = match.groups()
        if name in values:
            raise MeasureError(f"ngspice printed {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"ngspice printed {name} as '{text}'")
        if not math.isfinite(value):
            raise MeasureError(f"ngspice printed {name} as {text}")
        values[name] = value
    missing = [name for name in expected if name not in values]
    if missing:
        raise MeasureError(f"ngspice printed no {', '.join(missing[:3])}" + (" and more" if len(missing) > 3 else ""))
    return values


# list the names that the deck prints
def expected_names(found):
    names = ["dark_vin", "dark_vout", "dark_vc", "dark_vbls", "dark_supply", "lit_vin", "lit_vout"]
    for point, devices in (("dark", DEVICES), ("test", [SWITCH])):
        for device in devices:
            names += [name for name, _ in quantities(point, device, found[device.name])]
    return names


# take the margin above V_dsat in mV, with V_ds turned to the device's own drain
# The model gives V_ds and V_dsat of a PMOS as positive, so this is V_sd - |V_dsat| there.
def margin_mv(vds, vdsat, sign):
    if vdsat <= 0:
        raise MeasureError(f"V_dsat of {vdsat} V is not positive")
    return (sign * vds - vdsat) * 1e3


# pick the least margin of the stacked devices
def worst_margin_mv(margins, devices):
    stacked = [margins[device.name] for device in devices if device.role == "stacked"]
    if not stacked:
        raise MeasureError("no stacked device to judge")
    return min(stacked)


# find the largest error of the mirror copies against the master, in percent
def copy_error_pct(master, copies):
    if master <= 0:
        raise MeasureError(f"the master carries {master} A")
    if not copies:
        raise MeasureError("no mirror copy")
    return 100 * max(abs(copy - master) for copy in copies) / master


# take the forward gain from the dark and lit points
def forward_gain(vin_dark, vout_dark, vin_lit, vout_lit):
    step = vin_lit - vin_dark
    if abs(step) <= 1e-6:
        raise MeasureError(f"the input moved by {step} V under 1 uA")
    return -(vout_lit - vout_dark) / step


# work out the report's figures, in the order printed
def figures(values, found):
    def margin(point, device):
        sign = found[device.name][0][1]
        return margin_mv(values[f"{point}_{device.name}_vds"], values[f"{point}_{device.name}_vdsat"], sign)

    # A swapped finger reports its drain current with the drawn finger's sign,
    # so the fingers add as printed.
    def current(device):
        return sum(values[f"dark_{device.name}_id{index}"] for index in range(len(found[device.name])))

    margins = {device.name: margin("dark", device) for device in DEVICES if device.role != "current"}
    devices = {device.name: device for device in DEVICES}
    copies = [current(devices[name]) for name in ("copy1", "copy2", "copy3")]
    switch_sign = found[SWITCH.name][0][1]
    report = [("vin_mv", values["dark_vin"] * 1e3), ("vout_mv", values["dark_vout"] * 1e3),
              ("vc_mv", values["dark_vc"] * 1e3), ("supply_ma", values["dark_supply"] * 1e3)]
    report += [(f"{name}_margin_mv", value) for name, value in margins.items()]
    report += [("worst_margin_mv", worst_margin_mv(margins, DEVICES)),
               ("copy_error_pct", copy_error_pct(current(devices["master"]), copies)),
               ("vbls_mv", values["dark_vbls"] * 1e3),
               ("level_shift_ua", current(devices["level_shift"]) * 1e6),
               ("a0", forward_gain(values["dark_vin"], values["dark_vout"], values["lit_vin"], values["lit_vout"])),
               ("switch_margin_mv", margin("test", SWITCH)),
               ("switch_vds_mv", switch_sign * values["test_switch_vds"] * 1e3)]
    return report


def main():
    folder = os.environ["SIGNOFF_DIR"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # find one finger of each device by its terminals
    print("op: finding the devices", flush=True)
    with open(netlist) as handle:
        cells = read_cells(handle.read(), sorted(PATHS))
    found = {device.name: find_fingers(cells, device) for device in DEVICES + [SWITCH]}
    for device in DEVICES + [SWITCH]:
        fingers = found[device.name]
        print(f"op: {device.name} is {len(fingers)} finger(s), read at {fingers[0][0].name}", flush=True)

    # run the three operating points
    deck = os.path.join(folder, "op.sp")
    write_deck(deck, os.environ["SIGNOFF_HEADER"], netlist, found)
    print("op: running ngspice", flush=True)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "op.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise MeasureError(f"ngspice exited with {result.returncode}, see op.log")

    # print the figures once all are read
    report = figures(read_values(log, expected_names(found)), found)
    for name, value in report:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"op: {error}", file=sys.stderr)
        sys.exit(1)
