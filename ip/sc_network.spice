* Switched-capacitor network around the shared OTA: reset, both integrators and the adder
.subckt sc_network vdd vss sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db pr prb ps psb dp dpb dn dnb addp addn p1e p2e p2de p2deb

* OTA reset
* NMOS alone on every node whose channel charge stays in integrator 1. At vcmi = 0.5 V the LVT
* PMOS of a transmission gate adds little conductance, while its channel charge, and the
* mismatch of that charge, lands on the summing node and the floating plates. The 0.5 um reset
* is 9.8 kohm at ss_cold (an operating point at vcmi), 3 ns on the summing node's 0.3 pF in a
* reset slot of about 38 ns.
xrsip sump pr vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsin sumn pr vcmi vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrsop vdd vss outp vcm pr prb tgate wn=4 wp=16
xrson vdd vss outn vcm pr prb tgate wn=4 wp=16

* Integrator 1 sampling and DAC, positive side
* Cs1's top-plate switch to the summing node closes at the start of R1 (p1e), while the reset
* holds the summing node, so the reset, not the integrator, supplies its channel charge, and
* what it leaves on the top plate when it opens is cleared in P2. Cs1 samples until the end of
* R1, its top plate on vcmi (p2e) and its bottom plate on the input (p2de), so of the charge on
* Cs1's side only that of the reset and of the top-plate switch to vcmi stays in the integrator.
xs1ip vdd vss b1p vinp p2de p2deb tgate wn=2 wp=4
xs1dpp vdd vss b1p vrefp dp dpb tgate wn=2 wp=4
xs1dnp vdd vss b1p vrefn dn dnb tgate wn=2 wp=4
* Cs1's top plate sits at vcmi, so 1 um NMOS switches: 2.9 kohm at ss_cold (5 ns on Cs1), and
* 22 ns with the summing node 0.15 V above vcmi after a DAC step (the switches bench)
xs1cp t1p p2e vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1tp t1p p1e sump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1p t1p b1p sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* Integrator 1 sampling and DAC, negative side
xs1in vdd vss b1n vinn p2de p2deb tgate wn=2 wp=4
xs1dpn vdd vss b1n vrefn dp dpb tgate wn=2 wp=4
xs1dnn vdd vss b1n vrefp dn dnb tgate wn=2 wp=4
xs1cn t1n p2e vcmi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1tn t1n p1e sumn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcs1n t1n b1n sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* Integrator 1 feedback, two Cs1 units a side for k1 = 1/2
* The summing-node side of Ci1 at vcmi, a 2 um NMOS: 2.6 kohm at ss_cold with the node 0.1 V
* above vcmi, where a 1 um one is 7 kohm (operating points; its narrow channel raises the
* threshold), so Ci1's time constant stays at 17 ns when a DAC step lifts the summing node by
* 0.15 V (the switches bench). The output side swings and keeps a transmission gate. Ci1's switches stay on P1: closed in R1, the
* summing-node switch would hold Ci1's one plate at vcmi while the other floats with the
* output switch's channel charge on it, and that charge would stay in the integrator.
xs1fip f1ip p1 sump vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1fop vdd vss f1op outp p1 p1b tgate wn=4 wp=8
xci1pa f1ip f1op sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xci1pb f1ip f1op sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xs1fin f1in p1 sumn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1fon vdd vss f1on outn p1 p1b tgate wn=4 wp=8
xci1na f1in f1on sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xci1nb f1in f1on sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* Integrator 2 sampling of y1
xs2ip vdd vss b2p outp p1d p1db tgate wn=1 wp=1
xs2cp vdd vss t2p vcmi p1 p1b tgate wn=1 wp=1
xs2mp vdd vss b2p vcm p2d p2db tgate wn=1 wp=1
xs2tp vdd vss t2p sump p2 p2b tgate wn=1 wp=1
xcs2p t2p b2p sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xs2in vdd vss b2n outn p1d p1db tgate wn=1 wp=1
xs2cn vdd vss t2n vcmi p1 p1b tgate wn=1 wp=1
xs2mn vdd vss b2n vcm p2d p2db tgate wn=1 wp=1
xs2tn vdd vss t2n sumn p2 p2b tgate wn=1 wp=1
xcs2n t2n b2n sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Integrator 2 feedback, four Cs2 units a side for k2 = 1/4
xs2fip vdd vss f2ip sump p2 p2b tgate wn=4 wp=8
xs2fop vdd vss f2op outp p2 p2b tgate wn=4 wp=8
xci2pa f2ip f2op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pb f2ip f2op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pc f2ip f2op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pd f2ip f2op sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xs2fin vdd vss f2in sumn p2 p2b tgate wn=4 wp=8
xs2fon vdd vss f2on outn p2 p2b tgate wn=4 wp=8
xci2na f2in f2on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nb f2in f2on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nc f2in f2on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nd f2in f2on sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Adder, weights 1 : 2 : 8 of a 50 fF unit
* The top plates are held at vcm through ph1 and ph2 in parallel, so they float from the
* clock edge on and the bottom plates can move to vcm in phs without losing charge.
xatp1 vdd vss addp vcm p1 p1b tgate wn=1 wp=1
xatp2 vdd vss addp vcm p2 p2b tgate wn=1 wp=1
xa0ip vdd vss a0p vinp p2d p2db tgate wn=1 wp=1
xa0sp vdd vss a0p vcm ps psb tgate wn=0.5 wp=2
xca0p addp a0p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xa1ip vdd vss a1p outp p1d p1db tgate wn=1 wp=1
xa1sp vdd vss a1p vcm ps psb tgate wn=1 wp=4
xca1pa addp a1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pb addp a1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xa2ip vdd vss a2p outp p2d p2db tgate wn=1 wp=1
xa2sp vdd vss a2p vcm ps psb tgate wn=4 wp=16
xca2pa addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pb addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pc addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pd addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pe addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pf addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pg addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ph addp a2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

xatn1 vdd vss addn vcm p1 p1b tgate wn=1 wp=1
xatn2 vdd vss addn vcm p2 p2b tgate wn=1 wp=1
xa0in vdd vss a0n vinn p2d p2db tgate wn=1 wp=1
xa0sn vdd vss a0n vcm ps psb tgate wn=0.5 wp=2
xca0n addn a0n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xa1in vdd vss a1n outn p1d p1db tgate wn=1 wp=1
xa1sn vdd vss a1n vcm ps psb tgate wn=1 wp=4
xca1na addn a1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nb addn a1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xa2in vdd vss a2n outn p2d p2db tgate wn=1 wp=1
xa2sn vdd vss a2n vcm ps psb tgate wn=4 wp=16
xca2na addn a2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nb addn a2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nc addn a2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nd addn a2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ne addn a2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nf addn a2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ng addn a2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nh addn a2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends sc_network
