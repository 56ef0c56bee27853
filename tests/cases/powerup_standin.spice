* A stand-in for ota_fc in the power-up bench's own tests: both outputs sit at VCM plus an
* error that rises to e1 by the end of the ramp, holds until fall0 and falls linearly to
* efinal at fall1. VDD draws vdd/rdd, and istep more from tstep on, and the reference current
* flows to VSS through 1 Mohm.
.param rise=10u e1=0.4 fall0=50u fall1=150u efinal=0.049 rdd=180k istep=0 tstep=200u
.subckt ota_fc VDD VSS INP INN OUTP OUTN SENSEP SENSEN VCM IREF
verror error VSS pwl(0 0 {rise} {e1} {fall0} {e1} {fall1} {efinal})
bp OUTP VSS v = v(VCM) + v(error)
bn OUTN VSS v = v(VCM) + v(error)
rdd VDD VSS {rdd}
istep VDD VSS pwl(0 0 {tstep} 0 {tstep+1n} {istep})
riref IREF VSS 1meg
.ends ota_fc
