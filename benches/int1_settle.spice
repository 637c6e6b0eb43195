First-integrator settling from the reset state

vdd vdd 0 {vdd}

* timing at tt: P2 ends at t0, then 20 ns of reset, a 2 ns gap and P1, with the bottom-plate
* phases 2 ns late
.param t0=200n
.param p1_short=1918n
.param p1_long={10*p1_short}
.param y_start=0.36
bystart ystart 0 v={y_start}
rystart ystart 0 1meg

*** copy s: P1 of 1.92 us, the real phase

* references through their source impedance
vcm_srcs vcm_srcs 0 {vdd/2}
rcms vcm_srcs vcms 500
vcmi_srcs vcmi_srcs 0 0.5
rcmis vcmi_srcs vcmis 500
vrefp_srcs vrefp_srcs 0 {vdd/2+0.2}
rrefps vrefp_srcs vrefps 500
vrefn_srcs vrefn_srcs 0 {vdd/2-0.2}
rrefns vrefn_srcs vrefns 500
irefs vdd ibiass 1u
xbiass vdd 0 ibiass vbps vbpcs vbncs vbns bias

* phases with 2 ns edges through 1 kOhm into the drivers the modulator uses
* The reset phase also forms the adder sum, which in R1 takes the same slot.
vph2s ph2_srcs 0 pulse({vdd} 0 {t0} 2n 2n 1 2)
vph2ds ph2d_srcs 0 pulse({vdd} 0 {t0+2n} 2n 2n 1 2)
vphrs phr_srcs 0 pulse({vdd} 0 {t0+20n} 2n 2n 1 2)
vph1s ph1_srcs 0 pulse(0 {vdd} {t0+24n} 2n 2n {p1_short} 1)
vph1ds ph1d_srcs 0 pulse(0 {vdd} {t0+26n} 2n 2n {p1_short} 1)
rs_ph1s ph1_srcs ph1_ins 1k
xdrv_ph1s vdd 0 ph1_ins ph1s ph1bs driver wn=2 wp=5
rs_ph1ds ph1d_srcs ph1d_ins 1k
xdrv_ph1ds vdd 0 ph1d_ins ph1ds ph1dbs driver wn=2 wp=5
rs_ph2s ph2_srcs ph2_ins 1k
xdrv_ph2s vdd 0 ph2_ins ph2s ph2bs driver wn=2 wp=5
rs_ph2ds ph2d_srcs ph2d_ins 1k
xdrv_ph2ds vdd 0 ph2d_ins ph2ds ph2dbs driver wn=2 wp=5
rs_phrs phr_srcs phr_ins 1k
xdrv_phrs vdd 0 phr_ins phrs phrbs driver wn=2 wp=5

xotas vdd 0 sumps sumns outps outns cmfbs vcms vbps vbpcs vbncs vbns ph1s ph1bs ph2s ph2bs ota

* start-up fixture, released over the first 10 ns
* It gives the operating point the CMFB's steady state, which a floating cmfb node cannot
* have, and the transient then runs on the switched capacitors alone.
bfixs fixs 0 v=(v(outps)+v(outns))/2-v(vcms)+v(vbns)
bfixis fixs cmfbs i=(v(fixs)-v(cmfbs))*1u*max(0,1-time/10n)

