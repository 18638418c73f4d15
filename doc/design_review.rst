Design review table
===================

This table holds every finding of the reviews of the CFIA plan in the project's own terms. They are the first design review, the cases of the second review, the review of the changed plan, the review of the sized design point and the reviews of repairs. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so and names the row of ``signoff/pending`` that stands for it until the part and its test exist.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 6 26 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - THD was budgeted with the loop gain at the fundamental.
     - thd_1mhz at tt: 2 to 3 % open-loop distortion of the class-AB stage with the loop crossing at 10 MHz leaves 0.75 to 1.35 %, because \|1 + T\| is only 3.5 at 3 MHz.
     - high
     - Budget the distortion with the loop gain at 2f and 3f, put the loop crossing near 30 MHz, and measure the output stage open loop before closing the loop.
     - ``sahel size`` divides each open-loop harmonic of the output stage by the loop gain at its own frequency (``doc/sizing.md``, ``tests/test_equations.py``). The open-loop output-stage bench at 1.6 Vpp per side into the real load and the THD bench at tt and ss_hot are not yet run, since the output stage is not built (``sahel:bench:thd``).
   * - 2
     - Each port's common mode follows the signal through the NMOS to PMOS handover.
     - thd_1mhz at ss_cold: Gm_A + Gm_B moves from 1.35 to 1 at twice the signal frequency, about 0.8 % THD on its own.
     - high
     - Steer the tail current between the NMOS and PMOS pairs so that gm_N + gm_P stays within 10 % over VDD/2 +- 0.45 V. cfia_port does this with a steering pair and a threshold from cfia_threshold (the port guide, ``doc/port.md``).
     - The port gm sweep of ``sahel port`` runs at every corner, and ``tests/test_port.py`` holds Gm_A + Gm_B over the window to at most 1.1 on SKY130. The greatest over least is at most 1.019, at ss_hot (run sweep_ss_hot). The plain pair of the hand-sizing study gave 1.46 at ss_cold (run pair_ss_cold). The THD bench at ss_cold is not yet run, since the core is not built (``sahel:bench:thd``). See also second-review case 2 and finding 11.
   * - 3
     - The gain equation read 1.5, with R1 taken as the two-unit string.
     - The gain prediction at tt was off by a factor of 1.33.
     - medium
     - R1 and R2 are the per-side legs to the floating midpoint FBM.
     - The gain equation takes R1 and R2 as the per-side legs, and ``tests/test_equations.py`` holds the two readings apart. ``tests/test_predictions.py`` recomputes the gain from the design point's resistor values and compares it with the AC gain of the test amplifier at 1 kHz within 1 %. It also holds the gain error, not only the gain, with the tool's figure over ngspice's within 0.8 to 1.25 (1.011 on SKY130 and 1.017 on SG13G2). The loop testbench puts B_fb on an ideal tail equal to A_in's, because the old testbench gave B_fb a little less current and so a gain error of the opposite sign (Schematic check of the predictions, section loop, ``doc/check.md``). ``tests/test_cfia.py::test_the_gain_from_the_resistors_and_the_loop_gain`` takes 1 + R2/R1 from the units of the generated cfia_fbnet and the Tian probe's loop gain, and holds the gain deck's gain of the whole core at tt to it within 1 %. A run gave 2.00141 against 1.99999. The gain error of the whole core, 0.071 % at tt, comes from the ports' imbalance, not from the loop gain (the core guide, section Figures of the whole core).
   * - 4
     - The DC level of an averager's sense node is set by junction leakage and gmin, not by its pseudoresistors.
     - OCM - ICM of -0.55 V at ICM = 1.0 V and +0.42 V at 2.0 V with a 4-element output averager and a 2-element input averager, with both ports fully steered.
     - high
     - The plan made both averagers identical. Second-review case 1 shows that the output-averager reset still breaks the cancellation, so cfia_cmfb senses the error with complementary pairs and has no averagers (``doc/blocks.md``).
     - Operating-point bench of OCM - ICM at ICM of 0.3 V, VDD/2 and VDD - 0.3 V at every corner and with gmin at 1e-15, on the pair detector. Not yet run (``sahel:bench:averagers``).
   * - 5
     - The noise budget did not close at ff and 85 C.
     - The network gave 16.6 nV/rtHz with low passives and tc1, the folded-cascode sources 11.4 nV/rtHz, 25.3 nV/rtHz in all against 25.
     - high
     - Size at each corner's own passives and temperature, with C1 = C2 near 75 pF or more gate area in the ports and sources, chosen by the sizing tool.
     - ``sahel size`` evaluates every row at each corner's own passives and temperature, and the design point meets the noise row at ff_hot by the hand equations (``doc/sizing.md``). ``tests/test_predictions.py`` holds the noise of one port with its current sources and of the bypassed network to ngspice at tt. The port bench gives 12.95 nV/rtHz for both ports at ff_hot against their share of 15 nV/rtHz in the budget (run noise_ff_hot). The noise deck of the whole core meets the row on the schematic at every corner, 22.92 nV/rtHz at ff_hot on SKY130 (``sahel cfia --kit sky130``, run noise_ff_hot).
   * - 6
     - The kit's res_xhigh_po model has no thermal noise in its body.
     - A 100 kOhm unit shows under 2 nV/rtHz instead of 41, so deleting the bypass capacitors would still pass the noise row.
     - high
     - The noise bench injects each unit's thermal noise current at its corner value with no DC effect, and the README records the limitation.
     - ``tests/test_cfia.py::test_the_injected_unit_noise_against_4ktr`` holds one res_xhigh_po unit with the SKY130 noise deck's injection against 4kTR within 20 % at 27 C and 85 C, and the same unit without it below a tenth of 4kTR. A run of that test gave 40.84 against 40.71 nV/rtHz at 27 C and 47.94 against 44.47 nV/rtHz at 85 C, and 1.50 and 1.58 nV/rtHz without injection. The injection carries the kit's temperature coefficients, which the kit's model ignores, so at 85 C it lies 7.8 % above 4kTR of the unit as the model gives it. ``tests/test_passives.py`` shows the kit unit's missing noise at both temperatures. The planted fault with the bypass capacitors deleted, which must fail spec:input_noise, is not written yet (``sahel:fault:bypass_caps_deleted``).
   * - 7
     - Leaving power-down starts the output averager at 0 V.
     - OCM settles 40 to 79 mV above ICM and decays over seconds, and an input reset would short INP to INN.
     - medium
     - The plan kept the output-averager switches closed briefly after PD falls. Second-review case 1 replaces this scheme with a detector that holds no charge.
     - PD-release transient at tt, ss_cold and ff_hot and at ICM of 0.3 V, VDD/2 and VDD - 0.3 V, OCM - ICM below 10 mV and the gain within 1 % at 50 us. Not yet run (``sahel:bench:pd_release``).
   * - 8
     - SG13G2 runs fail with PDK=sky130A in the environment.
     - The kit's .spiceinit opens the OSDI models under $PDK_ROOT/$PDK, and a one-device deck exits 1.
     - medium
     - The kit description sets PDK and PDK_ROOT for every run.
     - A one-batch SG13G2 table build with PDK=sky130A and with PDK unset, and a run whose PSP103 OSDI file is gone, which fails naming its run folder and writes no table (``tests/test_lut_runs.py``). A kit whose OSDI file is missing fails before any run and names the file (``tests/test_lut.py``).
   * - 9
     - CI runs past 60 minutes.
     - Both configurations and the layout faults came to about 65 minutes on 2 cores.
     - high
     - Short bench forms, faults that rebuild only the touched cell and the top, and stage times printed by CI.
     - ``.ci/run`` prints the time of every stage, and ``doc/ci.md`` holds the measured times of the first cells with a projection for 2 cores.
   * - 10
     - A fully-on switch with no current voids .noise.
     - An on nfet_g5v0d10v5 at VDS = 0 gives nan or negative thermal noise.
     - medium
     - Every power-down device is a clamp that is off in normal operation. A series switch that carries a bias current, as in second-review case 3, is not at VDS = 0 with no current and stays allowed.
     - The reader of the whole-core decks fails on a figure that is not a finite number (``tests/test_cfia.py::test_a_garbled_log_fails``). The decks have no fully-on switch without current in the noise path, since the IBIAS series switch carries the reference current and every clamp is off. The test on a deliberate on-switch deck is not written. The clamps of cfia_port and cfia_threshold are off in normal operation, and the port bench, which runs with them in place, misses any figure that is not a number (``tests/test_port.py``). The lookup tables meet the same model fault in deep triode, keep NaN there and refuse a noise lookup near it (``doc/lut.md``).

