* Stimulus and measurement of the on-resistance benches benches/ron.sp and
* benches/pmos_ron.sp, read by each deck's .include after its instance line
* `Xdut in oa ob ph1 ph2 vdd 0 CELL`. The deck sets .param itest, the test
* current from IN into the far terminal (negative: from the far terminal into IN).
Vdd vdd 0 {vdd}

* Chop phases: PH1 rises at 20 ns, PH2 at 2.52 us; each is back at 0 V 20 ns
* before the other rises.
Vph1 ph1 0 PULSE(0 {vdd} 20n 2n 2n 2.476u 5u)
Vph2 ph2 0 PULSE(0 {vdd} 2.52u 2n 2n 2.476u 5u)

* Bridge level: a staircase of 31 levels, one chop period each. A step takes
* 50 ns, which costs fewer time points than a sharp one; the level then stands
* still for 1.2 us before A closes on it.
Vin in 0 PWL(0 0
+ 13.750u 0.0  13.800u 0.1
+ 18.750u 0.1  18.800u 0.2
+ 23.750u 0.2  23.800u 0.3
+ 28.750u 0.3  28.800u 0.4
+ 33.750u 0.4  33.800u 0.5
+ 38.750u 0.5  38.800u 0.6
+ 43.750u 0.6  43.800u 0.7
+ 48.750u 0.7  48.800u 0.8
+ 53.750u 0.8  53.800u 0.9
+ 58.750u 0.9  58.800u 1.0
+ 63.750u 1.0  63.800u 1.1
+ 68.750u 1.1  68.800u 1.2
+ 73.750u 1.2  73.800u 1.3
+ 78.750u 1.3  78.800u 1.4
+ 83.750u 1.4  83.800u 1.5
+ 88.750u 1.5  88.800u 1.6
+ 93.750u 1.6  93.800u 1.7
+ 98.750u 1.7  98.800u 1.8
+ 103.750u 1.8  103.800u 1.9
+ 108.750u 1.9  108.800u 2.0
+ 113.750u 2.0  113.800u 2.1
+ 118.750u 2.1  118.800u 2.2
+ 123.750u 2.2  123.800u 2.3
+ 128.750u 2.3  128.800u 2.4
+ 133.750u 2.4  133.800u 2.5
+ 138.750u 2.5  138.800u 2.6
+ 143.750u 2.6  143.800u 2.7
+ 148.750u 2.7  148.800u 2.8
+ 153.750u 2.8  153.800u 2.9
+ 158.750u 2.9  158.800u 3.0)

* Test current, itest out of OA (OB) in A's (B's) window of every measured
* period, none in the two settling periods: positive, it flows from IN into the
* far terminal; each deck gives its sign, so that IN stays its switch's source.
* (A repeating pulse: one period per level makes the windows periodic.)
Ia oa 0 PULSE(0 {itest} 11u 50n 50n 0.45u 5u)
Ib ob 0 PULSE(0 {itest} 13u 50n 50n 0.45u 5u)

* OA and OB have no DC path of their own while their switch is open and no
* current flows: 1 Gohm to IN holds them at the bridge level. In parallel with
* ron it reads ron low by ron / 1 Gohm, 1e-6 at 1 kohm.
Rha oa in 1G
Rhb ob in 1G

* the deck's test current, for the control block below
.csparam itest={itest}

* Gear integration: with the trapezoidal rule and 50 ns steps the drivers' nodes of
* hv_switch ring after a phase edge (a gate that should rise fell 2.35 V below IN within 4 ns at tt,
* which 5 ns steps or gear do not show), and the ring can leave a gate there.
.option method=gear
.control
* Steps are left to the sources' breakpoints, at most 50 ns between them: on
* the extracted cell a 20 ns limit costs 8 to 9 s a run, over the 8 s ceiling.
tran 20n 164u 0 50n
let vdrop_a = v(in) - v(oa)
let vdrop_b = v(in) - v(ob)
let level = 0
while level < 31
  let t0 = 10u + level * 5u
  let ta1 = t0 + 1.1u
  let ta2 = t0 + 1.5u
  let tb1 = t0 + 3.1u
  let tb2 = t0 + 3.5u
* a meas that fails leaves -itest here, so ron reads -1 ohm; one past the run's
* end reads 0: the post script rejects both
  let drop_a = -itest
  let drop_b = -itest
* meas's own result line goes to a file, so that only the lines below are figures
  meas tran drop_a avg vdrop_a from=$&ta1 to=$&ta2 >> ron_meas.log
  meas tran drop_b avg vdrop_b from=$&tb1 to=$&tb2 >> ron_meas.log
  let r_a = drop_a / itest
  let r_b = drop_b / itest
  if level < 10
    echo "ron_a_0$&level = $&r_a"
    echo "ron_b_0$&level = $&r_b"
  else
    echo "ron_a_$&level = $&r_a"
    echo "ron_b_$&level = $&r_b"
  end
  let level = level + 1
end
echo "ron_levels = $&level"
.endc

