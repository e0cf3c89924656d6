* Stimulus and measurement of the mirror benches benches/match_mirror_lvn_1to4.sp
* and benches/match_mirror_hvp_1to1.sp, read by each deck's .include after its
* instance line `Xdut ref out RAIL RAIL CELL`, its reference source and
*   .param ratio=N iref=I pol=P
* ratio: the cell's output to reference ratio; iref: the ideal reference current
* (A, positive); pol: +1 where OUT sinks current (nmos), -1 where it sources
* it (pmos).
*
* OUT follows REF through an ideal unity buffer, so that the output sees the
* reference's own VDS, and Vdv steps it by -0.1, 0 and +0.1 V:
*   ratio_err_pct = 100 x (I_OUT / (ratio x I_REF) - 1) at V(OUT) = V(REF)
*   rout_kohm     = 0.2 V / (I(+0.1 V) - I(-0.1 V)), I the current into OUT
* I_OUT is the current that the output carries (into OUT for pol = 1, out of
* it for pol = -1).
Eout hold 0 ref 0 1
Vdv out hold dc 0

* Tight tolerances: at the default reltol of 1e-3 a point of the sweep stops
* short by a part in 1e4 of its current, and the hv mirror's r_out, set by a
* 14 nA step in 5 uA, read 2.6 % high on the stand-in at tt.
.option reltol=1e-6 vntol=1e-10 abstol=1e-15

.csparam ratio={ratio}
.csparam iref={iref}
.csparam pol={pol}

.control
dc vdv -0.1 0.1 0.1
* the current into OUT: Vdv carries it from OUT into the buffer
let iin = -i(vdv)
if length(iin) = 3
  let ratio_err_pct = 100 * (pol * iin[1] / (ratio * iref) - 1)
  let rout_kohm = 0.2 / (iin[2] - iin[0]) / 1000
  echo "ratio_err_pct = $&ratio_err_pct"
  echo "rout_kohm = $&rout_kohm"
else
* no figure, so that the run gives no value rather than a wrong one
  echo "mirror_sweep_failed: the sweep did not give its 3 points"
end
.endc
