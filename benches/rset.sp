* R_SET and diode current with VR forced

* pass stack off, every bias pin from a source
VDD vdd 0 {vdd}
VEN en 0 {vdd}
VENB enb 0 0
VGP vgp 0 {vdd}
VCP vcp 0 {vdd - 1.110}
VBN vbn 0 0.666

* VR forced through an ammeter
VFORCE force 0 1.2
VM force vr 0

XDUT vdd 0 vgp vcp vr vbn en enb vi_stage

.control
op
let i_r = vm#branch
let i_r_ua = 1e6 * i_r
let error_pct = 100 * abs(i_r - 10u) / 10u
let v_rd = v(xdut.rd)
print error_pct i_r_ua v_rd
.endc
.end
