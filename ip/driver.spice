* Phase buffer with true and complement outputs
.subckt driver vdd vss in out outb wn=2 wp=5
* PMOS at L 0.25, because at L 0.15 an off PMOS leaks about 50 nA/um at ff and 85 C

* small first stage, so the logic output sees little load
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.37 as=0.37 pd=3.1 ps=3.1

* output stages sized by the switch gates they drive
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn3 outb out vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp3 outb out vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends driver
