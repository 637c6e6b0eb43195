Bias output currents into one OTA source unit and one OTA sink unit

* design currents of the units, from the 1 uA reference
* A source unit carries half the reference (two NMOS units in series under xpd). A sink unit
* carries a quarter of its side's 2.5 uA top source and 1.5 uA half tail.
.csparam source_design_ua=0.5
.csparam sink_design_ua=1.0

* supplies, split to read the bias current apart
* The reference comes from the bias's own supply, so bias_supply_ua includes its 1 uA.
vdd vdd 0 {vdd}
vss vss 0 0
vdd_units vdd_units 0 {vdd}
iref vdd ibias 1u

xdut vdd vss ibias vbp vbpc vbnc vbn bias

* PMOS source unit under its cascode, into a node held at mid-supply
xsource source_mid vbp vdd_units vdd_units sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_cas source_out vbpc source_mid vdd_units sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
vsource_out source_out 0 {vdd/2}

* NMOS sink unit under its cascode, from a node held at mid-supply
xsink sink_mid vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsink_cas sink_out vbnc sink_mid vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
vsink_out sink_out 0 {vdd/2}

.control
op
let source_ua = 1e6*i(vsource_out)
let sink_ua = -1e6*i(vsink_out)
let source_error_pct = 100*(source_ua/source_design_ua - 1)
let sink_error_pct = 100*(sink_ua/sink_design_ua - 1)
let sink_to_source_error_pct = 100*(sink_ua/source_ua*source_design_ua/sink_design_ua - 1)
let source_vsd_v = v(vdd_units) - v(source_mid)
let sink_vds_v = v(sink_mid)
let bias_supply_ua = -1e6*i(vdd)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let vbnc_v = v(vbnc)
let vbn_v = v(vbn)
print source_ua source_error_pct sink_ua sink_error_pct sink_to_source_error_pct
print source_vsd_v sink_vds_v bias_supply_ua
print vbp_v vbpc_v vbnc_v vbn_v
.endc
.end
