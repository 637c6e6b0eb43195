* Estimated wiring between the drawn leaves, until the core is drawn
* Only benches that join the leaves at schematic level instantiate these, beside the cells.

* OTA nodes between the network and the OTA
.subckt node_wiring vss sump sumn outp outn
csump sump vss 20f
csumn sumn vss 20f
coutp outp vss 30f
coutn outn vss 30f
.ends node_wiring

* phase lines from the drivers to the OTA and the network
.subckt phase_wiring vss p1 p1b p2 p2b
cwp1 p1 vss 40f
cwp1b p1b vss 40f
cwp2 p2 vss 40f
cwp2b p2b vss 40f
.ends phase_wiring
