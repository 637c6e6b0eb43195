OTA common-mode loop gain through the switched-capacitor CMFB

vdd vdd 0 {vdd}

* static phases
xdrvon vdd 0 vdd on onb driver
xdrvoff vdd 0 0 off offb driver

* The CMFB capacitors and the sink gates meet on cmfb inside the OTA, so the loop has no
* wire to cut outside the cell. We reduce it to the two-port between cmfb (c) and the output
* common mode (o) instead. A copy with cmfb driven and no current into the outputs gives
* A = vo/vc and the admittance into cmfb. A copy with a common-mode current into the outputs
* gives the divider beta = vc/vo. These fix the admittance matrix Y, and taking the c-o
* coupling as passive (Yoc less Yco) leaves the sinks' transconductance, whose return ratio is
* T = -Yco (Yoc - Yco) / (Ycc Yoo - Yco^2).

*** copy a: integrator 1 in P1, cmfb driven

* own references and bias, so that the copies cannot couple through them
vcm_srca vcm_srca 0 {vdd/2}
rcma vcm_srca vcma 500
vcmi_srca vcmi_srca 0 0.5
rcmia vcmi_srca vcmia 500
vrefp_srca vrefp_srca 0 {vdd/2+0.2}
rrefpa vrefp_srca vrefpa 500
vrefn_srca vrefn_srca 0 {vdd/2-0.2}
rrefna vrefn_srca vrefna 500
irefa vdd ibiasa 1u
xbiasa vdd 0 ibiasa vbpa vbpca vbnca vbna bias
xotaa vdd 0 sumpa sumna outpa outna cmfba vcma vbpa vbpca vbnca vbna on onb off offb ota

* DC fixtures, as in ota_ac
bcma fixcma 0 v=(v(outpa)+v(outna))/2-v(vcma)+v(vbna)
bfbpa fixpa 0 v=v(outpa)-v(vcma)+v(vcmia)
bfbna fixna 0 v=v(outna)-v(vcma)+v(vcmia)
lfbpa fixpa sumna 1G
lfbna fixna sumpa 1G
* the CMFB fixture is direct here and carries the drive, with the current read beside it
vdrivea fixcma drivea dc 0 ac 1
vmetera drivea cmfba dc 0