Cases of the second review
--------------------------

The second review read the plan and the specification and simulated nothing. Each case below was checked with the shortest run that shows it, where the part exists, or written into the part's description in ``doc/blocks.md`` where it does not.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 6 26 24

   * - #
     - case
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The averagers keep a leakage shift through power-down.
     - After a minute in power-down at an input common mode of 0.3 V, the input sense node keeps a shift of up to 0.55 V while the reset ties the output sense node to the outputs, so OCM - ICM takes the whole shift at release and decays over seconds. The plan's release bench runs at VDD/2 only. Holds for the plan by reading its figures, not simulated, because cfia_cmfb is not built.
     - high
     - cfia_cmfb forms the error from two matched complementary pairs, INP against FBP and INN against FBN, with their currents added, and has no averagers and no reset.
     - The release bench at ICM of 0.3 V, VDD/2 and VDD - 0.3 V after a minute in power-down, and the operating-point bench of the detector. Not yet run (``sahel:bench:pd_release``, ``sahel:bench:averagers``).
   * - 2
     - The NMOS to PMOS handover sits inside the common-mode window at ss_cold.
     - With the hand sizes and plain 50 uA pairs at ss_cold, the PMOS pair turns off between 1.5 V and 1.9 V, and the NMOS share moves by 0.35 per volt at VDD/2 and by up to 1.09 per volt at 1.78 V (run pair_ss_cold). Forty mismatch samples of both ports give a least CMRR of 54.7 dB at VDD/2, and 17 of 40 reach 70 dB (runs mismatch_ss_cold_seed1 to 40). The review's description of the split holds at the upper end of the window. At 1.1 V both pairs still conduct with these sizes.
     - high
     - cfia_port hands the whole tail to the NMOS pairs above the threshold THR, so that only the NMOS pairs conduct at VDD/2 at every corner, and its mismatch samples run at ss_cold as well as at tt. The study's candidate, native NMOS pairs that carry the window alone, is not used. The plan's kits table allows only the four MOS devices, and the native device has no twin on SG13G2.
     - ``tests/test_port.py`` runs 40 mismatch samples of both ports at tt, ss_cold and ff_hot, one deck a sample. At ss_cold every sample reaches 109.8 dB or more at VDD/2 (run mismatch_ss_cold_seed14 is the least), so ``sahel:miss:handover_cmrr_ss_cold`` has left ``signoff/pending``. THR at ss_cold, 1.096 V, lies 0.05 V above the window's low edge of 1.05 V, inside the window, and over VDD/2 +- 0.45 V the least CMRR there is 43.2 dB. That figure is reported, not bound. The CMRR bench of the whole core is not written yet (``sahel:bench:cmrr``).
   * - 3
     - Power-down cannot cut a user-supplied IBIAS with a clamp.
     - With 10 uA fed from VDD into IBIAS, a clamp on the mirror gate, which is the IBIAS pin, sinks the 10 uA to VSS in power-down, ten times the powerdown_current row. The plan's bench turns its own reference off with PD and reads only leakage. Holds for the plan by reading it, not simulated, because cfia_bias is not built.
     - high
     - cfia_bias opens the IBIAS branch with a series switch that carries the reference current in normal operation.
     - ``benches/cfia/power.spice`` keeps a 10 uA source from VDD into IBIAS, whose compliance ends at VDD, on in power-down and counts its current in the row. ``signoff`` judges the row at every corner on the schematic. The SKY130 figure is 0.0053 uA at ff_hot (``sahel cfia --kit sky130``, run power_ff_hot).

