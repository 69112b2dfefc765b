#!/usr/bin/env python3
"""Window thresholds of the self-test."""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_wrdata  # noqa: E402

# nominal unit of the test DAC, a quarter of the 25 uA reference
UNIT_A = 6.25e-6

# where each replica sits, in units
HIGH_UNITS = 3.5
LOW_UNITS = 11.5


# bench current at which the core's cascode node falls through a replica's
def crossing(current, difference, name):
    current = numpy.asarray(current, dtype=float)
    difference = numpy.asarray(difference, dtype=float)
    if len(current) < 2 or len(current) != len(difference):
        raise MeasureError(f"the {name} sweep needs two or more points")
    if numpy.any(numpy.diff(current) <= 0):
        raise MeasureError(f"the {name} sweep's current does not rise")

    # Code 0 reads above both thresholds, and vc falls with input current.
    if difference[0] <= 0:
        raise MeasureError(f"vc starts at or below the {name} replica's with no bench current")
    if difference[-1] >= 0:
        raise MeasureError(f"vc never falls below the {name} replica's")
    signs = difference > 0
    changes = numpy.nonzero(signs[:-1] != signs[1:])[0]
    if len(changes) != 1:
        raise MeasureError(f"vc crosses the {name} replica's {len(changes)} times")

    # interpolate the one crossing
    index = changes[0]
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(current[index] + share * (current[index + 1] - current[index]))


# larger distance of the two thresholds from their places, in units
def threshold_error(high_units, low_units):
    return max(abs(high_units - HIGH_UNITS), abs(low_units - LOW_UNITS))


# thresholds from a wrdata file of vc, vc_hi and vc_lo against the bench current
def thresholds(path):
    data = read_wrdata(path, 6)
    current = data[:, 0]
    if not (numpy.array_equal(current, data[:, 2]) and numpy.array_equal(current, data[:, 4])):
        raise MeasureError(f"{path} holds three different sweeps")
    vc, vc_high, vc_low = data[:, 1], data[:, 3], data[:, 5]
    high_units = crossing(current, vc - vc_high, "high") / UNIT_A
    low_units = crossing(current, vc - vc_low, "low") / UNIT_A
    return high_units, low_units


def main(argv):
    if len(argv) != 1:
        raise MeasureError("usage: window.py FILE")
    high_units, low_units = thresholds(argv[0])
    print(f"threshold_hi_units = {high_units:.4f}")
    print(f"threshold_lo_units = {low_units:.4f}")
    print(f"threshold_err_units = {threshold_error(high_units, low_units):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
