#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# felane/study/stress_at.sh
# Stress decks of cml_buf_x1 at any mix of kit corners
# ----------------------------------------------------------------------------
#
# Usage: stress_at.sh MOS RES HBT TEMP DECK...
# for example stress_at.sh tt wcs bcs 125 benches/cml_buf_x1_bias_off.sp.
# Runs the decks through the stress bench's script on the RC netlist that
# signoff extracts, at 2.835 V, with the kit sections named, and prints
# every figure they print.

set -euo pipefail
cd "$(dirname "$(readlink -f "${BASH_SOURCE[0]}")")/../.."

if [ $# -lt 5 ]; then
  echo "usage: $0 MOS RES HBT TEMP DECK..." >&2
  exit 2
fi
mos=$1 res=$2 hbt=$3 temp=$4
shift 4

out=build/study/stress_at/mos_${mos}_res_${res}_hbt_${hbt}_${temp}
rm -rf "$out"
mkdir -p "$out"
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
signoff extract signoff/felane.toml --out "$out/extract" --to "$out" cml_buf_x1 bias_mirror >/dev/null
cat "$out/cml_buf_x1.spice" "$out/bias_mirror.spice" >"$out/cells.spice"

cat >"$out/header.spice" <<HEADER
* mos $mos, res $res, hbt $hbt, 2.835 V, $temp C
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerRES.lib res_$res
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerHBT.lib hbt_$hbt
.option seed=1 gmin=1e-10
.temp $temp
.param vdd=2.835
HEADER

SIGNOFF_HEADER="$PWD/$out/header.spice" SIGNOFF_NETLIST="$PWD/$out/cells.spice" SIGNOFF_DIR="$PWD/$out" \
  .venv/bin/python -m felane.characterise.stress "$@" >"$out/stress.out"
grep -E '^[a-z][a-z0-9_]*_v = ' "$out/stress.out"
