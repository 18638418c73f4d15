# CFIA sub-blocks

This note describes the sub-blocks of the CFIA core as the project builds them. It follows the plan's sub-block table and adds the rules that the second review of the plan set. `sahel netlist` writes every block on both kits, and each is a schematic only but for the SKY130 port arrays, which also have a layout. For each block the text below gives the rule that it follows and how the generated cell meets it. A bench that will hold a rule and is not written yet is a row of `signoff/pending`.

## Overview

| cell | state | rule set here |
|---|---|---|
| cfia_quad_n, cfia_quad_p | generated on both kits, SKY130 layout passes DRC, LVS and extraction in `signoff` | sizes from `sahel size` (Sizing the CFIA, `doc/sizing.md`), netlists as the generator guide, `doc/generator.md`, describes them |
| cfia_port | generated on both kits, schematic only, held by the port bench `sahel port` and by the whole-core benches | only the NMOS pairs conduct at VDD/2, and Gm_A + Gm_B stays within 10 % over VDD/2 +- 0.45 V at every corner |
| cfia_threshold | generated on both kits, schematic only, held by the same benches | the steering threshold comes from an NMOS replica referred to VSS and is pulled to VSS in power-down |
| cfia_bias | generated on both kits, schematic only, held by the open-loop core benches `sahel core` and by the whole-core benches `sahel cfia` and signoff on the schematic | open the IBIAS branch in power-down with a series switch |
| cfia_fold, cfia_out | generated on both kits, schematic only, held by the open-loop core benches `sahel core` and by the whole-core benches `sahel cfia` and signoff on the schematic | as in the plan, described in the core guide, `doc/core.md` |
| cfia_ol | generated on both kits, schematic only, held by the open-loop core benches `sahel core` | the open-loop core of those benches, which the whole core does not instantiate |
| cfia_cmfb | generated on both kits, schematic only, held by the whole-core benches `sahel cfia` and signoff on the schematic | sense the common-mode error with two complementary pairs, with no averagers and no reset |
| cfia_fbnet | generated on both kits, schematic only, held by the whole-core benches `sahel cfia` and signoff on the schematic | one 100 kOhm unit a leg with a MIM capacitor across every resistor |
| cfia | generated on both kits, schematic only, held by the whole-core benches `sahel cfia` and signoff on the schematic | every net that a bench reaches is a named net of the top |
| cfia_pseudores, cfia_cmfb_avg, cfia_avg | generated on both kits as a generator option, schematic only, run by `sahel cfia --loop avg` and not held by signoff | no pseudoresistor element takes 0.2 V or more at 0.8 V peak |

## Port arrays

cfia_quad_n and cfia_quad_p hold the four matched devices of port A and port B, drawn as common-centroid arrays with dummies and a closed guard ring. The README lists their ports. The sizes are in `design/cfia_sky130.toml` and `design/cfia_sg13g2.toml`, and `generators/cfia_quad.py` writes the netlists of both kits. Every block that follows is written by a generator of its own and keeps the naming rule of the generator guide (Generators, `doc/generator.md`, section Naming rule for cells), so that FBP, FBN and every node a bench reaches are ports of the sub-cells and labelled nets of the top.

## cfia_port

Each port is a complementary transconductor on shared gates. A port's common mode is its own input and swings 0.4 V either side of the input common mode at full scale, so the port must keep the same gm split over VDD/2 +- 0.45 V. Otherwise the NMOS and PMOS pair offsets turn the common mode into a differential error.

The plain pair fails this at ss, -40 C and 3.0 V. Its PMOS pair turns off between 1.5 V and 1.9 V, and 40 mismatch samples give a CMRR at VDD/2 as low as 54.7 dB against the cmrr row's 70 dB (`doc/hand_sizing.md`, section Mismatch and CMRR at ss_cold). cfia_port therefore steers each port's tail current so that only the NMOS pairs conduct at VDD/2 at every corner, and the PMOS pairs take over only below a threshold THR, about 1 V above VSS.

