OTA common-mode loop gain through the switched-capacitor CMFB

vdd vdd 0 {vdd}

* static phases
xdrvon vdd 0 vdd on onb driver
xdrvoff vdd 0 0 off offb driver

* Copies dN drive cmfb and copies oN drive the outputs, for the two-port that
* loop_cm.spice reduces the common-mode loop to.
.include "../ip/wiring.spice"
.include "fixtures.spice"

*** copy d1: integrator 1 in P1, cmfb driven

* own references and bias, so that the copies cannot couple through them
vcm_srcd1 vcm_srcd1 0 {vdd/2}
rcmd1 vcm_srcd1 vcmd1 500
vcmi_srcd1 vcmi_srcd1 0 0.5
rcmid1 vcmi_srcd1 vcmid1 500
vrefp_srcd1 vrefp_srcd1 0 {vdd/2+0.2}
rrefpd1 vrefp_srcd1 vrefpd1 500
vrefn_srcd1 vrefn_srcd1 0 {vdd/2-0.2}
rrefnd1 vrefn_srcd1 vrefnd1 500
irefd1 vdd ibiasd1 1u
xbiasd1 vdd 0 ibiasd1 vbpd1 vbpcd1 vbncd1 vbnd1 bias

xotad1 vdd 0 sumnd1 sumpd1 outpd1 outnd1 cmfbd1 vcmd1 vbpd1 vbpcd1 vbncd1 vbnd1 on onb off offb 0 vdd ota

* the CMFB fixture is direct here and carries the drive
xfixd1 outpd1 outnd1 sumnd1 sumpd1 cmfbd1 vcmd1 vcmid1 vbnd1 dc_fixture_cm_drive

* the modulator's network in P1, Cs1 on vrefp
xnetd1 vdd 0 sumpd1 sumnd1 outpd1 outnd1 vcmd1 vcmd1 vrefpd1 vrefnd1 vcmd1 vcmid1
+ on onb on onb off offb off offb off offb off offb on onb off offb addpd1 addnd1
+ on off off offb sc_network
xnetd1_wiring 0 sumpd1 sumnd1 outpd1 outnd1 node_wiring

* DC paths for the plates that float in P1, open at every frequency measured
* A name such as xnetd1.f2ip joins the node f2ip inside that instance, so these names
* must follow the network's.
rfl_f2ipd1 xnetd1.f2ip vcmid1 1G
rfl_f2opd1 xnetd1.f2op vcmd1 1G
rfl_a0pd1 xnetd1.a0p vcmd1 1G
rfl_a2pd1 xnetd1.a2p vcmd1 1G
rfl_f2ind1 xnetd1.f2in vcmid1 1G
rfl_f2ond1 xnetd1.f2on vcmd1 1G
rfl_a0nd1 xnetd1.a0n vcmd1 1G
rfl_a2nd1 xnetd1.a2n vcmd1 1G

*** copy o1: integrator 1 in P1, outputs driven

* own references and bias, so that the copies cannot couple through them
vcm_srco1 vcm_srco1 0 {vdd/2}
rcmo1 vcm_srco1 vcmo1 500
vcmi_srco1 vcmi_srco1 0 0.5
rcmio1 vcmi_srco1 vcmio1 500
vrefp_srco1 vrefp_srco1 0 {vdd/2+0.2}
rrefpo1 vrefp_srco1 vrefpo1 500
vrefn_srco1 vrefn_srco1 0 {vdd/2-0.2}
rrefno1 vrefn_srco1 vrefno1 500
irefo1 vdd ibiaso1 1u
xbiaso1 vdd 0 ibiaso1 vbpo1 vbpco1 vbnco1 vbno1 bias

xotao1 vdd 0 sumno1 sumpo1 outpo1 outno1 cmfbo1 vcmo1 vbpo1 vbpco1 vbnco1 vbno1 on onb off offb 0 vdd ota

xfixo1 outpo1 outno1 sumno1 sumpo1 cmfbo1 vcmo1 vcmio1 vbno1 dc_fixture
* common-mode drive, 1 A in all
iinjpo1 0 outpo1 dc 0 ac 0.5
iinjno1 0 outno1 dc 0 ac 0.5

* the modulator's network in P1, Cs1 on vrefp
xneto1 vdd 0 sumpo1 sumno1 outpo1 outno1 vcmo1 vcmo1 vrefpo1 vrefno1 vcmo1 vcmio1
+ on onb on onb off offb off offb off offb off offb on onb off offb addpo1 addno1
+ on off off offb sc_network
xneto1_wiring 0 sumpo1 sumno1 outpo1 outno1 node_wiring

* DC paths for the plates that float in P1, open at every frequency measured
rfl_f2ipo1 xneto1.f2ip vcmio1 1G
rfl_f2opo1 xneto1.f2op vcmo1 1G
rfl_a0po1 xneto1.a0p vcmo1 1G
rfl_a2po1 xneto1.a2p vcmo1 1G
rfl_f2ino1 xneto1.f2in vcmio1 1G
rfl_f2ono1 xneto1.f2on vcmo1 1G
rfl_a0no1 xneto1.a0n vcmo1 1G
rfl_a2no1 xneto1.a2n vcmo1 1G

*** copy d2: integrator 2 in P2, cmfb driven

