OTA loop gain in both integrators

vdd vdd 0 {vdd}

* static phases
xdrvon vdd 0 vdd on onb driver
xdrvoff vdd 0 0 off offb driver

.include "../ip/wiring.spice"
.include "fixtures.spice"

*** copy 1: integrator 1 in P1

* own references and bias, so that the copies cannot couple through them
vcm_src1 vcm_src1 0 {vdd/2}
rcm1 vcm_src1 vcm1 500
vcmi_src1 vcmi_src1 0 0.5
rcmi1 vcmi_src1 vcmi1 500
vrefp_src1 vrefp_src1 0 {vdd/2+0.2}
rrefp1 vrefp_src1 vrefp1 500
vrefn_src1 vrefn_src1 0 {vdd/2-0.2}
rrefn1 vrefn_src1 vrefn1 500
iref1 vdd ibias1 1u
xbias1 vdd 0 ibias1 vbp1 vbpc1 vbnc1 vbn1 bias

xota1 vdd 0 inp1 inn1 outp1 outn1 cmfb1 vcm1 vbp1 vbpc1 vbnc1 vbn1 on onb off offb 0 vdd ota

* loop break at each OTA input, driven antisymmetrically
* Tian's double injection keeps the DC point and every load in place and gives the
* exact loop gain however the network loads the break.
vzp1 inp1 sumn1 dc 0 ac 1 180
vzn1 inn1 sump1 dc 0 ac 1
izp1 0 sumn1 dc 0 ac 0
izn1 0 sump1 dc 0 ac 0

xfix1 outp1 outn1 sumn1 sump1 cmfb1 vcm1 vcmi1 vbn1 dc_fixture

* the modulator's network in P1, Cs1 on vrefp
xnet1 vdd 0 sump1 sumn1 outp1 outn1 vcm1 vcm1 vrefp1 vrefn1 vcm1 vcmi1
+ on onb on onb off offb off offb off offb off offb on onb off offb addp1 addn1
+ on off off offb sc_network
xnet1_wiring 0 sump1 sumn1 outp1 outn1 node_wiring

* DC paths for the plates that float in P1, open at every frequency measured
* A name such as xnet1.f2ip joins the node f2ip inside that instance, so these names
* must follow the network's.
rfl_f2ip1 xnet1.f2ip vcmi1 1G
rfl_f2op1 xnet1.f2op vcm1 1G
rfl_a0p1 xnet1.a0p vcm1 1G
rfl_a2p1 xnet1.a2p vcm1 1G
rfl_f2in1 xnet1.f2in vcmi1 1G
rfl_f2on1 xnet1.f2on vcm1 1G
rfl_a0n1 xnet1.a0n vcm1 1G
rfl_a2n1 xnet1.a2n vcm1 1G

*** copy 2: integrator 2 in P2

* own references and bias, so that the copies cannot couple through them
vcm_src2 vcm_src2 0 {vdd/2}
rcm2 vcm_src2 vcm2 500
vcmi_src2 vcmi_src2 0 0.5
rcmi2 vcmi_src2 vcmi2 500
vrefp_src2 vrefp_src2 0 {vdd/2+0.2}
rrefp2 vrefp_src2 vrefp2 500
vrefn_src2 vrefn_src2 0 {vdd/2-0.2}
rrefn2 vrefn_src2 vrefn2 500
iref2 vdd ibias2 1u
xbias2 vdd 0 ibias2 vbp2 vbpc2 vbnc2 vbn2 bias

xota2 vdd 0 inp2 inn2 outp2 outn2 cmfb2 vcm2 vbp2 vbpc2 vbnc2 vbn2 off offb on onb 0 vdd ota

* loop break at each OTA input, driven antisymmetrically
* Tian's double injection keeps the DC point and every load in place and gives the
* exact loop gain however the network loads the break.
vzp2 inp2 sumn2 dc 0 ac 1 180
vzn2 inn2 sump2 dc 0 ac 1
izp2 0 sumn2 dc 0 ac 0
izn2 0 sump2 dc 0 ac 0

xfix2 outp2 outn2 sumn2 sump2 cmfb2 vcm2 vcmi2 vbn2 dc_fixture

* the modulator's network in P2
xnet2 vdd 0 sump2 sumn2 outp2 outn2 vcm2 vcm2 vrefp2 vrefn2 vcm2 vcmi2
+ off offb off offb on onb on onb off offb off offb off offb off offb addp2 addn2
+ off on on onb sc_network
xnet2_wiring 0 sump2 sumn2 outp2 outn2 node_wiring

* DC paths for the plates that float in P2, open at every frequency measured
rfl_f1ip2 xnet2.f1ip vcmi2 1G
rfl_f1op2 xnet2.f1op vcm2 1G
rfl_a1p2 xnet2.a1p vcm2 1G
rfl_f1in2 xnet2.f1in vcmi2 1G
rfl_f1on2 xnet2.f1on vcm2 1G
rfl_a1n2 xnet2.a1n vcm2 1G

.control
op
let cm_error_1_mv = v(xfix1.cm_error_mv)
let cm_error_2_mv = v(xfix2.cm_error_mv)
let fixture_error_mv = 0
foreach fixture xfix1 xfix2
  let fixture_error_mv = fixture_error_mv + abs(v({$fixture}.drop_cm_mv)) + abs(v({$fixture}.drop_p_mv)) + abs(v({$fixture}.drop_n_mv))
end
print cm_error_1_mv cm_error_2_mv fixture_error_mv
if abs(cm_error_1_mv) < cm_gate_mv & abs(cm_error_2_mv) < cm_gate_mv & fixture_error_mv < fixture_gate_mv
  set loops = ( 1 2 )
  .include loop_tian.spice

  let input_cap = 1e15*imag(-{$voltage_plot}.i(vzn1)/{$voltage_plot}.v(inn1))/(2*pi*frequency)
  let input_cap_ff = input_cap[80]
  echo "loop_ugf_hz = $&loop_ugf_hz_1"
  echo "loop_ugf_p2_hz = $&loop_ugf_hz_2"
  echo "phase_margin_deg = $&loop_margin_deg_1"
  echo "phase_margin_p2_deg = $&loop_margin_deg_2"
  echo "loop_gain_db = $&loop_gain_low_db_1"
  echo "input_cap_ff = $&input_cap_ff"
end
.endc
.end
