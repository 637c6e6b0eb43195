Design review
=============

The plan was reviewed before any circuit was designed. The reviewers had only the
requirements and the plan, and worked each case below by hand, with small
arithmetic and a DC sweep of single kit devices. Each row gives the failing case,
its severity, what the plan now does about it and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The stock flow removes ``dlygate4sd3_1`` cells as buffers at the floorplan and in
       timing-driven placement, so the routed generator loses every gap and the reset
       shorts Ci1. Slack, zero-delay logic and the RTL in d_cosim all still pass.
     - high
     - Every chain instance carries ``dont_touch`` in the RTL and through the flow. The flow
       bench counts the delay cells left in the routed netlist and times each gap with
       OpenSTA at the slow and fast corners.
     - ``flow_delay_cells``, ``flow_reset_slot_fast``, ``flow_nonoverlap_before_reset`` and
       ``flow_nonoverlap_after_reset`` rows (56 of 56 cells, 13.7 ns, 2.81 ns and 1.40 ns at
       the fast corner)
   * - 2
     - A standard ``pfet_01v8`` pair needs about 1.15 V of source-gate voltage at ss and
       -40 C, so with vcmi at 0.5 V its tail has no headroom at 1.62 V. The same
       threshold stops a standard PMOS from passing vcm or vrefp.
     - high
     - The input pair and every tgate PMOS are ``pfet_01v8_lvt``, and the pair is at least
       50 um2 each.
     - ``ota_tail_headroom`` row (``ota_ac.tail_vsd_v`` of at least 0.15 V at every corner),
       and ``mod_dc`` at ss_cold
   * - 3
     - The switched-capacitor CMFB has no DC path. An AC bench that pins the CMFB node or
       the OTA inputs leaves a loop open at DC and reads a railed OTA.
     - high
     - The OTA brings out its CMFB node. Each AC deck closes the common-mode loop with a
       source that senses the outputs and gives the CMFB capacitor's steady voltage, and
       closes the integrator's DC path with a source of the vcm to vcmi shift. Both drive
       through 1 GH. The plan's 1 TOhm was tried first and failed, because junction
       leakage of a few pA at 85 C drops volts across it.
     - every AC deck prints its figures only when the output common mode is within
       10 mV of vcm
   * - 4
     - A start-up figure measured against its own final value passed a common mode
       drifting 41 mV off vcm, and one stuck at a rail passed with the ramp time.
     - high
     - ``startup`` samples the common mode against vcm at the end of each P1 and P2 only,
       with both outputs inside half the measured swing, takes the last exit from the
       band, runs 150 us and reports the run length if the band never holds.
     - ``startup`` row at every corner
   * - 5
     - With integrator 2 dead the loop is first order, yet the DC bitstream mean, the model
       agreement and the swing row all pass.
     - medium
     - ``mod_dc`` samples y1 at the end of each P1 and y2 at the end of each P2 and prints
       the rms of each over that of the ideal loop driven the same way, which starts from
       the circuit's own state after the start cycles (48 since the noise resize).
     - ``y1_rms_ratio`` and ``y2_rms_ratio`` rows, 0.7 to 1.4 at every corner
   * - 6
     - The settling budget left out the feedback network's load (Ci1 in series with
       Cs1 + Cp), the rebuilding of y1 after each reset, and let full steering cut a
       1 uA cascode branch off under a 3 uA tail.
     - medium
     - At least 22 uS of input gm at ss_hot with high MIM, cascode branches above half the
       tail (row 18), and ``int1_settle`` starts from the reset state with y1 at its largest
       value.
     - ``int1_settling`` row at every corner
   * - 7
     - A static error of 1/(1 + A beta) is 0.17 % at 60 dB with beta = 0.6, so an OTA that
       meets the gain row would fail a settling row that counts it.
     - medium
     - ``int1_settle`` measures incomplete settling against the same circuit at the end of a
       phase ten times longer, and prints the static error apart for the model.
     - ``int1_settling`` row, and ``int1_settle.static_error_pct``
   * - 8
     - The noise budget left out the kT/C of the reset input node and the (1 + Cp/Cs1)
       gain of the OTA noise, underrated quantization noise and missed the 11.5 % low MIM
       at ff, so it came to 75.1 dB at the worst corner.
     - medium
     - Cs1 is 1.25 pF and the budget was split again (76.6 dB worst). The model will take
       Cp from the netlist it simulates. Cs1 went to 1.75 pF with the chopped first stage
       (row 21).
     - ``sndr`` row and ``inband_noise_estimate``. The model takes Cp from an AC run of the
       network and the OTA, and the OTA's thermal noise came out over its share (see
       Design failures, "OTA thermal noise over its share of the budget")
   * - 9
     - Twelve whole-modulator transients of 288 cycles could take 10 to 30 minutes of CI,
       and a fault aimed at a ``mod_dc`` row would rerun them all.
     - medium, estimate
     - Circuit faults aim at block benches. One tt ``mod_dc`` run was timed to set the
       cycle count and the bench's minutes. Once the regression rows of row 16 checked the
       loop's coefficients, the run was cut to 32 start and 192 counted cycles with a
       100 ns step cap and a 0.1 pC charge tolerance. The start went to 48 cycles when the
       narrower swing of the resized OTA slowed the recovery at 0.3 V.
     - the CI run time, recorded in the README
   * - 10
     - With zero delays every chain tap moves in the divider's step, so phr and phs never
       assert and ph1 falls as ph2 rises.
     - medium
     - The logic bench runs in Icarus with the kit's typical delay-cell delays and checks
       the gaps, the reset length, the strobe and the DAC selects, with reset held longer
       than the chains.
     - ``logic_bench`` and ``logic_reset`` rows, and the planted fault of a reset slot that
       ends after the phase starts
   * - 11
     - With k2 = 1/2 integrator 2 swung twice the plan's figure, the swing row at 0.2 V saw a
       third of it, and the model had no swing limit.
     - low
     - k2 = 1/4 with adder weights 1 : 2 : 8. ``mod_dc`` also runs at +-0.3 V at ss_hot,
       where the swing is narrowest (row 17).
     - ``integrator_swing_overload`` row, and the model's clipping at the swing that
       ``model_sndr`` measures at each corner
   * - 12
     - One edge formed the adder sum and strobed the comparator, so it decided on a partial
       sum.
     - low
     - phs forms the sum from the start of R1 and the strobe phc comes about 5 ns later.
     - ``conversion_typical`` row, and the logic bench's strobe checks
   * - 13
     - The second integrator's lighter load leaves an OTA that just meets 55 deg in P1 with
       46 to 51 deg in P2, and nothing checked it.
     - low
     - ``ota_loop`` also prints the margin with integrator 2's network.
     - ``ota_phase_margin_p2`` row, at least 45 deg at every corner
   * - 14
     - The first current split missed the 12 uA stretch goal.
     - low
     - Bias 2.5 uA and switch drivers 1.5 uA, 11.3 uA in all.
     - ``supply_current`` and ``supply_current_low``

