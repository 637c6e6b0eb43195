OTA input-referred noise with the first integrator's load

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

.include "../fixtures.spice"
xfix outp outn inp inn cmfb vcm vcmi vbn dc_fixture

* Test input straight onto the coupling capacitors, with no resistor whose noise would count
* as the OTA's. The negative side follows the positive one through a noiseless source.
vtest srcp vcmi dc 0 ac 1
etest srcn vcmi srcp vcmi -1
ccp srcp inp 10u
ccn srcn inn 10u

* load of P1, as in ota_ac
.include "../../ip/wiring.spice"
xnet vdd 0 sump sumn outp outn vcm vcm vrefp vrefn vcm vcmi
+ ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ph2 ph2b ph2 ph2b ph1 ph1b ph2 ph2b addp addn
+ ph1 ph2 ph2 ph2b sc_network
xnet_wiring 0 sump sumn outp outn node_wiring
rsum_p sump vcmi 1G
rsum_n sumn vcmi 1G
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
let fixture_error_mv = abs(v(xfix.drop_cm_mv)) + abs(v(xfix.drop_p_mv)) + abs(v(xfix.drop_n_mv))
print cm_error_mv fixture_error_mv
if abs(cm_error_mv) < cm_gate_mv & fixture_error_mv < fixture_gate_mv
  * The default sparse solver, because KLU breaks .noise.
  * One summary point, so the noise plot keeps each device's own densities.
  noise v(outp,outn) vtest dec 10 1 1meg 1
  setplot noise1
  set noise_plot = $curplot
  set filetype=ascii
  write noise_devices.raw
  ac dec 10 1 1meg
  let gain = mag(v(outp,outn)/v(inp,inn))
  let output_noise = {$noise_plot}.onoise_spectrum
  set wr_singlescale
  set wr_vecnames
  option numdgt=9
  wrdata noise.data output_noise gain
  let noise_points = length(gain)
  print noise_points
end
.endc
.end
