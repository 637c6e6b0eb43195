# Tokeel second-order delta-sigma modulator

Tokeel is a second-order, single-bit, switched-capacitor delta-sigma modulator for the housekeeping ADC of a battery power-management chip on SKY130. It converts a ±0.4 V differential input into a 256 kS/s bitstream with an oversampling ratio of 128 and is specified for 72 dB SNDR at -6 dBFS in a 10 Hz to 1 kHz band, at under 25 uA from 1.8 V. A sinc3 decimator and the digital filter behind it belong to the host chip.

One fully differential folded-cascode OTA serves both integrators. Integrator 1 owns it for one period of the 512 kHz clock and integrator 2 for the next, and a reset slot of about 20 ns between them returns the OTA's inputs to vcmi and its outputs to vcm, so neither integrator inherits the other's charge. An input feed-forward branch and a passive adder (weights 1 : 2 : 8) in front of a StrongARM comparator leave the integrators little more than quantization noise to carry.

The first stage is chopped. Switches inside the OTA cell cross its inputs and its outputs together in every second modulator cycle, so both integrators see the OTA's offset and flicker noise with the sign (-1)^n and the loop keeps its polarity. The decimator's null at fs/2 removes what chopping moves there, so the battery gauge needs no offset calibration. The chop state changes only inside R1, while the OTA's nodes are held in reset.

## Block diagram

```
            vrefp/vrefn by v (P1)
                   |
 vin --+--> Cs1 1.75 pF (samples in P2) --+           +-- Cs2 0.25 pF (samples y1 in P1)
       |                                   v           v
       |                +--------------------------------------+
       |                |  one OTA, shared, chopped            |
       |                |  P1: Cs1 into Ci1 3.5 pF, output y1  |---> y1, y2
       |                |  R:  inputs to vcmi, outputs to vcm  |
       |                |  P2: Cs2 into Ci2 1 pF, output y2    |
       |                +--------------------------------------+
       |                          |              |
       +--> Ca0 50 fF -+   Ca1 100 fF, y1     Ca2 400 fF, y2
                       |          |              |
                       +----> passive adder <----+
                                  | sum in R1
                        StrongARM comparator with SR latch
                                  | v
                        phase generator ---> dout, dclk
```

The loop is y1[n+1] = y1[n] + k1 (u[n] - 0.4 V v[n]), y2[n+1] = y2[n] + k2 y1[n+1] and v[n] = sign(u[n] + 2 y1[n] + 8 y2[n]), with k1 = 1/2 and k2 = 1/4, so the noise transfer function is (1 - z^-1)^2 and the signal transfer function is 1.

| Block | Netlist | Contents |
|---|---|---|
| OTA | ip/ota.spice, drawn by layout/ota.py | folded cascode, LVT PMOS input pair, switched-capacitor common-mode feedback, chopper at its input and output terminals |
| Comparator | ip/comparator.spice | StrongARM latch with an SR latch |
| Bias | ip/bias.spice | low-voltage cascode mirror from the 1 uA bench current |
| Switches and drivers | ip/tgate.spice, ip/driver.spice | CMOS transmission gates with bottom-plate sampling, NMOS switches alone on integrator 1's floating nodes, inverter buffers |
| Network | ip/sc_network.spice, ip/modulator.spice | cap_mim_m3_1 capacitors, reset, integrators and adder |
| Phase generator | rtl/phasegen.sv | non-overlapping phases from chains of sky130_fd_sc_hd__dlygate4sd3_1, chop register |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 512 kHz clock |
| rst_n | input | reset, active low, held longer than the delay chain (about 65 ns at the slow corner) |
| chop_en | input | static mode input, high for the chopped first stage (the default) and low for unchopped, read by the phase generator in each R1 |
| vinp, vinn | input | input, ±0.4 V differential full scale around vcm |
| vrefp, vrefn | input | references, vcm + 0.2 V and vcm - 0.2 V |
| vcm | input | output common mode, vdd/2 |
| vcmi | input | OTA input common mode, 0.5 V |
| ibias | input | 1 uA bias current into a diode-connected NMOS |
| dout | output | bitstream, high for +1, one bit per 256 kHz cycle |
| dclk | output | 256 kHz strobe, dout changes on its rising edge |
| chop | phase generator to modulator | chop state, which toggles once per modulator cycle inside R1 while chop_en is high and is zero from the first R1 after chop_en falls. The modulator buffers it into chop and chopb for the OTA's chopper |

