OTA input-referred offset, one mismatch sample

vdd vdd 0 {vdd}

* references through their source impedance
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 500
vcmi_src vcmi_src 0 0.5
rcmi vcmi_src vcmi 500
vrefp_src vrefp_src 0 {vdd/2+0.2}
rrefp vrefp_src vrefp 500
vrefn_src vrefn_src 0 {vdd/2-0.2}
rrefn vrefn_src vrefn 500
iref vdd ibias 1u

xbias vdd 0 ibias vbp vbpc vbnc vbn bias
xota vdd 0 inp inn outp outn cmfb vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b 0 vdd ota

* phases held static, ph1 high
xdrv1 vdd 0 vdd ph1 ph1b driver
xdrv2 vdd 0 0 ph2 ph2b driver

* DC fixtures
* Unity feedback through the vcm to vcmi shift leaves the offset across the inputs, within 1/A.
.include "fixtures.spice"
xfix outp outn inp inn cmfb vcm vcmi vbn dc_fixture

* load of P1, the modulator's network with its summing nodes apart, as in ota_ac
.include "../ip/wiring.spice"
xnet vdd 0 sump sumn outp outn vcm vcm vrefp vrefn vcm vcmi
+ ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ph2 ph2b ph2 ph2b ph1 ph1b ph2 ph2b addp addn
+ ph1 ph2 ph2 ph2b sc_network
xnet_wiring 0 sump sumn outp outn node_wiring
rsum_p sump vcmi 1G
rsum_n sumn vcmi 1G

* DC paths for the plates that float in P1, as in ota_ac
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
let cm_error_abs_mv = abs(cm_error_mv)
let fixture_error_mv = 0
foreach fixture xfix
  let fixture_error_mv = fixture_error_mv + abs(v({$fixture}.drop_cm_mv)) + abs(v({$fixture}.drop_p_mv)) + abs(v({$fixture}.drop_n_mv))
end
print cm_error_mv cm_error_abs_mv fixture_error_mv
* Mismatch alone moves the output common mode by several mV, so this gate, five times the
* usual one, only rejects an OTA that has left its linear range.
if cm_error_abs_mv < 5*cm_gate_mv & fixture_error_mv < fixture_gate_mv
  * the input that balances the outputs
  let offset_mv = 1000*(v(inp) - v(inn))
  print offset_mv
end
.endc
.end
