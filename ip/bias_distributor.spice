* Bias-current distributor top level
.subckt bias_distributor VDD VSS VREF RANGE PD TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 IOUT0 IOUT1 IOUT2 IOUT3

XCTRL VDD VSS PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 EN ENB RNG RNGB B0 B1 B2 B3 B4 BB0 BB1 BB2 BB3 BB4 bias_ctrl
XOTA VDD VSS VR VREF VGP VGP VCP VCN2 VBN VBP ENB ota_fc
XVI VDD VSS VGP VCP VR VBN EN ENB vi_stage
XCB VDD VSS VGP VCP VCN VCN2 VBN VBP EN ENB cascode_bias
XDAC VDD VSS VGP VCP VGN B0 B1 B2 B3 B4 BB0 BB1 BB2 BB3 BB4 ENB trim_dac
XRS VDD VSS VGP VCP VCNS RNG RNGB range_switch
XMA VSS VGN VCN VCNS IOUT0 IOUT1 IOUT2 IOUT3 mirror_array
.ends bias_distributor
