#!/usr/bin/env python3
"""Parameter fit and figures of the tundra-rx real-number model."""

import math

import numpy


class FitError(Exception):
    pass


# read a table of numbers, skipping comment lines
def read_table(path, columns):
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}")
    if not rows:
        raise FitError(f"{path} holds no data")
    for row in rows:
        if len(row) != columns:
            raise FitError(f"{path} has a line of {len(row)} columns, expected {columns}")
    try:
        data = numpy.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise FitError(f"{path} has a line that is not numbers")
    if not numpy.all(numpy.isfinite(data)):
        raise FitError(f"{path} holds a value that is not finite")
    return data


# -3 dB frequency against the first point, interpolated in log frequency
def bandwidth_hz(frequency, magnitude):
    frequency = numpy.asarray(frequency, dtype=float)
    magnitude = numpy.abs(numpy.asarray(magnitude))
    if len(frequency) < 3 or len(frequency) != len(magnitude):
        raise FitError("a bandwidth needs three or more points")
    if numpy.any(numpy.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FitError("the frequencies must rise from above zero")
    if magnitude[0] <= 0:
        raise FitError("the response is zero at the lowest frequency")
    level = 20 * numpy.log10(numpy.maximum(magnitude, 1e-300) / magnitude[0])
    below = numpy.nonzero(level < -3)[0]
    if len(below) == 0:
        raise FitError("the response never falls by 3 dB")
    index = below[0]
    fraction = (-3 - level[index - 1]) / (level[index] - level[index - 1])
    return math.exp(math.log(frequency[index - 1]) + fraction * math.log(frequency[index] / frequency[index - 1]))


# -3 dB frequency of a pole pair with unit gain at DC
def pole_pair_bandwidth_hz(f0_hz, q):
    if f0_hz <= 0 or q <= 0:
        raise FitError("a pole pair needs a positive frequency and quality factor")
    half = 1 - 1 / (2 * q * q)
    return f0_hz * math.sqrt(half + math.sqrt(half * half + 1))


# fit the transimpedance to a pole pair
# With x = f / f0, 1 / |H|^2 = 1 + (1/Q^2 - 2) x^2 + x^4, which is linear in the two
# coefficients of f^2 and f^4. Only points up to 1.2 times the -3 dB frequency are
# fitted, because the package resonance above it is no part of the pole pair.
def fit_response(frequency, response):
    frequency = numpy.asarray(frequency, dtype=float)
    response = numpy.asarray(response, dtype=complex)
    if len(frequency) != len(response):
        raise FitError("frequency and response differ in length")
    if response[0].real >= 0:
        raise FitError("the output does not fall with photocurrent at the lowest frequency")
    magnitude = numpy.abs(response)
    corner = bandwidth_hz(frequency, magnitude)
    if frequency[0] > corner / 20:
        raise FitError("the sweep starts too close to the -3 dB frequency to give the DC transimpedance")
    chosen = frequency <= 1.2 * corner
    if numpy.count_nonzero(chosen) < 8:
        raise FitError("too few points below the -3 dB frequency to fit")
    zt = magnitude[0]
    scaled = frequency[chosen] / corner
    target = (zt / magnitude[chosen]) ** 2 - 1
    basis = numpy.vstack([scaled ** 2, scaled ** 4]).T
    (second, fourth), *_ = numpy.linalg.lstsq(basis, target, rcond=None)
    if fourth <= 0:
        raise FitError("the response does not fall as a pole pair")
    x0 = fourth ** -0.25
    if second * x0 * x0 + 2 <= 0:
        raise FitError("the fitted pole pair has no positive quality factor")
    q = 1 / math.sqrt(second * x0 * x0 + 2)
    f0 = x0 * corner
    ratio = frequency[chosen] / f0
    fitted = 1 / numpy.sqrt((1 - ratio ** 2) ** 2 + (ratio / q) ** 2)
    residual = numpy.max(numpy.abs(20 * numpy.log10(fitted * zt / magnitude[chosen])))
    return {"zt_ohm": zt, "f0_hz": f0, "q": q, "residual_db": residual, "bandwidth_hz": corner}


# fit the input noise density to a white part and a part rising with f^2
# Flicker noise below the band is left out.
def fit_noise(frequency, density, low_hz=10e6, high_hz=700e6):
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    chosen = (frequency >= low_hz) & (frequency <= high_hz)
    if numpy.count_nonzero(chosen) < 4:
        raise FitError("too few noise points in the fitted band")
    if numpy.any(power[chosen] <= 0):
        raise FitError("the noise density is not positive")

    # fit in relative error, in units of the first point and of 1 GHz
    scale = power[chosen][0]
    ratio = frequency[chosen] / 1e9
    weight = scale / power[chosen]
    basis = numpy.vstack([numpy.ones(len(ratio)), ratio ** 2]).T * weight[:, None]
    (white, rising), *_ = numpy.linalg.lstsq(basis, power[chosen] / scale * weight, rcond=None)
    white, rising = white * scale, rising * scale / 1e18
    if white <= 0 or rising < 0:
        raise FitError("the noise density does not fit a white part and an f^2 part")
    fitted = white + rising * frequency[chosen] ** 2
    residual = numpy.max(numpy.abs(numpy.sqrt(fitted / power[chosen]) - 1)) * 100
    return {"noise_white": white, "noise_f2": rising, "residual_pct": residual}


# output within this of its lowest value has reached the floor
FLOOR_TOLERANCE_V = 2e-3


# output of the soft compression for a drive in volts
def compress(drive, swing, knee):
    drive = numpy.asarray(drive, dtype=float)
    x = drive / swing
    return swing * x / (1 + numpy.abs(x) ** knee) ** (1 / knee)


# fit the dc transfer to the soft compression, up to the output's floor
# The transfer steepens slightly with current before it compresses, so a
# second-order term is fitted first, on the points below 60% of the swing.
# The floor is the first point within 2 mV of the lowest output. Beyond it the
# gain loop holds the output, drooping slowly, or the overload clamp lifts it
# again, and the model leaves both out.
def fit_compression(current, voltage, zt_ohm):
    current = numpy.asarray(current, dtype=float)
    voltage = numpy.asarray(voltage, dtype=float)
    if len(current) < 10 or len(current) != len(voltage):
        raise FitError("the dc transfer needs ten or more points")
    if current[0] != 0 or numpy.any(numpy.diff(current) <= 0):
        raise FitError("the dc sweep must rise from zero photocurrent")
    if voltage[1] >= voltage[0]:
        raise FitError("the output does not fall with photocurrent")
    lowest = int(numpy.argmax(voltage <= numpy.min(voltage) + FLOOR_TOLERANCE_V))
    if lowest < 8:
        raise FitError("the output reaches its lowest point within the first few points")
    if lowest == len(voltage) - 1:
        raise FitError("the output reaches no floor within the sweep")
    dark = voltage[0]
    linear = zt_ohm * current[:lowest + 1]
    fall = dark - voltage[:lowest + 1]

    # fit the second-order term below the knee
    below = linear < 0.6 * fall[-1]
    if numpy.count_nonzero(below) < 4:
        raise FitError("too few points below the knee")
    expansion = numpy.sum((fall[below] - linear[below]) * linear[below] ** 2) / numpy.sum(linear[below] ** 4)
    drive = linear + expansion * linear ** 2

    # search the swing and the knee on a grid, then on a finer one
    best = None
    swings = numpy.linspace(0.8, 2.0, 121) * fall[-1]
    knees = numpy.linspace(1, 60, 119)
    for _ in range(2):
        for swing in swings:
            for knee in knees:
                error = numpy.sqrt(numpy.mean((compress(drive, swing, knee) - fall) ** 2))
                if best is None or error < best[0]:
                    best = (error, swing, knee)
        if best[1] >= swings[-1]:
            raise FitError("the dc transfer shows no compression before its lowest point")
        swings = numpy.linspace(best[1] * 0.98, best[1] * 1.02, 41)
        knees = numpy.linspace(max(1, best[2] - 0.5), best[2] + 0.5, 21)
    error, swing, knee = best
    residual = numpy.max(numpy.abs(compress(drive, swing, knee) - fall))
    return {"v_dark": dark, "expansion": expansion, "v_swing": swing, "knee": knee, "residual_mv": residual * 1e3}


# bits of PRBS7 (x^7 + x^6 + 1) from the all-ones state, as the model bench sends them
def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bits.append((state >> 6) & 1)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 0x7F
    return numpy.array(bits)


# vertical eye opening, percent of the DC swing
# The output falls with light, so the opening at one sampling phase is the lowest
# zero less the highest one. Every phase and a latency of up to four bits are
# tried, and the first skip bits are left out while the response settles.
def eye_opening_pct(bit_index, time_ps, voltage, bits, swing_v, skip=127):
    bit_index = numpy.asarray(bit_index, dtype=int)
    time_ps = numpy.asarray(time_ps, dtype=int)
    voltage = numpy.asarray(voltage, dtype=float)
    bits = numpy.asarray(bits, dtype=int)
    if swing_v <= 0:
        raise FitError("the eye needs a positive swing")
    if len(voltage) == 0 or not (len(bit_index) == len(time_ps) == len(voltage)):
        raise FitError("the eye record is empty or ragged")
    if bit_index.max() >= len(bits) or bit_index.min() < 0:
        raise FitError("the eye record names bits that were not sent")
    phases = numpy.unique(time_ps)
    best = None
    for latency in range(4):
        kept = bit_index >= skip + latency
        decided = bits[bit_index[kept] - latency]
        for phase in phases:
            at_phase = time_ps[kept] == phase
            zeros = voltage[kept][at_phase & (decided == 0)]
            ones = voltage[kept][at_phase & (decided == 1)]
            if len(zeros) == 0 or len(ones) == 0:
                continue
            opening = zeros.min() - ones.max()
            if best is None or opening > best:
                best = opening
    if best is None:
        raise FitError("the eye record holds no ones or no zeros after settling")
    return 100 * best / swing_v


# input-referred rms noise of a dark output record, over a band
def record_noise_rms(voltage, sample_s, zt_ohm, low_hz, high_hz):
    voltage = numpy.asarray(voltage, dtype=float)
    if len(voltage) < 1000:
        raise FitError("the noise record is too short")
    if zt_ohm <= 0:
        raise FitError("the noise needs a positive transimpedance")
    deviation = voltage - numpy.mean(voltage)
    spectrum = numpy.fft.rfft(deviation * numpy.hanning(len(deviation)))
    frequency = numpy.fft.rfftfreq(len(deviation), sample_s)

    # one-sided density, corrected for the window's noise bandwidth
    window_power = numpy.sum(numpy.hanning(len(deviation)) ** 2)
    density = 2 * numpy.abs(spectrum) ** 2 * sample_s / window_power
    chosen = (frequency >= low_hz) & (frequency <= high_hz)
    if numpy.count_nonzero(chosen) < 10:
        raise FitError("the noise record is too short for its band")
    step = frequency[1] - frequency[0]
    return math.sqrt(numpy.sum(density[chosen]) * step) / zt_ohm


# integrate an output noise density over a band
def density_noise_rms(frequency, density, low_hz, high_hz):
    frequency = numpy.asarray(frequency, dtype=float)
    power = numpy.asarray(density, dtype=float) ** 2
    chosen = (frequency >= low_hz) & (frequency <= high_hz)
    if numpy.count_nonzero(chosen) < 4:
        raise FitError("too few noise points in the band")
    frequency, power = frequency[chosen], power[chosen]
    return math.sqrt(numpy.sum((power[1:] + power[:-1]) / 2 * numpy.diff(frequency)))


# write the parameters as the model's plusargs, one a line, and return them
def write_parameters(path, parameters):
    arguments = []
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is not finite")
        arguments.append(f"+{name}={value:.6e}")
    with open(path, "w") as handle:
        handle.write("\n".join(arguments) + "\n")
    return arguments
