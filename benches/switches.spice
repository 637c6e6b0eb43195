Switch on-resistance and time constants, output reset and phase driver edges

* switch and driver sizes
.param wn_rout=4 wp_rout=16
.param wn_rin=0.5
.param wn_fb=4 wp_fb=8
.param wn_samp=2 wp_samp=4

.param vcm={vdd/2} vcmi=0.5 dv=0.02

vdd vdd 0 {vdd}
vss vss 0 0
* own supply, to see the driver's current alone
vddd vddd 0 {vdd}

* references through 500 Ohm
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 500
vload vload_src 0 {vcm}
rload vload_src vload 500
vcmi vcmi_src 0 {vcmi}
rcmi vcmi_src vcmi 500

* one phase from the logic, 2 ns edges
vph phase_src 0 pulse(0 {vdd} 10n 2n 2n 50n 200n)
rph phase_src phase 1k
xdrv vddd vss phase en enb driver

* phase wiring across the modulator, estimate
cwen en vss 50f
cwenb enb vss 50f

* OTA output nodes, 0.5 pF each, reset from opposite sides of vcm
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ic v(outp)={vcm+0.35} v(outn)={vcm-0.35}
xrop vdd vss outp vcm en enb tgate wn={wn_rout} wp={wp_rout}
xron vdd vss outn vcm en enb tgate wn={wn_rout} wp={wp_rout}

* on-resistance probes, fed from both ends through 500 Ohm

* output reset at vcm
vrout_a rout_as 0 {vcm}
rrout_a rout_as rout_a 500
vrout_b rout_bs 0 {vcm-dv}
rrout_b rout_bs rout_b 500
xrout vdd vss rout_a rout_b en enb tgate wn={wn_rout} wp={wp_rout}

* input reset at vcmi, an NMOS alone as in the network
vrin_a rin_as 0 {vcmi}
rrin_a rin_as rin_a 500
vrin_b rin_bs 0 {vcmi-dv}
rrin_b rin_bs rin_b 500
xrin rin_a en rin_b vss sky130_fd_pr__nfet_01v8 w={wn_rin} l=0.15 ad={0.29*wn_rin} as={0.29*wn_rin}
+ pd={2*wn_rin+0.58} ps={2*wn_rin+0.58}

* integrator feedback at vcm
vfb_a fb_as 0 {vcm}
rfb_a fb_as fb_a 500
vfb_b fb_bs 0 {vcm-dv}
rfb_b fb_bs fb_b 500
xfb vdd vss fb_a fb_b en enb tgate wn={wn_fb} wp={wp_fb}

* sampling and DAC at vrefp, vcm and vrefn
vshi_a shi_as 0 {vcm+0.2}
rshi_a shi_as shi_a 500
vshi_b shi_bs 0 {vcm+0.2-dv}
rshi_b shi_bs shi_b 500
xshi vdd vss shi_a shi_b en enb tgate wn={wn_samp} wp={wp_samp}

vsmid_a smid_as 0 {vcm}
rsmid_a smid_as smid_a 500
vsmid_b smid_bs 0 {vcm-dv}
rsmid_b smid_bs smid_b 500
xsmid vdd vss smid_a smid_b en enb tgate wn={wn_samp} wp={wp_samp}

vslo_a slo_as 0 {vcm-0.2}
rslo_a slo_as slo_a 500
vslo_b slo_bs 0 {vcm-0.2-dv}
rslo_b slo_bs slo_b 500
xslo vdd vss slo_a slo_b en enb tgate wn={wn_samp} wp={wp_samp}

* rest of the phase load, fourteen gates in all
* The idle gates sit on their own vcm copy, so their channel charge does not move the reset target.
xrin2 vcmi en vcmi vss sky130_fd_pr__nfet_01v8 w={wn_rin} l=0.15 ad={0.29*wn_rin} as={0.29*wn_rin}
+ pd={2*wn_rin+0.58} ps={2*wn_rin+0.58}
xfb2 vdd vss vload vload en enb tgate wn={wn_fb} wp={wp_fb}
xfb3 vdd vss vload vload en enb tgate wn={wn_fb} wp={wp_fb}
xfb4 vdd vss vload vload en enb tgate wn={wn_fb} wp={wp_fb}
xs4 vdd vss vload vload en enb tgate wn={wn_samp} wp={wp_samp}
xs5 vdd vss vload vload en enb tgate wn={wn_samp} wp={wp_samp}

