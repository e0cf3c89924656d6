stress measurement stand-in: a sine of known amplitude against DC levels
* P = 0.9 V + 0.8 V sin(2 pi 100 kHz t), Q = 2.4 V, R = 0.3 V, S = 1.1 V,
* B = 1.5 V, ideal. Over two whole sine periods P spans 0.1 to 1.7 V, its
* peaks at 2.5 and 12.5 us, its troughs at 7.5 and 17.5 us. By hand:
*   hv_vmax_v: XMH1 VGD = Q - P, 2.4 - 0.1 = 2.3 V (its VGS, and XMH2's VDS,
*     Q - R = 2.1 V)
*   lv_vmax_v: XML1 VGS = P, 0.9 + 0.8 = 1.7 V (XML1 VGD, P - R = 1.4 V)
*   mim_vmax_v: P - S, 0.1 - 1.1 = -1.0 V
*   hv_soa_margin_v: XMH1 VDB = P - B reads 0.1 - 1.5 = -1.4 V at 7.5 us,
*     1.6 - 1.4 = 0.2 V (next: VSB of XMH1 and XMH2, R - B = -1.2 V, 0.4 V;
*     XMH2 VDB, Q - B = 0.9 V, 0.7 V; XMH1 VGD, 3.0 - 2.3 = 0.7 V)
*   lv_soa_margin_v: XML1 VGS = P, 1.6 - 1.7 = -0.1 V at 2.5 us, past its card
*     (XML1 VGB the same, later in the list; XML2 VSB = -B, 1.6 - 1.5 = 0.1 V)
*   iso_fwd_max_v: XI1 p-well over NWell, P - S = 1.7 - 1.1 = 0.6 V at 2.5 us
*     (substrate over NWell, 0 - S = -1.1 V, reversed)
* Writes every node voltage to stress.raw in ASCII, as the stress bench does.

Xs p q r s b 0 stress_standin
Vp p 0 SIN(0.9 0.8 100k)
Vq q 0 2.4
Vr r 0 0.3
Vs s 0 1.1
Vb b 0 1.5

.control
set filetype=ascii
* 10 ns steps read a sine peak low by 0.8 V x (1 - cos(pi x 1 ms^-1 x 10 ns)), 4 uV
tran 10n 20u 0 10n
write stress.raw
.endc

.end
