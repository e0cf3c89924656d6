stress measurement stand-in: a sine of known amplitude against DC levels
* P = 0.9 V + 0.8 V sin(2 pi 100 kHz t), Q = 2.4 V, R = 0.3 V, S = 1.1 V, ideal.
* Largest abs pair voltage by hand, over two whole sine periods:
*   hv: XMH1 VGD = Q - P, 2.4 - 0.1 = 2.3 V (its VGS, and XMH2's VDS, Q - R = 2.1 V)
*   lv: XML1 VGS = P, 0.9 + 0.8 = 1.7 V (XML2: VDS = S = 1.1 V)
*   mim: P - S, -0.2 - 0.8 = -1.0 V
* Writes every node voltage to stress.raw in ASCII, as the stress bench does.

Xs p q r s 0 stress_standin
Vp p 0 SIN(0.9 0.8 100k)
Vq q 0 2.4
Vr r 0 0.3
Vs s 0 1.1

.control
set filetype=ascii
* 10 ns steps read a sine peak low by 0.8 V x (1 - cos(pi x 1 ms^-1 x 10 ns)), 4 uV
tran 10n 20u 0 10n
write stress.raw
.endc

.end
