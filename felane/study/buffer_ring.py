# ----------------------------------------------------------------------------
# felane/study/buffer_ring.py
# cml_buf_x2 ring, fanout delays and output wiring
# ----------------------------------------------------------------------------
#
# Every deck runs on the netlists that signoff extract writes, with VBN
# from the extracted bias_mirror and its 50 uA reference from VCC. The ring
# period is read in Python from the waveform, and the driven delays by
# ngspice's own measure lines, so the ring and its cross-check share no
# measurement code.

import argparse
import concurrent.futures
import os
import sys

import numpy

from felane.characterise import cross, liberty
from felane.study import series_resistance

GENERATOR = "felane/study/buffer_ring.py"

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

RING_CELL     = "cml_buf_x2"
LOAD_CELL     = "cml_buf_x1"
MIRROR_CELL   = "bias_mirror"
CELLS         = (RING_CELL, LOAD_CELL, MIRROR_CELL)
OUTPUTS       = ("Y", "Y_N")

# cml_buf_x1 beside it, as the study that sized cml_buf_x2 was matched to it
WIRED         = (RING_CELL, LOAD_CELL)
REFERENCE     = 50e-6                       # A
REPLICA       = "npn13G2 Nx=1 le=0.9u we=0.07u"
HIGH_OFFSET   = 0.05                        # V above VCC less vbe, L1
LOW_OFFSET    = -0.20
CROSS_CORNER  = "tt"

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------

STAGES        = 4
RING_STEP     = 0.25e-12                    # s, largest step
RING_STOP     = 2.5e-9                      # s
RING_FROM     = 0.5e-9                      # s, first counted crossing after this
RING_PERIODS  = 24                          # counted periods
SETTLED_PCT   = 1.0                         # first half against second half
LEAST_SWING   = 0.1                         # V peak-to-peak of every output

# A ring of extracted cml_buf_x1 at tt read a stage of 3.331 ps at a 1 ps
# step, 3.315 ps at 0.5 ps, 3.311 ps at 0.25 ps and 3.302 ps at 0.1 ps.
# Its period held within 0.1% from the second period on.

# ----------------------------------------------------------------------------
# Driven decks
# ----------------------------------------------------------------------------

RATE          = 1e9                         # Hz
EDGE          = 8e-12                       # s, straight ramp
DRIVE_STEP    = 0.5e-12                     # s, largest step
DRIVE_STOP    = 3e-9                        # s
RISE_AT       = 2e-9                        # s, rising input edge read
FALL_AT       = 2.5e-9                      # s, falling input edge read
SETTLED_AHEAD = 20e-12                      # s before an edge, settled level
LONGEST_DELAY = 50                          # ps, past it an edge was missed
FANOUTS       = ((RING_CELL, 4), (LOAD_CELL, 2))
CHAIN         = 5
MIDDLE        = 3

# Against a 0.1 ps step, the 0.5 ps step moved every driven delay of the
# extracted cml_buf_x1 decks at tt by 0.3% or less.

# The middle stage of the chain sees an edge shaped by two stages and
# drives one input, as a ring stage does. The ring runs at its own rate,
# where an output need not settle before the next edge, so the two may
# differ by some percent. A band of 10% still refuses a factor of 2, such
# as a period read over four stage delays instead of eight or a chain
# delay read across two stages. On a ring and chain of extracted
# cml_buf_x1 at tt the two lay 1.2% apart.
CROSS_BAND    = 0.10


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def netlist(extracted, cell):
    path = os.path.join(extracted, cell + ".spice")
    if not os.path.isfile(path):
        raise StudyError("%s: no such file" % path)
    return os.path.abspath(path)


def corner(limits, name):
    """vdd, temperature and vbe of a locked corner."""
    try:
        return cross.corner(limits, name)
    except cross.CrossError as error:
        raise StudyError(str(error))
    except (KeyError, TypeError) as error:
        raise StudyError("%s: corner %s lacks %s" % (limits, name, error))


def header(extracted, corner_name, temp, cells):
    lines = cross.header_lines(corner_name, temp)
    return lines + [".include %s" % netlist(extracted, cell) for cell in cells]


