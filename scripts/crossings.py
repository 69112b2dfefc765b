#!/usr/bin/env python3
# tundra-rx crossings run

import datetime
import json
import math
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"
LIMITS = ROOT / "signoff" / "tundra.limits.toml"
TABLE = ROOT / "doc" / "crossings_table.rst"
OUTPUT = ROOT / "build" / "crossings"
SIGNOFF_RUNS = ROOT / "build" / "signoff"

# Two simulations at a time share the machine with other work. Every ngspice
# run is single-threaded already.
JOBS = 2

# list the benches, longest first
BENCHES = ["selftest", "ac", "loop", "noise", "dc", "op", "dac"]

# list the table columns
COLUMNS = [
    ("ac", "zt_dbohm"),
    ("ac", "bw_mhz"),
    ("ac", "peaking_db"),
    ("loop", "pm_deg"),
    ("loop", "replica_pm_deg"),
    ("noise", "in_rms_na"),
    ("dc", "nonlin_pct"),
    ("dac", "err_pct"),
    ("selftest", "pass"),
    ("op", "load_margin_mv"),
    ("op", "worst_margin_mv"),
    ("op", "a0"),
]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})(?:\.\.({NUMBER}))?$", re.IGNORECASE)

print_lock = threading.Lock()


def report(text):
    with print_lock:
        print(text, flush=True)


# read the crossings
def read_crossings():
    with open(ROOT / CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config.get("corner", [])]
    if not corners:
        raise SystemExit(f"crossings: {CONFIG} lists no corners")
    return corners


# read the rows that judge a crossing
# Rows held to typical corners alone stay out, because a crossing is never typical.
def read_rows():
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    process = {corner["name"]: corner.get("process") for corner in limits.get("corner", [])}
    rows = []
    for spec in limits.get("spec", []):
        bench, _, figure = spec["figure"].partition(".")
        if bench not in BENCHES:
            continue
        corners = spec.get("corners")
        if corners and all(process.get(name) == "tt" for name in corners):
            continue
        rows.append({
            "name": spec["name"],
            "bench": bench,
            "figure": figure,
            "min": spec.get("min"),
            "max": spec.get("max"),
            "stretch": spec.get("stretch", False),
        })
    return rows


