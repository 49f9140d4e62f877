* V-to-I stage
.subckt vi_stage VDD VSS VGP VCP VR VBN EN ENB

* pass stack, 69 units of 0.145 uA at tt, 1.5/1 main at gm/ID 17 under a 1.5/0.5 cascode
* Each unit is its own instance like the DAC units, because the kit scales a corner's threshold
* shift with the drawn width of an instance. A 69-finger device copied 14 % off its DAC units at fs.

* main devices at V_SD 0.15 V set by VCP, cascodes in weak inversion at least 0.1 V above
* V_SD,sat at 1.62 V
* pass units, typed out by scripts/unit_stacks.py
XMPASS NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_01 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_01 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_02 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_02 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_03 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_03 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_04 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_04 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_05 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_05 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_06 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_06 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_07 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_07 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_08 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_08 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_09 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_09 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_10 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_10 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_11 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_11 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_12 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_12 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_13 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_13 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_14 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_14 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_15 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_15 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_16 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_16 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_17 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_17 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_18 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_18 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_19 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_19 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_20 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_20 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_21 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_21 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_22 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_22 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_23 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_23 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_24 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_24 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_25 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_25 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_26 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_26 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_27 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_27 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_28 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_28 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_29 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_29 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_30 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_30 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_31 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_31 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_32 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_32 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_33 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_33 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_34 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_34 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_35 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_35 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_36 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_36 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_37 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_37 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_38 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_38 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_39 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_39 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_40 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_40 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_41 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_41 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_42 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_42 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_43 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_43 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_44 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_44 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_45 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_45 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_46 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_46 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_47 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_47 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_48 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_48 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_49 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_49 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_50 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_50 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_51 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_51 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_52 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_52 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_53 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_53 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_54 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_54 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_55 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_55 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_56 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_56 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_57 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_57 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_58 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_58 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_59 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_59 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_60 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_60 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_61 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_61 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_62 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_62 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_63 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_63 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_64 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_64 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_65 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_65 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_66 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_66 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_67 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_67 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_68 NP VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_68 VR VCP NP VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
* end of pass units

* R_SET, 43.3 kOhm of res_high_po over a diode-connected NMOS, I_R = (VR - V_GS) / R
* The diode's V_GS falls by about 0.24 mV/K at 10 uA, so the 0.43 V across the resistor rises
* with temperature and cancels the +0.51e-3 /K of the poly body to first order.
XRSET1 VR R1 VSS sky130_fd_pr__res_high_po w=2.85 l=125.4 $ 14.4 kOhm, at the 2.85 um least width of R_SET
XRSET2 R1 R2 VSS sky130_fd_pr__res_high_po w=2.85 l=125.4 $ same segment
XRSET3 R2 RD VSS sky130_fd_pr__res_high_po w=2.85 l=125.4 $ three segments set 10 uA with 0.43 V across them at tt
XRSETD RD RD VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 8.5 at tt, V_GS 0.77 V, where dV_GS/dT is 0.43 V times the poly coefficient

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
