#!/usr/bin/env bash
# The three-level boot drive of the isolated hv nmos switch (issue 10, item 2),
# schematic study: the drawn cell, the block's hv_switch (netlists/) and the
# attempts of hv_switch_three_level.sp (a1, a2, a3 and its variations a3v1,
# a3v2) through the project's ron, leak and stress stimuli
# (benches/*_stimulus.inc) and a levels deck, at the seven locked corners:
#   ron     VDD 1.08 V                    -> gunwale.bench.measure ron
#   leak    each corner's own VDD         -> gunwale.bench.measure leak (+ the 8 figures)
#   stress  VDD 1.32 V, CM 3.0 V +-55 mV  -> gunwale.bench.measure stress on a probe list
#           from gunwale.bench.probes, and hv_switch_three_level_soa.py (every pair of
#           every device, junction forward bias)
#   ron_fine, leak_fine, stress_fine: the same decks at reltol 1e-4 and at most
#           5 ns a step (the stimuli allow 50, 20 and 5 ns): attempt 3's floating
#           p-wells made the coarse runs jump to false states
#   levels  VDD 1.08 V, and the corner's own VDD where it differs
#   lockup, lockup_r, lockup_lo: the levels deck at tt, ss_hot and ff_hot,
#           1.08 V, from three bad starts (below), read in the twentieth period
#   junction: the forward current of the reset device's junctions, each corner
#   a1_c16, a1_c20: attempt 1 with pump capacitors of 16 and 20 um, ron and
#           levels at ss_hot and ss_cold
# One thread per ngspice run, at most 4 at once. From the project root, pinned:
#   taskset -c 4,5,6,7 bash studies/hv_switch_three_level.sh > studies/hv_switch_three_level.out
# Variation 1 as drawn (the block's hv_switch, extracted by make tile), all its benches:
#   make tile && CELLS=a3v1_drawn CELLS_PUMP= taskset -c 4,5,6,7 \
#     bash studies/hv_switch_three_level.sh > studies/hv_switch_three_level_drawn.out
# CELLS, CELLS_PUMP and BENCHES (space-separated) narrow a run while working on
# one cell; the recorded .out comes from a run without them.
set -euo pipefail
root=$(pwd)
here="$root/studies"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
test -f "$root/netlists/hv_switch.spice" || { echo "run from the project root" >&2; exit 1; }
jobs_max=4
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
export OMP_NUM_THREADS=1 PDK=ihp-sg13g2 PYTHONPATH="$root"

# cell label: netlist, subcircuit, kind (0 drawn, 1 and 2 the attempts)
declare -A netlist=([drawn]=netlists/hv_switch.spice
                    [a1]=studies/hv_switch_three_level.sp [a2]=studies/hv_switch_three_level.sp
                    [a3]=studies/hv_switch_three_level.sp [a3v1]=studies/hv_switch_three_level.sp
                    [a3v2]=studies/hv_switch_three_level.sp)
declare -A subckt=([drawn]=hv_switch [a1]=hv_switch_3l_a1 [a2]=hv_switch_3l_a2
                   [a3]=hv_switch_3l_a3 [a3v1]=hv_switch_3l_a3v1
                   [a3v2]=hv_switch_3l_a3v2)
declare -A kind=([drawn]=0 [a1]=1 [a2]=2 [a3]=3 [a3v1]=3 [a3v2]=3)
# variation 1 as drawn: the block's hv_switch, extracted by make tile (gunwale.isoextract)
netlist[a3v1_drawn]=build/isoextract/hv_switch.spice
subckt[a3v1_drawn]=hv_switch
kind[a3v1_drawn]=3
# the cells with attempt 3's gap pump (node PG)
declare -A gappump=([a3]=1)
# attempt 1 with smaller pump capacitors CFA, CFB (24 um in the deck): how much
# of the closed drive, and of the area, they buy (ron and levels, ss corners)
for side in 16 20; do
  netlist[a1_c$side]=studies/hv_switch_three_level.sp
  subckt[a1_c$side]=hv_switch_3l_a1
  kind[a1_c$side]=1
done
declare -A stim=([ron]=ron_stimulus.inc [leak]=leak_stimulus.inc [stress]=stress_stimulus.inc)

# the locked corners: name process temp res cap vdd
corners="tt tt 27 typ typ 1.2
ss_hot ss 125 wcs wcs 1.08
ss_cold ss -40 wcs wcs 1.08
ff_hot ff 125 bcs bcs 1.32
ff_cold ff -40 bcs bcs 1.32
sf_cold sf -40 typ typ 1.08
fs_cold fs -40 typ typ 1.08"

