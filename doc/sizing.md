# Sizing the CFIA

`sahel size` turns the locked specification and the lookup tables into a design point: every length, width, branch current and capacitor of the CFIA core. It evaluates every row of the specification at every corner with hand equations fed from the tables, and keeps the design with the least supply current that meets the required rows with a margin. This guide tells you how to run it, what it writes, which equations it uses and what they leave out.

## Running the sizing

Build the default lookup tables first (`make lut`, see `doc/lut.md`), then size both kits.

```
make size
```

That runs these two commands.

```
sahel size --kit sky130
sahel size --kit sg13g2 --binding-from signoff/cfia_sky130.limits.toml
```

Every row of the SG13G2 specification is a stretch row in the first release, so SG13G2 is sized to the rows that bind on SKY130. Without `--binding-from` the tool sizes to the rows of its own specification that are not stretch rows, and it stops with an error when there are none.

| option | default | meaning |
|---|---|---|
| `--kit` | | sky130 or sg13g2 |
| `--spec` | `signoff/cfia_KIT.limits.toml` | the limits file whose corners and rows are evaluated |
| `--search` | `design/search.toml` | the search space |
| `--tables` | `build/lut/KIT` | the lookup tables |
| `--margin` | 0.1 | the fraction of each bound that a required row must clear, so a noise row of 25 nV/rtHz must come out at 22.5 nV/rtHz or less and a phase-margin row of 55 degrees at 60.5 degrees or more |
| `--binding-from` | | a limits file whose binding rows are the rows to meet |
| `--out` | `design/cfia_KIT.toml` | the design point to write |

The command prints each pair of tail and cascode-branch currents as it tries them, then every row with its figure at its worst corner and its margin, and the row that binds. The same tables, search and options give the same design point, because the search walks its candidates in a fixed order and breaks ties by that order.

When no candidate meets a required row, the command fails and names the row with the best figure that any candidate reached. When every row was met by some candidate but none met them all, it names the rows that stopped the candidates, with their counts.

## The design point

`design/cfia_KIT.toml` is generated and committed. Its header names the command, the tables with their SHA-256, the search and the limits that made it. Run the command again rather than editing the file. `sahel netlist` reads the port arrays, the port cells and the core cells from it, and `sahel layout` the port arrays.

| table | contents |
|---|---|
| `[generator]` | command, tables, ngspice version, margin, required rows, binding row, supply current at the worst corner |
| `[current]` | each port's tail, each cascode branch, each output stage and each sense pair, in A at VDD/2 and tt |
| `[passive]` | resistor and capacitor devices, R1 and R2 as per-side legs of one unit each, C1, C2 and the Miller capacitors, each split into squares no larger than the kit allows |
| `[device.ROLE]` | device, L, W, table units, current, count in the core, VGS and gm/ID at tt |
| `[row.NAME]` | the row's worst corner, its figure there, its bound and margin, whether it is required and met |
| `[corner.NAME]` | every figure at that corner, with the noise of each source, the noise where the PMOS pairs carry the tails, the supply current of each branch in A, the unity-gain frequency, the second pole, the slew rate, the output quiescent currents, the output stage's open-loop THD at 1 MHz, and the least headroom of each input common mode with the device, the state and the greatest branch change |
| `[prediction.*]` | the four schematic comparisons at tt that `sahel check` runs, whose loop figures it also holds to the whole core (see `doc/check.md`) |
| `[port]` | unit counts and lengths of one port's tails, steering devices, conversion mirror and clamps and of the threshold replica, with the steering and replica currents |
| `[core]` | unit counts and lengths of cfia_bias, cfia_fold and cfia_out, with `hand` listing the hand sizes and `hand_run` the run that set them |
| `[cmfb]` | unit counts and lengths of the common-mode loop cfia_cmfb, all hand sizes, with the run that set them |
| `[cmfb_avg]` | the same for the averaging loop of the generator option, cfia_pseudores and cfia_cmfb_avg |
| `[quad_n]`, `[quad_p]` | the port arrays, split into 4, 16 or 36 common-centroid units a device |
| `[layout]` | array spacing, kept from the previous file |

A table unit is two fingers of 4 um, the unit of the lookup tables. Every device is a whole number of them.

### The port cells

