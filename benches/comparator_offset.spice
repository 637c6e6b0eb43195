Comparator input-referred offset on the adder sum nodes, one mismatch sample

.param vcm={vdd/2}

vdd vdd 0 {vdd}
vss vss 0 0

* common mode through 500 Ohm
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 500

* sum sources, vcm plus and minus half the searched input, 1 kOhm a side
* The control block sets vhalfp and vhalfn before each decision.
vsp sump_cm 0 {vcm}
vhalfp sump_src sump_cm 0
vsn sumn_cm 0 {vcm}
vhalfn sumn_src sumn_cm 0
rsp sump_src sump_in 1k
rsn sumn_src sumn_in 1k

* top plate reset, released 8 ns before the strobe
vrst rst_src 0 pwl(0 {vdd} 20n {vdd} 22n 0)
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
vstb stb_src 0 pwl(0 0 28n 0 30n {vdd} 37n {vdd} 39n 0)
rstb stb_src stb 1k
xdstb vdd vss stb clk clkb driver
* strobe wiring, estimate
cwclk clk vss 20f

xdut vdd vss sump sumn clk outp outn comparator

* phase generator input and its wiring, estimate
clp outp vss 15f
cln outn vss 15f

.control
* The offset is the differential input at which the decision turns from outn to outp. Each
* decision is a fresh transient from the operating point, so no state carries from one to the
* next, and alter keeps this run's mismatch sample.
let low = -0.05
let high = 0.05
* made before the first analysis, so they live in the const plot and outlast destroy
let low_end = 0
let high_end = 0

* ends of the range
let half = low/2
let minus = -half
alter vhalfp dc = $&half
alter vhalfn dc = $&minus
tran 0.02n 40n
meas tran outp_end find v(outp) at=39n
meas tran outn_end find v(outn) at=39n
let decision = outp_end - outn_end
let low_end = decision
destroy all
let half = high/2
let minus = -half
alter vhalfp dc = $&half
alter vhalfn dc = $&minus
tran 0.02n 40n
meas tran outp_end find v(outp) at=39n
meas tran outn_end find v(outn) at=39n
let decision = outp_end - outn_end
let high_end = decision
destroy all

* bisection, 100 mV in 2^11 steps of 0.049 mV
if low_end < 0 and high_end > 0
  let step = 0
  while step < 11
    let middle = (low + high)/2
    let half = middle/2
    let minus = -half
    alter vhalfp dc = $&half
    alter vhalfn dc = $&minus
    tran 0.02n 40n
    meas tran outp_end find v(outp) at=39n
    meas tran outn_end find v(outn) at=39n
    let decision = outp_end - outn_end
    if decision > 0
      let high = middle
    else
      let low = middle
    end
    destroy all
    let step = step + 1
  end
  let offset_mv = 1000*(low + high)/2
  echo "offset_mv = $&offset_mv"
else
  echo "comparator_offset: the offset lies outside +-50 mV, decisions $&low_end V at -50 mV and $&high_end V at +50 mV"
end
.endc

.end