The pair devices stay in the port arrays at their sizes from `sahel size`. cfia_port holds the rest of one port. Its NMOS tail and PMOS tail each mirror a steering diode 1:10. A PMOS steering pair, on a steering tail mirrored from PB, has an input device with its gate on the port's IN on one side and, on the other, a reference device of the same size with its gate on THR. When the port's input lies above THR, the reference side takes the steering current into the NMOS tail's diode. Below THR the input side takes it, and an NMOS 1:1 mirror turns it into the PMOS tail's diode current. Four power-down clamps pull GN and the mirror's gate to VSS on PD and GP and PB to VDD on PDB, and all four are off in normal operation.

cfia_threshold sets THR for both ports. A PMOS source from PB feeds a diode-connected NMOS replica of the port device at its current density, which stands on a long triode NMOS drop with its gate on THR. THR thus follows the NMOS pair's VGS and its tail's headroom over the corners. A clamp pulls THR to VSS on PD.

The hand-sizing study proposed native NMOS pairs that carry the window alone. The built port does not use them, because the plan's kits table allows only the four MOS devices of each kit and the native device has no twin on SG13G2.

The port bench runs the CMRR mismatch samples at ss_cold as well as at tt, because a pass at tt hides this case. The port guide, `doc/port.md`, gives the ports of both cells, their sizes, the bench and its figures. The port's weak point is the CMRR near the window's low edge at ss_cold, where THR lies just inside the window and the handover begins. The bench reports that figure beside the bound at VDD/2.

## cfia_cmfb

The common-mode loop sets the output common mode equal to the input common mode. It senses the error with matched complementary pairs, INP against FBP and INN against FBN, whose output currents are added. The sum of their differential currents is proportional to the input common mode less the common mode of FBP and FBN, which the feedback network ties to the output common mode.

The generated cell has an NMOS and a PMOS sense pair for each port. Each pair's tail copies that port's steering diode, the NMOS tail from GN and the PMOS tail from GP, so the sense pairs hand over from NMOS to PMOS together with the port, and only the NMOS pairs conduct at VDD/2. The NMOS pairs' input sides feed the PMOS diode CMN, which a mirror copies into CMC, and their feedback sides feed a matching diode CMF. The PMOS pairs' feedback sides feed CMC directly, and their input sides feed the NMOS diode CMP. In the top cell, CMC is the gate node GFN of the bottom sinks' summing diode DFN, so the loop's current adds to the bias leg of that diode (the core guide, `doc/core.md`, section Summing stage). When FBP and FBN rise above INP and INN, both currents into CMC fall and the outputs' common mode falls with them.

| devices | group names | SKY130 units | SG13G2 units | L (um) |
|---|---|---|---|---|
| NMOS sense pairs, input and feedback sides | NAI, NAF, NBI, NBF | 1 each | 1 each | 4 |
| PMOS sense pairs, input and feedback sides | PAI, PAF, PBI, PBF | 1 each | 1 each | 4 |
| NMOS sense tails, gates on A_GN and B_GN | TAN, TBN | 1 each | 1 each | 4 |
| PMOS sense tails, gates on A_GP and B_GP | TAP, TBP | 3 each | 2 each | 4 |
| diode CMN and its mirror into CMC | MD, MO | 5, 6 | 2, 2 | 1 |
| diode CMF | MF | 5 | 2 | 1 |
| diode CMP | ML | 1 | 1 | 1 |
| power-down clamp of CMN | KM | 1 | 1 | 1 |

Every device repeats the table unit. These are hand sizes from the `[kit.sky130.cmfb]` and `[kit.sg13g2.cmfb]` tables of `design/search.toml`, which `sahel size` copies into the `[cmfb]` table of the design point with the run that set them. In power-down KM pulls CMN to VDD, which turns the mirror off, and the ports' clamps turn the sense tails off through GN and GP.

