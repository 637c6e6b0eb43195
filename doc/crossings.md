# Corner crossings

The sign-off corners pair slow transistors with low supply and high passives, and fast transistors with high supply and low passives. The specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow the crossings of those pairings, so we run each block's shortest bench once at five of them, outside CI, and the whole modulator at the worst one. The configuration is crossings/tokeel_crossings.toml, which repeats the rows of signoff/tokeel.toml for the benches it runs, so a miss shows as a failed row. `make crossings` builds the phase generator for each crossing (`make cosim-crossings`) and runs `signoff run` on that configuration.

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

Every row holds at every crossing. The phase generator's figures come from crossings/phasegen_slots.py, which runs the d_cosim library of the crossing with real clock edges and takes the shortest slot of each kind over eight periods of the clock. Its reset slot row asks for seven of the 2 ns output reset time constants that the fast rows allow (0.1 %), and the strobe row for twice the 4.5 ns of the decision row.

| Figure | Limit | ss_cold_1v98 | ff_hot_1v62 | ff_cold_1v98 | ss_cold_rclow | ff_hot_rchigh | Worst sign-off corner |
|---|---|---|---|---|---|---|---|
| ota_ac.dc_gain_db | at least 60 | 67.20 | 64.57 | 65.02 | 66.21 | 64.57 | 65.87 (ff_hot) |
| ota_ac.tail_vsd_v | at least 0.15 | 0.836 | 0.892 | 1.004 | 0.478 | 0.892 | 0.478 (ss_cold) |
| ota_loop.phase_margin_deg | at least 55 | 89.3 | 87.8 | 87.6 | 89.5 | 88.5 | 87.4 (ff_hot) |
| ota_loop.phase_margin_p2_deg | at least 45 | 89.3 | 86.2 | 85.1 | 99.1 | 87.6 | 85.0 (ff_hot) |
| ota_loop.loop_ugf_hz | | 1.60 M | 1.46 M | 1.93 M | 1.92 M | 1.20 M | 1.24 M (ss_hot) |
| ota_cmloop.phase_margin_deg | at least 45 | 96.3 | 132.4 | 104.5 | 97.1 | 116.8 | 94.0 (ss_cold) |
| int1_settle.error_pct | at most 0.1 | 0 | 0 | 0 | 0 | 0.00025 | 0.0002 (ss_hot) |
| int1_settle.static_error_pct | | -0.195 | -0.295 | -0.253 | -0.228 | -0.292 | -0.234 (ff_hot) |
| comparator.decision_ns | at most 4.5 | 0.935 | 1.129 | 0.632 | 3.110 | 1.127 | 3.096 (ss_cold) |
| comparator.wrong_decisions | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| switches.tau_reset_out_ns | 2 (ff), 5 (ss) | 0.408 | 0.315 | 0.148 | 1.677 | 0.399 | 2.138 (ss_cold) |
| phasegen_slots.reset_slot_ns | at least 14 | 29.32 | 20.16 | 14.80 | 41.60 | 20.16 | 15.52 (ff_hot) |
| phasegen_slots.gap_ns | at least 1 | 2.932 | 2.016 | 1.480 | 4.160 | 2.016 | 1.552 (ff_hot) |
| phasegen_slots.gap_delayed_ns | at least 1 | 2.932 | 2.016 | 1.480 | 4.160 | 2.016 | 1.552 (ff_hot) |
| phasegen_slots.bottom_plate_ns | at least 1 | 2.932 | 2.016 | 1.480 | 4.160 | 2.016 | 1.552 (ff_hot) |
| phasegen_slots.strobe_ns | at least 9 | 19.06 | 13.21 | 9.906 | 27.04 | 13.21 | 10.09 (ff_hot) |

