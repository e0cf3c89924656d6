* Stand-in for hv_switch in the leak bench's test, eight distinct figures: each
* "open switch" a behavioural conductance from the far terminal to IN,
*   I = V(far, IN) x (1 + V(IN) / 1 V) / R,
* R = R_p while the far terminal is above IN and R_n = 2 R_p below it;
* switch A: R_p = 22 Mohm, switch B: R_p = 33 Mohm. The current flows from the
* far terminal into the cell. PH1, PH2, VDD and VSS are left unused; GA and
* GB, the gate nets that the bench's .ic names, are tied to IN, where the
* cell's reset pair parks them.
* Hand values (nA), dv = +-0.22 V, IN 0 V (factor 1) and 3.0 V (factor 4):
*   A: p_in0 10, n_in0 -5, p_in3 40, n_in3 -20
*   B: p_in0 6.667, n_in0 -3.333, p_in3 26.67, n_in3 -13.33
.subckt hv_switch IN OA OB PH1 PH2 VDD VSS
BA OA IN I = V(OA,IN) * (1 + V(IN)) / (V(OA,IN) > 0 ? 22e6 : 44e6)
BB OB IN I = V(OB,IN) * (1 + V(IN)) / (V(OB,IN) > 0 ? 33e6 : 66e6)
RGA GA IN 1Meg
RGB GB IN 1Meg
* The three-level drive's inner nets, which the nmos decks start by .ic, each
* tied to IN by 1 Gohm so that the .ic lines find them; no current of the
* bench's windows flows there.
RNPA PA IN 1G
RNPB PB IN 1G
RNDA DA IN 1G
RNDB DB IN 1G
RNXA XA IN 1G
RNXB XB IN 1G
RNRA RA IN 1G
RNRB RB IN 1G
RNWA WA IN 1G
RNWB WB IN 1G
RNHA HA IN 1G
RNHB HB IN 1G
RNDHA DHA IN 1G
RNDHB DHB IN 1G
.ends hv_switch
