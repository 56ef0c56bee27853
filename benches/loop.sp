* OTA loop gains in unity-gain differential feedback, probed at both outputs

vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd iref 0.5u
x1 vdd 0 outn outp pinp pinn outp outn vcm iref ota_fc
cloadp outp 0 2p
cloadn outn 0 2p
* Newton from the outputs at VCM, with room to converge before gmin stepping, whose
* steps can overflow the high-poly resistor's voltage coefficient; reltol 1e-5 because
* 1 mV of VSG is 3% of a weak-inversion current
.option itl1=300 reltol=1e-5
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(pinp)={vdd/2} v(pinn)={vdd/2}

* one probe in series with each output pin, ahead of the load, the feedback and the
* sense inputs; a voltage and a current injection each, driven in antiphase for the
* differential loop and in phase for the common-mode loop
vprobep pinp outp dc 0 ac 0
vproben pinn outn dc 0 ac 0
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0

.control
set num_threads=1

* differential, voltage then current
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=180
ac dec 20 10 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=180
ac dec 20 10 1g

* common mode, voltage then current
alter iprobep acmag=0
alter iproben acmag=0
alter vprobep acmag=1
alter vproben acmag=1
alter vproben acphase=0
ac dec 20 10 1g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter iproben acphase=0
ac dec 20 10 1g

* Middlebrook's combination of the voltage and current loop gains, 1/(1+T) =
* 1/(1+Tv) + 1/(1+Ti), on the half circuit of each mode
let vdm = (ac1.v(outp) - ac1.v(outn)) / 2
let idm = (ac2.i(vprobep) - ac2.i(vproben)) / 2
let vcmode = (ac3.v(outp) + ac3.v(outn)) / 2
let icmode = (ac4.i(vprobep) + ac4.i(vproben)) / 2
let tv = -(vdm + 1) / vdm
let ti = -idm / (idm + 1)
let tdm = (tv * ti - 1) / (tv + ti + 2)
let tv = -(vcmode + 1) / vcmode
let ti = -icmode / (icmode + 1)
let tcm = (tv * ti - 1) / (tv + ti + 2)
let hz = real(ac1.frequency)
let dm_db = db(tdm)
let dm_phase = cph(tdm) * 180 / pi
let cm_db = db(tcm)
let cm_phase = cph(tcm) * 180 / pi
wrdata loop_gains.txt dm_db dm_phase cm_db cm_phase
let last = length(hz) - 1

* phase margin where each loop gain first falls through 1, 0 where it never does
let gain = db(tdm)
let phase = cph(tdm) * 180 / pi
let pm = 0
let ugf = 0
let k = 0
while k lt last
  if ugf eq 0
    if gain[k] ge 0
      if gain[k+1] lt 0
        let part = gain[k] / (gain[k] - gain[k+1])
        let ugf = hz[k] * exp(part * ln(hz[k+1] / hz[k]))
        let pm = 180 + phase[k] + part * (phase[k+1] - phase[k])
      end
    end
  end
  let k = k + 1
end
let dm_ugf_mhz = ugf / 1e6
let dm_loop_db = gain[0]
echo pm_dm_deg = $&pm
echo dm_ugf_mhz = $&dm_ugf_mhz
echo dm_loop_gain_db = $&dm_loop_db

let gain = db(tcm)
let phase = cph(tcm) * 180 / pi
let pm = 0
let ugf = 0
let k = 0
while k lt last
  if ugf eq 0
    if gain[k] ge 0
      if gain[k+1] lt 0
        let part = gain[k] / (gain[k] - gain[k+1])
        let ugf = hz[k] * exp(part * ln(hz[k+1] / hz[k]))
        let pm = 180 + phase[k] + part * (phase[k+1] - phase[k])
      end
    end
  end
  let k = k + 1
end
let cm_ugf_mhz = ugf / 1e6
let cm_loop_db = gain[0]
echo pm_cm_deg = $&pm
echo cm_ugf_mhz = $&cm_ugf_mhz
echo cm_loop_gain_db = $&cm_loop_db
.endc
.end