def levels(vdd, vbe):
    return vdd - vbe + HIGH_OFFSET, vdd - vbe + LOW_OFFSET


def run(folder, text, where):
    try:
        return cross.run_deck(folder, text, where)
    except cross.CrossError as error:
        raise StudyError(str(error))


# ----------------------------------------------------------------------------
# Ring deck
# ----------------------------------------------------------------------------

def ring_nodes():
    return [("N%d" % stage, "N%d_N" % stage) for stage in range(1, STAGES + 1)]


def ring_wave_names():
    return ["v(%s)" % node.lower() for pair in ring_nodes() for node in pair]


def ring_deck(extracted, corner_name, temp, vdd, vbe):
    """Four cml_buf_x2 with crossed feedback, started from one state by .ic."""
    high, low = levels(vdd, vbe)
    nodes = ring_nodes()
    lines = ["* %s ring of %d, crossed feedback, written by %s" % (RING_CELL, STAGES, GENERATOR)]
    lines += header(extracted, corner_name, temp, (RING_CELL, MIRROR_CELL))
    lines += ["vcc VCC 0 %g" % vdd, "iref VCC VBN %g" % REFERENCE, "xbias VBN VCC 0 %s" % MIRROR_CELL]

    # last stage crossed into the first
    last, last_n = nodes[-1]
    sources = [(last_n, last)] + nodes[:-1]
    for stage, ((a, a_n), (y, y_n)) in enumerate(zip(sources, nodes), start=1):
        lines.append("x%d %s %s %s %s VBN VCC 0 %s" % (stage, a, a_n, y, y_n, RING_CELL))

    # Every output is set high, which the first stage contradicts. With
    # .ic on the first stage alone ngspice found no operating point at tt.
    lines.append(".ic " + " ".join("v(%s)=%.4f v(%s)=%.4f" % (y, high, y_n, low) for y, y_n in nodes))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "tran %.6g %.6g 0 %.6g" % (RING_STEP, RING_STOP, RING_STEP),
              "wrdata wave.txt %s" % " ".join(ring_wave_names()), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Ring figures
# ----------------------------------------------------------------------------

def rising_crossings(times, values, level, start):
    """Every upward crossing of a level after start, interpolated."""
    found = []
    for index in range(len(times) - 1):
        if times[index + 1] <= start:
            continue
        low, high = values[index] - level, values[index + 1] - level
        if low < 0 <= high:
            moment = times[index] + (times[index + 1] - times[index]) * low / (low - high)
            if moment > start:
                found.append(moment)
    return found


def peak_to_peak(times, values, start, stop):
    window = [value for time, value in zip(times, values) if start <= time <= stop]
    if len(window) < 2:
        raise StudyError("fewer than two points from %.4g to %.4g ps" % (start * 1e12, stop * 1e12))
    return max(window) - min(window)


def least(values):
    """Name and value of the least of a {name: value}."""
    if not values:
        raise StudyError("no value to compare")
    name = min(values, key=lambda key: values[key])
    return name, values[name]


def settled(first, second, what):
    """First and second half within SETTLED_PCT of their mean."""
    mean = (first + second) / 2
    if mean <= 0 or abs(first - second) > SETTLED_PCT / 100 * mean:
        raise StudyError("%s is %.4g in the first half of the counted periods and %.4g in the second, "
                         "more than %g%% apart: the ring has not settled" % (what, first, second, SETTLED_PCT))


