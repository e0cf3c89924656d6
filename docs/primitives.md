# Matched pairs and current mirrors

Five library cells (architecture, section 4, "Primitives under the calls";
plan item 7), each with a bench and the project's own rows in
`signoff/bridge_input.toml`. The cells are in `library.cells` (their pending
rows went in f1cb4d7). "Drawn cells" has the extracted figures; the figures
after it are the schematic's: the benches on
stand-ins with the cells' names, ports and device lines, less the dummies
(`tests/cases/match_pair_standin.spice`,
`tests/cases/match_mirror_standin.spice`).

| cell | devices (each finger its own line, ng=1) | ports |
|---|---|---|
| lib_pair_lvn_ic | sg13_lv_nmos 2 um / 0.5 um, 8 fingers a device, interdigitated | DA DB GA GB S B |
| lib_pair_lvn_cc | the same, common centroid | DA DB GA GB S B |
| lib_pair_lvp_cc | sg13_lv_pmos 4 um / 0.5 um, 8 fingers a device, common centroid | DA DB GA GB S B |
| lib_mirror_lvn_1to4 | sg13_lv_nmos 2 um / 1 um, REF 1 finger : OUT 4 | REF OUT S B |
| lib_mirror_hvp_1to1 | sg13_hv_pmos 2 um / 1 um, REF 4 fingers : OUT 4, common centroid in two rows (D A B B A D over D B A A B D) | REF OUT S B |

## Drawn cells

`pair()` and `mirror()` (`gunwale/primitives/pair.py`) draw each finger as its
own kit PCell (ng=1) on its own Activ, all the same way up, dummies on the bulk
at both ends of each row, gate and drain stubs of one length with one via each
on the device's own track, and the ring of the bulk. The sizes are those an
input stage of the next release would start from: an lv nmos or pmos pair of
16 um / 0.5 um (lv pmos 32 um / 0.5 um) a device, at 20 uA in moderate
inversion (gm/ID about 20 /V), with the offset sigma near 2 mV that a chopped
input stage tolerates; a 1:4 lv nmos mirror for its tail; a 1:1 hv pmos mirror
for a bias that sits on the bridge-side rail.

Finger rows, bottom first (read back from each built GDS by
`python3 -m gunwale.fingers`, `tests/test_fingers.py`), size and sign-off
(`signoff run signoff/bridge_input.toml -v`, commit 2c374bd, 8 cores: drc, lvs,
pex, lef and rebuilt pass for all five; `make ringcheck` passes on the hv
mirror, the only one with an hv device):

| cell | rows | size (um) | wiring (fF) |
|---|---|---:|---:|
| lib_pair_lvn_ic | D A B A B A B A B A B A B A B A B D | 34.44 x 10.10 | 38.5 |
| lib_pair_lvn_cc | D A B B A A B B A D / D B A A B B A A B D | 26.00 x 17.60 | 52.1 |
| lib_pair_lvp_cc | D A B B A A B B A D / D B A A B B A A B D | 26.42 x 22.02 | 62.9 |
| lib_mirror_lvn_1to4 | D B B A B B D | 19.66 x 10.10 | 15.0 |
| lib_mirror_hvp_1to1 | D A B B A D / D B A A B D | 20.70 x 18.02 | 33.1 |

The rows on the extracted cells, same run (limits in "Rows" below):

| row | extracted | limit |
|---|---:|---:|
| match_pair_lvn_ic_sigma (40 samples, tt) | 1.740 mV | 2.4 mV |
| match_pair_lvn_cc_sigma | 1.981 mV | 2.4 mV |
| match_pair_lvp_cc_sigma | 0.779 mV | 0.97 mV |
| match_pair_*_offset (every corner) | 0.0000 mV (lvp: at most 0.0001 mV) | 0.2 mV (lvp 0.08) |
| mirror_lvn_1to4_err (every corner) | at most 0.0004 % | 1 % |
| mirror_lvn_1to4_err_mc (mean +- 3 sigma, 40 samples) | -8.48 to +10.14 % | +-12 % |
| mirror_lvn_1to4_rout (every corner) | 56.08 kohm (ff_cold) to 77.72 | at least 45 kohm |
| mirror_hvp_1to1_err (every corner) | under 1e-9 % | 1 % |
| mirror_hvp_1to1_err_mc | -6.52 to +6.52 % | +-7.4 % |
| mirror_hvp_1to1_rout (every corner) | 11,602 kohm (ff_hot) to 14,003 | at least 9,300 kohm |

