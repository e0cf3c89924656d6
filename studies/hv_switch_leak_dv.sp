open-switch leakage against the far terminal's offset dv (issue 10, item 5)
* The leak bench's stimulus and window (benches/leak_stimulus.inc: ideal PH1/PH2
* at {vdd}, 200 kHz, 20 ns non-overlap, 2 ns edges; each far terminal dv from
* IN while its switch is open, its steps inside the non-overlap gaps; the mean
* current over t0+3.00 .. 4.95 us for A and t0+0.50 .. 2.45 us for B of the
* third period) at IN = 3.0 V, dv = +-0.01 .. +-0.30 V in 0.01 V steps.
* hv_switch_leak_margin.sh writes corner.inc (the kit's corner sections, .temp,
* .param vdd), cell.spice (the cell's schematic) and xdut.inc (the instance).
* Prints `sweep DV IA_NA IB_NA` for each dv: the mean current into the cell at
* OA and OB, nA, positive from the far terminal into the cell.
.include corner.inc
.include cell.spice
.include xdut.inc
Vdd vdd 0 {vdd}
Vph1 ph1 0 PULSE(0 {vdd} 20n 2n 2n 2.476u 5u)
Vph2 ph2 0 PULSE(0 {vdd} 2.52u 2n 2n 2.476u 5u)
Vin in 0 DC 3.0
* each gate starts at its IN, as in the bench
.ic v(xdut.ga)=3.0 v(xdut.gb)=3.0
Voa oa in PULSE(0 0.22 2.505u 10n 10n 2.49u 5u)
Vob ob in PULSE(0 0.22 5n 10n 10n 2.49u 5u)

.control
let k = -30
while k <= 30
  if k = 0
    let k = 1
  end
  let dv = 0.01 * k
  alter @voa[pulse] = [ 0 $&dv 2.505u 10n 10n 2.49u 5u ]
  alter @vob[pulse] = [ 0 $&dv 5n 10n 10n 2.49u 5u ]
  tran 5n 15u 0 20n
  let ia = -i(voa)
  let ib = -i(vob)
  let mean_a = 0
  let mean_b = 0
  meas tran mean_a avg ia from=13.00u to=14.95u >> sweep_meas.log
  meas tran mean_b avg ib from=10.50u to=12.45u >> sweep_meas.log
  let na_a = mean_a * 1e9
  let na_b = mean_b * 1e9
  echo "sweep $&dv $&na_a $&na_b"
  destroy all
  let k = k + 1
end
.endc
.end
