* Range switch alone, VCNS in both ranges

* hold the copy gates at their tt operating points
VDD vdd 0 {vdd}
VGP vgp 0 {vdd - 0.958}
VCP vcp 0 {vdd - 1.110}
VRNG rng 0 0
VRNGB rngb 0 0

XDUT vdd 0 vgp vcp vcns rng rngb range_switch

.control
* solve the 40 uA range with RNGB low, then the 10 uA range with RNGB high
op
let high = v(vdd)
alter vrng dc = high
alter vrngb dc = high
op

* compare the 40 uA range with VCN of the whole circuit at tt, 0.954 V
let vcns_on = op1.v(vcns)
let below_vcn_mv = 1000 * (0.954 - vcns_on)
let off_mv = 1000 * op2.v(vcns)
let nsw_drop_mv = 1000 * (op1.v(vdd) - op1.v(xdut.nsw))
print below_vcn_mv off_mv vcns_on nsw_drop_mv
.endc
.end
