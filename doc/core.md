# CFIA core

The CFIA core `cfia` is a fully differential amplifier with a gain of 2 from INP and INN to OUTP and OUTN. The open-loop core cfia_ol turns the currents of the two complementary ports into the two outputs. cfia_fbnet feeds a share of the outputs back to the ports' feedback inputs, and cfia_cmfb holds the outputs' common mode at the inputs'. This guide describes the whole core and its spec benches first, then the open-loop core and the benches that hold it alone, and gives the figures of the last runs of both.

## The whole core

### Cells

| cell | contents |
|---|---|
| cfia_ol | both port arrays, both cfia_port, cfia_threshold, cfia_bias, cfia_fold and cfia_out (section The open-loop core) |
| cfia_cmfb | the common-mode loop, an NMOS and a PMOS sense pair a port with tails copied from the port's steering diodes |
| cfia_fbnet | R2 from each sense pin to its feedback node, R1 from each feedback node to the floating midpoint FBM, and a MIM capacitor across every resistor |
| cfia | the cells of cfia_ol, cfia_cmfb and cfia_fbnet placed flat, so that every net a bench reaches is a named net of the top |
| cfia_pseudores, cfia_cmfb_avg, cfia_avg | the reference paper's common-mode loop, kept as a generator option: pseudoresistor averagers of the inputs and of the outputs and an error amplifier, in the top cfia_avg in place of cfia_cmfb |

`sahel netlist` writes every cell of both kits from the design point (the generator guide, `doc/generator.md`).

### Ports of cfia

| port | function |
|---|---|
| INP, INN | inputs |
| OUTP, OUTN | outputs |
| OUTP_S, OUTN_S | sense pins, the heads of R2 and C2 of each side. Tie OUTP_S to OUTP and OUTN_S to OUTN at the load |
| IBIAS | reference input, sinks 10 uA |
| PD | power-down, asserted high. PD swings between VSS and VDD. A 1.8 V logic high leaves the PD inverter in cfia_bias conducting and fails the power-down current row |
| VDD, VSS | supply |

FBP, FBN, FBM, CMC, CMN, CMP and the nets of cfia_ol are named nets of cfia and ports of the sub-cells that hold them. A bench reaches them by hierarchical name, such as `xdut.fbm`.

### Feedback network

Each side has one resistor unit for R2 and one for R1, 100 kOhm each, res_xhigh_po on SKY130 and rppd on SG13G2, so the gain is 1 + R2/R1 = 2. C2 bypasses each R2 and C1 each R1. C1 is C2 less the port gates' capacitance on the feedback node, so that the divider stays flat. The sense pins let the loop bench break each loop between an output and the head of R2 and C2 together. A probe between an output and R2 alone would leave C2 closing the loop (finding 16 of the review of the sized design point, in the design review table, `doc/design_review.rst`).

### Common-mode loop

cfia_cmfb compares INP with FBP and INN with FBN. Each port has an NMOS and a PMOS sense pair, whose tails copy the port's NMOS and PMOS steering diodes, so the pairs that conduct hand over with the ports. The NMOS pairs' input sides feed the PMOS diode CMN, mirrored into CMC, and the PMOS pairs' feedback sides feed CMC straight. CMC is the gate of the bottom folding sinks, whose summing diode also carries a bias leg from PB. When FBP and FBN rise over INP and INN, both contributions fall, the sinks draw less and the outputs fall.

`sahel size` gives the bias leg what the sinks need at VDD/2 and tt less what the loop gives at its balance, so that the loop sits at its balance there. The sizing evaluates the loop at ICM of 0.3 V, VDD/2 and VDD - 0.3 V at every corner and holds its control range above the folding nodes' imbalance (the sizing guide, `doc/sizing.md`). The sense pairs, mirror and loads are hand sizes, set by the Tian probes of the loop bench at tt.

### Power-down

PD asserted opens the IBIAS branch in cfia_bias, and clamps pull every bias and gate node of cfia_ol to its rail (section Power-down of the open-loop core). In cfia_cmfb a PMOS clamp on PDB pulls CMN to VDD, which turns the CMC mirror off. The sense tails copy the ports' steering diodes, whose gates cfia_port clamps, so the sense pairs carry no current either.

## Spec benches

The decks in `benches/cfia` are plain ngspice decks that instantiate `cfia` by name as `xdut`, feed it from `{vdd}` and load each output with 100 kOhm in parallel with 5 pF. Each prints its figures as `name = number` under the names of the locked limits. `signoff` supplies the models, temperature, supply and cells of each corner. `sahel cfia` supplies the same for its own runs, so both see one circuit and one control section.

