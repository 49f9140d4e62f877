* Output compliance at trim code 16

.include ../ip/bias_distributor.spice

* supply ramp and pins through real source impedance
* Each sweep starts up from zero and settles for 50 us first, because a DC operating point at
* full supply falls back to a transient op at ss_cold.
VDD vdd 0 pwl(0 0 10u {vdd})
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

* every output forced by one source through its own ammeter
* The sweep is a 2 ms ramp, not a dc sweep, because every dc point of this circuit falls back
* to gmin stepping (about a second each). The ramp's charge current is near 0.1 nA.
VFORCE force 0 pwl(0 0.54 60u 0.54 2060u {vdd - 0.2})
VM0 force out0 0
VM1 force out1 0
VM2 force out2 0
VM3 force out3 0

.save v(force) i(vm0) i(vm1) i(vm2) i(vm3) v(xdut.vr)

.control
* sweep the 10 uA range, then the 40 uA range
tran 2u 2060u uic
alter erange gain = 1
tran 2u 2060u uic

* spread, output resistance and loop state of each sweep
foreach sweep tran1 tran2
  setplot $sweep
  wrdata compliance_$sweep v(force) i(vm0)
  meas tran t_start when v(force)=0.55
  meas tran vr_op find v(xdut.vr) at=55u
  meas tran vr_max max v(xdut.vr) from=$&t_start
  meas tran vr_min min v(xdut.vr) from=$&t_start
  let shift = vector(4)
  let rout = vector(4)
  let output = 0
  foreach meter vm0 vm1 vm2 vm3
    * meas keeps seven digits, so the small steps are taken from the deviation
    meas tran i_at_09 find i($meter) when v(force)=0.9
    let deviation = i($meter) - i_at_09
    meas tran dev_at_055 find deviation when v(force)=0.55
    meas tran dev_at_056 find deviation when v(force)=0.56
    meas tran dev_max max deviation from=$&t_start
    meas tran dev_min min deviation from=$&t_start
    if dev_at_055 < dev_min
      let dev_min = dev_at_055
    end
    if dev_at_055 > dev_max
      let dev_max = dev_at_055
    end
    let shift[output] = 100 * (dev_max - dev_min) / i_at_09
    let rout[output] = abs(0.01 / (dev_at_056 - dev_at_055)) / 1e6
    if output = 0
      let i_nominal = i_at_09
    end
    let output = output + 1
  end
  let vr_error = 1.2 - vr_min
  if vr_max - 1.2 > vr_error
    let vr_error = vr_max - 1.2
  end
end

* report the loop state, then the figures only if the loop held VR
let vr_op_lo = tran1.vr_op
let vr_op_hi = tran2.vr_op
let vr_error_lo_mv = 1000 * tran1.vr_error
let vr_error_hi_mv = 1000 * tran2.vr_error
let iout_lo_ua = 1e6 * tran1.i_nominal
let iout_hi_ua = 1e6 * tran2.i_nominal
print vr_op_lo vr_op_hi vr_error_lo_mv vr_error_hi_mv iout_lo_ua iout_hi_ua
if vr_error_lo_mv < 10 & vr_error_hi_mv < 10
  let shift_pct = vecmax(tran1.shift)
  if vecmax(tran2.shift) > shift_pct
    let shift_pct = vecmax(tran2.shift)
  end
  let rout_mohm = vecmin(tran1.rout)
  if vecmin(tran2.rout) < rout_mohm
    let rout_mohm = vecmin(tran2.rout)
  end

  * resistance of one unit, the 40 uA outputs having four in parallel
  let rout_unit_lo_mohm = vecmin(tran1.rout)
  let rout_unit_hi_mohm = 4 * vecmin(tran2.rout)
  print shift_pct rout_mohm rout_unit_lo_mohm rout_unit_hi_mohm
else
  echo "ERROR: VR is more than 10 mV off 1.2 V, so the loop is not running"
  quit 1
end
.endc
.end
