#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# start.py    operating-point start of the feedback string and the logic
# ----------------------------------------------------------------------------

import argparse
import sys

UNITS     = 666
TAPS      = (*range(206, 238), *range(317, 380))   # string nodes below the top run
FBN       = 332.5                                   # half a unit below tap[333]
TREE_BASE = {"tree12": 348, "tree18": 237}          # tap of the first level-0 leaf
LEVELS    = 4                                       # code[0..3]; code[4] is inverted
RAIL      = "{min(vdd - 0.1, 2.8)}"                 # clamped local rail of fb_ladder

# Comparator with SAMPLE and CMP_CLK low: tracking off, latch reset high
CMP_HIGH = ("clkb", "evalb", "outa", "outb", "q", "sampb", "sampd", "seta", "setb",
            "sidea", "sideb", "slowb", "slowe", "tail", "trackb")
CMP_LOW  = ("clki", "clkr", "evmid", "outab", "outbb", "qb", "samp", "slowd", "track", "srmidb")


def tree_taps(base):
    """Tap under each selector node with every TRIM pin low.

    A level-0 node picks tap base-2i (code[0] low), a node of level L below 4
    follows its even child, and the level-4 node follows tree_3[1] (code[4]
    high inside the block when its pin is low).
    """
    taps = {}
    for level in range(LEVELS):
        for node in range(16 >> level):
            taps[(level, node)] = base - 2 * node * (1 << level)
    taps[(LEVELS, None)] = taps[(LEVELS - 1, 1)]
    return taps