## Modes

| Mode | chop_en | Input offset at tt, 5 mismatch samples | SNDR at -6 dBFS, tt | SNDR, worst corner | Use |
|---|---|---|---|---|---|
| Chopped | high (default) | 5.4 to 32.1 uV | 79.15 dB | 77.99 dB (ff_hot) | every measurement |
| Unchopped | low | 0.43 to 4.42 mV | 76.14 dB | 75.73 dB (ff_hot) | comparison, and a fallback if the chop register is suspected |

Both modes come from the clean-clone CI run of fd7e028, on the drawn cells. The offsets are transistor figures of mod_offset, which runs the whole modulator at 0 V in both modes on each mismatch sample and reads the input by the state-corrected mean of an incremental converter over 64 counted cycles, u = FS mean(v) + (y1[N] - y1[0]) / (k1 N). The SNDR figures are those of the loop model on the parameters that model_sndr simulates at each corner. The unchopped offset follows the OTA's own offset times (1 + Cp/Cs1). On the same samples the mean voltage across the summing nodes in P1 predicts it within 0.4 to 1.4 % (sample 2: -4.419 mV measured, -4.403 mV predicted). The chopped offset is what the channel charge of the network's switches on integrator 1's side leaves, which the chopper cannot turn around. Over 20 samples (`make offset-sweep` on the circuits of fd7e028) it has a sigma of 19.1 uV and a mean of 7.1 uV, and the largest is 46.7 uV, so 3 sigma is 57 uV against the 50 uV row.

chop_en may change at any time. The chop state goes to zero at the first R1 after chop_en falls and starts toggling again at an R1 after it rises, which the logic bench checks with chop_en dropped at five points of the cycle in both chop states. How long the decimated output takes to settle after a change of mode was not simulated.

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 512 kHz, edges of a few ns |
| Input | ±0.4 V differential full scale, overload at -1.9 dBFS at the worst corner (SNDR against level) |
| References and common modes | from the bench through 500 Ohm, the input through 1 kOhm a side |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 85 C, high passives) and ff_hot (1.98 V, 85 C, low passives).

## Phase timing

Every period of the clock starts with a reset slot and then gives the OTA to one integrator. Each slot edge is a tap of one chain of 56 delay cells behind the divide-by-2 register, so the slots scale with the delay cell's corner.

| Slot | Taps | tt (d_cosim) | Slow corner (flow) | Fast corner (flow) |
|---|---|---|---|---|
| Phase end to reset (non-overlap) | q to 8 | 2.2 ns | 8.09 ns | 2.83 ns |
| Reset R (phr) | 8 to 48 | 22.0 ns | 38.66 ns | 13.76 ns |
| Reset to next phase (non-overlap) | 48 to 52 | 2.2 ns | 4.04 ns | 1.41 ns |
| Bottom-plate delay (ph1d, ph2d) | 0 to 4, 52 to 56 | 2.2 ns | 3.99 ns | 1.40 ns |
| Comparator strobe phc after the sum phs | 8 to 18 | 10 cells of 0.55 ns | 9.66 ns | 3.44 ns |
| Chop edge after the start of R1 | 8 to 28 | 10.98 ns | 20.01 ns | 7.30 ns |
| Chop edge before the end of R1 | 28 to 48 | 10.98 ns | 18.58 ns | 6.88 ns |
| Integration phase | 52 to the next edge | 1.924 us | 1.893 us at ss_hot | 1.933 us at ff_hot |

