Switch on-resistance, output reset time constant and phase driver edges

* switch and driver sizes
.param wn_rout=4 wp_rout=16
.param wn_rin=1 wp_rin=1
.param wn_fb=4 wp_fb=8
.param wn_samp=2 wp_samp=4
.param wn_drv=2 wp_drv=5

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
xdrv vddd vss phase en enb driver wn={wn_drv} wp={wp_drv}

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

* input reset at vcmi
vrin_a rin_as 0 {vcmi}
rrin_a rin_as rin_a 500
vrin_b rin_bs 0 {vcmi-dv}
rrin_b rin_bs rin_b 500
xrin vdd vss rin_a rin_b en enb tgate wn={wn_rin} wp={wp_rin}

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
xrin2 vdd vss vcmi vcmi en enb tgate wn={wn_rin} wp={wp_rin}
xfb2 vdd vss vload vload en enb tgate wn={wn_fb} wp={wp_fb}
xfb3 vdd vss vload vload en enb tgate wn={wn_fb} wp={wp_fb}
xfb4 vdd vss vload vload en enb tgate wn={wn_fb} wp={wp_fb}
xs4 vdd vss vload vload en enb tgate wn={wn_samp} wp={wp_samp}
xs5 vdd vss vload vload en enb tgate wn={wn_samp} wp={wp_samp}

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

.end
