# CFIA sub-blocks

This note describes the sub-blocks of the CFIA core as the project builds them. It follows the plan's sub-block table and adds the rules that the second review of the plan set. The port arrays, cfia_port and cfia_threshold are built today. For every other block the text below is the rule that its build must follow, and the bench that will hold it is a row of `signoff/pending`.

## Overview

| cell | state | rule set here |
|---|---|---|
| cfia_quad_n, cfia_quad_p | generated on both kits, SKY130 layout passes DRC, LVS and extraction in `signoff` | sizes from `sahel size`, `doc/sizing.md`, netlists from `doc/generator.md` |
| cfia_port | generated on both kits, schematic only, held by the port bench `sahel port` | only the NMOS pairs conduct at VDD/2, and Gm_A + Gm_B stays within 10 % over VDD/2 +- 0.45 V at every corner |
| cfia_threshold | generated on both kits, schematic only, held by the same bench | the steering threshold comes from an NMOS replica referred to VSS and is pulled to VSS in power-down |
| cfia_cmfb | not built | sense the common-mode error with two complementary pairs, with no averagers and no reset |
| cfia_bias | not built | open the IBIAS branch in power-down with a series switch |
| cfia_fold, cfia_out, cfia_fbnet | not built | as in the plan |

## Port arrays

cfia_quad_n and cfia_quad_p hold the four matched devices of port A and port B, drawn as common-centroid arrays with dummies and a closed guard ring. The README lists their ports. The sizes are in `design/cfia_sky130.toml` and `design/cfia_sg13g2.toml`, and `generators/cfia_quad.py` writes the netlists of both kits. Every block that follows is written by a generator of its own and keeps the naming rule of `doc/generator.md`, so that FBP, FBN and every node a bench reaches are ports of the sub-cells and labelled nets of the top.

## cfia_port

Each port is a complementary transconductor on shared gates. A port's common mode is its own input and swings 0.4 V either side of the input common mode at full scale, so the port must keep the same gm split over VDD/2 +- 0.45 V. Otherwise the NMOS and PMOS pair offsets turn the common mode into a differential error.

The plain pair fails this at ss, -40 C and 3.0 V. Its PMOS pair turns off between 1.5 V and 1.9 V, and 40 mismatch samples give a CMRR at VDD/2 as low as 54.7 dB against the cmrr row's 70 dB (`doc/hand_sizing.md`, section Mismatch and CMRR at ss_cold). cfia_port therefore steers each port's tail current so that only the NMOS pairs conduct at VDD/2 at every corner, and the PMOS pairs take over only below a threshold THR, about 1 V above VSS.

The pair devices stay in the port arrays at their sizes from `sahel size`. cfia_port holds the rest of one port. Its NMOS tail and PMOS tail each mirror a steering diode 1:10. A PMOS steering pair, on a steering tail mirrored from PB, has the port's IN and FB devices on one side and, on the other, a reference device of twice their size with its gate on THR. When the port's common mode lies above THR, the reference side takes the steering current into the NMOS tail's diode. Below THR the IN and FB side takes it, and an NMOS 1:1 mirror turns it into the PMOS tail's diode current. Four power-down clamps pull GN and the mirror's gate to VSS on PD and GP and PB to VDD on PDB, and all four are off in normal operation.

cfia_threshold sets THR for both ports. A PMOS source from PB feeds a diode-connected NMOS replica of the port device at its current density, which stands on a long triode NMOS drop with its gate on THR. THR thus follows the NMOS pair's VGS and its tail's headroom over the corners. A clamp pulls THR to VSS on PD.

The hand-sizing study proposed native NMOS pairs that carry the window alone. The built port does not use them, because the plan's kits table allows only the four MOS devices of each kit and the native device has no twin on SG13G2.

The port bench runs the CMRR mismatch samples at ss_cold as well as at tt, because a pass at tt hides this case. The port guide, `doc/port.md`, gives the ports of both cells, their sizes, the bench and its figures. The port's weak point is the CMRR near the window's low edge at ss_cold, where THR lies just inside the window and the handover begins. The bench reports that figure beside the bound at VDD/2.

## cfia_cmfb

The common-mode loop sets the output common mode equal to the input common mode. It senses the error with two matched complementary pairs, INP against FBP and INN against FBN, whose output currents are added. The sum of their differential currents is proportional to the input common mode less the common mode of FBP and FBN, which the feedback network ties to the output common mode.

The block has no pseudoresistor averagers and no reset switches. The plan's averagers set their sense nodes by junction leakage. After a long power-down with the input common mode at 0.3 V, the input sense node keeps a leakage shift of up to 0.55 V while the reset ties the output sense node to the outputs, and the loop then moves the output common mode by that whole shift for seconds after release. A detector made of pairs holds no charge, so it has no such memory.

Its release bench holds PD high for one minute at an input common mode of 0.3 V, VDD/2 and VDD - 0.3 V in turn, then releases PD and measures OCM - ICM and the gain at 50 us.

## cfia_bias

The user supplies IBIAS in this release, and the bias block must cut that current in power-down. A clamp that pulls the mirror gate to VSS cannot do it, because the mirror gate is the IBIAS pin and the user's source keeps driving it. cfia_bias therefore opens the IBIAS branch with a switch in series with the diode-connected input device. The switch carries the reference current in normal operation, so it is not a fully-on switch without current, and the noise bench can include it.

The power-down bench keeps a 10 uA source with limited compliance connected from VDD to IBIAS while PD is asserted, and counts its current in the powerdown_current row.
