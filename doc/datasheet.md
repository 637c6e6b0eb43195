# Tokeel second-order delta-sigma modulator

Tokeel is a second-order, single-bit, switched-capacitor delta-sigma modulator for the housekeeping ADC of a battery power-management chip on SKY130. It converts a ±0.4 V differential input into a 256 kS/s bitstream with an oversampling ratio of 128 and is specified for 72 dB SNDR at -6 dBFS in a 10 Hz to 1 kHz band, at under 25 uA from 1.8 V. A sinc3 decimator and the digital filter behind it belong to the host chip.

One fully differential folded-cascode OTA serves both integrators. Integrator 1 owns it for one period of the 512 kHz clock and integrator 2 for the next, and a reset slot of about 20 ns between them returns the OTA's inputs to vcmi and its outputs to vcm, so neither integrator inherits the other's charge. An input feed-forward branch and a passive adder (weights 1 : 2 : 8) in front of a StrongARM comparator leave the integrators little more than quantization noise to carry.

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
| Switches and drivers | ip/tgate.spice, ip/driver.spice | CMOS transmission gates with bottom-plate sampling, inverter buffers |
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

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| Clock | 512 kHz, edges of a few ns |
| Input | ±0.4 V differential full scale, overload at -1.5 dBFS at the worst corner (SNDR against level) |
| References and common modes | from the bench through 500 Ohm, the input through 1 kOhm a side |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 85 C, high passives) and ff_hot (1.98 V, 85 C, low passives).

## Phase timing

Every period of the clock starts with a reset slot and then gives the OTA to one integrator. Each slot edge is a tap of one chain of 56 delay cells behind the divide-by-2 register, so the slots scale with the delay cell's corner.

| Slot | Taps | tt (d_cosim) | Slow corner (flow) | Fast corner (flow) |
|---|---|---|---|---|
| Phase end to reset (non-overlap) | q to 8 | 2.2 ns | 7.98 ns | 2.81 ns |
| Reset R (phr) | 8 to 48 | 22.0 ns | 38.46 ns | 13.70 ns |
| Reset to next phase (non-overlap) | 48 to 52 | 2.2 ns | 3.96 ns | 1.40 ns |
| Bottom-plate delay (ph1d, ph2d) | 0 to 4, 52 to 56 | 2.2 ns | 3.92 ns | 1.39 ns |
| Comparator strobe phc after the sum phs | 8 to 18 | 10 cells of 0.55 ns | 9.68 ns | 3.44 ns |
| Integration phase | 52 to the next edge | 1.924 us | 1.893 us at ss_hot | 1.933 us at ff_hot |

The tt column comes from the d_cosim library of the phase generator (tests/test_phasegen_cosim.py). The slow and fast columns are OpenSTA's times between the chain taps of the routed phase generator with the Liberty files ss_n40C_1v60 and ff_n40C_1v95 and the early derate of 0.95 (the flow bench). The phase lengths are those that model_sndr takes from the delay cell's Liberty delay at each sign-off corner.

In R1 the adder's bottom plates go to vcm (phs) and the comparator is strobed by phc about 5 ns later. Its decision is latched before R1 ends and drives the DAC selects, which gate ph1d. dout takes the decision on the clock edge that starts period 2.
## Performance

Every figure below comes from `.ci/run` on a clean clone of commit d1732c3 (the same values as `signoff run signoff/tokeel.toml` on a34c53f), except the three rows marked `make records`, which come from the long records of the model on the circuits and benches of a34c53f. Min and max are over the four sign-off corners and typ is tt. The OTA is simulated as Magic extracted it from its layout (capacitance only) in every bench that holds it, and the bias, comparator, switches, drivers and capacitor network from their schematics with estimated junction areas and wire loads. "Model" figures come from the loop model (model/modulator.py) run on block parameters that model_sndr simulates at that corner on the same netlists.

