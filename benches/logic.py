#!/usr/bin/env python3
"""Sequencer bench and reset test."""

import os
import re
import subprocess
import sys
import threading

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join("build", "logic", "obj", "selftest_bench")
BENCH_SOURCES = ["rtl/selftest_seq.sv", "model/tundra_rx_model.sv", "benches/logic/selftest_bench.sv"]
RESET_SOURCES = ["rtl/selftest_seq.sv", "benches/logic/reset_test.sv"]
BENCH_TIMEOUT_S = 120
ICARUS_TIMEOUT_S = 60

FIGURE = re.compile(r"^\s*[A-Za-z_]\w*\s*=")
CHECK = re.compile(r"^check .* (ok|FAILED)( .*)?$")


class BenchError(Exception):
    pass


# run a program, echo its lines as they come and keep them in a log
# Figure lines are held back, so that each figure is printed once, after it
# has been read.
def run(command, folder, log_name, timeout_s):
    log_path = os.path.join(folder, log_name)
    lines = []
    try:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, text=True, errors="replace")
    except OSError as error:
        raise BenchError(f"cannot start {command[0]}: {error.strerror}") from None
    timed_out = threading.Event()

    def stop():
        timed_out.set()
        process.kill()

    timer = threading.Timer(timeout_s, stop)
    timer.start()
    try:
        with open(log_path, "w") as log:
            for line in process.stdout:
                log.write(line)
                line = line.rstrip("\n")
                lines.append(line)
                if not FIGURE.match(line):
                    print(line, flush=True)
        returncode = process.wait()
    finally:
        timer.cancel()
    if timed_out.is_set():
        raise BenchError(f"{os.path.basename(command[0])} ran out of its {timeout_s} s; see {log_path}")
    if returncode != 0:
        raise BenchError(f"{os.path.basename(command[0])} exited with {returncode}; see {log_path}")
    return lines


# read a figure that must be printed exactly once as a whole number
def figure(lines, name, log_name):
    found = [line for line in lines if re.match(rf"^\s*{name}\s*=", line)]
    if len(found) != 1:
        raise BenchError(f"{log_name} has {len(found)} lines for {name}, not one")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", found[0])
    if not match:
        raise BenchError(f"cannot read {name} in {log_name}: {found[0]!r}")
    return int(match[1])


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic")
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(ROOT, BENCH)
    if not os.access(binary, os.X_OK):
        raise BenchError(f"no bench binary at {binary}; run make logic")
    for source in BENCH_SOURCES:
        if os.path.getmtime(os.path.join(ROOT, source)) > os.path.getmtime(binary):
            print(f"logic: note: {BENCH} is older than {source}; run make logic", file=sys.stderr, flush=True)

    # run the sequencer bench
    print("logic: sequencer bench on the model", flush=True)
    lines = run([binary], folder, "selftest_bench.log", BENCH_TIMEOUT_S)
    failures = figure(lines, "failures", "selftest_bench.log")
    checks = figure(lines, "checks", "selftest_bench.log")
    results = [match[1] for match in map(CHECK.match, lines) if match]
    if checks == 0:
        raise BenchError("the sequencer bench ran no checks")
    if len(results) != checks or results.count("FAILED") != failures:
        raise BenchError(f"the sequencer bench printed {len(results)} checks with {results.count('FAILED')} failed, "
                         f"but counted {checks} with {failures} failed")

    # run the reset test
    print("logic: reset test of the sequencer", flush=True)
    sources = [os.path.join(ROOT, source) for source in RESET_SOURCES]
    run(["iverilog", "-g2012", "-o", "reset_test.vvp", *sources], folder, "iverilog.log", ICARUS_TIMEOUT_S)
    lines = run(["vvp", "-n", "reset_test.vvp"], folder, "reset_test.log", ICARUS_TIMEOUT_S)
    reset_unknown = figure(lines, "reset_unknown", "reset_test.log")

    # print the figures
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    print(f"reset_unknown = {reset_unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