* p side, integrator 1: Cs1 from vrefn in P1, Ci1 from outp
xsw_s1cps vdd 0 t1ps vcmis ph2s ph2bs tgate wn=2 wp=4
xsw_s1tps vdd 0 t1ps sumns ph1s ph1bs tgate wn=2 wp=4
xcs1ps t1ps b1ps sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1ps b1ps 0 25f
ct1ps t1ps 0 5f
xsw_s1ips vdd 0 b1ps vcms ph2ds ph2dbs tgate wn=2 wp=4
xsw_s1dps vdd 0 b1ps vrefns ph1ds ph1dbs tgate wn=2 wp=4
xsw_s1eps vdd 0 b1ps vrefps 0 vdd tgate wn=2 wp=4
xsw_s1fips vdd 0 f1ips sumns ph1s ph1bs tgate wn=4 wp=8
xsw_s1fops vdd 0 f1ops outps ph1s ph1bs tgate wn=4 wp=8
xci1pas f1ips f1ops sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pbs f1ips f1ops sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1ops f1ops 0 50f
* p side, integrator 2: Cs2 samples outp in P1, Ci2 in P2
xsw_s2ips vdd 0 b2ps outps ph1ds ph1dbs tgate wn=1 wp=1
xsw_s2cps vdd 0 t2ps vcmis ph1s ph1bs tgate wn=1 wp=1
xsw_s2mps vdd 0 b2ps vcms ph2ds ph2dbs tgate wn=1 wp=1
xsw_s2tps vdd 0 t2ps sumns ph2s ph2bs tgate wn=1 wp=1
xcs2ps t2ps b2ps sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2ps b2ps 0 6f
xsw_s2fips vdd 0 f2ips sumns ph2s ph2bs tgate wn=4 wp=8
xsw_s2fops vdd 0 f2ops outps ph2s ph2bs tgate wn=4 wp=8
xci2pas f2ips f2ops sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pbs f2ips f2ops sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pcs f2ips f2ops sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pds f2ips f2ops sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2ops f2ops 0 24f
* p side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1ps vdd 0 addps vcms ph1s ph1bs tgate wn=1 wp=1
xsw_at2ps vdd 0 addps vcms ph2s ph2bs tgate wn=1 wp=1
xsw_a1ips vdd 0 a1ps outps ph1ds ph1dbs tgate wn=1 wp=1
xsw_a1sps vdd 0 a1ps vcms phrs phrbs tgate wn=1 wp=4
xca1pas addps a1ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pbs addps a1ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1ps a1ps 0 4f
xsw_a2ips vdd 0 a2ps outps ph2ds ph2dbs tgate wn=1 wp=1
xsw_a2sps vdd 0 a2ps vcms phrs phrbs tgate wn=4 wp=16
xca2pas addps a2ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pbs addps a2ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pcs addps a2ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pds addps a2ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pes addps a2ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pfs addps a2ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pgs addps a2ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2phs addps a2ps sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2ps a2ps 0 14f
caddps addps 0 10f
* p side, reset switches
xsw_rinps vdd 0 sumns vcmis phrs phrbs tgate wn=1 wp=1
xsw_routps vdd 0 outps vcms phrs phrbs tgate wn=4 wp=16
* wire loads, estimated
cw_sumns sumns 0 20f
cw_outps outps 0 30f
.ic v(f1ips)=0.5 v(f1ops)={vdd/2+y_start/2}
* n side, integrator 1: Cs1 from vrefp in P1, Ci1 from outn
xsw_s1cns vdd 0 t1ns vcmis ph2s ph2bs tgate wn=2 wp=4
xsw_s1tns vdd 0 t1ns sumps ph1s ph1bs tgate wn=2 wp=4
xcs1ns t1ns b1ns sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1ns b1ns 0 25f
ct1ns t1ns 0 5f
xsw_s1ins vdd 0 b1ns vcms ph2ds ph2dbs tgate wn=2 wp=4
xsw_s1dns vdd 0 b1ns vrefps ph1ds ph1dbs tgate wn=2 wp=4
xsw_s1ens vdd 0 b1ns vrefns 0 vdd tgate wn=2 wp=4
xsw_s1fins vdd 0 f1ins sumps ph1s ph1bs tgate wn=4 wp=8
xsw_s1fons vdd 0 f1ons outns ph1s ph1bs tgate wn=4 wp=8
xci1nas f1ins f1ons sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1nbs f1ins f1ons sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1ons f1ons 0 50f
* n side, integrator 2: Cs2 samples outn in P1, Ci2 in P2
xsw_s2ins vdd 0 b2ns outns ph1ds ph1dbs tgate wn=1 wp=1
xsw_s2cns vdd 0 t2ns vcmis ph1s ph1bs tgate wn=1 wp=1
xsw_s2mns vdd 0 b2ns vcms ph2ds ph2dbs tgate wn=1 wp=1
xsw_s2tns vdd 0 t2ns sumps ph2s ph2bs tgate wn=1 wp=1
xcs2ns t2ns b2ns sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2ns b2ns 0 6f
xsw_s2fins vdd 0 f2ins sumps ph2s ph2bs tgate wn=4 wp=8
xsw_s2fons vdd 0 f2ons outns ph2s ph2bs tgate wn=4 wp=8
xci2nas f2ins f2ons sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nbs f2ins f2ons sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2ncs f2ins f2ons sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nds f2ins f2ons sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2ons f2ons 0 24f
* n side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1ns vdd 0 addns vcms ph1s ph1bs tgate wn=1 wp=1
xsw_at2ns vdd 0 addns vcms ph2s ph2bs tgate wn=1 wp=1
xsw_a1ins vdd 0 a1ns outns ph1ds ph1dbs tgate wn=1 wp=1
xsw_a1sns vdd 0 a1ns vcms phrs phrbs tgate wn=1 wp=4
xca1nas addns a1ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nbs addns a1ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1ns a1ns 0 4f
xsw_a2ins vdd 0 a2ns outns ph2ds ph2dbs tgate wn=1 wp=1
xsw_a2sns vdd 0 a2ns vcms phrs phrbs tgate wn=4 wp=16
xca2nas addns a2ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nbs addns a2ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ncs addns a2ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nds addns a2ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nes addns a2ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nfs addns a2ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ngs addns a2ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nhs addns a2ns sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2ns a2ns 0 14f
caddns addns 0 10f
* n side, reset switches
xsw_rinns vdd 0 sumps vcmis phrs phrbs tgate wn=1 wp=1
xsw_routns vdd 0 outns vcms phrs phrbs tgate wn=4 wp=16
* wire loads, estimated
cw_sumps sumps 0 20f
cw_outns outns 0 30f
.ic v(f1ins)=0.5 v(f1ons)={vdd/2-y_start/2}

