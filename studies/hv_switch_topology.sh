#!/usr/bin/env bash
# Topology study of the bridge-side switch (the architecture, section 3.1):
# on-resistance against bridge level 0..3.0 V at every locked corner
# (section 7) for
#   b  hv_switch_topology.sp         hv pmos, own n-well at IN, boot cap from lv inverters
#   a  hv_switch_topology_nmos2x.sp  hv nmos on the substrate, two-stage boot (about 2 VDD)
#   c  hv_switch_topology_isonmos.sp hv nmos in the kit's isolbox, well at IN
# with (b) also at C_boot / 5 (planted fault boot_cap_fifth) and at VDD 1.0 V,
# and side figures at tt 1.2 V and ff 1.32 V.
# Every run is in a scratch folder, one thread per ngspice run, at most 6 at
# once. Prints a header, then one line per case: candidate, corner, process,
# temperature, res/cap sections, VDD, C_boot side, and the deck's figures at
# one bridge level; last, two lines on how Magic extracts an nmos in the kit's
# isolbox (candidate c). Usage: bash studies/hv_switch_topology.sh > studies/hv_switch_topology.out
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
models="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
jobs_max=6
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
echo "set num_threads=1" >> "$work/.spiceinit"
export OMP_NUM_THREADS=1

# locked corners: name process temp res cap
corners="tt tt 27 typ typ
ss_hot ss 125 wcs wcs
ss_cold ss -40 wcs wcs
ff_hot ff 125 bcs bcs
ff_cold ff -40 bcs bcs
sf_cold sf -40 typ typ
fs_cold fs -40 typ typ"

# cases: candidate deck vdd cb, each at every corner
cases="b hv_switch_topology.sp 1.08 26u
b hv_switch_topology.sp 1.08 11.6u
b hv_switch_topology.sp 1.0 26u
a hv_switch_topology_nmos2x.sp 1.08 18u
c hv_switch_topology_isonmos.sp 1.08 18u"
# side figures: corner, deck and supply given; tt at its own supply 1.2 V, and
# ff at 1.32 V, where row hv_stress runs (the gate extremes vg_min, vg_max)
side="b hv_switch_topology.sp 1.2 26u tt tt 27 typ typ
a hv_switch_topology_nmos2x.sp 1.2 18u tt tt 27 typ typ
c hv_switch_topology_isonmos.sp 1.2 18u tt tt 27 typ typ
b hv_switch_topology.sp 1.32 26u ff_cold ff -40 bcs bcs
b hv_switch_topology.sp 1.32 11.6u ff_cold ff -40 bcs bcs
b hv_switch_topology.sp 1.32 26u ff_hot ff 125 bcs bcs
b hv_switch_topology.sp 1.32 11.6u ff_hot ff 125 bcs bcs
a hv_switch_topology_nmos2x.sp 1.32 18u ff_cold ff -40 bcs bcs
a hv_switch_topology_nmos2x.sp 1.32 18u ff_hot ff 125 bcs bcs"

