#!/usr/bin/env python3
"""OpenROAD flow of the self-test sequencer."""

import math
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
CONFIG = os.path.join(FLOW_DIR, "config.mk")
SDC = os.path.join(FLOW_DIR, "constraint.sdc")
DESIGN = "selftest_seq"
PLATFORM = "sky130hd"
VARIANT = "base"
CORES = 2
DERATE_PCT = 5

# stages of the stock flow, by make target
STAGES = [
    ("synthesis", "synth"),
    ("floorplan", "floorplan"),
    ("placement", "place"),
    ("clock tree", "cts"),
    ("routing", "route"),
    ("final", "finish"),
]

# corners, timed one at a time
CORNERS = ("slow", "fast")

# The flow writes one SPEF, extracted by OpenRCX with the kit's nominal rules,
# and both corners are timed with it.
STA_SCRIPT = """\
read_db {{{odb}}}
read_liberty {{{liberty}}}
read_spef {{{spef}}}
set ::clock_tree_built 1
read_sdc {{{sdc}}}
read_spef {{{spef}}}
set_timing_derate -early {early} -cell_delay
set_timing_derate -early {early} -net_delay
set_timing_derate -late {late} -cell_delay
set_timing_derate -late {late} -net_delay
set_propagated_clock [all_clocks]
write_sdc -no_timestamp {{{written_sdc}}}
puts "constraint check"
check_setup -verbose
puts "constraint check done"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


# count the records of a detailed-route DRC report
# An empty report means a clean route. Every record must carry its box, so a
# cut or foreign file is refused rather than read as fewer violations.
def count_drc_violations(text):
    count, boxed = 0, True
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if not boxed:
                raise FlowError("DRC report has a violation without a box")
            count, boxed = count + 1, False
        elif line.startswith((" ", "\t")) and count > 0:
            if re.match(r"\s*bbox = \(.*\) - \(.*\) on Layer \S+", line):
                boxed = True
        else:
            raise FlowError(f"DRC report has an unknown line: {line.strip()[:60]}")
    if not boxed:
        raise FlowError("DRC report has a violation without a box")
    return count


# take the detailed router's last count of violations from its log
def last_route_count(text):
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("route log has no count of violations")
    return int(counts[-1])


# count the nets of an antenna report
# Each record opens with the net's name, and its indented lines must mark at
# least one ratio as violated.
def count_antenna_nets(text):
    count, marked = 0, 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if re.match(r"Net: \S+\s*$", line):
            if count != marked:
                raise FlowError("antenna report has a net with no violated ratio")
            count += 1
        elif line.startswith((" ", "\t")) and count > 0:
            if "(VIOLATED)" in line and marked < count:
                marked += 1
        else:
            raise FlowError(f"antenna report has an unknown line: {line.strip()[:60]}")
    if count != marked:
        raise FlowError("antenna report has a net with no violated ratio")
    return count


# take the antenna checker's last count of violating nets from the route log
def last_antenna_count(text):
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not counts:
        raise FlowError("route log has no antenna count")
    return int(counts[-1])


# join a report with its log, which must agree
def violations(drc_report, antenna_report, route_log):
    drc = count_drc_violations(drc_report)
    if drc != last_route_count(route_log):
        raise FlowError(f"DRC report holds {drc} violations, the route log {last_route_count(route_log)}")
    antenna = count_antenna_nets(antenna_report)
    if antenna != last_antenna_count(route_log):
        raise FlowError(f"antenna report holds {antenna} nets, the route log {last_antenna_count(route_log)}")
    return drc + antenna


# list what OpenSTA's check of the constraints found
def constraint_problems(text):
    match = re.search(r"^constraint check\n(.*?)^constraint check done$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise FlowError("timing log has no constraint check")
    return [line.strip() for line in match.group(1).splitlines() if line.strip()]


# read the worst setup and hold slack from OpenSTA's report
def worst_slacks(text):
    found = {}
    for side, value in re.findall(r"^worst slack (max|min) (\S+)\s*$", text, re.MULTILINE):
        key = "setup" if side == "max" else "hold"
        if key in found:
            raise FlowError(f"timing log has two worst {key} slacks")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"worst {key} slack is not a number: {value}") from None
        if not math.isfinite(slack) or abs(slack) > 1e6:
            raise FlowError(f"worst {key} slack of {value} has no constrained path behind it")
        found[key] = slack
    for key in ("setup", "hold"):
        if key not in found:
            raise FlowError(f"timing log has no worst {key} slack")
    return found


# read the derate back from the constraints that OpenSTA wrote
# Lines without a delay type cover both cell and net delays.
def derate_pct(text):
    factors = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        try:
            factor = float(words[-1])
        except ValueError:
            raise FlowError(f"derate is not a number: {line.strip()}") from None
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        if "-cell_check" in words and not kinds:
            continue
        for side in sides or ["early", "late"]:
            for kind in kinds or ["cell_delay", "net_delay"]:
                factors[side, kind] = factor
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            if (side, kind) not in factors:
                raise FlowError(f"no {side} derate on {kind.replace('_', ' ')}s")
    early = {round((1 - factors["early", kind]) * 100, 6) for kind in ("cell_delay", "net_delay")}
    late = {round((factors["late", kind] - 1) * 100, 6) for kind in ("cell_delay", "net_delay")}
    if len(early | late) != 1:
        raise FlowError(f"derates differ: early {sorted(early)} %, late {sorted(late)} %")
    return early.pop()


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "flow")
    return os.path.join(ROOT, "build", "flow")


def make_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    return [
        "make", "-f", os.path.join(flow_home, "Makefile"),
        f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}",
        f"NUM_CORES={CORES}", *targets,
    ]


def tool_environment():
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment["OMP_NUM_THREADS"] = str(CORES)
    return environment


# run a tool into its own log, and stop on a failure
def run_logged(command, log_path, cwd, what):
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=cwd, stdout=log, stderr=subprocess.STDOUT,
                                env=tool_environment())
    text = read_text(log_path)
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{what} failed (exit {result.returncode}), see {log_path}\n{tail}")
    return text


# ask the flow which Liberty file each corner uses
def corner_libraries(work):
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    text = run_logged(make_command(work, *names), os.path.join(work, "corners.log"), work, "corner query")
    libraries = {}
    for corner in CORNERS:
        match = re.search(rf"^{corner.upper()}_LIB_FILES: (.+)$", text, re.MULTILINE)
        files = match.group(1).split() if match else []
        if len(files) != 1 or not os.path.isfile(files[0]):
            raise FlowError(f"corner {corner} needs exactly one Liberty file, the flow gives {files}")
        libraries[corner] = files[0]
    return libraries


def time_corner(work, results, corner, liberty):
    script = os.path.join(work, f"sta_{corner}.tcl")
    written_sdc = os.path.join(work, f"sta_{corner}.sdc")
    if os.path.exists(written_sdc):
        os.remove(written_sdc)
    with open(script, "w") as handle:
        handle.write(STA_SCRIPT.format(
            odb=os.path.join(results, "6_final.odb"),
            spef=os.path.join(results, "6_final.spef"),
            liberty=liberty, sdc=SDC, written_sdc=written_sdc,
            early=f"{1 - DERATE_PCT / 100:.4f}", late=f"{1 + DERATE_PCT / 100:.4f}"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), script]
    text = run_logged(command, os.path.join(work, f"sta_{corner}.log"), work, f"timing at {corner}")
    errors = [line for line in text.splitlines() if line.startswith("[ERROR") or line.startswith("Error")]
    if errors:
        raise FlowError(f"timing at {corner}: {errors[0]}")
    problems = constraint_problems(text)
    if problems:
        raise FlowError(f"constraints at {corner}: {problems[0]}")
    slacks = worst_slacks(text)
    applied = derate_pct(read_text(written_sdc))
    if abs(applied - DERATE_PCT) > 1e-6:
        raise FlowError(f"timing at {corner} ran with a {applied} % derate, not {DERATE_PCT} %")
    return slacks, applied


def main():
    start = time.time()
    work = work_folder()
    folders = [os.path.join(work, kind, PLATFORM, DESIGN, VARIANT) for kind in ("logs", "objects", "reports", "results")]
    logs, _, reports, results = folders

    # clear the last run
    for folder in folders:
        shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(work, exist_ok=True)
    print(f"flow: work folder {work}", flush=True)

    # run the stock flow
    for label, target in STAGES:
        print(f"flow: {label}", flush=True)
        run_logged(make_command(work, target), os.path.join(work, f"make_{target}.log"), work, label)
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)) or os.path.getsize(os.path.join(results, name)) == 0:
            raise FlowError(f"the flow wrote no {name}")

    # count routing and antenna violations
    print("flow: violations", flush=True)
    count = violations(read_text(os.path.join(reports, "5_route_drc.rpt")),
                       read_text(os.path.join(reports, "drt_antennas.log")),
                       read_text(os.path.join(logs, "5_2_route.log")))

    # time each corner alone
    libraries = corner_libraries(work)
    figures = {}
    for corner in CORNERS:
        print(f"flow: timing at {corner} ({os.path.basename(libraries[corner])})", flush=True)
        slacks, applied = time_corner(work, results, corner, libraries[corner])
        figures[corner] = slacks
    print(f"flow: done in {time.time() - start:.0f} s", flush=True)

    print(f"violations = {count}")
    print(f"derate_pct = {applied:g}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {figures[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[corner]['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)
