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
iref vdd_bias ibias 1u

xbias vdd_bias 0 ibias vbp vbpc vbnc vbn bias
xota vdd_ota 0 inp inn outp outn cmfb vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b ota

* phases held static, ph1 high
xdrv1 vdd 0 vdd ph1 ph1b driver
xdrv2 vdd 0 0 ph2 ph2b driver

* DC fixtures
* The refresh holds vcm - vbn across the CMFB capacitors, and the integrator's feedback
* holds the inputs vcm - vcmi below the outputs. Each is reproduced by a source that senses
* its nodes and drives through 1 GH, a short at DC and open at every frequency measured.
* A 1 TOhm resistor is not used, because it is no larger than the simulator's gmin across each
* junction, and the 2 pA of junction leakage on cmfb at 85 C would drop volts across it.
bcm fixcm 0 v=(v(outp)+v(outn))/2-v(vcm)+v(vbn)
lcm fixcm cmfb 1G
bfbp fixp 0 v=v(outp)-v(vcm)+v(vcmi)
bfbn fixn 0 v=v(outn)-v(vcm)+v(vcmi)
lfbp fixp inn 1G
lfbn fixn inp 1G

* test signal through 1 kOhm a side and a coupling capacitor
vtest_p srcp vcmi dc 0 ac 0.5
vtest_n srcn vcmi dc 0 ac -0.5
rsp srcp cinp 1k
rsn srcn cinn 1k
ccp cinp inp 1n
ccn cinn inn 1n

* load of P1, with the modulator's switches and unit capacitors
* Cs2 and Ca1 sample the outputs, and Ci1 (two Cs1 units) hangs in series with Cs1.
xsw_s2p vdd 0 s2p_bot outp vdd 0 tgate wn=1 wp=1
xsw_s2n vdd 0 s2n_bot outn vdd 0 tgate wn=1 wp=1
xcs2p s2p_top s2p_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2n s2n_top s2n_bot sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xsw_s2cp vdd 0 s2p_top vcmi vdd 0 tgate wn=1 wp=1
xsw_s2cn vdd 0 s2n_top vcmi vdd 0 tgate wn=1 wp=1
xsw_a1p vdd 0 a1p_bot outp vdd 0 tgate wn=1 wp=1
xsw_a1n vdd 0 a1n_bot outn vdd 0 tgate wn=1 wp=1
xca1pa a1p_top a1p_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pb a1p_top a1p_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1na a1n_top a1n_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nb a1n_top a1n_bot sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsw_a1cp vdd 0 a1p_top vcm vdd 0 tgate wn=1 wp=1
xsw_a1cn vdd 0 a1n_top vcm vdd 0 tgate wn=1 wp=1
xsw_i1p vdd 0 i1p_bot outp vdd 0 tgate wn=4 wp=8
xsw_i1n vdd 0 i1n_bot outn vdd 0 tgate wn=4 wp=8
xci1pa sump i1p_bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pb sump i1p_bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1na sumn i1n_bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1nb sumn i1n_bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs1p sump s1p_bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xcs1n sumn s1n_bot sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xsw_s1p vdd 0 s1p_bot vcm vdd 0 tgate wn=2 wp=4
xsw_s1n vdd 0 s1n_bot vcm vdd 0 tgate wn=2 wp=4
* the feedback plates of Ci1 would sit on the OTA inputs, so here they only get a DC path
rsum_p sump vcmi 1G
rsum_n sumn vcmi 1G

* MIM bottom-plate and wire parasitics, estimated
cbot_s2p s2p_bot 0 6f
cbot_s2n s2n_bot 0 6f
cbot_a1p a1p_bot 0 4f
cbot_a1n a1n_bot 0 4f
cbot_i1p i1p_bot 0 50f
cbot_i1n i1n_bot 0 50f
cbot_s1p s1p_bot 0 25f
cbot_s1n s1n_bot 0 25f
cw_outp outp 0 30f
cw_outn outn 0 30f

* start the operating point near its solution, which the high-gain fixtures need
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)=0.5 v(inn)=0.5

.control
op
let cm_error_mv = 1000*((v(outp)+v(outn))/2 - v(vcm))
let tail_vsd_v = v(vdd_ota) - v(xota.tail)
let ota_supply_ua = -1e6*i(vdd_ota)
let bias_supply_ua = -1e6*i(vdd_bias)
let fixture_error_mv = 1000*(abs(v(fixcm)-v(cmfb))+abs(v(fixp)-v(inn))+abs(v(fixn)-v(inp)))
print cm_error_mv fixture_error_mv
if abs(cm_error_mv) < 10 & fixture_error_mv < 0.01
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
