#!/usr/bin/env bash
# hv_switch from many start states: does each gate come back to IN? (issue 24)
# The deck studies/hv_switch_starts.sp on the extracted cell (build/isoextract, from
# make tile) at the seven locked corners, VDD 1.08 V, IN at 0 V and 3.0 V:
#   named starts, each node relative to IN (V): GA GB RA RB HA HB
#     latched    0.81 -0.01  0     -0.01  0     0      (the recorded latch, issue 24)
#     hi_both    2     2     0      0     0     0
#     hiA_loB    2.5  -2.5   0      0     0     0
#     loA_hiB   -2.5   2.5   2      2     0     0
#     lo_both   -2.5  -2.5   0      0     0     0
#     r_high     0     0     2.5    2.5   0     0      (the reset gates left high)
#     all_low   -2    -2    -2     -2    -2    -2
#     h_mixed    0.81 -0.01  0     -0.01  2.5  -2.5    (the hold phases left apart)
#     h_mixed2   0.81 -0.01  0     -0.01 -2.5   2.5
#   random starts: 12 draws of the six nodes, uniform in -2.5 .. 2.5 V, seed 24
#   ramp, ramp_p4, ramp_p5: the latched start, IN stepped +1.5 V over 1 us (6 to 7 us,
#     across the end of the second PH2 and the start of the third PH1), read in the
#     third, fourth and fifth period
# A start passes when both switches read under 1000 ohm in the period read (the third
# unless named otherwise).
# One thread per ngspice run, JOBS at once (default 4). From the project root:
#   make tile && taskset -c 4,5,6,7 bash studies/hv_switch_starts.sh > studies/hv_switch_starts.out
set -euo pipefail
root=$(pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
cell="$root/build/isoextract/hv_switch.spice"
test -f "$cell" || { echo "no $cell: run make tile first" >&2; exit 1; }
jobs_max=${JOBS:-4}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export OMP_NUM_THREADS=1 PDK=ihp-sg13g2

corners="tt tt 27 typ typ
ss_hot ss 125 wcs wcs
ss_cold ss -40 wcs wcs
ff_hot ff 125 bcs bcs
ff_cold ff -40 bcs bcs
sf_cold sf -40 typ typ
fs_cold fs -40 typ typ"

starts="latched 0.81 -0.01 0 -0.01 0 0 0 3
hi_both 2 2 0 0 0 0 0 3
hiA_loB 2.5 -2.5 0 0 0 0 0 3
loA_hiB -2.5 2.5 2 2 0 0 0 3
lo_both -2.5 -2.5 0 0 0 0 0 3
r_high 0 0 2.5 2.5 0 0 0 3
all_low -2 -2 -2 -2 -2 -2 0 3
h_mixed 0.81 -0.01 0 -0.01 2.5 -2.5 0 3
h_mixed2 0.81 -0.01 0 -0.01 -2.5 2.5 0 3
ramp 0.81 -0.01 0 -0.01 0 0 1.5 3
ramp_p4 0.81 -0.01 0 -0.01 0 0 1.5 4
ramp_p5 0.81 -0.01 0 -0.01 0 0 1.5 5"
starts+=$'\n'$(python3 - <<'PY'
import random
random.seed(24)
for k in range(12):
    v = [round(random.uniform(-2.5, 2.5), 2) for _ in range(6)]
    print(f"random{k:02d}", *v, 0, 3)
PY
)

run_one() {  # corner proc temp res cap lvl name ga gb ra rb ha hb ramp per
  local c=$1 p=$2 t=$3 r=$4 k=$5 lvl=$6 name=$7
  local dir="$work/${c}_${name}_$lvl"
  mkdir -p "$dir"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  echo "set num_threads=1" >> "$dir/.spiceinit"
  {
    echo "hv_switch start $name at $c, IN $lvl V"
    echo ".lib cornerMOSlv.lib mos_$p"
    echo ".lib cornerMOShv.lib mos_$p"
    echo ".lib cornerRES.lib res_$r"
    echo ".lib cornerCAP.lib cap_$k"
    echo ".include diodes.lib"
    echo ".temp $t"
    echo ".param vdd=1.08 lvl=$lvl ga0=$8 gb0=$9 ra0=${10} rb0=${11} ha0=${12} hb0=${13} ramp=${14}"
    sed 's/^\.subckt hv_switch .*/.subckt hv_switch IN OA OB PH1 PH2 VDD VSS/' "$cell"
    sed 1d "$root/studies/hv_switch_starts.sp" | sed "s/^\.param per=3\$/.param per=${15}/"
  } > "$dir/run.sp"
  (cd "$dir" && ngspice -b run.sp > run.log 2>&1) || true
  local a b verdict
  a=$(sed -n 's/^ron_a = //p' "$dir/run.log")
  b=$(sed -n 's/^ron_b = //p' "$dir/run.log")
  if [ -z "$a" ] || [ -z "$b" ]; then
    verdict="no figure ($(grep -o 'Timestep too small.*' "$dir/run.log" | head -1 || echo 'ngspice failed'))"
  else
    verdict=$(python3 -c "import sys; a, b = float('$a'), float('$b'); print('pass' if 0 < a < 1000 and 0 < b < 1000 else 'FAIL')")
  fi
  printf '%-8s %-9s IN=%s  ron_a = %s  ron_b = %s  %s\n' "$c" "$name" "$lvl" "${a:-?}" "${b:-?}" "$verdict"
}
export -f run_one
export work root cell

echo "# hv_switch from start states, extracted cell ($(sha1sum "$cell" | cut -c1-12)), VDD 1.08 V"
while read -r c p t r k; do
  for lvl in 0 3; do
    while read -r name ga gb ra rb ha hb ramp per; do
      [ "$ramp" != 0 ] && [ "$lvl" = 3 ] && continue
      echo "$c $p $t $r $k $lvl $name $ga $gb $ra $rb $ha $hb $ramp $per"
    done <<< "$starts"
  done
done <<< "$corners" | xargs -P "$jobs_max" -L 1 bash -c 'run_one "$@"' _ | sort
