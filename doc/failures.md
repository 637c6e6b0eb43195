# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Comparator repeated its last decision

A NAND SR latch sat directly on the StrongARM latch nodes, and every strobe returned the held state (`signoff sim signoff/tokeel.toml comparator --corner tt` gave wrong_decisions = 1 of 2, and its decision measures found no edge). A NAND input loads its latch node more while that NAND's output is low, so the two latch nodes differed by a few fF, which is an offset that follows the held state and is well over 1 mV. Minimum inverters now sit on both latch nodes, which both see a high input during precharge and so load them equally, and a NOR SR latch follows them.

## Comparator and drivers leaked at ff_hot

The comparator drew 197 nA while holding at ff_hot (comparator bench, hold_current_na), and each phase driver 184 nA (switches bench, driver_idle_na). Their L 0.15 pfet_01v8 devices that stay off with the full supply across them leak about 50 nA/um at ff and 85 C. These PMOS are now at L 0.25. The same two benches then gave 1.3 nA for the comparator and 0.13 nA for a driver at ff_hot, with the decision at ff_hot moved from 0.49 to 0.67 ns and the driver edge at ss_cold from 0.54 to 0.79 ns.

## Reset time constant read from the reference's recovery

At ff_hot the switches bench gave a reset time constant of 1.41 ns on one output and 0.13 ns on the other. The fourteen load gates drew their channel charge from the same 500 Ohm vcm net, which dipped by 20 mV, and the single-ended measure timed vcm's recovery rather than the switch. The idle load gates now have their own copy of vcm, and the time constant is taken from the differential tail.

## 1 TOhm fixtures railed the OTA

The first AC benches closed the common-mode and integrator loops at DC with sources in series with 1 TOhm. ngspice's default gmin already puts about 1 TOhm across every junction, which gave a 900 mV common-mode error in ota_ac at tt, and with gmin lowered the 0.3 to 2.6 pA of junction leakage on each minimum junction at 85 C still railed the outputs at ss_hot and ff_hot. Each fixture now senses its nodes with a behavioural source and drives the loop through 1 GH, a short at DC and open at every frequency measured. A fixture_error_mv figure gates every deck on the DC drop across those inductors.

## Mirror ratios set by width were 8 to 13 % off

SKY130's models change bin with device width, so a mirror scaled by width put a 15 mV error into the output common mode (ota_ac, cm_error_mv at tt). Every mirror in the OTA and bias now uses one unit device, with ratios made by repeated or series instances.

## First bias plan could rest at zero current

vbnc and vbp each needed the other to conduct, so the bias had a second operating point with no current. Every branch is now a copy of the bench current, so there is no loop to start.

## Loop-gain copies coupled through shared references

The first ota_cmloop deck showed a loop gain above 100 at 100 MHz, because the copies of the circuit that Tian's method needs shared their references and bias. Each copy now has its own.

## Operating point with a 6 mV drop across a DC short

One operating point of a multi-copy loop deck did not converge and ngspice accepted it anyway, with 6 mV across a 1 GH inductor and a -7.7 mV common-mode error that passed the 10 mV gate. The decks now give nodesets near the solution and print nothing unless the drop across every fixture inductor is under 0.01 mV.

## OTA swing short at ss_hot

With W/L 0.5 PMOS source units the incremental gain fell 12 dB at 0.35 V per side at ss_hot, in a DC sweep of the OTA outside the sign-off benches. The units are now 6/4 with 3/1 cascodes and a 1.5/20 cascode-bias diode, which leaves 7.1 dB of drop at ss_hot and 3.3 dB at ss_cold in the same sweep. The 6 dB swing limit at ss_hot is still about 0.33 V per side, a little short of the 0.35 V planned. The integrator outputs reach about 0.3 V differential, so mod_dc keeps a wide swing margin (swing_margin_v in the sign-off run).

## Delay-cell model took the rise delay on falling edges

In tests/test_phasegen_cosim.py R2 measured 21.96 ns in place of 22.44 ns at tt, because Verilator merged an if/else pair of timed assignments into one delay. The generated model now uses one delay expression, #(A ? rise : fall). Verilator also keeps only the first value of assign #(r, f), so the model is split between Icarus and Verilator with an ifdef.

## Use after free in the Verilator shim of ngspice

