* Phase buffer with true and complement outputs
* One size for every phase line, so one drawn cell serves every instance.
.subckt driver vdd vss in out outb
* PMOS at L 0.25, because at L 0.15 an off PMOS leaks about 50 nA/um at ff and 85 C

* small first stage, so the logic output sees little load
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1

* output stages sized by the switch gates they drive, fourteen on the busiest phase line
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xn3 outb out vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 outb out vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends driver