* p side, integrator 1: Cs1 from vrefp in P1, Ci1 from outp
xsw_s1cpa vdd 0 t1pa vcmia off offb tgate wn=2 wp=4
xsw_s1tpa vdd 0 t1pa sumna on onb tgate wn=2 wp=4
xcs1pa t1pa b1pa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1pa b1pa 0 25f
ct1pa t1pa 0 5f
xsw_s1ipa vdd 0 b1pa vcma off offb tgate wn=2 wp=4
xsw_s1dpa vdd 0 b1pa vrefpa on onb tgate wn=2 wp=4
xsw_s1epa vdd 0 b1pa vrefna off offb tgate wn=2 wp=4
xsw_s1fipa vdd 0 f1ipa sumna on onb tgate wn=4 wp=8
xsw_s1fopa vdd 0 f1opa outpa on onb tgate wn=4 wp=8
xci1paa f1ipa f1opa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pba f1ipa f1opa sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1opa f1opa 0 50f
* p side, integrator 2: Cs2 samples outp in P1, Ci2 in P2
xsw_s2ipa vdd 0 b2pa outpa on onb tgate wn=1 wp=1
xsw_s2cpa vdd 0 t2pa vcmia on onb tgate wn=1 wp=1
xsw_s2mpa vdd 0 b2pa vcma off offb tgate wn=1 wp=1
xsw_s2tpa vdd 0 t2pa sumna off offb tgate wn=1 wp=1
xcs2pa t2pa b2pa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2pa b2pa 0 6f
xsw_s2fipa vdd 0 f2ipa sumna off offb tgate wn=4 wp=8
xsw_s2fopa vdd 0 f2opa outpa off offb tgate wn=4 wp=8
xci2paa f2ipa f2opa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pba f2ipa f2opa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pca f2ipa f2opa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pda f2ipa f2opa sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2opa f2opa 0 24f
* p side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1pa vdd 0 addpa vcma on onb tgate wn=1 wp=1
xsw_at2pa vdd 0 addpa vcma off offb tgate wn=1 wp=1
xsw_a1ipa vdd 0 a1pa outpa on onb tgate wn=1 wp=1
xsw_a1spa vdd 0 a1pa vcma off offb tgate wn=1 wp=4
xca1paa addpa a1pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pba addpa a1pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1pa a1pa 0 4f
xsw_a2ipa vdd 0 a2pa outpa off offb tgate wn=1 wp=1
xsw_a2spa vdd 0 a2pa vcma off offb tgate wn=4 wp=16
xca2paa addpa a2pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pba addpa a2pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pca addpa a2pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pda addpa a2pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pea addpa a2pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pfa addpa a2pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pga addpa a2pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pha addpa a2pa sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2pa a2pa 0 14f
caddpa addpa 0 10f
* p side, reset switches
xsw_rinpa vdd 0 sumna vcmia off offb tgate wn=1 wp=1
xsw_routpa vdd 0 outpa vcma off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumna sumna 0 20f
cw_outpa outpa 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f2ipa f2ipa vcmia 1G
rfl_f2opa f2opa vcma 1G
rfl_a2pa a2pa vcma 1G
* n side, integrator 1: Cs1 from vrefn in P1, Ci1 from outn
xsw_s1cna vdd 0 t1na vcmia off offb tgate wn=2 wp=4
xsw_s1tna vdd 0 t1na sumpa on onb tgate wn=2 wp=4
xcs1na t1na b1na sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1na b1na 0 25f
ct1na t1na 0 5f
xsw_s1ina vdd 0 b1na vcma off offb tgate wn=2 wp=4
xsw_s1dna vdd 0 b1na vrefna on onb tgate wn=2 wp=4
xsw_s1ena vdd 0 b1na vrefpa off offb tgate wn=2 wp=4
xsw_s1fina vdd 0 f1ina sumpa on onb tgate wn=4 wp=8
xsw_s1fona vdd 0 f1ona outna on onb tgate wn=4 wp=8
xci1naa f1ina f1ona sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1nba f1ina f1ona sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1ona f1ona 0 50f
* n side, integrator 2: Cs2 samples outn in P1, Ci2 in P2
xsw_s2ina vdd 0 b2na outna on onb tgate wn=1 wp=1
xsw_s2cna vdd 0 t2na vcmia on onb tgate wn=1 wp=1
xsw_s2mna vdd 0 b2na vcma off offb tgate wn=1 wp=1
xsw_s2tna vdd 0 t2na sumpa off offb tgate wn=1 wp=1
xcs2na t2na b2na sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2na b2na 0 6f
xsw_s2fina vdd 0 f2ina sumpa off offb tgate wn=4 wp=8
xsw_s2fona vdd 0 f2ona outna off offb tgate wn=4 wp=8
xci2naa f2ina f2ona sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nba f2ina f2ona sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nca f2ina f2ona sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nda f2ina f2ona sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2ona f2ona 0 24f
* n side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1na vdd 0 addna vcma on onb tgate wn=1 wp=1
xsw_at2na vdd 0 addna vcma off offb tgate wn=1 wp=1
xsw_a1ina vdd 0 a1na outna on onb tgate wn=1 wp=1
xsw_a1sna vdd 0 a1na vcma off offb tgate wn=1 wp=4
xca1naa addna a1na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nba addna a1na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1na a1na 0 4f
xsw_a2ina vdd 0 a2na outna off offb tgate wn=1 wp=1
xsw_a2sna vdd 0 a2na vcma off offb tgate wn=4 wp=16
xca2naa addna a2na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nba addna a2na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nca addna a2na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nda addna a2na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nea addna a2na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nfa addna a2na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nga addna a2na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nha addna a2na sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2na a2na 0 14f
caddna addna 0 10f
* n side, reset switches
xsw_rinna vdd 0 sumpa vcmia off offb tgate wn=1 wp=1
xsw_routna vdd 0 outna vcma off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumpa sumpa 0 20f
cw_outna outna 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f2ina f2ina vcmia 1G
rfl_f2ona f2ona vcma 1G
rfl_a2na a2na vcma 1G

*** copy b: integrator 1 in P1, outputs driven

* own references and bias, so that the copies cannot couple through them
vcm_srcb vcm_srcb 0 {vdd/2}
rcmb vcm_srcb vcmb 500
vcmi_srcb vcmi_srcb 0 0.5
rcmib vcmi_srcb vcmib 500
vrefp_srcb vrefp_srcb 0 {vdd/2+0.2}
rrefpb vrefp_srcb vrefpb 500
vrefn_srcb vrefn_srcb 0 {vdd/2-0.2}
rrefnb vrefn_srcb vrefnb 500
irefb vdd ibiasb 1u
xbiasb vdd 0 ibiasb vbpb vbpcb vbncb vbnb bias
xotab vdd 0 sumpb sumnb outpb outnb cmfbb vcmb vbpb vbpcb vbncb vbnb on onb off offb ota