The extracted netlists carry wiring capacitance only (no wire resistance:
`parasitics` is not "rc"), so the corner rows of offset and ratio error read
the devices' symmetry alone; a source-wire resistance difference, which their
limits are set against, is not extracted.

## Benches

| bench | deck | conditions | prints |
|---|---|---|---|
| match_pair_lvn_ic, _lvn_cc | `benches/match_pair_lvn_{ic,cc}.sp` | each device diode-connected, 20 uA into each, S and B on VSS | `offset_mv` = VGS_A - VGS_B |
| match_pair_lvp_cc | `benches/match_pair_lvp_cc.sp` | the same, 20 uA out of each, S and B on VDD | `offset_mv` |
| match_mirror_lvn_1to4 | `benches/match_mirror_lvn_1to4.sp` | I_REF 10 uA into REF, OUT held at V(REF), then V(REF) +- 0.1 V; S, B on VSS | `ratio_err_pct`, `rout_kohm` |
| match_mirror_hvp_1to1 | `benches/match_mirror_hvp_1to1.sp` | I_REF 5 uA out of REF, the same; S, B on VDD | `ratio_err_pct`, `rout_kohm` |

The pair decks share `benches/match_pair_offset.inc`, the mirror decks
`benches/match_mirror_stimulus.inc`. 20 uA a pair device puts the lv nmos at
gm/ID 20.7 /V and the lv pmos at 17.2 /V (tt), the weak-to-moderate inversion
of an input pair. Each deck prints the figures that the rows judge; there is no
post script: signoff already fails a row whose figure is missing or not one
finite number, and the mirror deck prints no figure when its sweep falls short
of its three points. Both include files set reltol 1e-6: at the default 1e-3
the hv mirror's r_out read 2.6 % high on the stand-in.

## Rows

| row | figure | limit | where |
|---|---|---|---|
| match_pair_lvn_ic_sigma, match_pair_lvn_cc_sigma | offset_mv, sigma of 40 samples | at most 2.4 mV | tt |
| match_pair_lvp_cc_sigma | offset_mv, sigma of 40 samples | at most 0.97 mV | tt |
| match_pair_lvn_ic_offset, match_pair_lvn_cc_offset | offset_mv | -0.2 to 0.2 mV | every corner |
| match_pair_lvp_cc_offset | offset_mv | -0.08 to 0.08 mV | every corner |
| mirror_lvn_1to4_err, mirror_hvp_1to1_err | ratio_err_pct | -1 to 1 % | every corner |
| mirror_lvn_1to4_err_mc | ratio_err_pct, mean +- 3 sigma of 40 samples | -12 to 12 % | tt |
| mirror_hvp_1to1_err_mc | ratio_err_pct, mean +- 3 sigma of 40 samples | -7.4 to 7.4 % | tt |
| mirror_lvn_1to4_rout | rout_kohm | at least 45 kohm | every corner |
| mirror_hvp_1to1_rout | rout_kohm | at least 9,300 kohm | every corner |

Why each limit:
- sigma rows: 1.25 x the hand figure below, rounded down. 40 samples estimate a
  sigma to +-11 % (1 / sqrt(2 x 39)), so a cell whose devices match as the
  cards say passes by two standard errors; the rest is for the drawn cell's
  gradients and wiring.
- the mirrors' 40-sample rows: 1.25 x the hand 3 sigma, rounded down.
- the pairs' and mirrors' rows without mismatch (the twins at every corner): the
  symmetric schematic reads 0 (the lv mirror -0.0001 % at tt to -0.0004 % at
  ff_hot: the gate current of its five gates, 2.1 pA a finger at tt); what the
  drawn cell reads is its wiring.
  A pair may add a tenth of its hand sigma, 10 ohm (lvn) or 4 ohm (lvp) of
  source wiring between the devices at 20 uA; a mirror 1 %, 0.95 mV of VGS at
  gm/ID 10.5 /V, 24 ohm in the lv output's 40 uA source path (hv: 1.1 mV, 230
  ohm at 5 uA).
- r_out: 0.8 x the lowest corner's hand figure, rounded.

The nmos decks have no supply (their rows say so in `reason`); the pmos decks
put S and the n-well on the corner's VDD, on which VSG and VSD do not rest.

## Hand calculation

### The cards

The kit's mismatch cards, `sg13g2_moslv_mismatch.lib` and
`sg13g2_moshv_mismatch.lib` in `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/`:

