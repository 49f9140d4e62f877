* Folded-cascode OTA
.subckt ota_fc VDD VSS INP INN OUT VGP VCP VCN2 VBN VBP ENB

* own bias, 14 units of I_R into the tail diode
XMBM NB1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=1 nf=14 ad=6 as=6 pd=40 ps=40 $ stack copy of the pass device, 2 uA
XMBC VBN VCP NB1 VDD sky130_fd_pr__pfet_01v8 w=21 l=0.5 nf=14 ad=6 as=6 pd=40 ps=40 $ cascode at the unit density
XMBD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 0.125 uA/sq, moderate inversion, V_GS near 0.66 V at tt

* input pair, 2 uA a side, 20/2 for 1 mV offset
XM1 F1 INP TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41 ps=41 $ weak inversion, 40 um2 so that the offset sigma stays under 1 mV
XM2 F2 INN TAIL VSS sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=41 ps=41 $ matched to XM1

* tail, twice the diode
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.4 as=2.4 pd=17 ps=17 $ 4 uA, V_DS above 0.45 V with the inputs at 1.2 V

* fold sources, 21 units each on the stack density
XM3 F1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=31.5 l=1 nf=21 ad=9 as=9 pd=60 ps=60 $ 3 uA at V_SD of 0.15 V like every main device
XM4 F2 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=31.5 l=1 nf=21 ad=9 as=9 pd=60 ps=60 $ matched to XM3

* VBP from a 7-unit stack with its main diode-connected
XMPB NP1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=10.5 l=1 nf=7 ad=3 as=3 pd=21 ps=21 $ 1 uA diode on the unit density
XMPBC VBP VCP NP1 VDD sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 nf=7 ad=3 as=3 pd=21 ps=21 $ holds XMPB at the main-device V_SD
XMNB VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ half the diode, 1 uA

* PMOS cascodes carry the 1 uA fold current
XM5 O1 VCP F1 VDD sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 nf=7 ad=3 as=3 pd=21 ps=21 $ unit cascode density at 1 uA
XM6 OUT VCP F2 VDD sky130_fd_pr__pfet_01v8 w=10.5 l=0.5 nf=7 ad=3 as=3 pd=21 ps=21 $ matched to XM5

* low-voltage NMOS cascode mirror, so OUT reaches 0.3 V
XM7 O1 VCN2 S1 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ 0.25 uA/um, weak inversion, V_DS,sat near 0.1 V
XM8 OUT VCN2 S2 VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ matched to XM7
XM9 S1 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ long for output resistance, V_DS near 0.16 V set by VCN2
XM10 S2 O1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.2 as=1.2 pd=8.6 ps=8.6 $ matched to XM9

* power-down clamp on the bias
XMBOFF VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum size, only discharges VBN

* wire load estimates
CWF1 F1 VSS 10f
CWF2 F2 VSS 10f
CWO OUT VSS 20f
.ends ota_fc