The tt column comes from the d_cosim library of the phase generator (tests/test_phasegen_cosim.py). Its chop rows are 20 chain delays of 0.549 ns, the tt rise delay that test uses, and the test checks that every chop edge in d_cosim falls 20 cell delays into R1. The slow and fast columns are OpenSTA's times between the chain taps of the routed phase generator with the Liberty files ss_n40C_1v60 and ff_n40C_1v95 and the early derate of 0.95 (the flow bench, clean-clone CI run of fd7e028). The phase lengths are those that model_sndr takes from the delay cell's Liberty delay at each sign-off corner.

Cs1 samples the input until the end of R1. Its top plate stays on vcmi from the start of P2 to the end of R1 (ph2e), its bottom plate stays on the input from the start of ph2d to the start of P1 (ph2de, taps 56 to 52 across the period edge), and its top-plate switch to the summing node closes at the start of R1 and opens at the end of P1 (ph1e, tap 8 to the next edge). That switch's channel charge then comes from the reset, not from the integrator, and the sample ends with the reset at tap 48, four cell delays before the DAC selects drive the bottom plate. In R1 the adder's bottom plates go to vcm (phs) and the comparator is strobed by phc about 5 ns later. The chop register is clocked by tap 28, in the middle of R1. Its decision is latched before R1 ends and drives the DAC selects, which gate ph1d. dout takes the decision on the clock edge that starts period 2.
## Performance

Every figure below comes from the clean-clone CI run of fd7e028 (`signoff run signoff/tokeel.toml` in `.ci/run`), in the chopped mode unless marked, except the rows marked `make records`, which come from the long records of the model on d45cb1f, before the leaves were drawn. Min and max are over the four sign-off corners and typ is tt. Every bench simulates the OTA, network, bias, comparator and drivers as Magic extracted them from their layouts (capacitance only), with only the wiring between those cells estimated. "Model" figures come from the loop model (model/modulator.py) run on block parameters that model_sndr simulates at that corner on the same netlists.

