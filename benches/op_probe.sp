* OTA plain operating point in unity-gain differential feedback: no nodeset, no .ic and
* ngspice's own options, as a user's first deck would be

vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd iref 0.5u
x1 vdd 0 outn outp outp outn outp outn vcm iref ota_fc
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
op
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let offset_mv = 1000 * (v(outp) - v(outn))
let node_vbp = v(x1.vbp)
let node_vcn = v(x1.vcn)
let node_iref = v(iref)
let node_cmfb = v(x1.cmfb)
let node_tail = v(x1.tail)
echo out_cm_mv = $&out_cm_mv
echo offset_mv = $&offset_mv
echo vbp = $&node_vbp
echo vcn = $&node_vcn
echo iref_pin = $&node_iref
echo cmfb = $&node_cmfb
echo tail = $&node_tail
.endc
.end
