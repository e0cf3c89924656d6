#!/usr/bin/env bash
# Why ngspice stops some runs of the offset bench (benches/offset.sp with
# benches/offset_stimulus.inc, the extracted input_chopper): "Timestep too small"
# 2.5 to 3 ns after a 16 MHz edge, on the edge where a phase closes, in 2 to 11
# of the 47 runs of `signoff sim signoff/bridge_input.toml offset --samples 40`.
#
# A. The stops of one signoff run of the bench, and whether each follows a step
#    that ngspice rejected across the generator's 16 MHz edge (d_cosim cannot
#    roll back: its warning "XSPICE time is behind vtime"), against how often
#    such a warning falls on a closing edge at all.
# B. Decks of that run, copied to a scratch folder and rerun, one ngspice thread
#    each, as signoff wrote them (base) and in these variants:
#      replay    hypothesis 1: the generator's events (studies/offset_stops_gen.sp,
#                the generator alone) replayed by a d_source, which XSPICE rolls
#                back, in place of d_cosim; the same 2 ns dac_bridge behind it
#      pwl       the same events as PWL sources with the dac_bridge's 2 ns ramps:
#                a generator with no XSPICE part (the clock, reset and d_cosim gone)
#      rs0       hypothesis 2: a scratch copy of the kit's diodes.lib with the
#                isolbox diodes' rs removed, so that they have no inner node
#      tra_bkpt  the delay lines set breakpoints at their outputs' ramp corners
#                (rel=0.1 abs=1e5; ngspice's defaults rel=1 abs=1 never set one
#                where a ramp leaves a flat level)
#      replay_tra  replay and tra_bkpt together: no d_cosim in the deck
#      sparse    .options sparse: ngspice's Sparse 1.3 solver in place of KLU
#      bkpt      the committed remedy of benches/offset_stimulus.inc: breakpoints
#                3 ns and 5 ns after every 16 MHz edge
#    CASES lists them as "variant run" pairs; the default is every run that
#    stopped in each variant and one that ran (tt_sample_1) in each but sparse
#    and rs0, whose trajectory up to the stop is the point. Each line: ran or
#    the stop, user CPU-s, d_cosim's warnings, the two signed offsets and their
#    distance from signoff's run of the same deck, how many of the generator's
#    ramp ends lie on a time point, and the smallest time steps within 1 to
#    3.6 ns after the generator's events (the cell's edges): how close the run
#    came to a stop.
#
# Run from the project root, PDK_ROOT set, after make osdi clockgen tile and the
# bench's signoff run (OFFSET_RUNS, default its folder under build/signoff):
#   taskset -c 6,7 bash studies/offset_stops.sh > studies/offset_stops.out
# JOBS ngspice runs at once (default 2); CASES selects the cases.
set -euo pipefail
root=$(pwd)
here="$root/studies"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
runs_dir=${OFFSET_RUNS:-build/signoff/bridge_input/spec/offset}
jobs=${JOBS:-2}
runs_label=${OFFSET_RUNS_LABEL:-$runs_dir}
test -f build/osdi/ccia_amp.osdi && test -f build/clockgen/clockgen.so || { echo "run make osdi clockgen first" >&2; exit 1; }
test -d "$runs_dir" || { echo "no signoff run of the bench in $runs_dir" >&2; exit 1; }
kitmodels="$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models"
work=$(mktemp -d "${TMPDIR:-/tmp}/offset_stops.XXXXXX")
export PDK=ihp-sg13g2 OMP_NUM_THREADS=1

{ cat "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
  echo "set num_threads=1"
  echo "osdi '$root/build/osdi/ccia_amp.osdi'"; } > "$work/spiceinit"

