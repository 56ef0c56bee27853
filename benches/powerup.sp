* OTA power-up from 0 V: supply, VCM and the reference ramp together, then hold

* ramp is set by each row; the figures are read 200 us after the ramp ends
.param ramp=10u
.param hold=200u
.csparam tend={ramp+hold}

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm 0 pwl(0 0 {ramp} {vdd/2})

* IREF from a pfet_01v8 mirror on the ramped supply, so the pin never rises above VDD;
* its input current ramps with the supply
ireference gref 0 pwl(0 0 {ramp} 0.5u)
xmrefd gref gref vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 nf=1
xmrefo irefout gref vdd vdd sky130_fd_pr__pfet_01v8 l=4 w=2 nf=1

* zero-volt sources that read the cell's supply and reference currents
vdd_meter vdd vdd_cell 0
viref_meter irefout iref 0

x1 vdd_cell 0 vcm vcm outp outn outp outn vcm iref ota_fc
cloadp outp 0 2p
cloadn outn 0 2p

* no nodeset and no .ic: the operating point at t = 0 has every source at 0 V
.control
set num_threads=1
tran 0.5u $&tend
linearize v(outp) v(outn) v(vcm) i(vdd_meter) i(viref_meter)
let error = (v(outp) + v(outn)) / 2 - v(vcm)
let magnitude = abs(error)
let last = length(magnitude) - 1
let offset_mv = 1000 * error[last]
let cm_error_mv = 1000 * magnitude[last]

* the supply current as the mean of the last 20 us: the trapezoidal rule rings in a
* source's current from step to step while every node stands still (9.0 to 12.5 uA around
* a mean of 10.8 uA at fs, -20 C, 1.98 V), so one sample is no reading
let first = last - 40
let idd_ua = 1e6 * mean(i(vdd_meter)[first,last] + i(viref_meter)[first,last])

* the time at which the error last crossed 50 mV: the end of the run where it never
* came back within 50 mV, 0 where it never left
let settle_us = 0
if magnitude[last] gt 0.05
  let settle_us = 1e6 * time[last]
else
  if vecmax(magnitude) gt 0.05
    let k = last
    while magnitude[k] le 0.05
      let k = k - 1
    end
    let part = (magnitude[k] - 0.05) / (magnitude[k] - magnitude[k+1])
    let settle_us = 1e6 * (time[k] + part * (time[k+1] - time[k]))
  end
end

echo cm_error_mv = $&cm_error_mv
echo cm_offset_mv = $&offset_mv
echo settle_us = $&settle_us
echo idd_ua = $&idd_ua
.endc
.end
