* OTA supply current: into VDD, plus the reference current from its own rail

vsupply vdd 0 {vdd}
vrail rail 0 {vdd}
vcm vcm 0 {vdd/2}
iref rail iref 0.5u
x1 vdd 0 outn outp outp outn outp outn vcm iref ota_fc
cloadp outp 0 2p
cloadn outn 0 2p
* Newton from the outputs at VCM, with room to converge before gmin stepping, whose
* steps can overflow the high-poly resistor's voltage coefficient; reltol 1e-5 because
* 1 mV of VSG is 3% of a weak-inversion current
.option itl1=300 reltol=1e-5
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
op
let vdd_ua = -1e6 * i(vsupply)
let iref_ua = -1e6 * i(vrail)
let idd_ua = vdd_ua + iref_ua
echo vdd_current_ua = $&vdd_ua
echo iref_current_ua = $&iref_ua
echo idd_ua = $&idd_ua
.endc
.end
