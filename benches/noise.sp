* OTA input-referred noise, 200 Hz to 10 kHz, in a 40 dB capacitive-feedback loop

vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd iref 0.5u
x1 vdd 0 inp inn outp outn outp outn vcm iref ota_fc
cloadp outp 0 2p
cloadn outn 0 2p
* Newton from the outputs at VCM, with room to converge before gmin stepping, whose
* steps can overflow the high-poly resistor's voltage coefficient; reltol 1e-5 because
* 1 mV of VSG is 3% of a weak-inversion current
.option itl1=300 reltol=1e-5
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(mida)={vdd/2} v(midb)={vdd/2}

* 20 pF in, 200 fF back, the signal on the P side against VCM
vsig sig vcm dc 0 ac 1
cinp sig inp 20p
cinn vcm inn 20p
cfbp outn inp 200f
cfbn outp inn 200f

* pseudo-resistor DC path across each feedback capacitor: two diode-connected pfets
* back to back, each with its n-well on its source, whose noise counts in the total;
* junction areas and perimeters as xschem's kit symbol gives a 1 um by 1 um device
xpra1 mida mida inp inp sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra2 mida mida outn outn sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb1 midb midb inn inn sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb2 midb midb outp outp sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
op
let cm = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo out_cm_error_mv = $&cm
noise v(outp,outn) vsig lin 50 200 10k 1
setplot noise1
wrdata noise_density.txt inoise_spectrum onoise_spectrum
setplot noise2
print all > contributions.txt
let vn = inoise_total * 1e6
echo vn_in_uvrms = $&vn
.endc
.end
