#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# start.py    operating-point start of the feedback string
# ----------------------------------------------------------------------------

import argparse
import sys

UNITS   = 666
NOMINAL = 333


def nodesets(prefix, name):
    lines = [
        "* ----------------------------------------------------------------------------",
        f"* {name}    operating-point start of the feedback string",
        "* ----------------------------------------------------------------------------",
        "* Written by benches/start.py, do not edit",
        "",
        "* A Newton step that throws a tap far from its value stops the r3_cmc",
        "* instances of the string from conducting, and every node turns NaN, so",
        "* gmin stepping (noopiter in the sign-off options) starts from the ideal",
        "* string ratios. The hold capacitors float while SAMPLE is low. A run",
        "* with uic must not include this file, since ngspice then takes every",
        "* nodeset as an initial value.",
        "",
        f".nodeset v(vout)={{vnom}} v({prefix}fb)=0.6",
        f".nodeset v({prefix}xcmp.holdp)=0.6 v({prefix}xcmp.holdn)=0.6",
    ]
    for tap in range(1, UNITS):
        node = f"{prefix}fbn" if tap == NOMINAL else f"{prefix}xfb.tap[{tap}]"
        lines.append(f".nodeset v({node})={{vnom*{tap}/{UNITS}}}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the nodesets of the string taps")
    parser.add_argument("prefix", help="instance path of the regulator, 'xdut.' or '' for a hand-wired bench")
    parser.add_argument("name", help="name of the include, for its banner")
    arguments = parser.parse_args()
    sys.stdout.write(nodesets(arguments.prefix, arguments.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
