# Tokeel

Tokeel is a second-order switched-capacitor delta-sigma modulator IP on SKY130 for the housekeeping ADC of a battery power-management chip. It converts a ±0.4 V differential input into a 256 kS/s bitstream (OSR 128 from a 512 kHz clock) and is specified for 72 dB SNDR in a 1 kHz band at under 25 uA from 1.8 V, over 1.62 to 1.98 V and -40 to 85 C. Its datasheet is doc/datasheet.md.

One fully differential folded-cascode OTA serves both integrators. Integrator 1 owns it for one clock period and integrator 2 for the next, and a short reset of the OTA's input and output nodes between them keeps either integrator from inheriting the other's charge. An input feed-forward branch and a passive capacitor adder in front of the comparator leave the integrators little more than quantization noise to carry.

```
            vrefp/vrefn by v (P1)
                   |
 vin --+--> Cs1 (samples in P2) --+                     +-- Cs2 (samples y1 in P1)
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
                          ph1, ph1d, ph2, ph2d, phr, phs, phc, DAC selects
```

The loop is

    y1[n+1] = y1[n] + k1 (u[n] - v[n] 0.4 V)         k1 = Cs1/Ci1 = 1/2
    y2[n+1] = y2[n] + k2 y1[n+1]                      k2 = Cs2/Ci2 = 1/4
    v[n]    = sign(u[n] + 2 y1[n] + 8 y2[n])           adder weights 1 : 2 : 8