| deck | figures | method |
|---|---|---|
| `gain.spice` | gain_error_pct, and gain, port_error_pct and cm_offset_mv for the datasheet | differential AC drive of 1 V at 1 kHz at an input common mode of VDD/2, sense pins tied to the outputs. The gain error is the magnitude of 1 - gain/2, the port error the share of the input left between each port's inputs, and cm_offset_mv the outputs' common mode less the input's |
| `loop.spice` | pm_deg, cm_pm_deg, and ugf_mhz, dc_gain, cm_ugf_mhz and cm_dc_gain for the datasheet | a Tian probe between each output and its sense pin, a voltage source and a current source, driven in opposition for the differential loop and together for the common-mode loop, from 1 Hz to 1 GHz |
| `noise_sky130.spice`, `noise_sg13g2.spice` | vn_100khz_nv | `.noise` at 100 kHz referred to the differential input, sense pins tied to the outputs |
| `power.spice` | idd_ma, idd_pd_ua, and reference_pd_ua | supply current at the corner's supply, then with PD asserted, with a 10 uA source from VDD into IBIAS whose compliance ends at VDD, kept on in power-down |
| `handover.spice` | ocm_pp_mv, and thr_v, icm_v, odm_pp_mv, cm_offset_mv and step_gain | both inputs through 1 kOhm from one common-mode source, which moves from VDD/2 to THR plus the parameter thr_offset over 10 us and then holds, and a 20 mV step on INP at 20 us. ocm_pp_mv and odm_pp_mv are the outputs' common mode and difference peak-to-peak from 30 us to 40 us, cm_offset_mv the outputs' common mode less the input's there, and step_gain the step in the outputs' difference over the step between the inputs |
| `handover_loop.spice` | cm_pm_least_deg, and cm_pm_m200 to cm_pm_p300 | the common-mode Tian probe of the loop deck, from 10 kHz to 100 MHz, at input common modes from THR - 0.2 V to THR + 0.3 V in 50 mV steps. Each name gives the step from THR in mV, m for below and p for above |

The two handover decks hold the core where the ports hand their tails between the NMOS and PMOS pairs. They are the project's own rows, in `signoff/cfia_sky130.toml` and `signoff/cfia_sg13g2.toml` and not in the locked limits. The row handover_settle holds ocm_pp_mv to at most 10 mV at thr_offset of 0 and 0.1 V at every corner of both kits. The stretch row handover_cm_phase_margin prints cm_pm_least_deg against 55 deg on SKY130 at ff_cold, whose sweep gave the least margin of the five corners, because a sweep costs about five minutes of one core. You run the other corners with `signoff sim`.

The gain, loop, noise and power decks take every figure at an input common mode of VDD/2, where only the NMOS pairs conduct. Below THR, where the PMOS pairs carry the tails, the input noise and the gain error fail their rows and the outputs' common mode sits below the inputs'. At THR itself the handover deck gives the offset and the gain (section At the steering threshold).

Each deck first checks the nets that it reaches by name. It drives 1 uA into FBP, FBN and FBM, finds the operating point and fails when one of them sits more than 0.2 V from the input common mode. ngspice makes a new node for a name that the circuit lacks, held only by the deck's clamps, which 1 uA moves by half a volt (finding 18). The deck then turns the test currents off, finds the operating point again and makes the same check.

Antiparallel diodes across each feedback unit keep Newton away from a false solution with hundreds of volts across the SKY130 units. No DC current flows in the network, so they carry none at the operating point.

The handover decks never use Newton's method from a cold start, so they have no clamps. They reach THR by name, and the sweep also reads FBP, FBN and FBM at each step and fails when one sits more than 0.2 V from the input common mode. A misnamed THR would be a node that only the deck's common-mode source reads, and ngspice then fails the transient operating point. The handover deck also fails when THR sits outside 0.5 V to VDD/2.

Every deck finds its operating points by ngspice's transient operating point alone, a transient from zero in steps of 20 ns for 60 us (`optran 0 0 0 20n 60u 0`). Newton's method with gmin and source stepping fails at the cold corners of SKY130 and at most SG13G2 corners, and the failed attempts took a third of a run's time. ngspice's own transient of 100 ns steps for 10 us stalled on a clamp with a time step too small at SG13G2's ss_cold, and elsewhere it stopped before the feedback midpoint FBM, some 6 us from the outputs, had settled. After 10 us the SKY130 outputs at ss_cold sat 14.3 mV below the input common mode, and after 60 us 25.5 mV, with FBM within 20 uV of the outputs' common mode. The option changes how ngspice searches, not the circuit.

After a transient operating point, ngspice reports source currents that are not the DC ones, though the node voltages have settled. The SKY130 power deck at ss_cold read -0.57 mA and 0.42 mA of supply current with two settings of the search, in hand runs, where a transient from the same point gives 0.71 mA. The power deck therefore runs a transient of 2 us from the operating point and takes the supply current at its end. For the power-down current it lets Newton's method find the operating point first, which it does at every corner of both kits, because a transient from zero leaves some 0.1 uA of settling current at the end of the 2 us.

`signoff` notes for each deck that an operating point converged only by ngspice's transient fallback, so that a node may float or be unsettled. Each deck's own check of FBP, FBN and FBM against the input common mode stands in for that warning, and the decks of the averaging option show that it fails where the core leaves its working state (section The averaging loop).