`sahel netlist` writes cfia_port and cfia_threshold from the `[port]` table (the port guide, `doc/port.md`). The counts of the steering devices, the conversion mirror, the clamps, the replica source and the triode drop come from the `[port]` table of `design/search.toml`, and `sahel size` works out the rest. It rounds each tail up to a multiple of ten units, so that the steering diode that the tail mirrors 1:10 is a whole number of units. It sizes the steering tail from the reference diode to carry a tenth of the tail current, and gives the replica as many port units as put it at the port device's current density.

The tails are 4 um long, as `tail_length` in the `[kit.*]` tables of `design/search.toml` sets. In the first attempt they were 2 um long. Their drain-source voltage at 3.6 V then lay well above their diodes', the tails carried more than their design current, and the port bench missed its current bound at ff_hot (the port guide, section Design attempts).

The supply estimate counts the steering branch as the two steering pairs, each a tenth of its port's tail, and the replica's 1 uA.

### The core cells

`sahel netlist` writes cfia_bias, cfia_fold, cfia_out and cfia_ol from the `[core]` table, and cfia_cmfb, cfia_fbnet and the top cfia from the `[cmfb]` and `[passive]` tables (the core guide, `doc/core.md`). The folding devices, cascodes, output devices and Miller capacitors come from the search. The bias legs, the cascode gates' replicas and triode drops, the class-AB devices AP and AN and their stacks are hand sizes in the `[kit.KIT.core]` tables of `design/search.toml`, each table naming the run that set it. The sizing models these devices as they are generated.

| hand size | what it sets |
|---|---|
| `leg_units` | each bias leg, a mirror of the 10 uA reference diode |
| `cascode_p_replica_units`, `cascode_n_replica_units` | the replica of each cascode that makes VCP and VCN |
| `cascode_p_drop_length`, `cascode_n_drop_length`, `..._drop_units` | the triode devices in series under each replica, whose drop sets the folding nodes' VDS |
| `class_ab_length`, `class_ab_p_units`, `class_ab_n_units` | the floating class-AB devices AP and AN between the output gates |
| `stack_p_units`, `stack_n_units`, `stack_class_ab_units` | the stacks that make VABP and VABN, an output replica under an AP or AN twin, one leg each |
| `sink_diode_units` | the summing diode of the bottom sinks, whose gate is CMC, 8 units on SKY130 and 4 on SG13G2 |

Each folding device mirrors a summing diode on its own bias leg, and a copy of half of each port's tail from the port's steering mirror, so that each cascode keeps its branch whichever pair conducts (finding 15 of the review of the sized design point). The sizing rounds each folding device to the count at which a summing diode of one to eight units and a whole copy give both parts.

The output quiescent current follows from the translinear loop of each stack. AP sits with the output PMOS in a loop against the stack from VDD to VABP, and AN with the output NMOS against the stack from VSS to VABN. The sizing finds both output gates where AP and AN together pass the cascode branch, with the output at its level, so the quiescent current, the gate levels and the control's own capacitance and noise come from the tables.

### The common-mode loop

cfia_cmfb gives each port an NMOS and a PMOS sense pair, INP against FBP and INN against FBN. Each sense tail copies the port's steering diode of its polarity, so the sense pairs hand over with the ports. Their hand sizes are in the `[kit.KIT.cmfb]` tables of `design/search.toml`, which name the loop bench's Tian probes at tt as the run that set them. The sizing takes the sense tails' currents from them, as copies of the steering diodes.

| hand size | what it sets |
|---|---|
| `sense_n_units`, `sense_p_units`, `sense_length` | each sense device |
| `sense_tail_n_units`, `sense_tail_p_units`, `sense_tail_length`, `sense_tail_p_length` | each sense tail, a copy of the port's steering diode |
| `cm_diode_units`, `cm_mirror_units`, `cm_mirror_length` | the PMOS mirror from CMN into CMC |
| `cm_load_units` | the NMOS diode that takes the PMOS pairs' input sides |

The sinks' summing diode carries a bias leg from PB and the loop's current into CMC. `sahel size` gives the leg as many reference units as the sinks need at VDD/2 and tt, less the loop's current at its balance, so that the loop sits at its balance there. The sinks carry the top sources' branch, and each unit of the leg carries what a copy of the reference diode gives with its drain on the summing diode. The first sizing took the unit at the reference current and the sinks at the branch plus the share of a mirror into the top folding node that only the check's loop testbench has. That put 25 units in the SKY130 leg where 24 balance the loop, and the gain deck of the whole core on those netlists then found the outputs' common mode 19.6 mV above the input's at tt and 41.9 mV at ff_hot. The unbalanced port pairs let the tail noise through, and the noise deck gave 26.3 nV/rtHz at ff_hot against the input_noise row's 25.

