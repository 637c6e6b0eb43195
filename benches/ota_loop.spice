OTA loop gain in both integrators

vdd vdd 0 {vdd}

* static phases
xdrvon vdd 0 vdd on onb driver
xdrvoff vdd 0 0 off offb driver

*** copy 1: integrator 1 in P1

* own references and bias, so that the copies cannot couple through them
vcm_src1 vcm_src1 0 {vdd/2}
rcm1 vcm_src1 vcm1 500
vcmi_src1 vcmi_src1 0 0.5
rcmi1 vcmi_src1 vcmi1 500
vrefp_src1 vrefp_src1 0 {vdd/2+0.2}
rrefp1 vrefp_src1 vrefp1 500
vrefn_src1 vrefn_src1 0 {vdd/2-0.2}
rrefn1 vrefn_src1 vrefn1 500
iref1 vdd ibias1 1u
xbias1 vdd 0 ibias1 vbp1 vbpc1 vbnc1 vbn1 bias
xota1 vdd 0 inp1 inn1 outp1 outn1 cmfb1 vcm1 vbp1 vbpc1 vbnc1 vbn1 on onb off offb ota

* loop break at each OTA input, driven antisymmetrically
* Tian's double injection keeps the DC point and every load in place and gives the
* exact loop gain however the network loads the break.
vzp1 inp1 sump1 dc 0 ac 1 180
vzn1 inn1 sumn1 dc 0 ac 1
izp1 0 sump1 dc 0 ac 0
izn1 0 sumn1 dc 0 ac 0

* DC fixtures, as in ota_ac: a short at DC and open at every frequency measured
bcm1 fixcm1 0 v=(v(outp1)+v(outn1))/2-v(vcm1)+v(vbn1)
lcm1 fixcm1 cmfb1 1G
bfbp1 fixp1 0 v=v(outp1)-v(vcm1)+v(vcmi1)
bfbn1 fixn1 0 v=v(outn1)-v(vcm1)+v(vcmi1)
lfbp1 fixp1 sumn1 1G
lfbn1 fixn1 sump1 1G

