# Long records of the model

The sign-off runs the model for 65,536 cycles at -6 dBFS at each corner. The records below run it much longer, on the same block parameters, and are too long for CI. `make records` runs model_sndr at each sign-off corner with `signoff sim ... --samples 0`, which simulates the parameters on the extracted OTA and the schematic blocks and leaves them in build/records/CORNER/parameters.json, and then model/records.py writes the plots and tables in doc/records/. Every record runs the chopped modulator, the default mode, and the noise budget shows both modes. The figures here come from `make records` on the circuits, benches and model of commit d45cb1f, and took 4.4 minutes (4.4 CPU-minutes).

## Spectra at -6 dBFS

262,144 cycles of the bitstream with a 4-term Blackman-Harris window, SNDR from 10 Hz to 1 kHz on the sinc3-decimated record. The in-band noise is the noise and distortion of the band referred to the input.

| Corner | SNDR | In-band noise |
|---|---|---|
| tt | 78.73 dB | 16.41 uV |
| ss_cold | 79.23 dB | 15.49 uV |
| ss_hot | 78.42 dB | 17.00 uV |
| ff_hot | 77.53 dB | 18.84 uV |

These lie within 0.4 dB of the 65,536-cycle figures of the sign-off (77.87 to 79.43 dB).

![Spectra](records/spectra.png)

## SNDR against input level

65,536 cycles at each level from -80 to 0 dBFS. The SNDR follows the input level with a slope of one up to its peak of 78.5 to 80.0 dB at -3 to -5 dBFS, and extrapolates to 0 dB at -84.4 to -86.4 dBFS, so the dynamic range is about 85 dB. The loop overloads, with the SNDR 6 dB under its trend, at -1.9 to -2.2 dBFS, which is the largest input for which the datasheet quotes performance.

| Corner | Peak SNDR | At | Trend at 0 dB | Overload |
|---|---|---|---|---|
| tt | 79.57 dB | -5 dBFS | -85.3 dBFS | -2.0 dBFS |
| ss_cold | 80.04 dB | -3 dBFS | -86.4 dBFS | -2.2 dBFS |
| ss_hot | 79.27 dB | -3 dBFS | -85.3 dBFS | -1.9 dBFS |
| ff_hot | 78.45 dB | -3 dBFS | -84.4 dBFS | -1.9 dBFS |

![SNDR against level](records/sndr_vs_level.png)

## Noise budget

The analytic in-band power of each noise term at each corner's parameters, chopped, beside the design budget of the architecture at the worst corner. Quantization is not in these totals. Chopping moves the OTA's flicker noise to fs/2 and leaves 3e-13 V^2 of it in the band, against 1.8e-10 to 2.0e-10 V^2 unchopped (doc/records/budget.md has both modes). The OTA's sampled thermal noise is the largest term at every corner, 1.1 to 2.0 times its share of the design budget, and it stays under the 1.5e-10 V^2 at tt and 2.9e-10 V^2 at ff_hot that 78 dB at typical and 76 dB at every corner need. kT/C of Cs1 and of the input-node reset stay inside their shares.

| Term (V^2) | Design budget | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| kT/C of Cs1 | 1.40e-10 | 0.73e-10 | 0.51e-10 | 0.78e-10 | 0.99e-10 |
| kT/C of the input-node reset | 0.16e-10 | 0.04e-10 | 0.02e-10 | 0.04e-10 | 0.06e-10 |
| OTA thermal | 0.80e-10 | 1.21e-10 | 0.91e-10 | 1.27e-10 | 1.58e-10 |
| OTA flicker | 1.00e-10 | 0.003e-10 | 0.003e-10 | 0.003e-10 | 0.003e-10 |
| Total, without quantization | 3.36e-10 | 1.99e-10 | 1.44e-10 | 2.10e-10 | 2.64e-10 |

![Noise budget](records/budget.png)

## What did not run

The records run without mismatch samples, so the input offset column of doc/records/budget.md is that of the nominal OTA. Mismatch enters through the sndr_mismatch rows at tt and ff_hot, and the offsets of both modes on transistors through mod_offset (README).

## Input offset over 20 mismatch samples

`make offset-sweep` runs mod_offset on the transistor modulator at tt, in both modes, on 20 fixed-seed mismatch samples (the sign-off runs the first five), and benches/offset_record.py writes the table in doc/records/offset_sweep.md. signoff sim exits non-zero when a sample misses the 50 uV row, and the record is still written, but it fails when a sample printed no offset or is missing from the sweep. The figures come from its `signoff sim` command on the circuits of commit fd7e028, with every leaf drawn and extracted, which took 20 minutes on 8 cores while the test suite ran beside it.

The chopped offset has a mean of 7.1 uV and a sigma of 19.1 uV over the 20 samples, and none lies above 50 uV in magnitude (largest 46.7 uV). The unchopped offset follows the OTA's own offset, from -5.5 to 4.9 mV. The sigma was 34.0 uV with 4 samples above 50 uV with the first drawn network (commit 629c6ea), and 26.9 uV once the switches on integrator 1's floating nodes were NMOS alone (commit f51ac0e). Since Cs1 samples until the end of R1 and its top-plate switch closes in R1, the reset supplies that switch's channel charge. At 19.1 uV, 3 sigma is 57 uV, so the 50 uV row holds for about 99 % of parts, and 3 sigma at 50 uV needs a sigma of about 17 uV. Most of what is left is the channel charge of Ci1's summing-node switch, which the integrator still supplies (doc/failures.md, "Chopped input offset over 50 uV on the drawn leaves").
