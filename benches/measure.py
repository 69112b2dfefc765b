#!/usr/bin/env python3
"""Measurements that the benches make outside ngspice's own meas."""

import os
import sys

import numpy


class MeasureError(Exception):
    pass


# a swing that was still moving when its record ended
class NotSettledError(MeasureError):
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


# PRBS7 timing of the wide-range eye bench
BIT_S = 2e-9
EDGE_S = 100e-12
PATTERN_BITS = 127

# The phase search spans three bits, so that a delay of up to two bits through
# the package and the receiver still finds its eye.
SEARCH_BITS = 3
PHASE_STEPS = 50
SETTLE_BAND = 0.05
MIN_SWING_V = 1e-6


# bits of PRBS7 (x^7 + x^6 + 1) from the all-ones state
def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return numpy.array(bits, dtype=int)


# check that the times rise and that the record is finite
def check_record(time, *signals):
    time = numpy.asarray(time, dtype=float)
    if len(time) < 2 or any(len(signal) != len(time) for signal in signals):
        raise MeasureError("the record is too short or its columns differ in length")
    check_finite("the record", [time] + [numpy.asarray(signal, dtype=float) for signal in signals])
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("the record's times do not rise")


# start of the pattern, the last sample at the light's idle level
def pattern_start(time, light):
    check_record(time, light)
    light = numpy.asarray(light, dtype=float)
    peak = light.max()
    if not peak > 0:
        raise MeasureError("the record holds no light")
    moved = numpy.nonzero(numpy.abs(light - light[0]) > 0.01 * peak)[0]
    if len(moved) == 0:
        raise MeasureError("the light never leaves its idle level")
    return float(time[moved[0] - 1])


# check the recorded light against PRBS7 at the middle of every whole bit
def check_light(time, light, start, peak):
    time = numpy.asarray(time, dtype=float)
    count = int(numpy.floor((time[-1] - start) / BIT_S + 1e-6))
    if count < PATTERN_BITS:
        raise MeasureError(f"the record holds {count} bits of light, less than one pattern")
    middle = start + (numpy.arange(count) + 0.5) * BIT_S
    error = numpy.interp(middle, time, light) - peak * prbs7(count)
    worst = int(numpy.argmax(numpy.abs(error)))
    if abs(error[worst]) > 0.02 * peak:
        raise MeasureError(f"the light of bit {worst} is {error[worst] + peak * prbs7(count)[worst]:.4g} A, "
                           f"not PRBS7 at {peak:.4g} A")


# output at one phase of every bit from first on
def sample_bits(time, voltage, start, first, count, offset):
    at = start + (first + numpy.arange(count)) * BIT_S + offset
    if at[-1] > time[-1] + 1e-15:
        raise MeasureError("the record ends before the last sample")
    return numpy.interp(at, time, voltage)


# eye over the last whole pattern at the best phase
# The output falls with light, so the opening at one phase is the lowest 0
# less the highest 1, and the swing is the mean 0 less the mean 1. Only phases
# with at least half the largest swing are searched, because a phase that
# barely sees the bits would otherwise win where no phase opens (an output
# that rises with light). The first pattern is left for the receiver to settle.
def eye(time, voltage, start):
    check_record(time, voltage)
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    last = int(numpy.floor((time[-1] - start) / BIT_S + 1e-6)) - SEARCH_BITS
    first = last - PATTERN_BITS + 1
    if first < PATTERN_BITS:
        raise MeasureError("the record is shorter than two patterns and the phase search")
    bits = prbs7(last + 1)[first:]

    # sample every phase of the search
    offsets = numpy.arange(SEARCH_BITS * PHASE_STEPS) * BIT_S / PHASE_STEPS
    samples = numpy.array([sample_bits(time, voltage, start, first, PATTERN_BITS, offset) for offset in offsets])
    zeros, ones = samples[:, bits == 0], samples[:, bits == 1]
    swing = zeros.mean(axis=1) - ones.mean(axis=1)
    opening = zeros.min(axis=1) - ones.max(axis=1)

    # pick the widest opening among the strong phases, then the largest swing
    largest = numpy.abs(swing).max()
    if largest < MIN_SWING_V:
        raise MeasureError("the eye has no swing at any phase")
    strong = numpy.nonzero(numpy.abs(swing) >= 0.5 * largest)[0]
    best = int(strong[numpy.lexsort((numpy.abs(swing[strong]), opening[strong]))[-1]])
    eye_pct = 100 * opening[best] / abs(swing[best])
    return {"eye_pct": eye_pct, "swing_v": float(swing[best]), "offset_s": float(offsets[best])}