| device | delvto_mm (V um) | factuo_mm (um) | dw_mm | dl_mm |
|---|---|---|---|---|
| sg13_lv_nmos | 0.0039 | 0.005 | 4 nm | 2 nm |
| sg13_lv_pmos | 0.0022 | 0.0033 | 4 nm | 2 nm |
| sg13_hv_pmos | 0.0045 | 0.004 | 3 nm | 3 nm |

Each device line draws its own (`sg13g2_moslv_mod_mismatch.lib`, subcircuit
sg13_lv_nmos; the hv file alike): delvto = agauss(0, delvto_mm / sqrt(m l w
[um2]), 1) and factuo = agauss(1, factuo_mm / sqrt(m l w [um2]), 1), and w and l
with absolute sigmas dw_mm and dl_mm. signoff loads the sections mos_tt_mismatch
with `.option seed=N`, N = 1..40 for a row of 40 samples (signoff help spec).

Convention: delvto_mm is A_VT of one device, sigma(VT) = A_VT / sqrt(W L).
The offset of a pair is the difference of two devices:

    sigma(offset) = sqrt(2) x A_VT / sqrt(W L)        (A_VT of the difference: sqrt(2) A_VT)

N fingers of W_f x L_f in parallel average their thresholds, so a device of
N fingers has A_VT / sqrt(N W_f L_f) = A_VT / sqrt(W L), W and L the device's
total width and its length. The current factor adds, at equal current, a VGS
shift of (I / gm) x dbeta / beta with sigma(dbeta / beta) = factuo_mm /
sqrt(W L). I / gm is the one figure taken from the model: dVGS / dln(I) of one
diode-connected finger at its bench current, tt, 27 C.

### lib_pair_lvn_ic, lib_pair_lvn_cc

W L = 16 um x 0.5 um = 8 um2 a device; I / gm = 48.24 mV at 2.5 uA a finger.

    threshold:       sqrt(2) x 3.9 mV um / sqrt(8 um2)             = 1.950 mV
    current factor:  48.24 mV x sqrt(2) x 0.005 um / sqrt(8 um2)   = 0.121 mV
    sigma(offset)  = sqrt(1.950^2 + 0.121^2)                       = 1.954 mV

Limit 1.25 x 1.954 = 2.44, so 2.4 mV.

### lib_pair_lvp_cc

W L = 32 um x 0.5 um = 16 um2 a device; I / gm = 58.23 mV.

    threshold:       sqrt(2) x 2.2 mV um / 4 um                    = 0.778 mV
    current factor:  58.23 mV x sqrt(2) x 0.0033 um / 4 um         = 0.068 mV
    sigma(offset)  = 0.781 mV; limit 1.25 x 0.781 = 0.976, so 0.97 mV

### lib_mirror_lvn_1to4

Ratio error = (gm / I) x (dVGS_REF - dVGS_OUT), each side the mean of its
fingers: REF 1 finger, OUT 4, each 2 um2; I / gm = 94.91 mV at 10 uA a finger.

    threshold:       3.9 mV um / sqrt(2 um2) x sqrt(1/1 + 1/4)     = 3.083 mV
    current factor:  94.91 mV x 0.005 um / sqrt(2 um2) x sqrt(1.25) = 0.375 mV
    sigma(VGS)     = 3.106 mV; x gm / I 10.54 /V = sigma(error) 3.27 %
    3 sigma 9.82 %; limit 1.25 x 9.82 = 12.3, so +-12 %

### lib_mirror_hvp_1to1

REF 4 fingers, OUT 4, each 2 um2 (8 um2 a device); I / gm = 113.15 mV at
1.25 uA a finger.

    threshold:       4.5 mV um / sqrt(2 um2) x sqrt(1/4 + 1/4)     = 2.250 mV
    current factor:  113.15 mV x 0.004 um / sqrt(2 um2) x sqrt(1/2) = 0.226 mV
    sigma(VSG)     = 2.261 mV; x gm / I 8.84 /V = sigma(error) 2.00 %
    3 sigma 6.00 %; limit 1.25 x 6.00 = 7.49, so +-7.4 %

Drawn before as 2 fingers : 2 of 4 um / 1 um at 2.5 uA: I / gm 114.26 mV,
1.98 %, 3 sigma 5.94 %, the same limit. The area of a device is the same, so
the threshold term is; only I / gm moves, at the same current per square.

### Output resistance