* DC fixtures, as in ota_ac
bcmb fixcmb 0 v=(v(outpb)+v(outnb))/2-v(vcmb)+v(vbnb)
lcmb fixcmb cmfbb 1G
bfbpb fixpb 0 v=v(outpb)-v(vcmb)+v(vcmib)
bfbnb fixnb 0 v=v(outnb)-v(vcmb)+v(vcmib)
lfbpb fixpb sumnb 1G
lfbnb fixnb sumpb 1G
* common-mode drive, 1 A in all
iinjpb 0 outpb dc 0 ac 0.5
iinjnb 0 outnb dc 0 ac 0.5

* p side, integrator 1: Cs1 from vrefp in P1, Ci1 from outp
xsw_s1cpb vdd 0 t1pb vcmib off offb tgate wn=2 wp=4
xsw_s1tpb vdd 0 t1pb sumnb on onb tgate wn=2 wp=4
xcs1pb t1pb b1pb sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1pb b1pb 0 25f
ct1pb t1pb 0 5f
xsw_s1ipb vdd 0 b1pb vcmb off offb tgate wn=2 wp=4
xsw_s1dpb vdd 0 b1pb vrefpb on onb tgate wn=2 wp=4
xsw_s1epb vdd 0 b1pb vrefnb off offb tgate wn=2 wp=4
xsw_s1fipb vdd 0 f1ipb sumnb on onb tgate wn=4 wp=8
xsw_s1fopb vdd 0 f1opb outpb on onb tgate wn=4 wp=8
xci1pab f1ipb f1opb sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pbb f1ipb f1opb sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1opb f1opb 0 50f
* p side, integrator 2: Cs2 samples outp in P1, Ci2 in P2
xsw_s2ipb vdd 0 b2pb outpb on onb tgate wn=1 wp=1
xsw_s2cpb vdd 0 t2pb vcmib on onb tgate wn=1 wp=1
xsw_s2mpb vdd 0 b2pb vcmb off offb tgate wn=1 wp=1
xsw_s2tpb vdd 0 t2pb sumnb off offb tgate wn=1 wp=1
xcs2pb t2pb b2pb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2pb b2pb 0 6f
xsw_s2fipb vdd 0 f2ipb sumnb off offb tgate wn=4 wp=8
xsw_s2fopb vdd 0 f2opb outpb off offb tgate wn=4 wp=8
xci2pab f2ipb f2opb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pbb f2ipb f2opb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pcb f2ipb f2opb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pdb f2ipb f2opb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2opb f2opb 0 24f
* p side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1pb vdd 0 addpb vcmb on onb tgate wn=1 wp=1
xsw_at2pb vdd 0 addpb vcmb off offb tgate wn=1 wp=1
xsw_a1ipb vdd 0 a1pb outpb on onb tgate wn=1 wp=1
xsw_a1spb vdd 0 a1pb vcmb off offb tgate wn=1 wp=4
xca1pab addpb a1pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pbb addpb a1pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1pb a1pb 0 4f
xsw_a2ipb vdd 0 a2pb outpb off offb tgate wn=1 wp=1
xsw_a2spb vdd 0 a2pb vcmb off offb tgate wn=4 wp=16
xca2pab addpb a2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pbb addpb a2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pcb addpb a2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pdb addpb a2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2peb addpb a2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pfb addpb a2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pgb addpb a2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2phb addpb a2pb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2pb a2pb 0 14f
caddpb addpb 0 10f
* p side, reset switches
xsw_rinpb vdd 0 sumnb vcmib off offb tgate wn=1 wp=1
xsw_routpb vdd 0 outpb vcmb off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumnb sumnb 0 20f
cw_outpb outpb 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f2ipb f2ipb vcmib 1G
rfl_f2opb f2opb vcmb 1G
rfl_a2pb a2pb vcmb 1G
* n side, integrator 1: Cs1 from vrefn in P1, Ci1 from outn
xsw_s1cnb vdd 0 t1nb vcmib off offb tgate wn=2 wp=4
xsw_s1tnb vdd 0 t1nb sumpb on onb tgate wn=2 wp=4
xcs1nb t1nb b1nb sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1nb b1nb 0 25f
ct1nb t1nb 0 5f
xsw_s1inb vdd 0 b1nb vcmb off offb tgate wn=2 wp=4
xsw_s1dnb vdd 0 b1nb vrefnb on onb tgate wn=2 wp=4
xsw_s1enb vdd 0 b1nb vrefpb off offb tgate wn=2 wp=4
xsw_s1finb vdd 0 f1inb sumpb on onb tgate wn=4 wp=8
xsw_s1fonb vdd 0 f1onb outnb on onb tgate wn=4 wp=8
xci1nab f1inb f1onb sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1nbb f1inb f1onb sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1onb f1onb 0 50f
* n side, integrator 2: Cs2 samples outn in P1, Ci2 in P2
xsw_s2inb vdd 0 b2nb outnb on onb tgate wn=1 wp=1
xsw_s2cnb vdd 0 t2nb vcmib on onb tgate wn=1 wp=1
xsw_s2mnb vdd 0 b2nb vcmb off offb tgate wn=1 wp=1
xsw_s2tnb vdd 0 t2nb sumpb off offb tgate wn=1 wp=1
xcs2nb t2nb b2nb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2nb b2nb 0 6f
xsw_s2finb vdd 0 f2inb sumpb off offb tgate wn=4 wp=8
xsw_s2fonb vdd 0 f2onb outnb off offb tgate wn=4 wp=8
xci2nab f2inb f2onb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nbb f2inb f2onb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2ncb f2inb f2onb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2ndb f2inb f2onb sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2onb f2onb 0 24f
* n side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1nb vdd 0 addnb vcmb on onb tgate wn=1 wp=1
xsw_at2nb vdd 0 addnb vcmb off offb tgate wn=1 wp=1
xsw_a1inb vdd 0 a1nb outnb on onb tgate wn=1 wp=1
xsw_a1snb vdd 0 a1nb vcmb off offb tgate wn=1 wp=4
xca1nab addnb a1nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nbb addnb a1nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1nb a1nb 0 4f
xsw_a2inb vdd 0 a2nb outnb off offb tgate wn=1 wp=1
xsw_a2snb vdd 0 a2nb vcmb off offb tgate wn=4 wp=16
xca2nab addnb a2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nbb addnb a2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ncb addnb a2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ndb addnb a2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2neb addnb a2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nfb addnb a2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ngb addnb a2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nhb addnb a2nb sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2nb a2nb 0 14f
caddnb addnb 0 10f
* n side, reset switches
xsw_rinnb vdd 0 sumpb vcmib off offb tgate wn=1 wp=1
xsw_routnb vdd 0 outnb vcmb off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumpb sumpb 0 20f
cw_outnb outnb 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f2inb f2inb vcmib 1G
rfl_f2onb f2onb vcmb 1G
rfl_a2nb a2nb vcmb 1G

