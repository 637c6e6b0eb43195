OTA open-loop gain with the first integrator's load

* supplies, split to read the OTA and bias currents apart
vdd vdd 0 {vdd}
vdd_ota vdd_ota 0 {vdd}
vdd_bias vdd_bias 0 {vdd}

* references through their source impedance
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 500
vcmi_src vcmi_src 0 0.5
rcmi vcmi_src vcmi 500
vrefp_src vrefp_src 0 {vdd/2+0.2}
rrefp vrefp_src vrefp 500
vrefn_src vrefn_src 0 {vdd/2-0.2}
rrefn vrefn_src vrefn 500
iref vdd_bias ibias 1u

xbias vdd_bias 0 ibias vbp vbpc vbnc vbn bias
xota vdd_ota 0 inp inn outp outn cmfb vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b 0 vdd_ota ota

* phases held static, ph1 high
xdrv1 vdd 0 vdd ph1 ph1b driver
xdrv2 vdd 0 0 ph2 ph2b driver

* DC fixtures
.include "fixtures.spice"
xfix outp outn inp inn cmfb vcm vcmi vbn dc_fixture

* test signal through 1 kOhm a side and a coupling capacitor
vtest_p srcp vcmi dc 0 ac 0.5
vtest_n srcn vcmi dc 0 ac -0.5
rsp srcp cinp 1k
rsn srcn cinn 1k
ccp cinp inp 1n
ccn cinn inn 1n

* load of P1, the modulator's network with Cs1 on vrefp
* Its summing nodes stay apart from the OTA inputs, so Ci1 hangs in series with Cs1 and the
* summing nodes only get a DC path.
.include "../ip/wiring.spice"
xnet vdd 0 sump sumn outp outn vcm vcm vrefp vrefn vcm vcmi
+ ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ph2 ph2b ph2 ph2b ph1 ph1b ph2 ph2b addp addn
+ ph1 ph2 ph2 ph2b sc_network
xnet_wiring 0 sump sumn outp outn node_wiring
rsum_p sump vcmi 1G
rsum_n sumn vcmi 1G

* DC paths for the plates that float in P1, open at every frequency measured
* A name such as xnet.f2ip joins the node f2ip inside that instance, so these names
* must follow the network's.
rfl_f2ip xnet.f2ip vcmi 1G
rfl_f2op xnet.f2op vcm 1G
rfl_a0p xnet.a0p vcm 1G
rfl_a2p xnet.a2p vcm 1G
rfl_f2in xnet.f2in vcmi 1G
rfl_f2on xnet.f2on vcm 1G
rfl_a0n xnet.a0n vcm 1G
rfl_a2n xnet.a2n vcm 1G

.control
op
let cm_error_mv = v(xfix.cm_error_mv)
let fixture_error_mv = 0
foreach fixture xfix
  let fixture_error_mv = fixture_error_mv + abs(v({$fixture}.drop_cm_mv)) + abs(v({$fixture}.drop_p_mv)) + abs(v({$fixture}.drop_n_mv))
end
let tail_vsd_v = v(vdd_ota) - v(xota.tail)
let ota_supply_ua = -1e6*i(vdd_ota)
let bias_supply_ua = -1e6*i(vdd_bias)
print cm_error_mv fixture_error_mv
if abs(cm_error_mv) < cm_gate_mv & fixture_error_mv < fixture_gate_mv
  print tail_vsd_v ota_supply_ua bias_supply_ua
  ac dec 20 1 100meg
  let gain = v(outp,outn)/v(inp,inn)
  let gain_db = db(gain)
  let dc_gain_db = gain_db[0]
  print dc_gain_db
  meas ac ugf_hz when gain_db=0
end
.endc
.end
