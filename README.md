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

RESULTS_TABLE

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

`.ci/run` installs the pinned Python packages and calls `make test`, which builds the d_cosim libraries, runs the pytest suite, runs `signoff run` on each configuration in signoff/ and prints `signoff/pending`. CI_TIME
