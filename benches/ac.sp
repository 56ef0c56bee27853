* OTA open-loop differential gain and unity-gain frequency, 2 pF on each output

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
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}

* the DC point is held by unity-gain feedback through 1 Tohm, whose loop gain is below
* 1e-6 from 0.1 Hz up; the drive comes in through 1 F on each input
rholdp outn inp 1T
rholdn outp inn 1T
cdrivep inp drivep 1
cdriven inn driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

.control
set num_threads=1
op
let cm = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo out_cm_error_mv = $&cm

ac dec 20 0.1 1g
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain = db(response)
let phase = cph(response) * 180 / pi
let hz = real(frequency)
let last = length(gain) - 1
let gain_db = gain[0]
echo gain_db = $&gain_db

* first fall through 0 dB, interpolated in log frequency; 0 where the gain never gets there
let gbw = 0
let gbw_phase = 0
let k = 0
while k lt last
  if gbw eq 0
    if gain[k] ge 0
      if gain[k+1] lt 0
        let part = gain[k] / (gain[k] - gain[k+1])
        let gbw = hz[k] * exp(part * ln(hz[k+1] / hz[k]))
        let gbw_phase = phase[k] + part * (phase[k+1] - phase[k])
      end
    end
  end
  let k = k + 1
end
let gbw_mhz = gbw / 1e6
echo gbw_mhz = $&gbw_mhz
echo phase_at_gbw_deg = $&gbw_phase

* for information: |A| f where the gain falls through 20 dB, in the one-pole region
let product = 0
let k = 0
while k lt last
  if product eq 0
    if gain[k] ge 20
      if gain[k+1] lt 20
        let part = (gain[k] - 20) / (gain[k] - gain[k+1])
        let product = 10 * hz[k] * exp(part * ln(hz[k+1] / hz[k]))
      end
    end
  end
  let k = k + 1
end
let product_mhz = product / 1e6
echo gain_frequency_product_mhz = $&product_mhz
wrdata ac_bode.txt gain phase
.endc
.end