* p side, integrator 1: Cs1 from vrefp in P1, Ci1 from outp
xsw_s1cp1 vdd 0 t1p1 vcmi1 off offb tgate wn=2 wp=4
xsw_s1tp1 vdd 0 t1p1 sumn1 on onb tgate wn=2 wp=4
xcs1p1 t1p1 b1p1 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1p1 b1p1 0 25f
ct1p1 t1p1 0 5f
xsw_s1ip1 vdd 0 b1p1 vcm1 off offb tgate wn=2 wp=4
xsw_s1dp1 vdd 0 b1p1 vrefp1 on onb tgate wn=2 wp=4
xsw_s1ep1 vdd 0 b1p1 vrefn1 off offb tgate wn=2 wp=4
xsw_s1fip1 vdd 0 f1ip1 sumn1 on onb tgate wn=4 wp=8
xsw_s1fop1 vdd 0 f1op1 outp1 on onb tgate wn=4 wp=8
xci1pa1 f1ip1 f1op1 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pb1 f1ip1 f1op1 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1op1 f1op1 0 50f
* p side, integrator 2: Cs2 samples outp in P1, Ci2 in P2
xsw_s2ip1 vdd 0 b2p1 outp1 on onb tgate wn=1 wp=1
xsw_s2cp1 vdd 0 t2p1 vcmi1 on onb tgate wn=1 wp=1
xsw_s2mp1 vdd 0 b2p1 vcm1 off offb tgate wn=1 wp=1
xsw_s2tp1 vdd 0 t2p1 sumn1 off offb tgate wn=1 wp=1
xcs2p1 t2p1 b2p1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2p1 b2p1 0 6f
xsw_s2fip1 vdd 0 f2ip1 sumn1 off offb tgate wn=4 wp=8
xsw_s2fop1 vdd 0 f2op1 outp1 off offb tgate wn=4 wp=8
xci2pa1 f2ip1 f2op1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pb1 f2ip1 f2op1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pc1 f2ip1 f2op1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pd1 f2ip1 f2op1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2op1 f2op1 0 24f
* p side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1p1 vdd 0 addp1 vcm1 on onb tgate wn=1 wp=1
xsw_at2p1 vdd 0 addp1 vcm1 off offb tgate wn=1 wp=1
xsw_a1ip1 vdd 0 a1p1 outp1 on onb tgate wn=1 wp=1
xsw_a1sp1 vdd 0 a1p1 vcm1 off offb tgate wn=1 wp=4
xca1pa1 addp1 a1p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pb1 addp1 a1p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1p1 a1p1 0 4f
xsw_a2ip1 vdd 0 a2p1 outp1 off offb tgate wn=1 wp=1
xsw_a2sp1 vdd 0 a2p1 vcm1 off offb tgate wn=4 wp=16
xca2pa1 addp1 a2p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pb1 addp1 a2p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pc1 addp1 a2p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pd1 addp1 a2p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pe1 addp1 a2p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pf1 addp1 a2p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pg1 addp1 a2p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ph1 addp1 a2p1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2p1 a2p1 0 14f
caddp1 addp1 0 10f
* p side, reset switches
xsw_rinp1 vdd 0 sumn1 vcmi1 off offb tgate wn=1 wp=1
xsw_routp1 vdd 0 outp1 vcm1 off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumn1 sumn1 0 20f
cw_outp1 outp1 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f2ip1 f2ip1 vcmi1 1G
rfl_f2op1 f2op1 vcm1 1G
rfl_a2p1 a2p1 vcm1 1G
* n side, integrator 1: Cs1 from vrefn in P1, Ci1 from outn
xsw_s1cn1 vdd 0 t1n1 vcmi1 off offb tgate wn=2 wp=4
xsw_s1tn1 vdd 0 t1n1 sump1 on onb tgate wn=2 wp=4
xcs1n1 t1n1 b1n1 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1n1 b1n1 0 25f
ct1n1 t1n1 0 5f
xsw_s1in1 vdd 0 b1n1 vcm1 off offb tgate wn=2 wp=4
xsw_s1dn1 vdd 0 b1n1 vrefn1 on onb tgate wn=2 wp=4
xsw_s1en1 vdd 0 b1n1 vrefp1 off offb tgate wn=2 wp=4
xsw_s1fin1 vdd 0 f1in1 sump1 on onb tgate wn=4 wp=8
xsw_s1fon1 vdd 0 f1on1 outn1 on onb tgate wn=4 wp=8
xci1na1 f1in1 f1on1 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1nb1 f1in1 f1on1 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1on1 f1on1 0 50f
* n side, integrator 2: Cs2 samples outn in P1, Ci2 in P2
xsw_s2in1 vdd 0 b2n1 outn1 on onb tgate wn=1 wp=1
xsw_s2cn1 vdd 0 t2n1 vcmi1 on onb tgate wn=1 wp=1
xsw_s2mn1 vdd 0 b2n1 vcm1 off offb tgate wn=1 wp=1
xsw_s2tn1 vdd 0 t2n1 sump1 off offb tgate wn=1 wp=1
xcs2n1 t2n1 b2n1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2n1 b2n1 0 6f
xsw_s2fin1 vdd 0 f2in1 sump1 off offb tgate wn=4 wp=8
xsw_s2fon1 vdd 0 f2on1 outn1 off offb tgate wn=4 wp=8
xci2na1 f2in1 f2on1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nb1 f2in1 f2on1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nc1 f2in1 f2on1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nd1 f2in1 f2on1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2on1 f2on1 0 24f
* n side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1n1 vdd 0 addn1 vcm1 on onb tgate wn=1 wp=1
xsw_at2n1 vdd 0 addn1 vcm1 off offb tgate wn=1 wp=1
xsw_a1in1 vdd 0 a1n1 outn1 on onb tgate wn=1 wp=1
xsw_a1sn1 vdd 0 a1n1 vcm1 off offb tgate wn=1 wp=4
xca1na1 addn1 a1n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nb1 addn1 a1n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1n1 a1n1 0 4f
xsw_a2in1 vdd 0 a2n1 outn1 off offb tgate wn=1 wp=1
xsw_a2sn1 vdd 0 a2n1 vcm1 off offb tgate wn=4 wp=16
xca2na1 addn1 a2n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nb1 addn1 a2n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nc1 addn1 a2n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nd1 addn1 a2n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ne1 addn1 a2n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nf1 addn1 a2n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ng1 addn1 a2n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nh1 addn1 a2n1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2n1 a2n1 0 14f
caddn1 addn1 0 10f
* n side, reset switches
xsw_rinn1 vdd 0 sump1 vcmi1 off offb tgate wn=1 wp=1
xsw_routn1 vdd 0 outn1 vcm1 off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sump1 sump1 0 20f
cw_outn1 outn1 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f2in1 f2in1 vcmi1 1G
rfl_f2on1 f2on1 vcm1 1G
rfl_a2n1 a2n1 vcm1 1G

