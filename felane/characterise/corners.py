# ----------------------------------------------------------------------------
# felane/characterise/corners.py
# Process corners and the ngspice set-up of every run
# ----------------------------------------------------------------------------

import os
import re
import subprocess

# Section of each kit corner library
CORNERS = {
    "tt":   {"mos": "mos_tt", "res": "res_typ", "hbt": "hbt_typ", "cap": "cap_typ"},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "hbt": "hbt_wcs", "cap": "cap_wcs"},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "hbt": "hbt_bcs", "cap": "cap_bcs"},
}
LIBRARIES = (("cornerMOSlv.lib", "mos"), ("cornerHBT.lib", "hbt"),
             ("cornerRES.lib", "res"), ("cornerCAP.lib", "cap"))

OSDI = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")

# An ngspice line that voids a run, whatever the exit status
NGSPICE_ERROR = re.compile(r"^\s*Error\b|\bfailed!\s*$")


def kit_ngspice():
    return os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice")


def model_lines(corner):
    """.lib lines of one corner, with absolute paths."""
    models = os.path.join(kit_ngspice(), "models")
    return [".lib %s %s" % (os.path.join(models, library), CORNERS[corner][kind])
            for library, kind in LIBRARIES]


def spiceinit():
    """One thread and the kit's compiled models, for a run folder."""
    lines = ["set num_threads=1"]
    for name in OSDI:
        lines.append("osdi '%s'" % os.path.join(kit_ngspice(), "osdi", name + ".osdi"))
    return "\n".join(lines) + "\n"


def environment():
    return dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")


def run_ngspice(folder, deck):
    """Exit status and output of ngspice in batch mode on one deck of a run folder."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment(),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return result.returncode, result.stdout
