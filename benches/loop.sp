* V-to-I loop gain, both ranges


.param range_level=0

* supply and pins through real source impedance
VDD vdd 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 10k
RPD pd 0 1k
VRANGE ranges 0 {range_level*vdd}
RRANGE ranges range 1k
VT4 t4s 0 {vdd}
RT4 t4s t4 1k
RT0 t0 0 1k
RT1 t1 0 1k
RT2 t2 0 1k
RT3 t3 0 1k

* top-level wiring, loop broken between VR and the OTA input
* The test source is 0 V at DC, so the operating point is the closed loop's own.
* same wiring as ip/bias_distributor.spice; change both together
XDUT_CTRL vdd 0 pd range t0 t1 t2 t3 t4 en enb rng rngb b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 bias_ctrl
XDUT_OTA vdd 0 inp vref vgp vgp vcp vcn2 vbn vbp enb ota_fc
XDUT_VI vdd 0 vgp vcp vr vbn en enb vi_stage
XDUT_CB vdd 0 vgp vcp vcn vcn2 vbn vbp en enb cascode_bias
XDUT_DAC vdd 0 vgp vcp vgn b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 enb trim_dac
XDUT_RS vdd 0 vgp vcp vcns rng rngb range_switch
XDUT_MA 0 vgn vcn vcns out0 out1 out2 out3 mirror_array
VLOOP inp vr dc 0 ac 1

* ADC bias-mirror loads through ammeters
.include output_loads.spice

.save v(inp) v(vr) v(vgp) v(vcns) i(vm0)

.control
* check the live operating point, then sweep, for each range
let pm = vector(2)
let ugf = vector(2)
let gain_dc = vector(2)
let live = vector(2)
let range = 0
while range lt 2
  alterparam range_level = $&range
  reset
  op
  let vr_op = v(vr)
  let vcns_op = v(vcns)
  let iout_op = i(vm0)
  echo "range $&range: vr = $&vr_op V, vcns = $&vcns_op V, iout0 = $&iout_op A"
  let live[range] = abs(vr_op - 1.2) lt 0.02
  ac dec 50 1 1g
  let loop_gain = -v(vr) / v(inp)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  meas ac ugf_hz when gain_db=0 fall=last
  meas ac phase_ugf_deg find phase_deg at=ugf_hz
  meas ac phase_1hz_deg find phase_deg at=1
  meas ac gain_dc_db find gain_db at=1
  * Wrap the margin into -180 to 180 degrees, because the loop gain can be negative at DC
  * (the OTA's self-bias loop) and its unwrapped phase then starts at -180.
  let margin = 180 + phase_ugf_deg
  let pm[range] = margin - 360 * floor(margin / 360 + 0.5)
  let ugf[range] = ugf_hz
  let gain_dc[range] = gain_dc_db
  let range = range + 1
end

* print only from the live operating point
if live[0] and live[1]
  let pm_lo_deg = pm[0]
  let pm_hi_deg = pm[1]
  let ugf_lo_khz = ugf[0] / 1000
  let ugf_hi_khz = ugf[1] / 1000
  let gain_lo_db = gain_dc[0]
  print pm_lo_deg pm_hi_deg ugf_lo_khz ugf_hi_khz gain_lo_db
else
  echo "ERROR: the operating point is not the live one (VR away from 1.2 V)"
  quit 1
end
.endc
.end
