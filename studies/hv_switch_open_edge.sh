#!/usr/bin/env bash
# Opening edge of the hv_switch against the chop phases' non-overlap (issue 9,
# item 7): the fault draw's survivor "the boot drivers' lv pmos drawn at twice
# its length in both views". Two extracted cells:
#   clean  build/extracted/hv_switch.spice of the project (signoff extract)
#   longp  the same after drawing the inverters' sg13_lv_pmos at 2 x INV_L
#          (0.26 um) in layout and netlist, in a scratch copy of HEAD
# each through hv_switch_open_edge.sp at every locked corner (its own VDD) with
# the benches' clocks (2 ns edges, 20 ns gap), at ss_cold and ss_hot also with
# the clock generator's gap of the architecture, section 2 (31.25 ns, half a
# 16 MHz cycle), and at ss_cold with a ten times finer step; then row
# lv_stress's figure (signoff sim ... stress) on both.
# One thread per ngspice run, at most 2 runs at once. Run from the project
# root after `make tile`, pinned: taskset -c 2,3 bash studies/hv_switch_open_edge.sh > studies/hv_switch_open_edge.out
corner_deck() {  # deck proc temp res cap vdd gap tmax
  sed -e "s/^\.lib cornerMOShv.lib mos_tt$/.lib cornerMOShv.lib mos_$2/" \
      -e "s/^\.lib cornerMOSlv.lib mos_tt$/.lib cornerMOSlv.lib mos_$2/" \
      -e "s/^\.lib cornerCAP.lib cap_typ$/.lib cornerCAP.lib cap_$5/" \
      -e "s/^\.lib cornerRES.lib res_typ$/.lib cornerRES.lib res_$4/" \
      -e "s/^\.temp 27$/.temp $3/" \
      -e "/^\.param vdd=/s/vdd=[0-9.]* gap=[0-9.]*n/vdd=$6 gap=$7/" \
      -e "s/^tran 0.1n 10.3u 0 TMAX$/tran 0.1n 10.3u 0 $8/" "$1"
}

# judge_log LOG LABEL: the label and every figure of the run, or "LABEL: run failed"
# when the log holds an error or not all 15 figures as numbers
judge_log() {
  local figs
  figs=$(sed -n 's/^\([a-z_0-9]*\) = \([-0-9.e+][-0-9.e+]*\)$/\1=\2/p' "$1" | tr '\n' ' ')
  if [ "$(echo "$figs" | wc -w)" -ne 15 ] || grep -qi "error" "$1"; then
    echo "$2: run failed, see its log"
  else
    echo "$2: $figs"
  fi
}