*** copy c: integrator 2 in P2, cmfb driven

* own references and bias, so that the copies cannot couple through them
vcm_srcc vcm_srcc 0 {vdd/2}
rcmc vcm_srcc vcmc 500
vcmi_srcc vcmi_srcc 0 0.5
rcmic vcmi_srcc vcmic 500
vrefp_srcc vrefp_srcc 0 {vdd/2+0.2}
rrefpc vrefp_srcc vrefpc 500
vrefn_srcc vrefn_srcc 0 {vdd/2-0.2}
rrefnc vrefn_srcc vrefnc 500
irefc vdd ibiasc 1u
xbiasc vdd 0 ibiasc vbpc vbpcc vbncc vbnc bias
xotac vdd 0 sumpc sumnc outpc outnc cmfbc vcmc vbpc vbpcc vbncc vbnc off offb on onb ota

* DC fixtures, as in ota_ac
bcmc fixcmc 0 v=(v(outpc)+v(outnc))/2-v(vcmc)+v(vbnc)
bfbpc fixpc 0 v=v(outpc)-v(vcmc)+v(vcmic)
bfbnc fixnc 0 v=v(outnc)-v(vcmc)+v(vcmic)
lfbpc fixpc sumnc 1G
lfbnc fixnc sumpc 1G
* the CMFB fixture is direct here and carries the drive, with the current read beside it
vdrivec fixcmc drivec dc 0 ac 1
vmeterc drivec cmfbc dc 0

