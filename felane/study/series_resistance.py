# ----------------------------------------------------------------------------
# felane/study/series_resistance.py
# Wire resistance between two nodes of an extracted netlist
# ----------------------------------------------------------------------------
#
# Reads the R elements of a netlist from signoff extract, drives 1 A from
# the first node into the second and prints the voltage it takes. Devices
# are left out, so only the wiring between the two nodes counts.

import argparse
import sys

import numpy


def resistors(path):
    found = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 4 and words[0].upper().startswith("R"):
                found.append((words[1], words[2], float(words[3])))
    return found


def connected(elements, start):
    """Nodes that resistors join to start."""
    reached = {start}
    grown = True
    while grown:
        grown = False
        for a, b, _ in elements:
            if (a in reached) != (b in reached):
                reached.update((a, b))
                grown = True
    return reached


def between(elements, first, second):
    touched = {node for element in elements for node in element[:2]}
    for node in (first, second):
        if node not in touched:
            raise ValueError("no resistor touches node %s" % node)
    nodes = sorted(connected(elements, first))
    if second not in nodes:
        raise ValueError("%s and %s are not joined by resistors" % (first, second))
    elements = [element for element in elements if element[0] in nodes]
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in elements:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    kept = [number for number in range(len(nodes)) if number != index[second]]
    current = numpy.zeros(len(kept))
    current[kept.index(index[first])] = 1.0
    voltages = numpy.linalg.solve(conductance[numpy.ix_(kept, kept)], current)
    return voltages[kept.index(index[first])]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wire resistance between two nodes of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("first")
    parser.add_argument("second")
    args = parser.parse_args(argv)
    try:
        ohms = between(resistors(args.netlist), args.first, args.second)
    except (OSError, ValueError, numpy.linalg.LinAlgError) as error:
        print("series_resistance: %s" % error, file=sys.stderr)
        return 1
    print("%s to %s: %.2f ohm" % (args.first, args.second, ohms))
    return 0


if __name__ == "__main__":
    sys.exit(main())
