# Corner crossings

The sign-off corners pair slow transistors with low supply and high passives, and fast transistors with high supply and low passives. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the crossings of those pairings, so we run each block's shortest bench once at five of them, outside CI, and the whole modulator at the worst one. The configuration is crossings/tokeel_crossings.toml, which repeats the rows of signoff/tokeel.toml and its limits for the benches it runs, so a miss shows as a failed row. `make crossings` builds the phase generator for each crossing (`make cosim-crossings`) and runs `signoff run` on that configuration.

Like the sign-off, the configuration names the drawn OTA (build/layout/ota.gds, written by `make layout`), so every bench that holds the OTA simulates its Magic extraction. The bias, comparator, switches and drivers have no layout yet and are simulated from their schematics, which is why the run's table reports the rows as met on the schematic.

## Crossings

Each crossing gets its own d_cosim library of the phase generator, built from the kit Liberty file nearest in process, temperature and supply (rtl/delay_model.py). The kit has no Liberty at 85 C, so 100 C stands in, and no slow one above 1.76 V.

| Crossing | Transistors | Supply | Temperature | Res and cap | Liberty | dlygate4sd3_1 rise, fall |
|---|---|---|---|---|---|---|
| ss_cold_1v98 | ss | 1.98 V | -40 C | high | ss_n40C_1v76 | 0.733, 0.784 ns |
| ff_hot_1v62 | ff | 1.62 V | 85 C | low | ff_100C_1v65 | 0.508, 0.504 ns |
| ff_cold_1v98 | ff | 1.98 V | -40 C | low | ff_n40C_1v95 | 0.381, 0.370 ns |
| ss_cold_rclow | ss | 1.62 V | -40 C | low | ss_n40C_1v60 | 1.040, 1.120 ns |
| ff_hot_rchigh | ff | 1.62 V | 85 C | high | ff_100C_1v65 | 0.508, 0.504 ns |

ff_cold_1v98 has the kit's fastest delay cells, about 2 % faster on the rise and 5 % on the fall than ff_100C_1v95 of ff_hot, so the phase generator's slots are shortest there.

The design has no kit resistor (the bias takes the bench current, and every resistor is a bench source impedance), so res and cap act only through the MIM capacitors. For the two passive crossings we took the supply and temperature that are worst for each pairing:
- Slow transistors with low capacitors run at -40 C and 1.62 V. That is where the slow transistors are weakest (least tail headroom, highest switch resistance, slowest comparator), and low MIM shrinks the adder and the loads against the fixed device parasitics, which lowers the phase margins and raises the kickback.
- Fast transistors with high capacitors run at 85 C and 1.62 V. Hot gives the weak-inversion input pair its lowest gm and the OTA its lowest gain, 1.62 V gives the highest switch resistance and the narrowest output swing, and high MIM is the heaviest load, so settling, the output reset and the swing are at their worst for fast transistors there.

## Block results

Every row holds at every crossing. The phase generator's figures come from crossings/phasegen_slots.py, which runs the d_cosim library of the crossing with real clock edges and takes the shortest slot of each kind over eight periods of the clock. Its reset slot row asks for seven of the 2 ns output reset time constants that the fast rows allow (0.1 %), and the strobe row for twice the 4.5 ns of the decision row. The rows without a limit are printed by the benches and judged by no row.

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ff_cold_1v98 | ss_cold_rclow | ff_hot_rchigh |
|---|---|---|---|---|---|---|
| ota_ac.dc_gain_db | at least 60 | 67.80 | 64.88 | 66.50 | 66.71 | 64.88 |
| ota_ac.tail_vsd_v | at least 0.15 | 0.836 | 0.888 | 1.003 | 0.477 | 0.888 |
| ota_loop.phase_margin_deg | at least 55 | 90.3 | 89.3 | 89.4 | 89.4 | 89.8 |
| ota_loop.phase_margin_p2_deg | at least 45 | 89.8 | 87.7 | 87.3 | 96.2 | 88.7 |
| ota_cmloop.phase_margin_deg | at least 45 | 97.2 | 119.9 | 102.1 | 98.4 | 110.8 |
| int1_settle.error_pct | at most 0.1 | 0.00025 | 0.00105 | 0 | 0.00015 | 0.00455 |
| comparator.decision_ns | at most 4.5 | 0.935 | 1.129 | 0.632 | 3.110 | 1.127 |
| comparator.wrong_decisions | at most 0 | 0 | 0 | 0 | 0 | 0 |
| switches.tau_reset_out_ns | 2 (ff), 5 (ss) | 0.408 | 0.315 | 0.148 | 1.677 | 0.399 |
| switches.tau_sample_max_ns | at most 50 | 7.04 | 5.54 | 3.78 | 25.20 | 7.00 |
| phasegen_slots.reset_slot_ns | at least 14 | 29.32 | 20.16 | 14.80 | 41.60 | 20.16 |
| phasegen_slots.gap_ns | at least 1 | 2.932 | 2.016 | 1.480 | 4.160 | 2.016 |
| phasegen_slots.gap_delayed_ns | at least 1 | 2.932 | 2.016 | 1.480 | 4.160 | 2.016 |
| phasegen_slots.bottom_plate_ns | at least 1 | 2.932 | 2.016 | 1.480 | 4.160 | 2.016 |
| phasegen_slots.strobe_ns | at least 9 | 19.058 | 13.208 | 9.906 | 27.040 | 13.208 |
| phasegen_slots.chop_after_reset_start_ns | | 14.66 | 10.16 | 7.62 | 20.80 | 10.16 |
| phasegen_slots.chop_before_reset_end_ns | | 14.66 | 10.16 | 7.62 | 20.80 | 10.16 |