* p side, integrator 1: Cs1 from vrefp in P1, Ci1 from outp
xsw_s1cpc vdd 0 t1pc vcmic on onb tgate wn=2 wp=4
xsw_s1tpc vdd 0 t1pc sumnc off offb tgate wn=2 wp=4
xcs1pc t1pc b1pc sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1pc b1pc 0 25f
ct1pc t1pc 0 5f
xsw_s1ipc vdd 0 b1pc vcmc on onb tgate wn=2 wp=4
xsw_s1dpc vdd 0 b1pc vrefpc off offb tgate wn=2 wp=4
xsw_s1epc vdd 0 b1pc vrefnc off offb tgate wn=2 wp=4
xsw_s1fipc vdd 0 f1ipc sumnc off offb tgate wn=4 wp=8
xsw_s1fopc vdd 0 f1opc outpc off offb tgate wn=4 wp=8
xci1pac f1ipc f1opc sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pbc f1ipc f1opc sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1opc f1opc 0 50f
* p side, integrator 2: Cs2 samples outp in P1, Ci2 in P2
xsw_s2ipc vdd 0 b2pc outpc off offb tgate wn=1 wp=1
xsw_s2cpc vdd 0 t2pc vcmic off offb tgate wn=1 wp=1
xsw_s2mpc vdd 0 b2pc vcmc on onb tgate wn=1 wp=1
xsw_s2tpc vdd 0 t2pc sumnc on onb tgate wn=1 wp=1
xcs2pc t2pc b2pc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2pc b2pc 0 6f
xsw_s2fipc vdd 0 f2ipc sumnc on onb tgate wn=4 wp=8
xsw_s2fopc vdd 0 f2opc outpc on onb tgate wn=4 wp=8
xci2pac f2ipc f2opc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pbc f2ipc f2opc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pcc f2ipc f2opc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pdc f2ipc f2opc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2opc f2opc 0 24f
* p side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1pc vdd 0 addpc vcmc off offb tgate wn=1 wp=1
xsw_at2pc vdd 0 addpc vcmc on onb tgate wn=1 wp=1
xsw_a1ipc vdd 0 a1pc outpc off offb tgate wn=1 wp=1
xsw_a1spc vdd 0 a1pc vcmc off offb tgate wn=1 wp=4
xca1pac addpc a1pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pbc addpc a1pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1pc a1pc 0 4f
xsw_a2ipc vdd 0 a2pc outpc on onb tgate wn=1 wp=1
xsw_a2spc vdd 0 a2pc vcmc off offb tgate wn=4 wp=16
xca2pac addpc a2pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pbc addpc a2pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pcc addpc a2pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pdc addpc a2pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pec addpc a2pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pfc addpc a2pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pgc addpc a2pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2phc addpc a2pc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2pc a2pc 0 14f
caddpc addpc 0 10f
* p side, reset switches
xsw_rinpc vdd 0 sumnc vcmic off offb tgate wn=1 wp=1
xsw_routpc vdd 0 outpc vcmc off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumnc sumnc 0 20f
cw_outpc outpc 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f1ipc f1ipc vcmic 1G
rfl_f1opc f1opc vcmc 1G
rfl_a1pc a1pc vcmc 1G
* n side, integrator 1: Cs1 from vrefn in P1, Ci1 from outn
xsw_s1cnc vdd 0 t1nc vcmic on onb tgate wn=2 wp=4
xsw_s1tnc vdd 0 t1nc sumpc off offb tgate wn=2 wp=4
xcs1nc t1nc b1nc sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1nc b1nc 0 25f
ct1nc t1nc 0 5f
xsw_s1inc vdd 0 b1nc vcmc on onb tgate wn=2 wp=4
xsw_s1dnc vdd 0 b1nc vrefnc off offb tgate wn=2 wp=4
xsw_s1enc vdd 0 b1nc vrefpc off offb tgate wn=2 wp=4
xsw_s1finc vdd 0 f1inc sumpc off offb tgate wn=4 wp=8
xsw_s1fonc vdd 0 f1onc outnc off offb tgate wn=4 wp=8
xci1nac f1inc f1onc sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1nbc f1inc f1onc sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1onc f1onc 0 50f
* n side, integrator 2: Cs2 samples outn in P1, Ci2 in P2
xsw_s2inc vdd 0 b2nc outnc off offb tgate wn=1 wp=1
xsw_s2cnc vdd 0 t2nc vcmic off offb tgate wn=1 wp=1
xsw_s2mnc vdd 0 b2nc vcmc on onb tgate wn=1 wp=1
xsw_s2tnc vdd 0 t2nc sumpc on onb tgate wn=1 wp=1
xcs2nc t2nc b2nc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2nc b2nc 0 6f
xsw_s2finc vdd 0 f2inc sumpc on onb tgate wn=4 wp=8
xsw_s2fonc vdd 0 f2onc outnc on onb tgate wn=4 wp=8
xci2nac f2inc f2onc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nbc f2inc f2onc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2ncc f2inc f2onc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2ndc f2inc f2onc sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2onc f2onc 0 24f
* n side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1nc vdd 0 addnc vcmc off offb tgate wn=1 wp=1
xsw_at2nc vdd 0 addnc vcmc on onb tgate wn=1 wp=1
xsw_a1inc vdd 0 a1nc outnc off offb tgate wn=1 wp=1
xsw_a1snc vdd 0 a1nc vcmc off offb tgate wn=1 wp=4
xca1nac addnc a1nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nbc addnc a1nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1nc a1nc 0 4f
xsw_a2inc vdd 0 a2nc outnc on onb tgate wn=1 wp=1
xsw_a2snc vdd 0 a2nc vcmc off offb tgate wn=4 wp=16
xca2nac addnc a2nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nbc addnc a2nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ncc addnc a2nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ndc addnc a2nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nec addnc a2nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nfc addnc a2nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ngc addnc a2nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nhc addnc a2nc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2nc a2nc 0 14f
caddnc addnc 0 10f
* n side, reset switches
xsw_rinnc vdd 0 sumpc vcmic off offb tgate wn=1 wp=1
xsw_routnc vdd 0 outnc vcmc off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumpc sumpc 0 20f
cw_outnc outnc 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f1inc f1inc vcmic 1G
rfl_f1onc f1onc vcmc 1G
rfl_a1nc a1nc vcmc 1G

