Comparator decision time and sign at 1 mV on the adder sum nodes

.param vcm={vdd/2} vdiff=1m

vdd vdd 0 {vdd}
vss vss 0 0
* own supply, to see the comparator's current alone
vddc vddc 0 {vdd}

* common mode through 500 Ohm
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 500

* sum sources, -1, +1 then -1 mV differential, through 1 kOhm a side
vsp sump_src 0 pwl(0 {vcm-vdiff/2} 235n {vcm-vdiff/2} 237n {vcm+vdiff/2} 485n {vcm+vdiff/2} 487n {vcm-vdiff/2})
vsn sumn_src 0 pwl(0 {vcm+vdiff/2} 235n {vcm+vdiff/2} 237n {vcm-vdiff/2} 485n {vcm-vdiff/2} 487n {vcm+vdiff/2})
rsp sump_src sump_in 1k
rsn sumn_src sumn_in 1k

* top plate reset, released 8 ns before the strobe
vrst rst_src 0 pulse(0 {vdd} 4n 2n 2n 200n 250n)
rrst rst_src rst 1k
xdrst vdd vss rst rst_en rst_enb driver
xtrp vdd vss sump_in sump rst_en rst_enb tgate wn=1 wp=1
xtrn vdd vss sumn_in sumn rst_en rst_enb tgate wn=1 wp=1

* adder capacitors, 550 fF a side, bottom plates at vcm
xcap sump vcm sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
xcan sumn vcm sky130_fd_pr__cap_mim_m3_1 w=16.6 l=16.6
* bottom plates to substrate, estimate for 2 x 276 um2 and 2 x 66 um of edge
cbot vcm vss 24f

* strobe, 9 ns high as in the fast corner
vstb stb_src 0 pulse(0 {vdd} 214n 2n 2n 7n 250n)
rstb stb_src stb 1k
xdstb vdd vss stb clk clkb driver
* strobe wiring, estimate
cwclk clk vss 20f

xdut vddc vss sump sumn clk outp outn comparator

* phase generator input and its wiring, estimate
clp outp vss 15f
cln outn vss 15f

.tran 0.02n 750n

* decisions after each strobe
.meas tran out1 find v(outp) at=245n
.meas tran out2 find v(outp) at=495n
.meas tran out3 find v(outp) at=745n
.meas tran wrong_decisions param='(out1 > vdd/2) + (out2 < vdd/2) + (out3 > vdd/2)'

* strobe edge to the output crossing mid supply
.meas tran decision_up trig v(clk) val={vdd/2} rise=1 td=250n targ v(outp) val={vdd/2} rise=1 td=250n
.meas tran decision_down trig v(clk) val={vdd/2} rise=1 td=500n targ v(outp) val={vdd/2} fall=1 td=500n
.meas tran decision_ns param='max(decision_up, decision_down)*1e9'

* kickback on the floating sum node
.meas tran sum_before find v(sump) at=464n
.meas tran sum_max max v(sump) from=464n to=490n
.meas tran sum_min min v(sump) from=464n to=490n
.meas tran kickback_mv param='max(sum_max - sum_before, sum_before - sum_min)*1e3'
.meas tran diff_before find par('v(sump)-v(sumn)') at=464n
.meas tran diff_max max par('v(sump)-v(sumn)') from=464n to=490n
.meas tran diff_min min par('v(sump)-v(sumn)') from=464n to=490n
.meas tran kickback_diff_mv param='max(diff_max - diff_before, diff_before - diff_min)*1e3'

* comparator current while holding
.meas tran hold_current_na avg par('-i(vddc)*1e9') from=300n to=450n

.end