def nodesets(prefix, name):
    sets = [(f"v(vout)", "{vnom}"), (f"v({prefix}fb)", 0.6),
            (f"v({prefix}xcmp.holdp)", 0.6), (f"v({prefix}xcmp.holdn)", 0.6)]
    for tap in TAPS:
        sets.append((f"v({prefix}xfb.tap[{tap}])", f"{{vnom*{tap}/{UNITS}}}"))
    sets.append((f"v({prefix}fbn)", f"{{vnom*{FBN}/{UNITS}}}"))
    for tree, base in TREE_BASE.items():
        for (level, node), tap in tree_taps(base).items():
            where = f"{tree}_{level}" if node is None else f"{tree}_{level}[{node}]"
            sets.append((f"v({prefix}xfb.{where})", f"{{vnom*{tap}/{UNITS}}}"))
    # Gate and mirror nodes at their levels for a load of a few mA, between
    # the extremes of 10 uA and 20 mA, so that the first Newton step keeps
    # the pass device's gate, and so its current, in range. Around the whole
    # regulator the tail, the pair's drains and ISENSE start at their 10 uA
    # levels, since from their few-mA levels the 1.8 V range at 2.0 V and
    # 105 C found no operating point. The hand-wired benches keep the few-mA
    # levels, from which every stability point converges.
    tail, isense, side_a, side_b = (1.11, 0.87, 0.457, 0.459) if prefix else (1.3, 1.1, 0.6, 0.63)
    sets += [(f"v({prefix}vg)", "{vdd - 0.8}"), (f"v({prefix}vr)", "{vdd - 0.8}"),
             (f"v({prefix}tail)", tail), (f"v({prefix}isense)", isense),
             (f"v({prefix}xbuf.a)", side_a), (f"v({prefix}xbuf.b)", side_b),
             (f"v({prefix}xbuf.pu)", "{vdd - 1.0}"), (f"v({prefix}xbuf.yg)", "{vdd - 0.21}"),
             (f"v({prefix}xbuf.yr)", "{vdd - 0.21}"), (f"v({prefix}xabl.pd)", "{vdd - 0.95}"),
             (f"v({prefix}xabl.pg)", "{vdd - 0.95}")]
    # Cascode bias and cascode sources; from 0 V the cascodes start cut off
    sets += [(f"v({prefix}xbuf.cb)", "{min(vdd - 0.1, 2.1)}"), (f"v({prefix}xbuf.cm)", 1.4),
             (f"v({prefix}xbuf.cl)", 0.7), (f"v({prefix}xbuf.dg)", 1.4),
             (f"v({prefix}xbuf.dr)", 1.4), (f"v({prefix}xbuf.du)", 1.4),
             (f"v({prefix}xabl.sn)", 0.82), (f"v({prefix}xabl.pn)", 0.9)]
    sets += [(f"v({prefix}xfb.rail)", RAIL), (f"v({prefix}xfb.good)", RAIL),
             (f"v({prefix}xfb.sense)", 0), (f"v({prefix}xfb.bad)", 0)]
    # The top diode is two devices on one gate, so clamp[2] sits halfway along it
    sets += [(f"v({prefix}xfb.clamp[{stage}])", f"{{{RAIL[1:-1]} * {level}}}")
             for stage, level in enumerate(("1 / 3", "2 / 3", "5 / 6"))]
    sets += [(f"v({prefix}xfb.mirror)", f"{{{RAIL[1:-1]} - 0.9}}")]
    for bit in range(6):
        # TRIM pins idle low; SEL18 at the run's range
        low, high = ("{vddl * vsel}", "{vddl * (1 - vsel)}") if bit == 5 else (0, "{vddl}")
        on, off = ((f"{{{RAIL[1:-1]} * vsel}}", f"{{{RAIL[1:-1]} * (1 - vsel)}}") if bit == 5
                   else (0, RAIL))
        sets += [
            (f"v({prefix}xfb.in_t[{bit}])", low), (f"v({prefix}xfb.in_b[{bit}])", high),
            (f"v({prefix}xfb.sa[{bit}])", on), (f"v({prefix}xfb.sb[{bit}])", off),
            (f"v({prefix}xfb.code[{bit}])", on), (f"v({prefix}xfb.code_b[{bit}])", off),
        ]
        # Cascode sources: low under the input device that is on
        idle = ("{(vddl - 0.6) * (1 - vsel)}", "{(vddl - 0.6) * vsel}") if bit == 5 else ("{vddl - 0.6}", 0)
        sets += [(f"v({prefix}xfb.casa[{bit}])", idle[0]), (f"v({prefix}xfb.casb[{bit}])", idle[1])]
    sets += [(f"v({prefix}xcmp.{node})", "{vddl}") for node in CMP_HIGH]
    sets += [(f"v({prefix}xcmp.{node})", 0) for node in CMP_LOW]
    sets += [(f"v({prefix}xcmp.srmida)", "{vddl - 0.17}"), ("v(cmp_out)", "{vddl}")]

    lines = [
        "* ----------------------------------------------------------------------------",
        f"* {name}    operating-point start of the feedback string and the logic",
        "* ----------------------------------------------------------------------------",
        "* Written by benches/start.py, do not edit",
        "",
        "* A Newton step that throws a tap far from its value stops the r3_cmc",
        "* instances of the string from conducting, and every node turns NaN, so",
        "* every node that is not a device's own starts near its value: the ideal",
        "* string ratios, the selector nodes at the taps that the idle TRIM pins",
        "* pick, the buffer and mirror at a load of a few mA, the shifters,",
        "* detector and rail at their levels for the run's supplies and range,",
        "* and the comparator with SAMPLE and CMP_CLK low. Newton starts from",
        "* here; gmin stepping follows only where it fails.",
        "* The hold capacitors float while SAMPLE is low. A run with uic must not",
        "* include this file, since ngspice then takes every nodeset as an",
        "* initial value.",
        "",
    ]
    lines += [f".nodeset {node}={value}" for node, value in sets]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="write the operating-point nodesets of the regulator")
    parser.add_argument("prefix", help="instance path of the regulator, 'xdut.' or '' for a hand-wired bench")
    parser.add_argument("name", help="name of the include, for its banner")
    arguments = parser.parse_args()
    sys.stdout.write(nodesets(arguments.prefix, arguments.name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