*** copy 2: integrator 2 in P2

* own references and bias, so that the copies cannot couple through them
vcm_src2 vcm_src2 0 {vdd/2}
rcm2 vcm_src2 vcm2 500
vcmi_src2 vcmi_src2 0 0.5
rcmi2 vcmi_src2 vcmi2 500
vrefp_src2 vrefp_src2 0 {vdd/2+0.2}
rrefp2 vrefp_src2 vrefp2 500
vrefn_src2 vrefn_src2 0 {vdd/2-0.2}
rrefn2 vrefn_src2 vrefn2 500
iref2 vdd ibias2 1u
xbias2 vdd 0 ibias2 vbp2 vbpc2 vbnc2 vbn2 bias
xota2 vdd 0 inp2 inn2 outp2 outn2 cmfb2 vcm2 vbp2 vbpc2 vbnc2 vbn2 off offb on onb ota

* loop break at each OTA input, driven antisymmetrically
* Tian's double injection keeps the DC point and every load in place and gives the
* exact loop gain however the network loads the break.
vzp2 inp2 sump2 dc 0 ac 1 180
vzn2 inn2 sumn2 dc 0 ac 1
izp2 0 sump2 dc 0 ac 0
izn2 0 sumn2 dc 0 ac 0

* DC fixtures, as in ota_ac: a short at DC and open at every frequency measured
bcm2 fixcm2 0 v=(v(outp2)+v(outn2))/2-v(vcm2)+v(vbn2)
lcm2 fixcm2 cmfb2 1G
bfbp2 fixp2 0 v=v(outp2)-v(vcm2)+v(vcmi2)
bfbn2 fixn2 0 v=v(outn2)-v(vcm2)+v(vcmi2)
lfbp2 fixp2 sumn2 1G
lfbn2 fixn2 sump2 1G

