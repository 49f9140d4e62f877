* Range switch
.subckt range_switch VDD VSS VGP VCP VCNS RNG RNGB

* replica current, 14 units of I_R, switched at the supply side where the PMOS switch has full drive
XMRSW NSW RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ full gate drive from RNGB, a few mV across it at 2 uA
XMRM NR1 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=21 l=1 nf=14 ad=6 as=6 pd=40 ps=40 $ stack copy, 2 uA
XMRC VCNS VCP NR1 VDD sky130_fd_pr__pfet_01v8 w=21 l=0.5 nf=14 ad=6 as=6 pd=40 ps=40 $ unit cascode

* own VCN replica for the switched cascode gates, no pass switch in the gate line
XMST VCNS VCNS YS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=17 ps=17 $ same as XMNT of cascode_bias
XMSB YS VCNS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ same as XMNB of cascode_bias

* clamp, turns the switched units off at their cascode gates
XMSOFF VCNS RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ holds the switched cascode gates at VSS

* wire load estimate
CWS VCNS VSS 100f
.ends range_switch