def ring_figures(wave, start=RING_FROM, periods=RING_PERIODS):
    """Stage delay, period and least swing over a fixed count of later periods."""
    times = wave["time"]
    first, first_n = [name.lower() for name in ring_nodes()[0]]
    difference = [a - b for a, b in zip(wave["v(%s)" % first], wave["v(%s)" % first_n])]
    window = [value for time, value in zip(times, difference) if time >= start]
    if len(window) < 2:
        raise StudyError("the ring run ends at %.4g ps, before %.4g ps" % (times[-1] * 1e12, start * 1e12))
    level = (max(window) + min(window)) / 2
    moments = rising_crossings(times, difference, level, start)
    if len(moments) < periods + 1:
        raise StudyError("%d rising crossings of %s - %s after %.4g ps, not %d: the ring does not oscillate "
                         "for %d periods" % (len(moments), first, first_n, start * 1e12, periods + 1, periods))
    moments = moments[:periods + 1]

    swings = {name: peak_to_peak(times, wave[name], moments[0], moments[-1]) for name in ring_wave_names()}
    node, swing = least(swings)
    if swing < LEAST_SWING:
        raise StudyError("%s swings %.1f mV, under %g mV: the ring does not oscillate"
                         % (node, swing * 1e3, LEAST_SWING * 1e3))

    # each half of the counted periods alike
    half = periods // 2
    halves = ((moments[0], moments[half], half), (moments[half], moments[-1], periods - half))
    settled(*[(stop - begin) / count * 1e12 for begin, stop, count in halves], what="the period in ps")
    settled(*[least({name: peak_to_peak(times, wave[name], begin, stop) for name in ring_wave_names()})[1] * 1e3
              for begin, stop, _ in halves], what="the least swing in mV")

    period = (moments[-1] - moments[0]) / periods
    return {"stage_ps": period / (2 * STAGES) * 1e12, "period_ps": period * 1e12,
            "swing_mv": swing * 1e3, "swing_node": node[2:-1].upper()}


def read_ring_wave(path):
    try:
        return liberty.read_wave(path, ring_wave_names())
    except liberty.CharacteriseError as error:
        raise StudyError(str(error))


# ----------------------------------------------------------------------------
# Driven decks
# ----------------------------------------------------------------------------

def drive_lines():
    """L1 drive from a replica npn13G2 at 1 mA, straight ramps at 1 GHz."""
    period = 1 / RATE
    return ["irep rep 0 1m", "xrep VCC VCC rep 0 %s" % REPLICA,
            "bvbe VBE_REP 0 V = v(VCC) - v(rep)",
            "vsq sq 0 pulse(0 1 0 %g %g %g %g)" % (EDGE, EDGE, period / 2 - EDGE, period),
            "ba A 0 V = v(VCC) - v(VBE_REP) %+g + %g * v(sq)" % (LOW_OFFSET, HIGH_OFFSET - LOW_OFFSET),
            "bb A_N 0 V = v(VCC) - v(VBE_REP) %+g - %g * v(sq)" % (HIGH_OFFSET, HIGH_OFFSET - LOW_OFFSET)]


def delay_lines(name, source, target):
    """Rising and falling delay, 50% of the input difference to 50% of the output difference.

    The output difference of an extracted buffer is not centred on zero
    (-250 mV to +272 mV for cml_buf_x1 at fanout 2 at tt), so each 50%
    point is taken midway between the settled levels 20 ps before the edge
    and 20 ps before the next one, not at zero.
    """
    lines = ["let %s_in = v(%s) - v(%s)" % (name, source[0].lower(), source[1].lower()),
             "let %s_out = v(%s) - v(%s)" % (name, target[0].lower(), target[1].lower())]
    moments = (RISE_AT - SETTLED_AHEAD, FALL_AT - SETTLED_AHEAD, 2 * FALL_AT - RISE_AT - SETTLED_AHEAD)
    for signal in ("in", "out"):
        for index, moment in enumerate(moments):
            lines.append("meas tran %s_%s_%d find %s_%s at=%.6g" % (name, signal, index, name, signal, moment))
    for edge, before, after, at in (("rise", 0, 1, RISE_AT), ("fall", 1, 2, FALL_AT)):
        for signal in ("in", "out"):
            middle = "%s_%s_%s_mid" % (name, edge, signal)
            lines += ["let %s = (%s_%s_%d + %s_%s_%d) / 2" % (middle, name, signal, before, name, signal, after),
                      'set %s = "$&%s"' % (middle, middle)]
        start = at - SETTLED_AHEAD
        lines += ["meas tran %s_%s trig %s_in val=$%s_%s_in_mid %s=1 td=%.6g"
                  " targ %s_out val=$%s_%s_out_mid %s=1 td=%.6g"
                  % (name, edge, name, name, edge, edge, start, name, name, edge, edge, start),
                  "let %s_%s_ps = %s_%s * 1e12" % (name, edge, name, edge),
                  'echo "%s_%s_ps = $&%s_%s_ps"' % (name, edge, name, edge)]
    return lines