The body of SKY130's res_xhigh_po is a behavioural resistor with no thermal noise in ngspice (the kit passives guide, `doc/kits.md`). The SKY130 noise deck therefore measures one unit of the kit at the corner and injects across each of the four units a resistor of that value in parallel with its negative twin marked `noisy=0`. The pair adds the noise current 4kT/R and no conductance. Their model carries the kit's temperature coefficients, which the kit's own ngspice model ignores, so the injected noise follows the resistor's value at the corner's temperature. SG13G2's rppd gives its own thermal noise.

## Running the spec benches

`sahel cfia` runs the four decks at the five corners of a kit's limits file on the generated netlists, a run folder each, and prints every figure at every corner. It then judges each locked row at its worst corner and exits with 1 when one is missed.

```
sahel cfia --kit sky130
sahel cfia --kit sg13g2
sahel cfia --kit sky130 --loop avg
```

| option | meaning |
|---|---|
| --kit K | kit description `kits/K.toml` |
| --loop L | cmfb, the default top cfia, or avg, the option cfia_avg in place of cfia in every deck |
| --runs DIR | folder of the run folders, default `build/cfia/K_L` |
| --workers N | ngspice runs at once, default one a usable core |
| --corners C | comma-separated corners to run, default every corner of the limits file. The rows are then judged over these corners alone |

`signoff run signoff/cfia_sky130.toml` runs the same decks at the same corners and judges the specification's rows on the schematic, and the handover decks with them. While you design, `signoff sim signoff/cfia_sky130.toml loop --corner tt` runs one deck at one corner and prints all that it prints. The handover deck needs its offset from THR.

```
signoff sim signoff/cfia_sky130.toml handover --corner ss_cold --schematic --at thr_offset=0.1
signoff sim signoff/cfia_sky130.toml handover_loop --corner ss_cold --schematic
```

## Figures of the whole core

These come from the runs of `sahel cfia --kit sky130` and `sahel cfia --kit sg13g2` on the tool machine, with the run folders in `build/cfia/sky130_cmfb` and `build/cfia/sg13g2_cmfb`, on the committed design points. `signoff run` repeats the same decks on both configurations in CI. Each row of the specification is met on the schematic at every corner on both kits. The SG13G2 rows are stretch rows.

### SKY130, default loop

