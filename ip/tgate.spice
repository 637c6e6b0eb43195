* CMOS transmission gate
.subckt tgate vdd vss a b en enb wn=1 wp=2
* minimum length for the lowest on-resistance and charge
xn a en b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
* LVT, because a standard PMOS passes nothing near vcm or vrefp at 1.62 V and -40 C
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tgate
