lib_cap_array_cdac: capacitance of each bit plate to OUT
* AC at 200 kHz (the chop frequency), tt (cap_typ), 27 C, every port at 0 V DC (the
* kit's MIM has no voltage coefficient). Each bit plate B5..B0 in turn is driven with
* 1 V AC, every other port at AC ground; VOUT holds OUT, the common plate, as the
* amplifier's virtual ground would, and its current is what the bit moves into it:
* C = Im(I(VOUT)) / (2 pi f). Capacitance from a bit plate to VSS or to another bit
* plate does not reach OUT and is not counted.
* Prints c_b5_ff .. c_b0_ff. cdac_array_caps.sh puts the netlist in place of NETLIST:
* the committed schematic or signoff's pex netlist of the cell.
.lib cornerCAP.lib cap_typ
.include NETLIST
.temp 27

X1 b5 b4 b3 b2 b1 b0 out 0 lib_cap_array_cdac
VB5 b5 0 dc 0 ac 0
VB4 b4 0 dc 0 ac 0
VB3 b3 0 dc 0 ac 0
VB2 b2 0 dc 0 ac 0
VB1 b1 0 dc 0 ac 0
VB0 b0 0 dc 0 ac 0
VOUT out 0 dc 0

.control
alter @vb5[acmag] = 1
ac lin 1 200k 200k
let c5 = imag(i(vout)) / (2 * pi * frequency) * 1e15
echo "c_b5_ff = $&c5"
alter @vb5[acmag] = 0
alter @vb4[acmag] = 1
ac lin 1 200k 200k
let c4 = imag(i(vout)) / (2 * pi * frequency) * 1e15
echo "c_b4_ff = $&c4"
alter @vb4[acmag] = 0
alter @vb3[acmag] = 1
ac lin 1 200k 200k
let c3 = imag(i(vout)) / (2 * pi * frequency) * 1e15
echo "c_b3_ff = $&c3"
alter @vb3[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 200k 200k
let c2 = imag(i(vout)) / (2 * pi * frequency) * 1e15
echo "c_b2_ff = $&c2"
alter @vb2[acmag] = 0
alter @vb1[acmag] = 1
ac lin 1 200k 200k
let c1 = imag(i(vout)) / (2 * pi * frequency) * 1e15
echo "c_b1_ff = $&c1"
alter @vb1[acmag] = 0
alter @vb0[acmag] = 1
ac lin 1 200k 200k
let c0 = imag(i(vout)) / (2 * pi * frequency) * 1e15
echo "c_b0_ff = $&c0"
alter @vb0[acmag] = 0
.endc
.end
