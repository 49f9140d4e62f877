* Trim DAC weights against code 16

* VGP and VCP at their operating values in the whole circuit at tt
.param vgp_bias={vdd-0.958} vcp_bias={vdd-1.110}
VDD vdd 0 {vdd}
VGP vgp 0 {vgp_bias}
VCP vcp 0 {vcp_bias}

* one DAC for each code, bit lines on the rails, ENB low
*                  B0  B1  B2  B3  B4  BB0 BB1 BB2 BB3 BB4 ENB
XDAC0 vdd 0 vgp vcp iref0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 trim_dac
XDAC16 vdd 0 vgp vcp iref16 0 0 0 0 vdd vdd vdd vdd vdd 0 0 trim_dac
XDAC31 vdd 0 vgp vcp iref31 vdd vdd vdd vdd vdd 0 0 0 0 0 0 trim_dac

* each into a diode sized like a mirror half, through an ammeter
VM0 iref0 load0 0
VM16 iref16 load16 0
VM31 iref31 load31 0
XML0 load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21
XML16 load16 load16 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21
XML31 load31 load31 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21

.control
op
let i16 = i(vm16)
let error0_pct = 100 * abs(i(vm0) / i16 - 53 / 69)
let error16_pct = 100 * abs(i16 / i16 - 1)
let error31_pct = 100 * abs(i(vm31) / i16 - 84 / 69)
let weight_error_pct = max(max(error0_pct, error16_pct), error31_pct)
let i16_ua = 1e6 * i16
let vload16 = v(load16)
print weight_error_pct i16_ua error0_pct error31_pct vload16
.endc
.end