Second reading
--------------

A second reading of the plan worked one more case through it. The SQNR figures in it
come from the ideal loop equations of ``model/loop.py`` at -6 dBFS, with a Hann-windowed
FFT of 65,536 points in the 1 kHz band. That calculation was run by hand and is not part
of CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Cs2 that never transfers charge leaves y2 at zero and a first-order loop
       (58.6 dB SQNR at -6 dBFS in the ideal loop with k2 = 0). Its DC mean is within 0.01 of the input, so ``conversion``,
       ``model_agreement`` and ``integrator_swing`` pass, and the ``sndr`` row runs the
       intact model.
     - high
     - The rms of y1 and y2 against the ideal loop are figures of ``mod_dc``, held by
       binding rows at every corner and also at +-0.3 V at ss_hot. In the ideal loop with a
       fault they fail a dead second integrator at every input, a missing first adder
       weight at +-0.2 V, and either adder weight doubled at +-0.3 V. They do not see a
       weight off by two at -0.2, 0 and 0.2 V, where these limit cycles do not move, nor a
       halved second weight at +-0.3 V. Either weight off by two costs 1.7 to 4.5 dB of
       SQNR from 84.7 dB, so the loop still converts, and the halved weight stands as a
       listed miss.
     - ``y1_rms_ratio``, ``y2_rms_ratio``, ``y1_rms_ratio_overload`` and
       ``y2_rms_ratio_overload`` rows, and ``tests/test_mod_dc.py``

Review of the first landing
---------------------------

