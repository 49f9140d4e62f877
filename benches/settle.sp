* Output settling after a range change

.include ../ip/bias_distributor.spice

* supply ramp, RANGE high from 24 to 40 us
VDD vdd 0 pwl(0 0 10u {vdd})
VREFS vrefs 0 1.2
RREF vrefs vref 10k
RPD pd 0 1k
VRANGE ranges 0 pwl(0 0 24u 0 24.002u {vdd} 40u {vdd} 40.002u 0)
RRANGE ranges range 1k
VT4 t4s 0 pwl(0 0 10u {vdd})
RT4 t4s t4 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k

XDUT vdd 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 bias_distributor

* ADC bias-mirror loads through ammeters
.include output_loads.spice

.save v(vdd) v(range) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr) v(xdut.vcns)
* Integrate with Gear, because the trapezoidal rule rings point to point on the
* clamped VCNS node and puts a 20 % sawtooth on the 10 uA outputs.
.option method=gear
* Cap the step at 20 ns against the 2 us target.
.tran 20n 56u 0 20n

.control
run

* settled values at the end of each range
meas tran up_final0 avg i(vm0) from=37u to=40u
meas tran up_final1 avg i(vm1) from=37u to=40u
meas tran up_final2 avg i(vm2) from=37u to=40u
meas tran up_final3 avg i(vm3) from=37u to=40u
meas tran down_final0 avg i(vm0) from=53u to=56u
meas tran down_final1 avg i(vm1) from=53u to=56u
meas tran down_final2 avg i(vm2) from=53u to=56u
meas tran down_final3 avg i(vm3) from=53u to=56u

* error from the new settled value
let up_err0 = abs(i(vm0) / up_final0 - 1)
let up_err1 = abs(i(vm1) / up_final1 - 1)
let up_err2 = abs(i(vm2) / up_final2 - 1)
let up_err3 = abs(i(vm3) / up_final3 - 1)
let down_err0 = abs(i(vm0) / down_final0 - 1)
let down_err1 = abs(i(vm1) / down_final1 - 1)
let down_err2 = abs(i(vm2) / down_final2 - 1)
let down_err3 = abs(i(vm3) / down_final3 - 1)

* The last band crossing is the settling instant only if the output is inside the band at the end.
meas tran up_tail0 max up_err0 from=37u to=40u
meas tran up_tail1 max up_err1 from=37u to=40u
meas tran up_tail2 max up_err2 from=37u to=40u
meas tran up_tail3 max up_err3 from=37u to=40u
meas tran down_tail0 max down_err0 from=53u to=56u
meas tran down_tail1 max down_err1 from=53u to=56u
meas tran down_tail2 max down_err2 from=53u to=56u
meas tran down_tail3 max down_err3 from=53u to=56u
let tail = vector(8)
let tail[0] = up_tail0
let tail[1] = up_tail1
let tail[2] = up_tail2
let tail[3] = up_tail3
let tail[4] = down_tail0
let tail[5] = down_tail1
let tail[6] = down_tail2
let tail[7] = down_tail3
if vecmax(tail) ge 0.01
  echo "ERROR: an output is not inside its 1 % band at the end of a window"
  quit 1
end

* last exit from the 1 % band after each edge
meas tran up_t0 when up_err0=0.01 cross=last from=24u to=40u
meas tran up_t1 when up_err1=0.01 cross=last from=24u to=40u
meas tran up_t2 when up_err2=0.01 cross=last from=24u to=40u
meas tran up_t3 when up_err3=0.01 cross=last from=24u to=40u
meas tran down_t0 when down_err0=0.01 cross=last from=40u to=56u
meas tran down_t1 when down_err1=0.01 cross=last from=40u to=56u
meas tran down_t2 when down_err2=0.01 cross=last from=40u to=56u
meas tran down_t3 when down_err3=0.01 cross=last from=40u to=56u
let up_times = vector(4)
let up_times[0] = up_t0
let up_times[1] = up_t1
let up_times[2] = up_t2
let up_times[3] = up_t3
let down_times = vector(4)
let down_times[0] = down_t0
let down_times[1] = down_t1
let down_times[2] = down_t2
let down_times[3] = down_t3
let range_us = (vecmax(up_times) - 24e-6) / 1e-6
let range_down_us = (vecmax(down_times) - 40e-6) / 1e-6
print range_us range_down_us
.endc
.end
