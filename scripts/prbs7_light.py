#!/usr/bin/env python3
"""PRBS7 photocurrent for the wide-range eye bench."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
from measure import BIT_S, EDGE_S, prbs7  # noqa: E402


# time after the pattern's start, in whole picoseconds
def at(seconds):
    return f"{{start+{round(seconds * 1e12)}e-12}}"


def level(bit):
    return "{ipeak}" if bit else "0"


# write the PWL points, two at every change of level
# The light holds the idle share of the peak until start, then ramps into the
# first bit. Bits equal to the one before add no point, so that the solver
# gets a breakpoint only where the light moves.
def pwl_lines(count):
    bits = prbs7(count)
    lines = [f"+ {at(0)} {{idle*ipeak}} {at(EDGE_S)} {level(bits[0])}"]
    for index in range(1, count):
        if bits[index] != bits[index - 1]:
            edge = index * BIT_S
            lines.append(f"+ {at(edge)} {level(bits[index - 1])} {at(edge + EDGE_S)} {level(bits[index])}")
    lines.append(f"+ {at(count * BIT_S)} {level(bits[-1])} )")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write PRBS7 light as a subcircuit with a PWL current source.")
    parser.add_argument("output")
    parser.add_argument("--bits", type=int, required=True)
    arguments = parser.parse_args()
    if arguments.bits < 2:
        parser.error("--bits must be 2 or more")

    # write the subcircuit
    text = [f"* PRBS7 light, {1e-6 / BIT_S:.0f} Mb/s, {EDGE_S * 1e12:.0f} ps edges, {arguments.bits} bits",
            ".subckt prbs7_light cathode junction ipeak=1m idle=0 start=0",
            "ilight cathode junction pwl("]
    text += pwl_lines(arguments.bits)
    text += [".ends prbs7_light", ""]
    os.makedirs(os.path.dirname(os.path.abspath(arguments.output)), exist_ok=True)
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(text))
    print(f"prbs7_light: {arguments.bits} bits in {arguments.output}")


if __name__ == "__main__":
    main()