The installed verilator_shim.cpp frees its VerilatedContext when Cosim_setup returns, then reads and sets the simulation time through it at every step (valgrind on ngspice running the tt deck of tests/test_phasegen_cosim.py found 60,120 invalid reads and writes). Small decks ran by luck, but a long transient could corrupt the phase timing without a message. The Makefile builds against a patched copy of the shim under build/cosim/shim, and fails if the installed shim changes or vlnggen does not use the copy.

## Verilator build traps

A comment that began with the word Verilator was read as a pragma (BADVLTPRAGMA), and an instance named cell collided with the SystemVerilog keyword. Both were renamed. vlnggen exits with 0 when its build fails, so the Makefile checks that the library exists.

## Swing sweep took minutes

The OTA swing limit was first taken from a DC sweep of the open-loop input in 1 uV steps, and with the sign-off start-up file (ngbehavior=hsa) every point of that sweep started with gmin stepping, so 10,001 points ran for minutes in a `signoff sim` of mod_dc at tt. The sweep now drives the input with a limited high-gain source so that the output follows a swept target, which needs 131 points of 20 mV at tt and took about 30 s there.

## y2 rms ratio read the limit cycle, not the circuit

The first whole sign-off run (commit c008229, `signoff run signoff/tokeel.toml` in CI) failed the y2_rms_ratio row with 1.61 at tt and -0.2 V, and 3 of its 12 values were outside 0.7 to 1.4. The circuit was sound: a regression of each integrator's steps on the bits gave k1 and k2 within 0.2 % of 1/2 and 1/4 at every corner. The reference was the cause. It was the ideal loop started from zero, and at a rational DC input the loop has several limit cycles, so which one it is in after the 32 start cycles depends on its state. The circuit reaches cycle 32 from its own reset and operating point, in another cycle of the same loop with up to 1.8 times the y2 rms. The reference now starts from the circuit's own y1 and y2 at the end of the start cycles. On the waveforms of that run this gives ratios from 0.915 to 1.041.

## DC gain fell with wider cascode branches

Raising the top sources from 1.5 to 2.5 uA a side, so that a fully steered tail no longer cuts the NMOS cascode off, took the OTA's DC gain at ff_hot from 67.5 to 61.1 dB (`signoff sim signoff/tokeel.toml ota_ac --corner ff_hot` at commit b6d5a1b with the new sources), 1.1 dB from the 60 dB row before any extraction. Both output resistances fall with the branch current. The NMOS cascodes went from W/L 3/1 to 6/2, which keeps their saturation voltage and gave 65.9 dB at ff_hot. Longer PMOS cascodes added only 0.9 dB and would have needed a new bias replica, so they stayed at 3/1.

## Whole-modulator run too slow for CI

A tt mod_dc of 288 cycles took 7.9 minutes alone (`signoff sim signoff/tokeel.toml mod_dc --corner tt --at vin=0.2` on 43cf642) and 17 to 27 minutes with eight runs at once, and the 14 runs made most of a 331 CPU-minute CI run (`.ci/run` on a clean clone of b6d5a1b). About 730 time points a cycle went into some twenty logic edges, each resolved in steps of 20 to 50 ps, and the 20 ns step cap added the rest. The cap is now 100 ns and the charge tolerance 0.1 pC, which a 60-cycle run at tt showed to leave the bits unchanged and every y1 step within 9 uV (ngspice on the deck of that tt run cut to 60 cycles, with and without the option), and the run counts 192 cycles after 32 start cycles. The regression rows on k1 and k2 now check what the longer record was there for.

## KLU found a false point in the swing sweep

With `.options klu` one point of the OTA swing sweep at tt (a target of 0.72 V, ngspice on the swing deck of the same tt mod_dc run on 43cf642) converged to zero output with the input drive at its limit, where the default solver follows the target. KLU was also 8 % faster in the modulator's transient, but it is not used anywhere.

## Benches loaded the OTA with a short network

The hand copies of the integrator network in the OTA decks had drifted from ip/modulator.spice. The loop decks and int1_settle lacked the adder's Ca0 branch, and ota_ac and ota_offset lacked Ci2, Ca2, the reset switches and the summing-node wiring. The modulator and every OTA bench now instantiate one sc_network subcircuit (ip/sc_network.spice). With the whole network as load, the unity-gain frequency of ota_ac fell 3 to 5 % and its DC gain 0.01 dB, and the P2 figures of ota_loop moved by up to 0.34 degrees at ss_cold. With Ca0 taken out of a scratch copy of the network, the new decks matched the old ones within 3e-6 at all four corners (`signoff sim` of each bench at each corner, schematic OTA, on 43cf642 with the network uncommitted).

