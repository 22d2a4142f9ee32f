# ----------------------------------------------------------------------------
# felane/characterise/bench.py
# Runs the project's benches and judges their figures
# ----------------------------------------------------------------------------
#
# Standard library only. Each case of a bench runs in its own folder, with a
# header.sp that holds the corner's models, the temperature, the netlists
# and the case parameters, which the deck includes by name.

import argparse
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys

from felane.characterise import read_toml
from felane.characterise.corners import CORNERS, environment, model_lines, spiceinit
from felane.layout import sizes

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STAND_IN = os.path.join(ROOT, "benches", "bias_stand_in.sp")
GENERATOR = "felane/characterise/bench.py"

BENCH_KEYS = ("name", "deck", "netlists", "figures", "about", "case", "limit")
CASE_KEYS = ("name", "corner", "vcc", "temp", "vbe", "replica", "netlists")
LIMIT_KEYS = ("figure", "min", "max", "cases", "about")
CROSS_KEYS = ("name", "figure", "against", "within", "about")

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)")
ERROR = re.compile(r"^\s*Error\b|\bfailed!\s*$")
MARKER = "*@ mos_max"

PAIRS = (("d", "g"), ("d", "s"), ("g", "s"), ("d", "b"), ("g", "b"), ("s", "b"))


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_keys(path, where, table, allowed):
    for key in table:
        if key not in allowed:
            raise BenchError("%s: %s: unknown key %s" % (path, where, key))


def load_config(path):
    """Benches and cross-checks, with every key and reference checked."""
    config = read_toml(path, BenchError)
    check_keys(path, "top", config, ("bench", "cross"))
    benches = {}
    for bench in config.get("bench", []):
        check_keys(path, "bench", bench, BENCH_KEYS)
        for key in ("name", "deck", "figures", "case"):
            if key not in bench:
                raise BenchError("%s: a bench needs %s" % (path, key))
        name = bench["name"]
        if name in benches:
            raise BenchError("%s: bench %s is given twice" % (path, name))
        cases = {}
        for case in bench["case"]:
            check_keys(path, "%s case" % name, case, CASE_KEYS)
            for key in ("name", "corner", "vcc", "temp"):
                if key not in case:
                    raise BenchError("%s: %s: a case needs %s" % (path, name, key))
            if case["corner"] not in CORNERS:
                raise BenchError("%s: %s: corner %s is not one of %s"
                                 % (path, name, case["corner"], ", ".join(CORNERS)))
            if not (number(case["vcc"]) and number(case["temp"]) and number(case.get("vbe", 0.0))):
                raise BenchError("%s: %s: case %s needs numbers for vcc, temp and vbe" % (path, name, case["name"]))
            if not case.get("netlists", bench.get("netlists")):
                raise BenchError("%s: %s: case %s has no netlist" % (path, name, case["name"]))
            if case["name"] in cases:
                raise BenchError("%s: %s: case %s is given twice" % (path, name, case["name"]))
            cases[case["name"]] = case
        for limit in bench.get("limit", []):
            check_keys(path, "%s limit" % name, limit, LIMIT_KEYS)
            if limit.get("figure") not in bench["figures"]:
                raise BenchError("%s: %s: limit on %s, which the bench does not print"
                                 % (path, name, limit.get("figure")))
            if "min" not in limit and "max" not in limit:
                raise BenchError("%s: %s: limit on %s has no min or max" % (path, name, limit["figure"]))
            for key in ("min", "max"):
                if key in limit and not number(limit[key]):
                    raise BenchError("%s: %s: %s of %s is not a number" % (path, name, key, limit["figure"]))
            for case in limit.get("cases", []):
                if case not in cases:
                    raise BenchError("%s: %s: limit on %s names case %s, which the bench lacks"
                                     % (path, name, limit["figure"], case))
        bench["cases"] = cases
        benches[name] = bench
    crosses = []
    for cross in config.get("cross", []):
        check_keys(path, "cross", cross, CROSS_KEYS)
        for key in ("name", "figure", "against", "within"):
            if key not in cross:
                raise BenchError("%s: a cross-check needs %s" % (path, key))
        if not number(cross["within"]) or cross["within"] <= 0:
            raise BenchError("%s: cross-check %s: within must be a positive number" % (path, cross["name"]))
        for key in ("figure", "against"):
            bench, case, figure = split_reference(path, cross[key])
            if bench not in benches or case not in benches[bench]["cases"] \
                    or figure not in benches[bench]["figures"]:
                raise BenchError("%s: cross-check %s: %s names no bench figure" % (path, cross["name"], cross[key]))
        crosses.append(cross)
    return benches, crosses


