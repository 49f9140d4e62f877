* V-to-I stage
.subckt vi_stage VDD VSS VGP VCP VR VBN EN ENB

* pass stack, 69 units of 0.145 uA at tt, 1.5/1 main at gm/ID 17 under a 1.5/0.5 cascode
XMPASS NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=103.5 l=1 nf=69 ad=30 as=30 pd=180 ps=180 $ 10 uA, V_SD 0.15 V set by VCP
XMPASSC VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=103.5 l=0.5 nf=69 ad=30 as=30 pd=180 ps=180 $ weak inversion, at least 0.1 V above V_SD,sat at 1.62 V

* R_SET, 120 kOhm in six segments of res_high_po 2.85 um wide
XRSET1 VR R1 VSS sky130_fd_pr__res_high_po w=2.85 l=175
XRSET2 R1 R2 VSS sky130_fd_pr__res_high_po w=2.85 l=175
XRSET3 R2 R3 VSS sky130_fd_pr__res_high_po w=2.85 l=175
XRSET4 R3 R4 VSS sky130_fd_pr__res_high_po w=2.85 l=175
XRSET5 R4 R5 VSS sky130_fd_pr__res_high_po w=2.85 l=175
XRSET6 R5 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=175

* Miller capacitor with nulling resistor across the pass stack
XCC VGP CZ sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, unity-gain frequency near 2 MHz at tt
XRZ CZ VR VSS sky130_fd_pr__res_high_po w=1.41 l=20 $ 4.9 kOhm, near 1/gm of the pass device (6.2 kOhm), cancels the right-half-plane zero

* start-up detector, a 14-unit stack copy of I_R against 80 um of 0.5 um NMOS
* The detector is a full stack because a low VGP under an unbiased VCP carries no current.
XMSDET NSD VGP VDD VDD sky130_fd_pr__pfet_01v8 w=21 l=1 nf=14 ad=6 as=6 pd=40 ps=40 $ 14 units, 2 uA when running
XMSDETC SU VCP NSD VDD sky130_fd_pr__pfet_01v8 w=21 l=0.5 nf=14 ad=6 as=6 pd=40 ps=40 $ unit cascode
XMSPD1 SU EN SPD1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMSPD2 SPD1 EN SPD2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMSPD3 SPD2 EN SPD3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMSPD4 SPD3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* start-up injector into the OTA bias while SU is low
XMSINJ VBN SU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ sources current into VBN while SU is low

* power-down clamps
XMSOFF SU EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum size
XMGOFF VGP EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ turns the pass device and every copy off in power-down

* wire load estimates
CWGP VGP VSS 50f
CWR VR VSS 30f
.ends vi_stage
