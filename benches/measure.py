#!/usr/bin/env python3
"""Measurements that the benches make outside ngspice's own meas."""

import os
import sys

import numpy


class MeasureError(Exception):
    pass


# refuse a value that is not finite
def check_finite(name, values):
    if not numpy.all(numpy.isfinite(numpy.asarray(values))):
        raise MeasureError(f"{name} holds a value that is not finite")


# read an ngspice wrdata file
def read_wrdata(path, columns):
    # Find the file in the run's folder, where signoff starts the post in the project root.
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    if not rows:
        raise MeasureError(f"{path} holds no data")
    for row in rows:
        if len(row) != columns:
            raise MeasureError(f"{path} has a line of {len(row)} columns, expected {columns}")
    try:
        data = numpy.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise MeasureError(f"{path} has a line that is not numbers")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return data


# largest deviation from the best straight line, percent of full scale
def nonlinearity_pct(x, y):
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if len(x) < 3 or len(x) != len(y):
        raise MeasureError("a straight-line fit needs three or more points")
    check_finite("the transfer", [x, y])
    slope, offset = numpy.polyfit(x, y, 1)
    full_scale = abs(slope * (x.max() - x.min()))

    # Rounding leaves a flat transfer with a tiny slope, so compare with its level.
    if full_scale <= 1e-9 * max(numpy.max(numpy.abs(y)), 1e-30):
        raise MeasureError("the transfer has no slope")
    return 100 * numpy.max(numpy.abs(y - (slope * x + offset))) / full_scale


# loop gain from the two runs of a Tian probe
def loop_gain(v_forward, v_return, i_probe):
    """v_forward and v_return are the probe's two node voltages with the series
    source driven; i_probe is the current through the series source (forward to
    return) with the shunt source driven into the forward node."""
    v_forward = numpy.asarray(v_forward, dtype=complex)
    v_return = numpy.asarray(v_return, dtype=complex)
    i_probe = numpy.asarray(i_probe, dtype=complex)
    if not v_forward.shape == v_return.shape == i_probe.shape:
        raise MeasureError("the probe runs have different lengths")
    check_finite("the probe runs", [v_forward, v_return, i_probe])
    if numpy.any(v_forward == 0) or numpy.any(i_probe == 1):
        raise MeasureError("the probe runs hold a zero that the loop gain cannot use")
    tv = -v_return / v_forward
    ti = i_probe / (1 - i_probe)
    return (tv * ti - 1) / (tv + ti + 2)


# dc loop gain, crossover and phase margin
def loop_margin(frequency, gain):
    frequency = numpy.asarray(frequency, dtype=float)
    gain = numpy.asarray(gain, dtype=complex)
    if len(frequency) < 3 or len(frequency) != len(gain):
        raise MeasureError("a loop gain needs three or more points")
    check_finite("the loop gain", [frequency, gain])
    if numpy.any(numpy.diff(frequency) <= 0):
        raise MeasureError("the frequencies do not rise")
    magnitude = numpy.abs(gain)
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))

    # A negative-feedback loop starts near 0 degrees. One that starts near 180
    # degrees feeds back positively, and its margin would read above 180.
    if abs(phase[0]) >= 90:
        raise MeasureError("the loop gain starts with positive feedback")
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below 1 at the lowest frequency")
    crossings = numpy.nonzero((magnitude[:-1] > 1) != (magnitude[1:] > 1))[0]
    if len(crossings) == 0:
        raise MeasureError("the loop gain never falls through 1")

    # interpolate each unity crossing in log frequency and log magnitude
    # A loop that crosses unity again later is held to its worst crossing.
    worst = None
    for index in crossings:
        low, high = numpy.log(magnitude[index]), numpy.log(magnitude[index + 1])
        share = low / (low - high)
        log_f = numpy.log(frequency[index]) + share * (numpy.log(frequency[index + 1]) - numpy.log(frequency[index]))
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[1]:
            worst = (float(numpy.exp(log_f)), float(margin))
    return {"a0": float(magnitude[0]), "crossover_hz": worst[0], "pm_deg": worst[1]}


# figures printed as NAME_K = VALUE in a run log
def read_indexed(path, name, count):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), path)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0].startswith(name + "_"):
            index = words[0][len(name) + 1:]
            try:
                index, value = int(index), float(words[2])
            except ValueError:
                raise MeasureError(f"cannot read the line '{line.strip()}'")
            if index in values:
                raise MeasureError(f"{path} holds {name}_{index} twice")
            if not numpy.isfinite(value):
                raise MeasureError(f"{path} holds {name}_{index} that is not finite")
            values[index] = value
    missing = [index for index in range(count) if index not in values]
    if missing:
        raise MeasureError(f"{path} lacks {name} for {', '.join(map(str, missing))}")
    return [values[index] for index in range(count)]


# worst code error of the test DAC, percent of its ideal current
def dac_error_pct(currents, unit):
    if len(currents) < 2 or not unit > 0:
        raise MeasureError("the DAC needs code 0 and at least one more code")
    check_finite("the DAC currents", currents)
    errors = [100 * abs(currents[0]) / unit]
    errors += [100 * abs(current - code * unit) / (code * unit) for code, current in enumerate(currents) if code > 0]
    worst = max(range(len(errors)), key=lambda code: errors[code])
    return errors[worst], worst


def main(argv):
    if len(argv) < 2:
        raise MeasureError("usage: measure.py nonlinearity|dac FILE")
    command, arguments = argv[0], argv[1:]
    if command == "nonlinearity":
        data = read_wrdata(arguments[0], 2)
        print(f"nonlin_pct = {nonlinearity_pct(data[:, 0], data[:, 1]):.4f}")
    elif command == "dac":
        # The nominal unit is a quarter of the 25 uA reference.
        currents = read_indexed(arguments[0], "dac_ua", 16)
        error, code = dac_error_pct(currents, 6.25)
        print(f"err_pct = {error:.3f}")
        print(f"worst_code = {code}")
    else:
        raise MeasureError(f"unknown measurement {command}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
