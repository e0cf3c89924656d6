open switch at dv = 0.22 V with its gate parked beyond IN, DC (issue 10, item 5)
* One switch device of the cell's schematic (its XMA line, written to device.inc
* by hv_switch_leak_margin.sh: drain OA, gate GA, source and body IN) with its
* far terminal OA held 0.22 V beyond IN and its gate held vg beyond IN, both on
* the side where the open switch conducts (gside = +1 for the pmos, above IN;
* -1 for the nmos, below IN), IN = 3.0 V. vg = 0 is the gate as the cell's
* reset pair parks it (within nV of IN in the transient).
* Prints `gate VG I_NA` for vg = 0 .. 0.50 V in 0.05 V steps: the current into
* OA, nA, positive from the far terminal into the device. corner.inc as the
* transient study's; gside.inc holds `.param gside=1` or `-1`.
.include corner.inc
.include gside.inc
.include device.inc
Vin in 0 DC 3.0
Voa oa in DC {gside * 0.22}
Vga ga in DC 0
* gside, for the control block
Vgside gside_ref 0 DC {gside}
Rgside gside_ref 0 1k

.control
let k = 0
while k <= 10
  let vg = 0.05 * k
  let vga = vg * @vgside[dc]
  alter vga dc = $&vga
  op
  let i_na = -i(voa) * 1e9
  echo "gate $&vg $&i_na"
  destroy all
  let k = k + 1
end
.endc
.end
