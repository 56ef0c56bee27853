* OTA common-mode rejection at 60 Hz and supply rejection at 1 kHz, open loop, 2 pF on each output

* the ripple is in series with the supply, and VCM is kept clean
vsupply vdc 0 {vdd}
vripple vdd vdc dc 0 ac 0
vcm vcm 0 {vdd/2}
iref vdd iref 0.5u
x1 vdd 0 inp inn outp outn outp outn vcm iref ota_fc
cloadp outp 0 2p
cloadn outn 0 2p
* Newton from the outputs at VCM, with room to converge before gmin stepping, whose
* steps can overflow the high-poly resistor's voltage coefficient; reltol 1e-5 because
* 1 mV of VSG is 3% of a weak-inversion current
.option itl1=300 reltol=1e-5
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

* Mismatch samples need a start for the inner nets as well, the sizing script's operating
* point at tt, 1.8 V, 27 C, which design/ota_fc/benches.py writes from sizes.toml. With the
* outputs and inputs alone Newton never converged, and gmin stepping then overflowed the
* resistor model in 13 of 40 samples and settled two others with the tail at VDD.
.nodeset v(x1.tail)=1.213 v(x1.fp)=0.196 v(x1.fn)=0.196 v(x1.xp)=1.618 v(x1.xn)=1.618
.nodeset v(x1.cmfb)=0.961 v(x1.cmo)=0.962 v(x1.vbp)=0.789 v(x1.vcn)=0.779 v(x1.vcp)=0.635

* the DC point is held by unity-gain feedback through 1 Tohm, as in the ac bench; the
* drive comes in through 1 F on each input
rholdp outn inp 1T
rholdn outp inn 1T
cdrivep inp drivep 1
cdriven inn driven 1
vdrivep drivep 0 dc 0 ac 0
vdriven driven 0 dc 0 ac 0

.control
set num_threads=1

op
let cm_error = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo out_cm_error_mv = $&cm_error

* Each drive is solved at 60 Hz, 530 Hz and 1 kHz, because ac lin 2 gives one point only.

* differential drive
alter vdrivep acmag=0.5
alter vdriven acmag=0.5
alter vdriven acphase=180
ac lin 3 60 1k

* common-mode drive
alter vdriven acphase=0
alter vdrivep acmag=1
alter vdriven acmag=1
ac lin 3 60 1k

* supply ripple
alter vdrivep acmag=0
alter vdriven acmag=0
alter vripple acmag=1
ac lin 3 60 1k

let dm = mag((ac1.v(outp) - ac1.v(outn)) / (ac1.v(inp) - ac1.v(inn)))
let cm = mag((ac2.v(outp) - ac2.v(outn)) / ((ac2.v(inp) + ac2.v(inn)) / 2))
let supply = mag((ac3.v(outp) - ac3.v(outn)) / ac3.v(vdd))
let dm_low = dm[0]
let dm_high = dm[2]
let cm_low = cm[0]
let supply_high = supply[2]

* Without mismatch the halves match, so the conversion gains are rounding noise or
* exactly 0, and db(0) is an error that voids the run. Both are floored at 1e-12 to
* avoid it, which caps either rejection near 300 dB.
if cm_low lt 1e-12
  let cm_low = 1e-12
end
if supply_high lt 1e-12
  let supply_high = 1e-12
end

let dm_gain_60hz_db = db(dm_low)
let dm_gain_1khz_db = db(dm_high)
let cm_to_dm_db = db(cm_low)
let supply_to_dm_db = db(supply_high)
let cmrr = dm_gain_60hz_db - cm_to_dm_db
let psrr = dm_gain_1khz_db - supply_to_dm_db
echo dm_gain_60hz_db = $&dm_gain_60hz_db
echo dm_gain_1khz_db = $&dm_gain_1khz_db
echo cm_to_dm_db = $&cm_to_dm_db
echo supply_to_dm_db = $&supply_to_dm_db
echo cmrr_db = $&cmrr
echo psrr_db = $&psrr
.endc
.end