def split_reference(path, text):
    parts = str(text).split(":")
    if len(parts) != 3:
        raise BenchError("%s: '%s' is not BENCH:CASE:FIGURE" % (path, text))
    return tuple(parts)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def header(bench, case):
    """Models, temperature, netlists and parameters of one case."""
    lines = ["* header of %s, case %s, written by %s" % (bench["name"], case["name"], GENERATOR)]
    lines += model_lines(case["corner"])
    for netlist in case.get("netlists", bench.get("netlists")):
        lines.append(".include %s" % os.path.join(ROOT, netlist))
    lines.append(".include %s" % STAND_IN)
    lines.append(".temp %g" % case["temp"])
    lines.append(".param vcc = %g" % case["vcc"])
    # a deck that uses vbe in a case that gives none fails in ngspice
    if "vbe" in case:
        lines.append(".param vbe = %g" % case["vbe"])
    lines.append(".param replica = %d" % (1 if case.get("replica", False) else 0))
    return "\n".join(lines) + "\n"


def instance_cells(deck_text):
    """Subcircuit and outer nets of every instance in the deck."""
    found = {}
    for words in sizes.statements(deck_text):
        head = words[0].lower()
        if head.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            found[head] = (nodes[-1], [node.lower() for node in nodes[:-1]])
    return found


def subcircuit(texts, cell):
    """Ports and text of the netlist that defines a subcircuit."""
    for text in texts:
        for words in sizes.statements(text):
            if words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                return [port.lower() for port in words[2:]], text
    raise BenchError("no netlist defines subcircuit %s" % cell)


def mos_nodes(instance, cells, texts):
    """Terminal nodes of every sg13_lv_nmos in one instance, as ngspice names them."""
    if instance not in cells:
        raise BenchError("the deck has no instance %s" % instance)
    cell, outer = cells[instance]
    ports, text = subcircuit(texts, cell)
    if len(ports) != len(outer):
        raise BenchError("%s has %d nodes, %s has %d ports" % (instance, len(outer), cell, len(ports)))
    mapping = dict(zip(ports, outer))
    found = []
    for name, (model, _, nodes) in sorted(sizes.instances(text, cell, with_nodes=True).items()):
        if model.lower() != "sg13_lv_nmos":
            continue
        named = {}
        for terminal, node in zip(sizes.NODE_ORDER["sg13_lv_nmos"], nodes):
            node = node.lower()
            if node in ("0", "gnd"):
                named[terminal] = "0"
            else:
                named[terminal] = mapping.get(node, "%s.%s" % (instance, node))
        found.append(("%s.%s" % (instance, name), named))
    if not found:
        raise BenchError("%s (%s) holds no sg13_lv_nmos" % (instance, cell))
    return found


def voltage(node):
    return "0" if node in ("0", "gnd") else "v(%s)" % node


def mos_max_lines(figure, instances, cells, texts):
    """Control lines that set and print the highest terminal-pair voltage."""
    lines = ["let %s = 0" % figure]
    for instance in instances:
        for _, named in mos_nodes(instance, cells, texts):
            for first, second in PAIRS:
                lines += [
                    "let felane_pair = vecmax(abs(%s - %s))" % (voltage(named[first]), voltage(named[second])),
                    "if felane_pair > %s" % figure,
                    "let %s = felane_pair" % figure,
                    "end",
                ]
    lines.append('echo "%s = $&%s"' % (figure, figure))
    return lines


