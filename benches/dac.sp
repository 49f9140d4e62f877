* Trim DAC weights against code 16

* VGP and VCP from sources at the whole circuit's operating values at code 16, which each
* corner of the configuration gives as vgp_drop and vcp_drop below the supply
VDD vdd 0 {vdd}
VGP vgp 0 {vdd - vgp_drop}
VCP vcp 0 {vdd - vcp_drop}

* one DAC for each code, bit lines on the rails, ENB low
*                         B0  B1  B2  B3  B4  BB0 BB1 BB2 BB3 BB4 ENB
XDAC0 vdd 0 vgp vcp iref0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 trim_dac
XDAC16 vdd 0 vgp vcp iref16 0 0 0 0 vdd vdd vdd vdd vdd 0 0 trim_dac
XDAC31 vdd 0 vgp vcp iref31 vdd vdd vdd vdd vdd 0 0 0 0 0 0 trim_dac

* each into the mirror's reference unit, two 10/10 halves as one diode, through an ammeter
* One half alone sits about 75 mV above VGN at ss_cold, where the steering switches starve
* at code 31 (4.3 %). Two halves sit within 2 mV of VGN at every corner.
VM0 iref0 load0 0
VM16 iref16 load16 0
VM31 iref31 load31 0
XML0A load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21
XML0B load0 load0 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21
XML16A load16 load16 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21
XML16B load16 load16 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21
XML31A load31 load31 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21
XML31B load31 load31 0 0 sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21

.control
op
let i16 = i(vm16)
let error0_pct = 100 * abs(i(vm0) / i16 - 53 / 69)
let error16_pct = 100 * abs(i16 / i16 - 1)
let error31_pct = 100 * abs(i(vm31) / i16 - 84 / 69)
let weight_error_pct = max(max(error0_pct, error16_pct), error31_pct)
let i16_ua = 1e6 * i16
let vload16 = v(load16)
let vload31 = v(load31)
print weight_error_pct i16_ua error0_pct error31_pct vload16 vload31
.endc
.end