r_out = r_o of one output finger / output fingers, the finger at the cell's
own bias with its drain at V(REF) +- 0.1 V, from the kit's model (it has no
hand form): lv nmos 2 um / 1 um at 10 uA, r_o 260.7 kohm at tt (V_A = 2.6 V),
r_out 65.17 kohm; hv pmos 2 um / 1 um at 1.25 uA, 54.41 Mohm (68 V), r_out
13,604 kohm (/ 4). The lowest corners: lv 56.08 kohm at ff_cold, hv 11,602
kohm at ff_hot, so the limits 45 and 9,300 kohm (0.8 x 11,602 = 9,282; it was
9,500 from 11,866 kohm with 2 fingers of 4 um). The stand-ins read the same to
the printed digits: this checks the deck's arithmetic, not the model.

## Simulation against the hand figure

The benches on the schematic stand-ins, 40 mismatch samples at tt with
signoff's seeds 1..40, and 400 samples of one bench of each kind (PDK_ROOT set):

    taskset -c 6,7 python3 studies/match_mismatch.py > studies/match_mismatch.out

(script and stand-ins at commit a7e2002, ngspice-45; the pairs' and the lv
mirror's figures are those of the first run at 9cb0422, digit for digit).

    taskset -c 6,7 bash studies/match_signoff_sim.sh > studies/match_signoff_sim.out

(script unchanged since eb91e38, run at commit 82a0436, the rows with the
new limits) runs the rows as configured through `signoff sim --schematic` on
the same stand-ins, and gives the same 40-sample figures to four digits
(`studies/match_signoff_sim.out`, every row met on the schematic).

| cell | hand sigma | 40 samples | sim / hand | 400 samples | sim / hand |
|---|---:|---:|---:|---:|---:|
| lib_pair_lvn_ic (and _cc: the same schematic) | 1.954 mV | 1.633 mV | 0.836 | 1.784 mV | 0.913 |
| lib_pair_lvp_cc | 0.781 mV | 0.678 mV | 0.868 | 0.742 mV | 0.950 |
| lib_mirror_lvn_1to4 | 3.27 % | 3.04 % | 0.929 | 3.08 % | 0.940 |
| lib_mirror_hvp_1to1 | 2.00 % | 1.93 % | 0.966 | 2.03 % | 1.014 |
| pair lvn, 4 fingers a device | 2.763 mV | 2.410 mV | 0.872 | 2.591 mV | 0.938 |
| pair lvp, 4 fingers a device | 1.104 mV | 1.043 mV | 0.944 | 1.097 mV | 0.993 |

All within 25 %. Half the fingers read 1.475 (lvn) and 1.538 (lvp) times the
sigma of eight on 40 samples, 1.452 and 1.479 on 400, against sqrt(2) = 1.414.
The mirrors' 40-sample mean +- 3 sigma: -9.63 to +8.62 % (lv), -5.72 to +5.86
% (hv); without mismatch the rows read 0 at every corner, r_out 56.08 to 77.72
kohm (lv) and 11,602 to 14,003 kohm (hv).

Why the lv nmos pair reads low: the model moves VGS by 0.952 mV per mV of
delvto at this bias (0.995 lv pmos, 0.964 lv nmos mirror, 1.013 hv pmos), not
1; with that and the dw and dl terms the figure is 1.861 mV, and 400 samples
read 0.959 of it. On 40 samples each sigma scatters by +-11 %.

What the 25 % window does not do alone: on these 40 samples the 4-finger
lvn pair (2.410 mV) is also within 25 % of the 8-finger hand figure (1.233 x
1.954 mV), and the row's 2.4 mV fails it by 0.4 % only. What tells half the
area apart is the ratio of the two stand-ins on the same seeds (1.475), or 400
samples (2.591 mV, 1.33 x the 8-finger figure). So the sigma rows catch a
pair much worse than its devices, not one of half the area.

## Open

- The corner rows of offset and ratio error read 0 on the extracted cells too:
  without wire resistance in the extraction they cannot see the layout's
  asymmetry they are set against ("Drawn cells").
- An extraction that merges a device's fingers into one line draws one delvto
  for the device (the same sigma, A_VT / sqrt(W L)) but one dw and dl for all
  fingers, and may draw the 40 samples in another order than the schematic:
  the extracted sigma is another estimate, +-11 %, not the schematic's value.
- The hv pmos mirror is measured with S on VDD and VSD = VSG (0.82 V at tt);
  at the larger VSD of an hv rail its r_out is not bounded by these rows.
