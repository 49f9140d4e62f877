* ADC bias-mirror loads on the four outputs
* Each load feeds its output through a 0 V ammeter, so i(vmN) is the current that IOUTN sinks.
.include adc_load.spice
XL0 ld0 vdd adc_load
XL1 ld1 vdd adc_load
XL2 ld2 vdd adc_load
XL3 ld3 vdd adc_load
VM0 ld0 out0 0
VM1 ld1 out1 0
VM2 ld2 out2 0
VM3 ld3 out3 0
