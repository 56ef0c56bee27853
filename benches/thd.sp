* OTA harmonic distortion at 1 kHz and 1 Vpp differential output in the 40 dB capacitive-feedback loop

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

* 20 pF in and 200 fF back, with the sine amplitudes set in the control block
vsigp sigp vcm dc 0 ac 0.5 sin(0 2.5m 1k)
vsign sign vcm dc 0 ac 0.5 180 sin(0 -2.5m 1k)
cinp sigp inp 20p
cinn sign inn 20p
cfbp outn inp 200f
cfbn outp inn 200f

* pseudo-resistor DC path across each feedback capacitor, as in the noise bench
xpra1 mida mida inp inp sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra2 mida mida outn outn sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb1 midb midb inn inn sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb2 midb midb outp outp sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1

* The closed-loop gain is some 3% under 100 because of the finite loop gain at 1 kHz, so
* the drive is scaled by the gain found there to put 0.5 V amplitude (1 Vpp) between the
* outputs.
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))
let side = 0.25 / gain
let low = -side
alter @vsigp[sin] = [ 0 $&side 1k ]
alter @vsign[sin] = [ 0 $&low 1k ]

* Two periods, of which the loop settles in the first, and 2 us steps, which put 55 points
* on a period of the 9th harmonic. Data are kept from 0.9 ms because fourier fails with
* "wavelength longer than time span" when the first saved point is later than the start
* of the last period.
tran 2u 2m 0.9m
let out = v(outp) - v(outn)
wrdata thd_waveform.txt out

* fourier works on the last period. fourier11 holds harmonics 0 to 9 (frequency, magnitude
* and phase) and thd11 the THD of harmonics 2 to 9 in percent.
fourier 1k out
let thd_pct = thd11
let out_vpp = 2 * fourier11[1][1]
echo thd_pct = $&thd_pct
echo out_vpp = $&out_vpp
.endc
.end