*** copy d: integrator 2 in P2, outputs driven

* own references and bias, so that the copies cannot couple through them
vcm_srcd vcm_srcd 0 {vdd/2}
rcmd vcm_srcd vcmd 500
vcmi_srcd vcmi_srcd 0 0.5
rcmid vcmi_srcd vcmid 500
vrefp_srcd vrefp_srcd 0 {vdd/2+0.2}
rrefpd vrefp_srcd vrefpd 500
vrefn_srcd vrefn_srcd 0 {vdd/2-0.2}
rrefnd vrefn_srcd vrefnd 500
irefd vdd ibiasd 1u
xbiasd vdd 0 ibiasd vbpd vbpcd vbncd vbnd bias
xotad vdd 0 sumpd sumnd outpd outnd cmfbd vcmd vbpd vbpcd vbncd vbnd off offb on onb ota

* DC fixtures, as in ota_ac
bcmd fixcmd 0 v=(v(outpd)+v(outnd))/2-v(vcmd)+v(vbnd)
lcmd fixcmd cmfbd 1G
bfbpd fixpd 0 v=v(outpd)-v(vcmd)+v(vcmid)
bfbnd fixnd 0 v=v(outnd)-v(vcmd)+v(vcmid)
lfbpd fixpd sumnd 1G
lfbnd fixnd sumpd 1G
* common-mode drive, 1 A in all
iinjpd 0 outpd dc 0 ac 0.5
iinjnd 0 outnd dc 0 ac 0.5