# Start conditions. The project's benches set each gate at its IN (leak, stress)
# or nothing (ron). The three-level cells hold more nodes on capacitors and off
# devices alone (pump, driver and reset nodes), where the operating point is
# left to gmin and failed to converge in a first try: they start at their
# gap-state levels: pump and driver nodes at VDD, gates at IN, reset gates at
# IN + VDD (the bench starts with both phases low, in a gap).
# XA and XB start at 0, where their inverters put them: an lv nmos that pulls
# an isolbox's p-well to ground alone (2 devices) already gives ngspice's first
# Newton pass a false operating point, the p-well at -0.96 V with 1.3 mA in the
# nmos; gmin stepping (option noopiter) finds 22 nV.
# lockup starts the gates 1 V above IN and the reset gates at IN instead (the
# levels deck otherwise): both gates high at the first gap. lockup_r (the
# three-level cells) starts the gates at IN and the reset gates 2 V above IN:
# each hold device is gated by a switch gate, so that state may hold itself.
start_inc() {  # cell bench
  local cell=$1 bench=$2 r
  [ "$bench" = junction ] && { echo "* no cell in the junction deck"; return 0; }
  case $cell in a1*) r="r" ;; a2|a3*) r="ra rb" ;; *) r="" ;; esac
  echo "* start conditions of $cell in the $bench deck"
  # the levels deck measures the third chop period; lockup the twentieth
  case $bench in levels) echo ".param t0=10u" ;; lockup*) echo ".param t0=95u" ;; esac
  local insts="xdut" ins
  [ "$bench" = stress ] && insts="xsw_p xsw_n"
  for x in $insts; do
    case $bench in
      ron) ins=0 ;; leak|levels|lockup*) ins="{level}" ;;
      stress) if [ $x = xsw_p ]; then ins="{vinp}"; else ins="{vinn}"; fi ;;
    esac
    local g=$ins
    [ "$bench" = lockup ] && g="{level+1}"
    [ "$bench" = lockup_lo ] && g=0
    case $bench in
      levels|lockup*) echo ".ic v($x.ga)=$g v($x.gb)=$g" ;;
      ron) [ "$cell" != drawn ] && echo ".ic v($x.ga)=$g v($x.gb)=$g" ;;
    esac
    if [ "$cell" != drawn ]; then
      echo ".ic v($x.pa)={vdd} v($x.pb)={vdd} v($x.da)={vdd} v($x.db)={vdd} v($x.xa)=0 v($x.xb)=0"
      # in the gap state the reset gate sits about VDD above IN
      local bare rs
      bare=${ins#\{}
      bare=${bare%\}}
      rs="{$bare+vdd}"
      # lockup: the reset gates start at IN, as the hold devices leave them
      [ "$bench" = lockup ] && rs=$ins
      # lockup_r: the reset gates start 2 V above IN, the gates at IN
      [ "$bench" = lockup_r ] && rs="{$bare+2}"
      # lockup_lo: every node that IN's level sets starts at 0 V (3.0 V below
      # IN at IN 3.0 V), as if IN had come up before the cell's nodes
      [ "$bench" = lockup_lo ] && rs=0
      for n in $r; do echo ".ic v($x.$n)=$rs"; done
      # attempt 3: the reset p-wells at IN (the lower of gate and IN in a gap),
      # and the gap pump node and the gap signal at VDD
      case $cell in
        a3*) if [ "$bench" = lockup_lo ]; then echo ".ic v($x.wa)=0 v($x.wb)=0"
             else echo ".ic v($x.wa)=$ins v($x.wb)=$ins"; fi ;;
      esac
      # the drawn cell's hold phases HA, HB and their clamps' middle nodes at IN (the
      # gap state), at 0 V for lockup_lo
      if [ "$cell" = a3v1_drawn ]; then
        local h=$ins
        [ "$bench" = lockup_lo ] && h=0
        echo ".ic v($x.ha)=$h v($x.hb)=$h v($x.dha)=$h v($x.dhb)=$h"
      fi
      # NG is the p-well of N2R there: without its start, the operating point
      # put it at -0.79 V (leak deck, ff_hot, IN 0 V), NG's first edge lifted RA
      # to 4.9 V above IN, and it was still 1.85 V above IN outside the gaps at
      # 14 us, with both gates held at IN (see lockup_r)
      [ -n "${gappump[$cell]:-}" ] && echo ".ic v($x.pg)={vdd} v($x.ng)={vdd}"
    fi
  done
  return 0
}