def delay_names(name):
    return ["%s_%s_ps" % (name, edge) for edge in ("rise", "fall")]


def fanout_name(cell, fanout):
    return "%s_fo%d" % (cell, fanout)


def fanout_deck(extracted, corner_name, temp, vdd):
    """cml_buf_x2 into four cml_buf_x1 and cml_buf_x1 into two, one drive, one run."""
    lines = ["* %s at fanout 4 and %s at fanout 2, written by %s" % (RING_CELL, LOAD_CELL, GENERATOR)]
    lines += header(extracted, corner_name, temp, CELLS)
    lines += ["vcc VCC 0 %g" % vdd] + drive_lines()

    # each buffer and its loads on a bias_mirror of their own
    measures = []
    for cell, fanout in FANOUTS:
        name = fanout_name(cell, fanout)
        bias, y, y_n = "VBN_%s" % name, "Y_%s" % name, "YN_%s" % name
        lines += ["iref_%s VCC %s %g" % (name, bias, REFERENCE), "xbias_%s %s VCC 0 %s" % (name, bias, MIRROR_CELL),
                  "xdut_%s A A_N %s %s %s VCC 0 %s" % (name, y, y_n, bias, cell)]
        for load in range(1, fanout + 1):
            lines.append("xload_%s_%d %s %s Z_%s_%d ZN_%s_%d %s VCC 0 %s"
                         % (name, load, y, y_n, name, load, name, load, bias, LOAD_CELL))
        measures += delay_lines(name, ("A", "A_N"), (y, y_n))
    lines += [".control", "tran %.6g %.6g 0 %.6g" % (DRIVE_STEP, DRIVE_STOP, DRIVE_STEP)] + measures
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def chain_name():
    return "chain_%d" % MIDDLE


def chain_deck(extracted, corner_name, temp, vdd):
    """Open chain of five cml_buf_x2 on the same drive, the middle stage read."""
    lines = ["* %s chain of %d, written by %s" % (RING_CELL, CHAIN, GENERATOR)]
    lines += header(extracted, corner_name, temp, (RING_CELL, MIRROR_CELL))
    lines += ["vcc VCC 0 %g" % vdd, "iref VCC VBN %g" % REFERENCE, "xbias VBN VCC 0 %s" % MIRROR_CELL]
    lines += drive_lines()
    nodes = [("A", "A_N")] + [("C%d" % stage, "C%d_N" % stage) for stage in range(1, CHAIN + 1)]
    for stage in range(1, CHAIN + 1):
        (a, a_n), (y, y_n) = nodes[stage - 1], nodes[stage]
        lines.append("x%d %s %s %s %s VBN VCC 0 %s" % (stage, a, a_n, y, y_n, RING_CELL))
    lines += [".control", "tran %.6g %.6g 0 %.6g" % (DRIVE_STEP, DRIVE_STOP, DRIVE_STEP)]
    lines += delay_lines(chain_name(), nodes[MIDDLE - 1], nodes[MIDDLE])
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_delays(text, names, where):
    """Delays printed by a driven deck, each inside 0 to LONGEST_DELAY ps."""
    try:
        found = cross.read_figures(text, names, where)
    except cross.CrossError as error:
        raise StudyError(str(error))
    for name in names:
        if not 0 < found[name] < LONGEST_DELAY:
            raise StudyError("%s: %s is %.4g ps, outside 0 to %g ps" % (where, name, found[name], LONGEST_DELAY))
    return found


# ----------------------------------------------------------------------------
# Output wiring
# ----------------------------------------------------------------------------

def read_cell(path):
    try:
        return cross.read_extracted(path)
    except cross.CrossError as error:
        raise StudyError(str(error))