* p side, integrator 1: Cs1 from vrefp in P1, Ci1 from outp
xsw_s1cp2 vdd 0 t1p2 vcmi2 on onb tgate wn=2 wp=4
xsw_s1tp2 vdd 0 t1p2 sumn2 off offb tgate wn=2 wp=4
xcs1p2 t1p2 b1p2 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1p2 b1p2 0 25f
ct1p2 t1p2 0 5f
xsw_s1ip2 vdd 0 b1p2 vcm2 on onb tgate wn=2 wp=4
xsw_s1dp2 vdd 0 b1p2 vrefp2 off offb tgate wn=2 wp=4
xsw_s1ep2 vdd 0 b1p2 vrefn2 off offb tgate wn=2 wp=4
xsw_s1fip2 vdd 0 f1ip2 sumn2 off offb tgate wn=4 wp=8
xsw_s1fop2 vdd 0 f1op2 outp2 off offb tgate wn=4 wp=8
xci1pa2 f1ip2 f1op2 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pb2 f1ip2 f1op2 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1op2 f1op2 0 50f
* p side, integrator 2: Cs2 samples outp in P1, Ci2 in P2
xsw_s2ip2 vdd 0 b2p2 outp2 off offb tgate wn=1 wp=1
xsw_s2cp2 vdd 0 t2p2 vcmi2 off offb tgate wn=1 wp=1
xsw_s2mp2 vdd 0 b2p2 vcm2 on onb tgate wn=1 wp=1
xsw_s2tp2 vdd 0 t2p2 sumn2 on onb tgate wn=1 wp=1
xcs2p2 t2p2 b2p2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2p2 b2p2 0 6f
xsw_s2fip2 vdd 0 f2ip2 sumn2 on onb tgate wn=4 wp=8
xsw_s2fop2 vdd 0 f2op2 outp2 on onb tgate wn=4 wp=8
xci2pa2 f2ip2 f2op2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pb2 f2ip2 f2op2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pc2 f2ip2 f2op2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pd2 f2ip2 f2op2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2op2 f2op2 0 24f
* p side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1p2 vdd 0 addp2 vcm2 off offb tgate wn=1 wp=1
xsw_at2p2 vdd 0 addp2 vcm2 on onb tgate wn=1 wp=1
xsw_a1ip2 vdd 0 a1p2 outp2 off offb tgate wn=1 wp=1
xsw_a1sp2 vdd 0 a1p2 vcm2 off offb tgate wn=1 wp=4
xca1pa2 addp2 a1p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pb2 addp2 a1p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1p2 a1p2 0 4f
xsw_a2ip2 vdd 0 a2p2 outp2 on onb tgate wn=1 wp=1
xsw_a2sp2 vdd 0 a2p2 vcm2 off offb tgate wn=4 wp=16
xca2pa2 addp2 a2p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pb2 addp2 a2p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pc2 addp2 a2p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pd2 addp2 a2p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pe2 addp2 a2p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pf2 addp2 a2p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pg2 addp2 a2p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ph2 addp2 a2p2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2p2 a2p2 0 14f
caddp2 addp2 0 10f
* p side, reset switches
xsw_rinp2 vdd 0 sumn2 vcmi2 off offb tgate wn=1 wp=1
xsw_routp2 vdd 0 outp2 vcm2 off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumn2 sumn2 0 20f
cw_outp2 outp2 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f1ip2 f1ip2 vcmi2 1G
rfl_f1op2 f1op2 vcm2 1G
rfl_a1p2 a1p2 vcm2 1G
* n side, integrator 1: Cs1 from vrefn in P1, Ci1 from outn
xsw_s1cn2 vdd 0 t1n2 vcmi2 on onb tgate wn=2 wp=4
xsw_s1tn2 vdd 0 t1n2 sump2 off offb tgate wn=2 wp=4
xcs1n2 t1n2 b1n2 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1n2 b1n2 0 25f
ct1n2 t1n2 0 5f
xsw_s1in2 vdd 0 b1n2 vcm2 on onb tgate wn=2 wp=4
xsw_s1dn2 vdd 0 b1n2 vrefn2 off offb tgate wn=2 wp=4
xsw_s1en2 vdd 0 b1n2 vrefp2 off offb tgate wn=2 wp=4
xsw_s1fin2 vdd 0 f1in2 sump2 off offb tgate wn=4 wp=8
xsw_s1fon2 vdd 0 f1on2 outn2 off offb tgate wn=4 wp=8
xci1na2 f1in2 f1on2 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1nb2 f1in2 f1on2 sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1on2 f1on2 0 50f
* n side, integrator 2: Cs2 samples outn in P1, Ci2 in P2
xsw_s2in2 vdd 0 b2n2 outn2 off offb tgate wn=1 wp=1
xsw_s2cn2 vdd 0 t2n2 vcmi2 off offb tgate wn=1 wp=1
xsw_s2mn2 vdd 0 b2n2 vcm2 on onb tgate wn=1 wp=1
xsw_s2tn2 vdd 0 t2n2 sump2 on onb tgate wn=1 wp=1
xcs2n2 t2n2 b2n2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2n2 b2n2 0 6f
xsw_s2fin2 vdd 0 f2in2 sump2 on onb tgate wn=4 wp=8
xsw_s2fon2 vdd 0 f2on2 outn2 on onb tgate wn=4 wp=8
xci2na2 f2in2 f2on2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nb2 f2in2 f2on2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nc2 f2in2 f2on2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nd2 f2in2 f2on2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2on2 f2on2 0 24f
* n side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1n2 vdd 0 addn2 vcm2 off offb tgate wn=1 wp=1
xsw_at2n2 vdd 0 addn2 vcm2 on onb tgate wn=1 wp=1
xsw_a1in2 vdd 0 a1n2 outn2 off offb tgate wn=1 wp=1
xsw_a1sn2 vdd 0 a1n2 vcm2 off offb tgate wn=1 wp=4
xca1na2 addn2 a1n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nb2 addn2 a1n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1n2 a1n2 0 4f
xsw_a2in2 vdd 0 a2n2 outn2 on onb tgate wn=1 wp=1
xsw_a2sn2 vdd 0 a2n2 vcm2 off offb tgate wn=4 wp=16
xca2na2 addn2 a2n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nb2 addn2 a2n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nc2 addn2 a2n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nd2 addn2 a2n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ne2 addn2 a2n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nf2 addn2 a2n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ng2 addn2 a2n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nh2 addn2 a2n2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2n2 a2n2 0 14f
caddn2 addn2 0 10f
* n side, reset switches
xsw_rinn2 vdd 0 sump2 vcmi2 off offb tgate wn=1 wp=1
xsw_routn2 vdd 0 outn2 vcm2 off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sump2 sump2 0 20f
cw_outn2 outn2 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f1in2 f1in2 vcmi2 1G
rfl_f1on2 f1on2 vcm2 1G
rfl_a1n2 a1n2 vcm2 1G