run_case() {  # id cell corner proc temp res cap vdd gap tmax
  local id=$1 cell=$2 corner=$3
  local dir="$work/$id"
  mkdir -p "$dir"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  echo "set num_threads=1" >> "$dir/.spiceinit"
  cp "$work/$cell.spice" "$dir/cell.spice"
  corner_deck "$here/hv_switch_open_edge.sp" "${@:4}" > "$dir/run.sp"
  corner_deck "$here/hv_switch_open_edge_finger.sp" "${@:4}" > "$dir/finger.sp"
  (cd "$dir" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || true
  judge_log "$dir/run.log" "$cell $corner vdd=$8 gap=$9 tmax=${10}" > "$dir/line"
  if grep -q "run failed" "$dir/line"; then
    echo "run $id failed:" >&2; tail -20 "$dir/run.log" >&2
  fi
}

# sourced by tests/test_open_edge_study.py for judge_log and corner_deck alone
if [ "${BASH_SOURCE[0]}" != "$0" ]; then return 0; fi

set -euo pipefail
root=$(pwd)
here="$root/studies"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
test -f build/gds/lib_hv_switch_pmos.gds || { echo "run make tile first" >&2; exit 1; }
jobs_max=2
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export OMP_NUM_THREADS=1

# --- the two cells ------------------------------------------------------------
# the pmos cell, lib_hv_switch_pmos since the block took the isolated nmos; the
# decks instantiate it under its former role name hv_switch
signoff extract signoff/bridge_input.toml lib_hv_switch_pmos > "$work/extract_clean.log" 2>&1
sed 's/^\.subckt lib_hv_switch_pmos /.subckt hv_switch /' build/extracted/lib_hv_switch_pmos.spice > "$work/clean.spice"

mkdir "$work/longp"
git archive HEAD | tar -x -C "$work/longp"
gen="$work/longp/gunwale/cells/hv_switch.py"
sed -i -e 's/inv_p = f"w={INV_WP:g}u l={INV_L:g}u ng=1"/inv_p = f"w={INV_WP:g}u l={2 * INV_L:g}u ng=1"/' \
       -e "s/pmos = pcell(ly, 'sg13_lv_pmos', w=f\"{INV_WP:g}u\", l=f\"{INV_L:g}u\", ng=1)/pmos = pcell(ly, 'sg13_lv_pmos', w=f\"{INV_WP:g}u\", l=f\"{2 * INV_L:g}u\", ng=1)/" "$gen"
test "$(grep -c '2 \* INV_L' "$gen")" -eq 2 || { echo "longp: the generator's two pmos lines were not found" >&2; exit 1; }
(cd "$work/longp" && make tile osdi && signoff extract signoff/bridge_input.toml lib_hv_switch_pmos) > "$work/longp.log" 2>&1 \
  || { tail -20 "$work/longp.log" >&2; exit 1; }
sed 's/^\.subckt lib_hv_switch_pmos /.subckt hv_switch /' "$work/longp/build/extracted/lib_hv_switch_pmos.spice" > "$work/longp.spice"
for v in clean:0.13u longp:0.26u; do
  n=$(grep -c "sg13_lv_pmos .* l=${v#*:} " "$work/${v%%:*}.spice" || true)
  test "$n" -eq 2 || { echo "${v%%:*}: expected two sg13_lv_pmos with l=${v#*:}, found $n" >&2; exit 1; }
done

# --- the runs -----------------------------------------------------------------
# locked corners: name process temp res cap vdd
corners="tt tt 27 typ typ 1.2
ss_hot ss 125 wcs wcs 1.08
ss_cold ss -40 wcs wcs 1.08
ff_hot ff 125 bcs bcs 1.32
ff_cold ff -40 bcs bcs 1.32
sf_cold sf -40 typ typ 1.08
fs_cold fs -40 typ typ 1.08"
extra="ss_cold ss -40 wcs wcs 1.08 31.25n 1n
ss_hot ss 125 wcs wcs 1.08 31.25n 1n
ss_cold ss -40 wcs wcs 1.08 20n 0.1n"

ids=()
n=0
launch() {
  while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do wait -n || true; done
  n=$((n + 1)); local id
  id=$(printf 'case%03d' "$n"); ids+=("$id")
  run_case "$id" "$@" &
}
for cell in clean longp; do
  while read -r corner proc temp res cap vdd; do
    launch "$cell" "$corner" "$proc" "$temp" "$res" "$cap" "$vdd" 20n 1n
  done <<< "$corners"
  while read -r corner proc temp res cap vdd gap tmax; do
    launch "$cell" "$corner" "$proc" "$temp" "$res" "$cap" "$vdd" "$gap" "$tmax"
  done <<< "$extra"
done
wait

# --- row lv_stress's figure on both cells (the project's stress bench) --------
stress() {  # cell folder
  (cd "$2" && signoff sim signoff/bridge_input.toml stress --samples 0) > "$work/stress_$1.log" 2>&1 \
    || { tail -20 "$work/stress_$1.log" >&2; echo "stress $1: signoff sim failed"; return; }
  sed -n "s/^stress \([a-z_]*\) vdd=\([0-9.]*\): .*lv_vmax_v=\([0-9.]*\).*/stress $1 \1 vdd=\2: lv_vmax_v=\3/p" \
    "$work/stress_$1.log"
}
stress_clean=$(stress clean "$root")
stress_longp=$(stress longp "$work/longp")

ver=$(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9.]*' | head -1)
echo "# Generated by hv_switch_open_edge.sh on $(date -u +%Y-%m-%d) at commit $(git rev-parse --short HEAD), $ver, IHP SG13G2 models."
echo "# clean: extracted hv_switch; longp: its boot drivers' sg13_lv_pmos drawn 4u/0.26u in both views. Two cells as the input chopper, INP/INN 3.0 V +- 55 mV, C_in 10 pF."
echo "# gap: end of one phase's fall to start of the other's rise (2 ns edges); gap50_ns: 50 % to 50 %. Times in ns from the clock edge's 50 % point."
echo "# A switch stops (starts) conducting when its VGS crosses vgs_1pct_v, where one finger's conductance at 10 mV is 1 % of that at vgs_on_v (mid-phase); bbm_*: the closing switch's start minus the opening one's stop, both cells (n_*), both transitions; bbm01_ab_ns at 0.1 %."
fail=0
for id in "${ids[@]}"; do
  cat "$work/$id/line"
  grep -q "run failed" "$work/$id/line" && fail=1
done
for s in "$stress_clean" "$stress_longp"; do
  echo "$s"
  { [ "$(echo "$s" | grep -c 'lv_vmax_v=')" -eq 7 ] && ! echo "$s" | grep -q failed; } || fail=1
done
exit "$fail"