run_case() {  # cell bench corner process temp res cap vdd
  local cell=$1 bench=$2 corner=$3 proc=$4 temp=$5 res=$6 cap=$7 vdd=$8
  local dir="$work/${cell}_${bench}_${corner}_$vdd"
  mkdir -p "$dir"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/"
  echo "set num_threads=1" >> "$dir/.spiceinit"
  cat > "$dir/corner.inc" <<EOC
* corner $corner: mos_$proc, res_$res, cap_$cap, $temp C, VDD $vdd V
.lib cornerMOSlv.lib mos_$proc
.lib cornerMOShv.lib mos_$proc
.lib cornerRES.lib res_$res
.lib cornerCAP.lib cap_$cap
.include diodes.lib
.temp $temp
.param vdd=$vdd
EOC
  cp "$root/${netlist[$cell]}" "$dir/cell.spice"
  # Magic writes the extracted cell's ports in its own order; the decks connect by position
  [ "$cell" = a3v1_drawn ] && sed -i 's/^\.subckt hv_switch .*/.subckt hv_switch IN OA OB PH1 PH2 VDD VSS/' "$dir/cell.spice"
  case $cell in
    a1_c*) sed -i "s/^\(XCF[AB] P[AB] K[AB] cap_cmim\) w=24u l=24u/\1 w=${cell#a1_c}u l=${cell#a1_c}u/" "$dir/cell.spice"
           ! grep -q "^XCF[AB] .* w=24u l=24u" "$dir/cell.spice" \
             || { echo "$cell: pump capacitors not resized" > "$dir/result.txt"; return 0; } ;;
  esac
  echo ".param tl=${kind[$cell]}" > "$dir/cellkind.inc"
  # a _fine bench is its base deck at reltol 1e-4 and at most 5 ns a step
  local base=${bench%_fine}
  if [ "$base" = stress ]; then
    printf 'Xsw_p inp xp xn ph1 ph2 vdd 0 %s\nXsw_n inn xn xp ph1 ph2 vdd 0 %s\n' \
      "${subckt[$cell]}" "${subckt[$cell]}" > "$dir/xdut.inc"
  else
    echo "Xdut in oa ob ph1 ph2 vdd 0 ${subckt[$cell]}" > "$dir/xdut.inc"
  fi
  if [ -n "${stim[$base]:-}" ]; then cp "$root/benches/${stim[$base]}" "$dir/"; fi
  start_inc "$cell" "$base" > "$dir/start.inc"
  if [ "$bench" != "$base" ]; then
    echo ".option reltol=1e-4" >> "$dir/start.inc"
    case $base in
      ron) sed -i 's/^tran 20n 164u 0 50n$/tran 5n 164u 0 5n/' "$dir/ron_stimulus.inc"
           grep -q '^tran 5n 164u 0 5n$' "$dir/ron_stimulus.inc" ;;
      leak) sed -i 's/^    tran 5n 15u 0 20n$/    tran 5n 15u 0 5n/' "$dir/leak_stimulus.inc"
            grep -q '^    tran 5n 15u 0 5n$' "$dir/leak_stimulus.inc" ;;
      stress) grep -q '^tran 5n 15.2u 0 5n$' "$dir/stress_stimulus.inc" ;;
    esac || { echo "== $cell $bench $corner: stimulus not as expected" > "$dir/result.txt"; return 0; }
  fi
  case $base in lockup*) deck=levels ;; *) deck=$base ;; esac
  cp "$here/hv_switch_three_level_$deck.sp" "$dir/run.sp"
  (cd "$dir" && /usr/bin/time -f "%U %S" -o cpu.txt ngspice -b run.sp > run.log 2>&1) || true
  {
    echo "== $cell $bench $corner vdd=$vdd cpu=$(tail -n 1 "$dir/cpu.txt" 2>/dev/null | awk '{print $1 + $2}' || echo '?')s"
    # a run that ngspice gave up on says so
    grep -o 'Timestep too small.*' "$dir/run.log" | sed 's/^/# ngspice: /' || true
    case $base in
      ron) (cd "$dir" && python3 -m gunwale.bench.measure ron run.log) 2>&1 ;;
      leak) grep -E '^leak_[ab]_[pn]_in[03]_na = ' "$dir/run.log" || true
            (cd "$dir" && python3 -m gunwale.bench.measure leak run.log) 2>&1 ;;
      levels|lockup*) grep -E '^in[03]_[a-z0-9_]+ = ' "$dir/run.log" || echo "$bench: no figure" ;;
      junction) grep -E '^jfwd_[0-9]+_na = ' "$dir/run.log" || echo "$bench: no figure" ;;
      # the probes of the extracted cell come from its schematic: the same nets and devices
      stress) (cd "$dir" && if [ "$cell" = a3v1_drawn ]; then cp "$root/netlists/hv_switch.spice" probe_cell.spice
                            else cp cell.spice probe_cell.spice; fi \
                && python3 -m gunwale.bench.probes probe_cell.spice run.sp > probes.txt \
                && python3 -m gunwale.bench.measure stress stress.raw probes.txt \
                && python3 "$here/hv_switch_three_level_soa.py" stress.raw probes.txt probe_cell.spice \
                   > soa.txt && grep -v '^dev ' soa.txt) 2>&1 ;;
    esac
  } > "$dir/result.txt"
}

