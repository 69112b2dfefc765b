#!/usr/bin/env python3
"""Datasheet plots of tundra-rx"""

import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from fit import FitError, compress, read_table  # noqa: E402

CORNERS = ["tt_027C_1v80", "ss_n40C_1v62", "ss_125C_1v62", "ff_n40C_1v98", "ff_125C_1v98"]
TYPICAL = CORNERS[0]
INDUCTORS_NH = [22, 27, 33, 39, 47]
CHOSEN_NH = 27
AC_RANGE_HZ = (10e6, 3e9)
SETTLING_BITS = 127
WIDE_EYE_BITS = 127
EYE_INPUT = "10 µA peak to peak"
CORE_NOTE = "Every analog block extracted, parallel fingers merged; routing between blocks estimated."
PLOTS = os.path.join(ROOT, "doc", "plots")


# pick the nominal run of a corner, else its first sample
def find_run(spec, bench, corner):
    folder = os.path.join(spec, bench, corner)
    if os.path.isdir(folder):
        return folder, f"{corner}, nominal"
    folder = os.path.join(spec, bench, f"{corner}_sample_1")
    if os.path.isdir(folder):
        return folder, f"{corner}, sample 1"
    raise FitError(f"no run of the {bench} bench at {corner} under {spec}")


# read a table with at least two rows and a rising first column
def load(path, columns):
    table = read_table(path, columns)
    if len(table) < 2 or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise FitError(f"{path} needs two or more rows with a rising first column")
    return table


# read the transimpedance in dBohm, checking that it spans the plotted band
def load_response(folder, inductor_nh):
    path = os.path.join(folder, f"ac_response_l{inductor_nh}.dat")
    table = load(path, 3)
    if table[0, 0] > AC_RANGE_HZ[0] or table[-1, 0] < AC_RANGE_HZ[1]:
        raise FitError(f"{path} does not span 10 MHz to 3 GHz")
    table = table[(table[:, 0] >= AC_RANGE_HZ[0] / 1.1) & (table[:, 0] <= AC_RANGE_HZ[1] * 1.1)]
    magnitude = numpy.hypot(table[:, 1], table[:, 2])
    if numpy.any(magnitude <= 0):
        raise FitError(f"{path} has a zero transimpedance")
    return table[:, 0], 20 * numpy.log10(magnitude)


# read the fitted parameters of the model
def load_parameters(path):
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    parameters = {}
    for line in lines:
        name, _, value = line.lstrip("+").partition("=")
        try:
            parameters[name] = float(value)
        except ValueError:
            raise FitError(f"{path} has a line that is not name=value: {line}")
    for name in ["zt_ohm", "v_dark", "expansion", "v_swing", "knee"]:
        if name not in parameters:
            raise FitError(f"{path} has no {name}")
    return parameters