Findings of the review of the changed plan
------------------------------------------

The second review changed the plan in three places. A current switch leaves only the NMOS pairs conducting at VDD/2, the common-mode loop senses with complementary pairs and keeps the reference paper's pseudoresistor averagers as a generator option, and a series switch opens the IBIAS branch. One independent review then worked cases through the changed plan with small ngspice runs on sky130A, and the plan was fixed again.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 6 26 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 11
     - The NMOS and PMOS gm plateaus differ by a factor of 2.
     - A 384/2 NMOS at 50 uA gives 1.00, 0.84 and 0.75 mS at ss_cold, tt and ff85, and the 96/2 PMOS 0.44, 0.36 and 0.33 mS. One port's gm then varies by 1.36 to 2.13 over VDD/2 +- 0.45 V against 1.1, and below the threshold the loop unity-gain frequency falls to 0.44 of its value at VDD/2.
     - high
     - Size the PMOS pairs so that their gm at the full tail matches the NMOS pairs' within 5 %. ``sahel size`` keeps this as a rule of its search and draws the PMOS devices at 1024/1 on SKY130 and 1792/1 on SG13G2, beside NMOS devices of 1024/1 and 256/1 (``doc/sizing.md``).
     - ``tests/test_port.py`` holds the PMOS pairs at the full tail, with THR held at VDD, within 5 % of the NMOS pairs at tt. They give 1.9 % less gm (run match_tt). The gm sweep holds Gm_A + Gm_B within 1.1 at every corner, and the port gm at 0.3 V and VDD - 0.3 V is at least 1.031 of its value at VDD/2 (ff_cold). SG13G2 reports a match of 0.17 % and a flatness of at most 1.004. The loop's unity-gain frequency below the threshold waits for the loop bench (``sahel:bench:loop``).
   * - 12
     - The current switch spends each port's current twice.
     - The 100 uA PMOS tail flows through the switch into the NMOS mirror, and the summing stage supplies another 100 uA to the NMOS tail, which makes 1.52 mA at 3.6 V before the sense pairs and the threshold generator.
     - high
     - Each port gets a steering pair at a tenth of its tail current, mirrored 1:10 into the tails, and the summing stage is recomputed with the tail current into each top node. In cfia_port the steering current goes either to the NMOS tail's diode or, through an NMOS 1:1 mirror, to the PMOS tail's diode. ``sahel size`` counts the two steering pairs and the 1 uA replica in its supply estimate.
     - ``tests/test_port.py`` holds the current of both ports with their steering pairs and threshold at VDD/2 and 3.6 V to at most 230 uA. It is 222.5 uA at ff_hot and 219.3 uA at ff_cold (runs sweep_ff_hot and sweep_ff_cold). The summing stage is not built, and the supply-current row on the core waits for cfia_fold and the power bench (``sahel:generator:sky130``, ``sahel:bench:power``).
   * - 13
     - A threshold a fixed 0.25 V below VDD/2 leaves the PMOS share moving at VDD/2 when hot.
     - dfN/dVCM at VDD/2 is 0.11 to 0.28 per volt with a 384/2 switch, and 0.040 to 0.043 at ff85 and ss85 with a 1536/2 switch. A lower fixed threshold starves the NMOS tail at ss_cold, where 16 % of the tail is lost at VDD/2 - 0.45 V.
     - medium
     - Take the threshold from an NMOS replica referred to VSS, cut the replica in power-down, and size the switch as a ratio to the pair. cfia_threshold runs a PMOS source from PB into a diode-connected replica of the port device at its current density, 1 uA, over a long triode NMOS drop with its gate on THR, and clamps THR to VSS on PD.
     - ``tests/test_port.py`` holds dfN/dVCM at VDD/2 to at most 0.05 per volt at every corner, and the largest is 0.0030 per volt (run sweep_ss_hot). The 40 mismatch samples give a least CMRR at VDD/2 of 112.6 dB at tt, 109.8 dB at ss_cold and 117.2 dB at ff_hot against 70 dB (runs mismatch_tt_seed14, mismatch_ss_cold_seed14 and mismatch_ff_hot_seed14). THR sits between 0.960 V (ff_hot) and 1.096 V (ss_cold). Over VDD/2 +- 0.45 V the least CMRR is 43.2 dB at ss_cold and 56.6 dB at tt, near the window's low edge where the handover begins. Those figures are reported, not bound.
   * - 14
     - CI time grows past the limit.
     - The changes add about 210 ngspice starts (120 mismatch, 60 common-mode sense, 18 release, 10 slope), 5 more minutes on 2 cores on top of the estimate of 65.
     - medium
     - The plan put the 40 mismatch samples of a corner in one deck and kept the averager-option, crossing and hand-sizing studies outside CI. The port bench runs one sample a deck instead, because with SKY130's mismatch models ngspice's set-up time grows faster than the number of instances (the port guide, section One sample a deck). The crossings run outside CI with ``sahel port --crossings``.
     - ``.ci/run`` prints the time of every stage, and ``doc/ci.md`` keeps the measured times. That note does not hold the time of the port bench yet.

