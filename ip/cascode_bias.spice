* Cascode bias generator
.subckt cascode_bias VDD VSS VGP VCP VCN VCN2 VBN VBP EN ENB

* VCP: PMOS self-cascode replica at 7 units, top device in triode sets V_SD of every main device
XMPT YP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ triode, 0.15 to 0.22 V across it at 1 uA over the corners
XMPC VCP VCP YP VDD sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 nf=7 ad=3 as=3 pd=21 ps=21 $ same density as the stack cascodes, so YP copies their sources
XMPS VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ 1 uA sink from the OTA bias

* VCN: NMOS self-cascode replica at the output cascode density, 14 units of I_R
XMNM1 NN1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=1 nf=14 ad=6 as=6 pd=40 ps=40 $ stack copy, 2 uA
XMNC1 VCN VCP NN1 VDD sky130_fd_pr__pfet_01v8 w=21 l=0.5 nf=14 ad=6 as=6 pd=40 ps=40 $ unit cascode
XMNT VCN VCN YN VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.4 as=2.4 pd=17 ps=17 $ 0.25 uA/um like the output cascode halves
XMNB YN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ triode, sets YN and so every mirror drain near 0.3 V

* VCN2: the same for the OTA cascodes, 7 units fed from the OTA's own VBP
* VBP comes up with the start-up current in VBN, so the OTA can pull VGP down before any I_R flows.
XMNM2 NN2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.5 l=1 nf=7 ad=3 as=3 pd=21 ps=21 $ 1 uA copy of the OTA fold source bias
XMNC2 VCN2 VCP NN2 VDD sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 nf=7 ad=3 as=3 pd=21 ps=21 $ unit cascode
XMNT2 VCN2 VCN2 YN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 0.25 uA/um like XM7 and XM8 of the OTA
XMNB2 YN2 VCN2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=5 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ triode, holds the OTA mirror drains near 0.16 V

* power-down clamps
XMCPOFF VCP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum size, clamps VCP to the supply
XMCNOFF VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum size
XMCN2OFF VCN2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum size

* wire load estimates
CWCP VCP VSS 100f
CWCN VCN VSS 100f
.ends cascode_bias