## Fixture check could pass a bad operating point

The fixture drop was computed with abs() inside a behavioural source, which could report a non-converged operating point as passing. The fixtures now give three signed, linear drop nodes, and each deck adds their magnitudes in its control section.

## Switch time constant read low

The first sampling time constant of the switches bench came from the lag behind a reference ramp. It read the on-resistance peak about 6 % low and picked up millivolt spikes at the other phase's edges. The bench now reads each time constant by AC analysis at 33 levels from vcm - 0.2 to vcm + 0.2 V.

## OTA layout rule and configuration slips

KLayout's npc.2 rule failed where the nitride cuts of neighbouring minimum-length gates came too close, so each row of gates now gets one cut. Two foldp buses met on one track and their via2 cuts overlapped (via2.1a_b), so the script now places one via there and refuses to draw a bus into another net's. The DC gain row of signoff/ota.toml first read "met on the schematic", because bias, driver and tgate were listed as cells with no layout; they now come in through the configuration's spice includes, and the OTA is its only cell.

## Loop gain at 1 kHz fell on the extracted OTA

ota_loop's loop_gain_db, read at 1 kHz, went from 60.1 dB on the schematic to 55.5 dB on the extracted OTA at tt, with the phase margin at 88.6 and 88.2 degrees (`signoff sim signoff/tokeel.toml ota_loop --corner tt` with and without the layout key, on 43cf642 with the layout uncommitted). The fixture holds cmfb only at DC, so at 1 kHz it floats and a small imbalance between its coupling to the two sides converts common mode into the differential loop. Evening the cmfb coupling by 0.25 fF in the extraction brought the figure back to 58.2 dB, and moving the cmfb track away from outn cut the imbalance to 0.19 fF without moving the figure. No row uses it; the DC gain of ota_ac is the same on both netlists.

## Bench-building traps in ngspice

Vectors made by `let` after an analysis live in that analysis's plot and vanish with `destroy all`, so the comparator offset search makes them before its first transient. `meas ... par()` is refused in control mode, so each output is measured and the difference taken. In a `let` line `<` is read as a redirection, so the switches bench uses `lt` and `ge`. A deck with `.tran` and `.meas` lines and a control block that calls `run` runs the transient twice in batch mode, and its param measures fail the second time, so the switches bench runs its AC level sweep in the control block without calling `run`.

## Sixteen start cycles were too few at ss_cold

