* Supply rejection at trim code 16

.include ../ip/bias_distributor.spice

* supply ramped up from zero to the corner, stepped to 1.6 V, then ramped to 1.98 V
* Each sweep starts up from zero, because a DC operating point at full supply falls back to a
* transient op at ss_cold.
* The sweep is a 2 ms ramp, not a dc sweep, because every dc point of this circuit falls back
* to gmin stepping (about a second each). The ramp offsets every output alike, by under 1 nA,
* and starts 20 mV below the range so that its onset has settled by 1.62 V.
VDD vdd 0 pwl(0 0 10u {vdd} 60u {vdd} 100u 1.6 140u 1.6 2140u 1.98)

* pins through real source impedance, logic from the supply
VREFS vrefs 0 1.2
RREF vrefs vref 10k
RPD pd 0 1k
ERANGE ranges 0 vdd 0 0
RRANGE ranges range 1k
RT4 vdd t4 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k

XDUT vdd 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 bias_distributor

* every output held at 0.9 V through its own ammeter
VFORCE force 0 0.9
VM0 force out0 0
VM1 force out1 0
VM2 force out2 0
VM3 force out3 0

.save v(vdd) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr)

.control
* sweep the 10 uA range, then the 40 uA range
tran 2u 2140u uic
alter erange gain = 1
tran 2u 2140u uic

* spread and loop state of each sweep
foreach sweep tran1 tran2
  setplot $sweep
  meas tran t_start when v(vdd)=1.62 td=140u
  meas tran vdd_start find v(vdd) at=$&t_start
  meas tran vdd_end find v(vdd) at=2140u
  meas tran vr_max max v(xdut.vr) from=$&t_start
  meas tran vr_min min v(xdut.vr) from=$&t_start
  let shift = vector(4)
  let output = 0
  foreach meter vm0 vm1 vm2 vm3
    * meas keeps seven digits, so the spread is taken from the deviation
    meas tran i_at_18 find i($meter) when v(vdd)=1.8 td=140u
    let deviation = i($meter) - i_at_18
    meas tran dev_at_162 find deviation at=$&t_start
    meas tran dev_max max deviation from=$&t_start
    meas tran dev_min min deviation from=$&t_start
    if dev_at_162 < dev_min
      let dev_min = dev_at_162
    end
    if dev_at_162 > dev_max
      let dev_max = dev_at_162
    end
    let shift[output] = 100 * (dev_max - dev_min) / i_at_18
    if output = 0
      let i_nominal = i_at_18
    end
    let output = output + 1
  end
  let vr_error = 1.2 - vr_min
  if vr_max - 1.2 > vr_error
    let vr_error = vr_max - 1.2
  end
end

* report the sweep and loop state, then the figure only if the loop held VR
let vdd_start = tran1.vdd_start
let vdd_end = tran1.vdd_end
let vr_error_lo_mv = 1000 * tran1.vr_error
let vr_error_hi_mv = 1000 * tran2.vr_error
let iout_lo_ua = 1e6 * tran1.i_nominal
let iout_hi_ua = 1e6 * tran2.i_nominal
let shift_lo_pct = vecmax(tran1.shift)
let shift_hi_pct = vecmax(tran2.shift)
print vdd_start vdd_end vr_error_lo_mv vr_error_hi_mv iout_lo_ua iout_hi_ua shift_lo_pct shift_hi_pct
if vr_error_lo_mv < 10 & vr_error_hi_mv < 10
  let shift_pct = shift_lo_pct
  if shift_hi_pct > shift_pct
    let shift_pct = shift_hi_pct
  end
  print shift_pct
else
  echo "ERROR: VR is more than 10 mV off 1.2 V, so the loop is not running"
  quit 1
end
.endc
.end