* sampling time constants, each switch size on the largest capacitor it charges
* The switches stay on, and the control section steps the common level through the
* range of the modulator's signals and references and reads each time constant from an
* AC analysis there.
.csparam vcm_level={vcm}
vlevel level 0 dc {vcm} ac 1
vsample sample_src 0 {vdd}
rsample sample_src sample 1k
xdrvs vdd vss sample ens enbs driver

* wn=1 wp=1 on Ca2, which it samples from outp
rc_n1_p1 level c_n1_p1_ref 500
xs_n1_p1 vdd vss c_n1_p1 c_n1_p1_ref ens enbs tgate wn=1 wp=1
xc_n1_p1a c_n1_p1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n1_p1b c_n1_p1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n1_p1c c_n1_p1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n1_p1d c_n1_p1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n1_p1e c_n1_p1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n1_p1f c_n1_p1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n1_p1g c_n1_p1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n1_p1h c_n1_p1 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cb_n1_p1 c_n1_p1 vss 14f

* wn=0.5 wp=1 on a CMFB refresh capacitor
rc_n05_p1 level c_n05_p1_ref 500
xs_n05_p1 vdd vss c_n05_p1 c_n05_p1_ref ens enbs tgate wn=0.5 wp=1
xc_n05_p1 c_n05_p1 vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
cb_n05_p1 c_n05_p1 vss 2.2f

* wn=0.5 wp=2 on Ca0, which it takes to vcm in the sum slot
rc_n05_p2 level c_n05_p2_ref 500
xs_n05_p2 vdd vss c_n05_p2 c_n05_p2_ref ens enbs tgate wn=0.5 wp=2
xc_n05_p2 c_n05_p2 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cb_n05_p2 c_n05_p2 vss 2f

* wn=1 wp=4 on Ca1, which it takes to vcm in the sum slot
rc_n1_p4 level c_n1_p4_ref 500
xs_n1_p4 vdd vss c_n1_p4 c_n1_p4_ref ens enbs tgate wn=1 wp=4
xc_n1_p4a c_n1_p4 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n1_p4b c_n1_p4 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cb_n1_p4 c_n1_p4 vss 4f

* wn=2 wp=4 on Cs1, which it samples from the input or a reference
rc_n2_p4 level c_n2_p4_ref 500
xs_n2_p4 vdd vss c_n2_p4 c_n2_p4_ref ens enbs tgate wn=2 wp=4
xc_n2_p4 c_n2_p4 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
cb_n2_p4 c_n2_p4 vss 25f

* wn=4 wp=8 on Ci1, which it joins to outp
rc_n4_p8 level c_n4_p8_ref 500
xs_n4_p8 vdd vss c_n4_p8 c_n4_p8_ref ens enbs tgate wn=4 wp=8
xc_n4_p8a c_n4_p8 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xc_n4_p8b c_n4_p8 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
cb_n4_p8 c_n4_p8 vss 50f

* wn=4 wp=16 on Ca2, which it takes to vcm in the sum slot
rc_n4_p16 level c_n4_p16_ref 500
xs_n4_p16 vdd vss c_n4_p16 c_n4_p16_ref ens enbs tgate wn=4 wp=16
xc_n4_p16a c_n4_p16 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n4_p16b c_n4_p16 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n4_p16c c_n4_p16 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n4_p16d c_n4_p16 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n4_p16e c_n4_p16 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n4_p16f c_n4_p16 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n4_p16g c_n4_p16 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc_n4_p16h c_n4_p16 vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cb_n4_p16 c_n4_p16 vss 14f

* The NMOS switches on the summing-node side sit at vcmi. The largest DAC step, 0.4 V on Cs1's
* bottom plate, lifts a summing node by 0.4 Cs1/(Cs1 + Ci1 + Cp), about 0.13 V, before the OTA
* pulls it back, so their level runs from vcmi - 0.15 V to vcmi + 0.15 V.
.csparam vcmi_level={vcmi}
vleveli leveli 0 dc {vcmi} ac 1

* NMOS w=2 on Ci1, which it joins to the summing node
rc_nn2_ci1 leveli c_nn2_ci1_ref 500
xs_nn2_ci1 c_nn2_ci1 ens c_nn2_ci1_ref vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_nn2_ci1a c_nn2_ci1 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xc_nn2_ci1b c_nn2_ci1 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
cb_nn2_ci1 c_nn2_ci1 vss 50f

