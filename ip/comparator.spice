* StrongARM comparator with an SR latch on its outputs
.subckt comparator vdd vss inp inn clk outp outn

* clocked tail, as wide as the pair so it drops little of the 0.81 V common mode
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, small beside the 550 fF adder to keep the kickback low
xinp dp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinn dn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* regenerative latch, near minimum because its nodes carry only a few fF
xlnp lp ln dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn ln lp dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge of the latch and pair drains while clk is low, minimum width because the hold slot is long
xplp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpdp dp clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xpdn dn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output inverters at minimum, so the latch nodes see equal loads whatever the held state
* PMOS that hold off with the full supply across them are at L 0.25, because at L 0.15 each
* leaks about 50 nA/um at ff and 85 C.
xisn setp lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xisp setp lp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xirn setn ln vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xirp setn ln vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NOR SR latch, outp set by lp falling (inp above inn), PMOS four times the NMOS for the series pair
xqp1 qp setn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xqp2 outp outn qp vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xqn1 outp setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xqn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp1 qn setp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrp2 outn outp qn vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xrn1 outn setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends comparator
