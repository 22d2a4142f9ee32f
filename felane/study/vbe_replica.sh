#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# felane/study/vbe_replica.sh
# Replica Vbe at 1 mA over HBT corners and temperatures
# ----------------------------------------------------------------------------

set -euo pipefail
cd "$(dirname "$(readlink -f "${BASH_SOURCE[0]}")")/../.."

out=build/study/vbe_replica
mkdir -p "$out"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/"
cp benches/vbe_replica.sp "$out/"
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

printf '%-5s %6s %8s\n' hbt temp vbe_v
for hbt in typ wcs bcs; do
  for temp in -40 25 125; do
    printf '.lib cornerHBT.lib hbt_%s\n.temp %s\n' "$hbt" "$temp" >"$out/corner.inc"
    result=$(cd "$out" && ngspice -b vbe_replica.sp 2>&1)
    value=$(awk '/^vbe_1ma/ {print $3}' <<<"$result")
    if [ -z "$value" ]; then
      echo "no vbe_1ma for hbt_$hbt at $temp C" >&2
      exit 1
    fi
    printf '%-5s %6s %8.3f\n' "$hbt" "$temp" "$value"
  done
done
