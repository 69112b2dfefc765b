#!/usr/bin/env python3
"""Merge the parallel fingers of each transistor in an extracted netlist.

Usage: merge_fingers.py IN.spice OUT.spice

The input is Magic's extraction of one drawn block as `signoff extract`
writes it: one flat subcircuit, one MOSFET line for each drawn finger, and
the wiring capacitance. Fingers with the same model, gate, body, length and
finger width, whose source and drain join the same two nets (in either
order), are one transistor in parallel. Each such group becomes one line
with nf fingers and the summed width, and with the junction areas and
perimeters summed on the net where each lies. Every other line (resistors,
MIM capacitors, wiring capacitance, ties) is copied unchanged.

Why: ngspice evaluates every line as its own BSIM4 instance, so a block
drawn with 48 fingers costs 48 evaluations at every iteration. A merged
line with nf = 48 is the same transistor to the kit's model: the model
takes its bin from w/nf, its drain resistance from nf/w and its mismatch
from the total gate area. The wiring capacitance is on the nets and is
kept as extracted.

The output is a generated file: its first line says so, and the build
writes it again from the layout.
"""

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("ad", "as", "pd", "ps")


def logical_lines(text):
    """The netlist's lines, with continuation lines joined to the line before."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number, with or without a scale letter (Magic writes 2.78348k)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        raise SystemExit(f"merge_fingers: cannot read the number {text!r}")
    return float(match[1]) * SCALE.get(match[2] or "", 1)


def parse_device(line):
    """(name, d, g, s, b, model, {parameter: text}) of a MOSFET line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or not MOSFET.match(words[5]):
        return None
    values = {}
    for word in words[6:]:
        if "=" not in word:
            raise SystemExit(f"merge_fingers: unexpected word {word!r} in {line[:80]!r}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise SystemExit(f"merge_fingers: no {key} in {line[:80]!r}")
    return words[0], *words[1:5], words[5], values


def merge(text):
    """The netlist with each group of parallel fingers on one line, and (fingers, lines) counted."""
    out, groups, order = [], {}, []
    fingers = 0
    for line in logical_lines(text):
        device = parse_device(line)
        if device is None:
            out.append(line)
            continue
        fingers += 1
        name, drain, gate, source, body, model, values = device
        nf = int(number(values.get("nf", "1")))
        finger_w = number(values["w"]) / nf
        others = tuple(sorted((key, value) for key, value in values.items() if key not in (*SUMMED, "w", "nf")))
        key = (model, gate, body, frozenset((drain, source)), round(finger_w, 6), others)
        if key not in groups:
            groups[key] = {"name": name, "d": drain, "g": gate, "s": source, "b": body, "model": model,
                           "w": 0.0, "nf": 0, "others": others, **{one: 0.0 for one in SUMMED}}
            order.append(key)
            out.append(key)  # The merged line takes the first finger's place.
        group = groups[key]
        group["w"] += number(values["w"])
        group["nf"] += nf
        same = drain == group["d"]  # A finger drawn the other way round has its drain on the group's source net.
        group["ad"] += number(values.get("ad" if same else "as", "0"))
        group["as"] += number(values.get("as" if same else "ad", "0"))
        group["pd"] += number(values.get("pd" if same else "ps", "0"))
        group["ps"] += number(values.get("ps" if same else "pd", "0"))
    lines = []
    for entry in out:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        group = groups[entry]
        extra = "".join(f" {key}={value}" for key, value in group["others"])
        lines.append(f"{group['name']} {group['d']} {group['g']} {group['s']} {group['b']} {group['model']}"
                     f" ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g}"
                     f" w={group['w']:.6g} nf={group['nf']}{extra}")
    return "\n".join(lines), fingers, len(order)


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.split("\n\n")[1])
    source, target = map(Path, sys.argv[1:])
    text = source.read_text()
    first, _, rest = text.partition("\n")
    match = re.fullmatch(r"\* (\S+), extracted by Magic", first.strip())
    if not match:
        raise SystemExit(f"merge_fingers: {source} does not start as signoff extract writes an extraction")
    merged, fingers, devices = merge(rest)
    header = (f"* {match[1]}, extracted by Magic through signoff extract, with parallel fingers merged\n"
              f"* generated by scripts/merge_fingers.py from {source.name}: {fingers} fingers on {devices} lines\n")
    target.write_text(header + merged)
    print(f"{match[1]}: {fingers} fingers on {devices} lines")


if __name__ == "__main__":
    main()
