# ----------------------------------------------------------------------------
# felane/characterise/stress.py
# Device-voltage stress bench, run by signoff
# ----------------------------------------------------------------------------
#
# Standard library only. signoff runs this once for each corner and `at`
# point, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. Each deck
# named on the command line is written into SIGNOFF_DIR with the header and
# the extracted cells included, and run there by ngspice; its output goes to
# standard output, where signoff reads the figures.

import argparse
import os
import sys

from felane.characterise.corners import NGSPICE_ERROR, run_ngspice, spiceinit
from felane.layout import sizes

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
GENERATOR = "felane/characterise/stress.py"
MARKER = "*@"

# Largest step of a searched transient. A 20 ps step read forward Vbc 17 mV
# high against 8 ps edges.
LARGEST_STEP = 1e-12

# Terminal pairs of each search: kit device, pairs, and whether the sign counts
SEARCHES = {
    "mos":     ("sg13_lv_nmos", (("g", "s"), ("d", "s"), ("g", "d")), False),
    "vce":     ("npn13g2",      (("c", "e"),), True),
    "vbe_rev": ("npn13g2",      (("e", "b"),), True),
    "vbc_fwd": ("npn13g2",      (("b", "c"),), True),
}
NODE_ORDER = {"sg13_lv_nmos": ("d", "g", "s", "b"), "npn13g2": ("c", "b", "e", "bn")}


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# Device search
# ----------------------------------------------------------------------------

def instance_cells(deck_text):
    """Subcircuit and outer nets of every instance in the deck."""
    found = {}
    for words in sizes.statements(deck_text):
        head = words[0].lower()
        if head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found[head] = (nodes[-1], [node.lower() for node in nodes[:-1]])
    return found


def subcircuit(netlist_text, cell):
    """Ports of a subcircuit in the netlist."""
    for words in sizes.statements(netlist_text):
        if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return words[1], [port.lower() for port in words[2:]]
    raise StressError("the netlist defines no subcircuit %s" % cell)


def device_nodes(instance, model, cells, netlist_text):
    """Terminal nodes, as ngspice names them, of every device of one kind in an instance."""
    if instance not in cells:
        raise StressError("the deck has no instance %s" % instance)
    cell, outer = cells[instance]
    name, ports = subcircuit(netlist_text, cell)
    if len(ports) != len(outer):
        raise StressError("%s has %d nodes, %s has %d ports" % (instance, len(outer), cell, len(ports)))
    mapping = dict(zip(ports, outer))
    try:
        devices = sizes.instances(netlist_text, name, with_nodes=True)
    except sizes.SizeError as error:
        raise StressError(str(error))
    found = []
    for device, (kind, _, nodes) in sorted(devices.items()):
        if kind.lower() != model:
            continue
        if len(nodes) != len(NODE_ORDER[model]):
            raise StressError("%s.%s has %d nodes, a %s has %d"
                              % (instance, device, len(nodes), model, len(NODE_ORDER[model])))
        named = {}
        for terminal, node in zip(NODE_ORDER[model], nodes):
            node = node.lower()
            if node in ("0", "gnd"):
                named[terminal] = "0"
            else:
                named[terminal] = mapping.get(node, "%s.%s" % (instance, node))
        found.append(("%s.%s" % (instance, device), named))
    if not found:
        raise StressError("%s (%s) holds no %s" % (instance, cell, model))
    return found


def voltage(node):
    return "0" if node == "0" else "v(%s)" % node


def search_lines(search, figure, instances, cells, netlist_text):
    """Control lines that print the highest voltage of one search over the current plot."""
    if search not in SEARCHES:
        raise StressError("unknown search %s; known: %s" % (search, ", ".join(sorted(SEARCHES))))
    model, pairs, signed = SEARCHES[search]
    # A device never biased that way reads 0, not a negative figure.
    lines = ["let %s = 0" % figure]
    for instance in instances:
        for _, named in device_nodes(instance, model, cells, netlist_text):
            for first, second in pairs:
                difference = "%s - %s" % (voltage(named[first]), voltage(named[second]))
                if not signed:
                    difference = "abs(%s)" % difference
                lines += [
                    "let felane_pair = vecmax(%s)" % difference,
                    "if felane_pair > %s" % figure,
                    "let %s = felane_pair" % figure,
                    "end",
                ]
    lines.append('echo "%s = $&%s"' % (figure, figure))
    return lines


def largest_step(line):
    """Largest time step of a tran line, in seconds; None for another analysis."""
    words = [word for word in line.split() if word.lower() != "uic"]
    if not words or words[0].lower() != "tran":
        return None
    if len(words) < 5:
        raise StressError("'%s' gives no largest step" % line.strip())
    try:
        return sizes.value(words[4], "tmax")
    except sizes.SizeError as error:
        raise StressError("'%s': %s" % (line.strip(), error))


def expand(deck_text, netlist_text):
    """The deck with every search marker written out."""
    cells = instance_cells(deck_text)
    out = []
    step = None
    for line in deck_text.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head in ("op", "tran", "dc", "ac"):
            step = largest_step(line)
        if line.startswith(MARKER):
            words = line[len(MARKER):].split()
            if len(words) < 3:
                raise StressError("'%s' needs a search, a figure and at least one instance" % line.strip())
            if step is not None and step > LARGEST_STEP * (1 + 1e-9):
                raise StressError("'%s' reads a transient whose largest step is %g s, above %g s"
                                  % (line.strip(), step, LARGEST_STEP))
            out += search_lines(words[0], words[1].lower(), [word.lower() for word in words[2:]],
                                cells, netlist_text)
        else:
            out.append(line.replace("$ROOT", ROOT))
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def write_deck(template, header, netlist, folder):
    """The run deck: title, header, cells and the expanded template."""
    try:
        with open(template) as handle:
            deck_text = handle.read()
        with open(netlist) as handle:
            netlist_text = handle.read()
    except FileNotFoundError as error:
        raise StressError("%s: no such file" % error.filename)
    lines = deck_text.splitlines()
    if not lines:
        raise StressError("%s is empty" % template)
    body = expand("\n".join(lines[1:]), netlist_text)
    text = "%s\n* written by %s from %s\n.include %s\n.include %s\n%s" % (
        lines[0], GENERATOR, os.path.relpath(template, ROOT), header, netlist, body)
    path = os.path.join(folder, os.path.splitext(os.path.basename(template))[0] + ".run.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def run_deck(path, folder):
    """ngspice output of one deck; a failed run raises."""
    status, text = run_ngspice(folder, os.path.basename(path))
    problems = [line.strip() for line in text.splitlines() if NGSPICE_ERROR.search(line)]
    if status != 0 or problems:
        raise StressError("%s: ngspice exited with %d%s" % (
            os.path.basename(path), status, "; " + "; ".join(problems[:3]) if problems else ""))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stress bench: highest device voltages of each deck")
    parser.add_argument("decks", nargs="+")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        print("stress: %s is not set; signoff runs this bench" % error.args[0], file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
        for template in args.decks:
            path = write_deck(os.path.join(ROOT, template), header, netlist, folder)
            sys.stdout.write(run_deck(path, folder))
            sys.stdout.flush()
    except (StressError, OSError) as error:
        print("stress: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