# parse the figure line of one run
def parse_figures(bench, corner, stdout):
    prefix = f"{bench} {corner}: "
    lines = [line for line in stdout.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise ValueError(f"expected one figure line, found {len(lines)}")
    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            raise ValueError(f"cannot parse '{item}'")
        name, low, high = match.groups()
        figures[name] = {"text": f"{low}..{high}" if high else low,
                         "low": float(low), "high": float(high if high else low)}
    return figures


# run one bench at one crossing and keep a copy of its folder
def run_bench(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    stdout, stderr, code = result.stdout, result.stderr, result.returncode
    seconds = time.monotonic() - start

    keep = OUTPUT / "runs" / corner
    keep.mkdir(parents=True, exist_ok=True)
    (keep / f"{bench}.log").write_text(f"$ {' '.join(command)}\n{stdout}{stderr}")
    source = SIGNOFF_RUNS / f"crossings.sim.{bench}"
    if source.is_dir():
        shutil.copytree(source, keep / bench, dirs_exist_ok=True)

    if code != 0:
        return None, f"signoff exited with {code}", seconds
    try:
        return parse_figures(bench, corner, stdout), None, seconds
    except ValueError as error:
        return None, str(error), seconds


# share the runs between workers, one run of a bench at a time
def run_all(corners):
    pending = [(bench, corner) for bench in BENCHES for corner in corners]
    total = len(pending)
    busy = set()
    condition = threading.Condition()
    results = {}
    finished = [0]

    def take():
        with condition:
            while pending:
                for index, (bench, _) in enumerate(pending):
                    if bench not in busy:
                        busy.add(bench)
                        return pending.pop(index)
                condition.wait()
            return None

    def work():
        while (job := take()) is not None:
            bench, corner = job
            figures, error, seconds = run_bench(bench, corner)
            with condition:
                results[job] = (figures, error)
                finished[0] += 1
                count = finished[0]
                busy.discard(bench)
                condition.notify_all()
            status = f"FAILED: {error}" if error else "done"
            report(f"[{count:2d}/{total}] {bench} {corner} {status} ({seconds:.1f} s)")

    workers = [threading.Thread(target=work) for _ in range(JOBS)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    return results


# judge one figure against its rows
def judge(value, rows):
    misses = []
    for row in rows:
        if row["min"] is not None and value["low"] < row["min"]:
            misses.append(row)
        elif row["max"] is not None and value["high"] > row["max"]:
            misses.append(row)
    return misses


def limit_text(rows):
    if not rows:
        return "no row"
    parts = []
    for row in rows:
        if row["min"] is not None and row["max"] is not None:
            parts.append(f"{row['min']:g} to {row['max']:g}")
        elif row["min"] is not None:
            parts.append(f"min {row['min']:g}")
        else:
            parts.append(f"max {row['max']:g}")
    return ", ".join(parts)


def git_describe():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise SystemExit(f"crossings: git describe failed: {result.stderr.strip()}")
    return result.stdout.strip()


# fill the table and collect misses and failures
def build_table(corners, rows, results, date, describe):
    failures, misses, record = [], [], {}
    body = []
    for corner in corners:
        cells = [corner]
        record[corner] = {}
        for bench, figure in COLUMNS:
            figures, error = results[(bench, corner)]
            if error:
                cells.append("run failed")
                continue
            value = figures.get(figure)
            if value is None:
                failures.append(f"{bench} {corner}: {figure} was not printed")
                cells.append("missing")
                continue
            record[corner][f"{bench}.{figure}"] = value["text"]
            if not (math.isfinite(value["low"]) and math.isfinite(value["high"])):
                failures.append(f"{bench} {corner}: {figure} = {value['text']} is not finite")
                cells.append(f"{value['text']} (not finite)")
                continue
            missed = judge(value, [row for row in rows if (row["bench"], row["figure"]) == (bench, figure)])
            for row in missed:
                misses.append((corner, row, value["text"]))
            cells.append(f"**{value['text']} miss**" if missed else value["text"])
        body.append(cells)

    # judge rows whose figure has no column
    for row in rows:
        if (row["bench"], row["figure"]) in COLUMNS:
            continue
        for corner in corners:
            figures, error = results[(row["bench"], corner)]
            if error:
                continue
            value = figures.get(row["figure"])
            if value is None:
                failures.append(f"{row['bench']} {corner}: {row['figure']} was not printed")
            elif judge(value, [row]):
                misses.append((corner, row, value["text"]))

    for (bench, corner), (_, error) in results.items():
        if error:
            failures.append(f"{bench} {corner}: {error}")

    header = ["Crossing"] + [figure for _, figure in COLUMNS]
    limits = ["Limit"] + [limit_text([row for row in rows if (row["bench"], row["figure"]) == column])
                          for column in COLUMNS]
    lines = [
        f".. Generated by make crossings (scripts/crossings.py) on {date} at {describe}.",
        "",
        f".. list-table:: Crossings with the extracted core, run of {date} at {describe}, without mismatch",
        "   :header-rows: 2",
        "",
    ]
    for cells in [header, limits] + body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(lines) + "\n", failures, misses, record


def main():
    corners = read_crossings()
    rows = read_rows()
    date = datetime.date.today().isoformat()
    describe = git_describe()

    # clear the copies of the last run
    shutil.rmtree(OUTPUT / "runs", ignore_errors=True)
    OUTPUT.mkdir(parents=True, exist_ok=True)

    report(f"crossings: {len(BENCHES)} benches at {len(corners)} crossings, {JOBS} at a time, {describe}")
    start = time.monotonic()
    results = run_all(corners)
    minutes = (time.monotonic() - start) / 60

    # write the table and the figures
    text, failures, misses, record = build_table(corners, rows, results, date, describe)
    TABLE.write_text(text)
    (OUTPUT / "figures.json").write_text(json.dumps(record, indent=2) + "\n")
    report(f"crossings: wrote {TABLE.relative_to(ROOT)} after {minutes:.1f} min")

    # summarize misses and failures
    for corner, row, value in misses:
        kind = "stretch miss" if row["stretch"] else "miss"
        report(f"{kind}: {corner} {row['bench']}.{row['figure']} = {value} against {row['name']} ({limit_text([row])})")
    for failure in failures:
        report(f"FAILED: {failure}")
    report(f"crossings: {len(misses)} misses, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