# cut the eye record into traces two unit intervals long
# Each trace starts half a unit interval before the phase of widest spread.
# This keeps both eyes whole in the window whatever the model's latency.
def load_eye(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    if len(header) != 5 or header[1] != "unit_interval_ps" or header[3] != "sample_ps":
        raise FitError(f"{path} does not begin with its unit interval and sample step")
    try:
        unit_ps, sample_ps = float(header[2]), float(header[4])
    except ValueError:
        raise FitError(f"{path} has a unit interval or sample step that is not a number")
    per_bit = round(unit_ps / sample_ps)

    table = read_table(path, 3)
    kept = table[table[:, 0] >= SETTLING_BITS]
    elapsed = kept[:, 0] * unit_ps + kept[:, 1]
    if len(kept) < 4 * per_bit or len(kept) % per_bit or not numpy.allclose(numpy.diff(elapsed), sample_ps):
        raise FitError(f"{path} does not hold whole, evenly sampled bits after settling")

    voltage = kept[:, 2]
    spread = voltage.reshape(-1, per_bit).std(axis=0)
    start = (int(numpy.argmax(spread)) - per_bit // 2) % per_bit
    starts = range(start, len(voltage) - 2 * per_bit, per_bit)
    traces = numpy.array([voltage[first:first + 2 * per_bit + 1] for first in starts])
    time_ps = numpy.arange(2 * per_bit + 1) * sample_ps
    return time_ps, traces, unit_ps


# start a small figure with its source under the axes
def new_figure(note, panels=1):
    figure, axes = pyplot.subplots(1, panels, figsize=(6.4, 4.0), dpi=100)
    figure.text(0.01, 0.01, note, fontsize=7, color="0.4")
    return figure, axes


# write a figure in few colours and report it
# Every picture is cut to a 64-colour palette, because the eye's thousand faint
# traces blend into enough shades to push a full-colour PNG past 100 kB.
def save(figure, name):
    path = os.path.join(PLOTS, name)
    figure.tight_layout(rect=(0, 0.03, 0.98, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    pyplot.close(figure)
    print(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)", flush=True)


# label the axes of a transimpedance plot
def label_response(axes, title):
    axes.set_xlim(*AC_RANGE_HZ)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (dBΩ)")
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)


# draw the transimpedance at every corner
def plot_transimpedance(spec):
    figure, axes = new_figure(CORE_NOTE)
    for corner in CORNERS:
        folder, label = find_run(spec, "ac", corner)
        frequency, level = load_response(folder, CHOSEN_NH)
        axes.semilogx(frequency, level, label=label)
    label_response(axes, f"Transimpedance with {CHOSEN_NH} nH, every block extracted")
    return figure


# draw the dc transfer at every corner and into compression
def plot_dc_transfer(spec):
    figure, (corners_axes, model_axes) = new_figure(CORE_NOTE, panels=2)
    for corner in CORNERS:
        folder, label = find_run(spec, "dc", corner)
        table = load(os.path.join(folder, "dc_transfer.dat"), 2)
        corners_axes.plot(table[:, 0] * 1e6, table[:, 1], label=label)
    corners_axes.set_xlim(0, 100)
    corners_axes.set_xlabel("photocurrent (µA)")
    corners_axes.set_ylabel("output (V)")
    corners_axes.set_title("Corners, every block extracted", fontsize=9)
    corners_axes.grid(True, alpha=0.3)
    corners_axes.legend(fontsize=6)

    # overlay the model's compression on the transistor sweep
    folder, label = find_run(spec, "model", TYPICAL)
    table = load(os.path.join(folder, "transistor_dc.dat"), 2)
    parameters = load_parameters(os.path.join(folder, "model_parameters.txt"))
    current = table[:, 0]
    linear = parameters["zt_ohm"] * current
    drive = linear + parameters["expansion"] * linear ** 2
    fitted = parameters["v_dark"] - compress(drive, parameters["v_swing"], parameters["knee"])
    model_axes.plot(current * 1e3, table[:, 1], label="every block extracted")
    model_axes.plot(current * 1e3, fitted, "--", label="model fit")
    model_axes.set_xlim(0, current[-1] * 1e3)
    model_axes.set_xlabel("photocurrent (mA)")
    model_axes.set_title(f"Compression, {label}", fontsize=9)
    model_axes.grid(True, alpha=0.3)
    model_axes.legend(fontsize=7)
    return figure


# draw the input noise density at every corner
def plot_input_noise(spec):
    figure, axes = new_figure(CORE_NOTE)
    for corner in CORNERS:
        folder, label = find_run(spec, "noise", corner)
        path = os.path.join(folder, "noise_density.dat")
        table = load(path, 4)
        if not numpy.array_equal(table[:, 0], table[:, 2]):
            raise FitError(f"{path} has input and output densities at different frequencies")
        axes.loglog(table[:, 0], table[:, 1] * 1e12, label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise density (pA/√Hz)")
    axes.set_title("Input-referred noise, every block extracted", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    return figure


# draw the eye of the model
def plot_eye(spec):
    folder, label = find_run(spec, "model", TYPICAL)
    time_ps, traces, unit_ps = load_eye(os.path.join(folder, "model_eye.dat"))
    figure, axes = new_figure(f"Real-number model with noise, {len(traces)} traces after {SETTLING_BITS} settling bits.")
    axes.plot(time_ps, traces.T, color="tab:blue", linewidth=0.5, alpha=0.05)
    axes.set_xlim(time_ps[0], time_ps[-1])
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("output (V)")
    axes.set_title(f"Eye of the model at {1e6 / unit_ps:.0f} Mb/s, PRBS7, {EYE_INPUT} ({label})", fontsize=9)
    axes.grid(True, alpha=0.3)
    return figure


# draw the dc transfer and the input up to 2 mA at every corner
def plot_overload_transfer(spec):
    figure, (output_axes, input_axes) = new_figure(CORE_NOTE + " Gain loop at its steady state.", panels=2)
    for corner in CORNERS:
        folder, label = find_run(spec, "dcwide", corner)
        table = load(os.path.join(folder, "dcwide_transfer.dat"), 4)
        output_axes.plot(table[:, 0] * 1e3, table[:, 1], label=label)
        input_axes.plot(table[:, 0] * 1e3, table[:, 3], label=label)
    for axes, name in ((output_axes, "output"), (input_axes, "input")):
        axes.set_xlim(0, 2)
        axes.set_xlabel("photocurrent (mA)")
        axes.set_ylabel(f"{name} (V)")
        axes.set_title(f"DC {name} to 2 mA, every block extracted", fontsize=9)
        axes.grid(True, alpha=0.3)
    output_axes.legend(fontsize=6)
    return figure


# draw the transistor eye at 2 mA peak
# The record is resampled every 20 ps over its last pattern, and each trace
# starts half a unit interval before the phase of widest spread.
def plot_wide_eye(spec):
    folder, label = find_run(spec, "eyewide", TYPICAL)
    table = load(os.path.join(folder, "eye_2m.dat"), 6)
    unit_s, step_s = 2e-9, 20e-12
    per_bit = round(unit_s / step_s)
    end = table[-1, 0]
    time = numpy.arange(end - WIDE_EYE_BITS * unit_s, end, step_s)[:WIDE_EYE_BITS * per_bit]
    if time[0] < table[0, 0]:
        raise FitError(f"the 2 mA eye record in {folder} is shorter than {WIDE_EYE_BITS} bits")
    voltage = numpy.interp(time, table[:, 0], table[:, 1])
    spread = voltage.reshape(-1, per_bit).std(axis=0)
    start = (int(numpy.argmax(spread)) - per_bit // 2) % per_bit
    traces = numpy.array([voltage[first:first + 2 * per_bit + 1] for first in range(start, len(voltage) - 2 * per_bit, per_bit)])
    figure, axes = new_figure(f"{CORE_NOTE} Noise-free transistors, loop settled, {len(traces)} traces.")
    axes.plot(numpy.arange(2 * per_bit + 1) * step_s * 1e12, traces.T, color="tab:blue", linewidth=0.5, alpha=0.2)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("output (V)")
    axes.set_title(f"Eye at 500 Mb/s, PRBS7, 2 mA peak ({label})", fontsize=9)
    axes.grid(True, alpha=0.3)
    return figure


# draw the transimpedance for every chip inductor
def plot_inductor_sweep(spec):
    folder, label = find_run(spec, "ac", TYPICAL)
    figure, axes = new_figure(CORE_NOTE)
    for inductor_nh in INDUCTORS_NH:
        frequency, level = load_response(folder, inductor_nh)
        chosen = " (chosen)" if inductor_nh == CHOSEN_NH else ""
        axes.semilogx(frequency, level, label=f"{inductor_nh} nH{chosen}")
    label_response(axes, f"Chip inductor sweep, {label}, every block extracted")
    return figure


# check the spec folder and write the plots
def main():
    spec = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "tundra", "spec")
    if not os.path.isdir(spec):
        raise FitError(f"no spec folder at {spec}; run signoff run signoff/tundra.toml first")

    # draw every plot before writing any
    # A missing or broken file stops the script before the first write, to avoid
    # a set of plots drawn from two different runs.
    figures = {
        "transimpedance.png": plot_transimpedance(spec),
        "dc_transfer.png": plot_dc_transfer(spec),
        "input_noise.png": plot_input_noise(spec),
        "eye.png": plot_eye(spec),
        "inductor_sweep.png": plot_inductor_sweep(spec),
        "overload_transfer.png": plot_overload_transfer(spec),
        "eye_2m.png": plot_wide_eye(spec),
    }
    os.makedirs(PLOTS, exist_ok=True)
    for name, figure in figures.items():
        save(figure, name)


if __name__ == "__main__":
    try:
        main()
    except FitError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
