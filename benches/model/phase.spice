Integrator 1 phase and the reset after it: slew rate and sharing residue

vdd vdd 0 {vdd}

* timing: P2 ends at t0, then the reset slot, a gap and P1 of p1_length, then the next reset
* t_reset is the corner's reset slot, which the bench sets from the delay cells' Liberty delay
* and which must stay under 80 ns for the run to cover it.
.param t0=200n
.param p1_length=1u
.param p1_end={t0+24n+2n+p1_length}
.param y_start=0.36
bystart ystart 0 v={y_start}
rystart ystart 0 1meg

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

* phases with 2 ns edges through 1 kOhm into the drivers the modulator uses
vph2 ph2_src 0 pulse({vdd} 0 {t0} 2n 2n 1 2)
vph2d ph2d_src 0 pulse({vdd} 0 {t0+2n} 2n 2n 1 2)
vphr phr_src 0 pwl(0 {vdd} {t0+20n} {vdd} {t0+22n} 0 {p1_end+2n} 0 {p1_end+4n} {vdd}
+ {p1_end+4n+t_reset} {vdd} {p1_end+6n+t_reset} 0)
vph1 ph1_src 0 pulse(0 {vdd} {t0+24n} 2n 2n {p1_length} 1)
vph1d ph1d_src 0 pulse(0 {vdd} {t0+26n} 2n 2n {p1_length} 1)
* Cs1's top-plate switch to the summing node closes with R1, and Cs1's top plate stays on vcmi
* through R1 and its bottom plate on the input until P1
vph1e ph1e_src 0 pulse(0 {vdd} {t0+4n} 2n 2n {p1_length+20n} 1)
vph2e ph2e_src 0 pulse({vdd} 0 {t0+20n} 2n 2n 1 2)
vph2de ph2de_src 0 pulse({vdd} 0 {t0+24n} 2n 2n 1 2)
rs_ph1e ph1e_src ph1e_in 1k
xdrv_ph1e vdd 0 ph1e_in ph1e ph1eb driver
rs_ph2e ph2e_src ph2e_in 1k
xdrv_ph2e vdd 0 ph2e_in ph2e ph2eb driver
rs_ph2de ph2de_src ph2de_in 1k
xdrv_ph2de vdd 0 ph2de_in ph2de ph2deb driver
rs_ph1 ph1_src ph1_in 1k
xdrv_ph1 vdd 0 ph1_in ph1 ph1b driver
rs_ph1d ph1d_src ph1d_in 1k
xdrv_ph1d vdd 0 ph1d_in ph1d ph1db driver
rs_ph2 ph2_src ph2_in 1k
xdrv_ph2 vdd 0 ph2_in ph2 ph2b driver
rs_ph2d ph2d_src ph2d_in 1k
xdrv_ph2d vdd 0 ph2d_in ph2d ph2db driver
rs_phr phr_src phr_in 1k
xdrv_phr vdd 0 phr_in phr phrb driver

xota vdd 0 sumn sump outp outn cmfb vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b 0 vdd ota

* start-up fixture, released over the first 10 ns, as in int1_settle
bfix fix 0 v=(v(outp)+v(outn))/2-v(vcm)+v(vbn)
bfixi fix cmfb i=(v(fix)-v(cmfb))*1u*max(0,1-time/10n)

* the modulator's network at zero input, Cs1 on vrefn in P1
.include "../../ip/wiring.spice"
xnet vdd 0 sump sumn outp outn vcm vcm vrefp vrefn vcm vcmi
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phr phrb phr phrb 0 vdd ph1d ph1db
+ addp addn ph1e ph2e ph2de ph2deb sc_network
xnet_wiring 0 sump sumn outp outn node_wiring
.ic v(xnet.f1ip)=0.5 v(xnet.f1op)={vdd/2+y_start/2}
.ic v(xnet.f1in)=0.5 v(xnet.f1on)={vdd/2-y_start/2}

.control
tran 0.2n 1340n 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata phase.data v(outp,outn) v(sump,sumn) v(ph1) v(phr)
.endc
.end