| corner | gain error (%) | gain | port error (%) | OCM - ICM (mV) | noise (nV/rtHz) | supply (mA) | power-down (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.0701 | 2.0014 | 0.0722 | -8.37 | 18.59 | 0.801 | 0.0013 |
| ss_cold | 0.327 | 2.007 | 0.330 | -25.6 | 17.54 | 0.711 | 0.0011 |
| ss_hot | 0.225 | 2.005 | 0.230 | -22.3 | 21.92 | 0.776 | 0.0021 |
| ff_cold | 0.0365 | 1.999 | 0.0361 | 4.33 | 16.01 | 0.832 | 0.0013 |
| ff_hot | 0.0760 | 1.998 | 0.0756 | 10.8 | 22.92 | 0.882 | 0.0053 |

| corner | phase margin (deg) | unity-gain frequency (MHz) | DC loop gain | CM phase margin (deg) | CM unity-gain frequency (MHz) | CM DC loop gain |
|---|---|---|---|---|---|---|
| tt | 70.49 | 13.31 | 2.18e5 | 75.31 | 2.73 | 8.13e4 |
| ss_cold | 70.84 | 13.05 | 3.31e5 | 80.48 | 2.74 | 1.19e5 |
| ss_hot | 73.07 | 9.51 | 1.12e5 | 78.87 | 2.00 | 4.09e4 |
| ff_cold | 67.12 | 19.56 | 3.92e5 | 69.64 | 3.90 | 1.48e5 |
| ff_hot | 70.00 | 13.01 | 1.06e5 | 69.44 | 2.83 | 4.18e4 |

The worst figure of each row is the gain error of 0.327 % at ss_cold, the noise of 22.92 nV/rtHz at ff_hot, the phase margin of 67.12 deg at ff_cold, the common-mode phase margin of 69.44 deg at ff_hot, the supply current of 0.882 mA at ff_hot and the power-down current of 0.0053 uA at ff_hot.

The gain error follows the outputs' common-mode offset. Each port compares an input with its feedback node, so an offset between the outputs' common mode and the inputs' unbalances both pairs of each port, and the gm of A_IN and A_FB then differ. The port error, the share of the input left between each port's inputs, matches the gain error at every corner, while the loop gain alone would leave 0.0009 % at tt. The common-mode loop sits within 8.4 mV of its balance at tt, where the sizing puts it, and drifts to -25.6 mV at ss_cold and 10.8 mV at ff_hot. The same offset lets the ports' tail noise through, which raises the noise at ff_hot from the sizing's 22.4 nV/rtHz to 22.92 nV/rtHz.

### SG13G2, default loop

| corner | gain error (%) | gain | port error (%) | OCM - ICM (mV) | noise (nV/rtHz) | supply (mA) | power-down (uA) |
|---|---|---|---|---|---|---|---|
| tt | 0.00056 | 2.0000 | 0.0080 | -0.27 | 18.67 | 0.442 | 0.0064 |
| ss_cold | 0.0594 | 2.001 | 0.0606 | -11.8 | 15.56 | 0.422 | 7.4e-7 |
| ss_hot | 0.0423 | 1.999 | 0.0430 | 7.73 | 20.78 | 0.433 | 0.00066 |
| ff_cold | 0.0334 | 2.001 | 0.0339 | -9.14 | 16.82 | 0.455 | 0.0014 |
| ff_hot | 0.0322 | 1.999 | 0.0336 | 8.15 | 22.24 | 0.457 | 0.0115 |

| corner | phase margin (deg) | unity-gain frequency (MHz) | DC loop gain | CM phase margin (deg) | CM unity-gain frequency (MHz) | CM DC loop gain |
|---|---|---|---|---|---|---|
| tt | 64.74 | 14.29 | 4.12e5 | 76.95 | 1.54 | 8.64e4 |
| ss_cold | 66.27 | 14.86 | 4.91e5 | 79.22 | 1.50 | 8.77e4 |
| ss_hot | 70.75 | 10.37 | 3.04e5 | 78.22 | 1.23 | 6.45e4 |
| ff_cold | 55.62 | 20.10 | 8.81e5 | 75.72 | 1.95 | 2.19e5 |
| ff_hot | 61.53 | 13.85 | 3.77e5 | 74.63 | 1.59 | 1.48e5 |

The phase margin of 55.62 deg at ff_cold clears the row's 55 deg by 0.62 deg, against 62.1 deg in the sizing's half circuit. That is the least margin of any row on either kit.

### At the steering threshold

The handover figures come from `signoff run signoff/cfia_sky130.toml` and `signoff run signoff/cfia_sg13g2.toml` on the tool machine, with the run folders in `build/signoff/cfia_sky130/spec/handover` and `build/signoff/cfia_sg13g2/spec/handover`. The least common-mode phase margin of each sweep comes from `signoff sim CONFIG handover_loop --corner C --schematic`, and at SKY130's ff_hot from a `signoff run` with the stretch row at that corner. The row handover_settle is met at every corner on both kits, and every sweep keeps 71.81 deg or more.

| kit, corner | THR (V) | OCM swing at THR (mV) | at THR + 0.1 V (mV) | OCM - ICM at THR (mV) | at THR + 0.1 V (mV) | gain at THR | at THR + 0.1 V | least CM phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| SKY130 tt | 1.027 | 0.41 | 0.35 | -69.0 | -60.1 | 1.883 | 1.967 | 77.17 at THR + 0.2 V |
| SKY130 ss_cold | 1.097 | 0.52 | 0.46 | -99.8 | -74.8 | 1.777 | 2.020 | 81.58 at THR + 0.3 V |
| SKY130 ss_hot | 1.005 | 0.71 | 0.60 | -88.1 | -83.6 | 1.864 | 1.951 | 79.09 at THR + 0.25 V |
| SKY130 ff_cold | 1.056 | 0.13 | 0.13 | -45.6 | -32.3 | 1.935 | 1.987 | 71.81 at THR + 0.3 V |
| SKY130 ff_hot | 0.963 | 0.16 | 0.14 | -44.2 | -40.1 | 1.923 | 1.961 | 72.10 at THR + 0.25 V |
| SG13G2 tt | 0.825 | 0.30 | 0.30 | -15.0 | -22.8 | 1.978 | 1.952 | 75.31 at THR + 0.1 V |
| SG13G2 ss_cold | 0.910 | 0.41 | 0.44 | -24.8 | -31.8 | 1.954 | 1.933 | 76.66 at THR + 0.1 V |
| SG13G2 ss_hot | 0.841 | 0.50 | 0.46 | -4.0 | -9.7 | 1.991 | 1.976 | 76.59 at THR + 0.15 V |
| SG13G2 ff_cold | 0.809 | 0.11 | 0.14 | -24.9 | -35.0 | 1.951 | 1.923 | 73.99 at THR + 0.1 V, sweep to THR + 0.15 V |
| SG13G2 ff_hot | 0.741 | 0.14 | 0.14 | -3.8 | -12.7 | 1.989 | 1.969 | 73.48 at THR + 0.15 V |

The common-mode loop settles at the threshold, but it settles off balance. Near THR the outputs' common mode sits up to 99.8 mV below the inputs' on SKY130, at ss_cold, and the gain from the 20 mV step falls to 1.777 there, an error of 11 %. The locked gain_error row is judged at VDD/2 only, so no row holds the gain in this band.

The SG13G2 sweep at ff_cold stops at THR + 0.2 V, where the transient operating point fails on a time step too small at xdut.topp and voids the run. That sweep's figure is therefore the least of THR - 0.2 V to THR + 0.15 V. The same point with the transient in steps of 10 ns gives 79.89 deg (a run of the deck through the project's run layer, outside signoff). The deck keeps the 20 ns steps of the other spec decks, and the SG13G2 configuration runs the sweep only with `signoff sim`.

### The averaging loop, cfia_avg

These come from `sahel cfia --kit K --loop avg --corners C`, one run a corner, with the run folders in `build/cfia/K_avg_C`. A run stops at its first failed deck, so each corner ran alone. The option's decks let Newton's method try first, because the averagers' sense nodes hang on pseudoresistors that a transient of 60 us leaves unsettled.

