* DC fixtures of the OTA benches

* The refresh holds vcm - vbn across the CMFB capacitors, and the integrator's feedback holds
* the inputs vcm - vcmi below the outputs. Each is reproduced by a source that senses its nodes
* and drives through 1 GH, a short at DC and open at every frequency measured.
* A 1 TOhm resistor is not used, because it is no larger than the simulator's gmin across each
* junction, and the 2 pA of junction leakage on cmfb at 85 C would drop volts across it.
* inp and inn are the nodes that feed the OTA's inputs: its own inputs in an open-loop bench,
* the network's side of the break in a loop-gain bench.

* Newton from the nodesets alone can land the high-gain fixtures on a false operating point or
* fail outright on some mismatch samples (tt sample 2 of model_loop gave an output common mode
* 270 mV low), so the operating point starts from gmin stepping.
.option noopiter

* gates on the operating point
* A copy whose output common mode is more than cm_gate_mv off vcm has left its linear range.
* More than fixture_gate_mv across a 1 GH short means ngspice accepted an operating point that
* did not converge.
.csparam cm_gate_mv=10
.csparam fixture_gate_mv=0.01

.subckt dc_fixture outp outn inp inn cmfb vcm vcmi vbn
bcm fixcm 0 v=(v(outp)+v(outn))/2-v(vcm)+v(vbn)
lcm fixcm cmfb 1G
bfbp fixp 0 v=v(outp)-v(vcm)+v(vcmi)
bfbn fixn 0 v=v(outn)-v(vcm)+v(vcmi)
lfbp fixp inn 1G
lfbn fixn inp 1G

* figures of the operating point, in mV
* The drops stay signed and linear, so that they hold exactly for whatever node voltages
* ngspice reports. The bench takes their magnitudes.
bcm_error cm_error_mv 0 v=1000*((v(outp)+v(outn))/2-v(vcm))
bdrop_cm drop_cm_mv 0 v=1000*(v(fixcm)-v(cmfb))
bdrop_p drop_p_mv 0 v=1000*(v(fixp)-v(inn))
bdrop_n drop_n_mv 0 v=1000*(v(fixn)-v(inp))

* start near the solution, which the high-gain fixtures need
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)=0.5 v(inn)=0.5
.ends dc_fixture

* The same with cmfb driven straight from its sensing source, for the common-mode loop
* vdrive carries the AC drive and vmeter reads the current into cmfb.
.subckt dc_fixture_cm_drive outp outn inp inn cmfb vcm vcmi vbn
bcm fixcm 0 v=(v(outp)+v(outn))/2-v(vcm)+v(vbn)
vdrive fixcm drive dc 0 ac 1
vmeter drive cmfb dc 0
bfbp fixp 0 v=v(outp)-v(vcm)+v(vcmi)
bfbn fixn 0 v=v(outn)-v(vcm)+v(vcmi)
lfbp fixp inn 1G
lfbn fixn inp 1G

bcm_error cm_error_mv 0 v=1000*((v(outp)+v(outn))/2-v(vcm))
bdrop_cm drop_cm_mv 0 v=1000*(v(fixcm)-v(cmfb))
bdrop_p drop_p_mv 0 v=1000*(v(fixp)-v(inn))
bdrop_n drop_n_mv 0 v=1000*(v(fixn)-v(inp))

.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)=0.5 v(inn)=0.5
.ends dc_fixture_cm_drive
