input_caps characterisation bench
* Measures C_in and C_fb of each side of input_caps and the parasitic C_p at
* XP and XN, by AC analysis at 200 kHz (the chop frequency), where the cell is
* purely capacitive; also at 20 kHz and 2 MHz, to show that the answer does not
* move with frequency. Ideal 1 V AC sources only, every port at 0 V DC (the kit's
* MIM has no voltage coefficient); VSS is ground.
* The capacitance that a driven port sees is C = -Im(I(source)) / (2 pi f), the
* current into the port over its voltage:
*   XP driven, every other port at AC ground:   C_in P + C_p at XP
*   XP and VGP driven with the same AC:         C_p at XP alone (every
*                                               capacitance at XP but C_in)
*   C_in P is the difference; XN with VGN gives the N side; FBP with VGP and
*   FBN with VGN give C_fb in the same way.
* C_p keeps the other input at AC ground, so XP-XN coupling counts once.
* Prints, at 200 kHz: cin_p_pf, cin_n_pf, cfb_p_ff, cfb_n_ff, ratio_p and
* ratio_n (C_in / C_fb of each side), cp_xp_ff and cp_xn_ff; and cfreq_dev_ppm,
* the largest change of any of those six capacitances at 20 kHz or 2 MHz
* against 200 kHz. The post script adds ratio_min, ratio_max and cp_max_ff.
* Architecture of release 1, sections 3.2, 3.3 and 6.

Xcaps xp xn vgp vgn fbp fbn 0 input_caps

* one source on each port; each analysis below sets the AC of one or two of them
Vxp xp 0 dc 0 ac 0
Vxn xn 0 dc 0 ac 0
Vvgp vgp 0 dc 0 ac 0
Vvgn vgn 0 dc 0 ac 0
Vfbp fbp 0 dc 0 ac 0
Vfbn fbn 0 dc 0 ac 0

.control
* Eight analyses, each its own plot; vectors are named apart and read back
* through the plot's name, since a later let of the same name overwrites.
* Points: 20 kHz, 200 kHz, 2 MHz.

* P input: XP alone, then XP with VGP
alter @vxp[acmag] = 1
ac dec 1 20k 2meg
let c_xp_all = -imag(i(vxp)) / (2 * pi * frequency)
set run_xp_all = $curplot
alter @vvgp[acmag] = 1
ac dec 1 20k 2meg
let c_xp_par = -imag(i(vxp)) / (2 * pi * frequency)
set run_xp_par = $curplot
alter @vxp[acmag] = 0
alter @vvgp[acmag] = 0

* N input: XN alone, then XN with VGN
alter @vxn[acmag] = 1
ac dec 1 20k 2meg
let c_xn_all = -imag(i(vxn)) / (2 * pi * frequency)
set run_xn_all = $curplot
alter @vvgn[acmag] = 1
ac dec 1 20k 2meg
let c_xn_par = -imag(i(vxn)) / (2 * pi * frequency)
set run_xn_par = $curplot
alter @vxn[acmag] = 0
alter @vvgn[acmag] = 0

* P feedback: FBP alone, then FBP with VGP
alter @vfbp[acmag] = 1
ac dec 1 20k 2meg
let c_fbp_all = -imag(i(vfbp)) / (2 * pi * frequency)
set run_fbp_all = $curplot
alter @vvgp[acmag] = 1
ac dec 1 20k 2meg
let c_fbp_par = -imag(i(vfbp)) / (2 * pi * frequency)
set run_fbp_par = $curplot
alter @vfbp[acmag] = 0
alter @vvgp[acmag] = 0

* N feedback: FBN alone, then FBN with VGN
alter @vfbn[acmag] = 1
ac dec 1 20k 2meg
let c_fbn_all = -imag(i(vfbn)) / (2 * pi * frequency)
set run_fbn_all = $curplot
alter @vvgn[acmag] = 1
ac dec 1 20k 2meg
let c_fbn_par = -imag(i(vfbn)) / (2 * pi * frequency)
set run_fbn_par = $curplot

* the six capacitances at the three points (F)
let cin_p = {$run_xp_all}.c_xp_all - {$run_xp_par}.c_xp_par
let cin_n = {$run_xn_all}.c_xn_all - {$run_xn_par}.c_xn_par
let cfb_p = {$run_fbp_all}.c_fbp_all - {$run_fbp_par}.c_fbp_par
let cfb_n = {$run_fbn_all}.c_fbn_all - {$run_fbn_par}.c_fbn_par
let cp_xp = {$run_xp_par}.c_xp_par
let cp_xn = {$run_xn_par}.c_xn_par

* index 1 is 200 kHz
let cin_p_pf = real(cin_p[1]) * 1e12
let cin_n_pf = real(cin_n[1]) * 1e12
let cfb_p_ff = real(cfb_p[1]) * 1e15
let cfb_n_ff = real(cfb_n[1]) * 1e15
let ratio_p = real(cin_p[1]) / real(cfb_p[1])
let ratio_n = real(cin_n[1]) / real(cfb_n[1])
let cp_xp_ff = real(cp_xp[1]) * 1e15
let cp_xn_ff = real(cp_xn[1]) * 1e15

* the largest relative change over the three points, any of the six
let devs = vector(6)
let devs[0] = vecmax(abs(real(cin_p) / real(cin_p[1]) - 1))
let devs[1] = vecmax(abs(real(cin_n) / real(cin_n[1]) - 1))
let devs[2] = vecmax(abs(real(cfb_p) / real(cfb_p[1]) - 1))
let devs[3] = vecmax(abs(real(cfb_n) / real(cfb_n[1]) - 1))
let devs[4] = vecmax(abs(real(cp_xp) / real(cp_xp[1]) - 1))
let devs[5] = vecmax(abs(real(cp_xn) / real(cp_xn[1]) - 1))
let cfreq_dev_ppm = 1e6 * vecmax(devs)

echo "cin_p_pf = $&cin_p_pf"
echo "cin_n_pf = $&cin_n_pf"
echo "cfb_p_ff = $&cfb_p_ff"
echo "cfb_n_ff = $&cfb_n_ff"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "cp_xp_ff = $&cp_xp_ff"
echo "cp_xn_ff = $&cp_xn_ff"
echo "cfreq_dev_ppm = $&cfreq_dev_ppm"
.endc

.end
