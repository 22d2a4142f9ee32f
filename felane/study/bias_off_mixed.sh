#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# felane/study/bias_off_mixed.sh
# Bias-off slice voltage at mixed HBT and resistor corners
# ----------------------------------------------------------------------------
#
# Runs the bias-off and late-reference decks of the stress bench on the RC
# netlist of cml_buf_x1 with hbt bcs and res wcs, which no locked corner
# pairs, at 2.835 V and 125 C, for each MOS corner.

set -euo pipefail
cd "$(dirname "$(readlink -f "${BASH_SOURCE[0]}")")/../.."

out=build/study/bias_off_mixed
rm -rf "$out"
mkdir -p "$out"
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
signoff extract signoff/felane.toml --out "$out/extract" cml_buf_x1 >/dev/null

printf '%-4s %-4s %-4s %8s\n' mos hbt res mos_off_v
for mos in tt ss ff; do
  dir="$out/mos_$mos"
  mkdir -p "$dir"
  cat >"$dir/header.spice" <<HEADER
* mos $mos, hbt bcs, res wcs, 2.835 V, 125 C
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerRES.lib res_wcs
.lib $models/cornerCAP.lib cap_typ
.lib $models/cornerHBT.lib hbt_bcs
.option seed=1 gmin=1e-10
.temp 125
.param vdd=2.835
HEADER
  result=$(SIGNOFF_HEADER="$PWD/$dir/header.spice" SIGNOFF_NETLIST="$PWD/build/extracted/cml_buf_x1.spice" \
    SIGNOFF_DIR="$PWD/$dir" .venv/bin/python -m felane.characterise.stress \
    benches/cml_buf_x1_bias_off.sp benches/cml_buf_x1_late_reference.sp)
  value=$(awk '/^mos_off_v =/ { if ($3 > best) best = $3 } END { if (best != "") print best }' <<<"$result")
  if [ -z "$value" ]; then
    echo "no mos_off_v for mos_$mos" >&2
    exit 1
  fi
  printf '%-4s %-4s %-4s %8.3f\n' "$mos" bcs wcs "$value"
done