The option finds no working operating point at any corner that was run, so no row of it is met.

| kit, corner | first failed deck | what it shows |
|---|---|---|
| SKY130 tt | gain | both outputs at VSS, OCM - ICM -1650 mV |
| SKY130 ff_cold | gain | both outputs at VSS, OCM - ICM -1800 mV |
| SKY130 ff_hot | gain | OCM - ICM 106.6 mV, and FBP moves by more than 0.2 V under the 1 uA test current |
| SG13G2 ff_cold | power | the transient operating point fails on a time step too small, after the gain deck gave 0.0472 % with OCM - ICM -12.8 mV and the loop deck 55.37 deg |

Newton's method now lands the SKY130 option in a state with its outputs at VSS, which it did not while the ports' steering also saw FB (the same deck at tt on those netlists met every row). The likely reason, from reading the circuit and not from a run, is that the old steering moved part of each tail to the PMOS pairs when FB sat low, while now both ports stay on their NMOS pairs at VDD/2, whose FB devices are off with FB at VSS. SKY130's ss_cold and ss_hot and SG13G2's tt, ss_cold, ss_hot and ff_hot were not run again. Before the change they stopped on the same node check. `signoff/pending` lists both kits' results as `sahel:miss:cfia_avg_sky130` and `sahel:miss:cfia_avg_sg13g2`. The default loop, cfia_cmfb, meets every row at every corner, and its decks find their operating points by the transient from zero.

## The open-loop core

cfia_ol has no common-mode loop of its own. Its port CMC takes a current that raises the outputs' common mode, which cfia_cmfb supplies in the whole core and a servo in the testbench supplies in the benches below.

### Cells of cfia_ol

| cell | contents |
|---|---|
| cfia_bias | the IBIAS reference diode behind a series switch, the mirror legs, the cascode gate voltages VCP and VCN, the bias of the summing diodes, the class-AB stacks' legs VABP and VABN, the power-down inverter and clamps |
| cfia_fold | the folding sources FP and sinks FN of both sides, their summing diodes DFP and DFN, the steering copies of both ports, and the cascodes QP and QN |
| cfia_out | the output devices OP and ON of both sides, the floating class-AB devices AP and AN, the stacks that set VABP and VABN, the clamps, and the cascode-Miller capacitors from each output to its two folding nodes |
| cfia_ol | both port arrays, both cfia_port, cfia_threshold, cfia_bias, cfia_fold and cfia_out |

#### Summing stage

Each top source FP mirrors the summing diode DFP. DFP carries a bias leg of cfia_bias and an NMOS copy of each port's NMOS steering diode, so each top source carries the cascode branch plus half of each port's NMOS tail. Each bottom sink FN mirrors DFN in the same way, with a PMOS copy of each port's PMOS steering diode. The copies follow the steering, so each cascode keeps its branch current whichever pair conducts (Design review of the CFIA plan, section Review of the sized design point, finding 15). DFN's gate is the port CMC. The bias leg of DFN gives all but the common-mode share of the bottom branch, 25 %, and the common-mode control supplies the rest.

VCP and VCN come from a replica of each cascode over a drop of long devices in triode, in series, with the gate on the replica's own gate. The folding nodes then sit a drain-source saturation voltage and a margin from their rail over process and temperature.

#### Output stage

The top cascode QP feeds GP and the bottom cascode QN feeds GN. Between them the floating PMOS AP, gate on VABP, and the floating NMOS AN, gate on VABN, carry the branch and hold GP and GN apart. VABP is the top of a stack of an output PMOS replica BP and an AP twin BQ, fed by one leg. VABN is the same for the NMOS side. The loop of BP, BQ, AP and OP sets the output PMOS's quiescent current against the leg, and the NMOS loop sets the output NMOS's.

#### Ports of cfia_ol

| port | function |
|---|---|
| INP, INN | inputs, the gates of A_IN and B_IN |
| FBP, FBN | feedback inputs, the gates of A_FB and B_FB |
| OUTP, OUTN | outputs |
| CMC | common-mode control, the gate of the bottom sinks; a current into it raises the outputs' common mode |
| IBIAS | reference input, sinks 10 uA |
| PD | power-down, asserted high |
| VDD, VSS | supply |

The nets TOPP, TOPN, BOTP, BOTN, GPP, GNP, GPN, GNN, VCP, VCN, VABP, VABN, GFP and THR are named nets of cfia_ol and ports of the sub-cells that hold them, so a bench reaches them by hierarchical name, such as `xdut.botp`.

#### Power-down

PD drives an inverter in cfia_bias that makes PDB. PDB opens the series switch in the IBIAS branch, so the reference source keeps no path to VSS, and the clamps pull NB, VCN, VABN, GFN and each GN to VSS and PB, VCP, VABP, GFP and each GP to VDD. Every clamp is off in normal operation. The only device in the signal path that power-down uses is the series switch, which carries the reference current.

### Sizes