* start the operating point near its solution, which the high-gain fixtures need
.nodeset v(outp1)={vdd/2} v(outn1)={vdd/2} v(sump1)=0.5 v(sumn1)=0.5
.nodeset v(outp2)={vdd/2} v(outn2)={vdd/2} v(sump2)=0.5 v(sumn2)=0.5

.control
op
let cm_error_1_mv = 1000*((v(outp1)+v(outn1))/2 - v(vcm1))
let cm_error_2_mv = 1000*((v(outp2)+v(outn2))/2 - v(vcm2))
* the fixtures must hold with no drop, or the operating point is not the steady state
let fixture_error_mv = 1000*(abs(v(fixcm1)-v(cmfb1))+abs(v(fixp1)-v(sumn1))+abs(v(fixn1)-v(sump1))+abs(v(fixcm2)-v(cmfb2))+abs(v(fixp2)-v(sumn2))+abs(v(fixn2)-v(sump2)))
print cm_error_1_mv cm_error_2_mv fixture_error_mv
if abs(cm_error_1_mv) < 10 & abs(cm_error_2_mv) < 10 & fixture_error_mv < 0.01

  * voltage injection
  ac dec 40 1k 1g
  let tv1 = -v(sumn1)/v(inn1)
  let tv2 = -v(sumn2)/v(inn2)
  let input_cap = 1e15*imag(-i(vzn1)/v(inn1))/(2*pi*frequency)

  * current injection
  alter vzp1 acmag=0
  alter vzn1 acmag=0
  alter izp1 acmag=1
  alter izp1 acphase=180
  alter izn1 acmag=1
  alter vzp2 acmag=0
  alter vzn2 acmag=0
  alter izp2 acmag=1
  alter izp2 acphase=180
  alter izn2 acmag=1
  ac dec 40 1k 1g
  let iy1 = -i(vzn1)
  let ti1 = (1-iy1)/iy1
  let t1 = (ac1.tv1*ti1-1)/(ac1.tv1+ti1+2)
  let t1_mag = mag(t1)
  let t1_phase = 180/pi*cph(t1)
  let iy2 = -i(vzn2)
  let ti2 = (1-iy2)/iy2
  let t2 = (ac1.tv2*ti2-1)/(ac1.tv2+ti2+2)
  let t2_mag = mag(t2)
  let t2_phase = 180/pi*cph(t2)

  * margins at the first unity crossing
  meas ac loop_ugf_hz when t1_mag=1
  meas ac loop_ugf_p2_hz when t2_mag=1
  meas ac phase_p1 find t1_phase when t1_mag=1
  meas ac phase_p2 find t2_phase when t2_mag=1
  let phase_margin_deg = 180 + phase_p1
  let phase_margin_p2_deg = 180 + phase_p2
  let loop_gain_db = db(t1_mag[0])
  let input_cap_ff = ac1.input_cap[80]
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "phase_margin_p2_deg = $&phase_margin_p2_deg"
  echo "loop_gain_db = $&loop_gain_db"
  echo "input_cap_ff = $&input_cap_ff"
end
.endc
.end