Findings of the review of the sized design point
------------------------------------------------

The sizing tool produced its first design points, and the plan gained three verification methods. The rows are judged on the schematic before layout, the noise bench injects the thermal noise of the SKY130 feedback units, and Tian probes break both loops. One independent review worked the committed SKY130 design point and the changed methods by hand, and the plan was fixed. The open-loop core that finding 15 concerns and the whole core of findings 16 to 18 are built on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 6 26 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - The summing stage cannot balance while a PMOS pair carries its tail.
     - The design point sets each top source at 140 uA and each bottom sink at 41.25 uA for the NMOS state only. At ss_cold and full scale INP sits below the 1.25 V threshold for 28.5 % of each cycle, and the bottom cascode would need -8.75 uA. At ICM = 0.3 V each branch is 200 uA out of balance, against 1.25 uA of common-mode correction.
     - high
     - The folding sources follow the steering. Each top source carries the branch plus half of each port's NMOS tail, and each bottom sink the branch plus half of each port's PMOS tail, copied from the steering mirrors, whose gates cfia_port brings out as GN and GP. The sizing checks the folding-node currents and headroom at ICM of 0.3 V, VDD/2 - 0.45 V, VDD/2 and VDD - 0.3 V at every corner. cfia_fold follows this fix, and ``sahel size`` holds every candidate to these checks.
     - The operating-point bench of cfia_ol, ``sahel core``, at those four ICMs at every corner, held on SKY130 in CI by ``tests/test_core.py::test_each_bound_holds_at_every_corner`` (the core guide, ``doc/core.md``, section Open-loop figures on SKY130), and run on SG13G2 at tt, ss_cold and ff_hot outside CI (section Open-loop figures on SG13G2). ``tests/test_sizing.py::test_fixed_sink_fails_at_the_low_rail_and_the_steered_sink_passes`` shows the earlier fixed sink failing the sizing's check at ICM = 0.3 V. The THD bench of the whole core at ss_cold is not written yet (``sahel:bench:thd``).
   * - 16
     - A Tian probe in series with R2 leaves C2 closing the loop.
     - C2 of 50 pF is 237 Ohm at the predicted 13.4 MHz crossover, so the probe carries 1/420 of the feedback. The bench would read a crossover of 1/(2 pi R2 C2) = 32 kHz and about 90 degrees whatever the compensation, and a deleted Miller capacitor would not fail the phase-margin row.
     - high
     - Feedback sense pins OUTP_S and OUTN_S at the head of R2 and C2 together, with the Tian probes between each output and its sense pin.
     - ``benches/cfia/loop.spice`` breaks both loops between each output and its sense pin, and ``signoff`` judges loop.pm_deg and loop.cm_pm_deg with it at every corner on the schematic (the core guide, ``doc/core.md``, section Figures of the whole core). ``tests/test_cfia.py`` holds its unity-gain frequency at tt within 20 % of the sizing's prediction, its phase margin at ff_hot within 5 degrees of the loop gain that the closed gain deck shows between the feedback and port nodes, and its DC loop gain at tt within 20 % of the open-loop bench of cfia_ol. A run of those tests gave 13.31 against 13.18 MHz, 70.00 against 70.61 deg, and 2.175e5 against 2.18e5. The planted Miller-capacitor fault is not written yet (``sahel:fault:miller_cap_deleted``).
   * - 17
     - The design point's common-mode sense is NMOS only.
     - Four 8/1 NMOS at 1.25 uA conduct only above about 1.15 V ICM at tt, so at ICM = 0.3 V the common-mode loop is open. Its correction range of 1.25 uA a side is below the folding-node drift of the uncascoded tails at 3.6 V.
     - high
     - Complementary steered sense pairs in the design point, the common-mode loop evaluated at ICM of 0.3 V, VDD/2 and VDD - 0.3 V, and a control range above the worst folding-node imbalance (``doc/blocks.md``). cfia_cmfb has an NMOS and a PMOS sense pair a port, with tails copied from the port's steering diodes, and ``sahel size`` evaluates the loop at the three ICMs at every corner (the sizing guide, ``doc/sizing.md``, section The common-mode loop).
     - ``tests/test_sizing.py::test_the_common_mode_loop_is_closed_at_each_end_of_the_input_range`` holds the control range above the imbalance at the three ICMs at every corner, and ``test_the_control_range_must_exceed_the_imbalance`` the rule just either side of 1. The loop bench gives cm_phase_margin at VDD/2 at every corner on both kits, least 69.44 deg at ff_hot on SKY130 and 74.63 deg at ff_hot on SG13G2 (``sahel cfia``, runs loop_ff_hot), and ``tests/test_cfia.py::test_the_common_mode_loop_sits_at_its_balance`` holds the outputs' common mode within 10 mV of the input's at tt. The operating-point bench of the common-mode sense at the three ICMs is not written yet (``sahel:bench:averagers``).
   * - 18
     - Bench names that extraction does not keep.
     - A split or injection built on schematic names lands on a new floating node after extraction. That either stops ngspice or drops the network noise (16.65 of 22.3 nV/rtHz at ff_hot), so the deleted bypass capacitors would pass.
     - medium
     - FBP, FBN and FBM are labelled in the top cell, the loop break at the sense pins needs no internal name, and every deck checks the DC level of each internal node that it reaches and fails when one is missing. The generators' naming rule makes every node that a bench reaches a port of its sub-cell (``doc/generator.md``).
     - Every deck of ``benches/cfia`` drives 1 uA into FBP, FBN and FBM and fails when one moves by more than 0.2 V, and ``tests/test_cfia.py::test_a_deck_that_reaches_a_missing_node_fails`` shows the gain deck failing on a misnamed FBM. FBP, FBN and FBM are named nets of cfia and ports of cfia_fbnet. The noise bench on the extracted netlist and the planted fault with the bypass capacitors deleted wait for the layout of the core (``sahel:fault:bypass_caps_deleted``, ``sahel:layout:cfia``). The open-loop core benches already echo the DC level of every internal net that they reach, the run layer fails a run that sets a node that the circuit lacks, and ``tests/test_core.py::test_a_missing_node_fails`` shows a deck that reaches a missing net failing.

Repairs
-------

One independent review ran the repair below on the SKY130 schematic before it was committed.

.. list-table::
   :header-rows: 1
   :widths: 4 18 22 6 26 24

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Steering on FB closed a second common-mode loop.
     - Outputs' common mode cycled 373 mV peak-to-peak at tt, input common mode at THR.
     - high
     - cfia_port steers from IN alone.
     - Row handover_settle, every corner of both kits.