def wire_capacitance(extracted, output, other):
    """Wire capacitance from every piece of one net to other nets, and its part to the other output."""
    total, coupled = 0.0, 0.0
    for a, b, value in extracted.capacitors:
        ends = (cross.net(a), cross.net(b))
        if (ends[0] == output) == (ends[1] == output):
            continue
        total += value
        if other in ends:
            coupled += value
    if total <= 0:
        raise StudyError("no capacitor touches %s or a piece %s__*" % (output, output))
    return total, coupled


def load_terminals(extracted, output):
    """The load rppd's terminals on the output net and on the emitter net."""
    loads = [nodes for model, nodes in extracted.devices if model == "rppd" and output in map(cross.net, nodes[:2])]
    if len(loads) != 1:
        raise StudyError("%d rppd devices touch %s, not one load" % (len(loads), output))
    ends = loads[0][:2]
    at_output, at_emitter = ends if cross.net(ends[0]) == output else ends[::-1]
    emitter = cross.net(at_emitter)
    if not any(model == "npn13g2" and len(nodes) == 4 and nodes[2] == emitter for model, nodes in extracted.devices):
        raise StudyError("no npn13G2 has its emitter on %s, the far end of the %s load" % (emitter, output))
    return at_output, at_emitter, emitter


def net_ohm(extracted, start, end):
    """Resistance between two nodes of one net through that net's wire resistors."""
    if start == end:
        raise StudyError("%s is the terminal itself, so no wire was extracted: is the netlist RC?" % start)
    wires = [element for element in extracted.resistors
             if cross.net(element[0]) == cross.net(start) and cross.net(element[1]) == cross.net(start)]
    try:
        return float(series_resistance.between(wires, start, end))
    except (ValueError, numpy.linalg.LinAlgError) as error:
        raise StudyError("%s to %s: %s" % (start, end, error))


def wiring(extracted):
    """Per output: wire capacitance, its part to the other output, and load to pin and emitter to load."""
    found = {}
    for output, other in (OUTPUTS, OUTPUTS[::-1]):
        total, coupled = wire_capacitance(extracted, output, other)
        at_output, at_emitter, emitter = load_terminals(extracted, output)
        found[output] = {"wire_ff": total * 1e15, "coupled_ff": coupled * 1e15,
                         "pin_ohm": net_ohm(extracted, at_output, output),
                         "emitter_ohm": net_ohm(extracted, emitter, at_emitter)}
    return found


# ----------------------------------------------------------------------------
# Cross-check
# ----------------------------------------------------------------------------

def cross_check(ring_ps, chain_ps):
    """The ring stage within CROSS_BAND of the chain's middle stage."""
    low, high = (1 - CROSS_BAND) * chain_ps, (1 + CROSS_BAND) * chain_ps
    return {"met": low <= ring_ps <= high, "low": low, "high": high}


def mean(values):
    return sum(values) / len(values)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def ring_run(extracted, limits, corner_name, work):
    vdd, temp, vbe = corner(limits, corner_name)
    folder = os.path.join(work, "ring_%s" % corner_name)
    wave = os.path.join(folder, "wave.txt")
    if os.path.exists(wave):
        os.remove(wave)
    run(folder, ring_deck(extracted, corner_name, temp, vdd, vbe), "ring at %s" % corner_name)
    return ring_figures(read_ring_wave(wave))


def fanout_run(extracted, limits, corner_name, work):
    vdd, temp, _ = corner(limits, corner_name)
    where = "fanout at %s" % corner_name
    text = run(os.path.join(work, "fanout_%s" % corner_name), fanout_deck(extracted, corner_name, temp, vdd), where)
    names = [name for cell, fanout in FANOUTS for name in delay_names(fanout_name(cell, fanout))]
    return read_delays(text, names, where)


def chain_run(extracted, limits, work):
    vdd, temp, _ = corner(limits, CROSS_CORNER)
    where = "chain at %s" % CROSS_CORNER
    text = run(os.path.join(work, "chain_%s" % CROSS_CORNER), chain_deck(extracted, CROSS_CORNER, temp, vdd), where)
    return read_delays(text, delay_names(chain_name()), where)


