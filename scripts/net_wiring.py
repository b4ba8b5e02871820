#!/usr/bin/env python3
"""Wiring capacitance on each net of an extracted netlist (its C lines, devices aside)."""

import argparse
import os
import re
import sys

SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}
VALUE = re.compile(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnu]?)[fF]?$")


def fail(message):
    print(f"# {message}")
    sys.exit(2)


def femtofarads(text):
    match = VALUE.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def wiring(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing")
    totals = {}
    with open(path) as netlist:
        for number, line in enumerate(netlist, 1):
            words = line.split("$")[0].split()
            if not words or not words[0][0] in "cC":
                continue
            if len(words) != 4:
                fail(f"{path}:{number}: a capacitor needs two nets and a value: {line.strip()}")
            value = femtofarads(words[3])
            if value is None:
                fail(f"{path}:{number}: {words[3]} is no capacitance")
            for net in words[1:3]:
                totals[net] = totals.get(net, 0.0) + value
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("nets", nargs="*", help="nets to print (default: all, largest first)")
    args = parser.parse_args()

    totals = wiring(args.netlist)
    nets = args.nets or sorted(totals, key=totals.get, reverse=True)
    for net in nets:
        if net not in totals:
            fail(f"{net} has no wiring capacitance in {args.netlist}")
        print(f"{net}_fF = {totals[net]:.1f}")


if __name__ == "__main__":
    main()