so NTF = (1 - z^-1)^2 and STF = 1. The phase generator (rtl/phasegen.sv) divides the clock into a reset slot R and an integration phase P in each period, with the gaps, the reset and the bottom-plate delays made by chains of kit delay cells. With the Liberty delays of tt_025C_1v80 the reset slot is 22.0 ns in period 1 and 22.4 ns in period 2, the gaps and bottom-plate delays 2.2 ns, which leaves about 1.92 us of settling in each phase (tests/test_phasegen_cosim.py, which also checks the slots at the other corners' libraries). In the transistor benches it runs through ngspice's d_cosim with Verilator, built once for each corner's Liberty delays.

The first stage is chopped. Switches at the OTA's input and output terminals, inside the OTA cell, cross both pairs of connections in every second modulator cycle, so both integrators see the OTA's offset and flicker noise with the sign (-1)^n while the loop keeps its polarity, and the sinc3 decimator's null at fs/2 takes out what chopping moves there. The chop register of the phase generator changes state at a tap of the delay chain inside R1, while the OTA's nodes are held in reset, so the charge that the chopper injects is reset too. With chop_en low the chop state stays at zero and the modulator runs unchopped, as a second mode.

## Results

Only SIGNOFF PASS is signed off. `signoff run signoff/tokeel.toml` ends with SIGNOFF PASS (40 of 40 rows, and the three planted faults caught), and signoff/ota.toml, the drawn OTA on its own, ends with SIGNOFF PASS too. signoff/pending, which CI prints, holds only the project's own listed test miss.

Each figure below is the worst of its row over the corners (tt, ss_cold, ss_hot, ff_hot), from `.ci/run` on a clean clone of commit d1732c3, which gave every row the same value as an earlier `signoff run signoff/tokeel.toml` on a34c53f, the same circuits and benches. Every bench that holds the OTA simulates the netlist that Magic extracted from its layout (capacitance only). The bias, comparator, switches, drivers and capacitor network are not drawn, so they are simulated from their schematics, with estimated junction areas and wire loads. SNDR and in-band noise are figures of the loop model (model/) on block parameters that model_sndr simulates at each corner on those netlists. doc/datasheet.md gives the minimum, typical and maximum of each.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| SNDR at -6 dBFS in the 1 kHz band | at least 72 dB | 74.91 dB | ff_hot | model, extracted OTA |
| Supply current at typical | at most 25 uA | 11.46 uA | tt | transistors 10.58 uA and phase generator 0.88 uA (flow estimate) |
| First-integrator settling error | at most 0.1 % | 0.00025 % | ss_hot | extracted OTA |
| OTA phase margin, integrator 1 | at least 55 deg | 86.99 deg | ff_hot | extracted OTA |
| OTA DC gain | at least 60 dB | 65.87 dB | ff_hot | extracted OTA |
| OTA offset sigma, 30 samples | at most 4 mV | 2.34 mV | tt | extracted OTA |
| Model agreement at -0.2, 0 and 0.2 V | at most 0.02 FS | 0.0104 FS | ss_cold, -0.2 V | transistors against the model |
| Integrator swing margin | at least 0 V | 0.356 V | ss_hot, 0.2 V | transistors |
| Conversion at -0.2, 0 and 0.2 V, typical and every corner | at most 0.02 FS | 0 FS | every corner | transistors |
| CMFB loop phase margin | at least 45 deg | 95.07 deg | ss_cold | extracted OTA |
| Start-up | at most 100 us | 37.31 us | tt | transistors |
| Phase generator bench failures and unknown outputs after reset | 0 | 0 and 0 | tt delays | RTL in Icarus |
| Phase generator setup and hold slack, slow and fast | at least 0 ns | 1459 ns and 0.229 ns | fast (hold) | routed, OpenSTA |
| Routing violations | 0 | 0 | | routed |
| SNDR at typical (stretch) | at least 78 dB | 75.77 dB, missed | tt | model |
| Supply current (stretch) | at most 12 uA | 11.46 uA | tt | |
| In-band noise estimate (stretch) | at most 35.4 uV | 25.47 uV | ff_hot | model, from .noise and kT/C |
| SNDR with 5 mismatch samples (project) | at least 72 dB | 75.43 dB | tt | model |
| OTA tail source-drain voltage (project) | at least 0.15 V | 0.478 V | ss_cold | extracted OTA |
| OTA phase margin, integrator 2 (project) | at least 45 deg | 84.38 deg | ff_hot | extracted OTA |
| y1 and y2 rms over the ideal loop (project) | 0.7 to 1.4 | 0.963 and 0.888 | tt 0 V, ff_hot 0.2 V | transistors |
| k1 and k2 from the integrator steps (project) | 1/2 and 1/4 within 2 % | 0.4996 and 0.2496 | ff_hot, 0.2 V | transistors |
| Previous bit's share of a y1 step (project) | at most 0.01 | 2.5e-5 | ss_hot, 0.2 V | transistors |
| Swing margin and conversion at ±0.3 V (project) | at least 0 V, at most 0.02 FS | 0.375 V and 0.0104 FS | ss_hot | transistors |
| y1 and y2 rms ratios at ±0.3 V (project) | 0.7 to 1.4 | 0.999 and 1.003 | ss_hot | transistors |
| OTA output common-mode error, 30 samples (project) | at most 20 mV | 5.55 mV | tt | extracted OTA |
| Comparator decision with 1 mV (project) | at most 4.5 ns | 3.10 ns | ss_cold | schematic |
| Comparator offset sigma, 30 samples (project) | at most 15 mV | 13.65 mV | tt | schematic |
| OTA output reset time constant (project) | 2 ns at tt and ff_hot, 5 ns at ss | 0.34 ns and 2.14 ns | tt, ss_cold | schematic |
| Largest sampling time constant (project) | at most 50 ns | 24.98 ns | ss_cold | schematic |
| Delay cells kept, reset slot and gaps of the routed phase generator (project) | 0 missing, 12 ns, 1 ns | 0, 13.70 ns, 1.40 ns | fast Liberty | routed, OpenSTA |

The conversion and agreement figures are multiples of 1/192, the counted cycles of mod_dc. The planted faults are caught: a standard-threshold input pair fails the tail headroom at ss_cold, Cs1 instanced with the second integrator's capacitor unit takes the model's SNDR to 68.8 to 71.6 dB at the four corners, a reset slot that ends after the phase starts fails the logic bench, and a pair drain drawn on the wrong fold node fails LVS in signoff/ota.toml.

### OTA layout

layout/ota.py draws the OTA with its chopper and its CMFB capacitors and switches in 87.3 by 58.0 um (5065 um2 in `signoff run signoff/ota.toml` on 4fd29a3), clean in Magic's full rules and KLayout's deck, with 94 devices and 18 ports matched by netgen and 618 fF of extracted wiring. The input pair is a common-centroid array of 2 by 4 units with dummy rows and its own well on tail, and the four input chopper switches sit just below it. The tail and top sources share two interdigitated rows that face each other on vbp, the cascodes and sinks are interdigitated pairs, and the output chopper's transmission gates are placed beside the NMOS cascodes. The picture is doc/ota_layout.png (`make layout-png`).

![OTA layout](doc/ota_layout.png)

The corner crossings that the specification's ranges allow (slow and cold at 1.98 V, fast and hot at 1.62 V, fast and cold at 1.98 V, and passives against transistors) are run by `make crossings`, outside CI, and doc/crossings.md holds their figures.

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
| ip/ | the blocks as hand-written SPICE subcircuits: ota, bias, comparator, tgate, driver, the switched-capacitor network that loads the OTA (sc_network), and the modulator that connects them |
| layout/ | the OTA layout script (klayout.db) and the script that renders its picture |
| rtl/ | the phase generator in SystemVerilog, its d_cosim wrapper and the delay-cell model generator |
| flow/ | the phase generator's configuration, constraints and hooks for the stock OpenROAD flow, and its run script |
| benches/ | ngspice decks of the blocks with their shared fixtures and loop-gain formulas, the decks that give the model its parameters (benches/model/), the Python command benches of the whole modulator (mod_dc, startup, power, model_sndr), and the phase generator's logic bench, flow bench and power estimate |
| model/ | the ideal loop equations, the modulator model with its noise and errors, the sinc3 decimator, the SNDR code and the long records |
| signoff/ | the sign-off configurations (tokeel.toml, and ota.toml for the drawn OTA), the locked limits and the list of open items |
| crossings/ | the configuration of the corner crossings and their phase-generator slot bench |
| tests/ | pytest suite, planted faults (tests/faults/) and test inputs (tests/cases/) |
| doc/ | datasheet, design review, design failures, corner crossings, the long records of the model and the plots |

## Tools

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with d_cosim, Verilator 5 with --timing, Icarus Verilog, Yosys, OpenROAD, Magic, netgen, KLayout with its Python module (klayout.db, in $PYTHON_EXE or python3), GNU make and gcc, the SKY130 PDK under $PDK_ROOT, and Python 3.11 with the packages in requirements.txt, which make installs.

## Use

Convert a DC input on the transistor modulator at typical and print its bitstream mean (bit_mean) and the other mod_dc figures. make first installs the pinned Python packages, builds the d_cosim libraries and draws the OTA:

    make convert VIN=0.1

Draw the OTA (build/layout/ota.gds), render its picture, route the phase generator (build/flow), and run the corner crossings:

    make layout
    make layout-png
    make flow
    make crossings

Simulate the model's parameters at each corner and run the long records of the model (full-length spectra, SNDR against input level and the noise budget), which write their plots and tables into doc/records/:

    make records

Run the tests and the sign-off, as CI does:

    .ci/run

`.ci/run` checks the machine's tools and calls `make test`, which installs the pinned Python packages, builds the d_cosim libraries, the OTA layout and the routed phase generator, runs the pytest suite, runs `signoff run` on each configuration in signoff/ and prints `signoff/pending`. On a clean clone of commit d1732c3 with an empty HOME it took 18.6 minutes on 8 cores and 108.4 CPU-minutes of user time (`time .ci/run`), of which the sign-off of signoff/tokeel.toml took 14 minutes for its rows and 2.3 minutes for its three planted faults. Each of its 14 mod_dc runs (32 start and 192 counted cycles) first simulates the model's parameters, which took about 20 s alone at tt.
