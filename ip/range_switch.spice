* Range switch
.subckt range_switch VDD VSS VGP VCP VCNS RNG RNGB

* replica current, 14 units of I_R, switched at the supply side where the PMOS switch has full drive
XMRSW NSW RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ eight 2/0.15 fingers, 0.4 mV across them at 2 uA, so VCNS follows VCN
XMRSW_01 NSW RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ finger 2 of the supply switch
XMRSW_02 NSW RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ finger 3 of the supply switch
XMRSW_03 NSW RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ finger 4 of the supply switch
XMRSW_04 NSW RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ finger 5 of the supply switch
XMRSW_05 NSW RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ finger 6 of the supply switch
XMRSW_06 NSW RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ finger 7 of the supply switch
XMRSW_07 NSW RNGB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ finger 8 of the supply switch
* 14 stack copies, 2 uA
* replica copy units, typed out by scripts/unit_stacks.py
XMRM NR1 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC VCNS VCP NR1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_01 NR1_01 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_01 VCNS VCP NR1_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_02 NR1_02 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_02 VCNS VCP NR1_02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_03 NR1_03 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_03 VCNS VCP NR1_03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_04 NR1_04 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_04 VCNS VCP NR1_04 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_05 NR1_05 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_05 VCNS VCP NR1_05 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_06 NR1_06 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_06 VCNS VCP NR1_06 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_07 NR1_07 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_07 VCNS VCP NR1_07 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_08 NR1_08 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_08 VCNS VCP NR1_08 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_09 NR1_09 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_09 VCNS VCP NR1_09 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_10 NR1_10 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_10 VCNS VCP NR1_10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_11 NR1_11 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_11 VCNS VCP NR1_11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_12 NR1_12 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_12 VCNS VCP NR1_12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRM_13 NR1_13 VGP NSW VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMRC_13 VCNS VCP NR1_13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
* end of replica copy units

* own VCN replica for the switched cascode gates, no pass switch in the gate line
XMST VCNS VCNS YS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=17 ps=17 $ same as XMNT of cascode_bias
XMSB YS VCNS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ same as XMNB of cascode_bias

* clamp, turns the switched units off at their cascode gates
XMSOFF VCNS RNGB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ holds the switched cascode gates at VSS

.ends range_switch