A reading of the landed netlists, phase generator and benches against the specification
worked the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Summed over the counted cycles the first integrator gives an error of
       -dy1 / (k1 0.4 V N), so the conversion rows pass whatever Cs2, Ci2, the adder or the
       comparator do, and a Cs1 that keeps 10 % of the last DAC level still converts
       exactly. No row held the sampling switches, and the wn=1/wp=1 switches of Cs2 and the
       adder were in no bench.
     - medium
     - ``mod_dc`` regresses the y1 steps on the present and previous bits and the y2 steps
       on y1, and prints k1, k2 and the previous bit's share. The switches bench covers every
       switch size with its own capacitor.
     - ``k1_steps``, ``k2_steps`` and ``y1_previous_bit`` rows at +-0.2 V at every corner,
       the switches bench's sampling row, and ``tests/test_mod_dc.py`` with a planted
       10 % memory
   * - 17
     - The +-0.3 V rows ran at ss_cold as the narrowest swing, but the swing sweep puts it at
       ss_hot (0.64 V differential against 0.81 V at ss_cold).
     - low
     - The overload rows run at ss_hot, with that reason.
     - ``integrator_swing_overload``, ``conversion_overload``, ``y1_rms_ratio_overload`` and
       ``y2_rms_ratio_overload``
   * - 18
     - Each cascode branch carried exactly half the tail, so a fully steered tail left the
       steered side's NMOS cascode at zero current at the start of each P1.
     - low
     - The top sources are five 0.5 uA units a side (2.5 uA) and the sinks four 1 uA units,
       so full steering leaves 1 uA in the cascode. The NMOS cascodes went to L 2, because
       the larger branch current alone took the DC gain at ff_hot from 67.5 to 61.1 dB; with
       L 2 it is 65.9 dB (``ota_ac`` at ff_hot, runs named in ``doc/failures.md``).
     - ``int1_settling`` and ``ota_dc_gain`` rows on the extracted OTA

Review of the chopped first stage
---------------------------------