The sampling row is new in this configuration. Sign-off judges it at ss_cold alone, and here it is judged at every crossing because the 50 ns limit follows from the sampling phase and holds at any corner.

The closest rows are the slots at ff_cold_1v98, whose reset slot keeps 6 % over its row and whose strobe keeps 10 %. The chop edge comes 20 cell delays into R1 and as many before its end, so it has the same margin on both sides, 7.62 ns at ff_cold_1v98. Among the OTA figures the two fast crossings at 1.62 V have the lowest DC gain (64.88 dB), ff_cold_1v98 the lowest phase margin in P2 (87.3 degrees), and ff_hot_rchigh the largest settling error (0.0046 %). ss_cold_rclow has the least tail headroom, the slowest comparator and the slowest switches, with the sampling time constant at 25.2 ns against its 50 ns row, since Cs1 is 1.75 pF.

The sign-off corners were not rerun for this document, so the table carries no column for them. Their figures are in the README's results.

## Whole modulator at ff_hot_rchigh

ff_hot_rchigh is the worst crossing for the OTA by the block figures. It has the lowest OTA gain (tied with ff_hot_1v62), the largest settling error and the slowest output reset among the fast crossings, and its 1.62 V supply narrows the swing. ss_cold_rclow, the other candidate, keeps more OTA margin (66.71 dB, a settling error of 0.00015 %), and its slow comparator uses 3.11 ns of a 27 ns strobe. Sign-off already runs mod_dc and startup at ss_cold. The modulator runs chopped, its default mode.

| Figure | Limit | ff_hot_rchigh |
|---|---|---|
| mod_dc.error_fs at 0.2 V | at most 0.02 | 0 (bit mean exactly 0.5) |
| mod_dc.swing_margin_v at 0.2 V | at least 0 | 0.314 (swing limit 0.465 V) |
| mod_dc.y1_rms_ratio at 0.2 V | 0.7 to 1.4 | 0.999 |
| mod_dc.y2_rms_ratio at 0.2 V | 0.7 to 1.4 | 0.876 |
| mod_dc.k1 at 0.2 V | 0.49 to 0.51 | 0.4996 |
| mod_dc.k2 at 0.2 V | 0.245 to 0.255 | 0.2496 |
| mod_dc.previous_bit_share at 0.2 V | at most 0.01 | 4.9e-5 |
| startup.settle_us | at most 100 | 31.5 |

mod_dc runs 48 start cycles and counts the next 192. The largest integrator output is 0.151 V, which leaves the margin of 0.314 V against a swing limit of 0.465 V, narrower than before the noise resize because the sinks and sources now run in strong inversion. The sign-off run gives its narrowest margins at ss_hot (README), where the swing limit is 0.47 V too. The step regression finds both coefficients within 0.2 % of 1/2 and 1/4, and Cs1 carries almost nothing of the previous bit.

## Runs

Every figure above comes from one run of `make crossings CROSSING_JOBS=1` on commit 92b15e2, after `make layout`, which built the d_cosim libraries of the crossings and ran `signoff run -j 1 crossings/tokeel_crossings.toml`, with its report in build/signoff/tokeel_crossings/report.json. The verdict was SIGNOFF PASS, with 24 of 24 spec items passed.

| Part | Time |
|---|---|
| Whole run, with the library builds | 19.0 min wall, 18.0 min CPU, beside a sign-off run on 7 cores |