run_case() {  # id cand deck vdd cb corner proc temp res cap
  local id=$1 cand=$2 deck=$3 vdd=$4 cb=$5 corner=$6 proc=$7 temp=$8 res=$9 cap=${10}
  local dir="$work/$id"
  mkdir -p "$dir"
  cp "$work/.spiceinit" "$dir/"
  sed -e "s/^\.lib cornerMOShv.lib mos_tt$/.lib cornerMOShv.lib mos_$proc/" \
      -e "s/^\.lib cornerMOSlv.lib mos_tt$/.lib cornerMOSlv.lib mos_$proc/" \
      -e "s/^\.lib cornerCAP.lib cap_typ$/.lib cornerCAP.lib cap_$cap/" \
      -e "s/^\.lib cornerRES.lib res_typ$/.lib cornerRES.lib res_$res/" \
      -e "s/^\.temp 27$/.temp $temp/" \
      -e "/^\.param /s/ vdd=[0-9.]* / vdd=$vdd /" \
      -e "/^\.param /s/ cb=[0-9.]*u/ cb=$cb/" \
      "$here/$deck" > "$dir/run.sp"
  (cd "$dir" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || true
  sed -n "s/^cm=/$cand $corner $proc ${temp}C res=$res cap=$cap vdd=$vdd cboot=$cb cm=/p" \
    "$dir/run.log" > "$dir/lines"
  if [ "$(wc -l < "$dir/lines")" -ne 7 ]; then
    echo "$cand $corner vdd=$vdd cboot=$cb: run failed, see its log" > "$dir/lines"
    echo "run $id failed:" >&2; tail -20 "$dir/run.log" >&2
  fi
}

ids=()
n=0
launch() {
  while [ "$(jobs -rp | wc -l)" -ge "$jobs_max" ]; do wait -n || true; done
  n=$((n + 1)); local id
  id=$(printf 'case%03d' "$n"); ids+=("$id")
  run_case "$id" "$@" &
}
while read -r cand deck vdd cb; do
  while read -r corner proc temp res cap; do
    launch "$cand" "$deck" "$vdd" "$cb" "$corner" "$proc" "$temp" "$res" "$cap"
  done <<< "$corners"
done <<< "$cases"
while read -r cand deck vdd cb corner proc temp res cap; do
  launch "$cand" "$deck" "$vdd" "$cb" "$corner" "$proc" "$temp" "$res" "$cap"
done <<< "$side"
wait

# candidate (c) in Magic: an isolbox PCell with an nmosHV PCell inside its
# p-well, drawn by KLayout from the kit's SG13_dev library and extracted by
# Magic with the kit's tech, once flat and once as two cells.
iso_extract() {
  local dir="$work/iso"
  mkdir -p "$dir"
  if ! command -v klayout > /dev/null || ! command -v magic > /dev/null; then
    echo "c extract: skipped, klayout or magic missing" > "$dir/lines"; return
  fi
  cat > "$dir/draw.py" <<'PY'
import pya
ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("iso_test")
iso = ly.create_cell("isolbox", "SG13_dev", {"l": "20u", "w": "12u", "cont_ring": "O"})
nm = ly.create_cell("nmosHV", "SG13_dev", {"w": "2u", "l": "0.45u"})
top.insert(pya.CellInstArray(iso.cell_index(), pya.Trans(0, 0)))
top.insert(pya.CellInstArray(nm.cell_index(), pya.Trans(pya.Point(4000, 3000))))
ly.write("iso_test.gds")
PY
  cat > "$dir/flat.tcl" <<'TCL'
gds read iso_test.gds
load iso_test
flatten iso_flat
load iso_flat
extract all
ext2spice lvs
ext2spice -o iso_flat.spice
quit -noprompt
TCL
  cat > "$dir/hier.tcl" <<'TCL'
gds read iso_test.gds
load iso_test
extract all
quit -noprompt
TCL
  local rc="$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
  (cd "$dir" && TMPDIR="$dir" KLAYOUT_PATH="$PDK_ROOT/ihp-sg13g2/libs.tech/klayout" klayout -zz -r draw.py \
     && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile "$rc" flat.tcl \
     && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile "$rc" hier.tcl) > "$dir/run.log" 2>&1 || true
  local body niso merged
  body=$(awk '/sg13_hv_nmos/ {print $5}' "$dir/iso_flat.spice" 2>/dev/null | head -1)
  niso=$(grep -ci isolbox "$dir/iso_flat.spice" 2>/dev/null || true)
  merged=no; grep -q 'merge "nmosHV_0/sub!" "sub!"' "$dir/iso_test.ext" 2>/dev/null && merged=yes
  {
    echo "c extract magic flat: sg13_hv_nmos body net ${body:-none} (the substrate is sub!), isolbox devices ${niso:-0}"
    echo "c extract magic two cells: nmosHV body merged with the substrate sub!: $merged"
  } > "$dir/lines"
}
iso_extract

rev=$(sed -n 's/^\* Revision: *\([0-9]*\).*/\1/p' "$models/sg13g2_moshv_mod.lib" | head -1)
ver=$(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9.]*' | head -1)
echo "# Generated by hv_switch_topology.sh on $(date -u +%Y-%m-%d), $ver, IHP SG13G2 0.3.0 models (MOS model files revision $rev, PSP 103 OSDI)."
echo "# Ideal non-overlapping PH1/PH2, 0..VDD, 200 kHz, 20 ns gap; far terminals 10 mV below IN; ron = 10 mV / mean current over the last 0.4 us of PH1."
echo "# b: hv pmos 50u/0.4u ng=10, well at IN, C_boot cmim cboot x cboot from lv inverters, reset pair 1u/0.4u. a: hv nmos 20u/0.45u on the substrate, two-stage boot, C_boot 18u, pump caps 26u. c: hv nmos 20u/0.45u in isolbox at IN, C_boot 18u."
echo "# eta = gate step / drive step (b, c: / VDD; a: / pump output step, with pump = that step / VDD); x = eta / (1 - eta); vgs_on = gate - IN at the end of PH1; vg_open = gate - IN in mid PH2."
fail=0
for id in "${ids[@]}"; do
  cat "$work/$id/lines"
  grep -q "run failed" "$work/$id/lines" && fail=1
done
cat "$work/iso/lines"
exit "$fail"