`sahel size` writes the unit counts into the `[core]` table of the design point. Devices that the sizing does not cover carry a hand size. Their keys are listed in `hand` in that table, and `hand_run` names the run that set them, the operating-point runs of `sahel core --op` on both kits. Each device repeats the table unit, two fingers of the kit's unit width.

| device | SKY130 units | SG13G2 units | L (um) |
|---|---|---|---|
| folding source FP, summing diode DFP, its bias leg | 30, 3, 10 | 30, 3, 3 | 4, 4, 4 |
| folding sink FN, summing diode DFN, its bias leg | 25, 1, 3 | 10, 1, 2 | 4, 4, 4 |
| steering copies, NMOS and PMOS, each port | 1, 1 | 1, 2 | 4 |
| cascodes QP, QN | 21, 11 | 9, 4 | 1 |
| output devices OP, ON | 37, 16 | 22, 4 | 1 |
| class-AB devices AP, AN (hand) | 2, 2 | 2, 2 | 0.5 |
| stacks BP and BQ, BN and BM (hand) | 1 each | 2 and 1, 2 and 1 | 1, 0.5 |
| mirror legs, reference diode (hand legs) | 10, 10 | 10, 10 | 4 |
| cascode replicas RC, RD (hand) | 2, 1 | 2, 1 | 1 |
| triode drops TC, TD, in series (hand) | 1, 2 | 1, 2 | 8 each on SKY130, 4 and 8 on SG13G2 |
| series switch, inverter, clamps | 1 each | 1 each | 1 |
| cascode-Miller capacitors | 2 pieces of 27.235 um square each | 1 piece of 36.4615 um square each | |

The SKY130 design point draws 0.762 mA at tt by the bench and the SG13G2 point 0.426 mA. On SKY130 the bias leg of each summing diode gives the branch current of 100 uA, and each port's steering copy adds 50 uA to each folding device. On SG13G2 the branch is 30 uA and each copy 25 uA. The output devices settle at the quiescent currents below, which the class-AB stacks set.

### Running the open-loop benches

`sahel core` builds the benches from the committed design point and the generated netlists, and runs them through the run layer. Each run folder holds the deck as run, so you can run it again by hand with `ngspice -b core.spice` in its folder.

```
sahel core --kit sky130
sahel core --kit sg13g2
sahel core --kit sky130 --op --crossings
```

| option | meaning |
|---|---|
| --kit K | kit description `kits/K.toml` |
| --runs DIR | folder of the run folders, default `build/core/K` |
| --workers N | ngspice runs at once, default one a usable core |
| --op | run only the operating points |
| --crossings | run the operating points at the plan's crossings instead of the locked corners |

Every deck comes from the template `benches/core/core.spice`. It feeds the core from VDD, sinks IBIAS with a 10 uA source whose current falls to zero as IBIAS reaches VDD, and loads each output with 100 kOhm and 5 pF.

| bench | runs | what it gives |
|---|---|---|
| operating points | op_CORNER, one op at each input common mode and at both output extremes, then one in power-down | each device group's current and VDS - VDSAT, the node levels, the supply and power-down currents |
| loop | loop_CORNER, AC from 1 Hz to 1 GHz | open-loop differential gain, loop gain, unity-gain frequency and phase margin at the design point's feedback network, and the second pole |
| distortion | distortion_CORNER, cfia_bias and cfia_out alone, transients at 1 MHz | harmonics of the outputs' difference at 1.6 V peak between them |

The operating-point and loop decks close the differential loop. The operating-point deck uses ideal 100 kOhm legs to a floating midpoint, and the loop deck the design point's R1, R2, C1 and C2 with the port gates' capacitance, broken for AC by a voltage probe at the feedback pins driven in opposition. A servo of 1 mA/V from the outputs' common mode into CMC holds the outputs at the input common mode. It is an ideal element of the bench, never of a cell. In power-down the servo is off. The operating-point and loop decks tie every node to VSS through 1 TOhm (`.option rshunt`), without which the earlier SG13G2 design point at ss_cold found no operating point in the first op of a deck.

The distortion deck drives each output PMOS gate with an ideal sine, in opposition between the sides, and feeds GP and GN with ideal sources of the branch current in place of the cascodes. A servo sets each output at VDD/2 in a first operating point. The deck then holds each gate's DC level where the servo left it and turns the servo off for the transients. A common-mode servo of 1 mA/V into both NMOS gates stays on, standing for the core's common-mode loop, and sees no differential signal. Without it the SG13G2 outputs drifted together towards VSS during the transient and clipped. The stage's gain rises steeply towards full scale, so the deck bisects the drive in ten transients and records the harmonics at the least drive found that gives 1.6 V peak between the outputs, one period after three periods of settling. An earlier deck froze the servo with 1 GOhm and 1 F instead. Its 1 F node made the SG13G2 transient take steps of femtoseconds, so that a pass of 4 us did not finish in 20 minutes.

A device group counts in the headroom only while it carries at least 0.5 uA, since a group that the steering turns off has no headroom to keep. The power-down devices, the inverter and the triode drops are left out.

The command prints a line for each figure and corner, each prediction beside its ngspice figure with their ratio, then the worst of each figure, and exits with 1 when a bound is missed.

### Bounds of the open-loop benches