cases=()
for cell in ${CELLS:-drawn a1 a2 a3 a3v1 a3v2}; do
  for bench in ${BENCHES:-ron leak stress levels lockup lockup_r lockup_lo ron_fine leak_fine stress_fine}; do
    while read -r corner proc temp res cap cvdd; do
      case $bench in
        ron|ron_fine) vdds=1.08 ;; leak|leak_fine) vdds=$cvdd ;; stress|stress_fine) vdds=1.32 ;;
        levels) vdds=$(printf '%s\n' 1.08 "$cvdd" | sort -u) ;;
        lockup) case $corner in tt|ss_hot|ff_hot) vdds=1.08 ;; *) continue ;; esac ;;
        lockup_r) [ "${kind[$cell]}" -gt 0 ] || continue
                  case $corner in tt|ss_hot|ff_hot) vdds=1.08 ;; *) continue ;; esac ;;
        lockup_lo) case $corner in tt|ss_hot|ff_hot) vdds=1.08 ;; *) continue ;; esac ;;
        *) echo "no bench $bench" >&2; exit 1 ;;
      esac
      for vdd in $vdds; do
        while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do wait -n || true; done
        run_case "$cell" "$bench" "$corner" "$proc" "$temp" "$res" "$cap" "$vdd" &
        cases+=("$work/${cell}_${bench}_${corner}_$vdd")
      done
    done <<< "$corners"
  done
done
# the forward current of the reset device's drain junction, each corner
if [ -z "${CELLS:-}" ]; then
  while read -r corner proc temp res cap cvdd; do
    while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do wait -n || true; done
    run_case drawn junction "$corner" "$proc" "$temp" "$res" "$cap" "$cvdd" &
    cases+=("$work/drawn_junction_${corner}_$cvdd")
  done <<< "$corners"
fi
for cell in ${CELLS_PUMP-a1_c16 a1_c20}; do
  while read -r corner proc temp res cap cvdd; do
    case $corner in ss_hot|ss_cold) ;; *) continue ;; esac
    for bench in ron levels; do
      while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do wait -n || true; done
      run_case "$cell" "$bench" "$corner" "$proc" "$temp" "$res" "$cap" 1.08 &
      cases+=("$work/${cell}_${bench}_${corner}_1.08")
    done
  done <<< "$corners"
done
wait

ver=$(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9.]*' | head -1)
echo "# generated by studies/hv_switch_three_level.sh on $(date -u +%Y-%m-%d) at commit $(git rev-parse --short HEAD), $ver, IHP SG13G2 models, cells: drawn = netlists/hv_switch.spice, a1, a2, a3, a3v1, a3v2 = hv_switch_three_level.sp (hv_switch_3l_a1, _a2, _a3, _a3v1, _a3v2), schematics; a3v1_drawn = build/isoextract/hv_switch.spice, extracted; this run: ${CELLS:-drawn a1 a2 a3 a3v1 a3v2}"
echo "# levels in V relative to IN unless absolute (vpp, pa, da); currents in nA; ron in ohm"
for d in "${cases[@]}"; do
  cat "$d/result.txt" 2>/dev/null || echo "== ${d##*/}: no result"
done
# per device, worst over the seven stress runs of each cell
for cell in ${CELLS:-drawn a1 a2 a3 a3v1 a3v2}; do
  for bench in stress stress_fine; do
    echo "== $cell $bench per device, worst of the 7 corners (abs V; least margin to the card, pair, corner; fwd: largest junction forward bias from 5 us on)"
    args=()
    while read -r corner _; do
      args+=("$corner=$work/${cell}_${bench}_${corner}_1.32/soa.txt")
    done <<< "$corners"
    python3 "$here/hv_switch_three_level_soa.py" merge "${args[@]}" || true
  done
done