def expand(deck_text, texts):
    """The deck with every mos_max marker written out."""
    cells = instance_cells(deck_text)
    out = []
    for line in deck_text.splitlines():
        if line.startswith(MARKER):
            words = line[len(MARKER):].split()
            if len(words) < 2:
                raise BenchError("'%s' needs a figure and at least one instance" % line.strip())
            out += mos_max_lines(words[0].lower(), [word.lower() for word in words[1:]], cells, texts)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def parse_output(text, figures, where):
    """Values printed under each figure name; anything amiss fails."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise BenchError("%s: ngspice reports '%s'" % (where, line.strip()))
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in figures:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError("%s: %s is printed as '%s'" % (where, match.group(1), match.group(2)))
        if not math.isfinite(value):
            raise BenchError("%s: %s is %s" % (where, match.group(1), match.group(2)))
        values.setdefault(match.group(1), []).append(value)
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise BenchError("%s: no value for %s" % (where, ", ".join(missing)))
    return values


def run_case(bench, case, folder):
    deck_path = os.path.join(ROOT, bench["deck"])
    try:
        with open(deck_path) as handle:
            deck_text = handle.read()
    except FileNotFoundError:
        raise BenchError("%s: no such deck" % bench["deck"])
    texts = []
    for netlist in case.get("netlists", bench.get("netlists")):
        try:
            with open(os.path.join(ROOT, netlist)) as handle:
                texts.append(handle.read())
        except FileNotFoundError:
            raise BenchError("%s: no such netlist (%s, case %s)" % (netlist, bench["name"], case["name"]))
    os.makedirs(folder, exist_ok=True)
    for name, text in (("header.sp", header(bench, case)), ("deck.sp", expand(deck_text, texts)),
                       (".spiceinit", spiceinit())):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    out_path = os.path.join(folder, "ngspice.out")
    with open(out_path, "w") as out:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=environment()).returncode
    with open(out_path) as handle:
        text = handle.read()
    where = "%s, case %s (%s)" % (bench["name"], case["name"], out_path)
    if status != 0:
        raise BenchError("%s: ngspice exited with %d" % (where, status))
    return parse_output(text, bench["figures"], where)


def run(benches, work, jobs, only=None):
    """Figures of every case: {bench: {case: {figure: [values]}}}."""
    jobs_list = []
    for name, bench in benches.items():
        if only and name not in only:
            continue
        for case_name, case in bench["cases"].items():
            jobs_list.append((name, case_name, os.path.join(work, name, case_name)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {job: pool.submit(run_case, benches[job[0]], benches[job[0]]["cases"][job[1]], job[2])
                   for job in jobs_list}
        results = {}
        errors = []
        for job, future in futures.items():
            try:
                results.setdefault(job[0], {})[job[1]] = future.result()
            except (BenchError, OSError) as error:
                errors.append(str(error))
    if errors:
        raise BenchError("\n".join(errors))
    return results


# ----------------------------------------------------------------------------
# Judging
# ----------------------------------------------------------------------------

def read_pending(path):
    """Keys of the pending list that belong to benches and cross-checks."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise BenchError("%s: no such file" % path)
    keys = set()
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0].startswith("bench:") and words[0].count(":") == 3 or words[0].startswith("cross:"):
            keys.add(words[0])
    return keys


def worst(values, limit):
    """The value nearest to failing, or furthest past, for one limit."""
    scores = []
    for value in values:
        margins = []
        if "min" in limit:
            margins.append(value - limit["min"])
        if "max" in limit:
            margins.append(limit["max"] - value)
        scores.append((min(margins), value))
    return min(scores)