*** copy l: P1 ten times longer, the settled reference

* references through their source impedance
vcm_srcl vcm_srcl 0 {vdd/2}
rcml vcm_srcl vcml 500
vcmi_srcl vcmi_srcl 0 0.5
rcmil vcmi_srcl vcmil 500
vrefp_srcl vrefp_srcl 0 {vdd/2+0.2}
rrefpl vrefp_srcl vrefpl 500
vrefn_srcl vrefn_srcl 0 {vdd/2-0.2}
rrefnl vrefn_srcl vrefnl 500
irefl vdd ibiasl 1u
xbiasl vdd 0 ibiasl vbpl vbpcl vbncl vbnl bias

* phases with 2 ns edges through 1 kOhm into the drivers the modulator uses
* The reset phase also forms the adder sum, which in R1 takes the same slot.
vph2l ph2_srcl 0 pulse({vdd} 0 {t0} 2n 2n 1 2)
vph2dl ph2d_srcl 0 pulse({vdd} 0 {t0+2n} 2n 2n 1 2)
vphrl phr_srcl 0 pulse({vdd} 0 {t0+20n} 2n 2n 1 2)
vph1l ph1_srcl 0 pulse(0 {vdd} {t0+24n} 2n 2n {p1_long} 1)
vph1dl ph1d_srcl 0 pulse(0 {vdd} {t0+26n} 2n 2n {p1_long} 1)
rs_ph1l ph1_srcl ph1_inl 1k
xdrv_ph1l vdd 0 ph1_inl ph1l ph1bl driver wn=2 wp=5
rs_ph1dl ph1d_srcl ph1d_inl 1k
xdrv_ph1dl vdd 0 ph1d_inl ph1dl ph1dbl driver wn=2 wp=5
rs_ph2l ph2_srcl ph2_inl 1k
xdrv_ph2l vdd 0 ph2_inl ph2l ph2bl driver wn=2 wp=5
rs_ph2dl ph2d_srcl ph2d_inl 1k
xdrv_ph2dl vdd 0 ph2d_inl ph2dl ph2dbl driver wn=2 wp=5
rs_phrl phr_srcl phr_inl 1k
xdrv_phrl vdd 0 phr_inl phrl phrbl driver wn=2 wp=5

xotal vdd 0 sumpl sumnl outpl outnl cmfbl vcml vbpl vbpcl vbncl vbnl ph1l ph1bl ph2l ph2bl ota

