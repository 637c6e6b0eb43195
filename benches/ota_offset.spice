OTA input-referred offset, one mismatch sample

vdd vdd 0 {vdd}

* references through their source impedance
vcm_src vcm_src 0 {vdd/2}
rcm vcm_src vcm 500
vcmi_src vcmi_src 0 0.5
rcmi vcmi_src vcmi 500
iref vdd ibias 1u

xbias vdd 0 ibias vbp vbpc vbnc vbn bias
xota vdd 0 inp inn outp outn cmfb vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b ota

* phases held static, ph1 high
xdrv1 vdd 0 vdd ph1 ph1b driver
xdrv2 vdd 0 0 ph2 ph2b driver

* DC fixtures as in ota_ac
* Unity feedback through the vcm to vcmi shift leaves the offset across the inputs, within 1/A.
bcm fixcm 0 v=(v(outp)+v(outn))/2-v(vcm)+v(vbn)
lcm fixcm cmfb 1G
bfbp fixp 0 v=v(outp)-v(vcm)+v(vcmi)
bfbn fixn 0 v=v(outn)-v(vcm)+v(vcmi)
lfbp fixp inn 1G
lfbn fixn inp 1G

* load of P1 at DC, Cs2 through its switches
xsw_s2p vdd 0 s2p_bot outp vdd 0 tgate wn=1 wp=1
xsw_s2n vdd 0 s2n_bot outn vdd 0 tgate wn=1 wp=1
xcs2p s2p_top s2p_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2n s2n_top s2n_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsw_s2cp vdd 0 s2p_top vcmi vdd 0 tgate wn=1 wp=1
xsw_s2cn vdd 0 s2n_top vcmi vdd 0 tgate wn=1 wp=1

* start the operating point near its solution, which the high-gain fixtures need
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)=0.5 v(inn)=0.5

.control
op
let cm_error_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
let fixture_error_mv = 1000*(abs(v(fixcm)-v(cmfb))+abs(v(fixp)-v(inn))+abs(v(fixn)-v(inp)))
print cm_error_mv fixture_error_mv
* Mismatch alone moves the output common mode by several mV, so this check only rejects an
* OTA that has left its linear range.
if abs(cm_error_mv) < 50 & fixture_error_mv < 0.01
  * the input that balances the outputs
  let offset_mv = 1000*(v(inp) - v(inn))
  print offset_mv
end
.endc
.end