| figure | bound | states |
|---|---|---|
| headroom, VDS - VDSAT of every conducting device | at least 50 mV | ICM of 0.3 V, VDD/2 - 0.45 V, VDD/2 and VDD - 0.3 V, and each output 0.8 V either side of VDD/2 |
| cascode branch current of each side | within 20 % of its value at VDD/2 | the four ICMs |
| supply current | at most 1.5 mA | VDD/2 |
| power-down current, IBIAS source kept on | at most 1 uA | PD asserted |

`tests/test_core.py` runs the operating points of SKY130 at the five corners and the loop and distortion at tt in CI, and holds each bound. A bound not met stands in `signoff/pending` as a row `sahel:miss:core_FIGURE` with its best figure, which turns its test into a strict expected failure. The same test holds one point of each kind of prediction (gain, unity-gain frequency, second pole, quiescent current, open-loop distortion) within a factor of 2 at tt, with a row `sahel:miss:core_prediction_KIND` for a kind that is not.

### Open-loop figures on SKY130

These come from the run of `sahel core --kit sky130` on the tool machine, with the run folders in `build/core/sky130`. `tests/test_core.py` repeats the operating points at every corner and the loop and distortion at tt in CI.

#### Bounds

| corner | least headroom (mV), device and state | greatest branch change (%) | supply (mA) | power-down (uA) |
|---|---|---|---|---|
| tt | 158.2, port_a_tn at window | 2.15 | 0.784 | 0.0079 |
| ss_cold | 74.9, port_a_tn at swing_down | 2.30 | 0.694 | 0.0072 |
| ss_hot | 106.1, port_a_tn at window | 2.55 | 0.759 | 0.0079 |
| ff_cold | 155.6, fold_fpn at window | 1.65 | 0.815 | 0.0086 |
| ff_hot | 125.8, out_opn at high | 1.39 | 0.864 | 0.0122 |

Every bound is met at every corner. The least headroom lies with the NMOS tails of the ports at ss_cold, where a full-scale output moves the port's common mode, and with the output PMOS at ICM = VDD - 0.3 V, where each output sits 0.3 V below VDD and carries the load's current. The names are device groups, sub-cell and device: out_opn is the output PMOS of OUTN, port_a_tn the NMOS tail of port A.

#### Against the predictions

| corner | open-loop gain, measured and predicted | unity-gain frequency (MHz) | second pole (MHz) | phase margin (deg) |
|---|---|---|---|---|
| tt | 4.36e5, 4.01e5 | 13.04, 13.18 | 28.7, 31.6 | 72.0, 72.2 |
| ss_cold | 6.95e5, 6.77e5 | 15.81, 15.02 | 29.0, 33.4 | 67.9, 70.8 |
| ss_hot | 2.24e5, 2.08e5 | 10.78, 9.88 | 23.6, 26.2 | 71.8, 73.9 |
| ff_cold | 8.04e5, 7.22e5 | 16.90, 19.01 | 36.1, 39.6 | 71.4, 69.3 |
| ff_hot | 2.19e5, 1.94e5 | 11.32, 12.50 | 27.3, 29.7 | 73.7, 71.8 |

The bench takes the second pole where the open-loop phase reaches -135 deg, and so does the sizing. The two agree within 14 % at every corner, and the gain, unity-gain frequency and phase margin within 13 %. The sizing used to report the least natural frequency of its half circuit above a tenth of the crossing, which lay at about twice the bench's figure at every corner, and the row `sahel:miss:core_prediction_second_pole` stood in `signoff/pending` until the sizing took the bench's definition.

| corner | quiescent current of each output, PMOS and NMOS (uA) | predicted (uA) | output-stage THD at 1 MHz (%) | predicted (%) | HD2, HD3 (%) |
|---|---|---|---|---|---|
| tt | 130.3, 113.9 | 124.6, 108.1 | 0.226 | 0.125 | 0.022, 0.226 |
| ss_cold | 90.4, 75.5 | 92.2, 77.2 | 0.367 | 0.126 | 0.042, 0.366 |
| ss_hot | 118.6, 103.6 | 114.9, 99.9 | 0.292 | 0.354 | 0.024, 0.292 |
| ff_cold | 145.5, 127.6 | 136.9, 118.9 | 0.182 | 0.389 | 0.015, 0.182 |
| ff_hot | 166.8, 148.9 | 157.3, 139.3 | 0.177 | 0.286 | 0.012, 0.177 |

The PMOS figure includes the 16.5 uA that the load draws at VDD/2. Both outputs carry the same currents. The quiescent current spreads from 90.4 uA at ss_cold to 166.8 uA at ff_hot on the PMOS and from 75.5 to 148.9 uA on the NMOS, and the prediction follows it within 8 % at every corner. The output stage's distortion is third order. The bench gives 1.8 times the predicted THD at tt and 2.9 times at ss_cold, and at the other corners 0.47 to 0.83 times, so the sizing's open-loop harmonics need mending. The point at tt lies within the factor of 2 that `tests/test_core.py` holds.

#### Crossings

