* Quiescent current in the 40 uA range at trim code 16

.include ../ip/bias_distributor.spice

* supply ramp and pins through real source impedance
VDD vdd 0 pwl(0 0 10u {vdd})
VREFS vrefs 0 1.2
RREF vrefs vref 10k
VPD pds 0 pwl(0 0 10u {vdd} 20u {vdd} 20.002u 0)
RPD pds pd 1k
VRANGE ranges 0 pwl(0 0 10u {vdd})
RRANGE ranges range 1k
VT4 t4s 0 pwl(0 0 10u {vdd})
RT4 t4s t4 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k

XDUT vdd 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 bias_distributor

* ADC bias-mirror loads on the same supply, through ammeters
.include output_loads.spice

.save v(vdd) i(vdd) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr)
.tran 20n 60u

.control
run

* averages over the settled window
meas tran idd avg i(vdd) from=50u to=60u
meas tran iout0 avg i(vm0) from=50u to=60u
meas tran iout1 avg i(vm1) from=50u to=60u
meas tran iout2 avg i(vm2) from=50u to=60u
meas tran iout3 avg i(vm3) from=50u to=60u
meas tran vr_max max v(xdut.vr) from=50u to=60u
meas tran vr_min min v(xdut.vr) from=50u to=60u
meas tran vdd_final avg v(vdd) from=50u to=60u

* report the loop state, then the figures only if the loop held VR
let vr_error_mv = 1000 * (1.2 - vr_min)
if 1000 * (vr_max - 1.2) > vr_error_mv
  let vr_error_mv = 1000 * (vr_max - 1.2)
end
let iout_sum_ua = 1e6 * (iout0 + iout1 + iout2 + iout3)
print vdd_final vr_error_mv iout_sum_ua
if vr_error_mv < 10
  let idd_total_ua = -1e6 * idd
  let idd_hi_ua = idd_total_ua - iout_sum_ua
  print idd_total_ua idd_hi_ua
else
  echo "ERROR: VR is more than 10 mV off 1.2 V, so the loop is not running"
  quit 1
end
.endc
.end