# time from reference until the swing over one pattern stays within 5% of its final value
# Each window of one pattern ends at its last sample, so the figure includes
# the window's own length. The final value must hold for one more pattern
# before the record ends, or the swing has not been seen to settle.
def settling_s(time, voltage, start, offset, reference):
    check_record(time, voltage)
    time = numpy.asarray(time, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    count = int(numpy.floor((time[-1] - start - offset) / BIT_S + 1e-6)) + 1
    if count < 2 * PATTERN_BITS:
        raise MeasureError("the settling record is shorter than two patterns")
    samples = sample_bits(time, voltage, start, 0, count, offset)
    bits = prbs7(count)

    # swing of every window of one pattern
    zeros = numpy.concatenate([[0], numpy.cumsum(numpy.where(bits == 0, samples, 0))])
    ones = numpy.concatenate([[0], numpy.cumsum(numpy.where(bits == 1, samples, 0))])
    zero_count = numpy.concatenate([[0], numpy.cumsum(bits == 0)])
    one_count = numpy.concatenate([[0], numpy.cumsum(bits == 1)])
    end = numpy.arange(PATTERN_BITS, count + 1)
    begin = end - PATTERN_BITS
    swing = ((zeros[end] - zeros[begin]) / (zero_count[end] - zero_count[begin])
             - (ones[end] - ones[begin]) / (one_count[end] - one_count[begin]))

    # find the last window outside the band
    final = swing[-1]
    if abs(final) < MIN_SWING_V:
        raise MeasureError("the output has no final swing")
    outside = numpy.nonzero(numpy.abs(swing - final) > SETTLE_BAND * abs(final))[0]
    settled = outside[-1] + 1 if len(outside) else 0
    if settled > len(swing) - 1 - PATTERN_BITS:
        raise NotSettledError("the swing does not hold its final value for one pattern before the record ends")
    last_bit = settled + PATTERN_BITS - 1
    return start + last_bit * BIT_S + offset - reference


# end of the supply ramp, the first sample at the final supply
def ramp_end(time, supply):
    check_record(time, supply)
    supply = numpy.asarray(supply, dtype=float)
    if not supply[-1] > 0:
        raise MeasureError("the supply ends at zero")
    reached = numpy.nonzero(numpy.abs(supply - supply[-1]) <= 1e-6 * supply[-1])[0]
    return float(time[reached[0]])


# one run of the wide-range bench: time, output, light and supply
def read_light_record(path, peak):
    data = read_wrdata(path, 6)
    time = data[:, 0]
    if not (numpy.array_equal(time, data[:, 2]) and numpy.array_equal(time, data[:, 4])):
        raise MeasureError(f"{path} has time columns that differ")
    output, light, supply = data[:, 1], data[:, 3], data[:, 5]
    check_record(time, output)
    if abs(light.max() / peak - 1) > 0.01:
        raise MeasureError(f"{path} peaks at {light.max():.4g} A of light, not {peak:.4g} A")
    start = pattern_start(time, light)
    check_light(time, light, start, peak)
    return time, output, start, supply


# report a record that never settled
# A swing still moving at the end of its record is a result, not a broken run,
# so the eyes of the same bench are still printed. The settling figure is left
# out, and the row that reads it fails for want of a value.
def report_unsettled(run, error):
    print(f"eyewide: {run}: {error}; no settling figure", file=sys.stderr)


# eyes at three peaks, settling from dark and start-up under light
# The eyewide, settlewide and startwide benches each make one part of the runs
# and name it; with no part named, all three are read.
EYE_RUNS = [("200u", 200e-6, "200 uA"), ("1m", 1e-3, "1 mA"), ("2m", 2e-3, "2 mA")]
EYEWIDE_PARTS = ("eyes", "settle", "startup")


def eyewide(failures, parts=EYEWIDE_PARTS):
    if "eyes" in parts:
        eyes(failures)
    if "settle" in parts:
        settle(failures)
    if "startup" in parts:
        startup(failures)


def eyes(failures):
    for name, peak, label in EYE_RUNS:
        print(f"eyewide: eye at {label}", file=sys.stderr)
        try:
            time, output, start, _ = read_light_record(f"eye_{name}.dat", peak)
            result = eye(time, output, start)
            print(f"eye_pct_{name} = {result['eye_pct']:.3f}")
            print(f"swing_v_{name} = {result['swing_v']:.5f}")
        except MeasureError as error:
            failures.append(f"eye at {label}: {error}")


def settle(failures):
    print("eyewide: settling at 2 mA from dark", file=sys.stderr)
    try:
        time, output, start, _ = read_light_record("settle.dat", 2e-3)
        final = eye(time, output, start)
        print(f"settle_us = {1e6 * settling_s(time, output, start, final['offset_s'], start):.4f}")
    except NotSettledError as error:
        report_unsettled("settling", error)
    except MeasureError as error:
        failures.append(f"settling: {error}")


def startup(failures):
    print("eyewide: start-up under 2 mA", file=sys.stderr)
    try:
        time, output, start, supply = read_light_record("startup.dat", 2e-3)
        final = eye(time, output, start)
        settle = settling_s(time, output, start, final["offset_s"], ramp_end(time, supply))
        print(f"settle_us_startup = {1e6 * settle:.4f}")
        print(f"eye_pct_2m_startup = {final['eye_pct']:.3f}")
    except NotSettledError as error:
        report_unsettled("start-up", error)
    except MeasureError as error:
        failures.append(f"start-up: {error}")


def main(argv):
    if argv[:1] == ["eyewide"]:
        parts = argv[1:] or list(EYEWIDE_PARTS)
        unknown = [part for part in parts if part not in EYEWIDE_PARTS]
        if unknown:
            raise MeasureError(f"unknown part of the eyewide runs: {' '.join(unknown)}")
        failures = []
        eyewide(failures, parts)
        if failures:
            raise MeasureError("; ".join(failures))
        return
    if len(argv) < 2:
        raise MeasureError("usage: measure.py nonlinearity|dac FILE, or measure.py eyewide [eyes] [settle] [startup]")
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
