* Trim current DAC
.subckt trim_dac VDD VSS VGP VCP IREF B0 B1 B2 B3 B4 BB0 BB1 BB2 BB3 BB4 ENB

* base, 53 units always to IREF, so code 0 gives 53/69 = 0.768 of code 16
XMBASE NBASE VGP VDD VDD sky130_fd_pr__pfet_01v8 w=79.5 l=1 nf=53 ad=23 as=23 pd=140 ps=140 $ 53 fingers of the 1.5/1 unit
XMBASEC IREF VCP NBASE VDD sky130_fd_pr__pfet_01v8 w=79.5 l=0.5 nf=53 ad=23 as=23 pd=140 ps=140 $ 53 fingers of the 1.5/0.5 cascode

* steering switches scale with the bit, so the MSB still conducts with 0.84 V of gate drive at ss, 1.62 V and -40 C

* bit 0, one unit of 1/69 = 1.45 %
XMU0 N0 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMU0C D0 VCP N0 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMS0 D0 B0 IREF VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08
XMS0B D0 BB0 DUMP VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.362 as=0.362 pd=3.08 ps=3.08

* bit 1, two units
XMU1 N1 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=1 nf=2 ad=0.9 as=0.9 pd=6 ps=6
XMU1C D1 VCP N1 VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 nf=2 ad=0.9 as=0.9 pd=6 ps=6
XMS1 D1 B1 IREF VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMS1B D1 BB1 DUMP VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* bit 2, four units
XMU2 N2 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=1 nf=4 ad=1.8 as=1.8 pd=12 ps=12
XMU2C D2 VCP N2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=4 ad=1.8 as=1.8 pd=12 ps=12
XMS2 D2 B2 IREF VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS2B D2 BB2 DUMP VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bit 3, eight units
XMU3 N3 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=1 nf=8 ad=3.5 as=3.5 pd=24 ps=24
XMU3C D3 VCP N3 VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 nf=8 ad=3.5 as=3.5 pd=24 ps=24
XMS3 D3 B3 IREF VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMS3B D3 BB3 DUMP VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bit 4, the MSB, sixteen fingers of the LSB unit
XMU4 N4 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 nf=16 ad=7 as=7 pd=48 ps=48
XMU4C D4 VCP N4 VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 nf=16 ad=7 as=7 pd=48 ps=48
XMS4 D4 B4 IREF VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMS4B D4 BB4 DUMP VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* dump diode, sized like a mirror half so unselected bits sit near VGN
XMDUMP DUMP DUMP VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=3 as=3 pd=21 ps=21 $ a mirror half, so the dump node sits near VGN

* power-down clamp on the mirror gate
XMROFF IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ discharges the mirror gates in power-down

* wire load estimates
CWIREF IREF VSS 100f
CWDUMP DUMP VSS 50f
.ends trim_dac