| Figure | Limit | Min | Typ | Max | Source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS, 10 Hz to 1 kHz | at least 72 dB, 78 dB at tt (stretch) | 77.99 dB (ff_hot) | 79.15 dB | 79.53 dB (ss_cold) | model, extracted cells |
| SNDR at -6 dBFS, unchopped | | 75.73 dB (ff_hot) | 76.14 dB | 77.10 dB (ss_cold) | model, extracted cells |
| SNDR at -6 dBFS, 5 mismatch samples | at least 72 dB | 77.29 dB (ff_hot) | 78.47 dB (tt, lowest) | 79.41 dB (tt) | model, extracted cells |
| In-band noise, an estimate from .noise and kT/C | at most 35.4 uV (stretch) | 14.96 uV (ss_cold) | 15.63 uV | 17.86 uV (ff_hot) | model, extracted cells |
| Input offset at 0 V, 5 mismatch samples at tt | at most 50 uV (project) | 5.4 uV | | 32.1 uV | transistors, extracted cells |
| Input offset at 0 V, unchopped, same samples | | 0.43 mV | | 4.42 mV | transistors, extracted cells |
| Peak SNDR, 65,536 cycles | | 78.45 dB (ff_hot, -3 dBFS) | 79.57 dB (-5 dBFS) | 80.04 dB (ss_cold, -3 dBFS) | model, `make records`, schematic leaves |
| Dynamic range, SNDR trend at 0 dB | | 84.4 dB (ff_hot) | 85.3 dB | 86.4 dB (ss_cold) | model, `make records`, schematic leaves |
| Overload, SNDR 6 dB under its trend | | -2.2 dBFS (ss_cold) | -2.0 dBFS | -1.9 dBFS (ss_hot, ff_hot) | model, `make records`, schematic leaves |
| Supply current at 1.8 V | at most 25 uA, 12 uA (stretch) | | 12.11 uA | | transistors and flow estimate |
| Bitstream mean against the model at -0.2, 0 and 0.2 V | at most 0.02 FS | 0 | 0.0104 FS (0 V) | 0.0104 FS (tt, 0 V and ff_hot, 0.2 V) | transistors, extracted cells |
| Bitstream mean against vin/0.4 V at -0.2, 0 and 0.2 V | at most 0.02 FS | 0 | 0 | 0.0104 FS (ss_cold, 0.2 V) | transistors, extracted cells |
| Bitstream mean against vin/0.4 V at 0 V, unchopped | at most 0.02 FS | | 0.0104 FS | | transistors, extracted cells |
| Integrator swing margin at -0.2 to 0.2 V | at least 0 V | 0.165 V (ss_hot, 0 V) | 0.368 V (0.2 V) | 0.528 V (ff_hot) | transistors, extracted cells |
| First-integrator settling error, 0.2 V step | at most 0.1 % | 0.0004 % (ff_hot) | 0.0021 % | 0.0157 % (ss_hot) | extracted cells |
| First-integrator static error, 0.2 V step | -0.5 to 0.5 % (project) | -0.321 % (ss_hot) | -0.244 % | -0.244 % (tt) | extracted cells |
| Integrator step with the chopper crossed against straight | at most 0.5 % (project) | 0.00005 % (tt) | 0.00005 % | 0.0002 % (ff_hot) | extracted cells |
| OTA DC gain | at least 60 dB | 66.67 dB (ss_hot) | 67.23 dB | 67.23 dB (tt) | extracted cells |
| OTA phase margin, integrator 1 | at least 55 deg | 89.37 deg (ff_hot) | 90.12 deg | 90.89 deg (ss_hot) | extracted cells |
| OTA phase margin, integrator 2 | at least 45 deg | 87.60 deg (ff_hot) | 89.01 deg | 99.08 deg (ss_cold) | extracted cells |
| CMFB loop phase margin | at least 45 deg | 95.55 deg (ss_cold) | 100.52 deg | 104.37 deg (ff_hot) | extracted cells |
| OTA offset sigma, 30 samples at tt | at most 4 mV | | 2.38 mV | | extracted cells |
| OTA output common-mode error, 30 samples at tt | at most 20 mV (project) | | | 4.94 mV | extracted cells |
| Comparator decision with 1 mV | at most 4.5 ns (project) | 0.85 ns (ff_hot) | 1.31 ns | 4.07 ns (ss_cold) | extracted comparator and driver |
| Comparator offset sigma, 30 samples at tt | at most 15 mV | | 14.63 mV | | extracted comparator |
| Start-up from the supply ramp | at most 100 us | 31.45 us | 31.45 us | 31.45 us | transistors, extracted cells |
| Chop edge after the start and before the end of R1, routed | at least 2 and 5 ns (project) | 7.30 and 6.88 ns (fast) | | | routed, OpenSTA |
| Phase generator setup and hold slack, slow and fast | at least 0 ns | hold 0.231 ns (fast) | | setup 1459 ns | routed, OpenSTA |
| Routing violations, missing delay cells | 0 | | 0 and 0 | | routed |
| Logic bench failures, unknown outputs after reset | 0 | | 0 and 0 | | RTL in Icarus, tt delays |

The SNDR stretch goal at typical is met by 1.15 dB (79.15 dB against 78 dB), with Cp down to 207.5 fF at tt now that the switches on integrator 1's side are NMOS alone. The supply current stretch goal is missed by 0.11 uA (12.11 uA against 12 uA): the drawn network's phase lines switch about 0.8 pF a cycle, which took the supply current up from 11.56 uA to 11.90 uA (clean-clone CI run of e4cf135), and the three phases of Cs1's switches, with their drivers and estimated wiring, added 0.2 uA (12.11 uA in the clean-clone CI run of fd7e028). The start-up figure is the first sample after the supply ramp at every corner, because the output common mode is within 10 mV of vcm from then on. The comparator's offset sigma sits 0.4 mV under its row and its decision at ss_cold 0.4 ns under its row on the drawn cell.

## Block parameters of the model

