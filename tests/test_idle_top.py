"""Tests that the idle bench's top level follows the IP's."""

import os
import re
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "netlist", "tundra_rx.spice")
BENCH = os.path.join(ROOT, "benches", "idle.sp")


# ports and element lines of one subcircuit, continuations joined
def subcircuit(text, name):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    ports, elements, inside = None, [], False
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            ports, inside = words[2:], True
        elif inside and words[:1] == [".ends"]:
            return ports, elements
        elif inside and words and not words[0].startswith("*"):
            elements.append(words)
    raise ValueError(f"no complete subcircuit {name}")


# differences between the IP's top level and the bench's, ammeters shorted
def differences(top_text, bench_text):
    top_ports, top_elements = subcircuit(top_text, "tundra_rx")
    bench_ports, bench_elements = subcircuit(bench_text, "tundra_rx_idle")
    found = []
    if top_ports != bench_ports:
        found.append(f"ports {top_ports} against {bench_ports}")

    # short each ammeter
    merged = {}

    def net(node):
        while node in merged:
            node = merged[node]
        return node

    instances = []
    for words in bench_elements:
        if words[0].startswith("vammeter_"):
            if len(words) != 4 or words[3] != "0":
                found.append(f"ammeter {words[0]} is not a 0 V source")
                continue
            first, second = net(words[1]), net(words[2])
            if first != second:
                merged[second] = first
        elif words[0].startswith("x"):
            instances.append(words)
        else:
            found.append(f"{words[0]} is neither an instance nor an ammeter")
    top_instances = [words for words in top_elements if words[0].startswith("x")]
    for words in top_elements:
        if not words[0].startswith("x"):
            found.append(f"{words[0]} in the IP's top level is not an instance")

    # compare the instances in order
    names = [words[0] for words in top_instances]
    bench_names = [words[0] for words in instances]
    if names != bench_names:
        found.append(f"instances {names} against {bench_names}")
    for top, bench in zip(top_instances, instances):
        if top[0] != bench[0]:
            continue
        if [net(node) for node in top[1:]] != [net(node) for node in bench[1:]]:
            found.append(f"{top[0]} connects {top[1:]} in the IP and {bench[1:]} in the bench")
    return found


# parts that the bench's loop reads, and its ammeters
def parts(bench_text):
    loop = re.search(r"^foreach part (.+)$", bench_text, re.MULTILINE)
    if not loop:
        raise ValueError("the bench has no foreach part loop")
    ammeters = re.findall(r"^vammeter_(\w+) ", bench_text, re.MULTILINE)
    return loop.group(1).split(), ammeters


class IdleTop(unittest.TestCase):
    def test_bench_follows_the_ip(self):
        print("idle: the bench's top level against netlist/tundra_rx.spice")
        with open(TOP) as handle:
            top = handle.read()
        with open(BENCH) as handle:
            bench = handle.read()
        self.assertEqual(differences(top, bench), [])

    def test_every_ammeter_is_read(self):
        with open(BENCH) as handle:
            loop, ammeters = parts(handle.read())
        self.assertEqual(sorted(loop), sorted(ammeters))
        self.assertEqual(len(loop), 8)


SMALL_TOP = """.subckt tundra_rx a b vdd vss
xone a n vdd vss cell_one
xtwo n b vdd vss cell_two
.ends tundra_rx
"""

SMALL_BENCH = """.subckt tundra_rx_idle a b vdd vss
xone a n vdd vss cell_one
xtwo n b vdd_two vss cell_two
vammeter_two vdd vdd_two 0
.ends tundra_rx_idle
"""


class Checker(unittest.TestCase):
    def test_matching_copy(self):
        self.assertEqual(differences(SMALL_TOP, SMALL_BENCH), [])

    def test_new_instance_in_the_ip(self):
        print("idle: an instance added to the IP alone is found")
        top = SMALL_TOP.replace(".ends", "xthree b vdd vss cell_three\n.ends")
        self.assertTrue(any("instances" in line for line in differences(top, SMALL_BENCH)))

    def test_moved_net(self):
        bench = SMALL_BENCH.replace("xone a n vdd", "xone a m vdd")
        self.assertTrue(any("xone" in line for line in differences(SMALL_TOP, bench)))

    def test_ammeter_with_a_value(self):
        bench = SMALL_BENCH.replace("vdd_two 0\n", "vdd_two 0.1\n")
        self.assertTrue(any("0 V" in line for line in differences(SMALL_TOP, bench)))

    def test_changed_ports(self):
        top = SMALL_TOP.replace("a b vdd vss\n", "a b c vdd vss\n", 1)
        self.assertTrue(any("ports" in line for line in differences(top, SMALL_BENCH)))

    def test_missing_subcircuit(self):
        with self.assertRaises(ValueError):
            differences(SMALL_TOP.replace(".ends tundra_rx", ""), SMALL_BENCH)


if __name__ == "__main__":
    unittest.main()