* NMOS w=1 on Cs1, whose top plate it holds at vcmi or joins to the summing node
rc_nn1_cs1 leveli c_nn1_cs1_ref 500
xs_nn1_cs1 c_nn1_cs1 ens c_nn1_cs1_ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_nn1_cs1 c_nn1_cs1 vss sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
cb_nn1_cs1 c_nn1_cs1 vss 25f

* NMOS w=0.5, the input reset, on the summing node's 0.3 pF
rc_nn05_sum leveli c_nn05_sum_ref 500
xs_nn05_sum c_nn05_sum ens c_nn05_sum_ref vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cc_nn05_sum c_nn05_sum vss 300f

.tran 0.01n 90n

* on-resistance with the switches closed
.meas tran ron_reset_out_ohm find par('(v(rout_a)-v(rout_b))/abs(i(vrout_b))') at=50n
.meas tran ron_reset_in_ohm find par('(v(rin_a)-v(rin_b))/abs(i(vrin_b))') at=50n
.meas tran ron_feedback_ohm find par('(v(fb_a)-v(fb_b))/abs(i(vfb_b))') at=50n
.meas tran ron_sample_vrefp find par('(v(shi_a)-v(shi_b))/abs(i(vshi_b))') at=50n
.meas tran ron_sample_vcm find par('(v(smid_a)-v(smid_b))/abs(i(vsmid_b))') at=50n
.meas tran ron_sample_vrefn find par('(v(slo_a)-v(slo_b))/abs(i(vslo_b))') at=50n
.meas tran ron_sample_ohm param='max(max(ron_sample_vrefp, ron_sample_vcm), ron_sample_vrefn)'

* output reset time constant, from 10% to 1% of the differential step
.meas tran tail_diff trig par('v(outp)-v(outn)') val=0.07 fall=1 targ par('v(outp)-v(outn)') val=0.007 fall=1
.meas tran tau_reset_out_ns param='tail_diff/log(10)*1e9'

* common mode step left on the outputs when the reset opens
.meas tran reset_release_mv find par('((v(outp)+v(outn))/2-vcm)*1e3') at=75n

* driver edges, 10 to 90%
.meas tran en_rise trig v(en) val={0.1*vdd} rise=1 targ v(en) val={0.9*vdd} rise=1
.meas tran en_fall trig v(en) val={0.9*vdd} fall=1 targ v(en) val={0.1*vdd} fall=1
.meas tran enb_fall trig v(enb) val={0.9*vdd} fall=1 targ v(enb) val={0.1*vdd} fall=1
.meas tran enb_rise trig v(enb) val={0.1*vdd} rise=1 targ v(enb) val={0.9*vdd} rise=1
.meas tran driver_edge_ns param='max(max(en_rise, en_fall), max(enb_rise, enb_fall))*1e9'

* driver delay from its input
.meas tran delay_en_rise trig v(phase) val={vdd/2} rise=1 targ v(en) val={vdd/2} rise=1
.meas tran delay_en_fall trig v(phase) val={vdd/2} fall=1 targ v(en) val={vdd/2} fall=1
.meas tran delay_enb_fall trig v(phase) val={vdd/2} rise=1 targ v(enb) val={vdd/2} fall=1
.meas tran delay_enb_rise trig v(phase) val={vdd/2} fall=1 targ v(enb) val={vdd/2} rise=1
.meas tran driver_delay_ns param='max(max(delay_en_rise, delay_en_fall), max(delay_enb_fall, delay_enb_rise))*1e9'

* driver supply charge for one on and off cycle, and its idle current
.meas tran driver_charge_pc integ par('-i(vddd)*1e12') from=5n to=90n
.meas tran idle_high avg par('-i(vddd)') from=40n to=55n
.meas tran idle_low avg par('-i(vddd)') from=75n to=90n
.meas tran driver_idle_na param='max(idle_high, idle_low)*1e9'