The sizing evaluates the loop at ICM of 0.3 V, VDD/2 and VDD - 0.3 V at every corner, with the sense pairs that conduct there. It finds the loop's phase margin and unity-gain frequency from the half circuit in common mode, and holds the control range, what the loop can move each sink from its balance when fully steered, above the imbalance that it must correct. The imbalance is the rounding of the leg and the drift of the folding nodes' currents against their summing diodes in that state. `[corner.*]` gives the least ratio of the two as `cm_range_ratio`, and every candidate needs it above 1.

The averaging loop of the generator option has its own hand sizes in `[kit.KIT.cmfb_avg]`: the pseudoresistor elements of each stack, the averaging capacitors, and an error amplifier made of the default loop's two sense pairs merged into one. It draws the same current into CMC at balance, so the sinks' leg serves both loops.

## Hand equations

`src/sahel_gmid/equations.py` holds the equations. `src/sahel_gmid/sizing.py` feeds them from the tables at each corner, with the corner's own supply, temperature and passives.

| figure | how it is found |
|---|---|
| gain error | the general DDA form (Gm_A/Gm_B)(1 + R2/R1) with R1 and R2 the per-side legs, and in the balanced core 1 + R2/R1 times T/(1 + T) with the loop gain T at 1 kHz |
| loop gain, unity-gain frequency, phase margin | a nodal solution of the half circuit: both folding nodes, both output gates joined by AP and AN, the output and the feedback node, with every device's gm, gds, gmb and capacitances from the tables, cascode-Miller capacitors from the output to both folding nodes, the 100 kOhm and 5 pF load and the bypassed divider. The driven port device also reaches the folding nodes through its drain-gate transcapacitance CDG |
| second pole | where the phase of the same half circuit's open-loop gain, from the driven port gate to the output, falls through -135 degrees, as the core bench takes it |
| common-mode phase margin | the same half circuit with FBM carrying no current, driven by the sense pairs through the mirror's pole |
| input noise at 100 kHz | each device's drain noise from the tables, thermal and flicker, referred to the input through the half circuit and doubled for both halves, and 4kT Re(Z) of the feedback network at each feedback node |
| THD at 1 MHz and 5 MHz | the output stage's open-loop third and fifth harmonics from its table currents over the full swing, each divided by the loop gain at its own frequency, plus the port gm modulation over the common-mode swing divided by the loop gain at the fundamental |
| slew rate | the lesser of the first stage's current into both Miller capacitors and the output devices' full-drive current into the load |
| supply current | the reference and its bias legs, one leg for each class-AB stack, the summing diodes, the two steering pairs and the replica, folding branches, the output stages at their quiescent current, sense pairs and the load at the output common mode |
| power-down current | each branch's leakage through the lesser of its two off devices at VGS = 0 and the full supply, and the IBIAS switch |
| offset and CMRR | Pelgrom coefficients of the kit description for the port pairs and the folding sources; the CMRR takes the plan's handover slope of 0.05 per volt times 3 sigma of the NMOS and PMOS pair offset difference |

The noise and THD terms are evaluated with the resistor at its corner value and temperature coefficient, the capacitors at their corner values and the devices at the corner's temperature, so the low-resistor, low-capacitor corner at 85 C is covered.

## The search

`design/search.toml` lists the values that the search tries. It walks the tail and cascode-branch currents from the least total upwards. For each pair it estimates the noise of every choice of port length and units, folding sources and bypass capacitor at once, with each source referred one to one. It keeps the choices that meet the noise row by that estimate and fit the area limit, least area first. On the first three of them it walks the output and sense currents upwards, and for each output device it takes the least Miller capacitor that meets both phase margins and lets the first stage slew at 1 MHz. The first candidate that meets every required row at every corner ends the pair, and the search ends when no later pair can draw less current than the best found.

Each candidate must also meet the plan's rules for cfia_port and the stack.

| rule | value |
|---|---|
| PMOS pair gm at the full tail against the NMOS pair gm | within 5 % at tt and within 1.1 at every corner |
| headroom of every stacked device, VDS - VDSAT | at least 50 mV at every corner, at input common modes of 0.3 V, VDD/2 - 0.45 V, VDD/2 and VDD - 0.3 V, with the pairs that conduct there and the outputs at the input common mode |
| cascode branch current of each side | within 20 % of its value at VDD/2 in the same four states |
| gate and MIM area of the ports, folding sources and bypass capacitors | at most 0.15 mm2 |