model_sndr simulates each parameter at its corner: the capacitors from the network's MIM units and node capacitances (AC), the OTA's DC gain (ota_ac), the closed-loop time constants from the loop-gain crossovers of both integrators (ota_loop), its noise by .noise in the P1 configuration fitted as white plus 1/f noise, the slew rate and what the reset leaves of y1 from a transient of P1 and the reset after it, the OTA's and the comparator's offsets, and the swing limit from a DC sweep. The OTA's chopper is in the straight state in these decks, so its switches' noise and capacitance are included.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cs1, Ci1 (pF) | 1.746, 3.493 | 1.960, 3.920 | 1.960, 3.920 | 1.544, 3.089 |
| Cp, OTA input node (fF) | 207.5 | 200.5 | 213.1 | 215.4 |
| Adder sum node (fF) | 627.2 | 714.1 | 714.2 | 548.0 |
| OTA DC gain | 2300 | 2166 | 2155 | 2212 |
| tau1, tau2 (ns) | 148.4, 85.5 | 138.6, 69.0 | 175.5, 99.1 | 148.7, 89.2 |
| Slew rate (V/us) | 1.05 | 0.99 | 0.92 | 1.11 |
| OTA white noise (nV/rtHz, differential) | 82.5 | 70.2 | 93.3 | 92.7 |
| OTA flicker coefficient (V^2) | 3.44e-11 | 3.30e-11 | 3.56e-11 | 3.40e-11 |
| Reset residue at the output, at the input | 8.7e-5, -1.4e-5 | 3.9e-4, -1.0e-5 | 1.8e-4, -1.6e-5 | -1.2e-4, -5.7e-6 |
| Swing limit (V, differential) | 0.709 | 0.679 | 0.474 | 0.769 |
| Integration phase (us) | 1.924 | 1.895 | 1.893 | 1.933 |

The capacitors are read from the network's extracted MIM units by their plates' nets, so a unit drawn at the wrong size moves them. Cp is about 25 fF above the schematic with its estimates (182.5 fF at tt), from the network's summing-node wiring and the vss shields beside the output rows. It was 221.2 fF at tt before the switches on integrator 1's side lost their PMOS.

## Curves

The curves come from `make records` (spectra, sndr-vs-level and noise-budget), which runs model_sndr at each corner for the parameters and then much longer records of the model. The long records of the model list their tables, with the run that made them.

![Spectrum at -6 dBFS](records/spectra.png)

![SNDR against input level](records/sndr_vs_level.png)

The in-band noise of each term as simulated, unchopped and chopped, beside the design budget of the architecture. Chopping takes the OTA's flicker noise (1.9e-10 V^2 at tt unchopped) and its offset out of the band. What is left is led by the OTA's sampled thermal noise, 1.21e-10 V^2 at tt and 1.58e-10 V^2 at ff_hot in these records against the 1.5e-10 and 2.9e-10 V^2 that 78 dB at tt and 76 dB at ff_hot need, and by the kT/C of Cs1, 0.73e-10 V^2 at tt. The records were made before the network, bias, comparator and drivers were drawn. On the drawn cells model_sndr gives an OTA thermal term of 1.11e-10 V^2 at tt and 1.46e-10 V^2 at ff_hot (clean-clone CI run of fd7e028).

The noise deck of model_sndr keeps each device's own noise density, and the shares below group them by role (channel thermal noise at 100 kHz, flicker noise at 1 kHz, extracted OTA in the P1 configuration, clean-clone CI run of fd7e028, which gave the same shares as the schematic leaves to 0.1 %). The sinks still set two thirds of the white noise, even at gm/Id 8 against the pair's 17, because their thermal noise per unit of transconductance in strong inversion is about three times the pair's in weak inversion. Their gm/Id is held there by the swing at ss_hot. The tail's noise is common mode and does not reach the output.

| Device group | White share, tt | White share, ff_hot | Flicker share, tt |
|---|---|---|---|
| Folding sinks | 67.1 % | 67.3 % | 88.0 % |
| Input pair | 16.9 % | 18.0 % | 10.3 % |
| Top sources | 14.0 % | 13.4 % | 1.4 % |
| Chopper switches | 1.9 % | 1.3 % | 0 |
| Cascodes | 0.04 % | 0.05 % | 0.3 % |
| CMFB switches, tail | under 0.001 % | under 0.001 % | 0 |

