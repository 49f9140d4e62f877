* Cascode bias generator
.subckt cascode_bias VDD VSS VGP VCP VCN VCN2 VBN VBP EN ENB

* VCP: PMOS self-cascode replica at 7 units, top device in triode sets V_SD of every main device
XMPT YP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ triode, 0.15 to 0.22 V across it at 1 uA over the corners
* 7 cascode units, the density of the stack cascodes, so YP copies their sources
* VCP replica cascode units, typed out by scripts/unit_stacks.py
XMPC VCP VCP YP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPC_01 VCP VCP YP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPC_02 VCP VCP YP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPC_03 VCP VCP YP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPC_04 VCP VCP YP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPC_05 VCP VCP YP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPC_06 VCP VCP YP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
* end of VCP replica cascode units
XMPS VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 1 uA sink from the OTA bias

* VCN: NMOS self-cascode replica at the output cascode density, 14 units of I_R
* 14 stack copies, 2 uA
* VCN replica copy units, typed out by scripts/unit_stacks.py
XMNM1 NN1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1 VCN VCP NN1 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_01 NN1_01 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_01 VCN VCP NN1_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_02 NN1_02 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_02 VCN VCP NN1_02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_03 NN1_03 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_03 VCN VCP NN1_03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_04 NN1_04 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_04 VCN VCP NN1_04 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_05 NN1_05 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_05 VCN VCP NN1_05 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_06 NN1_06 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_06 VCN VCP NN1_06 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_07 NN1_07 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_07 VCN VCP NN1_07 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_08 NN1_08 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_08 VCN VCP NN1_08 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_09 NN1_09 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_09 VCN VCP NN1_09 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_10 NN1_10 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_10 VCN VCP NN1_10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_11 NN1_11 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_11 VCN VCP NN1_11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_12 NN1_12 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_12 VCN VCP NN1_12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM1_13 NN1_13 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC1_13 VCN VCP NN1_13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
* end of VCN replica copy units
XMNT VCN VCN YN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=17 ps=17 $ 0.25 uA/um like the output cascode halves
XMNB YN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ triode, sets YN and so every mirror drain near 0.3 V

* VCN2: the same for the OTA cascodes, 7 units fed from the OTA's own VBP
* VBP comes up with the start-up current in VBN, so the OTA can pull VGP down before any I_R flows.
* 7 stack copies of the OTA fold source bias, 1 uA
* VCN2 replica copy units, typed out by scripts/unit_stacks.py
XMNM2 NN2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC2 VCN2 VCP NN2 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM2_01 NN2_01 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC2_01 VCN2 VCP NN2_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM2_02 NN2_02 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC2_02 VCN2 VCP NN2_02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM2_03 NN2_03 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC2_03 VCN2 VCP NN2_03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM2_04 NN2_04 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC2_04 VCN2 VCP NN2_04 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM2_05 NN2_05 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC2_05 VCN2 VCP NN2_05 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNM2_06 NN2_06 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMNC2_06 VCN2 VCP NN2_06 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
* end of VCN2 replica copy units
XMNT2 VCN2 VCN2 YN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 0.25 uA/um like XM7 and XM8 of the OTA
XMNB2 YN2 VCN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ triode, holds the OTA mirror drains near 0.16 V

* power-down clamps
XMCPOFF VCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum size, clamps VCP to the supply
XMCNOFF VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum size
XMCN2OFF VCN2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum size

.ends cascode_bias
