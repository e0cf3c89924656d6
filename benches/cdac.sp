cdac bench: charge of each bit and polarity of the offset CDAC into an ideal virtual ground
* Measures, on the cell cdac (interface in docs/cdac.md), the charge that its
* common plate OUT delivers into an ideal virtual ground at one chop edge
* (PH2 falls, PH1 rises 31 ns later), V_bias 5 V through the drawn divider
* lib_rdivider (TAP1 = REF4 = V_bias / 4, TAP2 = REF8 = V_bias / 8), code logic
* and phases at {vdd}, at the corner's temperature and models; mismatch where
* signoff gives a sample.
* The virtual ground: a 0 V source holds OUT; a current-controlled current source
* copies its current into 1 pF (1 Tohm across it for the DC solution: 0.6 ppm of
* droop over the 0.6 us read), so the charge is 1 pF times that node's change
* from 0.4 us (PH2 settled) to 1.0 us (PH1 settled).
* Runs, SGN low (suffix p) and high (suffix n): code 0 (q_zero), each bit alone
* (q_d0 .. q_d5) and all bits on (q_full); 16 transients of 1 us.
* Prints, in fC, q_zero_S_fc, q_dK_S_fc, q_full_S_fc; c_in_pf, the input
* capacitance that refers the charge to the input; vbias_v, ref4_v and ref8_v,
* the divider's voltages with PH2 settled in the first run.
* The post script (python3 -m gunwale.bench.measure cdac) composes the 127
* signed codes from the bit charges and adds range_mv, monotonic, step_max_mv
* and superposition_err_pct. Architecture of release 1, sections 3.4 and 6.

.options noinit

Xdiv vbias ref4 ref8 0 0 lib_rdivider
Xcdac ref4 ref8 d0 d1 d2 d3 d4 d5 sgn ph1 ph2 out vdd 0 cdac

Vbias vbias 0 dc 5.0
Vvdd vdd 0 dc {vdd}
* one chop edge: PH2 high until 0.4 us, 31 ns with both low, PH1 high from 0.432 us
Vph2 ph2 0 pwl(0 {vdd} 0.4u {vdd} 0.401u 0)
Vph1 ph1 0 pwl(0 0 0.431u 0 0.432u {vdd})
* the code, static; the control section sets each to the logic level
Vd0 d0 0 dc 0
Vd1 d1 0 dc 0
Vd2 d2 0 dc 0
Vd3 d3 0 dc 0
Vd4 d4 0 dc 0
Vd5 d5 0 dc 0
Vsgn sgn 0 dc 0

* the ideal virtual ground and its charge integrator
Vhold out 0 dc 0
Fq 0 qint vhold 1
Cq qint 0 1p
Rq qint 0 1t

.control
op
set hi = "$&v(vdd)"
echo "c_in_pf = 10.19"
echo "vbias_v = $&v(vbias)"
echo "ref4_v = $&v(ref4)"
echo "ref8_v = $&v(ref8)"

* SGN low: the positive polarity
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_zero_p_fc = $&q"

alter vd0 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d0_p_fc = $&q"
alter vd0 dc = 0

alter vd1 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d1_p_fc = $&q"
alter vd1 dc = 0

alter vd2 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d2_p_fc = $&q"
alter vd2 dc = 0

alter vd3 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d3_p_fc = $&q"
alter vd3 dc = 0

alter vd4 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d4_p_fc = $&q"
alter vd4 dc = 0

alter vd5 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d5_p_fc = $&q"
alter vd5 dc = 0

* full scale, all bits on at once: the composition must match it
alter vd0 dc = $hi
alter vd1 dc = $hi
alter vd2 dc = $hi
alter vd3 dc = $hi
alter vd4 dc = $hi
alter vd5 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_full_p_fc = $&q"
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vd5 dc = 0

* SGN high: the negative polarity, the same runs
alter vsgn dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_zero_n_fc = $&q"

alter vd0 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d0_n_fc = $&q"
alter vd0 dc = 0

alter vd1 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d1_n_fc = $&q"
alter vd1 dc = 0

alter vd2 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d2_n_fc = $&q"
alter vd2 dc = 0

alter vd3 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d3_n_fc = $&q"
alter vd3 dc = 0

alter vd4 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d4_n_fc = $&q"
alter vd4 dc = 0

alter vd5 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_d5_n_fc = $&q"
alter vd5 dc = 0

alter vd0 dc = $hi
alter vd1 dc = $hi
alter vd2 dc = $hi
alter vd3 dc = $hi
alter vd4 dc = $hi
alter vd5 dc = $hi
tran 1n 1u
meas tran qa find v(qint) at=0.4u
meas tran qb find v(qint) at=1u
let q = (qb - qa) * 1000
echo "q_full_n_fc = $&q"
.endc

.end
