* Whole-circuit function at trim code 16

.include ../ip/bias_distributor.spice

* supply ramp and pins through real source impedance
VDD vdd 0 pwl(0 0 10u {vdd})
VREFS vrefs 0 1.2
RREF vrefs vref 10k
VPD pds 0 pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0)
RPD pds pd 1k
VRANGE ranges 0 pwl(0 0 60u 0 60.002u {vdd})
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

.save v(vdd) v(out0) v(out1) v(out2) v(out3) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.xvi.np) v(xdut.xdac.nbase) v(xdut.vr)
* Integrate with Gear, because the trapezoidal rule rings point to point on the clamped VCNS node.
.option method=gear
.tran 20n 100u

.control
run
meas tran ilo0 avg i(vm0) from=55u to=60u
meas tran ilo1 avg i(vm1) from=55u to=60u
meas tran ilo2 avg i(vm2) from=55u to=60u
meas tran ilo3 avg i(vm3) from=55u to=60u
meas tran ihi0 avg i(vm0) from=95u to=100u
meas tran ihi1 avg i(vm1) from=95u to=100u
meas tran ihi2 avg i(vm2) from=95u to=100u
meas tran ihi3 avg i(vm3) from=95u to=100u
meas tran vout_lo0 avg v(out0) from=55u to=60u
meas tran vout_lo1 avg v(out1) from=55u to=60u
meas tran vout_lo2 avg v(out2) from=55u to=60u
meas tran vout_lo3 avg v(out3) from=55u to=60u
meas tran vout_hi0 avg v(out0) from=95u to=100u
meas tran vout_hi1 avg v(out1) from=95u to=100u
meas tran vout_hi2 avg v(out2) from=95u to=100u
meas tran vout_hi3 avg v(out3) from=95u to=100u
meas tran vdd_final avg v(vdd) from=95u to=100u
meas tran vnp_final avg v(xdut.xvi.np) from=95u to=100u
meas tran vnbase_final avg v(xdut.xdac.nbase) from=95u to=100u
meas tran vr_final avg v(xdut.vr) from=95u to=100u
let errors = abs(vector(8))
let errors[0] = abs(ilo0/10u - 1)
let errors[1] = abs(ilo1/10u - 1)
let errors[2] = abs(ilo2/10u - 1)
let errors[3] = abs(ilo3/10u - 1)
let errors[4] = abs(ihi0/40u - 1)
let errors[5] = abs(ihi1/40u - 1)
let errors[6] = abs(ihi2/40u - 1)
let errors[7] = abs(ihi3/40u - 1)
let error_pct = 100 * vecmax(errors)
* The extracted blocks renumber their devices, so the stacks are judged by node voltages alone:
* the main V_SD of the first pass unit and of the first DAC base unit, and their difference.
let vsd_pass = vdd_final - vnp_final
let vsd_copy = vdd_final - vnbase_final
let copy_offset_mv = 1000 * (vnbase_final - vnp_final)
let cascode_vsd = vnp_final - vr_final
print error_pct vsd_pass vsd_copy copy_offset_mv cascode_vsd
.endc
.end
