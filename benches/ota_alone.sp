* OTA alone, systematic input offset with the output at the pass gate's operating point

* hold the bias inputs at their tt operating points
VDD vdd 0 {vdd}
VGP vgp 0 {vdd - 0.958}
VCP vcp 0 {vdd - 1.110}
VCN2 vcn2 0 0.768
VENB enb 0 0
VINN inn 0 1.2
VTARGET target 0 {vdd - 0.958}

XDUT vdd 0 inp inn out vgp vcp vcn2 vbn vbp enb ota_fc

* The loop is closed by an ideal amplifier of its own, so the output settles on the target
* and the input difference that holds it there is the offset.
EFEEDBACK inp inn out target -100

.control
op
let offset_mv = 1000 * (v(inp) - v(inn))
let out_error_mv = 1000 * (v(out) - v(target))
let vbn = v(vbn)
let vbp_drop = v(vdd) - v(vbp)
let supply_ua = -1e6 * i(vdd)
print offset_mv out_error_mv vbn vbp_drop supply_ua
.endc
.end
