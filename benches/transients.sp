* Line transient and power-down glitch, 40 uA range

.include ../ip/bias_distributor.spice

* supply ramp, an edge of 0.36 V/us up to 1.98 V and one back to 1.62 V, then PD asserted
VDD vdd 0 pwl(0 0 10u 1.62 40u 1.62 41u 1.98 70u 1.98 71u 1.62 100u 1.62)
VREFS vrefs 0 1.2
RREF vrefs vref 10k
VPD pds 0 pwl(0 0 100u 0 100.002u 1.62)
RPD pds pd 1k
VRANGE ranges 0 pwl(0 0 10u 1.62)
RRANGE ranges range 1k
VT4 t4s 0 pwl(0 0 10u 1.62)
RT4 t4s t4 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k

XDUT vdd 0 vref range pd t0 t1 t2 t3 t4 out0 out1 out2 out3 bias_distributor

* ADC bias-mirror loads through ammeters
.include output_loads.spice

.save v(vdd) v(out0) i(vm0) i(vm1) i(vm2) i(vm3)
.option method=gear
* Cap the step at 20 ns; the solver refines it at the breakpoints of the PD edge.
.tran 20n 104u 0 20n

.control
run

* settled currents before each edge
let before = vector(8)
let peak = vector(8)
let settle = vector(8)
let output = 0
foreach meter vm0 vm1 vm2 vm3
  meas tran low_a avg i($meter) from=36u to=40u
  meas tran high_a avg i($meter) from=66u to=70u
  meas tran low_b avg i($meter) from=96u to=100u

  * peak move and last exit from the 1 % band after the rising edge
  let move_up = abs(i($meter) / low_a - 1)
  let band_up = abs(i($meter) / high_a - 1)
  meas tran peak_up max move_up from=40u to=70u
  meas tran exit_up when band_up=0.01 cross=last from=40u to=70u
  meas tran tail_up max band_up from=66u to=70u

  * the same after the falling edge
  let move_down = abs(i($meter) / high_a - 1)
  let band_down = abs(i($meter) / low_b - 1)
  meas tran peak_down max move_down from=70u to=100u
  meas tran exit_down when band_down=0.01 cross=last from=70u to=100u
  meas tran tail_down max band_down from=96u to=100u
  if tail_up ge 0.01 | tail_down ge 0.01
    echo "ERROR: output $meter is outside its 1 % band at the end of an edge window"
    quit 1
  end

  let peak[2 * output] = 100 * peak_up
  let peak[2 * output + 1] = 100 * peak_down
  let settle[2 * output] = (exit_up - 40e-6) / 1e-6
  let settle[2 * output + 1] = (exit_down - 70e-6) / 1e-6
  let output = output + 1
end
let line_peak_pct = vecmax(peak)
let line_settle_us = vecmax(settle)
print line_peak_pct line_settle_us

* power-down glitch of output 0, from its running current
meas tran running avg i(vm0) from=99u to=100u
meas tran glitch_peak max i(vm0) from=100u to=102u
let excess = i(vm0) - running
let above = (excess + abs(excess)) / 2
meas tran glitch_charge integ above from=100u to=102u
meas tran glitch_start when excess=0.1*running rise=1 from=100u
meas tran glitch_end when excess=0.1*running fall=1 from=100u
let glitch_peak_ua = glitch_peak / 1e-6
let running_ua = running / 1e-6
let glitch_fc = glitch_charge / 1e-15
let glitch_ns = (glitch_end - glitch_start) / 1e-9
meas tran load_dip min v(out0) from=100u to=102u
meas tran load_before avg v(out0) from=99u to=100u
let load_dip_mv = 1000 * (load_before - load_dip)
print running_ua glitch_peak_ua glitch_fc glitch_ns load_dip_mv
.endc
.end
