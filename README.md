# Tokeel

Tokeel is a second-order switched-capacitor delta-sigma modulator IP on SKY130 for the housekeeping ADC of a battery power-management chip. It converts a ±0.4 V differential input into a 256 kS/s bitstream (OSR 128 from a 512 kHz clock) and is specified for 72 dB SNDR in a 1 kHz band at under 25 uA from 1.8 V, over 1.62 to 1.98 V and -40 to 85 C.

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

## Results

Only SIGNOFF PASS is signed off. The project currently ends its sign-off run with SIGNOFF OPEN: every row that is not met yet, and every part that is not built yet, stands in `signoff/pending`, which CI prints.

Each figure below is the worst of its row over the corners (tt, ss_cold, ss_hot, ff_hot) from `signoff run signoff/tokeel.toml`, run by `.ci/run` on a clean clone of commit 10c9513. Every block is simulated from its schematic, with estimated junction areas and wire loads, and no layout is drawn yet. The rows that the specification sets on the extracted OTA are therefore met on the schematic only so far.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| SNDR at -6 dBFS in the 1 kHz band (model) | at least 72 dB | | | open: the model is not built |
| Supply current at typical | at most 25 uA | 8.64 uA transistors alone | tt | open: the phase generator's flow estimate is missing |
| First-integrator settling error | at most 0.1 % | 0.00025 % | ss_hot | met (schematic) |
| OTA phase margin, integrator 1 | at least 55 deg | 87.4 deg | ff_hot | met (schematic) |
| OTA DC gain | at least 60 dB | 67.5 dB | ff_hot | met (schematic) |
| OTA offset sigma, 30 samples | at most 4 mV | 2.10 mV | tt | met (schematic) |
| Conversion at -0.2, 0 and 0.2 V, typical | at most 0.02 FS | 0 FS | tt | met (transistors) |
| Conversion at -0.2, 0 and 0.2 V | at most 0.02 FS | 0 FS | every corner | met (transistors) |
| Model agreement at -0.2, 0 and 0.2 V | at most 0.02 FS | | | open: the model is not built |
| Integrator swing margin | at least 0 V | 0.401 V | ss_hot, -0.2 V | met (transistors) |
| CMFB loop phase margin | at least 45 deg | 95.6 deg | ss_cold | met (schematic) |
| Start-up | at most 100 us | 43.2 us | ss_hot | met (transistors) |
| Phase generator bench, reset test, flow slack and routing | | | | open: not built |
| OTA tail source-drain voltage (project) | at least 0.15 V | 0.478 V | ss_cold | met (schematic) |
| OTA phase margin, integrator 2 (project) | at least 45 deg | 85.0 deg | ff_hot | met (schematic) |
| y1 and y2 rms over the ideal loop (project) | 0.7 to 1.4 | 0.963 and 0.915 | ff_hot, 0.2 V | met (transistors) |
| Swing margin, conversion and rms ratios at ±0.3 V (project) | as above | 0.532 V, 0 FS, 0.999 and 0.998 | ss_cold | met (transistors) |
| Comparator decision with 1 mV (project) | at most 4.5 ns | 3.10 ns | ss_cold | met (schematic) |
| OTA output reset time constant (project) | 2 ns at tt and ff_hot, 5 ns at ss | 0.34 ns and 2.14 ns | tt, ss_cold | met (schematic) |

The stretch rows (78 dB SNDR at typical, 12 uA, and the in-band noise estimate) wait for the model and the flow. At tt the modulator converts 0.2 V to a bitstream mean of exactly 0.5 in the 256 counted cycles (mod_dc in the same run).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 512 kHz clock |
| rst_n | input | reset, active low |
| vinp, vinn | input | input, ±0.4 V differential full scale around vcm |
| vrefp, vrefn | input | references, vcm + 0.2 V and vcm - 0.2 V |
| vcm | input | output common mode, vdd/2 |
| vcmi | input | OTA input common mode, 0.5 V |
| ibias | input | 1 uA bias current into a diode-connected NMOS |
| dout | output | bitstream, high for +1, one bit per 256 kHz cycle |
| dclk | output | 256 kHz strobe, dout changes on its rising edge |

## Files

| Path | Contents |
|---|---|
| ip/ | the blocks as hand-written SPICE subcircuits: ota, bias, comparator, tgate, driver, and the modulator that connects them |
| rtl/ | the phase generator in SystemVerilog, its d_cosim wrapper and the delay-cell model generator |
| benches/ | ngspice decks of the blocks, and the Python command benches of the whole modulator (mod_dc, startup, power) |
| model/ | the ideal loop equations |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest suite, planted faults (tests/faults/) and test inputs |
| doc/ | design review and design failures |

## Tools

The project needs these tools on the machine: `signoff` (the project's sign-off command), ngspice 45 with d_cosim, Verilator 5 with --timing, Icarus Verilog, Yosys, OpenROAD, GNU make and gcc, the SKY130 PDK under $PDK_ROOT, and Python 3.11 with the packages in requirements.txt.

## Use

Convert a DC input on the transistor modulator at typical and print its bitstream mean (bit_mean) and the other mod_dc figures:

    make convert VIN=0.1

Run the tests and the sign-off, as CI does:

    .ci/run

`.ci/run` installs the pinned Python packages and calls `make test`, which builds the d_cosim libraries, runs the pytest suite, runs `signoff run` on each configuration in signoff/ and prints `signoff/pending`. On a clean clone of commit 10c9513 it took 23.9 minutes on 8 cores. One whole-modulator transient of mod_dc (288 cycles) took 7.9 minutes in `signoff sim signoff/tokeel.toml mod_dc --corner tt --at vin=0.1`, and the sign-off run holds 14 of them.