The block has no pseudoresistor averagers and no reset switches. The plan's averagers set their sense nodes by junction leakage. After a long power-down with the input common mode at 0.3 V, the input sense node keeps a leakage shift of up to 0.55 V while the reset ties the output sense node to the outputs, and the loop then moves the output common mode by that whole shift for seconds after release. A detector made of pairs holds no charge, so it has no such memory.

The release bench must hold PD high for one minute at an input common mode of 0.3 V, VDD/2 and VDD - 0.3 V in turn, then release PD and measure OCM - ICM and the gain at 50 us. That bench is not written yet. It stands in `signoff/pending` as `sahel:bench:pd_release`, and the operating-point bench of the sense at the same three input common modes stands there as `sahel:bench:averagers`.

## cfia_fbnet

The feedback network sets the gain of 1 + R2/R1. On each side R2 runs from the sense pin, OUTP_S or OUTN_S, to the feedback node FBP or FBN, and R1 runs from there to the floating midpoint FBM. Each leg is one 100 kOhm unit, sky130_fd_pr__res_xhigh_po_1p41 on SKY130 and rppd on SG13G2, with its body terminal on VSS (Kit passives and mismatch, `doc/kits.md`, section Measured values). R1 and R2 are equal, so the gain is 2.

A MIM capacitor lies across every resistor, C2 across R2 and C1 across R1, each split into square pieces. The sizing makes C1 equal to C2 R2/R1 less the port gates' capacitance on the feedback node, so that the divider stays flat with frequency.

| capacitor | SKY130 | SG13G2 |
|---|---|---|
| C2, across R2 | 60 pF, 34 pieces of 29.5533 um square | 50 pF, 6 pieces of 74.4823 um square |
| C1, across R1 | 56.6 pF, 32 pieces of 29.5785 um square | 47.0 pF, 6 pieces of 72.2454 um square |

The top cell cfia ties the network to the core through FBP, FBN and FBM, which are named nets of the top. Its sense pins OUTP_S and OUTN_S are pins of cfia, and you tie them to OUTP and OUTN at the load.

## cfia_bias

The user supplies IBIAS in this release, and the bias block must cut that current in power-down. A clamp that pulls the mirror gate to VSS cannot do it, because the mirror gate is the IBIAS pin and the user's source keeps driving it. cfia_bias therefore opens the IBIAS branch with a switch in series with the diode-connected input device. The switch carries the reference current in normal operation, so it is not a fully-on switch without current, and the whole-core noise bench includes its noise with the rest of the core.

The whole-core power bench, `benches/cfia/power.spice`, keeps a 10 uA source with limited compliance connected from VDD to IBIAS while PD is asserted, and counts its current in the powerdown_current row.

## The averaging option

The reference paper senses the common mode with averagers. The generators keep that loop as an option in two cells, cfia_pseudores and cfia_cmfb_avg, with its own top cell cfia_avg. cfia_avg is cfia with cfia_cmfb_avg in place of cfia_cmfb.

cfia_pseudores is one pseudoresistor element. Two diode-connected PMOS lie in anti-series between A and B, with their sources and wells joined at M, so that each conducts as a channel one way and as a junction the other. cfia_cmfb_avg averages INP and INN into SENSE_IN and OUTP_S and OUTN_S into SENSE_OUT. Each of the four averagers is a MIM capacitor in parallel with a stack of five elements in series, and no averager has a reset switch. Five elements keep each below 0.2 V at the outputs' 0.8 V peak, and the generator refuses a stack that does not. An error amplifier of one NMOS and one PMOS pair compares the two sense nodes. Its tails copy both ports' steering diodes. The NMOS pair feeds CMN, which is mirrored into CMC, and the PMOS pair feeds CMC, as in cfia_cmfb. Its sizes are hand sizes from the `[kit.sky130.cmfb_avg]` and `[kit.sg13g2.cmfb_avg]` tables of `design/search.toml`.

You run the whole-core benches on the option with `sahel cfia --kit K --loop avg`. The signoff configurations hold cfia and not cfia_avg, and no bench holds the option's recovery from power-down.
