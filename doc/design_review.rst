Design review table
===================

This table holds every finding of the design review of the CFIA plan, and the cases of its second review, in the project's own terms. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet says so, and its case stands in ``signoff/pending`` until the part and its test exist.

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
     - Steer the tail current between the NMOS and PMOS pairs so that gm_N + gm_P stays within 10 % over VDD/2 +- 0.45 V.
     - Port gm sweep at every corner, maximum over minimum at most 1.1, and the THD bench at ss_cold. Not yet run, cfia_port is not built (``sahel:bench:port_gm_flatness``). The plain pair of the hand-sizing study gives 1.46 at ss_cold (run pair_ss_cold). See also second-review case 2.
   * - 3
     - The gain equation read 1.5, with R1 taken as the two-unit string.
     - The gain prediction at tt was off by a factor of 1.33.
     - medium
     - R1 and R2 are the per-side legs to the floating midpoint FBM.
     - The gain equation takes R1 and R2 as the per-side legs, and ``tests/test_equations.py`` holds the two readings apart. ``tests/test_predictions.py`` recomputes the gain from the design point's resistor values and compares it with the AC gain of the test amplifier at 1 kHz within 1 %. The count of resistor units in the generated netlist comes with the generator (``sahel:generator:sky130``).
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
     - ``sahel size`` evaluates every row at each corner's own passives and temperature, and the design point meets the noise row at ff_hot by the hand equations (``doc/sizing.md``). ``tests/test_predictions.py`` holds the noise of one port with its current sources and of the bypassed network to ngspice at tt. The noise row on the core is not yet run (``sahel:bench:noise``).
   * - 6
     - The kit's res_xhigh_po model has no thermal noise in its body.
     - A 100 kOhm unit shows under 2 nV/rtHz instead of 41, so deleting the bypass capacitors would still pass the noise row.
     - high
     - The noise bench injects each unit's thermal noise current at its corner value with no DC effect, and the README records the limitation.
     - A test of one unit with the injected noise against 4kTR within 20 % at 27 C and 85 C, and the planted fault with the bypass capacitors deleted, which must fail spec:input_noise. Not yet run (``sahel:bench:resistor_noise``, ``sahel:fault:bypass_caps_deleted``). ``tests/test_passives.py`` shows the kit unit's missing noise at both temperatures.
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
     - The noise bench fails on nan, with a test on a deliberate on-switch deck. Not yet run (``sahel:bench:noise``). The lookup tables meet the same model fault in deep triode, keep NaN there and refuse a noise lookup near it (``doc/lut.md``).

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
     - cfia_port keeps the handover out of VDD/2 +- 0.45 V. Native NMOS pairs carry that window alone in the study, with a gm flat within 3 % at every corner. The CMRR mismatch samples run at ss_cold.
     - The mismatch samples of ``benches/device/hand_sizing.py``, run outside CI. Still open and listed (``sahel:miss:handover_cmrr_ss_cold``) until cfia_port and the CMRR bench exist (``sahel:bench:cmrr``).
   * - 3
     - Power-down cannot cut a user-supplied IBIAS with a clamp.
     - With 10 uA fed from VDD into IBIAS, a clamp on the mirror gate, which is the IBIAS pin, sinks the 10 uA to VSS in power-down, ten times the powerdown_current row. The plan's bench turns its own reference off with PD and reads only leakage. Holds for the plan by reading it, not simulated, because cfia_bias is not built.
     - high
     - cfia_bias opens the IBIAS branch with a series switch that carries the reference current in normal operation.
     - The power-down bench keeps a 10 uA limited-compliance source from VDD on IBIAS in power-down and counts it in the row. Not yet run (``sahel:bench:power``).
