* hackle-bias model in a user's circuit

* kit models for the ADC loads
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* supply, reference and logic pins
VDD vdd 0 1.8
VREFS vrefs 0 1.2
RREF vrefs vref 10k
VPD pd 0 0
VRANGE range 0 1.8
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 1.8

* bias distributor, its supply through an ammeter
VMDD vdd vdd_bias 0
NBIAS vdd_bias 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 distributor

* tt parameters printed by the model bench on commit 051f824
* (signoff sim signoff/bias_distributor.toml model --corner tt)
.model distributor bias_distributor
+ i16_27=9.969620e-06 tnom_c=27 base_units=53 mid_units=69
+ tc1=5.196034e-05 tc2=-1.541690e-06
+ range_ratio=3.994491 r_out_lo=2.149470e+08 r_out_hi=4.799586e+07 v_out_mid=0.9
+ vref_nom=1.2 r_set=4.327903e+04 v_gs=0.7687377 r_diode=1.185040e+04
+ idd_lo=3.525799e-05 idd_hi=3.714465e-05 idd_pd=7.227796e-10
+ v_knee_lo=0.1181206 v_knee_hi=0.1182303 knee_order=1.228761

* ADC bias-mirror loads, each through an ammeter
.subckt adc_load OUT VDD
XML OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=81 ps=81
CL OUT 0 2p
.ends adc_load
XL0 ld0 vdd adc_load
XL1 ld1 vdd adc_load
XL2 ld2 vdd adc_load
XL3 ld3 vdd adc_load
VM0 ld0 out0 0
VM1 ld1 out1 0
VM2 ld2 out2 0
VM3 ld3 out3 0

.control
pre_osdi build/model/bias_distributor.osdi

* print the outputs and the block's own supply in uA, each at code 16
echo "40 uA range"
op
let iout0_ua = 1e6 * i(vm0)
let iout1_ua = 1e6 * i(vm1)
let iout2_ua = 1e6 * i(vm2)
let iout3_ua = 1e6 * i(vm3)
let idd_ua = 1e6 * i(vmdd)
print iout0_ua iout1_ua iout2_ua iout3_ua idd_ua

echo "10 uA range"
alter vrange dc = 0
op
let iout0_ua = 1e6 * i(vm0)
let iout1_ua = 1e6 * i(vm1)
let iout2_ua = 1e6 * i(vm2)
let iout3_ua = 1e6 * i(vm3)
let idd_ua = 1e6 * i(vmdd)
print iout0_ua iout1_ua iout2_ua iout3_ua idd_ua

echo "power-down"
alter vpd dc = 1.8
op
let iout0_ua = 1e6 * i(vm0)
let iout1_ua = 1e6 * i(vm1)
let iout2_ua = 1e6 * i(vm2)
let iout3_ua = 1e6 * i(vm3)
let idd_ua = 1e6 * i(vmdd)
print iout0_ua iout1_ua iout2_ua iout3_ua idd_ua
.endc
.end
