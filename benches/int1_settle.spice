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

.include "../ip/wiring.spice"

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
* Cs1's top-plate switch to the summing node closes with R1, and Cs1's top plate stays on vcmi
* through R1 and its bottom plate on the input until P1
vph1es ph1e_srcs 0 pulse(0 {vdd} {t0+4n} 2n 2n {p1_short+20n} 1)
vph2es ph2e_srcs 0 pulse({vdd} 0 {t0+20n} 2n 2n 1 2)
vph2des ph2de_srcs 0 pulse({vdd} 0 {t0+24n} 2n 2n 1 2)
rs_ph1es ph1e_srcs ph1e_ins 1k
xdrv_ph1es vdd 0 ph1e_ins ph1es ph1ebs driver
rs_ph2es ph2e_srcs ph2e_ins 1k
xdrv_ph2es vdd 0 ph2e_ins ph2es ph2ebs driver
rs_ph2des ph2de_srcs ph2de_ins 1k
xdrv_ph2des vdd 0 ph2de_ins ph2des ph2debs driver
rs_ph1s ph1_srcs ph1_ins 1k
xdrv_ph1s vdd 0 ph1_ins ph1s ph1bs driver
rs_ph1ds ph1d_srcs ph1d_ins 1k
xdrv_ph1ds vdd 0 ph1d_ins ph1ds ph1dbs driver
rs_ph2s ph2_srcs ph2_ins 1k
xdrv_ph2s vdd 0 ph2_ins ph2s ph2bs driver
rs_ph2ds ph2d_srcs ph2d_ins 1k
xdrv_ph2ds vdd 0 ph2d_ins ph2ds ph2dbs driver
rs_phrs phr_srcs phr_ins 1k
xdrv_phrs vdd 0 phr_ins phrs phrbs driver

xotas vdd 0 sumns sumps outps outns cmfbs vcms vbps vbpcs vbncs vbns ph1s ph1bs ph2s ph2bs 0 vdd ota

* start-up fixture, released over the first 10 ns
* It gives the operating point the CMFB's steady state, which a floating cmfb node cannot
* have, and the transient then runs on the switched capacitors alone.
bfixs fixs 0 v=(v(outps)+v(outns))/2-v(vcms)+v(vbns)
bfixis fixs cmfbs i=(v(fixs)-v(cmfbs))*1u*max(0,1-time/10n)

* the modulator's network at zero input, Cs1 on vrefn in P1 and vrefp held off
xnets vdd 0 sumps sumns outps outns vcms vcms vrefps vrefns vcms vcmis
+ ph1s ph1bs ph1ds ph1dbs ph2s ph2bs ph2ds ph2dbs phrs phrbs phrs phrbs 0 vdd ph1ds ph1dbs
+ addps addns ph1es ph2es ph2des ph2debs sc_network
xnets_wiring 0 sumps sumns outps outns node_wiring
.ic v(xnets.f1ip)=0.5 v(xnets.f1op)={vdd/2+y_start/2}
.ic v(xnets.f1in)=0.5 v(xnets.f1on)={vdd/2-y_start/2}

*** copy x: copy s with the chopper in its crossed state

* references through their source impedance
vcm_srcx vcm_srcx 0 {vdd/2}
rcmx vcm_srcx vcmx 500
vcmi_srcx vcmi_srcx 0 0.5
rcmix vcmi_srcx vcmix 500
vrefp_srcx vrefp_srcx 0 {vdd/2+0.2}
rrefpx vrefp_srcx vrefpx 500
vrefn_srcx vrefn_srcx 0 {vdd/2-0.2}
rrefnx vrefn_srcx vrefnx 500
irefx vdd ibiasx 1u
xbiasx vdd 0 ibiasx vbpx vbpcx vbncx vbnx bias