The row that binds is the required row, other than the supply current, with the least margin at its worst corner.

## Results

These figures come from `make size` on the default tables of both kits and are the `[row.*]` tables of the committed design points.

| row | bound | SKY130 | SG13G2 |
|---|---|---|---|
| gain_error | max 1 % | 0.0010 at ff_hot | 0.00050 at ff_hot |
| thd_1mhz | max 1 % | 0.890 at ss_cold | 0.672 at ss_cold |
| input_noise | max 25 nV/rtHz | 22.4 at ff_hot | 22.4 at ff_hot |
| phase_margin | min 55 deg | 69.3 at ff_cold | 62.1 at ff_cold |
| cm_phase_margin | min 55 deg | 70.4 at ff_cold | 74.8 at ff_cold |
| cmrr | min 70 dB | 77.3, the same at every corner | 77.3, the same at every corner |
| supply_current | max 1.5 mA | 0.856 at ff_hot | 0.437 at ff_hot |
| powerdown_current | max 1 uA | 8.9e-05 at ff_hot | 6.0e-04 at ff_hot |
| thd_5mhz, stretch | max 1 % | missed, slew-limited | missed, slew-limited |
| offset_3sigma, stretch | max 3 mV | 2.47 at ff_hot | 2.80 at ff_hot |

The CMRR row binds on both kits. The 5 MHz THD row misses on both kits, as the plan expected. The first stage slews the Miller capacitors at 16.7 V/us at tt on SKY130 and 7.5 V/us on SG13G2, against 25 V/us for the full swing at 5 MHz. Both kits' noise is dominated by the network and the NMOS port devices.

| part | SKY130 | SG13G2 |
|---|---|---|
| tail of each port | 100 uA | 50 uA |
| each cascode branch | 100 uA | 30 uA |
| output quiescent current, PMOS and NMOS, at tt | 124.6 and 108.1 uA | 84.2 and 67.7 uA |
| each sense pair | 2.5 uA | 2.5 uA |
| NMOS port device | 1024/1 | 256/1 |
| PMOS port device | 1024/1 | 1536/1 |
| C2 across each R2 | 60 pF | 50 pF |
| each Miller capacitor | 3 pF | 2 pF |

The least headroom of the four states is 72.4 mV on SKY130, the NMOS tail at VDD/2 - 0.45 V at ss_cold, and 65.5 mV on SG13G2, the output NMOS at ICM = 0.3 V at ss_hot. The branch currents keep their VDD/2 value in every state, since the folding devices follow the steering. `tests/test_sizing.py` holds the committed point to both rules at every corner, and shows that the earlier point's fixed 41.25 uA bottom sink fails them at ICM = 0.3 V.

## What the equations leave out

- The class-AB devices are placed at DC by their tables, and their capacitance and noise enter the half circuit. The quiescent current's dependence on the stacks' mismatch is not modelled.
- The steering pairs and the threshold replica get their unit counts in `[port]`, but the equations see them only in the supply current and in the split of each tail. The port bench holds them (the port guide, `doc/port.md`).
- The states take each output at the input common mode with a small signal. The headroom at full output swing is measured by the core benches (the core guide, `doc/core.md`), not estimated here.
- The CMRR figure assumes the handover slope of 0.05 per volt that the plan allows cfia_port. The port bench measures the ports' own slope with the kit's mismatch models, and the CMRR bench of the core decides the row. The estimate takes 3 sigma as the least of 40 samples.
- Only the odd harmonics are counted, since the even ones cancel in the fully differential core to first order.
- The tables hold no source charge, so a device's source junction is taken equal to its drain junction.
- The power-down figure is an estimate of subthreshold leakage at VGS = 0. Junction leakage and the gate leakage of the clamps are not in it.
- The gain error is that of the balanced core. In the whole core the common-mode loop leaves the outputs' common mode a few millivolts from the input's, which unbalances the pairs of both ports, and the gain error then follows the ports' gm mismatch, 0.0701 % at tt on SKY130 against 0.0005 % predicted. The same imbalance lets the tail noise through, which the noise equation leaves out.
- Nothing here is simulated. `sahel check` holds each kind of figure to ngspice on small circuits and on the whole core at tt, and `sahel core` holds the gain, unity-gain frequency, second pole, quiescent current and output-stage distortion to the generated open-loop core (the core guide, `doc/core.md`).