* p side, integrator 1: Cs1 from vrefp in P1, Ci1 from outp
xsw_s1cpd vdd 0 t1pd vcmid on onb tgate wn=2 wp=4
xsw_s1tpd vdd 0 t1pd sumnd off offb tgate wn=2 wp=4
xcs1pd t1pd b1pd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1pd b1pd 0 25f
ct1pd t1pd 0 5f
xsw_s1ipd vdd 0 b1pd vcmd on onb tgate wn=2 wp=4
xsw_s1dpd vdd 0 b1pd vrefpd off offb tgate wn=2 wp=4
xsw_s1epd vdd 0 b1pd vrefnd off offb tgate wn=2 wp=4
xsw_s1fipd vdd 0 f1ipd sumnd off offb tgate wn=4 wp=8
xsw_s1fopd vdd 0 f1opd outpd off offb tgate wn=4 wp=8
xci1pad f1ipd f1opd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1pbd f1ipd f1opd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1opd f1opd 0 50f
* p side, integrator 2: Cs2 samples outp in P1, Ci2 in P2
xsw_s2ipd vdd 0 b2pd outpd off offb tgate wn=1 wp=1
xsw_s2cpd vdd 0 t2pd vcmid off offb tgate wn=1 wp=1
xsw_s2mpd vdd 0 b2pd vcmd on onb tgate wn=1 wp=1
xsw_s2tpd vdd 0 t2pd sumnd on onb tgate wn=1 wp=1
xcs2pd t2pd b2pd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2pd b2pd 0 6f
xsw_s2fipd vdd 0 f2ipd sumnd on onb tgate wn=4 wp=8
xsw_s2fopd vdd 0 f2opd outpd on onb tgate wn=4 wp=8
xci2pad f2ipd f2opd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pbd f2ipd f2opd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pcd f2ipd f2opd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2pdd f2ipd f2opd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2opd f2opd 0 24f
* p side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1pd vdd 0 addpd vcmd off offb tgate wn=1 wp=1
xsw_at2pd vdd 0 addpd vcmd on onb tgate wn=1 wp=1
xsw_a1ipd vdd 0 a1pd outpd off offb tgate wn=1 wp=1
xsw_a1spd vdd 0 a1pd vcmd off offb tgate wn=1 wp=4
xca1pad addpd a1pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1pbd addpd a1pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1pd a1pd 0 4f
xsw_a2ipd vdd 0 a2pd outpd on onb tgate wn=1 wp=1
xsw_a2spd vdd 0 a2pd vcmd off offb tgate wn=4 wp=16
xca2pad addpd a2pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pbd addpd a2pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pcd addpd a2pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pdd addpd a2pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ped addpd a2pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pfd addpd a2pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2pgd addpd a2pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2phd addpd a2pd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2pd a2pd 0 14f
caddpd addpd 0 10f
* p side, reset switches
xsw_rinpd vdd 0 sumnd vcmid off offb tgate wn=1 wp=1
xsw_routpd vdd 0 outpd vcmd off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumnd sumnd 0 20f
cw_outpd outpd 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f1ipd f1ipd vcmid 1G
rfl_f1opd f1opd vcmd 1G
rfl_a1pd a1pd vcmd 1G
* n side, integrator 1: Cs1 from vrefn in P1, Ci1 from outn
xsw_s1cnd vdd 0 t1nd vcmid on onb tgate wn=2 wp=4
xsw_s1tnd vdd 0 t1nd sumpd off offb tgate wn=2 wp=4
xcs1nd t1nd b1nd sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cb1nd b1nd 0 25f
ct1nd t1nd 0 5f
xsw_s1ind vdd 0 b1nd vcmd on onb tgate wn=2 wp=4
xsw_s1dnd vdd 0 b1nd vrefnd off offb tgate wn=2 wp=4
xsw_s1end vdd 0 b1nd vrefpd off offb tgate wn=2 wp=4
xsw_s1find vdd 0 f1ind sumpd off offb tgate wn=4 wp=8
xsw_s1fond vdd 0 f1ond outnd off offb tgate wn=4 wp=8
xci1nad f1ind f1ond sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
xci1nbd f1ind f1ond sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
cf1ond f1ond 0 50f
* n side, integrator 2: Cs2 samples outn in P1, Ci2 in P2
xsw_s2ind vdd 0 b2nd outnd off offb tgate wn=1 wp=1
xsw_s2cnd vdd 0 t2nd vcmid off offb tgate wn=1 wp=1
xsw_s2mnd vdd 0 b2nd vcmd on onb tgate wn=1 wp=1
xsw_s2tnd vdd 0 t2nd sumpd on onb tgate wn=1 wp=1
xcs2nd t2nd b2nd sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cb2nd b2nd 0 6f
xsw_s2find vdd 0 f2ind sumpd on onb tgate wn=4 wp=8
xsw_s2fond vdd 0 f2ond outnd on onb tgate wn=4 wp=8
xci2nad f2ind f2ond sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2nbd f2ind f2ond sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2ncd f2ind f2ond sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2ndd f2ind f2ond sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
cf2ond f2ond 0 24f
* n side, adder: Ca1 samples in P1, Ca2 in P2, top plates held at vcm
xsw_at1nd vdd 0 addnd vcmd off offb tgate wn=1 wp=1
xsw_at2nd vdd 0 addnd vcmd on onb tgate wn=1 wp=1
xsw_a1ind vdd 0 a1nd outnd off offb tgate wn=1 wp=1
xsw_a1snd vdd 0 a1nd vcmd off offb tgate wn=1 wp=4
xca1nad addnd a1nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca1nbd addnd a1nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca1nd a1nd 0 4f
xsw_a2ind vdd 0 a2nd outnd on onb tgate wn=1 wp=1
xsw_a2snd vdd 0 a2nd vcmd off offb tgate wn=4 wp=16
xca2nad addnd a2nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nbd addnd a2nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ncd addnd a2nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ndd addnd a2nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ned addnd a2nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nfd addnd a2nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2ngd addnd a2nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xca2nhd addnd a2nd sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
ca2nd a2nd 0 14f
caddnd addnd 0 10f
* n side, reset switches
xsw_rinnd vdd 0 sumpd vcmid off offb tgate wn=1 wp=1
xsw_routnd vdd 0 outnd vcmd off offb tgate wn=4 wp=16
* wire loads, estimated
cw_sumpd sumpd 0 20f
cw_outnd outnd 0 30f
* DC paths for the plates that float in this phase, open at every frequency measured
rfl_f1ind f1ind vcmid 1G
rfl_f1ond f1ond vcmd 1G
rfl_a1nd a1nd vcmd 1G

