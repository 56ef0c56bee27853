* OTA offset, output common mode and swing in unity-gain differential feedback at 1.6 V

vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd iref 0.5u
x1 vdd 0 inp inn outp outn outp outn vcm iref ota_fc
cloadp outp 0 2p
cloadn outn 0 2p

* reltol and vntol resolve well under a microvolt at the pins, where a 20 mV output step
* at 60 dB is 20 uV
* KLU: ngspice's KLU solver gives this deck's figures to the printed digits on the
* extraction in a fraction of the default solver's time (doc/ota_fc.md, run L4)
.option klu
.option itl1=300 reltol=1e-7 vntol=1e-10
* inner nets at the sizing script's operating point of tt, 27 C, 1.6 V: a mismatch sample
* started from the outputs alone can send gmin stepping into the resistor model's
* overflow. design/ota_fc/benches.py writes the lines of x1's nets from sizes.toml.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2}
.nodeset v(x1.vcn)=0.779 v(x1.vbp)=0.590 v(x1.vcp)=0.435 v(x1.fp)=0.195 v(x1.fn)=0.195
.nodeset v(x1.xp)=1.418 v(x1.xn)=1.418 v(x1.tail)=1.115 v(x1.cmfb)=0.760 v(x1.cmo)=0.763
.nodeset v(x1.s1a)=0.417 v(x1.s1b)=0.417 v(x1.s2a)=0.417 v(x1.s2b)=0.417

* the drive sits in series with the feedback, INP = OUTN + vd/2 and INN = OUTP - vd/2,
* so the pins see vd less the output
vdrive drive 0 dc 0 pwl(0 -0.04 40u 0 940u 0.9 2740u -0.9)
edrivep inp outn drive 0 0.5
edriven outp inn drive 0 0.5

.control
set num_threads=1
op
let offset_mv = 1000 * (v(outp) - v(outn))
let cm_error_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
echo offset_mv = $&offset_mv
echo cm_error_mv = $&cm_error_mv

* a slow ramp of vd, -0.04 V to 0.9 V and down to -0.9 V at 1 mV/us, so each point starts
* from its neighbour; a DC sweep of a mismatch sample restarts Newton at every point and
* overflows the resistor model there. Sampled every 20 mV, so index 2 is vd = 0 rising
* and index 92 vd = 0 falling. Past about 0.93 V the outputs rail, so the ramp stops at
* 0.9 V, 1.8 Vpp if nothing ends the swing before. The swing ends before the first step
* whose incremental gain, output step over pin step, is under 60 dB or whose output
* common mode is more than 50 mV from VCM.
tran 20u 2740u 0 5u
linearize v(outp) v(outn) v(inp) v(inn) v(vcm)
let out = v(outp) - v(outn)
let pins = v(inp) - v(inn)
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
let end = 2
let going = 1
while going eq 1
  let going = 0
  if end lt 47
    let step = pins[end+1] - pins[end]
    if step gt 0
      if (out[end+1] - out[end]) / step ge 1000
        if abs(cm[end+1]) le 0.05
          let end = end + 1
          let going = 1
        end
      end
    end
  end
end
let high = out[end]
let cm_high_mv = 1000 * cm[end]
let balance_gain_db = db((out[4] - out[2]) / (pins[4] - pins[2]))
let end = 92
let going = 1
while going eq 1
  let going = 0
  if end lt 137
    let step = pins[end] - pins[end+1]
    if step gt 0
      if (out[end] - out[end+1]) / step ge 1000
        if abs(cm[end+1]) le 0.05
          let end = end + 1
          let going = 1
        end
      end
    end
  end
end
let low = out[end]
let cm_low_mv = 1000 * cm[end]
let swing_vpp = high - low
let gain_db = balance_gain_db
echo swing_vpp = $&swing_vpp
echo cm_at_high_end_mv = $&cm_high_mv
echo cm_at_low_end_mv = $&cm_low_mv
echo balance_gain_db = $&gain_db

* 1 when the offset is within 5 mV, the common mode within 50 mV and the swing 1.0 Vpp
let pass = 0
if abs(op1.offset_mv) le 5
  if abs(op1.cm_error_mv) le 50
    if swing_vpp ge 1.0
      let pass = 1
    end
  end
end
echo pass = $&pass
.endc
.end