The operating points ran once at the plan's eleven crossings with `sahel core --kit sky130 --op --crossings`, outside CI, with the run folders in `build/core/sky130_crossings`. Every bound is met at every crossing but one. At sf_cold_3v0, slow PMOS and fast NMOS at -40 C and 3.0 V, the mirror leg LA that feeds the VABP stack keeps only 15.7 mV of headroom in every state, since the stack of two diode-connected PMOS leaves VABP close to VSS. That crossing stands in `signoff/pending` as `sahel:miss:core_crossing_headroom`. The next least headroom over the crossings is 67.5 mV, the NMOS tail of port A at fs_cold_3v0 with the outputs at full scale.

| crossing | least headroom (mV), device and state | greatest branch change (%) | supply (mA) |
|---|---|---|---|
| ss_cold_3v6 | 153.4, fold_fpn at window | 1.89 | 0.776 |
| ff_hot_3v0 | 135.1, port_a_tn at window | 2.28 | 0.792 |
| tt_3v6 | 152.8, out_opn at high | 1.42 | 0.820 |
| sf_cold_3v0 | 15.7, bias_la in every state | 2.95 | 0.692 |
| sf_cold_3v6 | 152.5, fold_fpn at window | 1.96 | 0.795 |
| sf_hot_3v0 | 80.8, fold_qnn at high | 2.11 | 0.774 |
| sf_hot_3v6 | 92.7, fold_qnn at high | 1.67 | 0.841 |
| fs_cold_3v0 | 67.5, port_a_tn at swing_down | 2.00 | 0.715 |
| fs_cold_3v6 | 150.9, fold_fnn at low | 2.07 | 0.794 |
| fs_hot_3v0 | 94.6, port_a_tn at window | 2.44 | 0.775 |
| fs_hot_3v6 | 110.4, fold_qpn at low | 1.32 | 0.842 |

### Open-loop figures on SG13G2

These come from the run of `sahel core --kit sg13g2` on the tool machine, with the run folders in `build/core/sg13g2`, at the three SG13G2 corners of the plan. CI does not run the SG13G2 benches.

#### Bounds

| corner | least headroom (mV), device and state | greatest branch change (%) | supply (mA) | power-down (uA) |
|---|---|---|---|---|
| tt | 87.1, out_onn at low | 4.01 | 0.434 | 0.0062 |
| ss_cold | 102.2, fold_fpn at window | 4.61 | 0.414 | 0.0055 |
| ff_hot | 60.4, out_onn at low | 3.66 | 0.449 | 0.0178 |

Every bound is met at every corner. The least headroom lies with the output NMOS at ICM = 0.3 V, where each output sits 0.3 V above VSS, and with the PMOS folding source at VDD/2 - 0.45 V at ss_cold.

#### Against the predictions

| corner | open-loop gain, measured and predicted | unity-gain frequency (MHz) | second pole (MHz) | phase margin (deg) |
|---|---|---|---|---|
| tt | 8.23e5, 7.89e5 | 13.77, 13.23 | 22.1, 24.4 | 67.2, 69.8 |
| ss_cold | 9.81e5, 1.00e6 | 14.69, 14.38 | 25.1, 26.9 | 69.4, 70.6 |
| ff_hot | 7.72e5, 4.31e5 | 13.45, 12.77 | 18.8, 21.8 | 61.9, 67.2 |

The unity-gain frequency and phase margin agree within 8 % at every corner. The open-loop gain agrees within 5 % at tt and ss_cold, and is 1.79 times the prediction at ff_hot. The second pole lies at 0.86 to 0.93 of the prediction.

| corner | quiescent current of each output, PMOS and NMOS (uA) | predicted (uA) | output-stage THD at 1 MHz (%) | predicted (%) | HD2, HD3, HD5 (%) |
|---|---|---|---|---|---|
| tt | 85.1, 68.6 | 84.2, 67.7 | 1.86 | 0.094 | 0.071, 1.84, 0.238 |
| ss_cold | 76.5, 61.5 | 78.1, 63.1 | 2.15 | 0.970 | 0.082, 2.12, 0.332 |
| ff_hot | 91.1, 73.1 | 88.8, 70.8 | 1.55 | 0.232 | 0.062, 1.54, 0.165 |

The PMOS figure includes the 16.5 uA that the load draws at VDD/2. The quiescent current spreads from 76.5 uA at ss_cold to 91.1 uA at ff_hot on the PMOS and from 61.5 to 73.1 uA on the NMOS, and the prediction follows it within 4 %.

The output stage's distortion is 2.2 to 20 times the prediction, so the sizing's open-loop harmonics do not describe the SG13G2 stage, and the row `sahel:miss:core_prediction_distortion_sg13g2` stands in `signoff/pending`. The same deck run by hand at 100 kHz at tt, with the bench's frequency and time step changed in `core.distortion_run`, gives 0.54 % of third harmonic at 1.64 V peak. Part of the excess therefore grows with frequency and part is already there at low frequency. The closed loop divides the open-loop harmonics by the loop gain at 1 MHz, about 14 at tt, so the excess weighs less in the closed loop than its ratio suggests. The THD bench of the whole core decides the specification's row.