* start the operating point near its solution, which the high-gain fixtures need
.nodeset v(outpa)={vdd/2} v(outna)={vdd/2} v(sumpa)=0.5 v(sumna)=0.5
.nodeset v(outpb)={vdd/2} v(outnb)={vdd/2} v(sumpb)=0.5 v(sumnb)=0.5
.nodeset v(outpc)={vdd/2} v(outnc)={vdd/2} v(sumpc)=0.5 v(sumnc)=0.5
.nodeset v(outpd)={vdd/2} v(outnd)={vdd/2} v(sumpd)=0.5 v(sumnd)=0.5

.control
op
let cm_error_a_mv = 1000*((v(outpa)+v(outna))/2 - v(vcma))
let cm_error_b_mv = 1000*((v(outpb)+v(outnb))/2 - v(vcmb))
let cm_error_c_mv = 1000*((v(outpc)+v(outnc))/2 - v(vcmc))
let cm_error_d_mv = 1000*((v(outpd)+v(outnd))/2 - v(vcmd))
* the fixtures must hold with no drop, or the operating point is not the steady state
let fixture_error_mv = 1000*(abs(v(fixcma)-v(cmfba))+abs(v(fixpa)-v(sumna))+abs(v(fixna)-v(sumpa))+abs(v(fixcmb)-v(cmfbb))+abs(v(fixpb)-v(sumnb))+abs(v(fixnb)-v(sumpb))+abs(v(fixcmc)-v(cmfbc))+abs(v(fixpc)-v(sumnc))+abs(v(fixnc)-v(sumpc))+abs(v(fixcmd)-v(cmfbd))+abs(v(fixpd)-v(sumnd))+abs(v(fixnd)-v(sumpd)))
print cm_error_a_mv cm_error_b_mv cm_error_c_mv cm_error_d_mv fixture_error_mv
if abs(cm_error_a_mv) < 10 & abs(cm_error_b_mv) < 10 & abs(cm_error_c_mv) < 10 & abs(cm_error_d_mv) < 10 & fixture_error_mv < 0.01
  ac dec 40 1k 1g

  * return ratio, integrator 1 network
  let gain_c = ((v(outpa)+v(outna))/2)/v(cmfba)
  let admittance_c = i(vmetera)/v(cmfba)
  let vo = (v(outpb)+v(outnb))/2
  let beta = v(cmfbb)/vo
  let yoo = 1/(vo*(1-gain_c*beta))
  let yoc = -gain_c*yoo
  let ycc = admittance_c/(1-beta*gain_c)
  let yco = -beta*ycc
  let t1 = -yco*(yoc-yco)/(ycc*yoo-yco*yco)
  let t1_mag = mag(t1)
  let t1_phase = 180/pi*cph(t1)

  * return ratio, integrator 2 network
  let gain_c = ((v(outpc)+v(outnc))/2)/v(cmfbc)
  let admittance_c = i(vmeterc)/v(cmfbc)
  let vo = (v(outpd)+v(outnd))/2
  let beta = v(cmfbd)/vo
  let yoo = 1/(vo*(1-gain_c*beta))
  let yoc = -gain_c*yoo
  let ycc = admittance_c/(1-beta*gain_c)
  let yco = -beta*ycc
  let t2 = -yco*(yoc-yco)/(ycc*yoo-yco*yco)
  let t2_mag = mag(t2)
  let t2_phase = 180/pi*cph(t2)

  * margins at the first unity crossing
  meas ac cm_ugf_hz when t1_mag=1
  meas ac cm_ugf_p2_hz when t2_mag=1
  meas ac cm_phase_p1 find t1_phase when t1_mag=1
  meas ac cm_phase_p2 find t2_phase when t2_mag=1
  let phase_margin_deg = 180 + cm_phase_p1
  let cm_margin_p2_deg = 180 + cm_phase_p2
  let cm_loop_gain_db = db(t1_mag[0])
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "cm_margin_p2_deg = $&cm_margin_p2_deg"
  echo "cm_loop_gain_db = $&cm_loop_gain_db"
end
.endc
.end
