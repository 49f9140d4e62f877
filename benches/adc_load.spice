* ADC bias-mirror load
* A diode-connected pfet_01v8_lvt, because a pfet_01v8 diode would pull a 40 uA output below 0.55 V at ss and -40 C.
.subckt adc_load OUT VDD
XML OUT OUT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=81 ps=81
CL OUT 0 2p
.ends adc_load