* phases with 2 ns edges through 1 kOhm into the drivers the modulator uses
* The reset phase also forms the adder sum, which in R1 takes the same slot.
vph2x ph2_srcx 0 pulse({vdd} 0 {t0} 2n 2n 1 2)
vph2dx ph2d_srcx 0 pulse({vdd} 0 {t0+2n} 2n 2n 1 2)
vphrx phr_srcx 0 pulse({vdd} 0 {t0+20n} 2n 2n 1 2)
vph1x ph1_srcx 0 pulse(0 {vdd} {t0+24n} 2n 2n {p1_short} 1)
vph1dx ph1d_srcx 0 pulse(0 {vdd} {t0+26n} 2n 2n {p1_short} 1)
vph1ex ph1e_srcx 0 pulse(0 {vdd} {t0+4n} 2n 2n {p1_short+20n} 1)
vph2ex ph2e_srcx 0 pulse({vdd} 0 {t0+20n} 2n 2n 1 2)
vph2dex ph2de_srcx 0 pulse({vdd} 0 {t0+24n} 2n 2n 1 2)
rs_ph1ex ph1e_srcx ph1e_inx 1k
xdrv_ph1ex vdd 0 ph1e_inx ph1ex ph1ebx driver
rs_ph2ex ph2e_srcx ph2e_inx 1k
xdrv_ph2ex vdd 0 ph2e_inx ph2ex ph2ebx driver
rs_ph2dex ph2de_srcx ph2de_inx 1k
xdrv_ph2dex vdd 0 ph2de_inx ph2dex ph2debx driver
rs_ph1x ph1_srcx ph1_inx 1k
xdrv_ph1x vdd 0 ph1_inx ph1x ph1bx driver
rs_ph1dx ph1d_srcx ph1d_inx 1k
xdrv_ph1dx vdd 0 ph1d_inx ph1dx ph1dbx driver
rs_ph2x ph2_srcx ph2_inx 1k
xdrv_ph2x vdd 0 ph2_inx ph2x ph2bx driver
rs_ph2dx ph2d_srcx ph2d_inx 1k
xdrv_ph2dx vdd 0 ph2d_inx ph2dx ph2dbx driver
rs_phrx phr_srcx phr_inx 1k
xdrv_phrx vdd 0 phr_inx phrx phrbx driver

xotax vdd 0 sumnx sumpx outpx outnx cmfbx vcmx vbpx vbpcx vbncx vbnx ph1x ph1bx ph2x ph2bx vdd 0 ota

* start-up fixture, released over the first 10 ns
* It gives the operating point the CMFB's steady state, which a floating cmfb node cannot
* have, and the transient then runs on the switched capacitors alone.
bfixx fixx 0 v=(v(outpx)+v(outnx))/2-v(vcmx)+v(vbnx)
bfixix fixx cmfbx i=(v(fixx)-v(cmfbx))*1u*max(0,1-time/10n)

