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

* top-level wiring, VGP split between the OTA output and every gate on it
* same wiring as ip/bias_distributor.spice apart from the split; change both together
XDUT_CTRL vdd 0 pd range t0 t1 t2 t3 t4 en enb rng rngb b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 bias_ctrl
XDUT_OTA vdd 0 vr vref vgp_drive vgp vcp vcn2 vbn vbp enb ota_fc
XDUT_VI vdd 0 vgp vcp vr vbn en enb vi_stage
XDUT_CB vdd 0 vgp vcp vcn vcn2 vbn vbp en enb cascode_bias
XDUT_DAC vdd 0 vgp vcp vgn b0 b1 b2 b3 b4 bb0 bb1 bb2 bb3 bb4 enb trim_dac
XDUT_RS vdd 0 vgp vcp vcns rng rngb range_switch
XDUT_MA 0 vgn vcn vcns out0 out1 out2 out3 mirror_array

* double-injection probe, both sources 0 at DC so the loop stays closed there
VPROBE vgp vgp_drive dc 0 ac 0
IPROBE 0 vgp dc 0 ac 0

* ADC bias-mirror loads through ammeters
.include output_loads.spice

* Newton seeds, the parameters and nodes of live_state.spice under this deck's names; each range
* first starts up from zero and seeds Newton with the state reached
.param seed_vgp={vdd-0.958} seed_vcp={vdd-1.110} seed_vbp={vdd-0.952} seed_vr=1.2
.param seed_vbn=0.666 seed_vcn=0.954 seed_vcn2=0.768 seed_vgn=0.70 seed_vcns=0
.param seed_f1={vdd-0.199} seed_f2={vdd-0.198} seed_nb1={vdd-0.185} seed_np1={vdd-0.188}
.param seed_o1=0.607 seed_tail=0.539 seed_s1=0.160 seed_s2=0.162
.param seed_nsw={vdd-0.428} seed_nr1={vdd-0.605} seed_ys=0 seed_rd=0.74
.nodeset v(vgp)={seed_vgp} v(vcp)={seed_vcp} v(vbp)={seed_vbp} v(vr)={seed_vr}
.nodeset v(vbn)={seed_vbn} v(vcn)={seed_vcn} v(vcn2)={seed_vcn2} v(vgn)={seed_vgn}
.nodeset v(vcns)={seed_vcns}
.nodeset v(xdut_ota.f1)={seed_f1} v(xdut_ota.f2)={seed_f2} v(xdut_ota.nb1)={seed_nb1}
.nodeset v(xdut_ota.np1)={seed_np1} v(xdut_ota.o1)={seed_o1} v(xdut_ota.tail)={seed_tail}
.nodeset v(xdut_ota.s1)={seed_s1} v(xdut_ota.s2)={seed_s2}
.nodeset v(xdut_rs.nsw)={seed_nsw} v(xdut_rs.nr1)={seed_nr1} v(xdut_rs.ys)={seed_ys}
.nodeset v(xdut_vi.rd)={seed_rd}
.option itl1=500

.save v(vgp) i(vprobe) v(vr) v(vcns) i(vm0)
.save v(vgp) v(vcp) v(vbp) v(vr) v(vbn) v(vcn) v(vcn2) v(vgn) v(vcns) v(xdut_ota.f1) v(xdut_ota.f2) v(xdut_ota.nb1) v(xdut_ota.np1) v(xdut_ota.o1) v(xdut_ota.tail) v(xdut_ota.s1) v(xdut_ota.s2) v(xdut_rs.nsw) v(xdut_rs.nr1) v(xdut_rs.ys) v(xdut_vi.rd)

.control
let pm = vector(2)
let ugf = vector(2)
let gain_dc = vector(2)
let live = vector(2)
let range = 0
while range lt 2
  * check the live operating point
  alterparam range_level = $&range
  reset
  * start-up from zero, whose end state seeds Newton
  tran 200n 10u uic
  foreach node vgp vcp vbp vr vbn vcn vcn2 vgn vcns
    let seed = v($node)[length(v($node)) - 1]
    alterparam seed_$node = $&seed
  end
  foreach node f1 f2 nb1 np1 o1 tail s1 s2
    let seed = v(xdut_ota.$node)[length(v(xdut_ota.$node)) - 1]
    alterparam seed_$node = $&seed
  end
  foreach node nsw nr1 ys
    let seed = v(xdut_rs.$node)[length(v(xdut_rs.$node)) - 1]
    alterparam seed_$node = $&seed
  end
  foreach node rd
    let seed = v(xdut_vi.$node)[length(v(xdut_vi.$node)) - 1]
    alterparam seed_$node = $&seed
  end
  reset
  op
  let vr_op = v(vr)
  let vcns_op = v(vcns)
  let iout_op = i(vm0)
  echo "range $&range: vr = $&vr_op V, vcns = $&vcns_op V, iout0 = $&iout_op A"
  let live[range] = abs(vr_op - 1.2) lt 0.02

  * inject voltage
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 50 0.1 1g
  set voltage_plot = $curplot

  * inject current
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 0.1 1g

  * combine both runs into the return ratio
  * Tian et al., "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001.
  * The signs hold for VPROBE positive on the gate side and IPROBE driving into that side.
  let v_first = {$voltage_plot}.v(vgp)
  let i_first = {$voltage_plot}.i(vprobe)
  let v_second = v(vgp)
  let i_second = i(vprobe)
  let combined = 2 * (i_first * v_second - v_first * i_second) + v_first + i_second
  let loop_gain = combined / (1 - combined)
  let gain_db = db(loop_gain)
  let phase_deg = 180 / pi * cph(loop_gain)
  if range eq 0
    wrdata loop_lo.txt gain_db phase_deg
  else
    wrdata loop_hi.txt gain_db phase_deg
  end

  * count the 0 dB crossings
  let above = gain_db gt 0
  let points = length(above)
  let last = points - 1
  let before_last = points - 2
  let crossings = mean(abs(above[1,$&last] - above[0,$&before_last])) * last
  echo "range $&range: loop gain crosses 0 dB $&crossings times"
  if crossings ne 1 or above[0] eq 0
    echo "ERROR: the loop gain does not fall through 0 dB exactly once, so there is no phase margin to read"
    quit 1
  end
  if real(loop_gain[0]) le 0
    echo "ERROR: the loop gain is negative at 0.1 Hz, so the loop is not a negative feedback loop there"
    quit 1
  end

  * read the margin at the crossing
  meas ac ugf_hz when gain_db=0 fall=1
  meas ac phase_ugf_deg find phase_deg at=ugf_hz
  meas ac gain_dc_db find gain_db at=0.1
  let pm[range] = 180 + phase_ugf_deg
  let ugf[range] = ugf_hz
  let gain_dc[range] = gain_dc_db
  let range = range + 1
end

* print only from the live operating point
if live[0] and live[1]
  let pm_lo_deg = pm[0]
  let pm_hi_deg = pm[1]
  let gain_lo_db = gain_dc[0]
  let gain_hi_db = gain_dc[1]
  let ugf_lo_khz = ugf[0] / 1000
  let ugf_hi_khz = ugf[1] / 1000
  print pm_lo_deg pm_hi_deg gain_lo_db gain_hi_db ugf_lo_khz ugf_hi_khz
else
  echo "ERROR: the operating point is not the live one (VR away from 1.2 V)"
  quit 1
end
.endc
.end
