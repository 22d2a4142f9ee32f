# ----------------------------------------------------------------------------
# tests/latch_bench.py
# Latch benches run on behavioural stand-in cells
# ----------------------------------------------------------------------------

import re
import shutil

import pytest

from felane.characterise import cross

CHECK = re.compile(r"^toggle check at (\S+) (GHz|Hz): (\d+) crossings, least peak (\S+) V$")
NEEDED = re.compile(r"^toggle check: each period must reach (\S+) V$", re.M)


def run(bench, standin, title, tmp_path, cells=None, change=None, vbe=0.88, **params):
    """Output of a latch bench at tt on stand-in cells, as signoff would run it."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if cells is None:
        cells = open(standin).read()
        for name, value in params.items():
            cells, count = re.subn(r"^\.param %s\s*=.*$" % name, ".param %s = %s" % (name, value), cells, flags=re.M)
            assert count == 1, name
    body = open(bench).read().split("\n", 1)[1]
    if change is not None:
        assert body.count(change[0]) == 1
        body = body.replace(*change)
    lines = ["* %s on stand-in cells" % title] + cross.header_lines("tt", 25)
    lines += [".param vdd = 2.7", ".param vbe = %g" % vbe, cells]
    return cross.run_deck(str(tmp_path), "\n".join(lines) + "\n" + body, title)


def figures(output, name):
    return [float(value) for value in re.findall(r"^%s = (\S+)$" % name, output, flags=re.M)]


def checks(output):
    """(GHz, crossings, least peak) of every frequency tried, and the level each must reach."""
    found = []
    for line in output.splitlines():
        match = CHECK.match(line.strip())
        if match:
            scale = 1.0 if match.group(2) == "GHz" else 1e-9
            found.append((float(match.group(1)) * scale, int(match.group(3)), float(match.group(4))))
    needed = [float(value) for value in NEEDED.findall(output)]
    assert len(needed) == 1
    return found, needed[0]


def divides(frequency, crossings, least, needed):
    return crossings == (2 if frequency == 1 else 8) and least >= needed