| Figure | Limit | Min | Typ | Max | Source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS, 10 Hz to 1 kHz | at least 72 dB | 74.91 dB (ff_hot) | 75.77 dB | 76.87 dB (ss_cold) | model, extracted OTA |
| SNDR at -6 dBFS, 5 mismatch samples at tt | at least 72 dB | 75.43 dB | | 76.20 dB | model, extracted OTA |
| In-band noise, an estimate from .noise and kT/C | at most 35.4 uV (stretch) | 20.32 uV (ss_cold) | 23.08 uV | 25.47 uV (ff_hot) | model, extracted OTA |
| Peak SNDR, 65,536 cycles | | 77.30 dB (tt, -3 dBFS) | 77.30 dB | 77.76 dB (ss_cold, -5 dBFS) | model, `make records` |
| Dynamic range, SNDR trend at 0 dB | | 81.4 dB (ff_hot) | 82.2 dB | 83.3 dB (ss_cold) | model, `make records` |
| Overload, SNDR 6 dB under its trend | | -1.7 dBFS (ss_cold) | -1.6 dBFS | -1.5 dBFS (ff_hot) | model, `make records` |
| Supply current at 1.8 V | at most 25 uA | | 11.46 uA | | transistors and flow estimate |
| Bitstream mean against the model at -0.2, 0 and 0.2 V | at most 0.02 FS | 0 | 0 | 0.0104 FS (ss_cold, -0.2 V) | transistors, extracted OTA |
| Bitstream mean against vin/0.4 V at -0.2, 0 and 0.2 V | at most 0.02 FS | 0 | 0 | 0 | transistors, extracted OTA |
| Integrator swing margin at -0.2 to 0.2 V | at least 0 V | 0.356 V (ss_hot) | 0.564 V | 0.760 V (ff_hot) | transistors, extracted OTA |
| First-integrator settling error, 0.2 V step | at most 0.1 % | 0 | 0 | 0.00025 % (ss_hot) | extracted OTA |
| OTA DC gain | at least 60 dB | 65.87 dB (ff_hot) | 66.71 dB | 67.47 dB (ss_hot) | extracted OTA |
| OTA phase margin, integrator 1 | at least 55 deg | 86.99 deg (ff_hot) | 88.25 deg | 89.99 deg (ss_cold) | extracted OTA |
| OTA phase margin, integrator 2 | at least 45 deg | 84.38 deg (ff_hot) | | 100.96 deg | extracted OTA |
| CMFB loop phase margin | at least 45 deg | 95.07 deg (ss_cold) | 107.09 deg | 124.20 deg (ff_hot) | extracted OTA |
| OTA offset sigma, 30 samples at tt | at most 4 mV | | 2.34 mV | | extracted OTA |
| Comparator offset sigma, 30 samples at tt | at most 15 mV | | 13.65 mV | | schematic |
| Start-up from the supply ramp | at most 100 us | 35.36 us (ss_hot) | 37.31 us | 37.31 us | transistors, extracted OTA |
| Phase generator setup and hold slack, slow and fast | at least 0 ns | hold 0.229 ns (fast) | | setup 1459 ns | routed, OpenSTA |
| Routing violations, missing delay cells | 0 | | 0 and 0 | | routed |
| Logic bench failures, unknown outputs after reset | 0 | | 0 and 0 | | RTL in Icarus, tt delays |

The stretch goals are met for the supply current (11.46 uA against 12 uA) and missed for the SNDR at typical (75.77 dB against 78 dB).

## Block parameters of the model

model_sndr simulates each parameter at its corner: the capacitors from the network's MIM units and node capacitances (AC), the OTA's DC gain (ota_ac), the closed-loop time constants from the loop-gain crossovers of both integrators (ota_loop), its noise by .noise in the P1 configuration fitted as white plus 1/f noise, the slew rate and what the reset leaves of y1 from a transient of P1 and the reset after it, the OTA's and the comparator's offsets, and the swing limit from a DC sweep.

| Parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Cs1, Ci1 (pF) | 1.250, 2.500 | 1.404, 2.809 | 1.404, 2.809 | 1.104, 2.208 |
| Cp, OTA input node (fF) | 175.7 | 167.8 | 182.6 | 183.2 |
| Adder sum node (fF) | 563.9 | 650.9 | 650.9 | 484.8 |
| OTA DC gain | 2165 | 2044 | 2364 | 1965 |
| tau1, tau2 (ns) | 109.1, 65.9 | 103.3, 52.7 | 131.0, 78.0 | 109.1, 67.5 |
| Slew rate (V/us) | 1.44 | 1.34 | 1.24 | 1.53 |
| OTA white noise (nV/rtHz, differential) | 97.3 | 81.1 | 110.4 | 109.4 |
| OTA flicker coefficient (V^2) | 2.58e-11 | 2.58e-11 | 2.61e-11 | 2.50e-11 |
| Reset residue at the output, at the input | 3.8e-4, -6.1e-6 | -9.6e-5, -7.7e-7 | 2.3e-4, -4.1e-6 | 1.0e-3, -1.0e-5 |
| Swing limit (V, differential) | 0.875 | 0.813 | 0.640 | 0.971 |
| Integration phase (us) | 1.924 | 1.895 | 1.893 | 1.933 |

## Curves

The curves come from `make records` (spectra, sndr-vs-level and noise-budget), which runs model_sndr at each corner for the parameters and then much longer records of the model. The long records of the model list their tables, with the run that made them.

![Spectrum at -6 dBFS](records/spectra.png)

![SNDR against input level](records/sndr_vs_level.png)

The in-band noise of each term as simulated, beside the design budget of the architecture at the worst corner. The OTA's sampled thermal noise is 2.2e-10 V^2 at tt against its design share of 0.8e-10 V^2, so the modulator reaches 75 to 77 dB rather than the 78 dB stretch goal. Its white floor (97 nV/rtHz differential at tt) is about four times the 22 nV/rtHz that a hand estimate gives for the input pair alone in weak inversion, so the other devices of the OTA and its bias add most of it. The contribution of each device was not simulated.

![Noise budget](records/budget.png)

![OTA layout](ota_layout.png)

## Area

| Block | Area | Source |
|---|---|---|
| OTA with its CMFB capacitors and switches | 4992 um2 (82.9 by 60.2 um) | drawn, `signoff run signoff/ota.toml` |
| Phase generator | 2737 um2 die, 966 um2 of cells | routed on sky130hd by `make flow` |
| Integrator and adder capacitors | about 5440 um2 of MIM | sum of the cap_mim_m3_1 units in ip/sc_network.spice, not drawn |
| Comparator, bias, switches and drivers | not drawn | |

## Supply current

| Block | Current at tt | Source |
|---|---|---|
| OTA | 7.74 uA | ota_ac, static |
| Bias with its 1 uA reference | 2.42 uA | ota_ac, static |
| Comparator, switch drivers and switching | 0.42 uA | power bench transistor current less the two above |
| Phase generator | 0.88 uA (1.58 uW) | OpenROAD power of the routed design, tt Liberty, activity of the logic bench's stimulus |
| Total | 11.46 uA | power bench |

## Open items

Only the OTA is drawn. The comparator, bias, switches, drivers and capacitor network are simulated from their schematics with estimated junction areas and wire loads, and their layout is not part of this IP yet. The SNDR is a model figure, because ngspice has no periodic noise analysis and its devices are silent in transient, so the noise figures are estimates from .noise and kT/C. The 78 dB stretch goal for SNDR at typical is not met (75.77 dB), because the OTA's thermal noise is over its share of the budget. The gap after the reset slot is 1.40 ns at the fast Liberty corner against a 1 ns limit, timed between chain taps, so the skew of the output gates and port buffers is not in that figure.