The plan for the chopper and the OTA's noise was read against the landed netlists, phase
generator, model and datasheet, by reading and with small arithmetic on the loop equations,
with no circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - If the chopper crossed only the integrators' own switches, the adder's sampling
       switches on the OTA outputs would take -y1 and -y2 in every crossed cycle, so every
       second decision sees the loop filter reversed. On the loop equations both integrators
       then clip at the swing and the mean is 0 at -0.2, 0.1 and 0.2 V.
     - high
     - The chopper sits inside the OTA cell, four NMOS at its inputs and four transmission
       gates at its outputs, so every switch of the network sees one polarity in both
       states.
     - ``mod_dc`` at -0.2, 0 and 0.2 V chopped at every corner (``conversion``,
       ``model_agreement``, ``k1_steps``), and ``int1_chop_step`` on the extracted OTA
   * - 20
     - The plan's even state tied sump to the OTA's inp with straight outputs, which is
       positive feedback through Ci1 against the landed polarity, and its odd state too.
     - medium
     - The even state is the landed connection (sumn to inp, sump to inn) and the odd state
       crosses the inputs and the outputs.
     - ``int1_chop_step`` (the integrator's step with the chopper crossed against straight),
       ``k1_steps`` at +-0.2 V in the chopped mode, ``conversion_unchopped`` at 0 V with
       chop_en low, and the planted fault ``ota_chopper_outputs_straight``
   * - 21
     - The noise plan started from the noise terms alone (4.8e-10 V^2 at tt). With
       quantization, settling and the other effects the total is 5.3e-10, and chopping alone
       gives about 77.3 dB at tt. The pair's gm/Id is a weak lever, because the sampled
       noise goes as one plus the other devices' gm over the pair's, over C.
     - medium
     - The sinks and the PMOS sources run in strong inversion (gm/Id about 8 and 6) and Cs1
       is 1.75 pF. The noise deck prints each device group's share of the OTA's white and
       flicker noise.
     - ``sndr_typical`` (stretch) and ``sndr_every_corner`` (76 dB) on the model with the
       extracted OTA, with the noise terms and shares that ``model_sndr`` prints
   * - 22
     - The OTA's input sits at the chopped offset during each phase, so the integrator
       outputs that Ca1 and Ca2 sample carry it and the comparator sees about 10 Vos at fs/2.
       The model left it out.
     - low
     - The model's integrator state is the charge on Ci1 and Ci2, its outputs carry the
       signed offset, the comparator sees a1 vx1 + a2 vx2 of the previous cycle and the
       clipping includes it.
     - ``sndr_mismatch`` at tt and ``sndr_mismatch_worst`` at ff_hot, and
       ``test_chopped_offset_reaches_the_comparator_by_hand`` and
       ``test_chopped_offset_is_clipped_with_the_output`` in ``tests/test_model_chop.py``
   * - 23
     - A logic check that chop never changes with chop_en low fails a generator that
       correctly clears a crossed state after chop_en falls, and passes one that stays
       crossed.
     - low
     - The chop register reads chop_en at its release in R1 and clears to zero when it is
       low. The logic bench checks that chop changes only inside R1 and once a cycle, that it
       is zero from the first release after chop_en falls and toggles again after it rises,
       with chop_en dropped in both states at five points of the cycle, two of them in R1
       around the release.
     - ``logic_bench`` and ``logic_reset`` (both modes), and the RTL mutants of
       ``tests/test_logic.py``

Review of the chopped landing
-----------------------------

The landed chopper, the resized OTA, the model's chop terms and the offset and noise benches
were read, and three operating points of single blocks were run at ss_cold, ss_hot and ff_hot
with no transient. No row failed. The findings are repairs for the next step that builds
something.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The NMOS-only input chopper (W/L 0.5/0.15) is 6.4 kOhm at ss_cold with vcmi at 0.5 V,
       86 kOhm at 0.7 V and open above about 0.65 V. A DAC step at -6 dBFS takes one summing
       node to about 0.77 V, and that side of the pair keeps its reset voltage until the loop
       pulls the node back.
     - low
     - Open. A CMOS chopper with an LVT PMOS changes the drawn OTA, and the OTA is kept as
       signed off while the other leaves are drawn, so that the move from schematic to
       extracted leaves is measured on one OTA. The comment in ``ip/ota.spice`` now gives
       the measured figures.
     - ``int1_settling`` and ``int1_chop_step`` pass at every corner, but int1_settle does
       not yet run the largest step in the direction that raises a summing node
   * - 25
     - The notes put the sinks about 0.1 V above saturation. Operating points give 91 mV at
       ss_cold, 103 mV at ss_hot and 69 mV at ff_hot (about 40 mV at full steering), with a
       unit's gm/gds of 40 at ff_hot.
     - low
     - The comments in ``ip/ota.spice`` and ``ip/bias.spice`` and the failure note give the
       measured figures. vbnc was not raised.
     - ``ota_dc_gain`` at every corner
   * - 26
     - mod_offset's estimate starts from y1 of cycle START - 1, but its toggle check read only
       the counted cycles, so a chopper that missed its toggle between those two cycles
       passed the check and gave a false offset with the wrong cause.
     - low
     - The check reads the chop state of every cycle that the estimate reads, from START - 1
       to the end.
     - ``tests/test_mod_offset.py``, with that toggle missing

Review of the macro and third-order plans
-----------------------------------------

The sections on the drawn macro and the third-order mode in the architecture were read
against the specification and the landed project, with small numpy checks of the ideal loop
and no circuit simulation. The claim about subcircuit precedence was checked with a two-line
ngspice deck.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - ngspice keeps the first of two definitions of a subcircuit and only warns of the
       second, so a deck that includes the extraction and then the schematic of the same cell
       runs the extracted cell only while the include order holds.
     - medium
     - No deck, and not ip/modulator.spice, includes the schematic of a cell listed in
       ``signoff/tokeel.toml``. Every whole-modulator and parameter bench stops when its
       ngspice log shows a redefined subcircuit.
     - ``tests/test_cells.py`` (the includes of every deck, and a deck with a subcircuit
       defined twice)
   * - 28
     - The macro and third-order runs would take CI past 30 minutes.
     - high (an estimate)
     - Open for those steps. The three leaf configurations of this step add little, and the
       README gives this step's clean-clone CI time.
     - the CI time in the README
   * - 29
     - ip/sc_network.spice, ip/comparator.spice and ip/modulator.spice held ideal wiring
       capacitors, on which a drawn cell's LVS fails.
     - medium
     - The drawn cells hold kit devices only. The wiring between the leaves that is not
       drawn yet is estimated in ``ip/wiring.spice`` (node_wiring, phase_wiring), which only
       the schematic-level benches instantiate beside the cells.
     - LVS in ``signoff/network.toml`` and ``signoff/comparator.toml``, and
       ``tests/test_cells.py``
   * - 30
     - One delay chain cannot make three slots a cycle for the third-order mode.
     - medium
     - Open for the third-order mode, which is not built.
     - none yet
   * - 31
     - The top cell's LVS with the routed phase generator has no place in signoff's analog
       LVS.
     - medium
     - Open for the top cell, which is not built. The core and its leaves are signed off
       alone.
     - none yet
