* Stimulus and measurement of the open-switch leakage benches benches/leak.sp
* and benches/pmos_leak.sp, read by each deck's .include after its instance line
* `Xdut in oa ob ph1 ph2 vdd 0 CELL`.
Vdd vdd 0 {vdd}

* Chop phases as in the ron bench: PH1 rises at 20 ns, PH2 at 2.52 us; each is
* back at 0 V 20 ns before the other rises. 200 kHz, 2 ns edges.
Vph1 ph1 0 PULSE(0 {vdd} 20n 2n 2n 2.476u 5u)
Vph2 ph2 0 PULSE(0 {vdd} 2.52u 2n 2n 2.476u 5u)

* Bridge level, held: the control block sets 0 V, then 3.0 V.
.param level=0
Vin in 0 DC {level}

* Clock start: each switch gate begins at its idle level, its own IN, as in the
* stress bench. A gate that no clock has driven floats on leakage alone, and at
* the cold corners with IN at 3.0 V the operating point then needs ngspice's
* transient fallback.
.ic v(xdut.ga)={level} v(xdut.gb)={level}

* Far terminals, relative to IN: dv while their switch is open, 0 while it is
* closed. Each 10 ns step lies inside a non-overlap gap (2.500 .. 2.520 us and
* 5.000 .. 5.020 us of each period), after the switch has opened or before it
* closes, so that a closed switch never sees dv:
*   OA: up 2.505 .. 2.515 us (A just open), down 5.005 .. 5.015 us (A closes at 5.02)
*   OB: up 0.005 .. 0.015 us (B open since 5.000), down 2.505 .. 2.515 us (B closes at 2.52)
* The control block sets the amplitude, +0.22 V then -0.22 V. The current into
* the cell at OA (OB) is the current out of Voa's (Vob's) + terminal: -i(voa).
Voa oa in PULSE(0 0.22 2.505u 10n 10n 2.49u 5u)
Vob ob in PULSE(0 0.22 5n 10n 10n 2.49u 5u)

.control
* Three chop periods at each level; both switches measured in the third, after
* two whole periods in which the reset pair parks the open gates from whatever
* the operating point left. Windows, t0 = 10 us:
*   A open t0+2.50 .. 5.02 us: averaged t0+3.00 .. 4.95 us
*   B open t0+0.00 .. 2.52 us: averaged t0+0.50 .. 2.45 us
* Each starts 485 ns after its far terminal's step, when the charge that the
* step coupled onto the open gate has been drained by the reset device, and
* ends 48 ns before the other phase's clock falls, so that no edge falls inside
* it: the mean is that of the settled open switch. On both extracted cells at
* tt, ss_hot and ff_hot, every figure over 1 nA reads the same to five digits
* in the two halves of its window and in the period before. Figures under
* about 1 pA are at the solver's current tolerance (abstol).
let ta1 = 13.00u
let ta2 = 14.95u
let tb1 = 10.50u
let tb2 = 12.45u
foreach level 0 3
  alterparam level = $level
  reset
  foreach dv 0.22 -0.22
    set sign = p
    if $dv < 0
      set sign = n
    end
    alter @voa[pulse] = [ 0 $dv 2.505u 10n 10n 2.49u 5u ]
    alter @vob[pulse] = [ 0 $dv 5n 10n 10n 2.49u 5u ]
* at most 20 ns between the sources' breakpoints
    tran 5n 15u 0 20n
    let ia = -i(voa)
    let ib = -i(vob)
* meas reads 0 over a window past the run's end and leaves its vector as it was
* when it fails: start from a value that the post script rejects (0), and print
* a word in place of the figure if the run stopped short of the windows
    let leak_a = 0
    let leak_b = 0
    meas tran leak_a avg ia from=$&ta1 to=$&ta2 >> leak_meas.log
    meas tran leak_b avg ib from=$&tb1 to=$&tb2 >> leak_meas.log
    let tend = time[length(time) - 1]
    if tend < ta2
      echo "leak_a_{$sign}_in{$level}_na = run_ended_before_the_window"
      echo "leak_b_{$sign}_in{$level}_na = run_ended_before_the_window"
    else
      let na_a = leak_a * 1e9
      let na_b = leak_b * 1e9
      echo "leak_a_{$sign}_in{$level}_na = $&na_a"
      echo "leak_b_{$sign}_in{$level}_na = $&na_b"
    end
    destroy all
  end
end
.endc
