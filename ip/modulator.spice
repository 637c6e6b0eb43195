* Tokeel second-order modulator with one shared OTA

.subckt modulator vdd vss vinp vinn vrefp vrefn vcm vcmi ibias ph1 ph1d ph2 ph2d phr phs phc dacp dacn chop cmp
+ ph1e ph2e ph2de

* Phase drivers
xdrv1 vdd vss ph1 p1 p1b driver
xdrv1d vdd vss ph1d p1d p1db driver
xdrv2 vdd vss ph2 p2 p2b driver
xdrv2d vdd vss ph2d p2d p2db driver
xdrvr vdd vss phr pr prb driver
xdrvs vdd vss phs ps psb driver
xdrvc vdd vss phc pc pcb driver
xdrvdp vdd vss dacp dp dpb driver
xdrvdn vdd vss dacn dn dnb driver
xdrvch vdd vss chop ch chb driver
xdrv1e vdd vss ph1e p1e p1eb driver
xdrv2e vdd vss ph2e p2e p2eb driver
xdrv2de vdd vss ph2de p2de p2deb driver

* Shared OTA and its bias
* The positive signal path sums into the OTA's inverting input, so outp rises with vinp.
* The chopper sits inside the OTA cell, at its terminals, so every switch of the network, the
* adder's among them, sees one polarity in both chop states and needs no crossed copy.
xbias vdd vss ibias vbp vbpc vbnc vbn bias
xota vdd vss sumn sump outp outn cmfb vcm vbp vbpc vbnc vbn p1 p1b p2 p2b ch chb ota

* Reset, integrators and adder
xnet vdd vss sump sumn outp outn vinp vinn vrefp vrefn vcm vcmi
+ p1 p1b p1d p1db p2 p2b p2d p2db pr prb ps psb dp dpb dn dnb addp addn p1e p2e p2de p2deb sc_network

* Comparator
* The adder inverts, so the negative sum node goes to the comparator's positive input.
xcmp vdd vss addn addp pc cmp cmpb comparator

.ends modulator