def judge(benches, crosses, results, pending):
    """One row per limit and case, and per cross-check, with its verdict."""
    rows = []
    used = set()
    for name, bench in benches.items():
        if name not in results:
            continue
        for limit in bench.get("limit", []):
            for case in limit.get("cases", list(bench["cases"])):
                values = results[name].get(case, {}).get(limit["figure"])
                if values is None:
                    raise BenchError("%s, case %s: no result for %s" % (name, case, limit["figure"]))
                margin, value = worst(values, limit)
                key = "bench:%s:%s:%s" % (name, case, limit["figure"])
                met = margin >= 0
                listed = key in pending
                used.add(key)
                rows.append({"key": key, "value": value, "min": limit.get("min"), "max": limit.get("max"),
                             "met": met, "listed": listed, "ok": met != listed})
    for cross in crosses:
        values = []
        for reference in (cross["figure"], cross["against"]):
            bench, case, figure = reference.split(":")
            found = results.get(bench, {}).get(case, {}).get(figure)
            if found is None:
                break
            if len(found) != 1:
                raise BenchError("cross-check %s: %s has %d values, not one" % (cross["name"], reference, len(found)))
            values.append(found[0])
        if len(values) != 2:
            rows.append({"key": "cross:%s" % cross["name"], "value": None, "met": None, "listed": False,
                         "ok": True, "skipped": True})
            continue
        key = "cross:%s" % cross["name"]
        met = abs(values[0] - values[1]) <= cross["within"]
        listed = key in pending
        used.add(key)
        rows.append({"key": key, "value": values[0], "against": values[1], "within": cross["within"],
                     "met": met, "listed": listed, "ok": met != listed})
    for key in sorted(pending - used):
        bench = key.split(":")[1]
        if key.startswith("cross:") or bench in results or bench not in benches:
            rows.append({"key": key, "value": None, "met": None, "listed": True, "ok": False})
    return rows


def verdict_text(row):
    if row.get("skipped"):
        return "not run  %s: a bench it compares was left out by --only" % row["key"]
    if row["met"] is None:
        return "FAIL  %s: listed as pending, but no such limit or cross-check ran" % row["key"]
    if "within" in row:
        figure = "%.4g against %.4g, within %g" % (row["value"], row["against"], row["within"])
    else:
        bounds = []
        if row["min"] is not None:
            bounds.append("min %g" % row["min"])
        if row["max"] is not None:
            bounds.append("max %g" % row["max"])
        figure = "%.4g (%s)" % (row["value"], ", ".join(bounds))
    if row["met"] and not row["listed"]:
        return "pass  %s = %s" % (row["key"], figure)
    if not row["met"] and row["listed"]:
        return "miss  %s = %s, listed in signoff/pending" % (row["key"], figure)
    if row["met"]:
        return "FAIL  %s = %s: met, so its pending row must go" % (row["key"], figure)
    return "FAIL  %s = %s" % (row["key"], figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the project's benches and judge their figures")
    parser.add_argument("--config", required=True)
    parser.add_argument("--work", required=True)
    parser.add_argument("--pending", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*")
    args = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("bench: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        benches, crosses = load_config(args.config)
        pending = read_pending(args.pending)
        results = run(benches, args.work, args.jobs, args.only)
        rows = judge(benches, crosses, results, pending)
    except (BenchError, sizes.SizeError, OSError) as error:
        print("bench: %s" % error, file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        json.dump({"generator": GENERATOR, "results": results, "verdicts": rows}, handle, indent=1, sort_keys=True)
        handle.write("\n")
    for row in rows:
        print(verdict_text(row))
    failed = [row for row in rows if not row["ok"] or (row.get("skipped") and not args.only)]
    print("bench: %d limits and cross-checks, %d failed, %d listed misses, %d not run"
          % (len(rows), len(failed), sum(1 for row in rows if row["listed"] and row["ok"]),
             sum(1 for row in rows if row.get("skipped"))))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
