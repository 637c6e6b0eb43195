Two-port common-mode loop with a passive coupling and a sink behind an RC

* gm is the sinks' total transconductance and sign = -1 turns the feedback positive.
.param vdd=1.8
.param gm=100u sign=1
.param ro=1meg co=1p cc=150f cg=100f rgate=300k cgate=1p

* copy d1: cmfb driven by the fixture, no current into the outputs
rod1p outpd1 0 {ro}
cod1p outpd1 0 {co}
rod1n outnd1 0 {ro}
cod1n outnd1 0 {co}
ccd1p cmfbd1 outpd1 {cc}
ccd1n cmfbd1 outnd1 {cc}
cgd1 cmfbd1 0 {cg}
rgated1 cmfbd1 gated1 {rgate}
cgated1 gated1 0 {cgate}
gsinkd1p outpd1 0 gated1 0 {sign*gm/2}
gsinkd1n outnd1 0 gated1 0 {sign*gm/2}
csumd1p sumpd1 0 1p
csumd1n sumnd1 0 1p
xfixd1 outpd1 outnd1 sumnd1 sumpd1 cmfbd1 0 0 0 dc_fixture_cm_drive

* copy o1: 0.5 A into each output, as in benches/ota_cmloop.spice
rodop outpo1 0 {ro}
codop outpo1 0 {co}
rodon outno1 0 {ro}
codon outno1 0 {co}
ccop cmfbo1 outpo1 {cc}
ccon cmfbo1 outno1 {cc}
cgo1 cmfbo1 0 {cg}
rgateo1 cmfbo1 gateo1 {rgate}
cgateo1 gateo1 0 {cgate}
gsinko1p outpo1 0 gateo1 0 {sign*gm/2}
gsinko1n outno1 0 gateo1 0 {sign*gm/2}
csumo1p sumpo1 0 1p
csumo1n sumno1 0 1p
xfixo1 outpo1 outno1 sumno1 sumpo1 cmfbo1 0 0 0 dc_fixture
iinjo1p 0 outpo1 dc 0 ac 0.5
iinjo1n 0 outno1 dc 0 ac 0.5

.include ../../benches/fixtures.spice

.control
set num_threads=1
op
let cm_error_mv = v(xfixd1.cm_error_mv) + v(xfixo1.cm_error_mv)
let fixture_error_mv = 0
foreach fixture xfixd1 xfixo1
  let fixture_error_mv = fixture_error_mv + abs(v({$fixture}.drop_cm_mv)) + abs(v({$fixture}.drop_p_mv)) + abs(v({$fixture}.drop_n_mv))
end
print cm_error_mv fixture_error_mv
set networks = ( 1 )
.include ../../benches/loop_cm.spice
echo "phase_margin_deg = $&cm_margin_deg_1"
echo "cm_loop_gain_db = $&cm_gain_low_db_1"
.endc
.end
