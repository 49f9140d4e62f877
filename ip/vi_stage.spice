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
XMPASS_01 NP_01 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_01 VR VCP NP_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_02 NP_02 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_02 VR VCP NP_02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_03 NP_03 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_03 VR VCP NP_03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_04 NP_04 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_04 VR VCP NP_04 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_05 NP_05 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_05 VR VCP NP_05 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_06 NP_06 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_06 VR VCP NP_06 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_07 NP_07 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_07 VR VCP NP_07 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_08 NP_08 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_08 VR VCP NP_08 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_09 NP_09 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_09 VR VCP NP_09 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_10 NP_10 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_10 VR VCP NP_10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_11 NP_11 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_11 VR VCP NP_11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_12 NP_12 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_12 VR VCP NP_12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_13 NP_13 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_13 VR VCP NP_13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_14 NP_14 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_14 VR VCP NP_14 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_15 NP_15 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_15 VR VCP NP_15 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_16 NP_16 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_16 VR VCP NP_16 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_17 NP_17 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_17 VR VCP NP_17 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_18 NP_18 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_18 VR VCP NP_18 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_19 NP_19 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_19 VR VCP NP_19 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_20 NP_20 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_20 VR VCP NP_20 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_21 NP_21 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_21 VR VCP NP_21 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_22 NP_22 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_22 VR VCP NP_22 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_23 NP_23 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_23 VR VCP NP_23 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_24 NP_24 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_24 VR VCP NP_24 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_25 NP_25 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_25 VR VCP NP_25 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_26 NP_26 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_26 VR VCP NP_26 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_27 NP_27 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_27 VR VCP NP_27 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_28 NP_28 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_28 VR VCP NP_28 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_29 NP_29 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_29 VR VCP NP_29 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_30 NP_30 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_30 VR VCP NP_30 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_31 NP_31 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_31 VR VCP NP_31 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_32 NP_32 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_32 VR VCP NP_32 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_33 NP_33 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_33 VR VCP NP_33 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_34 NP_34 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_34 VR VCP NP_34 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_35 NP_35 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_35 VR VCP NP_35 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_36 NP_36 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_36 VR VCP NP_36 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_37 NP_37 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_37 VR VCP NP_37 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_38 NP_38 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_38 VR VCP NP_38 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_39 NP_39 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_39 VR VCP NP_39 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_40 NP_40 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_40 VR VCP NP_40 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_41 NP_41 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_41 VR VCP NP_41 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_42 NP_42 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_42 VR VCP NP_42 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_43 NP_43 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_43 VR VCP NP_43 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_44 NP_44 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_44 VR VCP NP_44 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_45 NP_45 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_45 VR VCP NP_45 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_46 NP_46 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_46 VR VCP NP_46 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_47 NP_47 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_47 VR VCP NP_47 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_48 NP_48 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_48 VR VCP NP_48 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_49 NP_49 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_49 VR VCP NP_49 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_50 NP_50 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_50 VR VCP NP_50 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_51 NP_51 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_51 VR VCP NP_51 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_52 NP_52 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_52 VR VCP NP_52 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_53 NP_53 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_53 VR VCP NP_53 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_54 NP_54 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_54 VR VCP NP_54 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_55 NP_55 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_55 VR VCP NP_55 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_56 NP_56 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_56 VR VCP NP_56 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_57 NP_57 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_57 VR VCP NP_57 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_58 NP_58 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_58 VR VCP NP_58 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_59 NP_59 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_59 VR VCP NP_59 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_60 NP_60 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_60 VR VCP NP_60 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_61 NP_61 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_61 VR VCP NP_61 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_62 NP_62 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_62 VR VCP NP_62 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_63 NP_63 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_63 VR VCP NP_63 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_64 NP_64 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_64 VR VCP NP_64 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_65 NP_65 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_65 VR VCP NP_65 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_66 NP_66 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_66 VR VCP NP_66 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_67 NP_67 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_67 VR VCP NP_67 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASS_68 NP_68 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMPASSC_68 VR VCP NP_68 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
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
* 14 stack units, 2 uA when running
* start-up detector units, typed out by scripts/unit_stacks.py
XMSDET NSD VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC SU VCP NSD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_01 NSD_01 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_01 SU VCP NSD_01 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_02 NSD_02 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_02 SU VCP NSD_02 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_03 NSD_03 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_03 SU VCP NSD_03 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_04 NSD_04 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_04 SU VCP NSD_04 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_05 NSD_05 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_05 SU VCP NSD_05 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_06 NSD_06 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_06 SU VCP NSD_06 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_07 NSD_07 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_07 SU VCP NSD_07 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_08 NSD_08 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_08 SU VCP NSD_08 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_09 NSD_09 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_09 SU VCP NSD_09 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_10 NSD_10 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_10 SU VCP NSD_10 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_11 NSD_11 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_11 SU VCP NSD_11 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_12 NSD_12 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_12 SU VCP NSD_12 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDET_13 NSD_13 VGP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.45 as=0.45 pd=3.6 ps=3.6
XMSDETC_13 SU VCP NSD_13 VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.5 ad=0.45 as=0.45 pd=3.6 ps=3.6
* end of start-up detector units
XMSPD1 SU EN SPD1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMSPD2 SPD1 EN SPD2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMSPD3 SPD2 EN SPD3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMSPD4 SPD3 EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

* start-up injector into the OTA bias while SU is low
XMSINJ VBN SU VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.3 as=0.3 pd=2.6 ps=2.6 $ sources current into VBN while SU is low

* power-down clamps
XMSOFF SU EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ minimum size
XMGOFF VGP EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.6 as=0.6 pd=4.6 ps=4.6 $ turns the pass device and every copy off in power-down

.ends vi_stage
