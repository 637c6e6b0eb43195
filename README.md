# Tokeel

Tokeel is a second-order switched-capacitor delta-sigma modulator IP on SKY130 for the housekeeping ADC of a battery power-management chip. It converts a ±0.4 V differential input into a 256 kS/s bitstream (OSR 128 from a 512 kHz clock) and is specified for 72 dB SNDR in a 1 kHz band at under 25 uA from 1.8 V, over 1.62 to 1.98 V and -40 to 85 C. Its datasheet is doc/datasheet.md.

One fully differential folded-cascode OTA serves both integrators. Integrator 1 owns it for one clock period and integrator 2 for the next, and a short reset of the OTA's input and output nodes between them keeps either integrator from inheriting the other's charge. An input feed-forward branch and a passive capacitor adder in front of the comparator leave the integrators little more than quantization noise to carry.

```
            vrefp/vrefn by v (P1)
                   |
 vin --+--> Cs1 (samples P2, R1) -+                     +-- Cs2 (samples y1 in P1)
       |                          v                     v
       |                +--------------------------------------+
       |                |  one OTA, shared                     |
       |                |  P1: Cs1 into Ci1, output is y1      |---> y1, y2
       |                |  R:  inputs to vcmi, outputs to vcm  |
       |                |  P2: Cs2 into Ci2, output is y2      |
       |                +--------------------------------------+
       |                          |              |
       +--> Ca0 (1) ---+   Ca1 (2), y1 in P1   Ca2 (8), y2 in P2
                       |          |              |
                       +----> passive adder <----+
                                  | sum in R1 (phs)
                        StrongARM + SR latch, strobed by phc
                                  | v
                        phase generator (rtl/phasegen.sv) ---> dout, dclk
                          ph1, ph1d, ph2, ph2d, phr, phs, phc, DAC selects,
                          ph1e, ph2e, ph2de (Cs1's switches)
```

The loop is

    y1[n+1] = y1[n] + k1 (u[n] - v[n] 0.4 V)         k1 = Cs1/Ci1 = 1/2
    y2[n+1] = y2[n] + k2 y1[n+1]                      k2 = Cs2/Ci2 = 1/4
    v[n]    = sign(u[n] + 2 y1[n] + 8 y2[n])           adder weights 1 : 2 : 8

