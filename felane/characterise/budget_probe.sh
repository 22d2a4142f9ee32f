#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# felane/characterise/budget_probe.sh
# Times one ngspice transient and one kit DRC
# ----------------------------------------------------------------------------
#
# Both runs are pinned to two cores with taskset, as on the CI machine.

set -euo pipefail
cd "$(dirname "$(readlink -f "${BASH_SOURCE[0]}")")/../.."

out=build/budget
rm -rf "$out"
mkdir -p "$out/tran" "$out/drc"
cores=0,1
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

seconds_since() {
  awk -v start="$1" -v now="$(date +%s%N)" 'BEGIN { printf "%.1f", (now - start) / 1e9 }'
}

# extracted netlist
signoff extract signoff/felane.toml cml_buf_x1 bias_mirror >/dev/null

# transient, one thread (ngspice reads num_threads from its init file)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$out/tran/"
echo "set num_threads=1" >>"$out/tran/.spiceinit"
cp benches/budget_tran.sp "$out/tran/"
start=$(date +%s%N)
( cd "$out/tran" && taskset -c "$cores" ngspice -b budget_tran.sp >tran.out 2>&1 )
tran_s=$(seconds_since "$start")
grep -q '^ymax' "$out/tran/tran.out" || { echo "transient failed, see $out/tran/tran.out" >&2; exit 1; }

# kit DRC on two cores
start=$(date +%s%N)
taskset -c "$cores" "${PYTHON_EXE:-python3}" \
  "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
  --path=build/gds/cml_buf_x1.gds --topcell=cml_buf_x1 --run_dir="$out/drc" \
  --mp=2 --no_density >"$out/drc/drc.out" 2>&1
drc_s=$(seconds_since "$start")

printf 'transient %s s: taskset -c %s ngspice -b benches/budget_tran.sp (10 ns, 1 ps step, one thread)\n' "$tran_s" "$cores"
printf 'kit DRC %s s: taskset -c %s run_drc.py --path=build/gds/cml_buf_x1.gds --mp=2 --no_density\n' "$drc_s" "$cores"