With mod_dc cut to 16 start cycles, a schematic sign-off run (`signoff run` of signoff/tokeel.toml without the OTA's layout key, on e2cbb80 with uncommitted changes) failed conversion at ss_cold and 0.2 V with 0.0208 FS. The circuit and the ideal loop started from its state agreed exactly (ideal_bit_mean 0.479167), so the error was the record's. After reset the first three decisions at ss_cold were negative, y1 rose to 0.63 V, and the loop took until cycle 17 to walk it back into its limit cycle, so the counted window began at y1 = -0.65 V and ended at 0.15 V. That 0.8 V change over 192 cycles is 0.8 / (k1 0.4 V 192) = 0.021 FS. mod_dc is back to 32 start cycles, as it had before.

## A schematic-only fault went unseen on the drawn OTA

Once signoff/tokeel.toml had the OTA's layout key, the planted ota_standard_pair fault patched only ip/ota.spice, while every bench simulated the extraction of the unchanged layout, so the tail headroom row still passed and the faults check failed (`signoff run signoff/tokeel.toml --only faults` on e2cbb80). The patch now draws the pair without its lvtn layer as well, with `make layout` as its build, and the CI run of 0ef9ef5 caught it at ss_cold with 0.046 V of tail headroom.

## OTA thermal noise over its share of the budget

The first model_sndr runs on the extracted OTA gave 74.9 to 76.9 dB over the corners (`signoff run signoff/tokeel.toml` on a34c53f), which meets the 72 dB row and misses the 78 dB stretch at tt (75.8 dB). The .noise fit gives a white floor of 97 nV/rtHz differential at tt (110 nV/rtHz at ss_hot), and sampled over the closed-loop noise bandwidth of 1/(4 tau1) with tau1 near 110 ns it puts 2.2e-10 V^2 in band, against the 0.8e-10 V^2 that the budget gave the OTA's thermal noise. The pair alone would give about 22 nV/rtHz by hand estimate, so the other devices add most of the floor. The attempts that followed are the next entries.

## Reset slot longer than the phase deck at the slow corners

model_sndr failed at ss_cold and ss_hot on its first runs, because the reset slot from the Liberty delays is 41.6 and 42.7 ns there and the phase deck covered only 40 ns after P1. The deck now runs to 1340 ns and accepts slots up to 80 ns.

## Swing sweep falls off its branch under mismatch at ss_cold

A `signoff sim ... model_sndr --corner ss_cold` that also ran five mismatch samples failed three of them, because the DC sweep of the swing bench jumped to a solution with the drive saturated and the output near zero (the input stopped rising with the output). The bench refuses such a sweep rather than read a swing from it. With the resized OTA the same run failed samples 3 and 4 of five. The cause is the gain of 1e5 in the source that drives the input: with the OTA's own gain it gave the solver a loop gain near 1e8, and from one point to the next it could land on the drive's limit. A gain of 1e4 keeps both samples on their branch (every point rising) and moves the swing limit of sample 1 from 0.6765 to 0.6759 V. sndr_mismatch_worst now runs five samples at ff_hot as well.

## Phase generator flow traps

OpenROAD's netlist reader stopped at link_design on the RTL's dont_touch = "true" attribute, because it expects a number, so the flow's synthesis hook rewrites it to 1 and adds keep. With dont_touch stripped in a scratch run, the floorplan removed all 56 delay cells (design-review finding 1). A 0.5 ns hold uncertainty made the flow insert five hold buffers, which were also dlygate4sd3_1, so the hold uncertainty is 0.05 ns and the flow bench counts the chain by instance name. A VCD of the RTL gave the chain no activity in OpenROAD's power report (0.27 uW in all), because signals map only to cell pins, so the power estimate simulates the routed netlist with the kit's cell models and checks that the chain toggles at 512 kHz within 10 %.

## Noise attempt 1: sinks and sources in strong inversion, Cs1 of 1.5 pF

The noise deck with each device's contribution put the sinks at about 70 % of the OTA's channel thermal noise at 100 kHz on the schematic, with the pair near 15 %. The sinks went from W/L 5/10 to 1.5/10 (gm/Id 14 to 8 at 1 uA), the PMOS source unit from W/L 6/4 to 2/8 in the OTA and the bias (gm/Id 12 to 6 at 0.5 uA), and Cs1 from 1.25 to 1.5 pF (Ci1 with it). On the schematic at tt the unchopped model gave an OTA sampled thermal noise of 11.73 uV rms in band (1.38e-10 V^2) and 13.49 uV (1.82e-10 V^2) at ff_hot, under the 1.5e-10 and 2.9e-10 V^2 that the chopped 78 dB needs, and 76.16 dB unchopped at tt (`signoff sim signoff/tokeel.toml model_sndr --schematic` at tt, ss_hot and ff_hot, before the chopper was in). Taking the flicker term out leaves an estimate near 78.3 dB at tt, too little margin for the extraction and the chopper's own noise, so the attempt was not kept as it was.

## Noise attempt 2: Cs1 of 1.75 pF, and two levers not taken

Three variants ran model_sndr on the schematic at tt, each with Cs1 at 1.75 pF. Cs1 alone gave an OTA thermal term of 11.12 uV and an unchopped SNDR of 76.83 dB. A pair of W/L 16/0.8 at the same area gave 10.72 uV and no gain in total (76.76 dB), because the pair's share does not depend on its gm and the shorter device adds flicker noise. Sinks of W/L 1/10 gave 10.15 uV (76.78 dB) but need the fold nodes another 0.1 V higher, which the swing at ss_hot cannot spare. Cs1 of 1.75 pF with the attempt 1 devices is the design. Chopped, on the extracted OTA, it gives 78.70 dB at tt and 77.87 dB at ff_hot, with an OTA thermal term of 1.21e-10 V^2 at tt and 1.58e-10 V^2 at ff_hot (`signoff run signoff/tokeel.toml` on 92b15e2).

## Strong-inversion sinks left in triode by the old cascode bias

With the sinks at W/L 1.5/10, their saturation voltage rose to 0.22 V at tt while vbnc still held the fold nodes at 0.18 V, so the sinks ran in triode. The vbnc diode went from one W/L 0.5/20 device to two in series, which puts the fold nodes 0.27 to 0.36 V above vss over the corners. Operating points of the OTA at ss_cold, ss_hot and ff_hot later put the sinks' drains 91, 103 and 69 mV above their saturation voltage (about 40 mV at ff_hot with the tail fully steered), not the 0.09 V that this note first gave. A single 0.42/40 device was tried first and has no model bin in SKY130.

## Output common mode 7 mV low with the stacked sink replica

The sinks' replica in the bias was two sink units in series at half the current, which matches a sink on paper. With the sinks in strong inversion the lower device of the stack sits deep in triode, and the output common mode came out 4.0 mV low at tt and 7.5 mV low at ss_hot (ota_ac, cm_error_mv), close to the 10 mV gate of the AC decks before any mismatch. The replica became one diode of the sink's width at twice its length, and an operating point at the four corners gave +4.2 to +4.6 mV. A single unit fed by two source units gave +2.9 to +3.6 mV but costs 0.5 uA, which the 12 uA stretch row cannot spare. With +4.3 mV of systematic error, mismatch sample 3 of the sign-off run (`signoff run signoff/tokeel.toml`, before the commit that made this fix) came out at 10.5 mV, past the 10 mV gate of the AC decks, so model_sndr and mod_offset printed nothing for it. The diode's drain sits 0.5 V above the sinks' drains, so at W 1.46 rather than 1.5 it sets vbn where the sinks need it, and the operating point gives -0.4 to +0.6 mV over the corners.

## Chop clock before clock-tree synthesis

The chop register is clocked by tap 28 of the delay chain. With its generated clock defined from the floorplan on, clock-tree synthesis built a tree on the tap's net and tried to disconnect the dont_touch delay cell that drives it, and the flow stopped. The generated clock is now defined after clock-tree synthesis, so the register is untimed before then, and the flow bench times the chop edge on the routed design.

## Chop register without a reset edge in Icarus

The logic bench's rst_n started low, so Icarus saw no falling edge and never cleared the register clocked by the chain tap, and chop stayed unknown. The testbench now starts rst_n unknown and asserts it at 1 ns.

## One row of sources too long

At W/L 2/8 the six tail and ten top-source units in one interdigitated row would have been about 155 um long, nearly twice the width of the rest of the OTA. The sources are now two facing rows that share the vbp gate bus, each cut once so that the odd top-source unit ends a diffusion. The tail's centroid sits 0.17 gate pitches off centre and each top source's 0.1.

## Start-up at overload inside the counted window

The chopped modulator with the resized OTA missed conversion_overload at ss_hot and 0.3 V (0.0208 FS against 0.02, `signoff run signoff/tokeel.toml` before the commit that made this fix), and the ideal loop driven from the circuit's own state gave the same bitstream mean. After reset at 0.3 V the second integrator runs into the swing limit (0.47 V at ss_hot, against 0.64 V before the noise resize), the comparator stays high and y1 walks down by k1 times 0.1 V a cycle for about 30 cycles, so at the 32nd cycle y1 still stood at -0.66 V and its recovery fell inside the counted cycles. mod_dc now runs 48 start cycles before its 192 counted ones.

## Planted Cs1 fault stopped applying

With Cs1 at 1.75 pF the patch of the cs1_unit_slip fault no longer matched ip/sc_network.spice, and the faults check of `signoff run signoff/tokeel.toml` failed with "2 out of 2 hunks FAILED" (the run before 92b15e2). The patch now replaces the 29.4 um unit, and its first lines give the new k1 of 1/14. Patched by hand, model_sndr gave 71.28 dB at tt and 73.01 dB at ss_cold, and the CI run of d45cb1f caught it at three of the four corners, 69.88 dB at ff_hot.

## Bias copies 5 % under their ratio

The first bench of the drawn bias (benches/bias.spice, `signoff run signoff/bias.toml`) gave an OTA source unit 0.467 to 0.478 uA over the corners against its 0.5 uA, and a sink unit 3.8 to 5.4 % low with it. The schematic gives the same to four digits, so the layout is not the cause. The upper unit of each stacked NMOS copy (xmp1 over xmp2) sits above vss, and its body effect takes about 6.5 % from the copy, of which the copy's higher drain gives back 1.5 %. Parallel units in place of the stacks overshoot by 0.5 to 4.7 %, because the copies' drains then sit 0.2 to 0.7 V above the reference's. Every OTA row was designed and met at this level, so the design stays. The bias rows hold what the OTA relies on: the sink unit against twice a source unit within 3 % (0.54 to 1.33 % high over the corners in the clean-clone CI run of e4cf135), and the source unit's level within 10 % (4.4 to 6.6 % low).

## Comparator dummies and latch wiring set its offset

The first drawn comparator had an offset of a few millivolts with no mismatch, so the bench's 1 mV input found no decision. Dummies in the input pair's diffusion shorted onto dp or dn, and Magic gave each shorted dummy's diffusion to its net again, by different amounts on the two sides (3.95 against 3.6 um²), which alone moved the offset by 3.8 mV. The dummies now sit in diffusions of their own on vss. The latch nodes move the offset by about 8 to 15 mV per fF of difference, and lp's bus on the lower level with ln's on the upper gave -2.8 mV. The buses are now twisted and the output inverters mirrored, and a metal3 plate on lp makes up for the 0.11 fF that the one crossing of ln over lp adds. The offset with no mismatch is -0.02 mV at tt, as on the schematic (the comparator_offset deck on the extraction with no mismatch, run by hand while drawing), and the 30-sample sigma is 14.63 mV (clean-clone CI run of e4cf135).

## Network rules near the adder and the long PMOS

The first network layout put the adder 1 um from the second integrator's units, so `signoff run signoff/network.toml` on it had Magic flag metal3 within 1.34 um of a capm (capm.11) and KLayout capm.2b. Every position now follows from one chain of constants, with 8 um between the two groups. The 16 um PMOS of the output reset and the Ca2 sum switch had a 1 um n-tap at one end, which left the far end 15 um away (LU.3). Each n-tap now runs the full height of its PMOS.

## Summing-node wiring of the drawn network

In the first network layout each device sat at a fixed height under the tallest PMOS and sump took the channel's top row, so ten metal1 wires of about 35 um reached it and it carried 76 fF (`signoff extract signoff/network.toml sc_network` on that layout). Every device now hangs from the channel and sump and the outputs take its lowest rows, which gave 28 fF on each summing node (32 fF once the vss shields of the next note went in). The negative side's k2 read 0.2517 against 0.2506 on the positive side, because the rows to the adder crossed only the negative side's summing-node wires and the adder's top plate sat 3 um from a Ci2 top-plate wire. Those rows now run on to the cell's edge, so both sides cross the same rows, and the two sides agree to five digits.

## Drawn network leaked y1 in every reset

With the first network layout, int1_settle's static error went from -0.21 % on the schematic to -1.06 % (`signoff sim signoff/tokeel.toml int1_settle --corner tt`), while k1 from the network's AC deck was only 0.22 % low. The output row of the metal2 channel ran between the summing-node row and the Cs1 top-plate row, and the output and summing-node wires rose side by side to the top edge, which put 8.6 fF between sump and outp and 2.2 fF between t1p and outp. The reset shorts that coupling at the start of every phase, and in P1 it takes its charge from Ci1, so about 11.6 fF of 3.66 pF leaked 0.3 % of y1 in each cycle. Dropping those capacitors from the extraction gave back the schematic's figure, and a two-cycle deck showed the loss in each cycle, not only from the bench's start. A vss row now runs on each side of the output row and a vss wire between the output and summing-node wires, which takes the coupling to 0.5 fF and 0.25 fF and the static error to -0.26 %. The new row int1_static_error holds it within 0.5 %.

## Chopped input offset over 50 uV on the drawn leaves

On the drawn leaves mod_offset gave one of its five fixed-seed mismatch samples at tt a chopped offset over the 50 uV of input_offset_chopped, where the schematic leaves gave 9.3 to 16.9 uV. With no mismatch it was 8.0 uV (`signoff sim signoff/tokeel.toml mod_offset --corner tt --samples 0`). The extracted cells are flat, so every device takes a new mismatch draw, and the new samples showed a spread of about 30 uV sigma that the earlier five draws did not. Each attempt below ran `signoff sim signoff/tokeel.toml mod_offset --corner tt` on the five samples.

1. The network as first drawn: 2.4 to 87.1 uV. Most of the excess was the leak through the output coupling (see "Drawn network leaked y1 in every reset"), because the incremental estimate assumes a lossless first integrator.
2. The output row shielded: 4.8 to 53.7 uV (53.7 uV on sample 3), and a sweep of 20 samples (`make offset-sweep` on the circuits of 629c6ea) gave a sigma of 34 uV with 4 samples above 50 uV.
3. The feedback switch of Ci1 on the summing-node side (a W 4/8 transmission gate) carries the largest channel charge that reaches Ci1's floating plate. Turning its PMOS off in sample 3's extracted netlist, with every draw kept, took that sample from 53.7 to 19.7 uV, and turning off every PMOS on the summing-node side gave 22.1 uV. Drawn as an NMOS alone, which passes vcmi at every corner, the switch changed the later devices' draws, and the five samples gave 6.1 to 56.5 uV, so the switch was put back.
4. Every switch whose channel charge stays in integrator 1 an NMOS alone: the input reset at W 0.5 um, Cs1's two top-plate switches at 1 um and Ci1's summing-node switch at 2 um, where the LVT PMOS of the transmission gates (up to 8 um at L 0.35 um) conducted little at vcmi = 0.5 V and added its channel charge. The five samples gave 3.7 to 41.3 uV, the 20-sample sweep a sigma of 26.9 uV with none above 50 uV (largest 42.1 uV, `make offset-sweep` on the circuits of f51ac0e), and 1.6 uV with no mismatch. The row is met, and signoff/pending no longer lists it.

Where the rest came from was found with a gate shift of 20 mV on one device at a time, with no mismatch, in a scratch copy of sample 1's extracted netlist on the circuits of attempt 4 with Ci1's switch at 1 um (a source in series with the gate; not committed). The chopped offset moved by -10.8 uV for Cs1's top-plate switch to the summing node, -9.4 uV for Ci1's summing-node switch, +3.9 uV for Cs1's switch to vcmi, +0.9 uV for Cs1's input switch, +0.5 uV for the input reset and for one input chopper switch, less than 1 uV for Ci1's output-side switch and Ci2's summing-node switch, and not at all for an output chopper switch or a CMFB switch; 3 mV on one side of the input pair moved it by 0.02 uV, so the OTA's own offset is chopped out. Cs1's top-plate switch drew its whole channel charge from the integrator when it closed and gave it back, when it opened, to Cs1's top plate and the summing node, which P2 and the reset then clear, so all of it counted. The kit's threshold mismatch at L 0.15 um is 43, 18 and 11 mV sigma at W 0.5, 1 and 2 um (100 diode-connected devices in a Monte Carlo operating point), so W times that sigma, and with it the mismatch of the channel charge, hardly falls with a narrower switch. With those sensitivities (Ci1's scaled to its width of 2 um) and those sigmas, the three switches of each side explain about 21 uV of the 27 uV sigma. Smaller switches could not take the sigma much lower, and the timing could.

5. The phase generator got ph1e (R1 and P1), ph2e (P2 to the end of R1) and ph2de (ph2d to the start of P1). Cs1's top-plate switch and Ci1's summing-node switch closed at the start of R1 on ph1e, so the reset supplied their channel charge, and Cs1 sampled until the end of R1 with its top plate on vcmi (ph2e) and its bottom plate on the input (ph2de). With no mismatch the chopped offset came out at -11.6 uV and the unchopped one at -115 uV, against 1.6 and -11.4 uV before (`signoff sim signoff/tokeel.toml mod_offset --corner tt --samples 0`). With only Ci1's switch put back on P1 in a scratch copy of the extracted netlist they were 3.1 and -9.9 uV again. Held at vcmi in R1 while its other plate floats, Ci1 keeps the charge that lands on that other plate, the channel charge of the output-side transmission gate, which depends on y1, and the coupling of the output's reset steps, so y1 leaked in every cycle. Ci1's switches stay on P1.
6. Only Cs1's top-plate switch to the summing node on ph1e, with Cs1 sampling to the end of R1 as in attempt 5. The five samples gave -18.1 to 32.1 uV, and the 20-sample sweep a mean of 7.1 uV and a sigma of 19.1 uV with none above 50 uV (largest 46.7 uV, `make offset-sweep` on the circuits of fd7e028). What is left is mostly Ci1's summing-node switch, whose channel charge the integrator still supplies. At 19.1 uV, 3 sigma is 57 uV, over the 17 uV sigma at which it is 50 uV.

## A 1 um NMOS on Ci1's summing-node side was too slow above vcmi

As an NMOS alone at 1 um, Ci1's summing-node switch gave a time constant of 105 ns on Ci1 at ss_cold with the node 0.2 V above vcmi (`signoff sim signoff/tokeel.toml switches --corner ss_cold`, with the switch added to the bench), over the 50 ns of sampling_tau. The narrow channel raises the threshold, so at 0.6 V it is 7.0 kohm against 2.6 kohm at 2 um (operating points at ss_cold). The largest DAC step lifts a summing node by about 0.13 V, so the bench now runs the summing-node NMOS switches over vcmi +- 0.15 V, and the switch is 2 um wide: 16.4 ns on Ci1, and 22.2 ns for Cs1's 1 um switches.

## model_loop found a false operating point on a mismatch sample

The clean-clone CI run of f51ac0e failed: model_sndr on mismatch sample 2 at tt printed no loop gain, because the operating point of its loop-gain deck put both copies' output common mode 270 mV below vcm with 1.57 V across the fixtures' 1 GH shorts, and the deck's gates rightly refused it. ngspice's Newton iteration from the nodesets had failed, then gmin and source stepping, and its transient operating point settled on a false state (run by hand on that sample's netlists, it stopped with a time step too small). With `.option noopiter`, which starts from gmin stepping, the same deck found the operating point with common-mode errors of -2.3 and 0.8 mV and a loop gain crossing at 1.09 MHz. benches/fixtures.spice, which every OTA deck includes, now sets it.

## CI over its time aim after Cs1's phases were added

The clean-clone CI run of fd7e028 passed every configuration but took 35.9 minutes on 8 cores and 228.8 CPU-minutes, and the run of d07697d, with the same circuits, 32.1 minutes and 202.8 CPU-minutes, both over the 30 minutes and 200 CPU-minutes CI aims at, where the run of e4cf135 took 28.6 minutes and 180.5 CPU-minutes. Whole-modulator transients dominate it: the 15 mod_dc runs took 138 of the roughly 215 minutes summed over the benches' runs, and a tt run's transient took 8.0 minutes against 7.1 minutes in a local run on the drawn leaves before the network's switches changed. The three new phase lines with their drivers add switching events to every cycle. Capping the simulator's step at 200 or 400 ns in place of 100 ns saved under 4 % on a scratch copy and moved a conversion figure by one step, so it was not taken. Not fixed yet: a shorter mod_dc, with the state-corrected estimate that mod_offset uses, or model parameters shared between the runs of one corner, can bring CI back within its aim.

## y2 rms ratio read the lossless loop's drift

On the drawn leaves (`signoff run signoff/tokeel.toml` before this fix) y2_rms_ratio gave 0.513 at ss_cold and -0.2 V and 0.507 at ss_hot and 0.2 V. The circuit's bits matched the ideal loop's cycle for cycle at first, and k1 and k2 from the step regression stayed within 0.3 % of 1/2 and 1/4, but over the 192 counted cycles the ideal loop's y2 walked to a mean of 24 mV and an rms of 56 mV while the circuit's stayed at -3.5 and 28 mV. The ideal loop is lossless, so at a rational input its y2 can move along a family of limit cycles with the same bits, and the circuit's finite gain holds it out of that walk. The reference now restarts from the circuit's own y1 and y2 every 32 cycles. On the waveforms of that run every y1 and y2 ratio then lies between 0.83 and 1.13, and the tests of a dead second integrator and of wrong adder weights still fail as before.

## Phase lines of the drawn network took the supply current over 12 uA

With the network drawn, the power bench gave 12.09 uA at tt against 11.56 uA on the schematic leaves, past the 12 uA stretch row (`signoff run signoff/tokeel.toml` before this fix). The sixteen phase lines run most of the network's 500 um width at a 0.6 um pitch with each complement beside its true line, so together they switched about 1.04 pF a cycle, which is 0.48 uA at 1.8 V and 256 kHz. The true lines now lie on one side and the complements on the other, 1 um apart, so no line runs beside one that switches the other way at the same edge. That took their extracted wiring to 0.79 pF and the supply current to 11.90 uA (clean-clone CI run of e4cf135).

## Planted Cs1 fault ran on the old layout

Once the network was drawn, the fault cs1_unit_slip patched the schematic and the layout script but had no build step, so its run simulated the GDS drawn before the patch and the SNDR row did not move. With `build = "make layout"` the smaller unit's bottom-plate strap then ran into the dummy strip below it, which joined b1p to vss, and the renamed nets made model_sndr stop with no Cs1 found, which is no catch. The patch now also moves that dummy clear of the strap, and the fault takes the SNDR to 69.5 dB at ff_hot (clean-clone CI run of e4cf135).