* own references and bias, so that the copies cannot couple through them
vcm_srcd2 vcm_srcd2 0 {vdd/2}
rcmd2 vcm_srcd2 vcmd2 500
vcmi_srcd2 vcmi_srcd2 0 0.5
rcmid2 vcmi_srcd2 vcmid2 500
vrefp_srcd2 vrefp_srcd2 0 {vdd/2+0.2}
rrefpd2 vrefp_srcd2 vrefpd2 500
vrefn_srcd2 vrefn_srcd2 0 {vdd/2-0.2}
rrefnd2 vrefn_srcd2 vrefnd2 500
irefd2 vdd ibiasd2 1u
xbiasd2 vdd 0 ibiasd2 vbpd2 vbpcd2 vbncd2 vbnd2 bias

xotad2 vdd 0 sumnd2 sumpd2 outpd2 outnd2 cmfbd2 vcmd2 vbpd2 vbpcd2 vbncd2 vbnd2 off offb on onb 0 vdd ota

* the CMFB fixture is direct here and carries the drive
xfixd2 outpd2 outnd2 sumnd2 sumpd2 cmfbd2 vcmd2 vcmid2 vbnd2 dc_fixture_cm_drive

* the modulator's network in P2
xnetd2 vdd 0 sumpd2 sumnd2 outpd2 outnd2 vcmd2 vcmd2 vrefpd2 vrefnd2 vcmd2 vcmid2
+ off offb off offb on onb on onb off offb off offb off offb off offb addpd2 addnd2
+ off on on onb sc_network
xnetd2_wiring 0 sumpd2 sumnd2 outpd2 outnd2 node_wiring

* DC paths for the plates that float in P2, open at every frequency measured
rfl_f1ipd2 xnetd2.f1ip vcmid2 1G
rfl_f1opd2 xnetd2.f1op vcmd2 1G
rfl_a1pd2 xnetd2.a1p vcmd2 1G
rfl_f1ind2 xnetd2.f1in vcmid2 1G
rfl_f1ond2 xnetd2.f1on vcmd2 1G
rfl_a1nd2 xnetd2.a1n vcmd2 1G

*** copy o2: integrator 2 in P2, outputs driven

* own references and bias, so that the copies cannot couple through them
vcm_srco2 vcm_srco2 0 {vdd/2}
rcmo2 vcm_srco2 vcmo2 500
vcmi_srco2 vcmi_srco2 0 0.5
rcmio2 vcmi_srco2 vcmio2 500
vrefp_srco2 vrefp_srco2 0 {vdd/2+0.2}
rrefpo2 vrefp_srco2 vrefpo2 500
vrefn_srco2 vrefn_srco2 0 {vdd/2-0.2}
rrefno2 vrefn_srco2 vrefno2 500
irefo2 vdd ibiaso2 1u
xbiaso2 vdd 0 ibiaso2 vbpo2 vbpco2 vbnco2 vbno2 bias

xotao2 vdd 0 sumno2 sumpo2 outpo2 outno2 cmfbo2 vcmo2 vbpo2 vbpco2 vbnco2 vbno2 off offb on onb 0 vdd ota

xfixo2 outpo2 outno2 sumno2 sumpo2 cmfbo2 vcmo2 vcmio2 vbno2 dc_fixture
* common-mode drive, 1 A in all
iinjpo2 0 outpo2 dc 0 ac 0.5
iinjno2 0 outno2 dc 0 ac 0.5

* the modulator's network in P2
xneto2 vdd 0 sumpo2 sumno2 outpo2 outno2 vcmo2 vcmo2 vrefpo2 vrefno2 vcmo2 vcmio2
+ off offb off offb on onb on onb off offb off offb off offb off offb addpo2 addno2
+ off on on onb sc_network
xneto2_wiring 0 sumpo2 sumno2 outpo2 outno2 node_wiring

* DC paths for the plates that float in P2, open at every frequency measured
rfl_f1ipo2 xneto2.f1ip vcmio2 1G
rfl_f1opo2 xneto2.f1op vcmo2 1G
rfl_a1po2 xneto2.a1p vcmo2 1G
rfl_f1ino2 xneto2.f1in vcmio2 1G
rfl_f1ono2 xneto2.f1on vcmo2 1G
rfl_a1no2 xneto2.a1n vcmo2 1G

.control
op
let cm_error_d1_mv = v(xfixd1.cm_error_mv)
let cm_error_o1_mv = v(xfixo1.cm_error_mv)
let cm_error_d2_mv = v(xfixd2.cm_error_mv)
let cm_error_o2_mv = v(xfixo2.cm_error_mv)
let fixture_error_mv = 0
foreach fixture xfixd1 xfixo1 xfixd2 xfixo2
  let fixture_error_mv = fixture_error_mv + abs(v({$fixture}.drop_cm_mv)) + abs(v({$fixture}.drop_p_mv)) + abs(v({$fixture}.drop_n_mv))
end
print cm_error_d1_mv cm_error_o1_mv cm_error_d2_mv cm_error_o2_mv fixture_error_mv
if abs(cm_error_d1_mv) < cm_gate_mv & abs(cm_error_o1_mv) < cm_gate_mv & abs(cm_error_d2_mv) < cm_gate_mv & abs(cm_error_o2_mv) < cm_gate_mv & fixture_error_mv < fixture_gate_mv
  set networks = ( 1 2 )
  .include loop_cm.spice

  echo "cm_ugf_hz = $&cm_ugf_hz_1"
  echo "cm_ugf_p2_hz = $&cm_ugf_hz_2"
  echo "phase_margin_deg = $&cm_margin_deg_1"
  echo "cm_margin_p2_deg = $&cm_margin_deg_2"
  echo "cm_loop_gain_db = $&cm_gain_low_db_1"
end
.endc
.end