def study(extracted, limits, corners, work, jobs):
    """Every figure: ring and fanout at each corner, wiring, and the chain at tt."""
    for cell in CELLS:
        netlist(extracted, cell)
    wires = {cell: wiring(read_cell(os.path.join(extracted, cell + ".spice"))) for cell in WIRED}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        rings = {name: pool.submit(ring_run, extracted, limits, name, work) for name in corners}
        fanouts = {name: pool.submit(fanout_run, extracted, limits, name, work) for name in corners}
        chain = pool.submit(chain_run, extracted, limits, work)
        figures = {name: {"ring": rings[name].result(), "fanout": fanouts[name].result(),
                          "corner": corner(limits, name)} for name in corners}
        chain_figures = chain.result()
    return figures, wires, chain_figures


def report(figures, wires, chain_figures):
    """Text lines and whether the cross-check is met."""
    lines = ["%-6s %6s %5s %9s %10s %9s %8s  %-22s %-22s" % (
        "corner", "vdd", "temp", "stage ps", "period ps", "swing mV", "least at", "x2 fanout 4 rise/fall",
        "x1 fanout 2 rise/fall")]
    for name, found in figures.items():
        vdd, temp, _ = found["corner"]
        ring, fanout = found["ring"], found["fanout"]
        pairs = []
        for cell, count in FANOUTS:
            rise, fall = (fanout[key] for key in delay_names(fanout_name(cell, count)))
            pairs.append("%.3f / %.3f ps" % (rise, fall))
        lines.append("%-6s %6.3f %5g %9.3f %10.3f %9.1f %8s  %-22s %-22s" % (
            name, vdd, temp, ring["stage_ps"], ring["period_ps"], ring["swing_mv"], ring["swing_node"],
            pairs[0], pairs[1]))
    lines.append("")
    lines.append("%-11s %-6s %9s %14s %17s %19s" % ("cell", "output", "wire fF", "to other fF",
                                                     "load to pin ohm", "emitter to load ohm"))
    for cell, outputs in wires.items():
        for output in OUTPUTS:
            found = outputs[output]
            lines.append("%-11s %-6s %9.3f %14.3f %17.2f %19.2f" % (
                cell, output, found["wire_ff"], found["coupled_ff"], found["pin_ohm"], found["emitter_ohm"]))
    chain_ps = mean([chain_figures[name] for name in delay_names(chain_name())])
    ring_ps = figures[CROSS_CORNER]["ring"]["stage_ps"]
    check = cross_check(ring_ps, chain_ps)
    lines.append("")
    lines.append("%s ring stage %.3f ps at %s against %.3f ps (rise %.3f, fall %.3f) of stage %d of an open chain "
                 "of %d, band %.3f to %.3f ps (%g%%)" % (
                     "met " if check["met"] else "miss", ring_ps, CROSS_CORNER, chain_ps,
                     *[chain_figures[name] for name in delay_names(chain_name())], MIDDLE, CHAIN,
                     check["low"], check["high"], CROSS_BAND * 100))
    return lines, check["met"]


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="cml_buf_x2 ring, fanout delays and output wiring")
    parser.add_argument("--extracted", required=True, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow"], choices=sorted(cross.CORNERS))
    parser.add_argument("--limits", default=os.path.join(cross.ROOT, "signoff", "felane.limits.toml"))
    parser.add_argument("--work", required=True)
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="ngspice runs at once")
    args = parser.parse_args(argv)

    # the cross-check needs the ring at tt
    corners = list(dict.fromkeys(args.corners + [CROSS_CORNER]))
    try:
        figures, wires, chain_figures = study(args.extracted, args.limits, corners, args.work, args.jobs)
        lines, met = report(figures, wires, chain_figures)
    except (StudyError, OSError) as error:
        print("buffer_ring: %s" % error, file=sys.stderr)
        return 1
    print("\n".join(line.rstrip() for line in lines))
    if not met:
        print("buffer_ring: the ring stage misses its cross-check", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