* start-up fixture, released over the first 10 ns
* It gives the operating point the CMFB's steady state, which a floating cmfb node cannot
* have, and the transient then runs on the switched capacitors alone.
bfixl fixl 0 v=(v(outpl)+v(outnl))/2-v(vcml)+v(vbnl)
bfixil fixl cmfbl i=(v(fixl)-v(cmfbl))*1u*max(0,1-time/10n)

* p side, integrator 1: Cs1 from vrefn in P1, Ci1 from outp
xsw_s1cpl vdd 0 t1pl vcmil ph2l ph2bl tgate wn=2 wp=4
xsw_s1tpl vdd 0 t1pl sumnl ph1l ph1bl tgate wn=2 wp=4
xcs1pl t1pl b1pl sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1pl b1pl 0 25f
ct1pl t1pl 0 5f
xsw_s1ipl vdd 0 b1pl vcml ph2dl ph2dbl tgate wn=2 wp=4
xsw_s1dpl vdd 0 b1pl vrefnl ph1dl ph1dbl tgate wn=2 wp=4
xsw_s1epl vdd 0 b1pl vrefpl 0 vdd tgate wn=2 wp=4
xsw_s1fipl vdd 0 f1ipl sumnl ph1l ph1bl tgate wn=4 wp=8
xsw_s1fopl vdd 0 f1opl outpl ph1l ph1bl tgate wn=4 wp=8
xci1pal f1ipl f1opl sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pbl f1ipl f1opl sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1opl f1opl 0 50f
* p side, integrator 2: Cs2 samples outp in P1, Ci2 in P2
xsw_s2ipl vdd 0 b2pl outpl ph1dl ph1dbl tgate wn=1 wp=1
xsw_s2cpl vdd 0 t2pl vcmil ph1l ph1bl tgate wn=1 wp=1
xsw_s2mpl vdd 0 b2pl vcml ph2dl ph2dbl tgate wn=1 wp=1
xsw_s2tpl vdd 0 t2pl sumnl ph2l ph2bl tgate wn=1 wp=1
xcs2pl t2pl b2pl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2pl b2pl 0 6f
xsw_s2fipl vdd 0 f2ipl sumnl ph2l ph2bl tgate wn=4 wp=8
xsw_s2fopl vdd 0 f2opl outpl ph2l ph2bl tgate wn=4 wp=8
xci2pal f2ipl f2opl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pbl f2ipl f2opl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pcl f2ipl f2opl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pdl f2ipl f2opl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2opl f2opl 0 24f
* p side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1pl vdd 0 addpl vcml ph1l ph1bl tgate wn=1 wp=1
xsw_at2pl vdd 0 addpl vcml ph2l ph2bl tgate wn=1 wp=1
xsw_a1ipl vdd 0 a1pl outpl ph1dl ph1dbl tgate wn=1 wp=1
xsw_a1spl vdd 0 a1pl vcml phrl phrbl tgate wn=1 wp=4
xca1pal addpl a1pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pbl addpl a1pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1pl a1pl 0 4f
xsw_a2ipl vdd 0 a2pl outpl ph2dl ph2dbl tgate wn=1 wp=1
xsw_a2spl vdd 0 a2pl vcml phrl phrbl tgate wn=4 wp=16
xca2pal addpl a2pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pbl addpl a2pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pcl addpl a2pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pdl addpl a2pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pel addpl a2pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pfl addpl a2pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pgl addpl a2pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2phl addpl a2pl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2pl a2pl 0 14f
caddpl addpl 0 10f
* p side, reset switches
xsw_rinpl vdd 0 sumnl vcmil phrl phrbl tgate wn=1 wp=1
xsw_routpl vdd 0 outpl vcml phrl phrbl tgate wn=4 wp=16
* wire loads, estimated
cw_sumnl sumnl 0 20f
cw_outpl outpl 0 30f
.ic v(f1ipl)=0.5 v(f1opl)={vdd/2+y_start/2}
* n side, integrator 1: Cs1 from vrefp in P1, Ci1 from outn
xsw_s1cnl vdd 0 t1nl vcmil ph2l ph2bl tgate wn=2 wp=4
xsw_s1tnl vdd 0 t1nl sumpl ph1l ph1bl tgate wn=2 wp=4
xcs1nl t1nl b1nl sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1nl b1nl 0 25f
ct1nl t1nl 0 5f
xsw_s1inl vdd 0 b1nl vcml ph2dl ph2dbl tgate wn=2 wp=4
xsw_s1dnl vdd 0 b1nl vrefpl ph1dl ph1dbl tgate wn=2 wp=4
xsw_s1enl vdd 0 b1nl vrefnl 0 vdd tgate wn=2 wp=4
xsw_s1finl vdd 0 f1inl sumpl ph1l ph1bl tgate wn=4 wp=8
xsw_s1fonl vdd 0 f1onl outnl ph1l ph1bl tgate wn=4 wp=8
xci1nal f1inl f1onl sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1nbl f1inl f1onl sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1onl f1onl 0 50f
* n side, integrator 2: Cs2 samples outn in P1, Ci2 in P2
xsw_s2inl vdd 0 b2nl outnl ph1dl ph1dbl tgate wn=1 wp=1
xsw_s2cnl vdd 0 t2nl vcmil ph1l ph1bl tgate wn=1 wp=1
xsw_s2mnl vdd 0 b2nl vcml ph2dl ph2dbl tgate wn=1 wp=1
xsw_s2tnl vdd 0 t2nl sumpl ph2l ph2bl tgate wn=1 wp=1
xcs2nl t2nl b2nl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2nl b2nl 0 6f
xsw_s2finl vdd 0 f2inl sumpl ph2l ph2bl tgate wn=4 wp=8
xsw_s2fonl vdd 0 f2onl outnl ph2l ph2bl tgate wn=4 wp=8
xci2nal f2inl f2onl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nbl f2inl f2onl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2ncl f2inl f2onl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2ndl f2inl f2onl sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2onl f2onl 0 24f
* n side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1nl vdd 0 addnl vcml ph1l ph1bl tgate wn=1 wp=1
xsw_at2nl vdd 0 addnl vcml ph2l ph2bl tgate wn=1 wp=1
xsw_a1inl vdd 0 a1nl outnl ph1dl ph1dbl tgate wn=1 wp=1
xsw_a1snl vdd 0 a1nl vcml phrl phrbl tgate wn=1 wp=4
xca1nal addnl a1nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nbl addnl a1nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1nl a1nl 0 4f
xsw_a2inl vdd 0 a2nl outnl ph2dl ph2dbl tgate wn=1 wp=1
xsw_a2snl vdd 0 a2nl vcml phrl phrbl tgate wn=4 wp=16
xca2nal addnl a2nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nbl addnl a2nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ncl addnl a2nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ndl addnl a2nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nel addnl a2nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nfl addnl a2nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ngl addnl a2nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nhl addnl a2nl sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2nl a2nl 0 14f
caddnl addnl 0 10f
* n side, reset switches
xsw_rinnl vdd 0 sumpl vcmil phrl phrbl tgate wn=1 wp=1
xsw_routnl vdd 0 outnl vcml phrl phrbl tgate wn=4 wp=16
* wire loads, estimated
cw_sumpl sumpl 0 20f
cw_outnl outnl 0 30f
.ic v(f1inl)=0.5 v(f1onl)={vdd/2-y_start/2}

* Settling to 0.05% of 0.2 V needs node voltages good to well under 100 uV.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
tran 0.5n 19.6u 0 2n
let ys = v(outps)-v(outns)
let yl = v(outpl)-v(outnl)
* 1 ns before each P1 ends, at t0 + 26 ns + p1_short and t0 + 26 ns + p1_long
meas tran y_short find ys at=2.143u
meas tran y_long find yl at=19.405u
* Ci1 is two Cs1 units, so y1 gains exactly half the 0.4 V between the references.
meas tran y_start_value find v(ystart) at=1u
let y_ideal = y_start_value + 0.5*0.4
let error_pct = 100*abs(y_short-y_long)/0.2
let static_error_pct = 100*(y_long-y_ideal)/0.2
echo "error_pct = $&error_pct"
echo "static_error_pct = $&static_error_pct"
.endc
.end
