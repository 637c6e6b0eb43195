OTA input node and adder sum node capacitance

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
xota vdd 0 sumn sump outp outn cmfb vcm vbp vbpc vbnc vbn off offb off offb 0 vdd ota

* static phases: every switch open except the adder's sum switches
xdrvon vdd 0 vdd on onb driver
xdrvoff vdd 0 0 off offb driver

.include "../fixtures.spice"
xfix outp outn sumn sump cmfb vcm vcmi vbn dc_fixture

.include "../../ip/wiring.spice"
xnet vdd 0 sump sumn outp outn vcm vcm vrefp vrefn vcm vcmi
+ off offb off offb off offb off offb off offb on onb off offb off offb addp addn
+ off off off offb sc_network
xnet_wiring 0 sump sumn outp outn node_wiring

* the comparator on the sum nodes, its strobe low
xcmp vdd 0 addn addp off cmp cmpb comparator
ccmpp cmp 0 5f
ccmpn cmpb 0 5f

* DC paths for the floating plates, open at every frequency measured
radp addp vcm 1G
radn addn vcm 1G
rfl_s1p xnet.t1p vcmi 1G
rfl_s1n xnet.t1n vcmi 1G
rfl_b1p xnet.b1p vcm 1G
rfl_b1n xnet.b1n vcm 1G
rfl_f1ip xnet.f1ip vcmi 1G
rfl_f1in xnet.f1in vcmi 1G
rfl_f1op xnet.f1op vcm 1G
rfl_f1on xnet.f1on vcm 1G
rfl_t2p xnet.t2p vcmi 1G
rfl_t2n xnet.t2n vcmi 1G
rfl_b2p xnet.b2p vcm 1G
rfl_b2n xnet.b2n vcm 1G
rfl_f2ip xnet.f2ip vcmi 1G
rfl_f2in xnet.f2in vcmi 1G
rfl_f2op xnet.f2op vcm 1G
rfl_f2on xnet.f2on vcm 1G

* differential test currents, one node pair at a time
isump 0 sump dc 0 ac 1n
isumn 0 sumn dc 0 ac 1n 180
iaddp 0 addp dc 0 ac 0
iaddn 0 addn dc 0 ac 0 180

.control
op
let cm_error_mv = v(xfix.cm_error_mv)
let fixture_error_mv = abs(v(xfix.drop_cm_mv)) + abs(v(xfix.drop_p_mv)) + abs(v(xfix.drop_n_mv))
print cm_error_mv fixture_error_mv
if abs(cm_error_mv) < cm_gate_mv & fixture_error_mv < fixture_gate_mv
  * 100 kHz, far above every 1 GH and 1 GOhm corner and far below the OTA's poles
  ac lin 1 100k 100k
  let omega = real(2*pi*frequency)
  * one side of a differential drive, so the node's own capacitance to AC ground
  let cp_f = real(imag(1e-9/v(sump))/omega)
  print cp_f
  alter isump acmag=0
  alter isumn acmag=0
  alter iaddp acmag=1n
  alter iaddn acmag=1n
  ac lin 1 100k 100k
  let c_sum_f = real(imag(1e-9/v(addp))/(2*pi*frequency))
  print c_sum_f
end
.endc
.end