* the modulator's network at zero input, Cs1 on vrefn in P1 and vrefp held off
xnetx vdd 0 sumpx sumnx outpx outnx vcmx vcmx vrefpx vrefnx vcmx vcmix
+ ph1x ph1bx ph1dx ph1dbx ph2x ph2bx ph2dx ph2dbx phrx phrbx phrx phrbx 0 vdd ph1dx ph1dbx
+ addpx addnx ph1ex ph2ex ph2dex ph2debx sc_network
xnetx_wiring 0 sumpx sumnx outpx outnx node_wiring
.ic v(xnetx.f1ip)=0.5 v(xnetx.f1op)={vdd/2+y_start/2}
.ic v(xnetx.f1in)=0.5 v(xnetx.f1on)={vdd/2-y_start/2}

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
vph1el ph1e_srcl 0 pulse(0 {vdd} {t0+4n} 2n 2n {p1_long+20n} 1)
vph2el ph2e_srcl 0 pulse({vdd} 0 {t0+20n} 2n 2n 1 2)
vph2del ph2de_srcl 0 pulse({vdd} 0 {t0+24n} 2n 2n 1 2)
rs_ph1el ph1e_srcl ph1e_inl 1k
xdrv_ph1el vdd 0 ph1e_inl ph1el ph1ebl driver
rs_ph2el ph2e_srcl ph2e_inl 1k
xdrv_ph2el vdd 0 ph2e_inl ph2el ph2ebl driver
rs_ph2del ph2de_srcl ph2de_inl 1k
xdrv_ph2del vdd 0 ph2de_inl ph2del ph2debl driver
rs_ph1l ph1_srcl ph1_inl 1k
xdrv_ph1l vdd 0 ph1_inl ph1l ph1bl driver
rs_ph1dl ph1d_srcl ph1d_inl 1k
xdrv_ph1dl vdd 0 ph1d_inl ph1dl ph1dbl driver
rs_ph2l ph2_srcl ph2_inl 1k
xdrv_ph2l vdd 0 ph2_inl ph2l ph2bl driver
rs_ph2dl ph2d_srcl ph2d_inl 1k
xdrv_ph2dl vdd 0 ph2d_inl ph2dl ph2dbl driver
rs_phrl phr_srcl phr_inl 1k
xdrv_phrl vdd 0 phr_inl phrl phrbl driver

xotal vdd 0 sumnl sumpl outpl outnl cmfbl vcml vbpl vbpcl vbncl vbnl ph1l ph1bl ph2l ph2bl 0 vdd ota

* start-up fixture, released over the first 10 ns
* It gives the operating point the CMFB's steady state, which a floating cmfb node cannot
* have, and the transient then runs on the switched capacitors alone.
bfixl fixl 0 v=(v(outpl)+v(outnl))/2-v(vcml)+v(vbnl)
bfixil fixl cmfbl i=(v(fixl)-v(cmfbl))*1u*max(0,1-time/10n)

* the modulator's network at zero input, Cs1 on vrefn in P1 and vrefp held off
xnetl vdd 0 sumpl sumnl outpl outnl vcml vcml vrefpl vrefnl vcml vcmil
+ ph1l ph1bl ph1dl ph1dbl ph2l ph2bl ph2dl ph2dbl phrl phrbl phrl phrbl 0 vdd ph1dl ph1dbl
+ addpl addnl ph1el ph2el ph2del ph2debl sc_network
xnetl_wiring 0 sumpl sumnl outpl outnl node_wiring
.ic v(xnetl.f1ip)=0.5 v(xnetl.f1op)={vdd/2+y_start/2}
.ic v(xnetl.f1in)=0.5 v(xnetl.f1on)={vdd/2-y_start/2}

* Settling to 0.05% of 0.2 V needs node voltages good to well under 100 uV.
.option reltol=1e-5 vntol=1e-8 abstol=1e-14

.control
tran 0.5n 19.6u 0 2n
let ys = v(outps)-v(outns)
let yl = v(outpl)-v(outnl)
let yx = v(outpx)-v(outnx)
* 1 ns before each P1 ends, at t0 + 26 ns + p1_short and t0 + 26 ns + p1_long
meas tran y_short find ys at=2.143u
meas tran y_long find yl at=19.405u
meas tran y_crossed find yx at=2.143u
* Ci1 is two Cs1 units, so y1 gains exactly half the 0.4 V between the references.
meas tran y_start_value find v(ystart) at=1u
let y_ideal = y_start_value + 0.5*0.4
let error_pct = 100*abs(y_short-y_long)/0.2
let static_error_pct = 100*(y_long-y_ideal)/0.2
echo "error_pct = $&error_pct"
echo "static_error_pct = $&static_error_pct"
* The crossed chopper must leave the integrator's polarity and step as they are.
let chop_step_error_pct = 100*abs(y_crossed-y_short)/0.2
echo "chop_step_error_pct = $&chop_step_error_pct"
.endc
.end
