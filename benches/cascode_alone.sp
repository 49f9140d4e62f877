* Cascode bias generator alone, its three levels against the whole circuit at tt

* hold the copy gates at their tt operating points
VDD vdd 0 {vdd}
VGP vgp 0 {vdd - 0.958}
VBP vbp 0 {vdd - 0.952}
VEN en 0 {vdd}
VENB enb 0 0

* Feed VBN from a diode like the OTA's own, so that XMPS sinks its 1 uA at any corner.
IBN vdd vbn 2u
XMBD vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6

XDUT vdd 0 vgp vcp vcn vcn2 vbn vbp en enb cascode_bias

.control
op
let vsd_main = v(vdd) - v(xdut.yp)
let vcp_drop = v(vdd) - v(vcp)
let vcn = v(vcn)
let vcn2 = v(vcn2)
let yn = v(xdut.yn)
let yn2 = v(xdut.yn2)

* compare with the whole circuit at tt, where VCP is 1.110 V under the supply, VCN 0.954 V and VCN2 0.768 V
let errors = vector(3)
let errors[0] = abs(vcp_drop - 1.110)
let errors[1] = abs(vcn - 0.954)
let errors[2] = abs(vcn2 - 0.768)
let level_error_mv = 1000 * vecmax(errors)
print level_error_mv vsd_main vcp_drop vcn vcn2 yn yn2
.endc
.end
