Capacitor ratios of the switched-capacitor network, k1 in phase 1 and k2 in phase 2

* Each ratio is the AC current into a summing node from the sampling side over the current from
* the output, with one source driven in each AC run. The summing nodes sit on vcmi through 0 V
* sources, so their own wiring stays at AC ground and only the capacitors and the couplings from
* the driven nets count. At 10 kHz the switches' resistance and leakage are negligible.

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 0.5
vhigh high 0 {vdd}

* integration phase 1: p1, p1d and dp high
vrefp1 vrefp1 0 dc {vdd/2+0.2} ac 0
vrefn1 vrefn1 0 dc {vdd/2-0.2} ac 0
voutp1 outp1 0 dc {vdd/2} ac 0
voutn1 outn1 0 dc {vdd/2} ac 0
vsump1 sump1 vcmi 0
vsumn1 sumn1 vcmi 0
xone vdd 0 sump1 sumn1 outp1 outn1 vcm vcm vrefp1 vrefn1 vcm vcmi
+ high 0 high 0 0 high 0 high 0 high 0 high high 0 0 high addp1 addn1 high 0 0 high sc_network

* integration phase 2: p2 and p2d high, Cs2 driven from vcm through its bottom-plate switch
vrefp2 vrefp2 0 {vdd/2+0.2}
vrefn2 vrefn2 0 {vdd/2-0.2}
vcm2 vcm2 0 dc {vdd/2} ac 0
voutp2 outp2 0 dc {vdd/2} ac 0
voutn2 outn2 0 dc {vdd/2} ac 0
vsump2 sump2 vcmi 0
vsumn2 sumn2 vcmi 0
xtwo vdd 0 sump2 sumn2 outp2 outn2 vcm vcm vrefp2 vrefn2 vcm2 vcmi
+ 0 high 0 high high 0 high 0 0 high 0 high 0 high 0 high addp2 addn2 0 high high 0 sc_network

.control
op
alter @vrefp1[acmag] = 1
ac lin 1 10k 10k
let from_refp = i(vsump1)
alter @vrefp1[acmag] = 0
alter @vrefn1[acmag] = 1
alter @vcm2[acmag] = 1
ac lin 1 10k 10k
let from_refn = i(vsumn1)
let from_cm_p = i(vsump2)
let from_cm_n = i(vsumn2)
alter @vrefn1[acmag] = 0
alter @vcm2[acmag] = 0
alter @voutp1[acmag] = 1
alter @voutp2[acmag] = 1
ac lin 1 10k 10k
let from_outp1 = i(vsump1)
let from_outp2 = i(vsump2)
alter @voutp1[acmag] = 0
alter @voutp2[acmag] = 0
alter @voutn1[acmag] = 1
alter @voutn2[acmag] = 1
ac lin 1 10k 10k
let from_outn1 = i(vsumn1)
let from_outn2 = i(vsumn2)
let k1p = mag(ac1.from_refp) / mag(ac3.from_outp1)
let k1n = mag(ac2.from_refn) / mag(ac4.from_outn1)
let k2p = mag(ac2.from_cm_p) / mag(ac3.from_outp2)
let k2n = mag(ac2.from_cm_n) / mag(ac4.from_outn2)
print k1p k1n k2p k2n
.endc