| Term, tt | Design budget (V^2) | Simulated, chopped (V^2) |
|---|---|---|
| kT/C of Cs1 | 1.40e-10 | 0.73e-10 |
| kT/C of the input-node reset | 0.16e-10 | 0.04e-10 |
| OTA thermal noise, sampled | 0.80e-10 | 1.21e-10 |
| OTA flicker noise | 1.00e-10 | 0.003e-10 |

![Noise budget](records/budget.png)

![Leaf layouts at one scale: the network on top, then the OTA, bias, comparator and driver](layout.png)

![OTA layout](ota_layout.png)

## Area

Each drawn cell's area is the bounding box that its sign-off reports (CELL.area_um2), from the clean-clone CI run of fd7e028.

| Block | Size | Area | Source |
|---|---|---|---|
| OTA with its chopper, CMFB capacitors and switches | 87.3 by 58.0 um | 5065 um2 | drawn, signoff/ota.toml |
| Switched-capacitor network, capacitors and switches | 498.5 by 97.6 um | 48654 um2 | drawn, signoff/network.toml |
| Bias | 97.7 by 21.8 um | 2132 um2 | drawn, signoff/bias.toml |
| Comparator | 17.7 by 13.2 um | 233 um2 | drawn, signoff/comparator.toml |
| Phase driver (thirteen in the modulator) | 5.5 by 10.6 um | 58 um2 | drawn, signoff/comparator.toml |
| Phase generator | 1091 um2 of cells at 44 % utilization | | routed on sky130hd by `make flow` in the clean-clone CI run of fd7e028 |

The network holds about 6920 um2 of MIM in a cell of 48654 um2, because its 46 switches stand in one row under the capacitors and its wiring channel and phase lines run the full width. The drawn core is planned at 0.04 mm2, so the network must be folded (for example each adder in two rows and the gates in two rows) before the leaves are assembled.

## Supply current

From the clean-clone CI run of fd7e028.

| Block | Current at tt | Source |
|---|---|---|
| OTA | 7.66 uA | ota_ac, static |
| Bias with its 1 uA reference | 2.41 uA | ota_ac, static |
| Comparator, switch and chop drivers and switching | 0.99 uA | power bench transistor current less the two above |
| Phase generator | 1.04 uA (1.88 uW) | OpenROAD power of the routed design, tt Liberty, activity of the logic bench's stimulus |
| Total | 12.11 uA | power bench, chopped |

## Open items

Every analog block is drawn as a leaf cell, but the leaves are not yet assembled into one macro, so the wiring between them (the OTA's summing nodes and outputs to the network, and the phase lines from the drivers) is still an estimate (ip/wiring.spice), and there is no GDS of the whole modulator yet. The top cell with the routed phase generator is not drawn either.

The chopped input offset row is met on its five samples (32.1 uV at most), but over 20 samples (`make offset-sweep` on the circuits of fd7e028) its sigma is 19.1 uV with a mean of 7.1 uV, so 3 sigma is 57 uV against the 50 uV row. Most of it is the channel charge of Ci1's summing-node switch, which the integrator still supplies (doc/failures.md records six attempts). The supply current is 0.11 uA over the 12 uA stretch row since the three phases of Cs1's switches were added, with their drivers and an estimated 40 fF of wiring on each line.

The network is larger than the planned core, so it must be folded before assembly. The regression of the y2 steps also shows a small positive term in y2 itself (0.2 to 1.3 % of y2 a cycle over the corners), which no row holds and which is not understood yet. The NMOS-only input chopper of the OTA still opens when a large DAC step lifts a summing node above about 0.65 V at ss_cold (design review, row 24).

The SNDR is a model figure, because ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figures are estimates from .noise and kT/C. The gap after the reset slot is 1.41 ns at the fast Liberty corner against a 1 ns limit, timed between chain taps, so the skew of the output gates and port buffers is not in that figure, and the same holds for the chop edge's margins.