.control
* sampling time constants from vcm - 0.2 V to vcm + 0.2 V in 12.5 mV steps, in ns
* Each is the largest over the levels, and the variables keep it from one AC plot to the next.
set tau_n1_p1 = 0
set tau_n05_p1 = 0
set tau_n05_p2 = 0
set tau_n1_p4 = 0
set tau_n2_p4 = 0
set tau_n4_p8 = 0
set tau_n4_p16 = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
  let level = vcm_level - 0.2 + 0.0125*$step
  alter vlevel dc = $&level
  ac lin 1 100k 100k
  let tau = real(1e9*imag(1/v(c_n1_p1))/(2*pi*frequency))
  if tau gt $tau_n1_p1
    set tau_n1_p1 = "$&tau"
  end
  let tau = real(1e9*imag(1/v(c_n05_p1))/(2*pi*frequency))
  if tau gt $tau_n05_p1
    set tau_n05_p1 = "$&tau"
  end
  let tau = real(1e9*imag(1/v(c_n05_p2))/(2*pi*frequency))
  if tau gt $tau_n05_p2
    set tau_n05_p2 = "$&tau"
  end
  let tau = real(1e9*imag(1/v(c_n1_p4))/(2*pi*frequency))
  if tau gt $tau_n1_p4
    set tau_n1_p4 = "$&tau"
  end
  let tau = real(1e9*imag(1/v(c_n2_p4))/(2*pi*frequency))
  if tau gt $tau_n2_p4
    set tau_n2_p4 = "$&tau"
  end
  let tau = real(1e9*imag(1/v(c_n4_p8))/(2*pi*frequency))
  if tau gt $tau_n4_p8
    set tau_n4_p8 = "$&tau"
  end
  let tau = real(1e9*imag(1/v(c_n4_p16))/(2*pi*frequency))
  if tau gt $tau_n4_p16
    set tau_n4_p16 = "$&tau"
  end
end
alter vlevel dc = $&vcm_level

* the summing-node NMOS switches over vcmi +- 0.15 V; the input reset's time constant is printed
* beside the output reset's and is not a sampling time constant
set tau_nn2_ci1 = 0
set tau_nn1_cs1 = 0
set tau_nn05_sum = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
  let level = vcmi_level - 0.15 + 0.0125*$step
  alter vleveli dc = $&level
  ac lin 1 100k 100k
  let tau = real(1e9*imag(1/v(c_nn2_ci1))/(2*pi*frequency))
  if tau gt $tau_nn2_ci1
    set tau_nn2_ci1 = "$&tau"
  end
  let tau = real(1e9*imag(1/v(c_nn1_cs1))/(2*pi*frequency))
  if tau gt $tau_nn1_cs1
    set tau_nn1_cs1 = "$&tau"
  end
  let tau = real(1e9*imag(1/v(c_nn05_sum))/(2*pi*frequency))
  if tau gt $tau_nn05_sum
    set tau_nn05_sum = "$&tau"
  end
end
alter vleveli dc = $&vcmi_level
echo "tau_reset_in_ns = $tau_nn05_sum"

set tau_sample_max = 0
echo "tau_n1_p1_ns = $tau_n1_p1"
if $tau_n1_p1 gt $tau_sample_max
  set tau_sample_max = $tau_n1_p1
end
echo "tau_n05_p1_ns = $tau_n05_p1"
if $tau_n05_p1 gt $tau_sample_max
  set tau_sample_max = $tau_n05_p1
end
echo "tau_n05_p2_ns = $tau_n05_p2"
if $tau_n05_p2 gt $tau_sample_max
  set tau_sample_max = $tau_n05_p2
end
echo "tau_n1_p4_ns = $tau_n1_p4"
if $tau_n1_p4 gt $tau_sample_max
  set tau_sample_max = $tau_n1_p4
end
echo "tau_n2_p4_ns = $tau_n2_p4"
if $tau_n2_p4 gt $tau_sample_max
  set tau_sample_max = $tau_n2_p4
end
echo "tau_n4_p8_ns = $tau_n4_p8"
if $tau_n4_p8 gt $tau_sample_max
  set tau_sample_max = $tau_n4_p8
end
echo "tau_n4_p16_ns = $tau_n4_p16"
if $tau_n4_p16 gt $tau_sample_max
  set tau_sample_max = $tau_n4_p16
end
echo "tau_nn2_ci1_ns = $tau_nn2_ci1"
if $tau_nn2_ci1 gt $tau_sample_max
  set tau_sample_max = $tau_nn2_ci1
end
echo "tau_nn1_cs1_ns = $tau_nn1_cs1"
if $tau_nn1_cs1 gt $tau_sample_max
  set tau_sample_max = $tau_nn1_cs1
end
echo "tau_sample_max_ns = $tau_sample_max"
.endc
.end