so NTF = (1 - z^-1)^2 and STF = 1. The phase generator (rtl/phasegen.sv) divides the clock into a reset slot R and an integration phase P in each period, with the gaps, the reset and the bottom-plate delays made by chains of kit delay cells. With the Liberty delays of tt_025C_1v80 the reset slot is 22.0 ns in period 1 and 22.4 ns in period 2, the gaps and bottom-plate delays 2.2 ns, which leaves about 1.92 us of settling in each phase (tests/test_phasegen_cosim.py, which also checks the slots at the other corners' libraries). In the transistor benches it runs through ngspice's d_cosim with Verilator, built once for each corner's Liberty delays.

The first stage is chopped. Switches at the OTA's input and output terminals, inside the OTA cell, cross both pairs of connections in every second modulator cycle, so both integrators see the OTA's offset and flicker noise with the sign (-1)^n while the loop keeps its polarity, and the sinc3 decimator's null at fs/2 takes out what chopping moves there. The chop register of the phase generator changes state at a tap of the delay chain inside R1, while the OTA's nodes are held in reset, so the charge that the chopper injects is reset too. With chop_en low the chop state stays at zero and the modulator runs unchopped, as a second mode.

## Results

Only SIGNOFF PASS is signed off. The four leaf configurations (signoff/ota.toml, network.toml, bias.toml and comparator.toml, each a drawn cell on its own) and `signoff run signoff/tokeel.toml` all end with SIGNOFF PASS: the 48 rows of the modulator are met on its drawn leaves and its four planted faults are caught. The stretch row for supply current at typical is missed by 0.11 uA since the three phases of Cs1's switches were added (it gates nothing), and signoff/pending lists only a miss of the project's own tests.

Each figure below is the worst of its row over the corners (tt, ss_cold, ss_hot, ff_hot), from the clean-clone CI run of fd7e028, with the modulator in its default chopped mode. Every bench simulates the netlists that Magic extracted from the drawn OTA, network, bias, comparator and drivers (capacitance only). Only the wiring between those cells is still estimated (ip/wiring.spice), since they are not yet assembled. signoff prints "met on the schematic" for the locked rows that name no drawn cell, but their benches too simulate the extracted cells. SNDR and in-band noise are figures of the loop model (model/) on block parameters that model_sndr simulates at each corner on those netlists. doc/datasheet.md gives the minimum, typical and maximum of each. The column "Schematic leaves" gives the worst figure with only the OTA drawn, from `signoff run signoff/tokeel.toml` on 92b15e2, for the rows that moved.

| Row | Limit | Worst | Where | Schematic leaves | Source |
|---|---|---|---|---|---|
| SNDR at -6 dBFS in the 1 kHz band | at least 72 dB | 77.99 dB | ff_hot | | model, extracted cells |
| Supply current at typical | at most 25 uA | 12.11 uA | tt | 11.56 uA | transistors 11.06 uA and phase generator 1.04 uA (flow estimate) |
| First-integrator settling error | at most 0.1 % | 0.0157 % | ss_hot | 0.0039 % | extracted cells |
| OTA phase margin, integrator 1 | at least 55 deg | 89.37 deg | ff_hot | 89.08 deg | extracted cells |
| OTA DC gain | at least 60 dB | 66.67 dB | ss_hot | | extracted cells |
| OTA offset sigma, 30 samples | at most 4 mV | 2.38 mV | tt | | extracted cells |
| Model agreement at -0.2, 0 and 0.2 V | at most 0.02 FS | 0.0104 FS | tt, 0 V and ff_hot, 0.2 V | 0.0104 FS at tt, -0.2 V | transistors against the model |
| Integrator swing margin | at least 0 V | 0.165 V | ss_hot, 0 V | 0.164 V | transistors |
| Conversion at -0.2, 0 and 0.2 V, typical and every corner | at most 0.02 FS | 0.0104 FS | ss_cold, 0.2 V (0 FS at tt) | 0.0104 FS | transistors |
| CMFB loop phase margin | at least 45 deg | 95.55 deg | ss_cold | 96.36 deg | extracted cells |
| Start-up | at most 100 us | 31.45 us | every corner | | transistors |
| Phase generator bench failures and unknown outputs after reset | 0 | 0 and 0 | tt delays | | RTL in Icarus |
| Phase generator setup and hold slack, slow and fast | at least 0 ns | 1459 ns and 0.231 ns | fast (hold) | | routed, OpenSTA |
| Routing violations | 0 | 0 | | | routed |
| SNDR at typical (stretch) | at least 78 dB | 79.15 dB, met | tt | 78.70 dB | model |
| Supply current (stretch) | at most 12 uA | 12.11 uA, missed | tt | 11.56 uA | |
| In-band noise estimate (stretch) | at most 35.4 uV | 17.86 uV | ff_hot | 18.12 uV | model, from .noise and kT/C |
| SNDR at every corner (project) | at least 76 dB | 77.99 dB | ff_hot | | model |
| SNDR with 5 mismatch samples (project) | at least 72 dB | 78.47 dB and 77.29 dB | tt and ff_hot | 78.06 dB and 77.71 dB | model |
| Input offset at 0 V, chopped, 5 mismatch samples (project) | at most 50 uV | 32.1 uV | tt, sample 1 | 16.9 uV | transistors |
| Conversion at 0 V, unchopped (project) | at most 0.02 FS | 0.0104 FS | tt | | transistors |
| Integrator step with the chopper crossed (project) | at most 0.5 % | 0.0002 % | ff_hot | | extracted cells |
| First-integrator static error (project) | -0.5 to 0.5 % | -0.321 % | ss_hot | -0.21 % at tt | extracted cells |
| OTA tail source-drain voltage (project) | at least 0.15 V | 0.477 V | ss_cold | | extracted cells |
| OTA phase margin, integrator 2 (project) | at least 45 deg | 87.60 deg | ff_hot | 86.98 deg | extracted cells |
| y1 and y2 rms over the ideal loop (project) | 0.7 to 1.4 | 0.949 and 0.820 | tt, 0.2 V | 0.898 and 0.817 | transistors |
| k1 and k2 from the integrator steps (project) | 1/2 and 1/4 within 2 % | 0.4998 and 0.2478 | ss_hot and ff_hot | 0.4996 and 0.2497 | transistors |
| Previous bit's share of a y1 step (project) | at most 0.01 | 8.4e-4 | ff_hot, 0.2 V | 1.0e-4 | transistors |
| Swing margin and conversion at +-0.3 V (project) | at least 0 V, at most 0.02 FS | 0.186 V and 0 FS | ss_hot | 0.243 V and 0 FS | transistors |
| y1 and y2 rms ratios at +-0.3 V (project) | 0.7 to 1.4 | 0.993 and 0.960 | ss_hot | 1.011 and 1.175 | transistors |
| OTA output common-mode error, 30 samples (project) | at most 20 mV | 4.94 mV | tt | 6.76 mV | extracted cells |
| Comparator decision with 1 mV (project) | at most 4.5 ns | 4.07 ns | ss_cold | 3.10 ns | extracted comparator and driver |
| Comparator offset sigma, 30 samples (project) | at most 15 mV | 14.63 mV | tt | 13.65 mV | extracted comparator |
| OTA output reset time constant (project) | 2 ns at tt and ff_hot, 5 ns at ss | 0.34 ns and 2.14 ns | tt, ss_cold | | switch schematic, extracted driver |
| Largest sampling time constant (project) | at most 50 ns | 31.85 ns | ss_cold | | switch schematic, extracted driver |
| Delay cells kept, reset slot and gaps of the routed phase generator (project) | 0 missing, 12 ns, 1 ns | 0, 13.76 ns, 1.41 ns | fast Liberty | | routed, OpenSTA |
| Chop edge after the start and before the end of R1, routed (project) | at least 2 ns and 5 ns | 7.30 ns and 6.88 ns | fast Liberty | | routed, OpenSTA |

The conversion and agreement figures are multiples of 1/96, the step of a bitstream mean over the 192 counted cycles of mod_dc. Mismatch samples draw anew for every device of a flat extracted cell, so the mismatch rows (the offsets, the common-mode error and the SNDR with offsets) ran on other draws than the schematic figures. The rms ratios now restart the ideal loop from the circuit's state every 32 cycles (doc/failures.md, "y2 rms ratio read the lossless loop's drift"). The switches bench still runs the transmission gate at each of its sizes from the schematic, with the drawn driver, because the gates come in six sizes and one extracted netlist would replace every instance, and it runs the NMOS switches of integrator 1's side at their three widths over vcmi +- 0.15 V. The network's own gates are simulated from its extraction in every other bench.

The planted faults are caught: a standard-threshold input pair leaves the OTA's output common mode off vcm at ss_cold, so ota_ac prints no tail headroom there and the row fails, Cs1 drawn and netlisted with the second integrator's capacitor unit takes the model's SNDR to 69.7 dB at ff_hot and under 72 dB at three of the four corners, the output chopper's crossed gates drawn on the straight terminals move the crossed integrator step by 997 to 1160 %, and a reset slot that ends after the phase starts fails the logic bench. Two layout faults fail LVS: a pair drain drawn on the wrong fold node in signoff/ota.toml, and an inner Ci1 unit of each side drawn with its plates swapped in signoff/network.toml.

### Offset in both modes

mod_offset runs the whole transistor modulator at 0 V in both modes on each of five fixed-seed mismatch samples at tt, and reads the input by the state-corrected mean of an incremental converter over 64 counted cycles. The unchopped offset matches the OTA's own offset times (1 + Cp/Cs1), where the OTA's offset is taken, in the same run, as the mean voltage across its summing nodes at the end of each P1 (clean-clone CI run of fd7e028).

| Sample | Chopped | Unchopped | OTA input times (1 + Cp/Cs1) |
|---|---|---|---|
| 1 | 32.1 uV | -1164.7 uV | -1181.2 uV |
| 2 | -18.1 uV | -4419.2 uV | -4403.4 uV |
| 3 | -5.4 uV | -2458.9 uV | -2434.7 uV |
| 4 | 26.6 uV | 4144.2 uV | 4127.7 uV |
| 5 | 17.2 uV | 430.4 uV | 428.5 uV |

Chopping takes the offset down by a factor of 25 to 455. What is left comes from the channel charge of the network's switches on integrator 1's side, which reaches the integrator in both chop states. Those switches are NMOS alone, since at vcmi the PMOS of a transmission gate adds charge and little conductance, and Cs1 samples until the end of R1 with its top-plate switch to the summing node closed in R1, so the reset supplies that switch's channel charge. Over 20 samples (`make offset-sweep`, doc/records.md) the chopped offset has a sigma of 19.1 uV and a mean of 7.1 uV, with none above 50 uV. Most of what is left is the channel charge of Ci1's summing-node switch (doc/failures.md, "Chopped input offset over 50 uV on the drawn leaves").

### Layout

Every analog block of the modulator is drawn as a leaf cell by its own klayout.db script in layout/, and every bench of signoff/tokeel.toml simulates the netlists that Magic extracts from them (capacitance only). Each leaf has its own configuration of kind analog, which runs Magic's full rules, KLayout's deck, LVS by netgen and one row on that leaf alone at the four corners. The sizes, areas and wiring below are from the clean-clone CI run of fd7e028.

| Cell | Size | Area | Extracted wiring | Configuration and row |
|---|---|---|---|---|
| ota, with its chopper and CMFB | 87.3 by 58.0 um | 5065 um2 | 618 fF | signoff/ota.toml, DC gain |
| sc_network, capacitors and switches | 498.5 by 97.6 um | 48654 um2 | 2437 fF | signoff/network.toml, k1 and k2 of each side from an AC deck |
| bias | 97.7 by 21.8 um | 2132 um2 | 180 fF | signoff/bias.toml, the output currents against their units |
| comparator, StrongARM and SR latch | 17.7 by 13.2 um | 233 um2 | 35 fF | signoff/comparator.toml, decision with 1 mV |
| driver, the one phase buffer | 5.5 by 10.6 um | 58 um2 | 12 fF | signoff/comparator.toml, the comparator's strobe |

The OTA's input pair is a common-centroid array of 2 by 4 units with dummy rows and its own well on tail, with the four input chopper switches just below it. The tail and top sources share two interdigitated rows that face each other on vbp, and the output chopper's transmission gates sit beside the NMOS cascodes. In the network the Cs1 and Ci1 units form one row, Ci1 Cs1 Ci1 for each side, mirrored about the axis between the sides and ringed by 3 um dummy strips whose plates are both on vss. Each unit's top plate goes up to the summing-node side and its bottom plate down to the switches. The second integrator's units (Ci2 Ci2 Cs2 Ci2 Ci2) sit outside the ring and the two adders (a2 a2 a2 a2 a1 a0 a1 a2 a2 a2 a2) at one end, next to addp and addn. The 38 transmission gates and the 8 NMOS switches of integrator 1's floating nodes hang below a metal2 channel in which the summing nodes and outputs take the rows nearest the switches, and the 20 phase lines run along the bottom edge below the vdd and vss wires, so no phase line crosses a signal net. The bias's PMOS source units share one row with dummies on vdd at both ends, and its NMOS reference and copies another with dummies on vss. The comparator's input pair and latch are mirrored about one axis, with the tail on it, dummies at both ends of the pair and the SR latch beside them.

The network is wide and mostly wiring channel, because its gates stand in one row along the capacitors. It alone is larger than the 0.04 mm2 that the drawn core is planned for, so the network must be folded before the leaves are assembled, for example with the gates and each adder in two rows.

The pictures are doc/layout.png (the network on top, then the OTA, bias, comparator and driver, at one scale) and doc/ota_layout.png (`make layout-png`).

![Leaf layouts](doc/layout.png)

The corner crossings that the specification's ranges allow (slow and cold at 1.98 V, fast and hot at 1.62 V, fast and cold at 1.98 V, and passives against transistors) are run by `make crossings`, outside CI, and doc/crossings.md holds their figures. Those figures come from the run before the network, bias, comparator and drivers were drawn, and the crossings have not been run again on the drawn cells, although crossings/tokeel_crossings.toml now lists their layouts.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 512 kHz clock |
| rst_n | input | reset, active low |
| chop_en | input | static mode input, high for the chopped first stage (the default) and low for unchopped, read by the phase generator in each R1 |
| vinp, vinn | input | input, ±0.4 V differential full scale around vcm |
| vrefp, vrefn | input | references, vcm + 0.2 V and vcm - 0.2 V |
| vcm | input | output common mode, vdd/2 |
| vcmi | input | OTA input common mode, 0.5 V |
| ibias | input | 1 uA bias current into a diode-connected NMOS |
| dout | output | bitstream, high for +1, one bit per 256 kHz cycle |
| dclk | output | 256 kHz strobe, dout changes on its rising edge |
| chop | phase generator to modulator | chop state, which toggles once per modulator cycle inside R1 while chop_en is high and is zero from the first R1 after chop_en falls. The modulator buffers it into chop and chopb for the OTA's chopper |

## Files

| Path | Contents |
|---|---|
| ip/ | the blocks as hand-written SPICE subcircuits: ota (with its chopper), bias, comparator, tgate, driver, the switched-capacitor network that loads the OTA (sc_network), the modulator that connects them, and the estimated wiring between the drawn cells (wiring) that only schematic-level benches instantiate |
| layout/ | one klayout.db script for each drawn cell (ota, network, bias, comparator, driver), their shared drawing primitives (canvas) and the script that renders the pictures |
| rtl/ | the phase generator in SystemVerilog, its d_cosim wrapper and the delay-cell model generator |
| flow/ | the phase generator's configuration, constraints and hooks for the stock OpenROAD flow, and its run script |
| benches/ | ngspice decks of the blocks with their shared fixtures and loop-gain formulas (among them the bias's output currents and the network's k1 and k2), the decks that give the model its parameters (benches/model/) with the OTA's noise by device group (noise_groups.py), the Python command benches of the whole modulator (mod_dc, mod_offset, startup, power, model_sndr), and the phase generator's logic bench, flow bench and power estimate |
| model/ | the ideal loop equations, the modulator model with its noise and errors, the sinc3 decimator, the SNDR code and the long records |
| signoff/ | the sign-off configurations (tokeel.toml for the modulator, and ota.toml, network.toml, bias.toml and comparator.toml for the drawn leaves on their own), the locked limits and the list of open items |
| crossings/ | the configuration of the corner crossings and their phase-generator slot bench |
| tests/ | pytest suite, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | datasheet, design review, design failures, corner crossings, the long records of the model and the plots |

## Tools

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with d_cosim, Verilator 5 with --timing, Icarus Verilog, Yosys, OpenROAD, Magic, netgen, KLayout with its Python module (klayout.db, in $PYTHON_EXE or python3), GNU make and gcc, the SKY130 PDK under $PDK_ROOT, and Python 3.11 with the packages in requirements.txt, which make installs.

## Use

Convert a DC input on the transistor modulator at typical and print its bitstream mean (bit_mean) and the other mod_dc figures. make first installs the pinned Python packages, builds the d_cosim libraries and draws the leaf cells:

    make convert VIN=0.1

Draw the leaf cells (build/layout/ota.gds, sc_network.gds, bias.gds, comparator.gds and driver.gds), render their pictures, route the phase generator (build/flow), and run the corner crossings:

    make layout
    make layout-png
    make flow
    make crossings

Simulate the model's parameters at each corner and run the long records of the model (full-length spectra, SNDR against input level and the noise budget), which write their plots and tables into doc/records/:

    make records

Run the transistor modulator's input offset on 20 mismatch samples (OFFSET_SAMPLES), which writes doc/records/offset_sweep.md:

    make offset-sweep

Run the tests and the sign-off, as CI does:

    .ci/run

`.ci/run` checks the machine's tools and calls `make test`, which installs the pinned Python packages, builds the d_cosim libraries, the leaf layouts and the routed phase generator, runs the pytest suite, runs `signoff run` on each configuration in signoff/ and prints `signoff/pending`. The four leaf configurations run one after another beside the modulator's, on the cores that its last benches leave idle. On a clean clone of commit d07697d with an empty HOME it took 32.1 minutes on 8 cores and 202.8 CPU-minutes of user time (`time .ci/run`), with 357 tests passed and 2 expected failures, and every configuration ended SIGNOFF PASS with the same figures as the run of fd7e028 above (the commits after fd7e028 change comments and docs only). That is over the 30 minutes and 200 CPU-minutes that CI aims at. The same circuits took 35.9 minutes and 228.8 CPU-minutes in the clean-clone run of fd7e028, and the run of e4cf135 took 28.6 minutes and 180.5 CPU-minutes. In the run of d07697d the rows of signoff/tokeel.toml took 25.2 minutes and its four planted faults 3.5 minutes. Its 15 mod_dc runs (48 start and 192 counted cycles) take most of the time, each first simulating the model's parameters and then about 8 minutes of whole-modulator transient, and its five mod_offset runs simulate the modulator twice, once in each mode. A tt run of mod_dc at 0 V took 8.0 minutes of transient, against 7.1 minutes in a local `signoff run signoff/tokeel.toml` on the drawn leaves before the network's switches changed (the file times of its run folder), and capping the simulator's step at 200 or 400 ns in place of 100 ns saved under 4 % (a scratch copy, `signoff sim` at tt and 0.2 V), so a shorter or shared mod_dc is what can bring CI back within its aim. The run was not repeated on 2 cores.

The minutes of each bench of signoff/tokeel.toml in the run of fd7e028, summed over its runs (each run from its first file to its last in build/signoff/tokeel/spec, with eight runs sharing the cores):

| Bench | Runs | Minutes |
|---|---|---|
| mod_dc | 15 | 138.1 |
| mod_offset | 5 | 30.6 |
| model_sndr | 14 | 18.2 |
| int1_settle | 4 | 10.9 |
| startup | 4 | 8.6 |
| comparator_offset | 30 | 3.5 |
| power | 1 | 3.0 |
| comparator, ota_cmloop, ota_offset, ota_loop, switches, ota_ac | 50 | 2.4 |
