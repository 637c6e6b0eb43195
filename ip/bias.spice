* Low-voltage cascode bias for the OTA
.subckt bias vdd vss ibias vbp vbpc vbnc vbn

* reference diode, 1 uA from the bench, the unit of the bias's own NMOS mirror
* Only the NMOS copies below share this 5/10 unit, since the OTA's sinks are a unit of their own
* (1.5/10). Every branch follows from the bench current, so the bias has no loop and needs no
* start-up circuit.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS copies of the reference, 0.5 and 0.25 uA
* Reference units in series rather than narrower devices, which fall in other size bins.
* The upper unit of each stack sits above vss, so its body effect takes the copies about 5 %
* under their ratio (0.467 to 0.478 uA for vbp over the corners), and every OTA current follows.
xmp1 vbp ibias vmp1 vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 vmp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc1 vbpc ibias vmpc1 vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc2 vmpc1 ibias vmpc2 vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc3 vmpc2 ibias vmpc3 vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc4 vmpc3 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS source gate, one OTA source unit as a cascoded diode
* Its cascode holds it at the OTA sources' own source-drain voltage.
xpd vpmid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdc vbp vbpc vpmid vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS cascode gate, 0.25 uA
* A long LVT diode puts the OTA sources 0.28 to 0.39 V below vdd over the corners, about
* 0.09 V above their saturation voltage.
xpcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS sink gate, one cascoded source unit into a diode of the sink's density at half its current
* The sinks track the PMOS sources through vbp alone, which sets the output common mode. A stack
* of two sink units would match on paper, but at the sinks' strong inversion its lower device
* sits deep in triode and put the output common mode 7 mV low at ss_hot. The diode is one device
* at twice the sinks' length, and W 1.46 rather than 1.5 makes up for its drain sitting 0.5 V
* above theirs, which left the common mode 4 mV high.
xns vnsmid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnsc vbn vbpc vnsmid vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.42 as=0.42 pd=3.5 ps=3.5

* NMOS cascode gate, two source units in series into two long diodes in series, 0.25 uA
* W/L 1/80 puts the OTA sinks 0.27 to 0.36 V above vss behind their cascodes, 69 to 103 mV
* above their saturation voltage over the corners (69 mV at ff_hot).
xnc1 vncmid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 vbnc vbp vncmid vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncd1 vbnc vbnc vncd vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xncd2 vncd vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
