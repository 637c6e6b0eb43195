* Folded-cascode OTA with switched-capacitor common-mode feedback and a chopper at its terminals
.subckt ota vdd vss inp inn outp outn cmfb vcm vbp vbpc vbnc vbn ph1 ph1b ph2 ph2b chop chopb

* input chopper
* With chop low the network's inp drives the pair's gp (the straight state), with chop high
* the inputs cross. Each NMOS is 6.4 kOhm at ss_cold with the node at vcmi, 86 kOhm at 0.7 V and
* open above about 0.65 V, so a summing node that a large DAC step lifts past that reaches the
* pair only once the loop has pulled it back, and its noise is 17 % of the pair's. The state
* changes only in the reset slot, while both sides are held at vcmi, so the moment when all four
* conduct does no harm.
xchip inp chopb gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xchin inn chopb gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xchxp inp chop gn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xchxn inn chop gp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output chopper
* Crossed with the inputs, so the loop keeps its polarity in both states. About 7 kOhm at
* ss_cold in series with 2 pF of load, a pole well above the loop's crossover.
xchop vdd vss op outp chopb chop tgate wn=4 wp=8
xchon vdd vss on outn chopb chop tgate wn=4 wp=8
xchxop vdd vss op outn chop chopb tgate wn=4 wp=8
xchxon vdd vss on outp chop chopb tgate wn=4 wp=8

* tail, six 0.5 uA source units
* Every PMOS mirror in the OTA and the bias uses this one unit, because SKY130's size bins would
* put a few percent of ratio error into the output common mode. W/L 1/4 runs it in strong
* inversion (gm/Id about 6), so the top sources add less noise than the pair. The tail has no
* cascode, since the pair leaves it only 0.48 V at ss_cold.
xtail1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail3 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail4 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail5 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail6 tail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, four units a side for the common-centroid array
* W/L 8 keeps 1.5 uA near weak inversion for 23 uS at ss_hot, W*L 50 um2 a side for offset
* and flicker noise. The pair has its own well tied to the tail, which saves the body effect.
xinp1 foldn gp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp2 foldn gp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp3 foldn gp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinp4 foldn gp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn1 foldp gn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn2 foldp gn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn3 foldp gn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinn4 foldp gn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* top current sources, five units a side
* 2.5 uA against the 1.5 uA half tail, so a fully steered tail still leaves the NMOS
* cascode 1 uA and it never cuts off at the start of a phase.
xtopp1 topp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopp2 topp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopp3 topp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopp4 topp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopp5 topp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopn1 topn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopn2 topn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopn3 topn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopn4 topn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopn5 topn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS cascodes, one unit a source unit, at the bias replica's current density
* W/L 3 leaves about 0.1 V of saturation voltage at the top of the output swing.
xcaspp1 op vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaspp2 op vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaspp3 op vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaspp4 op vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaspp5 op vbpc topp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaspn1 on vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaspn2 on vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaspn3 on vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaspn4 on vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcaspn5 on vbpc topn vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* NMOS cascodes, W/L 3 for a low saturation voltage at the bottom of the swing, L 2 for
* output resistance at the 2.5 uA branch current
xcasnp op vbnc foldp vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xcasnn on vbnc foldn vss sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* folding sinks, four 1 uA units a side
* W/L 0.15 puts them in strong inversion (gm/Id about 8, against 17 for the pair), because
* the sinks' transconductance set most of the OTA's white noise at W/L 0.5. vbnc puts their
* drains 69 to 103 mV above their saturation voltage (69 mV at ff_hot, about 40 mV there with
* the tail fully steered), and gm/gds of a unit is 40 at ff_hot. Each side sinks 2.5 uA of top source
* and half the 3 uA tail, which is exactly four units at the density of their replica in the bias.
* All of them take their gate from cmfb, which the CMFB holds near vbn, the gate of their
* replica in the bias. Using every unit gives the most transconductance to the CMFB and so
* the smallest common-mode error for a given mirror mismatch.
xsinkp1 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsinkp2 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsinkp3 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsinkp4 foldp cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsinkn1 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsinkn2 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsinkn3 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsinkn4 foldn cmfb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=10 ad=0.435 as=0.435 pd=3.58 ps=3.58

* CMFB holding capacitors, 150 fF, bottom plate on the output
* They sense the core's own outputs, ahead of the output chopper, whose crossing leaves the
* common mode alone.
xccp cmfb op sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xccn cmfb on sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* CMFB refresh capacitors, 75 fF, so each refresh moves the holding voltage a third of the way
* Set a refreshes in ph2 and joins the holding capacitors in ph1, set b the other way round,
* so each output carries the same CMFB load in both integration phases.
xcap_ap ap_top ap_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_an an_top an_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_bp bp_top bp_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcap_bn bn_top bn_bot sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* set a switches, small because they refresh only 75 fF in a phase and should inject little charge
xsw_ap1 vdd vss ap_bot op ph1 ph1b tgate wn=0.5 wp=1
xsw_ap2 vdd vss ap_top cmfb ph1 ph1b tgate wn=0.5 wp=1
xsw_ap3 vdd vss ap_bot vcm ph2 ph2b tgate wn=0.5 wp=1
xsw_ap4 vdd vss ap_top vbn ph2 ph2b tgate wn=0.5 wp=1
xsw_an1 vdd vss an_bot on ph1 ph1b tgate wn=0.5 wp=1
xsw_an2 vdd vss an_top cmfb ph1 ph1b tgate wn=0.5 wp=1
xsw_an3 vdd vss an_bot vcm ph2 ph2b tgate wn=0.5 wp=1
xsw_an4 vdd vss an_top vbn ph2 ph2b tgate wn=0.5 wp=1

* set b switches
xsw_bp1 vdd vss bp_bot op ph2 ph2b tgate wn=0.5 wp=1
xsw_bp2 vdd vss bp_top cmfb ph2 ph2b tgate wn=0.5 wp=1
xsw_bp3 vdd vss bp_bot vcm ph1 ph1b tgate wn=0.5 wp=1
xsw_bp4 vdd vss bp_top vbn ph1 ph1b tgate wn=0.5 wp=1
xsw_bn1 vdd vss bn_bot on ph2 ph2b tgate wn=0.5 wp=1
xsw_bn2 vdd vss bn_top cmfb ph2 ph2b tgate wn=0.5 wp=1
xsw_bn3 vdd vss bn_bot vcm ph1 ph1b tgate wn=0.5 wp=1
xsw_bn4 vdd vss bn_top vbn ph1 ph1b tgate wn=0.5 wp=1

.ends ota
