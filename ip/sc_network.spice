* Switched-capacitor network around the shared OTA: reset, both integrators and the adder
.subckt sc_network vdd vss sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db pr prb ps psb dp dpb dn dnb addp addn

* OTA reset
xrsip vdd vss sump vcmi pr prb tgate wn=1 wp=1
xrsin vdd vss sumn vcmi pr prb tgate wn=1 wp=1
xrsop vdd vss outp vcm pr prb tgate wn=4 wp=16
xrson vdd vss outn vcm pr prb tgate wn=4 wp=16

* Integrator 1 sampling and DAC, positive side
xs1ip vdd vss b1p vinp p2d p2db tgate wn=2 wp=4
xs1dpp vdd vss b1p vrefp dp dpb tgate wn=2 wp=4
xs1dnp vdd vss b1p vrefn dn dnb tgate wn=2 wp=4
xs1cp vdd vss t1p vcmi p2 p2b tgate wn=2 wp=4
xs1tp vdd vss t1p sump p1 p1b tgate wn=2 wp=4
xcs1p t1p b1p sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* Integrator 1 sampling and DAC, negative side
xs1in vdd vss b1n vinn p2d p2db tgate wn=2 wp=4
xs1dpn vdd vss b1n vrefn dp dpb tgate wn=2 wp=4
xs1dnn vdd vss b1n vrefp dn dnb tgate wn=2 wp=4
xs1cn vdd vss t1n vcmi p2 p2b tgate wn=2 wp=4
xs1tn vdd vss t1n sumn p1 p1b tgate wn=2 wp=4
xcs1n t1n b1n sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* Integrator 1 feedback, two Cs1 units a side for k1 = 1/2
xs1fip vdd vss f1ip sump p1 p1b tgate wn=4 wp=8
xs1fop vdd vss f1op outp p1 p1b tgate wn=4 wp=8
xci1pa f1ip f1op sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xci1pb f1ip f1op sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
xs1fin vdd vss f1in sumn p1 p1b tgate wn=4 wp=8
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
