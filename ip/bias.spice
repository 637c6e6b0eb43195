* Low-voltage cascode bias for the OTA
.subckt bias vdd vss ibias vbp vbpc vbnc vbn

* reference diode, 1 uA from the bench, one OTA sink unit
* Every branch follows from the bench current, so the bias has no loop and needs no start-up circuit.
xref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS copies of the reference, 0.5 and 0.25 uA
* Reference units in series rather than narrower devices, which fall in other size bins.
xmp1 vbp ibias vmp1 vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmp2 vmp1 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc1 vbpc ibias vmpc1 vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc2 vmpc1 ibias vmpc2 vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc3 vmpc2 ibias vmpc3 vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmpc4 vmpc3 ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS source gate, one OTA source unit as a cascoded diode
* Its cascode holds it at the OTA sources' own source-drain voltage.
xpd vpmid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpdc vbp vbpc vpmid vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS cascode gate, 0.25 uA
* A long LVT diode puts the OTA sources 0.23 to 0.32 V below vdd over the corners.
xpcd vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58

* NMOS sink gate, one cascoded source unit into two sink units in series
* The series pair has the sinks' current density at half their current, and the sinks
* track the PMOS sources through vbp alone, which sets the output common mode.
xns vnsmid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnsc vbn vbpc vnsmid vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnd1 vbn vbn vndmid vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xnd2 vndmid vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS cascode gate, two source units in series into a long diode, 0.25 uA
* W/L 1/40 puts the OTA sinks about 0.2 V above vss behind their cascodes.
xnc1 vncmid vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc2 vbnc vbp vncmid vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xncd vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends bias