failing=$(grep -l 'Timestep too small' "$runs_dir"/*/run.log | xargs -r -n1 dirname | xargs -r -n1 basename | sort -V | tr '\n' ' ')

# the generator's events, for the replay
mkdir -p "$work/gen"
sed "s|CLOCKGEN_SO|$root/build/clockgen/clockgen.so|" "$here/offset_stops_gen.sp" > "$work/gen/gen.sp"
cp "$work/spiceinit" "$work/gen/.spiceinit"
(cd "$work/gen" && ngspice -b gen.sp > gen.log 2>&1)
python3 "$here/offset_stops.py" events "$work/gen/offset_events.txt" > "$work/gen/events.src"
python3 "$here/offset_stops.py" pwl "$work/gen/events.src" > "$work/gen/pwl.inc"

# the isolbox diodes without rs: a scratch copy of the kit's cornerDIO.lib and
# diodes.lib (the kit's files stay as they are)
mkdir -p "$work/dio"
cp "$kitmodels/cornerDIO.lib" "$work/dio/"
ln -s "$kitmodels/sg13g2_esd.lib" "$kitmodels/sg13g2_dschottky_nbl1_mod.lib" \
      "$kitmodels/sg13g2_dschottky_nbl1_stat.lib" "$work/dio/"
sed -e '/^\.model \(dinner_mod\|dinneredge_mod\|dsub_mod\|dsubedge0_mod\|dsubedgexds_mod\) /,/^$/{/^+rs=/d}' \
    "$kitmodels/diodes.lib" > "$work/dio/diodes.lib"

# edit RUN.SP for VARIANT
variant_deck() {
  local v=$1 deck=$2
  local gen=".model clockgen d_cosim simulation=\"$root/build/clockgen/clockgen.so\""
  case $v in
    base)     sed -e "s|^\.model clockgen d_cosim .*|$gen|" "$deck" ;;
    replay)   sed -e 's|^Aclockgen .*|Agenreplay [ph1_d ph2_d gate_d] gen_replay|' \
                  -e "s|^\.model clockgen d_cosim .*|.model gen_replay d_source(input_file=\"$work/gen/events.src\")|" "$deck" ;;
    pwl)      sed -e '/^Aclk16 /d' -e '/^Vosc_ctl /d' -e '/^\.model osc_16mhz /d' \
                  -e '/^Arst /d' -e '/^\.model to_digital_rst /d' -e '/^Aclockgen /d' \
                  -e '/^\.model clockgen d_cosim/d' \
                  -e "/^Agen \[ph1_d ph2_d gate_d\]/r $work/gen/pwl.inc" \
                  -e '/^Agen \[ph1_d ph2_d gate_d\]/d' "$deck" ;;
    rs0)      sed -e "s|^\.model clockgen d_cosim .*|$gen|" \
                  -e "s|^\.lib .*/cornerDIO\.lib |.lib $work/dio/cornerDIO.lib |" "$deck" ;;
    tra_bkpt) sed -e "s|^\.model clockgen d_cosim .*|$gen|" \
                  -e 's|^\(T[a-z0-9]* .* TD=2n\)$|\1 rel=0.1 abs=1e5|' "$deck" ;;
    replay_tra) variant_deck replay "$deck" | sed -e 's|^\(T[a-z0-9]* .* TD=2n\)$|\1 rel=0.1 abs=1e5|' ;;
    bkpt)     sed -e "s|^\.model clockgen d_cosim .*|$gen|" \
                  -e 's|^\(Rgate gate 0 50\)$|\1\nVbkpt bkpt 0 PULSE(0 1 3n 2n 2n 29.25n 62.5n)\nRbkpt bkpt 0 1meg|' "$deck" ;;
    sparse)   sed -e "s|^\.model clockgen d_cosim .*|$gen|" \
                  -e 's|^\(\.options reltol=.*\)$|\1\n.options sparse|' "$deck" ;;
  esac
}

run_case() {  # variant run
  local v=$1 r=$2 dir="$work/$1/$2"
  mkdir -p "$dir"
  cp "$work/spiceinit" "$dir/.spiceinit"
  cp "$runs_dir/$r/cells.spice" "$dir/"
  variant_deck "$v" "$runs_dir/$r/run.sp" > "$dir/run.sp"
  (cd "$dir" && /usr/bin/time -o time.log -f "%U" ngspice -b run.sp > run.log 2>&1) || true
  python3 -m gunwale.bench.offset "$dir/run.log" "$dir/offset_wave.txt" > "$dir/post.log" 2>&1 || true
}
export -f run_case variant_deck
export work root runs_dir kitmodels

if [ -z "${CASES:-}" ]; then
  CASES=""
  for v in base replay pwl tra_bkpt replay_tra bkpt; do
    for r in $failing tt_sample_1; do
      [ "$v" = base ] && [ "$r" = tt_sample_1 ] && continue
      CASES+="$v $r"$'\n'
    done
  done
  for v in rs0 sparse; do for r in $failing; do CASES+="$v $r"$'\n'; done; done
fi
cases=$(printf '%s\n' "$CASES" | sed '/^ *$/d')
printf '%s\n' "$cases" | xargs -P "$jobs" -L 1 bash -c 'run_case "$0" "$1"'

echo "# Generated by studies/offset_stops.sh on $(date -u +%Y-%m-%d) at commit $(git rev-parse --short HEAD), $(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1), IHP SG13G2 models, one ngspice thread a run."
echo "# The decks: $runs_label; runs that stopped there: $failing."
echo
echo "## A. The stops of that signoff run"
python3 "$here/offset_stops.py" logs "$runs_dir"
echo
echo "## B. Its decks rerun (vos in uV; 'against signoff' is the same deck as signoff ran it)"
printf '%s\n' "$cases" | while read -r v r; do
  python3 "$here/offset_stops.py" judge "$work/$v/$r" "$v $r" "$runs_dir/$r/post.log"
done
rm -rf "$work"