The crossings columns come from run A (slots from run E), and the last column from run B (slots from run F), see Runs below. The figures that leave the range of the sign-off corners are the OTA's DC gain (64.57 dB at both fast, low-supply crossings), its loop bandwidth and settling at ff_hot_rchigh, the comparator decision at ss_cold_rclow (3.110 ns against 3.096 ns) and every slot at ff_cold_1v98, whose reset slot keeps 6 % over its row. Low MIM at ss_cold_rclow lowers the OTA phase margins by 1 to 3.5 degrees from those of ss_cold, as expected, and they stay above 89 degrees. It also lowers the slow output reset time constant (1.68 ns against 2.14 ns at ss_cold).

## Whole modulator at ff_hot_rchigh

ff_hot_rchigh is the worst crossing by the block figures. It has the lowest OTA gain (tied with ff_hot_1v62), loop gain (58.0 dB) and loop bandwidth (1.20 MHz), the largest settling error and the slowest output reset among the fast crossings, and its 1.62 V supply narrows the swing. ss_cold_rclow, the other candidate, differs from ss_cold only by lower capacitors, and its block figures move from those of ss_cold by at most 3.5 degrees of phase margin and 14 ps of decision time, with far more margin left than at ff_hot_rchigh. Sign-off already runs mod_dc and startup at ss_cold.

| Figure | Limit | ff_hot_rchigh | Run |
|---|---|---|---|
| mod_dc.error_fs at 0.2 V | at most 0.02 | 0 (bit mean exactly 0.5) | C |
| mod_dc.swing_margin_v at 0.2 V | at least 0 | 0.382 (swing limit 0.645 V) | C |
| mod_dc.y1_rms_ratio at 0.2 V | 0.7 to 1.4 | 1.009 | C |
| mod_dc.y2_rms_ratio at 0.2 V | 0.7 to 1.4 | 0.994 | C |
| mod_dc.k1, k2 at 0.2 V | | 0.4995, 0.2495 | C |
| startup.settle_us | at most 100 | 35.4 | D |

The swing margin of 0.382 V is below the 0.401 V that the README records for ss_hot at -0.2 V from the sign-off run of 10c9513, which had an earlier OTA. Fast transistors at 1.62 V and 85 C may therefore give the narrowest swing of all, though we have not rerun ss_hot on 43cf642 to compare. The margin is still 0.38 V.

## Runs

Every run was made on commit 43cf642 with uncommitted changes: the crossing corners in rtl/delay_model.py, the Makefile and benches/transient.py, and for run C a version of benches/mod_dc.py that also prints the step regression (k1, k2). Runs A and B ran the slot bench over six periods with the same figures as E and F, which ran it over eight. Run B simulated the committed blocks and benches of 43cf642, copied to build/scratch/cross_head by `git show`, with the rows of this configuration at the sign-off corners. `make crossings` itself was not run whole, and its parts were run one by one as below.

| Run | Command | CPU time |
|---|---|---|
| A | `signoff sim crossings/tokeel_crossings.toml ota_ac ota_loop ota_cmloop int1_settle comparator switches phasegen_slots -j 2 --out build/scratch/cross_blocks` | 3.5 min |
| B | `signoff sim build/scratch/cross_head/head.toml ota_ac ota_loop ota_cmloop int1_settle comparator switches phasegen_slots -j 2 --out build/scratch/cross_head_run` | 2.8 min |
| C | `signoff sim crossings/tokeel_crossings.toml mod_dc --corner ff_hot_rchigh --at vin=0.2 -j 1 --out build/scratch/cross_mod_dc` | 7.7 min |
| D | `signoff sim crossings/tokeel_crossings.toml startup --corner ff_hot_rchigh -j 1 --out build/scratch/cross_startup` | 1.5 min |
| E | `signoff sim crossings/tokeel_crossings.toml phasegen_slots -j 2 --out build/scratch/cross_slots` | 0.3 min |
| F | `signoff sim build/scratch/cross_head/head.toml phasegen_slots -j 2 --out build/scratch/cross_head_slots` | 0.3 min |
